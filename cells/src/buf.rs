// ------------------------------------------------------------------------------
// buf.rs   buffer, X = A, in two inverting stages
// ------------------------------------------------------------------------------

use geometry::layer;
use geometry::{Cell, Rect};

use crate::catalog::Entry;
use crate::error::CellError;
use crate::rules::*;
use crate::template::*;

const INPUT_COLUMN: usize = 1;
const INNER_NET: &str = "middle";

// Both stages share one diffusion strip of each type, from left to right: middle,
// gate A, supply, gate, X, gate, supply. A poly bar between the bands joins the
// output gates, and its contact takes middle from the left column along a strap
// under the input pad.
pub fn buffer(entry: &Entry, input_stage: &PairSize, output_finger: &PairSize) -> Result<Cell, CellError> {
    let name = entry.name;
    for size in [input_stage, output_finger] {
        check_length(name, size.length)?;
        check_width(name, "NMOS", size.nmos_width, GATE_NMOS_WIDTH)?;
        check_width(name, "PMOS", size.pmos_width, PMOS_TOP - PMOS_BOTTOM)?;
    }

    // Columns
    let input_x = vertical_track(INPUT_COLUMN);
    let input_pad = (input_x - PIN_SIZE / 2, input_x + PIN_SIZE / 2);
    let to_supply = DIFF_ENCLOSE_LICON + LICON_SIZE + DIFF_LICON_TO_GATE + input_stage.length + DIFF_LICON_TO_GATE;
    let diff_left = DIFF_MARGIN.max(input_pad.1 + LI_SPACE - to_supply);
    let middle_column = diff_left + DIFF_ENCLOSE_LICON;
    let input_gate = middle_column + LICON_SIZE + DIFF_LICON_TO_GATE;
    let inner_supply = input_gate + input_stage.length + DIFF_LICON_TO_GATE;
    let first_gate = inner_supply + LICON_SIZE + DIFF_LICON_TO_GATE;
    let output_column = first_gate + output_finger.length + DIFF_LICON_TO_GATE;
    let second_gate = output_column + LICON_SIZE + DIFF_LICON_TO_GATE;
    let outer_supply = second_gate + output_finger.length + DIFF_LICON_TO_GATE;
    let diff_right = outer_supply + LICON_SIZE + DIFF_ENCLOSE_LICON;
    if input_pad.0 - POLY_ENCLOSE_LICON < input_gate
        || input_pad.1 + POLY_ENCLOSE_LICON > input_gate + input_stage.length
        || middle_column + LICON_SIZE + LI_SPACE > input_pad.0
    {
        return Err(CellError::Size(format!("{name}: the input contact does not fit its gate")));
    }
    let width = width_for(diff_right);

    // Rows of each stage
    let nmos_top = |size: &PairSize| NMOS_BOTTOM + size.nmos_width;
    let pmos_top = |size: &PairSize| PMOS_BOTTOM + size.pmos_width;

    let mut row = RowCell::new(name, width)?;

    // Diffusion per stage
    let stage_width = |left: i64, right: i64, size: &PairSize, nmos: bool| {
        let top = if nmos { nmos_top(size) } else { pmos_top(size) };
        let bottom = if nmos { NMOS_BOTTOM } else { PMOS_BOTTOM };
        Rect::new(left, bottom, right, top)
    };
    let input_right = inner_supply + LICON_SIZE + DIFF_ENCLOSE_LICON;
    for nmos in [true, false] {
        row.add(layer::DIFF, stage_width(diff_left, input_right, input_stage, nmos))?;
        row.add(layer::DIFF, stage_width(inner_supply - DIFF_ENCLOSE_LICON, diff_right, output_finger, nmos))?;
    }

    // Gates and the output bar
    let gate = |left: i64, size: &PairSize| {
        Rect::new(left, NMOS_BOTTOM - POLY_EXTEND_GATE, left + size.length, pmos_top(size) + POLY_EXTEND_GATE)
    };
    row.add(layer::POLY, gate(input_gate, input_stage))?;
    row.add(layer::POLY, gate(first_gate, output_finger))?;
    row.add(layer::POLY, gate(second_gate, output_finger))?;
    let middle_contact_bottom = nmos_top(output_finger) + POLY_LICON_TO_DIFF;
    let middle_contact = Rect::new(
        first_gate + POLY_ENCLOSE_LICON,
        middle_contact_bottom,
        first_gate + POLY_ENCLOSE_LICON + LICON_SIZE,
        middle_contact_bottom + LICON_SIZE,
    );
    let bar = Rect::new(
        first_gate,
        middle_contact.bottom - POLY_ENCLOSE_LICON,
        second_gate + output_finger.length,
        middle_contact.top + POLY_ENCLOSE_LICON,
    );
    row.add(layer::POLY, bar)?;

    // Both gate contacts sit under one npc, because two would leave npc.2 gaps.
    let (input_contact, input_wire) = row.gate_input("A", INPUT_COLUMN)?;
    row.add(layer::LICON1, middle_contact)?;
    row.add(layer::NPC, input_contact.union(&middle_contact).grown(NPC_ENCLOSE_POLY_LICON))?;

    // Source and drain contacts
    let reach = LI_ENCLOSE_LICON_ONE_WAY;
    let nmos_rows = |size: &PairSize| (NMOS_BOTTOM + DIFF_ENCLOSE_LICON_ONE_WAY, nmos_top(size) - DIFF_ENCLOSE_LICON_ONE_WAY);
    let pmos_rows = |size: &PairSize| (PMOS_BOTTOM + DIFF_ENCLOSE_LICON_ONE_WAY, pmos_top(size) - DIFF_ENCLOSE_LICON_ONE_WAY);
    // The shared supply column takes the narrower stage of each type
    let shared = PairSize {
        nmos_width: input_stage.nmos_width.min(output_finger.nmos_width),
        pmos_width: input_stage.pmos_width.min(output_finger.pmos_width),
        length: output_finger.length,
    };
    let columns = [(middle_column, input_stage), (inner_supply, &shared), (output_column, output_finger), (outer_supply, output_finger)];
    let mut nmos_cuts = Vec::new();
    let mut pmos_cuts = Vec::new();
    for (left, size) in columns {
        let (bottom, top) = nmos_rows(size);
        nmos_cuts.push(licon_column(left, bottom, top)?);
        let (bottom, top) = pmos_rows(size);
        pmos_cuts.push(licon_column(left, bottom, top)?);
    }
    for cut in nmos_cuts.iter().chain(&pmos_cuts).flatten() {
        row.add(layer::LICON1, *cut)?;
    }

    // Middle net and its strap
    let strap_top = input_wire.bottom - LI_SPACE;
    let strap = Rect::new(middle_column, strap_top - LI_WIDTH, middle_contact.right, strap_top);
    let middle_pad = Rect::new(middle_contact.left, middle_contact.bottom - reach, middle_contact.right, middle_contact.top + reach);
    if strap.bottom > middle_pad.top || strap.top < middle_pad.bottom {
        return Err(CellError::Size(format!("{name}: the middle strap misses the output gates' contact")));
    }
    let middle_wire = Rect::new(middle_column, bottom_of(&nmos_cuts[0]) - reach, middle_column + LICON_SIZE, top_of(&pmos_cuts[0]) + reach);
    for rect in [middle_wire, strap, middle_pad] {
        row.inner(INNER_NET, layer::LI1, rect)?;
    }

    // The supplies enclose their NMOS contacts sideways so that they stop below
    // the strap.
    for (index, left) in [(1, inner_supply), (3, outer_supply)] {
        let ground = Rect::new(left - reach, GROUND_RAIL_BOTTOM, left + LICON_SIZE + reach, top_of(&nmos_cuts[index]));
        if ground.grown(LI_SPACE).intersection(&strap).is_some() {
            return Err(CellError::Size(format!("{name}: the ground column meets the middle strap")));
        }
        row.wire("VGND", layer::LI1, ground)?;
        let power = Rect::new(left, bottom_of(&pmos_cuts[index]) - reach, left + LICON_SIZE, POWER_RAIL_TOP);
        row.wire("VPWR", layer::LI1, power)?;
    }

    // Output pin clear of middle
    let limits = (middle_pad.right + LI_SPACE, outer_supply - reach - LI_SPACE);
    row.output("X", output_column, (&nmos_cuts[2], &pmos_cuts[2]), limits)?;

    row.finish(entry)
}
