use std::collections::BTreeMap;

use geometry::lef_read::{LefShape, PinUse};
use geometry::shape::{microns, Nm, Rect};
use geometry::Region;

use crate::grid::{bbox, pin_rects, track_crossings};
use crate::library::{CellViews, Technology};
use crate::verdict::{needs, Place, Verdict};
use crate::Context;

/// None where the shape clears every obstacle by the spacing, else the gap to the nearest one that it does not, in nm.
pub fn clearance(shape: &Rect, obstacles: &[Rect], spacing: Nm) -> Option<f64> {
    let mut nearest: Option<f64> = None;
    for obstacle in obstacles {
        let squared = shape.gap_squared(obstacle);
        if squared < (spacing as i128) * (spacing as i128) {
            let gap = (squared as f64).sqrt();
            nearest = Some(nearest.map_or(gap, |known: f64| known.min(gap)));
        }
    }
    nearest
}

/// How a router lands on a routing layer: the cut above it, the cut's pad on the layer itself and its landing
/// on the metal above, each with the spacing of its layer.
#[derive(Clone, Debug)]
pub struct Access {
    pub layer: String,
    pub layer_spacing: Nm,
    pub cut: String,
    pub cut_width: Nm,
    pub below: (Nm, Nm),
    pub metal: String,
    pub metal_spacing: Nm,
    pub above: (Nm, Nm),
}

impl Access {
    pub fn of(technology: &Technology, layer: &str) -> Result<Access, String> {
        let own = technology.layer(layer).ok_or_else(|| format!("the technology LEF does not define {layer}"))?;
        let layer_spacing = own.least_spacing().ok_or_else(|| format!("routing layer {layer} has no SPACING or SPACINGTABLE in the technology LEF"))?;
        let cut = technology.cut_above(layer).ok_or_else(|| format!("the technology LEF has no cut layer above {layer}"))?;
        let cut_width = cut.width.ok_or_else(|| format!("cut layer {} has no WIDTH in the technology LEF", cut.name))?;
        let below = cut.enclosure_below.ok_or_else(|| format!("cut layer {} has no plain ENCLOSURE BELOW in the technology LEF", cut.name))?;
        let above = cut.enclosure_above.ok_or_else(|| format!("cut layer {} has no plain ENCLOSURE ABOVE in the technology LEF", cut.name))?;
        let metal = technology.routing_above(&cut.name).ok_or_else(|| format!("the technology LEF has no routing layer above {}", cut.name))?;
        let metal_spacing = metal.least_spacing().ok_or_else(|| format!("routing layer {} has no SPACING or SPACINGTABLE in the technology LEF", metal.name))?;
        Ok(Access { layer: layer.into(), layer_spacing, cut: cut.name.clone(), cut_width, below, metal: metal.name.clone(), metal_spacing, above })
    }

    /// A cut's metal about a crossing, in both turns: wide across, then wide along.
    fn pads(&self, x: Nm, y: Nm, overhangs: (Nm, Nm)) -> [Rect; 2] {
        let (narrow, wide) = (self.cut_width + 2 * overhangs.0, self.cut_width + 2 * overhangs.1);
        [Rect::centred(x, y, wide, narrow), Rect::centred(x, y, narrow, wide)]
    }
}

/// One track crossing where the cut fits inside a pin, and what keeps it from being a hit point.
#[derive(Clone, Debug, PartialEq)]
pub struct Crossing {
    pub x: Nm,
    pub y: Nm,
    /// None for a hit point, else the layer whose spacing the cut's metal breaks and its gap in nm
    pub blocked: Option<(String, f64)>,
}

/// The smallest gap of the better turn, or None where either turn clears.
fn best_turn(pads: [Rect; 2], obstacles: &[Rect], spacing: Nm) -> Option<f64> {
    let gaps = pads.map(|pad| clearance(&pad, obstacles, spacing));
    match gaps {
        [Some(first), Some(second)] => Some(first.max(second)),
        _ => None,
    }
}

/// Every crossing where the cut fits inside the pin's shapes on the access layer, judged against the obstacles
/// on that layer and on the metal above.
pub fn crossings(pin: &Region, layer_obstacles: &[Rect], metal_obstacles: &[Rect], access: &Access, tracks: ((Nm, Nm), (Nm, Nm))) -> Vec<Crossing> {
    if pin.is_empty() {
        return Vec::new();
    }
    let mut found = Vec::new();
    for (x, y) in track_crossings(bbox(pin), tracks) {
        if !pin.covers(&Region::from_rects([Rect::centred(x, y, access.cut_width, access.cut_width)])) {
            continue;
        }
        let blocked = match best_turn(access.pads(x, y, access.below), layer_obstacles, access.layer_spacing) {
            Some(gap) => Some((access.layer.clone(), gap)),
            None => best_turn(access.pads(x, y, access.above), metal_obstacles, access.metal_spacing).map(|gap| (access.metal.clone(), gap)),
        };
        found.push(Crossing { x, y, blocked });
    }
    found
}

/// Pins short of the needed hit points, furthest short first and in the given order among equals.
pub fn short_pins<'a>(counts: &[(&'a str, usize)], needed: usize) -> Vec<(&'a str, usize)> {
    let mut short: Vec<(&str, usize)> = counts.iter().filter(|(_, count)| *count < needed).copied().collect();
    short.sort_by_key(|(_, count)| *count);
    short
}

fn points(count: usize) -> String {
    format!("{count} hit point{}", if count == 1 { "" } else { "s" })
}

/// pins.access: every signal pin holds the template's number of hit points on the template's pin layer. A hit
/// point is a track crossing where the cut above that layer fits inside the pin, and the cut's pad on the layer
/// and its landing on the metal above clear every OBS and every shape of another net by their layers' spacing.
/// On li1 that is an mcon whose met1 landing keeps the met1 spacing; a pin's own met1 is no obstacle, and gives
/// no hit point either, because the template puts pins on li1.
pub fn access(context: &Context, cell: &CellViews) -> Verdict {
    let mut verdict = Verdict::new(&context.library, &cell.entry.name, "pins.access");
    let Some(template) = needs(&mut verdict, &context.template) else { return verdict };
    let Some(technology) = needs(&mut verdict, &context.technology) else { return verdict };
    verdict.readers.insert("technology_lef".into(), technology.readers());
    let needed = template.hit_points.max(0) as usize;
    verdict.bound("hit_points_min", needed as f64);
    let access = match Access::of(technology, template.pin_layer.lef_name) {
        Ok(found) => found,
        Err(error) => {
            verdict.fail(error);
            return verdict;
        }
    };
    let Some(view) = needs(&mut verdict, &cell.lef) else { return verdict };
    verdict.readers.insert("lef".into(), view.reader.clone());

    // every shape by owner and layer
    let mut failures = Vec::new();
    let mut rects_of = |owner: &str, layer: &str, shapes: &[LefShape], width: Option<Nm>| -> Vec<Rect> {
        shapes
            .iter()
            .flat_map(|shape| match pin_rects(shape, width) {
                Ok(found) => found,
                Err(error) => {
                    failures.push(format!("LEF {}: {owner} on {layer}: {error}", view.file));
                    Vec::new()
                }
            })
            .collect()
    };
    let mut obstructions: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for on in &view.cell.obstructions {
        let rects = rects_of("OBS", &on.layer, &on.shapes, on.width);
        obstructions.entry(on.layer.clone()).or_default().extend(rects);
    }
    let mut pins: Vec<(&str, bool, BTreeMap<String, Vec<Rect>>)> = Vec::new();
    for pin in &view.cell.pins {
        let mut layers: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
        for on in pin.ports.iter().flat_map(|port| &port.layers) {
            let rects = rects_of(&format!("pin {}", pin.name), &on.layer, &on.shapes, on.width);
            layers.entry(on.layer.clone()).or_default().extend(rects);
        }
        pins.push((&pin.name, !matches!(pin.usage, Some(PinUse::Power | PinUse::Ground)), layers));
    }
    for failure in failures {
        verdict.fail(failure);
    }
    let obstacles = |layer: &str, pin: &str| -> Vec<Rect> {
        let mut found = obstructions.get(layer).cloned().unwrap_or_default();
        for (other, _, layers) in &pins {
            if *other != pin {
                found.extend(layers.get(layer).into_iter().flatten().copied());
            }
        }
        found
    };

    let mut counts: Vec<(&str, usize)> = Vec::new();
    for (name, _, layers) in pins.iter().filter(|(_, signal, _)| *signal) {
        let rects: Vec<Rect> = layers.get(&access.layer).into_iter().flatten().copied().collect();
        let found = crossings(&Region::from_rects(rects), &obstacles(&access.layer, name), &obstacles(&access.metal, name), &access, (template.vertical_tracks, template.horizontal_tracks));
        let hits = found.iter().filter(|crossing| crossing.blocked.is_none()).count();
        for crossing in found.iter().filter(|crossing| crossing.blocked.is_some()) {
            let (layer, gap) = crossing.blocked.clone().unwrap();
            let spacing = if layer == access.layer { access.layer_spacing } else { access.metal_spacing };
            verdict.places.push(Place::point(
                &format!("LEF {}", view.file),
                &layer,
                microns(crossing.x),
                microns(crossing.y),
                format!("pin {name}: the {layer} here would lie {} um from an OBS or another net, inside the {} um spacing", gap.round() / 1000.0, microns(spacing)),
            ));
        }
        verdict.measure(&format!("hit_points:{name}"), hits as f64);
        counts.push((name, hits));
    }

    verdict.measure("signal_pins", counts.len() as f64);
    if let Some(least) = counts.iter().map(|(_, count)| *count).min() {
        verdict.measure("least_hit_points", least as f64);
    }
    let short = short_pins(&counts, needed);
    if !short.is_empty() {
        let each: Vec<String> = short.iter().map(|(name, count)| format!("pin {name} has {}, {} short of {needed}", points(*count), needed - count)).collect();
        verdict.fail(each.join(", and "));
    }
    verdict
}

#[cfg(test)]
mod tests {
    use super::*;

    fn li1() -> Access {
        Access { layer: "li1".into(), layer_spacing: 170, cut: "mcon".into(), cut_width: 170, below: (0, 0), metal: "met1".into(), metal_spacing: 140, above: (30, 60) }
    }

    const TRACKS: ((Nm, Nm), (Nm, Nm)) = ((230, 460), (170, 340));

    #[test]
    fn shape_at_the_spacing_clears_and_one_nanometre_nearer_does_not() {
        let landing = Rect::new(0, 0, 290, 230);
        assert_eq!(clearance(&landing, &[Rect::new(0, 370, 100, 500)], 140), None);
        assert_eq!(clearance(&landing, &[Rect::new(0, 369, 100, 500)], 140), Some(139.0));
        // corner to corner the gap is euclidean: 100 by 100 is 141 nm
        assert_eq!(clearance(&landing, &[Rect::new(390, 330, 500, 500)], 140), None);
        assert_eq!(clearance(&landing, &[Rect::new(0, 0, 10, 10)], 140), Some(0.0));
    }

    #[test]
    fn furthest_short_pin_comes_first_in_either_order() {
        assert_eq!(short_pins(&[("A", 1), ("B", 0)], 2), [("B", 0), ("A", 1)]);
        assert_eq!(short_pins(&[("B", 0), ("A", 1)], 2), [("B", 0), ("A", 1)]);
        assert_eq!(short_pins(&[("A", 2), ("B", 3)], 2), []);
        assert_eq!(short_pins(&[("Y", 1), ("A1", 1)], 2), [("Y", 1), ("A1", 1)]);
    }

    #[test]
    fn aoi21_output_crossing_near_the_x_run_is_not_a_hit_point() {
        // lr_sc__staoi21_1's Y pad over the met1 OBS of node X, as first drawn
        let pad = Region::from_rects([Rect::new(4745, 765, 4925, 1385)]);
        let x_run = [Rect::new(1805, 380, 4985, 610)];
        let found = crossings(&pad, &[], &x_run, &li1(), TRACKS);
        assert_eq!(found, vec![Crossing { x: 4830, y: 850, blocked: Some(("met1".into(), 125.0)) }, Crossing { x: 4830, y: 1190, blocked: None }]);
    }

    #[test]
    fn cut_one_nanometre_wider_than_the_pin_does_not_fit() {
        let pad = Region::from_rects([Rect::new(145, 765, 315, 1275)]);
        assert_eq!(crossings(&pad, &[], &[], &li1(), TRACKS).len(), 2);
        let narrow = Region::from_rects([Rect::new(146, 765, 315, 1275)]);
        assert!(crossings(&narrow, &[], &[], &li1(), TRACKS).is_empty());
    }

    #[test]
    fn mcon_on_the_pin_layer_keeps_the_li1_spacing_from_an_obstruction() {
        // lr_sc__inv_1's A pad; its mcons end at x = 0.315 um, so li1 from 0.485 um keeps 0.17 um
        let pad = Region::from_rects([Rect::new(145, 765, 325, 1275)]);
        assert!(crossings(&pad, &[Rect::new(485, 0, 600, 2000)], &[], &li1(), TRACKS).iter().all(|crossing| crossing.blocked.is_none()));
        let found = crossings(&pad, &[Rect::new(480, 0, 600, 2000)], &[], &li1(), TRACKS);
        assert!(found.iter().all(|crossing| crossing.blocked == Some(("li1".into(), 165.0))), "{found:?}");
    }
}
