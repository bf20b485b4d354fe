//! src/read.rs is compiled into this test crate by path, so that its functions run without the binary.

#[path = "../src/read.rs"]
mod read;

use std::path::{Path, PathBuf};
use std::process::Command;

use geometry::template::{Grid, OffGrid};
use geometry::{gds, layer, Cell, Point, Rect};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases").join(name)
}

fn script() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tools/bench_read.py")
}

fn python() -> String {
    std::env::var("PYTHON_EXE").expect("PYTHON_EXE is not set; it must name a Python that has the klayout module")
}

/// A stream of two small cells from our own writer.
fn small_gds(folder: &Path) -> PathBuf {
    let cells: Vec<Cell> = ["read_a", "read_b"]
        .iter()
        .map(|name| {
            let mut cell = Cell::new(*name, 460, 2720);
            cell.rect(layer::LI1, Rect::new(85, 300, 375, 900));
            cell
        })
        .collect();
    let path = folder.join("read_small.gds");
    gds::write(&path, &cells, &Grid { step: 5, off_grid: OffGrid::Refuse }).unwrap();
    path
}

#[test]
fn each_file_gets_its_kind_reader_and_counts() {
    let folder = tempfile::tempdir().unwrap();
    let gds = small_gds(folder.path());
    assert_eq!(read::describe(&gds).unwrap(), format!("{}: GDS, gds21, 2 structures", gds.display()));

    let tech = case("read_tech.lef");
    let text = read::describe(&tech).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert!(lines[0].starts_with(&format!("{}: LEF, own reader (lef21 refused line 11, `MANUFACTURINGGRID 0.005 ;`: it does not support MANUFACTURINGGRID)", tech.display())), "{text}");
    assert!(lines[0].ends_with(", 3 layers, 1 site, 0 macros"), "{text}");
    assert_eq!(lines[1..], [format!("{}: line 34: 0.0905 um is not a whole number of nanometres, held as 91 nm", tech.display())]);

    let cell = case("read_macro.lef");
    let expected = [
        format!("{}: LEF, lef21, 0 layers, 1 site, 1 macro", cell.display()),
        format!("{}: line 35: 0.0005 um in MACRO read_buffer is not a whole number of nanometres, held as 1 nm", cell.display()),
    ];
    assert_eq!(read::describe(&cell).unwrap(), expected.join("\n"));
    read::read_files(&[gds, tech, cell]).unwrap();
}

#[test]
fn unknown_kind_and_unreadable_files_fail() {
    let error = read::describe(Path::new("template/lr_sc.toml")).unwrap_err().to_string();
    assert!(error.contains("not a GDS"), "{error}");
    let error = read::describe(&case("read_garbled_number.lef")).unwrap_err().to_string();
    assert!(error.contains("line 13"), "{error}");

    let error = read::read_files(&[case("read_macro.lef"), case("read_nokit.lef")]).unwrap_err().to_string();
    assert_eq!(error, "1 of 2 files could not be read");
    assert!(read::read_files(&[]).is_err());
}

#[test]
fn empty_lef_is_an_error() {
    let path = case("read_empty.lef");
    let error = read::describe(&path).unwrap_err().to_string();
    assert!(error.starts_with(&format!("file {}: line 1: the file holds no LEF statement", path.display())), "{error}");
}

#[test]
fn values_between_nanometres_are_named_with_file_and_line() {
    let path = case("read_half_nanometre.lef");
    let text = read::describe(&path).unwrap();
    let file = path.display();
    let expected = [
        format!("{file}: LEF, lef21, 0 layers, 1 site, 1 macro"),
        format!("{file}: line 10: 0.4605 um is not a whole number of nanometres, held as 461 nm"),
        format!("{file}: line 24: 0.6055 um in MACRO read_half is not a whole number of nanometres, held as 606 nm"),
    ];
    assert_eq!(text.lines().collect::<Vec<_>>(), expected);
}

#[test]
fn gds_coordinates_between_nanometres_are_named() {
    // The writer's 1210 and 1211 nm become 605 and 605.5 nm once the database unit is set to 0.5 nm.
    let mut cell = Cell::new("read_half", 1380, 2720);
    cell.rect(layer::LI1, Rect::new(0, 0, 1211, 1210));
    let mut library = gds::library("read_half", &[cell], &Grid { step: 1, off_grid: OffGrid::Refuse }).unwrap();
    library.units.0 = 5e-4;
    library.units.1 = 5e-10;
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("read_half.gds");
    library.save(&path).unwrap();

    let text = read::describe(&path).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), 3, "{text}");
    assert_eq!(lines[0], format!("{}: GDS, gds21, 1 structure", path.display()));
    for line in &lines[1..] {
        assert!(line.starts_with(&format!("{}: byte ", path.display())), "{line}");
        assert!(line.ends_with(": XY value 1211 in structure read_half is 0.6055 um, not a whole number of nanometres"), "{line}");
    }
}

/// Runs the built binary with a backtrace asked for, as a shell set up for debugging would.
fn lucidrows(arguments: &[&Path]) -> (Option<i32>, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_lucidrows")).arg("read").args(arguments).env("RUST_BACKTRACE", "1").env("RUST_LIB_BACKTRACE", "1").output().unwrap();
    (output.status.code(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

#[test]
fn failed_read_prints_the_error_alone_under_rust_backtrace() {
    for path in [case("read_nokit.lef"), case("read_garbled_number.lef")] {
        let (code, _, stderr) = lucidrows(&[&path]);
        assert_eq!(code, Some(1), "{stderr}");
        assert!(stderr.starts_with(&format!("file {}: ", path.display())), "{stderr}");
        assert!(stderr.ends_with("Error: 1 of 1 files could not be read\n"), "{stderr}");
        assert!(!stderr.to_lowercase().contains("backtrace"), "{stderr}");
    }
}

#[test]
fn caught_gds21_panic_prints_nothing() {
    // gds21 panics on an empty label, and our own parser reads the stream after it
    let mut cell = Cell::new("read_blank", 460, 2720);
    cell.label(layer::LI1_LABEL, "", Point::new(0, 0));
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("read_blank.gds");
    gds::write(&path, &[cell], &Grid { step: 5, off_grid: OffGrid::Refuse }).unwrap();

    let (code, stdout, stderr) = lucidrows(&[&path]);
    assert_eq!(code, Some(0), "{stderr}");
    assert!(stdout.contains("own reader (gds21 refused: panicked: "), "{stdout}");
    assert_eq!(stderr, "");
}

#[test]
fn bench_counts_agree_with_klayout() {
    let folder = tempfile::tempdir().unwrap();
    let gds = small_gds(folder.path());
    let klayout = read::klayout_gds(&gds, &python(), &script()).unwrap();
    assert_eq!(klayout.count, 2);
    assert!(klayout.seconds > 0.0);
    read::bench_read(&gds, &case("read_macro.lef"), &python(), &script()).unwrap();
}

#[test]
fn failing_klayout_run_is_an_error() {
    let folder = tempfile::tempdir().unwrap();
    let gds = small_gds(folder.path());
    let error = read::bench_read(&gds, &case("read_macro.lef"), "false", &script()).unwrap_err().to_string();
    assert!(error.starts_with(&format!("KLayout read of {} failed", gds.display())), "{error}");

    let garbage = folder.path().join("read_garbage.gds");
    std::fs::write(&garbage, b"not a stream").unwrap();
    let error = read::klayout_gds(&garbage, &python(), &script()).unwrap_err().to_string();
    assert!(error.contains("unknown format"), "{error}");

    let error = read::klayout_gds(&gds, &python(), &folder.path().join("nokit_bench.py")).unwrap_err().to_string();
    assert!(error.starts_with("timing script") && error.ends_with("nokit_bench.py is missing"), "{error}");
}
