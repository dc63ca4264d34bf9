// ------------------------------------------------------------------------------
// flop.rs   flip-flop parts, pins and figures
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::catalog::{CellSpec, Flop};
use crate::corner::Corner;
use crate::deck::{self, node, rail_volts, Source};
use crate::error::{fail, Error, Result};
use crate::grid::{tidy, TableIndex, SLEWS_NS, THRESHOLDS};
use crate::logic::State;
use crate::measure::{EdgeTables, PinCapacitance, Table};
use crate::netlist::Netlist;

// ------------------------------------------------------------------------------
// Constraint index
// ------------------------------------------------------------------------------

// Setup, hold and pulse width are searched on five slews of the library
// index for each of D and the clock, so that bilinear interpolation at the
// centre of every grid cell reads no more than 10 ps below a search there
// (characterise/tests/constraint_centres.rs). Both axes need 0.438 and 0.887
// ns. With the clock at 0.2 and 1.65 ns alone, hold read 18 to 29 ps low at
// 0.925 ns, and with D at 0.2 and 0.887 ns alone, setup read 11 ps low at
// 0.54 ns (tt, 14-step searches while the grid was chosen). 0.2 ns stays a
// point on both axes for the Verilog checks.
//
// Both inputs stop at 1.65 ns, which their max_transition states. Past it a
// rising D's setup bends from 305 to 425 ps over the slews to 6 ns at tt, so
// holding 10 ps there takes three more D points, while a clock edge of several
// ns leaves both latches partly open at once. The kit's own flip-flops stop
// both inputs at 1.5 ns, and the flow's repair buffers a slower net.
pub const CLOCK_SLEWS_NS: [f64; 5] = [0.03, 0.2, 0.438, 0.887, 1.65];
pub const DATA_SLEWS_NS: [f64; 5] = [0.03, 0.2, 0.438, 0.887, 1.65];

// Q's load in every search
pub const CONSTRAINT_LOAD: f64 = 0.012e-12;

#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintIndex {
    pub clock: Vec<f64>,
    pub data: Vec<f64>,
}

// Index points match to a millionth
pub fn position(index: &[f64], value: f64) -> Option<usize> {
    index.iter().position(|point| (point - value).abs() <= 1e-6 * point.abs())
}

impl ConstraintIndex {
    pub fn library() -> ConstraintIndex {
        let seconds = |slews: &[f64]| slews.iter().map(|ns| ns * 1e-9).collect();
        ConstraintIndex { clock: seconds(&CLOCK_SLEWS_NS), data: seconds(&DATA_SLEWS_NS) }
    }

    // Each point is a slew of the library index, so that the searches see the
    // same edges as the tables.
    pub fn check(&self, library: &TableIndex) -> Result<()> {
        for (name, index) in [("clock", &self.clock), ("data", &self.data)] {
            TableIndex { slews: index.clone(), loads: vec![CONSTRAINT_LOAD] }
                .check()
                .map_err(|error| Error::new(format!("the {name} constraint index: {error}")))?;
            for slew in index {
                library.slew_index(*slew).map_err(|error| Error::new(format!("the {name} constraint index: {error}")))?;
            }
        }
        Ok(())
    }
}

// ------------------------------------------------------------------------------
// Parts
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    // Falling first, as the delay tables
    pub fn slot(self) -> usize {
        match self {
            Edge::Fall => 0,
            Edge::Rise => 1,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Check {
    Setup,
    Hold,
}

impl Check {
    pub fn word(self) -> &'static str {
        match self {
            Check::Setup => "setup",
            Check::Hold => "hold",
        }
    }
}

// One deck each, so that the decks of a corner share the workers
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Part {
    ClockToQ,
    // Edge of D
    Constraint(Check, Edge),
    PulseWidth,
}

impl Part {
    pub const ALL: [Part; 6] = [
        Part::ClockToQ,
        Part::Constraint(Check::Setup, Edge::Rise),
        Part::Constraint(Check::Setup, Edge::Fall),
        Part::Constraint(Check::Hold, Edge::Rise),
        Part::Constraint(Check::Hold, Edge::Fall),
        Part::PulseWidth,
    ];

    pub fn name(self) -> String {
        match self {
            Part::ClockToQ => "clock-to-q".to_string(),
            Part::Constraint(check, edge) => format!("{}-{}", check.word(), edge.word()),
            Part::PulseWidth => "pulse-width".to_string(),
        }
    }
}

// ------------------------------------------------------------------------------
// Pins
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pins {
    pub clock: String,
    pub data: String,
    pub output: String,
    pub flop: Flop,
}

pub fn pins(spec: &CellSpec) -> Result<Pins> {
    let Some(flop) = spec.flop else {
        return fail(format!("{} has no storage and is no flip-flop", spec.name));
    };
    let mut inputs: Vec<&str> = spec.inputs.to_vec();
    inputs.sort_unstable();
    let mut wanted = vec![flop.clocked_on, flop.next_state];
    wanted.sort_unstable();
    if inputs != wanted {
        return fail(format!(
            "{}: the characteriser takes a flip-flop with the inputs {} and {} alone, not {}",
            spec.name,
            flop.clocked_on,
            flop.next_state,
            spec.inputs.join(", ")
        ));
    }
    let output = match spec.outputs {
        [output] if output.function == flop.state => output.name,
        _ => {
            return fail(format!(
                "{}: the characteriser takes a flip-flop with one output whose function is {}",
                spec.name, flop.state
            ))
        }
    };
    Ok(Pins { clock: flop.clocked_on.to_string(), data: flop.next_state.to_string(), output: output.to_string(), flop })
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

// Clock-to-Q deck, on the library grid
#[derive(Debug, Clone, PartialEq)]
pub struct ClockToQ {
    // By Q edge, falling first; energies less the clock's rise
    pub edges: [EdgeTables; 2],
    // By clock edge, falling first, then by slew
    pub clock_energy: [Vec<f64>; 2],
    // By D edge with the clock low, falling first, then by slew
    pub data_energy: [Vec<f64>; 2],
    pub capacitance: BTreeMap<String, PinCapacitance>,
    pub leakage: Vec<(State, f64)>,
}

// A corner makes six pieces, so the clock-to-Q variant's size costs nothing
// and it is not boxed.
#[allow(clippy::large_enum_variant)]
#[derive(Debug, Clone, PartialEq)]
pub enum Piece {
    ClockToQ(ClockToQ),
    // [clock slew][data slew], seconds of setup or of hold
    Constraint(Check, Edge, Table),
    // Least high and least low pulse by clock slew
    PulseWidth { high: Vec<f64>, low: Vec<f64> },
}

#[derive(Debug, Clone, PartialEq)]
pub struct FlopFigures {
    pub pins: Pins,
    pub index: ConstraintIndex,
    pub clock_to_q: [EdgeTables; 2],
    pub clock_energy: [Vec<f64>; 2],
    pub data_energy: [Vec<f64>; 2],
    // By D edge, falling first
    pub setup: [Table; 2],
    pub hold: [Table; 2],
    pub high: Vec<f64>,
    pub low: Vec<f64>,
}

fn full(name: &str, table: &Table, rows: usize, columns: usize) -> Result<()> {
    if table.len() != rows || table.iter().any(|row| row.len() != columns) {
        return fail(format!("{name} is not {rows} by {columns}"));
    }
    if table.iter().flatten().any(|value| !value.is_finite()) {
        return fail(format!("{name} has a hole"));
    }
    Ok(())
}

// One piece of each part, complete
pub fn assemble(spec: &CellSpec, corner: &str, index: &ConstraintIndex, table_index: &TableIndex, pieces: Vec<Piece>) -> Result<crate::measure::CellFigures> {
    let place = format!("{} at {corner}", spec.name);
    let pins = pins(spec)?;
    let mut clock_to_q = None;
    let mut setup: [Option<Table>; 2] = [None, None];
    let mut hold: [Option<Table>; 2] = [None, None];
    let mut pulse = None;
    for piece in pieces {
        let slot = match &piece {
            Piece::ClockToQ(_) => clock_to_q.is_some(),
            Piece::Constraint(Check::Setup, edge, _) => setup[edge.slot()].is_some(),
            Piece::Constraint(Check::Hold, edge, _) => hold[edge.slot()].is_some(),
            Piece::PulseWidth { .. } => pulse.is_some(),
        };
        if slot {
            return fail(format!("{place}: a part of the flip-flop came back twice"));
        }
        match piece {
            Piece::ClockToQ(figures) => clock_to_q = Some(figures),
            Piece::Constraint(Check::Setup, edge, table) => setup[edge.slot()] = Some(table),
            Piece::Constraint(Check::Hold, edge, table) => hold[edge.slot()] = Some(table),
            Piece::PulseWidth { high, low } => pulse = Some((high, low)),
        }
    }
    let missing = |what: &str| Error::new(format!("{place}: the flip-flop's {what} is missing"));
    let clock_to_q = clock_to_q.ok_or_else(|| missing("clock-to-Q part"))?;
    let [setup_fall, setup_rise] = setup;
    let [hold_fall, hold_rise] = hold;
    let setup = [setup_fall.ok_or_else(|| missing("falling setup"))?, setup_rise.ok_or_else(|| missing("rising setup"))?];
    let hold = [hold_fall.ok_or_else(|| missing("falling hold"))?, hold_rise.ok_or_else(|| missing("rising hold"))?];
    let (high, low) = pulse.ok_or_else(|| missing("pulse width"))?;

    // Sizes and holes
    let (rows, columns) = (index.clock.len(), index.data.len());
    for (check, tables) in [("setup", &setup), ("hold", &hold)] {
        for (edge, table) in [Edge::Fall, Edge::Rise].iter().zip(tables) {
            full(&format!("{place}: the {} {check} table", edge.word()), table, rows, columns)?;
        }
    }
    for (name, widths) in [("high", &high), ("low", &low)] {
        full(&format!("{place}: the least {name} pulse"), &vec![widths.clone()], 1, rows)?;
        if widths.iter().any(|width| *width <= 0.0) {
            return fail(format!("{place}: a least {name} pulse is not above zero"));
        }
    }
    for (edge, tables) in clock_to_q.edges.iter().enumerate() {
        let way = if edge == 1 { "rise" } else { "fall" };
        for (kind, table) in [("delay", &tables.delay), ("slew", &tables.slew), ("energy", &tables.energy)] {
            full(&format!("{place}: the clock-to-Q {way} {kind} table"), table, table_index.slews.len(), table_index.loads.len())?;
        }
    }
    for (pin, table) in [("clock", &clock_to_q.clock_energy), ("D", &clock_to_q.data_energy)] {
        for (way, energies) in ["fall", "rise"].iter().zip(table) {
            full(&format!("{place}: the {pin} {way} energy"), &vec![energies.clone()], 1, table_index.slews.len())?;
        }
    }

    // Setup plus hold is the width of the window in which D must not move.
    for edge in [Edge::Fall, Edge::Rise] {
        for (row, (setups, holds)) in setup[edge.slot()].iter().zip(&hold[edge.slot()]).enumerate() {
            for (column, (setup, hold)) in setups.iter().zip(holds).enumerate() {
                if setup + hold <= 0.0 {
                    return fail(format!(
                        "{place}: the {} setup of {:.2} ps and hold of {:.2} ps leave no window at clock slew {} ns, data slew {} ns",
                        edge.word(),
                        setup * 1e12,
                        hold * 1e12,
                        tidy(index.clock[row] * 1e9),
                        tidy(index.data[column] * 1e9)
                    ));
                }
            }
        }
    }

    let flop = FlopFigures {
        pins,
        index: index.clone(),
        clock_to_q: clock_to_q.edges,
        clock_energy: clock_to_q.clock_energy,
        data_energy: clock_to_q.data_energy,
        setup,
        hold,
        high,
        low,
    };
    Ok(crate::measure::CellFigures {
        cell: spec.name.to_string(),
        corner: corner.to_string(),
        arcs: Vec::new(),
        capacitance: clock_to_q.capacitance,
        leakage: clock_to_q.leakage,
        flop: Some(flop),
    })
}

// Greatest of the pieces by clock slew
pub fn worst(widths: &[Vec<f64>]) -> Result<Vec<f64>> {
    let Some(first) = widths.first() else { return fail("no pulse width to take the worst of") };
    if widths.iter().any(|row| row.len() != first.len()) {
        return fail("pulse widths of unequal length");
    }
    Ok((0..first.len()).map(|at| widths.iter().map(|row| row[at]).fold(f64::NEG_INFINITY, f64::max)).collect())
}

// ------------------------------------------------------------------------------
// Deck settings shared by the parts
// ------------------------------------------------------------------------------

// Init pulses and far edges use the library's sharpest edge.
pub fn fast_ramp() -> f64 {
    THRESHOLDS.ramp(SLEWS_NS[0] * 1e-9)
}

// Windows open this far ahead of their edge
pub const GUARD: f64 = 0.05e-9;

// Pause after the init pulse
pub const GAP: f64 = 0.1e-9;

pub struct Header {
    pub text: String,
    pub supplies: Vec<Source>,
    pub high: f64,
}

// Title, models, circuit and sources. Q drives its load through a zero-volt
// source when its charge is measured.
pub fn header(spec: &CellSpec, corner: &Corner, netlist: &Netlist, models: &Path, title: &str, metered: bool, load: f64) -> Result<Header> {
    let pins = pins(spec)?;
    netlist.check(spec)?;
    let path_text = |path: &Path| path.display().to_string();
    if path_text(models).contains('"') || path_text(&netlist.path).contains('"') {
        return fail("a path of the deck holds a quote");
    }
    let supplies: Vec<Source> = netlist
        .ports
        .iter()
        .filter_map(|port| spec.power_pin(port).map(|pin| Source { port: port.clone(), volts: rail_volts(pin.rail, corner), is_input: false }))
        .collect();
    let high = corner.vdd;
    let mut text = String::new();
    writeln!(text, "* {} at {}: {title}", spec.name, corner.name).unwrap();
    writeln!(text, ".lib \"{}\" {}", path_text(models), corner.process).unwrap();
    writeln!(text, ".temp {}", corner.temp).unwrap();
    writeln!(text, ".param vdd={}", corner.vdd).unwrap();
    for (name, value) in &corner.params {
        writeln!(text, ".param {name}={value}").unwrap();
    }
    writeln!(text, ".option seed=1 noinit {}", deck::TRANSIENT_OPTIONS).unwrap();
    writeln!(text, ".include \"{}\"", path_text(&netlist.path)).unwrap();
    let nodes: Vec<String> = netlist.ports.iter().map(|port| node(port)).collect();
    writeln!(text, "xdut {} {}", nodes.join(" "), netlist.name).unwrap();
    for source in &supplies {
        writeln!(text, "v{} {} 0 {}", node(&source.port), node(&source.port), source.volts).unwrap();
    }
    for input in [&pins.clock, &pins.data] {
        writeln!(text, "v{} {} 0 pwl(0 0 1 0)", node(input), node(input)).unwrap();
    }
    let output = node(&pins.output);
    if metered {
        writeln!(text, "vload_{output} {output} load_{output} 0").unwrap();
        writeln!(text, "cload_{output} load_{output} 0 {load:e}").unwrap();
    } else {
        writeln!(text, "cload_{output} {output} 0 {load:e}").unwrap();
    }
    Ok(Header { text, supplies, high })
}

pub fn pwl(points: &[(f64, f64)]) -> String {
    points.iter().map(|(time, volts)| format!("{time:.6e} {volts:.6}")).collect::<Vec<_>>().join(" ")
}

// ------------------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------------------

pub struct Ran {
    pub piece: Piece,
    pub seconds: f64,
    pub transients: usize,
}

#[allow(clippy::too_many_arguments)]
pub fn run_part(
    spec: &CellSpec,
    corner: &Corner,
    netlist: &Netlist,
    part: Part,
    table_index: &TableIndex,
    index: &ConstraintIndex,
    models: &Path,
    folder: &Path,
) -> Result<Ran> {
    index.check(&TableIndex::library())?;
    let stem = format!("{}.{}.{}", spec.name, corner.name, part.name());
    match part {
        Part::ClockToQ => {
            let plan = crate::clocked::plan(spec, corner, netlist, table_index, models)?;
            let run = crate::ngspice::run(folder, &stem, &plan.deck)?;
            let piece = run.read(|text| crate::clocked::read(&plan, text))?;
            Ok(Ran { piece: Piece::ClockToQ(piece), seconds: run.seconds, transients: run.transients })
        }
        Part::Constraint(..) | Part::PulseWidth => {
            let plan = crate::constraint::plan(spec, corner, netlist, part, index, models, crate::search::MOST_STEPS)?;
            let run = crate::ngspice::run(folder, &stem, &plan.deck)?;
            let piece = run.read(|text| crate::constraint::read(&plan, text))?;
            Ok(Ran { piece, seconds: run.seconds, transients: run.transients })
        }
    }
}

// Flip-flop for the unit tests, until the catalogue holds one
#[cfg(test)]
pub mod tests_support {
    use super::*;
    use crate::catalog::{Output, ROW_POWER};

    pub static DFF: CellSpec = CellSpec {
        name:       "asterpad__dff_1",
        inputs:     &["CLK", "D"],
        outputs:    &[Output { name: "Q", function: "IQ" }],
        power:      ROW_POWER,
        drive_ohms: 10e3,
        flop:       Some(Flop { state: "IQ", inverse: "IQN", clocked_on: "CLK", next_state: "D" }),
    };

    pub fn dff() -> &'static CellSpec {
        &DFF
    }

    pub fn corner() -> Corner {
        Corner { name: "tt".into(), process: "tt".into(), temp: 25.0, vdd: 3.3, params: BTreeMap::new() }
    }

    pub fn edge_tables(table_index: &TableIndex, value: f64) -> EdgeTables {
        let table = vec![vec![value; table_index.loads.len()]; table_index.slews.len()];
        EdgeTables { delay: table.clone(), slew: table.clone(), energy: table }
    }

    // Pieces of every part with plausible figures
    pub fn pieces(table_index: &TableIndex, index: &ConstraintIndex) -> Vec<Piece> {
        let constraint = |value: f64| vec![vec![value; index.data.len()]; index.clock.len()];
        let mut capacitance = BTreeMap::new();
        capacitance.insert("CLK".to_string(), PinCapacitance { rise: 3e-15, fall: 3e-15 });
        capacitance.insert("D".to_string(), PinCapacitance { rise: 2e-15, fall: 2e-15 });
        let state: State = [("CLK".to_string(), false), ("D".to_string(), false), ("Q".to_string(), false)].into_iter().collect();
        vec![
            Piece::ClockToQ(ClockToQ {
                edges: [edge_tables(table_index, 0.5e-9), edge_tables(table_index, 0.6e-9)],
                clock_energy: [vec![1e-14; table_index.slews.len()], vec![2e-14; table_index.slews.len()]],
                data_energy: [vec![1.4e-13; table_index.slews.len()], vec![0.8e-13; table_index.slews.len()]],
                capacitance,
                leakage: vec![(state, 1e-11)],
            }),
            Piece::Constraint(Check::Setup, Edge::Rise, constraint(-40e-12)),
            Piece::Constraint(Check::Setup, Edge::Fall, constraint(-30e-12)),
            Piece::Constraint(Check::Hold, Edge::Rise, constraint(130e-12)),
            Piece::Constraint(Check::Hold, Edge::Fall, constraint(120e-12)),
            Piece::PulseWidth { high: vec![300e-12; index.clock.len()], low: vec![250e-12; index.clock.len()] },
        ]
    }

    pub fn netlist() -> Netlist {
        Netlist {
            path: std::path::PathBuf::from("dff.spice"),
            name: "asterpad__dff_1".into(),
            ports: ["CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"].iter().map(|port| port.to_string()).collect(),
            devices: 22,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::tests_support::{pieces, DFF};
    use super::*;
    use crate::catalog::Output;

    #[test]
    fn pins_follow_the_storage() {
        let found = pins(&DFF).unwrap();
        assert_eq!((found.clock.as_str(), found.data.as_str(), found.output.as_str()), ("CLK", "D", "Q"));
        let inverter = crate::catalog::find("asterpad__inv_1").unwrap();
        assert!(pins(inverter).is_err());
        let mut other = DFF;
        other.outputs = &[Output { name: "QN", function: "IQN" }];
        assert!(pins(&other).is_err());
        let mut extra = DFF;
        extra.inputs = &["CLK", "D", "SCE"];
        assert!(pins(&extra).is_err());
    }

    #[test]
    fn constraint_index_is_on_the_library_slews() {
        let library = TableIndex::library();
        ConstraintIndex::library().check(&library).unwrap();
        let index = ConstraintIndex::library();
        assert!(position(&index.clock, crate::verilog::SPECIFY_SLEW).is_some());
        assert!(position(&index.data, crate::verilog::SPECIFY_SLEW).is_some());
        assert!(position(&index.data, 0.2001e-9).is_none());
        let off = ConstraintIndex { clock: vec![0.03e-9, 0.21e-9], data: vec![0.2e-9] };
        assert!(off.check(&library).is_err());
        let falling = ConstraintIndex { clock: vec![0.2e-9, 0.03e-9], data: vec![0.2e-9] };
        assert!(falling.check(&library).is_err());
        let empty = ConstraintIndex { clock: vec![], data: vec![0.2e-9] };
        assert!(empty.check(&library).is_err());
    }

    #[test]
    fn six_parts_with_their_own_names() {
        let mut names: Vec<String> = Part::ALL.iter().map(|part| part.name()).collect();
        assert_eq!(names[1], "setup-rise");
        names.sort();
        names.dedup();
        assert_eq!(names.len(), 6);
    }

    #[test]
    fn worst_pulse_in_both_orders() {
        assert_eq!(worst(&[vec![1.0, 4.0], vec![2.0, 3.0]]).unwrap(), vec![2.0, 4.0]);
        assert_eq!(worst(&[vec![2.0, 3.0], vec![1.0, 4.0]]).unwrap(), vec![2.0, 4.0]);
        assert!(worst(&[]).is_err());
        assert!(worst(&[vec![1.0], vec![1.0, 2.0]]).is_err());
    }

    // ------------------------------------------------------------------------------
    // Assembly
    // ------------------------------------------------------------------------------

    #[test]
    fn complete_pieces_make_the_flop_figures() {
        let (table_index, index) = (TableIndex::library(), ConstraintIndex::library());
        let figures = assemble(&DFF, "tt", &index, &table_index, pieces(&table_index, &index)).unwrap();
        let flop = figures.flop.unwrap();
        assert_eq!(flop.setup[Edge::Rise.slot()][0][0], -40e-12);
        assert_eq!(flop.hold[Edge::Fall.slot()][2][2], 120e-12);
        assert!(figures.arcs.is_empty() && figures.capacitance.contains_key("CLK"));
    }

    #[test]
    fn missing_doubled_or_holed_pieces_are_refused() {
        let (table_index, index) = (TableIndex::library(), ConstraintIndex::library());
        let mut fewer = pieces(&table_index, &index);
        fewer.remove(3);
        assert!(assemble(&DFF, "tt", &index, &table_index, fewer).unwrap_err().0.contains("rising hold"));
        let mut twice = pieces(&table_index, &index);
        twice.push(twice[1].clone());
        assert!(assemble(&DFF, "tt", &index, &table_index, twice).unwrap_err().0.contains("twice"));
        let mut holed = pieces(&table_index, &index);
        if let Piece::Constraint(_, _, table) = &mut holed[2] {
            table[1][2] = f64::NAN;
        }
        assert!(assemble(&DFF, "tt", &index, &table_index, holed).unwrap_err().0.contains("hole"));
        let mut short = pieces(&table_index, &index);
        if let Piece::PulseWidth { low, .. } = &mut short[5] {
            low.pop();
        }
        assert!(assemble(&DFF, "tt", &index, &table_index, short).is_err());
    }

    #[test]
    fn data_energy_with_a_hole_or_a_short_row_is_refused() {
        let (table_index, index) = (TableIndex::library(), ConstraintIndex::library());
        let mut holed = pieces(&table_index, &index);
        if let Piece::ClockToQ(figures) = &mut holed[0] {
            figures.data_energy[1][4] = f64::NAN;
        }
        assert!(assemble(&DFF, "tt", &index, &table_index, holed).unwrap_err().0.contains("the D rise energy has a hole"));
        let mut short = pieces(&table_index, &index);
        if let Piece::ClockToQ(figures) = &mut short[0] {
            figures.data_energy[0].pop();
        }
        assert!(assemble(&DFF, "tt", &index, &table_index, short).unwrap_err().0.contains("the D fall energy is not 1 by 10"));
    }

    #[test]
    fn setup_and_hold_must_leave_a_window() {
        let (table_index, index) = (TableIndex::library(), ConstraintIndex::library());
        for (hold, ok) in [(40.001e-12, true), (39.999e-12, false)] {
            let mut found = pieces(&table_index, &index);
            if let Piece::Constraint(_, _, table) = &mut found[3] {
                table[2][1] = hold;
            }
            assert_eq!(assemble(&DFF, "tt", &index, &table_index, found).is_ok(), ok, "{hold}");
        }
    }
}
