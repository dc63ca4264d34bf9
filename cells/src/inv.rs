// ------------------------------------------------------------------------------
// inv.rs   inverter, Y = !A
// ------------------------------------------------------------------------------

use geometry::layer;
use geometry::{Cell, Rect};

use crate::error::CellError;
use crate::rules::*;
use crate::template::*;

pub const INV_1: PairSize = PairSize { nmos_width: 750, pmos_width: 1900, length: 500 };

const INPUT_COLUMN: usize = 1;

// The input pad meets li.6
const _: () = assert!(PIN_SIZE * 2 * (LICON_SIZE / 2 + LI_ENCLOSE_LICON_ONE_WAY + GRID) >= LI_AREA);

// One NMOS finger under the first of two PMOS fingers. A PMOS of the unit's width
// does not fit the row's PMOS band in one finger, so it is split in two that share
// their drain; the gates are joined by a poly bar between the bands, which holds
// the input contact.
pub fn inverter(name: &str, size: &PairSize) -> Result<Cell, CellError> {
    let length = size.length;
    check_length(name, length)?;
    check_width(name, "NMOS", size.nmos_width, NMOS_TOP - NMOS_BOTTOM)?;
    if size.pmos_width % (2 * GRID) != 0 {
        return Err(CellError::Size(format!(
            "{name}: PMOS W = {} nm does not split into two fingers on the {GRID} nm grid",
            size.pmos_width
        )));
    }
    let finger = size.pmos_width / 2;
    check_width(name, "PMOS finger", finger, PMOS_TOP - PMOS_BOTTOM)?;

    // Columns from left to right: source, gate, drain, gate, source
    let input_x = vertical_track(INPUT_COLUMN);
    let input_pad = (input_x - PIN_SIZE / 2, input_x + PIN_SIZE / 2);
    let to_drain = DIFF_ENCLOSE_LICON + LICON_SIZE + DIFF_LICON_TO_GATE + length + DIFF_LICON_TO_GATE;
    let diff_left = DIFF_MARGIN.max(input_pad.1 + LI_SPACE - to_drain);
    let source_one = diff_left + DIFF_ENCLOSE_LICON;
    let gate_one = source_one + LICON_SIZE + DIFF_LICON_TO_GATE;
    let drain = gate_one + length + DIFF_LICON_TO_GATE;
    let gate_two = drain + LICON_SIZE + DIFF_LICON_TO_GATE;
    let source_two = gate_two + length + DIFF_LICON_TO_GATE;
    let nmos_right = drain + LICON_SIZE + DIFF_ENCLOSE_LICON;
    let pmos_right = source_two + LICON_SIZE + DIFF_ENCLOSE_LICON;
    if source_one + LICON_SIZE + LI_SPACE > input_pad.0 {
        return Err(CellError::Size(format!("{name}: L = {length} nm leaves no room for the input contact")));
    }
    let width = width_for(pmos_right);

    // Rows from bottom to top: NMOS, input contact on a met1 track, PMOS
    let nmos_top = NMOS_BOTTOM + size.nmos_width;
    let input_track = (0..MET1_TRACKS)
        .find(|index| met1_track(*index) - LICON_SIZE / 2 - POLY_LICON_TO_DIFF >= nmos_top)
        .ok_or_else(|| CellError::Size(format!("{name}: no met1 track for the input above the NMOS")))?;
    let input_y = met1_track(input_track);
    let pmos_bottom = PMOS_BOTTOM.max(input_y + LICON_SIZE / 2 + POLY_LICON_TO_PDIFF);
    let pmos_top = pmos_bottom + finger;
    if pmos_top > PMOS_TOP {
        return Err(CellError::Size(format!(
            "{name}: PMOS finger W = {finger} nm does not fit above the input contact"
        )));
    }

    let mut row = RowCell::new(name, width)?;

    // Diffusion and gates
    row.add(layer::DIFF, Rect::new(diff_left, NMOS_BOTTOM, nmos_right, nmos_top))?;
    row.add(layer::DIFF, Rect::new(diff_left, pmos_bottom, pmos_right, pmos_top))?;
    let bar = Rect::new(
        gate_one,
        input_y - LICON_SIZE / 2 - POLY_ENCLOSE_LICON,
        gate_two + length,
        input_y + LICON_SIZE / 2 + POLY_ENCLOSE_LICON,
    );
    let gate_top = pmos_top + POLY_EXTEND_GATE;
    row.add(layer::POLY, Rect::new(gate_one, NMOS_BOTTOM - POLY_EXTEND_GATE, gate_one + length, gate_top))?;
    row.add(layer::POLY, Rect::new(gate_two, bar.bottom, gate_two + length, gate_top))?;
    row.add(layer::POLY, bar)?;

    // Input contact
    let contact = Rect::centred(input_x, input_y, LICON_SIZE, LICON_SIZE);
    row.add(layer::LICON1, contact)?;
    row.add(layer::NPC, contact.grown(NPC_ENCLOSE_POLY_LICON))?;
    // One grid step beyond the li.5 enclosure, for li.6
    let pad_reach = LICON_SIZE / 2 + LI_ENCLOSE_LICON_ONE_WAY + GRID;
    row.wire("A", layer::LI1, Rect::new(input_pad.0, input_y - pad_reach, input_pad.1, input_y + pad_reach))?;
    row.pin("A", layer::LI1, INPUT_COLUMN, input_track)?;

    // Source and drain contacts
    let nmos_rows = (NMOS_BOTTOM + DIFF_ENCLOSE_LICON_ONE_WAY, nmos_top - DIFF_ENCLOSE_LICON_ONE_WAY);
    let pmos_rows = (pmos_bottom + DIFF_ENCLOSE_LICON_ONE_WAY, pmos_top - DIFF_ENCLOSE_LICON_ONE_WAY);
    let nmos_source = licon_column(source_one, nmos_rows.0, nmos_rows.1)?;
    let nmos_drain = licon_column(drain, nmos_rows.0, nmos_rows.1)?;
    let pmos_source_one = licon_column(source_one, pmos_rows.0, pmos_rows.1)?;
    let pmos_drain = licon_column(drain, pmos_rows.0, pmos_rows.1)?;
    let pmos_source_two = licon_column(source_two, pmos_rows.0, pmos_rows.1)?;
    for cut in [&nmos_source, &nmos_drain, &pmos_source_one, &pmos_drain, &pmos_source_two].into_iter().flatten() {
        row.add(layer::LICON1, *cut)?;
    }

    // Supplies
    let reach = LI_ENCLOSE_LICON_ONE_WAY;
    row.wire(
        "VGND",
        layer::LI1,
        Rect::new(source_one, GROUND_RAIL_BOTTOM, source_one + LICON_SIZE, top_of(&nmos_source) + reach),
    )?;
    for (left, cuts) in [(source_one, &pmos_source_one), (source_two, &pmos_source_two)] {
        row.wire("VPWR", layer::LI1, Rect::new(left, bottom_of(cuts) - reach, left + LICON_SIZE, POWER_RAIL_TOP))?;
    }

    // Output on the vertical track nearest the drain that keeps clear of its neighbours
    let output_column = (0..vertical_tracks(width).len())
        .filter(|column| {
            let x = vertical_track(*column);
            let left = drain.min(x - PIN_SIZE / 2);
            let right = (drain + LICON_SIZE).max(x + PIN_SIZE / 2);
            left >= input_pad.1 + LI_SPACE && right + LI_SPACE <= source_two
        })
        .min_by_key(|column| (vertical_track(*column) - (drain + LICON_SIZE / 2)).abs())
        .ok_or_else(|| CellError::Size(format!("{name}: no vertical track for the output")))?;
    let output_x = vertical_track(output_column);
    let output_wire = Rect::new(
        drain.min(output_x - PIN_SIZE / 2),
        bottom_of(&nmos_drain) - reach,
        (drain + LICON_SIZE).max(output_x + PIN_SIZE / 2),
        top_of(&pmos_drain) + reach,
    );
    row.wire("Y", layer::LI1, output_wire)?;
    let output_track = track_within(output_wire.bottom, output_wire.top)
        .ok_or_else(|| CellError::Size(format!("{name}: no met1 track on the output")))?;
    row.pin("Y", layer::LI1, output_column, output_track)?;

    row.finish("CORE", &[input("A"), VGND, VNB, VPB, VPWR, output("Y")])
}
