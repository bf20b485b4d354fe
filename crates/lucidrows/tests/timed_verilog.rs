// The specify delays of the committed timed Verilog, against the committed tt Liberty that they come from.
use std::fs;
use std::path::Path;

use characterise::library::number;
use characterise::Library;

fn root() -> &'static Path {
    Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../.."))
}

/// The slew and load that the second header line of a timed view names.
fn point(text: &str) -> (f64, f64) {
    let line = text.lines().nth(1).expect("a timed view has two header lines");
    let after = |word: &str| -> f64 {
        let rest = &line[line.find(word).unwrap_or_else(|| panic!("no '{word}' in '{line}'")) + word.len()..];
        rest.split_whitespace().next().unwrap().parse().unwrap_or_else(|_| panic!("garbled number after '{word}' in '{line}'"))
    };
    (after("input slew "), after("and load "))
}

#[test]
fn inverter_specify_holds_the_named_table_entries() {
    let view = fs::read_to_string(root().join("views/verilog/lr_sc__inv_1.v")).unwrap();
    let library = Library::from_liberty(&fs::read_to_string(root().join("lib/lr_sc__tt_025C_1v80.lib")).unwrap()).unwrap();
    assert!(view.lines().next().unwrap().contains("lr_sc__tt_025C_1v80.lib"), "the header must name the tt Liberty");

    let (slew, load) = point(&view);
    let grid = &library.grid;
    let row = grid.slews.iter().position(|value| *value == slew).expect("the slew is a grid point");
    let column = grid.loads.iter().position(|value| *value == load).expect("the load is a grid point");
    let arc = library.cell("lr_sc__inv_1").unwrap().arc("A").unwrap();
    let (rise, fall) = (arc.cell_rise.at(row, column), arc.cell_fall.at(row, column));

    // equal entries would hide a swap
    assert_ne!(number(rise), number(fall));
    let path = format!("(A => Y) = ({}, {});", number(rise), number(fall));
    assert!(view.contains(&path), "expected '{path}' in the view");
}

#[test]
fn garbled_header_is_refused() {
    let result = std::panic::catch_unwind(|| point("// title\n// at input slew 0.0x ns and load 0.004 pF.\n"));
    assert!(result.is_err());
}

#[test]
fn missing_extracted_netlist_stops_the_characterisation() {
    let out = tempfile::tempdir().unwrap();
    let result = std::process::Command::new(env!("CARGO_BIN_EXE_lucidrows"))
        .current_dir(root())
        .arg("--out")
        .arg(out.path())
        .args(["characterise", "--corner", "tt_025C_1v80", "lr_sc__inv_1"])
        .output()
        .unwrap();
    assert!(!result.status.success());
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(stderr.contains("extracted/lr_sc__inv_1.spice"), "{stderr}");
}

#[test]
fn corner_missing_from_the_specification_stops_the_characterisation() {
    let result = std::process::Command::new(env!("CARGO_BIN_EXE_lucidrows"))
        .current_dir(root())
        .args(["characterise", "--corner", "nokit_corner"])
        .output()
        .unwrap();
    assert!(!result.status.success());
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(stderr.contains("no corner named nokit_corner"), "{stderr}");
}
