// ------------------------------------------------------------------------------
// fill.rs   filler, rails and wells only
// ------------------------------------------------------------------------------

use geometry::Cell;

use crate::catalog::Entry;
use crate::error::CellError;
use crate::template::*;

pub fn fill(entry: &Entry, sites: i64) -> Result<Cell, CellError> {
    RowCell::new(entry.name, sites * SITE_WIDTH)?.finish(entry)
}
