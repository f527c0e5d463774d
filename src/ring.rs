use crate::geometry::{snap_down, Nm, Rect, GRID};
use crate::layout::{ContactArray, Label, Layout};
use crate::tech::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    Ptap,
    Nwell,
    Ntap,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Ring {
    pub kind: RingKind,
    pub net: String,
}

// a guard ring drawn as a cell of its own, around an empty inner area
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RingCell {
    pub file: String,
    pub kit: String,
    pub cell: String,
    pub cell_line: usize,
    pub ring: Ring,
    pub inner_w: Nm,
    pub inner_h: Nm,
}

pub const WIDTH: Nm = LICON_1 + 2 * LICON_7;

// the implants of opposite sides reach into the inner area and must keep their spacing there
pub const MIN_INNER: Nm = max(PSD_1 + 2 * PSD_5B, NSD_1 + 2 * NSD_5B);

// the n-tap ring's well is a band under the tap alone, as wide as nwell.1 asks and centred on it
pub const BAND_ENCLOSURE: Nm = max(DIFFTAP_10, (NWELL_1 - WIDTH) / 2);

// the inner edges of the band face each other across the inner area and keep nwell.2a there
pub const NTAP_MIN_INNER: Nm = max(MIN_INNER, NWELL_2A + 2 * BAND_ENCLOSURE);

const LICON_PITCH: Nm = LICON_1 + LICON_2;
const MCON_PITCH: Nm = CT_1 + CT_2;

const _: () = assert!(MIN_INNER >= DIFFTAP_3 && MIN_INNER >= LI_3 && MIN_INNER >= M1_2);
const _: () = assert!(MIN_INNER * MIN_INNER >= M1_7);
const _: () = assert!(WIDTH + 2 * BAND_ENCLOSURE >= NWELL_1 && BAND_ENCLOSURE % GRID == 0);
const _: () =
    assert!(side_cuts(MIN_INNER, LICON_PITCH).1 >= 1 && side_cuts(MIN_INNER, MCON_PITCH).1 >= 1);

pub const fn min_inner(kind: RingKind) -> Nm {
    match kind {
        RingKind::Ntap => NTAP_MIN_INNER,
        RingKind::Ptap | RingKind::Nwell => MIN_INNER,
    }
}

const fn max(a: Nm, b: Nm) -> Nm {
    if a > b {
        a
    } else {
        b
    }
}

// the length left for the cuts of a side between the full rows of the bottom and top, and how
// many cuts fit
const fn side_cuts(inner: Nm, pitch: Nm) -> (Nm, Nm) {
    let inset = (WIDTH - LICON_1) / 2;
    let space = pitch - LICON_1;
    let length = inner + 2 * WIDTH - 2 * (inset + LICON_1 + space);
    (length, (length + space) / pitch)
}

// a closed ring of tap just outside inner, with contacts along its whole length and local
// interconnect and metal 1 over it; the outer edge of the tap is returned
pub fn draw(layout: &mut Layout, kind: RingKind, inner: Rect, net: &str) -> Rect {
    grid(layout, kind, inner, (1, 1), net)
}

// rings around columns by rows of openings the size of inner, each side shared with the next
// opening, inner being the lower left one
pub fn grid(
    layout: &mut Layout,
    kind: RingKind,
    inner: Rect,
    (columns, rows): (Nm, Nm),
    net: &str,
) -> Rect {
    let pitch_x = inner.width() + WIDTH;
    let pitch_y = inner.height() + WIDTH;
    let outer = Rect::new(
        inner.x0 - WIDTH,
        inner.y0 - WIDTH,
        inner.x0 + columns * pitch_x,
        inner.y0 + rows * pitch_y,
    );
    let across = (0..=rows).map(|j| {
        let y0 = outer.y0 + j * pitch_y;
        Rect::new(outer.x0, y0, outer.x1, y0 + WIDTH)
    });
    let up = (0..=columns).map(|c| {
        let x0 = outer.x0 + c * pitch_x;
        Rect::new(x0, outer.y0, x0 + WIDTH, outer.y1)
    });
    let sides: Vec<Rect> = across.chain(up).collect();
    let (implant, enclosure) = match kind {
        RingKind::Ptap => (Layer::Psdm, PSD_5B),
        RingKind::Nwell | RingKind::Ntap => (Layer::Nsdm, NSD_5B),
    };
    if kind == RingKind::Nwell {
        layout.add(Layer::Nwell, outer.grow(DIFFTAP_10));
    }
    for side in sides {
        layout.add(Layer::Tap, side);
        layout.add(implant, side.grow(enclosure));
        if kind == RingKind::Ntap {
            layout.add(Layer::Nwell, side.grow(BAND_ENCLOSURE));
        }
        layout.add_net(Layer::Li, side, net);
        layout.add_net(Layer::Met1, side, net);
    }

    for (layer, pitch) in [(Layer::Licon, LICON_PITCH), (Layer::Mcon, MCON_PITCH)] {
        let inset = (WIDTH - LICON_1) / 2;
        let space = pitch - LICON_1;

        // full rows along every horizontal side, then the vertical sides between them
        let length = outer.width() - 2 * inset;
        let count = (length + space) / pitch;
        let start = outer.x0 + inset + snap_down((length - (count * pitch - space)) / 2);
        for j in 0..=rows {
            layout.contacts.push(ContactArray {
                layer,
                x: start,
                y: outer.y0 + j * pitch_y + inset,
                columns: count,
                rows: 1,
                pitch_x: pitch,
                pitch_y: 0,
            });
        }
        let (length, count) = side_cuts(inner.height(), pitch);
        for j in 0..rows {
            let start = outer.y0
                + j * pitch_y
                + inset
                + LICON_1
                + space
                + snap_down((length - (count * pitch - space)) / 2);
            for c in 0..=columns {
                layout.contacts.push(ContactArray {
                    layer,
                    x: outer.x0 + c * pitch_x + inset,
                    y: start,
                    columns: 1,
                    rows: count,
                    pitch_x: 0,
                    pitch_y: pitch,
                });
            }
        }
    }
    outer
}

// a ring cell on its own, labelled on the metal 1 of its bottom side
pub fn cell(ring: &RingCell) -> Layout {
    let mut layout = Layout::new(&ring.cell);
    let inner = Rect::new(0, 0, ring.inner_w, ring.inner_h);
    let outer = draw(&mut layout, ring.ring.kind, inner, &ring.ring.net);
    layout.labels.push(Label {
        layer: Layer::Met1,
        text: ring.ring.net.clone(),
        pin: Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + WIDTH),
    });
    let bounds = layout.bounds().unwrap();
    layout.shift(-bounds.x0, -bounds.y0);
    layout
}
