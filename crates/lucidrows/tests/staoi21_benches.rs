//! The AOI21 benches run in plain ngspice on stand-in cells and on the schematic, as signoff would feed them.

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn read(path: &str) -> String {
    let path = root().join(path);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// The schematic with the kit's devices called as subcircuits, as ngspice needs them.
fn schematic() -> String {
    read("cells/lr_sc__staoi21_1/lr_sc__staoi21_1.cdl")
        .lines()
        .map(|line| if line.starts_with('M') { format!("X{line}") } else { line.to_string() })
        .collect::<Vec<_>>()
        .join("\n")
}

fn kit_models(corner: &str) -> String {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let library = Path::new(&pdk).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(library.exists(), "no kit models at {}", library.display());
    // the section's files one by one, which ngspice loads in a fraction of the time that .lib takes
    let section = characterise::spice::section(&library, corner).unwrap();
    format!("{section}.temp 25")
}

/// Title line of the deck, then the supply, models and cells, then the rest of the deck.
fn compose(deck: &str, vdd: f64, models: &str, cells: &str) -> String {
    let (title, body) = deck.split_once('\n').expect("a deck has a title line");
    format!("{title}\n.param vdd={vdd}\n{models}\n{cells}\n{body}")
}

/// Runs one deck in a folder of its own and returns what ngspice printed.
fn ngspice(name: &str, deck: &str) -> String {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("staoi21_benches").join(name);
    fs::create_dir_all(&folder).unwrap();
    fs::write(folder.join("run.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(&folder)
        .env_remove("SPICE_SCRIPTS")
        .output()
        .expect("ngspice must be on PATH");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    fs::write(folder.join("run.log"), &text).unwrap();
    text
}

/// Lines of the form "name = number"; a name with nothing after its sign is left out, a garbled number fails.
fn figures(output: &str) -> BTreeMap<String, f64> {
    let mut found = BTreeMap::new();
    for line in output.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let (name, value) = (name.trim(), value.trim());
        if name.is_empty() || name.contains(' ') || value.is_empty() {
            continue;
        }
        let number: f64 = value.parse().unwrap_or_else(|_| panic!("garbled figure: {line}"));
        found.insert(name.to_string(), number);
    }
    found
}

fn figure(found: &BTreeMap<String, f64>, name: &str, output: &str) -> f64 {
    *found.get(name).unwrap_or_else(|| panic!("no figure {name} in:\n{output}"))
}

fn vtc(name: &str, vdd: f64, models: &str, cells: &str) -> (BTreeMap<String, f64>, String) {
    let output = ngspice(name, &compose(&read("benches/staoi21_vtc.sp"), vdd, models, cells));
    (figures(&output), output)
}

fn statics(name: &str, cells: &str) -> (BTreeMap<String, f64>, String) {
    let output = ngspice(name, &compose(&read("benches/staoi21_static.sp"), 1.8, "", cells));
    (figures(&output), output)
}

#[test]
fn vtc_reads_a_known_hysteresis_on_the_right_pins() {
    let (found, output) = vtc("hysteresis", 1.8, "", &read("tests/cases/staoi21_stub_hysteresis.sp"));
    let a1_hyst = figure(&found, "staoi21_1_a1_hyst_mv", &output);
    let a1_mid = figure(&found, "staoi21_1_a1_mid_mv", &output);
    let a2_hyst = figure(&found, "staoi21_1_a2_hyst_mv", &output);
    let a2_mid = figure(&found, "staoi21_1_a2_mid_mv", &output);
    // hand results in tests/cases/staoi21_stub_hysteresis.sp
    assert!((a1_hyst - 134.4).abs() < 1.0 && (a2_hyst - 134.4).abs() < 1.0, "{a1_hyst} {a2_hyst}");
    assert!((a1_mid - 600.0).abs() < 1.0, "A1 midpoint {a1_mid}");
    assert!((a2_mid - 900.0).abs() < 1.0, "A2 midpoint {a2_mid}");
}

#[test]
fn vtc_of_an_output_that_never_switches_prints_no_figure() {
    let (found, output) = vtc("stuck", 1.8, "", &read("tests/cases/staoi21_stub_stuck.sp"));
    assert!(found.keys().all(|name| !name.starts_with("staoi21_1_")), "{found:?}");
    assert!(output.to_lowercase().contains("error"), "{output}");
}

#[test]
fn vtc_without_the_cell_prints_no_figure() {
    let (found, _) = vtc("no_cell", 1.8, "", "");
    assert!(found.keys().all(|name| !name.starts_with("staoi21_1_")), "{found:?}");
}

/// The second simulation of the VTC figures: DC sweeps, at sf, 0.40 V and 25 C.
#[test]
fn vtc_ramp_agrees_with_dc_sweeps_of_the_schematic() {
    let models = kit_models("sf");
    let (found, output) = vtc("schematic_sf_0v4", 0.4, &models, &schematic());
    let dc_output = ngspice("dc_sweep_sf_0v4", &compose(&read("tests/cases/staoi21_dc_sweep.sp"), 0.4, &models, &schematic()));
    let dc = figures(&dc_output);
    for pin in ["a1", "a2"] {
        let up = figure(&dc, &format!("dc_{pin}_up"), &dc_output) * 1000.0;
        let down = figure(&dc, &format!("dc_{pin}_down"), &dc_output) * 1000.0;
        assert!(up > down, "{pin}: DC sweep shows no hysteresis");
        let hyst = figure(&found, &format!("staoi21_1_{pin}_hyst_mv"), &output);
        let mid = figure(&found, &format!("staoi21_1_{pin}_mid_mv"), &output);
        assert!((hyst - (up - down)).abs() < 0.5, "{pin}: ramp {hyst} mV, DC {} mV", up - down);
        assert!((mid - (up + down) / 2.0).abs() < 0.5, "{pin}: ramp {mid} mV, DC {} mV", (up + down) / 2.0);
    }
}

#[test]
fn static_current_is_the_largest_of_the_states_in_either_order() {
    for (case, name) in [("staoi21_stub_current_001.sp", "current_001"), ("staoi21_stub_current_110.sp", "current_110")] {
        let (found, output) = statics(name, &read(&format!("tests/cases/{case}")));
        let current = figure(&found, "staoi21_1_idd_max_na", &output);
        assert!((current - 5.0).abs() < 0.01, "{case}: {current} nA");
        assert!(figure(&found, "staoi21_1_y_error_mv", &output) < 0.01, "{case}");
    }
}

#[test]
fn static_levels_catch_a_wrong_function() {
    let (found, output) = statics("wrong_level", &read("tests/cases/staoi21_stub_wrong_level.sp"));
    let error = figure(&found, "staoi21_1_y_error_mv", &output);
    assert!((error - 1800.0).abs() < 1.0, "{error} mV");
}

#[test]
fn static_bench_without_the_cell_prints_no_figure() {
    let (found, _) = statics("static_no_cell", "");
    assert!(found.keys().all(|name| !name.starts_with("staoi21_1_")), "{found:?}");
}

#[test]
fn figure_parser_fails_on_a_garbled_number() {
    let found = figures("staoi21_1_a1_hyst_mv = 46.7\nstaoi21_1_a1_mid_mv =\n");
    assert_eq!(found.len(), 1);
    assert!(std::panic::catch_unwind(|| figures("staoi21_1_a1_hyst_mv = 4x6")).is_err());
}
