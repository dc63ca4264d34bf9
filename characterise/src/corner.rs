// ------------------------------------------------------------------------------
// corner.rs   process corners from the locked limits file
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{fail, read_text, Error, Result};

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub temp: f64,
    pub vdd: f64,
    pub params: BTreeMap<String, f64>,
}

impl Corner {
    // Such as asterpad__tt_025C_3v30
    pub fn library_name(&self, library: &str) -> String {
        let temp = self.temp.round() as i64;
        let degrees = if temp < 0 { format!("n{:02}", -temp) } else { format!("{temp:03}") };
        let millivolts = (self.vdd * 1000.0).round() as i64;
        format!("{library}__{}_{degrees}C_{}v{:02}", self.process, millivolts / 1000, millivolts % 1000 / 10)
    }
}

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

// Signoff name of the transistor-level kit, whose models the decks include
pub const KIT: &str = "sky130";

pub fn parse_corners(text: &str, source: &str) -> Result<Vec<Corner>> {
    let document: toml::Value = text.parse().map_err(|error| Error::new(format!("{source}: {error}")))?;
    match document.get("kit") {
        Some(toml::Value::String(kit)) if kit == KIT => {}
        Some(toml::Value::String(kit)) => return fail(format!("{source}: kit {kit:?} is not {KIT:?}, the kit of the decks")),
        Some(other) => return fail(format!("{source}: kit {other} is not a name")),
        None => return fail(format!("{source} has no kit, and the decks are for kit {KIT:?}")),
    }
    let tables = match document.get("corner").and_then(toml::Value::as_array) {
        Some(tables) if !tables.is_empty() => tables,
        _ => return fail(format!("{source} has no [[corner]] table")),
    };
    let mut corners: Vec<Corner> = Vec::new();
    for table in tables {
        let text_of = |key: &str| table.get(key).and_then(toml::Value::as_str).map(str::to_string);
        let number_of = |key: &str| match table.get(key) {
            Some(toml::Value::Float(value)) => Some(*value),
            Some(toml::Value::Integer(value)) => Some(*value as f64),
            _ => None,
        };
        let name = text_of("name").ok_or_else(|| Error::new(format!("{source}: a [[corner]] has no name")))?;
        let place = format!("{source}: corner {name}");
        let process = text_of("process").ok_or_else(|| Error::new(format!("{place} has no process")))?;
        if !PROCESSES.contains(&process.as_str()) {
            return fail(format!("{place}: process {process:?} is not one of {}", PROCESSES.join(" ")));
        }
        let temp = number_of("temp").ok_or_else(|| Error::new(format!("{place} has no temp")))?;
        let vdd = number_of("vdd").ok_or_else(|| Error::new(format!("{place} has no vdd")))?;
        if !(vdd > 0.0 && vdd < 10.0 && (-60.0..=200.0).contains(&temp)) {
            return fail(format!("{place}: vdd {vdd} V or temp {temp} C is out of range"));
        }
        let mut params = BTreeMap::new();
        if let Some(table) = table.get("params").and_then(toml::Value::as_table) {
            for (key, value) in table {
                let value = match value {
                    toml::Value::Float(value) => *value,
                    toml::Value::Integer(value) => *value as f64,
                    _ => return fail(format!("{place}: params.{key} is not a number")),
                };
                params.insert(key.clone(), value);
            }
        }
        if corners.iter().any(|corner| corner.name == name) {
            return fail(format!("{source}: corner {name} is given twice"));
        }
        corners.push(Corner { name, process, temp, vdd, params });
    }
    Ok(corners)
}

pub fn read_corners(path: &Path) -> Result<Vec<Corner>> {
    parse_corners(&read_text(path)?, &path.display().to_string())
}

pub fn select(corners: &[Corner], names: &[String]) -> Result<Vec<Corner>> {
    if names.is_empty() {
        return Ok(corners.to_vec());
    }
    names
        .iter()
        .map(|name| match corners.iter().find(|corner| &corner.name == name) {
            Some(corner) => Ok(corner.clone()),
            None => fail(format!("corner {name} is not in the limits file")),
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = r#"
kind = "cells"
kit  = "sky130"
[[corner]]
name    = "tt"
process = "tt"
temp    = 25
vdd     = 3.30
params  = {vccd = 1.80}

[[corner]]
name    = "ss"
process = "ss"
temp    = 100
vdd     = 3.00
"#;

    #[test]
    fn corners_are_read() {
        let corners = parse_corners(LIMITS, "limits").unwrap();
        assert_eq!(corners.len(), 2);
        assert_eq!(corners[0].library_name("asterpad"), "asterpad__tt_025C_3v30");
        assert_eq!(corners[1].library_name("asterpad"), "asterpad__ss_100C_3v00");
        assert_eq!(corners[0].params["vccd"], 1.80);
    }

    #[test]
    fn cold_corner_is_named_with_n() {
        let corner = Corner { name: "ff".into(), process: "ff".into(), temp: -40.0, vdd: 3.6, params: BTreeMap::new() };
        assert_eq!(corner.library_name("asterpad"), "asterpad__ff_n40C_3v60");
    }

    // Each text names the kit, so that only its own fault is refused
    #[test]
    fn incomplete_corners_are_refused() {
        let refused = |body: &str, cause: &str| {
            let error = parse_corners(&format!("kit = \"sky130\"\n{body}"), "limits").unwrap_err();
            assert!(error.0.contains(cause), "{error}");
        };
        refused("kind = \"cells\"\n", "has no [[corner]] table");
        refused("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 25\n", "has no vdd");
        refused("[[corner]]\nname = \"x\"\nprocess = \"nokit\"\ntemp = 25\nvdd = 3.3\n", "process \"nokit\" is not one of");
        refused("[[corner]\nname = \"tt\"", "limits: ");
    }

    #[test]
    fn kit_other_than_the_decks_is_refused() {
        let body = LIMITS.replace("kit  = \"sky130\"\n", "");
        let cases = [
            (LIMITS.replace("\"sky130\"", "\"nokit\""), "limits: kit \"nokit\" is not \"sky130\""),
            (LIMITS.replace("\"sky130\"", "\"SKY130\""), "limits: kit \"SKY130\" is not \"sky130\""),
            (LIMITS.replace("\"sky130\"", "130"), "limits: kit 130 is not a name"),
            (body.clone(), "limits has no kit"),
            (format!("{body}kit = \"sky130\"\n"), "limits has no kit"),
        ];
        for (text, cause) in cases {
            let error = parse_corners(&text, "limits").unwrap_err();
            assert!(error.0.contains(cause), "{error}");
        }
    }

    #[test]
    fn selection_names_known_corners() {
        let corners = parse_corners(LIMITS, "limits").unwrap();
        assert_eq!(select(&corners, &["ss".to_string()]).unwrap()[0].vdd, 3.0);
        assert!(select(&corners, &["ff".to_string()]).is_err());
    }
}
