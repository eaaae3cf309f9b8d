pub mod characterise;
pub mod driver;
pub mod matched;
pub mod measure;
pub mod refine;

use anyhow::{Context, Result, bail};
use nalgebra::{DMatrix, DVector};
use std::collections::HashMap;
use std::sync::Arc;
use std::sync::atomic::{AtomicU64, Ordering};

use crate::cell::netlist::{Geometry, Polarity, Subckt};
use crate::tables::table::DeviceTable;

pub type TableSet = HashMap<String, Arc<DeviceTable>>;

pub const RAILS: [&str; 4] = ["VPWR", "VPB", "VGND", "VNB"];

// LIMITS
pub const MAX_NEWTON: usize = 30;
pub const MAX_HALVINGS: usize = 8;
pub const MAX_STEPS: usize = 200_000;
pub const GMIN_START: f64 = 1e-3;
pub const GMIN: f64 = 1e-12;
pub const MAX_EXCESS: f64 = 0.2;
/// ngspice's default gmin, which BSIM4 puts across every drain and source junction. The
/// tables are swept at gmin 1e-18 and hold the junctions alone, while ngspice and signoff
/// simulate the cells at the default, where it sets the level of a floating stack node (hd
/// o21ai_1's pfet stack with A1 high and A2 low) and with it the end of the output's edge.
pub const JUNCTION_GMIN: f64 = 1e-12;
const ABSOLUTE_VOLTAGE: f64 = 1e-6;
const RELATIVE_VOLTAGE: f64 = 1e-3;
const RESIDUAL_CURRENT: f64 = 1e-12;
const RESIDUAL_CHARGE: f64 = 1e-22;
const NEWTON_STEP_LIMIT: f64 = 0.3;
const STEP_FIRST: f64 = 10e-15;

/// Voltage of a driven node against time. A ramp of zero duration is an ideal step, which
/// takes its final level at `start`. A piecewise-linear edge holds its first level before its
/// first point and its last level after its last; its times rise strictly.
#[derive(Clone, Debug, PartialEq)]
pub enum Waveform {
    Dc(f64),
    Ramp { start: f64, duration: f64, from: f64, to: f64 },
    Pwl(Vec<(f64, f64)>),
}

impl Waveform {
    pub fn at(&self, time: f64) -> f64 {
        match *self {
            Waveform::Dc(value) => value,
            Waveform::Ramp { start, duration, from, to } => {
                if duration <= 0.0 {
                    return if time >= start { to } else { from };
                }
                let share = ((time - start) / duration).clamp(0.0, 1.0);
                from + (to - from) * share
            }
            Waveform::Pwl(ref points) => pwl_at(points, time),
        }
    }

    /// First and last time at which the drive moves.
    pub fn span(&self) -> Option<(f64, f64)> {
        match *self {
            Waveform::Dc(_) => None,
            Waveform::Ramp { start, duration, .. } => Some((start, start + duration)),
            Waveform::Pwl(ref points) => Some((points.first()?.0, points.last()?.0)),
        }
    }

    /// Level just before `time`: differs from `at` only at the instant of a step.
    pub fn before(&self, time: f64) -> f64 {
        match *self {
            Waveform::Ramp { start, duration, from, .. } if duration <= 0.0 && time <= start => from,
            _ => self.at(time),
        }
    }

    fn corners(&self) -> Vec<f64> {
        match *self {
            Waveform::Dc(_) => Vec::new(),
            Waveform::Ramp { start, duration, .. } => vec![start, start + duration],
            Waveform::Pwl(ref points) => points.iter().map(|p| p.0).collect(),
        }
    }

    fn step_time(&self) -> Option<f64> {
        match *self {
            Waveform::Ramp { start, duration, from, to } if duration <= 0.0 && from != to => Some(start),
            _ => None,
        }
    }
}

/// Level of a piecewise-linear drive at `time`, held flat outside its points.
fn pwl_at(points: &[(f64, f64)], time: f64) -> f64 {
    let Some(&(first_time, first_level)) = points.first() else { return 0.0 };
    if time <= first_time {
        return first_level;
    }
    let after = points.partition_point(|p| p.0 <= time);
    if after >= points.len() {
        return points[points.len() - 1].1;
    }
    let (a, b) = (points[after - 1], points[after]);
    a.1 + (b.1 - a.1) * (time - a.0) / (b.0 - a.0)
}

/// Which side of a driven step a system is evaluated on.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Side {
    Before,
    After,
}

/// A node voltage or current that is not finite; the transient stops on it at once.
#[derive(Debug)]
pub struct NonFinite(pub String);

impl std::fmt::Display for NonFinite {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for NonFinite {}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Node {
    Fixed(usize),
    Unknown(usize),
}

#[derive(Clone, Debug)]
struct Instance {
    table: Arc<DeviceTable>,
    polarity: Polarity,
    multiplier: f64,
    terminals: [Node; 4],
    junctions: Option<Junctions>,
}

/// Junction area (um^2) and sidewall beyond W (um) of the drain and the source as the netlist
/// writes them. Each stays with its own terminal whichever way the device is turned.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Junctions {
    pub drain: (f64, f64),
    pub source: (f64, f64),
}

impl Junctions {
    pub fn of(device: &crate::cell::netlist::Mosfet) -> Option<Junctions> {
        let geometry = device.geometry?;
        let width = device.key.w;
        Some(Junctions {
            drain: (geometry.ad, Geometry::sidewall(geometry.pd, width)),
            source: (geometry.r#as, Geometry::sidewall(geometry.ps, width)),
        })
    }
}

/// A wiring capacitor. One whose ends are both driven still counts in a driven node's charge.
#[derive(Clone, Copy, Debug)]
struct Linear {
    a: Node,
    b: Node,
    value: f64,
}

/// Terminal currents and charges of one device with their derivatives, with the device
/// turned so that its drain is the higher terminal: entries in drain, gate, source, bulk
/// order, and `position[t]` the entry of netlist terminal t (D, G, S, B).
#[derive(Clone, Copy, Debug, Default)]
pub struct Stamp {
    pub current: [f64; 4],
    pub charge: [f64; 4],
    pub d_current: [[f64; 4]; 4],
    pub d_charge: [[f64; 4]; 4],
    pub excess: f64,
    pub position: [usize; 4],
}

const D: usize = 0;
const G: usize = 1;
const S: usize = 2;
const B: usize = 3;

/// One device at terminal voltages v (D, G, S, B), from its table.
pub fn evaluate(table: &DeviceTable, polarity: Polarity, multiplier: f64, v: [f64; 4]) -> Result<Stamp> {
    let mut stamp = Stamp::default();
    evaluate_into(table, polarity, multiplier, None, v, &mut stamp)?;
    Ok(stamp)
}

/// The same for an instance with drawn junctions, whose area and sidewall terms take the
/// place of the table's no-geometry junction current and add to its junction charge.
pub fn evaluate_with_junctions(table: &DeviceTable, polarity: Polarity, multiplier: f64, junctions: &Junctions, v: [f64; 4]) -> Result<Stamp> {
    let mut stamp = Stamp::default();
    evaluate_into(table, polarity, multiplier, Some(junctions), v, &mut stamp)?;
    Ok(stamp)
}

/// The same into a stamp that the caller keeps, so that nothing is copied out.
#[inline]
fn evaluate_into(table: &DeviceTable, polarity: Polarity, multiplier: f64, junctions: Option<&Junctions>, v: [f64; 4], stamp: &mut Stamp) -> Result<()> {
    let sign = match polarity {
        Polarity::N => 1.0,
        Polarity::P => -1.0,
    };
    let w = v.map(|x| sign * x);

    // symmetric device: the lower terminal is the source
    let (drain, source) = if w[D] >= w[S] { (D, S) } else { (S, D) };
    let vgs = w[G] - w[source];
    let vds = w[drain] - w[source];
    let vsb = w[source] - w[B];
    let sample = table.sample(vgs, vds, vsb)?;

    // entries in the turned order: drain, gate, source, bulk
    let mut position = [D, G, S, B];
    position[drain] = D;
    position[source] = S;
    *stamp = Stamp { excess: sample.excess, position, ..Stamp::default() };

    let id = partials(&sample.id);
    stamp.current[D] = sign * multiplier * sample.id.value;
    stamp.current[S] = -sign * multiplier * sample.id.value;
    for k in 0..4 {
        stamp.d_current[D][k] = multiplier * id[k];
        stamp.d_current[S][k] = -multiplier * id[k];
    }

    // junction currents, each a function of its own terminal's voltage to bulk, with gmin
    let Some(junctions) = junctions else {
        for (terminal, voltage) in [(D, w[drain] - w[B]), (S, w[source] - w[B])] {
            let (current, slope) = table.junction.sample(voltage);
            stamp_junction(stamp, terminal, sign, multiplier, (current + JUNCTION_GMIN * voltage, slope + JUNCTION_GMIN), (0.0, 0.0));
        }
        return stamp_charges(stamp, &sample, sign, multiplier);
    };

    // drawn junctions, on the terminals as the netlist writes them
    for (written, (area, sidewall)) in [(D, junctions.drain), (S, junctions.source)] {
        let voltage = w[written] - w[B];
        let terms = table.geometry.terms(area, sidewall, voltage);
        let current = (terms.current + JUNCTION_GMIN * voltage, terms.d_current + JUNCTION_GMIN);
        stamp_junction(stamp, position[written], sign, multiplier, current, (terms.charge, terms.d_charge));
    }
    stamp_charges(stamp, &sample, sign, multiplier)
}

/// Partial derivatives of a lookup in the turned order: drain, gate, source, bulk.
#[inline]
fn partials(l: &crate::tables::table::Lookup) -> [f64; 4] {
    [l.d_vds, l.d_vgs, -l.d_vgs - l.d_vds + l.d_vsb, -l.d_vsb]
}

/// A two-terminal junction from entry `terminal` to the bulk: current and charge with their
/// slopes in the terminal's mirrored voltage to bulk.
#[inline]
fn stamp_junction(stamp: &mut Stamp, terminal: usize, sign: f64, multiplier: f64, current: (f64, f64), charge: (f64, f64)) {
    let branch = |values: &mut [f64; 4], slopes: &mut [[f64; 4]; 4], (value, slope): (f64, f64)| {
        values[terminal] += sign * multiplier * value;
        values[B] -= sign * multiplier * value;
        slopes[terminal][terminal] += multiplier * slope;
        slopes[terminal][B] -= multiplier * slope;
        slopes[B][terminal] -= multiplier * slope;
        slopes[B][B] += multiplier * slope;
    };
    branch(&mut stamp.current, &mut stamp.d_current, current);
    branch(&mut stamp.charge, &mut stamp.d_charge, charge);
}

/// The intrinsic and extrinsic charges of the table, which the junction terms add to.
#[inline]
fn stamp_charges(stamp: &mut Stamp, sample: &crate::tables::table::DeviceSample, sign: f64, multiplier: f64) -> Result<()> {

    let charges = [(G, &sample.qg), (D, &sample.qd), (S, &sample.qs)];
    for (terminal, lookup) in charges {
        let d = partials(lookup);
        stamp.charge[terminal] += sign * multiplier * lookup.value;
        stamp.charge[B] -= sign * multiplier * lookup.value;
        for k in 0..4 {
            stamp.d_charge[terminal][k] += multiplier * d[k];
            stamp.d_charge[B][k] -= multiplier * d[k];
        }
    }
    Ok(())
}

// WORK COUNTS
/// Work of one or more transients and of the DC points that they solved.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Work {
    pub runs: u64,
    pub steps: u64,
    pub rejected: u64,
    pub newton: u64,
    pub evaluations: u64, // device evaluations
}

impl Work {
    pub fn add(&mut self, other: &Work) {
        self.runs += other.runs;
        self.steps += other.steps;
        self.rejected += other.rejected;
        self.newton += other.newton;
        self.evaluations += other.evaluations;
    }
}

static TOTAL: [AtomicU64; 5] = [const { AtomicU64::new(0) }; 5];

/// Work of every transient and DC point that this process has finished.
pub fn total_work() -> Work {
    let read = |k: usize| TOTAL[k].load(Ordering::Relaxed);
    Work { runs: read(0), steps: read(1), rejected: read(2), newton: read(3), evaluations: read(4) }
}

fn record(work: &Work) {
    for (k, value) in [work.runs, work.steps, work.rejected, work.newton, work.evaluations].into_iter().enumerate() {
        TOTAL[k].fetch_add(value, Ordering::Relaxed);
    }
}

/// A count that a shared reference can raise.
#[derive(Debug, Default)]
struct Counter(AtomicU64);

impl Counter {
    fn add(&self, value: usize) {
        self.0.fetch_add(value as u64, Ordering::Relaxed);
    }

    fn get(&self) -> u64 {
        self.0.load(Ordering::Relaxed)
    }
}

impl Clone for Counter {
    fn clone(&self) -> Counter {
        Counter(AtomicU64::new(self.get()))
    }
}

/// A cell with its rails, driven inputs and loads, ready to solve.
#[derive(Clone, Debug)]
pub struct Circuit {
    pub unknowns: Vec<String>,
    pub fixed: Vec<(String, Waveform)>,
    load: Vec<f64>,
    devices: Vec<Instance>,
    capacitors: Vec<Linear>,
    newton: Counter,
    evaluations: Counter,
}

/// Node charges and currents of the unknowns, with their Jacobians.
struct System {
    charge: DVector<f64>,
    current: DVector<f64>,
    d_charge: DMatrix<f64>,
    d_current: DMatrix<f64>,
    excess: f64,
}

impl System {
    fn zeros(n: usize) -> System {
        System { charge: DVector::zeros(n), current: DVector::zeros(n), d_charge: DMatrix::zeros(n, n), d_current: DMatrix::zeros(n, n), excess: 0.0 }
    }
}

/// Buffers of one transient's Newton iterations.
struct Scratch {
    jacobian: DMatrix<f64>,
    delta: DVector<f64>,
    trial: System,
}

impl Circuit {
    /// `drive` gives every input port a waveform, and may drive other ports too; `loads` puts
    /// a capacitance (F) on a node.
    pub fn new(cell: &Subckt, tables: &TableSet, vdd: f64, drive: &[(String, Waveform)], loads: &[(String, f64)]) -> Result<Circuit> {
        for (name, waveform) in drive {
            if let Waveform::Pwl(points) = waveform {
                let finite = points.iter().all(|p| p.0.is_finite() && p.1.is_finite());
                if points.len() < 2 || !finite || points.windows(2).any(|w| w[1].0 <= w[0].0) {
                    bail!("{}: the drive of {} is no piecewise-linear edge of finite points in rising time", cell.name, name);
                }
            }
        }
        let mut fixed: Vec<(String, Waveform)> = Vec::new();
        for rail in RAILS {
            let level = if rail == "VPWR" || rail == "VPB" { vdd } else { 0.0 };
            fixed.push((rail.to_string(), Waveform::Dc(level)));
        }
        for input in cell.inputs() {
            let waveform = drive
                .iter()
                .find(|(name, _)| *name == input)
                .map(|(_, w)| w.clone())
                .with_context(|| format!("{}: input {} has no drive", cell.name, input))?;
            fixed.push((input, waveform));
        }
        for (name, waveform) in drive {
            if fixed.iter().any(|(n, _)| n == name) {
                continue;
            }
            if !cell.ports.contains(name) {
                bail!("{}: {} is not a port of the cell", cell.name, name);
            }
            fixed.push((name.clone(), waveform.clone()));
        }

        let mut unknowns: Vec<String> = cell.outputs();
        unknowns.extend(cell.internal_nodes());
        unknowns.retain(|node| !fixed.iter().any(|(n, _)| n == node));
        let mut load = vec![0.0; unknowns.len()];
        for (name, capacitance) in loads {
            let index = unknowns
                .iter()
                .position(|n| n == name)
                .with_context(|| format!("{}: no node {} to load", cell.name, name))?;
            load[index] += capacitance;
        }

        let node = |name: &str| -> Result<Node> {
            if let Some(i) = fixed.iter().position(|(n, _)| n == name) {
                return Ok(Node::Fixed(i));
            }
            if let Some(i) = unknowns.iter().position(|n| n == name) {
                return Ok(Node::Unknown(i));
            }
            bail!("{}: node {} is neither driven nor solved", cell.name, name)
        };
        let mut devices = Vec::new();
        for device in &cell.devices {
            let id = device.key.id();
            let table = tables
                .get(&id)
                .with_context(|| format!("{}: no table for {}", cell.name, id))?
                .clone();
            devices.push(Instance {
                table,
                polarity: device.key.polarity(),
                multiplier: device.m,
                terminals: [node(&device.drain)?, node(&device.gate)?, node(&device.source)?, node(&device.bulk)?],
                junctions: Junctions::of(device),
            });
        }
        let capacitors = cell
            .capacitors
            .iter()
            .map(|capacitor| Ok(Linear { a: node(&capacitor.a)?, b: node(&capacitor.b)?, value: capacitor.value }))
            .collect::<Result<Vec<_>>>()?;
        Ok(Circuit { unknowns, fixed, load, devices, capacitors, newton: Counter::default(), evaluations: Counter::default() })
    }

    pub fn unknown(&self, name: &str) -> Result<usize> {
        self.unknowns
            .iter()
            .position(|n| n == name)
            .with_context(|| format!("no solved node {name}"))
    }

    fn breakpoints(&self) -> Vec<f64> {
        let mut times: Vec<f64> = self.fixed.iter().flat_map(|(_, w)| w.corners()).collect();
        times.sort_by(|a, b| a.partial_cmp(b).unwrap());
        times.dedup();
        times
    }

    fn voltage(&self, node: Node, x: &DVector<f64>, time: f64, side: Side) -> f64 {
        match (node, side) {
            (Node::Fixed(i), Side::After) => self.fixed[i].1.at(time),
            (Node::Fixed(i), Side::Before) => self.fixed[i].1.before(time),
            (Node::Unknown(i), _) => x[i],
        }
    }

    fn system(&self, x: &DVector<f64>, time: f64, gmin: f64) -> Result<System> {
        self.system_anchored(x, time, Side::After, gmin, None)
    }

    /// Node charges and currents with gmin from every solved node to ground, or to `anchor`.
    /// A voltage, charge or current that is not finite is a `NonFinite` error.
    fn system_anchored(&self, x: &DVector<f64>, time: f64, side: Side, gmin: f64, anchor: Option<&DVector<f64>>) -> Result<System> {
        let mut system = System::zeros(self.unknowns.len());
        self.fill(x, time, side, gmin, anchor, &mut system)?;
        Ok(system)
    }

    /// The same into a system of the right size, so that a Newton step allocates nothing.
    fn fill(&self, x: &DVector<f64>, time: f64, side: Side, gmin: f64, anchor: Option<&DVector<f64>>, system: &mut System) -> Result<()> {
        if let Some(i) = x.iter().position(|v| !v.is_finite()) {
            return Err(NonFinite(format!("node {} is at {} V", self.unknowns[i], x[i])).into());
        }
        let n = self.unknowns.len();
        system.charge.fill(0.0);
        system.current.fill(0.0);
        system.d_charge.fill(0.0);
        system.d_current.fill(0.0);
        system.excess = 0.0;
        for i in 0..n {
            system.charge[i] = self.load[i] * x[i];
            system.d_charge[(i, i)] = self.load[i];
            system.current[i] = gmin * (x[i] - anchor.map_or(0.0, |a| a[i]));
            system.d_current[(i, i)] = gmin;
        }
        self.evaluations.add(self.devices.len());
        let mut stamp = Stamp::default();
        for device in &self.devices {
            let v = device.terminals.map(|t| self.voltage(t, x, time, side));
            evaluate_into(&device.table, device.polarity, device.multiplier, device.junctions.as_ref(), v, &mut stamp).map_err(|e| NonFinite(format!("{e:#}")))?;
            system.excess = system.excess.max(stamp.excess);
            for (a, terminal) in device.terminals.iter().enumerate() {
                let Node::Unknown(row) = *terminal else { continue };
                let p = stamp.position[a];
                system.current[row] += stamp.current[p];
                system.charge[row] += stamp.charge[p];
                for (b, other) in device.terminals.iter().enumerate() {
                    let Node::Unknown(column) = *other else { continue };
                    let q = stamp.position[b];
                    system.d_current[(row, column)] += stamp.d_current[p][q];
                    system.d_charge[(row, column)] += stamp.d_charge[p][q];
                }
            }
        }
        for capacitor in &self.capacitors {
            let across = self.voltage(capacitor.a, x, time, side) - self.voltage(capacitor.b, x, time, side);
            for (end, other, sign) in [(capacitor.a, capacitor.b, 1.0), (capacitor.b, capacitor.a, -1.0)] {
                let Node::Unknown(row) = end else { continue };
                system.charge[row] += sign * capacitor.value * across;
                system.d_charge[(row, row)] += capacitor.value;
                if let Node::Unknown(column) = other {
                    system.d_charge[(row, column)] -= capacitor.value;
                }
            }
        }
        let finite = |m: &[f64]| m.iter().all(|v| v.is_finite());
        if !(finite(system.charge.as_slice()) && finite(system.current.as_slice()) && finite(system.d_charge.as_slice()) && finite(system.d_current.as_slice())) {
            return Err(NonFinite(format!("a node charge or current is not finite ({})", self.describe(x))).into());
        }
        Ok(())
    }

    /// Total device and wiring charge on a node (driven or solved), as the node's source sees it.
    pub fn node_charge(&self, name: &str, x: &DVector<f64>, time: f64) -> Result<f64> {
        let target = if let Some(i) = self.fixed.iter().position(|(n, _)| n == name) {
            Node::Fixed(i)
        } else {
            Node::Unknown(self.unknown(name)?)
        };
        let mut total = 0.0;
        self.evaluations.add(self.devices.len());
        for device in &self.devices {
            let v = device.terminals.map(|t| self.voltage(t, x, time, Side::After));
            let mut stamp = Stamp::default();
            evaluate_into(&device.table, device.polarity, device.multiplier, device.junctions.as_ref(), v, &mut stamp)?;
            for (a, terminal) in device.terminals.iter().enumerate() {
                if *terminal == target {
                    total += stamp.charge[stamp.position[a]];
                }
            }
        }
        for capacitor in &self.capacitors {
            let across = self.voltage(capacitor.a, x, time, Side::After) - self.voltage(capacitor.b, x, time, Side::After);
            if capacitor.a == target {
                total += capacitor.value * across;
            }
            if capacitor.b == target {
                total -= capacitor.value * across;
            }
        }
        Ok(total)
    }

    /// Farthest distance past the table grid of any device lookup at one point, volts.
    pub fn excess(&self, x: &DVector<f64>, time: f64) -> Result<f64> {
        Ok(self.system(x, time, GMIN)?.excess)
    }

    /// Charges and DC currents of the solved nodes at one point, gmin included.
    pub fn node_totals(&self, x: &DVector<f64>, time: f64) -> Result<(DVector<f64>, DVector<f64>)> {
        let system = self.system(x, time, GMIN)?;
        Ok((system.charge, system.current))
    }

    /// Jacobians of the solved nodes' charges and currents at one point, gmin included:
    /// (d charge / d voltage, d current / d voltage).
    pub fn jacobians(&self, x: &DVector<f64>, time: f64) -> Result<(DMatrix<f64>, DMatrix<f64>)> {
        let system = self.system(x, time, GMIN)?;
        Ok((system.d_charge, system.d_current))
    }

    /// The same with the drive just before a step at `time`.
    pub fn node_totals_before(&self, x: &DVector<f64>, time: f64) -> Result<(DVector<f64>, DVector<f64>)> {
        let system = self.system_anchored(x, time, Side::Before, GMIN, None)?;
        Ok((system.charge, system.current))
    }

    fn describe(&self, x: &DVector<f64>) -> String {
        self.unknowns
            .iter()
            .zip(x.iter())
            .map(|(n, v)| format!("{n}={v:.4} V"))
            .collect::<Vec<_>>()
            .join(", ")
    }

    // DC
    /// Operating point at `time`, by Newton from the logic levels in `guess`, with the drive
    /// just before any step at that time. Stepping gmin from 1e-3 S down holds the nodes to
    /// the guess, not to ground: a pfet stack held near 0 V by 1 mS sits far off the table
    /// grid and Newton wanders there.
    pub fn operating_point(&self, time: f64, guess: &[f64]) -> Result<DVector<f64>> {
        let (newton, evaluations) = (self.newton.get(), self.evaluations.get());
        let point = self.dc(time, guess);
        record(&Work { newton: self.newton.get() - newton, evaluations: self.evaluations.get() - evaluations, ..Work::default() });
        point
    }

    fn dc(&self, time: f64, guess: &[f64]) -> Result<DVector<f64>> {
        self.find_operating_point(time, guess).map_err(|error| {
            if error.is::<NonFinite>() { at_time(error, time) } else { error }
        })
    }

    fn find_operating_point(&self, time: f64, guess: &[f64]) -> Result<DVector<f64>> {
        let anchor = DVector::from_column_slice(guess);
        let mut x = anchor.clone();
        let mut gmin = GMIN_START;
        while gmin > GMIN * 1.000001 {
            x = self.newton_dc(x, time, gmin, Some(&anchor)).with_context(|| {
                format!("DC operating point did not converge at gmin {gmin:.0e} S")
            })?;
            gmin /= 10.0;
        }
        x = self
            .newton_dc(x, time, GMIN, None)
            .with_context(|| format!("DC operating point did not converge at gmin {GMIN:.0e} S"))?;
        let system = self.system_anchored(&x, time, Side::Before, GMIN, None)?;
        if system.excess > MAX_EXCESS {
            bail!("DC operating point leaves the table grid by {:.3} V ({})", system.excess, self.describe(&x));
        }
        Ok(x)
    }

    fn newton_dc(&self, mut x: DVector<f64>, time: f64, gmin: f64, anchor: Option<&DVector<f64>>) -> Result<DVector<f64>> {
        for _ in 0..MAX_NEWTON {
            self.newton.add(1);
            let system = self.system_anchored(&x, time, Side::Before, gmin, anchor)?;
            let delta = solve(&system.d_current, &(-&system.current))?;
            let step = damp(&delta);
            x += &step;
            let after = self.system_anchored(&x, time, Side::Before, gmin, anchor)?;
            if converged(&step, &x) && after.current.amax() < RESIDUAL_CURRENT {
                return Ok(x);
            }
        }
        bail!("no convergence in {} Newton iterations ({})", MAX_NEWTON, self.describe(&x))
    }

    // TRANSIENT
    /// Trapezoidal integration on charge from the DC point at time zero, until `done` says so.
    /// A driven step is a breakpoint: the node charges are held across it, the truncation
    /// history starts again after it and the jump itself is exempt from the voltage-step limit.
    pub fn transient(&self, guess: &[f64], settings: &Settings, done: &dyn Fn(f64, &DVector<f64>) -> bool) -> Result<Trace> {
        self.counted(|| {
            let start = self.dc(0.0, guess)?;
            self.integrate(start, settings, done)
        })
    }

    /// The same from a DC state at time zero that was found before, for example for another
    /// point of the same arc and side state: the load does not enter the DC point. A start
    /// whose residual currents are not below 1 pA on this circuit is refused.
    pub fn transient_from(&self, start: &DVector<f64>, settings: &Settings, done: &dyn Fn(f64, &DVector<f64>) -> bool) -> Result<Trace> {
        if start.len() != self.unknowns.len() {
            bail!("start state holds {} nodes, the circuit solves {}", start.len(), self.unknowns.len());
        }
        self.counted(|| self.integrate(start.clone(), settings, done))
    }

    fn counted(&self, run: impl FnOnce() -> Result<Trace>) -> Result<Trace> {
        let (newton, evaluations) = (self.newton.get(), self.evaluations.get());
        let mut trace = run()?;
        trace.work.runs = 1;
        trace.work.newton = self.newton.get() - newton;
        trace.work.evaluations = self.evaluations.get() - evaluations;
        record(&trace.work);
        Ok(trace)
    }

    fn integrate(&self, start: DVector<f64>, settings: &Settings, done: &dyn Fn(f64, &DVector<f64>) -> bool) -> Result<Trace> {
        let mut x = start;
        let mut time = 0.0;
        let mut now = self.system_anchored(&x, time, Side::Before, GMIN, None)?;
        if now.current.amax() >= RESIDUAL_CURRENT {
            bail!("the start state is not a DC point of the circuit ({})", self.describe(&x));
        }
        let n = self.unknowns.len();
        let mut scratch = Scratch { jacobian: DMatrix::zeros(n, n), delta: DVector::zeros(n), trial: System::zeros(n) };
        let mut trace = Trace { time: vec![0.0], values: vec![x.iter().copied().collect()], max_excess: now.excess, extrapolated: 0, work: Work::default() };
        let mut history: Vec<(f64, DVector<f64>)> = vec![(0.0, now.charge.clone())];
        let breakpoints = self.breakpoints();
        let mut steps: Vec<f64> = self.fixed.iter().filter_map(|(_, w)| w.step_time()).collect();
        steps.sort_by(f64::total_cmp);
        steps.dedup();
        let mut next_jump = 0;
        let mut previous: Vec<(f64, DVector<f64>)> = Vec::new(); // accepted points before x, oldest first
        let mut step = settings.first_step;
        if !(step > 0.0 && step.is_finite()) {
            bail!("first time step {step:e} s must be finite and above zero");
        }

        for _ in 0..MAX_STEPS {
            // driven step
            if next_jump < steps.len() && steps[next_jump] <= time {
                if steps[next_jump] < time {
                    bail!("step input at {:.3} ps was passed without a breakpoint", steps[next_jump] * 1e12);
                }
                next_jump += 1;
                x = self.jump(&x, &now, time).map_err(|e| at_time(e, time))?;
                now = self.system(&x, time, GMIN).map_err(|e| at_time(e, time))?;
                trace.time.push(time);
                trace.values.push(x.iter().copied().collect());
                trace.max_excess = trace.max_excess.max(now.excess);
                history = vec![(time, now.charge.clone())];
                previous.clear();
                step = settings.first_step;
            }

            if done(time, &x) {
                return Ok(trace);
            }

            // step limits
            let mut limit = settings.max_step;
            let mut gap = None;
            if let Some(next) = breakpoints.iter().find(|&&b| b > time * (1.0 + 1e-12) + 1e-18) {
                if self.input_moving(time) {
                    limit = limit.min(settings.ramp_step);
                }
                limit = limit.min(next - time);
                gap = Some(next - time);
            }
            let mut h = step.min(limit);
            // A step that would leave a sliver before the breakpoint takes half the gap, because
            // a step of attoseconds puts the charge residual below f64's rounding and Newton
            // can then never meet the 1 pA bound (hdll nand2_2 B at ss_n40C_1v60).
            if let Some(gap) = gap
                && h < gap
                && gap < 2.0 * h
            {
                h = 0.5 * gap;
            }
            let to_breakpoint = h < step && gap.is_some_and(|gap| h == gap || h == 0.5 * gap);

            let mut halvings = 0;
            let accepted = loop {
                match self.trapezoidal_step(&now, time, h, &mut scratch, predict(&x, time, &previous, h)) {
                    Ok(next) => {
                        let swing = next.iter().zip(x.iter()).fold(0.0f64, |worst, (a, b)| worst.max((a - b).abs()));
                        let error = local_error(&history, time + h, &scratch.trial.charge, &scratch.trial.d_charge);
                        let ratio = (error / settings.voltage_tolerance).max(swing / settings.max_voltage_step);
                        if ratio <= 1.0 {
                            break (next, ratio);
                        }
                        h *= (0.9 / ratio.cbrt()).clamp(0.1, 0.5);
                    }
                    Err(error) if error.is::<NonFinite>() => return Err(at_time(error, time + h)),
                    Err(_) => h *= 0.5,
                }
                trace.work.rejected += 1;
                halvings += 1;
                if halvings > MAX_HALVINGS {
                    bail!(
                        "step at {:.3} ps cut {} times without convergence ({})",
                        time * 1e12,
                        MAX_HALVINGS,
                        self.describe(&x)
                    );
                }
            };
            let (next, ratio) = accepted;

            if previous.len() == 2 {
                previous.remove(0);
            }
            previous.push((time, std::mem::replace(&mut x, next)));
            time += h;
            if let Some(&jump) = steps.get(next_jump) {
                if (time - jump).abs() <= 1e-9 * h {
                    time = jump;
                }
            }
            std::mem::swap(&mut now, &mut scratch.trial);
            if now.excess > MAX_EXCESS {
                bail!("solution leaves the table grid by {:.3} V at {:.3} ps ({})", now.excess, time * 1e12, self.describe(&x));
            }
            if now.excess > 0.0 {
                trace.extrapolated += 1;
            }
            trace.max_excess = trace.max_excess.max(now.excess);
            if history.len() == 4 {
                let mut oldest = history.remove(0);
                oldest.0 = time;
                oldest.1.copy_from(&now.charge);
                history.push(oldest);
            } else {
                history.push((time, now.charge.clone()));
            }
            trace.work.steps += 1;
            trace.time.push(time);
            trace.values.push(x.iter().copied().collect());
            // a step cut short only by a breakpoint says nothing about the next one
            if !(to_breakpoint && halvings == 0) {
                step = h * (0.9 / ratio.max(1e-3).cbrt()).clamp(0.5, 2.0);
            }
        }
        bail!("transient hit {} steps at {:.3} ps ({})", MAX_STEPS, time * 1e12, self.describe(&x))
    }

    /// One trapezoidal step of `h` from the DC point `x` at time zero, with Newton started at
    /// `start`: the node voltages at `h`.
    pub fn first_step(&self, x: &DVector<f64>, h: f64, start: &DVector<f64>) -> Result<DVector<f64>> {
        let n = self.unknowns.len();
        if x.len() != n || start.len() != n {
            bail!("a step of {} nodes from {} and {} values", n, x.len(), start.len());
        }
        let now = self.system_anchored(x, 0.0, Side::Before, GMIN, None)?;
        let mut scratch = Scratch { jacobian: DMatrix::zeros(n, n), delta: DVector::zeros(n), trial: System::zeros(n) };
        self.trapezoidal_step(&now, 0.0, h, &mut scratch, start.clone())
    }

    /// Node voltages just after the driven steps at `time`: Newton on Q(x, after) = Q(before),
    /// with no current flowing during the jump.
    fn jump(&self, x: &DVector<f64>, before: &System, time: f64) -> Result<DVector<f64>> {
        let mut guess = x.clone();
        for _ in 0..MAX_NEWTON {
            self.newton.add(1);
            let system = self.system(&guess, time, GMIN)?;
            let residual = &system.charge - &before.charge;
            let delta = solve(&system.d_charge, &(-&residual))?;
            let step = damp(&delta);
            guess += &step;
            if converged(&step, &guess) {
                let system = self.system(&guess, time, GMIN)?;
                if (&system.charge - &before.charge).amax() < RESIDUAL_CHARGE {
                    return Ok(guess);
                }
            }
        }
        bail!("charge-conserving jump did not converge in {} Newton iterations ({})", MAX_NEWTON, self.describe(&guess))
    }

    fn input_moving(&self, time: f64) -> bool {
        self.fixed.iter().any(|(_, w)| match *w {
            Waveform::Ramp { start, duration, .. } => time >= start - 1e-18 && time < start + duration,
            Waveform::Pwl(ref points) => match (points.first(), points.last()) {
                (Some(first), Some(last)) => time >= first.0 - 1e-18 && time < last.0,
                _ => false,
            },
            Waveform::Dc(_) => false,
        })
    }

    /// One step up to the left limit of `time + h`: a step of the drive that falls there is
    /// the jump's, taken after the step is accepted. The system at the new point is left in
    /// `scratch.trial`.
    fn trapezoidal_step(&self, now: &System, time: f64, h: f64, scratch: &mut Scratch, mut guess: DVector<f64>) -> Result<DVector<f64>> {
        let next_time = time + h;
        let half = h / 2.0;
        let residual = |trial: &System, i: usize| (trial.charge[i] - now.charge[i]) + (trial.current[i] + now.current[i]) * half;

        // the system at each new guess serves both the convergence check and the next iteration
        self.fill(&guess, next_time, Side::Before, GMIN, None, &mut scratch.trial)?;
        for iteration in 0..MAX_NEWTON {
            self.newton.add(1);
            let trial = &scratch.trial;
            for i in 0..guess.len() {
                scratch.delta[i] = -residual(trial, i);
            }
            for (entry, (charge, current)) in scratch.jacobian.iter_mut().zip(trial.d_charge.iter().zip(trial.d_current.iter())) {
                *entry = charge + current * half;
            }
            solve_in_place(&mut scratch.jacobian, &mut scratch.delta)?;
            damp_in_place(&mut scratch.delta);
            guess += &scratch.delta;
            let close = converged(&scratch.delta, &guess);
            if !close && iteration + 1 == MAX_NEWTON {
                break;
            }
            self.fill(&guess, next_time, Side::Before, GMIN, None, &mut scratch.trial)?;
            if close {
                let worst = (0..guess.len()).fold(0.0f64, |worst, i| worst.max(residual(&scratch.trial, i).abs()));
                if worst * 2.0 / h < RESIDUAL_CURRENT {
                    return Ok(guess);
                }
            }
        }
        bail!("Newton did not converge")
    }
}

/// Newton's start for a step of `h`: on the parabola through the last three accepted
/// points, or the line through two, or the last point after a start or a jump.
fn predict(x: &DVector<f64>, time: f64, previous: &[(f64, DVector<f64>)], h: f64) -> DVector<f64> {
    let target = time + h;
    let mut guess = x.clone();
    match previous {
        [(t1, x1)] => {
            let share = (target - time) / (time - t1);
            for (value, (current, earlier)) in guess.iter_mut().zip(x.iter().zip(x1.iter())) {
                *value = current + (current - earlier) * share;
            }
        }
        [.., (t2, x2), (t1, x1)] => {
            // Lagrange weights at the target
            let w0 = (target - t1) * (target - t2) / ((time - t1) * (time - t2));
            let w1 = (target - time) * (target - t2) / ((t1 - time) * (t1 - t2));
            let w2 = (target - time) * (target - t1) / ((t2 - time) * (t2 - t1));
            for (k, value) in guess.iter_mut().enumerate() {
                *value = w0 * x[k] + w1 * x1[k] + w2 * x2[k];
            }
        }
        [] => {}
    }
    guess
}

fn at_time(error: anyhow::Error, time: f64) -> anyhow::Error {
    error.context(format!("at {:.3} ps", time * 1e12))
}

fn solve(matrix: &DMatrix<f64>, rhs: &DVector<f64>) -> Result<DVector<f64>> {
    let mut factors = matrix.clone();
    let mut solution = rhs.clone();
    solve_in_place(&mut factors, &mut solution)?;
    Ok(solution)
}

/// Solves A z = b by LU with partial pivoting, overwriting A with its factors and b with z.
pub fn solve_in_place(matrix: &mut DMatrix<f64>, rhs: &mut DVector<f64>) -> Result<()> {
    let n = rhs.len();
    if matrix.nrows() != n || matrix.ncols() != n {
        bail!("a {}x{} matrix cannot solve {} unknowns", matrix.nrows(), matrix.ncols(), n);
    }
    for k in 0..n {
        let mut pivot = k;
        for row in k + 1..n {
            if matrix[(row, k)].abs() > matrix[(pivot, k)].abs() {
                pivot = row;
            }
        }
        if matrix[(pivot, k)] == 0.0 {
            bail!("singular Jacobian");
        }
        if pivot != k {
            matrix.swap_rows(k, pivot);
            rhs.swap_rows(k, pivot);
        }
        let diagonal = matrix[(k, k)];
        for row in k + 1..n {
            let factor = matrix[(row, k)] / diagonal;
            matrix[(row, k)] = factor;
            for column in k + 1..n {
                matrix[(row, column)] -= factor * matrix[(k, column)];
            }
            rhs[row] -= factor * rhs[k];
        }
    }
    for k in (0..n).rev() {
        let mut sum = rhs[k];
        for column in k + 1..n {
            sum -= matrix[(k, column)] * rhs[column];
        }
        rhs[k] = sum / matrix[(k, k)];
    }
    Ok(())
}

fn damp(delta: &DVector<f64>) -> DVector<f64> {
    let mut step = delta.clone();
    damp_in_place(&mut step);
    step
}

fn damp_in_place(delta: &mut DVector<f64>) {
    let largest = delta.amax();
    if largest > NEWTON_STEP_LIMIT {
        *delta *= NEWTON_STEP_LIMIT / largest;
    }
}

fn converged(step: &DVector<f64>, x: &DVector<f64>) -> bool {
    step.iter()
        .zip(x.iter())
        .all(|(d, v)| d.abs() < ABSOLUTE_VOLTAGE + RELATIVE_VOLTAGE * v.abs())
}

/// Local truncation error of the trapezoidal rule, h^3/12 * Q''', from the third divided
/// difference of node charges, in volts through each node's own capacitance.
fn local_error(history: &[(f64, DVector<f64>)], time: f64, charge: &DVector<f64>, d_charge: &DMatrix<f64>) -> f64 {
    if history.len() < 3 {
        return 0.0;
    }
    let last = &history[history.len() - 3..];
    let times = [last[0].0, last[1].0, last[2].0, time];
    let h = times[3] - times[2];
    let mut worst: f64 = 0.0;
    for node in 0..charge.len() {
        let mut level = [last[0].1[node], last[1].1[node], last[2].1[node], charge[node]];
        for width in 1..4 {
            for i in 0..4 - width {
                level[i] = (level[i + 1] - level[i]) / (times[i + width] - times[i]);
            }
        }
        let third_derivative = 6.0 * level[0];
        let capacitance = d_charge[(node, node)].abs().max(1e-18);
        worst = worst.max((h.powi(3) / 12.0 * third_derivative).abs() / capacitance);
    }
    worst
}

/// Step control of one transient.
#[derive(Clone, Debug)]
pub struct Settings {
    pub first_step: f64,
    pub max_step: f64,
    pub ramp_step: f64,
    pub voltage_tolerance: f64,
    pub max_voltage_step: f64,
}

impl Settings {
    /// Steps for a ramp of `duration` on a supply `vdd`; a zero duration is a step, after
    /// which the solver starts again at 10 fs.
    pub fn for_ramp(duration: f64, vdd: f64) -> Settings {
        let first_step = if duration > 0.0 { (duration / 50.0).min(1e-12) } else { STEP_FIRST };
        Settings {
            first_step,
            max_step: 1e-9,
            ramp_step: duration / 10.0,
            voltage_tolerance: 2e-4 * vdd,
            max_voltage_step: 0.02 * vdd,
        }
    }
}

/// Accepted time points of a transient.
#[derive(Clone, Debug)]
pub struct Trace {
    pub time: Vec<f64>,
    pub values: Vec<Vec<f64>>,
    pub max_excess: f64,
    pub extrapolated: usize,
    pub work: Work,
}

impl Trace {
    pub fn node(&self, index: usize) -> Vec<f64> {
        self.values.iter().map(|v| v[index]).collect()
    }
}
