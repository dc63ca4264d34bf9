// ------------------------------------------------------------------------------
// sdc.rs   port transitions and loads from a written SDC
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{fail, read_text, Error, Result};
use crate::spef::plain;

// Without set_units the SDC is in the library's units, which the Liberty
// writer sets to 1 ns and 1 pF.
const DEFAULT_SECONDS: f64 = 1e-9;
const DEFAULT_FARADS: f64 = 1e-12;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Entry {
    pub value: f64,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sdc {
    pub source: String,
    // Seconds, 20 to 80 % as the library measures slew
    pub transitions: BTreeMap<String, Entry>,
    // Farads
    pub loads: BTreeMap<String, Entry>,
}

impl Sdc {
    pub fn input_transition(&self, port: &str) -> Result<f64> {
        match self.transitions.get(&plain(port)) {
            Some(entry) => Ok(entry.value),
            None => fail(format!("{}: port {port} has no set_input_transition", self.source)),
        }
    }

    pub fn pin_load(&self, port: &str) -> Result<f64> {
        match self.loads.get(&plain(port)) {
            Some(entry) => Ok(entry.value),
            None => fail(format!("{}: port {port} has no set_load -pin_load", self.source)),
        }
    }
}

// ------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------

// Commands with backslash continuations joined, each with its first line
fn commands(text: &str) -> Vec<(usize, String)> {
    let mut found: Vec<(usize, String)> = Vec::new();
    let mut open = false;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_end();
        let (body, continues) = match line.strip_suffix('\\') {
            Some(body) => (body, true),
            None => (line, false),
        };
        if open {
            let last = found.last_mut().expect("an open command");
            last.1.push(' ');
            last.1.push_str(body.trim());
        } else {
            found.push((index + 1, body.trim().to_string()));
        }
        open = continues;
    }
    found
}

// Ports of [get_ports {a b}] or [get_ports a]
fn ports(text: &str) -> Option<Vec<String>> {
    let inner = text.trim().strip_prefix('[')?.strip_suffix(']')?.trim().strip_prefix("get_ports")?;
    let inner = inner.trim();
    let list = match inner.strip_prefix('{') {
        Some(rest) => rest.strip_suffix('}')?,
        None => inner,
    };
    let names: Vec<String> = list.split_whitespace().map(|name| plain(name.trim_matches(|c| c == '{' || c == '}'))).collect();
    (!names.is_empty() && names.iter().all(|name| !name.is_empty())).then_some(names)
}

fn unit(word: &str, units: &[(&str, f64)]) -> Option<f64> {
    let lower = word.to_ascii_lowercase();
    let lower = lower.strip_prefix('1').unwrap_or(&lower);
    units.iter().find(|(name, _)| *name == lower).map(|(_, scale)| *scale)
}

pub fn parse(text: &str, source: &str) -> Result<Sdc> {
    let mut sdc = Sdc { source: source.to_string(), transitions: BTreeMap::new(), loads: BTreeMap::new() };
    let mut seconds = DEFAULT_SECONDS;
    let mut farads = DEFAULT_FARADS;
    let mut commands_read = 0;
    for (line, command) in commands(text) {
        let refuse = |message: String| -> Error { Error::new(format!("{source}: line {line}: {message}")) };
        let Some(name) = command.split_whitespace().next() else { continue };
        if name.starts_with('#') {
            continue;
        }
        commands_read += 1;
        if name == "set_units" {
            let words: Vec<&str> = command.split_whitespace().collect();
            for pair in words[1..].chunks(2) {
                let [option, value] = pair else { return Err(refuse(format!("{} has no value", pair[0]))) };
                match *option {
                    "-time" => seconds = unit(value, &[("ns", 1e-9), ("ps", 1e-12)]).ok_or_else(|| refuse(format!("time unit {value} is not read")))?,
                    "-capacitance" => {
                        farads = unit(value, &[("pf", 1e-12), ("ff", 1e-15)]).ok_or_else(|| refuse(format!("capacitance unit {value} is not read")))?
                    }
                    _ => {}
                }
            }
            continue;
        }
        if name != "set_input_transition" && name != "set_load" {
            continue;
        }

        // Value and options before the port list
        let Some(open) = command.find('[') else { return Err(refuse(format!("{name} names no [get_ports ...]"))) };
        let names = ports(&command[open..]).ok_or_else(|| refuse(format!("{name} names its ports other than by [get_ports ...]")))?;
        let words: Vec<&str> = command[..open].split_whitespace().skip(1).collect();
        let (options, values): (Vec<&str>, Vec<&str>) = words.iter().partition(|word| word.starts_with('-') && word.parse::<f64>().is_err());
        let wanted: &[&str] = if name == "set_load" { &["-pin_load"] } else { &[] };
        if options != wanted {
            return Err(refuse(format!("{name} with options {options:?} is not read; {name} {} [get_ports ...] is", wanted.join(" "))));
        }
        let [value] = values.as_slice() else { return Err(refuse(format!("{name} takes one value, not {}", values.len()))) };
        let value: f64 = value.parse().ok().filter(|value: &f64| value.is_finite()).ok_or_else(|| refuse(format!("{value:?} is not a number")))?;
        let (table, value) = if name == "set_load" {
            if value < 0.0 {
                return Err(refuse(format!("load {value} is negative")));
            }
            (&mut sdc.loads, value * farads)
        } else {
            if value <= 0.0 {
                return Err(refuse(format!("input transition {value} is not above zero")));
            }
            (&mut sdc.transitions, value * seconds)
        };
        for port in names {
            if let Some(before) = table.get(&port) {
                if before.value != value {
                    return Err(refuse(format!("{name} gives port {port} another value than line {}", before.line)));
                }
            }
            table.insert(port, Entry { value, line });
        }
    }
    if commands_read == 0 {
        return fail(format!("{source} holds no SDC command"));
    }
    Ok(sdc)
}

pub fn read(path: &Path) -> Result<Sdc> {
    parse(&read_text(path)?, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fixture() -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/fixtures/characterise/routed/6_final.sdc");
        read_text(&path).unwrap()
    }

    #[test]
    fn routed_block_constraints_are_read() {
        let sdc = parse(&fixture(), "6_final.sdc").unwrap();
        assert!((sdc.input_transition("chain_in[0]").unwrap() - 0.2e-9).abs() < 1e-21);
        assert!((sdc.pin_load("chain_out[0]").unwrap() - 12e-15).abs() < 1e-27);
        assert!((sdc.pin_load("tree_out[15]").unwrap() - 12e-15).abs() < 1e-27);
        assert_eq!(sdc.transitions.len(), 9);
        assert_eq!(sdc.loads.len(), 32);
    }

    #[test]
    fn missing_port_is_refused() {
        let sdc = parse(&fixture(), "6_final.sdc").unwrap();
        let error = sdc.input_transition("chain_out[0]").unwrap_err();
        assert!(error.0.contains("6_final.sdc") && error.0.contains("chain_out[0]"), "{error}");
        assert!(sdc.pin_load("chain_in[0]").is_err());
    }

    #[test]
    fn missing_sdc_is_refused() {
        let error = read(Path::new("nokit/6_final.sdc")).unwrap_err();
        assert!(error.0.contains("nokit/6_final.sdc"), "{error}");
        assert!(parse("", "empty").is_err());
        assert!(parse("# only a comment\n", "comment").is_err());
    }

    #[test]
    fn units_and_lists_are_followed() {
        let text = "set_units -time ps -capacitance fF\nset_input_transition 150 [get_ports {a b}]\nset_load -pin_load 7 [get_ports c]\n";
        let sdc = parse(text, "units").unwrap();
        assert!((sdc.input_transition("a").unwrap() - 150e-12).abs() < 1e-24);
        assert!((sdc.input_transition("b").unwrap() - 150e-12).abs() < 1e-24);
        assert!((sdc.pin_load("c").unwrap() - 7e-15).abs() < 1e-27);
        let joined = parse("set_input_transition \\\n  0.3 [get_ports {a}]\n", "joined").unwrap();
        assert!((joined.input_transition("a").unwrap() - 0.3e-9).abs() < 1e-21);
    }

    #[test]
    fn conflicting_values_are_refused_in_either_order() {
        for (first, second) in [(0.2, 0.3), (0.3, 0.2)] {
            let text = format!("set_input_transition {first} [get_ports {{a}}]\nset_input_transition {second} [get_ports {{a}}]\n");
            let error = parse(&text, "twice").unwrap_err();
            assert!(error.0.contains("line 2") && error.0.contains("line 1"), "{error}");
        }
        assert!(parse("set_load -pin_load 0.01 [get_ports {a}]\nset_load -pin_load 0.01 [get_ports {a}]\n", "same").is_ok());
    }

    #[test]
    fn garbled_sdc_is_refused_with_its_line() {
        let cases = [
            ("value", "set_input_transition 0.2x [get_ports {a}]"),
            ("no value", "set_load -pin_load [get_ports {a}]"),
            ("two values", "set_input_transition 0.2 0.3 [get_ports {a}]"),
            ("no port list", "set_input_transition 0.2 [all_inputs]"),
            ("no bracket", "set_input_transition 0.2 a"),
            ("edge option", "set_input_transition -rise 0.2 [get_ports {a}]"),
            ("wire load", "set_load -wire_load 0.01 [get_ports {a}]"),
            ("bare load", "set_load 0.01 [get_ports {a}]"),
            ("zero ramp", "set_input_transition 0 [get_ports {a}]"),
            ("negative load", "set_load -pin_load -0.01 [get_ports {a}]"),
            ("unit", "set_units -time fortnight"),
        ];
        for (name, command) in cases {
            let text = format!("current_design x\n{command}\n");
            let error = parse(&text, "garbled").unwrap_err();
            assert!(error.0.contains("garbled: line 2"), "{name}: {error}");
        }
    }
}
