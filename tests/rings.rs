#[allow(dead_code)]
mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use common::on;

use gatil::geometry::Rect;
use gatil::ring::{self, RingKind};
use gatil::tech::Layer;
use gds21::{
    GdsArrayRef, GdsBoundary, GdsBox, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans,
    GdsStruct, GdsStructRef, GdsUnits,
};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("rings")
        .join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn lines(name: &str) -> Vec<String> {
    let path = cases().join(format!("rings_{name}.txt"));
    let text = std::fs::read_to_string(&path)
        .unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let mut expanded = Vec::new();
    for line in text.lines() {
        match line.split_whitespace().collect::<Vec<_>>().as_slice() {
            [] => {}
            ["include", other] => {
                let other = other
                    .strip_prefix("rings_")
                    .expect("includes name rings_ cases");
                expanded.extend(lines(other));
            }
            _ => expanded.push(line.to_string()),
        }
    }
    expanded
}

struct Units {
    metres: f64,
}

impl Units {
    fn value(&self, word: &str) -> i32 {
        let nm: f64 = word
            .parse()
            .unwrap_or_else(|_| panic!("'{word}' is not a number"));
        let units = nm * 1e-9 / self.metres;
        assert!(
            (units - units.round()).abs() < 1e-6,
            "{word} nm is off the database grid"
        );
        units.round() as i32
    }

    fn points(&self, words: &[&str]) -> Vec<GdsPoint> {
        assert!(
            words.len().is_multiple_of(2),
            "odd count of coordinates in {words:?}"
        );
        words
            .chunks(2)
            .map(|pair| GdsPoint::new(self.value(pair[0]), self.value(pair[1])))
            .collect()
    }
}

fn layer(word: &str) -> (i16, i16) {
    let (number, datatype) = word
        .split_once('/')
        .unwrap_or_else(|| panic!("'{word}' is not layer/datatype"));
    (number.parse().unwrap(), datatype.parse().unwrap())
}

fn strans(words: &[&str]) -> Option<GdsStrans> {
    if words.is_empty() {
        return None;
    }
    let mut strans = GdsStrans::default();
    let mut words = words.iter();
    while let Some(word) = words.next() {
        match *word {
            "reflect" => strans.reflected = true,
            "rotate" => strans.angle = Some(words.next().unwrap().parse().unwrap()),
            "magnify" => strans.mag = Some(words.next().unwrap().parse().unwrap()),
            other => panic!("unknown transform word '{other}'"),
        }
    }
    Some(strans)
}

fn library(name: &str) -> GdsLibrary {
    let mut library = GdsLibrary::new("rings");
    let mut units = Units { metres: 1e-9 };
    let mut current: Option<GdsStruct> = None;
    for line in lines(name) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let ["units", metres] = words.as_slice() {
            units.metres = metres.parse().unwrap();
            continue;
        }
        if let ["cell", cell] = words.as_slice() {
            library.structs.extend(current.take());
            current = Some(GdsStruct::new(*cell));
            continue;
        }
        let element = match words.as_slice() {
            ["rect", spec, x0, y0, x1, y1] => {
                let (layer, datatype) = layer(spec);
                let xy = units.points(&[x0, y0, x1, y0, x1, y1, x0, y1, x0, y0]);
                GdsElement::GdsBoundary(GdsBoundary {
                    layer,
                    datatype,
                    xy,
                    ..Default::default()
                })
            }
            ["polygon", spec, coordinates @ ..] => {
                let (layer, datatype) = layer(spec);
                let mut xy = units.points(coordinates);
                xy.push(xy[0].clone());
                GdsElement::GdsBoundary(GdsBoundary {
                    layer,
                    datatype,
                    xy,
                    ..Default::default()
                })
            }
            ["path", spec, width, path_type, coordinates @ ..] => {
                let (layer, datatype) = layer(spec);
                GdsElement::GdsPath(GdsPath {
                    layer,
                    datatype,
                    xy: units.points(coordinates),
                    width: Some(units.value(width)),
                    path_type: Some(path_type.parse().unwrap()),
                    ..Default::default()
                })
            }
            ["box", spec, x0, y0, x1, y1] => {
                let (layer, boxtype) = layer(spec);
                let xy = units.points(&[x0, y0, x1, y0, x1, y1, x0, y1, x0, y0]);
                GdsElement::GdsBox(GdsBox {
                    layer,
                    boxtype,
                    xy: xy.try_into().unwrap(),
                    ..Default::default()
                })
            }
            ["sref", cell, x, y, transform @ ..] => GdsElement::GdsStructRef(GdsStructRef {
                name: cell.to_string(),
                xy: GdsPoint::new(units.value(x), units.value(y)),
                strans: strans(transform),
                ..Default::default()
            }),
            ["aref", cell, x, y, columns, rows, pitch_x, pitch_y, transform @ ..] => {
                let (x, y) = (units.value(x), units.value(y));
                let columns: i32 = columns.parse().unwrap();
                let rows: i32 = rows.parse().unwrap();
                let (pitch_x, pitch_y) = (units.value(pitch_x), units.value(pitch_y));
                GdsElement::GdsArrayRef(GdsArrayRef {
                    name: cell.to_string(),
                    xy: [
                        GdsPoint::new(x, y),
                        GdsPoint::new(x + columns * pitch_x.max(1), y),
                        GdsPoint::new(x, y + rows * pitch_y.max(1)),
                    ],
                    cols: columns as i16,
                    rows: rows as i16,
                    strans: strans(transform),
                    ..Default::default()
                })
            }
            _ => panic!("rings_{name}: cannot read '{line}'"),
        };
        current
            .as_mut()
            .unwrap_or_else(|| panic!("rings_{name}: '{line}' comes before any cell"))
            .elems
            .push(element);
    }
    library.structs.extend(current);
    library.units = GdsUnits::new(units.metres / 1e-6, units.metres);
    library
}

// each test writes its own copy, since tests run in parallel and several read one case
fn gds(name: &str) -> PathBuf {
    let test = std::thread::current()
        .name()
        .unwrap_or("main")
        .replace("::", "_");
    let path = scratch("cases").join(format!("{test}_{name}.gds"));
    library(name).save(&path).unwrap();
    path
}

struct Outcome {
    status: i32,
    text: String,
}

fn run(arguments: &[&str]) -> Outcome {
    let output = Command::new(env!("CARGO_BIN_EXE_gatil"))
        .args(arguments)
        .output()
        .unwrap();
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    Outcome {
        status: output.status.code().expect("gatil ended by a signal"),
        text,
    }
}

fn rings(path: &Path, cell: &str) -> Outcome {
    run(&["rings", path.to_str().unwrap(), cell])
}

fn passes(name: &str) {
    let outcome = rings(&gds(name), "top");
    assert_eq!(outcome.status, 0, "{}", outcome.text);
    assert!(
        outcome
            .text
            .lines()
            .last()
            .unwrap()
            .starts_with("top: pass ("),
        "{}",
        outcome.text
    );
}

fn fails(name: &str, words: &str) -> String {
    let outcome = rings(&gds(name), "top");
    assert_eq!(outcome.status, 1, "{}", outcome.text);
    assert!(
        outcome.text.contains(words),
        "'{words}' not in:\n{}",
        outcome.text
    );
    assert!(outcome.text.contains("top: fail ("), "{}", outcome.text);
    outcome.text
}

// closure

#[test]
fn closed_ring_around_an_nfet_passes() {
    let outcome = rings(&gds("closed"), "top");
    assert_eq!(outcome.status, 0, "{}", outcome.text);
    assert_eq!(
        outcome.text.trim(),
        "top: pass (1 p-tap ring, 0 n-tap rings, 1 device diffusion, 0 n-wells with devices)"
    );
}

#[test]
fn five_nm_gap_in_one_side_opens_the_ring() {
    let text = fails("gap_one_side", "is not a closed loop");
    assert!(
        text.contains("p-tap at 0,0..6,5 um is not a closed loop"),
        "{text}"
    );
    assert!(
        text.contains("outside every closed p-tap ring") || text.contains("no ring"),
        "{text}"
    );
}

#[test]
fn gaps_in_two_sides_leave_two_open_pieces() {
    let text = fails("gap_two_sides", "is not a closed loop");
    assert_eq!(text.matches("is not a closed loop").count(), 2, "{text}");
    assert!(
        text.contains("holds 1 device diffusion and no ring"),
        "{text}"
    );
}

#[test]
fn sides_meeting_only_at_a_corner_leave_the_ring_open() {
    fails("corner_only", "is not a closed loop");
}

#[test]
fn ring_drawn_as_one_keyhole_boundary_passes() {
    passes("keyhole");
}

#[test]
fn ring_drawn_as_an_extended_path_passes() {
    passes("path");
}

// devices and wells

#[test]
fn device_without_a_ring_fails() {
    fails("no_ring", "top holds 1 device diffusion and no ring");
}

#[test]
fn device_beside_a_closed_ring_fails() {
    let text = fails(
        "device_outside",
        "diffusion at 7,2..9,3 um lies outside every closed p-tap ring",
    );
    assert!(text.contains("top: fail (1 fault)"), "{text}");
}

#[test]
fn well_device_without_an_ntap_ring_fails() {
    let text = fails("well_without_ntap", "outside a closed n-tap ring");
    assert!(
        text.contains("n-well at 1.5,1.5..8.5,6.5 um holds a device at 4,3.5..6,4.5 um"),
        "{text}"
    );
}

#[test]
fn well_device_inside_its_ntap_ring_passes() {
    let outcome = rings(&gds("well_with_ntap"), "top");
    assert_eq!(outcome.status, 0, "{}", outcome.text);
    assert!(
        outcome
            .text
            .contains("1 p-tap ring, 1 n-tap ring, 1 device diffusion, 1 n-well with devices"),
        "{}",
        outcome.text
    );
}

#[test]
fn ntap_ring_in_another_well_does_not_count() {
    fails("ntap_other_well", "outside a closed n-tap ring");
}

#[test]
fn ntap_ring_alone_is_no_ring_for_the_device() {
    fails("well_without_ptap", "holds 1 device diffusion and no ring");
}

#[test]
fn tap_without_its_implant_fails() {
    let text = fails("psdm_missing", "is neither p-tap");
    assert!(text.contains("is not a closed loop"), "{text}");
}

#[test]
fn cell_with_nothing_that_needs_a_ring_passes() {
    let outcome = rings(&gds("empty"), "top");
    assert_eq!(outcome.status, 0, "{}", outcome.text);
    assert!(
        outcome.text.contains("nothing needs a ring"),
        "{}",
        outcome.text
    );
}

// contacts and metal along the ring

#[test]
fn contacts_drawn_as_arrays_of_one_cut_pass() {
    passes("closed");
}

#[test]
fn licon_array_cut_short_fails() {
    fails("licon_short", "has no licon within 0.5 um of");
}

#[test]
fn mcon_array_cut_short_fails() {
    fails("mcon_short", "has no mcon within 0.5 um of");
}

#[test]
fn met1_gap_of_five_nm_fails() {
    fails("met1_gap", "has no met1 over 3,0..3.005,0.41 um");
}

#[test]
fn li_gap_of_five_nm_fails() {
    fails("li_gap", "has no li over 3,0..3.005,0.41 um");
}

#[test]
fn licon_gap_at_the_reach_passes() {
    passes("reach_inside");
}

#[test]
fn licon_gap_five_nm_past_the_reach_fails() {
    fails(
        "reach_over",
        "has no licon within 0.5 um of 3.17,0..3.18,0.41 um",
    );
}

#[test]
fn mcon_gap_at_the_reach_passes() {
    passes("mcon_reach_inside");
}

#[test]
fn mcon_gap_five_nm_past_the_reach_fails() {
    fails(
        "mcon_reach_over",
        "has no mcon within 0.5 um of 3.31,0..3.32,0.41 um",
    );
}

// mcon cuts on a strip beside the ring do not count for it
#[test]
fn mcon_on_a_strip_beside_the_ring_fails() {
    fails("mcon_beside", "has no mcon within 0.5 um of");
}

// references, units and elements

#[test]
fn ring_reached_through_a_rotated_reference_passes() {
    passes("rotated");
}

#[test]
fn ring_reached_through_a_reflected_and_rotated_reference_passes() {
    passes("reflected");
}

#[test]
fn same_reference_without_its_reflection_misses_the_device() {
    fails("rotated_only", "lies outside every closed p-tap ring");
}

#[test]
fn rotation_off_a_right_angle_cannot_be_checked() {
    fails(
        "rotated_45",
        "cannot check the reference to ring: rotation by 45 degrees",
    );
}

#[test]
fn magnified_reference_cannot_be_checked() {
    fails(
        "magnified",
        "cannot check the reference to ring: magnification 2",
    );
}

#[test]
fn cell_that_refers_to_itself_cannot_be_checked() {
    fails("cycle", "refers to itself");
}

#[test]
fn reference_to_a_missing_cell_cannot_be_checked() {
    fails("missing_reference", "missing cell nosuch");
}

#[test]
fn slanted_tap_cannot_be_checked() {
    fails("slanted_tap", "not rectilinear");
}

#[test]
fn slanted_shape_on_an_unchecked_layer_is_ignored() {
    passes("slanted_poly");
}

#[test]
fn box_element_on_tap_cannot_be_checked() {
    fails("box_on_tap", "cannot check a box element");
}

#[test]
fn round_ended_path_cannot_be_checked() {
    fails("path_round", "path type 1");
}

#[test]
fn five_nm_database_unit_passes() {
    passes("units_5nm");
}

#[test]
fn five_nm_database_unit_scales_the_reach() {
    fails(
        "units_5nm_reach_over",
        "has no licon within 0.5 um of 3.17,0..3.18,0.41 um",
    );
}

#[test]
fn tenth_nm_database_unit_cannot_be_checked() {
    fails("units_tenth_nm", "not a whole number of nm");
}

// inputs and usage

#[test]
fn missing_file_fails() {
    let path = scratch("inputs").join("absent.gds");
    let outcome = rings(&path, "top");
    assert_eq!(outcome.status, 1, "{}", outcome.text);
    assert!(
        outcome.text.contains("absent.gds: no such GDS file"),
        "{}",
        outcome.text
    );
    assert!(
        outcome.text.contains("top: fail (cannot check)"),
        "{}",
        outcome.text
    );
}

#[test]
fn unknown_cell_fails() {
    let outcome = rings(&gds("closed"), "nosuch");
    assert_eq!(outcome.status, 1, "{}", outcome.text);
    assert!(
        outcome.text.contains("no cell named nosuch"),
        "{}",
        outcome.text
    );
}

#[test]
fn garbled_gds_fails() {
    let path = scratch("inputs").join("garbled.gds");
    std::fs::write(&path, "not a layout\n").unwrap();
    let outcome = rings(&path, "top");
    assert_eq!(outcome.status, 1, "{}", outcome.text);
    assert!(
        outcome.text.contains("cannot parse GDS"),
        "{}",
        outcome.text
    );
}

#[test]
fn truncated_gds_fails() {
    let whole = std::fs::read(gds("closed")).unwrap();
    let path = scratch("inputs").join("truncated.gds");
    std::fs::write(&path, &whole[..whole.len() / 2]).unwrap();
    let outcome = rings(&path, "top");
    assert_eq!(outcome.status, 1, "{}", outcome.text);
    assert!(
        outcome.text.contains("cannot parse GDS"),
        "{}",
        outcome.text
    );
}

#[test]
fn array_past_the_shape_limit_cannot_be_checked() {
    fails("too_many", "cannot check more than 2000000 shapes");
}

#[test]
fn wrong_argument_count_is_a_usage_error() {
    for arguments in [
        &["rings"][..],
        &["rings", "a.gds"],
        &["rings", "a.gds", "top", "more"],
    ] {
        let outcome = run(arguments);
        assert_eq!(outcome.status, 2, "{arguments:?}: {}", outcome.text);
        assert!(
            outcome.text.contains("gatil rings GDS CELL"),
            "{}",
            outcome.text
        );
    }
}

// the generated tile, with and without its ring

#[test]
fn built_pair_passes_and_fails_once_its_ring_is_removed() {
    let tile = Path::new(env!("CARGO_MANIFEST_DIR")).join("tiles/pair_medium.tile");
    let out = scratch("pair_medium");
    gatil::build(&tile, &out.join("with_ring")).unwrap();
    let outcome = rings(&out.join("with_ring/gds/pair_medium.gds"), "pair_medium");
    assert_eq!(outcome.status, 0, "{}", outcome.text);
    assert!(
        outcome
            .text
            .contains("pair_medium: pass (1 p-tap ring, 0 n-tap rings, 2 device diffusions"),
        "{}",
        outcome.text
    );

    let text = std::fs::read_to_string(&tile).unwrap();
    let kept: Vec<&str> = text
        .lines()
        .filter(|line| line.trim() != "ring ptap net=vss")
        .collect();
    assert_eq!(
        kept.len() + 1,
        text.lines().count(),
        "the ring line was not found"
    );
    let stripped = out.join("pair_medium.tile");
    std::fs::write(&stripped, kept.join("\n") + "\n").unwrap();
    gatil::build(&stripped, &out.join("without_ring")).unwrap();
    let outcome = rings(&out.join("without_ring/gds/pair_medium.gds"), "pair_medium");
    assert_eq!(outcome.status, 1, "{}", outcome.text);
    assert!(
        outcome
            .text
            .contains("pair_medium holds 2 device diffusions and no ring"),
        "{}",
        outcome.text
    );
}

// resistor and capacitor bodies

#[test]
fn resistor_and_capacitor_bodies_inside_a_closed_ring_pass() {
    let outcome = rings(&gds("bodies_inside"), "top");
    assert_eq!(outcome.status, 0, "{}", outcome.text);
    assert_eq!(
        outcome.text.trim(),
        "top: pass (1 p-tap ring, 0 n-tap rings, 0 device diffusions, 0 n-wells with devices, 2 resistor or capacitor bodies)"
    );
}

#[test]
fn resistor_body_beside_a_closed_ring_fails() {
    let text = fails(
        "resistor_outside",
        "resistor or capacitor body at 7,1..7.69,4 um lies outside every closed p-tap ring",
    );
    assert!(text.contains("top: fail (1 fault)"), "{text}");
}

#[test]
fn capacitor_across_the_ring_fails() {
    fails(
        "capacitor_across",
        "resistor or capacitor body at 5,1.5..7,3.5 um lies outside every closed p-tap ring",
    );
}

#[test]
fn capacitor_without_a_ring_fails() {
    fails(
        "capacitor_no_ring",
        "top holds 1 resistor or capacitor body and no ring",
    );
}

// the n-tap ring around the whole block

#[test]
fn built_ntap_ring_passes() {
    let tile = Path::new(env!("CARGO_MANIFEST_DIR")).join("tiles/ntap_ring_block.tile");
    let out = scratch("ntap_ring_block");
    gatil::build(&tile, &out).unwrap();
    let outcome = rings(&out.join("gds/ntap_ring_block.gds"), "ntap_ring_block");
    assert_eq!(outcome.status, 0, "{}", outcome.text);
    assert_eq!(
        outcome.text.trim(),
        "ntap_ring_block: pass (0 p-tap rings, 1 n-tap ring, 0 device diffusions, 0 n-wells with devices)"
    );
}

// pair_medium drawn by the compiler, with or without its ring line, inside an n-tap ring whose
// well keeps difftap.11 from the pair's tap and difftap.9 from its diffusion
fn pair_in_ntap_ring(name: &str, keep_ptap: bool) -> PathBuf {
    let tile = Path::new(env!("CARGO_MANIFEST_DIR")).join("tiles/pair_medium.tile");
    let text = std::fs::read_to_string(&tile).unwrap();
    let kept: Vec<&str> = text
        .lines()
        .filter(|line| keep_ptap || line.trim() != "ring ptap net=vss")
        .collect();
    assert_eq!(kept.len() + usize::from(!keep_ptap), text.lines().count());
    let description = gatil::reader::parse("pair_medium.tile", &kept.join("\n")).unwrap();
    let mut layout = gatil::mos::draw(&description).unwrap();

    let taps = on(&layout, Layer::Tap);
    let diffusions = on(&layout, Layer::Diff);
    let cleared = taps
        .iter()
        .map(|tap| tap.grow(130))
        .chain(diffusions.iter().map(|diffusion| diffusion.grow(340)))
        .fold(layout.bounds().unwrap(), |all, rect| all.union(&rect));
    let inner = cleared.grow(ring::BAND_ENCLOSURE);
    ring::draw(&mut layout, RingKind::Ntap, inner, "vdd");

    let hole = inner.grow(-ring::BAND_ENCLOSURE);
    for tap in &taps {
        assert!(contains(&hole.grow(-130), tap), "{tap:?}");
    }
    for diffusion in &diffusions {
        assert!(contains(&hole.grow(-340), diffusion), "{diffusion:?}");
    }

    let path = scratch("nested").join(format!("{name}.gds"));
    std::fs::write(&path, gatil::gds::encode(&layout).unwrap()).unwrap();
    path
}

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && inner.x1 <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
}

#[test]
fn nfet_array_in_its_ptap_ring_inside_an_ntap_ring_passes() {
    let outcome = rings(&pair_in_ntap_ring("with_ptap", true), "pair_medium");
    assert_eq!(outcome.status, 0, "{}", outcome.text);
    assert_eq!(
        outcome.text.trim(),
        "pair_medium: pass (1 p-tap ring, 1 n-tap ring, 2 device diffusions, 0 n-wells with devices)"
    );
}

#[test]
fn ntap_ring_alone_around_an_nfet_array_fails() {
    let outcome = rings(&pair_in_ntap_ring("without_ptap", false), "pair_medium");
    assert_eq!(outcome.status, 1, "{}", outcome.text);
    assert!(
        outcome
            .text
            .contains("pair_medium holds 2 device diffusions and no ring"),
        "{}",
        outcome.text
    );
}
