use geometry::layer;
use geometry::lef::{Direction, PinSpec, Use};
use geometry::{Point, Rect, Template};

use crate::row::{self, Class, Drawn};
use crate::rules::*;

/// lr_sc__inv_1: one nfet and one pfet finger on a shared gate, three sites wide.
pub fn inv_1(template: &Template) -> Drawn {
    let budget = template.drawn_budget();
    let mut cell = row::frame(template, "lr_sc__inv_1", 3, Class::Logic);
    let width = cell.width();
    let (left_track, gate_track, right_track) = (template.vertical_track(0), template.vertical_track(1), template.vertical_track(2));
    let band = budget.poly_contact_band;

    // gate and its contact head
    let gate = (gate_track - GATE_LENGTH / 2, gate_track + GATE_LENGTH / 2);
    let (nfet_bottom, nfet_top) = budget.nfet_diffusion;
    let pfet_bottom = budget.pfet_diffusion_bottom;
    let pfet_top = pfet_bottom + PFET_WIDTH;
    assert!(nfet_top - nfet_bottom == NFET_WIDTH && pfet_top <= budget.pfet_diffusion_top_max);
    cell.rect(layer::POLY, Rect::new(gate.0, nfet_bottom - POLY_PAST_DIFF, gate.1, pfet_top + POLY_PAST_DIFF));
    let head = Rect::new(budget.side_margin_poly + POLY_ENCLOSE_LICON, band.0, budget.side_margin_poly + POLY_ENCLOSE_LICON + LICON, band.1);
    cell.rect(layer::LICON1, head);
    cell.rect(layer::POLY, Rect::new(budget.side_margin_poly, band.0 - POLY_ENCLOSE_LICON_ONE_WAY, gate.1, band.1 + POLY_ENCLOSE_LICON_ONE_WAY));
    cell.rect(layer::NPC, Rect::new(0, band.0 - NPC_ENCLOSE_LICON, width, band.1 + NPC_ENCLOSE_LICON));

    // input pin over two horizontal tracks
    let low_track = template.horizontal_track(2);
    let high_track = template.horizontal_track(3);
    let input = Rect::new(head.x0.min(left_track - MCON / 2), low_track - MCON / 2, head.x1.max(left_track + MCON / 2), high_track + MCON / 2);
    row::signal(template, &mut cell, "A", input, Point::new(left_track, low_track));

    // source and drain contacts
    let source_x = (gate.0 - LICON_TO_GATE - LICON, gate.0 - LICON_TO_GATE);
    let drain_x = (gate.1 + LICON_TO_GATE, gate.1 + LICON_TO_GATE + LICON);
    let nfet_contact = ((nfet_bottom + nfet_top) / 2 - LICON / 2, (nfet_bottom + nfet_top) / 2 + LICON / 2);
    let pfet_contact = (input.y1 + LI1_SPACE, input.y1 + LI1_SPACE + LICON);
    assert!(pfet_contact.0 - pfet_bottom >= DIFF_ENCLOSE_LICON && pfet_top - pfet_contact.1 >= DIFF_ENCLOSE_LICON);
    for (bottom, top) in [nfet_contact, pfet_contact] {
        cell.rect(layer::LICON1, Rect::new(source_x.0, bottom, source_x.1, top));
        cell.rect(layer::LICON1, Rect::new(drain_x.0, bottom, drain_x.1, top));
    }
    let diffusion_x = (source_x.0 - DIFF_ENCLOSE_LICON, drain_x.1 + DIFF_ENCLOSE_LICON);
    assert!(diffusion_x.0 >= budget.side_margin_diffusion && width - diffusion_x.1 >= budget.side_margin_diffusion);
    cell.rect(layer::DIFF, Rect::new(diffusion_x.0, nfet_bottom, diffusion_x.1, nfet_top));
    cell.rect(layer::DIFF, Rect::new(diffusion_x.0, pfet_bottom, diffusion_x.1, pfet_top));

    // sources to the rail straps, widened so li.5 holds sideways
    let strap = template.strap_width / 2;
    cell.rect(template.strap_layer, Rect::new(source_x.0 - LI1_ENCLOSE_LICON_END, -strap, source_x.1 + LI1_ENCLOSE_LICON_END, nfet_contact.1));
    cell.rect(template.strap_layer, Rect::new(source_x.0 - LI1_ENCLOSE_LICON_END, pfet_contact.0, source_x.1 + LI1_ENCLOSE_LICON_END, template.height + strap));

    // output pin joining both drains
    let output = Rect::new(drain_x.0, nfet_contact.0 - LI1_ENCLOSE_LICON_END, right_track + MCON / 2, pfet_contact.1 + LI1_ENCLOSE_LICON_END);
    assert!(width - output.x1 >= budget.side_margin_li1);
    row::signal(template, &mut cell, "Y", output, Point::new(right_track, low_track));

    let mut pins = vec![PinSpec::new("A", Direction::Input, Use::Signal), PinSpec::new("Y", Direction::Output, Use::Signal)];
    pins.extend(row::supply_pins());
    Drawn { cell, pins, class: "CORE", symmetry: "X Y" }
}
