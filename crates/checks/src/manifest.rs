use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

#[derive(Debug, thiserror::Error)]
pub enum ManifestError {
    #[error("cannot read manifest {path}: {message}")]
    Read { path: String, message: String },
    #[error("manifest {path} is not valid: {message}")]
    Garbled { path: String, message: String },
    #[error("manifest {path}: {message}")]
    Value { path: String, message: String },
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Raw {
    name: String,
    template: String,
    technology_lef: Vec<String>,
    signoff_report: Option<String>,
    #[serde(default)]
    rows: Vec<String>,
    pending: Option<String>,
    views: RawViews,
    arrays: Option<RawArrays>,
    #[serde(rename = "cell")]
    cells: Vec<RawCell>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawArrays {
    neighbours: Vec<String>,
    rows: String,
    reports: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawViews {
    gds: String,
    mag: String,
    mag_tech: String,
    mag_lambda_um: f64,
    lef: String,
    cdl: String,
    #[serde(default)]
    liberty: BTreeMap<String, String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCell {
    name: String,
    #[serde(default = "logic")]
    wells: String,
    #[serde(default = "yes")]
    liberty: bool,
}

fn logic() -> String {
    "logic".into()
}

fn yes() -> bool {
    true
}

/// The abutted arrays that a library without a sign-off report hands to DRC itself: each cell beside itself and
/// each neighbour, the placement file `lucidrows arrays` writes, and the DRC reports of it.
#[derive(Clone, Debug, PartialEq)]
pub struct Arrays {
    pub neighbours: Vec<String>,
    pub rows: PathBuf,
    pub reports: Vec<PathBuf>,
}

/// Where each view of a cell lives, with `{cell}` standing for its name.
#[derive(Clone, Debug, PartialEq)]
pub struct ViewPaths {
    pub gds: String,
    pub mag: String,
    pub mag_tech: String,
    pub mag_lambda_nm: i64,
    pub lef: String,
    pub cdl: String,
    pub liberty: Vec<(String, String)>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CellEntry {
    pub name: String,
    pub wells: String,
    pub liberty: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Manifest {
    pub path: String,
    pub name: String,
    pub template: PathBuf,
    pub technology_lef: Vec<PathBuf>,
    pub signoff_report: Option<PathBuf>,
    /// Placed rows for wells.taps: DEF files and row descriptions
    pub rows: Vec<PathBuf>,
    /// The project's list of open items, whose rows may name a failing verdict
    pub pending: Option<PathBuf>,
    pub views: ViewPaths,
    pub arrays: Option<Arrays>,
    pub cells: Vec<CellEntry>,
}

/// Replaces `$NAME` or `${NAME}` with the environment's value; an unset name is an error.
pub fn expand(text: &str, lookup: &dyn Fn(&str) -> Option<String>) -> Result<String, String> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(start) = rest.find('$') {
        out.push_str(&rest[..start]);
        let after = &rest[start + 1..];
        let (name, tail) = if let Some(inner) = after.strip_prefix('{') {
            let end = inner.find('}').ok_or_else(|| format!("'{text}' has an unclosed ${{"))?;
            (&inner[..end], &inner[end + 1..])
        } else {
            let end = after.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(after.len());
            (&after[..end], &after[end..])
        };
        if name.is_empty() {
            return Err(format!("'{text}' has a $ without a name"));
        }
        out.push_str(&lookup(name).ok_or_else(|| format!("'{text}' names ${name}, which is not set"))?);
        rest = tail;
    }
    out.push_str(rest);
    Ok(out)
}

fn environment(name: &str) -> Option<String> {
    std::env::var(name).ok()
}

impl Manifest {
    pub fn load(path: impl AsRef<Path>) -> Result<Manifest, ManifestError> {
        let path = path.as_ref();
        let shown = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|error| ManifestError::Read { path: shown.clone(), message: error.to_string() })?;
        Manifest::parse(&text, &shown, &environment)
    }

    pub fn parse(text: &str, path: &str, lookup: &dyn Fn(&str) -> Option<String>) -> Result<Manifest, ManifestError> {
        let raw: Raw = toml::from_str(text).map_err(|error: toml::de::Error| {
            let line = error.span().map(|span| 1 + text[..span.start].matches('\n').count());
            let message = error.message().to_owned();
            ManifestError::Garbled { path: path.into(), message: match line {
                Some(line) => format!("line {line}: {message}"),
                None => message,
            } }
        })?;
        let fail = |message: String| ManifestError::Value { path: path.into(), message };
        let file = |key: &str, value: &str| expand(value, lookup).map(PathBuf::from).map_err(|message| fail(format!("{key}: {message}")));
        let pattern = |key: &str, value: &str| -> Result<String, ManifestError> {
            let expanded = expand(value, lookup).map_err(|message| fail(format!("views.{key}: {message}")))?;
            Ok(expanded)
        };

        if raw.cells.is_empty() {
            return Err(fail("lists no [[cell]]".into()));
        }
        let mut names: Vec<&str> = raw.cells.iter().map(|cell| cell.name.as_str()).collect();
        names.sort_unstable();
        if let Some(pair) = names.windows(2).find(|pair| pair[0] == pair[1]) {
            return Err(fail(format!("cell {} is listed twice", pair[0])));
        }
        if raw.technology_lef.is_empty() {
            return Err(fail("technology_lef names no file".into()));
        }
        let lambda = raw.views.mag_lambda_um * 1000.0;
        if !lambda.is_finite() || lambda < 1.0 || (lambda - lambda.round()).abs() > 1e-6 {
            return Err(fail(format!("views.mag_lambda_um = {} is not a whole number of nanometres", raw.views.mag_lambda_um)));
        }

        if raw.arrays.is_some() && raw.signoff_report.is_some() {
            return Err(fail("names both a signoff_report and [arrays]; the abutted arrays of a library that sign-off judges are its own".into()));
        }
        if let Some(arrays) = &raw.arrays {
            if arrays.reports.is_empty() {
                return Err(fail("arrays.reports names no DRC report".into()));
            }
            if let Some(unknown) = arrays.neighbours.iter().find(|neighbour| !raw.cells.iter().any(|cell| &cell.name == *neighbour)) {
                return Err(fail(format!("arrays.neighbours names {unknown}, which is not a listed cell")));
            }
            if let Some((index, twice)) = arrays.neighbours.iter().enumerate().find(|(index, neighbour)| arrays.neighbours[..*index].contains(neighbour)) {
                return Err(fail(format!("arrays.neighbours names {twice} twice (entry {})", index + 1)));
            }
        }
        let arrays = match &raw.arrays {
            None => None,
            Some(arrays) => Some(Arrays {
                neighbours: arrays.neighbours.clone(),
                rows: file("arrays.rows", &arrays.rows)?,
                reports: arrays.reports.iter().map(|value| file("arrays.reports", value)).collect::<Result<_, _>>()?,
            }),
        };

        Ok(Manifest {
            path: path.into(),
            name: raw.name,
            template: file("template", &raw.template)?,
            technology_lef: raw.technology_lef.iter().map(|value| file("technology_lef", value)).collect::<Result<_, _>>()?,
            signoff_report: raw.signoff_report.as_deref().map(|value| file("signoff_report", value)).transpose()?,
            rows: raw.rows.iter().map(|value| file("rows", value)).collect::<Result<_, _>>()?,
            pending: raw.pending.as_deref().map(|value| file("pending", value)).transpose()?,
            views: ViewPaths {
                gds: pattern("gds", &raw.views.gds)?,
                mag: pattern("mag", &raw.views.mag)?,
                mag_tech: raw.views.mag_tech,
                mag_lambda_nm: lambda.round() as i64,
                lef: pattern("lef", &raw.views.lef)?,
                cdl: pattern("cdl", &raw.views.cdl)?,
                liberty: raw.views.liberty.iter().map(|(corner, value)| Ok((corner.clone(), pattern(&format!("liberty.{corner}"), value)?))).collect::<Result<_, ManifestError>>()?,
            },
            arrays,
            cells: raw.cells.into_iter().map(|cell| CellEntry { name: cell.name, wells: cell.wells, liberty: cell.liberty }).collect(),
        })
    }
}

/// A view's file for one cell.
pub fn view_file(pattern: &str, cell: &str) -> PathBuf {
    PathBuf::from(pattern.replace("{cell}", cell))
}

#[cfg(test)]
mod tests {
    use super::*;

    const MANIFEST: &str = include_str!("../../../libraries/lr_sc.toml");

    fn kit(name: &str) -> Option<String> {
        (name == "PDK_ROOT").then(|| "/opt/pdk".to_string())
    }

    #[test]
    fn committed_manifest_reads() {
        let manifest = Manifest::parse(MANIFEST, "lr_sc.toml", &kit).unwrap();
        assert_eq!(manifest.name, "lr_sc");
        assert!(manifest.technology_lef[0].starts_with("/opt/pdk/sky130A"));
        assert_eq!(manifest.views.mag_lambda_nm, 10);
        assert_eq!(view_file(&manifest.views.gds, "lr_sc__inv_1"), PathBuf::from("build/gds/lr_sc__inv_1.gds"));
        let tap = manifest.cells.iter().find(|cell| cell.name == "lr_sc__tap_1").unwrap();
        assert_eq!((tap.wells.as_str(), tap.liberty), ("tap", false));
        let inverter = manifest.cells.iter().find(|cell| cell.name == "lr_sc__inv_1").unwrap();
        assert_eq!((inverter.wells.as_str(), inverter.liberty), ("logic", true));
    }

    #[test]
    fn garbled_manifest_names_file_and_line() {
        let text = MANIFEST.replacen("[views]", "[views", 1);
        let error = Manifest::parse(&text, "lr_sc.toml", &kit).unwrap_err().to_string();
        assert!(error.starts_with("manifest lr_sc.toml is not valid: line"), "{error}");
    }

    #[test]
    fn unknown_key_and_missing_key_fail() {
        let text = MANIFEST.replacen("[views]", "[views]\ndef = \"x\"", 1);
        let error = Manifest::parse(&text, "m.toml", &kit).unwrap_err().to_string();
        assert!(error.contains("unknown field `def`"), "{error}");
        let text = MANIFEST.replacen("template = ", "old_template = ", 1);
        let error = Manifest::parse(&text, "m.toml", &kit).unwrap_err().to_string();
        assert!(error.contains("template"), "{error}");
    }

    #[test]
    fn unset_variable_is_named() {
        let error = Manifest::parse(MANIFEST, "m.toml", &|_| None).unwrap_err().to_string();
        assert!(error.contains("$PDK_ROOT, which is not set"), "{error}");
        assert_eq!(expand("${A}/x/$B_2.lef", &|name| Some(name.to_lowercase())).unwrap(), "a/x/b_2.lef");
        assert!(expand("$", &|_| Some(String::new())).is_err());
    }

    #[test]
    fn signoff_report_reads_back_its_value() {
        let text = MANIFEST.replace("signoff_report = \"build/signoff/lucidrows/report.json\"", "signoff_report = \"x/report.json\"");
        assert_ne!(text, MANIFEST);
        let manifest = Manifest::parse(&text, "m.toml", &kit).unwrap();
        assert_eq!(manifest.signoff_report, Some(PathBuf::from("x/report.json")));
        let text = MANIFEST.replace("signoff_report = \"build/signoff/lucidrows/report.json\"", "signoff_report = \"$NOKIT_REPORTS/report.json\"");
        let error = Manifest::parse(&text, "m.toml", &kit).unwrap_err().to_string();
        assert_eq!(error, "manifest m.toml: signoff_report: '$NOKIT_REPORTS/report.json' names $NOKIT_REPORTS, which is not set");
    }

    #[test]
    fn lambda_must_be_whole_nanometres() {
        for value in ["nan", "0.0", "-0.01", "0.0105", "inf"] {
            let text = MANIFEST.replace("mag_lambda_um = 0.01", &format!("mag_lambda_um = {value}"));
            let error = Manifest::parse(&text, "m.toml", &kit).unwrap_err().to_string();
            assert!(error.contains("is not a whole number of nanometres"), "{value}: {error}");
        }
    }

    #[test]
    fn arrays_need_known_neighbours_once_each_and_no_signoff_report() {
        let library = include_str!("../../../libraries/sky130_fd_sc_hd.toml");
        let manifest = Manifest::parse(library, "kit.toml", &kit).unwrap();
        assert_eq!(manifest.arrays.as_ref().unwrap().neighbours, ["sky130_fd_sc_hd__inv_1"]);
        assert_eq!(manifest.cells.len(), 437);
        let twice = library.replace(r#"neighbours = ["sky130_fd_sc_hd__inv_1"]"#, r#"neighbours = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_1"]"#);
        let error = Manifest::parse(&twice, "kit.toml", &kit).unwrap_err().to_string();
        assert_eq!(error, "manifest kit.toml: arrays.neighbours names sky130_fd_sc_hd__inv_1 twice (entry 2)");
        let unknown = library.replace(r#"neighbours = ["sky130_fd_sc_hd__inv_1"]"#, r#"neighbours = ["nokit__inv_1"]"#);
        let error = Manifest::parse(&unknown, "kit.toml", &kit).unwrap_err().to_string();
        assert_eq!(error, "manifest kit.toml: arrays.neighbours names nokit__inv_1, which is not a listed cell");
        let both = library.replace("rows = [", "signoff_report = \"report.json\"\nrows = [");
        let error = Manifest::parse(&both, "kit.toml", &kit).unwrap_err().to_string();
        assert!(error.contains("names both a signoff_report and [arrays]"), "{error}");
    }

    #[test]
    fn twice_listed_cell_fails() {
        let text = format!("{MANIFEST}\n[[cell]]\nname = \"lr_sc__inv_1\"\n");
        let error = Manifest::parse(&text, "m.toml", &kit).unwrap_err().to_string();
        assert!(error.contains("cell lr_sc__inv_1 is listed twice"), "{error}");
    }
}
