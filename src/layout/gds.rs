use super::{Cell, Library};
use crate::geom::Rect;
use crate::pdk::Layer;
use crate::units::Nm;
use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};
use std::path::Path;

/// Fixed time stamp, so that a rebuilt GDS is equal byte for byte.
fn epoch() -> GdsDateTimes {
    let stamp = GdsDateTime {
        year: 70,
        month: 1,
        day: 1,
        hour: 0,
        minute: 0,
        second: 0,
    };
    GdsDateTimes {
        modified: stamp.clone(),
        accessed: stamp,
    }
}

fn coordinate(value: Nm) -> i32 {
    i32::try_from(value.value()).expect("coordinate beyond the GDS range")
}

fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    let (number, datatype) = layer.gds();
    let mut xy: Vec<GdsPoint> = rect
        .corners()
        .iter()
        .map(|p| GdsPoint::new(coordinate(p.x), coordinate(p.y)))
        .collect();
    xy.push(xy[0].clone());
    GdsElement::GdsBoundary(GdsBoundary {
        layer: number,
        datatype,
        xy,
        ..Default::default()
    })
}

/// Label point inside the pin, on the grid.
fn label_point(rect: &Rect) -> GdsPoint {
    let half_width = Nm::steps(rect.width().grid_steps() / 2);
    let half_height = Nm::steps(rect.height().grid_steps() / 2);
    GdsPoint::new(
        coordinate(rect.x0 + half_width),
        coordinate(rect.y0 + half_height),
    )
}

fn structure(cell: &Cell) -> GdsStruct {
    let mut elems = Vec::new();
    for shape in &cell.shapes {
        elems.push(boundary(shape.layer, &shape.rect));
    }
    for pin in &cell.pins {
        let (pin_layer, text_layer) = pin
            .layer
            .pin_layers()
            .expect("pins are drawn on a routing metal");
        elems.push(boundary(pin_layer, &pin.rect));
        let (number, texttype) = text_layer.gds();
        elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: number,
            texttype,
            xy: label_point(&pin.rect),
            ..Default::default()
        }));
    }
    for instance in &cell.instances {
        let (reflected, angle) = instance.transform.orientation.gds();
        let strans = if reflected || angle != 0.0 {
            Some(GdsStrans {
                reflected,
                abs_mag: false,
                abs_angle: false,
                mag: None,
                angle: if angle != 0.0 { Some(angle) } else { None },
            })
        } else {
            None
        };
        elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: GdsPoint::new(
                coordinate(instance.transform.offset.x),
                coordinate(instance.transform.offset.y),
            ),
            strans,
            ..Default::default()
        }));
    }
    GdsStruct {
        name: cell.name.clone(),
        dates: epoch(),
        elems,
    }
}

pub fn to_gds(library: &Library) -> GdsLibrary {
    let mut gds = GdsLibrary::new(library.name.clone());
    gds.dates = epoch();
    // database unit 1 nm, user unit 1 um
    gds.units = GdsUnits::new(1e-3, 1e-9);
    gds.structs = library.cells.iter().map(structure).collect();
    gds
}

pub fn write(library: &Library, path: &Path) -> Result<(), String> {
    to_gds(library)
        .save(path)
        .map_err(|e| format!("cannot write {}: {e}", path.display()))
}

/// Shapes and labels of one structure, as read back from a GDS file.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct ReadCell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<(Layer, String, i64, i64)>,
    pub references: Vec<String>,
}

fn rect_from_points(points: &[GdsPoint]) -> Result<Rect, String> {
    let unique: Vec<&GdsPoint> = points.iter().take(points.len().saturating_sub(1)).collect();
    if unique.len() != 4 {
        return Err(format!(
            "boundary with {} corners is not a rectangle",
            unique.len()
        ));
    }
    let xs: Vec<i64> = unique.iter().map(|p| p.x as i64).collect();
    let ys: Vec<i64> = unique.iter().map(|p| p.y as i64).collect();
    let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
    let (y0, y1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
    for p in &unique {
        let on_x = p.x as i64 == x0 || p.x as i64 == x1;
        let on_y = p.y as i64 == y0 || p.y as i64 == y1;
        if !on_x || !on_y {
            return Err("boundary is not an axis-aligned rectangle".to_string());
        }
    }
    let grid = |v: i64| Nm::new(v).map_err(|e| e.to_string());
    Ok(Rect::new(grid(x0)?, grid(y0)?, grid(x1)?, grid(y1)?))
}

pub fn read(path: &Path) -> Result<Vec<ReadCell>, String> {
    let gds = GdsLibrary::open(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let units = gds.units.db_unit();
    if (units - 1e-9).abs() > 1e-15 {
        return Err(format!(
            "{}: database unit is {units} m, not 1 nm",
            path.display()
        ));
    }
    let mut cells = Vec::new();
    for gds_struct in &gds.structs {
        let mut cell = ReadCell {
            name: gds_struct.name.clone(),
            ..Default::default()
        };
        for elem in &gds_struct.elems {
            match elem {
                GdsElement::GdsBoundary(b) => {
                    let layer = Layer::from_gds(b.layer, b.datatype).ok_or_else(|| {
                        format!("unknown layer {}/{} in {}", b.layer, b.datatype, cell.name)
                    })?;
                    cell.shapes.push((layer, rect_from_points(&b.xy)?));
                }
                GdsElement::GdsTextElem(t) => {
                    let layer = Layer::from_gds(t.layer, t.texttype).ok_or_else(|| {
                        format!(
                            "unknown text layer {}/{} in {}",
                            t.layer, t.texttype, cell.name
                        )
                    })?;
                    cell.labels
                        .push((layer, t.string.clone(), t.xy.x as i64, t.xy.y as i64));
                }
                GdsElement::GdsStructRef(r) => cell.references.push(r.name.clone()),
                other => return Err(format!("unexpected element in {}: {other:?}", cell.name)),
            }
        }
        cells.push(cell);
    }
    Ok(cells)
}
