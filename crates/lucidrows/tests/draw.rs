use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn template_text() -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("../../template/lr_sc.toml")).unwrap()
}

fn draw(template: &Path, out: &Path, cells: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_lucidrows"))
        .arg("--template").arg(template)
        .arg("--out").arg(out)
        .arg("draw").args(cells)
        .output()
        .unwrap()
}

fn with_template(text: &str) -> (tempfile::TempDir, PathBuf) {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("lr_sc.toml");
    std::fs::write(&path, text).unwrap();
    (folder, path)
}

#[test]
fn draws_every_cell_and_the_site() {
    let (folder, template) = with_template(&template_text());
    let out = folder.path().join("build");
    let result = draw(&template, &out, &[]);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    for name in ["gds/lr_sc__inv_1.gds", "gds/lr_sc__tap_1.gds", "lef/lr_sc__inv_1.lef", "lef/lr_sc__tap_1.lef", "lef/lr_site.lef", "mag/lr_sc__inv_1.mag", "mag/lr_sc__tap_1.mag"] {
        assert!(out.join(name).is_file(), "{name}");
    }
}

#[test]
fn missing_key_stops_the_draw() {
    let (folder, template) = with_template(&template_text().replace("reach_um = 15.0", ""));
    let result = draw(&template, &folder.path().join("build"), &[]);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("taps.reach_um is missing"));
    assert!(!folder.path().join("build").exists());
}

#[test]
fn garbled_and_off_grid_templates_stop_the_draw() {
    let (folder, template) = with_template("[row\nheight_um = 2.38");
    let result = draw(&template, &folder.path().join("build"), &[]);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("not valid TOML"));

    let (folder, template) = with_template(&template_text().replace("site_width_um = 0.46", "site_width_um = 0.461"));
    let result = draw(&template, &folder.path().join("build"), &[]);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("row.site_width_um = 0.461 um is off the 0.005 um grid"));
}

#[test]
fn unknown_cell_and_missing_template_fail() {
    let (folder, template) = with_template(&template_text());
    let result = draw(&template, &folder.path().join("build"), &["nokit__inv_1"]);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("no generator for cell nokit__inv_1"));

    let result = draw(&folder.path().join("absent.toml"), &folder.path().join("build"), &[]);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("cannot read template"));
}
