// ------------------------------------------------------------------------------
// lib.rs   asterpad row cells and their generators
// ------------------------------------------------------------------------------

pub mod buf;
pub mod catalog;
pub mod dff;
pub mod error;
pub mod fill;
pub mod inv;
pub mod output;
pub mod platform;
pub mod rules;
pub mod tap;
pub mod template;
pub mod tie;
pub mod views;

pub use catalog::library;
pub use error::CellError;
