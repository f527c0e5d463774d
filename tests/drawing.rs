use std::path::{Path, PathBuf};

use gatil::capacitor;
use gatil::description::Tile;
use gatil::gds;
use gatil::geometry::Nm;
use gatil::geometry::Rect;
use gatil::layout::Layout;
use gatil::mos;
use gatil::netlist;
use gatil::reader;
use gatil::resistor;
use gatil::ring;
use gatil::tech::{self, Layer};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(format!("{name}.tile"))
}

fn tile(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tiles")
        .join(format!("{name}.tile"))
}

// every description under tiles/, by cell name, the primitives or the blocks of parts
fn descriptions(blocks: bool) -> Vec<String> {
    let mut names: Vec<String> =
        std::fs::read_dir(Path::new(env!("CARGO_MANIFEST_DIR")).join("tiles"))
            .unwrap()
            .map(|entry| entry.unwrap().path())
            .filter(|path| path.extension().is_some_and(|e| e == "tile"))
            .filter(|path| matches!(reader::read_tile(path), Ok(Tile::Block(_))) == blocks)
            .map(|path| path.file_stem().unwrap().to_string_lossy().into_owned())
            .collect();
    names.sort();
    names
}

fn library() -> Vec<String> {
    descriptions(false)
}

fn drawn(name: &str) -> Layout {
    match reader::read_tile(&tile(name)).unwrap() {
        Tile::Array(description) => mos::draw(&description).unwrap(),
        Tile::Resistors(array) => resistor::draw(&array, &resistor::segments(&array)).unwrap(),
        Tile::Capacitors(array) => capacitor::draw(&array, &capacitor::units(&array)).unwrap(),
        Tile::Pnps(array) => gatil::bipolar::draw(&array, &gatil::bipolar::units(&array)).unwrap(),
        Tile::Ring(cell) => ring::cell(&cell),
        Tile::Block(block) => panic!("{} is a block of parts", block.cell),
    }
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

#[test]
fn netlist_has_one_instance_a_finger_and_no_multiplier() {
    let description = reader::read(&tile("pair_medium")).unwrap();
    let fingers = mos::fingers(&description).unwrap();
    let text = netlist::subcircuit(&description, &fingers);
    let instances: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
    assert_eq!(instances.len(), 12);
    assert!(!text.to_lowercase().contains(" m="), "{text}");
    assert!(!text.contains("nf="), "{text}");
    assert!(
        text.contains(".subckt pair_medium outn inp tail1 outp inn vss\n"),
        "{text}"
    );
    assert!(instances.contains(&"XA1 outn inp tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5"));
}

#[test]
fn pair_dummies_sit_on_their_neighbours_drain_net() {
    let description = reader::read(&tile("pair_medium")).unwrap();
    let fingers = mos::fingers(&description).unwrap();
    let dummies: Vec<_> = fingers.iter().filter(|f| f.name.starts_with('D')).collect();
    assert_eq!(dummies.len(), 4);
    for dummy in &dummies {
        assert_ne!(dummy.d, dummy.s, "{dummy:?}");
        assert_eq!((dummy.g.as_str(), dummy.s.as_str()), ("vss", "vss"));
    }
    let drains: Vec<&str> = dummies.iter().map(|d| d.d.as_str()).collect();
    assert_eq!(drains, ["outn", "outn", "outp", "outp"]);
}

#[test]
fn dummies_with_both_sides_on_one_net_are_drawn_shorted() {
    let description = reader::read(&case("shorted_dummy")).unwrap();
    let fingers = mos::fingers(&description).unwrap();
    let sides: Vec<(&str, &str)> = fingers
        .iter()
        .filter(|f| f.name.starts_with('D'))
        .map(|f| (f.d.as_str(), f.s.as_str()))
        .collect();
    assert_eq!(
        sides,
        [
            ("vss", "vss"),
            ("outn", "vss"),
            ("outn", "vss"),
            ("vss", "vss")
        ]
    );
    mos::draw(&description).unwrap();
}

#[test]
fn neighbours_without_a_shared_net_are_refused() {
    let description = reader::read(&case("no_shared_net")).unwrap();
    let error = mos::draw(&description).unwrap_err();
    assert!(
        error.ends_with(
            "no_shared_net.tile:6: row 1 sites 1..4: neighbouring units share no diffusion net"
        ),
        "{error}"
    );
}

#[test]
fn a_net_without_a_finger_or_ring_is_refused_at_its_line() {
    for (name, ending) in [
        ("dummy_source_unused", "dummy_source_unused.tile:5: net dsrc is on no finger or ring, so the cell has no pin for it"),
        ("plain_array_no_ring", "plain_array_no_ring.tile:3: net vss is on no finger or ring, so the cell has no pin for it"),
    ] {
        let description = reader::read(&case(name)).unwrap();
        let error = mos::draw(&description).unwrap_err();
        assert!(error.ends_with(ending), "{error}");
    }
}

#[test]
fn an_empty_site_builds() {
    let description = reader::read(&case("empty_site")).unwrap();
    let fingers = mos::fingers(&description).unwrap();
    assert_eq!(fingers.len(), 11);
    let layout = mos::draw(&description).unwrap();
    let diffusion = layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Diff)
        .count();
    assert_eq!(diffusion, 2);
}

#[test]
fn drawing_stays_on_grid() {
    for name in library() {
        let layout = drawn(&name);
        for shape in &layout.shapes {
            assert!(shape.rect.on_grid(), "{name}: {shape:?}");
            assert!(
                shape.rect.x0 >= 0 && shape.rect.y0 >= 0,
                "{name}: {shape:?}"
            );
        }
    }
    let description = reader::read(&case("minimum")).unwrap();
    let layout = mos::draw(&description).unwrap();
    assert!(layout.shapes.iter().all(|shape| shape.rect.on_grid()));
}

#[test]
fn every_port_is_labelled_on_its_track() {
    let description = reader::read(&tile("pair_large")).unwrap();
    let layout = mos::draw(&description).unwrap();
    let labels: Vec<(&str, Layer)> = layout
        .labels
        .iter()
        .map(|l| (l.text.as_str(), l.layer))
        .collect();
    assert_eq!(
        labels,
        [
            ("outn", Layer::Met2),
            ("inp", Layer::Met1),
            ("tail1", Layer::Met2),
            ("outp", Layer::Met2),
            ("inn", Layer::Met1),
            ("vss", Layer::Met1),
        ]
    );
    for label in &layout.labels {
        let under = layout.shapes.iter().any(|shape| {
            shape.layer == label.layer
                && shape.rect == label.pin
                && shape.net.as_deref() == Some(label.text.as_str())
        });
        assert!(under, "{label:?} lies on no metal of its own net");
    }
}

fn filler(shapes: usize) -> Layout {
    let mut layout = Layout::new("filler");
    for index in 0..shapes as i64 {
        layout.add(
            Layer::Met1,
            Rect::new(0, index * 500, 300, index * 500 + 300),
        );
    }
    layout
}

#[test]
fn size_check_refuses_a_cell_just_over_the_limit() {
    // boundaries until the stream passes the limit
    let mut shapes = 500;
    let error = loop {
        match gds::encode(&filler(shapes)) {
            Ok(_) => shapes += 1,
            Err(error) => break error,
        }
        assert!(shapes < 5000, "no stream grew past the limit");
    };
    assert!(error.contains("over the 50000-byte limit"), "{error}");
    let over: u64 = error.split_whitespace().nth(2).unwrap().parse().unwrap();
    assert!(
        over > gds::SIZE_LIMIT && over < gds::SIZE_LIMIT + 100,
        "{over}"
    );

    let bytes = gds::encode(&filler(shapes - 1))
        .expect("one shape fewer is under the limit")
        .len() as u64;
    assert!(
        bytes <= gds::SIZE_LIMIT && bytes > gds::SIZE_LIMIT - 100,
        "{bytes}"
    );

    assert!(gds::check_size(gds::SIZE_LIMIT).is_ok());
    assert!(gds::check_size(gds::SIZE_LIMIT + 1).is_err());
}

#[test]
fn each_block_writes_its_own_cell_under_the_limit() {
    let folder = scratch("blocks");
    for name in descriptions(true) {
        gatil::build(&tile(&name), &folder).unwrap();
        let bytes = std::fs::metadata(folder.join("block").join(format!("{name}.gds")))
            .unwrap()
            .len();
        assert!(bytes <= gds::SIZE_LIMIT, "{name}: {bytes}");
    }
}

#[test]
fn library_cells_build_under_the_limit() {
    let folder = scratch("library");
    let names = library();
    assert_eq!(names.len(), 35, "{names:?}");
    for name in &names {
        let summary = gatil::build(&tile(name), &folder).unwrap();
        assert!(summary.starts_with(name), "{summary}");
        let bytes = std::fs::metadata(folder.join("gds").join(format!("{name}.gds")))
            .unwrap()
            .len();
        assert!(bytes <= gds::SIZE_LIMIT, "{name}: {bytes}");
        assert!(folder.join("lef").join(format!("{name}.lef")).exists());
        assert!(folder.join("spice").join(format!("{name}.spice")).exists());
    }
}

#[test]
fn builds_repeat_byte_for_byte() {
    let first = scratch("repeat_first");
    let second = scratch("repeat_second");
    gatil::build(&tile("pair_small"), &first).unwrap();
    gatil::build(&tile("pair_small"), &second).unwrap();
    for path in [
        "gds/pair_small.gds",
        "lef/pair_small.lef",
        "spice/pair_small.spice",
    ] {
        assert_eq!(
            std::fs::read(first.join(path)).unwrap(),
            std::fs::read(second.join(path)).unwrap(),
            "{path}"
        );
    }
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && inner.x1 <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
}

// pieces of metal joined by touching on one layer or by a cut into both, with the nets of each piece
fn pieces(layout: &Layout) -> Vec<Vec<String>> {
    let metal: Vec<_> = layout
        .shapes
        .iter()
        .filter(|s| matches!(s.layer, Layer::Li | Layer::Met1 | Layer::Met2))
        .collect();
    let mut parent: Vec<usize> = (0..metal.len()).collect();
    fn root(parent: &mut [usize], mut i: usize) -> usize {
        while parent[i] != i {
            parent[i] = parent[parent[i]];
            i = parent[i];
        }
        i
    }
    let join = |parent: &mut Vec<usize>, a: usize, b: usize| {
        let (ra, rb) = (root(parent, a), root(parent, b));
        parent[ra] = rb;
    };
    for a in 0..metal.len() {
        for b in a + 1..metal.len() {
            if metal[a].layer == metal[b].layer && touches(&metal[a].rect, &metal[b].rect) {
                join(&mut parent, a, b);
            }
        }
    }
    for array in &layout.contacts {
        let (lower, upper) = match array.layer {
            Layer::Mcon => (Layer::Li, Layer::Met1),
            Layer::Via => (Layer::Met1, Layer::Met2),
            _ => continue,
        };
        for cut in array.cuts(tech::contact_size(array.layer)) {
            let below: Vec<usize> = (0..metal.len())
                .filter(|&i| metal[i].layer == lower && contains(&metal[i].rect, &cut))
                .collect();
            let above: Vec<usize> = (0..metal.len())
                .filter(|&i| metal[i].layer == upper && contains(&metal[i].rect, &cut))
                .collect();
            assert!(
                !below.is_empty() && !above.is_empty(),
                "{:?} cut at {cut:?} lands on nothing",
                array.layer
            );
            for &i in below.iter().chain(&above) {
                join(&mut parent, i, below[0]);
            }
        }
    }
    let mut groups: std::collections::BTreeMap<usize, Vec<String>> = Default::default();
    for i in 0..metal.len() {
        let net = metal[i].net.clone().unwrap_or_else(|| "(none)".to_string());
        let group = groups.entry(root(&mut parent, i)).or_default();
        if !group.contains(&net) {
            group.push(net);
        }
    }
    groups.into_values().collect()
}

fn assert_each_net_in_one_piece(name: &str, layout: &Layout, ports: &[String]) {
    let pieces = pieces(layout);
    for piece in &pieces {
        assert_eq!(piece.len(), 1, "{name}: nets {piece:?} are shorted");
    }
    for port in ports {
        let count = pieces.iter().filter(|piece| piece[0] == *port).count();
        assert_eq!(count, 1, "{name}: {port} is in {count} pieces");
    }
}

#[test]
fn every_net_is_one_piece_and_no_two_nets_touch() {
    for name in [
        "pair_small",
        "pair_medium",
        "pair_large",
        "mirror_small",
        "mirror_medium",
        "mirror_large",
    ] {
        let description = reader::read(&tile(name)).unwrap();
        let layout = mos::draw(&description).unwrap();
        assert_each_net_in_one_piece(name, &layout, &description.ports());
    }
    for name in ["diode_unit", "no_ring", "empty_site", "minimum"] {
        let description = reader::read(&case(name)).unwrap();
        let layout = mos::draw(&description).unwrap();
        assert_each_net_in_one_piece(name, &layout, &description.ports());
    }
    for name in [
        "resistors_small",
        "resistors_medium",
        "resistors_large",
        "resistors_min_narrow",
        "resistors_min_wide",
        "resistors_narrow_single",
        "resistors_narrow_column",
        "resistors_load",
    ] {
        let Tile::Resistors(array) = reader::read_tile(&tile(name)).unwrap() else {
            panic!("{name} is not a resistor array");
        };
        let layout = resistor::draw(&array, &resistor::segments(&array)).unwrap();
        assert_each_net_in_one_piece(name, &layout, &array.ports());
    }
}

#[test]
fn a_drain_on_a_gate_net_is_labelled_on_metal_2() {
    let description = reader::read(&case("diode_unit")).unwrap();
    let layout = mos::draw(&description).unwrap();
    let label = layout.labels.iter().find(|l| l.text == "bias1").unwrap();
    assert_eq!(label.layer, Layer::Met2);
}

#[test]
fn odd_rows_take_their_tracks_in_reverse() {
    let description = reader::read(&tile("pair_medium")).unwrap();
    let layout = mos::draw(&description).unwrap();
    let track = |net: &str, layer: Layer| -> Vec<Nm> {
        let mut centres: Vec<Nm> = layout
            .shapes
            .iter()
            .filter(|s| s.layer == layer && s.net.as_deref() == Some(net) && s.rect.width() > 4000)
            .map(|s| (s.rect.y0 + s.rect.y1) / 2)
            .collect();
        centres.sort();
        centres
    };
    let (outn, outp) = (track("outn", Layer::Met2), track("outp", Layer::Met2));
    let (inp, inn) = (track("inp", Layer::Met1), track("inn", Layer::Met1));
    assert_eq!((outn.len(), outp.len(), inp.len(), inn.len()), (2, 2, 2, 2));

    // the upper row has outn nearest its diffusion, the lower row outp
    assert!(outn[1] < outp[1] && outp[0] < outn[0], "{outn:?} {outp:?}");
    assert!(inp[1] > inn[1] && inn[0] > inp[0], "{inp:?} {inn:?}");
}

#[test]
fn mirror_outputs_are_four_times_the_reference_with_dummies_on_drains() {
    for (name, fingers, reference) in [
        ("mirror_small", 12, 2),
        ("mirror_medium", 20, 2),
        ("mirror_large", 40, 4),
    ] {
        let description = reader::read(&tile(name)).unwrap();
        let fingers_drawn = mos::fingers(&description).unwrap();
        assert_eq!(fingers_drawn.len(), fingers, "{name}");
        let count = |drain: &str| {
            fingers_drawn
                .iter()
                .filter(|f| f.d == drain && f.g == "bias" && !f.name.starts_with('D'))
                .count()
        };
        assert_eq!(count("bias"), reference, "{name}");
        let ratio = if name == "mirror_small" { 2 } else { 4 };
        assert_eq!(count("outa"), ratio * reference, "{name}");
        assert_eq!(count("outb"), ratio * reference, "{name}");
        for finger in &fingers_drawn {
            assert_eq!(finger.s, "vss", "{name}: {finger:?}");
            if finger.name.starts_with('D') {
                assert_eq!(
                    (finger.d.as_str(), finger.g.as_str()),
                    ("bias", "vss"),
                    "{name}"
                );
            }
        }
        let text = netlist::subcircuit(&description, &fingers_drawn);
        assert!(
            text.contains(&format!(".subckt {name} bias vss outa outb\n")),
            "{text}"
        );
        assert!(!text.to_lowercase().contains(" m="), "{text}");
    }
}

#[test]
fn the_largest_ring_and_a_far_larger_one_stay_under_the_limit() {
    for name in ["ptap_ring_large", "nwell_ring_large"] {
        let Tile::Ring(cell) = reader::read_tile(&tile(name)).unwrap() else {
            panic!("{name} is not a ring cell")
        };
        assert!(cell.inner_w >= 60_000 && cell.inner_h >= 60_000, "{name}");
        let layout = ring::cell(&cell);
        assert_eq!(
            layout.contacts.len(),
            8,
            "{name}: contacts are one array a side and layer"
        );
        let bytes = gds::encode(&layout).unwrap().len();
        assert!(bytes < 4_000, "{name}: {bytes}");
    }

    // a ring around a square millimetre writes the same number of records
    let text = "cell ring_square_mm\nring ptap net=vss inner=1000x1000\n";
    let Tile::Ring(cell) = reader::parse_tile("square_mm.tile", text).unwrap() else {
        panic!("not a ring cell")
    };
    let bytes = gds::encode(&ring::cell(&cell)).unwrap().len();
    assert!(bytes < 4_000, "{bytes}");
}

#[test]
fn an_nwell_ring_sits_in_a_well_that_covers_its_inner_area() {
    let layout = drawn("nwell_ring_small");
    let wells: Vec<&Rect> = layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Nwell)
        .map(|s| &s.rect)
        .collect();
    assert_eq!(wells.len(), 1);
    for shape in layout.shapes.iter().filter(|s| s.layer == Layer::Tap) {
        assert!(contains(wells[0], &shape.rect.grow(180)), "{shape:?}");
    }
    assert!(layout.shapes.iter().all(|s| s.layer != Layer::Psdm));
    assert_eq!(layout.labels.len(), 1);
    assert_eq!(
        (layout.labels[0].text.as_str(), layout.labels[0].layer),
        ("vdd", Layer::Met1)
    );
}

#[test]
fn an_ntap_ring_keeps_its_well_to_a_band_under_the_tap() {
    let layout = drawn("ntap_ring_block");
    let on = |layer: Layer| -> Vec<Rect> {
        layout
            .shapes
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| s.rect)
            .collect()
    };
    let taps = on(Layer::Tap);
    let wells = on(Layer::Nwell);
    assert_eq!((taps.len(), wells.len()), (4, 4));

    // difftap.10 and nwell.1
    for tap in &taps {
        assert!(
            wells.iter().any(|well| contains(well, &tap.grow(180))),
            "{tap:?}"
        );
    }
    for well in &wells {
        assert!(well.width().min(well.height()) >= 840, "{well:?}");
    }

    // the inner area is substrate but for the band's inner 0.215 um
    let outer = taps.iter().skip(1).fold(taps[0], |all, tap| all.union(tap));
    let inner = outer.grow(-ring::WIDTH);
    assert_eq!((inner.width(), inner.height()), (140_000, 160_000));
    let hole = inner.grow(-215);
    for well in &wells {
        let overlap = Rect::new(
            well.x0.max(hole.x0),
            well.y0.max(hole.y0),
            well.x1.min(hole.x1),
            well.y1.min(hole.y1),
        );
        assert!(
            overlap.width() <= 0 || overlap.height() <= 0,
            "{well:?} reaches into {hole:?}"
        );
    }
    assert!(layout.shapes.iter().all(|s| s.layer != Layer::Psdm));
    assert_eq!(
        (layout.labels[0].text.as_str(), layout.labels[0].layer),
        ("vdd", Layer::Met1)
    );
    let bytes = gds::encode(&layout).unwrap().len();
    assert!(bytes < 4_000, "{bytes}");
}

#[test]
fn the_least_ntap_ring_keeps_nwell_spacing_across_its_inner_area() {
    let Tile::Ring(cell) = reader::read_tile(&case("ntap_ring_minimum")).unwrap() else {
        panic!("not a ring cell")
    };
    let layout = ring::cell(&cell);
    let wells: Vec<Rect> = layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Nwell)
        .map(|s| s.rect)
        .collect();
    let upright: Vec<&Rect> = wells.iter().filter(|w| w.height() > w.width()).collect();
    let lying: Vec<&Rect> = wells.iter().filter(|w| w.width() > w.height()).collect();
    assert_eq!((upright.len(), lying.len()), (2, 2), "{wells:?}");

    // nwell.2a across the hole, which one step less would break
    let across = |a: &Rect, b: &Rect| a.x0.max(b.x0) - a.x1.min(b.x1);
    let up = |a: &Rect, b: &Rect| a.y0.max(b.y0) - a.y1.min(b.y1);
    assert_eq!(across(upright[0], upright[1]), 1_270);
    assert_eq!(up(lying[0], lying[1]), 1_270);
}
