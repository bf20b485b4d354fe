use std::collections::BTreeMap;

use geometry::shape::{microns, Rect};
use serde::Serialize;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum Status {
    Pass,
    Fail,
    NotRun,
}

impl Status {
    pub fn word(self) -> &'static str {
        match self {
            Status::Pass => "pass",
            Status::Fail => "fail",
            Status::NotRun => "not run",
        }
    }
}

/// Where a finding lies, in um in the cell's own coordinates.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Place {
    pub view: String,
    pub layer: String,
    #[serde(rename = "box_um")]
    pub area: [f64; 4],
    pub what: String,
}

impl Place {
    pub fn new(view: &str, layer: &str, rect: Rect, what: impl Into<String>) -> Place {
        Place { view: view.into(), layer: layer.into(), area: [microns(rect.x0), microns(rect.y0), microns(rect.x1), microns(rect.y1)], what: what.into() }
    }

    pub fn point(view: &str, layer: &str, x: f64, y: f64, what: impl Into<String>) -> Place {
        Place { view: view.into(), layer: layer.into(), area: [x, y, x, y], what: what.into() }
    }
}

/// The judgement of one check on one cell.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Verdict {
    pub library: String,
    pub cell: String,
    pub check: String,
    pub status: Status,
    /// The first failure, or why the check did not run
    pub reason: Option<String>,
    pub measured: BTreeMap<String, f64>,
    pub limit: BTreeMap<String, f64>,
    pub places: Vec<Place>,
    /// The reader of each view the check used
    pub readers: BTreeMap<String, String>,
    /// "lucidrows", or "signoff" for a result taken from its report
    pub source: String,
    /// The key of the pending row that holds this failure open, word for word
    pub pending: Option<String>,
}

impl Verdict {
    pub fn new(library: &str, cell: &str, check: &str) -> Verdict {
        Verdict {
            library: library.into(),
            cell: cell.into(),
            check: check.into(),
            status: Status::Pass,
            reason: None,
            measured: BTreeMap::new(),
            limit: BTreeMap::new(),
            places: Vec::new(),
            readers: BTreeMap::new(),
            source: "lucidrows".into(),
            pending: None,
        }
    }

    /// Marks the verdict failed, keeping the first reason.
    pub fn fail(&mut self, reason: impl Into<String>) {
        if self.status != Status::Fail {
            self.status = Status::Fail;
            self.reason = Some(reason.into());
        }
    }

    pub fn not_run(mut self, reason: impl Into<String>) -> Verdict {
        self.status = Status::NotRun;
        self.reason = Some(reason.into());
        self
    }

    pub fn measure(&mut self, name: &str, value: f64) {
        self.measured.insert(name.into(), value);
    }

    pub fn bound(&mut self, name: &str, value: f64) {
        self.limit.insert(name.into(), value);
    }

    /// The line that the summary and the console print for a failure; one held open by a pending row says so.
    pub fn line(&self) -> String {
        let word = if self.pending.is_some() { "OPEN" } else { "FAIL" };
        let mut line = format!("{word} {} {}: {}", self.check, self.cell, self.reason.as_deref().unwrap_or("no reason given"));
        if let Some(key) = &self.pending {
            line += &format!(" (pending row {key})");
        }
        line
    }

    /// The words a pending row's reason must hold to keep this failure open.
    pub fn pending_words(&self) -> String {
        format!("{} {}: {}", self.check, self.cell, self.reason.as_deref().unwrap_or(""))
    }
}

/// The input a check needs, or a failed verdict that names why it is missing.
pub fn needs<'a, T>(verdict: &mut Verdict, input: &'a Result<T, String>) -> Option<&'a T> {
    match input {
        Ok(found) => Some(found),
        Err(error) => {
            verdict.fail(error.clone());
            None
        }
    }
}

/// Square nanometres as um2.
pub fn um2(area: i128) -> f64 {
    area as f64 / 1e6
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn first_reason_stays() {
        let mut verdict = Verdict::new("lr_sc", "lr_sc__inv_1", "grid.width");
        verdict.fail("first");
        verdict.fail("second");
        assert_eq!(verdict.line(), "FAIL grid.width lr_sc__inv_1: first");
    }

    #[test]
    fn json_names_every_field() {
        let mut verdict = Verdict::new("lr_sc", "lr_sc__inv_1", "wells.edges");
        verdict.places.push(Place::new("gds", "nwell", Rect::new(-190, 1030, 1570, 1035), "extra"));
        let text = serde_json::to_string(&verdict).unwrap();
        for field in ["\"library\":\"lr_sc\"", "\"status\":\"pass\"", "\"box_um\":[-0.19,1.03,1.57,1.035]", "\"source\":\"lucidrows\"", "\"measured\":{}", "\"limit\":{}", "\"readers\":{}"] {
            assert!(text.contains(field), "{field} in {text}");
        }
        assert!(serde_json::to_string(&Status::NotRun).unwrap().contains("not_run"));
    }
}
