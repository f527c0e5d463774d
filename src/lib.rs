pub mod array;
pub mod bipolar;
pub mod capacitor;
pub mod description;
pub mod gds;
pub mod geometry;
pub mod layout;
pub mod lef;
pub mod mos;
pub mod netlist;
pub mod reader;
pub mod resistor;
pub mod ring;
pub mod rings;
pub mod sites;
pub mod tech;

use std::path::{Path, PathBuf};

// each view in a folder of its own name, with the same extension
const VIEWS: [&str; 3] = ["gds", "spice", "lef"];

fn view_path(out: &Path, view: &str, cell: &str) -> PathBuf {
    out.join(view).join(format!("{cell}.{view}"))
}

// a refused cell keeps no view, so that no later step reads one from an earlier build; a view
// whose name differs only in case goes too, since ngspice and some file systems take the two
// for one cell
fn remove_views(out: &Path, cell: &str, keep_exact: bool) -> Vec<String> {
    let mut errors = Vec::new();
    for view in VIEWS {
        let exact = view_path(out, view, cell);
        let wanted = format!("{cell}.{view}");
        let mut paths = Vec::new();
        match std::fs::read_dir(out.join(view)) {
            Ok(entries) => {
                for entry in entries.flatten() {
                    let same = entry
                        .file_name()
                        .to_str()
                        .is_some_and(|name| name.eq_ignore_ascii_case(&wanted));
                    if same && !(keep_exact && entry.path() == exact) {
                        paths.push(entry.path());
                    }
                }
            }
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
            Err(error) => {
                errors.push(format!(
                    "{}: cannot list: {error}",
                    out.join(view).display()
                ));
                if !keep_exact {
                    paths.push(exact);
                }
            }
        }
        for path in paths {
            match std::fs::remove_file(&path) {
                Ok(()) => {}
                Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
                Err(error) => errors.push(format!("{}: cannot remove: {error}", path.display())),
            }
        }
    }
    errors
}

// read past bad bytes, so that a description refused as text still names its cell
fn cell_line(description_path: &Path) -> Option<(String, usize)> {
    let bytes = reader::read_bounded(description_path).ok()?;
    let text =
        reader::decode(&bytes).unwrap_or_else(|_| String::from_utf8_lossy(&bytes).into_owned());
    reader::cell_line(&text)
}

// the file itself, so that a link or another spelling of its path names the same one
fn identity(path: &Path) -> (u64, u64, PathBuf) {
    use std::os::unix::fs::MetadataExt;
    match std::fs::metadata(path) {
        Ok(metadata) => (metadata.dev(), metadata.ino(), PathBuf::new()),
        Err(_) => (0, 0, path.to_path_buf()),
    }
}

fn refuse(description_path: &Path, out: &Path, message: String) -> String {
    let mut lines = vec![message];
    if let Some((cell, _)) = cell_line(description_path) {
        lines.extend(remove_views(out, &cell, false));
    }
    lines.join("\n")
}

pub fn build(description_path: &Path, out: &Path) -> Result<String, String> {
    draw_and_write(description_path, out).map_err(|message| refuse(description_path, out, message))
}

// every description once, with a cell name given by two of them refused for both; names are
// compared without case, as ngspice reads them
pub fn build_all(description_paths: &[PathBuf], out: &Path) -> Vec<Result<String, String>> {
    let mut descriptions: Vec<(&PathBuf, (u64, u64, PathBuf))> = Vec::new();
    for path in description_paths {
        let same = identity(path);
        if !descriptions.iter().any(|(_, other)| *other == same) {
            descriptions.push((path, same));
        }
    }
    let cells: Vec<Option<(String, usize)>> = descriptions
        .iter()
        .map(|(path, _)| cell_line(path))
        .collect();

    let mut results = Vec::new();
    for (index, (path, _)) in descriptions.iter().enumerate() {
        let mut others = Vec::new();
        if let Some((cell, line)) = &cells[index] {
            for (other_index, other) in cells.iter().enumerate() {
                let Some((other_cell, other_line)) = other else {
                    continue;
                };
                if other_index != index && other_cell.eq_ignore_ascii_case(cell) {
                    others.push(format!(
                        "{}:{line}: cell {cell} is also given by {}:{other_line}",
                        path.display(),
                        descriptions[other_index].0.display()
                    ));
                }
            }
        }
        if others.is_empty() {
            results.push(build(path, out));
        } else {
            results.push(Err(refuse(path, out, others.join("\n"))));
        }
    }
    results
}

// "1 finger", "4 fingers"
fn count(number: usize, noun: &str) -> String {
    if number == 1 {
        format!("1 {noun}")
    } else {
        format!("{number} {noun}s")
    }
}

fn draw_and_write(description_path: &Path, out: &Path) -> Result<String, String> {
    let tile = reader::read_tile(description_path).map_err(|error| error.to_string())?;
    let (layout, spice, ground, power, summary) = match &tile {
        description::Tile::Array(description) => {
            mos::check_before_drawing(description)?;
            let fingers = mos::fingers(description)?;
            let layout = mos::draw(description)?;
            let ground = description.ring.as_ref().map(|ring| ring.net.clone());
            let summary = count(fingers.len(), "finger");
            let spice = netlist::subcircuit(description, &fingers);
            (layout, spice, ground, None, summary)
        }
        description::Tile::Resistors(array)
        | description::Tile::Capacitors(array)
        | description::Tile::Pnps(array) => {
            let (elements, layout, noun) = match &tile {
                description::Tile::Resistors(_) => {
                    let segments = resistor::segments(array);
                    let layout = resistor::draw(array, &segments)?;
                    (segments, layout, "segment")
                }
                description::Tile::Pnps(_) => {
                    let units = bipolar::units(array);
                    let layout = bipolar::draw(array, &units)?;
                    (units, layout, "unit")
                }
                _ => {
                    let units = capacitor::units(array);
                    let layout = capacitor::draw(array, &units)?;
                    (units, layout, "unit")
                }
            };
            let ground = array.ring.as_ref().map(|ring| ring.net.clone());
            let summary = count(elements.len(), noun);
            let spice = match &tile {
                description::Tile::Pnps(_) => netlist::pnp_subcircuit(array, &elements),
                _ => netlist::passive_subcircuit(array, &elements),
            };
            (layout, spice, ground, None, summary)
        }
        description::Tile::Ring(ring_cell) => {
            let layout = ring::cell(ring_cell);
            let net = Some(ring_cell.ring.net.clone());
            let (ground, power) = match ring_cell.ring.kind {
                ring::RingKind::Ptap => (net, None),
                ring::RingKind::Nwell | ring::RingKind::Ntap => (None, net),
            };
            let spice = netlist::ring_subcircuit(ring_cell);
            (layout, spice, ground, power, "ring".to_string())
        }
    };
    let name = tile.cell();
    let fail = |message: String| format!("{}:{}: {message}", tile.file(), tile.cell_line());

    // all three views made in memory before any is written
    layout.check_extent().map_err(fail)?;
    let stream = gds::encode(&layout).map_err(|message| fail(format!("{name}: {message}")))?;
    let abstract_text =
        lef::text(&layout.flat(), ground.as_deref(), power.as_deref()).map_err(fail)?;
    let bytes = stream.len();

    let stale = remove_views(out, name, true);
    if !stale.is_empty() {
        return Err(stale.join("\n"));
    }
    let contents: [&[u8]; 3] = [&stream, spice.as_bytes(), abstract_text.as_bytes()];
    for (view, contents) in VIEWS.into_iter().zip(contents) {
        let path = view_path(out, view, name);
        std::fs::create_dir_all(out.join(view))
            .and_then(|()| std::fs::write(&path, contents))
            .map_err(|error| format!("{}: {error}", path.display()))?;
    }
    Ok(format!("{name}: {summary}, GDS {bytes} bytes"))
}
