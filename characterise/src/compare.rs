// ------------------------------------------------------------------------------
// compare.rs   own inverter beside the kit's thick-oxide inverter
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use crate::catalog::{CellSpec, Output, PgType, PowerPin, Rail};
use crate::corner::Corner;
use crate::error::{fail, Result};
use crate::grid::{tidy, Grid};
use crate::measure::CellFigures;
use crate::run::{self, Job};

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
};

// Outline of the kit cell in its GDS, 2.255 by 5.58 um
pub const KIT_AREA: f64 = 2.255 * 5.58;

pub fn kit_netlist(pdk_root: &Path) -> PathBuf {
    pdk_root.join("sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice")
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

pub fn row(cell: &str, area: f64, figures: &CellFigures) -> Result<Row> {
    let [arc] = figures.arcs.as_slice() else {
        return fail(format!("{cell} has {} arcs; the comparison takes one", figures.arcs.len()));
    };
    let (fall, rise) = (&arc.edges[0], &arc.edges[1]);
    let capacitance = match figures.capacitance.get(&arc.input) {
        Some(capacitance) => capacitance.greatest(),
        None => return fail(format!("{cell} has no capacitance of {}", arc.input)),
    };
    Ok(Row {
        cell: cell.to_string(),
        area,
        delay_rise: rise.delay[0][0],
        delay_fall: fall.delay[0][0],
        slew_rise: rise.slew[0][0],
        slew_fall: fall.slew[0][0],
        capacitance,
    })
}

pub struct Setting<'a> {
    pub corner: &'a Corner,
    pub slew: f64,
    pub load: f64,
    pub models: &'a Path,
    pub work: &'a Path,
}

// Both decks at one grid point, side by side
pub fn rows(own: (&'static CellSpec, &Path, f64), kit_pdk_root: &Path, setting: &Setting) -> Result<Vec<Row>> {
    let library = Grid::library();
    library.slew_index(setting.slew)?;
    library.load_index(setting.load)?;
    let grid = Grid { slews: vec![setting.slew], loads: vec![setting.load] };
    let jobs = [
        Job { spec: own.0, corner: setting.corner.clone(), netlist: own.1.to_path_buf() },
        Job { spec: &KIT_INVERTER, corner: setting.corner.clone(), netlist: kit_netlist(kit_pdk_root) },
    ];
    let outcomes = run::run_all(&jobs, &grid, setting.models, setting.work, 2).map_err(|errors| errors[0].clone())?;
    Ok(vec![row(own.0.name, own.2, &outcomes[0].figures)?, row(KIT_INVERTER.name, KIT_AREA, &outcomes[1].figures)?])
}

pub fn table(rows: &[Row], corner: &str, slew: f64, load: f64) -> String {
    let mut text = format!("Corner {corner}, input slew {} ns, load {} pF\n\n", tidy(slew * 1e9), tidy(load * 1e12));
    text.push_str(&format!(
        "{:<28} {:>9} {:>10} {:>10} {:>10} {:>10} {:>8}\n",
        "cell", "area um2", "rise ps", "fall ps", "tr ps", "tf ps", "cin fF"
    ));
    for row in rows {
        text.push_str(&format!(
            "{:<28} {:>9.3} {:>10.1} {:>10.1} {:>10.1} {:>10.1} {:>8.3}\n",
            row.cell,
            row.area,
            row.delay_rise * 1e12,
            row.delay_fall * 1e12,
            row.slew_rise * 1e12,
            row.slew_fall * 1e12,
            row.capacitance * 1e15
        ));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::{ArcTables, EdgeTables, PinCapacitance};
    use std::collections::BTreeMap;

    fn figures(arcs: usize) -> CellFigures {
        let edge = |delay: f64, slew: f64| EdgeTables { delay: vec![vec![delay]], slew: vec![vec![slew]], energy: vec![vec![1e-15]] };
        let arc = ArcTables { input: "A".into(), output: "Y".into(), sense: crate::logic::Sense::Negative, edges: [edge(90e-12, 80e-12), edge(100e-12, 120e-12)] };
        let mut capacitance = BTreeMap::new();
        capacitance.insert("A".to_string(), PinCapacitance { rise: 4.4e-15, fall: 4.2e-15 });
        CellFigures { cell: "x".into(), corner: "tt".into(), arcs: vec![arc; arcs], capacitance, leakage: vec![] }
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
    fn table_lists_both_cells() {
        let rows = vec![row("a", 5.0, &figures(1)).unwrap(), row("b", 12.6, &figures(1)).unwrap()];
        let text = table(&rows, "tt", 0.2e-9, 0.012e-12);
        assert!(text.contains("100.0") && text.lines().count() == 5);
    }
}
