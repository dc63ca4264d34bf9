// ------------------------------------------------------------------------------
// shape.rs   points and rectangles in nanometres
// ------------------------------------------------------------------------------

use crate::error::GeometryError;

// Manufacturing grid, nm
pub const GRID: i64 = 5; // x.1b

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub left: i64,
    pub bottom: i64,
    pub right: i64,
    pub top: i64,
}

impl Rect {
    // Corners in any order
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Self {
        Rect { left: x0.min(x1), bottom: y0.min(y1), right: x0.max(x1), top: y0.max(y1) }
    }

    // Centre and size
    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Self {
        Rect::new(x - width / 2, y - height / 2, x + width - width / 2, y + height - height / 2)
    }

    pub fn width(&self) -> i64 {
        self.right - self.left
    }

    pub fn height(&self) -> i64 {
        self.top - self.bottom
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn centre(&self) -> Point {
        Point::new((self.left + self.right) / 2, (self.bottom + self.top) / 2)
    }

    pub fn is_empty(&self) -> bool {
        self.width() <= 0 || self.height() <= 0
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect::new(self.left - by, self.bottom - by, self.right + by, self.top + by)
    }

    pub fn translated(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        other.left >= self.left && other.right <= self.right && other.bottom >= self.bottom && other.top <= self.top
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let found = Rect {
            left: self.left.max(other.left),
            bottom: self.bottom.max(other.bottom),
            right: self.right.min(other.right),
            top: self.top.min(other.top),
        };
        if found.is_empty() { None } else { Some(found) }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            left: self.left.min(other.left),
            bottom: self.bottom.min(other.bottom),
            right: self.right.max(other.right),
            top: self.top.max(other.top),
        }
    }

    pub fn on_grid(&self) -> bool {
        [self.left, self.bottom, self.right, self.top].iter().all(|value| value % GRID == 0)
    }

    // Non-empty and on the grid
    pub fn checked(self) -> Result<Rect, GeometryError> {
        if self.is_empty() {
            return Err(GeometryError::Shape(format!("empty rectangle {self:?}")));
        }
        if !self.on_grid() {
            return Err(GeometryError::Shape(format!("rectangle {self:?} is off the {GRID} nm grid")));
        }
        Ok(self)
    }
}

// Micrometres to nanometres, rounded
pub fn nm(micrometres: f64) -> i64 {
    (micrometres * 1000.0).round() as i64
}

// Nanometres to micrometres
pub fn um(nanometres: i64) -> f64 {
    nanometres as f64 / 1000.0
}
