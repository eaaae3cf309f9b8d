use anyhow::{Context, Result, bail};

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

    /// Shares of the swing at which an edge passes the slew thresholds, in the order it
    /// passes them.
    pub fn slew_shares(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.slew_lower_rise / 100.0, self.slew_upper_rise / 100.0),
            Edge::Fall => (1.0 - self.slew_upper_fall / 100.0, 1.0 - self.slew_lower_fall / 100.0),
        }
    }

    /// The library's input edge of index slew `slew`: the driver's shape in time, so that it
    /// passes the slew thresholds `slew` times the derate apart, starting at `start`. A zero
    /// slew is an ideal step whatever the driver.
    pub fn edge(&self, driver: &Driver, edge: Edge, slew: f64, start: f64, vdd: f64) -> Waveform {
        let Driver::Shape(points) = driver else {
            return self.ramp(edge, slew, start, vdd);
        };
        if slew <= 0.0 {
            return self.ramp(edge, 0.0, start, vdd);
        }
        let (first, second) = self.slew_shares(edge);
        let scale = slew * self.derate / (shape_time(points, second) - shape_time(points, first));
        let origin = points[0].0;
        Waveform::Pwl(
            points
                .iter()
                .map(|&(time, share)| {
                    let level = match edge {
                        Edge::Rise => share * vdd,
                        Edge::Fall => (1.0 - share) * vdd,
                    };
                    (start + (time - origin) * scale, level)
                })
                .collect(),
        )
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

    /// Time at which an input edge (a ramp or a piecewise-linear edge) passes the input
    /// delay threshold.
    pub fn input_time(&self, edge: Edge, ramp: &Waveform) -> Result<f64> {
        let share = match edge {
            Edge::Rise => self.input_rise / 100.0,
            Edge::Fall => 1.0 - self.input_fall / 100.0,
        };
        match ramp {
            Waveform::Ramp { start, duration, .. } => Ok(start + duration * share),
            Waveform::Pwl(points) => {
                let level = self.delay_level(edge, false, 1.0);
                let (time, values): (Vec<f64>, Vec<f64>) = points.iter().copied().unzip();
                let vdd = match edge {
                    Edge::Rise => values.last().copied().unwrap_or(0.0),
                    Edge::Fall => values.first().copied().unwrap_or(0.0),
                };
                crossing(&time, &values, level * vdd, edge, f64::NEG_INFINITY).context("the input edge never passes its delay threshold")
            }
            Waveform::Dc(_) => bail!("input is not an edge"),
        }
    }
}

/// The shape of the library's input edge.
#[derive(Clone, Debug, PartialEq)]
pub enum Driver {
    /// a straight full-swing ramp
    Ramp,
    /// share of the swing (0 to 1) against time in any unit, both rising strictly
    Shape(Vec<(f64, f64)>),
}

/// Shares of the swing between which a driver shape's time unit is taken when it is written.
pub const SHAPE_BAND: (f64, f64) = (0.2, 0.8);

impl Driver {
    /// A driver shape from its points: at least three, finite, time and share rising strictly,
    /// the share from 0 to 1.
    pub fn shape(points: Vec<(f64, f64)>) -> Result<Driver> {
        if points.len() < 3 {
            bail!("a driver shape needs at least three points, not {}", points.len());
        }
        if points.iter().any(|p| !p.0.is_finite() || !p.1.is_finite()) {
            bail!("a driver shape's points must be finite");
        }
        if points.windows(2).any(|w| w[1].0 <= w[0].0 || w[1].1 <= w[0].1) {
            bail!("a driver shape's time and share must both rise strictly");
        }
        if points[0].1 != 0.0 || points[points.len() - 1].1 != 1.0 {
            bail!("a driver shape's share runs from 0 to 1, not {} to {}", points[0].1, points[points.len() - 1].1);
        }
        Ok(Driver::Shape(points))
    }

    /// Reads a driver file: `#` comments and lines `time, share`; anything else fails.
    pub fn parse(text: &str) -> Result<Driver> {
        let mut points = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let fields: Vec<&str> = line.split(',').map(str::trim).collect();
            let [time, share] = fields[..] else {
                bail!("driver line {}: {line:?} is not `time, share`", number + 1);
            };
            let parse = |field: &str| field.parse::<f64>().with_context(|| format!("driver line {}: {field:?} is no number", number + 1));
            points.push((parse(time)?, parse(share)?));
        }
        Driver::shape(points)
    }
}

/// Time of a shape at `share`, interpolated linearly.
fn shape_time(points: &[(f64, f64)], share: f64) -> f64 {
    let after = points.partition_point(|p| p.1 <= share).clamp(1, points.len() - 1);
    let (a, b) = (points[after - 1], points[after]);
    a.0 + (b.0 - a.0) * (share - a.1) / (b.1 - a.1)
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
