mod common;
mod every_cell;

use common::scratch;
use every_cell::{lef_pin_rects, lef_rects, rect};
use gds21::{
    GdsArrayRef, GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsUnits,
};
use glade::geom::{Orientation, Point, Transform};
use glade::layout::gds::{self, ReadCell, Reference};
use glade::layout::{lef, Cell, LayoutError, Library, PinDirection, PinUse};
use glade::netlist::Subckt;
use glade::output::{write_views, Views};
use glade::pdk::Layer;
use glade::units::Nm;
use std::path::Path;
use std::sync::Arc;

fn at(orientation: Orientation, x: i64, y: i64) -> Transform {
    Transform::new(orientation, Point::new(Nm::nm(x), Nm::nm(y)))
}

/// Port a, a loose net n and one transistor channel.
fn leaf() -> Cell {
    let mut cell = Cell::new("leaf");
    cell.add_pin(
        "a",
        Layer::Metal1,
        rect(0, 0, 300, 200),
        PinDirection::Inout,
        PinUse::Signal,
    );
    cell.add_net(Layer::Metal1, rect(400, 0, 500, 600), "n");
    cell.add(Layer::Activ, rect(600, 0, 1000, 400));
    cell.add(Layer::GatPoly, rect(750, -100, 880, 500));
    cell
}

// leaf placed MXR90 at (2000, 100) in middle, which is placed R270 at
// (5000, 3000) in top; a second leaf sits directly in top at (0, 1000)
fn three_levels() -> Cell {
    let leaf = Arc::new(leaf());
    let mut middle = Cell::new("middle");
    middle.add(Layer::Metal2, rect(0, 0, 100, 100));
    middle
        .place("L1", leaf.clone(), at(Orientation::MXR90, 2000, 100))
        .unwrap();
    middle
        .export("L1", "a", "x", PinDirection::Output, PinUse::Signal)
        .unwrap();

    let mut top = Cell::new("top");
    top.add(Layer::Metal1, rect(0, 0, 200, 200));
    top.place("M1", Arc::new(middle), at(Orientation::R270, 5000, 3000))
        .unwrap();
    top.export("M1", "x", "out", PinDirection::Output, PinUse::Signal)
        .unwrap();
    top.place("L2", leaf, at(Orientation::R0, 0, 1000)).unwrap();
    top
}

fn write_library(library: &Library, folder: &Path) -> (Vec<ReadCell>, lef21::LefMacro) {
    let top = library.top().unwrap();
    let gds_path = folder.join(format!("{}.gds", top.name));
    gds::write(library, &gds_path).unwrap();
    let lef_path = folder.join(format!("{}.lef", top.name));
    lef::write(top, &lef_path).unwrap();
    let mut lef_library = lef::read(&lef_path).unwrap();
    assert_eq!(lef_library.macros.len(), 1);
    (gds::read(&gds_path).unwrap(), lef_library.macros.remove(0))
}

fn size_um(lef_macro: &lef21::LefMacro) -> (String, String) {
    let (width, height) = lef_macro.size.as_ref().expect("a SIZE");
    (width.to_string(), height.to_string())
}

fn sorted<T: Ord>(mut items: Vec<T>) -> Vec<T> {
    items.sort();
    items
}

#[test]
fn ports_are_reached_through_their_instances() {
    let top = three_levels();
    let middle = &top.instance("M1").unwrap().cell;
    // MXR90 takes (x, y) to (y, x): a at (0, 0)-(300, 200) becomes
    // (0, 0)-(200, 300), then (2000, 100) is added
    assert_eq!(
        middle.instance("L1").unwrap().port("a").unwrap(),
        vec![(Layer::Metal1, rect(2000, 100, 2200, 400))]
    );
    // R270 takes (x, y) to (y, -x): (2000, 100)-(2200, 400) becomes
    // (100, -2200)-(400, -2000), then (5000, 3000) is added
    assert_eq!(
        top.instance("M1").unwrap().port("x").unwrap(),
        vec![(Layer::Metal1, rect(5100, 800, 5400, 1000))]
    );
    assert_eq!(
        top.pins
            .iter()
            .map(|pin| (pin.name.as_str(), pin.layer, pin.rect))
            .collect::<Vec<_>>(),
        vec![("out", Layer::Metal1, rect(5100, 800, 5400, 1000))]
    );
}

#[test]
fn the_bounding_box_size_and_pins_follow_the_hierarchy() {
    let top = three_levels();
    // middle spans (0, 0)-(2600, 1100): its Metal2 square and the leaf,
    // whose (0, -100)-(1000, 600) turns to (1900, 100)-(2600, 1100); in top
    // that is (5000, 400)-(6100, 3000), and the second leaf spans
    // (0, 900)-(1000, 1600)
    assert_eq!(top.bbox(), Some(rect(0, 0, 6100, 3000)));

    let library = top.into_library().unwrap();
    let names: Vec<&str> = library.cells.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, ["leaf", "middle", "top"]);

    let folder = scratch("hierarchy_three_levels");
    let (_, lef_macro) = write_library(&library, &folder);
    assert_eq!(size_um(&lef_macro), ("6.100".into(), "3.000".into()));
    assert_eq!(
        lef_pin_rects(&lef_macro).unwrap(),
        vec![(
            "out".to_string(),
            "Metal1".to_string(),
            rect(5100, 800, 5400, 1000)
        )]
    );
    // the loose metal of both leaves, both channels and the Metal2 square
    let obs = sorted(lef_rects(&lef_macro.obs).unwrap());
    let expected = sorted(vec![
        ("Metal1".to_string(), rect(0, 0, 200, 200)),
        ("Metal1".to_string(), rect(5500, 400, 5600, 1000)),
        ("Metal1".to_string(), rect(0, 1000, 300, 1200)),
        ("Metal1".to_string(), rect(400, 1000, 500, 1600)),
        ("Metal1".to_string(), rect(5850, 600, 5980, 1000)),
        ("Metal1".to_string(), rect(750, 1000, 880, 1400)),
        ("Metal2".to_string(), rect(5000, 2900, 5100, 3000)),
    ]);
    assert_eq!(obs, expected);
}

#[test]
fn the_gds_keeps_every_reference_and_flattens_to_the_whole_cell() {
    let library = three_levels().into_library().unwrap();
    let folder = scratch("hierarchy_gds");
    let (cells, _) = write_library(&library, &folder);
    let names: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, ["leaf", "middle", "top"]);
    assert_eq!(
        cells[1].references,
        vec![Reference {
            name: "leaf".to_string(),
            transform: at(Orientation::MXR90, 2000, 100),
        }]
    );
    assert_eq!(
        cells[2].references,
        vec![
            Reference {
                name: "middle".to_string(),
                transform: at(Orientation::R270, 5000, 3000),
            },
            Reference {
                name: "leaf".to_string(),
                transform: at(Orientation::R0, 0, 1000),
            },
        ]
    );

    let flat = gds::flatten(&cells, "top").unwrap();
    assert!(flat.references.is_empty());
    let pin = rect(5100, 800, 5400, 1000);
    let expected = sorted(vec![
        // top
        (Layer::Metal1, rect(0, 0, 200, 200)),
        (Layer::Metal1Pin, pin),
        // middle in top
        (Layer::Metal2, rect(5000, 2900, 5100, 3000)),
        (Layer::Metal1Pin, pin),
        // leaf in middle in top
        (Layer::Metal1, pin),
        (Layer::Metal1Pin, pin),
        (Layer::Metal1, rect(5500, 400, 5600, 1000)),
        (Layer::Activ, rect(5700, 600, 6100, 1000)),
        (Layer::GatPoly, rect(5850, 500, 5980, 1100)),
        // leaf in top
        (Layer::Metal1, rect(0, 1000, 300, 1200)),
        (Layer::Metal1Pin, rect(0, 1000, 300, 1200)),
        (Layer::Metal1, rect(400, 1000, 500, 1600)),
        (Layer::Activ, rect(600, 1000, 1000, 1400)),
        (Layer::GatPoly, rect(750, 900, 880, 1500)),
    ]);
    assert_eq!(sorted(flat.shapes.clone()), expected);

    // the leaf's label (150, 100) goes to (100, 150), (2100, 250) in middle
    // and (250, -2100), (5250, 900) in top, where middle's x and top's out
    // lie as well
    let labels = sorted(flat.labels.clone());
    let text = Layer::Metal1Text;
    let expected = sorted(vec![
        (text, "out".to_string(), 5250, 900),
        (text, "x".to_string(), 5250, 900),
        (text, "a".to_string(), 5250, 900),
        (text, "a".to_string(), 150, 1100),
    ]);
    assert_eq!(labels, expected);
}

#[test]
fn a_square_and_an_instance_at_five_micrometres() {
    let mut pad = Cell::new("pad");
    pad.add_pin(
        "p",
        Layer::Metal1,
        rect(0, 0, 400, 400),
        PinDirection::Inout,
        PinUse::Signal,
    );
    let mut top = Cell::new("square");
    top.add(Layer::Metal1, rect(0, 0, 200, 200));
    top.place("P1", Arc::new(pad), at(Orientation::R0, 5000, 0))
        .unwrap();
    top.export("P1", "p", "p", PinDirection::Inout, PinUse::Signal)
        .unwrap();
    let library = top.into_library().unwrap();
    let folder = scratch("hierarchy_square");
    let (cells, lef_macro) = write_library(&library, &folder);
    assert_eq!(size_um(&lef_macro), ("5.400".into(), "0.400".into()));
    assert_eq!(
        lef_pin_rects(&lef_macro).unwrap(),
        vec![(
            "p".to_string(),
            "Metal1".to_string(),
            rect(5000, 0, 5400, 400)
        )]
    );
    let top = cells.iter().find(|c| c.name == "square").unwrap();
    assert_eq!(
        top.labels,
        vec![(Layer::Metal1Text, "p".to_string(), 5200, 200)]
    );
}

#[test]
fn the_boundary_gives_the_size_and_places_cells_in_a_row() {
    let mut row = Cell::new("row");
    row.boundary = Some(rect(1000, 1000, 4000, 3000));
    row.add_pin(
        "vdd",
        Layer::Metal1,
        rect(500, 1000, 4500, 1200),
        PinDirection::Inout,
        PinUse::Power,
    );
    let library = row.into_library().unwrap();
    let row = library.top().unwrap().clone();
    // everything moves by (-1000, -1000), so the rail starts at x = -500
    assert_eq!(row.boundary, Some(rect(0, 0, 3000, 2000)));
    assert_eq!(row.pins[0].rect, rect(-500, 0, 3500, 200));
    let folder = scratch("hierarchy_boundary");
    let (_, lef_macro) = write_library(&library, &folder);
    assert_eq!(size_um(&lef_macro), ("3.000".into(), "2.000".into()));
    assert_eq!(
        lef_pin_rects(&lef_macro).unwrap(),
        vec![(
            "vdd".to_string(),
            "Metal1".to_string(),
            rect(-500, 0, 3500, 200)
        )]
    );

    let row = Arc::new(row);
    let mut pair = Cell::new("pair");
    pair.place("R1", row.clone(), Transform::default()).unwrap();
    pair.place("R2", row, at(Orientation::MY, 6000, 0)).unwrap();
    // MY takes x to -x: (0, 0)-(3000, 2000) becomes (-3000, 0)-(0, 2000)
    assert_eq!(
        pair.instance("R2").unwrap().boundary(),
        Some(rect(3000, 0, 6000, 2000))
    );
    // the bounding box holds the rails alone, (-500, 0)-(3500, 200) and
    // (2500, 0)-(6500, 200), not the boundaries
    assert_eq!(pair.bbox(), Some(rect(-500, 0, 6500, 200)));
}

#[test]
fn views_of_a_hierarchy_are_written_whole() {
    let library = three_levels().into_library().unwrap();
    let inner = Arc::new(Subckt::new("leaf", &["a"]));
    let mut middle = Subckt::new("middle", &["x"]);
    middle.add_subckt("L1", inner.clone(), &["x"]);
    let mut top = Subckt::new("top", &["out"]);
    top.add_subckt("M1", Arc::new(middle), &["out"]);
    top.add_subckt("L2", inner, &["L2_a"]);
    let folder = scratch("hierarchy_views");
    write_views(
        &folder,
        &[Views {
            layout: &library,
            subckts: vec![&top],
        }],
    )
    .unwrap();
    let spice = std::fs::read_to_string(folder.join("top.spice")).unwrap();
    assert_eq!(
        spice,
        "* top, written by glade\n\n.subckt leaf a\n.ends leaf\n\n.subckt middle x\nXL1 x leaf\n.ends middle\n\n.subckt top out\nXM1 out middle\nXL2 L2_a leaf\n.ends top\n"
    );
    let cells = gds::read(&folder.join("top.gds")).unwrap();
    assert_eq!(gds::flatten(&cells, "top").unwrap().shapes.len(), 14);
    let lef_macro = lef::read(&folder.join("top.lef")).unwrap().macros.remove(0);
    assert_eq!(size_um(&lef_macro), ("6.100".into(), "3.000".into()));
}

// refusals

#[test]
fn an_unknown_port_is_an_error() {
    let mut top = three_levels();
    let placed = top.instance("M1").unwrap();
    assert!(matches!(
        placed.port("a"),
        Err(LayoutError::UnknownPort { .. })
    ));
    assert!(matches!(
        top.connect("M1", "y", "net"),
        Err(LayoutError::UnknownPort { .. })
    ));
    assert!(matches!(
        top.export("M1", "y", "y", PinDirection::Input, PinUse::Signal),
        Err(LayoutError::UnknownPort { .. })
    ));
    assert!(matches!(
        top.connect("M9", "x", "net"),
        Err(LayoutError::UnknownInstance { .. })
    ));
}

#[test]
fn two_cells_under_one_name_are_refused() {
    let mut impostor = Cell::new("leaf");
    impostor.add(Layer::Metal1, rect(0, 0, 100, 100));
    let mut top = three_levels();
    top.place("X1", Arc::new(impostor), Transform::default())
        .unwrap();
    let error = top.into_library().unwrap_err();
    assert_eq!(error, LayoutError::TwoCellsOneName("leaf".to_string()));
    assert!(error.to_string().contains("leaf"));
}

fn leaf_struct() -> GdsStruct {
    let (layer, datatype) = Layer::Metal1.gds();
    let corners = [(0, 0), (100, 0), (100, 100), (0, 100), (0, 0)];
    GdsStruct {
        name: "leaf".to_string(),
        elems: vec![GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: corners.iter().map(|&(x, y)| GdsPoint::new(x, y)).collect(),
            ..Default::default()
        })],
        ..GdsStruct::new("leaf")
    }
}

fn placing(name: &str, element: GdsElement, folder: &str) -> Result<Vec<ReadCell>, String> {
    let mut library = GdsLibrary::new("t");
    library.units = GdsUnits::new(1e-3, 1e-9);
    let mut top = GdsStruct::new("top");
    top.elems.push(element);
    library.structs = vec![leaf_struct(), top];
    let folder = scratch(folder);
    let path = folder.join(format!("{name}.gds"));
    library.save(&path).unwrap();
    gds::read(&path)
}

fn reference(name: &str, strans: Option<GdsStrans>) -> GdsElement {
    GdsElement::GdsStructRef(GdsStructRef {
        name: name.to_string(),
        xy: GdsPoint::new(500, 0),
        strans,
        ..Default::default()
    })
}

fn strans(reflected: bool, mag: Option<f64>, angle: Option<f64>) -> Option<GdsStrans> {
    Some(GdsStrans {
        reflected,
        abs_mag: false,
        abs_angle: false,
        mag,
        angle,
    })
}

#[test]
fn references_the_reader_cannot_place_are_refused() {
    let read = |name: &str, element: GdsElement| placing(name, element, "hierarchy_refused");
    for (name, transform, message) in [
        ("mag2", strans(false, Some(2.0), None), "magnification"),
        (
            "mag_near",
            strans(false, Some(1.000001), None),
            "magnification",
        ),
        ("angle45", strans(false, None, Some(45.0)), "multiple of 90"),
        (
            "angle_near",
            strans(true, None, Some(90.5)),
            "multiple of 90",
        ),
    ] {
        let error = read(name, reference("leaf", transform)).unwrap_err();
        assert!(error.contains(message), "{name}: {error}");
        assert!(error.contains("top"), "{name}: {error}");
    }
    let absolute = Some(GdsStrans {
        reflected: false,
        abs_mag: true,
        abs_angle: false,
        mag: None,
        angle: None,
    });
    assert!(read("absolute", reference("leaf", absolute)).is_err());

    let array = GdsElement::GdsArrayRef(GdsArrayRef {
        name: "leaf".to_string(),
        xy: [
            GdsPoint::new(0, 0),
            GdsPoint::new(200, 0),
            GdsPoint::new(0, 200),
        ],
        cols: 2,
        rows: 2,
        ..Default::default()
    });
    let error = read("array", array).unwrap_err();
    assert!(error.contains("array"), "{error}");

    let error = read("ghost", reference("ghost", None)).unwrap_err();
    assert!(
        error.contains("ghost") && error.contains("does not hold"),
        "{error}"
    );
}

#[test]
fn references_at_whole_quarter_turns_read_back() {
    for (name, transform, orientation) in [
        ("plain", None, Orientation::R0),
        (
            "mag1",
            strans(false, Some(1.0), Some(90.0)),
            Orientation::R90,
        ),
        (
            "minus90",
            strans(false, None, Some(-90.0)),
            Orientation::R270,
        ),
        ("flip180", strans(true, None, Some(180.0)), Orientation::MY),
    ] {
        let cells = placing(name, reference("leaf", transform), "hierarchy_accepted").unwrap();
        assert_eq!(
            cells[1].references,
            vec![Reference {
                name: "leaf".to_string(),
                transform: at(orientation, 500, 0),
            }],
            "{name}"
        );
    }
}

#[test]
fn flatten_refuses_a_missing_or_looping_structure() {
    let cell = |name: &str, places: &str| ReadCell {
        name: name.to_string(),
        shapes: vec![(Layer::Metal1, rect(0, 0, 100, 100))],
        labels: Vec::new(),
        references: vec![Reference {
            name: places.to_string(),
            transform: Transform::default(),
        }],
    };
    let error = gds::flatten(&[cell("top", "ghost")], "top").unwrap_err();
    assert!(error.contains("ghost"), "{error}");
    let error = gds::flatten(&[cell("a", "b"), cell("b", "a")], "a").unwrap_err();
    assert!(error.contains("places itself"), "{error}");
    assert!(gds::flatten(&[cell("a", "b")], "nothing").is_err());
}
