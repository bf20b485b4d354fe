use std::fs;
use std::time::Instant;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use geometry::{gds, lef, mag, Template};

mod read;
mod roundtrip;

#[derive(Parser)]
#[command(name = "lucidrows", about = "Quality kit and generators of the lr_sc standard-cell library")]
struct Cli {
    /// Row template
    #[arg(long, default_value = "template/lr_sc.toml")]
    template: PathBuf,
    /// Folder for built views
    #[arg(long, default_value = "build")]
    out: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Draws cells into OUT/gds/CELL.gds, OUT/lef/CELL.lef and OUT/mag/CELL.mag (every cell with a generator when none is named)
    Draw { cells: Vec<String> },
    /// Magic writes GDS from OUT/mag/CELL.mag and KLayout XORs it against OUT/gds/CELL.gds, in OUT/roundtrip/CELL
    Roundtrip {
        /// Cells at once, one worker each (the machine's cores when not given)
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "magic")]
        magic: String,
        /// Magic's start-up file (the kit's sky130A.magicrc under PDK_ROOT when not given)
        #[arg(long)]
        magicrc: Option<PathBuf>,
        /// Python with the klayout module
        #[arg(long, env = "PYTHON_EXE", default_value = "python3")]
        python: String,
        #[arg(long, default_value = "tools/roundtrip_xor.py")]
        xor_script: PathBuf,
        cells: Vec<String>,
    },
    /// Runs the kit's checks on a library manifest into OUT/qa/LIBRARY/verdicts.json and summary.txt; fails on any failing verdict
    Check {
        manifest: PathBuf,
        /// Fail also when a verdict did not run, naming each, as `make check` needs: there the sign-off report has just
        /// been written, so a check without a result is a fault of the run
        #[arg(long)]
        every_check: bool,
        /// Report the verdicts and exit 0 whatever they hold; fail only where the run could not read its inputs, as
        /// for a library whose findings are reported and never gated
        #[arg(long, conflicts_with = "every_check")]
        report_only: bool,
    },
    /// Writes the abutted arrays that the manifest's [arrays] names as a row description, for DRC
    Arrays { manifest: PathBuf },
    /// Reads GDS and LEF files and prints the reader used and what each holds
    Read { files: Vec<PathBuf> },
    /// Times our readers on a GDS and a LEF file, and KLayout on the same GDS
    BenchRead {
        #[arg(long)]
        gds: PathBuf,
        #[arg(long)]
        lef: PathBuf,
        /// Python with the klayout module
        #[arg(long, env = "PYTHON_EXE", default_value = "python3")]
        python: String,
        #[arg(long, default_value = "tools/bench_read.py")]
        script: PathBuf,
    },
    /// Times the whole check of a library against KLayout reading the library's GDS in the same run
    BenchQa {
        manifest: PathBuf,
        /// Python with the klayout module
        #[arg(long, env = "PYTHON_EXE", default_value = "python3")]
        python: String,
        #[arg(long, default_value = "tools/bench_read.py")]
        script: PathBuf,
    },
    /// Characterises extracted netlists at one corner into OUT/lib/lr_sc__CORNER.lib (every logic cell when none is named)
    Characterise {
        /// Corner of the specification's limits file
        #[arg(long)]
        corner: String,
        /// Specification with the corners
        #[arg(long, default_value = "signoff/lucidrows.limits.toml")]
        limits: PathBuf,
        /// Also simulates between the grid points, and writes how far the tables read there are off
        #[arg(long)]
        between: bool,
        cells: Vec<String>,
    },
    /// Delays after an opposite edge of the same input against those from the operating point, for every
    /// arc, side state and grid point, into a CSV file
    History {
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "signoff/lucidrows.limits.toml")]
        limits: PathBuf,
        /// Spacings (ns) from the end of the opposite edge's ramp to the start of the measured one, raised to the
        /// settle time of the characterisation runs at a load that needs longer; that settle time when none is given
        #[arg(long = "spacing", value_delimiter = ',')]
        spacings: Vec<f64>,
        /// One grid point (ns, pF) instead of the whole grid
        #[arg(long, num_args = 2, value_names = ["SLEW", "LOAD"])]
        point: Option<Vec<f64>>,
        /// Output file; OUT/characterise/CORNER/history.csv by default
        #[arg(long)]
        csv: Option<PathBuf>,
        cells: Vec<String>,
    },
    /// Writes OUT/verilog/CELL.v, each cell's model with specify delays from a Liberty file
    Verilog {
        #[arg(long, default_value = "lib/lr_sc__tt_025C_1v80.lib")]
        lib: PathBuf,
    },
    /// Writes OUT/doc/cell_tables.rst, the datasheet's tables of every cell at each Liberty corner
    Tables {
        /// Folder of the libraries lr_sc__CORNER.lib and reference__CORNER.lib, whose committed copies are in lib/
        #[arg(long, default_value = "lib")]
        libs: PathBuf,
    },
    /// Simulates a gate-level netlist through every input vector against the truth table of a reStructuredText document
    Truth {
        #[arg(long)]
        netlist: PathBuf,
        /// Module to simulate
        #[arg(long)]
        top: String,
        /// Document with the truth table as a simple table
        #[arg(long)]
        table: PathBuf,
        /// Title of the section that holds the table
        #[arg(long, default_value = "Truth table")]
        section: String,
        /// Folder of the cell models, MODELS/CELL/CELL.v
        #[arg(long, default_value = "cells")]
        models: PathBuf,
    },
    /// Holds every pin of a routed block's OpenSTA report to the Liberty's max_transition and max_capacitance
    BlockLimits {
        #[arg(default_value = "build/block/report.txt")]
        report: PathBuf,
    },
    /// Simulates the worst path of a routed block's OpenSTA report in ngspice on the extracted cells, wired as
    /// the Liberty times each arc, in OUT/block/path; fails when the path delay is more than 5% from OpenSTA's
    BlockPath {
        #[arg(default_value = "build/block/report.txt")]
        report: PathBuf,
        /// Liberty that the report was timed with
        #[arg(long, default_value = "lib/lr_sc__tt_025C_1v80.lib")]
        lib: PathBuf,
    },
}

/// Kit cells characterised beside ours for the datasheet, with their functions.
const REFERENCES: [(&str, &str); 1] = [("sky130_fd_sc_hd__inv_1", "!A")];

/// Index grid of every table: input slew (ns) by load (pF).
const SLEWS: [f64; 10] = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.48, 0.64, 0.96, 1.28];
const LOADS: [f64; 8] = [0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064];

/// Grid point of the specify delays in the timed Verilog views and the datasheet (0.08 ns, 0.004 pF).
const VERILOG_POINT: (usize, usize) = (3, 3);

/// What `make history` found at each corner, stated in the header of our Liberty files. Spacings run from
/// the end of the opposite edge's ramp to the start of the measured one.
const HISTORY_NOTES: [(&str, &str); 2] = [
    (
        "tt_025C_1v80",
        "Every table is taken from a settled operating point. When the same input had its opposite edge less than 32 ns earlier, \
         a delay can exceed its table by more than 5% or 2 ps. The worst case is lr_sc__staoi21_1 from A1 with Y rising, 9.9% slower \
         4.2 ns after that edge (20 ps, 0.5 fF). Every other arc stays within 5% once the edges are 4 ns plus 400 ns/pF of load \
         apart. See doc/datasheet.rst.",
    ),
    (
        "ss_100C_1v60",
        "Every table is taken from a settled operating point. When the same input had its opposite edge less than 16 ns earlier, \
         a delay can exceed its table by more than 5% or 2 ps. The worst cases are lr_sc__staoi21_1 from A1, 7.4% slower with Y rising \
         (20 ps, 0.5 fF) and 7.1% with Y falling (480 ps, 0.5 fF), and from A2 with Y falling, 5.2% slower (320 ps, 0.5 fF), 4.2 ns \
         after that edge. Every other arc stays within 4.7% once the edges are 4 ns plus 400 ns/pF of load apart. See doc/datasheet.rst.",
    ),
];

/// Corners with Liberty, in the datasheet's order.
const LIB_CORNERS: [&str; 2] = ["tt_025C_1v80", "ss_100C_1v60"];

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
}

fn read(path: &Path) -> Result<String> {
    fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))
}

/// Our logic cells: those with a generator and an assign in their model.
fn logic_cells() -> Vec<String> {
    cells::GENERATORS
        .iter()
        .map(|(name, _)| name.to_string())
        .filter(|name| fs::read_to_string(format!("cells/{name}/{name}.v")).is_ok_and(|text| text.contains("assign")))
        .collect()
}

fn source(name: &str, out: &Path) -> Result<characterise::Source> {
    let netlist = out.join("extracted").join(format!("{name}.spice"));
    if !netlist.is_file() {
        bail!("no extracted netlist {}; run `make extract`", netlist.display());
    }
    if let Some((_, function)) = REFERENCES.iter().find(|(cell, _)| *cell == name) {
        let lef = pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        let area = characterise::cell::lef_area(&read(&lef)?, name).map_err(|error| anyhow::anyhow!("{}: {error}", lef.display()))?;
        let function = characterise::function::Expr::parse_liberty(function).map_err(|error| anyhow::anyhow!("{name}: {error}"))?;
        return Ok(characterise::Source { name: name.to_string(), netlist, function, area });
    }
    let model = PathBuf::from(format!("cells/{name}/{name}.v"));
    let function = characterise::function::verilog_assign(&read(&model)?, "Y").map_err(|error| anyhow::anyhow!("{}: {error}", model.display()))?;
    let lef = PathBuf::from(format!("lef/{name}.lef"));
    let area = characterise::cell::lef_area(&read(&lef)?, name).map_err(|error| anyhow::anyhow!("{}: {error}", lef.display()))?;
    Ok(characterise::Source { name: name.to_string(), netlist, function, area })
}

fn characterise_corner(out: &Path, limits: &Path, corner_name: &str, between: bool, names: &[String]) -> Result<()> {
    let corner = characterise::corner::load(limits, corner_name)?;
    let models = characterise::spice::kit_models(&pdk_root())?;
    let grid = characterise::Grid { slews: SLEWS.to_vec(), loads: LOADS.to_vec() };
    let names: Vec<String> = if names.is_empty() { logic_cells() } else { names.to_vec() };
    let folder = out.join("characterise").join(&corner.name);
    let lib_folder = out.join("lib");
    fs::create_dir_all(&lib_folder).with_context(|| format!("creating {}", lib_folder.display()))?;

    let mut ours = Vec::new();
    let mut references = Vec::new();
    let references_wanted: Vec<String> = REFERENCES.iter().map(|(name, _)| name.to_string()).filter(|name| !names.contains(name)).collect();
    for name in names.iter().chain(&references_wanted) {
        let cell = characterise::characterise(&source(name, out)?, &corner, &grid, &models, &folder.join(name)).with_context(|| format!("characterising {name} at {}", corner.name))?;
        println!("{}: {name}, {} arcs, {} leakage states", corner.name, cell.arcs.len(), cell.leakage.len());
        if REFERENCES.iter().any(|(reference, _)| reference == name) {
            references.push(cell);
        } else {
            ours.push(cell);
        }
    }

    let write = |name: String, cells: Vec<characterise::library::Cell>, about: &str, notes: &[&str]| -> Result<()> {
        let library = characterise::Library { name: name.clone(), corner: corner.clone(), grid: grid.clone(), cells };
        let first = format!("Written by `lucidrows characterise --corner {}` from {about}; do not edit.", corner.name);
        let path = lib_folder.join(format!("{name}.lib"));
        fs::write(&path, library.to_liberty_noted(&first, notes)).with_context(|| format!("writing {}", path.display()))?;
        println!("wrote {}", path.display());
        Ok(())
    };
    if between {
        between_points(out, &corner, &models, &grid, &ours)?;
    }
    if !ours.is_empty() {
        let notes: Vec<&str> = HISTORY_NOTES.iter().filter(|(name, _)| *name == corner.name).map(|(_, note)| *note).collect();
        if notes.is_empty() {
            bail!("no history note for corner {}; run `make history` there and state its figures in HISTORY_NOTES", corner.name);
        }
        write(format!("lr_sc__{}", corner.name), ours, "the netlists of `signoff extract`", &notes)?;
    }
    if !references.is_empty() {
        write(format!("reference__{}", corner.name), references, "the kit's cells as `signoff extract` gives them, for comparison only", &[])?;
    }
    Ok(())
}

/// Simulates every cell between its grid points and writes each table's reading there against ngspice.
fn between_points(out: &Path, corner: &characterise::Corner, models: &Path, grid: &characterise::Grid, cells: &[characterise::library::Cell]) -> Result<()> {
    use characterise::between;
    let middle = between::midpoints(grid);
    let mut readings = Vec::new();
    for cell in cells {
        let folder = out.join("characterise").join(&corner.name).join(&cell.name).join("between");
        let measured = characterise::characterise(&source(&cell.name, out)?, corner, &middle, models, &folder).with_context(|| format!("characterising {} between grid points", cell.name))?;
        readings.extend(between::compare(grid, cell, &middle, &measured).map_err(|error| anyhow::anyhow!("{}: {error}", cell.name))?);
    }
    let mut text = String::from("cell,arc,table,slew_ns,load_pf,table_ns,ngspice_ns,error_pct,holds\n");
    for reading in &readings {
        text.push_str(&format!(
            "{},{},{},{:.6},{:.6},{:.6},{:.6},{:.2},{}\n",
            reading.cell, reading.arc, reading.table, reading.slew, reading.load, reading.table_ns, reading.ngspice_ns, 100.0 * reading.error(), reading.holds()
        ));
    }
    let path = out.join("characterise").join(&corner.name).join("between.csv");
    fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
    let missed = readings.iter().filter(|reading| !reading.holds()).count();
    let worst = between::worst(&readings).context("no table was read between grid points")?;
    println!(
        "{}: between grid points, {missed} of {} readings miss 5% or 2 ps; worst {} {} {} at {:.4} ns, {:.5} pF: table {:.4} ns, ngspice {:.4} ns ({:+.2}%); {}",
        corner.name,
        readings.len(),
        worst.cell,
        worst.arc,
        worst.table,
        worst.slew,
        worst.load,
        worst.table_ns,
        worst.ngspice_ns,
        100.0 * worst.error(),
        path.display()
    );
    Ok(())
}

fn history_study(out: &Path, limits: &Path, corner_name: &str, spacings: &[f64], point: Option<&[f64]>, csv: Option<PathBuf>, names: &[String]) -> Result<()> {
    use characterise::{history, Spacing};
    let corner = characterise::corner::load(limits, corner_name)?;
    let models = characterise::spice::kit_models(&pdk_root())?;
    let grid = match point {
        None => characterise::Grid { slews: SLEWS.to_vec(), loads: LOADS.to_vec() },
        Some(&[slew, load]) if slew > 0.0 && load > 0.0 => characterise::Grid { slews: vec![slew], loads: vec![load] },
        Some(other) => bail!("--point takes a slew and a load above zero, not {other:?}"),
    };
    let spacings: Vec<Spacing> = if spacings.is_empty() { vec![Spacing::Settle] } else { spacings.iter().map(|spacing| Spacing::AtLeast(*spacing)).collect() };
    if let Some(spacing) = spacings.iter().find_map(|spacing| match spacing {
        Spacing::AtLeast(value) if !(*value > 0.0) => Some(*value),
        _ => None,
    }) {
        bail!("a spacing of {spacing} ns is not above zero");
    }
    let names: Vec<String> = if names.is_empty() { logic_cells() } else { names.to_vec() };
    let csv = csv.unwrap_or_else(|| out.join("characterise").join(&corner.name).join("history.csv"));
    let run_name = csv.file_stem().and_then(|stem| stem.to_str()).unwrap_or("history").to_string();

    let mut text = format!("{}\n", history::CSV_HEADER);
    let mut all = Vec::new();
    for name in &names {
        let folder = out.join("characterise").join(&corner.name).join(name).join(&run_name);
        let rows = characterise::after_opposite_edges(&source(name, out)?, &corner, &grid, &models, &folder, &spacings).with_context(|| format!("{name} after opposite edges at {}", corner.name))?;
        for row in &rows {
            text.push_str(&history::csv_line(row));
            text.push('\n');
        }
        for input in rows.iter().map(|row| row.input.clone()).collect::<std::collections::BTreeSet<_>>() {
            for edge in [characterise::wave::Edge::Rise, characterise::wave::Edge::Fall] {
                let worst = history::worst(rows.iter().filter(|row| row.input == input && row.output_edge == edge)).context("an arc with no rows")?;
                let beyond = rows.iter().filter(|row| row.input == input && row.output_edge == edge && row.beyond()).count();
                println!(
                    "{name} {input} output {edge}: worst {:+.2}% ({} at {} ns, {} pF, {:.2} ns after: {:.4} against {:.4} ns); {beyond} points beyond 5% or 2 ps",
                    100.0 * worst.excess(),
                    if worst.when.is_empty() { "-" } else { &worst.when },
                    worst.slew,
                    worst.load,
                    worst.spacing,
                    worst.after_delay,
                    worst.settled_delay
                );
            }
        }
        all.extend(rows);
    }
    if let Some(parent) = csv.parent() {
        fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    fs::write(&csv, text).with_context(|| format!("writing {}", csv.display()))?;
    let beyond = all.iter().filter(|row| row.beyond()).count();
    let worst = history::worst(&all).context("no arc was simulated")?;
    println!(
        "{}: {beyond} of {} delays after an opposite edge exceed their settled figure by more than 5% or 2 ps; worst {} {} output {} {:+.2}%; {}",
        corner.name,
        all.len(),
        worst.cell,
        worst.input,
        worst.output_edge,
        100.0 * worst.excess(),
        csv.display()
    );
    Ok(())
}

fn datasheet_tables(out: &Path, libs: &Path) -> Result<()> {
    let load = |name: String| -> Result<(String, characterise::Library)> {
        let path = libs.join(&name);
        let library = characterise::Library::from_liberty(&read(&path)?).map_err(|error| anyhow::anyhow!("{}: {error}", path.display()))?;
        Ok((format!("lib/{name}"), library))
    };
    let ours = LIB_CORNERS.iter().map(|corner| load(format!("lr_sc__{corner}.lib"))).collect::<Result<Vec<_>>>()?;
    let theirs = LIB_CORNERS.iter().map(|corner| load(format!("reference__{corner}.lib"))).collect::<Result<Vec<_>>>()?;
    fn sources(list: &[(String, characterise::Library)]) -> Vec<characterise::datasheet::Source<'_>> {
        list.iter().map(|(path, library)| characterise::datasheet::Source { path, library }).collect()
    }
    let grid = &ours[0].1.grid;
    let first = "Written by `lucidrows tables` from the Liberty files named at the end; do not edit.";
    let pairs: Vec<(&str, &str)> = vec![("lr_sc__inv_1", REFERENCES[0].0)];
    let text = characterise::datasheet::tables(&sources(&ours), &sources(&theirs), &pairs, grid.slews[VERILOG_POINT.0], grid.loads[VERILOG_POINT.1], first).map_err(|error| anyhow::anyhow!(error))?;
    let folder = out.join("doc");
    fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let path = folder.join("cell_tables.rst");
    fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
    println!("wrote {}", path.display());
    Ok(())
}

fn timed_verilog(out: &Path, lib: &Path) -> Result<()> {
    let library = characterise::Library::from_liberty(&read(lib)?).map_err(|error| anyhow::anyhow!("{}: {error}", lib.display()))?;
    let folder = out.join("verilog");
    fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    for cell in &library.cells {
        let model_path = PathBuf::from(format!("cells/{0}/{0}.v", cell.name));
        let lib_name = lib.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
        let first = format!("Written by `lucidrows verilog` from the Liberty file {lib_name} and {}; do not edit.", model_path.display());
        let text = characterise::verilog::timed(&read(&model_path)?, cell, &library.grid, VERILOG_POINT.0, VERILOG_POINT.1, &first).map_err(|error| anyhow::anyhow!("{}: {error}", model_path.display()))?;
        let path = folder.join(format!("{}.v", cell.name));
        fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn truth(netlist: &Path, top: &str, table: &Path, section: &str, models: &Path) -> Result<()> {
    let netlist = characterise::netlist::Netlist::read(netlist, top, models)?;
    let table = characterise::truth::read(table, section)?;
    let comparison = characterise::truth::compare(&netlist, &table)?;
    for mismatch in &comparison.mismatches {
        println!("{}: {mismatch}", table.file);
    }
    println!(
        "{}: {} instances ({} without function skipped), {} vectors checked against {}, {} mismatching",
        netlist.module,
        netlist.instances() + netlist.skipped.len(),
        netlist.skipped.len(),
        comparison.checked,
        table.file,
        comparison.mismatches.len()
    );
    if !comparison.mismatches.is_empty() {
        bail!("{} does not match its truth table", netlist.module);
    }
    Ok(())
}

fn draw(template: &Template, out: &PathBuf, names: &[String]) -> Result<()> {
    if template.budget.is_none() {
        bail!("template {} states no [budget], which the generators draw by", template.name);
    }
    let names: Vec<String> = if names.is_empty() {
        cells::GENERATORS.iter().map(|(name, _)| name.to_string()).collect()
    } else {
        names.to_vec()
    };
    let gds_folder = out.join("gds");
    let lef_folder = out.join("lef");
    let mag_folder = out.join("mag");
    for folder in [&gds_folder, &lef_folder, &mag_folder] {
        fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    }

    let site = lef::site_text(&template.site, template.site_width, template.height, &format!("Generated by `lucidrows draw` from the row template {}; do not edit.", template.name));
    fs::write(lef_folder.join(format!("{}.lef", template.site)), site)?;

    for name in &names {
        let Some(generate) = cells::generator(name) else {
            bail!("no generator for cell {name}; known cells: {}", cells::GENERATORS.iter().map(|(cell, _)| *cell).collect::<Vec<_>>().join(", "));
        };
        let drawn = generate(template);
        let gds_path = gds_folder.join(format!("{name}.gds"));
        gds::write(&gds_path, std::slice::from_ref(&drawn.cell), &template.grid)?;
        let view = lef::Abstract { cell: &drawn.cell, class: drawn.class, site: &template.site, symmetry: drawn.symmetry, pins: drawn.pins.clone() };
        let text = lef::macro_text(&view, "Generated by `lucidrows draw` from crates/cells; do not edit.", &template.grid)?;
        let lef_path = lef_folder.join(format!("{name}.lef"));
        fs::write(&lef_path, text)?;
        let mag_path = mag_folder.join(format!("{name}.mag"));
        fs::write(&mag_path, mag::mag_text(&drawn.cell, &drawn.pins)?)?;
        println!("{name}: {} x {} um, {}, {}, {}", drawn.cell.width() as f64 / 1000.0, drawn.cell.height() as f64 / 1000.0, gds_path.display(), lef_path.display(), mag_path.display());
    }
    Ok(())
}

fn write_arrays(manifest: &Path) -> Result<()> {
    let manifest = checks::Manifest::load(manifest)?;
    let Some(arrays) = &manifest.arrays else {
        bail!("manifest {} names no [arrays]", manifest.path);
    };
    let template = Template::load(&manifest.template)?;
    let cells = checks::library::load(&manifest);
    let plan = checks::arrays::plan(&cells, &template, &arrays.neighbours).map_err(anyhow::Error::msg)?;
    let first = format!("Generated by `lucidrows arrays {}`; do not edit.", manifest.path);
    if let Some(folder) = arrays.rows.parent() {
        fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    }
    let library = checks::arrays::library_digest(&manifest.views.gds).map_err(anyhow::Error::msg)?;
    fs::write(&arrays.rows, checks::arrays::rows_text(&plan, &first, &library)).with_context(|| format!("writing {}", arrays.rows.display()))?;
    println!(
        "{}: {} instances in {} rows, {} junctions of {} ordered pairs, {} junctions too wide for a run between taps, {} cells not placed",
        arrays.rows.display(),
        plan.placements.len(),
        plan.rows,
        plan.junctions.len(),
        plan.pairs().len(),
        plan.too_wide.len(),
        plan.unplaced.len()
    );
    Ok(())
}

/// Times of the whole check of a library, reading every view and writing its verdicts, in this one run.
const CHECK_REPEATS: usize = 3;

/// Times the whole check of a library against KLayout reading the library's GDS, in this one run.
fn bench_qa(manifest: &Path, out: &Path, klayout_python: &str, script: &Path) -> Result<()> {
    let build = if cfg!(debug_assertions) { "debug" } else { "release" };
    let manifest = checks::Manifest::load(manifest)?;
    if manifest.views.gds.contains("{cell}") {
        bail!("{} keeps a GDS file for each cell, so there is no one file for KLayout to read", manifest.path);
    }
    let gds = PathBuf::from(&manifest.views.gds);
    let folder = out.join("qa").join(&manifest.name);
    let mut seconds = 0.0;
    let mut verdicts = 0;
    for _ in 0..CHECK_REPEATS {
        let start = Instant::now();
        let outcome = checks::run(&manifest);
        checks::write(&outcome, &folder).with_context(|| format!("writing {}", folder.display()))?;
        seconds += start.elapsed().as_secs_f64();
        verdicts = outcome.verdicts.len();
    }
    let check = seconds / CHECK_REPEATS as f64;
    let klayout = read::klayout_gds(&gds, klayout_python, script)?;

    println!("{build} build");
    println!("check   {}: {} cells, {verdicts} verdicts, {check:.3} s, mean of {CHECK_REPEATS}", manifest.path, manifest.cells.len());
    println!("KLayout {}: {} structures, {:.4} s, mean of {} reads", gds.display(), klayout.count, klayout.seconds, read::REPEATS);
    if klayout.seconds <= 0.0 {
        bail!("KLayout read {} in no measurable time, so there is no ratio", gds.display());
    }
    println!("check time/KLayout read time: {:.1}", check / klayout.seconds);
    Ok(())
}

fn check_library(out: &Path, manifest: &Path, every_check: bool, report_only: bool) -> Result<()> {
    let manifest = checks::Manifest::load(manifest)?;
    let outcome = checks::run(&manifest);
    let folder = out.join("qa").join(&manifest.name);
    checks::write(&outcome, &folder).with_context(|| format!("writing {}", folder.display()))?;
    print!("{}", outcome.summary);
    println!("verdicts: {}", folder.join("verdicts.json").display());
    if report_only {
        if !outcome.problems.is_empty() {
            bail!("the check of {} could not read all it needs:\n  {}", manifest.name, outcome.problems.join("\n  "));
        }
        return Ok(());
    }
    let failed = outcome.failed();
    let idle: Vec<String> = outcome
        .verdicts
        .iter()
        .filter(|verdict| verdict.status == checks::Status::NotRun)
        .map(|verdict| format!("{} {}: {}", verdict.check, verdict.cell, verdict.reason.as_deref().unwrap_or("no reason given")))
        .collect();
    match (failed, every_check && !idle.is_empty()) {
        (0, false) => Ok(()),
        (_, false) => bail!("{failed} verdicts of {} fail", manifest.name),
        (_, true) => {
            let fails = if failed > 0 { format!("{failed} verdicts of {} fail, and ", manifest.name) } else { String::new() };
            bail!("{fails}{} verdicts of {} did not run, which --every-check does not allow:\n  {}", idle.len(), manifest.name, idle.join("\n  "))
        }
    }
}

// Prints the error chain itself, because anyhow's report from main adds a stack backtrace under RUST_BACKTRACE,
// and that reads as a crash.
fn main() -> std::process::ExitCode {
    match run() {
        Ok(()) => std::process::ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("Error: {error:#}");
            std::process::ExitCode::FAILURE
        }
    }
}

fn run() -> Result<()> {
    let cli = Cli::parse();
    match cli.command {
        Command::Draw { cells } => draw(&Template::load(&cli.template)?, &cli.out, &cells),
        Command::Check { manifest, every_check, report_only } => check_library(&cli.out, &manifest, every_check, report_only),
        Command::Arrays { manifest } => write_arrays(&manifest),
        Command::Read { files } => read::read_files(&files),
        Command::BenchRead { gds, lef, python, script } => read::bench_read(&gds, &lef, &python, &script),
        Command::BenchQa { manifest, python, script } => bench_qa(&manifest, &cli.out, &python, &script),
        Command::Roundtrip { jobs, magic, magicrc, python, xor_script, cells } => {
            let cells = if cells.is_empty() { cells::GENERATORS.iter().map(|(name, _)| name.to_string()).collect() } else { cells };
            let magicrc = match magicrc {
                Some(path) => path,
                None => PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())).join("sky130A/libs.tech/magic/sky130A.magicrc"),
            };
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(usize::from).unwrap_or(1));
            let tools = roundtrip::Tools { magic, magicrc, python, xor_script };
            let results = roundtrip::round_trips(&cells, &cli.out.join("mag"), &cli.out.join("gds"), &cli.out.join("roundtrip"), &tools, jobs);
            roundtrip::report(&results)
        }
        Command::Characterise { corner, limits, between, cells } => characterise_corner(&cli.out, &limits, &corner, between, &cells),
        Command::History { corner, limits, spacings, point, csv, cells } => history_study(&cli.out, &limits, &corner, &spacings, point.as_deref(), csv, &cells),
        Command::Tables { libs } => datasheet_tables(&cli.out, &libs),
        Command::Verilog { lib } => timed_verilog(&cli.out, &lib),
        Command::Truth { netlist, top, table, section, models } => truth(&netlist, &top, &table, &section, &models),
        Command::BlockLimits { report } => block_limits(&report),
        Command::BlockPath { report, lib } => block_path(&cli.out, &report, &lib),
    }
}

/// Rows of the limit tables read from a report, far more than any block of ours has pins.
const MOST_LIMIT_ROWS: usize = 10000;

fn block_limits(report_path: &Path) -> Result<()> {
    use characterise::sta::{Limit, Report};
    let report = Report::new(&read(report_path)?, &report_path.display().to_string());
    report.check_units()?;
    let rows = report.limits(MOST_LIMIT_ROWS)?;
    for limit in [Limit::Slew, Limit::Capacitance] {
        let checked: Vec<_> = rows.iter().filter(|row| row.limit == limit).collect();
        let worst = checked.iter().max_by(|a, b| (a.value / a.bound).total_cmp(&(b.value / b.bound))).expect("a table has rows");
        println!("{limit}: {} pins, the nearest {worst}", checked.len());
    }
    let broken: Vec<String> = rows.iter().filter(|row| row.broken()).map(|row| row.to_string()).collect();
    if !broken.is_empty() {
        bail!("{} breaks the Liberty's limits:\n{}", report_path.display(), broken.join("\n"));
    }
    Ok(())
}

fn block_path(out: &Path, report_path: &Path, lib: &Path) -> Result<()> {
    use characterise::{path, spice, sta::Report};
    let report = Report::new(&read(report_path)?, &report_path.display().to_string());
    report.check_units()?;
    let worst = report.path()?;
    let library = characterise::Library::from_liberty(&read(lib)?).map_err(|error| anyhow::anyhow!("{}: {error}", lib.display()))?;

    let mut ports = std::collections::BTreeMap::new();
    let mut netlists = Vec::new();
    for stage in &worst.stages {
        if ports.contains_key(&stage.cell) {
            continue;
        }
        let netlist = out.join("extracted").join(format!("{}.spice", stage.cell));
        ports.insert(stage.cell.clone(), spice::subckt_ports(&netlist, &stage.cell)?);
        netlists.push(netlist);
    }
    let models = spice::section(&spice::kit_models(&pdk_root())?, &library.corner.process)?;
    let title = format!("Worst path of {} at {}, {} to {}; written by `lucidrows block-path`", report_path.display(), library.corner.name, worst.start.port, worst.endpoint);
    let deck = path::deck(&worst, &library, &ports, &netlists, &models, &title).map_err(|error| anyhow::anyhow!("{}: {error}", report_path.display()))?;

    let folder = out.join("block").join("path");
    let output = spice::run(&folder, "worst_path", &deck.text)?;
    let figures = spice::measurements(&output, &deck.measures, &folder.join("worst_path.log"))?;
    let comparison = path::Comparison::new(&worst, &figures).map_err(|error| anyhow::anyhow!("{}: {error}", folder.display()))?;
    print!("{}", comparison.table(&deck.sides));
    if !comparison.holds() {
        let stage = comparison.worst().expect("a path has stages");
        bail!(
            "the path delay from ngspice is {:+.1}% from OpenSTA's, beyond {:.0}%; {} ({}, {}) differs most, {:.4} ns against {:.4} ns",
            100.0 * comparison.path_difference(),
            100.0 * path::PATH_TOLERANCE,
            stage.instance,
            stage.cell,
            stage.arc,
            stage.spice_delay,
            stage.sta_delay
        );
    }
    Ok(())
}
