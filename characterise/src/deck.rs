// ------------------------------------------------------------------------------
// deck.rs   one ngspice deck for each cell and corner
// ------------------------------------------------------------------------------

use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::catalog::{CellSpec, Rail};
use crate::corner::Corner;
use crate::error::{fail, Result};
use crate::grid::{TableIndex, THRESHOLDS};
use crate::logic::{self, Arc, State};
use crate::netlist::Netlist;
use crate::ngspice::{DONE, POINT};
use study::bound;

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

pub const TRANSIENT_OPTIONS: &str = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1";
pub const LEAKAGE_GMIN: f64 = 1e-18;
pub const LEAKAGE_OPTIONS: &str = "gmin=1e-18 abstol=1e-16 itl1=1000";

// Settling band, share of swing
pub const SETTLED: f64 = 0.01;

// Own output load for estimates
const OWN_LOAD: f64 = 5e-15;
pub const LEAD: f64 = 0.2e-9;

// Wait for an output to settle into a load
pub fn settling(drive_ohms: f64, load: f64) -> f64 {
    15.0 * drive_ohms * (load + OWN_LOAD) + 0.5e-9
}

// Time that an output takes for an edge
pub fn edge_time(ramp: f64, drive_ohms: f64, load: f64) -> f64 {
    ramp + 2.0 * drive_ohms * (load + OWN_LOAD)
}

pub fn models(pdk_root: &Path) -> PathBuf {
    pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice")
}

pub fn rail_volts(rail: Rail, corner: &Corner) -> f64 {
    match rail {
        Rail::Vdd => corner.vdd,
        Rail::Ground => 0.0,
    }
}

// Deck node of a port
pub fn node(port: &str) -> String {
    let lower = port.to_ascii_lowercase();
    if lower == "0" || lower == "gnd" {
        format!("{lower}_")
    } else {
        lower
    }
}

// ------------------------------------------------------------------------------
// Plan
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Window {
    pub input_rises: bool,
    pub output_rises: bool,
    // Start of the input ramp
    pub ramp_start: f64,
    pub start: f64,
    pub end: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Transient {
    pub arc: usize,
    pub side: usize,
    pub slew: usize,
    pub load: usize,
    pub label: String,
    pub prefix: String,
    pub ramp: f64,
    pub windows: [Window; 2],
    pub stop: f64,
    pub step: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Static {
    pub state: State,
    pub label: String,
    pub prefix: String,
}

// Supply or input DC source
#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub port: String,
    pub volts: f64,
    pub is_input: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub cell: String,
    pub corner: Corner,
    pub table_index: TableIndex,
    pub arcs: Vec<Arc>,
    pub transients: Vec<Transient>,
    pub statics: Vec<Static>,
    pub supplies: Vec<Source>,
    pub deck: String,
    pub expected: Vec<(String, String)>,
}

impl Plan {
    // Transients and operating points
    pub fn points(&self) -> usize {
        self.transients.len() + self.statics.len()
    }
}

pub fn measure(prefix: &str, what: &str, edge: usize) -> String {
    format!("{prefix}{what}{}", edge + 1)
}

pub fn leakage_name(prefix: &str, port: &str) -> String {
    format!("{prefix}{}", node(port))
}

fn input_volts(spec: &CellSpec, corner: &Corner) -> f64 {
    spec.primary(crate::catalog::PgType::PrimaryPower).map(|pin| rail_volts(pin.rail, corner)).unwrap_or(corner.vdd)
}

fn transient(spec: &CellSpec, arc: (usize, &Arc), side: usize, slew: (usize, f64), load: (usize, f64)) -> Transient {
    let ramp = THRESHOLDS.ramp(slew.1);
    let edge = edge_time(ramp, spec.drive_ohms, load.1);
    let settle = settling(spec.drive_ohms, load.1);
    let guard = (settle / 10.0).min(0.05e-9);
    let first = LEAD;
    let second = first + ramp + settle;
    let stop = second + ramp + settle;
    let window = |input_rises: bool, ramp_start: f64, start: f64, end: f64| Window {
        input_rises,
        output_rises: arc.1.sense.output_rises(input_rises),
        ramp_start,
        start,
        end,
    };
    let side_text = logic::when(&arc.1.sides[side]);
    Transient {
        arc: arc.0,
        side,
        slew: slew.0,
        load: load.0,
        label: format!(
            "{} to {}{}, slew {} ns, load {} pF",
            arc.1.input,
            arc.1.output,
            if side_text.is_empty() { String::new() } else { format!(" when {side_text}") },
            crate::grid::tidy(slew.1 * 1e9),
            crate::grid::tidy(load.1 * 1e12)
        ),
        prefix: format!("m{}_{}_{}_{}_", arc.0, side, slew.0, load.0),
        ramp,
        windows: [window(true, first, first / 2.0, second - guard), window(false, second, second - guard, stop - guard)],
        stop,
        step: edge / 20.0,
    }
}

pub fn plan(spec: &CellSpec, corner: &Corner, netlist: &Netlist, table_index: &TableIndex, models: &Path) -> Result<Plan> {
    table_index.check()?;
    netlist.check(spec)?;
    let arcs = logic::arcs(spec)?;
    let mut transients = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        for side in 0..arc.sides.len() {
            for (slew_index, slew) in table_index.slews.iter().enumerate() {
                for (load_index, load) in table_index.loads.iter().enumerate() {
                    transients.push(transient(spec, (index, arc), side, (slew_index, *slew), (load_index, *load)));
                }
            }
        }
    }
    let statics = logic::states(spec.inputs)
        .into_iter()
        .enumerate()
        .map(|(index, state)| {
            let when = logic::when(&state);
            Static { label: format!("leakage {}", if when.is_empty() { "state" } else { when.as_str() }), prefix: format!("lk{index}_"), state }
        })
        .collect::<Vec<_>>();
    let supplies = netlist
        .ports
        .iter()
        .filter_map(|port| spec.power_pin(port).map(|pin| Source { port: port.clone(), volts: rail_volts(pin.rail, corner), is_input: false }))
        .collect::<Vec<_>>();
    let mut plan = Plan {
        cell: spec.name.to_string(),
        corner: corner.clone(),
        table_index: table_index.clone(),
        arcs,
        transients,
        statics,
        supplies,
        deck: String::new(),
        expected: Vec::new(),
    };
    write_deck(&mut plan, spec, netlist, models)?;
    Ok(plan)
}

// ------------------------------------------------------------------------------
// Deck text
// ------------------------------------------------------------------------------

fn pwl(points: &[(f64, f64)]) -> String {
    points.iter().map(|(time, volts)| format!("{time:.6e} {volts:.6}")).collect::<Vec<_>>().join(" ")
}

fn level(high: bool, volts: f64) -> f64 {
    if high {
        volts
    } else {
        0.0
    }
}

fn write_deck(plan: &mut Plan, spec: &CellSpec, netlist: &Netlist, models: &Path) -> Result<()> {
    let corner = plan.corner.clone();
    let high = input_volts(spec, &corner);
    let output_high = high;
    let mut deck = String::new();
    let mut expected = Vec::new();
    let path_text = |path: &Path| path.display().to_string();
    if path_text(models).contains('"') || path_text(&netlist.path).contains('"') {
        return fail("a path of the deck holds a quote");
    }

    // Header and circuit
    writeln!(deck, "* {} at {}: timing, capacitance, energy and leakage", spec.name, corner.name).unwrap();
    writeln!(deck, ".lib \"{}\" {}", path_text(models), corner.process).unwrap();
    writeln!(deck, ".temp {}", corner.temp).unwrap();
    writeln!(deck, ".param vdd={}", corner.vdd).unwrap();
    for (name, value) in &corner.params {
        writeln!(deck, ".param {name}={value}").unwrap();
    }
    writeln!(deck, ".option seed=1 noinit {TRANSIENT_OPTIONS}").unwrap();
    writeln!(deck, ".include \"{}\"", path_text(&netlist.path)).unwrap();
    let nodes: Vec<String> = netlist.ports.iter().map(|port| node(port)).collect();
    writeln!(deck, "xdut {} {}", nodes.join(" "), netlist.name).unwrap();
    for source in &plan.supplies {
        writeln!(deck, "v{} {} 0 {}", node(&source.port), node(&source.port), source.volts).unwrap();
    }
    for input in spec.inputs {
        writeln!(deck, "v{} {} 0 pwl(0 0 1 0)", node(input), node(input)).unwrap();
    }
    for output in spec.outputs {
        let pin = node(output.name);
        writeln!(deck, "vload_{pin} {pin} load_{pin} 0").unwrap();
        writeln!(deck, "cload_{pin} load_{pin} 0 1f").unwrap();
    }

    // Transients
    writeln!(deck, ".control").unwrap();
    writeln!(deck, "set num_threads=1").unwrap();
    let energised: Vec<&Source> = plan.supplies.iter().filter(|source| source.volts != 0.0).collect();
    for run in &plan.transients {
        let arc = &plan.arcs[run.arc];
        let side = &arc.sides[run.side];
        let input = node(&arc.input);
        let output = node(&arc.output);
        writeln!(deck, "echo \"{POINT} {}\"", run.prefix).unwrap();
        let [first, second] = &run.windows;
        let wave = [
            (0.0, 0.0),
            (first.ramp_start, 0.0),
            (first.ramp_start + run.ramp, high),
            (second.ramp_start, high),
            (second.ramp_start + run.ramp, 0.0),
            (run.stop * 2.0, 0.0),
        ];
        writeln!(deck, "alter @v{input}[pwl] = [ {} ]", pwl(&wave)).unwrap();
        for (pin, value) in side {
            let volts = level(*value, high);
            writeln!(deck, "alter @v{}[pwl] = [ {} ]", node(pin), pwl(&[(0.0, volts), (run.stop * 2.0, volts)])).unwrap();
        }
        for pin in spec.outputs {
            writeln!(deck, "alter cload_{} = {:.6e}", node(pin.name), plan.table_index.loads[run.load]).unwrap();
        }
        let times: Vec<f64> = wave.iter().map(|(time, _)| *time).collect();
        let analysis = bound::Transient { step: run.step, stop: run.stop, max_step: run.step, breakpoints: bound::breakpoints(&times, run.stop) };
        deck.push_str(&analysis.text());
        for (edge, window) in run.windows.iter().enumerate() {
            let way = |rises: bool| if rises { "rise" } else { "fall" };
            let mut name = |what: &str| {
                let name = measure(&run.prefix, what, edge);
                expected.push((name.clone(), run.label.clone()));
                name
            };
            let (start, end) = (window.start, window.end);
            writeln!(
                deck,
                "meas tran {} trig v({input}) val={:.6} {}=1 td={start:.6e} targ v({output}) val={:.6} {}=1 td={start:.6e}",
                name("d"),
                high * THRESHOLDS.input,
                way(window.input_rises),
                output_high * THRESHOLDS.output,
                way(window.output_rises)
            )
            .unwrap();
            let (from, to) = if window.output_rises {
                (THRESHOLDS.slew_lower, THRESHOLDS.slew_upper)
            } else {
                (THRESHOLDS.slew_upper, THRESHOLDS.slew_lower)
            };
            let output_way = way(window.output_rises);
            writeln!(
                deck,
                "meas tran {} trig v({output}) val={:.6} {output_way}=1 td={start:.6e} targ v({output}) val={:.6} {output_way}=1 td={start:.6e}",
                name("s"),
                output_high * from,
                output_high * to
            )
            .unwrap();
            writeln!(deck, "meas tran {} integ i(v{input}) from={start:.6e} to={end:.6e}", name("qi")).unwrap();
            writeln!(deck, "meas tran {} find i(v{input}) at={end:.6e}", name("ii")).unwrap();
            for source in &energised {
                let supply = node(&source.port);
                writeln!(deck, "meas tran {} integ i(v{supply}) from={start:.6e} to={end:.6e}", name(&format!("q{supply}"))).unwrap();
                writeln!(deck, "meas tran {} find i(v{supply}) at={end:.6e}", name(&format!("i{supply}"))).unwrap();
            }
            writeln!(deck, "meas tran {} integ i(vload_{output}) from={start:.6e} to={end:.6e}", name("ql")).unwrap();
            writeln!(deck, "meas tran {} find v({output}) at={end:.6e}", name("v")).unwrap();
        }
        writeln!(deck, "destroy all").unwrap();
    }

    // Leakage in every static state
    writeln!(deck, "option {LEAKAGE_OPTIONS}").unwrap();
    for state in &plan.statics {
        writeln!(deck, "echo \"{POINT} {}\"", state.prefix).unwrap();
        for (pin, value) in &state.state {
            let volts = level(*value, high);
            writeln!(deck, "alter @v{}[pwl] = [ {} ]", node(pin), pwl(&[(0.0, volts), (1.0, volts)])).unwrap();
        }
        deck.push_str(&bound::operating_point());
        let ports = plan.supplies.iter().map(|source| source.port.as_str()).chain(spec.inputs.iter().copied());
        for port in ports {
            let name = leakage_name(&state.prefix, port);
            writeln!(deck, "let {name} = i(v{})", node(port)).unwrap();
            writeln!(deck, "print {name}").unwrap();
            expected.push((name, state.label.clone()));
        }
        writeln!(deck, "destroy all").unwrap();
    }
    writeln!(deck, "echo \"{DONE}\"").unwrap();
    writeln!(deck, "quit").unwrap();
    writeln!(deck, ".endc").unwrap();
    writeln!(deck, ".end").unwrap();
    plan.deck = deck;
    plan.expected = expected;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    fn corner() -> Corner {
        Corner { name: "tt".into(), process: "tt".into(), temp: 25.0, vdd: 3.3, params: BTreeMap::new() }
    }

    fn inverter() -> Netlist {
        Netlist {
            path: PathBuf::from("cases/inv.spice"),
            name: "asterpad__inv_1".into(),
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect(),
            devices: 2,
        }
    }

    #[test]
    fn inverter_deck_covers_the_index() {
        let spec = crate::catalog::find("asterpad__inv_1").unwrap();
        let table_index = TableIndex::library();
        let plan = plan(spec, &corner(), &inverter(), &table_index, Path::new("models.lib")).unwrap();
        assert_eq!(plan.transients.len(), table_index.slews.len() * table_index.loads.len());
        assert_eq!(plan.statics.len(), 2);
        assert_eq!(plan.deck.matches("\ntran ").count(), plan.transients.len());
        assert_eq!(plan.deck.matches("\nop\n").count(), 2);
        let bounds = bound::read(&plan.deck).unwrap();
        assert_eq!(bounds.analyses.len(), plan.points());
        assert!(!bounds.conditional);
        assert_eq!(plan.points(), plan.transients.len() + 2);
        assert!(plan.deck.contains(".lib \"models.lib\" tt"));
        assert!(plan.deck.contains("option gmin=1e-18"));
        assert!(plan.deck.contains("xdut a vgnd vnb vpb vpwr y asterpad__inv_1"));
        assert!(plan.deck.trim_end().ends_with(".end"));
        let names: std::collections::BTreeSet<&String> = plan.expected.iter().map(|(name, _)| name).collect();
        assert_eq!(names.len(), plan.expected.len());
    }

    #[test]
    fn edges_follow_the_sense() {
        let spec = crate::catalog::find("asterpad__inv_1").unwrap();
        let plan = plan(spec, &corner(), &inverter(), &TableIndex::library(), Path::new("models.lib")).unwrap();
        let run = &plan.transients[0];
        assert!(run.windows[0].input_rises && !run.windows[0].output_rises);
        assert!(!run.windows[1].input_rises && run.windows[1].output_rises);
        assert!(run.windows[0].end < run.windows[1].ramp_start && run.windows[1].end < run.stop);
    }

    #[test]
    fn windows_grow_with_load() {
        let spec = crate::catalog::find("asterpad__inv_1").unwrap();
        let plan = plan(spec, &corner(), &inverter(), &TableIndex::library(), Path::new("models.lib")).unwrap();
        let light = plan.transients.iter().find(|run| run.slew == 0 && run.load == 0).unwrap();
        let heavy = plan.transients.iter().find(|run| run.slew == 0 && run.load == plan.table_index.loads.len() - 1).unwrap();
        assert!(heavy.stop > 10.0 * light.stop);
    }

    #[test]
    fn netlist_with_other_ports_is_refused() {
        let spec = crate::catalog::find("asterpad__tie_1").unwrap();
        assert!(plan(spec, &corner(), &inverter(), &TableIndex::library(), Path::new("models.lib")).is_err());
    }
}
