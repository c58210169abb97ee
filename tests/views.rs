mod common;

use common::*;
use glade::layout::{gds, lef};
use glade::pdk::{Device, Layer};
use glade::prim::{guard, rpair};
use glade::units::Nm;
use lef21::{LefGeometry, LefShape};
use std::collections::BTreeSet;

fn shape_set(
    shapes: impl Iterator<Item = (Layer, glade::geom::Rect)>,
) -> BTreeSet<(i16, i16, i64, i64, i64, i64)> {
    shapes
        .map(|(layer, r)| {
            let (number, datatype) = layer.gds();
            (
                number,
                datatype,
                r.x0.value(),
                r.y0.value(),
                r.x1.value(),
                r.y1.value(),
            )
        })
        .collect()
}

fn lef_rects(geometries: &[lef21::LefLayerGeometries]) -> BTreeSet<(String, String)> {
    geometries
        .iter()
        .flat_map(|layer| {
            layer.geometries.iter().map(move |g| match g {
                LefGeometry::Shape(LefShape::Rect(a, b)) => (
                    layer.layer_name.clone(),
                    format!("{} {} {} {}", a.x, a.y, b.x, b.y),
                ),
                other => panic!("unexpected geometry {other:?}"),
            })
        })
        .collect()
}

fn round_trip(library: glade::layout::Library, name: &str) {
    let folder = scratch(&format!("views_{name}"));
    let cell = library.top().unwrap().clone();

    // gds
    let path = folder.join(format!("{name}.gds"));
    gds::write(&library, &path).unwrap();
    let back = read_top(&path, name);
    let mut expected: Vec<(Layer, glade::geom::Rect)> =
        cell.shapes.iter().map(|s| (s.layer, s.rect)).collect();
    for pin in &cell.pins {
        expected.push((pin.layer.pin_layers().unwrap().0, pin.rect));
    }
    assert_eq!(
        shape_set(back.shapes.iter().cloned()),
        shape_set(expected.into_iter())
    );
    assert_eq!(back.shapes.len(), cell.shapes.len() + cell.pins.len());
    let labels: BTreeSet<String> = back.labels.iter().map(|l| l.1.clone()).collect();
    let pins: BTreeSet<String> = cell.pins.iter().map(|p| p.name.clone()).collect();
    assert_eq!(labels, pins);
    let raw = gds21::GdsLibrary::open(&path).unwrap();
    assert!((raw.units.db_unit() - 1e-9).abs() < 1e-18);
    // database unit 1e-3 user units, so the user unit is 1 um
    assert!((raw.units.0 - 1e-3).abs() < 1e-15);
    assert!((raw.units.db_unit() / raw.units.0 - 1e-6).abs() < 1e-15);

    // lef
    let path = folder.join(format!("{name}.lef"));
    lef::write(&cell, &path).unwrap();
    let back = lef::read(&path).unwrap();
    let written = lef::to_lef(&cell).unwrap();
    assert_eq!(back.macros.len(), 1);
    let (read_macro, made) = (&back.macros[0], &written.macros[0]);
    assert_eq!(read_macro.name, name);
    assert_eq!(read_macro.size, made.size);
    let (width, height) = cell.size();
    assert_eq!(
        read_macro.size,
        Some((
            lef21::LefDecimal::new(width.value(), 3),
            lef21::LefDecimal::new(height.value(), 3)
        ))
    );
    let read_pins: BTreeSet<String> = read_macro.pins.iter().map(|p| p.name.clone()).collect();
    assert_eq!(read_pins, pins);
    for pin in &read_macro.pins {
        let made_pin = made.pins.iter().find(|p| p.name == pin.name).unwrap();
        assert_eq!(
            lef_rects(&pin.ports[0].layers),
            lef_rects(&made_pin.ports[0].layers)
        );
        // every rectangle of the pin is metal of that net in the layout
        let metal: BTreeSet<(String, String)> = cell
            .shapes
            .iter()
            .filter(|s| s.net.as_deref() == Some(pin.name.as_str()))
            .filter_map(|s| {
                s.layer.lef_name().map(|l| {
                    let r = s.rect;
                    let d = |v: Nm| lef21::LefDecimal::new(v.value(), 3);
                    (
                        l.to_string(),
                        format!("{} {} {} {}", d(r.x0), d(r.y0), d(r.x1), d(r.y1)),
                    )
                })
            })
            .collect();
        assert_eq!(lef_rects(&pin.ports[0].layers), metal);
    }
    assert_eq!(lef_rects(&read_macro.obs), lef_rects(&made.obs));
    let metal_count = cell
        .shapes
        .iter()
        .filter(|s| s.layer.lef_name().is_some())
        .map(|s| (s.layer, s.rect))
        .collect::<BTreeSet<_>>()
        .len();
    let pin_count: usize = read_macro
        .pins
        .iter()
        .map(|p| lef_rects(&p.ports[0].layers).len())
        .sum();
    assert_eq!(
        pin_count + lef_rects(&read_macro.obs).len(),
        metal_count,
        "metal left out of the abstract"
    );
}

#[test]
fn rpair_views_read_back() {
    let params = rpair::Params::new(Device::Rppd, Nm::nm(500), Nm::nm(6000), 4, 1).unwrap();
    round_trip(rpair::layout(&params), "rpair");
}

#[test]
fn guard_views_read_back() {
    let params = guard::Params::new(guard::Kind::P, Nm::nm(5000), Nm::nm(4000)).unwrap();
    round_trip(guard::layout(&params), "guard_p");
}

#[test]
fn every_coordinate_is_on_the_grid() {
    let params = rpair::Params::new(Device::Rppd, Nm::nm(505), Nm::nm(6005), 2, 1).unwrap();
    let folder = scratch("grid");
    let path = folder.join("rpair.gds");
    gds::write(&rpair::layout(&params), &path).unwrap();
    let raw = gds21::GdsLibrary::open(&path).unwrap();
    for elem in &raw.structs[0].elems {
        if let gds21::GdsElement::GdsBoundary(b) = elem {
            for point in &b.xy {
                assert_eq!(point.x % 5, 0);
                assert_eq!(point.y % 5, 0);
            }
        }
    }
}
