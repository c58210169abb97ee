use super::mos::{
    Mos, BAR_HALF_WIDTH, GATE_HEAD, LANDING_HALF_HEIGHT, LANDING_HALF_WIDTH, MAX_FINGERS,
};
use super::{count_above, count_below, odd_step, tap};
use crate::error::{Cause, Field, ParamError};
use crate::geom::Rect;
use crate::layout::{Cell, Library, PinDirection, PinUse};
use crate::netlist::Subckt;
use crate::pdk::{rules, Device, Layer};
use crate::units::Nm;

pub const CELL: &str = "mirror";
pub const PORTS: [&str; 3] = ["iref", "iout", "vss"];
pub const MAX_DUMMIES: i64 = 8;
pub const MIN_WIDTH: Nm = Nm::nm(300);

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slot {
    Reference,
    Output,
    Dummy,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Params {
    /// One finger of either device.
    pub finger: Mos,
    pub fingers: usize,
    pub dummies: usize,
}

impl Params {
    pub fn new(width: Nm, length: Nm, fingers: i64, dummies: i64) -> Result<Params, ParamError> {
        if width < MIN_WIDTH {
            let cause = Cause::BelowMinimum {
                value: width,
                minimum: MIN_WIDTH,
                what: "a finger of mirror".to_string(),
            };
            return Err(ParamError::new(Field::Width, cause));
        }
        let finger = Mos::new(Device::LvNmos, width, length, 1)?;

        let each = "fingers of each device";
        if fingers < 4 {
            return Err(count_below(Field::Fingers, fingers, 4, each));
        }
        if fingers % 4 != 0 {
            let cause = Cause::NotMultiple {
                value: fingers,
                step: 4,
                why: "the fingers go in pairs that share a drain, and the pairs in the order ABBA"
                    .to_string(),
            };
            return Err(ParamError::new(Field::Fingers, cause));
        }
        let most = MAX_FINGERS as i64;
        if fingers > most {
            return Err(count_above(Field::Fingers, fingers, most, each));
        }

        let ends = "dummies at each end of the row";
        if dummies < 0 {
            return Err(count_below(Field::Dummies, dummies, 0, ends));
        }
        if dummies > MAX_DUMMIES {
            return Err(count_above(Field::Dummies, dummies, MAX_DUMMIES, ends));
        }
        Ok(Params {
            finger,
            fingers: fingers as usize,
            dummies: dummies as usize,
        })
    }

    /// Finger order: dummies, pairs of fingers in the order ABBA, dummies.
    pub fn order(&self) -> Vec<Slot> {
        let mut slots = vec![Slot::Dummy; self.dummies];
        for pair in 0..self.fingers {
            let slot = if matches!(pair % 4, 0 | 3) {
                Slot::Reference
            } else {
                Slot::Output
            };
            slots.extend([slot, slot]);
        }
        slots.extend(vec![Slot::Dummy; self.dummies]);
        slots
    }

    fn device(&self) -> Mos {
        Mos {
            fingers: self.fingers,
            ..self.finger
        }
    }
}

pub fn schematic(params: &Params) -> Subckt {
    let mut subckt = Subckt::new(CELL, &PORTS);
    let device = params.device();
    device.add_to(&mut subckt, "MREF", ["iref", "iref", "vss", "vss"]);
    device.add_to(&mut subckt, "MOUT", ["iout", "iref", "vss", "vss"]);
    for index in 1..=2 * params.dummies {
        params.finger.add_to(
            &mut subckt,
            &format!("MD{index}"),
            ["vss", "vss", "vss", "vss"],
        );
    }
    subckt
}

pub fn layout(params: &Params) -> Library {
    let mut cell = Cell::new(CELL);
    let nm = Nm::nm;
    let finger = params.finger;
    let d = finger.drawing();
    let (w, l) = (finger.width, finger.length);
    let cont = rules::CONT_SIZE;
    let slots = params.order();
    let count = slots.len() as i64;
    let strip_length = d.pitch * count + nm(300);
    let column_x = |k: i64| rules::ACTIV_ENCLOSE_CONT + d.pitch * k;
    let gate_x = |i: i64| column_x(i) + cont + d.gate_to_contact;
    // an odd step count leaves one grid step more poly right of the contact
    let left_step = odd_step(l - cont);
    let contact_inset = (l - cont - left_step)
        .half()
        .expect("even without the left step");
    let contact_x = |i: i64| gate_x(i) + contact_inset;

    cell.add(Layer::Activ, Rect::new(Nm::ZERO, Nm::ZERO, strip_length, w));
    for k in 0..=count {
        for contact in Mos::column(&d, column_x(k), d.contact_bottom) {
            cell.add(Layer::Cont, contact);
        }
    }

    // below the channel: the vss bar over the dummy gate contacts, then the tap
    let vss_top = d.strap_low - nm(180);
    let dummy_contact = (vss_top - nm(210), vss_top - rules::METAL1_ENDCAP_CONT);
    let dummy_poly = (dummy_contact.0 - nm(70), dummy_contact.1 + nm(70));
    let tap_top = dummy_poly.0 - nm(70);

    // fingers: active gates join the head above, dummy gates turn down to vss
    let first = params.dummies as i64;
    let last = count - 1 - params.dummies as i64;
    for (index, slot) in slots.iter().enumerate() {
        let i = index as i64;
        let x = gate_x(i);
        if *slot == Slot::Dummy {
            cell.add(
                Layer::GatPoly,
                Rect::new(x, dummy_poly.0, x + l, w + nm(180)),
            );
            let cx = contact_x(i);
            cell.add(
                Layer::GatPoly,
                Rect::new(cx - nm(70), dummy_poly.0, cx + cont + nm(70), dummy_poly.1),
            );
            cell.add(
                Layer::Cont,
                Rect::new(cx, dummy_contact.0, cx + cont, dummy_contact.1),
            );
        } else {
            cell.add(Layer::GatPoly, Rect::new(x, -nm(180), x + l, d.head));
            let cx = contact_x(i);
            cell.add(
                Layer::Cont,
                Rect::new(cx, d.head + nm(70), cx + cont, d.head + nm(230)),
            );
        }
    }
    let head_left = gate_x(first).min(contact_x(first) - nm(70));
    let head_right = (gate_x(last) + l).max(contact_x(last) + cont + nm(70));
    cell.add(
        Layer::GatPoly,
        Rect::new(head_left, d.head, head_right, d.head + GATE_HEAD),
    );
    let gate_bar = Rect::new(
        contact_x(first) - nm(70),
        d.head,
        contact_x(last) + cont + nm(70),
        d.head + GATE_HEAD,
    );

    // columns: sources on vss, drains of a pair to iref or iout
    let vss_bar = Rect::new(Nm::ZERO, tap_top - tap::TAP_HEIGHT, strip_length, vss_top);
    let iout_bar = Rect::new(
        Nm::ZERO,
        d.middle - BAR_HALF_WIDTH,
        strip_length,
        d.middle + BAR_HALF_WIDTH,
    );
    for k in 0..=count {
        let x = column_x(k);
        let inside = k > first && k <= last && (k - first) % 2 == 1;
        if !inside {
            cell.add_net(
                Layer::Metal1,
                Rect::new(x, vss_bar.y1, x + cont, d.strap_high),
                "vss",
            );
            continue;
        }
        match slots[k as usize - 1] {
            Slot::Reference => {
                cell.add_net(
                    Layer::Metal1,
                    Rect::new(x, d.strap_low, x + cont, d.head),
                    "iref",
                );
            }
            _ => {
                cell.add_net(
                    Layer::Metal1,
                    Rect::new(x, d.strap_low, x + cont, d.strap_high),
                    "iout",
                );
                let centre = x + nm(80);
                cell.add(
                    Layer::Via1,
                    Rect::new(
                        centre - nm(95),
                        d.middle - nm(95),
                        centre + nm(95),
                        d.middle + nm(95),
                    ),
                );
                cell.add_net(
                    Layer::Metal1,
                    Rect::new(
                        centre - LANDING_HALF_WIDTH,
                        d.middle - LANDING_HALF_HEIGHT,
                        centre + LANDING_HALF_WIDTH,
                        d.middle + LANDING_HALF_HEIGHT,
                    ),
                    "iout",
                );
            }
        }
    }

    tap::strip(
        &mut cell,
        Rect::new(Nm::ZERO, tap_top - tap::TAP_HEIGHT, strip_length, tap_top),
        true,
        "vss",
    );
    cell.add_pin(
        "iref",
        Layer::Metal1,
        gate_bar,
        PinDirection::Inout,
        PinUse::Signal,
    );
    cell.add_pin(
        "iout",
        Layer::Metal2,
        iout_bar,
        PinDirection::Output,
        PinUse::Signal,
    );
    cell.add_pin(
        "vss",
        Layer::Metal1,
        vss_bar,
        PinDirection::Inout,
        PinUse::Ground,
    );

    cell.into_library().expect("a flat cell places no other cell")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn params(fingers: i64, dummies: i64) -> Result<Params, ParamError> {
        Params::new(Nm::nm(1000), Nm::nm(500), fingers, dummies)
    }

    #[test]
    fn order_goes_by_pairs() {
        use Slot::*;
        let order = params(4, 1).unwrap().order();
        assert_eq!(
            order,
            vec![
                Dummy, Reference, Reference, Output, Output, Output, Output, Reference, Reference,
                Dummy
            ]
        );
    }

    fn refused(result: Result<Params, ParamError>) -> (Field, Cause) {
        let error = result.unwrap_err();
        (error.field, error.cause)
    }

    #[test]
    fn refused_counts() {
        assert!(params(4, 0).is_ok());
        assert!(params(8, 0).is_ok());
        assert!(params(64, MAX_DUMMIES).is_ok());
        for fingers in [3, 2, 0, -4] {
            let (field, cause) = refused(params(fingers, 1));
            assert_eq!(field, Field::Fingers);
            assert!(
                matches!(cause, Cause::CountBelow { value, minimum: 4, .. } if value == fingers),
                "{cause:?}"
            );
        }
        for fingers in [5, 6, 7, 66] {
            let (field, cause) = refused(params(fingers, 1));
            assert_eq!(field, Field::Fingers);
            assert!(
                matches!(cause, Cause::NotMultiple { value, step: 4, .. } if value == fingers),
                "{cause:?}"
            );
        }
        let (field, cause) = refused(params(68, 1));
        assert_eq!(field, Field::Fingers);
        assert!(
            matches!(
                cause,
                Cause::CountAbove {
                    value: 68,
                    maximum: 64,
                    ..
                }
            ),
            "{cause:?}"
        );
        let (field, cause) = refused(params(4, -1));
        assert_eq!(field, Field::Dummies);
        assert!(
            matches!(
                cause,
                Cause::CountBelow {
                    value: -1,
                    minimum: 0,
                    ..
                }
            ),
            "{cause:?}"
        );
        let (field, cause) = refused(params(4, MAX_DUMMIES + 1));
        assert_eq!(field, Field::Dummies);
        assert!(
            matches!(
                cause,
                Cause::CountAbove {
                    value: 9,
                    maximum: 8,
                    ..
                }
            ),
            "{cause:?}"
        );
    }

    #[test]
    fn refused_sizes() {
        let nm = Nm::nm;
        let size = |width, length| Params::new(nm(width), nm(length), 4, 1);
        assert!(size(300, 130).is_ok());
        assert!(size(10_000, 10_000).is_ok());
        let (field, cause) = refused(size(295, 500));
        assert_eq!(field, Field::Width);
        assert!(
            matches!(&cause, Cause::BelowMinimum { minimum, what, .. }
                if *minimum == nm(300) && what.contains("mirror")),
            "{cause:?}"
        );
        let (field, cause) = refused(size(10_005, 500));
        assert_eq!(field, Field::Width);
        assert!(
            matches!(cause, Cause::AboveMaximum { maximum, .. } if maximum == nm(10_000)),
            "{cause:?}"
        );
        let (field, cause) = refused(size(1000, 125));
        assert_eq!(field, Field::Length);
        assert!(
            matches!(cause, Cause::BelowMinimum { minimum, .. } if minimum == nm(130)),
            "{cause:?}"
        );
        let (field, cause) = refused(size(1000, 10_005));
        assert_eq!(field, Field::Length);
        assert!(
            matches!(cause, Cause::AboveMaximum { maximum, .. } if maximum == nm(10_000)),
            "{cause:?}"
        );
    }

    #[test]
    fn schematic_lines() {
        let text = schematic(&params(4, 1).unwrap()).to_spice();
        assert!(
            text.contains("XMREF iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=4"),
            "{text}"
        );
        assert!(
            text.contains("XMOUT iout iref vss vss sg13_lv_nmos w=4u l=0.5u ng=4"),
            "{text}"
        );
        assert!(
            text.contains("XMD2 vss vss vss vss sg13_lv_nmos w=1u l=0.5u ng=1"),
            "{text}"
        );
    }
}
