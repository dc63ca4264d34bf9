// ------------------------------------------------------------------------------
// spef.rs   nets, connections and capacitance from a routed SPEF
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{fail, read_text, Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Both,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Terminal {
    Pin { instance: String, pin: String },
    Port(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Connection {
    pub terminal: Terminal,
    pub direction: Direction,
    // From *D, instance pins only
    pub cell: Option<String>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    // Total, coupling included, in farads
    pub capacitance: f64,
    pub connections: Vec<Connection>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spef {
    pub source: String,
    pub nets: BTreeMap<String, Net>,
}

impl Spef {
    pub fn net(&self, name: &str) -> Result<&Net> {
        self.nets.get(&plain(name)).ok_or_else(|| Error::new(format!("{}: net {name} is not in the SPEF", self.source)))
    }
}

// Backslash escapes dropped, so that chain_in\[0\] reads as chain_in[0]
pub fn plain(name: &str) -> String {
    let mut found = String::with_capacity(name.len());
    let mut escaped = false;
    for c in name.chars() {
        if c == '\\' && !escaped {
            escaped = true;
            continue;
        }
        escaped = false;
        found.push(c);
    }
    found
}

// ------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Section {
    Header,
    NameMap,
    Ports,
    Connections,
    Capacitance,
    Resistance,
    Between,
}

const HEADER: [&str; 12] = [
    "*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*T_UNIT", "*R_UNIT", "*L_UNIT", "*BUS_DELIMITER",
];

struct Reader<'a> {
    source: &'a str,
    line: usize,
    names: BTreeMap<String, String>,
    delimiter: char,
    farads: Option<f64>,
}

impl Reader<'_> {
    fn refuse<T>(&self, message: impl std::fmt::Display) -> Result<T> {
        fail(format!("{}: line {}: {message}", self.source, self.line))
    }

    fn number(&self, word: &str) -> Result<f64> {
        match word.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => self.refuse(format!("{word:?} is not a number")),
        }
    }

    // *N through the name map
    fn name(&self, word: &str) -> Result<String> {
        match word.strip_prefix('*') {
            Some(index) if !index.is_empty() && index.bytes().all(|byte| byte.is_ascii_digit()) => match self.names.get(index) {
                Some(name) => Ok(name.clone()),
                None => self.refuse(format!("{word} is not in the name map")),
            },
            _ => Ok(plain(word)),
        }
    }

    fn capacitance(&self, word: &str) -> Result<f64> {
        let Some(farads) = self.farads else { return self.refuse("a capacitance comes before *C_UNIT") };
        Ok(self.number(word)? * farads)
    }

    fn connection(&self, words: &[&str]) -> Result<Connection> {
        if words.len() < 3 {
            return self.refuse("a connection needs a kind, a name and a direction");
        }
        let terminal = match words[0] {
            "*P" => Terminal::Port(self.name(words[1])?),
            "*I" => match words[1].rsplit_once(self.delimiter) {
                Some((instance, pin)) if !instance.is_empty() && !pin.is_empty() => {
                    Terminal::Pin { instance: self.name(instance)?, pin: plain(pin) }
                }
                _ => return self.refuse(format!("{} is not instance{}pin", words[1], self.delimiter)),
            },
            other => return self.refuse(format!("{other} is no connection kind (*P or *I)")),
        };
        let direction = match words[2] {
            "I" => Direction::Input,
            "O" => Direction::Output,
            "B" => Direction::Both,
            other => return self.refuse(format!("{other} is no direction (I, O or B)")),
        };
        let mut cell = None;
        let mut at = 3;
        while at < words.len() {
            let count = match words[at] {
                "*C" | "*S" => 2,
                "*L" | "*D" => 1,
                other => return self.refuse(format!("{other} is no connection attribute")),
            };
            if at + count >= words.len() {
                return self.refuse(format!("{} needs {count} value(s)", words[at]));
            }
            match words[at] {
                "*D" => cell = Some(plain(words[at + 1])),
                "*L" => {
                    self.number(words[at + 1])?;
                }
                _ => {
                    self.number(words[at + 1])?;
                    self.number(words[at + 2])?;
                }
            }
            at += 1 + count;
        }
        if matches!(terminal, Terminal::Port(_)) && cell.is_some() {
            return self.refuse("a port names a cell");
        }
        Ok(Connection { terminal, direction, cell, line: self.line })
    }
}

pub fn parse(text: &str, source: &str) -> Result<Spef> {
    let mut reader = Reader { source, line: 0, names: BTreeMap::new(), delimiter: ':', farads: None };
    let mut section = Section::Header;
    let mut nets: BTreeMap<String, Net> = BTreeMap::new();
    let mut current: Option<Net> = None;
    let mut seen_header = false;
    for (index, raw) in text.lines().enumerate() {
        reader.line = index + 1;
        let line = raw.split("//").next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words[0];

        // Header
        if keyword == "*SPEF" {
            seen_header = true;
        }
        if HEADER.contains(&keyword) && current.is_none() {
            continue;
        }
        if !seen_header {
            return reader.refuse("the file does not begin with *SPEF");
        }
        match keyword {
            "*DELIMITER" => {
                match words.get(1).and_then(|word| word.chars().next()) {
                    Some(delimiter) if words.len() == 2 && words[1].chars().count() == 1 => reader.delimiter = delimiter,
                    _ => return reader.refuse("*DELIMITER takes one character"),
                };
                continue;
            }
            "*C_UNIT" => {
                let scale = match words.get(2).map(|unit| unit.to_ascii_uppercase()) {
                    Some(unit) if unit == "FF" => 1e-15,
                    Some(unit) if unit == "PF" => 1e-12,
                    Some(unit) if unit == "NF" => 1e-9,
                    _ => return reader.refuse("*C_UNIT is not a number and FF, PF or NF"),
                };
                let value = reader.number(words.get(1).copied().unwrap_or(""))?;
                if words.len() != 3 || value <= 0.0 {
                    return reader.refuse("*C_UNIT is not a number above zero and a unit");
                }
                reader.farads = Some(value * scale);
                continue;
            }
            "*NAME_MAP" => {
                section = Section::NameMap;
                continue;
            }
            "*PORTS" => {
                section = Section::Ports;
                continue;
            }
            "*D_NET" => {
                if current.is_some() {
                    return reader.refuse("*D_NET before the last net's *END");
                }
                if words.len() != 3 {
                    return reader.refuse("*D_NET takes a net and its total capacitance");
                }
                let name = reader.name(words[1])?;
                let capacitance = reader.capacitance(words[2])?;
                if capacitance < 0.0 {
                    return reader.refuse(format!("net {name} has a negative capacitance"));
                }
                current = Some(Net { name, capacitance, connections: Vec::new(), line: reader.line });
                section = Section::Between;
                continue;
            }
            "*R_NET" => return reader.refuse("reduced nets (*R_NET) are not read"),
            "*CONN" | "*CAP" | "*RES" if current.is_some() => {
                section = match keyword {
                    "*CONN" => Section::Connections,
                    "*CAP" => Section::Capacitance,
                    _ => Section::Resistance,
                };
                continue;
            }
            "*END" => {
                let Some(net) = current.take() else { return reader.refuse("*END outside a net") };
                if net.connections.is_empty() {
                    return reader.refuse(format!("net {} has no *CONN entry", net.name));
                }
                if let Some(before) = nets.get(&net.name) {
                    return reader.refuse(format!("net {} is given twice, first at line {}", net.name, before.line));
                }
                nets.insert(net.name.clone(), net);
                section = Section::Between;
                continue;
            }
            _ => {}
        }
        match section {
            Section::NameMap if words.len() == 2 && current.is_none() => {
                let Some(index) = keyword.strip_prefix('*').filter(|index| !index.is_empty() && index.bytes().all(|byte| byte.is_ascii_digit()))
                else {
                    return reader.refuse(format!("{keyword} is not a name map index"));
                };
                if reader.names.insert(index.to_string(), plain(words[1])).is_some() {
                    return reader.refuse(format!("{keyword} is mapped twice"));
                }
            }
            Section::Ports if words.len() >= 2 && current.is_none() => {
                if !matches!(words[1], "I" | "O" | "B") {
                    return reader.refuse(format!("port {keyword} has no direction I, O or B"));
                }
            }
            Section::Connections => {
                let connection = reader.connection(&words)?;
                current.as_mut().expect("inside a net").connections.push(connection);
            }
            Section::Capacitance => {
                if !(words.len() == 3 || words.len() == 4) {
                    return reader.refuse("a capacitance takes an index, one or two nodes and a value");
                }
                for node in &words[1..words.len() - 1] {
                    reader.name(node.rsplit_once(reader.delimiter).map_or(node, |(name, _)| name))?;
                }
                reader.capacitance(words[words.len() - 1])?;
            }
            Section::Resistance => {
                if words.len() != 4 {
                    return reader.refuse("a resistance takes an index, two nodes and a value");
                }
                reader.number(words[3])?;
            }
            _ => return reader.refuse(format!("cannot read {line:?}")),
        }
    }
    if let Some(net) = current {
        return fail(format!("{source}: net {} at line {} has no *END", net.name, net.line));
    }
    if !seen_header {
        return fail(format!("{source} is empty or no SPEF"));
    }
    if nets.is_empty() {
        return fail(format!("{source} holds no *D_NET"));
    }
    Ok(Spef { source: source.to_string(), nets })
}

pub fn read(path: &Path) -> Result<Spef> {
    parse(&read_text(path)?, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn block_text() -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/cases/characterise/routed/block.spef");
        read_text(&path).unwrap()
    }

    const SMALL: &str = "\
*SPEF \"ieee 1481-1999\"
*DESIGN \"x\"
*DIVIDER /
*DELIMITER :
*C_UNIT 1 FF

*NAME_MAP
*1 n\\[0\\]
*2 u1
*3 u2

*PORTS
out O

*D_NET *1 2.5
*CONN
*I *2:Y O *D asterpad__inv_1
*I *3:A I *D asterpad__buf_2
*P out O
*CAP
1 *2:Y 1.0
2 *3:A 1.0
3 *3:A *2:A 0.5
*RES
1 *2:Y *3:A 20.0
*END
";

    #[test]
    fn names_resolve_through_the_map() {
        let spef = parse(SMALL, "small").unwrap();
        let net = spef.net("n[0]").unwrap();
        assert!((net.capacitance - 2.5e-15).abs() < 1e-27);
        assert_eq!(net.connections[0].terminal, Terminal::Pin { instance: "u1".into(), pin: "Y".into() });
        assert_eq!(net.connections[0].direction, Direction::Output);
        assert_eq!(net.connections[0].cell.as_deref(), Some("asterpad__inv_1"));
        assert_eq!(net.connections[1].terminal, Terminal::Pin { instance: "u2".into(), pin: "A".into() });
        assert_eq!(net.connections[2].terminal, Terminal::Port("out".into()));
        assert_eq!(net.connections[2].line, 19);
        assert!(spef.net("n\\[0\\]").is_ok());
    }

    #[test]
    fn unmapped_index_is_refused_with_its_line() {
        let error = parse(&SMALL.replace("*I *3:A", "*I *4:A"), "small").unwrap_err();
        assert!(error.0.contains("small: line 18") && error.0.contains("*4"), "{error}");
        let error = parse(&SMALL.replace("3 *3:A *2:A", "3 *3:A *99:A"), "small").unwrap_err();
        assert!(error.0.contains("line 23"), "{error}");
    }

    #[test]
    fn routed_block_is_read() {
        let spef = parse(&block_text(), "block.spef").unwrap();
        assert_eq!(spef.nets.len(), 18);
        let start = spef.net("chain_in[0]").unwrap();
        assert!((start.capacitance - 1.0e-15).abs() < 1e-24);
        assert_eq!(start.connections[0].terminal, Terminal::Port("chain_in[0]".into()));
        assert_eq!(start.connections[1].terminal, Terminal::Pin { instance: "input9".into(), pin: "A".into() });
        let inner = spef.net("chain_0_0").unwrap();
        assert!((inner.capacitance - 0.3e-15).abs() < 1e-24);
        assert_eq!(inner.connections[1].terminal, Terminal::Pin { instance: "chain_0_stage_0".into(), pin: "Y".into() });
        let tree = spef.net("net16").unwrap();
        let inputs = tree.connections.iter().filter(|connection| connection.direction == Direction::Input).count();
        assert_eq!(inputs, 16);
        let error = spef.net("net999").unwrap_err();
        assert!(error.0.contains("net999") && error.0.contains("block.spef"), "{error}");
    }

    #[test]
    fn missing_spef_is_refused() {
        let error = read(Path::new("nokit/6_final.spef")).unwrap_err();
        assert!(error.0.contains("nokit/6_final.spef"), "{error}");
        assert!(parse("", "empty").is_err());
        assert!(parse("*SPEF \"ieee 1481-1999\"\n*C_UNIT 1 PF\n", "bare").is_err());
    }

    #[test]
    fn garbled_spef_is_refused_with_its_line() {
        let cases = [
            ("value", SMALL.replace("*D_NET *1 2.5", "*D_NET *1 2.5x"), 15),
            ("direction", SMALL.replace("*I *2:Y O", "*I *2:Y Q"), 17),
            ("pin", SMALL.replace("*I *2:Y O", "*I *2 O"), 17),
            ("attribute", SMALL.replace("*D asterpad__inv_1", "*Q asterpad__inv_1"), 17),
            ("cut attribute", SMALL.replace(" *D asterpad__buf_2", " *D"), 18),
            ("capacitance", SMALL.replace("2 *3:A 1.0", "2 *3:A"), 22),
            ("resistance", SMALL.replace("20.0", "ohm"), 25),
            ("no end", SMALL.replace("*END\n", ""), 15),
            ("unit", SMALL.replace("*C_UNIT 1 FF", "*C_UNIT 1 QF"), 5),
            ("reduced", SMALL.replace("*D_NET", "*R_NET"), 15),
            ("stray", SMALL.replace("*PORTS\n", "*PORTS\nstray words here\n"), 13),
        ];
        for (name, text, line) in cases {
            assert_ne!(text, SMALL, "{name}");
            let error = parse(&text, "small").unwrap_err();
            assert!(error.0.contains(&format!("line {line}")), "{name}: {error}");
        }
    }

    #[test]
    fn capacitance_before_its_unit_is_refused() {
        let text = SMALL.replace("*C_UNIT 1 FF\n", "");
        assert!(parse(&text, "small").unwrap_err().0.contains("*C_UNIT"));
    }
}
