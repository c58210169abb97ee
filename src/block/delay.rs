use crate::geom::Rect;
use crate::layout::{Cell, Library, PinDirection, PinUse};
use crate::netlist::Subckt;
use crate::pdk::{rules, Layer};
use crate::prim::mos::Mos;
use crate::prim::tap;
use crate::units::Nm;

pub const CELL: &str = "delay_cell";
pub const PORTS: [&str; 7] = ["inp", "inn", "outp", "outn", "vdd", "ctrl", "vss"];
pub const LENGTH: Nm = Nm::nm(130);
/// Main devices need no dog-bone; the auxiliary ones sit between pads.
pub const MIN_MAIN_WIDTH: Nm = Nm::nm(300);
pub const MAX_WIDTH: Nm = Nm::nm(3000);

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Params {
    pub main_n: Mos,
    pub main_p: Mos,
    pub aux_n: Mos,
    pub aux_p: Mos,
}

impl Params {
    pub fn new(wn: Nm, wp: Nm, wn_aux: Nm, wp_aux: Nm) -> Result<Params, String> {
        let check =
            |name: &str, mos: Result<Mos, String>| mos.map_err(|e| format!("--{name}: {e}"));
        for (name, width) in [("wn", wn), ("wp", wp)] {
            if width < MIN_MAIN_WIDTH || width > MAX_WIDTH {
                return Err(format!(
                    "--{name} {width} um is outside the {MIN_MAIN_WIDTH} um to {MAX_WIDTH} um that delay_cell draws"
                ));
            }
        }
        if wn_aux > wn {
            return Err(format!("--wn-aux {wn_aux} um is wider than --wn {wn} um"));
        }
        if wp_aux > wp {
            return Err(format!("--wp-aux {wp_aux} um is wider than --wp {wp} um"));
        }
        Ok(Params {
            main_n: check("wn", Mos::nmos(wn, LENGTH))?,
            main_p: check("wp", Mos::pmos(wp, LENGTH))?,
            aux_n: check("wn-aux", Mos::nmos(wn_aux, LENGTH))?,
            aux_p: check("wp-aux", Mos::pmos(wp_aux, LENGTH))?,
        })
    }
}

/// Main inverters inp to outp and inn to outn, and the auxiliary pair back
/// to back between the outputs. NMOS sources sit on ctrl, their bodies on vss.
pub fn schematic(params: &Params) -> Subckt {
    let mut subckt = Subckt::new(CELL, &PORTS);
    let halves = [("1", "inp", "outp", "outn"), ("2", "inn", "outn", "outp")];
    for (index, input, output, other) in halves {
        params.main_n.add_to(
            &mut subckt,
            &format!("MN{index}"),
            [output, input, "ctrl", "vss"],
        );
        params.main_p.add_to(
            &mut subckt,
            &format!("MP{index}"),
            [output, input, "vdd", "vdd"],
        );
        params.aux_n.add_to(
            &mut subckt,
            &format!("MNA{index}"),
            [output, other, "ctrl", "vss"],
        );
        params.aux_p.add_to(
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
    let n = params.main_n.drawing();
    let p = params.main_p.drawing();
    // the gate heads keep Gat.d and Cnt.e to the NMOS channel as well as
    // Metal1 space to the source straps
    let strap_top = n.contact_bottom + n.contact_span + rules::METAL1_ENDCAP_CONT;
    let base = strap_top.max(params.main_n.width - Nm::nm(110));
    let pmos_contact_bottom = base + Nm::nm(1110);
    let pmos_bottom = pmos_contact_bottom - p.contact_bottom;
    let pmos_top = pmos_bottom + params.main_p.width;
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
    let (wn, wp) = (params.main_n.width, params.main_p.width);
    let (wn_aux, wp_aux) = (params.aux_n.width, params.aux_p.width);
    let n = params.main_n.drawing();
    let p = params.main_p.drawing();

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
    let mut cell = Cell::new(CELL);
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

    cell.into_library()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Target;
    use crate::pdk::Device;

    fn example() -> Params {
        let nm = Nm::nm;
        Params::new(nm(300), nm(600), nm(150), nm(300)).unwrap()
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
    fn refused_sizes_name_the_option() {
        let nm = Nm::nm;
        let message = Params::new(nm(300), nm(600), nm(145), nm(300)).unwrap_err();
        assert!(message.starts_with("--wn-aux:"), "{message}");
    }
}
