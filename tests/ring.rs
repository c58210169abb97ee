mod common;
mod every_cell;

use common::{scratch, touches};
use every_cell::{gds_pins, GdsPin};
use gds21::{GdsElement, GdsLibrary, GdsPoint};
use glade::block::ring::{self, Params};
use glade::geom::{Orientation, Rect};
use glade::layout::gds::{self, ReadCell};
use glade::netlist::{Subckt, Target};
use glade::pdk::Layer;
use glade::units::Nm;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const EXAMPLE: [i64; 4] = [300, 600, 150, 300];
const X4: [i64; 4] = [1200, 2400, 600, 1200];
const RINGS: [(i64, [i64; 4]); 4] = [(5, EXAMPLE), (15, EXAMPLE), (31, EXAMPLE), (15, X4)];

/// How far a wire segment runs past the via or pin centre at each end.
const WIRE_END: Nm = Nm::nm(145);

fn params(stages: i64, size: [i64; 4]) -> Params {
    let [wn, wp, wn_aux, wp_aux] = size.map(Nm::nm);
    Params::new(ring::CELL, stages, wn, wp, wn_aux, wp_aux)
        .unwrap_or_else(|e| panic!("{stages} stages at {size:?} are refused: {e}"))
}

/// The GDS that the library writes, in a folder of its own for each test.
fn written(test: &str, stages: i64, size: [i64; 4]) -> (Params, PathBuf) {
    let params = params(stages, size);
    let sizes = size.map(|w| w.to_string()).join("_");
    let folder = scratch(&format!("ring_{test}_{stages}_{sizes}"));
    let path = folder.join(format!("{}.gds", params.name));
    gds::write(&ring::layout(&params), &path).expect("the ring writes");
    (params, path)
}

fn read(path: &Path) -> Vec<ReadCell> {
    gds::read(path).unwrap_or_else(|e| panic!("{e}"))
}

fn top<'a>(cells: &'a [ReadCell], name: &str) -> &'a ReadCell {
    cells
        .iter()
        .find(|c| c.name == name)
        .unwrap_or_else(|| panic!("no cell {name}"))
}

fn phases(stages: usize) -> Vec<String> {
    (0..2 * stages).map(|j| format!("p[{j}]")).collect()
}

// stage wires

/// Shapes of one connected group of the top cell's own routing.
#[derive(Debug, Default)]
struct Group {
    metal2: Vec<Rect>,
    metal3: Vec<Rect>,
    cuts: Vec<Rect>,
}

impl Group {
    /// Length between via and pin centres: every segment's long side less
    /// the two ends that run past its centres.
    fn length(&self) -> Nm {
        self.metal2
            .iter()
            .chain(&self.metal3)
            .map(|r| r.width().max(r.height()) - WIRE_END * 2)
            .fold(Nm::ZERO, |sum, length| sum + length)
    }
}

/// The top cell's own Metal2, Metal3 and Via2 in connected groups. Metal
/// joins metal of its layer that it touches, a cut joins the metal that it
/// overlaps, and a shape drawn twice (a pin's metal) counts once.
fn routing_groups(top: &ReadCell) -> Vec<Group> {
    let mut shapes: Vec<(Layer, Rect)> = top
        .shapes
        .iter()
        .filter(|(layer, _)| matches!(layer, Layer::Metal2 | Layer::Metal3 | Layer::Via2))
        .copied()
        .collect();
    shapes.sort();
    shapes.dedup();
    let joined = |a: &(Layer, Rect), b: &(Layer, Rect)| match (a.0, b.0) {
        (Layer::Via2, Layer::Via2) => false,
        (Layer::Via2, _) | (_, Layer::Via2) => a.1.overlaps(&b.1),
        (one, other) => one == other && touches(&a.1, &b.1),
    };
    let mut parent: Vec<usize> = (0..shapes.len()).collect();
    fn root(parent: &mut [usize], mut index: usize) -> usize {
        while parent[index] != index {
            parent[index] = parent[parent[index]];
            index = parent[index];
        }
        index
    }
    for a in 0..shapes.len() {
        for b in a + 1..shapes.len() {
            if joined(&shapes[a], &shapes[b]) {
                let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
                parent[ra] = rb;
            }
        }
    }
    let mut groups: BTreeMap<usize, Group> = BTreeMap::new();
    for (index, (layer, rect)) in shapes.iter().enumerate() {
        let group = groups.entry(root(&mut parent, index)).or_default();
        match layer {
            Layer::Metal2 => group.metal2.push(*rect),
            Layer::Metal3 => group.metal3.push(*rect),
            _ => group.cuts.push(*rect),
        }
    }
    groups.into_values().collect()
}

fn holds_point(rect: &Rect, x: i64, y: i64) -> bool {
    rect.x0.value() <= x && x <= rect.x1.value() && rect.y0.value() <= y && y <= rect.y1.value()
}

/// The routing groups of the top cell with the stage label on each, by
/// label. A label on no metal, two labels on one group, a missing phase or
/// one beyond the ring's 2N phases is an error.
fn stage_wires(top: &ReadCell, stages: usize) -> Result<BTreeMap<String, Group>, String> {
    let mut groups: Vec<Option<Group>> = routing_groups(top).into_iter().map(Some).collect();
    let mut named: BTreeMap<String, usize> = BTreeMap::new();
    for (layer, name, x, y) in &top.labels {
        if *layer != Layer::Metal2Text || !name.starts_with("p[") {
            continue;
        }
        let index = groups
            .iter()
            .position(|g| {
                g.as_ref()
                    .is_some_and(|g| g.metal2.iter().any(|r| holds_point(r, *x, *y)))
            })
            .ok_or_else(|| format!("label {name} at ({x}, {y}) lies on no Metal2 of {}", top.name))?;
        if let Some((other, _)) = named.iter().find(|(_, known)| **known == index) {
            return Err(format!("{other} and {name} are one net"));
        }
        if named.insert(name.clone(), index).is_some() {
            return Err(format!("{name} is labelled twice"));
        }
    }
    let expected = phases(stages);
    if let Some(missing) = expected.iter().find(|name| !named.contains_key(*name)) {
        return Err(format!("{} holds no label {missing}", top.name));
    }
    if let Some(extra) = named.keys().find(|name| !expected.contains(name)) {
        return Err(format!(
            "{} holds {extra} beyond the {} phases of {stages} stages",
            top.name,
            2 * stages
        ));
    }
    Ok(named
        .into_iter()
        .map(|(name, index)| (name, groups[index].take().expect("one label a group")))
        .collect())
}

/// Stage nets whose top cell segments are not three of Metal2 and two of
/// Metal3 with four Via2 cuts, adding up to the ring's wire length.
fn wire_problems(top: &ReadCell, params: &Params) -> Vec<String> {
    let wire = ring::geometry(params).wire;
    let wires = match stage_wires(top, params.stages) {
        Ok(wires) => wires,
        Err(error) => return vec![error],
    };
    let mut problems = Vec::new();
    for (name, group) in &wires {
        if (group.metal2.len(), group.metal3.len()) != (3, 2) {
            problems.push(format!(
                "{name} has {} Metal2 and {} Metal3 segments, not 3 and 2",
                group.metal2.len(),
                group.metal3.len()
            ));
        }
        if group.cuts.len() != 4 {
            problems.push(format!("{name} has {} Via2 cuts, not 4", group.cuts.len()));
        }
        if group.length() != wire {
            problems.push(format!("{name} is {} um long, not {wire} um", group.length()));
        }
    }
    problems
}

#[test]
fn every_stage_wire_has_the_drawn_length_and_four_cuts() {
    let mut failures = Vec::new();
    for (stages, size) in RINGS {
        let (params, path) = written("wires", stages, size);
        let cells = read(&path);
        for problem in wire_problems(top(&cells, &params.name), &params) {
            failures.push(format!("{stages} stages at {size:?}: {problem}"));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

/// The 5-stage ring at the example sizes, counted from the drawn
/// coordinates of p[0], which runs from stage 0 to stage 1 in the lower row:
/// - pin centre: the outp track ends at the hold cell's right edge,
///   13865 + 3420 = 17285, at the height of the track, 4470
/// - stub: none, the leg starts at the pin centre
/// - leg down on Metal3 to the run at 145: 4470 - 145 = 4325
/// - run on Metal2 to the second leg at 19555: 19555 - 17285 = 2270
/// - leg up on Metal3 to the track: 4325
/// - stub on Metal2 to the pin centre of stage 1, the left edge of its delay
///   cell at 19905: 19905 - 19555 = 350
/// - in all 0 + 4325 + 2270 + 4325 + 350 = 11270 nm
#[test]
fn a_hand_count_agrees_with_the_measurement() {
    let (params, path) = written("hand", 5, EXAMPLE);
    let cells = read(&path);
    let wires = stage_wires(top(&cells, &params.name), 5).unwrap();
    let hand = Nm::nm(11270);
    assert_eq!(wires["p[0]"].length(), hand);
    assert_eq!(ring::geometry(&params).wire, hand);

    // the points of the count, as drawn
    let delays: Vec<i64> = top(&cells, &params.name)
        .references
        .iter()
        .filter(|r| r.name == params.delay.name && r.transform.orientation == Orientation::R0)
        .map(|r| r.transform.offset.x.value())
        .collect();
    assert!(delays.contains(&19905), "{delays:?}");
    let mut legs: Vec<i64> = wires["p[0]"]
        .metal3
        .iter()
        .map(|r| r.centre_doubled().0 / 2)
        .collect();
    legs.sort();
    assert_eq!(legs, [17285, 19555]);
}

#[test]
fn wire_problems_catch_a_longer_wire_a_cut_more_or_less_and_bad_labels() {
    let (params, path) = written("wire_faults", 5, EXAMPLE);
    let cells = read(&path);
    let ring = top(&cells, &params.name).clone();
    assert_eq!(wire_problems(&ring, &params), Vec::<String>::new());
    let wires = stage_wires(&ring, 5).unwrap();
    let run = |name: &str| {
        let group = &wires[name];
        *group
            .metal2
            .iter()
            .max_by_key(|r| r.width().max(r.height()))
            .unwrap()
    };
    let replaced = |from: Rect, to: Rect| {
        let mut cell = ring.clone();
        for shape in cell
            .shapes
            .iter_mut()
            .filter(|(layer, rect)| *layer == Layer::Metal2 && *rect == from)
        {
            shape.1 = to;
        }
        cell
    };

    // one grid step longer or shorter, on an in-row wire and on the fold
    for name in ["p[0]", "p[2]"] {
        let from = run(name);
        for step in [5, -5] {
            let to = Rect::new(from.x0 - Nm::nm(step), from.y0, from.x1, from.y1);
            let problems = wire_problems(&replaced(from, to), &params);
            assert_eq!(problems.len(), 1, "{problems:?}");
            assert!(problems[0].starts_with(&format!("{name} is ")), "{problems:?}");
        }
    }

    // a fifth cut
    let mut cell = ring.clone();
    let (x, y) = run("p[6]").centre_doubled();
    let (x, y) = (Nm::nm(x / 2), Nm::nm(y / 2));
    let half = Nm::nm(95);
    cell.shapes
        .push((Layer::Via2, Rect::new(x - half, y - half, x + half, y + half)));
    assert_eq!(wire_problems(&cell, &params), ["p[6] has 5 Via2 cuts, not 4"]);

    // a cut gone, which leaves the far part of the wire off the net
    let mut cell = ring.clone();
    let gone = wires["p[6]"].cuts[0];
    cell.shapes.retain(|shape| *shape != (Layer::Via2, gone));
    let problems = wire_problems(&cell, &params);
    assert_eq!(problems.len(), 3, "{problems:?}");
    assert_eq!(
        problems[0],
        "p[6] has 2 Metal2 and 1 Metal3 segments, not 3 and 2"
    );
    assert_eq!(problems[1], "p[6] has 2 Via2 cuts, not 4");
    assert!(problems[2].starts_with("p[6] is "), "{problems:?}");

    // a label gone, a label on no metal, two labels on one net
    let mut cell = ring.clone();
    cell.labels.retain(|(_, name, _, _)| name != "p[3]");
    assert_eq!(wire_problems(&cell, &params), ["ring holds no label p[3]"]);
    let mut cell = ring.clone();
    cell.labels
        .push((Layer::Metal2Text, "p[10]".to_string(), -100_000, 0));
    assert!(wire_problems(&cell, &params)[0].starts_with("label p[10] at (-100000, 0) lies on no Metal2"));
    let mut cell = ring.clone();
    let (_, _, x, y) = cell
        .labels
        .iter()
        .find(|(_, name, _, _)| name == "p[1]")
        .unwrap()
        .clone();
    cell.labels.push((Layer::Metal2Text, "p[10]".to_string(), x, y));
    assert_eq!(wire_problems(&cell, &params), ["p[1] and p[10] are one net"]);

    // a phase beyond 2N, and a ring read for the wrong stage count
    let mut cell = ring.clone();
    let beyond = Rect::new(Nm::nm(-100_000), Nm::ZERO, Nm::nm(-99_000), Nm::nm(200));
    cell.shapes.push((Layer::Metal2, beyond));
    cell.labels
        .push((Layer::Metal2Text, "p[10]".to_string(), -99_500, 100));
    assert_eq!(
        wire_problems(&cell, &params),
        ["ring holds p[10] beyond the 10 phases of 5 stages"]
    );
    assert_eq!(stage_wires(&ring, 7).unwrap_err(), "ring holds no label p[10]");

    // two nets shorted by a Metal2 bridge
    let mut cell = ring.clone();
    cell.shapes.push((Layer::Metal2, run("p[0]").union(&run("p[5]"))));
    let problems = wire_problems(&cell, &params);
    assert!(problems[0].ends_with("are one net"), "{problems:?}");
}

// rows

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Kind {
    Stage,
    Dummy,
    Open,
}

/// A delay cell and the hold cell beside it, in the top cell's frame.
#[derive(Debug, Clone)]
struct Slot {
    outline: Rect,
    orientation: Orientation,
    kind: Kind,
}

fn pin(pins: &[GdsPin], name: &str) -> Rect {
    let found: Vec<&GdsPin> = pins.iter().filter(|p| p.name == name).collect();
    assert_eq!(found.len(), 1, "pin {name}: {found:?}");
    found[0].rect
}

/// What a delay cell's inputs are joined to in the top cell. The metal of
/// an input is its pin and the child's Metal2 that touches the pin; it is on
/// a stage net when a labelled group reaches it, and tied off when the group
/// that reaches it has a Via1 onto the cell's own rail for that input (vss
/// for inp, vdd for inn) or onto the rail's fill within 0.6 um of the cell.
fn kind(inputs: &[Vec<Rect>], rails: &[Rect], groups: &[(Option<String>, Group)], via1: &[Rect]) -> Kind {
    let mut kinds = Vec::new();
    for (metal, rail) in inputs.iter().zip(rails) {
        let rail = rail.grow_xy(Nm::nm(600), Nm::ZERO);
        let reached: Vec<&(Option<String>, Group)> = groups
            .iter()
            .filter(|(_, g)| {
                g.metal2.iter().any(|r| metal.iter().any(|m| touches(r, m)))
                    || g.cuts.iter().any(|c| metal.iter().any(|m| c.overlaps(m)))
            })
            .collect();
        let stage = reached.iter().filter(|(label, _)| label.is_some()).count();
        let tied = reached.iter().any(|(_, g)| {
            via1.iter()
                .any(|v| v.overlaps(&rail) && g.metal2.iter().any(|r| r.overlaps(v)))
        });
        kinds.push(match (stage, tied) {
            (1, false) => Kind::Stage,
            (0, true) => Kind::Dummy,
            _ => Kind::Open,
        });
    }
    if kinds.iter().all(|k| *k == kinds[0]) {
        kinds[0]
    } else {
        Kind::Open
    }
}

/// Problems with the two rows: each must start and end with a dummy, the
/// upper row must hold one dummy more, and the slots of a row, each a delay
/// cell with its hold cell, must sit one pitch apart, the upper row's half
/// a pitch to the right of the lower row's and turned by 180 degrees.
fn row_problems(cells: &[ReadCell], params: &Params) -> Vec<String> {
    let Some(ring) = cells.iter().find(|c| c.name == params.name) else {
        return vec![format!("no cell {}", params.name)];
    };
    let geometry = ring::geometry(params);
    let plan = &geometry.plan;
    let delay_box = Rect::new(Nm::ZERO, Nm::ZERO, plan.width, plan.height);
    let hold_box = Rect::new(Nm::ZERO, Nm::ZERO, params.hold.width(), plan.height);
    let Some(delay) = cells.iter().find(|c| c.name == params.delay.name) else {
        return vec![format!("no cell {}", params.delay.name)];
    };
    let pins = match gds_pins(delay) {
        Ok(pins) => pins,
        Err(error) => return vec![format!("{}: {error}", delay.name)],
    };
    let input_metal: Vec<Vec<Rect>> = ["inp", "inn"]
        .iter()
        .map(|name| {
            let pin = pin(&pins, name);
            let mut metal: Vec<Rect> = delay
                .shapes
                .iter()
                .filter(|(layer, rect)| *layer == Layer::Metal2 && touches(rect, &pin))
                .map(|(_, rect)| *rect)
                .collect();
            metal.push(pin);
            metal
        })
        .collect();
    let vss = pin(&pins, "vss");
    let vdd = pin(&pins, "vdd");

    // the top cell's routing with the stage label of each group, if any
    let labelled = match stage_wires(ring, params.stages) {
        Ok(wires) => wires,
        Err(error) => return vec![error],
    };
    let mut groups: Vec<(Option<String>, Group)> = labelled
        .into_iter()
        .map(|(name, group)| (Some(name), group))
        .collect();
    let stage_metal: Vec<Rect> = groups.iter().flat_map(|(_, g)| g.metal2.clone()).collect();
    groups.extend(
        routing_groups(ring)
            .into_iter()
            .filter(|g| !g.metal2.iter().any(|r| stage_metal.contains(r)))
            .map(|g| (None, g)),
    );
    let via1: Vec<Rect> = ring
        .shapes
        .iter()
        .filter(|(l, _)| *l == Layer::Via1)
        .map(|(_, r)| *r)
        .collect();

    let mut problems = Vec::new();
    let holds: Vec<Rect> = ring
        .references
        .iter()
        .filter(|r| r.name == params.hold.name)
        .map(|r| hold_box.transform(&r.transform))
        .collect();
    let mut slots = Vec::new();
    for reference in ring.references.iter().filter(|r| r.name == params.delay.name) {
        let t = &reference.transform;
        let placed = delay_box.transform(t);
        let beside: Vec<&Rect> = holds
            .iter()
            .filter(|h| h.y0 == placed.y0 && h.y1 == placed.y1 && (h.x0 == placed.x1 || h.x1 == placed.x0))
            .collect();
        if beside.len() != 1 {
            problems.push(format!(
                "delay cell at x = {} um has {} hold cells beside it",
                placed.x0,
                beside.len()
            ));
            continue;
        }
        let inputs: Vec<Vec<Rect>> = input_metal
            .iter()
            .map(|metal| metal.iter().map(|r| r.transform(t)).collect())
            .collect();
        slots.push(Slot {
            outline: placed.union(beside[0]),
            orientation: t.orientation,
            kind: kind(&inputs, &[vss.transform(t), vdd.transform(t)], &groups, &via1),
        });
    }
    if holds.len() != slots.len() {
        problems.push(format!(
            "{} hold cells for {} delay cells",
            holds.len(),
            slots.len()
        ));
    }

    let mut heights: Vec<Nm> = slots.iter().map(|s| s.outline.y0).collect();
    heights.sort();
    heights.dedup();
    if heights.len() != 2 {
        problems.push(format!("the delay cells stand in {} rows, not 2", heights.len()));
        return problems;
    }
    let row = |y: Nm| {
        let mut row: Vec<Slot> = slots.iter().filter(|s| s.outline.y0 == y).cloned().collect();
        row.sort_by_key(|s| s.outline.x0);
        row
    };
    let (lower, upper) = (row(heights[0]), row(heights[1]));
    let mut dummies = Vec::new();
    for (name, row, orientation) in [
        ("lower", &lower, Orientation::R0),
        ("upper", &upper, Orientation::R180),
    ] {
        for slot in row.iter().filter(|s| s.kind == Kind::Open) {
            problems.push(format!(
                "the {name} row's delay cell at x = {} um has inputs on neither a stage net nor their rails",
                slot.outline.x0
            ));
        }
        for (end, slot) in [("start", &row[0]), ("end", &row[row.len() - 1])] {
            if slot.kind != Kind::Dummy {
                problems.push(format!(
                    "the {name} row does not {end} with a dummy, but with a {:?} cell at x = {} um",
                    slot.kind, slot.outline.x0
                ));
            }
        }
        if let Some(turned) = row.iter().find(|s| s.orientation != orientation) {
            problems.push(format!(
                "the {name} row holds a cell turned {:?} at x = {} um",
                turned.orientation, turned.outline.x0
            ));
        }
        for pair in row.windows(2) {
            if pair[1].outline.x0 - pair[0].outline.x0 != geometry.pitch {
                problems.push(format!(
                    "the {name} row's slots at x = {} and {} um are not one pitch ({} um) apart",
                    pair[0].outline.x0, pair[1].outline.x0, geometry.pitch
                ));
            }
        }
        dummies.push(row.iter().filter(|s| s.kind == Kind::Dummy).count());
    }
    if dummies[1] != dummies[0] + 1 {
        problems.push(format!(
            "the upper row holds {} dummies and the lower row {}, not one more",
            dummies[1], dummies[0]
        ));
    }
    let half = geometry.pitch.half().expect("the pitch is whole 10 nm steps");
    if lower.len() != upper.len() {
        problems.push(format!(
            "the lower row holds {} slots and the upper row {}",
            lower.len(),
            upper.len()
        ));
    } else if let Some((a, b)) = lower
        .iter()
        .zip(&upper)
        .find(|(a, b)| b.outline.x0 - a.outline.x0 != half)
    {
        problems.push(format!(
            "the upper row's slot at x = {} um is not half a pitch right of the lower row's at {} um",
            b.outline.x0, a.outline.x0
        ));
    }
    problems
}

#[test]
fn rows_end_in_dummies_and_sit_a_pitch_apart() {
    let mut failures = Vec::new();
    for (stages, size) in RINGS {
        let (params, path) = written("rows", stages, size);
        for problem in row_problems(&read(&path), &params) {
            failures.push(format!("{stages} stages at {size:?}: {problem}"));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

/// A copy of the GDS without one reference to `child` in the top cell, the
/// one placed at `at`.
fn without_reference(path: &Path, top: &str, child: &str, at: (i64, i64)) -> PathBuf {
    let mut library = GdsLibrary::open(path).unwrap();
    let structure = library.structs.iter_mut().find(|s| s.name == top).unwrap();
    let before = structure.elems.len();
    let point = GdsPoint::new(at.0 as i32, at.1 as i32);
    structure
        .elems
        .retain(|e| !matches!(e, GdsElement::GdsStructRef(r) if r.name == child && r.xy == point));
    assert_eq!(
        structure.elems.len(),
        before - 1,
        "one reference to {child} at {at:?}"
    );
    let copy = path.with_file_name("without_reference.gds");
    library.save(&copy).unwrap();
    copy
}

#[test]
fn a_row_without_its_end_dummy_fails() {
    let (params, path) = written("end_dummy", 5, EXAMPLE);
    let cells = read(&path);
    let ring = top(&cells, &params.name);
    let place = |orientation: Orientation, leftmost: bool| {
        let mut offsets: Vec<(i64, i64)> = ring
            .references
            .iter()
            .filter(|r| r.name == params.delay.name && r.transform.orientation == orientation)
            .map(|r| (r.transform.offset.x.value(), r.transform.offset.y.value()))
            .collect();
        offsets.sort();
        if leftmost {
            offsets[0]
        } else {
            offsets[offsets.len() - 1]
        }
    };

    // the upper row's start dummy has the padding dummy beside it, so the
    // row still ends with a dummy there and only the count tells
    for (orientation, leftmost, words) in [
        (Orientation::R0, true, "the lower row does not start with a dummy"),
        (Orientation::R0, false, "the lower row does not end with a dummy"),
        (
            Orientation::R180,
            true,
            "the upper row does not start with a dummy",
        ),
        (
            Orientation::R180,
            false,
            "the upper row holds 2 dummies and the lower row 2, not one more",
        ),
    ] {
        let copy = without_reference(
            &path,
            &params.name,
            &params.delay.name,
            place(orientation, leftmost),
        );
        let problems = row_problems(&read(&copy), &params);
        assert!(
            problems.iter().any(|p| p.starts_with(words)),
            "{words}: {problems:#?}"
        );
    }
}

#[test]
fn row_problems_catch_open_inputs_and_a_shifted_row() {
    let (params, path) = written("row_faults", 5, EXAMPLE);
    let cells = read(&path);
    assert_eq!(row_problems(&cells, &params), Vec::<String>::new());
    let index = cells.iter().position(|c| c.name == params.name).unwrap();

    // the lower row's first dummy loses the Via1 cuts of its ties
    let mut open = cells.clone();
    let first = open[index]
        .references
        .iter()
        .filter(|r| r.name == params.delay.name && r.transform.orientation == Orientation::R0)
        .map(|r| r.transform.offset.x)
        .min()
        .unwrap();
    open[index]
        .shapes
        .retain(|(layer, rect)| !(*layer == Layer::Via1 && rect.x1 < first + Nm::nm(200)));
    let problems = row_problems(&open, &params);
    assert!(
        problems
            .iter()
            .any(|p| p.contains("has inputs on neither a stage net nor their rails")),
        "{problems:#?}"
    );
    assert!(
        problems
            .iter()
            .any(|p| p.starts_with("the lower row does not start with a dummy")),
        "{problems:#?}"
    );

    // the upper row moved by one grid step, and the cells a step apart
    let mut shifted = cells.clone();
    for reference in shifted[index]
        .references
        .iter_mut()
        .filter(|r| r.transform.orientation == Orientation::R180)
    {
        reference.transform.offset.x += Nm::nm(5);
    }
    let problems = row_problems(&shifted, &params);
    assert!(
        problems
            .iter()
            .any(|p| p.contains("is not half a pitch right of the lower row's")),
        "{problems:#?}"
    );
    let mut spread = cells.clone();
    let last = spread[index]
        .references
        .iter()
        .filter(|r| r.name == params.delay.name && r.transform.orientation == Orientation::R0)
        .map(|r| r.transform.offset.x)
        .max()
        .unwrap();
    for reference in spread[index].references.iter_mut() {
        if reference.transform.orientation == Orientation::R0 && reference.transform.offset.x >= last {
            reference.transform.offset.x -= Nm::nm(5);
        }
    }
    let problems = row_problems(&spread, &params);
    assert!(
        problems.iter().any(|p| p.contains("are not one pitch")),
        "{problems:#?}"
    );

    // no ring cell at all
    let mut renamed = cells.clone();
    renamed[index].name = "other".to_string();
    assert_eq!(row_problems(&renamed, &params), ["no cell ring"]);
}

// schematic

/// Problems with the ring's schematic: its ports, the two phases of each
/// stage, the one loop through every stage and the hold gates on start.
fn schematic_problems(subckt: &Subckt, params: &Params) -> Vec<String> {
    let n = params.stages;
    let mut problems = Vec::new();
    let mut ports = phases(n);
    ports.extend(["start", "vdd", "ctrl", "vss"].map(String::from));
    if subckt.ports != ports {
        problems.push(format!("ports {:?}, not {:?}", subckt.ports, ports));
    }
    let placed = |child: &str| -> Vec<Vec<String>> {
        subckt
            .instances
            .iter()
            .filter(|i| matches!(&i.target, Target::Subckt(s) if s.name == child))
            .map(|i| i.nets.clone())
            .collect()
    };
    let delays = placed(&params.delay.name);
    let holds = placed(&params.hold.name);

    // stages: inputs off the dummies' ties (inp on vss, inn on vdd),
    // outputs p[s] and p[s + N] in either order
    let stages: Vec<&Vec<String>> = delays
        .iter()
        .filter(|nets| nets[0] != "vss" || nets[1] != "vdd")
        .collect();
    if stages.len() != n {
        problems.push(format!("{} stages, not {n}", stages.len()));
    }
    let dummies = delays.len() - stages.len();
    if dummies != 5 {
        problems.push(format!("{dummies} dummies, not 5"));
    }
    let mut driven = vec![0; n];
    for nets in &stages {
        let stage = (0..n).find(|s| {
            let pair = [format!("p[{s}]"), format!("p[{}]", s + n)];
            (nets[2] == pair[0] && nets[3] == pair[1]) || (nets[2] == pair[1] && nets[3] == pair[0])
        });
        match stage {
            Some(s) => driven[s] += 1,
            None => problems.push(format!(
                "a stage drives {} and {}, which are no p[s] and p[s + {n}]",
                nets[2], nets[3]
            )),
        }
    }
    for (s, count) in driven.iter().enumerate().filter(|(_, count)| **count != 1) {
        problems.push(format!("p[{s}] and p[{}] are driven by {count} stages", s + n));
    }

    // one loop: from stage 0 the outputs lead through every stage and back
    let first = stages
        .iter()
        .position(|nets| nets[2] == "p[0]" || nets[3] == "p[0]");
    let mut steps = 0;
    let mut at = first;
    while let Some(index) = at {
        steps += 1;
        at = stages
            .iter()
            .position(|nets| nets[0] == stages[index][2] && nets[1] == stages[index][3]);
        if at == first || steps > n {
            break;
        }
    }
    if first.is_none() || at != first || steps != n {
        problems.push(format!(
            "the loop from stage 0 closes after {steps} stages, not {n}"
        ));
    }

    // hold gates: outp of the last stage and outn of stage 0 on start
    let on_start: Vec<&Vec<String>> = holds
        .iter()
        .filter(|nets| nets[2] == "start" || nets[3] == "start")
        .collect();
    let gates = holds
        .iter()
        .map(|nets| (nets[2] == "start") as usize + (nets[3] == "start") as usize)
        .sum::<usize>();
    if gates != 2 {
        problems.push(format!("{gates} hold gates on start, not 2"));
    }
    let (last_outp, _) = params.outputs(n - 1);
    let (_, first_outn) = params.outputs(0);
    if !on_start
        .iter()
        .any(|nets| nets[2] == "start" && nets[0] == last_outp)
    {
        problems.push(format!("no hold of {last_outp} has its gate on start"));
    }
    if !on_start
        .iter()
        .any(|nets| nets[3] == "start" && nets[1] == first_outn)
    {
        problems.push(format!("no hold of {first_outn} has its gate on start"));
    }
    problems
}

#[test]
fn schematic_ports_phases_and_start() {
    let mut failures = Vec::new();
    for (stages, size) in RINGS {
        let params = params(stages, size);
        for problem in schematic_problems(&ring::schematic(&params), &params) {
            failures.push(format!("{stages} stages at {size:?}: {problem}"));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn schematic_problems_catch_a_moved_gate_a_swapped_phase_and_a_lost_port() {
    let params = params(5, EXAMPLE);
    let good = ring::schematic(&params);
    assert_eq!(schematic_problems(&good, &params), Vec::<String>::new());
    let hold = |subckt: &Subckt, output: &str| {
        subckt
            .instances
            .iter()
            .position(|i| {
                matches!(&i.target, Target::Subckt(s) if s.name == params.hold.name) && i.nets[0] == output
            })
            .unwrap()
    };

    // the start gate moved to the hold of stage 1, and a third one added
    let mut moved = good.clone();
    let last = hold(&moved, "p[4]");
    moved.instances[last].nets[2] = "vdd".to_string();
    let next = hold(&moved, &params.outputs(1).0);
    moved.instances[next].nets[2] = "start".to_string();
    assert_eq!(
        schematic_problems(&moved, &params),
        ["no hold of p[4] has its gate on start"]
    );
    let mut third = good.clone();
    let index = hold(&third, &params.outputs(2).0);
    third.instances[index].nets[3] = "start".to_string();
    assert_eq!(
        schematic_problems(&third, &params),
        ["3 hold gates on start, not 2"]
    );

    // stage 2 driving p[2] and p[8], and a port left out
    let mut swapped = good.clone();
    for instance in swapped.instances.iter_mut() {
        for net in instance.nets.iter_mut().filter(|net| *net == "p[7]") {
            *net = "p[8]".to_string();
        }
    }
    let problems = schematic_problems(&swapped, &params);
    assert!(
        problems
            .iter()
            .any(|p| p.contains("which are no p[s] and p[s + 5]")),
        "{problems:?}"
    );
    let mut short = good.clone();
    short.ports.retain(|port| port != "start");
    assert!(schematic_problems(&short, &params)[0].starts_with("ports "));
}

#[test]
fn gds_labels_are_the_schematic_ports() {
    for (stages, size) in RINGS {
        let (params, path) = written("labels", stages, size);
        let cells = read(&path);
        let mut labels: Vec<String> = top(&cells, &params.name)
            .labels
            .iter()
            .map(|l| l.1.clone())
            .collect();
        let mut ports = ring::schematic(&params).ports;
        labels.sort();
        ports.sort();
        assert_eq!(labels, ports, "{stages} stages at {size:?}");
    }
}
