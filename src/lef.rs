use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::geometry::{Nm, Rect};
use crate::layout::Layout;
use crate::tech::Layer;

fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

fn layer_geometries(layer: Layer, rects: Vec<&Rect>) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.lef_name().to_string(),
        geometries: rects.into_iter().map(rect).collect(),
        ..Default::default()
    }
}

// port metal as pins, all other metal as obstruction
pub fn abstract_view(layout: &Layout, ground: Option<&str>, power: Option<&str>) -> LefLibrary {
    let bounds = layout.bounds().unwrap_or(Rect::new(0, 0, 0, 0));
    let ports: Vec<&str> = layout
        .labels
        .iter()
        .map(|label| label.text.as_str())
        .collect();
    let metals = [
        Layer::Li,
        Layer::Met1,
        Layer::Met2,
        Layer::Met3,
        Layer::Met4,
    ];

    let mut cell = LefMacro::new(layout.name.clone());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.foreign = Some(LefForeign {
        cell_name: layout.name.clone(),
        pt: None,
        orient: Default::default(),
    });
    cell.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    cell.size = Some((decimal(bounds.width()), decimal(bounds.height())));

    for port in &ports {
        let mut layers = Vec::new();
        for layer in [Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4] {
            let rects: Vec<&Rect> = layout
                .shapes
                .iter()
                .filter(|shape| shape.layer == layer && shape.net.as_deref() == Some(*port))
                .map(|shape| &shape.rect)
                .collect();
            if !rects.is_empty() {
                layers.push(layer_geometries(layer, rects));
            }
        }
        let mut pin = LefPin {
            name: port.to_string(),
            ports: vec![LefPort {
                class: None,
                layers,
            }],
            ..Default::default()
        };
        pin.direction = Some(LefPinDirection::Inout);
        pin.use_ = Some(if Some(*port) == ground {
            LefPinUse::Ground
        } else if Some(*port) == power {
            LefPinUse::Power
        } else {
            LefPinUse::Signal
        });
        cell.pins.push(pin);
    }

    for layer in metals {
        let rects: Vec<&Rect> = layout
            .shapes
            .iter()
            .filter(|shape| {
                shape.layer == layer
                    && !(layer != Layer::Li
                        && shape.net.as_deref().is_some_and(|net| ports.contains(&net)))
            })
            .map(|shape| &shape.rect)
            .collect();
        if !rects.is_empty() {
            cell.obs.push(layer_geometries(layer, rects));
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.macros.push(cell);
    library
}

pub fn text(layout: &Layout, ground: Option<&str>, power: Option<&str>) -> Result<String, String> {
    let text = abstract_view(layout, ground, power)
        .to_string()
        .map_err(|error| format!("cannot write LEF: {error:?}"))?;

    // lef21 ends the MACRO line with a semicolon, which OpenROAD's LEF reader refuses
    let macro_line = format!("MACRO {} ;", layout.name);
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if line.trim() == macro_line {
                format!("MACRO {}", layout.name)
            } else {
                line.trim_end().to_string()
            }
        })
        .collect();
    Ok(lines.join("\n") + "\n")
}
