//! A planted fault that changes no deck, run against the kept runs of a clean copy.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const PATCH: &str = "tests/cases/table_window_times_1000.patch";
const ROW: (&str, &str) = ("sg13g2_dfrbp_1", "rise");

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn copy_tree(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap() {
        let path = entry.unwrap().path();
        let target = to.join(path.file_name().unwrap());
        if path.is_dir() {
            copy_tree(&path, &target);
        } else {
            fs::copy(&path, &target).unwrap();
        }
    }
}

/// The project's files that `resfit verify` reads, with one committed row of the table.
fn project(dir: &Path) {
    for file in ["cells.toml", "corners.toml"] {
        fs::copy(root().join(file), dir.join(file)).unwrap();
    }
    let table = fs::read_to_string(root().join("results/metastability.csv")).unwrap();
    let mut lines = table.lines();
    let header = lines.next().unwrap();
    let row = lines.find(|l| l.starts_with(&format!("{},typ,", ROW.0)) && l.split(',').nth(3) == Some(ROW.1)).expect("the committed table holds the row");
    fs::write(dir.join("table.csv"), format!("{header}\n{row}\n")).unwrap();
}

/// resfit built from a copy of the sources with the patch applied. The copy's package
/// is renamed, so that it builds beside the clean binary in cargo's own target folder
/// and reuses every compiled crate but its own.
fn faulty_resfit(dir: &Path) -> PathBuf {
    let copy = dir.join("faulty");
    fs::create_dir_all(&copy).unwrap();
    let manifest = fs::read_to_string(root().join("Cargo.toml")).unwrap();
    assert!(manifest.contains("\nname = \"resfit\"\n"), "the package name line moved");
    fs::write(copy.join("Cargo.toml"), manifest.replacen("\nname = \"resfit\"\n", "\nname = \"resfit-faulty\"\n", 1)).unwrap();
    let lock = fs::read_to_string(root().join("Cargo.lock")).unwrap();
    fs::write(copy.join("Cargo.lock"), lock.replacen("\nname = \"resfit\"\n", "\nname = \"resfit-faulty\"\n", 1)).unwrap();
    for folder in ["src", "templates"] {
        copy_tree(&root().join(folder), &copy.join(folder));
    }
    let patched = Command::new("patch").args(["-p1", "-i"]).arg(root().join(PATCH)).current_dir(&copy).output().expect("patch must be installed");
    assert!(patched.status.success(), "{}", String::from_utf8_lossy(&patched.stdout));

    // target/release/resfit, two folders up
    let clean = Path::new(env!("CARGO_BIN_EXE_resfit"));
    let target = clean.parent().and_then(Path::parent).expect("the clean binary lies in a target folder");
    let cargo = std::env::var("CARGO").expect("cargo names itself in CARGO for its tests");
    let built = Command::new(cargo)
        .args(["build", "--release", "--locked", "--offline", "--quiet"])
        .env("CARGO_TARGET_DIR", target)
        .current_dir(&copy)
        .output()
        .unwrap();
    assert!(built.status.success(), "{}", String::from_utf8_lossy(&built.stderr));
    clean.with_file_name("resfit-faulty")
}

fn verify(resfit: &Path, project: &Path, reuse: bool) -> Output {
    let mut command = Command::new(resfit);
    command.args(["verify", "--only", "heldout", "--table", "table.csv", "-j", "4"]).current_dir(project);
    if reuse {
        command.arg("--reuse");
    }
    command.output().unwrap()
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

#[test]
fn a_faulty_copy_whose_patch_changes_no_deck_reuses_every_session_and_fails_on_a_value() {
    let dir = tempfile::tempdir().unwrap();
    let clean = Path::new(env!("CARGO_BIN_EXE_resfit"));
    let build = {
        let dir = dir.path().to_path_buf();
        std::thread::spawn(move || faulty_resfit(&dir))
    };
    let work = dir.path().join("project");
    fs::create_dir_all(&work).unwrap();
    project(&work);

    // clean copy: fresh, then from the kept runs
    let fresh = verify(clean, &work, false);
    assert!(fresh.status.success(), "{}", text(&fresh));
    assert!(text(&fresh).contains("run cache: 0 of 5 ngspice sessions"), "{}", text(&fresh));
    let again = verify(clean, &work, true);
    assert!(again.status.success(), "{}", text(&again));
    assert!(text(&again).contains("run cache: 5 of 5 ngspice sessions"), "{}", text(&again));

    // faulty copy
    let faulty = verify(&build.join().expect("the faulty copy builds"), &work, true);
    let said = text(&faulty);
    assert!(!faulty.status.success(), "{said}");
    assert!(said.contains("run cache: 5 of 5 ngspice sessions"), "{said}");
    assert!(said.contains("held-out gate failed") && said.contains("times the bound"), "{said}");
}
