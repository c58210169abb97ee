use super::rppd::{self, PAD_INSET};
use super::{count_above, count_below, guard, odd_step};
use crate::error::{Cause, Field, ParamError};
use crate::geom::Rect;
use crate::layout::{Cell, Library, PinDirection, PinUse};
use crate::netlist::{length_param, Subckt};
use crate::pdk::{rules, Device, Layer};
use crate::units::Nm;

pub const CELL: &str = "rpair";
pub const PORTS: [&str; 5] = ["a1", "a2", "b1", "b2", "vss"];
pub const MAX_FINGERS: i64 = 64;
pub const MAX_DUMMIES: i64 = 8;

/// Space between the poly of neighbouring fingers.
pub const FINGER_SPACE: Nm = Nm::nm(300);
/// Metal2 rails, as offsets from the body end: the near one and the far one.
pub const NEAR_RAIL: (Nm, Nm) = (Nm::nm(650), Nm::nm(950));
pub const FAR_RAIL: (Nm, Nm) = (Nm::nm(1200), Nm::nm(1500));
/// Guard ring opening beyond the row, at its sides and at its ends.
pub const RING_SIDE_GAP: Nm = Nm::nm(600);
pub const RING_END_GAP: Nm = Nm::nm(1750);
/// How far a dummy's pads run into the guard ring's metal.
pub const DUMMY_OVERLAP: Nm = Nm::nm(100);

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slot {
    A,
    B,
    Dummy,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Params {
    pub device: Device,
    pub width: Nm,
    pub length: Nm,
    pub fingers: usize,
    pub dummies: usize,
}

impl Params {
    pub fn new(
        device: Device,
        width: Nm,
        length: Nm,
        fingers: i64,
        dummies: i64,
    ) -> Result<Params, ParamError> {
        if !device.is_resistor() {
            let cause = Cause::Wrong {
                text: device.model().to_string(),
                why: "is not a resistor, and rpair draws rppd".to_string(),
            };
            return Err(ParamError::new(Field::Device, cause));
        }
        device.check_size(width, length)?;

        let each = "fingers of each resistor";
        if fingers < 2 {
            return Err(count_below(Field::Fingers, fingers, 2, each));
        }
        if fingers % 2 != 0 {
            let cause = Cause::NotMultiple {
                value: fingers,
                step: 2,
                why: "the centroids of A and B meet at the row centre only for an even count"
                    .to_string(),
            };
            return Err(ParamError::new(Field::Fingers, cause));
        }
        if fingers > MAX_FINGERS {
            return Err(count_above(Field::Fingers, fingers, MAX_FINGERS, each));
        }

        let ends = "dummies at each end of the row";
        if dummies < 0 {
            return Err(count_below(Field::Dummies, dummies, 0, ends));
        }
        if dummies > MAX_DUMMIES {
            return Err(count_above(Field::Dummies, dummies, MAX_DUMMIES, ends));
        }
        Ok(Params {
            device,
            width,
            length,
            fingers: fingers as usize,
            dummies: dummies as usize,
        })
    }

    /// Row order: dummies, then ABBA repeated, then dummies.
    pub fn order(&self) -> Vec<Slot> {
        let mut slots = vec![Slot::Dummy; self.dummies];
        for index in 0..2 * self.fingers {
            slots.push(match index % 4 {
                0 | 3 => Slot::A,
                _ => Slot::B,
            });
        }
        slots.extend(vec![Slot::Dummy; self.dummies]);
        slots
    }

    fn size_params(&self) -> Vec<(&'static str, String)> {
        vec![
            ("w", length_param(self.width)),
            ("l", length_param(self.length)),
            ("b", "0".to_string()),
        ]
    }
}

pub fn schematic(params: &Params) -> Subckt {
    let mut subckt = Subckt::new(CELL, &PORTS);
    let sizes = params.size_params();
    for index in 1..=params.fingers {
        subckt.add_device(
            &format!("RA{index}"),
            params.device,
            &["a1", "a2", "vss"],
            &sizes,
        );
    }
    for index in 1..=params.fingers {
        subckt.add_device(
            &format!("RB{index}"),
            params.device,
            &["b1", "b2", "vss"],
            &sizes,
        );
    }
    // dummies with both ends on the substrate net
    for index in 1..=2 * params.dummies {
        subckt.add_device(
            &format!("RD{index}"),
            params.device,
            &["vss", "vss", "vss"],
            &sizes,
        );
    }
    subckt
}

fn rail_rect(end: rppd::End, rail: (Nm, Nm), left: Nm, right: Nm, length: Nm) -> Rect {
    match end {
        rppd::End::Bottom => Rect::new(left, -rail.1, right, -rail.0),
        rppd::End::Top => Rect::new(left, length + rail.0, right, length + rail.1),
    }
}

fn via_at(cell: &mut Cell, x: Nm, width: Nm, end: rppd::End, rail: (Nm, Nm), length: Nm) {
    let size = rules::VIA1_SIZE;
    // an odd step count leaves one grid step more right of the via
    let spare = width - size;
    let right_step = odd_step(spare);
    let left = x
        + (spare - right_step)
            .half()
            .expect("even without the right step");
    let middle = Nm::centre(rail.0, rail.1).expect("rails are an even number of grid steps wide");
    let low = middle - size.half().expect("Via1 is an even number of grid steps");
    let rect = match end {
        rppd::End::Bottom => Rect::new(left, -(low + size), left + size, -low),
        rppd::End::Top => Rect::new(left, length + low, left + size, length + low + size),
    };
    cell.add(Layer::Via1, rect);
}

pub fn layout(params: &Params) -> Library {
    let mut cell = Cell::new(CELL);
    let (width, length) = (params.width, params.length);
    let pitch = width + FINGER_SPACE;
    let slots = params.order();
    let row_right = pitch * (slots.len() as i64 - 1) + width;

    rppd::row_implants(&mut cell, Nm::ZERO, row_right, length);

    // guard ring
    let opening = Rect::new(
        -RING_SIDE_GAP,
        -RING_END_GAP,
        row_right + RING_SIDE_GAP,
        length + RING_END_GAP,
    );
    let outer = guard::draw_p_ring(&mut cell, opening, "vss");

    // fingers: A takes the near rail on top and the far one below, B the reverse
    let dummy_reach = RING_END_GAP + DUMMY_OVERLAP;
    for (index, slot) in slots.iter().enumerate() {
        let x = pitch * index as i64;
        match slot {
            Slot::Dummy => {
                rppd::finger(
                    &mut cell,
                    x,
                    width,
                    length,
                    ("vss", "vss"),
                    (dummy_reach, dummy_reach),
                );
            }
            Slot::A => {
                rppd::finger(
                    &mut cell,
                    x,
                    width,
                    length,
                    ("a2", "a1"),
                    (FAR_RAIL.1, NEAR_RAIL.1),
                );
                via_at(&mut cell, x, width, rppd::End::Bottom, FAR_RAIL, length);
                via_at(&mut cell, x, width, rppd::End::Top, NEAR_RAIL, length);
            }
            Slot::B => {
                rppd::finger(
                    &mut cell,
                    x,
                    width,
                    length,
                    ("b2", "b1"),
                    (NEAR_RAIL.1, FAR_RAIL.1),
                );
                via_at(&mut cell, x, width, rppd::End::Bottom, NEAR_RAIL, length);
                via_at(&mut cell, x, width, rppd::End::Top, FAR_RAIL, length);
            }
        }
    }

    // rails and ports
    let rail_left = pitch * params.dummies as i64 + PAD_INSET;
    let rail_right = pitch * (slots.len() - params.dummies - 1) as i64 + width - PAD_INSET;
    let rails = [
        ("a1", rppd::End::Top, NEAR_RAIL),
        ("b1", rppd::End::Top, FAR_RAIL),
        ("a2", rppd::End::Bottom, FAR_RAIL),
        ("b2", rppd::End::Bottom, NEAR_RAIL),
    ];
    for (net, end, rail) in rails {
        let rect = rail_rect(end, rail, rail_left, rail_right, length);
        cell.add_pin(
            net,
            Layer::Metal2,
            rect,
            PinDirection::Inout,
            PinUse::Signal,
        );
    }
    cell.add_pin(
        "vss",
        Layer::Metal1,
        Rect::new(outer.x0, outer.y0, outer.x1, opening.y0),
        PinDirection::Inout,
        PinUse::Ground,
    );

    cell.into_library().expect("a flat cell places no other cell")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn params(fingers: i64, dummies: i64) -> Result<Params, ParamError> {
        Params::new(Device::Rppd, Nm::nm(500), Nm::nm(6000), fingers, dummies)
    }

    #[test]
    fn order_is_common_centroid() {
        let order = params(4, 1).unwrap().order();
        use Slot::*;
        assert_eq!(order, vec![Dummy, A, B, B, A, A, B, B, A, Dummy]);
        let order = params(2, 2).unwrap().order();
        assert_eq!(order, vec![Dummy, Dummy, A, B, B, A, Dummy, Dummy]);
    }

    fn refused(result: Result<Params, ParamError>) -> (Field, Cause) {
        let error = result.unwrap_err();
        (error.field, error.cause)
    }

    #[test]
    fn refused_counts() {
        assert!(params(2, 0).is_ok());
        assert!(params(MAX_FINGERS, MAX_DUMMIES).is_ok());
        for fingers in [1, 0, -2] {
            let (field, cause) = refused(params(fingers, 1));
            assert_eq!(field, Field::Fingers);
            assert!(
                matches!(cause, Cause::CountBelow { value, minimum: 2, .. } if value == fingers),
                "{cause:?}"
            );
        }
        let (field, cause) = refused(params(3, 1));
        assert_eq!(field, Field::Fingers);
        assert!(
            matches!(
                cause,
                Cause::NotMultiple {
                    value: 3,
                    step: 2,
                    ..
                }
            ),
            "{cause:?}"
        );
        let (field, cause) = refused(params(MAX_FINGERS + 2, 1));
        assert_eq!(field, Field::Fingers);
        assert!(
            matches!(
                cause,
                Cause::CountAbove {
                    value: 66,
                    maximum: 64,
                    ..
                }
            ),
            "{cause:?}"
        );
        let (field, cause) = refused(params(MAX_FINGERS + 1, 1));
        assert_eq!(field, Field::Fingers);
        assert!(
            matches!(cause, Cause::NotMultiple { value: 65, .. }),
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
        let size = |width, length| Params::new(Device::Rppd, nm(width), nm(length), 4, 1);
        assert!(size(500, 500).is_ok());
        assert!(size(10_000, 100_000).is_ok());
        for (width, length, field, limit) in [
            (495, 6000, Field::Width, 500),
            (500, 495, Field::Length, 500),
        ] {
            let (refused_field, cause) = refused(size(width, length));
            assert_eq!(refused_field, field);
            assert!(
                matches!(cause, Cause::BelowMinimum { minimum, .. } if minimum == nm(limit)),
                "{cause:?}"
            );
        }
        for (width, length, field, limit) in [
            (10_005, 6000, Field::Width, 10_000),
            (500, 100_005, Field::Length, 100_000),
        ] {
            let (refused_field, cause) = refused(size(width, length));
            assert_eq!(refused_field, field);
            assert!(
                matches!(cause, Cause::AboveMaximum { maximum, .. } if maximum == nm(limit)),
                "{cause:?}"
            );
        }
    }

    #[test]
    fn refuses_transistors() {
        for device in [Device::LvNmos, Device::LvPmos] {
            let (field, cause) = refused(Params::new(device, Nm::nm(500), Nm::nm(6000), 4, 1));
            assert_eq!(field, Field::Device);
            assert!(
                matches!(&cause, Cause::Wrong { text, .. } if text == device.model()),
                "{cause:?}"
            );
            assert!(cause.to_string().contains("is not a resistor"), "{cause}");
        }
    }

    #[test]
    fn schematic_counts() {
        let subckt = schematic(&params(4, 1).unwrap());
        assert_eq!(subckt.devices().count(), 10);
        let text = subckt.to_spice();
        assert!(
            text.contains("XRA1 a1 a2 vss rppd w=0.5u l=6u b=0"),
            "{text}"
        );
        assert!(text.contains("XRD2 vss vss vss rppd"), "{text}");
    }
}
