use super::tap;
use crate::error::{Cause, Field, ParamError};
use crate::geom::Rect;
use crate::layout::{Cell, Library, PinDirection, PinUse};
use crate::netlist::Subckt;
use crate::pdk::{rules, Layer};
use crate::units::Nm;
use std::str::FromStr;

pub const DEFAULT_INNER_WIDTH: &str = "5";
pub const DEFAULT_INNER_HEIGHT: &str = "5";

/// Width of the ring's Activ and Metal1.
pub const RING_WIDTH: Nm = Nm::nm(360);
pub const MAX_OPENING: Nm = Nm::nm(1_000_000);

/// NWell beyond an n+ tie (NW.e).
pub const NWELL_ENCLOSE_TIE: Nm = Nm::nm(240);

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    /// p+ substrate tap tied to vss
    P,
    /// n+ tap in its own NWell ring, tied to vdd
    N,
}

impl Kind {
    pub fn cell_name(self) -> &'static str {
        match self {
            Kind::P => "guard_p",
            Kind::N => "guard_n",
        }
    }

    pub fn net(self) -> &'static str {
        match self {
            Kind::P => "vss",
            Kind::N => "vdd",
        }
    }

    pub fn usage(self) -> PinUse {
        match self {
            Kind::P => PinUse::Ground,
            Kind::N => PinUse::Power,
        }
    }

    /// The n ring's opening must leave a hole of NW.b in its NWell.
    pub fn min_opening(self) -> Nm {
        match self {
            Kind::P => Nm::nm(1000),
            Kind::N => Nm::nm(1100),
        }
    }
}

impl FromStr for Kind {
    type Err = ParamError;
    fn from_str(text: &str) -> Result<Kind, ParamError> {
        match text {
            "p" => Ok(Kind::P),
            "n" => Ok(Kind::N),
            other => {
                let cause = Cause::Unknown {
                    text: other.to_string(),
                    what: "guard ring kinds".to_string(),
                    known: vec!["p".to_string(), "n".to_string()],
                };
                Err(ParamError::new(Field::Kind, cause))
            }
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Params {
    pub kind: Kind,
    /// Opening inside the ring's Activ.
    pub inner_width: Nm,
    pub inner_height: Nm,
}

impl Params {
    pub fn new(kind: Kind, inner_width: Nm, inner_height: Nm) -> Result<Params, ParamError> {
        let what = || format!("the opening of {}", kind.cell_name());
        let sides = [
            (Field::InnerWidth, inner_width),
            (Field::InnerHeight, inner_height),
        ];
        for (field, value) in sides {
            if value < kind.min_opening() {
                let cause = Cause::BelowMinimum {
                    value,
                    minimum: kind.min_opening(),
                    what: what(),
                };
                return Err(ParamError::new(field, cause));
            }
            if value > MAX_OPENING {
                let cause = Cause::AboveMaximum {
                    value,
                    maximum: MAX_OPENING,
                    what: what(),
                };
                return Err(ParamError::new(field, cause));
            }
        }
        Ok(Params {
            kind,
            inner_width,
            inner_height,
        })
    }
}

/// Draws a closed p+ tap ring around `opening`, on net `net`, and returns
/// the ring's outer edge.
pub fn draw_p_ring(cell: &mut Cell, opening: Rect, net: &str) -> Rect {
    draw_ring(cell, opening, Kind::P, net)
}

/// Draws a closed tap ring of either kind around `opening`; the n ring's
/// NWell reaches NW.e beyond its Activ on both sides.
pub fn draw_ring(cell: &mut Cell, opening: Rect, kind: Kind, net: &str) -> Rect {
    let outer = opening.grow(RING_WIDTH);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, opening.y0),
        Rect::new(outer.x0, opening.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, opening.y0, opening.x0, opening.y1),
        Rect::new(opening.x1, opening.y0, outer.x1, opening.y1),
    ];
    for side in sides {
        cell.add(Layer::Activ, side);
        match kind {
            Kind::P => cell.add(Layer::PSd, side.grow(rules::PSD_ENCLOSE_ACTIV_PWELL)),
            Kind::N => cell.add(Layer::NWell, side.grow(NWELL_ENCLOSE_TIE)),
        }
        cell.add_net(Layer::Metal1, side, net);
    }
    let inset = (RING_WIDTH - rules::CONT_SIZE)
        .half()
        .expect("the ring and a contact differ by an even number of grid steps");
    let size = rules::CONT_SIZE;
    for offset in tap::contact_offsets(outer.width()) {
        let x = outer.x0 + offset;
        for y in [outer.y0 + inset, opening.y1 + inset] {
            cell.add(Layer::Cont, Rect::new(x, y, x + size, y + size));
        }
    }
    for offset in tap::contact_offsets(opening.height()) {
        let y = opening.y0 + offset;
        for x in [outer.x0 + inset, opening.x1 + inset] {
            cell.add(Layer::Cont, Rect::new(x, y, x + size, y + size));
        }
    }
    outer
}

pub fn layout(params: &Params) -> Library {
    let name = params.kind.cell_name();
    let mut cell = Cell::new(name);
    let opening = Rect::new(Nm::ZERO, Nm::ZERO, params.inner_width, params.inner_height);
    let outer = draw_ring(&mut cell, opening, params.kind, params.kind.net());
    cell.add_pin(
        params.kind.net(),
        Layer::Metal1,
        Rect::new(outer.x0, outer.y0, outer.x1, opening.y0),
        PinDirection::Inout,
        params.kind.usage(),
    );
    cell.into_library().expect("a flat cell places no other cell")
}

/// The ring is a wire in the schematic: a subcircuit with its one port.
pub fn schematic(params: &Params) -> Subckt {
    Subckt::new(params.kind.cell_name(), &[params.kind.net()])
}

#[cfg(test)]
mod tests {
    use super::*;

    fn refused(kind: Kind, width: i64, height: i64) -> (Field, Cause) {
        let error = Params::new(kind, Nm::nm(width), Nm::nm(height)).unwrap_err();
        (error.field, error.cause)
    }

    #[test]
    fn opening_limits() {
        let nm = Nm::nm;
        assert!(Params::new(Kind::P, nm(1000), nm(5000)).is_ok());
        assert!(Params::new(Kind::N, nm(1100), nm(1100)).is_ok());
        assert!(Params::new(Kind::P, MAX_OPENING, MAX_OPENING).is_ok());
        for (kind, width, height, field, limit) in [
            (Kind::P, 995, 5000, Field::InnerWidth, 1000),
            (Kind::P, 5000, 995, Field::InnerHeight, 1000),
            (Kind::N, 1095, 5000, Field::InnerWidth, 1100),
            (Kind::N, 5000, 1095, Field::InnerHeight, 1100),
        ] {
            let (refused_field, cause) = refused(kind, width, height);
            assert_eq!(refused_field, field);
            assert!(
                matches!(cause, Cause::BelowMinimum { value, minimum, .. }
                    if minimum == nm(limit) && value == nm(width.min(height))),
                "{cause:?}"
            );
        }
        let beyond = MAX_OPENING.value() + 5;
        for (width, height, field) in [
            (beyond, 5000, Field::InnerWidth),
            (5000, beyond, Field::InnerHeight),
        ] {
            let (refused_field, cause) = refused(Kind::N, width, height);
            assert_eq!(refused_field, field);
            assert!(
                matches!(cause, Cause::AboveMaximum { maximum, .. } if maximum == MAX_OPENING),
                "{cause:?}"
            );
        }
        let (field, _) = refused(Kind::P, 995, 995);
        assert_eq!(field, Field::InnerWidth);
    }

    #[test]
    fn kinds() {
        assert_eq!("p".parse::<Kind>().unwrap(), Kind::P);
        assert_eq!("n".parse::<Kind>().unwrap(), Kind::N);
        for text in ["nokit", "P", ""] {
            let error = text.parse::<Kind>().unwrap_err();
            assert_eq!(error.field, Field::Kind);
            assert!(
                matches!(&error.cause, Cause::Unknown { text: given, known, .. }
                    if given == text && known == &["p", "n"]),
                "{error:?}"
            );
        }
        let message = "nokit".parse::<Kind>().unwrap_err().to_string();
        assert!(
            message.contains("'nokit'") && message.contains("p and n"),
            "{message}"
        );
    }
}
