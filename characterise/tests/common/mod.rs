// ------------------------------------------------------------------------------
// mod.rs   paths, corners and ngspice runs shared by the tests
// ------------------------------------------------------------------------------

#![allow(dead_code)]

use std::path::{Path, PathBuf};

use characterise::catalog::{self, CellSpec, LIBRARY};
use characterise::corner::{self, Corner};
use characterise::error::read_text;
use characterise::liberty;
use characterise::ngspice;
use liberty_io::Group;

pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().expect("workspace root").to_path_buf()
}

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set"))
}

pub fn models() -> PathBuf {
    characterise::deck::models(&pdk_root())
}

pub fn corner(name: &str) -> Corner {
    let corners = corner::read_corners(&root().join("signoff/asterpad.limits.toml")).expect("limits file");
    corners.into_iter().find(|corner| corner.name == name).expect("corner in the limits file")
}

// A missing built view fails the test rather than skipping it.
pub fn built_library(corner: &Corner) -> Group {
    let path = root().join("build/lib").join(format!("{}.lib", corner.library_name(LIBRARY)));
    assert!(path.is_file(), "{} is missing: run asterpad-characterise first", path.display());
    liberty::read(&path).expect("built Liberty")
}

pub fn built_netlist(cell: &str) -> PathBuf {
    let path = root().join("build/extracted").join(format!("{cell}.spice"));
    assert!(path.is_file(), "{} is missing: run signoff extract first", path.display());
    path
}

pub fn case(path: &str) -> PathBuf {
    root().join("tests/cases/characterise").join(path)
}

// Run folder per test
pub fn folder(test: &str) -> PathBuf {
    let folder = root().join("build/characterise-work/tests").join(test);
    std::fs::create_dir_all(&folder).expect("run folder");
    folder
}

pub fn header(corner: &Corner, netlist: &Path, title: &str) -> String {
    format!(
        "* {title}\n.lib \"{}\" {}\n.temp {}\n.option seed=1 noinit\n.include \"{}\"\n",
        models().display(),
        corner.process,
        corner.temp,
        std::fs::canonicalize(netlist).expect("netlist").display()
    )
}

// ngspice run of a deck, misses refused
pub fn simulate(test: &str, deck: &str, expected: &[&str]) -> (PathBuf, std::collections::BTreeMap<String, f64>) {
    let folder = folder(test);
    let run = ngspice::run(&folder, test, deck).expect("ngspice run");
    let pairs: Vec<(String, String)> = expected.iter().map(|name| (name.to_string(), test.to_string())).collect();
    let values = ngspice::read_values(&run.text, &pairs).expect("ngspice values");
    (folder, values)
}

// Files and folders under a folder, sorted
pub fn walk(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder).expect("a folder") {
        let path = entry.expect("an entry").path();
        if path.is_dir() {
            found.extend(walk(&path));
        }
        found.push(path);
    }
    found.sort();
    found
}

// Two-column wrdata file
pub fn wrdata(path: &Path) -> Vec<(f64, f64)> {
    let text = read_text(path).expect("wrdata file");
    let numbers: Vec<f64> = text.split_whitespace().map(|word| word.parse().expect("wrdata number")).collect();
    assert!(numbers.len() >= 4 && numbers.len().is_multiple_of(2), "{} is not two columns", path.display());
    numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect()
}

// A model card's parameter, such as toxe of nhv_model.1. The kit writes some
// as a number over a switch, {2.754679E-10/sw_func_tox_hv_ratio}, and the
// switches are 1 at the typical corner, so the number is taken. Others name a
// corner parameter, {sw_psd_nw_cj}, which is read at tt.
pub fn model_parameter(model: &str, key: &str) -> f64 {
    let folder = pdk_root().join("sky130A/libs.tech/combined/continuous");
    let text = read_text(&folder.join("models_fet.spice")).expect("kit model file");
    let start = text.find(&format!(".model {model} ")).unwrap_or_else(|| panic!("no .model {model}"));
    let end = text[start + 1..].find(".model").map_or(text.len(), |at| start + 1 + at);
    let card = text[start..end].replace('+', " ");
    let words: Vec<&str> = card.split_whitespace().collect();
    let at = words.windows(2).position(|pair| pair[0] == key && pair[1] == "=").unwrap_or_else(|| panic!("{model} has no {key}"));
    let value = words[at + 2].trim_start_matches('{').trim_end_matches('}');
    if value.starts_with(|c: char| c.is_ascii_alphabetic()) {
        return corner_parameter(&folder.join("parameters_fet_tt.spice"), value);
    }
    leading_number(value).unwrap_or_else(|| panic!("{model} {key} = {value}"))
}

// Longest numeric prefix
fn leading_number(text: &str) -> Option<f64> {
    let number: String = text.chars().take_while(|c| c.is_ascii_digit() || matches!(c, '.' | 'e' | 'E' | '-' | '+')).collect();
    (1..=number.len()).rev().find_map(|length| number[..length].parse().ok())
}

// Corner .param at tt
fn corner_parameter(path: &Path, name: &str) -> f64 {
    let text = read_text(path).expect("kit parameter file");
    let line = text.lines().find(|line| line.split_whitespace().nth(1) == Some(name)).unwrap_or_else(|| panic!("no .param {name}"));
    let value = line.split('=').nth(1).unwrap_or("").trim().trim_start_matches('{');
    leading_number(value).unwrap_or_else(|| panic!("cannot read .param {name}"))
}

// ------------------------------------------------------------------------------
// Flip-flop
// ------------------------------------------------------------------------------

pub const FLOP: &str = "asterpad__dff_1";

pub fn flop_spec() -> &'static CellSpec {
    catalog::find(FLOP).expect("the catalogue's flip-flop")
}

pub fn flop_netlist() -> PathBuf {
    built_netlist(FLOP)
}
