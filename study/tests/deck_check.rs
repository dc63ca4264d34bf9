// ------------------------------------------------------------------------------
// deck_check.rs   deck check with stand-in ngspice programs
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use study::lock::{lock_folder, LOCK_FILE};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("..").canonicalize().unwrap()
}

// The binary on the reference bench, with a stand-in ngspice first on its
// PATH; the test's own PATH is left alone.
fn check_with(stand_in: &str, folder: &Path, silence: &str) -> Output {
    let stand_in = root().join("tests/cases/ngspice").join(stand_in);
    assert!(stand_in.join("ngspice").is_file(), "{} is missing", stand_in.display());
    Command::new(env!("CARGO_BIN_EXE_asterpad-deck-check"))
        .current_dir(root())
        .env("PATH", format!("{}:{}", stand_in.display(), std::env::var("PATH").unwrap_or_default()))
        .args(["--reference", "benches/reference.sp", "--silence", silence, "--run-dir"])
        .arg(folder)
        .output()
        .expect("asterpad-deck-check starts")
}

fn failure(output: &Output) -> String {
    let said = String::from_utf8_lossy(&output.stderr);
    let printed = String::from_utf8_lossy(&output.stdout);
    eprintln!("{said}");
    assert!(!output.status.success());
    let failure = said.lines().find(|line| line.starts_with("FAIL benches/reference.sp:")).unwrap_or_else(|| panic!("no failure on stderr: {said}"));
    assert!(printed.lines().any(|line| line == failure), "{printed}");
    assert!(said.contains("deck check failed: 1 failure(s)"), "{said}");
    failure.to_string()
}

#[test]
fn reference_run_that_never_ends_fails_on_stderr() {
    let folder = root().join("build/study-tests/deck-check-endless");
    let failure = failure(&check_with("endless", &folder, "2"));
    assert!(failure.contains("ngspice wrote nothing for 2 s, so it was stopped"), "{failure}");
    assert!(failure.contains(&folder.join("run.log").display().to_string()), "{failure}");
}

// Found by a probe of the tools: the iteration limit and the aborted sweep
// came before the -40 C figure, which was then read as the device's.
#[test]
fn an_aborted_analysis_fails_the_reference_run() {
    let folder = root().join("build/study-tests/deck-check-aborted");
    let failure = failure(&check_with("aborted", &folder, "60"));
    assert!(failure.contains("iteration limit reached"), "{failure}");
}

#[test]
fn a_silence_that_is_no_whole_number_is_refused() {
    let output = Command::new(env!("CARGO_BIN_EXE_asterpad-deck-check")).args(["--silence", "0.5", "benches/reference.sp"]).current_dir(root()).output().unwrap();
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("--silence"));
}

// Running and not a zombie
fn alive(pid: i32) -> bool {
    std::fs::read_to_string(format!("/proc/{pid}/stat"))
        .ok()
        .and_then(|stat| stat.rsplit_once(')').map(|(_, rest)| rest.split_whitespace().next() != Some("Z")))
        .unwrap_or(false)
}

// A check that a failed assertion leaves running is killed
struct Ended(std::process::Child);

impl Drop for Ended {
    fn drop(&mut self) {
        let _ = self.0.kill();
        let _ = self.0.wait();
    }
}

// The stand-in is a shell that waits on a sleeping child. Once the check is
// ended by SIGTERM, neither may be left.
#[test]
fn sigterm_to_the_deck_check_leaves_no_ngspice() {
    let folder = root().join("build/study-tests/deck-check-orphan");
    let _ = std::fs::remove_dir_all(&folder);
    let stand_in = root().join("tests/cases/ngspice/wrapper");
    let check = Command::new(env!("CARGO_BIN_EXE_asterpad-deck-check"))
        .current_dir(root())
        .env("PATH", format!("{}:{}", stand_in.display(), std::env::var("PATH").unwrap_or_default()))
        .args(["--reference", "benches/reference.sp", "--silence", "600", "--run-dir"])
        .arg(&folder)
        .stdout(std::process::Stdio::null())
        .stderr(std::process::Stdio::null())
        .spawn()
        .unwrap();
    let mut check = Ended(check);
    let check = &mut check.0;
    let started = std::time::Instant::now();
    let pids: Vec<i32> = loop {
        let text = std::fs::read_to_string(folder.join("group.pids")).unwrap_or_default();
        let pids: Vec<i32> = text.split_whitespace().filter_map(|word| word.parse().ok()).collect();
        if pids.len() == 2 {
            break pids;
        }
        assert!(started.elapsed().as_secs() < 60 && check.try_wait().unwrap().is_none(), "the stand-in did not start");
        std::thread::sleep(std::time::Duration::from_millis(50));
    };
    assert!(pids.iter().all(|pid| alive(*pid)));
    assert_eq!(unsafe { libc::kill(check.id() as i32, libc::SIGTERM) }, 0);
    let status = check.wait().unwrap();
    assert_eq!(std::os::unix::process::ExitStatusExt::signal(&status), Some(libc::SIGTERM));
    let started = std::time::Instant::now();
    while pids.iter().any(|pid| alive(*pid)) && started.elapsed().as_secs() < 10 {
        std::thread::sleep(std::time::Duration::from_millis(50));
    }
    assert!(pids.iter().all(|pid| !alive(*pid)), "left running: {pids:?}");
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
