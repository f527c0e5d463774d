mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct};

fn case(name: &str) -> PathBuf {
    common::case_file(&format!("{name}.tile"))
}

fn scratch(name: &str) -> PathBuf {
    common::scratch("blocks", name)
}

fn gatil(arguments: &[&str], out: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_gatil"))
        .arg(arguments[0])
        .arg("--out")
        .arg(out)
        .args(&arguments[1..])
        .output()
        .unwrap()
}

// the block and both parts built, and the block merged
fn merged(name: &str) -> PathBuf {
    let out = scratch(name);
    for tile in ["block_child_pair", "block_child_tail", "block_joined"] {
        gatil::build(&case(tile), &out).unwrap();
    }
    gatil::merge("block_joined", &out).unwrap();
    out
}

fn refused(name: &str) -> String {
    let out = scratch(name);
    let message = gatil::build(&case(name), &out).unwrap_err();
    for view in ["block", "spice", "lef"] {
        let folder = out.join(view);
        let left = std::fs::read_dir(&folder).map_or(0, |entries| entries.count());
        assert_eq!(left, 0, "{name}: {} holds a view", folder.display());
    }
    message
}

#[test]
fn a_block_writes_its_own_cell_its_netlist_and_its_abstract() {
    let out = scratch("joined");
    let summary = gatil::build(&case("block_joined"), &out).unwrap();
    assert!(
        summary.starts_with("block_joined: 2 parts, 12 tracks"),
        "{summary}"
    );
    assert!(out.join("block/block_joined.gds").exists());
    assert!(!out.join("gds/block_joined.gds").exists());

    let spice = std::fs::read_to_string(out.join("spice/block_joined.spice")).unwrap();
    assert_eq!(spice.matches(".subckt block_child_pair ").count(), 1);
    assert_eq!(spice.matches(".subckt block_child_tail ").count(), 1);
    assert!(spice.contains(".subckt block_joined outn outp inp inn bias vss\n"));
    assert!(spice.contains("Xblock_child_tail bias vss tail block_child_tail\n"));
    assert!(spice.contains("Xblock_child_pair outn inp tail outp inn vss block_child_pair\n"));

    // the pins are the pin tracks, and the abstract spans both parts
    let lef = std::fs::read_to_string(out.join("lef/block_joined.lef")).unwrap();
    assert!(lef.contains("SIZE 7.51 BY 13 ;"), "{lef}");
    for pin in ["outn", "outp", "inp", "inn", "bias", "vss"] {
        assert!(lef.contains(&format!("PIN {pin}\n")), "{pin}");
    }
    assert!(!lef.contains("PIN tail\n"));
}

#[test]
fn the_merged_file_holds_the_block_and_every_part_once() {
    let out = merged("merge");
    let library = GdsLibrary::load(out.join("gds/block_joined.gds")).unwrap();
    let names: Vec<&str> = library
        .structs
        .iter()
        .map(|cell| cell.name.as_str())
        .collect();
    assert_eq!(names.last(), Some(&"block_joined"));
    for name in [
        "block_child_pair",
        "block_child_tail",
        "gatil_via2",
        "gatil_mcon",
    ] {
        assert_eq!(
            names.iter().filter(|held| **held == name).count(),
            1,
            "{names:?}"
        );
    }

    let report =
        gatil::rings::check_file(&out.join("gds/block_joined.gds"), "block_joined").unwrap();
    assert!(report.passed(), "{:?}", report.faults);
    assert_eq!(report.ptap_rings, 2);
}

#[test]
fn a_part_whose_file_is_not_built_is_refused_by_the_merge() {
    let out = merged("merge_missing");
    std::fs::remove_file(out.join("gds/block_child_tail.gds")).unwrap();
    let message = gatil::merge("block_joined", &out).unwrap_err();
    assert!(
        message.contains("cell block_child_tail is not built"),
        "{message}"
    );

    let fresh = scratch("merge_unbuilt");
    let message = gatil::merge("block_joined", &fresh).unwrap_err();
    assert!(
        message.contains("block block_joined is not built"),
        "{message}"
    );
}

#[test]
fn a_cell_that_differs_between_two_files_is_refused_by_the_merge() {
    let out = merged("merge_differs");
    let path = out.join("gds/block_child_tail.gds");
    let mut library = GdsLibrary::load(&path).unwrap();
    let mut changed = GdsStruct::new("gatil_mcon");
    changed.elems.push(GdsElement::GdsBoundary(GdsBoundary {
        layer: 67,
        datatype: 44,
        xy: [(0, 0), (180, 0), (180, 180), (0, 180), (0, 0)]
            .iter()
            .map(|(x, y)| GdsPoint::new(*x, *y))
            .collect(),
        ..Default::default()
    }));
    let index = library
        .structs
        .iter()
        .position(|cell| cell.name == "gatil_mcon")
        .unwrap();
    library.structs[index] = changed;
    library.save(&path).unwrap();

    let message = gatil::merge("block_joined", &out).unwrap_err();
    assert!(
        message.contains("cell gatil_mcon differs between"),
        "{message}"
    );
}

#[test]
fn merge_on_the_command_line() {
    let out = merged("command");
    let output = gatil(&["merge", "block_joined"], &out);
    assert_eq!(output.status.code(), Some(0), "{output:?}");
    let summary = String::from_utf8(output.stdout).unwrap();
    assert!(
        summary.starts_with("block_joined: merged, GDS "),
        "{summary}"
    );

    let output = gatil(&["merge", "block_nowhere"], &out);
    assert_eq!(output.status.code(), Some(1), "{output:?}");
    let output = gatil(&["merge"], &out);
    assert_eq!(output.status.code(), Some(2), "{output:?}");
}

#[test]
fn description_errors_of_a_block_are_refused_at_their_line() {
    for (name, ending) in [
        ("block_short", ":9: track of net outn shorts to net tail of part block_child_pair on met2"),
        ("block_too_near", ":9: track of net outn lies 0.125 um from net tail of part block_child_pair on met2, under the 0.14 um spacing"),
        ("block_open", ":3: net tail is left open: part block_child_pair is not joined to part block_child_tail"),
        ("block_unrouted", ":2: net bias of part block_child_tail reaches no track"),
        ("block_pin_no_part", ":8: net vdd reaches no part"),
        ("block_part_twice", ":3: part block_child_pair is placed again, after line 2"),
        ("block_parts_overlap", ":3: part block_child_pair overlaps part block_child_tail of line 2"),
        ("block_port_without_pin", ":2: port vdd has no pin track"),
        ("block_pin_not_in_ports", ":2: net bias has a pin track and is not in the ports line"),
        ("block_across_ring", ":3: part block_child_tail overlaps part block_child_ring of line 2"),
        ("block_with_rows", ":3: a block of parts takes part and track lines, and no device, unit, dummy, rows or ring"),
        ("block_off_origin", ":1: the block's lower left corner lies at 1 0 um and not at 0 0"),
        ("block_track_backwards", ":3: garbled line: a track's x1 and y1 must be greater than its x0 and y0"),
        ("block_track_met5", ":3: unknown metal 'met5': tracks are drawn on met1, met2, met3"),
        ("block_track_narrow", ":3: track of 0.295 um is under the 0.3 um least width of met3"),
    ] {
        let message = refused(name);
        assert!(message.contains(&format!("{name}.tile")), "{name}: {message}");
        assert!(message.ends_with(ending), "{name}: {message}");
    }
}

#[test]
fn a_part_that_is_not_built_is_refused_at_its_line() {
    let message = refused("block_child_missing");
    assert!(
        message.contains("block_child_missing.tile:2: part block_child_nowhere is not built: "),
        "{message}"
    );
    assert!(
        message.contains("block_child_nowhere.tile: cannot read"),
        "{message}"
    );

    let message = refused("block_part_refused");
    assert!(
        message.contains("block_part_refused.tile:2: part block_child_refused is not built: "),
        "{message}"
    );
    assert!(
        message.ends_with(
            "block_child_refused.tile:8: row 'DABBA' has 5 sites where the first row has 6"
        ),
        "{message}"
    );
}

#[test]
fn a_refused_block_leaves_no_view_of_an_earlier_build() {
    let out = merged("stale");
    let copy = out.join("block_joined.tile");
    let text = std::fs::read_to_string(case("block_joined")).unwrap();
    std::fs::write(
        &copy,
        text.replace("track tail met2 3 10.02 3.5 10.39\n", ""),
    )
    .unwrap();
    for child in ["block_child_pair", "block_child_tail"] {
        std::fs::copy(case(child), out.join(format!("{child}.tile"))).unwrap();
    }
    let message = gatil::build(&copy, &out).unwrap_err();
    assert!(message.contains("net tail is left open"), "{message}");
    for view in ["gds", "spice", "lef"] {
        let path = out.join(view).join(format!("block_joined.{view}"));
        assert!(!path.exists(), "{} was left behind", path.display());
    }
    assert!(!out.join("block/block_joined.gds").exists());
}

#[test]
fn parts_inside_a_ring_part_build_and_pass_the_ring_check() {
    let out = scratch("in_ring");
    for tile in [
        "block_child_pair",
        "block_child_tail",
        "block_child_ring",
        "block_in_ring",
    ] {
        gatil::build(&case(tile), &out).unwrap();
    }
    gatil::merge("block_in_ring", &out).unwrap();
    let report =
        gatil::rings::check_file(&out.join("gds/block_in_ring.gds"), "block_in_ring").unwrap();
    assert!(report.passed(), "{:?}", report.faults);
    assert_eq!((report.ptap_rings, report.ntap_rings), (2, 1));
}

#[test]
fn a_ports_line_orders_the_subcircuit() {
    let out = scratch("ports");
    for tile in ["block_child_pair", "block_child_tail", "block_ports_order"] {
        gatil::build(&case(tile), &out).unwrap();
    }
    let spice = std::fs::read_to_string(out.join("spice/block_ports_order.spice")).unwrap();
    assert!(
        spice.contains(".subckt block_ports_order inp inn outp outn bias vss\n"),
        "{spice}"
    );
}
