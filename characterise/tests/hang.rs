// ------------------------------------------------------------------------------
// hang.rs   ngspice runs that never end, print garbage or are not needed
// ------------------------------------------------------------------------------

mod common;

use std::path::Path;
use std::process::{Command, Output};

use characterise::catalog;
use characterise::grid::TableIndex;
use characterise::run::{self, Job};
use study::allowance::{POINT_SECONDS, START_SECONDS};

fn log_path(folder: &Path, stem: &str) -> String {
    std::fs::canonicalize(folder).expect("run folder").join(format!("{stem}.log")).display().to_string()
}

// The binary with a stand-in ngspice from tests/cases/ngspice first on its
// PATH; the test's own PATH is left alone.
fn characterise_with(stand_in: &str, cells: &str, test: &str) -> (Output, String, String) {
    let folder = common::folder(test);
    let stand_in = common::root().join("tests/cases/ngspice").join(stand_in);
    assert!(stand_in.join("ngspice").is_file(), "{} is missing", stand_in.display());
    let path = format!("{}:{}", stand_in.display(), std::env::var("PATH").unwrap_or_default());
    let output = Command::new(env!("CARGO_BIN_EXE_asterpad-characterise"))
        .current_dir(common::root())
        .env("PATH", path)
        .args(["--cells", cells, "--corners", "tt", "--jobs", "1"])
        .arg("--lib")
        .arg(folder.join("lib"))
        .arg("--verilog")
        .arg(folder.join("verilog"))
        .arg("--work")
        .arg(folder.join("work"))
        .output()
        .expect("asterpad-characterise starts");
    let printed = String::from_utf8_lossy(&output.stdout).into_owned();
    let said = String::from_utf8_lossy(&output.stderr).into_owned();
    (output, printed, said)
}

// Found while the index was chosen: this one transient of the inverter at ss
// ran for more than ten minutes, against about 5 s at 23.0 or 24.0 fF, with
// ngspice creeping on near 5.018 ns of its 9.84 ns. The run must be stopped
// once the point passes its allowance.
#[test]
fn inverter_at_an_unlucky_load_is_stopped() {
    let spec = catalog::find("asterpad__inv_1").unwrap();
    let job = Job::new(spec, common::corner("ss"), common::case("asterpad__inv_1.spice"));
    let index = TableIndex { slews: vec![0.03e-9], loads: vec![23.4559e-15] };
    let folder = common::folder("hang");
    let error = run::characterise(&job, &index, &common::models(), &folder).unwrap_err();
    eprintln!("{error}");
    assert!(error.0.starts_with("asterpad__inv_1 at ss: ngspice "), "{error}");
    assert!(error.0.contains(&format!("spent more than {POINT_SECONDS} s on one point")), "{error}");
    assert!(error.0.contains("stopped after point m0_0_0_0_"), "{error}");
    assert!(error.0.contains(&log_path(&folder, "asterpad__inv_1.ss")), "{error}");
}

#[test]
fn ngspice_that_never_ends_fails_the_characteriser() {
    let (output, _, said) = characterise_with("endless", "asterpad__inv_1", "hang_endless");
    eprintln!("{said}");
    assert!(!output.status.success());
    assert!(said.contains(&format!("asterpad__inv_1 at tt: ngspice began no point within {START_SECONDS} s")), "{said}");
    assert!(said.contains("stopped before the first point"), "{said}");
    let work = common::folder("hang_endless").join("work/worker-0");
    assert!(said.contains(&log_path(&work, "asterpad__inv_1.tt")), "{said}");
}

#[test]
fn garbage_output_names_the_point_and_the_log() {
    let (output, _, said) = characterise_with("garbage", "asterpad__inv_1", "hang_garbage");
    eprintln!("{said}");
    assert!(!output.status.success());
    assert!(said.contains("asterpad__inv_1 at tt: garbled value of m0_0_0_0_d1 at A to Y"), "{said}");
    let work = common::folder("hang_garbage").join("work/worker-0");
    assert!(said.contains(&log_path(&work, "asterpad__inv_1.tt")), "{said}");
}

// The stand-in fails at once, so any ngspice start fails the run.
#[test]
fn cells_without_a_device_start_no_ngspice() {
    let cells = ["asterpad__tap_1", "asterpad__fill_1", "asterpad__fill_2", "asterpad__fill_4", "asterpad__fill_8"];
    for cell in cells {
        common::built_netlist(cell);
    }
    let (output, printed, said) = characterise_with("failing", &cells.join(","), "hang_quiet");
    assert!(output.status.success(), "{printed}{said}");
    for cell in cells {
        assert!(printed.lines().any(|line| line.starts_with(cell) && line.ends_with("s  no device, no leakage, no run")), "{cell}: {printed}");
    }
    assert!(printed.contains("ngspice starts: 0, transients: 0"), "{printed}");
}
