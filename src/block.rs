use std::collections::BTreeMap;

use crate::description::{Block, Part};
use crate::geometry::{bounding, format_um, snap_down, Nm, Rect};
use crate::layout::{ContactArray, Label, Layout, Shape};
use crate::tech::{self, Cut, Layer};

// a built part: its drawing and the ports of its subcircuit in order
pub struct Child<'a> {
    pub part: &'a Part,
    pub layout: &'a Layout,
    pub ports: Vec<String>,
}

// one piece of metal of the block, a track or a part's shape, with its net where known
#[derive(Clone, Debug)]
struct Piece {
    layer: Layer,
    rect: Rect,
    net: Option<String>,
    owner: Owner,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Owner {
    Track(usize),
    Part(usize),
}

// the block's own cell: tracks, the vias that join them to parts and to each other, and pin
// labels; the parts are referenced by name at their places
pub struct Drawn {
    pub layout: Layout,
    pub references: Vec<(String, Nm, Nm)>,
    pub abstract_layout: Layout,
}

fn gap(a: &Rect, b: &Rect) -> (Nm, Nm) {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0);
    (dx, dy)
}

fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let rect = Rect::new(
        a.x0.max(b.x0),
        a.y0.max(b.y0),
        a.x1.min(b.x1),
        a.y1.min(b.y1),
    );
    (a.x0.max(b.x0) < a.x1.min(b.x1) && a.y0.max(b.y0) < a.y1.min(b.y1)).then_some(rect)
}

fn closer_than(a: &Rect, b: &Rect, spacing: Nm) -> bool {
    let (dx, dy) = gap(a, b);
    dx * dx + dy * dy < spacing * spacing
}

struct Sets {
    parent: Vec<usize>,
}

impl Sets {
    fn new(count: usize) -> Sets {
        Sets {
            parent: (0..count).collect(),
        }
    }

    fn find(&mut self, index: usize) -> usize {
        let mut root = index;
        while self.parent[root] != root {
            root = self.parent[root];
        }
        self.parent[index] = root;
        root
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        self.parent[a] = b;
    }
}

fn describe(owner: Owner, block: &Block, children: &[Child]) -> String {
    match owner {
        Owner::Track(index) => format!("the track of line {}", block.tracks[index].line),
        Owner::Part(index) => format!("part {}", children[index].part.cell),
    }
}

// every metal shape of the parts in place; shapes of a part's own subcells carry no net
fn part_pieces(children: &[Child]) -> (Vec<Piece>, Vec<(Layer, Rect)>) {
    let mut pieces = Vec::new();
    let mut cuts = Vec::new();
    for (index, child) in children.iter().enumerate() {
        let (dx, dy) = (child.part.x, child.part.y);
        let flat = child.layout.flat();
        for shape in &flat.shapes {
            if tech::ROUTING
                .iter()
                .any(|(_, layer, _)| *layer == shape.layer)
            {
                pieces.push(Piece {
                    layer: shape.layer,
                    rect: shape.rect.shift(dx, dy),
                    net: shape.net.clone(),
                    owner: Owner::Part(index),
                });
            }
        }
        for array in &flat.contacts {
            if matches!(array.layer, Layer::Via | Layer::Via2) {
                let size = tech::contact_size(array.layer);
                for cut in array.cuts(size) {
                    cuts.push((array.layer, cut.shift(dx, dy)));
                }
            }
        }
    }
    (pieces, cuts)
}

// a track that touches or comes too near metal of another net, or of no known net, is a short
fn check_spacing(block: &Block, children: &[Child], pieces: &[Piece]) -> Result<(), String> {
    for (index, track) in block.tracks.iter().enumerate() {
        let spacing = tech::least_spacing(track.layer);
        for piece in pieces.iter().filter(|piece| piece.layer == track.layer) {
            if piece.owner == Owner::Track(index) || piece.net.as_deref() == Some(&track.net) {
                continue;
            }
            if !closer_than(&track.rect, &piece.rect, spacing) {
                continue;
            }
            let other = match &piece.net {
                Some(net) => format!("net {net}"),
                None => "metal of no named net".to_string(),
            };
            let (dx, dy) = gap(&track.rect, &piece.rect);
            let message = if dx == 0 && dy == 0 {
                format!(
                    "track of net {} shorts to {other} of {} on {}",
                    track.net,
                    describe(piece.owner, block, children),
                    track.layer.lef_name()
                )
            } else {
                format!(
                    "track of net {} lies {} um from {other} of {} on {}, under the {} um spacing",
                    track.net,
                    format_um((((dx * dx + dy * dy) as f64).sqrt()) as Nm),
                    describe(piece.owner, block, children),
                    track.layer.lef_name(),
                    format_um(spacing)
                )
            };
            return Err(block.at(track.line, message));
        }
    }
    Ok(())
}

// the cuts that fit inside the overlap of two metals with their enclosure, the wider enclosure
// along whichever side holds more cuts, clear of every cut already on that layer
fn fill_cuts(area: &Rect, cut: Cut, taken: &[(Layer, Rect)]) -> Vec<Rect> {
    let pitch = cut.size + cut.spacing;
    let fit = |length: Nm, enclosure: Nm| {
        let room = length - 2 * enclosure;
        if room < cut.size {
            0
        } else {
            (room + cut.spacing) / pitch
        }
    };
    let along_x = (fit(area.width(), cut.ends), fit(area.height(), cut.around));
    let along_y = (fit(area.width(), cut.around), fit(area.height(), cut.ends));
    let (columns, rows) = if along_x.0 * along_x.1 >= along_y.0 * along_y.1 {
        along_x
    } else {
        along_y
    };
    let x = area.x0 + snap_down((area.width() - (columns * pitch - cut.spacing)) / 2);
    let y = area.y0 + snap_down((area.height() - (rows * pitch - cut.spacing)) / 2);
    let mut cuts = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let at = Rect::new(
                x + column * pitch,
                y + row * pitch,
                x + column * pitch + cut.size,
                y + row * pitch + cut.size,
            );
            let clear = taken
                .iter()
                .filter(|(other, _)| *other == cut.layer)
                .all(|(_, other)| !closer_than(&at, other, cut.spacing));
            if clear {
                cuts.push(at);
            }
        }
    }
    cuts
}

// vias wherever a track overlaps metal of its own net on the metal below or above, and the
// pieces that each track joins
fn place_vias(
    block: &Block,
    pieces: &[Piece],
    taken: &mut Vec<(Layer, Rect)>,
    sets: &mut Sets,
) -> Vec<(Layer, Rect)> {
    let mut vias = Vec::new();
    for (index, track) in block.tracks.iter().enumerate() {
        let node = pieces
            .iter()
            .position(|piece| piece.owner == Owner::Track(index))
            .unwrap();
        for (other, piece) in pieces.iter().enumerate() {
            if piece.net.as_deref() != Some(&track.net) || piece.owner == Owner::Track(index) {
                continue;
            }
            if piece.layer == track.layer {
                let (dx, dy) = gap(&track.rect, &piece.rect);
                if dx == 0 && dy == 0 {
                    sets.join(node, other);
                }
                continue;
            }
            let level = |layer: Layer| {
                tech::ROUTING
                    .iter()
                    .position(|(_, routed, _)| *routed == layer)
            };
            let (Some(track_level), Some(piece_level)) = (level(track.layer), level(piece.layer))
            else {
                continue;
            };
            if track_level.abs_diff(piece_level) != 1 {
                continue;
            }
            let lower = if track_level < piece_level {
                track.layer
            } else {
                piece.layer
            };
            let Some(area) = overlap(&track.rect, &piece.rect) else {
                continue;
            };
            let cut = tech::cut_above(lower).unwrap();
            let cuts = fill_cuts(&area, cut, taken);
            if cuts.is_empty() {
                continue;
            }
            for rect in cuts {
                taken.push((cut.layer, rect));
                vias.push((cut.layer, rect));
            }
            sets.join(node, other);
        }
    }
    vias
}

// every piece of a net joined into one, by the parts' own wiring or by tracks and vias
fn check_joined(
    block: &Block,
    children: &[Child],
    pieces: &[Piece],
    sets: &mut Sets,
) -> Result<(), String> {
    // a part's net is one piece inside the part
    let mut first_of: BTreeMap<(usize, String), usize> = BTreeMap::new();
    for (index, piece) in pieces.iter().enumerate() {
        if let (Owner::Part(part), Some(net)) = (piece.owner, &piece.net) {
            match first_of.get(&(part, net.clone())) {
                Some(first) => sets.join(*first, index),
                None => {
                    first_of.insert((part, net.clone()), index);
                }
            }
        }
    }

    let mut nets: BTreeMap<String, Vec<(usize, Owner)>> = BTreeMap::new();
    for (index, child) in children.iter().enumerate() {
        for port in &child.ports {
            let Some(node) = first_of.get(&(index, port.clone())) else {
                return Err(block.at(
                    child.part.line,
                    format!("part {} has no metal on its port {port}", child.part.cell),
                ));
            };
            nets.entry(port.clone())
                .or_default()
                .push((*node, Owner::Part(index)));
        }
    }
    for (index, piece) in pieces.iter().enumerate() {
        if let (Owner::Track(_), Some(net)) = (piece.owner, &piece.net) {
            nets.entry(net.clone())
                .or_default()
                .push((index, piece.owner));
        }
    }

    for (net, nodes) in &nets {
        let root = sets.find(nodes[0].0);
        if let Some((_, apart)) = nodes.iter().find(|(node, _)| sets.find(*node) != root) {
            let line = match apart {
                Owner::Track(index) => block.tracks[*index].line,
                Owner::Part(index) => children[*index].part.line,
            };
            return Err(block.at(
                line,
                format!(
                    "net {net} is left open: {} is not joined to {}",
                    describe(*apart, block, children),
                    describe(nodes[0].1, block, children)
                ),
            ));
        }
        let parts = nodes
            .iter()
            .filter(|(_, owner)| matches!(owner, Owner::Part(_)))
            .count();
        let tracks = nodes.len() - parts;
        if tracks == 0 {
            let (_, owner) = nodes[0];
            let Owner::Part(index) = owner else {
                unreachable!()
            };
            return Err(block.at(
                children[index].part.line,
                format!(
                    "net {net} of part {} reaches no track",
                    children[index].part.cell
                ),
            ));
        }
        if parts == 0 {
            let Owner::Track(index) = nodes[0].1 else {
                unreachable!()
            };
            return Err(block.at(
                block.tracks[index].line,
                format!("net {net} reaches no part"),
            ));
        }
    }
    Ok(())
}

// a part's shape may not reach into another part's area, so parts abut at most, and a ring
// cell's part holds others in its open inner area
fn check_places(block: &Block, children: &[Child]) -> Result<(), String> {
    let placed: Vec<(Option<Rect>, Vec<Rect>)> = children
        .iter()
        .map(|child| {
            let (dx, dy) = (child.part.x, child.part.y);
            let flat = child.layout.flat();
            let shapes = flat.shapes.iter().map(|shape| shape.rect.shift(dx, dy));
            (
                flat.bounds().map(|rect| rect.shift(dx, dy)),
                shapes.collect(),
            )
        })
        .collect();
    let reaches = |from: usize, into: usize| {
        let (Some(area), shapes) = (&placed[into].0, &placed[from].1) else {
            return false;
        };
        shapes.iter().any(|shape| overlap(shape, area).is_some())
    };
    for (index, child) in children.iter().enumerate() {
        for (other, earlier) in children.iter().enumerate().take(index) {
            if reaches(index, other) && reaches(other, index) {
                return Err(block.at(
                    child.part.line,
                    format!(
                        "part {} overlaps part {} of line {}",
                        child.part.cell, earlier.part.cell, earlier.part.line
                    ),
                ));
            }
        }
    }
    Ok(())
}

pub fn draw(block: &Block, children: &[Child]) -> Result<Drawn, String> {
    check_places(block, children)?;
    let (mut pieces, mut taken) = part_pieces(children);
    for (index, track) in block.tracks.iter().enumerate() {
        pieces.push(Piece {
            layer: track.layer,
            rect: track.rect,
            net: Some(track.net.clone()),
            owner: Owner::Track(index),
        });
    }
    check_spacing(block, children, &pieces)?;

    let mut sets = Sets::new(pieces.len());
    let vias = place_vias(block, &pieces, &mut taken, &mut sets);
    check_joined(block, children, &pieces, &mut sets)?;

    let mut layout = Layout::new(&block.cell);
    for track in &block.tracks {
        layout.add_net(track.layer, track.rect, &track.net);
    }
    for (layer, rect) in vias {
        layout.contacts.push(ContactArray {
            layer,
            x: rect.x0,
            y: rect.y0,
            columns: 1,
            rows: 1,
            pitch_x: 0,
            pitch_y: 0,
        });
    }
    for track in block.tracks.iter().filter(|track| track.pin) {
        layout.labels.push(Label {
            layer: track.layer,
            text: track.net.clone(),
            pin: track.rect,
        });
    }
    let references = children
        .iter()
        .map(|child| (child.part.cell.clone(), child.part.x, child.part.y))
        .collect();

    // the abstract sees every part's metal as obstruction and the tracks as the pins
    let mut abstract_layout = layout.clone();
    for child in children {
        let flat = child.layout.flat();
        for shape in flat.shapes {
            abstract_layout.shapes.push(Shape {
                layer: shape.layer,
                rect: shape.rect.shift(child.part.x, child.part.y),
                net: None,
            });
        }
    }
    Ok(Drawn {
        layout,
        references,
        abstract_layout,
    })
}

// the area the block takes, its parts included
pub fn bounds(drawn: &Drawn) -> Option<Rect> {
    bounding(drawn.abstract_layout.shapes.iter().map(|shape| shape.rect))
}

// the parts' subcircuits, then the block's, which places one instance of each part
pub fn subcircuit(block: &Block, children: &[Child], texts: &[String]) -> String {
    let mut lines = vec![format!(
        "* {} drawn by gatil from {}",
        block.cell, block.file
    )];
    for text in texts {
        lines.extend(
            text.lines()
                .filter(|line| !line.starts_with('*'))
                .map(str::to_string),
        );
    }
    lines.push(format!(
        ".subckt {} {}",
        block.cell,
        block.ports().join(" ")
    ));
    for child in children {
        lines.push(format!(
            "X{} {} {}",
            child.part.cell,
            child.ports.join(" "),
            child.part.cell
        ));
    }
    lines.push(format!(".ends {}", block.cell));
    lines.join("\n") + "\n"
}

// the ports of a subcircuit, from its .subckt line
pub fn ports_of(spice: &str, cell: &str) -> Option<Vec<String>> {
    let line = spice.lines().find(|line| {
        let mut words = line.split_whitespace();
        words.next() == Some(".subckt") && words.next() == Some(cell)
    })?;
    Some(
        line.split_whitespace()
            .skip(2)
            .map(str::to_string)
            .collect(),
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_gap_is_measured_across_and_down() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(gap(&a, &Rect::new(150, 0, 200, 100)), (50, 0));
        assert_eq!(gap(&Rect::new(150, 0, 200, 100), &a), (50, 0));
        assert_eq!(gap(&a, &Rect::new(100, 100, 200, 200)), (0, 0));
        assert!(closer_than(&a, &Rect::new(130, 130, 200, 200), 50));
        assert!(!closer_than(&a, &Rect::new(140, 140, 200, 200), 50));
    }

    #[test]
    fn cuts_keep_their_enclosure_and_clear_of_taken_cuts() {
        // a metal 1 strap of 0.29 um takes one row of vias, with the wider enclosure at its ends
        let cut = tech::cut_above(Layer::Met1).unwrap();
        let area = Rect::new(0, 0, 1000, 290);
        let cuts = fill_cuts(&area, cut, &[]);
        assert_eq!(cuts.len(), 3);
        for rect in &cuts {
            assert!(
                rect.x0 >= cut.ends && rect.x1 <= 1000 - cut.ends,
                "{rect:?}"
            );
            assert!(
                rect.y0 >= cut.around && rect.y1 <= 290 - cut.around,
                "{rect:?}"
            );
        }

        // the same strap standing up holds the same cuts in a column
        let standing = fill_cuts(&Rect::new(0, 0, 290, 1000), cut, &[]);
        assert_eq!(standing.len(), 3);
        assert!(standing.iter().all(|rect| rect.x0 >= cut.around));

        let taken = [(Layer::Via, cuts[0])];
        assert_eq!(fill_cuts(&area, cut, &taken).len(), 2);
        let narrow = Rect::new(0, 0, 1000, cut.size + 2 * cut.around - 5);
        assert!(fill_cuts(&narrow, cut, &[]).is_empty());
        let short = Rect::new(0, 0, cut.size + 2 * cut.ends - 5, cut.size + 2 * cut.around);
        assert!(fill_cuts(&short, cut, &[]).is_empty());
    }
}
