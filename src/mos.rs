use std::collections::BTreeMap;

use crate::array::*;
use crate::description::{Description, Site};
use crate::geometry::{bounding, snap_down, snap_up, Nm, Rect};
use crate::layout::{ContactArray, Layout};
use crate::tech::*;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    pub name: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
}

const TOP_TRACK_OFFSET: Nm = 300;
const PAD_HALF: Nm = LICON_1 / 2 + LI_5 + 5;
const ROW_GAP: Nm = 400;
const JUMPER_WIDTH: Nm = 230;

// diffusion beyond the outer gate: contact, enclosure and gap to the gate
const SD_END: Nm = LICON_5C + LICON_1 + LICON_11;

const _: () = assert!(SD_END >= POLY_7);
const _: () = assert!(LICON_1 * 2 * PAD_HALF >= LI_6);
const _: () = assert!(JUMPER_WIDTH >= LI_1);

struct Plan {
    pitch: Nm,
    head_width: Nm,
    contact_rows: i64,
    contact_margin: Nm,
    first_gate_track: Nm,
}

fn plan(w: Nm, l: Nm) -> Plan {
    let head_width = l.max(LICON_1 + 2 * LICON_8A);
    let pitch = snap_up(
        (l + 2 * LICON_11 + LICON_1)
            .max(head_width + POLY_2)
            .max((2 * SD_END + DIFFTAP_3 + l + 1) / 2),
    );
    let contact_pitch = LICON_1 + LICON_2;
    let contact_rows = ((w - 2 * LICON_5C + LICON_2) / contact_pitch).max(1);
    let span = contact_rows * contact_pitch - LICON_2;
    let contact_margin = snap_down((w - span) / 2);
    // the poly contact clears the diffusion (licon.14), its npc the gate (npc.4) and its pad the lowest strip end (li.3)
    let first_gate_track = snap_down(
        (-LICON_14 - LICON_1 / 2)
            .min(-NPC_4 - LICON_15 - LICON_1 / 2)
            .min(contact_margin - LI_5 - LI_3 - PAD_HALF)
            .min(contact_margin - LI_5 - M1_2 - M1_TRACK_WIDTH / 2),
    );
    Plan {
        pitch,
        head_width,
        contact_rows,
        contact_margin,
        first_gate_track,
    }
}

#[derive(Clone, Debug)]
struct Placed {
    left: String,
    right: String,
}

// diffusion nets either side of each site, units flipped to share a net with their neighbours
fn strip_nets(description: &Description, row: usize) -> Result<Vec<Option<Placed>>, String> {
    let sites = &description.rows[row];
    let mut placed: Vec<Option<Placed>> = vec![None; sites.len()];
    for (start, end) in segments(sites) {
        place_segment(description, row, start, end, &mut placed)?;
    }
    Ok(placed)
}

// runs of occupied sites, one piece of diffusion each
fn segments(sites: &[Site]) -> Vec<(usize, usize)> {
    let mut runs = Vec::new();
    let mut column = 0;
    while column < sites.len() {
        if sites[column] == Site::Empty {
            column += 1;
            continue;
        }
        let start = column;
        while column < sites.len() && sites[column] != Site::Empty {
            column += 1;
        }
        runs.push((start, column));
    }
    runs
}

fn place_segment(
    description: &Description,
    row: usize,
    start: usize,
    end: usize,
    placed: &mut [Option<Placed>],
) -> Result<(), String> {
    let sites = &description.rows[row];
    let mut column = start;
    while column < end {
        if sites[column] == Site::Dummy {
            column += 1;
            continue;
        }
        let run_start = column;
        while column < end && matches!(sites[column], Site::Unit(_)) {
            column += 1;
        }
        let mut chosen = None;
        for first_drain_left in [true, false] {
            if let Some(run) = orient_run(description, &sites[run_start..column], first_drain_left)
            {
                chosen = Some(run);
                break;
            }
        }
        let Some(run) = chosen else {
            return Err(description.at(
                description.row_lines[row],
                format!(
                    "row {} sites {}..{}: neighbouring units share no diffusion net",
                    row + 1,
                    run_start + 1,
                    column
                ),
            ));
        };
        for (offset, site) in run.into_iter().enumerate() {
            placed[run_start + offset] = Some(site);
        }
    }

    let dummy = description.dummy.as_ref();
    for column in start..end {
        if sites[column] != Site::Dummy {
            continue;
        }
        let dummy = dummy.expect("dummy sites need a dummy line");
        let left = if column > start && sites[column - 1] != Site::Dummy {
            placed[column - 1].as_ref().unwrap().right.clone()
        } else {
            dummy.s.clone()
        };
        let right = if column + 1 < end && sites[column + 1] != Site::Dummy {
            placed[column + 1].as_ref().unwrap().left.clone()
        } else {
            dummy.s.clone()
        };
        placed[column] = Some(Placed { left, right });
    }
    Ok(())
}

fn orient_run(
    description: &Description,
    run: &[Site],
    first_drain_left: bool,
) -> Option<Vec<Placed>> {
    let mut result: Vec<Placed> = Vec::new();
    for (index, site) in run.iter().enumerate() {
        let Site::Unit(unit) = site else { return None };
        let nets = &description.units[*unit].nets;
        let (left, right) = if index == 0 {
            if first_drain_left {
                (nets.d.clone(), nets.s.clone())
            } else {
                (nets.s.clone(), nets.d.clone())
            }
        } else {
            let shared = &result[index - 1].right;
            if *shared == nets.d {
                (nets.d.clone(), nets.s.clone())
            } else if *shared == nets.s {
                (nets.s.clone(), nets.d.clone())
            } else {
                return None;
            }
        };
        result.push(Placed { left, right });
    }
    Some(result)
}

pub fn fingers(description: &Description) -> Result<Vec<Finger>, String> {
    let mut fingers = Vec::new();
    let mut counts: BTreeMap<char, usize> = BTreeMap::new();
    for row in 0..description.rows.len() {
        let placed = strip_nets(description, row)?;
        for (column, site) in description.rows[row].iter().enumerate() {
            let (letter, finger) = match site {
                Site::Empty => continue,
                Site::Unit(unit) => {
                    let unit = &description.units[*unit];
                    let nets = &unit.nets;
                    (
                        unit.letter,
                        Finger {
                            name: String::new(),
                            d: nets.d.clone(),
                            g: nets.g.clone(),
                            s: nets.s.clone(),
                            b: nets.b.clone(),
                        },
                    )
                }
                Site::Dummy => {
                    let dummy = description.dummy.as_ref().unwrap();
                    let sides = placed[column].as_ref().unwrap();
                    let (d, s) = if sides.left == dummy.s {
                        (sides.right.clone(), sides.left.clone())
                    } else {
                        (sides.left.clone(), sides.right.clone())
                    };
                    (
                        'D',
                        Finger {
                            name: String::new(),
                            d,
                            g: dummy.g.clone(),
                            s,
                            b: dummy.b.clone(),
                        },
                    )
                }
            };
            let count = counts.entry(letter).or_insert(0);
            *count += 1;
            fingers.push(Finger {
                name: format!("{letter}{count}"),
                ..finger
            });
        }
    }
    Ok(fingers)
}

// every finger writes its gate as one boundary, and every site is at least a gate long and a
// finger wide
pub fn check_before_drawing(description: &Description) -> Result<(), String> {
    check_sites(
        &description.rows,
        "fingers",
        crate::gds::BOUNDARY_BYTES,
        (description.l, description.w),
    )
    .map_err(|message| description.at(description.cell_line, message))
}

// nets of the metal 2 tracks over the diffusion and of the metal 1 gate tracks below it
struct TrackNets {
    top: Vec<String>,
    gate: Vec<String>,
}

// each net's track centres, one a row
struct TrackSpans {
    top: BTreeMap<String, Vec<Nm>>,
    gate: BTreeMap<String, Vec<Nm>>,
}

pub fn draw(description: &Description) -> Result<Layout, String> {
    let w = description.w;
    let l = description.l;
    let plan = plan(w, l);
    let ports = description.ports();
    let ring_net = description.ring.as_ref().map(|ring| ring.net.as_str());
    let mut layout = Layout::new(&description.cell);

    let mut placements = Vec::new();
    for row in 0..description.rows.len() {
        placements.push(strip_nets(description, row)?);
    }
    let nets = track_nets(description, &placements, &ports);

    let columns = description.rows[0].len() as Nm;
    let lowest_gate_track = plan.first_gate_track - (nets.gate.len() as Nm - 1) * TRACK_PITCH;
    let row_bottom = lowest_gate_track - LICON_1 / 2 - LICON_8A;
    let row_top =
        w + TOP_TRACK_OFFSET + (nets.top.len() as Nm - 1) * TRACK_PITCH + M2_TRACK_WIDTH / 2;
    let row_pitch = row_top - row_bottom + ROW_GAP;
    let diffusion_left = -SD_END;
    let diffusion_right = (columns - 1) * plan.pitch + l + SD_END;

    let spans = draw_rows(
        &mut layout,
        description,
        &plan,
        &placements,
        &nets,
        row_pitch,
        ring_net,
    );

    // metal 1 jumpers on the left join the metal 2 tracks of a net in several rows
    let top_left = join_left(
        &mut layout,
        &ports,
        &spans.top,
        diffusion_left - JUMPER_CLEARANCE,
        ring_net,
    );
    let (gate_right, top_right) = join_right(
        &mut layout,
        &ports,
        &spans,
        diffusion_right + JUMPER_CLEARANCE,
        ring_net,
    );

    let rows = description.rows.len() as Nm;
    let row_extent = Rect::new(
        diffusion_left - NSD_5A,
        row_bottom - (rows - 1) * row_pitch,
        diffusion_right + NSD_5A,
        row_top,
    );
    let ring_inner = ring_inner(&layout, row_extent);

    // tracks, drawn once the jumpers and the ring have their places
    Tracks {
        width: M2_TRACK_WIDTH,
        left: &top_left,
        right: &top_right,
        x0: diffusion_left - TRACK_END,
        x1: diffusion_right + TRACK_END,
        ring_net,
        ring_inner,
    }
    .draw(&mut layout, &spans.top);
    draw_gate_tracks(
        &mut layout,
        &spans.gate,
        &gate_right,
        (diffusion_left, diffusion_right),
        ring_net,
        ring_inner,
    );

    draw_ring(&mut layout, description.ring.as_ref(), ring_inner);

    label_pins(
        &mut layout,
        description,
        &ports,
        &nets.top,
        &spans,
        ring_net,
    )?;

    to_origin(&mut layout);
    Ok(layout)
}

// tracks shared by every row, so that rows repeat at one pitch
fn track_nets(
    description: &Description,
    placements: &[Vec<Option<Placed>>],
    ports: &[String],
) -> TrackNets {
    let mut strip_set = Vec::new();
    let mut gate_set = Vec::new();
    for (row, placed) in placements.iter().enumerate() {
        for (column, sides) in placed.iter().enumerate() {
            if let Some(sides) = sides {
                strip_set.push(sides.left.clone());
                strip_set.push(sides.right.clone());
                gate_set.push(match description.rows[row][column] {
                    Site::Unit(unit) => description.units[unit].nets.g.clone(),
                    _ => description.dummy.as_ref().unwrap().g.clone(),
                });
            }
        }
    }
    TrackNets {
        top: ordered(strip_set, ports),
        gate: ordered(gate_set, ports),
    }
}

// rows at one pitch downward, and the track centres of each net
fn draw_rows(
    layout: &mut Layout,
    description: &Description,
    plan: &Plan,
    placements: &[Vec<Option<Placed>>],
    nets: &TrackNets,
    row_pitch: Nm,
    ring_net: Option<&str>,
) -> TrackSpans {
    let mut spans = TrackSpans {
        top: BTreeMap::new(),
        gate: BTreeMap::new(),
    };
    for (row, placed) in placements.iter().enumerate() {
        let y0 = -(row as Nm) * row_pitch;
        let row_top_nets = alternate(&nets.top, row, ring_net);
        let row_gate_nets = alternate(&nets.gate, row, ring_net);
        draw_row(
            layout,
            description,
            plan,
            placed,
            row,
            y0,
            &row_top_nets,
            &row_gate_nets,
        );
        for (index, net) in row_top_nets.iter().enumerate() {
            let centre = y0 + description.w + TOP_TRACK_OFFSET + index as Nm * TRACK_PITCH;
            spans.top.entry(net.clone()).or_default().push(centre);
        }
        for (index, net) in row_gate_nets.iter().enumerate() {
            let centre = y0 + plan.first_gate_track - index as Nm * TRACK_PITCH;
            spans.gate.entry(net.clone()).or_default().push(centre);
        }
    }
    spans
}

// local interconnect jumpers right of jumper_x0 join the gate tracks of a net in several rows,
// and a gate net to its own metal 2 tracks where it is a drain too, and set the right ends of
// the tracks they join
fn join_right(
    layout: &mut Layout,
    ports: &[String],
    spans: &TrackSpans,
    mut jumper_x0: Nm,
    ring_net: Option<&str>,
) -> (BTreeMap<String, Nm>, BTreeMap<String, Nm>) {
    let mut gate_right: BTreeMap<String, Nm> = BTreeMap::new();
    let mut top_right: BTreeMap<String, Nm> = BTreeMap::new();
    for net in ports {
        let Some(gates) = spans.gate.get(net) else {
            continue;
        };
        let tops = spans.top.get(net).cloned().unwrap_or_default();
        if gates.len() + tops.len() < 2 || ring_net == Some(net.as_str()) {
            continue;
        }
        let jumper_x1 = jumper_x0 + JUMPER_WIDTH;
        let centres: Vec<Nm> = gates.iter().chain(&tops).copied().collect();
        let low = *centres.iter().min().unwrap();
        let high = *centres.iter().max().unwrap();
        layout.add_net(
            Layer::Li,
            Rect::new(
                jumper_x0,
                low - M1_TRACK_WIDTH / 2,
                jumper_x1,
                high + M1_TRACK_WIDTH / 2,
            ),
            net,
        );
        let cut_x = jumper_x0 + (JUMPER_WIDTH - CT_1) / 2;
        for centre in &centres {
            layout
                .contacts
                .push(single(Layer::Mcon, cut_x, centre - CT_1 / 2));
        }
        gate_right.insert(net.clone(), cut_x + CT_1 + M1_5);

        // a metal 1 pad and a via where the jumper meets a metal 2 track
        let pad_x0 = jumper_x0 + JUMPER_WIDTH / 2 - STRAP_WIDTH / 2;
        for centre in &tops {
            via_up(layout, pad_x0, centre - VIA_1A / 2 - VIA_5A, *centre, net);
        }
        if !tops.is_empty() {
            top_right.insert(net.clone(), pad_x0 + VIA_4A + VIA_1A + M2_5);
        }
        jumper_x0 = jumper_x1 + LI_3 + JUMPER_SPACE_EXTRA;
    }
    (gate_right, top_right)
}

// metal 1 gate tracks from the diffusion's left end to their jumper, the diffusion's right end,
// or for the ring net the middle of the ring's side
fn draw_gate_tracks(
    layout: &mut Layout,
    spans: &BTreeMap<String, Vec<Nm>>,
    right: &BTreeMap<String, Nm>,
    (diffusion_left, diffusion_right): (Nm, Nm),
    ring_net: Option<&str>,
    ring_inner: Rect,
) {
    for (net, centres) in spans {
        for centre in centres {
            let x1 = if ring_net == Some(net.as_str()) {
                ring_inner.x1 + RING_WIDTH / 2
            } else {
                right.get(net).copied().unwrap_or(diffusion_right)
            };
            let half = M1_TRACK_WIDTH / 2;
            layout.add_net(
                Layer::Met1,
                Rect::new(diffusion_left, centre - half, x1, centre + half),
                net,
            );
        }
    }
}

// one label a port: metal 2 for diffusion nets, so that a drain's current enters on its
// own track, metal 1 for gates and the ring
fn label_pins(
    layout: &mut Layout,
    description: &Description,
    ports: &[String],
    top_nets: &[String],
    spans: &TrackSpans,
    ring_net: Option<&str>,
) -> Result<(), String> {
    for net in ports {
        let layer = if top_nets.contains(net) && ring_net != Some(net.as_str()) {
            Layer::Met2
        } else {
            Layer::Met1
        };
        let track = if layer == Layer::Met2 {
            spans.top.get(net).map(|c| c[0])
        } else {
            spans.gate.get(net).map(|c| c[0])
        };
        let Some(pin) = pin(layout, net, layer, track) else {
            let line = description
                .net_lines
                .get(net.as_str())
                .copied()
                .unwrap_or(description.cell_line);
            return Err(description.at(
                line,
                format!("net {net} is on no finger or ring, so the cell has no pin for it"),
            ));
        };
        label(layout, layer, net, pin);
    }
    Ok(())
}

#[allow(clippy::too_many_arguments)]
fn draw_row(
    layout: &mut Layout,
    description: &Description,
    plan: &Plan,
    placed: &[Option<Placed>],
    row: usize,
    y0: Nm,
    top_nets: &[String],
    gate_nets: &[String],
) {
    let w = description.w;
    let l = description.l;
    let sites = &description.rows[row];
    let gate_x = |column: usize| column as Nm * plan.pitch;
    let contact_pitch = LICON_1 + LICON_2;
    let top_track = |net: &str| {
        let index = top_nets.iter().position(|n| n == net).unwrap() as Nm;
        y0 + w + TOP_TRACK_OFFSET + index * TRACK_PITCH
    };
    let gate_track = |net: &str| {
        let index = gate_nets.iter().position(|n| n == net).unwrap() as Nm;
        y0 + plan.first_gate_track - index * TRACK_PITCH
    };

    // a source or drain: contacts, local interconnect, a metal 1 strap and a via up to its track
    let strip = |layout: &mut Layout, x0: Nm, net: &str| {
        let bottom = y0 + plan.contact_margin;
        let span = plan.contact_rows * contact_pitch - LICON_2;
        layout.contacts.push(ContactArray {
            layer: Layer::Licon,
            x: x0,
            y: bottom,
            columns: 1,
            rows: plan.contact_rows,
            pitch_x: 0,
            pitch_y: contact_pitch,
        });
        let li = Rect::new(x0, bottom - LI_5, x0 + LICON_1, bottom + span + LI_5);
        layout.add_net(Layer::Li, li, net);

        let cut_pitch = CT_1 + CT_2;
        let room = li.height() - 2 * M1_5;
        let cuts = (room + CT_2) / cut_pitch;
        let first = li.y0 + M1_5 + snap_down((room - (cuts * cut_pitch - CT_2)) / 2);
        layout.contacts.push(ContactArray {
            layer: Layer::Mcon,
            x: x0,
            y: first,
            columns: 1,
            rows: cuts,
            pitch_x: 0,
            pitch_y: cut_pitch,
        });

        via_up(
            layout,
            x0 + LICON_1 / 2 - STRAP_WIDTH / 2,
            li.y0,
            top_track(net),
            net,
        );
    };

    let mut diffusion: Vec<Rect> = Vec::new();
    let mut heads: Vec<Rect> = Vec::new();
    for (start, end) in segments(sites) {
        let x0 = gate_x(start) - SD_END;
        let x1 = gate_x(end - 1) + l + SD_END;
        diffusion.push(Rect::new(x0, y0, x1, y0 + w));

        // source and drain strips, outer ends first
        let first = placed[start].as_ref().unwrap();
        strip(layout, gate_x(start) - LICON_11 - LICON_1, &first.left);
        for site in start..end {
            let right = &placed[site].as_ref().unwrap().right;
            let x = if site + 1 < end {
                gate_x(site) + l + snap_down((plan.pitch - l - LICON_1) / 2)
            } else {
                gate_x(site) + l + LICON_11
            };
            strip(layout, x, right);
        }
    }

    for (column, site) in sites.iter().enumerate() {
        let net = match site {
            Site::Empty => continue,
            Site::Unit(unit) => description.units[*unit].nets.g.clone(),
            Site::Dummy => description.dummy.as_ref().unwrap().g.clone(),
        };
        let x = gate_x(column);
        let centre = gate_track(&net);
        let head_x0 = x - snap_up((plan.head_width - l) / 2);
        let head = Rect::new(
            head_x0,
            centre - LICON_1 / 2 - LICON_8A,
            head_x0 + plan.head_width,
            centre + LICON_1 / 2 + LICON_8A,
        );
        layout.add(Layer::Poly, Rect::new(x, head.y0, x + l, y0 + w + POLY_8));
        if plan.head_width > l {
            layout.add(Layer::Poly, head);
        }
        heads.push(head);
        let cut_x = head_x0 + snap_down((plan.head_width - LICON_1) / 2);
        for layer in [Layer::Licon, Layer::Mcon] {
            layout
                .contacts
                .push(single(layer, cut_x, centre - LICON_1 / 2));
        }
        layout.add_net(
            Layer::Li,
            Rect::new(cut_x, centre - PAD_HALF, cut_x + LICON_1, centre + PAD_HALF),
            &net,
        );
    }

    for rect in &diffusion {
        layout.add(Layer::Diff, *rect);
    }
    if let Some(all) = bounding(diffusion.iter().copied()) {
        let implant = all.grow(NSD_5A);
        debug_assert!(implant.height() >= NSD_1);
        layout.add(Layer::Nsdm, implant);
    }
    if let Some(all) = bounding(heads.iter().copied()) {
        layout.add(Layer::Npc, all.grow(LICON_15 - LICON_8A));
    }
}
