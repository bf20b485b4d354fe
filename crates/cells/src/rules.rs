//! Layout rules of the sky130 kit that the generators draw to, in nm, named after the kit's rule numbers.

use geometry::Nm;

pub const GATE_LENGTH: Nm = 250;
pub const NFET_WIDTH: Nm = 420;
pub const PFET_WIDTH: Nm = 550;

pub const LICON: Nm = 170;
pub const DIFF_ENCLOSE_LICON: Nm = 40; // licon.5a
pub const TAP_ENCLOSE_LICON: Nm = 120; // licon.7, in one direction
pub const LICON_TO_GATE: Nm = 55; // licon.11
pub const POLY_ENCLOSE_LICON: Nm = 50; // licon.8
pub const NPC_ENCLOSE_LICON: Nm = 100; // licon.15
pub const POLY_PAST_DIFF: Nm = 130; // poly.8
pub const POLY_SPACE: Nm = 210; // poly.2
pub const LI1_ENCLOSE_LICON_END: Nm = 80; // li.5
pub const LI1_SPACE: Nm = 170; // li.3
pub const MCON: Nm = 170; // ct.1
pub const IMPLANT_ENCLOSE_DIFF: Nm = 125; // nsd.5a, psd.5a
pub const POLY_ENCLOSE_LICON_ONE_WAY: Nm = 80; // licon.8a
pub const TAP_MIN_AREA_NM2: Nm = 70_110; // nsd.10b, psd.10b (0.07011 um2)

/// Rounds a length up to the manufacturing grid.
pub fn up_to_grid(value: Nm, step: Nm) -> Nm {
    (value + step - 1) / step * step
}
