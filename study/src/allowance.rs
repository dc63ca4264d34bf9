// ------------------------------------------------------------------------------
// allowance.rs   time allowed to an ngspice run, and its bounded wait
// ------------------------------------------------------------------------------

use std::fs::File;
use std::io::{self, Read};
use std::path::Path;
use std::process::{Child, ExitStatus};
use std::time::{Duration, Instant};

// ------------------------------------------------------------------------------
// Allowance
// ------------------------------------------------------------------------------

// ngspice has no count that ends a transient creeping on at tiny steps (itl4
// bounds one time point's iterations, and itl5 is refused as unsupported), so
// every run is bounded in time instead. The measured times that these rest
// on are given in asterpad, section 2 Set-up.
pub const START_SECONDS: u64 = 60;
pub const POINT_SECONDS: u64 = 30;
pub const SHARE_SECONDS: u64 = 5;

const POLL: Duration = Duration::from_millis(100);

// Printed by ngspice as each analysis begins
pub const ANALYSIS_BEGINS: &str = "Doing analysis at TEMP";

pub fn begins_analysis(trimmed: &str) -> bool {
    trimmed.starts_with(ANALYSIS_BEGINS)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Bound {
    // Model loading, up to the first point
    pub start: Duration,
    // From one point's start to the next, or to the end
    pub point: Duration,
    pub whole: Duration,
}

impl Bound {
    // The project's bound for a deck that can run this many points: the
    // start, one slow point and each point's share
    pub fn for_points(points: usize) -> Bound {
        let start = Duration::from_secs(START_SECONDS);
        let point = Duration::from_secs(POINT_SECONDS);
        let shares = Duration::from_secs(SHARE_SECONDS).saturating_mul(u32::try_from(points).unwrap_or(u32::MAX));
        Bound { start, point, whole: start.saturating_add(point).saturating_add(shares) }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Overrun {
    Start,
    Point,
    Whole,
}

impl Overrun {
    pub fn describe(self, bound: &Bound) -> String {
        match self {
            Overrun::Start => format!("began no point within {} s of its start", bound.start.as_secs()),
            Overrun::Point => format!("spent more than {} s on one point", bound.point.as_secs()),
            Overrun::Whole => format!("ran for more than the {} s allowed to its points", bound.whole.as_secs()),
        }
    }
}

// The whole allowance first, then the start's or the last point's own
pub fn overrun(bound: &Bound, elapsed: Duration, since_point: Option<Duration>) -> Option<Overrun> {
    if elapsed > bound.whole {
        return Some(Overrun::Whole);
    }
    match since_point {
        None if elapsed > bound.start => Some(Overrun::Start),
        Some(quiet) if quiet > bound.point => Some(Overrun::Point),
        _ => None,
    }
}

// ------------------------------------------------------------------------------
// Progress in the log
// ------------------------------------------------------------------------------

// Lines of a growing log, split at line feeds and at the carriage returns of
// ngspice's progress counter
struct Progress {
    file: File,
    partial: Vec<u8>,
}

impl Progress {
    fn open(log: &Path) -> io::Result<Progress> {
        let file = File::open(log).map_err(|error| io::Error::new(error.kind(), format!("{}: {error}", log.display())))?;
        Ok(Progress { file, partial: Vec::new() })
    }

    // Points begun since the last call
    fn read(&mut self, begins: &dyn Fn(&str) -> bool) -> io::Result<usize> {
        let mut fresh = Vec::new();
        self.file.read_to_end(&mut fresh)?;
        let mut count = 0;
        for byte in fresh {
            if byte == b'\n' || byte == b'\r' {
                if begins(String::from_utf8_lossy(&self.partial).trim()) {
                    count += 1;
                }
                self.partial.clear();
            } else {
                self.partial.push(byte);
            }
        }
        Ok(count)
    }
}

// ------------------------------------------------------------------------------
// Wait
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Ending {
    Exited(ExitStatus),
    Stopped(Overrun),
}

// Waits for the child, whose output goes to the log, within the bound. A
// line for which begins() holds starts a point. Past the bound, or when the
// wait itself fails, the child alone is killed and reaped. A process that the
// child started is left running.
pub fn wait(child: &mut Child, log: &Path, bound: &Bound, begins: &dyn Fn(&str) -> bool) -> io::Result<Ending> {
    let ending = watch(child, log, bound, begins);
    if ending.is_err() && matches!(child.try_wait(), Ok(None)) {
        // Already failing, so a failed kill adds nothing to report
        let _ = child.kill();
        let _ = child.wait();
    }
    ending
}

fn watch(child: &mut Child, log: &Path, bound: &Bound, begins: &dyn Fn(&str) -> bool) -> io::Result<Ending> {
    let started = Instant::now();
    let mut progress = Progress::open(log)?;
    let mut last_point: Option<Instant> = None;
    loop {
        if let Some(status) = child.try_wait()? {
            return Ok(Ending::Exited(status));
        }
        if progress.read(begins)? > 0 {
            last_point = Some(Instant::now());
        }
        let now = Instant::now();
        if let Some(found) = overrun(bound, now - started, last_point.map(|at| now - at)) {
            if let Err(error) = child.kill() {
                if child.try_wait()?.is_none() {
                    return Err(error);
                }
            }
            child.wait()?;
            return Ok(Ending::Stopped(found));
        }
        std::thread::sleep(POLL);
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;
    use std::process::{Command, Stdio};

    fn seconds(value: f64) -> Duration {
        Duration::from_secs_f64(value)
    }

    fn short() -> Bound {
        Bound { start: seconds(1.0), point: seconds(1.0), whole: seconds(3.0) }
    }

    fn folder(test: &str) -> PathBuf {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../build/study-tests/allowance").join(test);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn begins(line: &str) -> bool {
        line.starts_with("point ")
    }

    // A shell script with its output in the log
    fn start(test: &str, script: &str) -> (Child, PathBuf) {
        let log = folder(test).join("run.log");
        let out = File::create(&log).unwrap();
        let child = Command::new("sh")
            .arg("-c")
            .arg(script)
            .stdin(Stdio::null())
            .stdout(Stdio::from(out.try_clone().unwrap()))
            .stderr(Stdio::from(out))
            .spawn()
            .unwrap();
        (child, log)
    }

    #[test]
    fn the_project_bound_grows_with_the_points() {
        assert_eq!(Bound::for_points(0).whole, Duration::from_secs(START_SECONDS + POINT_SECONDS));
        assert_eq!(Bound::for_points(3).whole, Duration::from_secs(START_SECONDS + POINT_SECONDS + 3 * SHARE_SECONDS));
        assert_eq!(Bound::for_points(101).whole - Bound::for_points(100).whole, Duration::from_secs(SHARE_SECONDS));
        assert_eq!(Bound::for_points(usize::MAX), Bound::for_points(u32::MAX as usize));
        assert_eq!(Bound::for_points(1).start, Duration::from_secs(START_SECONDS));
        assert_eq!(Bound::for_points(1).point, Duration::from_secs(POINT_SECONDS));
    }

    #[test]
    fn each_limit_holds_up_to_its_value_and_stops_past_it() {
        let bound = short();
        let past = |value: Duration| value + seconds(1e-3);
        assert_eq!(overrun(&bound, bound.start, None), None);
        assert_eq!(overrun(&bound, past(bound.start), None), Some(Overrun::Start));
        assert_eq!(overrun(&bound, seconds(2.0), Some(bound.point)), None);
        assert_eq!(overrun(&bound, seconds(2.0), Some(past(bound.point))), Some(Overrun::Point));
        assert_eq!(overrun(&bound, bound.whole, Some(seconds(0.1))), None);
        assert_eq!(overrun(&bound, past(bound.whole), Some(seconds(0.1))), Some(Overrun::Whole));
    }

    #[test]
    fn the_whole_allowance_is_named_before_a_point_or_the_start() {
        let bound = short();
        let late = bound.whole + seconds(0.5);
        assert_eq!(overrun(&bound, late, Some(bound.point + seconds(0.5))), Some(Overrun::Whole));
        assert_eq!(overrun(&bound, late, None), Some(Overrun::Whole));
        assert_eq!(overrun(&bound, bound.start + seconds(0.5), Some(seconds(0.0))), None);
    }

    #[test]
    fn progress_is_read_across_reads_and_carriage_returns() {
        let log = folder("progress").join("run.log");
        std::fs::write(&log, "x\npoint a\rRef 1\rpoi").unwrap();
        let mut progress = Progress::open(&log).unwrap();
        assert_eq!(progress.read(&begins).unwrap(), 1);
        let mut file = std::fs::OpenOptions::new().append(true).open(&log).unwrap();
        std::io::Write::write_all(&mut file, b"nt b\n point c \npointless\n").unwrap();
        assert_eq!(progress.read(&begins).unwrap(), 2);
        assert_eq!(progress.read(&begins).unwrap(), 0);
    }

    #[test]
    fn a_run_within_its_bound_ends_with_its_status() {
        let (mut child, log) = start("within", "echo point a; echo done; exit 3");
        let ending = wait(&mut child, &log, &short(), &begins).unwrap();
        assert!(matches!(ending, Ending::Exited(status) if status.code() == Some(3)), "{ending:?}");
    }

    #[test]
    fn a_silent_run_is_stopped_at_the_start_limit() {
        let (mut child, log) = start("silent", "exec sleep 30");
        let id = child.id();
        assert_eq!(wait(&mut child, &log, &short(), &begins).unwrap(), Ending::Stopped(Overrun::Start));
        let alive = Command::new("kill").arg("-0").arg(id.to_string()).stderr(Stdio::null()).status().unwrap();
        assert!(!alive.success(), "the child {id} still runs");
    }

    #[test]
    fn a_stuck_point_is_stopped_at_the_point_limit() {
        let (mut child, log) = start("stuck", "echo point a; exec sleep 30");
        assert_eq!(wait(&mut child, &log, &short(), &begins).unwrap(), Ending::Stopped(Overrun::Point));
    }

    #[test]
    fn a_run_that_keeps_going_is_stopped_at_the_whole_limit() {
        let (mut child, log) = start("endless", "while true; do echo point a; sleep 0.2; done");
        assert_eq!(wait(&mut child, &log, &short(), &begins).unwrap(), Ending::Stopped(Overrun::Whole));
    }

    #[test]
    fn a_missing_log_fails_and_stops_the_child() {
        let (mut child, _) = start("missing", "exec sleep 30");
        let error = wait(&mut child, &folder("missing").join("absent.log"), &short(), &begins).unwrap_err();
        assert!(error.to_string().contains("absent.log"), "{error}");
        assert!(child.try_wait().unwrap().is_some(), "the child still runs");
    }
}
