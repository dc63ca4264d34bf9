// ------------------------------------------------------------------------------
// run_folder.rs   one characteriser run in a work folder
// ------------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::time::{Duration, Instant};

use study::lock::{lock_folder, LOCK_FILE};

// Empty folder for one test
fn scratch(test: &str) -> PathBuf {
    let folder = common::folder(test);
    fs::remove_dir_all(&folder).expect("an old scratch folder removed");
    fs::create_dir_all(&folder).expect("a scratch folder");
    folder
}

// One cell at tt on one worker, every output under the scratch folder
fn command(mode: &[&str], folder: &Path) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_asterpad-characterise"));
    command.current_dir(common::root()).args(mode).args(["--cells", "asterpad__inv_1", "--corners", "tt", "--jobs", "1"]);
    for flag in ["lib", "verilog", "out", "report"] {
        command.arg(format!("--{flag}")).arg(folder.join(flag));
    }
    command.arg("--spef").arg(folder.join("final.spef")).arg("--sdc").arg(folder.join("final.sdc"));
    command.arg("--work").arg(folder.join("work"));
    command
}

fn texts(output: &Output) -> (String, String) {
    (String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

// ------------------------------------------------------------------------------
// Held work folder
// ------------------------------------------------------------------------------

// The test holds the work folder as a first run would, so the binary must stop
// before its first deck and write nothing at all.
fn refused_while_held(test: &str, mode: &[&str]) {
    let folder = scratch(test);
    let work = folder.join("work");
    let held = lock_folder(&work).expect("the test holds the work folder");
    let output = command(mode, &folder).output().expect("asterpad-characterise starts");
    let (printed, said) = texts(&output);
    eprintln!("{said}");
    assert_eq!(output.status.code(), Some(1), "{printed}\n{said}");
    let message = format!("run folder {} is in use by another run (process {})", work.display(), std::process::id());
    assert!(said.contains(&message), "{said}");
    assert!(!printed.contains("decks on") && !printed.contains("ngspice starts"), "{printed}");
    assert!(!folder.join("lib").exists(), "a Liberty folder was made");
    assert_eq!(common::walk(&folder), [work.clone(), work.join(LOCK_FILE)]);
    drop(held);
}

#[test]
fn held_work_folder_stops_the_library_run() {
    refused_while_held("lock_held_library", &[]);
}

#[test]
fn held_work_folder_stops_the_comparison() {
    refused_while_held("lock_held_compare", &["compare"]);
}

#[test]
fn held_work_folder_stops_the_path_run() {
    refused_while_held("lock_held_path", &["path"]);
}

#[test]
fn held_work_folder_stops_the_leakage_run() {
    refused_while_held("lock_held_leakage", &["leakage"]);
}

// ------------------------------------------------------------------------------
// Lock of an ended run
// ------------------------------------------------------------------------------

// A lock file left by an ended run holds nothing, so the run goes on to fail
// on its missing parasitics.
#[test]
fn lock_file_of_an_ended_run_does_not_hold_the_folder() {
    let folder = scratch("lock_left_behind");
    let work = folder.join("work");
    fs::create_dir_all(&work).expect("a work folder");
    fs::write(work.join(LOCK_FILE), "1\n").expect("a lock file");
    let output = command(&["path"], &folder).output().expect("asterpad-characterise starts");
    let (printed, said) = texts(&output);
    eprintln!("{said}");
    assert_eq!(output.status.code(), Some(1), "{printed}\n{said}");
    assert!(!said.contains("is in use"), "{said}");
    assert!(said.contains(&folder.join("final.spef").display().to_string()), "{said}");
}

// The binary is killed while its stand-in ngspice runs. The kernel must drop
// the lock with the binary, and neither the run's supervisor nor ngspice may
// hold it, while the supervisor ends ngspice.
#[test]
fn killed_run_leaves_no_lock_behind() {
    let folder = scratch("lock_killed");
    let work = folder.join("work");
    let pid_file = folder.join("stand-in.pid");
    let stand_in = common::root().join("tests/cases/ngspice/slow");
    assert!(stand_in.join("ngspice").is_file(), "{} is missing", stand_in.display());
    let path = format!("{}:{}", stand_in.display(), std::env::var("PATH").unwrap_or_default());
    let log = |name: &str| Stdio::from(fs::File::create(folder.join(name)).expect("a log file"));
    let mut child = command(&[], &folder)
        .env("PATH", path)
        .env("STAND_IN_PID", &pid_file)
        .stdout(log("stdout.txt"))
        .stderr(log("stderr.txt"))
        .spawn()
        .expect("asterpad-characterise starts");

    // Wait for the stand-in
    let started = Instant::now();
    let stand_in_id = loop {
        if let Some(id) = fs::read_to_string(&pid_file).ok().and_then(|text| text.trim().parse::<u32>().ok()) {
            break id;
        }
        if let Some(status) = child.try_wait().expect("the binary can be waited for") {
            panic!("the binary ended ({status}) before ngspice started: {}", fs::read_to_string(folder.join("stderr.txt")).unwrap_or_default());
        }
        if started.elapsed() > Duration::from_secs(30) {
            child.kill().expect("the binary is stopped");
            panic!("no stand-in ngspice within 30 s");
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    let message = lock_folder(&work).expect_err("the running binary holds its work folder");
    assert!(message.contains("is in use by another run"), "{message}");

    child.kill().expect("the binary is killed");
    child.wait().expect("the binary is reaped");
    let relocked = lock_folder(&work);
    let running = |id: u32| fs::read_to_string(format!("/proc/{id}/stat")).is_ok_and(|stat| stat.rsplit_once(')').is_some_and(|(_, rest)| !rest.trim_start().starts_with('Z')));
    let started = Instant::now();
    while running(stand_in_id) && started.elapsed() < Duration::from_secs(10) {
        std::thread::sleep(Duration::from_millis(50));
    }
    let left = running(stand_in_id);
    if left {
        let _ = Command::new("kill").arg(stand_in_id.to_string()).status();
    }
    relocked.expect("the lock is free once the binary is killed");
    assert!(!left, "the stand-in ngspice {stand_in_id} outlived the binary");
}
