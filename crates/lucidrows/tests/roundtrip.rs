// Magic and KLayout must be on PATH; a missing one fails these tests.
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use geometry::template::{Grid, OffGrid};
use geometry::{gds, layer, Rect};

const TAP: &str = "lr_sc__tap_1";

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn lucidrows(out: &Path, arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_lucidrows"))
        .current_dir(root())
        .arg("--out").arg(out)
        .args(arguments)
        .output()
        .unwrap()
}

fn drawn_tap() -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    let result = lucidrows(folder.path(), &["draw", TAP]);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    folder
}

fn round_trip(out: &Path, extra: &[&str]) -> (bool, String) {
    let mut arguments = vec!["roundtrip", "--jobs", "1"];
    arguments.extend_from_slice(extra);
    arguments.push(TAP);
    let result = lucidrows(out, &arguments);
    (result.status.success(), String::from_utf8_lossy(&result.stdout).into_owned())
}

// Adds one li1 box to the core's GDS only, so that Magic's GDS lacks it
fn add_li1_box(out: &Path, rect: Rect) {
    let path = out.join(format!("gds/{TAP}.gds"));
    let mut cells = gds::read(&std::fs::read(&path).unwrap()).unwrap();
    cells[0].rect(layer::LI1, rect);
    gds::write(&path, &cells, &Grid { step: 5, off_grid: OffGrid::Refuse }).unwrap();
}

#[test]
fn tap_comes_back_unchanged() {
    let folder = drawn_tap();
    let (passed, report) = round_trip(folder.path(), &[]);
    assert!(passed, "{report}");
    assert!(report.contains("lr_sc__tap_1: empty XOR on 13 layers"), "{report}");
    assert!(folder.path().join("roundtrip/lr_sc__tap_1/lr_sc__tap_1.gds").is_file());
}

#[test]
fn one_five_nanometre_box_is_named_with_its_layer() {
    let folder = drawn_tap();
    add_li1_box(folder.path(), Rect::new(0, 1000, 5, 1005));
    let (passed, report) = round_trip(folder.path(), &[]);
    assert!(!passed, "{report}");
    assert!(report.contains("lr_sc__tap_1: li1 (67/20) differs by 0.000025 um2 (0.000025 only in ours, 0.000000 only in Magic's), first box (0.000, 1.000) to (0.005, 1.005) um"), "{report}");
    assert!(report.ends_with("roundtrip: 0 of 1 cells with an empty XOR\n"), "{report}");
}

// The box overlaps the lower li1 strap (0.085 to 0.375 by -0.085 to 0.685 um) in a corner of
// 0.075 by 0.085 um, so the XOR is 0.2 * 0.3 - 0.075 * 0.085 = 0.053625 um2.
#[test]
fn area_of_a_partly_covered_box_agrees_with_the_hand_figure() {
    let folder = drawn_tap();
    add_li1_box(folder.path(), Rect::new(300, 600, 500, 900));
    let (passed, report) = round_trip(folder.path(), &[]);
    assert!(!passed, "{report}");
    let hand = 0.2 * 0.3 - 0.075 * 0.085;
    assert!(report.contains(&format!("li1 (67/20) differs by {hand:.6} um2")), "{hand:.6}: {report}");
    assert!(report.contains("first box (0.300, 0.600) to (0.500, 0.900) um"), "{report}");
}

#[test]
fn missing_programs_and_views_are_named() {
    let folder = drawn_tap();
    let (passed, report) = round_trip(folder.path(), &["--magic", "/nonexistent/nokit-magic"]);
    assert!(!passed && report.contains("round trip failed: Magic did not start (/nonexistent/nokit-magic"), "{report}");

    let (passed, report) = round_trip(folder.path(), &["--python", "/nonexistent/nokit-python"]);
    assert!(!passed && report.contains("round trip failed: KLayout XOR did not start (/nonexistent/nokit-python"), "{report}");

    std::fs::remove_file(folder.path().join(format!("gds/{TAP}.gds"))).unwrap();
    let (passed, report) = round_trip(folder.path(), &[]);
    assert!(!passed && report.contains("lr_sc__tap_1.gds is missing"), "{report}");
}

#[test]
fn mag_that_magic_cannot_read_fails_with_its_line() {
    let folder = drawn_tap();
    let mag = folder.path().join(format!("mag/{TAP}.mag"));
    let text = std::fs::read_to_string(&mag).unwrap().replace("<< psubdiff >>", "<< nokitdiff >>");
    std::fs::write(&mag, text).unwrap();
    let (passed, report) = round_trip(folder.path(), &[]);
    assert!(!passed && report.contains("Unrecognized layer (type) name \"nokitdiff\""), "{report}");

    std::fs::remove_file(&mag).unwrap();
    let (passed, report) = round_trip(folder.path(), &[]);
    assert!(!passed && report.contains("lr_sc__tap_1.mag is missing"), "{report}");
}
