//! Results of ngspice runs kept by the hash of everything that decides them.
//!
//! A key covers the rendered deck, every command sent to the process before the
//! answer, and the inputs that the deck reads through the kit: the standard-cell
//! netlist, every file of the model and OSDI folders, the .spiceinit and the
//! ngspice version. Only runs that passed every check of the session are kept.

use crate::kit::Kit;
use anyhow::{anyhow, bail, Context, Result};
use sha2::{Digest, Sha256};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, OnceLock};

/// Folder of the cache under the project's root.
pub const FOLDER: &str = "build/cache";

#[derive(Debug)]
pub struct RunCache {
    dir: PathBuf,
    inputs: String,
    /// answers are looked up as well as kept
    reuse: bool,
    pub counts: Counts,
}

/// Sessions and batches of one process.
#[derive(Debug, Default)]
pub struct Counts {
    pub sessions: AtomicUsize,
    pub reused_sessions: AtomicUsize,
    pub batches: AtomicUsize,
    pub reused_batches: AtomicUsize,
}

/// Running key of a pipe session: its deck and every batch sent so far.
#[derive(Clone)]
pub struct History(Sha256);

impl History {
    pub fn push(&mut self, commands: &str) -> String {
        self.0.update(b"\0batch\0");
        self.0.update(commands.as_bytes());
        hex(self.0.clone().finalize().as_slice())
    }
}

/// What a kept run printed: standard output, then errors.
#[derive(Debug, Clone, PartialEq)]
pub struct Answer {
    pub output: String,
    pub errors: String,
}

static ACTIVE: OnceLock<Arc<RunCache>> = OnceLock::new();

/// The cache of this process, set once by the command line.
pub fn install(cache: RunCache) -> Result<Arc<RunCache>> {
    let cache = Arc::new(cache);
    ACTIVE.set(cache.clone()).map_err(|_| anyhow!("the run cache is already set"))?;
    Ok(cache)
}

pub fn active() -> Option<Arc<RunCache>> {
    ACTIVE.get().cloned()
}

impl RunCache {
    /// The cache in `dir` for the kit's netlist, models, .spiceinit and the ngspice on PATH.
    pub fn for_kit(kit: &Kit, dir: &Path, reuse: bool) -> Result<RunCache> {
        let models = kit.spiceinit().parent().ok_or_else(|| anyhow!("the kit's .spiceinit has no folder"))?.to_path_buf();
        let mut files = vec![kit.stdcell_spice(), kit.spiceinit()];
        for folder in [models.join("models"), models.join("osdi")] {
            files.extend(files_under(&folder)?);
        }
        let version = Command::new("ngspice")
            .arg("--version")
            .output()
            .context("asking ngspice for its version (is ngspice on PATH?)")?;
        let version = String::from_utf8_lossy(&version.stdout).into_owned();
        if !version.contains("ngspice") {
            bail!("ngspice --version printed no version: '{}'", version.trim());
        }
        RunCache::new(dir, &files, &version, reuse)
    }

    pub fn new(dir: &Path, files: &[PathBuf], version: &str, reuse: bool) -> Result<RunCache> {
        let mut hasher = Sha256::new();
        hasher.update(b"ngspice\0");
        hasher.update(version.as_bytes());
        let mut files = files.to_vec();
        files.sort();
        for file in &files {
            let bytes = fs::read(file).with_context(|| format!("reading {} for the run cache", file.display()))?;
            hasher.update(b"\0file\0");
            hasher.update(file.to_string_lossy().as_bytes());
            hasher.update(b"\0");
            hasher.update(Sha256::digest(&bytes));
        }
        fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        Ok(RunCache { dir: dir.to_path_buf(), inputs: hex(hasher.finalize().as_slice()), reuse, counts: Counts::default() })
    }

    pub fn reuses(&self) -> bool {
        self.reuse
    }

    /// Key of a batch run of `deck`.
    pub fn session_key(&self, deck: &str) -> String {
        let mut hasher = self.seeded(b"session");
        hasher.update(deck.as_bytes());
        hex(hasher.finalize().as_slice())
    }

    /// Running key of a pipe session on `deck`, before its first batch.
    pub fn history(&self, deck: &str) -> History {
        let mut hasher = self.seeded(b"pipe");
        hasher.update(deck.as_bytes());
        History(hasher)
    }

    fn seeded(&self, kind: &[u8]) -> Sha256 {
        let mut hasher = Sha256::new();
        hasher.update(self.inputs.as_bytes());
        hasher.update(b"\0");
        hasher.update(kind);
        hasher.update(b"\0");
        hasher
    }

    /// The kept answer under `key`, when this cache reuses answers.
    pub fn lookup(&self, key: &str) -> Result<Option<Answer>> {
        if !self.reuse {
            return Ok(None);
        }
        let path = self.path(key);
        let text = match fs::read_to_string(&path) {
            Ok(text) => text,
            Err(err) if err.kind() == std::io::ErrorKind::NotFound => return Ok(None),
            Err(err) => bail!("run cache entry {} cannot be read: {err}", path.display()),
        };
        let (length, rest) = text.split_once('\n').ok_or_else(|| anyhow!("run cache entry {} is garbled", path.display()))?;
        let length: usize = length.parse().map_err(|_| anyhow!("run cache entry {} is garbled", path.display()))?;
        if rest.len() < length || !rest.is_char_boundary(length) {
            bail!("run cache entry {} is cut short", path.display());
        }
        let (output, errors) = rest.split_at(length);
        Ok(Some(Answer { output: output.to_string(), errors: errors.to_string() }))
    }

    /// Keeps an answer. The entry is written beside its place and renamed, so a
    /// reader never sees half of one. Two sessions can share a key (the same deck
    /// and first batches), so every write has a partial file of its own.
    pub fn keep(&self, key: &str, answer: &Answer) -> Result<()> {
        static WRITES: AtomicUsize = AtomicUsize::new(0);
        let path = self.path(key);
        let partial = path.with_extension(format!("part{}_{}", std::process::id(), WRITES.fetch_add(1, Ordering::Relaxed)));
        fs::write(&partial, format!("{}\n{}{}", answer.output.len(), answer.output, answer.errors))
            .with_context(|| format!("writing {}", partial.display()))?;
        fs::rename(&partial, &path).with_context(|| format!("renaming {}", partial.display()))
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(key)
    }

    /// One line for the end of a command.
    pub fn summary(&self) -> String {
        let load = |count: &AtomicUsize| count.load(Ordering::Relaxed);
        let c = &self.counts;
        format!(
            "run cache: {} of {} ngspice sessions and {} of {} pipe batches reused{}",
            load(&c.reused_sessions),
            load(&c.sessions),
            load(&c.reused_batches),
            load(&c.batches),
            if self.reuse { "" } else { " (every run simulated afresh)" }
        )
    }
}

fn files_under(folder: &Path) -> Result<Vec<PathBuf>> {
    let mut found = Vec::new();
    let entries = fs::read_dir(folder).with_context(|| format!("reading {}", folder.display()))?;
    for entry in entries {
        let path = entry?.path();
        if path.is_dir() {
            found.extend(files_under(&path)?);
        } else {
            found.push(path);
        }
    }
    Ok(found)
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inputs(dir: &Path) -> Vec<PathBuf> {
        let (model, netlist) = (dir.join("models.lib"), dir.join("cells.spice"));
        fs::write(&model, ".model n nmos level=1\n").unwrap();
        fs::write(&netlist, ".subckt inv a y\n.ends\n").unwrap();
        vec![model, netlist]
    }

    #[test]
    fn keys_follow_the_deck_the_inputs_and_the_version() {
        let dir = tempfile::tempdir().unwrap();
        let files = inputs(dir.path());
        let cache = RunCache::new(&dir.path().join("cache"), &files, "ngspice-45", true).unwrap();
        let key = cache.session_key("* deck\nR1 a 0 1k\n");
        assert_eq!(key, cache.session_key("* deck\nR1 a 0 1k\n"));
        assert_ne!(key, cache.session_key("* deck\nR1 a 0 2k\n"));

        // each input, and the version
        let other_version = RunCache::new(&dir.path().join("cache"), &files, "ngspice-44", true).unwrap();
        assert_ne!(key, other_version.session_key("* deck\nR1 a 0 1k\n"));
        for file in &files {
            let kept = fs::read_to_string(file).unwrap();
            fs::write(file, format!("{kept}*\n")).unwrap();
            let changed = RunCache::new(&dir.path().join("cache"), &files, "ngspice-45", true).unwrap();
            assert_ne!(key, changed.session_key("* deck\nR1 a 0 1k\n"), "{}", file.display());
            fs::write(file, kept).unwrap();
        }
        let again = RunCache::new(&dir.path().join("cache"), &files, "ngspice-45", true).unwrap();
        assert_eq!(key, again.session_key("* deck\nR1 a 0 1k\n"));
    }

    #[test]
    fn a_pipe_key_covers_every_batch_before_it() {
        let dir = tempfile::tempdir().unwrap();
        let cache = RunCache::new(&dir.path().join("cache"), &inputs(dir.path()), "ngspice-45", true).unwrap();
        let mut first = cache.history("deck");
        let mut second = cache.history("deck");
        assert_eq!(first.push("tran 1p 1n"), second.push("tran 1p 1n"));
        assert_eq!(first.clone().push("echo a"), second.clone().push("echo a"));
        assert_ne!(first.push("alter r1 1k"), second.push("alter r1 2k"));
        assert_ne!(first.push("echo a"), second.push("echo a"));

        // one batch of two lines is not two batches
        let mut joined = cache.history("deck");
        let mut split = cache.history("deck");
        split.push("a");
        assert_ne!(joined.push("a\nb"), split.push("b"));
    }

    #[test]
    fn kept_answers_come_back_whole_and_garbled_ones_fail() {
        let dir = tempfile::tempdir().unwrap();
        let files = inputs(dir.path());
        let cache = RunCache::new(&dir.path().join("cache"), &files, "ngspice-45", true).unwrap();
        let answer = Answer { output: "tcq = 1e-10\nΔ line\n".into(), errors: "note\n".into() };
        cache.keep("k1", &answer).unwrap();
        assert_eq!(cache.lookup("k1").unwrap(), Some(answer.clone()));
        assert_eq!(cache.lookup("k2").unwrap(), None);

        // a cache that only keeps never answers
        let keeping = RunCache::new(&dir.path().join("cache"), &files, "ngspice-45", false).unwrap();
        assert_eq!(keeping.lookup("k1").unwrap(), None);

        fs::write(dir.path().join("cache/k3"), "x1\nabc").unwrap();
        assert!(cache.lookup("k3").unwrap_err().to_string().contains("garbled"));
        fs::write(dir.path().join("cache/k4"), "40\nabc").unwrap();
        assert!(cache.lookup("k4").unwrap_err().to_string().contains("cut short"));
        fs::write(dir.path().join("cache/k5"), b"3\nab\xff").unwrap();
        assert!(cache.lookup("k5").unwrap_err().to_string().contains("cannot be read"));
    }

    #[test]
    fn many_writers_of_one_key_leave_one_whole_entry() {
        let dir = tempfile::tempdir().unwrap();
        let cache = RunCache::new(&dir.path().join("cache"), &inputs(dir.path()), "ngspice-45", true).unwrap();
        let answer = Answer { output: "v = 1\n".repeat(2000), errors: String::new() };
        std::thread::scope(|scope| {
            for _ in 0..8 {
                scope.spawn(|| cache.keep("shared", &answer).unwrap());
            }
        });
        assert_eq!(cache.lookup("shared").unwrap(), Some(answer));
        assert_eq!(fs::read_dir(dir.path().join("cache")).unwrap().count(), 1);
    }

    #[test]
    fn a_missing_input_fails() {
        let dir = tempfile::tempdir().unwrap();
        let mut files = inputs(dir.path());
        files.push(dir.path().join("absent.lib"));
        let err = RunCache::new(&dir.path().join("cache"), &files, "ngspice-45", true).unwrap_err();
        assert!(err.to_string().contains("absent.lib"), "{err}");
    }
}
