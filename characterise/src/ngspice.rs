// ------------------------------------------------------------------------------
// ngspice.rs   ngspice batch runs and their output
// ------------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use study::bound::{self, Kind, MARGIN};
use study::process::{self, Ending, Launch};

use crate::error::{fail, write_text, Error, Result};

pub use study::failure::{failed_measure, is_error};

pub const DONE: &str = "characterise-done";
pub const POINT: &str = "point";

// Runs started, failed or not, their transients, and the largest share of
// its count that a transient took
static STARTS: AtomicUsize = AtomicUsize::new(0);
static TRANSIENTS: AtomicUsize = AtomicUsize::new(0);
static LARGEST_SHARE: Mutex<Option<Share>> = Mutex::new(None);

pub fn starts() -> usize {
    STARTS.load(Ordering::SeqCst)
}

pub fn transients() -> usize {
    TRANSIENTS.load(Ordering::SeqCst)
}

// Saved points over the count, and the point of the run that took it
#[derive(Debug, Clone, PartialEq)]
pub struct Share {
    pub share: f64,
    pub place: String,
}

impl Share {
    // Saved points over the stop time over the maximum step plus the
    // breakpoints, of which the count is the margin's multiple
    pub fn ratio(&self) -> f64 {
        self.share * MARGIN
    }
}

pub fn largest_share() -> Option<Share> {
    LARGEST_SHARE.lock().expect("share lock").clone()
}

fn note_share(share: Share) {
    let mut largest = LARGEST_SHARE.lock().expect("share lock");
    if largest.as_ref().is_none_or(|found| share.share > found.share) {
        *largest = Some(share);
    }
}

// The same start-up settings as the sign-off's own ngspice runs, so that
// both parse the kit's models alike.
pub const SPICEINIT: &str = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n";

// ------------------------------------------------------------------------------
// Numbers
// ------------------------------------------------------------------------------

const UNITS: [&str; 9] = ["", "s", "v", "a", "w", "j", "f", "ohm", "hz"];

// A SPICE number: 1.5n, 2e-12, 3meg, 4ps. Anything else after the scale
// factor, or a value that is not finite, is refused.
pub fn number(text: &str) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let Some(end) = study::number::mantissa_length(&lower) else {
        return fail(format!("{text:?} is not a number"));
    };
    let mantissa: f64 = lower[..end].parse().map_err(|_| Error::new(format!("{text:?} is not a number")))?;
    let rest = &lower[end..];
    let (scale, unit) = if let Some(unit) = rest.strip_prefix("meg") {
        (1e6, unit)
    } else if rest.starts_with("mil") {
        return fail(format!("{text:?} is in mils, which no figure here is"));
    } else {
        match rest.chars().next() {
            Some('f') => (1e-15, &rest[1..]),
            Some('p') => (1e-12, &rest[1..]),
            Some('n') => (1e-9, &rest[1..]),
            Some('u') => (1e-6, &rest[1..]),
            Some('m') => (1e-3, &rest[1..]),
            Some('k') => (1e3, &rest[1..]),
            Some('g') => (1e9, &rest[1..]),
            Some('t') => (1e12, &rest[1..]),
            _ => (1.0, rest),
        }
    };
    if !UNITS.contains(&unit) {
        return fail(format!("{text:?} ends in {unit:?}, which is no scale factor or unit"));
    }
    let value = mantissa * scale;
    if !value.is_finite() {
        return fail(format!("{text:?} is not finite"));
    }
    Ok(value)
}

// ------------------------------------------------------------------------------
// Output
// ------------------------------------------------------------------------------

// A point label or the deck's end mark
pub enum Marker {
    Point(String),
    Done,
}

pub fn marker(trimmed: &str) -> Option<Marker> {
    if let Some(rest) = trimmed.strip_prefix(POINT).filter(|rest| rest.starts_with(' ')) {
        return Some(Marker::Point(rest.trim().to_string()));
    }
    (trimmed == DONE).then_some(Marker::Done)
}

// The last point label read, and whether the end mark came
pub struct Place {
    pub point: String,
    pub done: bool,
}

impl Place {
    pub fn start() -> Place {
        Place { point: String::from("the deck's start"), done: false }
    }

    // Takes a marker line, which then needs no other reading
    pub fn take(&mut self, trimmed: &str) -> bool {
        match marker(trimmed) {
            Some(Marker::Point(label)) => self.point = label,
            Some(Marker::Done) => self.done = true,
            None => return false,
        }
        true
    }
}

// Every named measure and print must appear exactly once. The expected pairs
// give each name's point for the message.
pub fn read_values(text: &str, expected: &[(String, String)]) -> Result<BTreeMap<String, f64>> {
    let points: BTreeMap<&str, &str> = expected.iter().map(|(name, point)| (name.as_str(), point.as_str())).collect();
    let mut values: BTreeMap<String, f64> = BTreeMap::new();
    let mut place = Place::start();
    for line in text.lines() {
        let trimmed = line.trim();
        if place.take(trimmed) {
            continue;
        }
        let point = &place.point;
        if let Some(name) = failed_measure(line) {
            let at = points.get(name.as_str()).copied().unwrap_or(point.as_str());
            return fail(format!("measure {name} failed, at {at}"));
        }
        if is_error(line) {
            return fail(format!("ngspice: {trimmed:.160}, at {point}"));
        }
        let Some((name, rest)) = trimmed.split_once('=') else { continue };
        let name = name.trim().to_ascii_lowercase();
        let Some(at) = points.get(name.as_str()) else { continue };
        let word = rest.split_whitespace().next().unwrap_or("");
        let value = number(word).map_err(|error| Error::new(format!("garbled value of {name} at {at}: {error}")))?;
        if values.insert(name.clone(), value).is_some() {
            return fail(format!("{name} is printed twice, at {at}: the output is garbled"));
        }
    }
    if !place.done {
        return fail(format!("ngspice's output stops before the deck's end, after {}", place.point));
    }
    let seen: BTreeSet<&str> = values.keys().map(String::as_str).collect();
    if let Some((name, place)) = expected.iter().find(|(name, _)| !seen.contains(name.as_str())) {
        return fail(format!("no value of {name}, at {place}"));
    }
    Ok(values)
}

// ------------------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Run {
    pub text: String,
    pub seconds: f64,
    pub transients: usize,
    pub log: PathBuf,
}

impl Run {
    // A reading of the output whose failure names the log
    pub fn read<T>(&self, reader: impl FnOnce(&str) -> Result<T>) -> Result<T> {
        reader(&self.text).map_err(|error| Error::new(format!("{error}; see {}", self.log.display())))
    }
}

// The last point label before a line of the output, split as bound::check
// splits it
fn point_before(text: &str, at: usize) -> String {
    let mut place = Place::start();
    for line in text.split(['\n', '\r']).take(at.saturating_add(1)) {
        place.take(line.trim());
    }
    place.point
}

fn last_point(text: &str) -> String {
    let point = point_before(text, usize::MAX);
    if point == Place::start().point {
        "before the first point".to_string()
    } else {
        format!("after point {point}")
    }
}

// One batch run in its own folder. Both streams go to one log, line by line,
// so that an error stands after the point that caused it. Every analysis is
// bounded by its count, and each must meet its needs before any of its
// measures is read.
pub fn run(folder: &Path, stem: &str, deck: &str) -> Result<Run> {
    let deck_path = folder.join(format!("{stem}.sp"));
    let log_path = folder.join(format!("{stem}.log"));
    let bounds = bound::read(deck).map_err(|error| Error::new(format!("the deck {} is not bounded by counts: {error}", deck_path.display())))?;
    write_text(&folder.join(".spiceinit"), SPICEINIT)?;
    write_text(&deck_path, deck)?;
    let started = Instant::now();
    STARTS.fetch_add(1, Ordering::SeqCst);
    let launch = Launch {
        program: "stdbuf".into(),
        arguments: ["-oL", "-eL", "ngspice", "-b"].into_iter().map(OsString::from).chain([OsString::from(format!("{stem}.sp"))]).collect(),
        folder: folder.to_path_buf(),
        log: log_path.clone(),
        environment: vec![("SPICE_USERINIT_DIR".into(), folder.as_os_str().to_owned())],
    };
    let see = format!("see {}", log_path.display());
    let ending = process::run(&launch, process::silence()).map_err(|error| Error::new(format!("cannot run ngspice through stdbuf: {error}; {see}")))?;
    let seconds = started.elapsed().as_secs_f64();
    let bytes = std::fs::read(&log_path).map_err(|error| Error::new(format!("{}: {error}", log_path.display())))?;
    let text = String::from_utf8_lossy(&bytes).into_owned();
    match ending {
        Ending::Silent(silence) => return fail(format!("ngspice wrote nothing for {} s, so it was stopped {}; {see}", silence.as_secs(), last_point(&text))),
        Ending::Exited(status) if !status.success() => return fail(format!("ngspice exited with {status} ({}), {}; {see}", study::failure::quote(&text), last_point(&text))),
        Ending::Exited(_) => {}
    }
    let ended = bound::check(&bounds, &text).map_err(|short| Error::new(format!("{}, at {}; {see}", short.message, point_before(&text, short.at))))?;
    let transients: Vec<&bound::Ended> = ended.iter().filter(|one| one.kind == Kind::Transient).collect();
    TRANSIENTS.fetch_add(transients.len(), Ordering::SeqCst);
    if let Some(most) = transients.iter().filter_map(|one| one.share().map(|share| (share, one.at))).max_by(|a, b| a.0.total_cmp(&b.0)) {
        note_share(Share { share: most.0, place: format!("{stem}, {}", point_before(&text, most.1)) });
    }
    Ok(Run { text, seconds, transients: transients.len(), log: log_path })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn expected(names: &[&str]) -> Vec<(String, String)> {
        names.iter().map(|name| (name.to_string(), format!("point of {name}"))).collect()
    }

    #[test]
    fn numbers_with_scale_factors() {
        assert_eq!(number("1.028978e-10").unwrap(), 1.028978e-10);
        assert!((number("1.5n").unwrap() - 1.5e-9).abs() < 1e-24);
        assert!((number("4ps").unwrap() - 4e-12).abs() < 1e-27);
        assert!((number("3meg").unwrap() - 3e6).abs() < 1e-6);
        assert!((number("2pF").unwrap() - 2e-12).abs() < 1e-27);
        assert_eq!(number("-0.5").unwrap(), -0.5);
        assert_eq!(number("7s").unwrap(), 7.0);
    }

    #[test]
    fn numbers_that_cannot_be_read_are_refused() {
        for text in ["", "nan", "inf", "-", "e-9", "1.2x", "3q", "1.5nn", "2mil", "1e999", "failed"] {
            assert!(number(text).is_err(), "{text:?}");
        }
    }

    #[test]
    fn values_are_read_by_name() {
        let text = "Circuit: x\npoint m0_\nm0_d1               =  1.028978e-10 targ=  1.152898e-09 trig=  1.050000e-09\nlk0_vpwr = -3.2e-12\ncharacterise-done\n";
        let values = read_values(text, &expected(&["m0_d1", "lk0_vpwr"])).unwrap();
        assert_eq!(values["m0_d1"], 1.028978e-10);
        assert_eq!(values["lk0_vpwr"], -3.2e-12);
    }

    #[test]
    fn failed_measure_is_refused() {
        let text = "point m0_\nError: measure  m0_d1  trig(TRIG) : out of interval\n meas tran m0_d1 trig v(a) val=5 rise=1 targ v(y) val=1.65 rise=1 failed!\ncharacterise-done\n";
        let error = read_values(text, &expected(&["m0_d1"])).unwrap_err();
        assert!(error.0.contains("m0_d1") && error.0.contains("point of m0_d1"), "{error}");
        let printed = "m0_d1 = failed\ncharacterise-done\n";
        assert!(read_values(printed, &expected(&["m0_d1"])).is_err());
    }

    #[test]
    fn missing_value_is_refused() {
        let text = "m0_d1 = 1e-10\ncharacterise-done\n";
        let error = read_values(text, &expected(&["m0_d1", "m0_d2"])).unwrap_err();
        assert!(error.0.contains("m0_d2"), "{error}");
    }

    #[test]
    fn cut_output_is_refused() {
        assert!(read_values("m0_d1 = 1e-10\n", &expected(&["m0_d1"])).is_err());
        assert!(read_values("", &expected(&[])).is_err());
    }

    #[test]
    fn garbled_output_is_refused() {
        let mixed = "m0_d1 = 1.02Reference value : 3e-9\ncharacterise-done\n";
        assert!(read_values(mixed, &expected(&["m0_d1"])).is_err());
        let twice = "m0_d1 = 1e-10\nm0_d1 = 2e-10\ncharacterise-done\n";
        assert!(read_values(twice, &expected(&["m0_d1"])).is_err());
        let empty = "m0_d1 =\ncharacterise-done\n";
        assert!(read_values(empty, &expected(&["m0_d1"])).is_err());
    }

    #[test]
    fn ngspice_error_names_its_point() {
        let text = "point m3_\nError: no such vector v(q)\ncharacterise-done\n";
        let error = read_values(text, &expected(&[])).unwrap_err();
        assert!(error.0.contains("m3_"), "{error}");
        let aborted = "point m4_\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\ntran simulation(s) aborted\ncharacterise-done\n";
        assert!(read_values(aborted, &expected(&[])).unwrap_err().0.contains("m4_"));
    }

    #[test]
    fn last_point_is_found_among_progress_lines() {
        assert_eq!(last_point("Circuit: x\n"), "before the first point");
        assert_eq!(last_point("point m0_\nx = 1\nRef 1\rpoint m1_\r Ref 2\r"), "after point m1_");
        assert_eq!(last_point("point m0_\npointless\n"), "after point m0_");
    }

    #[test]
    fn a_failed_reading_names_the_log() {
        let run = Run { text: "m0_d1 =\n".into(), seconds: 1.0, transients: 0, log: PathBuf::from("work/inv.tt.log") };
        let error = run.read(|text| read_values(text, &expected(&["m0_d1"]))).unwrap_err();
        assert!(error.0.contains("m0_d1") && error.0.ends_with("; see work/inv.tt.log"), "{error}");
        assert_eq!(run.read(|text| Ok(text.len())).unwrap(), 8);
    }

    #[test]
    fn value_with_missing_prefix_is_read_as_printed() {
        let text = "m0_d1 = 102.9\ncharacterise-done\n";
        assert_eq!(read_values(text, &expected(&["m0_d1"])).unwrap()["m0_d1"], 102.9);
    }
}
