// ------------------------------------------------------------------------------
// platform.rs   generated part of the OpenROAD-flow-scripts platform
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStruct};
use geometry::{Layer, Rect};
use liberty_io::{Group, Value};

use crate::catalog::{Class, Entry, Role};
use crate::error::CellError;
use crate::output::{check_targets, FileSet};
use crate::template::{self, tap_distance_faults, RowCell, DOUBLE_CELL_SITES, RAIL_WIDTH, SITE_WIDTH, TAP_DISTANCE};
use crate::template::{MET1_OFFSET, MET1_PITCH, VERTICAL_OFFSET, VERTICAL_PITCH};
use crate::views::{GDS_FOLDER, LEF_FOLDER, SITE_LEF};

pub const MERGED_LEF: &str   = "asterpad.lef";
pub const TRACKS_TCL: &str   = "make_tracks.tcl";
pub const TAPCELL_TCL: &str  = "tapcell.tcl";
pub const CELLS_MK: &str     = "cells.mk";

// The make variable that names the build folder in cells.mk
pub const BUILD_VARIABLE: &str = "ASTERPAD_BUILD";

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

// Outline in the GDS structure's coordinates, and pin names
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MacroView {
    pub path: PathBuf,
    pub outline: Rect,
    pub pins: Vec<String>,
}

// Microns as LEF writes them, to whole nm
fn lef_nanometres(text: &str) -> Option<i64> {
    let (sign, digits) = match text.strip_prefix('-') {
        Some(rest) => (-1, rest),
        None => (1, text),
    };
    let (whole, fraction) = digits.split_once('.').unwrap_or((digits, ""));
    let decimal = |part: &str| part.chars().all(|character| character.is_ascii_digit());
    if whole.is_empty() || !decimal(whole) || !decimal(fraction) {
        return None;
    }
    let fraction = fraction.trim_end_matches('0');
    if fraction.len() > 3 {
        return None;
    }
    let whole: i64 = whole.parse().ok()?;
    let fraction: i64 = format!("{fraction:0<3}").parse().ok()?;
    Some(sign * (whole * 1000 + fraction))
}

fn statements<'a>(lines: &[&'a str], keyword: &str) -> Vec<Vec<&'a str>> {
    lines.iter().map(|line| words(line)).filter(|found| found.first() == Some(&keyword)).collect()
}

fn point(first: &str, second: &str) -> Option<(i64, i64)> {
    Some((lef_nanometres(first)?, lef_nanometres(second)?))
}

// ORIGIN places the macro's lower-left corner at minus its value.
fn macro_outline(lines: &[&str]) -> Result<Rect, String> {
    let size = match statements(lines, "SIZE").as_slice() {
        [found] => match found.as_slice() {
            ["SIZE", width, "BY", height, ";"] => point(width, height).filter(|(x, y)| *x > 0 && *y > 0),
            _ => None,
        }
        .ok_or_else(|| format!("the statement {:?} gives no size in whole nm", found.join(" ")))?,
        [] => return Err("no SIZE statement".to_string()),
        several => return Err(format!("{} SIZE statements", several.len())),
    };
    let origin = match statements(lines, "ORIGIN").as_slice() {
        [] => (0, 0),
        [found] => match found.as_slice() {
            ["ORIGIN", x, y, ";"] => point(x, y),
            _ => None,
        }
        .ok_or_else(|| format!("the statement {:?} gives no origin in whole nm", found.join(" ")))?,
        several => return Err(format!("{} ORIGIN statements", several.len())),
    };
    let moved = |found: &&Vec<&str>| !matches!(found.as_slice(), ["FOREIGN", _, ";"]);
    if let Some(found) = statements(lines, "FOREIGN").iter().find(moved) {
        return Err(format!("the statement {:?} moves the GDS structure, which is not read", found.join(" ")));
    }
    Ok(Rect::new(-origin.0, -origin.1, size.0 - origin.0, size.1 - origin.1))
}

fn macro_pins(lines: &[&str]) -> Result<Vec<String>, String> {
    let text = lines.join("\n");
    let mut pins = Vec::new();
    for found in statements(lines, "PIN") {
        let ["PIN", name] = found.as_slice() else {
            return Err(format!("the statement {:?} is not read", found.join(" ")));
        };
        block(&text, "PIN", name).map_err(|fault| missing(fault, "PIN", name))?;
        pins.push(name.to_string());
    }
    Ok(pins)
}

pub fn macro_view(lines: &[&str], path: &Path) -> Result<MacroView, String> {
    Ok(MacroView { path: path.to_path_buf(), outline: macro_outline(lines)?, pins: macro_pins(lines)? })
}

// The site LEF gives the header and the sites, and every cell's LEF must carry
// the same header, so that one UNITS statement holds for all of them.
pub fn merged_lef(entries: &[Entry], views: &Path) -> Result<(String, Vec<MacroView>), CellError> {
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
    let mut macros = Vec::new();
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
        let found = macro_view(&lines, &path)
            .map_err(|message| fail(format!("{}: the LEF {}: {message}", entry.name, path.display())))?;
        macros.push(found);
        merged.extend(lines.iter().map(|line| line.to_string()));
    }

    merged.push("END LIBRARY".to_string());
    Ok((merged.join("\n") + "\n", macros))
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

// Names of the pin and pg_pin groups of a cell group
pub fn pin_names(cell: &Group) -> Result<Vec<&str>, String> {
    let mut names = Vec::new();
    for group in &cell.groups {
        match group.name.as_str() {
            "pin" | "pg_pin" => {
                for argument in &group.arguments {
                    let name = argument.as_str();
                    names.push(name.ok_or_else(|| format!("the {} name {argument:?} is not read", group.name))?);
                }
            }
            "bus" | "bundle" => return Err(format!("{} groups are not read", group.name)),
            _ => {}
        }
    }
    Ok(names)
}

// Synthesis and timing read the Liberty file alone, so a LEF pin that it lacks
// is never connected. An extra input would float in the block and an extra
// output would go untimed, so every LEF pin, supplies included, must have its
// pin or pg_pin group as well.
fn check_liberty(entries: &[Entry], macros: &[MacroView], path: &Path) -> Result<(), CellError> {
    let text = fs::read_to_string(path)
        .map_err(|error| fail(format!("cannot read the Liberty file {}: {error}", path.display())))?;
    let library =
        liberty_library(&text).map_err(|message| fail(format!("the Liberty file {}: {message}", path.display())))?;
    for (entry, found) in entries.iter().zip(macros) {
        let cell = library
            .groups
            .iter()
            .find(|group| group.name == "cell" && group.arguments.first().and_then(Value::as_str) == Some(entry.name))
            .ok_or_else(|| fail(format!("{}: no cell group in the Liberty file {}", entry.name, path.display())))?;
        let pins = pin_names(cell)
            .map_err(|message| fail(format!("{}: the Liberty file {}: {message}", entry.name, path.display())))?;
        if let Some(pin) = pins.iter().find(|pin| !found.pins.iter().any(|name| name == *pin)) {
            return Err(fail(format!(
                "{}: the LEF {} has no PIN {pin}, which the Liberty file {} gives",
                entry.name,
                found.path.display(),
                path.display()
            )));
        }
        if let Some(pin) = found.pins.iter().find(|name| !pins.contains(&name.as_str())) {
            return Err(fail(format!(
                "{}: PIN {pin} of the LEF {} has no pin or pg_pin group in the Liberty file {}",
                entry.name,
                found.path.display(),
                path.display()
            )));
        }
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// GDS
// ------------------------------------------------------------------------------

// Layer and datatype, or text type
pub type GdsLayer = (i16, i16);

// Distance past each side of an outline, nm
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct Reach {
    pub left: i64,
    pub bottom: i64,
    pub right: i64,
    pub top: i64,
}

impl Reach {
    pub fn past(rect: &Rect, outline: &Rect) -> Reach {
        Reach {
            left: outline.left - rect.left,
            bottom: outline.bottom - rect.bottom,
            right: rect.right - outline.right,
            top: rect.top - outline.top,
        }
    }

    fn widest(self, other: Reach) -> Reach {
        Reach {
            left: self.left.max(other.left),
            bottom: self.bottom.max(other.bottom),
            right: self.right.max(other.right),
            top: self.top.max(other.top),
        }
    }

    // Side, reach and limit of the first side past the limit
    pub fn beyond(&self, limit: &Reach) -> Option<(&'static str, i64, i64)> {
        [
            ("left side", self.left, limit.left),
            ("bottom", self.bottom, limit.bottom),
            ("right side", self.right, limit.right),
            ("top", self.top, limit.top),
        ]
        .into_iter()
        .find(|(_, reach, allowed)| reach > allowed)
    }
}

// A layer may reach past a side as far as the bare row template draws it there,
// and every layer may reach half a rail past the top and the bottom. The rails
// are centred on the row edges, and the ties and contacts under them are shared
// with the flipped row beyond.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Allowance {
    drawn: BTreeMap<GdsLayer, Reach>,
}

impl Allowance {
    pub fn of_row() -> Result<Allowance, CellError> {
        let row = RowCell::new("asterpad_row", SITE_WIDTH)?;
        let drawing = row.drawing();
        let outline = drawing.boundary;
        let shapes = drawing.shapes.iter().map(|shape| (shape.layer, shape.rect));
        let labels = drawing.labels.iter().map(|label| {
            let at = label.at;
            (label.layer, Rect::new(at.x, at.y, at.x, at.y))
        });
        let mut drawn: BTreeMap<GdsLayer, Reach> = BTreeMap::new();
        for (layer, rect) in shapes.chain(labels) {
            let reach = drawn.entry((layer.gds_layer, layer.gds_datatype)).or_default();
            *reach = reach.widest(Reach::past(&rect, &outline));
        }
        Ok(Allowance { drawn })
    }

    pub fn on(&self, layer: GdsLayer) -> Reach {
        let drawn = self.drawn.get(&layer).copied().unwrap_or_default();
        let rail = Reach { bottom: RAIL_WIDTH / 2, top: RAIL_WIDTH / 2, ..Reach::default() };
        drawn.widest(rail)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Extent {
    kind: &'static str,
    layer: GdsLayer,
    rect: Rect,
}

fn layer_name(layer: GdsLayer) -> String {
    match Layer::by_gds(layer.0, layer.1) {
        Ok(found) => found.name.to_string(),
        Err(_) => format!("GDS layer {}/{}", layer.0, layer.1),
    }
}

// Bounding box of each element, nm. A path's box is grown by its half width and
// its longer end extension on every side.
fn extents(structure: &GdsStruct, scale: f64) -> Result<Vec<Extent>, String> {
    let nanometres = |value: i64| (value as f64 * scale).round() as i64;
    let span = |points: &[GdsPoint], grow: i64| -> Result<Rect, String> {
        let mut corners = points.iter().map(|corner| (nanometres(corner.x.into()), nanometres(corner.y.into())));
        let (x, y) = corners.next().ok_or("an element has no points")?;
        let rect = corners.fold(Rect::new(x, y, x, y), |sum, (x, y)| sum.union(&Rect::new(x, y, x, y)));
        Ok(rect.grown(nanometres(grow)))
    };
    let mut found = Vec::new();
    for element in &structure.elems {
        let (kind, layer, rect) = match element {
            GdsElement::GdsBoundary(shape) => ("shape", (shape.layer, shape.datatype), span(&shape.xy, 0)?),
            GdsElement::GdsBox(shape) => ("shape", (shape.layer, shape.boxtype), span(&shape.xy, 0)?),
            GdsElement::GdsPath(shape) => {
                let half = i64::from(shape.width.unwrap_or(0)).abs() / 2;
                let extension = |end: Option<i32>| i64::from(end.unwrap_or(0)).abs();
                let ends = extension(shape.begin_extn).max(extension(shape.end_extn));
                ("shape", (shape.layer, shape.datatype), span(&shape.xy, half + ends)?)
            }
            GdsElement::GdsTextElem(label) => {
                ("label", (label.layer, label.texttype), span(std::slice::from_ref(&label.xy), 0)?)
            }
            GdsElement::GdsNode(node) => ("node", (node.layer, node.nodetype), span(&node.xy, 0)?),
            GdsElement::GdsStructRef(placed) => {
                return Err(format!("it places the structure {}, and placed structures are not read", placed.name))
            }
            GdsElement::GdsArrayRef(placed) => {
                return Err(format!("it places an array of {}, and placed structures are not read", placed.name))
            }
        };
        found.push(Extent { kind, layer, rect });
    }
    Ok(found)
}

// The GDS must read through gds21 and hold the cell's own structure once, with
// shapes and none past its LEF outline further than the row template allows.
fn check_gds(entry: &Entry, views: &Path, found: &MacroView, allowance: &Allowance) -> Result<(), CellError> {
    let path = views.join(GDS_FOLDER).join(format!("{}.gds", entry.name));
    let shown = path.display();
    match fs::metadata(&path) {
        Ok(file) if file.is_file() && file.len() > 0 => {}
        Ok(_) => return Err(fail(format!("{}: the GDS {shown} is empty or not a file", entry.name))),
        Err(error) => return Err(fail(format!("{}: no GDS at {shown}: {error}", entry.name))),
    }
    let library = GdsLibrary::open(&path)
        .map_err(|error| fail(format!("{}: gds21 cannot read the GDS {shown}: {error}", entry.name)))?;
    let named: Vec<&GdsStruct> = library.structs.iter().filter(|structure| structure.name == entry.name).collect();
    let structure = match named.as_slice() {
        [structure] => *structure,
        [] => return Err(fail(format!("{}: the GDS {shown} holds no structure of that name", entry.name))),
        several => {
            return Err(fail(format!("{}: the GDS {shown} holds {} structures of that name", entry.name, several.len())))
        }
    };

    // Database unit in nm
    let scale = library.units.db_unit() / 1e-9;
    if !(scale.is_finite() && scale > 0.0) {
        let unit = library.units.db_unit();
        return Err(fail(format!("{}: the GDS {shown} gives a database unit of {unit} m", entry.name)));
    }

    // Shapes within the outline
    let elements =
        extents(structure, scale).map_err(|message| fail(format!("{}: the GDS {shown}: {message}", entry.name)))?;
    if !elements.iter().any(|extent| extent.kind == "shape") {
        return Err(fail(format!("{}: the structure in the GDS {shown} holds no shape", entry.name)));
    }
    for extent in &elements {
        let rect = extent.rect;
        if let Some((side, reach, allowed)) = Reach::past(&rect, &found.outline).beyond(&allowance.on(extent.layer)) {
            return Err(fail(format!(
                "{}: a {} on {} from ({}, {}) to ({}, {}) nm in the GDS {shown} reaches {reach} nm past the {side} \
                 of the outline of the LEF {}, where the row template allows {allowed} nm",
                entry.name,
                extent.kind,
                layer_name(extent.layer),
                rect.left,
                rect.bottom,
                rect.right,
                rect.top,
                found.path.display()
            )));
        }
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// Paths
// ------------------------------------------------------------------------------

// Free of what make would split or expand
fn make_safe(text: &str) -> Result<(), CellError> {
    if text.chars().any(|character| character.is_whitespace() || matches!(character, '#' | '$')) {
        return Err(fail(format!("make cannot carry the path {text:?} in a list")));
    }
    Ok(())
}

// The flow is given this folder as the build folder, so make must carry it too.
fn build_folder(path: &Path) -> Result<PathBuf, CellError> {
    let found = fs::canonicalize(path).map_err(|error| fail(format!("{}: {error}", path.display())))?;
    make_safe(found.to_str().ok_or_else(|| fail(format!("{} is no UTF-8 path", found.display())))?)?;
    Ok(found)
}

// Canonical form of a path that may not exist yet, from its nearest existing
// ancestor
fn resolved(path: &Path) -> Result<PathBuf, CellError> {
    match fs::canonicalize(path) {
        Ok(found) => Ok(found),
        Err(error) if error.kind() == ErrorKind::NotFound => match (path.parent(), path.file_name()) {
            (Some(parent), Some(name)) if parent.as_os_str().is_empty() => Ok(resolved(Path::new("."))?.join(name)),
            (Some(parent), Some(name)) => Ok(resolved(parent)?.join(name)),
            _ => Err(fail(format!("{}: {error}", path.display()))),
        },
        Err(error) => Err(fail(format!("{}: {error}", path.display()))),
    }
}

// A path under the build folder as cells.mk names it, so that a copied build
// tree reads its own files
fn in_build(build: &Path, path: &Path, what: &str) -> Result<String, CellError> {
    let relative = path.strip_prefix(build).map_err(|_| {
        fail(format!(
            "{what} {} lies outside the views folder {}, and cells.mk names every file under it as $({BUILD_VARIABLE})",
            path.display(),
            build.display()
        ))
    })?;
    let text = relative.to_str().ok_or_else(|| fail(format!("{} is no UTF-8 path", path.display())))?;
    make_safe(text)?;
    Ok(match text {
        "" => format!("$({BUILD_VARIABLE})"),
        _ => format!("$({BUILD_VARIABLE})/{text}"),
    })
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

// make stops at once on a build folder that is missing or that it would split,
// rather than read the files from the root folder.
const BUILD_GUARD: &str = "\
ifndef BUILD
$(error BUILD is not set, and cells.mk names its files under it (make block sets it))
endif
ifneq ($(words $(BUILD)),1)
$(error BUILD must be one path without spaces, not \"$(BUILD)\")
endif
ifeq ($(filter /%,$(BUILD)),)
$(error BUILD must be an absolute path, not \"$(BUILD)\")
endif
";

fn cells_mk(variables: &[(&str, String)]) -> String {
    let width = variables.iter().map(|(name, _)| name.len()).max().unwrap_or(0);
    let mut text = format!("# {NOTICE}\n");
    text += &BUILD_GUARD.replace("BUILD", BUILD_VARIABLE);
    for (name, value) in variables {
        text += &format!("export {name:<width$} = {value}\n");
    }
    text
}

// Every input is read and checked before the first file is written.
pub fn platform(entries: &[Entry], views: &Path, liberty: &Path, out: &Path) -> Result<Vec<PathBuf>, CellError> {
    let roles = roles(entries, drawn_outline)?;
    let (lef, macros) = merged_lef(entries, views)?;
    let allowance = Allowance::of_row()?;
    for (entry, found) in entries.iter().zip(&macros) {
        check_gds(entry, views, found, &allowance)?;
    }
    let build = build_folder(views)?;
    check_liberty(entries, &macros, liberty)?;
    let targets: Vec<PathBuf> = [MERGED_LEF, TRACKS_TCL, TAPCELL_TCL, CELLS_MK].iter().map(|name| out.join(name)).collect();
    check_targets(&targets)?;

    // Paths under the build folder
    let gds = entries
        .iter()
        .map(|entry| in_build(&build, &build.join(GDS_FOLDER).join(format!("{}.gds", entry.name)), "the GDS"))
        .collect::<Result<Vec<_>, _>>()?;
    let library = in_build(&build, &resolved(liberty)?, "the Liberty file")?;
    let folder = in_build(&build, &resolved(out)?, "the platform folder")?;
    let place = |name: &str| format!("{folder}/{name}");

    let variables = [
        ("SC_LEF", place(MERGED_LEF)),
        ("GDS_FILES", gds.join(" ")),
        ("LIB_FILES", library),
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

    let mut files = FileSet::new();
    files.write(&targets[0], lef)?;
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

    // LEF outline and pins
    #[test]
    fn lef_numbers_are_whole_nanometres() {
        for (text, expected) in
            [("1.440", Some(1440)), ("4.07", Some(4070)), ("0", Some(0)), ("-0.240", Some(-240)), ("1.4400", Some(1440))]
        {
            assert_eq!(lef_nanometres(text), expected, "{text}");
        }
        for text in ["1.4405", "1.44050", ".5", "", "-", "1e3", "+1", "1.2.3", "0x10"] {
            assert_eq!(lef_nanometres(text), None, "{text}");
        }
    }

    const MACRO: &str = "MACRO cell\n  FOREIGN cell ;\n  ORIGIN 0.000 0.000 ;\n  SIZE 1.440 BY 4.070 ;\n  \
                         PIN A\n    PORT\n    END\n  END A\n  PIN VGND\n  END VGND\nEND cell\n";

    fn view(text: &str) -> Result<MacroView, String> {
        macro_view(&text.lines().collect::<Vec<_>>(), Path::new("cell.lef"))
    }

    #[test]
    fn outline_and_pins_are_read_from_the_macro() {
        let found = view(MACRO).expect("a macro");
        assert_eq!(found.outline, Rect::new(0, 0, 1440, 4070));
        assert_eq!(found.pins, ["A", "VGND"]);
        let moved = view(&MACRO.replace("ORIGIN 0.000 0.000", "ORIGIN 0.005 -0.240")).expect("a macro");
        assert_eq!(moved.outline, Rect::new(-5, 240, 1435, 4310));
        let unplaced = view(&MACRO.replace("  ORIGIN 0.000 0.000 ;\n", "")).expect("a macro");
        assert_eq!(unplaced.outline, Rect::new(0, 0, 1440, 4070));
    }

    #[test]
    fn macro_that_cannot_be_read_in_full_fails() {
        for (from, to, expected) in [
            ("  SIZE 1.440 BY 4.070 ;\n", "", "no SIZE statement"),
            ("SIZE 1.440 BY 4.070 ;", "SIZE 1.440 BY 4.070 ;\n  SIZE 1.440 BY 4.070 ;", "2 SIZE statements"),
            ("SIZE 1.440 BY 4.070 ;", "SIZE 1.4405 BY 4.070 ;", "no size in whole nm"),
            ("SIZE 1.440 BY 4.070 ;", "SIZE 0 BY 4.070 ;", "no size in whole nm"),
            ("SIZE 1.440 BY 4.070 ;", "SIZE 1.440 4.070 ;", "no size in whole nm"),
            ("ORIGIN 0.000 0.000 ;", "ORIGIN 0.000 ;", "no origin in whole nm"),
            ("ORIGIN 0.000 0.000 ;", "ORIGIN 0 0 ;\n  ORIGIN 0 0 ;", "2 ORIGIN statements"),
            ("FOREIGN cell ;", "FOREIGN cell 0.005 0.000 ;", "moves the GDS structure"),
            ("  END A\n", "", "no END A closing its PIN block"),
            ("PIN VGND", "PIN VGND VPWR", "\"PIN VGND VPWR\" is not read"),
        ] {
            let text = MACRO.replace(from, to);
            assert_ne!(text, MACRO, "{from}");
            let message = view(&text).expect_err(to);
            assert!(message.contains(expected), "{to:?}: {message}");
        }
    }

    // Liberty pins
    #[test]
    fn pins_and_supply_pins_are_named() {
        let text = "library (lib) {\n  cell (a) {\n    pg_pin (VGND) { }\n    pin (\"A\") { }\n    pin (B, C) { }\n    \
                    ff (IQ, IQN) { }\n  }\n}\n";
        let library = liberty_library(text).expect("a library");
        assert_eq!(pin_names(&library.groups[0]).expect("pins"), ["VGND", "A", "B", "C"]);
        for (group, expected) in [("bus (D) { }", "bus groups"), ("bundle (D) { }", "bundle groups")] {
            let library = liberty_library(&text.replace("ff (IQ, IQN) { }", group)).expect("a library");
            let message = pin_names(&library.groups[0]).expect_err(group);
            assert!(message.contains(expected), "{message}");
        }
    }

    // Reach past the outline
    #[test]
    fn row_template_reach_by_layer() {
        let allowance = Allowance::of_row().expect("the bare row");
        let reach = |layer: Layer| allowance.on((layer.gds_layer, layer.gds_datatype));
        assert_eq!(reach(geometry::layer::MET1), Reach { left: 0, bottom: 240, right: 0, top: 240 });
        assert_eq!(reach(geometry::layer::NWELL), Reach { left: 330, bottom: 240, right: 330, top: 475 });
        assert_eq!(reach(geometry::layer::HVI), Reach { left: 330, bottom: 420, right: 330, top: 475 });
        assert_eq!(reach(geometry::layer::PSDM), Reach { left: 185, bottom: 270, right: 185, top: 240 });
        assert_eq!(reach(geometry::layer::POLY), Reach { left: 0, bottom: 240, right: 0, top: 240 });
        assert_eq!(allowance.on((999, 0)), Reach { left: 0, bottom: 240, right: 0, top: 240 });
    }

    #[test]
    fn first_side_past_its_limit_is_named() {
        let outline = Rect::new(0, 0, 1440, 4070);
        let limit = Reach { left: 10, bottom: 20, right: 0, top: 0 };
        assert_eq!(Reach::past(&Rect::new(-10, -20, 1440, 4070), &outline).beyond(&limit), None);
        assert_eq!(Reach::past(&Rect::new(-11, -20, 1440, 4070), &outline).beyond(&limit), Some(("left side", 11, 10)));
        assert_eq!(Reach::past(&Rect::new(0, -21, 1441, 4070), &outline).beyond(&limit), Some(("bottom", 21, 20)));
        assert_eq!(Reach::past(&Rect::new(0, 0, 1440, 4075), &outline).beyond(&limit), Some(("top", 5, 0)));
    }

    #[test]
    fn values_are_printed_in_microns() {
        assert_eq!(microns(240), "0.240");
        assert_eq!(microns(11_520), "11.520");
        assert_eq!(microns(185), "0.185");
    }
}
