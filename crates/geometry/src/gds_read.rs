//! GDSII streams read into a raw library of every layer and element, through gds21 or our own record parser.

use std::fmt;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans};

use crate::quiet;
use crate::shape::Point;

/// Deepest chain of references that `flatten` follows before it calls the hierarchy cyclic.
const DEEPEST: usize = 32;

/// An orthogonal placement of a referenced structure: a reflection about x, then a turn by 0 or 180 degrees.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Placement {
    reflected: bool,
    turned: bool,
    origin: Point,
}

impl Placement {
    const NONE: Placement = Placement { reflected: false, turned: false, origin: Point::new(0, 0) };

    fn of(reference: &Reference, origin: Point) -> Result<Placement, String> {
        let transform = reference.transform.clone().unwrap_or_default();
        if transform.magnification.is_some_and(|magnification| magnification != 1.0) || transform.absolute_magnification || transform.absolute_angle {
            return Err(format!("reference to {} is magnified or absolute, which flattening does not read", reference.name));
        }
        let angle = transform.angle.unwrap_or(0.0).rem_euclid(360.0);
        let turned = match angle {
            0.0 => false,
            180.0 => true,
            _ => return Err(format!("reference to {} turns by {angle} degrees; flattening reads 0 and 180 only", reference.name)),
        };
        Ok(Placement { reflected: transform.reflected, turned, origin })
    }

    fn point(&self, point: Point) -> Point {
        let y = if self.reflected { -point.y } else { point.y };
        let (x, y) = if self.turned { (-point.x, -y) } else { (point.x, y) };
        Point::new(x + self.origin.x, y + self.origin.y)
    }

    /// This placement inside an outer one.
    fn within(&self, outer: &Placement) -> Placement {
        Placement { reflected: self.reflected != outer.reflected, turned: self.turned != outer.turned, origin: outer.point(self.origin) }
    }
}

/// A structure with every SREF and AREF below it replaced by the shapes they place. The texts of referenced
/// structures are left out, because they name the nets of those structures, not of this one.
pub fn flatten(library: &Library, structure: &Structure) -> Result<Structure, String> {
    let mut flat = Structure { name: structure.name.clone(), texts: structure.texts.clone(), ..Structure::default() };
    gather(library, structure, &Placement::NONE, 0, &mut flat)?;
    Ok(flat)
}

fn gather(library: &Library, structure: &Structure, placement: &Placement, depth: usize, flat: &mut Structure) -> Result<(), String> {
    if depth > DEEPEST {
        return Err(format!("references below {} run deeper than {DEEPEST} levels, so the hierarchy is cyclic or too deep", flat.name));
    }
    let moved = |points: &[Point]| points.iter().map(|point| placement.point(*point)).collect::<Vec<_>>();
    for boundary in &structure.boundaries {
        flat.boundaries.push(Boundary { points: moved(&boundary.points), ..boundary.clone() });
    }
    for path in &structure.paths {
        flat.paths.push(Path { points: moved(&path.points), ..path.clone() });
    }
    for shape in &structure.boxes {
        flat.boxes.push(BoxElement { points: moved(&shape.points), ..shape.clone() });
    }
    for node in &structure.nodes {
        flat.nodes.push(Node { points: moved(&node.points), ..node.clone() });
    }
    for reference in &structure.references {
        let child = library.structures.iter().find(|found| found.name == reference.name).ok_or_else(|| format!("{} places {}, which the stream does not hold", structure.name, reference.name))?;
        let origins = match &reference.array {
            None => vec![reference.origin],
            Some(array) => lattice(reference.origin, array),
        };
        for origin in origins {
            let inner = Placement::of(reference, origin)?.within(placement);
            gather(library, child, &inner, depth + 1, flat)?;
        }
    }
    Ok(())
}

/// The origins of an AREF's instances.
fn lattice(origin: Point, array: &Array) -> Vec<Point> {
    let columns = i64::from(array.columns.max(1));
    let rows = i64::from(array.rows.max(1));
    let step = |corner: Point, count: i64| ((corner.x - origin.x) / count, (corner.y - origin.y) / count);
    let (column_x, column_y) = step(array.column_corner, columns);
    let (row_x, row_y) = step(array.row_corner, rows);
    let mut found = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            found.push(Point::new(origin.x + column * column_x + row * row_x, origin.y + column * column_y + row * row_y));
        }
    }
    found
}

/// Which parser produced a library.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Reader {
    Gds21,
    Own { refusal: String },
}

impl fmt::Display for Reader {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Reader::Gds21 => write!(formatter, "gds21"),
            Reader::Own { refusal } => write!(formatter, "own reader (gds21 refused: {refusal})"),
        }
    }
}

/// The UNITS record: a database unit in user units and in metres.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Units {
    pub user: f64,
    pub metres: f64,
}

/// A whole stream. Every coordinate is in database units.
#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    pub units: Units,
    pub structures: Vec<Structure>,
    pub reader: Reader,
    /// Filled by `read_bytes` alone, and only where the database unit is not a whole number of nanometres
    pub off_nanometre: Vec<OffNanometre>,
}

/// A coordinate or length that is not a whole number of nanometres, as a database unit below 1 nm allows.
/// The stream's value is kept exactly; this names it for the user.
#[derive(Clone, Debug, PartialEq)]
pub struct OffNanometre {
    /// Offset of the record that holds it
    pub offset: usize,
    pub structure: String,
    pub record: &'static str,
    pub units: i32,
    pub microns: f64,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Structure {
    pub name: String,
    pub boundaries: Vec<Boundary>,
    pub paths: Vec<Path>,
    pub boxes: Vec<BoxElement>,
    pub texts: Vec<Text>,
    pub references: Vec<Reference>,
    pub nodes: Vec<Node>,
}

/// A polygon, with its closing point as the stream gives it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Boundary {
    pub layer: i16,
    pub datatype: i16,
    pub points: Vec<Point>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Path {
    pub layer: i16,
    pub datatype: i16,
    pub width: Option<i32>,
    pub path_type: Option<i16>,
    pub begin_extension: Option<i32>,
    pub end_extension: Option<i32>,
    pub points: Vec<Point>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct BoxElement {
    pub layer: i16,
    pub boxtype: i16,
    pub points: Vec<Point>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Text {
    pub layer: i16,
    pub texttype: i16,
    pub string: String,
    pub position: Point,
    pub transform: Option<Strans>,
}

/// An SREF, or an AREF when `array` is set.
#[derive(Clone, Debug, PartialEq)]
pub struct Reference {
    pub name: String,
    pub origin: Point,
    pub transform: Option<Strans>,
    pub array: Option<Array>,
}

/// The lattice of an AREF: counts, and the far corners along the columns and along the rows.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Array {
    pub columns: i16,
    pub rows: i16,
    pub column_corner: Point,
    pub row_corner: Point,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Strans {
    pub reflected: bool,
    pub absolute_magnification: bool,
    pub absolute_angle: bool,
    pub magnification: Option<f64>,
    pub angle: Option<f64>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Node {
    pub layer: i16,
    pub nodetype: i16,
    pub points: Vec<Point>,
}

#[derive(Debug, thiserror::Error)]
pub enum GdsFileError {
    #[error("file {file}: {message}")]
    Io { file: String, message: String },
    #[error("file {file}: byte {offset}: {cause} (gds21 refused it too: {refusal})")]
    Parse { file: String, offset: usize, cause: String, refusal: String },
    /// A fault in a stream that gds21 reads without complaint
    #[error("file {file}: byte {offset}: {cause}")]
    Stream { file: String, offset: usize, cause: String },
    #[error("file {file}: {message}")]
    Readers { file: String, message: String },
}

/// Where and why our own parser stopped.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Fault {
    pub offset: usize,
    pub cause: String,
}

pub fn read_file(path: &std::path::Path) -> Result<Library, GdsFileError> {
    let file = path.display().to_string();
    let bytes = std::fs::read(path).map_err(|error| GdsFileError::Io { file: file.clone(), message: format!("cannot read: {error}") })?;
    read_bytes(&bytes, &file)
}

/// Reads a stream with gds21 and, where gds21 refuses it, with our own parser; `file` names it in errors.
pub fn read_bytes(bytes: &[u8], file: &str) -> Result<Library, GdsFileError> {
    let mut library = match with_gds21(bytes) {
        Ok(library) => match bad_boundary(&library) {
            None => library,
            // gds21 takes a boundary of any points, so our own parser reads the stream again for the byte offset.
            Some(cause) => {
                return Err(match with_own_reader(bytes) {
                    Err(fault) => GdsFileError::Stream { file: file.into(), offset: fault.offset, cause: fault.cause },
                    Ok(_) => GdsFileError::Readers { file: file.into(), message: format!("gds21 reads a {cause}, and our own parser reads no such boundary") },
                });
            }
        },
        Err(refusal) => match with_own_reader(bytes) {
            Ok(mut library) => {
                library.reader = Reader::Own { refusal };
                library
            }
            Err(fault) => return Err(GdsFileError::Parse { file: file.into(), offset: fault.offset, cause: fault.cause, refusal }),
        },
    };
    library.off_nanometre =
        off_nanometre(bytes, library.units).map_err(|fault| GdsFileError::Stream { file: file.into(), offset: fault.offset, cause: fault.cause })?;
    Ok(library)
}

/// Why a boundary is no closed polygon: fewer than four points with the closing one, or a last point that is not the first.
fn boundary_fault(points: &[Point]) -> Option<String> {
    if points.len() < 4 {
        return Some(format!("holds {} points, and a boundary needs at least 4 with the closing one", points.len()));
    }
    let (first, last) = (points[0], points[points.len() - 1]);
    (first != last).then(|| format!("does not close: its last point ({}, {}) is not its first ({}, {})", last.x, last.y, first.x, first.y))
}

fn bad_boundary(library: &Library) -> Option<String> {
    library.structures.iter().find_map(|structure| {
        let cause = structure.boundaries.iter().find_map(|boundary| boundary_fault(&boundary.points))?;
        Some(format!("BOUNDARY in structure {} that {cause}", structure.name))
    })
}

/// Every XY, WIDTH and extension value that is not a whole number of nanometres, by a second walk over the records.
/// Nothing is walked when the database unit is a whole number of nanometres.
fn off_nanometre(bytes: &[u8], units: Units) -> Result<Vec<OffNanometre>, Fault> {
    let per_unit = units.metres * 1e9;
    let whole = |value: f64| (value - value.round()).abs() < 1e-6;
    if per_unit >= 1.0 && whole(per_unit) {
        return Ok(Vec::new());
    }
    let mut records = Records { bytes, offset: 0 };
    let mut structure = String::new();
    let mut found = Vec::new();
    loop {
        let record = records.next()?;
        match record.kind {
            ENDLIB => return Ok(found),
            STRNAME => structure = record.text()?,
            XY | WIDTH | BGNEXTN | ENDEXTN => {
                for value in record.data.chunks_exact(4).map(|word| i32::from_be_bytes(word.try_into().unwrap())) {
                    if !whole(value as f64 * per_unit) {
                        found.push(OffNanometre {
                            offset: record.offset,
                            structure: structure.clone(),
                            record: record.name(),
                            units: value,
                            microns: value as f64 * per_unit / 1000.0,
                        });
                    }
                }
            }
            _ => {}
        }
    }
}

// gds21 messages are Debug dumps that can carry a whole XY record
fn shorten(message: String) -> String {
    const LIMIT: usize = 300;
    match message.char_indices().nth(LIMIT) {
        Some((cut, _)) => format!("{} ...", &message[..cut]),
        None => message,
    }
}

// gds21 conversion

fn point(point: &GdsPoint) -> Point {
    Point::new(point.x.into(), point.y.into())
}

fn points(xy: &[GdsPoint]) -> Vec<Point> {
    xy.iter().map(point).collect()
}

fn strans(strans: &GdsStrans) -> Strans {
    Strans {
        reflected: strans.reflected,
        absolute_magnification: strans.abs_mag,
        absolute_angle: strans.abs_angle,
        magnification: strans.mag,
        angle: strans.angle,
    }
}

/// Reads with gds21 alone; the error is its refusal.
pub fn with_gds21(bytes: &[u8]) -> Result<Library, String> {
    // gds21 indexes past the end of an empty string record, so its panics count as refusals.
    let library = match quiet::catch(|| GdsLibrary::from_bytes(bytes)) {
        Ok(Ok(library)) => library,
        Ok(Err(error)) => return Err(shorten(error.to_string())),
        Err(message) => return Err(format!("panicked: {message}")),
    };

    let mut structures = Vec::with_capacity(library.structs.len());
    for source in &library.structs {
        let mut structure = Structure { name: source.name.clone(), ..Default::default() };
        for element in &source.elems {
            match element {
                GdsElement::GdsBoundary(boundary) => structure.boundaries.push(Boundary {
                    layer: boundary.layer,
                    datatype: boundary.datatype,
                    points: points(&boundary.xy),
                }),
                GdsElement::GdsPath(path) => structure.paths.push(Path {
                    layer: path.layer,
                    datatype: path.datatype,
                    width: path.width,
                    path_type: path.path_type,
                    begin_extension: path.begin_extn,
                    end_extension: path.end_extn,
                    points: points(&path.xy),
                }),
                GdsElement::GdsBox(shape) => structure.boxes.push(BoxElement { layer: shape.layer, boxtype: shape.boxtype, points: points(&shape.xy) }),
                GdsElement::GdsTextElem(text) => structure.texts.push(Text {
                    layer: text.layer,
                    texttype: text.texttype,
                    string: text.string.clone(),
                    position: point(&text.xy),
                    transform: text.strans.as_ref().map(strans),
                }),
                GdsElement::GdsStructRef(reference) => structure.references.push(Reference {
                    name: reference.name.clone(),
                    origin: point(&reference.xy),
                    transform: reference.strans.as_ref().map(strans),
                    array: None,
                }),
                GdsElement::GdsArrayRef(reference) => structure.references.push(Reference {
                    name: reference.name.clone(),
                    origin: point(&reference.xy[0]),
                    transform: reference.strans.as_ref().map(strans),
                    array: Some(Array {
                        columns: reference.cols,
                        rows: reference.rows,
                        column_corner: point(&reference.xy[1]),
                        row_corner: point(&reference.xy[2]),
                    }),
                }),
                GdsElement::GdsNode(node) => structure.nodes.push(Node { layer: node.layer, nodetype: node.nodetype, points: points(&node.xy) }),
            }
        }
        structures.push(structure);
    }
    Ok(Library {
        name: library.name,
        units: Units { user: library.units.0, metres: library.units.1 },
        structures,
        reader: Reader::Gds21,
        off_nanometre: Vec::new(),
    })
}

// Record types

const HEADER: u8 = 0x00;
const BGNLIB: u8 = 0x01;
const LIBNAME: u8 = 0x02;
const UNITS: u8 = 0x03;
const ENDLIB: u8 = 0x04;
const BGNSTR: u8 = 0x05;
const STRNAME: u8 = 0x06;
const ENDSTR: u8 = 0x07;
const BOUNDARY: u8 = 0x08;
const PATH: u8 = 0x09;
const SREF: u8 = 0x0a;
const AREF: u8 = 0x0b;
const TEXT: u8 = 0x0c;
const LAYER: u8 = 0x0d;
const DATATYPE: u8 = 0x0e;
const WIDTH: u8 = 0x0f;
const XY: u8 = 0x10;
const ENDEL: u8 = 0x11;
const SNAME: u8 = 0x12;
const COLROW: u8 = 0x13;
const NODE: u8 = 0x15;
const TEXTTYPE: u8 = 0x16;
const PRESENTATION: u8 = 0x17;
const STRING: u8 = 0x19;
const STRANS: u8 = 0x1a;
const MAG: u8 = 0x1b;
const ANGLE: u8 = 0x1c;
const REFLIBS: u8 = 0x1f;
const FONTS: u8 = 0x20;
const PATHTYPE: u8 = 0x21;
const GENERATIONS: u8 = 0x22;
const ATTRTABLE: u8 = 0x23;
const ELFLAGS: u8 = 0x26;
const NODETYPE: u8 = 0x2a;
const PROPATTR: u8 = 0x2b;
const PROPVALUE: u8 = 0x2c;
const BOX: u8 = 0x2d;
const BOXTYPE: u8 = 0x2e;
const PLEX: u8 = 0x2f;
const BGNEXTN: u8 = 0x30;
const ENDEXTN: u8 = 0x31;
const TAPENUM: u8 = 0x32;
const TAPECODE: u8 = 0x33;
const STRCLASS: u8 = 0x34;
const FORMAT: u8 = 0x36;
const MASK: u8 = 0x37;
const ENDMASKS: u8 = 0x38;
const LIBDIRSIZE: u8 = 0x39;
const SRFNAME: u8 = 0x3a;
const LIBSECUR: u8 = 0x3b;

const NO_DATA: u8 = 0;
const BIT_ARRAY: u8 = 1;
const INT16: u8 = 2;
const INT32: u8 = 3;
const REAL64: u8 = 5;
const ASCII: u8 = 6;

/// Name, data type and data length of every record type of the GDSII release 6 spec, by number.
/// `None` marks a type the spec lists as unused, whose layout we cannot check.
const RECORDS: [(&str, Option<u8>, Option<usize>); 60] = [
    ("HEADER", Some(INT16), Some(2)),
    ("BGNLIB", Some(INT16), Some(24)),
    ("LIBNAME", Some(ASCII), None),
    ("UNITS", Some(REAL64), Some(16)),
    ("ENDLIB", Some(NO_DATA), Some(0)),
    ("BGNSTR", Some(INT16), Some(24)),
    ("STRNAME", Some(ASCII), None),
    ("ENDSTR", Some(NO_DATA), Some(0)),
    ("BOUNDARY", Some(NO_DATA), Some(0)),
    ("PATH", Some(NO_DATA), Some(0)),
    ("SREF", Some(NO_DATA), Some(0)),
    ("AREF", Some(NO_DATA), Some(0)),
    ("TEXT", Some(NO_DATA), Some(0)),
    ("LAYER", Some(INT16), Some(2)),
    ("DATATYPE", Some(INT16), Some(2)),
    ("WIDTH", Some(INT32), Some(4)),
    ("XY", Some(INT32), None),
    ("ENDEL", Some(NO_DATA), Some(0)),
    ("SNAME", Some(ASCII), None),
    ("COLROW", Some(INT16), Some(4)),
    ("TEXTNODE", None, None),
    ("NODE", Some(NO_DATA), Some(0)),
    ("TEXTTYPE", Some(INT16), Some(2)),
    ("PRESENTATION", Some(BIT_ARRAY), Some(2)),
    ("SPACING", None, None),
    ("STRING", Some(ASCII), None),
    ("STRANS", Some(BIT_ARRAY), Some(2)),
    ("MAG", Some(REAL64), Some(8)),
    ("ANGLE", Some(REAL64), Some(8)),
    ("UINTEGER", None, None),
    ("USTRING", None, None),
    ("REFLIBS", Some(ASCII), None),
    ("FONTS", Some(ASCII), None),
    ("PATHTYPE", Some(INT16), Some(2)),
    ("GENERATIONS", Some(INT16), Some(2)),
    ("ATTRTABLE", Some(ASCII), None),
    ("STYPTABLE", None, None),
    ("STRTYPE", None, None),
    ("ELFLAGS", Some(BIT_ARRAY), Some(2)),
    ("ELKEY", None, None),
    ("LINKTYPE", None, None),
    ("LINKKEYS", None, None),
    ("NODETYPE", Some(INT16), Some(2)),
    ("PROPATTR", Some(INT16), Some(2)),
    ("PROPVALUE", Some(ASCII), None),
    ("BOX", Some(NO_DATA), Some(0)),
    ("BOXTYPE", Some(INT16), Some(2)),
    ("PLEX", Some(INT32), Some(4)),
    ("BGNEXTN", Some(INT32), Some(4)),
    ("ENDEXTN", Some(INT32), Some(4)),
    ("TAPENUM", Some(INT16), Some(2)),
    ("TAPECODE", Some(INT16), Some(12)),
    ("STRCLASS", Some(BIT_ARRAY), Some(2)),
    ("RESERVED", None, None),
    ("FORMAT", Some(INT16), Some(2)),
    ("MASK", Some(ASCII), None),
    ("ENDMASKS", Some(NO_DATA), Some(0)),
    ("LIBDIRSIZE", Some(INT16), Some(2)),
    ("SRFNAME", Some(ASCII), None),
    ("LIBSECUR", Some(INT16), None),
];

fn name_of(kind: u8) -> &'static str {
    RECORDS[kind as usize].0
}

/// Converts an excess-64 base-16 real of eight bytes.
fn real(bytes: &[u8]) -> f64 {
    let word = u64::from_be_bytes(bytes[..8].try_into().unwrap());
    let exponent = ((word >> 56) & 0x7f) as i32 - 64;
    let mantissa = (word & 0x00ff_ffff_ffff_ffff) as f64 / 2f64.powi(56);
    let value = mantissa * 16f64.powi(exponent);
    if word >> 63 == 1 {
        -value
    } else {
        value
    }
}

#[derive(Clone, Copy)]
struct Record<'a> {
    offset: usize,
    kind: u8,
    data: &'a [u8],
}

impl Record<'_> {
    fn name(&self) -> &'static str {
        name_of(self.kind)
    }

    fn fault(&self, cause: impl Into<String>) -> Fault {
        Fault { offset: self.offset, cause: cause.into() }
    }

    fn int16(&self) -> i16 {
        i16::from_be_bytes([self.data[0], self.data[1]])
    }

    fn int32(&self) -> i32 {
        i32::from_be_bytes(self.data[..4].try_into().unwrap())
    }

    fn text(&self) -> Result<String, Fault> {
        let mut end = self.data.len();
        while end > 0 && self.data[end - 1] == 0 {
            end -= 1;
        }
        std::str::from_utf8(&self.data[..end]).map(str::to_owned).map_err(|_| self.fault(format!("{} string is not ASCII", self.name())))
    }

    fn points(&self) -> Result<Vec<Point>, Fault> {
        if !self.data.len().is_multiple_of(8) {
            return Err(self.fault(format!("XY holds {} bytes, not whole coordinate pairs", self.data.len())));
        }
        Ok(self
            .data
            .chunks_exact(8)
            .map(|pair| {
                let x = i32::from_be_bytes(pair[..4].try_into().unwrap());
                let y = i32::from_be_bytes(pair[4..].try_into().unwrap());
                Point::new(x.into(), y.into())
            })
            .collect())
    }
}

struct Records<'a> {
    bytes: &'a [u8],
    offset: usize,
}

impl<'a> Records<'a> {
    fn next(&mut self) -> Result<Record<'a>, Fault> {
        let offset = self.offset;
        let left = self.bytes.len() - offset;
        let fault = |cause: String| Fault { offset, cause };
        if left == 0 {
            return Err(fault("the stream ends without ENDLIB".into()));
        }
        if left < 4 {
            return Err(fault(format!("a record header needs 4 bytes, only {left} are left")));
        }
        let length = u16::from_be_bytes([self.bytes[offset], self.bytes[offset + 1]]) as usize;
        let kind = self.bytes[offset + 2];
        let data_type = self.bytes[offset + 3];
        if length < 4 || !length.is_multiple_of(2) {
            return Err(fault(format!("record length {length} is not an even number of at least 4")));
        }
        if length > left {
            let name = RECORDS.get(kind as usize).map_or("record", |record| record.0);
            return Err(fault(format!("{name} record declares {length} bytes, only {left} are left")));
        }
        let Some((name, expected_type, expected_length)) = RECORDS.get(kind as usize).copied() else {
            return Err(fault(format!("unknown record type 0x{kind:02x}")));
        };
        let Some(expected_type) = expected_type else {
            return Err(fault(format!("record type {name} (0x{kind:02x}) is marked unused by the GDSII spec and is not read")));
        };
        if data_type != expected_type {
            return Err(fault(format!("{name} record has data type {data_type}, the spec gives {expected_type}")));
        }
        let data = &self.bytes[offset + 4..offset + length];
        if let Some(expected_length) = expected_length {
            if data.len() != expected_length {
                return Err(fault(format!("{name} record holds {} data bytes, the spec gives {expected_length}", data.len())));
            }
        }
        if expected_type == INT32 && !data.len().is_multiple_of(4) {
            return Err(fault(format!("{name} record holds {} bytes, not whole 4-byte integers", data.len())));
        }
        self.offset += length;
        Ok(Record { offset, kind, data })
    }
}

/// Reads with our own record parser alone.
pub fn with_own_reader(bytes: &[u8]) -> Result<Library, Fault> {
    let mut records = Records { bytes, offset: 0 };
    let first = records.next()?;
    if first.kind != HEADER {
        return Err(first.fault(format!("the stream starts with {}, not HEADER", first.name())));
    }
    let second = records.next()?;
    if second.kind != BGNLIB {
        return Err(second.fault(format!("HEADER is followed by {}, not BGNLIB", second.name())));
    }

    let mut name = None;
    let mut units = None;
    let mut structures = Vec::new();
    loop {
        let record = records.next()?;
        match record.kind {
            LIBNAME => name = Some(record.text()?),
            UNITS => units = Some(Units { user: real(&record.data[..8]), metres: real(&record.data[8..]) }),
            BGNSTR => structures.push(structure(&mut records)?),
            LIBDIRSIZE | SRFNAME | LIBSECUR | REFLIBS | FONTS | ATTRTABLE | GENERATIONS | FORMAT | MASK | ENDMASKS | TAPENUM | TAPECODE => {}
            ENDLIB => {
                let name = name.ok_or_else(|| record.fault("the library ends without LIBNAME"))?;
                let units = units.ok_or_else(|| record.fault("the library ends without UNITS"))?;
                return Ok(Library { name, units, structures, reader: Reader::Own { refusal: String::new() }, off_nanometre: Vec::new() });
            }
            _ => return Err(record.fault(format!("{} record at library level", record.name()))),
        }
    }
}

fn structure(records: &mut Records) -> Result<Structure, Fault> {
    let record = records.next()?;
    if record.kind != STRNAME {
        return Err(record.fault(format!("BGNSTR is followed by {}, not STRNAME", record.name())));
    }
    let mut structure = Structure { name: record.text()?, ..Default::default() };
    loop {
        let record = records.next()?;
        match record.kind {
            ENDSTR => return Ok(structure),
            STRCLASS => {}
            BOUNDARY | PATH | SREF | AREF | TEXT | NODE | BOX => element(records, record, &mut structure)?,
            _ => return Err(record.fault(format!("{} record inside structure {}", record.name(), structure.name))),
        }
    }
}

/// The records that an element of each kind may hold, beyond ELFLAGS, PLEX and properties.
fn allowed(kind: u8) -> &'static [u8] {
    match kind {
        BOUNDARY => &[LAYER, DATATYPE, XY],
        PATH => &[LAYER, DATATYPE, PATHTYPE, WIDTH, BGNEXTN, ENDEXTN, XY],
        SREF => &[SNAME, STRANS, MAG, ANGLE, XY],
        AREF => &[SNAME, STRANS, MAG, ANGLE, COLROW, XY],
        TEXT => &[LAYER, TEXTTYPE, PRESENTATION, PATHTYPE, WIDTH, STRANS, MAG, ANGLE, XY, STRING],
        NODE => &[LAYER, NODETYPE, XY],
        BOX => &[LAYER, BOXTYPE, XY],
        _ => &[],
    }
}

fn element(records: &mut Records, start: Record, structure: &mut Structure) -> Result<(), Fault> {
    let kind = start.name();
    let mut seen: Vec<Record> = Vec::new();
    let mut property = false;
    loop {
        let record = records.next()?;
        match record.kind {
            ENDEL => break,
            ELFLAGS | PLEX => {}
            PROPATTR => property = true,
            PROPVALUE if property => property = false,
            PROPVALUE => return Err(record.fault(format!("PROPVALUE without PROPATTR in a {kind}"))),
            other if allowed(start.kind).contains(&other) => {
                if seen.iter().any(|earlier| earlier.kind == other) {
                    return Err(record.fault(format!("second {} in a {kind}", record.name())));
                }
                if (other == MAG || other == ANGLE) && !seen.iter().any(|earlier| earlier.kind == STRANS) {
                    return Err(record.fault(format!("{} before STRANS in a {kind}", record.name())));
                }
                seen.push(record);
            }
            _ => return Err(record.fault(format!("{} record inside a {kind}", record.name()))),
        }
    }
    if property {
        return Err(start.fault(format!("{kind} ends with a PROPATTR that has no PROPVALUE")));
    }

    let find = |wanted: u8| seen.iter().find(|record| record.kind == wanted).copied();
    let need = |wanted: u8| find(wanted).ok_or_else(|| start.fault(format!("{kind} has no {}", name_of(wanted))));
    let xy = need(XY)?;
    let points = xy.points()?;
    let count = |wanted: usize| {
        if points.len() == wanted {
            Ok(())
        } else {
            Err(xy.fault(format!("{kind} XY holds {} points, not {wanted}", points.len())))
        }
    };
    let transform = || {
        find(STRANS).map(|record| Strans {
            reflected: record.data[0] & 0x80 != 0,
            absolute_magnification: record.data[1] & 0x04 != 0,
            absolute_angle: record.data[1] & 0x02 != 0,
            magnification: find(MAG).map(|mag| real(mag.data)),
            angle: find(ANGLE).map(|angle| real(angle.data)),
        })
    };

    match start.kind {
        BOUNDARY => {
            if let Some(cause) = boundary_fault(&points) {
                return Err(xy.fault(format!("BOUNDARY in structure {} {cause}", structure.name)));
            }
            structure.boundaries.push(Boundary { layer: need(LAYER)?.int16(), datatype: need(DATATYPE)?.int16(), points });
        }
        PATH => structure.paths.push(Path {
            layer: need(LAYER)?.int16(),
            datatype: need(DATATYPE)?.int16(),
            width: find(WIDTH).map(|record| record.int32()),
            path_type: find(PATHTYPE).map(|record| record.int16()),
            begin_extension: find(BGNEXTN).map(|record| record.int32()),
            end_extension: find(ENDEXTN).map(|record| record.int32()),
            points,
        }),
        BOX => {
            count(5)?;
            structure.boxes.push(BoxElement { layer: need(LAYER)?.int16(), boxtype: need(BOXTYPE)?.int16(), points });
        }
        NODE => structure.nodes.push(Node { layer: need(LAYER)?.int16(), nodetype: need(NODETYPE)?.int16(), points }),
        TEXT => {
            count(1)?;
            structure.texts.push(Text {
                layer: need(LAYER)?.int16(),
                texttype: need(TEXTTYPE)?.int16(),
                string: need(STRING)?.text()?,
                position: points[0],
                transform: transform(),
            });
        }
        SREF => {
            count(1)?;
            structure.references.push(Reference { name: need(SNAME)?.text()?, origin: points[0], transform: transform(), array: None });
        }
        AREF => {
            count(3)?;
            let colrow = need(COLROW)?;
            structure.references.push(Reference {
                name: need(SNAME)?.text()?,
                origin: points[0],
                transform: transform(),
                array: Some(Array {
                    columns: colrow.int16(),
                    rows: i16::from_be_bytes([colrow.data[2], colrow.data[3]]),
                    column_corner: points[1],
                    row_corner: points[2],
                }),
            });
        }
        _ => unreachable!("element() is called on element records only"),
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use gds21::{GdsArrayRef, GdsBoundary, GdsBox, GdsNode, GdsPath, GdsProperty, GdsStruct, GdsStructRef, GdsTextElem};

    fn transform() -> GdsStrans {
        GdsStrans { reflected: true, abs_mag: false, abs_angle: true, mag: Some(2.5), angle: Some(90.0) }
    }

    /// A library that holds every element kind once, written by gds21.
    fn every_element() -> Vec<u8> {
        let mut leaf = GdsStruct::new("leaf");
        leaf.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: 68,
            datatype: 20,
            xy: GdsPoint::vec(&[(0, 0), (100, 0), (100, 50), (0, 50), (0, 0)]),
            properties: vec![GdsProperty { attr: 1, value: "net A".into() }],
            ..Default::default()
        }));
        leaf.elems.push(GdsElement::GdsPath(GdsPath {
            layer: 69,
            datatype: 20,
            xy: GdsPoint::vec(&[(0, 0), (0, 500), (300, 500)]),
            width: Some(140),
            path_type: Some(4),
            begin_extn: Some(10),
            end_extn: Some(-20),
            ..Default::default()
        }));
        leaf.elems.push(GdsElement::GdsBox(GdsBox { layer: 81, boxtype: 3, xy: GdsPoint::vec(&[(0, 0), (9, 0), (9, 9), (0, 9), (0, 0)]).try_into().unwrap(), ..Default::default() }));
        leaf.elems.push(GdsElement::GdsTextElem(GdsTextElem { string: "VPWR".into(), layer: 68, texttype: 5, xy: GdsPoint::new(7, -3), strans: Some(transform()), ..Default::default() }));
        leaf.elems.push(GdsElement::GdsNode(GdsNode { layer: 3, nodetype: 1, xy: GdsPoint::vec(&[(1, 1), (2, 2)]), ..Default::default() }));

        let mut top = GdsStruct::new("top");
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: "leaf".into(), xy: GdsPoint::new(1000, 2000), strans: Some(transform()), ..Default::default() }));
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: "leaf".into(), xy: GdsPoint::new(-5, 5), ..Default::default() }));
        top.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
            name: "leaf".into(),
            xy: GdsPoint::vec(&[(0, 0), (4600, 0), (0, 8160)]).try_into().unwrap(),
            cols: 10,
            rows: 3,
            strans: None,
            ..Default::default()
        }));

        let mut library = GdsLibrary::new("every_element");
        library.structs = vec![leaf, top];
        let mut bytes = Vec::new();
        library.write(&mut bytes).unwrap();
        bytes
    }

    fn record(kind: u8, data_type: u8, data: &[u8]) -> Vec<u8> {
        let mut bytes = ((data.len() + 4) as u16).to_be_bytes().to_vec();
        bytes.extend([kind, data_type]);
        bytes.extend(data);
        bytes
    }

    /// Offset of the first record of a type.
    fn offset_of(bytes: &[u8], kind: u8) -> usize {
        let mut offset = 0;
        while bytes[offset + 2] != kind {
            offset += u16::from_be_bytes([bytes[offset], bytes[offset + 1]]) as usize;
        }
        offset
    }

    #[test]
    fn both_parsers_agree_on_every_element_kind() {
        let bytes = every_element();
        let theirs = with_gds21(&bytes).unwrap();
        let mut ours = with_own_reader(&bytes).unwrap();
        ours.reader = Reader::Gds21;
        assert_eq!(ours, theirs);

        let leaf = &ours.structures[0];
        assert_eq!(ours.units, Units { user: 1e-3, metres: 1e-9 });
        assert_eq!(leaf.boundaries[0].points.len(), 5);
        assert_eq!(leaf.paths[0].end_extension, Some(-20));
        assert_eq!(leaf.texts[0].transform.as_ref().unwrap().magnification, Some(2.5));
        let top = &ours.structures[1];
        assert_eq!(top.references.len(), 3);
        assert_eq!(top.references[2].array, Some(Array { columns: 10, rows: 3, column_corner: Point::new(4600, 0), row_corner: Point::new(0, 8160) }));
        assert!(top.references[0].transform.as_ref().unwrap().reflected);
        assert_eq!(top.references[1].transform, None);
    }

    #[test]
    fn reals_decode_in_both_signs() {
        assert_eq!(real(&gds21::GdsFloat64::encode(1e-9).to_be_bytes()), 1e-9);
        assert_eq!(real(&gds21::GdsFloat64::encode(-270.0).to_be_bytes()), -270.0);
        assert_eq!(real(&[0; 8]), 0.0);
    }

    #[test]
    fn empty_string_makes_gds21_panic_and_our_parser_reads_it() {
        let mut library = GdsLibrary::new("blank");
        let mut structure = GdsStruct::new("blank");
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem { string: String::new(), layer: 68, texttype: 5, ..Default::default() }));
        library.structs.push(structure);
        let mut bytes = Vec::new();
        library.write(&mut bytes).unwrap();

        let read = read_bytes(&bytes, "blank.gds").unwrap();
        assert!(matches!(&read.reader, Reader::Own { refusal } if refusal.starts_with("panicked")), "{}", read.reader);
        assert_eq!(read.structures[0].texts[0].string, "");
    }

    #[test]
    fn library_records_that_gds21_refuses_are_passed_over() {
        let bytes = every_element();
        let at = offset_of(&bytes, UNITS);
        let mut extended = bytes[..at].to_vec();
        extended.extend(record(GENERATIONS, INT16, &3i16.to_be_bytes()));
        extended.extend(record(REFLIBS, ASCII, b"stdcells"));
        extended.extend(&bytes[at..]);

        let read = read_bytes(&extended, "extended.gds").unwrap();
        assert!(matches!(&read.reader, Reader::Own { refusal } if refusal.contains("Unsupported")), "{}", read.reader);
        let mut plain = with_gds21(&bytes).unwrap();
        plain.reader = read.reader.clone();
        assert_eq!(read, plain);
    }

    fn fault(bytes: &[u8]) -> Fault {
        with_own_reader(bytes).unwrap_err()
    }

    #[test]
    fn misplaced_and_malformed_records_are_named_with_their_offset() {
        let bytes = every_element();

        let at = offset_of(&bytes, BGNSTR);
        let mut stray = bytes[..at].to_vec();
        stray.extend(record(LAYER, INT16, &[0, 1]));
        stray.extend(&bytes[at..]);
        assert_eq!(fault(&stray), Fault { offset: at, cause: "LAYER record at library level".into() });

        let at = offset_of(&bytes, WIDTH);
        let mut wrong_type = bytes.clone();
        wrong_type[at + 3] = INT16;
        assert_eq!(fault(&wrong_type).cause, "WIDTH record has data type 2, the spec gives 3");

        let at = offset_of(&bytes, DATATYPE);
        let mut missing = bytes[..at].to_vec();
        missing.extend(&bytes[at + 6..]);
        assert_eq!(fault(&missing), Fault { offset: offset_of(&bytes, BOUNDARY), cause: "BOUNDARY has no DATATYPE".into() });

        let at = offset_of(&bytes, ENDLIB);
        assert_eq!(fault(&bytes[..at]), Fault { offset: at, cause: "the stream ends without ENDLIB".into() });

        let mut unused = bytes.clone();
        let at = offset_of(&bytes, ENDEL);
        unused[at + 2] = 0x14;
        assert!(fault(&unused).cause.contains("TEXTNODE (0x14) is marked unused"));
    }

    fn leaf(name: &str, rect: [i64; 4]) -> Structure {
        let [x0, y0, x1, y1] = rect;
        let points = vec![Point::new(x0, y0), Point::new(x1, y0), Point::new(x1, y1), Point::new(x0, y1), Point::new(x0, y0)];
        Structure {
            name: name.into(),
            boundaries: vec![Boundary { layer: 64, datatype: 20, points }],
            texts: vec![Text { layer: 67, texttype: 5, string: "Y".into(), position: Point::new(x0, y0), transform: None }],
            ..Structure::default()
        }
    }

    fn placed(name: &str, origin: Point, reflected: bool, angle: Option<f64>) -> Reference {
        Reference { name: name.into(), origin, transform: Some(Strans { reflected, angle, ..Strans::default() }), array: None }
    }

    fn stream(structures: Vec<Structure>) -> Library {
        Library { name: "t".into(), units: Units { user: 1e-3, metres: 1e-9 }, structures, reader: Reader::Gds21, off_nanometre: Vec::new() }
    }

    fn corners(flat: &Structure) -> Vec<(Point, Point)> {
        flat.boundaries.iter().map(|boundary| (boundary.points[0], boundary.points[2])).collect()
    }

    #[test]
    fn flattening_mirrors_turns_and_drops_child_texts() {
        let child = leaf("child", [10, 20, 30, 60]);
        let mut top = Structure { name: "top".into(), ..Structure::default() };
        top.texts.push(Text { layer: 67, texttype: 5, string: "A".into(), position: Point::new(0, 0), transform: None });
        top.references.push(placed("child", Point::new(1000, 0), false, None));
        // mirrored about y as DEF's FN: reflect about x, then turn by 180
        top.references.push(placed("child", Point::new(2000, 0), true, Some(180.0)));
        top.references.push(placed("child", Point::new(3000, 100), false, Some(180.0)));
        top.references.push(placed("child", Point::new(4000, 100), true, None));
        let library = stream(vec![top.clone(), child]);
        let flat = flatten(&library, &top).unwrap();
        assert_eq!(
            corners(&flat),
            vec![
                (Point::new(1010, 20), Point::new(1030, 60)),
                (Point::new(1990, 20), Point::new(1970, 60)),
                (Point::new(2990, 80), Point::new(2970, 40)),
                (Point::new(4010, 80), Point::new(4030, 40)),
            ]
        );
        assert!(flat.references.is_empty());
        assert_eq!(flat.texts.iter().map(|text| text.string.as_str()).collect::<Vec<_>>(), vec!["A"]);
    }

    #[test]
    fn nested_placements_compose() {
        let child = leaf("child", [10, 20, 30, 60]);
        let mut middle = Structure { name: "middle".into(), ..Structure::default() };
        middle.references.push(placed("child", Point::new(100, 0), true, None));
        let mut top = Structure { name: "top".into(), ..Structure::default() };
        top.references.push(placed("middle", Point::new(0, 1000), false, Some(180.0)));
        let library = stream(vec![top.clone(), middle, child]);
        // child point (10, 20): mirrored in middle to (110, -20), then turned in top to (-110, 1020)
        assert_eq!(corners(&flatten(&library, &top).unwrap())[0], (Point::new(-110, 1020), Point::new(-130, 1060)));
    }

    #[test]
    fn arrays_are_laid_out_and_odd_placements_refused() {
        let child = leaf("child", [0, 0, 10, 10]);
        let mut top = Structure { name: "top".into(), ..Structure::default() };
        let array = Array { columns: 3, rows: 2, column_corner: Point::new(300, 0), row_corner: Point::new(0, 200) };
        top.references.push(Reference { name: "child".into(), origin: Point::new(0, 0), transform: None, array: Some(array) });
        let library = stream(vec![top.clone(), child.clone()]);
        let origins: Vec<Point> = corners(&flatten(&library, &top).unwrap()).into_iter().map(|(first, _)| first).collect();
        assert_eq!(origins, [(0, 0), (100, 0), (200, 0), (0, 100), (100, 100), (200, 100)].map(|(x, y)| Point::new(x, y)));

        let mut turned = Structure { name: "top".into(), ..Structure::default() };
        turned.references.push(placed("child", Point::new(0, 0), false, Some(90.0)));
        let error = flatten(&stream(vec![turned.clone(), child.clone()]), &turned).unwrap_err();
        assert_eq!(error, "reference to child turns by 90 degrees; flattening reads 0 and 180 only");

        let mut missing = Structure { name: "top".into(), ..Structure::default() };
        missing.references.push(placed("nothing", Point::new(0, 0), false, None));
        assert_eq!(flatten(&stream(vec![missing.clone()]), &missing).unwrap_err(), "top places nothing, which the stream does not hold");

        let mut looped = Structure { name: "top".into(), ..Structure::default() };
        looped.references.push(placed("top", Point::new(0, 0), false, None));
        assert!(flatten(&stream(vec![looped.clone()]), &looped).unwrap_err().contains("cyclic"));
    }
}
