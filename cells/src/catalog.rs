// ------------------------------------------------------------------------------
// catalog.rs   the library's one list of cells
// ------------------------------------------------------------------------------

use geometry::{Cell, Direction, PinUse};

use crate::error::CellError;
use crate::template::{PairSize, TAP_SITES};
use crate::dff::FlopSize;
use crate::{buf, dff, fill, inv, tap, tie};

// ------------------------------------------------------------------------------
// Ports
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Input,
    // The clock of a sequential cell
    Clock,
    // The Liberty function of the output
    Output(&'static str),
    Power,
    Ground,
    Nwell,
    Pwell,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Port {
    pub name: &'static str,
    pub role: Role,
}

impl Port {
    pub fn direction(&self) -> Direction {
        match self.role {
            Role::Input | Role::Clock => Direction::Input,
            Role::Output(_) => Direction::Output,
            _ => Direction::Inout,
        }
    }

    pub fn usage(&self) -> PinUse {
        match self.role {
            Role::Input | Role::Clock | Role::Output(_) => PinUse::Signal,
            Role::Power | Role::Nwell => PinUse::Power,
            Role::Ground | Role::Pwell => PinUse::Ground,
        }
    }

    pub fn is_signal(&self) -> bool {
        self.usage() == PinUse::Signal
    }
}

pub const VGND: Port = Port { name: "VGND", role: Role::Ground };
pub const VNB: Port  = Port { name: "VNB",  role: Role::Pwell };
pub const VPB: Port  = Port { name: "VPB",  role: Role::Nwell };
pub const VPWR: Port = Port { name: "VPWR", role: Role::Power };

pub const fn input(name: &'static str) -> Port {
    Port { name, role: Role::Input }
}

pub const fn clock(name: &'static str) -> Port {
    Port { name, role: Role::Clock }
}

pub const fn output(name: &'static str, function: &'static str) -> Port {
    Port { name, role: Role::Output(function) }
}

// ------------------------------------------------------------------------------
// Entries
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Class {
    Core,
    WellTap,
    Spacer,
}

impl Class {
    pub fn lef(self) -> &'static str {
        match self {
            Class::Core => "CORE",
            Class::WellTap => "CORE WELLTAP",
            Class::Spacer => "CORE SPACER",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Generator {
    Inverter(PairSize),
    // Input stage and output finger
    Buffer { input: PairSize, output: PairSize },
    Tie(PairSize),
    Flop(FlopSize),
    Tap { sites: i64 },
    Fill { sites: i64 },
}

// Storage of a sequential cell, in Liberty's ff group terms. The outputs'
// functions name state or inverse.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Flop {
    pub state: &'static str,
    pub inverse: &'static str,
    pub clocked_on: &'static str,
    pub next_state: &'static str,
}

// drive_ohms is an upper estimate of the output's resistance. It sets how long
// each transient of the characteriser waits for the output to settle, and the
// deck checks that it did.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Entry {
    pub name: &'static str,
    pub function: &'static str,
    // In .subckt order
    pub ports: &'static [Port],
    pub rows: u32,
    pub supplies: &'static [&'static str],
    pub class: Class,
    pub generator: Generator,
    pub drive_ohms: f64,
    pub flop: Option<Flop>,
}

impl Entry {
    // Data and clock inputs
    pub fn inputs(&self) -> impl Iterator<Item = &'static Port> {
        self.ports.iter().filter(|port| matches!(port.role, Role::Input | Role::Clock))
    }

    pub fn clocks(&self) -> impl Iterator<Item = &'static Port> {
        self.ports.iter().filter(|port| port.role == Role::Clock)
    }

    pub fn outputs(&self) -> impl Iterator<Item = &'static Port> {
        self.ports.iter().filter(|port| matches!(port.role, Role::Output(_)))
    }

    pub fn port(&self, name: &str) -> Option<&'static Port> {
        self.ports.iter().find(|port| port.name == name)
    }

    pub fn build(&self) -> Result<Cell, CellError> {
        match self.generator {
            Generator::Inverter(size) => inv::inverter(self, &size),
            Generator::Buffer { input, output } => buf::buffer(self, &input, &output),
            Generator::Tie(size) => tie::tie(self, &size),
            Generator::Flop(size) => dff::flop(self, &size),
            Generator::Tap { sites } => tap::tap(self, sites),
            Generator::Fill { sites } => fill::fill(self, sites),
        }
    }
}

const ROW_SUPPLIES: [Port; 4] = [VGND, VNB, VPB, VPWR];

// The unit inverter is balanced at tt with a 0.2 ns input and 12 fF.
const UNIT: PairSize = PairSize { nmos_width: 600, pmos_width: 1500, length: 500 };

const fn fill_entry(name: &'static str, sites: i64) -> Entry {
    Entry {
        name,
        function: "none",
        ports: &ROW_SUPPLIES,
        rows: 1,
        supplies: &[],
        class: Class::Spacer,
        generator: Generator::Fill { sites },
        drive_ohms: 0.0,
        flop: None,
    }
}

pub const CATALOGUE: &[Entry] = &[
    Entry {
        name: "asterpad__inv_1",
        function: "Y = !A",
        ports: &[input("A"), VGND, VNB, VPB, VPWR, output("Y", "!A")],
        rows: 1,
        supplies: &["VPWR"],
        class: Class::Core,
        generator: Generator::Inverter(UNIT),
        drive_ohms: 10e3,
        flop: None,
    },
    Entry {
        name: "asterpad__buf_2",
        function: "X = A",
        ports: &[input("A"), VGND, VNB, VPB, VPWR, output("X", "A")],
        rows: 1,
        supplies: &["VPWR"],
        class: Class::Core,
        generator: Generator::Buffer { input: UNIT, output: UNIT },
        drive_ohms: 5e3,
        flop: None,
    },
    Entry {
        name: "asterpad__tie_1",
        function: "HI = 1, LO = 0",
        ports: &[output("HI", "1"), output("LO", "0"), VGND, VNB, VPB, VPWR],
        rows: 1,
        supplies: &["VPWR"],
        class: Class::Core,
        generator: Generator::Tie(PairSize { nmos_width: 420, pmos_width: 750, length: 500 }),
        drive_ohms: 10e3,
        flop: None,
    },
    Entry {
        name: "asterpad__dff_1",
        function: "Q = D on the rising CLK edge",
        ports: &[clock("CLK"), input("D"), output("Q", "IQ"), VGND, VNB, VPB, VPWR],
        rows: 1,
        supplies: &["VPWR"],
        class: Class::Core,
        generator: Generator::Flop(FlopSize {
            clock: UNIT,
            data: UNIT,
            pass: PairSize { nmos_width: 450, pmos_width: 1500, length: 500 },
            forward: UNIT,
            feedback: PairSize { nmos_width: 420, pmos_width: 750, length: 500 },
            output: UNIT,
        }),
        drive_ohms: 10e3,
        flop: Some(Flop { state: "IQ", inverse: "IQN", clocked_on: "CLK", next_state: "D" }),
    },
    Entry {
        name: "asterpad__tap_1",
        function: "well taps",
        ports: &ROW_SUPPLIES,
        rows: 1,
        supplies: &["VPWR"],
        class: Class::WellTap,
        generator: Generator::Tap { sites: TAP_SITES },
        drive_ohms: 0.0,
        flop: None,
    },
    fill_entry("asterpad__fill_1", 1),
    fill_entry("asterpad__fill_2", 2),
    fill_entry("asterpad__fill_4", 4),
    fill_entry("asterpad__fill_8", 8),
];

pub fn names() -> Vec<&'static str> {
    CATALOGUE.iter().map(|entry| entry.name).collect()
}

pub fn find(name: &str) -> Result<&'static Entry, CellError> {
    CATALOGUE.iter().find(|entry| entry.name == name).ok_or_else(|| {
        CellError::Unknown(format!("{name} is no cell of the catalogue, which holds {}", names().join(", ")))
    })
}

// Drawn cells in catalogue order
pub fn library() -> Result<Vec<Cell>, CellError> {
    CATALOGUE.iter().map(Entry::build).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_are_unique_and_prefixed() {
        let mut names = names();
        assert!(names.iter().all(|name| name.starts_with("asterpad__")));
        names.sort_unstable();
        names.dedup();
        assert_eq!(names.len(), CATALOGUE.len());
    }

    #[test]
    fn every_entry_carries_the_row_supplies_in_order() {
        for entry in CATALOGUE {
            for port in ROW_SUPPLIES {
                assert_eq!(entry.port(port.name), Some(&port), "{}", entry.name);
            }
            let mut sorted: Vec<&str> = entry.ports.iter().map(|port| port.name).collect();
            sorted.sort_unstable();
            assert_eq!(entry.ports.iter().map(|port| port.name).collect::<Vec<_>>(), sorted, "{}", entry.name);
        }
    }

    #[test]
    fn supplies_are_power_ports() {
        for entry in CATALOGUE {
            for supply in entry.supplies {
                assert_eq!(entry.port(supply).map(|port| port.role), Some(Role::Power), "{}: {supply}", entry.name);
            }
        }
    }

    #[test]
    fn signal_cells_have_a_drive_estimate() {
        for entry in CATALOGUE {
            assert_eq!(entry.outputs().next().is_some(), entry.drive_ohms > 0.0, "{}", entry.name);
        }
    }

    #[test]
    fn unknown_name_is_refused() {
        assert!(find("asterpad__inv_1").is_ok());
        let error = find("asterpad__inv_9").expect_err("an error").to_string();
        assert!(error.contains("asterpad__inv_9") && error.contains("asterpad__fill_8"), "{error}");
    }
}
