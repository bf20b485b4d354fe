//! Our GDS and LEF readers on any file, and their speed against KLayout on the same GDS.

use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use anyhow::{bail, Context, Result};
use geometry::{gds_read, lef_read};

/// Reads of each file per figure, for both our readers and KLayout.
pub const REPEATS: usize = 20;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Gds,
    Lef,
}

pub fn kind_of(path: &Path) -> Result<Kind> {
    let extension = path.extension().and_then(|extension| extension.to_str()).unwrap_or("").to_ascii_lowercase();
    match extension.as_str() {
        "gds" | "gds2" | "gdsii" => Ok(Kind::Gds),
        "lef" | "tlef" => Ok(Kind::Lef),
        _ => bail!("{}: not a GDS (.gds, .gds2, .gdsii) or LEF (.lef, .tlef) file", path.display()),
    }
}

/// A count with its noun, singular for one.
fn counted(count: usize, noun: &str) -> String {
    format!("{count} {noun}{}", if count == 1 { "" } else { "s" })
}

/// What `read` prints for one file: a line of counts, then a line for each value that is not a whole number
/// of nanometres.
pub fn describe(path: &Path) -> Result<String> {
    let mut lines = Vec::new();
    match kind_of(path)? {
        Kind::Gds => {
            let library = gds_read::read_file(path)?;
            lines.push(format!("{}: GDS, {}, {}", path.display(), library.reader, counted(library.structures.len(), "structure")));
            for value in &library.off_nanometre {
                lines.push(format!(
                    "{}: byte {}: {} value {} in structure {} is {} um, not a whole number of nanometres",
                    path.display(),
                    value.offset,
                    value.record,
                    value.units,
                    value.structure,
                    trimmed(value.microns)
                ));
            }
        }
        Kind::Lef => {
            let library = lef_read::read_file(path)?;
            lines.push(format!(
                "{}: LEF, {}, {}, {}, {}",
                path.display(),
                library.reader,
                counted(library.layers.len(), "layer"),
                counted(library.sites.len(), "site"),
                counted(library.macros.len(), "macro")
            ));
            for (cell, value) in library.all_rounded() {
                let inside = cell.map(|name| format!(" in MACRO {name}")).unwrap_or_default();
                lines.push(format!("{}: line {}: {} um{inside} is not a whole number of nanometres, held as {} nm", path.display(), value.line, value.value, value.held()));
            }
        }
    }
    Ok(lines.join("\n"))
}

/// Microns to the picometre, without trailing zeros.
fn trimmed(microns: f64) -> String {
    let text = format!("{microns:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Prints one line for each file that reads, and fails when any does not.
pub fn read_files(paths: &[PathBuf]) -> Result<()> {
    if paths.is_empty() {
        bail!("no file to read");
    }
    let mut failed = 0;
    for path in paths {
        match describe(path) {
            Ok(line) => println!("{line}"),
            Err(error) => {
                eprintln!("{error}");
                failed += 1;
            }
        }
    }
    if failed > 0 {
        bail!("{failed} of {} files could not be read", paths.len());
    }
    Ok(())
}

/// What one reader did with one file: its count, the mean time of a read and the reader used.
#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub count: usize,
    pub seconds: f64,
    pub reader: String,
}

fn timed<T>(read: impl Fn() -> Result<T>) -> Result<(T, f64)> {
    let start = Instant::now();
    let mut last = None;
    for _ in 0..REPEATS {
        last = Some(read()?);
    }
    let seconds = start.elapsed().as_secs_f64() / REPEATS as f64;
    Ok((last.expect("REPEATS is at least one"), seconds))
}

pub fn our_gds(gds: &Path) -> Result<Timing> {
    let (library, seconds) = timed(|| Ok(gds_read::read_file(gds)?))?;
    Ok(Timing { count: library.structures.len(), seconds, reader: library.reader.to_string() })
}

pub fn our_lef(lef: &Path) -> Result<Timing> {
    let (library, seconds) = timed(|| Ok(lef_read::read_file(lef)?))?;
    Ok(Timing { count: library.macros.len(), seconds, reader: library.reader.to_string() })
}

/// Our own parsers alone on the same files, which must give the very libraries that gds21 and lef21 give.
pub fn own_parsers_agree(gds: &Path, lef: &Path) -> Result<(Timing, Timing)> {
    let bytes = std::fs::read(gds).with_context(|| format!("reading {}", gds.display()))?;
    let text = std::fs::read_to_string(lef).with_context(|| format!("reading {}", lef.display()))?;
    let crate_gds = gds_read::with_gds21(&bytes).map_err(|refusal| anyhow::anyhow!("{}: gds21 refused it: {refusal}", gds.display()))?;
    let crate_lef = lef_read::with_lef21(lef).map_err(|refusal| anyhow::anyhow!("{}: lef21 refused {refusal}", lef.display()))?;
    let (mut own_gds, gds_seconds) = timed(|| gds_read::with_own_reader(&bytes).map_err(|fault| anyhow::anyhow!("{}: {fault:?}", gds.display())))?;
    let (mut own_lef, lef_seconds) = timed(|| lef_read::with_own_reader(&text).map_err(|fault| anyhow::anyhow!("{}: {fault:?}", lef.display())))?;
    let own = own_gds.reader.to_string();
    own_gds.reader = crate_gds.reader.clone();
    own_lef.reader = crate_lef.reader.clone();
    if own_gds != crate_gds {
        bail!("{}: our own GDS parser and gds21 read different libraries", gds.display());
    }
    if own_lef != crate_lef {
        bail!("{}: our own LEF parser and lef21 read different libraries", lef.display());
    }
    Ok((
        Timing { count: own_gds.structures.len(), seconds: gds_seconds, reader: own.clone() },
        Timing { count: own_lef.macros.len(), seconds: lef_seconds, reader: own },
    ))
}

/// Runs the timing script (tools/bench_read.py) with the given Python, which must have the klayout module.
pub fn klayout_gds(gds: &Path, klayout_python: &str, script: &Path) -> Result<Timing> {
    if !script.is_file() {
        bail!("timing script {} is missing", script.display());
    }
    let output = Command::new(klayout_python)
        .arg(script)
        .arg(gds)
        .arg(REPEATS.to_string())
        .output()
        .with_context(|| format!("running {klayout_python} {}", script.display()))?;
    if !output.status.success() {
        bail!("KLayout read of {} failed ({}): {}", gds.display(), output.status, String::from_utf8_lossy(&output.stderr).trim());
    }
    let stdout = String::from_utf8_lossy(&output.stdout);
    let words: Vec<&str> = stdout.split_whitespace().collect();
    let parsed = match words.as_slice() {
        ["structures", count, "seconds", seconds] => count.parse::<usize>().ok().zip(seconds.parse::<f64>().ok()),
        _ => None,
    };
    let Some((count, seconds)) = parsed else {
        bail!("{} printed `{}`, not `structures N seconds S`", script.display(), stdout.trim());
    };
    Ok(Timing { count, seconds, reader: "KLayout".into() })
}

/// Times our readers on a GDS and a LEF file and KLayout on the same GDS, in this one run.
pub fn bench_read(gds: &Path, lef: &Path, klayout_python: &str, script: &Path) -> Result<()> {
    let build = if cfg!(debug_assertions) { "debug" } else { "release" };
    let ours = our_gds(gds)?;
    let lef_timing = our_lef(lef)?;
    let (own_gds, own_lef) = own_parsers_agree(gds, lef)?;
    let klayout = klayout_gds(gds, klayout_python, script)?;

    println!("{build} build, mean of {REPEATS} reads each");
    println!("ours    {}: {} structures, {:.4} s, {}", gds.display(), ours.count, ours.seconds, ours.reader);
    println!("ours    {}: {} structures, {:.4} s, our own parser alone, same library", gds.display(), own_gds.count, own_gds.seconds);
    println!("ours    {}: {} macros, {:.4} s, {}", lef.display(), lef_timing.count, lef_timing.seconds, lef_timing.reader);
    println!("ours    {}: {} macros, {:.4} s, our own parser alone, same library", lef.display(), own_lef.count, own_lef.seconds);
    println!("KLayout {}: {} structures, {:.4} s", gds.display(), klayout.count, klayout.seconds);

    if ours.count == 0 {
        bail!("{}: no structure was read", gds.display());
    }
    if ours.count != klayout.count {
        bail!("{}: we read {} structures, KLayout {}", gds.display(), ours.count, klayout.count);
    }
    if klayout.seconds <= 0.0 {
        bail!("KLayout read {} in no measurable time, so there is no ratio", gds.display());
    }
    println!("GDS read time ours/KLayout: {:.2}", ours.seconds / klayout.seconds);
    println!("GDS read time of our own parser/KLayout: {:.2}", own_gds.seconds / klayout.seconds);
    Ok(())
}
