use geometry::layer;
use geometry::lef::{Direction, PinSpec, Use};
use geometry::{Nm, Point, Rect, Template};

use crate::row::{self, Class, Drawn};
use crate::rules::*;

/// Finger counts of a six-transistor Schmitt-trigger inverter. N1 and P1 are always one finger.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sizing {
    /// N0 and P0, the stack devices next to the rails
    pub main: usize,
    /// N2 and P2, the feedback devices gated by Y
    pub feedback: usize,
}

pub const STINV_1: Sizing = Sizing { main: 1, feedback: 1 };
pub const STINVHG_1: Sizing = Sizing { main: 10, feedback: 5 };

pub fn stinv_1(template: &Template) -> Drawn {
    schmitt_inverter(template, "lr_sc__stinv_1", STINV_1)
}

pub fn stinvhg_1(template: &Template) -> Drawn {
    schmitt_inverter(template, "lr_sc__stinvhg_1", STINVHG_1)
}

/// Contact columns sit one gate apart.
const PITCH: Nm = LICON + 2 * LICON_TO_GATE + GATE_LENGTH;
const HALF: Nm = LICON / 2;
const WIDE: Nm = HALF + LI1_ENCLOSE_LICON_END;

// Heights shared by every column, bottom up.
const N_CONTACT: (Nm, Nm) = (360, 530);
const N_MCON: (Nm, Nm) = (410, 580);
const X_BUS: (Nm, Nm) = (380, 610);
const X_RUN: (Nm, Nm) = (750, 920);
const POLY_BAR: (Nm, Nm) = (765, 1095);
const Z_RUN: (Nm, Nm) = (1105, 1275);
const P_CONTACT: (Nm, Nm) = (1445, 1615);
const Z_CHANNEL: (Nm, Nm) = (1865, 2035);
const PIN_LOW: (Nm, Nm) = (765, 1195);
const PIN_HIGH: Nm = 1275;

/// The ST of the plan: N0 and N1 in series from VGND to Y through X, N2 from X to VPWR gated by Y,
/// and the mirror image P0, P1, Z and P2 in the pull-up.
///
/// Left to right the cell holds N2 (n row only), P2 (p row only, sharing the X2/Z2 column with N2),
/// the Y contact of the feedback gates, then Y, N1/P1 and N0/P0 on shared A gates. X crosses the Y
/// column on a met1 bus, and Z runs in li1 above the p row.
pub fn schmitt_inverter(template: &Template, name: &str, sizing: Sizing) -> Drawn {
    let budget = template.drawn_budget();
    let (nfet_bottom, nfet_top) = budget.nfet_diffusion;
    let pfet_bottom = budget.pfet_diffusion_bottom;
    let pfet_top = pfet_bottom + PFET_WIDTH;
    assert!(nfet_top - nfet_bottom == NFET_WIDTH && pfet_top <= budget.pfet_diffusion_top_max);
    assert!(budget.poly_contact_band.0 - nfet_top >= 190 && pfet_bottom - budget.poly_contact_band.1 >= 235);
    let height = template.height;
    let strap = template.strap_width / 2;
    let gate_bottom = nfet_bottom - POLY_PAST_DIFF;
    let gate_top = pfet_top + POLY_PAST_DIFF;
    let band = budget.poly_contact_band;

    // feedback columns: N2 on 0..=f, P2 on f..=2f
    let f = sizing.feedback;
    assert!(f % 2 == 1, "N2 must end on X2 where P2 starts on Z2");
    let first = budget.side_margin_diffusion + DIFF_ENCLOSE_LICON + HALF;
    let column = |k: usize| first + k as Nm * PITCH;
    let last_feedback = column(2 * f);

    // Y column after the contact of the feedback gates, moved right if its hit point would crowd X/Z
    let spot = last_feedback + HALF + LI1_SPACE;
    let mut y_column = spot + LICON + POLY_ENCLOSE_LICON + POLY_SPACE - LICON_TO_GATE - HALF;
    let y_track = next_track(template, y_column);
    y_column = y_column.max(y_track + HALF + LI1_SPACE + HALF - PITCH);
    assert!(y_track >= y_column);

    // matched block: Y, N1/P1, X/Z, then N0/P0 from X/Z when main is odd, after a gap when even
    let start = if sizing.main % 2 == 1 { 1 } else { 2 };
    let last = start + sizing.main;
    let matched = |j: usize| y_column + j as Nm * PITCH;
    let a_column = matched(last);
    let a_track = next_track(template, a_column);
    let right = (a_track + HALF + budget.side_margin_li1).max(a_column + HALF + DIFF_ENCLOSE_LICON + budget.side_margin_diffusion);
    let sites = (right + template.site_width - 1) / template.site_width;
    let mut cell = row::frame(template, name, sites, Class::Logic);

    // N2: VPWR on even columns, X2 on odd ones
    cell.rect(layer::DIFF, Rect::new(column(0) - HALF - DIFF_ENCLOSE_LICON, nfet_bottom, column(f) + HALF + DIFF_ENCLOSE_LICON, nfet_top));
    for k in 0..=f {
        let x = column(k);
        let contact = Rect::new(x - HALF, N_CONTACT.0, x + HALF, N_CONTACT.1);
        if k % 2 == 0 {
            cell.rect(layer::LICON1, contact);
            cell.rect(template.strap_layer, Rect::new(x - HALF, N_CONTACT.0 - LI1_ENCLOSE_LICON_END, x + HALF, height + strap));
        } else {
            // X2 has one contact per source of N2, so in lr_sc__stinv_1 this is the only path from N2 to X
            cell.rect(layer::LICON1, contact);
            cell.rect(template.strap_layer, Rect::new(x - WIDE, N_CONTACT.0, x + WIDE, N_MCON.1));
            cell.rect(layer::MCON, Rect::new(x - HALF, N_MCON.0, x + HALF, N_MCON.1));
        }
    }

    // P2: Z2 on columns f, f+2, ..., VGND between them
    cell.rect(layer::DIFF, Rect::new(column(f) - HALF - DIFF_ENCLOSE_LICON, pfet_bottom, last_feedback + HALF + DIFF_ENCLOSE_LICON, pfet_top));
    for k in f..=2 * f {
        let x = column(k);
        cell.rect(layer::LICON1, Rect::new(x - HALF, P_CONTACT.0, x + HALF, P_CONTACT.1));
        if (k - f) % 2 == 0 {
            cell.rect(template.strap_layer, Rect::new(x - HALF, P_CONTACT.0 - LI1_ENCLOSE_LICON_END, x + HALF, Z_CHANNEL.1));
        } else {
            cell.rect(template.strap_layer, Rect::new(x - HALF, -strap, x + HALF, P_CONTACT.1 + LI1_ENCLOSE_LICON_END));
        }
    }

    // feedback gates on one poly bar that ends in the Y contact
    for k in 0..f {
        let gate = column(k) + PITCH / 2;
        cell.rect(layer::POLY, Rect::new(gate - GATE_LENGTH / 2, gate_bottom, gate + GATE_LENGTH / 2, POLY_BAR.1));
    }
    for k in f..2 * f {
        let gate = column(k) + PITCH / 2;
        cell.rect(layer::POLY, Rect::new(gate - GATE_LENGTH / 2, POLY_BAR.0, gate + GATE_LENGTH / 2, gate_top));
    }
    let y_contact = Rect::new(spot, band.0, spot + LICON, band.1);
    cell.rect(layer::POLY, Rect::new(column(0) + PITCH / 2 - GATE_LENGTH / 2, POLY_BAR.0, y_contact.x1 + POLY_ENCLOSE_LICON, POLY_BAR.1));
    cell.rect(layer::LICON1, y_contact);

    // matched block diffusion and contacts
    let islands: Vec<(usize, usize)> = if start == 1 { vec![(0, last)] } else { vec![(0, 1), (2, last)] };
    for (from, to) in islands {
        let (x0, x1) = (matched(from) - HALF - DIFF_ENCLOSE_LICON, matched(to) + HALF + DIFF_ENCLOSE_LICON);
        cell.rect(layer::DIFF, Rect::new(x0, nfet_bottom, x1, nfet_top));
        cell.rect(layer::DIFF, Rect::new(x0, pfet_bottom, x1, pfet_top));
    }
    let runs = sizing.main > 1;
    for j in 0..=last {
        let x = matched(j);
        cell.rect(layer::LICON1, Rect::new(x - HALF, N_CONTACT.0, x + HALF, N_CONTACT.1));
        cell.rect(layer::LICON1, Rect::new(x - HALF, P_CONTACT.0, x + HALF, P_CONTACT.1));
        if j == 0 {
            continue;
        }
        if j % 2 == 1 {
            // X below, Z above
            if runs {
                cell.rect(template.strap_layer, Rect::new(x - HALF, N_CONTACT.0 - LI1_ENCLOSE_LICON_END, x + HALF, X_RUN.1));
                let top = if j == 1 { Z_CHANNEL.1 } else { P_CONTACT.1 + LI1_ENCLOSE_LICON_END };
                cell.rect(template.strap_layer, Rect::new(x - HALF, Z_RUN.0, x + HALF, top));
            } else {
                cell.rect(template.strap_layer, Rect::new(x - WIDE, N_CONTACT.0, x + WIDE, N_MCON.1));
                cell.rect(template.strap_layer, Rect::new(x - HALF, P_CONTACT.0 - LI1_ENCLOSE_LICON_END, x + HALF, Z_CHANNEL.1));
            }
            if j == 1 {
                cell.rect(layer::MCON, Rect::new(x - HALF, N_MCON.0, x + HALF, N_MCON.1));
            }
        } else {
            // VGND below, VPWR above
            cell.rect(template.strap_layer, Rect::new(x - WIDE, N_CONTACT.0, x + WIDE, N_CONTACT.1));
            cell.rect(template.strap_layer, Rect::new(x - HALF, -strap, x + HALF, N_CONTACT.0));
            cell.rect(template.strap_layer, Rect::new(x - WIDE, P_CONTACT.0, x + WIDE, P_CONTACT.1));
            cell.rect(template.strap_layer, Rect::new(x - HALF, P_CONTACT.1, x + HALF, height + strap));
        }
    }
    if runs {
        let x_last = matched(last - 1);
        cell.rect(template.strap_layer, Rect::new(matched(1) - HALF, X_RUN.0, x_last + HALF, X_RUN.1));
        cell.rect(template.strap_layer, Rect::new(matched(1) - HALF, Z_RUN.0, x_last + HALF, Z_RUN.1));
    }

    // A gates, joined in the band and contacted past the last one
    let mut gates = vec![matched(0) + PITCH / 2];
    gates.extend((start..last).map(|j| matched(j) + PITCH / 2));
    for gate in &gates {
        cell.rect(layer::POLY, Rect::new(gate - GATE_LENGTH / 2, gate_bottom, gate + GATE_LENGTH / 2, gate_top));
    }
    let a_contact = Rect::new(a_column - HALF, band.0, a_column + HALF, band.1);
    cell.rect(layer::POLY, Rect::new(gates[0] - GATE_LENGTH / 2, POLY_BAR.0, a_contact.x1 + POLY_ENCLOSE_LICON, POLY_BAR.1));
    cell.rect(layer::LICON1, a_contact);
    cell.rect(layer::NPC, Rect::new(0, band.0 - NPC_ENCLOSE_LICON, cell.width(), band.1 + NPC_ENCLOSE_LICON));

    // X: met1 from every X2 to the X of N1
    let x_contacts: Vec<Nm> = (1..=f).step_by(2).map(column).chain([matched(1)]).collect();
    let bus_end = MCON / 2 + 60;
    cell.rect(layer::MET1, Rect::new(x_contacts[0] - bus_end, X_BUS.0, x_contacts[x_contacts.len() - 1] + bus_end, X_BUS.1));

    // Z: li1 above the p row from the first Z2 to the Z of P1
    cell.rect(template.strap_layer, Rect::new(column(f) - HALF, Z_CHANNEL.0, matched(1) + HALF, Z_CHANNEL.1));

    // Y: the drains, the feedback gate contact and two hit points right of the column
    cell.rect(template.strap_layer, Rect::new(spot, POLY_BAR.0, y_column + HALF, POLY_BAR.1));
    cell.rect(template.strap_layer, Rect::new(y_column - HALF, N_CONTACT.0 - LI1_ENCLOSE_LICON_END, y_column + HALF, P_CONTACT.1 + LI1_ENCLOSE_LICON_END));
    let y_pin = Rect::new(y_column - HALF, POLY_BAR.0, y_track + MCON / 2, PIN_HIGH);
    row::signal(template, &mut cell, "Y", y_pin, Point::new(y_track, template.horizontal_track(3)));
    cell.rect(template.strap_layer, Rect::new(y_column - HALF, P_CONTACT.0, y_track + MCON / 2, P_CONTACT.1));

    // A: the pin around its contact, reaching the upper track only on its own column, clear of the Z pad of P1
    let a_pin = Rect::new(a_column - HALF, PIN_LOW.0, a_track + MCON / 2, PIN_LOW.1);
    let a_high = Rect::new(a_track - MCON / 2, PIN_LOW.0, a_track + MCON / 2, PIN_HIGH);
    row::pin(&mut cell, "A", template.pin_layer.carrier, &[a_pin, a_high], Point::new(a_track, template.horizontal_track(2)));

    let mut pins = vec![PinSpec::new("A", Direction::Input, Use::Signal), PinSpec::new("Y", Direction::Output, Use::Signal)];
    pins.extend(row::supply_pins());
    Drawn { cell, pins, class: "CORE", symmetry: "X Y" }
}

/// The first vertical track at or right of x.
fn next_track(template: &Template, x: Nm) -> Nm {
    let mut index = 0;
    while template.vertical_track(index) < x {
        index += 1;
    }
    template.vertical_track(index)
}
