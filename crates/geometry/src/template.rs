use std::path::Path;

use serde::Deserialize;

use crate::layer::{self, Layer, PinLayer};
use crate::shape::Nm;

#[derive(Debug, thiserror::Error)]
pub enum TemplateError {
    #[error("cannot read template {path}: {source}")]
    Read { path: String, source: std::io::Error },
    #[error("template {path} is not valid TOML: {message}")]
    Garbled { path: String, message: String },
    #[error("template {path}: key {key} is missing")]
    Missing { path: String, key: String },
    #[error("template {path}: key {key} must be {expected}")]
    Kind { path: String, key: String, expected: &'static str },
    #[error("template {path}: key {key} = {value} um is off the {grid} um grid")]
    OffGrid { path: String, key: String, value: f64, grid: f64 },
    #[error("template {path}: key {key}: {message}")]
    Value { path: String, key: String, message: String },
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum OffGrid {
    Refuse,
    Snap,
}

/// The manufacturing grid and what a writer does with a coordinate off it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Grid {
    pub step: Nm,
    pub off_grid: OffGrid,
}

#[derive(Debug, PartialEq, Eq, thiserror::Error)]
#[error("coordinate {value} nm is off the {step} nm grid")]
pub struct OffGridError {
    pub value: Nm,
    pub step: Nm,
}

impl Grid {
    pub fn apply(&self, value: Nm) -> Result<Nm, OffGridError> {
        let rest = value.rem_euclid(self.step);
        if rest == 0 {
            return Ok(value);
        }
        match self.off_grid {
            OffGrid::Refuse => Err(OffGridError { value, step: self.step }),
            OffGrid::Snap => Ok(if 2 * rest >= self.step { value - rest + self.step } else { value - rest }),
        }
    }
}

/// Implant and well edges of one cell class, in y from the cell's bottom edge.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct WellPlan {
    pub nwell: (Nm, Nm),
    pub side_overhang: Nm,
    pub nsdm: Vec<(Nm, Nm)>,
    pub psdm: Vec<(Nm, Nm)>,
}

/// The vertical budget of a logic cell, bottom up.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Budget {
    pub nfet_diffusion: (Nm, Nm),
    pub poly_contact_band: (Nm, Nm),
    pub pfet_diffusion_bottom: Nm,
    pub pfet_diffusion_top_max: Nm,
    pub poly_end_margin: Nm,
    pub side_margin_diffusion: Nm,
    pub side_margin_poly: Nm,
    pub side_margin_li1: Nm,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Template {
    pub name: String,
    pub grid: Grid,
    pub height: Nm,
    pub pitches: i64,
    pub site: String,
    pub site_width: Nm,
    pub vertical_tracks: (Nm, Nm),
    pub horizontal_tracks: (Nm, Nm),
    pub rail_layer: PinLayer,
    pub rail_width: Nm,
    pub strap_layer: Layer,
    pub strap_width: Nm,
    pub pin_layer: PinLayer,
    pub hit_points: i64,
    pub logic: WellPlan,
    pub tap: WellPlan,
    pub areaid_layer: Layer,
    pub tap_cell: String,
    pub tap_every_sites: i64,
    pub tap_reach: Nm,
    /// The generators' vertical budget; a template of a library that we did not draw states none
    pub budget: Option<Budget>,
}

struct Reader<'a> {
    path: &'a str,
    root: toml::Table,
    grid_step: Nm,
}

impl<'a> Reader<'a> {
    fn value(&self, key: &str) -> Result<&toml::Value, TemplateError> {
        let mut table = &self.root;
        let parts: Vec<&str> = key.split('.').collect();
        for (index, part) in parts.iter().enumerate() {
            let value = table.get(*part).ok_or_else(|| TemplateError::Missing { path: self.path.into(), key: key.into() })?;
            if index + 1 == parts.len() {
                return Ok(value);
            }
            table = value.as_table().ok_or_else(|| TemplateError::Kind { path: self.path.into(), key: parts[..=index].join("."), expected: "a table" })?;
        }
        unreachable!("split gives at least one part")
    }

    fn text(&self, key: &str) -> Result<String, TemplateError> {
        self.value(key)?.as_str().map(str::to_owned).ok_or_else(|| TemplateError::Kind { path: self.path.into(), key: key.into(), expected: "a string" })
    }

    fn layer(&self, key: &str) -> Result<Layer, TemplateError> {
        let name = self.text(key)?;
        layer::by_name(&name).ok_or_else(|| TemplateError::Value { path: self.path.into(), key: key.into(), message: format!("'{name}' is not a layer of the kit's table") })
    }

    /// A metal that carries pins and wires, with its pin and label purposes.
    fn routing_layer(&self, key: &str) -> Result<PinLayer, TemplateError> {
        let found = self.layer(key)?;
        layer::pin_layer_of_carrier(found)
            .filter(|pin| pin.routing)
            .ok_or_else(|| TemplateError::Value { path: self.path.into(), key: key.into(), message: format!("{} is not a routing metal", found.name) })
    }

    fn integer(&self, key: &str) -> Result<i64, TemplateError> {
        let value = self.value(key)?.as_integer().ok_or_else(|| TemplateError::Kind { path: self.path.into(), key: key.into(), expected: "an integer" })?;
        if value <= 0 {
            return Err(TemplateError::Value { path: self.path.into(), key: key.into(), message: format!("{value} is not a positive count") });
        }
        Ok(value)
    }

    fn float(&self, key: &str) -> Result<f64, TemplateError> {
        match self.value(key)? {
            toml::Value::Float(value) => Ok(*value),
            toml::Value::Integer(value) => Ok(*value as f64),
            _ => Err(TemplateError::Kind { path: self.path.into(), key: key.into(), expected: "a number in um" }),
        }
    }

    /// A length in um, which must sit on the grid to within a float's rounding.
    fn on_grid(&self, key: &str, microns: f64) -> Result<Nm, TemplateError> {
        let nanometres = (microns * 1000.0).round();
        if (microns * 1000.0 - nanometres).abs() > 1e-6 || (nanometres as Nm).rem_euclid(self.grid_step) != 0 {
            return Err(TemplateError::OffGrid { path: self.path.into(), key: key.into(), value: microns, grid: self.grid_step as f64 / 1000.0 });
        }
        Ok(nanometres as Nm)
    }

    fn length(&self, key: &str) -> Result<Nm, TemplateError> {
        self.on_grid(key, self.float(key)?)
    }

    fn span_of(&self, key: &str, value: &toml::Value) -> Result<(Nm, Nm), TemplateError> {
        let shape = || TemplateError::Kind { path: self.path.into(), key: key.into(), expected: "a list [bottom, top] in um" };
        let list = value.as_array().filter(|list| list.len() == 2).ok_or_else(shape)?;
        let mut ends = [0; 2];
        for (end, item) in ends.iter_mut().zip(list) {
            let microns = match item {
                toml::Value::Float(value) => *value,
                toml::Value::Integer(value) => *value as f64,
                _ => return Err(shape()),
            };
            *end = self.on_grid(key, microns)?;
        }
        if ends[0] >= ends[1] {
            return Err(TemplateError::Value { path: self.path.into(), key: key.into(), message: "bottom must lie below top".into() });
        }
        Ok((ends[0], ends[1]))
    }

    fn span(&self, key: &str) -> Result<(Nm, Nm), TemplateError> {
        self.span_of(key, self.value(key)?)
    }

    fn spans(&self, key: &str) -> Result<Vec<(Nm, Nm)>, TemplateError> {
        let list = self.value(key)?.as_array().ok_or_else(|| TemplateError::Kind { path: self.path.into(), key: key.into(), expected: "a list of [bottom, top] spans" })?;
        list.iter().enumerate().map(|(index, item)| self.span_of(&format!("{key}.{index}"), item)).collect()
    }

    fn budget(&self) -> Result<Budget, TemplateError> {
        Ok(Budget {
            nfet_diffusion: self.span("budget.nfet_diffusion_um")?,
            poly_contact_band: self.span("budget.poly_contact_band_um")?,
            pfet_diffusion_bottom: self.length("budget.pfet_diffusion_bottom_um")?,
            pfet_diffusion_top_max: self.length("budget.pfet_diffusion_top_max_um")?,
            poly_end_margin: self.length("budget.poly_end_margin_um")?,
            side_margin_diffusion: self.length("budget.side_margin_diffusion_um")?,
            side_margin_poly: self.length("budget.side_margin_poly_um")?,
            side_margin_li1: self.length("budget.side_margin_li1_um")?,
        })
    }

    fn wells(&self, class: &str) -> Result<WellPlan, TemplateError> {
        Ok(WellPlan {
            nwell: self.span(&format!("wells.{class}.nwell_um"))?,
            side_overhang: self.length("wells.side_overhang_um")?,
            nsdm: self.spans(&format!("wells.{class}.nsdm_um"))?,
            psdm: self.spans(&format!("wells.{class}.psdm_um"))?,
        })
    }
}

impl Template {
    pub fn load(path: impl AsRef<Path>) -> Result<Template, TemplateError> {
        let path = path.as_ref();
        let shown = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|source| TemplateError::Read { path: shown.clone(), source })?;
        Template::parse(&text, &shown)
    }

    pub fn parse(text: &str, path: &str) -> Result<Template, TemplateError> {
        let root: toml::Table = text.parse().map_err(|error: toml::de::Error| TemplateError::Garbled { path: path.into(), message: error.message().to_owned() })?;
        let mut reader = Reader { path, root, grid_step: 1 };
        let grid_microns = reader.float("grid.manufacturing_um")?;
        let step = (grid_microns * 1000.0).round() as Nm;
        if step <= 0 || (grid_microns * 1000.0 - step as f64).abs() > 1e-6 {
            return Err(TemplateError::Value { path: path.into(), key: "grid.manufacturing_um".into(), message: format!("{grid_microns} is not a whole number of nanometres") });
        }
        reader.grid_step = step;
        let off_grid = match reader.text("grid.off_grid")?.as_str() {
            "refuse" => OffGrid::Refuse,
            "snap" => OffGrid::Snap,
            other => return Err(TemplateError::Value { path: path.into(), key: "grid.off_grid".into(), message: format!("'{other}' is neither 'refuse' nor 'snap'") }),
        };

        let template = Template {
            name: reader.text("name")?,
            grid: Grid { step, off_grid },
            height: reader.length("row.height_um")?,
            pitches: reader.integer("row.pitches")?,
            site: reader.text("row.site")?,
            site_width: reader.length("row.site_width_um")?,
            vertical_tracks: (reader.length("tracks.vertical_offset_um")?, reader.length("tracks.vertical_pitch_um")?),
            horizontal_tracks: (reader.length("tracks.horizontal_offset_um")?, reader.length("tracks.horizontal_pitch_um")?),
            rail_layer: reader.routing_layer("rails.layer")?,
            rail_width: reader.length("rails.width_um")?,
            strap_layer: reader.routing_layer("rails.strap_layer")?.carrier,
            strap_width: reader.length("rails.strap_width_um")?,
            pin_layer: reader.routing_layer("pins.layer")?,
            hit_points: reader.integer("pins.hit_points")?,
            logic: reader.wells("logic")?,
            tap: reader.wells("tap")?,
            areaid_layer: reader.layer("areaid.layer")?,
            tap_cell: reader.text("taps.cell")?,
            tap_every_sites: reader.integer("taps.every_sites")?,
            tap_reach: reader.length("taps.reach_um")?,
            budget: if reader.root.contains_key("budget") { Some(reader.budget()?) } else { None },
        };
        template.consistent(path)?;
        Ok(template)
    }

    fn consistent(&self, path: &str) -> Result<(), TemplateError> {
        let fail = |key: &str, message: String| Err(TemplateError::Value { path: path.into(), key: key.into(), message });
        if self.height % self.pitches != 0 {
            return fail("row.pitches", format!("height {} nm is not a whole number of pitches", self.height));
        }
        if self.height % self.horizontal_tracks.1 != 0 || self.height / self.horizontal_tracks.1 != self.pitches {
            return fail("tracks.horizontal_pitch_um", format!("{} pitches of it do not make the height", self.pitches));
        }
        if self.vertical_tracks.1 != self.site_width {
            return fail("tracks.vertical_pitch_um", "must equal the site width".into());
        }
        for class in [&self.logic, &self.tap] {
            if class.nwell.0 >= self.height {
                return fail("wells", "nwell starts above the cell".into());
            }
        }
        if let Some(budget) = &self.budget {
            if budget.pfet_diffusion_top_max > self.height - budget.poly_end_margin {
                return fail("budget.pfet_diffusion_top_max_um", "leaves no room for the poly end".into());
            }
        }
        Ok(())
    }

    /// The generators' budget. `lucidrows draw` refuses a template without one before any generator runs.
    pub fn drawn_budget(&self) -> &Budget {
        self.budget.as_ref().expect("a template that generators draw on states its [budget]")
    }

    /// The width of a cell of this many sites.
    pub fn sites(&self, count: i64) -> Nm {
        self.site_width * count
    }

    pub fn vertical_track(&self, index: i64) -> Nm {
        self.vertical_tracks.0 + index * self.vertical_tracks.1
    }

    pub fn horizontal_track(&self, index: i64) -> Nm {
        self.horizontal_tracks.0 + index * self.horizontal_tracks.1
    }

}

#[cfg(test)]
mod tests {
    use super::*;

    const TEMPLATE: &str = include_str!("../../../template/lr_sc.toml");

    #[test]
    fn committed_template_reads() {
        let template = Template::parse(TEMPLATE, "lr_sc.toml").unwrap();
        assert_eq!(template.height, 2380);
        assert_eq!(template.site_width, 460);
        assert_eq!(template.sites(3), 1380);
        assert_eq!(template.vertical_track(1), 690);
        assert_eq!(template.horizontal_track(6), 2210);
    }

    const KIT: &str = include_str!("../../../template/sky130_fd_sc_hd.toml");

    #[test]
    fn kit_template_reads_without_a_budget() {
        let template = Template::parse(KIT, "sky130_fd_sc_hd.toml").unwrap();
        assert_eq!((template.height, template.pitches, template.site.as_str()), (2720, 8, "unithd"));
        assert_eq!((template.logic.nwell, template.tap.nsdm.len(), template.tap_every_sites), ((1305, 2910), 2, 60));
        assert!(template.budget.is_none());
        assert!(Template::parse(TEMPLATE, "lr_sc.toml").unwrap().budget.is_some());
    }

    #[test]
    fn key_missing_from_the_kit_template_is_named() {
        for (line, key) in [("every_sites = 60\n", "taps.every_sites"), ("height_um = 2.72\n", "row.height_um"), ("psdm_um = [[1.355, 2.91]]\n", "wells.logic.psdm_um")] {
            assert!(KIT.contains(line), "{line}");
            let error = Template::parse(&KIT.replacen(line, "", 1), "sky130_fd_sc_hd.toml").unwrap_err().to_string();
            assert_eq!(error, format!("template sky130_fd_sc_hd.toml: key {key} is missing"));
        }
        // a budget, once stated, must be whole
        let partial = format!("{KIT}\n[budget]\nnfet_diffusion_um = [0.235, 0.655]\n");
        let error = Template::parse(&partial, "sky130_fd_sc_hd.toml").unwrap_err().to_string();
        assert!(error.ends_with("key budget.poly_contact_band_um is missing"), "{error}");
    }

    #[test]
    fn missing_key_is_named() {
        let text = TEMPLATE.replace("width_um = 0.48", "");
        let error = Template::parse(&text, "t.toml").unwrap_err().to_string();
        assert!(error.contains("rails.width_um is missing"), "{error}");
    }

    #[test]
    fn garbled_file_fails() {
        let text = TEMPLATE.replacen("[row]", "[row", 1);
        let error = Template::parse(&text, "t.toml").unwrap_err();
        assert!(matches!(error, TemplateError::Garbled { .. }), "{error}");
        assert!(matches!(Template::parse("", "t.toml"), Err(TemplateError::Missing { .. })));
    }

    #[test]
    fn off_grid_value_names_its_key() {
        let text = TEMPLATE.replace("width_um = 0.48", "width_um = 0.481");
        let error = Template::parse(&text, "t.toml").unwrap_err().to_string();
        assert!(error.contains("rails.width_um") && error.contains("off the 0.005 um grid"), "{error}");
        let text = TEMPLATE.replace("nsdm_um = [[-0.19, 1.125]]", "nsdm_um = [[-0.19, 1.126]]");
        let error = Template::parse(&text, "t.toml").unwrap_err().to_string();
        assert!(error.contains("wells.logic.nsdm_um.0"), "{error}");
    }

    #[test]
    fn unknown_or_unfit_layer_names_its_key() {
        let text = TEMPLATE.replace("layer = \"met1\"", "layer = \"nokit_metal\"");
        let error = Template::parse(&text, "t.toml").unwrap_err().to_string();
        assert!(error.contains("rails.layer: 'nokit_metal' is not a layer"), "{error}");
        let text = TEMPLATE.replace("[pins]\nlayer = \"li1\"", "[pins]\nlayer = \"nwell\"");
        let error = Template::parse(&text, "t.toml").unwrap_err().to_string();
        assert!(error.contains("pins.layer: nwell is not a routing metal"), "{error}");
    }

    #[test]
    fn wrong_type_fails() {
        let text = TEMPLATE.replace("height_um = 2.38", "height_um = \"2.38\"");
        let error = Template::parse(&text, "t.toml").unwrap_err().to_string();
        assert!(error.contains("row.height_um must be a number"), "{error}");
    }

    #[test]
    fn grid_refuses_or_snaps() {
        let refuse = Grid { step: 5, off_grid: OffGrid::Refuse };
        let snap = Grid { step: 5, off_grid: OffGrid::Snap };
        assert_eq!(refuse.apply(235), Ok(235));
        assert_eq!(refuse.apply(236), Err(OffGridError { value: 236, step: 5 }));
        assert_eq!(refuse.apply(-236), Err(OffGridError { value: -236, step: 5 }));
        assert_eq!(snap.apply(236), Ok(235));
        assert_eq!(snap.apply(234), Ok(235));
        assert_eq!(snap.apply(-236), Ok(-235));
        assert_eq!(snap.apply(235), Ok(235));
    }
}
