// ------------------------------------------------------------------------------
// tap.rs   well tap, ntap to VPWR and ptap to VGND
// ------------------------------------------------------------------------------

use geometry::layer;
use geometry::{Cell, Rect};

use crate::catalog::Entry;
use crate::error::CellError;
use crate::rules::*;
use crate::template::*;

// One site. Both ties run the cell's whole width under the rails, one licon a
// site, so that taps side by side merge. Each tie keeps more than diff/tap.15b
// from the NMOS and PMOS bands of every cell beside it or across the rail.
pub fn tap(entry: &Entry, sites: i64) -> Result<Cell, CellError> {
    let mut row = RowCell::new(entry.name, sites * SITE_WIDTH)?;
    let width = row.width();
    row.add(layer::TAP, Rect::new(0, PTAP_BOTTOM, width, PTAP_TOP))?;
    row.add(layer::TAP, Rect::new(0, NTAP_BOTTOM, width, NTAP_TOP))?;
    for x in vertical_tracks(width) {
        row.add(layer::LICON1, Rect::centred(x, 0, LICON_SIZE, LICON_SIZE))?;
        row.add(layer::LICON1, Rect::centred(x, ROW_HEIGHT, LICON_SIZE, LICON_SIZE))?;
    }
    row.finish(entry)
}
