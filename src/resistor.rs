use std::collections::BTreeMap;

use crate::array::*;
use crate::description::{Passive, Site};
use crate::geometry::{bounding, snap_down, snap_up, Nm, Rect};
use crate::layout::{ContactArray, Layout};
use crate::netlist::Element;
use crate::tech::*;

// poly past each end of the body: the contact slot and its enclosure
const HEAD: Nm = LICON_1C + LICON_8A;
const SEGMENT_GAP: Nm = 500;
const PAD_INSET: Nm = 50;
const PAD_BELOW_SLOT: Nm = 55;
const PAD_PAST_SLOT: Nm = 50;
const TRACK_OFFSET: Nm = 400;

// wide metal 2 tracks and metal 1 jumpers, since every ohm of wiring adds to a unit's value
const TRACK_WIDTH: Nm = 460;
const TRACK_SPACING: Nm = 340;
const JUMPER_WIDTH: Nm = 800;
const ROW_GAP: Nm = 400;

// room for the psdm.1 space between the implant of the body and that of the ring
const IMPLANT_MARGIN: Nm = 100;

const TRACK_PITCH: Nm = TRACK_WIDTH + TRACK_SPACING;

const _: () = assert!(SEGMENT_GAP >= POLY_2 && SEGMENT_GAP >= LI_3);
const _: () = assert!(TRACK_SPACING >= M2_2 && TRACK_SPACING >= M1_2);
const _: () = assert!(SEGMENT_GAP + 2 * PAD_INSET >= M1_2);
const _: () = assert!(SEGMENT_GAP + 350 - STRAP_WIDTH >= M1_2);
const _: () = assert!(2 * HEAD + 2 * RPM_3 >= RPM_1A);
const _: () = assert!(PAD_INSET + LICON_8A >= 0 && PAD_BELOW_SLOT <= LI_5);
const _: () = assert!(
    RING_CLEARANCE + IMPLANT_MARGIN + RPM_3 - PSD_5B - RES_PSDM_ENCLOSURE >= PSD_1
        && RING_CLEARANCE + IMPLANT_MARGIN + RPM_3 >= POLY_9
);

// a segment's two heads, bottom and top, with their nets
struct Placed {
    row: usize,
    column: usize,
    bottom: String,
    top: String,
}

// the inner node k of a branch: its own name, kept apart from every port
fn node(array: &Passive, letter: char, branch: usize, k: usize) -> String {
    let ports = array.ports();
    let mut name = format!("{}{}_{}", letter.to_ascii_lowercase(), branch + 1, k);
    while ports.iter().any(|port| port.eq_ignore_ascii_case(&name)) {
        name.push('_');
    }
    name
}

// every segment in reading order, each unit's chained into its series groups and the groups
// joined at both ends; k even runs bottom to top, k odd top to bottom
fn place(array: &Passive) -> Vec<(Element, Placed)> {
    let mut placed = Vec::new();
    let mut counts: BTreeMap<char, usize> = BTreeMap::new();
    for (row, sites) in array.rows.iter().enumerate() {
        for (column, site) in sites.iter().enumerate() {
            let (letter, ends, k) = match site {
                Site::Empty => continue,
                Site::Dummy => {
                    let net = array.dummy.clone().unwrap();
                    ('D', [net.clone(), net], 0)
                }
                Site::Unit(index) => {
                    let unit = &array.units[*index];
                    let index = *counts.get(&unit.letter).unwrap_or(&0);
                    let (branch, k) = (index / unit.series, index % unit.series);
                    let start = if k == 0 {
                        unit.ends[0].clone()
                    } else {
                        node(array, unit.letter, branch, k)
                    };
                    let end = if k + 1 == unit.series {
                        unit.ends[1].clone()
                    } else {
                        node(array, unit.letter, branch, k + 1)
                    };
                    (unit.letter, [start, end], k)
                }
            };
            let count = counts.entry(letter).or_insert(0);
            *count += 1;
            let (bottom, top) = if k % 2 == 0 {
                (ends[0].clone(), ends[1].clone())
            } else {
                (ends[1].clone(), ends[0].clone())
            };
            placed.push((
                Element {
                    name: format!("{letter}{count}"),
                    ends,
                },
                Placed {
                    row,
                    column,
                    bottom,
                    top,
                },
            ));
        }
    }
    placed
}

// ports in their order, then other nets as they first come
fn ordered_first(nets: impl IntoIterator<Item = String>, ports: &[String]) -> Vec<String> {
    let mut unique: Vec<String> = Vec::new();
    for net in nets {
        if !unique.contains(&net) {
            unique.push(net);
        }
    }
    let mut sorted = ordered(unique.iter().filter(|n| ports.contains(n)).cloned(), ports);
    sorted.extend(unique.into_iter().filter(|n| !ports.contains(n)));
    sorted
}

pub fn segments(array: &Passive) -> Vec<Element> {
    place(array)
        .into_iter()
        .map(|(element, _)| element)
        .collect()
}

// each segment writes at least a dozen boundaries, and takes its width and gap across and its
// body and heads along
fn check_before_drawing(array: &Passive) -> Result<(), String> {
    check_sites(
        &array.rows,
        "segments",
        12 * crate::gds::BOUNDARY_BYTES,
        (array.w + SEGMENT_GAP, array.l + 2 * HEAD),
    )
    .map_err(|message| array.at(array.cell_line, message))
}

pub fn draw(array: &Passive, segments: &[Element]) -> Result<Layout, String> {
    check_before_drawing(array)?;
    let placed = place(array);
    debug_assert!(placed
        .iter()
        .map(|(element, _)| element)
        .eq(segments.iter()));

    let w = array.w;
    let l = array.l;
    let pitch = w + SEGMENT_GAP;
    let ports = array.ports();
    let ring_net = array.ring.as_ref().map(|ring| ring.net.clone());
    let mut layout = Layout::new(&array.cell);

    // each row has a track for every net on its heads, and the rows repeat at one pitch
    let rows = array.rows.len();
    let row_nets = |row: usize, top: bool| {
        ordered_first(
            placed.iter().filter(|(_, p)| p.row == row).map(|(_, p)| {
                if top {
                    p.top.clone()
                } else {
                    p.bottom.clone()
                }
            }),
            &ports,
        )
    };
    let top_nets: Vec<Vec<String>> = (0..rows).map(|row| row_nets(row, true)).collect();
    let bottom_nets: Vec<Vec<String>> = (0..rows).map(|row| row_nets(row, false)).collect();
    let most = |sets: &Vec<Vec<String>>| sets.iter().map(Vec::len).max().unwrap_or(1) as Nm;
    let row_top = l + HEAD + TRACK_OFFSET + (most(&top_nets) - 1) * TRACK_PITCH;
    let row_bottom = -HEAD - TRACK_OFFSET - (most(&bottom_nets) - 1) * TRACK_PITCH;
    let row_pitch =
        (row_top - row_bottom + TRACK_WIDTH + ROW_GAP).max(l + 2 * HEAD + 2 * RPM_3 + RPM_2);

    let columns = array.rows[0].len() as Nm;
    let strap_width = (w - 2 * PAD_INSET).max(STRAP_WIDTH);
    let strap_x = |column: usize| column as Nm * pitch + snap_down((w - strap_width) / 2);

    let mut spans: BTreeMap<String, Vec<Nm>> = BTreeMap::new();
    let mut implants = Vec::new();
    for row in 0..rows {
        let y0 = -(row as Nm) * row_pitch;
        let row_top_nets = &top_nets[row];
        let row_bottom_nets = &bottom_nets[row];
        let top_track = |net: &str| {
            let index = row_top_nets.iter().position(|n| n == net).unwrap() as Nm;
            y0 + l + HEAD + TRACK_OFFSET + index * TRACK_PITCH
        };
        let bottom_track = |net: &str| {
            let index = row_bottom_nets.iter().position(|n| n == net).unwrap() as Nm;
            y0 - HEAD - TRACK_OFFSET - index * TRACK_PITCH
        };
        for net in row_top_nets {
            spans.entry(net.clone()).or_default().push(top_track(net));
        }
        for net in row_bottom_nets {
            spans
                .entry(net.clone())
                .or_default()
                .push(bottom_track(net));
        }

        let mut polys = Vec::new();
        for (_, segment) in placed.iter().filter(|(_, p)| p.row == row) {
            let x0 = segment.column as Nm * pitch;
            let poly = Rect::new(x0, y0 - HEAD, x0 + w, y0 + l + HEAD);
            layout.add(Layer::Poly, poly);
            layout.add(Layer::PolyRes, Rect::new(x0, y0, x0 + w, y0 + l));
            polys.push(poly);

            let bottom_pad = head(&mut layout, x0, w, y0 - LICON_1C, &segment.bottom);
            let top_pad = head(&mut layout, x0, w, y0 + l, &segment.top);
            let strap = strap_x(segment.column);
            wide_strap(
                &mut layout,
                strap,
                strap + strap_width,
                bottom_pad.y1,
                bottom_track(&segment.bottom),
                &segment.bottom,
            );
            wide_strap(
                &mut layout,
                strap,
                strap + strap_width,
                top_pad.y0,
                top_track(&segment.top),
                &segment.top,
            );
        }
        if let Some(all) = bounding(polys) {
            layout.add(Layer::Psdm, all.grow(RES_PSDM_ENCLOSURE));
            layout.add(Layer::Npc, all.grow(RES_NPC_ENCLOSURE));
            let marker = widened(all.grow(RPM_3));
            layout.add(Layer::Rpm, marker);
            implants.push(marker);
        }
    }

    // ports first, then the inner nodes of the series groups
    let mut nets = ports.clone();
    for (_, segment) in &placed {
        for net in [&segment.bottom, &segment.top] {
            if !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    let joined = join_left_wide(
        &mut layout,
        &nets,
        &spans,
        -RPM_3 - JUMPER_CLEARANCE,
        ring_net.as_deref(),
        JUMPER_WIDTH,
    );
    let extent = bounding(implants).unwrap().grow(IMPLANT_MARGIN);
    let ring_inner = ring_inner(&layout, extent);
    Tracks {
        width: TRACK_WIDTH,
        left: &joined,
        right: &BTreeMap::new(),
        x0: strap_x(0) - TRACK_END,
        x1: strap_x(columns as usize - 1) + strap_width + TRACK_END,
        ring_net: ring_net.as_deref(),
        ring_inner,
    }
    .draw(&mut layout, &spans);
    draw_ring(&mut layout, array.ring.as_ref(), ring_inner);

    label_ports(&mut layout, array, Layer::Met2, &spans, "segment or ring")?;

    to_origin(&mut layout);
    Ok(layout)
}

// a lone narrow column's marker grows about its centre to the marker's least width
fn widened(marker: Rect) -> Rect {
    let short = RPM_1A - marker.width();
    if short <= 0 {
        return marker;
    }
    let left = snap_up(short / 2);
    let right = snap_up(short - left);
    Rect::new(marker.x0 - left, marker.y0, marker.x1 + right, marker.y1)
}

// a contact head whose slots start at y0: slots, local interconnect, a metal 1 pad and its
// contacts; the pad is returned
fn head(layout: &mut Layout, x0: Nm, w: Nm, y0: Nm, net: &str) -> Rect {
    let slot_pitch = LICON_1B + LICON_2;
    let room = w - 2 * LICON_8A;
    let slots = ((room + LICON_2) / slot_pitch).max(1);
    let first = x0 + LICON_8A + snap_down((room - (slots * slot_pitch - LICON_2)) / 2);
    for slot in 0..slots {
        let x = first + slot * slot_pitch;
        layout.add(Layer::Licon, Rect::new(x, y0, x + LICON_1B, y0 + LICON_1C));
    }
    layout.add_net(
        Layer::Li,
        Rect::new(x0, y0 - LI_5, x0 + w, y0 + LICON_1C + LI_5),
        net,
    );

    let pad = Rect::new(
        x0 + PAD_INSET,
        y0 - PAD_BELOW_SLOT,
        x0 + w - PAD_INSET,
        y0 + LICON_1C + PAD_PAST_SLOT,
    );
    layout.add_net(Layer::Met1, pad, net);
    let cut_pitch = CT_1 + CT_2;
    let across = pad.width() - 2 * M1_4;
    let along = pad.height() - 2 * M1_5;
    let columns = ((across + CT_2) / cut_pitch).max(1);
    let rows = (along + CT_2) / cut_pitch;
    layout.contacts.push(ContactArray {
        layer: Layer::Mcon,
        x: pad.x0 + M1_4 + snap_down((across - (columns * cut_pitch - CT_2)) / 2),
        y: pad.y0 + M1_5 + snap_down((along - (rows * cut_pitch - CT_2)) / 2),
        columns,
        rows,
        pitch_x: cut_pitch,
        pitch_y: cut_pitch,
    });
    pad
}
