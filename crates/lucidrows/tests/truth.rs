// `lucidrows truth` on block/decoder.v and doc/block.rst, and on copies with one fault each.
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Output;

fn root() -> &'static Path {
    Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../.."))
}

fn read(path: &str) -> String {
    fs::read_to_string(root().join(path)).unwrap()
}

fn edited(text: &str, from: &str, to: &str) -> String {
    assert!(text.contains(from), "`{from}` is not in the text");
    text.replacen(from, to, 1)
}

fn written(folder: &Path, name: &str, text: &str) -> PathBuf {
    let path = folder.join(name);
    fs::write(&path, text).unwrap();
    path
}

fn truth(netlist: &Path, table: &Path, models: &Path) -> Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_lucidrows"))
        .current_dir(root())
        .arg("truth")
        .arg("--netlist")
        .arg(netlist)
        .args(["--top", "decoder", "--table"])
        .arg(table)
        .arg("--models")
        .arg(models)
        .output()
        .unwrap()
}

fn text(output: &Output) -> (String, String) {
    (String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
}

/// Runs a copy of the decoder netlist against the committed table.
fn decoder_copy(netlist: &str) -> (Output, String, String) {
    let folder = tempfile::tempdir().unwrap();
    let path = written(folder.path(), "decoder.v", netlist);
    let output = truth(&path, Path::new("doc/block.rst"), Path::new("cells"));
    let (stdout, stderr) = text(&output);
    (output, stdout, stderr)
}

/// Runs the decoder netlist against a copy of the committed table.
fn table_copy(table: &str) -> (Output, String, String) {
    let folder = tempfile::tempdir().unwrap();
    let path = written(folder.path(), "block.rst", table);
    let output = truth(Path::new("block/decoder.v"), &path, Path::new("cells"));
    let (stdout, stderr) = text(&output);
    (output, stdout, stderr)
}

#[test]
fn decoder_matches_its_table() {
    let output = truth(Path::new("block/decoder.v"), Path::new("doc/block.rst"), Path::new("cells"));
    let (stdout, stderr) = text(&output);
    assert!(output.status.success(), "{stdout}{stderr}");
    assert_eq!(stdout.lines().count(), 1, "{stdout}");
    assert!(stdout.contains("decoder: 31 instances (0 without function skipped), 16 vectors checked"), "{stdout}");
    assert!(stdout.trim_end().ends_with("0 mismatching"), "{stdout}");
}

#[test]
fn misspelled_cell_is_named() {
    let netlist = edited(&read("block/decoder.v"), "lr_sc__inv_1 u_q_lo_2", "lr_sc__imv_1 u_q_lo_2");
    let (output, _, stderr) = decoder_copy(&netlist);
    assert!(!output.status.success());
    assert!(stderr.contains("instance `u_q_lo_2` of `lr_sc__imv_1` has no model cells/lr_sc__imv_1/lr_sc__imv_1.v"), "{stderr}");
}

#[test]
fn removed_instance_leaves_its_net_undriven() {
    let netlist = edited(&read("block/decoder.v"), "  lr_sc__inv_1 u_q_lo_2 (.A(p_lo[2]), .Y(q_lo[2]));\n", "");
    let (output, _, stderr) = decoder_copy(&netlist);
    assert!(!output.status.success());
    assert!(stderr.contains("net `q_lo[2]` is read by instance `u_y_2` (pin A1) but never driven"), "{stderr}");
}

#[test]
fn swapped_outputs_fail_on_the_vectors_that_differ() {
    let netlist = edited(&read("block/decoder.v"), ".Y(Y[2])", ".Y(Y[9])");
    let netlist = edited(&netlist, ".Y(Y[3])", ".Y(Y[2])");
    let netlist = edited(&netlist, ".Y(Y[9])", ".Y(Y[3])");
    let (output, stdout, _) = decoder_copy(&netlist);
    assert!(!output.status.success());
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 3, "{stdout}");
    assert!(lines[0].ends_with("EN=1 A2=0 A1=1 A0=0: simulated Y3=1 Y2=0, table Y3=0 Y2=1"), "{stdout}");
    assert!(lines[1].ends_with("EN=1 A2=0 A1=1 A0=1: simulated Y3=0 Y2=1, table Y3=1 Y2=0"), "{stdout}");
    assert!(lines[2].ends_with("16 vectors checked against doc/block.rst, 2 mismatching"), "{stdout}");
}

#[test]
fn flipped_table_bit_names_its_vector() {
    // row EN=1 A=5 with Y5 cleared
    let from = "1   1   0   1   0   0   1   0   0   0   0   0   1\n";
    let to = "1   1   0   1   0   0   0   0   0   0   0   0   1\n";
    let (output, stdout, _) = table_copy(&edited(&read("doc/block.rst"), from, to));
    assert!(!output.status.success());
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 2, "{stdout}");
    assert!(lines[0].contains("EN=1 A2=1 A1=0 A0=1: simulated Y5=1, table Y5=0"), "{stdout}");
    assert!(lines[1].contains("16 vectors checked") && lines[1].ends_with(", 1 mismatching"), "{stdout}");
}

#[test]
fn garbled_table_row_fails() {
    let from = "1   1   0   1   0   0   1   0   0   0   0   0   1\n";
    let (output, stdout, stderr) = table_copy(&edited(&read("doc/block.rst"), from, "1   1   0   1   0   0   1   0   0   0   0   1\n"));
    assert!(!output.status.success());
    assert!(stdout.is_empty(), "{stdout}");
    assert!(stderr.contains("column `VALID` is empty"), "{stderr}");
}

#[test]
fn missing_files_fail() {
    let output = truth(Path::new("block/no_decoder.v"), Path::new("doc/block.rst"), Path::new("cells"));
    assert!(!output.status.success());
    assert!(text(&output).1.contains("block/no_decoder.v: cannot be read"));

    let output = truth(Path::new("block/decoder.v"), Path::new("doc/no_block.rst"), Path::new("cells"));
    assert!(!output.status.success());
    assert!(text(&output).1.contains("doc/no_block.rst: cannot be read"));
}

#[test]
fn combinational_loop_fails() {
    let netlist = edited(&read("block/decoder.v"), "u_an_0 (.A(A[0])", "u_an_0 (.A(ap[0])");
    let (output, _, stderr) = decoder_copy(&netlist);
    assert!(!output.status.success());
    assert!(stderr.contains("line 25: combinational loop through `u_ap_0` -> `u_an_0` -> `u_ap_0`"), "{stderr}");
}

#[test]
fn net_driven_twice_fails() {
    let netlist = edited(&read("block/decoder.v"), ".Y(q_lo[2])", ".Y(q_lo[1])");
    let (output, _, stderr) = decoder_copy(&netlist);
    assert!(!output.status.success());
    assert!(stderr.contains("net `q_lo[1]` is driven by instance `u_q_lo_2` (pin Y) and already by instance `u_q_lo_1` (pin Y)"), "{stderr}");
}

#[test]
fn taps_and_fill_without_connections_are_skipped() {
    // stand-in models with supply ports only, beside copies of the logic cells' models
    let folder = tempfile::tempdir().unwrap();
    let models = folder.path().join("models");
    for cell in ["lr_sc__inv_1", "lr_sc__stinv_1", "lr_sc__stinvhg_1", "lr_sc__staoi21_1"] {
        fs::create_dir_all(models.join(cell)).unwrap();
        fs::write(models.join(cell).join(format!("{cell}.v")), read(&format!("cells/{cell}/{cell}.v"))).unwrap();
    }
    for cell in ["lr_sc__tap_1", "lr_sc__fill_1", "lr_sc__fill_8"] {
        fs::create_dir_all(models.join(cell)).unwrap();
        let model = format!("module {cell} (\n    inout wire VPWR,\n    inout wire VGND,\n    inout wire VPB,\n    inout wire VNB\n);\nendmodule\n");
        fs::write(models.join(cell).join(format!("{cell}.v")), model).unwrap();
    }

    let physical = " lr_sc__tap_1 TAP_TAPCELL_ROW_0_0 ();\n lr_sc__fill_8 FILLER_0_1 ();\n lr_sc__fill_1 \\FILLER_0_9 ();\n\nendmodule\n";
    let netlist = written(folder.path(), "decoder.v", &edited(&read("block/decoder.v"), "\nendmodule\n", &format!("\n{physical}")));
    let output = truth(&netlist, Path::new("doc/block.rst"), &models);
    let (stdout, stderr) = text(&output);
    assert!(output.status.success(), "{stdout}{stderr}");
    assert!(stdout.contains("34 instances (3 without function skipped), 16 vectors checked"), "{stdout}");

    // a pin that the model does not have is refused on a tap as on any cell
    let netlist = written(folder.path(), "tapped.v", &edited(&read("block/decoder.v"), "\nendmodule\n", "\n lr_sc__tap_1 TAP_0 (.VPWR(EN));\n lr_sc__tap_1 TAP_1 (.Y(EN));\nendmodule\n"));
    let output = truth(&netlist, Path::new("doc/block.rst"), &models);
    assert!(!output.status.success());
    assert!(text(&output).1.contains("`Y` is not a pin of `lr_sc__tap_1` (instance `TAP_1`)"), "{}", text(&output).1);
}
