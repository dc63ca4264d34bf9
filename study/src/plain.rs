// ------------------------------------------------------------------------------
// plain.rs   reference bench in plain ngspice, with no sign-off header
// ------------------------------------------------------------------------------

use std::fs::File;
use std::path::Path;
use std::process::{Command, Stdio};

use crate::allowance::{self, Bound, Ending};
use crate::deck::ANALYSES;
use crate::Finding;

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

pub const COLD_FIGURE: &str = "ioff_m40_pa";
pub const COLD_LIMIT_PA: f64 = 0.1;

// Commands that repeat others, so that the analyses cannot be counted
const LOOPS: [&str; 6] = ["while", "repeat", "dowhile", "foreach", "goto", "label"];

// ------------------------------------------------------------------------------
// Run
// ------------------------------------------------------------------------------

// Analysis commands and cards of a deck, each a point of its allowance
pub fn analyses(text: &str) -> Result<usize, String> {
    let mut count = 0;
    for (index, line) in text.lines().enumerate().skip(1) {
        let lower = line.trim().to_ascii_lowercase();
        if lower.starts_with('*') {
            continue;
        }
        let word = lower.split_whitespace().next().unwrap_or("");
        if LOOPS.contains(&word) {
            return Err(format!("line {} holds a loop ({word}), so its analyses cannot be counted", index + 1));
        }
        if ANALYSES.contains(&word.strip_prefix('.').unwrap_or(word)) {
            count += 1;
        }
    }
    Ok(count)
}

fn first_error(log: &str) -> Option<&str> {
    log.split(['\n', '\r']).map(str::trim).find(|line| line.starts_with("Error") || line.contains("ERROR"))
}

// ngspice starts with -n so that no .spiceinit changes the run, and writes
// run.log in its own folder. Each analysis of the deck is a point of the run's
// allowance.
pub fn run(ngspice: &str, deck: &Path, folder: &Path) -> Result<String, String> {
    let deck = deck.canonicalize().map_err(|error| format!("cannot be read ({error})"))?;
    let text = std::fs::read_to_string(&deck).map_err(|error| format!("cannot be read ({error})"))?;
    let bound = Bound::for_points(analyses(&text)?);
    std::fs::create_dir_all(folder).map_err(|error| format!("run folder {} cannot be made ({error})", folder.display()))?;
    let log_path = folder.join("run.log");
    let place = format!("log in {}", log_path.display());
    let log = File::create(&log_path).map_err(|error| format!("run.log cannot be written ({error})"))?;
    let errors = log.try_clone().map_err(|error| format!("run.log cannot be written ({error})"))?;
    let mut child = Command::new(ngspice)
        .arg("-b")
        .arg("-n")
        .arg(&deck)
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(Stdio::from(log))
        .stderr(Stdio::from(errors))
        .spawn()
        .map_err(|error| format!("{ngspice} cannot be started ({error})"))?;

    let ending = allowance::wait(&mut child, &log_path, &bound, &allowance::begins_analysis)
        .map_err(|error| format!("{ngspice} cannot be waited for ({error}, {place})"))?;
    let bytes = std::fs::read(&log_path).map_err(|error| format!("run.log cannot be read ({error})"))?;
    let log = String::from_utf8_lossy(&bytes).into_owned();
    match ending {
        Ending::Stopped(overrun) => return Err(format!("{ngspice} {}, so it was stopped ({place})", overrun.describe(&bound))),
        Ending::Exited(status) if !status.success() => {
            let quote = first_error(&log).map(|line| format!(", first error '{line:.160}'")).unwrap_or_default();
            return Err(format!("{ngspice} ended with {status}{quote} ({place})"));
        }
        Ending::Exited(_) => {}
    }
    if let Some(line) = first_error(&log) {
        return Err(format!("{ngspice} reported '{line:.160}' ({place})"));
    }
    Ok(log)
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

// Lines of the form NAME = NUMBER
pub fn figures(log: &str) -> Vec<(String, f64)> {
    log.lines()
        .filter_map(|line| {
            let (name, rest) = line.split_once('=')?;
            let name = name.trim();
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return None;
            }
            let value = rest.split_whitespace().next()?.parse::<f64>().ok()?;
            Some((name.to_string(), value))
        })
        .collect()
}

// One finite value printed exactly once
pub fn figure(log: &str, name: &str) -> Result<f64, String> {
    let values: Vec<f64> = figures(log).into_iter().filter(|(found, _)| found == name).map(|(_, value)| value).collect();
    match values.as_slice() {
        [] => Err(format!("the run printed no {name}")),
        [value] if value.is_finite() => Ok(*value),
        [value] => Err(format!("the run printed {name} = {value}")),
        _ => Err(format!("the run printed {name} {} times", values.len())),
    }
}

// Line that prints a figure, else the title line
pub fn line_of(text: &str, name: &str) -> usize {
    text.lines()
        .position(|line| {
            let lower = line.trim_start().to_ascii_lowercase();
            (lower.starts_with("print") || lower.starts_with("echo")) && lower.split_whitespace().any(|word| word == name)
        })
        .map_or(1, |index| index + 1)
}

// ------------------------------------------------------------------------------
// Check
// ------------------------------------------------------------------------------

// The off current at -40 C, or the reason it failed
pub fn check(ngspice: &str, deck: &Path, folder: &Path) -> Result<f64, Finding> {
    let text = std::fs::read_to_string(deck).map_err(|error| Finding::new(deck, 0, format!("cannot be read ({error})")))?;
    let line = line_of(&text, COLD_FIGURE);
    let log = run(ngspice, deck, folder).map_err(|message| Finding::new(deck, line, message))?;
    let value = figure(&log, COLD_FIGURE).map_err(|message| Finding::new(deck, line, message))?;
    if value > COLD_LIMIT_PA {
        return Err(Finding::new(
            deck,
            line,
            format!("off current at -40 C in plain ngspice is {value:.4} pA, above {COLD_LIMIT_PA} pA"),
        ));
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOG: &str = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n\
                       m40_swing           =  7.312047e-02 targ=  4.755366e-01 trig=  4.024161e-01\n\
                       ioff_m40_pa = 1.283695e-02\n\
                       swing_m40_mv = 7.312047e+01\n";

    #[test]
    fn reads_named_figures() {
        assert_eq!(figure(LOG, "ioff_m40_pa"), Ok(1.283695e-02));
        assert_eq!(figure(LOG, "m40_swing"), Ok(7.312047e-02));
        assert!(figures(LOG).iter().all(|(name, _)| name != "Doing analysis at TEMP"));
    }

    #[test]
    fn missing_twice_or_garbled_figure_fails() {
        assert!(figure(LOG, "ioff_125_pa").is_err());
        let twice = format!("{LOG}ioff_m40_pa = 2.0e-02\n");
        assert!(figure(&twice, "ioff_m40_pa").is_err());
        assert!(figure("ioff_m40_pa = nan\n", "ioff_m40_pa").is_err());
        assert!(figure("ioff_m40_pa = \n", "ioff_m40_pa").is_err());
        assert!(figure("", "ioff_m40_pa").is_err());
    }

    #[test]
    fn analyses_are_counted_and_loops_refused() {
        let deck = "* title\n.op\n.control\n* tran in a comment\ndc v1 0 1 0.1\nlet x = 1\n  OP\ntran 1n 10n\n.endc\n";
        assert_eq!(analyses(deck), Ok(4));
        assert_eq!(analyses("* title\n.control\nprint x\n.endc\n"), Ok(0));
        let looped = "* title\n.control\nrepeat 3\nop\nend\n.endc\n";
        assert!(analyses(looped).unwrap_err().contains("line 3"));
        assert!(analyses("* title\n.control\nwhile x < 3\nop\nend\n.endc\n").is_err());
    }

    #[test]
    fn first_error_is_quoted() {
        let log = "Note: x\nError: unknown subckt: xdut\n  in line 2\nError: incomplete or empty netlist\n";
        assert_eq!(first_error(log), Some("Error: unknown subckt: xdut"));
        assert_eq!(first_error("Reference value : 1e-9\rERROR: fatal error in ngspice\n"), Some("ERROR: fatal error in ngspice"));
        assert_eq!(first_error("fine\n"), None);
    }

    #[test]
    fn printing_line_is_found() {
        let deck = "* title\n.control\nop\nprint ioff_m40_pa swing_m40_mv\n.endc\n";
        assert_eq!(line_of(deck, "ioff_m40_pa"), 4);
        assert_eq!(line_of(deck, "ioff_125_pa"), 1);
    }
}
