// ------------------------------------------------------------------------------
// clocked.rs   flip-flop clock-to-Q, clock energy, capacitance and leakage
// ------------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use crate::catalog::CellSpec;
use crate::corner::Corner;
use crate::deck::{edge_time, leakage_name, node, settling, Source, Static, LEAD, LEAKAGE_OPTIONS, SETTLED};
use crate::error::{fail, read_text, Error, Result};
use crate::flop::{self, fast_ramp, pins, ClockToQ, Pins, GUARD};
use crate::grid::{tidy, TableIndex, THRESHOLDS};
use crate::logic;
use crate::measure::{greatest, EdgeTables, PinCapacitance, LEAKAGE_FLOOR};
use crate::netlist::{self, Netlist};
use crate::ngspice::{self, DONE, POINT};
use study::bound;

// Parameters of the nodesets that steer the op into a stored state
const SLAVE: &str = "flop_slave";
const MASTER: &str = "flop_master";

// A clock edge that moves Q also turns the slave and Q's driver, so it
// should cost more than an edge with Q at rest. A Q arc below zero by more
// than this share of the clock's rise energy is taken as a measuring fault.
pub const ARC_FLOOR: f64 = 0.1;

// ------------------------------------------------------------------------------
// Plan
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    // D moves to the level while the clock is low
    Data(bool),
    // The clock rises and Q takes the level
    Capture(bool),
    // The clock moves with D and Q at the level
    ClockFall(bool),
    ClockRise(bool),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Window {
    pub kind: Kind,
    pub start: f64,
    pub end: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Transient {
    pub slew: usize,
    pub load: usize,
    pub label: String,
    pub prefix: String,
    pub ramp: f64,
    pub windows: Vec<Window>,
    pub stop: f64,
    pub step: f64,
    pub clock: Vec<(f64, f64)>,
    pub data: Vec<(f64, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub cell: String,
    pub corner: Corner,
    pub table_index: TableIndex,
    pub pins: Pins,
    pub supplies: Vec<Source>,
    pub high: f64,
    pub transients: Vec<Transient>,
    pub statics: Vec<Static>,
    pub deck: String,
    pub expected: Vec<(String, String)>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Pin {
    Clock,
    Data,
}

struct Edge {
    pin: Pin,
    rises: bool,
    start: f64,
    ramp: f64,
    window: Option<Kind>,
}

// Init pulse, then for each level: D moves, the clock captures it and falls.
// The first load of each slew also toggles the clock with D and Q at rest.
fn transient(spec: &CellSpec, slew: (usize, f64), load: (usize, f64), high: f64) -> Transient {
    let ramp = THRESHOLDS.ramp(slew.1);
    let fast = fast_ramp();
    let settle = settling(spec.drive_ohms, load.1);
    let rest = settling(spec.drive_ohms, 0.0);
    let mut edges: Vec<Edge> = Vec::new();
    let mut at = LEAD;
    let mut push = |pin: Pin, rises: bool, ramp: f64, wait: f64, window: Option<Kind>| {
        edges.push(Edge { pin, rises, start: at, ramp, window });
        at += ramp + wait;
    };
    push(Pin::Clock, true, fast, settle, None);
    push(Pin::Clock, false, fast, rest, None);
    for level in [true, false] {
        push(Pin::Data, level, ramp, rest, Some(Kind::Data(level)));
        push(Pin::Clock, true, ramp, settle, Some(Kind::Capture(level)));
        push(Pin::Clock, false, ramp, rest, Some(Kind::ClockFall(level)));
        if load.0 == 0 {
            push(Pin::Clock, true, ramp, rest, Some(Kind::ClockRise(level)));
            push(Pin::Clock, false, ramp, rest, None);
        }
    }
    let stop = at;

    // Windows end where the next edge begins
    let starts: Vec<f64> = edges.iter().map(|edge| edge.start).chain([stop]).collect();
    let windows = edges
        .iter()
        .enumerate()
        .filter_map(|(index, edge)| edge.window.map(|kind| Window { kind, start: edge.start - GUARD, end: starts[index + 1] - GUARD }))
        .collect();
    let wave = |pin: Pin| {
        let mut points = vec![(0.0, 0.0)];
        for edge in edges.iter().filter(|edge| edge.pin == pin) {
            let (from, to) = if edge.rises { (0.0, high) } else { (high, 0.0) };
            points.push((edge.start, from));
            points.push((edge.start + edge.ramp, to));
        }
        let last = points.last().expect("a point").1;
        points.push((2.0 * stop, last));
        points
    };
    Transient {
        slew: slew.0,
        load: load.0,
        label: format!("slew {} ns, load {} pF", tidy(slew.1 * 1e9), tidy(load.1 * 1e12)),
        prefix: format!("k{}_{}_", slew.0, load.0),
        ramp,
        windows,
        stop,
        step: edge_time(ramp, spec.drive_ohms, load.1) / 20.0,
        clock: wave(Pin::Clock),
        data: wave(Pin::Data),
    }
}

pub fn measure(prefix: &str, window: usize, what: &str) -> String {
    format!("{prefix}{window}{what}")
}

// Nets that hold the stored value: the gate of Q's driver, and the node that
// D passes to through its input gate.
// The gate of Q's driver, which holds Q's inverse, and the master, which lies
// across the input gate from D or from D's inverter. The flag tells whether
// the master holds D's inverse.
pub fn storage_nodes(text: &str, cell: &str, pins: &Pins) -> Result<(String, String, bool)> {
    let elements = netlist::elements(text, cell)?;
    let fets: Vec<&netlist::Device> = elements.devices.iter().filter(|device| device.model.contains("fet") && device.nodes.len() == 4).collect();
    let same = |a: &str, b: &str| a.eq_ignore_ascii_case(b);
    let one = |found: Vec<String>, what: &str| -> Result<String> {
        let mut found = found;
        found.sort();
        found.dedup();
        match found.as_slice() {
            [name] if name.chars().all(|c| c.is_ascii_alphanumeric() || "_#[]".contains(c)) => Ok(name.to_ascii_lowercase()),
            [name] => fail(format!("{cell}: the {what} node {name} has a name that a nodeset cannot hold")),
            _ => fail(format!("{cell}: the {what} node is not one net but {}", if found.is_empty() { "none".to_string() } else { found.join(", ") })),
        }
    };
    let slave = fets
        .iter()
        .filter(|device| same(&device.nodes[0], &pins.output) || same(&device.nodes[2], &pins.output))
        .map(|device| device.nodes[1].clone())
        .collect();
    let across = |net: &str| -> Vec<String> {
        fets.iter()
            .filter(|device| !same(&device.nodes[1], &pins.data))
            .filter_map(|device| {
                if same(&device.nodes[0], net) {
                    Some(device.nodes[2].clone())
                } else if same(&device.nodes[2], net) {
                    Some(device.nodes[0].clone())
                } else {
                    None
                }
            })
            .collect()
    };

    // D on the input gate, or D's inverter before it
    let direct = across(&pins.data);
    let (master, inverted) = if direct.is_empty() {
        let mut shared: Option<BTreeSet<String>> = None;
        for device in fets.iter().filter(|device| same(&device.nodes[1], &pins.data)) {
            let channel: BTreeSet<String> = [device.nodes[0].to_ascii_lowercase(), device.nodes[2].to_ascii_lowercase()].into();
            shared = Some(match shared {
                None => channel,
                Some(before) => before.intersection(&channel).cloned().collect(),
            });
        }
        let inverse = one(shared.unwrap_or_default().into_iter().collect(), "data inverter's output")?;
        (one(across(&inverse), "data input's")?, true)
    } else {
        (one(direct, "data input's")?, false)
    };
    Ok((one(slave, "output driver's gate")?, master, inverted))
}

pub fn plan(spec: &CellSpec, corner: &Corner, netlist: &Netlist, table_index: &TableIndex, models: &Path) -> Result<Plan> {
    table_index.check()?;
    let pins = pins(spec)?;
    let header = flop::header(spec, corner, netlist, models, "clock-to-Q, energy, capacitance and leakage", true, 1e-15)?;
    let high = header.high;
    let mut transients = Vec::new();
    for (slew_index, slew) in table_index.slews.iter().enumerate() {
        for (load_index, load) in table_index.loads.iter().enumerate() {
            transients.push(transient(spec, (slew_index, *slew), (load_index, *load), high));
        }
    }
    let names = [pins.clock.as_str(), pins.data.as_str(), pins.output.as_str()];
    let statics = logic::states(&names)
        .into_iter()
        .enumerate()
        .map(|(index, state)| Static { label: format!("leakage {}", logic::when(&state)), prefix: format!("lk{index}_"), state })
        .collect();
    let (slave, master, inverted) = storage_nodes(&read_text(&netlist.path)?, &netlist.name, &pins)?;
    let mut plan = Plan {
        cell: spec.name.to_string(),
        corner: corner.clone(),
        table_index: table_index.clone(),
        pins,
        supplies: header.supplies,
        high,
        transients,
        statics,
        deck: String::new(),
        expected: Vec::new(),
    };
    write_deck(&mut plan, &header.text, &slave, &master, inverted);
    Ok(plan)
}

fn write_deck(plan: &mut Plan, header: &str, slave: &str, master: &str, inverted: bool) {
    let high = plan.high;
    let clock = node(&plan.pins.clock);
    let data = node(&plan.pins.data);
    let output = node(&plan.pins.output);
    let energised: Vec<String> = plan.supplies.iter().filter(|source| source.volts != 0.0).map(|source| node(&source.port)).collect();
    let mut deck = String::from(header);
    let mut expected = Vec::new();
    writeln!(deck, ".param {SLAVE}=0 {MASTER}=0").unwrap();
    writeln!(deck, ".nodeset v(xdut.{slave})={{{SLAVE}}} v(xdut.{master})={{{MASTER}}}").unwrap();
    deck.push_str(".control\nset num_threads=1\n");

    // Transients
    for run in &plan.transients {
        writeln!(deck, "echo \"{POINT} {}\"", run.label).unwrap();
        writeln!(deck, "alter @v{clock}[pwl] = [ {} ]", flop::pwl(&run.clock)).unwrap();
        writeln!(deck, "alter @v{data}[pwl] = [ {} ]", flop::pwl(&run.data)).unwrap();
        writeln!(deck, "alter cload_{output} = {:.6e}", plan.table_index.loads[run.load]).unwrap();
        let times: Vec<f64> = run.clock.iter().chain(&run.data).map(|(time, _)| *time).collect();
        let analysis = bound::Transient { step: run.step, stop: run.stop, max_step: run.step, breakpoints: bound::breakpoints(&times, run.stop) };
        deck.push_str(&analysis.text());
        for (index, window) in run.windows.iter().enumerate() {
            let (start, end) = (window.start, window.end);
            let mut name = |what: &str| {
                let name = measure(&run.prefix, index, what);
                expected.push((name.clone(), run.label.clone()));
                name
            };
            let source = match window.kind {
                Kind::Data(_) => Some(data.as_str()),
                Kind::ClockFall(_) | Kind::ClockRise(_) => Some(clock.as_str()),
                Kind::Capture(_) => None,
            };
            if let Some(source) = source {
                writeln!(deck, "meas tran {} integ i(v{source}) from={start:.6e} to={end:.6e}", name("qi")).unwrap();
                writeln!(deck, "meas tran {} find i(v{source}) at={end:.6e}", name("ii")).unwrap();
            }
            if let Kind::Capture(level) = window.kind {
                let way = if level { "rise" } else { "fall" };
                let (from, to) = if level { (THRESHOLDS.slew_lower, THRESHOLDS.slew_upper) } else { (THRESHOLDS.slew_upper, THRESHOLDS.slew_lower) };
                writeln!(
                    deck,
                    "meas tran {} trig v({clock}) val={:.6} rise=1 td={start:.6e} targ v({output}) val={:.6} {way}=1 td={start:.6e}",
                    name("d"),
                    high * THRESHOLDS.input,
                    high * THRESHOLDS.output
                )
                .unwrap();
                writeln!(
                    deck,
                    "meas tran {} trig v({output}) val={:.6} {way}=1 td={start:.6e} targ v({output}) val={:.6} {way}=1 td={start:.6e}",
                    name("s"),
                    high * from,
                    high * to
                )
                .unwrap();
                writeln!(deck, "meas tran {} integ i(vload_{output}) from={start:.6e} to={end:.6e}", name("ql")).unwrap();
            }
            for supply in &energised {
                writeln!(deck, "meas tran {} integ i(v{supply}) from={start:.6e} to={end:.6e}", name(&format!("q{supply}"))).unwrap();
                writeln!(deck, "meas tran {} find i(v{supply}) at={end:.6e}", name(&format!("i{supply}"))).unwrap();
            }
            writeln!(deck, "meas tran {} find v({output}) at={end:.6e}", name("v")).unwrap();
        }
        deck.push_str("destroy all\n");
    }

    // Leakage in every state. Each op starts again from the nodesets, which
    // the reset takes up with the altered parameters; the reset also drops
    // the options and the sources' values, so both are set again.
    for state in &plan.statics {
        writeln!(deck, "echo \"{POINT} {}\"", state.label).unwrap();
        let level = |pin: &str| if state.state[pin] { high } else { 0.0 };
        let stored = level(&plan.pins.output);
        let held = if state.state[&plan.pins.clock] { stored } else { level(&plan.pins.data) };
        writeln!(deck, "alterparam {SLAVE}={}", high - stored).unwrap();
        writeln!(deck, "alterparam {MASTER}={}", if inverted { high - held } else { held }).unwrap();
        deck.push_str("reset\n");
        writeln!(deck, "option {LEAKAGE_OPTIONS}").unwrap();
        for pin in [&plan.pins.clock, &plan.pins.data] {
            let volts = level(pin);
            writeln!(deck, "alter @v{}[pwl] = [ {} ]", node(pin), flop::pwl(&[(0.0, volts), (1.0, volts)])).unwrap();
        }
        deck.push_str(&bound::operating_point());
        let ports = plan.supplies.iter().map(|source| source.port.clone()).chain([plan.pins.clock.clone(), plan.pins.data.clone()]);
        for port in ports {
            let name = leakage_name(&state.prefix, &port);
            writeln!(deck, "let {name} = i(v{})\nprint {name}", node(&port)).unwrap();
            expected.push((name, state.label.clone()));
        }
        let name = format!("{}level", state.prefix);
        writeln!(deck, "let {name} = v({output})\nprint {name}").unwrap();
        expected.push((name, state.label.clone()));
        deck.push_str("destroy all\n");
    }
    writeln!(deck, "echo \"{DONE}\"\nquit\n.endc\n.end").unwrap();
    plan.deck = deck;
    plan.expected = expected;
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Default)]
struct Measured {
    delay: f64,
    slew: f64,
    energy: f64,
    // Input charge over the swing
    capacitance: f64,
}

fn value(values: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    values.get(name).copied().ok_or_else(|| Error::new(format!("no value of {name}")))
}

fn window_figures(plan: &Plan, run: &Transient, index: usize, values: &BTreeMap<String, f64>) -> Result<Measured> {
    let window = &run.windows[index];
    let high = plan.high;
    let get = |what: &str| value(values, &measure(&run.prefix, index, what));
    let length = window.end - window.start;
    let standing = |charge: f64, current: f64| charge - current * length;
    let place = |what: &str| format!("{what} in the {:?} window at {}", window.kind, run.label);
    let mut found = Measured::default();

    // Q where it must be at the window's end
    let (level, rising) = match window.kind {
        Kind::Data(level) => (!level, level),
        Kind::Capture(level) | Kind::ClockRise(level) => (level, true),
        Kind::ClockFall(level) => (level, false),
    };
    let target = if level { high } else { 0.0 };
    let last = get("v")?;
    if (last - target).abs() > SETTLED * high {
        return fail(format!("{} is {last:.4} V, not within {}% of {target} V", place("Q"), SETTLED * 100.0));
    }

    // Input charge of D or the clock
    if !matches!(window.kind, Kind::Capture(_)) {
        let input = -standing(get("qi")?, get("ii")?);
        let swing = if rising { input } else { -input };
        if swing.is_nan() || swing <= 0.0 {
            return fail(format!("{} is {:.4} fC, not a positive charge", place("the input's charge"), swing * 1e15));
        }
        found.capacitance = swing / high;
    }

    // Energy from the supplies, less the load's share
    let mut supplied = 0.0;
    for source in plan.supplies.iter().filter(|source| source.volts != 0.0) {
        let supply = node(&source.port);
        supplied += source.volts * -standing(get(&format!("q{supply}"))?, get(&format!("i{supply}"))?);
    }
    found.energy = supplied;
    if let Kind::Capture(level) = window.kind {
        let delay = get("d")?;
        if !(delay > -run.ramp / 2.0 && delay < length) {
            return fail(format!("{} is {:.4} ns, outside -{:.4} to {:.4} ns", place("the delay"), delay * 1e9, run.ramp / 2e9, length * 1e9));
        }
        let slew = get("s")?;
        if !(slew > 0.0 && slew < length) {
            return fail(format!("{} is {:.4} ns, outside 0 to {:.4} ns", place("the slew"), slew * 1e9, length * 1e9));
        }
        found.delay = delay;
        found.slew = slew;
        if level {
            found.energy -= high * get("ql")?;
        }
    }
    Ok(found)
}

fn leakage(plan: &Plan, state: &Static, values: &BTreeMap<String, f64>) -> Result<f64> {
    let high = plan.high;
    let stored = if state.state[&plan.pins.output] { high } else { 0.0 };
    let level = value(values, &format!("{}level", state.prefix))?;
    if (level - stored).abs() > SETTLED * high {
        return fail(format!("{}: Q is {level:.4} V, so the op did not hold the stored value of {stored} V", state.label));
    }
    let mut watts = 0.0;
    for source in &plan.supplies {
        watts += -source.volts * value(values, &leakage_name(&state.prefix, &source.port))?;
    }
    for pin in [&plan.pins.clock, &plan.pins.data] {
        let volts = if state.state[pin] { high } else { 0.0 };
        watts += -volts * value(values, &leakage_name(&state.prefix, pin))?;
    }
    if watts < -LEAKAGE_FLOOR {
        return fail(format!("{} is {watts:.4e} W, below zero", state.label));
    }
    Ok(watts.max(0.0))
}

pub fn figures(plan: &Plan, values: &BTreeMap<String, f64>) -> Result<ClockToQ> {
    let index = &plan.table_index;
    let empty = || vec![vec![f64::NAN; index.loads.len()]; index.slews.len()];
    let mut edges = [0, 1].map(|_| EdgeTables { delay: empty(), slew: empty(), energy: empty() });
    let mut clock_energy = [vec![f64::NAN; index.slews.len()], vec![f64::NAN; index.slews.len()]];
    let mut data_energy = clock_energy.clone();
    let mut capacitance = BTreeMap::new();
    for run in &plan.transients {
        let mut clock_rise = Vec::new();
        let mut clock_fall = Vec::new();
        let mut clock_charge = [Vec::new(), Vec::new()];
        let mut data = PinCapacitance { rise: f64::NAN, fall: f64::NAN };
        let mut cycle = 0.0;
        for (at, window) in run.windows.iter().enumerate() {
            let found = window_figures(plan, run, at, values)?;
            match window.kind {
                Kind::Capture(level) => {
                    let tables = &mut edges[usize::from(level)];
                    tables.delay[run.slew][run.load] = found.delay;
                    tables.slew[run.slew][run.load] = found.slew;
                    tables.energy[run.slew][run.load] = found.energy;
                    cycle += found.energy;
                }
                Kind::Data(level) => {
                    if level {
                        data.rise = found.capacitance;
                    } else {
                        data.fall = found.capacitance;
                    }
                    if run.load == 0 {
                        if !(found.energy.is_finite() && found.energy > 0.0) {
                            let way = if level { "rising" } else { "falling" };
                            return fail(format!("a {way} D takes {:.4} fJ, not a positive energy, at {}", found.energy * 1e15, run.label));
                        }
                        data_energy[usize::from(level)][run.slew] = found.energy;
                    }
                }
                Kind::ClockRise(_) => {
                    clock_rise.push(found.energy);
                    clock_charge[1].push(found.capacitance);
                }
                Kind::ClockFall(_) => {
                    clock_fall.push(found.energy);
                    clock_charge[0].push(found.capacitance);
                }
            }
        }
        if cycle.is_nan() || cycle <= 0.0 {
            return fail(format!("the supplies give {:.4} fJ beyond the load over Q's rise and fall, not a positive energy, at {}", cycle * 1e15, run.label));
        }
        if run.load == 0 {
            let (rise, fall) = (greatest(&clock_rise), greatest(&clock_fall));
            let (Some(rise), Some(fall)) = (rise, fall) else {
                return fail(format!("no clock edge with Q at rest at {}", run.label));
            };
            if rise + fall <= 0.0 {
                return fail(format!("the clock's rise and fall take {:.4} fJ, not a positive energy, at {}", (rise + fall) * 1e15, run.label));
            }
            clock_energy[0][run.slew] = fall;
            clock_energy[1][run.slew] = rise;
            if run.slew == 0 {
                let clock = PinCapacitance {
                    rise: greatest(&clock_charge[1]).unwrap_or(f64::NAN),
                    fall: greatest(&clock_charge[0]).unwrap_or(f64::NAN),
                };
                capacitance.insert(plan.pins.clock.clone(), clock);
                capacitance.insert(plan.pins.data.clone(), data);
            }
        }
    }
    let ceiling = TableIndex::library().largest_slew();
    for (edge, tables) in edges.iter().enumerate() {
        let way = if edge == 1 { "rise" } else { "fall" };
        for (kind, table) in [("delay", &tables.delay), ("slew", &tables.slew), ("energy", &tables.energy)] {
            if table.iter().flatten().any(|value| !value.is_finite()) {
                return fail(format!("the clock-to-Q {way} {kind} table has a hole"));
            }
        }
        if let Some(slew) = tables.slew.iter().flatten().find(|slew| **slew > ceiling) {
            return fail(format!("Q's {way} slew of {:.4} ns is beyond the library's largest slew of {} ns", slew * 1e9, tidy(ceiling * 1e9)));
        }
    }
    if data_energy.iter().flatten().any(|value| !value.is_finite()) {
        return fail("D's energy has a hole: no transient at the first load of some slew");
    }
    if clock_energy.iter().flatten().any(|value| !value.is_finite()) {
        return fail("the clock energy has a hole: no transient at the first load of some slew");
    }
    arc_energy(&mut edges, &clock_energy[1], index)?;
    if capacitance.values().any(|pin| !(pin.rise > 0.0 && pin.fall > 0.0)) || capacitance.len() != 2 {
        return fail("the pin capacitance has no value at the first grid point");
    }
    let leakage = plan.statics.iter().map(|state| Ok((state.state.clone(), leakage(plan, state, values)?))).collect::<Result<Vec<_>>>()?;
    Ok(ClockToQ { edges, clock_energy, data_energy, capacitance, leakage })
}

// A power tool adds the Q arc's energy to the CLK pin's own for a clock edge
// that moves Q. The Q arc is therefore the edge's energy less the clock's
// rise energy at that slew exactly as the CLK pin states it (the greater of
// the two rest states), so that the sum is the edge's measured energy. The
// rest state at Q's own level is not used: with D and Q low it cost 106.7
// against 124.8 fJ in the characteriser's run at tt, 0.2 ns, which would put
// the sum for a falling Q 7 % over the edge.
fn arc_energy(edges: &mut [EdgeTables; 2], clock_rise: &[f64], index: &TableIndex) -> Result<()> {
    for (edge, tables) in edges.iter_mut().enumerate() {
        let way = if edge == 1 { "rise" } else { "fall" };
        for (slew, row) in tables.energy.iter_mut().enumerate() {
            let clock = clock_rise[slew];
            for (load, energy) in row.iter_mut().enumerate() {
                let arc = *energy - clock;
                if arc < -ARC_FLOOR * clock.abs() {
                    return fail(format!(
                        "Q's {way} at slew {} ns, load {} pF takes {:.4} fJ, {:.4} fJ less than the clock's rise with Q at rest and beyond {:.0} % of it",
                        tidy(index.slews[slew] * 1e9),
                        tidy(index.loads[load] * 1e12),
                        *energy * 1e15,
                        -arc * 1e15,
                        ARC_FLOOR * 100.0
                    ));
                }
                *energy = arc;
            }
        }
    }
    Ok(())
}

pub fn read(plan: &Plan, text: &str) -> Result<ClockToQ> {
    let values = ngspice::read_values(text, &plan.expected)?;
    figures(plan, &values)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flop::tests_support::{corner, dff, netlist};

    fn small() -> TableIndex {
        TableIndex { slews: vec![0.1e-9, 1e-9], loads: vec![1e-15, 10e-15] }
    }

    fn plan() -> Plan {
        plan_with(false)
    }

    fn plan_with(inverted: bool) -> Plan {
        let mut plan = Plan {
            cell: "asterpad__dff_1".into(),
            corner: corner(),
            table_index: small(),
            pins: pins(dff()).unwrap(),
            supplies: Vec::new(),
            high: 3.3,
            transients: Vec::new(),
            statics: Vec::new(),
            deck: String::new(),
            expected: Vec::new(),
        };
        let header = flop::header(dff(), &corner(), &netlist(), Path::new("models.lib"), "test", true, 1e-15).unwrap();
        plan.supplies = header.supplies;
        for (slew_index, slew) in small().slews.iter().enumerate() {
            for (load_index, load) in small().loads.iter().enumerate() {
                plan.transients.push(transient(dff(), (slew_index, *slew), (load_index, *load), 3.3));
            }
        }
        plan.statics = logic::states(&["CLK", "D", "Q"])
            .into_iter()
            .enumerate()
            .map(|(index, state)| Static { label: format!("leakage {}", logic::when(&state)), prefix: format!("lk{index}_"), state })
            .collect();
        write_deck(&mut plan, &header.text, "slave", "master", inverted);
        plan
    }

    // Plausible values for every measure
    fn values(plan: &Plan) -> BTreeMap<String, f64> {
        let mut found = BTreeMap::new();
        for run in &plan.transients {
            for (index, window) in run.windows.iter().enumerate() {
                let mut put = |what: &str, value: f64| {
                    found.insert(measure(&run.prefix, index, what), value);
                };
                let (q, rising) = match window.kind {
                    Kind::Data(level) => (!level, level),
                    Kind::Capture(level) | Kind::ClockRise(level) => (level, true),
                    Kind::ClockFall(level) => (level, false),
                };
                put("v", if q { 3.3 } else { 0.0 });
                put("qi", if rising { -6.6e-15 } else { 6.6e-15 });
                put("ii", 0.0);
                put("d", 0.5e-9);
                put("s", 0.2e-9);
                let load = plan.table_index.loads[run.load] * 3.3;
                put("ql", if q { load } else { -load });
                let supplied = match window.kind {
                    Kind::Capture(true) => -(load + 50e-15),
                    Kind::Capture(false) => -50e-15,
                    _ => -10e-15,
                };
                put("qvpwr", supplied);
                put("ivpwr", 0.0);
                put("qvpb", 0.0);
                put("ivpb", 0.0);
            }
        }
        for state in &plan.statics {
            for (name, _) in plan.expected.iter().filter(|(name, _)| name.starts_with(&state.prefix)) {
                let value = if name.ends_with("level") {
                    if state.state["Q"] {
                        3.3
                    } else {
                        0.0
                    }
                } else if name.ends_with("vpwr") {
                    -1e-11
                } else {
                    0.0
                };
                found.insert(name.clone(), value);
            }
        }
        found
    }

    fn set(values: &mut BTreeMap<String, f64>, name: &str, value: f64) {
        assert!(values.insert(name.to_string(), value).is_some(), "{name}");
    }

    fn window(plan: &Plan, slew: usize, load: usize, kind: Kind) -> (String, usize) {
        let run = plan.transients.iter().find(|run| run.slew == slew && run.load == load).unwrap();
        (run.prefix.clone(), run.windows.iter().position(|window| window.kind == kind).unwrap())
    }

    #[test]
    fn deck_runs_each_transient_and_state_once() {
        let plan = plan();
        assert_eq!(plan.deck.matches("\ntran ").count(), 4);
        assert_eq!(plan.deck.matches("\ntran ").count(), 4);
        assert_eq!(bound::read(&plan.deck).unwrap().analyses.len(), 4 + 8);
        assert_eq!(plan.deck.matches("\nop\n").count(), 8);
        assert_eq!(plan.deck.matches("\nreset\n").count(), 8);
        assert!(plan.deck.contains(".nodeset v(xdut.slave)={flop_slave} v(xdut.master)={flop_master}"));
        let names: std::collections::BTreeSet<&String> = plan.expected.iter().map(|(name, _)| name).collect();
        assert_eq!(names.len(), plan.expected.len());
        // Clock rises with Q at rest only at the first load
        assert_eq!(plan.transients[0].windows.len(), 8);
        assert_eq!(plan.transients[1].windows.len(), 6);
    }

    // State 2 of logic::states holds CLK low and D high, so the master is
    // open to D
    #[test]
    fn master_start_follows_the_data_inverter() {
        let label = |plan: &Plan| plan.statics[2].label.clone();
        let setting = |plan: &Plan| {
            let from = plan.deck.find(&format!("echo \"{POINT} {}\"", label(plan))).unwrap();
            plan.deck[from..].lines().find(|line| line.starts_with("alterparam flop_master")).unwrap().to_string()
        };
        let (direct, behind) = (plan_with(false), plan_with(true));
        assert!(label(&direct).contains("!CLK&D"), "{}", label(&direct));
        assert_eq!(setting(&direct), "alterparam flop_master=3.3");
        assert_eq!(setting(&behind), "alterparam flop_master=0");
    }

    #[test]
    fn waves_rise_in_time() {
        for run in &plan().transients {
            for wave in [&run.clock, &run.data] {
                assert!(wave.windows(2).all(|pair| pair[1].0 > pair[0].0), "{}", run.label);
            }
            assert!(run.windows.windows(2).all(|pair| pair[1].start >= pair[0].end));
        }
    }

    #[test]
    fn plausible_values_fill_every_table() {
        let plan = plan();
        let found = figures(&plan, &values(&plan)).unwrap();
        assert_eq!(found.edges[1].delay[1][1], 0.5e-9);
        assert!((found.capacitance["D"].rise - 2e-15).abs() < 1e-20);
        assert!((found.capacitance["CLK"].fall - 2e-15).abs() < 1e-20);
        assert!((found.clock_energy[1][0] - 3.3e-14).abs() < 1e-22);
        assert!((found.leakage[0].1 - 3.3e-11).abs() < 1e-20);
        assert_eq!(found.leakage.len(), 8);
        // Load's share and the clock's rise left out of the rising edge
        let rising = found.edges[1].energy[0][1];
        assert!((rising - 3.3 * 40e-15).abs() < 1e-22, "{rising}");
        assert!((found.edges[0].energy[1][0] - 3.3 * 40e-15).abs() < 1e-22);
        for energies in &found.data_energy {
            assert!(energies.iter().all(|energy| (energy - 3.3e-14).abs() < 1e-22), "{energies:?}");
        }
    }

    #[test]
    fn clock_energy_and_capacitance_take_the_greater_state_in_both_orders() {
        let plan = plan();
        for (large, small) in [(true, false), (false, true)] {
            let mut values = values(&plan);
            let (prefix, at) = window(&plan, 0, 0, Kind::ClockRise(large));
            set(&mut values, &measure(&prefix, at, "qvpwr"), -30e-15);
            set(&mut values, &measure(&prefix, at, "qi"), -9.9e-15);
            let (prefix, at) = window(&plan, 0, 0, Kind::ClockRise(small));
            set(&mut values, &measure(&prefix, at, "qvpwr"), -20e-15);
            set(&mut values, &measure(&prefix, at, "qi"), -3.3e-15);
            let found = figures(&plan, &values).unwrap();
            assert!((found.clock_energy[1][0] - 3.3 * 30e-15).abs() < 1e-22);
            assert!((found.capacitance["CLK"].rise - 3e-15).abs() < 1e-20);
            // Both Q arcs less the greater rest state, as the CLK pin states it
            for edge in &found.edges {
                assert!(edge.energy[0].iter().all(|energy| (energy - 3.3 * 20e-15).abs() < 1e-22), "{:?}", edge.energy[0]);
            }
            assert!((found.edges[1].energy[1][0] - 3.3 * 40e-15).abs() < 1e-22);
        }
    }

    // The Liberty sum of the Q arc and the CLK pin's rise is the edge's own
    // energy at every point
    #[test]
    fn q_arc_and_clock_rise_add_up_to_the_edge() {
        let plan = plan();
        let mut values = values(&plan);
        let (prefix, at) = window(&plan, 1, 0, Kind::ClockRise(false));
        set(&mut values, &measure(&prefix, at, "qvpwr"), -14e-15);
        let (prefix, at) = window(&plan, 1, 1, Kind::Capture(false));
        set(&mut values, &measure(&prefix, at, "qvpwr"), -61e-15);
        let found = figures(&plan, &values).unwrap();
        let sum = found.edges[0].energy[1][1] + found.clock_energy[1][1];
        assert!((sum - 3.3 * 61e-15).abs() < 1e-22, "{sum}");
        assert!((found.clock_energy[1][1] - 3.3 * 14e-15).abs() < 1e-22);
    }

    #[test]
    fn q_arc_just_past_its_floor_is_refused() {
        let plan = plan();
        let clock = 3.3 * 10e-15;
        for (share, ok) in [(0.99, true), (1.01, false)] {
            let mut values = values(&plan);
            let (prefix, at) = window(&plan, 1, 1, Kind::Capture(false));
            let energy = clock * (1.0 - ARC_FLOOR * share);
            set(&mut values, &measure(&prefix, at, "qvpwr"), -energy / 3.3);
            let found = figures(&plan, &values);
            assert_eq!(found.is_ok(), ok, "{share}");
            if let Ok(found) = found {
                assert!((found.edges[0].energy[1][1] + clock * ARC_FLOOR * share).abs() < 1e-22);
            } else {
                assert!(found.unwrap_err().0.contains("Q's fall at slew 1 ns, load 0.01 pF"));
            }
        }
    }

    #[test]
    fn data_energy_must_be_positive() {
        let plan = plan();
        let (prefix, at) = window(&plan, 1, 0, Kind::Data(false));
        for (charge, ok) in [(-1e-20, true), (1e-20, false)] {
            let mut values = values(&plan);
            set(&mut values, &measure(&prefix, at, "qvpwr"), charge);
            let found = figures(&plan, &values);
            assert_eq!(found.is_ok(), ok, "{charge}");
            if !ok {
                assert!(found.unwrap_err().0.contains("falling D"));
            }
        }
        // VPB's charge counts as well as VPWR's
        let mut values = values(&plan);
        set(&mut values, &measure(&prefix, at, "qvpb"), -5e-15);
        let found = figures(&plan, &values).unwrap();
        assert!((found.data_energy[0][1] - 3.3 * 15e-15).abs() < 1e-22);
        assert!((found.data_energy[1][1] - 3.3 * 10e-15).abs() < 1e-22);
    }

    #[test]
    fn data_energy_with_a_hole_or_a_missing_value_is_refused() {
        let mut plan = plan();
        let mut values = values(&plan);
        let (prefix, at) = window(&plan, 0, 0, Kind::Data(true));
        values.remove(&measure(&prefix, at, "ivpb"));
        assert!(figures(&plan, &values).unwrap_err().0.contains("ivpb"));
        let run = plan.transients.iter_mut().find(|run| run.slew == 1 && run.load == 0).unwrap();
        run.windows.retain(|window| !matches!(window.kind, Kind::Data(_)));
        let values = self::values(&plan);
        assert!(figures(&plan, &values).unwrap_err().0.contains("D's energy has a hole"));
    }

    #[test]
    fn unsettled_q_is_refused() {
        let plan = plan();
        let (prefix, at) = window(&plan, 1, 0, Kind::Capture(true));
        let mut near = values(&plan);
        set(&mut near, &measure(&prefix, at, "v"), 3.3 * (1.0 - 0.99 * SETTLED));
        assert!(figures(&plan, &near).is_ok());
        set(&mut near, &measure(&prefix, at, "v"), 3.3 * (1.0 - 1.01 * SETTLED));
        assert!(figures(&plan, &near).is_err());
        // D must not reach Q while the clock is low
        let (prefix, at) = window(&plan, 0, 1, Kind::Data(true));
        let mut moved = values(&plan);
        set(&mut moved, &measure(&prefix, at, "v"), 3.3);
        assert!(figures(&plan, &moved).is_err());
    }

    #[test]
    fn delay_just_past_the_ramp_start_is_refused() {
        let plan = plan();
        let run = &plan.transients[2];
        let (prefix, at) = window(&plan, run.slew, run.load, Kind::Capture(false));
        for (factor, ok) in [(0.999, true), (1.001, false)] {
            let mut values = values(&plan);
            set(&mut values, &measure(&prefix, at, "d"), -run.ramp / 2.0 * factor);
            assert_eq!(figures(&plan, &values).is_ok(), ok, "{factor}");
        }
    }

    // The clock's rise returns charge here, so that the Q arcs stay above
    // their floor and only the cycle is judged.
    #[test]
    fn energy_over_a_cycle_must_be_positive() {
        let plan = plan();
        let (prefix, at) = window(&plan, 0, 1, Kind::Capture(true));
        let load = plan.table_index.loads[1] * 3.3;
        let mut values = values(&plan);
        for level in [true, false] {
            let (rest, rise) = window(&plan, 0, 0, Kind::ClockRise(level));
            set(&mut values, &measure(&rest, rise, "qvpwr"), 50e-15);
            let (rest, fall) = window(&plan, 0, 0, Kind::ClockFall(level));
            set(&mut values, &measure(&rest, fall, "qvpwr"), -60e-15);
        }
        // The falling capture takes 50 fC, so 50 fC less beyond the load nets zero.
        set(&mut values, &measure(&prefix, at, "qvpwr"), -(load - 49.99e-15));
        assert!(figures(&plan, &values).is_ok());
        set(&mut values, &measure(&prefix, at, "qvpwr"), -(load - 50.01e-15));
        assert!(figures(&plan, &values).unwrap_err().0.contains("over Q's rise and fall"));
    }

    #[test]
    fn state_that_the_op_lost_is_refused() {
        let plan = plan();
        let mut values = values(&plan);
        let state = plan.statics.iter().find(|state| state.state["Q"]).unwrap();
        set(&mut values, &format!("{}level", state.prefix), 3.3 * (1.0 - 1.01 * SETTLED));
        assert!(figures(&plan, &values).unwrap_err().0.contains("stored value"));
    }

    #[test]
    fn missing_or_garbled_output_is_refused() {
        let plan = plan();
        let mut values = values(&plan);
        values.remove(&measure("k1_1_", 1, "s"));
        assert!(figures(&plan, &values).is_err());
        let text: String = plan.expected.iter().map(|(name, _)| format!("{name} = 1e-12\n")).collect();
        assert!(read(&plan, &text).unwrap_err().0.contains("stops before"));
        let garbled = format!("{}{}\n", text.replacen("= 1e-12", "= 1e-1x2", 1), DONE);
        assert!(read(&plan, &garbled).unwrap_err().0.contains("garbled"));
        // A D window's supply charge
        let (prefix, at) = window(&plan, 0, 0, Kind::Data(false));
        let name = measure(&prefix, at, "qvpwr");
        assert!(plan.expected.iter().any(|(expected, _)| *expected == name));
        let garbled = format!("{}{}\n", text.replace(&format!("{name} = 1e-12"), &format!("{name} = 1e-1x2")), DONE);
        assert!(read(&plan, &garbled).unwrap_err().0.contains("garbled"));
    }

    const SCHEMATIC: &str = "\
.subckt asterpad__dff_1 CLK D Q VGND VNB VPB VPWR
XMN3 D clock_bar master VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XMP3 D clock master VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN11 Q slave VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X12 VPWR slave Q VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
C1 Q slave 1f
.ends
";

    #[test]
    fn storage_nodes_are_found_by_their_devices() {
        let pins = pins(dff()).unwrap();
        assert_eq!(storage_nodes(SCHEMATIC, "asterpad__dff_1", &pins).unwrap(), ("slave".to_string(), "master".to_string(), false));
        let split = SCHEMATIC.replace("X12 VPWR slave Q", "X12 VPWR slave_b Q");
        assert!(storage_nodes(&split, "asterpad__dff_1", &pins).unwrap_err().0.contains("slave, slave_b"));
        let none = SCHEMATIC.replace("XMN3 D", "XMN3 D2").replace("XMP3 D", "XMP3 D2");
        assert!(storage_nodes(&none, "asterpad__dff_1", &pins).unwrap_err().0.contains("none"));
        let odd = SCHEMATIC.replace(" master ", " m/aster ");
        assert!(storage_nodes(&odd, "asterpad__dff_1", &pins).is_err());
    }

    // The drawn cell buffers D, so its master lies behind D's inverter
    #[test]
    fn master_is_found_behind_the_data_inverter() {
        let pins = pins(dff()).unwrap();
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../cells/asterpad__dff_1/asterpad__dff_1.spice");
        let text = read_text(&path).unwrap();
        assert_eq!(storage_nodes(&text, "asterpad__dff_1", &pins).unwrap(), ("slave_bar".to_string(), "master".to_string(), true));
        let unshared = text.replacen("data_bar D VGND", "data_low D VGND", 1);
        assert!(storage_nodes(&unshared, "asterpad__dff_1", &pins).unwrap_err().0.contains("data inverter's output"), "{unshared}");
    }
}
