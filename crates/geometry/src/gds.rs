use std::path::Path;

use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::cell::{Cell, Label};
use crate::gds_read;
use crate::layer;
use crate::shape::{Nm, Point, Polygon, Rect, Shape};
use crate::template::{Grid, OffGridError};

#[derive(Debug, thiserror::Error)]
pub enum GdsWriteError {
    #[error("cell {cell}, layer {layer}: {source}")]
    OffGrid { cell: String, layer: String, source: OffGridError },
    #[error("cell {cell}: coordinate {value} nm does not fit a GDS integer")]
    Range { cell: String, value: Nm },
    #[error("writing {path}: {message}")]
    Io { path: String, message: String },
}

#[derive(Debug, thiserror::Error)]
pub enum GdsReadError {
    #[error("{0}")]
    Parse(String),
    #[error("database unit is {0} m, not 1 nm")]
    Units(f64),
    #[error("cell {cell}: layer {layer}/{datatype} is not a layer of the kit's table")]
    UnknownLayer { cell: String, layer: i16, datatype: i16 },
    #[error("cell {cell}: element {kind} is not read by this core")]
    Element { cell: String, kind: &'static str },
    #[error("cell {cell}: {message}")]
    Shape { cell: String, message: String },
}

// Fixed stamps so that a rebuilt GDS is byte-for-byte the same.
fn stamp() -> GdsDateTimes {
    let epoch = GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: epoch.clone(), accessed: epoch }
}

fn coordinate(cell: &Cell, layer: &str, grid: &Grid, value: Nm) -> Result<i32, GdsWriteError> {
    let value = grid.apply(value).map_err(|source| GdsWriteError::OffGrid { cell: cell.name.clone(), layer: layer.into(), source })?;
    i32::try_from(value).map_err(|_| GdsWriteError::Range { cell: cell.name.clone(), value })
}

fn points(cell: &Cell, layer: &str, grid: &Grid, shape: &Shape) -> Result<Vec<GdsPoint>, GdsWriteError> {
    let mut xy = Vec::new();
    for point in shape.points() {
        xy.push(GdsPoint::new(coordinate(cell, layer, grid, point.x)?, coordinate(cell, layer, grid, point.y)?));
    }
    xy.push(xy[0].clone());
    Ok(xy)
}

/// Builds a gds21 library of the cells, one structure each, in nanometre units.
pub fn library(name: &str, cells: &[Cell], grid: &Grid) -> Result<GdsLibrary, GdsWriteError> {
    let mut library = GdsLibrary::new(name);
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = stamp();
    for cell in cells {
        let mut structure = GdsStruct::new(cell.name.clone());
        structure.dates = stamp();
        for (on, shape) in &cell.shapes {
            structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: on.layer,
                datatype: on.datatype,
                xy: points(cell, on.name, grid, shape)?,
                ..Default::default()
            }));
        }
        for label in &cell.labels {
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: label.layer.layer,
                texttype: label.layer.datatype,
                xy: GdsPoint::new(coordinate(cell, label.layer.name, grid, label.at.x)?, coordinate(cell, label.layer.name, grid, label.at.y)?),
                ..Default::default()
            }));
        }
        library.structs.push(structure);
    }
    Ok(library)
}

pub fn write(path: impl AsRef<Path>, cells: &[Cell], grid: &Grid) -> Result<(), GdsWriteError> {
    let path = path.as_ref();
    let name = cells.first().map(|cell| cell.name.as_str()).unwrap_or("lucidrows");
    let library = library(name, cells, grid)?;
    library.save(path).map_err(|error| GdsWriteError::Io { path: path.display().to_string(), message: error.to_string() })
}

/// A closed GDS boundary as a rectangle where it is one, else as a Manhattan polygon.
pub fn shape_of(xy: &[Point]) -> Result<Shape, String> {
    let mut corners = xy.to_vec();
    if corners.len() > 1 && corners.first() == corners.last() {
        corners.pop();
    }
    if corners.len() == 4 {
        let rect = Rect::new(corners[0].x, corners[0].y, corners[2].x, corners[2].y);
        if rect.points().iter().all(|corner| corners.contains(corner)) {
            return Ok(Shape::Rect(rect));
        }
    }
    Polygon::new(corners).map(Shape::Polygon).map_err(|error| error.to_string())
}

/// Reads cells back from a stream written in nanometre units; only boundaries and texts on kit layers are taken.
pub fn read(bytes: &[u8]) -> Result<Vec<Cell>, GdsReadError> {
    let library = gds_read::read_bytes(bytes, "(in memory)").map_err(|error| GdsReadError::Parse(error.to_string()))?;
    cells(&library)
}

pub fn read_file(path: impl AsRef<Path>) -> Result<Vec<Cell>, GdsReadError> {
    let library = gds_read::read_file(path.as_ref()).map_err(|error| GdsReadError::Parse(error.to_string()))?;
    cells(&library)
}

/// The kit cells of a raw library.
pub fn cells(library: &gds_read::Library) -> Result<Vec<Cell>, GdsReadError> {
    if (library.units.metres - 1e-9).abs() > 1e-15 {
        return Err(GdsReadError::Units(library.units.metres));
    }
    library.structures.iter().map(cell_of).collect()
}

/// A Manhattan path as one rectangle for each segment. Each segment runs on by half the width at a bend,
/// which fills the corner as the stream's outline does, and by the path type's extension at the two ends.
pub fn path_rects(path: &gds_read::Path) -> Result<Vec<Rect>, String> {
    let width = Nm::from(path.width.unwrap_or(0)).abs();
    if width == 0 || width % 2 != 0 {
        return Err(format!("a PATH on {}/{} has width {width}, which is not a positive even number of units", path.layer, path.datatype));
    }
    let half = width / 2;
    let (begin, end) = match path.path_type.unwrap_or(0) {
        0 => (0, 0),
        2 => (half, half),
        4 => (Nm::from(path.begin_extension.unwrap_or(0)), Nm::from(path.end_extension.unwrap_or(0))),
        other => return Err(format!("a PATH on {}/{} has path type {other}; round ends are not read", path.layer, path.datatype)),
    };
    let mut points = path.points.clone();
    points.dedup();
    if points.len() < 2 {
        return Err(format!("a PATH on {}/{} has fewer than two distinct points", path.layer, path.datatype));
    }
    let last = points.len() - 2;
    let mut rects = Vec::new();
    for (index, pair) in points.windows(2).enumerate() {
        let (from, to) = (pair[0], pair[1]);
        if from.x != to.x && from.y != to.y {
            return Err(format!("a PATH on {}/{} runs diagonally from ({}, {}) to ({}, {})", path.layer, path.datatype, from.x, from.y, to.x, to.y));
        }
        let before = if index == 0 { begin } else { half };
        let after = if index == last { end } else { half };
        let rect = if from.y == to.y {
            let (low, high) = if from.x < to.x { (from.x - before, to.x + after) } else { (to.x - after, from.x + before) };
            Rect::new(low, from.y - half, high, from.y + half)
        } else {
            let (low, high) = if from.y < to.y { (from.y - before, to.y + after) } else { (to.y - after, from.y + before) };
            Rect::new(from.x - half, low, from.x + half, high)
        };
        rects.push(rect);
    }
    Ok(rects)
}

/// One structure of a stream in nanometre units as a flat kit cell.
pub fn cell_of(structure: &gds_read::Structure) -> Result<Cell, GdsReadError> {
    let name = &structure.name;
    let foreign = [
        ("SREF or AREF", structure.references.is_empty()),
        ("NODE", structure.nodes.is_empty()),
        ("BOX", structure.boxes.is_empty()),
    ];
    if let Some((kind, _)) = foreign.iter().find(|(_, empty)| !empty) {
        return Err(GdsReadError::Element { cell: name.clone(), kind });
    }
    let known = |number: i16, datatype: i16| layer::by_number(number, datatype).ok_or(GdsReadError::UnknownLayer { cell: name.clone(), layer: number, datatype });

    let mut cell = Cell::new(name.clone(), 0, 0);
    for boundary in &structure.boundaries {
        let shape = shape_of(&boundary.points).map_err(|message| GdsReadError::Shape { cell: name.clone(), message })?;
        cell.shapes.push((known(boundary.layer, boundary.datatype)?, shape));
    }
    for path in &structure.paths {
        let rects = path_rects(path).map_err(|message| GdsReadError::Shape { cell: name.clone(), message })?;
        let on = known(path.layer, path.datatype)?;
        cell.shapes.extend(rects.into_iter().map(|rect| (on, Shape::Rect(rect))));
    }
    for text in &structure.texts {
        cell.labels.push(Label { text: text.string.clone(), layer: known(text.layer, text.texttype)?, at: text.position });
    }
    if let Some(outline) = cell.rects_on(layer::PR_BOUNDARY).first().or(cell.rects_on(layer::BOUNDARY).first()) {
        cell.boundary = *outline;
    }
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::template::OffGrid;

    const REFUSE: Grid = Grid { step: 5, off_grid: OffGrid::Refuse };

    fn sample() -> Cell {
        let mut cell = Cell::new("sample", 1380, 2380);
        cell.rect(layer::PR_BOUNDARY, Rect::new(0, 0, 1380, 2380))
            .rect(layer::LI1, Rect::new(145, 700, 325, 1275))
            .rect(layer::MET1, Rect::new(0, -240, 1380, 240))
            .shape(layer::POLY, Shape::Polygon(Polygon::new(vec![
                Point::new(565, 105), Point::new(815, 105), Point::new(815, 2275),
                Point::new(565, 2275), Point::new(565, 1065), Point::new(105, 1065), Point::new(105, 795), Point::new(565, 795),
            ]).unwrap()))
            .label(layer::LI1_LABEL, "A", Point::new(230, 850));
        cell
    }

    #[test]
    fn written_shapes_read_back_the_same() {
        let cell = sample();
        let mut bytes = Vec::new();
        library("sample", std::slice::from_ref(&cell), &REFUSE).unwrap().write(&mut bytes).unwrap();
        let cells = read(&bytes).unwrap();
        assert_eq!(cells.len(), 1);
        assert_eq!(cells[0], cell);
    }

    #[test]
    fn written_file_is_repeatable() {
        let folder = tempfile::tempdir().unwrap();
        let first = folder.path().join("first.gds");
        let second = folder.path().join("second.gds");
        write(&first, &[sample()], &REFUSE).unwrap();
        write(&second, &[sample()], &REFUSE).unwrap();
        assert_eq!(std::fs::read(first).unwrap(), std::fs::read(second).unwrap());
    }

    #[test]
    fn off_grid_coordinate_is_refused_and_on_grid_kept() {
        let mut cell = sample();
        cell.rect(layer::LI1, Rect::new(0, 0, 171, 170));
        let error = library("sample", &[cell.clone()], &REFUSE).unwrap_err().to_string();
        assert!(error.contains("171 nm is off the 5 nm grid"), "{error}");
        cell.shapes.pop();
        cell.rect(layer::LI1, Rect::new(0, 0, 170, 170));
        let written = library("sample", &[cell], &REFUSE).unwrap();
        let GdsElement::GdsBoundary(last) = written.structs[0].elems.iter().filter(|element| matches!(element, GdsElement::GdsBoundary(_))).last().unwrap() else { unreachable!() };
        assert_eq!(last.xy[2], GdsPoint::new(170, 170));
    }

    #[test]
    fn off_grid_coordinate_is_snapped_when_asked() {
        let mut cell = Cell::new("snap", 460, 2380);
        cell.rect(layer::LI1, Rect::new(0, 0, 171, 169));
        let snapped = library("snap", &[cell], &Grid { step: 5, off_grid: OffGrid::Snap }).unwrap();
        let GdsElement::GdsBoundary(shape) = &snapped.structs[0].elems[0] else { unreachable!() };
        assert_eq!(shape.xy[2], GdsPoint::new(170, 170));
    }

    #[test]
    fn unknown_layer_and_garbage_fail() {
        let mut bytes = Vec::new();
        let mut stray = library("sample", &[sample()], &REFUSE).unwrap();
        if let GdsElement::GdsBoundary(boundary) = &mut stray.structs[0].elems[0] {
            boundary.layer = 999;
        }
        stray.write(&mut bytes).unwrap();
        assert!(matches!(read(&bytes), Err(GdsReadError::UnknownLayer { layer: 999, .. })));
        assert!(matches!(read(b"not a stream"), Err(GdsReadError::Parse(_))));
    }

    fn path(points: &[(i64, i64)], width: i32, path_type: i16) -> gds_read::Path {
        gds_read::Path {
            layer: 68,
            datatype: 20,
            width: Some(width),
            path_type: Some(path_type),
            begin_extension: None,
            end_extension: None,
            points: points.iter().map(|(x, y)| Point::new(*x, *y)).collect(),
        }
    }

    #[test]
    fn a_bent_path_fills_its_corner() {
        // flush ends; the corner square belongs to the first segment's run-on
        let rects = path_rects(&path(&[(0, 0), (1000, 0), (1000, 500)], 200, 0)).unwrap();
        assert_eq!(rects, vec![Rect::new(0, -100, 1100, 100), Rect::new(900, -100, 1100, 500)]);
        // square ends run on by half the width, and the points may run backwards
        let rects = path_rects(&path(&[(1000, 0), (0, 0)], 200, 2)).unwrap();
        assert_eq!(rects, vec![Rect::new(-100, -100, 1100, 100)]);
    }

    #[test]
    fn unreadable_paths_are_refused() {
        assert!(path_rects(&path(&[(0, 0), (100, 100)], 200, 0)).unwrap_err().contains("runs diagonally"));
        assert!(path_rects(&path(&[(0, 0), (100, 0)], 201, 0)).unwrap_err().contains("not a positive even number"));
        assert!(path_rects(&path(&[(0, 0), (100, 0)], 200, 1)).unwrap_err().contains("round ends"));
        assert!(path_rects(&path(&[(0, 0), (0, 0)], 200, 0)).unwrap_err().contains("fewer than two distinct points"));
    }
}
