// ------------------------------------------------------------------------------
// measure.rs   figures from ngspice's values, checked and tabled
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::deck::{self, node, Plan, Transient, SETTLED};
use crate::error::{fail, Error, Result};
use crate::grid::tidy;
use crate::logic::{Sense, State};

// Below this a leakage is taken as zero, so that rounding in a cell with no
// device reads as no leakage rather than a negative one.
pub const LEAKAGE_FLOOR: f64 = 1e-21;

// By input edge, rising first
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub delay: [f64; 2],
    pub slew: [f64; 2],
    pub energy: [f64; 2],
    pub capacitance: [f64; 2],
}

#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub points: Vec<Point>,
    pub leakage: Vec<f64>,
}

fn value(values: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    values.get(name).copied().ok_or_else(|| Error::new(format!("no value of {name}")))
}

// ------------------------------------------------------------------------------
// One transient
// ------------------------------------------------------------------------------

pub fn point(plan: &Plan, run: &Transient, values: &BTreeMap<String, f64>) -> Result<Point> {
    let high = plan.supplies.iter().map(|source| source.volts).fold(0.0, f64::max);
    let mut found = Point { delay: [0.0; 2], slew: [0.0; 2], energy: [0.0; 2], capacitance: [0.0; 2] };
    for (edge, window) in run.windows.iter().enumerate() {
        let get = |what: &str| value(values, &deck::measure(&run.prefix, what, edge));
        let place = |what: &str| format!("{} of the {} output at {}", what, if window.output_rises { "rising" } else { "falling" }, run.label);
        let length = window.end - window.start;

        // Delay, slew and settling
        let delay = get("d")?;
        if !(delay > -run.ramp / 2.0 && delay < length) {
            return fail(format!("{} is {:.4} ns, outside -{:.4} to {:.4} ns", place("delay"), delay * 1e9, run.ramp / 2e9, length * 1e9));
        }
        let slew = get("s")?;
        if !(slew > 0.0 && slew < length) {
            return fail(format!("{} is {:.4} ns, outside 0 to {:.4} ns", place("slew"), slew * 1e9, length * 1e9));
        }
        let target = if window.output_rises { high } else { 0.0 };
        let last = get("v")?;
        if (last - target).abs() > SETTLED * high {
            return fail(format!("{} is {last:.4} V at the window's end, not within {}% of {target} V", place("level"), SETTLED * 100.0));
        }

        // Charges, less the standing current
        let standing = |charge: f64, current: f64| charge - current * length;
        let input = -standing(get("qi")?, get("ii")?);
        let swing = if window.input_rises { input } else { -input };
        if swing.is_nan() || swing <= 0.0 {
            return fail(format!("the input draws {:.4} fC on its edge, not a positive charge, at {}", swing * 1e15, run.label));
        }
        let mut supplied = 0.0;
        for source in plan.supplies.iter().filter(|source| source.volts != 0.0) {
            let supply = node(&source.port);
            supplied += source.volts * -standing(get(&format!("q{supply}"))?, get(&format!("i{supply}"))?);
        }
        let load = get("ql")?;
        let internal = if window.output_rises { supplied - high * load } else { supplied };
        found.delay[edge] = delay;
        found.slew[edge] = slew;
        found.energy[edge] = internal;
        found.capacitance[edge] = swing / high;
    }
    let cycle = found.energy[0] + found.energy[1];
    if cycle.is_nan() || cycle <= 0.0 {
        return fail(format!("the supplies give {:.4} fJ beyond the load over a rise and a fall, not a positive energy, at {}", cycle * 1e15, run.label));
    }
    Ok(found)
}

pub fn leakage(plan: &Plan, index: usize, values: &BTreeMap<String, f64>) -> Result<f64> {
    let state = &plan.statics[index];
    let high = plan.supplies.iter().map(|source| source.volts).fold(0.0, f64::max);
    let mut watts = 0.0;
    for source in &plan.supplies {
        watts += -source.volts * value(values, &deck::leakage_name(&state.prefix, &source.port))?;
    }
    for (pin, level) in &state.state {
        let volts = if *level { high } else { 0.0 };
        watts += -volts * value(values, &deck::leakage_name(&state.prefix, pin))?;
    }
    if watts < -LEAKAGE_FLOOR {
        return fail(format!("{} is {:.4e} W, below zero", state.label, watts));
    }
    Ok(watts.max(0.0))
}

pub fn read(plan: &Plan, values: &BTreeMap<String, f64>) -> Result<Measured> {
    let points = plan.transients.iter().map(|run| point(plan, run, values)).collect::<Result<Vec<_>>>()?;
    let leakage = (0..plan.statics.len()).map(|index| leakage(plan, index, values)).collect::<Result<Vec<_>>>()?;
    Ok(Measured { points, leakage })
}

// ------------------------------------------------------------------------------
// Tables
// ------------------------------------------------------------------------------

// [slew][load], seconds or joules
pub type Table = Vec<Vec<f64>>;

#[derive(Debug, Clone, PartialEq)]
pub struct EdgeTables {
    pub delay: Table,
    pub slew: Table,
    pub energy: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ArcTables {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    // By output edge, falling first
    pub edges: [EdgeTables; 2],
}

impl ArcTables {
    pub fn rise(&self) -> &EdgeTables {
        &self.edges[1]
    }

    pub fn fall(&self) -> &EdgeTables {
        &self.edges[0]
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinCapacitance {
    pub rise: f64,
    pub fall: f64,
}

impl PinCapacitance {
    pub fn greatest(&self) -> f64 {
        self.rise.max(self.fall)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellFigures {
    pub cell: String,
    pub corner: String,
    pub arcs: Vec<ArcTables>,
    pub capacitance: BTreeMap<String, PinCapacitance>,
    pub leakage: Vec<(State, f64)>,
    pub flop: Option<crate::flop::FlopFigures>,
}

impl CellFigures {
    pub fn empty(cell: &str, corner: &str) -> CellFigures {
        CellFigures { cell: cell.to_string(), corner: corner.to_string(), arcs: Vec::new(), capacitance: BTreeMap::new(), leakage: Vec::new(), flop: None }
    }

    pub fn mean_leakage(&self) -> f64 {
        self.leakage.iter().map(|(_, watts)| watts).sum::<f64>() / self.leakage.len().max(1) as f64
    }
}

// Slowest index, first of equals
pub fn slowest(delays: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, delay) in delays.iter().enumerate() {
        if best.is_none_or(|at| *delay > delays[at]) {
            best = Some(index);
        }
    }
    best
}

pub fn greatest(values: &[f64]) -> Option<f64> {
    values.iter().copied().fold(None, |best, value| Some(best.map_or(value, |best: f64| best.max(value))))
}

pub fn assemble(plan: &Plan, measured: &Measured) -> Result<CellFigures> {
    let table_index = &plan.table_index;
    let mut arcs = Vec::new();
    let mut capacitance: BTreeMap<String, PinCapacitance> = BTreeMap::new();
    for (index, arc) in plan.arcs.iter().enumerate() {
        let empty = || vec![vec![f64::NAN; table_index.loads.len()]; table_index.slews.len()];
        let mut edges = [0, 1].map(|_| EdgeTables { delay: empty(), slew: empty(), energy: empty() });
        for slew in 0..table_index.slews.len() {
            for load in 0..table_index.loads.len() {
                let runs: Vec<(&Transient, &Point)> = plan
                    .transients
                    .iter()
                    .zip(&measured.points)
                    .filter(|(run, _)| run.arc == index && run.slew == slew && run.load == load)
                    .collect();
                if runs.len() != arc.sides.len() {
                    return fail(format!(
                        "{} to {} has {} of {} side states at slew {} ns, load {} pF",
                        arc.input,
                        arc.output,
                        runs.len(),
                        arc.sides.len(),
                        tidy(table_index.slews[slew] * 1e9),
                        tidy(table_index.loads[load] * 1e12)
                    ));
                }
                for (edge, window) in runs[0].0.windows.iter().enumerate() {
                    let output = usize::from(window.output_rises);
                    let delays: Vec<f64> = runs.iter().map(|(_, point)| point.delay[edge]).collect();
                    let chosen = slowest(&delays).expect("one side state at least");
                    let slews: Vec<f64> = runs.iter().map(|(_, point)| point.slew[edge]).collect();
                    let energies: Vec<f64> = runs.iter().map(|(_, point)| point.energy[edge]).collect();
                    edges[output].delay[slew][load] = delays[chosen];
                    edges[output].slew[slew][load] = greatest(&slews).expect("one side state at least");
                    edges[output].energy[slew][load] = greatest(&energies).expect("one side state at least");
                }
            }
        }
        let pin = capacitance.entry(arc.input.clone()).or_insert(PinCapacitance { rise: 0.0, fall: 0.0 });
        for (run, point) in plan.transients.iter().zip(&measured.points).filter(|(run, _)| run.arc == index && run.slew == 0 && run.load == 0) {
            for (edge, window) in run.windows.iter().enumerate() {
                if window.input_rises {
                    pin.rise = pin.rise.max(point.capacitance[edge]);
                } else {
                    pin.fall = pin.fall.max(point.capacitance[edge]);
                }
            }
        }
        arcs.push(ArcTables { input: arc.input.clone(), output: arc.output.clone(), sense: arc.sense, edges });
    }
    let ceiling = crate::grid::TableIndex::library().largest_slew();
    for arc in &arcs {
        check_tables(arc, table_index, ceiling)?;
    }
    let leakage = plan.statics.iter().zip(&measured.leakage).map(|(state, watts)| (state.state.clone(), *watts)).collect();
    Ok(CellFigures { cell: plan.cell.clone(), corner: plan.corner.name.clone(), arcs, capacitance, leakage, flop: None })
}

// No hole, and no output slew beyond the library's largest input slew, so that
// a cell driven by another never reads its tables past their end. The ceiling
// is the library's even where a deck runs other points (the kit comparison).
pub fn check_tables(arc: &ArcTables, table_index: &crate::grid::TableIndex, ceiling: f64) -> Result<()> {
    for (edge, tables) in arc.edges.iter().enumerate() {
        let way = if edge == 1 { "rise" } else { "fall" };
        for (kind, table) in [("delay", &tables.delay), ("slew", &tables.slew), ("energy", &tables.energy)] {
            if table.len() != table_index.slews.len() || table.iter().any(|row| row.len() != table_index.loads.len()) {
                return fail(format!("{} to {} {way} {kind} table is not {} by {}", arc.input, arc.output, table_index.slews.len(), table_index.loads.len()));
            }
            for (slew, row) in table.iter().enumerate() {
                for (load, figure) in row.iter().enumerate() {
                    if !figure.is_finite() {
                        return fail(format!(
                            "{} to {} {way} {kind} has no value at slew {} ns, load {} pF",
                            arc.input,
                            arc.output,
                            tidy(table_index.slews[slew] * 1e9),
                            tidy(table_index.loads[load] * 1e12)
                        ));
                    }
                }
            }
        }
        for (slew, row) in tables.slew.iter().enumerate() {
            for (load, figure) in row.iter().enumerate() {
                if *figure > ceiling {
                    return fail(format!(
                        "{} to {} {way} slew is {:.4} ns at slew {} ns, load {} pF, beyond the library's largest slew of {} ns",
                        arc.input,
                        arc.output,
                        figure * 1e9,
                        tidy(table_index.slews[slew] * 1e9),
                        tidy(table_index.loads[load] * 1e12),
                        tidy(ceiling * 1e9)
                    ));
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::catalog::{CellSpec, Output, ROW_POWER};
    use crate::corner::Corner;
    use crate::grid::TableIndex;
    use crate::netlist::Netlist;
    use std::path::{Path, PathBuf};

    static AND_OUTPUTS: [Output; 1] = [Output { name: "Y", function: "A & B" }];
    static AND2: CellSpec = CellSpec { name: "and2", inputs: &["A", "B"], outputs: &AND_OUTPUTS, power: ROW_POWER, drive_ohms: 10e3, flop: None };

    fn corner() -> Corner {
        Corner { name: "tt".into(), process: "tt".into(), temp: 25.0, vdd: 3.3, params: BTreeMap::new() }
    }

    fn table_index() -> TableIndex {
        TableIndex { slews: vec![0.1e-9, 1e-9], loads: vec![1e-15, 10e-15] }
    }

    fn make_plan(spec: &CellSpec, ports: &[&str]) -> Plan {
        let netlist = Netlist {
            path: PathBuf::from("cell.spice"),
            name: spec.name.into(),
            ports: ports.iter().map(|port| port.to_string()).collect(),
            devices: 4,
        };
        deck::plan(spec, &corner(), &netlist, &table_index(), Path::new("models.lib")).unwrap()
    }

    fn inverter() -> Plan {
        make_plan(crate::catalog::find("asterpad__inv_1").unwrap(), &["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    }

    // Plausible measure values
    fn values(plan: &Plan) -> BTreeMap<String, f64> {
        let mut found = BTreeMap::new();
        for run in &plan.transients {
            for (edge, window) in run.windows.iter().enumerate() {
                let mut put = |what: &str, value: f64| {
                    found.insert(deck::measure(&run.prefix, what, edge), value);
                };
                put("d", 1e-10);
                put("s", 1.2e-10);
                put("v", if window.output_rises { 3.3 } else { 0.0 });
                put("qi", if window.input_rises { -16.5e-15 } else { 16.5e-15 });
                put("ii", 0.0);
                put("qvpb", 0.0);
                put("ivpb", 0.0);
                let load = table_index().loads[run.load] * 3.3;
                put("qvpwr", if window.output_rises { -(load + 10e-15) } else { 2e-15 });
                put("ivpwr", 0.0);
                put("ql", if window.output_rises { load } else { -load });
            }
        }
        for state in &plan.statics {
            for (name, _) in plan.expected.iter().filter(|(name, _)| name.starts_with(&state.prefix)) {
                found.insert(name.clone(), if name.ends_with("vpwr") { -1e-12 } else { 0.0 });
            }
        }
        found
    }

    fn set(values: &mut BTreeMap<String, f64>, name: &str, value: f64) {
        assert!(values.insert(name.to_string(), value).is_some(), "{name}");
    }

    #[test]
    fn plausible_values_make_a_full_table() {
        let plan = inverter();
        let measured = read(&plan, &values(&plan)).unwrap();
        let figures = assemble(&plan, &measured).unwrap();
        assert_eq!(figures.arcs.len(), 1);
        assert_eq!(figures.arcs[0].edges[1].delay[1][1], 1e-10);
        let capacitance = &figures.capacitance["A"];
        assert!((capacitance.rise - 5e-15).abs() < 1e-20 && (capacitance.fall - 5e-15).abs() < 1e-20);
        assert!((figures.leakage[0].1 - 3.3e-12).abs() < 1e-20);
    }

    #[test]
    fn internal_energy_leaves_out_the_load() {
        let plan = inverter();
        let measured = read(&plan, &values(&plan)).unwrap();
        let point = measured.points.last().unwrap();
        // The supply takes 2 fC back on the fall.
        assert!((point.energy[0] + 3.3 * 2e-15).abs() < 1e-22);
        assert!((point.energy[1] - 3.3 * 10e-15).abs() < 1e-22);
    }

    #[test]
    fn delay_just_past_the_input_ramp_start_is_refused() {
        let plan = inverter();
        let run = &plan.transients[0];
        let limit = -run.ramp / 2.0;
        let mut inside = values(&plan);
        set(&mut inside, &deck::measure(&run.prefix, "d", 0), limit * 0.999);
        assert!(read(&plan, &inside).is_ok());
        let mut outside = values(&plan);
        set(&mut outside, &deck::measure(&run.prefix, "d", 0), limit * 1.001);
        let error = read(&plan, &outside).unwrap_err();
        assert!(error.0.contains("delay") && error.0.contains(&run.label), "{error}");
    }

    #[test]
    fn delay_past_its_window_is_refused() {
        // Seconds where picoseconds were meant
        let plan = inverter();
        let mut outside = values(&plan);
        set(&mut outside, &deck::measure(&plan.transients[1].prefix, "d", 1), 102.9);
        assert!(read(&plan, &outside).is_err());
    }

    #[test]
    fn slew_of_zero_or_less_is_refused() {
        let plan = inverter();
        let name = deck::measure(&plan.transients[2].prefix, "s", 1);
        let mut small = values(&plan);
        set(&mut small, &name, 1e-15);
        assert!(read(&plan, &small).is_ok());
        set(&mut small, &name, 0.0);
        assert!(read(&plan, &small).is_err());
    }

    #[test]
    fn unsettled_output_is_refused() {
        let plan = inverter();
        let name = deck::measure(&plan.transients[0].prefix, "v", 0);
        let mut near = values(&plan);
        set(&mut near, &name, 0.99 * SETTLED * 3.3);
        assert!(read(&plan, &near).is_ok());
        set(&mut near, &name, 1.01 * SETTLED * 3.3);
        assert!(read(&plan, &near).unwrap_err().0.contains("level"));
    }

    #[test]
    fn input_charge_of_the_wrong_sign_is_refused() {
        let plan = inverter();
        let mut wrong = values(&plan);
        set(&mut wrong, &deck::measure(&plan.transients[0].prefix, "qi", 0), 1e-18);
        assert!(read(&plan, &wrong).is_err());
    }

    #[test]
    fn energy_over_a_cycle_must_be_positive() {
        let plan = inverter();
        let run = &plan.transients[0];
        let load = table_index().loads[run.load] * 3.3;
        let mut edge = values(&plan);
        // The fall gives back 2 fC, so a rise of 2 fC beyond the load nets zero.
        set(&mut edge, &deck::measure(&run.prefix, "qvpwr", 1), -(load + 2.01e-15));
        assert!(read(&plan, &edge).is_ok());
        set(&mut edge, &deck::measure(&run.prefix, "qvpwr", 1), -(load + 1.99e-15));
        assert!(read(&plan, &edge).unwrap_err().0.contains("energy"));
    }

    #[test]
    fn leakage_below_zero_is_refused() {
        let plan = inverter();
        let name = deck::leakage_name(&plan.statics[1].prefix, "VPWR");
        let mut values = values(&plan);
        set(&mut values, &name, 0.9 * LEAKAGE_FLOOR / 3.3);
        assert_eq!(read(&plan, &values).unwrap().leakage[1], 0.0);
        set(&mut values, &name, 1.1 * LEAKAGE_FLOOR / 3.3);
        assert!(read(&plan, &values).is_err());
    }

    #[test]
    fn missing_value_is_refused() {
        let plan = inverter();
        let mut values = values(&plan);
        values.remove(&deck::measure(&plan.transients[3].prefix, "ql", 1));
        assert!(read(&plan, &values).is_err());
    }

    #[test]
    fn pin_capacitance_takes_the_greater_edge_in_both_orders() {
        assert_eq!(PinCapacitance { rise: 5e-15, fall: 4e-15 }.greatest(), 5e-15);
        assert_eq!(PinCapacitance { rise: 4e-15, fall: 5e-15 }.greatest(), 5e-15);
    }

    #[test]
    fn slowest_and_greatest_in_both_orders() {
        assert_eq!(slowest(&[1.0, 2.0]), Some(1));
        assert_eq!(slowest(&[2.0, 1.0]), Some(0));
        assert_eq!(slowest(&[-1.0, -2.0]), Some(0));
        assert_eq!(slowest(&[]), None);
        assert_eq!(greatest(&[1.0, 2.0]), Some(2.0));
        assert_eq!(greatest(&[2.0, 1.0]), Some(2.0));
        assert_eq!(greatest(&[]), None);
    }

    fn and_plan() -> Plan {
        make_plan(&AND2, &["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])
    }

    // Three side states for A
    static OR_OUTPUTS: [Output; 1] = [Output { name: "Y", function: "A & (B | C)" }];
    static AO: CellSpec = CellSpec { name: "ao", inputs: &["A", "B", "C"], outputs: &OR_OUTPUTS, power: ROW_POWER, drive_ohms: 10e3, flop: None };

    fn ao_plan() -> Plan {
        make_plan(&AO, &["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"])
    }

    #[test]
    fn table_takes_the_slowest_side_state_in_both_orders() {
        let plan = ao_plan();
        assert_eq!(plan.arcs[0].sides.len(), 3);
        for (slow, fast) in [(0, 1), (1, 0)] {
            let mut values = values(&plan);
            let pick = |side: usize| plan.transients.iter().find(|run| run.arc == 0 && run.side == side && run.slew == 0 && run.load == 0).unwrap();
            set(&mut values, &deck::measure(&pick(slow).prefix, "d", 1), 3e-10);
            set(&mut values, &deck::measure(&pick(slow).prefix, "s", 1), 1.0e-10);
            set(&mut values, &deck::measure(&pick(fast).prefix, "d", 1), 2e-10);
            set(&mut values, &deck::measure(&pick(fast).prefix, "s", 1), 1.5e-10);
            let figures = assemble(&plan, &read(&plan, &values).unwrap()).unwrap();
            let falling = &figures.arcs[0].edges[0];
            assert_eq!(falling.delay[0][0], 3e-10);
            assert_eq!(falling.slew[0][0], 1.5e-10);
        }
    }

    #[test]
    fn capacitance_takes_the_greatest_in_both_orders() {
        let plan = ao_plan();
        for (large, small) in [(0, 1), (1, 0)] {
            let mut values = values(&plan);
            let pick = |side: usize| plan.transients.iter().find(|run| run.arc == 0 && run.side == side && run.slew == 0 && run.load == 0).unwrap();
            set(&mut values, &deck::measure(&pick(large).prefix, "qi", 0), -33e-15);
            set(&mut values, &deck::measure(&pick(small).prefix, "qi", 0), -3.3e-15);
            let figures = assemble(&plan, &read(&plan, &values).unwrap()).unwrap();
            assert!((figures.capacitance["A"].rise - 10e-15).abs() < 1e-20);
        }
    }

    #[test]
    fn each_pin_keeps_its_own_capacitance() {
        let plan = and_plan();
        let mut values = values(&plan);
        let runs: Vec<&Transient> = plan.transients.iter().filter(|run| run.slew == 0 && run.load == 0).collect();
        set(&mut values, &deck::measure(&runs[1].prefix, "qi", 0), -33e-15);
        let figures = assemble(&plan, &read(&plan, &values).unwrap()).unwrap();
        assert!((figures.capacitance["A"].rise - 5e-15).abs() < 1e-20);
        assert!((figures.capacitance["B"].rise - 10e-15).abs() < 1e-20);
    }

    #[test]
    fn table_with_a_hole_is_refused() {
        let plan = inverter();
        let measured = read(&plan, &values(&plan)).unwrap();
        let mut short = plan.clone();
        short.transients.pop();
        let mut fewer = measured.clone();
        fewer.points.pop();
        assert!(assemble(&short, &fewer).unwrap_err().0.contains("side states"));
    }

    #[test]
    fn output_slew_past_the_library_index_is_refused() {
        let plan = inverter();
        let figures = assemble(&plan, &read(&plan, &values(&plan)).unwrap()).unwrap();
        let ceiling = TableIndex::library().largest_slew();
        for (factor, ok) in [(0.999, true), (1.001, false)] {
            let mut arc = figures.arcs[0].clone();
            arc.edges[0].slew[1][1] = ceiling * factor;
            assert_eq!(check_tables(&arc, &table_index(), ceiling).is_ok(), ok, "{factor}");
        }
    }

    #[test]
    fn missing_table_entry_is_refused() {
        let plan = inverter();
        let mut figures = assemble(&plan, &read(&plan, &values(&plan)).unwrap()).unwrap();
        figures.arcs[0].edges[1].energy[1][0] = f64::NAN;
        let ceiling = TableIndex::library().largest_slew();
        assert!(check_tables(&figures.arcs[0], &table_index(), ceiling).is_err());
        figures.arcs[0].edges[1].energy[1].pop();
        assert!(check_tables(&figures.arcs[0], &table_index(), ceiling).is_err());
    }
}
