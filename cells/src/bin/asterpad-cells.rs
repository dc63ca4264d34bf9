// ------------------------------------------------------------------------------
// asterpad-cells.rs   writes the row cells' GDS, .mag and LEF
// ------------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: asterpad-cells --out DIR";

fn arguments() -> Result<PathBuf, String> {
    let mut out = None;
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
            "-h" | "--help" => return Err(String::new()),
            other => return Err(format!("unknown argument {other:?}")),
        }
    }
    out.ok_or_else(|| "--out is missing".to_string())
}

fn main() -> ExitCode {
    let out = match arguments() {
        Ok(out) => out,
        Err(message) if message.is_empty() => {
            println!("{USAGE}");
            return ExitCode::SUCCESS;
        }
        Err(message) => {
            eprintln!("asterpad-cells: {message}\n{USAGE}");
            return ExitCode::from(2);
        }
    };
    let cells = match cells::library() {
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
