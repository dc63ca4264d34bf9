// ------------------------------------------------------------------------------
// deck.rs   gmin of a leakage deck as ngspice applies it
// ------------------------------------------------------------------------------

use std::path::Path;

use crate::number;
use crate::Finding;

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

pub const GMIN_LIMIT: f64 = 1e-18;
pub const DEFAULT_GMIN: f64 = 1e-12;

pub const ANALYSES: [&str; 16] = [
    "ac", "dc", "disto", "hb", "noise", "op", "pss", "pz", "resume", "run", "sens", "sp", "step", "tf", "tran", "linearize",
];
const OPTION_CARDS: [&str; 3] = [".option", ".options", ".opt"];
const INCLUDE_CARDS: [&str; 3] = [".include", ".inc", ".lib"];
const KIT_ROOT: &str = "$PDK_ROOT/";

// ------------------------------------------------------------------------------
// Reading
// ------------------------------------------------------------------------------

// A gmin value and the line that sets it
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Setting {
    pub line: usize,
    pub value: f64,
}

// What a deck gives at its first analysis
#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub gmin: Option<Setting>,
    pub findings: Vec<Finding>,
}

impl Outcome {
    pub fn passed(&self) -> bool {
        self.findings.is_empty()
    }
}

// A control command with its line, in the order ngspice runs it
struct Command {
    line: usize,
    text: String,
}

pub fn check_file(path: &Path) -> Outcome {
    match std::fs::read(path) {
        Err(error) => failed(path, 0, format!("cannot be read ({error})")),
        Ok(bytes) => match String::from_utf8(bytes) {
            Err(_) => failed(path, 0, "is not UTF-8 text"),
            Ok(text) => check_text(path, &text),
        },
    }
}

fn failed(path: &Path, line: usize, message: impl Into<String>) -> Outcome {
    Outcome { gmin: None, findings: vec![Finding::new(path, line, message)] }
}

// Netlist options apply when the deck is read, wherever they stand (inside
// .control and after .end too, in ngspice 45). Lines starting with *# run as
// commands ahead of the .control blocks, and the blocks run in order.
pub fn check_text(path: &Path, text: &str) -> Outcome {
    let lines: Vec<&str> = text.lines().collect();
    let mut findings = Vec::new();

    // Title line
    match lines.first().map(|line| line.trim()) {
        None | Some("") => return failed(path, 1, "has no title line"),
        Some(title) if title.starts_with('.') || title.starts_with('+') => {
            return failed(path, 1, format!("has no title line (line 1 is the card '{title}')"))
        }
        Some(_) => {}
    }

    // Netlist cards and control commands
    let mut cards: Vec<Vec<(usize, String)>> = Vec::new();
    let mut early_commands = Vec::new();
    let mut control_commands = Vec::new();
    let mut control_start: Option<usize> = None;
    let mut commented = Vec::new();
    for (index, raw) in lines.iter().enumerate().skip(1) {
        let number = index + 1;
        let trimmed = raw.trim();
        let lower = trimmed.to_ascii_lowercase();
        let keyword = lower.split_whitespace().next().unwrap_or("");

        if control_start.is_some() {
            if keyword == ".endc" {
                control_start = None;
            } else if keyword == ".control" {
                return failed(path, number, ".control inside a .control block");
            } else if trimmed.starts_with('*') || trimmed.starts_with('#') {
                note_comment(trimmed, number, &mut commented);
            } else if OPTION_CARDS.contains(&keyword) {
                cards.push(vec![(number, strip_comment(trimmed, number, &mut commented))]);
            } else if !trimmed.is_empty() {
                control_commands.push(Command { line: number, text: strip_comment(trimmed, number, &mut commented) });
            }
            continue;
        }

        if let Some(command) = trimmed.strip_prefix("*#") {
            early_commands.push(Command { line: number, text: strip_comment(command.trim(), number, &mut commented) });
        } else if trimmed.starts_with('*') {
            note_comment(trimmed, number, &mut commented);
        } else if trimmed.is_empty() {
        } else if keyword == ".control" {
            control_start = Some(number);
        } else if keyword == ".endc" {
            return failed(path, number, ".endc with no .control");
        } else if let Some(rest) = trimmed.strip_prefix('+') {
            match cards.last_mut() {
                Some(card) => card.push((number, strip_comment(rest, number, &mut commented))),
                None => return failed(path, number, "continuation line with no card before it"),
            }
        } else {
            cards.push(vec![(number, strip_comment(trimmed, number, &mut commented))]);
        }
    }
    if let Some(start) = control_start {
        return failed(path, start, ".control block is never closed by .endc");
    }

    // Netlist options and included files
    let mut gmin: Option<Setting> = None;
    let mut netlist_analysis = None;
    for card in &cards {
        let (first_line, first_text) = &card[0];
        let keyword = first_text.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        if OPTION_CARDS.contains(&keyword.as_str()) {
            let tokens = card
                .iter()
                .enumerate()
                .flat_map(|(piece, (line, text))| {
                    let text = if piece == 0 { &text[keyword.len()..] } else { text.as_str() };
                    tokens(text).into_iter().map(move |token| (*line, token))
                })
                .collect::<Vec<_>>();
            for assignment in assignments(&tokens) {
                apply(path, assignment, &mut gmin, &mut findings);
            }
        } else if INCLUDE_CARDS.contains(&keyword.as_str()) {
            let target = first_text.split_whitespace().nth(1).unwrap_or("").trim_matches(|c| c == '"' || c == '\'');
            if !target.starts_with(KIT_ROOT) {
                findings.push(Finding::new(
                    path,
                    *first_line,
                    format!("includes '{target}', which the check does not read, so its options are unknown"),
                ));
            }
        } else if keyword.starts_with('.') && ANALYSES.contains(&&keyword[1..]) && netlist_analysis.is_none() {
            netlist_analysis = Some(*first_line);
        }
    }

    // Commands up to the first analysis
    let mut first_analysis = None;
    let mut missed = Vec::new();
    for command in early_commands.iter().chain(control_commands.iter()) {
        let lower = command.text.to_ascii_lowercase();
        let mut words = lower.split_whitespace();
        let verb = words.next().unwrap_or("");
        let arguments = command.text.trim_start()[verb.len()..].to_string();
        if ANALYSES.contains(&verb) {
            first_analysis.get_or_insert(command.line);
            continue;
        }
        let sets = match verb {
            "option" | "options" | "set" => Some(arguments),
            "unset" => {
                if lower.split_whitespace().any(|word| word == "gmin") {
                    findings.push(Finding::new(path, command.line, "unset gmin stops ngspice 45 with no figure"));
                }
                None
            }
            _ => None,
        };
        let Some(arguments) = sets else { continue };
        let tokens = tokens(&arguments).into_iter().map(|token| (command.line, token)).collect::<Vec<_>>();
        for assignment in assignments(&tokens) {
            match first_analysis {
                None => apply(path, assignment, &mut gmin, &mut findings),
                Some(analysis) => late(path, assignment, analysis, &mut findings, &mut missed),
            }
        }
    }

    // Verdict at the first analysis
    let analysis = first_analysis.or(netlist_analysis);
    let Some(analysis) = analysis else {
        findings.push(Finding::new(path, 0, "has no analysis"));
        return Outcome { gmin, findings };
    };
    match gmin {
        Some(setting) if setting.value <= GMIN_LIMIT * (1.0 + 1e-9) => {}
        Some(setting) => findings.push(Finding::new(
            path,
            setting.line,
            format!("sets gmin to {:e} S, above {:e} S, for the first analysis (line {analysis})", setting.value, GMIN_LIMIT),
        )),
        None => findings.push(Finding::new(
            path,
            analysis,
            format!(
                "first analysis runs at the default gmin of {:e} S: no active line before it sets gmin to {:e} S or less",
                DEFAULT_GMIN, GMIN_LIMIT
            ),
        )),
    }
    if !findings.is_empty() {
        findings.extend(missed);
        findings.extend(commented.into_iter().map(|line| Finding::new(path, line, "gmin in a comment takes no effect")));
    }
    Outcome { gmin, findings }
}

// ------------------------------------------------------------------------------
// Lines and tokens
// ------------------------------------------------------------------------------

fn note_comment(text: &str, line: usize, commented: &mut Vec<usize>) {
    if text.to_ascii_lowercase().contains("gmin") && text.contains('=') {
        commented.push(line);
    }
}

// Inline comments: ';' and '//' anywhere, '$' before a blank or the line's end
// or after a blank. '$' before a name is kept, because ngspice 45 reads
// .lib $PDK_ROOT/... as the variable's value.
pub fn strip_comment(text: &str, line: usize, commented: &mut Vec<usize>) -> String {
    let bytes = text.as_bytes();
    let mut cut = bytes.len();
    for (at, &byte) in bytes.iter().enumerate() {
        let next = bytes.get(at + 1).copied();
        let before_blank = next.is_none_or(|c| c.is_ascii_whitespace());
        let after_blank = at == 0 || bytes[at - 1].is_ascii_whitespace();
        let starts = match byte {
            b';' => true,
            b'/' => next == Some(b'/'),
            b'$' => before_blank || (after_blank && !next.is_some_and(|c| c.is_ascii_alphanumeric() || c == b'_' || c == b'{')),
            _ => false,
        };
        if starts {
            cut = at;
            break;
        }
    }
    note_comment(&text[cut..], line, commented);
    text[..cut].to_string()
}

// Words, with '=' as a word of its own
fn tokens(text: &str) -> Vec<String> {
    text.replace('=', " = ").split_whitespace().map(str::to_string).collect()
}

// NAME = VALUE pairs and bare flags (value None)
fn assignments(tokens: &[(usize, String)]) -> Vec<(usize, String, Option<String>)> {
    let mut found = Vec::new();
    let mut at = 0;
    while at < tokens.len() {
        let (line, name) = &tokens[at];
        if tokens.get(at + 1).map(|(_, token)| token.as_str()) == Some("=") {
            let value = tokens.get(at + 2).map(|(_, token)| token.clone());
            found.push((*line, name.to_ascii_lowercase(), value));
            at += 3;
        } else {
            found.push((*line, name.to_ascii_lowercase(), None));
            at += 1;
        }
    }
    found
}

fn apply(path: &Path, (line, name, value): (usize, String, Option<String>), gmin: &mut Option<Setting>, findings: &mut Vec<Finding>) {
    if name != "gmin" {
        return;
    }
    match value.as_deref().and_then(number::parse) {
        Some(value) => *gmin = Some(Setting { line, value }),
        None => findings.push(Finding::new(
            path,
            line,
            format!("gmin value '{}' cannot be read as a number", value.unwrap_or_default()),
        )),
    }
}

// A small gmin after the first analysis misses it, and is named only when the
// deck fails. A large one would leak into every later analysis.
fn late(
    path: &Path,
    (line, name, value): (usize, String, Option<String>),
    analysis: usize,
    findings: &mut Vec<Finding>,
    missed: &mut Vec<Finding>,
) {
    if name != "gmin" {
        return;
    }
    let message = match value.as_deref().and_then(number::parse) {
        Some(value) if value <= GMIN_LIMIT * (1.0 + 1e-9) => {
            let message = format!("gmin set after the first analysis (line {analysis}) takes no effect on it");
            missed.push(Finding::new(path, line, message));
            return;
        }
        Some(value) => format!("gmin set to {value:e} S after the first analysis (line {analysis})"),
        None => format!("gmin value '{}' cannot be read as a number", value.unwrap_or_default()),
    };
    findings.push(Finding::new(path, line, message));
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEAD: &str = "* bench\nXM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15\nVDS d 0 1.8\n";

    fn outcome(body: &str) -> Outcome {
        check_text(Path::new("bench.sp"), &format!("{HEAD}{body}"))
    }

    fn lines(outcome: &Outcome) -> Vec<usize> {
        outcome.findings.iter().map(|finding| finding.line).collect()
    }

    #[test]
    fn option_card_before_control_passes() {
        let result = outcome(".options gmin=1e-18\n.control\nop\n.endc\n.end\n");
        assert!(result.passed(), "{:?}", result.findings);
        assert_eq!(result.gmin, Some(Setting { line: 4, value: 1e-18 }));
    }

    #[test]
    fn limit_is_inclusive() {
        assert!(outcome(".options gmin=1e-18\n.op\n").passed());
        assert!(outcome(".options gmin=0.9e-18\n.op\n").passed());
        let above = outcome(".options gmin=1.1e-18\n.op\n");
        assert_eq!(lines(&above), vec![4]);
    }

    #[test]
    fn last_setting_wins_in_both_orders() {
        assert_eq!(lines(&outcome(".options gmin=1e-18\n.options gmin=1e-12\n.op\n")), vec![5]);
        assert!(outcome(".options gmin=1e-12\n.options gmin=1e-18\n.op\n").passed());
        assert_eq!(lines(&outcome(".options gmin=1e-18\n.control\noption gmin=1e-12\nop\n.endc\n")), vec![6]);
        assert!(outcome(".options gmin=1e-12\n.control\noption gmin=1e-18\nop\n.endc\n").passed());
    }

    #[test]
    fn control_line_after_analysis_misses_it() {
        let result = outcome(".control\nop\noption gmin=1e-18\n.endc\n");
        assert!(!result.passed());
        assert_eq!(lines(&result), vec![5, 6]);
    }

    #[test]
    fn netlist_options_apply_wherever_they_stand() {
        assert!(outcome(".control\nop\n.options gmin=1e-18\n.endc\n").passed());
        assert!(outcome(".control\nop\n.endc\n.end\n.options gmin=1e-18\n").passed());
    }

    #[test]
    fn comments_are_inactive() {
        assert_eq!(lines(&outcome("* .options gmin=1e-18\n.op\n")), vec![5, 4]);
        assert_eq!(lines(&outcome(".options reltol=1e-3 $ gmin=1e-18\n.op\n")), vec![5, 4]);
        assert_eq!(lines(&outcome(".options reltol=1e-3 ; gmin=1e-18\n.op\n")), vec![5, 4]);
        assert!(!outcome(".control\n# option gmin=1e-18\nop\n.endc\n").passed());
        assert!(outcome(".options gmin=1e-18$ lowered\n.op\n").passed());
    }

    #[test]
    fn spellings() {
        for line in [
            ".OPTIONS GMIN = 1E-18",
            ".option gmin=1e-18",
            ".opt gmin=1a",
            ".options reltol=1e-3 gmin=1e-18 abstol=1e-15",
            ".options reltol=1e-3\n* note\n+ gmin=1e-18",
            "*# option gmin=1e-18",
        ] {
            assert!(outcome(&format!("{line}\n.op\n")).passed(), "{line}");
        }
        for line in ["option gmin=1e-18", "options gmin = 1e-18", "set gmin=1e-18", "option reltol=1e-3 gmin=1e-18"] {
            assert!(outcome(&format!(".control\n{line}\nop\n.endc\n")).passed(), "{line}");
        }
    }

    #[test]
    fn unreadable_values_fail() {
        for line in [".options gmin 1e-18", ".options gmin={1e-18}", ".options gmin=", ".options gmin='1e-18'"] {
            assert!(!outcome(&format!("{line}\n.op\n")).passed(), "{line}");
        }
        assert!(!outcome(".options gmin=1e-18\n.control\nunset gmin\nop\n.endc\n").passed());
    }

    #[test]
    fn raised_after_analysis_fails() {
        assert_eq!(lines(&outcome(".options gmin=1e-18\n.control\nop\nset gmin=1e-12\nop\n.endc\n")), vec![7]);
    }

    #[test]
    fn garbled_decks_fail() {
        let path = Path::new("bench.sp");
        assert!(!check_text(path, "").passed());
        assert!(!check_text(path, ".options gmin=1e-18\n.op\n").passed());
        assert!(!check_text(path, "+ gmin=1e-18\n.op\n").passed());
        assert_eq!(lines(&outcome(".options gmin=1e-18\n.control\nop\n")), vec![5]);
        assert_eq!(lines(&outcome(".options gmin=1e-18\n.endc\n.op\n")), vec![5]);
        assert_eq!(lines(&outcome(".options gmin=1e-18\n.control\n.control\nop\n.endc\n")), vec![6]);
        assert!(!outcome(".options gmin=1e-18\n").passed());
        assert!(!check_text(path, "* title\n+ gmin=1e-18\n.op\n").passed());
    }

    #[test]
    fn included_files_other_than_the_kit_fail() {
        assert!(outcome(".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.options gmin=1e-18\n.op\n").passed());
        assert_eq!(lines(&outcome(".include own.spice\n.options gmin=1e-18\n.op\n")), vec![4]);
    }

    #[test]
    fn missing_file_fails() {
        let result = check_file(Path::new("no/such/deck.sp"));
        assert!(!result.passed());
        assert_eq!(lines(&result), vec![0]);
    }
}
