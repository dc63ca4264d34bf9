// ------------------------------------------------------------------------------
// bound.rs   counts of points in plain ngspice runs
// ------------------------------------------------------------------------------

use std::path::PathBuf;

use study::bound::{Transient, MARK};
use study::plain;

fn folder(test: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../build/study-tests/bound").join(test);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// An RC driven by a pulse, with each transient under the count given
fn deck(transients: &[(Transient, usize)]) -> String {
    let mut text = String::from("* rc.sp   an RC driven by a pulse\nv1 in 0 pulse(0 1 1n 1n 1n 50n 100n)\nr1 in out 1k\nc1 out 0 1p\n.control\nset num_threads=1\n");
    for (transient, count) in transients {
        let own = transient.count();
        let written = transient.text().replace(&format!("stop after {own}\n"), &format!("stop after {count}\n")).replace(&format!("{MARK} tran {own} "), &format!("{MARK} tran {count} "));
        text.push_str(&written);
    }
    text.push_str("quit\n.endc\n.end\n");
    text
}

fn run(test: &str, transients: &[(Transient, usize)]) -> Result<String, String> {
    let folder = folder(test);
    let path = folder.join(format!("{test}.sp"));
    std::fs::write(&path, deck(transients)).unwrap();
    plain::run("ngspice", &path, &folder.join("run"))
}

// Points saved, from the bound line of a run that reached its stop
fn saved(log: &str) -> Vec<usize> {
    log.lines().filter(|line| line.starts_with(&format!("{MARK} tran "))).map(|line| line.split_whitespace().nth(4).unwrap().parse().unwrap()).collect()
}

const SHORT: Transient = Transient { step: 1e-9, stop: 50e-9, max_step: 1e-9, breakpoints: 4 };
const LONG: Transient = Transient { step: 1e-9, stop: 2e-6, max_step: 1e-9, breakpoints: 80 };

#[test]
fn a_count_one_short_of_the_points_fails_and_an_exact_one_passes() {
    let needed = saved(&run("generous", &[(SHORT, 1000)]).unwrap())[0];
    assert!(needed > 50, "{needed} points");
    run("exact", &[(SHORT, needed)]).unwrap();
    let error = run("short", &[(SHORT, needed - 1)]).unwrap_err();
    assert!(error.contains("reached") && error.contains(&format!("in {} points (stop after {})", needed - 1, needed - 1)), "{error}");
    assert!(error.contains("interrupted"), "{error}");
}

// Each stop after adds a breakpoint and the smallest wins, so without delete
// all the long transient would stop at the short one's count.
#[test]
fn a_short_analysis_then_a_long_one_reaches_its_stop() {
    let log = run("short_then_long", &[(SHORT, 100), (LONG, LONG.count())]).unwrap();
    let points = saved(&log);
    assert_eq!(points.len(), 2);
    assert!(points[1] > 100, "{points:?}");
    assert!(log.contains(" 2E-06 tran1") || log.contains(" 2E-06 tran"), "{log}");
}
