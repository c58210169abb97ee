use crate::units::Nm;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Default)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub fn new(x: Nm, y: Nm) -> Point {
        Point { x, y }
    }
}

/// Axis-aligned rectangle, always stored with x0 <= x1 and y0 <= y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn from_size(origin: Point, width: Nm, height: Nm) -> Rect {
        Rect::new(origin.x, origin.y, origin.x + width, origin.y + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// The area both rectangles cover, if it is more than an edge.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        self.overlaps(other).then(|| {
            Rect::new(
                self.x0.max(other.x0),
                self.y0.max(other.y0),
                self.x1.min(other.x1),
                self.y1.min(other.y1),
            )
        })
    }

    /// What is left of this rectangle outside `other`, in at most four pieces.
    pub fn minus(&self, other: &Rect) -> Vec<Rect> {
        if !self.overlaps(other) {
            return vec![*self];
        }
        let (low, high) = (self.y0.max(other.y0), self.y1.min(other.y1));
        [
            Rect::new(self.x0, self.y0, self.x1, low),
            Rect::new(self.x0, high, self.x1, self.y1),
            Rect::new(self.x0, low, other.x0.max(self.x0), high),
            Rect::new(other.x1.min(self.x1), low, self.x1, high),
        ]
        .into_iter()
        .filter(|piece| piece.width() > Nm::ZERO && piece.height() > Nm::ZERO)
        .collect()
    }

    /// Twice the centre, so that it stays exact for any rectangle on the grid.
    pub fn centre_doubled(&self) -> (i64, i64) {
        (
            self.x0.value() + self.x1.value(),
            self.y0.value() + self.y1.value(),
        )
    }

    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }

    pub fn transform(&self, transform: &Transform) -> Rect {
        let a = transform.apply(Point::new(self.x0, self.y0));
        let b = transform.apply(Point::new(self.x1, self.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

/// The eight orientations of a cell, in the LEF and DEF names.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Default)]
pub enum Orientation {
    #[default]
    R0,
    R90,
    R180,
    R270,
    MX,
    MY,
    MXR90,
    MYR90,
}

impl Orientation {
    pub const ALL: [Orientation; 8] = [
        Orientation::R0,
        Orientation::R90,
        Orientation::R180,
        Orientation::R270,
        Orientation::MX,
        Orientation::MY,
        Orientation::MXR90,
        Orientation::MYR90,
    ];

    pub fn apply(self, p: Point) -> Point {
        let (x, y) = (p.x, p.y);
        match self {
            Orientation::R0 => Point::new(x, y),
            Orientation::R90 => Point::new(-y, x),
            Orientation::R180 => Point::new(-x, -y),
            Orientation::R270 => Point::new(y, -x),
            Orientation::MX => Point::new(x, -y),
            Orientation::MY => Point::new(-x, y),
            Orientation::MXR90 => Point::new(y, x),
            Orientation::MYR90 => Point::new(-y, -x),
        }
    }

    /// GDS reflection about x first, then a counter-clockwise angle.
    pub fn gds(self) -> (bool, f64) {
        match self {
            Orientation::R0 => (false, 0.0),
            Orientation::R90 => (false, 90.0),
            Orientation::R180 => (false, 180.0),
            Orientation::R270 => (false, 270.0),
            Orientation::MX => (true, 0.0),
            Orientation::MY => (true, 180.0),
            Orientation::MXR90 => (true, 90.0),
            Orientation::MYR90 => (true, 270.0),
        }
    }

    /// The orientation that `gds` writes as this reflection and angle, for
    /// any angle that is a whole multiple of 90 degrees.
    pub fn from_gds(reflected: bool, angle: f64) -> Option<Orientation> {
        let turned = angle.rem_euclid(360.0);
        if turned % 90.0 != 0.0 {
            return None;
        }
        Orientation::ALL
            .into_iter()
            .find(|orientation| orientation.gds() == (reflected, turned))
    }

    /// This orientation applied after `inner`.
    pub fn after(self, inner: Orientation) -> Orientation {
        let step = Nm::steps(1);
        let images = |map: &dyn Fn(Point) -> Point| {
            [
                map(Point::new(step, Nm::ZERO)),
                map(Point::new(Nm::ZERO, step)),
            ]
        };
        let wanted = images(&|p| self.apply(inner.apply(p)));
        Orientation::ALL
            .into_iter()
            .find(|candidate| images(&|p| candidate.apply(p)) == wanted)
            .expect("the eight orientations are closed under composition")
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Default)]
pub struct Transform {
    pub orientation: Orientation,
    pub offset: Point,
}

impl Transform {
    pub fn new(orientation: Orientation, offset: Point) -> Transform {
        Transform {
            orientation,
            offset,
        }
    }

    pub fn translate(x: Nm, y: Nm) -> Transform {
        Transform::new(Orientation::R0, Point::new(x, y))
    }

    pub fn apply(&self, p: Point) -> Point {
        let turned = self.orientation.apply(p);
        Point::new(turned.x + self.offset.x, turned.y + self.offset.y)
    }

    /// The transform of a cell placed by `inner` inside a cell that is
    /// itself placed by this one.
    pub fn after(&self, inner: &Transform) -> Transform {
        Transform::new(
            self.orientation.after(inner.orientation),
            self.apply(inner.offset),
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nm(v: i64) -> Nm {
        Nm::nm(v)
    }

    fn area(pieces: &[Rect]) -> i64 {
        pieces
            .iter()
            .map(|r| r.width().value() * r.height().value())
            .sum()
    }

    #[test]
    fn intersection_needs_more_than_an_edge() {
        let base = Rect::new(nm(0), nm(0), nm(100), nm(100));
        let across = Rect::new(nm(50), nm(-20), nm(150), nm(40));
        let expected = Some(Rect::new(nm(50), nm(0), nm(100), nm(40)));
        assert_eq!(base.intersection(&across), expected);
        assert_eq!(across.intersection(&base), expected);
        let beside = Rect::new(nm(100), nm(0), nm(200), nm(100));
        assert_eq!(base.intersection(&beside), None);
    }

    #[test]
    fn minus_leaves_the_rest_in_disjoint_pieces() {
        let base = Rect::new(nm(0), nm(0), nm(100), nm(100));
        for (cut, pieces, left) in [
            (Rect::new(nm(40), nm(40), nm(60), nm(60)), 4, 10000 - 400),
            (Rect::new(nm(-10), nm(50), nm(110), nm(150)), 1, 5000),
            (Rect::new(nm(90), nm(-5), nm(200), nm(200)), 1, 9000),
            (Rect::new(nm(-5), nm(-5), nm(200), nm(200)), 0, 0),
            (Rect::new(nm(100), nm(0), nm(200), nm(100)), 1, 10000),
            (Rect::new(nm(20), nm(95), nm(30), nm(120)), 3, 10000 - 50),
        ] {
            let rest = base.minus(&cut);
            assert_eq!(rest.len(), pieces, "{cut:?}");
            assert_eq!(area(&rest), left, "{cut:?}");
            for (index, piece) in rest.iter().enumerate() {
                assert!(base.contains(piece) && !piece.overlaps(&cut), "{piece:?}");
                assert!(rest[index + 1..].iter().all(|other| !other.overlaps(piece)));
            }
        }
    }

    #[test]
    fn rect_is_normalised() {
        let r = Rect::new(nm(100), nm(50), nm(0), nm(10));
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (nm(0), nm(10), nm(100), nm(50)));
        assert_eq!(r.width(), nm(100));
        assert_eq!(r.height(), nm(40));
    }

    #[test]
    fn mirror_and_rotation() {
        let r = Rect::new(nm(10), nm(20), nm(30), nm(60));
        let my = r.transform(&Transform::new(Orientation::MY, Point::default()));
        assert_eq!(my, Rect::new(nm(-30), nm(20), nm(-10), nm(60)));
        let mx = r.transform(&Transform::new(Orientation::MX, Point::new(nm(0), nm(100))));
        assert_eq!(mx, Rect::new(nm(10), nm(40), nm(30), nm(80)));
        let r90 = r.transform(&Transform::new(Orientation::R90, Point::default()));
        assert_eq!(r90, Rect::new(nm(-60), nm(10), nm(-20), nm(30)));
    }

    #[test]
    fn gds_angles_match_the_orientation() {
        // reflect about x, then turn: check each against the point map
        for orientation in Orientation::ALL {
            let (reflect, angle) = orientation.gds();
            let (x, y) = (3.0_f64, 7.0_f64);
            let y = if reflect { -y } else { y };
            let (s, c) = angle.to_radians().sin_cos();
            let expected = (x * c - y * s, x * s + y * c);
            let got = orientation.apply(Point::new(nm(3 * 5), nm(7 * 5)));
            assert_eq!(
                (got.x.value() as f64 / 5.0, got.y.value() as f64 / 5.0),
                (expected.0.round(), expected.1.round()),
                "{orientation:?}"
            );
        }
    }

    // (x, y) maps to (a x + b y, c x + d y), written out from the LEF names
    const MATRICES: [(Orientation, [i64; 4]); 8] = [
        (Orientation::R0, [1, 0, 0, 1]),
        (Orientation::R90, [0, -1, 1, 0]),
        (Orientation::R180, [-1, 0, 0, -1]),
        (Orientation::R270, [0, 1, -1, 0]),
        (Orientation::MX, [1, 0, 0, -1]),
        (Orientation::MY, [-1, 0, 0, 1]),
        (Orientation::MXR90, [0, 1, 1, 0]),
        (Orientation::MYR90, [0, -1, -1, 0]),
    ];

    fn product(outer: [i64; 4], inner: [i64; 4]) -> [i64; 4] {
        let [a, b, c, d] = outer;
        let [e, f, g, h] = inner;
        [a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h]
    }

    #[test]
    fn orientations_match_the_hand_table() {
        let point = Point::new(nm(10), nm(25));
        for (orientation, [a, b, c, d]) in MATRICES {
            let expected = Point::new(nm(a * 10 + b * 25), nm(c * 10 + d * 25));
            assert_eq!(orientation.apply(point), expected, "{orientation:?}");
        }
    }

    #[test]
    fn composition_is_the_matrix_product() {
        let mut seen = 0;
        for (outer, outer_matrix) in MATRICES {
            for (inner, inner_matrix) in MATRICES {
                let expected = product(outer_matrix, inner_matrix);
                let (composed, _) = MATRICES
                    .iter()
                    .find(|(_, matrix)| *matrix == expected)
                    .unwrap();
                assert_eq!(outer.after(inner), *composed, "{outer:?} after {inner:?}");
                seen += 1;
            }
        }
        assert_eq!(seen, 64);
    }

    #[test]
    fn composed_transforms_move_points_as_both_in_turn() {
        let inner = Transform::new(Orientation::MXR90, Point::new(nm(100), nm(-40)));
        let outer = Transform::new(Orientation::R270, Point::new(nm(5000), nm(200)));
        // inner: (30, 70) -> (70 + 100, 30 - 40) = (170, -10)
        // outer: (170, -10) -> (-10 + 5000, -170 + 200) = (4990, 30)
        // R270 [0 1; -1 0] times MXR90 [0 1; 1 0] is [1 0; 0 -1], which is MX
        let point = Point::new(nm(30), nm(70));
        assert_eq!(inner.apply(point), Point::new(nm(170), nm(-10)));
        assert_eq!(
            outer.after(&inner).apply(point),
            Point::new(nm(4990), nm(30))
        );
        assert_eq!(
            outer.after(&inner),
            Transform::new(Orientation::MX, Point::new(nm(4960), nm(100)))
        );
        for (a, _) in MATRICES {
            for (b, _) in MATRICES {
                let first = Transform::new(a, Point::new(nm(15), nm(-35)));
                let second = Transform::new(b, Point::new(nm(-220), nm(90)));
                for point in [Point::new(nm(0), nm(0)), Point::new(nm(55), nm(-5))] {
                    assert_eq!(
                        second.after(&first).apply(point),
                        second.apply(first.apply(point)),
                        "{b:?} after {a:?}"
                    );
                }
            }
        }
    }

    #[test]
    fn gds_angles_read_back_as_written() {
        for orientation in Orientation::ALL {
            let (reflected, angle) = orientation.gds();
            assert_eq!(Orientation::from_gds(reflected, angle), Some(orientation));
        }
        assert_eq!(Orientation::from_gds(false, -90.0), Some(Orientation::R270));
        assert_eq!(Orientation::from_gds(true, 450.0), Some(Orientation::MXR90));
        assert_eq!(Orientation::from_gds(false, 360.0), Some(Orientation::R0));
        for angle in [45.0, 89.999, 90.001, 1.0] {
            assert_eq!(Orientation::from_gds(false, angle), None, "{angle}");
            assert_eq!(Orientation::from_gds(true, angle), None, "{angle}");
        }
    }
}
