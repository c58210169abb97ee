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
    /// Stage count of the ring.
    Stages,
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
            Field::Stages => "stages",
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
    /// A count that must be a multiple of `step`; `why` is a clause that
    /// follows "because".
    NotMultiple { value: i64, step: i64, why: String },
    /// A length wider than another field's, which bounds it.
    WiderThan { value: Nm, other: Field, limit: Nm },
    /// A width that cannot be split into fingers on the grid.
    NoFingerSplit {
        value: Nm,
        /// The other widths that the split failed together with, if any.
        others: Vec<(Field, Nm)>,
        why: String,
    },
    /// A name or kind the library does not know; `what` names the set, such
    /// as "SG13G2 devices", and `known` lists its members.
    Unknown {
        text: String,
        what: String,
        known: Vec<String>,
    },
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

impl Cause {
    /// The cause in words, with every other field it mentions named by
    /// `name`, so that the command line can give its option instead.
    pub fn render(&self, name: impl Fn(Field) -> String) -> String {
        match self {
            Cause::Unit(error) => error.to_string(),
            Cause::BelowMinimum {
                value,
                minimum,
                what,
            } => format!("{value} um is below the {minimum} um minimum of {what}"),
            Cause::AboveMaximum {
                value,
                maximum,
                what,
            } => format!("{value} um is above the {maximum} um maximum of {what}"),
            Cause::CountBelow {
                value,
                minimum,
                what,
            } => format!("{value} is below {minimum}, the fewest {what}"),
            Cause::CountAbove {
                value,
                maximum,
                what,
            } => format!("{value} is above {maximum}, the most {what}"),
            Cause::NotMultiple { value, step, why } => {
                format!("{value} is no multiple of {step}, because {why}")
            }
            Cause::WiderThan {
                value,
                other,
                limit,
            } => format!("{value} um is wider than {} {limit} um", name(*other)),
            Cause::NoFingerSplit { value, others, why } => {
                let named: Vec<String> = others
                    .iter()
                    .map(|(field, width)| format!("{} {width}", name(*field)))
                    .collect();
                match named.split_last() {
                    None => format!("{value} um {why}"),
                    Some((last, [])) => format!("{value} um with {last} um {why}"),
                    Some((last, rest)) => {
                        format!("{value} um with {} and {last} um {why}", rest.join(", "))
                    }
                }
            }
            Cause::Unknown { text, what, known } => {
                let list = match known.split_last() {
                    Some((last, [])) => last.clone(),
                    Some((last, rest)) => format!("{} and {last}", rest.join(", ")),
                    None => String::new(),
                };
                format!("'{text}' is not one of the {what} {list}")
            }
            Cause::Wrong { text, why } => format!("{text} {why}"),
        }
    }
}

impl fmt::Display for Cause {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.render(|field| field.name().to_string()))
    }
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.field.name(), self.cause)
    }
}

impl std::error::Error for ParamError {}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::mos::Mos;

    fn nm(value: i64) -> Nm {
        Nm::nm(value)
    }

    /// Steps a finger down from 0.2 um in 2.5 nm steps, as a sizing loop
    /// might, and sorts each refusal by its value alone.
    #[test]
    fn a_sizing_loop_tells_off_grid_from_below_minimum() {
        let mut off_grid = Vec::new();
        let mut below = None;
        for tenths in (1400..=2000).rev().step_by(25) {
            let text = format!("{}", tenths as f64 / 10_000.0);
            let width = match Nm::parse_um(&text) {
                Ok(width) => width,
                Err(UnitError::OffGrid { .. }) => {
                    off_grid.push(text);
                    continue;
                }
                Err(other) => panic!("{text}: {other:?}"),
            };
            match Mos::nmos(width, nm(130)) {
                Ok(_) => {}
                Err(ParamError {
                    field: Field::Width,
                    cause: Cause::BelowMinimum { value, minimum, .. },
                }) => {
                    below = Some((value, minimum));
                    break;
                }
                Err(other) => panic!("{text}: {other:?}"),
            }
        }
        assert_eq!(below, Some((nm(145), nm(150))));
        assert_eq!(off_grid.first().map(String::as_str), Some("0.1975"));
        assert_eq!(off_grid.len(), 11);
        assert!(matches!(Nm::new(147), Err(UnitError::OffGrid { .. })));
    }

    #[test]
    fn causes_in_words() {
        let cases = [
            (
                Cause::Unit(Nm::parse_um("0.501").unwrap_err()),
                "0.501 um is off the 5 nm grid",
            ),
            (
                Cause::BelowMinimum {
                    value: nm(145),
                    minimum: nm(150),
                    what: "sg13_lv_nmos width".to_string(),
                },
                "0.145 um is below the 0.15 um minimum of sg13_lv_nmos width",
            ),
            (
                Cause::AboveMaximum {
                    value: nm(4805),
                    maximum: nm(4800),
                    what: "a main device of delay_cell".to_string(),
                },
                "4.805 um is above the 4.8 um maximum of a main device of delay_cell",
            ),
            (
                Cause::CountBelow {
                    value: 0,
                    minimum: 1,
                    what: "fingers of sg13_lv_nmos".to_string(),
                },
                "0 is below 1, the fewest fingers of sg13_lv_nmos",
            ),
            (
                Cause::CountAbove {
                    value: 9,
                    maximum: 8,
                    what: "dummies at each end of the row".to_string(),
                },
                "9 is above 8, the most dummies at each end of the row",
            ),
            (
                Cause::NotMultiple {
                    value: 6,
                    step: 4,
                    why: "the pairs go in the order ABBA".to_string(),
                },
                "6 is no multiple of 4, because the pairs go in the order ABBA",
            ),
            (
                Cause::WiderThan {
                    value: nm(350),
                    other: Field::Wn,
                    limit: nm(300),
                },
                "0.35 um is wider than wn 0.3 um",
            ),
            (
                Cause::Unknown {
                    text: "nokit".to_string(),
                    what: "guard ring kinds".to_string(),
                    known: vec!["p".to_string(), "n".to_string()],
                },
                "'nokit' is not one of the guard ring kinds p and n",
            ),
            (
                Cause::Wrong {
                    text: "rppd".to_string(),
                    why: "is not a transistor".to_string(),
                },
                "rppd is not a transistor",
            ),
        ];
        for (cause, words) in cases {
            assert_eq!(cause.to_string(), words);
        }
    }

    #[test]
    fn other_fields_take_the_callers_names() {
        let error = ParamError::new(
            Field::WnAux,
            Cause::WiderThan {
                value: nm(350),
                other: Field::Wn,
                limit: nm(300),
            },
        );
        assert_eq!(error.to_string(), "wn_aux: 0.35 um is wider than wn 0.3 um");
        let words = error.cause.render(|field| format!("--{}", field.name()));
        assert_eq!(words, "0.35 um is wider than --wn 0.3 um");
    }
}
