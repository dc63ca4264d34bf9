// ------------------------------------------------------------------------------
// deck_check.rs   deck check whose reference run never ends or is refused
// ------------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::Command;

use study::allowance::START_SECONDS;
use study::lock::{lock_folder, LOCK_FILE};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("..").canonicalize().unwrap()
}

// A stand-in ngspice that sleeps is first on the binary's PATH; the test's own
// PATH is left alone.
#[test]
fn reference_run_that_never_ends_fails_on_stderr() {
    let root = root();
    let stand_in = root.join("tests/cases/ngspice/endless");
    assert!(stand_in.join("ngspice").is_file(), "{} is missing", stand_in.display());
    let folder = root.join("build/study-tests/deck-check-endless");
    let output = Command::new(env!("CARGO_BIN_EXE_asterpad-deck-check"))
        .current_dir(&root)
        .env("PATH", format!("{}:{}", stand_in.display(), std::env::var("PATH").unwrap_or_default()))
        .args(["--reference", "benches/reference.sp", "--run-dir"])
        .arg(&folder)
        .output()
        .expect("asterpad-deck-check starts");
    let said = String::from_utf8_lossy(&output.stderr);
    let printed = String::from_utf8_lossy(&output.stdout);
    eprintln!("{said}");
    assert!(!output.status.success());
    let failure = said.lines().find(|line| line.starts_with("FAIL benches/reference.sp:")).unwrap_or_else(|| panic!("no failure on stderr: {said}"));
    assert!(failure.contains(&format!("ngspice began no point within {START_SECONDS} s")), "{failure}");
    assert!(failure.contains(&folder.join("run.log").display().to_string()), "{failure}");
    assert!(printed.lines().any(|line| line == failure), "{printed}");
    assert!(said.contains("deck check failed: 1 failure(s)"), "{said}");
}

// The test holds the run folder, so the reference bench must not start.
#[test]
fn held_run_folder_stops_the_check_before_the_reference_run() {
    let root = root();
    let folder = root.join("build/study-tests/deck-check-held");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    let held = lock_folder(&folder).expect("the test holds the run folder");
    let output = Command::new(env!("CARGO_BIN_EXE_asterpad-deck-check"))
        .current_dir(&root)
        .args(["--reference", "benches/reference.sp", "--run-dir"])
        .arg(&folder)
        .output()
        .expect("asterpad-deck-check starts");
    let said = String::from_utf8_lossy(&output.stderr);
    eprintln!("{said}");
    assert_eq!(output.status.code(), Some(1), "{said}");
    let message = format!("asterpad-deck-check: run folder {} is in use by another run (process {})", folder.display(), std::process::id());
    assert!(said.contains(&message), "{said}");
    let left: Vec<_> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name()).collect();
    assert_eq!(left, [LOCK_FILE]);
    drop(held);
}
