use anyhow::{Context, Result, bail};
use nalgebra::DVector;
use rayon::prelude::*;
use std::collections::HashMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::cell::corner::Corner;
use crate::cell::kit::{Kit, Lib};
use crate::cell::logic::Sense;
use crate::cell::netlist::{Capacitor, Mosfet, Subckt};
use crate::chapter::fit::{self, DeviceDrive};
use crate::checks::verify;
use crate::files;
use crate::solver::characterise::{self, Paths, Prepared, Session};
use crate::solver::measure::{self, Edge};
use crate::solver::{Circuit, RAILS, Settings, Waveform};

pub const FIT_FANOUTS: [usize; 4] = [1, 3, 4, 5];
pub const CHECK_FANOUTS: [usize; 3] = [2, 6, 9];
pub const FO4: usize = 4;
pub const LEAD_STAGES: usize = 2; // stages before the one under test, each at the same fanout
pub const SOURCE_SLEW: f64 = 100e-12; // index slew at the chain's input
pub const CHECK_SHARE: f64 = 0.05; // 5% or 2 ps
pub const CHECK_PS: f64 = 2.0;
pub const TAU_SHARE: f64 = 0.05;
pub const TEMPLATE_PATH: &str = "decks/effort_chain.sp";
pub const PENDING_PREFIX: &str = "skreff:effort:";
const SETTLE_SHARE: f64 = 0.01;
const INPUT: &str = "IN";
const UNDER_INPUT: &str = "A";
const UNDER_OUTPUT: &str = "B";

// CHAINS
/// A stage under test between a driver and `fanout` loads, every stage the same cell with
/// its side inputs tied to `side_state`. The driver also drives fanout - 1 side loads, so that
/// the stage under test sees the edge of a stage of its own kind at the same fanout.
#[derive(Clone, Debug, PartialEq)]
pub struct Chain {
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub side_state: usize,
    pub output_edge: Edge,
    pub fanout: usize,
    /// the pin's capacitance at the side state, farads: a lead stage's other fanout - 1 loads
    pub side_load: f64,
}

/// Nets of the chain's spine from its input: IN, the lead stages' outputs, A and B.
fn spine() -> Vec<String> {
    let mut nets = vec![INPUT.to_string()];
    nets.extend((1..LEAD_STAGES).map(|k| format!("P{k}")));
    nets.push(UNDER_INPUT.to_string());
    nets.push(UNDER_OUTPUT.to_string());
    nets
}

/// Every instance of the chain: its name, the net on its chain pin and the net on its output.
/// The stage under test drives `fanout` copies of the cell.
fn instances(chain: &Chain) -> Vec<(String, String, String)> {
    let nets = spine();
    let mut list = Vec::new();
    for k in 0..=LEAD_STAGES {
        let name = if k == LEAD_STAGES { "UNDER".to_string() } else { format!("LEAD{}", k + 1) };
        list.push((name, nets[k].clone(), nets[k + 1].clone()));
    }
    for copy in 1..=chain.fanout {
        list.push((format!("LOAD{copy}"), UNDER_OUTPUT.to_string(), format!("L{copy}")));
    }
    list
}

/// Lumped loads of the lead stages: besides the next stage, each drives fanout - 1 pin
/// capacitances. Copies of the cell there would double ngspice's time for an edge that only
/// shapes the stage's input.
pub fn side_loads(chain: &Chain) -> Vec<(String, f64)> {
    let nets = spine();
    (1..=LEAD_STAGES)
        .filter(|_| chain.fanout > 1)
        .map(|k| (nets[k].clone(), (chain.fanout - 1) as f64 * chain.side_load))
        .collect()
}

/// Edge of every net of the chain that gives `output_edge` at B, through stages of one sense.
fn net_edges(chain: &Chain, sense: Sense) -> Result<HashMap<String, Edge>> {
    let nets = spine();
    let mut edges = HashMap::new();
    let mut edge = chain.output_edge;
    for net in nets.iter().rev() {
        edges.insert(net.clone(), edge);
        edge = characterise::input_edge_for(sense, edge)?;
    }
    for (_, input, output) in instances(chain) {
        if !edges.contains_key(&output) {
            let before = edges[&input];
            edges.insert(output, characterise::input_edge_for(sense, before)?);
        }
    }
    Ok(edges)
}

/// Net of each port of one instance: the chain pin, the output, the tied side inputs, the rails.
fn port_nets(cell: &Subckt, chain: &Chain, pin_net: &str, output_net: &str) -> Result<Vec<(String, String)>> {
    let inputs = cell.inputs();
    if !inputs.contains(&chain.pin) {
        bail!("{} has no input {}", cell.name, chain.pin);
    }
    if cell.outputs() != vec![chain.output.clone()] {
        bail!("{} must have the single output {} for a chain", cell.name, chain.output);
    }
    let mut nets = Vec::new();
    for port in &cell.ports {
        let net = if RAILS.contains(&port.as_str()) {
            port.clone()
        } else if *port == chain.pin {
            pin_net.to_string()
        } else if *port == chain.output {
            output_net.to_string()
        } else {
            let bit = inputs.iter().position(|i| i == port).with_context(|| format!("{}: port {} is neither input nor output", cell.name, port))?;
            if chain.side_state >> bit & 1 == 1 { "VPWR".to_string() } else { "VGND".to_string() }
        };
        nets.push((port.clone(), net));
    }
    Ok(nets)
}

/// The chain as one flat subcircuit for the solver; instance-internal nodes are prefixed.
pub fn flat_chain(cell: &Subckt, chain: &Chain) -> Result<Subckt> {
    let internal = cell.internal_nodes();
    let mut devices = Vec::new();
    let mut capacitors = Vec::new();
    for (name, pin_net, output_net) in instances(chain) {
        let nets: HashMap<String, String> = port_nets(cell, chain, &pin_net, &output_net)?.into_iter().collect();
        let map = |node: &str| -> Result<String> {
            if let Some(net) = nets.get(node) {
                return Ok(net.clone());
            }
            if internal.iter().any(|n| n == node) {
                return Ok(format!("{name}.{node}"));
            }
            bail!("{}: node {} is neither port nor internal", cell.name, node)
        };
        for device in &cell.devices {
            devices.push(Mosfet {
                name: format!("{name}.{}", device.name),
                drain: map(&device.drain)?,
                gate: map(&device.gate)?,
                source: map(&device.source)?,
                bulk: map(&device.bulk)?,
                key: device.key.clone(),
                m: device.m,
                geometry: device.geometry,
            });
        }
        for capacitor in &cell.capacitors {
            capacitors.push(Capacitor { name: format!("C{name}_{}", capacitor.name), a: map(&capacitor.a)?, b: map(&capacitor.b)?, value: capacitor.value });
        }
    }
    let mut ports = vec![INPUT.to_string()];
    ports.extend(RAILS.iter().map(|r| r.to_string()));
    Ok(Subckt { name: format!("chain_{}_{}_h{}", cell.name, chain.pin, chain.fanout), ports, devices, capacitors })
}

/// The chain's instances for ngspice, every net prefixed so that many chains share one deck.
pub fn spice_chain(cell: &Subckt, chain: &Chain, prefix: &str) -> Result<String> {
    let mut text = String::new();
    for (name, pin_net, output_net) in instances(chain) {
        let nets: Vec<String> = port_nets(cell, chain, &pin_net, &output_net)?
            .into_iter()
            .map(|(_, net)| if RAILS.contains(&net.as_str()) { net } else { format!("{prefix}_{}", net.to_lowercase()) })
            .collect();
        writeln!(text, "x{prefix}_{} {} {}", name.to_lowercase(), nets.join(" "), cell.name)?;
    }
    for (net, capacitance) in side_loads(chain) {
        writeln!(text, "c{prefix}_{} {prefix}_{} 0 {capacitance:e}", net.to_lowercase(), net.to_lowercase())?;
    }
    Ok(text)
}

/// Edge at the chain's input that gives `output_edge` at the stage under test.
pub fn source_edge(chain: &Chain, sense: Sense) -> Result<Edge> {
    Ok(net_edges(chain, sense)?[INPUT])
}

/// Delay of the stage under test on the solver, from its input's to its output's threshold.
pub fn solve_chain(prepared: &Prepared, chain: &Chain) -> Result<f64> {
    let flat = flat_chain(&prepared.cell, chain)?;
    let sense = prepared.truth(&chain.output)?.sense(&chain.pin)?;
    let edges = net_edges(chain, sense)?;
    let under_input = edges[UNDER_INPUT];
    let ramp = prepared.thresholds.ramp(edges[INPUT], SOURCE_SLEW, 0.0, prepared.vdd);
    let Waveform::Ramp { duration, .. } = ramp else { unreachable!() };
    let circuit = Circuit::new(&flat, &prepared.tables, prepared.vdd, &[(INPUT.to_string(), ramp)], &side_loads(chain))?;

    // every stage output starts at its logic level and must settle on the other
    let vdd = prepared.vdd;
    let level = |edge: Edge, before: bool| if (edge == Edge::Rise) != before { vdd } else { 0.0 };
    let mut guess = vec![vdd / 2.0; circuit.unknowns.len()];
    let mut settle = Vec::new();
    for (_, _, output_net) in instances(chain) {
        let index = circuit.unknown(&output_net)?;
        let edge = edges[&output_net];
        guess[index] = level(edge, true);
        settle.push((index, level(edge, false)));
    }
    let done = |time: f64, x: &DVector<f64>| time >= duration && settle.iter().all(|&(i, target)| (x[i] - target).abs() < SETTLE_SHARE * vdd);
    let trace = circuit
        .transient(&guess, &Settings::for_ramp(duration, vdd), &done)
        .with_context(|| format!("{} {} chain at fanout {}, output {}", prepared.cell.name, chain.pin, chain.fanout, chain.output_edge.name()))?;

    let threshold = |edge: Edge, output: bool| prepared.thresholds.delay_level(edge, output, vdd);
    let a = trace.node(circuit.unknown(UNDER_INPUT)?);
    let b = trace.node(circuit.unknown(UNDER_OUTPUT)?);
    let start = measure::crossing(&trace.time, &a, threshold(under_input, false), under_input, 0.0).context("the stage's input never crosses its threshold")?;
    let end = measure::crossing(&trace.time, &b, threshold(chain.output_edge, true), chain.output_edge, 0.0).context("the stage's output never crosses its threshold")?;
    Ok(end - start)
}

// FITS
/// The line delay = intercept + slope · h of one pin and output edge, seconds.
#[derive(Clone, Debug)]
pub struct EdgeEffort {
    pub output_edge: Edge,
    pub side_state: usize,
    pub delays: Vec<(usize, f64)>,
    pub intercept: f64,
    pub slope: f64,
}

impl EdgeEffort {
    pub fn from_delays(output_edge: Edge, side_state: usize, delays: Vec<(usize, f64)>) -> Result<EdgeEffort> {
        if delays.len() < 2 {
            bail!("a fanout line needs two delays, got {}", delays.len());
        }
        let x: Vec<f64> = delays.iter().map(|(h, _)| *h as f64).collect();
        let y: Vec<f64> = delays.iter().map(|(_, d)| *d).collect();
        let (intercept, slope) = fit::line(&x, &y)?;
        Ok(EdgeEffort { output_edge, side_state, delays, intercept, slope })
    }

    pub fn predict(&self, fanout: usize) -> f64 {
        self.intercept + self.slope * fanout as f64
    }
}

/// Logical effort and parasitic delay of one edge in units of tau: g = slope / tau, p = intercept / tau.
pub fn effort(edge: &EdgeEffort, tau: f64) -> Result<(f64, f64)> {
    if !(tau > 0.0 && tau.is_finite()) {
        bail!("tau {tau:e} s is not a positive number");
    }
    Ok((edge.slope / tau, edge.intercept / tau))
}

/// tau from inv_1's two edges: the mean slope, so that inv_1's mean g is 1 by definition.
pub fn tau_of(inverter: &[EdgeEffort; 2]) -> f64 {
    (inverter[0].slope + inverter[1].slope) / 2.0
}

#[derive(Clone, Debug)]
pub struct PinEffort {
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub edges: [EdgeEffort; 2],
}

impl PinEffort {
    /// g and p of each edge and their mean over edges.
    pub fn figures(&self, tau: f64) -> Result<[(f64, f64); 3]> {
        let rise = effort(&self.edges[0], tau)?;
        let fall = effort(&self.edges[1], tau)?;
        Ok([rise, fall, ((rise.0 + fall.0) / 2.0, (rise.1 + fall.1) / 2.0)])
    }
}

// CHECK
/// One prediction against ngspice on the same chain.
#[derive(Clone, Debug)]
pub struct Prediction {
    pub chain: Chain,
    pub predicted: f64,
    pub solver: Option<f64>,
    pub reference: f64,
}

impl Prediction {
    /// Error as a share of the bound, 5% or 2 ps of the reference, whichever is larger.
    pub fn share(&self) -> f64 {
        check_share(self.predicted, self.reference)
    }

    pub fn error_percent(&self) -> f64 {
        (self.predicted - self.reference) / self.reference.abs() * 100.0
    }
}

/// The chapter's prediction: the mean over both output edges (eq 4.9), from the mean g and p,
/// against the mean of ngspice's two delays. This is what the gate holds.
#[derive(Clone, Debug)]
pub struct MeanPrediction {
    pub cell: String,
    pub pin: String,
    pub fanout: usize,
    pub predicted: f64,
    pub reference: f64,
    /// per-edge errors, percent, rise then fall (a score, not the gate)
    pub edge_errors: [f64; 2],
}

impl MeanPrediction {
    pub fn share(&self) -> f64 {
        check_share(self.predicted, self.reference)
    }

    pub fn error_percent(&self) -> f64 {
        (self.predicted - self.reference) / self.reference.abs() * 100.0
    }
}

/// Means of the rise and fall predictions of each pin and fanout; a pin with one edge missing fails.
pub fn mean_predictions(predictions: &[Prediction]) -> Result<Vec<MeanPrediction>> {
    let mut means: Vec<MeanPrediction> = Vec::new();
    for rise in predictions.iter().filter(|p| p.chain.output_edge == Edge::Rise) {
        let fall = predictions
            .iter()
            .find(|p| p.chain.output_edge == Edge::Fall && p.chain.cell == rise.chain.cell && p.chain.pin == rise.chain.pin && p.chain.fanout == rise.chain.fanout)
            .with_context(|| format!("{} {} at h = {}: no falling-output chain", rise.chain.cell, rise.chain.pin, rise.chain.fanout))?;
        means.push(MeanPrediction {
            cell: rise.chain.cell.clone(),
            pin: rise.chain.pin.clone(),
            fanout: rise.chain.fanout,
            predicted: (rise.predicted + fall.predicted) / 2.0,
            reference: (rise.reference + fall.reference) / 2.0,
            edge_errors: [rise.error_percent(), fall.error_percent()],
        });
    }
    if means.len() * 2 != predictions.len() {
        bail!("{} predictions do not pair into rise and fall", predictions.len());
    }
    Ok(means)
}

pub fn check_share(value: f64, reference: f64) -> f64 {
    if !(value.is_finite() && reference.is_finite()) {
        return f64::INFINITY;
    }
    (value - reference).abs() / (CHECK_SHARE * reference.abs()).max(CHECK_PS * 1e-12)
}

/// The worst of a list of shares of the bound; none for an empty list.
pub fn worst(shares: &[f64]) -> Option<usize> {
    verify::worst_index(shares)
}

/// Slope (d9 - d2) / 7 of a chain's delays, seconds.
pub fn chain_slope(low: f64, high: f64) -> f64 {
    (high - low) / (CHECK_FANOUTS[2] - CHECK_FANOUTS[0]) as f64
}

// PENDING
/// Pins of a library that stand on the pending list as skreff:effort:LIB/CELL/PIN, by short
/// cell name and pin.
pub fn listed_pins(pending: &str, lib: &str) -> Result<Vec<(String, String)>> {
    let mut pins = Vec::new();
    for row in pending.lines() {
        let Some(key) = row.split_whitespace().next() else { continue };
        let Some(item) = key.strip_prefix(PENDING_PREFIX) else { continue };
        let parts: Vec<&str> = item.split('/').collect();
        let [row_lib, cell, pin] = parts.as_slice() else {
            bail!("pending row {key} is not {PENDING_PREFIX}LIB/CELL/PIN");
        };
        if *row_lib == lib {
            pins.push((cell.to_string(), pin.to_string()));
        }
    }
    Ok(pins)
}

/// What the gate makes of one pin: written, or held back because it stands on the list.
#[derive(Clone, Debug, PartialEq)]
pub enum Verdict {
    Written,
    Listed,
    /// a miss that is not on the list: the gate fails
    Missed,
    /// on the list although nothing misses: the row must go, and the gate fails
    Stale,
}

pub fn verdict(misses: usize, listed: bool) -> Verdict {
    match (misses > 0, listed) {
        (false, false) => Verdict::Written,
        (true, true) => Verdict::Listed,
        (true, false) => Verdict::Missed,
        (false, true) => Verdict::Stale,
    }
}

// ONE CORNER
#[derive(Clone, Debug)]
pub struct CornerEffort {
    pub corner: Corner,
    pub tau: f64,
    pub p_inverter: f64,
    pub fo4_solver: f64,
    pub fo4_ngspice: f64,
    pub slope_solver: f64,
    pub slope_ngspice: f64,
    /// 0.7 Reff (CD + CG) of inv_1, with Reff the mean of its two edges
    pub rc_context: f64,
    pub pins: Vec<PinEffort>,
    pub predictions: Vec<Prediction>,
    pub means: Vec<MeanPrediction>,
    pub solver_seconds: f64,
    pub ngspice_seconds: f64,
}

impl CornerEffort {
    pub fn means_of(&self, cell: &str, pin: &str) -> Vec<&MeanPrediction> {
        self.means.iter().filter(|p| p.cell == cell && p.pin == pin).collect()
    }

    pub fn tau_met(&self) -> bool {
        (self.slope_solver - self.slope_ngspice).abs() <= TAU_SHARE * self.slope_ngspice.abs()
    }

    pub fn fo4_met(&self) -> bool {
        check_share(self.fo4_solver, self.fo4_ngspice) <= 1.0
    }
}

/// The side state of a pin's chain: the one whose stage is slowest at the middle kit slew and
/// four times the pin's capacitance, as the Liberty takes the slowest.
fn chain_state(prepared: &Prepared, pin: &str, output: &str, output_edge: Edge) -> Result<usize> {
    let sense = prepared.truth(output)?.sense(pin)?;
    let input_edge = characterise::input_edge_for(sense, output_edge)?;
    let load = FO4 as f64 * prepared.pin_capacitance(pin)?;
    Ok(prepared.worst(pin, output, input_edge, crate::solver::refine::KIT_SLEWS[3] * 1e-9, load)?.side_state)
}

fn short(cell: &str) -> String {
    fit::short_name(cell).to_string()
}

pub fn corner_effort(session: &Session, cells: &[String], say: &(dyn Fn(String) + Sync)) -> Result<CornerEffort> {
    let prepared: Vec<Prepared> = cells.iter().map(|c| session.prepare(c, &mut |line| say(line))).collect::<Result<_>>()?;
    let inverter_name = session.lib.full_cell("inv_1");
    let inverter = prepared.iter().find(|p| p.cell.name == inverter_name).context("the effort fit needs inv_1 among the cells")?;

    // chains of every pin and edge
    let mut jobs = Vec::new();
    for cell in &prepared {
        for output in &cell.outputs {
            for pin in &cell.inputs {
                for edge in [Edge::Rise, Edge::Fall] {
                    jobs.push((cell, pin.clone(), output.clone(), edge, chain_state(cell, pin, output, edge)?));
                }
            }
        }
    }
    let started = Instant::now();
    let fanouts: Vec<usize> = FIT_FANOUTS.iter().chain(&CHECK_FANOUTS).copied().collect();
    let solved: Vec<Vec<(usize, f64)>> = jobs
        .par_iter()
        .map(|(cell, pin, output, edge, state)| {
            fanouts
                .iter()
                .map(|&fanout| {
                    let side_load = cell.pin_capacitance_at(pin, *state)?;
                    let chain = Chain { cell: cell.cell.name.clone(), pin: pin.clone(), output: output.clone(), side_state: *state, output_edge: *edge, fanout, side_load };
                    Ok((fanout, solve_chain(cell, &chain)?))
                })
                .collect::<Result<Vec<_>>>()
        })
        .collect::<Result<_>>()?;
    let solver_seconds = started.elapsed().as_secs_f64();

    let mut pins: Vec<PinEffort> = Vec::new();
    let mut solver_delay: HashMap<(String, String, Edge, usize), f64> = HashMap::new();
    for ((cell, pin, output, edge, state), delays) in jobs.iter().zip(&solved) {
        for &(fanout, delay) in delays {
            solver_delay.insert((cell.cell.name.clone(), pin.clone(), *edge, fanout), delay);
        }
        let fitted: Vec<(usize, f64)> = delays.iter().filter(|(h, _)| FIT_FANOUTS.contains(h)).copied().collect();
        let line = EdgeEffort::from_delays(*edge, *state, fitted)?;
        match pins.iter_mut().find(|p| p.cell == cell.cell.name && p.pin == *pin) {
            Some(existing) => existing.edges[1] = line,
            None => pins.push(PinEffort { cell: cell.cell.name.clone(), pin: pin.clone(), output: output.clone(), edges: [line.clone(), line] }),
        }
    }
    let inverter_effort = pins.iter().find(|p| p.cell == inverter_name).context("no inv_1 fit")?;
    let tau = tau_of(&inverter_effort.edges);
    let p_inverter = (inverter_effort.edges[0].intercept + inverter_effort.edges[1].intercept) / 2.0 / tau;

    // ngspice on the check chains and inv_1's FO4 chain
    let mut chains = Vec::new();
    for pin in &pins {
        for edge in &pin.edges {
            let fanouts: Vec<usize> = if pin.cell == inverter_name { CHECK_FANOUTS.iter().copied().chain([FO4]).collect() } else { CHECK_FANOUTS.to_vec() };
            for fanout in fanouts {
                let cell = prepared.iter().find(|p| p.cell.name == pin.cell).context("pin of an unknown cell")?;
                let side_load = cell.pin_capacitance_at(&pin.pin, edge.side_state)?;
                chains.push(Chain { cell: pin.cell.clone(), pin: pin.pin.clone(), output: pin.output.clone(), side_state: edge.side_state, output_edge: edge.output_edge, fanout, side_load });
            }
        }
    }
    let started = Instant::now();
    let references = ngspice_chains(session, &prepared, &chains, &solver_delay)?;
    let ngspice_seconds = started.elapsed().as_secs_f64();

    let mut predictions = Vec::new();
    let mut reference_of: HashMap<(String, String, Edge, usize), f64> = HashMap::new();
    for (chain, reference) in chains.iter().zip(references) {
        reference_of.insert((chain.cell.clone(), chain.pin.clone(), chain.output_edge, chain.fanout), reference);
        if chain.fanout == FO4 && chain.cell == inverter_name {
            continue;
        }
        let pin = pins.iter().find(|p| p.cell == chain.cell && p.pin == chain.pin).unwrap();
        let edge = pin.edges.iter().find(|e| e.output_edge == chain.output_edge).unwrap();
        predictions.push(Prediction {
            chain: chain.clone(),
            predicted: edge.predict(chain.fanout),
            solver: solver_delay.get(&(chain.cell.clone(), chain.pin.clone(), chain.output_edge, chain.fanout)).copied(),
            reference,
        });
    }
    let mean_over_edges = |table: &HashMap<(String, String, Edge, usize), f64>, fanout: usize| -> Result<f64> {
        let pin = &inverter.inputs[0];
        let of = |edge: Edge| table.get(&(inverter_name.clone(), pin.clone(), edge, fanout)).copied().context("missing inv_1 chain");
        Ok((of(Edge::Rise)? + of(Edge::Fall)?) / 2.0)
    };
    let slope_solver = chain_slope(mean_over_edges(&solver_delay, CHECK_FANOUTS[0])?, mean_over_edges(&solver_delay, CHECK_FANOUTS[2])?);
    let slope_ngspice = chain_slope(mean_over_edges(&reference_of, CHECK_FANOUTS[0])?, mean_over_edges(&reference_of, CHECK_FANOUTS[2])?);

    // 0.7 Reff (CD + CG), for context
    let mut drives: HashMap<String, DeviceDrive> = HashMap::new();
    for key in inverter.cell.device_keys() {
        drives.insert(key.id(), DeviceDrive::new(&key, &inverter.tables[&key.id()], inverter.vdd)?);
    }
    let (pin, output) = (&inverter.inputs[0], &inverter.outputs[0]);
    let reff = (fit::arc_drive(inverter, &drives, pin, output, Edge::Rise)?.reff + fit::arc_drive(inverter, &drives, pin, output, Edge::Fall)?.reff) / 2.0;
    let rc_context = 0.7 * reff * (fit::output_capacitance(inverter, pin, output)?.0 + inverter.pin_capacitance(pin)?);

    Ok(CornerEffort {
        corner: session.corner.clone(),
        tau,
        p_inverter,
        fo4_solver: mean_over_edges(&solver_delay, FO4)?,
        fo4_ngspice: mean_over_edges(&reference_of, FO4)?,
        slope_solver,
        slope_ngspice,
        rc_context,
        pins,
        means: mean_predictions(&predictions)?,
        predictions,
        solver_seconds,
        ngspice_seconds,
    })
}

/// Every chain in one deck and one transient: the chains share nothing but the rails.
pub fn render_deck(template: &str, session: &Session, prepared: &[Prepared], chains: &[Chain], stop: f64) -> Result<String> {
    let cells: Vec<&Prepared> = prepared.iter().collect();
    let netlists = verify::netlist_paths(session, &cells)?;
    let includes: String = netlists.iter().map(|p| format!(".include \"{}\"\n", p.display())).collect();
    let vdd = session.corner.vdd;
    let mut instances = String::new();
    let mut runs = String::new();
    let mut measures = Vec::new();
    for (number, chain) in chains.iter().enumerate() {
        let cell = prepared.iter().find(|p| p.cell.name == chain.cell).context("chain of an unknown cell")?;
        let prefix = format!("c{number}");
        let sense = cell.truth(&chain.output)?.sense(&chain.pin)?;
        let edge = source_edge(chain, sense)?;
        let under_input = characterise::input_edge_for(sense, chain.output_edge)?;
        let ramp = cell.thresholds.ramp(edge, SOURCE_SLEW, START, vdd);
        let Waveform::Ramp { start, duration, from, to } = ramp else { unreachable!() };
        writeln!(instances, "v{prefix} {prefix}_in 0 pwl(0 {from} {start:e} {from} {:e} {to})", start + duration)?;
        instances.push_str(&spice_chain(&cell.cell, chain, &prefix)?);

        let level = |edge: Edge, output: bool| cell.thresholds.delay_level(edge, output, vdd);
        measures.push(format!(
            "meas tran d{number} trig v({prefix}_a) val={} {}=1 targ v({prefix}_b) val={} {}=1\necho EFFORT {number} $&d{number}",
            level(under_input, false),
            under_input.name(),
            level(chain.output_edge, true),
            chain.output_edge.name()
        ));
    }
    writeln!(runs, "tran 1p {stop:e} 0 10p")?;
    runs.push_str(&measures.join("\n"));
    runs.push('\n');
    writeln!(runs, "rusage time")?;
    Ok(verify::fill_template(template, session, &includes, &instances, &runs))
}

const START: f64 = 10e-12;

/// ngspice's delays of every chain: one process and one transient for the library and corner.
fn ngspice_chains(session: &Session, prepared: &[Prepared], chains: &[Chain], solver: &HashMap<(String, String, Edge, usize), f64>) -> Result<Vec<f64>> {
    let path = session.paths.root.join(TEMPLATE_PATH);
    let template = fs::read_to_string(&path).with_context(|| format!("missing deck template {}", path.display()))?;

    // long enough for the slowest chain
    let slowest = chains
        .iter()
        .map(|c| solver.get(&(c.cell.clone(), c.pin.clone(), c.output_edge, c.fanout)).copied().context("a chain without a solver delay"))
        .collect::<Result<Vec<f64>>>()?
        .into_iter()
        .fold(0.0_f64, f64::max);
    let stop = START + 2.0 * SOURCE_SLEW / 0.6 + (LEAD_STAGES as f64 + 4.0) * slowest + 200e-12;
    let deck = render_deck(&template, session, prepared, chains, stop)?;
    let folder = verify::run_folder(session, "effort")?;
    let log = verify::simulate_deck(session, &folder, &deck, 1)?;
    let values = verify::parse_tagged(&log, "EFFORT", chains.len(), 1).with_context(|| format!("in {}", folder.join("ngspice.log").display()))?;
    fs::remove_dir_all(&folder).ok();
    Ok(values.into_iter().map(|v| v[0]).collect())
}

// LIBRARY
pub struct LibraryEffort {
    pub lib: Lib,
    pub corners: Vec<CornerEffort>,
    pub listed: Vec<(String, String)>,
    /// every cell of the library was fitted, so a listed pin must name one of them
    pub complete: bool,
}

impl LibraryEffort {
    /// Each pin's verdict at the corners together: its misses over every corner and edge.
    pub fn verdicts(&self) -> Vec<(String, String, Verdict, usize)> {
        let Some(first) = self.corners.first() else { return Vec::new() };
        first
            .pins
            .iter()
            .map(|pin| {
                let misses: usize = self.corners.iter().map(|c| c.means_of(&pin.cell, &pin.pin).iter().filter(|p| p.share() > 1.0).count()).sum();
                let listed = self.listed.iter().any(|(cell, name)| *cell == short(&pin.cell) && *name == pin.pin);
                (pin.cell.clone(), pin.pin.clone(), verdict(misses, listed), misses)
            })
            .collect()
    }

    /// Failures of the gate: unlisted misses, stale rows, tau and FO4 misses.
    pub fn failures(&self) -> Vec<String> {
        let mut failures = Vec::new();
        for (cell, pin, verdict, misses) in self.verdicts() {
            match verdict {
                Verdict::Missed => failures.push(format!("{}/{}/{pin}: {misses} predictions past 5% or 2 ps", self.lib.name(), short(&cell))),
                Verdict::Stale => failures.push(format!("{PENDING_PREFIX}{}/{}/{pin} stands on the pending list but every prediction holds", self.lib.name(), short(&cell))),
                _ => {}
            }
        }
        let fitted = |cell: &str, pin: Option<&str>| self.corners.iter().flat_map(|c| &c.pins).any(|p| short(&p.cell) == cell && pin.is_none_or(|name| p.pin == name));
        for (cell, pin) in &self.listed {
            if (self.complete || fitted(cell, None)) && !fitted(cell, Some(pin)) {
                failures.push(format!("{PENDING_PREFIX}{}/{cell}/{pin} names no fitted pin", self.lib.name()));
            }
        }
        for corner in &self.corners {
            if !corner.tau_met() {
                failures.push(format!(
                    "{} {}: inv_1 chain slope {:.3} ps from the solver against {:.3} ps from ngspice, past 5%",
                    self.lib.name(),
                    corner.corner.name,
                    corner.slope_solver * 1e12,
                    corner.slope_ngspice * 1e12
                ));
            }
            if !corner.fo4_met() {
                failures.push(format!(
                    "{} {}: FO4 delay {:.3} ps from the solver against {:.3} ps from ngspice, past 5% or 2 ps",
                    self.lib.name(),
                    corner.corner.name,
                    corner.fo4_solver * 1e12,
                    corner.fo4_ngspice * 1e12
                ));
            }
        }
        failures
    }
}

pub fn csv_path(build: &Path, lib: &str, corner: &str) -> PathBuf {
    build.join("fit").join(lib).join(format!("effort_{corner}.csv"))
}

/// tau, p of inv_1 and g and p of every written pin and edge.
pub fn csv(library: &LibraryEffort, corner: &CornerEffort) -> Result<String> {
    let mut text = String::from("corner,cell,pin,edge,name,value,unit\n");
    let name = &corner.corner.name;
    writeln!(text, "{name},,,,tau,{:.6e},s", corner.tau)?;
    writeln!(text, "{name},,,,p_inv,{:.6e},", corner.p_inverter)?;
    writeln!(text, "{name},,,,fo4,{:.6e},s", corner.fo4_solver)?;
    let written: Vec<(String, String)> = library.verdicts().into_iter().filter(|v| v.2 == Verdict::Written).map(|v| (v.0, v.1)).collect();
    for pin in corner.pins.iter().filter(|p| written.contains(&(p.cell.clone(), p.pin.clone()))) {
        let figures = pin.figures(corner.tau)?;
        for (label, (g, p)) in ["rise", "fall", "mean"].iter().zip(figures) {
            writeln!(text, "{name},{},{},{label},g,{g:.6e},", short(&pin.cell), pin.pin)?;
            writeln!(text, "{name},{},{},{label},p,{p:.6e},", short(&pin.cell), pin.pin)?;
        }
    }
    Ok(text)
}

pub fn run(root: &Path, build: &Path, kit: &Kit, lib: Lib, corners: &[Corner], cells: &[String], complete: bool, pending: &str, say: &(dyn Fn(String) + Sync)) -> Result<LibraryEffort> {
    if !cells.contains(&lib.full_cell("inv_1")) {
        bail!("the effort fit needs inv_1 among the cells: tau comes from its chains");
    }
    let listed = listed_pins(pending, lib.name())?;
    let paths = Paths::new(root.to_path_buf(), build.to_path_buf());
    fit::sweep_corners(&paths, kit, lib, corners, cells, say)?;
    let fits = fit::each_corner(&paths, kit, lib, corners, "effort", &|session| corner_effort(session, cells, say))?;
    let library = LibraryEffort { lib, corners: fits, listed, complete };
    for corner in &library.corners {
        let path = csv_path(build, lib.name(), &corner.corner.name);
        fs::create_dir_all(path.parent().unwrap())?;
        files::write_atomic(&path, csv(&library, corner)?.as_bytes())?;
        say(format!("wrote {}", path.display()));
    }
    Ok(library)
}

// REPORT
pub fn report(library: &LibraryEffort, command: &str, date: &str, seconds: f64) -> Result<String> {
    let mut text = String::new();
    let lib = library.lib.name();
    let run = format!("Run: `{command}`, {date}.\n");
    writeln!(text, "# Logical effort of sky130_fd_sc_{lib}\n")?;
    writeln!(
        text,
        "Each cell's input pin drives h copies of its own input load (the same cell, side inputs tied to the state that is slowest at \
         the middle kit slew and four times the pin's capacitance), after two lead stages of its own kind, each driving the next \
         stage and h - 1 pin capacitances, so that its input edge is that of its kind at the same fanout. \
         Our solver gives the delays at h = 1, 3, 4 and 5, and the line d = tau·(g·h + p) of \"Inverter speed and propagation delay\" \
         (section 4.4.3, eqs 4.14 and 4.15) is fitted to them by least squares per output edge. tau is the mean slope of inv_1's two \
         lines, so that inv_1's mean g is 1. The fitted lines predict the delays at h = 2, 6 and 9, and ngspice runs the same chains on \
         the plain netlists, every chain of a library and temperature in one transient. A prediction must hold ngspice within 5% or \
         2 ps. Run: `{command}`, {date}, {seconds:.0} s wall.\n"
    )?;

    // tau
    writeln!(text, "## tau and the FO4 delay\n")?;
    writeln!(text, "{run}")?;
    writeln!(text, "| corner | tau (ps) | p of inv_1 | FO4, solver (ps) | FO4, ngspice (ps) | (d9 - d2)/7, solver (ps) | same, ngspice (ps) | slope error | 0.7·Reff·(CD + CG) of inv_1 (ps), for context | solver (s) | ngspice (s) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    for corner in &library.corners {
        writeln!(
            text,
            "| {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:+.2}% | {:.3} | {:.1} | {:.1} |",
            corner.corner.name,
            corner.tau * 1e12,
            corner.p_inverter,
            corner.fo4_solver * 1e12,
            corner.fo4_ngspice * 1e12,
            corner.slope_solver * 1e12,
            corner.slope_ngspice * 1e12,
            (corner.slope_solver / corner.slope_ngspice - 1.0) * 100.0,
            corner.rc_context * 1e12,
            corner.solver_seconds,
            corner.ngspice_seconds
        )?;
    }

    // g and p
    let verdicts = library.verdicts();
    writeln!(text, "\n## g and p\n")?;
    writeln!(text, "g and p per output edge and their mean over edges. A pin whose predictions miss stands on signoff/pending and its figures are left out.\n")?;
    writeln!(text, "{run}")?;
    let corners: Vec<&str> = library.corners.iter().map(|c| c.corner.name.as_str()).collect();
    writeln!(text, "| cell | pin | {} |", corners.iter().map(|c| format!("g rise / fall / mean at {c} | p rise / fall / mean at {c}")).collect::<Vec<_>>().join(" | "))?;
    writeln!(text, "|---|---|{}", "---|---|".repeat(corners.len()))?;
    for (cell, pin, verdict, misses) in &verdicts {
        let mut columns = Vec::new();
        for corner in &library.corners {
            let fitted = corner.pins.iter().find(|p| p.cell == *cell && p.pin == *pin).context("pin missing at a corner")?;
            if *verdict == Verdict::Written {
                let [rise, fall, mean] = fitted.figures(corner.tau)?;
                columns.push(format!("{:.3} / {:.3} / {:.3}", rise.0, fall.0, mean.0));
                columns.push(format!("{:.3} / {:.3} / {:.3}", rise.1, fall.1, mean.1));
            } else {
                let reason = match verdict {
                    Verdict::Listed => format!("on signoff/pending ({misses} misses)"),
                    Verdict::Missed => format!("missed ({misses} predictions)"),
                    _ => "stale pending row".to_string(),
                };
                columns.push(reason.clone());
                columns.push(reason);
            }
        }
        writeln!(text, "| {} | {} | {} |", short(cell), pin, columns.join(" | "))?;
    }

    // predictions
    writeln!(text, "\n## Predictions against ngspice\n")?;
    writeln!(
        text,
        "The gate holds the chapter's average delay (eq 4.9): the mean g and p predict the mean of the rising and falling \
         output's delays, against the mean of ngspice's two. The per-edge lines' errors stand beside it as a score.\n"
    )?;
    writeln!(text, "{run}")?;
    writeln!(text, "| corner | worst mean prediction | error | share of 5% or 2 ps | misses | worst per-edge prediction (score) |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for corner in &library.corners {
        let shares: Vec<f64> = corner.means.iter().map(MeanPrediction::share).collect();
        let m = &corner.means[worst(&shares).context("no prediction")?];
        let edge_shares: Vec<f64> = corner.predictions.iter().map(Prediction::share).collect();
        let e = &corner.predictions[worst(&edge_shares).context("no prediction")?];
        writeln!(
            text,
            "| {} | {} {} at h = {} | {:+.2}% ({:+.3} ps) | {:.2} | {} of {} | {} {} {} at h = {}: {:+.2}%, {} of {} past 5% or 2 ps |",
            corner.corner.name,
            short(&m.cell),
            m.pin,
            m.fanout,
            m.error_percent(),
            (m.predicted - m.reference) * 1e12,
            m.share(),
            shares.iter().filter(|&&s| s > 1.0).count(),
            shares.len(),
            short(&e.chain.cell),
            e.chain.pin,
            e.chain.output_edge.name(),
            e.chain.fanout,
            e.error_percent(),
            edge_shares.iter().filter(|&&s| s > 1.0).count(),
            edge_shares.len()
        )?;
    }
    writeln!(text)?;
    writeln!(text, "| corner | cell | pin | h | predicted mean (ps) | ngspice mean (ps) | error | met | rise error | fall error |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|")?;
    for corner in &library.corners {
        for m in &corner.means {
            writeln!(
                text,
                "| {} | {} | {} | {} | {:.3} | {:.3} | {:+.2}% | {} | {:+.2}% | {:+.2}% |",
                corner.corner.name,
                short(&m.cell),
                m.pin,
                m.fanout,
                m.predicted * 1e12,
                m.reference * 1e12,
                m.error_percent(),
                if m.share() <= 1.0 { "yes" } else { "no" },
                m.edge_errors[0],
                m.edge_errors[1]
            )?;
        }
    }
    Ok(text)
}
