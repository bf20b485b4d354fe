use std::path::{Path, PathBuf};
use std::time::Instant;

use geometry::gds_read::{self, Reader};
use geometry::template::{Grid, OffGrid};
use geometry::{gds, layer, Cell, Point, Rect};

fn kit_gds() -> PathBuf {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let path = Path::new(&pdk).join("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds");
    assert!(path.is_file(), "no kit file {}", path.display());
    path
}

fn sample() -> Cell {
    let mut cell = Cell::new("read_sample", 1380, 2720);
    cell.rect(layer::PR_BOUNDARY, Rect::new(0, 0, 1380, 2720))
        .rect(layer::LI1, Rect::new(145, 700, 325, 1275))
        .rect(layer::MET1, Rect::new(0, -240, 1380, 240))
        .label(layer::LI1_LABEL, "A", Point::new(230, 850));
    cell
}

/// Our own writer's stream of the sample cell, in a temporary folder.
fn written() -> (tempfile::TempDir, PathBuf, Vec<u8>) {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("read_sample.gds");
    gds::write(&path, &[sample()], &Grid { step: 5, off_grid: OffGrid::Refuse }).unwrap();
    let bytes = std::fs::read(&path).unwrap();
    (folder, path, bytes)
}

/// Offsets and lengths of the records of a stream, up to ENDLIB.
fn records(bytes: &[u8]) -> Vec<(usize, usize, u8)> {
    let mut found = Vec::new();
    let mut offset = 0;
    while offset < bytes.len() {
        let length = u16::from_be_bytes([bytes[offset], bytes[offset + 1]]) as usize;
        found.push((offset, length, bytes[offset + 2]));
        offset += length;
    }
    found
}

#[test]
fn kit_stream_reads_every_structure() {
    let path = kit_gds();
    let start = Instant::now();
    let library = gds_read::read_file(&path).unwrap_or_else(|error| panic!("{error}"));
    eprintln!("{}: {:.3} s, {}", path.display(), start.elapsed().as_secs_f64(), library.reader);
    assert_eq!(library.structures.len(), 446);
    assert_eq!(library.units.metres, 1e-9);

    let inverter = library.structures.iter().find(|structure| structure.name == "sky130_fd_sc_hd__inv_1").unwrap();
    let labels: Vec<&str> = inverter.texts.iter().map(|text| text.string.as_str()).collect();
    for pin in ["A", "Y", "VGND", "VPWR"] {
        assert!(labels.contains(&pin), "{labels:?}");
    }
    assert!(inverter.boundaries.iter().any(|boundary| (boundary.layer, boundary.datatype) == (67, 20)));
    assert!(inverter.boundaries.iter().any(|boundary| (boundary.layer, boundary.datatype) == (236, 0)));
}

#[test]
fn our_writer_reads_back_through_both_parsers() {
    let (_folder, path, bytes) = written();
    let library = gds_read::read_file(&path).unwrap();
    assert_eq!(library.reader, Reader::Gds21);
    let mut ours = gds_read::with_own_reader(&bytes).unwrap();
    ours.reader = Reader::Gds21;
    assert_eq!(ours, library);

    let structure = &library.structures[0];
    assert_eq!((structure.name.as_str(), structure.boundaries.len(), structure.texts.len()), ("read_sample", 3, 1));
    assert_eq!(structure.texts[0].position, Point::new(230, 850));
    assert_eq!(gds::cells(&library).unwrap(), [sample()]);
}

fn record(kind: u8, data_type: u8, data: &[u8]) -> Vec<u8> {
    let mut bytes = ((data.len() + 4) as u16).to_be_bytes().to_vec();
    bytes.extend([kind, data_type]);
    bytes.extend(data);
    bytes
}

#[test]
fn optional_library_records_are_passed_over() {
    let (no_data, int16, real64, ascii) = (0, 2, 5, 6);
    let units = [gds21::GdsFloat64::encode(1e-3).to_be_bytes(), gds21::GdsFloat64::encode(1e-9).to_be_bytes()].concat();

    // Every optional library record, tape records first
    let mut bytes = Vec::new();
    bytes.extend(record(0x00, int16, &600i16.to_be_bytes())); // HEADER
    bytes.extend(record(0x01, int16, &[0; 24])); // BGNLIB
    bytes.extend(record(0x32, int16, &1i16.to_be_bytes())); // TAPENUM
    bytes.extend(record(0x33, int16, &[0; 12])); // TAPECODE
    bytes.extend(record(0x39, int16, &2i16.to_be_bytes())); // LIBDIRSIZE
    bytes.extend(record(0x3a, ascii, b"tape.srf")); // SRFNAME
    bytes.extend(record(0x3b, int16, &[0, 1, 0, 2, 0, 7])); // LIBSECUR
    bytes.extend(record(0x02, ascii, b"tape\0\0")); // LIBNAME
    bytes.extend(record(0x1f, ascii, &[0; 88])); // REFLIBS
    bytes.extend(record(0x20, ascii, &[0; 176])); // FONTS
    bytes.extend(record(0x23, ascii, b"attributes")); // ATTRTABLE
    bytes.extend(record(0x22, int16, &3i16.to_be_bytes())); // GENERATIONS
    bytes.extend(record(0x36, int16, &1i16.to_be_bytes())); // FORMAT
    bytes.extend(record(0x37, ascii, b"1 2 68")); // MASK
    bytes.extend(record(0x38, no_data, &[])); // ENDMASKS
    bytes.extend(record(0x03, real64, &units)); // UNITS
    bytes.extend(record(0x04, no_data, &[])); // ENDLIB

    let library = gds_read::with_own_reader(&bytes).unwrap_or_else(|fault| panic!("byte {}: {}", fault.offset, fault.cause));
    assert_eq!(library.name, "tape");
    assert_eq!(library.units.metres, 1e-9);
    assert!(library.structures.is_empty());
}

#[test]
fn truncated_record_names_the_file_and_its_offset() {
    let (folder, _path, bytes) = written();
    let (offset, length, _) = *records(&bytes).iter().rev().find(|(_, _, kind)| *kind == 0x10).unwrap();
    let path = folder.path().join("read_truncated.gds");
    std::fs::write(&path, &bytes[..offset + 10]).unwrap();

    let message = gds_read::read_file(&path).unwrap_err().to_string();
    let expected = format!("file {}: byte {offset}: XY record declares {length} bytes, only 10 are left", path.display());
    assert!(message.starts_with(&expected), "{message}");
    assert!(message.contains("gds21 refused it too"), "{message}");
}

#[test]
fn unknown_record_type_names_its_offset() {
    let (folder, _path, mut bytes) = written();
    let (offset, _, kind) = records(&bytes)[2];
    assert_eq!(kind, 0x02, "the third record of our writer's stream is LIBNAME");
    bytes[offset + 2] = 0x60;
    let path = folder.path().join("read_unknown.gds");
    std::fs::write(&path, &bytes).unwrap();

    let message = gds_read::read_file(&path).unwrap_err().to_string();
    assert!(message.starts_with(&format!("file {}: byte {offset}: unknown record type 0x60", path.display())), "{message}");
}

#[test]
fn missing_file_is_named() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("nokit.gds");
    let message = gds_read::read_file(&path).unwrap_err().to_string();
    assert!(message.starts_with(&format!("file {}: cannot read", path.display())), "{message}");
}

/// A stream of one structure, read_shape, that holds one li1 boundary of these points, in database units of
/// `metres`, with the offset of its XY record. `generations` adds a library record that gds21 refuses, so that
/// our own parser reads the stream.
fn one_boundary(points: &[(i32, i32)], metres: f64, generations: bool) -> (Vec<u8>, usize) {
    let real = |value: f64| gds21::GdsFloat64::encode(value).to_be_bytes();
    let mut bytes = record(0x00, 2, &600i16.to_be_bytes());
    bytes.extend(record(0x01, 2, &[0; 24]));
    bytes.extend(record(0x02, 6, b"read_units"));
    if generations {
        bytes.extend(record(0x22, 2, &3i16.to_be_bytes()));
    }
    bytes.extend(record(0x03, 5, &[real(metres / 1e-6), real(metres)].concat()));
    bytes.extend(record(0x05, 2, &[0; 24]));
    bytes.extend(record(0x06, 6, b"read_shape"));
    bytes.extend(record(0x08, 0, &[]));
    bytes.extend(record(0x0d, 2, &67i16.to_be_bytes()));
    bytes.extend(record(0x0e, 2, &20i16.to_be_bytes()));
    let xy = bytes.len();
    let coordinates: Vec<u8> = points.iter().flat_map(|(x, y)| [x.to_be_bytes(), y.to_be_bytes()].concat()).collect();
    bytes.extend(record(0x10, 3, &coordinates));
    bytes.extend(record(0x11, 0, &[]));
    bytes.extend(record(0x07, 0, &[]));
    bytes.extend(record(0x04, 0, &[]));
    (bytes, xy)
}

/// Reads the stream from a file in a temporary folder; the error comes with that file's name.
fn read_stream(bytes: &[u8]) -> (String, Result<gds_read::Library, String>) {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("read_shape.gds");
    std::fs::write(&path, bytes).unwrap();
    (path.display().to_string(), gds_read::read_file(&path).map_err(|error| error.to_string()))
}

#[test]
fn three_point_boundary_fails_in_both_parsers_with_its_structure_and_offset() {
    let triangle = [(0, 0), (100, 0), (100, 100)];
    let (bytes, xy) = one_boundary(&triangle, 1e-9, false);
    assert!(gds_read::with_gds21(&bytes).is_ok(), "gds21 takes a boundary of any number of points");
    let (file, read) = read_stream(&bytes);
    let cause = "BOUNDARY in structure read_shape holds 3 points, and a boundary needs at least 4 with the closing one";
    assert_eq!(read.unwrap_err(), format!("file {file}: byte {xy}: {cause}"));

    let (bytes, xy) = one_boundary(&triangle, 1e-9, true);
    let (file, read) = read_stream(&bytes);
    let message = read.unwrap_err();
    assert!(message.starts_with(&format!("file {file}: byte {xy}: {cause} (gds21 refused it too: ")), "{message}");
}

#[test]
fn four_point_boundary_reads_when_it_closes_and_fails_when_it_does_not() {
    for generations in [false, true] {
        let (bytes, _) = one_boundary(&[(0, 0), (100, 0), (0, 100), (0, 0)], 1e-9, generations);
        let library = read_stream(&bytes).1.unwrap();
        assert_eq!(matches!(library.reader, Reader::Own { .. }), generations, "{}", library.reader);
        assert_eq!(library.structures[0].boundaries[0].points.len(), 4);

        let (bytes, xy) = one_boundary(&[(0, 0), (100, 0), (100, 100), (0, 100)], 1e-9, generations);
        let (file, read) = read_stream(&bytes);
        let message = read.unwrap_err();
        let expected = format!("file {file}: byte {xy}: BOUNDARY in structure read_shape does not close: its last point (0, 100) is not its first (0, 0)");
        assert!(message.starts_with(&expected), "{message}");
    }
}

#[test]
fn sub_nanometre_coordinates_are_kept_and_named_by_both_parsers() {
    // On a 0.5 nm database unit, 1211 units are 605.5 nm and 1210 units are 605 nm.
    let square = [(0, 0), (1211, 0), (1211, 1210), (0, 1210), (0, 0)];
    for generations in [false, true] {
        let (bytes, xy) = one_boundary(&square, 5e-10, generations);
        let library = read_stream(&bytes).1.unwrap();
        assert_eq!(matches!(library.reader, Reader::Own { .. }), generations, "{}", library.reader);
        assert_eq!(library.structures[0].boundaries[0].points[2], Point::new(1211, 1210));
        let named: Vec<(usize, &str, &str, i32)> = library.off_nanometre.iter().map(|value| (value.offset, value.structure.as_str(), value.record, value.units)).collect();
        assert_eq!(named, [(xy, "read_shape", "XY", 1211), (xy, "read_shape", "XY", 1211)]);
        assert!((library.off_nanometre[0].microns - 0.6055).abs() < 1e-12, "{}", library.off_nanometre[0].microns);
    }

    let (bytes, _) = one_boundary(&square, 1e-9, false);
    assert!(read_stream(&bytes).1.unwrap().off_nanometre.is_empty());
}
