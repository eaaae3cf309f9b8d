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
use crate::cell::netlist::Subckt;
use crate::chapter::fit::{self, DeviceDrive};
use crate::checks::verify;
use crate::files;
use crate::solver::characterise::{self, Paths, Prepared, Session};
use crate::solver::measure::{self, Edge};
use crate::solver::{Circuit, RAILS, Settings, Waveform};

pub const FIT_FANOUTS: [usize; 4] = [1, 4, 7, 10];
pub const EDGE_FANOUT: usize = 4; // h of the chains whose lead stages drive another fanout
pub const FIT_LEAD_FANOUTS: [usize; 2] = [1, 10];
pub const CHECK_FANOUTS: [usize; 3] = [2, 6, 9];
pub const CHECK_LEAD_FANOUTS: [usize; 2] = [2, 6];
pub const CHAPTER_FANOUTS: [usize; 4] = [1, 3, 4, 5]; // the chapter's plain line, for comparison
pub const FO4: usize = 4;
pub const LEAD_STAGES: usize = 2; // stages before the one under test, each at the lead fanout
pub const SOURCE_SLEW: f64 = 100e-12; // index slew at the chain's input
pub const CHECK_SHARE: f64 = 0.05; // 5% or 2 ps
pub const CHECK_PS: f64 = 2.0;
pub const TAU_SHARE: f64 = 0.05;
pub const EDGE_BAND: (f64, f64) = (0.2, 0.8); // the input edge's 20-80% time
/// Past this correlation of fanout and input edge over the fitted chains, s is not told apart from g.
pub const MAX_EDGE_LOAD_CORRELATION: f64 = 0.95;
pub const SECOND_SOURCE_CORNER: &str = "tt_027C_1v80";
pub const SECOND_SOURCE_SHARE: f64 = 0.10;
pub const TEMPLATE_PATH: &str = "decks/effort_chain.sp";
pub const PENDING_PREFIX: &str = "skreff:effort:";
const SETTLE_SHARE: f64 = 0.01;
const INPUT: &str = "IN";
const UNDER_INPUT: &str = "A";
const UNDER_OUTPUT: &str = "B";

// CHAINS
/// A stage under test between lead stages and `fanout` loads, every stage the same cell with
/// its side inputs tied to `side_state`. Each lead stage also drives lead_fanout - 1 side loads.
/// In an own-kind chain the lead fanout is the fanout, so that the stage under test sees the
/// edge of its kind at the same fanout; a chain whose lead fanout differs moves the edge alone.
#[derive(Clone, Debug, PartialEq)]
pub struct Chain {
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub side_state: usize,
    pub output_edge: Edge,
    pub fanout: usize,
    pub lead_fanout: usize,
    /// the pin's capacitance at the side state, farads: a lead stage's other lead_fanout - 1 loads
    pub side_load: f64,
}

/// A chain's fanout h and its lead stages' fanout k.
pub type Place = (usize, usize);

/// Places of the slope-aware fit: own-kind chains at h = 1, 4, 7 and 10, and chains at h = 4
/// whose lead stages drive k = 1 and 10.
pub fn fit_places() -> Vec<Place> {
    FIT_FANOUTS.iter().map(|&h| (h, h)).chain(FIT_LEAD_FANOUTS.iter().map(|&k| (EDGE_FANOUT, k))).collect()
}

/// Places of the check, where nothing is fitted.
pub fn check_places() -> Vec<Place> {
    CHECK_FANOUTS.iter().map(|&h| (h, h)).chain(CHECK_LEAD_FANOUTS.iter().map(|&k| (EDGE_FANOUT, k))).collect()
}

pub fn chapter_places() -> Vec<Place> {
    CHAPTER_FANOUTS.iter().map(|&h| (h, h)).collect()
}

/// Every place that the solver runs once per pin and edge, without repeats.
pub fn solved_places() -> Vec<Place> {
    let mut places: Vec<Place> = Vec::new();
    for place in fit_places().into_iter().chain(check_places()).chain(chapter_places()) {
        if !places.contains(&place) {
            places.push(place);
        }
    }
    places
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

/// Lumped loads of the lead stages: besides the next stage, each drives lead_fanout - 1 pin
/// capacitances. Copies of the cell there would double ngspice's time for an edge that only
/// shapes the stage's input.
pub fn side_loads(chain: &Chain) -> Vec<(String, f64)> {
    let nets = spine();
    (1..=LEAD_STAGES)
        .filter(|_| chain.lead_fanout > 1)
        .map(|k| (nets[k].clone(), (chain.lead_fanout - 1) as f64 * chain.side_load))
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
    let mut devices = Vec::new();
    let mut capacitors = Vec::new();
    for (name, pin_net, output_net) in instances(chain) {
        let nets: HashMap<String, String> = port_nets(cell, chain, &pin_net, &output_net)?.into_iter().collect();
        cell.place(&name, &nets, &mut devices, &mut capacitors)?;
    }
    let mut ports = vec![INPUT.to_string()];
    ports.extend(RAILS.iter().map(|r| r.to_string()));
    Ok(Subckt { name: format!("chain_{}_{}_h{}_k{}", cell.name, chain.pin, chain.fanout, chain.lead_fanout), ports, devices, capacitors })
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

/// 20-80% time of an edge, from its first pass of the near level to the next pass of the far one;
/// none when it does not pass both.
pub fn edge_time(time: &[f64], values: &[f64], edge: Edge, vdd: f64) -> Option<f64> {
    let (low, high) = (EDGE_BAND.0 * vdd, EDGE_BAND.1 * vdd);
    let (near, far) = match edge {
        Edge::Rise => (low, high),
        Edge::Fall => (high, low),
    };
    let begin = *time.first()?;
    let start = measure::crossing(time, values, near, edge, begin)?;
    let end = measure::crossing(time, values, far, edge, start)?;
    Some(end - start)
}

/// The stage under test on the solver: its delay and its input edge.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub fanout: usize,
    pub lead_fanout: usize,
    /// 20-80% time of the stage's input, seconds
    pub edge: f64,
    /// from its input's to its output's delay threshold, seconds
    pub delay: f64,
}

/// Delay and input edge of the stage under test on the solver.
pub fn solve_chain(prepared: &Prepared, chain: &Chain) -> Result<Point> {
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
        .with_context(|| format!("{} {} chain at h = {}, k = {}, output {}", prepared.cell.name, chain.pin, chain.fanout, chain.lead_fanout, chain.output_edge.name()))?;

    let threshold = |edge: Edge, output: bool| prepared.thresholds.delay_level(edge, output, vdd);
    let a = trace.node(circuit.unknown(UNDER_INPUT)?);
    let b = trace.node(circuit.unknown(UNDER_OUTPUT)?);
    let start = measure::crossing(&trace.time, &a, threshold(under_input, false), under_input, 0.0).context("the stage's input never crosses its threshold")?;
    let end = measure::crossing(&trace.time, &b, threshold(chain.output_edge, true), chain.output_edge, 0.0).context("the stage's output never crosses its threshold")?;
    let edge = edge_time(&trace.time, &a, under_input, vdd).context("the stage's input does not pass 20% and 80% of the swing")?;
    Ok(Point { fanout: chain.fanout, lead_fanout: chain.lead_fanout, edge, delay: end - start })
}

// FITS
/// The plain line delay = intercept + slope · h of one pin and output edge, seconds.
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

/// The slope-aware line delay = intercept + slope · h + edge_slope · (t_in - reference_edge) of
/// one pin and output edge, seconds. Intercept and slope are those at the reference edge.
#[derive(Clone, Debug)]
pub struct EdgeFit {
    pub output_edge: Edge,
    pub side_state: usize,
    pub points: Vec<Point>,
    /// t_ref, the 20-80% input edge of the FO4 inverter chain in the same direction
    pub reference_edge: f64,
    pub intercept: f64,
    pub slope: f64,
    /// s, seconds of delay per second of input edge
    pub edge_slope: f64,
}

impl EdgeFit {
    pub fn from_points(output_edge: Edge, side_state: usize, points: Vec<Point>, reference_edge: f64) -> Result<EdgeFit> {
        if !(reference_edge > 0.0 && reference_edge.is_finite()) {
            bail!("reference edge {reference_edge:e} s is not a positive time");
        }
        for point in &points {
            if !point.delay.is_finite() {
                bail!("the chain delay at h = {}, k = {} is not a number: {:e}", point.fanout, point.lead_fanout, point.delay);
            }
            if !(point.edge > 0.0 && point.edge.is_finite()) {
                bail!("the input edge at h = {}, k = {} is not a positive time: {:e}", point.fanout, point.lead_fanout, point.edge);
            }
        }
        let correlation = edge_load_correlation(&points)?;
        if correlation.abs() > MAX_EDGE_LOAD_CORRELATION {
            bail!(
                "the input edge moves with the fanout over these chains (correlation {correlation:.4}, past {MAX_EDGE_LOAD_CORRELATION}), \
                 so they give no slope s apart from g"
            );
        }
        let rows: Vec<Vec<f64>> = points.iter().map(|p| vec![1.0, p.fanout as f64, p.edge - reference_edge]).collect();
        let values: Vec<f64> = points.iter().map(|p| p.delay).collect();
        let solution = fit::least_squares(&rows, &values)?;
        let [intercept, slope, edge_slope] = solution.coefficients[..] else { unreachable!() };
        Ok(EdgeFit { output_edge, side_state, points, reference_edge, intercept, slope, edge_slope })
    }

    pub fn predict(&self, fanout: usize, edge: f64) -> f64 {
        self.intercept + self.slope * fanout as f64 + self.edge_slope * (edge - self.reference_edge)
    }
}

/// Correlation of fanout and input edge over a fit's points. A fanout or an edge that never
/// changes fails, since it leaves g or s without data.
pub fn edge_load_correlation(points: &[Point]) -> Result<f64> {
    if points.len() < 2 {
        bail!("{} chains give no correlation of fanout and edge", points.len());
    }
    let count = points.len() as f64;
    let mean_fanout = points.iter().map(|p| p.fanout as f64).sum::<f64>() / count;
    let mean_edge = points.iter().map(|p| p.edge).sum::<f64>() / count;
    let (mut fanouts, mut edges, mut both) = (0.0, 0.0, 0.0);
    for point in points {
        let (h, t) = (point.fanout as f64 - mean_fanout, point.edge - mean_edge);
        fanouts += h * h;
        edges += t * t;
        both += h * t;
    }
    if fanouts == 0.0 {
        bail!("every chain has fanout {}, so the chains give no g", points[0].fanout);
    }
    if edges == 0.0 {
        bail!("every chain has the same input edge, so the chains give no s");
    }
    Ok(both / (fanouts * edges).sqrt())
}

/// The points at `places` among the solved chains of one pin and edge; a place without a
/// point, or with two, fails.
pub fn points_at(solved: &[Point], places: &[Place]) -> Result<Vec<Point>> {
    places
        .iter()
        .map(|&(h, k)| {
            let found: Vec<&Point> = solved.iter().filter(|p| p.fanout == h && p.lead_fanout == k).collect();
            match found[..] {
                [one] => Ok(*one),
                [] => bail!("no chain delay at h = {h}, k = {k}"),
                _ => bail!("{} chain delays at h = {h}, k = {k}", found.len()),
            }
        })
        .collect()
}

/// The plain line over the own-kind chains among `points`.
pub fn plain_line(output_edge: Edge, side_state: usize, points: &[Point]) -> Result<EdgeEffort> {
    let delays = points.iter().filter(|p| p.fanout == p.lead_fanout).map(|p| (p.fanout, p.delay)).collect();
    EdgeEffort::from_delays(output_edge, side_state, delays)
}

/// Logical effort and parasitic delay in units of tau: g = slope / tau, p = intercept / tau.
pub fn effort(slope: f64, intercept: f64, tau: f64) -> Result<(f64, f64)> {
    if !(tau > 0.0 && tau.is_finite()) {
        bail!("tau {tau:e} s is not a positive number");
    }
    Ok((slope / tau, intercept / tau))
}

/// tau from inv_1's two edges: the mean slope at the reference edge, so that inv_1's mean g is
/// 1 by definition.
pub fn tau_of(inverter: &[EdgeFit; 2]) -> f64 {
    (inverter[0].slope + inverter[1].slope) / 2.0
}

/// Items of the rising and the falling output in that order, whatever order they come in;
/// an edge missing or given twice fails.
pub fn rise_and_fall<T>(items: Vec<(Edge, T)>, what: &str) -> Result<[T; 2]> {
    let mut rise = None;
    let mut fall = None;
    for (edge, item) in items {
        let slot = if edge == Edge::Rise { &mut rise } else { &mut fall };
        if slot.replace(item).is_some() {
            bail!("{what}: two {} edges", edge.name());
        }
    }
    match (rise, fall) {
        (Some(rise), Some(fall)) => Ok([rise, fall]),
        (None, _) => bail!("{what}: no rising output"),
        (_, None) => bail!("{what}: no falling output"),
    }
}

/// The models that predict each checked chain: the gate's slope-aware fit and two plain lines,
/// one over the same own-kind fanouts and the chapter's over h = 1, 3, 4 and 5.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Model {
    SlopeAware,
    SpanningLine,
    ChapterLine,
}

impl Model {
    pub const ALL: [Model; 3] = [Model::SlopeAware, Model::SpanningLine, Model::ChapterLine];

    pub fn label(&self) -> &'static str {
        match self {
            Model::SlopeAware => "slope-aware",
            Model::SpanningLine => "line at h = 1, 4, 7, 10",
            Model::ChapterLine => "line at h = 1, 3, 4, 5",
        }
    }

    fn index(&self) -> usize {
        *self as usize
    }
}

#[derive(Clone, Debug)]
pub struct PinEffort {
    pub cell: String,
    pub pin: String,
    pub output: String,
    /// slope-aware fits, rising output first
    pub edges: [EdgeFit; 2],
    pub spanning: [EdgeEffort; 2],
    pub chapter: [EdgeEffort; 2],
}

impl PinEffort {
    /// g and p at the reference edge of each edge and their mean over edges.
    pub fn figures(&self, tau: f64) -> Result<[(f64, f64); 3]> {
        let rise = effort(self.edges[0].slope, self.edges[0].intercept, tau)?;
        let fall = effort(self.edges[1].slope, self.edges[1].intercept, tau)?;
        Ok([rise, fall, ((rise.0 + fall.0) / 2.0, (rise.1 + fall.1) / 2.0)])
    }

    /// s of the rising and the falling output.
    pub fn edge_slopes(&self) -> [f64; 2] {
        [self.edges[0].edge_slope, self.edges[1].edge_slope]
    }

    /// One model's delay of an output edge at fanout h behind an input edge of `edge` seconds.
    pub fn predict(&self, model: Model, output_edge: Edge, fanout: usize, edge: f64) -> f64 {
        let index = if output_edge == Edge::Rise { 0 } else { 1 };
        match model {
            Model::SlopeAware => self.edges[index].predict(fanout, edge),
            Model::SpanningLine => self.spanning[index].predict(fanout),
            Model::ChapterLine => self.chapter[index].predict(fanout),
        }
    }
}

// CHECK
/// Every model's prediction of one chain against ngspice on the same chain.
#[derive(Clone, Debug)]
pub struct Prediction {
    pub chain: Chain,
    /// the solver's 20-80% edge at the stage's input, which the slope-aware fit is given
    pub input_edge: f64,
    /// by model, in the order of Model::ALL
    pub predicted: [f64; 3],
    pub solver: Option<f64>,
    pub reference: f64,
    /// ngspice's 20-80% edge at the stage's input
    pub reference_edge: f64,
}

impl Prediction {
    /// Error as a share of the bound, 5% or 2 ps of the reference, whichever is larger.
    pub fn share(&self, model: Model) -> f64 {
        check_share(self.predicted[model.index()], self.reference)
    }

    pub fn error_percent(&self, model: Model) -> f64 {
        (self.predicted[model.index()] - self.reference) / self.reference.abs() * 100.0
    }
}

/// The chapter's prediction: the mean over both output edges (eq 4.9) against the mean of
/// ngspice's two delays, by model. The slope-aware one is what the gate holds.
#[derive(Clone, Debug)]
pub struct MeanPrediction {
    pub cell: String,
    pub pin: String,
    pub fanout: usize,
    pub lead_fanout: usize,
    pub predicted: [f64; 3],
    /// the mean of the solver's two delays of the same chains
    pub solver: Option<f64>,
    pub reference: f64,
    /// per-edge errors, percent, by model, rise then fall (a score, not the gate)
    pub edge_errors: [[f64; 2]; 3],
    /// the solver's input edges of the rising and the falling output's chain, then ngspice's
    pub input_edges: [f64; 2],
    pub reference_edges: [f64; 2],
}

impl MeanPrediction {
    pub fn share(&self, model: Model) -> f64 {
        check_share(self.predicted[model.index()], self.reference)
    }

    pub fn error_percent(&self, model: Model) -> f64 {
        (self.predicted[model.index()] - self.reference) / self.reference.abs() * 100.0
    }
}

/// Means of the rise and fall predictions of each pin and place; a pin with one edge missing fails.
pub fn mean_predictions(predictions: &[Prediction]) -> Result<Vec<MeanPrediction>> {
    let mut means: Vec<MeanPrediction> = Vec::new();
    for rise in predictions.iter().filter(|p| p.chain.output_edge == Edge::Rise) {
        let same = |p: &&Prediction| p.chain.cell == rise.chain.cell && p.chain.pin == rise.chain.pin && p.chain.fanout == rise.chain.fanout && p.chain.lead_fanout == rise.chain.lead_fanout;
        let fall = predictions
            .iter()
            .filter(|p| p.chain.output_edge == Edge::Fall)
            .find(same)
            .with_context(|| format!("{} {} at h = {}, k = {}: no falling-output chain", rise.chain.cell, rise.chain.pin, rise.chain.fanout, rise.chain.lead_fanout))?;
        means.push(MeanPrediction {
            cell: rise.chain.cell.clone(),
            pin: rise.chain.pin.clone(),
            fanout: rise.chain.fanout,
            lead_fanout: rise.chain.lead_fanout,
            predicted: Model::ALL.map(|m| (rise.predicted[m.index()] + fall.predicted[m.index()]) / 2.0),
            solver: rise.solver.zip(fall.solver).map(|(r, f)| (r + f) / 2.0),
            reference: (rise.reference + fall.reference) / 2.0,
            edge_errors: Model::ALL.map(|m| [rise.error_percent(m), fall.error_percent(m)]),
            input_edges: [rise.input_edge, fall.input_edge],
            reference_edges: [rise.reference_edge, fall.reference_edge],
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

// SECOND SOURCE
/// inv_1's fitted s of one output edge against ngspice's delays of one inv_1 stage at h = 4
/// behind straight ramps whose 20-80% times are t_ref and 2·t_ref.
#[derive(Clone, Debug)]
pub struct SlopeSource {
    pub output_edge: Edge,
    pub input_edge: Edge,
    pub reference_edge: f64,
    /// ngspice's delays behind t_ref and 2·t_ref
    pub delays: [f64; 2],
    pub fitted: f64,
}

impl SlopeSource {
    pub fn measured(&self) -> f64 {
        (self.delays[1] - self.delays[0]) / self.reference_edge
    }

    pub fn share(&self) -> f64 {
        slope_share(self.fitted, self.measured())
    }
}

/// Distance of a fitted s from a measured one as a share of 10% of the measured one.
pub fn slope_share(fitted: f64, measured: f64) -> f64 {
    if !(fitted.is_finite() && measured.is_finite()) || measured == 0.0 {
        return f64::INFINITY;
    }
    (fitted - measured).abs() / (SECOND_SOURCE_SHARE * measured.abs())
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
    /// t_ref of a rising and of a falling input: the FO4 inverter chain's input edges
    pub reference_edges: [f64; 2],
    pub fo4_solver: f64,
    pub fo4_ngspice: f64,
    pub slope_solver: f64,
    pub slope_ngspice: f64,
    /// 0.7 Reff (CD + CG) of inv_1, with Reff the mean of its two edges
    pub rc_context: f64,
    pub pins: Vec<PinEffort>,
    pub predictions: Vec<Prediction>,
    pub means: Vec<MeanPrediction>,
    /// inv_1's s against ngspice, rising output first, at the second source's corner only
    pub second_source: Option<[SlopeSource; 2]>,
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

/// One pin and output edge's chains.
struct Job<'a> {
    cell: &'a Prepared,
    pin: String,
    output: String,
    output_edge: Edge,
    input_edge: Edge,
    side_state: usize,
}

impl Job<'_> {
    fn chain(&self, (fanout, lead_fanout): Place) -> Result<Chain> {
        Ok(Chain {
            cell: self.cell.cell.name.clone(),
            pin: self.pin.clone(),
            output: self.output.clone(),
            side_state: self.side_state,
            output_edge: self.output_edge,
            fanout,
            lead_fanout,
            side_load: self.cell.pin_capacitance_at(&self.pin, self.side_state)?,
        })
    }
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
                let sense = cell.truth(output)?.sense(pin)?;
                for edge in [Edge::Rise, Edge::Fall] {
                    let side_state = chain_state(cell, pin, output, edge)?;
                    jobs.push(Job { cell, pin: pin.clone(), output: output.clone(), output_edge: edge, input_edge: characterise::input_edge_for(sense, edge)?, side_state });
                }
            }
        }
    }
    let started = Instant::now();
    let places = solved_places();
    let solved: Vec<Vec<Point>> = jobs.par_iter().map(|job| places.iter().map(|&place| solve_chain(job.cell, &job.chain(place)?)).collect::<Result<Vec<_>>>()).collect::<Result<_>>()?;
    let solver_seconds = started.elapsed().as_secs_f64();

    // t_ref of each input direction from the FO4 inverter chain
    let mut references = Vec::new();
    for (job, points) in jobs.iter().zip(&solved) {
        if job.cell.cell.name == inverter_name {
            references.push((job.input_edge, points_at(points, &[(FO4, FO4)])?[0].edge));
        }
    }
    let reference_edges = rise_and_fall(references, "inv_1's FO4 input edges")?;
    let reference_of = |input_edge: Edge| reference_edges[if input_edge == Edge::Rise { 0 } else { 1 }];

    let mut fits: Vec<(String, String, String, Vec<(Edge, (EdgeFit, EdgeEffort, EdgeEffort))>)> = Vec::new();
    for (job, points) in jobs.iter().zip(&solved) {
        let what = || format!("{} {} {} output", job.cell.cell.name, job.pin, job.output_edge.name());
        let fitted = points_at(points, &fit_places())?;
        let aware = EdgeFit::from_points(job.output_edge, job.side_state, fitted.clone(), reference_of(job.input_edge)).with_context(what)?;
        let spanning = plain_line(job.output_edge, job.side_state, &fitted).with_context(what)?;
        let chapter = plain_line(job.output_edge, job.side_state, &points_at(points, &chapter_places())?).with_context(what)?;
        let entry = (job.output_edge, (aware, spanning, chapter));
        match fits.iter_mut().find(|f| f.0 == job.cell.cell.name && f.1 == job.pin) {
            Some(existing) => existing.3.push(entry),
            None => fits.push((job.cell.cell.name.clone(), job.pin.clone(), job.output.clone(), vec![entry])),
        }
    }
    let mut pins = Vec::new();
    for (cell, pin, output, edges) in fits {
        let what = format!("{cell} {pin}");
        let [rise, fall] = rise_and_fall(edges, &what)?;
        pins.push(PinEffort { cell, pin, output, edges: [rise.0, fall.0], spanning: [rise.1, fall.1], chapter: [rise.2, fall.2] });
    }
    let inverter_effort = pins.iter().find(|p| p.cell == inverter_name).context("no inv_1 fit")?;
    let tau = tau_of(&inverter_effort.edges);
    let p_inverter = (inverter_effort.edges[0].intercept + inverter_effort.edges[1].intercept) / 2.0 / tau;

    // ngspice on the check chains and inv_1's FO4 chain
    let mut chains = Vec::new();
    let mut solver_point: HashMap<(String, String, Edge, Place), Point> = HashMap::new();
    for (job, points) in jobs.iter().zip(&solved) {
        for point in points {
            solver_point.insert((job.cell.cell.name.clone(), job.pin.clone(), job.output_edge, (point.fanout, point.lead_fanout)), *point);
        }
        let mut checked = check_places();
        if job.cell.cell.name == inverter_name {
            checked.push((FO4, FO4));
        }
        for place in checked {
            chains.push(job.chain(place)?);
        }
    }
    let key = |chain: &Chain| (chain.cell.clone(), chain.pin.clone(), chain.output_edge, (chain.fanout, chain.lead_fanout));
    let started = Instant::now();
    let references = ngspice_chains(session, &prepared, &chains, &solver_point)?;
    let mut ngspice_seconds = started.elapsed().as_secs_f64();

    let mut predictions = Vec::new();
    let mut ngspice_delay: HashMap<(String, String, Edge, Place), f64> = HashMap::new();
    for (chain, (reference, reference_edge)) in chains.iter().zip(references) {
        ngspice_delay.insert(key(chain), reference);
        if chain.fanout == FO4 && chain.lead_fanout == FO4 {
            continue;
        }
        let pin = pins.iter().find(|p| p.cell == chain.cell && p.pin == chain.pin).context("chain of an unfitted pin")?;
        let point = solver_point.get(&key(chain)).context("a checked chain without a solver point")?;
        predictions.push(Prediction {
            chain: chain.clone(),
            input_edge: point.edge,
            predicted: Model::ALL.map(|model| pin.predict(model, chain.output_edge, chain.fanout, point.edge)),
            solver: Some(point.delay),
            reference,
            reference_edge,
        });
    }
    let solver_delay: HashMap<(String, String, Edge, Place), f64> = solver_point.iter().map(|(k, p)| (k.clone(), p.delay)).collect();
    let mean_over_edges = |table: &HashMap<(String, String, Edge, Place), f64>, fanout: usize| -> Result<f64> {
        let pin = &inverter.inputs[0];
        let of = |edge: Edge| table.get(&(inverter_name.clone(), pin.clone(), edge, (fanout, fanout))).copied().context("missing inv_1 chain");
        Ok((of(Edge::Rise)? + of(Edge::Fall)?) / 2.0)
    };
    let slope_solver = chain_slope(mean_over_edges(&solver_delay, CHECK_FANOUTS[0])?, mean_over_edges(&solver_delay, CHECK_FANOUTS[2])?);
    let slope_ngspice = chain_slope(mean_over_edges(&ngspice_delay, CHECK_FANOUTS[0])?, mean_over_edges(&ngspice_delay, CHECK_FANOUTS[2])?);
    let fo4_solver = mean_over_edges(&solver_delay, FO4)?;

    // 0.7 Reff (CD + CG), for context
    let mut drives: HashMap<String, DeviceDrive> = HashMap::new();
    for key in inverter.cell.device_keys() {
        drives.insert(key.id(), DeviceDrive::new(&key, &inverter.tables[&key.id()], inverter.vdd)?);
    }
    let (pin, output) = (&inverter.inputs[0], &inverter.outputs[0]);
    let reff = (fit::arc_drive(inverter, &drives, pin, output, Edge::Rise)?.reff + fit::arc_drive(inverter, &drives, pin, output, Edge::Fall)?.reff) / 2.0;
    let rc_context = 0.7 * reff * (fit::output_capacitance(inverter, pin, output)?.0 + inverter.pin_capacitance(pin)?);

    let second_source = if session.corner.name == SECOND_SOURCE_CORNER {
        let started = Instant::now();
        let inverter_pin = pins.iter().find(|p| p.cell == inverter_name).context("no inv_1 fit")?;
        let sources = slope_sources(session, inverter, inverter_pin, fo4_solver)?;
        ngspice_seconds += started.elapsed().as_secs_f64();
        Some(sources)
    } else {
        None
    };

    Ok(CornerEffort {
        corner: session.corner.clone(),
        tau,
        p_inverter,
        reference_edges,
        fo4_solver,
        fo4_ngspice: mean_over_edges(&ngspice_delay, FO4)?,
        slope_solver,
        slope_ngspice,
        rc_context,
        pins,
        means: mean_predictions(&predictions)?,
        predictions,
        second_source,
        solver_seconds,
        ngspice_seconds,
    })
}

/// Chains in one deck and one transient: the chains share nothing but the rails. Each chain
/// reports the stage's delay and its input's 20-80% edge.
pub fn render_deck(template: &str, session: &Session, prepared: &[Prepared], chains: &[Chain], stop: f64, max_step: f64) -> Result<String> {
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
        let (near, far) = match under_input {
            Edge::Rise => (EDGE_BAND.0 * vdd, EDGE_BAND.1 * vdd),
            Edge::Fall => (EDGE_BAND.1 * vdd, EDGE_BAND.0 * vdd),
        };
        let direction = under_input.name();
        measures.push(format!(
            "meas tran d{number} trig v({prefix}_a) val={} {direction}=1 targ v({prefix}_b) val={} {}=1\n\
             meas tran e{number} trig v({prefix}_a) val={near} {direction}=1 targ v({prefix}_a) val={far} {direction}=1\n\
             echo EFFORT {number} $&d{number} $&e{number}",
            level(under_input, false),
            level(chain.output_edge, true),
            chain.output_edge.name()
        ));
    }
    // at 10 ps a deck of one cell's chains stepped past its edges and gave delays 0.7% long
    writeln!(runs, "tran 1p {stop:e} 0 {max_step:e}")?;
    runs.push_str(&measures.join("\n"));
    runs.push('\n');
    writeln!(runs, "rusage time")?;
    Ok(verify::fill_template(template, session, &includes, &instances, &runs))
}

const START: f64 = 10e-12;
/// ngspice's steps per 20-80% time of the fastest edge among a cell's chains. With steps of up
/// to 10 ps a deck of inv_1's chains gave its delay at h = 2 0.7% long; with eight steps an edge
/// the delays lie within 0.13% of runs whose steps stop at 1 ps.
const STEPS_PER_EDGE: f64 = 8.0;

/// ngspice's delay and input edge of every chain, one process and one transient per cell and
/// output edge. A transient steps at every chain's edges, so one deck for the library would
/// step each chain at all the others' edges too, and run as long as its slowest chain.
fn ngspice_chains(session: &Session, prepared: &[Prepared], chains: &[Chain], solver: &HashMap<(String, String, Edge, Place), Point>) -> Result<Vec<(f64, f64)>> {
    let path = session.paths.root.join(TEMPLATE_PATH);
    let template = fs::read_to_string(&path).with_context(|| format!("missing deck template {}", path.display()))?;
    let mut groups: Vec<(&Prepared, Edge, Vec<Chain>)> = Vec::new();
    for cell in prepared {
        for edge in [Edge::Rise, Edge::Fall] {
            let group: Vec<Chain> = chains.iter().filter(|c| c.cell == cell.cell.name && c.output_edge == edge).cloned().collect();
            if !group.is_empty() {
                groups.push((cell, edge, group));
            }
        }
    }
    if groups.iter().map(|(_, _, group)| group.len()).sum::<usize>() != chains.len() {
        bail!("a chain of a cell that was not prepared");
    }
    let point = |c: &Chain| solver.get(&(c.cell.clone(), c.pin.clone(), c.output_edge, (c.fanout, c.lead_fanout))).copied().context("a chain without a solver point");
    let results: Vec<Vec<(f64, f64)>> = groups
        .par_iter()
        .map(|(cell, edge, group)| {
            // the other output edge's input edges are this deck's output edges
            let edges = chains.iter().filter(|c| c.cell == cell.cell.name).map(|c| point(c).map(|p| p.edge)).collect::<Result<Vec<f64>>>()?;
            let delays = group.iter().map(|c| point(c).map(|p| p.delay)).collect::<Result<Vec<f64>>>()?;
            let fastest = edges.into_iter().fold(f64::INFINITY, f64::min);
            let slowest = delays.into_iter().fold(0.0, f64::max);
            ngspice_cell_chains(session, &template, cell, *edge, group, slowest, fastest / STEPS_PER_EDGE)
        })
        .collect::<Result<_>>()?;
    let mut by_chain: HashMap<(String, String, Edge, Place), (f64, f64)> = HashMap::new();
    for ((_, _, group), values) in groups.iter().zip(results) {
        for (chain, value) in group.iter().zip(values) {
            by_chain.insert((chain.cell.clone(), chain.pin.clone(), chain.output_edge, (chain.fanout, chain.lead_fanout)), value);
        }
    }
    chains.iter().map(|c| by_chain.get(&(c.cell.clone(), c.pin.clone(), c.output_edge, (c.fanout, c.lead_fanout))).copied().context("a chain that ngspice did not run")).collect()
}

fn ngspice_cell_chains(session: &Session, template: &str, cell: &Prepared, output_edge: Edge, chains: &[Chain], slowest: f64, max_step: f64) -> Result<Vec<(f64, f64)>> {
    if !(max_step > 0.0 && max_step.is_finite() && slowest.is_finite()) {
        bail!("{} {} output: no step or stop time from the solver's chains", cell.cell.name, output_edge.name());
    }
    // the stage's output crosses after the ramp and three stage delays
    let stop = START + 2.0 * SOURCE_SLEW / 0.6 + (LEAD_STAGES as f64 + 2.0) * slowest + 200e-12;
    let deck = render_deck(template, session, std::slice::from_ref(cell), chains, stop, max_step)?;
    let folder = verify::run_folder(session, &format!("effort_{}_{}", short(&cell.cell.name), output_edge.name()))?;
    let log = verify::simulate_deck(session, &folder, &deck, 1)?;
    let values = verify::parse_tagged(&log, "EFFORT", chains.len(), 2).with_context(|| format!("in {}", folder.join("ngspice.log").display()))?;
    fs::remove_dir_all(&folder).ok();
    values
        .into_iter()
        .zip(chains)
        .map(|(v, chain)| {
            if !(v[1] > 0.0) {
                bail!("ngspice gave a 20-80% input edge of {:e} s on {} {} at h = {}, k = {}", v[1], chain.cell, chain.pin, chain.fanout, chain.lead_fanout);
            }
            Ok((v[0], v[1]))
        })
        .collect()
}

/// One stage of `chain`'s cell behind a straight ramp whose 20-80% time is `edge`, driving
/// chain.fanout copies of the cell, for ngspice.
pub fn spice_stage(cell: &Prepared, chain: &Chain, edge: f64, prefix: &str, vdd: f64) -> Result<String> {
    let sense = cell.truth(&chain.output)?.sense(&chain.pin)?;
    let input_edge = characterise::input_edge_for(sense, chain.output_edge)?;
    let (from, to) = if input_edge == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
    let duration = edge / (EDGE_BAND.1 - EDGE_BAND.0);
    let mut text = String::new();
    writeln!(text, "v{prefix} {prefix}_a 0 pwl(0 {from} {START:e} {from} {:e} {to})", START + duration)?;
    let mut stages = vec![("under".to_string(), format!("{prefix}_a"), format!("{prefix}_b"))];
    stages.extend((1..=chain.fanout).map(|copy| (format!("load{copy}"), format!("{prefix}_b"), format!("{prefix}_l{copy}"))));
    for (name, pin_net, output_net) in stages {
        let nets: Vec<String> = port_nets(&cell.cell, chain, &pin_net, &output_net)?.into_iter().map(|(_, net)| net).collect();
        writeln!(text, "x{prefix}_{name} {} {}", nets.join(" "), cell.cell.name)?;
    }
    Ok(text)
}

/// The second source of s: one inv_1 stage at h = 4 behind ramps of t_ref and 2·t_ref per
/// output edge, in one ngspice transient, against the fitted s.
fn slope_sources(session: &Session, inverter: &Prepared, fitted: &PinEffort, fo4: f64) -> Result<[SlopeSource; 2]> {
    let path = session.paths.root.join(TEMPLATE_PATH);
    let template = fs::read_to_string(&path).with_context(|| format!("missing deck template {}", path.display()))?;
    let netlists = verify::netlist_paths(session, &[inverter])?;
    let includes: String = netlists.iter().map(|p| format!(".include \"{}\"\n", p.display())).collect();
    let vdd = session.corner.vdd;
    let (pin, output) = (&inverter.inputs[0], &inverter.outputs[0]);
    let sense = inverter.truth(output)?.sense(pin)?;
    let mut instances = String::new();
    let mut measures = String::new();
    let mut longest: f64 = 0.0;
    let mut number = 0;
    for fit in &fitted.edges {
        let chain = Chain { cell: inverter.cell.name.clone(), pin: pin.clone(), output: output.clone(), side_state: fit.side_state, output_edge: fit.output_edge, fanout: FO4, lead_fanout: FO4, side_load: 0.0 };
        let input_edge = characterise::input_edge_for(sense, fit.output_edge)?;
        for factor in [1.0, 2.0] {
            let edge = factor * fit.reference_edge;
            longest = longest.max(edge);
            let prefix = format!("s{number}");
            instances.push_str(&spice_stage(inverter, &chain, edge, &prefix, vdd)?);
            writeln!(
                measures,
                "meas tran d{number} trig v({prefix}_a) val={} {}=1 targ v({prefix}_b) val={} {}=1\necho SLOPE {number} $&d{number}",
                inverter.thresholds.delay_level(input_edge, false, vdd),
                input_edge.name(),
                inverter.thresholds.delay_level(fit.output_edge, true, vdd),
                fit.output_edge.name()
            )?;
            number += 1;
        }
    }
    let stop = START + longest / (EDGE_BAND.1 - EDGE_BAND.0) + 6.0 * fo4 + 200e-12;
    let runs = format!("tran 0.1p {stop:e} 0 1p\n{measures}rusage time\n");
    let deck = verify::fill_template(&template, session, &includes, &instances, &runs);
    let folder = verify::run_folder(session, "effort_slope")?;
    let log = verify::simulate_deck(session, &folder, &deck, 1)?;
    let delays = verify::parse_tagged(&log, "SLOPE", number, 1).with_context(|| format!("in {}", folder.join("ngspice.log").display()))?;
    fs::remove_dir_all(&folder).ok();
    let sources: Vec<(Edge, SlopeSource)> = fitted
        .edges
        .iter()
        .enumerate()
        .map(|(index, fit)| -> Result<(Edge, SlopeSource)> {
            Ok((
                fit.output_edge,
                SlopeSource {
                    output_edge: fit.output_edge,
                    input_edge: characterise::input_edge_for(sense, fit.output_edge)?,
                    reference_edge: fit.reference_edge,
                    delays: [delays[2 * index][0], delays[2 * index + 1][0]],
                    fitted: fit.edge_slope,
                },
            ))
        })
        .collect::<Result<_>>()?;
    rise_and_fall(sources, "inv_1's second source")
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
                let misses: usize = self.corners.iter().map(|c| c.means_of(&pin.cell, &pin.pin).iter().filter(|p| p.share(Model::SlopeAware) > 1.0).count()).sum();
                let listed = self.listed.iter().any(|(cell, name)| *cell == short(&pin.cell) && *name == pin.pin);
                (pin.cell.clone(), pin.pin.clone(), verdict(misses, listed), misses)
            })
            .collect()
    }

    /// Failures of the gate: unlisted misses, stale rows, tau and FO4 misses, and a second
    /// source of s that misses.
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
            for source in corner.second_source.iter().flatten() {
                if !(source.share() <= 1.0) {
                    failures.push(format!(
                        "{} {}: s of inv_1's {} output {:.4} fitted against {:.4} from ngspice at t_ref and 2·t_ref, past 10%",
                        self.lib.name(),
                        corner.corner.name,
                        source.output_edge.name(),
                        source.fitted,
                        source.measured()
                    ));
                }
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
         stage and k - 1 pin capacitances. In an own-kind chain k = h, so that the stage's input edge is that of its kind at the same \
         fanout. Our solver gives each stage's delay and the 20-80% time t_in of its input edge. The slope-aware line \
         d = tau·(g·h + p) + s·(t_in - t_ref) is fitted to them by least squares per output edge, over the own-kind chains at \
         h = 1, 4, 7 and 10 and the chains at h = 4 whose lead stages drive k = 1 and 10, so that edge and load vary apart. t_ref is \
         the input edge of inv_1's FO4 chain in the same direction, so that g and p are the figures of \"Inverter speed and \
         propagation delay\" (section 4.4.3, eqs 4.14 and 4.15) at that edge; s is in ps of delay per ps of edge. tau is the mean \
         slope of inv_1's two fits, so that inv_1's mean g is 1. The fits predict where nothing was fitted, at h = 2, 6 and 9 with \
         the chain's own edge and at h = 4 with k = 2 and 6, each given the edge that the solver's chain measures at the stage's \
         input, and ngspice runs the same chains on the plain netlists, the chains of a cell and output edge in one transient whose \
         steps are at most an eighth of the fastest edge among the cell's chains. \
         A prediction must hold ngspice within 5% or 2 ps. A plain line over h = 1, 4, 7 and 10 and the chapter's plain line over \
         h = 1, 3, 4 and 5 predict the same chains beside it, so that the effects of the edge and of the spanning fanouts show \
         apart. Run: `{command}`, {date}, {seconds:.0} s wall.\n"
    )?;

    // tau
    writeln!(text, "## tau, the FO4 delay and t_ref\n")?;
    writeln!(text, "{run}")?;
    writeln!(text, "| corner | tau (ps) | p of inv_1 | t_ref, rising input (ps) | t_ref, falling input (ps) | FO4, solver (ps) | FO4, ngspice (ps) | (d9 - d2)/7, solver (ps) | same, ngspice (ps) | slope error | 0.7·Reff·(CD + CG) of inv_1 (ps), for context | solver (s) | ngspice (s) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    for corner in &library.corners {
        writeln!(
            text,
            "| {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:+.2}% | {:.3} | {:.1} | {:.1} |",
            corner.corner.name,
            corner.tau * 1e12,
            corner.p_inverter,
            corner.reference_edges[0] * 1e12,
            corner.reference_edges[1] * 1e12,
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

    // g, p and s
    let verdicts = library.verdicts();
    writeln!(text, "\n## g, p and s\n")?;
    writeln!(
        text,
        "g and p at t_ref per output edge and their mean over edges, and s per output edge. A pin whose predictions miss stands on \
         signoff/pending and its figures are left out.\n"
    )?;
    writeln!(text, "{run}")?;
    let corners: Vec<&str> = library.corners.iter().map(|c| c.corner.name.as_str()).collect();
    writeln!(
        text,
        "| cell | pin | {} |",
        corners.iter().map(|c| format!("g rise / fall / mean at {c} | p rise / fall / mean at {c} | s rise / fall at {c}")).collect::<Vec<_>>().join(" | ")
    )?;
    writeln!(text, "|---|---|{}", "---|---|---|".repeat(corners.len()))?;
    for (cell, pin, verdict, misses) in &verdicts {
        let mut columns = Vec::new();
        for corner in &library.corners {
            let fitted = corner.pins.iter().find(|p| p.cell == *cell && p.pin == *pin).context("pin missing at a corner")?;
            if *verdict == Verdict::Written {
                let [rise, fall, mean] = fitted.figures(corner.tau)?;
                let [s_rise, s_fall] = fitted.edge_slopes();
                columns.push(format!("{:.3} / {:.3} / {:.3}", rise.0, fall.0, mean.0));
                columns.push(format!("{:.3} / {:.3} / {:.3}", rise.1, fall.1, mean.1));
                columns.push(format!("{s_rise:.3} / {s_fall:.3}"));
            } else {
                let reason = match verdict {
                    Verdict::Listed => format!("on signoff/pending ({misses} misses)"),
                    Verdict::Missed => format!("missed ({misses} predictions)"),
                    _ => "stale pending row".to_string(),
                };
                columns.extend([reason.clone(), reason.clone(), reason]);
            }
        }
        writeln!(text, "| {} | {} | {} |", short(cell), pin, columns.join(" | "))?;
    }

    // second source
    let sources: Vec<(&CornerEffort, &SlopeSource)> = library.corners.iter().flat_map(|c| c.second_source.iter().flatten().map(move |s| (c, s))).collect();
    if !sources.is_empty() {
        writeln!(text, "\n## Second source of s\n")?;
        writeln!(
            text,
            "ngspice runs one inv_1 stage driving four copies of inv_1 behind straight ramps whose 20-80% times are t_ref and \
             2·t_ref. The difference of its two delays over t_ref must hold inv_1's fitted s within 10%.\n"
        )?;
        writeln!(text, "{run}")?;
        writeln!(text, "| corner | output edge | t_ref (ps) | ngspice delay at t_ref (ps) | at 2·t_ref (ps) | s from ngspice | s fitted | error | met |")?;
        writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
        for (corner, source) in sources {
            writeln!(
                text,
                "| {} | {} | {:.3} | {:.3} | {:.3} | {:.4} | {:.4} | {:+.2}% | {} |",
                corner.corner.name,
                source.output_edge.name(),
                source.reference_edge * 1e12,
                source.delays[0] * 1e12,
                source.delays[1] * 1e12,
                source.measured(),
                source.fitted,
                (source.fitted / source.measured() - 1.0) * 100.0,
                if source.share() <= 1.0 { "yes" } else { "no" }
            )?;
        }
    }

    // predictions
    writeln!(text, "\n## Predictions against ngspice\n")?;
    writeln!(
        text,
        "The gate holds the chapter's average delay (eq 4.9) of the slope-aware fit: the mean g, p and s predict the mean of the \
         rising and falling output's delays, against the mean of ngspice's two. The per-edge errors stand beside it as a score, and \
         the plain lines' predictions of the same chains for comparison.\n"
    )?;
    writeln!(text, "{run}")?;
    writeln!(text, "| corner | model | worst mean prediction | error | share of 5% or 2 ps | misses | worst per-edge prediction (score) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    for corner in &library.corners {
        for model in Model::ALL {
            let shares: Vec<f64> = corner.means.iter().map(|m| m.share(model)).collect();
            let m = &corner.means[worst(&shares).context("no prediction")?];
            let edge_shares: Vec<f64> = corner.predictions.iter().map(|p| p.share(model)).collect();
            let e = &corner.predictions[worst(&edge_shares).context("no prediction")?];
            writeln!(
                text,
                "| {} | {} | {} {} at h = {}, k = {} | {:+.2}% ({:+.3} ps) | {:.2} | {} of {} | {} {} {} at h = {}, k = {}: {:+.2}%, {} of {} past 5% or 2 ps |",
                corner.corner.name,
                model.label(),
                short(&m.cell),
                m.pin,
                m.fanout,
                m.lead_fanout,
                m.error_percent(model),
                (m.predicted[model.index()] - m.reference) * 1e12,
                m.share(model),
                shares.iter().filter(|&&s| s > 1.0).count(),
                shares.len(),
                short(&e.chain.cell),
                e.chain.pin,
                e.chain.output_edge.name(),
                e.chain.fanout,
                e.chain.lead_fanout,
                e.error_percent(model),
                edge_shares.iter().filter(|&&s| s > 1.0).count(),
                edge_shares.len()
            )?;
        }
    }

    // per pin
    writeln!(text, "\n### Per pin\n")?;
    writeln!(text, "The worst share of the bound of each pin's mean predictions over the three corners and five checked chains, by model.\n")?;
    writeln!(text, "{run}")?;
    writeln!(text, "| cell | pin | {} |", Model::ALL.map(|m| format!("{}: worst share, where", m.label())).join(" | "))?;
    writeln!(text, "|---|---|{}", "---|".repeat(Model::ALL.len()))?;
    for (cell, pin, _, _) in &verdicts {
        let mut columns = Vec::new();
        for model in Model::ALL {
            let means: Vec<(&CornerEffort, &MeanPrediction)> = library.corners.iter().flat_map(|c| c.means_of(cell, pin).into_iter().map(move |m| (c, m))).collect();
            let shares: Vec<f64> = means.iter().map(|(_, m)| m.share(model)).collect();
            let (corner, m) = means[worst(&shares).context("a pin without predictions")?];
            columns.push(format!("{:.2}, {:+.2}% at h = {}, k = {}, {}", m.share(model), m.error_percent(model), m.fanout, m.lead_fanout, corner.corner.name));
        }
        writeln!(text, "| {} | {} | {} |", short(cell), pin, columns.join(" | "))?;
    }

    // every prediction
    writeln!(text, "\n### Every prediction\n")?;
    writeln!(
        text,
        "Input edges are the 20-80% times at the stage's input in the rising and the falling output's chain. The slope-aware fit is \
         given the solver's; ngspice's stand beside them.\n"
    )?;
    writeln!(text, "{run}")?;
    writeln!(
        text,
        "| corner | cell | pin | h | k | input edges, solver (ps) | input edges, ngspice (ps) | ngspice mean (ps) | slope-aware mean (ps) | error | met | rise error | fall error | {} error | {} error | solver's own mean error |",
        Model::SpanningLine.label(),
        Model::ChapterLine.label()
    )?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    for corner in &library.corners {
        for m in &corner.means {
            let model = Model::SlopeAware;
            writeln!(
                text,
                "| {} | {} | {} | {} | {} | {:.1} / {:.1} | {:.1} / {:.1} | {:.3} | {:.3} | {:+.2}% | {} | {:+.2}% | {:+.2}% | {:+.2}% | {:+.2}% | {} |",
                corner.corner.name,
                short(&m.cell),
                m.pin,
                m.fanout,
                m.lead_fanout,
                m.input_edges[0] * 1e12,
                m.input_edges[1] * 1e12,
                m.reference_edges[0] * 1e12,
                m.reference_edges[1] * 1e12,
                m.reference * 1e12,
                m.predicted[model.index()] * 1e12,
                m.error_percent(model),
                if m.share(model) <= 1.0 { "yes" } else { "no" },
                m.edge_errors[model.index()][0],
                m.edge_errors[model.index()][1],
                m.error_percent(Model::SpanningLine),
                m.error_percent(Model::ChapterLine),
                m.solver.map_or("none".to_string(), |d| format!("{:+.2}%", (d - m.reference) / m.reference * 100.0))
            )?;
        }
    }
    Ok(text)
}
