// `lucidrows check` on a drawn inverter and tap, with a sign-off report that is missing, current or stale: where
// the two checks taken from the report do not run, the command passes alone and fails under --every-check, as
// `make check` runs it.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn lucidrows(out: &Path, arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_lucidrows"))
        .arg("--template")
        .arg(repository().join("template/lr_sc.toml"))
        .arg("--out")
        .arg(out)
        .args(arguments)
        .env_remove("RUST_BACKTRACE")
        .output()
        .unwrap()
}

/// An inverter and a tap drawn into a scratch folder, with a manifest of them whose sign-off report,
/// FOLDER/report.json, is not written yet.
fn drawn_library(folder: &Path) -> PathBuf {
    let out = folder.join("build");
    let drawn = lucidrows(&out, &["draw", "lr_sc__inv_1", "lr_sc__tap_1"]);
    assert!(drawn.status.success(), "{}", String::from_utf8_lossy(&drawn.stderr));
    std::fs::write(folder.join("row.rows"), "u_tap lr_sc__tap_1 0 0 N\nu_inv lr_sc__inv_1 0.46 0 N\n").unwrap();
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let root = repository();
    let manifest = format!(
        r#"name = "lr_sc"
template = "{root}/template/lr_sc.toml"
technology_lef = ["{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef", "{out}/lef/lr_site.lef"]
rows = ["{folder}/row.rows"]
signoff_report = "{folder}/report.json"

[views]
gds = "{out}/gds/{{cell}}.gds"
mag = "{out}/mag/{{cell}}.mag"
mag_tech = "sky130A"
mag_lambda_um = 0.01
lef = "{out}/lef/{{cell}}.lef"
cdl = "{root}/cells/{{cell}}/{{cell}}.cdl"

[views.liberty]
tt_025C_1v80 = "{root}/lib/lr_sc__tt_025C_1v80.lib"

[[cell]]
name = "lr_sc__inv_1"

[[cell]]
name = "lr_sc__tap_1"
wells = "tap"
liberty = false
"#,
        root = root.display(),
        out = out.display(),
        folder = folder.display(),
    );
    let path = folder.join("scratch.toml");
    std::fs::write(&path, manifest).unwrap();
    path
}

/// A report of `signoff run` that passes the lef and abutment checks, with the sha256 of each view it read; the
/// tap's GDS is given another digest where `stale`.
fn write_report(folder: &Path, stale: bool) {
    let out = folder.join("build");
    let mut inputs = Vec::new();
    for cell in ["lr_sc__inv_1", "lr_sc__tap_1"] {
        for (kind, ending) in [("gds", "gds"), ("lef", "lef")] {
            let path = out.join(kind).join(format!("{cell}.{ending}"));
            let mut digest = checks::signoff::digest(&path).unwrap();
            if stale && cell == "lr_sc__tap_1" && kind == "gds" {
                digest = "0".repeat(64);
            }
            inputs.push(format!("\"{}\": \"{digest}\"", path.display()));
        }
    }
    let report = format!(
        r#"{{"verdict": "OPEN", "checks": {{"lef": {{"status": "pass", "items": [{{"name": "lr_sc__inv_1/size", "status": "pass"}}, {{"name": "lr_sc__tap_1/size", "status": "pass"}}]}}, "abutment": {{"status": "pass", "items": [{{"name": "rows_2.38um", "status": "pass"}}]}}}}, "inputs": {{{}}}}}"#,
        inputs.join(", ")
    );
    std::fs::write(folder.join("report.json"), report).unwrap();
}

#[test]
fn missing_report_passes_alone_and_fails_under_every_check() {
    let folder = tempfile::tempdir().unwrap();
    let manifest = drawn_library(folder.path());
    let out = folder.path().join("build");

    let alone = lucidrows(&out, &["check", manifest.to_str().unwrap()]);
    let printed = String::from_utf8_lossy(&alone.stdout);
    assert!(alone.status.success(), "{printed}{}", String::from_utf8_lossy(&alone.stderr));
    assert!(printed.contains("lr_sc: 20 verdicts, 16 pass, 0 fail, 0 open, 4 not run"), "{printed}");

    let strict = lucidrows(&out, &["check", "--every-check", manifest.to_str().unwrap()]);
    assert!(!strict.status.success());
    let error = String::from_utf8_lossy(&strict.stderr);
    assert!(error.contains("4 verdicts of lr_sc did not run, which --every-check does not allow"), "{error}");
    let missing = folder.path().join("report.json");
    for (check, cell) in [("lef.gds", "lr_sc__inv_1"), ("abutment.drc", "lr_sc__inv_1"), ("lef.gds", "lr_sc__tap_1"), ("abutment.drc", "lr_sc__tap_1")] {
        assert!(error.contains(&format!("\n  {check} {cell}: taken from signoff run, and {} does not exist", missing.display())), "{check} {cell}: {error}");
    }
}

#[test]
fn current_report_passes_under_every_check_and_a_stale_one_fails() {
    let folder = tempfile::tempdir().unwrap();
    let manifest = drawn_library(folder.path());
    let out = folder.path().join("build");

    write_report(folder.path(), false);
    let strict = lucidrows(&out, &["check", "--every-check", manifest.to_str().unwrap()]);
    let printed = String::from_utf8_lossy(&strict.stdout);
    assert!(strict.status.success(), "{printed}{}", String::from_utf8_lossy(&strict.stderr));
    assert!(printed.contains("lr_sc: 20 verdicts, 20 pass, 0 fail, 0 open, 0 not run"), "{printed}");

    // one view that the report did not judge as it is now leaves all four taken verdicts not run
    write_report(folder.path(), true);
    let alone = lucidrows(&out, &["check", manifest.to_str().unwrap()]);
    assert!(alone.status.success(), "{}", String::from_utf8_lossy(&alone.stderr));
    let strict = lucidrows(&out, &["check", "--every-check", manifest.to_str().unwrap()]);
    assert!(!strict.status.success());
    let error = String::from_utf8_lossy(&strict.stderr);
    let stale = format!("abutment.drc lr_sc__inv_1: {} judged another {}", folder.path().join("report.json").display(), out.join("gds/lr_sc__tap_1.gds").display());
    assert!(error.contains("4 verdicts of lr_sc did not run") && error.contains(&stale), "{error}");
}

#[test]
fn draw_refuses_a_template_without_a_budget() {
    let folder = tempfile::tempdir().unwrap();
    let drawn = Command::new(env!("CARGO_BIN_EXE_lucidrows"))
        .arg("--template")
        .arg(repository().join("template/sky130_fd_sc_hd.toml"))
        .arg("--out")
        .arg(folder.path())
        .args(["draw", "lr_sc__inv_1"])
        .output()
        .unwrap();
    assert!(!drawn.status.success());
    assert_eq!(String::from_utf8_lossy(&drawn.stderr).trim(), "Error: template sky130_fd_sc_hd states no [budget], which the generators draw by");
    assert!(!folder.path().join("gds").exists());
}

#[test]
fn report_only_passes_a_failing_cell_and_fails_an_unreadable_view() {
    let folder = tempfile::tempdir().unwrap();
    let manifest = drawn_library(folder.path());
    // no sign-off report: the kit judges LEF against GDS itself, and a pin moved off its shape fails that verdict
    let text = std::fs::read_to_string(&manifest).unwrap().replace(&format!("signoff_report = \"{}/report.json\"\n", folder.path().display()), "");
    std::fs::write(&manifest, text).unwrap();
    let lef = folder.path().join("build/lef/lr_sc__inv_1.lef");
    let moved = std::fs::read_to_string(&lef).unwrap().replacen("RECT 0.145 0.765 0.325 1.275 ;", "RECT 0.145 0.765 0.325 1.280 ;", 1);
    std::fs::write(&lef, moved).unwrap();
    let out = folder.path().join("build");
    let manifest = manifest.display().to_string();

    let plain = lucidrows(&out, &["check", &manifest]);
    assert!(!plain.status.success());
    let reported = lucidrows(&out, &["check", "--report-only", &manifest]);
    assert!(reported.status.success(), "{}", String::from_utf8_lossy(&reported.stderr));
    assert!(String::from_utf8_lossy(&reported.stdout).contains("FAIL lef.gds lr_sc__inv_1: pin A:"));

    std::fs::remove_file(out.join("gds/lr_sc__tap_1.gds")).unwrap();
    let unreadable = lucidrows(&out, &["check", "--report-only", &manifest]);
    assert!(!unreadable.status.success());
    let error = String::from_utf8_lossy(&unreadable.stderr);
    assert!(error.contains("the check of lr_sc could not read all it needs") && error.contains("unreadable input: GDS file") && error.contains("lr_sc__tap_1.gds"), "{error}");
}
