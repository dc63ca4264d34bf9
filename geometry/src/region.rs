// ------------------------------------------------------------------------------
// region.rs   Manhattan regions and their booleans
// ------------------------------------------------------------------------------

use crate::shape::Rect;

// A region is held as maximal horizontal strips, with strips of equal extent in
// neighbouring slabs merged. That form depends on the covered area alone, so two
// regions are equal exactly when their rectangle lists are equal.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct Region {
    rects: Vec<Rect>,
}

#[derive(Debug, Clone, Copy)]
enum Operation {
    Union,
    Intersection,
    Difference,
    Xor,
}

impl Operation {
    fn keeps(self, first: bool, second: bool) -> bool {
        match self {
            Operation::Union => first || second,
            Operation::Intersection => first && second,
            Operation::Difference => first && !second,
            Operation::Xor => first != second,
        }
    }
}

// Slab with its x spans
pub(crate) type Slab = (i64, i64, Vec<(i64, i64)>);

// Merged spans across a slab
fn cross_section(rects: &[Rect], y0: i64, y1: i64) -> Vec<(i64, i64)> {
    let mut spans: Vec<(i64, i64)> = rects
        .iter()
        .filter(|rect| rect.bottom <= y0 && rect.top >= y1 && !rect.is_empty())
        .map(|rect| (rect.left, rect.right))
        .collect();
    spans.sort_unstable();
    let mut merged: Vec<(i64, i64)> = Vec::new();
    for (left, right) in spans {
        match merged.last_mut() {
            Some(last) if left <= last.1 => last.1 = last.1.max(right),
            _ => merged.push((left, right)),
        }
    }
    merged
}

fn combine_spans(first: &[(i64, i64)], second: &[(i64, i64)], operation: Operation) -> Vec<(i64, i64)> {
    let mut edges: Vec<i64> = first.iter().chain(second).flat_map(|span| [span.0, span.1]).collect();
    edges.sort_unstable();
    edges.dedup();
    let inside = |spans: &[(i64, i64)], x0: i64, x1: i64| spans.iter().any(|span| span.0 <= x0 && span.1 >= x1);
    let mut result: Vec<(i64, i64)> = Vec::new();
    for pair in edges.windows(2) {
        let (x0, x1) = (pair[0], pair[1]);
        if !operation.keeps(inside(first, x0, x1), inside(second, x0, x1)) {
            continue;
        }
        match result.last_mut() {
            Some(last) if last.1 == x0 => last.1 = x1,
            _ => result.push((x0, x1)),
        }
    }
    result
}

fn slab_edges(rects: &[Rect]) -> Vec<i64> {
    let mut edges: Vec<i64> =
        rects.iter().filter(|rect| !rect.is_empty()).flat_map(|rect| [rect.bottom, rect.top]).collect();
    edges.sort_unstable();
    edges.dedup();
    edges
}

// Slabs back to rectangles
fn from_slabs(slabs: Vec<Slab>) -> Vec<Rect> {
    let mut merged: Vec<Slab> = Vec::new();
    for (bottom, top, spans) in slabs {
        if spans.is_empty() {
            continue;
        }
        match merged.last_mut() {
            Some(last) if last.1 == bottom && last.2 == spans => last.1 = top,
            _ => merged.push((bottom, top, spans)),
        }
    }
    merged
        .into_iter()
        .flat_map(|(bottom, top, spans)| spans.into_iter().map(move |(left, right)| Rect { left, bottom, right, top }))
        .collect()
}

impl Region {
    pub fn new(rects: &[Rect]) -> Region {
        let edges = slab_edges(rects);
        let slabs = edges.windows(2).map(|pair| (pair[0], pair[1], cross_section(rects, pair[0], pair[1]))).collect();
        Region { rects: from_slabs(slabs) }
    }

    // Rows must come from the bottom up, each with its spans sorted.
    pub(crate) fn from_rows(rows: Vec<Slab>) -> Region {
        Region { rects: from_slabs(rows) }
    }

    pub fn rects(&self) -> &[Rect] {
        &self.rects
    }

    pub fn is_empty(&self) -> bool {
        self.rects.is_empty()
    }

    pub fn area(&self) -> i64 {
        self.rects.iter().map(Rect::area).sum()
    }

    pub fn bounding_box(&self) -> Option<Rect> {
        let mut rects = self.rects.iter();
        let first = *rects.next()?;
        Some(rects.fold(first, |sum, rect| sum.union(rect)))
    }

    fn apply(&self, other: &Region, operation: Operation) -> Region {
        let mut all = self.rects.clone();
        all.extend_from_slice(&other.rects);
        let edges = slab_edges(&all);
        let slabs = edges
            .windows(2)
            .map(|pair| {
                let first = cross_section(&self.rects, pair[0], pair[1]);
                let second = cross_section(&other.rects, pair[0], pair[1]);
                (pair[0], pair[1], combine_spans(&first, &second, operation))
            })
            .collect();
        Region { rects: from_slabs(slabs) }
    }

    pub fn union(&self, other: &Region) -> Region {
        self.apply(other, Operation::Union)
    }

    pub fn intersection(&self, other: &Region) -> Region {
        self.apply(other, Operation::Intersection)
    }

    pub fn difference(&self, other: &Region) -> Region {
        self.apply(other, Operation::Difference)
    }

    pub fn xor(&self, other: &Region) -> Region {
        self.apply(other, Operation::Xor)
    }

    pub fn covers(&self, other: &Region) -> bool {
        other.difference(self).is_empty()
    }

    pub fn overlaps(&self, other: &Region) -> bool {
        !self.intersection(other).is_empty()
    }

    // Outward grow, as in CIF
    pub fn grown(&self, by: i64) -> Region {
        let rects: Vec<Rect> = self.rects.iter().map(|rect| rect.grown(by)).collect();
        Region::new(&rects)
    }

    // Inward shrink, as in CIF
    pub fn shrunk(&self, by: i64) -> Region {
        let Some(frame) = self.bounding_box() else {
            return Region::default();
        };
        let outside = Region::new(&[frame.grown(2 * by)]).difference(self);
        self.difference(&outside.grown(by))
    }

    // Grow then shrink
    pub fn closed(&self, by: i64) -> Region {
        self.grown(by).shrunk(by)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn union_of_touching_rectangles_is_one_rectangle() {
        let region = Region::new(&[Rect::new(0, 0, 10, 10), Rect::new(10, 0, 20, 10)]);
        assert_eq!(region.rects(), &[Rect::new(0, 0, 20, 10)]);
    }

    #[test]
    fn equal_areas_give_equal_regions() {
        let split_across = Region::new(&[Rect::new(0, 0, 20, 5), Rect::new(0, 5, 20, 10)]);
        let split_along = Region::new(&[Rect::new(0, 0, 10, 10), Rect::new(10, 0, 20, 10), Rect::new(5, 2, 15, 8)]);
        assert_eq!(split_across, split_along);
    }

    #[test]
    fn booleans_of_an_l_shape() {
        let square = Region::new(&[Rect::new(0, 0, 20, 20)]);
        let corner = Region::new(&[Rect::new(10, 10, 30, 30)]);
        assert_eq!(square.intersection(&corner).rects(), &[Rect::new(10, 10, 20, 20)]);
        assert_eq!(square.union(&corner).area(), 400 + 400 - 100);
        assert_eq!(square.difference(&corner).area(), 300);
        assert_eq!(corner.difference(&square).area(), 300);
        assert_eq!(square.xor(&corner).area(), 600);
        assert!(square.union(&corner).covers(&square));
        assert!(!square.covers(&corner));
    }

    #[test]
    fn shrink_undoes_grow_and_closing_fills_a_gap() {
        let square = Region::new(&[Rect::new(0, 0, 100, 100)]);
        assert_eq!(square.grown(20).shrunk(20), square);
        assert_eq!(square.shrunk(30).rects(), &[Rect::new(30, 30, 70, 70)]);
        assert!(square.shrunk(50).is_empty());
        let pair = Region::new(&[Rect::new(0, 0, 100, 100), Rect::new(130, 0, 230, 100)]);
        assert_eq!(pair.closed(15).rects(), &[Rect::new(0, 0, 230, 100)]);
        assert_eq!(pair.closed(14), pair);
    }

    #[test]
    fn xor_of_equal_regions_is_empty() {
        let first = Region::new(&[Rect::new(0, 0, 10, 30), Rect::new(0, 20, 40, 30)]);
        let second = Region::new(&[Rect::new(0, 20, 40, 30), Rect::new(0, 0, 10, 20)]);
        assert!(first.xor(&second).is_empty());
        assert!(!first.xor(&Region::new(&[Rect::new(0, 0, 10, 30)])).is_empty());
    }
}
