//! Layout generators of the lr_sc cells, drawn on the row template.

pub mod fill;
pub mod inv;
pub mod row;
pub mod rules;
pub mod st;
pub mod staoi21;
pub mod tap;

use geometry::Template;

pub use row::Drawn;

pub type Generator = fn(&Template) -> Drawn;

/// Every cell that has a generator, in library order.
pub const GENERATORS: &[(&str, Generator)] = &[
    ("lr_sc__inv_1", inv::inv_1),
    ("lr_sc__tap_1", tap::tap_1),
    ("lr_sc__fill_1", fill::fill_1),
    ("lr_sc__fill_2", fill::fill_2),
    ("lr_sc__fill_4", fill::fill_4),
    ("lr_sc__fill_8", fill::fill_8),
    ("lr_sc__stinv_1", st::stinv_1),
    ("lr_sc__stinvhg_1", st::stinvhg_1),
    ("lr_sc__staoi21_1", staoi21::staoi21_1),
];

pub fn generator(name: &str) -> Option<Generator> {
    GENERATORS.iter().find(|(cell, _)| *cell == name).map(|(_, generate)| *generate)
}

#[cfg(test)]
mod tests {
    use super::*;
    use geometry::{gds, layer, lef};

    fn template() -> Template {
        Template::parse(include_str!("../../../template/lr_sc.toml"), "lr_sc.toml").unwrap()
    }

    #[test]
    fn every_cell_fills_whole_sites_of_the_row() {
        let template = template();
        for (name, generate) in GENERATORS {
            let drawn = generate(&template);
            assert_eq!(drawn.cell.name, *name);
            assert_eq!(drawn.cell.width() % template.site_width, 0, "{name}");
            assert_eq!(drawn.cell.height(), template.height, "{name}");
            assert_eq!(drawn.cell.rects_on(layer::AREAID_SC), vec![drawn.cell.boundary], "{name}");
        }
    }

    #[test]
    fn every_cell_writes_on_grid_with_a_whole_abstract() {
        let template = template();
        for (name, generate) in GENERATORS {
            let drawn = generate(&template);
            gds::library(name, std::slice::from_ref(&drawn.cell), &template.grid).unwrap();
            let view = lef::Abstract { cell: &drawn.cell, class: drawn.class, site: &template.site, symmetry: drawn.symmetry, pins: drawn.pins.clone() };
            lef::macro_text(&view, "test", &template.grid).unwrap();
        }
    }

    #[test]
    fn signal_metal_keeps_clear_of_the_sides() {
        let template = template();
        for (name, generate) in GENERATORS {
            let drawn = generate(&template);
            let width = drawn.cell.width();
            let straps = template.strap_width / 2;
            for rect in drawn.cell.rects_on(layer::LI1) {
                let is_strap = rect.x0 == 0 && rect.x1 == width && (rect.y1 <= straps || rect.y0 >= template.height - straps);
                if !is_strap {
                    assert!(rect.x0 >= template.drawn_budget().side_margin_li1 && width - rect.x1 >= template.drawn_budget().side_margin_li1, "{name}: {rect:?}");
                }
            }
            for rect in drawn.cell.rects_on(layer::DIFF).into_iter().chain(drawn.cell.rects_on(layer::TAP)) {
                assert!(rect.x0 >= template.drawn_budget().side_margin_diffusion && width - rect.x1 >= template.drawn_budget().side_margin_diffusion, "{name}: {rect:?}");
            }
        }
    }

    #[test]
    fn inverter_meets_its_area_goal_of_three_sites() {
        let drawn = inv::inv_1(&template());
        assert_eq!(drawn.cell.width(), 1380);
        assert!(drawn.cell.area_um2() <= 3.2845);
    }

    #[test]
    fn fills_are_their_sites_wide_with_no_devices() {
        let template = template();
        for (generate, sites) in [(fill::fill_1 as Generator, 1), (fill::fill_2, 2), (fill::fill_4, 4), (fill::fill_8, 8)] {
            let drawn = generate(&template);
            assert_eq!(drawn.cell.width(), sites * template.site_width, "{}", drawn.cell.name);
            assert_eq!(drawn.class, "CORE SPACER");
            for layer in [layer::DIFF, layer::TAP, layer::POLY, layer::LICON1] {
                assert!(drawn.cell.rects_on(layer).is_empty(), "{}: {layer:?}", drawn.cell.name);
            }
        }
    }

    #[test]
    fn every_logic_cell_fits_between_two_taps() {
        let template = template();
        let tap = tap::tap_1(&template).cell.width();
        for (name, generate) in GENERATORS {
            let drawn = generate(&template);
            if drawn.class == "CORE" {
                let sites = row::sites_between_taps(&template, drawn.cell.width(), tap).unwrap_or_else(|error| panic!("{name}: {error}"));
                assert!(sites * template.site_width == drawn.cell.width(), "{name}");
            }
        }
        assert_eq!(row::sites_between_taps(&template, st::stinv_1(&template).cell.width(), tap), Ok(7));
        assert_eq!(row::sites_between_taps(&template, st::stinvhg_1(&template).cell.width(), tap), Ok(28));
        assert_eq!(row::sites_between_taps(&template, staoi21::staoi21_1(&template).cell.width(), tap), Ok(15));
    }

    #[test]
    fn a_cell_one_site_past_the_tap_room_does_not_fit() {
        let template = template();
        let site = template.site_width;
        assert_eq!(row::sites_between_taps(&template, 31 * site, site), Ok(31));
        assert_eq!(row::sites_between_taps(&template, 32 * site, site), Err(row::RowFit::PastTaps { sites: 32, room: 31, every: 32 }));
        assert_eq!(row::sites_between_taps(&template, 31 * site, 2 * site), Err(row::RowFit::PastTaps { sites: 31, room: 30, every: 32 }));
    }

    #[test]
    fn a_width_off_the_site_grid_does_not_fit() {
        let template = template();
        let site = template.site_width;
        assert!(matches!(row::sites_between_taps(&template, 7 * site + 5, site), Err(row::RowFit::PartSite { .. })));
        assert!(matches!(row::sites_between_taps(&template, 7 * site - 5, site), Err(row::RowFit::PartSite { .. })));
        assert!(matches!(row::sites_between_taps(&template, 0, site), Err(row::RowFit::PartSite { .. })));
        assert!(matches!(row::sites_between_taps(&template, -site, site), Err(row::RowFit::PartSite { .. })));
        assert!(matches!(row::sites_between_taps(&template, site, 0), Err(row::RowFit::PartSite { .. })));
    }

    #[test]
    fn aoi21_pins_hold_two_track_crossings_each() {
        let template = template();
        let drawn = staoi21::staoi21_1(&template);
        let (pins, _) = lef::pins(&drawn.cell).unwrap();
        for name in ["A1", "A2", "B", "Y"] {
            let pin = pins.iter().find(|pin| pin.name == name).unwrap();
            let mut crossings = 0;
            for column in 0..drawn.cell.width() / template.site_width {
                for row in 0..template.pitches {
                    let landing = geometry::Rect::centred(template.vertical_track(column), template.horizontal_track(row), rules::MCON, rules::MCON);
                    if pin.ports.iter().any(|(_, shape)| shape.rects().iter().any(|rect| rect.contains(&landing))) {
                        crossings += 1;
                    }
                }
            }
            assert!(crossings >= 2, "{name}: {crossings} track crossings");
        }
    }

    #[test]
    fn unknown_cell_has_no_generator() {
        assert!(generator("nokit__inv_1").is_none());
        assert!(generator("lr_sc__tap_1").is_some());
    }
}
