use anyhow::{Context, Result, bail};
use nalgebra::DVector;
use rayon::prelude::*;
use std::fmt::Write as _;
use std::fs;
use std::path::PathBuf;
use std::time::Instant;

use crate::cell::corner::Corner;
use crate::cell::kit::{Kit, Lib};
use crate::cell::netlist::{Capacitor, Mosfet, Subckt, to_spice};
use crate::chapter::compare::{PHYSICAL_BAND, figures};
use crate::chapter::{effort, fit};
use crate::checks::verify;
use crate::liberty;
use crate::solver::characterise::{Paths, Prepared, Session};
use crate::solver::measure::{self, Edge};
use crate::solver::{Circuit, RAILS, Settings, Waveform};

pub mod optimum;
pub mod report;

pub const DEFAULT_LOAD: f64 = 600.0;
pub const STAGES: [usize; 7] = [1, 2, 3, 4, 5, 6, 7];
pub const RAMP: f64 = 50e-12; // input edge from 20% to 80% of the swing
pub const GATE_CORNER: &str = "tt_027C_1v80";
pub const TEMPLATE_PATH: &str = "decks/taper_chain.sp";
pub const INVERTER: &str = "inv_1";
pub const CHAPTER_DOUBLING: (f64, f64, f64) = (4.0, 8.0, 0.20); // f from 4 to 8 costs about 20%
const START: f64 = 10e-12;
const SETTLE_SHARE: f64 = 0.01;
const INPUT: &str = "IN";
const OUTPUT: &str = "OUT";
const TAG: &str = "TAPER";

// SETTINGS
#[derive(Clone, Debug, PartialEq)]
pub struct Setting {
    pub lib: Lib,
    pub corner: Corner,
}

impl Setting {
    pub fn gated(&self) -> bool {
        self.corner.name == GATE_CORNER
    }

    pub fn label(&self) -> String {
        format!("{} {}", self.lib.name(), self.corner.name)
    }
}

/// hd at the three tt temperatures and hdll at tt_027C_1v80 when neither list is given, else
/// every library at every corner (hd and tt_027C_1v80 where one list is empty).
pub fn settings(libs: &[Lib], corners: &[Corner]) -> Result<Vec<Setting>> {
    if libs.is_empty() && corners.is_empty() {
        let mut list: Vec<Setting> = fit::CORNERS.iter().map(|name| Ok(Setting { lib: Lib::Hd, corner: Corner::parse(name)? })).collect::<Result<_>>()?;
        list.push(Setting { lib: Lib::Hdll, corner: Corner::parse(GATE_CORNER)? });
        return Ok(list);
    }
    let libs = if libs.is_empty() { vec![Lib::Hd] } else { libs.to_vec() };
    let corners = if corners.is_empty() { vec![Corner::parse(GATE_CORNER)?] } else { corners.to_vec() };
    Ok(libs.iter().flat_map(|&lib| corners.iter().map(move |corner| Setting { lib, corner: corner.clone() })).collect())
}

// FIGURES
/// tau and p of inv_1 from the effort fit, and its input capacitance from our Liberty.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub tau: f64,         // s
    pub p: f64,           // units of tau
    pub capacitance: f64, // F
    pub effort_file: PathBuf,
    pub liberty_file: PathBuf,
}

pub fn liberty_path(build: &std::path::Path, setting: &Setting) -> PathBuf {
    build.join("lib").join(setting.lib.name()).join(format!("{}.lib", setting.corner.name))
}

/// The input capacitance of a pin as our Liberty writes it, in farads.
pub fn read_capacitance(text: &str, origin: &str, cell: &str, pin: &str) -> Result<f64> {
    let header = liberty::read_header(text, origin)?;
    let farads = verify::load_unit_farads(&header)?;
    let value = liberty::read_capacitance(text, origin, cell, pin)? * farads;
    if !(value.is_finite() && value > 0.0) {
        bail!("{origin}: {cell}/{pin} capacitance {value:e} F is not a positive number");
    }
    Ok(value)
}

pub fn figures(build: &std::path::Path, setting: &Setting, pin: &str) -> Result<Figures> {
    let effort = figures::load_effort(build, setting.lib, &setting.corner.name)?;
    if !(effort.p_inverter.is_finite() && effort.p_inverter >= 0.0) {
        bail!("p of inv_1 at {} is {}, not a parasitic delay", setting.label(), effort.p_inverter);
    }
    let liberty_file = liberty_path(build, setting);
    let text = fs::read_to_string(&liberty_file)
        .with_context(|| format!("missing Liberty {} (run `make lib LIB={} CORNER={}` first)", liberty_file.display(), setting.lib.name(), setting.corner.name))?;
    let capacitance = read_capacitance(&text, &liberty_file.display().to_string(), &setting.lib.full_cell(INVERTER), pin)?;
    Ok(Figures {
        tau: effort.tau,
        p: effort.p_inverter,
        capacitance,
        effort_file: effort::csv_path(build, setting.lib.name(), &setting.corner.name),
        liberty_file,
    })
}

// PREDICTION
/// The chapter's optimum for a load of x: f from eq 4.30, N = ln x / ln f, its nearest whole
/// number and the delay of eq 4.28 there with f = x^(1/N).
#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub factor: f64,
    pub count: f64,
    pub stages: usize,
    pub delay: f64, // s, at the whole stage count
}

pub fn predict(x: f64, p: f64, tau: f64) -> Result<Prediction> {
    let factor = optimum::optimum_factor(p)?;
    let count = optimum::stage_count(x, factor)?;
    let stages = optimum::whole_stages(count)?;
    let delay = optimum::delay(stages as f64, p, optimum::factor(x, stages)?) * tau;
    Ok(Prediction { factor, count, stages, delay })
}

// CHAINS
/// Output edge of an inverter chain of `stages` for an input edge.
pub fn output_edge(input: Edge, stages: usize) -> Edge {
    match (input, stages % 2 == 1) {
        (Edge::Rise, true) => Edge::Fall,
        (Edge::Fall, true) => Edge::Rise,
        (edge, false) => edge,
    }
}

fn stage_net(k: usize, stages: usize) -> String {
    if k == 0 {
        INPUT.to_string()
    } else if k == stages {
        OUTPUT.to_string()
    } else {
        format!("N{k}")
    }
}

/// A chain of the inverter, stage k scaled by sizes[k] with device-level m, as one flat
/// subcircuit with the ports IN, OUT and the rails.
pub fn flat_chain(cell: &Subckt, sizes: &[usize]) -> Result<Subckt> {
    let (inputs, outputs) = (cell.inputs(), cell.outputs());
    let ([input], [output]) = (inputs.as_slice(), outputs.as_slice()) else {
        bail!("{} is not an inverter with one input and one output", cell.name);
    };
    if sizes.is_empty() || sizes.contains(&0) {
        bail!("stage sizes {sizes:?} must hold at least one stage and no zero");
    }
    let internal = cell.internal_nodes();
    let stages = sizes.len();
    let mut devices = Vec::new();
    let mut capacitors = Vec::new();
    for (k, &size) in sizes.iter().enumerate() {
        let map = |node: &str| -> Result<String> {
            if node == input {
                Ok(stage_net(k, stages))
            } else if node == output {
                Ok(stage_net(k + 1, stages))
            } else if RAILS.contains(&node) {
                Ok(node.to_string())
            } else if internal.iter().any(|n| n == node) {
                Ok(format!("S{k}_{node}"))
            } else {
                bail!("{}: node {} is neither port nor internal", cell.name, node)
            }
        };
        for device in &cell.devices {
            devices.push(Mosfet {
                name: format!("X{k}_{}", device.name),
                drain: map(&device.drain)?,
                gate: map(&device.gate)?,
                source: map(&device.source)?,
                bulk: map(&device.bulk)?,
                key: device.key.clone(),
                m: device.m * size as f64,
                geometry: device.geometry,
            });
        }
        for capacitor in &cell.capacitors {
            capacitors.push(Capacitor { name: format!("C{k}_{}", capacitor.name), a: map(&capacitor.a)?, b: map(&capacitor.b)?, value: capacitor.value * size as f64 });
        }
    }
    let mut ports = vec![INPUT.to_string(), OUTPUT.to_string()];
    ports.extend(RAILS.iter().map(|r| r.to_string()));
    Ok(Subckt { name: format!("taper_n{stages}"), ports, devices, capacitors })
}

fn ramp(edge: Edge, start: f64, vdd: f64) -> Waveform {
    let (from, to) = match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    Waveform::Ramp { start, duration: RAMP / PHYSICAL_BAND, from, to }
}

/// Delay of a chain on the solver, from its input's to its output's delay threshold.
pub fn solve_chain(prepared: &Prepared, chain: &Subckt, stages: usize, load: f64, input_edge: Edge) -> Result<f64> {
    let vdd = prepared.vdd;
    let drive = ramp(input_edge, 0.0, vdd);
    let Waveform::Ramp { duration, .. } = drive else { unreachable!() };
    let circuit = Circuit::new(chain, &prepared.tables, vdd, &[(INPUT.to_string(), drive.clone())], &[(OUTPUT.to_string(), load)])?;

    // stage outputs start at their levels and must all settle on the others
    let mut guess = vec![vdd / 2.0; circuit.unknowns.len()];
    let mut settle = Vec::new();
    let mut edge = input_edge;
    for k in 1..=stages {
        edge = output_edge(edge, 1);
        let index = circuit.unknown(&stage_net(k, stages))?;
        let (before, after) = if edge == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
        guess[index] = before;
        settle.push((index, after));
    }
    let done = |time: f64, x: &DVector<f64>| time >= duration && settle.iter().all(|&(i, target)| (x[i] - target).abs() < SETTLE_SHARE * vdd);
    let trace = circuit
        .transient(&guess, &Settings::for_ramp(duration, vdd), &done)
        .with_context(|| format!("{} chain of {stages} stages, input {}", prepared.cell.name, input_edge.name()))?;

    let out_edge = output_edge(input_edge, stages);
    let output = trace.node(circuit.unknown(OUTPUT)?);
    let start = prepared.thresholds.input_time(input_edge, &drive)?;
    let end = measure::crossing(&trace.time, &output, prepared.thresholds.delay_level(out_edge, true, vdd), out_edge, 0.0).context("the chain's output never crosses its threshold")?;
    Ok(end - start)
}

/// Every chain of one setting in one deck and one transient, both input edges of each.
pub fn render_deck(template: &str, session: &Session, prepared: &Prepared, chains: &[(usize, Subckt)], load: f64, stop: f64) -> Result<String> {
    let vdd = session.corner.vdd;
    let mut instances = String::new();
    let mut measures = String::new();
    for (_, chain) in chains {
        instances.push_str(&to_spice(chain));
    }
    let mut number = 0;
    for (stages, chain) in chains {
        let stages = *stages;
        for input_edge in [Edge::Rise, Edge::Fall] {
            let Waveform::Ramp { start, duration, from, to } = ramp(input_edge, START, vdd) else { unreachable!() };
            let out_edge = output_edge(input_edge, stages);
            writeln!(instances, "vc{number} c{number}_in 0 pwl(0 {from} {start:e} {from} {:e} {to})", start + duration)?;
            writeln!(instances, "xc{number} c{number}_in c{number}_out {} {}", RAILS.join(" "), chain.name)?;
            writeln!(instances, "cl{number} c{number}_out 0 {load:e}")?;
            writeln!(
                measures,
                "meas tran d{number} trig v(c{number}_in) val={} {}=1 targ v(c{number}_out) val={} {}=1\necho {TAG} {number} $&d{number}",
                prepared.thresholds.delay_level(input_edge, false, vdd),
                input_edge.name(),
                prepared.thresholds.delay_level(out_edge, true, vdd),
                out_edge.name()
            )?;
            number += 1;
        }
    }
    let runs = format!("tran 1p {stop:e} 0 10p\n{measures}rusage time\n");
    Ok(verify::fill_template(template, session, "", &instances, &runs))
}

/// The TAPER lines of an ngspice log, one delay per chain and input edge.
pub fn parse_delays(log: &str, count: usize) -> Result<Vec<f64>> {
    let values = verify::parse_tagged(log, TAG, count, 1)?;
    values
        .into_iter()
        .enumerate()
        .map(|(number, v)| if v[0] > 0.0 { Ok(v[0]) } else { bail!("ngspice delay of chain {number} is {} s, not positive", v[0]) })
        .collect()
}

// RESULTS
/// One chain's delays by input edge (rise, fall), seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct ChainRun {
    pub stages: usize,
    pub factor: f64,
    pub sizes: Vec<usize>,
    pub predicted: f64,
    pub solver: [f64; 2],
    pub ngspice: [f64; 2],
}

impl ChainRun {
    pub fn solver_mean(&self) -> f64 {
        (self.solver[0] + self.solver[1]) / 2.0
    }

    pub fn ngspice_mean(&self) -> f64 {
        (self.ngspice[0] + self.ngspice[1]) / 2.0
    }

    /// The larger share of the 5% or 2 ps bound over the two input edges.
    pub fn share(&self) -> f64 {
        effort::check_share(self.solver[0], self.ngspice[0]).max(effort::check_share(self.solver[1], self.ngspice[1]))
    }

    pub fn error_percent(&self, edge: usize) -> f64 {
        (self.solver[edge] / self.ngspice[edge] - 1.0) * 100.0
    }
}

pub struct SettingRun {
    pub setting: Setting,
    pub load: f64, // the chapter's x
    pub figures: Figures,
    pub prediction: Prediction,
    pub chains: Vec<ChainRun>,
    pub solver_seconds: f64,
    pub ngspice_seconds: f64,
}

/// The measured optimum: the index of the chain with the least delay.
pub fn fastest(chains: &[ChainRun], delay: &dyn Fn(&ChainRun) -> f64) -> Result<usize> {
    fit::least_delay(&chains.iter().map(delay).collect::<Vec<_>>())
}

/// The chain whose factor lies nearest a given factor, on a log scale.
pub fn nearest_factor(chains: &[ChainRun], factor: f64) -> Option<usize> {
    let distance = |c: &ChainRun| (c.factor / factor).ln().abs();
    (0..chains.len()).min_by(|&a, &b| distance(&chains[a]).total_cmp(&distance(&chains[b])))
}

impl SettingRun {
    pub fn load_farads(&self) -> f64 {
        self.load * self.figures.capacitance
    }

    /// Chains past 5% or 2 ps on either edge.
    pub fn misses(&self) -> Vec<&ChainRun> {
        self.chains.iter().filter(|c| c.share() > 1.0).collect()
    }
}

/// The solver's largest error against ngspice over chains and input edges, as (setting, chain,
/// edge) indices; none when no chain ran.
pub fn largest_error(runs: &[SettingRun]) -> Option<(usize, usize, usize)> {
    let error = |&(run, chain, edge): &(usize, usize, usize)| runs[run].chains[chain].error_percent(edge).abs();
    runs.iter()
        .enumerate()
        .flat_map(|(run, setting)| (0..setting.chains.len()).flat_map(move |chain| (0..2).map(move |edge| (run, chain, edge))))
        .max_by(|a, b| error(a).total_cmp(&error(b)))
}

// RUN
fn run_setting(paths: &Paths, kit: &Kit, setting: &Setting, figures: Figures, load: f64, say: &(dyn Fn(String) + Sync)) -> Result<SettingRun> {
    let session = Session::new(kit.clone(), setting.lib, setting.corner.clone(), paths.clone())?;
    let prepared = session.prepare(INVERTER, &mut |line| say(line))?;
    let prediction = predict(load, figures.p, figures.tau)?;
    let farads = load * figures.capacitance;

    let plans: Vec<(usize, f64, Vec<usize>)> = STAGES.iter().map(|&n| Ok((n, optimum::factor(load, n)?, optimum::sizes(load, n)?))).collect::<Result<_>>()?;
    let chains: Vec<(usize, Subckt)> = plans.iter().map(|(stages, _, sizes)| Ok((*stages, flat_chain(&prepared.cell, sizes)?))).collect::<Result<_>>()?;

    let started = Instant::now();
    let solved: Vec<[f64; 2]> = chains
        .par_iter()
        .map(|(stages, chain)| Ok([solve_chain(&prepared, chain, *stages, farads, Edge::Rise)?, solve_chain(&prepared, chain, *stages, farads, Edge::Fall)?]))
        .collect::<Result<_>>()?;
    let solver_seconds = started.elapsed().as_secs_f64();

    // long enough for the slowest chain's output to cross
    let started = Instant::now();
    let template_path = paths.root.join(TEMPLATE_PATH);
    let template = fs::read_to_string(&template_path).with_context(|| format!("missing deck template {}", template_path.display()))?;
    let slowest = solved.iter().flatten().fold(0.0_f64, |a, &b| a.max(b));
    let stop = START + RAMP / PHYSICAL_BAND + 2.0 * slowest + 200e-12;
    let deck = render_deck(&template, &session, &prepared, &chains, farads, stop)?;
    let folder = verify::run_folder(&session, "taper")?;
    let log = verify::simulate_deck(&session, &folder, &deck, 1)?;
    let delays = parse_delays(&log, 2 * chains.len()).with_context(|| format!("in {}", folder.join("ngspice.log").display()))?;
    fs::remove_dir_all(&folder).ok();
    let ngspice_seconds = started.elapsed().as_secs_f64();

    let runs = plans
        .into_iter()
        .zip(solved)
        .enumerate()
        .map(|(i, ((stages, factor, sizes), solver))| ChainRun {
            stages,
            factor,
            sizes,
            predicted: optimum::delay(stages as f64, figures.p, factor) * figures.tau,
            solver,
            ngspice: [delays[2 * i], delays[2 * i + 1]],
        })
        .collect();
    say(format!("taper {}: {:.3} s solver, {:.1} s ngspice", setting.label(), solver_seconds, ngspice_seconds));
    Ok(SettingRun { setting: setting.clone(), load, figures, prediction, chains: runs, solver_seconds, ngspice_seconds })
}

/// Every setting, tables swept first one library at a time so that no two sweeps share a folder.
pub fn run(paths: &Paths, kit: &Kit, settings: &[Setting], load: f64, say: &(dyn Fn(String) + Sync)) -> Result<Vec<SettingRun>> {
    if !(load.is_finite() && load > 1.0) {
        bail!("a load of x = {load} inverter inputs is no larger than the reference inverter's own input, so no buffer is needed and no chain runs");
    }

    // every figure is read before anything is swept or simulated
    let mut all = Vec::new();
    for setting in settings {
        let (inverter, made) = paths.ensure_netlist(kit, setting.lib, &setting.lib.full_cell(INVERTER))?;
        if made {
            say(format!("extracted {} into {}", inverter.name, paths.netlists(setting.lib).display()));
        }
        let pin = inverter.inputs().first().context("inv_1 has no input")?.clone();
        all.push(figures(&paths.build, setting, &pin).with_context(|| format!("taper at {}", setting.label()))?);
    }

    for lib in [Lib::Hd, Lib::Hdll] {
        let corners: Vec<Corner> = settings.iter().filter(|s| s.lib == lib).map(|s| s.corner.clone()).collect();
        if !corners.is_empty() {
            fit::sweep_corners(paths, kit, lib, &corners, &[lib.full_cell(INVERTER)], say)?;
        }
    }
    settings
        .par_iter()
        .zip(all)
        .map(|(setting, figures)| run_setting(paths, kit, setting, figures, load, say).with_context(|| format!("taper at {}", setting.label())))
        .collect()
}

/// The gate's failures: every chain past 5% or 2 ps at a gated setting.
pub fn failures(runs: &[SettingRun]) -> Vec<String> {
    let mut failures = Vec::new();
    for run in runs.iter().filter(|r| r.setting.gated()) {
        for chain in run.misses() {
            failures.push(format!(
                "{} N = {}: solver {:.2} / {:.2} ps against ngspice {:.2} / {:.2} ps (input rise / fall), past 5% or 2 ps",
                run.setting.label(),
                chain.stages,
                chain.solver[0] * 1e12,
                chain.solver[1] * 1e12,
                chain.ngspice[0] * 1e12,
                chain.ngspice[1] * 1e12
            ));
        }
    }
    failures
}
