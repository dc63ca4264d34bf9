// ------------------------------------------------------------------------------
// verilog.rs   functional models with path delays from Liberty
// ------------------------------------------------------------------------------

use liberty_io::Group;

use crate::catalog::{CellSpec, PgType};
use crate::error::{fail, Result};
use crate::liberty;
use crate::logic::{self, Expr};

// Specify point of the tables
pub const SPECIFY_SLEW: f64 = 0.2e-9;
pub const SPECIFY_LOAD: f64 = 0.012e-12;

fn expression(expr: &Expr) -> String {
    match expr {
        Expr::Constant(true) => "1'b1".to_string(),
        Expr::Constant(false) => "1'b0".to_string(),
        Expr::Pin(name) => name.clone(),
        Expr::Not(inner) => format!("~{}", wrapped(inner)),
        Expr::And(left, right) => format!("{} & {}", wrapped(left), wrapped(right)),
        Expr::Or(left, right) => format!("{} | {}", wrapped(left), wrapped(right)),
        Expr::Xor(left, right) => format!("{} ^ {}", wrapped(left), wrapped(right)),
    }
}

fn wrapped(expr: &Expr) -> String {
    match expr {
        Expr::Constant(_) | Expr::Pin(_) | Expr::Not(_) => expression(expr),
        _ => format!("({})", expression(expr)),
    }
}

// Power pins in the kit's order
fn power_order(spec: &CellSpec) -> Vec<&'static crate::catalog::PowerPin> {
    let rank = |pg_type: PgType| match pg_type {
        PgType::PrimaryPower => 0,
        PgType::PrimaryGround => 1,
        PgType::Nwell => 2,
        PgType::Pwell => 3,
    };
    let mut pins: Vec<_> = spec.power.iter().collect();
    pins.sort_by_key(|pin| rank(pin.pg_type));
    pins
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathDelay {
    pub input: String,
    pub output: String,
    pub rise: f64,
    pub fall: f64,
}

// Table delays at one point
pub fn path_delays(spec: &CellSpec, library: &Group, slew_index: usize, load_index: usize) -> Result<Vec<PathDelay>> {
    let cell = liberty::child(library, "cell", spec.name)?;
    let mut found = Vec::new();
    for arc in logic::arcs(spec)? {
        let pin = liberty::child(cell, "pin", &arc.output)?;
        let timing = liberty::timing(pin, &arc.input)?;
        let mut delays = [0.0; 2];
        for (slot, kind) in ["cell_rise", "cell_fall"].iter().enumerate() {
            let table = liberty::look_up(library, timing, kind)?;
            let value = table.values.get(slew_index).and_then(|row| row.get(load_index)).copied();
            delays[slot] = match value {
                Some(value) if value > 0.0 => value,
                Some(value) => return fail(format!("{} {kind} from {} is {value} ns at the specify point, not a path delay", spec.name, arc.input)),
                None => return fail(format!("{} {kind} from {} has no entry at the specify point", spec.name, arc.input)),
            };
        }
        found.push(PathDelay { input: arc.input, output: arc.output, rise: delays[0], fall: delays[1] });
    }
    Ok(found)
}

pub fn module(spec: &CellSpec, delays: &[PathDelay], source: &str) -> Result<String> {
    let mut text = String::new();
    let rule = format!("// {}\n", "-".repeat(78));
    text.push_str(&rule);
    text.push_str(&format!("// {}.v   functional model with Liberty path delays\n", spec.name));
    text.push_str(&rule);
    text.push('\n');
    text.push_str("// Written by asterpad-characterise; rebuild with make views.\n\n");
    if !delays.is_empty() {
        let note = format!("Path delays are the Liberty tables' entries of {source}.");
        for line in note.lines() {
            text.push_str(&format!("// {line}\n"));
        }
        text.push('\n');
    }
    text.push_str("`timescale 1ns / 1ps\n`default_nettype none\n\n`celldefine\n");
    text.push_str(&format!("module {} (\n", spec.name));

    // Ports, power pins only with USE_POWER_PINS
    let signals: Vec<String> = spec
        .inputs
        .iter()
        .map(|pin| format!("    input  wire {pin}"))
        .chain(spec.outputs.iter().map(|pin| format!("    output wire {}", pin.name)))
        .collect();
    let power = power_order(spec);
    text.push_str("`ifdef USE_POWER_PINS\n");
    for (index, pin) in power.iter().enumerate() {
        let last = signals.is_empty() && index + 1 == power.len();
        text.push_str(&format!("    input  wire {}{}\n", pin.name, if last { "" } else { "," }));
    }
    text.push_str("`endif\n");
    if !signals.is_empty() {
        text.push_str(&signals.join(",\n"));
        text.push('\n');
    }
    text.push_str(");\n`ifndef USE_POWER_PINS\n");
    for pin in &power {
        let kind = if pin.rail == crate::catalog::Rail::Ground { "supply0" } else { "supply1" };
        text.push_str(&format!("    {kind} {};\n", pin.name));
    }
    text.push_str("`endif\n");

    // Function and delays
    if !spec.outputs.is_empty() {
        text.push('\n');
    }
    for output in spec.outputs {
        text.push_str(&format!("    assign {} = {};\n", output.name, expression(&logic::parse(output.function)?)));
    }
    if !delays.is_empty() {
        text.push_str("\n    specify\n");
        for delay in delays {
            text.push_str(&format!("        ({} => {}) = ({:.5}, {:.5});\n", delay.input, delay.output, delay.rise, delay.fall));
        }
        text.push_str("    endspecify\n");
    }
    text.push_str("endmodule\n`endcelldefine\n\n`default_nettype wire\n");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn inverter_model_has_function_and_delays() {
        let spec = crate::catalog::find("asterpad__inv_1").unwrap();
        let delays = vec![PathDelay { input: "A".into(), output: "Y".into(), rise: 0.12345, fall: 0.1 }];
        let text = module(spec, &delays, "asterpad__tt_025C_3v30").unwrap();
        assert!(text.contains("assign Y = ~A;"));
        assert!(text.contains("(A => Y) = (0.12345, 0.10000);"));
        assert!(text.contains("`ifdef USE_POWER_PINS\n    input  wire VPWR,\n    input  wire VGND,"));
    }

    #[test]
    fn filler_model_has_no_trailing_comma() {
        let spec = crate::catalog::find("asterpad__fill_1").unwrap();
        let text = module(spec, &[], "").unwrap();
        assert!(text.contains("    input  wire VNB\n`endif\n);"));
        assert!(!text.contains("specify"));
    }

    #[test]
    fn tie_model_drives_constants() {
        let spec = crate::catalog::find("asterpad__tie_1").unwrap();
        let text = module(spec, &[], "").unwrap();
        assert!(text.contains("assign HI = 1'b1;") && text.contains("assign LO = 1'b0;"));
    }

    #[test]
    fn expressions_are_bracketed() {
        let expr = logic::parse("!(A & B) | C").unwrap();
        assert_eq!(expression(&expr), "~(A & B) | C");
    }
}
