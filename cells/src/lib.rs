// ------------------------------------------------------------------------------
// lib.rs   asterpad row cells and their generators
// ------------------------------------------------------------------------------

pub mod error;
pub mod fill;
pub mod inv;
pub mod rules;
pub mod tap;
pub mod template;
pub mod tie;
pub mod views;

use geometry::Cell;

pub use error::CellError;

// Every row cell of the library, in the order they are written
pub fn library() -> Result<Vec<Cell>, CellError> {
    let mut cells = vec![
        inv::inverter("asterpad__inv_1", &inv::INV_1)?,
        tie::tie("asterpad__tie_1", &tie::TIE_1)?,
        tap::tap("asterpad__tap_1", 1)?,
    ];
    for sites in [1, 2, 4, 8] {
        cells.push(fill::fill(&format!("asterpad__fill_{sites}"), sites)?);
    }
    Ok(cells)
}
