// ------------------------------------------------------------------------------
// sta.rs   OpenSTA path reports in JSON
// ------------------------------------------------------------------------------

use std::path::Path;

use serde_json::Value;

use crate::error::{fail, read_text, Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn rises(self) -> bool {
        self == Edge::Rise
    }
}

// One cell on the path, entered at input and left at output
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub input_net: String,
    pub output_net: String,
    pub input_arrival: f64,
    pub output_arrival: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathReport {
    pub source: String,
    pub edge: Edge,
    pub start: String,
    pub end: String,
    // Input external delay
    pub start_arrival: f64,
    pub data_arrival: f64,
    pub stages: Vec<Stage>,
    // Least slew of any pin on the path
    pub least_slew: f64,
}

impl PathReport {
    pub fn delay(&self) -> f64 {
        self.data_arrival - self.start_arrival
    }

    pub fn start_net(&self) -> &str {
        &self.stages[0].input_net
    }

    pub fn end_net(&self) -> &str {
        &self.stages[self.stages.len() - 1].output_net
    }
}

// ------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------

struct Point {
    instance: String,
    cell: String,
    pin: String,
    net: Option<String>,
    arrival: f64,
    slew: Option<f64>,
}

fn text_field(value: &Value, key: &str, place: &str) -> Result<String> {
    match value.get(key) {
        Some(Value::String(text)) => Ok(text.clone()),
        Some(_) => fail(format!("{place}: {key} is not a string")),
        None => fail(format!("{place} has no {key}")),
    }
}

fn number_field(value: &Value, key: &str, place: &str) -> Result<Option<f64>> {
    match value.get(key) {
        None => Ok(None),
        Some(found) => match found.as_f64() {
            Some(number) if number.is_finite() => Ok(Some(number)),
            _ => fail(format!("{place}: {key} is not a number")),
        },
    }
}

fn point(value: &Value, place: &str) -> Result<Point> {
    let net = match value.get("net") {
        None => None,
        Some(Value::String(net)) => Some(net.clone()),
        Some(_) => return fail(format!("{place}: net is not a string")),
    };
    Ok(Point {
        instance: text_field(value, "instance", place)?,
        cell: text_field(value, "cell", place)?,
        pin: text_field(value, "pin", place)?,
        net,
        arrival: number_field(value, "arrival", place)?.ok_or_else(|| Error::new(format!("{place} has no arrival")))?,
        slew: number_field(value, "slew", place)?,
    })
}

// The start edge is not in the JSON, so the caller gives it from the report
// that was asked for (-rise_from or -fall_from).
pub fn parse(text: &str, source: &str, edge: Edge) -> Result<PathReport> {
    if text.trim().is_empty() {
        return fail(format!("{source} is empty"));
    }
    let document: Value = serde_json::from_str(text).map_err(|error| Error::new(format!("{source}: {error}")))?;
    let checks = match document.get("checks").and_then(Value::as_array) {
        Some(checks) => checks,
        None => return fail(format!("{source} has no checks list")),
    };
    let check = match checks.as_slice() {
        [check] => check,
        [] => return fail(format!("{source} holds no path: the report is empty")),
        more => return fail(format!("{source} holds {} paths, and the comparison takes one", more.len())),
    };
    let start = text_field(check, "startpoint", source)?;
    let end = text_field(check, "endpoint", source)?;
    let data_arrival =
        number_field(check, "data_arrival_time", source)?.ok_or_else(|| Error::new(format!("{source} has no data_arrival_time")))?;
    let entries = match check.get("source_path") {
        Some(Value::Array(entries)) if !entries.is_empty() => entries,
        Some(Value::Array(_)) => return fail(format!("{source}: source_path is empty")),
        Some(_) => return fail(format!("{source}: source_path is not a list")),
        None => return fail(format!("{source} has no source_path")),
    };
    let points = entries
        .iter()
        .enumerate()
        .map(|(index, entry)| point(entry, &format!("{source}: source_path entry {}", index + 1)))
        .collect::<Result<Vec<_>>>()?;

    // Ports at both ends
    let first = &points[0];
    if !first.instance.is_empty() || first.pin != start {
        return fail(format!("{source}: the source path starts at {}, not at the port {start}", first.pin));
    }
    let last = &points[points.len() - 1];
    if points.len() < 2 || !last.instance.is_empty() || last.pin != end {
        return fail(format!("{source}: the source path ends at {}, not at the port {end}", last.pin));
    }

    // Cells in between, input then output
    let inner = &points[1..points.len() - 1];
    if inner.is_empty() || inner.len() % 2 != 0 {
        return fail(format!("{source}: the source path holds {} cell pins, not input and output pairs", inner.len()));
    }
    let mut stages: Vec<Stage> = Vec::new();
    for (index, pair) in inner.chunks(2).enumerate() {
        let place = format!("{source}: source_path entries {} and {}", 2 * index + 2, 2 * index + 3);
        let (input, output) = (&pair[0], &pair[1]);
        if input.instance.is_empty() || input.instance != output.instance || input.cell != output.cell {
            return fail(format!("{place}: {} and {} are not two pins of one cell", input.pin, output.pin));
        }
        let pin_name = |point: &Point| -> Result<String> {
            match point.pin.strip_prefix(&format!("{}/", point.instance)) {
                Some(pin) if !pin.is_empty() => Ok(pin.to_string()),
                _ => fail(format!("{place}: pin {} is not a pin of {}", point.pin, point.instance)),
            }
        };
        let net = |point: &Point| point.net.clone().ok_or_else(|| Error::new(format!("{place}: pin {} has no net", point.pin)));
        let stage = Stage {
            instance: input.instance.clone(),
            cell: input.cell.clone(),
            input: pin_name(input)?,
            output: pin_name(output)?,
            input_net: net(input)?,
            output_net: net(output)?,
            input_arrival: input.arrival,
            output_arrival: output.arrival,
        };
        if let Some(before) = stages.last() {
            if before.output_net != stage.input_net {
                return fail(format!("{place}: {} enters on net {}, but {} drives {}", stage.instance, stage.input_net, before.instance, before.output_net));
            }
        }
        stages.push(stage);
    }
    let least_slew = points.iter().filter_map(|point| point.slew).fold(f64::INFINITY, f64::min);
    if !(least_slew > 0.0 && least_slew.is_finite()) {
        return fail(format!("{source}: the source path has no slew above zero"));
    }
    let report = PathReport { source: source.to_string(), edge, start, end, start_arrival: first.arrival, data_arrival, stages, least_slew };
    if report.delay() <= 0.0 {
        return fail(format!("{source}: data arrival {:.4} ns is not after the start's {:.4} ns", data_arrival * 1e9, first.arrival * 1e9));
    }
    Ok(report)
}

pub fn read(path: &Path, edge: Edge) -> Result<PathReport> {
    parse(&read_text(path)?, &path.display().to_string(), edge)
}

// Same ports, cells and nets in every report
pub fn same_path(reports: &[PathReport]) -> Result<()> {
    let Some(first) = reports.first() else { return fail("no path report") };
    let outline = |report: &PathReport| -> Vec<(String, String, String, String, String)> {
        report
            .stages
            .iter()
            .map(|stage| (stage.instance.clone(), stage.input.clone(), stage.output.clone(), stage.input_net.clone(), stage.output_net.clone()))
            .collect()
    };
    for report in &reports[1..] {
        if report.start != first.start || report.end != first.end {
            return fail(format!(
                "{} runs from {} to {}, but {} from {} to {}",
                report.source, report.start, report.end, first.source, first.start, first.end
            ));
        }
        if outline(report) != outline(first) {
            return fail(format!("{} and {} take different cells or nets from {} to {}", first.source, report.source, first.start, first.end));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fixture(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/fixtures/characterise/routed").join(name);
        read_text(&path).unwrap()
    }

    fn case(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/cases/characterise/routed").join(name)
    }

    #[test]
    fn routed_chain_is_read() {
        let report = parse(&fixture("path_tt_rise.json"), "rise", Edge::Rise).unwrap();
        assert_eq!((report.start.as_str(), report.end.as_str()), ("chain_in[0]", "chain_out[0]"));
        assert_eq!(report.stages.len(), 12);
        assert_eq!(report.stages[0].instance, "input9");
        assert_eq!((report.stages[0].input.as_str(), report.stages[0].output.as_str()), ("A", "X"));
        assert_eq!(report.start_net(), "chain_in[0]");
        assert_eq!(report.stages[0].output_net, "net8");
        assert_eq!(report.stages[1].cell, "asterpad__inv_1");
        assert_eq!(report.end_net(), "chain_out[0]");
        assert_eq!(report.start_arrival, 0.0);
        assert_eq!(report.data_arrival, 1.212e-9);
        assert_eq!(report.delay(), 1.212e-9);
        assert_eq!(report.least_slew, 5.548e-11);
        assert_eq!(report.stages[11].output_arrival, 1.212e-9);
    }

    #[test]
    fn both_edges_take_one_path() {
        let rise = parse(&fixture("path_tt_rise.json"), "rise", Edge::Rise).unwrap();
        let fall = parse(&fixture("path_tt_fall.json"), "fall", Edge::Fall).unwrap();
        assert_eq!(fall.data_arrival, 1.233e-9);
        same_path(&[rise.clone(), fall.clone()]).unwrap();
        let mut other = fall.clone();
        other.stages[3].instance = "chain_1_stage_3".into();
        assert!(same_path(&[rise.clone(), other.clone()]).is_err());
        assert!(same_path(&[other, rise.clone()]).is_err());
        let mut elsewhere = fall;
        elsewhere.end = "chain_out[1]".into();
        assert!(same_path(&[rise, elsewhere]).is_err());
        assert!(same_path(&[]).is_err());
    }

    #[test]
    fn input_external_delay_is_taken_off() {
        let text = fixture("path_tt_rise.json").replacen("\"arrival\": 0.000e+00", "\"arrival\": 1.000e-10", 1);
        let report = parse(&text, "late", Edge::Rise).unwrap();
        assert_eq!(report.start_arrival, 1e-10);
        assert!((report.delay() - 1.112e-9).abs() < 1e-21);
    }

    #[test]
    fn least_slew_does_not_follow_the_order() {
        let text = fixture("path_tt_rise.json");
        let swapped = text.replace("5.548e-11", "9.999e-11").replacen("9.556e-11", "5.548e-11", 1);
        assert_eq!(parse(&swapped, "swapped", Edge::Rise).unwrap().least_slew, 5.548e-11);
        assert_eq!(parse(&text, "plain", Edge::Rise).unwrap().least_slew, 5.548e-11);
    }

    #[test]
    fn missing_report_is_refused() {
        let error = read(&case("nokit.json"), Edge::Rise).unwrap_err();
        assert!(error.0.contains("nokit.json"), "{error}");
    }

    #[test]
    fn empty_report_is_refused() {
        let error = read(&case("empty.json"), Edge::Rise).unwrap_err();
        assert!(error.0.contains("empty.json") && error.0.contains("empty"), "{error}");
        let error = parse("{\"checks\": []}", "none", Edge::Rise).unwrap_err();
        assert!(error.0.contains("no path"), "{error}");
        assert!(parse("{}", "bare", Edge::Rise).is_err());
    }

    #[test]
    fn report_without_source_path_is_refused() {
        let error = read(&case("no_source_path.json"), Edge::Fall).unwrap_err();
        assert!(error.0.contains("no_source_path.json") && error.0.contains("has no source_path"), "{error}");
    }

    #[test]
    fn garbled_report_names_its_line() {
        let error = read(&case("garbled.json"), Edge::Rise).unwrap_err();
        assert!(error.0.contains("garbled.json") && error.0.contains("line 10"), "{error}");
    }

    #[test]
    fn broken_paths_are_refused() {
        let text = fixture("path_tt_rise.json");
        let cases = [
            ("missing arrival", text.replacen("\"arrival\": 2.028e-10,", "", 1)),
            ("arrival as text", text.replacen("\"arrival\": 2.028e-10", "\"arrival\": \"2.028e-10\"", 1)),
            ("missing net", text.replacen("\"net\": \"net8\",", "", 1)),
            ("broken chain", text.replacen("\"net\": \"chain_0_0\",", "\"net\": \"chain_0_9\",", 1)),
            ("other start", text.replacen("\"startpoint\": \"chain_in[0]\"", "\"startpoint\": \"chain_in[1]\"", 1)),
            ("other end", text.replacen("\"endpoint\": \"chain_out[0]\"", "\"endpoint\": \"chain_out[1]\"", 1)),
            ("foreign pin", text.replacen("\"pin\": \"input9/X\"", "\"pin\": \"input8/X\"", 1)),
            ("no data arrival", text.replacen("\"data_arrival_time\": 1.212e-09,", "", 1)),
            ("two checks", text.replacen("\n]\n}", ",{}\n]\n}", 1)),
        ];
        for (name, garbled) in cases {
            assert_ne!(garbled, text, "{name}");
            assert!(parse(&garbled, name, Edge::Rise).is_err(), "{name}");
        }
    }
}
