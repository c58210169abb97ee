use crate::block::delay::{self, Hold, Plan};
use crate::error::{Cause, Field, ParamError};
use crate::geom::{Orientation, Point, Rect, Transform};
use crate::layout::{Cell, Library, PinDirection, PinUse};
use crate::netlist::Subckt;
use crate::pdk::{rules, Layer};
use crate::units::Nm;
use std::sync::Arc;

pub const CELL: &str = "ring";
pub const MIN_STAGES: i64 = 5;
pub const MAX_STAGES: i64 = 31;
/// Room for the suffixes of the two child cells.
pub const MAX_NAME_LENGTH: usize = delay::MAX_NAME_LENGTH - 6;

/// Space between neighbouring cells of a row. It holds the four stubs of a
/// stage's two wires, and keeps the fold's outn step M2.b from the end
/// dummy's inn pin.
pub const GAP: Nm = Nm::nm(2620);
/// Pitch of Metal2 and Metal3 tracks.
const STUB_PITCH: Nm = Nm::nm(410);
/// Offset of every wire's outn stub from its outp stub, as between the
/// tracks, so that the two wires of a stage couple alike in every wire.
const PAIR: Nm = Nm::nm(620);
const INSET: Nm = Nm::nm(350);
const WIRE_HALF: Nm = Nm::nm(100);
/// How far a wire runs past the centre of the via at its end.
const WIRE_END: Nm = Nm::nm(145);
/// Space between the rows' vdd rails. The fold's and the return's legs run
/// in its middle, over a micrometre from the drain landings of both rows.
const CHANNEL: Nm = Nm::nm(2000);
const CTRL_STRAP_HALF: Nm = Nm::nm(150);
const CTRL_STRAP_WIDE: Nm = Nm::nm(500);
const VSS_STRAP_HALF: Nm = Nm::nm(300);
const LANDING_HALF_LENGTH: Nm = Nm::nm(375);

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Params {
    pub name: String,
    pub stages: usize,
    pub delay: delay::Params,
    pub hold: Hold,
}

impl Params {
    pub fn new(name: &str, stages: i64, wn: Nm, wp: Nm, wn_aux: Nm, wp_aux: Nm) -> Result<Params, ParamError> {
        delay::check_name(name)?;
        if name.len() > MAX_NAME_LENGTH {
            return Err(ParamError::new(
                Field::Name,
                Cause::Wrong {
                    text: format!("'{name}'"),
                    why: format!(
                        "is longer than {MAX_NAME_LENGTH} characters, which leaves no room for the names of the ring's own cells"
                    ),
                },
            ));
        }
        if stages < MIN_STAGES {
            return Err(ParamError::new(
                Field::Stages,
                Cause::CountBelow { value: stages, minimum: MIN_STAGES, what: "stages of the ring".to_string() },
            ));
        }
        if stages > MAX_STAGES {
            return Err(ParamError::new(
                Field::Stages,
                Cause::CountAbove { value: stages, maximum: MAX_STAGES, what: "stages of the ring".to_string() },
            ));
        }
        if stages % 2 == 0 {
            return Err(ParamError::new(
                Field::Stages,
                Cause::Wrong {
                    text: stages.to_string(),
                    why: "is even; an even ring closes crossed and may latch, and is refused until a bench shows that it cannot".to_string(),
                },
            ));
        }
        let delay = delay::Params::new(&format!("{name}_delay"), wn, wp, wn_aux, wp_aux)?;
        let hold = Hold::new(&format!("{name}_hold"), &delay)?;
        Ok(Params { name: name.to_string(), stages: stages as usize, delay, hold })
    }

    /// Stages in the lower row; the upper row holds one fewer and a dummy.
    pub fn lower(&self) -> usize {
        self.stages.div_ceil(2)
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = (0..2 * self.stages).map(|j| format!("p[{j}]")).collect();
        ports.extend(["start", "vdd", "ctrl", "vss"].map(String::from));
        ports
    }

    /// The phases that stage `s` drives, outp first. Phases are numbered in
    /// the order of their rising edges, one stage delay apart.
    pub fn outputs(&self, s: usize) -> (String, String) {
        let (own, other) = (format!("p[{s}]"), format!("p[{}]", s + self.stages));
        if s % 2 == 0 {
            (own, other)
        } else {
            (other, own)
        }
    }

    /// The phases that drive stage `s`, from the stage before it.
    pub fn inputs(&self, s: usize) -> (String, String) {
        self.outputs((s + self.stages - 1) % self.stages)
    }

    /// The hold gates of stage `s`: outp(N-1) and outn(0) are held high
    /// while start is low, which leaves one wavefront in the loop.
    pub fn hold_gates(&self, s: usize) -> (&'static str, &'static str) {
        let gp = if s == self.stages - 1 { "start" } else { "vdd" };
        let gn = if s == 0 { "start" } else { "vdd" };
        (gp, gn)
    }
}

/// Where a slot sits: a row, and a slot of that row counted in the row's
/// own direction of signal flow, -1 being the dummy at its start.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Stage(usize),
    Dummy,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Slot {
    pub upper: bool,
    pub index: i64,
    pub role: Role,
}

/// Every slot of both rows in signal order along each row, with the
/// dummies at the row ends and the upper row's padding dummy.
pub fn slots(params: &Params) -> Vec<Slot> {
    let k = params.lower() as i64;
    let mut slots = Vec::new();
    for index in -1..=k {
        let role = if (0..k).contains(&index) { Role::Stage(index as usize) } else { Role::Dummy };
        slots.push(Slot { upper: false, index, role });
    }
    for index in -1..=k {
        let role = if (1..k).contains(&index) { Role::Stage((k + index - 1) as usize) } else { Role::Dummy };
        slots.push(Slot { upper: true, index, role });
    }
    slots
}

/// Dimensions shared by the layout and its tests.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Geometry {
    pub plan: Plan,
    /// Delay cell and hold cell side by side.
    pub width: Nm,
    pub pitch: Nm,
    /// Height of the upper row's origin after its 180 degree turn.
    pub top: Nm,
    /// Channel tracks of the fold's and the return's outp and outn legs,
    /// one track pitch either side of the channel's middle.
    pub channel: [Nm; 2],
    /// Track of start below the lower row, in each row's own frame.
    pub start: Nm,
    /// Depth of the in-row wires below their pins.
    pub depth: Nm,
    /// Drawn length of every stage wire, between via centres and pin centres.
    pub wire: Nm,
}

pub fn geometry(params: &Params) -> Geometry {
    let plan = delay::plan(&params.delay);
    let width = plan.width + params.hold.width();
    let pitch = width + GAP;
    let landing_top = plan.stacks.1 + WIRE_END;
    // a leg's end keeps M3.b from the rows' drain straps
    let lowest = landing_top + rules::METAL2_SPACE + WIRE_END + STUB_PITCH;
    let mut top = (plan.height * 2 + CHANNEL).max(lowest * 2 + STUB_PITCH * 2);
    top += Nm::steps(top.grid_steps() % 2);
    let middle = top.half().expect("even");
    let channel = [middle - STUB_PITCH, middle + STUB_PITCH];
    let y_p = plan.tracks[1];
    let wire = top - y_p * 2 + pitch.half().expect("the pitch is a whole number of 10 nm steps") + INSET * 2;
    let depth = (wire - GAP).half().expect("wire and gap are whole 10 nm steps");
    Geometry {
        plan: plan.clone(),
        width,
        pitch,
        top,
        channel,
        start: -Nm::nm(2000),
        depth,
        wire,
    }
}

fn via_at(x: Nm, y: Nm) -> Rect {
    let half = rules::VIA1_SIZE.half().expect("even");
    Rect::new(x - half, y - half, x + half, y + half)
}

/// A wire segment between two via or pin centres on one axis.
fn segment(a: Point, b: Point) -> Rect {
    let (x0, x1) = (a.x.min(b.x), a.x.max(b.x));
    let (y0, y1) = (a.y.min(b.y), a.y.max(b.y));
    if y0 == y1 {
        Rect::new(x0 - WIRE_END, y0 - WIRE_HALF, x1 + WIRE_END, y0 + WIRE_HALF)
    } else {
        assert_eq!(x0, x1, "a segment runs along one axis");
        Rect::new(x0 - WIRE_HALF, y0 - WIRE_END, x0 + WIRE_HALF, y1 + WIRE_END)
    }
}

/// One stage wire: a Metal2 step from the source pin's centre to its stub,
/// a Metal3 leg, a Metal2 run, a Metal3 leg and a Metal2 step to the
/// destination pin's centre, with four Via2 cuts. Returns the run.
fn wire(cell: &mut Cell, net: &str, points: [Point; 6]) -> Rect {
    let layers = [Layer::Metal2, Layer::Metal3, Layer::Metal2, Layer::Metal3, Layer::Metal2];
    let mut run = Rect::new(Nm::ZERO, Nm::ZERO, Nm::ZERO, Nm::ZERO);
    for (k, layer) in layers.iter().enumerate() {
        let rect = segment(points[k], points[k + 1]);
        cell.add_net(*layer, rect, net);
        if k == 2 {
            run = rect;
        }
    }
    for point in &points[1..5] {
        cell.add(Layer::Via2, via_at(point.x, point.y));
    }
    run
}

/// Via1 and Via2 stacked at `at` on a Metal2 landing long enough for M2.d.
fn metal1_to_metal3(cell: &mut Cell, f: &Frame, at: Point, net: &str) {
    cell.add(Layer::Via1, f.rect(via_at(at.x, at.y)));
    cell.add_net(
        Layer::Metal2,
        f.rect(Rect::new(at.x - LANDING_HALF_LENGTH, at.y - WIRE_HALF, at.x + LANDING_HALF_LENGTH, at.y + WIRE_HALF)),
        net,
    );
    cell.add(Layer::Via2, f.rect(via_at(at.x, at.y)));
}

struct Frame {
    transform: Transform,
}

impl Frame {
    fn point(&self, x: Nm, y: Nm) -> Point {
        self.transform.apply(Point::new(x, y))
    }

    fn rect(&self, rect: Rect) -> Rect {
        rect.transform(&self.transform)
    }
}

pub fn schematic(params: &Params) -> Subckt {
    let delay = Arc::new(delay::schematic(&params.delay));
    let hold = Arc::new(delay::hold_schematic(&params.hold));
    let ports = params.ports();
    let port_refs: Vec<&str> = ports.iter().map(String::as_str).collect();
    let mut subckt = Subckt::new(&params.name, &port_refs);
    let n = params.stages;
    for s in 0..n {
        let (inp, inn) = params.inputs(s);
        let (outp, outn) = params.outputs(s);
        subckt.add_subckt(&format!("S{s}"), delay.clone(), &[&inp, &inn, &outp, &outn, "vdd", "ctrl", "vss"]);
        let (gp, gn) = params.hold_gates(s);
        subckt.add_subckt(&format!("H{s}"), hold.clone(), &[&outp, &outn, gp, gn, "vdd", "ctrl", "vss"]);
    }
    for slot in slots(params).iter().filter(|slot| slot.role == Role::Dummy) {
        let name = dummy_name(slot);
        let (outp, outn) = (format!("{name}_outp"), format!("{name}_outn"));
        subckt.add_subckt(&format!("S{name}"), delay.clone(), &["vss", "vdd", &outp, &outn, "vdd", "ctrl", "vss"]);
        subckt.add_subckt(&format!("H{name}"), hold.clone(), &[&outp, &outn, "vdd", "vdd", "vdd", "ctrl", "vss"]);
    }
    subckt
}

fn dummy_name(slot: &Slot) -> String {
    let row = if slot.upper { "b" } else { "a" };
    if slot.index < 0 {
        format!("d{row}m1")
    } else {
        format!("d{row}{}", slot.index)
    }
}

pub fn layout(params: &Params) -> Library {
    let g = geometry(params);
    let plan = &g.plan;
    let delay_cell = Arc::new(delay::layout(&params.delay).top().expect("the delay cell").clone());
    let hold_cell = Arc::new(delay::hold_layout(&params.hold, plan).top().expect("the hold cell").clone());
    let mut cell = Cell::new(params.name.as_str());
    let n = params.stages;
    let k = params.lower() as i64;
    let (w_d, pitch) = (plan.width, g.pitch);
    let half_pitch = pitch.half().expect("whole 10 nm steps");
    let [_, y_p, level, y_n] = plan.tracks;
    let height = plan.height;
    let rail_half = Nm::nm(150);
    let inset = INSET;

    // the upper row is the lower row's drawing turned by 180 degrees
    let lower = Frame { transform: Transform::new(Orientation::R0, Point::new(Nm::ZERO, Nm::ZERO)) };
    let upper = Frame {
        transform: Transform::new(Orientation::R180, Point::new(pitch * (k - 1) + g.width + half_pitch, g.top)),
    };
    let frame = |upper_row: bool| if upper_row { &upper } else { &lower };

    // cells
    for slot in slots(params) {
        let f = frame(slot.upper);
        let x = pitch * slot.index;
        let tag = match slot.role {
            Role::Stage(s) => format!("s{s}"),
            Role::Dummy => dummy_name(&slot),
        };
        let place = |cell: &mut Cell, name: &str, child: &Arc<Cell>, x: Nm| {
            let local = Transform::new(Orientation::R0, Point::new(x, Nm::ZERO));
            cell.place(name, child.clone(), f.transform.after(&local)).expect("unique instance names");
        };
        place(&mut cell, &format!("x{tag}"), &delay_cell, x);
        place(&mut cell, &format!("xh{tag}"), &hold_cell, x + w_d);
        let (inp, inn, outp, outn, gp, gn) = match slot.role {
            Role::Stage(s) => {
                let (inp, inn) = params.inputs(s);
                let (outp, outn) = params.outputs(s);
                let (gp, gn) = params.hold_gates(s);
                (inp, inn, outp, outn, gp, gn)
            }
            Role::Dummy => {
                let name = dummy_name(&slot);
                ("vss".into(), "vdd".into(), format!("{name}_outp"), format!("{name}_outn"), "vdd", "vdd")
            }
        };
        for (port, net) in [("inp", inp.as_str()), ("inn", &inn), ("outp", &outp), ("outn", &outn), ("vdd", "vdd"), ("ctrl", "ctrl"), ("vss", "vss")] {
            cell.connect(&format!("x{tag}"), port, net).expect("delay cell ports");
        }
        for (port, net) in [("outp", outp.as_str()), ("outn", &outn), ("gp", gp), ("gn", gn), ("vdd", "vdd"), ("ctrl", "ctrl"), ("vss", "vss")] {
            cell.connect(&format!("xh{tag}"), port, net).expect("hold cell ports");
        }

        // hold gates: tied to a source column, or up to the start track
        let hold_x = x + w_d;
        let (x_gp, x_gn) = params.hold.gates();
        for (gate_x, net) in [(hold_x + x_gp, gp), (hold_x + x_gn, gn)] {
            if net == "vdd" {
                let strap = Rect::new(gate_x - Nm::nm(80), level - Nm::nm(105), gate_x + Nm::nm(80), plan.pmos.1 - Nm::nm(100));
                cell.add_net(Layer::Metal1, f.rect(strap), "vdd");
                continue;
            }
            // the via stack sits below the output tracks, clear of them
            let stack = plan.tracks[0] - STUB_PITCH;
            cell.add_net(
                Layer::Metal1,
                f.rect(Rect::new(gate_x - Nm::nm(105), stack - WIRE_END, gate_x + Nm::nm(105), level + Nm::nm(105))),
                "start",
            );
            metal1_to_metal3(&mut cell, f, Point::new(gate_x, stack), "start");
            cell.add_net(Layer::Metal3, f.rect(segment(Point::new(gate_x, stack), Point::new(gate_x, g.start))), "start");
            cell.add(Layer::Via2, f.rect(via_at(gate_x, g.start)));
        }

        // a dummy's inp goes down to vss and its inn up to vdd on Metal3,
        // which sets its outputs apart with no current through its latch;
        // Via3 under inp's tie lands the vss strap
        if slot.role == Role::Dummy {
            let (x_p, x_n) = (x, x - STUB_PITCH);
            for (x_tie, pin, rail, net) in [(x_p, y_p, Nm::ZERO, "vss"), (x_n, y_n, height, "vdd")] {
                cell.add(Layer::Via2, f.rect(via_at(x_tie, pin)));
                cell.add_net(Layer::Metal3, f.rect(segment(Point::new(x_tie, pin), Point::new(x_tie, rail))), net);
                metal1_to_metal3(&mut cell, f, Point::new(x_tie, rail), net);
            }
            if slot.index != 0 {
                cell.add(Layer::Via3, f.rect(via_at(x_p, Nm::ZERO)));
            }
        }
    }

    // rails across the gaps, both ends included
    for upper_row in [false, true] {
        let f = frame(upper_row);
        for index in -1..=k {
            let x0 = pitch * index - GAP;
            let x1 = pitch * index;
            for (y0, y1, net) in [
                (-rail_half, rail_half, "vss"),
                (plan.ctrl.0, plan.ctrl.1, "ctrl"),
                (height - rail_half, height + rail_half, "vdd"),
            ] {
                cell.add_net(Layer::Metal1, f.rect(Rect::new(x0, y0, x1, y1)), net);
            }
        }
    }

    // stage wires inside a row: U shapes below the row, in its own frame
    let depth = g.depth;
    let mut runs: Vec<(String, Rect)> = Vec::new();
    for pair in slots(params).windows(2) {
        let [Slot { upper, index, role: Role::Stage(s) }, next] = pair else {
            continue;
        };
        if next.upper != *upper || next.role == Role::Dummy {
            continue;
        }
        let (f, s) = (frame(*upper), *s);
        let (outp, outn) = params.outputs(s);
        let e = pitch * *index + g.width;
        let e2 = e + GAP;
        let p = |x: Nm, y: Nm| f.point(x, y);
        let run_p = wire(&mut cell, &outp, [
            p(e, y_p), p(e, y_p), p(e, y_p - depth), p(e2 - inset, y_p - depth), p(e2 - inset, y_p), p(e2, y_p),
        ]);
        let run_n = wire(&mut cell, &outn, [
            p(e, y_n),
            p(e + PAIR, y_n),
            p(e + PAIR, y_n - depth),
            p(e2 - inset - PAIR, y_n - depth),
            p(e2 - inset - PAIR, y_n),
            p(e2, y_n),
        ]);
        runs.push((outp, run_p));
        runs.push((outn, run_n));
    }

    // the fold, from the lower row's last stage to the upper row's first,
    // and the return, from the upper row's last stage to stage 0, both
    // through the channel; outn legs run above outp legs
    let top = g.top;
    let [leg_p, leg_n] = g.channel;
    let fold = pitch * (k - 1) + g.width;
    let fold_to = fold - half_pitch;
    let (fold_p, fold_n) = params.outputs(k as usize - 1);
    runs.push((fold_p.clone(), wire(&mut cell, &fold_p, [
        Point::new(fold, y_p), Point::new(fold + inset, y_p), Point::new(fold + inset, leg_p),
        Point::new(fold_to + inset, leg_p), Point::new(fold_to + inset, top - y_p), Point::new(fold_to, top - y_p),
    ])));
    runs.push((fold_n.clone(), wire(&mut cell, &fold_n, [
        Point::new(fold, y_n), Point::new(fold + inset + y_n - y_p, y_n), Point::new(fold + inset + y_n - y_p, leg_n),
        Point::new(fold_to + inset + PAIR, leg_n), Point::new(fold_to + inset + PAIR, top - y_n), Point::new(fold_to, top - y_n),
    ])));
    let back = half_pitch;
    let (back_p, back_n) = params.outputs(n - 1);
    runs.push((back_p.clone(), wire(&mut cell, &back_p, [
        Point::new(back, top - y_p), Point::new(back, top - y_p), Point::new(back, leg_p),
        Point::new(-inset, leg_p), Point::new(-inset, y_p), Point::new(Nm::ZERO, y_p),
    ])));
    runs.push((back_n.clone(), wire(&mut cell, &back_n, [
        Point::new(back, top - y_n), Point::new(back - PAIR, top - y_n), Point::new(back - PAIR, leg_n),
        Point::new(y_p - y_n - inset, leg_n), Point::new(y_p - y_n - inset, y_n), Point::new(Nm::ZERO, y_n),
    ])));
    for (net, run) in &runs {
        cell.add_pin(net, Layer::Metal2, *run, PinDirection::Output, PinUse::Signal);
    }

    // start: a track outside each row from its held stage to the left end,
    // and a Metal3 riser there joining the two; neither passes a stage wire
    let left = -pitch - GAP;
    let riser = left - Nm::nm(500);
    let (x_gp, x_gn) = params.hold.gates();
    let lower_gate = Point::new(w_d + x_gn, g.start);
    let upper_gate = upper.point(pitch * (k - 1) + w_d + x_gp, g.start);
    for gate in [lower_gate, upper_gate] {
        cell.add_net(Layer::Metal2, segment(Point::new(riser, gate.y), gate), "start");
        cell.add(Layer::Via2, via_at(riser, gate.y));
    }
    cell.add_net(Layer::Metal3, segment(Point::new(riser, lower_gate.y), Point::new(riser, upper_gate.y)), "start");
    let pin = Rect::new(riser - WIRE_END, lower_gate.y - WIRE_HALF, riser + Nm::nm(600), lower_gate.y + WIRE_HALF);
    cell.add_pin("start", Layer::Metal2, pin, PinDirection::Input, PinUse::Signal);

    // vdd: the two rows' vdd rails joined across the channel
    // only between the return and the fold, so that their legs run over the
    // substrate as the in-row wires do
    let vdd = Rect::new(back + GAP, height - rail_half, fold_to - GAP, top - height + rail_half);
    cell.add_net(Layer::Metal1, vdd, "vdd");
    cell.add_pin("vdd", Layer::Metal1, vdd, PinDirection::Inout, PinUse::Power);

    // ctrl: a Metal4 strap from the hold cell of a middle stage of each
    // row, wide across the channel and narrow over the cells, where it
    // passes between the hold's drain straps
    let ctrl_y = Nm::centre(plan.ctrl.0, plan.ctrl.1).expect("the ctrl rail is an even number of steps");
    let hold_middle = params.hold.width().half().expect("whole pitches");
    let lower_x = pitch * ((k - 1) / 2) + w_d + hold_middle;
    let upper_x = pitch * ((k - 1) / 2).max(1) + w_d + hold_middle;
    for (f, x) in [(&lower, lower_x), (&upper, upper_x)] {
        metal1_to_metal3(&mut cell, f, Point::new(x, ctrl_y), "ctrl");
        cell.add_net(
            Layer::Metal3,
            f.rect(Rect::new(x - WIRE_HALF, ctrl_y - LANDING_HALF_LENGTH, x + WIRE_HALF, ctrl_y + LANDING_HALF_LENGTH)),
            "ctrl",
        );
        cell.add(Layer::Via3, f.rect(via_at(x, ctrl_y)));
    }
    let lower_stack = lower.point(lower_x, ctrl_y);
    let upper_stack = upper.point(upper_x, ctrl_y);
    let mid_y = top.half().expect("even");
    let strap = |cell: &mut Cell, a: Point, b: Point, half: Nm, wide: Nm, net: &str| -> Rect {
        let vertical_a = Rect::new(a.x - half, a.y.min(mid_y) - half, a.x + half, a.y.max(mid_y) + half);
        let across = Rect::new(a.x.min(b.x) - half, mid_y - wide, a.x.max(b.x) + half, mid_y + wide);
        let vertical_b = Rect::new(b.x - half, b.y.min(mid_y) - half, b.x + half, b.y.max(mid_y) + half);
        for rect in [vertical_a, across, vertical_b] {
            cell.add_net(Layer::Metal4, rect, net);
        }
        across
    };
    let ctrl = strap(&mut cell, lower_stack, upper_stack, CTRL_STRAP_HALF, CTRL_STRAP_WIDE, "ctrl");
    cell.add_pin("ctrl", Layer::Metal4, ctrl, PinDirection::Inout, PinUse::Power);

    // vss: the dummies' ties at both ends joined on Metal4
    let tie = |upper_row: bool, index: i64| frame(upper_row).point(pitch * index, Nm::ZERO);
    let vss_left = strap(&mut cell, tie(false, -1), tie(true, k), VSS_STRAP_HALF, VSS_STRAP_HALF, "vss");
    strap(&mut cell, tie(false, k), tie(true, -1), VSS_STRAP_HALF, VSS_STRAP_HALF, "vss");
    cell.add_pin("vss", Layer::Metal4, vss_left, PinDirection::Inout, PinUse::Ground);

    cell.into_library().expect("every child placed once by name")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn example() -> Params {
        let nm = Nm::nm;
        Params::new(CELL, 15, nm(300), nm(600), nm(150), nm(300)).unwrap()
    }

    #[test]
    fn phases_pair_up_by_stage() {
        let params = example();
        for s in 0..15 {
            let (outp, outn) = params.outputs(s);
            let mut pair = [outp, outn];
            pair.sort();
            let mut want = [format!("p[{s}]"), format!("p[{}]", s + 15)];
            want.sort();
            assert_eq!(pair, want);
        }
        assert_eq!(params.outputs(0).0, "p[0]");
        assert_eq!(params.outputs(1).1, "p[1]");
    }

    #[test]
    fn rows_hold_every_stage_once() {
        let params = example();
        let mut stages: Vec<usize> = slots(&params)
            .iter()
            .filter_map(|slot| match slot.role {
                Role::Stage(s) => Some(s),
                Role::Dummy => None,
            })
            .collect();
        stages.sort();
        assert_eq!(stages, (0..15).collect::<Vec<_>>());
        let dummies = slots(&params).iter().filter(|slot| slot.role == Role::Dummy).count();
        assert_eq!(dummies, 5);
    }

    #[test]
    fn stage_counts_are_refused_outside_the_odd_range() {
        let nm = Nm::nm;
        let refuse = |stages| Params::new(CELL, stages, nm(300), nm(600), nm(150), nm(300)).unwrap_err();
        assert!(matches!(refuse(3).cause, Cause::CountBelow { minimum: 5, .. }));
        assert!(matches!(refuse(33).cause, Cause::CountAbove { maximum: 31, .. }));
        assert!(matches!(refuse(16).cause, Cause::Wrong { .. }));
        assert_eq!(refuse(16).field, Field::Stages);
    }
}
