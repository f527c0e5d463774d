use crate::geometry::{bounding, Nm, Rect};
use crate::tech::Layer;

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

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub contacts: Vec<ContactArray>,
    pub labels: Vec<Label>,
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
        bounding(self.shapes.iter().map(|shape| shape.rect))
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
    }
}
