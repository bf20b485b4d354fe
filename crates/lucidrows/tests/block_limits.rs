//! `lucidrows block-limits` on the report of a routed decoder, as `make block` runs it.

use std::path::{Path, PathBuf};
use std::process::Command;

fn report() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/block_report.txt")
}

fn limits(path: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_lucidrows")).args(["block-limits"]).arg(path).env_remove("RUST_BACKTRACE").output().unwrap();
    (output.status.success(), format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)))
}

fn edited(from: &str, to: &str) -> (bool, String) {
    let text = std::fs::read_to_string(report()).unwrap();
    assert!(text.contains(from), "{from}");
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("report.txt");
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    limits(&path)
}

#[test]
fn the_routed_decoder_keeps_every_limit() {
    let (passed, text) = limits(&report());
    assert!(passed, "{text}");
    assert!(text.contains("max_transition: 31 pins, the nearest net Y[5] (pin u_y_5/Y): max_transition 1.09515 ns against 1.28000 ns"), "{text}");
}

#[test]
fn a_net_at_the_limit_passes_and_one_just_past_it_fails() {
    let row = "u_y_5/Y                                 1.28000    1.09515    0.18485 (MET)";
    let (passed, text) = edited(row, "u_y_5/Y                                 1.28000    1.28000    0.00000 (MET)");
    assert!(passed, "{text}");
    let (passed, text) = edited(row, "u_y_5/Y                                 1.28000    1.28001   -0.00001 (VIOLATED)");
    assert!(!passed);
    assert!(text.contains("net Y[5] (pin u_y_5/Y): max_transition 1.28001 ns against 1.28000 ns"), "{text}");
}

#[test]
fn a_missing_or_garbled_report_fails_with_its_name() {
    let (passed, text) = limits(Path::new("no_such_report.txt"));
    assert!(!passed && text.contains("no_such_report.txt"), "{text}");
    let (passed, text) = edited("0.02382", "0.0238?");
    assert!(!passed && text.contains("report.txt, line") && text.contains("`0.0238?`"), "{text}");
    let (passed, text) = edited("max capacitance\n", "");
    assert!(!passed && text.contains("no `max capacitance` table"), "{text}");
}
