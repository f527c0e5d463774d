pub mod array;
pub mod bipolar;
pub mod block;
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

// each view in a folder of its own name, with the same extension; a block's own cell, which
// names its parts and leaves them to their own files, is in block/
const VIEWS: [&str; 4] = ["gds", "block", "spice", "lef"];

fn view_path(out: &Path, view: &str, cell: &str) -> PathBuf {
    out.join(view).join(format!("{cell}.{view}"))
}

// a refused cell keeps no view, so that no later step reads one from an earlier build; a view
// whose name differs only in case goes too, since ngspice and some file systems take the two
// for one cell
fn remove_views(out: &Path, cell: &str, keep_exact: bool) -> Vec<String> {
    remove_views_in(out, cell, &VIEWS, keep_exact)
}

fn remove_views_of(out: &Path, cell: &str, views: &[&str]) -> Vec<String> {
    remove_views_in(out, cell, views, false)
}

fn remove_views_in(out: &Path, cell: &str, views: &[&str], keep_exact: bool) -> Vec<String> {
    let mut errors = Vec::new();
    for view in views.iter().copied() {
        let exact = own_path(out, view, cell);
        let wanted = exact.file_name().unwrap().to_string_lossy().into_owned();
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

// a primitive's drawing, netlist, ground and power nets, and summary
struct Primitive {
    layout: layout::Layout,
    spice: String,
    ground: Option<String>,
    power: Option<String>,
    summary: String,
}

fn draw_primitive(tile: &description::Tile) -> Result<Primitive, String> {
    let primitive = match tile {
        description::Tile::Array(description) => {
            mos::check_before_drawing(description)?;
            let fingers = mos::fingers(description)?;
            let layout = mos::draw(description)?;
            Primitive {
                layout,
                spice: netlist::subcircuit(description, &fingers),
                ground: description.ring.as_ref().map(|ring| ring.net.clone()),
                power: None,
                summary: count(fingers.len(), "finger"),
            }
        }
        description::Tile::Resistors(array)
        | description::Tile::Capacitors(array)
        | description::Tile::Pnps(array) => {
            let (elements, layout, noun) = match tile {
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
            let spice = match tile {
                description::Tile::Pnps(_) => netlist::pnp_subcircuit(array, &elements),
                _ => netlist::passive_subcircuit(array, &elements),
            };
            Primitive {
                layout,
                spice,
                ground: array.ring.as_ref().map(|ring| ring.net.clone()),
                power: None,
                summary: count(elements.len(), noun),
            }
        }
        description::Tile::Ring(ring_cell) => {
            let net = Some(ring_cell.ring.net.clone());
            let (ground, power) = match ring_cell.ring.kind {
                ring::RingKind::Ptap => (net, None),
                ring::RingKind::Nwell | ring::RingKind::Ntap => (None, net),
            };
            Primitive {
                layout: ring::cell(ring_cell),
                spice: netlist::ring_subcircuit(ring_cell),
                ground,
                power,
                summary: "ring".to_string(),
            }
        }
        description::Tile::Block(block) => {
            return Err(block.at(
                block.cell_line,
                format!("{} is a block of parts, not a primitive", block.cell),
            ))
        }
    };
    Ok(primitive)
}

// each part drawn from the description of its name beside the block's
fn draw_parts(
    block: &description::Block,
    folder: &Path,
) -> Result<Vec<(Primitive, Vec<String>)>, String> {
    let mut parts = Vec::new();
    for part in &block.parts {
        let path = folder.join(format!("{}.tile", part.cell));
        let not_built = |message: String| {
            block.at(
                part.line,
                format!("part {} is not built: {message}", part.cell),
            )
        };
        let tile = reader::read_tile(&path).map_err(|error| not_built(error.to_string()))?;
        if tile.cell() != part.cell {
            return Err(not_built(format!(
                "{} names the cell {}",
                path.display(),
                tile.cell()
            )));
        }
        let primitive = draw_primitive(&tile).map_err(not_built)?;
        let ports = block::ports_of(&primitive.spice, &part.cell)
            .ok_or_else(|| not_built("its netlist has no subcircuit of its name".to_string()))?;
        parts.push((primitive, ports));
    }
    Ok(parts)
}

// a block's views: its own cell with references to its parts, the netlist of the whole and the
// abstract of the whole
fn draw_block(
    block: &description::Block,
    description_path: &Path,
) -> Result<(Vec<u8>, String, String, String), String> {
    let folder = description_path.parent().unwrap_or(Path::new("."));
    let parts = draw_parts(block, folder)?;
    let children: Vec<block::Child> = block
        .parts
        .iter()
        .zip(&parts)
        .map(|(part, (primitive, ports))| block::Child {
            part,
            layout: &primitive.layout,
            ports: ports.clone(),
        })
        .collect();
    let drawn = block::draw(block, &children)?;
    let fail = |message: String| block.at(block.cell_line, message);
    drawn.abstract_layout.check_extent().map_err(fail)?;
    if let Some(bounds) = block::bounds(&drawn) {
        if bounds.x0 != 0 || bounds.y0 != 0 {
            return Err(fail(format!(
                "the block's lower left corner lies at {} {} um and not at 0 0",
                geometry::format_um(bounds.x0),
                geometry::format_um(bounds.y0)
            )));
        }
    }

    let stream = gds::encode_block(&drawn.layout, &drawn.references)
        .map_err(|message| fail(format!("{}: {message}", block.cell)))?;
    let texts: Vec<String> = parts
        .iter()
        .map(|(primitive, _)| primitive.spice.clone())
        .collect();
    let spice = block::subcircuit(block, &children, &texts);
    let ground = parts
        .iter()
        .find_map(|(primitive, _)| primitive.ground.clone());
    let power = parts
        .iter()
        .find_map(|(primitive, _)| primitive.power.clone());
    let abstract_text =
        lef::text(&drawn.abstract_layout, ground.as_deref(), power.as_deref()).map_err(fail)?;
    let summary = format!(
        "{}, {}",
        count(block.parts.len(), "part"),
        count(block.tracks.len(), "track")
    );
    Ok((stream, spice, abstract_text, summary))
}

fn draw_and_write(description_path: &Path, out: &Path) -> Result<String, String> {
    let tile = reader::read_tile(description_path).map_err(|error| error.to_string())?;
    let name = tile.cell();
    let fail = |message: String| format!("{}:{}: {message}", tile.file(), tile.cell_line());

    // all three views made in memory before any is written
    let (own_view, stream, spice, abstract_text, summary) = match &tile {
        description::Tile::Block(block) => {
            let (stream, spice, abstract_text, summary) = draw_block(block, description_path)?;
            ("block", stream, spice, abstract_text, summary)
        }
        _ => {
            let primitive = draw_primitive(&tile)?;
            let layout = &primitive.layout;
            layout.check_extent().map_err(fail)?;
            let stream =
                gds::encode(layout).map_err(|message| fail(format!("{name}: {message}")))?;
            let abstract_text = lef::text(
                &layout.flat(),
                primitive.ground.as_deref(),
                primitive.power.as_deref(),
            )
            .map_err(fail)?;
            (
                "gds",
                stream,
                primitive.spice,
                abstract_text,
                primitive.summary,
            )
        }
    };
    let bytes = stream.len();

    // a block's merged file is made again from its parts by gatil merge
    let mut stale = remove_views(out, name, true);
    if own_view == "block" {
        stale.extend(remove_views_of(out, name, &["gds"]));
    }
    if !stale.is_empty() {
        return Err(stale.join("\n"));
    }
    let contents: [(&str, &[u8]); 3] = [
        (own_view, &stream),
        ("spice", spice.as_bytes()),
        ("lef", abstract_text.as_bytes()),
    ];
    for (view, contents) in contents {
        let path = own_path(out, view, name);
        std::fs::create_dir_all(out.join(view))
            .and_then(|()| std::fs::write(&path, contents))
            .map_err(|error| format!("{}: {error}", path.display()))?;
    }
    Ok(format!("{name}: {summary}, GDS {bytes} bytes"))
}

// a block's own cell goes in block/ as a GDS file
fn own_path(out: &Path, view: &str, cell: &str) -> PathBuf {
    if view == "block" {
        out.join("block").join(format!("{cell}.gds"))
    } else {
        view_path(out, view, cell)
    }
}

// the merged file of a block: its own cell and each part's cell from gds/
pub fn merge(cell: &str, out: &Path) -> Result<String, String> {
    let block_path = own_path(out, "block", cell);
    if !block_path.exists() {
        return Err(format!(
            "{}: block {cell} is not built",
            block_path.display()
        ));
    }
    let stream = gds::merge(&block_path, &out.join("gds"))?;
    let path = view_path(out, "gds", cell);
    std::fs::write(&path, &stream).map_err(|error| format!("{}: {error}", path.display()))?;
    Ok(format!("{cell}: merged, GDS {} bytes", stream.len()))
}
