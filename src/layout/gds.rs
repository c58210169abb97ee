use super::{Cell, Library};
use crate::geom::{Orientation, Point, Rect, Transform};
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

fn coordinate(value: Nm) -> Result<i32, String> {
    i32::try_from(value.value()).map_err(|_| format!("{value} um lies beyond the GDS range"))
}

fn gds_point(x: Nm, y: Nm) -> Result<GdsPoint, String> {
    Ok(GdsPoint::new(coordinate(x)?, coordinate(y)?))
}

fn boundary(layer: Layer, rect: &Rect) -> Result<GdsElement, String> {
    let (number, datatype) = layer.gds();
    let mut xy = rect
        .corners()
        .iter()
        .map(|p| gds_point(p.x, p.y))
        .collect::<Result<Vec<GdsPoint>, String>>()?;
    xy.push(xy[0].clone());
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: number,
        datatype,
        xy,
        ..Default::default()
    }))
}

// an odd span has no grid point at its centre, so it is centred as if one
// step shorter at its high end, which puts the label half a step low or left
const ODD_SPAN_TRIM: Nm = Nm::steps(1);

fn label_coordinate(low: Nm, high: Nm) -> Result<Nm, String> {
    let high = if (high - low).grid_steps() % 2 != 0 {
        high - ODD_SPAN_TRIM
    } else {
        high
    };
    Nm::centre(low, high).map_err(|e| e.to_string())
}

/// Label point inside the pin, on the grid.
fn label_point(rect: &Rect) -> Result<GdsPoint, String> {
    gds_point(
        label_coordinate(rect.x0, rect.x1)?,
        label_coordinate(rect.y0, rect.y1)?,
    )
}

fn structure(cell: &Cell) -> Result<GdsStruct, String> {
    let mut elems = Vec::new();
    for shape in &cell.shapes {
        elems.push(boundary(shape.layer, &shape.rect)?);
    }
    for pin in &cell.pins {
        let (pin_layer, text_layer) = pin
            .layer
            .pin_layers()
            .expect("pins are drawn on a routing metal");
        elems.push(boundary(pin_layer, &pin.rect)?);
        let (number, texttype) = text_layer.gds();
        elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: number,
            texttype,
            xy: label_point(&pin.rect)?,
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
        let offset = instance.transform.offset;
        elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: gds_point(offset.x, offset.y)?,
            strans,
            ..Default::default()
        }));
    }
    Ok(GdsStruct {
        name: cell.name.clone(),
        dates: epoch(),
        elems,
    })
}

pub fn to_gds(library: &Library) -> Result<GdsLibrary, String> {
    let mut gds = GdsLibrary::new(library.name.clone());
    gds.dates = epoch();
    // database unit 1 nm, user unit 1 um
    gds.units = GdsUnits::new(1e-3, 1e-9);
    gds.structs = library
        .cells
        .iter()
        .map(structure)
        .collect::<Result<Vec<GdsStruct>, String>>()
        .map_err(|e| format!("{}: {e}", library.name))?;
    Ok(gds)
}

pub fn write(library: &Library, path: &Path) -> Result<(), String> {
    to_gds(library)?
        .save(path)
        .map_err(|e| format!("cannot write {}: {e}", path.display()))
}

/// A structure reference as read back: the structure's name and where it is placed.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Reference {
    pub name: String,
    pub transform: Transform,
}

/// Shapes and labels of one structure, as read back from a GDS file.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct ReadCell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<(Layer, String, i64, i64)>,
    pub references: Vec<Reference>,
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
                GdsElement::GdsStructRef(r) => {
                    let transform = reference_transform(r)
                        .map_err(|e| format!("reference to {} in {}: {e}", r.name, cell.name))?;
                    cell.references.push(Reference {
                        name: r.name.clone(),
                        transform,
                    });
                }
                GdsElement::GdsArrayRef(a) => {
                    return Err(format!(
                        "array of {} in {} is not read here",
                        a.name, cell.name
                    ))
                }
                other => return Err(format!("unexpected element in {}: {other:?}", cell.name)),
            }
        }
        cells.push(cell);
    }
    for cell in &cells {
        for reference in &cell.references {
            if !cells.iter().any(|c| c.name == reference.name) {
                return Err(format!(
                    "{} places {}, which the file does not hold",
                    cell.name, reference.name
                ));
            }
        }
    }
    Ok(cells)
}

fn reference_transform(reference: &GdsStructRef) -> Result<Transform, String> {
    let grid = |v: i32| Nm::new(v as i64).map_err(|e| e.to_string());
    let offset = Point::new(grid(reference.xy.x)?, grid(reference.xy.y)?);
    let Some(strans) = &reference.strans else {
        return Ok(Transform::new(Orientation::R0, offset));
    };
    if strans.abs_mag || strans.abs_angle {
        return Err("absolute magnification or angle is not read here".to_string());
    }
    if let Some(mag) = strans.mag.filter(|m| *m != 1.0) {
        return Err(format!("magnification {mag} is not 1"));
    }
    let angle = strans.angle.unwrap_or(0.0);
    let orientation = Orientation::from_gds(strans.reflected, angle)
        .ok_or_else(|| format!("angle {angle} is not a multiple of 90 degrees"))?;
    Ok(Transform::new(orientation, offset))
}

/// Places a point that may lie off the grid, such as a label.
fn place_point(transform: &Transform, (x, y): (i64, i64)) -> (i64, i64) {
    let step = Nm::steps(1);
    let column = |p: Point| {
        let image = transform.orientation.apply(p);
        (image.x.grid_steps(), image.y.grid_steps())
    };
    let (a, c) = column(Point::new(step, Nm::ZERO));
    let (b, d) = column(Point::new(Nm::ZERO, step));
    (
        a * x + b * y + transform.offset.x.value(),
        c * x + d * y + transform.offset.y.value(),
    )
}

/// Every shape and label of `top` and of the structures it places, through
/// any depth, in the coordinates of `top`.
pub fn flatten(cells: &[ReadCell], top: &str) -> Result<ReadCell, String> {
    let mut flat = ReadCell {
        name: top.to_string(),
        ..Default::default()
    };
    let mut path = Vec::new();
    flatten_into(cells, top, &Transform::default(), &mut path, &mut flat)?;
    Ok(flat)
}

fn flatten_into(
    cells: &[ReadCell],
    name: &str,
    transform: &Transform,
    path: &mut Vec<String>,
    flat: &mut ReadCell,
) -> Result<(), String> {
    if path.iter().any(|above| above == name) {
        return Err(format!("{} places itself", path.join(" > ")));
    }
    let cell = cells
        .iter()
        .find(|c| c.name == name)
        .ok_or_else(|| match path.last() {
            Some(parent) => format!("{parent} places {name}, which the file does not hold"),
            None => format!("no structure {name}"),
        })?;
    for (layer, rect) in &cell.shapes {
        flat.shapes.push((*layer, rect.transform(transform)));
    }
    for (layer, text, x, y) in &cell.labels {
        let (x, y) = place_point(transform, (*x, *y));
        flat.labels.push((*layer, text.clone(), x, y));
    }
    path.push(name.to_string());
    for reference in &cell.references {
        let placed = transform.after(&reference.transform);
        flatten_into(cells, &reference.name, &placed, path, flat)?;
    }
    path.pop();
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nm(value: i64) -> Nm {
        Nm::nm(value)
    }

    #[test]
    fn labels_centre_even_spans_and_sit_half_a_step_low_on_odd_ones() {
        for (low, high, expected) in [
            (0, 300, 150),
            (0, 815, 405),
            (-305, 0, -155),
            (100, 110, 105),
            (100, 105, 100),
            (-2000, 2000, 0),
        ] {
            assert_eq!(
                label_coordinate(nm(low), nm(high)),
                Ok(nm(expected)),
                "{low} to {high}"
            );
        }
        let point = label_point(&Rect::new(nm(0), nm(-305), nm(815), nm(0))).unwrap();
        assert_eq!((point.x, point.y), (405, -155));
    }

    #[test]
    fn a_coordinate_beyond_the_gds_range_is_refused() {
        let mut cell = Cell::new("far");
        cell.add(
            Layer::Metal1,
            Rect::new(nm(0), nm(0), nm(3_000_000_000), nm(100)),
        );
        let library = cell.into_library().unwrap();
        let error = to_gds(&library).unwrap_err();
        assert!(error.contains("beyond the GDS range"), "{error}");
    }

    #[test]
    fn points_off_the_grid_are_placed_exactly() {
        // MXR90 takes (x, y) to (y, x), R270 takes it to (y, -x)
        let swap = Transform::new(Orientation::MXR90, Point::new(nm(1000), nm(-50)));
        assert_eq!(place_point(&swap, (3, 7)), (1007, -47));
        let turn = Transform::new(Orientation::R270, Point::new(nm(0), nm(200)));
        assert_eq!(place_point(&turn, (3, 7)), (7, 197));
    }
}
