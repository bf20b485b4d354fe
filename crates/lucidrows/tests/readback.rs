//! Every drawn cell against its committed LEF view and against its own GDS, both through the readers.

use std::path::{Path, PathBuf};

use geometry::lef::{self, Direction, PinSpec, Use};
use geometry::lef_read::{self, LayerShapes, LefShape, PinDirection, PinShape, PinUse, Port, SiteClass, Symmetry};
use geometry::{gds, gds_read, Shape, Template};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn template() -> Template {
    Template::load(root().join("template/lr_sc.toml")).unwrap()
}

fn lef_shape(shape: &Shape) -> LefShape {
    match shape {
        Shape::Rect(rect) => LefShape::Rect(*rect),
        Shape::Polygon(polygon) => LefShape::Polygon(polygon.points.clone()),
    }
}

/// Shapes grouped as the writer groups them: a new LAYER statement each time the layer changes.
fn layered(shapes: &[(&str, Shape)]) -> Vec<LayerShapes> {
    let mut groups: Vec<LayerShapes> = Vec::new();
    for (layer, shape) in shapes {
        match groups.last_mut() {
            Some(group) if group.layer == *layer => group.shapes.push(lef_shape(shape)),
            _ => groups.push(LayerShapes { layer: layer.to_string(), width: None, shapes: vec![lef_shape(shape)], vias: Vec::new() }),
        }
    }
    groups
}

fn expected_pin(spec: &PinSpec, shapes: &[(&'static str, Shape)]) -> lef_read::Pin {
    lef_read::Pin {
        name: spec.name.clone(),
        direction: Some(match spec.direction {
            Direction::Input => PinDirection::Input,
            Direction::Output => PinDirection::Output,
            Direction::Inout => PinDirection::Inout,
        }),
        usage: Some(match spec.usage {
            Use::Signal => PinUse::Signal,
            Use::Power => PinUse::Power,
            Use::Ground => PinUse::Ground,
        }),
        shape: spec.abutment.then_some(PinShape::Abutment),
        ports: vec![Port { layers: layered(shapes) }],
    }
}

fn symmetry(text: &str) -> Vec<Symmetry> {
    text.split_whitespace()
        .map(|word| match word {
            "X" => Symmetry::X,
            "Y" => Symmetry::Y,
            "R90" => Symmetry::R90,
            other => panic!("symmetry {other}"),
        })
        .collect()
}

#[test]
fn committed_lef_views_match_the_drawn_cells() {
    let template = template();
    let folder = tempfile::tempdir().unwrap();
    for (name, generate) in cells::GENERATORS {
        let drawn = generate(&template);
        let path = root().join("lef").join(format!("{name}.lef"));
        let library = lef_read::read_file(&path).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(library.macros.len(), 1, "{name}");
        let read = &library.macros[0];

        // the view written now, read back
        let view = lef::Abstract { cell: &drawn.cell, class: drawn.class, site: &template.site, symmetry: drawn.symmetry, pins: drawn.pins.clone() };
        let written = folder.path().join(format!("{name}.lef"));
        std::fs::write(&written, lef::macro_text(&view, "test", &template.grid).unwrap()).unwrap();
        assert_eq!(lef_read::read_file(&written).unwrap().macros, library.macros, "{name}");

        // the same from the drawn shapes
        let (pins, used) = lef::pins(&drawn.cell).unwrap();
        let mut specs = drawn.pins.clone();
        specs.sort_by(|first, second| first.name.cmp(&second.name));
        let expected: Vec<lef_read::Pin> = specs
            .iter()
            .map(|spec| expected_pin(spec, &pins.iter().find(|pin| pin.name == spec.name).unwrap().ports))
            .collect();

        assert_eq!(read.name, *name);
        assert_eq!(read.size, Some((drawn.cell.width(), drawn.cell.height())), "{name}");
        assert_eq!(read.site.as_deref(), Some(template.site.as_str()), "{name}");
        assert_eq!(read.class.as_deref(), Some(drawn.class), "{name}");
        assert_eq!(read.symmetry, symmetry(drawn.symmetry), "{name}");
        assert_eq!(read.pins, expected, "{name}");
        assert_eq!(read.obstructions, layered(&lef::obstructions(&drawn.cell, &used)), "{name}");
    }
}

#[test]
fn committed_site_matches_the_template() {
    let template = template();
    let library = lef_read::read_file(&root().join("lef").join(format!("{}.lef", template.site))).unwrap();
    let site = library.site(&template.site).unwrap();
    assert_eq!((site.class, site.size, site.symmetry.as_slice()), (SiteClass::Core, (template.site_width, template.height), &[Symmetry::Y][..]));
}

#[test]
fn drawn_cells_read_back_from_their_gds() {
    let template = template();
    let folder = tempfile::tempdir().unwrap();
    for (name, generate) in cells::GENERATORS {
        let drawn = generate(&template);
        let path = folder.path().join(format!("{name}.gds"));
        gds::write(&path, std::slice::from_ref(&drawn.cell), &template.grid).unwrap();

        let library = gds_read::read_file(&path).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(library.structures.len(), 1, "{name}");
        assert_eq!(library.structures[0].boundaries.len(), drawn.cell.shapes.len(), "{name}");
        let cells = gds::cells(&library).unwrap();
        assert_eq!(cells[0].name, *name);
        assert_eq!(cells[0].shapes, drawn.cell.shapes, "{name}");
        assert_eq!(cells[0].labels, drawn.cell.labels, "{name}");
    }
}
