use std::path::Path;

use chrono::NaiveDate;
use gds21::{
    GdsArrayRef, GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct,
    GdsTextElem, GdsUnits,
};

use crate::geometry::Rect;
use crate::layout::Layout;
use crate::tech::{Layer, CT_1, LICON_1, VIA_1A};

pub const SIZE_LIMIT: u64 = 50_000;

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

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

fn boundary(layer: (i16, i16), rect: Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![
            point(rect.x0, rect.y0),
            point(rect.x1, rect.y0),
            point(rect.x1, rect.y1),
            point(rect.x0, rect.y1),
            point(rect.x0, rect.y0),
        ],
        ..Default::default()
    })
}

pub fn contact_cell_name(layer: Layer) -> &'static str {
    match layer {
        Layer::Licon => "gatil_licon",
        Layer::Mcon => "gatil_mcon",
        Layer::Via => "gatil_via",
        _ => panic!("{layer:?} is not a contact layer"),
    }
}

pub fn contact_size(layer: Layer) -> i64 {
    match layer {
        Layer::Licon => LICON_1,
        Layer::Via => VIA_1A,
        _ => CT_1,
    }
}

pub fn library(layout: &Layout) -> GdsLibrary {
    let mut library = GdsLibrary::new("gatil");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = fixed_dates();

    let mut used: Vec<Layer> = layout.contacts.iter().map(|array| array.layer).collect();
    used.sort();
    used.dedup();
    for layer in used {
        let size = contact_size(layer);
        let mut cell = GdsStruct::new(contact_cell_name(layer));
        cell.dates = fixed_dates();
        cell.elems
            .push(boundary(layer.gds(), Rect::new(0, 0, size, size)));
        library.structs.push(cell);
    }

    let mut top = GdsStruct::new(layout.name.clone());
    top.dates = fixed_dates();
    for shape in &layout.shapes {
        top.elems.push(boundary(shape.layer.gds(), shape.rect));
    }
    for array in &layout.contacts {
        let name = contact_cell_name(array.layer).to_string();
        if array.columns == 1 && array.rows == 1 {
            top.elems
                .push(GdsElement::GdsStructRef(gds21::GdsStructRef {
                    name,
                    xy: point(array.x, array.y),
                    ..Default::default()
                }));
        } else {
            top.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
                name,
                xy: [
                    point(array.x, array.y),
                    point(array.x + array.columns * array.pitch_x.max(1), array.y),
                    point(array.x, array.y + array.rows * array.pitch_y.max(1)),
                ],
                cols: array.columns as i16,
                rows: array.rows as i16,
                ..Default::default()
            }));
        }
    }
    for label in &layout.labels {
        if let Some(pin) = label.layer.pin() {
            top.elems.push(boundary(pin, label.pin));
        }
        let text = label.layer.label().expect("labels sit on metal");
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: text.0,
            texttype: text.1,
            xy: point(
                (label.pin.x0 + label.pin.x1) / 2,
                (label.pin.y0 + label.pin.y1) / 2,
            ),
            ..Default::default()
        }));
    }
    library.structs.push(top);
    library
}

pub fn write(layout: &Layout, path: &Path) -> Result<u64, String> {
    let library = library(layout);
    library
        .save(path)
        .map_err(|error| format!("{}: cannot write GDS: {error:?}", path.display()))?;
    let bytes = std::fs::metadata(path)
        .map_err(|error| format!("{}: {error}", path.display()))?
        .len();
    check_size(bytes).map_err(|message| format!("{}: {message}", path.display()))?;
    Ok(bytes)
}
