// ------------------------------------------------------------------------------
// second_estimate.rs   device figures against the subthreshold model
// ------------------------------------------------------------------------------

use std::path::PathBuf;

use study::plain;

const KELVIN: f64 = 273.15;
const DEFAULT_GMIN: f64 = 1e-12;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("..")
}

// Bench as committed, or without its gmin line
fn run(name: &str, keep_gmin: bool) -> String {
    let folder = root().join("build/study-tests").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string(root().join("benches/reference.sp")).unwrap();
    let gmin_lines = text.lines().filter(|line| line.trim() == ".options gmin=1e-18").count();
    assert_eq!(gmin_lines, 1, "the bench's gmin line has changed");
    let deck: String = text
        .lines()
        .filter(|line| keep_gmin || line.trim() != ".options gmin=1e-18")
        .map(|line| format!("{line}\n"))
        .collect();
    let path = folder.join("reference.sp");
    std::fs::write(&path, deck).unwrap();
    plain::run("ngspice", &path, &folder).unwrap()
}

fn figure(log: &str, name: &str) -> f64 {
    plain::figure(log, name).unwrap()
}

fn within(found: f64, expected: f64, tolerance: f64, what: &str) {
    let error = found / expected - 1.0;
    println!("{what}: {found:.4} against {expected:.4} ({:+.2} %)", 100.0 * error);
    assert!(error.abs() < tolerance, "{what}: {found} against {expected}");
}

// The swing is n UT ln 10, and n hardly moves with temperature, so the 27 C
// swing scaled by absolute temperature predicts the others. The model is
// within 0.3 % here, and 5 % still catches a factor of 2 or a Celsius scale.
#[test]
fn swing_scales_with_absolute_temperature() {
    let log = run("swing", true);
    let swing_27 = figure(&log, "swing_27_mv");
    let thermal_27 = 1.380649e-23 * (27.0 + KELVIN) / 1.602176634e-19;
    let slope = swing_27 * 1e-3 / (thermal_27 * 10f64.ln());
    println!("slope factor n = {slope:.3}");
    assert!((1.0..3.0).contains(&slope), "n = {slope}");

    for (name, celsius) in [("swing_m40_mv", -40.0), ("swing_125_mv", 125.0)] {
        let expected = swing_27 * (celsius + KELVIN) / (27.0 + KELVIN);
        within(figure(&log, name), expected, 0.05, name);
    }
}

// Without its gmin line the bench runs at the default 1e-12 S, which adds
// about gmin times VDS across the drain junction. 10 % catches a factor of 2
// and leaves room for the device current that moves with the extra leak.
#[test]
fn default_gmin_adds_its_own_current() {
    let lowered = run("gmin-lowered", true);
    let default = run("gmin-default", false);
    for (name, volts) in [("ioff_m40_pa", 1.8), ("ioff_27_pa", 1.8), ("ioff_125_pa", 1.8), ("ioff_vds01_pa", 0.1)] {
        let added = figure(&default, name) - figure(&lowered, name);
        within(added, DEFAULT_GMIN * volts * 1e12, 0.10, name);
    }
}
