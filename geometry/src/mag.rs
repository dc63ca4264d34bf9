// ------------------------------------------------------------------------------
// mag.rs   Magic .mag writer for the sky130A technology
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::cell::{Cell, Direction, PinUse};
use crate::date::FILE_DATE;
use crate::error::GeometryError;
use crate::layer::{self, Layer, LICON_SIZE, MCON_SIZE, VIA2_SIZE, VIA_SIZE};
use crate::region::Region;
use crate::shape::{um, Rect, GRID};

// ------------------------------------------------------------------------------
// Units and fixed values
// ------------------------------------------------------------------------------

// Magscale 1 2 unit, nm
const UNIT_NM: i64 = 5;

const TIMESTAMP: i64 = FILE_DATE.unix_seconds();

// ------------------------------------------------------------------------------
// Contact cuts
// ------------------------------------------------------------------------------

// Magic draws a contact as a region and cuts squares from it on output
// (cifoutput "squares-grid border size separation"). Each cut is painted as its
// own region, the cut grown by the border, so Magic gives back exactly that cut.
struct CutRule {
    layer: Layer,
    size: i64,
    border: i64,
}

const CUT_RULES: [CutRule; 4] = [
    CutRule { layer: layer::LICON1, size: LICON_SIZE, border: 0  },
    CutRule { layer: layer::MCON,   size: MCON_SIZE,  border: 0  },
    CutRule { layer: layer::VIA,    size: VIA_SIZE,   border: 55 },
    CutRule { layer: layer::VIA2,   size: VIA2_SIZE,  border: 40 },
];

// ------------------------------------------------------------------------------
// Layer bits of one piece of the plane
// ------------------------------------------------------------------------------

mod bit {
    pub const DIFF: u32 = 1 << 0;
    pub const TAP: u32 = 1 << 1;
    pub const POLY: u32 = 1 << 2;
    pub const LICON: u32 = 1 << 3;
    pub const NSDM: u32 = 1 << 4;
    pub const PSDM: u32 = 1 << 5;
    pub const HVI: u32 = 1 << 6;
    pub const NWELL: u32 = 1 << 7;
    pub const LI1: u32 = 1 << 8;
    pub const MCON: u32 = 1 << 9;
    pub const MET1: u32 = 1 << 10;
    pub const VIA: u32 = 1 << 11;
    pub const MET2: u32 = 1 << 12;
    pub const VIA2: u32 = 1 << 13;
    pub const MET3: u32 = 1 << 14;

    pub const NAMES: [(u32, &str); 15] = [
        (DIFF, "diff"),
        (TAP, "tap"),
        (POLY, "poly"),
        (LICON, "licon1"),
        (NSDM, "nsdm"),
        (PSDM, "psdm"),
        (HVI, "hvi"),
        (NWELL, "nwell"),
        (LI1, "li1"),
        (MCON, "mcon"),
        (MET1, "met1"),
        (VIA, "via"),
        (MET2, "met2"),
        (VIA2, "via2"),
        (MET3, "met3"),
    ];
}

fn drawn_bit(layer: Layer) -> Option<u32> {
    let found = match layer {
        layer::DIFF => bit::DIFF,
        layer::TAP => bit::TAP,
        layer::POLY => bit::POLY,
        layer::NSDM => bit::NSDM,
        layer::PSDM => bit::PSDM,
        layer::HVI => bit::HVI,
        layer::NWELL => bit::NWELL,
        layer::LI1 => bit::LI1,
        layer::MET1 => bit::MET1,
        layer::MET2 => bit::MET2,
        layer::MET3 => bit::MET3,
        _ => return None,
    };
    Some(found)
}

fn cut_bit(layer: Layer) -> u32 {
    match layer {
        layer::LICON1 => bit::LICON,
        layer::MCON => bit::MCON,
        layer::VIA => bit::VIA,
        _ => bit::VIA2,
    }
}

fn describe(mask: u32) -> String {
    let names: Vec<&str> = bit::NAMES.iter().filter(|(value, _)| mask & value != 0).map(|(_, name)| *name).collect();
    if names.is_empty() {
        "nothing".to_string()
    } else {
        names.join("+")
    }
}

// ------------------------------------------------------------------------------
// Magic tile types in technology file order
// ------------------------------------------------------------------------------

const TYPES: [&str; 21] = [
    "nwell",
    "pwell",
    "mvnmos",
    "mvpmos",
    "mvndiff",
    "mvpdiff",
    "mvndiffc",
    "mvpdiffc",
    "mvpsubdiff",
    "mvnsubdiff",
    "mvpsubdiffcont",
    "mvnsubdiffcont",
    "poly",
    "polycont",
    "locali",
    "viali",
    "metal1",
    "via1",
    "metal2",
    "via2",
    "metal3",
];

fn type_index(name: &str) -> usize {
    TYPES.iter().position(|found| *found == name).unwrap_or(usize::MAX)
}

// Layers kept as MASKHINTS_<name> properties, in Magic's order. No tile type
// carries areaid.sc, and Magic rebuilds the other five from the types. Its gdsii
// style ORs each hint into the layer it generates, so the drawn shapes come back
// along with whatever Magic adds around them.
const MASK_HINTS: [(Layer, &str); 6] = [
    (layer::HVI, "HVI"),
    (layer::HVNTM, "HVNTM"),
    (layer::NPC, "NPC"),
    (layer::NSDM, "NSDM"),
    (layer::PSDM, "PSDM"),
    (layer::AREAID_SC, "STDCELL"),
];

// Label layer, Magic type, pin layer
const LABELS: [(Layer, &str, Layer); 6] = [
    (layer::NWELL_LABEL, "nwell", layer::NWELL_PIN),
    (layer::PWELL_LABEL, "pwell", layer::PWELL_PIN),
    (layer::LI1_LABEL, "locali", layer::LI1_PIN),
    (layer::MET1_LABEL, "metal1", layer::MET1_PIN),
    (layer::MET2_LABEL, "metal2", layer::MET2_PIN),
    (layer::MET3_LABEL, "metal3", layer::MET3_PIN),
];

fn label_kind(layer: Layer) -> Option<(&'static str, Layer)> {
    LABELS.iter().find(|(label, _, _)| *label == layer).map(|(_, magic_type, pin)| (*magic_type, *pin))
}

fn is_pin_layer(layer: Layer) -> bool {
    LABELS.iter().any(|(_, _, pin)| *pin == layer)
}

// ------------------------------------------------------------------------------
// Plane cut at every rectangle edge
// ------------------------------------------------------------------------------

// Piece layer bits, row-major
struct Partition {
    xs: Vec<i64>,
    ys: Vec<i64>,
    masks: Vec<u32>,
}

impl Partition {
    fn new(painted: &[(u32, Rect)]) -> Partition {
        let mut xs: Vec<i64> = painted.iter().flat_map(|(_, rect)| [rect.left, rect.right]).collect();
        let mut ys: Vec<i64> = painted.iter().flat_map(|(_, rect)| [rect.bottom, rect.top]).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let count = xs.len().saturating_sub(1) * ys.len().saturating_sub(1);
        let mut partition = Partition { xs, ys, masks: vec![0; count] };
        for (value, rect) in painted {
            for index in partition.indices(rect) {
                partition.masks[index] |= value;
            }
        }
        partition
    }

    fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    // The rectangle's edges must lie on cut lines.
    fn indices(&self, rect: &Rect) -> Vec<usize> {
        let find = |lines: &[i64], value: i64| lines.binary_search(&value).unwrap_or(0);
        let (x0, x1) = (find(&self.xs, rect.left), find(&self.xs, rect.right));
        let (y0, y1) = (find(&self.ys, rect.bottom), find(&self.ys, rect.top));
        let columns = self.columns();
        (y0..y1).flat_map(|row| (x0..x1).map(move |column| row * columns + column)).collect()
    }

    // Chosen pieces merged into a region
    fn region(&self, chosen: impl Fn(usize) -> bool) -> Region {
        let columns = self.columns();
        let mut rows = Vec::new();
        for row in 0..self.ys.len().saturating_sub(1) {
            let mut spans: Vec<(i64, i64)> = Vec::new();
            for column in 0..columns {
                if !chosen(row * columns + column) {
                    continue;
                }
                let (left, right) = (self.xs[column], self.xs[column + 1]);
                match spans.last_mut() {
                    Some(last) if last.1 == left => last.1 = right,
                    _ => spans.push((left, right)),
                }
            }
            rows.push((self.ys[row], self.ys[row + 1], spans));
        }
        Region::from_rows(rows)
    }

    fn piece(&self, index: usize) -> Rect {
        let columns = self.columns();
        let (row, column) = (index / columns, index % columns);
        Rect { left: self.xs[column], bottom: self.ys[row], right: self.xs[column + 1], top: self.ys[row + 1] }
    }
}

fn place(rect: &Rect) -> String {
    format!("({:.3}, {:.3}) to ({:.3}, {:.3}) um", um(rect.left), um(rect.bottom), um(rect.right), um(rect.top))
}

// ------------------------------------------------------------------------------
// Classification
// ------------------------------------------------------------------------------

// Active-plane type, g5v0d10v5 only
fn active_type(mask: u32) -> Result<Option<&'static str>, String> {
    let has = |value: u32| mask & value != 0;
    let (diff, tap, poly, licon) = (has(bit::DIFF), has(bit::TAP), has(bit::POLY), has(bit::LICON));
    if !diff && !tap && !poly {
        return if licon { Err("licon1 over no diff, tap or poly".to_string()) } else { Ok(None) };
    }
    if diff && tap {
        return Err("diff and tap overlap".to_string());
    }
    if tap && poly {
        return Err("poly over tap".to_string());
    }
    let (nsdm, psdm, nwell) = (has(bit::NSDM), has(bit::PSDM), has(bit::NWELL));
    if diff || tap {
        if nsdm && psdm {
            return Err("nsdm and psdm overlap on diffusion".to_string());
        }
        if !nsdm && !psdm {
            return Err("diffusion with neither nsdm nor psdm".to_string());
        }
        if !has(bit::HVI) {
            return Err("diffusion outside hvi (only g5v0d10v5 devices are supported)".to_string());
        }
    }
    if licon && !has(bit::LI1) {
        return Err("licon1 with no li1 over it".to_string());
    }
    let found = if diff && poly {
        if licon {
            return Err("licon1 on a transistor gate".to_string());
        }
        match (nsdm, nwell) {
            (true, false) => "mvnmos",
            (false, true) => "mvpmos",
            (true, true) => return Err("n-channel gate inside nwell".to_string()),
            (false, false) => return Err("p-channel gate outside nwell".to_string()),
        }
    } else if diff {
        match (nsdm, nwell, licon) {
            (true, false, false) => "mvndiff",
            (true, false, true) => "mvndiffc",
            (false, true, false) => "mvpdiff",
            (false, true, true) => "mvpdiffc",
            (true, true, _) => return Err("n+ diff inside nwell (an nwell tie is drawn on tap)".to_string()),
            (false, false, _) => return Err("p+ diff outside nwell (a substrate tie is drawn on tap)".to_string()),
        }
    } else if tap {
        match (nsdm, nwell, licon) {
            (true, true, false) => "mvnsubdiff",
            (true, true, true) => "mvnsubdiffcont",
            (false, false, false) => "mvpsubdiff",
            (false, false, true) => "mvpsubdiffcont",
            (true, false, _) => return Err("n+ tap outside nwell".to_string()),
            (false, true, _) => return Err("p+ tap inside nwell".to_string()),
        }
    } else if licon {
        "polycont"
    } else {
        "poly"
    };
    Ok(Some(found))
}

// Well and wiring types
fn wiring_types(mask: u32) -> Result<Vec<&'static str>, String> {
    let has = |value: u32| mask & value != 0;
    let mut found = Vec::new();
    if has(bit::NWELL) {
        found.push("nwell");
    }
    if has(bit::MCON) {
        if !has(bit::LI1) || !has(bit::MET1) {
            return Err("mcon not covered by both li1 and met1".to_string());
        }
        found.push("viali");
    }
    if has(bit::VIA) {
        if !has(bit::MET1) || !has(bit::MET2) {
            return Err("via not enclosed by 55 nm of both met1 and met2, as Magic's via1 needs".to_string());
        }
        found.push("via1");
    }
    if has(bit::VIA2) {
        if !has(bit::MET2) || !has(bit::MET3) {
            return Err("via2 not enclosed by 40 nm of both met2 and met3, as Magic's via2 needs".to_string());
        }
        found.push("via2");
    }
    if has(bit::LI1) && !has(bit::LICON) && !has(bit::MCON) {
        found.push("locali");
    }
    if has(bit::MET1) && !has(bit::MCON) && !has(bit::VIA) {
        found.push("metal1");
    }
    if has(bit::MET2) && !has(bit::VIA) && !has(bit::VIA2) {
        found.push("metal2");
    }
    if has(bit::MET3) && !has(bit::VIA2) {
        found.push("metal3");
    }
    Ok(found)
}

// ------------------------------------------------------------------------------
// Checks of the cell before classification
// ------------------------------------------------------------------------------

fn mag_unit(value: i64, what: &str) -> Result<i64, String> {
    if value % UNIT_NM != 0 {
        return Err(format!("{what} at {value} nm is off the {UNIT_NM} nm grid of a .mag"));
    }
    Ok(value / UNIT_NM)
}

fn mag_rect(rect: &Rect) -> Result<String, String> {
    let what = format!("rectangle {}", place(rect));
    Ok(format!(
        "{} {} {} {}",
        mag_unit(rect.left, &what)?,
        mag_unit(rect.bottom, &what)?,
        mag_unit(rect.right, &what)?,
        mag_unit(rect.top, &what)?
    ))
}

fn touch(first: &Rect, second: &Rect) -> bool {
    first.left <= second.right && second.left <= first.right && first.bottom <= second.top && second.bottom <= first.top
}

// One contact region a cut. Regions of one cut layer must stay apart, because
// Magic merges touching regions and re-spaces the cuts in them.
fn contact_regions(cell: &Cell) -> Result<Vec<(u32, Rect)>, String> {
    let mut painted = Vec::new();
    for rule in &CUT_RULES {
        let cuts: Vec<Rect> = cell.shapes_on(rule.layer).copied().collect();
        for cut in &cuts {
            if cut.width() != rule.size || cut.height() != rule.size {
                return Err(format!(
                    "{} cut at {} is not {} nm square, so Magic would not give it back",
                    rule.layer.name,
                    place(cut),
                    rule.size
                ));
            }
        }
        let regions: Vec<Rect> = cuts.iter().map(|cut| cut.grown(rule.border)).collect();
        for (index, first) in regions.iter().enumerate() {
            if let Some(second) = regions[index + 1..].iter().find(|second| touch(first, second)) {
                return Err(format!(
                    "{} cuts at {} and {} are closer than {} nm, so Magic would merge and re-space them",
                    rule.layer.name,
                    place(&first.grown(-rule.border)),
                    place(&second.grown(-rule.border)),
                    2 * rule.border
                ));
            }
            painted.push((cut_bit(rule.layer), *first));
        }
    }
    Ok(painted)
}

// ------------------------------------------------------------------------------
// Labels and ports
// ------------------------------------------------------------------------------

fn port_use(usage: PinUse) -> &'static str {
    match usage {
        PinUse::Signal => "signal",
        PinUse::Power => "power",
        PinUse::Ground => "ground",
    }
}

fn port_class(direction: Direction) -> &'static str {
    match direction {
        Direction::Input => "input",
        Direction::Output => "output",
        Direction::Inout => "bidirectional",
        Direction::OutputTristate => "tristate",
    }
}

// A label over a pin rectangle must sit at its centre, because Magic writes a
// port's text there. A label named as an abstract pin is a point port.
fn labels(cell: &Cell) -> Result<String, String> {
    let abstract_pins = cell.abstract_view.as_ref().map(|view| view.pins.as_slice()).unwrap_or(&[]);
    let mut ports: Vec<String> = abstract_pins.iter().map(|pin| pin.name.clone()).collect();
    let mut used_pins: Vec<(Layer, Rect)> = Vec::new();
    let mut text = String::new();

    for label in &cell.labels {
        let Some((magic_type, pin_layer)) = label_kind(label.layer) else {
            return Err(format!(
                "label {} is on {}; labels are written on nwell, pwell, li1, met1, met2 and met3 label layers",
                label.text, label.layer.name
            ));
        };
        if label.text.is_empty() || label.text.chars().any(char::is_whitespace) {
            return Err(format!("label {:?} is empty or holds white space", label.text));
        }
        let under: Vec<Rect> = cell
            .shapes_on(pin_layer)
            .filter(|rect| {
                rect.left <= label.at.x
                    && label.at.x <= rect.right
                    && rect.bottom <= label.at.y
                    && label.at.y <= rect.top
            })
            .copied()
            .collect();
        let area = match under.as_slice() {
            [] => Rect { left: label.at.x, bottom: label.at.y, right: label.at.x, top: label.at.y },
            [pin] => {
                if 2 * label.at.x != pin.left + pin.right || 2 * label.at.y != pin.bottom + pin.top {
                    return Err(format!(
                        "label {} is not at the centre of its {} rectangle {}, where Magic writes a port's text",
                        label.text,
                        pin_layer.name,
                        place(pin)
                    ));
                }
                used_pins.push((pin_layer, *pin));
                *pin
            }
            _ => return Err(format!("label {} lies on more than one {} rectangle", label.text, pin_layer.name)),
        };
        let coordinates = mag_rect(&area).map_err(|message| format!("label {}: {message}", label.text))?;
        writeln!(text, "rlabel {magic_type} s {coordinates} 0 {}", label.text).unwrap_or_default();

        let is_port = !under.is_empty() || ports.contains(&label.text);
        if is_port {
            if !ports.contains(&label.text) {
                ports.push(label.text.clone());
            }
            let number = ports.iter().position(|name| *name == label.text).unwrap_or(0) + 1;
            match abstract_pins.iter().find(|pin| pin.name == label.text) {
                Some(pin) => writeln!(text, "port {number} nsew {} {}", port_use(pin.usage), port_class(pin.direction)),
                None => writeln!(text, "port {number} nsew"),
            }
            .unwrap_or_default();
        }
    }

    for pin_layer in LABELS.map(|(_, _, pin)| pin) {
        for rect in cell.shapes_on(pin_layer) {
            if !used_pins.contains(&(pin_layer, *rect)) {
                return Err(format!("{} rectangle {} has no label at its centre", pin_layer.name, place(rect)));
            }
        }
    }
    Ok(text)
}

// ------------------------------------------------------------------------------
// Writer
// ------------------------------------------------------------------------------

// Pwell as Magic's GDS reader paints it (cifinput "layer pwell"), that is diffusion
// and taps outside nwell grown by 130 nm, plus pwell pins, closed by 420 nm. Nwell
// is cut out again, because pwell painted over nwell would erase it.
fn pwell(cell: &Cell) -> Region {
    let nwell = Region::new(&cell.shapes_on(layer::NWELL).copied().collect::<Vec<_>>());
    let diffusion: Vec<Rect> = cell.shapes_on(layer::DIFF).chain(cell.shapes_on(layer::TAP)).copied().collect();
    let pins = Region::new(&cell.shapes_on(layer::PWELL_PIN).copied().collect::<Vec<_>>());
    Region::new(&diffusion).difference(&nwell).grown(130).union(&pins).closed(420).difference(&nwell)
}

fn supported(layer: Layer) -> bool {
    drawn_bit(layer).is_some()
        || CUT_RULES.iter().any(|rule| rule.layer == layer)
        || MASK_HINTS.iter().any(|(hinted, _)| *hinted == layer)
        || is_pin_layer(layer)
        || layer == layer::PR_BOUNDARY
}

// Mask hint properties
fn mask_hints(cell: &Cell) -> Result<String, String> {
    let mut text = String::new();
    for (hinted, name) in MASK_HINTS {
        let drawn = Region::new(&cell.shapes_on(hinted).copied().collect::<Vec<_>>());
        if drawn.is_empty() {
            continue;
        }
        let rects = drawn.rects().iter().map(mag_rect).collect::<Result<Vec<String>, String>>()?;
        writeln!(text, "string MASKHINTS_{name} {}", rects.join(" ")).unwrap_or_default();
    }
    Ok(text)
}

fn render(cell: &Cell) -> Result<String, String> {
    if !cell.instances.is_empty() {
        return Err("instances are not written; a .mag is written for a flat cell".to_string());
    }
    for shape in &cell.shapes {
        if !supported(shape.layer) {
            return Err(format!("layer {} has no Magic type or mask hint in this writer", shape.layer.name));
        }
        if shape.rect.is_empty() || !shape.rect.on_grid() {
            return Err(format!("{} rectangle {} is empty or off the {GRID} nm grid", shape.layer.name, place(&shape.rect)));
        }
    }

    // Pieces and their layers
    let mut painted: Vec<(u32, Rect)> =
        cell.shapes.iter().filter_map(|shape| drawn_bit(shape.layer).map(|value| (value, shape.rect))).collect();
    let cuts = contact_regions(cell)?;
    painted.extend_from_slice(&cuts);
    let partition = Partition::new(&painted);

    // Types of every piece
    let mut types_of: Vec<u32> = vec![0; partition.masks.len()];
    let mut active: Vec<Option<&'static str>> = vec![None; partition.masks.len()];
    for (index, mask) in partition.masks.iter().enumerate() {
        let problem = |message: String| format!("{} at {}: {message}", describe(*mask), place(&partition.piece(index)));
        active[index] = active_type(*mask).map_err(problem)?;
        let mut types = wiring_types(*mask).map_err(problem)?;
        types.extend(active[index]);
        for name in types {
            types_of[index] |= 1 << type_index(name);
        }
    }
    let mut pieces: BTreeMap<usize, Region> = BTreeMap::new();
    for index in 0..TYPES.len() {
        let found = partition.region(|piece| types_of[piece] & (1 << index) != 0);
        if !found.is_empty() {
            pieces.insert(index, found);
        }
    }

    // One active type per cut
    for (value, region) in &cuts {
        if *value != bit::LICON {
            continue;
        }
        let mut found: Vec<&str> = partition.indices(region).iter().filter_map(|index| active[*index]).collect();
        found.sort_unstable();
        found.dedup();
        if found.len() != 1 {
            return Err(format!("licon1 cut at {} lies over {}", place(region), found.join(" and ")));
        }
    }

    let substrate = pwell(cell);
    if !substrate.is_empty() {
        pieces.insert(type_index("pwell"), substrate);
    }

    let mut text = String::new();
    writeln!(text, "magic\ntech sky130A\nmagscale 1 2\ntimestamp {TIMESTAMP}").unwrap_or_default();
    for (index, found) in &pieces {
        writeln!(text, "<< {} >>", TYPES[*index]).unwrap_or_default();
        for rect in found.rects() {
            writeln!(text, "rect {}", mag_rect(rect)?).unwrap_or_default();
        }
    }

    let label_text = labels(cell)?;
    if !label_text.is_empty() {
        text.push_str("<< labels >>\n");
        text.push_str(&label_text);
    }

    // Abutment box and mask hints
    let boundary: Vec<Rect> = cell.shapes_on(layer::PR_BOUNDARY).copied().collect();
    if boundary.len() > 1 {
        return Err("prBoundary holds more than one rectangle".to_string());
    }
    let hints = mask_hints(cell)?;
    if !boundary.is_empty() || !hints.is_empty() {
        text.push_str("<< properties >>\n");
    }
    if let Some(rect) = boundary.first() {
        writeln!(text, "string FIXED_BBOX {}", mag_rect(rect)?).unwrap_or_default();
    }
    text.push_str(&hints);
    text.push_str("<< end >>\n");
    Ok(text)
}

pub fn to_text(cell: &Cell) -> Result<String, GeometryError> {
    render(cell).map_err(|message| GeometryError::Cell(format!("{}: .mag: {message}", cell.name)))
}

pub fn write(path: &Path, cell: &Cell) -> Result<(), GeometryError> {
    let text = to_text(cell)?;
    std::fs::write(path, text)
        .map_err(|error| GeometryError::Io { path: path.display().to_string(), message: error.to_string() })
}
