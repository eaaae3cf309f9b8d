use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};

use nalgebra::DVector;

use crate::cell::corner::Corner;
use crate::cell::kit::{self, KitHeader, Kit, Lib};
use crate::cell::logic::{Sense, TruthTable};
use crate::cell::netlist::{self, Flavour, Subckt};
use crate::liberty;
use crate::solver::measure::{self, Driver, Edge, Thresholds, Timing};
use crate::solver::matched;
use crate::solver::refine;
use crate::solver::{Circuit, Settings, TableSet, Waveform};
use crate::tables::sweep;
use crate::tables::table;

pub const MAX_TRANSITION_NS: f64 = 1.5;
const SETTLE_SHARE: f64 = 0.01;

pub fn thresholds(header: &KitHeader) -> Thresholds {
    Thresholds {
        input_rise: header.input_threshold_pct_rise,
        input_fall: header.input_threshold_pct_fall,
        output_rise: header.output_threshold_pct_rise,
        output_fall: header.output_threshold_pct_fall,
        slew_lower_rise: header.slew_lower_threshold_pct_rise,
        slew_lower_fall: header.slew_lower_threshold_pct_fall,
        slew_upper_rise: header.slew_upper_threshold_pct_rise,
        slew_upper_fall: header.slew_upper_threshold_pct_fall,
        derate: header.slew_derate_from_library,
    }
}

/// Where a run reads and writes: the project root (decks), the build folder, and the
/// netlist flavour, which names the folders of netlists, libraries and reports.
#[derive(Clone, Debug)]
pub struct Paths {
    pub root: PathBuf,
    pub build: PathBuf,
    pub flavour: Flavour,
}

impl Paths {
    /// Paths of the plain netlists.
    pub fn new(root: PathBuf, build: PathBuf) -> Paths {
        Paths { root, build, flavour: Flavour::Plain }
    }

    pub fn with_flavour(self, flavour: Flavour) -> Paths {
        Paths { flavour, ..self }
    }

    /// A library's name in this flavour: hd, hd_extracted.
    pub fn library_name(&self, lib: Lib) -> String {
        self.flavour.library_name(lib)
    }

    pub fn netlists(&self, lib: Lib) -> PathBuf {
        self.build.join("netlists").join(self.library_name(lib))
    }

    pub fn layout(&self, lib: Lib) -> netlist::Layout {
        netlist::Layout::new(&self.root, &self.build, lib)
    }

    /// A cell's normalised netlist in this flavour, made on demand; says whether it was made.
    pub fn ensure_netlist(&self, kit: &Kit, lib: Lib, cell: &str) -> Result<(netlist::Subckt, bool)> {
        let layout = self.layout(lib);
        netlist::ensure_from(self.source(kit, &layout), lib, cell, &self.netlists(lib))
    }

    /// Normalised copies of cells in this flavour, kept where present unless `force`.
    pub fn extract(&self, kit: &Kit, lib: Lib, cells: &[String], force: bool) -> Result<Vec<(String, netlist::ExtractOutcome)>> {
        let layout = self.layout(lib);
        netlist::extract_from(self.source(kit, &layout), lib, cells, &self.netlists(lib), force)
    }

    fn source<'a>(&self, kit: &'a Kit, layout: &'a netlist::Layout) -> netlist::Source<'a> {
        match self.flavour {
            Flavour::Plain => netlist::Source::Kit(kit),
            Flavour::Extracted => netlist::Source::Layout(layout),
        }
    }

    pub fn tables(&self) -> PathBuf {
        self.build.join("tables")
    }

    pub fn sweep_run(&self, label: &str) -> PathBuf {
        self.build
            .join("runs")
            .join(format!("sweep_{}_{}", label, std::process::id()))
    }
}

/// Every distinct device of some cells of a library, extracting missing netlists; `say` hears
/// which were extracted.
pub fn cell_devices(kit: &Kit, lib: Lib, cells: &[String], paths: &Paths, say: &mut dyn FnMut(String)) -> Result<Vec<netlist::DeviceKey>> {
    let mut devices = Vec::new();
    for cell in cells {
        let (subckt, made) = paths.ensure_netlist(kit, lib, cell)?;
        if made {
            say(format!("extracted {cell}"));
        }
        for key in subckt.device_keys() {
            if !devices.contains(&key) {
                devices.push(key);
            }
        }
    }
    Ok(devices)
}

/// One library at one corner.
pub struct Session {
    pub kit: Kit,
    pub lib: Lib,
    pub corner: Corner,
    pub header: KitHeader,
    pub thresholds: Thresholds,
    pub paths: Paths,
}

impl Session {
    pub fn new(kit: Kit, lib: Lib, corner: Corner, paths: Paths) -> Result<Session> {
        let header = kit::read_kit_header(&kit, lib)?;
        let thresholds = thresholds(&header);
        Ok(Session { kit, lib, corner, header, thresholds, paths })
    }

    pub fn flavour(&self) -> Flavour {
        self.paths.flavour
    }

    /// The library's name in its flavour (hd, hd_extracted), which names its build folders
    /// and reports.
    pub fn name(&self) -> String {
        self.paths.library_name(self.lib)
    }

    pub fn netlists(&self) -> PathBuf {
        self.paths.netlists(self.lib)
    }

    /// Netlist and tables of one cell, extracted and swept on demand; `say` hears what was made.
    pub fn prepare(&self, cell: &str, say: &mut dyn FnMut(String)) -> Result<Prepared> {
        let full = self.lib.full_cell(cell);
        let (subckt, made) = self.paths.ensure_netlist(&self.kit, self.lib, &full)?;
        if made {
            say(format!("extracted {} into {}", full, self.netlists().display()));
        }

        let devices = subckt.device_keys();
        let written = self.sweep(&devices)?;
        for path in &written {
            say(format!("swept {}", path.display()));
        }

        let mut tables: TableSet = HashMap::new();
        for device in &devices {
            let path = sweep::table_path(&self.paths.tables(), &self.corner.process, self.corner.temp, device);
            tables.insert(device.id(), Arc::new(table::load(&path)?));
        }
        Prepared::new(subckt, tables, self.corner.vdd, self.thresholds.clone())
    }

    /// Sweeps missing tables at the session's corner, in a run folder of that corner, so that
    /// sessions at other temperatures of the same process can sweep beside it.
    /// A cell prepared as its Liberty tables are made: behind the library's driver waveform.
    /// The extracted flavour keeps the straight ramp that the kit's tables declare, because the
    /// kit's tables are what judge it.
    pub fn prepare_for_library(&self, cell: &str, say: &mut dyn FnMut(String)) -> Result<Prepared> {
        let mut prepared = self.prepare(cell, say)?;
        prepared.driver = self.driver()?;
        Ok(prepared)
    }

    /// The input edge of the session's tables.
    pub fn driver(&self) -> Result<Driver> {
        match self.flavour() {
            Flavour::Plain => crate::solver::driver::read(&self.paths.root, self.lib),
            Flavour::Extracted => Ok(Driver::Ramp),
        }
    }

    pub fn sweep(&self, devices: &[netlist::DeviceKey]) -> Result<Vec<PathBuf>> {
        let run = self.paths.sweep_run(&self.corner.name);
        let request = sweep::SweepRequest {
            root: &self.paths.root,
            kit: &self.kit,
            process: &self.corner.process,
            jobs: vec![sweep::Job { temp: self.corner.temp, devices: devices.to_vec() }],
            tables: &self.paths.tables(),
            run_folder: &run,
        };
        sweep::sweep(&request)
    }
}

/// A cell ready to simulate at one corner.
pub struct Prepared {
    pub cell: Subckt,
    pub tables: TableSet,
    pub vdd: f64,
    pub thresholds: Thresholds,
    /// shape of the input edge of `simulate`: a straight ramp, or the library's driver
    /// waveform where tables are made for the Liberty
    pub driver: Driver,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    truths: Vec<TruthTable>,
    starts: Mutex<HashMap<(String, usize), DVector<f64>>>, // DC start per output and input vector
}

/// One simulated point of an arc.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ArcPoint {
    pub side_state: usize,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub timing: Timing,
    /// charge into the pin over its own ramp, over the ramp's swing (farads)
    pub input_capacitance: f64,
    /// farthest lookup past the table grid, volts
    pub max_excess: f64,
    pub work: crate::solver::Work,
}

impl Prepared {
    pub fn new(cell: Subckt, tables: TableSet, vdd: f64, thresholds: Thresholds) -> Result<Prepared> {
        let inputs = cell.inputs();
        let outputs = cell.outputs();
        let mut prepared = Prepared { cell, tables, vdd, thresholds, driver: Driver::Ramp, inputs, outputs, truths: Vec::new(), starts: Mutex::new(HashMap::new()) };
        let truths = prepared
            .outputs
            .clone()
            .iter()
            .map(|output| prepared.compute_truth(output))
            .collect::<Result<Vec<_>>>()?;
        prepared.truths = truths;
        Ok(prepared)
    }

    /// The input edge of index slew `slew` that `simulate` drives: the prepared driver's shape.
    pub fn input_edge(&self, edge: Edge, slew: f64, start: f64) -> Waveform {
        self.thresholds.edge(&self.driver, edge, slew, start, self.vdd)
    }

    fn level(&self, on: bool) -> f64 {
        if on { self.vdd } else { 0.0 }
    }

    fn drive(&self, vector: usize) -> Vec<(String, Waveform)> {
        self.inputs
            .iter()
            .enumerate()
            .map(|(bit, name)| (name.clone(), Waveform::Dc(self.level(vector >> bit & 1 == 1))))
            .collect()
    }

    /// DC node voltages with the inputs held at `vector` (bit i = input i).
    pub fn dc(&self, vector: usize) -> Result<(Circuit, nalgebra::DVector<f64>)> {
        let circuit = Circuit::new(&self.cell, &self.tables, self.vdd, &self.drive(vector), &[])?;
        let guess = vec![self.vdd / 2.0; circuit.unknowns.len()];
        let x = circuit.operating_point(0.0, &guess)?;
        Ok((circuit, x))
    }

    fn compute_truth(&self, output: &str) -> Result<TruthTable> {
        let mut rows = Vec::new();
        for vector in 0..1usize << self.inputs.len() {
            let (circuit, x) = self.dc(vector)?;
            let value = x[circuit.unknown(output)?];
            if value > 0.9 * self.vdd {
                rows.push(true);
            } else if value < 0.1 * self.vdd {
                rows.push(false);
            } else {
                bail!("{}: {} settles at {:.3} V for input vector {:b}, not near a rail", self.cell.name, output, value, vector);
            }
        }
        Ok(TruthTable { inputs: self.inputs.clone(), rows })
    }

    pub fn truth(&self, output: &str) -> Result<&TruthTable> {
        let index = self
            .outputs
            .iter()
            .position(|o| o == output)
            .with_context(|| format!("{} has no output {}", self.cell.name, output))?;
        Ok(&self.truths[index])
    }

    pub fn pin_bit(&self, pin: &str) -> Result<usize> {
        self.inputs
            .iter()
            .position(|p| p == pin)
            .with_context(|| format!("{} has no input {}", self.cell.name, pin))
    }

    /// One transient of an arc at one side state; `load` in farads, `slew` in seconds.
    pub fn simulate(&self, pin: &str, output: &str, input_edge: Edge, side_state: usize, slew: f64, load: f64) -> Result<ArcPoint> {
        if !(slew >= 0.0 && slew.is_finite()) || !(load >= 0.0 && load.is_finite()) {
            bail!("{}: slew {slew:e} s and load {load:e} F must be finite and not negative", self.cell.name);
        }
        let bit = self.pin_bit(pin)?;
        let truth = self.truth(output)?;
        let low = side_state & !(1 << bit);
        let high = low | (1 << bit);
        let (before, after) = match input_edge {
            Edge::Rise => (truth.rows[low], truth.rows[high]),
            Edge::Fall => (truth.rows[high], truth.rows[low]),
        };
        if before == after {
            bail!("{}: side state {:b} does not sensitise {} to {}", self.cell.name, low, pin, output);
        }
        let output_edge = if after { Edge::Rise } else { Edge::Fall };

        let ramp = self.input_edge(input_edge, slew, 0.0);
        // the straight ramp of the same slew sets the step; the edge ends where it stops moving
        let Waveform::Ramp { duration: straight, .. } = self.thresholds.ramp(input_edge, slew, 0.0, self.vdd) else { unreachable!() };
        let duration = ramp.span().map_or(0.0, |span| span.1);
        let mut drive = self.drive(low);
        for entry in drive.iter_mut() {
            if entry.0 == pin {
                entry.1 = ramp.clone();
            }
        }
        let circuit = Circuit::new(&self.cell, &self.tables, self.vdd, &drive, &[(output.to_string(), load)])?;
        let out = circuit.unknown(output)?;
        let mut guess = vec![self.vdd / 2.0; circuit.unknowns.len()];
        guess[out] = self.level(before);
        let target = self.level(after);
        let settle = SETTLE_SHARE * self.vdd;
        let done = |time: f64, x: &nalgebra::DVector<f64>| time >= duration && (x[out] - target).abs() < settle;
        let start_vector = match input_edge {
            Edge::Rise => low,
            Edge::Fall => high,
        };
        let trace = self
            .start_state(&circuit, output, start_vector, &guess)
            .and_then(|start| circuit.transient_from(&start, &Settings::for_ramp(straight, self.vdd), &done))
            .with_context(|| format!("{} {}->{} {} at slew {:.2} ps, load {:.3} fF", self.cell.name, pin, output, input_edge.name(), slew * 1e12, load * 1e15))?;
        let timing = measure::timing(&self.thresholds, self.vdd, input_edge, &ramp, output_edge, &trace.time, &trace.node(out))?;

        // charge over the input edge; the edge's end is a breakpoint, so the trace holds it
        // (twice for a step, before and after the jump)
        let end = trace
            .time
            .iter()
            .rposition(|&t| (t - duration).abs() <= 1e-9 * duration)
            .context("the transient has no point at the end of the input ramp")?;
        let charge_at = |index: usize| {
            let x = nalgebra::DVector::from_column_slice(&trace.values[index]);
            circuit.node_charge(pin, &x, trace.time[index])
        };
        let swing = match input_edge {
            Edge::Rise => self.vdd,
            Edge::Fall => -self.vdd,
        };
        let input_capacitance = (charge_at(end)? - charge_at(0)?) / swing;
        Ok(ArcPoint { side_state: low, input_edge, output_edge, timing, input_capacitance, max_excess: trace.max_excess, work: trace.work })
    }

    /// DC state at time zero with the inputs at `vector`, found once per output and vector,
    /// because every point of an arc and side state starts from it; the load does not enter it.
    fn start_state(&self, circuit: &Circuit, output: &str, vector: usize, guess: &[f64]) -> Result<DVector<f64>> {
        // held while solving, so that each start is solved once whatever the threads do
        let mut starts = self.starts.lock().unwrap_or_else(|e| e.into_inner());
        let key = (output.to_string(), vector);
        if let Some(start) = starts.get(&key) {
            return Ok(start.clone());
        }
        let start = circuit.operating_point(0.0, guess)?;
        starts.insert(key, start.clone());
        Ok(start)
    }

    pub fn side_states(&self, pin: &str, output: &str) -> Result<Vec<usize>> {
        self.truth(output)?.sensitising_states(pin)
    }

    /// Every sensitising side state; the slowest delay, with that run's slew.
    pub fn worst(&self, pin: &str, output: &str, input_edge: Edge, slew: f64, load: f64) -> Result<ArcPoint> {
        let mut worst: Option<ArcPoint> = None;
        for state in self.side_states(pin, output)? {
            let point = self.simulate(pin, output, input_edge, state, slew, load)?;
            worst = Some(slowest(worst, point));
        }
        worst.with_context(|| format!("{}: no side state sensitises {} to {}", self.cell.name, pin, output))
    }

    /// Side states of a pin that sensitise any output, each once, in order.
    pub fn pin_states(&self, pin: &str) -> Result<Vec<usize>> {
        let mut states: Vec<usize> = Vec::new();
        for output in &self.outputs {
            for state in self.side_states(pin, output)? {
                if !states.contains(&state) {
                    states.push(state);
                }
            }
        }
        if states.is_empty() {
            bail!("{}: pin {} sensitises no output", self.cell.name, pin);
        }
        Ok(states)
    }

    /// Capacitance of a pin from the charge tables at one side state: the change of the
    /// charge on the pin between the two DC states of a full swing, over the swing. The charge
    /// is a function of state, so a slow rise and a slow fall give the same figure.
    pub fn pin_capacitance_at(&self, pin: &str, side_state: usize) -> Result<f64> {
        let bit = self.pin_bit(pin)?;
        let (low_circuit, low) = self.dc(side_state & !(1 << bit))?;
        let (high_circuit, high) = self.dc(side_state | (1 << bit))?;
        let charge = high_circuit.node_charge(pin, &high, 0.0)? - low_circuit.node_charge(pin, &low, 0.0)?;
        Ok(charge / self.vdd)
    }

    /// Input capacitance of a pin: the largest over its side states.
    pub fn pin_capacitance(&self, pin: &str) -> Result<f64> {
        let mut largest: Option<f64> = None;
        for state in self.pin_states(pin)? {
            let value = self.pin_capacitance_at(pin, state)?;
            largest = Some(largest.map_or(value, |l: f64| l.max(value)));
        }
        largest.with_context(|| format!("{}: pin {} has no side state", self.cell.name, pin))
    }
}

/// Side inputs of a state as "B=1 C=0", or "-" for a single-input cell.
pub fn side_state_text(inputs: &[String], pin: &str, state: usize) -> String {
    let sides: Vec<String> = inputs
        .iter()
        .enumerate()
        .filter(|(_, name)| name.as_str() != pin)
        .map(|(bit, name)| format!("{}={}", name, state >> bit & 1))
        .collect();
    if sides.is_empty() { "-".to_string() } else { sides.join(" ") }
}

/// The slower of two points; on a tie the first stays.
pub fn slowest(current: Option<ArcPoint>, candidate: ArcPoint) -> ArcPoint {
    match current {
        Some(point) if point.timing.delay >= candidate.timing.delay => point,
        _ => candidate,
    }
}

// LIBERTY
/// Input edge that makes each output edge, by the arc's sense.
pub fn input_edge_for(sense: Sense, output_edge: Edge) -> Result<Edge> {
    match sense {
        Sense::NegativeUnate => Ok(output_edge.opposite()),
        Sense::PositiveUnate => Ok(output_edge),
        Sense::NonUnate => bail!("non-unate arcs are not characterised"),
    }
}

/// Smallest load over the arcs, edges and side states at which the output slew reaches
/// the library's 1.5 ns, with the slowest index slew at the input.
pub fn max_capacitance(prepared: &Prepared, output: &str) -> Result<f64> {
    let slew = refine::KIT_SLEWS[refine::KIT_SLEWS.len() - 1] * 1e-9;
    let target = MAX_TRANSITION_NS * 1e-9;
    let mut cases = Vec::new();
    for pin in &prepared.inputs {
        for state in prepared.side_states(pin, output)? {
            for edge in [Edge::Rise, Edge::Fall] {
                cases.push((pin.clone(), state, edge));
            }
        }
    }
    let loads: Vec<f64> = cases
        .par_iter()
        .map(|(pin, state, edge)| {
            let slew_at = |load: f64| -> Result<f64> { Ok(prepared.simulate(pin, output, *edge, *state, slew, load)?.timing.slew) };
            solve_load(&slew_at, target)
        })
        .collect::<Result<_>>()?;
    Ok(loads.into_iter().fold(f64::INFINITY, f64::min))
}

/// Load at which a rising function of load reaches `target`, by secant steps from two loads.
pub fn solve_load(slew_at: &dyn Fn(f64) -> Result<f64>, target: f64) -> Result<f64> {
    let mut a = (50e-15, slew_at(50e-15)?);
    let mut b = (200e-15, slew_at(200e-15)?);
    for _ in 0..12 {
        if (b.1 - a.1).abs() < 1e-18 {
            bail!("output slew does not change with load");
        }
        let next = b.0 + (target - b.1) * (b.0 - a.0) / (b.1 - a.1);
        if !(next > 0.0 && next < 1e-9) {
            bail!("no load up to 1 nF gives an output slew of {:.3} ns", target * 1e9);
        }
        let value = slew_at(next)?;
        a = b;
        b = (next, value);
        if (value - target).abs() < 1e-3 * target {
            return Ok(next);
        }
    }
    bail!("load for an output slew of {:.3} ns did not settle in 12 steps", target * 1e9)
}

/// The four tables of one arc over a slew and load grid (ns, pF), refined at the midpoints.
pub fn arc_tables(prepared: &Prepared, pin: &str, output: &str, max_load_pf: f64) -> Result<liberty::Arc> {
    let sense = prepared.truth(output)?.sense(pin)?;
    let rise_input = input_edge_for(sense, Edge::Rise)?;
    let fall_input = input_edge_for(sense, Edge::Fall)?;
    let evaluate = move |slew_ns: f64, load_pf: f64| -> Result<Vec<f64>> {
        let rise = prepared.worst(pin, output, rise_input, slew_ns * 1e-9, load_pf * 1e-12)?;
        let fall = prepared.worst(pin, output, fall_input, slew_ns * 1e-9, load_pf * 1e-12)?;
        Ok(vec![
            rise.timing.delay * 1e9,
            fall.timing.delay * 1e9,
            rise.timing.slew * 1e9,
            fall.timing.slew * 1e9,
        ])
    };
    let refined = refine::refine(refine::KIT_SLEWS.to_vec(), refine::initial_loads(max_load_pf), &evaluate)?;
    let mut values = refined.values.into_iter();
    Ok(liberty::Arc {
        related_pin: pin.to_string(),
        sense,
        index_1: refined.index_1,
        index_2: refined.index_2,
        cell_rise: values.next().unwrap(),
        cell_fall: values.next().unwrap(),
        rise_transition: values.next().unwrap(),
        fall_transition: values.next().unwrap(),
    })
}

/// The Liberty cell of a prepared cell; `driver` is the library's inv_1, prepared alike, which
/// drives the pins for their delay-matched capacitance.
pub fn cell_model(session: &Session, prepared: &Prepared, driver: &Prepared) -> Result<liberty::Cell> {
    let lef = session.kit.read(&session.kit.lef_path(session.lib))?;
    let area = kit::lef_area(&lef, &prepared.cell.name)?;
    let max_loads = prepared
        .outputs
        .iter()
        .map(|output| Ok((output.clone(), max_capacitance(prepared, output)? * 1e12)))
        .collect::<Result<Vec<_>>>()?;

    // capacitance is the slow-swing charge; rise_capacitance and fall_capacitance are the
    // delay-matched capacitance of the pin's rising and falling edge
    let mut inputs = Vec::new();
    for pin in &prepared.inputs {
        let capacitance = prepared.pin_capacitance(pin)? * 1e12;
        let (rise, fall) = matched::matched(driver, prepared, pin)?;
        inputs.push(liberty::InputPin { name: pin.clone(), capacitance, rise_capacitance: rise * 1e12, fall_capacitance: fall * 1e12 });
    }
    let mut outputs = Vec::new();
    for (output, max_load_pf) in max_loads {
        let arcs = prepared
            .inputs
            .par_iter()
            .map(|pin| arc_tables(prepared, pin, &output, max_load_pf))
            .collect::<Result<Vec<_>>>()?;
        outputs.push(liberty::OutputPin {
            function: prepared.truth(&output)?.function(),
            name: output,
            max_capacitance: max_load_pf,
            max_transition: MAX_TRANSITION_NS,
            arcs,
        });
    }
    Ok(liberty::Cell { name: prepared.cell.name.clone(), area, inputs, outputs, max_transition: MAX_TRANSITION_NS })
}

pub fn library_name(lib: Lib, flavour: Flavour, corner: &Corner) -> String {
    let flavoured = match flavour {
        Flavour::Plain => lib.library().to_string(),
        Flavour::Extracted => format!("{}_extracted", lib.library()),
    };
    format!("skreff_{flavoured}__{}", corner.name)
}

pub fn conditions(corner: &Corner) -> liberty::Conditions {
    liberty::Conditions {
        corner_name: corner.name.clone(),
        process: corner.process.clone(),
        vdd: corner.vdd,
        temp: corner.temp,
        extrapolated: corner.is_extrapolated(),
    }
}

/// Writes the header and one file per cell into out/LIB/CORNER/.
pub fn write_library(session: &Session, cells: &[String], out: &Path, say: &mut dyn FnMut(String)) -> Result<Vec<PathBuf>> {
    let folder = out.join(session.name()).join(&session.corner.name);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let flavour = match session.flavour() {
        Flavour::Plain => String::new(),
        Flavour::Extracted => " --netlist extracted".to_string(),
    };
    let note = format!(
        "Generated by skreff {} lib --lib {}{flavour} --corner {}; tables from its own solver on ngspice device tables.",
        env!("CARGO_PKG_VERSION"),
        session.lib.name(),
        session.corner.name
    );
    let header = liberty::write_header(&library_name(session.lib, session.flavour(), &session.corner), &session.header, &conditions(&session.corner), &note);
    let mut written = vec![folder.join("header.lib")];
    crate::files::write_atomic(&written[0], header.as_bytes())?;

    let driver = session.prepare_for_library(matched::MATCH_DRIVER, say)?;
    for cell in cells {
        let prepared = session.prepare_for_library(cell, say)?;
        let started = std::time::Instant::now();
        let model = cell_model(session, &prepared, &driver)?;
        let text = liberty::write_cell(&model)?;
        let path = folder.join(format!("{}.lib", prepared.cell.name));
        crate::files::write_atomic(&path, text.as_bytes())?;
        say(format!("wrote {} in {:.1} s", path.display(), started.elapsed().as_secs_f64()));
        written.push(path);
    }
    Ok(written)
}
