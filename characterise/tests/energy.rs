// ------------------------------------------------------------------------------
// energy.rs   flip-flop energies against a plain transient
// ------------------------------------------------------------------------------

mod common;

use std::fmt::Write;

use characterise::corner::Corner;
use characterise::deck;
use characterise::grid::THRESHOLDS;
use characterise::liberty::{self, LookUp};
use characterise::netlist;
use characterise::ngspice::DONE;
use liberty_io::Group;

const SLEW: f64 = 0.2e-9;
const LOAD: f64 = 0.012e-12;

// Share by which a measured edge may differ from the Liberty sum
const BOUND: f64 = 0.05;

// Energised supplies, as the characteriser sums them
const SUPPLIES: [&str; 2] = ["vpwr", "vpb"];

// ------------------------------------------------------------------------------
// Liberty side
// ------------------------------------------------------------------------------

// Index points match to a millionth, as the characteriser's own
fn at(index: &[f64], value: f64) -> Result<usize, String> {
    index
        .iter()
        .position(|point| (point - value).abs() <= 1e-6 * value.abs())
        .ok_or_else(|| format!("{value} is no point of the index {index:?}"))
}

// Table value in pJ at a slew in ns, and a load in pF for a two-axis table
fn stated(table: &LookUp, slew: f64, load: Option<f64>) -> Result<f64, String> {
    let row = at(&table.index_1, slew)?;
    let column = match load {
        Some(load) => at(&table.index_2, load)?,
        None => 0,
    };
    let value = table.values.get(row).and_then(|line| line.get(column)).copied().ok_or("the table is short")?;
    if !value.is_finite() {
        return Err(format!("the table holds {value}"));
    }
    Ok(value)
}

fn own_power(pin: &Group) -> &Group {
    pin.groups
        .iter()
        .find(|group| group.name == "internal_power" && !group.attributes.contains_key("related_pin"))
        .unwrap_or_else(|| panic!("pin {:?} has no internal_power of its own", pin.arguments))
}

struct Sums {
    clock_rise: f64,
    clock_fall: f64,
    arc: [f64; 2],
    data: [f64; 2],
}

// Energies in J that a power tool adds for each edge, falling first
fn liberty_sums(library: &Group) -> Sums {
    let cell = liberty::child(library, "cell", common::FLOP).unwrap();
    let pin = |name: &str| liberty::child(cell, "pin", name).unwrap();
    let table = |owner: &Group, kind: &str| liberty::look_up(library, owner, kind).unwrap();
    let (slew, load) = (SLEW * 1e9, LOAD * 1e12);
    let clock = own_power(pin("CLK"));
    let data = own_power(pin("D"));
    let arc = liberty::internal_power(pin("Q"), "CLK").unwrap();
    let joules = |table: LookUp, load: Option<f64>| stated(&table, slew, load).unwrap() * 1e-12;
    Sums {
        clock_rise: joules(table(clock, "rise_power"), None),
        clock_fall: joules(table(clock, "fall_power"), None),
        arc: [joules(table(arc, "fall_power"), Some(load)), joules(table(arc, "rise_power"), Some(load))],
        data: [joules(table(data, "fall_power"), None), joules(table(data, "rise_power"), None)],
    }
}

// Share by which the measured energy lies off the Liberty sum
fn judged(measured: f64, sum: f64) -> Result<f64, String> {
    if !(measured.is_finite() && sum.is_finite() && sum > 0.0) {
        return Err(format!("{measured:e} J measured against {sum:e} J"));
    }
    let share = measured / sum - 1.0;
    if share.abs() > BOUND {
        return Err(format!("{:.2} fJ measured is {:+.2} % off the Liberty sum of {:.2} fJ", measured * 1e15, share * 100.0, sum * 1e15));
    }
    Ok(share)
}

// ------------------------------------------------------------------------------
// Transient
// ------------------------------------------------------------------------------

#[derive(Clone, Copy)]
enum Moves {
    // D with the clock low
    Data(bool),
    // The clock rises and Q takes the level
    Capture(bool),
    // D with the clock high, then the clock's fall, which opens the master
    Late(bool),
}

struct Window {
    name: &'static str,
    moves: Moves,
    start: f64,
    end: f64,
}

// Every edge is 5 ns from the next, and a window opens 50 ps ahead of its edge.
const PERIOD: f64 = 5e-9;
const GUARD: f64 = 0.05e-9;

// An init pulse stores 0. Then D rises, the clock moves Q up, D falls and the
// clock moves Q down. The last two D edges come with the clock high, and their
// windows hold the clock's next fall as well.
fn windows() -> Vec<Window> {
    let edge = |count: f64| count * PERIOD;
    let window = |name, moves, count: f64, edges: f64| Window { name, moves, start: edge(count) - GUARD, end: edge(count + edges) - GUARD };
    vec![
        window("data_rise", Moves::Data(true), 1.0, 1.0),
        window("capture_rise", Moves::Capture(true), 2.0, 1.0),
        window("data_fall", Moves::Data(false), 4.0, 1.0),
        window("capture_fall", Moves::Capture(false), 5.0, 1.0),
        window("late_rise", Moves::Late(true), 6.0, 2.0),
        window("late_fall", Moves::Late(false), 9.0, 2.0),
    ]
}

fn deck_text(corner: &Corner, windows: &[Window]) -> (String, Vec<String>) {
    let vdd = corner.vdd;
    let path = common::flop_netlist();
    let ports = netlist::read(&path, common::FLOP).unwrap().ports;
    let ramp = THRESHOLDS.ramp(SLEW);
    let fast = THRESHOLDS.ramp(0.03e-9);
    let rise = |at: f64, ramp: f64| format!("{at:e} 0 {:e} {vdd}", at + ramp);
    let fall = |at: f64, ramp: f64| format!("{at:e} {vdd} {:e} 0", at + ramp);
    let at = |count: f64| count * PERIOD;
    let clock = [rise(0.5e-9, fast), fall(2.5e-9, fast), rise(at(2.0), ramp), fall(at(3.0), ramp), rise(at(5.0), ramp), fall(at(7.0), ramp), rise(at(8.0), ramp), fall(at(10.0), ramp)];
    let data = [rise(at(1.0), ramp), fall(at(4.0), ramp), rise(at(6.0), ramp), fall(at(9.0), ramp)];
    let stop = at(11.0);

    let mut deck = common::header(corner, &path, "flip-flop energy against the Liberty sums");
    writeln!(deck, ".option {}", deck::TRANSIENT_OPTIONS).unwrap();
    let nodes: Vec<String> = ports.iter().map(|port| port.to_ascii_lowercase()).collect();
    writeln!(deck, "xdut {} {}", nodes.join(" "), common::FLOP).unwrap();
    writeln!(deck, "vvpwr vpwr 0 {vdd}\nvvpb vpb 0 {vdd}\nvvgnd vgnd 0 0\nvvnb vnb 0 0\ncq q 0 {LOAD:e}").unwrap();
    writeln!(deck, "vclk clk 0 pwl(0 0 {} {:e} 0)", clock.join(" "), 2.0 * stop).unwrap();
    writeln!(deck, "vd d 0 pwl(0 0 {} {:e} 0)", data.join(" "), 2.0 * stop).unwrap();
    writeln!(deck, ".control\nset num_threads=1\nset numdgt=12").unwrap();
    deck.push_str(&study::bound::Transient { step: 2e-12, stop, max_step: 5e-12, breakpoints: 2 * (clock.len() + data.len()) }.text());
    let mut names = Vec::new();
    for window in windows {
        let (name, start, end) = (window.name, window.start, window.end);
        for supply in SUPPLIES {
            writeln!(deck, "meas tran {name}_q{supply} integ i(v{supply}) from={start:e} to={end:e}").unwrap();
            writeln!(deck, "meas tran {name}_i{supply} find i(v{supply}) at={end:e}").unwrap();
            names.extend([format!("{name}_q{supply}"), format!("{name}_i{supply}")]);
        }
        writeln!(deck, "meas tran {name}_va find v(q) at={start:e}\nmeas tran {name}_vb find v(q) at={end:e}").unwrap();
        names.extend([format!("{name}_va"), format!("{name}_vb")]);
    }
    writeln!(deck, "echo \"{DONE}\"\nquit\n.endc\n.end").unwrap();
    (deck, names)
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

// At tt, 0.2 ns and 12 fF: a clock edge that moves Q costs the CLK pin's rise
// energy plus the Q arc's, and a D edge with the clock low costs D's own, each
// within 5 % of a plain transient of the extracted flip-flop. A D edge with the
// clock high turns the master only at the clock's fall, so D's energy plus the
// CLK pin's fall must cover the two edges together. The energies sum VPWR and
// VPB, less leakage and less the load's CV^2 on Q's rise.
#[test]
fn flop_edges_cost_what_the_liberty_sums() {
    let corner = common::corner("tt");
    let vdd = corner.vdd;
    let sums = liberty_sums(&common::built_library(&corner));
    let windows = windows();
    let (deck, names) = deck_text(&corner, &windows);
    let expected: Vec<&str> = names.iter().map(String::as_str).collect();
    let (_, values) = common::simulate("flop_energy", &deck, &expected);

    let mut misses = Vec::new();
    for window in &windows {
        let get = |what: &str| values[&format!("{}_{what}", window.name)];
        let length = window.end - window.start;
        let shares: Vec<f64> = SUPPLIES.iter().map(|supply| -vdd * (get(&format!("q{supply}")) - get(&format!("i{supply}")) * length)).collect();
        let (before, after) = (get("va"), get("vb"));
        let (load, sum, target) = match window.moves {
            Moves::Data(level) => (0.0, sums.data[usize::from(level)], if level { 0.0 } else { vdd }),
            Moves::Late(level) => (0.0, sums.data[usize::from(level)] + sums.clock_fall, if level { 0.0 } else { vdd }),
            Moves::Capture(level) => {
                let load = if level { vdd * LOAD * (after - before) } else { 0.0 };
                (load, sums.clock_rise + sums.arc[usize::from(level)], if level { vdd } else { 0.0 })
            }
        };
        let measured = shares.iter().sum::<f64>() - load;
        assert!((after - target).abs() <= deck::SETTLED * vdd, "{}: Q ends at {after:.4} V, not {target} V", window.name);
        let verdict = judged(measured, sum);
        println!(
            "{}: {:.2} fJ measured (VPWR {:.2}, VPB {:.2}, less {:.2} into the load), {:.2} fJ in the Liberty sum, {}",
            window.name,
            measured * 1e15,
            shares[0] * 1e15,
            shares[1] * 1e15,
            load * 1e15,
            sum * 1e15,
            verdict.as_ref().map_or_else(|error| format!("miss: {error}"), |share| format!("{:+.2} %", share * 100.0))
        );
        if let Err(error) = verdict {
            misses.push(format!("{}: {error}", window.name));
        }
    }
    println!(
        "Liberty: CLK rise {:.2} and fall {:.2} fJ, Q arc rise {:.2} and fall {:.2} fJ",
        sums.clock_rise * 1e15,
        sums.clock_fall * 1e15,
        sums.arc[1] * 1e15,
        sums.arc[0] * 1e15
    );
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn judgement_holds_five_percent_either_way() {
    let sum = 100e-15;
    for (measured, ok) in [(104.99e-15, true), (105.01e-15, false), (95.01e-15, true), (94.99e-15, false)] {
        assert_eq!(judged(measured, sum).is_ok(), ok, "{measured:e}");
    }
    // Measured and stated swapped
    assert!(judged(100e-15, 95.3e-15).is_ok());
    assert!(judged(100e-15, 95.2e-15).is_err());
    assert!(judged(f64::NAN, sum).is_err());
    assert!(judged(100e-15, f64::NAN).is_err());
    assert!(judged(0.0, 0.0).is_err());
}

#[test]
fn point_off_the_liberty_grid_is_refused() {
    let table = LookUp { index_1: vec![0.03, 0.2], index_2: vec![0.006, 0.012], values: vec![vec![1.0, 2.0], vec![3.0, 4.0]] };
    assert_eq!(stated(&table, 0.2, Some(0.012)).unwrap(), 4.0);
    assert!(stated(&table, 0.2001, Some(0.012)).is_err());
    assert!(stated(&table, 0.2, Some(0.0121)).is_err());
    let short = LookUp { values: vec![vec![1.0, 2.0], vec![3.0]], ..table.clone() };
    assert!(stated(&short, 0.2, Some(0.012)).is_err());
    let holed = LookUp { values: vec![vec![1.0, 2.0], vec![3.0, f64::NAN]], ..table };
    assert!(stated(&holed, 0.2, Some(0.012)).is_err());
}

// A library from before the D pin had energy is refused, not skipped
#[test]
#[should_panic(expected = "no internal_power of its own")]
fn library_without_the_d_energy_is_refused() {
    let text = "library (x) {\n power_lut_template (e) {\n variable_1 : input_transition_time;\n index_1 (\"0.2\");\n }\n cell (asterpad__dff_1) {\n pin (CLK) {\n internal_power () {\n rise_power (e) {\n values (\"0.1\");\n }\n }\n }\n pin (D) {\n direction : input;\n }\n }\n}\n";
    let library = liberty::parse(text, "test").unwrap();
    liberty_sums(&library);
}
