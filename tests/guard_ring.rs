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

/// Stand-in for the lvs of guard_p: one closed Activ and Metal1 loop, pSD over
/// all of it, contacts on every side and the vss port on the ring metal.
#[test]
fn guard_p_is_one_closed_ring_on_vss() {
    let folder = scratch("guard_p_closed");
    for (w, h) in [("5", "5"), ("1", "3.005"), ("20.005", "7")] {
        let run = glade(
            &[
                "prim", "guard", "--kind", "p", "--w", w, "--h", h, "-o", "guard",
            ],
            &folder,
        );
        assert!(
            run.status.success(),
            "{}",
            String::from_utf8_lossy(&run.stderr)
        );
        let cell = read_top(&folder.join("guard/guard_p.gds"), "guard_p");
        let activ = rects(&cell, Layer::Activ);
        let metal = rects(&cell, Layer::Metal1);
        let bbox = activ.iter().skip(1).fold(activ[0], |a, r| a.union(r));
        let (cx, cy) = bbox.centre_doubled();
        let centre = (cx / 2, cy / 2);
        assert!(encloses(&activ, centre), "activ ring open for {w} x {h}");
        assert!(encloses(&metal, centre), "metal ring open for {w} x {h}");
        assert_eq!(groups(&activ).len(), 1);
        assert_eq!(groups(&metal).len(), 1);
        let implant = rects(&cell, Layer::PSd);
        for shape in &activ {
            assert!(
                implant.iter().any(|p| p.contains(shape)),
                "activ outside pSD"
            );
        }
        let contacts = rects(&cell, Layer::Cont);
        for side in &activ {
            assert!(
                contacts.iter().any(|c| side.contains(c)),
                "a side without contacts"
            );
        }
        let opening = Rect::new(
            Nm::new(bbox.x0.value() + 360).unwrap(),
            Nm::new(bbox.y0.value() + 360).unwrap(),
            Nm::new(bbox.x1.value() - 360).unwrap(),
            Nm::new(bbox.y1.value() - 360).unwrap(),
        );
        assert_eq!(opening.width(), Nm::parse_um(w).unwrap());
        assert_eq!(opening.height(), Nm::parse_um(h).unwrap());
        let labels: Vec<_> = cell
            .labels
            .iter()
            .filter(|l| l.0 == Layer::Metal1Text)
            .collect();
        assert_eq!(labels.len(), 1);
        assert_eq!(labels[0].1, "vss");
        let (x, y) = (labels[0].2, labels[0].3);
        assert!(metal.iter().any(|m| m.x0.value() <= x
            && x <= m.x1.value()
            && m.y0.value() <= y
            && y <= m.y1.value()));
    }
}

/// Stand-in for the lvs of guard_n: the n+ ring and its NWell each close,
/// the NWell covers the tap by NW.e and the vdd port sits on the ring metal.
#[test]
fn guard_n_is_one_closed_ring_on_vdd() {
    let folder = scratch("guard_n_closed");
    for (w, h) in [("5", "5"), ("1.1", "3.005")] {
        let run = glade(
            &[
                "prim", "guard", "--kind", "n", "--w", w, "--h", h, "-o", "guard",
            ],
            &folder,
        );
        assert!(
            run.status.success(),
            "{}",
            String::from_utf8_lossy(&run.stderr)
        );
        let cell = read_top(&folder.join("guard/guard_n.gds"), "guard_n");
        let activ = rects(&cell, Layer::Activ);
        let well = rects(&cell, Layer::NWell);
        let metal = rects(&cell, Layer::Metal1);
        let bbox = activ.iter().skip(1).fold(activ[0], |a, r| a.union(r));
        let (cx, cy) = bbox.centre_doubled();
        let centre = (cx / 2, cy / 2);
        assert!(encloses(&activ, centre));
        assert!(encloses(&metal, centre));
        assert!(encloses(&well, centre), "nwell ring open for {w} x {h}");
        assert!(
            rects(&cell, Layer::PSd).is_empty(),
            "an n+ ring holds no pSD"
        );
        for side in &activ {
            assert!(
                well.iter().any(|n| n.contains(&side.grow(Nm::nm(240)))),
                "NW.e"
            );
            assert!(rects(&cell, Layer::Cont).iter().any(|c| side.contains(c)));
        }
        let labels: Vec<_> = cell
            .labels
            .iter()
            .filter(|l| l.0 == Layer::Metal1Text)
            .collect();
        assert_eq!(labels.len(), 1);
        assert_eq!(labels[0].1, "vdd");
    }
}
