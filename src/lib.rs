pub mod gds;
pub mod geometry;
pub mod layout;
pub mod lef;
pub mod mos;
pub mod netlist;
pub mod pattern;
pub mod tech;

use std::path::Path;

pub fn build(description_path: &Path, out: &Path) -> Result<String, String> {
    let description = pattern::read(description_path).map_err(|error| error.to_string())?;
    let fingers =
        mos::fingers(&description).map_err(|message| format!("{}: {message}", description.file))?;
    let layout =
        mos::draw(&description).map_err(|message| format!("{}: {message}", description.file))?;
    let name = &description.cell;
    for folder in ["gds", "spice", "lef"] {
        std::fs::create_dir_all(out.join(folder))
            .map_err(|error| format!("{}: {error}", out.join(folder).display()))?;
    }
    let bytes = gds::write(&layout, &out.join("gds").join(format!("{name}.gds")))?;
    let spice_path = out.join("spice").join(format!("{name}.spice"));
    std::fs::write(&spice_path, netlist::subcircuit(&description, &fingers))
        .map_err(|error| format!("{}: {error}", spice_path.display()))?;
    let ground = description.ring.as_ref().map(|ring| ring.net.as_str());
    lef::write(
        &layout,
        ground,
        &out.join("lef").join(format!("{name}.lef")),
    )?;
    Ok(format!(
        "{name}: {} fingers, GDS {bytes} bytes",
        fingers.len()
    ))
}
