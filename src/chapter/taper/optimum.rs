use anyhow::{Result, bail};

/// Interval width at which the tapering factor is solved.
pub const TOLERANCE: f64 = 1e-9;
const MAX_HALVINGS: usize = 400; // a failed bracket, never a stopping rule

// OPTIMUM FACTOR
/// The tapering factor that minimises the delay of eq 4.29 for a parasitic delay p: the root
/// of ln f = 1 + p / f (eq 4.30), by bisection between e and a factor past the root.
pub fn optimum_factor(p: f64) -> Result<f64> {
    if !p.is_finite() || p < 0.0 {
        bail!("the parasitic delay p = {p} must be a finite number no smaller than 0");
    }
    let excess = |f: f64| f.ln() - 1.0 - p / f;
    let mut low = std::f64::consts::E;
    let mut high = 2.0 * low;
    while excess(high) < 0.0 {
        low = high;
        high *= 2.0;
        if !high.is_finite() {
            bail!("no tapering factor solves eq 4.30 for p = {p}");
        }
    }
    if excess(low) >= 0.0 {
        return Ok(low);
    }

    let mut halvings = 0;
    while high - low > TOLERANCE {
        let middle = 0.5 * (low + high);
        if excess(middle) < 0.0 { low = middle } else { high = middle }
        halvings += 1;
        if halvings > MAX_HALVINGS {
            bail!("the bisection of eq 4.30 for p = {p} did not close to {TOLERANCE}");
        }
    }
    Ok(0.5 * (low + high))
}

// STAGES
/// The stage count N = ln x / ln f, before it is made a whole number.
pub fn stage_count(x: f64, f: f64) -> Result<f64> {
    if !x.is_finite() || x <= 1.0 {
        bail!("a load of x = {x} inverter inputs is no larger than the reference inverter's own input, so no buffer is needed");
    }
    if !f.is_finite() || f <= 1.0 {
        bail!("a tapering factor of {f} does not grow the stages");
    }
    Ok(x.ln() / f.ln())
}

/// The nearest whole stage count, at least the reference inverter.
pub fn whole_stages(count: f64) -> Result<usize> {
    if !count.is_finite() || count <= 0.0 {
        bail!("stage count {count} is not a positive number");
    }
    Ok((count.round() as usize).max(1))
}

/// The equal tapering factor of N stages into a load of x: the N-th root of x.
pub fn factor(x: f64, stages: usize) -> Result<f64> {
    if stages == 0 {
        bail!("a chain needs at least one stage");
    }
    if !x.is_finite() || x <= 0.0 {
        bail!("load x = {x} is not a positive number");
    }
    Ok(x.powf(1.0 / stages as f64))
}

/// Stage sizes round(f^k) for k = 0 to N - 1, in units of the reference inverter.
pub fn sizes(x: f64, stages: usize) -> Result<Vec<usize>> {
    let f = factor(x, stages)?;
    Ok((0..stages).map(|k| (f.powi(k as i32).round() as usize).max(1)).collect())
}

// DELAYS
/// Delay of N equal stages, eq 4.28, in units of tau.
pub fn delay(stages: f64, p: f64, f: f64) -> f64 {
    stages * (p + f)
}

/// Delay against the tapering factor for a load x, eq 4.29, in units of tau.
pub fn delay_of_factor(x: f64, p: f64, f: f64) -> Result<f64> {
    Ok(delay(stage_count(x, f)?, p, f))
}

/// Area of the buffer inverters after the reference inverter, each in proportion to its size.
pub fn buffer_area(f: f64, stages: usize) -> f64 {
    (1..stages).map(|k| f.powi(k as i32)).sum()
}

/// The reference inverter and two buffer inverters into x, eq 4.27, in units of tau.
pub fn two_stage_delay(p: f64, f1: f64, f2: f64, x: f64) -> f64 {
    3.0 * p + f1 + f2 + x / (f1 * f2)
}

/// Two buffer inverters under an area bound f1 + f1·f2 = area (Example 4.3): the least delay
/// of eq 4.27 along the bound, by golden-section search, as (f1, f2, delay).
pub fn area_bound_two_stage(p: f64, x: f64, area: f64) -> Result<(f64, f64, f64)> {
    if !(area.is_finite() && area > 1.0 && x.is_finite() && x > 0.0 && p.is_finite() && p >= 0.0) {
        bail!("area {area}, load {x} and p {p} give no two-stage buffer");
    }
    let second = |f1: f64| area / f1 - 1.0;
    let along = |f1: f64| two_stage_delay(p, f1, second(f1), x);

    // f2 > 0 needs f1 < area; the delay grows without bound at both ends
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let (mut low, mut high) = (TOLERANCE, area - TOLERANCE);
    let mut steps = 0;
    while high - low > TOLERANCE {
        let left = high - ratio * (high - low);
        let right = low + ratio * (high - low);
        if along(left) < along(right) { high = right } else { low = left }
        steps += 1;
        if steps > MAX_HALVINGS {
            bail!("the search along the area bound did not close to {TOLERANCE}");
        }
    }
    let f1 = 0.5 * (low + high);
    Ok((f1, second(f1), along(f1)))
}

/// The equal factors f1 = f2 = f on the same area bound, f + f² = area, as (f, delay).
pub fn area_bound_equal(p: f64, x: f64, area: f64) -> Result<(f64, f64)> {
    if !(area.is_finite() && area > 0.0) {
        bail!("area {area} is not a positive number");
    }
    let f = ((1.0 + 4.0 * area).sqrt() - 1.0) / 2.0;
    Ok((f, two_stage_delay(p, f, f, x)))
}

// BRANCHING
/// Two stages with branching factors b1 and b2 into a load of x (section 4.4.5, eqs 4.31 to
/// 4.34): the path effort F = b1·b2·x, the equal factor √F and the second stage's size C2/C1.
pub fn branching(b1: f64, b2: f64, x: f64) -> Result<(f64, f64, f64)> {
    if !(b1 > 0.0 && b2 > 0.0 && x > 0.0) {
        bail!("branching factors {b1}, {b2} and load {x} must be positive");
    }
    let effort = b1 * b2 * x;
    let f = effort.sqrt();
    Ok((effort, f, b2 * x / f))
}
