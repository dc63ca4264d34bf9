// ------------------------------------------------------------------------------
// netlist.rs   ports and devices of a cell's SPICE subcircuit
// ------------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::catalog::CellSpec;
use crate::error::{fail, read_text, Result};
use crate::ngspice::number;

#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub path: PathBuf,
    pub name: String,
    pub ports: Vec<String>,
    // Elements that can carry DC current between the cell's terminals: all
    // but capacitors, resistors and inductors, and each chain of resistors or
    // inductors that joins two terminals
    pub devices: usize,
}

// Continuation lines joined, comments dropped
fn cards(text: &str) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = line.split('$').next().unwrap_or("").trim_end();
        let trimmed = line.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = found.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
            }
            continue;
        }
        found.push(trimmed.to_string());
    }
    found
}

// Groups of nodes joined by resistors or inductors that hold two or more
// terminals, which are the ports and ground. Magic ties each floating well to
// ground through a resistor (Rfloat), which joins no second terminal.
fn joining_chains(ports: &[String], links: &[(String, String)]) -> usize {
    let mut group: BTreeMap<String, usize> = BTreeMap::new();
    let mut parent: Vec<usize> = Vec::new();
    fn root(parent: &mut [usize], mut at: usize) -> usize {
        while parent[at] != at {
            parent[at] = parent[parent[at]];
            at = parent[at];
        }
        at
    }
    let mut index = |node: &str, parent: &mut Vec<usize>| {
        let lower = node.to_ascii_lowercase();
        let name = if lower == "gnd" { "0".to_string() } else { lower };
        *group.entry(name).or_insert_with(|| {
            parent.push(parent.len());
            parent.len() - 1
        })
    };
    for (from, to) in links {
        let (from, to) = (index(from, &mut parent), index(to, &mut parent));
        let (from, to) = (root(&mut parent, from), root(&mut parent, to));
        parent[from] = to;
    }
    let terminals: BTreeSet<String> = ports.iter().map(|port| port.to_ascii_lowercase()).chain(["0".to_string()]).collect();
    let mut held: BTreeMap<usize, usize> = BTreeMap::new();
    for terminal in &terminals {
        if let Some(&at) = group.get(terminal) {
            *held.entry(root(&mut parent, at)).or_default() += 1;
        }
    }
    held.values().filter(|count| **count >= 2).count()
}

pub fn parse(text: &str, cell: &str, path: &Path) -> Result<Netlist> {
    let place = path.display();
    let mut ports = None;
    let mut devices = 0;
    let mut links = Vec::new();
    let mut closed = false;
    for card in cards(text) {
        let words: Vec<&str> = card.split_whitespace().collect();
        let keyword = words[0].to_ascii_lowercase();
        match ports {
            None if keyword == ".subckt" && words.get(1).is_some_and(|name| name.eq_ignore_ascii_case(cell)) => {
                ports = Some(words[2..].iter().take_while(|word| !word.contains('=')).map(|word| word.to_string()).collect::<Vec<_>>());
            }
            None => {}
            Some(_) if keyword == ".ends" => {
                closed = true;
                break;
            }
            Some(_) if keyword == ".subckt" => return fail(format!("{place}: {cell} holds a nested .subckt")),
            Some(_) if keyword.starts_with('.') => {}
            Some(_) if keyword.starts_with('c') || keyword.starts_with('k') => {}
            // A card too short to read is counted, and left to ngspice
            Some(_) if (keyword.starts_with('r') || keyword.starts_with('l')) && words.len() >= 3 => {
                links.push((words[1].to_string(), words[2].to_string()));
            }
            Some(_) => devices += 1,
        }
    }
    let ports = match ports {
        Some(ports) => ports,
        None => return fail(format!("{place} has no .subckt {cell}")),
    };
    if !closed {
        return fail(format!("{place}: .subckt {cell} has no .ends"));
    }
    devices += joining_chains(&ports, &links);
    Ok(Netlist { path: path.to_path_buf(), name: cell.to_string(), ports, devices })
}

pub fn read(path: &Path, cell: &str) -> Result<Netlist> {
    parse(&read_text(path)?, cell, path)
}

// ------------------------------------------------------------------------------
// Elements
// ------------------------------------------------------------------------------

// Subcircuit call
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: BTreeMap<String, f64>,
}

impl Device {
    pub fn param(&self, key: &str) -> Result<f64> {
        match self.params.get(key) {
            Some(value) => Ok(*value),
            None => fail(format!("device {} has no {key}", self.name)),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Capacitor {
    pub nodes: [String; 2],
    pub farads: f64,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Elements {
    pub devices: Vec<Device>,
    pub capacitors: Vec<Capacitor>,
}

// X and C cards
pub fn elements(text: &str, cell: &str) -> Result<Elements> {
    let mut found = Elements::default();
    let mut inside = false;
    for card in cards(text) {
        let words: Vec<&str> = card.split_whitespace().collect();
        let keyword = words[0].to_ascii_lowercase();
        if !inside {
            inside = keyword == ".subckt" && words.get(1).is_some_and(|name| name.eq_ignore_ascii_case(cell));
            continue;
        }
        if keyword == ".ends" {
            return Ok(found);
        }
        if keyword.starts_with('x') {
            let plain: Vec<&str> = words.iter().copied().take_while(|word| !word.contains('=')).collect();
            if plain.len() < 3 {
                return fail(format!("cannot read the card {card:?}"));
            }
            let mut params = BTreeMap::new();
            for word in &words[plain.len()..] {
                let (key, value) = word.split_once('=').ok_or_else(|| crate::Error::new(format!("cannot read {word:?} in {card:?}")))?;
                params.insert(key.to_ascii_lowercase(), number(value)?);
            }
            found.devices.push(Device {
                name: words[0].to_string(),
                nodes: plain[1..plain.len() - 1].iter().map(|node| node.to_string()).collect(),
                model: plain[plain.len() - 1].to_string(),
                params,
            });
        } else if keyword.starts_with('c') {
            if words.len() < 4 {
                return fail(format!("cannot read the card {card:?}"));
            }
            found.capacitors.push(Capacitor { nodes: [words[1].to_string(), words[2].to_string()], farads: number(words[3])? });
        }
    }
    fail(format!("no complete .subckt {cell}"))
}

impl Netlist {
    // Ports and pins match
    pub fn check(&self, spec: &CellSpec) -> Result<()> {
        for port in &self.ports {
            if !spec.is_signal(port) && spec.power_pin(port).is_none() {
                return fail(format!("{}: port {port} of {} is not in the characteriser's table", self.path.display(), self.name));
            }
        }
        let pins = spec.inputs.iter().copied().chain(spec.outputs.iter().map(|pin| pin.name)).chain(spec.power.iter().map(|pin| pin.name));
        for pin in pins {
            if !self.ports.iter().any(|port| port.eq_ignore_ascii_case(pin)) {
                return fail(format!("{}: {} has no port {pin}", self.path.display(), self.name));
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const INVERTER: &str = "* inverter\n.subckt asterpad__inv_1 A VGND VNB VPB VPWR Y\nXMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5\n+ w=0.75 l=0.5\nXMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.9 l=0.5\nC0 Y VGND 0.5f\n.ends\n";

    #[test]
    fn ports_and_devices_are_read() {
        let netlist = parse(INVERTER, "asterpad__inv_1", Path::new("inv.spice")).unwrap();
        assert_eq!(netlist.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(netlist.devices, 2);
        netlist.check(crate::catalog::find("asterpad__inv_1").unwrap()).unwrap();
    }

    #[test]
    fn missing_or_cut_subcircuit_is_refused() {
        assert!(parse(INVERTER, "asterpad__tie_1", Path::new("inv.spice")).is_err());
        let cut = INVERTER.replace(".ends", "");
        assert!(parse(&cut, "asterpad__inv_1", Path::new("inv.spice")).is_err());
    }

    #[test]
    fn ports_must_match_the_table() {
        let spec = crate::catalog::find("asterpad__inv_1").unwrap();
        let extra = parse(&INVERTER.replace("VPWR Y", "VPWR Y Z"), "asterpad__inv_1", Path::new("inv.spice")).unwrap();
        assert!(extra.check(spec).is_err());
        let short = parse(&INVERTER.replace(" VNB VPB", " VPB"), "asterpad__inv_1", Path::new("inv.spice")).unwrap();
        assert!(short.check(spec).is_err());
    }

    #[test]
    fn elements_are_read() {
        let found = elements(INVERTER, "asterpad__inv_1").unwrap();
        assert_eq!(found.devices.len(), 2);
        assert_eq!(found.devices[0].nodes, ["Y", "A", "VGND", "VNB"]);
        assert_eq!(found.devices[0].model, "sky130_fd_pr__nfet_g5v0d10v5");
        assert_eq!(found.devices[0].param("w").unwrap(), 0.75);
        assert!(found.devices[0].param("ad").is_err());
        assert_eq!(found.capacitors[0].nodes, ["Y", "VGND"]);
        assert!((found.capacitors[0].farads - 0.5e-15).abs() < 1e-30);
    }

    #[test]
    fn garbled_element_is_refused() {
        assert!(elements(&INVERTER.replace("w=1.9", "w=1.9q"), "asterpad__inv_1").is_err());
        assert!(elements(&INVERTER.replace("C0 Y VGND 0.5f", "C0 Y VGND"), "asterpad__inv_1").is_err());
        assert!(elements(&INVERTER.replace(".ends", ""), "asterpad__inv_1").is_err());
    }

    #[test]
    fn capacitor_only_cell_has_no_device() {
        let text = ".subckt asterpad__fill_1 VGND VNB VPB VPWR\nC0 VPWR VGND 0.1f\n.ends\n";
        assert_eq!(parse(text, "asterpad__fill_1", Path::new("fill.spice")).unwrap().devices, 0);
    }

    const FILL: &str = "* asterpad__fill_1, extracted by Magic\n.subckt asterpad__fill_1 VGND VNB VPB VPWR\nCw0 VGND VPWR 8.78e-18\nCw1 VGND vnb_ 1.4433e-16\nCw5 vnb_ vpb_ 3.803e-16\nRfloat0 vnb_ 0 1e15\nRfloat1 vpb_ 0 1e15\n.ends asterpad__fill_1\n";

    fn fill_devices(text: &str) -> usize {
        parse(text, "asterpad__fill_1", Path::new("fill.spice")).unwrap().devices
    }

    #[test]
    fn floating_well_resistors_are_no_device() {
        assert_eq!(fill_devices(FILL), 0);
        assert_eq!(fill_devices(&FILL.replace("Rfloat1 vpb_ 0", "Rfloat1 vpb_ GND")), 0);
        assert_eq!(fill_devices(&FILL.replace("Rfloat1 vpb_ 0 1e15", "Rfloat1 VPWR VPWR 1e15")), 0);
    }

    #[test]
    fn resistors_that_join_two_terminals_are_a_device() {
        // Straight across the supplies, in either order
        assert_eq!(fill_devices(&FILL.replace("Rfloat1 vpb_ 0", "Rfloat1 VPWR VGND")), 1);
        assert_eq!(fill_devices(&FILL.replace("Rfloat1 vpb_ 0", "Rfloat1 VGND VPWR")), 1);
        // A port to ground, and a chain through two internal nodes
        assert_eq!(fill_devices(&FILL.replace("Rfloat1 vpb_ 0", "Rfloat1 vpwr 0")), 1);
        assert_eq!(fill_devices(&FILL.replace("Rfloat1 vpb_ 0 1e15", "R1 VPWR n1 1e15\nR2 n2 n1 1e15\nL3 n2 VNB 1n")), 1);
        // Rfloat0 and the chain to VPB meet at ground
        assert_eq!(fill_devices(&FILL.replace("Rfloat1 vpb_ 0 1e15", "R1 vnb_ VPB 1e15")), 1);
    }

    #[test]
    fn other_elements_and_short_cards_are_devices() {
        assert_eq!(fill_devices(&FILL.replace("Rfloat1 vpb_ 0 1e15", "D1 vpb_ VPWR diode")), 1);
        assert_eq!(fill_devices(&FILL.replace("Rfloat1 vpb_ 0 1e15", "XM1 VPWR vpb_ VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5")), 1);
        assert_eq!(fill_devices(&FILL.replace("Rfloat1 vpb_ 0 1e15", "Rfloat1 vpb_")), 1);
    }
}
