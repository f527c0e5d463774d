use std::collections::BTreeMap;

use crate::geometry::{Nm, Rect};
use crate::ring::{Ring, RingCell};
use crate::tech::{self, Layer};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminals {
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Unit {
    pub letter: char,
    pub nets: Terminals,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Site {
    Empty,
    Dummy,
    Unit(usize),
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Description {
    pub file: String,
    pub kit: String,
    pub cell: String,
    pub cell_line: usize,
    pub device: &'static tech::Device,
    pub w: Nm,
    pub l: Nm,
    pub units: Vec<Unit>,
    pub dummy: Option<Terminals>,
    pub rows: Vec<Vec<Site>>,
    pub row_lines: Vec<usize>,
    pub net_lines: BTreeMap<String, usize>,
    pub ring: Option<Ring>,
}

// a resistor or capacitor unit between two nets: a resistor's ends p and n, a capacitor's
// top and bottom plates
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TwoEnds {
    pub letter: char,
    pub ends: [String; 2],
    pub series: usize,
    pub parallel: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Passive {
    pub file: String,
    pub kit: String,
    pub cell: String,
    pub cell_line: usize,
    pub device: &'static tech::Device,
    pub w: Nm,
    pub l: Nm,
    pub units: Vec<TwoEnds>,
    pub unit_lines: Vec<usize>,
    pub dummy: Option<String>,
    pub rows: Vec<Vec<Site>>,
    pub row_lines: Vec<usize>,
    pub net_lines: BTreeMap<String, usize>,
    pub ring: Option<Ring>,
}

// a child cell of a block, built from the description of its own name beside the block's,
// its lower left corner at x, y
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Part {
    pub cell: String,
    pub x: Nm,
    pub y: Nm,
    pub line: usize,
}

// a rectangle of block metal on one net; a pin track carries the net's label
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Track {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
    pub pin: bool,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Block {
    pub file: String,
    pub kit: String,
    pub cell: String,
    pub cell_line: usize,
    pub parts: Vec<Part>,
    pub tracks: Vec<Track>,
    pub order: Option<(Vec<String>, usize)>,
}

impl Block {
    pub fn at(&self, line: usize, message: String) -> String {
        format!("{}:{line}: {message}", self.file)
    }

    // the nets of the pin tracks, in the order of the ports line or of their first pin
    pub fn ports(&self) -> Vec<String> {
        if let Some((order, _)) = &self.order {
            return order.clone();
        }
        let mut ports: Vec<String> = Vec::new();
        for track in self.tracks.iter().filter(|track| track.pin) {
            if !ports.contains(&track.net) {
                ports.push(track.net.clone());
            }
        }
        ports
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Tile {
    Array(Description),
    Resistors(Passive),
    Capacitors(Passive),
    Pnps(Passive),
    Ring(RingCell),
    Block(Block),
}

impl Tile {
    pub fn cell(&self) -> &str {
        match self {
            Tile::Array(description) => &description.cell,
            Tile::Resistors(array) | Tile::Capacitors(array) | Tile::Pnps(array) => &array.cell,
            Tile::Ring(ring) => &ring.cell,
            Tile::Block(block) => &block.cell,
        }
    }

    pub fn file(&self) -> &str {
        match self {
            Tile::Array(description) => &description.file,
            Tile::Resistors(array) | Tile::Capacitors(array) | Tile::Pnps(array) => &array.file,
            Tile::Ring(ring) => &ring.file,
            Tile::Block(block) => &block.file,
        }
    }

    pub fn cell_line(&self) -> usize {
        match self {
            Tile::Array(description) => description.cell_line,
            Tile::Resistors(array) | Tile::Capacitors(array) | Tile::Pnps(array) => array.cell_line,
            Tile::Ring(ring) => ring.cell_line,
            Tile::Block(block) => block.cell_line,
        }
    }
}

impl Passive {
    pub fn at(&self, line: usize, message: String) -> String {
        format!("{}:{line}: {message}", self.file)
    }

    // the line that first names a net, or the cell line
    pub fn net_line(&self, net: &str) -> usize {
        self.net_lines.get(net).copied().unwrap_or(self.cell_line)
    }

    // in the order their nets first appear, the ring's net last
    pub fn ports(&self) -> Vec<String> {
        let ring = self.ring.as_ref().map(|ring| &ring.net);
        let mut ports: Vec<String> = Vec::new();
        let nets = self
            .units
            .iter()
            .flat_map(|unit| unit.ends.iter())
            .chain(self.dummy.iter())
            .filter(|net| Some(*net) != ring)
            .chain(ring);
        for net in nets {
            if !ports.contains(net) {
                ports.push(net.clone());
            }
        }
        ports
    }

    // the substrate, which the ring ties to its net
    pub fn substrate(&self) -> &str {
        self.ring.as_ref().map_or("vss", |ring| ring.net.as_str())
    }
}

impl Description {
    pub fn at(&self, line: usize, message: String) -> String {
        format!("{}:{line}: {message}", self.file)
    }

    // in the order their nets first appear
    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = Vec::new();
        let mut add = |net: &str| {
            if !ports.iter().any(|p| p == net) {
                ports.push(net.to_string());
            }
        };
        for unit in &self.units {
            for net in [&unit.nets.d, &unit.nets.g, &unit.nets.s] {
                add(net);
            }
        }
        if let Some(dummy) = &self.dummy {
            for net in [&dummy.g, &dummy.s] {
                add(net);
            }
        }
        for unit in &self.units {
            add(&unit.nets.b);
        }
        if let Some(dummy) = &self.dummy {
            add(&dummy.b);
        }
        if let Some(ring) = &self.ring {
            add(&ring.net);
        }
        ports
    }
}
