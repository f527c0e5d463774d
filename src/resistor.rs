use crate::layout::Layout;
use crate::netlist::Element;
use crate::pattern::Passive;

pub fn segments(_array: &Passive) -> Vec<Element> {
    Vec::new()
}

pub fn draw(array: &Passive, _segments: &[Element]) -> Result<Layout, String> {
    Err(array.at(array.cell_line, "resistor arrays are not drawn yet".to_string()))
}
