//! Run ids: commit, configuration and date of a characterisation run.

use anyhow::{bail, Context, Result};
use std::path::Path;
use std::process::Command;

/// `<commit>[+dirty]-<configuration>-<date>`. A tree outside git has no run id.
pub fn make(root: &Path, config: &str) -> Result<String> {
    let commit = git(root, &["rev-parse", "--short=12", "HEAD"]).context("the run id needs the commit")?;
    let status = git(root, &["status", "--porcelain", "--untracked-files=no"])?;
    let date = chrono::Local::now().format("%Y-%m-%d");
    Ok(format!("{commit}{}-{config}-{date}", if status.is_empty() { "" } else { "+dirty" }))
}

fn git(root: &Path, args: &[&str]) -> Result<String> {
    let out = Command::new("git").args(args).current_dir(root).output().context("running git")?;
    if !out.status.success() {
        bail!("git {} failed: {}", args.join(" "), String::from_utf8_lossy(&out.stderr).trim());
    }
    Ok(String::from_utf8_lossy(&out.stdout).trim().to_string())
}
