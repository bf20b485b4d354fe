//! lr_sc__inv_1 characterised through ngspice, against the plain testbench tests/cases/inv_1_live.sp.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use characterise::function::Expr;
use characterise::library::Cell;
use characterise::{spice, Corner, Grid, Source};

mod common;
use common::{kit_models, root};

const CELL: &str = "lr_sc__inv_1";
const SLEW_NS: f64 = 0.08;
const LOADS_PF: [f64; 2] = [0.002, 0.008];

fn corner() -> Corner {
    Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), vdd: 1.8, temp: 25.0 }
}

fn check_ngspice() {
    match Command::new("ngspice").arg("--version").output() {
        Ok(output) if output.status.success() => {}
        Ok(output) => panic!("ngspice --version exits with {}", output.status),
        Err(error) => panic!("ngspice cannot be started ({error}); it must be on PATH"),
    }
}

fn fresh_folder(name: &str) -> PathBuf {
    common::fresh_folder("inverter_live", name)
}

fn characterised(netlist: &Path, models: &Path) -> Cell {
    let function = Expr::parse_liberty("!A").expect("!A parses");
    let source = Source { name: CELL.to_string(), netlist: netlist.to_path_buf(), function, area: 1.0 };
    let grid = Grid { slews: vec![SLEW_NS], loads: LOADS_PF.to_vec() };
    let folder = fresh_folder("characterise");
    characterise::characterise(&source, &corner(), &grid, models, &folder).unwrap_or_else(|error| panic!("characterise() fails: {error} (run folder {})", folder.display()))
}

/// Figures of the plain testbench, in the Liberty's units (ns, pJ, pF).
fn reference(netlist: &Path) -> BTreeMap<String, f64> {
    let deck_path = root().join("tests/cases/inv_1_live.sp");
    let deck = fs::read_to_string(&deck_path).unwrap_or_else(|error| panic!("{}: {error}", deck_path.display()));
    let (title, body) = deck.split_once('\n').expect("the deck has a title line");
    let deck = format!("{title}\n.include \"{}\"\n.param slew={SLEW_NS}n load_0={}p load_1={}p\n{body}", netlist.display(), LOADS_PF[0], LOADS_PF[1]);

    let folder = fresh_folder("reference");
    fs::write(folder.join(".spiceinit"), spice::SPICEINIT).expect(".spiceinit is written");
    fs::write(folder.join("run.sp"), &deck).expect("the deck is written");
    let output = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(&folder)
        .env_remove("SPICE_SCRIPTS")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap_or_else(|error| panic!("ngspice cannot be started ({error}); it must be on PATH"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log = folder.join("run.log");
    fs::write(&log, &text).expect("the log is written");
    assert!(output.status.success(), "ngspice exits with {}; see {}", output.status, log.display());

    // ngspice prints "failed" for a measurement that it cannot take and still exits with 0
    for line in text.lines() {
        let lower = line.trim().to_ascii_lowercase();
        assert!(!lower.contains("failed") && !lower.starts_with("error") && !lower.contains("fatal"), "{}: {}", log.display(), line.trim());
    }

    let mut names = Vec::new();
    for index in 0..LOADS_PF.len() {
        for figure in ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power", "rise_capacitance", "fall_capacitance", "supply_rise"] {
            names.push(format!("{figure}_{index}"));
        }
    }
    let found = spice::measurements(&text, &names, &log).unwrap_or_else(|error| panic!("{error}"));
    found
        .into_iter()
        .map(|(name, value)| {
            let scale = if name.starts_with("cell_") || name.contains("transition") { 1e9 } else { 1e12 };
            (name, value * scale)
        })
        .collect()
}

#[test]
fn inverter_tables_match_a_plain_testbench() {
    check_ngspice();
    let models = kit_models();
    let netlist = common::schematic(CELL, &fresh_folder("netlist"));

    // both simulations at once, one core each
    let (cell, found) = std::thread::scope(|scope| {
        let bench = scope.spawn(|| reference(&netlist));
        let cell = characterised(&netlist, &models);
        (cell, bench.join().unwrap_or_else(|panic| std::panic::resume_unwind(panic)))
    });
    let arc = cell.arc("A").expect("the cell has an arc from A");
    let pin = &cell.inputs[0];
    assert!(!arc.positive, "the arc of an inverter is negative unate");

    // The characteriser takes time steps of up to a twentieth of the run and interpolates its
    // crossings between them, while the plain deck steps 1 ps at most and agrees with itself at
    // 0.2 ps and reltol=1e-5 within 0.05 %. Delays and transitions came out within 0.7 % of it
    // and capacitances within 0.2 %, so we allow 2 %. The rising energy of the heavier load came
    // out 2.3 % low, because it is what remains when C VDD^2 is taken off a supply energy seven
    // times larger, so energies are allowed 5 %. A factor of 2 or a swapped edge is far outside
    // either, except between rise and fall capacitance, which are equal on an inverter.
    let mut rows = Vec::new();
    for (load, load_pf) in LOADS_PF.iter().enumerate() {
        let mut row = |figure: &str, ours: f64, tolerance: f64| {
            let theirs = found[&format!("{figure}_{load}")];
            rows.push((format!("{figure} at {load_pf} pF"), ours, theirs, tolerance));
        };
        row("cell_rise", arc.cell_rise.at(0, load), 0.02);
        row("cell_fall", arc.cell_fall.at(0, load), 0.02);
        row("rise_transition", arc.rise_transition.at(0, load), 0.02);
        row("fall_transition", arc.fall_transition.at(0, load), 0.02);
        row("rise_power", arc.rise_power.at(0, load), 0.05);
        row("fall_power", arc.fall_power.at(0, load), 0.05);
        row("rise_capacitance", pin.rise_capacitance, 0.02);
        row("fall_capacitance", pin.fall_capacitance, 0.02);
    }
    let mut table = format!("{:<32} {:>14} {:>14} {:>8}\n", "figure (ns, pJ, pF)", "characterise", "plain deck", "diff");
    let mut failed = false;
    for (name, ours, theirs, tolerance) in &rows {
        let difference = (ours - theirs) / theirs.abs();
        let flag = if difference.abs() <= *tolerance { "" } else { "  out of tolerance" };
        failed |= !flag.is_empty();
        let _ = writeln!(table, "{name:<32} {ours:>14.6e} {theirs:>14.6e} {:>7.2}%{flag}", difference * 100.0);
    }
    eprintln!("{table}");
    assert!(!failed, "characterise() and tests/cases/inv_1_live.sp disagree:\n{table}");

    // Hand check of the energies. The heavier load takes (0.008 - 0.002) pF x (1.8 V)^2 = 0.0194 pJ
    // more from the supply on a rising output, and the internal energy barely moves with the load.
    // So the raw supply energies differ by that much, and once C VDD^2 is off, the two rise energies
    // agree within a quarter of it. A C VDD^2 that is missing or doubled is off by the whole amount.
    let vdd = corner().vdd;
    let charge_energy = (LOADS_PF[1] - LOADS_PF[0]) * vdd * vdd;
    let supplied = found["supply_rise_1"] - found["supply_rise_0"];
    assert!((supplied / charge_energy - 1.0).abs() < 0.1, "the heavier load takes {supplied} pJ more from the supply, against C VDD^2 = {charge_energy} pJ");
    let internal = arc.rise_power.at(0, 1) - arc.rise_power.at(0, 0);
    assert!(internal.abs() < 0.25 * charge_energy, "rise_power grows by {internal} pJ from the lighter to the heavier load, against C VDD^2 = {charge_energy} pJ");

    // Hand check of the pin capacitance. The kit's tt models give toxe = 4.15 nm (nfet) and 4.23 nm
    // (pfet), so Cox is about 3.9 x 8.85e-12 F/m / 4.2 nm = 8.2 fF/um^2, and the gates cover
    // (0.42 + 0.55) um x 0.25 um = 0.2425 um^2. The input charge over a full swing is then about
    // Cox W L VDD, or 2.0 fF as a capacitance, and we see 1.8 fF. The window of 0.7 to 1.4 times the
    // estimate leaves room for the overlap and junction charge and still catches a factor of 2.
    let gate = 3.9 * 8.854e-12 / 4.2e-9 * (0.42 + 0.55) * 0.25e-12 * 1e12;
    for capacitance in [pin.rise_capacitance, pin.fall_capacitance] {
        assert!((0.7..1.4).contains(&(capacitance / gate)), "pin capacitance {capacitance} pF, against Cox W L = {gate:.5} pF");
    }
}
