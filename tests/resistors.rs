mod common;

use std::path::{Path, PathBuf};

use common::{on, tile};

use gatil::description::{Passive, Site, Tile};
use gatil::geometry::bounding;
use gatil::layout::Layout;
use gatil::reader;
use gatil::resistor;
use gatil::tech::Layer;

fn case(name: &str) -> PathBuf {
    common::case_file(&format!("{name}.tile"))
}

fn scratch(name: &str) -> PathBuf {
    common::scratch("resistors", name)
}

fn refusal(path: &Path, name: &str) -> String {
    common::refusal("resistors", path, name)
}

fn drawn(path: &Path) -> (Passive, Layout) {
    match reader::read_tile(path).unwrap() {
        Tile::Resistors(array) => {
            let layout = resistor::draw(&array, &resistor::segments(&array)).unwrap();
            (array, layout)
        }
        other => panic!("{} is not a resistor array: {other:?}", path.display()),
    }
}

#[test]
fn a_width_the_kit_does_not_model_is_refused_at_its_line() {
    let error = refusal(&case("resistors_width_off_kit"), "resistors_width_off_kit");
    assert!(
        error.contains("tests/cases/resistors_width_off_kit.tile:2: w=1.0 is not one of the kit's res_high_po widths, 0.35, 0.69, 1.41, 2.85, 5.73 um"),
        "{error}"
    );
}

#[test]
fn a_series_group_with_a_missing_segment_is_refused_at_its_line() {
    let error = refusal(
        &case("resistors_series_missing"),
        "resistors_series_missing",
    );
    assert!(
        error.contains("tests/cases/resistors_series_missing.tile:3: unit A is 3 in series by 1 in parallel, 3 segments, but the rows hold 2"),
        "{error}"
    );
}

#[test]
fn a_parallel_group_with_a_segment_too_many_is_refused_at_its_line() {
    let error = refusal(
        &case("resistors_parallel_extra"),
        "resistors_parallel_extra",
    );
    assert!(
        error.contains("tests/cases/resistors_parallel_extra.tile:3: unit A is 2 in series by 1 in parallel, 2 segments, but the rows hold 4"),
        "{error}"
    );
}

#[test]
fn the_least_length_builds_and_one_grid_step_under_it_is_refused() {
    let out = scratch("resistors_length_minimum");
    gatil::build(&case("resistors_length_minimum"), &out).unwrap();
    let netlist =
        std::fs::read_to_string(out.join("spice/resistors_length_minimum.spice")).unwrap();
    assert!(
        netlist.contains("XA1 ra rb vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=0.51\n"),
        "{netlist}"
    );

    let error = refusal(
        &case("resistors_length_under_minimum"),
        "resistors_length_under_minimum",
    );
    assert!(
        error.contains("resistors_length_under_minimum.tile:2: l=0.505 is under 0.51 um, the least body that passes P+ poly.1a in Magic's rules, for res_high_po"),
        "{error}"
    );
}

#[test]
fn a_unit_with_both_ends_on_one_net_is_refused() {
    let error = refusal(
        &case("resistors_ends_on_one_net"),
        "resistors_ends_on_one_net",
    );
    assert!(
        error.contains("resistors_ends_on_one_net.tile:3: unit A has both ends on net ra"),
        "{error}"
    );
}

#[test]
fn transistor_terminals_are_refused_on_a_resistor() {
    let error = refusal(&case("resistors_mos_key"), "resistors_mos_key");
    assert!(
        error.contains("resistors_mos_key.tile:3: unknown key 'd' in unit"),
        "{error}"
    );
}

#[test]
fn netlist_has_one_kit_device_a_segment_chained_into_its_groups() {
    let out = scratch("resistors_medium");
    gatil::build(&tile("resistors_medium"), &out).unwrap();
    let text = std::fs::read_to_string(out.join("spice/resistors_medium.spice")).unwrap();
    let instances: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
    assert_eq!(instances.len(), 12, "{text}");
    assert!(!text.to_lowercase().contains(" m="), "{text}");
    assert!(text.contains(".subckt resistors_medium ra rb rc rd vss\n"));
    for line in [
        "XA1 ra a1_1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12",
        "XA2 a1_1 rb vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12",
        "XA3 ra a2_1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12",
        "XA4 a2_1 rb vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12",
        "XD1 vss vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12",
    ] {
        assert!(instances.contains(&line), "{line} is missing from\n{text}");
    }
}

#[test]
fn inner_nodes_keep_clear_of_port_names() {
    let (array, _) = drawn(&case("resistors_port_named_like_node"));
    let segments = resistor::segments(&array);
    let first = &segments[1];
    assert_eq!(first.name, "A1");
    assert_eq!(first.ends, ["a1_1".to_string(), "a1_1_".to_string()]);
}

#[test]
fn a_ring_is_drawn_closed_around_each_resistor_cell() {
    let out = scratch("rings");
    for name in ["resistors_small", "resistors_medium", "resistors_large"] {
        gatil::build(&tile(name), &out).unwrap();
        let report = gatil::rings::check_file(&out.join(format!("gds/{name}.gds")), name).unwrap();
        assert!(report.passed(), "{name}: {:?}", report.faults);
        assert_eq!(report.ptap_rings, 1, "{name}");

        // the ring's inner edge holds every piece of the resistors
        let (_, layout) = drawn(&tile(name));
        let tap = on(&layout, Layer::Tap);
        assert_eq!(tap.len(), 4, "{name}");
        let inner = bounding(tap).unwrap().grow(-gatil::ring::WIDTH);
        for shape in &layout.shapes {
            if matches!(
                shape.layer,
                Layer::Poly | Layer::PolyRes | Layer::Rpm | Layer::Licon
            ) {
                let rect = shape.rect;
                assert!(
                    inner.x0 < rect.x0
                        && rect.x1 < inner.x1
                        && inner.y0 < rect.y0
                        && rect.y1 < inner.y1,
                    "{name}: {shape:?} reaches the ring at {inner:?}"
                );
            }
        }
    }
}

#[test]
fn every_segment_has_the_drawn_body_and_two_heads() {
    for name in ["resistors_small", "resistors_medium", "resistors_large"] {
        let (array, layout) = drawn(&tile(name));
        let bodies = on(&layout, Layer::PolyRes);
        let sites = array.rows.iter().flatten().filter(|s| **s != Site::Empty);
        assert_eq!(bodies.len(), sites.count(), "{name}");
        for body in &bodies {
            assert_eq!((body.width(), body.height()), (array.w, array.l), "{name}");
        }
        let slots = on(&layout, Layer::Licon).len();
        assert!(slots >= 2 * bodies.len(), "{name}: {slots} slots");
    }
}

#[test]
fn every_rpm_marker_is_at_least_the_least_marker_width_at_one_and_two_columns() {
    let kind = gatil::tech::device("res_high_po").unwrap();
    for (w, _) in kind.widths {
        let w = gatil::geometry::format_um(*w);
        for (units, rows) in [
            ("unit A p=ra n=rb\n", "  A\n"),
            ("unit A p=ra n=rb series=3\n", "  A\n  A\n  A\n"),
            ("unit A p=ra n=rb series=2\n", "  AA\n"),
            (
                "unit A p=ra n=rb series=2\nunit B p=rc n=rd series=2\n",
                "  AB\n  BA\n",
            ),
        ] {
            let text = format!(
                "cell narrow\ndevice res_high_po w={w} l=0.51\n{units}rows\n{rows}ring ptap net=vss\n"
            );
            let Tile::Resistors(array) = reader::parse_tile("narrow.tile", &text).unwrap() else {
                panic!("not a resistor array: {text}");
            };
            let layout = resistor::draw(&array, &resistor::segments(&array)).unwrap();
            let markers = on(&layout, Layer::Rpm);
            assert!(!markers.is_empty(), "no rpm in {text}");
            for marker in markers {
                assert!(
                    marker.width() >= gatil::tech::RPM_1A && marker.height() >= gatil::tech::RPM_1A,
                    "rpm {marker:?} under {} nm in {text}",
                    gatil::tech::RPM_1A
                );
            }
        }
    }
}
