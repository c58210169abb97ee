mod common;

use common::*;
use glade::geom::Rect;
use glade::layout::gds::ReadCell;
use glade::pdk::Layer;
use glade::units::Nm;
use std::collections::BTreeSet;

const DEVICE_LAYERS: [Layer; 4] = [Layer::Activ, Layer::GatPoly, Layer::Cont, Layer::PolyRes];

fn build(args: &[&str], name: &str) -> ReadCell {
    let folder = scratch(&format!(
        "symmetry_{}",
        args.join("_").replace(['-', '.'], "")
    ));
    let mut command = args.to_vec();
    command.extend_from_slice(&["-o", "out"]);
    let run = glade(&command, &folder);
    assert!(
        run.status.success(),
        "{args:?}: {}",
        String::from_utf8_lossy(&run.stderr)
    );
    read_top(&folder.join(format!("out/{name}.gds")), name)
}

fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect::new(Nm::nm(x0), Nm::nm(y0), Nm::nm(x1), Nm::nm(y1))
}

fn um(text: &str) -> i64 {
    Nm::parse_um(text).unwrap().value()
}

/// The mirror image about the vertical line at x = `axis_doubled` / 2, which
/// stays on the grid for any axis on the half grid.
fn mirrored(rect: &Rect, axis_doubled: i64) -> Rect {
    let flip = |x: Nm| Nm::new(axis_doubled - x.value()).expect("image off the grid");
    Rect::new(flip(rect.x1), rect.y0, flip(rect.x0), rect.y1)
}

fn device_shapes(cell: &ReadCell) -> BTreeSet<(Layer, Rect)> {
    cell.shapes
        .iter()
        .filter(|(layer, _)| DEVICE_LAYERS.contains(layer))
        .cloned()
        .collect()
}

/// Device-layer shapes whose mirror image is not drawn.
fn unmatched(cell: &ReadCell, axis_doubled: i64) -> Vec<(Layer, Rect)> {
    let shapes = device_shapes(cell);
    shapes
        .iter()
        .filter(|(layer, rect)| !shapes.contains(&(*layer, mirrored(rect, axis_doubled))))
        .cloned()
        .collect()
}

#[test]
fn mirror_check_catches_a_moved_shape() {
    let shapes = [
        rect(0, 0, 100, 50),
        rect(300, 0, 400, 50),
        rect(150, 0, 250, 80),
    ];
    let mut cell = ReadCell {
        name: "t".to_string(),
        shapes: shapes.iter().map(|r| (Layer::Activ, *r)).collect(),
        labels: Vec::new(),
        references: Vec::new(),
    };
    assert!(unmatched(&cell, 400).is_empty());
    assert_eq!(unmatched(&cell, 410).len(), 3);
    cell.shapes[1].1 = rect(305, 0, 405, 50);
    assert_eq!(unmatched(&cell, 400).len(), 2);
    cell.shapes[1] = (Layer::GatPoly, rect(300, 0, 400, 50));
    assert_eq!(unmatched(&cell, 400).len(), 2);
    cell.shapes[1] = (Layer::Metal1, rect(300, 0, 400, 50));
    assert_eq!(unmatched(&cell, 400).len(), 1);
}

/// The ABBA row with its dummies is a palindrome, so the fingers, their
/// contacts and the guard ring mirror about the row centre. The vias are not
/// device shapes: a finger whose width exceeds the via's by an odd number of
/// grid steps has one step more beside its via on the right, so the vias
/// then mirror one grid step off.
#[test]
fn rpair_row_mirrors_about_its_centre() {
    for (width, length, fingers, dummies) in [
        ("0.5", "6", 4, 1),
        ("0.505", "6.005", 2, 2),
        ("0.515", "0.505", 6, 0),
        ("0.7", "3.005", 6, 1),
    ] {
        let (fingers_text, dummies_text) = (fingers.to_string(), dummies.to_string());
        let args = [
            "prim",
            "rpair",
            "--w",
            width,
            "--l",
            length,
            "--fingers",
            &fingers_text,
            "--dummies",
            &dummies_text,
        ];
        let cell = build(&args, "rpair");
        let mut bodies = rects(&cell, Layer::PolyRes);
        bodies.sort_by_key(|body| body.x0);
        assert_eq!(bodies.len() as i64, 2 * fingers + 2 * dummies, "{args:?}");

        let (first, last) = (bodies[0], bodies[bodies.len() - 1]);
        let pitch = um(width) + 300;
        let row = pitch * (bodies.len() as i64 - 1) + um(width);
        assert_eq!((last.x1 - first.x0).value(), row, "{args:?}");
        let axis_doubled = first.x0.value() + last.x1.value();

        let ring = rects(&cell, Layer::Activ)
            .into_iter()
            .reduce(|a, b| a.union(&b))
            .unwrap();
        assert_eq!(ring.x0.value() + ring.x1.value(), axis_doubled, "{args:?}");
        let left = unmatched(&cell, axis_doubled);
        assert!(left.is_empty(), "{args:?}: {left:?}");

        let vias: BTreeSet<Rect> = rects(&cell, Layer::Via1).into_iter().collect();
        let shift = Nm::nm((um(width) - 190) % 10);
        for via in &vias {
            let image = mirrored(via, axis_doubled).translate(-shift, Nm::ZERO);
            assert!(vias.contains(&image), "{args:?}: {via:?}");
        }
    }
}

/// The finger order of the mirror is a palindrome, so the row mirrors about
/// the centre of its Activ strip.
#[test]
fn mirror_row_mirrors_about_its_centre() {
    for (width, length, fingers, dummies) in [
        ("1", "0.5", 4, 1),
        ("0.3", "0.13", 8, 2),
        ("2.005", "1", 4, 0),
    ] {
        let cell = mirror_cell(width, length, fingers, dummies);
        let axis_doubled = strip_axis_doubled(&cell, width, length, fingers, dummies);
        let left = unmatched(&cell, axis_doubled);
        assert!(left.is_empty(), "{width} {length}: {left:?}");
    }
}

/// A gate 0.135 um or 0.145 um long exceeds its 0.16 um contact by an odd
/// number of grid steps, so each gate contact has one grid step more poly on
/// its right by design. Only the gate contacts and the poly around them break
/// the symmetry, each by exactly one grid step, and the channels still mirror.
#[test]
fn mirror_gate_contacts_of_an_odd_step_gate_sit_one_step_left() {
    for (width, length, fingers, dummies) in [("0.645", "0.135", 4, 1), ("0.305", "0.145", 4, 3)] {
        let cell = mirror_cell(width, length, fingers, dummies);
        let axis_doubled = strip_axis_doubled(&cell, width, length, fingers, dummies);
        let shapes = device_shapes(&cell);
        let strip = widest_strip(&cell);
        let step = Nm::nm(5);

        let left = unmatched(&cell, axis_doubled);
        for (layer, shape) in &left {
            assert!(matches!(layer, Layer::Cont | Layer::GatPoly), "{layer:?}");
            assert!(
                !shape.overlaps(&strip),
                "{layer:?} {shape:?} on the channel"
            );
            let image = mirrored(shape, axis_doubled).translate(-step, Nm::ZERO);
            assert!(shapes.contains(&(*layer, image)), "{layer:?} {shape:?}");
        }

        // one contact for every gate, dummies included, and the gate head
        let gates = 2 * fingers + 2 * dummies;
        let contacts = left.iter().filter(|(l, _)| *l == Layer::Cont).count();
        assert_eq!(contacts as i64, gates, "{width} {length}");
        assert!(left.iter().any(|(l, _)| *l == Layer::GatPoly), "{left:?}");
    }
}

fn mirror_cell(width: &str, length: &str, fingers: i64, dummies: i64) -> ReadCell {
    let (fingers_text, dummies_text) = (fingers.to_string(), dummies.to_string());
    build(
        &[
            "prim",
            "mirror",
            "--w",
            width,
            "--l",
            length,
            "--fingers",
            &fingers_text,
            "--dummies",
            &dummies_text,
        ],
        "mirror",
    )
}

fn widest_strip(cell: &ReadCell) -> Rect {
    rects(cell, Layer::Activ)
        .into_iter()
        .max_by_key(|r| r.width())
        .unwrap()
}

/// Twice the centre of the channel strip, whose length is checked against
/// the finger pitch: gate, contact and the two gaps between them.
fn strip_axis_doubled(
    cell: &ReadCell,
    width: &str,
    length: &str,
    fingers: i64,
    dummies: i64,
) -> i64 {
    let gap = if um(width) < 300 { 140 } else { 110 };
    let pitch = um(length) + 160 + 2 * gap;
    let count = 2 * fingers + 2 * dummies;
    let strip = rects(cell, Layer::Activ)
        .into_iter()
        .filter(|r| r.height().value() == um(width))
        .max_by_key(|r| r.width())
        .unwrap();
    assert_eq!(
        strip.width().value(),
        pitch * count + 300,
        "{width} {length}"
    );
    strip.x0.value() + strip.x1.value()
}

/// The second inverter is the first mirrored about the middle of the Activ
/// gap between their drains.
#[test]
fn inverter_pair_mirrors_about_the_drain_gap() {
    for (wn, wp) in [
        ("0.3", "0.6"),
        ("1", "2.005"),
        ("0.6", "0.3"),
        ("0.305", "4.995"),
    ] {
        let cell = build(
            &["prim", "inverter-pair", "--wn", wn, "--wp", wp],
            "inverter_pair",
        );
        let mut nmos: Vec<Rect> = rects(&cell, Layer::Activ)
            .into_iter()
            .filter(|r| r.height().value() == um(wn) && r.width() == Nm::nm(810))
            .collect();
        nmos.sort_by_key(|r| r.x0);
        assert_eq!(nmos.len(), 2, "{wn} {wp}");
        assert_eq!(
            (nmos[1].x0 - nmos[0].x1).value(),
            210,
            "Act.b between the drains"
        );
        let axis_doubled = nmos[0].x1.value() + nmos[1].x0.value();
        assert_eq!(nmos[0].x0.value() + nmos[1].x1.value(), axis_doubled);
        let left = unmatched(&cell, axis_doubled);
        assert!(left.is_empty(), "{wn} {wp}: {left:?}");
    }
}
