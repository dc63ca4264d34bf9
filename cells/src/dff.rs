// ------------------------------------------------------------------------------
// dff.rs   positive-edge D flip-flop, Q = D on the rising CLK edge
// ------------------------------------------------------------------------------

use geometry::layer::{self, Layer};
use geometry::{Cell, Rect};

use crate::catalog::Entry;
use crate::error::CellError;
use crate::rules::*;
use crate::template::*;

// ------------------------------------------------------------------------------
// Sizes
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct FlopSize {
    // Both clock inverters
    pub clock: PairSize,
    // Inverter on D
    pub data: PairSize,
    // Input transmission gates of the two latches
    pub pass: PairSize,
    // Latch inverters
    pub forward: PairSize,
    // Feedback inverters and their transmission gates
    pub feedback: PairSize,
    pub output: PairSize,
}

// A diffusion wider than its neighbour stops one poly.4 space short of the
// neighbour's gate, so the contact column between them keeps this gap on the
// narrow side instead of licon.11.
const TRANSITION_GAP: i64 = DIFF_ENCLOSE_LICON + POLY_TO_DIFF;

// Wiring rules of the met1 tracks
const MET1_HEIGHT: i64 = MCON_SIZE + 2 * MET1_ENCLOSE_MCON;
const MET1_END: i64    = MCON_SIZE / 2 + MET1_ENCLOSE_MCON_ONE_WAY;

const _: () = {
    assert!(MET1_PITCH - MET1_HEIGHT >= MET1_SPACE);
    assert!(MET1_PITCH - MCON_SIZE >= MCON_SPACE);
    assert!(met1_track(1) - MET1_HEIGHT / 2 - GROUND_RAIL_TOP >= MET1_SPACE);
    assert!(DIFF_LICON_TO_GATE + (MV_GATE_LENGTH - LICON_SIZE) / 2 >= LI_SPACE);
    assert!(DIFF_LICON_TO_GATE + (MV_GATE_LENGTH - LICON_SIZE) / 2 >= MCON_SPACE);
    assert!(TRANSITION_GAP >= DIFF_LICON_TO_GATE);
    assert!(PMOS_BOTTOM - (IMPLANT_MIDDLE_SPLIT - POLY_LICON_TO_PSDM) >= POLY_LICON_TO_PDIFF);
};

// ------------------------------------------------------------------------------
// Plan
// ------------------------------------------------------------------------------

// A diffusion node between two gates: the rails' column, or one net whose NMOS
// and PMOS contacts are strapped on li1
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Node {
    Supply,
    Net(&'static str),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Gate {
    Straight(&'static str),
    // A transmission gate's NMOS and PMOS halves, each with its own contact
    Split { nmos: &'static str, pmos: &'static str },
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Anchor {
    // Input on the gate contact, as the inverter's
    Gate(usize),
    // Output on a node's strap, widened to its track
    Output(usize),
}

// One diffusion strip of each type, gates between nodes
struct Strip {
    nodes: Vec<Node>,
    gates: Vec<(Gate, PairSize)>,
    pins: Vec<Anchor>,
}

// Split gate halves that a met1 track serves
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Half {
    Neither,
    Lower,
    Upper,
}

// Clock nets run twice, below the stacked gate contacts for the NMOS halves and
// above them for the PMOS halves, and join at their inverters' straps. Each
// pair of clock tracks has a latch net between them, which keeps their
// coupling down.
const ROUTES: [(&str, usize, Half); 8] = [
    ("clock",       1, Half::Lower),
    ("master",      2, Half::Neither),
    ("slave",       2, Half::Neither),
    ("clock_bar",   3, Half::Lower),
    ("master_bar",  4, Half::Neither),
    ("clock_bar",   5, Half::Upper),
    ("slave_bar",   6, Half::Neither),
    ("clock",       7, Half::Upper),
];

// Clock inverters, then the latches from slave to master, the data inverter
// and the output inverter, which share a supply column. Within each strip the
// NMOS and PMOS run in the same order, so an inverter's gate is one poly column
// and a transmission gate's two halves stand one above the other. D sees only
// the data inverter's gate, so the charge that the master's input gate releases
// as it opens stays inside the cell.
fn strips(size: &FlopSize) -> Vec<Strip> {
    use Gate::*;
    use Node::*;
    vec![
        Strip {
            nodes: vec![Net("clock_bar"), Supply, Net("clock")],
            gates: vec![(Straight("CLK"), size.clock), (Straight("clock_bar"), size.clock)],
            pins: vec![Anchor::Gate(0)],
        },
        Strip {
            nodes: vec![
                Net("slave_bar"),
                Supply,
                Net("slave_back"),
                Net("slave"),
                Net("master_bar"),
                Supply,
                Net("master_back"),
                Net("master"),
                Net("data_bar"),
                Supply,
                Net("Q"),
            ],
            gates: vec![
                (Straight("slave"), size.forward),
                (Straight("slave_bar"), size.feedback),
                (Split { nmos: "clock_bar", pmos: "clock" }, size.feedback),
                (Split { nmos: "clock", pmos: "clock_bar" }, size.pass),
                (Straight("master"), size.forward),
                (Straight("master_bar"), size.feedback),
                (Split { nmos: "clock", pmos: "clock_bar" }, size.feedback),
                (Split { nmos: "clock_bar", pmos: "clock" }, size.pass),
                (Straight("D"), size.data),
                (Straight("slave_bar"), size.output),
            ],
            pins: vec![Anchor::Gate(8), Anchor::Output(10)],
        },
    ]
}

// ------------------------------------------------------------------------------
// Placement along the row
// ------------------------------------------------------------------------------

// Left edges of contact columns and gates
struct Placed {
    contacts: Vec<i64>,
    gates: Vec<i64>,
    right: i64,
}

fn wider(first: &PairSize, second: &PairSize) -> bool {
    first.nmos_width > second.nmos_width || first.pmos_width > second.pmos_width
}

fn place(strip: &Strip, left: i64) -> Placed {
    let mut contacts = vec![left + DIFF_ENCLOSE_LICON];
    let mut gates = Vec::new();
    for (index, (_, size)) in strip.gates.iter().enumerate() {
        let before = index.checked_sub(1).map(|previous| &strip.gates[previous].1);
        let after = strip.gates.get(index + 1).map(|(_, next)| next);
        let gap_before = if before.is_some_and(|other| wider(other, size)) { TRANSITION_GAP } else { DIFF_LICON_TO_GATE };
        let gap_after = if after.is_some_and(|other| wider(other, size)) { TRANSITION_GAP } else { DIFF_LICON_TO_GATE };
        let gate = contacts[index] + LICON_SIZE + gap_before;
        gates.push(gate);
        contacts.push(gate + size.length + gap_after);
    }
    let right = contacts.last().copied().unwrap_or(left) + LICON_SIZE + DIFF_ENCLOSE_LICON;
    Placed { contacts, gates, right }
}

// The vertical track that an input pin on this gate's contact can take
fn gate_pin_track(strip: &Strip, placed: &Placed, index: usize) -> Option<usize> {
    let gate = placed.gates[index];
    let length = strip.gates[index].1.length;
    let low = (placed.contacts[index] + LICON_SIZE + LI_SPACE).max(gate + POLY_ENCLOSE_LICON) + LICON_SIZE / 2;
    let high = (placed.contacts[index + 1] - LI_SPACE).min(gate + length - POLY_ENCLOSE_LICON) - LICON_SIZE / 2;
    (0..=(high / VERTICAL_PITCH).max(0) as usize).find(|column| (low..=high).contains(&vertical_track(*column)))
}

fn aligned(strip: &Strip, placed: &Placed) -> bool {
    strip.pins.iter().all(|pin| match pin {
        Anchor::Gate(index) => gate_pin_track(strip, placed, *index).is_some(),
        Anchor::Output(_) => true,
    })
}

// Each strip takes the least extra room, in grid steps, that puts its input pins
// on vertical tracks.
fn place_all(name: &str, strips: &[Strip]) -> Result<Vec<Placed>, CellError> {
    let mut placed: Vec<Placed> = Vec::new();
    for strip in strips {
        let start = placed.last().map(|previous| previous.right + MVDIFF_SPACE).unwrap_or(DIFF_MARGIN);
        let found = (0..SITE_WIDTH)
            .step_by(GRID as usize)
            .map(|slack| place(strip, start + slack))
            .find(|candidate| aligned(strip, candidate))
            .ok_or_else(|| CellError::Size(format!("{name}: no vertical track for a pin of the strip at x = {start} nm")))?;
        placed.push(found);
    }
    Ok(placed)
}

// ------------------------------------------------------------------------------
// Wiring elements
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Kind {
    Strap,
    Gate,
    Lower,
    Upper,
}

// An li1 column of an inner net, which grows to meet the met1 tracks it taps.
// A split gate's lower pad may only grow down and its upper pad only up.
#[derive(Debug, Clone)]
struct Element {
    net: &'static str,
    kind: Kind,
    li: Rect,
    cuts: Vec<Rect>,
}

impl Element {
    fn serves(&self, net: &str, half: Half) -> bool {
        self.net == net
            && match self.kind {
                Kind::Strap | Kind::Gate => true,
                Kind::Lower => half == Half::Lower,
                Kind::Upper => half == Half::Upper,
            }
    }

    fn centre(&self) -> i64 {
        (self.li.left + self.li.right) / 2
    }
}

fn draw(row: &mut RowCell, entry: &Entry, net: &str, drawn: Layer, rect: Rect) -> Result<(), CellError> {
    if entry.port(net).is_some() {
        row.wire(net, drawn, rect)
    } else {
        row.inner(net, drawn, rect)
    }
}

fn check_sizes(name: &str, strips: &[Strip]) -> Result<(), CellError> {
    for (gate, size) in strips.iter().flat_map(|strip| &strip.gates) {
        check_length(name, size.length)?;
        let band = match gate {
            Gate::Straight(_) => GATE_NMOS_WIDTH,
            Gate::Split { .. } => NMOS_TOP - NMOS_BOTTOM,
        };
        check_width(name, "NMOS", size.nmos_width, band)?;
        check_width(name, "PMOS", size.pmos_width, PMOS_TOP - PMOS_BOTTOM)?;
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// Generator
// ------------------------------------------------------------------------------

pub fn flop(entry: &Entry, size: &FlopSize) -> Result<Cell, CellError> {
    let name = entry.name;
    let strips = strips(size);
    check_sizes(name, &strips)?;
    let placed = place_all(name, &strips)?;
    let width = width_for(placed.last().map(|last| last.right).unwrap_or_default());
    let mut row = RowCell::new(name, width)?;
    let reach = LI_ENCLOSE_LICON_ONE_WAY;
    let mut elements: Vec<Element> = Vec::new();
    let mut output = None;

    for (strip, placed) in strips.iter().zip(&placed) {
        // Diffusion of each device
        for (index, (_, size)) in strip.gates.iter().enumerate() {
            let left = placed.contacts[index] - DIFF_ENCLOSE_LICON;
            let right = placed.contacts[index + 1] + LICON_SIZE + DIFF_ENCLOSE_LICON;
            row.add(layer::DIFF, Rect::new(left, NMOS_BOTTOM, right, NMOS_BOTTOM + size.nmos_width))?;
            row.add(layer::DIFF, Rect::new(left, PMOS_BOTTOM, right, PMOS_BOTTOM + size.pmos_width))?;
        }

        // Nodes, each contacted over the wider of its two devices
        for (index, node) in strip.nodes.iter().enumerate() {
            let x = placed.contacts[index];
            let beside = [index.checked_sub(1), Some(index)];
            let devices: Vec<&PairSize> = beside.iter().flatten().filter_map(|at| strip.gates.get(*at).map(|(_, size)| size)).collect();
            let nmos_width = devices.iter().map(|size| size.nmos_width).max().unwrap_or_default();
            let pmos_width = devices.iter().map(|size| size.pmos_width).max().unwrap_or_default();
            let nmos_cuts = licon_column(x, NMOS_BOTTOM + DIFF_ENCLOSE_LICON_ONE_WAY, NMOS_BOTTOM + nmos_width - DIFF_ENCLOSE_LICON_ONE_WAY)?;
            let pmos_cuts = licon_column(x, PMOS_BOTTOM + DIFF_ENCLOSE_LICON_ONE_WAY, PMOS_BOTTOM + pmos_width - DIFF_ENCLOSE_LICON_ONE_WAY)?;
            for cut in nmos_cuts.iter().chain(&pmos_cuts) {
                row.add(layer::LICON1, *cut)?;
            }
            let strap = Rect::new(x, bottom_of(&nmos_cuts) - reach, x + LICON_SIZE, top_of(&pmos_cuts) + reach);
            let pinned = |anchor: Anchor| strip.pins.contains(&anchor);
            match node {
                Node::Supply => {
                    row.wire("VGND", layer::LI1, Rect::new(x, GROUND_RAIL_BOTTOM, x + LICON_SIZE, top_of(&nmos_cuts) + reach))?;
                    row.wire("VPWR", layer::LI1, Rect::new(x, bottom_of(&pmos_cuts) - reach, x + LICON_SIZE, POWER_RAIL_TOP))?;
                }
                Node::Net(net) if pinned(Anchor::Output(index)) => {
                    let before = index.checked_sub(1).ok_or_else(|| CellError::Geometry(format!("{name}: output {net} has no gate")))?;
                    let gate_pad_right = placed.gates[before] + strip.gates[before].1.length / 2 + LICON_SIZE / 2;
                    output = Some((*net, x, nmos_cuts, pmos_cuts, gate_pad_right + LI_SPACE));
                }
                Node::Net(net) if entry.port(net).is_some() => {
                    return Err(CellError::Geometry(format!("{name}: port {net} has no pin")));
                }
                Node::Net(net) => elements.push(Element { net, kind: Kind::Strap, li: strap, cuts: Vec::new() }),
            }
        }

        // Gates
        for (index, (gate, size)) in strip.gates.iter().enumerate() {
            let left = placed.gates[index];
            let right = left + size.length;
            let centre = left + size.length / 2;
            let nmos_top = NMOS_BOTTOM + size.nmos_width;
            let pmos_top = PMOS_BOTTOM + size.pmos_width;
            let cut_at = |bottom: i64| Rect::new(centre - LICON_SIZE / 2, bottom, centre + LICON_SIZE / 2, bottom + LICON_SIZE);
            match gate {
                Gate::Straight(net) => {
                    row.add(layer::POLY, Rect::new(left, NMOS_BOTTOM - POLY_EXTEND_GATE, right, pmos_top + POLY_EXTEND_GATE))?;
                    let contact = if strip.pins.contains(&Anchor::Gate(index)) {
                        let column = gate_pin_track(strip, placed, index)
                            .ok_or_else(|| CellError::Size(format!("{name}: no vertical track for {net}")))?;
                        row.gate_input(net, column)?.0
                    } else {
                        let contact = cut_at(GATE_CONTACT_BOTTOM);
                        row.add(layer::LICON1, contact)?;
                        let pad = Rect::new(contact.left, met1_track(GATE_TRACK) - LICON_SIZE, contact.right, met1_track(GATE_TRACK) + LICON_SIZE);
                        elements.push(Element { net, kind: Kind::Gate, li: pad, cuts: Vec::new() });
                        contact
                    };
                    row.add(layer::NPC, contact.grown(NPC_ENCLOSE_POLY_LICON))?;
                }
                Gate::Split { nmos, pmos } => {
                    // Stacked as in the tie. licon.9 then holds the NMOS below to 0.455 um,
                    // and finish() measures the upper contact against PSDM.
                    let lower = cut_at(nmos_top + POLY_LICON_TO_DIFF);
                    let upper = cut_at(lower.top + reach + LI_SPACE + reach);
                    row.add(layer::POLY, Rect::new(left, NMOS_BOTTOM - POLY_EXTEND_GATE, right, lower.top + POLY_ENCLOSE_LICON))?;
                    row.add(layer::POLY, Rect::new(left, upper.bottom - POLY_ENCLOSE_LICON, right, pmos_top + POLY_EXTEND_GATE))?;
                    row.add(layer::LICON1, lower)?;
                    row.add(layer::LICON1, upper)?;
                    row.add(layer::NPC, lower.union(&upper).grown(NPC_ENCLOSE_POLY_LICON))?;
                    for (net, kind, cut) in [(nmos, Kind::Lower, lower), (pmos, Kind::Upper, upper)] {
                        if entry.port(net).is_some() {
                            return Err(CellError::Geometry(format!("{name}: port {net} on a split gate")));
                        }
                        let pad = Rect::new(cut.left, cut.bottom - reach, cut.right, cut.top + reach);
                        elements.push(Element { net, kind, li: pad, cuts: Vec::new() });
                    }
                }
            }
        }
    }

    // Tracks
    let mut segments: Vec<(&str, usize, Rect)> = Vec::new();
    for (net, track, half) in ROUTES {
        let y = met1_track(track);
        let cut = |x: i64| Rect::centred(x, y, MCON_SIZE, MCON_SIZE);
        let tapped: Vec<usize> = (0..elements.len()).filter(|at| elements[*at].serves(net, half)).collect();
        if tapped.len() < 2 {
            return Err(CellError::Geometry(format!("{name}: {net} on met1 track {track} has fewer than two taps")));
        }
        for at in &tapped {
            let element = &mut elements[*at];
            element.cuts.push(cut(element.centre()));
        }
        let xs: Vec<i64> = tapped.iter().map(|at| elements[*at].centre()).collect();
        let (first, last) = (xs.iter().min().copied().unwrap_or_default(), xs.iter().max().copied().unwrap_or_default());
        let wire = Rect::new(first - MET1_END, y - MET1_HEIGHT / 2, last + MET1_END, y + MET1_HEIGHT / 2);
        if wire.area() < MET1_AREA {
            return Err(CellError::Size(format!("{name}: {net} on met1 track {track} is under m1.6")));
        }
        if let Some((other, _, _)) =
            segments.iter().find(|(other, at, rect)| *at == track && *other != net && rect.grown(MET1_SPACE).intersection(&wire).is_some())
        {
            return Err(CellError::Geometry(format!("{name}: {net} and {other} meet on met1 track {track}")));
        }
        segments.push((net, track, wire));
    }

    // Every element reached but the one strap of a local net, and each net's
    // tracks joined through a shared element
    for element in &elements {
        let routed = ROUTES.iter().any(|(net, _, _)| *net == element.net);
        let alone = elements.iter().filter(|other| other.net == element.net).count() == 1;
        let local = !routed && alone && element.kind == Kind::Strap;
        if element.cuts.is_empty() && !local {
            return Err(CellError::Geometry(format!("{name}: a {:?} of {} meets no met1 track", element.kind, element.net)));
        }
    }
    for (net, _, _) in ROUTES {
        let tracks: Vec<usize> = ROUTES.iter().filter(|(other, _, _)| *other == net).map(|(_, track, _)| *track).collect();
        let joined = tracks.len() == 1
            || elements.iter().filter(|element| element.net == net).any(|element| {
                tracks.iter().all(|track| element.cuts.iter().any(|cut| cut.centre().y == met1_track(*track)))
            });
        if !joined {
            return Err(CellError::Geometry(format!("{name}: the met1 tracks of {net} are not joined")));
        }
    }

    // Columns grown to their taps
    for element in &elements {
        let mut li = element.li;
        for cut in &element.cuts {
            let beyond = match element.kind {
                Kind::Lower => cut.top > element.li.top,
                Kind::Upper => cut.bottom < element.li.bottom,
                Kind::Strap | Kind::Gate => false,
            };
            if beyond {
                return Err(CellError::Geometry(format!(
                    "{name}: {} taps met1 at y = {} nm across its split gate",
                    element.net,
                    cut.centre().y
                )));
            }
            li = li.union(cut);
            row.add(layer::MCON, *cut)?;
        }
        draw(&mut row, entry, element.net, layer::LI1, li)?;
    }
    for (net, _, wire) in &segments {
        draw(&mut row, entry, net, layer::MET1, *wire)?;
    }

    // Output pin
    if let Some((net, x, nmos_cuts, pmos_cuts, limit)) = output {
        row.output(net, x, (&nmos_cuts, &pmos_cuts), (limit, width - LI_MARGIN))?;
    }

    row.finish(entry)
}
