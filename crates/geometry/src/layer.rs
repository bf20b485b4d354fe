/// A mask layer of the kit, named as the kit names it, with its GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub layer: i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, layer: i16, datatype: i16) -> Layer {
    Layer { name, layer, datatype }
}

// sky130 drawing layers
pub const DIFF: Layer = layer("diff", 65, 20);
pub const TAP: Layer = layer("tap", 65, 44);
pub const NWELL: Layer = layer("nwell", 64, 20);
pub const POLY: Layer = layer("poly", 66, 20);
pub const LICON1: Layer = layer("licon1", 66, 44);
pub const LI1: Layer = layer("li1", 67, 20);
pub const MCON: Layer = layer("mcon", 67, 44);
pub const MET1: Layer = layer("met1", 68, 20);
pub const NSDM: Layer = layer("nsdm", 93, 44);
pub const PSDM: Layer = layer("psdm", 94, 20);
pub const NPC: Layer = layer("npc", 95, 20);
pub const AREAID_SC: Layer = layer("areaid.sc", 81, 4);
pub const PR_BOUNDARY: Layer = layer("prBoundary", 235, 4);

// further layers that the kit's cells carry
pub const BOUNDARY: Layer = layer("boundary", 236, 0);
pub const POLY_SHORT: Layer = layer("poly.short", 66, 15);
pub const VIA: Layer = layer("via", 68, 44);
pub const MET2: Layer = layer("met2", 69, 20);
pub const VIA2: Layer = layer("via2", 69, 44);
pub const MET3: Layer = layer("met3", 70, 20);
pub const VIA3: Layer = layer("via3", 70, 44);
pub const MET4: Layer = layer("met4", 71, 20);
pub const VIA4: Layer = layer("via4", 71, 44);
pub const MET5: Layer = layer("met5", 72, 20);
pub const MET5_SHORT: Layer = layer("met5.short", 72, 15);
pub const HVTP: Layer = layer("hvtp", 78, 44);
pub const AREAID_DIODE: Layer = layer("areaid.diode", 81, 23);
pub const TEXT: Layer = layer("text", 83, 44);

// pin and label purposes
pub const NWELL_PIN: Layer = layer("nwell.pin", 64, 16);
pub const NWELL_LABEL: Layer = layer("nwell.label", 64, 5);
pub const PWELL_PIN: Layer = layer("pwell.pin", 122, 16);
pub const PWELL_LABEL: Layer = layer("pwell.label", 64, 59);
pub const LI1_PIN: Layer = layer("li1.pin", 67, 16);
pub const LI1_LABEL: Layer = layer("li1.label", 67, 5);
pub const MET1_PIN: Layer = layer("met1.pin", 68, 16);
pub const MET1_LABEL: Layer = layer("met1.label", 68, 5);
pub const MET2_PIN: Layer = layer("met2.pin", 69, 16);
pub const MET2_LABEL: Layer = layer("met2.label", 69, 5);
pub const MET3_PIN: Layer = layer("met3.pin", 70, 16);
pub const MET3_LABEL: Layer = layer("met3.label", 70, 5);
pub const MET4_PIN: Layer = layer("met4.pin", 71, 16);
pub const MET4_LABEL: Layer = layer("met4.label", 71, 5);
pub const MET5_PIN: Layer = layer("met5.pin", 72, 16);
pub const MET5_LABEL: Layer = layer("met5.label", 72, 5);

pub const ALL: &[Layer] = &[
    DIFF, TAP, NWELL, POLY, LICON1, LI1, MCON, MET1, NSDM, PSDM, NPC, AREAID_SC, PR_BOUNDARY,
    NWELL_PIN, NWELL_LABEL, PWELL_PIN, PWELL_LABEL, LI1_PIN, LI1_LABEL, MET1_PIN, MET1_LABEL,
    BOUNDARY, POLY_SHORT, VIA, MET2, VIA2, MET3, VIA3, MET4, VIA4, MET5, MET5_SHORT, HVTP, AREAID_DIODE, TEXT,
    MET2_PIN, MET2_LABEL, MET3_PIN, MET3_LABEL, MET4_PIN, MET4_LABEL, MET5_PIN, MET5_LABEL,
];

/// How a label layer maps to the shapes that carry its net, and the LEF layer name of the pin.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PinLayer {
    pub label: Layer,
    pub carrier: Layer,
    pub pin: Layer,
    pub lef_name: &'static str,
    pub routing: bool,
}

pub const PIN_LAYERS: &[PinLayer] = &[
    PinLayer { label: LI1_LABEL, carrier: LI1, pin: LI1_PIN, lef_name: "li1", routing: true },
    PinLayer { label: MET1_LABEL, carrier: MET1, pin: MET1_PIN, lef_name: "met1", routing: true },
    PinLayer { label: MET2_LABEL, carrier: MET2, pin: MET2_PIN, lef_name: "met2", routing: true },
    PinLayer { label: MET3_LABEL, carrier: MET3, pin: MET3_PIN, lef_name: "met3", routing: true },
    PinLayer { label: MET4_LABEL, carrier: MET4, pin: MET4_PIN, lef_name: "met4", routing: true },
    PinLayer { label: MET5_LABEL, carrier: MET5, pin: MET5_PIN, lef_name: "met5", routing: true },
    PinLayer { label: NWELL_LABEL, carrier: NWELL, pin: NWELL_PIN, lef_name: "nwell", routing: false },
    PinLayer { label: PWELL_LABEL, carrier: PWELL_PIN, pin: PWELL_PIN, lef_name: "pwell", routing: false },
];

/// Metal layers that a LEF abstract must show, as pins or as obstructions.
pub const METALS: &[(Layer, &str)] = &[(LI1, "li1"), (MET1, "met1"), (MET2, "met2"), (MET3, "met3"), (MET4, "met4"), (MET5, "met5")];

pub fn by_name(name: &str) -> Option<Layer> {
    ALL.iter().copied().find(|layer| layer.name == name)
}

pub fn by_number(number: i16, datatype: i16) -> Option<Layer> {
    ALL.iter().copied().find(|layer| layer.layer == number && layer.datatype == datatype)
}

pub fn pin_layer_of_carrier(carrier: Layer) -> Option<PinLayer> {
    PIN_LAYERS.iter().copied().find(|pin| pin.carrier == carrier)
}

pub fn pin_layer_of_label(label: Layer) -> Option<PinLayer> {
    PIN_LAYERS.iter().copied().find(|pin| pin.label == label)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_are_unique() {
        for (index, first) in ALL.iter().enumerate() {
            for second in &ALL[index + 1..] {
                assert_ne!((first.layer, first.datatype), (second.layer, second.datatype), "{} and {}", first.name, second.name);
                assert_ne!(first.name, second.name);
            }
        }
    }

    #[test]
    fn lookup_both_ways() {
        assert_eq!(by_name("li1"), Some(LI1));
        assert_eq!(by_number(81, 4), Some(AREAID_SC));
        assert_eq!(by_name("nokit_metal"), None);
        assert_eq!(by_number(68, 99), None);
    }
}
