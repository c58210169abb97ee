mod common;
mod every_cell;

use common::*;
use every_cell::*;
use glade::geom::Rect;
use glade::layout::gds::ReadCell;
use glade::layout::{gds, lef};
use glade::pdk::{Device, Layer, ROUTING_LAYERS};
use glade::prim::mos::Mos;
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

fn lef_strings(geometries: &[lef21::LefLayerGeometries]) -> BTreeSet<(String, String)> {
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

/// Returns how many device areas the abstract obstructs.
fn round_trip(library: glade::layout::Library, name: &str) -> usize {
    let folder = scratch(&format!("views_{name}"));
    let cell = library.top().unwrap().clone();

    // gds
    let path = folder.join(format!("{name}.gds"));
    gds::write(&library, &path).unwrap();
    let back_gds = read_top(&path, name);
    let whole = read_flat(&path, name);
    let mut expected: Vec<(Layer, glade::geom::Rect)> =
        cell.shapes.iter().map(|s| (s.layer, s.rect)).collect();
    for pin in &cell.pins {
        expected.push((pin.layer.pin_layers().unwrap().0, pin.rect));
    }
    assert_eq!(
        shape_set(back_gds.shapes.iter().cloned()),
        shape_set(expected.into_iter())
    );
    assert_eq!(back_gds.shapes.len(), cell.shapes.len() + cell.pins.len());
    let labels: BTreeSet<String> = back_gds.labels.iter().map(|l| l.1.clone()).collect();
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
            lef_strings(&pin.ports[0].layers),
            lef_strings(&made_pin.ports[0].layers)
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
        assert_eq!(lef_strings(&pin.ports[0].layers), metal);
    }
    assert_eq!(lef_strings(&read_macro.obs), lef_strings(&made.obs));

    // obs holds the metal of no port plus the device areas, found here
    // from the layers read back
    let metal: BTreeSet<(String, Rect)> = cell
        .shapes
        .iter()
        .filter_map(|s| Some((s.layer.lef_name()?.to_string(), s.rect)))
        .collect();
    let port_metal: BTreeSet<(String, Rect)> = cell
        .shapes
        .iter()
        .filter(|s| s.net.as_ref().is_some_and(|n| pins.contains(n)))
        .filter_map(|s| Some((s.layer.lef_name()?.to_string(), s.rect)))
        .collect();
    let mut devices: BTreeSet<(String, Rect)> = BTreeSet::new();
    for body in on_layer(&whole, Layer::PolyRes) {
        for name in ROUTING_LAYERS {
            devices.insert((name.to_string(), body));
        }
    }
    for channel in channels(&whole).unwrap() {
        devices.insert(("Metal1".to_string(), channel.rect));
    }
    assert!(metal.is_disjoint(&devices));
    let obs: BTreeSet<(String, Rect)> = lef_rects(&read_macro.obs).unwrap().into_iter().collect();
    let expected: BTreeSet<(String, Rect)> = metal
        .difference(&port_metal)
        .cloned()
        .chain(devices.iter().cloned())
        .collect();
    assert_eq!(
        obs, expected,
        "obstructions other than the loose metal and the devices"
    );
    let pin_count: usize = read_macro
        .pins
        .iter()
        .map(|p| lef_strings(&p.ports[0].layers).len())
        .sum();
    assert_eq!(
        pin_count + obs.len(),
        metal.len() + devices.len(),
        "metal left out of the abstract"
    );
    devices.len()
}

#[test]
fn rpair_views_read_back() {
    let params = rpair::Params::new(Device::Rppd, Nm::nm(500), Nm::nm(6000), 4, 1).unwrap();
    assert_eq!(round_trip(rpair::layout(&params), "rpair"), 10 * 7);
}

#[test]
fn guard_views_read_back() {
    let params = guard::Params::new(guard::Kind::P, Nm::nm(5000), Nm::nm(4000)).unwrap();
    assert_eq!(round_trip(guard::layout(&params), "guard_p"), 0);
}

#[test]
fn transistor_views_read_back() {
    let mos = Mos::new(Device::LvPmos, Nm::nm(295), Nm::nm(130), 2).unwrap();
    assert_eq!(round_trip(mos.layout(), "lv_pmos"), 2);
}

#[test]
fn routing_layers_are_the_kits() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit");
    let path =
        std::path::Path::new(&root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let mut routing = Vec::new();
    let mut layer = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["LAYER", name, ..] => layer = Some(name.to_string()),
            ["TYPE", "ROUTING", ..] => routing.push(layer.clone().expect("TYPE inside a LAYER")),
            _ => {}
        }
    }
    assert_eq!(routing, ROUTING_LAYERS);
}

// label points

/// Labels off the grid or not strictly inside a pin shape of their layer.
fn label_problems(cell: &ReadCell) -> Vec<String> {
    let mut problems = Vec::new();
    for (text_layer, name, x, y) in &cell.labels {
        if x.rem_euclid(5) != 0 || y.rem_euclid(5) != 0 {
            problems.push(format!("label {name} at ({x}, {y}) is off the 5 nm grid"));
        }
        let Some((pin_layer, _)) = PIN_LAYERS.iter().find(|(_, t)| t == text_layer) else {
            problems.push(format!("label {name} is on {text_layer:?}"));
            continue;
        };
        let inside = on_layer(cell, *pin_layer).iter().any(|r| {
            r.x0.value() < *x && *x < r.x1.value() && r.y0.value() < *y && *y < r.y1.value()
        });
        if !inside {
            problems.push(format!(
                "label {name} at ({x}, {y}) is not inside a {pin_layer:?} shape"
            ));
        }
    }
    problems
}

fn odd_steps(rect: &Rect) -> bool {
    rect.width().grid_steps() % 2 != 0 || rect.height().grid_steps() % 2 != 0
}

#[test]
fn labels_sit_on_the_grid_inside_their_pins() {
    let mut failures = Vec::new();
    let mut odd = Vec::new();
    for built in every_cell() {
        let cell = built.gds();
        assert!(!cell.labels.is_empty(), "{}", built.command);
        for problem in label_problems(&cell) {
            failures.push(format!("{}: {problem}", built.command));
        }
        for pin in gds_pins(&cell).unwrap() {
            if odd_steps(&pin.rect) {
                odd.push(format!("{} {}", built.command, pin.name));
            }
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    assert!(!odd.is_empty(), "no pin an odd number of grid steps across");
}

#[test]
fn label_check_catches_bad_points() {
    let pin = rect(0, 0, 815, 300);
    let cell = |x: i64, y: i64, text: Layer| ReadCell {
        name: "t".to_string(),
        shapes: vec![
            (Layer::Metal1Pin, pin),
            (Layer::Metal2Pin, rect(2000, 0, 2300, 300)),
        ],
        labels: vec![(text, "a".to_string(), x, y)],
        references: Vec::new(),
    };
    assert!(label_problems(&cell(405, 150, Layer::Metal1Text)).is_empty());
    assert!(label_problems(&cell(5, 5, Layer::Metal1Text)).is_empty());
    assert!(label_problems(&cell(810, 295, Layer::Metal1Text)).is_empty());
    for (x, y, text) in [
        (407, 150, Layer::Metal1Text),
        (405, 152, Layer::Metal1Text),
        (0, 150, Layer::Metal1Text),
        (815, 150, Layer::Metal1Text),
        (405, 300, Layer::Metal1Text),
        (405, 0, Layer::Metal1Text),
        (820, 150, Layer::Metal1Text),
        (405, 150, Layer::Metal2Text),
        (405, 150, Layer::Text),
    ] {
        assert_eq!(
            label_problems(&cell(x, y, text)).len(),
            1,
            "({x}, {y}) on {text:?}"
        );
    }
    assert!(odd_steps(&pin));
    assert!(!odd_steps(&rect(0, 0, 810, 300)));
    assert!(odd_steps(&rect(0, 0, 810, 305)));
}

// multipliers

/// Instance lines, continuations joined, that carry an m= parameter.
fn multipliers(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }
    lines
        .into_iter()
        .filter(|l| !l.is_empty() && !l.starts_with('*') && !l.starts_with('.'))
        .filter(|l| {
            let joined: Vec<&str> = l.split('=').map(|part| part.trim()).collect();
            joined
                .join("=")
                .split_whitespace()
                .skip(1)
                .any(|word| word.to_lowercase().starts_with("m="))
        })
        .collect()
}

#[test]
fn no_instance_carries_a_multiplier() {
    let mut texts: Vec<(String, String)> = every_cell()
        .iter()
        .map(|built| (built.command.clone(), built.spice()))
        .collect();
    let committed = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("views");
    for name in [
        "rpair",
        "guard_p",
        "guard_n",
        "lv_nmos",
        "lv_pmos",
        "inverter_pair",
        "mirror",
        "delay_cell",
        "delay_cell_x4",
        "ring",
        "vco_ring",
    ] {
        let path = committed.join(format!("{name}.spice"));
        let text =
            std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        texts.push((path.display().to_string(), text));
    }
    let mut instances = 0;
    for (source, text) in &texts {
        assert_eq!(multipliers(text), Vec::<String>::new(), "{source}");
        instances += text.lines().filter(|l| l.starts_with('X')).count();
    }
    assert!(instances > 0);
}

#[test]
fn multiplier_check_catches_every_spelling() {
    let clean = "* t\n.subckt t a b vss\nXR1 a b vss rppd w=0.5u l=6u b=0\nXM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=2\n.ends t\n";
    assert!(multipliers(clean).is_empty());
    for (from, to) in [
        ("b=0", "b=0 m=2"),
        ("b=0", "b=0 M=2"),
        ("b=0", "b=0 m = 2"),
        ("b=0", "b=0 m =2"),
        ("b=0", "b=0\n+ m=2"),
        ("ng=2", "ng=2\n+ w=1u\n+ m=4"),
        ("XR1 a b", "XR1 m=2 a b"),
    ] {
        let text = clean.replacen(from, to, 1);
        assert_eq!(multipliers(&text).len(), 1, "{text}");
    }
    for spelling in ["nm=2", "mult=2", "am=2"] {
        assert!(multipliers(&clean.replacen("b=0", &format!("b=0 {spelling}"), 1)).is_empty());
    }
    assert!(multipliers(".param m=2\n* m=2\n").is_empty());
}

// obstructions

/// Device areas left open to routing, and obstructions over a port.
fn obstruction_problems(
    obs: &[(String, Rect)],
    pins: &[(String, String, Rect)],
    bodies: &[Rect],
    channels: &[Rect],
) -> Vec<String> {
    // port metal keeps other nets off a device as well as an obstruction does
    let on = |layer: &str| -> Vec<Rect> {
        obs.iter()
            .filter(|(l, _)| l == layer)
            .map(|(_, r)| *r)
            .chain(
                pins.iter()
                    .filter(|(_, l, _)| l == layer)
                    .map(|(_, _, r)| *r),
            )
            .collect()
    };
    let mut problems = Vec::new();
    for body in bodies {
        for layer in ROUTING_LAYERS {
            if !covered(body, &on(layer)) {
                problems.push(format!("rppd body {body:?} is open on {layer}"));
            }
        }
    }
    for channel in channels {
        if !covered(channel, &on("Metal1")) {
            problems.push(format!("channel {channel:?} is open on Metal1"));
        }
    }
    for (layer, area) in obs {
        for (name, pin_layer, shape) in pins {
            if pin_layer == layer && area.overlaps(shape) {
                problems.push(format!(
                    "obstruction {area:?} on {layer} covers pin {name} {shape:?}"
                ));
            }
        }
    }
    problems
}

fn check_obstructions(built: &Built) -> Vec<String> {
    let cell = built.flat();
    let lef_macro = built.lef();
    let obs = lef_rects(&lef_macro.obs).unwrap();
    let pins = lef_pin_rects(&lef_macro).unwrap();
    let bodies = on_layer(&cell, Layer::PolyRes);
    let channels: Vec<Rect> = channels(&cell)
        .unwrap()
        .into_iter()
        .map(|c| c.rect)
        .collect();
    obstruction_problems(&obs, &pins, &bodies, &channels)
}

#[test]
fn rppd_bodies_are_obstructed_on_every_routing_layer() {
    let mut bodies = 0;
    for built in every_cell().iter().filter(|b| b.name == "rpair") {
        let problems = check_obstructions(built);
        assert!(
            problems.is_empty(),
            "{}: {}",
            built.command,
            problems.join("\n")
        );
        bodies += on_layer(&built.flat(), Layer::PolyRes).len();
    }
    assert_eq!(bodies, 10 + 8);
}

#[test]
fn channels_are_obstructed_and_pins_stay_open() {
    let mut failures = Vec::new();
    let mut channel_count = 0;
    for built in every_cell() {
        failures.extend(
            check_obstructions(built)
                .into_iter()
                .map(|p| format!("{}: {p}", built.command)),
        );
        channel_count += channels(&built.flat()).unwrap().len();
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    // the delay cells with fingers: 1.005 um in 3 + 1 fingers a half (16
    // channels), the 4x size in 2 + 2 (16) and 4.8 um in 4 + 4 (32), the
    // 15-stage ring's 20 delay cells of 8 and 20 hold cells of 4 (240),
    // vco_ring's 20 delay cells of 24 and 20 hold cells of 16 (800),
    // beside the 88 of the other commands
    assert_eq!(channel_count, 88 + 16 + 16 + 32 + 240 + 800);
}

#[test]
fn obstruction_check_catches_open_devices_and_covered_pins() {
    let body = rect(0, 0, 500, 6000);
    let channel = rect(1000, 0, 1130, 600);
    let mut obs: Vec<(String, Rect)> = ROUTING_LAYERS
        .iter()
        .map(|l| (l.to_string(), body))
        .collect();
    obs.push(("Metal1".to_string(), channel));
    let pins = vec![
        (
            "a".to_string(),
            "Metal1".to_string(),
            rect(1130, 0, 1290, 600),
        ),
        (
            "b".to_string(),
            "Metal2".to_string(),
            rect(0, 6000, 500, 6300),
        ),
    ];
    assert!(obstruction_problems(&obs, &pins, &[body], &[channel]).is_empty());

    let mut open = obs.clone();
    open.retain(|(l, _)| l != "Metal4");
    let problems = obstruction_problems(&open, &pins, &[body], &[channel]);
    assert_eq!(problems.len(), 1, "{problems:?}");
    assert!(problems[0].contains("Metal4"));

    let mut short = obs.clone();
    short[ROUTING_LAYERS.len()].1 = rect(1000, 0, 1130, 595);
    assert_eq!(
        obstruction_problems(&short, &pins, &[body], &[channel]).len(),
        1
    );

    let mut wide = obs.clone();
    wide.push(("Metal1".to_string(), rect(1000, 0, 1135, 600)));
    let problems = obstruction_problems(&wide, &pins, &[body], &[channel]);
    assert_eq!(problems.len(), 1, "{problems:?}");
    assert!(problems[0].contains("covers pin a"));

    let mut shared = obs.clone();
    shared[ROUTING_LAYERS.len()].1 = rect(1000, 0, 1130, 500);
    let mut under_pin = pins.clone();
    under_pin.push((
        "c".to_string(),
        "Metal1".to_string(),
        rect(900, 500, 1200, 700),
    ));
    assert!(obstruction_problems(&shared, &under_pin, &[body], &[channel]).is_empty());
    let mut wrong_layer = pins.clone();
    wrong_layer.push((
        "c".to_string(),
        "Metal2".to_string(),
        rect(900, 500, 1200, 700),
    ));
    assert_eq!(
        obstruction_problems(&shared, &wrong_layer, &[body], &[channel]).len(),
        1
    );

    let mut over = obs;
    over.push(("Metal2".to_string(), rect(0, 5000, 500, 6005)));
    assert_eq!(
        obstruction_problems(&over, &pins, &[body], &[channel]).len(),
        1
    );
}

// the auxiliary gate pad (Metal1, outp and outn) runs 5 nm over the
// auxiliary PMOS channel at these sizes
#[test]
fn delay_cell_pins_stay_open_at_every_pmos_width() {
    for (wp, wp_aux) in [("0.63", "0.63"), ("0.63", "0.625"), ("0.97", "0.97")] {
        let folder = scratch(&format!("views_delay_wp_{wp}_{wp_aux}"));
        let args = [
            "prim", "delay", "--wn", "0.3", "--wp", wp, "--wn-aux", "0.15", "--wp-aux", wp_aux,
            "-o", "out",
        ];
        assert!(glade(&args, &folder).status.success());
        let built = Built {
            name: "delay_cell",
            command: format!("glade {}", args.join(" ")),
            folder: folder.join("out"),
        };
        let problems = check_obstructions(&built);
        assert!(problems.is_empty(), "{}", problems.join("\n"));
    }
}
