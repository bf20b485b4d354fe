//! lef.gds for a library that sign-off cannot judge: SIZE against the cell's box, every PIN shape inside the GDS
//! shapes labelled with its net, and every other metal under a PIN or OBS.

use std::collections::HashMap;

use geometry::layer::{self, Layer};
use geometry::shape::{microns, Point, Rect};
use geometry::Region;

use crate::grid::{groups, outline, pin_rects, rail_room, root};
use crate::library::CellViews;
use crate::verdict::{needs, um2, Place, Verdict};
use crate::Context;

/// The pieces of one layer that touch each other, as regions.
fn pieces(rects: &[Rect]) -> Vec<Region> {
    groups(rects).into_iter().map(|members| Region::from_rects(members.into_iter().map(|index| rects[index]))).collect()
}

fn touches(region: &Region, point: Point) -> bool {
    region.rects().iter().any(|rect| rect.contains_point(point))
}

fn shown(rect: &Rect) -> String {
    format!("({}, {}) to ({}, {}) um", microns(rect.x0), microns(rect.y0), microns(rect.x1), microns(rect.y1))
}

/// The conductors from poly up, each with the cut that joins it to the next. Diffusion is left out, because a
/// shape of it runs under gates and so joins nets that a transistor keeps apart.
const STACK: [(Layer, Option<Layer>); 7] = [
    (layer::POLY, Some(layer::LICON1)),
    (layer::LI1, Some(layer::MCON)),
    (layer::MET1, Some(layer::VIA)),
    (layer::MET2, Some(layer::VIA2)),
    (layer::MET3, Some(layer::VIA3)),
    (layer::MET4, Some(layer::VIA4)),
    (layer::MET5, None),
];

/// The layout's shapes by layer, and the nets that its labels give each piece of metal. A label names the piece
/// of its carrier that it sits on, and a net runs on through the cuts between metals.
struct Layered {
    drawn: HashMap<Layer, Vec<Rect>>,
    labels: Vec<(Layer, String, Point)>,
    /// For each metal of the stack, its pieces and the nets of each
    metals: HashMap<Layer, Vec<(Region, Vec<String>)>>,
    /// Nets that the stack joins, each with a piece where they meet
    shorts: Vec<(Vec<String>, Layer, Rect)>,
}

impl Layered {
    fn new(layout: &geometry::Cell) -> Layered {
        let mut drawn: HashMap<Layer, Vec<Rect>> = HashMap::new();
        for (on, shape) in &layout.shapes {
            drawn.entry(*on).or_default().extend(shape.rects());
        }
        let labels: Vec<(Layer, String, Point)> = layout.labels.iter().map(|label| (label.layer, label.text.clone(), label.at)).collect();

        // pieces of every conductor, numbered across the stack. A poly resistor's body (poly.short, as in the tie
        // cell) parts the nets at its ends. The probe cells' met5.short stays metal, because their LEF pins
        // run over it.
        let mut found: Vec<(usize, Region)> = Vec::new();
        for (level, (metal, _)) in STACK.iter().enumerate() {
            let mut conductor = Region::from_rects(drawn.get(metal).into_iter().flatten().copied());
            if *metal == layer::POLY {
                conductor = conductor.not(&Region::from_rects(drawn.get(&layer::POLY_SHORT).into_iter().flatten().copied()));
            }
            found.extend(pieces(conductor.rects()).into_iter().map(|piece| (level, piece)));
        }
        let boxes: Vec<Rect> = found.iter().map(|(_, piece)| piece.rects().iter().fold(piece.rects()[0], |all, rect| all.union(rect))).collect();
        let mut owner: Vec<usize> = (0..found.len()).collect();
        for (level, (_, cut)) in STACK.iter().enumerate() {
            let Some(cut) = cut else { continue };
            for rect in drawn.get(cut).map_or(&[][..], Vec::as_slice) {
                let under = |index: &usize, wanted: usize| found[*index].0 == wanted && boxes[*index].overlaps(rect) && found[*index].1.rects().iter().any(|piece| piece.overlaps(rect));
                let below: Vec<usize> = (0..found.len()).filter(|index| under(index, level)).collect();
                let above: Vec<usize> = (0..found.len()).filter(|index| under(index, level + 1)).collect();
                for first in below.iter().chain(&above) {
                    for second in below.iter().chain(&above) {
                        let (a, b) = (root(&mut owner, *first), root(&mut owner, *second));
                        owner[a] = b;
                    }
                }
            }
        }
        let mut nets: HashMap<usize, Vec<String>> = HashMap::new();
        let mut first_labelled: HashMap<usize, usize> = HashMap::new();
        for (index, (level, piece)) in found.iter().enumerate() {
            let Some(pin_layer) = layer::pin_layer_of_carrier(STACK[*level].0) else { continue };
            for (on, text, at) in &labels {
                if *on == pin_layer.label && touches(piece, *at) {
                    first_labelled.entry(root(&mut owner, index)).or_insert(index);
                    let held = nets.entry(root(&mut owner, index)).or_default();
                    if !held.contains(text) {
                        held.push(text.clone());
                    }
                }
            }
        }
        let levels: Vec<usize> = found.iter().map(|(level, _)| *level).collect();
        let mut metals: HashMap<Layer, Vec<(Region, Vec<String>)>> = HashMap::new();
        let mut shorts: Vec<(Vec<String>, Layer, Rect)> = Vec::new();
        for (index, (level, piece)) in found.into_iter().enumerate() {
            let component = root(&mut owner, index);
            let mut held = nets.get(&component).cloned().unwrap_or_default();
            held.sort();
            if held.len() > 1 && !shorts.iter().any(|(joined, _, _)| *joined == held) {
                // named at the first labelled piece of the joined conductor
                let at = first_labelled[&component];
                shorts.push((held.clone(), STACK[levels[at]].0, boxes[at]));
            }
            metals.entry(STACK[level].0).or_default().push((piece, held));
        }
        Layered { drawn, labels, metals, shorts }
    }

    fn rects(&self, on: Layer) -> &[Rect] {
        self.drawn.get(&on).map_or(&[], Vec::as_slice)
    }

    /// Nets of li1 over a tap contact inside an area.
    fn tapped(&self, area: &Region) -> Vec<String> {
        let taps = Region::from_rects(self.rects(layer::TAP).iter().copied()).and(area);
        let mut nets = Vec::new();
        for contact in self.rects(layer::LICON1) {
            let contact = Region::from_rects([*contact]);
            if contact.and(&taps).is_empty() {
                continue;
            }
            for (piece, held) in self.metals.get(&layer::LI1).into_iter().flatten() {
                if !piece.and(&contact).is_empty() {
                    nets.extend(held.iter().cloned());
                }
            }
        }
        nets
    }

    /// Every piece of a carrier layer with its nets. A piece of the stack takes the nets that reach it through
    /// cuts; a well piece takes its own labels and the nets tapped inside it.
    fn carried(&self, carrier: Layer, label: Layer) -> Vec<(Region, Vec<String>)> {
        if let Some(metal) = self.metals.get(&carrier) {
            return metal.clone();
        }
        pieces(self.rects(carrier))
            .into_iter()
            .map(|piece| {
                let mut nets: Vec<String> = self.labels.iter().filter(|(on, _, at)| *on == label && touches(&piece, *at)).map(|(_, text, _)| text.clone()).collect();
                if carrier == layer::NWELL {
                    nets.extend(self.tapped(&piece));
                }
                nets.sort();
                nets.dedup();
                (piece, nets)
            })
            .collect()
    }

    /// The pieces of a carrier layer on the net.
    fn labelled(&self, carrier: Layer, label: Layer, net: &str) -> Region {
        let mut found = Region::new();
        for (piece, nets) in self.carried(carrier, label) {
            if nets.iter().any(|held| held == net) {
                found = found.or(&piece);
            }
        }
        found
    }

    /// Nets on the pieces of a carrier layer that overlap an area.
    fn nets_on(&self, carrier: Layer, label: Layer, area: &Region) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for (piece, held) in self.carried(carrier, label) {
            if piece.and(area).is_empty() {
                continue;
            }
            for net in held {
                if !nets.contains(&net) {
                    nets.push(net);
                }
            }
        }
        nets
    }

    /// Nets that reach the substrate: a label on pwell outside nwell, or li1 on the net over a tap contact that
    /// lies outside nwell.
    fn substrate_nets(&self, nwell: &Region) -> Vec<String> {
        let mut nets: Vec<String> = self.labels.iter().filter(|(on, _, at)| *on == layer::PWELL_LABEL && !touches(nwell, *at)).map(|(_, text, _)| text.clone()).collect();
        let outside = Region::from_rects(self.rects(layer::TAP).iter().copied()).not(nwell);
        nets.extend(self.tapped(&outside));
        nets.sort();
        nets.dedup();
        nets
    }
}

pub fn judge(context: &Context, cell: &CellViews) -> Verdict {
    let mut verdict = Verdict::new(&context.library, &cell.entry.name, "lef.gds");
    verdict.bound("size_off_um_max", 0.0);
    verdict.bound("pin_outside_um2_max", 0.0);
    verdict.bound("uncovered_metal_um2_max", 0.0);
    let Some(template) = needs(&mut verdict, &context.template) else { return verdict };
    let Some(gds) = needs(&mut verdict, &cell.gds) else { return verdict };
    let Some(lef) = needs(&mut verdict, &cell.lef) else { return verdict };
    verdict.readers.insert("gds".into(), gds.reader.clone());
    verdict.readers.insert("lef".into(), lef.reader.clone());
    let layout = match gds.cell() {
        Ok(layout) => layout,
        Err(error) => {
            verdict.fail(error);
            return verdict;
        }
    };
    let (cell_box, boundary) = match outline(&gds.structure, gds.metres, template) {
        Ok(found) => found,
        Err(error) => {
            verdict.fail(format!("GDS {}: {error}", gds.file));
            return verdict;
        }
    };
    let gds_view = format!("GDS {}", gds.file);
    let lef_view = format!("LEF {}", lef.file);

    // SIZE against the box
    let Some((width, height)) = lef.cell.size else {
        verdict.fail(format!("LEF {}: MACRO {} has no SIZE", lef.file, lef.cell.name));
        return verdict;
    };
    let size_off = (width - cell_box.width()).abs().max((height - cell_box.height()).abs());
    verdict.measure("size_off_um", microns(size_off));
    if size_off != 0 {
        verdict.fail(format!(
            "SIZE {} by {} um differs from the GDS {boundary} box of {} by {} um",
            microns(width),
            microns(height),
            microns(cell_box.width()),
            microns(cell_box.height())
        ));
        verdict.places.push(Place::new(&gds_view, boundary, cell_box, "the GDS box"));
    }

    // LEF coordinates put the box's lower-left corner at minus ORIGIN
    let origin = lef.cell.origin.unwrap_or(Point::new(0, 0));
    let (dx, dy) = (cell_box.x0 + origin.x, cell_box.y0 + origin.y);
    let moved = |rect: &Rect| Rect::new(rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy);

    let layered = Layered::new(&layout);
    let nwell = Region::from_rects(layered.rects(layer::NWELL).iter().copied());
    let substrate = layered.substrate_nets(&nwell);

    // pins inside their labelled shapes
    let mut outside_total: i128 = 0;
    let mut shapes = 0usize;
    let mut shown_by_layer: HashMap<&'static str, Vec<Rect>> = HashMap::new();
    for pin in &lef.cell.pins {
        for port in &pin.ports {
            for group in &port.layers {
                let rects = match group.shapes.iter().map(|shape| pin_rects(shape, group.width)).collect::<Result<Vec<_>, _>>() {
                    Ok(found) => found.into_iter().flatten().map(|rect| moved(&rect)).collect::<Vec<_>>(),
                    Err(error) => {
                        verdict.fail(format!("LEF {}: pin {} on {}: {error}", lef.file, pin.name, group.layer));
                        continue;
                    }
                };
                shapes += rects.len();
                if group.layer == "pwell" {
                    // the kit draws no pwell; its substrate is everything outside nwell
                    for rect in &rects {
                        let inside = Region::from_rects([*rect]).and(&nwell);
                        if let Some(first) = inside.rects().first() {
                            outside_total += inside.area();
                            verdict.fail(format!("pin {}: shape {} on pwell lies in nwell by {} um2, first at {}", pin.name, shown(rect), um2(inside.area()), shown(first)));
                            verdict.places.push(Place::new(&lef_view, "pwell", *rect, format!("pin {} in nwell", pin.name)));
                        }
                    }
                    if !substrate.contains(&pin.name) {
                        verdict.fail(format!("pin {} on pwell: the GDS gives the substrate no {} label and no p tap on that net", pin.name, pin.name));
                    }
                    continue;
                }
                let Some(pin_layer) = layer::PIN_LAYERS.iter().find(|found| found.lef_name == group.layer) else {
                    verdict.fail(format!("pin {} has shapes on {}, whose GDS shapes this check does not read", pin.name, group.layer));
                    continue;
                };
                shown_by_layer.entry(pin_layer.lef_name).or_default().extend(rects.iter().copied());
                let allowed = layered.labelled(pin_layer.carrier, pin_layer.label, &pin.name);
                for rect in &rects {
                    let outside = Region::from_rects([*rect]).not(&allowed);
                    let Some(first) = outside.rects().first() else { continue };
                    outside_total += outside.area();
                    let on = layered.nets_on(pin_layer.carrier, pin_layer.label, &outside);
                    let others: Vec<&str> = on.iter().map(String::as_str).filter(|net| *net != pin.name).collect();
                    let cause = if !others.is_empty() {
                        format!(", where the {} is labelled {}", group.layer, others.join(" and "))
                    } else if allowed.is_empty() {
                        format!(", and no {} of the GDS is labelled {}", group.layer, pin.name)
                    } else {
                        String::new()
                    };
                    verdict.fail(format!(
                        "pin {}: shape {} on {} lies outside the GDS {} labelled {} by {} um2, first at {}{cause}",
                        pin.name,
                        shown(rect),
                        group.layer,
                        pin_layer.carrier.name,
                        pin.name,
                        um2(outside.area()),
                        shown(first)
                    ));
                    verdict.places.push(Place::new(&lef_view, pin_layer.lef_name, *first, format!("pin {} outside its labelled shape", pin.name)));
                }
            }
        }
    }
    // labels of two nets on one conductor
    for (nets, on, piece) in &layered.shorts {
        verdict.fail(format!("the GDS joins nets {} on one conductor, which holds {} at {}", nets.join(" and "), on.name, shown(piece)));
        verdict.places.push(Place::new(&gds_view, on.name, *piece, format!("nets {} joined", nets.join(" and "))));
    }
    verdict.measure("joined_nets", layered.shorts.len() as f64);
    verdict.bound("joined_nets_max", 0.0);

    // every net that the layout labels must be a pin of the abstract
    let mut unlisted: Vec<(&str, &str)> = Vec::new();
    for (on, text, _) in &layered.labels {
        if layer::pin_layer_of_label(*on).is_some() && lef.cell.pin(text).is_none() && !unlisted.iter().any(|(net, _)| net == text) {
            unlisted.push((text.as_str(), on.name));
        }
    }
    for (net, on) in &unlisted {
        verdict.fail(format!("the GDS labels net {net} on {on}, and the LEF has no PIN {net}"));
    }
    verdict.measure("unlisted_nets", unlisted.len() as f64);
    verdict.bound("unlisted_nets_max", 0.0);
    verdict.measure("pin_shapes", shapes as f64);
    verdict.measure("pin_outside_um2", um2(outside_total));

    // abstract shapes past the box, held as the layout's are in abutment.continuity
    let cell_box = Rect::new(cell_box.x0, cell_box.y0, cell_box.x0 + width, cell_box.y0 + height);
    let banded = rail_room(cell_box, template);
    let inside = Region::from_rects([cell_box]);
    let rail_names = [template.rail_layer.lef_name, layer::pin_layer_of_carrier(template.strap_layer).map_or("", |strap| strap.lef_name), "mcon"];
    let mut past_total: i128 = 0;
    let shown_groups = lef.cell.pins.iter().flat_map(|pin| pin.ports.iter().flat_map(move |port| port.layers.iter().map(move |group| (format!("PIN {}", pin.name), group))));
    let obstruction_groups = lef.cell.obstructions.iter().map(|group| ("OBS".to_string(), group));
    for (owner, group) in shown_groups.chain(obstruction_groups) {
        if group.layer == "nwell" || group.layer == "pwell" {
            continue;
        }
        let room = if rail_names.contains(&group.layer.as_str()) { &banded } else { &inside };
        let Ok(found) = group.shapes.iter().map(|shape| pin_rects(shape, group.width)).collect::<Result<Vec<_>, _>>() else { continue };
        let past = Region::from_rects(found.into_iter().flatten().map(|rect| moved(&rect))).not(room);
        if let Some(first) = past.rects().first() {
            past_total += past.area();
            verdict.fail(format!("{owner} on {} reaches past SIZE at {}, where only wells and the rails may", group.layer, shown(first)));
            verdict.places.push(Place::new(&lef_view, &group.layer, *first, format!("{owner} past SIZE")));
        }
    }
    verdict.measure("past_size_um2", um2(past_total));
    verdict.bound("past_size_um2_max", 0.0);

    // every other metal under a PIN or OBS
    let mut uncovered_total: i128 = 0;
    for (metal, lef_name) in layer::METALS {
        let drawn = Region::from_rects(layered.rects(*metal).iter().copied());
        if drawn.is_empty() {
            continue;
        }
        let mut shown_region = Region::from_rects(shown_by_layer.get(lef_name).into_iter().flatten().copied());
        for group in lef.cell.obstructions.iter().filter(|group| group.layer == *lef_name) {
            match group.shapes.iter().map(|shape| pin_rects(shape, group.width)).collect::<Result<Vec<_>, _>>() {
                Ok(found) => shown_region = shown_region.or(&Region::from_rects(found.into_iter().flatten().map(|rect| moved(&rect)))),
                Err(error) => verdict.fail(format!("LEF {}: OBS on {lef_name}: {error}", lef.file)),
            }
        }
        let uncovered = drawn.not(&shown_region);
        if let Some(first) = uncovered.rects().first() {
            uncovered_total += uncovered.area();
            verdict.fail(format!("{} um2 of {} in the GDS lies under no PIN or OBS of the LEF, first at {}", um2(uncovered.area()), metal.name, shown(first)));
            for rect in uncovered.rects().iter().take(5) {
                verdict.places.push(Place::new(&gds_view, metal.name, *rect, "metal under no PIN or OBS"));
            }
        }
    }
    verdict.measure("uncovered_metal_um2", um2(uncovered_total));
    verdict
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn touching_shapes_form_one_piece_and_corners_do_not() {
        let found = pieces(&[Rect::new(0, 0, 100, 100), Rect::new(100, 0, 200, 50), Rect::new(200, 50, 300, 150), Rect::new(500, 0, 600, 100)]);
        assert_eq!(found.len(), 3);
        assert_eq!(found[0].area(), 10000 + 5000);
    }
}
