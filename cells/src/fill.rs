// ------------------------------------------------------------------------------
// fill.rs   filler, rails and wells only
// ------------------------------------------------------------------------------

use geometry::Cell;

use crate::error::CellError;
use crate::template::*;

pub fn fill(name: &str, sites: i64) -> Result<Cell, CellError> {
    RowCell::new(name, sites * SITE_WIDTH)?.finish("CORE SPACER", &[VGND, VNB, VPB, VPWR])
}
