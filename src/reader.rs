use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use crate::description::{
    Block, Description, Part, Passive, Site, Terminals, Tile, Track, TwoEnds, Unit,
};
use crate::geometry::{format_um, parse_um, Nm, Rect, GRID};
use crate::layout::EXTENT_LIMIT;
use crate::ring::{Ring, RingCell, RingKind};
use crate::sites;
use crate::tech::{self, KIT};

// the GDSII stream format's bound on a structure name, which is also the LEF macro and the
// subcircuit, and which keeps every view's file name short
pub const CELL_NAME_LIMIT: usize = 32;

// the longest net name measured in every reader of the views: Magic's extraction, KLayout and
// OpenROAD's LEF reader kept a net of 4096 characters whole, netgen failed the pins when its last
// character changed, and ngspice solved a deck on it; longer names were not measured
pub const NET_NAME_LIMIT: usize = 4096;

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

pub fn read_tile(path: &Path) -> Result<Tile, ParseError> {
    let file = path.display().to_string();
    let refuse = |line: usize, message: String| ParseError {
        file: file.clone(),
        line,
        message,
    };
    let bytes = read_bounded(path).map_err(|message| refuse(0, message))?;
    let text = decode(&bytes).map_err(|(line, message)| refuse(line, message))?;
    parse_tile(&file, &text)
}

// the largest description read, so that a device file or a wrong path is refused before it
// fills the memory; each of the library's descriptions holds a few hundred bytes
pub const DESCRIPTION_LIMIT: u64 = 1_000_000;

// the file's bytes, refused once it holds more than DESCRIPTION_LIMIT, whatever its length says
pub fn read_bounded(path: &Path) -> Result<Vec<u8>, String> {
    use std::io::Read;
    let file = std::fs::File::open(path).map_err(|error| format!("cannot read: {error}"))?;
    let mut bytes = Vec::new();
    file.take(DESCRIPTION_LIMIT + 1)
        .read_to_end(&mut bytes)
        .map_err(|error| format!("cannot read: {error}"))?;
    if bytes.len() as u64 > DESCRIPTION_LIMIT {
        return Err(format!(
            "holds more than {DESCRIPTION_LIMIT} bytes, the most a description may hold"
        ));
    }
    Ok(bytes)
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
        Tile::Block(block) => Err(ParseError {
            message: format!("{} is a block of parts, not a device array", block.cell),
            file: block.file,
            line: block.cell_line,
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
        if what != "cell" && text.len() > NET_NAME_LIMIT {
            return self.fail(format!(
                "{what} name {}... is {} characters, over the {NET_NAME_LIMIT}, the longest measured to pass every reader of the views",
                &text[..16],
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

    // a block coordinate in um, on the grid and inside the cell bound
    fn coordinate(&self, key: &str, text: &str) -> Result<Nm, ParseError> {
        let value = match parse_um(text) {
            Ok(value) => value,
            Err(message) => return self.fail(format!("garbled line: {key}: {message}")),
        };
        if value % GRID != 0 {
            return self.fail(format!("{key}={text} is off the {GRID} nm grid"));
        }
        if !(0..=EXTENT_LIMIT).contains(&value) {
            return self.fail(format!(
                "{key}={text} lies outside the cell bound of 0 to {} um",
                format_um(EXTENT_LIMIT)
            ));
        }
        Ok(value)
    }

    // WIDTHxHEIGHT in um, such as 30x20
    fn inner(&self, text: &str, kind: RingKind) -> Result<(Nm, Nm), ParseError> {
        let Some((width, height)) = text.split_once('x') else {
            return self.fail(format!("garbled line: inner={text} is not WIDTHxHEIGHT"));
        };
        let range = (crate::ring::min_inner(kind), Nm::MAX);
        let (ring, source) = match kind {
            RingKind::Ntap => (
                "an ntap ring",
                Some(format!(
                    "the least at which its n-well's inner edges keep the {} um spacing of nwell.2a",
                    format_um(crate::tech::NWELL_2A)
                )),
            ),
            RingKind::Ptap | RingKind::Nwell => ("a ring", None),
        };
        let width = self.length("inner width", width, range, ring, source.as_deref())?;
        let height = self.length("inner height", height, range, ring, source.as_deref())?;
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
    Garbled(String),
}

// numbered lines without comments and blanks; indented lines after a rows line are rows
fn lines(text: &str) -> Vec<(usize, Line<'_>)> {
    let text = text.strip_prefix('\u{feff}').unwrap_or(text);
    let mut lines = Vec::new();
    let mut in_rows = false;
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;

        // a lone carriage return would join every line of the file into one
        if raw.contains('\r') {
            lines.push((
                number,
                Line::Garbled(
                    "garbled line: it holds a carriage return (CR), as a file whose lines end in CR alone does; lines end in LF or CR LF"
                        .to_string(),
                ),
            ));
            continue;
        }

        let (content, hash) = match raw.find('#') {
            Some(at) if at == 0 || raw[..at].ends_with(char::is_whitespace) => (&raw[..at], None),
            Some(at) => (raw, Some(at)),
            None => (raw, None),
        };
        if let Some(at) = hash {
            let start = raw[..at].rfind(char::is_whitespace).map_or(0, |space| {
                space + raw[space..].chars().next().unwrap().len_utf8()
            });
            let word = raw[start..].split(char::is_whitespace).next().unwrap_or("");
            lines.push((
                number,
                Line::Garbled(format!(
                    "garbled line: '#' inside the word '{word}'; a comment starts at the start of a line or after white space"
                )),
            ));
            continue;
        }
        if content.trim().is_empty() {
            continue;
        }

        let indent = &content[..content.len() - content.trim_start().len()];
        if let Some(odd) = indent.chars().find(|c| *c != ' ' && *c != '\t') {
            lines.push((
                number,
                Line::Garbled(format!(
                    "garbled line: indented with U+{:04X}, which is neither a space nor a tab; rows are indented with spaces or tabs",
                    odd as u32
                )),
            ));
            continue;
        }
        if in_rows && !indent.is_empty() {
            lines.push((number, Line::Row(content.trim())));
            continue;
        }
        let words: Vec<&str> = content.split_whitespace().collect();
        in_rows = words[0] == "rows";
        lines.push((number, Line::Words(words)));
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

// the lines of one description as they are read, before the whole is checked
#[derive(Default)]
struct Collected<'a> {
    first: Option<usize>,
    kit: Option<String>,
    cell: Option<(String, usize)>,
    device: Option<(&'static tech::Device, Nm, Nm)>,
    device_line: Option<usize>,
    units: Vec<(char, Vec<&'a str>, usize)>,
    dummy: Option<(Vec<&'a str>, usize)>,
    rows: Vec<(String, usize)>,
    rows_line: Option<usize>,
    ring: Option<(Ring, usize)>,
    inner: Option<(Nm, Nm)>,
    parts: Vec<Part>,
    tracks: Vec<Track>,
    ports: Option<(Vec<String>, usize)>,
}

pub fn parse_tile(file: &str, text: &str) -> Result<Tile, ParseError> {
    let mut parser = Parser { file, line: 0 };
    let mut collected = Collected::default();
    for (number, line) in lines(text) {
        parser.line = number;
        collected.first.get_or_insert(number);
        match line {
            Line::Row(row) => read_row(&parser, row, &mut collected)?,
            Line::Words(words) => read_line(&parser, words, &mut collected)?,
            Line::Garbled(message) => return parser.fail(message),
        }
    }
    whole(&mut parser, collected)
}

// each line kind to its reader; a new kind of line is added here
fn read_line<'a>(
    parser: &Parser,
    words: Vec<&'a str>,
    collected: &mut Collected<'a>,
) -> Result<(), ParseError> {
    match words[0] {
        "kit" => read_kit(parser, &words, collected),
        "cell" => read_cell(parser, &words, collected),
        "device" => read_device(parser, &words, collected),
        "unit" => read_unit(parser, &words, collected),
        "dummy" => read_dummy(parser, &words, collected),
        "rows" => read_rows(parser, &words, collected),
        "ring" => read_ring(parser, &words, collected),
        "part" => read_part(parser, &words, collected),
        "track" => read_track(parser, &words, collected),
        "ports" => read_ports(parser, &words, collected),
        other if other.chars().all(|c| c.is_ascii_uppercase() || c == '.') => parser.fail(format!(
            "unknown key '{other}'; a row is indented with spaces or tabs on a line after the rows line"
        )),
        other => parser.fail(format!("unknown key '{other}'")),
    }
}

fn read_row(parser: &Parser, row: &str, collected: &mut Collected) -> Result<(), ParseError> {
    if !row.chars().all(|c| c.is_ascii_uppercase() || c == '.') {
        return parser.fail(format!(
            "garbled line: row '{row}' holds a character that is neither a capital letter nor '.'"
        ));
    }
    collected.rows.push((row.to_string(), parser.line));
    Ok(())
}

fn read_kit(parser: &Parser, words: &[&str], collected: &mut Collected) -> Result<(), ParseError> {
    if words.len() != 2 {
        return parser.fail("garbled line: kit takes one name");
    }
    if words[1] != KIT {
        return parser.fail(format!(
            "unknown kit '{}': descriptions are drawn for {KIT} only",
            words[1]
        ));
    }
    if collected.kit.replace(words[1].to_string()).is_some() {
        return parser.fail("garbled line: kit given twice");
    }
    Ok(())
}

fn read_cell(parser: &Parser, words: &[&str], collected: &mut Collected) -> Result<(), ParseError> {
    if words.len() != 2 {
        return parser.fail("garbled line: cell takes one name");
    }
    let name = parser.name("cell", words[1])?;
    if collected.cell.is_some() {
        return parser.fail("garbled line: cell given twice");
    }
    collected.cell = Some((name, parser.line));
    Ok(())
}

fn read_device(
    parser: &Parser,
    words: &[&str],
    collected: &mut Collected,
) -> Result<(), ParseError> {
    if words.len() < 2 {
        return parser.fail("garbled line: device needs a name");
    }
    let Some(kind) = tech::device(words[1]) else {
        return parser.fail(format!("unknown device '{}'", words[1]));
    };
    let pairs = parser.pairs("device", &words[2..], &["w", "l"], &["w", "l"])?;
    let w = parser.length("w", &pairs["w"], (kind.min_w, kind.max_w), kind.name, None)?;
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
    collected.device_line.get_or_insert(parser.line);
    if collected.device.replace((kind, w, l)).is_some() {
        return parser.fail("garbled line: device given twice");
    }
    Ok(())
}

fn read_unit<'a>(
    parser: &Parser,
    words: &[&'a str],
    collected: &mut Collected<'a>,
) -> Result<(), ParseError> {
    let letter = match words.get(1).map(|w| w.chars().collect::<Vec<_>>()) {
        Some(chars) if chars.len() == 1 && chars[0].is_ascii_uppercase() => chars[0],
        _ => return parser.fail("garbled line: unit needs one capital letter"),
    };
    if letter == 'D' {
        return parser.fail("garbled line: D is kept for dummies");
    }
    if collected.units.iter().any(|(other, _, _)| *other == letter) {
        return parser.fail(format!("garbled line: unit {letter} given twice"));
    }
    collected
        .units
        .push((letter, words[2..].to_vec(), parser.line));
    Ok(())
}

fn read_dummy<'a>(
    parser: &Parser,
    words: &[&'a str],
    collected: &mut Collected<'a>,
) -> Result<(), ParseError> {
    if collected.dummy.is_some() {
        return parser.fail("garbled line: dummy given twice");
    }
    collected.dummy = Some((words[1..].to_vec(), parser.line));
    Ok(())
}

fn read_rows(parser: &Parser, words: &[&str], collected: &mut Collected) -> Result<(), ParseError> {
    if words.len() != 1 {
        return parser.fail("garbled line: the rows follow on lines of their own");
    }
    if collected.rows_line.is_some() {
        return parser.fail("garbled line: rows given twice");
    }
    collected.rows_line = Some(parser.line);
    Ok(())
}

fn read_ring(parser: &Parser, words: &[&str], collected: &mut Collected) -> Result<(), ParseError> {
    if words.len() < 2 {
        return parser.fail("garbled line: ring needs a kind");
    }
    let kind = match words[1] {
        "ptap" => RingKind::Ptap,
        "nwell" => RingKind::Nwell,
        "ntap" => RingKind::Ntap,
        other => return parser.fail(format!("unknown ring kind '{other}'")),
    };
    let pairs = parser.pairs("ring", &words[2..], &["net", "inner"], &["net"])?;
    let net = parser.name("net", &pairs["net"])?;
    if let Some(size) = pairs.get("inner") {
        collected.inner = Some(parser.inner(size, kind)?);
    }
    if collected.ring.is_some() {
        return parser.fail("garbled line: ring given twice");
    }
    collected.ring = Some((Ring { kind, net }, parser.line));
    Ok(())
}

// part NAME at X Y
fn read_part(parser: &Parser, words: &[&str], collected: &mut Collected) -> Result<(), ParseError> {
    if words.len() != 5 || words[2] != "at" {
        return parser.fail("garbled line: part takes a cell name, 'at' and the x and y of its lower left corner in um");
    }
    let cell = parser.name("cell", words[1])?;
    if let Some(other) = collected
        .parts
        .iter()
        .find(|part| part.cell.eq_ignore_ascii_case(&cell))
    {
        return parser.fail(format!(
            "part {cell} is placed again, after line {}",
            other.line
        ));
    }
    let x = parser.coordinate("x", words[3])?;
    let y = parser.coordinate("y", words[4])?;
    collected.parts.push(Part {
        cell,
        x,
        y,
        line: parser.line,
    });
    Ok(())
}

// track NET LAYER X0 Y0 X1 Y1 [pin]
fn read_track(
    parser: &Parser,
    words: &[&str],
    collected: &mut Collected,
) -> Result<(), ParseError> {
    let pin = words.len() == 8 && words[7] == "pin";
    if words.len() != 7 && !pin {
        return parser.fail(
            "garbled line: track takes a net, a metal, x0 y0 x1 y1 in um and an optional 'pin'",
        );
    }
    let net = parser.name("net", words[1])?;
    let Some(layer) = tech::ROUTING
        .iter()
        .find(|(name, _, _)| *name == words[2])
        .map(|(_, layer, _)| *layer)
    else {
        let names: Vec<&str> = tech::ROUTING.iter().map(|(name, _, _)| *name).collect();
        return parser.fail(format!(
            "unknown metal '{}': tracks are drawn on {}",
            words[2],
            names.join(", ")
        ));
    };
    let mut corners = Vec::new();
    for (key, text) in ["x0", "y0", "x1", "y1"].iter().zip(&words[3..7]) {
        corners.push(parser.coordinate(key, text)?);
    }
    if corners[0] >= corners[2] || corners[1] >= corners[3] {
        return parser.fail("garbled line: a track's x1 and y1 must be greater than its x0 and y0");
    }
    let rect = Rect::new(corners[0], corners[1], corners[2], corners[3]);
    let least = tech::least_width(layer);
    if rect.width().min(rect.height()) < least {
        return parser.fail(format!(
            "track of {} um is under the {} um least width of {}",
            format_um(rect.width().min(rect.height())),
            format_um(least),
            words[2]
        ));
    }
    collected.tracks.push(Track {
        net,
        layer,
        rect,
        pin,
        line: parser.line,
    });
    Ok(())
}

// ports NET... gives the order of a block's ports
fn read_ports(
    parser: &Parser,
    words: &[&str],
    collected: &mut Collected,
) -> Result<(), ParseError> {
    if words.len() < 2 {
        return parser.fail("garbled line: ports takes the block's port nets in order");
    }
    let mut nets: Vec<String> = Vec::new();
    for word in &words[1..] {
        let net = parser.name("net", word)?;
        if nets.iter().any(|other| other.eq_ignore_ascii_case(&net)) {
            return parser.fail(format!("garbled line: port {net} given twice"));
        }
        nets.push(net);
    }
    if collected.ports.replace((nets, parser.line)).is_some() {
        return parser.fail("garbled line: ports given twice");
    }
    Ok(())
}

// a block holds parts and tracks, and no line of a device array
fn block(parser: &mut Parser, cell: Cell, collected: Collected) -> Result<Tile, ParseError> {
    let array_line = [
        collected.device_line,
        collected.rows_line,
        collected.units.first().map(|(_, _, line)| *line),
        collected.dummy.as_ref().map(|(_, line)| *line),
        collected.ring.as_ref().map(|(_, line)| *line),
    ]
    .into_iter()
    .flatten()
    .min();
    if let Some(line) = array_line {
        parser.line = line;
        return parser.fail(
            "a block of parts takes part and track lines, and no device, unit, dummy, rows or ring",
        );
    }
    if collected.parts.is_empty() {
        parser.line = collected
            .tracks
            .first()
            .map_or_else(|| collected.ports.as_ref().unwrap().1, |track| track.line);
        return parser.fail(format!("block {} has no part line", cell.cell));
    }

    // the ports line names exactly the nets that carry a pin
    if let Some((order, line)) = &collected.ports {
        let mut pinned: Vec<&str> = Vec::new();
        for track in collected.tracks.iter().filter(|track| track.pin) {
            if !pinned.contains(&track.net.as_str()) {
                pinned.push(&track.net);
            }
        }
        parser.line = *line;
        if let Some(net) = order.iter().find(|net| !pinned.contains(&net.as_str())) {
            return parser.fail(format!("port {net} has no pin track"));
        }
        if let Some(net) = pinned
            .iter()
            .find(|net| !order.iter().any(|port| port == *net))
        {
            return parser.fail(format!(
                "net {net} has a pin track and is not in the ports line"
            ));
        }
    }
    Ok(Tile::Block(Block {
        file: cell.file.to_string(),
        kit: cell.kit,
        cell: cell.cell,
        cell_line: cell.cell_line,
        parts: collected.parts,
        tracks: collected.tracks,
        order: collected.ports,
    }))
}

struct Cell<'a> {
    file: &'a str,
    kit: String,
    cell: String,
    cell_line: usize,
}

// the whole description: a missing line is named at the cell line, or at the first line
// where there is none
fn whole(parser: &mut Parser, mut collected: Collected) -> Result<Tile, ParseError> {
    let Some((cell, cell_line)) = collected.cell.take() else {
        parser.line = collected.first.unwrap_or(0);
        return parser.fail(if parser.line == 0 {
            "the description is empty, with no cell line"
        } else {
            "no cell line names the cell"
        });
    };
    parser.line = cell_line;
    let kit = collected.kit.take();
    let cell = Cell {
        file: parser.file,
        kit: kit.unwrap_or_else(|| KIT.to_string()),
        cell,
        cell_line,
    };
    if !collected.parts.is_empty() || !collected.tracks.is_empty() || collected.ports.is_some() {
        return block(parser, cell, collected);
    }

    // a ring with an inner size is a cell of its own and holds nothing else
    if let Some((inner_w, inner_h)) = collected.inner {
        let (ring, ring_line) = collected.ring.unwrap();
        parser.line = ring_line;
        if collected.device.is_some()
            || !collected.units.is_empty()
            || collected.dummy.is_some()
            || collected.rows_line.is_some()
        {
            return parser.fail(
                "a ring with an inner size is a ring cell, which takes no device, unit, dummy or rows",
            );
        }
        return Ok(Tile::Ring(RingCell {
            file: cell.file.to_string(),
            kit: cell.kit,
            cell: cell.cell,
            cell_line,
            ring,
            inner_w,
            inner_h,
        }));
    }
    if let Some((ring, ring_line)) = &collected.ring {
        if ring.kind != RingKind::Ptap {
            parser.line = *ring_line;
            return parser.fail("a device array takes a ptap ring");
        }
    }
    let Some(device) = collected.device else {
        return parser.fail(format!("cell {} has no device line", cell.cell));
    };
    let Some(rows_line) = collected.rows_line else {
        return parser.fail(format!("cell {} has no rows line", cell.cell));
    };
    if collected.units.is_empty() {
        parser.line = rows_line;
        return parser.fail(format!(
            "cell {} has no unit line, so its rows name no device",
            cell.cell
        ));
    }
    let rows = Rows {
        rows: collected.rows,
        line: rows_line,
    };
    let array = Array {
        cell,
        device,
        units: collected.units,
        dummy: collected.dummy,
        rows,
        ring: collected.ring,
    };
    if device.0.kind == tech::Kind::Mos {
        transistors(parser, array)
    } else {
        passive(parser, array)
    }
}

// the lines of a device array, each with its line number
struct Array<'a> {
    cell: Cell<'a>,
    device: (&'static tech::Device, Nm, Nm),
    units: Vec<(char, Vec<&'a str>, usize)>,
    dummy: Option<(Vec<&'a str>, usize)>,
    rows: Rows,
    ring: Option<(Ring, usize)>,
}

struct Rows {
    rows: Vec<(String, usize)>,
    line: usize,
}

impl Rows {
    fn sites(
        &self,
        parser: &mut Parser,
        letters: &[char],
        dummy: bool,
    ) -> Result<Vec<Vec<Site>>, ParseError> {
        sites::walk(&self.rows, self.line, letters, dummy).map_err(|(line, message)| {
            parser.line = line;
            ParseError {
                file: parser.file.to_string(),
                line,
                message,
            }
        })
    }

    fn lines(&self) -> Vec<usize> {
        self.rows.iter().map(|(_, line)| *line).collect()
    }
}

// each net at the line that first names it, with two names that differ only in case refused,
// since ngspice reads names without case; each name comes with how it was given
fn case_checked(
    parser: &mut Parser,
    mut named: Vec<(String, usize, &str)>,
) -> Result<BTreeMap<String, usize>, ParseError> {
    named.sort_by_key(|(_, line, _)| *line);
    let mut net_lines: BTreeMap<String, usize> = BTreeMap::new();
    let mut seen: BTreeMap<String, (String, usize, &str)> = BTreeMap::new();
    for (net, line, how) in &named {
        net_lines.entry(net.clone()).or_insert(*line);
        let (first, first_line, first_how) = seen
            .entry(net.to_ascii_lowercase())
            .or_insert((net.clone(), *line, how))
            .clone();
        if first != *net {
            parser.line = *line;
            return parser.fail(format!(
                "net {net}{how} differs from net {first}{first_how} of line {first_line} only in case, and ngspice reads them as one node"
            ));
        }
    }
    Ok(net_lines)
}

// a transistor array: units and dummy in the order of their lines, every body on the one
// substrate
fn transistors(parser: &mut Parser, array: Array) -> Result<Tile, ParseError> {
    let Array {
        cell,
        device: (device, w, l),
        units: unit_lines,
        dummy: dummy_words,
        rows,
        ring,
    } = array;
    let dummy_line = dummy_words.as_ref().map_or(0, |(_, line)| *line);
    let (mut units, mut dummy) = terminals(parser, &unit_lines, &dummy_words)?;

    // an unwritten body is the substrate, which the ring ties to its net
    let substrate = ring
        .as_ref()
        .map_or("vss", |(ring, _)| ring.net.as_str())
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

    let mut all: Vec<(String, &Terminals, usize)> = units
        .iter()
        .map(|(unit, line)| (format!("unit {}", unit.letter), &unit.nets, *line))
        .collect();
    if let Some(dummy) = &dummy {
        all.push(("dummy".to_string(), dummy, dummy_line));
    }
    all.sort_by_key(|(_, _, line)| *line);
    one_substrate(parser, &all, ring.as_ref())?;

    let mut named: Vec<(String, usize, &str)> = Vec::new();
    for (_, nets, line) in &all {
        for net in [&nets.d, &nets.g, &nets.s] {
            if !net.is_empty() {
                named.push((net.clone(), *line, ""));
            }
        }
        let default = defaults.contains(line);
        named.push((
            nets.b.clone(),
            *line,
            if default {
                " (the body by default)"
            } else {
                ""
            },
        ));
    }
    if let Some((ring, ring_line)) = &ring {
        named.push((ring.net.clone(), *ring_line, ""));
    }
    let net_lines = case_checked(parser, named)?;

    let letters: Vec<char> = units.iter().map(|(unit, _)| unit.letter).collect();
    let sites = rows.sites(parser, &letters, dummy.is_some())?;
    let units: Vec<Unit> = units.into_iter().map(|(unit, _)| unit).collect();

    Ok(Tile::Array(Description {
        file: cell.file.to_string(),
        kit: cell.kit,
        cell: cell.cell,
        cell_line: cell.cell_line,
        device,
        w,
        l,
        units,
        dummy,
        rows: sites,
        row_lines: rows.lines(),
        net_lines,
        ring: ring.map(|(ring, _)| ring),
    }))
}

// the terminals of the units and the dummy, read in the order of their lines
type UnitsAndDummy = (Vec<(Unit, usize)>, Option<Terminals>);

fn terminals(
    parser: &mut Parser,
    unit_lines: &[(char, Vec<&str>, usize)],
    dummy_words: &Option<(Vec<&str>, usize)>,
) -> Result<UnitsAndDummy, ParseError> {
    let mut units: Vec<(Unit, usize)> = Vec::new();
    let mut dummy = None;
    let mut lines: Vec<(Option<char>, &Vec<&str>, usize)> = unit_lines
        .iter()
        .map(|(letter, words, line)| (Some(*letter), words, *line))
        .collect();
    if let Some((words, line)) = dummy_words {
        lines.push((None, words, *line));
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
    Ok((units, dummy))
}

// every body is the one substrate, the ring's net where there is a ring
fn one_substrate(
    parser: &mut Parser,
    all: &[(String, &Terminals, usize)],
    ring: Option<&(Ring, usize)>,
) -> Result<(), ParseError> {
    let (first_what, first_nets, _) = &all[0];
    for (what, nets, line) in all {
        parser.line = *line;
        match ring {
            Some((ring, _)) if nets.b != ring.net => {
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
    Ok(())
}

// a resistor, capacitor or pnp array: two ends a unit, a dummy tied to one net
fn passive(parser: &mut Parser, array: Array) -> Result<Tile, ParseError> {
    let Array {
        cell,
        device: (device, w, l),
        units: unit_lines,
        dummy,
        rows,
        ring,
    } = array;
    let bipolar = device.kind == tech::Kind::Bipolar;

    // the substrate is every pnp's collector, reached only through the ring
    if bipolar && ring.is_none() {
        parser.line = cell.cell_line;
        return parser.fail(format!(
            "cell {} has no ring line, and a {} array needs a ptap ring, which is the collector of every unit",
            cell.cell, device.name
        ));
    }

    let mut named: Vec<(String, usize, &str)> = Vec::new();
    let mut units = two_ends(parser, device, &unit_lines, &mut named)?;
    let mut dummy_net = None;
    if let Some((words, line)) = &dummy {
        parser.line = *line;
        let pairs = parser.pairs("dummy", words, &["net"], &["net"])?;
        let net = parser.name("net", &pairs["net"])?;
        named.push((net.clone(), *line, ""));
        dummy_net = Some(net);
    }
    if let Some((ring, line)) = &ring {
        named.push((ring.net.clone(), *line, ""));
    }
    let net_lines = case_checked(parser, named)?;

    let letters: Vec<char> = units.iter().map(|unit| unit.letter).collect();
    let sites = rows.sites(parser, &letters, dummy_net.is_some())?;
    placed(parser, device, &mut units, &unit_lines, &sites)?;

    let array = Passive {
        file: cell.file.to_string(),
        kit: cell.kit,
        cell: cell.cell,
        cell_line: cell.cell_line,
        device,
        w,
        l,
        units,
        unit_lines: unit_lines.iter().map(|(_, _, line)| *line).collect(),
        dummy: dummy_net,
        rows: sites,
        row_lines: rows.lines(),
        net_lines,
        ring: ring.map(|(ring, _)| ring),
    };
    Ok(match device.kind {
        tech::Kind::Resistor => Tile::Resistors(array),
        tech::Kind::Bipolar => Tile::Pnps(array),
        _ => Tile::Capacitors(array),
    })
}

// the units of a passive array, each net named added with its line
fn two_ends(
    parser: &mut Parser,
    device: &tech::Device,
    unit_lines: &[(char, Vec<&str>, usize)],
    named: &mut Vec<(String, usize, &str)>,
) -> Result<Vec<TwoEnds>, ParseError> {
    let bipolar = device.kind == tech::Kind::Bipolar;
    let (end_keys, allowed): ([&str; 2], &[&str]) = match device.kind {
        tech::Kind::Resistor => (["p", "n"], &["p", "n", "series", "parallel"]),
        tech::Kind::Bipolar => (["e", "b"], &["e", "b"]),
        _ => (["top", "bottom"], &["top", "bottom"]),
    };
    let mut units = Vec::new();
    for (letter, words, line) in unit_lines {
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
        named.push((first.clone(), *line, ""));
        named.push((second.clone(), *line, ""));
        units.push(TwoEnds {
            letter: *letter,
            ends: [first, second],
            series,
            parallel,
        });
    }
    Ok(units)
}

// each resistor unit's segments make up its series and parallel groups exactly, and a
// capacitor or pnp unit's sites are all in parallel
fn placed(
    parser: &mut Parser,
    device: &tech::Device,
    units: &mut [TwoEnds],
    unit_lines: &[(char, Vec<&str>, usize)],
    sites: &[Vec<Site>],
) -> Result<(), ParseError> {
    for (index, (unit, (_, _, line))) in units.iter_mut().zip(unit_lines).enumerate() {
        let placed = sites
            .iter()
            .flatten()
            .filter(|site| **site == Site::Unit(index))
            .count();
        if device.kind != tech::Kind::Resistor {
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
    Ok(())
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
