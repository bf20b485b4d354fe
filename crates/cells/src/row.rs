use geometry::layer;
use geometry::lef::{Direction, PinSpec, Use};
use geometry::template::WellPlan;
use geometry::layer::Layer;
use geometry::{Cell, Nm, Point, Rect, Template};

use crate::rules::MCON;

/// A drawn cell with what its LEF needs to say of it.
#[derive(Clone, Debug)]
pub struct Drawn {
    pub cell: Cell,
    pub pins: Vec<PinSpec>,
    pub class: &'static str,
    pub symmetry: &'static str,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Class {
    Logic,
    Tap,
}

/// Boundary, rails with their li1 straps and mcons, wells, implants and the supply labels of a row cell.
pub fn frame(template: &Template, name: &str, sites: i64, class: Class) -> Cell {
    let width = template.sites(sites);
    let height = template.height;
    let mut cell = Cell::new(name, width, height);
    let boundary = cell.boundary;
    cell.rect(layer::PR_BOUNDARY, boundary).rect(template.areaid_layer, boundary);

    // rails
    for (centre, net) in [(0, "VGND"), (height, "VPWR")] {
        let rail = Rect::new(0, centre - template.rail_width / 2, width, centre + template.rail_width / 2);
        let strap = Rect::new(0, centre - template.strap_width / 2, width, centre + template.strap_width / 2);
        let metal = template.rail_layer;
        cell.rect(metal.carrier, rail).rect(template.strap_layer, strap).rect(metal.pin, rail);
        for site in 0..sites {
            cell.rect(layer::MCON, Rect::centred(template.vertical_track(site), centre, MCON, MCON));
        }
        cell.label(metal.label, net, Point::new(template.vertical_track(0), centre));
    }

    // wells and implants
    let plan: &WellPlan = match class {
        Class::Logic => &template.logic,
        Class::Tap => &template.tap,
    };
    cell.rect(layer::NWELL, Rect::new(-plan.side_overhang, plan.nwell.0, width + plan.side_overhang, plan.nwell.1));
    for (bottom, top) in &plan.nsdm {
        cell.rect(layer::NSDM, Rect::new(0, *bottom, width, *top));
    }
    for (bottom, top) in &plan.psdm {
        cell.rect(layer::PSDM, Rect::new(0, *bottom, width, *top));
    }

    // body labels
    let track = template.vertical_track(0);
    let strap = template.strap_width;
    cell.rect(layer::NWELL_PIN, Rect::centred(track, height, strap, strap));
    cell.label(layer::NWELL_LABEL, "VPB", Point::new(track, height));
    cell.rect(layer::PWELL_PIN, Rect::centred(track, 0, strap, strap));
    cell.label(layer::PWELL_LABEL, "VNB", Point::new(track, 0));
    cell
}

pub fn supply_pins() -> Vec<PinSpec> {
    vec![
        PinSpec::rail("VGND", Use::Ground),
        PinSpec::new("VNB", Direction::Inout, Use::Ground),
        PinSpec::new("VPB", Direction::Inout, Use::Power),
        PinSpec::rail("VPWR", Use::Power),
    ]
}

/// Draws a signal pin on the template's pin layer and labels it at a point of its shape.
pub fn signal(template: &Template, cell: &mut Cell, net: &str, shape: Rect, at: Point) {
    pin(cell, net, template.pin_layer.carrier, &[shape], at);
}

/// Draws one piece of a pin on a routing layer and on its pin layer, and labels it at a point inside.
pub fn pin(cell: &mut Cell, net: &str, carrier: Layer, rects: &[Rect], at: Point) {
    let metal = layer::pin_layer_of_carrier(carrier).filter(|metal| metal.routing).expect("signal pins are drawn on a routing layer");
    assert!(rects.iter().any(|rect| rect.contains_point(at)), "{net}: label off its piece");
    for rect in rects {
        cell.rect(metal.carrier, *rect).rect(metal.pin, *rect);
    }
    cell.label(metal.label, net, at);
}

#[derive(Debug, PartialEq, Eq, thiserror::Error)]
pub enum RowFit {
    #[error("width {width} nm is not a positive whole number of {site} nm sites")]
    PartSite { width: Nm, site: Nm },
    #[error("{sites} sites do not fit between two taps, which leave {room} sites every {every}")]
    PastTaps { sites: i64, room: i64, every: i64 },
}

/// Sites that a logic cell takes in the row, if it fills whole sites and fits between two taps of the
/// template's policy.
pub fn sites_between_taps(template: &Template, width: Nm, tap_width: Nm) -> Result<i64, RowFit> {
    let site = template.site_width;
    if width <= 0 || width % site != 0 {
        return Err(RowFit::PartSite { width, site });
    }
    if tap_width <= 0 || tap_width % site != 0 {
        return Err(RowFit::PartSite { width: tap_width, site });
    }
    let sites = width / site;
    let room = template.tap_every_sites - tap_width / site;
    if sites > room {
        return Err(RowFit::PastTaps { sites, room, every: template.tap_every_sites });
    }
    Ok(sites)
}

/// A square of the given side centred on a point.
pub fn square(x: Nm, y: Nm, side: Nm) -> Rect {
    Rect::centred(x, y, side, side)
}
