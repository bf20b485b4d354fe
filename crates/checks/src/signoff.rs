use std::path::Path;

use serde_json::Value;
use sha2::{Digest, Sha256};

use crate::verdict::Verdict;
use crate::Context;

/// What `signoff run` left for this library.
#[derive(Clone, Debug)]
pub enum Report {
    /// The manifest names no report: sign-off cannot judge the library
    None,
    Missing(String),
    Unreadable(String),
    Read { path: String, verdict: String, checks: serde_json::Map<String, Value>, inputs: serde_json::Map<String, Value> },
}

fn normal(path: &str) -> &str {
    path.trim_start_matches("./")
}

/// The sha256 of a file in hex, as the report lists its inputs.
pub fn digest(path: &Path) -> Result<String, String> {
    let bytes = std::fs::read(path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
    Ok(Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect())
}

impl Report {
    pub fn load(path: Option<&Path>) -> Report {
        let Some(path) = path else { return Report::None };
        let shown = path.display().to_string();
        if !path.exists() {
            return Report::Missing(shown);
        }
        let text = match std::fs::read_to_string(path) {
            Ok(text) => text,
            Err(error) => return Report::Unreadable(format!("cannot read {shown}: {error}")),
        };
        let value: Value = match serde_json::from_str(&text) {
            Ok(value) => value,
            Err(error) => return Report::Unreadable(format!("{shown} is not JSON: {error}")),
        };
        let verdict = value.get("verdict").and_then(Value::as_str);
        let checks = value.get("checks").and_then(Value::as_object);
        let inputs = value.get("inputs").and_then(Value::as_object);
        match (verdict, checks, inputs) {
            (Some(verdict), Some(checks), Some(inputs)) => Report::Read { path: shown, verdict: verdict.into(), checks: checks.clone(), inputs: inputs.clone() },
            _ => Report::Unreadable(format!("{shown} has no verdict, checks or inputs")),
        }
    }

    pub fn describe(&self) -> String {
        match self {
            Report::None => "no sign-off report for this library".into(),
            Report::Missing(path) => format!("{path} does not exist"),
            Report::Unreadable(error) => error.clone(),
            Report::Read { path, verdict, .. } => format!("{path}, verdict {verdict}"),
        }
    }

    /// Whether the report judged these very files: each must be among its inputs with the sha256 it has now.
    pub fn fresh(&self, views: &[String]) -> Result<(), String> {
        let Report::Read { path, inputs, .. } = self else { return Ok(()) };
        for view in views {
            let judged = inputs.iter().find(|(input, _)| normal(input) == normal(view)).and_then(|(_, digest)| digest.as_str());
            let Some(judged) = judged else {
                return Err(format!("{path} did not read {view}"));
            };
            if digest(Path::new(view))? != judged {
                return Err(format!("{path} judged another {view} (its sha256 differs); run signoff again"));
            }
        }
        Ok(())
    }
}

/// A check of `signoff run` as a verdict for one cell: its items named for the cell and those of the whole
/// library (names that do not start with the library's cell prefix, such as the abutment rows). `fresh` says
/// whether the report judged the library's views as they are now; where it did not, nothing is taken.
pub fn taken(context: &Context, report: &Report, fresh: &Result<(), String>, cell: &str, signoff_check: &str, name: &str) -> Verdict {
    let mut verdict = Verdict::new(&context.library, cell, name);
    verdict.source = "signoff".into();
    let (path, checks) = match report {
        Report::None => return verdict.not_run("signoff run cannot judge this library, and the kit's own version is not built yet"),
        Report::Missing(path) => return verdict.not_run(format!("taken from signoff run, and {path} does not exist")),
        Report::Unreadable(error) => {
            verdict.fail(error.clone());
            return verdict;
        }
        Report::Read { path, checks, .. } => (path, checks),
    };
    if let Err(stale) = fresh {
        return verdict.not_run(stale.clone());
    }
    verdict.readers.insert("report".into(), path.clone());
    let Some(check) = checks.get(signoff_check) else {
        verdict.fail(format!("{path} has no check {signoff_check}"));
        return verdict;
    };
    let status = check.get("status").and_then(Value::as_str).unwrap_or("(no status)");
    if !["pass", "open", "fail"].contains(&status) {
        verdict.fail(format!("signoff {signoff_check} has status {status}"));
        return verdict;
    }
    let Some(items) = check.get("items").and_then(Value::as_array) else {
        verdict.fail(format!("{path} has no items of check {signoff_check}"));
        return verdict;
    };

    let prefix = format!("{}__", context.library);
    let own = format!("{cell}/");
    let mut counted = 0;
    for item in items {
        let item_name = item.get("name").and_then(Value::as_str).unwrap_or("");
        if !(item_name == cell || item_name.starts_with(&own) || !item_name.starts_with(&prefix)) {
            continue;
        }
        counted += 1;
        let status = item.get("status").and_then(Value::as_str).unwrap_or("(no status)");
        if status != "pass" {
            let text = item.get("text").and_then(Value::as_str).unwrap_or("");
            verdict.fail(format!("signoff {signoff_check} {item_name}: {status}: {text}"));
        }
    }
    verdict.measure("items", counted as f64);
    if counted == 0 {
        verdict.fail(format!("{path} holds no {signoff_check} item for {cell}"));
    }
    verdict
}

#[cfg(test)]
mod tests {
    use super::*;

    fn context() -> Context {
        Context { library: "lr_sc".into(), template: Err("unused".into()), technology: Err("unused".into()), mag_tech: "sky130A".into(), mag_lambda_nm: 10, rows: Vec::new() }
    }

    fn report(items: &str) -> Report {
        let text = format!("{{\"verdict\": \"OPEN\", \"checks\": {{\"lef\": {{\"status\": \"open\", \"items\": {items}}}}}}}");
        let Value::Object(root) = serde_json::from_str::<Value>(&text).unwrap() else { unreachable!() };
        Report::Read { path: "report.json".into(), verdict: "OPEN".into(), checks: root["checks"].as_object().unwrap().clone(), inputs: serde_json::Map::new() }
    }

    #[test]
    fn items_of_the_cell_and_of_the_library_count() {
        let found = report(r#"[{"name": "lr_sc__inv_1/size", "status": "pass"}, {"name": "lr_sc__buf_2", "status": "error"}, {"name": "rows_2.38um", "status": "pass"}, {"name": "lr_sc__inv_12/size", "status": "fail"}]"#);
        let verdict = taken(&context(), &found, &Ok(()), "lr_sc__inv_1", "lef", "lef.gds");
        assert_eq!(verdict.status, crate::Status::Pass, "{:?}", verdict.reason);
        assert_eq!(verdict.measured["items"], 2.0);
        let failing = report(r#"[{"name": "lr_sc__inv_1/pins", "status": "fail", "text": "pin A outside its shape"}]"#);
        let verdict = taken(&context(), &failing, &Ok(()), "lr_sc__inv_1", "lef", "lef.gds");
        assert_eq!(verdict.reason.unwrap(), "signoff lef lr_sc__inv_1/pins: fail: pin A outside its shape");
    }

    #[test]
    fn missing_report_section_or_item_fails_and_no_report_is_not_run() {
        let verdict = taken(&context(), &report("[]"), &Ok(()), "lr_sc__inv_1", "lef", "lef.gds");
        assert!(verdict.reason.unwrap().contains("holds no lef item"));
        let verdict = taken(&context(), &report("[]"), &Ok(()), "lr_sc__inv_1", "abutment", "abutment.drc");
        assert!(verdict.reason.unwrap().contains("has no check abutment"));
        let verdict = taken(&context(), &Report::Missing("r.json".into()), &Ok(()), "lr_sc__inv_1", "lef", "lef.gds");
        assert_eq!(verdict.status, crate::Status::NotRun);
        let folder = tempfile::tempdir().unwrap();
        let garbled = folder.path().join("report.json");
        std::fs::write(&garbled, "{\"verdict\": ").unwrap();
        assert!(matches!(Report::load(Some(&garbled)), Report::Unreadable(_)));
        assert!(matches!(Report::load(Some(&folder.path().join("none.json"))), Report::Missing(_)));
    }

    #[test]
    fn result_for_other_views_is_not_taken() {
        let folder = tempfile::tempdir().unwrap();
        let view = folder.path().join("cell.gds");
        std::fs::write(&view, "abc").unwrap();
        let shown = view.display().to_string();
        // sha256 of "abc"
        let abc = "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad";
        assert_eq!(digest(&view).unwrap(), abc);
        let Report::Read { path, verdict, checks, .. } = report(r#"[{"name": "lr_sc__inv_1/size", "status": "pass"}]"#) else { unreachable!() };
        let mut inputs = serde_json::Map::new();
        inputs.insert(format!("./{shown}"), Value::String(abc.into()));
        let read = Report::Read { path: path.clone(), verdict: verdict.clone(), checks: checks.clone(), inputs };
        assert_eq!(read.fresh(std::slice::from_ref(&shown)), Ok(()));
        std::fs::write(&view, "abd").unwrap();
        let stale = read.fresh(std::slice::from_ref(&shown));
        assert!(stale.clone().unwrap_err().contains("sha256 differs"));
        let found = taken(&context(), &read, &stale, "lr_sc__inv_1", "lef", "lef.gds");
        assert_eq!(found.status, crate::Status::NotRun);
        let unread = Report::Read { path, verdict, checks, inputs: serde_json::Map::new() };
        assert!(unread.fresh(&[shown]).unwrap_err().contains("did not read"));
    }

    #[test]
    fn items_of_other_cells_only_are_left_out() {
        // a library item whose name holds a cell's name inside it still counts
        let found = report(r#"[{"name": "abut_lr_sc__inv_1_lr_sc__tap_1", "status": "fail"}, {"name": "lr_sc__inv_1.size", "status": "fail"}]"#);
        let verdict = taken(&context(), &found, &Ok(()), "lr_sc__tap_1", "lef", "lef.gds");
        assert_eq!(verdict.status, crate::Status::Fail);
        assert_eq!(verdict.measured["items"], 1.0);
    }

    #[test]
    fn check_in_error_fails() {
        let text = r#"{"verdict": "FAIL", "checks": {"abutment": {"status": "error", "items": [{"name": "rows_2.38um", "status": "pass"}]}}}"#;
        let Value::Object(root) = serde_json::from_str::<Value>(text).unwrap() else { unreachable!() };
        let read = Report::Read { path: "report.json".into(), verdict: "FAIL".into(), checks: root["checks"].as_object().unwrap().clone(), inputs: serde_json::Map::new() };
        let verdict = taken(&context(), &read, &Ok(()), "lr_sc__inv_1", "abutment", "abutment.drc");
        assert_eq!(verdict.reason.unwrap(), "signoff abutment has status error");
    }
}
