mod common;
mod every_cell;

use common::scratch;
use every_cell::covered;
use glade::block::delay::{self, Params};
use glade::geom::{Orientation, Rect, Transform};
use glade::layout::gds::{self, ReadCell};
use glade::layout::{Cell, Shape};
use glade::pdk::Layer;
use glade::units::Nm;
use std::collections::BTreeMap;

const EXAMPLE: [i64; 4] = [300, 600, 150, 300];
const X4: [i64; 4] = [1200, 2400, 600, 1200];

/// Sizes with one to four fingers in each inverter, narrow and wide
/// auxiliary devices, and widths off the 10 nm grid.
fn sizes() -> Vec<[i64; 4]> {
    let mut sizes = vec![
        EXAMPLE,
        X4,
        [600, 1200, 300, 600],
        [300, 300, 300, 300],
        [1005, 2010, 295, 150],
        [1200, 3000, 600, 600],
        [1200, 1500, 600, 600],
        [2400, 4800, 2400, 4800],
        [500, 700, 250, 350],
        [1200, 2400, 150, 150],
        [2400, 1200, 150, 150],
    ];
    for wn in (300..=2400).step_by(300) {
        sizes.push([wn, 2 * wn, wn / 2, wn]);
        sizes.push([wn, wn, wn, wn]);
    }
    sizes
}

fn params(size: [i64; 4]) -> Params {
    let [wn, wp, wn_aux, wp_aux] = size.map(Nm::nm);
    Params::new(delay::CELL, wn, wp, wn_aux, wp_aux)
        .unwrap_or_else(|e| panic!("{size:?} is refused: {e}"))
}

fn drawn(size: [i64; 4]) -> Cell {
    delay::layout(&params(size)).top().expect("one cell").clone()
}

fn boundary(cell: &Cell) -> Rect {
    cell.boundary.expect("the delay cell has a boundary")
}

fn pin(cell: &Cell, name: &str) -> Rect {
    let pins: Vec<Rect> = cell.pins.iter().filter(|p| p.name == name).map(|p| p.rect).collect();
    assert_eq!(pins.len(), 1, "{name}: {pins:?}");
    pins[0]
}

#[test]
fn inputs_and_outputs_face_each_other_on_the_same_tracks() {
    for size in sizes() {
        let cell = drawn(size);
        let edge = boundary(&cell);
        assert_eq!((edge.x0, edge.y0), (Nm::ZERO, Nm::ZERO), "{size:?}");
        for (input, output) in [("inp", "outp"), ("inn", "outn")] {
            let (input, output) = (pin(&cell, input), pin(&cell, output));
            assert_eq!((input.y0, input.y1), (output.y0, output.y1), "{size:?}");
            assert_eq!(input.width(), output.width(), "{size:?}");
            assert_eq!(input.centre_doubled().0, 0, "{size:?}: input off the left edge");
            assert_eq!(output.centre_doubled().0, 2 * edge.x1.value(), "{size:?}");
        }
        assert_ne!(pin(&cell, "inp").y0, pin(&cell, "inn").y0, "{size:?}");
    }
}

#[test]
fn pitch_and_height_are_whole_10nm_steps() {
    for size in sizes() {
        let cell = drawn(size);
        let edge = boundary(&cell);
        let plan = delay::plan(&params(size));
        assert_eq!(edge.width(), plan.width, "{size:?}");
        assert_eq!(plan.width, plan.half * 2, "{size:?}");
        assert_eq!(edge.width().value() % 10, 0, "{size:?}: width {}", edge.width());
        assert_eq!(edge.height().value() % 10, 0, "{size:?}: height {}", edge.height());
        assert_eq!(plan.half.value() % delay::PITCH.value(), 0, "{size:?}");
    }
}

/// Shapes of one half that are not shared with the other: everything
/// narrower than a half on the device layers and the drain metal.
fn half_shapes(cell: &Cell, from: Nm, to: Nm) -> Vec<(Layer, Rect)> {
    let half = to - from;
    let mut shapes: Vec<(Layer, Rect)> = cell
        .shapes
        .iter()
        .filter(|s| {
            matches!(
                s.layer,
                Layer::Activ | Layer::GatPoly | Layer::Cont | Layer::Metal1 | Layer::Metal3
            )
        })
        .filter(|s| s.rect.width() < half)
        .filter(|s| {
            let doubled = s.rect.centre_doubled().0;
            2 * from.value() <= doubled && doubled < 2 * to.value()
        })
        .map(|s| (s.layer, s.rect.translate(-from, Nm::ZERO)))
        .collect();
    shapes.sort();
    shapes
}

#[test]
fn halves_are_translations_of_each_other() {
    for size in sizes() {
        let cell = drawn(size);
        let half = delay::plan(&params(size)).half;
        let first = half_shapes(&cell, Nm::ZERO, half);
        let second = half_shapes(&cell, half, half * 2);
        assert!(first.len() > 20, "{size:?}: {} shapes", first.len());
        assert_eq!(first, second, "{size:?}");
    }
}

#[test]
fn half_shapes_tell_a_mirrored_half_from_a_translated_one() {
    let cell = drawn(EXAMPLE);
    let half = delay::plan(&params(EXAMPLE)).half;
    let mut mirrored = cell.clone();
    for shape in mirrored.shapes.iter_mut() {
        let centre = shape.rect.centre_doubled().0;
        if half.value() * 2 <= centre && centre < half.value() * 4 {
            let flip = |x: Nm| half * 3 - x;
            shape.rect = Rect::new(flip(shape.rect.x0), shape.rect.y0, flip(shape.rect.x1), shape.rect.y1);
        }
    }
    assert_ne!(half_shapes(&mirrored, Nm::ZERO, half), half_shapes(&mirrored, half, half * 2));
}

/// Area covered by the union of the rectangles.
fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<Nm> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let mut area = 0;
    for x in xs.windows(2) {
        for y in ys.windows(2) {
            let inside = rects
                .iter()
                .any(|r| r.x0 <= x[0] && x[1] <= r.x1 && r.y0 <= y[0] && y[1] <= r.y1);
            if inside {
                area += (x[1] - x[0]).value() * (y[1] - y[0]).value();
            }
        }
    }
    area
}

/// Metal of one stage net by layer: the output's shapes in this cell and
/// the input's in the next one, placed a pitch to the right.
fn stage_metal(cell: &Cell, output: &str, input: &str) -> BTreeMap<Layer, i64> {
    let width = boundary(cell).width();
    let mut by_layer: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    let tagged = |shape: &Shape, net: &str| shape.net.as_deref() == Some(net);
    for shape in &cell.shapes {
        if tagged(shape, output) {
            by_layer.entry(shape.layer).or_default().push(shape.rect);
        }
        if tagged(shape, input) {
            by_layer
                .entry(shape.layer)
                .or_default()
                .push(shape.rect.translate(width, Nm::ZERO));
        }
    }
    by_layer
        .into_iter()
        .map(|(layer, rects)| (layer, union_area(&rects)))
        .collect()
}

#[test]
fn both_stage_nets_carry_the_same_metal() {
    for size in sizes() {
        let cell = drawn(size);
        let p = stage_metal(&cell, "outp", "inp");
        let n = stage_metal(&cell, "outn", "inn");
        for layer in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
            assert!(p.get(&layer).copied().unwrap_or(0) > 0, "{size:?}: no {layer:?}");
        }
        assert_eq!(p, n, "{size:?}");
    }
}

#[test]
fn union_area_counts_overlaps_once() {
    let nm = Nm::nm;
    let a = Rect::new(nm(0), nm(0), nm(100), nm(100));
    let b = Rect::new(nm(50), nm(50), nm(150), nm(150));
    let c = Rect::new(nm(200), nm(0), nm(210), nm(10));
    assert_eq!(union_area(&[a]), 10_000);
    assert_eq!(union_area(&[a, b]), 17_500);
    assert_eq!(union_area(&[b, a, c]), 17_600);
    assert_eq!(union_area(&[a, a]), 10_000);
    assert_eq!(union_area(&[]), 0);
}

/// Each reference of a read-back tile: its transform, its boundary and the
/// shapes of its cell, in the tile's frame.
type Placed = (Transform, Rect, Vec<(Layer, Rect)>);

fn placed(cells: &[ReadCell], top: &str, boundary: Rect) -> Vec<Placed> {
    let tile = cells.iter().find(|c| c.name == top).expect("the tile");
    tile.references
        .iter()
        .map(|reference| {
            let child = gds::flatten(cells, &reference.name).expect("the cell flattens");
            let shapes = child
                .shapes
                .iter()
                .map(|(layer, rect)| (*layer, rect.transform(&reference.transform)))
                .collect();
            (reference.transform, boundary.transform(&reference.transform), shapes)
        })
        .collect()
}

/// Shapes of `layers` that cross into `other`, clipped to it.
fn overhang(shapes: &[(Layer, Rect)], layer: Layer, other: &Rect) -> Vec<Rect> {
    shapes
        .iter()
        .filter(|(l, _)| *l == layer)
        .filter_map(|(_, rect)| rect.intersection(other))
        .collect()
}

fn covered_by(pieces: &[Rect], shapes: &[(Layer, Rect)], layer: Layer) -> bool {
    let cover: Vec<Rect> = shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect();
    pieces.iter().all(|piece| covered(piece, &cover))
}

#[test]
fn coverage_needs_every_part_of_every_piece() {
    let nm = Nm::nm;
    let piece = [Rect::new(nm(0), nm(0), nm(100), nm(100))];
    let halves = [
        (Layer::NWell, Rect::new(nm(0), nm(0), nm(100), nm(60))),
        (Layer::NWell, Rect::new(nm(-20), nm(50), nm(100), nm(120))),
    ];
    assert!(covered_by(&piece, &halves, Layer::NWell));
    assert!(!covered_by(&piece, &halves[..1], Layer::NWell));
    assert!(!covered_by(&piece, &halves[1..], Layer::NWell));
    assert!(!covered_by(&piece, &halves, Layer::PSd));
    assert!(covered_by(&[], &halves, Layer::PSd));
}

/// Rails, wells, implants, tap diffusion and tap contacts that one cell
/// draws past a shared edge lie exactly on the neighbour's own.
fn abutment_problems(size: [i64; 4]) -> Vec<String> {
    let params = params(size);
    let library = delay::tile(&params).expect("the tile builds");
    let top = library.top().expect("the tile").name.clone();
    let folder = scratch(&format!("delay_tile_{}", size.map(|w| w.to_string()).join("_")));
    let path = folder.join(format!("{top}.gds"));
    gds::write(&library, &path).expect("the tile writes");
    let cells = gds::read(&path).expect("the tile reads back");
    let cell_boundary = library.cell(delay::CELL).and_then(|c| c.boundary).expect("a boundary");
    let placed = placed(&cells, &top, cell_boundary);
    // Metal1 is judged on the rails alone, which run the whole width
    let width = cell_boundary.width();
    let find = |name: &str| -> (Rect, Vec<(Layer, Rect)>) {
        let transform = transform_of(&library, name);
        let (_, boundary, shapes) = placed
            .iter()
            .find(|(t, _, _)| *t == transform)
            .unwrap_or_else(|| panic!("instance {name} in the read-back tile"));
        let kept = shapes
            .iter()
            .filter(|(l, r)| *l != Layer::Metal1 || r.width() >= width)
            .copied()
            .collect();
        (*boundary, kept)
    };
    let mut problems = Vec::new();
    for (left, right) in [("a", "b"), ("c", "d"), ("a", "c"), ("b", "d")] {
        let ((box_a, shapes_a), (box_b, shapes_b)) = (find(left), find(right));
        assert!(box_a.intersection(&box_b).is_none(), "{left} and {right} overlap");
        for layer in [Layer::Metal1, Layer::NWell, Layer::PSd, Layer::Activ, Layer::Cont] {
            if !covered_by(&overhang(&shapes_a, layer, &box_b), &shapes_b, layer)
                || !covered_by(&overhang(&shapes_b, layer, &box_a), &shapes_a, layer)
            {
                problems.push(format!("{size:?}: {layer:?} between {left} and {right}"));
            }
        }
    }
    problems
}

fn transform_of(library: &glade::layout::Library, name: &str) -> Transform {
    library
        .top()
        .and_then(|t| t.instance(name))
        .map(|i| i.transform)
        .unwrap_or_else(|| panic!("instance {name}"))
}

#[test]
fn abutting_rails_and_wells_overlap_exactly() {
    for size in [EXAMPLE, X4, [2400, 4800, 2400, 4800]] {
        let problems = abutment_problems(size);
        assert!(problems.is_empty(), "{problems:#?}");
    }
}

#[test]
fn the_tile_places_rows_side_by_side_and_flipped() {
    let params = params(EXAMPLE);
    let library = delay::tile(&params).unwrap();
    let edge = boundary(library.cell(delay::CELL).unwrap());
    let (width, height) = (edge.width(), edge.height());
    let expected = [
        ("a", Orientation::R0, Nm::ZERO, Nm::ZERO),
        ("b", Orientation::R0, width, Nm::ZERO),
        ("c", Orientation::MX, Nm::ZERO, height * 2),
        ("d", Orientation::MX, width, height * 2),
    ];
    for (name, orientation, x, y) in expected {
        let transform = transform_of(&library, name);
        assert_eq!(transform.orientation, orientation, "{name}");
        assert_eq!((transform.offset.x, transform.offset.y), (x, y), "{name}");
    }
    // the flipped row shares the vdd rail on the first row's top edge
    let c = library.top().unwrap().instance("c").unwrap().boundary().unwrap();
    assert_eq!((c.y0, c.y1), (height, height * 2));
}
