use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn read_lef(files: &[PathBuf]) -> (bool, String) {
    let list: Vec<String> = files.iter().map(|p| p.display().to_string()).collect();
    let output = Command::new("openroad")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root().join("tests/read_lef.tcl"))
        .env("LEF_FILES", list.join(" "))
        .output()
        .expect("openroad must be on PATH to read LEF");
    let text = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

#[test]
fn openroad_reads_every_pair_abstract() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("lef_reader");
    let mut files = Vec::new();
    for name in ["pair_small", "pair_medium", "pair_large"] {
        gatil::build(&root().join(format!("tiles/{name}.tile")), &folder).unwrap();
        files.push(folder.join(format!("lef/{name}.lef")));
    }
    let (passed, text) = read_lef(&files);
    assert!(passed, "{text}");

    // the size read back is the drawn one
    let description = gatil::reader::read(&root().join("tiles/pair_medium.tile")).unwrap();
    let bounds = gatil::mos::draw(&description).unwrap().bounds().unwrap();
    let expected = format!(
        "read_lef: pair_medium {} by {} um, 6 pins",
        gatil::geometry::format_um(bounds.width()),
        gatil::geometry::format_um(bounds.height())
    );
    assert!(text.contains(&expected), "{expected} not in {text}");
}

#[test]
fn a_macro_line_with_a_semicolon_is_refused() {
    let (passed, text) = read_lef(&[root().join("tests/cases/macro_semicolon.lef")]);
    assert!(!passed, "{text}");
    assert!(text.contains("ODB-0292"), "{text}");
}

#[test]
fn a_missing_abstract_is_refused() {
    let (passed, text) = read_lef(&[root().join("tests/cases/no_such_cell.lef")]);
    assert!(!passed, "{text}");
    assert!(text.contains("there is no file"), "{text}");
}

#[test]
fn an_empty_list_is_refused() {
    let (passed, text) = read_lef(&[]);
    assert!(!passed, "{text}");
    assert!(text.contains("no LEF file given"), "{text}");
}
