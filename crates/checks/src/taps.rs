//! wells.taps: in placed rows, every point of every cell's diffusion within the template's tap reach of a tap of
//! the same well.

use std::cmp::Ordering;
use std::collections::{BinaryHeap, HashMap};

use geometry::layer;
use geometry::shape::{microns, Nm, Rect, Transform};
use geometry::{Region, Template};

use crate::grid::{outline, raw_rects, root};
use crate::library::{CellViews, GdsView};
use crate::rows::{self, Rows};
use crate::verdict::{Place, Verdict};
use crate::{Context, Judged};

/// Splits allowed for one diffusion shape before its distance is given up as undecided.
pub const SPLIT_CAP: usize = 100_000;

/// The search stops once the largest distance is known to this, in nm.
const RESOLUTION_NM: f64 = 0.01;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Decision {
    Within,
    Beyond,
    Undecided,
}

/// The point of a diffusion shape farthest from its nearest tap.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Farthest {
    /// Distance in nm from `point` to its nearest tap, the largest found
    pub distance: f64,
    pub point: (f64, f64),
    /// No point of the shape lies farther than this from its nearest tap, in nm
    pub bound: f64,
    pub decision: Decision,
    pub splits: usize,
}

fn gap(value: f64, low: Nm, high: Nm) -> f64 {
    if value < low as f64 {
        low as f64 - value
    } else if value > high as f64 {
        value - high as f64
    } else {
        0.0
    }
}

fn squared(x: f64, y: f64, tap: &Rect) -> f64 {
    let (dx, dy) = (gap(x, tap.x0, tap.x1), gap(y, tap.y0, tap.y1));
    dx * dx + dy * dy
}

/// Squared distance from a point to its nearest tap.
pub fn nearest(x: f64, y: f64, taps: &[Rect]) -> f64 {
    taps.iter().map(|tap| squared(x, y, tap)).fold(f64::INFINITY, f64::min)
}

#[derive(Clone, Copy, Debug)]
struct Piece {
    x0: f64,
    y0: f64,
    x1: f64,
    y1: f64,
    bound: f64,
}

impl Piece {
    fn new(x0: f64, y0: f64, x1: f64, y1: f64, taps: &[Rect]) -> Piece {
        let corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)];
        // The distance to one tap is convex, so over the piece it peaks at a corner.
        let bound = taps.iter().map(|tap| corners.iter().map(|(x, y)| squared(*x, *y, tap)).fold(0.0, f64::max)).fold(f64::INFINITY, f64::min);
        Piece { x0, y0, x1, y1, bound }
    }
}

impl PartialEq for Piece {
    fn eq(&self, other: &Self) -> bool {
        self.bound.total_cmp(&other.bound) == Ordering::Equal
    }
}

impl Eq for Piece {}

impl PartialOrd for Piece {
    fn partial_cmp(&self, other: &Self) -> Option<Ordering> {
        Some(self.cmp(other))
    }
}

impl Ord for Piece {
    fn cmp(&self, other: &Self) -> Ordering {
        self.bound.total_cmp(&other.bound)
    }
}

/// Branch and bound over pieces of the shape for the largest distance to the nearest tap. A piece is split
/// while its bound (the least over taps of its farthest corner) may still beat the largest distance found.
pub fn farthest(shape: &Rect, taps: &[Rect], reach: Nm, cap: usize) -> Farthest {
    let (x0, y0, x1, y1) = (shape.x0 as f64, shape.y0 as f64, shape.x1 as f64, shape.y1 as f64);
    let whole = Piece::new(x0, y0, x1, y1, taps);

    // taps that lie farther from every point than some tap's farthest corner can never be the nearest
    let near: Vec<Rect> = taps
        .iter()
        .filter(|tap| tap.gap_squared(shape) as f64 <= whole.bound)
        .copied()
        .collect();

    let limit = (reach as f64).powi(2);
    let mut best = (f64::NEG_INFINITY, (x0, y0));
    let look = |x: f64, y: f64, best: &mut (f64, (f64, f64))| {
        let value = nearest(x, y, &near);
        if value > best.0 {
            *best = (value, (x, y));
        }
    };
    for (x, y) in [(x1, y1), (x1, y0), (x0, y1), (x0, y0), ((x0 + x1) / 2.0, (y0 + y1) / 2.0)] {
        look(x, y, &mut best);
    }

    let mut heap = BinaryHeap::from([Piece::new(x0, y0, x1, y1, &near)]);
    let mut splits = 0;
    loop {
        let top = heap.peek().map_or(best.0, |piece| piece.bound.max(best.0));
        let decision = if best.0 > limit {
            Decision::Beyond
        } else if top <= limit {
            Decision::Within
        } else {
            Decision::Undecided
        };
        let settled = top.sqrt() - best.0.sqrt() <= RESOLUTION_NM;
        if (decision != Decision::Undecided && settled) || splits >= cap {
            return Farthest { distance: best.0.sqrt(), point: best.1, bound: top.sqrt(), decision, splits };
        }

        let piece = heap.pop().expect("an unsettled search holds a piece");
        splits += 1;
        let halves = if piece.x1 - piece.x0 >= piece.y1 - piece.y0 {
            let middle = (piece.x0 + piece.x1) / 2.0;
            look(middle, piece.y0, &mut best);
            look(middle, piece.y1, &mut best);
            [(piece.x0, piece.y0, middle, piece.y1), (middle, piece.y0, piece.x1, piece.y1)]
        } else {
            let middle = (piece.y0 + piece.y1) / 2.0;
            look(piece.x0, middle, &mut best);
            look(piece.x1, middle, &mut best);
            [(piece.x0, piece.y0, piece.x1, middle), (piece.x0, middle, piece.x1, piece.y1)]
        };
        for (a, b, c, d) in halves {
            look((a + c) / 2.0, (b + d) / 2.0, &mut best);
            let half = Piece::new(a, b, c, d, &near);
            if half.bound > best.0 {
                heap.push(half);
            }
        }
    }
}

/// The taps, sorted by their bottom edge, that can be the nearest to some point of a shape. Taps within twice the
/// reach of the shape are taken; where one of them lies wholly within that distance of every point of the shape, no
/// tap outside can be nearer to any point, and otherwise every tap is taken.
pub fn nearby(shape: &Rect, sorted: &[Rect], reach: Nm) -> Vec<Rect> {
    let window = 2 * reach;
    let tallest = sorted.iter().map(Rect::height).max().unwrap_or(0);
    let start = sorted.partition_point(|tap| tap.y0 < shape.y0 - window - tallest);
    let near: Vec<Rect> = sorted[start..]
        .iter()
        .take_while(|tap| tap.y0 <= shape.y1 + window)
        .filter(|tap| tap.gap_squared(shape) <= (window as i128).pow(2))
        .copied()
        .collect();
    let corners = shape.points();
    let enough = near.iter().any(|tap| corners.iter().all(|corner| squared(corner.x as f64, corner.y as f64, tap) <= (window as f64).powi(2)));
    if enough { near } else { sorted.to_vec() }
}

/// A cell's shapes, from the lower-left corner of its box.
struct Drawn {
    width: Nm,
    height: Nm,
    diffusion: Vec<Rect>,
    taps: Vec<Rect>,
    nwell: Vec<Rect>,
}

fn drawn(view: &GdsView, template: &Template) -> Result<Drawn, String> {
    let shown = |error: String| format!("GDS {}: {error}", view.file);
    let (outer, _) = outline(&view.structure, view.metres, template).map_err(shown)?;
    let shift = Transform::shift(-outer.x0, -outer.y0);
    let on = |layer| raw_rects(&view.structure, view.metres, layer).map(|rects| rects.iter().map(|rect| shift.rect(rect)).collect::<Vec<_>>()).map_err(shown);
    Ok(Drawn { width: outer.width(), height: outer.height(), diffusion: on(layer::DIFF)?, taps: on(layer::TAP)?, nwell: on(layer::NWELL)? })
}

/// Rectangles sorted by their low edge along the longer side of the rows, for the ones that may touch a query.
/// A tall column of short rows, as the arrays of the kit's cells make, is swept in y.
struct Sweep<'a> {
    rects: &'a [Rect],
    order: Vec<usize>,
    widest: Nm,
    upward: bool,
}

impl<'a> Sweep<'a> {
    fn new(rects: &'a [Rect]) -> Sweep<'a> {
        let spread = |low: fn(&Rect) -> Nm, high: fn(&Rect) -> Nm| rects.iter().map(high).max().unwrap_or(0) - rects.iter().map(low).min().unwrap_or(0);
        let upward = spread(|rect| rect.y0, |rect| rect.y1) > spread(|rect| rect.x0, |rect| rect.x1);
        let low = |rect: &Rect| if upward { rect.y0 } else { rect.x0 };
        let mut order: Vec<usize> = (0..rects.len()).collect();
        order.sort_by_key(|index| low(&rects[*index]));
        let widest = rects.iter().map(|rect| if upward { rect.height() } else { rect.width() }).max().unwrap_or(0);
        Sweep { rects, order, widest, upward }
    }

    fn near(&self, query: &Rect) -> impl Iterator<Item = usize> + '_ {
        let low = |rect: &Rect| if self.upward { rect.y0 } else { rect.x0 };
        let (start, end) = if self.upward { (query.y0, query.y1) } else { (query.x0, query.x1) };
        let first = self.order.partition_point(|index| low(&self.rects[*index]) < start - self.widest);
        let last = self.order.partition_point(|index| low(&self.rects[*index]) <= end);
        self.order[first..last].iter().copied()
    }
}

/// The connected nwell region of each nwell rectangle, touching edges included.
fn regions(nwell: &[Rect]) -> Vec<usize> {
    let sweep = Sweep::new(nwell);
    let mut owner: Vec<usize> = (0..nwell.len()).collect();
    for index in 0..nwell.len() {
        for other in sweep.near(&nwell[index]) {
            if other != index && nwell[index].connects(&nwell[other]) {
                let (a, b) = (root(&mut owner, index), root(&mut owner, other));
                owner[a] = b;
            }
        }
    }
    (0..nwell.len()).map(|index| root(&mut owner, index)).collect()
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Well {
    Outside,
    Inside(usize),
    Across,
}

/// Where a shape lies against the placed nwell: wholly outside, wholly inside one region, or across an edge.
fn well_of(shape: &Rect, nwell: &[Rect], sweep: &Sweep, region: &[usize]) -> Well {
    let touching: Vec<usize> = sweep.near(shape).filter(|index| nwell[*index].overlaps(shape)).collect();
    if touching.is_empty() {
        return Well::Outside;
    }
    let cover = Region::from_rects(touching.iter().map(|index| nwell[*index]));
    if cover.covers(&Region::from_rects([*shape])) {
        Well::Inside(region[touching[0]])
    } else {
        Well::Across
    }
}

/// The worst diffusion point of one cell, or of one row file.
#[derive(Clone, Debug)]
struct Worst {
    distance: f64,
    point: (f64, f64),
    instance: String,
    cell: usize,
    file: String,
    tap: &'static str,
}

#[derive(Default)]
struct Tally {
    placements: usize,
    /// Placements with a diffusion point beyond reach, by file and number
    beyond: Vec<(String, usize)>,
    problems: Vec<String>,
    undecided: Vec<String>,
    worst: Option<Worst>,
}

fn keep_worse(slot: &mut Option<Worst>, found: &Worst) {
    if slot.as_ref().is_none_or(|held| found.distance > held.distance) {
        *slot = Some(found.clone());
    }
}

fn point_um(value: f64) -> f64 {
    value.round() / 1000.0
}

/// Distance and excess in um with three decimals, more where the excess would show as zero.
fn figures(distance: f64, reach: Nm) -> (String, String) {
    let excess = distance - reach as f64;
    let mut places = 3;
    while places < 6 && format!("{:.*}", places, excess / 1000.0).trim_start_matches(['-', '0', '.']).is_empty() {
        places += 1;
    }
    (format!("{:.*}", places, distance / 1000.0), format!("{:.*}", places, excess / 1000.0))
}

fn shown_rect(rect: &Rect) -> String {
    format!("({}, {}) to ({}, {}) um", microns(rect.x0), microns(rect.y0), microns(rect.x1), microns(rect.y1))
}

/// Every placement of one row file: its cells' counts go to the tallies, and the file's worst point is returned.
fn judge_file(rows: &Rows, index: &HashMap<&str, usize>, cells: &[Option<Drawn>], reach: Nm, tallies: &mut [Tally]) -> Option<Worst> {
    let mut nwell = Vec::new();
    let mut taps: Vec<(Rect, usize)> = Vec::new();
    let mut diffusion: Vec<(Rect, usize)> = Vec::new();
    for (number, placement) in rows.placements.iter().enumerate() {
        let cell = index[placement.cell.as_str()];
        tallies[cell].placements += 1;
        let Some(shapes) = &cells[cell] else { continue };
        let place = Transform::place(placement.orientation, placement.at.x, placement.at.y, shapes.width, shapes.height);
        nwell.extend(shapes.nwell.iter().map(|rect| place.rect(rect)));
        taps.extend(shapes.taps.iter().map(|rect| (place.rect(rect), number)));
        diffusion.extend(shapes.diffusion.iter().map(|rect| (place.rect(rect), number)));
    }

    let sweep = Sweep::new(&nwell);
    let region = regions(&nwell);
    let owner = |number: usize| &rows.placements[number];
    let cell_of = |number: usize| index[owner(number).cell.as_str()];
    let across = |tally: &mut Tally, number: usize, what: &str, rect: &Rect| {
        tally.problems.push(format!("{} in {}: {what} {} lies partly inside and partly outside nwell", owner(number).instance, rows.file, shown_rect(rect)));
    };

    let mut ntaps: HashMap<usize, Vec<Rect>> = HashMap::new();
    let mut ptaps = Vec::new();
    for (rect, number) in &taps {
        match well_of(rect, &nwell, &sweep, &region) {
            Well::Outside => ptaps.push(*rect),
            Well::Inside(found) => ntaps.entry(found).or_default().push(*rect),
            Well::Across => across(&mut tallies[cell_of(*number)], *number, "tap", rect),
        }
    }
    ptaps.sort_unstable_by_key(|rect| rect.y0);
    for list in ntaps.values_mut() {
        list.sort_unstable_by_key(|rect| rect.y0);
    }

    let none = Vec::new();
    let mut worst_of_file: Option<Worst> = None;
    for (rect, number) in &diffusion {
        let tally = &mut tallies[cell_of(*number)];
        let (candidates, kind, well) = match well_of(rect, &nwell, &sweep, &region) {
            Well::Outside => (&ptaps, "ptap", "the substrate"),
            Well::Inside(found) => (ntaps.get(&found).unwrap_or(&none), "ntap", "its nwell"),
            Well::Across => {
                across(tally, *number, "diffusion", rect);
                continue;
            }
        };
        if candidates.is_empty() {
            tally.problems.push(format!("{} in {}: diffusion {} has no {kind} in {well}", owner(*number).instance, rows.file, shown_rect(rect)));
            continue;
        }
        let found = farthest(rect, &nearby(rect, candidates, reach), reach, SPLIT_CAP);
        if found.decision == Decision::Undecided {
            tally.undecided.push(format!(
                "{} in {}: the tap distance of diffusion {} is undecided after {} splits, between {:.4} and {:.4} um",
                owner(*number).instance, rows.file, shown_rect(rect), found.splits, found.distance / 1000.0, found.bound / 1000.0
            ));
        }
        if found.distance > reach as f64 && !tally.beyond.contains(&(rows.file.clone(), *number)) {
            tally.beyond.push((rows.file.clone(), *number));
        }
        let worst = Worst { distance: found.distance, point: found.point, instance: owner(*number).instance.clone(), cell: cell_of(*number), file: rows.file.clone(), tap: kind };
        keep_worse(&mut tally.worst, &worst);
        keep_worse(&mut worst_of_file, &worst);
    }
    worst_of_file
}

pub fn reach(context: &Context, cells: &[CellViews]) -> Judged {
    let mut verdicts: Vec<Verdict> = cells.iter().map(|cell| Verdict::new(&context.library, &cell.entry.name, "wells.taps")).collect();
    let mut notes = Vec::new();
    let template = match &context.template {
        Ok(template) => template,
        Err(error) => {
            verdicts.iter_mut().for_each(|verdict| verdict.fail(error.clone()));
            return Judged { verdicts, notes };
        }
    };
    let reach = template.tap_reach;
    for verdict in &mut verdicts {
        verdict.bound("tap_reach_um_max", microns(reach));
    }
    if context.rows.is_empty() {
        verdicts.iter_mut().for_each(|verdict| verdict.fail("the manifest names no rows to place the cells in"));
        return Judged { verdicts, notes };
    }

    // row files
    let index: HashMap<&str, usize> = cells.iter().enumerate().map(|(number, cell)| (cell.entry.name.as_str(), number)).collect();
    let mut files = Vec::new();
    for path in &context.rows {
        let read = rows::read(path, template.grid.step).and_then(|found| match found.placements.iter().find(|placement| !index.contains_key(placement.cell.as_str())) {
            Some(stranger) => Err(format!("{} line {}: instance {} places {}, which is not a cell of the library", found.file, stranger.line, stranger.instance, stranger.cell)),
            None => Ok(found),
        });
        match read {
            Ok(found) => files.push(found),
            Err(error) => {
                verdicts.iter_mut().for_each(|verdict| verdict.fail(error.clone()));
                notes.push(format!("{}: not judged", path.display()));
            }
        }
    }

    // cell shapes
    let mut shapes = Vec::new();
    for (cell, verdict) in cells.iter().zip(verdicts.iter_mut()) {
        verdict.readers.insert("rows".into(), "own".into());
        let found = match &cell.gds {
            Err(error) => Err(error.clone()),
            Ok(view) => {
                verdict.readers.insert("gds".into(), view.reader.clone());
                drawn(view, template)
            }
        };
        shapes.push(found.map_err(|error| verdict.fail(error)).ok());
    }

    let mut tallies: Vec<Tally> = cells.iter().map(|_| Tally::default()).collect();
    for rows in &files {
        let before: Vec<usize> = tallies.iter().map(|tally| tally.placements).collect();
        let worst = judge_file(rows, &index, &shapes, reach, &mut tallies);
        let used = tallies.iter().zip(&before).filter(|(tally, count)| tally.placements > **count).count();
        let mut note = format!("{}: {} placements of {used} cells", rows.file, rows.placements.len());
        match worst {
            Some(worst) => note += &format!(", largest distance {:.3} um ({} {})", worst.distance / 1000.0, cells[worst.cell].entry.name, worst.instance),
            None => note += ", none with diffusion",
        }
        notes.push(note);
    }

    let listed: Vec<String> = context.rows.iter().map(|path| path.display().to_string()).collect();
    for ((tally, verdict), shapes) in tallies.iter().zip(verdicts.iter_mut()).zip(&shapes) {
        verdict.measure("placements", tally.placements as f64);
        verdict.measure("placements_beyond_reach", tally.beyond.len() as f64);
        // a cell without diffusion has nothing to reach a tap from, wherever it is placed
        let bare = shapes.as_ref().is_some_and(|drawn| drawn.diffusion.is_empty());
        if tally.placements == 0 && !bare {
            verdict.fail(format!("placed in no row of {}", listed.join(" or ")));
        }
        for problem in &tally.problems {
            verdict.fail(problem.clone());
        }
        if let Some(worst) = &tally.worst {
            verdict.measure("largest_distance_um", (worst.distance * 10.0).round() / 10_000.0);
            let (x, y) = (point_um(worst.point.0), point_um(worst.point.1));
            let (distance, excess) = figures(worst.distance, reach);
            if worst.distance > reach as f64 {
                verdict.fail(format!(
                    "{} of {} placements beyond reach, worst {} in {}: diffusion at ({x}, {y}) um lies {distance} um from the nearest tap of its well, {excess} um beyond the {} um reach",
                    tally.beyond.len(),
                    tally.placements,
                    worst.instance,
                    worst.file,
                    microns(reach)
                ));
            }
            verdict.places.push(Place::point(&format!("rows {}", worst.file), layer::DIFF.name, x, y, format!("{}, {distance} um from the nearest {}", worst.instance, worst.tap)));
        }
        for undecided in &tally.undecided {
            verdict.fail(undecided.clone());
        }
    }
    Judged { verdicts, notes }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn level(x0: Nm, x1: Nm) -> Rect {
        Rect::new(x0, 0, x1, 400)
    }

    #[test]
    fn exactly_at_reach_passes_and_five_nanometres_over_fails() {
        let tap = Rect::new(-170, -100, 0, 500);
        let found = farthest(&level(100, 15_000), &[tap], 15_000, SPLIT_CAP);
        assert_eq!((found.decision, found.distance, found.point), (Decision::Within, 15_000.0, (15_000.0, 400.0)));
        let found = farthest(&level(100, 15_005), &[tap], 15_000, SPLIT_CAP);
        assert_eq!((found.decision, found.distance), (Decision::Beyond, 15_005.0));
        assert_eq!(figures(found.distance, 15_000), ("15.005".to_string(), "0.005".to_string()));
    }

    #[test]
    fn corner_off_the_diagonal_counts_by_its_hypotenuse() {
        // 9 and 12 um from the tap's corner make 15 um exactly; 5 nm further in x does not
        let tap = Rect::new(-170, -415, 0, 0);
        let found = farthest(&Rect::new(0, 0, 9_000, 12_000), &[tap], 15_000, SPLIT_CAP);
        assert_eq!((found.decision, found.distance), (Decision::Within, 15_000.0));
        let found = farthest(&Rect::new(0, 0, 9_005, 12_000), &[tap], 15_000, SPLIT_CAP);
        assert_eq!(found.decision, Decision::Beyond);
        assert!((found.distance - (9_005.0f64.powi(2) + 12_000.0f64.powi(2)).sqrt()).abs() < 1e-9);
    }

    #[test]
    fn nearest_of_two_taps_in_either_order() {
        // from (0, 0): 3 um to the near tap, 4 um to the far one
        let near = Rect::new(3_000, -100, 3_200, 100);
        let far = Rect::new(-4_200, -100, -4_000, 100);
        assert_eq!(nearest(0.0, 0.0, &[near, far]), 9e6);
        assert_eq!(nearest(0.0, 0.0, &[far, near]), 9e6);
        let shape = level(-100, 100);
        assert_eq!(farthest(&shape, &[near, far], 15_000, SPLIT_CAP), farthest(&shape, &[far, near], 15_000, SPLIT_CAP));
    }

    #[test]
    fn largest_distance_lies_inside_between_two_taps() {
        // taps end at 0 and start at 20.2 um; every corner is 0.1 um from one, the middle 10.1 um from both
        let taps = [Rect::new(-170, -100, 0, 500), Rect::new(20_200, -100, 20_370, 500)];
        let found = farthest(&Rect::new(100, 0, 20_100, 400), &taps, 15_000, SPLIT_CAP);
        assert_eq!(found.decision, Decision::Within);
        assert!((found.distance - 10_100.0).abs() <= RESOLUTION_NM, "{found:?}");
        assert!((found.point.0 - 10_100.0).abs() < 1.0, "{found:?}");
        assert!(found.bound - found.distance <= RESOLUTION_NM);
    }

    #[test]
    fn cap_leaves_the_search_undecided() {
        // x = 15 um lies exactly at reach from both taps, and no cut of 0.1 to 29 um lands on it
        let taps = [Rect::new(-170, -100, 0, 500), Rect::new(30_000, -100, 30_170, 500)];
        let found = farthest(&Rect::new(100, 0, 29_000, 400), &taps, 15_000, 200);
        assert_eq!((found.decision, found.splits), (Decision::Undecided, 200));
    }

    #[test]
    fn excess_below_a_nanometre_shows_more_places() {
        assert_eq!(figures(15_000.334, 15_000), ("15.0003".to_string(), "0.0003".to_string()));
        assert_eq!(figures(7_135.2, 15_000).0, "7.135");
    }

    #[test]
    fn nwell_regions_join_where_they_touch() {
        let nwell = [Rect::new(0, 0, 100, 100), Rect::new(300, 0, 400, 100), Rect::new(100, 50, 300, 60), Rect::new(500, 0, 600, 100)];
        let region = regions(&nwell);
        assert_eq!(region[0], region[1]);
        assert_eq!(region[0], region[2]);
        assert_ne!(region[0], region[3]);
        let sweep = Sweep::new(&nwell);
        assert_eq!(well_of(&Rect::new(10, 10, 90, 90), &nwell, &sweep, &region), Well::Inside(region[0]));
        assert_eq!(well_of(&Rect::new(10, 10, 90, 190), &nwell, &sweep, &region), Well::Across);
        assert_eq!(well_of(&Rect::new(10, 100, 90, 190), &nwell, &sweep, &region), Well::Outside);
    }
}
