use crate::shape::{Nm, Rect};

/// A Manhattan area, held as disjoint rectangles: maximal horizontal strips, merged upward where equal.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Region {
    rects: Vec<Rect>,
}

#[derive(Clone, Copy)]
enum Operation {
    Or,
    And,
    Not,
}

impl Region {
    pub fn new() -> Self {
        Region::default()
    }

    pub fn from_rects(rects: impl IntoIterator<Item = Rect>) -> Self {
        let rects: Vec<Rect> = rects.into_iter().filter(|rect| rect.width() > 0 && rect.height() > 0).collect();
        Region::combine(&rects, &[], Operation::Or)
    }

    pub fn rects(&self) -> &[Rect] {
        &self.rects
    }

    pub fn is_empty(&self) -> bool {
        self.rects.is_empty()
    }

    pub fn area(&self) -> i128 {
        self.rects.iter().map(Rect::area).sum()
    }

    pub fn or(&self, other: &Region) -> Region {
        Region::combine(&self.rects, &other.rects, Operation::Or)
    }

    pub fn and(&self, other: &Region) -> Region {
        Region::combine(&self.rects, &other.rects, Operation::And)
    }

    pub fn not(&self, other: &Region) -> Region {
        Region::combine(&self.rects, &other.rects, Operation::Not)
    }

    /// True when every point of other lies in this region.
    pub fn covers(&self, other: &Region) -> bool {
        other.not(self).is_empty()
    }

    // Both operands are cut on the union of their edges, so every elementary cell is wholly in or out of each.
    fn combine(first: &[Rect], second: &[Rect], operation: Operation) -> Region {
        let mut xs: Vec<Nm> = first.iter().chain(second).flat_map(|rect| [rect.x0, rect.x1]).collect();
        let mut ys: Vec<Nm> = first.iter().chain(second).flat_map(|rect| [rect.y0, rect.y1]).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let inside = |rects: &[Rect], x: Nm, y: Nm| rects.iter().any(|rect| rect.x0 <= x && x < rect.x1 && rect.y0 <= y && y < rect.y1);

        let mut strips: Vec<Rect> = Vec::new();
        let mut open: Vec<Rect> = Vec::new();
        for band in ys.windows(2) {
            let mut runs: Vec<(Nm, Nm)> = Vec::new();
            for span in xs.windows(2) {
                let (in_first, in_second) = (inside(first, span[0], band[0]), inside(second, span[0], band[0]));
                let kept = match operation {
                    Operation::Or => in_first || in_second,
                    Operation::And => in_first && in_second,
                    Operation::Not => in_first && !in_second,
                };
                if !kept {
                    continue;
                }
                match runs.last_mut() {
                    Some(run) if run.1 == span[0] => run.1 = span[1],
                    _ => runs.push((span[0], span[1])),
                }
            }

            // Strips of the band below grow upward when this band has the same run
            let mut next = Vec::new();
            for (x0, x1) in runs {
                match open.iter().position(|strip| strip.x0 == x0 && strip.x1 == x1 && strip.y1 == band[0]) {
                    Some(index) => {
                        let mut strip = open.swap_remove(index);
                        strip.y1 = band[1];
                        next.push(strip);
                    }
                    None => next.push(Rect::new(x0, band[0], x1, band[1])),
                }
            }
            strips.append(&mut open);
            open = next;
        }
        strips.append(&mut open);
        strips.sort_by_key(|rect| (rect.y0, rect.x0));
        Region { rects: strips }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn region(rects: &[(Nm, Nm, Nm, Nm)]) -> Region {
        Region::from_rects(rects.iter().map(|&(x0, y0, x1, y1)| Rect::new(x0, y0, x1, y1)))
    }

    #[test]
    fn overlapping_rects_merge_into_disjoint_strips() {
        let merged = region(&[(0, 0, 100, 100), (50, 50, 150, 150)]);
        assert_eq!(merged.area(), 10000 + 10000 - 2500);
        assert_eq!(merged.rects(), &[Rect::new(0, 0, 100, 50), Rect::new(0, 50, 150, 100), Rect::new(50, 100, 150, 150)]);
    }

    #[test]
    fn equal_runs_stack_into_one_rect() {
        assert_eq!(region(&[(0, 0, 100, 50), (0, 50, 100, 100)]).rects(), &[Rect::new(0, 0, 100, 100)]);
    }

    #[test]
    fn and_and_not_split_the_square() {
        let square = region(&[(0, 0, 100, 100)]);
        let right = region(&[(60, -10, 200, 110)]);
        assert_eq!(square.and(&right).rects(), &[Rect::new(60, 0, 100, 100)]);
        assert_eq!(square.not(&right).rects(), &[Rect::new(0, 0, 60, 100)]);
        assert_eq!(right.not(&square).area(), 140 * 120 - 40 * 100);
        assert!(square.covers(&square.and(&right)));
        assert!(!square.covers(&right));
    }

    #[test]
    fn hole_leaves_four_strips_and_empty_inputs_stay_empty() {
        let frame = region(&[(0, 0, 300, 300)]).not(&region(&[(100, 100, 200, 200)]));
        assert_eq!(frame.area(), 90000 - 10000);
        assert_eq!(frame.rects().len(), 4);
        assert!(Region::new().or(&Region::new()).is_empty());
        assert!(region(&[(0, 0, 0, 100)]).is_empty());
    }
}
