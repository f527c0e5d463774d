use std::path::{Path, PathBuf};
use std::process::Command;

#[allow(dead_code)]
pub fn tile(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tiles")
        .join(format!("{name}.tile"))
}

pub fn case_file(file: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(file)
}

// an empty folder of the test's own under the target's scratch space
pub fn scratch(group: &str, name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join(group)
        .join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// the gatil binary's message for a refused description, which leaves no GDS behind
#[allow(dead_code)]
pub fn refusal(group: &str, path: &Path, name: &str) -> String {
    let out = scratch(group, name);
    let output = Command::new(env!("CARGO_BIN_EXE_gatil"))
        .arg("build")
        .arg("--out")
        .arg(&out)
        .arg(path)
        .output()
        .unwrap();
    assert!(!output.status.success(), "{name} was built");
    assert!(!out.join("gds").join(format!("{name}.gds")).exists());
    String::from_utf8(output.stderr).unwrap()
}

// every shape drawn on one layer
#[allow(dead_code)]
pub fn on(layout: &gatil::layout::Layout, layer: gatil::tech::Layer) -> Vec<gatil::geometry::Rect> {
    layout
        .shapes
        .iter()
        .filter(|shape| shape.layer == layer)
        .map(|shape| shape.rect)
        .collect()
}
