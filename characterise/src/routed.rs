// ------------------------------------------------------------------------------
// routed.rs   one routed path in ngspice beside OpenSTA
// ------------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::catalog::{self, CellSpec, Rail};
use crate::corner::Corner;
use crate::deck::{node, SETTLED, TRANSIENT_OPTIONS};
use crate::error::{fail, Error, Result};
use crate::grid::THRESHOLDS;
use crate::logic::{self, Sense, State};
use crate::netlist::{self, Netlist};
use crate::ngspice::{self, DONE, POINT};
use crate::run::netlist_path;
use crate::sdc::{self, Sdc};
use crate::sta::{self, Edge, PathReport};
use crate::spef::{self, Direction, Spef, Terminal};
use study::bound;

// ngspice against OpenSTA, as a share of OpenSTA's delay
pub const BOUND: f64 = 0.10;

// Each edge's window is this many times OpenSTA's longer delay plus the
// floor, so that a path twice as slow as reported still settles inside it.
const SETTLE_FACTOR: f64 = 3.0;
const SETTLE_FLOOR: f64 = 1e-9;
const LEAD: f64 = 0.2e-9;
const STEPS_PER_SLEW: f64 = 20.0;

// One transient holds both edges

const SUPPLY: &str = "vpwr";
const GROUND: &str = "0";

// ------------------------------------------------------------------------------
// Path circuit
// ------------------------------------------------------------------------------

// Input pin on a path net other than the next one along the path
#[derive(Debug, Clone, PartialEq)]
pub struct Load {
    pub instance: String,
    pub spec: &'static CellSpec,
    pub pin: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathNet {
    pub name: String,
    // SPEF total, coupling included
    pub wire: f64,
    // Output ports with their SDC pin loads
    pub ports: Vec<(String, f64)>,
    pub loads: Vec<Load>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathCell {
    pub instance: String,
    pub spec: &'static CellSpec,
    pub input: String,
    pub output: String,
    pub sense: Sense,
    // Side inputs that pass the edge
    pub side: State,
}

// Cells in order, and the nets before, between and after them
#[derive(Debug, Clone, PartialEq)]
pub struct RoutedPath {
    pub start: String,
    pub end: String,
    pub transition: f64,
    pub cells: Vec<PathCell>,
    pub nets: Vec<PathNet>,
}

impl RoutedPath {
    pub fn rises(&self, net: usize, start_rises: bool) -> bool {
        self.cells[..net].iter().fold(start_rises, |rises, cell| cell.sense.output_rises(rises))
    }

    pub fn cell_names(&self) -> BTreeSet<&'static str> {
        let path = self.cells.iter().map(|cell| cell.spec.name);
        let loads = self.nets.iter().flat_map(|net| net.loads.iter().map(|load| load.spec.name));
        path.chain(loads).collect()
    }
}

fn terminal_text(terminal: &Terminal) -> String {
    match terminal {
        Terminal::Pin { instance, pin } => format!("{instance}/{pin}"),
        Terminal::Port(port) => format!("port {port}"),
    }
}

fn path_cell(stage: &sta::Stage, source: &str) -> Result<PathCell> {
    let place = format!("{source}: {} ({})", stage.instance, stage.cell);
    let spec = catalog::find(&stage.cell).map_err(|error| error.context(&place))?;
    let arcs = logic::arcs(spec).map_err(|error| error.context(&place))?;
    let Some(arc) = arcs.iter().find(|arc| arc.input.eq_ignore_ascii_case(&stage.input) && arc.output.eq_ignore_ascii_case(&stage.output)) else {
        return fail(format!("{place} has no timing arc from {} to {}", stage.input, stage.output));
    };
    let [side] = arc.sides.as_slice() else {
        return fail(format!(
            "{place}: {} to {} passes under {} side-input states, and the report does not say which one OpenSTA took",
            stage.input,
            stage.output,
            arc.sides.len()
        ));
    };
    Ok(PathCell {
        instance: stage.instance.clone(),
        spec,
        input: arc.input.clone(),
        output: arc.output.clone(),
        sense: arc.sense,
        side: side.clone(),
    })
}

// The SPEF must join each net's driver on the path to the next pin on it,
// with the cells that the report names.
fn path_net(spef: &Spef, sdc: &Sdc, name: &str, ends: [(&Terminal, Option<&str>); 2], source: &str) -> Result<PathNet> {
    let [(driver, driver_cell), (next, next_cell)] = ends;
    let net = spef.net(name)?;
    let place = format!("{}: net {name} at line {}", spef.source, net.line);
    let mut found = PathNet { name: name.to_string(), wire: net.capacitance, ports: Vec::new(), loads: Vec::new() };
    let (mut driven, mut reached) = (false, false);
    for connection in &net.connections {
        let here = format!("{}: line {}: {}", spef.source, connection.line, terminal_text(&connection.terminal));
        // Pins drive out and load in, ports the other way round
        let toward = |terminal: &Terminal, out: bool| match terminal {
            Terminal::Pin { .. } if out => Direction::Output,
            Terminal::Pin { .. } => Direction::Input,
            Terminal::Port(_) if out => Direction::Input,
            Terminal::Port(_) => Direction::Output,
        };
        let is_path = &connection.terminal == driver || &connection.terminal == next;
        if is_path && connection.direction != toward(&connection.terminal, &connection.terminal == driver) {
            return fail(format!("{here} has direction {:?}, which does not fit its place on the path", connection.direction));
        }
        let cell = if &connection.terminal == driver { driver_cell } else { next_cell };
        if is_path && connection.cell.as_deref() != cell {
            return fail(format!("{here} is of cell {}, but {source} names {}", connection.cell.as_deref().unwrap_or("none"), cell.unwrap_or("none")));
        }
        if &connection.terminal == driver {
            driven = true;
            continue;
        }
        if &connection.terminal == next {
            reached = true;
            if matches!(next, Terminal::Pin { .. }) {
                continue;
            }
        }
        match (&connection.terminal, connection.direction) {
            (Terminal::Port(port), Direction::Output) => found.ports.push((port.clone(), sdc.pin_load(port)?)),
            (Terminal::Pin { instance, pin }, Direction::Input) => {
                let Some(cell) = &connection.cell else { return fail(format!("{here} names no cell (*D)")) };
                let spec = catalog::find(cell).map_err(|error| error.context(&here))?;
                let Some(input) = spec.inputs.iter().find(|input| input.eq_ignore_ascii_case(pin)) else {
                    return fail(format!("{here}: {pin} is no input of {cell}"));
                };
                found.loads.push(Load { instance: instance.clone(), spec, pin: input.to_string() });
            }
            (_, Direction::Output) => return fail(format!("{here} drives net {name} beside {}", terminal_text(driver))),
            (_, Direction::Input) => return fail(format!("{here} drives net {name} from outside beside {}", terminal_text(driver))),
            (_, Direction::Both) => return fail(format!("{here} is bidirectional, which the path deck does not model")),
        }
    }
    if !driven {
        return fail(format!("{place} does not connect {}, which drives it in {source}", terminal_text(driver)));
    }
    if !reached {
        return fail(format!("{place} does not connect {}, which follows it in {source}", terminal_text(next)));
    }
    Ok(found)
}

pub fn routed_path(report: &PathReport, spef: &Spef, sdc: &Sdc) -> Result<RoutedPath> {
    let transition = sdc.input_transition(&report.start)?;
    let cells = report.stages.iter().map(|stage| path_cell(stage, &report.source)).collect::<Result<Vec<_>>>()?;
    let mut nets = Vec::new();
    for index in 0..=report.stages.len() {
        let (name, driver, driver_cell) = match index {
            0 => (report.start_net(), Terminal::Port(report.start.clone()), None),
            _ => {
                let stage = &report.stages[index - 1];
                (stage.output_net.as_str(), Terminal::Pin { instance: stage.instance.clone(), pin: stage.output.clone() }, Some(stage.cell.as_str()))
            }
        };
        let (next, next_cell) = match report.stages.get(index) {
            Some(stage) => (Terminal::Pin { instance: stage.instance.clone(), pin: stage.input.clone() }, Some(stage.cell.as_str())),
            None => (Terminal::Port(report.end.clone()), None),
        };
        nets.push(path_net(spef, sdc, name, [(&driver, driver_cell), (&next, next_cell)], &report.source)?);
    }
    Ok(RoutedPath { start: report.start.clone(), end: report.end.clone(), transition, cells, nets })
}

// ------------------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub edge: Edge,
    pub ramp_start: f64,
    pub start: f64,
    pub end: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub corner: Corner,
    pub high: f64,
    pub ramp: f64,
    pub windows: [Window; 2],
    pub stop: f64,
    pub step: f64,
    pub deck: String,
    pub expected: Vec<(String, String)>,
}

pub fn arrival_name(window: usize, net: usize) -> String {
    format!("a{window}_{net}")
}

pub fn level_name(window: usize, net: usize) -> String {
    format!("v{window}_{net}")
}

fn net_node(index: usize) -> String {
    format!("n{index}")
}

fn rail_node(rail: Rail) -> &'static str {
    match rail {
        Rail::Vdd => SUPPLY,
        Rail::Ground => GROUND,
    }
}

// Nodes in the subcircuit's port order. Inputs that connect gives no node are
// tied to ground, and outputs get a node of their own.
fn instance_nodes(spec: &CellSpec, netlist: &Netlist, instance: &str, connect: &dyn Fn(&str) -> Option<String>) -> Result<Vec<String>> {
    netlist
        .ports
        .iter()
        .map(|port| {
            if let Some(pin) = spec.power_pin(port) {
                return Ok(rail_node(pin.rail).to_string());
            }
            if let Some(found) = connect(port) {
                return Ok(found);
            }
            if spec.inputs.iter().any(|input| input.eq_ignore_ascii_case(port)) {
                return Ok(GROUND.to_string());
            }
            if spec.outputs.iter().any(|output| output.name.eq_ignore_ascii_case(port)) {
                return Ok(format!("{instance}_{}", node(port)));
            }
            fail(format!("{}: port {port} of {} is neither a pin nor a supply", netlist.path.display(), spec.name))
        })
        .collect()
}

// OpenSTA's longer delay of the two edges
pub fn longest(reports: &[PathReport]) -> f64 {
    reports.iter().map(PathReport::delay).fold(0.0, f64::max)
}

// Least slew on the path, the input ramp's among them
pub fn least_slew(reports: &[PathReport], transition: f64) -> f64 {
    reports.iter().map(|report| report.least_slew).fold(transition, f64::min)
}

fn quoted(path: &Path) -> Result<String> {
    let text = path.display().to_string();
    if text.contains('"') {
        return fail(format!("the path {text} holds a quote"));
    }
    Ok(text)
}

pub fn plan(path: &RoutedPath, corner: &Corner, reports: &[PathReport], netlists: &BTreeMap<String, Netlist>, models: &Path) -> Result<Plan> {
    let high = corner.vdd;
    let ramp = THRESHOLDS.ramp(path.transition);
    let settle = SETTLE_FACTOR * longest(reports) + SETTLE_FLOOR;
    let guard = (settle / 10.0).min(0.05e-9);
    let second = LEAD + ramp + settle;
    let stop = second + ramp + settle;
    let step = least_slew(reports, path.transition) / STEPS_PER_SLEW;
    let windows = [
        Window { edge: Edge::Rise, ramp_start: LEAD, start: LEAD / 2.0, end: second - guard },
        Window { edge: Edge::Fall, ramp_start: second, start: second - guard, end: stop - guard },
    ];
    let netlist_of = |spec: &CellSpec| netlists.get(spec.name).ok_or_else(|| Error::new(format!("no netlist of {} was read", spec.name)));
    let mut deck = String::new();

    // Header and supplies
    writeln!(deck, "* Routed path {} to {} at {}", path.start, path.end, corner.name).unwrap();
    writeln!(deck, ".lib \"{}\" {}", quoted(models)?, corner.process).unwrap();
    writeln!(deck, ".temp {}", corner.temp).unwrap();
    writeln!(deck, ".param vdd={}", corner.vdd).unwrap();
    for (name, value) in &corner.params {
        writeln!(deck, ".param {name}={value}").unwrap();
    }
    writeln!(deck, ".option seed=1 noinit {TRANSIENT_OPTIONS}").unwrap();
    for name in path.cell_names() {
        let netlist = netlists.get(name).ok_or_else(|| Error::new(format!("no netlist of {name} was read")))?;
        writeln!(deck, ".include \"{}\"", quoted(&netlist.path)?).unwrap();
    }
    writeln!(deck, "v{SUPPLY} {SUPPLY} 0 {high}").unwrap();

    // Start port: rise, then fall
    let [first, last] = &windows;
    let wave = [
        (0.0, 0.0),
        (first.ramp_start, 0.0),
        (first.ramp_start + ramp, high),
        (last.ramp_start, high),
        (last.ramp_start + ramp, 0.0),
        (stop * 2.0, 0.0),
    ];
    let corners: Vec<String> = wave.iter().map(|(time, volts)| format!("{time:.6e} {volts:.6}")).collect();
    writeln!(deck, "* {}: {:.4} ns from 20 to 80 %", path.start, path.transition * 1e9).unwrap();
    writeln!(deck, "vstart {} 0 pwl({})", net_node(0), corners.join(" ")).unwrap();

    // Path cells
    for (index, cell) in path.cells.iter().enumerate() {
        let connect = |port: &str| -> Option<String> {
            if port.eq_ignore_ascii_case(&cell.input) {
                return Some(net_node(index));
            }
            if port.eq_ignore_ascii_case(&cell.output) {
                return Some(net_node(index + 1));
            }
            let level = cell.side.iter().find(|(pin, _)| pin.eq_ignore_ascii_case(port)).map(|(_, high)| *high)?;
            Some(if level { SUPPLY } else { GROUND }.to_string())
        };
        let name = format!("xc{index}");
        let nodes = instance_nodes(cell.spec, netlist_of(cell.spec)?, &name, &connect)?;
        writeln!(deck, "* {} {}, {} to {}", cell.instance, cell.spec.name, cell.input, cell.output).unwrap();
        writeln!(deck, "{name} {} {}", nodes.join(" "), cell.spec.name).unwrap();
    }

    // Nets: wire, ports and other loads
    for (index, net) in path.nets.iter().enumerate() {
        let here = net_node(index);
        writeln!(deck, "* net {}: {:.4} fF of wire, coupling counted to ground", net.name, net.wire * 1e15).unwrap();
        writeln!(deck, "cw{index} {here} 0 {:.6e}", net.wire).unwrap();
        for (port_index, (port, load)) in net.ports.iter().enumerate() {
            writeln!(deck, "* port {port}: {:.4} fF pin load", load * 1e15).unwrap();
            writeln!(deck, "cp{index}_{port_index} {here} 0 {load:.6e}").unwrap();
        }
        for (load_index, load) in net.loads.iter().enumerate() {
            let connect = |port: &str| port.eq_ignore_ascii_case(&load.pin).then(|| here.clone());
            let name = format!("xl{index}_{load_index}");
            let nodes = instance_nodes(load.spec, netlist_of(load.spec)?, &name, &connect)?;
            writeln!(deck, "* load {}/{} ({})", load.instance, load.pin, load.spec.name).unwrap();
            writeln!(deck, "{name} {} {}", nodes.join(" "), load.spec.name).unwrap();
        }
    }

    // One transient, both edges
    let mut expected = Vec::new();
    let way = |rises: bool| if rises { "rise" } else { "fall" };
    writeln!(deck, ".control").unwrap();
    writeln!(deck, "set num_threads=1").unwrap();
    writeln!(deck, "echo \"{POINT} path at {}\"", corner.name).unwrap();
    let times: Vec<f64> = wave.iter().map(|(time, _)| *time).collect();
    deck.push_str(&bound::Transient { step, stop, max_step: step, breakpoints: bound::breakpoints(&times, stop) }.text());
    for (window_index, window) in windows.iter().enumerate() {
        let label = format!("{} start edge at {}", window.edge.word(), corner.name);
        let start_way = way(window.edge.rises());
        for net in 1..path.nets.len() {
            let (start, end) = (window.start, window.end);
            let name = arrival_name(window_index, net);
            writeln!(
                deck,
                "meas tran {name} trig v({}) val={:.6} {start_way}=1 td={start:.6e} targ v({}) val={:.6} {}=1 td={start:.6e}",
                net_node(0),
                high * THRESHOLDS.input,
                net_node(net),
                high * THRESHOLDS.output,
                way(path.rises(net, window.edge.rises()))
            )
            .unwrap();
            expected.push((name, format!("{label}, net {}", path.nets[net].name)));
            let name = level_name(window_index, net);
            writeln!(deck, "meas tran {name} find v({}) at={end:.6e}", net_node(net)).unwrap();
            expected.push((name, format!("{label}, net {}", path.nets[net].name)));
        }
    }
    writeln!(deck, "echo \"{DONE}\"").unwrap();
    writeln!(deck, "quit").unwrap();
    writeln!(deck, ".endc").unwrap();
    writeln!(deck, ".end").unwrap();
    Ok(Plan { corner: corner.clone(), high, ramp, windows, stop, step, deck, expected })
}

// ------------------------------------------------------------------------------
// Measures
// ------------------------------------------------------------------------------

// Arrival at each net after the start's 50 % crossing, by window
pub fn arrivals(path: &RoutedPath, plan: &Plan, values: &BTreeMap<String, f64>) -> Result<[Vec<f64>; 2]> {
    let mut found = [vec![0.0], vec![0.0]];
    for (window_index, window) in plan.windows.iter().enumerate() {
        let length = window.end - window.start;
        for net in 1..path.nets.len() {
            let place = format!("net {} after the {} start edge at {}", path.nets[net].name, window.edge.word(), plan.corner.name);
            let get = |name: String| values.get(&name).copied().ok_or_else(|| Error::new(format!("no value of {name}, {place}")));
            let arrival = get(arrival_name(window_index, net))?;
            if !(arrival > -plan.ramp / 2.0 && arrival < length) {
                return fail(format!("arrival at {place} is {:.4} ns, outside -{:.4} to {:.4} ns", arrival * 1e9, plan.ramp / 2e9, length * 1e9));
            }
            let target = if path.rises(net, window.edge.rises()) { plan.high } else { 0.0 };
            let level = get(level_name(window_index, net))?;
            if (level - target).abs() > SETTLED * plan.high {
                return fail(format!("{place} is at {level:.4} V at the window's end, not within {} % of {target} V", SETTLED * 100.0));
            }
            found[window_index].push(arrival);
        }
    }
    Ok(found)
}

// ------------------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub corner: String,
    pub edge: Edge,
    pub sta: f64,
    pub spice: f64,
}

pub fn agrees(sta: f64, spice: f64) -> bool {
    sta > 0.0 && spice.is_finite() && (spice - sta).abs() <= BOUND * sta
}

impl Row {
    pub fn ratio(&self) -> f64 {
        self.spice / self.sta
    }

    pub fn agrees(&self) -> bool {
        agrees(self.sta, self.spice)
    }
}

// Furthest from OpenSTA either way
pub fn worst(rows: &[Row]) -> Option<&Row> {
    rows.iter().fold(None, |worst: Option<&Row>, row| match worst {
        Some(other) if (other.ratio() - 1.0).abs() >= (row.ratio() - 1.0).abs() => Some(other),
        _ => Some(row),
    })
}

pub fn judge(rows: &[Row]) -> Result<()> {
    if rows.is_empty() {
        return fail("no path delay was compared");
    }
    let misses: Vec<String> = rows
        .iter()
        .filter(|row| !row.agrees())
        .map(|row| {
            format!(
                "{} {}: ngspice {:.4} ns against OpenSTA {:.4} ns, ratio {:.3}",
                row.corner,
                row.edge.word(),
                row.spice * 1e9,
                row.sta * 1e9,
                row.ratio()
            )
        })
        .collect();
    if misses.is_empty() {
        Ok(())
    } else {
        fail(format!("path delay differs from OpenSTA by more than {:.0} %: {}", BOUND * 100.0, misses.join("; ")))
    }
}

// ------------------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------------------

pub struct Setting<'a> {
    pub reports: &'a Path,
    pub spef: &'a Path,
    pub sdc: &'a Path,
    pub netlists: &'a Path,
    pub models: &'a Path,
    pub work: &'a Path,
    pub corners: &'a [Corner],
}

#[derive(Debug, Clone)]
pub struct CornerRun {
    pub corner: Corner,
    pub path: RoutedPath,
    // Rise, then fall
    pub reports: [PathReport; 2],
    pub arrivals: [Vec<f64>; 2],
    pub seconds: f64,
}

#[derive(Debug, Clone)]
pub struct Outcome {
    pub runs: Vec<CornerRun>,
}

impl Outcome {
    pub fn rows(&self) -> Vec<Row> {
        let mut found = Vec::new();
        for run in &self.runs {
            for (window, report) in run.reports.iter().enumerate() {
                let spice = *run.arrivals[window].last().expect("the end net");
                found.push(Row { corner: run.corner.name.clone(), edge: report.edge, sta: report.delay(), spice });
            }
        }
        found
    }
}

pub fn report_path(folder: &Path, corner: &str, edge: Edge) -> PathBuf {
    folder.join(format!("path_{corner}_{}.json", edge.word()))
}

fn whole(path: &Path) -> Result<PathBuf> {
    std::fs::canonicalize(path).map_err(|error| Error::new(format!("{}: {error}", path.display())))
}

struct Job {
    corner: Corner,
    path: RoutedPath,
    reports: [PathReport; 2],
}

fn simulate(job: Job, netlists: &BTreeMap<String, Netlist>, setting: &Setting) -> Result<CornerRun> {
    let plan = plan(&job.path, &job.corner, &job.reports, netlists, &whole(setting.models)?)?;
    let folder = setting.work.join(format!("path-{}", job.corner.name));
    std::fs::create_dir_all(&folder).map_err(|error| Error::new(format!("{}: {error}", folder.display())))?;
    let started = Instant::now();
    let run = ngspice::run(&whole(&folder)?, "path", &plan.deck)?;
    let arrivals = run.read(|text| arrivals(&job.path, &plan, &ngspice::read_values(text, &plan.expected)?))?;
    Ok(CornerRun { corner: job.corner, path: job.path, reports: job.reports, arrivals, seconds: started.elapsed().as_secs_f64() })
}

// Both edges of a corner must take one path, but each corner may report its
// own. Every input is read before the first ngspice start, and the corners
// run at once.
pub fn run(setting: &Setting) -> Result<Outcome> {
    if setting.corners.is_empty() {
        return fail("no corner to run");
    }
    let spef = spef::read(setting.spef)?;
    let sdc = sdc::read(setting.sdc)?;
    let mut jobs = Vec::new();
    for corner in setting.corners {
        let [rise, fall] = Edge::BOTH.map(|edge| sta::read(&report_path(setting.reports, &corner.name, edge), edge));
        let reports = [rise?, fall?];
        sta::same_path(&reports)?;
        let path = routed_path(&reports[0], &spef, &sdc)?;
        jobs.push(Job { corner: corner.clone(), path, reports });
    }
    let mut netlists = BTreeMap::new();
    for name in jobs.iter().flat_map(|job| job.path.cell_names()) {
        if netlists.contains_key(name) {
            continue;
        }
        let spec = catalog::find(name)?;
        let netlist = netlist::read(&whole(&netlist_path(setting.netlists, name))?, name)?;
        netlist.check(spec)?;
        netlists.insert(name.to_string(), netlist);
    }
    let results: Vec<Result<CornerRun>> = std::thread::scope(|scope| {
        let handles: Vec<_> = jobs
            .into_iter()
            .map(|job| {
                let netlists = &netlists;
                let place = format!("path at {}", job.corner.name);
                scope.spawn(move || simulate(job, netlists, setting).map_err(|error| error.context(place)))
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap_or_else(|_| fail("a corner's thread stopped"))).collect()
    });
    let runs = results.into_iter().collect::<Result<Vec<_>>>()?;
    Ok(Outcome { runs })
}

// ------------------------------------------------------------------------------
// Tables
// ------------------------------------------------------------------------------

pub fn table(outcome: &Outcome) -> String {
    let mut text = String::new();
    writeln!(
        text,
        "Each net carries its SPEF total capacitance to ground, coupling included, and\n\
         its other input pins as cells with their other inputs at ground. Output ports\n\
         carry their SDC pin load. Wire resistance is left out."
    )
    .unwrap();
    writeln!(text, "\n{:<6} {:<6} {:<30} {:>12} {:>12} {:>7}  within", "corner", "edge", "path", "OpenSTA ns", "ngspice ns", "ratio").unwrap();
    let rows = outcome.rows();
    for (row, run) in rows.iter().zip(outcome.runs.iter().flat_map(|run| [run, run])) {
        let within = if row.agrees() { "yes" } else { "NO" };
        let path = format!("{} to {}", run.path.start, run.path.end);
        writeln!(
            text,
            "{:<6} {:<6} {:<30} {:>12.4} {:>12.4} {:>7.3}  {within}",
            row.corner,
            row.edge.word(),
            path,
            row.sta * 1e9,
            row.spice * 1e9,
            row.ratio()
        )
        .unwrap();
    }
    if let Some(row) = worst(&rows) {
        writeln!(text, "Furthest: {} {}, ratio {:.3}; the bound is {:.0} %", row.corner, row.edge.word(), row.ratio(), BOUND * 100.0).unwrap();
    }
    for run in &outcome.runs {
        let path = &run.path;
        writeln!(
            text,
            "\nArrivals at {} after the start's 50 % crossing, ps: {} to {}, {} cells, input transition {:.4} ns, {:.1} s in ngspice",
            run.corner.name,
            path.start,
            path.end,
            path.cells.len(),
            path.transition * 1e9,
            run.seconds
        )
        .unwrap();
        writeln!(text, "{:<24} {:<24} {:>9} {:>9} {:>9} {:>9}", "net", "driver", "STA rise", "ngspice", "STA fall", "ngspice").unwrap();
        for (index, net) in path.nets.iter().enumerate() {
            let (driver, sta) = match index {
                0 => (format!("port {}", path.start), [0.0, 0.0]),
                _ => {
                    let cell = &path.cells[index - 1];
                    let arrival = |report: &PathReport| report.stages[index - 1].output_arrival - report.start_arrival;
                    (format!("{}/{}", cell.instance, cell.output), [arrival(&run.reports[0]), arrival(&run.reports[1])])
                }
            };
            writeln!(
                text,
                "{:<24} {:<24} {:>9.1} {:>9.1} {:>9.1} {:>9.1}",
                net.name,
                driver,
                sta[0] * 1e12,
                run.arrivals[0][index] * 1e12,
                sta[1] * 1e12,
                run.arrivals[1][index] * 1e12
            )
            .unwrap();
        }
        let last = path.nets.len() - 1;
        writeln!(
            text,
            "{:<24} {:<24} {:>9.1} {:>9.1} {:>9.1} {:>9.1}",
            path.end,
            "port",
            run.reports[0].delay() * 1e12,
            run.arrivals[0][last] * 1e12,
            run.reports[1].delay() * 1e12,
            run.arrivals[1][last] * 1e12
        )
        .unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    fn fixture(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/fixtures/characterise/routed").join(name)
    }

    fn report(name: &str, edge: Edge) -> PathReport {
        sta::read(&fixture(name), edge).unwrap()
    }

    fn spef_path() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/cases/characterise/routed/block.spef")
    }

    fn spef_text() -> String {
        crate::error::read_text(&spef_path()).unwrap()
    }

    fn block() -> (Spef, Sdc) {
        (spef::read(&spef_path()).unwrap(), sdc::read(&fixture("6_final.sdc")).unwrap())
    }

    fn corner() -> Corner {
        Corner { name: "tt".into(), process: "tt".into(), temp: 25.0, vdd: 3.3, params: BTreeMap::new() }
    }

    // Hand netlists, which share the extracted port order
    fn netlists() -> BTreeMap<String, Netlist> {
        ["asterpad__inv_1", "asterpad__buf_2"]
            .iter()
            .map(|name| {
                let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/cases/characterise").join(format!("{name}.spice"));
                (name.to_string(), netlist::read(&path, name).unwrap())
            })
            .collect()
    }

    fn row(ratio: f64) -> Row {
        Row { corner: "tt".into(), edge: Edge::Rise, sta: 1.212e-9, spice: 1.212e-9 * ratio }
    }

    // ------------------------------------------------------------------------------
    // Path circuit
    // ------------------------------------------------------------------------------

    #[test]
    fn chain_is_built_from_the_routed_block() {
        let (spef, sdc) = block();
        let path = routed_path(&report("path_tt_rise.json", Edge::Rise), &spef, &sdc).unwrap();
        assert_eq!(path.cells.len(), 12);
        assert_eq!(path.nets.len(), 13);
        assert!((path.transition - 0.2e-9).abs() < 1e-21);
        assert_eq!(path.cells[0].spec.name, "asterpad__buf_2");
        assert_eq!(path.cells[0].sense, Sense::Positive);
        assert_eq!(path.cells[1].sense, Sense::Negative);
        assert!((path.nets[0].wire - 1.0e-15).abs() < 1e-24);
        assert!((path.nets[2].wire - 0.3e-15).abs() < 1e-24);
        assert!(path.nets.iter().all(|net| net.loads.is_empty()));
        assert!(path.nets[..12].iter().all(|net| net.ports.is_empty()));
        assert_eq!(path.nets[12].ports, vec![("chain_out[0]".to_string(), 0.012e-12)]);
        assert!(path.rises(12, true) && !path.rises(12, false));
        assert!(!path.rises(2, true) && path.rises(1, true));
    }

    #[test]
    fn fanout_pins_become_load_cells() {
        let (spef, sdc) = block();
        let path = routed_path(&report("tree_tt_rise.json", Edge::Rise), &spef, &sdc).unwrap();
        assert_eq!(path.cells.len(), 3);
        let loads = &path.nets[1].loads;
        assert_eq!(loads.len(), 15);
        assert!(loads.iter().all(|load| load.spec.name == "asterpad__inv_1" && load.pin == "A"));
        assert!(!loads.iter().any(|load| load.instance == "tree_leaf_0_0"));
        assert!(loads.iter().any(|load| load.instance == "tree_leaf_3_3"));
        assert!((path.nets[1].wire - 9.0e-15).abs() < 1e-21);
        assert_eq!(path.nets[3].ports, vec![("tree_out[0]".to_string(), 0.012e-12)]);
    }

    #[test]
    fn unknown_cell_is_refused() {
        let (spef, sdc) = block();
        let mut chain = report("path_tt_rise.json", Edge::Rise);
        chain.stages[4].cell = "asterpad__inv_9".into();
        let error = routed_path(&chain, &spef, &sdc).unwrap_err();
        assert!(error.0.contains("asterpad__inv_9") && error.0.contains("chain_0_stage_3"), "{error}");

        let text = spef_text().replace("*I *41:A I *D asterpad__inv_1", "*I *41:A I *D asterpad__inv_9");
        let garbled = spef::parse(&text, "block.spef").unwrap();
        let error = routed_path(&report("tree_tt_rise.json", Edge::Rise), &garbled, &sdc).unwrap_err();
        assert!(error.0.contains("asterpad__inv_9") && error.0.contains("tree_leaf_1_3"), "{error}");

        let text = spef_text().replace("*I *41:A I *D asterpad__inv_1", "*I *41:A I");
        let bare = spef::parse(&text, "block.spef").unwrap();
        let error = routed_path(&report("tree_tt_rise.json", Edge::Rise), &bare, &sdc).unwrap_err();
        assert!(error.0.contains("names no cell"), "{error}");
    }

    #[test]
    fn net_missing_from_the_spef_is_refused() {
        let (spef, sdc) = block();
        let mut chain = report("path_tt_rise.json", Edge::Rise);
        chain.stages[5].output_net = "chain_0_99".into();
        chain.stages[6].input_net = "chain_0_99".into();
        let error = routed_path(&chain, &spef, &sdc).unwrap_err();
        assert!(error.0.contains("chain_0_99") && error.0.contains("not in the SPEF"), "{error}");
    }

    #[test]
    fn net_that_misses_the_path_is_refused() {
        let (spef, sdc) = block();
        let mut chain = report("path_tt_rise.json", Edge::Rise);
        chain.stages[5].output_net = "chain_1_4".into();
        chain.stages[6].input_net = "chain_1_4".into();
        let error = routed_path(&chain, &spef, &sdc).unwrap_err();
        assert!(error.0.contains("chain_1_4") && error.0.contains("chain_0_stage_4/Y"), "{error}");
        let text = spef_text().replace("*I *21:A I *D asterpad__inv_1", "*I *21:A O *D asterpad__inv_1");
        let driven = spef::parse(&text, "block.spef").unwrap();
        let error = routed_path(&report("path_tt_rise.json", Edge::Rise), &driven, &sdc).unwrap_err();
        assert!(error.0.contains("chain_0_stage_1/A"), "{error}");
        let text = spef_text().replace("*I *21:A I *D asterpad__inv_1", "*I *21:A I *D asterpad__buf_2");
        let other = spef::parse(&text, "block.spef").unwrap();
        let error = routed_path(&report("path_tt_rise.json", Edge::Rise), &other, &sdc).unwrap_err();
        assert!(error.0.contains("chain_0_stage_1/A") && error.0.contains("asterpad__buf_2"), "{error}");
        let text = spef_text().replace("*I *21:A I *D asterpad__inv_1\n", "");
        let cut = spef::parse(&text, "block.spef").unwrap();
        let error = routed_path(&report("path_tt_rise.json", Edge::Rise), &cut, &sdc).unwrap_err();
        assert!(error.0.contains("chain_0_0") && error.0.contains("does not connect chain_0_stage_1/A"), "{error}");
    }

    #[test]
    fn port_missing_from_the_sdc_is_refused() {
        let (spef, sdc) = block();
        let chain = report("path_tt_rise.json", Edge::Rise);
        let text = crate::error::read_text(&fixture("6_final.sdc")).unwrap();
        for (line, port) in [
            ("set_input_transition 0.2000 [get_ports {chain_in[0]}]\n", "chain_in[0]"),
            ("set_load -pin_load 0.0120 [get_ports {chain_out[0]}]\n", "chain_out[0]"),
        ] {
            let short = sdc::parse(&text.replace(line, ""), "6_final.sdc").unwrap();
            let error = routed_path(&chain, &spef, &short).unwrap_err();
            assert!(error.0.contains(port) && error.0.contains("6_final.sdc"), "{error}");
        }
        assert!(routed_path(&chain, &spef, &sdc).is_ok());
    }

    // ------------------------------------------------------------------------------
    // Deck
    // ------------------------------------------------------------------------------

    #[test]
    fn deck_holds_every_cell_load_and_port() {
        let (spef, sdc) = block();
        let reports = [report("tree_tt_rise.json", Edge::Rise), report("tree_tt_fall.json", Edge::Fall)];
        let path = routed_path(&reports[0], &spef, &sdc).unwrap();
        let plan = plan(&path, &corner(), &reports, &netlists(), Path::new("models.lib")).unwrap();
        let deck = &plan.deck;
        assert!(deck.starts_with("* Routed path tree_in to tree_out[0] at tt\n"));
        assert!(deck.contains(".lib \"models.lib\" tt\n"));
        assert!(deck.contains("\nxc0 n0 0 0 vpwr vpwr n1 asterpad__buf_2\n"));
        assert!(deck.contains("\nxc1 n1 0 0 vpwr vpwr n2 asterpad__inv_1\n"));
        assert!(deck.contains("\nxc2 n2 0 0 vpwr vpwr n3 asterpad__buf_2\n"));
        assert!(deck.contains("\nxl1_0 n1 0 0 vpwr vpwr xl1_0_y asterpad__inv_1\n"));
        assert_eq!(deck.matches("\nxl").count(), 15);
        assert!(deck.contains("\ncw1 n1 0 9.000000e-15\n"));
        assert!(deck.contains("\ncp3_0 n3 0 1.200000e-14\n"));
        assert_eq!(deck.matches(".include").count(), 2);
        assert!(deck.contains("\nset num_threads=1\n"));
        assert_eq!(deck.matches("\ntran ").count(), 1);
        assert_eq!(plan.expected.len(), 2 * 2 * 3);
        assert!((plan.ramp - 0.2e-9 / 0.6).abs() < 1e-18);
        assert!((plan.step - 9.342e-11 / STEPS_PER_SLEW).abs() < 1e-18, "{}", plan.step);
        assert!(plan.windows[0].end < plan.windows[1].ramp_start && plan.windows[1].end < plan.stop);
        assert!(plan.windows[0].end - plan.windows[0].ramp_start > SETTLE_FACTOR * 0.9084e-9);
        assert!(deck.contains("meas tran a0_3 trig v(n0) val=1.650000 rise=1"));
        assert!(deck.contains("targ v(n3) val=1.650000 fall=1"));
        assert!(deck.trim_end().ends_with(".end"));
    }

    #[test]
    fn missing_netlist_is_refused() {
        let (spef, sdc) = block();
        let reports = [report("tree_tt_rise.json", Edge::Rise), report("tree_tt_fall.json", Edge::Fall)];
        let path = routed_path(&reports[0], &spef, &sdc).unwrap();
        let mut partial = netlists();
        partial.remove("asterpad__inv_1");
        let error = plan(&path, &corner(), &reports, &partial, Path::new("models.lib")).unwrap_err();
        assert!(error.0.contains("asterpad__inv_1"), "{error}");
    }

    #[test]
    fn longest_and_least_follow_no_order() {
        let rise = report("path_tt_rise.json", Edge::Rise);
        let fall = report("path_tt_fall.json", Edge::Fall);
        assert_eq!(longest(&[rise.clone(), fall.clone()]), 1.233e-9);
        assert_eq!(longest(&[fall.clone(), rise.clone()]), 1.233e-9);
        assert_eq!(least_slew(&[rise.clone(), fall.clone()], 0.2e-9), 5.273e-11);
        assert_eq!(least_slew(&[fall.clone(), rise.clone()], 0.2e-9), 5.273e-11);
        assert_eq!(least_slew(&[rise, fall], 0.04e-9), 0.04e-9);
    }

    // ------------------------------------------------------------------------------
    // Measures
    // ------------------------------------------------------------------------------

    fn chain_plan() -> (RoutedPath, Plan, BTreeMap<String, f64>) {
        let (spef, sdc) = block();
        let reports = [report("path_tt_rise.json", Edge::Rise), report("path_tt_fall.json", Edge::Fall)];
        let path = routed_path(&reports[0], &spef, &sdc).unwrap();
        let plan = plan(&path, &corner(), &reports, &netlists(), Path::new("models.lib")).unwrap();
        let mut values = BTreeMap::new();
        for (window, edge) in Edge::BOTH.iter().enumerate() {
            for net in 1..path.nets.len() {
                values.insert(arrival_name(window, net), net as f64 * 100e-12);
                values.insert(level_name(window, net), if path.rises(net, edge.rises()) { 3.3 } else { 0.0 });
            }
        }
        (path, plan, values)
    }

    #[test]
    fn arrivals_are_read_by_net() {
        let (path, plan, values) = chain_plan();
        let found = arrivals(&path, &plan, &values).unwrap();
        assert_eq!(found[0].len(), 13);
        assert_eq!(found[1][12], 1200e-12);
        assert_eq!(found[0][0], 0.0);
    }

    #[test]
    fn unsettled_or_late_nets_are_refused() {
        let (path, plan, values) = chain_plan();
        let mut unsettled = values.clone();
        unsettled.insert(level_name(1, 7), 1.65);
        let error = arrivals(&path, &plan, &unsettled).unwrap_err();
        assert!(error.0.contains("chain_0_5") && error.0.contains("fall"), "{error}");
        let mut late = values.clone();
        late.insert(arrival_name(0, 12), 1e-6);
        assert!(arrivals(&path, &plan, &late).unwrap_err().0.contains("chain_out[0]"));
        let mut early = values.clone();
        early.insert(arrival_name(0, 3), -1e-9);
        assert!(arrivals(&path, &plan, &early).is_err());
        let mut missing = values;
        missing.remove(&arrival_name(1, 4));
        assert!(arrivals(&path, &plan, &missing).unwrap_err().0.contains("a1_4"));
    }

    // ------------------------------------------------------------------------------
    // Comparison
    // ------------------------------------------------------------------------------

    #[test]
    fn bound_is_ten_percent_either_way() {
        for ratio in [1.099, 0.901, 1.0] {
            assert!(row(ratio).agrees(), "{ratio}");
            judge(&[row(ratio)]).unwrap();
        }
        for ratio in [1.101, 0.899, 2.0, 0.5] {
            assert!(!row(ratio).agrees(), "{ratio}");
            let error = judge(&[row(1.0), row(ratio)]).unwrap_err();
            assert!(error.0.contains(&format!("{ratio:.3}")), "{error}");
        }
        assert!(!agrees(0.0, 0.0));
        assert!(!agrees(1e-9, f64::NAN));
        assert!(judge(&[]).is_err());
    }

    #[test]
    fn every_miss_is_named() {
        let mut low = row(0.85);
        low.corner = "ss".into();
        low.edge = Edge::Fall;
        let error = judge(&[row(1.2), row(1.05), low]).unwrap_err();
        assert!(error.0.contains("tt rise") && error.0.contains("ss fall") && error.0.contains("1.200") && error.0.contains("0.850"), "{error}");
    }

    #[test]
    fn worst_is_found_in_either_order() {
        let (near, far) = (row(1.05), row(0.93));
        assert_eq!(worst(&[near.clone(), far.clone()]).unwrap().spice, far.spice);
        assert_eq!(worst(&[far.clone(), near.clone()]).unwrap().spice, far.spice);
        let above = row(1.08);
        assert_eq!(worst(&[far.clone(), above.clone()]).unwrap().spice, above.spice);
        assert_eq!(worst(&[above.clone(), far]).unwrap().spice, above.spice);
        assert!(worst(&[]).is_none());
    }
}
