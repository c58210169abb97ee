use std::fmt;
use std::ops::{Add, AddAssign, Mul, Neg, Sub, SubAssign};

pub const GRID_NM: i64 = 5;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum UnitError {
    OffGrid { text: String },
    NotANumber(String),
    OddSteps(Nm),
}

impl fmt::Display for UnitError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            UnitError::OffGrid { text } => {
                write!(f, "{text} um is off the {GRID_NM} nm grid")
            }
            UnitError::NotANumber(text) => {
                write!(f, "'{text}' is not a length in micrometres")
            }
            UnitError::OddSteps(value) => write!(
                f,
                "{value} um is an odd number of {GRID_NM} nm grid steps and has no centre on the grid"
            ),
        }
    }
}

impl std::error::Error for UnitError {}

/// A length in nanometres, always a whole number of grid steps.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Default)]
pub struct Nm(i64);

impl Nm {
    pub const ZERO: Nm = Nm(0);

    pub fn new(nm: i64) -> Result<Nm, UnitError> {
        if nm % GRID_NM != 0 {
            return Err(UnitError::OffGrid {
                text: format_um(nm),
            });
        }
        Ok(Nm(nm))
    }

    /// Panics off the grid; meant for rule constants written in the source.
    pub const fn nm(nm: i64) -> Nm {
        assert!(nm % GRID_NM == 0, "rule constant off the grid");
        Nm(nm)
    }

    pub const fn steps(steps: i64) -> Nm {
        Nm(steps * GRID_NM)
    }

    pub fn parse_um(text: &str) -> Result<Nm, UnitError> {
        let off_grid = || UnitError::OffGrid {
            text: text
                .trim()
                .trim_end_matches("um")
                .trim_end_matches('u')
                .to_string(),
        };
        match parse_nm_exact(text) {
            None => Err(UnitError::NotANumber(text.to_string())),
            Some(None) => Err(off_grid()),
            Some(Some(nm)) => Nm::new(nm).map_err(|_| off_grid()),
        }
    }

    pub const fn value(self) -> i64 {
        self.0
    }

    pub const fn grid_steps(self) -> i64 {
        self.0 / GRID_NM
    }

    pub fn abs(self) -> Nm {
        Nm(self.0.abs())
    }

    /// Half of this length, refused when it would fall off the grid.
    pub fn half(self) -> Result<Nm, UnitError> {
        if self.grid_steps() % 2 != 0 {
            return Err(UnitError::OddSteps(self));
        }
        Ok(Nm(self.0 / 2))
    }

    /// The point midway between two coordinates.
    pub fn centre(low: Nm, high: Nm) -> Result<Nm, UnitError> {
        let offset = (high - low)
            .half()
            .map_err(|_| UnitError::OddSteps(high - low))?;
        Ok(low + offset)
    }

    pub fn um(self) -> f64 {
        self.0 as f64 / 1000.0
    }

    pub fn metres(self) -> f64 {
        self.0 as f64 * 1e-9
    }
}

fn format_um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let magnitude = nm.unsigned_abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

/// Exact decimal parse of micrometres: None for garbage, Some(None) for a
/// value finer than 1 nm, else whole nanometres.
fn parse_nm_exact(text: &str) -> Option<Option<i64>> {
    let mut body = text.trim();
    if let Some(stripped) = body.strip_suffix("um") {
        body = stripped;
    } else if let Some(stripped) = body.strip_suffix('u') {
        body = stripped;
    }
    let (negative, body) = match body.strip_prefix('-') {
        Some(rest) => (true, rest),
        None => (false, body.strip_prefix('+').unwrap_or(body)),
    };
    let (whole, fraction) = match body.split_once('.') {
        Some((whole, fraction)) => (whole, fraction),
        None => (body, ""),
    };
    if whole.is_empty() && fraction.is_empty() {
        return None;
    }
    if !whole.chars().all(|c| c.is_ascii_digit()) || !fraction.chars().all(|c| c.is_ascii_digit()) {
        return None;
    }
    let fraction_trimmed = fraction.trim_end_matches('0');
    if fraction_trimmed.len() > 3 {
        return Some(None);
    }
    let whole_nm: i64 = if whole.is_empty() {
        0
    } else {
        whole.parse::<i64>().ok()?.checked_mul(1000)?
    };
    let fraction_nm: i64 = if fraction_trimmed.is_empty() {
        0
    } else {
        format!("{fraction_trimmed:0<3}").parse().ok()?
    };
    let total = whole_nm.checked_add(fraction_nm)?;
    Some(Some(if negative { -total } else { total }))
}

impl fmt::Display for Nm {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", format_um(self.0))
    }
}

impl Add for Nm {
    type Output = Nm;
    fn add(self, other: Nm) -> Nm {
        Nm(self.0 + other.0)
    }
}

impl AddAssign for Nm {
    fn add_assign(&mut self, other: Nm) {
        self.0 += other.0;
    }
}

impl Sub for Nm {
    type Output = Nm;
    fn sub(self, other: Nm) -> Nm {
        Nm(self.0 - other.0)
    }
}

impl SubAssign for Nm {
    fn sub_assign(&mut self, other: Nm) {
        self.0 -= other.0;
    }
}

impl Neg for Nm {
    type Output = Nm;
    fn neg(self) -> Nm {
        Nm(-self.0)
    }
}

impl Mul<i64> for Nm {
    type Output = Nm;
    fn mul(self, factor: i64) -> Nm {
        Nm(self.0 * factor)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_grid_values() {
        assert_eq!(Nm::parse_um("0.5").unwrap().value(), 500);
        assert_eq!(Nm::parse_um("6").unwrap().value(), 6000);
        assert_eq!(Nm::parse_um("0.005").unwrap().value(), 5);
        assert_eq!(Nm::parse_um("-1.25").unwrap().value(), -1250);
        assert_eq!(Nm::parse_um("0.15u").unwrap().value(), 150);
        assert_eq!(Nm::parse_um("2um").unwrap().value(), 2000);
        assert_eq!(Nm::parse_um(".3").unwrap().value(), 300);
        assert_eq!(Nm::parse_um("0.5000").unwrap().value(), 500);
    }

    #[test]
    fn refuses_one_nm_either_side_of_a_grid_point() {
        for text in ["0.499", "0.501", "6.001", "5.999", "-0.501"] {
            let error = Nm::parse_um(text).unwrap_err();
            let message = error.to_string();
            assert!(matches!(error, UnitError::OffGrid { .. }), "{text}");
            assert!(message.contains(text.trim_start_matches('-')), "{message}");
            assert!(message.contains("5 nm grid"), "{message}");
        }
        assert!(Nm::new(501).is_err());
        assert!(Nm::new(499).is_err());
        assert!(Nm::new(500).is_ok());
    }

    #[test]
    fn refuses_values_finer_than_a_nanometre() {
        for text in ["0.5001", "0.50001", "6.0000001"] {
            assert!(
                matches!(Nm::parse_um(text), Err(UnitError::OffGrid { .. })),
                "{text}"
            );
        }
    }

    #[test]
    fn refuses_garbage() {
        for text in [
            "", "abc", "1.2.3", "0,5", "1e-6", "--1", "u", "0.5 x", "nan",
        ] {
            assert!(
                matches!(Nm::parse_um(text), Err(UnitError::NotANumber(_))),
                "{text}"
            );
        }
        assert!(Nm::parse_um("99999999999999999999").is_err());
    }

    #[test]
    fn centring_needs_an_even_step_count() {
        assert_eq!(Nm::centre(Nm::nm(0), Nm::nm(10)).unwrap(), Nm::nm(5));
        assert_eq!(Nm::centre(Nm::nm(100), Nm::nm(300)).unwrap(), Nm::nm(200));
        assert!(matches!(
            Nm::centre(Nm::nm(0), Nm::nm(5)),
            Err(UnitError::OddSteps(_))
        ));
        assert!(matches!(Nm::nm(295).half(), Err(UnitError::OddSteps(_))));
        assert_eq!(Nm::nm(290).half().unwrap(), Nm::nm(145));
        let message = Nm::nm(15).half().unwrap_err().to_string();
        assert!(
            message.contains("0.015") && message.contains("odd"),
            "{message}"
        );
    }

    #[test]
    #[should_panic(expected = "rule constant off the grid")]
    fn rule_constant_off_the_grid_panics_at_run_time() {
        Nm::nm(std::hint::black_box(502));
    }

    #[test]
    fn displays_micrometres() {
        assert_eq!(Nm::nm(500).to_string(), "0.5");
        assert_eq!(Nm::nm(6000).to_string(), "6");
        assert_eq!(Nm::nm(-1250).to_string(), "-1.25");
        assert_eq!(Nm::nm(5).to_string(), "0.005");
    }
}
