use std::collections::BTreeMap;
use std::fmt::Write;

use crate::cell::Cell;
use crate::layer;
use crate::shape::{microns, Nm, Rect, Shape};
use crate::template::{Grid, OffGridError};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

/// What the LEF says of a pin beyond its shapes.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PinSpec {
    pub name: String,
    pub direction: Direction,
    pub usage: Use,
    pub abutment: bool,
}

impl PinSpec {
    pub fn new(name: &str, direction: Direction, usage: Use) -> Self {
        PinSpec { name: name.into(), direction, usage, abutment: false }
    }

    pub fn rail(name: &str, usage: Use) -> Self {
        PinSpec { name: name.into(), direction: Direction::Inout, usage, abutment: true }
    }
}

/// A row cell as LEF shows it: the layout plus its class, site and pins.
#[derive(Clone, Debug)]
pub struct Abstract<'a> {
    pub cell: &'a Cell,
    pub class: &'a str,
    pub site: &'a str,
    pub symmetry: &'a str,
    pub pins: Vec<PinSpec>,
}

#[derive(Debug, PartialEq, Eq, thiserror::Error)]
pub enum LefError {
    #[error("cell {cell}: label {label} on {layer} at ({x}, {y}) nm sits on no {carrier} shape")]
    Floating { cell: String, label: String, layer: &'static str, carrier: &'static str, x: Nm, y: Nm },
    #[error("cell {cell}: label {label} is on {layer}, which carries no pin")]
    NotPinLayer { cell: String, label: String, layer: &'static str },
    #[error("cell {cell}: pin {pin} has no label in the layout")]
    Unlabelled { cell: String, pin: String },
    #[error("cell {cell}: label {label} names no pin of the cell")]
    Unknown { cell: String, label: String },
    #[error("cell {cell}: {source}")]
    OffGrid { cell: String, source: OffGridError },
}

/// One pin's shapes, gathered from the labelled piece of each carrier layer.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PinShapes {
    pub name: String,
    pub ports: Vec<(&'static str, Shape)>,
}

/// Indices of the shapes on one layer that form one piece with the seeds.
fn piece(shapes: &[(usize, Vec<Rect>)], seeds: &[usize]) -> Vec<usize> {
    let mut taken: Vec<usize> = seeds.to_vec();
    let mut frontier: Vec<usize> = seeds.to_vec();
    while let Some(current) = frontier.pop() {
        let rects = &shapes.iter().find(|(index, _)| *index == current).unwrap().1;
        for (index, others) in shapes {
            if taken.contains(index) {
                continue;
            }
            if rects.iter().any(|rect| others.iter().any(|other| rect.connects(other))) {
                taken.push(*index);
                frontier.push(*index);
            }
        }
    }
    taken.sort_unstable();
    taken
}

/// The pins of a cell, each the labelled pieces of its carrier layers, and the indices of the shapes they use.
pub fn pins(cell: &Cell) -> Result<(Vec<PinShapes>, Vec<usize>), LefError> {
    let mut by_net: BTreeMap<String, Vec<(&'static str, usize)>> = BTreeMap::new();
    for label in &cell.labels {
        let Some(pin_layer) = layer::pin_layer_of_label(label.layer) else {
            return Err(LefError::NotPinLayer { cell: cell.name.clone(), label: label.text.clone(), layer: label.layer.name });
        };
        let on_layer: Vec<(usize, Vec<Rect>)> = cell.shapes.iter().enumerate()
            .filter(|(_, (on, _))| *on == pin_layer.carrier)
            .map(|(index, (_, shape))| (index, shape.rects()))
            .collect();
        let seeds: Vec<usize> = on_layer.iter()
            .filter(|(_, rects)| rects.iter().any(|rect| rect.contains_point(label.at)))
            .map(|(index, _)| *index)
            .collect();
        if seeds.is_empty() {
            return Err(LefError::Floating {
                cell: cell.name.clone(), label: label.text.clone(), layer: label.layer.name,
                carrier: pin_layer.carrier.name, x: label.at.x, y: label.at.y,
            });
        }
        let entry = by_net.entry(label.text.clone()).or_default();
        for index in piece(&on_layer, &seeds) {
            if !entry.iter().any(|(_, taken)| *taken == index) {
                entry.push((pin_layer.lef_name, index));
            }
        }
    }
    let mut used = Vec::new();
    let mut pins = Vec::new();
    for (name, mut indices) in by_net {
        indices.sort_by_key(|(_, index)| *index);
        used.extend(indices.iter().map(|(_, index)| *index));
        pins.push(PinShapes { name, ports: indices.into_iter().map(|(lef_name, index)| (lef_name, cell.shapes[index].1.clone())).collect() });
    }
    Ok((pins, used))
}

/// Metal shapes that belong to no pin, by LEF layer name.
pub fn obstructions(cell: &Cell, used: &[usize]) -> Vec<(&'static str, Shape)> {
    let mut found = Vec::new();
    for (metal, lef_name) in layer::METALS {
        for (index, (on, shape)) in cell.shapes.iter().enumerate() {
            if on == metal && !used.contains(&index) {
                found.push((*lef_name, shape.clone()));
            }
        }
    }
    found
}

struct Printer<'a> {
    out: String,
    grid: &'a Grid,
    cell: &'a str,
}

impl Printer<'_> {
    fn number(&self, value: Nm) -> Result<String, LefError> {
        let value = self.grid.apply(value).map_err(|source| LefError::OffGrid { cell: self.cell.into(), source })?;
        Ok(format!("{:.3}", microns(value)))
    }

    fn shape(&mut self, indent: &str, shape: &Shape) -> Result<(), LefError> {
        match shape {
            Shape::Rect(rect) => {
                let line = format!("{indent}RECT {} {} {} {} ;", self.number(rect.x0)?, self.number(rect.y0)?, self.number(rect.x1)?, self.number(rect.y1)?);
                writeln!(self.out, "{line}").unwrap();
            }
            Shape::Polygon(polygon) => {
                let mut line = format!("{indent}POLYGON");
                for point in &polygon.points {
                    line += &format!(" {} {}", self.number(point.x)?, self.number(point.y)?);
                }
                writeln!(self.out, "{line} ;").unwrap();
            }
        }
        Ok(())
    }

    fn layered(&mut self, indent: &str, shapes: &[(&'static str, Shape)]) -> Result<(), LefError> {
        let mut current = "";
        for (lef_layer, shape) in shapes {
            if *lef_layer != current {
                writeln!(self.out, "{indent}LAYER {lef_layer} ;").unwrap();
                current = lef_layer;
            }
            self.shape(&format!("{indent}  "), shape)?;
        }
        Ok(())
    }
}

const HEADER: &str = "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n";

/// Writes a LEF abstract of one row cell, after a first comment line.
pub fn macro_text(view: &Abstract, first_line: &str, grid: &Grid) -> Result<String, LefError> {
    let cell = view.cell;
    let (pins, used) = pins(cell)?;
    for pin in &pins {
        if !view.pins.iter().any(|spec| spec.name == pin.name) {
            return Err(LefError::Unknown { cell: cell.name.clone(), label: pin.name.clone() });
        }
    }
    let mut printer = Printer { out: String::new(), grid, cell: &cell.name };
    writeln!(printer.out, "# {first_line}").unwrap();
    printer.out += HEADER;
    writeln!(printer.out, "MACRO {}", cell.name).unwrap();
    writeln!(printer.out, "  CLASS {} ;", view.class).unwrap();
    writeln!(printer.out, "  FOREIGN {} ;", cell.name).unwrap();
    writeln!(printer.out, "  ORIGIN 0.000 0.000 ;").unwrap();
    let size = format!("  SIZE {} BY {} ;", printer.number(cell.boundary.width())?, printer.number(cell.boundary.height())?);
    writeln!(printer.out, "{size}").unwrap();
    writeln!(printer.out, "  SYMMETRY {} ;", view.symmetry).unwrap();
    writeln!(printer.out, "  SITE {} ;", view.site).unwrap();

    let mut specs = view.pins.clone();
    specs.sort_by(|first, second| first.name.cmp(&second.name));
    for spec in &specs {
        let Some(shapes) = pins.iter().find(|pin| pin.name == spec.name) else {
            return Err(LefError::Unlabelled { cell: cell.name.clone(), pin: spec.name.clone() });
        };
        writeln!(printer.out, "  PIN {}", spec.name).unwrap();
        let direction = match spec.direction {
            Direction::Input => "INPUT",
            Direction::Output => "OUTPUT",
            Direction::Inout => "INOUT",
        };
        let usage = match spec.usage {
            Use::Signal => "SIGNAL",
            Use::Power => "POWER",
            Use::Ground => "GROUND",
        };
        writeln!(printer.out, "    DIRECTION {direction} ;").unwrap();
        writeln!(printer.out, "    USE {usage} ;").unwrap();
        if spec.abutment {
            writeln!(printer.out, "    SHAPE ABUTMENT ;").unwrap();
        }
        writeln!(printer.out, "    PORT").unwrap();
        printer.layered("      ", &shapes.ports)?;
        writeln!(printer.out, "    END").unwrap();
        writeln!(printer.out, "  END {}", spec.name).unwrap();
    }

    let blocked = obstructions(cell, &used);
    if !blocked.is_empty() {
        writeln!(printer.out, "  OBS").unwrap();
        printer.layered("    ", &blocked)?;
        writeln!(printer.out, "  END").unwrap();
    }
    writeln!(printer.out, "END {}", cell.name).unwrap();
    writeln!(printer.out, "END LIBRARY").unwrap();
    Ok(printer.out)
}

/// Writes the site definition of a row.
pub fn site_text(name: &str, width: Nm, height: Nm, first_line: &str) -> String {
    format!(
        "# {first_line}\n{HEADER}SITE {name}\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE {:.3} BY {:.3} ;\nEND {name}\nEND LIBRARY\n",
        microns(width),
        microns(height)
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::shape::Point;
    use crate::template::OffGrid;

    const GRID: Grid = Grid { step: 5, off_grid: OffGrid::Refuse };

    fn cell() -> Cell {
        let mut cell = Cell::new("lr_test", 1380, 2380);
        cell.rect(layer::MET1, Rect::new(0, -240, 1380, 240))
            .rect(layer::LI1, Rect::new(145, 700, 325, 1275))
            .rect(layer::LI1, Rect::new(870, 300, 1235, 1700))
            .rect(layer::LI1, Rect::new(1000, 1700, 1235, 1900))
            .rect(layer::LI1, Rect::new(340, -85, 510, 530))
            .rect(layer::MET1, Rect::new(400, 1000, 700, 1200))
            .label(layer::LI1_LABEL, "A", Point::new(230, 850))
            .label(layer::LI1_LABEL, "Y", Point::new(1150, 850))
            .label(layer::MET1_LABEL, "VGND", Point::new(230, 0));
        cell
    }

    fn view(cell: &Cell) -> Abstract<'_> {
        Abstract {
            cell,
            class: "CORE",
            site: "lr_site",
            symmetry: "X Y",
            pins: vec![
                PinSpec::new("A", Direction::Input, Use::Signal),
                PinSpec::new("Y", Direction::Output, Use::Signal),
                PinSpec::rail("VGND", Use::Ground),
            ],
        }
    }

    #[test]
    fn pin_lies_exactly_on_its_labelled_shape() {
        let cell = cell();
        let text = macro_text(&view(&cell), "test", &GRID).unwrap();
        let pin_a = text.split("PIN A").nth(1).unwrap().split("END A").next().unwrap();
        assert!(pin_a.contains("LAYER li1 ;\n        RECT 0.145 0.700 0.325 1.275 ;"), "{pin_a}");
        assert_eq!(pin_a.matches(" RECT ").count(), 1, "{pin_a}");
        let pin_y = text.split("PIN Y").nth(1).unwrap().split("END Y").next().unwrap();
        assert!(pin_y.contains("RECT 0.870 0.300 1.235 1.700 ;") && pin_y.contains("RECT 1.000 1.700 1.235 1.900 ;"), "{pin_y}");
        assert!(text.contains("SIZE 1.380 BY 2.380 ;") && text.contains("SITE lr_site ;") && text.contains("SYMMETRY X Y ;"));
        assert!(text.starts_with("# test\n"));
    }

    #[test]
    fn obstruction_covers_every_unlabelled_metal_and_no_pin() {
        let cell = cell();
        let text = macro_text(&view(&cell), "test", &GRID).unwrap();
        let blocked = text.split("  OBS\n").nth(1).unwrap();
        assert!(blocked.contains("LAYER li1 ;\n      RECT 0.340 -0.085 0.510 0.530 ;"), "{blocked}");
        assert!(blocked.contains("LAYER met1 ;\n      RECT 0.400 1.000 0.700 1.200 ;"), "{blocked}");
        assert_eq!(blocked.matches(" RECT ").count(), 2, "{blocked}");
        let (_, used) = pins(&cell).unwrap();
        let obstructed = obstructions(&cell, &used);
        for (index, (on, shape)) in cell.shapes.iter().enumerate() {
            let blocked_here = obstructed.iter().any(|(_, other)| other == shape);
            assert_eq!(blocked_here, !used.contains(&index), "{} {:?}", on.name, shape);
        }
    }

    #[test]
    fn label_on_no_shape_is_an_error() {
        let mut cell = cell();
        cell.label(layer::LI1_LABEL, "B", Point::new(690, 2000));
        let error = pins(&cell).unwrap_err();
        assert!(matches!(error, LefError::Floating { ref label, x: 690, y: 2000, .. } if label == "B"), "{error}");
    }

    #[test]
    fn pin_without_label_and_label_without_pin_fail() {
        let mut cell = cell();
        let mut missing = view(&cell);
        missing.pins.push(PinSpec::rail("VPWR", Use::Power));
        assert!(matches!(macro_text(&missing, "t", &GRID), Err(LefError::Unlabelled { .. })));
        cell.labels.retain(|label| label.text != "VGND");
        cell.label(layer::MET1_LABEL, "VSS", Point::new(230, 0));
        assert!(matches!(macro_text(&view(&cell), "t", &GRID), Err(LefError::Unknown { .. })));
    }

    #[test]
    fn site_definition() {
        let text = site_text("lr_site", 460, 2380, "made by test");
        assert!(text.contains("SITE lr_site\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE 0.460 BY 2.380 ;\nEND lr_site"), "{text}");
    }
}
