//! The delay of lr_sc__staoi21_1 after an opposite edge, against the plain testbench tests/cases/staoi21_history.sp.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use characterise::function::verilog_assign;
use characterise::wave::Edge;
use characterise::{spice, Corner, Grid, Source, Spacing};

mod common;
use common::root;

const CELL: &str = "lr_sc__staoi21_1";

fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn fresh_folder(name: &str) -> PathBuf {
    common::fresh_folder("staoi21_history", name)
}

/// Delays (s) printed by the testbench as `name = value`; a missing or failed one stops the test.
fn measured(output: &str, name: &str) -> f64 {
    let line = output
        .lines()
        .find(|line| line.split('=').next().is_some_and(|left| left.trim() == name))
        .unwrap_or_else(|| panic!("no {name} in the testbench output:\n{output}"));
    let value = line.split('=').nth(1).and_then(|right| right.split_whitespace().next()).unwrap_or("");
    value.parse().unwrap_or_else(|_| panic!("{name} is not a number: '{line}'"))
}

#[test]
fn a1_rise_after_the_opposite_edge_agrees_with_a_plain_testbench() {
    let models = common::kit_models();
    let netlist = common::schematic(CELL, &fresh_folder("netlist"));

    // our runs at 20 ps and 0.5 fF
    let function = verilog_assign(&read(&root().join(format!("cells/{CELL}/{CELL}.v"))), "Y").unwrap();
    let source = Source { name: CELL.to_string(), netlist: netlist.clone(), function, area: 1.0 };
    let corner = Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), vdd: 1.8, temp: 25.0 };
    let grid = Grid { slews: vec![0.02], loads: vec![0.0005] };
    let folder = fresh_folder("ours");
    let rows = characterise::after_opposite_edges(&source, &corner, &grid, &models, &folder, &[Spacing::Settle]).unwrap_or_else(|error| panic!("{error} (run folder {})", folder.display()));
    let row = rows.iter().find(|row| row.input == "A1" && row.output_edge == Edge::Rise).expect("an A1 arc with Y rising");
    assert!((row.spacing - 4.2).abs() < 1e-9, "{row:?}");

    // the plain testbench
    let deck = read(&root().join("tests/cases/staoi21_history.sp"));
    let (title, body) = deck.split_once('\n').expect("the deck has a title line");
    let folder = fresh_folder("reference");
    fs::write(folder.join(".spiceinit"), spice::SPICEINIT).unwrap();
    fs::write(folder.join("run.sp"), format!("{title}\n.include \"{}\"\n{body}", netlist.display())).unwrap();
    let output = Command::new("ngspice").args(["-b", "run.sp"]).current_dir(&folder).env_remove("SPICE_SCRIPTS").output().expect("ngspice must be on PATH");
    let output = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    fs::write(folder.join("run.log"), &output).unwrap();
    let settled = measured(&output, "settled_delay") * 1e9;
    let after = measured(&output, "after_delay") * 1e9;

    println!("from rest: ours {:.4} ns, testbench {settled:.4} ns; after the edge: ours {:.4} ns, testbench {after:.4} ns", row.settled_delay, row.after_delay);

    // the earlier edge slows Y by a few percent, which a swapped run or edge would turn round
    assert!((row.settled_delay - settled).abs() < 0.01 * settled, "from rest: ours {} ns, testbench {settled} ns", row.settled_delay);
    assert!((row.after_delay - after).abs() < 0.01 * after, "after the edge: ours {} ns, testbench {after} ns", row.after_delay);
    let excess = (after - settled) / settled;
    assert!(excess > 0.02, "the testbench gives {:.2}%", 100.0 * excess);
    assert!((row.excess() - excess).abs() < 0.005, "ours {:.2}%, testbench {:.2}%", 100.0 * row.excess(), 100.0 * excess);
}
