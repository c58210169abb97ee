mod common;

use common::*;
use glade::geom::Rect;
use glade::pdk::Layer;
use glade::units::Nm;

fn nm(v: i64) -> Nm {
    Nm::nm(v)
}

#[test]
fn flood_check_sees_a_gap() {
    let ring = vec![
        Rect::new(nm(0), nm(0), nm(1000), nm(100)),
        Rect::new(nm(0), nm(900), nm(1000), nm(1000)),
        Rect::new(nm(0), nm(0), nm(100), nm(1000)),
        Rect::new(nm(900), nm(0), nm(1000), nm(1000)),
    ];
    assert!(encloses(&ring, (500, 500)));
    let mut open = ring.clone();
    open[3] = Rect::new(nm(900), nm(0), nm(1000), nm(895));
    assert!(!encloses(&open, (500, 500)));
    let mut corner = ring.clone();
    corner[1] = Rect::new(nm(0), nm(900), nm(895), nm(1000));
    corner[3] = Rect::new(nm(900), nm(0), nm(1000), nm(895));
    assert!(!encloses(&corner, (500, 500)));
    assert!(!encloses(&[], (500, 500)));
}

struct Ring {
    cell: glade::layout::gds::ReadCell,
    activ: Vec<Rect>,
    centre: (i64, i64),
}

/// Builds a ring and checks what both kinds share: Activ and Metal1 each one
/// closed loop, contacts on every side, the opening as asked, and one label
/// of the port on the ring metal.
fn closed_ring(folder: &std::path::Path, kind: &str, w: &str, h: &str, port: &str) -> Ring {
    let run = glade(
        &[
            "prim", "guard", "--kind", kind, "--w", w, "--h", h, "-o", "guard",
        ],
        folder,
    );
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    let name = format!("guard_{kind}");
    let cell = read_flat(&folder.join(format!("guard/{name}.gds")), &name);
    let activ = rects(&cell, Layer::Activ);
    let metal = rects(&cell, Layer::Metal1);
    let outer = activ.iter().skip(1).fold(activ[0], |a, r| a.union(r));
    let (cx, cy) = outer.centre_doubled();
    let centre = (cx / 2, cy / 2);
    assert!(encloses(&activ, centre), "activ ring open for {w} x {h}");
    assert!(encloses(&metal, centre), "metal ring open for {w} x {h}");
    assert_eq!(groups(&activ).len(), 1);
    assert_eq!(groups(&metal).len(), 1);
    let contacts = rects(&cell, Layer::Cont);
    for side in &activ {
        assert!(
            contacts.iter().any(|c| side.contains(c)),
            "a side without contacts"
        );
    }
    let ring = Nm::nm(360);
    assert_eq!(outer.width() - ring * 2, Nm::parse_um(w).unwrap());
    assert_eq!(outer.height() - ring * 2, Nm::parse_um(h).unwrap());
    let labels: Vec<_> = cell
        .labels
        .iter()
        .filter(|l| l.0 == Layer::Metal1Text)
        .collect();
    assert_eq!(labels.len(), 1);
    assert_eq!(labels[0].1, port);
    let (x, y) = (labels[0].2, labels[0].3);
    assert!(metal
        .iter()
        .any(|m| m.x0.value() <= x && x <= m.x1.value() && m.y0.value() <= y && y <= m.y1.value()));
    Ring {
        cell,
        activ,
        centre,
    }
}

/// Stand-in for the lvs of guard_p: the ring closes, and pSD covers its Activ.
#[test]
fn guard_p_is_one_closed_ring_on_vss() {
    let folder = scratch("guard_p_closed");
    for (w, h) in [("5", "5"), ("1", "3.005"), ("20.005", "7")] {
        let ring = closed_ring(&folder, "p", w, h, "vss");
        let implant = rects(&ring.cell, Layer::PSd);
        for shape in &ring.activ {
            assert!(
                implant.iter().any(|p| p.contains(shape)),
                "activ outside pSD"
            );
        }
        assert!(rects(&ring.cell, Layer::NWell).is_empty());
    }
}

/// Stand-in for the lvs of guard_n: the ring and its NWell each close, and
/// the NWell covers the tap by NW.e.
#[test]
fn guard_n_is_one_closed_ring_on_vdd() {
    let folder = scratch("guard_n_closed");
    for (w, h) in [("5", "5"), ("1.1", "3.005")] {
        let ring = closed_ring(&folder, "n", w, h, "vdd");
        let well = rects(&ring.cell, Layer::NWell);
        assert!(
            encloses(&well, ring.centre),
            "nwell ring open for {w} x {h}"
        );
        assert!(
            rects(&ring.cell, Layer::PSd).is_empty(),
            "an n+ ring holds no pSD"
        );
        for side in &ring.activ {
            assert!(
                well.iter().any(|n| n.contains(&side.grow(Nm::nm(240)))),
                "NW.e"
            );
        }
    }
}
