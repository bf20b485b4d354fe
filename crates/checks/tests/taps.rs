// wells.taps on the rows of tests/cases, with every lr_sc cell drawn into a scratch folder.

use std::path::{Path, PathBuf};

use checks::rows;
use checks::{Judged, Manifest, Status, Verdict};
use gds21::{GdsElement, GdsPoint};
use geometry::shape::{Orientation, Point};
use geometry::{gds, Template};

fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn case(name: &str) -> PathBuf {
    repository().join("tests/cases").join(name)
}

fn template() -> Template {
    Template::load(repository().join("template/lr_sc.toml")).unwrap()
}

/// The GDS of every cell with a generator, and the manifest that lists them with these rows.
struct Library {
    folder: tempfile::TempDir,
}

impl Library {
    fn new() -> Library {
        let folder = tempfile::tempdir().unwrap();
        let template = template();
        for (name, generate) in cells::GENERATORS {
            gds::write(folder.path().join(format!("{name}.gds")), &[generate(&template).cell], &template.grid).unwrap();
        }
        Library { folder }
    }

    fn path(&self, file: &str) -> PathBuf {
        self.folder.path().join(file)
    }

    fn judge(&self, rows: &[PathBuf]) -> Judged {
        let folder = self.folder.path().display();
        let listed: Vec<String> = rows.iter().map(|path| format!("\"{}\"", path.display())).collect();
        let mut text = format!(
            "name = \"lr_sc\"\ntemplate = \"{}\"\ntechnology_lef = [\"{folder}/none.tlef\"]\nrows = [{}]\n\n[views]\ngds = \"{folder}/{{cell}}.gds\"\nmag = \"{folder}/{{cell}}.mag\"\nmag_tech = \"sky130A\"\nmag_lambda_um = 0.01\nlef = \"{folder}/{{cell}}.lef\"\ncdl = \"{folder}/{{cell}}.cdl\"\n",
            repository().join("template/lr_sc.toml").display(),
            listed.join(", ")
        );
        for (name, _) in cells::GENERATORS {
            let wells = if *name == "lr_sc__tap_1" { "tap" } else { "logic" };
            text += &format!("\n[[cell]]\nname = \"{name}\"\nwells = \"{wells}\"\nliberty = false\n");
        }
        let manifest = Manifest::parse(&text, "scratch.toml", &|_| None).unwrap();
        let judged = checks::taps::reach(&checks::context(&manifest), &checks::library::load(&manifest));
        assert_eq!(judged.verdicts.len(), cells::GENERATORS.len());
        judged
    }

    /// A file of the scratch folder with the given text.
    fn written(&self, name: &str, text: &str) -> PathBuf {
        let path = self.path(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    /// A copy of a case file with its text changed.
    fn edited(&self, name: &str, change: impl FnOnce(String) -> String) -> PathBuf {
        let path = self.path(name);
        std::fs::write(&path, change(std::fs::read_to_string(case(name)).unwrap())).unwrap();
        path
    }
}

fn verdict<'a>(judged: &'a Judged, cell: &str) -> &'a Verdict {
    judged.verdicts.iter().find(|verdict| verdict.cell == cell).unwrap_or_else(|| panic!("no verdict for {cell}"))
}

fn reason(verdict: &Verdict) -> &str {
    verdict.reason.as_deref().unwrap_or("")
}

const STINVHG: &str = "lr_sc__stinvhg_1";

/// A small placed block in the shape of the decoder's DEF, two rows and six components, one of them spread over
/// three lines. It is written out by the tests, because the project keeps no DEF files.
const SMALL_DEF: &str = r#"VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tap_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20240 14280 ) ;
ROW ROW_0 lr_site 4600 4760 N DO 24 BY 1 STEP 460 0 ;
ROW ROW_1 lr_site 4600 7140 FS DO 24 BY 1 STEP 460 0 ;
TRACKS X 230 DO 44 STEP 460 LAYER li1 ;
VIAS 1 ;
    - via2_3_1600_480_1_5_320_320 + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170  + ENCLOSURE 85 165 55 85  + ROWCOL 1 5  ;
END VIAS
COMPONENTS 6 ;
    - TAP_1 lr_sc__tap_1 + FIXED ( 4600 4760 ) N ;
    - TAP_2 lr_sc__tap_1 + FIXED ( 4600 7140 ) FS ;
    - FILLER_0_1 lr_sc__fill_2 + SOURCE DIST + PLACED ( 5060 4760 ) N ;
    - u_a lr_sc__inv_1 + PLACED ( 5980 4760 ) N ;
    - u_b lr_sc__stinv_1
      + SOURCE NETLIST
      + PLACED ( 5060 7140 ) FS ;
    - u_c lr_sc__staoi21_1 + PLACED ( 8280 7140 ) FS ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + PLACED ( 6210 13780 ) N ;
END PINS
END DESIGN
"#;


/// The fault row as tests/faults/tap_removed.patch leaves it: the one line the patch takes out, gone.
fn without_marked_tap(text: String) -> String {
    let patch = std::fs::read_to_string(repository().join("tests/faults/tap_removed.patch")).unwrap();
    let removed: Vec<&str> = patch.lines().filter(|line| line.starts_with('-') && !line.starts_with("---")).map(|line| &line[1..]).collect();
    assert_eq!(removed.len(), 1, "the patch removes one line");
    assert!(removed[0].contains("lr_sc__tap_1"), "{}", removed[0]);
    let kept: Vec<&str> = text.lines().filter(|line| *line != removed[0]).collect();
    assert_eq!(kept.len() + 1, text.lines().count(), "the removed line stands once in the row");
    kept.join("\n") + "\n"
}

#[test]
fn fault_row_passes_with_every_tap() {
    let judged = Library::new().judge(&[case("tap_reach.rows")]);
    for found in &judged.verdicts {
        assert_eq!(found.status, Status::Pass, "{}: {}", found.cell, reason(found));
        assert!(found.measured["placements"] >= 1.0, "{}", found.cell);
    }
    assert_eq!(verdict(&judged, "lr_sc__tap_1").measured["placements"], 3.0);
    assert!(!verdict(&judged, "lr_sc__fill_4").measured.contains_key("largest_distance_um"));
}

#[test]
fn marked_tap_removed_leaves_one_cell_five_nanometres_beyond() {
    // the far pdiff corner of u_stinvhg at x = 19.745 + 12.59 = 32.335, y = 1.25, against the corner of
    // u_tap_middle's ntap at x = 17.02 + 0.315 = 17.335, y = 1.65: sqrt(15.000^2 + 0.4^2) = 15.00533 um
    let library = Library::new();
    let judged = library.judge(&[library.edited("tap_reach.rows", without_marked_tap)]);
    let found = verdict(&judged, STINVHG);
    assert_eq!(found.status, Status::Fail);
    let file = library.path("tap_reach.rows").display().to_string();
    assert_eq!(reason(found), format!("1 of 1 placements beyond reach, worst u_stinvhg in {file}: diffusion at (32.335, 1.25) um lies 15.005 um from the nearest tap of its well, 0.005 um beyond the 15 um reach"));
    assert_eq!(found.measured["largest_distance_um"], 15.0053);
    assert_eq!(found.places[0].area, [32.335, 1.25, 32.335, 1.25]);
    for other in judged.verdicts.iter().filter(|verdict| verdict.cell != STINVHG) {
        assert_eq!(other.status, Status::Pass, "{}: {}", other.cell, reason(other));
    }
}

#[test]
fn twin_passes_inside_the_reach() {
    // sqrt(14.990^2 + 0.4^2) = 14.99534 um
    let judged = Library::new().judge(&[case("tap_reach_twin.rows")]);
    for found in &judged.verdicts {
        assert_eq!(found.status, Status::Pass, "{}: {}", found.cell, reason(found));
    }
    assert_eq!(verdict(&judged, STINVHG).measured["largest_distance_um"], 14.9953);
}

#[test]
fn twin_moved_five_nanometres_only_fails_below_a_nanometre() {
    // sqrt(14.995^2 + 0.4^2) = 15.000334 um, which the reason prints to a tenth of a nanometre
    let library = Library::new();
    let moved = library.edited("tap_reach_twin.rows", |text| text.replace("19.735", "19.740"));
    let found = verdict(&library.judge(&[moved]), STINVHG).clone();
    assert_eq!(found.status, Status::Fail);
    assert!(reason(&found).ends_with("diffusion at (32.33, 1.25) um lies 15.0003 um from the nearest tap of its well, 0.0003 um beyond the 15 um reach"), "{}", reason(&found));
}

#[test]
fn inverter_distance_by_hand() {
    // far corner of the inverter's pdiff (11.50 + 1.08, 1.25) = (12.58, 1.25) against the ntap corner
    // (0.315, 1.65): sqrt(12.265^2 + 0.4^2) = sqrt(150.590225) = 12.27152 um; its ndiff corner
    // (12.58, 0.235) against the ptap corner (0.315, 0.315) is sqrt(12.265^2 + 0.08^2) = 12.26526 um
    let judged = Library::new().judge(&[case("tap_hand.rows")]);
    let found = verdict(&judged, "lr_sc__inv_1");
    assert_eq!(found.status, Status::Pass, "{}", reason(found));
    assert_eq!(found.measured["largest_distance_um"], 12.2715);
    assert_eq!(found.places[0].area, [12.58, 1.25, 12.58, 1.25]);
    assert_eq!(verdict(&judged, "lr_sc__fill_8").measured["placements"], 3.0);
    assert!(judged.notes[0].ends_with("tap_hand.rows: 5 placements of 3 cells, largest distance 12.272 um (lr_sc__inv_1 u_inv)"), "{}", judged.notes[0]);
    assert_eq!(reason(verdict(&judged, STINVHG)), format!("placed in no row of {}", case("tap_hand.rows").display()));
    // fill_1 has no diffusion, so being placed nowhere leaves it nothing to judge
    let bare = verdict(&judged, "lr_sc__fill_1");
    assert_eq!((bare.status, bare.measured["placements"]), (Status::Pass, 0.0));
}

#[test]
fn tap_of_the_row_that_shares_the_nwell_counts_and_the_next_one_does_not() {
    // stinv_1 in row 0 reaches the FS tap of row 1 through their shared nwell; its farthest point is the
    // ndiff corner (3.065, 0.235) against the ptap corner (0.315, 4.03) of row 1:
    // sqrt(2.75^2 + 3.795^2) = sqrt(21.964525) = 4.68663 um
    let judged = Library::new().judge(&[case("tap_wells.rows")]);
    let shared = verdict(&judged, "lr_sc__stinv_1");
    assert_eq!(shared.status, Status::Pass, "{}", reason(shared));
    assert_eq!(shared.measured["largest_distance_um"], 4.6866);

    // inv_1 in row 2 has its own nwell, 2.06 um above row 1's, so the ntap 2.9 um away does not count
    let apart = verdict(&judged, "lr_sc__inv_1");
    assert_eq!(reason(apart), format!("u_inv in {}: diffusion (0.3, 6.01) to (1.08, 6.56) um has no ntap in its nwell", case("tap_wells.rows").display()));
}

#[test]
fn missing_row_file_fails_every_verdict_with_its_name() {
    let judged = Library::new().judge(&[case("tap_hand.rows"), case("tap_missing.rows")]);
    for found in &judged.verdicts {
        assert_eq!(found.status, Status::Fail);
        assert!(reason(found).starts_with(&format!("rows file {}: cannot read", case("tap_missing.rows").display())), "{}", reason(found));
    }
}

#[test]
fn garbled_def_fails_every_verdict_with_file_and_line() {
    let library = Library::new();
    let garbled = SMALL_DEF.replacen("( 5980 4760 ) N", "( 5980 4760 N", 1);
    assert_ne!(garbled, SMALL_DEF);
    let path = library.written("garbled.def", &garbled);
    let judged = library.judge(std::slice::from_ref(&path));
    let expected = format!("{} line 17: component u_a: expected PLACED ( x y ) ORIENT", path.display());
    for found in &judged.verdicts {
        assert_eq!(reason(found), expected);
    }
}

#[test]
fn unknown_orientation_and_off_grid_coordinate_name_their_line() {
    let judged = Library::new().judge(&[case("tap_orientation.rows")]);
    assert_eq!(reason(&judged.verdicts[0]), format!("{} line 2: orientation E is not one of N, FN, S and FS that rows of the template use", case("tap_orientation.rows").display()));
    let judged = Library::new().judge(&[case("tap_off_grid.rows")]);
    assert_eq!(reason(&judged.verdicts[0]), format!("{} line 2: 0.462 um is off the 0.005 um grid", case("tap_off_grid.rows").display()));
}

#[test]
fn cell_outside_the_library_and_file_of_another_kind_fail() {
    let library = Library::new();
    let stranger = library.edited("tap_hand.rows", |text| text.replace("u_inv     lr_sc__inv_1", "u_inv     nokit__inv_1"));
    let judged = library.judge(std::slice::from_ref(&stranger));
    assert_eq!(reason(&judged.verdicts[0]), format!("{} line 6: instance u_inv places nokit__inv_1, which is not a cell of the library", stranger.display()));

    let judged = library.judge(&[case("tap_rows.lef")]);
    assert!(reason(&judged.verdicts[0]).ends_with("must end in .def or .rows"), "{}", reason(&judged.verdicts[0]));
}

#[test]
fn empty_row_list_fails_every_verdict() {
    let judged = Library::new().judge(&[]);
    for found in &judged.verdicts {
        assert_eq!(reason(found), "the manifest names no rows to place the cells in");
    }
}

#[test]
fn def_reader_takes_the_components_of_a_small_block() {
    let library = Library::new();
    let path = library.written("tap_rows.def", SMALL_DEF);
    let found = rows::read(&path, 5).unwrap();
    assert_eq!(found.placements.len(), 6);
    let stinv = &found.placements[4];
    assert_eq!((stinv.instance.as_str(), stinv.cell.as_str(), stinv.at, stinv.orientation, stinv.line), ("u_b", "lr_sc__stinv_1", Point::new(5060, 7140), Orientation::FS, 18));
    assert_eq!((found.placements[0].at, found.placements[0].orientation), (Point::new(4600, 4760), Orientation::N));

    // u_c's far pdiff corner (8.28 + 6.555, 7.14 + 2.38 - 1.25) = (14.835, 8.27) against the corner of
    // TAP_2's ntap (4.6 + 0.315, 7.14 + 2.38 - 1.65) = (4.915, 7.87): sqrt(9.92^2 + 0.4^2) = 9.92806 um
    let judged = library.judge(&[path]);
    let staoi21 = verdict(&judged, "lr_sc__staoi21_1");
    assert_eq!(staoi21.status, Status::Pass, "{}", reason(staoi21));
    assert_eq!(staoi21.measured["largest_distance_um"], 9.9281);
    assert_eq!(staoi21.places[0].area, [14.835, 8.27, 14.835, 8.27]);
    assert!(judged.notes[0].ends_with("tap_rows.def: 6 placements of 5 cells, largest distance 9.928 um (lr_sc__staoi21_1 u_c)"), "{}", judged.notes[0]);
}

#[test]
fn cell_whose_box_does_not_start_at_the_origin_is_placed_by_its_box() {
    // the inverter with every point one site to the right: its box runs from x = 0.46 um, and placed by the box
    // it stands where the drawn one does, 12.27152 um from the ntap as in inverter_distance_by_hand
    let library = Library::new();
    let template = template();
    let drawn = cells::generator("lr_sc__inv_1").unwrap()(&template);
    let mut stream = gds::library("lr_sc__inv_1", &[drawn.cell], &template.grid).unwrap();
    for element in &mut stream.structs[0].elems {
        match element {
            GdsElement::GdsBoundary(boundary) => boundary.xy.iter_mut().for_each(|point| *point = GdsPoint::new(point.x + 460, point.y)),
            GdsElement::GdsTextElem(text) => text.xy = GdsPoint::new(text.xy.x + 460, text.xy.y),
            other => panic!("the drawn inverter holds {other:?}"),
        }
    }
    stream.save(library.path("lr_sc__inv_1.gds")).unwrap();
    let judged = library.judge(&[case("tap_hand.rows")]);
    let found = verdict(&judged, "lr_sc__inv_1");
    assert_eq!(found.status, Status::Pass, "{}", reason(found));
    assert_eq!(found.measured["largest_distance_um"], 12.2715);
    assert_eq!(found.places[0].area, [12.58, 1.25, 12.58, 1.25]);
}

#[test]
fn distance_exactly_at_reach_between_two_taps_stops_undecided_at_the_split_cap() {
    // The case of doc/qa.rst: a diffusion of its own (x 0.1 to 3.58 um, y 0.4 to 0.6 um, inside the ptap's
    // y 0.315 to 0.73 um) placed at x = 13.8 um between the ptaps of taps at x = 0 and x = 30.17 um, which end at
    // 0.315 and start at 30.315 um. Its farthest point, x = 15.315 um, lies exactly 15 um from both, and no halving
    // of 13.9 to 17.38 um lands on it (1.415 / 3.48 is not a dyadic fraction).
    let library = Library::new();
    let template = template();
    let mut cell = geometry::Cell::new("lr_sc__fill_8", 3680, 2380);
    cell.rect(geometry::layer::PR_BOUNDARY, geometry::shape::Rect::new(0, 0, 3680, 2380));
    cell.rect(geometry::layer::DIFF, geometry::shape::Rect::new(100, 400, 3580, 600));
    gds::write(library.path("lr_sc__fill_8.gds"), &[cell], &template.grid).unwrap();
    let rows = library.written("tap_undecided.rows", "u_tap_a lr_sc__tap_1 0 0 N\nu_fill lr_sc__fill_8 13.8 0 N\nu_tap_b lr_sc__tap_1 30.17 0 N\n");
    let judged = library.judge(std::slice::from_ref(&rows));
    let found = verdict(&judged, "lr_sc__fill_8");
    assert_eq!(found.status, Status::Fail);
    let start = format!("u_fill in {}: the tap distance of diffusion (13.9, 0.4) to (17.38, 0.6) um is undecided after 100000 splits, between ", rows.display());
    let text = reason(found);
    let bounds = text.strip_prefix(&start).unwrap_or_else(|| panic!("{text}"));
    let numbers: Vec<f64> = bounds.trim_end_matches(" um").split(" and ").map(|number| number.parse().unwrap()).collect();
    assert!(numbers.len() == 2 && numbers[0] <= 15.0 && numbers[1] >= 15.0 && numbers[1] - numbers[0] < 1e-3, "{text}");
}
