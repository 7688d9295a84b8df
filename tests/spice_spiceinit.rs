// Start-up refusals. One test, because it changes the working folder and the environment.
use anvil_window::spice::session::{spiceinit_places, user_home};
use anvil_window::spice::Session;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The real user's home as `getent passwd` reads it from the user database.
fn database_home() -> PathBuf {
    let user = Command::new("id").arg("-u").output().expect("id must be on PATH");
    let user = String::from_utf8(user.stdout).unwrap().trim().to_string();
    let entry = Command::new("getent").args(["passwd", &user]).output().expect("getent must be on PATH");
    assert!(entry.status.success(), "getent passwd {user} found no entry");
    let entry = String::from_utf8(entry.stdout).unwrap();
    let home = entry.trim_end().split(':').nth(5).unwrap_or_else(|| panic!("no home field in {entry:?}"));
    PathBuf::from(home)
}

#[test]
fn refuses_spiceinit_and_bad_library() {
    let root =
        Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("spice-init-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    let work = root.join("work");
    let home = root.join("home");
    std::fs::create_dir_all(&work).unwrap();
    std::fs::create_dir_all(&home).unwrap();
    let work = work.canonicalize().unwrap();
    std::env::set_current_dir(&work).unwrap();

    // libngspice reads the user database's home, whatever HOME says
    let database = database_home();
    assert_ne!(database, home);
    assert_eq!(user_home().unwrap(), database);
    let places = vec![work.join(".spiceinit"), database.join(".spiceinit")];
    std::env::remove_var("HOME");
    assert_eq!(spiceinit_places().unwrap(), places);
    std::env::set_var("HOME", &home);
    assert_eq!(spiceinit_places().unwrap(), places);

    // a .spiceinit in the working folder
    std::fs::write(work.join(".spiceinit"), "set ngbehavior=ps\n").unwrap();
    let error = format!("{:#}", Session::open(0, &root).err().unwrap());
    assert!(
        error.contains(&work.join(".spiceinit").display().to_string()),
        "{error}"
    );
    std::fs::remove_file(work.join(".spiceinit")).unwrap();

    // one in a HOME that is not the user database's home is never read, so it stops nothing
    std::fs::write(home.join(".spiceinit"), "echo anvil-home-spiceinit-read\n").unwrap();
    let session = Session::open(0, &root).unwrap();
    let log = std::fs::read_to_string(session.folder().join("ngspice.log")).unwrap();
    assert!(log.contains("* open ") && !log.contains("anvil-home-spiceinit-read"), "{log}");
    drop(session);
    std::fs::remove_file(home.join(".spiceinit")).unwrap();

    // a library that is not there
    let missing = root.join("nokit").join("libngspice.so");
    std::env::set_var("ANVIL_LIBNGSPICE", &missing);
    let error = format!("{:#}", Session::open(1, &root).err().unwrap());
    assert!(error.contains(&missing.display().to_string()), "{error}");

    // a file that is not a library, named as the user gave it rather than as its copy
    let text = root.join("nokit").join("libngspice.txt");
    std::fs::create_dir_all(text.parent().unwrap()).unwrap();
    std::fs::write(&text, "not a shared library\n").unwrap();
    std::env::set_var("ANVIL_LIBNGSPICE", &text);
    let error = format!("{:#}", Session::open(2, &root).err().unwrap());
    assert!(error.starts_with(&format!("{} is not a usable libngspice", text.display())), "{error}");
    std::env::remove_var("ANVIL_LIBNGSPICE");
}
