use std::path::{Path, PathBuf};
use std::time::Instant;

use geometry::lef_read::{self, LayerShapes, LayerType, LefShape, PinDirection, PinShape, PinUse, Reader, Rounded, RoutingDirection, SiteClass, Symmetry};
use geometry::{Point, Rect};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn kit(file: &str) -> PathBuf {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let path = Path::new(&pdk).join("sky130A/libs.ref/sky130_fd_sc_hd").join(file);
    assert!(path.is_file(), "no kit file {}", path.display());
    path
}

fn timed_read(path: &Path) -> lef_read::Library {
    let start = Instant::now();
    let library = lef_read::read_file(path).unwrap_or_else(|error| panic!("{error}"));
    eprintln!("{}: {:.3} s, {}", path.display(), start.elapsed().as_secs_f64(), library.reader);
    library
}

fn own_refusal(library: &lef_read::Library) -> &str {
    match &library.reader {
        Reader::Own { refusal } => refusal,
        Reader::Lef21 => panic!("lef21 read a file that it was expected to refuse"),
    }
}

#[test]
fn kit_technology_lef_reads_through_our_parser() {
    let library = timed_read(&kit("techlef/sky130_fd_sc_hd__nom.tlef"));
    // lef21's refusal as a sentence with the line and the statement, as the summary of `lucidrows check` prints it
    assert_eq!(own_refusal(&library), "line 29, `MANUFACTURINGGRID 0.005 ;`: it does not support MANUFACTURINGGRID");
    assert_eq!(library.reader.to_string(), "own reader (lef21 refused line 29, `MANUFACTURINGGRID 0.005 ;`: it does not support MANUFACTURINGGRID)");
    assert_eq!(library.database_microns, Some(1000));
    assert_eq!(library.manufacturing_grid, Some(5));

    let names: Vec<&str> = library.layers.iter().map(|layer| layer.name.as_str()).collect();
    assert_eq!(names, ["nwell", "pwell", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]);
    let li1 = library.layer("li1").unwrap();
    assert_eq!(li1.layer_type, Some(LayerType::Routing));
    assert_eq!(li1.direction, Some(RoutingDirection::Vertical));
    assert_eq!((li1.pitch, li1.offset, li1.width, li1.spacing), (Some((460, 340)), Some((230, 170)), Some(170), None));
    let met1 = library.layer("met1").unwrap();
    assert_eq!(met1.direction, Some(RoutingDirection::Horizontal));
    assert_eq!((met1.pitch, met1.offset, met1.width), (Some((340, 340)), Some((170, 170)), Some(140)));
    assert_eq!(library.layer("mcon").unwrap().spacing, Some(190));

    // met1's only spacing is its table, and mcon's metal landing is set by its ENCLOSURE ABOVE
    assert_eq!((met1.spacing, met1.spacing_table, met1.least_spacing()), (None, Some(140), Some(140)));
    assert_eq!(li1.least_spacing(), Some(170));
    assert_eq!(library.layer("mcon").unwrap().enclosure_above, Some((30, 60)));
    assert_eq!(library.layer("via").unwrap().enclosure_above, Some((55, 85)));
    assert_eq!(library.layer("mcon").unwrap().enclosure_below, Some((0, 0)));
    assert_eq!(met1.enclosure_above, None);
    assert_eq!(library.layer("met5").unwrap().pitch, Some((3400, 3400)));

    let site = library.site("unithd").unwrap();
    assert_eq!((site.class, site.size, site.symmetry.as_slice()), (SiteClass::Core, (460, 2720), &[Symmetry::Y][..]));
    assert_eq!(library.site("unithddbl").unwrap().size, (460, 5440));
    assert!(library.macros.is_empty());
}

#[test]
fn kit_cell_lef_reads_every_macro() {
    let library = timed_read(&kit("lef/sky130_fd_sc_hd.lef"));
    assert_eq!(library.macros.len(), 437);
    assert_eq!(library.macros.iter().filter(|cell| cell.class.as_deref() == Some("CORE WELLTAP")).count(), 11);

    let inverter = library.find_macro("sky130_fd_sc_hd__inv_1").unwrap();
    assert_eq!((inverter.size, inverter.site.as_deref()), (Some((1380, 2720)), Some("unithd")));
    assert_eq!(inverter.symmetry, [Symmetry::X, Symmetry::Y, Symmetry::R90]);
    let names: Vec<&str> = inverter.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    let ground = inverter.pin("VGND").unwrap();
    assert_eq!((ground.direction, ground.usage, ground.shape), (Some(PinDirection::Inout), Some(PinUse::Ground), Some(PinShape::Abutment)));
    assert_eq!(ground.ports[0].layers[0].shapes, [LefShape::Rect(Rect::new(0, -240, 1380, 240))]);
    assert!(!inverter.obstructions.is_empty());
}

#[test]
fn committed_views_read_the_same_through_both_parsers() {
    let mut paths: Vec<PathBuf> = std::fs::read_dir(root().join("lef")).unwrap().map(|entry| entry.unwrap().path()).collect();
    paths.push(case("read_macro.lef"));
    paths.sort();
    assert!(paths.len() >= 10, "{paths:?}");
    for path in paths {
        let theirs = lef_read::with_lef21(&path).unwrap_or_else(|refusal| panic!("{}: lef21 refused {refusal}", path.display()));
        let mut ours = lef_read::with_own_reader(&std::fs::read_to_string(&path).unwrap()).unwrap_or_else(|fault| panic!("{}: {fault:?}", path.display()));
        ours.reader = Reader::Lef21;
        assert_eq!(ours, theirs, "{}", path.display());
        assert_eq!(lef_read::read_file(&path).unwrap().reader, Reader::Lef21);
    }
}

#[test]
fn every_kept_shape_of_a_cell_lef() {
    let library = lef_read::read_file(&case("read_macro.lef")).unwrap();
    let cell = &library.macros[0];
    assert_eq!(cell.class.as_deref(), Some("CORE WELLTAP"));
    assert_eq!(cell.foreign.as_ref().map(|foreign| foreign.origin), Some(Some(Point::new(0, 0))));
    let clock = cell.pin("A").unwrap();
    assert_eq!(clock.usage, Some(PinUse::Clock));
    assert_eq!(clock.ports.len(), 2);
    let li1 = &clock.ports[0].layers[0];
    assert_eq!(li1.shapes[1], LefShape::Polygon(vec![Point::new(500, 500), Point::new(900, 500), Point::new(900, 800), Point::new(700, 800), Point::new(700, 1200), Point::new(500, 1200)]));
    let met1 = &clock.ports[0].layers[1];
    assert_eq!((met1.width, met1.shapes.len(), met1.vias[0].at), (Some(140), 1, Point::new(200, 300)));
    assert_eq!(clock.ports[1].layers[0].shapes, [LefShape::Rect(Rect::new(1, 0, 200, 200))]);
    assert_eq!(cell.rounded, rounded(&[(35, "0.0005")]));
    assert_eq!(cell.pin("Z").unwrap().direction, Some(PinDirection::OutputTristate));
    assert_eq!(
        cell.obstructions[0],
        LayerShapes { layer: "li1".into(), width: None, shapes: vec![LefShape::Rect(Rect::new(400, 0, 1000, 170))], vias: Vec::new() }
    );
}

#[test]
fn technology_blocks_we_do_not_use_are_passed_over() {
    let library = lef_read::read_file(&case("read_tech.lef")).unwrap();
    assert!(own_refusal(&library).contains("MANUFACTURINGGRID"), "{}", library.reader);
    assert_eq!((library.database_microns, library.manufacturing_grid), (Some(2000), Some(5)));
    let names: Vec<&str> = library.layers.iter().map(|layer| layer.name.as_str()).collect();
    assert_eq!(names, ["poly", "m1", "v1"]);
    let m1 = library.layer("m1").unwrap();
    assert_eq!((m1.pitch, m1.offset, m1.width, m1.spacing), (Some((200, 400)), Some((100, 100)), Some(91), Some(100)));
    assert_eq!((m1.spacing_table, m1.least_spacing()), (Some(110), Some(110)));
    let v1 = library.layer("v1").unwrap();
    assert_eq!(v1.layer_type, Some(LayerType::Cut));
    assert_eq!((v1.enclosure_above, v1.enclosure_below), (Some((30, 60)), Some((0, 0))));
    assert_eq!(library.site("core_small").unwrap().symmetry, [Symmetry::X, Symmetry::Y]);
}

fn failure(path: &Path) -> String {
    lef_read::read_file(path).map(|library| format!("read with {}", library.reader)).unwrap_err().to_string()
}

#[test]
fn garbled_number_names_the_file_and_line() {
    let path = case("read_garbled_number.lef");
    let message = failure(&path);
    assert!(message.starts_with(&format!("file {}: line 13: RECT takes a number, found `0.7x5`", path.display())), "{message}");
}

#[test]
fn unknown_keyword_names_the_file_and_line() {
    let path = case("read_unknown_keyword.lef");
    let message = failure(&path);
    assert!(message.starts_with(&format!("file {}: line 10: unknown keyword FROBNICATE in LAYER met1", path.display())), "{message}");
    assert!(message.contains("lef21 refused it too"), "{message}");
}

#[test]
fn missing_file_is_named() {
    let path = case("read_nokit.lef");
    let message = failure(&path);
    assert!(message.starts_with(&format!("file {}: cannot read", path.display())), "{message}");
}

#[test]
fn broken_blocks_fail_with_their_line() {
    let fault = |text: &str| lef_read::with_own_reader(text).unwrap_err();
    assert_eq!(fault("MACRO a\n  SIZE 1 BY 2 ;\nEND b\n").line, 3);
    assert_eq!(fault("MACRO a\n  SIZE 1 BY 2 ;\nEND b\n").cause, "END b closes MACRO a");
    assert_eq!(fault("SITE s\n  CLASS CORE ;\n  SIZE 1 2 ;\nEND s\n").cause, "SIZE takes WIDTH BY HEIGHT, found `2`");
    assert_eq!(fault("VIA v DEFAULT\n  LAYER m1 ;\n").cause, "the file ends inside VIA v");
    assert_eq!(fault("LAYER m1\n  TYPE ROUTING\nEND m1\n").line, 3);
    assert_eq!(fault("PROPERTY \"open ;\n").cause, "a quoted string is never closed");
    assert_eq!(fault("SITE s\n  SIZE 1 BY 2 ;\nEND s\n").cause, "SITE s has no CLASS");
    assert_eq!(fault("UNITS\n  DATABASE MICRONS 1e3 ;\nEND UNITS\n").cause, "DATABASE MICRONS takes a whole number, found `1e3`");
}

#[test]
fn wrong_end_of_units_is_named_on_its_own_line() {
    let text = "UNITS\n  DATABASE MICRONS 1000 ;\nEND MACRO\n\nSITE s\n  CLASS CORE ;\n  SIZE 1 BY 2 ;\nEND s\n";
    let fault = lef_read::with_own_reader(text).unwrap_err();
    assert_eq!((fault.line, fault.cause.as_str()), (3, "END MACRO closes UNITS"));
}

#[test]
fn first_spacing_statement_is_kept_in_either_order() {
    let spacing = |first: &str, second: &str| {
        let text = format!("LAYER m1\n  TYPE ROUTING ;\n  SPACING {first} ;\n  SPACING {second} RANGE 3.0 100 ;\nEND m1\n");
        lef_read::with_own_reader(&text).unwrap().layers[0].spacing
    };
    assert_eq!(spacing("0.14", "0.28"), Some(140));
    assert_eq!(spacing("0.28", "0.14"), Some(280));
}

fn rounded(values: &[(usize, &str)]) -> Vec<Rounded> {
    values.iter().map(|(line, value)| Rounded { line: *line, value: value.to_string() }).collect()
}

#[test]
fn empty_file_names_the_file() {
    let path = case("read_empty.lef");
    let message = failure(&path);
    assert!(message.starts_with(&format!("file {}: line 1: the file holds no LEF statement", path.display())), "{message}");
    assert_eq!(lef_read::with_own_reader("# comments alone\n\n# are no library\n").unwrap_err().cause, "the file holds no LEF statement");
}

#[test]
fn half_nanometre_values_are_named_by_both_parsers() {
    let path = case("read_half_nanometre.lef");
    let theirs = lef_read::with_lef21(&path).unwrap();
    let mut ours = lef_read::with_own_reader(&std::fs::read_to_string(&path).unwrap()).unwrap();
    ours.reader = Reader::Lef21;
    assert_eq!(ours, theirs);

    let library = lef_read::read_file(&path).unwrap();
    assert_eq!((library.reader.clone(), library.database_microns), (Reader::Lef21, Some(2000)));
    assert_eq!(library.rounded, rounded(&[(10, "0.4605")]));
    let cell = &library.macros[0];
    assert_eq!(cell.rounded, rounded(&[(24, "0.6055")]));
    assert_eq!(cell.rounded[0].held(), 606);

    // 0.6050 on line 25 is 605 nm exactly, so it is held as it is and not named
    let shapes = &cell.pin("A").unwrap().ports[0].layers[0].shapes;
    assert_eq!(shapes[2], LefShape::Rect(Rect::new(145, 1900, 605, 2200)));
}

#[test]
fn rounded_values_are_named_where_lef21_refuses_the_file() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("read_half_grid.tlef");
    let text = "VERSION 5.8 ;\nMANUFACTURINGGRID 0.0005 ;\nMACRO half\n  SIZE 0.4600 BY 2.7205 ;\nEND half\nEND LIBRARY\n";
    std::fs::write(&path, text).unwrap();
    let library = lef_read::read_file(&path).unwrap();
    assert!(own_refusal(&library).contains("MANUFACTURINGGRID"), "{}", library.reader);
    assert_eq!(library.rounded, rounded(&[(2, "0.0005")]));
    assert_eq!(library.macros[0].rounded, rounded(&[(4, "2.7205")]));
    assert_eq!(library.all_rounded().len(), 2);
}

#[test]
fn refusal_of_a_garbled_number_gives_its_line_and_statement() {
    let path = case("read_garbled_number.lef");
    let message = failure(&path);
    assert!(message.contains("(lef21 refused it too, line 13, `RECT 0.085 0.7x5 0.375 1.275 ;`: it expected a number where"), "{message}");
    assert!(!message.contains("ParserState") && !message.contains("line_num"), "{message}");
}

#[test]
fn refusal_of_an_empty_file_names_its_end() {
    let message = failure(&case("read_empty.lef"));
    assert!(message.contains("lef21 refused it too, line 1: it expected a name where the end of the file stands"), "{message}");
}

/// A copy of a case file with one statement doubled, and the lines of the original and its copy.
fn with_second_size(folder: &Path, name: &str, size: &str, other: &str) -> (PathBuf, usize) {
    let text = std::fs::read_to_string(case(name)).unwrap();
    assert!(text.contains(size), "{size} not in {name}");
    let first = 1 + text.lines().position(|line| line.contains(size)).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, text.replacen(size, &format!("{other}\n  {size}"), 1)).unwrap();
    (path, first)
}

#[test]
fn second_size_of_a_macro_is_refused_by_either_reader() {
    let folder = tempfile::tempdir().unwrap();
    // lef21 reads this file and keeps the last SIZE; our parser reads it again and refuses it
    let (path, first) = with_second_size(folder.path(), "read_macro.lef", "SIZE 1.380 BY 2.720 ;", "SIZE 1.375 BY 2.720 ;");
    assert_eq!(
        failure(&path),
        format!("file {}: line {}: SIZE given twice in MACRO read_buffer, first on line {first}; lef21 reads the file but keeps only the last, so it is refused", path.display(), first + 1)
    );
    // a SIZE in a comment is no statement
    let text = std::fs::read_to_string(case("read_macro.lef")).unwrap().replacen("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY 2.720 ; # SIZE 1.375 BY 2.720", 1);
    std::fs::write(&path, text).unwrap();
    assert_eq!(lef_read::read_file(&path).unwrap().macros[0].size, Some((1380, 2720)));
}
