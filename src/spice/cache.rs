// Results keyed by the SHA-256 of the point's deck text
use anyhow::{bail, Context, Result};
use serde::de::DeserializeOwned;
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};

/// Numbers the temporary files, so two threads storing one key never share one.
static PARTIAL: std::sync::atomic::AtomicU64 = std::sync::atomic::AtomicU64::new(0);

pub struct Cache {
    folder: PathBuf,
}

#[derive(Serialize)]
struct EntryOut<'a, T> {
    deck: &'a str,
    result: &'a T,
}

#[derive(Deserialize)]
struct EntryIn<T> {
    deck: String,
    result: T,
}

impl Cache {
    /// Opens the folder and removes the temporary files of writers that are gone.
    pub fn open(dir: &Path) -> Result<Cache> {
        fs::create_dir_all(dir)
            .with_context(|| format!("cannot create cache folder {}", dir.display()))?;
        let listing = fs::read_dir(dir)
            .with_context(|| format!("cannot list cache folder {}", dir.display()))?;
        for entry in listing {
            let path = entry
                .with_context(|| format!("cannot list cache folder {}", dir.display()))?
                .path();
            let name = path.file_name().unwrap_or_default().to_string_lossy();
            let Some(stem) = name.strip_suffix(".partial") else {
                continue;
            };
            if writer(stem).is_some_and(alive) {
                continue;
            }
            match fs::remove_file(&path) {
                Ok(()) => {}
                // another process opening the cache removed it first
                Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
                Err(error) => {
                    return Err(error)
                        .with_context(|| format!("cannot remove stale {}", path.display()))
                }
            }
        }
        Ok(Cache {
            folder: dir.to_path_buf(),
        })
    }

    /// Opens a folder that must already exist, for commands that only read.
    pub fn open_existing(dir: &Path) -> Result<Cache> {
        if !dir.is_dir() {
            bail!("no cache folder {}", dir.display());
        }
        Cache::open(dir)
    }

    pub fn key(text: &str) -> String {
        Sha256::digest(text.as_bytes())
            .iter()
            .map(|byte| format!("{byte:02x}"))
            .collect()
    }

    fn path(&self, key: &str) -> Result<PathBuf> {
        if key.len() != 64 || !key.bytes().all(|byte| byte.is_ascii_hexdigit()) {
            bail!("not a cache key: {key:?}");
        }
        Ok(self.folder.join(format!("{key}.json")))
    }

    fn read<T: DeserializeOwned>(&self, key: &str) -> Result<Option<EntryIn<T>>> {
        let path = self.path(key)?;
        let text = match fs::read_to_string(&path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(None),
            Err(error) => {
                return Err(error)
                    .with_context(|| format!("cannot read cache entry {}", path.display()))
            }
        };
        let entry: EntryIn<T> = serde_json::from_str(&text)
            .with_context(|| format!("garbled cache entry {}", path.display()))?;
        let stored = Cache::key(&entry.deck);
        if stored != key {
            bail!(
                "cache entry {} holds the deck of key {stored}, not of key {key}",
                path.display()
            );
        }
        Ok(Some(entry))
    }

    pub fn get<T: DeserializeOwned>(&self, key: &str) -> Result<Option<T>> {
        Ok(self.read::<T>(key)?.map(|entry| entry.result))
    }

    /// Stores a finished result with the deck it stands for. Only results are
    /// put here: a failed run is returned as an error and never stored.
    pub fn put<T: Serialize>(&self, key: &str, deck_text: &str, value: &T) -> Result<()> {
        let path = self.path(key)?;
        let text = serde_json::to_string(&EntryOut {
            deck: deck_text,
            result: value,
        })
        .with_context(|| format!("cannot encode cache entry {key}"))?;

        // Written beside and renamed, so a killed run leaves no half entry.
        let partial = self
            .folder
            .join(format!("{key}.{}.{}.partial", std::process::id(), PARTIAL.fetch_add(1, std::sync::atomic::Ordering::Relaxed)));
        let mut file = fs::File::create(&partial)
            .with_context(|| format!("cannot create {}", partial.display()))?;
        file.write_all(text.as_bytes())
            .and_then(|()| file.sync_all())
            .with_context(|| format!("cannot write {}", partial.display()))?;
        fs::rename(&partial, &path).with_context(|| {
            format!("cannot rename {} to {}", partial.display(), path.display())
        })?;
        Ok(())
    }

    /// The deck text of an entry, to replay it with `ngspice -b`.
    pub fn deck(&self, key: &str) -> Result<String> {
        match self.read::<serde_json::Value>(key)? {
            Some(entry) => Ok(entry.deck),
            None => bail!("no cache entry {key} in {}", self.folder.display()),
        }
    }
}

/// The process id in a temporary file's name (`KEY.PID.COUNT`).
fn writer(stem: &str) -> Option<u32> {
    let mut parts = stem.split('.');
    let (Some(key), Some(pid), Some(count), None) = (parts.next(), parts.next(), parts.next(), parts.next()) else {
        return None;
    };
    if key.len() != 64 || count.parse::<u64>().is_err() {
        return None;
    }
    pid.parse().ok()
}

/// Shards share the cache, so a temporary file is removed only once its writer has exited.
fn alive(pid: u32) -> bool {
    pid == std::process::id() || Path::new("/proc").join(pid.to_string()).exists()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("anvil-cache-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn round_trip() {
        let cache = Cache::open(&scratch("round")).unwrap();
        let key = Cache::key("deck one");
        cache.put(&key, "deck one", &vec![1.5e-12, -2.0]).unwrap();
        assert_eq!(
            cache.get::<Vec<f64>>(&key).unwrap(),
            Some(vec![1.5e-12, -2.0])
        );
        assert_eq!(cache.deck(&key).unwrap(), "deck one");
    }

    #[test]
    fn key_is_stable() {
        // SHA-256 of FIPS 180-2, appendix B.1 (one block) and B.2 (two blocks)
        assert_eq!(
            Cache::key("abc"),
            "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"
        );
        assert_eq!(
            Cache::key("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
            "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1"
        );
        assert_ne!(Cache::key("deck"), Cache::key("deck "));
    }

    #[test]
    fn missing_entry_is_none() {
        let cache = Cache::open(&scratch("missing")).unwrap();
        assert_eq!(cache.get::<f64>(&Cache::key("never stored")).unwrap(), None);
        assert!(cache.deck(&Cache::key("never stored")).is_err());
    }

    #[test]
    fn garbled_entry_fails() {
        let folder = scratch("garbled");
        let cache = Cache::open(&folder).unwrap();
        let key = Cache::key("deck");
        fs::write(
            folder.join(format!("{key}.json")),
            "{\"deck\": \"deck\", \"res",
        )
        .unwrap();
        let error = cache.get::<f64>(&key).unwrap_err();
        assert!(
            format!("{error:#}").contains(&format!("{key}.json")),
            "{error:#}"
        );
    }

    #[test]
    fn wrong_shape_fails() {
        let folder = scratch("shape");
        let cache = Cache::open(&folder).unwrap();
        let key = Cache::key("deck");
        cache.put(&key, "deck", &"text").unwrap();
        assert!(cache.get::<f64>(&key).is_err());
    }

    #[test]
    fn bad_key_fails() {
        let cache = Cache::open(&scratch("badkey")).unwrap();
        assert!(cache.get::<f64>("../escape").is_err());
        assert!(cache.put("abc", "deck", &1.0).is_err());
    }

    #[test]
    fn entry_under_another_key_fails_naming_both() {
        let folder = scratch("swapped");
        let cache = Cache::open(&folder).unwrap();
        let (one, two) = (Cache::key("deck one"), Cache::key("deck two"));
        cache.put(&one, "deck one", &1.0).unwrap();
        cache.put(&two, "deck two", &2.0).unwrap();
        fs::copy(folder.join(format!("{one}.json")), folder.join(format!("{two}.json"))).unwrap();
        let error = format!("{:#}", cache.get::<f64>(&two).unwrap_err());
        assert!(error.contains(&one) && error.contains(&two), "{error}");
        assert!(cache.deck(&two).is_err());
        assert_eq!(cache.get::<f64>(&one).unwrap(), Some(1.0));
    }

    #[test]
    fn deck_one_byte_off_its_key_fails() {
        let folder = scratch("byte");
        let cache = Cache::open(&folder).unwrap();
        let key = Cache::key("deck");
        fs::write(folder.join(format!("{key}.json")), "{\"deck\": \"deck \", \"result\": 1.0}").unwrap();
        assert!(cache.get::<f64>(&key).is_err());
        fs::write(folder.join(format!("{key}.json")), "{\"deck\": \"deck\", \"result\": 1.0}").unwrap();
        assert_eq!(cache.get::<f64>(&key).unwrap(), Some(1.0));
    }

    #[test]
    fn stale_partial_is_removed_on_open() {
        let folder = scratch("stale");
        let cache = Cache::open(&folder).unwrap();
        let key = Cache::key("kept");
        cache.put(&key, "kept", &1.0).unwrap();
        let mut child = std::process::Command::new("true").spawn().unwrap();
        let gone = child.id();
        child.wait().unwrap();
        let stale = folder.join(format!("{key}.{gone}.0.partial"));
        let garbled = folder.join("half.partial");
        let running = folder.join(format!("{key}.{}.7.partial", std::process::id()));
        for path in [&stale, &garbled, &running] {
            fs::write(path, "{\"deck\": \"ke").unwrap();
        }
        let cache = Cache::open(&folder).unwrap();
        assert!(!stale.exists() && !garbled.exists());
        assert!(running.exists(), "a live writer's file must stay");
        assert_eq!(cache.get::<f64>(&key).unwrap(), Some(1.0));
    }

    #[test]
    fn writer_of_a_partial_name() {
        let key = Cache::key("a");
        assert_eq!(writer(&format!("{key}.123.4")), Some(123));
        assert_eq!(writer(&format!("{key}.123")), None);
        assert_eq!(writer(&format!("{key}.123.4.5")), None);
        assert_eq!(writer(&format!("{key}.x.4")), None);
        assert_eq!(writer("abc.123.4"), None);
    }

    #[test]
    fn put_leaves_no_partial_file() {
        let folder = scratch("partial");
        let cache = Cache::open(&folder).unwrap();
        cache.put(&Cache::key("a"), "a", &1.0).unwrap();
        let names: Vec<String> = fs::read_dir(&folder)
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        assert_eq!(names, vec![format!("{}.json", Cache::key("a"))]);
    }
}
