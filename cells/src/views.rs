// ------------------------------------------------------------------------------
// views.rs   GDS, .mag and LEF of the row cells
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use geometry::{gds, lef, mag, Cell, GeometryError};

use crate::error::CellError;
use crate::output::{check_targets, FileSet};
use crate::template;

pub const SITE_LEF: &str   = "asterpad_site.lef";
pub const GDS_FOLDER: &str = "gds";
pub const MAG_FOLDER: &str = "mag";
pub const LEF_FOLDER: &str = "lef";

enum View<'a> {
    Gds(&'a Cell),
    Mag(&'a Cell),
    Lef(&'a Cell),
    Sites,
}

impl View<'_> {
    fn write(&self, path: &Path) -> Result<(), GeometryError> {
        match self {
            View::Gds(cell) => gds::write(path, &cell.name, &[cell]),
            View::Mag(cell) => mag::write(path, cell),
            View::Lef(cell) => lef::write_macros(path, &[cell]),
            View::Sites => lef::write_sites(path, &template::sites()),
        }
    }
}

// Every GDS first, then the .mag files, the cell LEFs and the site LEF
fn views<'a>(out: &Path, cells: &'a [Cell]) -> Vec<(PathBuf, View<'a>)> {
    let place = |folder: &str, cell: &Cell, extension: &str| out.join(folder).join(format!("{}.{extension}", cell.name));
    let mut found: Vec<(PathBuf, View)> = cells.iter().map(|cell| (place(GDS_FOLDER, cell, "gds"), View::Gds(cell))).collect();
    found.extend(cells.iter().map(|cell| (place(MAG_FOLDER, cell, "mag"), View::Mag(cell))));
    found.extend(cells.iter().map(|cell| (place(LEF_FOLDER, cell, "lef"), View::Lef(cell))));
    found.push((out.join(LEF_FOLDER).join(SITE_LEF), View::Sites));
    found
}

pub fn paths(out: &Path, cells: &[Cell]) -> Vec<PathBuf> {
    views(out, cells).into_iter().map(|(path, _)| path).collect()
}

// The views are written as one set. Every view is tried, so that the failures
// are reported together, and none is kept unless all were written.
pub fn write(out: &Path, cells: &[Cell]) -> Result<Vec<PathBuf>, CellError> {
    let views = views(out, cells);
    check_targets(&views.iter().map(|(path, _)| path.clone()).collect::<Vec<_>>())?;
    let mut files = FileSet::new();
    let mut failed = Vec::new();
    for (path, view) in &views {
        let result = match files.stage(path) {
            // Messages name the view, not its temporary file.
            Ok(temporary) => view
                .write(&temporary)
                .map_err(|error| error.to_string().replace(&temporary.display().to_string(), &path.display().to_string())),
            Err(CellError::Output(message)) => Err(message),
            Err(error) => Err(error.to_string()),
        };
        if let Err(message) = result {
            failed.push(message);
        }
    }
    if failed.is_empty() {
        files.commit()
    } else {
        Err(CellError::Output(format!("{} of {} views not written, so none is kept:\n{}", failed.len(), views.len(), failed.join("\n"))))
    }
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::catalog;

    // Empty scratch folder under the build folder
    fn scratch(name: &str) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("../build/test-output/views").join(name);
        if folder.exists() {
            std::fs::remove_dir_all(&folder).expect("an old scratch folder removed");
        }
        std::fs::create_dir_all(&folder).expect("a scratch folder");
        folder
    }

    fn built(names: &[&str]) -> Vec<Cell> {
        names.iter().map(|name| catalog::find(name).expect("a cell").build().expect("a drawn cell")).collect()
    }

    fn count(folder: &Path) -> usize {
        walk(folder).len()
    }

    fn walk(folder: &Path) -> Vec<PathBuf> {
        let mut found = Vec::new();
        for entry in std::fs::read_dir(folder).expect("a folder") {
            let path = entry.expect("an entry").path();
            if path.is_dir() {
                found.extend(walk(&path));
            }
            found.push(path);
        }
        found
    }

    #[test]
    fn views_of_two_cells_are_seven_files() {
        let out = scratch("two");
        let written = write(&out, &built(&["asterpad__inv_1", "asterpad__tie_1"])).expect("views");
        assert_eq!(written, paths(&out, &built(&["asterpad__inv_1", "asterpad__tie_1"])));
        assert_eq!(written.len(), 7);
        assert!(written[0].ends_with("gds/asterpad__inv_1.gds") && written[6].ends_with("lef/asterpad_site.lef"));
        assert_eq!(count(&out), 10, "{:?}", walk(&out));
    }

    // An off-grid shape fails the .mag view only, after both GDS were written.
    #[test]
    fn one_failed_view_keeps_no_other() {
        let mut cells = built(&["asterpad__inv_1", "asterpad__tie_1"]);
        let mut shape = cells[1].shapes[0].clone();
        shape.rect.left += 1;
        cells[1].shapes.push(shape);
        for order in [[0, 1], [1, 0]] {
            let out = scratch("off_grid");
            let cells = [cells[order[0]].clone(), cells[order[1]].clone()];
            let message = write(&out, &cells).expect_err("an error").to_string();
            assert!(message.contains("1 of 7 views") && message.contains("asterpad__tie_1"), "{message}");
            assert!(!message.contains(".partial"), "{message}");
            assert_eq!(count(&out), 0, "{:?}", walk(&out));
        }
    }

    // The name fits, and its temporary name, which is longer, does not.
    #[test]
    fn messages_name_the_view_and_not_its_temporary_file() {
        let out = scratch("long_name");
        let mut cells = built(&["asterpad__inv_1"]);
        cells[0].name = format!("asterpad__{}", "x".repeat(236));
        let gds = out.join("gds").join(format!("{}.gds", cells[0].name));
        let message = write(&out, &cells).expect_err("an error").to_string();
        assert!(message.contains("3 of 4 views") && message.contains(&gds.display().to_string()), "{message}");
        assert!(!message.contains(".partial"), "{message}");
        assert_eq!(count(&out), 0, "{:?}", walk(&out));
    }

    #[test]
    fn folder_in_place_of_a_view_fails_before_any_write() {
        let out = scratch("blocked");
        let blocked = out.join("lef/asterpad__tie_1.lef");
        std::fs::create_dir_all(&blocked).expect("a folder at a view");
        let message = write(&out, &built(&["asterpad__inv_1", "asterpad__tie_1"])).expect_err("an error").to_string();
        assert!(message.contains(&format!("{} is a folder", blocked.display())), "{message}");
        assert_eq!(walk(&out), [blocked.clone(), out.join("lef")]);
    }
}
