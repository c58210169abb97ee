mod common;

use common::*;
use glade::geom::Rect;
use glade::pdk::Layer;

struct Finger {
    body: Rect,
    top: Option<String>,
    bottom: Option<String>,
}

/// Each finger with the net of the rail that a via joins at each end, found
/// from the GDS alone.
fn fingers(folder: &std::path::Path, args: &[&str]) -> (Vec<Finger>, Vec<Rect>) {
    let mut command = vec!["prim", "rpair"];
    command.extend_from_slice(args);
    command.extend_from_slice(&["-o", "rpair"]);
    let run = glade(&command, folder);
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    let cell = read_flat(&folder.join("rpair/rpair.gds"), "rpair");
    let rails: Vec<(Rect, String)> = rects(&cell, Layer::Metal2)
        .into_iter()
        .map(|rail| {
            let label = cell
                .labels
                .iter()
                .find(|(layer, _, x, y)| {
                    *layer == Layer::Metal2Text
                        && rail.x0.value() <= *x
                        && *x <= rail.x1.value()
                        && rail.y0.value() <= *y
                        && *y <= rail.y1.value()
                })
                .expect("every rail is labelled");
            (rail, label.1.clone())
        })
        .collect();
    let vias = rects(&cell, Layer::Via1);
    let mut bodies = rects(&cell, Layer::PolyRes);
    bodies.sort_by_key(|r| r.x0);
    let net_at = |body: &Rect, above: bool| {
        let hits: Vec<String> = vias
            .iter()
            .filter(|v| v.x0 >= body.x0 && v.x1 <= body.x1)
            .filter(|v| {
                if above {
                    v.y0 >= body.y1
                } else {
                    v.y1 <= body.y0
                }
            })
            .map(|v| {
                rails
                    .iter()
                    .find(|(rail, _)| rail.contains(v))
                    .map(|(_, net)| net.clone())
                    .expect("every via lands on a rail")
            })
            .collect();
        assert!(
            hits.len() <= 1,
            "finger with {} vias at one end",
            hits.len()
        );
        hits.into_iter().next()
    };
    let found = bodies
        .iter()
        .map(|body| Finger {
            body: *body,
            top: net_at(body, true),
            bottom: net_at(body, false),
        })
        .collect();
    (found, rects(&cell, Layer::Metal1))
}

fn check_row(args: &[&str], fingers_each: usize, dummies: usize) {
    let folder = scratch(&format!("rpair_{}", args.join("_").replace(['-', '.'], "")));
    let (row, metal) = fingers(&folder, args);
    assert_eq!(row.len(), 2 * fingers_each + 2 * dummies, "finger count");

    // one length, one width and one pitch
    let first = &row[0];
    for finger in &row {
        assert_eq!(finger.body.height(), first.body.height());
        assert_eq!(finger.body.width(), first.body.width());
        assert_eq!(finger.body.y0, first.body.y0);
    }
    let pitches: Vec<i64> = row
        .windows(2)
        .map(|w| (w[1].body.x0 - w[0].body.x0).value())
        .collect();
    assert!(pitches.iter().all(|p| *p == pitches[0]), "{pitches:?}");

    // dummies at both ends, with no rail
    for index in (0..dummies).chain(row.len() - dummies..row.len()) {
        assert!(
            row[index].top.is_none() && row[index].bottom.is_none(),
            "finger {index} is not a dummy"
        );
    }
    let ring = metal.iter().fold(metal[0], |a, r| a.union(r));
    let ends: &[usize] = if dummies > 0 {
        &[0, row.len() - 1]
    } else {
        &[]
    };
    for &index in ends {
        let body = row[index].body;
        assert!(
            metal.iter().any(|m| m.x0 >= body.x0
                && m.x1 <= body.x1
                && (m.y0 < ring.y0 + glade::units::Nm::nm(400))),
            "dummy {index} not strapped to the ring"
        );
    }

    // every active finger joins its own two rails
    let mut centres: std::collections::BTreeMap<&str, (i64, i64, usize)> = Default::default();
    for finger in &row[dummies..row.len() - dummies] {
        let kind = match (finger.top.as_deref(), finger.bottom.as_deref()) {
            (Some("a1"), Some("a2")) => "a",
            (Some("b1"), Some("b2")) => "b",
            other => panic!("finger joins {other:?}"),
        };
        let (x, y) = finger.body.centre_doubled();
        let entry = centres.entry(kind).or_default();
        entry.0 += x;
        entry.1 += y;
        entry.2 += 1;
    }
    let (a, b) = (centres["a"], centres["b"]);
    assert_eq!(a.2, fingers_each);
    assert_eq!(b.2, fingers_each);
    assert_eq!((a.0, a.1), (b.0, b.1), "centroids of A and B differ");
    let row_centre = row.first().unwrap().body.x0.value() + row.last().unwrap().body.x1.value();
    assert_eq!(
        a.0,
        row_centre * fingers_each as i64,
        "centroid off the row centre"
    );
}

#[test]
fn example_row() {
    check_row(
        &[
            "--dev",
            "rppd",
            "--w",
            "0.5",
            "--l",
            "6",
            "--fingers",
            "4",
            "--dummies",
            "1",
        ],
        4,
        1,
    );
}

#[test]
fn other_rows() {
    check_row(&["--fingers", "2", "--dummies", "2"], 2, 2);
    check_row(
        &[
            "--fingers",
            "6",
            "--dummies",
            "1",
            "--w",
            "0.7",
            "--l",
            "3.005",
        ],
        6,
        1,
    );
    check_row(&["--fingers", "2", "--dummies", "0"], 2, 0);
}

#[test]
fn resistors_sit_inside_a_closed_ring() {
    let folder = scratch("rpair_ring");
    let (row, _) = fingers(&folder, &[]);
    let cell = read_flat(&folder.join("rpair/rpair.gds"), "rpair");
    let activ = rects(&cell, Layer::Activ);
    for finger in &row {
        let (x, y) = finger.body.centre_doubled();
        assert!(encloses(&activ, (x / 2, y / 2)));
    }
    assert_eq!(groups(&activ).len(), 1);
}
