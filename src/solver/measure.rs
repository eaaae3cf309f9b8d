use anyhow::{Result, bail};

use crate::solver::Waveform;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(&self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(&self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

/// The library's measurement thresholds, in percent of the supply.
#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
    pub derate: f64,
}

impl Thresholds {
    pub fn slew_band(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.slew_lower_rise, self.slew_upper_rise),
            Edge::Fall => (self.slew_lower_fall, self.slew_upper_fall),
        }
    }

    /// Full-swing ramp whose time between the slew thresholds is `slew` times the derate.
    pub fn ramp(&self, edge: Edge, slew: f64, start: f64, vdd: f64) -> Waveform {
        let (lower, upper) = self.slew_band(edge);
        let duration = slew * self.derate / ((upper - lower) / 100.0);
        let (from, to) = match edge {
            Edge::Rise => (0.0, vdd),
            Edge::Fall => (vdd, 0.0),
        };
        Waveform::Ramp { start, duration, from, to }
    }

    /// Voltage of the delay threshold of an input or an output edge.
    pub fn delay_level(&self, edge: Edge, output: bool, vdd: f64) -> f64 {
        let percent = match (edge, output) {
            (Edge::Rise, false) => self.input_rise,
            (Edge::Fall, false) => self.input_fall,
            (Edge::Rise, true) => self.output_rise,
            (Edge::Fall, true) => self.output_fall,
        };
        percent / 100.0 * vdd
    }

    /// Time at which a ramp passes the input delay threshold.
    pub fn input_time(&self, edge: Edge, ramp: &Waveform) -> Result<f64> {
        let Waveform::Ramp { start, duration, .. } = *ramp else {
            bail!("input is not a ramp");
        };
        let share = match edge {
            Edge::Rise => self.input_rise / 100.0,
            Edge::Fall => 1.0 - self.input_fall / 100.0,
        };
        Ok(start + duration * share)
    }
}

/// First time after `after` at which `values` cross `level` in the direction of `edge`,
/// interpolated linearly between accepted points.
pub fn crossing(time: &[f64], values: &[f64], level: f64, edge: Edge, after: f64) -> Option<f64> {
    for i in 1..time.len() {
        if time[i] < after {
            continue;
        }
        let (a, b) = (values[i - 1], values[i]);
        let crossed = match edge {
            Edge::Rise => a < level && b >= level,
            Edge::Fall => a > level && b <= level,
        };
        if crossed {
            return Some(time[i - 1] + (level - a) / (b - a) * (time[i] - time[i - 1]));
        }
    }
    None
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    pub delay: f64,
    pub slew: f64,
}

/// Delay from the input's threshold to the output's, and the output slew by the library's
/// slew thresholds and derate.
pub fn timing(thresholds: &Thresholds, vdd: f64, input_edge: Edge, ramp: &Waveform, output_edge: Edge, time: &[f64], output: &[f64]) -> Result<Timing> {
    let start = thresholds.input_time(input_edge, ramp)?;
    let (lower, upper) = thresholds.slew_band(output_edge);
    let delay_level = match output_edge {
        Edge::Rise => thresholds.output_rise,
        Edge::Fall => thresholds.output_fall,
    } / 100.0
        * vdd;

    let begin = time.first().copied().unwrap_or(0.0);
    let Some(delay_time) = crossing(time, output, delay_level, output_edge, begin) else {
        bail!("output never crosses {:.3} V on its {} edge", delay_level, output_edge.name());
    };
    let (first_level, second_level) = match output_edge {
        Edge::Rise => (lower, upper),
        Edge::Fall => (upper, lower),
    };
    let first = crossing(time, output, first_level / 100.0 * vdd, output_edge, begin);
    let second = crossing(time, output, second_level / 100.0 * vdd, output_edge, begin);
    let (Some(first), Some(second)) = (first, second) else {
        bail!("output edge does not pass both slew thresholds");
    };
    Ok(Timing { delay: delay_time - start, slew: (second - first) / thresholds.derate })
}
