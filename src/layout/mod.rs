use crate::geom::{Rect, Transform};
use crate::pdk::Layer;
use crate::units::Nm;
use std::collections::BTreeMap;
use std::fmt;
use std::sync::Arc;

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

/// Why the layout refuses a placement, a connection or a library.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum LayoutError {
    DuplicateInstance {
        cell: String,
        instance: String,
    },
    UnknownInstance {
        cell: String,
        instance: String,
    },
    /// A port that the placed cell does not have.
    UnknownPort {
        instance: String,
        cell: String,
        port: String,
    },
    /// A child port connected a second time, to another net.
    Reconnected {
        instance: String,
        port: String,
        net: String,
        earlier: String,
    },
    /// Two different cells under one name in one hierarchy.
    TwoCellsOneName(String),
}

impl fmt::Display for LayoutError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            LayoutError::DuplicateInstance { cell, instance } => {
                write!(f, "cell {cell} already holds an instance {instance}")
            }
            LayoutError::UnknownInstance { cell, instance } => {
                write!(f, "cell {cell} holds no instance {instance}")
            }
            LayoutError::UnknownPort {
                instance,
                cell,
                port,
            } => write!(f, "instance {instance} of {cell} has no port {port}"),
            LayoutError::Reconnected {
                instance,
                port,
                net,
                earlier,
            } => write!(
                f,
                "port {port} of instance {instance} is on net {earlier} and cannot join {net}"
            ),
            LayoutError::TwoCellsOneName(name) => {
                write!(f, "two different cells are named {name}")
            }
        }
    }
}

impl std::error::Error for LayoutError {}

/// A cell placed inside another.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: Arc<Cell>,
    pub transform: Transform,
    /// Ports of the placed cell, each with the parent's net it is on.
    pub connections: BTreeMap<String, String>,
}

impl Instance {
    /// Pin shapes of one port of the placed cell, in the parent's coordinates.
    pub fn port(&self, name: &str) -> Result<Vec<(Layer, Rect)>, LayoutError> {
        let shapes: Vec<(Layer, Rect)> = self
            .cell
            .pins
            .iter()
            .filter(|pin| pin.name == name)
            .map(|pin| (pin.layer, pin.rect.transform(&self.transform)))
            .collect();
        if shapes.is_empty() {
            return Err(LayoutError::UnknownPort {
                instance: self.name.clone(),
                cell: self.cell.name.clone(),
                port: name.to_string(),
            });
        }
        Ok(shapes)
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.cell.bbox().map(|b| b.transform(&self.transform))
    }

    pub fn boundary(&self) -> Option<Rect> {
        self.cell.boundary.map(|b| b.transform(&self.transform))
    }

    /// Every shape of the placed cell through any depth, in the parent's
    /// coordinates. A net that is a connected port takes the parent's net,
    /// and any other net is prefixed with the instance name.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        self.cell
            .flat_shapes()
            .into_iter()
            .map(|shape| Shape {
                layer: shape.layer,
                rect: shape.rect.transform(&self.transform),
                net: shape.net.map(|net| match self.connections.get(&net) {
                    Some(outer) => outer.clone(),
                    None => format!("{}/{net}", self.name),
                }),
            })
            .collect()
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    /// Abutment box; shapes such as rails may reach past it.
    pub boundary: Option<Rect>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell {
            name: name.into(),
            shapes: Vec::new(),
            pins: Vec::new(),
            instances: Vec::new(),
            boundary: None,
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

    pub fn place(
        &mut self,
        name: &str,
        cell: Arc<Cell>,
        transform: Transform,
    ) -> Result<(), LayoutError> {
        if self.instance(name).is_some() {
            return Err(LayoutError::DuplicateInstance {
                cell: self.name.clone(),
                instance: name.to_string(),
            });
        }
        self.instances.push(Instance {
            name: name.to_string(),
            cell,
            transform,
            connections: BTreeMap::new(),
        });
        Ok(())
    }

    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|i| i.name == name)
    }

    fn instance_mut(&mut self, name: &str) -> Result<&mut Instance, LayoutError> {
        let cell = self.name.clone();
        self.instances
            .iter_mut()
            .find(|i| i.name == name)
            .ok_or_else(|| LayoutError::UnknownInstance {
                cell,
                instance: name.to_string(),
            })
    }

    /// Puts a port of an instance on a net of this cell.
    pub fn connect(
        &mut self,
        instance: &str,
        child_port: &str,
        net: &str,
    ) -> Result<(), LayoutError> {
        let placed = self.instance_mut(instance)?;
        placed.port(child_port)?;
        match placed.connections.get(child_port) {
            Some(earlier) if earlier != net => Err(LayoutError::Reconnected {
                instance: instance.to_string(),
                port: child_port.to_string(),
                net: net.to_string(),
                earlier: earlier.clone(),
            }),
            _ => {
                placed
                    .connections
                    .insert(child_port.to_string(), net.to_string());
                Ok(())
            }
        }
    }

    /// Makes a port of an instance a port of this cell: the pin shape and
    /// label go on every pin shape of the child's port, over its metal.
    pub fn export(
        &mut self,
        instance: &str,
        child_port: &str,
        port: &str,
        direction: PinDirection,
        usage: PinUse,
    ) -> Result<(), LayoutError> {
        self.connect(instance, child_port, port)?;
        let shapes = self.instance_mut(instance)?.port(child_port)?;
        for (layer, rect) in shapes {
            self.pins.push(Pin {
                name: port.to_string(),
                layer,
                rect,
                direction,
                usage,
            });
        }
        Ok(())
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    /// Own shapes first, then those of every instance through any depth.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut shapes = self.shapes.clone();
        for instance in &self.instances {
            shapes.extend(instance.flat_shapes());
        }
        shapes
    }

    /// Bounding box of the own shapes, the pins and every instance.
    pub fn bbox(&self) -> Option<Rect> {
        let mut boxes = self
            .shapes
            .iter()
            .map(|s| s.rect)
            .chain(self.pins.iter().map(|p| p.rect))
            .chain(self.instances.iter().filter_map(Instance::bbox));
        let first = boxes.next()?;
        Some(boxes.fold(first, |acc, r| acc.union(&r)))
    }

    /// The boundary where one is set, else the bounding box.
    pub fn outline(&self) -> Option<Rect> {
        self.boundary.or_else(|| self.bbox())
    }

    /// Moves the cell so that its outline starts at the origin.
    pub fn normalise_origin(&mut self) {
        if let Some(outline) = self.outline() {
            let (dx, dy) = (-outline.x0, -outline.y0);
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
            self.boundary = self.boundary.map(|b| b.translate(dx, dy));
        }
    }

    /// The cell moved to start at the origin, with every cell below it,
    /// leaves first and each once. Placed cells keep their own coordinates.
    pub fn into_library(mut self) -> Result<Library, LayoutError> {
        self.normalise_origin();
        let mut cells = Vec::new();
        gather(&self, &mut cells)?;
        add_once(&self, &mut cells)?;
        Ok(Library {
            name: self.name.clone(),
            cells,
        })
    }

    pub fn size(&self) -> (Nm, Nm) {
        self.outline()
            .map(|b| (b.width(), b.height()))
            .unwrap_or((Nm::ZERO, Nm::ZERO))
    }
}

fn gather(cell: &Cell, cells: &mut Vec<Cell>) -> Result<(), LayoutError> {
    for instance in &cell.instances {
        let child = instance.cell.as_ref();
        if cells.iter().any(|known| known == child) {
            continue;
        }
        gather(child, cells)?;
        add_once(child, cells)?;
    }
    Ok(())
}

fn add_once(cell: &Cell, cells: &mut Vec<Cell>) -> Result<(), LayoutError> {
    match cells.iter().find(|known| known.name == cell.name) {
        Some(known) if known == cell => Ok(()),
        Some(_) => Err(LayoutError::TwoCellsOneName(cell.name.clone())),
        None => {
            cells.push(cell.clone());
            Ok(())
        }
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::{Orientation, Point};

    fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect::new(Nm::nm(x0), Nm::nm(y0), Nm::nm(x1), Nm::nm(y1))
    }

    fn at(orientation: Orientation, x: i64, y: i64) -> Transform {
        Transform::new(orientation, Point::new(Nm::nm(x), Nm::nm(y)))
    }

    fn leaf() -> Arc<Cell> {
        let mut cell = Cell::new("leaf");
        cell.add_pin(
            "a",
            Layer::Metal1,
            rect(0, 0, 200, 100),
            PinDirection::Inout,
            PinUse::Signal,
        );
        cell.add_net(Layer::Metal1, rect(300, 0, 400, 300), "n");
        cell.add(Layer::GatPoly, rect(300, 0, 330, 300));
        Arc::new(cell)
    }

    #[test]
    fn a_port_is_reached_through_the_instance() {
        let mut top = Cell::new("top");
        top.place("L1", leaf(), at(Orientation::R90, 1000, 0))
            .unwrap();
        // R90 takes (x, y) to (-y, x): (0, 0)-(200, 100) becomes
        // (-100, 0)-(0, 200), then 1000 to the right
        let placed = top.instance("L1").unwrap();
        assert_eq!(
            placed.port("a").unwrap(),
            vec![(Layer::Metal1, rect(900, 0, 1000, 200))]
        );
        assert_eq!(
            placed.port("n"),
            Err(LayoutError::UnknownPort {
                instance: "L1".to_string(),
                cell: "leaf".to_string(),
                port: "n".to_string(),
            })
        );
    }

    #[test]
    fn bad_placements_and_connections_are_refused() {
        let mut top = Cell::new("top");
        top.place("L1", leaf(), Transform::default()).unwrap();
        assert!(matches!(
            top.place("L1", leaf(), Transform::default()),
            Err(LayoutError::DuplicateInstance { .. })
        ));
        assert!(matches!(
            top.connect("L2", "a", "x"),
            Err(LayoutError::UnknownInstance { .. })
        ));
        assert!(matches!(
            top.connect("L1", "b", "x"),
            Err(LayoutError::UnknownPort { .. })
        ));
        top.connect("L1", "a", "x").unwrap();
        top.connect("L1", "a", "x").unwrap();
        assert!(matches!(
            top.connect("L1", "a", "y"),
            Err(LayoutError::Reconnected { .. })
        ));
        assert!(matches!(
            top.export("L1", "b", "b", PinDirection::Input, PinUse::Signal),
            Err(LayoutError::UnknownPort { .. })
        ));
        assert!(top.pins.is_empty());
    }

    #[test]
    fn the_bounding_box_takes_in_every_instance() {
        let mut top = Cell::new("top");
        top.add(Layer::Metal1, rect(0, 0, 200, 200));
        top.place("L1", leaf(), at(Orientation::R0, 5000, 0))
            .unwrap();
        // leaf spans (0, 0)-(400, 300)
        assert_eq!(top.bbox(), Some(rect(0, 0, 5400, 300)));
        top.place("L2", leaf(), at(Orientation::R180, 0, 0))
            .unwrap();
        assert_eq!(top.bbox(), Some(rect(-400, -300, 5400, 300)));
    }

    #[test]
    fn the_boundary_sets_the_origin_and_the_size() {
        let mut cell = Cell::new("row");
        cell.boundary = Some(rect(-100, -100, 1000, 500));
        cell.add(Layer::Metal1, rect(-300, 0, 1200, 100));
        assert_eq!(cell.size(), (Nm::nm(1100), Nm::nm(600)));
        cell.normalise_origin();
        assert_eq!(cell.boundary, Some(rect(0, 0, 1100, 600)));
        // everything moves by (100, 100), and the rail still reaches past
        assert_eq!(cell.shapes[0].rect, rect(-200, 100, 1300, 200));
        assert_eq!(cell.bbox(), Some(rect(-200, 100, 1300, 200)));

        let mut parent = Cell::new("parent");
        parent
            .place("R1", Arc::new(cell), at(Orientation::MY, 2000, 0))
            .unwrap();
        // MY takes x to -x: (0, 0)-(1100, 600) becomes (-1100, 0)-(0, 600)
        let placed = parent.instance("R1").unwrap();
        assert_eq!(placed.boundary(), Some(rect(900, 0, 2000, 600)));
    }

    #[test]
    fn nets_follow_the_connections_through_two_levels() {
        let mut middle = Cell::new("middle");
        middle.place("L1", leaf(), Transform::default()).unwrap();
        middle
            .export("L1", "a", "x", PinDirection::Inout, PinUse::Signal)
            .unwrap();
        let mut top = Cell::new("top");
        top.place("M1", Arc::new(middle), at(Orientation::MX, 0, 1000))
            .unwrap();
        top.connect("M1", "x", "vdd").unwrap();
        let nets: Vec<(Option<String>, Rect)> = top
            .flat_shapes()
            .into_iter()
            .map(|shape| (shape.net, shape.rect))
            .collect();
        // MX takes y to -y, then 1000 up
        assert_eq!(
            nets,
            vec![
                (Some("vdd".to_string()), rect(0, 900, 200, 1000)),
                (Some("M1/L1/n".to_string()), rect(300, 700, 400, 1000)),
                (None, rect(300, 700, 330, 1000)),
            ]
        );
    }

    #[test]
    fn the_library_holds_each_cell_once_leaves_first() {
        let shared = leaf();
        let mut middle = Cell::new("middle");
        middle
            .place("L1", shared.clone(), Transform::default())
            .unwrap();
        let middle = Arc::new(middle);
        let mut top = Cell::new("top");
        top.place("M1", middle.clone(), Transform::default())
            .unwrap();
        top.place("M2", middle, at(Orientation::R0, 1000, 0))
            .unwrap();
        top.place("L9", shared, at(Orientation::R0, 0, 1000))
            .unwrap();
        let library = top.into_library().unwrap();
        let names: Vec<&str> = library.cells.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["leaf", "middle", "top"]);

        let mut other = Cell::new("leaf");
        other.add(Layer::Metal1, rect(0, 0, 100, 100));
        for order in [[leaf(), Arc::new(other.clone())], [Arc::new(other), leaf()]] {
            let mut top = Cell::new("top");
            let [first, second] = order;
            top.place("A", first, Transform::default()).unwrap();
            top.place("B", second, Transform::default()).unwrap();
            assert_eq!(
                top.into_library(),
                Err(LayoutError::TwoCellsOneName("leaf".to_string()))
            );
        }
        let mut top = Cell::new("leaf");
        top.place("A", leaf(), at(Orientation::R0, 500, 0)).unwrap();
        assert_eq!(
            top.into_library(),
            Err(LayoutError::TwoCellsOneName("leaf".to_string()))
        );
    }
}
