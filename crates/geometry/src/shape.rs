/// Integer nanometres, the unit of every coordinate.
pub type Nm = i64;

/// Converts microns to nanometres, rounding to the nearest nanometre.
pub fn nm(microns: f64) -> Nm {
    (microns * 1000.0).round() as Nm
}

pub fn microns(value: Nm) -> f64 {
    value as f64 / 1000.0
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

/// An axis-aligned rectangle, lower-left inclusive of its edges.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Builds a rectangle from any two opposite corners.
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Self {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn contains_point(&self, point: Point) -> bool {
        point.x >= self.x0 && point.x <= self.x1 && point.y >= self.y0 && point.y <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        other.x0 >= self.x0 && other.x1 <= self.x1 && other.y0 >= self.y0 && other.y1 <= self.y1
    }

    /// True when the two share area or a stretch of edge, so they are one piece of metal.
    pub fn connects(&self, other: &Rect) -> bool {
        let x_overlap = self.x1.min(other.x1) - self.x0.max(other.x0);
        let y_overlap = self.y1.min(other.y1) - self.y0.max(other.y0);
        (x_overlap >= 0 && y_overlap > 0) || (x_overlap > 0 && y_overlap >= 0)
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x1.min(other.x1) > self.x0.max(other.x0) && self.y1.min(other.y1) > self.y0.max(other.y0)
    }

    /// The square of the Euclidean gap between the two, 0 where they touch or overlap.
    pub fn gap_squared(&self, other: &Rect) -> i128 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0) as i128;
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0) as i128;
        dx * dx + dy * dy
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn points(&self) -> [Point; 4] {
        [Point::new(self.x0, self.y0), Point::new(self.x1, self.y0), Point::new(self.x1, self.y1), Point::new(self.x0, self.y1)]
    }
}

/// A Manhattan polygon, as its corner points in order.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Polygon {
    pub points: Vec<Point>,
}

#[derive(Debug, PartialEq, Eq, thiserror::Error)]
pub enum ShapeError {
    #[error("a polygon needs at least four corners, this one has {0}")]
    TooFewPoints(usize),
    #[error("polygon edge from ({0}, {1}) to ({2}, {3}) is not horizontal or vertical")]
    NotManhattan(Nm, Nm, Nm, Nm),
}

impl Polygon {
    pub fn new(points: Vec<Point>) -> Result<Self, ShapeError> {
        if points.len() < 4 {
            return Err(ShapeError::TooFewPoints(points.len()));
        }
        for (index, start) in points.iter().enumerate() {
            let end = points[(index + 1) % points.len()];
            if start.x != end.x && start.y != end.y {
                return Err(ShapeError::NotManhattan(start.x, start.y, end.x, end.y));
            }
        }
        Ok(Polygon { points })
    }

    pub fn bbox(&self) -> Rect {
        let xs = self.points.iter().map(|point| point.x);
        let ys = self.points.iter().map(|point| point.y);
        Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
    }

    /// Splits the polygon into horizontal slabs of rectangles (even-odd fill).
    pub fn to_rects(&self) -> Vec<Rect> {
        let mut ys: Vec<Nm> = self.points.iter().map(|point| point.y).collect();
        ys.sort_unstable();
        ys.dedup();
        let mut rects = Vec::new();
        for band in ys.windows(2) {
            let middle = band[0] + band[1];
            let mut crossings: Vec<Nm> = Vec::new();
            for (index, start) in self.points.iter().enumerate() {
                let end = self.points[(index + 1) % self.points.len()];
                if start.x == end.x && (2 * start.y.min(end.y)) < middle && (2 * start.y.max(end.y)) > middle {
                    crossings.push(start.x);
                }
            }
            crossings.sort_unstable();
            for pair in crossings.chunks(2) {
                if let [left, right] = pair {
                    rects.push(Rect::new(*left, band[0], *right, band[1]));
                }
            }
        }
        rects
    }
}

#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub enum Shape {
    Rect(Rect),
    Polygon(Polygon),
}

impl Shape {
    pub fn bbox(&self) -> Rect {
        match self {
            Shape::Rect(rect) => *rect,
            Shape::Polygon(polygon) => polygon.bbox(),
        }
    }

    pub fn rects(&self) -> Vec<Rect> {
        match self {
            Shape::Rect(rect) => vec![*rect],
            Shape::Polygon(polygon) => polygon.to_rects(),
        }
    }

    pub fn points(&self) -> Vec<Point> {
        match self {
            Shape::Rect(rect) => rect.points().to_vec(),
            Shape::Polygon(polygon) => polygon.points.clone(),
        }
    }

    pub fn transformed(&self, transform: &Transform) -> Shape {
        match self {
            Shape::Rect(rect) => Shape::Rect(transform.rect(rect)),
            Shape::Polygon(polygon) => Shape::Polygon(Polygon { points: polygon.points.iter().map(|point| transform.point(*point)).collect() }),
        }
    }
}

/// Placement orientations of a row cell, as LEF and DEF name them.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orientation {
    N,
    FN,
    S,
    FS,
}

/// An orientation about the origin, then a shift.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub orientation: Orientation,
    pub dx: Nm,
    pub dy: Nm,
}

impl Transform {
    pub fn shift(dx: Nm, dy: Nm) -> Self {
        Transform { orientation: Orientation::N, dx, dy }
    }

    /// Places a cell of the given size with its lower-left corner at (x, y) in any orientation.
    pub fn place(orientation: Orientation, x: Nm, y: Nm, width: Nm, height: Nm) -> Self {
        let (dx, dy) = match orientation {
            Orientation::N => (x, y),
            Orientation::FN => (x + width, y),
            Orientation::S => (x + width, y + height),
            Orientation::FS => (x, y + height),
        };
        Transform { orientation, dx, dy }
    }

    pub fn point(&self, point: Point) -> Point {
        let (x, y) = match self.orientation {
            Orientation::N => (point.x, point.y),
            Orientation::FN => (-point.x, point.y),
            Orientation::S => (-point.x, -point.y),
            Orientation::FS => (point.x, -point.y),
        };
        Point::new(x + self.dx, y + self.dy)
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let low = self.point(Point::new(rect.x0, rect.y0));
        let high = self.point(Point::new(rect.x1, rect.y1));
        Rect::new(low.x, low.y, high.x, high.y)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gap_is_euclidean_and_zero_where_shapes_meet() {
        let left = Rect::new(0, 0, 100, 100);
        assert_eq!(left.gap_squared(&Rect::new(130, 140, 200, 200)), 30 * 30 + 40 * 40);
        assert_eq!(Rect::new(130, 140, 200, 200).gap_squared(&left), 2500);
        assert_eq!(left.gap_squared(&Rect::new(100, 0, 200, 100)), 0);
        assert_eq!(left.gap_squared(&Rect::new(50, 150, 60, 160)), 2500);
    }

    #[test]
    fn touching_edges_connect_and_corners_do_not() {
        let left = Rect::new(0, 0, 100, 100);
        assert!(left.connects(&Rect::new(100, 50, 200, 150)));
        assert!(!left.connects(&Rect::new(100, 100, 200, 200)));
        assert!(!left.connects(&Rect::new(101, 0, 200, 100)));
        assert!(!left.overlaps(&Rect::new(100, 0, 200, 100)));
    }

    #[test]
    fn l_shape_splits_into_two_slabs() {
        let shape = Polygon::new(vec![
            Point::new(0, 0), Point::new(300, 0), Point::new(300, 100),
            Point::new(100, 100), Point::new(100, 400), Point::new(0, 400),
        ]).unwrap();
        assert_eq!(shape.to_rects(), vec![Rect::new(0, 0, 300, 100), Rect::new(0, 100, 100, 400)]);
        assert_eq!(shape.bbox(), Rect::new(0, 0, 300, 400));
    }

    #[test]
    fn diagonal_edge_is_refused() {
        let points = vec![Point::new(0, 0), Point::new(100, 0), Point::new(100, 100), Point::new(50, 150)];
        assert!(matches!(Polygon::new(points), Err(ShapeError::NotManhattan(..))));
        assert_eq!(Polygon::new(vec![Point::new(0, 0)]), Err(ShapeError::TooFewPoints(1)));
    }

    #[test]
    fn flips_keep_the_cell_in_place() {
        let rect = Rect::new(100, 200, 300, 500);
        for orientation in [Orientation::N, Orientation::FN, Orientation::S, Orientation::FS] {
            let placed = Transform::place(orientation, 1000, 0, 1380, 2380).rect(&Rect::new(0, 0, 1380, 2380));
            assert_eq!(placed, Rect::new(1000, 0, 2380, 2380), "{orientation:?}");
        }
        assert_eq!(Transform::place(Orientation::FN, 0, 0, 1380, 2380).rect(&rect), Rect::new(1080, 200, 1280, 500));
        assert_eq!(Transform::place(Orientation::FS, 0, 0, 1380, 2380).rect(&rect), Rect::new(100, 1880, 300, 2180));
    }
}
