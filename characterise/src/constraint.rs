// ------------------------------------------------------------------------------
// constraint.rs   setup, hold and pulse-width decks of a flip-flop
// ------------------------------------------------------------------------------

use std::fmt::Write;
use std::path::Path;

use crate::catalog::CellSpec;
use crate::corner::Corner;
use crate::deck::{edge_time, node, settling, LEAD, SETTLED};
use crate::error::{fail, Result};
use crate::flop::{self, fast_ramp, pins, Check, ConstraintIndex, Edge, Part, Piece, Pins, CONSTRAINT_LOAD, GAP, GUARD};
use crate::grid::{tidy, THRESHOLDS};
use crate::netlist::Netlist;
use crate::ngspice::DONE;
use study::bound;
use crate::search::{self, Affine, DELAY, LEVEL, BEFORE, X};

// Each starting point lies this many reference delays, beyond half of both
// ramps, from the clock edge. The clock inverters and the master's input gate
// take less than that share of the clock-to-Q delay, so D has settled, or is
// shut out, in time. On the extracted cell at ss, with a 30 ps clock and a
// 200 ps D edge, the largest constraint lay 230 ps from the clock edge, and
// half the clock-to-Q delay is about 440 ps there.
pub const START_SPAN: f64 = 0.5;

// Share of the swing within which Q counts as captured
pub const CAPTURE_BAND: f64 = 0.10;

// ------------------------------------------------------------------------------
// Stimulus as a function of the searched time x
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Linear {
    pub constant: f64,
    pub per_x: f64,
}

impl Linear {
    pub fn fixed(constant: f64) -> Linear {
        Linear { constant, per_x: 0.0 }
    }

    pub fn moving(constant: f64, per_x: f64) -> Linear {
        Linear { constant, per_x }
    }

    pub fn at(&self, x: f64) -> f64 {
        self.constant + self.per_x * x
    }
}

pub type Points = Vec<(Linear, Linear)>;

#[derive(Debug, Clone, PartialEq)]
pub enum Wave {
    Plain(Points),
    // The long shape above the threshold, the short one at or below it
    Split { threshold: f64, short: Points, long: Points },
}

impl Wave {
    pub fn at(&self, x: f64) -> Vec<(f64, f64)> {
        let points = match self {
            Wave::Plain(points) => points,
            Wave::Split { threshold, short, long } => {
                if x > *threshold {
                    long
                } else {
                    short
                }
            }
        };
        points.iter().map(|(time, volts)| (time.at(x), volts.at(x))).collect()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub clock: Wave,
    pub data: Wave,
    pub stop: f64,
    pub step: f64,
    // From here the delay's clock edge is taken, and before it Q is checked.
    pub trigger: f64,
    pub before: f64,
    pub rises: bool,
    // x that the waves hold
    pub range: (f64, f64),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Constraint { row: usize, column: usize },
    Pulse { row: usize, high: bool, captured: bool },
}

#[derive(Debug, Clone, PartialEq)]
pub struct Search {
    pub plan: search::Plan,
    pub stimulus: Stimulus,
    pub kind: Kind,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub cell: String,
    pub corner: Corner,
    pub part: Part,
    pub index: ConstraintIndex,
    pub searches: Vec<Search>,
    pub deck: String,
}

impl Plan {
    // Transients that the deck can run
    pub fn points(&self) -> usize {
        self.searches.iter().map(|search| search.plan.most_transients()).sum()
    }
}

fn level(high: bool, volts: f64) -> f64 {
    if high {
        volts
    } else {
        0.0
    }
}

fn fixed(points: &[(f64, f64)]) -> Points {
    points.iter().map(|(time, volts)| (Linear::fixed(*time), Linear::fixed(*volts))).collect()
}

struct Shared {
    fast: f64,
    settle: f64,
    rest: f64,
}

fn shared(spec: &CellSpec) -> Shared {
    Shared { fast: fast_ramp(), settle: settling(spec.drive_ohms, CONSTRAINT_LOAD), rest: settling(spec.drive_ohms, 0.0) }
}

// A stimulus with the search's starting points and reference
#[derive(Debug, Clone, PartialEq)]
pub struct Layout {
    pub stimulus: Stimulus,
    pub pass: Affine,
    pub fail: Affine,
    pub reference: f64,
    // Largest reference delay that keeps the starting points in range
    pub limit: f64,
    pub captured: bool,
}

fn search_plan(id: usize, label: String, layout: &Layout, high: f64, most_steps: usize) -> search::Plan {
    search::Plan {
        id: format!("s{id}"),
        label,
        reference: layout.reference,
        pass: layout.pass,
        fail: layout.fail,
        reference_limit: layout.limit,
        initial: level(!layout.captured, high),
        target: level(layout.captured, high),
        band: CAPTURE_BAND * high,
        settled: SETTLED * high,
        most_steps,
    }
}

// ------------------------------------------------------------------------------
// Setup and hold
// ------------------------------------------------------------------------------

// x is D's 50 % time less the clock's. An init pulse first stores the level
// that Q leaves. For setup, D moves to the captured level at x; for hold, D
// takes the captured level early and leaves it at x.
pub fn constraint(spec: &CellSpec, high: f64, check: Check, edge: Edge, clock: f64, data: f64) -> Layout {
    let shared = shared(spec);
    let (fast, settle) = (shared.fast, shared.settle);
    let (clock_ramp, data_ramp) = (THRESHOLDS.ramp(clock), THRESHOLDS.ramp(data));
    let captured = match check {
        Check::Setup => edge == Edge::Rise,
        Check::Hold => edge == Edge::Fall,
    };
    let (old, new) = (level(!captured, high), level(captured, high));
    let init_end = LEAD + 2.0 * fast + settle;
    let first = init_end + GAP;
    let far = settle + (data_ramp + clock_ramp) / 2.0;
    let middle = first + data_ramp + GAP + far + data_ramp / 2.0;
    let clock_start = middle - clock_ramp / 2.0;
    let stop = middle + far + data_ramp / 2.0 + settle;
    let clock_wave = fixed(&[
        (0.0, 0.0),
        (LEAD, 0.0),
        (LEAD + fast, high),
        (LEAD + fast + settle, high),
        (init_end, 0.0),
        (clock_start, 0.0),
        (clock_start + clock_ramp, high),
        (2.0 * stop, high),
    ]);
    let edge_at = |offset: f64| Linear::moving(middle + offset, 1.0);
    let data_wave = match check {
        Check::Setup => {
            let mut points = fixed(&[(0.0, old)]);
            points.push((edge_at(-data_ramp / 2.0), Linear::fixed(old)));
            points.push((edge_at(data_ramp / 2.0), Linear::fixed(new)));
            points.extend(fixed(&[(2.0 * stop, new)]));
            points
        }
        Check::Hold => {
            let mut points = fixed(&[(0.0, old), (first, old), (first + data_ramp, new)]);
            points.push((edge_at(-data_ramp / 2.0), Linear::fixed(new)));
            points.push((edge_at(data_ramp / 2.0), Linear::fixed(old)));
            points.extend(fixed(&[(2.0 * stop, old)]));
            points
        }
    };
    let stimulus = Stimulus {
        clock: Wave::Plain(clock_wave),
        data: Wave::Plain(data_wave),
        stop,
        step: edge_time(clock_ramp.min(data_ramp), spec.drive_ohms, CONSTRAINT_LOAD) / 20.0,
        trigger: clock_start - GUARD,
        before: clock_start - GUARD,
        rises: captured,
        range: (-far, far),
    };
    let half = (data_ramp + clock_ramp) / 2.0;
    let (early, late) = (Affine { constant: -half, per_reference: -START_SPAN }, Affine { constant: half, per_reference: START_SPAN });
    let (reference, pass, fail) = match check {
        Check::Setup => (-far, early, late),
        Check::Hold => (far, late, early),
    };
    Layout { stimulus, pass, fail, reference, limit: settle / START_SPAN, captured }
}

// ------------------------------------------------------------------------------
// Pulse width
// ------------------------------------------------------------------------------

// x is the pulse's width between its 50 % points. Below the clock's own ramp
// the pulse is a triangle that turns back before the rail.
pub fn pulse(spec: &CellSpec, high: f64, high_pulse: bool, captured: bool, clock: f64) -> Layout {
    let shared = shared(spec);
    let (fast, settle, rest) = (shared.fast, shared.settle, shared.rest);
    let ramp = THRESHOLDS.ramp(clock);
    let (old, new) = (level(!captured, high), level(captured, high));
    let far = ramp + 2.0 * settle;

    // Init: a pulse for the high test, a rising edge that stays for the low one
    let (mut clock_head, data_at, centre) = if high_pulse {
        let init_end = LEAD + 2.0 * fast + settle;
        let head = vec![(0.0, 0.0), (LEAD, 0.0), (LEAD + fast, high), (LEAD + fast + settle, high), (init_end, 0.0)];
        (head, init_end + GAP, init_end + GAP + fast + rest + ramp / 2.0)
    } else {
        let head = vec![(0.0, 0.0), (LEAD, 0.0), (LEAD + fast, high)];
        let data_at = LEAD + fast + settle;
        (head, data_at, data_at + fast + rest + ramp / 2.0)
    };
    let stop = centre + far + ramp / 2.0 + settle;
    let (rest_level, top) = if high_pulse { (0.0, high) } else { (high, 0.0) };
    clock_head.push((centre - ramp / 2.0, rest_level));
    let head = fixed(&clock_head);
    let tail = fixed(&[(2.0 * stop, rest_level)]);
    let mut long = head.clone();
    long.push((Linear::fixed(centre + ramp / 2.0), Linear::fixed(top)));
    long.push((Linear::moving(centre - ramp / 2.0, 1.0), Linear::fixed(top)));
    long.push((Linear::moving(centre + ramp / 2.0, 1.0), Linear::fixed(rest_level)));
    long.extend(tail.clone());
    let mut short = head;
    let sign = if high_pulse { 1.0 } else { -1.0 };
    short.push((Linear::moving(centre, 0.5), Linear::moving(high / 2.0, sign * high / (2.0 * ramp))));
    short.push((Linear::moving(centre + ramp / 2.0, 1.0), Linear::fixed(rest_level)));
    short.extend(tail);
    let data_wave = fixed(&[(0.0, old), (data_at, old), (data_at + fast, new), (2.0 * stop, new)]);
    let stimulus = Stimulus {
        clock: Wave::Split { threshold: ramp, short, long },
        data: Wave::Plain(data_wave),
        stop,
        step: edge_time(ramp, spec.drive_ohms, CONSTRAINT_LOAD) / 20.0,
        trigger: if high_pulse { centre - ramp / 2.0 - GUARD } else { centre },
        before: centre - ramp / 2.0 - GUARD,
        rises: captured,
        range: (0.0, far),
    };
    let pass = Affine { constant: ramp, per_reference: 2.0 * START_SPAN };
    let fail = Affine { constant: 0.0, per_reference: 0.0 };
    Layout { stimulus, pass, fail, reference: far, limit: settle / START_SPAN, captured }
}

// ------------------------------------------------------------------------------
// Deck text
// ------------------------------------------------------------------------------

// Corner times of the waves lie on this grid, in the deck and here alike. A D
// corner that falls on a clock corner then meets it exactly, and any other
// lies at least a grid step away; corners a few fs apart stop ngspice with a
// timestep too small. ngspice writes a vector into a command with six figures,
// which keeps the grid below 100 ns.
pub const TIME_GRID: f64 = 1e-13;

pub fn on_grid(time: f64) -> f64 {
    (time / TIME_GRID + 0.5).floor() * TIME_GRID
}

fn wave_text(source: &str, wave: &Wave, counter: &mut usize) -> String {
    let mut text = String::new();
    let mut points_text = |points: &Points, text: &mut String| {
        let mut entries = Vec::new();
        for (time, volts) in points {
            for (value, is_time) in [(time, true), (volts, false)] {
                if value.per_x == 0.0 {
                    entries.push(if is_time { format!("{:e}", on_grid(value.constant)) } else { format!("{:.6e}", value.constant) });
                    continue;
                }
                let name = format!("ft{counter}");
                *counter += 1;
                if is_time {
                    writeln!(text, "let {name} = floor(({:e} + {:e} * {X}) / {TIME_GRID:e} + 0.5) * {TIME_GRID:e}", value.constant, value.per_x).unwrap();
                } else {
                    writeln!(text, "let {name} = {:e} + {:e} * {X}", value.constant, value.per_x).unwrap();
                }
                entries.push(format!("$&{name}"));
            }
        }
        writeln!(text, "alter @v{source}[pwl] = [ {} ]", entries.join(" ")).unwrap();
    };
    match wave {
        Wave::Plain(points) => points_text(points, &mut text),
        Wave::Split { threshold, short, long } => {
            writeln!(text, "if {X} > {threshold:e}").unwrap();
            points_text(long, &mut text);
            text.push_str("else\n");
            points_text(short, &mut text);
            text.push_str("end\n");
        }
    }
    text
}

// Corners of a wave up to the stop time, the most that any x gives
fn corners(wave: &Wave, stop: f64) -> usize {
    let count = |points: &Points| points.iter().filter(|(time, _)| time.per_x != 0.0 || (time.constant > 0.0 && time.constant <= stop)).count();
    match wave {
        Wave::Plain(points) => count(points),
        Wave::Split { short, long, .. } => count(short).max(count(long)),
    }
}

// One transient at fx, leaving fd, fl and fb
pub fn stimulus_text(stimulus: &Stimulus, pins: &Pins, high: f64) -> String {
    let clock = node(&pins.clock);
    let output = node(&pins.output);
    let mut counter = 0;
    let mut text = wave_text(&clock, &stimulus.clock, &mut counter);
    text.push_str(&wave_text(&node(&pins.data), &stimulus.data, &mut counter));
    let breakpoints = corners(&stimulus.clock, stimulus.stop) + corners(&stimulus.data, stimulus.stop);
    text.push_str(&bound::Transient { step: stimulus.step, stop: stimulus.stop, max_step: stimulus.step, breakpoints }.text());
    writeln!(text, "let {DELAY} = -1").unwrap();
    let way = if stimulus.rises { "rise" } else { "fall" };
    writeln!(
        text,
        "meas tran {DELAY} trig v({clock}) val={:.6} rise=1 td={:.6e} targ v({output}) val={:.6} {way}=1 td={:.6e}",
        high * THRESHOLDS.input,
        stimulus.trigger,
        high * THRESHOLDS.output,
        stimulus.trigger
    )
    .unwrap();
    writeln!(text, "meas tran {LEVEL} find v({output}) at={:.6e}", stimulus.stop - GUARD).unwrap();
    writeln!(text, "meas tran {BEFORE} find v({output}) at={:.6e}", stimulus.before).unwrap();
    text
}

pub fn plan(spec: &CellSpec, corner: &Corner, netlist: &Netlist, part: Part, index: &ConstraintIndex, models: &Path, most_steps: usize) -> Result<Plan> {
    let pins = pins(spec)?;
    let header = flop::header(spec, corner, netlist, models, &format!("{} search", part.name()), false, CONSTRAINT_LOAD)?;
    let high = header.high;
    let mut searches = Vec::new();
    let slew_text = |slew: f64| tidy(slew * 1e9);
    match part {
        Part::Constraint(check, edge) => {
            for (row, clock) in index.clock.iter().enumerate() {
                for (column, data) in index.data.iter().enumerate() {
                    let layout = constraint(spec, high, check, edge, *clock, *data);
                    let label = format!("{} at clock slew {} ns, data slew {} ns", part.name(), slew_text(*clock), slew_text(*data));
                    let plan = search_plan(searches.len(), label, &layout, high, most_steps);
                    searches.push(Search { plan, stimulus: layout.stimulus, kind: Kind::Constraint { row, column } });
                }
            }
        }
        Part::PulseWidth => {
            for (row, clock) in index.clock.iter().enumerate() {
                for high_pulse in [true, false] {
                    for captured in [true, false] {
                        let layout = pulse(spec, high, high_pulse, captured, *clock);
                        let label = format!(
                            "{} pulse with Q {} at clock slew {} ns",
                            if high_pulse { "high" } else { "low" },
                            if captured { "rising" } else { "falling" },
                            slew_text(*clock)
                        );
                        let plan = search_plan(searches.len(), label, &layout, high, most_steps);
                        searches.push(Search { plan, stimulus: layout.stimulus, kind: Kind::Pulse { row, high: high_pulse, captured } });
                    }
                }
            }
        }
        Part::ClockToQ => return fail("the clock-to-Q part has no search"),
    }
    let mut deck = header.text;
    deck.push_str(".control\nset num_threads=1\nset numdgt=12\n");
    for search in &searches {
        deck.push_str(&search::control(&search.plan, &stimulus_text(&search.stimulus, &pins, high)));
    }
    writeln!(deck, "echo \"{DONE}\"\nquit\n.endc\n.end").unwrap();
    Ok(Plan { cell: spec.name.to_string(), corner: corner.clone(), part, index: index.clone(), searches, deck })
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

// Each search again from the deck's records, in the plan's order
pub fn outcomes(plan: &Plan, text: &str) -> Result<Vec<search::Found>> {
    let ids: Vec<String> = plan.searches.iter().map(|search| search.plan.id.clone()).collect();
    let records = search::read(text, &ids)?;
    let place = |error: crate::Error| error.context(format!("{} at {}", plan.cell, plan.corner.name));
    plan.searches.iter().map(|search| search::replay(&search.plan, &records[&search.plan.id]).map_err(place)).collect()
}

// Setup is the negated passing x, since D comes before the clock; hold and
// pulse width are x itself.
pub fn read(plan: &Plan, text: &str) -> Result<Piece> {
    let (rows, columns) = (plan.index.clock.len(), plan.index.data.len());
    let mut table = vec![vec![f64::NAN; columns]; rows];
    // By Q edge, then clock slew
    let mut highs = vec![vec![f64::NAN; rows]; 2];
    let mut lows = vec![vec![f64::NAN; rows]; 2];
    for (search, found) in plan.searches.iter().zip(outcomes(plan, text)?) {
        match (search.kind, plan.part) {
            (Kind::Constraint { row, column }, Part::Constraint(check, _)) => {
                // 0 - x rather than -x, so that a setup at zero is not written as -0
                table[row][column] = if check == Check::Setup { 0.0 - found.pass } else { found.pass };
            }
            (Kind::Pulse { row, high, captured }, Part::PulseWidth) => {
                let widths = if high { &mut highs } else { &mut lows };
                widths[usize::from(captured)][row] = found.pass;
            }
            _ => return fail(format!("{}: a search of another part", plan.part.name())),
        }
    }
    match plan.part {
        Part::Constraint(check, edge) => Ok(Piece::Constraint(check, edge, table)),
        _ => Ok(Piece::PulseWidth { high: flop::worst(&highs)?, low: flop::worst(&lows)? }),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flop::tests_support::{corner, dff, netlist};
    use crate::search::{Role, Sample, END, RECORD};

    fn index() -> ConstraintIndex {
        ConstraintIndex { clock: vec![0.03e-9, 0.2e-9], data: vec![0.2e-9, 6e-9] }
    }

    fn plan_of(part: Part) -> Plan {
        plan(dff(), &corner(), &netlist(), part, &index(), Path::new("models.lib"), search::MOST_STEPS).unwrap()
    }

    // Every wave rises in time over the whole x range
    #[test]
    fn waves_hold_their_order_over_the_range() {
        for part in [Part::Constraint(Check::Setup, Edge::Rise), Part::Constraint(Check::Hold, Edge::Fall), Part::PulseWidth] {
            for search in plan_of(part).searches {
                let (low, high) = search.stimulus.range;
                for step in 0..=200 {
                    let x = low + (high - low) * f64::from(step) / 200.0;
                    for wave in [&search.stimulus.clock, &search.stimulus.data] {
                        let points = wave.at(x);
                        assert!(points.windows(2).all(|pair| pair[1].0 - pair[0].0 >= 1e-12), "{} at x {x:e}: {points:?}", search.plan.label);
                        assert!(points.iter().all(|(_, volts)| (-1e-9..=3.3 + 1e-9).contains(volts)));
                    }
                }
                // Both starting points lie inside the range up to the largest reference delay
                let largest = search.plan.reference_limit;
                for start in [search.plan.pass, search.plan.fail] {
                    for reference in [0.0, largest] {
                        assert!(start.at(reference) >= low - 1e-15 && start.at(reference) <= high + 1e-15, "{}", search.plan.label);
                    }
                }
                assert!(search.plan.reference >= low - 1e-15 && search.plan.reference <= high + 1e-15);
            }
        }
    }

    #[test]
    fn setup_and_hold_waves_move_d_the_right_way() {
        let high = 3.3;
        // Rising setup: D goes up at x, and Q must rise
        let setup = constraint(dff(), high, Check::Setup, Edge::Rise, 0.2e-9, 0.2e-9).stimulus;
        let data = setup.data.at(0.0);
        assert_eq!((data[0].1, data.last().unwrap().1), (0.0, high));
        assert!(setup.rises);
        // Rising hold: D is low at the clock edge, rises at x, and Q must fall
        let hold = constraint(dff(), high, Check::Hold, Edge::Rise, 0.2e-9, 0.2e-9).stimulus;
        let data = hold.data.at(0.1e-9);
        let clock = hold.clock.at(0.1e-9);
        let middle = clock[5].0 + THRESHOLDS.ramp(0.2e-9) / 2.0;
        let at_middle = data.windows(2).find(|pair| pair[0].0 <= middle && pair[1].0 >= middle).unwrap();
        assert_eq!(at_middle[0].1, 0.0);
        assert_eq!(data.last().unwrap().1, high);
        assert!(!hold.rises);
        // The rising edge's 50 % point lies x after the clock's
        let rise = data.windows(2).rev().find(|pair| pair[1].1 > pair[0].1).unwrap();
        assert!(((rise[0].0 + rise[1].0) / 2.0 - middle - 0.1e-9).abs() < 1e-15);
    }

    #[test]
    fn pulse_reaches_half_swing_at_zero_width() {
        let stimulus = pulse(dff(), 3.3, true, true, 0.2e-9).stimulus;
        let wave = stimulus.clock.at(0.0);
        assert!(wave.iter().any(|(_, volts)| (volts - 1.65).abs() < 1e-12));
        let wide = stimulus.clock.at(1e-9);
        assert!(wide.iter().filter(|(_, volts)| *volts == 3.3).count() >= 2);
        let low = pulse(dff(), 3.3, false, false, 0.2e-9).stimulus;
        let wave = low.clock.at(0.1e-9);
        let dip = wave.iter().filter(|(time, _)| *time > LEAD + fast_ramp()).map(|(_, volts)| *volts).fold(f64::INFINITY, f64::min);
        assert!((dip - 3.3 * (0.5 - 0.1 / (2.0 * THRESHOLDS.ramp(0.2e-9) * 1e9))).abs() < 1e-9, "{dip}");
    }

    #[test]
    fn corner_times_meet_on_the_grid() {
        assert_eq!(on_grid(7.266666666666667e-9), on_grid(7.26667e-9));
        assert_eq!(format!("{:e}", on_grid(7.266666666666667e-9)), "7.2667e-9");
        assert!(format!("{:e}", on_grid(45.123456789e-9)).len() <= "4.51235e-8".len());
        let text = wave_text("d", &Wave::Plain(vec![(Linear::moving(1e-9, 1.0), Linear::fixed(3.3))]), &mut 0);
        assert!(text.contains("let ft0 = floor((1e-9 + 1e0 * fx) / 1e-13 + 0.5) * 1e-13"), "{text}");
    }

    #[test]
    fn deck_holds_each_search() {
        let setup = plan_of(Part::Constraint(Check::Setup, Edge::Fall));
        assert_eq!(setup.searches.len(), 4);
        assert_eq!(setup.deck.matches(&format!("echo \"{END} ")).count(), 4);
        assert!(setup.deck.contains("set numdgt=12"));
        assert!(setup.deck.contains("$&ft0"));
        assert_eq!(plan_of(Part::PulseWidth).searches.len(), 8);
        assert!(plan(dff(), &corner(), &netlist(), Part::ClockToQ, &index(), Path::new("m"), search::MOST_STEPS).is_err());
    }

    // Records of a flop whose delay of 500 ps grows near its constraint, by a
    // tenth exactly at the boundary, and which misses 20 ps beyond it
    fn output(plan: &Plan, boundary: impl Fn(&Search) -> f64) -> String {
        let mut text = String::new();
        for search in &plan.searches {
            let at = boundary(search);
            let pass_below = search.plan.pass.at(500e-12) < search.plan.fail.at(500e-12);
            let delay = |x: f64| {
                let inside = if pass_below { at - x } else { x - at };
                (inside > -20e-12).then(|| 500e-12 * (1.0 + 2e-12 / (inside + 20e-12)))
            };
            struct Writer<'a, F: Fn(f64) -> Option<f64>> {
                delay: F,
                text: &'a mut String,
                id: String,
                plan: &'a search::Plan,
            }
            impl<F: Fn(f64) -> Option<f64>> search::Judge for Writer<'_, F> {
                fn sample(&mut self, role: Role, x: f64) -> Result<Sample> {
                    let delay = (self.delay)(x);
                    let level = if delay.is_some() { self.plan.target } else { self.plan.initial };
                    self.text.push_str(&format!("{RECORD} {} {}\nfx = {x:.12e}\nfd = {:.12e}\nfl = {level:e}\nfb = {:e}\n", self.id, role.word(), delay.unwrap_or(-1.0), self.plan.initial));
                    Ok(Sample { delay, level, before: self.plan.initial })
                }
            }
            let mut writer = Writer { delay, text: &mut text, id: search.plan.id.clone(), plan: &search.plan };
            search::run(&search.plan, &mut writer).unwrap();
            text.push_str(&format!("{END} {}\n", search.plan.id));
        }
        text.push_str(DONE);
        text.push('\n');
        text
    }

    // The 6 ns slews leave wide brackets, which eight steps narrow to some
    // tens of ps, so the sign is checked against that.
    #[test]
    fn setup_is_the_negated_x_and_hold_is_x() {
        let setup = plan_of(Part::Constraint(Check::Setup, Edge::Rise));
        let Piece::Constraint(_, _, table) = read(&setup, &output(&setup, |_| 45e-12)).unwrap() else { panic!() };
        assert!(table.iter().flatten().all(|value| (value + 45e-12).abs() < 40e-12), "{table:?}");
        assert!((table[1][0] + 45e-12).abs() < 1e-12, "{table:?}");
        let hold = plan_of(Part::Constraint(Check::Hold, Edge::Rise));
        let Piece::Constraint(_, _, table) = read(&hold, &output(&hold, |_| 130e-12)).unwrap() else { panic!() };
        assert!(table.iter().flatten().all(|value| (value - 130e-12).abs() < 40e-12), "{table:?}");
        assert!((table[1][0] - 130e-12).abs() < 1e-12, "{table:?}");
    }

    #[test]
    fn pulse_width_takes_the_worse_q_edge_in_both_orders() {
        let plan = plan_of(Part::PulseWidth);
        for rising_worse in [true, false] {
            let text = output(&plan, |search| {
                let rising = search.plan.target > 0.0;
                if rising == rising_worse {
                    400e-12
                } else {
                    300e-12
                }
            });
            let Piece::PulseWidth { high, low } = read(&plan, &text).unwrap() else { panic!() };
            for width in high.iter().chain(&low) {
                assert!((width - 400e-12).abs() < 5e-12, "{high:?} {low:?}");
            }
        }
    }

    #[test]
    fn records_cut_short_are_refused() {
        let plan = plan_of(Part::Constraint(Check::Hold, Edge::Fall));
        let text = output(&plan, |_| 100e-12);
        let last = text.rfind(RECORD).unwrap();
        assert!(read(&plan, &format!("{}{END} s3\n{DONE}\n", &text[..last])).is_err());
        assert!(read(&plan, &text.replace(DONE, "")).is_err());
    }
}
