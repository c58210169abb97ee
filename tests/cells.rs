mod common;

use common::*;
use glade::geom::Rect;
use glade::pdk::Layer;
use glade::units::Nm;
use std::collections::BTreeSet;

static RUNS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);

fn build(args: &[&str], name: &str) -> glade::layout::gds::ReadCell {
    let run = RUNS.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let folder = scratch(&format!("cells_{run}"));
    let mut command = args.to_vec();
    command.extend_from_slice(&["-o", "out"]);
    let run = glade(&command, &folder);
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    read_flat(&folder.join(format!("out/{name}.gds")), name)
}

fn mirrored(rect: &Rect, axis_doubled: i64) -> Rect {
    let flip = |x: Nm| Nm::new(axis_doubled - x.value()).unwrap();
    Rect::new(flip(rect.x1), rect.y0, flip(rect.x0), rect.y1)
}

/// Shapes whose mirror image about the cell's vertical centre line is missing.
fn unmatched(cell: &glade::layout::gds::ReadCell, skip: &[Layer]) -> Vec<(Layer, Rect)> {
    let shapes: Vec<(Layer, Rect)> = cell
        .shapes
        .iter()
        .filter(|(l, _)| !skip.contains(l))
        .cloned()
        .collect();
    let bbox = shapes
        .iter()
        .skip(1)
        .fold(shapes[0].1, |a, (_, r)| a.union(r));
    let axis_doubled = bbox.x0.value() + bbox.x1.value();
    let set: BTreeSet<(Layer, Rect)> = shapes.iter().cloned().collect();
    shapes
        .into_iter()
        .filter(|(layer, rect)| !set.contains(&(*layer, mirrored(rect, axis_doubled))))
        .collect()
}

/// Heights of every crossing of a poly finger over Activ, that is the
/// channel widths, sorted.
fn channel_widths(cell: &glade::layout::gds::ReadCell) -> Vec<i64> {
    let poly = rects(cell, Layer::GatPoly);
    let activ = rects(cell, Layer::Activ);
    let mut widths = Vec::new();
    for finger in poly.iter().filter(|p| p.height() > p.width()) {
        for region in &activ {
            if finger.overlaps(region) && region.x0 <= finger.x0 && region.x1 >= finger.x1 {
                widths.push(region.height().value());
            }
        }
    }
    widths.sort();
    widths
}

#[test]
fn delay_cell_channels_have_the_requested_widths() {
    let cell = build(
        &[
            "prim", "delay", "--wn", "0.3", "--wp", "0.6", "--wn-aux", "0.15", "--wp-aux", "0.3",
        ],
        "delay_cell",
    );
    assert_eq!(
        channel_widths(&cell),
        vec![150, 150, 300, 300, 300, 300, 600, 600]
    );
    let cell = build(
        &[
            "prim", "delay", "--wn", "0.6", "--wp", "1.2", "--wn-aux", "0.3", "--wp-aux", "0.6",
        ],
        "delay_cell",
    );
    assert_eq!(
        channel_widths(&cell),
        vec![300, 300, 600, 600, 600, 600, 1200, 1200]
    );
    // the 4x size: two fingers in each inverter
    let cell = build(
        &[
            "prim", "delay", "--wn", "1.2", "--wp", "2.4", "--wn-aux", "0.6", "--wp-aux", "1.2",
            "--name", "delay_cell_x4",
        ],
        "delay_cell_x4",
    );
    let mut expected = vec![300; 4];
    expected.extend([600; 8]);
    expected.extend([1200; 4]);
    assert_eq!(channel_widths(&cell), expected);
}

#[test]
fn inverter_pair_is_mirror_symmetric() {
    for (wn, wp) in [("0.3", "0.6"), ("1", "2.005")] {
        let cell = build(
            &["prim", "inverter-pair", "--wn", wn, "--wp", wp],
            "inverter_pair",
        );
        let left = unmatched(&cell, &[]);
        assert!(left.is_empty(), "{left:?}");
        let widths = channel_widths(&cell);
        assert_eq!(widths.len(), 4);
        let (n, p) = (
            Nm::parse_um(wn).unwrap().value(),
            Nm::parse_um(wp).unwrap().value(),
        );
        let mut expected = vec![n, n, p, p];
        expected.sort();
        assert_eq!(widths, expected);
    }
}

#[test]
fn mirror_devices_share_the_row_centre() {
    let cell = build(
        &[
            "prim",
            "mirror",
            "--w",
            "1",
            "--l",
            "0.5",
            "--fingers",
            "4",
            "--dummies",
            "1",
        ],
        "mirror",
    );
    let activ = rects(&cell, Layer::Activ);
    let row = activ.iter().max_by_key(|r| r.y1).unwrap();
    let centre = row.x0.value() + row.x1.value();
    let fingers: Vec<Rect> = rects(&cell, Layer::GatPoly)
        .into_iter()
        .filter(|p| p.height() > p.width())
        .collect();
    assert_eq!(fingers.len(), 10);
    // output drains carry the vias, reference drains run into the gate bar
    let vias = rects(&cell, Layer::Via1);
    assert_eq!(vias.len(), 2);
    let via_sum: i64 = vias.iter().map(|v| v.x0.value() + v.x1.value()).sum();
    assert_eq!(via_sum, centre * vias.len() as i64);
    let bar = cell
        .labels
        .iter()
        .find(|l| l.1 == "iref")
        .map(|l| {
            rects(&cell, Layer::Metal1)
                .into_iter()
                .find(|m| {
                    m.x0.value() <= l.2
                        && l.2 <= m.x1.value()
                        && m.y0.value() <= l.3
                        && l.3 <= m.y1.value()
                })
                .unwrap()
        })
        .unwrap();
    let reference: Vec<Rect> = rects(&cell, Layer::Metal1)
        .into_iter()
        .filter(|m| m.y1 == bar.y0 && m.width() == Nm::nm(160))
        .collect();
    assert_eq!(reference.len(), 2);
    let sum: i64 = reference.iter().map(|m| m.x0.value() + m.x1.value()).sum();
    assert_eq!(sum, centre * 2);
    // dummies at both ends turn their gates down to vss
    let low: Vec<&Rect> = fingers
        .iter()
        .filter(|f| f.y0 < row.y0 - Nm::nm(200))
        .collect();
    assert_eq!(low.len(), 2);
    assert!(low.iter().all(
        |f| f.x1 < fingers.iter().map(|g| g.x0).min().unwrap() + Nm::nm(600)
            || f.x0 > fingers.iter().map(|g| g.x1).max().unwrap() - Nm::nm(600)
    ));
}
