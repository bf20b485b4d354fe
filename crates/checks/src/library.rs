use std::collections::{HashMap, HashSet};
use std::path::{Path, PathBuf};
use std::rc::Rc;

use geometry::gds_read::{self, Structure};
use geometry::lef_read::{self, LayerType, Macro, Site, TechLayer};
use geometry::{gds, Cell};

use crate::mag_read::{self, MagView};
use crate::manifest::{view_file, CellEntry, Manifest};

/// The technology LEF files merged in the order given.
#[derive(Clone, Debug)]
pub struct Technology {
    pub files: Vec<(String, String)>,
    pub layers: Vec<TechLayer>,
    pub sites: Vec<Site>,
}

impl Technology {
    pub fn load(files: &[PathBuf]) -> Result<Technology, String> {
        let mut technology = Technology { files: Vec::new(), layers: Vec::new(), sites: Vec::new() };
        for file in files {
            let library = lef_read::read_file(file).map_err(|error| format!("technology LEF: {error}"))?;
            technology.files.push((file.display().to_string(), library.reader.to_string()));
            technology.layers.extend(library.layers);
            technology.sites.extend(library.sites);
        }
        Ok(technology)
    }

    pub fn layer(&self, name: &str) -> Option<&TechLayer> {
        self.layers.iter().find(|layer| layer.name == name)
    }

    /// The first cut layer above a routing layer, the one a router lands on it with.
    pub fn cut_above(&self, name: &str) -> Option<&TechLayer> {
        self.above(name, LayerType::Cut)
    }

    /// The first routing layer above a cut layer, where the cut's landing lies.
    pub fn routing_above(&self, name: &str) -> Option<&TechLayer> {
        self.above(name, LayerType::Routing)
    }

    fn above(&self, name: &str, kind: LayerType) -> Option<&TechLayer> {
        let start = self.layers.iter().position(|layer| layer.name == name)?;
        self.layers[start + 1..].iter().find(|layer| layer.layer_type == Some(kind))
    }

    pub fn readers(&self) -> String {
        self.files.iter().map(|(file, reader)| format!("{file}: {reader}")).collect::<Vec<_>>().join("; ")
    }
}

#[derive(Clone, Debug)]
pub struct GdsView {
    pub file: String,
    pub reader: String,
    /// The database unit in metres
    pub metres: f64,
    pub structure: Structure,
}

impl GdsView {
    /// The structure as a kit cell in nanometres; other units or unknown layers are refused.
    pub fn cell(&self) -> Result<Cell, String> {
        if (self.metres - 1e-9).abs() > 1e-15 {
            return Err(format!("GDS {}: database unit is {} m, and the shape checks read 1 nm only", self.file, self.metres));
        }
        gds::cell_of(&self.structure).map_err(|error| format!("GDS {}: {error}", self.file))
    }
}

#[derive(Clone, Debug)]
pub struct LefView {
    pub file: String,
    pub reader: String,
    pub cell: Macro,
}

#[derive(Clone, Debug)]
pub struct MagFile {
    pub file: String,
    pub view: MagView,
}

/// Every view of one cell, or why it could not be had.
#[derive(Clone, Debug)]
pub struct CellViews {
    pub entry: CellEntry,
    pub gds: Result<GdsView, String>,
    pub lef: Result<LefView, String>,
    pub mag: Result<MagFile, String>,
    pub cdl: Result<String, String>,
    pub liberty: Vec<(String, Result<String, String>)>,
}

/// A word, a quoted string or a punctuation mark of a Liberty text.
#[derive(Clone, Debug, PartialEq, Eq)]
enum Token<'a> {
    Word(&'a str),
    Quoted(&'a str),
    Mark(char),
}

/// Liberty tokens, with `/* */` comments, `//` comments to the end of a line and line continuations left out.
fn liberty_tokens(text: &str) -> Vec<Token<'_>> {
    let bytes = text.as_bytes();
    let mut tokens = Vec::new();
    let mut at = 0;
    while at < bytes.len() {
        let rest = &text[at..];
        let byte = bytes[at];
        if byte.is_ascii_whitespace() || byte == b'\\' {
            at += 1;
        } else if rest.starts_with("/*") {
            at += rest.find("*/").map_or(rest.len(), |end| end + 2);
        } else if rest.starts_with("//") {
            at += rest.find('\n').unwrap_or(rest.len());
        } else if byte == b'"' {
            let mut escaped = false;
            let close = rest.char_indices().skip(1).find(|&(_, c)| {
                let closes = c == '"' && !escaped;
                escaped = c == '\\' && !escaped;
                closes
            });
            match close {
                Some((end, _)) => {
                    tokens.push(Token::Quoted(&rest[1..end]));
                    at += end + 1;
                }
                None => {
                    tokens.push(Token::Quoted(&rest[1..]));
                    at = bytes.len();
                }
            }
        } else if b"(){}:;,".contains(&byte) {
            tokens.push(Token::Mark(byte as char));
            at += 1;
        } else {
            let end = rest.find(|c: char| c.is_ascii_whitespace() || "(){}:;,\"\\".contains(c)).unwrap_or(rest.len());
            let end = if rest[..end].contains("/*") { rest.find("/*").unwrap().max(1) } else { end };
            tokens.push(Token::Word(&rest[..end]));
            at += end;
        }
    }
    tokens
}

/// Names of the groups `cell (NAME) {` directly inside a Liberty text's library group, with or without quotes
/// about the name, in the order of the text; words in a comment or a string are not a group.
pub fn liberty_cells(text: &str) -> Vec<String> {
    let tokens = liberty_tokens(text);
    let mut depth = 0usize;
    let mut names = Vec::new();
    for (index, token) in tokens.iter().enumerate() {
        match token {
            Token::Mark('{') => depth += 1,
            Token::Mark('}') => depth = depth.saturating_sub(1),
            Token::Word("cell") if depth == 1 => {
                let shape = (tokens.get(index + 1), tokens.get(index + 2), tokens.get(index + 3), tokens.get(index + 4));
                if let (Some(Token::Mark('(')), Some(Token::Word(name) | Token::Quoted(name)), Some(Token::Mark(')')), Some(Token::Mark('{'))) = shape {
                    names.push(name.to_string());
                }
            }
            _ => {}
        }
    }
    names
}

/// True when a Liberty text holds the group `cell (NAME) {` directly inside its library group.
pub fn liberty_has_cell(text: &str, name: &str) -> bool {
    liberty_cells(text).iter().any(|found| found == name)
}

/// True when a CDL or SPICE text holds `.subckt NAME`.
pub fn cdl_has_subckt(text: &str, name: &str) -> bool {
    text.lines().any(|line| {
        let mut words = line.split_whitespace();
        words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next() == Some(name)
    })
}

#[derive(Default)]
struct Files {
    gds: HashMap<PathBuf, Result<Rc<gds_read::Library>, String>>,
    lef: HashMap<PathBuf, Result<Rc<lef_read::Library>, String>>,
    text: HashMap<PathBuf, Result<Rc<String>, String>>,
    liberty: HashMap<PathBuf, Result<Rc<HashSet<String>>, String>>,
}

impl Files {
    fn gds(&mut self, path: &Path) -> Result<Rc<gds_read::Library>, String> {
        self.gds.entry(path.to_path_buf()).or_insert_with(|| gds_read::read_file(path).map(Rc::new).map_err(|error| format!("GDS {error}"))).clone()
    }

    fn lef(&mut self, path: &Path) -> Result<Rc<lef_read::Library>, String> {
        self.lef.entry(path.to_path_buf()).or_insert_with(|| lef_read::read_file(path).map(Rc::new).map_err(|error| format!("LEF {error}"))).clone()
    }

    /// The cells of a Liberty file, read once for every cell that names it.
    fn liberty(&mut self, path: &Path) -> Result<Rc<HashSet<String>>, String> {
        if let Some(found) = self.liberty.get(path) {
            return found.clone();
        }
        let found = self.text(path).map(|text| Rc::new(liberty_cells(&text).into_iter().collect()));
        self.liberty.insert(path.to_path_buf(), found.clone());
        found
    }

    fn text(&mut self, path: &Path) -> Result<Rc<String>, String> {
        self.text
            .entry(path.to_path_buf())
            .or_insert_with(|| std::fs::read_to_string(path).map(Rc::new).map_err(|error| format!("file {}: cannot read: {error}", path.display())))
            .clone()
    }
}

impl Files {
    /// The files that could not be read or parsed, each once, with why.
    fn faults(&self) -> Vec<String> {
        let mut found: Vec<String> = Vec::new();
        let gds = self.gds.values().filter_map(|read| read.as_ref().err());
        let lef = self.lef.values().filter_map(|read| read.as_ref().err());
        let text = self.text.values().filter_map(|read| read.as_ref().err());
        for fault in gds.chain(lef).chain(text) {
            if !found.contains(fault) {
                found.push(fault.clone());
            }
        }
        found.sort();
        found
    }
}

/// Reads every view of every cell that the manifest lists.
pub fn load(manifest: &Manifest) -> Vec<CellViews> {
    load_with_faults(manifest).0
}

/// Every view of every cell, and the files that could not be read at all.
pub fn load_with_faults(manifest: &Manifest) -> (Vec<CellViews>, Vec<String>) {
    let mut files = Files::default();
    let mut cells = Vec::new();
    for entry in &manifest.cells {
        let name = entry.name.as_str();

        let path = view_file(&manifest.views.gds, name);
        let gds = files.gds(&path).and_then(|library| {
            let structure = library.structures.iter().find(|structure| structure.name == name).ok_or_else(|| format!("GDS file {}: no structure named {name}", path.display()))?;
            let structure = if structure.references.is_empty() {
                structure.clone()
            } else {
                gds_read::flatten(&library, structure).map_err(|error| format!("GDS file {}: {error}", path.display()))?
            };
            Ok(GdsView { file: path.display().to_string(), reader: library.reader.to_string(), metres: library.units.metres, structure })
        });

        let path = view_file(&manifest.views.lef, name);
        let lef = files.lef(&path).and_then(|library| {
            let cell = library.find_macro(name).ok_or_else(|| format!("LEF file {}: no MACRO {name}", path.display()))?;
            Ok(LefView { file: path.display().to_string(), reader: library.reader.to_string(), cell: cell.clone() })
        });

        let path = view_file(&manifest.views.mag, name);
        let mag = files.text(&path).and_then(|text| {
            let view = mag_read::parse(&text).map_err(|error| format!(".mag file {}: {error}", path.display()))?;
            Ok(MagFile { file: path.display().to_string(), view })
        });

        let path = view_file(&manifest.views.cdl, name);
        let cdl = files.text(&path).and_then(|text| {
            if cdl_has_subckt(&text, name) {
                Ok(path.display().to_string())
            } else {
                Err(format!("CDL file {}: no .subckt {name}", path.display()))
            }
        });

        let mut liberty = Vec::new();
        if entry.liberty {
            if manifest.views.liberty.is_empty() {
                liberty.push(("(none)".to_string(), Err(format!("{name} needs Liberty, and the manifest names no corner")))); 
            }
            for (corner, pattern) in &manifest.views.liberty {
                let path = view_file(pattern, name);
                let found = files.liberty(&path).and_then(|cells| {
                    if cells.contains(name) {
                        Ok(path.display().to_string())
                    } else {
                        Err(format!("Liberty file {} ({corner}): no cell ({name})", path.display()))
                    }
                });
                liberty.push((corner.clone(), found));
            }
        }

        cells.push(CellViews { entry: entry.clone(), gds, lef, mag, cdl, liberty });
    }
    let faults = files.faults();
    (cells, faults)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn liberty_cell_is_found_with_or_without_quotes() {
        assert!(liberty_has_cell("library (x) {\n  cell (lr_sc__inv_1) {", "lr_sc__inv_1"));
        assert!(liberty_has_cell("library(x){cell(\"lr_sc__inv_1\"){", "lr_sc__inv_1"));
        assert!(!liberty_has_cell("library (x) { cell (lr_sc__inv_12) {", "lr_sc__inv_1"));
        assert!(!liberty_has_cell("library (x) { subcell (lr_sc__inv_1) {", "lr_sc__inv_1"));
        assert!(!liberty_has_cell("library (x) { cell (lr_sc__inv_1", "lr_sc__inv_1"));
    }

    #[test]
    fn liberty_cell_in_a_comment_a_string_or_another_group_is_not_found() {
        assert!(!liberty_has_cell("library (x) {\n  /* cell (lr_sc__inv_1) { */\n}\n", "lr_sc__inv_1"));
        assert!(!liberty_has_cell("library (x) {\n  // cell (lr_sc__inv_1) {\n}\n", "lr_sc__inv_1"));
        assert!(!liberty_has_cell("library (x) {\n  comment : \"cell (lr_sc__inv_1) {\" ;\n}\n", "lr_sc__inv_1"));
        assert!(!liberty_has_cell("library (x) {\n  cell (lr_sc__inv_1) ;\n}\n", "lr_sc__inv_1"));
        assert!(!liberty_has_cell("cell (lr_sc__inv_1) {\n}\n", "lr_sc__inv_1"));
        assert!(!liberty_has_cell("library (x) {\n  cell (other) {\n    cell (lr_sc__inv_1) {\n", "lr_sc__inv_1"));
        // a comment closed before the group leaves the group, and a string with an escaped quote ends at its close
        assert!(liberty_has_cell("library (x) {\n  /* old */ cell (lr_sc__inv_1) {\n", "lr_sc__inv_1"));
        assert!(liberty_has_cell("library (x) {\n  comment : \"a \\\" b\" ;\n  cell (lr_sc__inv_1) {\n", "lr_sc__inv_1"));
        // an unclosed comment runs to the end of the file
        assert!(!liberty_has_cell("library (x) {\n  /* cell (lr_sc__inv_1) {\n", "lr_sc__inv_1"));
    }

    #[test]
    fn subckt_is_found_by_name() {
        assert!(cdl_has_subckt("* inverter\n.SUBCKT lr_sc__inv_1 A VGND VNB VPB VPWR Y\n", "lr_sc__inv_1"));
        assert!(!cdl_has_subckt(".subckt lr_sc__inv_12 A Y\n", "lr_sc__inv_1"));
        assert!(!cdl_has_subckt("* .subckt lr_sc__inv_1 A Y\n", "lr_sc__inv_1"));
    }
}
