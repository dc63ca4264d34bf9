// ------------------------------------------------------------------------------
// asterpad-cells.rs   writes the row cells' GDS, .mag and LEF
// ------------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use cells::catalog;

const USAGE: &str = "usage: asterpad-cells --out DIR [CELL ...]\n       asterpad-cells --list";

enum Request {
    List,
    Write { out: PathBuf, names: Vec<String> },
    Help,
}

fn arguments() -> Result<Request, String> {
    let mut out = None;
    let mut names = Vec::new();
    let mut list = false;
    let mut words = std::env::args().skip(1);
    while let Some(word) = words.next() {
        match word.as_str() {
            "--out" => match words.next() {
                Some(value) if !value.is_empty() && !value.starts_with("--") => {
                    if out.replace(PathBuf::from(value)).is_some() {
                        return Err("--out is given twice".to_string());
                    }
                }
                _ => return Err("--out needs a folder".to_string()),
            },
            "--list" => list = true,
            "-h" | "--help" => return Ok(Request::Help),
            other if other.starts_with('-') => return Err(format!("unknown argument {other:?}")),
            name => names.push(name.to_string()),
        }
    }
    match (list, out) {
        (true, None) if names.is_empty() => Ok(Request::List),
        (true, _) => Err("--list takes no other argument".to_string()),
        (false, Some(out)) => Ok(Request::Write { out, names }),
        (false, None) => Err("--out is missing".to_string()),
    }
}

fn main() -> ExitCode {
    let (out, names) = match arguments() {
        Ok(Request::Help) => {
            println!("{USAGE}");
            return ExitCode::SUCCESS;
        }
        Ok(Request::List) => {
            println!("{}", catalog::names().join("\n"));
            return ExitCode::SUCCESS;
        }
        Ok(Request::Write { out, names }) => (out, names),
        Err(message) => {
            eprintln!("asterpad-cells: {message}\n{USAGE}");
            return ExitCode::from(2);
        }
    };

    // All cells, or those named
    let entries = if names.is_empty() {
        Ok(catalog::CATALOGUE.iter().collect())
    } else {
        names.iter().map(|name| catalog::find(name)).collect::<Result<Vec<_>, _>>()
    };
    let entries = match entries {
        Ok(entries) => entries,
        Err(error) => {
            eprintln!("asterpad-cells: {error}");
            return ExitCode::from(2);
        }
    };
    let cells = match entries.iter().map(|entry| entry.build()).collect::<Result<Vec<_>, _>>() {
        Ok(cells) => cells,
        Err(error) => {
            eprintln!("asterpad-cells: {error}");
            return ExitCode::FAILURE;
        }
    };

    match cells::views::write(&out, &cells) {
        Ok(written) => {
            println!("asterpad-cells: wrote {} files under {}", written.len(), out.display());
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("asterpad-cells: {error}");
            ExitCode::FAILURE
        }
    }
}
