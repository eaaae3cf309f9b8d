use anyhow::{Context, Result, bail};
use nalgebra::{DMatrix, DVector};
use rayon::prelude::*;
use std::collections::{BTreeMap, HashMap, VecDeque};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Arc;

use crate::cell::corner::Corner;
use crate::cell::netlist::{self, DeviceKey, Mosfet, Polarity, Subckt};
use crate::checks::lookup;
use crate::checks::verify::{self, Case};
use crate::solver::characterise::{self, Prepared, Session};
use crate::solver::measure::{self, Edge};
use crate::solver::refine;
use crate::solver::{Circuit, Settings, TableSet, Waveform};
use crate::tables::sweep;
use crate::tables::table::{self, DeviceTable};

pub const CORNERS: [&str; 3] = ["tt_n40C_1v80", "tt_027C_1v80", "tt_125C_1v80"];
pub const FACTOR_FANOUTS: [f64; 5] = [1.0, 2.0, 4.0, 6.0, 8.0];
pub const CHECK_FANOUT: f64 = 4.0;
pub const CHAPTER_RAMP_INCREASE: f64 = 40.0; // percent, section 4.1.2
pub const CHAPTER_SIZING_GAIN: f64 = 3.0; // percent, section 4.3
pub const SIZING_STEP: f64 = 0.25;
pub const SIZING_SLEW: f64 = 0.122474e-9; // middle kit slew
pub const SIZING_TEMPLATE: &str = "tests/cases/sizing/pair_LIB.spice";
const WIDTH_GRID: f64 = 0.01; // µm
const SETTLE_SHARE: f64 = 0.01;
const MATCH_TOLERANCE: f64 = 1e-3;
const MATCH_ITERATIONS: usize = 30;

// BOUNDS
pub const RESIDUAL_SHARE: f64 = 0.05; // the Liberty's delay bound, 5% or 2 ps
pub const RESIDUAL_PS: f64 = 2.0;
pub const IDSAT_SHARE: f64 = 0.01;
pub const TRANSIENT_SHARE: f64 = 0.03; // the solver's design target, 3% or 1.5 ps
pub const TRANSIENT_PS: f64 = 1.5;
pub const CHARGE_SHARE: f64 = 0.03; // 3% or 0.1 fF, as for pin capacitance
pub const CHARGE_FF: f64 = 0.1;

// LEAST SQUARES
/// Coefficients of the least-squares solution of rows · c = values, with the residuals
/// (model minus value) of every row.
#[derive(Clone, Debug, PartialEq)]
pub struct LeastSquares {
    pub coefficients: Vec<f64>,
    pub residuals: Vec<f64>,
}

pub fn least_squares(rows: &[Vec<f64>], values: &[f64]) -> Result<LeastSquares> {
    let columns = rows.first().map_or(0, Vec::len);
    if columns == 0 || rows.len() < columns || rows.len() != values.len() {
        bail!("least squares needs at least {} rows of {} values with one value each, got {} rows and {} values", columns.max(1), columns, rows.len(), values.len());
    }
    if rows.iter().any(|r| r.len() != columns) {
        bail!("least-squares rows differ in length");
    }
    if rows.iter().flatten().chain(values).any(|v| !v.is_finite()) {
        bail!("least-squares data hold a value that is not finite");
    }

    // columns scaled to unit length, then QR
    let mut matrix = DMatrix::from_fn(rows.len(), columns, |i, j| rows[i][j]);
    let mut scale = vec![1.0; columns];
    for (j, factor) in scale.iter_mut().enumerate() {
        let norm = matrix.column(j).norm();
        if norm == 0.0 {
            bail!("least-squares column {j} is all zero");
        }
        *factor = norm;
        matrix.column_mut(j).scale_mut(1.0 / norm);
    }
    let rhs = DVector::from_column_slice(values);
    let qr = matrix.clone().qr();
    let r = qr.r();
    let smallest = (0..columns).map(|j| r[(j, j)].abs()).fold(f64::INFINITY, f64::min);
    if smallest < 1e-10 {
        bail!("least-squares columns are linearly dependent");
    }
    let qt_b = qr.q().transpose() * &rhs;
    let solution = r.solve_upper_triangular(&qt_b).context("least-squares triangular solve failed")?;
    let coefficients: Vec<f64> = solution.iter().zip(&scale).map(|(c, s)| c / s).collect();
    let model = DMatrix::from_fn(rows.len(), columns, |i, j| rows[i][j]) * DVector::from_column_slice(&coefficients);
    let residuals = model.iter().zip(values).map(|(m, v)| m - v).collect();
    Ok(LeastSquares { coefficients, residuals })
}

/// Intercept and slope of the least-squares line through (x, y).
pub fn line(x: &[f64], y: &[f64]) -> Result<(f64, f64)> {
    let rows: Vec<Vec<f64>> = x.iter().map(|&v| vec![1.0, v]).collect();
    let fit = least_squares(&rows, y)?;
    Ok((fit.coefficients[0], fit.coefficients[1]))
}

/// Residuals of a model against reference delays, both in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Residuals {
    pub worst_ps: f64,
    pub worst_percent: f64,
    pub median_ps: f64,
    /// residuals past 5% or 2 ps, whichever is larger
    pub past_bound: usize,
    pub points: usize,
}

pub fn residual_share(model: f64, reference: f64) -> f64 {
    (model - reference).abs() / (RESIDUAL_SHARE * reference.abs()).max(RESIDUAL_PS * 1e-12)
}

pub fn summarise_residuals(model: &[f64], reference: &[f64]) -> Result<Residuals> {
    if model.is_empty() || model.len() != reference.len() {
        bail!("{} model values against {} references", model.len(), reference.len());
    }
    if model.iter().chain(reference).any(|v| !v.is_finite()) {
        bail!("a residual is not finite");
    }
    let shares: Vec<f64> = model.iter().zip(reference).map(|(&m, &r)| residual_share(m, r)).collect();
    let worst = verify::worst_index(&shares).context("no residual")?;
    let absolute: Vec<f64> = model.iter().zip(reference).map(|(m, r)| (m - r).abs() * 1e12).collect();
    Ok(Residuals {
        worst_ps: (model[worst] - reference[worst]) * 1e12,
        worst_percent: (model[worst] - reference[worst]) / reference[worst].abs() * 100.0,
        median_ps: verify::median(&absolute).context("no residual")?,
        past_bound: shares.iter().filter(|&&s| s > 1.0).count(),
        points: model.len(),
    })
}

// DEVICE DRIVE
/// Saturation current at |Vgs| = |Vds| = VDD and Vsb = 0, from a device's table.
pub fn idsat(table: &DeviceTable, vdd: f64) -> Result<f64> {
    let current = table.sample(vdd, vdd, 0.0)?.id.value;
    if !(current > 0.0 && current.is_finite()) {
        bail!("{}: no saturation current at {vdd} V ({current} A)", table.device);
    }
    Ok(current)
}

/// Effective resistance VDD / IDSAT, "Inverter speed and propagation delay", eq 4.4.
pub fn effective_resistance(vdd: f64, idsat: f64) -> Result<f64> {
    if !(idsat > 0.0 && idsat.is_finite() && vdd > 0.0) {
        bail!("effective resistance needs a positive saturation current and supply, got {idsat} A at {vdd} V");
    }
    Ok(vdd / idsat)
}

/// Reff,p over Reff,n at equal width, from their resistances per µm of width (Ω·µm).
pub fn gamma(pfet_ohm_um: f64, nfet_ohm_um: f64) -> Result<f64> {
    if !(pfet_ohm_um > 0.0 && nfet_ohm_um > 0.0 && pfet_ohm_um.is_finite() && nfet_ohm_um.is_finite()) {
        bail!("gamma needs two positive resistances, got {pfet_ohm_um} and {nfet_ohm_um} Ω·µm");
    }
    Ok(pfet_ohm_um / nfet_ohm_um)
}

/// One device of a library at one corner.
#[derive(Clone, Debug)]
pub struct DeviceDrive {
    pub key: DeviceKey,
    pub idsat: f64,
    pub reff: f64,
}

impl DeviceDrive {
    pub fn new(key: &DeviceKey, table: &DeviceTable, vdd: f64) -> Result<DeviceDrive> {
        let idsat = idsat(table, vdd)?;
        Ok(DeviceDrive { key: key.clone(), idsat, reff: effective_resistance(vdd, idsat)? })
    }

    /// Ω·µm
    pub fn reff_per_width(&self) -> f64 {
        self.reff * self.key.w
    }
}

// STACKS
fn rail_level(node: &str, vdd: f64) -> Option<f64> {
    match node {
        "VPWR" | "VPB" => Some(vdd),
        "VGND" | "VNB" => Some(0.0),
        _ => None,
    }
}

/// Resistance from `output` to its rail through the devices of one polarity that conduct
/// with the inputs at `vector` (bit i = input i): nfets to VGND for a falling output, pfets
/// to VPWR for a rising one. `resistance` gives each conducting device's own resistance.
pub fn stack_resistance(cell: &Subckt, vector: usize, output: &str, edge: Edge, resistance: &dyn Fn(&Mosfet) -> Result<f64>) -> Result<f64> {
    let (polarity, rail) = match edge {
        Edge::Fall => (Polarity::N, "VGND"),
        Edge::Rise => (Polarity::P, "VPWR"),
    };
    let inputs = cell.inputs();
    let gate_on = |device: &Mosfet| -> Result<bool> {
        let high = match rail_level(&device.gate, 1.0) {
            Some(level) => level > 0.5,
            None => {
                let bit = inputs
                    .iter()
                    .position(|i| *i == device.gate)
                    .with_context(|| format!("{}: gate of {} is driven inside the cell", cell.name, device.name))?;
                vector >> bit & 1 == 1
            }
        };
        Ok(match polarity {
            Polarity::N => high,
            Polarity::P => !high,
        })
    };
    let mut conducting = Vec::new();
    for device in &cell.devices {
        if device.key.polarity() == polarity && gate_on(device)? {
            conducting.push(device);
        }
    }

    // nodes reached from the output
    let mut reached: Vec<String> = vec![output.to_string()];
    let mut queue: VecDeque<String> = VecDeque::from([output.to_string()]);
    while let Some(node) = queue.pop_front() {
        if node == rail {
            continue;
        }
        for device in &conducting {
            let other = if device.drain == node {
                &device.source
            } else if device.source == node {
                &device.drain
            } else {
                continue;
            };
            if !reached.contains(other) {
                reached.push(other.clone());
                queue.push_back(other.clone());
            }
        }
    }
    if !reached.iter().any(|n| n == rail) {
        bail!(
            "{}: no conducting {} stack from {} to {} with inputs {}",
            cell.name,
            if polarity == Polarity::N { "nfet" } else { "pfet" },
            output,
            rail,
            characterise::side_state_text(&inputs, "", vector)
        );
    }

    // nodal analysis: output at 1 V, rail at 0 V
    let free: Vec<&String> = reached.iter().filter(|n| *n != output && *n != rail).collect();
    let index = |node: &str| free.iter().position(|n| *n == node);
    let mut matrix = DMatrix::zeros(free.len(), free.len());
    let mut rhs = DVector::zeros(free.len());
    let mut branches = Vec::new();
    for device in &conducting {
        if !reached.contains(&device.drain) {
            continue;
        }
        let ohms = resistance(device)?;
        if !(ohms > 0.0 && ohms.is_finite()) {
            bail!("{}: {} has resistance {ohms} Ω", cell.name, device.name);
        }
        let g = 1.0 / ohms;
        let level = |node: &str| if node == output { Some(1.0) } else if node == rail { Some(0.0) } else { None };
        let (a, b) = (device.drain.as_str(), device.source.as_str());
        for (here, there) in [(a, b), (b, a)] {
            if let Some(i) = index(here) {
                matrix[(i, i)] += g;
                match (index(there), level(there)) {
                    (Some(j), _) => matrix[(i, j)] -= g,
                    (None, Some(v)) => rhs[i] += g * v,
                    (None, None) => unreachable!(),
                }
            }
        }
        branches.push((a.to_string(), b.to_string(), g));
    }
    let voltages = if free.is_empty() {
        DVector::zeros(0)
    } else {
        matrix.lu().solve(&rhs).context("stack network has no unique solution")?
    };
    let voltage = |node: &str| -> f64 {
        if node == output {
            1.0
        } else if node == rail {
            0.0
        } else {
            voltages[index(node).unwrap()]
        }
    };
    let current: f64 = branches
        .iter()
        .filter_map(|(a, b, g)| {
            if a == output {
                Some(g * (1.0 - voltage(b)))
            } else if b == output {
                Some(g * (1.0 - voltage(a)))
            } else {
                None
            }
        })
        .sum();
    if !(current > 0.0) {
        bail!("{}: no current flows from {} to {}", cell.name, output, rail);
    }
    Ok(1.0 / current)
}

/// The input vector after an arc's input edge at one side state, and the output edge it gives.
fn final_vector(prepared: &Prepared, pin: &str, output: &str, side_state: usize, output_edge: Edge) -> Result<usize> {
    let bit = prepared.pin_bit(pin)?;
    let truth = prepared.truth(output)?;
    let low = side_state & !(1 << bit);
    let high = low | (1 << bit);
    let want = output_edge == Edge::Rise;
    match (truth.rows[low] == want, truth.rows[high] == want) {
        (true, false) => Ok(low),
        (false, true) => Ok(high),
        _ => bail!("{}: side state {:b} does not sensitise {} to {}", prepared.cell.name, low, pin, output),
    }
}

/// Effective resistance of an arc's stack: the largest over its sensitising side states.
#[derive(Clone, Debug)]
pub struct ArcDrive {
    pub side_state: usize,
    pub reff: f64,
}

pub fn arc_drive(prepared: &Prepared, drives: &HashMap<String, DeviceDrive>, pin: &str, output: &str, output_edge: Edge) -> Result<ArcDrive> {
    let resistance = |device: &Mosfet| -> Result<f64> {
        let drive = drives.get(&device.key.id()).with_context(|| format!("no drive figure for {}", device.key.id()))?;
        Ok(drive.reff / device.m)
    };
    let mut candidates = Vec::new();
    for state in prepared.side_states(pin, output)? {
        let vector = final_vector(prepared, pin, output, state, output_edge)?;
        candidates.push((stack_resistance(&prepared.cell, vector, output, output_edge, &resistance)?, state));
    }
    let (reff, side_state) = largest(candidates).with_context(|| format!("{}: no side state sensitises {} to {}", prepared.cell.name, pin, output))?;
    Ok(ArcDrive { side_state, reff })
}

/// The entry with the largest value, the first of equals; a value that is not finite fails.
pub fn largest<T>(entries: Vec<(f64, T)>) -> Result<(f64, T)> {
    if entries.iter().any(|(value, _)| !value.is_finite()) {
        bail!("a value to compare is not finite");
    }
    let mut best: Option<(f64, T)> = None;
    for (value, item) in entries {
        if best.as_ref().is_none_or(|(b, _)| value > *b) {
            best = Some((value, item));
        }
    }
    best.context("nothing to compare")
}

/// Mean device width of each polarity, Wp over Wn, with m counted as width.
pub fn width_ratio(cell: &Subckt) -> Result<f64> {
    let mean = |polarity: Polarity| -> Option<f64> {
        let widths: Vec<f64> = cell.devices.iter().filter(|d| d.key.polarity() == polarity).map(|d| d.key.w * d.m).collect();
        (!widths.is_empty()).then(|| widths.iter().sum::<f64>() / widths.len() as f64)
    };
    match (mean(Polarity::P), mean(Polarity::N)) {
        (Some(p), Some(n)) => Ok(p / n),
        _ => bail!("{} lacks an nfet or a pfet", cell.name),
    }
}

// OUTPUT CAPACITANCE
/// Capacitance that a driver of the output sees with the inputs held at `vector`, at a low
/// frequency: internal nodes follow their DC values, and the charge that they take through
/// conducting devices is drawn from the output too. With y the output and X the internal
/// nodes, C = C_yy + C_yX dX - G_yX G_XX^-1 (C_Xy + C_XX dX), dX = -G_XX^-1 G_Xy, at each
/// bias; the result is its mean over the swing, by Gauss-Legendre on four intervals.
pub fn output_capacitance_at(prepared: &Prepared, output: &str, vector: usize) -> Result<f64> {
    const INTERVALS: usize = 4;
    let vdd = prepared.vdd;
    let inputs: Vec<(String, Waveform)> = prepared
        .inputs
        .iter()
        .enumerate()
        .map(|(bit, name)| (name.clone(), Waveform::Dc(if vector >> bit & 1 == 1 { vdd } else { 0.0 })))
        .collect();
    let free = Circuit::new(&prepared.cell, &prepared.tables, vdd, &inputs, &[])?;
    let y = free.unknown(output)?;
    let internal: Vec<usize> = (0..free.unknowns.len()).filter(|&i| i != y).collect();

    let width = vdd / INTERVALS as f64;
    let mut total = 0.0;
    for interval in 0..INTERVALS {
        for (node, weight) in lookup::GAUSS_NODES.iter().zip(lookup::GAUSS_WEIGHTS) {
            let bias = width * (interval as f64 + node);

            // internal nodes at DC with the output forced
            let mut drive = inputs.clone();
            drive.push((output.to_string(), Waveform::Dc(bias)));
            let forced = Circuit::new(&prepared.cell, &prepared.tables, vdd, &drive, &[])?;
            let held = if forced.unknowns.is_empty() {
                DVector::zeros(0)
            } else {
                forced.operating_point(0.0, &vec![vdd / 2.0; forced.unknowns.len()])?
            };
            let mut x = DVector::zeros(free.unknowns.len());
            x[y] = bias;
            for (k, name) in forced.unknowns.iter().enumerate() {
                x[free.unknown(name)?] = held[k];
            }

            let (c, g) = free.jacobians(&x, 0.0)?;
            let mut capacitance = c[(y, y)];
            if !internal.is_empty() {
                let pick = |m: &DMatrix<f64>, rows: &[usize], cols: &[usize]| DMatrix::from_fn(rows.len(), cols.len(), |i, j| m[(rows[i], cols[j])]);
                let g_xx = pick(&g, &internal, &internal).lu();
                let dx = -g_xx.solve(&pick(&g, &internal, &[y])).context("internal nodes have no DC solution")?;
                let moved = pick(&c, &internal, &[y]) + pick(&c, &internal, &internal) * &dx;
                let through = g_xx.solve(&moved).context("internal nodes have no DC solution")?;
                capacitance += (pick(&c, &[y], &internal) * &dx)[(0, 0)] - (pick(&g, &[y], &internal) * through)[(0, 0)];
            }
            total += weight * width * capacitance;
        }
    }
    Ok(total / vdd)
}

/// CD of a pin's arcs: the output capacitance at the pin's two levels, averaged, and the
/// largest of that over the sensitising side states. Returns it with its side state.
pub fn output_capacitance(prepared: &Prepared, pin: &str, output: &str) -> Result<(f64, usize)> {
    let bit = prepared.pin_bit(pin)?;
    let mut candidates = Vec::new();
    for state in prepared.side_states(pin, output)? {
        let low = state & !(1 << bit);
        let mean = (output_capacitance_at(prepared, output, low)? + output_capacitance_at(prepared, output, low | (1 << bit))?) / 2.0;
        candidates.push((mean, low));
    }
    largest(candidates).with_context(|| format!("{}: no side state sensitises {} to {}", prepared.cell.name, pin, output))
}

// THE 0.7 FACTOR
/// Input slew (index units) equal to the output slew it produces, by fixed-point steps.
pub fn matched_slew(output_slew_at: &dyn Fn(f64) -> Result<f64>, start: f64) -> Result<f64> {
    let mut slew = start;
    for _ in 0..MATCH_ITERATIONS {
        let next = output_slew_at(slew)?;
        if !(next > 0.0 && next.is_finite()) {
            bail!("output slew {next:e} s is not a positive number");
        }
        if (next - slew).abs() <= MATCH_TOLERANCE * next {
            return Ok(next);
        }
        slew = next;
    }
    bail!("input and output slews did not meet within {MATCH_ITERATIONS} steps")
}

#[derive(Clone, Debug)]
pub struct FactorPoint {
    pub load: f64,
    pub step_delay: f64,
    pub ramp_slew: f64,
    pub ramp_delay: f64,
}

/// tpd = t0 + k · Reff · CL of inv_1 over five loads, for a step and a matched ramp, per output edge.
#[derive(Clone, Debug)]
pub struct Factor {
    pub output_edge: Edge,
    pub reff: f64,
    pub cd: f64,
    pub points: Vec<FactorPoint>,
    pub step: (f64, f64),
    pub ramp: (f64, f64),
}

impl Factor {
    /// k of the ramp over k of the step, less one, percent.
    pub fn ramp_increase(&self) -> f64 {
        (self.ramp.1 / self.step.1 - 1.0) * 100.0
    }

    /// tpd / (Reff (CL + CD)) at each load, for the step and the ramp.
    pub fn plain_ratios(&self) -> Vec<(f64, f64)> {
        self.points
            .iter()
            .map(|p| {
                let rc = self.reff * (p.load + self.cd);
                (p.step_delay / rc, p.ramp_delay / rc)
            })
            .collect()
    }
}

pub fn factor_from(output_edge: Edge, reff: f64, cd: f64, points: Vec<FactorPoint>) -> Result<Factor> {
    let x: Vec<f64> = points.iter().map(|p| reff * p.load).collect();
    let step = line(&x, &points.iter().map(|p| p.step_delay).collect::<Vec<_>>())?;
    let ramp = line(&x, &points.iter().map(|p| p.ramp_delay).collect::<Vec<_>>())?;
    Ok(Factor { output_edge, reff, cd, points, step, ramp })
}

fn inverter_factor(prepared: &Prepared, drives: &HashMap<String, DeviceDrive>, output_edge: Edge, loads: &[f64]) -> Result<Factor> {
    let (pin, output) = single_arc(prepared)?;
    let input_edge = characterise::input_edge_for(prepared.truth(&output)?.sense(&pin)?, output_edge)?;
    let drive = arc_drive(prepared, drives, &pin, &output, output_edge)?;
    let (cd, _) = output_capacitance(prepared, &pin, &output)?;
    let points = loads
        .par_iter()
        .map(|&load| {
            let step = prepared.worst(&pin, &output, input_edge, 0.0, load)?;
            let slew_at = |slew: f64| -> Result<f64> { Ok(prepared.worst(&pin, &output, input_edge, slew, load)?.timing.slew) };
            let ramp_slew = matched_slew(&slew_at, step.timing.slew)?;
            let ramp = prepared.worst(&pin, &output, input_edge, ramp_slew, load)?;
            Ok(FactorPoint { load, step_delay: step.timing.delay, ramp_slew, ramp_delay: ramp.timing.delay })
        })
        .collect::<Result<Vec<_>>>()?;
    factor_from(output_edge, drive.reff, cd, points)
}

fn single_arc(prepared: &Prepared) -> Result<(String, String)> {
    match (prepared.inputs.as_slice(), prepared.outputs.as_slice()) {
        ([pin], [output]) => Ok((pin.clone(), output.clone())),
        _ => bail!("{} is not an inverter", prepared.cell.name),
    }
}

// LINEAR DELAY MODEL
/// delay = intrinsic + resistance · CL + slope · Tin, eqs 4.19 and 4.20, in ns, ns/pF and ns/ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Linear {
    pub intrinsic: f64,
    pub resistance: f64,
    pub slope: f64,
    pub residuals: Residuals,
    /// model minus data at each point, ns, in the order given
    pub residual_values: Vec<f64>,
}

impl Linear {
    pub fn predict(&self, slew_ns: f64, load_pf: f64) -> f64 {
        self.intrinsic + self.resistance * load_pf + self.slope * slew_ns
    }
}

/// Least squares over (slew ns, load pF, delay ns) points.
pub fn fit_linear(points: &[(f64, f64, f64)]) -> Result<Linear> {
    let rows: Vec<Vec<f64>> = points.iter().map(|&(slew, load, _)| vec![1.0, load, slew]).collect();
    let delays: Vec<f64> = points.iter().map(|p| p.2).collect();
    let fit = least_squares(&rows, &delays)?;
    let model: Vec<f64> = delays.iter().zip(&fit.residuals).map(|(d, r)| (d + r) * 1e-9).collect();
    let reference: Vec<f64> = delays.iter().map(|d| d * 1e-9).collect();
    Ok(Linear {
        intrinsic: fit.coefficients[0],
        resistance: fit.coefficients[1],
        slope: fit.coefficients[2],
        residuals: summarise_residuals(&model, &reference)?,
        residual_values: fit.residuals,
    })
}

/// Bound of an off-grid prediction: the largest residual of the four grid points around it,
/// plus 5% or 2 ps for the step between them (ns). `residuals` runs over loads within slews.
pub fn off_grid_bound(slews: &[f64], loads: &[f64], residuals: &[f64], slew: f64, load: f64, solver: f64) -> Result<f64> {
    if residuals.len() != slews.len() * loads.len() {
        bail!("{} residuals on a {}x{} grid", residuals.len(), slews.len(), loads.len());
    }
    let interval = |axis: &[f64], value: f64| -> Result<usize> {
        axis.windows(2).position(|w| w[0] < value && value < w[1]).with_context(|| format!("{value} is not strictly inside the grid"))
    };
    let (i, j) = (interval(slews, slew)?, interval(loads, load)?);
    let mut largest: f64 = 0.0;
    for a in [i, i + 1] {
        for b in [j, j + 1] {
            largest = largest.max(residuals[a * loads.len() + b].abs());
        }
    }
    Ok(largest + (RESIDUAL_SHARE * solver.abs()).max(RESIDUAL_PS * 1e-3))
}

/// The fitting grid: the kit's seven slews and seven loads up to the arc's max_capacitance (ns, pF).
pub fn linear_grid(max_load_pf: f64) -> (Vec<f64>, Vec<f64>) {
    (refine::KIT_SLEWS.to_vec(), refine::initial_loads(max_load_pf))
}

/// A point off the grid in both axes: the geometric middle of the fourth and fifth index values.
pub fn off_grid_point(slews: &[f64], loads: &[f64]) -> Result<(f64, f64)> {
    if slews.len() < 5 || loads.len() < 5 {
        bail!("the grid needs five points an axis for an off-grid point");
    }
    Ok(((slews[3] * slews[4]).sqrt(), (loads[3] * loads[4]).sqrt()))
}

// SIZING STUDY
/// x from 1 to gamma by SIZING_STEP, gamma itself last.
pub fn sizing_ratios(gamma: f64) -> Result<Vec<f64>> {
    if !(gamma >= 1.0 && gamma < 10.0) {
        bail!("gamma {gamma} is outside 1 to 10");
    }
    let mut ratios = Vec::new();
    let mut x = 1.0;
    while x < gamma - 0.5 * SIZING_STEP {
        ratios.push(x);
        x += SIZING_STEP;
    }
    ratios.push(gamma);
    Ok(ratios)
}

/// Pfet width on the drawing grid for a ratio x over the nfet width.
pub fn pfet_width(x: f64, nfet_width: f64) -> f64 {
    (x * nfet_width / WIDTH_GRID).round() * WIDTH_GRID
}

/// The position of the least pair delay; a delay that is not finite fails.
pub fn least_delay(delays: &[f64]) -> Result<usize> {
    if delays.is_empty() {
        bail!("no pair delay to choose from");
    }
    if delays.iter().any(|d| !d.is_finite()) {
        bail!("a pair delay is not finite");
    }
    let mut best = 0;
    for (i, &d) in delays.iter().enumerate() {
        if d < delays[best] {
            best = i;
        }
    }
    Ok(best)
}

#[derive(Clone, Debug)]
pub struct SizingPoint {
    pub x: f64,
    pub pfet_width: f64,
    pub pair_delay: f64,
}

#[derive(Clone, Debug)]
pub struct Sizing {
    pub nfet_width: f64,
    pub points: Vec<SizingPoint>,
    pub best: usize,
}

impl Sizing {
    pub fn from_points(nfet_width: f64, points: Vec<SizingPoint>) -> Result<Sizing> {
        let best = least_delay(&points.iter().map(|p| p.pair_delay).collect::<Vec<_>>())?;
        Ok(Sizing { nfet_width, points, best })
    }

    /// Gain of the best pair over the first (x = 1) and the last (x = gamma), percent.
    pub fn gains(&self) -> (f64, f64) {
        let best = self.points[self.best].pair_delay;
        let gain = |other: f64| (1.0 - best / other) * 100.0;
        (gain(self.points[0].pair_delay), gain(self.points[self.points.len() - 1].pair_delay))
    }
}

/// The pair netlist of a library with the pfet at `width` µm.
pub fn pair_netlist(template: &str, width: f64) -> Result<Subckt> {
    if !template.contains("{wp}") {
        bail!("the sizing netlist has no {{wp}} for the pfet width");
    }
    let text = template.replace("{wp}", &format!("{width:.2}"));
    let mut cells = netlist::parse_library(&text, "sizing pair")?;
    if cells.len() != 1 {
        bail!("the sizing netlist holds {} subcircuits, not one", cells.len());
    }
    Ok(cells.remove(0))
}

/// Delay through the middle two of four inverters (N1 to N3), averaged over both input edges.
pub fn pair_delay(pair: &Subckt, tables: &TableSet, vdd: f64, thresholds: &measure::Thresholds) -> Result<f64> {
    let mut total = 0.0;
    for edge in [Edge::Rise, Edge::Fall] {
        let ramp = thresholds.ramp(edge, SIZING_SLEW, 0.0, vdd);
        let Waveform::Ramp { duration, .. } = ramp else { unreachable!() };
        let circuit = Circuit::new(pair, tables, vdd, &[("IN".to_string(), ramp)], &[])?;
        let start_high = edge == Edge::Fall;
        let level = |node: &str| -> Result<(usize, f64, f64)> {
            let stage = match node {
                "N1" => 1,
                "N2" => 2,
                "N3" => 3,
                "OUT" => 4,
                _ => bail!("unexpected node {node} in the sizing pair"),
            };
            let before = (start_high ^ (stage % 2 == 1)) as u8 as f64 * vdd;
            Ok((circuit.unknown(node)?, before, vdd - before))
        };
        let nodes = ["N1", "N2", "N3", "OUT"].map(level);
        let mut guess = vec![vdd / 2.0; circuit.unknowns.len()];
        let mut targets = Vec::new();
        for node in &nodes {
            let (index, before, after) = *node.as_ref().map_err(|e| anyhow::anyhow!("{e:#}"))?;
            guess[index] = before;
            targets.push((index, after));
        }
        let done = |time: f64, x: &DVector<f64>| time >= duration && targets.iter().all(|&(i, t)| (x[i] - t).abs() < SETTLE_SHARE * vdd);
        let trace = circuit.transient(&guess, &Settings::for_ramp(duration, vdd), &done).with_context(|| format!("sizing pair, input {}", edge.name()))?;
        let crossing = |index: usize, target: f64| -> Result<f64> {
            let direction = if target > 0.0 { Edge::Rise } else { Edge::Fall };
            measure::crossing(&trace.time, &trace.node(index), 0.5 * vdd, direction, 0.0).context("a pair node never crosses half the supply")
        };
        let (first, second) = (targets[0], targets[2]);
        total += crossing(second.0, second.1)? - crossing(first.0, first.1)?;
    }
    Ok(total / 2.0)
}

// CROSS-CHECKS
/// One figure of ours beside ngspice's at the same point.
#[derive(Clone, Debug)]
pub struct CrossCheck {
    pub what: String,
    pub ours: f64,
    pub ngspice: f64,
    pub unit: &'static str,
    pub bound: String,
    pub passed: bool,
}

impl CrossCheck {
    pub fn new(what: String, ours: f64, ngspice: f64, unit: &'static str, share: f64, floor: f64) -> CrossCheck {
        let allowed = (share * ngspice.abs()).max(floor);
        let passed = ours.is_finite() && ngspice.is_finite() && (ours - ngspice).abs() <= allowed;
        let floor_text = if floor > 0.0 { format!(" or {floor} {unit}") } else { String::new() };
        CrossCheck { what, ours, ngspice, unit, bound: format!("{}%{floor_text}", share * 100.0), passed }
    }

    pub fn error_percent(&self) -> f64 {
        (self.ours - self.ngspice) / self.ngspice.abs() * 100.0
    }
}

/// IDSAT of each device from an ngspice operating point at |Vgs| = |Vds| = VDD.
pub fn ngspice_idsat(session: &Session, devices: &[DeviceKey]) -> Result<Vec<f64>> {
    let template_path = session.paths.root.join(lookup::TEMPLATE_PATH);
    let template = fs::read_to_string(&template_path).with_context(|| format!("missing {}", template_path.display()))?;
    let runs = [lookup::Bias { vgs: session.corner.vdd, vds: session.corner.vdd, vsb: 0.0 }];
    let deck = lookup::render(&template, &session.kit, &session.corner, devices, &runs)?;
    let folder = verify::run_folder(session, "fit_idsat")?;
    let log = sweep::run_ngspice(&folder, &deck)?;
    sweep::check_temperatures(&log, &[session.corner.temp])?;
    let printed = lookup::parse_output(&log, 1, &lookup::printed_names(devices))?;
    let per_device = (printed[0].len() - 3) / devices.len();
    let currents = (0..devices.len()).map(|i| printed[0][3 + i * per_device].abs()).collect();
    fs::remove_dir_all(&folder).ok();
    Ok(currents)
}

/// Output capacitance from ngspice with the inputs held: the small-signal capacitance of the
/// output at 1 MHz, integrated over the swing by Gauss-Legendre on four intervals, over VDD.
/// A slow ramp on the output would measure the conducting stack's current as well, which is
/// hundreds of times the charge. One process for every (cell, vector, output).
pub fn ngspice_output_capacitance(session: &Session, cells: &[&Prepared], cases: &[(usize, usize, String)]) -> Result<Vec<f64>> {
    const INTERVALS: usize = 4;
    const FREQUENCY: f64 = 1e6;
    let template_path = session.paths.root.join(verify::PIN_TEMPLATE_PATH);
    let template = fs::read_to_string(&template_path).with_context(|| format!("missing {}", template_path.display()))?;
    let netlists = verify::netlist_paths(session, cells)?;
    let includes: String = netlists.iter().map(|p| format!(".include \"{}\"\n", p.display())).collect();
    let vdd = session.corner.vdd;
    let mut instances = String::new();
    for (number, (index, vector, output)) in cases.iter().enumerate() {
        let cell = cells.get(*index).context("output case of an unknown cell")?;
        let mut ports = Vec::new();
        for port in &cell.cell.ports {
            if crate::solver::RAILS.contains(&port.as_str()) {
                ports.push(port.clone());
            } else {
                ports.push(format!("c{number}_{}", port.to_lowercase()));
            }
        }
        if !cell.outputs.contains(output) {
            bail!("{} has no output {}", cell.cell.name, output);
        }
        for (bit, input) in cell.inputs.iter().enumerate() {
            let level = if vector >> bit & 1 == 1 { vdd } else { 0.0 };
            writeln!(instances, "vin{number}_{} c{number}_{} 0 {level}", input.to_lowercase(), input.to_lowercase())?;
        }
        writeln!(instances, "vout{number} c{number}_{} 0 dc 0 ac 1", output.to_lowercase())?;
        writeln!(instances, "x{number} {} {}", ports.join(" "), cell.cell.name)?;
    }

    // one AC analysis per bias, every output at that bias at once
    let width = vdd / INTERVALS as f64;
    let mut biases = Vec::new();
    for interval in 0..INTERVALS {
        for (node, weight) in lookup::GAUSS_NODES.iter().zip(lookup::GAUSS_WEIGHTS) {
            biases.push((width * (interval as f64 + node), weight * width));
        }
    }
    let mut runs = String::new();
    for (point, (bias, _)) in biases.iter().enumerate() {
        for number in 0..cases.len() {
            writeln!(runs, "alter vout{number} dc={bias}")?;
        }
        writeln!(runs, "ac lin 1 {FREQUENCY:e} {FREQUENCY:e}")?;
        for number in 0..cases.len() {
            writeln!(runs, "let c{number} = -imag(vout{number}#branch)/(2*pi*{FREQUENCY:e})")?;
            writeln!(runs, "echo OUTCAP {} $&c{number}", point * cases.len() + number)?;
        }
        writeln!(runs, "destroy all")?;
    }
    let deck = verify::fill_template(&template, session, &includes, &instances, &runs);
    let folder = verify::run_folder(session, "fit_outcap")?;
    let log = verify::simulate_deck(session, &folder, &deck, biases.len())?;
    let values = verify::parse_tagged(&log, "OUTCAP", biases.len() * cases.len(), 1)?;
    fs::remove_dir_all(&folder).ok();

    Ok((0..cases.len())
        .map(|number| biases.iter().enumerate().map(|(point, (_, weight))| weight * values[point * cases.len() + number][0]).sum::<f64>() / vdd)
        .collect())
}

// ONE CORNER
#[derive(Clone, Debug)]
pub struct ArcFit {
    pub pin: String,
    pub output: String,
    pub output_edge: Edge,
    pub drive: ArcDrive,
    pub linear: Linear,
    /// slew ns, load pF, model ns, solver ns, bound ns
    pub off_grid: (f64, f64, f64, f64, f64),
}

#[derive(Clone, Debug)]
pub struct PinFit {
    pub pin: String,
    pub output: String,
    pub cd: f64,
    pub cd_state: usize,
    pub cg: f64,
}

impl PinFit {
    pub fn parasitic(&self) -> f64 {
        self.cd / self.cg
    }
}

#[derive(Clone, Debug)]
pub struct CellFit {
    pub name: String,
    pub x: f64,
    pub pins: Vec<PinFit>,
    pub arcs: Vec<ArcFit>,
}

#[derive(Clone, Debug)]
pub struct CornerFit {
    pub corner: Corner,
    pub devices: Vec<DeviceDrive>,
    pub gamma: f64,
    pub cells: Vec<CellFit>,
    pub factors: Vec<Factor>,
    pub sizing: Sizing,
    pub checks: Vec<CrossCheck>,
}

impl CornerFit {
    pub fn passed(&self) -> bool {
        self.checks.iter().all(|c| c.passed)
    }
}

fn fit_cell(prepared: &Prepared, drives: &HashMap<String, DeviceDrive>) -> Result<CellFit> {
    let name = prepared.cell.name.clone();
    let mut pins = Vec::new();
    let mut jobs = Vec::new();
    for output in &prepared.outputs {
        let max_load_pf = characterise::max_capacitance(prepared, output)? * 1e12;
        for pin in &prepared.inputs {
            let (cd, cd_state) = output_capacitance(prepared, pin, output)?;
            pins.push(PinFit { pin: pin.clone(), output: output.clone(), cd, cd_state, cg: prepared.pin_capacitance(pin)? });
            for edge in [Edge::Rise, Edge::Fall] {
                jobs.push((pin.clone(), output.clone(), edge, max_load_pf));
            }
        }
    }
    let arcs = jobs
        .par_iter()
        .map(|(pin, output, edge, max_load_pf)| {
            let input_edge = characterise::input_edge_for(prepared.truth(output)?.sense(pin)?, *edge)?;
            let drive = arc_drive(prepared, drives, pin, output, *edge)?;
            let (slews, loads) = linear_grid(*max_load_pf);
            let mut points = Vec::new();
            for &slew in &slews {
                for &load in &loads {
                    let delay = prepared.worst(pin, output, input_edge, slew * 1e-9, load * 1e-12)?.timing.delay;
                    points.push((slew, load, delay * 1e9));
                }
            }
            let linear = fit_linear(&points).with_context(|| format!("{name} {pin}->{output} {}", edge.name()))?;
            let (slew, load) = off_grid_point(&slews, &loads)?;
            let solver = prepared.worst(pin, output, input_edge, slew * 1e-9, load * 1e-12)?.timing.delay * 1e9;
            let bound = off_grid_bound(&slews, &loads, &linear.residual_values, slew, load, solver)?;
            let model = linear.predict(slew, load);
            Ok(ArcFit { pin: pin.clone(), output: output.clone(), output_edge: *edge, drive, linear, off_grid: (slew, load, model, solver, bound) })
        })
        .collect::<Result<Vec<_>>>()?;
    Ok(CellFit { name, x: width_ratio(&prepared.cell)?, pins, arcs })
}

/// Tables of a set of devices at one corner, swept on demand.
fn load_tables(session: &Session, devices: &[DeviceKey]) -> Result<TableSet> {
    session.sweep(devices)?;
    let mut set: TableSet = HashMap::new();
    for device in devices {
        let path = sweep::table_path(&session.paths.tables(), &session.corner.process, session.corner.temp, device);
        set.insert(device.id(), Arc::new(table::load(&path)?));
    }
    Ok(set)
}

pub fn fit_corner(session: &Session, cells: &[String], say: &(dyn Fn(String) + Sync)) -> Result<CornerFit> {
    let corner = &session.corner;
    let prepared: Vec<Prepared> = cells.iter().map(|c| session.prepare(c, &mut |line| say(line))).collect::<Result<_>>()?;
    let inverter = prepared
        .iter()
        .find(|p| p.cell.name == session.lib.full_cell("inv_1"))
        .context("fit needs inv_1 among the cells")?;

    // device drive
    let mut keys: Vec<DeviceKey> = Vec::new();
    let mut drives: HashMap<String, DeviceDrive> = HashMap::new();
    for cell in &prepared {
        for key in cell.cell.device_keys() {
            if keys.contains(&key) {
                continue;
            }
            let table = cell.tables.get(&key.id()).with_context(|| format!("no table for {}", key.id()))?;
            drives.insert(key.id(), DeviceDrive::new(&key, table, corner.vdd)?);
            keys.push(key);
        }
    }
    let device_of = |polarity: Polarity| -> Result<&Mosfet> {
        inverter.cell.devices.iter().find(|d| d.key.polarity() == polarity).context("inv_1 lacks a device")
    };
    let (nfet, pfet) = (device_of(Polarity::N)?, device_of(Polarity::P)?);
    let gamma = gamma(drives[&pfet.key.id()].reff_per_width(), drives[&nfet.key.id()].reff_per_width())?;
    say(format!("{}: gamma {:.3}", corner.name, gamma));

    // sizing pair
    let template_path = session.paths.root.join(SIZING_TEMPLATE.replace("LIB", session.lib.name()));
    let template = fs::read_to_string(&template_path).with_context(|| format!("missing {}", template_path.display()))?;
    let ratios = sizing_ratios(gamma)?;
    let pairs: Vec<(f64, f64, Subckt)> = ratios
        .iter()
        .map(|&x| {
            let width = pfet_width(x, nfet.key.w);
            Ok((x, width, pair_netlist(&template, width)?))
        })
        .collect::<Result<_>>()?;
    let mut pair_keys: Vec<DeviceKey> = Vec::new();
    for (_, _, pair) in &pairs {
        for key in pair.device_keys() {
            if !pair_keys.contains(&key) {
                pair_keys.push(key);
            }
        }
    }
    let pair_tables = load_tables(session, &pair_keys)?;
    let sizing_points = pairs
        .par_iter()
        .map(|(x, width, pair)| {
            let delay = pair_delay(pair, &pair_tables, corner.vdd, &session.thresholds).with_context(|| format!("pfet {width:.2} µm"))?;
            Ok(SizingPoint { x: *x, pfet_width: *width, pair_delay: delay })
        })
        .collect::<Result<Vec<_>>>()?;
    let sizing = Sizing::from_points(nfet.key.w, sizing_points)?;

    // the 0.7 factor
    let cg = inverter.pin_capacitance(&inverter.inputs[0])?;
    let loads: Vec<f64> = FACTOR_FANOUTS.iter().map(|h| h * cg).collect();
    let factors = [Edge::Fall, Edge::Rise]
        .par_iter()
        .map(|&edge| inverter_factor(inverter, &drives, edge, &loads))
        .collect::<Result<Vec<_>>>()?;

    // cells
    let fits = prepared.iter().map(|cell| fit_cell(cell, &drives).with_context(|| cell.cell.name.clone())).collect::<Result<Vec<_>>>()?;

    // ngspice
    let checks = cross_checks(session, &prepared, inverter, &keys, &drives, cg, &fits)?;
    let mut devices: Vec<DeviceDrive> = keys.iter().map(|k| drives[&k.id()].clone()).collect();
    devices.sort_by(|a, b| a.key.id().cmp(&b.key.id()));
    Ok(CornerFit { corner: corner.clone(), devices, gamma, cells: fits, factors, sizing, checks })
}

fn cross_checks(
    session: &Session,
    prepared: &[Prepared],
    inverter: &Prepared,
    keys: &[DeviceKey],
    drives: &HashMap<String, DeviceDrive>,
    cg: f64,
    fits: &[CellFit],
) -> Result<Vec<CrossCheck>> {
    let mut checks = Vec::new();
    let (pin, output) = single_arc(inverter)?;
    let load = CHECK_FANOUT * cg;

    // IDSAT
    let currents = ngspice_idsat(session, keys)?;
    for (key, current) in keys.iter().zip(currents) {
        let drive = &drives[&key.id()];
        checks.push(CrossCheck::new(format!("IDSAT of {}", key.id()), drive.idsat * 1e6, current * 1e6, "µA", IDSAT_SHARE, 0.0));
    }

    // inv_1 at FO4: step and matched ramp
    let mut cases = Vec::new();
    for output_edge in [Edge::Fall, Edge::Rise] {
        let input_edge = characterise::input_edge_for(inverter.truth(&output)?.sense(&pin)?, output_edge)?;
        let step = inverter.simulate(&pin, &output, input_edge, 0, 0.0, load)?;
        let slew_at = |slew: f64| -> Result<f64> { Ok(inverter.simulate(&pin, &output, input_edge, 0, slew, load)?.timing.slew) };
        let matched = matched_slew(&slew_at, step.timing.slew)?;
        for slew in [0.0, matched] {
            let point = inverter.simulate(&pin, &output, input_edge, 0, slew, load)?;
            let mut case = Case::new(inverter, &pin, &output, input_edge, 0, slew, load);
            case.output_edge = point.output_edge;
            case.solver = point.timing;
            cases.push(case);
        }
    }
    let template_path = session.paths.root.join(verify::TEMPLATE_PATH);
    let template = fs::read_to_string(&template_path).with_context(|| format!("missing {}", template_path.display()))?;
    let netlists = verify::netlist_paths(session, &[inverter])?;
    let folder = verify::run_folder(session, "fit_transient")?;
    verify::reference_transients(session, &template, &[inverter], &netlists, &folder, &mut cases)?;
    fs::remove_dir_all(&folder).ok();
    for case in &cases {
        let reference = case.reference.context("no ngspice delay")?;
        let kind = if case.slew == 0.0 { "step".to_string() } else { format!("matched ramp {:.2} ps", case.slew * 1e12) };
        checks.push(CrossCheck::new(
            format!("inv_1 delay at FO4, {kind}, output {}", case.output_edge.name()),
            case.solver.delay * 1e12,
            reference.delay * 1e12,
            "ps",
            TRANSIENT_SHARE,
            TRANSIENT_PS,
        ));
    }
    let step_increase = |edge: Edge| -> Option<(f64, f64)> {
        let of = |step: bool| cases.iter().find(|c| c.output_edge == edge && (c.slew == 0.0) == step);
        let (step, ramp) = (of(true)?, of(false)?);
        Some((ramp.solver.delay / step.solver.delay, ramp.reference?.delay / step.reference?.delay))
    };
    for edge in [Edge::Fall, Edge::Rise] {
        let (ours, theirs) = step_increase(edge).context("missing step or ramp case")?;
        checks.push(CrossCheck::new(
            format!("inv_1 ramp-to-step delay ratio at FO4, output {}", edge.name()),
            ours,
            theirs,
            "",
            TRANSIENT_SHARE * 2.0,
            0.0,
        ));
    }

    // CD of each cell's first pin
    let mut charge_cases = Vec::new();
    let mut ours = Vec::new();
    for (index, (cell, fit)) in prepared.iter().zip(fits).enumerate() {
        let first = fit.pins.first().context("a cell without pins")?;
        let bit = cell.pin_bit(&first.pin)?;
        for vector in [first.cd_state, first.cd_state | (1 << bit)] {
            charge_cases.push((index, vector, first.output.clone()));
            ours.push((cell.cell.name.clone(), vector, output_capacitance_at(cell, &first.output, vector)?));
        }
    }
    let references: Vec<&Prepared> = prepared.iter().collect();
    let measured = ngspice_output_capacitance(session, &references, &charge_cases)?;
    for ((name, vector, value), reference) in ours.into_iter().zip(measured) {
        let cell = prepared.iter().find(|p| p.cell.name == name).unwrap();
        checks.push(CrossCheck::new(
            format!("CD of {} with inputs {}", short_name(&name), characterise::side_state_text(&cell.inputs, "", vector)),
            value * 1e15,
            reference * 1e15,
            "fF",
            CHARGE_SHARE,
            CHARGE_FF,
        ));
    }

    // linear model off its grid
    for cell in fits {
        for arc in &cell.arcs {
            let (slew, load, model, solver, bound) = arc.off_grid;
            checks.push(CrossCheck {
                what: format!("linear model of {} {} {} at {:.4} ns, {:.5} pF against the solver", short_name(&cell.name), arc.pin, arc.output_edge.name(), slew, load),
                ours: model * 1e3,
                ngspice: solver * 1e3,
                unit: "ps",
                bound: format!("{:.2} ps (largest neighbouring residual, plus 5% or 2 ps)", bound * 1e3),
                passed: (model - solver).abs() <= bound,
            });
        }
    }
    Ok(checks)
}

// FILES
pub fn csv(fit: &CornerFit) -> Result<String> {
    let mut text = String::from("corner,section,cell,pin,output,edge,name,value,unit\n");
    let corner = &fit.corner.name;
    let mut row = |section: &str, cell: &str, pin: &str, output: &str, edge: &str, name: &str, value: f64, unit: &str| -> Result<()> {
        writeln!(text, "{corner},{section},{cell},{pin},{output},{edge},{name},{value:.6e},{unit}")?;
        Ok(())
    };
    for device in &fit.devices {
        let id = device.key.id();
        row("device", &id, "", "", "", "idsat", device.idsat, "A")?;
        row("device", &id, "", "", "", "reff", device.reff, "ohm")?;
        row("device", &id, "", "", "", "reff_per_width", device.reff_per_width(), "ohm_um")?;
    }
    row("library", "", "", "", "", "gamma", fit.gamma, "")?;
    for factor in &fit.factors {
        let edge = factor.output_edge.name();
        row("factor", "inv_1", "", "", edge, "k_step", factor.step.1, "")?;
        row("factor", "inv_1", "", "", edge, "t0_step", factor.step.0, "s")?;
        row("factor", "inv_1", "", "", edge, "k_ramp", factor.ramp.1, "")?;
        row("factor", "inv_1", "", "", edge, "t0_ramp", factor.ramp.0, "s")?;
        row("factor", "inv_1", "", "", edge, "ramp_increase", factor.ramp_increase(), "percent")?;
    }
    for point in &fit.sizing.points {
        row("sizing", "pair", "", "", "", &format!("pair_delay_x{:.3}", point.x), point.pair_delay, "s")?;
    }
    for cell in &fit.cells {
        row("cell", &cell.name, "", "", "", "x", cell.x, "")?;
        for pin in &cell.pins {
            row("pin", &cell.name, &pin.pin, &pin.output, "", "cd", pin.cd, "F")?;
            row("pin", &cell.name, &pin.pin, &pin.output, "", "cg", pin.cg, "F")?;
            row("pin", &cell.name, &pin.pin, &pin.output, "", "p", pin.parasitic(), "")?;
        }
        for arc in &cell.arcs {
            let edge = arc.output_edge.name();
            row("arc", &cell.name, &arc.pin, &arc.output, edge, "reff", arc.drive.reff, "ohm")?;
            row("arc", &cell.name, &arc.pin, &arc.output, edge, "intrinsic", arc.linear.intrinsic, "ns")?;
            row("arc", &cell.name, &arc.pin, &arc.output, edge, "resistance", arc.linear.resistance, "ns/pF")?;
            row("arc", &cell.name, &arc.pin, &arc.output, edge, "slope", arc.linear.slope, "ns/ns")?;
            row("arc", &cell.name, &arc.pin, &arc.output, edge, "worst_residual", arc.linear.residuals.worst_ps, "ps")?;
            row("arc", &cell.name, &arc.pin, &arc.output, edge, "median_residual", arc.linear.residuals.median_ps, "ps")?;
        }
    }
    Ok(text)
}

pub fn csv_path(build: &Path, lib: &str, corner: &str) -> PathBuf {
    build.join("fit").join(lib).join(format!("{corner}.csv"))
}

/// Figures of one library at its corners, for the report.
pub struct LibraryFit {
    pub lib: String,
    pub corners: Vec<CornerFit>,
}

pub fn short_name(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

// REPORT
pub fn report(fit: &LibraryFit, other: Option<&LibraryFit>, command: &str, date: &str, seconds: f64) -> Result<String> {
    let mut text = String::new();
    let lib = &fit.lib;
    let corners: Vec<&str> = fit.corners.iter().map(|c| c.corner.name.as_str()).collect();
    let run = format!("Run: `{command}`, {date}.\n");
    writeln!(text, "# The chapter's delay models for sky130_fd_sc_{lib}\n")?;
    writeln!(
        text,
        "Every figure below comes from our device tables and our solver; ngspice gives the cross-checks at the end. \
         Run: `{command}`, {date}, {:.0} s wall, corners {}. Equations are those of \"Inverter speed and propagation delay\".\n",
        seconds,
        corners.join(", ")
    )?;

    // drive
    writeln!(text, "## Device drive\n")?;
    writeln!(text, "Reff = VDD / IDSAT (section 4.1, eqs 4.2 to 4.4), with IDSAT at |Vgs| = |Vds| = VDD and Vsb = 0 from the device table.\n")?;
    writeln!(text, "{run}")?;
    writeln!(text, "| device | corner | IDSAT (µA) | IDSAT/W (µA/µm) | Reff (kΩ) | Reff·W (kΩ·µm) |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for corner in &fit.corners {
        for device in &corner.devices {
            writeln!(
                text,
                "| {} | {} | {:.1} | {:.1} | {:.3} | {:.3} |",
                device.key.id(),
                corner.corner.name,
                device.idsat * 1e6,
                device.idsat * 1e6 / device.key.w,
                device.reff * 1e-3,
                device.reff_per_width() * 1e-3
            )?;
        }
    }

    // gamma and sizing
    writeln!(text, "\n## Sizing the pfet\n")?;
    writeln!(
        text,
        "gamma is Reff·W of inv_1's pfet over that of its nfet (section 4.3, eq 4.12), and the chapter's optimum is x = √gamma (eq 4.13). \
         The pair is four inverters of our own (tests/cases/sizing), the nfet as inv_1's and the pfet swept from x = 1 to x = gamma; \
         the pair delay is the mean over both input edges of the delay through the middle two, driven by a {:.1} ps edge. \
         The gain is reported beside the chapter's figure of about {CHAPTER_SIZING_GAIN:.0}%, never as a pass mark.\n",
        SIZING_SLEW * 1e12
    )?;
    writeln!(text, "{run}")?;
    writeln!(text, "| corner | gamma | √gamma | best x | pair delay at x = 1 (ps) | at best (ps) | at x = gamma (ps) | gain over x = 1 | gain over x = gamma |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
    for corner in &fit.corners {
        let sizing = &corner.sizing;
        let (over_one, over_gamma) = sizing.gains();
        let best = &sizing.points[sizing.best];
        writeln!(
            text,
            "| {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.2}% | {:.2}% |",
            corner.corner.name,
            corner.gamma,
            corner.gamma.sqrt(),
            best.pfet_width / sizing.nfet_width,
            sizing.points[0].pair_delay * 1e12,
            best.pair_delay * 1e12,
            sizing.points[sizing.points.len() - 1].pair_delay * 1e12,
            over_one,
            over_gamma
        )?;
    }
    writeln!(text, "\n{run}")?;
    writeln!(text, "| corner | x (Wp/Wn on the 0.01 µm grid) | pfet width (µm) | pair delay (ps) |")?;
    writeln!(text, "|---|---|---|---|")?;
    for corner in &fit.corners {
        for point in &corner.sizing.points {
            writeln!(text, "| {} | {:.3} | {:.2} | {:.3} |", corner.corner.name, point.pfet_width / corner.sizing.nfet_width, point.pfet_width, point.pair_delay * 1e12)?;
        }
    }

    // the 0.7 factor
    writeln!(text, "\n## The 0.7 factor\n")?;
    writeln!(
        text,
        "k is the slope of tpd = t0 + k·Reff·CL for inv_1 over loads of {} times its input capacitance (section 4.1.2, eq 4.4), \
         once for a step input and once for a ramp whose 20-80% time equals the output's. t0 takes the cell's own CD. \
         tpd/(Reff·(CL + CD)) is given beside it as its range over the loads. The ramp-to-step increase of k stands beside the \
         chapter's figure of about {CHAPTER_RAMP_INCREASE:.0}%; it is reported, never a pass mark.\n",
        FACTOR_FANOUTS.iter().map(|h| format!("{h}")).collect::<Vec<_>>().join(", ")
    )?;
    writeln!(text, "{run}")?;
    writeln!(text, "| corner | output | Reff (kΩ) | CD (fF) | k, step | k, ramp | increase | tpd/(Reff(CL+CD)), step | same, ramp |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
    for corner in &fit.corners {
        for factor in &corner.factors {
            let ratios = factor.plain_ratios();
            let range = |pick: &dyn Fn(&(f64, f64)) -> f64| {
                let values: Vec<f64> = ratios.iter().map(pick).collect();
                format!("{:.3} to {:.3}", values.iter().cloned().fold(f64::INFINITY, f64::min), values.iter().cloned().fold(f64::NEG_INFINITY, f64::max))
            };
            writeln!(
                text,
                "| {} | {} | {:.3} | {:.3} | {:.3} | {:.3} | {:+.1}% | {} | {} |",
                corner.corner.name,
                factor.output_edge.name(),
                factor.reff * 1e-3,
                factor.cd * 1e15,
                factor.step.1,
                factor.ramp.1,
                factor.ramp_increase(),
                range(&|r| r.0),
                range(&|r| r.1)
            )?;
        }
    }

    // cells
    writeln!(text, "\n## Cells\n")?;
    writeln!(
        text,
        "x is the mean pfet width over the mean nfet width (m counted as width). p = CD/CG per input (section 4.2, eq 4.7): \
         CD is the capacitance that a driver of the output sees at low frequency with the inputs held, from the charge and \
         current tables (internal nodes that follow the output through conducting devices included), averaged over the pin's \
         two levels and taken at the sensitising side state where it is largest; CG is the Liberty's pin capacitance.\n"
    )?;
    writeln!(text, "{run}")?;
    writeln!(text, "| cell | pin | x | {} |", corners.iter().map(|c| format!("CD / CG / p at {c}")).collect::<Vec<_>>().join(" | "))?;
    writeln!(text, "|---|---|---|{}", "---|".repeat(corners.len()))?;
    let first = fit.corners.first().context("no corner fitted")?;
    for (c, cell) in first.cells.iter().enumerate() {
        for (p, pin) in cell.pins.iter().enumerate() {
            let mut columns = Vec::new();
            for corner in &fit.corners {
                let pin = &corner.cells[c].pins[p];
                columns.push(format!("{:.3} / {:.3} / {:.3}", pin.cd * 1e15, pin.cg * 1e15, pin.parasitic()));
            }
            writeln!(text, "| {} | {} | {:.3} | {} |", short_name(&cell.name), pin.pin, cell.x, columns.join(" | "))?;
        }
    }

    writeln!(text, "\n## Arc drive and the linear delay model\n")?;
    writeln!(
        text,
        "Reff of an arc is its stack's resistance from the device figures above (series and parallel as drawn, the largest over \
         the sensitising side states). The linear model delay = intrinsic + resistance·CL + slope·Tin (section 4.4, eqs 4.19 and 4.20) \
         is fitted by least squares to the solver's delays over the kit's seven slews and seven loads up to the arc's max_capacitance, \
         the slowest side state at each point as in the Liberty. Residuals are the model's against those delays; the last column \
         counts points past 5% or 2 ps.\n"
    )?;
    writeln!(text, "{run}")?;
    writeln!(text, "| cell | pin | output | corner | Reff (kΩ) | intrinsic (ns) | resistance (ns/pF) | slope | worst residual (ps) | worst (%) | median (ps) | past 5% or 2 ps |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    for (c, cell) in first.cells.iter().enumerate() {
        for (a, arc) in cell.arcs.iter().enumerate() {
            for corner in &fit.corners {
                let arc_here = &corner.cells[c].arcs[a];
                let r = &arc_here.linear.residuals;
                writeln!(
                    text,
                    "| {} | {} | {} | {} | {:.3} | {:.5} | {:.3} | {:.3} | {:+.2} | {:+.1} | {:.2} | {} of {} |",
                    short_name(&cell.name),
                    arc.pin,
                    arc.output_edge.name(),
                    corner.corner.name,
                    arc_here.drive.reff * 1e-3,
                    arc_here.linear.intrinsic,
                    arc_here.linear.resistance,
                    arc_here.linear.slope,
                    r.worst_ps,
                    r.worst_percent,
                    r.median_ps,
                    r.past_bound,
                    r.points
                )?;
            }
        }
    }

    // twins
    if let Some(other) = other {
        writeln!(text, "\n## hd beside hdll\n")?;
        writeln!(text, "Mean arc Reff per output edge and mean p and CD over a cell's inputs.\n")?;
        writeln!(text, "{run}")?;
        text.push_str(&twin_paragraph(fit, other)?);
    }

    // cross-checks
    writeln!(text, "\n## Cross-checks against ngspice\n")?;
    writeln!(
        text,
        "One point of each kind of figure, run in ngspice on the plain netlists at each corner (the linear model against our solver \
         off its grid). IDSAT from an operating point; inv_1's delay at {CHECK_FANOUT:.0} times its input capacitance with a step \
         (ngspice: a 1 fs edge) and with the matched ramp; CD from the charge that a slow ramp on the output draws with the inputs held.\n"
    )?;
    writeln!(text, "{run}")?;
    writeln!(text, "| corner | figure | ours | ngspice | error | bound | met |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    for corner in &fit.corners {
        let (linear, others): (Vec<&CrossCheck>, Vec<&CrossCheck>) = corner.checks.iter().partition(|c| c.what.starts_with(LINEAR_CHECK));
        for check in others {
            writeln!(
                text,
                "| {} | {} | {:.4} {} | {:.4} {} | {:+.2}% | {} | {} |",
                corner.corner.name,
                check.what,
                check.ours,
                check.unit,
                check.ngspice,
                check.unit,
                check.error_percent(),
                check.bound,
                if check.passed { "yes" } else { "no" }
            )?;
        }
        let missed = linear.iter().filter(|c| !c.passed).count();
        let worst = linear
            .iter()
            .max_by(|a, b| (a.ours - a.ngspice).abs().total_cmp(&(b.ours - b.ngspice).abs()))
            .map_or("none".to_string(), |c| format!("{:+.2} ps at {}", c.ours - c.ngspice, c.what.trim_start_matches(LINEAR_CHECK)));
        writeln!(
            text,
            "| {} | linear model off its grid, {} arcs; largest error {} | | | | the four neighbouring residuals plus 5% or 2 ps | {} |",
            corner.corner.name,
            linear.len(),
            worst,
            if missed == 0 { "yes".to_string() } else { format!("no ({missed})") }
        )?;
    }
    Ok(text)
}

const LINEAR_CHECK: &str = "linear model of ";

/// Drive and parasitic capacitance of the two libraries side by side, per corner, with no verdict.
pub fn twin_paragraph(fit: &LibraryFit, other: &LibraryFit) -> Result<String> {
    let mut text = String::new();
    let (hd, hdll) = if fit.lib == "hd" { (fit, other) } else { (other, fit) };
    writeln!(text, "| corner | cell | Reff fall hd / hdll (kΩ) | Reff rise hd / hdll (kΩ) | mean p hd / hdll | mean CD hd / hdll (fF) |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for (a, b) in hd.corners.iter().zip(&hdll.corners) {
        if a.corner.name != b.corner.name {
            bail!("the libraries were fitted at different corners ({} and {})", a.corner.name, b.corner.name);
        }
        for (cell_a, cell_b) in a.cells.iter().zip(&b.cells) {
            if short_name(&cell_a.name) != short_name(&cell_b.name) {
                bail!("the libraries' cells differ ({} and {})", cell_a.name, cell_b.name);
            }
            let reff = |cell: &CellFit, edge: Edge| {
                let values: Vec<f64> = cell.arcs.iter().filter(|arc| arc.output_edge == edge).map(|arc| arc.drive.reff).collect();
                values.iter().sum::<f64>() / values.len() as f64 * 1e-3
            };
            let mean = |cell: &CellFit, f: &dyn Fn(&PinFit) -> f64| cell.pins.iter().map(f).sum::<f64>() / cell.pins.len() as f64;
            writeln!(
                text,
                "| {} | {} | {:.3} / {:.3} | {:.3} / {:.3} | {:.3} / {:.3} | {:.3} / {:.3} |",
                a.corner.name,
                short_name(&cell_a.name),
                reff(cell_a, Edge::Fall),
                reff(cell_b, Edge::Fall),
                reff(cell_a, Edge::Rise),
                reff(cell_b, Edge::Rise),
                mean(cell_a, &|p| p.parasitic()),
                mean(cell_b, &|p| p.parasitic()),
                mean(cell_a, &|p| p.cd * 1e15),
                mean(cell_b, &|p| p.cd * 1e15)
            )?;
        }
    }
    writeln!(text)?;
    for (a, b) in hd.corners.iter().zip(&hdll.corners) {
        let share = |edge: Edge| -> f64 {
            let ratios: Vec<f64> = a
                .cells
                .iter()
                .zip(&b.cells)
                .flat_map(|(x, y)| x.arcs.iter().zip(&y.arcs).filter(|(u, _)| u.output_edge == edge).map(|(u, v)| v.drive.reff / u.drive.reff))
                .collect();
            (ratios.iter().sum::<f64>() / ratios.len() as f64 - 1.0) * 100.0
        };
        let p_share = {
            let ratios: Vec<f64> = a.cells.iter().zip(&b.cells).flat_map(|(x, y)| x.pins.iter().zip(&y.pins).map(|(u, v)| v.parasitic() / u.parasitic())).collect();
            (ratios.iter().sum::<f64>() / ratios.len() as f64 - 1.0) * 100.0
        };
        writeln!(
            text,
            "At {}, hdll's arc Reff is on average {} hd's for falling outputs and {} for rising ones, and its p is {} hd's. \
             gamma is {:.3} in hd and {:.3} in hdll.\n",
            a.corner.name,
            relation(share(Edge::Fall)),
            relation(share(Edge::Rise)),
            relation(p_share),
            a.gamma,
            b.gamma
        )?;
    }
    writeln!(text, "Which twin is faster per arc is left to `skreff compare`.")?;
    Ok(text)
}

/// "4.1% above" or "4.1% below".
pub fn relation(percent: f64) -> String {
    format!("{:.1}% {}", percent.abs(), if percent < 0.0 { "below" } else { "above" })
}

// RUN
pub fn parse_csv_gamma(text: &str) -> Option<f64> {
    text.lines().find(|l| l.contains(",library,") && l.contains(",gamma,")).and_then(|l| l.split(',').nth(7)).and_then(|v| v.parse().ok())
}

/// Fits every corner of a library, writes the CSV files; returns the fits.
pub fn fit_library(root: &Path, build: &Path, kit: &crate::cell::kit::Kit, lib: crate::cell::kit::Lib, corners: &[Corner], cells: &[String], say: &(dyn Fn(String) + Sync)) -> Result<LibraryFit> {
    let paths = characterise::Paths::new(root.to_path_buf(), build.to_path_buf());
    if !cells.contains(&lib.full_cell("inv_1")) {
        bail!("fit needs inv_1 among the cells: the 0.7 factor, gamma and the sizing pair come from it");
    }

    sweep_corners(&paths, kit, lib, corners, cells, say)?;
    let fits = each_corner(&paths, kit, lib, corners, "fit", &|session| fit_corner(session, cells, say))?;
    for fit in &fits {
        let path = csv_path(build, lib.name(), &fit.corner.name);
        fs::create_dir_all(path.parent().unwrap())?;
        crate::files::write_atomic(&path, csv(fit)?.as_bytes())?;
        say(format!("wrote {}", path.display()));
    }
    Ok(LibraryFit { lib: lib.name().to_string(), corners: fits })
}

/// One piece of work per corner of a library, the corners in parallel.
pub fn each_corner<T: Send>(paths: &characterise::Paths, kit: &crate::cell::kit::Kit, lib: crate::cell::kit::Lib, corners: &[Corner], what: &str, work: &(dyn Fn(&Session) -> Result<T> + Sync)) -> Result<Vec<T>> {
    corners
        .par_iter()
        .map(|corner| {
            let session = Session::new(kit.clone(), lib, corner.clone(), paths.clone())?;
            work(&session).with_context(|| format!("{what} of {} at {}", lib.name(), corner.name))
        })
        .collect()
}

/// Tables of the cells' devices at every corner, one sweep per process with all its
/// temperatures, so that no two sweeps share a run folder.
pub fn sweep_corners(paths: &characterise::Paths, kit: &crate::cell::kit::Kit, lib: crate::cell::kit::Lib, corners: &[Corner], cells: &[String], say: &(dyn Fn(String) + Sync)) -> Result<()> {
    let root = paths.root.as_path();
    let devices = characterise::cell_devices(kit, lib, cells, paths, &mut |line| say(line))?;
    let mut by_process: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for corner in corners {
        by_process.entry(corner.process.clone()).or_default().push(corner.temp);
    }
    for (process, temps) in &by_process {
        let request = sweep::SweepRequest {
            root,
            kit,
            process,
            jobs: temps.iter().map(|&t| sweep::Job { temp: t, devices: devices.clone() }).collect(),
            tables: &paths.tables(),
            run_folder: &paths.sweep_run(process),
        };
        for path in sweep::sweep(&request)? {
            say(format!("swept {}", path.display()));
        }
    }
    Ok(())
}
