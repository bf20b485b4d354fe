use std::fs;
use std::path::Path;

use serde::Deserialize;

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Deserialize)]
struct Limits {
    #[serde(default)]
    corner: Vec<Corner>,
}

#[derive(Debug, thiserror::Error)]
pub enum CornerError {
    #[error("{path}: {reason}")]
    Read { path: String, reason: String },
    #[error("{path} has no corner named {name}; it has {known}")]
    Unknown { path: String, name: String, known: String },
}

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// Reads one [[corner]] of the specification's limits file.
pub fn load(path: &Path, name: &str) -> Result<Corner, CornerError> {
    let shown = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|error| CornerError::Read { path: shown.clone(), reason: error.to_string() })?;
    let limits: Limits = toml::from_str(&text).map_err(|error| CornerError::Read { path: shown.clone(), reason: error.to_string() })?;
    let known = limits.corner.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>().join(", ");
    let corner = limits
        .corner
        .iter()
        .find(|corner| corner.name == name)
        .cloned()
        .ok_or_else(|| CornerError::Unknown { path: shown.clone(), name: name.to_string(), known })?;
    if !PROCESSES.contains(&corner.process.as_str()) {
        return Err(CornerError::Read { path: shown, reason: format!("corner {name} has process '{}', not one of {}", corner.process, PROCESSES.join(", ")) });
    }
    if !(corner.vdd > 0.0) {
        return Err(CornerError::Read { path: shown, reason: format!("corner {name} has a supply of {} V", corner.vdd) });
    }
    Ok(corner)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn write(text: &str) -> tempfile::NamedTempFile {
        let file = tempfile::NamedTempFile::new().unwrap();
        fs::write(file.path(), text).unwrap();
        file
    }

    #[test]
    fn reads_the_named_corner() {
        let file = write("kind = \"cells\"\n[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25\n[[corner]]\nname = \"ss_100C_1v60\"\nprocess = \"ss\"\nvdd = 1.6\ntemp = 100\n");
        let corner = load(file.path(), "ss_100C_1v60").unwrap();
        assert_eq!((corner.process.as_str(), corner.vdd, corner.temp), ("ss", 1.6, 100.0));
    }

    #[test]
    fn unknown_corner_and_process_fail() {
        let file = write("[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25\n");
        let error = load(file.path(), "nokit_corner").unwrap_err();
        assert!(error.to_string().contains("tt_025C_1v80"), "{error}");
        let file = write("[[corner]]\nname = \"odd\"\nprocess = \"xx\"\nvdd = 1.8\ntemp = 25\n");
        assert!(load(file.path(), "odd").is_err());
    }

    #[test]
    fn missing_file_fails_with_its_name() {
        let error = load(Path::new("/nonexistent/limits.toml"), "tt_025C_1v80").unwrap_err();
        assert!(error.to_string().contains("/nonexistent/limits.toml"), "{error}");
    }
}
