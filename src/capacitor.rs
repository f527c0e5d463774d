use crate::layout::Layout;
use crate::netlist::Element;
use crate::pattern::Passive;

pub fn units(_array: &Passive) -> Vec<Element> {
    Vec::new()
}

pub fn draw(array: &Passive, _units: &[Element]) -> Result<Layout, String> {
    Err(array.at(array.cell_line, "capacitor arrays are not drawn yet".to_string()))
}
