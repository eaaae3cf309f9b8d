use anyhow::{Context, Result, bail};
use nalgebra::DVector;
use std::collections::HashMap;

use crate::cell::netlist::Subckt;
use crate::solver::characterise::Prepared;
use crate::solver::measure::{self, Edge};
use crate::solver::refine;
use crate::solver::{Circuit, RAILS, Settings, TableSet, Waveform};

/// The driving cell, by its short name.
pub const MATCH_DRIVER: &str = "inv_1";
/// Index slew (ns) of the driver's input edge: the middle of the kit's seven.
pub const MATCH_SLEW: f64 = refine::KIT_SLEWS[3];
/// Electrical effort of the driver: the copies of the pin on its output are this many times its
/// own slow-swing input capacitance, rounded to whole copies (at least one).
pub const MATCH_EFFORT: f64 = 8.0;
/// Load on each output of each copy, as a share of the slow-swing capacitance of the pin under
/// test; chosen by the timed-path gate (doc/method.md, Liberty).
pub const MATCH_LOAD_EFFORT: f64 = 0.25;
/// The secant method stops when the capacitor moves less than this share.
const MATCH_TOLERANCE: f64 = 1e-4;
const MATCH_ITERATIONS: usize = 12;
const SETTLE_SHARE: f64 = 0.01;

/// Node names of the bench.
pub const BENCH_INPUT: &str = "IN";
pub const BENCH_DRIVEN: &str = "D";

/// One instance to flatten: its name, its cell and the net of each of its ports.
struct Placed<'a> {
    name: String,
    cell: &'a Subckt,
    nets: HashMap<String, String>,
}

fn flatten(name: &str, placed: &[Placed]) -> Result<Subckt> {
    let mut devices = Vec::new();
    let mut capacitors = Vec::new();
    for instance in placed {
        instance.cell.place(&instance.name, &instance.nets, &mut devices, &mut capacitors)?;
    }
    let mut ports = vec![BENCH_INPUT.to_string()];
    ports.extend(RAILS.iter().map(|r| r.to_string()));
    Ok(Subckt { name: name.to_string(), ports, devices, capacitors })
}

fn rails(nets: &mut HashMap<String, String>, cell: &Subckt) {
    for port in &cell.ports {
        if RAILS.contains(&port.as_str()) {
            nets.insert(port.clone(), port.clone());
        }
    }
}

/// Net of a copy's output port.
pub fn copy_output(copy: usize, output: &str) -> String {
    format!("R{copy}_{output}")
}

/// The bench: the driver from IN to D and, with a receiver, its copies on D.
fn bench(driver: &Prepared, receiver: Option<(&Prepared, &str, usize)>, count: usize) -> Result<Subckt> {
    let driver_input = driver.inputs.first().context("the driver has no input")?;
    let driver_output = driver.outputs.first().context("the driver has no output")?;
    if driver.inputs.len() != 1 || driver.outputs.len() != 1 {
        bail!("the driver {} must have one input and one output", driver.cell.name);
    }
    let mut nets = HashMap::from([(driver_input.clone(), BENCH_INPUT.to_string()), (driver_output.clone(), BENCH_DRIVEN.to_string())]);
    rails(&mut nets, &driver.cell);
    let mut placed = vec![Placed { name: "drv".to_string(), cell: &driver.cell, nets }];
    if let Some((cell, pin, side_state)) = receiver {
        let bit = cell.pin_bit(pin)?;
        for copy in 0..count {
            let mut nets = HashMap::new();
            rails(&mut nets, &cell.cell);
            for (position, input) in cell.inputs.iter().enumerate() {
                let net = if position == bit {
                    BENCH_DRIVEN.to_string()
                } else if side_state >> position & 1 == 1 {
                    "VPWR".to_string()
                } else {
                    "VGND".to_string()
                };
                nets.insert(input.clone(), net);
            }
            for output in &cell.outputs {
                nets.insert(output.clone(), copy_output(copy, output));
            }
            placed.push(Placed { name: format!("r{copy}"), cell: &cell.cell, nets });
        }
    }
    flatten("matched_bench", &placed)
}

/// Copies of `pin` on the driver's output.
pub fn copies(driver: &Prepared, cell: &Prepared, pin: &str) -> Result<usize> {
    let driver_capacitance = driver.pin_capacitance(&driver.inputs[0])?;
    let ratio = MATCH_EFFORT * driver_capacitance / cell.pin_capacitance(pin)?;
    if !(ratio.is_finite() && ratio > 0.0) {
        bail!("{} {}: no positive capacitance to count copies by", cell.cell.name, pin);
    }
    Ok((ratio.round() as usize).max(1))
}

/// Load on each output of each copy of `pin`, farads.
pub fn copy_load(cell: &Prepared, pin: &str) -> Result<f64> {
    Ok(MATCH_LOAD_EFFORT * cell.pin_capacitance(pin)?)
}

/// The driver's delay from IN to D for the pin's `pin_edge`, with `extra` farads on D.
fn driver_delay(driver: &Prepared, receiver: Option<(&Prepared, &str, usize)>, count: usize, pin_edge: Edge, extra: f64) -> Result<f64> {
    let flat = bench(driver, receiver, count)?;
    let mut tables: TableSet = driver.tables.clone();
    let mut loads = vec![(BENCH_DRIVEN.to_string(), extra)];
    let mut settle_nodes = vec![];
    let vdd = driver.vdd;
    let input_edge = pin_edge.opposite();
    let before = match pin_edge {
        Edge::Rise => 0.0,
        Edge::Fall => vdd,
    };
    let mut guess_levels = vec![(BENCH_DRIVEN.to_string(), before)];
    if let Some((cell, pin, side_state)) = receiver {
        tables.extend(cell.tables.iter().map(|(k, v)| (k.clone(), v.clone())));
        let bit = cell.pin_bit(pin)?;
        let load = copy_load(cell, pin)?;
        let (start, end) = match pin_edge {
            Edge::Rise => (side_state & !(1 << bit), side_state | (1 << bit)),
            Edge::Fall => (side_state | (1 << bit), side_state & !(1 << bit)),
        };
        for output in &cell.outputs {
            let truth = cell.truth(output)?;
            let level = |vector: usize| if truth.rows[vector] { vdd } else { 0.0 };
            for copy in 0..count {
                let node = copy_output(copy, output);
                loads.push((node.clone(), load));
                guess_levels.push((node.clone(), level(start)));
                settle_nodes.push((node, level(end)));
            }
        }
    }
    let waveform = driver.thresholds.edge(&driver.driver, input_edge, MATCH_SLEW * 1e-9, 0.0, vdd);
    let end = waveform.span().context("the driver's input does not move")?.1;
    let Waveform::Ramp { duration: straight, .. } = driver.thresholds.ramp(input_edge, MATCH_SLEW * 1e-9, 0.0, vdd) else { unreachable!() };
    let circuit = Circuit::new(&flat, &tables, vdd, &[(BENCH_INPUT.to_string(), waveform.clone())], &loads)?;
    let mut guess = vec![vdd / 2.0; circuit.unknowns.len()];
    for (node, level) in &guess_levels {
        guess[circuit.unknown(node)?] = *level;
    }
    let start = circuit.operating_point(0.0, &guess)?;
    let out = circuit.unknown(BENCH_DRIVEN)?;
    let target = vdd - before;
    let settled: Vec<(usize, f64)> = settle_nodes.iter().map(|(n, l)| Ok((circuit.unknown(n)?, *l))).collect::<Result<_>>()?;
    let done = |time: f64, x: &DVector<f64>| {
        time >= end && (x[out] - target).abs() < SETTLE_SHARE * vdd && settled.iter().all(|&(i, l)| (x[i] - l).abs() < SETTLE_SHARE * vdd)
    };
    let trace = circuit.transient_from(&start, &Settings::for_ramp(straight, vdd), &done)?;
    let from = driver.thresholds.input_time(input_edge, &waveform)?;
    let level = driver.thresholds.delay_level(pin_edge, true, vdd);
    let to = measure::crossing(&trace.time, &trace.node(out), level, pin_edge, 0.0).context("the driver's output never crosses its delay threshold")?;
    Ok(to - from)
}

/// The driver's delay into the copies of `pin` at one side state, for the pin's `pin_edge`.
pub fn bench_delay(driver: &Prepared, cell: &Prepared, pin: &str, side_state: usize, pin_edge: Edge) -> Result<f64> {
    driver_delay(driver, Some((cell, pin, side_state)), copies(driver, cell, pin)?, pin_edge, 0.0)
}

/// The capacitor at which `delay_at` equals `target`, by the secant method from `first` and
/// 0.9 of it; fails when it does not settle or leaves the positive capacitors.
pub fn secant(delay_at: &dyn Fn(f64) -> Result<f64>, target: f64, first: f64) -> Result<f64> {
    if !(first > 0.0 && first.is_finite()) || !target.is_finite() {
        bail!("the secant needs a positive first capacitor and a finite target");
    }
    let (mut c0, mut c1) = (first, 0.9 * first);
    let (mut d0, mut d1) = (delay_at(c0)? - target, delay_at(c1)? - target);
    for _ in 0..MATCH_ITERATIONS {
        if d1 == d0 {
            bail!("the delay does not change between {c0:e} F and {c1:e} F");
        }
        let c2 = c1 - d1 * (c1 - c0) / (d1 - d0);
        if !(c2 > 0.0 && c2.is_finite()) {
            bail!("the matched capacitor left the positive capacitors ({c2:e} F)");
        }
        if (c2 - c1).abs() <= MATCH_TOLERANCE * c1 {
            return Ok(c2);
        }
        (c0, d0) = (c1, d1);
        c1 = c2;
        d1 = delay_at(c1)? - target;
    }
    bail!("the matched capacitor did not settle in {MATCH_ITERATIONS} steps")
}

/// The delay-matched capacitance of one pin copy in one side state for the pin's `pin_edge`,
/// farads.
pub fn matched_at(driver: &Prepared, cell: &Prepared, pin: &str, side_state: usize, pin_edge: Edge) -> Result<f64> {
    let count = copies(driver, cell, pin)?;
    let target = driver_delay(driver, Some((cell, pin, side_state)), count, pin_edge, 0.0)?;
    let first = count as f64 * cell.pin_capacitance(pin)?;
    let capacitor = secant(&|c| driver_delay(driver, None, 0, pin_edge, c), target, first)
        .with_context(|| format!("{} {} side state {:b}, {} edge", cell.cell.name, pin, side_state, pin_edge.name()))?;
    Ok(capacitor / count as f64)
}

/// A pin's delay-matched rise and fall capacitance: each the largest over its side states.
pub fn matched(driver: &Prepared, cell: &Prepared, pin: &str) -> Result<(f64, f64)> {
    let mut largest = [None::<f64>; 2];
    for state in cell.pin_states(pin)? {
        for (slot, edge) in largest.iter_mut().zip([Edge::Rise, Edge::Fall]) {
            let value = matched_at(driver, cell, pin, state, edge)?;
            *slot = Some(slot.map_or(value, |l| l.max(value)));
        }
    }
    match largest {
        [Some(rise), Some(fall)] => Ok((rise, fall)),
        _ => bail!("{}: pin {} has no sensitising side state", cell.cell.name, pin),
    }
}
