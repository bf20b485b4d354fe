use geometry::layer;
use geometry::shape::{microns, Nm, Rect};
use geometry::template::WellPlan;
use geometry::Region;

use crate::grid::{outline, raw_rects};
use crate::library::CellViews;
use crate::verdict::{needs, um2, Place, Verdict};
use crate::Context;

/// The bands a cell of this plan must draw, from its box.
pub fn expected(plan: &WellPlan, cell: Rect) -> [(geometry::Layer, Region); 3] {
    let band = |spans: &[(Nm, Nm)], overhang: Nm| Region::from_rects(spans.iter().map(|(bottom, top)| Rect::new(cell.x0 - overhang, cell.y0 + bottom, cell.x1 + overhang, cell.y0 + top)));
    [
        (layer::NWELL, band(&[plan.nwell], plan.side_overhang)),
        (layer::NSDM, band(&plan.nsdm, 0)),
        (layer::PSDM, band(&plan.psdm, 0)),
    ]
}

/// wells.edges: nwell and implants equal to the template's bands of the cell's class, so every edge sits at its y,
/// each band is full width and nothing is notched.
pub fn edges(context: &Context, cell: &CellViews) -> Verdict {
    let mut verdict = Verdict::new(&context.library, &cell.entry.name, "wells.edges");
    let Some(template) = needs(&mut verdict, &context.template) else { return verdict };
    let plan = match cell.entry.wells.as_str() {
        "logic" => &template.logic,
        "tap" => &template.tap,
        other => {
            verdict.fail(format!("wells class '{other}' is not in the template (logic or tap)"));
            return verdict;
        }
    };
    let Some(view) = needs(&mut verdict, &cell.gds) else { return verdict };
    verdict.readers.insert("gds".into(), view.reader.clone());
    let (box_, _) = match outline(&view.structure, view.metres, template) {
        Ok(found) => found,
        Err(error) => {
            verdict.fail(format!("GDS {}: {error}", view.file));
            return verdict;
        }
    };

    for (on, band) in expected(plan, box_) {
        verdict.bound(&format!("{}_mismatch_um2_max", on.name), 0.0);
        let drawn = match raw_rects(&view.structure, view.metres, on) {
            Ok(rects) => Region::from_rects(rects),
            Err(error) => {
                verdict.fail(format!("GDS {}: {error}", view.file));
                continue;
            }
        };
        let extra = drawn.not(&band);
        let missing = band.not(&drawn);
        let mismatch = extra.area() + missing.area();
        verdict.measure(&format!("{}_mismatch_um2", on.name), um2(mismatch));
        if mismatch == 0 {
            continue;
        }
        let first = extra.rects().first().map(|rect| (*rect, "drawn outside the band")).or(missing.rects().first().map(|rect| (*rect, "missing from the band"))).unwrap();
        verdict.fail(format!(
            "{} differs from the template's {} band by {} um2, first {} at ({}, {}) to ({}, {}) um",
            on.name, cell.entry.wells, um2(mismatch), first.1, microns(first.0.x0), microns(first.0.y0), microns(first.0.x1), microns(first.0.y1)
        ));
        let places = extra.rects().iter().map(|rect| (rect, "drawn outside the band")).chain(missing.rects().iter().map(|rect| (rect, "missing from the band")));
        for (rect, what) in places.take(5) {
            verdict.places.push(Place::new(&format!("GDS {}", view.file), on.name, *rect, what));
        }
    }
    verdict
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bands_follow_the_box() {
        let plan = WellPlan { nwell: (1030, 2570), side_overhang: 190, nsdm: vec![(-190, 1125)], psdm: vec![(1125, 2570)] };
        let [(_, nwell), (_, nsdm), (_, psdm)] = expected(&plan, Rect::new(0, 0, 1380, 2380));
        assert_eq!(nwell.rects(), &[Rect::new(-190, 1030, 1570, 2570)]);
        assert_eq!(nsdm.rects(), &[Rect::new(0, -190, 1380, 1125)]);
        assert_eq!(psdm.rects(), &[Rect::new(0, 1125, 1380, 2570)]);
    }
}
