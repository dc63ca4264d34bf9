// ------------------------------------------------------------------------------
// grid.rs   slew and load index, thresholds and the input ramp
// ------------------------------------------------------------------------------

use crate::error::{fail, Result};

// The input edge is a straight rail-to-rail ramp whose time between the slew
// thresholds equals the slew.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub slew_lower: f64,
    pub slew_upper: f64,
    pub input: f64,
    pub output: f64,
}

pub const THRESHOLDS: Thresholds = Thresholds { slew_lower: 0.20, slew_upper: 0.80, input: 0.50, output: 0.50 };

impl Thresholds {
    // Rail-to-rail ramp time
    pub fn ramp(&self, slew: f64) -> f64 {
        slew / (self.slew_upper - self.slew_lower)
    }
}

// The inverter's 20 to 80 % output slew at ss (100 C, 3.00 V) is about 12 ns/pF,
// so 0.25 pF gives some 3.5 ns with the slowest input and the slew index reaches
// 6 ns to hold it.
//
// The points keep the bilinear value at every grid cell's centre within 3 % or
// 2 ps of ngspice. With the schematic inv_1 and buf_2 at tt and ss the worst
// centre reached 0.94 of that bound (the inverter's fall delay at tt), and the
// best 10 by 9 and 9 by 10 grids that were run went just past it. 0.2 ns and
// 12 fF must stay points, because the Verilog specify blocks and the kit
// comparison read the tables there.
pub const SLEWS_NS: [f64; 10] = [0.03, 0.0647, 0.125, 0.2, 0.438, 0.887, 1.65, 2.78, 4.29, 6.0];
pub const LOADS_PF: [f64; 10] = [0.001, 0.00179, 0.00273, 0.00393, 0.00642, 0.012, 0.0233, 0.0479, 0.106, 0.25];

#[derive(Debug, Clone, PartialEq)]
pub struct TableIndex {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

impl TableIndex {
    pub fn library() -> TableIndex {
        TableIndex {
            slews: SLEWS_NS.iter().map(|ns| ns * 1e-9).collect(),
            loads: LOADS_PF.iter().map(|pf| pf * 1e-12).collect(),
        }
    }

    pub fn check(&self) -> Result<()> {
        for (name, index) in [("slew", &self.slews), ("load", &self.loads)] {
            if index.is_empty() {
                return fail(format!("the {name} index is empty"));
            }
            if index.iter().any(|value| !value.is_finite() || *value <= 0.0) {
                return fail(format!("the {name} index holds a value that is not above zero"));
            }
            if index.windows(2).any(|pair| pair[1] <= pair[0]) {
                return fail(format!("the {name} index does not rise"));
            }
        }
        Ok(())
    }

    pub fn slew_index(&self, slew: f64) -> Result<usize> {
        position(&self.slews, slew).ok_or_else(|| {
            crate::Error::new(format!("slew {:.4} ns is not a point of the slew index ({})", slew * 1e9, listed(&self.slews, 1e9)))
        })
    }

    pub fn load_index(&self, load: f64) -> Result<usize> {
        position(&self.loads, load).ok_or_else(|| {
            crate::Error::new(format!("load {:.4} pF is not a point of the load index ({})", load * 1e12, listed(&self.loads, 1e12)))
        })
    }

    pub fn largest_slew(&self) -> f64 {
        *self.slews.last().expect("checked index")
    }

    pub fn largest_load(&self) -> f64 {
        *self.loads.last().expect("checked index")
    }
}

// Rounded for messages
pub fn tidy(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

fn position(index: &[f64], value: f64) -> Option<usize> {
    index.iter().position(|point| (point - value).abs() <= 1e-6 * point.abs())
}

fn listed(index: &[f64], scale: f64) -> String {
    index.iter().map(|value| format!("{}", tidy(value * scale))).collect::<Vec<_>>().join(", ")
}

#[cfg(test)]
mod tests {
    use super::*;

    // Every point costs a transient in every deck, so the grid is held to 100.
    #[test]
    fn library_index_is_sound() {
        let table_index = TableIndex::library();
        table_index.check().unwrap();
        assert!((9..=11).contains(&table_index.slews.len()));
        assert!((9..=11).contains(&table_index.loads.len()));
        assert!(table_index.slews.len() * table_index.loads.len() <= 100);
    }

    #[test]
    fn specify_point_is_in_the_index() {
        let table_index = TableIndex::library();
        assert!(table_index.slew_index(crate::verilog::SPECIFY_SLEW).is_ok());
        assert!(table_index.load_index(crate::verilog::SPECIFY_LOAD).is_ok());
    }

    #[test]
    fn ramp_spans_the_whole_swing() {
        assert!((THRESHOLDS.ramp(0.6e-9) - 1.0e-9).abs() < 1e-18);
    }

    #[test]
    fn index_points_are_found_and_others_refused() {
        let table_index = TableIndex::library();
        assert_eq!(table_index.slew_index(0.2e-9).unwrap(), 3);
        assert!(table_index.slew_index(0.2001e-9).is_err());
        assert!(table_index.slew_index(6.01e-9).is_err());
        assert_eq!(table_index.load_index(0.25e-12).unwrap(), 9);
        assert!(table_index.load_index(0.26e-12).is_err());
    }

    #[test]
    fn bad_index_is_refused() {
        let mut table_index = TableIndex::library();
        table_index.slews.swap(0, 1);
        assert!(table_index.check().is_err());
        let mut table_index = TableIndex::library();
        table_index.loads[0] = 0.0;
        assert!(table_index.check().is_err());
        let mut table_index = TableIndex::library();
        table_index.loads.clear();
        assert!(table_index.check().is_err());
    }
}
