// ------------------------------------------------------------------------------
// catalog.rs   cells of the library, their pins and functions
// ------------------------------------------------------------------------------

use crate::error::{fail, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PgType {
    PrimaryPower,
    PrimaryGround,
    Nwell,
    Pwell,
}

impl PgType {
    pub fn liberty(self) -> &'static str {
        match self {
            PgType::PrimaryPower => "primary_power",
            PgType::PrimaryGround => "primary_ground",
            PgType::Nwell => "nwell",
            PgType::Pwell => "pwell",
        }
    }

    pub fn is_body(self) -> bool {
        matches!(self, PgType::Nwell | PgType::Pwell)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Rail {
    Vdd,
    Ground,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct PowerPin {
    pub name: &'static str,
    pub pg_type: PgType,
    pub rail: Rail,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Output {
    pub name: &'static str,
    pub function: &'static str,
}

// drive_ohms is an upper estimate of the output's resistance. It sets how
// long each transient waits for the output to settle; the deck checks that
// it did.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CellSpec {
    pub name: &'static str,
    pub inputs: &'static [&'static str],
    pub outputs: &'static [Output],
    pub power: &'static [PowerPin],
    pub drive_ohms: f64,
}

impl CellSpec {
    pub fn primary(&self, pg_type: PgType) -> Option<&'static PowerPin> {
        self.power.iter().find(|pin| pin.pg_type == pg_type)
    }

    pub fn is_physical(&self) -> bool {
        self.inputs.is_empty() && self.outputs.is_empty()
    }

    pub fn power_pin(&self, name: &str) -> Option<&'static PowerPin> {
        self.power.iter().find(|pin| pin.name.eq_ignore_ascii_case(name))
    }

    pub fn is_signal(&self, name: &str) -> bool {
        self.inputs.iter().any(|pin| pin.eq_ignore_ascii_case(name))
            || self.outputs.iter().any(|pin| pin.name.eq_ignore_ascii_case(name))
    }
}

// ------------------------------------------------------------------------------
// Row supplies
// ------------------------------------------------------------------------------

pub const ROW_POWER: &[PowerPin] = &[
    PowerPin { name: "VGND", pg_type: PgType::PrimaryGround, rail: Rail::Ground },
    PowerPin { name: "VNB",  pg_type: PgType::Pwell,         rail: Rail::Ground },
    PowerPin { name: "VPB",  pg_type: PgType::Nwell,         rail: Rail::Vdd    },
    PowerPin { name: "VPWR", pg_type: PgType::PrimaryPower,  rail: Rail::Vdd    },
];

// ------------------------------------------------------------------------------
// Cells
// ------------------------------------------------------------------------------

pub const LIBRARY: &str = "asterpad";

pub const CELLS: &[CellSpec] = &[
    CellSpec {
        name:       "asterpad__inv_1",
        inputs:     &["A"],
        outputs:    &[Output { name: "Y", function: "!A" }],
        power:      ROW_POWER,
        drive_ohms: 10e3,
    },
    CellSpec {
        name:       "asterpad__tie_1",
        inputs:     &[],
        outputs:    &[Output { name: "HI", function: "1" }, Output { name: "LO", function: "0" }],
        power:      ROW_POWER,
        drive_ohms: 10e3,
    },
    CellSpec { name: "asterpad__tap_1",  inputs: &[], outputs: &[], power: ROW_POWER, drive_ohms: 0.0 },
    CellSpec { name: "asterpad__fill_1", inputs: &[], outputs: &[], power: ROW_POWER, drive_ohms: 0.0 },
    CellSpec { name: "asterpad__fill_2", inputs: &[], outputs: &[], power: ROW_POWER, drive_ohms: 0.0 },
    CellSpec { name: "asterpad__fill_4", inputs: &[], outputs: &[], power: ROW_POWER, drive_ohms: 0.0 },
    CellSpec { name: "asterpad__fill_8", inputs: &[], outputs: &[], power: ROW_POWER, drive_ohms: 0.0 },
];

pub fn find(name: &str) -> Result<&'static CellSpec> {
    match CELLS.iter().find(|cell| cell.name == name) {
        Some(cell) => Ok(cell),
        None => fail(format!("{name} is not a cell of the characteriser's table")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_cell_has_both_primary_supplies() {
        for cell in CELLS {
            assert!(cell.primary(PgType::PrimaryPower).is_some(), "{}", cell.name);
            assert!(cell.primary(PgType::PrimaryGround).is_some(), "{}", cell.name);
        }
    }

    #[test]
    fn unknown_cell_is_refused() {
        assert!(find("asterpad__inv_1").is_ok());
        assert!(find("asterpad__inv_9").is_err());
    }

    #[test]
    fn signal_cells_have_a_drive_estimate() {
        for cell in CELLS.iter().filter(|cell| !cell.outputs.is_empty()) {
            assert!(cell.drive_ohms > 0.0, "{}", cell.name);
        }
    }
}
