use geometry::gds_read::Structure;
use geometry::layer;
use geometry::lef_read::{LayerType, LefShape, PinUse};
use geometry::shape::{microns, Nm, Point, Polygon, Rect};
use geometry::{Region, Template};

use crate::library::CellViews;
use crate::verdict::{needs, Place, Verdict};
use crate::Context;

/// One coordinate pair off the grid, with its distance to the nearest grid line in nm.
#[derive(Clone, Debug, PartialEq)]
pub struct Offence {
    pub view: String,
    pub layer: String,
    pub x_um: f64,
    pub y_um: f64,
    pub distance_nm: f64,
}

/// The largest offence; the first of equal ones.
pub fn worst(offences: &[Offence]) -> Option<&Offence> {
    offences.iter().fold(None, |best: Option<&Offence>, next| match best {
        Some(best) if best.distance_nm >= next.distance_nm => Some(best),
        _ => Some(next),
    })
}

/// Distance of numerator / denominator nm from the nearest multiple of grid nm.
fn off_grid(numerator: i128, denominator: i128, grid: i128) -> f64 {
    let step = grid * denominator;
    let rest = numerator.rem_euclid(step);
    rest.min(step - rest) as f64 / denominator as f64
}

fn layer_name(number: i16, datatype: i16) -> String {
    match layer::by_number(number, datatype) {
        Some(found) => format!("{} ({number}/{datatype})", found.name),
        None => format!("{number}/{datatype}"),
    }
}

/// Every point of a structure, with the layer that holds it.
fn gds_points(structure: &Structure) -> Vec<(String, Point)> {
    let mut points = Vec::new();
    let mut add = |name: String, list: &[Point]| points.extend(list.iter().map(|point| (name.clone(), *point)));
    for element in &structure.boundaries {
        add(layer_name(element.layer, element.datatype), &element.points);
    }
    for element in &structure.paths {
        add(layer_name(element.layer, element.datatype), &element.points);
    }
    for element in &structure.boxes {
        add(layer_name(element.layer, element.boxtype), &element.points);
    }
    for element in &structure.nodes {
        add(layer_name(element.layer, element.nodetype), &element.points);
    }
    for element in &structure.texts {
        add(format!("text {} on {}", element.string, layer_name(element.layer, element.texttype)), &[element.position]);
    }
    for element in &structure.references {
        let mut corners = vec![element.origin];
        if let Some(array) = &element.array {
            corners.extend([array.column_corner, array.row_corner]);
        }
        add(format!("reference to {}", element.name), &corners);
    }
    points
}

/// The corners a LEF shape draws; a PATH's are those of its segments widened by half its width.
fn lef_shape_points(shape: &LefShape, width: Option<Nm>) -> Vec<Point> {
    match shape {
        LefShape::Rect(rect) => vec![Point::new(rect.x0, rect.y0), Point::new(rect.x1, rect.y1)],
        LefShape::Polygon(points) => points.clone(),
        LefShape::Path(points) => match pin_rects(shape, width) {
            Ok(rects) => rects.iter().flat_map(|rect| [Point::new(rect.x0, rect.y0), Point::new(rect.x1, rect.y1)]).chain(points.iter().copied()).collect(),
            Err(_) => points.clone(),
        },
    }
}

/// grid.vertices: every point of the GDS, the .mag and the LEF on the manufacturing grid.
pub fn vertices(context: &Context, cell: &CellViews) -> Verdict {
    let mut verdict = Verdict::new(&context.library, &cell.entry.name, "grid.vertices");
    let Some(template) = needs(&mut verdict, &context.template) else { return verdict };
    let grid = template.grid.step;
    verdict.bound("grid_um", microns(grid));
    verdict.bound("worst_off_grid_um_max", 0.0);
    let mut offences = Vec::new();
    let mut count = 0usize;
    let mut worst_rounded: f64 = 0.0;

    match &cell.gds {
        Err(error) => verdict.fail(error.clone()),
        Ok(view) => {
            verdict.readers.insert("gds".into(), view.reader.clone());
            // A grid step that is not a whole number of database units cannot be judged point by point.
            let units_per_grid = grid as f64 * 1e-9 / view.metres;
            if (units_per_grid - units_per_grid.round()).abs() > 1e-6 || units_per_grid.round() < 1.0 {
                verdict.fail(format!("GDS {}: the {} um grid is not a whole number of {} m database units", view.file, microns(grid), view.metres));
            } else {
                if !view.structure.references.is_empty() {
                    verdict.fail(format!("GDS {}: {} places other structures, whose points this check does not follow", view.file, view.structure.name));
                }
                let step = units_per_grid.round() as i128;
                let nm_per_unit = view.metres * 1e9;
                for (name, point) in gds_points(&view.structure) {
                    count += 1;
                    let distance = off_grid(point.x as i128, 1, step).max(off_grid(point.y as i128, 1, step)) * nm_per_unit;
                    if distance > 0.0 {
                        offences.push(Offence { view: format!("GDS {}", view.file), layer: name, x_um: point.x as f64 * nm_per_unit / 1000.0, y_um: point.y as f64 * nm_per_unit / 1000.0, distance_nm: distance });
                    }
                }
            }
        }
    }

    match &cell.mag {
        Err(error) => verdict.fail(error.clone()),
        Ok(file) => {
            verdict.readers.insert("mag".into(), "own".into());
            // One internal unit is lambda * numerator / denominator nm.
            let (numerator, denominator) = file.view.scale;
            let lambda = context.mag_lambda_nm as i128;
            for vertex in &file.view.vertices {
                count += 1;
                let x = vertex.x as i128 * lambda * numerator as i128;
                let y = vertex.y as i128 * lambda * numerator as i128;
                let distance = off_grid(x, denominator as i128, grid as i128).max(off_grid(y, denominator as i128, grid as i128));
                if distance > 0.0 {
                    let to_um = |value: i128| value as f64 / denominator as f64 / 1000.0;
                    offences.push(Offence { view: format!(".mag {} line {}", file.file, vertex.line), layer: vertex.layer.clone(), x_um: to_um(x), y_um: to_um(y), distance_nm: distance });
                }
            }
        }
    }

    match &cell.lef {
        Err(error) => verdict.fail(error.clone()),
        Ok(view) => {
            verdict.readers.insert("lef".into(), view.reader.clone());
            let mut points: Vec<(String, Point)> = Vec::new();
            if let Some((width, height)) = view.cell.size {
                points.push(("SIZE".into(), Point::new(width, height)));
            }
            if let Some(origin) = view.cell.origin {
                points.push(("ORIGIN".into(), origin));
            }
            for pin in &view.cell.pins {
                for port in &pin.ports {
                    for shapes in &port.layers {
                        let name = format!("PIN {} on {}", pin.name, shapes.layer);
                        points.extend(shapes.shapes.iter().flat_map(|shape| lef_shape_points(shape, shapes.width)).map(|point| (name.clone(), point)));
                        points.extend(shapes.vias.iter().map(|via| (format!("{name}, VIA {}", via.name), via.at)));
                    }
                }
            }
            for shapes in &view.cell.obstructions {
                let name = format!("OBS on {}", shapes.layer);
                points.extend(shapes.shapes.iter().flat_map(|shape| lef_shape_points(shape, shapes.width)).map(|point| (name.clone(), point)));
                points.extend(shapes.vias.iter().map(|via| (format!("{name}, VIA {}", via.name), via.at)));
            }
            for (name, point) in points {
                count += 1;
                let distance = off_grid(point.x as i128, 1, grid as i128).max(off_grid(point.y as i128, 1, grid as i128));
                if distance > 0.0 {
                    offences.push(Offence { view: format!("LEF {}", view.file), layer: name, x_um: microns(point.x), y_um: microns(point.y), distance_nm: distance });
                }
            }

            // A value that is not a whole number of nanometres is off any whole-nanometre grid, even where its
            // rounded point is on it, so it fails by itself.
            for value in &view.cell.rounded {
                let nanometres = value.microns() * 1000.0;
                let rest = nanometres.rem_euclid(grid as f64);
                worst_rounded = worst_rounded.max(rest.min(grid as f64 - rest));
                verdict.fail(format!(
                    "LEF {}: line {}: {} um is not a whole number of nanometres, so it is off the {} um grid, and the reader holds it as {} nm",
                    view.file,
                    value.line,
                    value.value,
                    microns(grid),
                    value.held()
                ));
            }
        }
    }

    verdict.measure("vertices", count as f64);
    let worst_distance = worst(&offences).map_or(0.0, |offence| offence.distance_nm).max(worst_rounded);
    verdict.measure("worst_off_grid_um", worst_distance / 1000.0);
    if let Some(offence) = worst(&offences) {
        verdict.fail(format!(
            "vertex ({:.4}, {:.4}) um on {} in {} is {} um off the {} um grid, and {} of {count} points are off it",
            offence.x_um, offence.y_um, offence.layer, offence.view, offence.distance_nm / 1000.0, microns(grid), offences.len()
        ));
    }
    let mut sorted = offences.clone();
    sorted.sort_by(|first, second| second.distance_nm.total_cmp(&first.distance_nm));
    for offence in sorted.iter().take(5) {
        verdict.places.push(Place::point(&offence.view, &offence.layer, offence.x_um, offence.y_um, format!("{} um off the grid", offence.distance_nm / 1000.0)));
    }
    verdict
}

/// Rectangles of one layer of a raw structure in nm; needs a 1 nm database unit.
pub fn raw_rects(structure: &Structure, metres: f64, on: geometry::Layer) -> Result<Vec<Rect>, String> {
    if (metres - 1e-9).abs() > 1e-15 {
        return Err(format!("database unit is {metres} m, and the shape checks read 1 nm only"));
    }
    if !structure.references.is_empty() {
        return Err(format!("{} places other structures, and the shape checks do not flatten them", structure.name));
    }
    if structure.boxes.iter().any(|element| element.layer == on.layer) {
        return Err(format!("{} holds a BOX on layer {}, which the shape checks do not read", structure.name, on.layer));
    }
    let mut rects = Vec::new();
    for boundary in structure.boundaries.iter().filter(|boundary| (boundary.layer, boundary.datatype) == (on.layer, on.datatype)) {
        let shape = geometry::gds::shape_of(&boundary.points).map_err(|error| format!("{} boundary: {error}", on.name))?;
        rects.extend(shape.rects());
    }
    for path in structure.paths.iter().filter(|path| (path.layer, path.datatype) == (on.layer, on.datatype)) {
        rects.extend(geometry::gds::path_rects(path).map_err(|error| format!("{} path: {error}", on.name))?);
    }
    Ok(rects)
}

/// The cell's boxes on prBoundary, the kit's boundary layer and the template's areaid layer, each exactly one
/// rectangle, in that order.
pub fn boxes(structure: &Structure, metres: f64, template: &Template) -> Result<Vec<(Rect, &'static str)>, String> {
    let mut found = Vec::new();
    for on in [layer::PR_BOUNDARY, layer::BOUNDARY, template.areaid_layer] {
        let region = Region::from_rects(raw_rects(structure, metres, on)?);
        match region.rects() {
            [] => continue,
            [single] => found.push((*single, on.name)),
            several => return Err(format!("{} is not one rectangle ({} pieces)", on.name, several.len())),
        }
    }
    if found.is_empty() {
        return Err(format!("no {}, {} or {} box", layer::PR_BOUNDARY.name, layer::BOUNDARY.name, template.areaid_layer.name));
    }
    Ok(found)
}

/// Why a cell with these boxes stands outside the template's row: the first box that is not one row high.
pub fn off_row(found: &[(Rect, &'static str)], template: &Template) -> Option<String> {
    let (tall, on) = found.iter().find(|(found, _)| found.height() != template.height)?;
    Some(format!("its {on} box is {} um high, not the row height of {} um", microns(tall.height()), microns(template.height)))
}

/// Where a cell's rails, straps and their contacts may lie: its box, and the rail bands across its top and bottom
/// edges.
pub fn rail_room(cell_box: Rect, template: &Template) -> Region {
    let half = template.rail_width / 2;
    Region::from_rects([
        cell_box,
        Rect::new(cell_box.x0, cell_box.y0 - half, cell_box.x1, cell_box.y0 + half),
        Rect::new(cell_box.x0, cell_box.y1 - half, cell_box.x1, cell_box.y1 + half),
    ])
}

/// The cell's box: its prBoundary, or else its boundary, or else the template's areaid layer.
pub fn outline(structure: &Structure, metres: f64, template: &Template) -> Result<(Rect, &'static str), String> {
    boxes(structure, metres, template).map(|found| found[0])
}

/// How far a length lies from the nearest whole number of steps, signed, with that number.
pub fn off_multiple(length: Nm, step: Nm) -> (Nm, Nm) {
    let count = (length + step / 2).div_euclid(step);
    (length - count * step, count)
}

fn judge_size(verdict: &mut Verdict, view: &str, width: Nm, height: Nm, template: &Template) -> Nm {
    let (off, count) = off_multiple(width, template.site_width);
    let prefix = view.to_lowercase();
    verdict.measure(&format!("{prefix}_width_um"), microns(width));
    verdict.measure(&format!("{prefix}_height_um"), microns(height));
    verdict.measure(&format!("{prefix}_sites"), width as f64 / template.site_width as f64);
    if width <= 0 {
        verdict.fail(format!("{view} width is {} um", microns(width)));
    } else if off != 0 {
        let (amount, sense) = if off < 0 { (-off, "short of") } else { (off, "over") };
        let sites = if count == 1 { "site" } else { "sites" };
        verdict.fail(format!("{view} width {} um is {} um {sense} {count} {sites} of {} um", microns(width), microns(amount), microns(template.site_width)));
    }
    if height != template.height {
        verdict.fail(format!("{view} height {} um is not the row height {} um", microns(height), microns(template.height)));
    }
    off.abs().max((height - template.height).abs())
}

/// grid.width: width a whole number of sites and height the row's, in the GDS box and the LEF SIZE.
pub fn width(context: &Context, cell: &CellViews) -> Verdict {
    let mut verdict = Verdict::new(&context.library, &cell.entry.name, "grid.width");
    let Some(template) = needs(&mut verdict, &context.template) else { return verdict };
    verdict.bound("site_width_um", microns(template.site_width));
    verdict.bound("height_um", microns(template.height));
    verdict.bound("worst_off_um_max", 0.0);
    let mut worst: Nm = 0;

    match &context.technology {
        Err(error) => verdict.fail(error.clone()),
        Ok(technology) => {
            verdict.readers.insert("technology_lef".into(), technology.readers());
            match technology.sites.iter().find(|site| site.name == template.site) {
                None => verdict.fail(format!("the technology LEF has no SITE {}", template.site)),
                Some(site) if site.size != (template.site_width, template.height) => verdict.fail(format!(
                    "SITE {} is {} by {} um in the technology LEF, the template's is {} by {} um",
                    site.name, microns(site.size.0), microns(site.size.1), microns(template.site_width), microns(template.height)
                )),
                Some(_) => {}
            }
        }
    }

    match &cell.gds {
        Err(error) => verdict.fail(error.clone()),
        Ok(view) => {
            verdict.readers.insert("gds".into(), view.reader.clone());
            match boxes(&view.structure, view.metres, template) {
                Err(error) => verdict.fail(format!("GDS {}: {error}", view.file)),
                Ok(found) => {
                    let (rect, on) = found[0];
                    worst = worst.max(judge_size(&mut verdict, "GDS", rect.width(), rect.height(), template));
                    if worst != 0 {
                        verdict.places.push(Place::new(&format!("GDS {}", view.file), on, rect, "cell box"));
                    }
                    for (other, name) in &found[1..] {
                        if *other != rect {
                            let shown = |box_: &Rect| format!("({}, {}) to ({}, {}) um", microns(box_.x0), microns(box_.y0), microns(box_.x1), microns(box_.y1));
                            verdict.fail(format!("GDS {name} box {} differs from the {on} box {}", shown(other), shown(&rect)));
                            verdict.places.push(Place::new(&format!("GDS {}", view.file), name, *other, format!("differs from {on}")));
                            worst = worst.max((other.width() - rect.width()).abs()).max((other.height() - rect.height()).abs());
                        }
                    }
                }
            }
        }
    }

    match &cell.lef {
        Err(error) => verdict.fail(error.clone()),
        Ok(view) => {
            verdict.readers.insert("lef".into(), view.reader.clone());
            match (view.cell.size, &view.cell.site) {
                (None, _) => verdict.fail(format!("LEF {}: MACRO {} has no SIZE", view.file, view.cell.name)),
                (_, None) => verdict.fail(format!("LEF {}: MACRO {} has no SITE", view.file, view.cell.name)),
                (Some((width, height)), Some(site)) => {
                    if *site != template.site {
                        verdict.fail(format!("LEF {}: SITE {site}, the template's is {}", view.file, template.site));
                    }
                    let off = judge_size(&mut verdict, "LEF", width, height, template);
                    if off != 0 {
                        verdict.places.push(Place::new(&format!("LEF {}", view.file), "SIZE", Rect::new(0, 0, width, height), "macro size"));
                    }
                    worst = worst.max(off);
                }
            }
        }
    }
    verdict.measure("worst_off_um", microns(worst));
    verdict
}

/// The representative of an item's set in a union-find forest, halving the path on the way.
pub(crate) fn root(owner: &mut [usize], mut index: usize) -> usize {
    while owner[index] != index {
        owner[index] = owner[owner[index]];
        index = owner[index];
    }
    index
}

/// Indices of the rectangles in each connected group, touching or overlapping, in first-seen order.
pub fn groups(rects: &[Rect]) -> Vec<Vec<usize>> {
    let mut owner: Vec<usize> = (0..rects.len()).collect();
    for first in 0..rects.len() {
        for second in first + 1..rects.len() {
            if rects[first].connects(&rects[second]) {
                let (a, b) = (root(&mut owner, first), root(&mut owner, second));
                owner[a] = b;
            }
        }
    }
    let mut found: Vec<(usize, Vec<usize>)> = Vec::new();
    for index in 0..rects.len() {
        let key = root(&mut owner, index);
        match found.iter_mut().find(|(group, _)| *group == key) {
            Some((_, members)) => members.push(index),
            None => found.push((key, vec![index])),
        }
    }
    found.into_iter().map(|(_, members)| members).collect()
}

pub fn bbox(region: &Region) -> Rect {
    region.rects().iter().skip(1).fold(region.rects()[0], |all, rect| all.union(rect))
}

/// Crossings of the vertical tracks (offset, pitch) and the horizontal ones that lie within a box, edges included.
pub fn track_crossings(outer: Rect, ((x_offset, x_pitch), (y_offset, y_pitch)): ((Nm, Nm), (Nm, Nm))) -> Vec<(Nm, Nm)> {
    let first = |low: Nm, offset: Nm, pitch: Nm| (low - offset + pitch - 1).div_euclid(pitch);
    let last = |high: Nm, offset: Nm, pitch: Nm| (high - offset).div_euclid(pitch);
    let mut found = Vec::new();
    for column in first(outer.x0, x_offset, x_pitch)..=last(outer.x1, x_offset, x_pitch) {
        for row in first(outer.y0, y_offset, y_pitch)..=last(outer.y1, y_offset, y_pitch) {
            found.push((x_offset + column * x_pitch, y_offset + row * y_pitch));
        }
    }
    found
}

/// Track crossings inside a piece where a square cut of this width fits wholly.
pub fn crossings(piece: &Region, template: &Template, cut: Nm) -> usize {
    let tracks = (template.vertical_tracks, template.horizontal_tracks);
    track_crossings(bbox(piece), tracks).into_iter().filter(|(x, y)| piece.covers(&Region::from_rects([Rect::centred(*x, *y, cut, cut)]))).count()
}

pub fn pin_rects(shape: &LefShape, width: Option<Nm>) -> Result<Vec<Rect>, String> {
    match shape {
        LefShape::Rect(rect) => Ok(vec![Rect::new(rect.x0.min(rect.x1), rect.y0.min(rect.y1), rect.x0.max(rect.x1), rect.y0.max(rect.y1))]),
        LefShape::Polygon(points) => Polygon::new(points.clone()).map(|polygon| polygon.to_rects()).map_err(|error| error.to_string()),
        LefShape::Path(points) => {
            let width = width.ok_or("PATH without a WIDTH")?;
            let half = width / 2;
            Ok(points
                .windows(2)
                .map(|pair| {
                    let (a, b) = (pair[0], pair[1]);
                    Rect::new(a.x.min(b.x) - half, a.y.min(b.y) - half, a.x.max(b.x) + half, a.y.max(b.y) + half)
                })
                .collect())
        }
    }
}

/// grid.pins: every merged shape of every signal pin holds a track crossing where the cut above one of its
/// layers fits. A pin's shapes merge across its routing layers where they overlap, so a met1 run over li1
/// pads is one shape, reachable wherever either layer is.
pub fn pins(context: &Context, cell: &CellViews) -> Verdict {
    let mut verdict = Verdict::new(&context.library, &cell.entry.name, "grid.pins");
    let Some(template) = needs(&mut verdict, &context.template) else { return verdict };
    let Some(technology) = needs(&mut verdict, &context.technology) else { return verdict };
    verdict.readers.insert("technology_lef".into(), technology.readers());
    verdict.bound("least_crossings_min", 1.0);
    let Some(view) = needs(&mut verdict, &cell.lef) else { return verdict };
    verdict.readers.insert("lef".into(), view.reader.clone());

    let mut least: Option<usize> = None;
    let mut shapes = 0usize;
    let mut signals = 0usize;
    for pin in view.cell.pins.iter().filter(|pin| !matches!(pin.usage, Some(PinUse::Power | PinUse::Ground))) {
        signals += 1;

        // every shape on a routing layer, with the layer's name and cut width
        let mut layers: Vec<(String, Nm)> = Vec::new();
        let mut tagged: Vec<(usize, Rect)> = Vec::new();
        for shapes_on in pin.ports.iter().flat_map(|port| &port.layers) {
            let name = &shapes_on.layer;
            let Some(tech) = technology.layer(name) else {
                verdict.fail(format!("LEF {}: pin {} is on {name}, which the technology LEF does not define", view.file, pin.name));
                continue;
            };
            if tech.layer_type != Some(LayerType::Routing) {
                verdict.fail(format!("LEF {}: pin {} has a shape on {name}, which is not a routing layer", view.file, pin.name));
                continue;
            }
            let index = match layers.iter().position(|(known, _)| known == name) {
                Some(index) => index,
                None => {
                    let Some(cut) = technology.cut_above(name) else {
                        verdict.fail(format!("pin {} is on {name}, and the technology LEF has no cut layer above it", pin.name));
                        continue;
                    };
                    let Some(size) = cut.width else {
                        verdict.fail(format!("cut layer {} has no WIDTH in the technology LEF", cut.name));
                        continue;
                    };
                    layers.push((name.clone(), size));
                    layers.len() - 1
                }
            };
            for shape in &shapes_on.shapes {
                match pin_rects(shape, shapes_on.width) {
                    Ok(found) => tagged.extend(found.into_iter().map(|rect| (index, rect))),
                    Err(error) => verdict.fail(format!("LEF {}: pin {} on {name}: {error}", view.file, pin.name)),
                }
            }
        }
        if tagged.is_empty() {
            verdict.fail(format!("LEF {}: pin {} has no shape on a routing layer", view.file, pin.name));
            least = Some(0);
            continue;
        }

        let rects: Vec<Rect> = tagged.iter().map(|(_, rect)| *rect).collect();
        for members in groups(&rects) {
            shapes += 1;
            let mut count = 0;
            let mut outer = rects[members[0]];
            for (index, (_, size)) in layers.iter().enumerate() {
                let on: Vec<Rect> = members.iter().filter(|member| tagged[**member].0 == index).map(|member| rects[*member]).collect();
                outer = on.iter().fold(outer, |all, rect| all.union(rect));
                if !on.is_empty() {
                    count += crossings(&Region::from_rects(on), template, *size);
                }
            }
            least = Some(least.map_or(count, |value| value.min(count)));
            if count == 0 {
                let names: Vec<&str> = layers.iter().enumerate().filter(|(index, _)| members.iter().any(|member| tagged[*member].0 == *index)).map(|(_, (name, _))| name.as_str()).collect();
                let cuts: Vec<String> = layers.iter().filter(|(name, _)| names.contains(&name.as_str())).map(|(name, size)| format!("{} um on {name}", microns(*size))).collect();
                verdict.fail(format!(
                    "pin {}: shape ({}, {}) to ({}, {}) um on {} holds no track crossing where a cut fits ({})",
                    pin.name, microns(outer.x0), microns(outer.y0), microns(outer.x1), microns(outer.y1), names.join(" and "), cuts.join(", ")
                ));
                verdict.places.push(Place::new(&format!("LEF {}", view.file), &names.join(" and "), outer, format!("pin {} without a track crossing", pin.name)));
            }
        }
    }
    verdict.measure("signal_pins", signals as f64);
    verdict.measure("pin_shapes", shapes as f64);
    if let Some(least) = least {
        verdict.measure("least_crossings", least as f64);
    }
    verdict
}

#[cfg(test)]
mod tests {
    use super::*;

    fn offence(distance_nm: f64, x_um: f64) -> Offence {
        Offence { view: "GDS".into(), layer: "li1".into(), x_um, y_um: 0.0, distance_nm }
    }

    #[test]
    fn worst_is_the_largest_in_either_order() {
        let small = offence(1.0, 0.1);
        let large = offence(2.0, 0.2);
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().x_um, 0.2);
        assert_eq!(worst(&[large, small]).unwrap().x_um, 0.2);
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn distance_to_the_grid() {
        assert_eq!(off_grid(236, 1, 5), 1.0);
        assert_eq!(off_grid(238, 1, 5), 2.0);
        assert_eq!(off_grid(-236, 1, 5), 1.0);
        assert_eq!(off_grid(240, 1, 5), 0.0);
        // 471 units of 2.5 nm lie 2.5 nm off a 5 nm grid
        assert_eq!(off_grid(471 * 5, 2, 5), 2.5);
    }

    #[test]
    fn multiples_of_a_site() {
        assert_eq!(off_multiple(1380, 460), (0, 3));
        assert_eq!(off_multiple(1375, 460), (-5, 3));
        assert_eq!(off_multiple(1385, 460), (5, 3));
    }

    #[test]
    fn groups_join_touching_rectangles_only() {
        let found = groups(&[Rect::new(0, 0, 10, 10), Rect::new(30, 0, 40, 10), Rect::new(10, 0, 20, 10)]);
        assert_eq!(found, vec![vec![0, 2], vec![1]]);
    }
}
