// ------------------------------------------------------------------------------
// asterpad-cells.rs   writes the row cells' views and the flow platform
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use cells::catalog;

const USAGE: &str = "usage: asterpad-cells --out DIR [CELL ...]\n       \
                     asterpad-cells --platform DIR --views BUILD --liberty FILE\n       \
                     asterpad-cells --list";

enum Request {
    List,
    Write { out: PathBuf, names: Vec<String> },
    Platform { out: PathBuf, views: PathBuf, liberty: PathBuf },
    Help,
}

fn take(slot: &mut Option<PathBuf>, flag: &str, kind: &str, value: Option<String>) -> Result<(), String> {
    match value {
        Some(value) if !value.is_empty() && !value.starts_with("--") => {
            if slot.replace(PathBuf::from(value)).is_some() {
                return Err(format!("{flag} is given twice"));
            }
            Ok(())
        }
        _ => Err(format!("{flag} needs a {kind}")),
    }
}

fn arguments() -> Result<Request, String> {
    let (mut out, mut platform, mut views, mut liberty) = (None, None, None, None);
    let mut names = Vec::new();
    let mut list = false;
    let mut words = std::env::args().skip(1);
    while let Some(word) = words.next() {
        match word.as_str() {
            "--out" => take(&mut out, "--out", "folder", words.next())?,
            "--platform" => take(&mut platform, "--platform", "folder", words.next())?,
            "--views" => take(&mut views, "--views", "folder", words.next())?,
            "--liberty" => take(&mut liberty, "--liberty", "file", words.next())?,
            "--list" => list = true,
            "-h" | "--help" => return Ok(Request::Help),
            other if other.starts_with('-') => return Err(format!("unknown argument {other:?}")),
            name => names.push(name.to_string()),
        }
    }
    let platform_only = views.is_some() || liberty.is_some();
    match (list, out, platform) {
        (true, None, None) if names.is_empty() && !platform_only => Ok(Request::List),
        (true, _, _) => Err("--list takes no other argument".to_string()),
        (false, Some(_), Some(_)) => Err("--out and --platform are separate runs".to_string()),
        (false, Some(_), None) if platform_only => Err("--views and --liberty go with --platform".to_string()),
        (false, Some(out), None) => Ok(Request::Write { out, names }),
        (false, None, Some(out)) => {
            if !names.is_empty() {
                return Err("--platform covers the whole catalogue and takes no cell names".to_string());
            }
            let views = views.ok_or("--platform needs --views")?;
            let liberty = liberty.ok_or("--platform needs --liberty")?;
            Ok(Request::Platform { out, views, liberty })
        }
        (false, None, None) => Err("--out or --platform is missing".to_string()),
    }
}

fn written<E: std::fmt::Display>(result: Result<Vec<PathBuf>, E>, out: &Path) -> ExitCode {
    match result {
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
        Ok(Request::Platform { out, views, liberty }) => {
            return written(cells::platform::platform(catalog::CATALOGUE, &views, &liberty, &out), &out);
        }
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

    written(cells::views::write(&out, &cells), &out)
}
