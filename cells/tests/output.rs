// ------------------------------------------------------------------------------
// output.rs   asterpad-cells writes all its views or none
// ------------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use cells::catalog;

// Empty scratch folder under the build folder
fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("../build/test-output/cells").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).expect("an old scratch folder removed");
    }
    fs::create_dir_all(&folder).expect("a scratch folder");
    folder
}

fn run(out: &Path, names: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_asterpad-cells"))
        .arg("--out")
        .arg(out)
        .args(names)
        .output()
        .expect("the command runs")
}

// Files and folders under a folder, sorted
fn walk(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for entry in fs::read_dir(folder).expect("a folder") {
        let path = entry.expect("an entry").path();
        if path.is_dir() {
            found.extend(walk(&path));
        }
        found.push(path);
    }
    found.sort();
    found
}

fn stderr(result: &Output) -> String {
    String::from_utf8_lossy(&result.stderr).into_owned()
}

// ------------------------------------------------------------------------------
// Whole runs
// ------------------------------------------------------------------------------

#[test]
fn every_view_of_the_catalogue_is_written() {
    let out = scratch("whole");
    let result = run(&out, &[]);
    assert!(result.status.success(), "{}", stderr(&result));
    let views = 3 * catalog::CATALOGUE.len() + 1;
    let stdout = String::from_utf8_lossy(&result.stdout);
    assert!(stdout.contains(&format!("wrote {views} files")), "{stdout}");
    let files: Vec<PathBuf> = walk(&out).into_iter().filter(|path| path.is_file()).collect();
    assert_eq!(files.len(), views, "{files:?}");
    assert!(files.iter().all(|path| !path.to_string_lossy().ends_with(".partial")), "{files:?}");
    fs::remove_dir_all(&out).expect("scratch removed");
}

// ------------------------------------------------------------------------------
// Runs that write nothing
// ------------------------------------------------------------------------------

#[test]
fn folder_in_place_of_one_view_leaves_no_other() {
    let out = scratch("one_view");
    let blocked = out.join("lef/asterpad__tie_1.lef");
    fs::create_dir_all(&blocked).expect("a folder where a view goes");
    let result = run(&out, &[]);
    assert_eq!(result.status.code(), Some(1));
    let message = stderr(&result);
    assert!(message.contains(&format!("{} is a folder", blocked.display())), "{message}");
    assert_eq!(walk(&out), [out.join("lef"), blocked]);
    fs::remove_dir_all(&out).expect("scratch removed");
}

#[test]
fn output_folder_under_a_file_is_refused_and_named() {
    let folder = scratch("under_file");
    let plain = folder.join("plain");
    fs::write(&plain, "a file where a folder should be").expect("a file");
    let out = plain.join("views");
    let result = run(&out, &["asterpad__inv_1"]);
    assert_eq!(result.status.code(), Some(1));
    let message = stderr(&result);
    assert!(message.contains(&format!("{} cannot be made", out.join("gds").display())), "{message}");
    assert_eq!(walk(&folder), [plain]);
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn output_folder_that_is_a_file_is_refused_and_named() {
    let folder = scratch("is_file");
    let out = folder.join("views");
    fs::write(&out, "a file where a folder should be").expect("a file");
    let result = run(&out, &["asterpad__inv_1"]);
    assert_eq!(result.status.code(), Some(1));
    let message = stderr(&result);
    assert!(message.contains(&out.display().to_string()) && message.contains("not a folder"), "{message}");
    assert_eq!(walk(&folder), [out]);
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn older_views_stay_when_a_run_fails() {
    let out = scratch("older");
    let first = run(&out, &["asterpad__inv_1"]);
    assert!(first.status.success(), "{}", stderr(&first));
    let before: Vec<(PathBuf, Vec<u8>)> =
        walk(&out).into_iter().filter(|path| path.is_file()).map(|path| (path.clone(), fs::read(&path).expect("a view"))).collect();
    fs::create_dir_all(out.join("mag/asterpad__tie_1.mag")).expect("a folder where a view goes");
    let second = run(&out, &["asterpad__inv_1", "asterpad__tie_1"]);
    assert_eq!(second.status.code(), Some(1));
    let after: Vec<(PathBuf, Vec<u8>)> =
        walk(&out).into_iter().filter(|path| path.is_file()).map(|path| (path.clone(), fs::read(&path).expect("a view"))).collect();
    assert_eq!(before, after);
    fs::remove_dir_all(&out).expect("scratch removed");
}
