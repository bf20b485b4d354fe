use geometry::Template;

use crate::row::{self, Class, Drawn};

pub fn fill_1(template: &Template) -> Drawn {
    fill(template, "lr_sc__fill_1", 1)
}

pub fn fill_2(template: &Template) -> Drawn {
    fill(template, "lr_sc__fill_2", 2)
}

pub fn fill_4(template: &Template) -> Drawn {
    fill(template, "lr_sc__fill_4", 4)
}

pub fn fill_8(template: &Template) -> Drawn {
    fill(template, "lr_sc__fill_8", 8)
}

/// The logic row frame over a number of sites, with no devices.
fn fill(template: &Template, name: &str, sites: i64) -> Drawn {
    let cell = row::frame(template, name, sites, Class::Logic);
    Drawn { cell, pins: row::supply_pins(), class: "CORE SPACER", symmetry: "X Y" }
}
