// ------------------------------------------------------------------------------
// verilog.rs   functional models with path delays from Liberty
// ------------------------------------------------------------------------------

use liberty_io::Group;

use crate::catalog::{CellSpec, PgType};
use crate::error::{fail, Result};
use crate::flop::ConstraintIndex;
use crate::grid::TableIndex;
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

fn banner(spec: &CellSpec, text: &mut String) {
    let rule = format!("// {}\n", "-".repeat(78));
    text.push_str(&rule);
    text.push_str(&format!("// {}.v   functional model with Liberty path delays\n", spec.name));
    text.push_str(&rule);
    text.push('\n');
    text.push_str("// Written by asterpad-characterise; rebuild with make views.\n\n");
}

// Module head, with power pins only under USE_POWER_PINS
fn head(spec: &CellSpec, text: &mut String) {
    text.push_str("`timescale 1ns / 1ps\n`default_nettype none\n\n`celldefine\n");
    text.push_str(&format!("module {} (\n", spec.name));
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
}

const TAIL: &str = "endmodule\n`endcelldefine\n\n`default_nettype wire\n";

pub fn module(spec: &CellSpec, delays: &[PathDelay], source: &str) -> Result<String> {
    if spec.is_sequential() {
        return fail(format!("{} is a flip-flop, whose model flop_module writes", spec.name));
    }
    let mut text = String::new();
    banner(spec, &mut text);
    if !delays.is_empty() {
        let note = format!("Path delays are the Liberty tables' entries of {source}.");
        for line in note.lines() {
            text.push_str(&format!("// {line}\n"));
        }
        text.push('\n');
    }
    head(spec, &mut text);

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
    text.push_str(TAIL);
    Ok(text)
}

// ------------------------------------------------------------------------------
// Flip-flops
// ------------------------------------------------------------------------------

// In ns, each a Liberty table entry
#[derive(Debug, Clone, PartialEq)]
pub struct FlopTiming {
    pub clock: String,
    pub data: String,
    pub output: String,
    pub state: String,
    pub rise: f64,
    pub fall: f64,
    // By D edge, falling first
    pub setup: [f64; 2],
    pub hold: [f64; 2],
    pub high: f64,
    pub low: f64,
}

// Entry of a table at the given index points
fn entry(library: &Group, owner: &Group, kind: &str, first: f64, second: Option<f64>) -> Result<f64> {
    let table = liberty::look_up(library, owner, kind)?;
    let at = |index: &[f64], value: f64, axis: &str| {
        crate::flop::position(index, value).ok_or_else(|| crate::Error::new(format!("{kind}: {value} ns is not a point of its {axis} index")))
    };
    let row = at(&table.index_1, first, "first")?;
    let column = match second {
        Some(value) => at(&table.index_2, value, "second")?,
        None if table.index_2.is_empty() => 0,
        None => return fail(format!("{kind} has a second index")),
    };
    Ok(table.values[row][column])
}

pub fn flop_timing(spec: &CellSpec, library: &Group, table_index: &TableIndex, index: &ConstraintIndex) -> Result<FlopTiming> {
    let pins = crate::flop::pins(spec)?;
    let cell = liberty::child(library, "cell", spec.name)?;
    let (slew, load) = (SPECIFY_SLEW * 1e9, SPECIFY_LOAD * 1e12);
    table_index.slew_index(SPECIFY_SLEW)?;
    table_index.load_index(SPECIFY_LOAD)?;
    for axis in [&index.clock, &index.data] {
        if crate::flop::position(axis, SPECIFY_SLEW).is_none() {
            return fail(format!("the constraint index has no point at the specify slew of {} ns", SPECIFY_SLEW * 1e9));
        }
    }

    let output = liberty::child(cell, "pin", &pins.output)?;
    let arc = liberty::timing_of(output, &pins.clock, "rising_edge")?;
    let (rise, fall) = (entry(library, arc, "cell_rise", slew, Some(load))?, entry(library, arc, "cell_fall", slew, Some(load))?);
    let data = liberty::child(cell, "pin", &pins.data)?;
    let mut setup = [0.0; 2];
    let mut hold = [0.0; 2];
    for (kind, found) in [("setup_rising", &mut setup), ("hold_rising", &mut hold)] {
        let timing = liberty::timing_of(data, &pins.clock, kind)?;
        found[1] = entry(library, timing, "rise_constraint", slew, Some(slew))?;
        found[0] = entry(library, timing, "fall_constraint", slew, Some(slew))?;
    }
    let clock = liberty::child(cell, "pin", &pins.clock)?;
    let width = liberty::timing_of(clock, &pins.clock, "min_pulse_width")?;
    let (high, low) = (entry(library, width, "rise_constraint", slew, None)?, entry(library, width, "fall_constraint", slew, None)?);
    for (name, value) in [("clock-to-Q rise", rise), ("clock-to-Q fall", fall), ("high pulse", high), ("low pulse", low)] {
        if value.is_nan() || value <= 0.0 {
            return fail(format!("{} {name} is {value} ns at the specify point, not a delay", spec.name));
        }
    }
    for edge in 0..2 {
        if setup[edge] + hold[edge] <= 0.0 {
            return fail(format!("{}: setup {} ns and hold {} ns leave no window", spec.name, setup[edge], hold[edge]));
        }
    }
    Ok(FlopTiming {
        clock: pins.clock,
        data: pins.data,
        output: pins.output,
        state: pins.flop.state.to_string(),
        rise,
        fall,
        setup,
        hold,
        high,
        low,
    })
}

// Q follows D on the clock's rising edge. Setup and hold are written as
// $setuphold, which takes a negative limit, because a transmission-gate
// flop's setup can fall below zero.
pub fn flop_module(spec: &CellSpec, timing: &FlopTiming, source: &str) -> Result<String> {
    crate::flop::pins(spec)?;
    let mut text = String::new();
    banner(spec, &mut text);
    let note = format!(
        "Delays and limits are the Liberty tables' entries of {source}: clock-to-Q\n\
         at clock slew {slew} ns and load {load} pF, setup and hold at clock and data\n\
         slews of {slew} ns, and pulse widths at clock slew {slew} ns.",
        slew = crate::grid::tidy(SPECIFY_SLEW * 1e9),
        load = crate::grid::tidy(SPECIFY_LOAD * 1e12)
    );
    for line in note.lines() {
        text.push_str(&format!("// {line}\n"));
    }
    text.push('\n');
    head(spec, &mut text);
    let FlopTiming { clock, data, output, state, .. } = timing;
    text.push_str(&format!("\n    reg {state};\n\n    always @(posedge {clock})\n        {state} <= {data};\n\n    assign {output} = {state};\n"));
    text.push_str("\n    specify\n");
    text.push_str(&format!("        (posedge {clock} => ({output} : {data})) = ({:.5}, {:.5});\n", timing.rise, timing.fall));
    for (edge, slot) in [("posedge", 1), ("negedge", 0)] {
        text.push_str(&format!("        $setuphold(posedge {clock}, {edge} {data}, {:.5}, {:.5});\n", timing.setup[slot], timing.hold[slot]));
    }
    text.push_str(&format!("        $width(posedge {clock}, {:.5});\n", timing.high));
    text.push_str(&format!("        $width(negedge {clock}, {:.5});\n", timing.low));
    text.push_str("    endspecify\n");
    text.push_str(TAIL);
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

    fn flop_library() -> Group {
        use crate::flop::tests_support::{corner, dff, pieces};
        let (table_index, index) = (TableIndex::library(), ConstraintIndex::library());
        let figures = crate::flop::assemble(dff(), "tt", &index, &table_index, pieces(&table_index, &index)).unwrap();
        let library = liberty::library_group(&corner(), &table_index, "asterpad", &[(dff(), 20.0, figures)]);
        liberty::parse(&liberty::text(&library, "").unwrap(), "test").unwrap()
    }

    #[test]
    fn flop_model_takes_its_limits_from_liberty() {
        use crate::flop::tests_support::dff;
        let library = flop_library();
        let timing = flop_timing(dff(), &library, &TableIndex::library(), &ConstraintIndex::library()).unwrap();
        assert_eq!((timing.rise, timing.fall), (0.6, 0.5));
        let text = flop_module(dff(), &timing, "asterpad__tt_025C_3v30").unwrap();
        for line in [
            "    reg IQ;",
            "    always @(posedge CLK)\n        IQ <= D;",
            "    assign Q = IQ;",
            "        (posedge CLK => (Q : D)) = (0.60000, 0.50000);",
            "        $setuphold(posedge CLK, posedge D, -0.04000, 0.13000);",
            "        $setuphold(posedge CLK, negedge D, -0.03000, 0.12000);",
            "        $width(posedge CLK, 0.30000);",
            "        $width(negedge CLK, 0.25000);",
            "    input  wire CLK,\n    input  wire D,\n    output wire Q\n);",
        ] {
            assert!(text.contains(line), "{line}\n{text}");
        }
        assert!(module(dff(), &[], "").is_err());
    }

    #[test]
    fn flop_without_a_pulse_width_is_refused() {
        use crate::flop::tests_support::dff;
        let mut library = flop_library();
        let cell = library.groups.iter_mut().find(|group| group.name == "cell").unwrap();
        let clock = cell.groups.iter_mut().find(|group| group.name == "pin" && group.arguments[0].as_str() == Some("CLK")).unwrap();
        clock.groups.retain(|group| group.name != "timing");
        let error = flop_timing(dff(), &library, &TableIndex::library(), &ConstraintIndex::library()).unwrap_err();
        assert!(error.0.contains("min_pulse_width"), "{error}");
        let off = ConstraintIndex { clock: vec![0.03e-9, 6e-9], data: vec![0.03e-9, 0.2e-9] };
        assert!(flop_timing(dff(), &flop_library(), &TableIndex::library(), &off).is_err());
    }

    #[test]
    fn expressions_are_bracketed() {
        let expr = logic::parse("!(A & B) | C").unwrap();
        assert_eq!(expression(&expr), "~(A & B) | C");
    }
}
