use std::fmt;
use std::sync::OnceLock;

/// Simulated study rings, embedded at build time and parsed on first use.
pub const TABLE: &str = include_str!("vco_ring.csv");
pub const TABLE_PATH: &str = "src/sizing/vco_ring.csv";

/// Delay cells in the rings of the table, the study ring.
pub const TABLE_STAGES: u32 = 15;

/// Header of the table, the line after the comments.
const HEADER: [&str; 4] = ["corner", "vring_v", "f_mhz", "idd_ua"];

/// Highest degree of the fits of ln(I) and ln(td) against the ring voltage.
// a degree of 4 or 5 misses the lowest points of the table by up to 2.6 %,
// and 6 holds every point within 0.2 %
const FIT_DEGREE: usize = 6;

/// Unit finger of the input resistors, an rppd of these drawn sizes in um.
pub const FINGER_WIDTH_UM: f64 = 1.0;
pub const FINGER_LENGTH_UM: f64 = 8.0;

// the kit's subckt rppd and its model card res_rppd each widen a finger by 6 nm
const WIDTH_OFFSET_UM: f64 = 0.012;

// subckt rppd, rzspec = 35e-6 into res_rppd rc = rzspec / w, at each end
const END_OHM_UM: f64 = 35.0;

// res_rppd tc1, tc2 and tc1rc, about the default tnom of 27 C
const TNOM_C: f64 = 27.0;
const BODY_TC1: f64 = 170e-6;
const BODY_TC2: f64 = 0.4e-6;
const END_TC1: f64 = -950e-6;

/// Fingers of each resistor, joined all in series or all in parallel.
pub const MOST_FINGERS: u32 = 64;

/// A ratio of whole numbers.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Ratio {
    pub numerator: u64,
    pub denominator: u64,
}

impl Ratio {
    pub fn value(self) -> f64 {
        self.numerator as f64 / self.denominator as f64
    }
}

/// R1 over R2, the ratio that the study chose.
pub const R1_OVER_R2: Ratio = Ratio {
    numerator: 2,
    denominator: 1,
};

/// Boltzmann's constant in J/K, exact in the SI since 2019.
pub const BOLTZMANN: f64 = 1.380649e-23;
/// Noise temperature in K, 27 C as in the benches.
pub const NOISE_TEMP_K: f64 = 300.15;

/// Lowest ring voltage at which the ring still runs at ss_cold_low, from
/// the study's voltage sweep there in 25 mV steps.
pub const LOWEST_RUNNING_VRING: f64 = 0.525;
/// Margin of the ring voltage at the top of the input range over the lowest
/// running voltage.
pub const HEADROOM_V: f64 = 0.100;

/// Input voltages of the centre frequency and of the top of the input range.
pub const VIN_MID: f64 = 0.6;
pub const VIN_TOP: f64 = 1.0;

/// Stage counts that the ring accepts, odd only.
pub const FEWEST_STAGES: u32 = 5;
pub const MOST_STAGES: u32 = 31;

/// Resistor corners of cornerRES.lib.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ResistorCorner {
    Typical,
    Bcs,
    Wcs,
}

impl ResistorCorner {
    /// Sheet resistance of rppd in ohm/sq, rsh_rppd of res_typ, res_bcs and
    /// res_wcs.
    pub fn sheet_ohm(self) -> f64 {
        match self {
            ResistorCorner::Typical => 260.0,
            ResistorCorner::Bcs => 234.0,
            ResistorCorner::Wcs => 286.0,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            ResistorCorner::Typical => "typical",
            ResistorCorner::Bcs => "bcs",
            ResistorCorner::Wcs => "wcs",
        }
    }
}

/// Low-bias resistance of one unit finger, in ohms, by the formula of
/// scripts/rppd_hand.py.
pub fn finger_ohm(corner: ResistorCorner, temp_c: f64) -> f64 {
    let delta = temp_c - TNOM_C;
    let width_um = FINGER_WIDTH_UM + WIDTH_OFFSET_UM;
    let body = corner.sheet_ohm() * FINGER_LENGTH_UM / width_um
        * (1.0 + delta * (BODY_TC1 + delta * BODY_TC2));
    let ends = 2.0 * END_OHM_UM / FINGER_WIDTH_UM * (1.0 + delta * END_TC1);
    body + ends
}

/// A ring corner of the table with its supply, resistor corner and
/// temperature.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Condition {
    pub corner: &'static str,
    pub vdd: f64,
    pub resistors: ResistorCorner,
    pub temp_c: f64,
}

/// Typical operation.
pub const TYPICAL: Condition = Condition {
    corner: "tt",
    vdd: 1.2,
    resistors: ResistorCorner::Typical,
    temp_c: 27.0,
};

/// The slowest ring on the lowest supply with the highest resistors.
pub const HEADROOM: Condition = Condition {
    corner: "ss_cold_low",
    vdd: 1.14,
    resistors: ResistorCorner::Wcs,
    temp_c: -40.0,
};

/// Lowest ring voltage that the headroom rule allows at vin = VIN_TOP.
pub fn headroom_limit() -> f64 {
    LOWEST_RUNNING_VRING + HEADROOM_V
}

/// Input-referred thermal noise density of the divider, in V/sqrt(Hz).
pub fn noise_density(r1_ohm: f64, r2_ohm: f64) -> f64 {
    (4.0 * BOLTZMANN * NOISE_TEMP_K * r1_ohm * (1.0 + r1_ohm / r2_ohm)).sqrt()
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Joined {
    Series,
    Parallel,
}

impl fmt::Display for Joined {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(match self {
            Joined::Series => "series",
            Joined::Parallel => "parallel",
        })
    }
}

/// Unit fingers joined into one resistor. One finger counts as series.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Resistor {
    pub fingers: u32,
    pub joined: Joined,
}

impl Resistor {
    /// Resistance in unit fingers, as numerator and denominator.
    fn units(self) -> (u64, u64) {
        match self.joined {
            Joined::Series => (self.fingers as u64, 1),
            Joined::Parallel => (1, self.fingers as u64),
        }
    }

    pub fn ohm(self, finger_ohm: f64) -> f64 {
        let (numerator, denominator) = self.units();
        finger_ohm * numerator as f64 / denominator as f64
    }
}

impl fmt::Display for Resistor {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self.fingers {
            1 => f.write_str("1 finger"),
            n => write!(f, "{n} fingers in {}", self.joined),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Pair {
    pub r1: Resistor,
    pub r2: Resistor,
}

impl Pair {
    pub fn ohms(self, condition: &Condition) -> (f64, f64) {
        let finger = finger_ohm(condition.resistors, condition.temp_c);
        (self.r1.ohm(finger), self.r2.ohm(finger))
    }

    /// Noise density at typical resistors and 27 C.
    pub fn noise(self) -> f64 {
        let (r1, r2) = self.ohms(&TYPICAL);
        noise_density(r1, r2)
    }
}

/// Every resistor that can be drawn, each value once.
fn resistors() -> impl Iterator<Item = Resistor> {
    let series = (1..=MOST_FINGERS).map(|fingers| Resistor {
        fingers,
        joined: Joined::Series,
    });
    let parallel = (2..=MOST_FINGERS).map(|fingers| Resistor {
        fingers,
        joined: Joined::Parallel,
    });
    series.chain(parallel)
}

/// The pairs whose R1/R2 is exactly the ratio, by rising R1.
pub fn drawable_pairs() -> Vec<Pair> {
    let mut pairs = Vec::new();
    for r1 in resistors() {
        for r2 in resistors() {
            let (n1, d1) = r1.units();
            let (n2, d2) = r2.units();
            if n1 * d2 * R1_OVER_R2.denominator == n2 * d1 * R1_OVER_R2.numerator {
                pairs.push(Pair { r1, r2 });
            }
        }
    }
    pairs.sort_by(|a, b| {
        let (n1, d1) = a.r1.units();
        let (n2, d2) = b.r1.units();
        (n1 * d2).cmp(&(n2 * d1))
    });
    pairs
}

/// Polynomial in the ring voltage, scaled to -1..1 over the fitted points.
#[derive(Debug, Clone)]
struct Polynomial {
    centre: f64,
    half_span: f64,
    coefficients: Vec<f64>,
}

impl Polynomial {
    fn at(&self, x: f64) -> f64 {
        let t = (x - self.centre) / self.half_span;
        self.coefficients
            .iter()
            .rev()
            .fold(0.0, |sum, coefficient| sum * t + coefficient)
    }
}

/// Least-squares polynomial of the given degree through the points, by the
/// normal equations. None when they are singular.
fn fit(xs: &[f64], ys: &[f64], degree: usize) -> Option<Polynomial> {
    let low = xs.iter().copied().fold(f64::INFINITY, f64::min);
    let high = xs.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let centre = (low + high) / 2.0;
    let half_span = (high - low) / 2.0;
    if half_span <= 0.0 || xs.len() <= degree {
        return None;
    }

    let size = degree + 1;
    let mut matrix = vec![vec![0.0; size]; size];
    let mut rhs = vec![0.0; size];
    for (&x, &y) in xs.iter().zip(ys) {
        let t = (x - centre) / half_span;
        let powers: Vec<f64> = (0..size).map(|k| t.powi(k as i32)).collect();
        for row in 0..size {
            rhs[row] += powers[row] * y;
            for column in 0..size {
                matrix[row][column] += powers[row] * powers[column];
            }
        }
    }

    let coefficients = solve(matrix, rhs)?;
    Some(Polynomial {
        centre,
        half_span,
        coefficients,
    })
}

/// Gaussian elimination with partial pivoting.
fn solve(mut matrix: Vec<Vec<f64>>, mut rhs: Vec<f64>) -> Option<Vec<f64>> {
    let size = rhs.len();
    for column in 0..size {
        let pivot = (column..size)
            .max_by(|&a, &b| matrix[a][column].abs().total_cmp(&matrix[b][column].abs()))?;
        if matrix[pivot][column].abs() < 1e-12 {
            return None;
        }
        matrix.swap(column, pivot);
        rhs.swap(column, pivot);
        let pivot_row = matrix[column].clone();
        for row in column + 1..size {
            let factor = matrix[row][column] / pivot_row[column];
            for (value, above) in matrix[row].iter_mut().zip(&pivot_row).skip(column) {
                *value -= factor * above;
            }
            rhs[row] -= factor * rhs[column];
        }
    }

    let mut solution = vec![0.0; size];
    for row in (0..size).rev() {
        let known: f64 = (row + 1..size).map(|k| matrix[row][k] * solution[k]).sum();
        solution[row] = (rhs[row] - known) / matrix[row][row];
    }
    Some(solution)
}

/// One simulated point of the table.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RingPoint {
    pub vring: f64,
    pub f_hz: f64,
    pub idd_a: f64,
}

impl RingPoint {
    /// Stage delay, which at one ring voltage holds for any stage count.
    pub fn stage_delay(&self) -> f64 {
        1.0 / (2.0 * TABLE_STAGES as f64 * self.f_hz)
    }
}

/// A ring voltage outside the points of a corner. The value is None where
/// the solver only knows the side.
#[derive(Debug, Clone, PartialEq)]
pub struct OutOfRange {
    pub corner: String,
    pub low: f64,
    pub high: f64,
    pub vring: Option<f64>,
    pub below: bool,
}

impl fmt::Display for OutOfRange {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let (corner, low, high) = (&self.corner, self.low, self.high);
        match self.vring {
            Some(vring) => write!(
                f,
                "the ring voltage {vring:.3} V lies outside {low:.3} to {high:.3} V, the simulated points of corner {corner}"
            ),
            None if self.below => write!(
                f,
                "the ring voltage falls below {low:.3} V, the lowest simulated point of corner {corner}"
            ),
            None => write!(
                f,
                "the ring voltage rises above {high:.3} V, the highest simulated point of corner {corner}"
            ),
        }
    }
}

/// Ring current and stage delay of one corner, fitted against the ring
/// voltage.
#[derive(Debug, Clone)]
pub struct RingCorner {
    pub name: String,
    pub low: f64,
    pub high: f64,
    points: Vec<RingPoint>,
    log_current: Polynomial,
    log_delay: Polynomial,
}

impl RingCorner {
    fn new(name: &str, points: Vec<RingPoint>) -> Result<RingCorner, String> {
        let mut voltages: Vec<f64> = points.iter().map(|p| p.vring).collect();
        voltages.sort_by(f64::total_cmp);
        if let Some(pair) = voltages.windows(2).find(|pair| pair[0] == pair[1]) {
            return Err(format!("corner {name} has two points at {} V", pair[0]));
        }
        if points.len() < 2 {
            return Err(format!(
                "corner {name} has {} point, and a fit needs two",
                points.len()
            ));
        }

        let degree = FIT_DEGREE.min(points.len() - 1);
        let xs: Vec<f64> = points.iter().map(|p| p.vring).collect();
        let currents: Vec<f64> = points.iter().map(|p| p.idd_a.ln()).collect();
        let delays: Vec<f64> = points.iter().map(|p| p.stage_delay().ln()).collect();
        let singular = || format!("corner {name}: the fit of degree {degree} is singular");
        let corner = RingCorner {
            name: name.to_string(),
            low: voltages[0],
            high: voltages[voltages.len() - 1],
            log_current: fit(&xs, &currents, degree).ok_or_else(singular)?,
            log_delay: fit(&xs, &delays, degree).ok_or_else(singular)?,
            points,
        };

        // the solver's single root needs a current that rises everywhere
        // between the points, not only at them
        let steps = 1000;
        let fitted: Vec<f64> = (0..=steps)
            .map(|k| corner.low + (corner.high - corner.low) * k as f64 / steps as f64)
            .map(|vring| corner.log_current.at(vring))
            .collect();
        if fitted.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(format!(
                "corner {name}: the fitted ring current does not rise with the ring voltage"
            ));
        }
        Ok(corner)
    }

    fn check(&self, vring: f64) -> Result<(), OutOfRange> {
        if (self.low..=self.high).contains(&vring) {
            Ok(())
        } else {
            Err(self.outside(Some(vring), vring < self.low))
        }
    }

    fn outside(&self, vring: Option<f64>, below: bool) -> OutOfRange {
        OutOfRange {
            corner: self.name.clone(),
            low: self.low,
            high: self.high,
            vring,
            below,
        }
    }

    /// Ring current in A, which at one ring voltage holds for any stage count.
    pub fn current(&self, vring: f64) -> Result<f64, OutOfRange> {
        self.check(vring)?;
        Ok(self.log_current.at(vring).exp())
    }

    /// Stage delay in s.
    pub fn stage_delay(&self, vring: f64) -> Result<f64, OutOfRange> {
        self.check(vring)?;
        Ok(self.log_delay.at(vring).exp())
    }

    pub fn points(&self) -> &[RingPoint] {
        &self.points
    }

    /// v(ctrl) where (v(ctrl) - vin)/R1 + v(ctrl)/R2 = I(vdd - v(ctrl)), by
    /// bisection. The left side rises with v(ctrl) and the ring current
    /// falls, so the root is single.
    pub fn ctrl_voltage(
        &self,
        vdd: f64,
        r1_ohm: f64,
        r2_ohm: f64,
        vin: f64,
    ) -> Result<f64, OutOfRange> {
        let balance = |ctrl: f64| -> f64 {
            let vring = (vdd - ctrl).clamp(self.low, self.high);
            (ctrl - vin) / r1_ohm + ctrl / r2_ohm - self.log_current.at(vring).exp()
        };

        let mut low = vdd - self.high;
        let mut high = vdd - self.low;
        if balance(low) > 0.0 {
            return Err(self.outside(None, false));
        }
        if balance(high) < 0.0 {
            return Err(self.outside(None, true));
        }
        for _ in 0..64 {
            let middle = (low + high) / 2.0;
            if balance(middle) > 0.0 {
                high = middle;
            } else {
                low = middle;
            }
        }
        Ok((low + high) / 2.0)
    }
}

/// The table, by corner in the order of first appearance.
#[derive(Debug, Clone)]
pub struct Ring {
    corners: Vec<RingCorner>,
}

impl Ring {
    pub fn corner(&self, name: &str) -> Option<&RingCorner> {
        self.corners.iter().find(|corner| corner.name == name)
    }

    pub fn corners(&self) -> &[RingCorner] {
        &self.corners
    }

    /// Reads `corner,vring_v,f_mhz,idd_ua` lines after comment lines and the
    /// header. Any line that does not read is an error.
    pub fn parse(text: &str) -> Result<Ring, String> {
        let mut header = false;
        let mut grouped: Vec<(String, Vec<RingPoint>)> = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let line = index + 1;
            let trimmed = raw.trim();
            if trimmed.is_empty() || trimmed.starts_with('#') {
                continue;
            }
            let fields: Vec<&str> = trimmed.split(',').map(str::trim).collect();
            if !header {
                if fields != HEADER {
                    return Err(format!(
                        "line {line}: header '{trimmed}' is not '{}'",
                        HEADER.join(",")
                    ));
                }
                header = true;
                continue;
            }

            let [corner, vring, f_mhz, idd_ua] = fields[..] else {
                return Err(format!(
                    "line {line}: {} fields, not 4: {trimmed}",
                    fields.len()
                ));
            };
            if corner.is_empty() {
                return Err(format!("line {line}: no corner: {trimmed}"));
            }
            let number = |text: &str, name: &str| -> Result<f64, String> {
                match text.parse::<f64>() {
                    Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
                    _ => Err(format!(
                        "line {line}: {name} '{text}' is not a positive number"
                    )),
                }
            };
            let point = RingPoint {
                vring: number(vring, "vring_v")?,
                f_hz: number(f_mhz, "f_mhz")? * 1e6,
                idd_a: number(idd_ua, "idd_ua")? * 1e-6,
            };
            match grouped.iter_mut().find(|(name, _)| name == corner) {
                Some((_, points)) => points.push(point),
                None => grouped.push((corner.to_string(), vec![point])),
            }
        }
        if !header {
            return Err("no header line".to_string());
        }

        let corners = grouped
            .into_iter()
            .map(|(name, points)| RingCorner::new(&name, points))
            .collect::<Result<Vec<_>, _>>()?;
        let ring = Ring { corners };
        for condition in [TYPICAL, HEADROOM] {
            if ring.corner(condition.corner).is_none() {
                return Err(format!("no points of corner {}", condition.corner));
            }
        }
        Ok(ring)
    }

    /// The embedded table.
    pub fn study() -> Result<&'static Ring, String> {
        static STUDY: OnceLock<Result<Ring, String>> = OnceLock::new();
        STUDY
            .get_or_init(|| Ring::parse(TABLE))
            .as_ref()
            .map_err(|e| format!("{TABLE_PATH}: {e}"))
    }

    fn at(&self, condition: &Condition) -> &RingCorner {
        self.corner(condition.corner)
            .expect("parse requires the corners of every condition")
    }
}

/// Which option a refusal belongs to.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Cause {
    Noise,
    Fmid,
}

/// Why a noise target and fmid cannot be met.
#[derive(Debug, Clone, PartialEq)]
pub enum Refusal {
    /// Even the smallest drawable pair is noisier than the target.
    BelowDrawable { target: f64, lowest: Pair },
    /// The ring voltage at vin = VIN_TOP at the headroom point is below the
    /// limit. Where it lies below the simulated points, vring is the lowest.
    Headroom {
        target: f64,
        pair: Pair,
        vring: f64,
        below_points: bool,
    },
    /// The ring voltage at an operating point lies outside the table.
    Outside(OutOfRange),
    /// Fewer than FEWEST_STAGES stages would be needed.
    AboveReach { fmid: f64, highest: f64 },
}

impl Refusal {
    pub fn cause(&self) -> Cause {
        match self {
            Refusal::AboveReach { .. } => Cause::Fmid,
            _ => Cause::Noise,
        }
    }
}

impl fmt::Display for Refusal {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Refusal::BelowDrawable { target, lowest } => {
                let (r1, _) = lowest.ohms(&TYPICAL);
                write!(
                    f,
                    "{:.2} nV/sqrt(Hz) is below {:.2} nV/sqrt(Hz), the lowest noise that can be drawn, with R1 of {} ({r1:.1} ohm)",
                    target * 1e9,
                    lowest.noise() * 1e9,
                    lowest.r1
                )
            }
            Refusal::Headroom {
                target,
                pair,
                vring,
                below_points,
            } => {
                let (r1, _) = pair.ohms(&TYPICAL);
                let left = if *below_points {
                    format!("below {vring:.3} V, the lowest simulated point,")
                } else {
                    format!("{vring:.4} V")
                };
                write!(
                    f,
                    "{:.2} nV/sqrt(Hz) needs R1 = {r1:.1} ohm of {}, which leaves the ring {left} at vin = {VIN_TOP:.1} V at {} ({} V, {} C, {} resistors), short of the {:.3} V of the headroom rule",
                    target * 1e9,
                    pair.r1,
                    HEADROOM.corner,
                    HEADROOM.vdd,
                    HEADROOM.temp_c,
                    HEADROOM.resistors.name(),
                    headroom_limit()
                )
            }
            Refusal::Outside(outside) => write!(f, "{outside}"),
            Refusal::AboveReach { fmid, highest } => write!(
                f,
                "{:.1} MHz is above {:.1} MHz, the highest fmid of the ring, which {FEWEST_STAGES} stages give",
                fmid * 1e-6,
                highest * 1e-6
            ),
        }
    }
}

/// The pair with the largest R1 whose noise does not exceed the target.
pub fn choose_pair(target: f64) -> Result<Pair, Refusal> {
    let pairs = drawable_pairs();
    pairs
        .iter()
        .rev()
        .find(|pair| pair.noise() <= target)
        .copied()
        .ok_or(Refusal::BelowDrawable {
            target,
            lowest: pairs[0],
        })
}

/// Odd stage count from FEWEST_STAGES to MOST_STAGES for an exact count,
/// and whether MOST_STAGES capped it. None below FEWEST_STAGES.
pub fn stage_count(exact: f64) -> Option<(u32, bool)> {
    if exact.is_nan() || exact < FEWEST_STAGES as f64 {
        return None;
    }
    if exact >= MOST_STAGES as f64 {
        return Some((MOST_STAGES, exact > MOST_STAGES as f64));
    }
    let whole = exact.floor() as u32;
    let odd = if whole.is_multiple_of(2) {
        whole - 1
    } else {
        whole
    };
    Some((odd, false))
}

/// Resistors, ring and operating points for one noise target and fmid.
#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub pair: Pair,
    pub r1_ohm: f64,
    pub r2_ohm: f64,
    pub stages: u32,
    pub stages_exact: f64,
    pub stages_capped: bool,
    pub fmid_hz: f64,
    pub vring_mid: f64,
    pub vring_top: f64,
    pub vring_headroom: f64,
    pub noise: f64,
}

/// Sizes the resistors for the noise target and the ring for fmid.
pub fn size(ring: &Ring, noise: f64, fmid: f64) -> Result<Sizing, Refusal> {
    let pair = choose_pair(noise)?;

    let (r1, r2) = pair.ohms(&HEADROOM);
    let corner = ring.at(&HEADROOM);
    let vring_headroom = match corner.ctrl_voltage(HEADROOM.vdd, r1, r2, VIN_TOP) {
        Ok(ctrl) => HEADROOM.vdd - ctrl,
        Err(outside) if outside.below && outside.low <= headroom_limit() => {
            return Err(Refusal::Headroom {
                target: noise,
                pair,
                vring: outside.low,
                below_points: true,
            })
        }
        Err(outside) => return Err(Refusal::Outside(outside)),
    };
    if vring_headroom < headroom_limit() {
        return Err(Refusal::Headroom {
            target: noise,
            pair,
            vring: vring_headroom,
            below_points: false,
        });
    }

    let (r1_ohm, r2_ohm) = pair.ohms(&TYPICAL);
    let corner = ring.at(&TYPICAL);
    let vring = |vin: f64| -> Result<f64, Refusal> {
        let ctrl = corner
            .ctrl_voltage(TYPICAL.vdd, r1_ohm, r2_ohm, vin)
            .map_err(Refusal::Outside)?;
        Ok(TYPICAL.vdd - ctrl)
    };
    let vring_mid = vring(VIN_MID)?;
    let vring_top = vring(VIN_TOP)?;

    let delay = corner.stage_delay(vring_mid).map_err(Refusal::Outside)?;
    let stages_exact = 1.0 / (2.0 * fmid * delay);
    let Some((stages, stages_capped)) = stage_count(stages_exact) else {
        return Err(Refusal::AboveReach {
            fmid,
            highest: 1.0 / (2.0 * FEWEST_STAGES as f64 * delay),
        });
    };

    Ok(Sizing {
        pair,
        r1_ohm,
        r2_ohm,
        stages,
        stages_exact,
        stages_capped,
        fmid_hz: 1.0 / (2.0 * stages as f64 * delay),
        vring_mid,
        vring_top,
        vring_headroom,
        noise: noise_density(r1_ohm, r2_ohm),
    })
}

impl fmt::Display for Sizing {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let (r1, r2) = (self.pair.r1, self.pair.r2);
        writeln!(f, "r1_fingers = {}", r1.fingers)?;
        writeln!(f, "r1_joined = {}", r1.joined)?;
        writeln!(f, "r1_ohm = {:.1}", self.r1_ohm)?;
        writeln!(f, "r2_fingers = {}", r2.fingers)?;
        writeln!(f, "r2_joined = {}", r2.joined)?;
        writeln!(f, "r2_ohm = {:.1}", self.r2_ohm)?;
        writeln!(f, "stages = {}", self.stages)?;
        if self.stages_capped {
            writeln!(f, "stages_capped = yes")?;
        }
        writeln!(f, "stages_exact = {:.2}", self.stages_exact)?;
        writeln!(f, "fmid_mhz = {:.1}", self.fmid_hz * 1e-6)?;
        writeln!(f, "vring_0v6 = {:.3}", self.vring_mid)?;
        writeln!(f, "vring_1v0 = {:.3}", self.vring_top)?;
        writeln!(f, "vring_1v0_headroom = {:.3}", self.vring_headroom)?;
        writeln!(f, "noise_nv = {:.2}", self.noise * 1e9)
    }
}

/// A positive finite number with an optional SI suffix: f p n u m k M G,
/// either case except that M is mega and m milli.
pub fn parse_si(text: &str) -> Result<f64, String> {
    let not_a_number =
        || format!("'{text}' is not a number with an optional suffix f, p, n, u, m, k, M or G");
    let (digits, scale) = match text.chars().last() {
        Some(last) if last.is_ascii_alphabetic() => {
            let scale = match last {
                'f' | 'F' => 1e-15,
                'p' | 'P' => 1e-12,
                'n' | 'N' => 1e-9,
                'u' | 'U' => 1e-6,
                'm' => 1e-3,
                'k' | 'K' => 1e3,
                'M' => 1e6,
                'g' | 'G' => 1e9,
                other => {
                    let digits = &text[..text.len() - 1];
                    return Err(if decimal(digits) {
                        format!("'{other}' is not one of the suffixes f, p, n, u, m, k, M and G")
                    } else {
                        not_a_number()
                    });
                }
            };
            (&text[..text.len() - 1], scale)
        }
        _ => (text, 1.0),
    };
    if !decimal(digits) {
        return Err(not_a_number());
    }
    let value = digits.parse::<f64>().map_err(|_| not_a_number())? * scale;
    if !value.is_finite() {
        return Err(format!("'{text}' is too large"));
    }
    if value <= 0.0 {
        return Err(format!("'{text}' is not above zero"));
    }
    Ok(value)
}

/// Digits with an optional sign, point and exponent, and nothing else, so
/// that inf and nan do not pass.
fn decimal(text: &str) -> bool {
    let body = text.strip_prefix(['+', '-']).unwrap_or(text);
    let (mantissa, exponent) = match body.split_once(['e', 'E']) {
        Some((mantissa, exponent)) => (mantissa, Some(exponent)),
        None => (body, None),
    };
    let (whole, fraction) = mantissa.split_once('.').unwrap_or((mantissa, ""));
    let digits = |part: &str| part.chars().all(|c| c.is_ascii_digit());
    let mantissa_ok =
        digits(whole) && digits(fraction) && !(whole.is_empty() && fraction.is_empty());
    let exponent_ok = exponent.is_none_or(|exponent| {
        let exponent = exponent.strip_prefix(['+', '-']).unwrap_or(exponent);
        !exponent.is_empty() && digits(exponent)
    });
    mantissa_ok && exponent_ok
}

#[cfg(test)]
mod tests {
    use super::*;

    fn study() -> &'static Ring {
        Ring::study().unwrap_or_else(|e| panic!("{e}"))
    }

    fn near(value: f64, expected: f64, relative: f64) -> bool {
        ((value - expected) / expected).abs() <= relative
    }

    #[test]
    fn embedded_table_parses() {
        let ring = study();
        for condition in [TYPICAL, HEADROOM] {
            let corner = ring.corner(condition.corner).unwrap();
            assert!(corner.points().len() >= 2, "{}", corner.name);
        }
    }

    #[test]
    fn garbled_tables_are_errors() {
        let good = "# comment\ncorner,vring_v,f_mhz,idd_ua\ntt,0.7,50,60\ntt,0.9,150,300\nss_cold_low,0.7,20,30\nss_cold_low,0.9,100,200\n";
        assert!(Ring::parse(good).is_ok());
        for (garbled, fragment) in [
            ("tt,0.7,50,60\n", "header"),
            ("corner,vring_v,f_mhz\n", "header"),
            ("corner,vring_v,f_mhz,idd_ua\ntt,0.7,50\n", "3 fields"),
            ("corner,vring_v,f_mhz,idd_ua\ntt,0.7,50,60,1\n", "5 fields"),
            (
                "corner,vring_v,f_mhz,idd_ua\ntt,0.7,fifty,60\n",
                "f_mhz 'fifty'",
            ),
            (
                "corner,vring_v,f_mhz,idd_ua\ntt,0.7,50,-60\n",
                "idd_ua '-60'",
            ),
            ("corner,vring_v,f_mhz,idd_ua\ntt,0,50,60\n", "vring_v '0'"),
            (
                "corner,vring_v,f_mhz,idd_ua\ntt,NaN,50,60\n",
                "vring_v 'NaN'",
            ),
            (
                "corner,vring_v,f_mhz,idd_ua\ntt,0.7,inf,60\n",
                "f_mhz 'inf'",
            ),
            ("corner,vring_v,f_mhz,idd_ua\n,0.7,50,60\n", "no corner"),
            (
                "corner,vring_v,f_mhz,idd_ua\ntt,0.7,50,60\n",
                "corner tt has 1 point",
            ),
            (
                "corner,vring_v,f_mhz,idd_ua\ntt,0.7,50,60\ntt,0.7,51,61\n",
                "two points at 0.7 V",
            ),
            ("# only comments\n", "no header"),
            (
                "corner,vring_v,f_mhz,idd_ua\ntt,0.7,50,60\ntt,0.8,90,150\ntt,0.9,150,140\n",
                "corner tt: the fitted ring current does not rise",
            ),
        ] {
            match Ring::parse(garbled) {
                Err(message) => assert!(message.contains(fragment), "{garbled}: {message}"),
                Ok(_) => panic!("{garbled} parses"),
            }
        }
        let missing = good.replace("ss_cold_low", "ff");
        assert_eq!(
            Ring::parse(&missing).unwrap_err(),
            "no points of corner ss_cold_low"
        );
    }

    #[test]
    fn tables_take_any_corners_and_points() {
        let mut text = String::from("corner,vring_v,f_mhz,idd_ua\n");
        for corner in ["tt", "ss_cold_low", "ff_hot_high", "sf"] {
            for step in 0..12 {
                let vring = 0.6 + 0.05 * step as f64;
                text += &format!(
                    "{corner},{vring},{},{}\n",
                    40.0 + 40.0 * step as f64,
                    50.0 * (1.0 + step as f64)
                );
            }
        }
        let ring = Ring::parse(&text).unwrap();
        assert_eq!(ring.corners().len(), 4);
        assert_eq!(ring.corner("sf").unwrap().points().len(), 12);

        let three = "corner,vring_v,f_mhz,idd_ua\ntt,0.7,50,60\ntt,0.8,90,150\ntt,0.9,150,300\nss_cold_low,0.7,20,30\nss_cold_low,0.9,100,200\n";
        let ring = Ring::parse(three).unwrap();
        let tt = ring.corner("tt").unwrap();
        assert_eq!(tt.log_current.coefficients.len(), 3);
        for point in tt.points() {
            assert!(near(tt.current(point.vring).unwrap(), point.idd_a, 1e-9));
        }
        assert_eq!(
            ring.corner("ss_cold_low")
                .unwrap()
                .log_delay
                .coefficients
                .len(),
            2
        );
    }

    #[test]
    fn unit_finger_by_hand() {
        // 260 * 8 / 1.012 + 2 * 35 / 1 = 2055.34 + 70
        assert!(near(
            finger_ohm(ResistorCorner::Typical, 27.0),
            2125.34,
            1e-5
        ));
        // 234 * 8 / 1.012 + 70 = 1849.80 + 70
        assert!(near(finger_ohm(ResistorCorner::Bcs, 27.0), 1919.80, 1e-5));
        // at -40 C the body takes 1 - 67 * (170e-6 - 67 * 0.4e-6) = 0.990406
        // and the ends 1 + 67 * 950e-6 = 1.06365, so
        // 286 * 8 / 1.012 * 0.990406 + 70 * 1.06365 = 2239.18 + 74.456
        assert!(near(finger_ohm(ResistorCorner::Wcs, -40.0), 2313.63, 1e-5));
    }

    #[test]
    fn pair_noise_by_hand() {
        let pair = Pair {
            r1: Resistor {
                fingers: 4,
                joined: Joined::Parallel,
            },
            r2: Resistor {
                fingers: 8,
                joined: Joined::Parallel,
            },
        };
        let (r1, r2) = pair.ohms(&TYPICAL);
        assert!(near(r1, 531.335, 1e-5));
        assert!(near(r2, 265.668, 1e-5));
        // 4kT = 4 * 1.380649e-23 * 300.15 = 1.657607e-20 J
        // vn^2 = 1.657607e-20 * 531.335 * (1 + 2) = 2.642229e-17 V^2/Hz
        // vn = 5.14026e-9 V/sqrt(Hz)
        assert!(near(pair.noise(), 5.14026e-9, 1e-5));
    }

    #[test]
    fn pairs_hold_the_ratio() {
        let pairs = drawable_pairs();
        for pair in &pairs {
            let (r1, r2) = pair.ohms(&TYPICAL);
            assert!(near(r1 / r2, R1_OVER_R2.value(), 1e-12), "{pair:?}");
            for resistor in [pair.r1, pair.r2] {
                assert!((1..=MOST_FINGERS).contains(&resistor.fingers));
            }
        }
        for pair in pairs.windows(2) {
            assert!(pair[0].noise() < pair[1].noise());
        }
        // 2 to 64 fingers in series, 1 finger, and 2 to 32 in parallel
        assert_eq!(pairs.len(), 32 + 1 + 31);
    }

    #[test]
    fn largest_r1_within_the_target() {
        let pairs = drawable_pairs();
        for target in [2.5e-9, 5e-9, 7.3e-9, 20e-9] {
            let chosen = choose_pair(target).unwrap();
            assert!(chosen.noise() <= target);
            let index = pairs.iter().position(|pair| *pair == chosen).unwrap();
            let next = pairs[index + 1];
            assert!(next.noise() > target, "{target}: {next:?}");
            assert!(next.r1.ohm(1.0) > chosen.r1.ohm(1.0));
        }

        // 5 nV/sqrt(Hz) allows R1 = 25e-18 / (1.657607e-20 * 3) = 502.7 ohm,
        // between 2125.3 / 5 = 425.1 and 2125.3 / 4 = 531.3
        let chosen = choose_pair(5e-9).unwrap();
        assert_eq!(
            chosen.r1,
            Resistor {
                fingers: 5,
                joined: Joined::Parallel
            }
        );
        assert_eq!(
            chosen.r2,
            Resistor {
                fingers: 10,
                joined: Joined::Parallel
            }
        );

        let exact = pairs[7];
        assert_eq!(choose_pair(exact.noise()).unwrap(), exact);
        assert_eq!(choose_pair(exact.noise() * (1.0 - 1e-9)).unwrap(), pairs[6]);
    }

    #[test]
    fn noise_below_the_lowest_drawable() {
        let lowest = drawable_pairs()[0];
        assert_eq!(
            lowest.r1,
            Resistor {
                fingers: 32,
                joined: Joined::Parallel
            }
        );
        assert_eq!(choose_pair(lowest.noise()).unwrap(), lowest);
        let target = lowest.noise() * (1.0 - 1e-6);
        let refusal = choose_pair(target).unwrap_err();
        assert_eq!(refusal, Refusal::BelowDrawable { target, lowest });
        assert_eq!(refusal.cause(), Cause::Noise);
        assert!(
            refusal
                .to_string()
                .contains("1.82 nV/sqrt(Hz), the lowest noise that can be drawn"),
            "{refusal}"
        );
        assert!(matches!(
            size(study(), 1e-9, 200e6),
            Err(Refusal::BelowDrawable { .. })
        ));
    }

    #[test]
    fn fits_pass_within_one_percent_of_the_points() {
        for corner in study().corners() {
            for point in corner.points() {
                let current = corner.current(point.vring).unwrap();
                let delay = corner.stage_delay(point.vring).unwrap();
                assert!(
                    near(current, point.idd_a, 0.01),
                    "{} {point:?}: {current}",
                    corner.name
                );
                assert!(
                    near(delay, point.stage_delay(), 0.01),
                    "{} {point:?}: {delay}",
                    corner.name
                );
            }
        }
    }

    #[test]
    fn no_extrapolation() {
        for corner in study().corners() {
            let below = corner.low - 1e-6;
            let above = corner.high + 1e-6;
            assert!(corner.current(corner.low).is_ok());
            assert!(corner.stage_delay(corner.high).is_ok());
            let refusal = corner.current(below).unwrap_err();
            assert_eq!(refusal.vring, Some(below));
            assert!(refusal.below);
            assert!(!corner.stage_delay(above).unwrap_err().below);
        }

        let tt = study().corner("tt").unwrap();
        let refusal = tt.ctrl_voltage(TYPICAL.vdd, 500.0, 250.0, 3.0).unwrap_err();
        assert!(refusal.below && refusal.vring.is_none());
        let refusal = tt
            .ctrl_voltage(TYPICAL.vdd, 500.0, 250.0, -3.0)
            .unwrap_err();
        assert!(!refusal.below && refusal.vring.is_none());
    }

    #[test]
    fn narrow_table_refuses_the_ring_voltage() {
        let narrow = "corner,vring_v,f_mhz,idd_ua\ntt,1.00,250,500\ntt,1.05,300,650\ntt,1.10,350,800\nss_cold_low,0.6,10,20\nss_cold_low,0.8,100,150\nss_cold_low,1.0,200,500\n";
        let ring = Ring::parse(narrow).unwrap();
        match size(&ring, 5e-9, 200e6) {
            Err(Refusal::Outside(outside)) => {
                assert_eq!(outside.corner, "tt");
                assert!(outside.below);
            }
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn solver_root_meets_the_equation() {
        let ring = study();
        for (condition, vin) in [(TYPICAL, VIN_MID), (TYPICAL, VIN_TOP), (HEADROOM, VIN_TOP)] {
            let corner = ring.at(&condition);
            for pair in drawable_pairs().iter().take(20) {
                let (r1, r2) = pair.ohms(&condition);
                let ctrl = corner.ctrl_voltage(condition.vdd, r1, r2, vin).unwrap();
                let current = corner.current(condition.vdd - ctrl).unwrap();
                let left = (ctrl - vin) / r1 + ctrl / r2;
                assert!(
                    (left - current).abs() <= 1e-6 * current,
                    "{pair:?} at {vin} V: {left} A against {current} A"
                );
            }
        }
    }

    #[test]
    fn stages_exact_by_hand() {
        // f = 100 MHz * exp(2 vring) at 15 stages, so ln(td) is a line and
        // the fit is exact. At 0.9 V f = 100 MHz * exp(1.8) = 604.96 MHz,
        // td = 1 / (30 * 604.96 MHz) = 55.101 ps and at fmid = 200 MHz
        // 1 / (2 * 200 MHz * 55.101 ps) = 45.372 stages.
        let mut text = String::from("corner,vring_v,f_mhz,idd_ua\n");
        for corner in ["tt", "ss_cold_low"] {
            for step in 0..7 {
                let vring = 0.6 + 0.1 * step as f64;
                text += &format!(
                    "{corner},{vring},{},{}\n",
                    100.0 * (2.0 * vring).exp(),
                    10.0 * (3.0 * vring).exp()
                );
            }
        }
        let ring = Ring::parse(&text).unwrap();
        let delay = ring.corner("tt").unwrap().stage_delay(0.9).unwrap();
        assert!(near(delay, 55.101e-12, 1e-4), "{delay}");
        assert!(near(1.0 / (2.0 * 200e6 * delay), 45.372, 1e-4));

        let sizing = size(&ring, 5e-9, 200e6).unwrap();
        let delay = ring
            .corner("tt")
            .unwrap()
            .stage_delay(sizing.vring_mid)
            .unwrap();
        assert!(near(
            sizing.stages_exact,
            1.0 / (2.0 * 200e6 * delay),
            1e-12
        ));
    }

    #[test]
    fn stage_counts_round_down_to_odd() {
        assert_eq!(stage_count(17.0 + 1e-9), Some((17, false)));
        assert_eq!(stage_count(17.0 - 1e-9), Some((15, false)));
        assert_eq!(stage_count(18.0), Some((17, false)));
        assert_eq!(stage_count(5.0), Some((5, false)));
        assert_eq!(stage_count(5.0 - 1e-9), None);
        assert_eq!(stage_count(31.0), Some((31, false)));
        assert_eq!(stage_count(31.0 + 1e-9), Some((31, true)));
        assert_eq!(stage_count(80.0), Some((31, true)));
        assert_eq!(stage_count(f64::NAN), None);
    }

    #[test]
    fn fmid_just_either_side_of_an_odd_count() {
        let ring = study();
        let sizing = size(ring, 5e-9, 200e6).unwrap();
        let delay = ring.at(&TYPICAL).stage_delay(sizing.vring_mid).unwrap();
        let at_17 = 1.0 / (2.0 * 17.0 * delay);

        let above = size(ring, 5e-9, at_17 * (1.0 - 1e-6)).unwrap();
        assert_eq!(above.stages, 17);
        assert!(above.stages_exact > 17.0);
        let below = size(ring, 5e-9, at_17 * (1.0 + 1e-6)).unwrap();
        assert_eq!(below.stages, 15);
        assert!(below.stages_exact < 17.0);
        assert!(near(below.fmid_hz, 1.0 / (2.0 * 15.0 * delay), 1e-12));
    }

    #[test]
    fn fmid_above_reach() {
        let ring = study();
        let sizing = size(ring, 5e-9, 200e6).unwrap();
        let delay = ring.at(&TYPICAL).stage_delay(sizing.vring_mid).unwrap();
        let highest = 1.0 / (2.0 * 5.0 * delay);

        let just_under = size(ring, 5e-9, highest * (1.0 - 1e-9)).unwrap();
        assert_eq!(just_under.stages, 5);
        let refusal = size(ring, 5e-9, highest * (1.0 + 1e-9)).unwrap_err();
        assert_eq!(refusal.cause(), Cause::Fmid);
        match refusal {
            Refusal::AboveReach { highest: named, .. } => assert!(near(named, highest, 1e-12)),
            other => panic!("{other:?}"),
        }
        assert!(matches!(
            size(ring, 5e-9, 5e9),
            Err(Refusal::AboveReach { .. })
        ));
    }

    #[test]
    fn low_fmid_takes_the_most_stages() {
        let sizing = size(study(), 5e-9, 1e6).unwrap();
        assert_eq!(sizing.stages, MOST_STAGES);
        assert!(sizing.stages_capped);
        assert!(sizing.to_string().contains("stages_capped = yes\n"));
    }

    #[test]
    fn headroom_just_either_side() {
        let ring = study();
        let passes = |noise: f64| match size(ring, noise, 20e6) {
            Ok(sizing) => {
                assert!(sizing.vring_headroom >= headroom_limit());
                true
            }
            Err(Refusal::Headroom { .. }) => false,
            Err(other) => panic!("{noise}: {other:?}"),
        };

        let (mut inside, mut outside) = (5e-9, 1e-6);
        assert!(passes(inside));
        assert!(!passes(outside));
        while outside / inside - 1.0 > 1e-9 {
            let middle = (inside * outside).sqrt();
            if passes(middle) {
                inside = middle;
            } else {
                outside = middle;
            }
        }

        let sizing = size(ring, inside, 20e6).unwrap();
        let refusal = size(ring, outside, 20e6).unwrap_err();
        let Refusal::Headroom {
            pair,
            vring,
            below_points: false,
            ..
        } = refusal.clone()
        else {
            panic!("{refusal:?}")
        };
        assert!(vring < headroom_limit());
        assert!(
            near(pair.noise(), outside, 1e-8),
            "the step is the next pair"
        );
        assert!(pair.r1.ohm(1.0) > sizing.pair.r1.ohm(1.0));
        assert_eq!(refusal.cause(), Cause::Noise);
        let message = refusal.to_string();
        for fragment in [
            format!("{:.2} nV/sqrt(Hz)", outside * 1e9),
            format!("R1 = {:.1} ohm", pair.ohms(&TYPICAL).0),
            format!("{vring:.4} V at vin = 1.0 V"),
            format!("{:.3} V of the headroom rule", headroom_limit()),
        ] {
            assert!(message.contains(&fragment), "{message} lacks {fragment}");
        }

        match size(ring, 1e-3, 200e6) {
            Err(Refusal::Headroom {
                below_points: true,
                vring,
                ..
            }) => assert_eq!(vring, ring.at(&HEADROOM).low),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn printed_lines() {
        let sizing = size(study(), 5e-9, 200e6).unwrap();
        let text = sizing.to_string();
        let names: Vec<&str> = text
            .lines()
            .map(|line| line.split(" = ").next().unwrap())
            .collect();
        assert_eq!(
            names,
            [
                "r1_fingers",
                "r1_joined",
                "r1_ohm",
                "r2_fingers",
                "r2_joined",
                "r2_ohm",
                "stages",
                "stages_exact",
                "fmid_mhz",
                "vring_0v6",
                "vring_1v0",
                "vring_1v0_headroom",
                "noise_nv"
            ]
        );
    }

    #[test]
    fn si_numbers() {
        for (text, value) in [
            ("5n", 5e-9),
            ("5N", 5e-9),
            ("5e-9", 5e-9),
            ("200M", 200e6),
            ("2e8", 2e8),
            ("0.5m", 0.5e-3),
            ("1.5k", 1.5e3),
            ("2G", 2e9),
            ("3u", 3e-6),
            ("7p", 7e-12),
            ("9f", 9e-15),
            (".5", 0.5),
            ("5.", 5.0),
            ("+1E3", 1e3),
        ] {
            let parsed = parse_si(text).unwrap();
            assert!(near(parsed, value, 1e-15), "{text}: {parsed}");
        }
    }

    #[test]
    fn si_refusals() {
        for (text, message) in [
            (
                "",
                "'' is not a number with an optional suffix f, p, n, u, m, k, M or G",
            ),
            ("abc", "'abc' is not a number"),
            ("5 n", "'5 n' is not a number"),
            ("5nn", "'5nn' is not a number"),
            ("e5", "'e5' is not a number"),
            ("5e", "'e' is not one of the suffixes"),
            ("1.2.3", "'1.2.3' is not a number"),
            ("-5n", "'-5n' is not above zero"),
            ("-0", "'-0' is not above zero"),
            ("0", "'0' is not above zero"),
            ("0n", "'0n' is not above zero"),
            ("NaN", "'NaN' is not a number"),
            ("nan", "'nan' is not a number"),
            ("inf", "'inf' is not a number"),
            ("-inf", "'-inf' is not a number"),
            ("infinity", "'infinity' is not a number"),
            ("1e400", "'1e400' is too large"),
            ("1e308G", "'1e308G' is too large"),
            (
                "5x",
                "'x' is not one of the suffixes f, p, n, u, m, k, M and G",
            ),
            ("200MHz", "'200MHz' is not a number"),
            ("5T", "'T' is not one of the suffixes"),
        ] {
            let refusal = parse_si(text).unwrap_err();
            assert!(refusal.starts_with(message), "{text}: {refusal}");
        }
    }
}
