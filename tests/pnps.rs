mod common;

use std::path::{Path, PathBuf};

use common::tile;

use gatil::bipolar;
use gatil::description::{Passive, Site, Tile};
use gatil::layout::Layout;
use gatil::reader;
use gatil::tech::Layer;

const CELLS: [&str; 3] = ["pnp_small", "pnp_medium", "pnp_large"];

fn case(name: &str) -> PathBuf {
    common::case_file(&format!("{name}.tile"))
}

fn scratch(name: &str) -> PathBuf {
    common::scratch("pnps", name)
}

fn refusal(path: &Path, name: &str) -> String {
    common::refusal("pnps", path, name)
}

fn drawn(path: &Path) -> (Passive, Layout) {
    match reader::read_tile(path).unwrap() {
        Tile::Pnps(array) => {
            let layout = bipolar::draw(&array, &bipolar::units(&array)).unwrap();
            (array, layout)
        }
        other => panic!("{} is not a pnp array: {other:?}", path.display()),
    }
}

fn instances(netlist: &str) -> Vec<&str> {
    netlist.lines().filter(|l| l.starts_with('X')).collect()
}

#[test]
fn an_emitter_the_kit_does_not_model_is_refused_at_its_line() {
    let error = refusal(&case("pnp_emitter_off_kit"), "pnp_emitter_off_kit");
    assert!(
        error.contains("tests/cases/pnp_emitter_off_kit.tile:2: w=1.0 is not one of the kit's pnp_05v5 emitter sizes, 0.68, 3.4 um"),
        "{error}"
    );
}

#[test]
fn an_emitter_that_is_not_square_is_refused_at_its_line() {
    let error = refusal(&case("pnp_emitter_not_square"), "pnp_emitter_not_square");
    assert!(
        error.contains("pnp_emitter_not_square.tile:2: l=0.68 differs from w=3.4, and the kit's pnp_05v5 emitters are square"),
        "{error}"
    );
}

#[test]
fn a_single_unit_off_the_common_centroid_is_refused_with_its_offset_in_either_unit_order() {
    for name in ["pnp_off_centre_ab", "pnp_off_centre_ba"] {
        let error = refusal(&case(name), name);
        assert!(
            error.contains(&format!("{name}.tile:6: unit A has its centroid +1.000 sites across and +0.000 sites down from the common centroid")),
            "{error}"
        );
    }
}

#[test]
fn an_array_without_its_collector_ring_is_refused() {
    let error = refusal(&case("pnp_no_ring"), "pnp_no_ring");
    assert!(
        error.contains(
            "pnp_no_ring.tile:1: cell pnp_no_ring has no ring line, and a pnp_05v5 array needs a ptap ring, which is the collector of every unit"
        ),
        "{error}"
    );
}

#[test]
fn emitters_on_the_base_or_the_collector_are_refused() {
    let error = refusal(&case("pnp_emitter_on_base"), "pnp_emitter_on_base");
    assert!(
        error
            .contains("pnp_emitter_on_base.tile:3: unit A has its emitter and base both on net ea"),
        "{error}"
    );
    let error = refusal(&case("pnp_emitter_on_ring"), "pnp_emitter_on_ring");
    assert!(
        error.contains(
            "pnp_emitter_on_ring.tile:3: unit A has its emitter on the ring's net vss, the collector"
        ),
        "{error}"
    );
}

#[test]
fn dummies_off_the_collector_net_are_refused() {
    let error = refusal(&case("pnp_dummy_off_ring"), "pnp_dummy_off_ring");
    assert!(
        error.contains("pnp_dummy_off_ring.tile:5: dummy units are tied to the collector, the ring's net vss, not to vdd"),
        "{error}"
    );
}

#[test]
fn a_row_needing_more_tracks_than_its_sites_hold_is_refused() {
    let error = refusal(&case("pnp_too_many_tracks"), "pnp_too_many_tracks");
    assert!(
        error.contains("pnp_too_many_tracks.tile:8: the row needs 8 tracks, and a row of 0.68 um emitters holds 6"),
        "{error}"
    );
}

#[test]
fn netlist_has_one_kit_device_a_unit_in_collector_base_emitter_order() {
    let out = scratch("netlists");
    for (name, model, count, ratio) in [
        ("pnp_small", "sky130_fd_pr__pnp_05v5_W0p68L0p68", 16, (2, 2)),
        (
            "pnp_medium",
            "sky130_fd_pr__pnp_05v5_W3p40L3p40",
            25,
            (1, 8),
        ),
        (
            "pnp_large",
            "sky130_fd_pr__pnp_05v5_W3p40L3p40",
            49,
            (1, 24),
        ),
    ] {
        gatil::build(&tile(name), &out).unwrap();
        let text = std::fs::read_to_string(out.join(format!("spice/{name}.spice"))).unwrap();
        assert!(
            text.contains(&format!(".subckt {name} ea ba eb bb vss\n")),
            "{text}"
        );
        assert!(!text.to_lowercase().contains(" m="), "{text}");
        let lines = instances(&text);
        assert_eq!(lines.len(), count, "{text}");
        let a = format!(" vss ba ea {model}");
        let b = format!(" vss bb eb {model}");
        let d = format!(" vss vss vss {model}");
        let count_of = |tail: &str| lines.iter().filter(|l| l.ends_with(tail)).count();
        assert_eq!((count_of(&a), count_of(&b)), ratio, "{name}\n{text}");
        assert_eq!(count_of(&d), count - ratio.0 - ratio.1, "{name}\n{text}");
    }
}

#[test]
fn bases_on_the_collector_net_are_tied_to_the_ring() {
    let out = scratch("pnp_bases_grounded");
    gatil::build(&case("pnp_bases_grounded"), &out).unwrap();
    let text = std::fs::read_to_string(out.join("spice/pnp_bases_grounded.spice")).unwrap();
    assert!(
        text.contains(".subckt pnp_bases_grounded ea eb vss\n"),
        "{text}"
    );
    assert!(
        text.contains("XA1 vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68\n"),
        "{text}"
    );
    let report = gatil::rings::check_file(
        &out.join("gds/pnp_bases_grounded.gds"),
        "pnp_bases_grounded",
    )
    .unwrap();
    assert!(report.passed(), "{:?}", report.faults);
}

#[test]
fn every_site_is_one_unit_cell_inside_the_collector_grid() {
    let out = scratch("cells");
    for name in CELLS {
        gatil::build(&tile(name), &out).unwrap();
        let gds = out.join(format!("gds/{name}.gds"));
        let bytes = std::fs::metadata(&gds).unwrap().len();
        assert!(bytes < gatil::gds::SIZE_LIMIT, "{name}: {bytes} bytes");

        let (array, layout) = drawn(&tile(name));
        let sites = array
            .rows
            .iter()
            .flatten()
            .filter(|s| **s != Site::Empty)
            .count();
        assert_eq!(layout.children.len(), 1, "{name}");
        assert_eq!(layout.instances.len(), sites, "{name}");

        // one p-tap grid for the collector, and a base ring in its own well round each emitter
        let report = gatil::rings::check_file(&gds, name).unwrap();
        assert!(report.passed(), "{name}: {:?}", report.faults);
        assert_eq!(report.ptap_rings, 1, "{name}");
        assert_eq!(
            (report.ntap_rings, report.diffusions, report.wells),
            (sites, sites, sites),
            "{name}"
        );

        // every emitter is the drawn size, and the pnp marker covers every well
        let flat = layout.flat();
        let of = |layer: Layer| -> Vec<gatil::geometry::Rect> {
            flat.shapes
                .iter()
                .filter(|s| s.layer == layer)
                .map(|s| s.rect)
                .collect()
        };
        let emitters = of(Layer::Diff);
        assert_eq!(emitters.len(), sites, "{name}");
        for emitter in &emitters {
            assert_eq!(
                (emitter.width(), emitter.height()),
                (array.w, array.w),
                "{name}"
            );
        }
        let marker = of(Layer::PnpId);
        assert_eq!(marker.len(), 1, "{name}");
        for well in of(Layer::Nwell) {
            assert!(
                marker[0].x0 < well.x0
                    && well.x1 < marker[0].x1
                    && marker[0].y0 < well.y0
                    && well.y1 < marker[0].y1,
                "{name}: {well:?} is outside the marker {:?}",
                marker[0]
            );
        }
    }
}
