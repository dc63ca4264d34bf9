// ------------------------------------------------------------------------------
// output.rs   asterpad-characterise writes all its files or none
// ------------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::time::Instant;

const PLAIN_TEXT: &str = "a file where a folder should be";

// Empty scratch folder under the build folder
fn scratch(name: &str) -> PathBuf {
    let folder = common::root().join("build/test-output/characterise").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).expect("an old scratch folder removed");
    }
    fs::create_dir_all(&folder).expect("a scratch folder");
    folder
}

// A regular file, so that a folder under it cannot be made
fn plain_file(folder: &Path) -> PathBuf {
    let path = folder.join("plain");
    fs::write(&path, PLAIN_TEXT).expect("a file");
    path
}

fn text(path: &Path) -> &str {
    path.to_str().expect("a UTF-8 path")
}

// Runs from the repository with one cell at tt and a single worker
fn run(mode: &[&str], options: &[(&str, &Path)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_asterpad-characterise"));
    command.current_dir(common::root()).args(mode).args(["--cells", "asterpad__inv_1", "--corners", "tt", "--jobs", "1"]);
    for (flag, path) in options {
        command.arg(flag).arg(path);
    }
    let started = Instant::now();
    let output = command.output().expect("the command runs");
    eprintln!("{mode:?}: {:.2} s", started.elapsed().as_secs_f64());
    output
}

// A refused run starts no deck, so it makes no run folder and prints no count.
fn refused(output: &Output, folder: &Path, named: &Path) -> String {
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    assert_eq!(output.status.code(), Some(1), "{stdout}\n{stderr}");
    assert!(stderr.contains(text(named)), "{stderr}");
    assert!(!stdout.contains("decks on") && !stdout.contains("ngspice starts"), "{stdout}");
    assert!(!folder.join("work").exists(), "a run folder was made");
    stderr
}

// ------------------------------------------------------------------------------
// Library run
// ------------------------------------------------------------------------------

#[test]
fn library_run_writes_liberty_and_verilog_and_nothing_else() {
    let folder = scratch("library_whole");
    let (lib, verilog, work) = (folder.join("lib"), folder.join("verilog"), folder.join("work"));
    let output = run(&[], &[("--lib", &lib), ("--verilog", &verilog), ("--work", &work)]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(common::walk(&lib), [lib.join("asterpad__tt_025C_3v30.lib")]);
    assert_eq!(common::walk(&verilog), [verilog.join("asterpad__inv_1.v")]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains(&format!("wrote {}", text(&lib.join("asterpad__tt_025C_3v30.lib")))), "{stdout}");
    assert!(characterise::liberty::read(&lib.join("asterpad__tt_025C_3v30.lib")).is_ok());
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn verilog_folder_under_a_file_stops_the_run_before_any_deck() {
    let folder = scratch("verilog_under_file");
    let plain = plain_file(&folder);
    let (lib, verilog, work) = (folder.join("lib"), plain.join("verilog"), folder.join("work"));
    let output = run(&[], &[("--lib", &lib), ("--verilog", &verilog), ("--work", &work)]);
    let message = refused(&output, &folder, &verilog);
    assert!(message.contains("cannot be made"), "{message}");
    assert_eq!(common::walk(&folder), std::slice::from_ref(&plain));
    assert_eq!(fs::read_to_string(&plain).expect("the file"), PLAIN_TEXT);
}

#[test]
fn liberty_folder_under_a_file_stops_the_run_before_any_deck() {
    let folder = scratch("lib_under_file");
    let plain = plain_file(&folder);
    let (lib, verilog, work) = (plain.join("lib"), folder.join("verilog"), folder.join("work"));
    let output = run(&[], &[("--lib", &lib), ("--verilog", &verilog), ("--work", &work)]);
    refused(&output, &folder, &lib);
    assert_eq!(common::walk(&folder), [plain]);
}

#[test]
fn liberty_folder_that_is_a_file_stops_the_run_before_any_deck() {
    let folder = scratch("lib_is_file");
    let plain = plain_file(&folder);
    let (verilog, work) = (folder.join("verilog"), folder.join("work"));
    let output = run(&[], &[("--lib", &plain), ("--verilog", &verilog), ("--work", &work)]);
    let message = refused(&output, &folder, &plain);
    assert!(message.contains("is not a folder"), "{message}");
    assert_eq!(common::walk(&folder), [plain]);
}

#[test]
fn folder_in_place_of_a_verilog_file_stops_the_run_before_any_deck() {
    let folder = scratch("verilog_blocked");
    let (lib, verilog, work) = (folder.join("lib"), folder.join("verilog"), folder.join("work"));
    let blocked = verilog.join("asterpad__inv_1.v");
    fs::create_dir_all(&blocked).expect("a folder where a model goes");
    let output = run(&[], &[("--lib", &lib), ("--verilog", &verilog), ("--work", &work)]);
    let message = refused(&output, &folder, &blocked);
    assert!(message.contains("is a folder"), "{message}");
    assert_eq!(common::walk(&folder), [verilog, blocked]);
}

// ------------------------------------------------------------------------------
// Leakage report
// ------------------------------------------------------------------------------

#[test]
fn leakage_run_writes_its_four_files() {
    let folder = scratch("leakage_whole");
    let (out, work) = (folder.join("leakage"), folder.join("work"));
    let output = run(&["leakage"], &[("--out", &out), ("--work", &work)]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let names = ["asterpad__inv_1_tt.svg", "leakage.csv", "leakage.txt", "states.csv"];
    assert_eq!(common::walk(&out), names.map(|name| out.join(name)));
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn leakage_folder_under_a_file_stops_the_run_before_any_deck() {
    let folder = scratch("leakage_under_file");
    let plain = plain_file(&folder);
    let (out, work) = (plain.join("leakage"), folder.join("work"));
    let output = run(&["leakage"], &[("--out", &out), ("--work", &work)]);
    let message = refused(&output, &folder, &out);
    assert!(message.contains("cannot be made"), "{message}");
    assert_eq!(common::walk(&folder), [plain]);
}

#[test]
fn folder_in_place_of_the_plot_stops_the_run_before_any_deck() {
    let folder = scratch("leakage_blocked");
    let (out, work) = (folder.join("leakage"), folder.join("work"));
    let blocked = out.join("asterpad__inv_1_tt.svg");
    fs::create_dir_all(&blocked).expect("a folder where the plot goes");
    let output = run(&["leakage"], &[("--out", &out), ("--work", &work)]);
    refused(&output, &folder, &blocked);
    assert_eq!(common::walk(&folder), [out, blocked]);
}
