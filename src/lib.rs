pub mod gds;
pub mod geometry;
pub mod layout;
pub mod lef;
pub mod mos;
pub mod netlist;
pub mod pattern;
pub mod ring;
pub mod rings;
pub mod tech;

use std::path::Path;

pub fn build(description_path: &Path, out: &Path) -> Result<String, String> {
    let tile = pattern::read_tile(description_path).map_err(|error| error.to_string())?;
    let (layout, spice, ground, power, summary) = match &tile {
        pattern::Tile::Array(description) => {
            let fail = |message: String| format!("{}: {message}", description.file);
            let fingers = mos::fingers(description).map_err(fail)?;
            let layout = mos::draw(description).map_err(fail)?;
            let ground = description.ring.as_ref().map(|ring| ring.net.clone());
            let summary = format!("{} fingers", fingers.len());
            let spice = netlist::subcircuit(description, &fingers);
            (layout, spice, ground, None, summary)
        }
        pattern::Tile::Ring(ring_cell) => {
            let layout = ring::cell(ring_cell);
            let net = Some(ring_cell.ring.net.clone());
            let (ground, power) = match ring_cell.ring.kind {
                pattern::RingKind::Ptap => (net, None),
                pattern::RingKind::Nwell => (None, net),
            };
            let spice = netlist::ring_subcircuit(ring_cell);
            (layout, spice, ground, power, "ring".to_string())
        }
    };
    let name = tile.cell();
    for folder in ["gds", "spice", "lef"] {
        std::fs::create_dir_all(out.join(folder))
            .map_err(|error| format!("{}: {error}", out.join(folder).display()))?;
    }
    let bytes = gds::write(&layout, &out.join("gds").join(format!("{name}.gds")))?;
    let spice_path = out.join("spice").join(format!("{name}.spice"));
    std::fs::write(&spice_path, spice)
        .map_err(|error| format!("{}: {error}", spice_path.display()))?;
    lef::write(
        &layout,
        ground.as_deref(),
        power.as_deref(),
        &out.join("lef").join(format!("{name}.lef")),
    )?;
    Ok(format!("{name}: {summary}, GDS {bytes} bytes"))
}
