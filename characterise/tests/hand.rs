// ------------------------------------------------------------------------------
// hand.rs   inverter figures against hand calculations
// ------------------------------------------------------------------------------

mod common;

use characterise::catalog;
use characterise::corner::{self, Corner};
use characterise::error::read_text;
use characterise::leakage;
use characterise::liberty;
use characterise::netlist::{self, Device, Elements};

const CELL: &str = "asterpad__inv_1";
const EPSILON_OX: f64 = 3.9 * 8.854e-12;

fn inverter() -> (std::path::PathBuf, Elements) {
    let path = common::built_netlist(CELL);
    let elements = netlist::elements(&read_text(&path).unwrap(), CELL).unwrap();
    (path, elements)
}

fn is_n(device: &Device) -> bool {
    device.model.contains("nfet_g5v0d10v5")
}

fn is_p(device: &Device) -> bool {
    device.model.contains("pfet_g5v0d10v5")
}

fn gate_on(device: &Device, net: &str) -> bool {
    device.nodes.get(1).is_some_and(|node| node == net)
}

fn touches(device: &Device, net: &str) -> bool {
    device.nodes[0] == net || device.nodes[2] == net
}

// A capacitor to the other side of the inverter counts twice, because it sees
// twice the swing.
fn wiring(elements: &Elements, net: &str, opposite: &str) -> f64 {
    elements
        .capacitors
        .iter()
        .filter(|capacitor| capacitor.nodes.iter().any(|node| node == net))
        .map(|capacitor| if capacitor.nodes.iter().any(|node| node == opposite) { 2.0 * capacitor.farads } else { capacitor.farads })
        .sum()
}

fn ratio_within(name: &str, measured: f64, hand: f64, low: f64, high: f64) {
    let ratio = measured / hand;
    eprintln!("{name}: cell {measured:.4e}, hand {hand:.4e}, ratio {ratio:.3}");
    assert!(ratio > low && ratio < high, "{name}: cell {measured:.4e} against hand {hand:.4e} (ratio {ratio:.3}, allowed {low} to {high})");
}

// ------------------------------------------------------------------------------
// Delay and slew against C dV / I of the devices
// ------------------------------------------------------------------------------

// Integrated C dV / I
fn swing_time(sweep: &[(f64, f64)], load: f64, from: f64, to: f64) -> f64 {
    let inside: Vec<(f64, f64)> = sweep.iter().copied().filter(|(volts, _)| *volts >= from - 1e-9 && *volts <= to + 1e-9).collect();
    assert!(inside.len() > 20, "the sweep has too few points between {from} and {to} V");
    inside.windows(2).map(|pair| (pair[1].0 - pair[0].0) * load * 0.5 * (1.0 / pair[0].1 + 1.0 / pair[1].1)).sum()
}

#[test]
fn inverter_delay_and_slew_match_the_devices_current() {
    let corner = common::corner("tt");
    let library = common::built_library(&corner);
    let (path, _) = inverter();
    let vdd = corner.vdd;
    let timing = liberty::timing(liberty::child(liberty::child(&library, "cell", CELL).unwrap(), "pin", "Y").unwrap(), "A").unwrap();
    let rise = liberty::look_up(&library, timing, "cell_rise").unwrap();
    let fall = liberty::look_up(&library, timing, "cell_fall").unwrap();
    let column = rise.index_2.len() - 1;
    let load = rise.index_2[column] * 1e-12;

    // Output current sweep
    let netlist = netlist::read(&path, CELL).unwrap();
    let nodes: Vec<String> = netlist.ports.iter().map(|port| port.to_ascii_lowercase()).collect();
    let mut deck = common::header(&corner, &path, "inverter output current against output voltage");
    deck += &format!("xdut {} {CELL}\nvvpwr vpwr 0 {vdd}\nvvpb vpb 0 {vdd}\nvvgnd vgnd 0 0\nvvnb vnb 0 0\nva a 0 0\nvy y 0 0\n", nodes.join(" "));
    let sweep = study::bound::Sweep { source: "vy".into(), start: 0.0, stop: vdd, step: 0.005 }.text();
    deck += &format!(".control\n{sweep}wrdata pull_up.txt i(vy)\nalter va = {vdd}\n{sweep}wrdata pull_down.txt i(vy)\necho characterise-done\nquit\n.endc\n.end\n");
    let (folder, _) = common::simulate("hand_delay", &deck, &[]);
    let up: Vec<(f64, f64)> = common::wrdata(&folder.join("pull_up.txt"));
    let down: Vec<(f64, f64)> = common::wrdata(&folder.join("pull_down.txt")).into_iter().map(|(volts, amperes)| (volts, -amperes)).collect();
    assert!(up.iter().filter(|(volts, _)| *volts <= vdd / 2.0).all(|(_, amperes)| *amperes > 0.0), "the pull-up does not drive the output up");
    assert!(down.iter().filter(|(volts, _)| *volts >= vdd / 2.0).all(|(_, amperes)| *amperes > 0.0), "the pull-down does not drive the output down");

    let hand_rise = swing_time(&up, load, 0.0, vdd / 2.0);
    let hand_fall = swing_time(&down, load, vdd / 2.0, vdd);
    let table_rise = rise.values[0][column] * 1e-9;
    let table_fall = fall.values[0][column] * 1e-9;
    eprintln!("load {:.3} pF, slew {} ns", load * 1e12, rise.index_1[0]);
    ratio_within("rise delay", table_rise, hand_rise, 0.95, 1.07);
    ratio_within("fall delay", table_fall, hand_fall, 0.95, 1.07);

    // Rise and fall not swapped
    assert!((table_rise / hand_rise - 1.0).abs() < (table_rise / hand_fall - 1.0).abs());
    assert!((table_fall / hand_fall - 1.0).abs() < (table_fall / hand_rise - 1.0).abs());

    // The two devices' slew estimates lie about 1 % apart here, so only the
    // delays can show a swap.
    let rise_slew = liberty::look_up(&library, timing, "rise_transition").unwrap().values[0][column] * 1e-9;
    let fall_slew = liberty::look_up(&library, timing, "fall_transition").unwrap().values[0][column] * 1e-9;
    let hand_rise_slew = swing_time(&up, load, 0.2 * vdd, 0.8 * vdd);
    let hand_fall_slew = swing_time(&down, load, 0.2 * vdd, 0.8 * vdd);
    ratio_within("rise slew", rise_slew, hand_rise_slew, 0.95, 1.07);
    ratio_within("fall slew", fall_slew, hand_fall_slew, 0.95, 1.07);
}

// ------------------------------------------------------------------------------
// Leakage against the off devices alone
// ------------------------------------------------------------------------------

// Off NMOS and off PMOS of the inverter alone at VDS = VPWR, each summed over
// its devices at their own widths, in A
fn off_devices(corner: &Corner, temp: f64) -> (f64, f64) {
    let (_, elements) = inverter();
    let vdd = corner.vdd;
    let off_n: Vec<&Device> = elements.devices.iter().filter(|device| is_n(device) && gate_on(device, "A")).collect();
    let off_p: Vec<&Device> = elements.devices.iter().filter(|device| is_p(device) && gate_on(device, "A")).collect();
    assert!(!off_n.is_empty() && !off_p.is_empty(), "the netlist has no NMOS or no PMOS on A");
    let mut deck = format!(
        "* off devices of the inverter alone\n.lib \"{}\" {}\n.temp {temp}\n.option seed=1 noinit gmin=1e-18 abstol=1e-16 itl1=1000\n",
        common::models().display(),
        corner.process
    );
    deck += &format!("vhigh high 0 {vdd}\n");
    let mut names = Vec::new();
    for (index, device) in off_n.iter().enumerate() {
        let (w, l) = (device.param("w").unwrap(), device.param("l").unwrap());
        deck += &format!("xn{index} dn{index} 0 0 0 {} w={w} l={l}\nvdn{index} dn{index} 0 {vdd}\n", device.model);
        names.push(format!("in{index}"));
    }
    for (index, device) in off_p.iter().enumerate() {
        let (w, l) = (device.param("w").unwrap(), device.param("l").unwrap());
        deck += &format!("xp{index} 0 high sp{index} high {} w={w} l={l}\nvsp{index} sp{index} 0 {vdd}\n", device.model);
        names.push(format!("ip{index}"));
    }
    deck += ".control\n";
    deck += &study::bound::operating_point();
    for index in 0..off_n.len() {
        deck += &format!("let in{index} = -i(vdn{index})\nprint in{index}\n");
    }
    for index in 0..off_p.len() {
        deck += &format!("let ip{index} = -i(vsp{index})\nprint ip{index}\n");
    }
    deck += "echo characterise-done\nquit\n.endc\n.end\n";
    let expected: Vec<&str> = names.iter().map(String::as_str).collect();
    let test = format!("hand_leakage_{}_{}", corner.name, temp.round() as i64);
    let (_, values) = common::simulate(&test, &deck, &expected);
    let sum = |prefix: &str| values.iter().filter(|(name, _)| name.starts_with(prefix)).map(|(_, amperes)| amperes).sum::<f64>();
    let (n_off, p_off) = (sum("in"), sum("ip"));
    assert!(n_off > 0.0 && p_off > 0.0, "device bench currents {n_off:e} and {p_off:e} A");
    (n_off, p_off)
}

#[test]
fn inverter_leakage_matches_its_off_devices() {
    let corner = common::corner("tt");
    let library = common::built_library(&corner);
    let cell = liberty::child(&library, "cell", CELL).unwrap();
    let vdd = corner.vdd;
    let (n_off, p_off) = off_devices(&corner, corner.temp);

    // Off device per input state
    ratio_within("leakage when !A", liberty::leakage_when(cell, "!A").unwrap() * 1e-9, vdd * n_off, 0.8, 1.25);
    ratio_within("leakage when A", liberty::leakage_when(cell, "A").unwrap() * 1e-9, vdd * p_off, 0.8, 1.25);
}

// The report's deck holds the cell at gmin 1e-18, so it should give the off
// device's current plus the junctions at zero bias, which add nothing. The
// window of 0.8 to 1.25 is the one of the Liberty comparison above, and it
// catches a factor of 2 either way; the off NMOS and PMOS differ by more than
// that window at both temperatures, so a swapped state fails too.
#[test]
fn leakage_report_matches_the_off_devices() {
    let corners = corner::read_corners(&common::root().join("signoff/asterpad_bank.limits.toml")).unwrap();
    let corners = corner::select(&corners, &["tt".to_string()]).unwrap();
    let spec = catalog::find(CELL).unwrap();
    let work = common::folder("hand_leakage_report");
    let netlists = common::root().join("build/extracted");
    let models = common::models();
    let setting = leakage::Setting { cells: &[spec], corners: &corners, netlists: &netlists, models: &models, work: &work, jobs: 1 };
    let report = leakage::run(&setting).expect("leakage report of the inverter");
    assert_eq!(report.starts, 1);
    for temp in [27.0, 125.0] {
        let (n_off, p_off) = off_devices(&corners[0], temp);
        assert!(n_off / p_off > 1.25 * 1.25 || p_off / n_off > 1.25 * 1.25, "off NMOS {n_off:e} A and PMOS {p_off:e} A at {temp} C are too close to tell a swap");
        for (high, bench) in [(false, n_off), (true, p_off)] {
            let reading = report.readings.iter().find(|reading| reading.temp == temp && reading.state["A"] == high).expect("a reading");
            let name = format!("off current when {}A at {temp} C", if high { "" } else { "!" });
            ratio_within(&name, reading.current[0], bench, 0.8, 1.25);
        }
    }
}

// ------------------------------------------------------------------------------
// Capacitance against the gate oxide
// ------------------------------------------------------------------------------

// g5v0d10v5 oxide capacitance
fn oxide(device: &Device) -> f64 {
    let model = if is_n(device) { "nhv_model.1" } else { "phv_model.1" };
    EPSILON_OX / common::model_parameter(model, "toxe")
}

#[test]
fn pin_capacitance_matches_the_gate_area() {
    let corner = common::corner("tt");
    let library = common::built_library(&corner);
    let pin = liberty::child(liberty::child(&library, "cell", CELL).unwrap(), "pin", "A").unwrap();
    let (_, elements) = inverter();
    let gates: f64 = elements
        .devices
        .iter()
        .filter(|device| gate_on(device, "A"))
        .map(|device| oxide(device) * device.param("w").unwrap() * 1e-6 * device.param("l").unwrap() * 1e-6)
        .sum();
    let hand = gates + wiring(&elements, "A", "Y");
    eprintln!("gate oxide {:.4e} F, wiring {:.4e} F", gates, hand - gates);
    ratio_within("capacitance of A", liberty::number(pin, "capacitance").unwrap() * 1e-12, hand, 0.8, 1.25);
}

// ------------------------------------------------------------------------------
// Energy against C V^2 of the output node and the input's coupling
// ------------------------------------------------------------------------------

// Each cycle the supply charges the output's own capacitance once and the
// gate-drain overlaps to the input through twice the swing. Junctions are
// taken at zero bias, from cjs and cjsws of the same cards.
#[test]
fn internal_energy_matches_the_switched_capacitance() {
    let corner = common::corner("tt");
    let library = common::built_library(&corner);
    let pin = liberty::child(liberty::child(&library, "cell", CELL).unwrap(), "pin", "Y").unwrap();
    let power = liberty::internal_power(pin, "A").unwrap();
    let (_, elements) = inverter();
    let mut overlap = 0.0;
    let mut junction = 0.0;
    for device in elements.devices.iter().filter(|device| touches(device, "Y")) {
        let model = if is_n(device) { "nhv_model.1" } else { "phv_model.1" };
        let width = device.param("w").unwrap() * 1e-6;
        overlap += 2.0 * common::model_parameter(model, "cgdo") * width;
        let (area, perimeter) = if device.nodes[0] == "Y" { ("ad", "pd") } else { ("as", "ps") };
        junction += common::model_parameter(model, "cjs") * device.param(area).unwrap_or(0.0) * 1e-12
            + common::model_parameter(model, "cjsws") * device.param(perimeter).unwrap_or(0.0) * 1e-6;
    }
    let node = wiring(&elements, "Y", "A") + overlap + junction;
    eprintln!("output node: wiring {:.4e}, overlap {overlap:.4e}, junction {junction:.4e} F", node - overlap - junction);
    let hand = node * corner.vdd * corner.vdd;
    let rise = liberty::look_up(&library, power, "rise_power").unwrap();
    let fall = liberty::look_up(&library, power, "fall_power").unwrap();
    let table = (rise.values[0][0] + fall.values[0][0]) * 1e-12;
    ratio_within("rise plus fall energy", table, hand, 0.7, 1.4);
}
