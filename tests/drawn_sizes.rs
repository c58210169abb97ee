mod common;
mod every_cell;

use every_cell::*;
use glade::layout::gds::ReadCell;
use glade::pdk::Layer;
use glade::units::Nm;

#[test]
fn every_device_is_drawn_at_its_schematic_size() {
    let mut failures = Vec::new();
    for built in every_cell() {
        let schematic = parse_spice(&built.spice())
            .unwrap_or_else(|e| panic!("{}: netlist: {e}", built.command));
        assert_eq!(schematic.name, built.name, "{}", built.command);
        let drawn = layout_devices(&built.flat())
            .unwrap_or_else(|e| panic!("{}: layout: {e}", built.command));
        if built.name.starts_with("guard") {
            assert!(schematic.devices.is_empty() && drawn.is_empty());
        } else {
            assert!(!schematic.devices.is_empty(), "{}", built.command);
        }
        if let Err(message) = compare(&schematic.devices, &drawn) {
            failures.push(format!("{}: {message}", built.command));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn every_port_has_one_pin_in_each_view() {
    let mut failures = Vec::new();
    for built in every_cell() {
        let schematic = parse_spice(&built.spice())
            .unwrap_or_else(|e| panic!("{}: netlist: {e}", built.command));
        let gds: Vec<String> = gds_pins(&built.gds())
            .unwrap_or_else(|e| panic!("{}: {e}", built.command))
            .into_iter()
            .map(|p| p.name)
            .collect();
        let lef: Vec<String> = built.lef().pins.iter().map(|p| p.name.clone()).collect();
        for problem in pin_problems(&schematic.ports, &gds, &lef) {
            failures.push(format!("{}: {problem}", built.command));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

// the extraction and comparison on hand-built cells

const NETLIST: &str = "* t
.subckt t a vss
XMN vss a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XMP a a vss vss sg13_lv_pmos w=0.3u l=0.13u ng=1
XR1 a vss vss rppd w=0.5u l=6u b=0
.ends t
";

const NMOS_FINGERS: [(Layer, [i64; 4]); 2] = [
    (Layer::GatPoly, [200, -180, 330, 780]),
    (Layer::GatPoly, [600, -180, 730, 780]),
];

fn hand_built(fingers: &[(Layer, [i64; 4])]) -> ReadCell {
    let mut shapes: Vec<(Layer, [i64; 4])> = vec![
        (Layer::Activ, [0, 0, 1000, 600]),
        (Layer::Activ, [0, 1500, 500, 1800]),
        (Layer::GatPoly, [200, 1320, 330, 1980]),
        (Layer::PSd, [-180, 1200, 680, 2100]),
        (Layer::NWell, [-310, 1100, 810, 2300]),
        (Layer::GatPoly, [2000, -430, 2500, 6430]),
        (Layer::PolyRes, [2000, 0, 2500, 6000]),
        (Layer::Metal1Pin, [0, -600, 1000, -300]),
        (Layer::Metal2Pin, [2000, 6500, 2500, 6800]),
    ];
    shapes.extend_from_slice(fingers);
    ReadCell {
        name: "t".to_string(),
        shapes: shapes
            .into_iter()
            .map(|(layer, [x0, y0, x1, y1])| (layer, rect(x0, y0, x1, y1)))
            .collect(),
        labels: vec![
            (Layer::Metal1Text, "vss".to_string(), 500, -450),
            (Layer::Metal2Text, "a".to_string(), 2250, 6650),
        ],
        references: Vec::new(),
    }
}

fn check(cell: &ReadCell, netlist: &str) -> Result<(), String> {
    compare(&parse_spice(netlist)?.devices, &layout_devices(cell)?)
}

fn without(cell: &ReadCell, layer: Layer, shape: [i64; 4]) -> ReadCell {
    let [x0, y0, x1, y1] = shape;
    let mut cell = cell.clone();
    let before = cell.shapes.len();
    cell.shapes.retain(|s| *s != (layer, rect(x0, y0, x1, y1)));
    assert_eq!(cell.shapes.len(), before - 1);
    cell
}

#[test]
fn matching_hand_built_cell_passes() {
    let cell = hand_built(&NMOS_FINGERS);
    check(&cell, NETLIST).unwrap();
    let devices = layout_devices(&cell).unwrap();
    let nm = Nm::nm;
    let mut expected = vec![
        device("sg13_lv_nmos", nm(130), nm(600)),
        device("sg13_lv_nmos", nm(130), nm(600)),
        device("sg13_lv_pmos", nm(130), nm(300)),
        device("rppd", nm(6000), nm(500)),
    ];
    let mut devices = devices;
    devices.sort();
    expected.sort();
    assert_eq!(devices, expected);
    let pins: Vec<String> = gds_pins(&cell)
        .unwrap()
        .into_iter()
        .map(|p| p.name)
        .collect();
    let ports = parse_spice(NETLIST).unwrap().ports;
    assert!(pin_problems(&ports, &pins, &pins).is_empty());
}

#[test]
fn long_finger_is_reported() {
    let cell = hand_built(&[NMOS_FINGERS[0], (Layer::GatPoly, [600, -180, 800, 780])]);
    let message = check(&cell, NETLIST).unwrap_err();
    assert!(
        message.contains("schematic only: [sg13_lv_nmos l=0.13 w=0.6]"),
        "{message}"
    );
    assert!(
        message.contains("layout only: [sg13_lv_nmos l=0.2 w=0.6]"),
        "{message}"
    );
}

#[test]
fn narrow_finger_is_reported() {
    let mut cell = hand_built(&NMOS_FINGERS);
    cell.shapes.push((Layer::Activ, rect(0, 0, 500, 595)));
    cell = without(&cell, Layer::Activ, [0, 0, 1000, 600]);
    cell.shapes.push((Layer::Activ, rect(500, 0, 1000, 600)));
    let message = check(&cell, NETLIST).unwrap_err();
    assert!(
        message.contains("layout only: [sg13_lv_nmos l=0.13 w=0.595]"),
        "{message}"
    );
}

#[test]
fn missing_device_on_either_side_is_reported() {
    let cell = hand_built(&NMOS_FINGERS);
    let short = without(&cell, Layer::GatPoly, [200, 1320, 330, 1980]);
    let message = check(&short, NETLIST).unwrap_err();
    assert!(
        message.contains("schematic only: [sg13_lv_pmos l=0.13 w=0.3]; layout only: []"),
        "{message}"
    );
    let no_resistor = NETLIST.replace("XR1 a vss vss rppd w=0.5u l=6u b=0\n", "");
    let message = check(&cell, &no_resistor).unwrap_err();
    assert!(
        message.contains("schematic only: []; layout only: [rppd l=6 w=0.5]"),
        "{message}"
    );
    let one_finger = NETLIST.replace("w=1.2u l=0.13u ng=2", "w=0.6u l=0.13u ng=1");
    let message = check(&cell, &one_finger).unwrap_err();
    assert!(message.contains("layout only: [sg13_lv_nmos"), "{message}");
}

#[test]
fn port_with_two_pins_and_pin_without_port_are_reported() {
    let ports = vec!["a".to_string(), "vss".to_string()];
    let names = |list: &[&str]| list.iter().map(|s| s.to_string()).collect::<Vec<_>>();
    let problems = pin_problems(&ports, &names(&["a", "vss", "a"]), &names(&["a", "vss"]));
    assert_eq!(problems, ["port a has 2 GDS pins"]);
    let problems = pin_problems(&ports, &names(&["a", "vss"]), &names(&["a", "vss", "x"]));
    assert_eq!(problems, ["LEF pin x has no port"]);
    let problems = pin_problems(&ports, &names(&["a"]), &names(&["vss", "a"]));
    assert_eq!(problems, ["port vss has 0 GDS pins"]);
    let twice = names(&["a", "a"]);
    assert!(pin_problems(&twice, &names(&["a"]), &names(&["a"]))
        .contains(&"port a is listed twice".to_string()));

    let mut cell = hand_built(&NMOS_FINGERS);
    cell.shapes
        .push((Layer::Metal1Pin, rect(0, 2500, 300, 2800)));
    cell.labels
        .push((Layer::Metal1Text, "vss".to_string(), 150, 2650));
    let gds: Vec<String> = gds_pins(&cell)
        .unwrap()
        .into_iter()
        .map(|p| p.name)
        .collect();
    let problems = pin_problems(&ports, &gds, &names(&["a", "vss"]));
    assert_eq!(problems, ["port vss has 2 GDS pins"]);
}

#[test]
fn pins_without_labels_or_labels_without_pins_fail() {
    let mut cell = hand_built(&NMOS_FINGERS);
    cell.shapes
        .push((Layer::Metal2Pin, rect(0, 2500, 300, 2800)));
    assert!(gds_pins(&cell).unwrap_err().contains("has no label"));

    let mut cell = hand_built(&NMOS_FINGERS);
    cell.labels
        .push((Layer::Metal1Text, "x".to_string(), 150, 2650));
    assert!(gds_pins(&cell).unwrap_err().contains("not one"));

    // a Metal2 label over a Metal1 pin does not name it
    let mut cell = hand_built(&NMOS_FINGERS);
    cell.labels[0].0 = Layer::Metal2Text;
    assert!(gds_pins(&cell).is_err());

    let mut cell = hand_built(&NMOS_FINGERS);
    cell.labels[0].0 = Layer::Text;
    assert!(gds_pins(&cell).unwrap_err().contains("no pin text layer"));

    let mut cell = hand_built(&NMOS_FINGERS);
    cell.labels
        .push((Layer::Metal1Text, "vdd".to_string(), 600, -400));
    assert!(gds_pins(&cell).unwrap_err().contains("more than one label"));
}

#[test]
fn garbled_netlists_fail() {
    for (from, to) in [
        ("w=1.2u l=0.13u ng=2", "w=1.2u l=0.13u"),
        ("w=1.2u l=0.13u ng=2", "w=1.2u l=0.13u ng=2 m=2"),
        ("w=1.2u l=0.13u ng=2", "w=1.2u l=0.13u ng=0"),
        ("w=1.2u l=0.13u ng=2", "w=1.2u l=0.13u ng=two"),
        ("w=1.2u l=0.13u ng=2", "w=1.2u l=0.13u ng=2 ng=2"),
        ("w=1.2u l=0.13u ng=2", "w=1.2u l=0.13 ng=2"),
        ("w=1.2u l=0.13u ng=2", "w=1.2u l=0.13u ng=7"),
        ("w=1.2u l=0.13u ng=2", "w=1.205u l=0.13u ng=2"),
        ("w=1.2u l=0.13u ng=2", "w=1.2u l=0.13u ng=25"),
        ("w=1.2u l=0.13u ng=2", "w=1.2u l=0u ng=2"),
        ("w=1.2u l=0.13u ng=2", "w=1.2u l=0.13u ng=2 as=0"),
        ("w=1.2u l=0.13u ng=2", "w=1.2u l=0.13u ng = 2"),
        ("sg13_lv_nmos", "nokit"),
        ("XMN vss a vss vss", "XMN vss a vss"),
        ("b=0", "b=1"),
        ("XR1", "R1"),
        (
            "XR1 a vss vss rppd w=0.5u l=6u b=0",
            "XR1 a vss vss rppd w=half l=6u",
        ),
        (".ends t", ".ends other"),
        (".ends t\n", ""),
        (".ends t\n", ".ends t\n.subckt u a\n.ends u\n"),
        (".ends t\n", ".ends t\nXR9 a vss vss rppd w=0.5u l=6u\n"),
        (".subckt t a vss\n", ""),
        ("* t\n", "+ w=1u\n"),
        ("* t\n", ".param size=1\n"),
    ] {
        let garbled = NETLIST.replacen(from, to, 1);
        assert_ne!(garbled, NETLIST, "{from}");
        assert!(
            parse_spice(&garbled).is_err(),
            "read without complaint:\n{garbled}"
        );
    }
    assert!(parse_spice("").is_err());
    let continued = NETLIST.replace(" w=0.5u l=6u b=0", "\n+ w=0.5u l=6u\n+ b=0");
    assert_eq!(parse_spice(&continued), parse_spice(NETLIST));
}

const HIERARCHY: &str = "* t
.subckt leaf a vss
XM1 a a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
.ends leaf

.subckt pair a b vss
XL1 a vss leaf
XL2 b vss leaf
XR1 a b vss rppd w=0.5u l=6u b=0
.ends pair

.subckt t a b c vss
XP1 a b vss pair
XL3 c vss leaf
.ends t
";

#[test]
fn placed_subcircuits_count_once_for_every_placement() {
    let schematic = parse_spice(HIERARCHY).unwrap();
    assert_eq!(schematic.name, "t");
    assert_eq!(schematic.ports, ["a", "b", "c", "vss"]);
    let nm = Nm::nm;
    let finger = device("sg13_lv_nmos", nm(130), nm(300));
    let mut expected = vec![finger; 6];
    expected.push(device("rppd", nm(6000), nm(500)));
    let mut devices = schematic.devices;
    devices.sort();
    expected.sort();
    assert_eq!(devices, expected);
}

#[test]
fn garbled_hierarchies_fail() {
    for (from, to, words) in [
        ("XL3 c vss leaf", "XL3 c leaf", "with 1 nodes for 2 ports"),
        ("XL3 c vss leaf", "XL3 c vss vss leaf", "with 3 nodes for 2 ports"),
        ("XL3 c vss leaf", "XL3 c vss leaf m=2", "not a kit device line"),
        ("XL3 c vss leaf", "XL3 c vss nokit", "not a kit device line"),
        ("XP1 a b vss pair", "XP1 a vss leaf", "pair is placed nowhere below t"),
        (".ends leaf\n", "", "opens inside leaf"),
        (".subckt pair a b vss", ".subckt leaf a b vss", "leaf is defined twice"),
        (".ends t\n", ".ends t\n.subckt u a\n.ends u\n", "t is placed nowhere below u"),
    ] {
        let garbled = HIERARCHY.replacen(from, to, 1);
        assert_ne!(garbled, HIERARCHY, "{from}");
        let error = parse_spice(&garbled).unwrap_err();
        assert!(error.contains(words), "{error}\n{garbled}");
    }

    // a subcircuit placed before it is defined is read as a kit device
    let early = HIERARCHY.replacen("XL1 a vss leaf", "XL1 a vss late", 1)
        + ".subckt late a vss\n.ends late\n";
    assert!(parse_spice(&early).is_err());
}

#[test]
fn unreadable_layout_fails() {
    // a gate that ends on Activ
    let cell = hand_built(&[NMOS_FINGERS[0], (Layer::GatPoly, [600, -180, 730, 500])]);
    assert!(layout_devices(&cell).unwrap_err().contains("ends on Activ"));
    // a gate that covers only part of its channel's side
    let cell = hand_built(&[NMOS_FINGERS[0], (Layer::GatPoly, [950, -180, 1080, 780])]);
    assert!(layout_devices(&cell).unwrap_err().contains("cleanly"));
    // pSD without NWell
    let cell = without(
        &hand_built(&NMOS_FINGERS),
        Layer::NWell,
        [-310, 1100, 810, 2300],
    );
    assert!(layout_devices(&cell).unwrap_err().contains("neither kind"));
    // a body without poly, and one flush with its poly
    let cell = without(
        &hand_built(&NMOS_FINGERS),
        Layer::GatPoly,
        [2000, -430, 2500, 6430],
    );
    assert!(layout_devices(&cell).unwrap_err().contains("no poly"));
    let mut cell = hand_built(&NMOS_FINGERS);
    cell.shapes
        .push((Layer::PolyRes, rect(2000, -430, 2500, 6000)));
    assert!(layout_devices(&cell).unwrap_err().contains("two heads"));
    let mut cell = hand_built(&NMOS_FINGERS);
    cell.references.push(glade::layout::gds::Reference {
        name: "leaf".to_string(),
        transform: glade::geom::Transform::default(),
    });
    assert!(layout_devices(&cell).is_err());
}

#[test]
fn coverage_of_a_rectangle() {
    let target = rect(0, 0, 1000, 600);
    let left = rect(-100, -100, 500, 700);
    let right = rect(500, 0, 1000, 600);
    let short = rect(500, 0, 995, 600);
    assert!(covered(&target, &[left, right]));
    assert!(covered(&target, &[right, left]));
    assert!(!covered(&target, &[left, short]));
    assert!(!covered(&target, &[short, left]));
    assert!(!covered(&target, &[left]));
    assert!(!covered(&target, &[]));
    let low = rect(0, 0, 1000, 300);
    let high = rect(0, 305, 1000, 600);
    assert!(!covered(&target, &[low, high]));
    assert!(covered(&target, &[low, rect(0, 300, 1000, 600)]));
}
