//! abutment.drc for a library that sign-off cannot judge: the abutted arrays as a placement, and the DRC
//! reports of Magic and KLayout read back onto the cells.

use std::collections::{BTreeSet, HashMap};
use std::path::Path;

use geometry::layer::{self, Layer};
use geometry::shape::{microns, Nm, Orientation, Point, Rect, Transform};
use geometry::Template;

use crate::grid::{boxes, off_row};
use crate::library::CellViews;
use crate::manifest::Arrays;
use crate::rows::{self, word, Placement};
use crate::signoff::digest;
use crate::verdict::{Place, Verdict};
use crate::{Context, Judged};

use Orientation::{FN, FS, N, S};

/// One junction handed to DRC: cell `left` with cell `right` on its right, each in its orientation.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Junction {
    pub left: usize,
    pub right: usize,
    pub orientations: (Orientation, Orientation),
}

/// The arrays as placed, with the junctions they hold and the ones they could not.
#[derive(Clone, Debug, Default)]
pub struct Plan {
    pub placements: Vec<Placement>,
    pub junctions: Vec<Junction>,
    /// Junctions whose two cells are wider together than the run between two taps
    pub too_wide: Vec<Junction>,
    /// Cells that are not placed, with the reason
    pub unplaced: Vec<(usize, String)>,
    pub rows: usize,
    /// Blocks of three rows, one for each cell and neighbour
    pub blocks: usize,
}

/// Rows of one block and the empty row above it, which keeps metal that overhangs a cell's box in one block.
const BLOCK_ROWS: Nm = 4;

impl Plan {
    /// Ordered pairs of cells that meet in at least one junction of an N row.
    pub fn pairs(&self) -> BTreeSet<(usize, usize)> {
        self.junctions.iter().map(|junction| (junction.left, junction.right)).collect()
    }
}

fn flipped(orientation: Orientation) -> Orientation {
    match orientation {
        N => FS,
        FN => S,
        S => FN,
        FS => N,
    }
}

/// Every left and right orientation of a cell beside a neighbour in an N row, once each, in both orders.
/// Beside itself, four junctions hold every pairing of its two edges.
pub fn sequence(cell: usize, neighbour: usize) -> Vec<(usize, Orientation)> {
    if cell == neighbour {
        return vec![(cell, N), (cell, N), (cell, FN), (cell, FN), (cell, N)];
    }
    let (x, b) = (cell, neighbour);
    vec![(x, N), (b, N), (x, FN), (b, FN), (x, N), (b, FN), (x, FN), (b, N), (x, N)]
}

/// Splits a sequence into runs that fit between two taps. A run ends where the next cell would not fit, and the
/// next run starts again with the last cell of the one before, so that their junction is kept. A junction whose
/// two cells cannot share a run is left out.
pub fn runs(sequence: &[(usize, Orientation)], widths: &[Nm], run: Nm) -> (Vec<Vec<(usize, Orientation)>>, Vec<Junction>) {
    let mut runs: Vec<Vec<(usize, Orientation)>> = Vec::new();
    let mut too_wide = Vec::new();
    let mut current: Vec<(usize, Orientation)> = Vec::new();
    let mut used = 0;
    for &(cell, orientation) in sequence {
        let width = widths[cell];
        if current.is_empty() || used + width <= run {
            current.push((cell, orientation));
            used += width;
            continue;
        }
        let &(last, last_orientation) = current.last().unwrap();
        runs.push(std::mem::take(&mut current));
        if widths[last] + width <= run {
            current = vec![(last, last_orientation), (cell, orientation)];
            used = widths[last] + width;
        } else {
            too_wide.push(Junction { left: last, right: cell, orientations: (last_orientation, orientation) });
            current = vec![(cell, orientation)];
            used = width;
        }
    }
    if !current.is_empty() {
        runs.push(current);
    }
    (runs, too_wide)
}

/// The cell's box when it reads and is one row high.
fn row_box(cell: &CellViews, template: &Template) -> Result<Rect, String> {
    let view = cell.gds.as_ref().map_err(Clone::clone)?;
    let found = boxes(&view.structure, view.metres, template).map_err(|error| format!("GDS {}: {error}", view.file))?;
    match off_row(&found, template) {
        Some(reason) => Err(reason),
        None => Ok(found[0].0),
    }
}

/// Lays out every row cell beside itself and each neighbour. Each pair fills a block of three rows, an N row, its
/// flip above sharing VPWR and an N row above that sharing VGND, and each run of cells starts with the template's
/// tap cell and ends before the next tap. An empty row parts one block from the next, so that an error stays with
/// the cells of its block.
pub fn plan(cells: &[CellViews], template: &Template, neighbours: &[String]) -> Result<Plan, String> {
    let mut plan = Plan::default();
    let mut widths = vec![0; cells.len()];
    let mut row_cells = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        match row_box(cell, template) {
            Ok(found) => {
                widths[index] = found.width();
                row_cells.push(index);
            }
            Err(reason) => plan.unplaced.push((index, reason)),
        }
    }
    let find = |name: &str| cells.iter().position(|cell| cell.entry.name == name);
    let tap = find(&template.tap_cell).ok_or_else(|| format!("the tap cell {} is not a cell of the library", template.tap_cell))?;
    if !row_cells.contains(&tap) {
        return Err(format!("the tap cell {} cannot be placed: {}", template.tap_cell, plan.unplaced.iter().find(|(index, _)| *index == tap).unwrap().1));
    }
    let mut partners = Vec::new();
    for name in neighbours {
        let index = find(name).ok_or_else(|| format!("neighbour {name} is not a cell of the library"))?;
        if !row_cells.contains(&index) {
            return Err(format!("neighbour {name} cannot be placed: {}", plan.unplaced.iter().find(|(found, _)| *found == index).unwrap().1));
        }
        partners.push(index);
    }
    let run = template.sites(template.tap_every_sites);

    let mut count = 0;
    for &cell in &row_cells {
        let mut beside = vec![cell];
        beside.extend(partners.iter().copied().filter(|partner| *partner != cell));
        for neighbour in beside {
            let order = sequence(cell, neighbour);
            let (pieces, too_wide) = runs(&order, &widths, run);
            plan.too_wide.extend(too_wide);
            for piece in &pieces {
                for pair in piece.windows(2) {
                    plan.junctions.push(Junction { left: pair[0].0, right: pair[1].0, orientations: (pair[0].1, pair[1].1) });
                }
            }
            for (row, flip) in [(0, false), (1, true), (2, false)] {
                let y = plan.blocks as Nm * BLOCK_ROWS * template.height + row * template.height;
                let mut x = 0;
                let mut place = |index: usize, orientation: Orientation, x: &mut Nm| {
                    count += 1;
                    let orientation = if flip { flipped(orientation) } else { orientation };
                    plan.placements.push(Placement { instance: format!("i{count}"), cell: cells[index].entry.name.clone(), at: Point::new(*x, y), orientation, line: 0 });
                    *x += widths[index];
                };
                for piece in &pieces {
                    place(tap, N, &mut x);
                    for &(index, orientation) in piece {
                        place(index, orientation, &mut x);
                    }
                }
                place(tap, N, &mut x);
            }
            plan.rows += 3;
            plan.blocks += 1;
        }
    }
    Ok(plan)
}

/// The placement as a row description that `rows::read` and tools/arrays_gds.py read.
pub fn rows_text(plan: &Plan, first_line: &str, library_digest: &str) -> String {
    let mut text = format!("# {first_line}\n{LIBRARY_LINE}{library_digest}\n# instance cell x_um y_um orient\n");
    for placement in &plan.placements {
        text += &format!("{} {} {} {} {}\n", placement.instance, placement.cell, microns(placement.at.x), microns(placement.at.y), word(placement.orientation));
    }
    text
}

/// The header line of a placement that binds it to the library's GDS, which the arrays are streamed from.
pub const LIBRARY_LINE: &str = "# library sha256 ";

/// The sha256 of the library's one GDS file, which the arrays are streamed from.
pub fn library_digest(gds: &str) -> Result<String, String> {
    if gds.contains("{cell}") {
        return Err(format!("the arrays are streamed from one GDS file, and the manifest keeps one for each cell ({gds})"));
    }
    digest(Path::new(gds))
}

/// One error box of a DRC report, in nm of the arrays' top cell.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Error {
    pub tool: String,
    pub rule: String,
    pub area: Rect,
}

fn nanometres(text: &str, file: &str, line: usize) -> Result<Nm, String> {
    let value: f64 = text.parse().map_err(|_| format!("{file} line {line}: '{text}' is not a number of um"))?;
    if !value.is_finite() {
        return Err(format!("{file} line {line}: '{text}' is not a number of um"));
    }
    Ok((value * 1000.0).round() as Nm)
}

/// Reads a DRC report of the arrays: a header naming the tool, the sha256 of the rows file it judged, one line
/// for each error box and a closing count, which only a finished run writes.
pub fn read_report(path: &Path, rows_digest: &str) -> Result<(String, Vec<Error>), String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| format!("DRC report {file}: cannot read: {error}"))?;
    let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line.trim())).filter(|(_, line)| !line.is_empty());
    let (tool, deck) = match lines.next() {
        Some((_, line)) => {
            let tool = line.strip_prefix("# drc ").and_then(|rest| rest.split_whitespace().next()).ok_or_else(|| format!("{file} line 1: '{line}' is not a '# drc TOOL' header"))?;
            let deck = line.rsplit_once(", deck ").map(|(_, deck)| deck.trim()).ok_or_else(|| format!("{file} line 1: the header names no deck"))?;
            (tool.to_string(), deck.to_string())
        }
        None => return Err(format!("DRC report {file} is empty")),
    };
    match tool.as_str() {
        "magic" if deck != "drc(full)" => return Err(format!("{file}: Magic ran the deck {deck}, not its full rules drc(full)")),
        "klayout" if !deck.ends_with("sky130A_mr.drc") => return Err(format!("{file}: KLayout ran the deck {deck}, not the kit's sky130A_mr.drc")),
        "magic" | "klayout" => {}
        other => return Err(format!("{file}: the report is of {other}, neither magic nor klayout")),
    }
    match lines.next() {
        Some((_, line)) if line.strip_prefix("# rows sha256 ").is_some_and(|found| found == rows_digest) => {}
        Some((number, line)) if line.starts_with("# rows sha256 ") => {
            return Err(format!("{file} line {number}: the report judged another rows file (its sha256 differs); run the DRC again"));
        }
        Some((number, line)) => return Err(format!("{file} line {number}: '{line}' does not give the rows file's sha256")),
        None => return Err(format!("{file} ends after its header")),
    }
    let mut errors = Vec::new();
    while let Some((number, line)) = lines.next() {
        if let Some(rest) = line.strip_prefix("# end: ") {
            let count = rest.strip_suffix(" errors").or_else(|| rest.strip_suffix(" error")).and_then(|value| value.parse::<usize>().ok());
            match count {
                Some(count) if count == errors.len() => {}
                Some(count) => return Err(format!("{file} line {number}: the report counts {count} errors and lists {}", errors.len())),
                None => return Err(format!("{file} line {number}: '{line}' is not '# end: N errors'")),
            }
            return match lines.next() {
                None => Ok((tool, errors)),
                Some((after, _)) => Err(format!("{file} line {after}: the report goes on after its '# end' line")),
            };
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let [rule, x0, y0, x1, y1] = words[..] else {
            return Err(format!("{file} line {number}: '{line}' is not 'RULE x0 y0 x1 y1'"));
        };
        let area = Rect::new(nanometres(x0, &file, number)?, nanometres(y0, &file, number)?, nanometres(x1, &file, number)?, nanometres(y1, &file, number)?);
        errors.push(Error { tool: tool.clone(), rule: rule.to_string(), area });
    }
    Err(format!("{file} has no '# end' line, so its run did not finish"))
}

/// Instances of the placement whose boxes an error box overlaps or touches.
struct Finder<'a> {
    by_row: HashMap<Nm, Vec<(Rect, &'a Placement)>>,
    height: Nm,
}

impl<'a> Finder<'a> {
    fn new(placements: &'a [Placement], widths: &HashMap<&str, Nm>, height: Nm) -> Finder<'a> {
        let mut by_row: HashMap<Nm, Vec<(Rect, &Placement)>> = HashMap::new();
        for placement in placements {
            let width = widths.get(placement.cell.as_str()).copied().unwrap_or(0);
            let area = Rect::new(placement.at.x, placement.at.y, placement.at.x + width, placement.at.y + height);
            by_row.entry(placement.at.y.div_euclid(height)).or_default().push((area, placement));
        }
        Finder { by_row, height }
    }

    fn touching(&self, area: &Rect) -> Vec<&'a Placement> {
        self.near(area, 0)
    }

    /// Instances whose boxes lie within a margin of an area.
    fn near(&self, area: &Rect, margin: Nm) -> Vec<&'a Placement> {
        let mut found = Vec::new();
        for row in (area.y0 - margin).div_euclid(self.height) - 1..=(area.y1 + margin).div_euclid(self.height) + 1 {
            for (placed, placement) in self.by_row.get(&row).into_iter().flatten() {
                if placed.x0 <= area.x1 + margin && area.x0 - margin <= placed.x1 && placed.y0 <= area.y1 + margin && area.y0 - margin <= placed.y1 {
                    found.push(*placement);
                }
            }
        }
        found
    }
}

/// The layers a rule of the kit's decks is about, from its name (``m5.2`` in KLayout's deck, ``... (met5.2)`` in
/// Magic's), or None for a rule whose layer the table does not know.
pub fn rule_layers(rule: &str) -> Option<Vec<Layer>> {
    let id = rule.rfind('(').map_or(rule, |open| &rule[open + 1..]);
    let prefix = id.split(['.', '_', ')']).next().unwrap_or("");
    let found = match prefix.to_ascii_lowercase().as_str() {
        "poly" => vec![layer::POLY],
        "diff" | "tap" | "difftap" => vec![layer::DIFF, layer::TAP],
        "nwell" => vec![layer::NWELL],
        "licon" | "licon1" => vec![layer::LICON1],
        "li" | "li1" => vec![layer::LI1],
        "ct" | "mcon" => vec![layer::MCON],
        "m1" | "met1" => vec![layer::MET1],
        "via" | "via1" => vec![layer::VIA],
        "m2" | "met2" => vec![layer::MET2],
        "via2" => vec![layer::VIA2],
        "m3" | "met3" => vec![layer::MET3],
        "via3" => vec![layer::VIA3],
        "m4" | "met4" => vec![layer::MET4],
        "via4" => vec![layer::VIA4],
        "m5" | "met5" => vec![layer::MET5],
        "nsd" | "nsdm" => vec![layer::NSDM],
        "psd" | "psdm" => vec![layer::PSDM],
        "npc" => vec![layer::NPC],
        "hvtp" => vec![layer::HVTP],
        _ => return None,
    };
    Some(found)
}

/// How far past its box a cell's shapes are looked for when an error is laid on the cells that draw its layer.
/// The kit's probe cells reach furthest, with met5 about 0.5 um past their boxes.
const OVERHANG: Nm = 3000;

/// A placed cell's shapes by layer, from the lower-left corner of its box.
type Drawn = HashMap<Layer, Vec<Rect>>;

fn drawn(cell: &CellViews, template: &Template) -> Option<Drawn> {
    let view = cell.gds.as_ref().ok()?;
    let layout = view.cell().ok()?;
    let cell_box = row_box(cell, template).ok()?;
    let mut found: Drawn = HashMap::new();
    for (on, shape) in &layout.shapes {
        found.entry(*on).or_default().extend(shape.rects().into_iter().map(|rect| Rect::new(rect.x0 - cell_box.x0, rect.y0 - cell_box.y0, rect.x1 - cell_box.x0, rect.y1 - cell_box.y0)));
    }
    Some(found)
}

/// The least gap, squared, from a placed cell's shapes on the layers to an area, or None where it draws none.
fn gap_to(placement: &Placement, shapes: &Drawn, width: Nm, height: Nm, layers: &[Layer], area: &Rect) -> Option<i128> {
    let place = Transform::place(placement.orientation, placement.at.x, placement.at.y, width, height);
    layers.iter().filter_map(|on| shapes.get(on)).flatten().map(|rect| place.rect(rect).gap_squared(area)).min()
}

/// The verdicts of abutment.drc from the arrays' DRC reports, and faults of the run: a report that is missing,
/// unfinished, garbled or made from another rows file.
pub fn judge(context: &Context, cells: &[CellViews], arrays: &Arrays, gds: &str) -> (Judged, Vec<String>) {
    let mut verdicts: Vec<Verdict> = cells
        .iter()
        .map(|cell| {
            let mut verdict = Verdict::new(&context.library, &cell.entry.name, "abutment.drc");
            verdict.bound("errors_max", 0.0);
            verdict
        })
        .collect();
    let fail_all = |verdicts: &mut Vec<Verdict>, reason: &str| {
        for verdict in verdicts.iter_mut() {
            verdict.fail(reason.to_string());
        }
    };
    let template = match &context.template {
        Ok(template) => template,
        Err(error) => {
            fail_all(&mut verdicts, error);
            return (Judged { verdicts, notes: vec![format!("no array judged: {error}")] }, Vec::new());
        }
    };
    let plan = match plan(cells, template, &arrays.neighbours) {
        Ok(plan) => plan,
        Err(error) => {
            fail_all(&mut verdicts, &error);
            return (Judged { verdicts, notes: vec![format!("no array laid out: {error}")] }, vec![format!("abutment.drc: {error}")]);
        }
    };

    // the placement on disk must be this plan, and every report must have judged it
    let mut problems = Vec::new();
    let rows_file = arrays.rows.display().to_string();
    let placed = rows::read(&arrays.rows, template.grid.step).and_then(|found| {
        let same = found.placements.len() == plan.placements.len()
            && found.placements.iter().zip(&plan.placements).all(|(read, planned)| read.cell == planned.cell && read.at == planned.at && read.orientation == planned.orientation);
        if same { Ok(found) } else { Err(format!("{rows_file} is not the placement that the manifest and the cells give now; run `lucidrows arrays` again")) }
    });
    let bound = placed.as_ref().map_err(Clone::clone).and_then(|_| {
        let text = std::fs::read_to_string(&arrays.rows).map_err(|error| format!("rows file {rows_file}: cannot read: {error}"))?;
        let held = text.lines().find_map(|line| line.strip_prefix(LIBRARY_LINE)).ok_or_else(|| format!("{rows_file} does not give the sha256 of the GDS it was laid out for"))?;
        if held.trim() != library_digest(gds)? {
            return Err(format!("{rows_file} was laid out for another {gds} (its sha256 differs); run `lucidrows arrays` and the DRC again"));
        }
        digest(&arrays.rows)
    });
    let mut errors = Vec::new();
    let mut readers = Vec::new();
    match bound {
        Err(error) => problems.push(format!("abutment.drc: {error}")),
        Ok(rows_digest) => {
            let mut tools: Vec<String> = Vec::new();
            for report in &arrays.reports {
                match read_report(report, &rows_digest) {
                    Ok((tool, found)) => {
                        readers.push(report.display().to_string());
                        errors.extend(found);
                        tools.push(tool);
                    }
                    Err(error) => problems.push(format!("abutment.drc: {error}")),
                }
            }
            if problems.is_empty() {
                tools.sort();
                if tools != ["klayout", "magic"] {
                    problems.push(format!("abutment.drc: the arrays must go to Magic and to KLayout once each, and the reports are of {}", if tools.is_empty() { "neither".to_string() } else { tools.join(" and ") }));
                }
            }
        }
    }

    let names: Vec<&str> = cells.iter().map(|cell| cell.entry.name.as_str()).collect();
    let index: HashMap<&str, usize> = names.iter().enumerate().map(|(position, name)| (*name, position)).collect();
    let mut widths: HashMap<&str, Nm> = HashMap::new();
    for placement in &plan.placements {
        if let Some(cell) = index.get(placement.cell.as_str()) {
            widths.insert(names[*cell], row_box(&cells[*cell], template).map(|found| found.width()).unwrap_or(0));
        }
    }
    let finder = Finder::new(&plan.placements, &widths, template.height);
    let mut counts = vec![0usize; cells.len()];
    let mut instances = vec![0usize; cells.len()];
    for placement in &plan.placements {
        instances[index[placement.cell.as_str()]] += 1;
    }
    // An error is laid on the cells that draw its rule's layer nearest to it, so that metal overhanging one cell's
    // box fails that cell and not the one under it. Where no cell near it draws that layer, or the rule's layer is
    // not known, it is laid on every cell whose box it touches.
    let mut shapes: HashMap<usize, Option<Drawn>> = HashMap::new();
    for error in &errors {
        let mut touched = finder.touching(&error.area);
        if let Some(layers) = rule_layers(&error.rule) {
            let gaps: Vec<(&Placement, i128)> = finder
                .near(&error.area, OVERHANG)
                .into_iter()
                .filter_map(|placement| {
                    let cell = index[placement.cell.as_str()];
                    let found = shapes.entry(cell).or_insert_with(|| drawn(&cells[cell], template));
                    let gap = gap_to(placement, found.as_ref()?, widths[placement.cell.as_str()], template.height, &layers, &error.area)?;
                    Some((placement, gap))
                })
                .collect();
            if let Some(least) = gaps.iter().map(|(_, gap)| *gap).min() {
                touched = gaps.into_iter().filter(|(_, gap)| *gap == least).map(|(placement, _)| placement).collect();
            }
        }
        if touched.is_empty() {
            // a marker past every box, such as one on a well overhang, goes to the nearest placed box
            let near = finder.near(&error.area, OVERHANG);
            let gap = |placement: &Placement| {
                let width = widths[placement.cell.as_str()];
                Rect::new(placement.at.x, placement.at.y, placement.at.x + width, placement.at.y + template.height).gap_squared(&error.area)
            };
            if let Some(least) = near.iter().map(|placement| gap(placement)).min() {
                touched = near.into_iter().filter(|placement| gap(placement) == least).collect();
            }
        }
        if touched.is_empty() {
            problems.push(format!("abutment.drc: {} {} at ({}, {}) to ({}, {}) um lies near no placed cell", error.tool, error.rule, microns(error.area.x0), microns(error.area.y0), microns(error.area.x1), microns(error.area.y1)));
            continue;
        }
        let mut owners: Vec<usize> = touched.iter().map(|placement| index[placement.cell.as_str()]).collect();
        owners.sort_unstable();
        owners.dedup();
        for owner in &owners {
            counts[*owner] += 1;
            let verdict = &mut verdicts[*owner];
            let own = touched.iter().find(|placement| index[placement.cell.as_str()] == *owner).unwrap();
            let others: Vec<String> = touched.iter().filter(|placement| placement.instance != own.instance).map(|placement| format!("{} ({})", placement.cell, word(placement.orientation))).collect();
            let beside = if others.is_empty() { String::new() } else { format!(", beside {}", others.join(" and ")) };
            let what = format!("{} {} at ({}, {}) to ({}, {}) um of the arrays, on {} ({}){beside}", error.tool, error.rule, microns(error.area.x0), microns(error.area.y0), microns(error.area.x1), microns(error.area.y1), own.instance, word(own.orientation));
            if verdict.places.len() < 5 {
                verdict.places.push(Place::new("arrays", &error.rule, error.area, what.clone()));
            }
            verdict.fail(what);
        }
    }

    for (position, verdict) in verdicts.iter_mut().enumerate() {
        if let Some((_, reason)) = plan.unplaced.iter().find(|(index, _)| *index == position) {
            *verdict = verdict.clone().not_run(format!("not placed in the arrays: {reason}"));
            continue;
        }
        for problem in &problems {
            verdict.fail(problem.trim_start_matches("abutment.drc: ").to_string());
        }
        verdict.measure("instances", instances[position] as f64);
        verdict.measure("junctions", plan.junctions.iter().filter(|junction| junction.left == position || junction.right == position).count() as f64);
        verdict.measure("junctions_left_out", plan.too_wide.iter().filter(|junction| junction.left == position || junction.right == position).count() as f64);
        verdict.measure("errors", counts[position] as f64);
        verdict.readers.insert("rows".into(), rows_file.clone());
        for (number, report) in readers.iter().enumerate() {
            verdict.readers.insert(format!("report {}", number + 1), report.clone());
        }
    }

    let placed_cells = cells.len() - plan.unplaced.len();
    let pairs = plan.pairs().len();
    let mut note = format!(
        "{} placed in {} rows; {} junctions of {} ordered pairs went to DRC (each cell beside itself{}, in N and FN, in the flipped row above sharing VPWR and in an N row above that sharing VGND), and the other {} of the {} ordered pairs of row cells did not",
        if placed_cells == 1 { "1 cell".to_string() } else { format!("{placed_cells} cells") },
        plan.rows,
        plan.junctions.len(),
        pairs,
        if arrays.neighbours.is_empty() { String::new() } else { format!(" and beside {}", arrays.neighbours.join(", ")) },
        placed_cells * placed_cells - pairs,
        placed_cells * placed_cells
    );
    if !plan.too_wide.is_empty() {
        let mut wide: Vec<String> = plan.too_wide.iter().map(|junction| format!("{} with {}", names[junction.left], names[junction.right])).collect();
        wide.dedup();
        note += &format!("; {} junctions were left out because their two cells are wider together than the {}-site run between taps ({})", plan.too_wide.len(), template.tap_every_sites, wide.join(", "));
    }
    if !plan.unplaced.is_empty() {
        note += &format!("; {} not placed", if plan.unplaced.len() == 1 { "1 cell".to_string() } else { format!("{} cells", plan.unplaced.len()) });
    }
    let tools: BTreeSet<&str> = errors.iter().map(|error| error.tool.as_str()).collect();
    for tool in tools {
        let mut by_rule: Vec<(String, usize)> = Vec::new();
        for error in errors.iter().filter(|error| error.tool == tool) {
            match by_rule.iter_mut().find(|(rule, _)| *rule == error.rule) {
                Some((_, count)) => *count += 1,
                None => by_rule.push((error.rule.clone(), 1)),
            }
        }
        let listed: Vec<String> = by_rule.iter().map(|(rule, count)| format!("{rule} {count}")).collect();
        note += &format!("; {tool}: {}", listed.join(", "));
    }
    (Judged { verdicts, notes: vec![note] }, problems)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn junctions(order: &[(usize, Orientation)]) -> Vec<(usize, usize, Orientation, Orientation)> {
        order.windows(2).map(|pair| (pair[0].0, pair[1].0, pair[0].1, pair[1].1)).collect()
    }

    #[test]
    fn every_pairing_of_edges_meets_once_in_both_orders() {
        let mut found = junctions(&sequence(3, 7));
        let mut expected = Vec::new();
        for (left, right) in [(3, 7), (7, 3)] {
            for first in [N, FN] {
                for second in [N, FN] {
                    expected.push((left, right, first, second));
                }
            }
        }
        let key = |item: &(usize, usize, Orientation, Orientation)| (item.0, item.1, word(item.2), word(item.3));
        found.sort_by_key(key);
        expected.sort_by_key(key);
        assert_eq!(found, expected);
        let mut alone = junctions(&sequence(3, 3));
        alone.sort_by_key(key);
        alone.dedup();
        assert_eq!(alone.len(), 4);
    }

    #[test]
    fn runs_keep_each_junction_and_leave_out_a_pair_too_wide() {
        let widths = [800, 1200];
        // exactly the run: one run
        let (pieces, wide) = runs(&[(0, N), (1, N)], &widths, 2000);
        assert_eq!((pieces.len(), wide.len()), (1, 0));
        // 1 nm short: the pair cannot share a run
        let (pieces, wide) = runs(&[(0, N), (1, N)], &widths, 1999);
        assert_eq!(pieces, vec![vec![(0, N)], vec![(1, N)]]);
        assert_eq!(wide, vec![Junction { left: 0, right: 1, orientations: (N, N) }]);
        // a split starts again with the last cell, so both junctions stay
        let (pieces, wide) = runs(&[(0, N), (1, FN), (0, FN)], &widths, 2100);
        assert_eq!(pieces, vec![vec![(0, N), (1, FN)], vec![(1, FN), (0, FN)]]);
        assert!(wide.is_empty());
    }

    fn report(folder: &Path, text: &str) -> std::path::PathBuf {
        let path = folder.join("drc.txt");
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn report_reads_only_when_whole_and_of_these_rows() {
        let folder = tempfile::tempdir().unwrap();
        let good = "# drc klayout of arrays.gds, top arrays, deck /kit/sky130A_mr.drc\n# rows sha256 abc\nnwell.2 1.0 2.0 1.5 2.72\n# end: 1 errors\n";
        let (tool, found) = read_report(&report(folder.path(), good), "abc").unwrap();
        assert_eq!(tool, "klayout");
        assert_eq!(found, vec![Error { tool: "klayout".into(), rule: "nwell.2".into(), area: Rect::new(1000, 2000, 1500, 2720) }]);
        let magic = "# drc magic of arrays.gds, top arrays, deck drc(full)\n# rows sha256 abc\n# end: 0 errors\n";
        assert_eq!(read_report(&report(folder.path(), magic), "abc").unwrap(), ("magic".to_string(), Vec::new()));
        let cases = [
            (good.replace("# end: 1 errors\n", ""), "has no '# end' line"),
            (good.replace("# end: 1", "# end: 2"), "counts 2 errors and lists 1"),
            (good.replace("1.0 2.0", "1.0 two"), "'two' is not a number of um"),
            (good.replace("nwell.2 1.0", "nwell.2"), "is not 'RULE x0 y0 x1 y1'"),
            (good.replace("# drc klayout", "drc klayout"), "is not a '# drc TOOL' header"),
            (String::new(), "is empty"),
            (format!("{good}nwell.2 1.0 2.0 1.5 2.72\n"), "goes on after its '# end' line"),
            (format!("{good}{good}"), "goes on after its '# end' line"),
            (magic.replace("drc(full)", "drc(fast)"), "not its full rules drc(full)"),
            (good.replace("/kit/sky130A_mr.drc", "/kit/other.drc"), "not the kit's sky130A_mr.drc"),
            (good.replace("# drc klayout", "# drc nodrc"), "neither magic nor klayout"),
            (good.replace(", deck /kit/sky130A_mr.drc", ""), "names no deck"),
        ];
        for (text, expected) in cases {
            let error = read_report(&report(folder.path(), &text), "abc").unwrap_err();
            assert!(error.contains(expected), "{expected}: {error}");
        }
        let error = read_report(&report(folder.path(), good), "abd").unwrap_err();
        assert!(error.contains("judged another rows file"), "{error}");
        assert!(read_report(&folder.path().join("none.txt"), "abc").unwrap_err().contains("cannot read"));
    }

    #[test]
    fn an_error_on_a_junction_finds_both_cells_and_no_third() {
        let placed = |instance: &str, cell: &str, x: Nm| Placement { instance: instance.into(), cell: cell.into(), at: Point::new(x, 0), orientation: N, line: 0 };
        let placements = vec![placed("i1", "a", 0), placed("i2", "b", 1000), placed("i3", "c", 3000)];
        let widths: HashMap<&str, Nm> = [("a", 1000), ("b", 2000), ("c", 500)].into_iter().collect();
        let finder = Finder::new(&placements, &widths, 2720);
        let names = |found: Vec<&Placement>| found.iter().map(|placement| placement.instance.clone()).collect::<Vec<_>>();
        assert_eq!(names(finder.touching(&Rect::new(1000, 100, 1000, 300))), ["i1", "i2"]);
        assert_eq!(names(finder.touching(&Rect::new(990, 100, 995, 300))), ["i1"]);
        assert_eq!(names(finder.touching(&Rect::new(2000, 3000, 2100, 3100))), Vec::<String>::new());
    }

    #[test]
    fn rows_text_reads_back() {
        let folder = tempfile::tempdir().unwrap();
        let plan = Plan { placements: vec![Placement { instance: "i1".into(), cell: "a".into(), at: Point::new(460, 2720), orientation: FS, line: 0 }], ..Plan::default() };
        let path = folder.path().join("arrays.rows");
        std::fs::write(&path, rows_text(&plan, "test", "abc")).unwrap();
        let read = rows::read(&path, 5).unwrap();
        assert_eq!((read.placements[0].at, read.placements[0].orientation), (Point::new(460, 2720), FS));
    }
}
