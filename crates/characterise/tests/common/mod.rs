//! Helpers shared by the integration tests that run ngspice.

use std::fs;
use std::path::{Path, PathBuf};

pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

pub fn kit_models() -> PathBuf {
    let pdk_root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set; it must name the folder that holds sky130A");
    characterise::spice::kit_models(Path::new(&pdk_root)).unwrap_or_else(|error| panic!("{error}"))
}

/// An empty run folder of one test, under the target's temporary folder.
pub fn fresh_folder(test: &str, name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(test).join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap_or_else(|error| panic!("{}: {error}", folder.display()));
    }
    fs::create_dir_all(&folder).unwrap_or_else(|error| panic!("{}: {error}", folder.display()));
    folder
}

/// The cell's schematic with the kit's devices called as subcircuits, as ngspice needs them, written into `folder`.
pub fn schematic(cell: &str, folder: &Path) -> PathBuf {
    let path = root().join(format!("cells/{cell}/{cell}.cdl"));
    let text = fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let netlist: String = text.lines().map(|line| if line.starts_with('M') { format!("X{line}\n") } else { format!("{line}\n") }).collect();
    let written = folder.join(format!("{cell}.cir"));
    fs::write(&written, netlist).unwrap_or_else(|error| panic!("{}: {error}", written.display()));
    written
}
