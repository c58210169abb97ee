use crate::error::{Cause, Field, ParamError};
use crate::geom::{Orientation, Point, Rect, Transform};
use std::sync::Arc;
use crate::layout::{Cell, LayoutError, Library, PinDirection, PinUse};
use crate::netlist::Subckt;
use crate::pdk::{rules, Device, Layer};
use crate::prim::mos::{Mos, CONT_PITCH};
use crate::units::Nm;

pub const CELL: &str = "delay_cell";
pub const PORTS: [&str; 7] = ["inp", "inn", "outp", "outn", "vdd", "ctrl", "vss"];
pub const LENGTH: Nm = Nm::nm(130);
/// Main fingers need no dog-bone; auxiliary ones may be narrower.
pub const MIN_MAIN_WIDTH: Nm = Nm::nm(300);
pub const MAX_MAIN_WIDTH: Nm = Nm::nm(4800);
/// Widest finger, which sets the height of the transistor rows.
pub const MAX_FINGER_WIDTH: Nm = Nm::nm(1200);
/// Most fingers in one half, main and auxiliary together.
pub const MAX_HALF_FINGERS: usize = 8;
pub const MAX_NAME_LENGTH: usize = 32;

/// One inverter: the NMOS and PMOS share each finger's gate.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Inverter {
    pub nmos: Mos,
    pub pmos: Mos,
}

impl Inverter {
    pub fn fingers(&self) -> usize {
        self.nmos.fingers
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Params {
    pub name: String,
    pub main: Inverter,
    pub aux: Inverter,
}

fn below(field: Field, value: Nm, minimum: Nm, what: &str) -> ParamError {
    ParamError::new(
        field,
        Cause::BelowMinimum {
            value,
            minimum,
            what: what.to_string(),
        },
    )
}

pub(crate) fn check_name(name: &str) -> Result<(), ParamError> {
    let wrong = |why: String| {
        ParamError::new(
            Field::Name,
            Cause::Wrong {
                text: format!("'{name}'"),
                why,
            },
        )
    };
    let mut chars = name.chars();
    let first_ok = chars.next().is_some_and(|c| c.is_ascii_lowercase());
    if !first_ok || !chars.all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
        return Err(wrong(
            "is no cell name; it must start with a lower-case letter and hold only lower-case letters, digits and _".to_string(),
        ));
    }
    if name.len() > MAX_NAME_LENGTH {
        return Err(wrong(format!(
            "is longer than the {MAX_NAME_LENGTH} characters of a GDS cell name"
        )));
    }
    if Device::ALL.iter().any(|device| device.model() == name) {
        return Err(wrong("is the name of a kit device".to_string()));
    }
    Ok(())
}

/// The finger width of `total` split `fingers` ways, if it falls on the grid.
fn split(total: Nm, fingers: usize) -> Option<Nm> {
    let steps = total.grid_steps();
    (steps % fingers as i64 == 0).then(|| Nm::steps(steps / fingers as i64))
}

fn least_fingers(widths: [Nm; 2]) -> usize {
    let widest = widths[0].max(widths[1]).value();
    let finger = MAX_FINGER_WIDTH.value();
    ((widest + finger - 1) / finger).max(1) as usize
}

impl Params {
    pub fn new(name: &str, wn: Nm, wp: Nm, wn_aux: Nm, wp_aux: Nm) -> Result<Params, ParamError> {
        check_name(name)?;
        for (field, width) in [(Field::Wn, wn), (Field::Wp, wp)] {
            if width < MIN_MAIN_WIDTH {
                return Err(below(field, width, MIN_MAIN_WIDTH, "a main device of delay_cell"));
            }
            if width > MAX_MAIN_WIDTH {
                return Err(ParamError::new(
                    field,
                    Cause::AboveMaximum {
                        value: width,
                        maximum: MAX_MAIN_WIDTH,
                        what: "a main device of delay_cell".to_string(),
                    },
                ));
            }
        }
        for (field, width, device) in [
            (Field::WnAux, wn_aux, Device::LvNmos),
            (Field::WpAux, wp_aux, Device::LvPmos),
        ] {
            if width < device.min_width() {
                let what = format!("{} width", device.model());
                return Err(below(field, width, device.min_width(), &what));
            }
        }
        for (field, width, other, limit) in [
            (Field::WnAux, wn_aux, Field::Wn, wn),
            (Field::WpAux, wp_aux, Field::Wp, wp),
        ] {
            if width > limit {
                return Err(ParamError::new(
                    field,
                    Cause::WiderThan {
                        value: width,
                        other,
                        limit,
                    },
                ));
            }
        }

        // the sources at both ends of a half are shared with the next half,
        // so main and auxiliary fingers together must be even
        let least_main = least_fingers([wn, wp]);
        let least_aux = least_fingers([wn_aux, wp_aux]);
        let mut choices = Vec::new();
        for main in least_main..=MAX_HALF_FINGERS {
            for aux in least_aux..=MAX_HALF_FINGERS {
                if (main + aux) % 2 == 0 && main + aux <= MAX_HALF_FINGERS {
                    choices.push((main + aux, main, aux));
                }
            }
        }
        choices.sort();
        for (_, main, aux) in choices {
            let widths = (split(wn, main), split(wp, main), split(wn_aux, aux), split(wp_aux, aux));
            let (Some(fn_main), Some(fp_main), Some(fn_aux), Some(fp_aux)) = widths else {
                continue;
            };
            let main_wide = fn_main >= MIN_MAIN_WIDTH && fp_main >= MIN_MAIN_WIDTH;
            let aux_legal = fn_aux >= Device::LvNmos.min_width() && fp_aux >= Device::LvPmos.min_width();
            // inner auxiliary columns have no main finger beside them to lend a pad
            let aux_contactable = aux == 1 || (fn_aux >= MIN_MAIN_WIDTH && fp_aux >= MIN_MAIN_WIDTH);
            if !(main_wide && aux_legal && aux_contactable) {
                continue;
            }
            let device = |kind: Device, width: Nm, fingers: usize| {
                Mos::new(kind, width, LENGTH, fingers as i64).expect("finger sizes are checked above")
            };
            return Ok(Params {
                name: name.to_string(),
                main: Inverter {
                    nmos: device(Device::LvNmos, fn_main, main),
                    pmos: device(Device::LvPmos, fp_main, main),
                },
                aux: Inverter {
                    nmos: device(Device::LvNmos, fn_aux, aux),
                    pmos: device(Device::LvPmos, fp_aux, aux),
                },
            });
        }
        // name the first width that no finger count puts on the grid, else all
        let alone = [
            (Field::Wn, wn, least_main, MIN_MAIN_WIDTH),
            (Field::Wp, wp, least_main, MIN_MAIN_WIDTH),
            (Field::WnAux, wn_aux, least_aux, Device::LvNmos.min_width()),
            (Field::WpAux, wp_aux, least_aux, Device::LvPmos.min_width()),
        ];
        let unsplittable = alone.iter().find(|(_, width, least, narrowest)| {
            (*least..=MAX_HALF_FINGERS)
                .all(|count| split(*width, count).is_none_or(|finger| finger < *narrowest))
        });
        let (field, value, others, why) = match unsplittable {
            Some((field, width, least, narrowest)) => (
                *field,
                *width,
                Vec::new(),
                format!(
                    "splits into no {least} to {MAX_HALF_FINGERS} equal fingers of at least {narrowest} um on the {} nm grid",
                    crate::units::GRID_NM
                ),
            ),
            None => (
                Field::Wn,
                wn,
                vec![(Field::Wp, wp), (Field::WnAux, wn_aux), (Field::WpAux, wp_aux)],
                format!(
                    "gives no even count of at most {MAX_HALF_FINGERS} fingers a half with every finger on the {} nm grid",
                    crate::units::GRID_NM
                ),
            ),
        };
        Err(ParamError::new(field, Cause::NoFingerSplit { value, others, why }))
    }
}

/// Main inverters inp to outp and inn to outn, and the auxiliary pair back
/// to back between the outputs. NMOS sources sit on ctrl, their bodies on vss.
pub fn schematic(params: &Params) -> Subckt {
    let mut subckt = Subckt::new(&params.name, &PORTS);
    let halves = [("1", "inp", "outp", "outn"), ("2", "inn", "outn", "outp")];
    for (index, input, output, other) in halves {
        params.main.nmos.add_to(
            &mut subckt,
            &format!("MN{index}"),
            [output, input, "ctrl", "vss"],
        );
        params.main.pmos.add_to(
            &mut subckt,
            &format!("MP{index}"),
            [output, input, "vdd", "vdd"],
        );
        params.aux.nmos.add_to(
            &mut subckt,
            &format!("MNA{index}"),
            [output, other, "ctrl", "vss"],
        );
        params.aux.pmos.add_to(
            &mut subckt,
            &format!("MPA{index}"),
            [output, other, "vdd", "vdd"],
        );
    }
    subckt
}

const GATE_TO_CONTACT: Nm = Nm::nm(140);
/// One finger: gate, contact and the space to both; every column sits on
/// this pitch, so a half is a whole number of pitches wide.
pub const PITCH: Nm =
    Nm::nm(LENGTH.value() + rules::CONT_SIZE.value() + 2 * GATE_TO_CONTACT.value());
/// Activ around a column's contacts, also where its fingers are narrower.
const COLUMN_HEIGHT: Nm = Nm::nm(300);
const COLUMN_HALF_WIDTH: Nm = Nm::nm(150);
const RAIL: Nm = Nm::nm(300);
const TRACK: Nm = Nm::nm(200);
const TRACK_PITCH: Nm = Nm::nm(410);
/// How far a track runs past a via at its end.
const TRACK_END: Nm = Nm::nm(145);
const LANDING_HALF_WIDTH: Nm = Nm::nm(250);
const LANDING_PAD_HALF: Nm = Nm::nm(150);
/// The input stubs reach back past the boundary for M2.d; a neighbour's
/// output track covers them there.
const INPUT_REACH: Nm = Nm::nm(580);
const STRAP_HALF_WIDTH: Nm = Nm::nm(100);
const POLY_PAD_HALF: Nm = Nm::nm(150);
const BAR_HALF_HEIGHT: Nm = Nm::nm(105);
/// Metal1 under a via: 10 nm beside it and a 50 nm endcap.
const VIA_SIDE: Nm = Nm::nm(10);
const VIA_ENDCAP: Nm = Nm::nm(50);
const NWELL_OVERHANG: Nm = Nm::nm(460);
const PSD_OVERHANG: Nm = Nm::nm(330);
/// The lowest NMOS Activ: its drain's via landing keeps M1.b to ctrl.
const NMOS_BOTTOM: Nm = Nm::nm(805);
const PMOS_TO_RAIL: Nm = Nm::nm(480);

/// Where the cell's rows and tracks lie, from the vss rail's centre line.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Plan {
    pub half: Nm,
    pub width: Nm,
    pub height: Nm,
    /// Centres of the tracks, from the bottom: outn's cross, p, outp's
    /// cross and n. Each track lies beside nets that switch the same way,
    /// or beside an empty slot, because outp and outn would double their
    /// coupling.
    pub tracks: [Nm; 4],
    pub nmos: (Nm, Nm),
    pub pmos: (Nm, Nm),
    pub ctrl: (Nm, Nm),
    /// Heights of the drain via stacks in the nmos and pmos rows.
    pub stacks: (Nm, Nm),
}

fn finger_widths(params: &Params, pmos: bool) -> Vec<Nm> {
    let pick = |inverter: &Inverter| {
        if pmos {
            inverter.pmos
        } else {
            inverter.nmos
        }
    };
    let (main, aux) = (pick(&params.main), pick(&params.aux));
    std::iter::repeat_n(main.width, main.fingers)
        .chain(std::iter::repeat_n(aux.width, aux.fingers))
        .collect()
}

/// Activ height of each column of a half, the first one shared with the
/// half before it, which ends with the same finger.
fn column_heights(widths: &[Nm]) -> Vec<Nm> {
    (0..widths.len())
        .map(|k| {
            let before = widths[(k + widths.len() - 1) % widths.len()];
            COLUMN_HEIGHT.max(before).max(widths[k])
        })
        .collect()
}

/// Contacts of a column of `height`, centred; a stack with an odd number of
/// spare grid steps sits one step low.
fn contact_rows(height: Nm) -> Vec<Nm> {
    let count = ((height.value() + 40) / CONT_PITCH.value()).max(1);
    let span = CONT_PITCH * count - rules::CONT_SPACE;
    let spare = height - span;
    let one_step_low = Nm::steps(spare.grid_steps() % 2);
    let bottom = (spare - one_step_low).half().expect("even by construction");
    (0..count).map(|j| bottom + CONT_PITCH * j).collect()
}

/// The Activ and contacts of one column from `y0` up; returns the span of
/// Metal1 that covers its contacts.
fn contact_column(cell: &mut Cell, x: Nm, y0: Nm, height: Nm) -> (Nm, Nm) {
    let cont_half = rules::CONT_SIZE.half().expect("even");
    cell.add(
        Layer::Activ,
        Rect::new(x - COLUMN_HALF_WIDTH, y0, x + COLUMN_HALF_WIDTH, y0 + height),
    );
    let contacts: Vec<Rect> = contact_rows(height)
        .into_iter()
        .map(|y| Rect::new(x - cont_half, y0 + y, x + cont_half, y0 + y + rules::CONT_SIZE))
        .collect();
    for contact in &contacts {
        cell.add(Layer::Cont, *contact);
    }
    (
        contacts[0].y0 - rules::METAL1_ENDCAP_CONT,
        contacts[contacts.len() - 1].y1 + rules::METAL1_ENDCAP_CONT,
    )
}

fn via_stack_centre(params: &Params, pmos: bool, row: (Nm, Nm)) -> Nm {
    let heights = column_heights(&finger_widths(params, pmos));
    let height = heights[1];
    let rows = contact_rows(height);
    let half_cont = rules::CONT_SIZE.half().expect("even");
    if pmos {
        row.1 - height + *rows.last().expect("one contact at least") + half_cont
    } else {
        row.0 + rows[0] + half_cont
    }
}

pub fn plan(params: &Params) -> Plan {
    let fingers = params.main.fingers() + params.aux.fingers();
    let half = PITCH * fingers as i64;
    let rail_half = RAIL.half().expect("even");
    let ctrl = (rail_half + rules::METAL1_SPACE, rail_half + rules::METAL1_SPACE + RAIL);
    let n_height = *column_heights(&finger_widths(params, false)).iter().max().expect("fingers");
    let p_height = *column_heights(&finger_widths(params, true)).iter().max().expect("fingers");
    let nmos = (NMOS_BOTTOM, NMOS_BOTTOM + n_height);

    // the lowest track keeps M1.b from the aux stub to the drain metal and
    // M2.b from the track to the via landing
    let n_stack = via_stack_centre(params, false, nmos);
    let via_half = rules::VIA1_SIZE.half().expect("even");
    let landing_reach = via_half + VIA_ENDCAP;
    let drain_top = nmos.1 - rules::ACTIV_ENCLOSE_CONT + rules::METAL1_ENDCAP_CONT;
    let n_metal_top = drain_top.max(n_stack + LANDING_PAD_HALF + Nm::steps(1));
    let lowest = (n_metal_top + rules::METAL1_SPACE + landing_reach)
        .max(n_stack + landing_reach + rules::METAL2_SPACE + TRACK.half().expect("even"));
    let tracks = [
        lowest,
        lowest + TRACK_PITCH * 2,
        lowest + TRACK_PITCH * 3,
        lowest + TRACK_PITCH * 4,
    ];

    // the pmos row sits on the top track by the same two rules; both move
    // with the row, so the row is raised by the larger shortfall
    let lowest_pmos = (tracks[3], tracks[3] + p_height);
    let stack = via_stack_centre(params, true, lowest_pmos);
    let drain_bottom = lowest_pmos.0 + rules::ACTIV_ENCLOSE_CONT - rules::METAL1_ENDCAP_CONT;
    let metal_bottom = drain_bottom.min(stack - LANDING_PAD_HALF + Nm::steps(1));
    let shortfall = (tracks[3] - (metal_bottom - rules::METAL1_SPACE - landing_reach))
        .max(tracks[3] - (stack - landing_reach - rules::METAL2_SPACE - TRACK.half().expect("even")))
        .max(Nm::ZERO);
    let pmos = (lowest_pmos.0 + shortfall, lowest_pmos.1 + shortfall);
    let p_top = pmos.1;
    let mut height = p_top + PMOS_TO_RAIL;
    // the pitch of flipped rows stays a whole number of 10 nm steps
    height += Nm::steps(height.grid_steps() % 2);
    Plan {
        half,
        width: half * 2,
        height,
        tracks,
        nmos,
        pmos,
        ctrl,
        stacks: (n_stack, stack + shortfall),
    }
}

/// One half at `x0`: its fingers, columns, gates and the metal that both
/// halves share by translation. Drains go up to Metal3 straps.
fn draw_half(
    cell: &mut Cell,
    params: &Params,
    plan: &Plan,
    x0: Nm,
    nets: [&str; 3],
    closing: bool,
) {
    let [input, output, other] = nets;
    let nm = Nm::nm;
    let cont_half = rules::CONT_SIZE.half().expect("even");
    let via_half = rules::VIA1_SIZE.half().expect("even");
    let main = params.main.fingers();
    let fingers = main + params.aux.fingers();
    let column_x = |k: usize| x0 + PITCH * k as i64;
    let gate_x = |k: usize| column_x(k) + PITCH.half().expect("even");

    for (pmos, row) in [(false, plan.nmos), (true, plan.pmos)] {
        let widths = finger_widths(params, pmos);
        let heights = column_heights(&widths);
        let align = |height: Nm| {
            if pmos {
                (row.1 - height, row.1)
            } else {
                (row.0, row.0 + height)
            }
        };
        for (k, width) in widths.iter().enumerate() {
            let (y0, y1) = align(*width);
            cell.add(Layer::Activ, Rect::new(column_x(k), y0, column_x(k + 1), y1));
        }
        let closing_column = closing.then_some((fingers, heights[0]));
        for (k, height) in heights.iter().copied().enumerate().chain(closing_column) {
            let x = column_x(k);
            let height = &height;
            let (y0, _) = align(*height);
            let (low, high) = contact_column(cell, x, y0, *height);
            if k % 2 == 0 {
                // sources into ctrl or vdd
                let strap = if pmos {
                    Rect::new(x - cont_half, low, x + cont_half, plan.height)
                } else {
                    Rect::new(x - cont_half, plan.ctrl.0, x + cont_half, high)
                };
                cell.add_net(Layer::Metal1, strap, if pmos { "vdd" } else { "ctrl" });
                continue;
            }
            let centre = if pmos { plan.stacks.1 } else { plan.stacks.0 };
            let via = Rect::new(x - via_half, centre - via_half, x + via_half, centre + via_half);
            // a square of Metal1 area M1.d around the via
            let under_via = Rect::new(
                x - LANDING_PAD_HALF,
                centre - LANDING_PAD_HALF + Nm::steps(1),
                x + LANDING_PAD_HALF,
                centre + LANDING_PAD_HALF + Nm::steps(1),
            );
            let strap = Rect::new(
                x - cont_half,
                low.min(under_via.y0),
                x + cont_half,
                high.max(under_via.y1),
            );
            cell.add_net(Layer::Metal1, strap, output);
            cell.add_net(Layer::Metal1, under_via, output);
            cell.add(Layer::Via1, via);
            let landing = Rect::new(
                x - LANDING_HALF_WIDTH,
                via.y0 - VIA_ENDCAP,
                x + LANDING_HALF_WIDTH,
                via.y1 + VIA_ENDCAP,
            );
            cell.add_net(Layer::Metal2, landing, output);
            cell.add(Layer::Via2, via);
        }
    }

    // drain straps on Metal3 from the nmos landing to the pmos one
    let (n_stack, p_stack) = plan.stacks;
    for k in (1..fingers).step_by(2) {
        let x = column_x(k);
        cell.add_net(
            Layer::Metal3,
            Rect::new(
                x - STRAP_HALF_WIDTH,
                n_stack - via_half - VIA_ENDCAP,
                x + STRAP_HALF_WIDTH,
                p_stack + via_half + VIA_ENDCAP,
            ),
            output,
        );
    }

    // gates, their pads and the poly joining a group
    let bottom = plan.nmos.0 - nm(180);
    let top = plan.pmos.1 + nm(180);
    let groups = [(0..main, plan.tracks[3], input), (main..fingers, plan.tracks[0], other)];
    for (range, level, net) in groups {
        let first = gate_x(range.start);
        let last = gate_x(range.end - 1);
        let gate_half = LENGTH.half().expect("even");
        for k in range.clone() {
            let x = gate_x(k);
            cell.add(Layer::GatPoly, Rect::new(x - gate_half, bottom, x + gate_half, top));
            cell.add(
                Layer::Cont,
                Rect::new(x - cont_half, level - cont_half, x + cont_half, level + cont_half),
            );
        }
        cell.add(
            Layer::GatPoly,
            Rect::new(
                first - POLY_PAD_HALF,
                level - POLY_PAD_HALF,
                last + POLY_PAD_HALF,
                level + POLY_PAD_HALF,
            ),
        );
        // the bar reaches the stub at the half's first column (main) or its
        // first drain (aux), where the tracks are met
        let stub_x = if range.start == 0 { column_x(0) } else { column_x(1) };
        let bar = Rect::new(
            stub_x - via_half - VIA_ENDCAP,
            level - BAR_HALF_HEIGHT,
            last + cont_half + rules::METAL1_ENDCAP_CONT,
            level + BAR_HALF_HEIGHT,
        );
        cell.add_net(Layer::Metal1, bar, net);
        // a via on a bar has its endcaps along the bar, one at a stub's
        // end along the stub
        let (low, high) = if range.start == 0 {
            (plan.tracks[1] - via_half - VIA_ENDCAP, bar.y1)
        } else {
            // a head on the stub, so that the via's endcaps run across and
            // the stub ends M1.b below the main bar
            let head = plan.tracks[2];
            cell.add_net(
                Layer::Metal1,
                Rect::new(bar.x0, head - BAR_HALF_HEIGHT, stub_x + via_half + VIA_ENDCAP, head + BAR_HALF_HEIGHT),
                net,
            );
            (bar.y0, head + BAR_HALF_HEIGHT)
        };
        let stub = Rect::new(stub_x - via_half - VIA_SIDE, low, stub_x + via_half + VIA_SIDE, high);
        cell.add_net(Layer::Metal1, stub, net);
    }
}

fn via(x: Nm, y: Nm) -> Rect {
    let half = rules::VIA1_SIZE.half().expect("even");
    Rect::new(x - half, y - half, x + half, y + half)
}

fn track(x0: Nm, x1: Nm, y: Nm) -> Rect {
    let half = TRACK.half().expect("even");
    Rect::new(x0 - TRACK_END, y - half, x1 + TRACK_END, y + half)
}

pub fn layout(params: &Params) -> Library {
    let mut cell = Cell::new(params.name.as_str());
    let plan = plan(params);
    let (half, width) = (plan.half, plan.width);
    let [cross_n, track_p, cross_p, track_n] = plan.tracks;

    draw_half(&mut cell, params, &plan, Nm::ZERO, ["inp", "outp", "outn"], false);
    draw_half(&mut cell, params, &plan, half, ["inn", "outn", "outp"], true);

    // the tracks: inputs and outputs on the same height at opposite edges,
    // and one cross track a net, both from the first drain of half A to the
    // first drain of half B, so that outp and outn carry equal metal
    let first_a = PITCH;
    let first_b = half + PITCH;
    let drains = |x0: Nm| (1..half.value() / PITCH.value()).step_by(2).map(move |k| x0 + PITCH * k);
    cell.add_net(Layer::Metal2, track(first_a, width, track_p), "outp");
    cell.add_net(Layer::Metal2, track(first_b, width, track_n), "outn");
    let reach = INPUT_REACH - TRACK_END;
    cell.add_net(Layer::Metal2, track(-reach, half, track_n), "inn");
    cell.add_net(Layer::Metal2, track(-reach, Nm::ZERO, track_p), "inp");
    cell.add_net(Layer::Metal2, track(first_a, first_b, cross_p), "outp");
    cell.add_net(Layer::Metal2, track(first_a, first_b, cross_n), "outn");
    cell.add(Layer::Via1, via(Nm::ZERO, track_p));
    cell.add(Layer::Via1, via(half, track_n));
    cell.add(Layer::Via1, via(first_a, cross_n));
    cell.add(Layer::Via1, via(first_b, cross_p));
    for x in drains(Nm::ZERO) {
        cell.add(Layer::Via2, via(x, track_p));
    }
    for x in drains(half) {
        cell.add(Layer::Via2, via(x, track_n));
    }
    cell.add(Layer::Via2, via(first_a, cross_p));
    cell.add(Layer::Via2, via(first_b, cross_n));

    // rails on the boundaries, taps under vss and vdd with their contacts on
    // the columns, so that abutting cells put theirs on the same spots
    let rail_half = RAIL.half().expect("even");
    let span = |y0: Nm, y1: Nm| Rect::new(-COLUMN_HALF_WIDTH, y0, width + COLUMN_HALF_WIDTH, y1);
    let vss = span(-rail_half, rail_half);
    let vdd = span(plan.height - rail_half, plan.height + rail_half);
    let ctrl = span(plan.ctrl.0, plan.ctrl.1);
    let cont_half = rules::CONT_SIZE.half().expect("even");
    for (rail, centre) in [(vss, Nm::ZERO), (vdd, plan.height)] {
        cell.add(Layer::Activ, rail);
        for k in 0..=2 * half.value() / PITCH.value() {
            let x = PITCH * k;
            cell.add(
                Layer::Cont,
                Rect::new(x - cont_half, centre - cont_half, x + cont_half, centre + cont_half),
            );
        }
    }
    cell.add(Layer::PSd, vss.grow(rules::PSD_ENCLOSE_ACTIV_PWELL));
    cell.add(
        Layer::PSd,
        Rect::new(
            -PSD_OVERHANG,
            plan.pmos.0 - Nm::nm(300),
            width + PSD_OVERHANG,
            plan.pmos.1 + Nm::nm(300),
        ),
    );
    cell.add(
        Layer::NWell,
        Rect::new(
            -NWELL_OVERHANG,
            plan.pmos.0 - Nm::nm(310),
            width + NWELL_OVERHANG,
            plan.height + rail_half + Nm::nm(240),
        ),
    );

    for (name, rect, direction) in [
        ("inp", track(Nm::ZERO, Nm::ZERO, track_p), PinDirection::Input),
        ("inn", track(Nm::ZERO, Nm::ZERO, track_n), PinDirection::Input),
        ("outp", track(width, width, track_p), PinDirection::Output),
        ("outn", track(width, width, track_n), PinDirection::Output),
    ] {
        cell.add_pin(name, Layer::Metal2, rect, direction, PinUse::Signal);
    }
    cell.add_pin("vdd", Layer::Metal1, vdd, PinDirection::Inout, PinUse::Power);
    cell.add_pin("ctrl", Layer::Metal1, ctrl, PinDirection::Inout, PinUse::Power);
    cell.add_pin("vss", Layer::Metal1, vss, PinDirection::Inout, PinUse::Ground);

    cell.boundary = Some(Rect::new(Nm::ZERO, Nm::ZERO, width, plan.height));
    cell.into_library().expect("a flat cell places no other cell")
}

/// Two cells side by side, and a second row flipped onto the first row's
/// vdd rail: the arrangement of the ring, drawn for the tiling checks.
pub fn tile(params: &Params) -> Result<Library, LayoutError> {
    let library = layout(params);
    let cell = library.top().expect("the delay cell").clone();
    let boundary = cell.boundary.expect("the delay cell has a boundary");
    let (width, height) = (boundary.width(), boundary.height());
    let cell = Arc::new(cell);
    let mut tile = Cell::new(format!("{}_tile", params.name));
    for (name, orientation, x, y) in [
        ("a", Orientation::R0, Nm::ZERO, Nm::ZERO),
        ("b", Orientation::R0, width, Nm::ZERO),
        ("c", Orientation::MX, Nm::ZERO, height * 2),
        ("d", Orientation::MX, width, height * 2),
    ] {
        tile.place(name, cell.clone(), Transform::new(orientation, Point::new(x, y)))?;
    }
    tile.boundary = Some(Rect::new(Nm::ZERO, Nm::ZERO, width * 2, height * 2));
    tile.into_library()
}


pub const HOLD_PORTS: [&str; 7] = ["outp", "outn", "gp", "gn", "vdd", "ctrl", "vss"];

/// The hold cell beside each delay cell of the ring: a PMOS from vdd to
/// each output, twice the main PMOS width. Its outputs run through on the
/// delay cell's tracks, and its rails continue the delay cell's.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Hold {
    pub name: String,
    pub device: Mos,
}

impl Hold {
    pub fn new(name: &str, params: &Params) -> Result<Hold, ParamError> {
        check_name(name)?;
        let main = params.main.pmos;
        let device = Mos::new(Device::LvPmos, main.width, LENGTH, 2 * main.fingers as i64)
            .expect("the main PMOS finger is legal");
        Ok(Hold {
            name: name.to_string(),
            device,
        })
    }

    fn fingers(&self) -> usize {
        self.device.fingers
    }

    /// Columns of the outp device start one pitch in, those of the outn
    /// device one pitch after its last one; the cell ends on the last.
    fn columns(&self, outn: bool) -> impl Iterator<Item = (usize, Nm)> {
        let first = if outn { self.fingers() + 2 } else { 1 };
        (0..=self.fingers()).map(move |k| (k, PITCH * (first + k) as i64))
    }

    pub fn width(&self) -> Nm {
        PITCH * (2 * self.fingers() + 2) as i64
    }

    /// Where the gate bars of the outp and outn devices meet a source
    /// column, at the height of track 2: the ring ties them there or
    /// takes them up to its start track.
    pub fn gates(&self) -> (Nm, Nm) {
        (
            PITCH * (self.fingers() + 1) as i64,
            PITCH * (self.fingers() + 2) as i64,
        )
    }
}

pub fn hold_schematic(hold: &Hold) -> Subckt {
    let mut subckt = Subckt::new(&hold.name, &HOLD_PORTS);
    hold.device.add_to(&mut subckt, "MHP", ["outp", "gp", "vdd", "vdd"]);
    hold.device.add_to(&mut subckt, "MHN", ["outn", "gn", "vdd", "vdd"]);
    subckt
}

pub fn hold_layout(hold: &Hold, plan: &Plan) -> Library {
    let mut cell = Cell::new(hold.name.as_str());
    let width = hold.width();
    let finger = hold.device.width;
    let height = COLUMN_HEIGHT.max(finger);
    let cont_half = rules::CONT_SIZE.half().expect("even");
    let via_half = rules::VIA1_SIZE.half().expect("even");
    let gate_half = LENGTH.half().expect("even");
    let [_, track_p, level, track_n] = plan.tracks;
    let top = plan.pmos.1;
    let stack = plan.stacks.1;

    for (outn, drain, gate) in [(false, "outp", "gp"), (true, "outn", "gn")] {
        let columns: Vec<(usize, Nm)> = hold.columns(outn).collect();
        let track = if outn { track_n } else { track_p };
        for window in columns.windows(2) {
            let (x0, x1) = (window[0].1, window[1].1);
            cell.add(Layer::Activ, Rect::new(x0, top - finger, x1, top));
        }
        for &(k, x) in &columns {
            let (low, high) = contact_column(&mut cell, x, top - height, height);
            if k % 2 == 0 {
                cell.add_net(Layer::Metal1, Rect::new(x - cont_half, low, x + cont_half, plan.height), "vdd");
                continue;
            }

            // drain: up to Metal2 at the delay cell's stack height, then
            // down on Metal3 to the output's track
            let under_via = Rect::new(
                x - LANDING_PAD_HALF,
                stack - LANDING_PAD_HALF + Nm::steps(1),
                x + LANDING_PAD_HALF,
                stack + LANDING_PAD_HALF + Nm::steps(1),
            );
            let strap = Rect::new(x - cont_half, low.min(under_via.y0), x + cont_half, high.max(under_via.y1));
            cell.add_net(Layer::Metal1, strap, drain);
            cell.add_net(Layer::Metal1, under_via, drain);
            cell.add(Layer::Via1, via(x, stack));
            cell.add_net(
                Layer::Metal2,
                Rect::new(x - LANDING_HALF_WIDTH, stack - via_half - VIA_ENDCAP, x + LANDING_HALF_WIDTH, stack + via_half + VIA_ENDCAP),
                drain,
            );
            cell.add(Layer::Via2, via(x, stack));
            cell.add(Layer::Via2, via(x, track));
            // both drains reach down to the outp track, so that outp and
            // outn carry the same Metal3
            cell.add_net(
                Layer::Metal3,
                Rect::new(x - STRAP_HALF_WIDTH, track_p - via_half - VIA_ENDCAP, x + STRAP_HALF_WIDTH, stack + via_half + VIA_ENDCAP),
                drain,
            );
        }

        // gates down to a bar at track 2, which reaches the source column
        // at the device's inner end
        let gates: Vec<Nm> = columns[..columns.len() - 1].iter().map(|(_, x)| *x + PITCH.half().expect("even")).collect();
        for &x in &gates {
            cell.add(Layer::GatPoly, Rect::new(x - gate_half, level - POLY_PAD_HALF, x + gate_half, top + Nm::nm(180)));
            cell.add(Layer::Cont, Rect::new(x - cont_half, level - cont_half, x + cont_half, level + cont_half));
        }
        let (first, last) = (gates[0], gates[gates.len() - 1]);
        cell.add(
            Layer::GatPoly,
            Rect::new(first - POLY_PAD_HALF, level - POLY_PAD_HALF, last + POLY_PAD_HALF, level + POLY_PAD_HALF),
        );
        let (gp, gn) = hold.gates();
        let bar = if outn {
            Rect::new(gn - via_half - VIA_ENDCAP, level - BAR_HALF_HEIGHT, last + cont_half + rules::METAL1_ENDCAP_CONT, level + BAR_HALF_HEIGHT)
        } else {
            Rect::new(first - cont_half - rules::METAL1_ENDCAP_CONT, level - BAR_HALF_HEIGHT, gp + via_half + VIA_ENDCAP, level + BAR_HALF_HEIGHT)
        };
        cell.add_pin(gate, Layer::Metal1, bar, PinDirection::Input, PinUse::Signal);
    }

    // the delay cell's tracks carried through
    cell.add_pin("outp", Layer::Metal2, track(Nm::ZERO, width, track_p), PinDirection::Output, PinUse::Signal);
    cell.add_pin("outn", Layer::Metal2, track(Nm::ZERO, width, track_n), PinDirection::Output, PinUse::Signal);

    // rails, taps and wells as in the delay cell
    let rail_half = RAIL.half().expect("even");
    let span = |y0: Nm, y1: Nm| Rect::new(-COLUMN_HALF_WIDTH, y0, width + COLUMN_HALF_WIDTH, y1);
    let vss = span(-rail_half, rail_half);
    let vdd = span(plan.height - rail_half, plan.height + rail_half);
    let ctrl = span(plan.ctrl.0, plan.ctrl.1);
    for (rail, centre) in [(vss, Nm::ZERO), (vdd, plan.height)] {
        cell.add(Layer::Activ, rail);
        for k in 1..=(2 * hold.fingers() + 2) {
            let x = PITCH * k as i64;
            cell.add(Layer::Cont, Rect::new(x - cont_half, centre - cont_half, x + cont_half, centre + cont_half));
        }
    }
    cell.add(Layer::PSd, vss.grow(rules::PSD_ENCLOSE_ACTIV_PWELL));
    cell.add(
        Layer::PSd,
        Rect::new(-PSD_OVERHANG, plan.pmos.0 - Nm::nm(300), width + PSD_OVERHANG, plan.pmos.1 + Nm::nm(300)),
    );
    cell.add(
        Layer::NWell,
        Rect::new(-NWELL_OVERHANG, plan.pmos.0 - Nm::nm(310), width + NWELL_OVERHANG, plan.height + rail_half + Nm::nm(240)),
    );
    cell.add_pin("vdd", Layer::Metal1, vdd, PinDirection::Inout, PinUse::Power);
    cell.add_pin("ctrl", Layer::Metal1, ctrl, PinDirection::Inout, PinUse::Power);
    cell.add_pin("vss", Layer::Metal1, vss, PinDirection::Inout, PinUse::Ground);
    cell.boundary = Some(Rect::new(Nm::ZERO, Nm::ZERO, width, plan.height));
    cell.into_library().expect("a flat cell places no other cell")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Target;
    use crate::pdk::Device;

    fn example() -> Params {
        let nm = Nm::nm;
        Params::new(CELL, nm(300), nm(600), nm(150), nm(300)).unwrap()
    }

    #[test]
    fn eight_transistors_of_the_requested_sizes() {
        let subckt = schematic(&example());
        let devices: Vec<_> = subckt.devices().collect();
        assert_eq!(devices.len(), 8);
        let mut sizes: Vec<(Device, String)> = devices
            .iter()
            .map(|i| match &i.target {
                Target::Device { device, params } => (*device, params[0].1.clone()),
                _ => unreachable!(),
            })
            .collect();
        sizes.sort_by_key(|(d, w)| (d.model(), w.clone()));
        let expected = [
            (Device::LvNmos, "0.15u"),
            (Device::LvNmos, "0.15u"),
            (Device::LvNmos, "0.3u"),
            (Device::LvNmos, "0.3u"),
            (Device::LvPmos, "0.3u"),
            (Device::LvPmos, "0.3u"),
            (Device::LvPmos, "0.6u"),
            (Device::LvPmos, "0.6u"),
        ];
        for ((device, width), (want_device, want_width)) in sizes.iter().zip(expected) {
            assert_eq!((*device, width.as_str()), (want_device, want_width));
        }
    }

    #[test]
    fn sources_and_bodies() {
        let subckt = schematic(&example());
        for instance in subckt.devices() {
            let Target::Device { device, .. } = &instance.target else {
                unreachable!()
            };
            match device {
                Device::LvNmos => assert_eq!(
                    (instance.nets[2].as_str(), instance.nets[3].as_str()),
                    ("ctrl", "vss")
                ),
                Device::LvPmos => assert_eq!(
                    (instance.nets[2].as_str(), instance.nets[3].as_str()),
                    ("vdd", "vdd")
                ),
                _ => panic!("unexpected device"),
            }
        }
        let text = subckt.to_spice();
        assert!(
            text.contains("XMN1 outp inp ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1"),
            "{text}"
        );
        assert!(
            text.contains("XMPA2 outn outp vdd vdd sg13_lv_pmos w=0.3u"),
            "{text}"
        );
    }

    #[test]
    fn refusals_carry_the_field_and_the_cause() {
        let nm = Nm::nm;
        let refuse = |wn, wp, wn_aux, wp_aux| {
            Params::new(CELL, nm(wn), nm(wp), nm(wn_aux), nm(wp_aux)).unwrap_err()
        };
        let error = refuse(300, 600, 145, 300);
        assert_eq!(error.field, Field::WnAux);
        assert!(matches!(error.cause, Cause::BelowMinimum { minimum, .. } if minimum == nm(150)));
        let error = refuse(295, 600, 150, 300);
        assert_eq!(error.field, Field::Wn);
        assert!(matches!(error.cause, Cause::BelowMinimum { .. }));
        let error = refuse(300, 4805, 150, 300);
        assert_eq!(error.field, Field::Wp);
        assert!(matches!(error.cause, Cause::AboveMaximum { .. }));
        let error = refuse(300, 600, 150, 605);
        assert_eq!(error.field, Field::WpAux);
        assert!(matches!(error.cause, Cause::WiderThan { other: Field::Wp, .. }));
        let error = Params::new("rppd", nm(300), nm(600), nm(150), nm(300)).unwrap_err();
        assert_eq!(error.field, Field::Name);
        assert!(matches!(error.cause, Cause::Wrong { .. }));
    }

    #[test]
    fn widths_split_into_an_even_count_of_fingers_a_half() {
        let nm = Nm::nm;
        let fingers = |wn, wp, wn_aux, wp_aux| {
            let params = Params::new(CELL, nm(wn), nm(wp), nm(wn_aux), nm(wp_aux)).unwrap();
            let (main, aux) = (params.main, params.aux);
            assert_eq!(main.nmos.width * main.fingers() as i64, nm(wn));
            assert_eq!(main.pmos.width * main.fingers() as i64, nm(wp));
            assert_eq!(aux.nmos.width * aux.fingers() as i64, nm(wn_aux));
            assert_eq!(aux.pmos.width * aux.fingers() as i64, nm(wp_aux));
            (main.fingers(), aux.fingers())
        };
        assert_eq!(fingers(300, 600, 150, 300), (1, 1));
        assert_eq!(fingers(1200, 2400, 600, 1200), (2, 2));
        assert_eq!(fingers(1200, 1200, 1200, 1200), (1, 1));
        assert_eq!(fingers(1200, 3000, 600, 600), (3, 1));
        assert_eq!(fingers(1200, 1500, 600, 600), (2, 2));
    }

    #[test]
    fn a_width_with_no_split_on_the_grid_is_refused() {
        let nm = Nm::nm;
        let error = Params::new(CELL, nm(1205), nm(1200), nm(300), nm(300)).unwrap_err();
        assert_eq!(error.field, Field::Wn);
        assert!(matches!(error.cause, Cause::NoFingerSplit { .. }), "{error}");
    }
}
