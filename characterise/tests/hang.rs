// ------------------------------------------------------------------------------
// hang.rs   ngspice runs that creep, stall, never end or are stopped
// ------------------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output, Stdio};
use std::time::{Duration, Instant};

use characterise::catalog;
use characterise::grid::TableIndex;
use characterise::run::{self, Job};

fn log_path(folder: &Path, stem: &str) -> String {
    std::fs::canonicalize(folder).expect("run folder").join(format!("{stem}.log")).display().to_string()
}

fn real_ngspice() -> PathBuf {
    study::process::find("ngspice", std::env::var_os("PATH").as_deref()).expect("ngspice on PATH")
}

// The binary with a stand-in ngspice from tests/cases/ngspice first on its
// PATH; the test's own PATH is left alone.
fn command(stand_in: &str, cells: &str, test: &str, silence: &str) -> Command {
    let folder = common::folder(test);
    let stand_in = common::root().join("tests/cases/ngspice").join(stand_in);
    assert!(stand_in.join("ngspice").is_file(), "{} is missing", stand_in.display());
    let path = format!("{}:{}", stand_in.display(), std::env::var("PATH").unwrap_or_default());
    let mut command = Command::new(env!("CARGO_BIN_EXE_asterpad-characterise"));
    command
        .current_dir(common::root())
        .env("PATH", path)
        .env("ASTERPAD_REAL_NGSPICE", real_ngspice())
        .args(["--cells", cells, "--corners", "tt", "--jobs", "1", "--silence", silence])
        .arg("--lib")
        .arg(folder.join("lib"))
        .arg("--verilog")
        .arg(folder.join("verilog"))
        .arg("--work")
        .arg(folder.join("work"));
    command
}

fn characterise_with(stand_in: &str, cells: &str, test: &str, silence: &str) -> (Output, String, String) {
    let output = command(stand_in, cells, test, silence).output().expect("asterpad-characterise starts");
    let printed = String::from_utf8_lossy(&output.stdout).into_owned();
    let said = String::from_utf8_lossy(&output.stderr).into_owned();
    (output, printed, said)
}

// Found while the index was chosen: this one transient of the inverter at ss
// ran for more than ten minutes, against about 5 s at 23.0 or 24.0 fF, with
// ngspice creeping on near 5.018 ns of its 9.84 ns. Its count stops it.
#[test]
fn inverter_at_an_unlucky_load_is_stopped_by_its_count() {
    let spec = catalog::find("asterpad__inv_1").unwrap();
    let job = Job::new(spec, common::corner("ss"), common::case("asterpad__inv_1.spice"));
    let index = TableIndex { slews: vec![0.03e-9], loads: vec![23.4559e-15] };
    let folder = common::folder("hang");
    let started = Instant::now();
    let error = run::characterise(&job, &index, &common::models(), &folder).unwrap_err();
    eprintln!("{error} ({:.1} s)", started.elapsed().as_secs_f64());
    assert!(error.0.starts_with("asterpad__inv_1 at ss: the tran reached "), "{error}");
    assert!(error.0.contains(" s of 9.8"), "{error}");
    assert!(error.0.contains("(stop after ") && error.0.contains("interrupted"), "{error}");
    assert!(error.0.contains("at m0_0_0_0_"), "{error}");
    assert!(error.0.contains(&log_path(&folder, "asterpad__inv_1.ss")), "{error}");
}

#[test]
fn ngspice_that_never_ends_fails_the_characteriser() {
    let (output, _, said) = characterise_with("endless", "asterpad__inv_1", "hang_endless", "2");
    eprintln!("{said}");
    assert!(!output.status.success());
    assert!(said.contains("asterpad__inv_1 at tt: ngspice wrote nothing for 2 s, so it was stopped before the first point"), "{said}");
    let work = common::folder("hang_endless").join("work/worker-0");
    assert!(said.contains(&log_path(&work, "asterpad__inv_1.tt")), "{said}");
    assert_eq!(said.matches("wrote nothing").count(), 1, "the error is printed more than once: {said}");
}

// A point that takes 40 s while ngspice writes its progress is no hang. The
// guard is shorter than the stall and longer than the model loading, which
// ngspice does in silence.
#[test]
fn a_slow_point_with_progress_runs_to_its_end() {
    let (output, printed, said) = characterise_with("stalling", "asterpad__inv_1", "hang_stalling", "25");
    assert!(output.status.success(), "{printed}{said}");
    let log = std::fs::read_to_string(common::folder("hang_stalling").join("work/worker-0/asterpad__inv_1.tt.log")).unwrap();
    assert_eq!(log.matches("stand-in stall").count(), 80, "the stand-in did not stall");
}

#[test]
fn garbage_output_names_the_point_and_the_log() {
    let (output, _, said) = characterise_with("garbage", "asterpad__inv_1", "hang_garbage", "60");
    eprintln!("{said}");
    assert!(!output.status.success());
    assert!(said.contains("asterpad__inv_1 at tt: 0 of the deck's 102 analyses printed a bound line, at m0_0_0_0_"), "{said}");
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
    let (output, printed, said) = characterise_with("failing", &cells.join(","), "hang_quiet", "60");
    assert!(output.status.success(), "{printed}{said}");
    for cell in cells {
        assert!(printed.lines().any(|line| line.starts_with(cell) && line.ends_with("s  no device, no leakage, no run")), "{cell}: {printed}");
    }
    assert!(printed.contains("ngspice starts: 0, transients: 0"), "{printed}");
}

// ------------------------------------------------------------------------------
// Orphans
// ------------------------------------------------------------------------------

// Running and not a zombie
fn alive(pid: i32) -> bool {
    std::fs::read_to_string(format!("/proc/{pid}/stat"))
        .ok()
        .and_then(|stat| stat.rsplit_once(')').map(|(_, rest)| rest.split_whitespace().next() != Some("Z")))
        .unwrap_or(false)
}

// Live processes of a process group
fn members(group: i32) -> Vec<i32> {
    let Ok(entries) = std::fs::read_dir("/proc") else { return Vec::new() };
    entries
        .filter_map(|entry| entry.ok()?.file_name().to_str()?.parse::<i32>().ok())
        .filter(|pid| {
            std::fs::read_to_string(format!("/proc/{pid}/stat"))
                .ok()
                .and_then(|stat| stat.rsplit_once(')').map(|(_, rest)| rest.split_whitespace().nth(2).and_then(|word| word.parse::<i32>().ok()) == Some(group)))
                .unwrap_or(false)
        })
        .filter(|pid| alive(*pid))
        .collect()
}

fn wrapper_pids(file: &Path, tool: &mut Child) -> Vec<i32> {
    let started = Instant::now();
    while started.elapsed() < Duration::from_secs(60) {
        if let Ok(text) = std::fs::read_to_string(file) {
            let pids: Vec<i32> = text.split_whitespace().filter_map(|word| word.parse().ok()).collect();
            if pids.len() == 2 {
                return pids;
            }
        }
        assert!(tool.try_wait().unwrap().is_none(), "the tool ended before its ngspice started");
        std::thread::sleep(Duration::from_millis(50));
    }
    panic!("{} was not written", file.display());
}

// A tool that a failed assertion leaves running is killed
struct Ended(Child);

impl Drop for Ended {
    fn drop(&mut self) {
        let _ = self.0.kill();
        let _ = self.0.wait();
    }
}

// The stand-in is a shell that waits on a sleeping child, both in the run's
// group. Once the tool is signalled, neither may be left.
fn signalled_tool_leaves_no_process(signal: i32, test: &str) {
    let file = common::folder(test).join("work/worker-0/group.pids");
    let _ = std::fs::remove_file(&file);
    let tool = command("wrapper", "asterpad__inv_1", test, "600").stdout(Stdio::null()).stderr(Stdio::null()).spawn().unwrap();
    let mut tool = Ended(tool);
    let tool = &mut tool.0;
    let pids = wrapper_pids(&file, tool);
    let group = pids[0];
    assert!(pids.iter().all(|pid| alive(*pid)) && members(group).len() >= 2, "{pids:?}");
    assert_eq!(unsafe { libc::kill(tool.id() as i32, signal) }, 0);
    let status = tool.wait().unwrap();
    assert_eq!(std::os::unix::process::ExitStatusExt::signal(&status), Some(signal), "{status:?}");
    let started = Instant::now();
    while !members(group).is_empty() && started.elapsed() < Duration::from_secs(10) {
        std::thread::sleep(Duration::from_millis(50));
    }
    assert!(members(group).is_empty(), "left in the group: {:?}", members(group));
    assert!(pids.iter().all(|pid| !alive(*pid)), "{pids:?}");
}

#[test]
fn sigterm_to_the_characteriser_leaves_no_ngspice() {
    signalled_tool_leaves_no_process(libc::SIGTERM, "orphan_term");
}

#[test]
fn sigint_to_the_characteriser_leaves_no_ngspice() {
    signalled_tool_leaves_no_process(libc::SIGINT, "orphan_int");
}

#[test]
fn sigkill_to_the_characteriser_leaves_no_ngspice() {
    signalled_tool_leaves_no_process(libc::SIGKILL, "orphan_kill");
}
