use crate::geometry::format_um;
use crate::mos::Finger;
use crate::pattern::{Description, RingCell};

pub fn subcircuit(description: &Description, fingers: &[Finger]) -> String {
    let mut text = String::new();
    text.push_str(&format!(
        "* {} drawn by gatil from {}\n",
        description.cell, description.file
    ));
    text.push_str(&format!(
        ".subckt {} {}\n",
        description.cell,
        description.ports().join(" ")
    ));
    let w = format_um(description.w);
    let l = format_um(description.l);
    for finger in fingers {
        text.push_str(&format!(
            "X{} {} {} {} {} {} w={w} l={l}\n",
            finger.name, finger.d, finger.g, finger.s, finger.b, description.device.model
        ));
    }
    text.push_str(&format!(".ends {}\n", description.cell));
    text
}

// a ring joins its one net and holds no device
pub fn ring_subcircuit(ring: &RingCell) -> String {
    format!(
        "* {} drawn by gatil from {}\n.subckt {} {}\n.ends {}\n",
        ring.cell, ring.file, ring.cell, ring.ring.net, ring.cell
    )
}
