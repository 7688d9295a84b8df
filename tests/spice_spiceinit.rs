// Start-up refusals. One test, because it changes the working folder and the environment.
use anvil_window::spice::Session;
use std::path::Path;

#[test]
fn refuses_spiceinit_and_missing_library() {
    let root =
        Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("spice-init-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    let work = root.join("work");
    let home = root.join("home");
    std::fs::create_dir_all(&work).unwrap();
    std::fs::create_dir_all(&home).unwrap();
    std::env::set_current_dir(&work).unwrap();
    std::env::set_var("HOME", &home);

    // a .spiceinit in the working folder
    std::fs::write(work.join(".spiceinit"), "set ngbehavior=ps\n").unwrap();
    let error = format!("{:#}", Session::open(0, &root).err().unwrap());
    assert!(
        error.contains(&work.join(".spiceinit").display().to_string()),
        "{error}"
    );
    std::fs::remove_file(work.join(".spiceinit")).unwrap();

    // one in the home folder
    std::fs::write(home.join(".spiceinit"), "set ngbehavior=ps\n").unwrap();
    let error = format!("{:#}", Session::open(0, &root).err().unwrap());
    assert!(
        error.contains(&home.join(".spiceinit").display().to_string()),
        "{error}"
    );
    std::fs::remove_file(home.join(".spiceinit")).unwrap();

    assert!(Session::open(0, &root).is_ok());

    // a library that is not there
    let missing = root.join("nokit").join("libngspice.so");
    std::env::set_var("ANVIL_LIBNGSPICE", &missing);
    let error = format!("{:#}", Session::open(1, &root).err().unwrap());
    assert!(error.contains(&missing.display().to_string()), "{error}");
}
