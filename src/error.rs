//! Why the library refuses a parameter: the field it is about and the cause,
//! as values, so that a sizing loop can act on a refusal without reading its
//! words. The command line adds the option's spelling in front.

use crate::units::{Nm, UnitError};
use std::fmt;

/// A parameter of a cell, by its name in the library.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Field {
    Device,
    Kind,
    Width,
    Length,
    Fingers,
    Dummies,
    /// Width of the opening inside a guard ring.
    InnerWidth,
    /// Height of the opening inside a guard ring.
    InnerHeight,
    /// Main NMOS width of an inverter or delay cell.
    Wn,
    /// Main PMOS width of an inverter or delay cell.
    Wp,
    /// Auxiliary NMOS width of the delay cell.
    WnAux,
    /// Auxiliary PMOS width of the delay cell.
    WpAux,
    /// Name of the cell written.
    Name,
}

impl Field {
    /// The field's name in the library, as in the Params structs.
    pub fn name(self) -> &'static str {
        match self {
            Field::Device => "device",
            Field::Kind => "kind",
            Field::Width => "width",
            Field::Length => "length",
            Field::Fingers => "fingers",
            Field::Dummies => "dummies",
            Field::InnerWidth => "inner_width",
            Field::InnerHeight => "inner_height",
            Field::Wn => "wn",
            Field::Wp => "wp",
            Field::WnAux => "wn_aux",
            Field::WpAux => "wp_aux",
            Field::Name => "name",
        }
    }
}

/// What is wrong with the value.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Cause {
    /// A length that is no whole number of grid steps, or no number.
    Unit(UnitError),
    /// A length below the least one that is drawn; `what` names the limit's
    /// owner, such as "sg13_lv_nmos width" or "delay_cell".
    BelowMinimum {
        value: Nm,
        minimum: Nm,
        what: String,
    },
    /// A length above the greatest one that is drawn.
    AboveMaximum {
        value: Nm,
        maximum: Nm,
        what: String,
    },
    /// A count below the least one drawn.
    CountBelow {
        value: i64,
        minimum: i64,
        what: String,
    },
    /// A count above the greatest one drawn.
    CountAbove {
        value: i64,
        maximum: i64,
        what: String,
    },
    /// A count that must be a multiple of `step`, with the reason.
    NotMultiple {
        value: i64,
        step: i64,
        why: String,
    },
    /// A length wider than another field's, which bounds it.
    WiderThan { value: Nm, other: Field, limit: Nm },
    /// A width that cannot be split into fingers on the grid.
    NoFingerSplit { value: Nm, why: String },
    /// A name or kind the library does not know; `known` lists what it does.
    Unknown { text: String, known: Vec<String> },
    /// A value that names the wrong kind of thing, such as a transistor
    /// where a resistor is drawn.
    Wrong { text: String, why: String },
}

/// A refused parameter.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ParamError {
    pub field: Field,
    pub cause: Cause,
}

impl ParamError {
    pub fn new(field: Field, cause: Cause) -> ParamError {
        ParamError { field, cause }
    }
}

impl fmt::Display for Cause {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Cause::Unit(error) => write!(f, "{error}"),
            Cause::BelowMinimum {
                value,
                minimum,
                what,
            } => write!(f, "{value} um is below the {minimum} um minimum of {what}"),
            Cause::AboveMaximum {
                value,
                maximum,
                what,
            } => write!(f, "{value} um is above the {maximum} um maximum of {what}"),
            Cause::CountBelow {
                value,
                minimum,
                what,
            } => write!(f, "{value} is below the {minimum} minimum of {what}"),
            Cause::CountAbove {
                value,
                maximum,
                what,
            } => write!(f, "{value} is above the {maximum} maximum of {what}"),
            Cause::NotMultiple { value, step, why } => {
                write!(f, "{value} is no multiple of {step}; {why}")
            }
            Cause::WiderThan {
                value,
                other,
                limit,
            } => write!(
                f,
                "{value} um is wider than the {limit} um of {}",
                other.name()
            ),
            Cause::NoFingerSplit { value, why } => write!(f, "{value} um {why}"),
            Cause::Unknown { text, known } => {
                write!(f, "'{text}' is unknown; known are {}", known.join(", "))
            }
            Cause::Wrong { text, why } => write!(f, "{text} {why}"),
        }
    }
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.field.name(), self.cause)
    }
}

impl std::error::Error for ParamError {}
