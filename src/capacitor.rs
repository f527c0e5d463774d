use std::collections::BTreeMap;

use crate::array::*;
use crate::description::{Passive, Site};
use crate::geometry::{Nm, Rect};
use crate::layout::{ContactArray, Layout};
use crate::netlist::Element;
use crate::tech::*;

// kit rules that tech.rs does not hold, under their rule names: the 0.4 um spacing of metal 3
// and metal 4 next to metal wider than 3 um, which every plate is
const M3_3D: Nm = 400;
const M4_5B: Nm = 400;

// straps, plate pieces, tracks and jumpers on metal 3 and metal 4
const WIRE: Nm = 400;
const SPACE: Nm = max(M3_3D, M4_5B);
const PITCH: Nm = WIRE + SPACE;
const CUT_ENCLOSURE: Nm = (WIRE - VIA3_1) / 2;

// metal 3 that is not a unit's own plate keeps capm.2b from every plate, which lies capm.3
// outside its capm
const PLATE_CLEARANCE: Nm = CAPM_2B + CAPM_3;
const COLUMN_GAP: Nm = PLATE_CLEARANCE + CAPM_3;

// the via 3 that drops a top plate to metal 3, below the row's capm
const LANDING_TOP: Nm = PLATE_CLEARANCE + CUT_ENCLOSURE;
const TONGUE_END: Nm = LANDING_TOP + VIA3_1 + CUT_ENCLOSURE;
const FIRST_TRACK: Nm = TONGUE_END + SPACE + WIRE / 2;

// Magic counts metal 4 over the bottom plate as wiring even where capm lies between, so the
// top plate is contacted by one short column of vias rather than across its area
const PLATE_VIAS: Nm = 3;
const TONGUE_IN: Nm = CAPM_4 + PLATE_VIAS * (VIA3_1 + VIA3_2) - VIA3_2 + CUT_ENCLOSURE;

// metal 3 and metal 2 pads of the via stack onto the ring's metal 1
const RING_PAD_HEIGHT: Nm = 700;
const M2_PAD: Nm = VIA2_1A + 2 * VIA2_4A;

// boundaries a unit writes at least: capm, bottom plate, tongue, piece and strap
const UNIT_BOUNDARIES: u64 = 5;

const _: () = assert!(CUT_ENCLOSURE >= VIA3_5 && CUT_ENCLOSURE >= M4_3);
const _: () = assert!(WIRE >= M3_1 && WIRE >= M4_1 && SPACE >= M3_2 && SPACE >= M4_2);
const _: () = assert!(COLUMN_GAP - 2 * CAPM_3 >= CAPM_2B && COLUMN_GAP >= CAPM_2A);
const _: () = assert!(LANDING_TOP - CUT_ENCLOSURE >= CAPM_5);
const _: () = assert!(WIRE * (RING_PAD_HEIGHT - 5) > M3_6);
const _: () = assert!((WIRE - VIA2_1A) / 2 >= M3_4);
const _: () = assert!((M2_PAD - VIA_1A) / 2 >= M2_5 && (RING_WIDTH - VIA_1A) / 2 >= VIA_5A);

const fn max(a: Nm, b: Nm) -> Nm {
    if a > b {
        a
    } else {
        b
    }
}

// one element a unit or dummy site, named by letter and count in reading order
pub fn units(array: &Passive) -> Vec<Element> {
    let mut elements = Vec::new();
    let mut counts: BTreeMap<char, usize> = BTreeMap::new();
    for site in array.rows.iter().flatten() {
        let (letter, ends) = match site {
            Site::Empty => continue,
            Site::Unit(index) => {
                let unit = &array.units[*index];
                (unit.letter, unit.ends.clone())
            }
            Site::Dummy => {
                let net = array.dummy.clone().expect("dummy sites need a dummy line");
                ('D', [net.clone(), net])
            }
        };
        let count = counts.entry(letter).or_insert(0);
        *count += 1;
        elements.push(Element {
            name: format!("{letter}{count}"),
            ends,
        });
    }
    elements
}

// top plate nets ahead of the others and the ring net last, each group in the given order, so
// that no unit's top plate track lies next to its bottom plate track
fn top_plates_first(mut nets: Vec<String>, tops: &[String], ring: Option<&str>) -> Vec<String> {
    nets.sort_by_key(|net| (Some(net.as_str()) == ring, !tops.contains(net)));
    nets
}

// the nets of a site's top and bottom plate
fn plates(array: &Passive, site: &Site) -> Option<[String; 2]> {
    match site {
        Site::Empty => None,
        Site::Unit(index) => Some(array.units[*index].ends.clone()),
        Site::Dummy => array.dummy.clone().map(|net| [net.clone(), net]),
    }
}

// every site is at least a unit and a gap wide and high, and writes its boundaries
fn check_before_drawing(array: &Passive) -> Result<(), String> {
    check_sites(
        &array.rows,
        "units",
        UNIT_BOUNDARIES * crate::gds::BOUNDARY_BYTES,
        (array.w + COLUMN_GAP, array.l + COLUMN_GAP),
    )
    .map_err(|message| array.at(array.cell_line, message))
}

fn via3(layout: &mut Layout, x_centre: Nm, y_centre: Nm) {
    layout.contacts.push(single(
        Layer::Via3,
        x_centre - VIA3_1 / 2,
        y_centre - VIA3_1 / 2,
    ));
}

pub fn draw(array: &Passive, elements: &[Element]) -> Result<Layout, String> {
    check_before_drawing(array)?;
    let w = array.w;
    let ports = array.ports();
    let ring_net = array.ring.as_ref().map(|ring| ring.net.as_str());
    let mut layout = Layout::new(&array.cell);

    check_nets(array, elements, &ports, ring_net)?;

    let tops: Vec<String> = array
        .units
        .iter()
        .map(|unit| unit.ends[0].clone())
        .collect();
    let row_nets = row_nets(array, &ports, &tops, ring_net);

    let column_pitch = w + COLUMN_GAP;
    let columns = array.rows[0].len() as Nm;
    let array_right = (columns - 1) * column_pitch + w;

    let (spans, lowest) = draw_rows(&mut layout, array, &row_nets, column_pitch);

    let jumper_order = top_plates_first(ports.clone(), &tops, ring_net);
    let left = join_tracks(&mut layout, &jumper_order, &spans, ring_net);

    // the ring clears the stack pads by capm.2b on the right
    let rows = Rect::new(0, lowest, array_right + PLATE_CLEARANCE, CAPM_3);
    let inner = ring_inner(&layout, rows);
    let stack_x = inner.x1 + RING_WIDTH / 2;

    draw_tracks(&mut layout, &spans, &left, array_right, ring_net, stack_x);

    draw_ring(&mut layout, array.ring.as_ref(), inner);

    label_ports(&mut layout, array, Layer::Met4, &spans, "track")?;

    to_origin(&mut layout);
    Ok(layout)
}

// every net of the pattern lies on a unit or the ring
fn check_nets(
    array: &Passive,
    elements: &[Element],
    ports: &[String],
    ring_net: Option<&str>,
) -> Result<(), String> {
    for net in ports {
        let used = elements.iter().any(|element| element.ends.contains(net))
            || ring_net == Some(net.as_str());
        if !used {
            return Err(array.at(
                array.net_line(net),
                format!("net {net} is on no unit or ring, so the cell has no pin for it"),
            ));
        }
    }
    Ok(())
}

// each row has tracks for its own nets, in reverse order on odd rows
fn row_nets(
    array: &Passive,
    ports: &[String],
    tops: &[String],
    ring_net: Option<&str>,
) -> Vec<Vec<String>> {
    let mut row_nets: Vec<Vec<String>> = Vec::new();
    for (row, sites) in array.rows.iter().enumerate() {
        let nets = sites
            .iter()
            .filter_map(|site| plates(array, site))
            .flatten();
        let nets = top_plates_first(ordered(nets, ports), tops, ring_net);
        row_nets.push(alternate(&nets, row, ring_net));
    }
    row_nets
}

// rows of units from the top down, each with its channel of tracks below it
fn draw_rows(
    layout: &mut Layout,
    array: &Passive,
    row_nets: &[Vec<String>],
    column_pitch: Nm,
) -> (BTreeMap<String, Vec<Nm>>, Nm) {
    let w = array.w;
    let l = array.l;
    let mut spans: BTreeMap<String, Vec<Nm>> = BTreeMap::new();
    let mut capm_top = 0;
    let mut lowest = 0;
    for (row, sites) in array.rows.iter().enumerate() {
        let bottom = capm_top - l;
        let nets = &row_nets[row];
        let track = |net: &str| {
            let index = nets.iter().position(|n| n == net).unwrap() as Nm;
            bottom - FIRST_TRACK - index * PITCH
        };
        for net in nets {
            spans.entry(net.clone()).or_default().push(track(net));
        }

        for (column, site) in sites.iter().enumerate() {
            let Some([top, bottom_net]) = plates(array, site) else {
                continue;
            };
            let x0 = column as Nm * column_pitch;
            let capm = Rect::new(x0, bottom, x0 + w, capm_top);
            draw_unit(layout, capm, &bottom_net);

            // odd columns are mirrored, so that a piece only faces a piece across a gap, and
            // a strap a strap
            let (piece_x, strap_x) = if column % 2 == 0 {
                (WIRE, w - WIRE)
            } else {
                (w - WIRE, WIRE)
            };
            wire_top_plate(layout, x0 + piece_x, bottom, track(&top), &top);
            wire_bottom_plate(
                layout,
                x0 + strap_x,
                bottom,
                track(&bottom_net),
                &bottom_net,
            );
        }

        let channel = FIRST_TRACK + (nets.len().max(1) as Nm - 1) * PITCH + WIRE / 2;
        lowest = bottom - channel;
        capm_top = lowest - PLATE_CLEARANCE;
    }
    (spans, lowest)
}

// top plate: a column of vias under a metal 4 tongue, a via down to a metal 3 piece clear of
// every capm, and a via up to the track
fn wire_top_plate(layout: &mut Layout, x: Nm, bottom: Nm, track: Nm, net: &str) {
    layout.add_net(
        Layer::Met4,
        Rect::new(
            x - WIRE / 2,
            bottom - TONGUE_END,
            x + WIRE / 2,
            bottom + TONGUE_IN,
        ),
        net,
    );
    layout.contacts.push(ContactArray {
        layer: Layer::Via3,
        x: x - VIA3_1 / 2,
        y: bottom + CAPM_4,
        columns: 1,
        rows: PLATE_VIAS,
        pitch_x: 0,
        pitch_y: VIA3_1 + VIA3_2,
    });
    via3(layout, x, bottom - LANDING_TOP - VIA3_1 / 2);
    layout.add_net(
        Layer::Met3,
        Rect::new(
            x - WIRE / 2,
            track - WIRE / 2,
            x + WIRE / 2,
            bottom - PLATE_CLEARANCE,
        ),
        net,
    );
    via3(layout, x, track);
}

// bottom plate: a metal 3 strap from the plate down to a via on the track
fn wire_bottom_plate(layout: &mut Layout, x: Nm, bottom: Nm, track: Nm, net: &str) {
    layout.add_net(
        Layer::Met3,
        Rect::new(x - WIRE / 2, track - WIRE / 2, x + WIRE / 2, bottom),
        net,
    );
    via3(layout, x, track);
}

// metal 3 jumpers on the left join the tracks of a net in several rows
fn join_tracks(
    layout: &mut Layout,
    nets: &[String],
    spans: &BTreeMap<String, Vec<Nm>>,
    ring_net: Option<&str>,
) -> BTreeMap<String, Nm> {
    let mut left: BTreeMap<String, Nm> = BTreeMap::new();
    let mut jumper_x1 = -PLATE_CLEARANCE;
    for net in nets {
        let Some(centres) = spans.get(net) else {
            continue;
        };
        if centres.len() < 2 || ring_net == Some(net.as_str()) {
            continue;
        }
        let jumper_x0 = jumper_x1 - WIRE;
        let low = *centres.iter().min().unwrap();
        let high = *centres.iter().max().unwrap();
        layout.add_net(
            Layer::Met3,
            Rect::new(jumper_x0, low - WIRE / 2, jumper_x1, high + WIRE / 2),
            net,
        );
        for centre in centres {
            via3(layout, jumper_x0 + WIRE / 2, *centre);
        }
        left.insert(net.clone(), jumper_x0);
        jumper_x1 = jumper_x0 - SPACE;
    }
    left
}

// metal 4 tracks from the jumper or the array's left edge to its right edge, or for the ring
// net to a via stack on the ring
fn draw_tracks(
    layout: &mut Layout,
    spans: &BTreeMap<String, Vec<Nm>>,
    left: &BTreeMap<String, Nm>,
    array_right: Nm,
    ring_net: Option<&str>,
    stack_x: Nm,
) {
    for (net, centres) in spans {
        for centre in centres {
            let x0 = left.get(net).copied().unwrap_or(0);
            let x1 = if ring_net == Some(net.as_str()) {
                ring_stack(layout, stack_x, *centre, net);
                stack_x + WIRE / 2
            } else {
                array_right
            };
            layout.add_net(
                Layer::Met4,
                Rect::new(x0, centre - WIRE / 2, x1, centre + WIRE / 2),
                net,
            );
        }
    }
}

// capm on its metal 3 bottom plate
fn draw_unit(layout: &mut Layout, capm: Rect, bottom: &str) {
    layout.add(Layer::Capm, capm);
    layout.add_net(Layer::Met3, capm.grow(CAPM_3), bottom);
}

// a metal 4 track's end over the ring's metal 1, through via 3, via 2 and via
fn ring_stack(layout: &mut Layout, x: Nm, y: Nm, net: &str) {
    via3(layout, x, y);
    layout.add_net(
        Layer::Met3,
        Rect::new(
            x - WIRE / 2,
            y - RING_PAD_HEIGHT / 2,
            x + WIRE / 2,
            y + RING_PAD_HEIGHT / 2,
        ),
        net,
    );
    layout.add(
        Layer::Via2,
        Rect::new(
            x - VIA2_1A / 2,
            y - VIA2_1A / 2,
            x + VIA2_1A / 2,
            y + VIA2_1A / 2,
        ),
    );
    layout.add_net(
        Layer::Met2,
        Rect::new(
            x - M2_PAD / 2,
            y - M2_PAD / 2,
            x + M2_PAD / 2,
            y + M2_PAD / 2,
        ),
        net,
    );
    layout
        .contacts
        .push(single(Layer::Via, x - VIA_1A / 2, y - VIA_1A / 2));
}
