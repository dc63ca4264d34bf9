// ------------------------------------------------------------------------------
// views.rs   GDS, .mag and LEF of the row cells
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use geometry::{gds, lef, mag, Cell};

use crate::error::CellError;
use crate::template;

pub const SITE_LEF: &str   = "asterpad_site.lef";
pub const GDS_FOLDER: &str = "gds";
pub const MAG_FOLDER: &str = "mag";
pub const LEF_FOLDER: &str = "lef";

fn folder(out: &Path, name: &str) -> Result<PathBuf, CellError> {
    let path = out.join(name);
    std::fs::create_dir_all(&path).map_err(|error| CellError::Output(format!("{}: {error}", path.display())))?;
    Ok(path)
}

// Every GDS is written before any other view. A failed view stops no other, and
// the failures are returned together.
pub fn write(out: &Path, cells: &[Cell]) -> Result<Vec<PathBuf>, CellError> {
    let (gds_folder, mag_folder, lef_folder) = (folder(out, GDS_FOLDER)?, folder(out, MAG_FOLDER)?, folder(out, LEF_FOLDER)?);
    let mut written = Vec::new();
    let mut failed = Vec::new();
    let mut attempt = |path: PathBuf, result: Result<(), geometry::GeometryError>| match result {
        Ok(()) => written.push(path),
        Err(error) => failed.push(error.to_string()),
    };
    for cell in cells {
        let path = gds_folder.join(format!("{}.gds", cell.name));
        let result = gds::write(&path, &cell.name, &[cell]);
        attempt(path, result);
    }
    for cell in cells {
        let path = mag_folder.join(format!("{}.mag", cell.name));
        let result = mag::write(&path, cell);
        attempt(path, result);
    }
    for cell in cells {
        let path = lef_folder.join(format!("{}.lef", cell.name));
        let result = lef::write_macros(&path, &[cell]);
        attempt(path, result);
    }
    let path = lef_folder.join(SITE_LEF);
    let result = lef::write_sites(&path, &template::sites());
    attempt(path, result);
    if failed.is_empty() {
        Ok(written)
    } else {
        Err(CellError::Output(failed.join("\n")))
    }
}
