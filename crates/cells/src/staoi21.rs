use geometry::layer;
use geometry::lef::{Direction, PinSpec, Use};
use geometry::{Nm, Point, Rect, Template};

use crate::row::{self, Class, Drawn};
use crate::rules::*;

/// Contact columns one gate apart.
const PITCH: Nm = LICON + 2 * LICON_TO_GATE + GATE_LENGTH;
const HALF: Nm = LICON / 2;
/// Half width of an li1 pad that encloses its contact sideways (li.5).
const WIDE: Nm = HALF + LI1_ENCLOSE_LICON_END;
/// met1 past an mcon on the two ends of a bus (ct.4 one way).
const MET1_PAST_MCON: Nm = 60;
/// met1 around an mcon on the other two sides (ct.4).
const MET1_AROUND_MCON: Nm = 30;
const MET1_SPACE: Nm = 140; // m1.2

// Heights, bottom up. The p contacts sit 0.06 below the top of the pfet (licon.5c) so that the W and Z
// met1 runs keep m1.2 from the Y run below them. The Y run is 0.26 high, enough for a via1 (via.4a
// and via.5a), since it is part of the Y pin. Between its mcons the X run stops 0.14 below the landing
// of an mcon at y = 0.85, so that the input pads above it keep their crossings there.
const N_CONTACT: (Nm, Nm) = (360, 530);
const N_PAD: (Nm, Nm) = (360, 580);
const N_MCON: (Nm, Nm) = (410, 580);
const X_PAD: (Nm, Nm) = (380, 610);
const X_RUN: (Nm, Nm) = (380, 595);
const POLY_BAR: (Nm, Nm) = (765, 1095);
const A1_LANE: (Nm, Nm) = (1185, 1355);
const Y_MCON: (Nm, Nm) = (1215, 1385);
const Y_RUN: (Nm, Nm) = (1185, 1445);
const P_CONTACT: (Nm, Nm) = (1570, 1740);
const P_PAD: (Nm, Nm) = (1570, 1785);
const P_MCON: (Nm, Nm) = (1615, 1785);
const WZ_RUN: (Nm, Nm) = (1585, 1815);
const Z_CHANNEL: (Nm, Nm) = (1955, 2125);
/// Room between the islands, for A2's pad over two tracks in the band
const ISLAND_GAP: Nm = 770;

/// lr_sc__staoi21_1: Y = !((A1 & A2) | B), with Schmitt-trigger action on A1 and A2 only.
///
/// Pull-down, left to right on one island: VGND, B, Y, A1, u, A2, X; on a second island: VGND, A2, l, A1,
/// X, the two fingers of the feedback nfet (X to VPWR, gated by Y). Pull-up, above the same gates: VPWR,
/// B, W, A1, Z, A2, W; then Z, A2, Y, A1, Z; then the three fingers of the feedback pfet (Z to VGND).
/// Every A1 and A2 gate is shared by an nfet and a pfet; the B gate too. The feedback gates are split,
/// the nfet ones below the poly bar that carries Y and the pfet ones above it.
///
/// X joins on a met1 run above VGND, W and Z on met1 runs below VPWR, and the three Y drains on a met1
/// run across the middle, which is part of the Y pin. A1 is contacted twice and joined on an li1 lane
/// under the Y run; A2 is contacted once, on a band pad in the gap between the islands. Every signal
/// pin is li1 with two track crossings or more where an mcon lands clear of the other nets' met1.
pub fn staoi21_1(template: &Template) -> Drawn {
    let budget = template.drawn_budget();
    let (nfet_bottom, nfet_top) = budget.nfet_diffusion;
    let pfet_bottom = budget.pfet_diffusion_bottom;
    let pfet_top = pfet_bottom + PFET_WIDTH;
    let band = budget.poly_contact_band;
    assert!(nfet_top - nfet_bottom == NFET_WIDTH && pfet_top <= budget.pfet_diffusion_top_max);
    assert!(P_CONTACT.0 - pfet_bottom >= DIFF_ENCLOSE_LICON && pfet_top - P_CONTACT.1 >= 60);
    assert!(band.0 - POLY_BAR.0 >= POLY_ENCLOSE_LICON_ONE_WAY && POLY_BAR.1 - band.1 >= POLY_ENCLOSE_LICON_ONE_WAY);
    assert!(POLY_BAR.0 - nfet_top >= 75 && pfet_bottom - POLY_BAR.1 >= 75);
    let height = template.height;
    let strap = template.strap_width / 2;
    let li1 = template.strap_layer;

    // contact columns
    let c_left = budget.side_margin_diffusion + DIFF_ENCLOSE_LICON + HALF;
    let c0 = c_left + PITCH;
    // The first A1 contact sits right of its gate, so that its pad keeps li.3 from Y at c0, and the
    // pitch widens so that its poly head keeps poly.2 from the A2 gate.
    let a1_left = c0 + HALF + LI1_SPACE + LI1_ENCLOSE_LICON_END;
    let c1 = c0 + up_to_grid(a1_left - c0 + LICON + POLY_ENCLOSE_LICON + POLY_SPACE + GATE_LENGTH / 2 - PITCH / 2, 10);
    let c2 = c1 + PITCH;
    let c3 = c2 + ISLAND_GAP;
    let column = |k: Nm| c3 + k * PITCH;
    let (c4, c5, c6, c7, c8, c9, c10) = (column(1), column(2), column(3), column(4), column(5), column(6), column(7));
    let right = c10 + HALF + DIFF_ENCLOSE_LICON + budget.side_margin_diffusion;
    let sites = (right + template.site_width - 1) / template.site_width;
    let mut cell = row::frame(template, "lr_sc__staoi21_1", sites, Class::Logic);
    let width = cell.width();

    let gate = |centre: Nm, bottom: Nm, top: Nm| Rect::new(centre - GATE_LENGTH / 2, bottom, centre + GATE_LENGTH / 2, top);
    let n_contact = |x: Nm| Rect::new(x - HALF, N_CONTACT.0, x + HALF, N_CONTACT.1);
    let p_contact = |x: Nm| Rect::new(x - HALF, P_CONTACT.0, x + HALF, P_CONTACT.1);
    let band_contact = |x: Nm| Rect::new(x - HALF, band.0, x + HALF, band.1);
    let column_rect = |x: Nm, bottom: Nm, top: Nm| Rect::new(x - HALF, bottom, x + HALF, top);
    let island = |from: Nm, to: Nm, bottom: Nm, top: Nm| Rect::new(from - HALF - DIFF_ENCLOSE_LICON, bottom, to + HALF + DIFF_ENCLOSE_LICON, top);

    // diffusion
    cell.rect(layer::DIFF, island(c_left, c2, nfet_bottom, nfet_top));
    cell.rect(layer::DIFF, island(c3, c7, nfet_bottom, nfet_top));
    cell.rect(layer::DIFF, island(c_left, c2, pfet_bottom, pfet_top));
    cell.rect(layer::DIFF, island(c3, c5, pfet_bottom, pfet_top));
    cell.rect(layer::DIFF, island(c7, c10, pfet_bottom, pfet_top));

    // gates: B, A1, A2 on the first islands, A2, A1 on the second, then the feedback fingers
    let (gate_bottom, gate_top) = (nfet_bottom - POLY_PAST_DIFF, pfet_top + POLY_PAST_DIFF);
    let mid = |left: Nm, right: Nm| (left + right) / 2;
    let (g_b, g_a1, g_a2) = (mid(c_left, c0), mid(c0, c1), mid(c1, c2));
    let (g_a2_second, g_a1_second) = (mid(c3, c4), mid(c4, c5));
    let nf = [mid(c5, c6), mid(c6, c7)];
    let pf = [mid(c7, c8), mid(c8, c9), mid(c9, c10)];
    for centre in [g_b, g_a1, g_a2, g_a2_second, g_a1_second] {
        cell.rect(layer::POLY, gate(centre, gate_bottom, gate_top));
    }
    for centre in nf {
        cell.rect(layer::POLY, gate(centre, gate_bottom, POLY_BAR.1));
    }
    for centre in pf {
        cell.rect(layer::POLY, gate(centre, POLY_BAR.0, gate_top));
    }
    assert!(c0 + HALF + LICON_TO_GATE <= g_a1 - GATE_LENGTH / 2 && g_a1 + GATE_LENGTH / 2 + LICON_TO_GATE <= c1 - HALF);

    // poly contacts in the band
    let b_contact = band_contact(c_left);
    cell.rect(layer::POLY, Rect::new(b_contact.x0 - POLY_ENCLOSE_LICON, POLY_BAR.0, g_b + GATE_LENGTH / 2, POLY_BAR.1));
    assert!(b_contact.x0 - POLY_ENCLOSE_LICON >= budget.side_margin_poly);
    let a1_contacts = [Rect::new(a1_left, band.0, a1_left + LICON, band.1), band_contact(g_a1_second)];
    for contact in a1_contacts {
        cell.rect(layer::POLY, Rect::new(contact.x0 - POLY_ENCLOSE_LICON, POLY_BAR.0, contact.x1 + POLY_ENCLOSE_LICON, POLY_BAR.1));
    }
    assert!(a1_contacts[0].x1 + POLY_ENCLOSE_LICON + POLY_SPACE <= g_a2 - GATE_LENGTH / 2);
    let a2_contact = band_contact(template.vertical_track(5));
    cell.rect(layer::POLY, Rect::new(g_a2 - GATE_LENGTH / 2, POLY_BAR.0, g_a2_second + GATE_LENGTH / 2, POLY_BAR.1));
    let y_contact = band_contact(c7);
    cell.rect(layer::POLY, Rect::new(nf[0] - GATE_LENGTH / 2, POLY_BAR.0, pf[2] + GATE_LENGTH / 2, POLY_BAR.1));
    assert!(nf[0] - GATE_LENGTH / 2 - (g_a1_second + HALF + POLY_ENCLOSE_LICON) >= POLY_SPACE);
    for contact in [b_contact, a1_contacts[0], a1_contacts[1], a2_contact, y_contact] {
        cell.rect(layer::LICON1, contact);
    }
    cell.rect(layer::NPC, Rect::new(0, band.0 - NPC_ENCLOSE_LICON, width, band.1 + NPC_ENCLOSE_LICON));

    // diffusion contacts: nfet at every column but u (c1), l (c4) and past the nfet island; pfet at
    // every column but c6
    for x in [c_left, c0, c2, c3, c5, c6, c7] {
        cell.rect(layer::LICON1, n_contact(x));
    }
    for x in [c_left, c0, c1, c2, c3, c4, c5, c7, c8, c9, c10] {
        cell.rect(layer::LICON1, p_contact(x));
    }

    // VGND: nfet sources of B and the second A2, pfet sources of the feedback fingers
    for x in [c_left, c3] {
        cell.rect(li1, Rect::new(x - WIDE, N_CONTACT.0, x + WIDE, N_CONTACT.1));
        cell.rect(li1, column_rect(x, -strap, N_CONTACT.1));
    }
    for x in [c8, c10] {
        cell.rect(li1, Rect::new(x - WIDE, P_CONTACT.0, x + WIDE, P_CONTACT.1));
        cell.rect(li1, column_rect(x, -strap, P_CONTACT.1));
    }
    // VPWR: the pfet source of B and the drain of the feedback nfet
    cell.rect(li1, Rect::new(c_left - WIDE, P_CONTACT.0, c_left + WIDE, P_CONTACT.1));
    cell.rect(li1, column_rect(c_left, P_CONTACT.0, height + strap));
    cell.rect(li1, column_rect(c6, N_CONTACT.0 - LI1_ENCLOSE_LICON_END, height + strap));

    // X: nfet pads at c2, c5 and c7 on a met1 run
    for x in [c2, c5, c7] {
        cell.rect(li1, Rect::new(x - WIDE, N_PAD.0, x + WIDE, N_PAD.1));
        cell.rect(layer::MCON, column_rect(x, N_MCON.0, N_MCON.1));
    }
    assert!(N_MCON.0 - X_PAD.0 >= MET1_AROUND_MCON && X_PAD.1 - N_MCON.1 >= MET1_AROUND_MCON);
    for x in [c2, c5, c7] {
        cell.rect(layer::MET1, Rect::new(x - HALF - MET1_PAST_MCON, X_PAD.0, x + HALF + MET1_PAST_MCON, X_PAD.1));
    }
    cell.rect(layer::MET1, Rect::new(c2, X_RUN.0, c7, X_RUN.1));

    // W: pfet pads at c0 and c2 on a met1 run
    for x in [c0, c2] {
        cell.rect(li1, Rect::new(x - WIDE, P_PAD.0, x + WIDE, P_PAD.1));
        cell.rect(layer::MCON, column_rect(x, P_MCON.0, P_MCON.1));
    }
    cell.rect(layer::MET1, Rect::new(c0 - HALF - MET1_PAST_MCON, WZ_RUN.0, c2 + HALF + MET1_PAST_MCON, WZ_RUN.1));

    // Z: c1, c3 and c5 on an li1 channel above the pfets, c5, c7 and c9 on a met1 run. The pads at c1, c3
    // and c5 enclose their contacts sideways, to keep li.3 from the A1 lane below.
    for x in [c1, c3, c5] {
        cell.rect(li1, Rect::new(x - WIDE, P_CONTACT.0, x + WIDE, P_CONTACT.1));
        cell.rect(li1, column_rect(x, P_CONTACT.0, Z_CHANNEL.1));
    }
    cell.rect(li1, Rect::new(c1 - HALF, Z_CHANNEL.0, c5 + HALF, Z_CHANNEL.1));
    for x in [c7, c9] {
        cell.rect(li1, Rect::new(x - WIDE, P_PAD.0, x + WIDE, P_PAD.1));
    }
    for x in [c5, c7, c9] {
        cell.rect(layer::MCON, column_rect(x, P_MCON.0, P_MCON.1));
    }
    cell.rect(layer::MET1, Rect::new(c5 - HALF - MET1_PAST_MCON, WZ_RUN.0, c9 + HALF + MET1_PAST_MCON, WZ_RUN.1));
    assert!(WZ_RUN.0 - Y_RUN.1 >= MET1_SPACE && Y_RUN.0 - X_PAD.1 >= MET1_SPACE);

    // Y: the nfet drain of B at c0, the pfet drain at c4 and the feedback gate contact at c7, on a met1 run.
    // The c0 drain widens left over the track at x 0.69 and the c7 contact over the one at x 4.83, where
    // the hit points are. The run stays in the pin although it lies between the met1 tracks, because with
    // the drains and the run as OBS the detailed router finds no access point on Y in some placements
    // (DRT-0073). The c4 drain meets the run through an mcon on its contact, since the A1 lane passes
    // below it.
    let y_tracks = (template.vertical_track((c7 - template.vertical_tracks.0) / template.vertical_tracks.1), template.horizontal_track(2));
    let y_c0 = [column_rect(c0, N_CONTACT.0 - LI1_ENCLOSE_LICON_END, Y_MCON.1), Rect::new(template.vertical_track(1) - MCON / 2, POLY_BAR.0, c0 + HALF, Y_MCON.1)];
    let y_c4 = [Rect::new(c4 - WIDE, P_CONTACT.0, c4 + WIDE, P_PAD.1)];
    let y_c7 = [Rect::new((c7 - HALF).min(y_tracks.0 - MCON / 2), POLY_BAR.0, c7 + HALF, Y_MCON.1)];
    for x in [c0, c7] {
        cell.rect(layer::MCON, column_rect(x, Y_MCON.0, Y_MCON.1));
    }
    cell.rect(layer::MCON, column_rect(c4, P_MCON.0, P_MCON.1));
    let y_run = Rect::new(c0 - HALF - MET1_PAST_MCON, Y_RUN.0, c7 + HALF + MET1_PAST_MCON, Y_RUN.1);
    let y_riser = Rect::new(c4 - HALF - MET1_PAST_MCON, Y_RUN.0, c4 + HALF + MET1_PAST_MCON, WZ_RUN.1);
    assert!((c5 - HALF - MET1_PAST_MCON) - y_riser.x1 >= MET1_SPACE && y_riser.x0 - (c2 + HALF + MET1_PAST_MCON) >= MET1_SPACE);
    row::pin(&mut cell, "Y", li1, &y_c0, Point::new(c0, Y_MCON.0));
    row::pin(&mut cell, "Y", li1, &y_c4, Point::new(c4, P_CONTACT.0));
    row::pin(&mut cell, "Y", li1, &y_c7, Point::new(y_tracks.0, y_tracks.1));
    row::pin(&mut cell, "Y", layer::MET1, &[y_run, y_riser], Point::new(c4, (Y_RUN.0 + Y_RUN.1) / 2));

    // A1: two pads on the band, joined on an li1 lane under the Y run. The first pad reaches down past
    // the crossing at y 0.51 and the second to the one at 0.85, because the Y run takes the crossings
    // at 1.19.
    let a1_pads = [
        Rect::new(a1_contacts[0].x0 - LI1_ENCLOSE_LICON_END, template.horizontal_track(1) - MCON / 2, a1_contacts[0].x1 + LI1_ENCLOSE_LICON_END, A1_LANE.1),
        Rect::new(a1_contacts[1].x0 - LI1_ENCLOSE_LICON_END, template.horizontal_track(2) - MCON / 2, a1_contacts[1].x1 + LI1_ENCLOSE_LICON_END, A1_LANE.1),
    ];
    let a1_lane = Rect::new(a1_pads[0].x0, A1_LANE.0, a1_pads[1].x1, A1_LANE.1);
    assert!(A1_LANE.0 - band.1 >= LI1_SPACE && P_CONTACT.0 - A1_LANE.1 >= LI1_SPACE);
    assert!(a1_pads[0].x0 - (c0 + HALF) >= LI1_SPACE && (c2 - WIDE) - a1_pads[0].x1 >= LI1_SPACE);
    let centre = Point::new(template.vertical_track(2), template.horizontal_track(2));
    row::pin(&mut cell, "A1", li1, &[a1_pads[0], a1_lane, a1_pads[1]], centre);

    // A2: one pad on the band over the crossings at x 2.53 and 2.99
    let a2_pad = Rect::new(a2_contact.x0 - LI1_ENCLOSE_LICON_END, template.horizontal_track(2) - MCON / 2, template.vertical_track(6) + MCON / 2, band.1);
    assert!(a2_pad.x0 - a1_pads[0].x1 >= LI1_SPACE && a1_pads[1].x0 - a2_pad.x1 >= LI1_SPACE);
    row::pin(&mut cell, "A2", li1, &[a2_pad], Point::new(template.vertical_track(5), template.horizontal_track(2)));

    // B: its contact left of its gate, and an li1 pin over two horizontal tracks
    let b_pin = Rect::new(template.vertical_track(0) - MCON / 2, POLY_BAR.0, b_contact.x1, template.horizontal_track(3) + MCON / 2);
    assert!(b_pin.x0 >= budget.side_margin_li1 && y_c0[1].x0 - b_pin.x1 >= LI1_SPACE);
    row::pin(&mut cell, "B", li1, &[b_pin], Point::new(template.vertical_track(0), template.horizontal_track(2)));

    let mut pins = vec![
        PinSpec::new("A1", Direction::Input, Use::Signal),
        PinSpec::new("A2", Direction::Input, Use::Signal),
        PinSpec::new("B", Direction::Input, Use::Signal),
        PinSpec::new("Y", Direction::Output, Use::Signal),
    ];
    pins.extend(row::supply_pins());
    Drawn { cell, pins, class: "CORE", symmetry: "X Y" }
}
