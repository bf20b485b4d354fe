use std::fmt::Write;

use crate::cell::Cell;
use crate::layer::{self, Layer};
use crate::lef::{Direction, PinSpec, Use};
use crate::region::Region;
use crate::shape::{microns, Nm, Rect};

/// Magic's internal unit under `magscale 1 2` with the kit's 10 nm scale factor.
pub const UNIT: Nm = 5;

#[derive(Debug, PartialEq, thiserror::Error)]
pub enum MagError {
    #[error("cell {cell}: layer {layer} ({number}/{datatype}) has no Magic type in the .mag writer")]
    UnknownLayer { cell: String, layer: &'static str, number: i16, datatype: i16 },
    #[error("cell {cell}: {value} nm on {layer} is off Magic's {UNIT} nm unit")]
    OffUnit { cell: String, layer: &'static str, value: Nm },
    #[error("cell {cell}: {message} at ({x0:.3}, {y0:.3}) to ({x1:.3}, {y1:.3}) um")]
    Unmapped { cell: String, message: String, x0: f64, y0: f64, x1: f64, y1: f64 },
    #[error("cell {cell}: needs exactly one prBoundary rectangle, has {count}")]
    Boundary { cell: String, count: usize },
    #[error("cell {cell}: label {label} on {layer} is not a pin of the cell")]
    UnknownPin { cell: String, label: String, layer: &'static str },
}

/// Layers whose shapes the writer maps to Magic types or properties.
const MAPPED: &[Layer] = &[
    layer::DIFF, layer::TAP, layer::NWELL, layer::POLY, layer::LICON1, layer::LI1, layer::MCON, layer::MET1,
    layer::NSDM, layer::PSDM, layer::NPC, layer::AREAID_SC, layer::PR_BOUNDARY,
    layer::LI1_PIN, layer::MET1_PIN, layer::NWELL_PIN, layer::PWELL_PIN,
];

/// Pin layers and the Magic type that carries each port label.
const PORTS: &[(Layer, Layer, &str)] = &[
    (layer::LI1_PIN, layer::LI1_LABEL, "locali"),
    (layer::MET1_PIN, layer::MET1_LABEL, "metal1"),
    (layer::NWELL_PIN, layer::NWELL_LABEL, "nwell"),
    (layer::PWELL_PIN, layer::PWELL_LABEL, "pwell"),
];

/// Layers that Magic derives on GDS output, written as mask hints so that they come back as drawn.
const HINTS: &[(Layer, &str)] = &[
    (layer::NSDM, "MASKHINTS_NSDM"),
    (layer::PSDM, "MASKHINTS_PSDM"),
    (layer::NPC, "MASKHINTS_NPC"),
    (layer::AREAID_SC, "MASKHINTS_STDCELL"),
];

struct Writer<'a> {
    cell: &'a Cell,
}

impl Writer<'_> {
    fn region(&self, on: Layer) -> Region {
        Region::from_rects(self.cell.rects_on(on))
    }

    fn unit(&self, on: &'static str, value: Nm) -> Result<Nm, MagError> {
        if value % UNIT != 0 {
            return Err(MagError::OffUnit { cell: self.cell.name.clone(), layer: on, value });
        }
        Ok(value / UNIT)
    }

    fn coordinates(&self, on: &'static str, rect: &Rect) -> Result<String, MagError> {
        Ok(format!("{} {} {} {}", self.unit(on, rect.x0)?, self.unit(on, rect.y0)?, self.unit(on, rect.x1)?, self.unit(on, rect.y1)?))
    }

    fn refuse(&self, message: &str, place: &Region) -> Result<(), MagError> {
        match place.rects().first() {
            None => Ok(()),
            Some(rect) => Err(MagError::Unmapped {
                cell: self.cell.name.clone(),
                message: message.into(),
                x0: microns(rect.x0),
                y0: microns(rect.y0),
                x1: microns(rect.x1),
                y1: microns(rect.y1),
            }),
        }
    }
}

/// Magic's paint for one cell, as (type, region) in the order written.
fn paint(writer: &Writer) -> Result<Vec<(&'static str, Region)>, MagError> {
    let diff = writer.region(layer::DIFF);
    let tap = writer.region(layer::TAP);
    let poly = writer.region(layer::POLY);
    let licon = writer.region(layer::LICON1);
    let li1 = writer.region(layer::LI1);
    let mcon = writer.region(layer::MCON);
    let met1 = writer.region(layer::MET1);
    let nsdm = writer.region(layer::NSDM);
    let psdm = writer.region(layer::PSDM);
    let nwell = writer.region(layer::NWELL);
    let pwell = writer.region(layer::PWELL_PIN);

    // Magic types carry one implant and one contact per place
    writer.refuse("nsdm overlaps psdm, so the diffusion type is undecided", &nsdm.and(&psdm))?;
    writer.refuse("diff or tap lies outside nsdm and psdm", &diff.or(&tap).not(&nsdm.or(&psdm)))?;
    writer.refuse("diff overlaps tap", &diff.and(&tap))?;
    writer.refuse("poly crosses tap", &tap.and(&poly))?;
    let gate = diff.and(&poly);
    writer.refuse("licon1 lies on a gate", &licon.and(&gate))?;
    writer.refuse("licon1 lies off diff, tap and poly", &licon.not(&diff.or(&tap).or(&poly)))?;
    writer.refuse("licon1 is not covered by li1, which Magic paints over every contact", &licon.not(&li1))?;
    writer.refuse("mcon is not covered by li1", &mcon.not(&li1))?;
    writer.refuse("mcon is not covered by met1", &mcon.not(&met1))?;
    writer.refuse("pwell pin overlaps nwell, which Magic would cut", &pwell.and(&nwell))?;

    let contact_on = |base: &Region, implant: &Region| licon.and(base).and(implant);
    let bare = |base: &Region, implant: &Region| base.and(implant).not(&poly).not(&licon);
    Ok(vec![
        ("nwell", nwell),
        ("pwell", pwell),
        ("scnmos", gate.and(&nsdm)),
        ("scpmos", gate.and(&psdm)),
        ("ndiff", bare(&diff, &nsdm)),
        ("pdiff", bare(&diff, &psdm)),
        ("ndiffc", contact_on(&diff, &nsdm)),
        ("pdiffc", contact_on(&diff, &psdm)),
        ("psubdiff", tap.and(&psdm).not(&licon)),
        ("nsubdiff", tap.and(&nsdm).not(&licon)),
        ("psubdiffcont", contact_on(&tap, &psdm)),
        ("nsubdiffcont", contact_on(&tap, &nsdm)),
        ("poly", poly.not(&diff).not(&licon)),
        ("polycont", licon.and(&poly).not(&diff)),
        ("locali", li1.not(&licon).not(&mcon)),
        ("viali", mcon.clone()),
        ("metal1", met1.not(&mcon)),
    ])
}

/// Rectangles grouped into connected pieces, in the order of their first rectangle.
fn pieces(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let mut pieces: Vec<Vec<Rect>> = Vec::new();
    for rect in rects {
        let touching: Vec<usize> = (0..pieces.len()).filter(|&index| pieces[index].iter().any(|other| other.connects(rect))).collect();
        let mut joined = vec![*rect];
        for index in touching.into_iter().rev() {
            joined.extend(pieces.remove(index));
        }
        joined.sort_by_key(|rect| (rect.y0, rect.x0));
        pieces.push(joined);
    }
    pieces.sort_by_key(|piece| (piece[0].y0, piece[0].x0));
    pieces
}

fn port_keywords(spec: &PinSpec) -> String {
    let usage = match spec.usage {
        Use::Signal => "signal",
        Use::Power => "power",
        Use::Ground => "ground",
    };
    let direction = match spec.direction {
        Direction::Input => "input",
        Direction::Output => "output",
        Direction::Inout => "bidirectional",
    };
    let shape = if spec.abutment { " abutment" } else { "" };
    format!("{usage} {direction}{shape}")
}

/// Writes a Magic layout of one cell for the kit's sky130A technology.
pub fn mag_text(cell: &Cell, pins: &[PinSpec]) -> Result<String, MagError> {
    for (on, _) in &cell.shapes {
        if !MAPPED.contains(on) {
            return Err(MagError::UnknownLayer { cell: cell.name.clone(), layer: on.name, number: on.layer, datatype: on.datatype });
        }
    }
    for label in &cell.labels {
        if !PORTS.iter().any(|(_, text_layer, _)| *text_layer == label.layer) {
            return Err(MagError::UnknownLayer { cell: cell.name.clone(), layer: label.layer.name, number: label.layer.layer, datatype: label.layer.datatype });
        }
    }
    let writer = Writer { cell };
    let boundary = cell.rects_on(layer::PR_BOUNDARY);
    let [outline] = boundary.as_slice() else {
        return Err(MagError::Boundary { cell: cell.name.clone(), count: boundary.len() });
    };

    let mut out = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    for (magic_type, region) in paint(&writer)? {
        if region.is_empty() {
            continue;
        }
        writeln!(out, "<< {magic_type} >>").unwrap();
        for rect in region.rects() {
            writeln!(out, "rect {}", writer.coordinates(magic_type, rect)?).unwrap();
        }
    }

    // Ports: Magic writes each port label's box on the pin layer
    let mut specs = pins.to_vec();
    specs.sort_by(|first, second| first.name.cmp(&second.name));
    let mut labels = String::new();
    for (pin_layer, text_layer, magic_type) in PORTS {
        for piece in pieces(Region::from_rects(cell.rects_on(*pin_layer)).rects()) {
            let mut names: Vec<&str> = cell.labels.iter()
                .filter(|label| label.layer == *text_layer && piece.iter().any(|rect| rect.contains_point(label.at)))
                .map(|label| label.text.as_str())
                .collect();
            names.dedup();
            let name = match names.as_slice() {
                [name] => *name,
                [] => return writer.refuse(&format!("{} shape holds no {} label", pin_layer.name, text_layer.name), &Region::from_rects(piece)).map(|_| String::new()),
                _ => return writer.refuse(&format!("{} shape holds labels {}", pin_layer.name, names.join(", ")), &Region::from_rects(piece)).map(|_| String::new()),
            };
            let Some(index) = specs.iter().position(|spec| spec.name == name) else {
                return Err(MagError::UnknownPin { cell: cell.name.clone(), label: name.into(), layer: text_layer.name });
            };
            for rect in &piece {
                writeln!(labels, "rlabel {magic_type} s {} 0 {name}", writer.coordinates(pin_layer.name, rect)?).unwrap();
                writeln!(labels, "port {} nsew {}", index + 1, port_keywords(&specs[index])).unwrap();
            }
        }
    }
    for label in &cell.labels {
        let (pin_layer, _, _) = PORTS.iter().find(|(_, text_layer, _)| *text_layer == label.layer).unwrap();
        if !cell.rects_on(*pin_layer).iter().any(|rect| rect.contains_point(label.at)) {
            let spot = Rect::new(label.at.x, label.at.y, label.at.x, label.at.y);
            return Err(MagError::Unmapped {
                cell: cell.name.clone(),
                message: format!("label {} on {} lies on no {} shape", label.text, label.layer.name, pin_layer.name),
                x0: microns(spot.x0), y0: microns(spot.y0), x1: microns(spot.x1), y1: microns(spot.y1),
            });
        }
    }
    if !labels.is_empty() {
        out += "<< labels >>\n";
        out += &labels;
    }

    out += "<< properties >>\n";
    writeln!(out, "string FIXED_BBOX {}", writer.coordinates(layer::PR_BOUNDARY.name, outline)?).unwrap();
    for (on, property) in HINTS {
        let region = writer.region(*on);
        if region.is_empty() {
            continue;
        }
        let mut line = format!("string {property}");
        for rect in region.rects() {
            line += " ";
            line += &writer.coordinates(on.name, rect)?;
        }
        writeln!(out, "{line}").unwrap();
    }
    out += "<< end >>\n";
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::shape::Point;

    // An inverter-like strip: one nfet, one poly contact, a tap and the rails
    fn cell() -> Cell {
        let mut cell = Cell::new("lr_test", 1380, 2380);
        cell.rect(layer::PR_BOUNDARY, Rect::new(0, 0, 1380, 2380))
            .rect(layer::AREAID_SC, Rect::new(0, 0, 1380, 2380))
            .rect(layer::NSDM, Rect::new(0, -190, 1380, 1125))
            .rect(layer::PSDM, Rect::new(0, 1125, 1380, 2570))
            .rect(layer::NWELL, Rect::new(-190, 1030, 1570, 2570))
            .rect(layer::DIFF, Rect::new(300, 235, 1080, 655))
            .rect(layer::POLY, Rect::new(565, 105, 815, 1095))
            .rect(layer::LICON1, Rect::new(340, 360, 510, 530))
            .rect(layer::LICON1, Rect::new(605, 845, 775, 1015))
            .rect(layer::NPC, Rect::new(0, 745, 1380, 1115))
            .rect(layer::LI1, Rect::new(260, 280, 590, 610))
            .rect(layer::LI1, Rect::new(525, 765, 855, 1095))
            .rect(layer::LI1, Rect::new(0, -85, 1380, 85))
            .rect(layer::MCON, Rect::new(145, -85, 315, 85))
            .rect(layer::MET1, Rect::new(0, -240, 1380, 240))
            .rect(layer::MET1_PIN, Rect::new(0, -240, 1380, 240))
            .rect(layer::LI1_PIN, Rect::new(525, 765, 855, 1095))
            .label(layer::MET1_LABEL, "VGND", Point::new(230, 0))
            .label(layer::LI1_LABEL, "A", Point::new(690, 930));
        cell
    }

    fn pins() -> Vec<PinSpec> {
        vec![PinSpec::new("A", Direction::Input, Use::Signal), PinSpec::rail("VGND", Use::Ground)]
    }

    fn section<'a>(text: &'a str, name: &str) -> Vec<&'a str> {
        let start = format!("<< {name} >>");
        text.split(&start).nth(1).map(|rest| rest.lines().skip(1).take_while(|line| !line.starts_with("<<")).collect()).unwrap_or_default()
    }

    #[test]
    fn diffusion_splits_into_gate_source_drain_and_contact() {
        let text = mag_text(&cell(), &pins()).unwrap();
        assert!(text.starts_with("magic\ntech sky130A\nmagscale 1 2\n"), "{text}");
        assert_eq!(section(&text, "scnmos"), ["rect 113 47 163 131"]);
        assert_eq!(section(&text, "ndiffc"), ["rect 68 72 102 106"]);
        assert_eq!(section(&text, "polycont"), ["rect 121 169 155 203"]);
        assert!(section(&text, "pdiff").is_empty() && section(&text, "scpmos").is_empty());
        let ndiff_area: i64 = section(&text, "ndiff").iter().map(|line| {
            let numbers: Vec<i64> = line.split_whitespace().skip(1).map(|value| value.parse().unwrap()).collect();
            (numbers[2] - numbers[0]) * (numbers[3] - numbers[1])
        }).sum();
        assert_eq!(ndiff_area * 25, 780 * 420 - 250 * 420 - 170 * 170);
    }

    #[test]
    fn contacts_are_cut_out_of_local_interconnect_and_metal() {
        let text = mag_text(&cell(), &pins()).unwrap();
        assert_eq!(section(&text, "viali"), ["rect 29 -17 63 17"]);
        assert!(!section(&text, "metal1").iter().any(|line| *line == "rect 0 -48 276 48"), "{text}");
        assert!(!section(&text, "locali").iter().any(|line| line.contains("rect 52 56 118 122")), "{text}");
    }

    // Magic stacks the two contacts where both are painted
    #[test]
    fn contact_under_mcon_keeps_both() {
        let mut drawn = cell();
        drawn.rect(layer::MCON, Rect::new(605, 845, 775, 1015)).rect(layer::MET1, Rect::new(545, 785, 835, 1075));
        let text = mag_text(&drawn, &pins()).unwrap();
        assert_eq!(section(&text, "polycont"), ["rect 121 169 155 203"]);
        assert!(section(&text, "viali").contains(&"rect 121 169 155 203"), "{text}");
    }

    #[test]
    fn hints_bounding_box_and_ports_are_written() {
        let text = mag_text(&cell(), &pins()).unwrap();
        assert!(text.contains("string FIXED_BBOX 0 0 276 476\n"), "{text}");
        assert!(text.contains("string MASKHINTS_NSDM 0 -38 276 225\n"), "{text}");
        assert!(text.contains("string MASKHINTS_PSDM 0 225 276 514\n"), "{text}");
        assert!(text.contains("string MASKHINTS_NPC 0 149 276 223\n"), "{text}");
        assert!(text.contains("string MASKHINTS_STDCELL 0 0 276 476\n"), "{text}");
        assert!(text.contains("rlabel locali s 105 153 171 219 0 A\nport 1 nsew signal input\n"), "{text}");
        assert!(text.contains("rlabel metal1 s 0 -48 276 48 0 VGND\nport 2 nsew ground bidirectional abutment\n"), "{text}");
        assert!(text.ends_with("<< end >>\n"));
    }

    #[test]
    fn unknown_layer_is_named() {
        let mut drawn = cell();
        drawn.rect(Layer { name: "met2", layer: 69, datatype: 20 }, Rect::new(0, 0, 460, 460));
        let error = mag_text(&drawn, &pins()).unwrap_err();
        assert_eq!(error.to_string(), "cell lr_test: layer met2 (69/20) has no Magic type in the .mag writer");
    }

    #[test]
    fn undecided_diffusion_and_bare_contacts_are_refused() {
        let mut drawn = cell();
        drawn.rect(layer::DIFF, Rect::new(300, 2600, 600, 2800));
        let error = mag_text(&drawn, &pins()).unwrap_err().to_string();
        assert!(error.contains("diff or tap lies outside nsdm and psdm at (0.300, 2.600) to (0.600, 2.800) um"), "{error}");

        let mut drawn = cell();
        drawn.rect(layer::MCON, Rect::new(605, 845, 775, 1015));
        let error = mag_text(&drawn, &pins()).unwrap_err().to_string();
        assert!(error.contains("mcon is not covered by met1 at (0.605, 0.845) to (0.775, 1.015) um"), "{error}");

        let mut drawn = cell();
        drawn.rect(layer::LI1, Rect::new(1000, 1000, 1005, 1003));
        assert!(matches!(mag_text(&drawn, &pins()), Err(MagError::OffUnit { value: 1003, .. })));
    }

    #[test]
    fn labels_and_pins_must_match() {
        let mut drawn = cell();
        drawn.labels.retain(|label| label.text != "A");
        let error = mag_text(&drawn, &pins()).unwrap_err().to_string();
        assert!(error.contains("li1.pin shape holds no li1.label label"), "{error}");

        let mut drawn = cell();
        drawn.label(layer::LI1_LABEL, "B", Point::new(700, 1000));
        assert!(mag_text(&drawn, &pins()).unwrap_err().to_string().contains("holds labels A, B"));

        let stray = pins().into_iter().filter(|spec| spec.name != "A").collect::<Vec<_>>();
        assert!(matches!(mag_text(&cell(), &stray), Err(MagError::UnknownPin { .. })));

        let mut drawn = cell();
        drawn.shapes.retain(|(on, _)| *on != layer::PR_BOUNDARY);
        assert!(matches!(mag_text(&drawn, &pins()), Err(MagError::Boundary { count: 0, .. })));
    }
}
