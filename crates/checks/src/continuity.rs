//! abutment.continuity: every ordered pair of cells abutted in N, FN, S and FS, with rails, nwell and the
//! implant band continuous across the join.

use std::collections::HashMap;

use geometry::layer::{self, Layer};
use geometry::shape::{microns, Nm, Orientation, Point, Rect, Transform};
use geometry::template::WellPlan;
use geometry::{Region, Template};

use crate::grid::{boxes, off_row, outline, rail_room, raw_rects};
use crate::library::CellViews;
use crate::rows::word;
use crate::verdict::{um2, Place, Verdict};
use crate::{Context, Judged};

const ORIENTATIONS: [Orientation; 4] = [Orientation::N, Orientation::FN, Orientation::S, Orientation::FS];

/// The rows a pair is joined in, with the orientations each cell may take there.
const ROWS: [(&str, [Orientation; 2]); 2] = [("an N row", [Orientation::N, Orientation::FN]), ("a flipped row", [Orientation::S, Orientation::FS])];

fn slot(orientation: Orientation) -> usize {
    ORIENTATIONS.iter().position(|each| *each == orientation).unwrap()
}

/// Layers judged together at a join, and the y spans they must fill there in an N row.
pub struct Group {
    pub name: String,
    pub layers: Vec<Layer>,
    pub band: Vec<(Nm, Nm)>,
}

/// Rails on the template's rail layer, nwell, and nsdm with psdm as one band, all from the logic plan.
pub fn groups(template: &Template) -> Vec<Group> {
    groups_of(template, &template.logic)
}

/// The same groups with the bands of one class's plan.
pub fn groups_of(template: &Template, plan: &WellPlan) -> Vec<Group> {
    let half = template.rail_width / 2;
    let rails = vec![(-half, template.rail_width - half), (template.height - half, template.height + template.rail_width - half)];
    let implants = plan.nsdm.iter().chain(&plan.psdm).copied().collect();
    vec![
        Group { name: template.rail_layer.carrier.name.into(), layers: vec![template.rail_layer.carrier], band: rails },
        Group { name: layer::NWELL.name.into(), layers: vec![layer::NWELL], band: vec![plan.nwell] },
        Group { name: format!("{} with {}", layer::NSDM.name, layer::PSDM.name), layers: vec![layer::NSDM, layer::PSDM], band: implants },
    ]
}

/// The bands at a join: each cell's side of the strip takes the bands of its own class.
fn expected_at(left: &Group, right: &Group, template: &Template, flipped: bool, (x0, x1): (Nm, Nm)) -> Region {
    expected(left, template, flipped, (x0, 0)).or(&expected(right, template, flipped, (0, x1)))
}

/// What a group must be inside the strip from x0 to x1 about a join at x = 0.
pub fn expected(group: &Group, template: &Template, flipped: bool, (x0, x1): (Nm, Nm)) -> Region {
    Region::from_rects(group.band.iter().map(|&(bottom, top)| match flipped {
        false => Rect::new(x0, bottom, x1, top),
        true => Rect::new(x0, template.height - top, x1, template.height - bottom),
    }))
}

/// The parts of shapes between x0 and x1.
fn clip(rects: &[Rect], (x0, x1): (Nm, Nm)) -> impl Iterator<Item = Rect> + '_ {
    rects.iter().filter_map(move |rect| {
        let (left, right) = (rect.x0.max(x0), rect.x1.min(x1));
        (left < right).then(|| Rect::new(left, rect.y0, right, rect.y1))
    })
}

/// One edge of a cell in one orientation: its shapes by group, moved so that the edge is x = 0, and how far
/// each group reaches across the edge.
struct Edge {
    shapes: Vec<Vec<Rect>>,
    reach: Vec<Nm>,
    /// Edges that hold the same shapes near the join share an id, and so share their judgements
    id: usize,
}

impl Edge {
    fn new(placed: &[Vec<Rect>], at: Nm, outward: Nm) -> Edge {
        let shapes: Vec<Vec<Rect>> = placed.iter().map(|rects| rects.iter().map(|rect| Rect::new(rect.x0 - at, rect.y0, rect.x1 - at, rect.y1)).collect()).collect();
        let reach = shapes.iter().map(|rects| rects.iter().map(|rect| (rect.x0 * outward).max(rect.x1 * outward)).max().unwrap_or(0).max(0)).collect();
        Edge { shapes, reach, id: 0 }
    }
}

struct Edges {
    left: Edge,
    right: Edge,
}

/// One cell as the joins see it: its box and its edges in every orientation.
struct Profile {
    file: String,
    reader: String,
    /// 0 for the logic plan, 1 for the tap plan
    class: usize,
    cell_box: Rect,
    edges: Vec<Edges>,
}

impl Profile {
    fn read(cell: &CellViews, template: &Template, groups: &[Group]) -> Result<Profile, String> {
        let view = cell.gds.as_ref().map_err(Clone::clone)?;
        let fault = |error: String| format!("GDS {}: {error}", view.file);
        let (cell_box, _) = outline(&view.structure, view.metres, template).map_err(fault)?;
        if let Some(reason) = boxes(&view.structure, view.metres, template).ok().and_then(|found| off_row(&found, template)) {
            return Err(format!("{reason}, so it is not joined in the row"));
        }

        // shapes by group, with the box's lower-left corner at the origin
        let mut shapes = Vec::new();
        for group in groups {
            let mut rects = Vec::new();
            for on in &group.layers {
                let drawn = raw_rects(&view.structure, view.metres, *on).map_err(fault)?;
                rects.extend(drawn.iter().map(|rect| Rect::new(rect.x0 - cell_box.x0, rect.y0 - cell_box.y0, rect.x1 - cell_box.x0, rect.y1 - cell_box.y0)));
            }
            shapes.push(rects);
        }

        let (width, height) = (cell_box.width(), cell_box.height());
        let edges = ORIENTATIONS
            .iter()
            .map(|orientation| {
                let place = Transform::place(*orientation, 0, 0, width, height);
                let placed: Vec<Vec<Rect>> = shapes.iter().map(|rects| rects.iter().map(|rect| place.rect(rect)).collect()).collect();
                Edges { left: Edge::new(&placed, 0, -1), right: Edge::new(&placed, width, 1) }
            })
            .collect();
        let class = usize::from(cell.entry.wells == "tap");
        Ok(Profile { file: view.file.clone(), reader: view.reader.clone(), class, cell_box, edges })
    }

    /// A rectangle about a join back in the cell's own coordinates, for the cell placed on the given side.
    fn own(&self, rect: &Rect, orientation: Orientation, on_left: bool) -> Rect {
        let (width, height) = (self.cell_box.width(), self.cell_box.height());
        let shift = if on_left { width } else { 0 };
        let place = Transform::place(orientation, 0, 0, width, height);
        // Every orientation's mirror is its own inverse, so the placement is undone by shifting back and mirroring again.
        let mirror = Transform { orientation, dx: 0, dy: 0 };
        let back = mirror.rect(&Rect::new(rect.x0 + shift - place.dx, rect.y0 - place.dy, rect.x1 + shift - place.dx, rect.y1 - place.dy));
        let origin = Point::new(self.cell_box.x0, self.cell_box.y0);
        Rect::new(back.x0 + origin.x, back.y0 + origin.y, back.x1 + origin.x, back.y1 + origin.y)
    }
}

/// What decides a join's judgement: the row, both edges, both widths as far as the strip can reach, and both classes.
type JoinKey = (usize, usize, usize, Nm, Nm, usize, usize);

/// What each group draws outside its band and leaves missing from it at one join, None where it matches.
type Differences = Vec<Option<(Region, Region)>>;

/// Gives every edge an id shared with the edges whose shapes agree within `window` of the join, which holds
/// every strip that a join is judged in.
fn intern(profiles: &mut [Result<Profile, String>], window: Nm) {
    let mut seen: HashMap<Vec<Vec<Rect>>, usize> = HashMap::new();
    for profile in profiles.iter_mut().flatten() {
        for edges in &mut profile.edges {
            for edge in [&mut edges.left, &mut edges.right] {
                let near: Vec<Vec<Rect>> = edge
                    .shapes
                    .iter()
                    .map(|rects| {
                        let mut near: Vec<Rect> = clip(rects, (-window, window)).collect();
                        near.sort_unstable();
                        near
                    })
                    .collect();
                let next = seen.len();
                edge.id = *seen.entry(near).or_insert(next);
            }
        }
    }
}

/// Cell `left` abutted with cell `right` on its right, in one row and pair of orientations.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Join {
    pub left: usize,
    pub right: usize,
    pub row: usize,
    pub orientations: (Orientation, Orientation),
}

impl Join {
    /// The join as the cell at `index` sees it.
    fn seen_from(&self, index: usize, names: &[&str]) -> String {
        let (left, right) = (word(self.orientations.0), word(self.orientations.1));
        let row = ROWS[self.row].0;
        if self.left == self.right {
            if left == right {
                return format!("joined on its right by a copy of itself, both {left} in {row}");
            }
            return format!("joined on its right by a copy of itself, {left} on the left and {right} on the right in {row}");
        }
        let (side, other, own, theirs) = if index == self.left { ("right", self.right, left, right) } else { ("left", self.left, right, left) };
        if own == theirs {
            format!("joined on its {side} by {}, both {own} in {row}", names[other])
        } else {
            format!("joined on its {side} by {} in {theirs}, itself in {own}, in {row}", names[other])
        }
    }
}

/// One layer group that differs from the row's band at one join.
#[derive(Clone, Debug)]
pub struct Offence {
    pub join: Join,
    pub group: usize,
    pub extra: Region,
    pub missing: Region,
}

impl Offence {
    pub fn area(&self) -> i128 {
        self.extra.area() + self.missing.area()
    }

    /// Rectangles that differ, drawn-outside ones first, about the join line.
    fn findings(&self) -> impl Iterator<Item = (&Rect, &'static str)> {
        let extra = self.extra.rects().iter().map(|rect| (rect, "drawn outside the band"));
        extra.chain(self.missing.rects().iter().map(|rect| (rect, "missing from the band")))
    }
}

/// Keeps the larger offence, or the first of two equal ones.
pub fn keep_worst(worst: &mut Option<Offence>, next: &Offence) {
    if worst.as_ref().is_none_or(|held| next.area() > held.area()) {
        *worst = Some(next.clone());
    }
}

#[derive(Default)]
struct Tally {
    joins: usize,
    failing: usize,
    unjudged: usize,
    worst: Option<Offence>,
}

fn plural(count: usize, noun: &str) -> String {
    if count == 1 { format!("1 {noun}") } else { format!("{count} {noun}s") }
}

/// The parts of a cell's shapes that lie outside its box where they may not. Wells and implants may reach past it
/// on any side, as the template's overhangs do, and the rails, their straps, the contacts between them and the
/// well pins may reach past the top and bottom edges within the rail band. Everything else must stay inside, so
/// that the joins of a pair bound what any two cells meet.
pub fn past_the_box(cell: &CellViews, cell_box: Rect, template: &Template) -> Vec<(Layer, Rect)> {
    let Ok(layout) = cell.gds.as_ref().map_err(Clone::clone).and_then(|view| view.cell()) else { return Vec::new() };
    let free = [layer::NWELL, layer::NSDM, layer::PSDM, layer::NWELL_PIN, layer::NWELL_LABEL];
    let rail = template.rail_layer;
    let mut banded = vec![rail.carrier, rail.pin, rail.label, template.strap_layer, layer::MCON, layer::PWELL_PIN, layer::PWELL_LABEL];
    if let Some(strap) = layer::pin_layer_of_carrier(template.strap_layer) {
        banded.extend([strap.pin, strap.label]);
    }
    let allowed = rail_room(cell_box, template);
    let inside = Region::from_rects([cell_box]);
    let mut found = Vec::new();
    for (on, shape) in &layout.shapes {
        if free.contains(on) {
            continue;
        }
        let room = if banded.contains(on) { &allowed } else { &inside };
        for rect in Region::from_rects(shape.rects()).not(room).rects() {
            found.push((*on, *rect));
        }
    }
    found
}

/// True when the cell's boxes read and one of them is not the row's height.
fn other_height(cell: &CellViews, template: &Template) -> bool {
    cell.gds.as_ref().is_ok_and(|view| boxes(&view.structure, view.metres, template).is_ok_and(|found| off_row(&found, template).is_some()))
}

pub fn joins(context: &Context, cells: &[CellViews]) -> Judged {
    let mut verdicts: Vec<Verdict> = cells
        .iter()
        .map(|cell| {
            let mut verdict = Verdict::new(&context.library, &cell.entry.name, "abutment.continuity");
            verdict.bound("worst_mismatch_um2_max", 0.0);
            verdict
        })
        .collect();
    let template = match &context.template {
        Ok(template) => template,
        Err(error) => {
            for verdict in &mut verdicts {
                verdict.fail(error.clone());
            }
            return Judged { verdicts, notes: vec![format!("no join judged: {error}")] };
        }
    };
    let names: Vec<&str> = cells.iter().map(|cell| cell.entry.name.as_str()).collect();
    let groups = groups(template);
    let classes = [groups_of(template, &template.logic), groups_of(template, &template.tap)];
    let mut profiles: Vec<Result<Profile, String>> = cells.iter().map(|cell| Profile::read(cell, template, &groups)).collect();
    let mut others: Vec<usize> = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        if profiles[index].is_err() && cell.gds.is_ok() && other_height(cell, template) {
            others.push(index);
        }
    }
    let reach = profiles.iter().flatten().flat_map(|profile| profile.edges.iter().flat_map(|edges| edges.left.reach.iter().chain(&edges.right.reach))).copied().max().unwrap_or(0);
    let window = template.grid.step + reach;
    intern(&mut profiles, window);
    let mut judged: HashMap<JoinKey, Differences> = HashMap::new();

    // every ordered pair, itself included, in both rows
    let mut tallies: Vec<Tally> = cells.iter().map(|_| Tally::default()).collect();
    let (mut total, mut failed, mut unjudged) = (0usize, 0usize, 0usize);
    for left in 0..cells.len() {
        for right in 0..cells.len() {
            let sides: &[usize] = if left == right { &[left] } else { &[left, right] };
            let (Ok(first), Ok(second)) = (&profiles[left], &profiles[right]) else {
                // A cell of another height is not a row cell, so a pair with one is not a join of the row.
                if !sides.iter().any(|index| profiles[*index].is_err() && !others.contains(index)) {
                    continue;
                }
                unjudged += ROWS.len() * 4;
                for index in sides {
                    tallies[*index].unjudged += ROWS.len() * 4;
                }
                continue;
            };
            for (row, (_, orientations)) in ROWS.iter().enumerate() {
                for &left_orientation in orientations {
                    for &right_orientation in orientations {
                        let join = Join { left, right, row, orientations: (left_orientation, right_orientation) };
                        let mut fails = false;
                        let (facing, following) = (&first.edges[slot(left_orientation)].right, &second.edges[slot(right_orientation)].left);
                        let key = (row, facing.id, following.id, first.cell_box.width().min(window), second.cell_box.width().min(window), first.class, second.class);
                        let differences = judged.entry(key).or_insert_with(|| {
                            groups
                                .iter()
                                .enumerate()
                                .map(|(group, _)| {
                                    // The strip reaches a grid step past the farthest shape of either cell across the join, because
                                    // a neighbour's 0.19 um nwell overhang would otherwise hide a gap or step just beyond it.
                                    let reach = template.grid.step + facing.reach[group].max(following.reach[group]);
                                    let strip = (-reach.min(first.cell_box.width()), reach.min(second.cell_box.width()));
                                    let drawn = Region::from_rects(clip(&facing.shapes[group], strip).chain(clip(&following.shapes[group], strip)));
                                    let band = expected_at(&classes[first.class][group], &classes[second.class][group], template, row == 1, strip);
                                    let (extra, missing) = (drawn.not(&band), band.not(&drawn));
                                    (extra.area() + missing.area() > 0).then_some((extra, missing))
                                })
                                .collect()
                        });
                        for (group, difference) in differences.iter().enumerate() {
                            let Some((extra, missing)) = difference else { continue };
                            fails = true;
                            let area = extra.area() + missing.area();
                            for index in sides {
                                if tallies[*index].worst.as_ref().is_none_or(|held| area > held.area()) {
                                    let offence = Offence { join, group, extra: extra.clone(), missing: missing.clone() };
                                    keep_worst(&mut tallies[*index].worst, &offence);
                                }
                            }
                        }
                        total += 1;
                        failed += usize::from(fails);
                        for index in sides {
                            tallies[*index].joins += 1;
                            tallies[*index].failing += usize::from(fails);
                        }
                    }
                }
            }
        }
    }

    // verdicts
    let unread: Vec<usize> = (0..cells.len()).filter(|index| profiles[*index].is_err() && !others.contains(index)).collect();
    for (index, verdict) in verdicts.iter_mut().enumerate() {
        let tally = &tallies[index];
        verdict.measure("joins", tally.joins as f64);
        verdict.measure("failing_joins", tally.failing as f64);
        let profile = match &profiles[index] {
            Ok(profile) => profile,
            Err(error) => {
                verdict.measure("unjudged_joins", tally.unjudged as f64);
                verdict.fail(error.clone());
                continue;
            }
        };
        verdict.readers.insert("gds".into(), profile.reader.clone());
        if tally.unjudged == 0 {
            verdict.measure("worst_mismatch_um2", tally.worst.as_ref().map_or(0.0, |offence| um2(offence.area())));
        } else {
            verdict.measure("unjudged_joins", tally.unjudged as f64);
        }

        if let Some(offence) = &tally.worst {
            let join = offence.join.seen_from(index, &names);
            let (first, what) = offence.findings().next().unwrap();
            verdict.fail(format!(
                "{} of {} joins fail, worst {join}: {} across the join differs from the row's band by {} um2, first {what} at ({}, {}) to ({}, {}) um, x from the join and y from the row's bottom edge",
                tally.failing,
                tally.joins,
                groups[offence.group].name,
                um2(offence.area()),
                microns(first.x0),
                microns(first.y0),
                microns(first.x1),
                microns(first.y1)
            ));
            let on_left = index == offence.join.left;
            let orientation = if on_left { offence.join.orientations.0 } else { offence.join.orientations.1 };
            for (rect, what) in offence.findings().take(5) {
                let place = profile.own(rect, orientation, on_left);
                verdict.places.push(Place::new(&format!("GDS {}", profile.file), &groups[offence.group].name, place, format!("{what}, {join}")));
            }
        }

        // rails through the cell, which the joins alone do not see
        let rails = Region::from_rects(profile.edges[slot(Orientation::N)].left.shapes[0].iter().copied());
        let missing = expected(&groups[0], template, false, (0, profile.cell_box.width())).not(&rails);
        verdict.bound("rail_missing_um2_max", 0.0);
        verdict.measure("rail_missing_um2", um2(missing.area()));
        if let Some(first) = missing.rects().first() {
            verdict.fail(format!(
                "the {} rails do not run the cell's full width: {} um2 of their band is missing, first at ({}, {}) to ({}, {}) um",
                groups[0].name,
                um2(missing.area()),
                microns(first.x0),
                microns(first.y0),
                microns(first.x1),
                microns(first.y1)
            ));
            for rect in missing.rects().iter().take(5) {
                verdict.places.push(Place::new(&format!("GDS {}", profile.file), &groups[0].name, *rect, "rail missing inside the cell"));
            }
        }

        // shapes past the box, which a neighbour's own shapes would meet in ways the joins of a pair do not show
        let crossing = past_the_box(&cells[index], profile.cell_box, template);
        verdict.bound("past_box_um2_max", 0.0);
        verdict.measure("past_box_um2", um2(crossing.iter().map(|(_, rect)| rect.area()).sum()));
        if let Some((on, first)) = crossing.first() {
            verdict.fail(format!(
                "{} reaches past the cell box at ({}, {}) to ({}, {}) um, where only wells, implants and the rails may",
                on.name,
                microns(first.x0),
                microns(first.y0),
                microns(first.x1),
                microns(first.y1)
            ));
            for (on, rect) in crossing.iter().take(5) {
                verdict.places.push(Place::new(&format!("GDS {}", profile.file), on.name, *rect, "past the cell box"));
            }
        }

        if !unread.is_empty() {
            let others: Vec<&str> = unread.iter().map(|other| names[*other]).collect();
            let cause = profiles[unread[0]].as_ref().err().unwrap();
            verdict.fail(format!("joins with {} cannot be judged ({}: {cause})", others.join(", "), names[unread[0]]));
        }
    }

    // A join that cannot be judged fails the verdicts of both its cells, so the note counts it as failing too.
    let joined = cells.len() - others.len();
    let mut note = format!("{joined} cells, {} ordered pairs in N, FN, S and FS, {} joins, {} fail", joined * joined, total + unjudged, failed + unjudged);
    if unjudged > 0 {
        let others: Vec<&str> = unread.iter().map(|other| names[*other]).collect();
        let (whose, cause) = (names[unread[0]], profiles[unread[0]].as_ref().err().unwrap());
        let verb = if unread.len() == 1 { "has" } else { "have" };
        note += &format!(": {failed} differ from the row's band, and {unjudged} cannot be judged because {} {verb} no edges to join ({whose}: {cause})", others.join(", "));
    }
    if !others.is_empty() {
        let named: Vec<&str> = others.iter().map(|other| names[*other]).collect();
        note += &format!("; {} of another height than the row's are not joined ({})", plural(others.len(), "cell"), named.join(", "));
    }
    let failing = verdicts.iter().filter(|verdict| verdict.status == crate::Status::Fail).count();
    note += &format!("; {} cells pass, {failing} fail", verdicts.len() - failing);
    Judged { verdicts, notes: vec![note] }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn template() -> Template {
        Template::load(concat!(env!("CARGO_MANIFEST_DIR"), "/../../template/lr_sc.toml")).unwrap()
    }

    #[test]
    fn bands_mirror_in_a_flipped_row() {
        let template = template();
        let groups = groups(&template);
        let strip = (-5, 5);
        assert_eq!(expected(&groups[0], &template, false, strip).rects(), &[Rect::new(-5, -240, 5, 240), Rect::new(-5, 2140, 5, 2620)]);
        assert_eq!(expected(&groups[1], &template, false, strip).rects(), &[Rect::new(-5, 1030, 5, 2570)]);
        assert_eq!(expected(&groups[1], &template, true, strip).rects(), &[Rect::new(-5, -190, 5, 1350)]);
        assert_eq!(expected(&groups[2], &template, true, strip).rects(), &[Rect::new(-5, -190, 5, 2570)]);
    }

    #[test]
    fn each_side_of_a_join_takes_its_own_class_bands() {
        // the kit's tap leaves its implants 0.04 um short of the logic split on either side, which is its own plan
        let kit = Template::load(concat!(env!("CARGO_MANIFEST_DIR"), "/../../template/sky130_fd_sc_hd.toml")).unwrap();
        let (logic, tap) = (groups_of(&kit, &kit.logic), groups_of(&kit, &kit.tap));
        let band = expected_at(&logic[2], &tap[2], &kit, false, (-5, 5));
        let left = Region::from_rects([Rect::new(-5, -190, 0, 1015), Rect::new(-5, 1355, 0, 2910)]);
        let right = Region::from_rects([Rect::new(0, -190, 5, 975), Rect::new(0, 1395, 5, 2910)]);
        assert_eq!(band.not(&left.or(&right)).area() + left.or(&right).not(&band).area(), 0);
        // in the other order the bands swap sides
        let swapped = expected_at(&tap[2], &logic[2], &kit, false, (-5, 5));
        assert!(!swapped.not(&band).is_empty());
    }

    #[test]
    fn edges_reach_as_far_as_the_overhang() {
        // nwell overhangs 0.19 um each side, and the rail stops 5 nm short of the right edge
        let placed = vec![vec![Rect::new(0, -240, 1375, 240)], vec![Rect::new(-190, 1030, 1570, 2570)]];
        let right = Edge::new(&placed, 1380, 1);
        let left = Edge::new(&placed, 0, -1);
        assert_eq!((right.reach.clone(), left.reach.clone()), (vec![0, 190], vec![0, 190]));
        assert_eq!(right.shapes[0], vec![Rect::new(-1380, -240, -5, 240)]);
        assert_eq!(clip(&right.shapes[0], (-5, 5)).count(), 0);
        assert_eq!(clip(&left.shapes[1], (-195, 195)).collect::<Vec<_>>(), vec![Rect::new(-190, 1030, 195, 2570)]);
    }

    #[test]
    fn larger_offence_wins_in_either_order() {
        let join = |left| Join { left, right: 0, row: 0, orientations: (Orientation::N, Orientation::N) };
        let small = Offence { join: join(0), group: 0, extra: Region::new(), missing: Region::from_rects([Rect::new(-5, 0, 0, 100)]) };
        let large = Offence { join: join(1), group: 2, extra: Region::from_rects([Rect::new(0, 0, 5, 200)]), missing: Region::new() };
        for order in [[&small, &large], [&large, &small]] {
            let mut worst = None;
            for offence in order {
                keep_worst(&mut worst, offence);
            }
            assert_eq!(worst.unwrap().join, large.join);
        }
        let twin = Offence { join: join(1), ..small.clone() };
        let mut worst = None;
        keep_worst(&mut worst, &small);
        keep_worst(&mut worst, &twin);
        assert_eq!(worst.unwrap().join, small.join);
    }

    #[test]
    fn place_returns_to_the_cell_box() {
        let profile = Profile { file: String::new(), reader: String::new(), class: 0, cell_box: Rect::new(100, 0, 1480, 2380), edges: Vec::new() };
        // the last 5 nm of the bottom rail, left of the join on the cell's right
        let rect = Rect::new(-5, -240, 0, 240);
        assert_eq!(profile.own(&rect, Orientation::N, true), Rect::new(1475, -240, 1480, 240));
        assert_eq!(profile.own(&rect, Orientation::FN, true), Rect::new(100, -240, 105, 240));
        assert_eq!(profile.own(&rect, Orientation::S, true), Rect::new(100, 2140, 105, 2620));
        assert_eq!(profile.own(&Rect::new(0, 1030, 5, 2570), Orientation::FS, false), Rect::new(100, -190, 105, 1350));
    }
}
