pub mod guard;
pub mod inverter_pair;
pub mod mirror;
pub mod mos;
pub mod rpair;
pub mod rppd;
pub mod tap;

use crate::error::{Cause, Field, ParamError};
use crate::units::Nm;

/// One grid step when `length` is an odd number of steps, else nothing. A
/// layout takes it off before halving and places it on one side by choice.
pub fn odd_step(length: Nm) -> Nm {
    Nm::steps(length.grid_steps().rem_euclid(2))
}

pub(crate) fn count_below(field: Field, value: i64, minimum: i64, what: &str) -> ParamError {
    let what = what.to_string();
    ParamError::new(
        field,
        Cause::CountBelow {
            value,
            minimum,
            what,
        },
    )
}

pub(crate) fn count_above(field: Field, value: i64, maximum: i64, what: &str) -> ParamError {
    let what = what.to_string();
    ParamError::new(
        field,
        Cause::CountAbove {
            value,
            maximum,
            what,
        },
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn odd_step_is_one_step_for_odd_counts_only() {
        assert_eq!(odd_step(Nm::steps(0)), Nm::ZERO);
        assert_eq!(odd_step(Nm::steps(2)), Nm::ZERO);
        assert_eq!(odd_step(Nm::steps(3)), Nm::steps(1));
        assert_eq!(odd_step(Nm::steps(-1)), Nm::steps(1));
        assert_eq!(odd_step(Nm::steps(-4)), Nm::ZERO);
        for steps in -7..=7 {
            let length = Nm::steps(steps);
            let half = (length - odd_step(length)).half().unwrap();
            assert_eq!(half, Nm::steps(steps.div_euclid(2)), "{steps}");
        }
    }
}
