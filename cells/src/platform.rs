// ------------------------------------------------------------------------------
// platform.rs   generated part of the OpenROAD-flow-scripts platform
// ------------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use gds21::GdsLibrary;
use liberty_io::{Group, Value};

use crate::catalog::{Class, Entry, Role};
use crate::error::CellError;
use crate::output::{check_targets, FileSet};
use crate::template::{self, tap_distance_faults, DOUBLE_CELL_SITES, SITE_WIDTH, TAP_DISTANCE};
use crate::template::{MET1_OFFSET, MET1_PITCH, VERTICAL_OFFSET, VERTICAL_PITCH};
use crate::views::{GDS_FOLDER, LEF_FOLDER, SITE_LEF};

pub const MERGED_LEF: &str   = "asterpad.lef";
pub const TRACKS_TCL: &str   = "make_tracks.tcl";
pub const TAPCELL_TCL: &str  = "tapcell.tcl";
pub const CELLS_MK: &str     = "cells.mk";

const NOTICE: &str = "Written by asterpad-cells --platform; do not edit.";

// Tracks on the row template's grid, and on the technology LEF's own above
const TEMPLATE_TRACK_LAYERS: [&str; 3] = ["li1", "met1", "met2"];
const KIT_TRACK_LAYERS: [&str; 3]      = ["met3", "met4", "met5"];

fn fail(message: impl Into<String>) -> CellError {
    CellError::Platform(message.into())
}

fn microns(nanometres: i64) -> String {
    format!("{:.3}", nanometres as f64 / 1000.0)
}

// ------------------------------------------------------------------------------
// Cells of each role
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct CellPort {
    pub cell: &'static str,
    pub port: &'static str,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Buffer {
    pub cell: &'static str,
    pub input: &'static str,
    pub output: &'static str,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Roles {
    pub tap: &'static str,
    pub fills: Vec<&'static str>,
    pub tie_high: CellPort,
    pub tie_low: CellPort,
    pub buffer: Buffer,
    pub buffers: Vec<&'static str>,
    pub dont_use: Vec<&'static str>,
}

// Width and height in nm
pub type Outline = (i64, i64);

pub fn drawn_outline(entry: &Entry) -> Result<Outline, CellError> {
    let cell = entry.build()?;
    Ok((cell.width(), cell.height()))
}

// One input and one output that repeats it
pub fn buffer_ports(entry: &Entry) -> Option<(&'static str, &'static str)> {
    let inputs: Vec<_> = entry.inputs().collect();
    let outputs: Vec<_> = entry.outputs().collect();
    match (inputs.as_slice(), outputs.as_slice()) {
        ([input], [output]) if output.role == Role::Output(input.name) => Some((input.name, output.name)),
        _ => None,
    }
}

// Least outline area, the first of equals
fn smallest<T: Copy>(
    candidates: &[(&Entry, T)],
    outline: &impl Fn(&Entry) -> Result<Outline, CellError>,
) -> Result<Option<T>, CellError> {
    let mut best: Option<(i64, T)> = None;
    for (entry, value) in candidates {
        let (width, height) = outline(entry)?;
        let area = width * height;
        if best.is_none_or(|(least, _)| area < least) {
            best = Some((area, *value));
        }
    }
    Ok(best.map(|(_, value)| value))
}

fn tie(
    entries: &[Entry],
    value: &str,
    outline: &impl Fn(&Entry) -> Result<Outline, CellError>,
) -> Result<CellPort, CellError> {
    let candidates: Vec<(&Entry, CellPort)> = entries
        .iter()
        .filter_map(|entry| {
            let port = entry.outputs().find(|port| matches!(port.role, Role::Output(function) if function == value))?;
            Some((entry, CellPort { cell: entry.name, port: port.name }))
        })
        .collect();
    smallest(&candidates, outline)?
        .ok_or_else(|| fail(format!("the catalogue holds no tie cell, one with an output of function {value}")))
}

pub fn roles(entries: &[Entry], outline: impl Fn(&Entry) -> Result<Outline, CellError>) -> Result<Roles, CellError> {
    // Well tap
    let taps: Vec<&Entry> = entries.iter().filter(|entry| entry.class == Class::WellTap).collect();
    let tap = match taps.as_slice() {
        [tap] => *tap,
        [] => return Err(fail("the catalogue holds no well-tap cell")),
        several => {
            let names: Vec<&str> = several.iter().map(|entry| entry.name).collect();
            return Err(fail(format!(
                "the catalogue holds {} well-tap cells ({}), and tapcell places one",
                names.len(),
                names.join(", ")
            )));
        }
    };

    // The tap distance is checked when the template compiles, and the tap cell's
    // drawn width here.
    let (tap_width, _) = outline(tap)?;
    if !tap_distance_faults(TAP_DISTANCE, tap_width).is_clear() {
        return Err(fail(format!(
            "{}: a tap {tap_width} nm wide leaves {} nm between tap columns {TAP_DISTANCE} nm apart, \
             under the {DOUBLE_CELL_SITES} sites ({} nm) of a double-height cell",
            tap.name,
            TAP_DISTANCE - tap_width,
            DOUBLE_CELL_SITES * SITE_WIDTH
        )));
    }

    // Fill
    let fills: Vec<&'static str> =
        entries.iter().filter(|entry| entry.class == Class::Spacer).map(|entry| entry.name).collect();
    if fills.is_empty() {
        return Err(fail("the catalogue holds no spacer cell to fill the rows"));
    }

    // Buffers
    let candidates: Vec<(&Entry, Buffer)> = entries
        .iter()
        .filter_map(|entry| {
            let (input, output) = buffer_ports(entry)?;
            Some((entry, Buffer { cell: entry.name, input, output }))
        })
        .collect();
    let buffer = smallest(&candidates, &outline)?.ok_or_else(|| {
        fail("the catalogue holds no buffer, a cell with one input and one output whose function is that input")
    })?;

    Ok(Roles {
        tap: tap.name,
        fills,
        tie_high: tie(entries, "1", &outline)?,
        tie_low: tie(entries, "0", &outline)?,
        buffer,
        buffers: candidates.iter().map(|(_, found)| found.cell).collect(),
        dont_use: entries
            .iter()
            .filter(|entry| matches!(entry.class, Class::WellTap | Class::Spacer))
            .map(|entry| entry.name)
            .collect(),
    })
}

// ------------------------------------------------------------------------------
// LEF
// ------------------------------------------------------------------------------

// Text ahead of a comment
fn code(line: &str) -> &str {
    let mut quoted = false;
    for (index, character) in line.char_indices() {
        match character {
            '"' => quoted = !quoted,
            '#' if !quoted => return line[..index].trim(),
            _ => {}
        }
    }
    line.trim()
}

fn words(line: &str) -> Vec<&str> {
    code(line).split_whitespace().collect()
}

// Statements ahead of the first SITE or MACRO
fn header(text: &str) -> Vec<&str> {
    text.lines()
        .take_while(|line| !matches!(words(line).as_slice(), ["SITE" | "MACRO", _]))
        .filter(|line| !code(line).is_empty())
        .collect()
}

fn same_statements(first: &[&str], second: &[&str]) -> bool {
    first.len() == second.len() && first.iter().zip(second).all(|(one, two)| words(one) == words(two))
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Missing {
    Start,
    End,
}

// From "KEYWORD name" to "END name". A SITE statement inside a MACRO has a
// third word, so it neither opens nor closes a SITE block.
fn block<'a>(text: &'a str, keyword: &str, name: &str) -> Result<Vec<&'a str>, Missing> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|line| words(line) == [keyword, name]).ok_or(Missing::Start)?;
    for (index, line) in lines.iter().enumerate().skip(start + 1) {
        let found = words(line);
        if found == ["END", name] {
            return Ok(lines[start..=index].to_vec());
        }
        if found == ["END", "LIBRARY"] || (found.len() == 2 && found[0] == keyword) {
            break;
        }
    }
    Err(Missing::End)
}

fn missing(fault: Missing, keyword: &str, name: &str) -> String {
    match fault {
        Missing::Start => format!("no {keyword} {name} block"),
        Missing::End => format!("no END {name} closing its {keyword} block"),
    }
}

// The site LEF gives the header and the sites, and every cell's LEF must carry
// the same header, so that one UNITS statement holds for all of them.
pub fn merged_lef(entries: &[Entry], views: &Path) -> Result<String, CellError> {
    let folder = views.join(LEF_FOLDER);
    let site_path = folder.join(SITE_LEF);
    let site_text = fs::read_to_string(&site_path)
        .map_err(|error| fail(format!("cannot read the site LEF {}: {error}", site_path.display())))?;
    let site_header = header(&site_text);
    let mut merged = vec![format!("# {NOTICE}")];
    merged.extend(site_header.iter().map(|line| line.to_string()));

    // Sites
    for site in template::sites() {
        let lines = block(&site_text, "SITE", &site.name).map_err(|fault| {
            fail(format!("the site LEF {} has {}", site_path.display(), missing(fault, "SITE", &site.name)))
        })?;
        merged.extend(lines.iter().map(|line| line.to_string()));
    }

    // Cells
    for entry in entries {
        let path = folder.join(format!("{}.lef", entry.name));
        let text = fs::read_to_string(&path)
            .map_err(|error| fail(format!("{}: cannot read its LEF {}: {error}", entry.name, path.display())))?;
        let lines = block(&text, "MACRO", entry.name).map_err(|fault| {
            fail(format!("{}: the LEF {} has {}", entry.name, path.display(), missing(fault, "MACRO", entry.name)))
        })?;
        if !same_statements(&header(&text), &site_header) {
            return Err(fail(format!(
                "{}: the header of the LEF {} differs from that of the site LEF {}",
                entry.name,
                path.display(),
                site_path.display()
            )));
        }
        merged.extend(lines.iter().map(|line| line.to_string()));
    }

    merged.push("END LIBRARY".to_string());
    Ok(merged.join("\n") + "\n")
}

// ------------------------------------------------------------------------------
// Liberty
// ------------------------------------------------------------------------------

// liberty-io reads the first group and one token past it, and ignores the rest.
// The file is therefore read as the body of a wrapping group, so that text after
// the library group is read too. A stray closing brace ends the wrapper early,
// which shows as text left over behind the token that follows.
const WRAPPER_START: &str = "asterpad_file () {\n";
const WRAPPER_END: &str   = "\n} ;\n";

// The library group of a whole Liberty text
pub fn liberty_library(text: &str) -> Result<Group, String> {
    let wrapped = format!("{WRAPPER_START}{text}{WRAPPER_END}");
    let mut characters = wrapped.chars();
    let wrapper = liberty_io::read_liberty_chars(characters.by_ref())
        .map_err(|error| format!("liberty-io cannot read it: {error}"))?;
    if characters.any(|character| !character.is_whitespace()) {
        return Err("it closes a group that it never opened".to_string());
    }
    let libraries = wrapper.groups.iter().filter(|group| group.name == "library").count();
    match wrapper.groups.as_slice() {
        _ if libraries == 0 => Err("it holds no library group".to_string()),
        _ if libraries > 1 => Err(format!("it holds {libraries} library groups")),
        [library] if wrapper.attributes.is_empty() && wrapper.defines.is_empty() => Ok(library.clone()),
        _ => Err("it holds statements outside its library group".to_string()),
    }
}

pub fn cell_names(library: &Group) -> Vec<&str> {
    library
        .groups
        .iter()
        .filter(|group| group.name == "cell")
        .filter_map(|group| group.arguments.first().and_then(Value::as_str))
        .collect()
}

fn check_liberty(entries: &[Entry], path: &Path) -> Result<(), CellError> {
    let text = fs::read_to_string(path)
        .map_err(|error| fail(format!("cannot read the Liberty file {}: {error}", path.display())))?;
    let library =
        liberty_library(&text).map_err(|message| fail(format!("the Liberty file {}: {message}", path.display())))?;
    let cells = cell_names(&library);
    match entries.iter().find(|entry| !cells.contains(&entry.name)) {
        Some(entry) => Err(fail(format!("{}: no cell group in the Liberty file {}", entry.name, path.display()))),
        None => Ok(()),
    }
}

// ------------------------------------------------------------------------------
// Paths
// ------------------------------------------------------------------------------

// Absolute, and free of what make would split or expand
fn make_path(path: &Path) -> Result<String, CellError> {
    let found = fs::canonicalize(path).map_err(|error| fail(format!("{}: {error}", path.display())))?;
    let text = found.to_str().ok_or_else(|| fail(format!("{} is no UTF-8 path", found.display())))?;
    if text.chars().any(|character| character.is_whitespace() || matches!(character, '#' | '$')) {
        return Err(fail(format!("make cannot carry the path {text:?} in a list")));
    }
    Ok(text.to_string())
}

// The GDS must read through gds21 and hold the cell's own structure.
fn gds_path(entry: &Entry, views: &Path) -> Result<String, CellError> {
    let path = views.join(GDS_FOLDER).join(format!("{}.gds", entry.name));
    match fs::metadata(&path) {
        Ok(found) if found.is_file() && found.len() > 0 => {}
        Ok(_) => return Err(fail(format!("{}: the GDS {} is empty or not a file", entry.name, path.display()))),
        Err(error) => return Err(fail(format!("{}: no GDS at {}: {error}", entry.name, path.display()))),
    }
    let library = GdsLibrary::open(&path)
        .map_err(|error| fail(format!("{}: gds21 cannot read the GDS {}: {error}", entry.name, path.display())))?;
    if !library.structs.iter().any(|structure| structure.name == entry.name) {
        return Err(fail(format!("{}: the GDS {} holds no structure of that name", entry.name, path.display())));
    }
    make_path(&path)
}

// ------------------------------------------------------------------------------
// Files
// ------------------------------------------------------------------------------

pub fn tracks_tcl() -> String {
    let mut text = format!("# {NOTICE}\n");
    for layer in TEMPLATE_TRACK_LAYERS {
        text += &format!(
            "make_tracks {layer} -x_offset {} -x_pitch {} -y_offset {} -y_pitch {}\n",
            microns(VERTICAL_OFFSET),
            microns(VERTICAL_PITCH),
            microns(MET1_OFFSET),
            microns(MET1_PITCH)
        );
    }
    for layer in KIT_TRACK_LAYERS {
        text += &format!("make_tracks {layer}\n");
    }
    text
}

pub fn tapcell_tcl(roles: &Roles) -> String {
    format!("# {NOTICE}\ntapcell -distance {} -tapcell_master {}\n", microns(TAP_DISTANCE), roles.tap)
}

fn cells_mk(variables: &[(&str, String)]) -> String {
    let width = variables.iter().map(|(name, _)| name.len()).max().unwrap_or(0);
    let mut text = format!("# {NOTICE}\n");
    for (name, value) in variables {
        text += &format!("export {name:<width$} = {value}\n");
    }
    text
}

// Every input is read and checked before the first file is written.
pub fn platform(entries: &[Entry], views: &Path, liberty: &Path, out: &Path) -> Result<Vec<PathBuf>, CellError> {
    let roles = roles(entries, drawn_outline)?;
    let lef = merged_lef(entries, views)?;
    let gds = entries.iter().map(|entry| gds_path(entry, views)).collect::<Result<Vec<_>, _>>()?;
    check_liberty(entries, liberty)?;
    let liberty = make_path(liberty)?;

    // The merged LEF makes the folder, whose full path cells.mk gives.
    let targets: Vec<PathBuf> = [MERGED_LEF, TRACKS_TCL, TAPCELL_TCL, CELLS_MK].iter().map(|name| out.join(name)).collect();
    check_targets(&targets)?;
    let mut files = FileSet::new();
    files.write(&targets[0], lef)?;
    let folder = PathBuf::from(make_path(out)?);
    let place = |name: &str| folder.join(name).to_string_lossy().into_owned();
    let variables = [
        ("SC_LEF", place(MERGED_LEF)),
        ("GDS_FILES", gds.join(" ")),
        ("LIB_FILES", liberty),
        ("PLACE_SITE", template::SITE.to_string()),
        ("ASTERPAD_ROW_HEIGHT", microns(template::ROW_HEIGHT)),
        ("TAP_CELL_NAME", roles.tap.to_string()),
        ("FILL_CELLS", roles.fills.join(" ")),
        ("TIEHI_CELL_AND_PORT", format!("{} {}", roles.tie_high.cell, roles.tie_high.port)),
        ("TIELO_CELL_AND_PORT", format!("{} {}", roles.tie_low.cell, roles.tie_low.port)),
        ("MIN_BUF_CELL_AND_PORTS", format!("{} {} {}", roles.buffer.cell, roles.buffer.input, roles.buffer.output)),
        ("ABC_DRIVER_CELL", roles.buffer.cell.to_string()),
        ("CTS_BUF_LIST", roles.buffers.join(" ")),
        ("DONT_USE_CELLS", roles.dont_use.join(" ")),
        ("MAKE_TRACKS", place(TRACKS_TCL)),
        ("TAPCELL_TCL", place(TAPCELL_TCL)),
    ];

    files.write(&targets[1], tracks_tcl())?;
    files.write(&targets[2], tapcell_tcl(&roles))?;
    files.write(&targets[3], cells_mk(&variables))?;
    files.commit()
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::catalog::{self, input, output, Port, CATALOGUE};
    use crate::template::PairSize;

    fn entry(name: &str) -> Entry {
        *catalog::find(name).expect("a cell of the catalogue")
    }

    fn renamed(name: &'static str, from: &str) -> Entry {
        Entry { name, ..entry(from) }
    }

    // Outlines by name, one row high
    fn widths(table: &'static [(&'static str, i64)]) -> impl Fn(&Entry) -> Result<Outline, CellError> {
        move |entry: &Entry| {
            let width = table.iter().find(|(name, _)| *name == entry.name).map_or(480, |(_, width)| *width);
            Ok((width, 4070))
        }
    }

    // Given entries, then catalogue cells by name
    fn with(given: &[Entry], names: &[&str]) -> Vec<Entry> {
        given.iter().copied().chain(names.iter().map(|name| entry(name))).collect()
    }

    const TIE_TAP_FILL: [&str; 3] = ["asterpad__tie_1", "asterpad__tap_1", "asterpad__fill_1"];

    fn error(result: Result<Roles, CellError>) -> String {
        result.expect_err("an error").to_string()
    }

    // Roles of the catalogue
    #[test]
    fn catalogue_gives_every_role() {
        let found = roles(CATALOGUE, drawn_outline).expect("roles");
        assert_eq!(found.tap, "asterpad__tap_1");
        assert_eq!(found.fills, ["asterpad__fill_1", "asterpad__fill_2", "asterpad__fill_4", "asterpad__fill_8"]);
        assert_eq!(found.tie_high, CellPort { cell: "asterpad__tie_1", port: "HI" });
        assert_eq!(found.tie_low, CellPort { cell: "asterpad__tie_1", port: "LO" });
        assert_eq!(found.buffer, Buffer { cell: "asterpad__buf_2", input: "A", output: "X" });
        assert_eq!(found.buffers, ["asterpad__buf_2"]);
        assert_eq!(
            found.dont_use,
            ["asterpad__tap_1", "asterpad__fill_1", "asterpad__fill_2", "asterpad__fill_4", "asterpad__fill_8"]
        );
    }

    #[test]
    fn buffer_repeats_its_only_input() {
        assert_eq!(buffer_ports(&entry("asterpad__buf_2")), Some(("A", "X")));
        assert_eq!(buffer_ports(&entry("asterpad__inv_1")), None);
        assert_eq!(buffer_ports(&entry("asterpad__tie_1")), None);
        const TWO_INPUTS: &[Port] = &[input("A"), input("B"), output("X", "A")];
        const SPACED: &[Port] = &[input("A"), output("X", "A ")];
        let two_inputs = Entry { ports: TWO_INPUTS, ..entry("asterpad__buf_2") };
        assert_eq!(buffer_ports(&two_inputs), None);
        let spaced = Entry { ports: SPACED, ..entry("asterpad__buf_2") };
        assert_eq!(buffer_ports(&spaced), None);
    }

    // Well taps
    #[test]
    fn no_tap_fails() {
        let entries = with(&[], &["asterpad__inv_1", "asterpad__buf_2", "asterpad__tie_1", "asterpad__fill_1"]);
        assert!(error(roles(&entries, widths(&[]))).contains("no well-tap cell"));
    }

    #[test]
    fn two_taps_fail() {
        let entries = [
            entry("asterpad__buf_2"),
            entry("asterpad__tie_1"),
            entry("asterpad__tap_1"),
            renamed("asterpad__tap_2", "asterpad__tap_1"),
            entry("asterpad__fill_1"),
        ];
        let message = error(roles(&entries, widths(&[])));
        assert!(message.contains("2 well-tap cells") && message.contains("asterpad__tap_2"), "{message}");
    }

    #[test]
    fn tap_too_wide_for_double_cells_fails() {
        let entries = with(&[entry("asterpad__buf_2")], &TIE_TAP_FILL);
        assert!(roles(&entries, widths(&[("asterpad__tap_1", 480)])).is_ok());
        let message = error(roles(&entries, widths(&[("asterpad__tap_1", 485)])));
        assert!(message.contains("asterpad__tap_1") && message.contains("11035 nm"), "{message}");
    }

    #[test]
    fn no_spacer_fails() {
        let entries = [entry("asterpad__buf_2"), entry("asterpad__tie_1"), entry("asterpad__tap_1")];
        assert!(error(roles(&entries, widths(&[]))).contains("no spacer cell"));
    }

    // Ties
    #[test]
    fn no_tie_fails() {
        let entries = [entry("asterpad__buf_2"), entry("asterpad__tap_1"), entry("asterpad__fill_1")];
        assert!(error(roles(&entries, widths(&[]))).contains("function 1"));
    }

    #[test]
    fn tie_without_a_low_output_fails() {
        const HIGH_ONLY: &[Port] = &[output("HI", "1")];
        let high_only = Entry { ports: HIGH_ONLY, ..entry("asterpad__tie_1") };
        let entries = [entry("asterpad__buf_2"), high_only, entry("asterpad__tap_1"), entry("asterpad__fill_1")];
        assert!(error(roles(&entries, widths(&[]))).contains("function 0"));
    }

    #[test]
    fn smallest_tie_is_taken_in_either_order() {
        let small = renamed("asterpad__tie_small", "asterpad__tie_1");
        let large = renamed("asterpad__tie_large", "asterpad__tie_1");
        let outline = || widths(&[("asterpad__tie_small", 1440), ("asterpad__tie_large", 1920)]);
        for ties in [[small, large], [large, small]] {
            let entries = with(&[entry("asterpad__buf_2"), ties[0], ties[1]], &["asterpad__tap_1", "asterpad__fill_1"]);
            let found = roles(&entries, outline()).expect("roles");
            assert_eq!(found.tie_high.cell, "asterpad__tie_small");
            assert_eq!(found.tie_low.cell, "asterpad__tie_small");
        }
    }

    // Buffers
    #[test]
    fn no_buffer_fails() {
        let entries = with(&[entry("asterpad__inv_1")], &TIE_TAP_FILL);
        assert!(error(roles(&entries, widths(&[]))).contains("no buffer"));
    }

    #[test]
    fn smallest_buffer_is_taken_in_either_order() {
        let small = renamed("asterpad__buf_small", "asterpad__buf_2");
        let large = renamed("asterpad__buf_large", "asterpad__buf_2");
        let outline = || widths(&[("asterpad__buf_small", 2880), ("asterpad__buf_large", 3360)]);
        for buffers in [[small, large], [large, small]] {
            let entries = with(&buffers, &TIE_TAP_FILL);
            let found = roles(&entries, outline()).expect("roles");
            assert_eq!(found.buffer.cell, "asterpad__buf_small");
            assert_eq!(found.buffers, [buffers[0].name, buffers[1].name]);
        }
    }

    #[test]
    fn area_counts_the_rows_too() {
        let low = renamed("asterpad__buf_low", "asterpad__buf_2");
        let tall = renamed("asterpad__buf_tall", "asterpad__buf_2");
        let outline = |entry: &Entry| -> Result<Outline, CellError> {
            Ok(match entry.name {
                "asterpad__buf_tall" => (1920, 8140),
                "asterpad__buf_low" => (2880, 4070),
                _ => (480, 4070),
            })
        };
        for buffers in [[low, tall], [tall, low]] {
            let entries = with(&buffers, &TIE_TAP_FILL);
            assert_eq!(roles(&entries, outline).expect("roles").buffer.cell, "asterpad__buf_low");
        }
    }

    #[test]
    fn smallest_drawn_buffer_is_taken_in_either_order() {
        let unit = PairSize { nmos_width: 600, pmos_width: 1500, length: 500 };
        let long = PairSize { length: 1000, ..unit };
        let wide = Entry {
            name: "asterpad__buf_long",
            generator: catalog::Generator::Buffer { input: unit, output: long },
            ..entry("asterpad__buf_2")
        };
        let narrow = drawn_outline(&entry("asterpad__buf_2")).expect("buf_2");
        let broad = drawn_outline(&wide).expect("a long buffer");
        assert!(narrow.0 < broad.0, "{narrow:?} {broad:?}");
        for buffers in [[entry("asterpad__buf_2"), wide], [wide, entry("asterpad__buf_2")]] {
            let entries = with(&buffers, &TIE_TAP_FILL);
            assert_eq!(roles(&entries, drawn_outline).expect("roles").buffer.cell, "asterpad__buf_2");
        }
    }

    #[test]
    fn equal_buffers_keep_catalogue_order() {
        let first = renamed("asterpad__buf_first", "asterpad__buf_2");
        let second = renamed("asterpad__buf_second", "asterpad__buf_2");
        let entries = with(&[first, second], &TIE_TAP_FILL);
        assert_eq!(roles(&entries, widths(&[])).expect("roles").buffer.cell, "asterpad__buf_first");
    }

    // LEF text
    #[test]
    fn comments_end_outside_quotes() {
        assert_eq!(code("  SIZE 0.480 BY 4.070 ; # one site"), "SIZE 0.480 BY 4.070 ;");
        assert_eq!(code("PROPERTY note \"a # b\" ;"), "PROPERTY note \"a # b\" ;");
        assert_eq!(code("# banner"), "");
    }

    #[test]
    fn block_runs_to_its_own_end() {
        let text = "MACRO cell_a\n  SITE row_site ;\n  PIN A\n  END A\nEND cell_a\nMACRO cell_b\nEND cell_b\nEND LIBRARY\n";
        assert_eq!(block(text, "MACRO", "cell_a").expect("cell_a").len(), 5);
        assert_eq!(block(text, "MACRO", "cell_c"), Err(Missing::Start));
        assert!(block(text, "SITE", "row_site").is_err());
        let open = "MACRO cell_a\n  PIN A\n  END A\nMACRO cell_b\nEND cell_b\nEND cell_a\nEND LIBRARY\n";
        assert_eq!(block(open, "MACRO", "cell_a"), Err(Missing::End));
        assert_eq!(block("MACRO cell_a\nEND LIBRARY\nEND cell_a\n", "MACRO", "cell_a"), Err(Missing::End));
    }

    // Liberty text
    #[test]
    fn cell_names_are_read_outside_comments_and_strings() {
        let text = "library (\"lib\") {\n  /* cell (\"in_comment\") { } */\n  comment : \"cell (in_string)\";\n  \
                    cell (\"quoted\") { }\n  cell(bare){ }\n  cell ( \"spaced\" ) { }\n  test_cell (prefixed) { }\n}\n";
        let library = liberty_library(text).expect("a library");
        assert_eq!(library.arguments.first().and_then(Value::as_str), Some("lib"));
        assert_eq!(cell_names(&library), ["quoted", "bare", "spaced"]);
    }

    #[test]
    fn liberty_text_must_be_one_whole_library() {
        let whole = "library (lib) {\n  cell (a) { area : 1.0 ; }\n}\n";
        assert!(liberty_library(whole).is_ok());
        let refused = [
            ("library (lib) {\n  cell (a) { area : 1.0 ; }\n", "liberty-io cannot read it"),
            ("library (lib) {\n  cell (a) { area : 1.0 ; }\n}\n}\n", "closes a group"),
            ("library (lib) {\n  cell (a) { area : 1.0 ; }\n}\n} }\n", "closes a group"),
            ("library (lib) { /* open\n}\n", "liberty-io cannot read it"),
            ("library (lib) { comment : \"open ;\n}\n", "liberty-io cannot read it"),
            ("library (lib) { }\n/* open\n", "liberty-io cannot read it"),
            ("library (lib) { }\nleft_over\n", "liberty-io cannot read it"),
            ("library (lib) { }\nleft_over : 1 ;\n", "outside its library group"),
            ("left_over : 1 ;\nlibrary (lib) { }\n", "outside its library group"),
            ("library (lib) { }\ncell (a) { }\n", "outside its library group"),
            ("library (one) { }\nlibrary (two) { }\n", "2 library groups"),
            ("cell (a) { }\n", "no library group"),
            ("", "no library group"),
        ];
        for (text, expected) in refused {
            let message = liberty_library(text).expect_err(text);
            assert!(message.contains(expected), "{text:?}: {message}");
        }
    }

    #[test]
    fn values_are_printed_in_microns() {
        assert_eq!(microns(240), "0.240");
        assert_eq!(microns(11_520), "11.520");
        assert_eq!(microns(185), "0.185");
    }
}
