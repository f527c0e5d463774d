use crate::geometry::{snap_down, Nm, Rect};
use crate::layout::{ContactArray, Label, Layout};
use crate::pattern::{RingCell, RingKind};
use crate::tech::*;

pub const WIDTH: Nm = LICON_1 + 2 * LICON_7;

// the implants of opposite sides reach into the inner area and must keep their spacing there
pub const MIN_INNER: Nm = max(PSD_1 + 2 * PSD_5B, NSD_1 + 2 * NSD_5B);

const LICON_PITCH: Nm = LICON_1 + LICON_2;
const MCON_PITCH: Nm = CT_1 + CT_2;

const _: () = assert!(MIN_INNER >= DIFFTAP_3 && MIN_INNER >= LI_3 && MIN_INNER >= M1_2);
const _: () = assert!(MIN_INNER * MIN_INNER >= M1_7);
const _: () =
    assert!(side_cuts(MIN_INNER, LICON_PITCH).1 >= 1 && side_cuts(MIN_INNER, MCON_PITCH).1 >= 1);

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
    let outer = inner.grow(WIDTH);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + WIDTH),
        Rect::new(outer.x0, outer.y1 - WIDTH, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, outer.x0 + WIDTH, outer.y1),
        Rect::new(outer.x1 - WIDTH, outer.y0, outer.x1, outer.y1),
    ];
    let (implant, enclosure) = match kind {
        RingKind::Ptap => (Layer::Psdm, PSD_5B),
        RingKind::Nwell => (Layer::Nsdm, NSD_5B),
    };
    if kind == RingKind::Nwell {
        layout.add(Layer::Nwell, outer.grow(DIFFTAP_10));
    }
    for side in sides {
        layout.add(Layer::Tap, side);
        layout.add(implant, side.grow(enclosure));
        layout.add_net(Layer::Li, side, net);
        layout.add_net(Layer::Met1, side, net);
    }

    for (layer, pitch) in [(Layer::Licon, LICON_PITCH), (Layer::Mcon, MCON_PITCH)] {
        let inset = (WIDTH - LICON_1) / 2;
        let space = pitch - LICON_1;

        // full rows along the bottom and top, then the sides between them
        let length = outer.width() - 2 * inset;
        let count = (length + space) / pitch;
        let start = outer.x0 + inset + snap_down((length - (count * pitch - space)) / 2);
        for y in [outer.y0 + inset, outer.y1 - inset - LICON_1] {
            layout.contacts.push(ContactArray {
                layer,
                x: start,
                y,
                columns: count,
                rows: 1,
                pitch_x: pitch,
                pitch_y: 0,
            });
        }
        let (length, count) = side_cuts(inner.height(), pitch);
        let start =
            outer.y0 + inset + LICON_1 + space + snap_down((length - (count * pitch - space)) / 2);
        for x in [outer.x0 + inset, outer.x1 - inset - LICON_1] {
            layout.contacts.push(ContactArray {
                layer,
                x,
                y: start,
                columns: 1,
                rows: count,
                pitch_x: 0,
                pitch_y: pitch,
            });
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
