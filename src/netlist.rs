use crate::description::{Description, Passive};
use crate::geometry::format_um;
use crate::mos::Finger;
use crate::ring::RingCell;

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

// one drawn resistor segment or capacitor unit, with the nets of its two ends in the kit
// subcircuit's order: a resistor's r0 and r1, a capacitor's top plate and bottom plate
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Element {
    pub name: String,
    pub ends: [String; 2],
}

fn header(array: &Passive) -> String {
    format!(
        "* {} drawn by gatil from {}\n.subckt {} {}\n",
        array.cell,
        array.file,
        array.cell,
        array.ports().join(" ")
    )
}

// a resistor's third pin is its body, the substrate; a MIM capacitor has none
pub fn passive_subcircuit(array: &Passive, elements: &[Element]) -> String {
    let mut text = header(array);
    let model = array
        .device
        .model_at(array.w)
        .expect("the parser takes only the kit's widths");
    let w = format_um(array.w);
    let l = format_um(array.l);
    let body = match array.device.kind {
        crate::tech::Kind::Resistor => format!(" {}", array.substrate()),
        _ => String::new(),
    };
    for element in elements {
        text.push_str(&format!(
            "X{} {} {}{body} {model} w={w} l={l}\n",
            element.name, element.ends[0], element.ends[1]
        ));
    }
    text.push_str(&format!(".ends {}\n", array.cell));
    text
}

// the kit's pnp takes collector, base and emitter, and its collector is the substrate
pub fn pnp_subcircuit(array: &Passive, elements: &[Element]) -> String {
    let mut text = header(array);
    let model = array
        .device
        .model_at(array.w)
        .expect("the parser takes only the kit's emitters");
    for element in elements {
        text.push_str(&format!(
            "X{} {} {} {} {model}\n",
            element.name,
            array.substrate(),
            element.ends[1],
            element.ends[0]
        ));
    }
    text.push_str(&format!(".ends {}\n", array.cell));
    text
}
