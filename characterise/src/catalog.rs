// ------------------------------------------------------------------------------
// catalog.rs   catalogue cells as the characteriser sees them
// ------------------------------------------------------------------------------

use std::sync::OnceLock;

use cells::catalog::{Entry, Port, Role, CATALOGUE};

pub use cells::catalog::Flop;

use crate::error::{fail, Error, Result};

// ------------------------------------------------------------------------------
// Pins
// ------------------------------------------------------------------------------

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

// ------------------------------------------------------------------------------
// Specs
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CellSpec {
    pub name: &'static str,
    pub inputs: &'static [&'static str],
    pub outputs: &'static [Output],
    pub power: &'static [PowerPin],
    // Upper estimate of output resistance
    pub drive_ohms: f64,
    pub flop: Option<Flop>,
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

    pub fn is_sequential(&self) -> bool {
        self.flop.is_some()
    }

    pub fn is_signal(&self, name: &str) -> bool {
        self.inputs.iter().any(|pin| pin.eq_ignore_ascii_case(name))
            || self.outputs.iter().any(|pin| pin.name.eq_ignore_ascii_case(name))
    }
}

pub const LIBRARY: &str = "asterpad";

// Row supplies for hand-built specs
pub const ROW_POWER: &[PowerPin] = &[
    PowerPin { name: "VGND", pg_type: PgType::PrimaryGround, rail: Rail::Ground },
    PowerPin { name: "VNB",  pg_type: PgType::Pwell,         rail: Rail::Ground },
    PowerPin { name: "VPB",  pg_type: PgType::Nwell,         rail: Rail::Vdd    },
    PowerPin { name: "VPWR", pg_type: PgType::PrimaryPower,  rail: Rail::Vdd    },
];

// ------------------------------------------------------------------------------
// From the catalogue
// ------------------------------------------------------------------------------

// Only VPWR has a rail here. Another supply, such as LVPWR, is refused
// rather than set to vdd.
fn power_pin(cell: &str, port: &Port) -> Result<Option<PowerPin>> {
    let (pg_type, rail) = match port.role {
        Role::Input | Role::Clock | Role::Output(_) => return Ok(None),
        Role::Power if port.name == "VPWR" => (PgType::PrimaryPower, Rail::Vdd),
        Role::Power => return fail(format!("{cell}: supply {} has no rail in the characteriser", port.name)),
        Role::Ground => (PgType::PrimaryGround, Rail::Ground),
        Role::Nwell => (PgType::Nwell, Rail::Vdd),
        Role::Pwell => (PgType::Pwell, Rail::Ground),
    };
    Ok(Some(PowerPin { name: port.name, pg_type, rail }))
}

// Each spec is made once and lives as long as the process, so its slices are
// leaked to be 'static like those of a spec written in the source.
pub fn spec(entry: &Entry) -> Result<CellSpec> {
    let inputs: Vec<&'static str> = entry.inputs().map(|port| port.name).collect();
    let outputs: Vec<Output> = entry
        .ports
        .iter()
        .filter_map(|port| match port.role {
            Role::Output(function) => Some(Output { name: port.name, function }),
            _ => None,
        })
        .collect();
    let power = entry.ports.iter().filter_map(|port| power_pin(entry.name, port).transpose()).collect::<Result<Vec<_>>>()?;
    Ok(CellSpec {
        name: entry.name,
        inputs: inputs.leak(),
        outputs: outputs.leak(),
        power: power.leak(),
        drive_ohms: entry.drive_ohms,
        flop: entry.flop,
    })
}

static SPECS: OnceLock<Result<Vec<CellSpec>>> = OnceLock::new();

// Every cell in catalogue order
pub fn all() -> Result<&'static [CellSpec]> {
    match SPECS.get_or_init(|| CATALOGUE.iter().map(spec).collect()) {
        Ok(specs) => Ok(specs),
        Err(error) => Err(error.clone()),
    }
}

pub fn find(name: &str) -> Result<&'static CellSpec> {
    cells::catalog::find(name).map_err(|error| Error::new(error.to_string()))?;
    match all()?.iter().find(|spec| spec.name == name) {
        Some(spec) => Ok(spec),
        None => fail(format!("{name} is in the catalogue but not among the characteriser's cells")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_catalogue_cell_is_read() {
        let specs = all().unwrap();
        assert_eq!(specs.iter().map(|spec| spec.name).collect::<Vec<_>>(), cells::catalog::names());
    }

    #[test]
    fn every_cell_has_both_primary_supplies() {
        for spec in all().unwrap() {
            assert!(spec.primary(PgType::PrimaryPower).is_some(), "{}", spec.name);
            assert!(spec.primary(PgType::PrimaryGround).is_some(), "{}", spec.name);
        }
    }

    #[test]
    fn inverter_pins_follow_its_entry() {
        let spec = find("asterpad__inv_1").unwrap();
        assert_eq!(spec.inputs, ["A"]);
        assert_eq!(spec.outputs, [Output { name: "Y", function: "!A" }]);
        assert_eq!(spec.power, ROW_POWER);
        assert_eq!(spec.drive_ohms, cells::catalog::find("asterpad__inv_1").unwrap().drive_ohms);
        let tie = find("asterpad__tie_1").unwrap();
        assert!(tie.inputs.is_empty() && tie.outputs.len() == 2);
        assert!(find("asterpad__fill_1").unwrap().is_physical());
    }

    #[test]
    fn unknown_cell_is_refused_by_name() {
        let error = find("asterpad__inv_9").unwrap_err();
        assert!(error.0.contains("asterpad__inv_9"), "{error}");
    }

    #[test]
    fn supply_without_a_rail_is_refused() {
        let low = Port { name: "LVPWR", role: Role::Power };
        assert!(power_pin("asterpad__lsup_1", &low).is_err());
        let well = Port { name: "VPB", role: Role::Nwell };
        assert_eq!(power_pin("asterpad__inv_1", &well).unwrap(), Some(ROW_POWER[2]));
        assert_eq!(power_pin("asterpad__inv_1", &Port { name: "A", role: Role::Input }).unwrap(), None);
    }
}
