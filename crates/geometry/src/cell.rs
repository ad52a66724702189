use crate::layer::Layer;
use crate::shape::Rect;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

/// A port: its shapes on routing layers, and the label that names it in GDS.
#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub use_: Use,
    pub shapes: Vec<(Layer, Rect)>,
}

/// A label with no LEF pin: the well and substrate ports.
#[derive(Clone, Debug)]
pub struct BodyLabel {
    pub name: String,
    pub label: (i16, i16),
    pub pin: (i16, i16),
    pub shape: Rect,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<(Layer, Rect)>,
    pub pins: Vec<Pin>,
    pub body_labels: Vec<BodyLabel>,
    pub class: Class,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Class {
    Core,
    WellTap,
    Spacer,
}

impl Cell {
    pub fn new(name: &str, width: i64, height: i64, class: Class) -> Self {
        Cell {
            name: name.to_string(),
            width,
            height,
            shapes: Vec::new(),
            pins: Vec::new(),
            body_labels: Vec::new(),
            class,
        }
    }

    pub fn boundary(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn add_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>) {
        for rect in rects {
            self.add(layer, rect);
        }
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(shape_layer, _)| *shape_layer == layer).map(|(_, rect)| rect)
    }

    pub fn add_pin(&mut self, name: &str, direction: Direction, use_: Use, layer: Layer, rect: Rect) {
        self.add(layer, rect);
        match self.pins.iter_mut().find(|pin| pin.name == name) {
            Some(pin) => pin.shapes.push((layer, rect)),
            None => self.pins.push(Pin {
                name: name.to_string(),
                direction,
                use_,
                shapes: vec![(layer, rect)],
            }),
        }
    }
}
