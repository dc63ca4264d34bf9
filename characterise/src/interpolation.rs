// ------------------------------------------------------------------------------
// interpolation.rs   bilinear error at the centre of every grid cell
// ------------------------------------------------------------------------------

use crate::error::{fail, Result};
use crate::grid::{tidy, TableIndex};
use crate::measure::Table;

// A centre's bound is this share of ngspice's figure or the floor, whichever is
// larger. The floor is needed where a delay crosses zero (long slews, small
// loads), because no share of a figure near zero can hold there.
pub const SHARE: f64 = 0.03;
pub const FLOOR: f64 = 2e-12;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Centre {
    // Lower corner of the grid cell
    pub slew: usize,
    pub load: usize,
    pub bilinear: f64,
    pub simulated: f64,
}

impl Centre {
    pub fn error(&self) -> f64 {
        (self.bilinear - self.simulated).abs()
    }

    pub fn bound(&self) -> f64 {
        (SHARE * self.simulated.abs()).max(FLOOR)
    }

    // Error over bound
    pub fn ratio(&self) -> f64 {
        self.error() / self.bound()
    }

    pub fn holds(&self) -> bool {
        self.error() <= self.bound()
    }
}

// ------------------------------------------------------------------------------
// Index of centres
// ------------------------------------------------------------------------------

fn midpoints(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
}

pub fn centres_of(table_index: &TableIndex) -> Result<TableIndex> {
    table_index.check()?;
    if table_index.slews.len() < 2 || table_index.loads.len() < 2 {
        return fail(format!("a grid of {} slews by {} loads has no grid cell", table_index.slews.len(), table_index.loads.len()));
    }
    Ok(TableIndex { slews: midpoints(&table_index.slews), loads: midpoints(&table_index.loads) })
}

// ------------------------------------------------------------------------------
// Bilinear value
// ------------------------------------------------------------------------------

fn bracket(index: &[f64], value: f64) -> (usize, f64) {
    let below = index.windows(2).position(|pair| value <= pair[1]).unwrap_or(index.len() - 2);
    let share = (value - index[below]) / (index[below + 1] - index[below]);
    (below, share)
}

// Liberty-style table lookup
pub fn bilinear(table_index: &TableIndex, table: &Table, slew: f64, load: f64) -> f64 {
    let (row, down) = bracket(&table_index.slews, slew);
    let (column, across) = bracket(&table_index.loads, load);
    let near = table[row][column] * (1.0 - across) + table[row][column + 1] * across;
    let far = table[row + 1][column] * (1.0 - across) + table[row + 1][column + 1] * across;
    near * (1.0 - down) + far * down
}

// ------------------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------------------

fn shape(name: &str, what: &str, table: &Table, rows: usize, columns: usize) -> Result<()> {
    if table.len() != rows || table.iter().any(|row| row.len() != columns) {
        let found = table.iter().map(|row| row.len().to_string()).collect::<Vec<_>>().join(", ");
        return fail(format!("{name}: the {what} table is not {rows} by {columns} (rows of [{found}])"));
    }
    for (slew, row) in table.iter().enumerate() {
        if let Some(load) = row.iter().position(|value| !value.is_finite()) {
            return fail(format!("{name}: the {what} table has no figure at slew {slew}, load {load}"));
        }
    }
    Ok(())
}

// Both tables are [slew][load], the points on the grid and the simulated values
// on its centres.
pub fn compare(name: &str, table_index: &TableIndex, points: &Table, simulated: &Table) -> Result<Vec<Centre>> {
    let centres = centres_of(table_index).map_err(|error| error.context(name))?;
    shape(name, "grid", points, table_index.slews.len(), table_index.loads.len())?;
    shape(name, "centre", simulated, centres.slews.len(), centres.loads.len())?;
    let mut found = Vec::new();
    for (slew, at_slew) in centres.slews.iter().enumerate() {
        for (load, at_load) in centres.loads.iter().enumerate() {
            found.push(Centre { slew, load, bilinear: bilinear(table_index, points, *at_slew, *at_load), simulated: simulated[slew][load] });
        }
    }
    Ok(found)
}

// Worst ratio, first of equals
pub fn worst(centres: &[Centre]) -> Option<Centre> {
    let mut found: Option<Centre> = None;
    for centre in centres {
        if found.is_none_or(|best| centre.ratio() > best.ratio()) {
            found = Some(*centre);
        }
    }
    found
}

// Both axes' ends of a centre's grid cell, scaled for the message
fn cell_ends(table_index: &TableIndex, centre: &Centre, load_scale: f64) -> [f64; 4] {
    [
        tidy(table_index.slews[centre.slew] * 1e9),
        tidy(table_index.slews[centre.slew + 1] * 1e9),
        tidy(table_index.loads[centre.load] * load_scale),
        tidy(table_index.loads[centre.load + 1] * load_scale),
    ]
}

pub fn describe(table_index: &TableIndex, centre: &Centre) -> String {
    let [slew, next_slew, load, next_load] = cell_ends(table_index, centre, 1e12);
    format!(
        "slew {slew} to {next_slew} ns by load {load} to {next_load} pF: bilinear {:.2} ps, ngspice {:.2} ps, off by {:.2} ps against a bound of {:.2} ps",
        centre.bilinear * 1e12,
        centre.simulated * 1e12,
        centre.error() * 1e12,
        centre.bound() * 1e12
    )
}

// Worst centre if all hold
pub fn check(name: &str, table_index: &TableIndex, points: &Table, simulated: &Table) -> Result<Centre> {
    let centres = compare(name, table_index, points, simulated)?;
    let worst = worst(&centres).expect("a checked grid has a centre");
    let outside = centres.iter().filter(|centre| !centre.holds()).count();
    if outside > 0 {
        return fail(format!(
            "{name}: {outside} of {} centres lie outside {} % or {} ps of ngspice; the worst, at {}",
            centres.len(),
            SHARE * 100.0,
            FLOOR * 1e12,
            describe(table_index, &worst)
        ));
    }
    Ok(worst)
}

// ------------------------------------------------------------------------------
// Constraint tables
// ------------------------------------------------------------------------------

// A setup or hold read from the tables may lie above the search at a centre by
// any amount, because a larger constraint is safe, but below it by at most
// this.
pub const SHORTFALL: f64 = 10e-12;

// Search less bilinear value: above zero on the unsafe side
pub fn shortfall(centre: &Centre) -> f64 {
    centre.simulated - centre.bilinear
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Extremes {
    // Greatest shortfall, and the greatest margin on the safe side
    pub unsafe_side: Centre,
    pub safe_side: Centre,
}

// First of equals on either side
pub fn extremes(centres: &[Centre]) -> Option<Extremes> {
    let first = *centres.first()?;
    let mut found = Extremes { unsafe_side: first, safe_side: first };
    for centre in &centres[1..] {
        if shortfall(centre) > shortfall(&found.unsafe_side) {
            found.unsafe_side = *centre;
        }
        if shortfall(centre) < shortfall(&found.safe_side) {
            found.safe_side = *centre;
        }
    }
    Some(found)
}

pub fn describe_constraint(index: &TableIndex, centre: &Centre) -> String {
    let [clock, next_clock, data, next_data] = cell_ends(index, centre, 1e9);
    format!(
        "clock slew {clock} to {next_clock} ns by data slew {data} to {next_data} ns: tables {:.2} ps, search {:.2} ps, {:.2} ps short against a bound of {:.2} ps",
        centre.bilinear * 1e12,
        centre.simulated * 1e12,
        shortfall(centre) * 1e12,
        SHORTFALL * 1e12
    )
}

// The index's slews are the clock's and its loads the data's, as the tables
// are [clock][data]. Both extremes come back when every centre holds.
pub fn check_constraint(name: &str, index: &TableIndex, points: &Table, searched: &Table) -> Result<Extremes> {
    let centres = compare(name, index, points, searched)?;
    let found = extremes(&centres).expect("a checked grid has a centre");
    let outside = centres.iter().filter(|centre| shortfall(centre) > SHORTFALL).count();
    if outside > 0 {
        return fail(format!(
            "{name}: {outside} of {} centres read more than {} ps less than the search; the worst, at {}",
            centres.len(),
            SHORTFALL * 1e12,
            describe_constraint(index, &found.unsafe_side)
        ));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn table_index() -> TableIndex {
        TableIndex { slews: vec![0.1e-9, 1e-9, 3e-9], loads: vec![1e-15, 10e-15, 100e-15] }
    }

    // Plane, exact under bilinear interpolation
    fn plane() -> Table {
        let table_index = table_index();
        table_index.slews.iter().map(|slew| table_index.loads.iter().map(|load| 100.0 * PS + 0.05 * slew + 2000.0 * load).collect()).collect()
    }

    fn exact() -> Table {
        let centres = centres_of(&table_index()).unwrap();
        centres.slews.iter().map(|slew| centres.loads.iter().map(|load| 100.0 * PS + 0.05 * slew + 2000.0 * load).collect()).collect()
    }

    // Exact centres, one moved
    fn moved(slew: usize, load: usize, value: f64) -> Table {
        let mut table = exact();
        table[slew][load] = value;
        table
    }

    #[test]
    fn centres_are_midpoints() {
        let centres = centres_of(&table_index()).unwrap();
        assert_eq!(centres.slews.len(), 2);
        assert!((centres.slews[1] - 2e-9).abs() < 1e-21);
        assert!((centres.loads[0] - 5.5e-15).abs() < 1e-27);
    }

    #[test]
    fn plane_is_exact() {
        let worst = check("plane", &table_index(), &plane(), &exact()).unwrap();
        assert!(worst.error() < 1e-6 * PS, "{worst:?}");
    }

    #[test]
    fn share_bound_just_past_and_just_inside() {
        let bilinear = exact()[1][1];
        // The edge is where |b - s| equals 3 % of s.
        let edge = bilinear / (1.0 + SHARE);
        assert!(edge * SHARE > FLOOR);
        assert!(check("share", &table_index(), &plane(), &moved(1, 1, edge * 1.0001)).is_ok());
        let error = check("share", &table_index(), &plane(), &moved(1, 1, edge * 0.9999)).unwrap_err();
        assert!(error.0.starts_with("share: 1 of 4 centres") && error.0.contains("slew 1 to 3 ns by load 0.01 to 0.1 pF"), "{error}");
    }

    #[test]
    fn floor_just_past_and_just_inside() {
        let mut points = plane();
        let mut simulated = exact();
        // Figures where the floor rules
        for row in points.iter_mut() {
            for value in row.iter_mut() {
                *value = 10.0 * PS;
            }
        }
        for row in simulated.iter_mut() {
            for value in row.iter_mut() {
                *value = 10.0 * PS;
            }
        }
        simulated[0][1] = 10.0 * PS + 1.99 * PS;
        assert!(check("floor", &table_index(), &points, &simulated).is_ok());
        simulated[0][1] = 10.0 * PS - 1.99 * PS;
        assert!(check("floor", &table_index(), &points, &simulated).is_ok());
        simulated[0][1] = 10.0 * PS + 2.01 * PS;
        assert!(check("floor", &table_index(), &points, &simulated).is_err());
        simulated[0][1] = 10.0 * PS - 2.01 * PS;
        assert!(check("floor", &table_index(), &points, &simulated).is_err());
    }

    #[test]
    fn delay_across_zero_holds_only_the_floor() {
        // Corners averaging 37 ps
        let table_index = TableIndex { slews: vec![3e-9, 6e-9], loads: vec![1e-15, 4e-15] };
        let points = vec![vec![25.4 * PS, 126.4 * PS], vec![-68.2 * PS, 64.3 * PS]];
        let centre = compare("zero", &table_index, &points, &vec![vec![37.0 * PS]]).unwrap()[0];
        assert!((centre.bilinear - 36.975 * PS).abs() < 1e-6 * PS);
        assert!(check("zero", &table_index, &points, &vec![vec![38.9 * PS]]).is_ok());
        assert!(check("zero", &table_index, &points, &vec![vec![44.9 * PS]]).is_err());

        // Floor alone near zero
        let flat = vec![vec![-PS, PS], vec![-PS, PS]];
        assert!(check("zero", &table_index, &flat, &vec![vec![-1.9 * PS]]).is_ok());
        assert!(check("zero", &table_index, &flat, &vec![vec![-2.1 * PS]]).is_err());
        assert!(check("zero", &table_index, &flat, &vec![vec![2.1 * PS]]).is_err());
    }

    #[test]
    fn worst_is_found_in_either_order() {
        let small = Centre { slew: 0, load: 0, bilinear: 101.0 * PS, simulated: 100.0 * PS };
        let large = Centre { slew: 1, load: 1, bilinear: 102.0 * PS, simulated: 100.0 * PS };
        assert_eq!(worst(&[small, large]).unwrap(), large);
        assert_eq!(worst(&[large, small]).unwrap(), large);
        assert_eq!(worst(&[]), None);

        // Ranked by ratio, not error
        let wide = Centre { slew: 0, load: 1, bilinear: 503.0 * PS, simulated: 500.0 * PS };
        let narrow = Centre { slew: 1, load: 0, bilinear: 12.5 * PS, simulated: 10.0 * PS };
        assert_eq!(worst(&[wide, narrow]).unwrap(), narrow);
        assert_eq!(worst(&[narrow, wide]).unwrap(), narrow);
    }

    #[test]
    fn check_reports_the_worst_whichever_comes_first() {
        let bilinear = exact();
        let cell = |simulated: &Table| {
            let worst = check("x", &table_index(), &plane(), simulated).unwrap();
            (worst.slew, worst.load)
        };
        let mut both = moved(0, 0, bilinear[0][0] * 1.02);
        both[1][1] = bilinear[1][1] * 1.01;
        assert_eq!(cell(&both), (0, 0));
        let mut both = moved(1, 1, bilinear[1][1] * 1.02);
        both[0][0] = bilinear[0][0] * 1.01;
        assert_eq!(cell(&both), (1, 1));

        // Message names the worse miss
        let mut outside = moved(0, 0, bilinear[0][0] * 1.05);
        outside[1][0] = bilinear[1][0] * 1.20;
        let error = check("x", &table_index(), &plane(), &outside).unwrap_err();
        assert!(error.0.contains("2 of 4") && error.0.contains("slew 1 to 3 ns by load 0.001 to 0.01 pF"), "{error}");
        let mut outside = moved(0, 0, bilinear[0][0] * 1.20);
        outside[1][0] = bilinear[1][0] * 1.05;
        let error = check("x", &table_index(), &plane(), &outside).unwrap_err();
        assert!(error.0.contains("slew 0.1 to 1 ns by load 0.001 to 0.01 pF"), "{error}");
    }

    #[test]
    fn mis_sized_tables_are_refused() {
        let mut short_row = plane();
        short_row[1].pop();
        assert!(check("x", &table_index(), &short_row, &exact()).is_err());
        let mut extra_row = plane();
        extra_row.push(vec![0.0; 3]);
        assert!(check("x", &table_index(), &extra_row, &exact()).is_err());
        assert!(check("x", &table_index(), &plane(), &plane()).is_err());
        let mut short_centres = exact();
        short_centres.pop();
        let error = check("x", &table_index(), &plane(), &short_centres).unwrap_err();
        assert!(error.0.contains("centre table is not 2 by 2"), "{error}");
    }

    #[test]
    fn empty_tables_and_grids_are_refused() {
        assert!(check("x", &table_index(), &vec![], &exact()).is_err());
        assert!(check("x", &table_index(), &plane(), &vec![]).is_err());
        assert!(check("x", &table_index(), &vec![vec![]; 3], &exact()).is_err());
        let single = TableIndex { slews: vec![1e-9], loads: vec![1e-15, 2e-15] };
        assert!(check("x", &single, &vec![vec![1.0, 2.0]], &vec![]).is_err());
        let empty = TableIndex { slews: vec![], loads: vec![] };
        assert!(check("x", &empty, &vec![], &vec![]).is_err());
    }

    #[test]
    fn missing_figures_are_refused() {
        for bad in [f64::NAN, f64::INFINITY] {
            let mut points = plane();
            points[2][0] = bad;
            let error = check("x", &table_index(), &points, &exact()).unwrap_err();
            assert!(error.0.contains("grid table has no figure at slew 2, load 0"), "{error}");
            assert!(check("x", &table_index(), &plane(), &moved(0, 1, bad)).is_err());
        }
    }

    // ------------------------------------------------------------------------------
    // Constraint tables
    // ------------------------------------------------------------------------------

    // Clock slews by data slews, and a plane of setups on them
    fn constraint_index() -> TableIndex {
        TableIndex { slews: vec![0.03e-9, 0.2e-9, 1.65e-9], loads: vec![0.03e-9, 0.2e-9, 6e-9] }
    }

    fn constraint_plane(index: &TableIndex) -> Table {
        index.slews.iter().map(|clock| index.loads.iter().map(|data| 150.0 * PS - 0.05 * clock + 0.04 * data).collect()).collect()
    }

    fn searched_with(at: (usize, usize), offset: f64) -> Table {
        let index = constraint_index();
        let centres = centres_of(&index).unwrap();
        let mut table = constraint_plane(&centres);
        table[at.0][at.1] += offset;
        table
    }

    #[test]
    fn constraint_shortfall_just_inside_and_just_past() {
        let index = constraint_index();
        let points = constraint_plane(&index);
        let inside = check_constraint("setup", &index, &points, &searched_with((1, 0), 9.99 * PS)).unwrap();
        assert_eq!((inside.unsafe_side.slew, inside.unsafe_side.load), (1, 0));
        assert!((shortfall(&inside.unsafe_side) - 9.99 * PS).abs() < 1e-6 * PS);
        let error = check_constraint("setup", &index, &points, &searched_with((1, 0), 10.01 * PS)).unwrap_err();
        assert!(error.0.starts_with("setup: 1 of 4 centres") && error.0.contains("clock slew 0.2 to 1.65 ns by data slew 0.03 to 0.2 ns"), "{error}");
    }

    // A hold whose tables read high is safe however far off
    #[test]
    fn constraint_safe_side_has_no_bound() {
        let index = constraint_index();
        let points = constraint_plane(&index);
        let found = check_constraint("hold", &index, &points, &searched_with((0, 1), -400.0 * PS)).unwrap();
        assert_eq!((found.safe_side.slew, found.safe_side.load), (0, 1));
        assert!((shortfall(&found.safe_side) + 400.0 * PS).abs() < 1e-6 * PS);
        // Negative holds alike
        let lower = |table: &Table| -> Table { table.iter().map(|row| row.iter().map(|value| value - 300.0 * PS).collect()).collect() };
        let mut searched = lower(&searched_with((0, 0), 0.0));
        searched[1][1] += 10.01 * PS;
        assert!(check_constraint("hold", &index, &lower(&points), &searched).is_err());
        searched[1][1] -= 0.02 * PS;
        assert!(check_constraint("hold", &index, &lower(&points), &searched).is_ok());
    }

    #[test]
    fn constraint_extremes_in_either_order() {
        let short = Centre { slew: 0, load: 0, bilinear: 100.0 * PS, simulated: 108.0 * PS };
        let shorter = Centre { slew: 1, load: 1, bilinear: 100.0 * PS, simulated: 109.0 * PS };
        let high = Centre { slew: 0, load: 1, bilinear: 150.0 * PS, simulated: 100.0 * PS };
        let higher = Centre { slew: 1, load: 0, bilinear: 160.0 * PS, simulated: 100.0 * PS };
        for centres in [[short, shorter, high, higher], [higher, high, shorter, short]] {
            let found = extremes(&centres).unwrap();
            assert_eq!(found.unsafe_side, shorter);
            assert_eq!(found.safe_side, higher);
        }
        assert_eq!(extremes(&[]), None);
    }

    #[test]
    fn constraint_tables_missing_or_mis_sized_are_refused() {
        let index = constraint_index();
        let points = constraint_plane(&index);
        assert!(check_constraint("x", &index, &points, &vec![]).is_err());
        let mut holed = searched_with((0, 0), 0.0);
        holed[1][0] = f64::NAN;
        assert!(check_constraint("x", &index, &points, &holed).unwrap_err().0.contains("no figure at slew 1, load 0"));
        let mut short = points.clone();
        short[2].pop();
        assert!(check_constraint("x", &index, &short, &searched_with((0, 0), 0.0)).is_err());
    }
}
