use std::collections::BTreeMap;

use crate::array::*;
use crate::description::{Passive, Site};
use crate::geometry::{snap_down, Nm, Rect, GRID};
use crate::layout::{ContactArray, Instance, Layout};
use crate::netlist::Element;
use crate::ring::RingKind;
use crate::tech::*;

// emitter to base ring, and the n-well past the ring's tap
const BASE_WELL: Nm = RING_CLEARANCE + RING_WIDTH + DIFFTAP_10;

// the collector strip sits midway between the wells of neighbouring units
const STRIP_GAP: Nm = (NWELL_2A - RING_WIDTH) / 2;
const EMITTER_INSET: Nm = BASE_WELL + STRIP_GAP;

// metal 2 stubs and jumpers carry via 2, metal 3 tracks run along the rows
const STUB_WIDTH: Nm = VIA2_1A + 2 * VIA2_4;
const STUB_REACH: Nm = VIA2_1A / 2 + VIA2_4A;
const TRACK_WIDTH: Nm = VIA2_1A + 2 * M3_4;
const TRACK_PITCH: Nm = TRACK_WIDTH + M3_2;
const TRACK_LEAST: Nm = (M3_6 as Nm / TRACK_WIDTH / GRID + 1) * GRID;
const BRIDGE_WIDTH: Nm = RING_WIDTH;

// the base via sits on the middle of the ring's left side
const BASE_X: Nm = -RING_CLEARANCE - RING_WIDTH / 2;

const _: () = assert!(STRIP_GAP - PSD_5B >= DIFFTAP_11);
const _: () = assert!(RING_CLEARANCE - PSD_5A - NSD_5B > 0);
const _: () = assert!((STUB_WIDTH - VIA_1A) / 2 >= M2_4 && STUB_REACH >= VIA_1A / 2 + M2_5);
const _: () = assert!(TRACK_WIDTH >= M3_1 && (RING_WIDTH - VIA_1A) / 2 >= VIA_5A);

pub fn site_pitch(w: Nm) -> Nm {
    w + 2 * BASE_WELL + NWELL_2A
}

// track centres about the site's middle, none on it, so that no via 2 sits on a via 1
fn offsets(count: usize) -> Vec<Nm> {
    let half = (count / 2) as Nm;
    (0..count as Nm)
        .map(|k| TRACK_PITCH / 2 + (k - half) * TRACK_PITCH)
        .collect()
}

// tracks of neighbouring rows keep the metal 3 space
fn tracks_held(pitch: Nm) -> usize {
    let mut count = 1;
    while offsets(count + 1)
        .iter()
        .all(|offset| offset.abs() + TRACK_WIDTH / 2 + M3_2 / 2 <= pitch / 2)
    {
        count += 1;
    }
    count
}

// a square grid of cuts inside the span from low to high, and the rectangle the cuts fill
fn cut_grid(layer: Layer, size: Nm, space: Nm, low: Nm, high: Nm) -> (ContactArray, Rect) {
    let pitch = size + space;
    let room = high - low;
    let count = (room + space) / pitch;
    let start = low + snap_down((room - (count * pitch - space)) / 2);
    let end = start + count * pitch - space;
    let cuts = ContactArray {
        layer,
        x: start,
        y: start,
        columns: count,
        rows: count,
        pitch_x: pitch,
        pitch_y: pitch,
    };
    (cuts, Rect::new(start, start, end, end))
}

fn emitter_cuts(w: Nm) -> (ContactArray, Rect) {
    cut_grid(Layer::Licon, LICON_1, LICON_2, LICON_5C, w - LICON_5C)
}

fn mcon_cuts(li: Rect) -> (ContactArray, Rect) {
    cut_grid(Layer::Mcon, CT_1, CT_2, li.x0, li.x1)
}

// the emitter's metal 1 pad, in the unit's own frame
fn emitter_pad(w: Nm) -> Rect {
    let (_, licons) = emitter_cuts(w);
    let (_, mcons) = mcon_cuts(licons.grow(LI_5));
    mcons.grow(M1_5)
}

// one unit with its origin at the emitter's lower left corner: the p+ emitter, its contacts up
// to metal 1, and the n-tap base ring in its own n-well
fn unit_cell(name: &str, w: Nm) -> Layout {
    let mut unit = Layout::new(name);
    let emitter = Rect::new(0, 0, w, w);
    unit.add(Layer::Diff, emitter);
    unit.add(Layer::Psdm, emitter.grow(PSD_5A));

    let (licons, licon_span) = emitter_cuts(w);
    let li = licon_span.grow(LI_5);
    let (mcons, _) = mcon_cuts(li);
    unit.add(Layer::Li, li);
    unit.add(Layer::Met1, emitter_pad(w));
    unit.contacts.push(licons);
    unit.contacts.push(mcons);

    crate::ring::draw(
        &mut unit,
        RingKind::Nwell,
        emitter.grow(RING_CLEARANCE),
        "base",
    );
    unit
}

// each site takes at least its instance and a via or bridge
fn check_before_drawing(array: &Passive) -> Result<(), String> {
    let pitch = site_pitch(array.w);
    check_sites(
        &array.rows,
        "units",
        crate::gds::BOUNDARY_BYTES,
        (pitch, pitch),
    )
    .map_err(|message| array.at(array.cell_line, message))
}

pub fn units(array: &Passive) -> Vec<Element> {
    let mut counts: BTreeMap<char, usize> = BTreeMap::new();
    let mut elements = Vec::new();
    for site in array.rows.iter().flatten() {
        let (letter, ends) = match site {
            Site::Empty => continue,
            Site::Dummy => {
                let net = array.dummy.clone().unwrap();
                ('D', [net.clone(), net])
            }
            Site::Unit(index) => {
                let unit = &array.units[*index];
                (unit.letter, unit.ends.clone())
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

// a metal 2 stub from a via 1 at (x, from) to a via 2 on the track at y
fn stub(layout: &mut Layout, x: Nm, from: Nm, y: Nm, net: &str) {
    layout.add_net(
        Layer::Met2,
        Rect::new(
            x - STUB_WIDTH / 2,
            from.min(y) - STUB_REACH,
            x + STUB_WIDTH / 2,
            from.max(y) + STUB_REACH,
        ),
        net,
    );
    layout
        .contacts
        .push(single(Layer::Via, x - VIA_1A / 2, from - VIA_1A / 2));
    layout
        .contacts
        .push(single(Layer::Via2, x - VIA2_1A / 2, y - VIA2_1A / 2));
}

pub fn draw(array: &Passive, elements: &[Element]) -> Result<Layout, String> {
    check_before_drawing(array)?;
    let w = array.w;
    let pitch = site_pitch(w);
    let ports = array.ports();
    let ring_net = array.ring.as_ref().unwrap().net.clone();
    check_collector(array, &ring_net)?;

    let model = array.device.model_at(w).unwrap();
    let mut layout = Layout::new(&array.cell);
    layout.children.push(unit_cell(
        &format!("gatil_{}", model.trim_start_matches("sky130_fd_pr__")),
        w,
    ));

    let rows = array.rows.len();
    let columns = array.rows[0].len();

    // the collector: a p-tap ring round every site, its outer edge the cell's guard ring
    let inner = Rect::new(0, 0, pitch - RING_WIDTH, pitch - RING_WIDTH);
    let outer = crate::ring::grid(
        &mut layout,
        RingKind::Ptap,
        inner,
        (columns as Nm, rows as Nm),
        &ring_net,
    );
    layout.add(Layer::PnpId, outer);

    let (spans, reach) = draw_rows(&mut layout, array, &ports, pitch, &ring_net)?;
    let left = join_tracks(&mut layout, &ports, &spans, outer.x0 - JUMPER_CLEARANCE);
    draw_tracks(&mut layout, &reach, &left);
    label_ports(&mut layout, array, Layer::Met3, &spans, "unit")?;

    debug_assert_eq!(units(array).as_slice(), elements);
    to_origin(&mut layout);
    Ok(layout)
}

// dummies tied to the collector, the ring's net, and no emitter on it
fn check_collector(array: &Passive, ring_net: &str) -> Result<(), String> {
    let dummy_net = array.dummy.clone().unwrap_or_else(|| ring_net.to_string());
    if dummy_net != ring_net {
        return Err(array.at(
            array.net_line(&dummy_net),
            format!("dummy units are tied to the collector, the ring's net {ring_net}, not to {dummy_net}"),
        ));
    }
    for (unit, line) in array.units.iter().zip(&array.unit_lines) {
        if unit.ends[0] == ring_net {
            return Err(array.at(
                *line,
                format!(
                    "unit {} has its emitter on the ring's net {ring_net}, the collector",
                    unit.letter
                ),
            ));
        }
    }
    Ok(())
}

// the row's tracks, in port order, as many as a row holds
fn row_nets(
    array: &Passive,
    row: usize,
    ports: &[String],
    ring_net: &str,
    held: usize,
) -> Result<Vec<String>, String> {
    let mut nets = Vec::new();
    for site in &array.rows[row] {
        if let Site::Unit(index) = site {
            let unit = &array.units[*index];
            nets.push(unit.ends[0].clone());
            if unit.ends[1] != ring_net {
                nets.push(unit.ends[1].clone());
            }
        }
    }
    let nets = ordered(nets, ports);
    if nets.len() > held {
        return Err(array.at(
            array.row_lines[row],
            format!(
                "the row needs {} tracks, and a row of {} um emitters holds {held}",
                nets.len(),
                crate::geometry::format_um(array.w)
            ),
        ));
    }
    Ok(nets)
}

// the least and greatest x of the stubs on each track, keyed by net and track centre
type Reach = BTreeMap<(String, Nm), (Nm, Nm)>;

// each row's units, their stubs up to the row's tracks, and the metal 1 bridges that tie
// dummies and grounded bases to the collector
fn draw_rows(
    layout: &mut Layout,
    array: &Passive,
    ports: &[String],
    pitch: Nm,
    ring_net: &str,
) -> Result<(BTreeMap<String, Vec<Nm>>, Reach), String> {
    let w = array.w;
    let pad = emitter_pad(w);
    let rows = array.rows.len();
    let held = tracks_held(pitch);
    let mut spans: BTreeMap<String, Vec<Nm>> = BTreeMap::new();
    let mut reach: Reach = BTreeMap::new();
    for (row, sites) in array.rows.iter().enumerate() {
        let y0 = (rows - 1 - row) as Nm * pitch + EMITTER_INSET;
        let centre = y0 + w / 2;

        let nets = row_nets(array, row, ports, ring_net, held)?;
        let track = |net: &str| {
            let index = nets.iter().position(|n| n == net).unwrap();
            centre + offsets(nets.len())[index]
        };
        for net in &nets {
            spans.entry(net.clone()).or_default().push(track(net));
        }

        for (column, site) in sites.iter().enumerate() {
            if *site == Site::Empty {
                continue;
            }
            let x0 = column as Nm * pitch + EMITTER_INSET;
            layout.instances.push(Instance {
                child: 0,
                x: x0,
                y: y0,
            });
            let strip = column as Nm * pitch - RING_WIDTH;
            let bridge = |layout: &mut Layout, to: Nm| {
                layout.add_net(
                    Layer::Met1,
                    Rect::new(
                        strip,
                        centre - BRIDGE_WIDTH / 2,
                        to,
                        centre + BRIDGE_WIDTH / 2,
                    ),
                    ring_net,
                );
            };
            let Site::Unit(index) = site else {
                bridge(layout, x0 + pad.x0 + BRIDGE_WIDTH);
                continue;
            };
            let unit = &array.units[*index];
            let mut land = |layout: &mut Layout, x: Nm, net: &str| {
                let y = track(net);
                stub(layout, x, centre, y, net);
                let (low, high) = reach.entry((net.to_string(), y)).or_insert((x, x));
                *low = (*low).min(x);
                *high = (*high).max(x);
            };
            land(layout, x0 + w / 2, &unit.ends[0]);
            if unit.ends[1] == ring_net {
                bridge(layout, x0 - RING_CLEARANCE);
            } else {
                land(layout, x0 + BASE_X, &unit.ends[1]);
            }
        }
    }
    Ok((spans, reach))
}

// metal 2 jumpers left of jumper_x1 join a net's tracks in several rows, and each joined net
// gets the x of its jumper
fn join_tracks(
    layout: &mut Layout,
    ports: &[String],
    spans: &BTreeMap<String, Vec<Nm>>,
    mut jumper_x1: Nm,
) -> BTreeMap<String, Nm> {
    let mut left: BTreeMap<String, Nm> = BTreeMap::new();
    for net in ports {
        let Some(centres) = spans.get(net) else {
            continue;
        };
        if centres.len() < 2 {
            continue;
        }
        let x = jumper_x1 - STUB_WIDTH / 2;
        let low = *centres.iter().min().unwrap();
        let high = *centres.iter().max().unwrap();
        layout.add_net(
            Layer::Met2,
            Rect::new(
                x - STUB_WIDTH / 2,
                low - STUB_REACH,
                x + STUB_WIDTH / 2,
                high + STUB_REACH,
            ),
            net,
        );
        for centre in centres {
            layout
                .contacts
                .push(single(Layer::Via2, x - VIA2_1A / 2, centre - VIA2_1A / 2));
        }
        left.insert(net.clone(), x);
        jumper_x1 -= STUB_WIDTH + M2_2;
    }
    left
}

// metal 3 tracks from the jumper or the first via to the last
fn draw_tracks(layout: &mut Layout, reach: &Reach, left: &BTreeMap<String, Nm>) {
    for ((net, y), (low, high)) in reach {
        let x0 = left.get(net).copied().unwrap_or(*low) - VIA2_1A / 2 - M3_4;
        let x1 = (*high + VIA2_1A / 2 + M3_4).max(x0 + TRACK_LEAST);
        layout.add_net(
            Layer::Met3,
            Rect::new(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2),
            net,
        );
    }
}
