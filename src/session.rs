//! One ngspice process in its own run folder.

use crate::cache::{self, Answer, History, RunCache};
use crate::kit::Kit;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fs;
use std::io::{BufRead, BufReader, Read, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::Ordering;
use std::sync::Arc;

/// Marker echoed as the control script's last line.
pub const DONE: &str = "session_done";

#[derive(Debug, Clone)]
pub struct Session {
    pub dir: PathBuf,
    pub deck: String,
}

#[derive(Debug, Clone, Default)]
pub struct Output {
    pub values: BTreeMap<String, f64>,
}

impl Output {
    pub fn get(&self, key: &str) -> Result<f64> {
        self.values
            .get(key)
            .copied()
            .ok_or_else(|| anyhow!("result line '{key}' is missing"))
    }

    #[cfg(test)]
    pub fn has(&self, key: &str) -> bool {
        self.values.contains_key(key)
    }
}

impl Session {
    pub fn new(runs: &Path, name: &str, deck: String) -> Self {
        Session { dir: runs.join(name), deck }
    }

    pub fn run(&self, kit: &Kit) -> Result<Output> {
        self.run_in(kit, cache::active().as_deref())
    }

    /// Runs the deck, or takes its kept log from `cache` when the cache reuses
    /// answers and holds one for exactly this deck and these inputs.
    pub fn run_in(&self, kit: &Kit, cache: Option<&RunCache>) -> Result<Output> {
        prepare(kit, &self.dir, &self.deck)?;
        let log_path = self.dir.join("ngspice.log");
        let key = cache.map(|cache| cache.session_key(&self.deck));
        if let (Some(cache), Some(key)) = (cache, &key) {
            cache.counts.sessions.fetch_add(1, Ordering::Relaxed);
            if let Some(answer) = cache.lookup(key)? {
                cache.counts.reused_sessions.fetch_add(1, Ordering::Relaxed);
                fs::write(&log_path, &answer.output)?;
                fs::write(self.dir.join(REUSED), format!("{key}\n"))?;
                return parse_log(&answer.output).with_context(|| format!("kept log of run folder {}", self.dir.display()));
            }
        }

        let log = fs::File::create(&log_path)?;
        let status = Command::new("ngspice")
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&self.dir)
            .env("PDK_ROOT", kit.pdk_root())
            .env("PDK", kit.name())
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(log.try_clone()?)
            .stderr(log)
            .status()
            .with_context(|| format!("starting ngspice in {}", self.dir.display()))?;
        let text = fs::read_to_string(&log_path)?;
        let parsed = parse_log(&text).with_context(|| format!("run folder {}", self.dir.display()))?;
        if !status.success() {
            bail!("ngspice exited with {status}; run folder {}", self.dir.display());
        }
        if let (Some(cache), Some(key)) = (cache, &key) {
            cache.keep(key, &Answer { output: text, errors: String::new() })?;
        }
        Ok(parsed)
    }
}

/// Marks a run folder whose log came from the run cache.
pub const REUSED: &str = "reused_from_cache";

/// An empty run folder with the deck and the kit's .spiceinit.
fn prepare(kit: &Kit, dir: &Path, deck: &str) -> Result<()> {
    if dir.exists() {
        fs::remove_dir_all(dir).with_context(|| format!("clearing run folder {}", dir.display()))?;
    }
    fs::create_dir_all(dir)?;
    fs::write(dir.join("deck.sp"), deck)?;
    fs::copy(kit.spiceinit(), dir.join(".spiceinit")).with_context(|| format!("copying the kit's .spiceinit into {}", dir.display()))?;
    Ok(())
}

/// Reads `name = value` lines (single spaces, as the control scripts echo
/// them) and refuses a log that shows any ngspice error or failed measure.
pub fn parse_log(text: &str) -> Result<Output> {
    let out = parse_lines(text)?;
    if !out.values.contains_key(DONE) {
        bail!("the control script did not finish: no '{DONE}' line in the log");
    }
    Ok(out)
}

fn parse_lines(text: &str) -> Result<Output> {
    let mut out = Output::default();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim_end();
        if is_failure(line) {
            bail!("ngspice reported a failure at log line {}: {}", number + 1, line.trim());
        }
        if let Some((name, value)) = split_result(line) {
            let value: f64 = value
                .parse()
                .map_err(|_| anyhow!("garbled result at log line {}: {line}", number + 1))?;
            if !value.is_finite() {
                bail!("non-finite result at log line {}: {line}", number + 1);
            }
            if out.values.insert(name.to_string(), value).is_some() {
                bail!("result '{name}' printed twice (log line {})", number + 1);
            }
        }
    }
    Ok(out)
}

/// One ngspice session in pipe mode, for searches in which each run depends on
/// the last. With a run cache that reuses answers, batches are answered from the
/// cache for as long as every batch before them was, and ngspice is started only
/// at the first batch it does not hold. That process is first given every batch
/// answered so far, so that its history is the one the kept answers had.
pub struct Live {
    dir: PathBuf,
    kit: Kit,
    process: Option<Process>,
    cache: Option<Arc<RunCache>>,
    history: Option<History>,
    /// batches answered from the cache and not yet given to a process
    unsent: Vec<String>,
    batches: usize,
    /// what the last batch printed, results and all
    last: String,
}

/// The ngspice process of a pipe session. Its standard output is copied to
/// ngspice.log and its errors go to ngspice.err, which is read after every batch.
struct Process {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    log: fs::File,
    errors: fs::File,
    batches: usize,
}

impl Live {
    pub fn start(kit: &Kit, dir: &Path, deck: &str) -> Result<Live> {
        Live::start_in(kit, dir, deck, cache::active())
    }

    pub fn start_in(kit: &Kit, dir: &Path, deck: &str, cache: Option<Arc<RunCache>>) -> Result<Live> {
        prepare(kit, dir, deck)?;
        let history = cache.as_ref().map(|cache| {
            cache.counts.sessions.fetch_add(1, Ordering::Relaxed);
            cache.history(deck)
        });
        let mut live = Live { dir: dir.to_path_buf(), kit: kit.clone(), process: None, cache, history, unsent: Vec::new(), batches: 0, last: String::new() };
        if !live.cache.as_ref().is_some_and(|cache| cache.reuses()) {
            live.process = Some(Process::spawn(&live.kit, &live.dir)?);
        }
        Ok(live)
    }

    /// Runs `commands` and returns the results they echo. Any ngspice error,
    /// failed measure or early exit fails the batch and names the run folder.
    pub fn ask(&mut self, commands: &str) -> Result<Output> {
        self.ask_text(commands).map(|(output, _)| output)
    }

    /// As `ask`, with everything ngspice printed for the batch: its standard output,
    /// then its errors.
    pub fn ask_text(&mut self, commands: &str) -> Result<(Output, String)> {
        self.batches += 1;
        let folder = self.dir.display().to_string();
        let key = self.history.as_mut().map(|history| history.push(commands));
        if let (Some(cache), Some(key)) = (&self.cache, &key) {
            cache.counts.batches.fetch_add(1, Ordering::Relaxed);
            if self.process.is_none() {
                if let Some(answer) = cache.lookup(key)? {
                    cache.counts.reused_batches.fetch_add(1, Ordering::Relaxed);
                    let output = judge_batch(&answer.output, &answer.errors).with_context(|| format!("kept answer of batch {}; run folder {folder}", self.batches))?;
                    fs::OpenOptions::new().create(true).append(true).open(self.dir.join("ngspice.log"))?.write_all(answer.output.as_bytes())?;
                    self.unsent.push(commands.to_string());
                    self.last = answer.output.clone();
                    return Ok((output, answer.output + &answer.errors));
                }
            }
        }

        let process = match &mut self.process {
            Some(process) => process,
            None => {
                let mut process = Process::spawn(&self.kit, &self.dir)?;
                let earlier = std::mem::take(&mut self.unsent);
                if !earlier.is_empty() {
                    fs::write(self.dir.join(REUSED), format!("{} batches from the cache, given again at start\n", earlier.len()))?;
                }
                for batch in earlier {
                    let (text, errors) = process.exchange(&batch, &folder)?;
                    judge_batch(&text, &errors).with_context(|| format!("batch given again to a started session; run folder {folder}"))?;
                }
                self.process.insert(process)
            }
        };
        let (text, errors) = process.exchange(commands, &folder)?;
        let output = judge_batch(&text, &errors).with_context(|| format!("run folder {folder}"))?;
        if let (Some(cache), Some(key)) = (&self.cache, &key) {
            cache.keep(key, &Answer { output: text.clone(), errors: errors.clone() })?;
        }
        self.last = text.clone();
        Ok((output, text + &errors))
    }

    /// Everything the last batch printed on its standard output.
    pub fn last_text(&self) -> &str {
        &self.last
    }
}

impl Process {
    fn spawn(kit: &Kit, dir: &Path) -> Result<Process> {
        let errors = fs::File::create(dir.join("ngspice.err"))?;
        let mut child = Command::new("ngspice")
            .arg("-p")
            .arg("deck.sp")
            .current_dir(dir)
            .env("PDK_ROOT", kit.pdk_root())
            .env("PDK", kit.name())
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(errors.try_clone()?)
            .spawn()
            .with_context(|| format!("starting ngspice in {}", dir.display()))?;
        let input = child.stdin.take().ok_or_else(|| anyhow!("ngspice has no input pipe"))?;
        let output = BufReader::new(child.stdout.take().ok_or_else(|| anyhow!("ngspice has no output pipe"))?);
        let log = fs::OpenOptions::new().create(true).append(true).open(dir.join("ngspice.log"))?;
        let errors = fs::File::open(dir.join("ngspice.err"))?;
        Ok(Process { child, input, output, log, errors, batches: 0 })
    }

    /// Sends one batch and returns its standard output and the errors it added.
    fn exchange(&mut self, commands: &str, folder: &str) -> Result<(String, String)> {
        self.batches += 1;
        let marker = format!("batch_done = {}", self.batches);
        write!(self.input, "{commands}\necho \"{marker}\"\n")
            .and_then(|_| self.input.flush())
            .with_context(|| format!("ngspice stopped taking commands; run folder {folder}"))?;

        let mut text = String::new();
        loop {
            let mut line = String::new();
            let read = self.output.read_line(&mut line).with_context(|| format!("reading ngspice; run folder {folder}"))?;
            if read == 0 {
                bail!("ngspice ended before batch {} was done; run folder {folder}", self.batches);
            }
            self.log.write_all(line.as_bytes())?;
            if line.trim_end() == marker {
                break;
            }
            text.push_str(&line);
        }

        // the error file holds only what this batch added
        let mut errors = String::new();
        self.errors.read_to_string(&mut errors)?;
        Ok((text, errors))
    }
}

/// The results of one batch, which must show no ngspice failure and no analysis
/// cut short without a stop condition.
fn judge_batch(text: &str, errors: &str) -> Result<Output> {
    if let Some(line) = errors.lines().find(|l| is_failure(l)) {
        bail!("ngspice reported a failure: {}", line.trim());
    }
    if let Some(line) = unasked_stop(text, errors) {
        bail!("ngspice ended an analysis early without a stop condition: {}", line.trim());
    }
    parse_lines(text)
}

/// A line that tells of an analysis cut short, unless a `stop` condition of the
/// batch was met. After such a stop ngspice-45 reports the interruption in the
/// words of a failed analysis ("doAnalyses: pause requested", "Too many iterations
/// without convergence", "tran simulation interrupted"), so those lines pass
/// only beside the "condition met" line that caused them.
fn unasked_stop<'a>(text: &'a str, errors: &'a str) -> Option<&'a str> {
    let met = text.lines().chain(errors.lines()).any(|l| l.contains("condition met: stop"));
    if met {
        return None;
    }
    text.lines().chain(errors.lines()).find(|l| {
        let lower = l.to_ascii_lowercase();
        lower.contains("interrupted") || lower.contains("doanalyses") || lower.contains("too many iterations") || lower.contains("pause requested")
    })
}

impl Drop for Live {
    fn drop(&mut self) {
        if let (Some(cache), None) = (&self.cache, &self.process) {
            if self.batches > 0 {
                cache.counts.reused_sessions.fetch_add(1, Ordering::Relaxed);
            }
        }
    }
}

impl Drop for Process {
    fn drop(&mut self) {
        let _ = self.input.write_all(b"quit\n");
        let _ = self.input.flush();
        let _ = self.child.wait();
    }
}

fn is_failure(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.contains("error")
        || lower.contains("failed")
        || lower.contains("timestep too small")
        || lower.contains("aborted")
        || lower.contains("checkvalid")
        || lower.contains("no such vector")
        || lower.contains("cannot open")
}

fn split_result(line: &str) -> Option<(&str, &str)> {
    let (name, value) = line.split_once(" = ")?;
    let name_ok = !name.is_empty()
        && name.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !name_ok || value.contains(' ') || value.is_empty() {
        return None;
    }
    Some((name, value))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// Runs a deck written out in full, with the kit's .spiceinit, in `dir`, and
    /// returns what ngspice printed.
    pub(crate) fn plain_ngspice(kit: &Kit, dir: &Path, deck: &str) -> String {
        fs::create_dir_all(dir).unwrap();
        fs::write(dir.join("plain.sp"), deck).unwrap();
        fs::copy(kit.spiceinit(), dir.join(".spiceinit")).unwrap();
        let output = Command::new("ngspice")
            .args(["-b", "plain.sp"])
            .current_dir(dir)
            .env("PDK_ROOT", kit.pdk_root())
            .env("PDK", kit.name())
            .output()
            .expect("ngspice must be on PATH for this test");
        String::from_utf8_lossy(&output.stdout).into_owned()
    }

    #[test]
    fn live_session_reads_each_batch_and_refuses_a_failure() {
        let kit = Kit::open(None, crate::kit::KIT_NAME).expect("the kit must be installed for this test");
        let dir = tempfile::tempdir().unwrap();
        let deck = "* live session check\nV1 a 0 PWL(0 0 1n 1)\nR1 a 0 1k\n.control\nset csnumprec=15\n.endc\n.end\n";
        let mut live = Live::start(&kit, &dir.path().join("live"), deck).unwrap();
        let first = live.ask("tran 10p 2n\nmeas tran m_half WHEN v(a)=0.5 RISE=1\necho \"half = $&m_half\"").unwrap();
        assert!((first.get("half").unwrap() - 0.5e-9).abs() < 1e-15);
        // a later batch stands alone, and a failed measure fails it
        let second = live.ask("echo \"other = 2\"").unwrap();
        assert!(!second.has("half") && second.get("other").unwrap() == 2.0);
        let err = live.ask("meas tran m_never WHEN v(a)=5 RISE=1").unwrap_err();
        assert!(format!("{err:#}").contains("failure"), "{err:#}");
        // a process that quits fails its batch and the next
        assert!(format!("{:#}", live.ask("quit").unwrap_err()).contains("ended before batch"));
        assert!(live.ask("echo \"late = 1\"").is_err());
    }

    const DIVIDER: &str = "* cache check\nV1 a 0 DC 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho \"vb = $&v(b)\"\necho \"session_done = 1\"\n.endc\n.end\n";

    /// A cache over two stand-in input files, which the test may change.
    fn stand_in_cache(dir: &Path, version: &str, reuse: bool) -> RunCache {
        let files = [dir.join("models.lib"), dir.join("cells.spice")];
        for file in &files {
            if !file.exists() {
                fs::write(file, "* stand-in\n").unwrap();
            }
        }
        RunCache::new(&dir.join("cache"), &files, version, reuse).unwrap()
    }

    fn reused(cache: &RunCache) -> (usize, usize) {
        (cache.counts.reused_sessions.load(Ordering::Relaxed), cache.counts.sessions.load(Ordering::Relaxed))
    }

    #[test]
    fn a_session_is_reused_only_for_the_same_deck_inputs_and_version() {
        let kit = Kit::open(None, crate::kit::KIT_NAME).expect("the kit must be installed for this test");
        let dir = tempfile::tempdir().unwrap();
        let runs = dir.path().join("runs");
        let session = Session::new(&runs, "divider", DIVIDER.to_string());
        let first = stand_in_cache(dir.path(), "ngspice-45", false);
        assert_eq!(session.run_in(&kit, Some(&first)).unwrap().get("vb").unwrap(), 0.5);
        assert_eq!(reused(&first), (0, 1));

        // the same deck again
        let again = stand_in_cache(dir.path(), "ngspice-45", true);
        assert_eq!(session.run_in(&kit, Some(&again)).unwrap().get("vb").unwrap(), 0.5);
        assert_eq!(reused(&again), (1, 1));
        assert!(session.dir.join(REUSED).is_file());

        // one character of the deck
        let changed = Session::new(&runs, "divider", DIVIDER.replace("R2 b 0 1k", "R2 b 0 3k"));
        assert_eq!(changed.run_in(&kit, Some(&again)).unwrap().get("vb").unwrap(), 0.75);
        assert_eq!(reused(&again), (1, 2));
        assert!(!changed.dir.join(REUSED).exists());

        // a model file, the netlist, the ngspice version
        for (file, version) in [(Some("models.lib"), "ngspice-45"), (Some("cells.spice"), "ngspice-45"), (None, "ngspice-46")] {
            if let Some(file) = file {
                fs::write(dir.path().join(file), format!("* changed {file}\n")).unwrap();
            }
            let cache = stand_in_cache(dir.path(), version, true);
            session.run_in(&kit, Some(&cache)).unwrap();
            assert_eq!(reused(&cache), (0, 1), "{file:?} {version}");
            session.run_in(&kit, Some(&cache)).unwrap();
            assert_eq!(reused(&cache), (1, 2), "{file:?} {version}");
        }
    }

    #[test]
    fn a_pipe_session_reuses_its_batches_until_one_changes_then_starts_with_their_history() {
        let kit = Kit::open(None, crate::kit::KIT_NAME).expect("the kit must be installed for this test");
        let dir = tempfile::tempdir().unwrap();
        let deck = "* pipe cache check\nV1 a 0 DC 1\nR1 a b 1k\nR2 b 0 1k\n.control\nset csnumprec=15\n.endc\n.end\n";
        let batches = ["alter R2 3k", "op\necho \"vb = $&v(b)\"", "alter R1 3k\nop\necho \"vb = $&v(b)\""];
        let ask_all = |cache: Arc<RunCache>, last: &str| -> (Vec<f64>, bool) {
            let mut live = Live::start_in(&kit, &dir.path().join("pipe"), deck, Some(cache)).unwrap();
            let mut values = Vec::new();
            for batch in [batches[0], batches[1], last] {
                let output = live.ask(batch).unwrap();
                values.extend(output.values.get("vb"));
            }
            (values, live.process.is_some())
        };

        let fresh = Arc::new(stand_in_cache(dir.path(), "ngspice-45", false));
        assert_eq!(ask_all(fresh.clone(), batches[2]), (vec![0.75, 0.5], true));
        assert_eq!(fresh.counts.reused_batches.load(Ordering::Relaxed), 0);

        // every batch kept: ngspice never starts
        let kept = Arc::new(stand_in_cache(dir.path(), "ngspice-45", true));
        assert_eq!(ask_all(kept.clone(), batches[2]), (vec![0.75, 0.5], false));
        assert_eq!((kept.counts.reused_batches.load(Ordering::Relaxed), reused(&kept)), (3, (1, 1)));

        // a changed last batch runs in a process that was given the first two,
        // so R2 is still 3k there
        let changed = Arc::new(stand_in_cache(dir.path(), "ngspice-45", true));
        let (values, started) = ask_all(changed.clone(), "alter R1 1k\nop\necho \"vb = $&v(b)\"");
        assert_eq!((values, started), (vec![0.75, 0.75], true));
        assert_eq!((changed.counts.reused_batches.load(Ordering::Relaxed), reused(&changed)), (2, (0, 1)));
    }

    const GOOD: &str = "Circuit: * test\nqend                =  5.43e-08\ntcq = 3.2e-10\nsession_done = 1\n";

    #[test]
    fn reads_echoed_values_and_skips_padded_meas_lines() {
        let out = parse_log(GOOD).unwrap();
        assert_eq!(out.get("tcq").unwrap(), 3.2e-10);
        assert!(!out.has("qend"));
    }

    #[test]
    fn garbled_value_fails() {
        let err = parse_log("tcq = 3.2e-1x0\nsession_done = 1\n").unwrap_err();
        assert!(err.to_string().contains("garbled"), "{err}");
    }

    #[test]
    fn missing_value_fails() {
        let out = parse_log(GOOD).unwrap();
        assert!(out.get("tq_fall").unwrap_err().to_string().contains("missing"));
    }

    #[test]
    fn missing_done_marker_fails() {
        assert!(parse_log("tcq = 3.2e-10\n").unwrap_err().to_string().contains("did not finish"));
    }

    #[test]
    fn ngspice_error_in_canned_log_fails() {
        let log = "tcq = 3.2e-10\nError: measure  tq  when(WHEN) : out of interval\n meas tran tq when v(q)=0.6 cross=last failed!\nsession_done = 1\n";
        let err = parse_log(log).unwrap_err();
        assert!(err.to_string().contains("ngspice reported a failure"), "{err}");
    }

    #[test]
    fn an_interrupted_analysis_passes_only_beside_a_stop_condition_met() {
        let stopped = "6 : condition met: stop  when time > 1.6e-09 when v(q_0) > 1.08\ndoAnalyses: pause requested\n\ntran simulation interrupted\n";
        assert_eq!(unasked_stop("qend = 1.2\n", stopped), None);
        assert_eq!(unasked_stop(stopped, ""), None);
        for line in ["tran simulation interrupted", "doAnalyses: Too many iterations without convergence", "doAnalyses: pause requested"] {
            assert_eq!(unasked_stop("qend = 1.2\n", line), Some(line), "{line}");
            assert_eq!(unasked_stop(line, ""), Some(line), "{line}");
        }
        assert_eq!(unasked_stop("qend = 1.2\n", "Note: Starting dynamic gmin stepping\n"), None);
    }

    #[test]
    fn duplicate_result_fails() {
        assert!(parse_log("a = 1\na = 2\nsession_done = 1\n").is_err());
    }

    #[test]
    fn nan_fails() {
        assert!(parse_log("a = nan\nsession_done = 1\n").is_err());
    }
}
