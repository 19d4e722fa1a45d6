//! Rectangles in nm and the shapes of one cell.

use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    /// Euclidean gap between two rectangles, 0 where they touch or overlap.
    pub fn gap(&self, other: &Rect) -> f64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0) as f64;
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }

    /// True where the two share area or an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
            && (self.x0 < other.x1 && other.x0 < self.x1 || self.y0 < other.y1 && other.y0 < self.y1)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && other.x1 <= self.x1 && self.y0 <= other.y0 && other.y1 <= self.y1
    }

    /// The rectangle that the two make together, where they make one.
    pub fn join(&self, other: &Rect) -> Option<Rect> {
        let same_x = self.x0 == other.x0 && self.x1 == other.x1;
        let same_y = self.y0 == other.y0 && self.y1 == other.y1;
        let meet_y = self.y0 <= other.y1 && other.y0 <= self.y1;
        let meet_x = self.x0 <= other.x1 && other.x0 <= self.x1;
        if (same_x && meet_y) || (same_y && meet_x) {
            Some(Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1)))
        } else {
            None
        }
    }

    /// The mirror image across the line x = y.
    pub fn transposed(&self) -> Rect {
        Rect { x0: self.y0, y0: self.x0, x1: self.y1, y1: self.x1 }
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
}

/// The same area as `rects` in fewer rectangles: repeats and rectangles lying inside another go,
/// and two that make one rectangle together are joined, until nothing changes.
pub fn cover(rects: &[Rect]) -> Vec<Rect> {
    let mut out: Vec<Rect> = rects.to_vec();
    out.sort();
    out.dedup();
    loop {
        let inside = (0..out.len()).find(|&i| (0..out.len()).any(|j| j != i && out[j].contains(&out[i])));
        if let Some(i) = inside {
            out.remove(i);
            continue;
        }
        let mut joined = None;
        'search: for i in 0..out.len() {
            for j in i + 1..out.len() {
                if let Some(r) = out[i].join(&out[j]) {
                    joined = Some((i, j, r));
                    break 'search;
                }
            }
        }
        match joined {
            Some((i, j, r)) => {
                out.remove(j);
                out[i] = r;
            }
            None => break,
        }
    }
    out.sort();
    out
}

/// Area of a union of rectangles.
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort();
    xs.dedup();
    let mut area = 0;
    for pair in xs.windows(2) {
        let mut spans: Vec<(i64, i64)> = rects.iter().filter(|r| r.x0 <= pair[0] && pair[1] <= r.x1).map(|r| (r.y0, r.y1)).collect();
        spans.sort();
        let mut covered = 0;
        let mut reach = i64::MIN;
        for (y0, y1) in spans {
            covered += (y1 - y0.max(reach)).max(0);
            reach = reach.max(y1);
        }
        area += covered * (pair[1] - pair[0]);
    }
    area
}

/// Closer than `space` and not one shape: a spacing conflict between different nets.
pub fn too_close(a: &Rect, b: &Rect, space: i64) -> bool {
    a.overlaps(b) || a.touches(b) || a.gap(b) < space as f64
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Label {
    pub layer: String,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// Shapes keyed by the deck's layer names (activ_drw, metal1_pin, ...), with the net of each metal shape.
#[derive(Debug, Clone, Default)]
pub struct Shapes {
    pub layers: BTreeMap<String, Vec<(Rect, Option<String>)>>,
    pub labels: Vec<Label>,
}

impl Shapes {
    pub fn add(&mut self, layer: &str, rect: Rect, net: Option<&str>) {
        self.layers
            .entry(layer.to_string())
            .or_default()
            .push((rect, net.map(str::to_string)));
    }

    pub fn label(&mut self, layer: &str, text: &str, x: i64, y: i64) {
        self.labels.push(Label { layer: layer.to_string(), text: text.to_string(), x, y });
    }

    pub fn on(&self, layer: &str) -> impl Iterator<Item = &(Rect, Option<String>)> {
        self.layers.get(layer).into_iter().flatten()
    }

    /// Sorted and without repeats, so the written files do not depend on the order of building.
    pub fn normalise(&mut self) {
        for shapes in self.layers.values_mut() {
            shapes.sort();
            shapes.dedup();
        }
        self.labels.sort();
        self.labels.dedup();
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gaps() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(a.gap(&Rect::new(280, 0, 300, 100)), 180.0);
        assert_eq!(a.gap(&Rect::new(130, 140, 200, 200)), 50.0);
        assert!(too_close(&a, &Rect::new(279, 0, 300, 10), 180));
        assert!(!too_close(&a, &Rect::new(280, 0, 300, 10), 180));
        assert!(too_close(&a, &Rect::new(100, 0, 300, 10), 180));
        assert!(a.touches(&Rect::new(100, 50, 200, 60)));
        assert!(!a.touches(&Rect::new(100, 100, 200, 160)));
    }

    #[test]
    fn union_area_by_hand() {
        // two 200 x 100 overlapping by 50 in x, and one inside the first
        let rects = [Rect::new(0, 0, 200, 100), Rect::new(150, 0, 350, 100), Rect::new(10, 10, 20, 20)];
        assert_eq!(union_area(&rects), 35_000);
        assert_eq!(union_area(&[]), 0);
    }

    #[test]
    fn cover_drops_repeats_and_inner_rectangles() {
        let bar = Rect::new(0, 0, 100, 20);
        let inner = Rect::new(10, 5, 90, 15);
        let post = Rect::new(40, 0, 60, 200);
        assert_eq!(cover(&[bar, inner, bar, post]), [bar, post]);
        assert_eq!(cover(&[post, inner, bar]), [bar, post]);
    }

    #[test]
    fn cover_joins_pieces_of_one_rectangle() {
        // three pieces of one wire, one overlapping and one only touching
        let pieces = [Rect::new(0, 0, 50, 20), Rect::new(40, 0, 120, 20), Rect::new(120, 0, 200, 20)];
        assert_eq!(cover(&pieces), [Rect::new(0, 0, 200, 20)]);
        let mut reversed = pieces;
        reversed.reverse();
        assert_eq!(cover(&reversed), [Rect::new(0, 0, 200, 20)]);
        // an L stays two rectangles, and pieces only meeting at a corner stay apart
        let l = [Rect::new(0, 0, 100, 20), Rect::new(0, 0, 20, 100)];
        assert_eq!(cover(&l).len(), 2);
        let corner = [Rect::new(0, 0, 10, 10), Rect::new(10, 10, 20, 20)];
        assert_eq!(cover(&corner).len(), 2);
    }
}
