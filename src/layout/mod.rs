use crate::geom::{Rect, Transform};
use crate::pdk::Layer;
use crate::units::Nm;

pub mod gds;
pub mod lef;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// Net the drawing puts this shape on, where it is known to the layout code.
    pub net: Option<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinDirection {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
    pub direction: PinDirection,
    pub usage: PinUse,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub transform: Transform,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell {
            name: name.into(),
            shapes: Vec::new(),
            pins: Vec::new(),
            instances: Vec::new(),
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

    /// A port: its metal on the net, the pin shape and its label.
    pub fn add_pin(
        &mut self,
        name: &str,
        layer: Layer,
        rect: Rect,
        direction: PinDirection,
        usage: PinUse,
    ) {
        self.add_net(layer, rect, name);
        self.pins.push(Pin {
            name: name.to_string(),
            layer,
            rect,
            direction,
            usage,
        });
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    /// Bounding box of the cell's own shapes; instances are not looked into.
    pub fn bbox(&self) -> Option<Rect> {
        let mut boxes = self
            .shapes
            .iter()
            .map(|s| s.rect)
            .chain(self.pins.iter().map(|p| p.rect));
        let first = boxes.next()?;
        Some(boxes.fold(first, |acc, r| acc.union(&r)))
    }

    /// Moves every shape so that the bounding box starts at the origin.
    pub fn normalise_origin(&mut self) {
        if let Some(bbox) = self.bbox() {
            let (dx, dy) = (-bbox.x0, -bbox.y0);
            for shape in &mut self.shapes {
                shape.rect = shape.rect.translate(dx, dy);
            }
            for pin in &mut self.pins {
                pin.rect = pin.rect.translate(dx, dy);
            }
            for instance in &mut self.instances {
                instance.transform.offset.x += dx;
                instance.transform.offset.y += dy;
            }
        }
    }

    /// The cell alone as a library, moved to start at the origin.
    pub fn into_library(mut self) -> Library {
        self.normalise_origin();
        Library {
            name: self.name.clone(),
            cells: vec![self],
        }
    }

    pub fn size(&self) -> (Nm, Nm) {
        self.bbox()
            .map(|b| (b.width(), b.height()))
            .unwrap_or((Nm::ZERO, Nm::ZERO))
    }
}

/// A top cell with every cell it instantiates, leaves first.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn new(name: impl Into<String>) -> Library {
        Library {
            name: name.into(),
            cells: Vec::new(),
        }
    }

    pub fn top(&self) -> Option<&Cell> {
        self.cells.last()
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
}
