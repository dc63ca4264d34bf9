// ------------------------------------------------------------------------------
// asterpad-deck-check.rs   gmin of the leakage decks and the reference run
// ------------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use study::deck::{self, GMIN_LIMIT};
use study::lock::lock_folder;
use study::plain::{self, COLD_LIMIT_PA};
use study::process;

const USAGE: &str = "usage: asterpad-deck-check [--reference DECK] [--ngspice PROGRAM] [--run-dir DIR] [--silence SECONDS] DECK...";

struct Arguments {
    decks: Vec<PathBuf>,
    reference: Option<PathBuf>,
    ngspice: String,
    run_dir: PathBuf,
}

fn arguments() -> Result<Arguments, String> {
    let mut parsed = Arguments {
        decks: Vec::new(),
        reference: None,
        ngspice: "ngspice".to_string(),
        run_dir: PathBuf::from("build/deck-check"),
    };
    let mut words = std::env::args().skip(1);
    while let Some(word) = words.next() {
        let mut value = |flag: &str| words.next().ok_or(format!("{flag} needs a value"));
        match word.as_str() {
            "--reference" => parsed.reference = Some(PathBuf::from(value("--reference")?)),
            "--ngspice" => parsed.ngspice = value("--ngspice")?,
            "--run-dir" => parsed.run_dir = PathBuf::from(value("--run-dir")?),
            "--silence" => process::set_silence(&value("--silence")?)?,
            flag if flag.starts_with("--") => return Err(format!("unknown option {flag}")),
            _ => parsed.decks.push(PathBuf::from(word)),
        }
    }
    if parsed.decks.is_empty() && parsed.reference.is_none() {
        return Err("no deck given".to_string());
    }
    Ok(parsed)
}

// Failures go to stderr as well, so that make shows them with the other errors
fn report_failure(line: &str) {
    println!("{line}");
    eprintln!("{line}");
}

fn main() -> ExitCode {
    let arguments = match arguments() {
        Ok(arguments) => arguments,
        Err(message) => {
            eprintln!("asterpad-deck-check: {message}\n{USAGE}");
            return ExitCode::from(2);
        }
    };

    // One run in the run folder
    let _lock = match arguments.reference.as_ref().map(|_| lock_folder(&arguments.run_dir)).transpose() {
        Ok(lock) => lock,
        Err(message) => {
            eprintln!("asterpad-deck-check: {message}");
            return ExitCode::FAILURE;
        }
    };
    let mut failures = 0;

    // Reading of each deck
    for path in &arguments.decks {
        let outcome = deck::check_file(path);
        if outcome.passed() {
            let setting = outcome.gmin.expect("a passing deck has its gmin");
            println!("pass {}: gmin {:e} S from line {}, at most {GMIN_LIMIT:e} S", path.display(), setting.value, setting.line);
        } else {
            for finding in &outcome.findings {
                report_failure(&format!("FAIL {finding}"));
            }
            failures += 1;
        }
    }

    // Reference bench in plain ngspice
    if let Some(reference) = &arguments.reference {
        match plain::check(&arguments.ngspice, reference, &arguments.run_dir) {
            Ok(value) => println!(
                "pass {}: off current at -40 C in plain ngspice {value:.4} pA, at most {COLD_LIMIT_PA} pA",
                reference.display()
            ),
            Err(finding) => {
                report_failure(&format!("FAIL {finding}"));
                failures += 1;
            }
        }
    }

    if failures > 0 {
        report_failure(&format!("deck check failed: {failures} failure(s)"));
        ExitCode::FAILURE
    } else {
        ExitCode::SUCCESS
    }
}
