use geometry::layer;
use geometry::{Rect, Template};

use crate::row::{self, Class, Drawn};
use crate::rules::*;

/// lr_sc__tap_1: a p tap to VGND near the bottom rail and an n tap to VPWR near the top, one site wide.
pub fn tap_1(template: &Template) -> Drawn {
    let mut cell = row::frame(template, "lr_sc__tap_1", 1, Class::Tap);
    let track = template.vertical_track(0);
    let plan = &template.tap;
    let tie_height = (LICON + 2 * TAP_ENCLOSE_LICON).max(up_to_grid((TAP_MIN_AREA_NM2 + LICON - 1) / LICON, template.grid.step));
    let strap = template.strap_width / 2;
    let x = (track - LICON / 2, track + LICON / 2);

    // p tap in the lower psdm band, n tap in the upper nsdm band
    let ptap = Rect::new(x.0, plan.psdm[0].0 + IMPLANT_ENCLOSE_DIFF, x.1, plan.psdm[0].0 + IMPLANT_ENCLOSE_DIFF + tie_height);
    let ntap = Rect::new(x.0, plan.nsdm[1].1 - IMPLANT_ENCLOSE_DIFF - tie_height, x.1, plan.nsdm[1].1 - IMPLANT_ENCLOSE_DIFF);
    assert!(ntap.y0 >= plan.nsdm[1].0 + IMPLANT_ENCLOSE_DIFF && ptap.y1 <= plan.psdm[0].1 - IMPLANT_ENCLOSE_DIFF);
    let side = LI1_ENCLOSE_LICON_END.min(track - LICON / 2 - template.drawn_budget().side_margin_li1);
    for (tie, toward_rail) in [(ptap, -strap), (ntap, template.height + strap)] {
        cell.rect(layer::TAP, tie);
        let inset = (tie.height() - LICON) / 2 / template.grid.step * template.grid.step;
        let contact = Rect::new(x.0, tie.y0 + inset, x.1, tie.y0 + inset + LICON);
        cell.rect(layer::LICON1, contact);
        let (bottom, top) = if toward_rail < 0 { (toward_rail, contact.y1 + LI1_ENCLOSE_LICON_END) } else { (contact.y0 - LI1_ENCLOSE_LICON_END, toward_rail) };
        cell.rect(template.strap_layer, Rect::new(x.0 - side, bottom, x.1 + side, top));
    }
    Drawn { cell, pins: row::supply_pins(), class: "CORE WELLTAP", symmetry: "X Y" }
}
