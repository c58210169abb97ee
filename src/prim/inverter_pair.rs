use super::mos::Mos;
use super::tap;
use crate::error::{Cause, Field, ParamError};
use crate::geom::Rect;
use crate::layout::{Cell, Library, PinDirection, PinUse};
use crate::netlist::Subckt;
use crate::pdk::{rules, Layer};
use crate::units::Nm;

pub const CELL: &str = "inverter_pair";
pub const PORTS: [&str; 6] = ["in1", "out1", "in2", "out2", "vdd", "vss"];
pub const LENGTH: Nm = Nm::nm(130);
/// Narrowest finger drawn here; narrower ones need a dog-bone.
pub const MIN_WIDTH: Nm = Nm::nm(300);
pub const MAX_WIDTH: Nm = Nm::nm(5000);

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Params {
    pub nmos: Mos,
    pub pmos: Mos,
}

impl Params {
    pub fn new(wn: Nm, wp: Nm) -> Result<Params, ParamError> {
        let what = || "a finger of inverter_pair".to_string();
        for (field, width) in [(Field::Wn, wn), (Field::Wp, wp)] {
            if width < MIN_WIDTH {
                let cause = Cause::BelowMinimum {
                    value: width,
                    minimum: MIN_WIDTH,
                    what: what(),
                };
                return Err(ParamError::new(field, cause));
            }
            if width > MAX_WIDTH {
                let cause = Cause::AboveMaximum {
                    value: width,
                    maximum: MAX_WIDTH,
                    what: what(),
                };
                return Err(ParamError::new(field, cause));
            }
        }
        let as_field = |field| move |error: ParamError| ParamError { field, ..error };
        Ok(Params {
            nmos: Mos::nmos(wn, LENGTH).map_err(as_field(Field::Wn))?,
            pmos: Mos::pmos(wp, LENGTH).map_err(as_field(Field::Wp))?,
        })
    }
}

pub fn schematic(params: &Params) -> Subckt {
    let mut subckt = Subckt::new(CELL, &PORTS);
    for index in ["1", "2"] {
        let (input, output) = (format!("in{index}"), format!("out{index}"));
        params.nmos.add_to(
            &mut subckt,
            &format!("MN{index}"),
            [&output, &input, "vss", "vss"],
        );
        params.pmos.add_to(
            &mut subckt,
            &format!("MP{index}"),
            [&output, &input, "vdd", "vdd"],
        );
    }
    subckt
}

/// Vertical plan of one inverter, from the NMOS channel's bottom edge.
struct Plan {
    nmos_strap_top: Nm,
    pad_bottom: Nm,
    pmos_bottom: Nm,
    pmos_top: Nm,
    vss_bottom: Nm,
    vdd_top: Nm,
}

const TAP_GAP: Nm = Nm::nm(330);
const SPACE: Nm = Nm::nm(180);
const PAD: Nm = Nm::nm(300);
const STRIP: Nm = Nm::nm(810);

fn plan(params: &Params) -> Plan {
    let n = params.nmos.drawing();
    let wn = params.nmos.width;
    let nmos_strap_top = n.contact_bottom + n.contact_span + rules::METAL1_ENDCAP_CONT;
    // the gate head keeps Gat.d and Cnt.e to the NMOS channel too
    let pad_bottom = (nmos_strap_top + SPACE).max(wn + Nm::nm(70));
    // NW.d to the NMOS and NW.c around the PMOS
    let pmos_bottom = wn + Nm::nm(620);
    let pmos_top = pmos_bottom + params.pmos.width;
    Plan {
        nmos_strap_top,
        pad_bottom,
        pmos_bottom,
        pmos_top,
        vss_bottom: -TAP_GAP - tap::TAP_HEIGHT,
        vdd_top: pmos_top + TAP_GAP + tap::TAP_HEIGHT,
    }
}

/// One inverter with its NMOS channel's lower left corner at x = 0; `flip`
/// mirrors it about x = `axis`.
fn inverter(
    cell: &mut Cell,
    params: &Params,
    plan: &Plan,
    input: &str,
    output: &str,
    flip: Option<Nm>,
) -> (Rect, Rect) {
    let place = |r: Rect| match flip {
        Some(axis) => Rect::new(axis * 2 - r.x1, r.y0, axis * 2 - r.x0, r.y1),
        None => r,
    };
    let n = params.nmos.drawing();
    let p = params.pmos.drawing();
    let cont = rules::CONT_SIZE;
    let nm = Nm::nm;
    let (source_x, drain_x, gate_x) = (nm(70), nm(580), nm(340));
    let add = |cell: &mut Cell, layer: Layer, r: Rect, net: Option<&str>| match net {
        Some(net) => cell.add_net(layer, place(r), net),
        None => cell.add(layer, place(r)),
    };

    // channels and contacts
    add(
        cell,
        Layer::Activ,
        Rect::new(Nm::ZERO, Nm::ZERO, STRIP, params.nmos.width),
        None,
    );
    add(
        cell,
        Layer::Activ,
        Rect::new(Nm::ZERO, plan.pmos_bottom, STRIP, plan.pmos_top),
        None,
    );
    for x in [source_x, drain_x] {
        let nmos = Mos::column(&n, x, n.contact_bottom);
        let pmos = Mos::column(&p, x, plan.pmos_bottom + p.contact_bottom);
        for contact in nmos.into_iter().chain(pmos) {
            add(cell, Layer::Cont, contact, None);
        }
    }
    add(
        cell,
        Layer::PSd,
        Rect::new(
            -nm(180),
            plan.pmos_bottom - nm(300),
            STRIP + nm(180),
            plan.pmos_top + nm(300),
        ),
        None,
    );

    // gate, head and input pad
    add(
        cell,
        Layer::GatPoly,
        Rect::new(gate_x, -nm(180), gate_x + LENGTH, plan.pmos_top + nm(180)),
        None,
    );
    let head = Rect::new(
        nm(100),
        plan.pad_bottom,
        gate_x + LENGTH,
        plan.pad_bottom + PAD,
    );
    add(cell, Layer::GatPoly, head, None);
    add(
        cell,
        Layer::Cont,
        Rect::new(
            nm(170),
            plan.pad_bottom + nm(70),
            nm(330),
            plan.pad_bottom + nm(230),
        ),
        None,
    );
    let pad = Rect::new(nm(100), plan.pad_bottom, nm(400), plan.pad_bottom + PAD);
    add(cell, Layer::Metal1, pad, Some(input));

    // straps
    let pmos_strap_bottom = plan.pmos_bottom + p.contact_bottom - rules::METAL1_ENDCAP_CONT;
    let pmos_strap_top =
        plan.pmos_bottom + p.contact_bottom + p.contact_span + rules::METAL1_ENDCAP_CONT;
    add(
        cell,
        Layer::Metal1,
        Rect::new(
            source_x,
            plan.vss_bottom,
            source_x + cont,
            plan.nmos_strap_top,
        ),
        Some("vss"),
    );
    add(
        cell,
        Layer::Metal1,
        Rect::new(source_x, pmos_strap_bottom, source_x + cont, plan.vdd_top),
        Some("vdd"),
    );
    let out = Rect::new(
        drain_x,
        n.contact_bottom - rules::METAL1_ENDCAP_CONT,
        drain_x + cont,
        pmos_strap_top,
    );
    add(cell, Layer::Metal1, out, Some(output));
    (place(pad), place(out))
}

pub fn layout(params: &Params) -> Library {
    let mut cell = Cell::new(CELL);
    let plan = plan(params);
    let nm = Nm::nm;
    // the axis sits in the middle of Act.b between the two drain ends
    let axis = STRIP
        + rules::ACTIV_SPACE
            .half()
            .expect("Act.b is an even number of grid steps");
    let right = axis * 2;

    let (in1, out1) = inverter(&mut cell, params, &plan, "in1", "out1", None);
    let (in2, out2) = inverter(&mut cell, params, &plan, "in2", "out2", Some(axis));

    // taps, rails and well
    let vss = Rect::new(-nm(70), plan.vss_bottom, right + nm(70), -TAP_GAP);
    let vdd = Rect::new(
        -nm(70),
        plan.vdd_top - tap::TAP_HEIGHT,
        right + nm(70),
        plan.vdd_top,
    );
    tap::strip(&mut cell, vss, true, "vss");
    tap::strip(&mut cell, vdd, false, "vdd");
    cell.add(
        Layer::NWell,
        Rect::new(
            -nm(310),
            params.nmos.width + nm(310),
            right + nm(310),
            plan.vdd_top + nm(240),
        ),
    );

    for (name, rect, direction) in [
        ("in1", in1, PinDirection::Input),
        ("out1", out1, PinDirection::Output),
        ("in2", in2, PinDirection::Input),
        ("out2", out2, PinDirection::Output),
    ] {
        cell.add_pin(name, Layer::Metal1, rect, direction, PinUse::Signal);
    }
    cell.add_pin(
        "vdd",
        Layer::Metal1,
        vdd,
        PinDirection::Inout,
        PinUse::Power,
    );
    cell.add_pin(
        "vss",
        Layer::Metal1,
        vss,
        PinDirection::Inout,
        PinUse::Ground,
    );

    cell.into_library().expect("a flat cell places no other cell")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn widths_outside_the_limits_are_refused() {
        let nm = Nm::nm;
        assert!(Params::new(nm(300), nm(300)).is_ok());
        assert!(Params::new(nm(5000), nm(5000)).is_ok());
        for (wn, wp, field) in [(295, 600, Field::Wn), (600, 295, Field::Wp)] {
            let error = Params::new(nm(wn), nm(wp)).unwrap_err();
            assert_eq!(error.field, field);
            assert!(
                matches!(error.cause, Cause::BelowMinimum { value, minimum, .. }
                    if value == nm(295) && minimum == MIN_WIDTH),
                "{error:?}"
            );
        }
        for (wn, wp, field) in [(5005, 600, Field::Wn), (600, 5005, Field::Wp)] {
            let error = Params::new(nm(wn), nm(wp)).unwrap_err();
            assert_eq!(error.field, field);
            assert!(
                matches!(error.cause, Cause::AboveMaximum { value, maximum, .. }
                    if value == nm(5005) && maximum == MAX_WIDTH),
                "{error:?}"
            );
        }
        let error = Params::new(nm(295), nm(5005)).unwrap_err();
        assert_eq!(error.field, Field::Wn);
    }

    #[test]
    fn four_transistors() {
        let subckt = schematic(&Params::new(Nm::nm(300), Nm::nm(600)).unwrap());
        assert_eq!(subckt.devices().count(), 4);
        assert!(subckt
            .to_spice()
            .contains("XMP2 out2 in2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1"));
    }
}
