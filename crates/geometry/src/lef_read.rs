//! Technology and cell LEF read into one model in nanometres, through lef21 or our own parser.

use std::fmt;
use std::path::Path;

use lef21::{LefDecimal, LefError, LefGeometry, LefLayerGeometries, LefLibrary, LefMacroClass, LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefSiteClass, LefSymmetry};

use crate::quiet;
use crate::shape::{nm, Nm, Point, Rect};

/// Which parser produced a library.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Reader {
    Lef21,
    Own { refusal: String },
}

impl fmt::Display for Reader {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Reader::Lef21 => write!(formatter, "lef21"),
            Reader::Own { refusal } => write!(formatter, "own reader (lef21 refused {refusal})"),
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Library {
    pub database_microns: Option<u32>,
    pub manufacturing_grid: Option<Nm>,
    pub layers: Vec<TechLayer>,
    pub sites: Vec<Site>,
    pub macros: Vec<Macro>,
    pub reader: Reader,
    /// Values outside every macro that the model holds rounded
    pub rounded: Vec<Rounded>,
}

impl Library {
    pub fn layer(&self, name: &str) -> Option<&TechLayer> {
        self.layers.iter().find(|layer| layer.name == name)
    }

    pub fn site(&self, name: &str) -> Option<&Site> {
        self.sites.iter().find(|site| site.name == name)
    }

    pub fn find_macro(&self, name: &str) -> Option<&Macro> {
        self.macros.iter().find(|found| found.name == name)
    }

    /// Every rounded value in the file by line, with the macro that holds it.
    pub fn all_rounded(&self) -> Vec<(Option<&str>, &Rounded)> {
        let outside = self.rounded.iter().map(|value| (None, value));
        let inside = self.macros.iter().flat_map(|cell| cell.rounded.iter().map(|value| (Some(cell.name.as_str()), value)));
        let mut all: Vec<_> = outside.chain(inside).collect();
        all.sort_by_key(|(_, value)| value.line);
        all
    }
}

/// A length or coordinate that is not a whole number of nanometres, as written. The model holds it rounded
/// to the nearest nanometre, where it can land on the grid, so every one is kept here for the checks to fail.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Rounded {
    pub line: usize,
    pub value: String,
}

impl Rounded {
    pub fn microns(&self) -> f64 {
        self.value.parse().expect("a rounded value was read as a number")
    }

    /// The value in nanometres as the model holds it.
    pub fn held(&self) -> Nm {
        nm(self.microns())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum LayerType {
    Routing,
    Cut,
    Masterslice,
    Overlap,
    Implant,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RoutingDirection {
    Horizontal,
    Vertical,
    Diagonal45,
    Diagonal135,
}

/// A LAYER of the technology. A single PITCH or OFFSET value stands for both x and y.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TechLayer {
    pub name: String,
    pub layer_type: Option<LayerType>,
    pub direction: Option<RoutingDirection>,
    pub pitch: Option<(Nm, Nm)>,
    pub offset: Option<(Nm, Nm)>,
    pub width: Option<Nm>,
    pub spacing: Option<Nm>,
    /// A SPACINGTABLE PARALLELRUNLENGTH's first entry: the spacing of the narrowest wires at the shortest run
    pub spacing_table: Option<Nm>,
    /// A cut layer's first plain ENCLOSURE ABOVE: the overhangs of the metal above on two opposite sides, then the other two
    pub enclosure_above: Option<(Nm, Nm)>,
    /// The same for the metal below
    pub enclosure_below: Option<(Nm, Nm)>,
}

impl TechLayer {
    /// The spacing that every rule of the layer asks of narrow shapes: the larger of SPACING and the table's first entry.
    pub fn least_spacing(&self) -> Option<Nm> {
        match (self.spacing, self.spacing_table) {
            (Some(plain), Some(table)) => Some(plain.max(table)),
            (plain, table) => plain.or(table),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Symmetry {
    X,
    Y,
    R90,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum SiteClass {
    Core,
    Pad,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Site {
    pub name: String,
    pub class: SiteClass,
    pub symmetry: Vec<Symmetry>,
    pub size: (Nm, Nm),
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Foreign {
    pub name: String,
    pub origin: Option<Point>,
}

/// A MACRO. `class` holds its CLASS words as written, upper case, such as "CORE WELLTAP".
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Macro {
    pub name: String,
    pub class: Option<String>,
    pub foreign: Option<Foreign>,
    pub origin: Option<Point>,
    pub size: Option<(Nm, Nm)>,
    pub symmetry: Vec<Symmetry>,
    pub site: Option<String>,
    pub pins: Vec<Pin>,
    pub obstructions: Vec<LayerShapes>,
    pub rounded: Vec<Rounded>,
}

impl Macro {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinDirection {
    Input,
    Output,
    OutputTristate,
    Inout,
    Feedthru,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Analog,
    Power,
    Ground,
    Clock,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinShape {
    Abutment,
    Ring,
    Feedthru,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Option<PinDirection>,
    pub usage: Option<PinUse>,
    pub shape: Option<PinShape>,
    pub ports: Vec<Port>,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Port {
    pub layers: Vec<LayerShapes>,
}

/// The shapes and vias under one LAYER statement of a PORT or OBS.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct LayerShapes {
    pub layer: String,
    pub width: Option<Nm>,
    pub shapes: Vec<LefShape>,
    pub vias: Vec<Via>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum LefShape {
    Rect(Rect),
    Polygon(Vec<Point>),
    Path(Vec<Point>),
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Via {
    pub name: String,
    pub at: Point,
}

#[derive(Debug, thiserror::Error)]
pub enum LefFileError {
    #[error("file {file}: {message}")]
    Io { file: String, message: String },
    #[error("file {file}: line {line}: {cause} (lef21 refused it too, {refusal})")]
    Parse { file: String, line: usize, cause: String, refusal: String },
    #[error("file {file}: line {line}: {cause}; lef21 reads the file but keeps only the last, so it is refused")]
    Repeated { file: String, line: usize, cause: String },
}

/// The start of our own parser's fault for a macro with a second SIZE, which lef21 reads by keeping the last.
const SIZE_TWICE: &str = "SIZE given twice";

/// Where and why our own parser stopped.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Fault {
    pub line: usize,
    pub cause: String,
}

/// Whether some MACRO block holds the word SIZE twice, comments left out: a quick look before the parsers, which
/// may also find the word in a string.
fn macro_with_two_sizes(text: &str) -> bool {
    let mut words = text.lines().map(|line| line.split('#').next().unwrap_or("")).flat_map(str::split_whitespace).peekable();
    let mut inside: Option<(&str, usize)> = None;
    while let Some(word) = words.next() {
        match (word, &mut inside) {
            ("MACRO", None) => inside = words.next().map(|name| (name, 0)),
            // a bare END closes a PORT or OBS and leaves the next word to be read
            ("END", Some((name, _))) if words.peek() == Some(name) => {
                words.next();
                inside = None;
            }
            ("SIZE", Some((_, count))) => {
                *count += 1;
                if *count > 1 {
                    return true;
                }
            }
            _ => {}
        }
    }
    false
}

/// Reads a LEF file with lef21 and, where lef21 refuses it, with our own parser.
pub fn read_file(path: &Path) -> Result<Library, LefFileError> {
    let file = path.display().to_string();
    let bytes = std::fs::read(path).map_err(|error| LefFileError::Io { file: file.clone(), message: format!("cannot read: {error}") })?;
    let text = String::from_utf8(bytes).map_err(|error| {
        let line = 1 + error.as_bytes()[..error.utf8_error().valid_up_to()].iter().filter(|byte| **byte == b'\n').count();
        LefFileError::Io { file: file.clone(), message: format!("line {line}: not UTF-8 text") }
    })?;
    // lef21 keeps the last of two SIZE statements of a macro, so the first would go unjudged. Where a macro seems
    // to hold two, our own parser reads the file first and refuses it if it finds them.
    if macro_with_two_sizes(&text) {
        if let Err(fault) = with_own_reader(&text) {
            if fault.cause.starts_with(SIZE_TWICE) {
                return Err(LefFileError::Repeated { file, line: fault.line, cause: fault.cause });
            }
        }
    }
    let refusal = match with_lef21(path) {
        Ok(library) => return Ok(library),
        Err(refusal) => refusal,
    };
    match with_own_reader(&text) {
        Ok(mut library) => {
            library.reader = Reader::Own { refusal };
            Ok(library)
        }
        Err(fault) => Err(LefFileError::Parse { file, line: fault.line, cause: fault.cause, refusal }),
    }
}

/// True when a number of microns, as written, is a whole number of nanometres.
/// Worked on the digits, because 0.6055 and the like have no exact binary value.
fn whole_nanometres(text: &str) -> bool {
    let (mantissa, exponent) = match text.find(['e', 'E']) {
        Some(at) => (&text[..at], text[at + 1..].parse::<i64>().unwrap_or(0)),
        None => (text, 0),
    };
    let mantissa = mantissa.trim_start_matches(['+', '-']);
    let (integer, fraction) = mantissa.split_once('.').unwrap_or((mantissa, ""));

    // the power of ten of each digit, in microns
    let integer_places = integer.bytes().rev().enumerate().map(|(place, digit)| (place as i64, digit));
    let fraction_places = fraction.bytes().enumerate().map(|(place, digit)| (-(place as i64) - 1, digit));
    integer_places.chain(fraction_places).all(|(place, digit)| digit == b'0' || place.saturating_add(exponent) >= -3)
}

// lef21 conversion

/// lef21's decimals in nanometres, counting those that are not whole nanometres.
#[derive(Default)]
struct Conversion {
    rounded: usize,
}

impl Conversion {
    // Through the decimal's text, so that both parsers round the same f64 to nanometres.
    fn nm(&mut self, value: &LefDecimal) -> Nm {
        let text = value.to_string();
        if !whole_nanometres(&text) {
            self.rounded += 1;
        }
        nm(text.parse::<f64>().expect("a decimal prints as a number"))
    }

    fn point(&mut self, point: &LefPoint) -> Point {
        Point::new(self.nm(&point.x), self.nm(&point.y))
    }

    fn layer_shapes(&mut self, layer: &LefLayerGeometries) -> LayerShapes {
        let width = layer.width.as_ref().map(|width| self.nm(width));
        let mut shapes = Vec::with_capacity(layer.geometries.len());
        for geometry in &layer.geometries {
            let shape = match geometry {
                LefGeometry::Shape(shape) | LefGeometry::Iterate { shape, .. } => shape,
            };
            shapes.push(match shape {
                lef21::LefShape::Rect(first, second) => {
                    let (first, second) = (self.point(first), self.point(second));
                    LefShape::Rect(Rect::new(first.x, first.y, second.x, second.y))
                }
                lef21::LefShape::Polygon(points) => LefShape::Polygon(points.iter().map(|point| self.point(point)).collect()),
                lef21::LefShape::Path(points) => LefShape::Path(points.iter().map(|point| self.point(point)).collect()),
            });
        }
        let vias = layer.vias.iter().map(|via| Via { name: via.via_name.clone(), at: self.point(&via.pt) }).collect();
        LayerShapes { layer: layer.layer_name.clone(), width, shapes, vias }
    }
}

fn symmetry(list: &Option<Vec<LefSymmetry>>) -> Vec<Symmetry> {
    list.iter()
        .flatten()
        .map(|symmetry| match symmetry {
            LefSymmetry::X => Symmetry::X,
            LefSymmetry::Y => Symmetry::Y,
            LefSymmetry::R90 => Symmetry::R90,
        })
        .collect()
}

fn macro_class(class: &LefMacroClass) -> String {
    let with = |word: &str, kind: Option<String>| match kind {
        Some(kind) => format!("{word} {kind}"),
        None => word.to_string(),
    };
    match class {
        LefMacroClass::Cover { bump: true } => "COVER BUMP".into(),
        LefMacroClass::Cover { bump: false } => "COVER".into(),
        LefMacroClass::Ring => "RING".into(),
        LefMacroClass::Block { tp } => with("BLOCK", tp.as_ref().map(ToString::to_string)),
        LefMacroClass::Pad { tp } => with("PAD", tp.as_ref().map(ToString::to_string)),
        LefMacroClass::Core { tp } => with("CORE", tp.as_ref().map(ToString::to_string)),
        LefMacroClass::EndCap { tp } => with("ENDCAP", Some(tp.to_string())),
    }
}

/// The text of a `field: value` pair in a Debug rendering, up to the next comma or brace.
fn debug_field<'a>(shown: &'a str, field: &str) -> Option<&'a str> {
    let start = shown.find(&format!("{field}: "))? + field.len() + 2;
    let rest = &shown[start..];
    if let Some(quoted) = rest.strip_prefix('"') {
        return quoted.find('"').map(|end| &quoted[..end]);
    }
    Some(rest[..rest.find([',', '}']).unwrap_or(rest.len())].trim())
}

/// lef21's refusal as a clause that follows "lef21 refused": the line, its statement and the cause. lef21
/// keeps the line and token of a parse error in a structure whose fields are private and shows it only in Debug
/// form, so they are read from that form; where it does not hold them, the Debug form is given as it is.
pub fn refusal_sentence(error: &LefError, text: Option<&str>) -> String {
    let statement = |line: usize| -> String {
        let found = text.and_then(|text| text.lines().nth(line.wrapping_sub(1))).map(str::trim).unwrap_or("");
        match found.char_indices().nth(80) {
            _ if found.is_empty() => String::new(),
            Some((end, _)) => format!(", `{} ...`", &found[..end]),
            None => format!(", `{found}`"),
        }
    };
    match error {
        LefError::Lex { next_char, line, .. } => {
            let character = next_char.map_or("the end of the file".to_string(), |found| format!("the character {found:?}"));
            format!("line {line}{}: it cannot read {character}", statement(*line))
        }
        LefError::Parse { msg, tp, state } => {
            let shown = format!("{state:?}");
            let (Some(line), Some(token)) = (debug_field(&shown, "line_num").and_then(|value| value.parse::<usize>().ok()), debug_field(&shown, "token")) else {
                return format!("the file: {error}");
            };
            let token = if token == "EOF" { "the end of the file".to_string() } else { format!("`{token}`") };
            let kind = format!("{tp:?}");
            let cause = match kind.split([' ', '{']).next().unwrap_or("") {
                "Unsupported" => format!("it does not support {}", token.trim_matches('`')),
                "InvalidKey" => format!("it does not take the keyword {token} there"),
                "InvalidValue" => format!("it does not take the value {token}"),
                "InvalidToken" => format!("it expected a {} where {token} stands", debug_field(&kind, "expected").unwrap_or("other token").to_lowercase()),
                "RequiredWord" => format!("it requires {} where {token} stands", debug_field(&kind, "expected").unwrap_or("another word")),
                _ => format!("it stopped at {token}"),
            };
            let note = msg.as_ref().map_or(String::new(), |msg| format!(" ({msg})"));
            format!("line {line}{}: {cause}{note}", statement(line))
        }
        LefError::Str(message) => format!("the file: {message}"),
        LefError::Boxed(inner) => format!("the file: {inner}"),
    }
}

/// Reads with lef21 alone; the error is its refusal, a clause that follows "lef21 refused".
pub fn with_lef21(path: &Path) -> Result<Library, String> {
    let library = match quiet::catch(|| LefLibrary::open(path).map_err(Box::new)) {
        Ok(Ok(library)) => library,
        Ok(Err(error)) => return Err(refusal_sentence(&error, std::fs::read_to_string(path).ok().as_deref())),
        Err(message) => return Err(format!("the file and panicked: {message}")),
    };
    let mut outside = Conversion::default();
    let sites = library
        .sites
        .iter()
        .map(|site| Site {
            name: site.name.clone(),
            class: match site.class {
                LefSiteClass::Core => SiteClass::Core,
                LefSiteClass::Pad => SiteClass::Pad,
            },
            symmetry: symmetry(&site.symmetry),
            size: (outside.nm(&site.size.0), outside.nm(&site.size.1)),
        })
        .collect();
    let mut inside = Vec::with_capacity(library.macros.len());
    let macros = library
        .macros
        .iter()
        .map(|source| {
            let mut values = Conversion::default();
            let cell = Macro {
                name: source.name.clone(),
                class: source.class.as_ref().map(macro_class),
                foreign: source.foreign.as_ref().map(|foreign| Foreign { name: foreign.cell_name.clone(), origin: foreign.pt.as_ref().map(|point| values.point(point)) }),
                origin: source.origin.as_ref().map(|point| values.point(point)),
                size: source.size.as_ref().map(|(width, height)| (values.nm(width), values.nm(height))),
                symmetry: symmetry(&source.symmetry),
                site: source.site.clone(),
                pins: source
                    .pins
                    .iter()
                    .map(|pin| Pin {
                        name: pin.name.clone(),
                        direction: pin.direction.as_ref().map(|direction| match direction {
                            LefPinDirection::Input => PinDirection::Input,
                            LefPinDirection::Output { tristate: false } => PinDirection::Output,
                            LefPinDirection::Output { tristate: true } => PinDirection::OutputTristate,
                            LefPinDirection::Inout => PinDirection::Inout,
                            LefPinDirection::FeedThru => PinDirection::Feedthru,
                        }),
                        usage: pin.use_.as_ref().map(|usage| match usage {
                            LefPinUse::Signal => PinUse::Signal,
                            LefPinUse::Analog => PinUse::Analog,
                            LefPinUse::Power => PinUse::Power,
                            LefPinUse::Ground => PinUse::Ground,
                            LefPinUse::Clock => PinUse::Clock,
                        }),
                        shape: pin.shape.as_ref().map(|shape| match shape {
                            LefPinShape::Abutment => PinShape::Abutment,
                            LefPinShape::Ring => PinShape::Ring,
                            LefPinShape::FeedThru => PinShape::Feedthru,
                        }),
                        ports: pin.ports.iter().map(|port| Port { layers: port.layers.iter().map(|layer| values.layer_shapes(layer)).collect() }).collect(),
                    })
                    .collect(),
                obstructions: source.obs.iter().map(|layer| values.layer_shapes(layer)).collect(),
                rounded: Vec::new(),
            };
            inside.push(values.rounded);
            cell
        })
        .collect();
    let mut converted = Library {
        database_microns: library.units.as_ref().and_then(|units| units.database_microns.as_ref()).map(|dbu| dbu.value()),
        manufacturing_grid: None,
        layers: Vec::new(),
        sites,
        macros,
        reader: Reader::Lef21,
        rounded: Vec::new(),
    };
    if outside.rounded > 0 || inside.iter().any(|count| *count > 0) {
        rounded_by_line(&mut converted, path, outside.rounded, &inside)?;
    }
    Ok(converted)
}

/// lef21 keeps no line numbers, so our own parser reads the file again to name the line of every rounded value.
/// It must find as many as lef21 gave, outside the macros and in each one.
fn rounded_by_line(library: &mut Library, path: &Path, outside: usize, inside: &[usize]) -> Result<(), String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read the file again for the lines of its rounded values: {error}"))?;
    let own = with_own_reader(&text).map_err(|fault| format!("our own parser, which gives the lines of rounded values, stops at line {}: {}", fault.line, fault.cause))?;
    let counts: Vec<usize> = own.macros.iter().map(|cell| cell.rounded.len()).collect();
    if own.rounded.len() != outside || counts != inside {
        return Err("lef21 and our own parser find different values that are not whole nanometres".into());
    }
    library.rounded = own.rounded;
    for (cell, own_cell) in library.macros.iter_mut().zip(own.macros) {
        cell.rounded = own_cell.rounded;
    }
    Ok(())
}

// Statements we read past without keeping anything, by the block they sit in.
// A keyword that starts with ANTENNA is passed over in the library, a LAYER and a PIN.

const LIBRARY_STATEMENTS: &[&str] = &[
    "VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN", "USEMINSPACING", "CLEARANCEMEASURE",
    "MAXVIASTACK", "FIXEDMASK", "MINFEATURE", "DIELECTRIC", "INPUTPINANTENNASIZE", "OUTPUTPINANTENNASIZE", "INOUTPINANTENNASIZE",
];

/// Library blocks closed by END and their own name.
const LIBRARY_NAMED_BLOCKS: &[&str] = &["VIA", "VIARULE", "NONDEFAULTRULE", "ARRAY"];

/// Library blocks closed by END and their keyword.
const LIBRARY_KEYWORD_BLOCKS: &[&str] = &["PROPERTYDEFINITIONS", "SPACING", "IRDROP", "NOISETABLE", "CORRECTIONTABLE"];

const UNITS_STATEMENTS: &[&str] = &["TIME", "CAPACITANCE", "RESISTANCE", "POWER", "CURRENT", "VOLTAGE", "FREQUENCY"];

const LAYER_STATEMENTS: &[&str] = &[
    "AREA", "THICKNESS", "HEIGHT", "SHRINKAGE", "CAPMULTIPLIER", "EDGECAPACITANCE", "CAPACITANCE", "RESISTANCE",
    "PREFERENCLOSURE", "MAXIMUMDENSITY", "MINIMUMDENSITY", "DENSITYCHECKWINDOW", "DENSITYCHECKSTEP", "FILLACTIVESPACING",
    "MINENCLOSEDAREA", "MINWIDTH", "MAXWIDTH", "MINSTEP", "MINIMUMCUT", "PROTRUSIONWIDTH", "MINSIZE", "WIREEXTENSION", "SLOTWIREWIDTH",
    "SLOTWIRELENGTH", "SLOTWIDTH", "SLOTLENGTH", "MAXADJACENTSLOTSPACING", "MAXCOAXIALSLOTSPACING", "MAXEDGESLOTSPACING",
    "SPLITWIREWIDTH", "DIAGPITCH", "DIAGWIDTH", "DIAGSPACING", "DIAGMINEDGELENGTH", "MASK", "PROPERTY", "ARRAYSPACING",
];

const SITE_STATEMENTS: &[&str] = &["ROWPATTERN"];

const MACRO_STATEMENTS: &[&str] = &["SOURCE", "EEQ", "LEQ", "FIXEDMASK", "PROPERTY", "POWER"];

const PIN_STATEMENTS: &[&str] = &[
    "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "MUSTJOIN", "PROPERTY", "CAPACITANCE", "RESISTANCE", "LEAKAGE",
    "RISETHRESH", "FALLTHRESH", "RISESATCUR", "FALLSATCUR", "VLO", "VHI", "TIEOFFR", "RISEVOLTAGETHRESHOLD", "FALLVOLTAGETHRESHOLD",
    "RISESLEWLIMIT", "FALLSLEWLIMIT", "MAXDELAY", "MAXLOAD", "POWER", "CURRENTSOURCE",
];

const PORT_STATEMENTS: &[&str] = &["CLASS"];

#[derive(Clone, Copy)]
struct Token<'a> {
    text: &'a str,
    line: usize,
}

fn tokens(text: &str) -> Result<Vec<Token<'_>>, Fault> {
    let bytes = text.as_bytes();
    let mut found = Vec::with_capacity(text.len() / 5);
    let mut line = 1;
    let mut index = 0;
    while index < bytes.len() {
        let byte = bytes[index];
        if byte == b'\n' {
            line += 1;
            index += 1;
        } else if byte.is_ascii_whitespace() {
            index += 1;
        } else if byte == b'#' {
            while index < bytes.len() && bytes[index] != b'\n' {
                index += 1;
            }
        } else if byte == b';' {
            found.push(Token { text: ";", line });
            index += 1;
        } else if byte == b'"' {
            let start = index;
            let first_line = line;
            index += 1;
            while index < bytes.len() && bytes[index] != b'"' {
                line += usize::from(bytes[index] == b'\n');
                index += 1;
            }
            if index == bytes.len() {
                return Err(Fault { line: first_line, cause: "a quoted string is never closed".into() });
            }
            index += 1;
            found.push(Token { text: &text[start..index], line: first_line });
        } else {
            let start = index;
            while index < bytes.len() && !bytes[index].is_ascii_whitespace() && bytes[index] != b';' {
                index += 1;
            }
            found.push(Token { text: &text[start..index], line });
        }
    }
    Ok(found)
}

fn is(token: &str, keyword: &str) -> bool {
    token.eq_ignore_ascii_case(keyword)
}

fn passed_over(keyword: &str, list: &[&str], antenna: bool) -> bool {
    (antenna && keyword.starts_with("ANTENNA")) || list.contains(&keyword)
}

fn number_of(text: &str) -> Option<f64> {
    let plain = !text.is_empty() && text.bytes().all(|byte| byte.is_ascii_digit() || matches!(byte, b'.' | b'-' | b'+' | b'e' | b'E'));
    let value = text.parse::<f64>().ok().filter(|value| value.is_finite());
    value.filter(|_| plain)
}

struct Parser<'a> {
    tokens: Vec<Token<'a>>,
    next: usize,
    rounded: Vec<Rounded>,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<Token<'a>> {
        self.tokens.get(self.next).copied()
    }

    fn line(&self) -> usize {
        self.tokens.get(self.next).or(self.tokens.last()).map_or(1, |token| token.line)
    }

    fn fault(&self, cause: impl Into<String>) -> Fault {
        Fault { line: self.line(), cause: cause.into() }
    }

    fn take(&mut self, inside: &str) -> Result<Token<'a>, Fault> {
        let token = self.peek().ok_or_else(|| self.fault(format!("the file ends inside {inside}")))?;
        self.next += 1;
        Ok(token)
    }

    /// A name or keyword: any token but a semicolon.
    fn word(&mut self, inside: &str) -> Result<&'a str, Fault> {
        let token = self.take(inside)?;
        if token.text == ";" {
            self.next -= 1;
            return Err(self.fault(format!("{inside} is missing a word before ;")));
        }
        Ok(token.text)
    }

    fn keyword(&mut self, inside: &str) -> Result<String, Fault> {
        Ok(self.word(inside)?.to_ascii_uppercase())
    }

    fn end_of(&mut self, statement: &str) -> Result<(), Fault> {
        let token = self.take(statement)?;
        if token.text != ";" {
            self.next -= 1;
            return Err(self.fault(format!("expected ; to close {statement}, found `{}`", token.text)));
        }
        Ok(())
    }

    fn at_semicolon(&self) -> bool {
        self.peek().is_some_and(|token| token.text == ";")
    }

    fn number(&mut self, statement: &str) -> Result<f64, Fault> {
        let token = self.take(statement)?;
        number_of(token.text).ok_or_else(|| {
            self.next -= 1;
            self.fault(format!("{statement} takes a number, found `{}`", token.text))
        })
    }

    fn length(&mut self, statement: &str) -> Result<Nm, Fault> {
        let value = self.number(statement)?;
        let token = self.tokens[self.next - 1];
        if !whole_nanometres(token.text) {
            self.rounded.push(Rounded { line: token.line, value: token.text.to_string() });
        }
        Ok(nm(value))
    }

    fn point(&mut self, statement: &str) -> Result<Point, Fault> {
        Ok(Point::new(self.length(statement)?, self.length(statement)?))
    }

    /// One value, or two, then the semicolon.
    fn pair(&mut self, statement: &str) -> Result<(Nm, Nm), Fault> {
        let first = self.length(statement)?;
        let second = if self.at_semicolon() { first } else { self.length(statement)? };
        self.end_of(statement)?;
        Ok((first, second))
    }

    fn skip_statement(&mut self, keyword: &str) -> Result<(), Fault> {
        while self.take(keyword)?.text != ";" {}
        Ok(())
    }

    /// Skips to END and the given closing word, which is a name or, when `keyword` is set, a keyword.
    fn skip_block(&mut self, opening: &str, closing: &str, keyword: bool) -> Result<(), Fault> {
        let inside = format!("{opening} {closing}");
        loop {
            let token = self.take(&inside)?;
            if is(token.text, "END") {
                if let Some(after) = self.peek() {
                    if after.text == closing || (keyword && is(after.text, closing)) {
                        self.next += 1;
                        return Ok(());
                    }
                }
            }
        }
    }

    fn close(&mut self, kind: &str, name: &str) -> Result<(), Fault> {
        let inside = format!("{kind} {name}");
        let closing = self.word(&inside)?;
        if closing != name {
            self.next -= 1;
            return Err(self.fault(format!("END {closing} closes {inside}")));
        }
        Ok(())
    }

    fn unknown(&mut self, keyword: &str, inside: &str) -> Fault {
        self.next -= 1;
        self.fault(format!("unknown keyword {keyword} in {inside}"))
    }

    fn choice<T: Copy>(&mut self, statement: &str, options: &[(&str, T)]) -> Result<T, Fault> {
        let word = self.word(statement)?;
        match options.iter().find(|(name, _)| is(word, name)) {
            Some((_, value)) => Ok(*value),
            None => {
                self.next -= 1;
                let names: Vec<&str> = options.iter().map(|(name, _)| *name).collect();
                Err(self.fault(format!("{statement} takes {}, not `{word}`", names.join(", "))))
            }
        }
    }

    fn symmetry(&mut self) -> Result<Vec<Symmetry>, Fault> {
        let mut found = Vec::new();
        while !self.at_semicolon() {
            found.push(self.choice("SYMMETRY", &[("X", Symmetry::X), ("Y", Symmetry::Y), ("R90", Symmetry::R90)])?);
        }
        self.end_of("SYMMETRY")?;
        Ok(found)
    }

    fn size(&mut self) -> Result<(Nm, Nm), Fault> {
        let width = self.length("SIZE")?;
        let by = self.word("SIZE")?;
        if !is(by, "BY") {
            self.next -= 1;
            return Err(self.fault(format!("SIZE takes WIDTH BY HEIGHT, found `{by}`")));
        }
        let height = self.length("SIZE")?;
        self.end_of("SIZE")?;
        Ok((width, height))
    }

    fn library(&mut self) -> Result<Library, Fault> {
        let mut library = Library {
            database_microns: None,
            manufacturing_grid: None,
            layers: Vec::new(),
            sites: Vec::new(),
            macros: Vec::new(),
            reader: Reader::Own { refusal: String::new() },
            rounded: Vec::new(),
        };
        if self.tokens.is_empty() {
            return Err(self.fault("the file holds no LEF statement"));
        }
        while self.peek().is_some() {
            let keyword = self.keyword("the library")?;
            match keyword.as_str() {
                "UNITS" => library.database_microns = self.units()?.or(library.database_microns),
                "MANUFACTURINGGRID" => {
                    library.manufacturing_grid = Some(self.length("MANUFACTURINGGRID")?);
                    self.end_of("MANUFACTURINGGRID")?;
                }
                "LAYER" => library.layers.push(self.layer()?),
                "SITE" => library.sites.push(self.site()?),
                "MACRO" => library.macros.push(self.cell()?),
                "END" => {
                    let closing = self.keyword("END")?;
                    if closing != "LIBRARY" {
                        self.next -= 1;
                        return Err(self.fault(format!("END {closing} at library level")));
                    }
                    break;
                }
                "BEGINEXT" => self.skip_block_to("BEGINEXT", "ENDEXT")?,
                named if LIBRARY_NAMED_BLOCKS.contains(&named) => {
                    let name = self.word(named)?;
                    self.skip_block(named, name, false)?;
                }
                block if LIBRARY_KEYWORD_BLOCKS.contains(&block) => self.skip_block(block, block, true)?,
                other if passed_over(other, LIBRARY_STATEMENTS, true) => self.skip_statement(other)?,
                other => return Err(self.unknown(other, "the library")),
            }
        }
        library.rounded = std::mem::take(&mut self.rounded);
        Ok(library)
    }

    fn skip_block_to(&mut self, opening: &str, closing: &str) -> Result<(), Fault> {
        while !is(self.take(opening)?.text, closing) {}
        Ok(())
    }

    fn units(&mut self) -> Result<Option<u32>, Fault> {
        let mut database = None;
        loop {
            let keyword = self.keyword("UNITS")?;
            match keyword.as_str() {
                "DATABASE" => {
                    let microns = self.keyword("DATABASE")?;
                    if microns != "MICRONS" {
                        self.next -= 1;
                        return Err(self.fault(format!("DATABASE takes MICRONS, found `{microns}`")));
                    }
                    let token = self.take("DATABASE MICRONS")?;
                    let value = token.text.parse::<u32>().ok().filter(|value| *value > 0).ok_or_else(|| {
                        self.next -= 1;
                        self.fault(format!("DATABASE MICRONS takes a whole number, found `{}`", token.text))
                    })?;
                    database = Some(value);
                    self.end_of("DATABASE MICRONS")?;
                }
                "END" => {
                    let closing = self.keyword("END")?;
                    if closing != "UNITS" {
                        self.next -= 1;
                        return Err(self.fault(format!("END {closing} closes UNITS")));
                    }
                    return Ok(database);
                }
                other if passed_over(other, UNITS_STATEMENTS, false) => self.skip_statement(other)?,
                other => return Err(self.unknown(other, "UNITS")),
            }
        }
    }

    /// AC and DC current densities come as one value or as a table that ends with TABLEENTRIES.
    fn skip_current_density(&mut self, keyword: &str) -> Result<(), Fault> {
        self.word(keyword)?;
        let simple = self.peek().is_some_and(|token| number_of(token.text).is_some());
        self.skip_statement(keyword)?;
        if !simple {
            loop {
                let statement = self.keyword(keyword)?;
                self.skip_statement(keyword)?;
                if statement == "TABLEENTRIES" {
                    break;
                }
            }
        }
        Ok(())
    }

    fn layer(&mut self) -> Result<TechLayer, Fault> {
        let name = self.word("LAYER")?.to_string();
        let inside = format!("LAYER {name}");
        let mut layer = TechLayer { name, layer_type: None, direction: None, pitch: None, offset: None, width: None, spacing: None, spacing_table: None, enclosure_above: None, enclosure_below: None };
        loop {
            let keyword = self.keyword(&inside)?;
            match keyword.as_str() {
                "TYPE" => {
                    let options = [
                        ("ROUTING", LayerType::Routing),
                        ("CUT", LayerType::Cut),
                        ("MASTERSLICE", LayerType::Masterslice),
                        ("OVERLAP", LayerType::Overlap),
                        ("IMPLANT", LayerType::Implant),
                    ];
                    layer.layer_type = Some(self.choice("TYPE", &options)?);
                    self.end_of("TYPE")?;
                }
                "DIRECTION" => {
                    let options = [
                        ("HORIZONTAL", RoutingDirection::Horizontal),
                        ("VERTICAL", RoutingDirection::Vertical),
                        ("DIAG45", RoutingDirection::Diagonal45),
                        ("DIAG135", RoutingDirection::Diagonal135),
                    ];
                    layer.direction = Some(self.choice("DIRECTION", &options)?);
                    self.end_of("DIRECTION")?;
                }
                "PITCH" => layer.pitch = Some(self.pair("PITCH")?),
                "OFFSET" => layer.offset = Some(self.pair("OFFSET")?),
                "WIDTH" => {
                    layer.width = Some(self.length("WIDTH")?);
                    self.end_of("WIDTH")?;
                }
                "SPACING" => {
                    let spacing = self.length("SPACING")?;
                    layer.spacing = layer.spacing.or(Some(spacing));
                    self.skip_statement("SPACING")?;
                }
                "SPACINGTABLE" => {
                    if self.keyword("SPACINGTABLE")? == "PARALLELRUNLENGTH" {
                        while !self.peek().is_some_and(|token| token.text.eq_ignore_ascii_case("WIDTH")) {
                            self.length("SPACINGTABLE PARALLELRUNLENGTH")?;
                        }
                        self.word("SPACINGTABLE")?;
                        self.length("SPACINGTABLE WIDTH")?;
                        let first = self.length("SPACINGTABLE WIDTH")?;
                        layer.spacing_table = layer.spacing_table.or(Some(first));
                    }
                    self.skip_statement("SPACINGTABLE")?;
                }
                "ENCLOSURE" => {
                    let side = if self.peek().is_some_and(|token| number_of(token.text).is_none()) { self.keyword("ENCLOSURE")? } else { String::new() };
                    let overhangs = (self.length("ENCLOSURE")?, self.length("ENCLOSURE")?);
                    if side == "ABOVE" && self.at_semicolon() {
                        layer.enclosure_above = layer.enclosure_above.or(Some(overhangs));
                    }
                    if side == "BELOW" && self.at_semicolon() {
                        layer.enclosure_below = layer.enclosure_below.or(Some(overhangs));
                    }
                    self.skip_statement("ENCLOSURE")?;
                }
                "ACCURRENTDENSITY" | "DCCURRENTDENSITY" => self.skip_current_density(&keyword)?,
                "END" => {
                    self.close("LAYER", &layer.name)?;
                    return Ok(layer);
                }
                other if passed_over(other, LAYER_STATEMENTS, true) => self.skip_statement(other)?,
                other => return Err(self.unknown(other, &inside)),
            }
        }
    }

    fn site(&mut self) -> Result<Site, Fault> {
        let name = self.word("SITE")?.to_string();
        let inside = format!("SITE {name}");
        let start = self.line();
        let (mut class, mut symmetry, mut size) = (None, Vec::new(), None);
        loop {
            let keyword = self.keyword(&inside)?;
            match keyword.as_str() {
                "CLASS" => {
                    class = Some(self.choice("CLASS", &[("CORE", SiteClass::Core), ("PAD", SiteClass::Pad)])?);
                    self.end_of("CLASS")?;
                }
                "SYMMETRY" => symmetry = self.symmetry()?,
                "SIZE" => size = Some(self.size()?),
                "END" => {
                    self.close("SITE", &name)?;
                    let missing = |what: &str| Fault { line: start, cause: format!("{inside} has no {what}") };
                    let class = class.ok_or_else(|| missing("CLASS"))?;
                    let size = size.ok_or_else(|| missing("SIZE"))?;
                    return Ok(Site { name, class, symmetry, size });
                }
                other if passed_over(other, SITE_STATEMENTS, false) => self.skip_statement(other)?,
                other => return Err(self.unknown(other, &inside)),
            }
        }
    }

    fn cell(&mut self) -> Result<Macro, Fault> {
        let name = self.word("MACRO")?.to_string();
        let inside = format!("MACRO {name}");
        let mut cell = Macro {
            name,
            class: None,
            foreign: None,
            origin: None,
            size: None,
            symmetry: Vec::new(),
            site: None,
            pins: Vec::new(),
            obstructions: Vec::new(),
            rounded: Vec::new(),
        };
        let outside = self.rounded.len();
        let mut size_line: Option<usize> = None;
        loop {
            let keyword = self.keyword(&inside)?;
            match keyword.as_str() {
                "CLASS" => {
                    let mut words = Vec::new();
                    while !self.at_semicolon() {
                        words.push(self.keyword("CLASS")?);
                    }
                    if !["COVER", "RING", "BLOCK", "PAD", "CORE", "ENDCAP"].contains(&words.first().map_or("", String::as_str)) {
                        return Err(self.fault(format!("CLASS {} is not a macro class", words.join(" "))));
                    }
                    self.end_of("CLASS")?;
                    cell.class = Some(words.join(" "));
                }
                "FOREIGN" => {
                    let name = self.word("FOREIGN")?.to_string();
                    let origin = if self.at_semicolon() { None } else { Some(self.point("FOREIGN")?) };
                    if !self.at_semicolon() {
                        self.choice("FOREIGN", &[("N", ()), ("S", ()), ("E", ()), ("W", ()), ("FN", ()), ("FS", ()), ("FE", ()), ("FW", ())])?;
                    }
                    self.end_of("FOREIGN")?;
                    cell.foreign = Some(Foreign { name, origin });
                }
                "ORIGIN" => {
                    cell.origin = Some(self.point("ORIGIN")?);
                    self.end_of("ORIGIN")?;
                }
                "SIZE" => {
                    let line = self.tokens[self.next - 1].line;
                    if let Some(first) = size_line {
                        return Err(Fault { line, cause: format!("{SIZE_TWICE} in {inside}, first on line {first}") });
                    }
                    size_line = Some(line);
                    cell.size = Some(self.size()?);
                }
                "SYMMETRY" => cell.symmetry = self.symmetry()?,
                "SITE" => {
                    cell.site = Some(self.word("SITE")?.to_string());
                    self.skip_statement("SITE")?;
                }
                "PIN" => {
                    let pin = self.pin(&cell.name)?;
                    cell.pins.push(pin);
                }
                "OBS" => {
                    let found = self.geometries(&format!("OBS of {inside}"))?;
                    cell.obstructions.extend(found);
                }
                "DENSITY" => {
                    while !self.peek().is_some_and(|token| is(token.text, "END")) {
                        self.skip_statement("DENSITY")?;
                    }
                    self.next += 1;
                }
                "END" => {
                    self.close("MACRO", &cell.name)?;
                    cell.rounded = self.rounded.split_off(outside);
                    return Ok(cell);
                }
                other if passed_over(other, MACRO_STATEMENTS, false) => self.skip_statement(other)?,
                other => return Err(self.unknown(other, &inside)),
            }
        }
    }

    fn pin(&mut self, cell: &str) -> Result<Pin, Fault> {
        let name = self.word("PIN")?.to_string();
        let inside = format!("PIN {name} of MACRO {cell}");
        let mut pin = Pin { name, direction: None, usage: None, shape: None, ports: Vec::new() };
        loop {
            let keyword = self.keyword(&inside)?;
            match keyword.as_str() {
                "DIRECTION" => {
                    let options = [
                        ("INPUT", PinDirection::Input),
                        ("OUTPUT", PinDirection::Output),
                        ("INOUT", PinDirection::Inout),
                        ("FEEDTHRU", PinDirection::Feedthru),
                    ];
                    let mut direction = self.choice("DIRECTION", &options)?;
                    if direction == PinDirection::Output && !self.at_semicolon() {
                        direction = self.choice("DIRECTION OUTPUT", &[("TRISTATE", PinDirection::OutputTristate)])?;
                    }
                    pin.direction = Some(direction);
                    self.end_of("DIRECTION")?;
                }
                "USE" => {
                    let options = [
                        ("SIGNAL", PinUse::Signal),
                        ("ANALOG", PinUse::Analog),
                        ("POWER", PinUse::Power),
                        ("GROUND", PinUse::Ground),
                        ("CLOCK", PinUse::Clock),
                    ];
                    pin.usage = Some(self.choice("USE", &options)?);
                    self.end_of("USE")?;
                }
                "SHAPE" => {
                    pin.shape = Some(self.choice("SHAPE", &[("ABUTMENT", PinShape::Abutment), ("RING", PinShape::Ring), ("FEEDTHRU", PinShape::Feedthru)])?);
                    self.end_of("SHAPE")?;
                }
                "PORT" => {
                    let layers = self.geometries(&format!("PORT of {inside}"))?;
                    pin.ports.push(Port { layers });
                }
                "END" => {
                    self.close("PIN", &pin.name)?;
                    return Ok(pin);
                }
                other if passed_over(other, PIN_STATEMENTS, true) => self.skip_statement(other)?,
                other => return Err(self.unknown(other, &inside)),
            }
        }
    }

    /// The body of a PORT or OBS, up to and including its END.
    fn geometries(&mut self, inside: &str) -> Result<Vec<LayerShapes>, Fault> {
        let mut layers: Vec<LayerShapes> = Vec::new();
        loop {
            let keyword = self.keyword(inside)?;
            match keyword.as_str() {
                "LAYER" => {
                    let layer = self.word("LAYER")?.to_string();
                    while !self.at_semicolon() {
                        let option = self.keyword("LAYER")?;
                        match option.as_str() {
                            "EXCEPTPGNET" => {}
                            "SPACING" | "DESIGNRULEWIDTH" | "MASK" => {
                                self.number(&option)?;
                            }
                            other => return Err(self.unknown(other, &format!("LAYER {layer} of {inside}"))),
                        }
                    }
                    self.end_of("LAYER")?;
                    layers.push(LayerShapes { layer, width: None, shapes: Vec::new(), vias: Vec::new() });
                }
                "END" => return Ok(layers),
                "RECT" | "POLYGON" | "PATH" | "VIA" | "WIDTH" => {
                    let Some(current) = layers.last_mut() else {
                        self.next -= 1;
                        return Err(self.fault(format!("{keyword} before any LAYER in {inside}")));
                    };
                    match keyword.as_str() {
                        "WIDTH" => {
                            current.width = Some(self.length("WIDTH")?);
                            self.end_of("WIDTH")?;
                        }
                        "VIA" => {
                            self.mask_and_iterate("VIA")?;
                            let at = self.point("VIA")?;
                            let name = self.word("VIA")?.to_string();
                            self.end_of("VIA")?;
                            current.vias.push(Via { name, at });
                        }
                        shape => {
                            self.mask_and_iterate(shape)?;
                            let mut points = Vec::new();
                            while !self.at_semicolon() {
                                points.push(self.point(shape)?);
                            }
                            let enough = match shape {
                                "RECT" => points.len() == 2,
                                "POLYGON" => points.len() >= 3,
                                _ => points.len() >= 2,
                            };
                            if !enough {
                                return Err(self.fault(format!("{shape} with {} points", points.len())));
                            }
                            self.end_of(shape)?;
                            current.shapes.push(match shape {
                                "RECT" => LefShape::Rect(Rect::new(points[0].x, points[0].y, points[1].x, points[1].y)),
                                "POLYGON" => LefShape::Polygon(points),
                                _ => LefShape::Path(points),
                            });
                        }
                    }
                }
                other if passed_over(other, PORT_STATEMENTS, false) => self.skip_statement(other)?,
                other => return Err(self.unknown(other, inside)),
            }
        }
    }

    /// Passes over a MASK number and refuses ITERATE, which we do not expand.
    fn mask_and_iterate(&mut self, statement: &str) -> Result<(), Fault> {
        if self.peek().is_some_and(|token| is(token.text, "MASK")) {
            self.next += 1;
            self.number("MASK")?;
        }
        if self.peek().is_some_and(|token| is(token.text, "ITERATE")) {
            return Err(self.fault(format!("{statement} ITERATE is not read")));
        }
        Ok(())
    }
}

/// Reads LEF text with our own parser alone.
pub fn with_own_reader(text: &str) -> Result<Library, Fault> {
    let mut parser = Parser { tokens: tokens(text)?, next: 0, rounded: Vec::new() };
    parser.library()
}

#[cfg(test)]
mod tests {
    use super::{macro_with_two_sizes, refusal_sentence, whole_nanometres};

    #[test]
    fn refusal_of_a_message_or_a_wrapped_error_gives_its_text_alone() {
        assert_eq!(refusal_sentence(&lef21::LefError::Str("no UNITS".into()), None), "the file: no UNITS");
        let wrapped = lef21::LefError::Boxed(Box::new(std::io::Error::other("disk gone")));
        assert_eq!(refusal_sentence(&wrapped, None), "the file: disk gone");
    }

    #[test]
    fn quick_look_finds_a_second_size_in_one_macro_only() {
        // each macro ends after an OBS closed by a bare END, so the next macro's SIZE is its own
        let two_macros = "MACRO a\n  SIZE 1 BY 2 ;\n  OBS\n    LAYER li1 ;\n  END\nEND a\nMACRO b\n  SIZE 1 BY 2 ;\n  PIN A\n    PORT\n    END\n  END A\nEND b\n";
        assert!(!macro_with_two_sizes(two_macros));
        assert!(macro_with_two_sizes(&two_macros.replace("END b\n", "  SIZE 2 BY 2 ;\nEND b\n")));
        assert!(!macro_with_two_sizes(&two_macros.replace("END b\n", "  # SIZE 2 BY 2 ;\nEND b\n")));
        // sites are outside every macro
        assert!(!macro_with_two_sizes(&format!("SITE s\n  SIZE 1 BY 2 ;\nEND s\n{two_macros}")));
    }

    #[test]
    fn whole_nanometres_by_the_digits() {
        for whole in ["0.6050", "0.605", "-0.240", "1380", "+2.72", "0.0", "6.05e-1", "6050e-4", "0.00000e-9", "1.2345e1", "1.23456e2"] {
            assert!(whole_nanometres(whole), "{whole}");
        }
        for fine in ["0.6055", "-0.0005", "0.60050000001", "6.055e-1", "6055e-4", "1e-4", "1.234567e2"] {
            assert!(!whole_nanometres(fine), "{fine}");
        }
    }
}
