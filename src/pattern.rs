use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use crate::geometry::{format_um, parse_um, Nm};
use crate::layout::EXTENT_LIMIT;
use crate::tech::{self, GRID, KIT};

// the GDSII stream format's bound on a structure name, which is also the LEF macro and the
// subcircuit, and which keeps every view's file name short
pub const CELL_NAME_LIMIT: usize = 32;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ParseError {
    pub file: String,
    pub line: usize,
    pub message: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        // a fault of the whole file, such as one it cannot read, has no line to name
        if self.line == 0 {
            write!(f, "{}: {}", self.file, self.message)
        } else {
            write!(f, "{}:{}: {}", self.file, self.line, self.message)
        }
    }
}

impl std::error::Error for ParseError {}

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

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    Ptap,
    Nwell,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Ring {
    pub kind: RingKind,
    pub net: String,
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

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Tile {
    Array(Description),
    Resistors(Passive),
    Capacitors(Passive),
    Pnps(Passive),
    Ring(RingCell),
}

impl Tile {
    pub fn cell(&self) -> &str {
        match self {
            Tile::Array(description) => &description.cell,
            Tile::Resistors(array) | Tile::Capacitors(array) | Tile::Pnps(array) => &array.cell,
            Tile::Ring(ring) => &ring.cell,
        }
    }

    pub fn file(&self) -> &str {
        match self {
            Tile::Array(description) => &description.file,
            Tile::Resistors(array) | Tile::Capacitors(array) | Tile::Pnps(array) => &array.file,
            Tile::Ring(ring) => &ring.file,
        }
    }

    pub fn cell_line(&self) -> usize {
        match self {
            Tile::Array(description) => description.cell_line,
            Tile::Resistors(array) | Tile::Capacitors(array) | Tile::Pnps(array) => array.cell_line,
            Tile::Ring(ring) => ring.cell_line,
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

pub fn read_tile(path: &Path) -> Result<Tile, ParseError> {
    let file = path.display().to_string();
    let refuse = |line: usize, message: String| ParseError {
        file: file.clone(),
        line,
        message,
    };
    let bytes = std::fs::read(path).map_err(|error| refuse(0, format!("cannot read: {error}")))?;
    let text = decode(&bytes).map_err(|(line, message)| refuse(line, message))?;
    parse_tile(&file, &text)
}

// UTF-8, or UTF-16 after its byte-order mark, as editors save text
pub fn decode(bytes: &[u8]) -> Result<String, (usize, String)> {
    let units = |pair: fn([u8; 2]) -> u16| -> Vec<u16> {
        bytes[2..]
            .chunks_exact(2)
            .map(|c| pair([c[0], c[1]]))
            .collect()
    };
    let utf16 = match bytes {
        [0xff, 0xfe, ..] => Some(units(u16::from_le_bytes)),
        [0xfe, 0xff, ..] => Some(units(u16::from_be_bytes)),
        _ => None,
    };
    if let Some(units) = utf16 {
        if bytes.len() % 2 != 0 {
            return Err((0, "UTF-16 text with an odd number of bytes".to_string()));
        }
        return String::from_utf16(&units).map_err(|_| (0, "garbled UTF-16 text".to_string()));
    }
    match std::str::from_utf8(bytes) {
        Ok(text) => Ok(text.to_string()),
        Err(error) => {
            let line = 1 + bytes[..error.valid_up_to()]
                .iter()
                .filter(|b| **b == b'\n')
                .count();
            Err((line, "a byte that is not UTF-8 text".to_string()))
        }
    }
}

pub fn read(path: &Path) -> Result<Description, ParseError> {
    array(read_tile(path)?)
}

pub fn parse(file: &str, text: &str) -> Result<Description, ParseError> {
    array(parse_tile(file, text)?)
}

fn array(tile: Tile) -> Result<Description, ParseError> {
    match tile {
        Tile::Array(description) => Ok(description),
        Tile::Ring(ring) => Err(ParseError {
            message: format!("{} is a ring cell, not a device array", ring.cell),
            file: ring.file,
            line: ring.cell_line,
        }),
        Tile::Resistors(array) | Tile::Capacitors(array) | Tile::Pnps(array) => Err(ParseError {
            message: format!(
                "{} is a {} array, not a transistor array",
                array.cell, array.device.name
            ),
            file: array.file,
            line: array.cell_line,
        }),
    }
}

struct Parser<'a> {
    file: &'a str,
    line: usize,
}

impl Parser<'_> {
    fn fail<T>(&self, message: impl Into<String>) -> Result<T, ParseError> {
        Err(ParseError {
            file: self.file.to_string(),
            line: self.line,
            message: message.into(),
        })
    }

    fn pairs(
        &self,
        directive: &str,
        words: &[&str],
        allowed: &[&str],
        required: &[&str],
    ) -> Result<BTreeMap<String, String>, ParseError> {
        let mut pairs = BTreeMap::new();
        for word in words {
            let Some((key, value)) = word.split_once('=') else {
                return self.fail(format!("garbled line: '{word}' is not key=value"));
            };
            if !allowed.contains(&key) {
                return self.fail(format!("unknown key '{key}' in {directive}"));
            }
            if value.is_empty() {
                return self.fail(format!("garbled line: {key} has no value"));
            }
            if pairs.insert(key.to_string(), value.to_string()).is_some() {
                return self.fail(format!("garbled line: {key} given twice"));
            }
        }
        for key in required {
            if !pairs.contains_key(*key) {
                return self.fail(format!("garbled line: {directive} needs {key}="));
            }
        }
        Ok(pairs)
    }

    fn name(&self, what: &str, text: &str) -> Result<String, ParseError> {
        if !is_name(text) {
            return self.fail(format!("garbled line: '{text}' is not a {what} name"));
        }
        if what == "cell" && text.len() > CELL_NAME_LIMIT {
            return self.fail(format!(
                "cell name {text} is {} characters, over the {CELL_NAME_LIMIT} of a GDS structure name",
                text.len()
            ));
        }
        if let Some(reason) = reserved(what, text) {
            return self.fail(format!("{what} name {text} is {reason}"));
        }
        Ok(text.to_string())
    }

    fn length(
        &self,
        key: &str,
        text: &str,
        (minimum, maximum): (Nm, Nm),
        device: &str,
        source: Option<&str>,
    ) -> Result<Nm, ParseError> {
        let value = match parse_um(text) {
            Ok(value) => value,
            Err(message) => return self.fail(format!("garbled line: {key}: {message}")),
        };
        if value % GRID != 0 {
            return self.fail(format!("{key}={text} is off the {GRID} nm grid"));
        }
        if value < minimum {
            return self.fail(match source {
                None => format!(
                    "{key}={text} is under the kit's minimum of {} um for {device}",
                    format_um(minimum)
                ),
                Some(source) => format!(
                    "{key}={text} is under {} um, {source}, for {device}",
                    format_um(minimum)
                ),
            });
        }
        if value > maximum {
            return self.fail(format!(
                "{key}={text} is over the maximum of {} um for {device}",
                format_um(maximum)
            ));
        }
        Ok(value)
    }

    // WIDTHxHEIGHT in um, such as 30x20
    fn inner(&self, text: &str) -> Result<(Nm, Nm), ParseError> {
        let Some((width, height)) = text.split_once('x') else {
            return self.fail(format!("garbled line: inner={text} is not WIDTHxHEIGHT"));
        };
        let range = (crate::ring::MIN_INNER, Nm::MAX);
        let width = self.length("inner width", width, range, "a ring", None)?;
        let height = self.length("inner height", height, range, "a ring", None)?;
        if width.max(height) > EXTENT_LIMIT {
            return self.fail(format!(
                "inner={text} is over the {} um bound on a cell's side",
                format_um(EXTENT_LIMIT)
            ));
        }
        Ok((width, height))
    }

    fn terminals(
        &self,
        directive: &str,
        pairs: &BTreeMap<String, String>,
        drain: bool,
    ) -> Result<Terminals, ParseError> {
        let net = |key: &str| -> Result<String, ParseError> {
            match pairs.get(key) {
                Some(value) => self.name("net", value),
                None => Ok(String::new()),
            }
        };
        let terminals = Terminals {
            d: if drain { net("d")? } else { String::new() },
            g: net("g")?,
            s: net("s")?,
            b: net("b")?,
        };
        if drain && terminals.d == terminals.s {
            return self.fail(format!("{directive} has its drain and source on one net"));
        }
        Ok(terminals)
    }
}

fn is_name(text: &str) -> bool {
    let mut chars = text.chars();
    chars
        .next()
        .is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

enum Line<'a> {
    Row(&'a str),
    Words(Vec<&'a str>),
}

// numbered lines without comments and blanks; indented lines after a rows line are rows
fn lines(text: &str) -> Vec<(usize, Line<'_>)> {
    let text = text.strip_prefix('\u{feff}').unwrap_or(text);
    let mut lines = Vec::new();
    let mut in_rows = false;
    for (index, raw) in text.lines().enumerate() {
        let content = raw.split('#').next().unwrap_or("");
        if content.trim().is_empty() {
            continue;
        }
        let indented = content.starts_with(' ') || content.starts_with('\t');
        if in_rows && indented {
            lines.push((index + 1, Line::Row(content.trim())));
            continue;
        }
        let words: Vec<&str> = content.split_whitespace().collect();
        in_rows = words[0] == "rows";
        lines.push((index + 1, Line::Words(words)));
    }
    lines
}

// the cell a description gives, read even from one that is refused, so that its views can go
pub fn cell_line(text: &str) -> Option<(String, usize)> {
    let (number, words) = lines(text)
        .into_iter()
        .find_map(|(number, line)| match line {
            Line::Words(words) if words[0] == "cell" => Some((number, words)),
            _ => None,
        })?;
    let name = words.get(1).filter(|name| is_name(name))?;
    Some((name.to_string(), number))
}

// names that ngspice or the GDS file would take for another
fn reserved(what: &str, name: &str) -> Option<&'static str> {
    let lower = name.to_ascii_lowercase();
    match what {
        "net" if lower == "gnd" => Some("ngspice's ground node"),
        "cell"
            if [
                "gatil_licon",
                "gatil_mcon",
                "gatil_via",
                "gatil_via2",
                "gatil_via3",
            ]
            .contains(&lower.as_str()) =>
        {
            Some("taken by a contact cell of every GDS file")
        }
        "cell" if lower.starts_with("gatil_") => {
            Some("in the name space of the compiler's own cells")
        }
        "cell" if lower.starts_with("sky130_") => Some("in the kit's own name space"),
        _ => None,
    }
}

pub fn parse_tile(file: &str, text: &str) -> Result<Tile, ParseError> {
    let mut parser = Parser { file, line: 0 };
    let mut kit = None;
    let mut cell = None;
    let mut device = None;
    let mut unit_lines: Vec<(char, Vec<&str>, usize)> = Vec::new();
    let mut dummy_words: Option<Vec<&str>> = None;
    let mut rows: Vec<(String, usize)> = Vec::new();
    let mut rows_line = None;
    let mut ring = None;
    let mut inner = None;
    let mut ring_line = 0;
    let mut cell_line = 0;
    let mut dummy_line = 0;

    for (number, line) in lines(text) {
        parser.line = number;
        let words = match line {
            Line::Words(words) => words,
            Line::Row(row) => {
                if !row.chars().all(|c| c.is_ascii_uppercase() || c == '.') {
                    return parser.fail(format!(
                        "garbled line: row '{row}' holds a character that is neither a capital letter nor '.'"
                    ));
                }
                rows.push((row.to_string(), number));
                continue;
            }
        };
        match words[0] {
            "kit" => {
                if words.len() != 2 {
                    return parser.fail("garbled line: kit takes one name");
                }
                if words[1] != KIT {
                    return parser.fail(format!(
                        "unknown kit '{}': descriptions are drawn for {KIT} only",
                        words[1]
                    ));
                }
                if kit.replace(words[1].to_string()).is_some() {
                    return parser.fail("garbled line: kit given twice");
                }
            }
            "cell" => {
                if words.len() != 2 {
                    return parser.fail("garbled line: cell takes one name");
                }
                if cell.replace(parser.name("cell", words[1])?).is_some() {
                    return parser.fail("garbled line: cell given twice");
                }
                cell_line = parser.line;
            }
            "device" => {
                if words.len() < 2 {
                    return parser.fail("garbled line: device needs a name");
                }
                let Some(kind) = tech::device(words[1]) else {
                    return parser.fail(format!("unknown device '{}'", words[1]));
                };
                let pairs = parser.pairs("device", &words[2..], &["w", "l"], &["w", "l"])?;
                let w =
                    parser.length("w", &pairs["w"], (kind.min_w, kind.max_w), kind.name, None)?;
                let l = parser.length(
                    "l",
                    &pairs["l"],
                    (kind.min_l, kind.max_l),
                    kind.name,
                    kind.min_l_source,
                )?;
                if kind.model_at(w).is_none() {
                    let widths: Vec<String> = kind
                        .widths
                        .iter()
                        .map(|(width, _)| format_um(*width))
                        .collect();
                    let noun = if kind.kind == tech::Kind::Bipolar {
                        "emitter sizes"
                    } else {
                        "widths"
                    };
                    return parser.fail(format!(
                        "w={} is not one of the kit's {} {noun}, {} um",
                        pairs["w"],
                        kind.name,
                        widths.join(", ")
                    ));
                }
                if kind.kind == tech::Kind::Bipolar && l != w {
                    return parser.fail(format!(
                        "l={} differs from w={}, and the kit's {} emitters are square",
                        pairs["l"], pairs["w"], kind.name
                    ));
                }
                if device.replace((kind, w, l)).is_some() {
                    return parser.fail("garbled line: device given twice");
                }
            }
            "unit" => {
                let letter = match words.get(1).map(|w| w.chars().collect::<Vec<_>>()) {
                    Some(chars) if chars.len() == 1 && chars[0].is_ascii_uppercase() => chars[0],
                    _ => return parser.fail("garbled line: unit needs one capital letter"),
                };
                if letter == 'D' {
                    return parser.fail("garbled line: D is kept for dummies");
                }
                if unit_lines.iter().any(|(other, _, _)| *other == letter) {
                    return parser.fail(format!("garbled line: unit {letter} given twice"));
                }
                unit_lines.push((letter, words[2..].to_vec(), parser.line));
            }
            "dummy" => {
                if dummy_words.replace(words[1..].to_vec()).is_some() {
                    return parser.fail("garbled line: dummy given twice");
                }
                dummy_line = parser.line;
            }
            "rows" => {
                if words.len() != 1 {
                    return parser.fail("garbled line: the rows follow on lines of their own");
                }
                if rows_line.is_some() {
                    return parser.fail("garbled line: rows given twice");
                }
                rows_line = Some(parser.line);
            }
            "ring" => {
                if words.len() < 2 {
                    return parser.fail("garbled line: ring needs a kind");
                }
                let kind = match words[1] {
                    "ptap" => RingKind::Ptap,
                    "nwell" => RingKind::Nwell,
                    other => return parser.fail(format!("unknown ring kind '{other}'")),
                };
                let pairs = parser.pairs("ring", &words[2..], &["net", "inner"], &["net"])?;
                let net = parser.name("net", &pairs["net"])?;
                if let Some(size) = pairs.get("inner") {
                    inner = Some(parser.inner(size)?);
                }
                if ring.replace(Ring { kind, net }).is_some() {
                    return parser.fail("garbled line: ring given twice");
                }
                ring_line = parser.line;
            }
            other => return parser.fail(format!("unknown key '{other}'")),
        }
    }

    // a missing line is named at the cell line, or at the first line where there is none
    let Some(cell) = cell else {
        parser.line = lines(text).first().map_or(0, |(number, _)| *number);
        return parser.fail(if parser.line == 0 {
            "the description is empty, with no cell line"
        } else {
            "no cell line names the cell"
        });
    };
    parser.line = cell_line;

    // a ring with an inner size is a cell of its own and holds nothing else
    if let Some((inner_w, inner_h)) = inner {
        parser.line = ring_line;
        if device.is_some()
            || !unit_lines.is_empty()
            || dummy_words.is_some()
            || rows_line.is_some()
        {
            return parser.fail(
                "a ring with an inner size is a ring cell, which takes no device, unit, dummy or rows",
            );
        }
        return Ok(Tile::Ring(RingCell {
            file: file.to_string(),
            kit: kit.unwrap_or_else(|| KIT.to_string()),
            cell,
            cell_line,
            ring: ring.unwrap(),
            inner_w,
            inner_h,
        }));
    }
    if let Some(ring) = &ring {
        if ring.kind != RingKind::Ptap {
            parser.line = ring_line;
            return parser.fail("a device array takes a ptap ring");
        }
    }
    let Some((device, w, l)) = device else {
        return parser.fail(format!("cell {cell} has no device line"));
    };
    let Some(rows_line) = rows_line else {
        return parser.fail(format!("cell {cell} has no rows line"));
    };
    if unit_lines.is_empty() {
        parser.line = rows_line;
        return parser.fail(format!(
            "cell {cell} has no unit line, so its rows name no device"
        ));
    }
    let rows = Rows {
        rows,
        line: rows_line,
    };
    if device.kind != tech::Kind::Mos {
        let cell = Cell {
            file,
            kit,
            cell,
            cell_line,
        };
        let dummy = dummy_words.map(|words| (words, dummy_line));
        return passive(
            &mut parser,
            cell,
            (device, w, l),
            unit_lines,
            dummy,
            rows,
            ring.map(|ring| (ring, ring_line)),
        );
    }

    // units and dummy in the order of their lines
    let mut units: Vec<(Unit, usize)> = Vec::new();
    let mut dummy = None;
    let mut lines: Vec<(Option<char>, &Vec<&str>, usize)> = unit_lines
        .iter()
        .map(|(letter, words, line)| (Some(*letter), words, *line))
        .collect();
    if let Some(words) = &dummy_words {
        lines.push((None, words, dummy_line));
    }
    lines.sort_by_key(|(_, _, line)| *line);
    for (letter, words, line) in lines {
        parser.line = line;
        match letter {
            Some(letter) => {
                let pairs = parser.pairs("unit", words, &["d", "g", "s", "b"], &["d", "g", "s"])?;
                let nets = parser.terminals(&format!("unit {letter}"), &pairs, true)?;
                units.push((Unit { letter, nets }, line));
            }
            None => {
                let pairs = parser.pairs("dummy", words, &["g", "s", "b"], &["g", "s"])?;
                dummy = Some(parser.terminals("dummy", &pairs, false)?);
            }
        }
    }

    // an unwritten body is the substrate, which the ring ties to its net
    let substrate = ring
        .as_ref()
        .map_or("vss", |ring| ring.net.as_str())
        .to_string();
    let mut defaults = Vec::new();
    for (unit, line) in units.iter_mut() {
        if unit.nets.b.is_empty() {
            unit.nets.b = substrate.clone();
            defaults.push(*line);
        }
    }
    if let Some(dummy) = dummy.as_mut() {
        if dummy.b.is_empty() {
            dummy.b = substrate.clone();
            defaults.push(dummy_line);
        }
    }

    let mut terminals: Vec<(String, &Terminals, usize)> = units
        .iter()
        .map(|(unit, line)| (format!("unit {}", unit.letter), &unit.nets, *line))
        .collect();
    if let Some(dummy) = &dummy {
        terminals.push(("dummy".to_string(), dummy, dummy_line));
    }
    terminals.sort_by_key(|(_, _, line)| *line);

    // every body is the one substrate
    let (first_what, first_nets, _) = &terminals[0];
    for (what, nets, line) in &terminals {
        parser.line = *line;
        match &ring {
            Some(ring) if nets.b != ring.net => {
                return parser.fail(format!(
                    "{what} has its body on {}, but the ring ties the substrate to {}",
                    nets.b, ring.net
                ));
            }
            None if nets.b != first_nets.b => {
                return parser.fail(format!(
                    "{what} has its body on {}, but {first_what} has it on {}, and both are the substrate",
                    nets.b, first_nets.b
                ));
            }
            _ => {}
        }
    }

    // ngspice reads names without case
    let mut named: Vec<(&str, usize, &str)> = Vec::new();
    for (_, nets, line) in &terminals {
        for net in [&nets.d, &nets.g, &nets.s] {
            if !net.is_empty() {
                named.push((net, *line, ""));
            }
        }
        let default = defaults.contains(line);
        named.push((
            &nets.b,
            *line,
            if default {
                " (the body by default)"
            } else {
                ""
            },
        ));
    }
    if let Some(ring) = &ring {
        named.push((&ring.net, ring_line, ""));
    }
    named.sort_by_key(|(_, line, _)| *line);
    let mut net_lines: BTreeMap<String, usize> = BTreeMap::new();
    let mut seen: BTreeMap<String, (&str, usize, &str)> = BTreeMap::new();
    for (net, line, how) in named {
        net_lines.entry(net.to_string()).or_insert(line);
        let (first, first_line, first_how) = *seen
            .entry(net.to_ascii_lowercase())
            .or_insert((net, line, how));
        if first != net {
            parser.line = line;
            return parser.fail(format!(
                "net {net}{how} differs from net {first}{first_how} of line {first_line} only in case, and ngspice reads them as one node"
            ));
        }
    }
    let letters: Vec<char> = units.iter().map(|(unit, _)| unit.letter).collect();
    let sites = rows.sites(&mut parser, &letters, dummy.is_some())?;
    let units: Vec<Unit> = units.into_iter().map(|(unit, _)| unit).collect();

    Ok(Tile::Array(Description {
        file: file.to_string(),
        kit: kit.unwrap_or_else(|| KIT.to_string()),
        cell,
        cell_line,
        device,
        w,
        l,
        units,
        dummy,
        rows: sites,
        row_lines: rows.rows.iter().map(|(_, line)| *line).collect(),
        net_lines,
        ring,
    }))
}

struct Cell<'a> {
    file: &'a str,
    kit: Option<String>,
    cell: String,
    cell_line: usize,
}

struct Rows {
    rows: Vec<(String, usize)>,
    line: usize,
}

impl Rows {
    // the sites of every row, each letter a unit or the dummy, with every unit placed and the
    // centroids of all units on one point
    fn sites(
        &self,
        parser: &mut Parser,
        letters: &[char],
        dummy: bool,
    ) -> Result<Vec<Vec<Site>>, ParseError> {
        let rows_line = self.line;
        if self.rows.is_empty() {
            parser.line = rows_line;
            return parser.fail("rows has no row under it");
        }

        let width = self.rows[0].0.chars().count();
        let mut sites = Vec::new();
        for (row, line) in &self.rows {
            parser.line = *line;
            if row.chars().count() != width {
                return parser.fail(format!(
                    "row '{row}' has {} sites where the first row has {width}",
                    row.chars().count()
                ));
            }
            let mut parsed = Vec::new();
            for letter in row.chars() {
                parsed.push(match letter {
                    '.' => Site::Empty,
                    'D' if dummy => Site::Dummy,
                    _ => match letters.iter().position(|unit| *unit == letter) {
                        Some(index) => Site::Unit(index),
                        None => {
                            return parser.fail(format!(
                                "letter {letter} has no {} line",
                                if letter == 'D' { "dummy" } else { "unit" }
                            ))
                        }
                    },
                });
            }
            sites.push(parsed);
        }

        for (index, letter) in letters.iter().enumerate() {
            if !sites
                .iter()
                .flatten()
                .any(|site| *site == Site::Unit(index))
            {
                parser.line = rows_line;
                return parser.fail(format!("unit {letter} has no site in the rows"));
            }
        }
        if let Some((letter, dx, dy)) = worst_centroid_of(letters, &sites) {
            parser.line = rows_line;
            return parser.fail(format!(
                "unit {letter} has its centroid {dx:+.3} sites across and {dy:+.3} sites down from the common centroid"
            ));
        }
        Ok(sites)
    }
}

// a resistor or capacitor array: two ends a unit, a dummy tied to one net
fn passive(
    parser: &mut Parser,
    cell: Cell,
    (device, w, l): (&'static tech::Device, Nm, Nm),
    unit_lines: Vec<(char, Vec<&str>, usize)>,
    dummy: Option<(Vec<&str>, usize)>,
    rows: Rows,
    ring: Option<(Ring, usize)>,
) -> Result<Tile, ParseError> {
    let resistor = device.kind == tech::Kind::Resistor;
    let bipolar = device.kind == tech::Kind::Bipolar;
    let (end_keys, allowed): ([&str; 2], &[&str]) = match device.kind {
        tech::Kind::Resistor => (["p", "n"], &["p", "n", "series", "parallel"]),
        tech::Kind::Bipolar => (["e", "b"], &["e", "b"]),
        _ => (["top", "bottom"], &["top", "bottom"]),
    };
    if let Some((ring, line)) = &ring {
        if ring.kind != RingKind::Ptap {
            parser.line = *line;
            return parser.fail("a device array takes a ptap ring");
        }
    }

    // the substrate is every pnp's collector, reached only through the ring
    if bipolar && ring.is_none() {
        parser.line = cell.cell_line;
        return parser.fail(format!(
            "cell {} has no ring line, and a {} array needs a ptap ring, which is the collector of every unit",
            cell.cell, device.name
        ));
    }

    let mut units = Vec::new();
    let mut named: Vec<(String, usize)> = Vec::new();
    for (letter, words, line) in &unit_lines {
        parser.line = *line;
        let pairs = parser.pairs("unit", words, allowed, &end_keys)?;
        let first = parser.name("net", &pairs[end_keys[0]])?;
        let second = parser.name("net", &pairs[end_keys[1]])?;
        if first == second {
            return parser.fail(if bipolar {
                format!("unit {letter} has its emitter and base both on net {first}")
            } else {
                format!("unit {letter} has both ends on net {first}")
            });
        }
        let count = |key: &str| -> Result<usize, ParseError> {
            let Some(text) = pairs.get(key) else {
                return Ok(1);
            };
            match text.parse::<usize>() {
                Ok(value) if (1..=10_000).contains(&value) => Ok(value),
                _ => parser.fail(format!(
                    "garbled line: {key}={text} is not a count from 1 to 10000"
                )),
            }
        };
        let series = count("series")?;
        let parallel = count("parallel")?;
        named.push((first.clone(), *line));
        named.push((second.clone(), *line));
        units.push(TwoEnds {
            letter: *letter,
            ends: [first, second],
            series,
            parallel,
        });
    }
    let mut dummy_net = None;
    if let Some((words, line)) = &dummy {
        parser.line = *line;
        let pairs = parser.pairs("dummy", words, &["net"], &["net"])?;
        let net = parser.name("net", &pairs["net"])?;
        named.push((net.clone(), *line));
        dummy_net = Some(net);
    }
    if let Some((ring, line)) = &ring {
        named.push((ring.net.clone(), *line));
    }

    // ngspice reads names without case
    named.sort_by_key(|(_, line)| *line);
    let mut net_lines: BTreeMap<String, usize> = BTreeMap::new();
    let mut seen: BTreeMap<String, (String, usize)> = BTreeMap::new();
    for (net, line) in &named {
        net_lines.entry(net.clone()).or_insert(*line);
        let (first, first_line) = seen
            .entry(net.to_ascii_lowercase())
            .or_insert((net.clone(), *line))
            .clone();
        if first != *net {
            parser.line = *line;
            return parser.fail(format!(
                "net {net} differs from net {first} of line {first_line} only in case, and ngspice reads them as one node"
            ));
        }
    }

    let letters: Vec<char> = units.iter().map(|unit| unit.letter).collect();
    let sites = rows.sites(parser, &letters, dummy_net.is_some())?;

    // each resistor unit's segments make up its series and parallel groups exactly, and a
    // capacitor or pnp unit's sites are all in parallel
    for (index, (unit, (_, _, line))) in units.iter_mut().zip(&unit_lines).enumerate() {
        let placed = sites
            .iter()
            .flatten()
            .filter(|site| **site == Site::Unit(index))
            .count();
        if !resistor {
            unit.parallel = placed;
            continue;
        }
        let wanted = unit.series * unit.parallel;
        if placed != wanted {
            parser.line = *line;
            return parser.fail(format!(
                "unit {} is {} in series by {} in parallel, {wanted} segments, but the rows hold {placed}",
                unit.letter, unit.series, unit.parallel
            ));
        }
    }

    let array = Passive {
        file: cell.file.to_string(),
        kit: cell.kit.unwrap_or_else(|| KIT.to_string()),
        cell: cell.cell,
        cell_line: cell.cell_line,
        device,
        w,
        l,
        units,
        unit_lines: unit_lines.iter().map(|(_, _, line)| *line).collect(),
        dummy: dummy_net,
        rows: sites,
        row_lines: rows.rows.iter().map(|(_, line)| *line).collect(),
        net_lines,
        ring: ring.map(|(ring, _)| ring),
    };
    Ok(match device.kind {
        tech::Kind::Resistor => Tile::Resistors(array),
        tech::Kind::Bipolar => Tile::Pnps(array),
        _ => Tile::Capacitors(array),
    })
}

// the unit farthest from the common centroid, with its offset in sites
pub fn worst_centroid(units: &[Unit], sites: &[Vec<Site>]) -> Option<(char, f64, f64)> {
    let letters: Vec<char> = units.iter().map(|unit| unit.letter).collect();
    worst_centroid_of(&letters, sites)
}

fn worst_centroid_of(letters: &[char], sites: &[Vec<Site>]) -> Option<(char, f64, f64)> {
    let mut sums = vec![(0i128, 0i128, 0i128); letters.len()];
    for (row, line) in sites.iter().enumerate() {
        for (column, site) in line.iter().enumerate() {
            if let Site::Unit(index) = site {
                sums[*index].0 += column as i128;
                sums[*index].1 += row as i128;
                sums[*index].2 += 1;
            }
        }
    }
    let total = sums
        .iter()
        .fold((0, 0, 0), |a, s| (a.0 + s.0, a.1 + s.1, a.2 + s.2));

    // offsets kept as integers over count times total count, so that equality is exact
    let mut worst: Option<(char, i128, i128, i128)> = None;
    for (letter, (x, y, count)) in letters.iter().zip(&sums) {
        if *count == 0 {
            continue;
        }
        let dx = x * total.2 - total.0 * count;
        let dy = y * total.2 - total.1 * count;
        if dx == 0 && dy == 0 {
            continue;
        }
        let scale = count * total.2;
        let farther = match worst {
            None => true,
            Some((_, best_dx, best_dy, best_scale)) => {
                (dx * dx + dy * dy) * best_scale * best_scale
                    > (best_dx * best_dx + best_dy * best_dy) * scale * scale
            }
        };
        if farther {
            worst = Some((*letter, dx, dy, scale));
        }
    }
    worst
        .map(|(letter, dx, dy, scale)| (letter, dx as f64 / scale as f64, dy as f64 / scale as f64))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn utf16(text: &str, big_endian: bool) -> Vec<u8> {
        let mut bytes = if big_endian {
            vec![0xfe, 0xff]
        } else {
            vec![0xff, 0xfe]
        };
        for unit in text.encode_utf16() {
            bytes.extend(if big_endian {
                unit.to_be_bytes()
            } else {
                unit.to_le_bytes()
            });
        }
        bytes
    }

    #[test]
    fn text_decodes_from_utf8_and_either_utf16() {
        let text = "cell a\ndevice nfet_01v8 w=1 l=0.15\n";
        assert_eq!(decode(text.as_bytes()).unwrap(), text);
        assert_eq!(decode(&utf16(text, false)).unwrap(), text);
        assert_eq!(decode(&utf16(text, true)).unwrap(), text);
    }

    #[test]
    fn garbled_text_is_refused_at_its_line() {
        assert_eq!(
            decode(b"cell a\n# \xb5m\n").unwrap_err(),
            (2, "a byte that is not UTF-8 text".to_string())
        );
        let mut odd = utf16("cell a\n", false);
        odd.push(b'x');
        assert_eq!(
            decode(&odd).unwrap_err().1,
            "UTF-16 text with an odd number of bytes"
        );
        let lone_surrogate = [0xff, 0xfe, 0x00, 0xd8];
        assert_eq!(
            decode(&lone_surrogate).unwrap_err().1,
            "garbled UTF-16 text"
        );
    }

    #[test]
    fn the_first_cell_line_names_the_cell() {
        assert_eq!(
            cell_line("# pair\ncell a\ncell b\n"),
            Some(("a".to_string(), 2))
        );
        assert_eq!(cell_line("cell a-b\ncell b\n"), None);
        assert_eq!(cell_line("\u{feff}cell a\n"), Some(("a".to_string(), 1)));
        assert_eq!(cell_line("rows\n  cell a\n"), None);
    }
}
