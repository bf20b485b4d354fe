use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

use anyhow::{bail, Result};
use geometry::layer;

/// The programs of one round trip and where they find their set-up.
pub struct Tools {
    pub magic: String,
    pub magicrc: PathBuf,
    pub python: String,
    pub xor_script: PathBuf,
}

/// One layer's XOR, areas in square nanometres and the box in nanometres.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct LayerXor {
    pub layer: i16,
    pub datatype: i16,
    pub area: i64,
    pub ours_only: i64,
    pub magic_only: i64,
    pub first: Option<[i64; 4]>,
}

impl LayerXor {
    pub fn name(&self) -> String {
        match layer::by_number(self.layer, self.datatype) {
            Some(known) => format!("{} ({}/{})", known.name, self.layer, self.datatype),
            None => format!("{}/{}", self.layer, self.datatype),
        }
    }

    pub fn describe(&self) -> String {
        let um2 = |area: i64| area as f64 * 1e-6;
        let um = |value: i64| value as f64 * 1e-3;
        let [x0, y0, x1, y1] = self.first.unwrap_or_default();
        format!(
            "{} differs by {:.6} um2 ({:.6} only in ours, {:.6} only in Magic's), first box ({:.3}, {:.3}) to ({:.3}, {:.3}) um",
            self.name(), um2(self.area), um2(self.ours_only), um2(self.magic_only), um(x0), um(y0), um(x1), um(y1)
        )
    }
}

fn number<T: std::str::FromStr>(word: Option<&str>, line: &str) -> Result<T> {
    match word.and_then(|word| word.parse().ok()) {
        Some(value) => Ok(value),
        None => bail!("unparsed line of the XOR script: {line}"),
    }
}

/// Reads the XOR script's report; every line must parse and the count line must agree.
pub fn parse_xor(text: &str) -> Result<Vec<LayerXor>> {
    let mut layers = Vec::new();
    let mut compared = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["layer", pair, "same", "area", area] => {
                let (number_text, datatype_text) = pair.split_once('/').unwrap_or(("", ""));
                number::<i64>(Some(area), line)?;
                layers.push(LayerXor { layer: number(Some(number_text), line)?, datatype: number(Some(datatype_text), line)?, area: 0, ours_only: 0, magic_only: 0, first: None });
            }
            ["layer", pair, "differs", "area", area, "ours_only", ours, "magic_only", theirs, "first", x0, y0, x1, y1] => {
                let (number_text, datatype_text) = pair.split_once('/').unwrap_or(("", ""));
                let area: i64 = number(Some(area), line)?;
                if area <= 0 {
                    bail!("XOR script reports a difference of no area: {line}");
                }
                layers.push(LayerXor {
                    layer: number(Some(number_text), line)?,
                    datatype: number(Some(datatype_text), line)?,
                    area,
                    ours_only: number(Some(ours), line)?,
                    magic_only: number(Some(theirs), line)?,
                    first: Some([number(Some(x0), line)?, number(Some(y0), line)?, number(Some(x1), line)?, number(Some(y1), line)?]),
                });
            }
            ["compared", count, "layers"] => compared = Some(number::<usize>(Some(count), line)?),
            ["error:", ..] => bail!("XOR script: {line}"),
            _ => bail!("unparsed line of the XOR script: {line}"),
        }
    }
    match compared {
        None => bail!("XOR script printed no 'compared' line"),
        Some(count) if count != layers.len() => bail!("XOR script compared {count} layers but reported {}", layers.len()),
        Some(0) => bail!("XOR script found no layer with shapes"),
        Some(_) => Ok(layers),
    }
}

fn run(program: &str, arguments: &[&str], folder: &Path, log: &Path, what: &str) -> Result<String> {
    let output = Command::new(program).args(arguments).current_dir(folder).output();
    let output = match output {
        Ok(output) => output,
        Err(error) => bail!("{what} did not start ({program}: {error})"),
    };
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text += &String::from_utf8_lossy(&output.stderr);
    fs::write(log, &text)?;
    if !output.status.success() {
        bail!("{what} failed ({program}, {}), see {}", output.status, log.display());
    }
    Ok(String::from_utf8_lossy(&output.stdout).into_owned())
}

/// Magic reads the cell's .mag and writes GDS, then KLayout XORs that against the core's GDS.
pub fn round_trip(cell: &str, mag_folder: &Path, gds_folder: &Path, run_folder: &Path, tools: &Tools) -> Result<Vec<LayerXor>> {
    let mag = mag_folder.join(format!("{cell}.mag"));
    let ours = gds_folder.join(format!("{cell}.gds"));
    for needed in [&mag, &ours] {
        if !needed.is_file() {
            bail!("{} is missing", needed.display());
        }
    }
    if !tools.magicrc.is_file() {
        bail!("Magic's start-up file {} is missing", tools.magicrc.display());
    }
    if !tools.xor_script.is_file() {
        bail!("XOR script {} is missing", tools.xor_script.display());
    }
    let folder = run_folder.join(cell);
    if folder.exists() {
        fs::remove_dir_all(&folder)?;
    }
    fs::create_dir_all(&folder)?;
    let written = folder.join(format!("{cell}.gds"));
    let script = folder.join("write_gds.tcl");
    fs::write(&script, format!(
        "addpath {}\nload {cell}\ngds write {}\nquit -noprompt\n",
        fs::canonicalize(mag_folder)?.display(),
        written.file_name().unwrap().to_string_lossy()
    ))?;

    // Magic carries on past a missing cell or an unknown type, so its log is read as well
    let magicrc = fs::canonicalize(&tools.magicrc)?;
    let log = folder.join("magic.log");
    run(&tools.magic, &["-dnull", "-noconsole", "-rcfile", &magicrc.to_string_lossy(), "write_gds.tcl"], &folder, &log, "Magic")?;
    let text = fs::read_to_string(&log)?;
    let wanted = [format!("Cell {cell} read from"), format!("Generating output for cell {cell}")];
    for line in &wanted {
        if !text.contains(line.as_str()) {
            bail!("Magic's log {} lacks '{line}'", log.display());
        }
    }
    for fault in ["Unrecognized", "couldn't be read", "rror", "nknown"] {
        if let Some(line) = text.lines().find(|line| line.contains(fault)) {
            bail!("Magic: {}", line.trim());
        }
    }
    if !written.is_file() {
        bail!("Magic wrote no GDS for {cell}");
    }

    let ours = fs::canonicalize(&ours)?;
    let xor_log = folder.join("xor.log");
    let script = fs::canonicalize(&tools.xor_script)?;
    let report = run(&tools.python, &[&script.to_string_lossy(), cell, &ours.to_string_lossy(), &written.file_name().unwrap().to_string_lossy()], &folder, &xor_log, "KLayout XOR")?;
    parse_xor(&report)
}

/// Round trips of many cells on up to `jobs` workers, each in its own run folder; results in the cells' order.
pub fn round_trips(cells: &[String], mag_folder: &Path, gds_folder: &Path, run_folder: &Path, tools: &Tools, jobs: usize) -> Vec<(String, Result<Vec<LayerXor>>)> {
    let queue = Mutex::new((0..cells.len()).rev().collect::<Vec<_>>());
    let results = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..jobs.clamp(1, cells.len().max(1)) {
            scope.spawn(|| loop {
                let Some(index) = queue.lock().unwrap().pop() else { break };
                let outcome = round_trip(&cells[index], mag_folder, gds_folder, run_folder, tools);
                results.lock().unwrap().push((index, outcome));
            });
        }
    });
    let mut results = results.into_inner().unwrap();
    results.sort_by_key(|(index, _)| *index);
    results.into_iter().map(|(index, outcome)| (cells[index].clone(), outcome)).collect()
}

/// Prints one line per cell, and a line per differing layer; an error when any cell is not clean.
pub fn report(results: &[(String, Result<Vec<LayerXor>>)]) -> Result<()> {
    let mut clean = 0;
    for (cell, outcome) in results {
        match outcome {
            Ok(layers) if layers.iter().all(|layer| layer.area == 0) => {
                clean += 1;
                println!("{cell}: empty XOR on {} layers", layers.len());
            }
            Ok(layers) => {
                for layer in layers.iter().filter(|layer| layer.area > 0) {
                    println!("{cell}: {}", layer.describe());
                }
            }
            Err(error) => println!("{cell}: round trip failed: {error:#}"),
        }
    }
    println!("roundtrip: {clean} of {} cells with an empty XOR", results.len());
    if clean != results.len() || results.is_empty() {
        bail!("round trip is not clean");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CLEAN: &str = "layer 67/20 same area 1504825\nlayer 95/20 same area 510600\ncompared 2 layers\n";

    #[test]
    fn clean_report_reads() {
        let layers = parse_xor(CLEAN).unwrap();
        assert_eq!(layers.len(), 2);
        assert!(layers.iter().all(|layer| layer.area == 0));
        assert_eq!(layers[1].name(), "npc (95/20)");
    }

    #[test]
    fn difference_names_layer_and_box() {
        let text = "layer 95/20 differs area 373700 ours_only 373700 magic_only 0 first 0 745 55 1115\ncompared 1 layers\n";
        let layers = parse_xor(text).unwrap();
        assert_eq!(layers[0].describe(), "npc (95/20) differs by 0.373700 um2 (0.373700 only in ours, 0.000000 only in Magic's), first box (0.000, 0.745) to (0.055, 1.115) um");
        let unknown = LayerXor { layer: 1, datatype: 0, area: 25, ours_only: 0, magic_only: 25, first: Some([0, 0, 5, 5]) };
        assert!(unknown.describe().starts_with("1/0 differs"));
    }

    #[test]
    fn garbled_short_or_miscounted_reports_fail() {
        assert!(parse_xor("layer 67/2x same area 10\ncompared 1 layers\n").unwrap_err().to_string().contains("unparsed"));
        assert!(parse_xor("layer 67/20 same area 10\n").unwrap_err().to_string().contains("no 'compared' line"));
        assert!(parse_xor("layer 67/20 same area 10\ncompared 2 layers\n").unwrap_err().to_string().contains("compared 2 layers but reported 1"));
        assert!(parse_xor("compared 0 layers\n").is_err());
        assert!(parse_xor("error: lr.gds holds no cell lr\n").unwrap_err().to_string().contains("holds no cell"));
        assert!(parse_xor("layer 67/20 differs area 0 ours_only 0 magic_only 0 first 0 0 5 5\ncompared 1 layers\n").is_err());
        assert!(parse_xor("").is_err());
    }

    #[test]
    fn report_fails_on_any_unclean_cell_in_either_order() {
        let clean = || Ok(parse_xor(CLEAN).unwrap());
        let broken = || Err(anyhow::anyhow!("Magic wrote no GDS for lr_b"));
        assert!(report(&[("lr_a".into(), clean()), ("lr_b".into(), broken())]).is_err());
        assert!(report(&[("lr_b".into(), broken()), ("lr_a".into(), clean())]).is_err());
        assert!(report(&[("lr_a".into(), clean())]).is_ok());
        assert!(report(&[]).is_err());
    }
}
