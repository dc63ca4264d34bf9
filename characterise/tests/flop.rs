// ------------------------------------------------------------------------------
// flop.rs   flip-flop searches against a swept D edge, and its views
// ------------------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;
use std::fmt::Write;

use characterise::catalog::{CellSpec, LIBRARY};
use characterise::corner::Corner;
use characterise::deck;
use characterise::flop::{self, Check, ConstraintIndex, Edge, Part, Piece};
use characterise::grid::{TableIndex, THRESHOLDS};
use characterise::liberty;
use characterise::netlist;
use characterise::ngspice;
use characterise::run::{self, Job};
use characterise::verilog;
use study::bound;

const WORKERS: usize = 2;

// Pieces and the transients that made them
fn run_parts(test: &str, corner: &Corner, parts: &[Part], table_index: &TableIndex, index: &ConstraintIndex) -> (Vec<Piece>, usize) {
    let spec = common::flop_spec();
    let jobs: Vec<Job> = parts
        .iter()
        .map(|part| Job { spec, corner: corner.clone(), netlist: common::flop_netlist(), part: run::Part::Flop(*part, index.clone()) })
        .collect();
    let outcomes = run::run_all(&jobs, table_index, &common::models(), &common::folder(test), WORKERS)
        .unwrap_or_else(|error| panic!("{error}"));
    // Each deck is one ngspice start.
    assert!(outcomes.iter().all(|outcome| outcome.seconds.is_some()));
    let transients = outcomes.iter().map(|outcome| outcome.transients).sum();
    (outcomes.into_iter().map(|outcome| outcome.piece.expect("a flip-flop piece")).collect(), transients)
}

// ------------------------------------------------------------------------------
// Second estimate: a plain sweep of the D edge
// ------------------------------------------------------------------------------

const STEP: f64 = 5e-12;
const SPAN: f64 = 50e-12;

// D's edge, as a time from the clock's 50 % point to D's (negative: before)
struct Sweep {
    // Level that the clock edge must store, and Q's level before it
    captured: bool,
    // D moves to the captured level at the offset (setup), or leaves it there (hold)
    setup: bool,
    offsets: Vec<f64>,
    reference: f64,
}

// One deck of plain transients, written here rather than by the search: an
// init pulse stores the level that Q leaves, then the clock rises at 6 ns.
fn sweep_deck(spec: &CellSpec, corner: &Corner, sweep: &Sweep, test: &str) -> String {
    let path = common::flop_netlist();
    let netlist = netlist::read(&path, spec.name).unwrap();
    let vdd = corner.vdd;
    let ramp = THRESHOLDS.ramp(0.2e-9);
    let fast = THRESHOLDS.ramp(0.03e-9);
    let clock_start = 6e-9;
    let middle = clock_start + ramp / 2.0;
    let (old, new) = if sweep.captured { (0.0, vdd) } else { (vdd, 0.0) };
    let nodes: Vec<String> = netlist.ports.iter().map(|port| port.to_ascii_lowercase()).collect();
    let mut deck = common::header(corner, &path, test);
    writeln!(deck, ".option {}", characterise::deck::TRANSIENT_OPTIONS).unwrap();
    writeln!(deck, "xdut {} {}", nodes.join(" "), spec.name).unwrap();
    writeln!(deck, "vvpwr vpwr 0 {vdd}\nvvpb vpb 0 {vdd}\nvvgnd vgnd 0 0\nvvnb vnb 0 0\ncq q 0 12f").unwrap();
    writeln!(
        deck,
        "vclk clk 0 pwl(0 0 0.5n 0 {:e} {vdd} 2.5n {vdd} {:e} 0 {clock_start:e} 0 {:e} {vdd} 100n {vdd})",
        0.5e-9 + fast,
        2.5e-9 + fast,
        clock_start + ramp
    )
    .unwrap();
    writeln!(deck, "vd d 0 pwl(0 0 1 0)\n.control\nset num_threads=1\nset numdgt=12").unwrap();
    let last = sweep.offsets.iter().chain([&sweep.reference]).fold(0.0f64, |high, offset| high.max(*offset));
    let stop = middle + last.max(0.0) + ramp + 3e-9;
    for (index, offset) in [sweep.reference].iter().chain(&sweep.offsets).enumerate() {
        let centre = middle + offset;
        let (start, end) = (centre - ramp / 2.0, centre + ramp / 2.0);
        let wave = if sweep.setup {
            format!("0 {old} {start:e} {old} {end:e} {new} 100n {new}")
        } else {
            format!("0 {old} 3n {old} {:e} {new} {start:e} {new} {end:e} {old} 100n {old}", 3e-9 + ramp)
        };
        writeln!(deck, "alter @vd[pwl] = [ {wave} ]").unwrap();
        let times: Vec<f64> = [0.5e-9, 0.5e-9 + fast, 2.5e-9, 2.5e-9 + fast, clock_start, clock_start + ramp, 3e-9, 3e-9 + ramp, start, end].into();
        deck.push_str(&bound::Transient { step: 2e-12, stop, max_step: 5e-12, breakpoints: bound::breakpoints(&times, stop) }.text());
        writeln!(deck, "let swd = -1").unwrap();
        let way = if sweep.captured { "rise" } else { "fall" };
        writeln!(deck, "meas tran swd trig v(clk) val={} rise=1 td={:e} targ v(q) val={} {way}=1 td={:e}", vdd / 2.0, clock_start - 0.05e-9, vdd / 2.0, clock_start - 0.05e-9).unwrap();
        writeln!(deck, "meas tran swl find v(q) at={:e}", stop - 0.05e-9).unwrap();
        writeln!(deck, "let p{index}d = swd\nlet p{index}l = swl\nprint p{index}d p{index}l\ndestroy all").unwrap();
    }
    deck.push_str("echo characterise-done\nquit\n.endc\n.end\n");
    deck
}

// Delay and final level of each point, a failed delay measure kept as none
fn sweep_values(text: &str, points: usize) -> Vec<(Option<f64>, f64)> {
    let mut printed: BTreeMap<String, f64> = BTreeMap::new();
    for line in text.lines() {
        let lower = line.trim().to_ascii_lowercase();
        let failed_delay = ngspice::failed_measure(line).is_some_and(|name| name == "swd");
        assert!(failed_delay || !ngspice::is_error(line), "ngspice: {line}");
        if let Some((name, value)) = lower.split_once(" = ") {
            if name.starts_with('p') {
                printed.insert(name.to_string(), ngspice::number(value.split_whitespace().next().unwrap()).unwrap());
            }
        }
    }
    assert!(text.contains("characterise-done"), "the sweep stopped early");
    (0..points)
        .map(|index| {
            let delay = printed[&format!("p{index}d")];
            ((delay > -0.5).then_some(delay), printed[&format!("p{index}l")])
        })
        .collect()
}

// Least offset at which Q takes the captured level within 10 % of the
// reference delay, found from the passing side
fn swept(spec: &CellSpec, corner: &Corner, sweep: &Sweep, test: &str) -> f64 {
    let deck = sweep_deck(spec, corner, sweep, test);
    let folder = common::folder(test);
    let run = ngspice::run(&folder, test, &deck).expect("ngspice run");
    let values = sweep_values(&run.text, sweep.offsets.len() + 1);
    let captured = |(delay, level): &(Option<f64>, f64)| {
        let target = if sweep.captured { corner.vdd } else { 0.0 };
        delay.filter(|_| (level - target).abs() <= 0.1 * corner.vdd)
    };
    let reference = captured(&values[0]).expect("the sweep's reference captures");
    let passes: Vec<bool> = values[1..].iter().map(|point| captured(point).is_some_and(|delay| delay <= 1.1 * reference)).collect();
    for (offset, (point, passing)) in sweep.offsets.iter().zip(values[1..].iter().zip(&passes)) {
        eprintln!("{test}: D {:+8.2} ps from the clock, delay {:>9}, Q {:.3} V, {}", offset * 1e12, point.0.map_or("none".to_string(), |delay| format!("{:.2} ps", delay * 1e12)), point.1, if *passing { "pass" } else { "fail" });
    }

    // Setup passes for early D, hold for late D; one change of verdict only
    let changes = passes.windows(2).filter(|pair| pair[0] != pair[1]).count();
    assert_eq!(changes, 1, "{test}: the sweep does not cross the constraint once");
    let at = passes.windows(2).position(|pair| pair[0] != pair[1]).unwrap();
    if sweep.setup {
        assert!(passes[0] && !passes[passes.len() - 1], "{test}: setup must pass for early D only");
        sweep.offsets[at]
    } else {
        assert!(!passes[0] && passes[passes.len() - 1], "{test}: hold must pass for late D only");
        sweep.offsets[at + 1]
    }
}

fn grid_around(value: f64) -> Vec<f64> {
    let low = ((value - SPAN) / STEP).floor() as i64;
    let high = ((value + SPAN) / STEP).ceil() as i64;
    (low..=high).map(|step| step as f64 * STEP).collect()
}

// At ss with 0.2 ns D and clock edges and a rising D, the search's setup and
// hold lie within one 5 ps step of a plain sweep of D's edge.
#[test]
fn searched_setup_and_hold_match_a_swept_d_edge() {
    let spec = common::flop_spec();
    let corner = common::corner("ss");
    let index = ConstraintIndex { clock: vec![0.2e-9], data: vec![0.2e-9] };
    let parts = [Part::Constraint(Check::Setup, Edge::Rise), Part::Constraint(Check::Hold, Edge::Rise)];
    let (pieces, _) = run_parts("flop_search", &corner, &parts, &TableIndex::library(), &index);
    let [Piece::Constraint(Check::Setup, Edge::Rise, setup), Piece::Constraint(Check::Hold, Edge::Rise, hold)] = pieces.as_slice() else {
        panic!("unexpected pieces {pieces:?}");
    };
    let (setup, hold) = (setup[0][0], hold[0][0]);

    // Setup: D rises at -setup; hold: D, low at the edge, rises at +hold
    let setup_sweep = Sweep { captured: true, setup: true, offsets: grid_around(-setup), reference: -2e-9 };
    let hold_sweep = Sweep { captured: false, setup: false, offsets: grid_around(hold), reference: 2e-9 };
    let swept_setup = -swept(spec, &corner, &setup_sweep, "flop_sweep_setup");
    let swept_hold = swept(spec, &corner, &hold_sweep, "flop_sweep_hold");
    println!("ss, 0.2 ns D and clock, rising D: setup {:.2} ps searched, {:.2} ps swept", setup * 1e12, swept_setup * 1e12);
    println!("ss, 0.2 ns D and clock, rising D: hold  {:.2} ps searched, {:.2} ps swept", hold * 1e12, swept_hold * 1e12);
    assert!((setup - swept_setup).abs() <= STEP, "setup {setup:e} searched against {swept_setup:e} swept");
    assert!((hold - swept_hold).abs() <= STEP, "hold {hold:e} searched against {swept_hold:e} swept");
}

// ------------------------------------------------------------------------------
// Views on a small grid
// ------------------------------------------------------------------------------

// Every part at tt on two slews and loads, with the constraints at the
// specify point, into Liberty and a Verilog model
#[test]
fn flop_views_come_from_every_part() {
    let spec = common::flop_spec();
    let corner = common::corner("tt");
    let table_index = TableIndex { slews: vec![0.03e-9, 0.2e-9], loads: vec![0.00642e-12, 0.012e-12] };
    let index = ConstraintIndex { clock: vec![0.2e-9], data: vec![0.2e-9] };
    let (pieces, transients) = run_parts("flop_views", &corner, &flop::Part::ALL, &table_index, &index);
    assert_eq!(pieces.len(), 6);
    println!("ngspice starts: 6, transients: {transients}");

    let figures = flop::assemble(spec, &corner.name, &index, &table_index, pieces).unwrap();
    assert_eq!(figures.leakage.len(), 8);
    assert!(figures.leakage.iter().all(|(_, watts)| *watts > 0.0));
    assert!(figures.capacitance["CLK"].greatest() > 1e-15 && figures.capacitance["D"].greatest() > 1e-15);
    let library = liberty::library_group(&corner, &table_index, LIBRARY, &[(spec, 20.0, figures)]);
    let path = common::folder("flop_views").join(format!("{}.lib", corner.library_name(LIBRARY)));
    liberty::save(&path, &library, "flip-flop views test").unwrap();
    let back = liberty::read(&path).unwrap();
    let timing = verilog::flop_timing(spec, &back, &table_index, &index).unwrap();
    println!("tt, 0.2 ns, 12 fF: {timing:?}");
    assert!(timing.rise > 0.1 && timing.rise < 2.0 && timing.fall > 0.1 && timing.fall < 2.0);
    assert!(timing.high > 0.0 && timing.low > 0.0);
    let text = verilog::flop_module(spec, &timing, &corner.library_name(LIBRARY)).unwrap();
    std::fs::write(common::folder("flop_views").join(format!("{}.v", spec.name)), &text).unwrap();
    assert!(text.contains("$setuphold(posedge CLK, posedge D,"));
}

// ------------------------------------------------------------------------------
// Charge pushed back into D's driver (design review, section 5, F1)
// ------------------------------------------------------------------------------

// One flip-flop's Q drives the D of four others. At each falling CLK edge the
// loads' masters open while they still hold Q's old value, so Q must stay
// within 10 % of its rail.
const LOADS: usize = 4;
const KICK_BOUND: f64 = 0.10;

#[test]
fn q_holds_its_level_when_four_d_pins_open() {
    let corner = common::corner("tt");
    let vdd = corner.vdd;
    let netlist = common::flop_netlist();
    let ports = netlist::read(&netlist, common::FLOP).unwrap().ports;
    let ramp = 0.2e-9 / (THRESHOLDS.slew_upper - THRESHOLDS.slew_lower);
    let period = 10e-9;
    let connect = |clock: &str, data: &str, output: &str| -> String {
        let nodes: Vec<&str> = ports
            .iter()
            .map(|port| match port.to_ascii_uppercase().as_str() {
                "CLK" => clock,
                "D" => data,
                "Q" => output,
                "VPWR" | "VPB" => "vpwr",
                "VGND" | "VNB" => "0",
                other => panic!("{other} is no port of the flip-flop"),
            })
            .collect();
        nodes.join(" ")
    };

    // Clock rises at 5, 15, 25 and 35 ns; D changes between, so Q changes at
    // every rising edge.
    let mut clock = vec![(0.0, 0.0)];
    for cycle in 0..4 {
        let rise = 5e-9 + cycle as f64 * period;
        clock.extend([(rise, 0.0), (rise + ramp, vdd), (rise + period / 2.0, vdd), (rise + period / 2.0 + ramp, 0.0)]);
    }
    let mut data = vec![(0.0, 0.0), (1e-9, 0.0), (1e-9 + ramp, vdd)];
    for (cycle, level) in [(1, 0.0), (2, vdd), (3, 0.0)] {
        let at = 2e-9 + cycle as f64 * period;
        let before = if level == 0.0 { vdd } else { 0.0 };
        data.extend([(at, before), (at + ramp, level)]);
    }
    let pwl = |points: &[(f64, f64)]| points.iter().map(|(time, volts)| format!("{time:.4e} {volts:.4}")).collect::<Vec<_>>().join(" ");

    let mut deck = common::header(&corner, &netlist, "flip-flop Q driving four D pins");
    writeln!(deck, ".option {}", deck::TRANSIENT_OPTIONS).unwrap();
    writeln!(deck, "vvpwr vpwr 0 {vdd}").unwrap();
    writeln!(deck, "vclk clk 0 pwl({})", pwl(&clock)).unwrap();
    writeln!(deck, "vd d 0 pwl({})", pwl(&data)).unwrap();
    writeln!(deck, "xdriver {} {}", connect("clk", "d", "q"), common::FLOP).unwrap();
    for load in 0..LOADS {
        writeln!(deck, "xload{load} {} {}", connect("clk", "q", &format!("out{load}")), common::FLOP).unwrap();
    }
    deck.push_str(".control\nset num_threads=1\n");
    let stop = 4.0 * period + 5e-9;
    let times: Vec<f64> = clock.iter().chain(&data).map(|(time, _)| *time).collect();
    deck.push_str(&bound::Transient { step: 2e-12, stop, max_step: 2e-12, breakpoints: bound::breakpoints(&times, stop) }.text());

    // Q high at the falls of 10 and 30 ns, low at the fall of 20 ns
    let mut names = Vec::new();
    for (index, (fall, high)) in [(10e-9, true), (20e-9, false), (30e-9, true)].into_iter().enumerate() {
        let name = format!("kick{index}");
        let kind = if high { "min" } else { "max" };
        writeln!(deck, "meas tran {name} {kind} v(q) from={fall:.4e} to={:.4e}", fall + 2e-9).unwrap();
        names.push((name, high));
    }
    deck.push_str("echo characterise-done\nquit\n.endc\n.end\n");
    let expected: Vec<&str> = names.iter().map(|(name, _)| name.as_str()).collect();
    let (_, values) = common::simulate("flop_kick", &deck, &expected);

    for (name, high) in &names {
        let value = values[name.as_str()];
        let away = if *high { vdd - value } else { value };
        println!("{name}: Q at {value:.4} V, {:.1} % of the supply from its rail", 100.0 * away / vdd);
        assert!(away <= KICK_BOUND * vdd, "{name}: Q moves {away:.3} V from its rail when the loads' masters open");
    }
}
