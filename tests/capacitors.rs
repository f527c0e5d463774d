mod common;

use std::path::{Path, PathBuf};

use common::tile;
use gatil::capacitor;
use gatil::description::{Passive, Site, Tile};
use gatil::gds;
use gatil::geometry::{bounding, Nm, Rect};
use gatil::netlist;
use gatil::reader;
use gatil::ring;
use gatil::rings;
use gds21::{GdsElement, GdsLibrary};

const CELLS: [&str; 3] = ["capacitors_small", "capacitors_medium", "capacitors_large"];

fn case(name: &str) -> PathBuf {
    common::case_file(&format!("capacitors_{name}.tile"))
}

fn scratch(name: &str) -> PathBuf {
    common::scratch("capacitors", name)
}

fn array(path: &Path) -> Passive {
    match reader::read_tile(path).unwrap() {
        Tile::Capacitors(array) => array,
        other => panic!("{} is not a capacitor array: {other:?}", path.display()),
    }
}

// the message of a refused build, from the first line
fn refused(name: &str) -> String {
    let path = case(name);
    let error = gatil::build(&path, &scratch(name)).unwrap_err();
    error.lines().next().unwrap().to_string()
}

fn built(name: &str) -> String {
    gatil::build(&case(name), &scratch(name)).unwrap()
}

// rectangles of one layer in the top cell, where the compiler writes every capm and tap shape
fn top_cell_rects(path: &Path, cell: &str, layer: (i16, i16)) -> Vec<Rect> {
    let library = GdsLibrary::load(path).unwrap();
    let top = library.structs.iter().find(|s| s.name == cell).unwrap();
    top.elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsBoundary(boundary) if (boundary.layer, boundary.datatype) == layer => {
                let xs = boundary.xy.iter().map(|p| p.x as Nm);
                let ys = boundary.xy.iter().map(|p| p.y as Nm);
                Some(Rect::new(
                    xs.clone().min().unwrap(),
                    ys.clone().min().unwrap(),
                    xs.max().unwrap(),
                    ys.max().unwrap(),
                ))
            }
            _ => None,
        })
        .collect()
}

fn inside(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && inner.x1 <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
}

#[test]
fn a_width_one_step_under_the_minimum_is_refused_and_the_minimum_builds() {
    let message = refused("w_under");
    assert!(
        message.ends_with("capacitors_w_under.tile:2: w=1.995 is under the kit's minimum of 2 um for cap_mim_m3_1"),
        "{message}"
    );
    assert!(built("w_minimum").starts_with("capacitors_w_minimum: 16 units"));
}

#[test]
fn a_length_one_step_under_the_minimum_is_refused_and_the_minimum_builds() {
    let message = refused("l_under");
    assert!(
        message.ends_with("capacitors_l_under.tile:2: l=1.995 is under the kit's minimum of 2 um for cap_mim_m3_1"),
        "{message}"
    );
    assert!(built("l_minimum").starts_with("capacitors_l_minimum: 16 units"));
}

#[test]
fn a_unit_with_both_plates_on_one_net_is_refused() {
    let message = refused("plates_shorted");
    assert!(
        message.ends_with("capacitors_plates_shorted.tile:4: unit B has both ends on net topb"),
        "{message}"
    );
}

#[test]
fn a_net_on_no_unit_is_refused_at_its_line() {
    let message = refused("unused_dummy");
    assert!(
        message.ends_with(
            "capacitors_unused_dummy.tile:5: net vdd is on no unit or ring, so the cell has no pin for it"
        ),
        "{message}"
    );
}

#[test]
fn a_pattern_past_the_size_limit_is_refused_before_it_is_drawn() {
    let message = refused("too_many");
    assert!(
        message.ends_with(
            "capacitors_too_many.tile:1: 168 units write at least 53760 bytes of GDS, over the 50000-byte limit"
        ),
        "{message}"
    );
    let folder = scratch("too_many");
    assert!(!folder.join("gds/capacitors_too_many.gds").exists());
}

#[test]
fn the_netlist_has_one_instance_a_unit_with_its_top_plate_first() {
    let array = array(&tile("capacitors_medium"));
    let units = capacitor::units(&array);
    let text = netlist::passive_subcircuit(&array, &units);
    let instances: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
    assert_eq!(instances.len(), 24, "{text}");
    assert!(!text.to_lowercase().contains(" m="), "{text}");
    assert!(
        text.contains(".subckt capacitors_medium topa bota topb botb vss\n"),
        "{text}"
    );
    for (name, count) in [("XA", 4), ("XB", 4), ("XD", 16)] {
        let found = instances.iter().filter(|l| l.starts_with(name)).count();
        assert_eq!(found, count, "{name}: {text}");
    }
    assert!(instances.contains(&"XA1 topa bota sky130_fd_pr__cap_mim_m3_1 w=8 l=6"));
    assert!(instances.contains(&"XB4 topb botb sky130_fd_pr__cap_mim_m3_1 w=8 l=6"));
    assert!(instances.contains(&"XD16 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=6"));
}

#[test]
fn each_cell_is_closed_in_its_ring_with_every_capm_inside_and_under_the_limit() {
    for cell in CELLS {
        let folder = scratch(cell);
        gatil::build(&tile(cell), &folder).unwrap();
        let path = folder.join("gds").join(format!("{cell}.gds"));

        let report = rings::check_file(&path, cell).unwrap();
        assert!(report.passed(), "{cell}: {:?}", report.faults);
        assert_eq!(report.ptap_rings, 1, "{cell}");

        let tap = top_cell_rects(&path, cell, (65, 44));
        let outer = bounding(tap).unwrap();
        let inner = outer.grow(-ring::WIDTH);
        let capm = top_cell_rects(&path, cell, (89, 44));
        let sites = array(&tile(cell))
            .rows
            .iter()
            .flatten()
            .filter(|site| **site != Site::Empty)
            .count();
        assert_eq!(capm.len(), sites, "{cell}");
        for rect in &capm {
            assert!(
                inside(&inner, rect),
                "{cell}: capm {rect:?} outside {inner:?}"
            );
        }

        let bytes = std::fs::metadata(&path).unwrap().len();
        assert!(bytes <= gds::SIZE_LIMIT, "{cell}: {bytes}");
    }
}

// sign-off's lvs compares a MIM's area only, so a drawing with w and l exchanged would pass it
#[test]
fn every_capm_is_w_across_and_l_high() {
    for cell in CELLS {
        let array = array(&tile(cell));
        assert_ne!(
            array.w, array.l,
            "{cell}: a square unit cannot show an exchange"
        );
        let layout = capacitor::draw(&array, &capacitor::units(&array)).unwrap();
        let capm: Vec<Rect> = layout
            .shapes
            .iter()
            .filter(|shape| shape.layer == gatil::tech::Layer::Capm)
            .map(|shape| shape.rect)
            .collect();
        assert!(!capm.is_empty(), "{cell}");
        for rect in capm {
            assert_eq!((rect.width(), rect.height()), (array.w, array.l), "{cell}");
        }
    }
}

// over the rows, each unit's pieces and straps add up to the same length in A and B
#[test]
fn units_a_and_b_have_the_same_plate_wiring() {
    for cell in ["capacitors_medium", "capacitors_large"] {
        let array = array(&tile(cell));
        let layout = capacitor::draw(&array, &capacitor::units(&array)).unwrap();
        let grid_left = layout
            .shapes
            .iter()
            .filter(|shape| shape.layer == gatil::tech::Layer::Capm)
            .map(|shape| shape.rect.x0)
            .min()
            .unwrap();
        let plate_height = array.l + 2 * gatil::tech::CAPM_3;
        let length = |net: &str| -> Nm {
            layout
                .shapes
                .iter()
                .filter(|shape| {
                    shape.layer == gatil::tech::Layer::Met3
                        && shape.net.as_deref() == Some(net)
                        && shape.rect.x0 >= grid_left
                        && shape.rect.height() != plate_height
                })
                .map(|shape| shape.rect.height())
                .sum()
        };
        assert!(length("topa") > 0 && length("bota") > 0, "{cell}");
        assert_eq!(length("topa"), length("topb"), "{cell}");
        assert_eq!(length("bota"), length("botb"), "{cell}");
    }
}
