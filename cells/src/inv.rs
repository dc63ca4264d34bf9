// ------------------------------------------------------------------------------
// inv.rs   inverter, Y = !A
// ------------------------------------------------------------------------------

use geometry::layer;
use geometry::{Cell, Rect};

use crate::catalog::Entry;
use crate::error::CellError;
use crate::rules::*;
use crate::template::*;

const INPUT_COLUMN: usize = 1;

// One straight-gate finger pair
pub fn inverter(entry: &Entry, size: &PairSize) -> Result<Cell, CellError> {
    let name = entry.name;
    let length = size.length;
    check_length(name, length)?;
    check_width(name, "NMOS", size.nmos_width, GATE_NMOS_WIDTH)?;
    check_width(name, "PMOS", size.pmos_width, PMOS_TOP - PMOS_BOTTOM)?;

    // Columns
    let input_x = vertical_track(INPUT_COLUMN);
    let input_pad = (input_x - PIN_SIZE / 2, input_x + PIN_SIZE / 2);
    let to_drain = DIFF_ENCLOSE_LICON + LICON_SIZE + DIFF_LICON_TO_GATE + length + DIFF_LICON_TO_GATE;
    let diff_left = DIFF_MARGIN.max(input_pad.1 + LI_SPACE - to_drain);
    let source = diff_left + DIFF_ENCLOSE_LICON;
    let gate = source + LICON_SIZE + DIFF_LICON_TO_GATE;
    let drain = gate + length + DIFF_LICON_TO_GATE;
    let diff_right = drain + LICON_SIZE + DIFF_ENCLOSE_LICON;
    if source + LICON_SIZE + LI_SPACE > input_pad.0
        || input_pad.0 - POLY_ENCLOSE_LICON < gate
        || input_pad.1 + POLY_ENCLOSE_LICON > gate + length
    {
        return Err(CellError::Size(format!("{name}: L = {length} nm leaves no room for the input contact")));
    }
    let width = width_for(diff_right);

    // Rows
    let nmos_top = NMOS_BOTTOM + size.nmos_width;
    let pmos_top = PMOS_BOTTOM + size.pmos_width;

    let mut row = RowCell::new(name, width)?;

    // Diffusion and gate
    row.add(layer::DIFF, Rect::new(diff_left, NMOS_BOTTOM, diff_right, nmos_top))?;
    row.add(layer::DIFF, Rect::new(diff_left, PMOS_BOTTOM, diff_right, pmos_top))?;
    row.add(layer::POLY, Rect::new(gate, NMOS_BOTTOM - POLY_EXTEND_GATE, gate + length, pmos_top + POLY_EXTEND_GATE))?;

    // Input contact
    let (contact, _) = row.gate_input("A", INPUT_COLUMN)?;
    row.add(layer::NPC, contact.grown(NPC_ENCLOSE_POLY_LICON))?;

    // Source and drain contacts
    let nmos_rows = (NMOS_BOTTOM + DIFF_ENCLOSE_LICON_ONE_WAY, nmos_top - DIFF_ENCLOSE_LICON_ONE_WAY);
    let pmos_rows = (PMOS_BOTTOM + DIFF_ENCLOSE_LICON_ONE_WAY, pmos_top - DIFF_ENCLOSE_LICON_ONE_WAY);
    let nmos_source = licon_column(source, nmos_rows.0, nmos_rows.1)?;
    let nmos_drain = licon_column(drain, nmos_rows.0, nmos_rows.1)?;
    let pmos_source = licon_column(source, pmos_rows.0, pmos_rows.1)?;
    let pmos_drain = licon_column(drain, pmos_rows.0, pmos_rows.1)?;
    for cut in [&nmos_source, &nmos_drain, &pmos_source, &pmos_drain].into_iter().flatten() {
        row.add(layer::LICON1, *cut)?;
    }

    // Supplies
    let reach = LI_ENCLOSE_LICON_ONE_WAY;
    row.wire("VGND", layer::LI1, Rect::new(source, GROUND_RAIL_BOTTOM, source + LICON_SIZE, top_of(&nmos_source) + reach))?;
    row.wire("VPWR", layer::LI1, Rect::new(source, bottom_of(&pmos_source) - reach, source + LICON_SIZE, POWER_RAIL_TOP))?;

    // Output pin clear of input
    row.output("Y", drain, (&nmos_drain, &pmos_drain), (input_pad.1 + LI_SPACE, width - LI_MARGIN))?;

    row.finish(entry)
}
