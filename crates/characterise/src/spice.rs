use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::corner::Corner;

#[derive(Debug, thiserror::Error)]
pub enum SpiceError {
    #[error("{path}: {reason}")]
    File { path: PathBuf, reason: String },
    #[error("ngspice on {deck}: {reason}")]
    Run { deck: PathBuf, reason: String },
    #[error("{path}: {reason}")]
    Measure { path: PathBuf, reason: String },
}

/// Settings of ngspice as `signoff` gives them, so that both simulate the same circuit the same way.
pub const SPICEINIT: &str = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n";

pub fn kit_models(pdk_root: &Path) -> Result<PathBuf, SpiceError> {
    let path = pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !path.is_file() {
        return Err(SpiceError::File { path, reason: "the kit's combined models are missing".to_string() });
    }
    Ok(path)
}

/// The lines of one `.lib` section of the kit's model file, with its includes made absolute.
///
/// ngspice takes several seconds to find a section through `.lib`, against a fraction of a second
/// for the same files included one by one.
pub fn section(models: &Path, name: &str) -> Result<String, SpiceError> {
    let text = fs::read_to_string(models).map_err(|error| SpiceError::File { path: models.to_path_buf(), reason: error.to_string() })?;
    let folder = models.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    let mut lines = String::new();
    for line in text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.as_slice() {
            [keyword, section] if keyword.eq_ignore_ascii_case(".lib") && *section == name => inside = true,
            [keyword, section] if keyword.eq_ignore_ascii_case(".endl") && *section == name && inside => return Ok(lines),
            [keyword, file] if inside && keyword.eq_ignore_ascii_case(".include") => {
                lines.push_str(&format!(".include \"{}\"\n", folder.join(file.trim_matches('"')).display()));
            }
            _ if inside && !line.trim_start().starts_with('*') && !line.trim().is_empty() => {
                lines.push_str(line);
                lines.push('\n');
            }
            _ => {}
        }
    }
    Err(SpiceError::File { path: models.to_path_buf(), reason: format!("no complete .lib section {name}") })
}

/// Deck head: models of the corner's process, temperature and the cell's extracted netlist.
pub fn head(title: &str, corner: &Corner, models: &str, netlist: &Path) -> String {
    format!(
        "* {title}\n{models}.temp {}\n.option seed=1\n.include \"{}\"\n",
        corner.temp,
        std::path::absolute(netlist).unwrap_or_else(|_| netlist.to_path_buf()).display()
    )
}

/// Port names of a subcircuit, in order, from its `.subckt` line.
pub fn subckt_ports(netlist: &Path, cell: &str) -> Result<Vec<String>, SpiceError> {
    let text = fs::read_to_string(netlist).map_err(|error| SpiceError::File { path: netlist.to_path_buf(), reason: format!("{error}; run `make extract` first") })?;
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        match line.strip_prefix('+') {
            Some(rest) if !lines.is_empty() => lines.last_mut().expect("checked").push_str(&format!(" {rest}")),
            _ => lines.push(line.to_string()),
        }
    }
    for line in &lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() >= 2 && fields[0].eq_ignore_ascii_case(".subckt") && fields[1] == cell {
            return Ok(fields[2..].iter().filter(|field| !field.contains('=')).map(|field| field.to_string()).collect());
        }
    }
    Err(SpiceError::File { path: netlist.to_path_buf(), reason: format!("no .subckt {cell}") })
}

/// Runs one deck in its own folder with one thread, and returns what ngspice printed.
pub fn run(folder: &Path, name: &str, deck: &str) -> Result<String, SpiceError> {
    fs::create_dir_all(folder).map_err(|error| SpiceError::File { path: folder.to_path_buf(), reason: error.to_string() })?;
    let deck_path = folder.join(format!("{name}.sp"));
    let write = |path: &Path, text: &str| fs::write(path, text).map_err(|error| SpiceError::File { path: path.to_path_buf(), reason: error.to_string() });
    write(&folder.join(".spiceinit"), SPICEINIT)?;
    write(&deck_path, deck)?;
    let output = Command::new("ngspice")
        .args(["-b", &format!("{name}.sp")])
        .current_dir(folder)
        .env_remove("SPICE_SCRIPTS")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| SpiceError::Run { deck: deck_path.clone(), reason: format!("ngspice could not start ({error})") })?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    write(&folder.join(format!("{name}.log")), &text)?;
    if !output.status.success() {
        return Err(SpiceError::Run { deck: deck_path, reason: format!("exit status {}; see {name}.log", output.status) });
    }
    for line in text.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with("error") || lower.contains("fatal") || lower.contains("timestep too small") || lower.contains("could not find a valid modelname") {
            return Err(SpiceError::Run { deck: deck_path, reason: line.trim().to_string() });
        }
    }
    Ok(text)
}

/// The figures that a deck printed as `name = number`, each of the expected names exactly once.
pub fn measurements(output: &str, expected: &[String], source: &Path) -> Result<BTreeMap<String, f64>, SpiceError> {
    let mut found: BTreeMap<String, f64> = BTreeMap::new();
    for line in output.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        if !expected.iter().any(|wanted| wanted == name) {
            continue;
        }
        let text = value.split_whitespace().next().unwrap_or("");
        let number: f64 = text.parse().map_err(|_| SpiceError::Measure { path: source.to_path_buf(), reason: format!("{name} is garbled: '{}'", line.trim()) })?;
        if !number.is_finite() {
            return Err(SpiceError::Measure { path: source.to_path_buf(), reason: format!("{name} is not finite: '{}'", line.trim()) });
        }
        if found.insert(name.to_string(), number).is_some() {
            return Err(SpiceError::Measure { path: source.to_path_buf(), reason: format!("{name} is printed twice") });
        }
    }
    if let Some(missing) = expected.iter().find(|name| !found.contains_key(*name)) {
        return Err(SpiceError::Measure { path: source.to_path_buf(), reason: format!("no line gives {missing}") });
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn reads_each_expected_figure() {
        let output = "Circuit: leakage\nleak_0 = 5.707000e-12\nleak_1 = 3.626e-12\nother = 2\n";
        let found = measurements(output, &names(&["leak_0", "leak_1"]), Path::new("leakage.log")).unwrap();
        assert_eq!(found["leak_1"], 3.626e-12);
    }

    #[test]
    fn garbled_figure_fails_with_the_file() {
        let output = "leak_0 = 5.7e-12\nleak_1 = nan.x\n";
        let error = measurements(output, &names(&["leak_0", "leak_1"]), Path::new("build/leakage.log")).unwrap_err();
        assert!(error.to_string().contains("build/leakage.log") && error.to_string().contains("leak_1"), "{error}");
    }

    #[test]
    fn missing_figure_fails_with_the_file() {
        let output = "leak_0 = 5.7e-12\n";
        let error = measurements(output, &names(&["leak_0", "leak_1"]), Path::new("build/leakage.log")).unwrap_err();
        assert!(error.to_string().contains("build/leakage.log") && error.to_string().contains("no line gives leak_1"), "{error}");
    }

    #[test]
    fn section_includes_become_absolute() {
        let folder = tempfile::tempdir().unwrap();
        let models = folder.path().join("kit.lib.spice");
        fs::write(&models, "* kit\n.lib ff\n.include ff.spice\n.endl ff\n.lib tt\n.param corner_factor=1\n* note\n.include continuous/tt.spice\n.endl tt\n").unwrap();
        let text = section(&models, "tt").unwrap();
        assert_eq!(text, format!(".param corner_factor=1\n.include \"{}\"\n", folder.path().join("continuous/tt.spice").display()));
        assert!(section(&models, "sf").is_err());
        fs::write(&models, ".lib tt\n.include a.spice\n").unwrap();
        assert!(section(&models, "tt").is_err(), "a section with no .endl must fail");
    }

    #[test]
    fn missing_netlist_fails_with_its_name() {
        let error = subckt_ports(Path::new("build/extracted/nokit_inv_1.spice"), "nokit_inv_1").unwrap_err();
        assert!(error.to_string().contains("build/extracted/nokit_inv_1.spice"), "{error}");
    }

    #[test]
    fn ports_come_from_the_subckt_line() {
        let file = tempfile::NamedTempFile::new().unwrap();
        fs::write(file.path(), "* x\n.subckt other P Q\n.ends\n.subckt lr_sc__inv_1 A VGND\n+ VNB VPB VPWR Y\nX0 Y A VGND VNB n w=1 l=1\n.ends\n").unwrap();
        assert_eq!(subckt_ports(file.path(), "lr_sc__inv_1").unwrap(), names(&["A", "VGND", "VNB", "VPB", "VPWR", "Y"]));
        assert!(subckt_ports(file.path(), "lr_sc__stinv_1").is_err());
    }
}
