// The checks on drawn cells written to a scratch library, clean, just past each limit and just inside it.

use std::path::{Path, PathBuf};

use checks::{Manifest, Status, Verdict};
use gds21::{GdsElement, GdsLibrary, GdsPoint};
use geometry::shape::Rect;
use geometry::{gds, layer, lef, mag, Cell, Region, Template};

fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn template() -> Template {
    Template::load(repository().join("template/lr_sc.toml")).unwrap()
}

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())
}

/// A scratch library of inv_1 and tap_1, or of other cells, as `lucidrows draw` writes them.
struct Scratch {
    folder: tempfile::TempDir,
    template_file: PathBuf,
    cells: Vec<&'static str>,
}

impl Scratch {
    fn new() -> Scratch {
        Scratch::of(&["lr_sc__inv_1", "lr_sc__tap_1"])
    }

    fn of(cells: &[&'static str]) -> Scratch {
        let folder = tempfile::tempdir().unwrap();
        let template = template();
        for &name in cells {
            let drawn = cells::generator(name).unwrap()(&template);
            let view = lef::Abstract { cell: &drawn.cell, class: drawn.class, site: &template.site, symmetry: drawn.symmetry, pins: drawn.pins.clone() };
            std::fs::write(folder.path().join(format!("{name}.lef")), lef::macro_text(&view, "scratch", &template.grid).unwrap()).unwrap();
            std::fs::write(folder.path().join(format!("{name}.mag")), mag::mag_text(&drawn.cell, &drawn.pins).unwrap()).unwrap();
            gds::write(folder.path().join(format!("{name}.gds")), &[drawn.cell], &template.grid).unwrap();
        }
        std::fs::write(folder.path().join("lr_site.lef"), lef::site_text(&template.site, template.site_width, template.height, "scratch")).unwrap();
        std::fs::write(folder.path().join("row.rows"), "u_tap lr_sc__tap_1 0 0 N\nu_inv lr_sc__inv_1 0.46 0 N\n").unwrap();
        let template_file = repository().join("template/lr_sc.toml");
        Scratch { folder, template_file, cells: cells.to_vec() }
    }

    fn path(&self, file: &str) -> PathBuf {
        self.folder.path().join(file)
    }

    fn manifest(&self) -> Manifest {
        let root = repository();
        let folder = self.folder.path().display();
        let text = format!(
            r#"name = "lr_sc"
template = "{template}"
technology_lef = ["{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef", "{folder}/lr_site.lef"]
rows = ["{folder}/row.rows"]

[views]
gds = "{folder}/{{cell}}.gds"
mag = "{folder}/{{cell}}.mag"
mag_tech = "sky130A"
mag_lambda_um = 0.01
lef = "{folder}/{{cell}}.lef"
cdl = "{root}/cells/{{cell}}/{{cell}}.cdl"

[views.liberty]
tt_025C_1v80 = "{root}/lib/lr_sc__tt_025C_1v80.lib"
"#,
            template = self.template_file.display(),
            pdk = pdk_root(),
            root = root.display(),
        );
        let mut text = text;
        for name in &self.cells {
            text.push_str(&format!("\n[[cell]]\nname = \"{name}\"\n"));
            if *name == TAP {
                text.push_str("wells = \"tap\"\nliberty = false\n");
            }
        }
        Manifest::parse(&text, "scratch.toml", &|_| None).unwrap()
    }

    fn run(&self) -> Vec<Verdict> {
        checks::run(&self.manifest()).verdicts
    }

    /// Redraws a cell's GDS after a change to the drawn cell.
    fn redraw(&self, name: &str, change: impl FnOnce(&mut Cell)) -> Cell {
        let template = template();
        let mut drawn = cells::generator(name).unwrap()(&template);
        change(&mut drawn.cell);
        gds::write(self.path(&format!("{name}.gds")), &[drawn.cell.clone()], &template.grid).unwrap();
        drawn.cell
    }

    /// Rewrites a cell's GDS through gds21, where a change can go off the grid that our writer holds to.
    fn edit_stream(&self, name: &str, change: impl FnOnce(&mut GdsLibrary)) {
        let template = template();
        let drawn = cells::generator(name).unwrap()(&template);
        let mut library = gds::library(name, &[drawn.cell], &template.grid).unwrap();
        change(&mut library);
        library.save(self.path(&format!("{name}.gds"))).unwrap();
    }

    fn edit_text(&self, file: &str, from: &str, to: &str) {
        let text = std::fs::read_to_string(self.path(file)).unwrap();
        assert!(text.contains(from), "{from} not in {file}");
        std::fs::write(self.path(file), text.replacen(from, to, 1)).unwrap();
    }
}

fn verdict<'a>(verdicts: &'a [Verdict], cell: &str, check: &str) -> &'a Verdict {
    verdicts.iter().find(|verdict| verdict.cell == cell && verdict.check == check).unwrap_or_else(|| panic!("no {check} verdict for {cell}"))
}

fn reason(verdict: &Verdict) -> &str {
    verdict.reason.as_deref().unwrap_or("")
}

const INV: &str = "lr_sc__inv_1";
const TAP: &str = "lr_sc__tap_1";
const BUILT: [&str; 8] = ["views", "grid.vertices", "grid.width", "grid.pins", "wells.edges", "pins.access", "wells.taps", "abutment.continuity"];

/// Moves one point of the first boundary on a layer by dx nm. The first point is also the closing one, so
/// the tests move the second.
fn move_vertex(library: &mut GdsLibrary, on: geometry::Layer, index: usize, dx: i32) {
    for element in &mut library.structs[0].elems {
        if let GdsElement::GdsBoundary(boundary) = element {
            if (boundary.layer, boundary.datatype) == (on.layer, on.datatype) {
                let point = &boundary.xy[index];
                boundary.xy[index] = GdsPoint::new(point.x + dx, point.y);
                return;
            }
        }
    }
    panic!("no boundary on {}", on.name);
}

#[test]
fn drawn_cells_pass_every_built_check() {
    let scratch = Scratch::new();
    let verdicts = scratch.run();
    for cell in [INV, TAP] {
        for check in BUILT {
            let found = verdict(&verdicts, cell, check);
            assert_eq!(found.status, Status::Pass, "{cell} {check}: {}", reason(found));
        }
        // without a sign-off report the kit compares LEF with GDS itself, and without [arrays] hands nothing to DRC
        assert_eq!(verdict(&verdicts, cell, "lef.gds").status, Status::Pass, "{cell}: {}", reason(verdict(&verdicts, cell, "lef.gds")));
        assert_eq!(verdict(&verdicts, cell, "lef.gds").source, "lucidrows");
        assert_eq!(verdict(&verdicts, cell, "abutment.drc").status, Status::NotRun, "{cell}");
    }
    let mut manifest = scratch.manifest();
    manifest.rows.clear();
    let verdicts = checks::run(&manifest).verdicts;
    assert_eq!(reason(verdict(&verdicts, INV, "wells.taps")), "the manifest names no rows to place the cells in");
    assert_eq!(verdict(&verdicts, INV, "views").measured["views_found"], 5.0);
    assert_eq!(verdict(&verdicts, TAP, "views").measured["views_found"], 4.0);
    assert_eq!(verdict(&verdicts, INV, "grid.vertices").readers["gds"], "gds21");
}

#[test]
fn inverter_is_three_sites_wide_by_hand() {
    // 1.38 um over the 0.46 um site is 3 sites; the row is 2.38 um
    let verdicts = Scratch::new().run();
    let width = verdict(&verdicts, INV, "grid.width");
    assert_eq!(width.measured["gds_sites"], 3.0);
    assert_eq!(width.measured["lef_sites"], 3.0);
    assert_eq!(width.measured["gds_height_um"], 2.38);
    assert_eq!(width.measured["worst_off_um"], 0.0);
    // pin A (0.145 to 0.325 by 0.765 to 1.275) holds the crossings (0.23, 0.85) and (0.23, 1.19)
    assert_eq!(verdict(&verdicts, INV, "grid.pins").measured["pin_shapes"], 2.0);
}

#[test]
fn vertex_one_nanometre_off_fails_and_five_passes() {
    let scratch = Scratch::new();
    scratch.edit_stream(INV, |library| move_vertex(library, layer::LI1, 1, 1));
    let verdicts = scratch.run();
    let found = verdict(&verdicts, INV, "grid.vertices");
    assert_eq!(found.status, Status::Fail);
    assert_eq!(found.measured["worst_off_grid_um"], 0.001);
    assert!(reason(found).contains("is 0.001 um off the 0.005 um grid") && reason(found).contains("li1 (67/20)"), "{}", reason(found));

    scratch.edit_stream(INV, |library| move_vertex(library, layer::LI1, 1, 5));
    let verdicts = scratch.run();
    let found = verdict(&verdicts, INV, "grid.vertices");
    assert_eq!(found.status, Status::Pass, "{}", reason(found));
}

#[test]
fn worst_vertex_is_picked_in_either_order() {
    for (first, second) in [(1, 2), (2, 1)] {
        let scratch = Scratch::new();
        scratch.edit_stream(INV, |library| {
            move_vertex(library, layer::LI1, 1, first);
            move_vertex(library, layer::MET1, 1, second);
        });
        let verdicts = scratch.run();
        let found = verdict(&verdicts, INV, "grid.vertices");
        assert_eq!(found.measured["worst_off_grid_um"], 0.002, "offences {first} and {second}");
        assert_eq!(found.places.len(), 2);
        assert_eq!(found.places[0].what, "0.002 um off the grid");
    }
}

/// Moves the second point of each of the first `count` boundaries by dx nm, one offence each.
fn move_vertices(library: &mut GdsLibrary, count: usize, dx: i32) {
    let boundaries = library.structs[0].elems.iter_mut().filter_map(|element| match element {
        GdsElement::GdsBoundary(boundary) => Some(boundary),
        _ => None,
    });
    let mut moved = 0;
    for boundary in boundaries.take(count) {
        boundary.xy[1] = GdsPoint::new(boundary.xy[1].x + dx, boundary.xy[1].y);
        moved += 1;
    }
    assert_eq!(moved, count, "the cell has fewer boundaries");
}

#[test]
fn six_vertices_off_the_grid_list_five_places_and_count_six() {
    let scratch = Scratch::new();
    scratch.edit_stream(INV, |library| move_vertices(library, 6, 1));
    let found = verdict(&scratch.run(), INV, "grid.vertices").clone();
    assert_eq!(found.status, Status::Fail);
    assert_eq!(found.places.len(), 5);
    assert!(reason(&found).contains(", and 6 of "), "{}", reason(&found));

    // five offences are all listed
    scratch.edit_stream(INV, |library| move_vertices(library, 5, 1));
    let found = verdict(&scratch.run(), INV, "grid.vertices").clone();
    assert_eq!(found.places.len(), 5);
    assert!(reason(&found).contains(", and 5 of "), "{}", reason(&found));
}

#[test]
fn vertices_of_the_one_site_filler_by_hand() {
    // lr_sc__fill_1 as drawn: in the GDS 15 rectangles of 5 points each (the first repeated to close it) and 4
    // labels of one point, 79; in the .mag 16 rect and 4 rlabel records of 2 corners and 4 boxes of properties
    // (FIXED_BBOX and MASKHINTS of NSDM, PSDM and STDCELL) of 2, 48; in the LEF SIZE, ORIGIN, the 4 pin
    // rectangles and the 2 OBS rectangles at 2 corners each, 14. 79 + 48 + 14 = 141.
    let scratch = Scratch::of(&["lr_sc__fill_1"]);
    let found = verdict(&scratch.run(), "lr_sc__fill_1", "grid.vertices").clone();
    assert_eq!(found.status, Status::Pass, "{}", reason(&found));
    assert_eq!(found.measured["vertices"], 141.0);
}

#[test]
fn box_on_a_layer_that_no_shape_check_reads_leaves_their_verdicts() {
    // poly (66/20) is read by none of the shape checks; a BOX there must not change what they find
    const SHAPE_CHECKS: [&str; 4] = ["grid.width", "wells.edges", "wells.taps", "abutment.continuity"];
    let clean = Scratch::new().run();
    let scratch = Scratch::new();
    scratch.edit_stream(INV, |library| {
        let corner = |x, y| GdsPoint::new(x, y);
        let xy = [corner(500, 600), corner(500, 900), corner(700, 900), corner(700, 600), corner(500, 600)];
        library.structs[0].elems.push(GdsElement::GdsBox(gds21::GdsBox { layer: 66, boxtype: 0, xy, ..Default::default() }));
    });
    let boxed = scratch.run();
    for check in SHAPE_CHECKS {
        for cell in [INV, TAP] {
            let (before, after) = (verdict(&clean, cell, check), verdict(&boxed, cell, check));
            assert_eq!(after.status, Status::Pass, "{cell} {check}: {}", reason(after));
            assert_eq!(before.measured, after.measured, "{cell} {check}");
        }
    }
}

#[test]
fn mag_coordinate_off_the_grid_fails() {
    // Under magscale 1 4 a unit is 2.5 nm, so the pwell label's x of 29 units is 72.5 nm, 2.5 nm off the grid
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.mag"), "magscale 1 2\n", "magscale 1 4\n");
    let found = verdict(&scratch.run(), INV, "grid.vertices").clone();
    assert_eq!(found.status, Status::Fail);
    assert_eq!(found.measured["worst_off_grid_um"], 0.0025);
    assert!(reason(&found).contains(".mag") && reason(&found).contains("(0.0725, -0.0425) um on pwell"), "{}", reason(&found));
}

#[test]
fn lef_vertex_off_the_grid_fails() {
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "RECT 0.145 0.765 0.325 1.275", "RECT 0.146 0.765 0.325 1.275");
    let found = verdict(&scratch.run(), INV, "grid.vertices").clone();
    assert_eq!(found.measured["worst_off_grid_um"], 0.001);
    assert!(reason(&found).contains("PIN A on li1"), "{}", reason(&found));
}

#[test]
fn lef_value_between_nanometres_fails_though_it_rounds_onto_the_grid() {
    // 0.1445 um is 144.5 nm, held as 145 nm, which is on the 5 nm grid
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "RECT 0.145 0.765 0.325 1.275", "RECT 0.1445 0.765 0.325 1.275");
    let line = 1 + std::fs::read_to_string(scratch.path(&format!("{INV}.lef"))).unwrap().lines().position(|text| text.contains("0.1445")).unwrap();
    let found = verdict(&scratch.run(), INV, "grid.vertices").clone();
    assert_eq!(found.status, Status::Fail);
    let expected = format!("line {line}: 0.1445 um is not a whole number of nanometres, so it is off the 0.005 um grid, and the reader holds it as 145 nm");
    assert!(reason(&found).contains(&expected), "{}", reason(&found));
    assert_eq!(found.measured["worst_off_grid_um"], 0.0005);

    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "RECT 0.145 0.765 0.325 1.275", "RECT 0.1450 0.765 0.325 1.275");
    let found = verdict(&scratch.run(), INV, "grid.vertices").clone();
    assert_eq!(found.status, Status::Pass, "{}", reason(&found));
}

fn set_width(cell: &mut Cell, width: i64) {
    cell.boundary.x1 = width;
    for (on, shape) in &mut cell.shapes {
        if *on == layer::PR_BOUNDARY || *on == layer::AREAID_SC {
            *shape = geometry::Shape::Rect(Rect::new(0, 0, width, 2380));
        }
    }
}

fn write_lef(scratch: &Scratch, cell: &Cell) {
    let template = template();
    let drawn = cells::generator(&cell.name).unwrap()(&template);
    let view = lef::Abstract { cell, class: drawn.class, site: &template.site, symmetry: drawn.symmetry, pins: drawn.pins };
    std::fs::write(scratch.path(&format!("{}.lef", cell.name)), lef::macro_text(&view, "scratch", &template.grid).unwrap()).unwrap();
}

#[test]
fn width_five_nanometres_short_fails_and_a_site_wider_passes() {
    let scratch = Scratch::new();
    let cell = scratch.redraw(INV, |cell| set_width(cell, 1375));
    write_lef(&scratch, &cell);
    let verdicts = scratch.run();
    let found = verdict(&verdicts, INV, "grid.width");
    assert_eq!(found.status, Status::Fail);
    assert_eq!(found.measured["worst_off_um"], 0.005);
    assert_eq!(reason(found), "GDS width 1.375 um is 0.005 um short of 3 sites of 0.46 um");
    assert_eq!(found.places.len(), 2);

    let cell = scratch.redraw(INV, |cell| set_width(cell, 1840));
    write_lef(&scratch, &cell);
    let found = verdict(&scratch.run(), INV, "grid.width").clone();
    assert_eq!(found.status, Status::Pass, "{}", reason(&found));
    assert_eq!(found.measured["lef_sites"], 4.0);
}

#[test]
fn one_site_cell_five_nanometres_short_says_one_site() {
    let scratch = Scratch::new();
    let cell = scratch.redraw(TAP, |cell| set_width(cell, 455));
    write_lef(&scratch, &cell);
    let found = verdict(&scratch.run(), TAP, "grid.width").clone();
    assert_eq!(reason(&found), "GDS width 0.455 um is 0.005 um short of 1 site of 0.46 um");
    let cell = scratch.redraw(TAP, |cell| set_width(cell, 925));
    write_lef(&scratch, &cell);
    let found = verdict(&scratch.run(), TAP, "grid.width").clone();
    assert_eq!(reason(&found), "GDS width 0.925 um is 0.005 um over 2 sites of 0.46 um");
}

#[test]
fn width_over_and_height_off_fail_in_the_lef_alone() {
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "SIZE 1.380 BY 2.380", "SIZE 1.385 BY 2.380");
    let found = verdict(&scratch.run(), INV, "grid.width").clone();
    assert_eq!(reason(&found), "LEF width 1.385 um is 0.005 um over 3 sites of 0.46 um");
    scratch.edit_text(&format!("{INV}.lef"), "SIZE 1.385 BY 2.380", "SIZE 1.380 BY 2.385");
    let found = verdict(&scratch.run(), INV, "grid.width").clone();
    assert_eq!(reason(&found), "LEF height 2.385 um is not the row height 2.38 um");
}

fn replace_layer(cell: &mut Cell, on: geometry::Layer, rects: Vec<Rect>) {
    cell.shapes.retain(|(layer, _)| *layer != on);
    for rect in rects {
        cell.rect(on, rect);
    }
}

#[test]
fn nwell_notch_fails_and_two_abutting_halves_pass() {
    let scratch = Scratch::new();
    scratch.redraw(INV, |cell| {
        let band = Region::from_rects([Rect::new(-190, 1030, 1570, 2570)]);
        let notched = band.not(&Region::from_rects([Rect::new(500, 1030, 700, 1200)]));
        replace_layer(cell, layer::NWELL, notched.rects().to_vec());
    });
    let found = verdict(&scratch.run(), INV, "wells.edges").clone();
    assert_eq!(found.status, Status::Fail);
    // 0.2 by 0.17 um cut out
    assert_eq!(found.measured["nwell_mismatch_um2"], 0.034);
    assert!(reason(&found).starts_with("nwell differs from the template's logic band by 0.034 um2, first missing from the band at (0.5, 1.03) to (0.7, 1.2) um"), "{}", reason(&found));

    scratch.redraw(INV, |cell| replace_layer(cell, layer::NWELL, vec![Rect::new(-190, 1030, 600, 2570), Rect::new(600, 1030, 1570, 2570)]));
    let found = verdict(&scratch.run(), INV, "wells.edges").clone();
    assert_eq!(found.status, Status::Pass, "{}", reason(&found));
}

#[test]
fn nwell_edge_five_nanometres_high_fails_by_its_area() {
    // (1.38 + 2 x 0.19) um by 0.005 um = 0.0088 um2
    let scratch = Scratch::new();
    scratch.redraw(INV, |cell| replace_layer(cell, layer::NWELL, vec![Rect::new(-190, 1035, 1570, 2570)]));
    let found = verdict(&scratch.run(), INV, "wells.edges").clone();
    assert!((found.measured["nwell_mismatch_um2"] - 0.0088).abs() < 1e-12, "{:?}", found.measured);
    assert_eq!(found.places[0].area, [-0.19, 1.03, 1.57, 1.035]);
}

#[test]
fn tap_judged_as_logic_fails_its_implants() {
    let scratch = Scratch::new();
    let mut manifest = scratch.manifest();
    manifest.cells[1].wells = "logic".into();
    let verdicts = checks::run(&manifest).verdicts;
    let found = verdict(&verdicts, TAP, "wells.edges");
    assert!(reason(found).starts_with("nsdm differs from the template's logic band"), "{}", reason(found));
    manifest.cells[1].wells = "nokit".into();
    let verdicts = checks::run(&manifest).verdicts;
    assert_eq!(reason(verdict(&verdicts, TAP, "wells.edges")), "wells class 'nokit' is not in the template (logic or tap)");
}

#[test]
fn pin_half_a_track_over_fails() {
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "RECT 0.145 0.765 0.325 1.275", "RECT 0.375 0.765 0.555 1.275");
    let found = verdict(&scratch.run(), INV, "grid.pins").clone();
    assert_eq!(found.status, Status::Fail);
    assert_eq!(found.measured["least_crossings"], 0.0);
    assert_eq!(reason(&found), "pin A: shape (0.375, 0.765) to (0.555, 1.275) um on li1 holds no track crossing where a cut fits (0.17 um on li1)");
}

#[test]
fn off_track_li1_under_a_reachable_met1_shape_passes_as_one_shape() {
    // a via (0.15 um) fits on met1 at (0.69, 1.53); the li1 under it lies between tracks
    let scratch = Scratch::new();
    let with_stack = "RECT 0.145 0.765 0.325 1.275 ;\n        RECT 0.600 1.500 0.780 1.700 ;\n      LAYER met1 ;\n        RECT 0.550 1.450 1.000 1.700 ;";
    scratch.edit_text(&format!("{INV}.lef"), "RECT 0.145 0.765 0.325 1.275 ;", with_stack);
    let found = verdict(&scratch.run(), INV, "grid.pins").clone();
    assert_eq!(found.status, Status::Pass, "{}", reason(&found));
    assert_eq!(found.measured["pin_shapes"], 3.0);

    // the same met1 moved up by 0.1 um holds no crossing, and the stack fails as a whole
    scratch.edit_text(&format!("{INV}.lef"), "RECT 0.550 1.450 1.000 1.700 ;", "RECT 0.550 1.550 1.000 1.800 ;");
    let found = verdict(&scratch.run(), INV, "grid.pins").clone();
    assert_eq!(reason(&found), "pin A: shape (0.55, 1.5) to (1, 1.8) um on li1 and met1 holds no track crossing where a cut fits (0.17 um on li1, 0.15 um on met1)");
}

#[test]
fn signal_pin_without_a_routing_shape_fails() {
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "      LAYER li1 ;\n        RECT 0.145 0.765 0.325 1.275 ;\n", "");
    let found = verdict(&scratch.run(), INV, "grid.pins").clone();
    assert!(reason(&found).ends_with("pin A has no shape on a routing layer"), "{}", reason(&found));
    assert_eq!(found.measured["least_crossings"], 0.0);

    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "      LAYER li1 ;\n        RECT 0.145 0.765 0.325 1.275 ;", "      LAYER mcon ;\n        RECT 0.145 0.765 0.325 1.275 ;");
    let found = verdict(&scratch.run(), INV, "grid.pins").clone();
    assert!(reason(&found).ends_with("pin A has a shape on mcon, which is not a routing layer"), "{}", reason(&found));
}

#[test]
fn second_pin_shape_off_the_tracks_fails() {
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "RECT 0.145 0.765 0.325 1.275 ;", "RECT 0.145 0.765 0.325 1.275 ;\n        RECT 0.600 1.500 0.780 1.700 ;");
    let found = verdict(&scratch.run(), INV, "grid.pins").clone();
    assert_eq!(found.status, Status::Fail);
    assert_eq!(found.measured["pin_shapes"], 3.0);
    assert!(reason(&found).contains("(0.6, 1.5) to (0.78, 1.7)"), "{}", reason(&found));
}

#[test]
fn grid_pins_counts_the_inverter_signal_pins_and_names_the_technology_reader() {
    // lr_sc__inv_1 has the signal pins A and Y; VGND, VPWR, VNB and VPB are power and ground
    let scratch = Scratch::new();
    let found = verdict(&scratch.run(), INV, "grid.pins").clone();
    assert_eq!(found.measured["signal_pins"], 2.0);
    let technology = found.readers.get("technology_lef").unwrap_or_else(|| panic!("readers {:?}", found.readers));
    assert!(technology.contains("sky130_fd_sc_hd__nom.tlef: own reader") && technology.ends_with("lr_site.lef: lef21"), "{technology}");
}

#[test]
fn least_crossings_are_picked_in_either_order() {
    // A second shape at x 0.69 holds one crossing (0.69, 1.53); pin A holds two
    let one = "RECT 0.600 1.440 0.780 1.620 ;";
    let two = "RECT 0.145 0.765 0.325 1.275 ;";
    for order in [format!("{one}\n        {two}"), format!("{two}\n        {one}")] {
        let scratch = Scratch::new();
        scratch.edit_text(&format!("{INV}.lef"), two, &order);
        let found = verdict(&scratch.run(), INV, "grid.pins").clone();
        assert_eq!(found.status, Status::Pass, "{}", reason(&found));
        assert_eq!(found.measured["least_crossings"], 1.0, "{order}");
    }
}

#[test]
fn missing_view_fails_with_its_name() {
    let scratch = Scratch::new();
    std::fs::remove_file(scratch.path(&format!("{INV}.mag"))).unwrap();
    let verdicts = scratch.run();
    for check in ["views", "grid.vertices"] {
        let found = verdict(&verdicts, INV, check);
        assert_eq!(found.status, Status::Fail, "{check}");
        assert!(reason(found).contains(&format!("{INV}.mag: cannot read")), "{}", reason(found));
    }
    assert_eq!(verdict(&verdicts, TAP, "views").status, Status::Pass);
}

#[test]
fn unknown_gds_layer_fails_with_its_number() {
    let scratch = Scratch::new();
    scratch.edit_stream(INV, |library| {
        if let GdsElement::GdsBoundary(boundary) = &mut library.structs[0].elems[0] {
            boundary.layer = 199;
        }
    });
    let found = verdict(&scratch.run(), INV, "views").clone();
    assert!(reason(&found).contains("layer 199/"), "{}", reason(&found));
}

#[test]
fn unknown_lef_layer_fails_with_its_name() {
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "LAYER li1 ;", "LAYER nokit_li ;");
    let verdicts = scratch.run();
    assert!(reason(verdict(&verdicts, INV, "views")).contains("layer nokit_li is not in the technology LEF"));
    assert!(reason(verdict(&verdicts, INV, "grid.pins")).contains("on nokit_li, which the technology LEF does not define"));
}

#[test]
fn template_without_a_key_fails_every_check_with_the_key() {
    let mut scratch = Scratch::new();
    let text = std::fs::read_to_string(&scratch.template_file).unwrap().replace("site_width_um = 0.46\n", "");
    let file = scratch.path("template.toml");
    std::fs::write(&file, text).unwrap();
    scratch.template_file = file;
    let verdicts = scratch.run();
    for check in ["grid.vertices", "grid.width", "grid.pins", "wells.edges"] {
        let found = verdict(&verdicts, INV, check);
        assert_eq!(found.status, Status::Fail, "{check}");
        assert!(reason(found).contains("row.site_width_um is missing"), "{check}: {}", reason(found));
    }
}

#[test]
fn cell_missing_from_its_liberty_fails() {
    let scratch = Scratch::new();
    let mut manifest = scratch.manifest();
    manifest.cells[1].liberty = true;
    let verdicts = checks::run(&manifest).verdicts;
    let found = verdict(&verdicts, TAP, "views");
    assert_eq!(reason(found), format!("Liberty file {}/lib/lr_sc__tt_025C_1v80.lib (tt_025C_1v80): no cell (lr_sc__tap_1)", repository().display()));
}

#[test]
fn summary_names_what_did_not_run() {
    let scratch = Scratch::new();
    let outcome = checks::run(&scratch.manifest());
    let text = &outcome.summary;
    let idle = text.split("Checks that did not run").nth(1).unwrap();
    for check in ["pins.access", "wells.taps", "abutment.continuity"] {
        assert!(!idle.contains(check), "{text}");
    }
    assert!(text.contains("wells.taps                   2     0     0  lucidrows"), "{text}");
    assert!(text.contains("lef.gds                      2     0     0  lucidrows"), "{text}");
    assert!(text.contains("abutment.drc            sign-off cannot judge this library, and its manifest names no [arrays] to hand to DRC"), "{text}");
    assert!(text.contains("grid.pins                    2     0     0  lucidrows"), "{text}");
    assert!(text.ends_with("lr_sc: 20 verdicts, 18 pass, 0 fail, 0 open, 2 not run\n"), "{text}");
    let folder = scratch.path("qa");
    checks::write(&outcome, &folder).unwrap();
    let json: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(folder.join("verdicts.json")).unwrap()).unwrap();
    assert_eq!(json.as_array().unwrap().len(), 20);
}

#[test]
fn mag_of_another_technology_fails() {
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.mag"), "tech sky130A", "tech nokit");
    let found = verdict(&scratch.run(), INV, "views").clone();
    assert!(reason(&found).ends_with("tech 'nokit', the manifest's is 'sky130A'"), "{}", reason(&found));
}

#[test]
fn lef_path_edges_off_the_grid_fail() {
    // a path 0.175 um wide on x = 0.7 has its edges at 0.6125 and 0.7875 um
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "  OBS\n    LAYER li1 ;\n", "  OBS\n    LAYER li1 ;\n      WIDTH 0.175 ;\n      PATH 0.700 1.400 0.700 1.800 ;\n");
    let found = verdict(&scratch.run(), INV, "grid.vertices").clone();
    assert_eq!(found.status, Status::Fail);
    assert!(reason(&found).contains("OBS on li1"), "{}", reason(&found));
}

#[test]
fn areaid_box_short_of_the_boundary_fails() {
    let scratch = Scratch::new();
    scratch.redraw(INV, |cell| replace_layer(cell, layer::AREAID_SC, vec![Rect::new(0, 0, 1375, 2380)]));
    let found = verdict(&scratch.run(), INV, "grid.width").clone();
    assert_eq!(reason(&found), "GDS areaid.sc box (0, 0) to (1.375, 2.38) um differs from the prBoundary box (0, 0) to (1.38, 2.38) um");
    assert_eq!(found.measured["worst_off_um"], 0.005);
}

#[test]
fn placements_are_flattened_and_judged() {
    let scratch = Scratch::new();
    scratch.edit_stream(INV, |library| {
        let mut child = gds21::GdsStruct::new("child");
        child.elems.push(GdsElement::GdsBoundary(gds21::GdsBoundary { layer: 64, datatype: 20, xy: vec![GdsPoint::new(0, 0), GdsPoint::new(0, 100), GdsPoint::new(101, 100), GdsPoint::new(101, 0), GdsPoint::new(0, 0)], ..Default::default() }));
        library.structs[0].elems.push(GdsElement::GdsStructRef(gds21::GdsStructRef { name: "child".into(), xy: GdsPoint::new(0, 0), ..Default::default() }));
        library.structs.push(child);
    });
    let verdicts = scratch.run();
    // the placed child is flattened into the cell, so its off-grid nwell is found and judged
    let found = verdict(&verdicts, INV, "grid.vertices");
    assert!(reason(found).starts_with("vertex (0.1010, 0.1000) um on nwell (64/20)"), "{}", reason(found));
    let found = verdict(&verdicts, INV, "wells.edges");
    assert!(reason(found).starts_with("nwell differs from the template's logic band"), "{}", reason(found));
}

fn write_report(scratch: &Scratch, manifest: &mut Manifest) {
    let mut inputs = serde_json::Map::new();
    for cell in [INV, TAP] {
        for ending in ["gds", "lef"] {
            let path = scratch.path(&format!("{cell}.{ending}"));
            inputs.insert(path.display().to_string(), serde_json::Value::String(checks::signoff::digest(&path).unwrap()));
        }
    }
    let items = |check: &str| -> serde_json::Value {
        match check {
            "lef" => serde_json::json!([{"name": format!("{INV}/size"), "status": "pass"}, {"name": format!("{TAP}/size"), "status": "pass"}]),
            _ => serde_json::json!([{"name": "rows_2.38um", "status": "pass"}]),
        }
    };
    let report = serde_json::json!({
        "verdict": "OPEN",
        "checks": {"lef": {"status": "pass", "items": items("lef")}, "abutment": {"status": "pass", "items": items("abutment")}},
        "inputs": inputs,
    });
    let path = scratch.path("report.json");
    std::fs::write(&path, report.to_string()).unwrap();
    manifest.signoff_report = Some(path);
}

#[test]
fn signoff_results_stand_only_while_every_view_is_the_one_judged() {
    let scratch = Scratch::new();
    let mut manifest = scratch.manifest();
    write_report(&scratch, &mut manifest);
    let verdicts = checks::run(&manifest).verdicts;
    for check in ["lef.gds", "abutment.drc"] {
        let found = verdict(&verdicts, INV, check);
        assert_eq!((found.status, found.source.as_str()), (Status::Pass, "signoff"), "{check}: {}", reason(found));
    }

    // the tap redrawn after the run: the inverter's row result no longer stands either
    scratch.redraw(TAP, |cell| cell.labels.reverse());
    let verdicts = checks::run(&manifest).verdicts;
    let found = verdict(&verdicts, INV, "abutment.drc");
    assert_eq!(found.status, Status::NotRun);
    assert!(reason(found).contains(&format!("judged another {}", scratch.path(&format!("{TAP}.gds")).display())), "{}", reason(found));
}

/// Swaps one rectangle of a layer for others, leaving the layer's other shapes alone.
fn swap_rect(cell: &mut Cell, on: geometry::Layer, from: Rect, to: &[Rect]) {
    let before = cell.shapes.len();
    cell.shapes.retain(|(layer, shape)| !(*layer == on && *shape == geometry::Shape::Rect(from)));
    assert_eq!(cell.shapes.len() + 1, before, "one {} rect {from:?}", on.name);
    for rect in to {
        cell.rect(on, *rect);
    }
}

const CONTINUITY: &str = "abutment.continuity";
const GROUND_RAIL: Rect = Rect { x0: 0, y0: -240, x1: 1380, y1: 240 };
const INV_NSDM: Rect = Rect { x0: 0, y0: -190, x1: 1380, y1: 1125 };

#[test]
fn drawn_cells_abut_cleanly_in_every_orientation() {
    // each cell is in 3 of the 4 ordered pairs, 8 joins each
    let scratch = Scratch::new();
    let outcome = checks::run(&scratch.manifest());
    for cell in [INV, TAP] {
        let found = verdict(&outcome.verdicts, cell, CONTINUITY);
        assert_eq!(found.status, Status::Pass, "{cell}: {}", reason(found));
        assert_eq!(found.measured["joins"], 24.0);
        assert_eq!(found.measured["worst_mismatch_um2"], 0.0);
        assert_eq!(found.limit["worst_mismatch_um2_max"], 0.0);
    }
    assert!(outcome.summary.contains("abutment.continuity: 2 cells, 4 ordered pairs in N, FN, S and FS, 32 joins, 0 fail; 2 cells pass, 0 fail\n"), "{}", outcome.summary);
}

#[test]
fn rail_five_nanometres_short_of_a_join_fails_and_two_abutting_pieces_pass() {
    // The short end is on the right in N and FS and on the left in FN and S, so 14 of the 32 joins fail.
    // Two short ends face each other in N beside FN, 0.01 by 0.48 um.
    let scratch = Scratch::new();
    scratch.redraw(INV, |cell| swap_rect(cell, layer::MET1, GROUND_RAIL, &[Rect::new(0, -240, 1375, 240)]));
    let outcome = checks::run(&scratch.manifest());
    let found = verdict(&outcome.verdicts, INV, CONTINUITY);
    assert_eq!(found.status, Status::Fail);
    assert_eq!(found.measured["failing_joins"], 14.0);
    assert_eq!(found.measured["worst_mismatch_um2"], 0.0048);
    assert_eq!(
        reason(found),
        "14 of 24 joins fail, worst joined on its right by a copy of itself, N on the left and FN on the right in an N row: met1 across the join differs from the row's band by 0.0048 um2, \
         first missing from the band at (-0.005, -0.24) to (0.005, 0.24) um, x from the join and y from the row's bottom edge"
    );
    assert_eq!(found.places[0].area, [1.375, -0.24, 1.385, 0.24]);

    let found = verdict(&outcome.verdicts, TAP, CONTINUITY);
    assert_eq!(found.measured["failing_joins"], 8.0);
    assert_eq!(found.measured["worst_mismatch_um2"], 0.0024);
    assert!(reason(found).contains("joined on its left by lr_sc__inv_1, both N in an N row: met1 across the join differs from the row's band by 0.0024 um2"), "{}", reason(found));
    assert!(outcome.summary.contains("32 joins, 14 fail"), "{}", outcome.summary);

    scratch.redraw(INV, |cell| swap_rect(cell, layer::MET1, GROUND_RAIL, &[Rect::new(0, -240, 600, 240), Rect::new(600, -240, 1380, 240)]));
    let found = verdict(&scratch.run(), INV, CONTINUITY).clone();
    assert_eq!(found.status, Status::Pass, "{}", reason(&found));
}

#[test]
fn implant_five_nanometres_short_of_a_join_fails() {
    // nsdm 5 nm short on the left leaves 0.005 by 1.315 um uncovered at a join with the tap
    let scratch = Scratch::new();
    scratch.redraw(INV, |cell| swap_rect(cell, layer::NSDM, INV_NSDM, &[Rect::new(5, -190, 1380, 1125)]));
    let verdicts = scratch.run();
    let found = verdict(&verdicts, INV, CONTINUITY);
    assert_eq!(found.status, Status::Fail);
    assert_eq!(found.measured["worst_mismatch_um2"], 0.01315);
    assert!(reason(found).contains("joined on its right by a copy of itself, FN on the left and N on the right in an N row: nsdm with psdm"), "{}", reason(found));

    let found = verdict(&verdicts, TAP, CONTINUITY);
    assert_eq!(found.measured["worst_mismatch_um2"], 0.006575);
    assert!(reason(found).contains("joined on its left by lr_sc__inv_1 in FN, itself in N, in an N row: nsdm with psdm across the join differs"), "{}", reason(found));
    assert!(reason(found).contains("first missing from the band at (-0.005, -0.19) to (0, 1.125) um"), "{}", reason(found));
}

#[test]
fn rail_five_nanometres_wider_steps_at_every_join() {
    // 0.01 by 0.005 um between two copies, half that beside the tap
    let scratch = Scratch::new();
    scratch.redraw(INV, |cell| swap_rect(cell, layer::MET1, GROUND_RAIL, &[Rect::new(0, -240, 1380, 245)]));
    let verdicts = scratch.run();
    let found = verdict(&verdicts, INV, CONTINUITY);
    assert_eq!(found.measured["failing_joins"], 24.0);
    assert_eq!(found.measured["worst_mismatch_um2"], 0.00005);
    assert!(
        reason(found).contains("joined on its right by a copy of itself, both N in an N row: met1 across the join differs from the row's band by 0.00005 um2, first drawn outside the band at (-0.005, 0.24) to (0.005, 0.245) um"),
        "{}",
        reason(found)
    );
    let found = verdict(&verdicts, TAP, CONTINUITY);
    assert_eq!(found.status, Status::Fail);
    assert_eq!(found.measured["worst_mismatch_um2"], 0.000025);
}

#[test]
fn nwell_step_under_the_neighbours_overhang_fails_both_cells() {
    // The inverter's nwell 5 nm high leaves a 0.005 by 0.005 um step where the tap's 0.19 um overhang ends
    let scratch = Scratch::new();
    scratch.redraw(INV, |cell| swap_rect(cell, layer::NWELL, Rect::new(-190, 1030, 1570, 2570), &[Rect::new(-190, 1035, 1570, 2570)]));
    let verdicts = scratch.run();
    let found = verdict(&verdicts, TAP, CONTINUITY);
    assert_eq!(found.status, Status::Fail);
    assert_eq!(found.measured["worst_mismatch_um2"], 0.000025);
    assert!(
        reason(found).contains("joined on its left by lr_sc__inv_1, both N in an N row: nwell across the join differs from the row's band by 0.000025 um2, first missing from the band at (-0.195, 1.03) to (-0.19, 1.035) um"),
        "{}",
        reason(found)
    );
    // between two copies the whole strip, 0.39 um wide, is 5 nm short
    assert_eq!(verdict(&verdicts, INV, CONTINUITY).measured["worst_mismatch_um2"], 0.00195);
}

#[test]
fn worst_join_is_picked_in_either_order() {
    // Notches 5 nm deep in nsdm at each side of the inverter, 0.1 and 0.2 um tall. The taller one faces its
    // mirror image between two copies (0.01 by 0.2 um) and the tap alone (0.005 by 0.2 um).
    for (left, right) in [(100, 200), (200, 100)] {
        for reversed in [false, true] {
            let scratch = Scratch::new();
            scratch.redraw(INV, |cell| {
                let notched = Region::from_rects([INV_NSDM]).not(&Region::from_rects([Rect::new(0, 300, 5, 300 + left), Rect::new(1375, 300, 1380, 300 + right)]));
                swap_rect(cell, layer::NSDM, INV_NSDM, notched.rects());
            });
            let mut manifest = scratch.manifest();
            if reversed {
                manifest.cells.reverse();
            }
            let verdicts = checks::run(&manifest).verdicts;
            let found = verdict(&verdicts, INV, CONTINUITY);
            assert_eq!(found.measured["worst_mismatch_um2"], 0.002, "notches {left} and {right}, reversed {reversed}");
            assert!(reason(found).contains("first missing from the band at (-0.005, 0.3) to (0.005, 0.5) um"), "{}", reason(found));
            let found = verdict(&verdicts, TAP, CONTINUITY);
            assert_eq!(found.measured["worst_mismatch_um2"], 0.001, "notches {left} and {right}, reversed {reversed}");
        }
    }
}

#[test]
fn missing_gds_fails_its_cell_and_every_pair_with_it() {
    let scratch = Scratch::new();
    let file = scratch.path(&format!("{INV}.gds"));
    std::fs::remove_file(&file).unwrap();
    let outcome = checks::run(&scratch.manifest());
    let found = verdict(&outcome.verdicts, INV, CONTINUITY);
    assert_eq!(found.status, Status::Fail);
    assert!(reason(found).contains(&format!("{}: cannot read", file.display())), "{}", reason(found));
    assert_eq!(found.measured["unjudged_joins"], 24.0);

    // the tap's own 8 joins pass, but its verdict cannot
    let found = verdict(&outcome.verdicts, TAP, CONTINUITY);
    assert_eq!(found.status, Status::Fail);
    assert!(reason(found).starts_with("joins with lr_sc__inv_1 cannot be judged (lr_sc__inv_1: GDS file "), "{}", reason(found));
    assert_eq!((found.measured["joins"], found.measured["unjudged_joins"]), (8.0, 16.0));
    assert!(!found.measured.contains_key("worst_mismatch_um2"));
    // the note counts what the verdicts count: 32 joins, of which the 24 beside the inverter fail, and both cells
    let note = format!(
        "abutment.continuity: 2 cells, 4 ordered pairs in N, FN, S and FS, 32 joins, 24 fail: 0 differ from the row's band, and 24 cannot be judged because lr_sc__inv_1 has no edges to join (lr_sc__inv_1: GDS file {}: cannot read",
        file.display()
    );
    assert!(outcome.summary.contains(&note), "{}", outcome.summary);
    assert!(outcome.summary.contains("; 0 cells pass, 2 fail\n"), "{}", outcome.summary);
}

#[test]
fn cell_without_a_box_fails_continuity() {
    let scratch = Scratch::new();
    scratch.redraw(INV, |cell| cell.shapes.retain(|(on, _)| *on != layer::PR_BOUNDARY && *on != layer::AREAID_SC));
    let verdicts = scratch.run();
    assert!(reason(verdict(&verdicts, INV, CONTINUITY)).ends_with("no prBoundary, boundary or areaid.sc box"), "{}", reason(verdict(&verdicts, INV, CONTINUITY)));
    assert_eq!(verdict(&verdicts, TAP, CONTINUITY).status, Status::Fail);
}

#[test]
fn duplicate_size_is_refused_with_both_lines() {
    // lef21 reads the file and keeps the last SIZE, so the first, 0.003 um off a site, would go unjudged
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "SIZE 1.380 BY 2.380 ;", "SIZE 1.377 BY 2.380 ;\n  SIZE 1.380 BY 2.380 ;");
    let text = std::fs::read_to_string(scratch.path(&format!("{INV}.lef"))).unwrap();
    let first = 1 + text.lines().position(|line| line.contains("SIZE 1.377")).unwrap();
    let verdicts = scratch.run();
    let found = verdict(&verdicts, INV, "grid.width");
    assert_eq!(found.status, Status::Fail);
    let expected = format!("line {}: SIZE given twice in MACRO {INV}, first on line {first}; lef21 reads the file but keeps only the last", first + 1);
    assert!(reason(found).contains(&expected), "{}", reason(found));
    // one SIZE passes
    let scratch = Scratch::new();
    assert_eq!(verdict(&scratch.run(), INV, "grid.width").status, Status::Pass);
}

#[test]
fn liberty_comment_is_not_a_cell() {
    let scratch = Scratch::new();
    let liberty = scratch.path("commented.lib");
    std::fs::write(&liberty, "library (x) {\n  /* cell (lr_sc__inv_1) { } */\n}\n").unwrap();
    let mut manifest = scratch.manifest();
    manifest.views.liberty = vec![("tt_025C_1v80".into(), liberty.display().to_string())];
    let verdicts = checks::run(&manifest).verdicts;
    let found = verdict(&verdicts, INV, "views");
    assert_eq!(found.status, Status::Fail);
    assert_eq!(reason(found), format!("Liberty file {} (tt_025C_1v80): no cell ({INV})", liberty.display()));
    // the same group outside the comment is found
    std::fs::write(&liberty, "library (x) {\n  /* the inverter */\n  cell (lr_sc__inv_1) { }\n}\n").unwrap();
    assert_eq!(verdict(&checks::run(&manifest).verdicts, INV, "views").status, Status::Pass);
}

fn obstruct(scratch: &Scratch, rect: &str) {
    let end = "      RECT 0.260 1.445 0.590 2.465 ;\n  END";
    scratch.edit_text(&format!("{INV}.lef"), end, &format!("      RECT 0.260 1.445 0.590 2.465 ;\n    LAYER met1 ;\n      RECT {rect} ;\n  END"));
}

#[test]
fn pin_access_counts_hit_points_of_the_drawn_inverter() {
    let scratch = Scratch::new();
    let found = verdict(&scratch.run(), INV, "pins.access").clone();
    assert_eq!(found.status, Status::Pass, "{}", reason(&found));
    assert_eq!((found.measured["hit_points:A"], found.measured["hit_points:Y"], found.limit["hit_points_min"]), (2.0, 4.0, 2.0));
    assert_eq!(verdict(&scratch.run(), TAP, "pins.access").measured["signal_pins"], 0.0);
}

#[test]
fn least_hit_points_is_the_smaller_of_two_pins() {
    // the inverter's A holds 2 hit points and Y 4, so the least is 2, whichever pin comes first in the LEF
    let scratch = Scratch::new();
    let found = verdict(&scratch.run(), INV, "pins.access").clone();
    assert_eq!((found.measured["hit_points:A"], found.measured["hit_points:Y"]), (2.0, 4.0));
    assert_eq!(found.measured["least_hit_points"], 2.0);
    let text = std::fs::read_to_string(scratch.path(&format!("{INV}.lef"))).unwrap();
    let (start, end) = (text.find("  PIN A\n").unwrap(), text.find("  END A\n").unwrap() + "  END A\n".len());
    let pin_a = &text[start..end];
    let moved = text.replacen(pin_a, "", 1).replacen("  OBS\n", &format!("{pin_a}  OBS\n"), 1);
    std::fs::write(scratch.path(&format!("{INV}.lef")), moved).unwrap();
    let found = verdict(&scratch.run(), INV, "pins.access").clone();
    assert_eq!(found.measured["least_hit_points"], 2.0, "{}", reason(&found));
}

#[test]
fn aoi21_pins_each_hold_two_hit_points_or_more() {
    // A1 at (1.15, 0.51) and (1.15, 0.85), A2 at (2.53, 0.85) and (2.99, 0.85), B at (0.23, 0.85) and
    // (0.23, 1.19), Y at (0.69, 0.85), (0.69, 1.19) and (4.83, 1.19)
    let scratch = Scratch::of(&["lr_sc__staoi21_1"]);
    let found = verdict(&scratch.run(), "lr_sc__staoi21_1", "pins.access").clone();
    assert_eq!(found.status, Status::Pass, "{}", reason(&found));
    let counts: Vec<f64> = ["A1", "A2", "B", "Y"].iter().map(|pin| found.measured[&format!("hit_points:{pin}")]).collect();
    assert_eq!(counts, [2.0, 2.0, 2.0, 3.0]);
    assert_eq!(found.measured["least_hit_points"], 2.0);
}

#[test]
fn pin_one_hit_point_short_fails() {
    // the OBS covers the landing at (0.23, 1.19); the one at (0.23, 0.85) reaches 0.965 um, 0.285 um below it
    let scratch = Scratch::new();
    obstruct(&scratch, "0.000 1.250 0.600 1.400");
    let found = verdict(&scratch.run(), INV, "pins.access").clone();
    assert_eq!(reason(&found), "pin A has 1 hit point, 1 short of 2");
    assert_eq!(found.places.len(), 1);
    assert_eq!(found.places[0].area[..2], [0.23, 1.19]);
}

#[test]
fn obstruction_at_the_met1_spacing_leaves_the_hit_point() {
    // the landing at (0.23, 1.19) ends at 1.305 um turned wide across, so an OBS from 1.445 um keeps 0.14 um
    let scratch = Scratch::new();
    obstruct(&scratch, "0.000 1.445 0.600 1.600");
    assert_eq!(verdict(&scratch.run(), INV, "pins.access").status, Status::Pass);
    let scratch = Scratch::new();
    obstruct(&scratch, "0.000 1.440 0.600 1.600");
    let found = verdict(&scratch.run(), INV, "pins.access").clone();
    assert_eq!(reason(&found), "pin A has 1 hit point, 1 short of 2", "{:?}", found.places);
}

#[test]
fn technology_lef_without_an_mcon_enclosure_fails() {
    let scratch = Scratch::new();
    let text = std::fs::read_to_string(format!("{}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef", pdk_root())).unwrap();
    let damaged = text.replacen("  ENCLOSURE ABOVE 0.03 0.06 ; # Met1 4 / Met1 5\n", "", 1);
    assert_ne!(damaged, text);
    std::fs::write(scratch.path("tech.tlef"), damaged).unwrap();
    let mut manifest = scratch.manifest();
    manifest.technology_lef[0] = scratch.path("tech.tlef");
    let found = checks::run(&manifest).verdicts.into_iter().find(|verdict| verdict.cell == INV && verdict.check == "pins.access").unwrap();
    assert_eq!(found.status, Status::Fail);
    assert!(reason(&found).ends_with("cut layer mcon has no plain ENCLOSURE ABOVE in the technology LEF"), "{}", reason(&found));
}

#[test]
fn pending_row_holds_open_only_the_failure_in_its_words() {
    let scratch = Scratch::new();
    obstruct(&scratch, "0.000 1.250 0.600 1.400");
    let mut manifest = scratch.manifest();
    manifest.pending = Some(scratch.path("pending"));

    std::fs::write(scratch.path("pending"), "unbuilt:part:check_engine  pins.access lr_sc__inv_1: pin A has 1 hit point, 1 short of 2; A waits for a redraw\n").unwrap();
    let outcome = checks::run(&manifest);
    assert_eq!(outcome.failed(), 0, "{}", outcome.summary);
    assert!(outcome.summary.contains("OPEN pins.access lr_sc__inv_1: pin A has 1 hit point, 1 short of 2 (pending row unbuilt:part:check_engine)"), "{}", outcome.summary);

    // a row that says less than the failure holds nothing, and is itself reported
    std::fs::write(scratch.path("pending"), "unbuilt:part:check_engine  pins.access lr_sc__inv_1: pin A has 2 hit points\n").unwrap();
    let outcome = checks::run(&manifest);
    assert_eq!(outcome.failed(), 2, "{}", outcome.summary);

    std::fs::remove_file(scratch.path("pending")).unwrap();
    let outcome = checks::run(&manifest);
    assert!(outcome.problems[0].starts_with(&format!("pending file {}: cannot read", scratch.path("pending").display())), "{:?}", outcome.problems);
}

#[test]
fn pin_on_met1_alone_has_no_hit_point() {
    // the template puts pins on li1, so A drawn on met1 only gives no mcon crossing
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "      LAYER li1 ;\n        RECT 0.145 0.765 0.325 1.275 ;", "      LAYER met1 ;\n        RECT 0.080 0.700 0.380 1.340 ;");
    let found = verdict(&scratch.run(), INV, "pins.access").clone();
    assert_eq!(reason(&found), "pin A has 0 hit points, 2 short of 2");
}

#[test]
fn rail_broken_inside_a_cell_fails_though_every_join_is_whole() {
    // a 0.2 um gap in the ground rail of lr_sc__inv_1, away from both edges; the li1 strap still joins the halves
    let scratch = Scratch::new();
    scratch.redraw(INV, |cell| swap_rect(cell, layer::MET1, GROUND_RAIL, &[Rect::new(0, -240, 500, 240), Rect::new(700, -240, 1380, 240)]));
    let found = verdict(&scratch.run(), INV, CONTINUITY).clone();
    assert_eq!(found.measured["failing_joins"], 0.0);
    assert_eq!(found.measured["rail_missing_um2"], 0.096);
    assert_eq!(reason(&found), "the met1 rails do not run the cell's full width: 0.096 um2 of their band is missing, first at (0.5, -0.24) to (0.7, 0.24) um");
}

// lef.gds of a library without a sign-off report, which the kit then judges itself. By a hand reading of the two
// files (KLayout's merge of li1 in lr_sc__inv_1.gds and the LEF text), the li1 piece under label A runs from
// (0.145, 0.765) to (0.325, 1.275) um, and the LEF's PIN A is the same rectangle, so its top edge lies exactly on
// the piece's. Moved up 5 nm, the pin leaves a strip of 0.18 by 0.005 um, 0.0009 um2, outside the piece.
#[test]
fn pin_5_nm_past_its_labelled_shape_fails_and_one_on_its_edge_passes() {
    let scratch = Scratch::new();
    let found = checks::run(&scratch.manifest()).verdicts;
    let clean = verdict(&found, INV, "lef.gds");
    assert_eq!(clean.status, Status::Pass, "{}", reason(clean));
    assert_eq!((clean.measured["pin_outside_um2"], clean.measured["size_off_um"], clean.measured["uncovered_metal_um2"]), (0.0, 0.0, 0.0));

    scratch.edit_text(&format!("{INV}.lef"), "RECT 0.145 0.765 0.325 1.275 ;", "RECT 0.145 0.765 0.325 1.280 ;");
    let found = scratch.run();
    let moved = verdict(&found, INV, "lef.gds");
    assert_eq!(reason(moved), "pin A: shape (0.145, 0.765) to (0.325, 1.28) um on li1 lies outside the GDS li1 labelled A by 0.0009 um2, first at (0.145, 1.275) to (0.325, 1.28) um");
    assert_eq!(moved.measured["pin_outside_um2"], 0.0009);
    assert_eq!(moved.places[0].area, [0.145, 1.275, 0.325, 1.28]);
}

#[test]
fn pin_on_the_shape_of_another_net_fails() {
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "RECT 0.145 0.765 0.325 1.275 ;", "RECT 0.870 0.280 1.235 1.695 ;");
    let found = scratch.run();
    let swapped = verdict(&found, INV, "lef.gds");
    assert_eq!(swapped.status, Status::Fail);
    assert!(reason(swapped).starts_with("pin A: shape (0.87, 0.28) to (1.235, 1.695) um on li1 lies outside the GDS li1 labelled A by 0.516475 um2"), "{}", reason(swapped));
    assert!(reason(swapped).ends_with(", where the li1 is labelled Y"), "{}", reason(swapped));
    // the same shape under the net it belongs to passes
    assert_eq!(verdict(&found, TAP, "lef.gds").status, Status::Pass);
}

#[test]
fn metal_left_out_of_obs_fails() {
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "      RECT 0.260 1.445 0.590 2.465 ;\n", "");
    let found = scratch.run();
    let open = verdict(&found, INV, "lef.gds");
    // the strap under VPWR keeps its own OBS, so 0.33 by 0.85 um of the pull-up's li1 is left uncovered
    assert_eq!(reason(open), "0.2805 um2 of li1 in the GDS lies under no PIN or OBS of the LEF, first at (0.26, 1.445) to (0.59, 2.295) um");
    assert_eq!(open.measured["uncovered_metal_um2"], 0.2805);
}

#[test]
fn size_and_well_pins_are_held_to_the_layout() {
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "SIZE 1.380 BY 2.380 ;", "SIZE 1.840 BY 2.380 ;");
    scratch.edit_text(&format!("{TAP}.lef"), "LAYER pwell ;\n        RECT", "LAYER pwell ;\n        RECT 0.100 1.100 0.200 1.200 ;\n        RECT");
    let found = scratch.run();
    assert_eq!(reason(verdict(&found, INV, "lef.gds")), "SIZE 1.84 by 2.38 um differs from the GDS prBoundary box of 1.38 by 2.38 um");
    assert_eq!(verdict(&found, INV, "lef.gds").measured["size_off_um"], 0.46);
    let tap = verdict(&found, TAP, "lef.gds");
    assert_eq!(reason(tap), "pin VNB: shape (0.1, 1.1) to (0.2, 1.2) um on pwell lies in nwell by 0.01 um2, first at (0.1, 1.1) to (0.2, 1.2) um");
}

/// The scratch cells in one GDS file, with [arrays] naming the placement and two DRC reports that the test writes.
fn arrays_manifest(scratch: &Scratch) -> Manifest {
    let template = template();
    let drawn: Vec<Cell> = scratch.cells.iter().map(|name| cells::generator(name).unwrap()(&template).cell).collect();
    gds::write(scratch.path("library.gds"), &drawn, &template.grid).unwrap();
    let mut manifest = scratch.manifest();
    manifest.views.gds = scratch.path("library.gds").display().to_string();
    manifest.rows.clear();
    manifest.arrays = Some(checks::manifest::Arrays {
        neighbours: Vec::new(),
        rows: scratch.path("arrays.rows"),
        reports: vec![scratch.path("magic.txt"), scratch.path("klayout.txt")],
    });
    manifest
}

/// Lays the arrays out as `lucidrows arrays` does and writes both DRC reports of them with the given error lines.
fn lay_out_and_judge(manifest: &Manifest, magic_errors: &[&str], klayout_errors: &[&str]) -> checks::Outcome {
    let arrays = manifest.arrays.as_ref().unwrap();
    let cells = checks::library::load(manifest);
    let plan = checks::arrays::plan(&cells, &template(), &arrays.neighbours).unwrap();
    let library = checks::arrays::library_digest(&manifest.views.gds).unwrap();
    std::fs::write(&arrays.rows, checks::arrays::rows_text(&plan, "scratch", &library)).unwrap();
    let rows = checks::signoff::digest(&arrays.rows).unwrap();
    for (path, tool, deck, errors) in [(&arrays.reports[0], "magic", "drc(full)", magic_errors), (&arrays.reports[1], "klayout", "/kit/sky130A_mr.drc", klayout_errors)] {
        let mut text = format!("# drc {tool} of arrays.gds, top arrays, deck {deck}\n# rows sha256 {rows}\n");
        for line in errors {
            text += &format!("{line}\n");
        }
        text += &format!("# end: {} errors\n", errors.len());
        std::fs::write(path, text).unwrap();
    }
    checks::run(manifest)
}

#[test]
fn arrays_place_each_cell_beside_itself_between_taps() {
    let scratch = Scratch::new();
    let manifest = arrays_manifest(&scratch);
    let outcome = lay_out_and_judge(&manifest, &[], &[]);
    assert!(outcome.problems.is_empty(), "{:?}", outcome.problems);
    for cell in [INV, TAP] {
        let found = verdict(&outcome.verdicts, cell, "abutment.drc");
        assert_eq!(found.status, Status::Pass, "{cell}: {}", reason(found));
    }
    // the inverter's four joins with itself, and the tap's with itself, each in two blocks of three rows
    let rows = std::fs::read_to_string(scratch.path("arrays.rows")).unwrap();
    assert_eq!(rows.lines().filter(|line| line.contains(" lr_sc__inv_1 ")).count(), 15);
    assert_eq!(verdict(&outcome.verdicts, INV, "abutment.drc").measured["junctions"], 4.0);
    assert!(outcome.summary.contains("abutment.drc: 2 cells placed in 6 rows; 8 junctions of 2 ordered pairs went to DRC"), "{}", outcome.summary);
}

#[test]
fn an_error_at_a_join_fails_the_cells_that_draw_its_layer() {
    let scratch = Scratch::new();
    let manifest = arrays_manifest(&scratch);
    // In the first block the tap spans x = 0 to 0.46 and the inverters follow, so the first inverter's li1
    // output (0.87 to 1.235 um from its box) lies at x = 1.33 to 1.695. A li1 spacing marker there is the
    // inverter's alone; a met1 marker on the tap's rail at the join names both, because both draw met1 there.
    let outcome = lay_out_and_judge(&manifest, &["li.3 1.40 0.50 1.45 0.60"], &["m1.2 0.46 -0.10 0.46 0.10"]);
    assert!(outcome.problems.is_empty(), "{:?}", outcome.problems);
    let inverter = verdict(&outcome.verdicts, INV, "abutment.drc");
    assert_eq!(reason(inverter), "magic li.3 at (1.4, 0.5) to (1.45, 0.6) um of the arrays, on i2 (N)");
    assert_eq!(inverter.measured["errors"], 2.0);
    let tap = verdict(&outcome.verdicts, TAP, "abutment.drc");
    assert_eq!(reason(tap), "klayout m1.2 at (0.46, -0.1) to (0.46, 0.1) um of the arrays, on i1 (N), beside lr_sc__inv_1 (N)");
    assert_eq!(tap.measured["errors"], 1.0);
}

#[test]
fn arrays_reports_that_do_not_fit_fail_the_run() {
    let scratch = Scratch::new();
    let manifest = arrays_manifest(&scratch);

    // a marker far from every cell
    let outcome = lay_out_and_judge(&manifest, &["li.3 500 500 501 501"], &[]);
    assert_eq!(outcome.problems, ["abutment.drc: magic li.3 at (500, 500) to (501, 501) um lies near no placed cell"]);

    // one tool twice and the other not at all
    let mut twice = manifest.clone();
    let arrays = twice.arrays.as_mut().unwrap();
    arrays.reports = vec![arrays.reports[1].clone(), arrays.reports[1].clone()];
    lay_out_and_judge(&manifest, &[], &[]);
    let outcome = checks::run(&twice);
    assert_eq!(outcome.problems, ["abutment.drc: the arrays must go to Magic and to KLayout once each, and the reports are of klayout and klayout"]);
    assert_eq!(verdict(&outcome.verdicts, INV, "abutment.drc").status, Status::Fail);

    // the library's GDS changed after the arrays were laid out
    let template = template();
    let mut moved = cells::generator(INV).unwrap()(&template).cell;
    moved.labels.clear();
    gds::write(scratch.path("library.gds"), &[moved, cells::generator(TAP).unwrap()(&template).cell], &template.grid).unwrap();
    let outcome = checks::run(&manifest);
    assert_eq!(outcome.problems.len(), 1, "{:?}", outcome.problems);
    assert!(outcome.problems[0].contains("was laid out for another") && outcome.problems[0].ends_with("run `lucidrows arrays` and the DRC again"), "{}", outcome.problems[0]);
}

#[test]
fn a_labelled_net_without_a_pin_and_two_nets_on_one_shape_fail() {
    // PIN Y dropped from the abstract, its shape kept as an obstruction
    let scratch = Scratch::new();
    let lef = std::fs::read_to_string(scratch.path(&format!("{INV}.lef"))).unwrap();
    let start = lef.find("  PIN Y\n").unwrap();
    let end = lef.find("  END Y\n").unwrap() + "  END Y\n".len();
    let without = format!("{}{}", &lef[..start], &lef[end..]).replace("    LAYER li1 ;\n      RECT 0.000 -0.085", "    LAYER li1 ;\n      RECT 0.870 0.280 1.235 1.695 ;\n      RECT 0.000 -0.085");
    std::fs::write(scratch.path(&format!("{INV}.lef")), without).unwrap();
    let found = scratch.run();
    let missing = verdict(&found, INV, "lef.gds");
    assert_eq!(reason(missing), "the GDS labels net Y on li1.label, and the LEF has no PIN Y");
    assert_eq!(missing.measured["unlisted_nets"], 1.0);

    // a second label, Y, on the li1 of input A
    let scratch = Scratch::new();
    scratch.redraw(INV, |cell| {
        cell.label(layer::LI1_LABEL, "Y", geometry::shape::Point::new(230, 1190));
    });
    let found = scratch.run();
    let joined = verdict(&found, INV, "lef.gds");
    assert_eq!(reason(joined), "the GDS joins nets A and Y on one conductor, which holds li1 at (0.145, 0.765) to (0.325, 1.275) um");
    assert_eq!(joined.measured["joined_nets"], 1.0);
}

#[test]
fn a_shape_past_the_cell_box_fails_continuity_and_one_on_its_edge_passes() {
    // li1 that ends on the right edge stays in the box, and the same shape 0.13 um longer reaches past it
    let scratch = Scratch::new();
    scratch.redraw(INV, |cell| {
        cell.rect(layer::LI1, Rect::new(1250, 1000, 1380, 1280));
    });
    let found = verdict(&scratch.run(), INV, CONTINUITY).clone();
    assert_eq!(found.status, Status::Pass, "{}", reason(&found));
    assert_eq!(found.measured["past_box_um2"], 0.0);

    scratch.redraw(INV, |cell| {
        cell.rect(layer::LI1, Rect::new(1250, 1000, 1510, 1280));
    });
    let found = verdict(&scratch.run(), INV, CONTINUITY).clone();
    assert_eq!(reason(&found), "li1 reaches past the cell box at (1.38, 1) to (1.51, 1.28) um, where only wells, implants and the rails may");
    assert_eq!(found.measured["past_box_um2"], 0.0364);
    // the rails and their straps may cross the top and bottom edges within the rail band, as every drawn cell's do
    assert_eq!(verdict(&scratch.run(), TAP, CONTINUITY).status, Status::Pass);
}

#[test]
fn obstruction_past_size_fails() {
    let scratch = Scratch::new();
    scratch.edit_text(&format!("{INV}.lef"), "RECT 0.260 1.445 0.590 2.465 ;", "RECT 0.260 1.445 1.500 2.465 ;");
    let found = scratch.run();
    let past = verdict(&found, INV, "lef.gds");
    assert_eq!(reason(past), "OBS on li1 reaches past SIZE at (1.38, 1.445) to (1.5, 2.465) um, where only wells and the rails may");
    assert_eq!(past.measured["past_size_um2"], 0.1224);
}

#[test]
fn an_unreadable_view_stays_a_problem_beside_the_pending_list() {
    let scratch = Scratch::new();
    std::fs::write(scratch.path("pending"), "lucidrows:spec    not built yet\n").unwrap();
    std::fs::remove_file(scratch.path(&format!("{TAP}.gds"))).unwrap();
    let mut manifest = scratch.manifest();
    manifest.pending = Some(scratch.path("pending"));
    let outcome = checks::run(&manifest);
    assert_eq!(outcome.problems.len(), 1, "{:?}", outcome.problems);
    assert!(outcome.problems[0].starts_with("unreadable input: GDS file") && outcome.problems[0].contains("lr_sc__tap_1.gds"), "{}", outcome.problems[0]);
}
