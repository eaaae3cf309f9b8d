use anyhow::{Context, Result, bail};
use std::fs;
use std::path::Path;

use crate::cell::netlist::Polarity;

pub const MAX_FILE_BYTES: u64 = 50_000;
pub const FORMAT: &str = "skreff-table-3";

// AXES
// An off device can see its gate a whole supply plus an overshoot beyond its source
// (nor3_1's pfet stack discharged to 0 V under a gate at VPWR), so Vgs reaches -2.4 V.
pub fn id_vgs_axis() -> Vec<f64> {
    let mut axis = vec![-2.4, -1.6, -0.8, -0.4];
    axis.extend((0..=24).map(|k| k as f64 * 0.05));
    axis.extend((13..=24).map(|k| k as f64 * 0.1));
    axis
}

pub fn id_vds_axis() -> Vec<f64> {
    let mut axis: Vec<f64> = (0..=12).map(|k| k as f64 * 0.05).collect();
    axis.extend((7..=24).map(|k| k as f64 * 0.1));
    axis
}

pub fn charge_vgs_axis() -> Vec<f64> {
    let mut axis = vec![-2.4, -1.6, -0.8, -0.4];
    axis.extend((0..=12).map(|k| k as f64 * 0.2));
    axis
}

pub fn charge_vds_axis() -> Vec<f64> {
    (0..=12).map(|k| k as f64 * 0.2).collect()
}

/// Drain or source to bulk voltage of the junction current, mirrored for pfets.
pub fn junction_axis() -> Vec<f64> {
    (0..=104).map(|k| -0.5 + k as f64 * 0.05).collect()
}

/// Drain or source to bulk voltage of the junction geometry curves, mirrored for pfets. It
/// reaches 1.95 V of reverse bias with 0.65 V of overshoot, and 0.6 V of forward bias.
pub fn geometry_axis() -> Vec<f64> {
    (-6..=26).map(|k| k as f64 / 10.0).collect()
}

/// Vsb planes. The top plane is wide because a 10 ps edge at ff_100C_1v95 pulls hdll nor3_1's
/// lower pfet stack node 0.25 V under ground, 2.2 V from the well.
pub fn vsb_axis() -> Vec<f64> {
    vec![-0.5, 0.0, 0.5, 1.0, 1.6, 2.3]
}

// MONOTONE SLOPES
/// Shape-preserving node slopes (Fritsch and Butland) on a non-uniform axis.
pub fn monotone_slopes(axis: &[f64], values: &[f64]) -> Vec<f64> {
    let n = axis.len();
    let mut slopes = vec![0.0; n];
    if n < 2 {
        return slopes;
    }
    let secant: Vec<f64> = (0..n - 1)
        .map(|i| (values[i + 1] - values[i]) / (axis[i + 1] - axis[i]))
        .collect();
    slopes[0] = secant[0];
    slopes[n - 1] = secant[n - 2];
    for i in 1..n - 1 {
        let (left, right) = (secant[i - 1], secant[i]);
        if left * right <= 0.0 {
            continue;
        }
        let h_left = axis[i] - axis[i - 1];
        let h_right = axis[i + 1] - axis[i];
        let w1 = 2.0 * h_right + h_left;
        let w2 = h_right + 2.0 * h_left;
        slopes[i] = (w1 + w2) / (w1 / left + w2 / right);
    }
    slopes
}

fn locate(axis: &[f64], x: f64) -> usize {
    let last = axis.len() - 2;
    // a NaN takes the first interval and comes back as NaN, never a panic
    if !(x > axis[0]) {
        return 0;
    }
    if x >= axis[last + 1] {
        return last;
    }
    match axis.binary_search_by(|a| a.total_cmp(&x)) {
        Ok(i) => i.min(last),
        Err(i) => i.saturating_sub(1).min(last),
    }
}

/// Interval finder of an increasing axis. Each bucket, no wider than the axis's narrowest
/// interval, keeps the interval where it starts and the next node, so a lookup is one
/// multiplication and one comparison, and a second one where rounding put it in a neighbour.
#[derive(Clone, Debug)]
struct Buckets {
    first: f64,
    inverse_width: f64,
    start: Vec<(usize, f64)>,
    inverse_interval: Vec<f64>, // 1 / (axis[i + 1] - axis[i])
}

const MAX_BUCKETS: usize = 4096;

impl Buckets {
    fn new(axis: &[f64]) -> Result<Buckets> {
        if axis.len() < 2 || axis.iter().any(|a| !a.is_finite()) || axis.windows(2).any(|w| w[1] <= w[0]) {
            bail!("axis of {} points is not finite and increasing", axis.len());
        }
        let span = axis[axis.len() - 1] - axis[0];
        let narrowest = axis.windows(2).map(|w| w[1] - w[0]).fold(f64::INFINITY, f64::min);
        let count = ((span / narrowest).ceil() as usize + 1).min(MAX_BUCKETS);
        let width = span / (count - 1).max(1) as f64;
        let start = (0..count)
            .map(|b| {
                let i = locate(axis, axis[0] + b as f64 * width);
                (i, axis[i + 1])
            })
            .collect();
        let inverse_interval = axis.windows(2).map(|w| 1.0 / (w[1] - w[0])).collect();
        Ok(Buckets { first: axis[0], inverse_width: 1.0 / width, start, inverse_interval })
    }

    /// The same interval as `locate`.
    #[inline]
    fn find(&self, axis: &[f64], x: f64) -> usize {
        let last = axis.len() - 2;
        if !(x > axis[0]) {
            return 0;
        }
        if x >= axis[last + 1] {
            return last;
        }
        let bucket = (((x - self.first) * self.inverse_width) as usize).min(self.start.len() - 1);
        let (start, next) = self.start[bucket];
        let mut i = start + (x >= next) as usize;
        if x < axis[i] {
            i -= 1;
        } else if x >= axis[i + 1] {
            i += 1;
        }
        i
    }
}

#[inline]
fn place(axis: &[f64], buckets: &Buckets, value: f64) -> Place {
    let last = axis[axis.len() - 1];
    let inside = value.clamp(axis[0], last);
    let index = buckets.find(axis, inside);
    let inverse_width = buckets.inverse_interval[index];
    Place { index, share: (inside - axis[index]) * inverse_width, inverse_width, past: value - inside, inside, last: inside == last }
}

/// Value with its partial derivatives in both axes.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Sample {
    pub value: f64,
    pub dx: f64,
    pub dy: f64,
}

/// Where a value falls on one axis of a surface: the interval, the share of it, and the
/// distance past the axis that is extrapolated linearly.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Place {
    index: usize,
    share: f64,
    inverse_width: f64,
    past: f64,
    inside: f64, // the value clamped to the axis
    last: bool,  // on the axis's last node
}

/// Where a point falls on a surface's grid.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Position {
    pub x: Place,
    pub y: Place,
}

// Hermite basis as polynomials in t: value at 0, slope at 0, value at 1, slope at 1
const HERMITE: [[f64; 4]; 4] = [[1.0, 0.0, -3.0, 2.0], [0.0, 1.0, -2.0, 1.0], [0.0, 0.0, 3.0, -2.0], [0.0, 0.0, -1.0, 1.0]];

/// One plane of a table: f(x, y) on a grid, with monotone node slopes and a cross slope,
/// read as a C1 bicubic Hermite surface. Each grid cell keeps its bicubic's 16 power
/// coefficients in the cell's own (u, v), so that a lookup is one polynomial.
#[derive(Clone, Debug)]
pub struct Surface {
    pub x: Vec<f64>,
    pub y: Vec<f64>,
    values: Vec<f64>,
    fx: Vec<f64>,
    fy: Vec<f64>,
    fxy: Vec<f64>,
    coefficients: Vec<[f64; 16]>, // cell i + j * (nx - 1), a[p * 4 + q] of u^p v^q
    x_buckets: Buckets,
    y_buckets: Buckets,
}

impl Surface {
    /// values[j * x.len() + i] is f(x[i], y[j]).
    pub fn new(x: Vec<f64>, y: Vec<f64>, values: Vec<f64>) -> Result<Surface> {
        let (nx, ny) = (x.len(), y.len());
        if nx < 2 || ny < 2 || values.len() != nx * ny {
            bail!("surface of {}x{} points holds {} values", nx, ny, values.len());
        }
        if values.iter().any(|v| !v.is_finite()) {
            bail!("surface holds a value that is not finite");
        }
        let mut fx = vec![0.0; nx * ny];
        let mut fy = vec![0.0; nx * ny];
        let mut fxy = vec![0.0; nx * ny];

        // slopes along x
        for j in 0..ny {
            let row = &values[j * nx..(j + 1) * nx];
            fx[j * nx..(j + 1) * nx].copy_from_slice(&monotone_slopes(&x, row));
        }

        // slopes along y, and the cross slope from fx
        for i in 0..nx {
            let column: Vec<f64> = (0..ny).map(|j| values[j * nx + i]).collect();
            let column_fx: Vec<f64> = (0..ny).map(|j| fx[j * nx + i]).collect();
            let slope = monotone_slopes(&y, &column);
            let cross = monotone_slopes(&y, &column_fx);
            for j in 0..ny {
                fy[j * nx + i] = slope[j];
                fxy[j * nx + i] = cross[j];
            }
        }
        let (x_buckets, y_buckets) = (Buckets::new(&x)?, Buckets::new(&y)?);
        let mut surface = Surface { x, y, values, fx, fy, fxy, coefficients: Vec::new(), x_buckets, y_buckets };
        surface.coefficients = (0..ny - 1)
            .flat_map(|j| (0..nx - 1).map(move |i| (i, j)))
            .map(|(i, j)| surface.cell_coefficients(i, j))
            .collect();
        Ok(surface)
    }

    /// Power coefficients of one grid cell: A = M' G M, where G holds the corner values and
    /// the slopes scaled to the cell and M the Hermite basis.
    fn cell_coefficients(&self, i: usize, j: usize) -> [f64; 16] {
        let nx = self.x.len();
        let hx = self.x[i + 1] - self.x[i];
        let hy = self.y[j + 1] - self.y[j];
        let mut geometry = [[0.0; 4]; 4];
        for (a, column) in [(0usize, i), (1, i + 1)] {
            for (b, row) in [(0usize, j), (1, j + 1)] {
                let k = row * nx + column;
                geometry[2 * a][2 * b] = self.values[k];
                geometry[2 * a + 1][2 * b] = self.fx[k] * hx;
                geometry[2 * a][2 * b + 1] = self.fy[k] * hy;
                geometry[2 * a + 1][2 * b + 1] = self.fxy[k] * hx * hy;
            }
        }
        let mut a = [0.0; 16];
        for p in 0..4 {
            for q in 0..4 {
                let mut sum = 0.0;
                for m in 0..4 {
                    for n in 0..4 {
                        sum += HERMITE[m][p] * geometry[m][n] * HERMITE[n][q];
                    }
                }
                a[p * 4 + q] = sum;
            }
        }
        a
    }

    pub fn value_at(&self, i: usize, j: usize) -> f64 {
        self.values[j * self.x.len() + i]
    }

    /// Grid cell and position of a point, clamped to the grid, with the distance past it.
    #[inline]
    pub fn position(&self, x: f64, y: f64) -> Position {
        Position { x: self.place_x(x), y: self.place_y(y) }
    }

    #[inline]
    pub fn place_x(&self, x: f64) -> Place {
        place(&self.x, &self.x_buckets, x)
    }

    #[inline]
    pub fn place_y(&self, y: f64) -> Place {
        place(&self.y, &self.y_buckets, y)
    }

    /// Bicubic Hermite inside the grid, linear extrapolation from the edge outside. The
    /// cross slope carries the edge's slope along, so that the derivatives stay exact outside.
    pub fn sample(&self, x: f64, y: f64) -> Sample {
        self.sample_at(&self.position(x, y))
    }

    /// The same at a position found on a surface with the same axes.
    #[inline]
    pub fn sample_at(&self, at: &Position) -> Sample {
        // the power form sums its coefficients at u = 1 or v = 1 and rounds there, so the
        // last lines take the node form, which holds the table's values exactly
        let (x, y) = (&at.x, &at.y);
        if x.last || y.last {
            return self.extrapolate(self.hermite(x.inside, y.inside), x.past, y.past);
        }
        let a = &self.coefficients[y.index * (self.x.len() - 1) + x.index];
        let (u, v) = (x.share, y.share);

        // rows in v, then Horner in u
        let mut row = [0.0; 4];
        let mut row_dv = [0.0; 4];
        for p in 0..4 {
            let c = &a[p * 4..p * 4 + 4];
            row[p] = c[0] + v * (c[1] + v * (c[2] + v * c[3]));
            row_dv[p] = c[1] + v * (2.0 * c[2] + v * 3.0 * c[3]);
        }
        let value = row[0] + u * (row[1] + u * (row[2] + u * row[3]));
        let du = row[1] + u * (2.0 * row[2] + u * 3.0 * row[3]);
        let dv = row_dv[0] + u * (row_dv[1] + u * (row_dv[2] + u * row_dv[3]));
        let duv = row_dv[1] + u * (2.0 * row_dv[2] + u * 3.0 * row_dv[3]);

        let (dx, dy, cross) = (du * x.inverse_width, dv * y.inverse_width, duv * x.inverse_width * y.inverse_width);
        Sample {
            value: value + dx * x.past + dy * y.past + cross * x.past * y.past,
            dx: dx + cross * y.past,
            dy: dy + cross * x.past,
        }
    }

    /// Value alone at a position found on a surface with the same axes; the same number as
    /// `sample_at(at).value`.
    #[inline]
    pub fn value_at_position(&self, at: &Position) -> f64 {
        let (x, y) = (&at.x, &at.y);
        if x.past != 0.0 || y.past != 0.0 || x.last || y.last {
            return self.sample_at(at).value;
        }
        let a = &self.coefficients[y.index * (self.x.len() - 1) + x.index];
        let (u, v) = (x.share, y.share);
        let mut row = [0.0; 4];
        for p in 0..4 {
            let c = &a[p * 4..p * 4 + 4];
            row[p] = c[0] + v * (c[1] + v * (c[2] + v * c[3]));
        }
        row[0] + u * (row[1] + u * (row[2] + u * row[3]))
    }

    /// The same surface evaluated point by point from the node values and slopes, without
    /// the stored coefficients; the reference that the coefficient form is tested against.
    pub fn sample_plain(&self, x: f64, y: f64) -> Sample {
        let x_in = x.clamp(self.x[0], *self.x.last().unwrap());
        let y_in = y.clamp(self.y[0], *self.y.last().unwrap());
        self.extrapolate(self.hermite(x_in, y_in), x - x_in, y - y_in)
    }

    fn extrapolate(&self, (inside, cross): (Sample, f64), past_x: f64, past_y: f64) -> Sample {
        Sample {
            value: inside.value + inside.dx * past_x + inside.dy * past_y + cross * past_x * past_y,
            dx: inside.dx + cross * past_y,
            dy: inside.dy + cross * past_x,
        }
    }

    /// Value, slopes and cross slope at a point of the grid's range.
    fn hermite(&self, x: f64, y: f64) -> (Sample, f64) {
        let nx = self.x.len();
        let i = locate(&self.x, x);
        let j = locate(&self.y, y);
        let hx = self.x[i + 1] - self.x[i];
        let hy = self.y[j + 1] - self.y[j];
        let u = (x - self.x[i]) / hx;
        let v = (y - self.y[j]) / hy;

        let basis = |t: f64| -> ([f64; 4], [f64; 4]) {
            let t2 = t * t;
            let t3 = t2 * t;
            (
                [2.0 * t3 - 3.0 * t2 + 1.0, t3 - 2.0 * t2 + t, -2.0 * t3 + 3.0 * t2, t3 - t2],
                [6.0 * t2 - 6.0 * t, 3.0 * t2 - 4.0 * t + 1.0, -6.0 * t2 + 6.0 * t, 3.0 * t2 - 2.0 * t],
            )
        };
        let (bu, du) = basis(u);
        let (bv, dv) = basis(v);

        let mut sample = Sample::default();
        let mut cross = 0.0;
        for (a, column) in [(0usize, i), (1, i + 1)] {
            for (b, row) in [(0usize, j), (1, j + 1)] {
                let k = row * nx + column;
                let terms = [
                    (bu[2 * a], bv[2 * b], du[2 * a], dv[2 * b], self.values[k]),
                    (bu[2 * a + 1] * hx, bv[2 * b], du[2 * a + 1] * hx, dv[2 * b], self.fx[k]),
                    (bu[2 * a], bv[2 * b + 1] * hy, du[2 * a], dv[2 * b + 1] * hy, self.fy[k]),
                    (bu[2 * a + 1] * hx, bv[2 * b + 1] * hy, du[2 * a + 1] * hx, dv[2 * b + 1] * hy, self.fxy[k]),
                ];
                for (wu, wv, dwu, dwv, f) in terms {
                    sample.value += wu * wv * f;
                    sample.dx += dwu * wv * f / hx;
                    sample.dy += wu * dwv * f / hy;
                    cross += dwu * dwv * f / (hx * hy);
                }
            }
        }
        (sample, cross)
    }
}

/// A function of one voltage, monotone cubic inside its axis and linear outside. Each
/// interval keeps its cubic's power coefficients in the interval's own t.
#[derive(Clone, Debug)]
pub struct Curve {
    pub x: Vec<f64>,
    values: Vec<f64>,
    slopes: Vec<f64>,
    coefficients: Vec<[f64; 4]>,
    buckets: Buckets,
}

impl Curve {
    pub fn new(x: Vec<f64>, values: Vec<f64>) -> Result<Curve> {
        if x.len() < 2 || values.len() != x.len() {
            bail!("curve of {} points holds {} values", x.len(), values.len());
        }
        if values.iter().any(|v| !v.is_finite()) {
            bail!("curve holds a value that is not finite");
        }
        let buckets = Buckets::new(&x)?;
        let slopes = monotone_slopes(&x, &values);
        let coefficients = (0..x.len() - 1)
            .map(|i| {
                let h = x[i + 1] - x[i];
                let ends = [values[i], slopes[i] * h, values[i + 1], slopes[i + 1] * h];
                let mut c = [0.0; 4];
                for (p, slot) in c.iter_mut().enumerate() {
                    *slot = (0..4).map(|m| HERMITE[m][p] * ends[m]).sum();
                }
                c
            })
            .collect();
        Ok(Curve { x, values, slopes, coefficients, buckets })
    }

    /// Value and slope.
    pub fn sample(&self, v: f64) -> (f64, f64) {
        let last = self.x.len() - 1;
        if v <= self.x[0] {
            return (self.values[0] + self.slopes[0] * (v - self.x[0]), self.slopes[0]);
        }
        if v >= self.x[last] {
            return (self.values[last] + self.slopes[last] * (v - self.x[last]), self.slopes[last]);
        }
        let i = self.buckets.find(&self.x, v);
        let inverse_h = self.buckets.inverse_interval[i];
        let t = (v - self.x[i]) * inverse_h;
        let c = &self.coefficients[i];
        let value = c[0] + t * (c[1] + t * (c[2] + t * c[3]));
        let slope = (c[1] + t * (2.0 * c[2] + t * 3.0 * c[3])) * inverse_h;
        (value, slope)
    }
}

/// A quantity on Vsb planes, each plane a surface over (Vgs, Vds).
#[derive(Clone, Debug)]
pub struct Planes {
    pub surfaces: Vec<Surface>,
}

/// Value and partial derivatives in source-referred voltages.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Lookup {
    pub value: f64,
    pub d_vgs: f64,
    pub d_vds: f64,
    pub d_vsb: f64,
}

/// One device at one process and temperature.
#[derive(Clone, Debug)]
pub struct DeviceTable {
    pub device: String,
    pub polarity: Polarity,
    pub process: String,
    pub temp: f64,
    pub hash: String,
    pub vsb: Vec<f64>,
    pub vth: Vec<f64>,
    pub id: Planes,
    pub qg: Planes,
    pub qd: Planes,
    pub qs: Planes,
    /// current from a drain or source into the bulk, against that terminal's voltage to bulk
    pub junction: Curve,
    pub geometry: JunctionGeometry,
    vsb_buckets: Buckets,
}

/// Junction charge and current per unit of drawn geometry, against a drain or source voltage
/// to bulk on the geometry axis, mirrored for pfets. Area is in um^2 and sidewall in um of
/// perimeter beyond W.
#[derive(Clone, Debug)]
pub struct JunctionGeometry {
    pub area_charge: Curve,
    pub area_current: Curve,
    pub sidewall_charge: Curve,
    pub sidewall_current: Curve,
}

/// Junction charge and current of one drain or source with their slopes in its voltage to bulk.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct JunctionTerms {
    pub charge: f64,
    pub d_charge: f64,
    pub current: f64,
    pub d_current: f64,
}

impl JunctionGeometry {
    /// The terms of a drain or source with `area` um^2 and `sidewall` um of perimeter beyond W,
    /// the caller having clamped the sidewall at zero. The charge adds to the qd or qs charge,
    /// which holds the gate-edge junction. The current is the terminal's whole junction current
    /// and stands in place of the `junction` curve's. That curve holds the saturation current of
    /// 1e-14 A that BSIM4 gives a junction with neither area nor sidewall, and the kits set no
    /// gate-edge saturation current.
    pub fn terms(&self, area: f64, sidewall: f64, voltage: f64) -> JunctionTerms {
        let (area_charge, area_capacitance) = self.area_charge.sample(voltage);
        let (area_current, area_conductance) = self.area_current.sample(voltage);
        let (sidewall_charge, sidewall_capacitance) = self.sidewall_charge.sample(voltage);
        let (sidewall_current, sidewall_conductance) = self.sidewall_current.sample(voltage);
        JunctionTerms {
            charge: area * area_charge + sidewall * sidewall_charge,
            d_charge: area * area_capacitance + sidewall * sidewall_capacitance,
            current: area * area_current + sidewall * sidewall_current,
            d_current: area * area_conductance + sidewall * sidewall_conductance,
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct DeviceSample {
    pub id: Lookup,
    pub qg: Lookup,
    pub qd: Lookup,
    pub qs: Lookup,
    /// distance past the grid, volts
    pub excess: f64,
}

impl DeviceTable {
    /// Threshold at vsb, linear between planes, with its slope.
    fn threshold(&self, k: usize, weight: f64) -> (f64, f64) {
        let step = self.vsb[k + 1] - self.vsb[k];
        let slope = (self.vth[k + 1] - self.vth[k]) / step;
        (self.vth[k] + weight * (self.vth[k + 1] - self.vth[k]), slope)
    }

    fn plane_pair(&self, vsb: f64) -> (usize, f64) {
        let k = self.vsb_buckets.find(&self.vsb, vsb);
        let weight = (vsb - self.vsb[k]) / (self.vsb[k + 1] - self.vsb[k]);
        (k, weight)
    }

    /// Blend of the two nearest Vsb planes, each read at the same overdrive. The quantities
    /// must share their axes, because the grid position is found once for all of them.
    fn blend<const N: usize>(&self, quantities: [&Planes; N], vgs: f64, vds: f64, k: usize, weight: f64, vth: f64, vth_slope: f64) -> [Lookup; N] {
        let surface = &quantities[0].surfaces[k];
        let y = surface.place_y(vds);
        let low_at = Position { x: surface.place_x(vgs - vth + self.vth[k]), y };
        let high_at = Position { x: surface.place_x(vgs - vth + self.vth[k + 1]), y };
        let step = self.vsb[k + 1] - self.vsb[k];
        let mut lookups = [Lookup::default(); N];
        for (lookup, planes) in lookups.iter_mut().zip(quantities) {
            let low = planes.surfaces[k].sample_at(&low_at);
            // on the lower plane the upper one gives only the Vsb slope, so its value suffices
            let high = if weight == 0.0 {
                Sample { value: planes.surfaces[k + 1].value_at_position(&high_at), dx: 0.0, dy: 0.0 }
            } else {
                planes.surfaces[k + 1].sample_at(&high_at)
            };
            let d_vgs = (1.0 - weight) * low.dx + weight * high.dx;
            *lookup = Lookup {
                value: (1.0 - weight) * low.value + weight * high.value,
                d_vgs,
                d_vds: (1.0 - weight) * low.dy + weight * high.dy,
                d_vsb: (high.value - low.value) / step - d_vgs * vth_slope,
            };
        }
        lookups
    }

    /// All four quantities at a source-referred bias (vds >= 0 expected, mirrored for pfets).
    /// A bias that is not finite is an error.
    #[inline]
    pub fn sample(&self, vgs: f64, vds: f64, vsb: f64) -> Result<DeviceSample> {
        if !(vgs.is_finite() && vds.is_finite() && vsb.is_finite()) {
            bail!("{}: lookup at Vgs {vgs} V, Vds {vds} V, Vsb {vsb} V is not finite", self.device);
        }
        Ok(self.lookup(vgs, vds, vsb))
    }

    #[inline(always)]
    fn lookup(&self, vgs: f64, vds: f64, vsb: f64) -> DeviceSample {
        let (k, weight) = self.plane_pair(vsb);
        let (vth, vth_slope) = self.threshold(k, weight);
        let id_surface = &self.id.surfaces[0];
        let q_surface = &self.qg.surfaces[0];
        let past = |value: f64, low: f64, high: f64| (low - value).max(value - high).max(0.0);
        let excess = past(vgs, id_surface.x[0], *id_surface.x.last().unwrap())
            .max(past(vds, id_surface.y[0], *id_surface.y.last().unwrap()))
            .max(past(vgs, q_surface.x[0], *q_surface.x.last().unwrap()))
            .max(past(vsb, self.vsb[0], *self.vsb.last().unwrap()));
        let [id] = self.blend([&self.id], vgs, vds, k, weight, vth, vth_slope);
        let [qg, qd, qs] = self.blend([&self.qg, &self.qd, &self.qs], vgs, vds, k, weight, vth, vth_slope);
        DeviceSample { id, qg, qd, qs, excess }
    }
}

// FILE FORMAT
/// Header fields of a table file, in the order written.
#[derive(Clone, Debug, PartialEq)]
pub struct TableHeader {
    pub device: String,
    pub polarity: Polarity,
    pub process: String,
    pub temp: f64,
    pub hash: String,
    pub vth: Vec<f64>,
}

fn join(values: &[f64]) -> String {
    values.iter().map(|v| format!("{}", (v * 1e6).round() / 1e6)).collect::<Vec<_>>().join(",")
}

fn split(text: &str, what: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|v| v.parse::<f64>().with_context(|| format!("bad number {v:?} in {what}")))
        .collect()
}

/// Raw table data, as swept: id[plane][vds][vgs] on the Id axes, charges on the charge axes.
pub struct TableData {
    pub header: TableHeader,
    pub junction: Vec<f64>,
    pub geometry: GeometryData,
    pub id: Vec<Vec<f64>>,
    pub qg: Vec<Vec<f64>>,
    pub qd: Vec<Vec<f64>>,
    pub qs: Vec<Vec<f64>>,
}

/// Raw junction geometry curves on the geometry axis, in the order written.
#[derive(Clone, Debug, PartialEq)]
pub struct GeometryData {
    pub area_charge: Vec<f64>,
    pub area_current: Vec<f64>,
    pub sidewall_charge: Vec<f64>,
    pub sidewall_current: Vec<f64>,
}

impl GeometryData {
    /// A junction without area or sidewall terms.
    pub fn zero() -> GeometryData {
        let zero = vec![0.0; geometry_axis().len()];
        GeometryData { area_charge: zero.clone(), area_current: zero.clone(), sidewall_charge: zero.clone(), sidewall_current: zero }
    }

    fn curves(&self) -> [(&'static str, &Vec<f64>); 4] {
        [
            ("area charge", &self.area_charge),
            ("area current", &self.area_current),
            ("sidewall charge", &self.sidewall_charge),
            ("sidewall current", &self.sidewall_current),
        ]
    }
}

pub fn encode(data: &TableData) -> Result<Vec<u8>> {
    let header = &data.header;
    let polarity = match header.polarity {
        Polarity::N => "n",
        Polarity::P => "p",
    };
    let line = format!(
        "{FORMAT} device={} polarity={} process={} temp={} units=V,A,C id_vgs={} id_vds={} q_vgs={} q_vds={} vsb={} vth={} hash={} j_vdb={} g_vdb={} order=id,qg,qd,qs[vsb][vds][vgs],j[vdb],qa,ia,qp,ip[g_vdb] f32le\n",
        header.device,
        polarity,
        header.process,
        header.temp,
        join(&id_vgs_axis()),
        join(&id_vds_axis()),
        join(&charge_vgs_axis()),
        join(&charge_vds_axis()),
        join(&vsb_axis()),
        header.vth.iter().map(|v| format!("{v:.6}")).collect::<Vec<_>>().join(","),
        header.hash,
        join(&junction_axis()),
        join(&geometry_axis()),
    );
    let planes = vsb_axis().len();
    let id_size = id_vgs_axis().len() * id_vds_axis().len();
    let q_size = charge_vgs_axis().len() * charge_vds_axis().len();
    let mut bytes = line.into_bytes();
    for (name, block, size) in [("id", &data.id, id_size), ("qg", &data.qg, q_size), ("qd", &data.qd, q_size), ("qs", &data.qs, q_size)] {
        if block.len() != planes || block.iter().any(|plane| plane.len() != size) {
            bail!("{} table of {} is not {} planes of {} points", name, header.device, planes, size);
        }
        for value in block.iter().flatten() {
            if !value.is_finite() {
                bail!("{} table of {} holds a value that is not finite", name, header.device);
            }
            bytes.extend_from_slice(&(*value as f32).to_le_bytes());
        }
    }
    if data.junction.len() != junction_axis().len() || data.junction.iter().any(|v| !v.is_finite()) {
        bail!("junction current of {} is not {} finite points", header.device, junction_axis().len());
    }
    for value in &data.junction {
        bytes.extend_from_slice(&(*value as f32).to_le_bytes());
    }
    for (name, curve) in data.geometry.curves() {
        if curve.len() != geometry_axis().len() || curve.iter().any(|v| !v.is_finite()) {
            bail!("junction {name} of {} is not {} finite points", header.device, geometry_axis().len());
        }
        for value in curve {
            bytes.extend_from_slice(&(*value as f32).to_le_bytes());
        }
    }
    if bytes.len() as u64 > MAX_FILE_BYTES {
        bail!("table of {} is {} bytes, over the {} byte limit", header.device, bytes.len(), MAX_FILE_BYTES);
    }
    Ok(bytes)
}

fn field<'a>(fields: &'a [(&str, &str)], key: &str, origin: &str) -> Result<&'a str> {
    fields
        .iter()
        .find(|(k, _)| *k == key)
        .map(|(_, v)| *v)
        .with_context(|| format!("{origin}: header has no {key}"))
}

pub fn read_header(bytes: &[u8], origin: &str) -> Result<(TableHeader, usize)> {
    let end = bytes
        .iter()
        .position(|&b| b == b'\n')
        .with_context(|| format!("{origin}: no header line"))?;
    let line = std::str::from_utf8(&bytes[..end]).with_context(|| format!("{origin}: header is not text"))?;
    let mut words = line.split_whitespace();
    if words.next() != Some(FORMAT) {
        bail!("{origin}: not a {FORMAT} file");
    }
    let fields: Vec<(&str, &str)> = words.filter_map(|w| w.split_once('=')).collect();
    for (key, axis) in [
        ("id_vgs", id_vgs_axis()),
        ("id_vds", id_vds_axis()),
        ("q_vgs", charge_vgs_axis()),
        ("q_vds", charge_vds_axis()),
        ("vsb", vsb_axis()),
        ("j_vdb", junction_axis()),
        ("g_vdb", geometry_axis()),
    ] {
        let stored = split(field(&fields, key, origin)?, key)?;
        if stored.len() != axis.len() || stored.iter().zip(&axis).any(|(a, b)| (a - b).abs() > 1e-9) {
            bail!("{origin}: axis {key} differs from this build's");
        }
    }
    let polarity = match field(&fields, "polarity", origin)? {
        "n" => Polarity::N,
        "p" => Polarity::P,
        other => bail!("{origin}: polarity {other:?}"),
    };
    let vth = split(field(&fields, "vth", origin)?, "vth")?;
    if vth.len() != vsb_axis().len() {
        bail!("{origin}: {} thresholds for {} planes", vth.len(), vsb_axis().len());
    }
    let header = TableHeader {
        device: field(&fields, "device", origin)?.to_string(),
        polarity,
        process: field(&fields, "process", origin)?.to_string(),
        temp: field(&fields, "temp", origin)?
            .parse()
            .with_context(|| format!("{origin}: bad temp"))?,
        hash: field(&fields, "hash", origin)?.to_string(),
        vth,
    };
    Ok((header, end + 1))
}

pub fn decode(bytes: &[u8], origin: &str) -> Result<DeviceTable> {
    if bytes.len() as u64 > MAX_FILE_BYTES {
        bail!("{origin}: {} bytes, over the {} byte limit", bytes.len(), MAX_FILE_BYTES);
    }
    let (header, start) = read_header(bytes, origin)?;
    let planes = vsb_axis().len();
    let id_size = id_vgs_axis().len() * id_vds_axis().len();
    let q_size = charge_vgs_axis().len() * charge_vds_axis().len();
    let expected = 4 * (planes * (id_size + 3 * q_size) + junction_axis().len() + 4 * geometry_axis().len());
    if bytes.len() - start != expected {
        bail!("{origin}: {} data bytes, expected {}", bytes.len() - start, expected);
    }
    let floats: Vec<f64> = bytes[start..]
        .chunks_exact(4)
        .map(|c| f32::from_le_bytes([c[0], c[1], c[2], c[3]]) as f64)
        .collect();
    if floats.iter().any(|v| !v.is_finite()) {
        bail!("{origin}: a value is not finite");
    }

    let mut offset = 0;
    let mut take = |size: usize| -> Vec<Vec<f64>> {
        let mut planes_of = Vec::with_capacity(planes);
        for _ in 0..planes {
            planes_of.push(floats[offset..offset + size].to_vec());
            offset += size;
        }
        planes_of
    };
    let id = take(id_size);
    let qg = take(q_size);
    let mut qd = take(q_size);
    let mut qs = take(q_size);
    symmetric_at_zero_vds(&mut qd, &mut qs);
    let surfaces = |values: Vec<Vec<f64>>, x: Vec<f64>, y: Vec<f64>| -> Result<Planes> {
        let surfaces = values.into_iter().map(|v| Surface::new(x.clone(), y.clone(), v)).collect::<Result<Vec<_>>>()?;
        Ok(Planes { surfaces })
    };
    let id = surfaces(id, id_vgs_axis(), id_vds_axis())?;
    let qg = surfaces(qg, charge_vgs_axis(), charge_vds_axis())?;
    let qd = surfaces(qd, charge_vgs_axis(), charge_vds_axis())?;
    let qs = surfaces(qs, charge_vgs_axis(), charge_vds_axis())?;
    let junction = Curve::new(junction_axis(), floats[offset..offset + junction_axis().len()].to_vec())?;
    offset += junction_axis().len();
    let mut curve = || -> Result<Curve> {
        let values = floats[offset..offset + geometry_axis().len()].to_vec();
        offset += geometry_axis().len();
        Curve::new(geometry_axis(), values)
    };
    let geometry = JunctionGeometry { area_charge: curve()?, area_current: curve()?, sidewall_charge: curve()?, sidewall_current: curve()? };
    Ok(DeviceTable {
        device: header.device,
        polarity: header.polarity,
        process: header.process,
        temp: header.temp,
        hash: header.hash,
        vsb: vsb_axis(),
        vsb_buckets: Buckets::new(&vsb_axis())?,
        vth: header.vth,
        id,
        qg,
        qd,
        qs,
        junction,
        geometry,
    })
}

/// The solver turns a device so that its drain is the higher terminal, so at Vds = 0 a
/// terminal's charge passes from the qd surface to the qs surface. The pfet sweeps give qd and
/// qs up to 4.9e-20 C apart there, and that jump left Newton cycling across the swap with no
/// root between (hd o21ai_1 at ss_n40C_1v60), so both take their mean on that line.
pub fn symmetric_at_zero_vds(qd: &mut [Vec<f64>], qs: &mut [Vec<f64>]) {
    let columns = charge_vgs_axis().len();
    for (drain, source) in qd.iter_mut().zip(qs.iter_mut()) {
        for i in 0..columns {
            let mean = 0.5 * (drain[i] + source[i]);
            drain[i] = mean;
            source[i] = mean;
        }
    }
}

pub fn load(path: &Path) -> Result<DeviceTable> {
    let size = fs::metadata(path)
        .with_context(|| format!("missing table {}", path.display()))?
        .len();
    if size > MAX_FILE_BYTES {
        bail!("{}: {} bytes, over the {} byte limit", path.display(), size, MAX_FILE_BYTES);
    }
    let bytes = fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    decode(&bytes, &path.display().to_string())
}
