use std::collections::BTreeMap;

use crate::description::{Passive, Site};
use crate::geometry::{format_um, Nm, Rect};
use crate::layout::{ContactArray, Label, Layout, EXTENT_LIMIT};
use crate::ring::Ring;
use crate::tech::*;

pub const M1_TRACK_WIDTH: Nm = CT_1 + 2 * M1_5;
pub const M2_TRACK_WIDTH: Nm = VIA_1A + 2 * M2_4;
pub const STRAP_WIDTH: Nm = VIA_1A + 2 * VIA_4A;
pub const TRACK_PITCH: Nm = 480;
pub const JUMPER_CLEARANCE: Nm = 300;
pub const JUMPER_SPACE_EXTRA: Nm = 60;

// metal 2 past the outer straps, so that the outer vias keep m2.5
pub const TRACK_END: Nm = 30;
pub const RING_CLEARANCE: Nm = 400;
pub const RING_WIDTH: Nm = crate::ring::WIDTH;

const _: () = assert!((STRAP_WIDTH - CT_1) / 2 >= M1_4);
const _: () = assert!(TRACK_PITCH - M1_TRACK_WIDTH >= M1_2 && TRACK_PITCH - M2_TRACK_WIDTH >= M2_2);
const _: () = assert!(TRACK_PITCH >= VIA_1A + VIA_2);
const _: () = assert!(JUMPER_CLEARANCE >= LI_3);
const _: () =
    assert!(RING_CLEARANCE >= PSD_5B && RING_CLEARANCE >= DIFFTAP_3 && RING_CLEARANCE >= LI_3);

// every device writes at least bytes_each of GDS, and every site is at least site wide and
// high, so a pattern past these bounds is refused before any of it is drawn
pub fn check_sites(
    rows: &[Vec<Site>],
    noun: &str,
    bytes_each: u64,
    (site_w, site_h): (Nm, Nm),
) -> Result<(), String> {
    let devices = rows
        .iter()
        .flatten()
        .filter(|site| **site != Site::Empty)
        .count() as u64;
    let least_bytes = devices.saturating_mul(bytes_each);
    if least_bytes > crate::gds::SIZE_LIMIT {
        return Err(format!(
            "{devices} {noun} write at least {least_bytes} bytes of GDS, over the {}-byte limit",
            crate::gds::SIZE_LIMIT
        ));
    }
    let columns = rows[0].len() as Nm;
    for (count, what, size) in [
        (columns, "sites in a row", site_w),
        (rows.len() as Nm, "rows", site_h),
    ] {
        let least = count.saturating_mul(size);
        if least > EXTENT_LIMIT {
            return Err(format!(
                "{count} {what} span at least {} um, over the {} um bound on a cell's side",
                format_um(least),
                format_um(EXTENT_LIMIT)
            ));
        }
    }
    Ok(())
}

pub fn single(layer: Layer, x: Nm, y: Nm) -> ContactArray {
    ContactArray {
        layer,
        x,
        y,
        columns: 1,
        rows: 1,
        pitch_x: 0,
        pitch_y: 0,
    }
}

// nets in port order, each once
pub fn ordered(nets: impl IntoIterator<Item = String>, ports: &[String]) -> Vec<String> {
    let mut nets: Vec<String> = nets.into_iter().collect();
    nets.sort_by_key(|net| {
        ports
            .iter()
            .position(|port| port == net)
            .unwrap_or(usize::MAX)
    });
    nets.dedup();
    nets
}

// odd rows take the tracks in reverse, the ring net kept in place, so that over a pair of
// rows each net has the same strap lengths and the same neighbours
pub fn alternate(nets: &[String], row: usize, ring: Option<&str>) -> Vec<String> {
    if row.is_multiple_of(2) {
        return nets.to_vec();
    }
    let mut others: Vec<&String> = nets
        .iter()
        .filter(|net| Some(net.as_str()) != ring)
        .collect();
    others.reverse();
    let mut others = others.into_iter();
    nets.iter()
        .map(|net| {
            if Some(net.as_str()) == ring {
                net.clone()
            } else {
                others.next().unwrap().clone()
            }
        })
        .collect()
}

// metal 1 from bottom up to a via on the metal 2 track at centre
pub fn via_up(layout: &mut Layout, x0: Nm, bottom: Nm, centre: Nm, net: &str) {
    layout.add_net(
        Layer::Met1,
        Rect::new(x0, bottom, x0 + STRAP_WIDTH, centre + VIA_1A / 2 + VIA_5A),
        net,
    );
    layout
        .contacts
        .push(single(Layer::Via, x0 + VIA_4A, centre - VIA_1A / 2));
}

// metal 1 from top down to a via on the metal 2 track at centre
pub fn via_down(layout: &mut Layout, x0: Nm, top: Nm, centre: Nm, net: &str) {
    layout.add_net(
        Layer::Met1,
        Rect::new(x0, centre - VIA_1A / 2 - VIA_5A, x0 + STRAP_WIDTH, top),
        net,
    );
    layout
        .contacts
        .push(single(Layer::Via, x0 + VIA_4A, centre - VIA_1A / 2));
}

// metal 1 from the pad edge at from to a row of vias on the metal 2 track at centre, as many
// as the strap's width holds, so that a low-ohm head is not read through one via
pub fn wide_strap(layout: &mut Layout, x0: Nm, x1: Nm, from: Nm, centre: Nm, net: &str) {
    let reach = if centre > from {
        centre + VIA_1A / 2 + VIA_5A
    } else {
        centre - VIA_1A / 2 - VIA_5A
    };
    layout.add_net(Layer::Met1, Rect::new(x0, from, x1, reach), net);
    let pitch = VIA_1A + VIA_2;
    let room = x1 - x0 - 2 * VIA_4A;
    let count = ((room + VIA_2) / pitch).max(1);
    layout.contacts.push(ContactArray {
        layer: Layer::Via,
        x: x0 + VIA_4A + crate::geometry::snap_down((room - (count * pitch - VIA_2)) / 2),
        y: centre - VIA_1A / 2,
        columns: count,
        rows: 1,
        pitch_x: pitch,
        pitch_y: 0,
    });
}

// metal 1 jumpers left of jumper_x1 join the metal 2 tracks of a net in several rows; each
// joined net gets the left end of its tracks
pub fn join_left(
    layout: &mut Layout,
    ports: &[String],
    spans: &BTreeMap<String, Vec<Nm>>,
    jumper_x1: Nm,
    ring_net: Option<&str>,
) -> BTreeMap<String, Nm> {
    join_left_wide(layout, ports, spans, jumper_x1, ring_net, STRAP_WIDTH)
}

// the same with jumpers of the given width, each with a row of vias on every track it joins
pub fn join_left_wide(
    layout: &mut Layout,
    ports: &[String],
    spans: &BTreeMap<String, Vec<Nm>>,
    mut jumper_x1: Nm,
    ring_net: Option<&str>,
    width: Nm,
) -> BTreeMap<String, Nm> {
    let mut left = BTreeMap::new();
    for net in ports {
        let Some(centres) = spans.get(net) else {
            continue;
        };
        if centres.len() < 2 || ring_net == Some(net.as_str()) {
            continue;
        }
        let jumper_x0 = jumper_x1 - width;
        let low = *centres.iter().min().unwrap();
        let high = *centres.iter().max().unwrap();
        layout.add_net(
            Layer::Met1,
            Rect::new(
                jumper_x0,
                low - VIA_1A / 2 - VIA_5A,
                jumper_x1,
                high + VIA_1A / 2 + VIA_5A,
            ),
            net,
        );
        let via_x = jumper_x0 + VIA_4A;
        let pitch = VIA_1A + VIA_2;
        let vias = ((width - 2 * VIA_4A + VIA_2) / pitch).max(1);
        for centre in centres {
            layout.contacts.push(ContactArray {
                columns: vias,
                pitch_x: if vias > 1 { pitch } else { 0 },
                ..single(Layer::Via, via_x, centre - VIA_1A / 2)
            });
        }
        left.insert(net.clone(), via_x - M2_5);
        jumper_x1 = jumper_x0 - M1_2 - JUMPER_SPACE_EXTRA;
    }
    left
}

// the ring's inner edge, clear of everything drawn so far and of the row's implants
pub fn ring_inner(layout: &Layout, rows: Rect) -> Rect {
    layout.bounds().unwrap().union(&rows).grow(RING_CLEARANCE)
}

// the x of the vias that drop a net's metal 2 tracks onto the metal 1 of the ring's right side
pub fn ring_via_x(inner: Rect) -> Nm {
    inner.grow(RING_WIDTH).x1 - RING_WIDTH / 2 - VIA_1A / 2
}

// metal 2 tracks, each from its jumper or default left end to its jumper, its default right
// end, or for the ring net a via onto the ring
pub struct Tracks<'a> {
    pub width: Nm,
    pub left: &'a BTreeMap<String, Nm>,
    pub right: &'a BTreeMap<String, Nm>,
    pub x0: Nm,
    pub x1: Nm,
    pub ring_net: Option<&'a str>,
    pub ring_inner: Rect,
}

impl Tracks<'_> {
    pub fn draw(&self, layout: &mut Layout, spans: &BTreeMap<String, Vec<Nm>>) {
        let via_x = ring_via_x(self.ring_inner);
        for (net, centres) in spans {
            for centre in centres {
                let x0 = self.left.get(net).copied().unwrap_or(self.x0);
                let x1 = if self.ring_net == Some(net.as_str()) {
                    layout
                        .contacts
                        .push(single(Layer::Via, via_x, centre - VIA_1A / 2));
                    via_x + VIA_1A + M2_5
                } else {
                    self.right.get(net).copied().unwrap_or(self.x1)
                };
                let half = self.width / 2;
                layout.add_net(
                    Layer::Met2,
                    Rect::new(x0, centre - half, x1, centre + half),
                    net,
                );
            }
        }
    }
}

pub fn draw_ring(layout: &mut Layout, ring: Option<&Ring>, inner: Rect) {
    if let Some(ring) = ring {
        crate::ring::draw(layout, ring.kind, inner, &ring.net);
    }
}

// the first shape of a net on a layer, on the given track where there is one
pub fn pin(layout: &Layout, net: &str, layer: Layer, track: Option<Nm>) -> Option<Rect> {
    layout
        .shapes
        .iter()
        .filter(|shape| shape.layer == layer && shape.net.as_deref() == Some(net))
        .map(|shape| shape.rect)
        .find(|rect| track.is_none_or(|centre| rect.y0 < centre && centre < rect.y1))
}

pub fn label(layout: &mut Layout, layer: Layer, net: &str, pin: Rect) {
    layout.labels.push(Label {
        layer,
        text: net.to_string(),
        pin,
    });
}

// the cell's lower left corner at the origin
pub fn to_origin(layout: &mut Layout) {
    let bounds = layout.bounds().unwrap();
    layout.shift(-bounds.x0, -bounds.y0);
}

// one label a port of a passive or pnp array: the ring net on the ring's metal 1, every other
// net on its first track
pub fn label_ports(
    layout: &mut Layout,
    array: &Passive,
    tracks: Layer,
    spans: &BTreeMap<String, Vec<Nm>>,
    missing: &str,
) -> Result<(), String> {
    let ring = array.ring.as_ref().map(|ring| ring.net.as_str());
    for net in array.ports() {
        let (layer, track) = if ring == Some(net.as_str()) {
            (Layer::Met1, None)
        } else {
            (tracks, spans.get(&net).map(|centres| centres[0]))
        };
        let Some(rect) = pin(layout, &net, layer, track) else {
            return Err(array.at(
                array.net_line(&net),
                format!("net {net} is on no {missing}, so the cell has no pin for it"),
            ));
        };
        label(layout, layer, &net, rect);
    }
    Ok(())
}
