// ------------------------------------------------------------------------------
// bound.rs   analyses bounded by a count of saved points
// ------------------------------------------------------------------------------

use std::fmt::Write;

use crate::failure;
use crate::number;

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

// A transient may save this many times its stop time over its maximum step
// plus its sources' breakpoints. Healthy transients of the library's decks
// saved up to 11.66 times that figure (asterpad__dff_1 clock-to-Q at tt, a
// 6 ns clock and 1.79 fF), because the edges of Q are far sharper than the
// input ramp that sets the step, and the margin is twice that.
pub const MARGIN: f64 = 24.0;

// First word of the line that each analysis prints after it
pub const MARK: &str = "bound";

// Printed by ngspice as each analysis begins
pub const ANALYSIS_BEGINS: &str = "Doing analysis at TEMP";

const PROGRESS: &str = "Reference value :";

// Last time or sweep value against the one needed, as ngspice's echo prints
// six figures
const FIGURES: f64 = 1e-5;

const POINTS: &str = "bound_points";
const LAST: &str = "bound_last";

// Commands that run an analysis, of which only these three can be bounded
const ANALYSES: [&str; 16] = [
    "ac", "dc", "disto", "hb", "linearize", "noise", "op", "pss", "pz", "resume", "run", "sens", "sp", "step", "tf", "tran",
];
const BLOCKS: [&str; 5] = ["if", "while", "repeat", "dowhile", "foreach"];
const OPTIONS: [&str; 4] = [".option", ".options", ".opt", "option"];

// ------------------------------------------------------------------------------
// Writing
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Transient,
    Sweep,
    OperatingPoint,
}

impl Kind {
    pub fn word(self) -> &'static str {
        match self {
            Kind::Transient => "tran",
            Kind::Sweep => "dc",
            Kind::OperatingPoint => "op",
        }
    }

    fn from_word(word: &str) -> Option<Kind> {
        [Kind::Transient, Kind::Sweep, Kind::OperatingPoint].into_iter().find(|kind| kind.word() == word)
    }
}

fn real(value: f64) -> String {
    format!("{value:.6e}")
}

// The lines that clear earlier plots and breakpoints and set the count
fn preamble(count: Option<usize>) -> String {
    let mut text = String::from("destroy all\ndelete all\n");
    if let Some(count) = count {
        writeln!(text, "stop after {count}").unwrap();
    }
    text
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Transient {
    pub step: f64,
    pub stop: f64,
    pub max_step: f64,
    // Corners of the sources' waves up to the stop time
    pub breakpoints: usize,
}

impl Transient {
    pub fn figure(&self) -> f64 {
        self.stop / self.max_step + self.breakpoints as f64
    }

    pub fn count(&self) -> usize {
        (self.figure() * MARGIN).ceil() as usize
    }

    pub fn text(&self) -> String {
        let count = self.count();
        let mut text = preamble(Some(count));
        writeln!(text, "tran {} {} 0 {}", real(self.step), real(self.stop), real(self.max_step)).unwrap();
        writeln!(text, "let {POINTS} = length(time)").unwrap();
        writeln!(text, "let {LAST} = time[{POINTS} - 1]").unwrap();
        writeln!(text, "echo \"{MARK} tran {count} {} $&{POINTS} $&{LAST} $curplot\"", real(self.stop)).unwrap();
        text
    }
}

// Corners of a wave's time points that lie after zero and up to the stop
pub fn breakpoints(times: &[f64], stop: f64) -> usize {
    times.iter().filter(|time| **time > 0.0 && **time <= stop).count()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sweep {
    pub source: String,
    pub start: f64,
    pub stop: f64,
    pub step: f64,
}

impl Sweep {
    pub fn points(&self) -> usize {
        ((self.stop - self.start) / self.step).abs().round() as usize + 1
    }

    // ngspice interrupts a sweep whose count equals its points, at its last
    // point, so the count is one more.
    pub fn count(&self) -> usize {
        self.points() + 1
    }

    pub fn text(&self) -> String {
        let count = self.count();
        let scale = scale_name(&self.source);
        let mut text = preamble(Some(count));
        writeln!(text, "dc {} {} {} {}", self.source, real(self.start), real(self.stop), real(self.step)).unwrap();
        writeln!(text, "let {POINTS} = length({scale})").unwrap();
        writeln!(text, "let {LAST} = {scale}[{POINTS} - 1]").unwrap();
        writeln!(text, "echo \"{MARK} dc {count} {} {} $&{POINTS} $&{LAST} $curplot\"", self.points(), real(self.stop)).unwrap();
        text
    }
}

// ngspice names a sweep's scale by the kind of its source. A sweep of
// anything but a voltage or current source finds no such vector, so its bound
// line comes out garbled and fails the run.
fn scale_name(source: &str) -> &'static str {
    if source.to_ascii_lowercase().starts_with('i') {
        "\"i-sweep\""
    } else {
        "\"v-sweep\""
    }
}

// An operating point is bounded by ngspice's own iteration counts.
pub fn operating_point() -> String {
    let mut text = preamble(None);
    writeln!(text, "op").unwrap();
    writeln!(text, "echo \"{MARK} op $curplot\"").unwrap();
    text
}

// ------------------------------------------------------------------------------
// Reading a deck before its run
// ------------------------------------------------------------------------------

// One analysis of a deck and what it needs
#[derive(Debug, Clone, PartialEq)]
pub struct Analysis {
    pub line: usize,
    pub kind: Kind,
    pub count: Option<usize>,
    // Stop time, or the sweep's points and last value
    pub needed: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Deck {
    pub analyses: Vec<Analysis>,
    // Some analysis lies in a loop or a condition, so it may run any number
    // of times.
    pub conditional: bool,
}

fn words(line: &str) -> Vec<String> {
    line.split_whitespace().map(str::to_ascii_lowercase).collect()
}

fn finite(word: &str) -> Option<f64> {
    number::parse(word).filter(|value| value.is_finite())
}

fn value(word: &str, line: usize) -> Result<f64, String> {
    finite(word).ok_or_else(|| format!("line {line}: {word:?} is not a number"))
}

// Fields of an echoed bound line, quotes dropped
fn echo_fields(command: &str) -> Option<Vec<String>> {
    let rest = command.trim().strip_prefix("echo")?;
    let fields = words(&rest.replace('"', ""));
    (fields.first().map(String::as_str) == Some(MARK)).then_some(fields)
}

fn analysis(words: &[String], line: usize, count: Option<usize>) -> Result<Analysis, String> {
    let kind = Kind::from_word(&words[0]).ok_or_else(|| format!("line {line}: {} cannot be bounded by a count", words[0]))?;
    let needed = match kind {
        Kind::Transient => {
            let [_, step, stop, start, max_step] = words else {
                return Err(format!("line {line}: a transient must state its start of 0 and its maximum step (tran STEP STOP 0 MAX)"));
            };
            let (step, stop, start, max_step) = (value(step, line)?, value(stop, line)?, value(start, line)?, value(max_step, line)?);
            if start != 0.0 {
                return Err(format!("line {line}: a transient start time saves no point before it, so none may be set"));
            }
            if step <= 0.0 || stop <= 0.0 || max_step <= 0.0 {
                return Err(format!("line {line}: a transient needs a positive step, stop and maximum step"));
            }
            vec![stop]
        }
        Kind::Sweep => {
            let [_, _, start, stop, step] = words else {
                return Err(format!("line {line}: a sweep must be dc SOURCE START STOP STEP"));
            };
            let (start, stop, step) = (value(start, line)?, value(stop, line)?, value(step, line)?);
            if step == 0.0 {
                return Err(format!("line {line}: a sweep needs a step"));
            }
            let points = ((stop - start) / step).abs().round() + 1.0;
            vec![points, stop]
        }
        Kind::OperatingPoint => {
            if words.len() != 1 {
                return Err(format!("line {line}: op takes no argument here"));
            }
            Vec::new()
        }
    };
    if kind != Kind::OperatingPoint && count.is_none() {
        return Err(format!("line {line}: {} follows no stop after", kind.word()));
    }
    Ok(Analysis { line, kind, count, needed })
}

// Each analysis in .control follows destroy all, delete all and (but for an
// operating point) stop after N, and its bound line names the same count
// and needs. No analysis card, interp option or transient start time.
pub fn read(text: &str) -> Result<Deck, String> {
    let mut analyses: Vec<Analysis> = Vec::new();
    let mut conditional = false;
    let mut control = false;
    let mut depth = 0usize;
    let mut recent: Vec<Vec<String>> = Vec::new();
    let mut waiting: Option<usize> = None;
    for (index, raw) in text.lines().enumerate().skip(1) {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') || trimmed.starts_with('#') {
            continue;
        }
        let words = words(trimmed);
        let first = words[0].as_str();
        if OPTIONS.contains(&first) && words.iter().any(|word| word.split('=').next() == Some("interp")) {
            return Err(format!("line {line}: interp saves points that no count sees"));
        }
        if !control {
            if first == ".control" {
                control = true;
            } else if ANALYSES.contains(&first.trim_start_matches('.')) && first.starts_with('.') {
                return Err(format!("line {line}: the card {first} runs outside .control, where no count bounds it"));
            }
            continue;
        }
        if first == ".endc" {
            control = false;
            continue;
        }

        // Blocks
        if BLOCKS.contains(&first) {
            depth += 1;
        } else if first == "end" {
            depth = depth.saturating_sub(1);
        } else if first == "goto" || first == "label" {
            conditional = true;
        }

        // Bound line of the open analysis
        if let Some(fields) = echo_fields(trimmed) {
            let Some(open) = waiting.take() else {
                return Err(format!("line {line}: a bound line with no analysis before it"));
            };
            check_echo(&analyses[open], &fields, line)?;
            recent.clear();
            continue;
        }

        if !ANALYSES.contains(&first) {
            recent.push(words);
            continue;
        }
        if let Some(open) = waiting {
            return Err(format!("line {line}: the analysis of line {} prints no bound line", analyses[open].line));
        }
        let count = preceding(&recent, first == "op", line)?;
        analyses.push(analysis(&words, line, count)?);
        conditional |= depth > 0;
        waiting = Some(analyses.len() - 1);
        recent.clear();
    }
    if let Some(open) = waiting {
        return Err(format!("line {}: the analysis prints no bound line", analyses[open].line));
    }
    if control {
        return Err("the .control block has no .endc".into());
    }
    Ok(Deck { analyses, conditional })
}

// The commands right before an analysis, and its count
fn preceding(recent: &[Vec<String>], operating_point: bool, line: usize) -> Result<Option<usize>, String> {
    let needed: &[&str] = if operating_point { &["destroy all", "delete all"] } else { &["destroy all", "delete all", "stop after"] };
    let found: Vec<String> = recent.iter().rev().take(needed.len()).rev().map(|words| words.join(" ")).collect();
    let matches = found.len() == needed.len() && found.iter().zip(needed).all(|(text, start)| text == start || (start == &"stop after" && text.starts_with("stop after ")));
    if !matches {
        return Err(format!("line {line}: an analysis must follow '{}'", needed.join("', '")));
    }
    if operating_point {
        return Ok(None);
    }
    let count = found[2].strip_prefix("stop after ").and_then(|word| word.parse::<usize>().ok()).filter(|count| *count > 0);
    count.map(Some).ok_or_else(|| format!("line {line}: '{}' is no count of points", found[2]))
}

// The echoed fields: the mark, the kind, the count and the needs, then the
// points, the last value and the plot
fn check_echo(analysis: &Analysis, fields: &[String], line: usize) -> Result<(), String> {
    let kind = analysis.kind;
    let length = match kind {
        Kind::OperatingPoint => 3,
        _ => 6 + analysis.needed.len(),
    };
    if fields.len() != length || fields[1] != kind.word() {
        return Err(format!("line {line}: the bound line does not fit the {} of line {}", kind.word(), analysis.line));
    }
    let Some(count) = analysis.count else { return Ok(()) };
    if fields[2].parse::<usize>().ok() != Some(count) {
        return Err(format!("line {line}: the bound line names count {}, and line {} stops after {count}", fields[2], analysis.line));
    }
    for (field, needed) in fields[3..].iter().zip(&analysis.needed) {
        if value(field, line)? != *needed {
            return Err(format!("line {line}: the bound line needs {field}, and the analysis of line {} needs {needed:e}", analysis.line));
        }
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// Reading the output
// ------------------------------------------------------------------------------

// What an analysis printed after it
#[derive(Debug, Clone, PartialEq)]
pub struct Ended {
    pub kind: Kind,
    pub count: Option<usize>,
    pub points: usize,
    pub last: Option<f64>,
    // Line of the output that holds it
    pub at: usize,
}

impl Ended {
    // Share of its count that the analysis saved
    pub fn share(&self) -> Option<f64> {
        self.count.map(|count| self.points as f64 / count as f64)
    }
}

// A failed analysis: the output line where it shows and what it reached
#[derive(Debug, Clone, PartialEq)]
pub struct Short {
    pub at: usize,
    pub message: String,
}

fn progress(trimmed: &str) -> Option<f64> {
    trimmed.strip_prefix(PROGRESS).and_then(|rest| finite(rest.trim()))
}

// Judges one bound line against its needs
fn judge(fields: &[&str], failure: Option<&str>, interrupted: bool, reached: Option<f64>) -> Result<Ended, String> {
    let garbled = || {
        let time = reached.map_or("an unknown time".to_string(), |time| format!("{time:e} s by its progress"));
        format!("the analysis printed a garbled bound line '{}' and reached {time}", fields.join(" "))
    };
    let kind = fields.get(1).and_then(|word| Kind::from_word(word)).ok_or_else(garbled)?;
    let integer = |at: usize| fields.get(at).and_then(|word| word.parse::<usize>().ok());
    let real = |at: usize| fields.get(at).and_then(|word| finite(word));
    let (count, points, last, plot) = match kind {
        Kind::Transient if fields.len() == 7 => (integer(2), integer(4), real(5), fields[6]),
        Kind::Sweep if fields.len() == 8 => (integer(2), integer(5), real(6), fields[7]),
        Kind::OperatingPoint if fields.len() == 3 => (None, Some(1), None, fields[2]),
        _ => return Err(garbled()),
    };
    if kind != Kind::OperatingPoint && (count.is_none() || last.is_none()) {
        return Err(garbled());
    }
    let Some(points) = points else { return Err(garbled()) };
    if !plot.to_ascii_lowercase().starts_with(kind.word()) {
        return Err(format!("the {} left no plot of its own (current plot {plot})", kind.word()));
    }
    let ended = Ended { kind, count, points, last, at: 0 };
    let count_text = count.map_or(String::new(), |count| format!(" (stop after {count})"));
    let reached = match (kind, last) {
        (Kind::Transient, Some(last)) => {
            let stop = real(3).ok_or_else(garbled)?;
            let text = format!("reached {last:e} s of {stop:e} s in {points} points{count_text}");
            (last >= stop * (1.0 - FIGURES)).then_some(text.clone()).ok_or(text)
        }
        (Kind::Sweep, Some(last)) => {
            let (needed, stop) = (real(3).ok_or_else(garbled)?, real(4).ok_or_else(garbled)?);
            let text = format!("swept to {last:e} of {stop:e} in {points} of {needed} points{count_text}");
            let whole = points as f64 == needed && (last - stop).abs() <= FIGURES * stop.abs().max(f64::MIN_POSITIVE);
            whole.then_some(text.clone()).ok_or(text)
        }
        _ => Ok(String::new()),
    };
    match (reached, failure, interrupted) {
        (Err(text), Some(line), _) => Err(format!("the {} {text}, after '{line:.160}'", kind.word())),
        (Err(text), None, true) => Err(format!("the {} {text}, where ngspice interrupted it", kind.word())),
        (Err(text), None, false) => Err(format!("the {} {text}", kind.word())),
        (Ok(text), Some(line), _) => Err(format!("the {} {text}, but ngspice printed '{line:.160}'", kind.word())),
        (Ok(text), None, true) => Err(format!("the {} {text}, but ngspice interrupted it", kind.word())),
        (Ok(_), None, false) => Ok(ended),
    }
}

// Every analysis that began printed a bound line that meets its needs, with
// no failure line between, and a deck without loops ran each analysis once.
pub fn check(deck: &Deck, output: &str) -> Result<Vec<Ended>, Short> {
    let mut ended = Vec::new();
    let mut open: Option<usize> = None;
    let mut failure: Option<String> = None;
    let mut interrupted = false;
    let mut reached: Option<f64> = None;
    let mut at = 0;
    for (index, raw) in output.split(['\n', '\r']).enumerate() {
        at = index;
        let trimmed = raw.trim();
        if trimmed.starts_with(ANALYSIS_BEGINS) {
            if open.is_some() {
                let time = reached.map_or("an unknown time".to_string(), |time| format!("{time:e} s"));
                return Err(Short { at: index, message: format!("an analysis that reached {time} printed no bound line before the next began") });
            }
            (open, failure, interrupted, reached) = (Some(index), None, false, None);
            continue;
        }
        if open.is_none() {
            if trimmed.starts_with(&format!("{MARK} ")) {
                return Err(Short { at: index, message: format!("a bound line '{trimmed:.160}' with no analysis begun before it") });
            }
            continue;
        }
        if let Some(time) = progress(trimmed) {
            reached = Some(time);
        } else if trimmed.starts_with(&format!("{MARK} ")) {
            let fields: Vec<&str> = trimmed.split_whitespace().collect();
            let one = judge(&fields, failure.as_deref(), interrupted, reached).map_err(|message| Short { at: index, message })?;
            ended.push(Ended { at: index, ..one });
            open = None;
        } else if trimmed.to_ascii_lowercase().contains("simulation interrupted") {
            interrupted = true;
        } else if failure.is_none() && failure::is_failure(trimmed) {
            failure = Some(trimmed.to_string());
        }
    }
    if open.is_some() {
        let time = reached.map_or("an unknown time".to_string(), |time| format!("{time:e} s"));
        let also = failure.map_or(String::new(), |line| format!(" after '{line:.160}'"));
        return Err(Short { at, message: format!("the output stops in an analysis that reached {time}{also}, with no bound line") });
    }
    if !deck.conditional && ended.len() != deck.analyses.len() {
        return Err(Short { at, message: format!("{} of the deck's {} analyses printed a bound line", ended.len(), deck.analyses.len()) });
    }
    Ok(ended)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn deck(body: &str) -> String {
        format!("* title\nv1 a 0 1\nr1 a 0 1k\n.control\n{body}.endc\n.end\n")
    }

    fn transient() -> Transient {
        Transient { step: 1e-9, stop: 50e-9, max_step: 1e-9, breakpoints: 4 }
    }

    #[test]
    fn written_analyses_read_back_with_their_needs() {
        let sweep = Sweep { source: "VGS".into(), start: 0.0, stop: 1.0, step: 0.002 };
        let text = deck(&format!("{}{}{}", transient().text(), sweep.text(), operating_point()));
        let read = read(&text).unwrap();
        assert!(!read.conditional);
        assert_eq!(read.analyses.len(), 3);
        assert_eq!(read.analyses[0].count, Some(transient().count()));
        assert_eq!(read.analyses[0].needed, vec![50e-9]);
        assert_eq!(read.analyses[1].needed, vec![501.0, 1.0]);
        assert_eq!(read.analyses[1].count, Some(502));
        assert_eq!(read.analyses[2].count, None);
        assert_eq!(transient().count(), ((50.0 + 4.0) * MARGIN).ceil() as usize);
        assert!(sweep.text().contains("length(\"v-sweep\")"));
    }

    #[test]
    fn unbounded_analyses_are_refused() {
        let bare = deck("tran 1e-9 5e-8 0 1e-9\n");
        assert!(read(&bare).unwrap_err().contains("must follow"));
        let no_delete = deck(&transient().text().replace("delete all\n", ""));
        assert!(read(&no_delete).is_err());
        let no_destroy = deck(&transient().text().replace("destroy all\n", ""));
        assert!(read(&no_destroy).is_err());
        let no_echo = deck(&transient().text().lines().filter(|line| !line.starts_with("echo")).map(|line| format!("{line}\n")).collect::<String>());
        assert!(read(&no_echo).unwrap_err().contains("prints no bound line"));
        let zero = deck(&transient().text().replace(&format!("stop after {}", transient().count()), "stop after 0"));
        assert!(read(&zero).is_err());
        let card = "* title\nv1 a 0 1\n.tran 1n 10n\n.control\nrun\n.endc\n";
        assert!(read(card).unwrap_err().contains(".tran"));
        assert!(read(&deck(&format!("{}ac dec 10 1 1k\n", preamble(Some(10))))).unwrap_err().contains("ac"));
    }

    #[test]
    fn a_start_time_a_missing_maximum_step_or_interp_is_refused() {
        let start = deck(&transient().text().replace(" 5.000000e-8 0 ", " 5.000000e-8 1e-9 "));
        assert!(read(&start).unwrap_err().contains("start"));
        let no_max = deck(&transient().text().replace(" 0 1.000000e-9\n", "\n"));
        assert!(read(&no_max).unwrap_err().contains("maximum step"));
        let interp = format!("* title\n.options interp\n{}", &deck(&transient().text())["* title\n".len()..]);
        assert!(read(&interp).unwrap_err().contains("interp"));
        assert!(read(&deck(&format!("option interp\n{}", transient().text()))).is_err());
    }

    #[test]
    fn a_bound_line_that_misstates_its_analysis_is_refused() {
        let count = transient().count();
        let other_count = deck(&transient().text().replace(&format!("bound tran {count} "), &format!("bound tran {} ", count + 1)));
        assert!(read(&other_count).unwrap_err().contains("count"));
        let other_stop = deck(&transient().text().replace("5.000000e-8 $&", "4.000000e-8 $&"));
        assert!(read(&other_stop).unwrap_err().contains("needs"));
        let other_kind = deck(&transient().text().replace("bound tran", "bound dc"));
        assert!(read(&other_kind).is_err());
    }

    #[test]
    fn analyses_in_loops_are_conditional() {
        let looped = deck(&format!("let n = 0\nwhile n < 3\n{}let n = n + 1\nend\n", transient().text()));
        assert!(read(&looped).unwrap().conditional);
        let plain = deck(&format!("if 1\nlet x = 1\nend\n{}", transient().text()));
        assert!(!read(&plain).unwrap().conditional);
    }

    const BEGINS: &str = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000";

    fn one_transient() -> Deck {
        read(&deck(&transient().text())).unwrap()
    }

    fn output(lines: &[&str]) -> String {
        lines.iter().map(|line| format!("{line}\n")).collect()
    }

    #[test]
    fn a_whole_transient_passes_and_a_short_one_fails() {
        let count = transient().count();
        let whole = output(&[BEGINS, "No. of Data Rows : 68", &format!("bound tran {count} 5.000000e-08 68 5E-08 tran1")]);
        let ended = check(&one_transient(), &whole).unwrap();
        assert_eq!(ended, vec![Ended { kind: Kind::Transient, count: Some(count), points: 68, last: Some(5e-8), at: 2 }]);
        let short = output(&[BEGINS, "tran simulation interrupted", &format!("bound tran {count} 5.000000e-08 {count} 4.99990E-08 tran1")]);
        let error = check(&one_transient(), &short).unwrap_err();
        assert!(error.message.contains("reached 4.9999e-8 s of 5e-8 s") && error.message.contains(&format!("stop after {count}")), "{error:?}");
        assert_eq!(error.at, 2);
        let just = output(&[BEGINS, &format!("bound tran {count} 5.000000e-08 68 4.99996E-08 tran1")]);
        assert!(check(&one_transient(), &just).is_ok());
    }

    #[test]
    fn an_interrupted_or_failing_transient_fails_though_it_reached_its_stop() {
        let count = transient().count();
        let end = format!("bound tran {count} 5.000000e-08 68 5E-08 tran1");
        let interrupted = output(&[BEGINS, "tran simulation interrupted", &end]);
        assert!(check(&one_transient(), &interrupted).unwrap_err().message.contains("interrupted"));
        let failing = output(&[BEGINS, "doAnalyses: TRAN:  Timestep too small; time = 1e-9", &end]);
        assert!(check(&one_transient(), &failing).unwrap_err().message.contains("Timestep too small"));
    }

    #[test]
    fn a_transient_that_aborts_at_its_first_point_fails() {
        let count = transient().count();
        let text = output(&[
            BEGINS,
            "doAnalyses: TRAN:  Timestep too small; time = 0",
            "tran simulation(s) aborted",
            "Error: no such vector time",
            "Error: &bound_points: no such variable.",
            &format!("bound tran {count} 5.000000e-08   const"),
        ]);
        let error = check(&one_transient(), &text).unwrap_err();
        assert!(error.message.contains("garbled"), "{error:?}");
        let stale = output(&[BEGINS, &format!("bound tran {count} 5.000000e-08 68 5E-08 const")]);
        assert!(check(&one_transient(), &stale).unwrap_err().message.contains("no plot of its own"));
    }

    #[test]
    fn a_sweep_cut_short_fails() {
        let sweep = Sweep { source: "VGS".into(), start: 0.0, stop: 1.0, step: 0.002 };
        let read = read(&deck(&sweep.text())).unwrap();
        let whole = output(&[BEGINS, "bound dc 502 501 1.000000e+00 501 1 dc1"]);
        assert_eq!(check(&read, &whole).unwrap()[0].points, 501);
        let cut = output(&[BEGINS, "dc simulation interrupted", "bound dc 502 501 1.000000e+00 100 0.198 dc1"]);
        assert!(check(&read, &cut).unwrap_err().message.contains("swept to 1.98e-1 of 1e0 in 100 of 501 points"));
        let short_last = output(&[BEGINS, "bound dc 502 501 1.000000e+00 501 0.99 dc1"]);
        assert!(check(&read, &short_last).is_err());
    }

    #[test]
    fn a_missing_bound_line_fails() {
        let none = output(&[BEGINS, " Reference value :  2.5e-08\r Reference value :  3.1e-08"]);
        let error = check(&one_transient(), &none).unwrap_err();
        assert!(error.message.contains("3.1e-8 s") && error.message.contains("no bound line"), "{error:?}");
        let count = transient().count();
        let two = output(&[BEGINS, BEGINS, &format!("bound tran {count} 5.000000e-08 68 5E-08 tran1")]);
        assert!(check(&one_transient(), &two).unwrap_err().message.contains("before the next began"));
        assert!(check(&one_transient(), "").unwrap_err().message.contains("0 of the deck's 1"));
        let orphan = output(&[&format!("bound tran {count} 5.000000e-08 68 5E-08 tran1")]);
        assert!(check(&one_transient(), &orphan).unwrap_err().message.contains("no analysis begun"));
        let looped = read(&deck(&format!("while 1\n{}end\n", transient().text()))).unwrap();
        assert!(check(&looped, &orphan).unwrap_err().message.contains("no analysis begun"));
    }

    #[test]
    fn an_operating_point_needs_its_own_plot() {
        let read = read(&deck(&operating_point())).unwrap();
        assert!(check(&read, &output(&[BEGINS, "bound op op1"])).is_ok());
        assert!(check(&read, &output(&[BEGINS, "doAnalyses: iteration limit reached", "op simulation(s) aborted", "bound op const"])).is_err());
        assert!(check(&read, &output(&[BEGINS, "bound op"])).is_err());
    }
}
