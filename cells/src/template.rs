// ------------------------------------------------------------------------------
// template.rs   row template shared by every row cell
// ------------------------------------------------------------------------------

use geometry::layer::{self, Layer};
use geometry::lef::Site;
use geometry::{Abstract, Cell, Pin, Point, Rect, Shape};

use crate::catalog::{Entry, Role};
use crate::error::CellError;
use crate::rules::*;

// ------------------------------------------------------------------------------
// Row, site and tracks
// ------------------------------------------------------------------------------

pub const ROW_HEIGHT: i64            = 4070;
pub const DOUBLE_ROW_HEIGHT: i64     = 2 * ROW_HEIGHT;
pub const SITE_WIDTH: i64            = 480;
pub const SITE: &str                 = "asterpad_site";
pub const DOUBLE_SITE: &str          = "asterpad_site_dbl";

// Routing tracks, met1 horizontal
pub const MET1_PITCH: i64            = 370;
pub const MET1_OFFSET: i64           = 185;
pub const MET1_TRACKS: usize         = 11;
pub const VERTICAL_PITCH: i64        = SITE_WIDTH;
pub const VERTICAL_OFFSET: i64       = SITE_WIDTH / 2;

pub const fn met1_track(index: usize) -> i64 {
    MET1_OFFSET + MET1_PITCH * index as i64
}

pub fn vertical_track(index: usize) -> i64 {
    VERTICAL_OFFSET + VERTICAL_PITCH * index as i64
}

pub fn met1_tracks() -> Vec<i64> {
    (0..MET1_TRACKS).map(met1_track).collect()
}

pub fn vertical_tracks(width: i64) -> Vec<i64> {
    (0..(width / VERTICAL_PITCH).max(0) as usize).map(vertical_track).collect()
}

pub fn sites() -> Vec<Site> {
    [(SITE, ROW_HEIGHT), (DOUBLE_SITE, DOUBLE_ROW_HEIGHT)]
        .iter()
        .map(|(name, height)| Site {
            name: name.to_string(),
            class: "CORE".to_string(),
            symmetry: "Y".to_string(),
            width: SITE_WIDTH,
            height: *height,
        })
        .collect()
}

// ------------------------------------------------------------------------------
// Tap columns
// ------------------------------------------------------------------------------

// tapcell places taps twice the distance apart in a row and offsets alternate
// rows by the distance. No device is then farther than the distance from a tap,
// and the distance less one tap is free in two rows at once, which is where the
// double-height cells go.
pub const TAP_SITES: i64             = 1;
pub const TAP_DISTANCE: i64          = 11_520;
pub const DOUBLE_CELL_SITES: i64     = 23;

#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct TapDistanceFaults {
    pub off_site_grid: bool,
    pub beyond_latch_up: bool,
    pub narrow_for_double_cells: bool,
}

impl TapDistanceFaults {
    pub const fn is_clear(&self) -> bool {
        !self.off_site_grid && !self.beyond_latch_up && !self.narrow_for_double_cells
    }
}

pub const fn tap_distance_faults(distance: i64, tap_width: i64) -> TapDistanceFaults {
    TapDistanceFaults {
        off_site_grid: distance <= 0 || distance % SITE_WIDTH != 0,
        beyond_latch_up: distance > LATCH_UP_DISTANCE,
        narrow_for_double_cells: distance - tap_width < DOUBLE_CELL_SITES * SITE_WIDTH,
    }
}

const _: () = assert!(tap_distance_faults(TAP_DISTANCE, TAP_SITES * SITE_WIDTH).is_clear());

// ------------------------------------------------------------------------------
// Vertical plan of a row
// ------------------------------------------------------------------------------

// Rails centred on the edges
pub const RAIL_WIDTH: i64            = 480;
pub const GROUND_RAIL_BOTTOM: i64    = -RAIL_WIDTH / 2;
pub const GROUND_RAIL_TOP: i64       = RAIL_WIDTH / 2;
pub const POWER_RAIL_BOTTOM: i64     = ROW_HEIGHT - RAIL_WIDTH / 2;
pub const POWER_RAIL_TOP: i64        = ROW_HEIGHT + RAIL_WIDTH / 2;

// The tap cell's ties lie under the rails so that every cell carries the same
// HVNTM band. A tie in the NMOS band would cut that band, and a one-site filler
// between two tap cells would then hold HVNTM narrower than hvntm.1.
pub const TAP_HEIGHT: i64            = LICON_SIZE + 2 * DIFF_ENCLOSE_LICON_ONE_WAY;
pub const PTAP_BOTTOM: i64           = -TAP_HEIGHT / 2;
pub const PTAP_TOP: i64              = TAP_HEIGHT / 2;
pub const NTAP_BOTTOM: i64           = ROW_HEIGHT - TAP_HEIGHT / 2;
pub const NTAP_TOP: i64              = ROW_HEIGHT + TAP_HEIGHT / 2;

// Two rows that share VGND keep their HVNTM bands 20 nm more than hvntm.2 apart.
// Magic's own HVNTM bridges gaps near 700 nm and is then cut back around the
// ptaps, and that case was not tried at exactly 700 nm.
pub const HVNTM_BOTTOM: i64          = HVNTM_SPACE / 2 + 10;
pub const NMOS_BOTTOM: i64           = HVNTM_BOTTOM + HVNTM_ENCLOSE_MVNDIFF;

// The nwell edge sits below mid-row so that the PMOS band holds a 1.5 um finger.
// Of the allowed 1655 to 1765 nm, the top gives the NMOS band the most room and
// the poly contacts between the bands the most distance from PSDM.
pub const NWELL_BOTTOM: i64          = 1765;
pub const NMOS_TOP: i64              = NWELL_BOTTOM - MVNDIFF_TO_NWELL;
pub const HVNTM_TOP: i64             = NMOS_TOP + HVNTM_ENCLOSE_MVNDIFF;
pub const PMOS_BOTTOM: i64           = NWELL_BOTTOM + NWELL_ENCLOSE_MVPDIFF;
pub const PMOS_TOP: i64              = NTAP_BOTTOM - MVDIFF_TO_MVTAP;
pub const NWELL_TOP: i64             = NTAP_TOP + NWELL_ENCLOSE_MVNTAP;

// The upper PSDM starts one enclosure below the PMOS band, not at the nwell edge,
// to keep it away from the poly contacts between the bands (licon.9, which
// neither kit deck checks).
pub const PSDM_LOW_BOTTOM: i64       = PTAP_BOTTOM - IMPLANT_ENCLOSE_DIFF;
pub const IMPLANT_LOW_SPLIT: i64     = (PTAP_TOP + NMOS_BOTTOM) / 2;
pub const IMPLANT_MIDDLE_SPLIT: i64  = PMOS_BOTTOM - IMPLANT_ENCLOSE_DIFF;
pub const IMPLANT_HIGH_SPLIT: i64    = (PMOS_TOP + NTAP_BOTTOM) / 2;
pub const NSDM_HIGH_TOP: i64         = NTAP_TOP + IMPLANT_ENCLOSE_DIFF;

// Gate contacts between the bands
pub const GATE_TRACK: usize          = 4;
pub const GATE_NMOS_WIDTH: i64       = 750;
pub const GATE_CONTACT_BOTTOM: i64   = met1_track(GATE_TRACK) - LICON_SIZE / 2;
pub const GATE_CONTACT_TOP: i64      = met1_track(GATE_TRACK) + LICON_SIZE / 2;

// Magic grows the HVI of a lone ptap to 840 nm about its centre when it writes
// GDS, so the drawn HVI reaches that far below the row. Otherwise the grown strip
// sits outside the drawn band and leaves hvi.2a gaps beside a narrow filler.
pub const HVI_GROWN_PTAP: i64        = 840;
pub const HVI_BOTTOM: i64            = -HVI_GROWN_PTAP / 2;
pub const HVI_TOP: i64               = NWELL_TOP;

// Overhang beyond the sides
pub const WELL_OVERHANG: i64         = NWELL_ENCLOSE_MVNTAP;
pub const BAND_OVERHANG: i64         = HVNTM_ENCLOSE_MVNDIFF;

// Margins from the sides
pub const DIFF_MARGIN: i64           = MVDIFF_SPACE / 2;
pub const POLY_MARGIN: i64           = POLY_SPACE / 2;
pub const LI_MARGIN: i64             = LI_SPACE / 2;

// Pin squares on li1 and met1
pub const PIN_SIZE: i64              = LI_WIDTH;

// Row rules, checked at compile time
const _: () = {
    assert!(PIN_SIZE * 2 * (LICON_SIZE / 2 + LI_ENCLOSE_LICON_ONE_WAY + GRID) >= LI_AREA);
    assert!(PIN_SIZE == LICON_SIZE);
    assert!(NMOS_BOTTOM - PTAP_TOP >= MVNDIFF_TO_MVPTAP);
    assert!(HVNTM_BOTTOM - PTAP_TOP >= HVNTM_TO_MVPTAP);
    assert!(2 * HVNTM_BOTTOM >= HVNTM_SPACE);
    assert!(HVNTM_TOP - HVNTM_BOTTOM >= HVNTM_WIDTH);
    assert!(NWELL_BOTTOM - PTAP_TOP >= PTAP_TO_NWELL);
    assert!(PMOS_BOTTOM - PTAP_TOP >= NWELL_DIFF_TO_PTAP);
    assert!(2 * NWELL_BOTTOM >= HV_NWELL_SPACE);
    assert!(NWELL_TOP - NWELL_BOTTOM >= NWELL_WIDTH);
    assert!(HVI_TOP - HVI_BOTTOM >= HVI_WIDTH);
    assert!(HVI_BOTTOM <= PSDM_LOW_BOTTOM);
    assert!(2 * (NMOS_BOTTOM - POLY_EXTEND_GATE) >= POLY_SPACE);
    assert!(2 * (ROW_HEIGHT - PMOS_TOP - POLY_EXTEND_GATE) >= POLY_SPACE);
    assert!(NMOS_BOTTOM - POLY_EXTEND_GATE - PTAP_TOP >= POLY_TO_TAP);
    assert!(TAP_HEIGHT >= MVTAP_WIDTH && TAP_HEIGHT * SITE_WIDTH >= TAP_AREA);
    assert!((SITE_WIDTH - LICON_SIZE) / 2 >= TAP_ENCLOSE_LICON_ONE_WAY);
    assert!(IMPLANT_LOW_SPLIT - PSDM_LOW_BOTTOM >= IMPLANT_WIDTH);
    assert!(NSDM_HIGH_TOP - IMPLANT_HIGH_SPLIT >= IMPLANT_WIDTH);
    assert!(IMPLANT_LOW_SPLIT - PTAP_TOP >= IMPLANT_ENCLOSE_DIFF);
    assert!(NMOS_BOTTOM - IMPLANT_LOW_SPLIT >= IMPLANT_ENCLOSE_DIFF);
    assert!(IMPLANT_MIDDLE_SPLIT - IMPLANT_LOW_SPLIT >= IMPLANT_WIDTH);
    assert!(IMPLANT_HIGH_SPLIT - IMPLANT_MIDDLE_SPLIT >= IMPLANT_WIDTH);
    assert!(IMPLANT_MIDDLE_SPLIT - NMOS_TOP >= IMPLANT_ENCLOSE_DIFF);
    assert!(IMPLANT_HIGH_SPLIT - PMOS_TOP >= IMPLANT_ENCLOSE_DIFF);
    assert!(NTAP_BOTTOM - IMPLANT_HIGH_SPLIT >= IMPLANT_ENCLOSE_DIFF);
    assert!(BAND_OVERHANG >= IMPLANT_ENCLOSE_DIFF);
    assert!(RAIL_WIDTH * SITE_WIDTH >= MET1_AREA && RAIL_WIDTH >= MET1_WIDTH);
    assert!((RAIL_WIDTH - MCON_SIZE) / 2 >= MET1_ENCLOSE_MCON_ONE_WAY);
    assert!((RAIL_WIDTH - MCON_SIZE) / 2 >= MET1_ENCLOSE_MCON);
    assert!(SITE_WIDTH - MCON_SIZE >= MCON_SPACE);
    assert!(DIFF_ENCLOSE_LICON + LICON_SIZE + DIFF_LICON_TO_GATE >= DIFF_EXTEND_GATE);
    assert!((MV_GATE_LENGTH - LICON_SIZE) / 2 >= POLY_ENCLOSE_LICON_ONE_WAY);
    assert!(POLY_LICON_TO_DIFF >= POLY_ENCLOSE_LICON + POLY_TO_DIFF);
    assert!(LICON_SIZE + 2 * NPC_ENCLOSE_POLY_LICON >= NPC_WIDTH);
    assert!(NWELL_BOTTOM >= 1655 && NWELL_BOTTOM <= 1765);
    assert!(PMOS_TOP - PMOS_BOTTOM >= 1500);
    assert!(NMOS_TOP - NMOS_BOTTOM >= GATE_NMOS_WIDTH);
    assert!(GATE_CONTACT_BOTTOM - (NMOS_BOTTOM + GATE_NMOS_WIDTH) >= POLY_LICON_TO_DIFF);
    assert!(IMPLANT_MIDDLE_SPLIT - GATE_CONTACT_TOP >= POLY_LICON_TO_PSDM);
    assert!(PMOS_BOTTOM - GATE_CONTACT_TOP >= POLY_LICON_TO_PDIFF);
};

// ------------------------------------------------------------------------------
// Builder
// ------------------------------------------------------------------------------

// Every li1 and met1 shape is drawn on a named net so that the abstract can be
// made from the drawing.
#[derive(Debug)]
pub struct RowCell {
    cell: Cell,
    wires: Vec<(String, Shape)>,
    inner_nets: Vec<String>,
}

impl RowCell {
    // Bare row with supplies
    pub fn new(name: &str, width: i64) -> Result<RowCell, CellError> {
        if width <= 0 || width % SITE_WIDTH != 0 {
            return Err(CellError::Size(format!(
                "{name}: width {width} nm is not a whole number of {SITE_WIDTH} nm sites"
            )));
        }
        let mut row = RowCell { cell: Cell::new(name, Rect::new(0, 0, width, ROW_HEIGHT)), wires: Vec::new(), inner_nets: Vec::new() };
        row.add(layer::PR_BOUNDARY, Rect::new(0, 0, width, ROW_HEIGHT))?;

        // Rails
        for (net, bottom, top, centre) in [
            ("VGND", GROUND_RAIL_BOTTOM, GROUND_RAIL_TOP, 0),
            ("VPWR", POWER_RAIL_BOTTOM, POWER_RAIL_TOP, ROW_HEIGHT),
        ] {
            let rail = Rect::new(0, bottom, width, top);
            row.wire(net, layer::LI1, rail)?;
            row.wire(net, layer::MET1, rail)?;
            for x in vertical_tracks(width) {
                row.add(layer::MCON, Rect::centred(x, centre, MCON_SIZE, MCON_SIZE))?;
            }
            row.add(layer::MET1_PIN, rail)?;
            row.cell.label(layer::MET1_LABEL, rail.centre(), net);
        }

        // Wells and the HV marker
        row.add(layer::NWELL, Rect::new(-WELL_OVERHANG, NWELL_BOTTOM, width + WELL_OVERHANG, NWELL_TOP))?;
        row.add(layer::HVI, Rect::new(-WELL_OVERHANG, HVI_BOTTOM, width + WELL_OVERHANG, HVI_TOP))?;

        // Implant bands
        let band = |bottom: i64, top: i64| Rect::new(-BAND_OVERHANG, bottom, width + BAND_OVERHANG, top);
        row.add(layer::PSDM, band(PSDM_LOW_BOTTOM, IMPLANT_LOW_SPLIT))?;
        row.add(layer::NSDM, band(IMPLANT_LOW_SPLIT, IMPLANT_MIDDLE_SPLIT))?;
        row.add(layer::PSDM, band(IMPLANT_MIDDLE_SPLIT, IMPLANT_HIGH_SPLIT))?;
        row.add(layer::NSDM, band(IMPLANT_HIGH_SPLIT, NSDM_HIGH_TOP))?;
        row.add(layer::HVNTM, band(HVNTM_BOTTOM, HVNTM_TOP))?;

        // Body labels on the wells
        let middle = width / 2;
        row.add(layer::NWELL_PIN, Rect::centred(middle, ROW_HEIGHT, PIN_SIZE, PIN_SIZE))?;
        row.cell.label(layer::NWELL_LABEL, Point::new(middle, ROW_HEIGHT), "VPB");
        row.add(layer::PWELL_PIN, Rect::centred(middle, 0, PIN_SIZE, PIN_SIZE))?;
        row.cell.label(layer::PWELL_LABEL, Point::new(middle, 0), "VNB");
        Ok(row)
    }

    pub fn width(&self) -> i64 {
        self.cell.width()
    }

    pub fn drawing(&self) -> &Cell {
        &self.cell
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) -> Result<(), CellError> {
        self.cell.add(layer, rect).map_err(|error| CellError::Geometry(format!("{}: {error}", self.cell.name)))
    }

    // Wiring shape on a net
    pub fn wire(&mut self, net: &str, layer: Layer, rect: Rect) -> Result<(), CellError> {
        if layer != layer::LI1 && layer != layer::MET1 {
            return Err(CellError::Geometry(format!("{}: {} is no wiring layer", self.cell.name, layer.name)));
        }
        self.add(layer, rect)?;
        self.wires.push((net.to_string(), Shape { layer, rect }));
        Ok(())
    }

    // Wire of a non-port net
    pub fn inner(&mut self, net: &str, layer: Layer, rect: Rect) -> Result<(), CellError> {
        if !self.inner_nets.iter().any(|known| known == net) {
            self.inner_nets.push(net.to_string());
        }
        self.wire(net, layer, rect)
    }

    // The caller draws the wire that a pin square lies on.
    pub fn pin(&mut self, net: &str, drawn: Layer, column: usize, track: usize) -> Result<Rect, CellError> {
        let (pin_layer, label_layer) = match (drawn.pin(), drawn.label()) {
            (Some(pin), Some(label)) if drawn == layer::LI1 || drawn == layer::MET1 => (pin, label),
            _ => {
                return Err(CellError::Geometry(format!(
                    "{}: pin {net} on {}, which is neither li1 nor met1",
                    self.cell.name, drawn.name
                )))
            }
        };
        if track >= MET1_TRACKS || vertical_track(column) + PIN_SIZE / 2 > self.width() {
            return Err(CellError::Geometry(format!(
                "{}: pin {net} at column {column}, track {track} is outside the cell",
                self.cell.name
            )));
        }
        let centre = Point::new(vertical_track(column), met1_track(track));
        let square = Rect::centred(centre.x, centre.y, PIN_SIZE, PIN_SIZE);
        self.wire(net, drawn, square)?;
        self.add(pin_layer, square)?;
        self.cell.label(label_layer, centre, net);
        Ok(square)
    }

    // A gate contact on the gate track under an input pin at this column, with
    // its li1 pad reaching one grid step beyond li.5 to meet li.6. The caller
    // draws the NPC, which may have to cover other contacts too.
    pub fn gate_input(&mut self, net: &str, column: usize) -> Result<(Rect, Rect), CellError> {
        let x = vertical_track(column);
        let contact = Rect::new(x - LICON_SIZE / 2, GATE_CONTACT_BOTTOM, x + LICON_SIZE / 2, GATE_CONTACT_TOP);
        self.add(layer::LICON1, contact)?;
        let reach = LICON_SIZE / 2 + LI_ENCLOSE_LICON_ONE_WAY + GRID;
        let y = met1_track(GATE_TRACK);
        let pad = Rect::new(x - PIN_SIZE / 2, y - reach, x + PIN_SIZE / 2, y + reach);
        self.wire(net, layer::LI1, pad)?;
        self.pin(net, layer::LI1, column, GATE_TRACK)?;
        Ok((contact, pad))
    }

    // An output's li1 column over its drain contacts, from the lowest to the
    // highest cut, widened to the vertical track nearest it that keeps between
    // the x limits given, with its pin on the met1 track nearest its middle
    pub fn output(&mut self, net: &str, drain: i64, cuts: (&[Rect], &[Rect]), limits: (i64, i64)) -> Result<(), CellError> {
        let name = self.cell.name.clone();
        let span = |x: i64| (drain.min(x - PIN_SIZE / 2), (drain + LICON_SIZE).max(x + PIN_SIZE / 2));
        let column = (0..vertical_tracks(self.width()).len())
            .filter(|column| {
                let (left, right) = span(vertical_track(*column));
                left >= limits.0 && right <= limits.1
            })
            .min_by_key(|column| (vertical_track(*column) - (drain + LICON_SIZE / 2)).abs())
            .ok_or_else(|| CellError::Size(format!("{name}: no vertical track for {net}")))?;
        let (left, right) = span(vertical_track(column));
        let reach = LI_ENCLOSE_LICON_ONE_WAY;
        let wire = Rect::new(left, bottom_of(cuts.0) - reach, right, top_of(cuts.1) + reach);
        self.wire(net, layer::LI1, wire)?;
        let track = track_within(wire.bottom, wire.top).ok_or_else(|| CellError::Size(format!("{name}: no met1 track on {net}")))?;
        self.pin(net, layer::LI1, column, track)?;
        Ok(())
    }

    // The supplies' li1 goes to OBS, as in the kit's abstracts.
    pub fn finish(mut self, entry: &Entry) -> Result<Cell, CellError> {
        self.check_poly_contacts()?;
        let width = self.width();
        let mut pins = Vec::new();
        let mut pinned: Vec<&Shape> = Vec::new();
        for port in entry.ports {
            let shapes: Vec<Shape> = match port.role {
                Role::Nwell => vec![Shape { layer: layer::NWELL, rect: Rect::new(0, NWELL_BOTTOM, width, ROW_HEIGHT) }],
                Role::Pwell => vec![Shape { layer: layer::PWELL, rect: Rect::new(0, 0, width, NWELL_BOTTOM) }],
                _ => {
                    let found: Vec<&Shape> = self
                        .wires
                        .iter()
                        .filter(|(net, shape)| net == port.name && (port.is_signal() || shape.layer == layer::MET1))
                        .map(|(_, shape)| shape)
                        .collect();
                    pinned.extend(found.iter().copied());
                    found.into_iter().cloned().collect()
                }
            };
            if shapes.is_empty() {
                return Err(CellError::Geometry(format!("{}: port {} has no shape", self.cell.name, port.name)));
            }
            let shapes = uncovered(shapes);
            pins.push(Pin { name: port.name.to_string(), direction: port.direction(), usage: port.usage(), shapes });
        }
        if let Some(net) = self.inner_nets.iter().find(|net| entry.port(net).is_some()) {
            return Err(CellError::Geometry(format!("{}: inner net {net} is a port", self.cell.name)));
        }
        let stray = |net: &String| entry.port(net).is_none() && !self.inner_nets.contains(net);
        if let Some((net, _)) = self.wires.iter().find(|(net, _)| stray(net)) {
            return Err(CellError::Geometry(format!("{}: net {net} is drawn but is no port", self.cell.name)));
        }
        let unpinned = self.wires.iter().map(|(_, shape)| shape).filter(|shape| !pinned.contains(shape));
        let obstructions = uncovered(unpinned.cloned().collect());
        self.cell.abstract_view = Some(Abstract {
            class: entry.class.lef().to_string(),
            site: SITE.to_string(),
            symmetry: "X Y".to_string(),
            pins,
            obstructions,
        });
        Ok(self.cell)
    }
}

impl RowCell {
    // Neither kit deck checks licon.9, so every poly contact is held to the drawn
    // PSDM here.
    pub fn check_poly_contacts(&self) -> Result<(), CellError> {
        let poly: Vec<&Rect> = self.cell.shapes_on(layer::POLY).collect();
        let psdm: Vec<&Rect> = self.cell.shapes_on(layer::PSDM).collect();
        let contacts = self.cell.shapes_on(layer::LICON1).filter(|cut| poly.iter().any(|gate| gate.intersection(cut).is_some()));
        for contact in contacts {
            for implant in &psdm {
                let (across, along) = separation(contact, implant);
                if across * across + along * along < POLY_LICON_TO_PSDM * POLY_LICON_TO_PSDM {
                    return Err(CellError::Geometry(format!(
                        "{}: the poly contact at ({}, {}) nm lies {:.0} nm from PSDM, under the {POLY_LICON_TO_PSDM} nm of licon.9",
                        self.cell.name,
                        contact.left,
                        contact.bottom,
                        ((across * across + along * along) as f64).sqrt()
                    )));
                }
            }
        }
        Ok(())
    }
}

// Axis gaps, zero on overlap
fn separation(first: &Rect, second: &Rect) -> (i64, i64) {
    let across = (second.left - first.right).max(first.left - second.right).max(0);
    let along = (second.bottom - first.top).max(first.bottom - second.top).max(0);
    (across, along)
}

// Drop covered shapes
fn uncovered(shapes: Vec<Shape>) -> Vec<Shape> {
    let covered = |index: usize, shape: &Shape| {
        shapes.iter().enumerate().any(|(other, cover)| {
            other != index
                && cover.layer == shape.layer
                && cover.rect.contains(&shape.rect)
                && (cover.rect != shape.rect || other < index)
        })
    };
    shapes.iter().enumerate().filter(|(index, shape)| !covered(*index, shape)).map(|(_, shape)| shape.clone()).collect()
}

// ------------------------------------------------------------------------------
// Contacts
// ------------------------------------------------------------------------------

fn down_to_grid(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

// Centred column of licon cuts
pub fn licon_column(left: i64, bottom: i64, top: i64) -> Result<Vec<Rect>, CellError> {
    let pitch = LICON_SIZE + LICON_SPACE;
    let count = (top - bottom + LICON_SPACE) / pitch;
    if count < 1 {
        return Err(CellError::Size(format!("no licon fits between y = {bottom} and {top} nm")));
    }
    let span = count * pitch - LICON_SPACE;
    let start = bottom + down_to_grid((top - bottom - span) / 2);
    let cut = |index: i64| {
        let bottom = start + index * pitch;
        Rect::new(left, bottom, left + LICON_SIZE, bottom + LICON_SIZE)
    };
    Ok((0..count).map(cut).collect())
}

pub fn span(rects: &[Rect]) -> Option<Rect> {
    let mut found = rects.iter();
    let first = *found.next()?;
    Some(found.fold(first, |sum, rect| sum.union(rect)))
}

// Edges of a cut column
pub fn top_of(cuts: &[Rect]) -> i64 {
    span(cuts).map(|found| found.top).unwrap_or_default()
}

pub fn bottom_of(cuts: &[Rect]) -> i64 {
    span(cuts).map(|found| found.bottom).unwrap_or_default()
}

// ------------------------------------------------------------------------------
// Sizes
// ------------------------------------------------------------------------------

// Transistor pair sizes
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct PairSize {
    pub nmos_width: i64,
    pub pmos_width: i64,
    pub length: i64,
}

pub fn check_length(cell: &str, length: i64) -> Result<(), CellError> {
    if length < MV_GATE_LENGTH || length % (2 * GRID) != 0 {
        return Err(CellError::Size(format!(
            "{cell}: L = {length} nm; a g5v0d10v5 gate is at least {MV_GATE_LENGTH} nm long (poly.13), \
             in steps of {} nm",
            2 * GRID
        )));
    }
    Ok(())
}

// Device or finger width
pub fn check_width(cell: &str, device: &str, width: i64, band: i64) -> Result<(), CellError> {
    if width < MV_TRANSISTOR_WIDTH {
        return Err(CellError::Size(format!(
            "{cell}: {device} W = {width} nm is under the {MV_TRANSISTOR_WIDTH} nm least width \
             of a g5v0d10v5 device (diff/tap.2)"
        )));
    }
    if width % GRID != 0 {
        return Err(CellError::Size(format!("{cell}: {device} W = {width} nm is off the {GRID} nm grid")));
    }
    if width > band {
        return Err(CellError::Size(format!(
            "{cell}: {device} W = {width} nm does not fit the row's {band} nm band"
        )));
    }
    Ok(())
}

// Sites to hold a diffusion
pub fn width_for(diff_right: i64) -> i64 {
    let needed = diff_right + DIFF_MARGIN;
    (needed + SITE_WIDTH - 1) / SITE_WIDTH * SITE_WIDTH
}

// Middle track for a pin
pub fn track_within(bottom: i64, top: i64) -> Option<usize> {
    let middle = (bottom + top) / 2;
    (0..MET1_TRACKS)
        .filter(|index| met1_track(*index) - PIN_SIZE / 2 >= bottom && met1_track(*index) + PIN_SIZE / 2 <= top)
        .min_by_key(|index| (met1_track(*index) - middle).abs())
}
