// ------------------------------------------------------------------------------
// plain.rs   reference bench in plain ngspice, with no sign-off header
// ------------------------------------------------------------------------------

use std::ffi::OsString;
use std::path::Path;

use crate::bound;
use crate::failure;
use crate::process::{self, Ending, Launch};
use crate::Finding;

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

pub const COLD_FIGURE: &str = "ioff_m40_pa";
pub const COLD_LIMIT_PA: f64 = 0.1;

// ------------------------------------------------------------------------------
// Run
// ------------------------------------------------------------------------------

// ngspice starts with -n so that no .spiceinit changes the run, under
// stdbuf so that each failure line stands after the analysis that printed
// it, and writes run.log in its own folder. Every analysis of the deck must
// be bounded by its count and meet it.
pub fn run(ngspice: &str, deck: &Path, folder: &Path) -> Result<String, String> {
    let deck = deck.canonicalize().map_err(|error| format!("cannot be read ({error})"))?;
    let text = std::fs::read_to_string(&deck).map_err(|error| format!("cannot be read ({error})"))?;
    let bounds = bound::read(&text).map_err(|error| format!("is not bounded by counts ({error})"))?;
    let program = process::find(ngspice, std::env::var_os("PATH").as_deref()).ok_or_else(|| format!("{ngspice} cannot be started (not found)"))?;
    std::fs::create_dir_all(folder).map_err(|error| format!("run folder {} cannot be made ({error})", folder.display()))?;
    let log_path = folder.join("run.log");
    let place = format!("log in {}", log_path.display());
    let launch = Launch {
        program: "stdbuf".into(),
        arguments: [OsString::from("-oL"), "-eL".into(), program.into(), "-b".into(), "-n".into(), deck.into()].into(),
        folder: folder.to_path_buf(),
        log: log_path.clone(),
        environment: Vec::new(),
    };
    let ending = process::run(&launch, process::silence()).map_err(|error| format!("{ngspice} cannot be run through stdbuf ({error}, {place})"))?;
    let bytes = std::fs::read(&log_path).map_err(|error| format!("run.log cannot be read ({error})"))?;
    let log = String::from_utf8_lossy(&bytes).into_owned();
    match ending {
        Ending::Silent(silence) => return Err(format!("{ngspice} wrote nothing for {} s, so it was stopped ({place})", silence.as_secs())),
        Ending::Exited(status) if !status.success() => return Err(format!("{ngspice} ended with {status}, {} ({place})", failure::quote(&log))),
        Ending::Exited(_) => {}
    }
    if let Err(short) = bound::check(&bounds, &log) {
        return Err(format!("{ngspice}: {} ({place})", short.message));
    }
    if let Some(line) = failure::first(&log) {
        return Err(format!("{ngspice} reported '{line}' ({place})"));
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
    fn printing_line_is_found() {
        let deck = "* title\n.control\nop\nprint ioff_m40_pa swing_m40_mv\n.endc\n";
        assert_eq!(line_of(deck, "ioff_m40_pa"), 4);
        assert_eq!(line_of(deck, "ioff_125_pa"), 1);
    }
}
