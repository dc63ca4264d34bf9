// ------------------------------------------------------------------------------
// leakage.rs   off and sleep current of every cell
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use crate::catalog::{CellSpec, PgType, LIBRARY};
use crate::clocked::storage_nodes;
use crate::corner::Corner;
use crate::deck::{rail_volts, Source, LEAKAGE_GMIN, LEAKAGE_OPTIONS, SETTLED};
use crate::error::{fail, read_text, Error, Result};
use crate::flop::{self, Pins};
use crate::logic::{self, State};
use crate::netlist::{self, Netlist};
use crate::ngspice::{self, DONE, POINT};
use study::bound;

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

pub const TEMPERATURES: [f64; 3] = [-40.0, 27.0, 125.0];

// ngspice's own gmin, set again by value so that the figure does not
// depend on what the deck's header leaves behind
pub const DEFAULT_GMIN: f64 = 1e-12;
pub const GMINS: [f64; 2] = [LEAKAGE_GMIN, DEFAULT_GMIN];

// The op's abstol in LEAKAGE_OPTIONS. A cell with no off transistor, such as
// a tie, draws only rounding noise of either sign below it, so such a figure
// is written as below the resolution and never as a current.
pub const RESOLUTION: f64 = 1e-16;

pub fn resolved(amperes: f64) -> bool {
    amperes > RESOLUTION
}

pub fn amperes_text(amperes: f64) -> String {
    if resolved(amperes) {
        format!("{amperes:.4e}")
    } else {
        format!("<{RESOLUTION:e}")
    }
}

// ------------------------------------------------------------------------------
// Cells of a deck
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Storage {
    pub pins: Pins,
    pub slave: String,
    pub master: String,
    // The master holds D's inverse
    pub inverted: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Member {
    pub spec: &'static CellSpec,
    pub netlist: Netlist,
    // Prefix of the cell's nodes, sources and values in the deck
    pub tag: String,
    // Over the inputs, and the stored value of a flip-flop as its output
    pub states: Vec<State>,
    pub storage: Option<Storage>,
    pub supplies: Vec<Source>,
    pub high: f64,
}

pub fn tag(cell: &str) -> String {
    let short = cell.strip_prefix(&format!("{LIBRARY}__")).unwrap_or(cell);
    short.chars().map(|c| if c.is_ascii_alphanumeric() { c.to_ascii_lowercase() } else { '_' }).collect()
}

// None for a cell without a transistor, which draws no DC current
pub fn member(spec: &'static CellSpec, path: &Path, corner: &Corner) -> Result<Option<Member>> {
    let whole = std::fs::canonicalize(path).map_err(|error| Error::new(format!("{}: {error}", path.display())))?;
    let text = read_text(&whole)?;
    let netlist = netlist::parse(&text, spec.name, &whole)?;
    netlist.check(spec)?;
    if netlist.devices == 0 {
        return Ok(None);
    }
    let supplies = netlist
        .ports
        .iter()
        .filter_map(|port| spec.power_pin(port).map(|pin| Source { port: port.clone(), volts: rail_volts(pin.rail, corner), is_input: false }))
        .collect::<Vec<_>>();
    let high = spec.primary(PgType::PrimaryPower).map(|pin| rail_volts(pin.rail, corner)).unwrap_or(corner.vdd);
    let (states, storage) = if spec.is_sequential() {
        let pins = flop::pins(spec)?;
        let (slave, master, inverted) = storage_nodes(&text, spec.name, &pins)?;
        let names = [pins.clock.as_str(), pins.data.as_str(), pins.output.as_str()];
        (logic::states(&names), Some(Storage { pins, slave, master, inverted }))
    } else {
        (logic::states(spec.inputs), None)
    };
    Ok(Some(Member { spec, netlist, tag: tag(spec.name), states, storage, supplies, high }))
}

// Every input low; a flip-flop sleeps with either stored value
pub fn is_sleep(spec: &CellSpec, state: &State) -> bool {
    spec.inputs.iter().all(|pin| state.get(*pin) == Some(&false))
}

impl Member {
    fn node(&self, port: &str) -> String {
        format!("{}_{}", self.tag, port.to_ascii_lowercase())
    }

    fn energised(&self) -> impl Iterator<Item = &Source> {
        self.supplies.iter().filter(|source| source.volts != 0.0)
    }

    // Level that each output must hold in a state
    fn expected_levels(&self, state: &State) -> Result<Vec<(String, bool)>> {
        if let Some(storage) = &self.storage {
            return Ok(vec![(storage.pins.output.clone(), state[&storage.pins.output])]);
        }
        self.spec
            .outputs
            .iter()
            .map(|output| Ok((output.name.to_string(), logic::parse(output.function)?.eval(state)?)))
            .collect::<Result<Vec<_>>>()
            .map_err(|error: Error| error.context(self.spec.name))
    }

    // Nodeset levels of the slave and master, as the clock-to-Q deck sets them
    fn nodesets(&self, storage: &Storage, state: &State) -> (f64, f64) {
        let level = |pin: &str| if state[pin] { self.high } else { 0.0 };
        let stored = level(&storage.pins.output);
        let held = if state[&storage.pins.clock] { stored } else { level(&storage.pins.data) };
        (self.high - stored, if storage.inverted { self.high - held } else { held })
    }

    fn inputs(&self) -> Vec<String> {
        match &self.storage {
            Some(storage) => vec![storage.pins.clock.clone(), storage.pins.data.clone()],
            None => self.spec.inputs.iter().map(|pin| pin.to_string()).collect(),
        }
    }
}

// ------------------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub corner: Corner,
    pub members: Vec<Member>,
    pub deck: String,
    pub expected: Vec<(String, String)>,
    // Operating points
    pub points: usize,
}

pub fn value_name(step: usize, temp: usize, gmin: usize, tag: &str, what: &str) -> String {
    format!("s{step}t{temp}g{gmin}_{tag}_{}", what.to_ascii_lowercase())
}

pub fn level_name(step: usize, temp: usize, gmin: usize, tag: &str, output: &str) -> String {
    value_name(step, temp, gmin, tag, &format!("lv_{output}"))
}

fn point_label(member: &Member, corner: &Corner, step: usize, temp: usize, gmin: usize) -> String {
    let when = logic::when(&member.states[step]);
    format!(
        "{} at {}, {}, {} C, gmin {:e}",
        member.spec.name,
        corner.name,
        if when.is_empty() { "its one state" } else { when.as_str() },
        TEMPERATURES[temp],
        GMINS[gmin]
    )
}

// One deck holds every cell. A step sets each cell to its own state of that
// index; a flip-flop's step starts again from its nodesets through reset,
// which also drops the options and the sources' altered values.
pub fn plan(corner: &Corner, members: &[Member], models: &Path) -> Result<Plan> {
    if members.is_empty() {
        return fail(format!("no cell with a transistor for the leakage deck at {}", corner.name));
    }
    let quoted = |path: &Path| path.display().to_string().contains('"');
    if quoted(models) || members.iter().any(|member| quoted(&member.netlist.path)) {
        return fail("a path of the leakage deck holds a quote");
    }
    let mut deck = String::new();
    let mut expected = Vec::new();

    // Header and circuit
    writeln!(deck, "* {LIBRARY} leakage at {}: off and sleep current of every cell", corner.name).unwrap();
    writeln!(deck, ".lib \"{}\" {}", models.display(), corner.process).unwrap();
    writeln!(deck, ".temp {}", TEMPERATURES[0]).unwrap();
    writeln!(deck, ".param vdd={}", corner.vdd).unwrap();
    for (name, value) in &corner.params {
        writeln!(deck, ".param {name}={value}").unwrap();
    }
    writeln!(deck, ".option seed=1 noinit {LEAKAGE_OPTIONS}").unwrap();
    for member in members {
        writeln!(deck, ".include \"{}\"", member.netlist.path.display()).unwrap();
    }
    for member in members {
        let nodes: Vec<String> = member.netlist.ports.iter().map(|port| member.node(port)).collect();
        writeln!(deck, "x{} {} {}", member.tag, nodes.join(" "), member.netlist.name).unwrap();
        for source in &member.supplies {
            let node = member.node(&source.port);
            writeln!(deck, "v{node} {node} 0 {}", source.volts).unwrap();
        }
        for input in member.inputs() {
            let node = member.node(&input);
            writeln!(deck, "v{node} {node} 0 0").unwrap();
        }
        if let Some(storage) = &member.storage {
            let tag = &member.tag;
            writeln!(deck, ".param {tag}_slave=0 {tag}_master=0").unwrap();
            writeln!(deck, ".nodeset v(x{tag}.{})={{{tag}_slave}} v(x{tag}.{})={{{tag}_master}}", storage.slave, storage.master).unwrap();
        }
    }

    // Steps, temperatures and gmin
    writeln!(deck, ".control").unwrap();
    writeln!(deck, "set num_threads=1").unwrap();
    let stored = members.iter().any(|member| member.storage.is_some());
    let steps = members.iter().map(|member| member.states.len()).max().unwrap_or(0);
    let mut points = 0;
    for step in 0..steps {
        let active: Vec<&Member> = members.iter().filter(|member| step < member.states.len()).collect();
        if stored {
            for member in &active {
                if let Some(storage) = &member.storage {
                    let (slave, master) = member.nodesets(storage, &member.states[step]);
                    writeln!(deck, "alterparam {}_slave={slave}", member.tag).unwrap();
                    writeln!(deck, "alterparam {}_master={master}", member.tag).unwrap();
                }
            }
            writeln!(deck, "reset").unwrap();
        }
        for member in &active {
            for input in member.inputs() {
                let volts = if member.states[step][&input] { member.high } else { 0.0 };
                writeln!(deck, "alter v{} = {volts}", member.node(&input)).unwrap();
            }
        }
        for (temp_index, temp) in TEMPERATURES.iter().enumerate() {
            for (gmin_index, gmin) in GMINS.iter().enumerate() {
                writeln!(deck, "echo \"{POINT} step {step}, {temp} C, gmin {gmin:e}\"").unwrap();
                writeln!(deck, "option temp={temp}").unwrap();
                writeln!(deck, "option {LEAKAGE_OPTIONS}").unwrap();
                if *gmin != LEAKAGE_GMIN {
                    writeln!(deck, "option gmin={gmin:e}").unwrap();
                }
                deck.push_str(&bound::operating_point());
                points += 1;
                for member in &active {
                    let label = point_label(member, corner, step, temp_index, gmin_index);
                    for source in member.energised() {
                        let name = value_name(step, temp_index, gmin_index, &member.tag, &source.port);
                        writeln!(deck, "let {name} = i(v{})\nprint {name}", member.node(&source.port)).unwrap();
                        expected.push((name, label.clone()));
                    }
                    for (output, _) in member.expected_levels(&member.states[step])? {
                        let name = level_name(step, temp_index, gmin_index, &member.tag, &output);
                        writeln!(deck, "let {name} = v({})\nprint {name}", member.node(&output)).unwrap();
                        expected.push((name, label.clone()));
                    }
                }
                writeln!(deck, "destroy all").unwrap();
            }
        }
    }
    writeln!(deck, "echo \"{DONE}\"\nquit\n.endc\n.end").unwrap();
    Ok(Plan { corner: corner.clone(), members: members.to_vec(), deck, expected, points })
}

// ------------------------------------------------------------------------------
// Readings
// ------------------------------------------------------------------------------

// Supply current of one cell in one state, at gmin 1e-18 and at the default
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    pub cell: &'static str,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub state: State,
    pub sleep: bool,
    pub current: [f64; 2],
}

fn value(values: &BTreeMap<String, f64>, name: &str, label: &str) -> Result<f64> {
    values.get(name).copied().ok_or_else(|| Error::new(format!("no value of {name}, at {label}")))
}

// The current drawn from every energised supply, summed. An output away from
// its level means that the op settled in another state, and a current below
// zero by more than the resolution cannot be a cell's leakage; both fail.
pub fn read(plan: &Plan, values: &BTreeMap<String, f64>) -> Result<Vec<Reading>> {
    let mut readings = Vec::new();
    for member in &plan.members {
        for (step, state) in member.states.iter().enumerate() {
            for (temp_index, temp) in TEMPERATURES.iter().enumerate() {
                let mut current = [0.0; 2];
                for (gmin_index, slot) in current.iter_mut().enumerate() {
                    let label = point_label(member, &plan.corner, step, temp_index, gmin_index);
                    for (output, high) in member.expected_levels(state)? {
                        let level = value(values, &level_name(step, temp_index, gmin_index, &member.tag, &output), &label)?;
                        let wanted = if high { member.high } else { 0.0 };
                        if (level - wanted).abs() > SETTLED * member.high {
                            return fail(format!("{label}: {output} is {level:.4} V, not {wanted} V, so the op settled in another state"));
                        }
                    }
                    let mut amperes = 0.0;
                    for source in member.energised() {
                        amperes -= value(values, &value_name(step, temp_index, gmin_index, &member.tag, &source.port), &label)?;
                    }
                    if !(amperes >= -RESOLUTION && amperes.is_finite()) {
                        return fail(format!("{label}: the supplies give {amperes:.4e} A, below zero by more than the resolution of {RESOLUTION:e} A"));
                    }
                    *slot = amperes;
                }
                readings.push(Reading {
                    cell: member.spec.name,
                    corner: plan.corner.name.clone(),
                    vdd: plan.corner.vdd,
                    temp: *temp,
                    state: state.clone(),
                    sleep: is_sleep(member.spec, state),
                    current,
                });
            }
        }
    }
    Ok(readings)
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

// The greatest value and its state; the first of equal values stays
pub fn largest<'a>(items: impl IntoIterator<Item = (&'a State, f64)>) -> Option<(&'a State, f64)> {
    let mut best: Option<(&State, f64)> = None;
    for (state, value) in items {
        if best.is_none_or(|(_, top)| value > top) {
            best = Some((state, value));
        }
    }
    best
}

// Each gmin takes its own worst state
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub careful: f64,
    pub careful_state: String,
    pub default: f64,
    pub default_state: String,
}

impl Figure {
    pub fn ratio(&self) -> Option<f64> {
        resolved(self.careful).then(|| self.default / self.careful)
    }

    // The default gmin can also read below the device: reported as it stands
    pub fn default_is_below(&self) -> bool {
        resolved(self.careful) && self.default < self.careful
    }

    pub fn is_resolved(&self) -> bool {
        resolved(self.careful) && resolved(self.default)
    }
}

fn ratio_text(figure: &Figure) -> String {
    figure.ratio().map_or("-".to_string(), |ratio| format!("{ratio:.4}"))
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: &'static str,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub off: Figure,
    pub sleep: Figure,
}

fn when_text(state: &State) -> String {
    let when = logic::when(state);
    if when.is_empty() {
        "-".to_string()
    } else {
        when
    }
}

pub fn figure(readings: &[&Reading], what: &str) -> Result<Figure> {
    let pick = |gmin: usize| {
        largest(readings.iter().map(|reading| (&reading.state, reading.current[gmin])))
            .map(|(state, value)| (value, when_text(state)))
            .ok_or_else(|| Error::new(format!("no state for the {what} current")))
    };
    let (careful, careful_state) = pick(0)?;
    let (default, default_state) = pick(1)?;
    Ok(Figure { careful, careful_state, default, default_state })
}

// One row for each cell, corner and temperature, in the readings' order
pub fn rows(readings: &[Reading]) -> Result<Vec<Row>> {
    let mut keys: Vec<(&'static str, String, f64, f64)> = Vec::new();
    for reading in readings {
        let key = (reading.cell, reading.corner.clone(), reading.vdd, reading.temp);
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    keys.into_iter()
        .map(|(cell, corner, vdd, temp)| {
            let own: Vec<&Reading> = readings.iter().filter(|reading| reading.cell == cell && reading.corner == corner && reading.temp == temp).collect();
            let asleep: Vec<&Reading> = own.iter().copied().filter(|reading| reading.sleep).collect();
            let place = format!("{cell} at {corner}, {temp} C");
            let off = figure(&own, "off").map_err(|error| error.context(&place))?;
            let sleep = figure(&asleep, "sleep").map_err(|error| error.context(&place))?;
            Ok(Row { cell, corner, vdd, temp, off, sleep })
        })
        .collect()
}

// ------------------------------------------------------------------------------
// Tables
// ------------------------------------------------------------------------------

pub fn csv(rows: &[Row]) -> String {
    let mut text = String::from(
        "cell,corner,vdd_v,temp_c,off_a,off_state,off_default_gmin_a,off_default_state,off_ratio,sleep_a,sleep_state,sleep_default_gmin_a,sleep_default_state,sleep_ratio\n",
    );
    for row in rows {
        let part = |figure: &Figure| {
            format!("{},{},{},{},{}", amperes_text(figure.careful), figure.careful_state, amperes_text(figure.default), figure.default_state, ratio_text(figure))
        };
        writeln!(text, "{},{},{:.2},{},{},{}", row.cell, row.corner, row.vdd, row.temp, part(&row.off), part(&row.sleep)).unwrap();
    }
    text
}

pub fn states_csv(readings: &[Reading]) -> String {
    let mut text = String::from("cell,corner,vdd_v,temp_c,state,sleep,current_a,default_gmin_a\n");
    for reading in readings {
        writeln!(
            text,
            "{},{},{:.2},{},{},{},{},{}",
            reading.cell,
            reading.corner,
            reading.vdd,
            reading.temp,
            when_text(&reading.state),
            if reading.sleep { "yes" } else { "no" },
            amperes_text(reading.current[0]),
            amperes_text(reading.current[1])
        )
        .unwrap();
    }
    text
}

pub fn table(rows: &[Row], skipped: &[&str]) -> String {
    let mut text = String::new();
    writeln!(text, "Supply current of every energised supply summed, in A. Off is the greatest over the static states,").unwrap();
    writeln!(text, "sleep the greatest with every input low. Each figure is at gmin {LEAKAGE_GMIN:e}, beside it at the default").unwrap();
    writeln!(text, "gmin of {DEFAULT_GMIN:e} and the ratio of the two.").unwrap();
    writeln!(text).unwrap();
    writeln!(
        text,
        "{:<18} {:<6} {:>5} {:>6}  {:>11} {:<10} {:>11} {:>9}  {:>11} {:>11} {:>9}",
        "cell", "corner", "vdd", "temp", "off", "state", "default", "ratio", "sleep", "default", "ratio"
    )
    .unwrap();
    let mark = |figure: &Figure| match figure.ratio() {
        Some(ratio) => format!("{ratio:.3}{}", if figure.default_is_below() { "<" } else { " " }),
        None => "- ".to_string(),
    };
    let current = |amperes: f64| if resolved(amperes) { format!("{amperes:.3e}") } else { format!("<{RESOLUTION:e}") };
    for row in rows {
        writeln!(
            text,
            "{:<18} {:<6} {:>5.2} {:>6}  {:>11} {:<10} {:>11} {:>9}  {:>11} {:>11} {:>9}",
            row.cell,
            row.corner,
            row.vdd,
            row.temp,
            current(row.off.careful),
            row.off.careful_state,
            current(row.off.default),
            mark(&row.off),
            current(row.sleep.careful),
            current(row.sleep.default),
            mark(&row.sleep)
        )
        .unwrap();
    }
    let below: Vec<String> = rows
        .iter()
        .flat_map(|row| [("off", &row.off), ("sleep", &row.sleep)].map(|(what, figure)| (row, what, figure)))
        .filter(|(_, _, figure)| figure.default_is_below())
        .map(|(row, what, _)| format!("{} {what} at {}, {} C", row.cell, row.corner, row.temp))
        .collect();
    writeln!(text).unwrap();
    if below.is_empty() {
        writeln!(text, "The default gmin reads above gmin {LEAKAGE_GMIN:e} in every figure.").unwrap();
    } else {
        writeln!(text, "The default gmin reads below gmin {LEAKAGE_GMIN:e} (marked <) in {} figures: {}.", below.len(), below.join("; ")).unwrap();
    }
    let unresolved: Vec<&str> = rows.iter().filter(|row| !(row.off.is_resolved() && row.sleep.is_resolved())).map(|row| row.cell).fold(Vec::new(), |mut cells, cell| {
        if !cells.contains(&cell) {
            cells.push(cell);
        }
        cells
    });
    for cell in unresolved {
        writeln!(text, "{cell} gives less than the op resolves ({RESOLUTION:e} A, its abstol) in some figures, which are no measured current.").unwrap();
    }
    for cell in skipped {
        writeln!(text, "{cell} has no transistor, so it is not simulated.").unwrap();
    }
    text
}

// ------------------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------------------

pub struct Setting<'a> {
    pub cells: &'a [&'static CellSpec],
    pub corners: &'a [Corner],
    pub netlists: &'a Path,
    pub models: &'a Path,
    pub work: &'a Path,
    pub jobs: usize,
}

#[derive(Debug, Clone)]
pub struct Report {
    pub readings: Vec<Reading>,
    pub rows: Vec<Row>,
    pub skipped: Vec<&'static str>,
    pub starts: usize,
    pub seconds: Vec<(String, f64)>,
}

pub fn netlist_path(folder: &Path, cell: &str) -> PathBuf {
    folder.join(format!("{cell}.spice"))
}

// Readings of a corner and its run's seconds
type CornerResult = Result<(Vec<Reading>, f64)>;

fn run_corner(corner: &Corner, setting: &Setting, starts: &AtomicUsize) -> CornerResult {
    let place = format!("leakage at {}", corner.name);
    let inner = || -> Result<(Vec<Reading>, f64)> {
        let mut members = Vec::new();
        for spec in setting.cells {
            if let Some(member) = member(spec, &netlist_path(setting.netlists, spec.name), corner)? {
                members.push(member);
            }
        }
        let models = std::fs::canonicalize(setting.models).map_err(|error| Error::new(format!("{}: {error}", setting.models.display())))?;
        let plan = plan(corner, &members, &models)?;
        let folder = setting.work.join(&corner.name);
        std::fs::create_dir_all(&folder).map_err(|error| Error::new(format!("{}: {error}", folder.display())))?;
        let folder = std::fs::canonicalize(&folder).map_err(|error| Error::new(format!("{}: {error}", folder.display())))?;
        starts.fetch_add(1, Ordering::SeqCst);
        let run = ngspice::run(&folder, &format!("leakage.{}", corner.name), &plan.deck)?;
        let readings = run.read(|text| read(&plan, &ngspice::read_values(text, &plan.expected)?))?;
        Ok((readings, run.seconds))
    };
    inner().map_err(|error| error.context(place))
}

// One deck a corner; after the first error no worker takes another.
pub fn run(setting: &Setting) -> Result<Report> {
    if setting.cells.is_empty() || setting.corners.is_empty() {
        return fail("the leakage report needs at least one cell and one corner");
    }
    let mut skipped = Vec::new();
    for spec in setting.cells {
        if netlist::read(&netlist_path(setting.netlists, spec.name), spec.name)?.devices == 0 {
            skipped.push(spec.name);
        }
    }
    let starts = AtomicUsize::new(0);
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<CornerResult>>> = Mutex::new(vec![None; setting.corners.len()]);
    std::thread::scope(|scope| {
        for _ in 0..setting.jobs.clamp(1, setting.corners.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(corner) = setting.corners.get(index) else { break };
                let stopped = results.lock().expect("results lock").iter().any(|result| matches!(result, Some(Err(_))));
                if stopped {
                    break;
                }
                let outcome = run_corner(corner, setting, &starts);
                results.lock().expect("results lock")[index] = Some(outcome);
            });
        }
    });
    let mut readings = Vec::new();
    let mut seconds = Vec::new();
    for (corner, result) in setting.corners.iter().zip(results.into_inner().expect("results lock")) {
        match result {
            Some(Ok((found, time))) => {
                readings.extend(found);
                seconds.push((corner.name.clone(), time));
            }
            Some(Err(error)) => return Err(error),
            None => return fail(format!("leakage at {}: not run after an earlier error", corner.name)),
        }
    }

    // Cell order first, then corner
    let order = |cell: &str| setting.cells.iter().position(|spec| spec.name == cell).unwrap_or(usize::MAX);
    readings.sort_by_key(|reading| order(reading.cell));
    let rows = rows(&readings)?;
    Ok(Report { readings, rows, skipped, starts: starts.into_inner(), seconds })
}

// ------------------------------------------------------------------------------
// Plot
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Series {
    pub name: String,
    // Temperature in C, current in A
    pub points: Vec<(f64, f64)>,
}

// Off current of one cell at one corner against temperature, at each gmin
pub fn off_series(rows: &[Row], cell: &str, corner: &str) -> Result<Vec<Series>> {
    let own: Vec<&Row> = rows.iter().filter(|row| row.cell == cell && row.corner == corner).collect();
    if own.len() != TEMPERATURES.len() {
        return fail(format!("the report has {} temperatures of {cell} at {corner}, not {}", own.len(), TEMPERATURES.len()));
    }
    if let Some(row) = own.iter().find(|row| !row.off.is_resolved()) {
        return fail(format!("{cell} at {corner}, {} C, draws less than the resolution of {RESOLUTION:e} A, which a plot cannot show", row.temp));
    }
    Ok(vec![
        Series { name: format!("{cell} {corner}, gmin {LEAKAGE_GMIN:e}"), points: own.iter().map(|row| (row.temp, row.off.careful)).collect() },
        Series { name: format!("{cell} {corner}, gmin {DEFAULT_GMIN:e}"), points: own.iter().map(|row| (row.temp, row.off.default)).collect() },
    ])
}

// The reference bench's off current at each temperature, in pA as it prints
pub const REFERENCE_FIGURES: [(f64, &str); 3] = [(-40.0, "ioff_m40_pa"), (27.0, "ioff_27_pa"), (125.0, "ioff_125_pa")];

// The reference device from a plain ngspice log of its bench; every
// temperature must be printed once
pub fn reference_series(log: &str, name: &str) -> Result<Series> {
    let mut points = Vec::new();
    for (temp, figure) in REFERENCE_FIGURES {
        let picoamps = study::plain::figure(log, figure).map_err(|error| Error::new(format!("reference bench: {error}")))?;
        points.push((temp, picoamps * 1e-12));
    }
    Ok(Series { name: name.to_string(), points })
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;").replace('"', "&quot;")
}

const WIDTH: f64 = 560.0;
const HEIGHT: f64 = 380.0;
const LEFT: f64 = 80.0;
const RIGHT: f64 = 20.0;
const TOP: f64 = 40.0;
const BOTTOM: f64 = 60.0;
const COLOURS: [&str; 6] = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d35400", "#555555"];

// Current in A on a log axis of whole decades against temperature in C
pub fn svg(title: &str, series: &[Series]) -> Result<String> {
    if series.is_empty() {
        return fail("a plot needs at least one series");
    }
    for line in series {
        if line.points.len() < 2 {
            return fail(format!("series {} has {} points, fewer than two", line.name, line.points.len()));
        }
        if let Some((temp, current)) = line.points.iter().find(|(temp, current)| !(temp.is_finite() && current.is_finite() && *current > 0.0)) {
            return fail(format!("series {} has {current:e} A at {temp} C, which a log axis cannot hold", line.name));
        }
    }
    let points = || series.iter().flat_map(|line| line.points.iter().copied());
    let (cold, hot) = points().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), (temp, _)| (low.min(temp), high.max(temp)));
    let (least, most) = points().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), (_, current)| (low.min(current), high.max(current)));
    if hot <= cold {
        return fail("every point of the plot lies at one temperature");
    }
    let first = least.log10().floor() as i32;
    let last = (most.log10().ceil() as i32).max(first + 1);
    let plot_width = WIDTH - LEFT - RIGHT;
    let plot_height = HEIGHT - TOP - BOTTOM;
    let x = |temp: f64| LEFT + (temp - cold) / (hot - cold) * plot_width;
    let y = |current: f64| TOP + (last as f64 - current.log10()) / (last - first) as f64 * plot_height;

    let mut text = String::new();
    writeln!(text, "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{WIDTH}\" height=\"{HEIGHT}\" font-family=\"sans-serif\" font-size=\"12\">").unwrap();
    writeln!(text, "<rect width=\"{WIDTH}\" height=\"{HEIGHT}\" fill=\"white\"/>").unwrap();
    writeln!(text, "<text x=\"{}\" y=\"22\" text-anchor=\"middle\" font-size=\"14\">{}</text>", WIDTH / 2.0, escape(title)).unwrap();

    // Axes and grid
    writeln!(text, "<rect x=\"{LEFT}\" y=\"{TOP}\" width=\"{plot_width}\" height=\"{plot_height}\" fill=\"none\" stroke=\"black\"/>").unwrap();
    for decade in first..=last {
        let at = y(10f64.powi(decade));
        writeln!(text, "<line x1=\"{LEFT}\" y1=\"{at:.1}\" x2=\"{:.1}\" y2=\"{at:.1}\" stroke=\"#dddddd\"/>", LEFT + plot_width).unwrap();
        writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">1e{decade}</text>", LEFT - 6.0, at + 4.0).unwrap();
    }
    let mut temps: Vec<f64> = points().map(|(temp, _)| temp).collect();
    temps.sort_by(f64::total_cmp);
    temps.dedup();
    for temp in temps {
        let at = x(temp);
        writeln!(text, "<line x1=\"{at:.1}\" y1=\"{TOP}\" x2=\"{at:.1}\" y2=\"{:.1}\" stroke=\"#dddddd\"/>", TOP + plot_height).unwrap();
        writeln!(text, "<text x=\"{at:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{temp}</text>", TOP + plot_height + 16.0).unwrap();
    }
    writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">temperature (C)</text>", LEFT + plot_width / 2.0, HEIGHT - 18.0).unwrap();
    writeln!(text, "<text x=\"18\" y=\"{:.1}\" text-anchor=\"middle\" transform=\"rotate(-90 18 {:.1})\">off current (A)</text>", TOP + plot_height / 2.0, TOP + plot_height / 2.0).unwrap();

    // Series and legend
    for (index, line) in series.iter().enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        let mut sorted = line.points.clone();
        sorted.sort_by(|a, b| a.0.total_cmp(&b.0));
        let path: Vec<String> = sorted.iter().map(|(temp, current)| format!("{:.1},{:.1}", x(*temp), y(*current))).collect();
        writeln!(text, "<polyline points=\"{}\" fill=\"none\" stroke=\"{colour}\" stroke-width=\"2\"/>", path.join(" ")).unwrap();
        for (temp, current) in &sorted {
            writeln!(text, "<circle cx=\"{:.1}\" cy=\"{:.1}\" r=\"3\" fill=\"{colour}\"/>", x(*temp), y(*current)).unwrap();
        }
        let row = TOP + 14.0 + 16.0 * index as f64;
        writeln!(text, "<line x1=\"{:.1}\" y1=\"{:.1}\" x2=\"{:.1}\" y2=\"{:.1}\" stroke=\"{colour}\" stroke-width=\"2\"/>", LEFT + 10.0, row - 4.0, LEFT + 30.0, row - 4.0).unwrap();
        writeln!(text, "<text x=\"{:.1}\" y=\"{row:.1}\">{}</text>", LEFT + 36.0, escape(&line.name)).unwrap();
    }
    writeln!(text, "</svg>").unwrap();
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::catalog::find;

    fn corner() -> Corner {
        Corner { name: "tt".into(), process: "tt".into(), temp: 25.0, vdd: 3.3, params: BTreeMap::new() }
    }

    fn state(pairs: &[(&str, bool)]) -> State {
        pairs.iter().map(|(pin, value)| (pin.to_string(), *value)).collect()
    }

    const INVERTER: &str = ".subckt asterpad__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5\nX1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5\n.ends\n";

    fn inverter() -> Member {
        let spec = find("asterpad__inv_1").unwrap();
        let netlist = netlist::parse(INVERTER, spec.name, Path::new("inv.spice")).unwrap();
        let supplies = netlist
            .ports
            .iter()
            .filter_map(|port| spec.power_pin(port).map(|pin| Source { port: port.clone(), volts: rail_volts(pin.rail, &corner()), is_input: false }))
            .collect();
        Member { spec, netlist, tag: "inv_1".into(), states: logic::states(spec.inputs), storage: None, supplies, high: 3.3 }
    }

    // Every value of the plan with each state's supplies drawing the given current
    fn values(plan: &Plan, current: impl Fn(usize, usize, usize) -> f64) -> BTreeMap<String, f64> {
        let mut found = BTreeMap::new();
        for member in &plan.members {
            for (step, state) in member.states.iter().enumerate() {
                for temp in 0..TEMPERATURES.len() {
                    for gmin in 0..GMINS.len() {
                        let supplies: Vec<&Source> = member.energised().collect();
                        for source in &supplies {
                            found.insert(value_name(step, temp, gmin, &member.tag, &source.port), -current(step, temp, gmin) / supplies.len() as f64);
                        }
                        for (output, high) in member.expected_levels(state).unwrap() {
                            found.insert(level_name(step, temp, gmin, &member.tag, &output), if high { member.high } else { 0.0 });
                        }
                    }
                }
            }
        }
        found
    }

    fn output(values: &BTreeMap<String, f64>) -> String {
        let mut text = String::from("Circuit: leakage\n");
        for (name, value) in values {
            writeln!(text, "{name} = {value:e}").unwrap();
        }
        text + DONE + "\n"
    }

    #[test]
    fn deck_sweeps_inside_one_run() {
        let plan = plan(&corner(), &[inverter()], Path::new("models.lib")).unwrap();
        assert_eq!(plan.deck.matches("\nop\n").count(), 2 * TEMPERATURES.len() * GMINS.len());
        assert_eq!(plan.points, 2 * TEMPERATURES.len() * GMINS.len());
        assert!(plan.deck.contains(".option seed=1 noinit gmin=1e-18"));
        assert!(plan.deck.contains("option temp=125"));
        assert!(plan.deck.contains("option gmin=1e-12"));
        assert!(!plan.deck.contains("\nreset\n"));
        assert!(plan.deck.contains("xinv_1 inv_1_a inv_1_vgnd inv_1_vnb inv_1_vpb inv_1_vpwr inv_1_y asterpad__inv_1"));
        // The first op runs at gmin 1e-18
        let first = plan.deck.find("\nop\n").unwrap();
        assert!(!plan.deck[..first].contains("gmin=1e-12"));
        let names: std::collections::BTreeSet<&String> = plan.expected.iter().map(|(name, _)| name).collect();
        assert_eq!(names.len(), plan.expected.len());
    }

    #[test]
    fn flop_steps_start_from_its_nodesets() {
        let spec = find("asterpad__dff_1").unwrap();
        let pins = flop::pins(spec).unwrap();
        let storage = Storage { pins, slave: "slave_bar".into(), master: "master".into(), inverted: true };
        let flop = Member { storage: Some(storage), states: logic::states(&["CLK", "D", "Q"]), tag: "dff_1".into(), spec, ..inverter() };
        let plan = plan(&corner(), &[inverter(), flop], Path::new("models.lib")).unwrap();
        assert_eq!(plan.deck.matches("\nreset\n").count(), 8);
        assert_eq!(plan.points, plan.deck.matches("\nop\n").count());
        assert!(plan.deck.contains(".nodeset v(xdff_1.slave_bar)={dff_1_slave} v(xdff_1.master)={dff_1_master}"));
        // CLK low, D high, Q low: the slave's gate high, the master at D's inverse
        let member = &plan.members[1];
        let wanted = state(&[("CLK", false), ("D", true), ("Q", false)]);
        let index = member.states.iter().position(|found| *found == wanted).unwrap();
        assert_eq!(member.nodesets(member.storage.as_ref().unwrap(), &member.states[index]), (3.3, 0.0));
        let sleeping = member.states.iter().filter(|state| is_sleep(spec, state)).count();
        assert_eq!(sleeping, 2);
    }

    #[test]
    fn readings_sum_the_supplies() {
        let plan = plan(&corner(), &[inverter()], Path::new("models.lib")).unwrap();
        let given = values(&plan, |step, temp, gmin| 1e-12 * (1 + step) as f64 * 10f64.powi(temp as i32) * (1 + gmin) as f64);
        let readings = read(&plan, &ngspice::read_values(&output(&given), &plan.expected).unwrap()).unwrap();
        assert_eq!(readings.len(), 2 * TEMPERATURES.len());
        let hot_high = readings.iter().find(|reading| reading.temp == 125.0 && reading.state["A"]).unwrap();
        assert!((hot_high.current[0] - 2e-10).abs() < 1e-22 && (hot_high.current[1] - 4e-10).abs() < 1e-22);
        let rows = rows(&readings).unwrap();
        assert_eq!(rows.len(), 3);
        assert_eq!(rows[2].off.careful_state, "A");
        assert_eq!(rows[2].sleep.careful_state, "!A");
        assert!((rows[2].sleep.careful - 1e-10).abs() < 1e-22);
    }

    #[test]
    fn largest_state_wins_in_either_order() {
        let (low, high) = (state(&[("A", false)]), state(&[("A", true)]));
        assert_eq!(largest([(&low, 1e-12), (&high, 3e-12)]), Some((&high, 3e-12)));
        assert_eq!(largest([(&high, 3e-12), (&low, 1e-12)]), Some((&high, 3e-12)));
        assert_eq!(largest([(&low, 3e-12), (&high, 1e-12)]), Some((&low, 3e-12)));
        assert_eq!(largest([(&high, 1e-12), (&low, 3e-12)]), Some((&low, 3e-12)));
        assert_eq!(largest(std::iter::empty()), None);
    }

    #[test]
    fn each_gmin_takes_its_own_worst_state() {
        let (low, high) = (state(&[("A", false)]), state(&[("A", true)]));
        let reading = |state: &State, current: [f64; 2]| Reading {
            cell: "asterpad__inv_1",
            corner: "tt".into(),
            vdd: 3.3,
            temp: 27.0,
            state: state.clone(),
            sleep: !state["A"],
            current,
        };
        let (first, second) = (reading(&low, [4e-12, 5e-12]), reading(&high, [2e-12, 9e-12]));
        for pair in [[&first, &second], [&second, &first]] {
            let found = figure(&pair, "off").unwrap();
            assert_eq!((found.careful, found.careful_state.as_str()), (4e-12, "!A"));
            assert_eq!((found.default, found.default_state.as_str()), (9e-12, "A"));
        }
        assert!(figure(&[], "sleep").is_err());
    }

    #[test]
    fn default_gmin_below_the_device_is_reported() {
        let plan = plan(&corner(), &[inverter()], Path::new("models.lib")).unwrap();
        let given = values(&plan, |_, temp, gmin| if temp == 1 && gmin == 1 { 0.9e-12 } else { 1e-12 * (1 + gmin) as f64 });
        let readings = read(&plan, &given).unwrap();
        let rows = rows(&readings).unwrap();
        let warm = &rows[1];
        assert_eq!(warm.temp, 27.0);
        assert_eq!(warm.off.default, 0.9e-12);
        assert!(warm.off.default_is_below() && (warm.off.ratio().unwrap() - 0.9).abs() < 1e-12);
        let text = table(&rows, &[]);
        assert!(text.contains("0.900<"), "{text}");
        assert!(text.contains("below gmin 1e-18 (marked <) in 2 figures"), "{text}");
        assert!(csv(&rows).contains(",9.0000e-13,"));
        assert!(!rows[0].off.default_is_below());
    }

    #[test]
    fn current_below_zero_fails() {
        let plan = plan(&corner(), &[inverter()], Path::new("models.lib")).unwrap();
        for bad in [-1.01 * RESOLUTION, -1e-12] {
            let given = values(&plan, |step, temp, _| if step == 1 && temp == 0 { bad } else { 1e-12 });
            let error = read(&plan, &given).unwrap_err();
            assert!(error.0.contains("asterpad__inv_1 at tt, A, -40 C"), "{error}");
        }
    }

    #[test]
    fn current_within_the_resolution_is_no_figure() {
        assert!(LEAKAGE_OPTIONS.contains(&format!("abstol={RESOLUTION:e}")));
        let plan = plan(&corner(), &[inverter()], Path::new("models.lib")).unwrap();
        for noise in [-0.99 * RESOLUTION, 0.0, 0.99 * RESOLUTION] {
            let given = values(&plan, |_, temp, _| if temp == 0 { noise } else { 1e-12 });
            let rows = rows(&read(&plan, &given).unwrap()).unwrap();
            assert!(!rows[0].off.is_resolved() && rows[1].off.is_resolved());
            assert_eq!(rows[0].off.ratio(), None);
            assert!(!rows[0].off.default_is_below());
            let text = table(&rows, &[]);
            assert!(text.contains("<1e-16") && text.contains("asterpad__inv_1 gives less than the op resolves"), "{text}");
            assert!(csv(&rows).contains(",<1e-16,"));
            assert!(off_series(&rows, "asterpad__inv_1", "tt").is_err());
        }
        let given = values(&plan, |_, _, _| 1.01 * RESOLUTION);
        let rows = rows(&read(&plan, &given).unwrap()).unwrap();
        assert!(rows.iter().all(|row| row.off.is_resolved()));
        assert_eq!(off_series(&rows, "asterpad__inv_1", "tt").unwrap().len(), 2);
    }

    #[test]
    fn output_away_from_its_level_fails() {
        let plan = plan(&corner(), &[inverter()], Path::new("models.lib")).unwrap();
        let mut given = values(&plan, |_, _, _| 1e-12);
        let name = level_name(0, 2, 0, "inv_1", "Y");
        given.insert(name.clone(), 3.3 * (1.0 - 0.99 * SETTLED));
        read(&plan, &given).unwrap();
        given.insert(name, 3.3 * (1.0 - 1.01 * SETTLED));
        let error = read(&plan, &given).unwrap_err();
        assert!(error.0.contains("another state"), "{error}");
    }

    #[test]
    fn missing_or_garbled_output_fails() {
        let plan = plan(&corner(), &[inverter()], Path::new("models.lib")).unwrap();
        let given = values(&plan, |_, _, _| 1e-12);
        let whole = output(&given);
        assert!(ngspice::read_values(&whole, &plan.expected).is_ok());
        assert!(ngspice::read_values("", &plan.expected).is_err());
        let cut = whole.replace(DONE, "");
        assert!(ngspice::read_values(&cut, &plan.expected).is_err());
        let first = value_name(0, 0, 0, "inv_1", "VPWR");
        let dropped: String = whole.lines().filter(|line| !line.starts_with(&first)).map(|line| format!("{line}\n")).collect();
        assert!(ngspice::read_values(&dropped, &plan.expected).unwrap_err().0.contains(&first));
        let garbled = whole.replacen(&format!("{first} = "), &format!("{first} = 1.2q"), 1);
        assert!(ngspice::read_values(&garbled, &plan.expected).is_err());
        let mut short = given.clone();
        short.remove(&first);
        assert!(read(&plan, &short).unwrap_err().0.contains(&first));
    }

    #[test]
    fn missing_netlist_fails() {
        let spec = find("asterpad__inv_1").unwrap();
        let error = member(spec, Path::new("nokit/asterpad__inv_1.spice"), &corner()).unwrap_err();
        assert!(error.0.contains("nokit/asterpad__inv_1.spice"), "{error}");
        let setting = Setting { cells: &[spec], corners: &[corner()], netlists: Path::new("nokit"), models: Path::new("models.lib"), work: Path::new("nokit"), jobs: 1 };
        assert!(run(&setting).is_err());
    }

    #[test]
    fn fill_with_resistors_is_no_member() {
        let folder = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../build/characterise-work/unit/leakage-fill");
        std::fs::create_dir_all(&folder).unwrap();
        let fill = ".subckt asterpad__fill_1 VGND VNB VPB VPWR\nCw0 VGND VPWR 8.78e-18\nRfloat0 vnb_ 0 1e15\n.ends\n";
        let path = folder.join("asterpad__fill_1.spice");
        std::fs::write(&path, fill).unwrap();
        assert!(member(find("asterpad__fill_1").unwrap(), &path, &corner()).unwrap().is_none());
        std::fs::write(&path, fill.replace("vnb_ 0", "VPWR 0")).unwrap();
        assert!(member(find("asterpad__fill_1").unwrap(), &path, &corner()).unwrap().is_some());
        std::fs::write(&path, fill.replace(".ends", "")).unwrap();
        assert!(member(find("asterpad__fill_1").unwrap(), &path, &corner()).is_err());
    }

    #[test]
    fn empty_deck_is_refused() {
        assert!(plan(&corner(), &[], Path::new("models.lib")).is_err());
    }

    #[test]
    fn tags_are_short() {
        assert_eq!(tag("asterpad__dff_1"), "dff_1");
        assert_eq!(tag("other-cell"), "other_cell");
    }

    fn series(points: &[(f64, f64)]) -> Series {
        Series { name: "inv & ref".into(), points: points.to_vec() }
    }

    #[test]
    fn plot_takes_named_series() {
        let text = svg("off current", &[series(&[(-40.0, 2e-14), (27.0, 4e-12), (125.0, 3e-10)]), series(&[(-40.0, 1e-11), (125.0, 5e-10)])]).unwrap();
        assert!(text.starts_with("<svg") && text.trim_end().ends_with("</svg>"));
        assert_eq!(text.matches("<polyline").count(), 2);
        assert!(text.contains("inv &amp; ref") && !text.contains("inv & ref"));
        assert!(text.contains(">1e-14<") && text.contains(">1e-9<"));
    }

    #[test]
    fn plot_refuses_what_a_log_axis_cannot_hold() {
        for bad in [0.0, -1e-12, f64::NAN] {
            assert!(svg("off current", &[series(&[(-40.0, 1e-14), (27.0, bad), (125.0, 1e-10)])]).is_err(), "{bad}");
        }
        assert!(svg("off current", &[]).is_err());
        let log = "ioff_m40_pa = 1.28e-02\nioff_27_pa = 1.02e+00\nioff_125_pa = 1.527e+02\n";
        let reference = reference_series(log, "reference").unwrap();
        for ((temp, current), (want_temp, want_current)) in reference.points.iter().zip([(-40.0, 1.28e-14), (27.0, 1.02e-12), (125.0, 1.527e-10)]) {
            assert!(*temp == want_temp && (current / want_current - 1.0).abs() < 1e-12, "{temp} C: {current:e} A");
        }
        assert_eq!(reference.points.len(), 3);
        assert!(reference_series(&log.replace("ioff_27_pa = 1.02e+00\n", ""), "reference").is_err());
        assert!(reference_series(&log.replace("1.02e+00", "garbled"), "reference").is_err());
        assert!(svg("off current", &[series(&[(27.0, 1e-12)])]).is_err());
        assert!(svg("off current", &[series(&[(27.0, 1e-12), (27.0, 2e-12)])]).is_err());
    }
}
