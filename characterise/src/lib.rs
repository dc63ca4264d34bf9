// ------------------------------------------------------------------------------
// lib.rs   asterpad characteriser: decks, measurements and views
// ------------------------------------------------------------------------------

pub mod catalog;
pub mod clocked;
pub mod compare;
pub mod constraint;
pub mod corner;
pub mod deck;
pub mod error;
pub mod flop;
pub mod grid;
pub mod interpolation;
pub mod leakage;
pub mod lef;
pub mod liberty;
pub mod logic;
pub mod measure;
pub mod netlist;
pub mod ngspice;
pub mod routed;
pub mod run;
pub mod sdc;
pub mod search;
pub mod spef;
pub mod sta;
pub mod verilog;

pub use error::{Error, Result};
