use crate::error::{Cause, Field, ParamError};
use crate::geom::Rect;
use crate::layout::{Cell, Library, PinDirection, PinUse};
use crate::netlist::Subckt;
use crate::pdk::{rules, Device, Layer};
use crate::prim::mos::Mos;
use crate::prim::tap;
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

fn check_name(name: &str) -> Result<(), ParamError> {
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
        let (field, value, why) = match unsplittable {
            Some((field, width, least, _)) => (
                *field,
                *width,
                format!(
                    "splits into no {least} to {MAX_HALF_FINGERS} fingers of equal width on the {} nm grid",
                    crate::units::GRID_NM
                ),
            ),
            None => (
                Field::Wn,
                wn,
                format!(
                    "with --wp {wp}, --wn-aux {wn_aux} and --wp-aux {wp_aux} um gives no even count of at most {MAX_HALF_FINGERS} fingers a half with every finger on the {} nm grid",
                    crate::units::GRID_NM
                ),
            ),
        };
        Err(ParamError::new(field, Cause::NoFingerSplit { value, why }))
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

const HALF_WIDTH: Nm = Nm::nm(1250);
const CELL_EDGE: Nm = Nm::nm(310);
const STRIP: Nm = Nm::nm(810);
const SHARED_PAD: Nm = Nm::nm(1100);
const SOURCE_X: Nm = Nm::nm(70);
const DRAIN_X: Nm = Nm::nm(580);
const SHARED_X: Nm = Nm::nm(1170);
const MAIN_GATE_X: Nm = Nm::nm(340);
const AUX_GATE_X: Nm = Nm::nm(880);
const SPACE: Nm = Nm::nm(180);
const RAIL: Nm = Nm::nm(300);

/// Heights of the cell, from the bottom of the NMOS channel.
struct Plan {
    /// Top of the NMOS source straps; the pads and tracks sit above it.
    base: Nm,
    nmos_contact_bottom: Nm,
    pmos_bottom: Nm,
    pmos_top: Nm,
    pmos_contact_bottom: Nm,
    ctrl: (Nm, Nm),
    vss: (Nm, Nm),
    vdd: (Nm, Nm),
}

fn plan(params: &Params) -> Plan {
    let n = params.main.nmos.drawing();
    let p = params.main.pmos.drawing();
    // the gate heads keep Gat.d and Cnt.e to the NMOS channel as well as
    // Metal1 space to the source straps
    let strap_top = n.contact_bottom + n.contact_span + rules::METAL1_ENDCAP_CONT;
    let base = strap_top.max(params.main.nmos.width - Nm::nm(110));
    let pmos_contact_bottom = base + Nm::nm(1110);
    let pmos_bottom = pmos_contact_bottom - p.contact_bottom;
    let pmos_top = pmos_bottom + params.main.pmos.width;
    let ctrl_top = n.contact_bottom - rules::METAL1_ENDCAP_CONT - SPACE;
    let vss_top = ctrl_top - RAIL - SPACE;
    let vdd_bottom = pmos_top + Nm::nm(330);
    Plan {
        base,
        nmos_contact_bottom: n.contact_bottom,
        pmos_bottom,
        pmos_top,
        pmos_contact_bottom,
        ctrl: (ctrl_top - RAIL, ctrl_top),
        vss: (vss_top - RAIL, vss_top),
        vdd: (vdd_bottom, vdd_bottom + RAIL),
    }
}

fn centred(outer: Nm, inner: Nm) -> Nm {
    Nm::steps((outer - inner).grid_steps() / 2)
}

/// The left half, which the right half mirrors: the main inverter of
/// `input` and the auxiliary inverter of `other`, both driving `output`.
fn half(
    cell: &mut Cell,
    params: &Params,
    plan: &Plan,
    nets: [&str; 3],
    mirror: bool,
) -> (Rect, Rect) {
    let [input, output, other] = nets;
    let place = |r: Rect| {
        if mirror {
            Rect::new(HALF_WIDTH * 2 - r.x1, r.y0, HALF_WIDTH * 2 - r.x0, r.y1)
        } else {
            r
        }
    };
    let add = |cell: &mut Cell, layer: Layer, r: Rect| cell.add(layer, place(r));
    let add_net =
        |cell: &mut Cell, layer: Layer, r: Rect, net: &str| cell.add_net(layer, place(r), net);
    let nm = Nm::nm;
    let cont = rules::CONT_SIZE;
    let (wn, wp) = (params.main.nmos.width, params.main.pmos.width);
    let (wn_aux, wp_aux) = (params.aux.nmos.width, params.aux.pmos.width);
    let n = params.main.nmos.drawing();
    let p = params.main.pmos.drawing();

    // nmos row: main strip, auxiliary channel, half the shared pad
    add(cell, Layer::Activ, Rect::new(Nm::ZERO, Nm::ZERO, STRIP, wn));
    let aux_n_bottom = centred(wn, wn_aux);
    add(
        cell,
        Layer::Activ,
        Rect::new(STRIP, aux_n_bottom, SHARED_PAD, aux_n_bottom + wn_aux),
    );
    add(
        cell,
        Layer::Activ,
        Rect::new(SHARED_PAD, Nm::ZERO, HALF_WIDTH, wn),
    );

    // pmos row, the same
    let pmos = plan.pmos_bottom;
    add(
        cell,
        Layer::Activ,
        Rect::new(Nm::ZERO, pmos, STRIP, plan.pmos_top),
    );
    let aux_p_bottom = pmos + centred(wp, wp_aux);
    let aux_p_top = aux_p_bottom + wp_aux;
    add(
        cell,
        Layer::Activ,
        Rect::new(STRIP, aux_p_bottom, SHARED_PAD, aux_p_top),
    );
    add(
        cell,
        Layer::Activ,
        Rect::new(SHARED_PAD, pmos, HALF_WIDTH, plan.pmos_top),
    );

    // contacts of the source and drain columns; the shared column is drawn once
    let shared = if mirror { vec![] } else { vec![SHARED_X] };
    for x in [SOURCE_X, DRAIN_X].into_iter().chain(shared) {
        let nmos = Mos::column(&n, x, plan.nmos_contact_bottom);
        let pmos = Mos::column(&p, x, plan.pmos_contact_bottom);
        for contact in nmos.into_iter().chain(pmos) {
            cell.add(Layer::Cont, place(contact));
        }
    }

    // gates with their heads
    let base = plan.base;
    add(
        cell,
        Layer::GatPoly,
        Rect::new(
            MAIN_GATE_X,
            -SPACE,
            MAIN_GATE_X + LENGTH,
            plan.pmos_top + SPACE,
        ),
    );
    add(
        cell,
        Layer::GatPoly,
        Rect::new(
            AUX_GATE_X,
            aux_n_bottom - SPACE,
            AUX_GATE_X + LENGTH,
            aux_p_top + SPACE,
        ),
    );
    let main_pad = Rect::new(nm(60), base + nm(180), nm(360), base + nm(480));
    add(
        cell,
        Layer::GatPoly,
        Rect::new(nm(60), base + nm(180), MAIN_GATE_X + LENGTH, base + nm(480)),
    );
    add(
        cell,
        Layer::Cont,
        Rect::new(nm(130), base + nm(250), nm(290), base + nm(410)),
    );
    add_net(cell, Layer::Metal1, main_pad, input);
    add(
        cell,
        Layer::GatPoly,
        Rect::new(nm(860), base + nm(380), nm(1160), base + nm(680)),
    );
    add(
        cell,
        Layer::Cont,
        Rect::new(nm(930), base + nm(450), nm(1090), base + nm(610)),
    );
    let aux_pad = Rect::new(nm(930), base + nm(180), nm(1160), base + nm(880));
    add_net(cell, Layer::Metal1, aux_pad, other);

    // straps into the rails
    let pmos_strap_bottom = plan.pmos_contact_bottom - rules::METAL1_ENDCAP_CONT;
    let pmos_strap_top = plan.pmos_contact_bottom + p.contact_span + rules::METAL1_ENDCAP_CONT;
    let source_straps = if mirror {
        vec![(SOURCE_X, SOURCE_X + cont)]
    } else {
        vec![(SOURCE_X, SOURCE_X + cont), (SHARED_X, SHARED_X + cont)]
    };
    for (x0, x1) in source_straps {
        cell.add_net(
            Layer::Metal1,
            place(Rect::new(x0, plan.ctrl.0, x1, base)),
            "ctrl",
        );
        cell.add_net(
            Layer::Metal1,
            place(Rect::new(x0, pmos_strap_bottom, x1, plan.vdd.1)),
            "vdd",
        );
    }
    let drain = Rect::new(
        DRAIN_X,
        plan.nmos_contact_bottom - rules::METAL1_ENDCAP_CONT,
        DRAIN_X + cont,
        pmos_strap_top,
    );
    add_net(cell, Layer::Metal1, drain, output);

    // implant over the pmos row, out to the cell edge so that cells abut
    add(
        cell,
        Layer::PSd,
        Rect::new(
            -CELL_EDGE,
            pmos - nm(300),
            HALF_WIDTH,
            plan.pmos_top + nm(300),
        ),
    );
    (place(main_pad), place(drain))
}

pub fn layout(params: &Params) -> Library {
    let mut cell = Cell::new(params.name.as_str());
    let plan = plan(params);
    let nm = Nm::nm;
    let base = plan.base;
    let right = HALF_WIDTH * 2;

    let (inp, outp) = half(&mut cell, params, &plan, ["inp", "outp", "outn"], false);
    let (inn, outn) = half(&mut cell, params, &plan, ["inn", "outn", "outp"], true);

    // cross-coupling: the only shapes that are not mirrored, one track a net
    let via = |x: i64, y: Nm| Rect::new(nm(x), y, nm(x + 190), y + nm(190));
    cell.add(Layer::Via1, via(550, base + nm(230)));
    cell.add_net(
        Layer::Metal1,
        Rect::new(nm(540), base + nm(180), nm(750), base + nm(470)),
        "outp",
    );
    cell.add(Layer::Via1, via(1360, base + nm(230)));
    cell.add_net(
        Layer::Metal2,
        Rect::new(nm(500), base + nm(225), nm(1600), base + nm(425)),
        "outp",
    );
    cell.add(Layer::Via1, via(1760, base + nm(640)));
    cell.add_net(
        Layer::Metal1,
        Rect::new(nm(1750), base + nm(590), nm(1960), base + nm(880)),
        "outn",
    );
    cell.add(Layer::Via1, via(950, base + nm(640)));
    cell.add_net(
        Layer::Metal2,
        Rect::new(nm(900), base + nm(635), nm(2000), base + nm(835)),
        "outn",
    );

    // rails, taps and well
    let span = |(y0, y1): (Nm, Nm)| Rect::new(-CELL_EDGE, y0, right + CELL_EDGE, y1);
    let tap_span = |(y0, y1): (Nm, Nm)| Rect::new(-nm(70), y0, right + nm(70), y1);
    tap::strip(&mut cell, tap_span(plan.vss), true, "vss");
    tap::strip(&mut cell, tap_span(plan.vdd), false, "vdd");
    for (net, rails) in [("vss", plan.vss), ("vdd", plan.vdd), ("ctrl", plan.ctrl)] {
        cell.add_net(Layer::Metal1, span(rails), net);
    }
    cell.add(
        Layer::NWell,
        Rect::new(
            -CELL_EDGE,
            plan.pmos_bottom - nm(310),
            right + CELL_EDGE,
            plan.vdd.1 + nm(240),
        ),
    );

    for (name, rect, direction) in [
        ("inp", inp, PinDirection::Input),
        ("inn", inn, PinDirection::Input),
        ("outp", outp, PinDirection::Output),
        ("outn", outn, PinDirection::Output),
    ] {
        cell.add_pin(name, Layer::Metal1, rect, direction, PinUse::Signal);
    }
    cell.add_pin(
        "vdd",
        Layer::Metal1,
        span(plan.vdd),
        PinDirection::Inout,
        PinUse::Power,
    );
    cell.add_pin(
        "ctrl",
        Layer::Metal1,
        span(plan.ctrl),
        PinDirection::Inout,
        PinUse::Power,
    );
    cell.add_pin(
        "vss",
        Layer::Metal1,
        span(plan.vss),
        PinDirection::Inout,
        PinUse::Ground,
    );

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
