// ------------------------------------------------------------------------------
// compare.rs   own cells beside the kit's thick-oxide cells
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use crate::catalog::{CellSpec, Output, PgType, PowerPin, Rail};
use crate::corner::Corner;
use crate::error::{fail, write_text, Error, Result};
use crate::grid::{tidy, TableIndex};
use crate::measure::CellFigures;
use crate::run::{self, Job};

// ------------------------------------------------------------------------------
// Kit cells
// ------------------------------------------------------------------------------

const KIT_POWER: &[PowerPin] = &[
    PowerPin { name: "VGND", pg_type: PgType::PrimaryGround, rail: Rail::Ground },
    PowerPin { name: "VPWR", pg_type: PgType::PrimaryPower,  rail: Rail::Vdd    },
];

pub static KIT_INVERTER: CellSpec = CellSpec {
    name:       "sky130_fd_io__hvsbt_inv_x1",
    inputs:     &["IN"],
    outputs:    &[Output { name: "OUT", function: "!IN" }],
    power:      KIT_POWER,
    drive_ohms: 10e3,
    flop:       None,
};

// The kit has no thick-oxide buffer. Its hvsbt_inv_x1 driving hvsbt_inv_x2
// stands in, as a subcircuit written here.
pub static KIT_BUFFER: CellSpec = CellSpec {
    name:       "kit_hvsbt_buffer",
    inputs:     &["IN"],
    outputs:    &[Output { name: "OUT", function: "IN" }],
    power:      KIT_POWER,
    drive_ohms: 10e3,
    flop:       None,
};

pub const KIT_BUFFER_LABEL: &str = "sky130_fd_io__hvsbt_inv_x1+x2";

// hvsbt_inv_x1 outline, 2.255 by 5.58 um
pub const KIT_AREA: f64 = 2.255 * 5.58;

// hvsbt_inv_x2 outline, 2.67 by 5.58 um. It is the cell's bounding box
// (Cell.dbbox) after KLayout's Python read sky130_fd_io.gds, which gave the
// x1 outline above in the same way.
pub const KIT_X2_AREA: f64 = 2.67 * 5.58;
pub const KIT_BUFFER_AREA: f64 = KIT_AREA + KIT_X2_AREA;

pub fn kit_netlist(pdk_root: &Path) -> PathBuf {
    pdk_root.join("sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice")
}

// Subcircuit of the pair
pub fn kit_buffer_text(kit: &Path) -> Result<String> {
    let path = kit.display().to_string();
    if path.contains('"') {
        return fail(format!("the kit netlist's path {path} holds a quote"));
    }
    Ok(format!(
        "* {name}   hvsbt_inv_x1 driving hvsbt_inv_x2 of sky130_fd_io\n\
         .include \"{path}\"\n\
         .subckt {name} IN OUT VGND VPWR\n\
         xfirst IN middle VGND VPWR sky130_fd_io__hvsbt_inv_x1\n\
         xsecond middle OUT VGND VPWR sky130_fd_io__hvsbt_inv_x2\n\
         .ends {name}\n",
        name = KIT_BUFFER.name
    ))
}

// ------------------------------------------------------------------------------
// Sides and rows
// ------------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Side {
    pub label: String,
    pub spec: &'static CellSpec,
    pub netlist: PathBuf,
    pub area: f64,
}

#[derive(Debug, Clone)]
pub struct Comparison {
    pub own: Side,
    pub kit: Side,
}

pub fn kit_inverter(pdk_root: &Path) -> Side {
    Side { label: KIT_INVERTER.name.to_string(), spec: &KIT_INVERTER, netlist: kit_netlist(pdk_root), area: KIT_AREA }
}

// Pair subcircuit in run folder
pub fn kit_buffer(pdk_root: &Path, work: &Path) -> Result<Side> {
    let kit = kit_netlist(pdk_root);
    let whole = std::fs::canonicalize(&kit).map_err(|error| Error::new(format!("{}: {error}", kit.display())))?;
    let netlist = work.join(format!("{}.spice", KIT_BUFFER.name));
    write_text(&netlist, &kit_buffer_text(&whole)?)?;
    Ok(Side { label: KIT_BUFFER_LABEL.to_string(), spec: &KIT_BUFFER, netlist, area: KIT_BUFFER_AREA })
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: String,
    pub area: f64,
    pub delay_rise: f64,
    pub delay_fall: f64,
    pub slew_rise: f64,
    pub slew_fall: f64,
    pub capacitance: f64,
}

// Rise and fall name the output's edges on either sense.
pub fn row(cell: &str, area: f64, figures: &CellFigures) -> Result<Row> {
    let [arc] = figures.arcs.as_slice() else {
        return fail(format!("{cell} has {} arcs, and the comparison takes one", figures.arcs.len()));
    };
    let capacitance = match figures.capacitance.get(&arc.input) {
        Some(capacitance) => capacitance.greatest(),
        None => return fail(format!("{cell} has no capacitance of {}", arc.input)),
    };
    Ok(Row {
        cell: cell.to_string(),
        area,
        delay_rise: arc.rise().delay[0][0],
        delay_fall: arc.fall().delay[0][0],
        slew_rise: arc.rise().slew[0][0],
        slew_fall: arc.fall().slew[0][0],
        capacitance,
    })
}

pub struct Setting<'a> {
    pub corner: &'a Corner,
    pub slew: f64,
    pub load: f64,
    pub models: &'a Path,
    pub work: &'a Path,
    pub jobs: usize,
}

// All decks in one pool
pub fn rows(comparisons: &[Comparison], setting: &Setting) -> Result<Vec<[Row; 2]>> {
    let library = TableIndex::library();
    library.slew_index(setting.slew)?;
    library.load_index(setting.load)?;
    let table_index = TableIndex { slews: vec![setting.slew], loads: vec![setting.load] };
    let sides: Vec<&Side> = comparisons.iter().flat_map(|comparison| [&comparison.own, &comparison.kit]).collect();
    let jobs: Vec<Job> =
        sides.iter().map(|side| Job::new(side.spec, setting.corner.clone(), side.netlist.clone())).collect();
    let outcomes = run::run_all(&jobs, &table_index, setting.models, setting.work, setting.jobs)?;
    let mut found = Vec::new();
    for (pair, outcomes) in sides.chunks(2).zip(outcomes.chunks(2)) {
        found.push([row(&pair[0].label, pair[0].area, &outcomes[0].figures)?, row(&pair[1].label, pair[1].area, &outcomes[1].figures)?]);
    }
    Ok(found)
}

pub fn table(rows: &[[Row; 2]], corner: &str, slew: f64, load: f64) -> String {
    let mut text = format!("Corner {corner}, input slew {} ns, load {} pF\n", tidy(slew * 1e9), tidy(load * 1e12));
    for pair in rows {
        text.push_str(&format!(
            "\n{:<30} {:>9} {:>10} {:>10} {:>10} {:>10} {:>8}\n",
            "cell", "area um2", "rise ps", "fall ps", "tr ps", "tf ps", "cin fF"
        ));
        for row in pair {
            text.push_str(&format!(
                "{:<30} {:>9.3} {:>10.1} {:>10.1} {:>10.1} {:>10.1} {:>8.3}\n",
                row.cell,
                row.area,
                row.delay_rise * 1e12,
                row.delay_fall * 1e12,
                row.slew_rise * 1e12,
                row.slew_fall * 1e12,
                row.capacitance * 1e15
            ));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::catalog::ROW_POWER;
    use crate::deck::{self, Plan};
    use crate::measure::{self, ArcTables, EdgeTables, PinCapacitance};
    use crate::netlist::Netlist;
    use std::collections::BTreeMap;

    fn figures(arcs: usize) -> CellFigures {
        let edge = |delay: f64, slew: f64| EdgeTables { delay: vec![vec![delay]], slew: vec![vec![slew]], energy: vec![vec![1e-15]] };
        let arc = ArcTables { input: "A".into(), output: "Y".into(), sense: crate::logic::Sense::Negative, edges: [edge(90e-12, 80e-12), edge(100e-12, 120e-12)] };
        let mut capacitance = BTreeMap::new();
        capacitance.insert("A".to_string(), PinCapacitance { rise: 4.4e-15, fall: 4.2e-15 });
        CellFigures { cell: "x".into(), corner: "tt".into(), arcs: vec![arc; arcs], capacitance, leakage: vec![], flop: None }
    }

    // Figures of a one-point deck
    fn measured(spec: &CellSpec, rise: (f64, f64), fall: (f64, f64)) -> CellFigures {
        let corner = Corner { name: "tt".into(), process: "tt".into(), temp: 25.0, vdd: 3.3, params: BTreeMap::new() };
        let mut ports: Vec<String> = spec.inputs.iter().map(|pin| pin.to_string()).collect();
        ports.extend(spec.power.iter().map(|pin| pin.name.to_string()));
        ports.extend(spec.outputs.iter().map(|pin| pin.name.to_string()));
        let netlist = Netlist { path: PathBuf::from("cell.spice"), name: spec.name.into(), ports, devices: 4 };
        let table_index = TableIndex { slews: vec![0.2e-9], loads: vec![12e-15] };
        let plan: Plan = deck::plan(spec, &corner, &netlist, &table_index, Path::new("models.lib")).unwrap();
        let mut values = BTreeMap::new();
        let run = &plan.transients[0];
        for (edge, window) in run.windows.iter().enumerate() {
            let mut put = |what: &str, value: f64| {
                values.insert(deck::measure(&run.prefix, what, edge), value);
            };
            let (delay, slew) = if window.output_rises { rise } else { fall };
            put("d", delay);
            put("s", slew);
            put("v", if window.output_rises { 3.3 } else { 0.0 });
            put("qi", if window.input_rises { -16.5e-15 } else { 16.5e-15 });
            put("ii", 0.0);
            put("qvpb", 0.0);
            put("ivpb", 0.0);
            put("qvpwr", if window.output_rises { -50e-15 } else { -2e-15 });
            put("ivpwr", 0.0);
            put("ql", if window.output_rises { 39.6e-15 } else { -39.6e-15 });
        }
        for (name, _) in plan.expected.iter().filter(|(name, _)| name.starts_with("lk")) {
            values.insert(name.clone(), if name.ends_with("vpwr") { -1e-12 } else { 0.0 });
        }
        measure::assemble(&plan, &measure::read(&plan, &values).unwrap()).unwrap()
    }

    static BUFFER: CellSpec =
        CellSpec { name: "buf", inputs: &["A"], outputs: &[Output { name: "X", function: "A" }], power: ROW_POWER, drive_ohms: 10e3, flop: None };
    static INVERTER: CellSpec =
        CellSpec { name: "inv", inputs: &["A"], outputs: &[Output { name: "Y", function: "!A" }], power: ROW_POWER, drive_ohms: 10e3, flop: None };

    #[test]
    fn rise_and_fall_follow_the_output_on_either_sense() {
        for spec in [&BUFFER, &INVERTER] {
            for (rise, fall) in [((150e-12, 130e-12), (90e-12, 70e-12)), ((90e-12, 70e-12), (150e-12, 130e-12))] {
                let row = row(spec.name, 5.0, &measured(spec, rise, fall)).unwrap();
                assert_eq!((row.delay_rise, row.slew_rise), rise, "{}", spec.name);
                assert_eq!((row.delay_fall, row.slew_fall), fall, "{}", spec.name);
            }
        }
    }

    #[test]
    fn row_takes_rise_and_fall_from_their_edges() {
        let row = row("x", 5.0, &figures(1)).unwrap();
        assert_eq!((row.delay_rise, row.delay_fall), (100e-12, 90e-12));
        assert_eq!((row.slew_rise, row.slew_fall), (120e-12, 80e-12));
        assert_eq!(row.capacitance, 4.4e-15);
    }

    #[test]
    fn cell_without_one_arc_is_refused() {
        assert!(row("x", 5.0, &figures(0)).is_err());
        assert!(row("x", 5.0, &figures(2)).is_err());
    }

    #[test]
    fn table_lists_both_comparisons() {
        let pair = || [row("a", 5.0, &figures(1)).unwrap(), row("b", 12.6, &figures(1)).unwrap()];
        let text = table(&[pair(), pair()], "tt", 0.2e-9, 0.012e-12);
        assert!(text.contains("100.0"));
        assert_eq!(text.lines().filter(|line| line.starts_with("cell ")).count(), 2);
        assert_eq!(text.lines().count(), 9);
    }

    #[test]
    fn kit_pair_area_is_the_sum_of_its_outlines() {
        assert!((KIT_BUFFER_AREA - (12.5829 + 14.8986)).abs() < 1e-9);
    }

    #[test]
    fn kit_pair_subcircuit_chains_both_inverters() {
        let text = kit_buffer_text(Path::new("kit/sky130_fd_io.spice")).unwrap();
        assert!(text.contains(".include \"kit/sky130_fd_io.spice\"\n"));
        assert!(text.contains(".subckt kit_hvsbt_buffer IN OUT VGND VPWR\n"));
        assert!(text.contains("xfirst IN middle VGND VPWR sky130_fd_io__hvsbt_inv_x1\n"));
        assert!(text.contains("xsecond middle OUT VGND VPWR sky130_fd_io__hvsbt_inv_x2\n"));
        assert!(kit_buffer_text(Path::new("kit\"/sky130_fd_io.spice")).is_err());
    }

    #[test]
    fn missing_kit_netlist_is_refused() {
        let work = std::env::temp_dir().join("asterpad-compare-nokit");
        let error = kit_buffer(Path::new("nokit"), &work).unwrap_err();
        assert!(error.0.contains("sky130_fd_io.spice"), "{error}");
    }
}
