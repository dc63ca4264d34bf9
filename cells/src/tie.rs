// ------------------------------------------------------------------------------
// tie.rs   tie cell, HI = 1 and LO = 0
// ------------------------------------------------------------------------------

use geometry::layer;
use geometry::{Cell, Rect};

use crate::catalog::Entry;
use crate::error::CellError;
use crate::rules::*;
use crate::template::*;

const HIGH_COLUMN: usize = 0;
const GATE_COLUMN: usize = 1;
const LOW_COLUMN: usize = 2;

// Pads at li.3 keep poly.2
const _: () = assert!(2 * LI_ENCLOSE_LICON_ONE_WAY + LI_SPACE - 2 * POLY_ENCLOSE_LICON >= POLY_SPACE);

// HI is the PMOS drain and LO the NMOS drain, and each drives the other's gate,
// so no gate is tied to a rail. The two gate contacts stacked between the bands
// keep licon.9 from PSDM only above an NMOS of about 0.45 um.
pub fn tie(entry: &Entry, size: &PairSize) -> Result<Cell, CellError> {
    let name = entry.name;
    let length = size.length;
    check_length(name, length)?;
    check_width(name, "NMOS", size.nmos_width, NMOS_TOP - NMOS_BOTTOM)?;
    check_width(name, "PMOS", size.pmos_width, PMOS_TOP - PMOS_BOTTOM)?;

    // Columns
    let gate_x = vertical_track(GATE_COLUMN);
    let gate_left = gate_x - length / 2;
    let left_contact = gate_left - DIFF_LICON_TO_GATE - LICON_SIZE;
    let right_contact = gate_left + length + DIFF_LICON_TO_GATE;
    let diff_left = left_contact - DIFF_ENCLOSE_LICON;
    let diff_right = right_contact + LICON_SIZE + DIFF_ENCLOSE_LICON;
    if diff_left < DIFF_MARGIN {
        return Err(CellError::Size(format!("{name}: L = {length} nm puts the diffusion over the cell's side")));
    }
    let width = width_for(diff_right);
    let reach = LI_ENCLOSE_LICON_ONE_WAY;
    let pad = (gate_x - LICON_SIZE / 2, gate_x + LICON_SIZE / 2);

    // Rows, bottom to top
    let nmos_top = NMOS_BOTTOM + size.nmos_width;
    let low_contact_bottom = nmos_top + POLY_LICON_TO_DIFF;
    let low_contact = Rect::new(pad.0, low_contact_bottom, pad.1, low_contact_bottom + LICON_SIZE);
    let high_contact_bottom = low_contact.top + reach + LI_SPACE + reach;
    let high_contact = Rect::new(pad.0, high_contact_bottom, pad.1, high_contact_bottom + LICON_SIZE);
    let pmos_bottom = PMOS_BOTTOM.max(high_contact.top + POLY_LICON_TO_PDIFF);
    let pmos_top = pmos_bottom + size.pmos_width;
    if pmos_top > PMOS_TOP {
        return Err(CellError::Size(format!(
            "{name}: PMOS W = {} nm does not fit above the gate contacts",
            size.pmos_width
        )));
    }

    let mut row = RowCell::new(name, width)?;

    // Diffusion and gates
    row.add(layer::DIFF, Rect::new(diff_left, NMOS_BOTTOM, diff_right, nmos_top))?;
    row.add(layer::DIFF, Rect::new(diff_left, pmos_bottom, diff_right, pmos_top))?;
    let nmos_gate =
        Rect::new(gate_left, NMOS_BOTTOM - POLY_EXTEND_GATE, gate_left + length, low_contact.top + POLY_ENCLOSE_LICON);
    let pmos_gate =
        Rect::new(gate_left, high_contact.bottom - POLY_ENCLOSE_LICON, gate_left + length, pmos_top + POLY_EXTEND_GATE);
    row.add(layer::POLY, nmos_gate)?;
    row.add(layer::POLY, pmos_gate)?;

    // Gate contacts under one npc
    row.add(layer::LICON1, low_contact)?;
    row.add(layer::LICON1, high_contact)?;
    row.add(layer::NPC, low_contact.union(&high_contact).grown(NPC_ENCLOSE_POLY_LICON))?;

    // Source and drain contacts
    let nmos_rows = (NMOS_BOTTOM + DIFF_ENCLOSE_LICON_ONE_WAY, nmos_top - DIFF_ENCLOSE_LICON_ONE_WAY);
    let pmos_rows = (pmos_bottom + DIFF_ENCLOSE_LICON_ONE_WAY, pmos_top - DIFF_ENCLOSE_LICON_ONE_WAY);
    let nmos_source = licon_column(left_contact, nmos_rows.0, nmos_rows.1)?;
    let nmos_drain = licon_column(right_contact, nmos_rows.0, nmos_rows.1)?;
    let pmos_drain = licon_column(left_contact, pmos_rows.0, pmos_rows.1)?;
    let pmos_source = licon_column(right_contact, pmos_rows.0, pmos_rows.1)?;
    for cut in [&nmos_source, &nmos_drain, &pmos_drain, &pmos_source].into_iter().flatten() {
        row.add(layer::LICON1, *cut)?;
    }

    // Supplies, stopping at their contacts
    let ground =
        Rect::new(left_contact - reach, GROUND_RAIL_BOTTOM, left_contact + LICON_SIZE + reach, top_of(&nmos_source));
    let power =
        Rect::new(right_contact - reach, bottom_of(&pmos_source), right_contact + LICON_SIZE + reach, POWER_RAIL_TOP);
    row.wire("VGND", layer::LI1, ground)?;
    row.wire("VPWR", layer::LI1, power)?;

    // HI down the left column
    let high_x = vertical_track(HIGH_COLUMN);
    let low_pad = Rect::new(pad.0, low_contact.bottom - reach, pad.1, low_contact.top + reach);
    let high_column = Rect::new(
        left_contact.min(high_x - PIN_SIZE / 2),
        low_pad.bottom,
        left_contact + LICON_SIZE,
        top_of(&pmos_drain) + reach,
    );
    let high_jog = Rect::new(high_column.left, low_pad.bottom, pad.1, low_pad.top);

    // LO up the right column
    let low_x = vertical_track(LOW_COLUMN);
    let high_pad = Rect::new(pad.0, high_contact.bottom - reach, pad.1, high_contact.top + reach);
    let low_column = Rect::new(
        right_contact,
        bottom_of(&nmos_drain) - reach,
        (right_contact + LICON_SIZE).max(low_x + PIN_SIZE / 2),
        high_pad.top,
    );
    let low_jog = Rect::new(pad.0, high_pad.bottom, low_column.right, high_pad.top);

    let clear = |first: &Rect, second: &Rect| first.grown(LI_SPACE).intersection(second).is_none();
    if !(clear(&high_column, &high_pad)
        && clear(&low_column, &low_pad)
        && clear(&high_jog, &low_jog)
        && clear(&ground, &high_jog)
        && clear(&power, &low_jog)
        && high_column.left >= LI_MARGIN
        && low_column.right + LI_MARGIN <= width)
    {
        return Err(CellError::Size(format!("{name}: the li1 of HI and LO cannot be laid apart at these sizes")));
    }
    for (net, rect) in [("HI", high_column), ("HI", high_jog), ("LO", low_column), ("LO", low_jog)] {
        row.wire(net, layer::LI1, rect)?;
    }

    let high_track = track_within(high_column.bottom.max(low_pad.top), high_column.top)
        .ok_or_else(|| CellError::Size(format!("{name}: no met1 track on HI")))?;
    let low_track = track_within(low_column.bottom, low_column.top.min(high_pad.bottom))
        .ok_or_else(|| CellError::Size(format!("{name}: no met1 track on LO")))?;
    row.pin("HI", layer::LI1, HIGH_COLUMN, high_track)?;
    row.pin("LO", layer::LI1, LOW_COLUMN, low_track)?;

    row.finish(entry)
}
