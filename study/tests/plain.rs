// ------------------------------------------------------------------------------
// plain.rs   reference bench in plain ngspice, one run
// ------------------------------------------------------------------------------

use std::path::PathBuf;

use study::plain::{self, COLD_LIMIT_PA};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("..")
}

#[test]
fn reference_bench_reads_the_device_at_minus_40() {
    let folder = root().join("build/study-tests/plain");
    let value = plain::check("ngspice", &root().join("benches/reference.sp"), &folder).unwrap_or_else(|finding| panic!("{finding}"));

    // Device's own 12.84 fA, far under the 1.8 pA of the default gmin
    assert!(value < COLD_LIMIT_PA, "{value} pA");
    assert!((value / 0.01284 - 1.0).abs() < 0.05, "{value} pA");
}

#[test]
fn missing_ngspice_or_deck_or_figure_fails() {
    let folder = root().join("build/study-tests/plain-missing");
    let bench = root().join("benches/reference.sp");
    let absent = root().join("tests/cases/study/absent/ngspice");

    let no_program = plain::check(absent.to_str().unwrap(), &bench, &folder).unwrap_err();
    assert!(no_program.message.contains("cannot be started"), "{no_program}");
    assert!(plain::check("ngspice", &root().join("tests/cases/study/missing.sp"), &folder).is_err());

    // A program that runs and prints nothing, or fails
    let silent = plain::check("true", &bench, &folder).unwrap_err();
    assert!(silent.message.contains("0 of the deck's 5 analyses printed a bound line"), "{silent}");
    assert!(plain::check("false", &bench, &folder).is_err());
}

// A deck whose sweeps run without a count is refused before ngspice starts
#[test]
fn an_unbounded_deck_is_not_run() {
    let folder = root().join("build/study-tests/plain-unbounded");
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string(root().join("benches/reference.sp")).unwrap();
    assert_eq!(text.matches("stop after 502\n").count(), 3);
    let path = folder.join("unbounded.sp");
    std::fs::write(&path, text.replacen("stop after 502\n", "", 1)).unwrap();
    let error = plain::run("ngspice", &path, &folder.join("run")).unwrap_err();
    assert!(error.contains("is not bounded by counts") && error.contains("must follow"), "{error}");
    assert!(!folder.join("run/run.log").exists());
}
