use crate::geometry::{bounding, format_um, Nm, Rect};
use crate::tech::Layer;

// no side of a cell passes 10 mm, so that every coordinate stays far inside the GDS 32-bit range
pub const EXTENT_LIMIT: Nm = 10_000_000;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

// one square cut repeated in rows and columns, written as one array reference
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ContactArray {
    pub layer: Layer,
    pub x: Nm,
    pub y: Nm,
    pub columns: i64,
    pub rows: i64,
    pub pitch_x: Nm,
    pub pitch_y: Nm,
}

impl ContactArray {
    pub fn cuts(&self, size: Nm) -> Vec<Rect> {
        let mut cuts = Vec::new();
        for row in 0..self.rows {
            for column in 0..self.columns {
                let x = self.x + column * self.pitch_x;
                let y = self.y + row * self.pitch_y;
                cuts.push(Rect::new(x, y, x + size, y + size));
            }
        }
        cuts
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub pin: Rect,
}

// a placed copy of one of the layout's own children, by index
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub child: usize,
    pub x: Nm,
    pub y: Nm,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub contacts: Vec<ContactArray>,
    pub labels: Vec<Label>,
    pub children: Vec<Layout>,
    pub instances: Vec<Instance>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: None,
        });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: Some(net.to_string()),
        });
    }

    pub fn bounds(&self) -> Option<Rect> {
        let placed = self.instances.iter().filter_map(|instance| {
            self.children[instance.child]
                .bounds()
                .map(|rect| rect.shift(instance.x, instance.y))
        });
        bounding(self.shapes.iter().map(|shape| shape.rect).chain(placed))
    }

    // every instance's shapes and cuts copied in place, its nets dropped
    pub fn flat(&self) -> Layout {
        let mut flat = Layout {
            children: Vec::new(),
            instances: Vec::new(),
            ..self.clone()
        };
        for instance in &self.instances {
            let mut child = self.children[instance.child].flat();
            child.shift(instance.x, instance.y);
            flat.shapes.extend(
                child
                    .shapes
                    .into_iter()
                    .map(|shape| Shape { net: None, ..shape }),
            );
            flat.contacts.extend(child.contacts);
        }
        flat
    }

    // shapes, contact cuts and pins
    pub fn extent(&self) -> Option<Rect> {
        let placed = self.instances.iter().filter_map(|instance| {
            self.children[instance.child]
                .extent()
                .map(|rect| rect.shift(instance.x, instance.y))
        });
        let cuts = self.contacts.iter().flat_map(|array| {
            let size = crate::tech::contact_size(array.layer);
            let last = Rect::new(
                array.x + (array.columns - 1) * array.pitch_x,
                array.y + (array.rows - 1) * array.pitch_y,
                array.x + (array.columns - 1) * array.pitch_x + size,
                array.y + (array.rows - 1) * array.pitch_y + size,
            );
            [
                Rect::new(array.x, array.y, array.x + size, array.y + size),
                last,
            ]
        });
        let pins = self.labels.iter().map(|label| label.pin);
        bounding(
            self.shapes
                .iter()
                .map(|shape| shape.rect)
                .chain(cuts)
                .chain(pins)
                .chain(placed),
        )
    }

    pub fn check_extent(&self) -> Result<(), String> {
        let Some(extent) = self.extent() else {
            return Err(format!("{} draws nothing", self.name));
        };
        let limit = format_um(EXTENT_LIMIT);
        if extent.width() > EXTENT_LIMIT || extent.height() > EXTENT_LIMIT {
            return Err(format!(
                "{} is {} by {} um, over the {limit} um bound on a cell's side",
                self.name,
                format_um(extent.width()),
                format_um(extent.height())
            ));
        }
        let far = [extent.x0, extent.y0, extent.x1, extent.y1]
            .into_iter()
            .map(Nm::abs)
            .max()
            .unwrap();
        if far > EXTENT_LIMIT {
            return Err(format!(
                "{} reaches {} um from its origin, over the {limit} um bound",
                self.name,
                format_um(far)
            ));
        }
        Ok(())
    }

    pub fn shift(&mut self, dx: Nm, dy: Nm) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shift(dx, dy);
        }
        for array in &mut self.contacts {
            array.x += dx;
            array.y += dy;
        }
        for label in &mut self.labels {
            label.pin = label.pin.shift(dx, dy);
        }
        for instance in &mut self.instances {
            instance.x += dx;
            instance.y += dy;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn one_shape(rect: Rect) -> Layout {
        let mut layout = Layout::new("edge");
        layout.add(Layer::Met1, rect);
        layout
    }

    #[test]
    fn extent_is_bounded_on_each_side_and_from_the_origin() {
        assert!(one_shape(Rect::new(0, 0, EXTENT_LIMIT, 300))
            .check_extent()
            .is_ok());
        let error = one_shape(Rect::new(0, 0, 300, EXTENT_LIMIT + 5))
            .check_extent()
            .unwrap_err();
        assert!(
            error.starts_with("edge is 0.3 by 10000.005 um, over"),
            "{error}"
        );

        assert!(
            one_shape(Rect::new(-EXTENT_LIMIT, 0, -EXTENT_LIMIT + 300, 300))
                .check_extent()
                .is_ok()
        );
        let error = one_shape(Rect::new(-EXTENT_LIMIT - 5, 0, -EXTENT_LIMIT + 300, 300))
            .check_extent()
            .unwrap_err();
        assert!(
            error.starts_with("edge reaches 10000.005 um from its origin"),
            "{error}"
        );

        let error = Layout::new("blank").check_extent().unwrap_err();
        assert_eq!(error, "blank draws nothing");
    }

    #[test]
    fn extent_takes_in_contact_cuts_and_pins() {
        let mut layout = one_shape(Rect::new(0, 0, 300, 300));
        layout.contacts.push(ContactArray {
            layer: Layer::Mcon,
            x: 0,
            y: 0,
            columns: 3,
            rows: 2,
            pitch_x: 340,
            pitch_y: 400,
        });
        assert_eq!(layout.extent(), Some(Rect::new(0, 0, 850, 570)));
        layout.labels.push(Label {
            layer: Layer::Met1,
            text: "vss".to_string(),
            pin: Rect::new(-100, 0, 0, 100),
        });
        assert_eq!(layout.extent(), Some(Rect::new(-100, 0, 850, 570)));
    }
}
