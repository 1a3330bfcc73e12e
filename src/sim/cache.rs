// Result cache

use crate::sim::job::{Job, Outcome};
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

const FORMAT: &str = "zigringvth-cache-1";

/// Digest of the measurement sources, made by build.rs
pub const MEASUREMENT: &str = env!("ZIGRINGVTH_MEASUREMENT");

#[derive(Serialize, Deserialize)]
struct Entry {
    key: String,
    label: String,
    outcome: Outcome,
}

pub struct Cache {
    dir: PathBuf,
    salt: String,
    files: Mutex<HashMap<PathBuf, String>>,
}

pub fn sha256_hex(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|b| format!("{b:02x}")).collect()
}

impl Cache {
    /// Open a cache folder for this build's measurement code
    pub fn open(dir: &Path, ngspice_version: &str) -> Result<Cache> {
        Cache::open_for(dir, ngspice_version, MEASUREMENT)
    }

    /// Open a cache folder; salt holds the ngspice and tool versions and the measurement digest
    pub fn open_for(dir: &Path, ngspice_version: &str, measurement: &str) -> Result<Cache> {
        std::fs::create_dir_all(dir).with_context(|| format!("creating cache {}", dir.display()))?;
        let salt = format!(
            "{FORMAT}\nngspice {ngspice_version}\nzigringvth {}\nmeasurement {measurement}\n",
            env!("CARGO_PKG_VERSION")
        );
        Ok(Cache { dir: dir.to_path_buf(), salt, files: Mutex::new(HashMap::new()) })
    }

    /// Key of a job: deck, alters, request, model file contents, versions and measurement code
    pub fn key(&self, job: &Job) -> Result<String> {
        let mut hasher = Sha256::new();
        hasher.update(self.salt.as_bytes());
        hasher.update(b"deck\n");
        hasher.update(job.deck.as_bytes());
        hasher.update(b"\nalters\n");
        for alter in &job.alters {
            hasher.update(alter.as_bytes());
            hasher.update(b"\n");
        }
        hasher.update(b"measure\n");
        hasher.update(serde_json::to_string(&job.measure)?.as_bytes());
        for (path, digest) in self.included(&job.deck, None, 0)? {
            hasher.update(format!("\ninclude {} {digest}", path.display()).as_bytes());
        }
        Ok(hasher.finalize().iter().map(|b| format!("{b:02x}")).collect())
    }

    /// Hash every file a deck includes, following nested includes
    fn included(&self, text: &str, base: Option<&Path>, depth: usize) -> Result<Vec<(PathBuf, String)>> {
        if depth > 8 {
            anyhow::bail!("includes nested more than 8 deep");
        }
        let mut found = Vec::new();
        for path in include_paths(text, base) {
            let known = self.files.lock().unwrap().get(&path).cloned();
            let digest = match known {
                Some(digest) => digest,
                None => {
                    let bytes = std::fs::read(&path)
                        .with_context(|| format!("reading included file {}", path.display()))?;
                    let digest = sha256_hex(&bytes);
                    let nested = self.included(&String::from_utf8_lossy(&bytes), path.parent(), depth + 1)?;
                    let mut combined = digest.clone();
                    for (_, inner) in nested {
                        combined.push_str(&inner);
                    }
                    let digest = sha256_hex(combined.as_bytes());
                    self.files.lock().unwrap().insert(path.clone(), digest.clone());
                    digest
                }
            };
            found.push((path, digest));
        }
        Ok(found)
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(&key[..2]).join(format!("{key}.json"))
    }

    /// Read an entry; a damaged one counts as missing
    pub fn get(&self, key: &str) -> Option<Outcome> {
        let path = self.path(key);
        let text = std::fs::read_to_string(&path).ok()?;
        match serde_json::from_str::<Entry>(&text) {
            Ok(entry) if entry.key == key => Some(entry.outcome),
            _ => {
                eprintln!("cache: damaged entry {} is simulated again", path.display());
                None
            }
        }
    }

    /// Write an entry through a temporary file and a rename
    pub fn put(&self, key: &str, label: &str, outcome: &Outcome) -> Result<()> {
        let path = self.path(key);
        let folder = path.parent().unwrap();
        std::fs::create_dir_all(folder)?;
        let entry = Entry { key: key.to_string(), label: label.to_string(), outcome: outcome.clone() };
        let temporary = folder.join(format!(".{key}.{}.tmp", std::process::id()));
        std::fs::write(&temporary, serde_json::to_string(&entry)?)
            .with_context(|| format!("writing {}", temporary.display()))?;
        std::fs::rename(&temporary, &path).with_context(|| format!("renaming to {}", path.display()))?;
        Ok(())
    }
}

/// Paths named by .include and .lib lines
pub fn include_paths(text: &str, base: Option<&Path>) -> Vec<PathBuf> {
    let mut paths = Vec::new();
    for line in text.lines() {
        let trimmed = line.trim();
        let lower = trimmed.to_lowercase();
        let rest = if lower.starts_with(".include") {
            &trimmed[".include".len()..]
        } else if lower.starts_with(".lib ") {
            &trimmed[".lib".len()..]
        } else {
            continue;
        };
        let Some(word) = rest.split_whitespace().next() else { continue };
        let word = word.trim_matches(|c| c == '"' || c == '\'');
        let path = Path::new(word);
        let path = match base {
            Some(base) if path.is_relative() => base.join(path),
            _ => path.to_path_buf(),
        };
        paths.push(path);
    }
    paths
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::job::Measure;

    fn job(deck: &str) -> Job {
        Job {
            label: "test".into(),
            deck: deck.into(),
            alters: vec!["alter v1 dc = 1".into()],
            measure: Measure::Vectors { analysis: "op".into(), vectors: vec!["v(a)".into()] },
        }
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("zigringvth-cache-test-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn key_follows_model_file_contents() {
        let dir = scratch("models");
        let model = dir.join("model.spice");
        std::fs::write(&model, "* one\n").unwrap();
        let cache = Cache::open(&dir.join("cache"), "45").unwrap();
        let deck = format!("* t\n.include \"{}\"\n.end\n", model.display());
        let first = cache.key(&job(&deck)).unwrap();
        std::fs::write(&model, "* two\n").unwrap();
        let fresh = Cache::open(&dir.join("cache"), "45").unwrap();
        assert_ne!(first, fresh.key(&job(&deck)).unwrap());
        let other_version = Cache::open(&dir.join("cache"), "44").unwrap();
        assert_ne!(fresh.key(&job(&deck)).unwrap(), other_version.key(&job(&deck)).unwrap());
    }

    #[test]
    fn key_follows_measurement_code() {
        eprintln!("cache: keys under two measurement digests");
        let dir = scratch("measurement");
        let before = Cache::open_for(&dir, "45", "aaaa").unwrap();
        let after = Cache::open_for(&dir, "45", "aaab").unwrap();
        let mut period = job("* ring\n");
        period.measure = Measure::Period(crate::sim::period::PeriodRequest {
            node: "v(s0)".into(),
            vdd: 1.8,
            tmax: 1e-11,
            tstop: 1e-9,
            rule: Default::default(),
            collect: false,
        });
        for job in [job("* t\n"), job("* other\n"), period] {
            let first = before.key(&job).unwrap();
            assert_eq!(first, before.key(&job).unwrap());
            assert_ne!(first, after.key(&job).unwrap(), "{}", job.deck);
        }

        // Open uses this build's digest
        assert_eq!(MEASUREMENT.len(), 64);
        let built = Cache::open(&dir, "45").unwrap();
        let same = Cache::open_for(&dir, "45", MEASUREMENT).unwrap();
        assert_eq!(built.key(&job("* t\n")).unwrap(), same.key(&job("* t\n")).unwrap());
    }

    #[test]
    fn missing_include_fails() {
        let dir = scratch("missing");
        let cache = Cache::open(&dir, "45").unwrap();
        assert!(cache.key(&job(".include /nonexistent/nokit.spice\n")).is_err());
    }

    #[test]
    fn entries_round_trip_and_damage_is_a_miss() {
        let dir = scratch("entries");
        let cache = Cache::open(&dir, "45").unwrap();
        let key = cache.key(&job("* t\n")).unwrap();
        assert!(cache.get(&key).is_none());
        // A value that a parser without exact float reading returns one ulp off
        let outcome = Outcome::Vectors { values: [("v(a)".to_string(), vec![1.0, 2.5, 3.4199939502650732e-9])].into() };
        cache.put(&key, "test", &outcome).unwrap();
        assert_eq!(cache.get(&key), Some(outcome));

        // Cut the entry short
        let path = cache.path(&key);
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        assert!(cache.get(&key).is_none());

        // An entry stored under another key
        std::fs::write(&path, text.replace(&key, "0000")).unwrap();
        assert!(cache.get(&key).is_none());
    }
}
