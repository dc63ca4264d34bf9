// ------------------------------------------------------------------------------
// liberty.rs   Liberty library of one corner, written and read back
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use liberty_io::{Group, Value};

use crate::catalog::{CellSpec, PgType};
use crate::corner::Corner;
use crate::deck::rail_volts;
use crate::error::{fail, read_text, write_text, Error, Result};
use crate::grid::{TableIndex, THRESHOLDS};
use crate::logic;
use crate::flop::FlopFigures;
use crate::measure::{CellFigures, EdgeTables, Table};

// liberty-io 0.0.4 reads Liberty into its Group tree but writes none, so the
// tree is written here and read back through liberty-io before it is saved.
// Its tree keeps no mark of a complex attribute, so these names are written
// in that form and every other attribute as a simple one.
const COMPLEX: [&str; 7] = ["technology", "capacitive_load_unit", "voltage_map", "index_1", "index_2", "index_3", "values"];

pub const DELAY_TEMPLATE: &str = "delay_template";
pub const ENERGY_TEMPLATE: &str = "energy_template";

// Flip-flops only
pub const CONSTRAINT_TEMPLATE: &str = "constraint_template";
pub const PULSE_TEMPLATE: &str = "pulse_template";
pub const PIN_ENERGY_TEMPLATE: &str = "pin_energy_template";

// ------------------------------------------------------------------------------
// Tree building
// ------------------------------------------------------------------------------

fn quoted(text: &str) -> Value {
    Value::QuotedString(text.to_string())
}

fn word(text: &str) -> Value {
    Value::String(text.to_string())
}

// Rounded to a micro-unit
fn float(value: f64) -> Value {
    Value::Float(round(value, 6))
}

fn group(name: &str, arguments: Vec<Value>) -> Group {
    Group { name: name.to_string(), arguments, ..Default::default() }
}

fn set(group: &mut Group, key: &str, value: Value) {
    group.attributes.insert(key.to_string(), vec![vec![value]]);
}

fn push(group: &mut Group, key: &str, values: Vec<Value>) {
    group.attributes.entry(key.to_string()).or_default().push(values);
}

fn row(values: &[f64], scale: f64, digits: usize) -> String {
    values.iter().map(|value| format!("{:.*}", digits, value * scale)).collect::<Vec<_>>().join(", ")
}

fn table_group(kind: &str, template: &str, table: &Table, scale: f64, digits: usize) -> Group {
    let mut found = group(kind, vec![quoted(template)]);
    push(&mut found, "values", table.iter().map(|line| quoted(&row(line, scale, digits))).collect());
    found
}

fn sci(value: f64) -> f64 {
    // Six figures, read back exactly
    format!("{value:.5e}").parse().expect("formatted number")
}

pub fn library_group(corner: &Corner, table_index: &TableIndex, library: &str, cells: &[(&CellSpec, f64, CellFigures)]) -> Group {
    let name = corner.library_name(library);
    let mut lib = group("library", vec![quoted(&name)]);
    push(&mut lib, "technology", vec![word("cmos")]);
    set(&mut lib, "delay_model", word("table_lookup"));
    set(&mut lib, "bus_naming_style", quoted("%s[%d]"));
    set(&mut lib, "time_unit", quoted("1ns"));
    set(&mut lib, "voltage_unit", quoted("1V"));
    set(&mut lib, "current_unit", quoted("1mA"));
    set(&mut lib, "pulling_resistance_unit", quoted("1kohm"));
    set(&mut lib, "leakage_power_unit", quoted("1nW"));
    push(&mut lib, "capacitive_load_unit", vec![float(1.0), quoted("pf")]);
    set(&mut lib, "nom_process", float(1.0));
    set(&mut lib, "nom_temperature", float(corner.temp));
    set(&mut lib, "nom_voltage", float(corner.vdd));
    let conditions = name.trim_start_matches(&format!("{library}__")).to_string();
    set(&mut lib, "default_operating_conditions", quoted(&conditions));
    for (key, share) in [
        ("input_threshold_pct", THRESHOLDS.input),
        ("output_threshold_pct", THRESHOLDS.output),
        ("slew_lower_threshold_pct", THRESHOLDS.slew_lower),
        ("slew_upper_threshold_pct", THRESHOLDS.slew_upper),
    ] {
        for edge in ["rise", "fall"] {
            set(&mut lib, &format!("{key}_{edge}"), float(share * 100.0));
        }
    }
    set(&mut lib, "slew_derate_from_library", float(1.0));
    set(&mut lib, "default_max_transition", float(table_index.largest_slew() * 1e9));
    set(&mut lib, "default_cell_leakage_power", float(0.0));
    set(&mut lib, "default_input_pin_cap", float(0.0));
    set(&mut lib, "default_output_pin_cap", float(0.0));
    set(&mut lib, "default_inout_pin_cap", float(0.0));
    set(&mut lib, "default_fanout_load", float(1.0));
    let mut supplies: BTreeMap<&str, f64> = BTreeMap::new();
    for (spec, _, _) in cells {
        for pin in spec.power {
            supplies.insert(pin.name, rail_volts(pin.rail, corner));
        }
    }
    for (supply, volts) in &supplies {
        push(&mut lib, "voltage_map", vec![quoted(supply), float(*volts)]);
    }

    let mut conditions_group = group("operating_conditions", vec![quoted(&conditions)]);
    set(&mut conditions_group, "process", float(1.0));
    set(&mut conditions_group, "temperature", float(corner.temp));
    set(&mut conditions_group, "voltage", float(corner.vdd));
    set(&mut conditions_group, "tree_type", quoted("balanced_tree"));
    lib.groups.push(conditions_group);

    for (kind, name, first) in [
        ("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
        ("power_lut_template", ENERGY_TEMPLATE, "input_transition_time"),
    ] {
        let mut template = group(kind, vec![quoted(name)]);
        set(&mut template, "variable_1", quoted(first));
        set(&mut template, "variable_2", quoted("total_output_net_capacitance"));
        push(&mut template, "index_1", vec![quoted(&row(&table_index.slews, 1e9, 5))]);
        push(&mut template, "index_2", vec![quoted(&row(&table_index.loads, 1e12, 5))]);
        lib.groups.push(template);
    }
    if let Some(flop) = cells.iter().find_map(|(_, _, figures)| figures.flop.as_ref()) {
        lib.groups.extend(flop_templates(flop, table_index));
    }
    for (spec, area, figures) in cells {
        lib.groups.push(cell_group(spec, *area, figures, table_index));
    }
    lib
}

fn flop_templates(flop: &FlopFigures, table_index: &TableIndex) -> Vec<Group> {
    let mut constraint = group("lu_table_template", vec![quoted(CONSTRAINT_TEMPLATE)]);
    set(&mut constraint, "variable_1", quoted("related_pin_transition"));
    set(&mut constraint, "variable_2", quoted("constrained_pin_transition"));
    push(&mut constraint, "index_1", vec![quoted(&row(&flop.index.clock, 1e9, 5))]);
    push(&mut constraint, "index_2", vec![quoted(&row(&flop.index.data, 1e9, 5))]);
    let mut pulse = group("lu_table_template", vec![quoted(PULSE_TEMPLATE)]);
    set(&mut pulse, "variable_1", quoted("related_pin_transition"));
    push(&mut pulse, "index_1", vec![quoted(&row(&flop.index.clock, 1e9, 5))]);
    let mut energy = group("power_lut_template", vec![quoted(PIN_ENERGY_TEMPLATE)]);
    set(&mut energy, "variable_1", quoted("input_transition_time"));
    push(&mut energy, "index_1", vec![quoted(&row(&table_index.slews, 1e9, 5))]);
    vec![constraint, pulse, energy]
}

fn cell_group(spec: &CellSpec, area: f64, figures: &CellFigures, table_index: &TableIndex) -> Group {
    let mut cell = group("cell", vec![quoted(spec.name)]);
    set(&mut cell, "area", float(area));
    set(&mut cell, "cell_leakage_power", Value::Float(sci(figures.mean_leakage() * 1e9)));
    if !spec.inputs.is_empty() {
        for (state, watts) in &figures.leakage {
            let mut leakage = group("leakage_power", vec![]);
            set(&mut leakage, "when", quoted(&logic::when(state)));
            set(&mut leakage, "value", Value::Float(sci(watts * 1e9)));
            cell.groups.push(leakage);
        }
    }
    let power = spec.primary(PgType::PrimaryPower).map(|pin| pin.name);
    let ground = spec.primary(PgType::PrimaryGround).map(|pin| pin.name);
    for pin in spec.power {
        let mut pg = group("pg_pin", vec![quoted(pin.name)]);
        set(&mut pg, "pg_type", quoted(pin.pg_type.liberty()));
        set(&mut pg, "voltage_name", quoted(pin.name));
        if pin.pg_type.is_body() {
            set(&mut pg, "physical_connection", quoted("device_layer"));
        } else {
            let body = if pin.pg_type == PgType::PrimaryPower { PgType::Nwell } else { PgType::Pwell };
            if let Some(bias) = spec.primary(body) {
                set(&mut pg, "related_bias_pin", quoted(bias.name));
            }
        }
        cell.groups.push(pg);
    }
    let related = |pin: &mut Group| {
        if let Some(name) = power {
            set(pin, "related_power_pin", quoted(name));
        }
        if let Some(name) = ground {
            set(pin, "related_ground_pin", quoted(name));
        }
    };
    if let Some(flop) = &figures.flop {
        flop_pins(&mut cell, spec, figures, flop, table_index, &related);
        return cell;
    }
    for input in spec.inputs {
        let mut pin = group("pin", vec![quoted(input)]);
        set(&mut pin, "direction", quoted("input"));
        if let Some(capacitance) = figures.capacitance.get(*input) {
            set(&mut pin, "capacitance", float(capacitance.greatest() * 1e12));
            set(&mut pin, "rise_capacitance", float(capacitance.rise * 1e12));
            set(&mut pin, "fall_capacitance", float(capacitance.fall * 1e12));
        }
        set(&mut pin, "max_transition", float(table_index.largest_slew() * 1e9));
        related(&mut pin);
        cell.groups.push(pin);
    }
    for output in spec.outputs {
        let mut pin = group("pin", vec![quoted(output.name)]);
        set(&mut pin, "direction", quoted("output"));
        set(&mut pin, "function", quoted(output.function));
        related(&mut pin);
        let arcs: Vec<_> = figures.arcs.iter().filter(|arc| arc.output == output.name).collect();
        if !arcs.is_empty() {
            set(&mut pin, "max_capacitance", float(table_index.largest_load() * 1e12));
        }
        for arc in arcs {
            pin.groups.extend(arc_groups(&arc.input, arc.sense.liberty(), "combinational", &arc.edges));
        }
        cell.groups.push(pin);
    }
    cell
}

// Storage, clock and data inputs with their constraints, and Q's arc from the
// clock's rising edge
fn flop_pins(cell: &mut Group, spec: &CellSpec, figures: &CellFigures, flop: &FlopFigures, table_index: &TableIndex, related: &dyn Fn(&mut Group)) {
    let storage = &flop.pins.flop;
    let mut ff = group("ff", vec![quoted(storage.state), quoted(storage.inverse)]);
    set(&mut ff, "clocked_on", quoted(storage.clocked_on));
    set(&mut ff, "next_state", quoted(storage.next_state));
    cell.groups.push(ff);
    let input = |name: &str, clock: bool| {
        let mut pin = group("pin", vec![quoted(name)]);
        set(&mut pin, "direction", quoted("input"));
        // liberty-io reads true back as a word
        if clock {
            set(&mut pin, "clock", word("true"));
        }
        if let Some(capacitance) = figures.capacitance.get(name) {
            set(&mut pin, "capacitance", float(capacitance.greatest() * 1e12));
            set(&mut pin, "rise_capacitance", float(capacitance.rise * 1e12));
            set(&mut pin, "fall_capacitance", float(capacitance.fall * 1e12));
        }
        // The constraint tables end at slower edges than the delay tables, so
        // each input's limit is the last slew of its own axis, and no tool reads
        // them beyond it.
        let axis = if clock { &flop.index.clock } else { &flop.index.data };
        let largest = axis.iter().copied().fold(0.0, f64::max) * 1e9;
        set(&mut pin, "max_transition", float(largest));
        related(&mut pin);
        pin
    };

    // Pin energies by the pin's own slew
    let pin_energy = |energies: &[Vec<f64>; 2]| {
        let mut power_group = group("internal_power", vec![]);
        for (edge, way) in [(1, "rise"), (0, "fall")] {
            power_group.groups.push(table_group(&format!("{way}_power"), PIN_ENERGY_TEMPLATE, &vec![energies[edge].clone()], 1e12, 6));
        }
        power_group
    };

    // Clock: its own energy, and the least pulses
    let mut clock = input(&flop.pins.clock, true);
    clock.groups.push(pin_energy(&flop.clock_energy));
    let mut width = group("timing", vec![]);
    set(&mut width, "related_pin", quoted(&flop.pins.clock));
    set(&mut width, "timing_type", quoted("min_pulse_width"));
    width.groups.push(table_group("rise_constraint", PULSE_TEMPLATE, &vec![flop.high.clone()], 1e9, 5));
    width.groups.push(table_group("fall_constraint", PULSE_TEMPLATE, &vec![flop.low.clone()], 1e9, 5));
    clock.groups.push(width);

    // Data: its energy with the clock low, setup and hold on the rising clock
    let mut data = input(&flop.pins.data, false);
    data.groups.push(pin_energy(&flop.data_energy));
    for (kind, tables) in [("setup_rising", &flop.setup), ("hold_rising", &flop.hold)] {
        let mut timing = group("timing", vec![]);
        set(&mut timing, "related_pin", quoted(&flop.pins.clock));
        set(&mut timing, "timing_type", quoted(kind));
        timing.groups.push(table_group("rise_constraint", CONSTRAINT_TEMPLATE, &tables[1], 1e9, 5));
        timing.groups.push(table_group("fall_constraint", CONSTRAINT_TEMPLATE, &tables[0], 1e9, 5));
        data.groups.push(timing);
    }
    let (clock_name, data_name) = (flop.pins.clock.as_str(), flop.pins.data.as_str());
    for name in spec.inputs {
        if *name == clock_name {
            cell.groups.push(clock.clone());
        } else if *name == data_name {
            cell.groups.push(data.clone());
        }
    }

    // Output. The Q arc's energy excludes the CLK pin's rise energy, which a
    // power tool adds for the same edge.
    let mut pin = group("pin", vec![quoted(&flop.pins.output)]);
    set(&mut pin, "direction", quoted("output"));
    set(&mut pin, "function", quoted(storage.state));
    related(&mut pin);
    set(&mut pin, "max_capacitance", float(table_index.largest_load() * 1e12));
    pin.groups.extend(arc_groups(&flop.pins.clock, "non_unate", "rising_edge", &flop.clock_to_q));
    cell.groups.push(pin);
}

// An output's timing and internal power from one related pin; edges are fall,
// then rise
fn arc_groups(related: &str, sense: &str, kind: &str, edges: &[EdgeTables; 2]) -> [Group; 2] {
    let mut timing = group("timing", vec![]);
    set(&mut timing, "related_pin", quoted(related));
    set(&mut timing, "timing_sense", quoted(sense));
    set(&mut timing, "timing_type", quoted(kind));
    let mut power_group = group("internal_power", vec![]);
    set(&mut power_group, "related_pin", quoted(related));
    for (edge, way) in [(1, "rise"), (0, "fall")] {
        let tables = &edges[edge];
        timing.groups.push(table_group(&format!("cell_{way}"), DELAY_TEMPLATE, &tables.delay, 1e9, 5));
        timing.groups.push(table_group(&format!("{way}_transition"), DELAY_TEMPLATE, &tables.slew, 1e9, 5));
        power_group.groups.push(table_group(&format!("{way}_power"), ENERGY_TEMPLATE, &tables.energy, 1e12, 6));
    }
    [timing, power_group]
}

fn round(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

// ------------------------------------------------------------------------------
// Text
// ------------------------------------------------------------------------------

fn value_text(value: &Value) -> Result<String> {
    Ok(match value {
        Value::Float(number) => {
            if !number.is_finite() || *number < 0.0 {
                // liberty-io reads a leading minus sign as a word.
                if *number < 0.0 {
                    return fail(format!("the attribute value {number} is negative, which liberty-io cannot read back"));
                }
                return fail("an attribute value is not finite");
            }
            let text = format!("{number}");
            if text.contains('.') || text.contains('e') {
                text
            } else {
                format!("{text}.0")
            }
        }
        Value::Integer(number) => number.to_string(),
        Value::QuotedString(text) => format!("\"{text}\""),
        Value::String(text) => text.clone(),
        Value::Bool(flag) => flag.to_string(),
        other => return fail(format!("the characteriser writes no value such as {other:?}")),
    })
}

fn write_group(group: &Group, depth: usize, text: &mut String) -> Result<()> {
    let indent = "    ".repeat(depth);
    let arguments = group.arguments.iter().map(value_text).collect::<Result<Vec<_>>>()?.join(", ");
    text.push_str(&format!("{indent}{} ({arguments}) {{\n", group.name));
    let inner = "    ".repeat(depth + 1);
    for (key, entries) in &group.attributes {
        for values in entries {
            let written = values.iter().map(value_text).collect::<Result<Vec<_>>>()?;
            if COMPLEX.contains(&key.as_str()) {
                let separator = if key == "values" { format!(", \\\n{inner}    ") } else { ", ".to_string() };
                text.push_str(&format!("{inner}{key} ({});\n", written.join(&separator)));
            } else if written.len() == 1 {
                text.push_str(&format!("{inner}{key} : {};\n", written[0]));
            } else {
                return fail(format!("{key} holds {} values and is no complex attribute", written.len()));
            }
        }
    }
    for child in &group.groups {
        write_group(child, depth + 1, text)?;
    }
    text.push_str(&format!("{indent}}}\n"));
    Ok(())
}

pub fn text(library: &Group, header: &str) -> Result<String> {
    let mut written = String::new();
    for line in header.lines() {
        written.push_str(&format!("/* {line:<76} */\n"));
    }
    written.push('\n');
    write_group(library, 0, &mut written)?;
    Ok(written)
}

// ------------------------------------------------------------------------------
// Reading back
// ------------------------------------------------------------------------------

pub fn parse(text: &str, source: &str) -> Result<Group> {
    let library = liberty_io::read_liberty_chars(text.chars()).map_err(|error| Error::new(format!("{source} is not Liberty: {error}")))?;
    if library.name != "library" {
        return fail(format!("{source} does not start with a library group"));
    }
    Ok(library)
}

pub fn read(path: &Path) -> Result<Group> {
    parse(&read_text(path)?, &path.display().to_string())
}

fn same_value(left: &Value, right: &Value) -> bool {
    match (left, right) {
        (Value::Float(a), Value::Integer(b)) | (Value::Integer(b), Value::Float(a)) => *a == f64::from(*b),
        _ => left == right,
    }
}

// Same tree, attribute for attribute
pub fn same(left: &Group, right: &Group) -> bool {
    left.name == right.name
        && left.arguments.len() == right.arguments.len()
        && left.arguments.iter().zip(&right.arguments).all(|(a, b)| same_value(a, b))
        && left.attributes.len() == right.attributes.len()
        && left.attributes.iter().all(|(key, entries)| {
            right.attributes.get(key).is_some_and(|others| {
                entries.len() == others.len()
                    && entries.iter().zip(others).all(|(a, b)| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| same_value(x, y)))
            })
        })
        && left.groups.len() == right.groups.len()
        && left.groups.iter().zip(&right.groups).all(|(a, b)| same(a, b))
}

// Text of the library that liberty-io reads back as the same library
pub fn checked_text(path: &Path, library: &Group, header: &str) -> Result<String> {
    let written = text(library, header)?;
    let back = parse(&written, &path.display().to_string())?;
    if !same(library, &back) {
        return fail(format!("{}: liberty-io reads back another library than was written", path.display()));
    }
    Ok(written)
}

pub fn save(path: &Path, library: &Group, header: &str) -> Result<()> {
    write_text(path, &checked_text(path, library, header)?)
}

// ------------------------------------------------------------------------------
// Look-ups
// ------------------------------------------------------------------------------

fn argument(group: &Group) -> Option<&str> {
    group.arguments.first().and_then(Value::as_str)
}

pub fn child<'a>(parent: &'a Group, kind: &str, name: &str) -> Result<&'a Group> {
    parent
        .groups
        .iter()
        .find(|group| group.name == kind && argument(group) == Some(name))
        .ok_or_else(|| Error::new(format!("{} {} has no {kind} {name}", parent.name, argument(parent).unwrap_or(""))))
}

pub fn attribute<'a>(group: &'a Group, key: &str) -> Result<&'a Value> {
    group
        .attributes
        .get(key)
        .and_then(|entries| entries.first())
        .and_then(|values| values.first())
        .ok_or_else(|| Error::new(format!("{} {} has no {key}", group.name, argument(group).unwrap_or(""))))
}

pub fn number(group: &Group, key: &str) -> Result<f64> {
    let value = attribute(group, key)?;
    match value {
        Value::Float(number) => Ok(*number),
        Value::Integer(number) => Ok(f64::from(*number)),
        Value::String(text) | Value::QuotedString(text) => {
            text.trim().parse().map_err(|_| Error::new(format!("{key} is {text:?}, not a number")))
        }
        other => fail(format!("{key} is {other:?}, not a number")),
    }
}

fn numbers(text: &str) -> Result<Vec<f64>> {
    text.split(',').map(|part| part.trim().parse::<f64>().map_err(|_| Error::new(format!("{part:?} in a table is not a number")))).collect()
}

#[derive(Debug, Clone, PartialEq)]
pub struct LookUp {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

// Two-axis table in library units
pub fn look_up(library: &Group, owner: &Group, kind: &str) -> Result<LookUp> {
    let table = owner.groups.iter().find(|group| group.name == kind).ok_or_else(|| Error::new(format!("{} has no {kind}", owner.name)))?;
    let template_name = argument(table).unwrap_or("");
    let template = library
        .groups
        .iter()
        .find(|group| group.name.ends_with("_template") && argument(group) == Some(template_name))
        .ok_or_else(|| Error::new(format!("no template {template_name}")))?;
    let index = |key: &str| -> Result<Vec<f64>> {
        let source = if table.attributes.contains_key(key) { table } else { template };
        numbers(attribute(source, key)?.as_str().unwrap_or(""))
    };
    let index_1 = index("index_1")?;
    let one_axis = !table.attributes.contains_key("index_2") && !template.attributes.contains_key("index_2");
    let index_2 = if one_axis { Vec::new() } else { index("index_2")? };
    let rows = table.attributes.get("values").and_then(|entries| entries.first()).ok_or_else(|| Error::new(format!("{kind} has no values")))?;
    let mut values = rows.iter().map(|line| numbers(line.as_str().unwrap_or(""))).collect::<Result<Vec<_>>>()?;
    if one_axis {
        // One row along index_1, kept as one value a row
        if values.len() != 1 || values[0].len() != index_1.len() {
            return fail(format!("{kind} is not one row of {}", index_1.len()));
        }
        values = values[0].iter().map(|value| vec![*value]).collect();
        return Ok(LookUp { index_1, index_2, values });
    }
    if values.len() != index_1.len() || values.iter().any(|line| line.len() != index_2.len()) {
        return fail(format!("{kind} is not {} by {}", index_1.len(), index_2.len()));
    }
    Ok(LookUp { index_1, index_2, values })
}

pub fn timing<'a>(pin: &'a Group, related: &str) -> Result<&'a Group> {
    pin.groups
        .iter()
        .find(|group| group.name == "timing" && attribute(group, "related_pin").ok().and_then(Value::as_str) == Some(related))
        .ok_or_else(|| Error::new(format!("pin {} has no timing from {related}", argument(pin).unwrap_or(""))))
}

pub fn timing_of<'a>(pin: &'a Group, related: &str, kind: &str) -> Result<&'a Group> {
    let text = |group: &Group, key: &str| attribute(group, key).ok().and_then(Value::as_str).map(str::to_string);
    pin.groups
        .iter()
        .find(|group| group.name == "timing" && text(group, "related_pin").as_deref() == Some(related) && text(group, "timing_type").as_deref() == Some(kind))
        .ok_or_else(|| Error::new(format!("pin {} has no {kind} timing from {related}", argument(pin).unwrap_or(""))))
}

pub fn internal_power<'a>(pin: &'a Group, related: &str) -> Result<&'a Group> {
    pin.groups
        .iter()
        .find(|group| group.name == "internal_power" && attribute(group, "related_pin").ok().and_then(Value::as_str) == Some(related))
        .ok_or_else(|| Error::new(format!("pin {} has no internal_power from {related}", argument(pin).unwrap_or(""))))
}

pub fn leakage_when(cell: &Group, when: &str) -> Result<f64> {
    cell.groups
        .iter()
        .find(|group| group.name == "leakage_power" && attribute(group, "when").ok().and_then(Value::as_str) == Some(when))
        .ok_or_else(|| Error::new(format!("cell {} has no leakage_power when {when}", argument(cell).unwrap_or(""))))
        .and_then(|group| number(group, "value"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::{Sense, State};
    use crate::measure::{ArcTables, EdgeTables, PinCapacitance};

    fn corner() -> Corner {
        Corner { name: "tt".into(), process: "tt".into(), temp: 25.0, vdd: 3.3, params: BTreeMap::new() }
    }

    fn figures(table_index: &TableIndex) -> CellFigures {
        let table = |base: f64| (0..table_index.slews.len()).map(|s| (0..table_index.loads.len()).map(|l| base * (1.0 + s as f64 + 2.0 * l as f64)).collect()).collect();
        let edge = |base: f64| EdgeTables { delay: table(base * 1e-11), slew: table(base * 2e-11), energy: table(base * 1e-15) };
        let mut capacitance = BTreeMap::new();
        capacitance.insert("A".to_string(), PinCapacitance { rise: 4.4e-15, fall: 4.3e-15 });
        let low: State = [("A".to_string(), false)].into_iter().collect();
        let high: State = [("A".to_string(), true)].into_iter().collect();
        CellFigures {
            cell: "asterpad__inv_1".into(),
            corner: "tt".into(),
            arcs: vec![ArcTables { input: "A".into(), output: "Y".into(), sense: Sense::Negative, edges: [edge(1.0), edge(1.3)] }],
            capacitance,
            leakage: vec![(low, 2.0e-12), (high, 5.0e-12)],
            flop: None,
        }
    }

    #[test]
    fn written_library_reads_back_the_same() {
        let table_index = TableIndex::library();
        let spec = crate::catalog::find("asterpad__inv_1").unwrap();
        let library = library_group(&corner(), &table_index, "asterpad", &[(spec, 5.8608, figures(&table_index))]);
        let written = text(&library, "header line").unwrap();
        let back = parse(&written, "test").unwrap();
        assert!(same(&library, &back));
        let cell = child(&back, "cell", "asterpad__inv_1").unwrap();
        assert!((leakage_when(cell, "!A").unwrap() - 2.0e-3).abs() < 1e-12);
        assert!((number(cell, "cell_leakage_power").unwrap() - 3.5e-3).abs() < 1e-12);
        let pin = child(cell, "pin", "Y").unwrap();
        let rise = look_up(&back, timing(pin, "A").unwrap(), "cell_rise").unwrap();
        assert_eq!(rise.index_1.len(), table_index.slews.len());
        assert!((rise.values[0][0] - 0.013).abs() < 1e-9);
        let fall = look_up(&back, timing(pin, "A").unwrap(), "cell_fall").unwrap();
        assert!((fall.values[0][0] - 0.01).abs() < 1e-9);
    }

    fn flop_library() -> Group {
        use crate::flop::tests_support::{dff, pieces};
        let (table_index, index) = (TableIndex::library(), crate::flop::ConstraintIndex::library());
        let figures = crate::flop::assemble(dff(), "tt", &index, &table_index, pieces(&table_index, &index)).unwrap();
        library_group(&corner(), &table_index, "asterpad", &[(dff(), 20.0, figures)])
    }

    #[test]
    fn flop_reads_back_with_storage_constraints_and_edge_arc() {
        let library = flop_library();
        let back = parse(&text(&library, "flop").unwrap(), "test").unwrap();
        assert!(same(&library, &back));
        let cell = child(&back, "cell", "asterpad__dff_1").unwrap();
        let ff = child(cell, "ff", "IQ").unwrap();
        assert_eq!(ff.arguments[1], Value::QuotedString("IQN".into()));
        assert_eq!(attribute(ff, "clocked_on").unwrap().as_str(), Some("CLK"));
        assert_eq!(attribute(ff, "next_state").unwrap().as_str(), Some("D"));
        let clock = child(cell, "pin", "CLK").unwrap();
        assert_eq!(attribute(clock, "clock").unwrap(), &Value::String("true".into()));
        let width = timing_of(clock, "CLK", "min_pulse_width").unwrap();
        let high = look_up(&back, width, "rise_constraint").unwrap();
        assert_eq!(high.index_1.len(), crate::flop::ConstraintIndex::library().clock.len());
        assert!((high.values[1][0] - 0.3).abs() < 1e-9);
        let power = clock.groups.iter().find(|group| group.name == "internal_power").unwrap();
        let energy = look_up(&back, power, "rise_power").unwrap();
        assert_eq!(energy.index_1.len(), TableIndex::library().slews.len());
        assert!((energy.values[0][0] - 0.02).abs() < 1e-9);
        let data = child(cell, "pin", "D").unwrap();
        let power = data.groups.iter().find(|group| group.name == "internal_power").unwrap();
        assert!(attribute(power, "related_pin").is_err());
        let rising = look_up(&back, power, "rise_power").unwrap();
        let falling = look_up(&back, power, "fall_power").unwrap();
        assert_eq!(rising.index_1.len(), TableIndex::library().slews.len());
        assert!((rising.values[9][0] - 0.08).abs() < 1e-9 && (falling.values[0][0] - 0.14).abs() < 1e-9);
        let setup = look_up(&back, timing_of(data, "CLK", "setup_rising").unwrap(), "rise_constraint").unwrap();
        assert!((setup.values[2][1] + 0.04).abs() < 1e-9);
        let hold = look_up(&back, timing_of(data, "CLK", "hold_rising").unwrap(), "fall_constraint").unwrap();
        assert!((hold.values[0][0] - 0.12).abs() < 1e-9);
        assert!(attribute(data, "clock").is_err());
        assert!((number(clock, "max_transition").unwrap() - 1.65).abs() < 1e-9);
        assert!((number(data, "max_transition").unwrap() - 1.65).abs() < 1e-9);
        let output = child(cell, "pin", "Q").unwrap();
        assert_eq!(attribute(output, "function").unwrap().as_str(), Some("IQ"));
        let arc = timing_of(output, "CLK", "rising_edge").unwrap();
        assert_eq!(attribute(arc, "timing_sense").unwrap().as_str(), Some("non_unate"));
        assert!((look_up(&back, arc, "cell_rise").unwrap().values[3][5] - 0.6).abs() < 1e-9);
        assert!((look_up(&back, arc, "cell_fall").unwrap().values[3][5] - 0.5).abs() < 1e-9);
        assert!((leakage_when(cell, "!CLK&!D&!Q").unwrap() - 0.01).abs() < 1e-9);
    }

    #[test]
    fn combinational_library_has_no_flop_template() {
        let table_index = TableIndex::library();
        let spec = crate::catalog::find("asterpad__inv_1").unwrap();
        let library = library_group(&corner(), &table_index, "asterpad", &[(spec, 5.8608, figures(&table_index))]);
        let written = text(&library, "").unwrap();
        for name in [CONSTRAINT_TEMPLATE, PULSE_TEMPLATE, PIN_ENERGY_TEMPLATE, "\"ff\"", "clock :"] {
            assert!(!written.contains(name), "{name}");
        }
        assert!(text(&flop_library(), "").unwrap().contains(CONSTRAINT_TEMPLATE));
    }

    #[test]
    fn changed_tree_is_told_apart() {
        let table_index = TableIndex::library();
        let spec = crate::catalog::find("asterpad__inv_1").unwrap();
        let library = library_group(&corner(), &table_index, "asterpad", &[(spec, 5.8608, figures(&table_index))]);
        let mut other = library.clone();
        set(&mut other, "nom_voltage", float(3.0));
        assert!(!same(&library, &other));
        let mut fewer = library.clone();
        fewer.groups.pop();
        assert!(!same(&library, &fewer));
    }

    #[test]
    fn negative_attribute_is_refused() {
        let mut library = group("library", vec![quoted("x")]);
        set(&mut library, "nom_temperature", float(-40.0));
        assert!(text(&library, "").is_err());
    }

    #[test]
    fn garbled_liberty_is_refused() {
        assert!(parse("library (x) { cell (y) { area : 1.0; }", "cut").is_err());
        assert!(parse("cell (y) { }", "no library").is_err());
    }

    #[test]
    fn table_with_a_missing_point_is_refused() {
        let text = "library (x) {\n lu_table_template (t) {\n variable_1 : input_net_transition;\n index_1 (\"1, 2\");\n index_2 (\"1, 2\");\n }\n timing () {\n cell_rise (t) {\n values (\"1, 2\", \"3\");\n }\n }\n}\n";
        let library = parse(text, "test").unwrap();
        let timing = &library.groups[1];
        assert!(look_up(&library, timing, "cell_rise").is_err());
    }
}
