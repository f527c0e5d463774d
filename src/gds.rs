use chrono::NaiveDate;
use gds21::{
    GdsArrayRef, GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct,
    GdsTextElem, GdsUnits,
};

use crate::geometry::Rect;
use crate::layout::Layout;
use crate::tech::{contact_size, Layer};

pub const SIZE_LIMIT: u64 = 50_000;

// BOUNDARY, LAYER, DATATYPE, five points and ENDEL records of one rectangle
pub const BOUNDARY_BYTES: u64 = 64;

pub fn check_size(bytes: u64) -> Result<(), String> {
    if bytes > SIZE_LIMIT {
        Err(format!(
            "GDS of {bytes} bytes is over the {SIZE_LIMIT}-byte limit"
        ))
    } else {
        Ok(())
    }
}

fn fixed_dates() -> GdsDateTimes {
    // fixed stamps, so that a rebuild writes the same bytes
    let stamp = NaiveDate::from_ymd_opt(2000, 1, 1)
        .unwrap()
        .and_hms_opt(0, 0, 0)
        .unwrap();
    GdsDateTimes {
        modified: stamp,
        accessed: stamp,
    }
}

fn point(x: i64, y: i64) -> Result<GdsPoint, String> {
    match (i32::try_from(x), i32::try_from(y)) {
        (Ok(x), Ok(y)) => Ok(GdsPoint::new(x, y)),
        _ => Err(format!(
            "point ({x}, {y}) nm is outside the GDS 32-bit range"
        )),
    }
}

fn boundary(layer: (i16, i16), rect: Rect) -> Result<GdsElement, String> {
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![
            point(rect.x0, rect.y0)?,
            point(rect.x1, rect.y0)?,
            point(rect.x1, rect.y1)?,
            point(rect.x0, rect.y1)?,
            point(rect.x0, rect.y0)?,
        ],
        ..Default::default()
    }))
}

fn count(value: i64) -> Result<i16, String> {
    i16::try_from(value)
        .map_err(|_| format!("an array of {value} contacts passes the GDS 16-bit count"))
}

pub fn contact_cell_name(layer: Layer) -> &'static str {
    match layer {
        Layer::Licon => "gatil_licon",
        Layer::Mcon => "gatil_mcon",
        Layer::Via => "gatil_via",
        Layer::Via2 => "gatil_via2",
        Layer::Via3 => "gatil_via3",
        _ => panic!("{layer:?} is not a contact layer"),
    }
}

fn contact_layers(layout: &Layout, used: &mut Vec<Layer>) {
    used.extend(layout.contacts.iter().map(|array| array.layer));
    for child in &layout.children {
        contact_layers(child, used);
    }
}

// shapes, then contacts, each array of cuts one reference
fn drawn(layout: &Layout) -> Result<GdsStruct, String> {
    let mut cell = GdsStruct::new(layout.name.clone());
    cell.dates = fixed_dates();
    for shape in &layout.shapes {
        cell.elems.push(boundary(shape.layer.gds(), shape.rect)?);
    }
    for array in &layout.contacts {
        let name = contact_cell_name(array.layer).to_string();
        if array.columns == 1 && array.rows == 1 {
            cell.elems
                .push(GdsElement::GdsStructRef(gds21::GdsStructRef {
                    name,
                    xy: point(array.x, array.y)?,
                    ..Default::default()
                }));
        } else {
            cell.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
                name,
                xy: [
                    point(array.x, array.y)?,
                    point(array.x + array.columns * array.pitch_x.max(1), array.y)?,
                    point(array.x, array.y + array.rows * array.pitch_y.max(1))?,
                ],
                cols: count(array.columns)?,
                rows: count(array.rows)?,
                ..Default::default()
            }));
        }
    }
    Ok(cell)
}

pub fn library(layout: &Layout) -> Result<GdsLibrary, String> {
    let mut library = GdsLibrary::new("gatil");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = fixed_dates();

    let mut used = Vec::new();
    contact_layers(layout, &mut used);
    used.sort();
    used.dedup();
    for layer in used {
        let size = contact_size(layer);
        let mut cell = GdsStruct::new(contact_cell_name(layer));
        cell.dates = fixed_dates();
        cell.elems
            .push(boundary(layer.gds(), Rect::new(0, 0, size, size))?);
        library.structs.push(cell);
    }
    for child in &layout.children {
        library.structs.push(drawn(child)?);
    }

    let mut top = drawn(layout)?;
    for instance in &layout.instances {
        top.elems
            .push(GdsElement::GdsStructRef(gds21::GdsStructRef {
                name: layout.children[instance.child].name.clone(),
                xy: point(instance.x, instance.y)?,
                ..Default::default()
            }));
    }
    for label in &layout.labels {
        if let Some(pin) = label.layer.pin() {
            top.elems.push(boundary(pin, label.pin)?);
        }
        let text = label.layer.label().expect("labels sit on metal");
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: text.0,
            texttype: text.1,
            xy: point(
                (label.pin.x0 + label.pin.x1) / 2,
                (label.pin.y0 + label.pin.y1) / 2,
            )?,
            ..Default::default()
        }));
    }
    library.structs.push(top);
    Ok(library)
}

// the stream in memory, refused before any file is written when it passes the limit
pub fn encode(layout: &Layout) -> Result<Vec<u8>, String> {
    encode_library(library(layout)?)
}

// a block's own cell, which names its parts by reference and leaves them to their own files
pub fn encode_block(layout: &Layout, references: &[(String, i64, i64)]) -> Result<Vec<u8>, String> {
    let mut library = library(layout)?;
    let top = library
        .structs
        .last_mut()
        .expect("the library holds its top cell");
    for (name, x, y) in references {
        top.elems
            .push(GdsElement::GdsStructRef(gds21::GdsStructRef {
                name: name.clone(),
                xy: point(*x, *y)?,
                ..Default::default()
            }));
    }
    encode_library(library)
}

fn referenced(cell: &GdsStruct) -> impl Iterator<Item = &str> {
    cell.elems.iter().filter_map(|element| match element {
        GdsElement::GdsStructRef(reference) => Some(reference.name.as_str()),
        GdsElement::GdsArrayRef(array) => Some(array.name.as_str()),
        _ => None,
    })
}

// a block's own file and, for every cell that it names and does not hold, that cell's own file
// in folder, as one library with the block's cell last; a cell held by two files must be the
// same in both. The merged stream holds several cells' files, so it is not held to the limit
// of one.
pub fn merge(block: &std::path::Path, folder: &std::path::Path) -> Result<Vec<u8>, String> {
    let read = |path: &std::path::Path| {
        GdsLibrary::load(path)
            .map_err(|error| format!("{}: cannot read GDS: {error:?}", path.display()))
    };
    let mut library = read(block)?;
    let top = library
        .structs
        .pop()
        .ok_or_else(|| format!("{}: holds no cell", block.display()))?;
    let mut sources: Vec<String> = vec![block.display().to_string(); library.structs.len()];
    loop {
        let missing = referenced(&top)
            .chain(library.structs.iter().flat_map(referenced))
            .find(|name| !library.structs.iter().any(|cell| cell.name == *name))
            .map(str::to_string);
        let Some(name) = missing else { break };
        let path = folder.join(format!("{name}.gds"));
        if !path.exists() {
            return Err(format!(
                "{}: cell {name} is not built: {} does not exist",
                block.display(),
                path.display()
            ));
        }
        let other = read(&path)?;
        if other.units != library.units {
            return Err(format!(
                "{}: its units differ from the block's",
                path.display()
            ));
        }
        if !other.structs.iter().any(|cell| cell.name == name) {
            return Err(format!("{}: holds no cell {name}", path.display()));
        }
        for cell in other.structs {
            match library
                .structs
                .iter()
                .position(|held| held.name == cell.name)
            {
                Some(index) if library.structs[index] != cell => {
                    return Err(format!(
                        "cell {} differs between {} and {}",
                        cell.name,
                        sources[index],
                        path.display()
                    ));
                }
                Some(_) => {}
                None => {
                    library.structs.push(cell);
                    sources.push(path.display().to_string());
                }
            }
        }
    }
    if library.structs.iter().any(|cell| cell.name == top.name) {
        return Err(format!("cell {} is held by a part's file too", top.name));
    }
    library.structs.push(top);
    let mut stream = Vec::new();
    library
        .write(&mut stream)
        .map_err(|error| format!("cannot encode GDS: {error:?}"))?;
    Ok(stream)
}

fn encode_library(library: GdsLibrary) -> Result<Vec<u8>, String> {
    let mut stream = Vec::new();
    library
        .write(&mut stream)
        .map_err(|error| format!("cannot encode GDS: {error:?}"))?;
    check_size(stream.len() as u64)?;
    Ok(stream)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::ContactArray;

    fn one_shape(x: i64) -> Layout {
        let mut layout = Layout::new("edge");
        layout.add(Layer::Met1, Rect::new(x - 300, 0, x, 300));
        layout
    }

    fn one_array(columns: i64) -> Layout {
        let mut layout = Layout::new("cuts");
        layout.contacts.push(ContactArray {
            layer: Layer::Mcon,
            x: 0,
            y: 0,
            columns,
            rows: 1,
            pitch_x: 340,
            pitch_y: 340,
        });
        layout
    }

    #[test]
    fn a_rectangle_writes_its_boundary_bytes() {
        let mut two = one_shape(300);
        two.add(Layer::Met1, Rect::new(0, 500, 300, 800));
        let one = encode(&one_shape(300)).unwrap().len() as u64;
        let two = encode(&two).unwrap().len() as u64;
        assert_eq!(two - one, BOUNDARY_BYTES);
    }

    #[test]
    fn coordinates_past_the_32_bit_range_are_refused() {
        assert!(encode(&one_shape(i32::MAX as i64)).is_ok());
        let error = encode(&one_shape(i32::MAX as i64 + 1)).unwrap_err();
        assert!(error.contains("outside the GDS 32-bit range"), "{error}");
    }

    #[test]
    fn arrays_past_the_16_bit_count_are_refused() {
        assert!(encode(&one_array(i16::MAX as i64)).is_ok());
        let error = encode(&one_array(i16::MAX as i64 + 1)).unwrap_err();
        assert!(error.contains("an array of 32768 contacts"), "{error}");
    }
}
