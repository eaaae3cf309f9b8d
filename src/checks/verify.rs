use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::liberty;
use crate::rng::SplitMix;
use crate::solver::Waveform;
use crate::solver::characterise::{Prepared, Session};
use crate::checks::matched::MatchedCase;
use crate::solver::measure::{Driver, Edge, Thresholds, Timing};
use crate::tables::sweep;

pub const TEMPLATE_PATH: &str = "decks/cell_transient.sp";
pub const BOUND_SHARE: f64 = 0.05;
pub const BOUND_PS: f64 = 2.0;
pub const TARGET_SHARE: f64 = 0.03;
pub const TARGET_PS: f64 = 1.5;
pub const PIN_TEMPLATE_PATH: &str = "decks/pin_charge.sp";
pub const PIN_SHARE: f64 = 0.03;
pub const PIN_FF: f64 = 0.1;
/// ramp and hold of the slow swing in the pin-charge deck
const PIN_RAMP: f64 = 2e-9;
const PIN_HOLD: f64 = 1e-9;

/// Error of one figure against its reference, as a share of the allowance max(share*|ref|, ps).
pub fn normalised_error(value: f64, reference: f64, share: f64, ps: f64) -> f64 {
    (value - reference).abs() / (share * reference.abs()).max(ps * 1e-12)
}

pub fn misses_bound(value: f64, reference: f64) -> bool {
    normalised_error(value, reference, BOUND_SHARE, BOUND_PS) > 1.0
}

/// Error of a capacitance as a share of its allowance, 3% or 0.1 fF.
pub fn capacitance_error(value: f64, reference: f64) -> f64 {
    (value - reference).abs() / (PIN_SHARE * reference.abs()).max(PIN_FF * 1e-15)
}

/// Index of the largest element; on a tie the first stays. None for an empty list.
pub fn worst_index(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (i, v) in values.iter().enumerate() {
        if v.is_nan() {
            return Some(i);
        }
        match best {
            Some(b) if values[b] >= *v => {}
            _ => best = Some(i),
        }
    }
    best
}

pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() || values.iter().any(|v| v.is_nan()) {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let n = sorted.len();
    Some(if n % 2 == 1 { sorted[n / 2] } else { (sorted[n / 2 - 1] + sorted[n / 2]) / 2.0 })
}

// POINTS
/// Log-uniform draws inside a grid's range that fall on none of its points.
pub fn draw_points(rng: &mut SplitMix, count: usize, slews: &[f64], loads: &[f64]) -> Result<Vec<(f64, f64)>> {
    let (Some(&slew_low), Some(&slew_high), Some(&load_low), Some(&load_high)) = (slews.first(), slews.last(), loads.first(), loads.last()) else {
        bail!("empty Liberty index");
    };
    let on_grid = |value: f64, axis: &[f64]| axis.iter().any(|g| (value - g).abs() <= 1e-6 * g.abs());
    let mut points = Vec::with_capacity(count);
    let mut draws = 0;
    while points.len() < count {
        draws += 1;
        if draws > 100 * count + 100 {
            bail!("could not draw {count} points off the grid");
        }
        let slew = rng.log_uniform(slew_low, slew_high);
        let load = rng.log_uniform(load_low, load_high);
        if !on_grid(slew, slews) && !on_grid(load, loads) {
            points.push((slew, load));
        }
    }
    Ok(points)
}

/// One unseen point of one arc, edge and side state.
#[derive(Clone, Debug)]
pub struct Case {
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub side_state: usize,
    pub side: String,
    pub slew: f64,
    pub load: f64,
    pub solver: Timing,
    pub solver_capacitance: f64,
    pub solver_seconds: f64,
    pub reference: Option<Timing>,
    pub reference_capacitance: Option<f64>,
}

impl Case {
    /// A case not yet simulated.
    pub fn new(cell: &Prepared, pin: &str, output: &str, edge: Edge, side_state: usize, slew: f64, load: f64) -> Case {
        Case {
            cell: cell.cell.name.clone(),
            pin: pin.to_string(),
            output: output.to_string(),
            input_edge: edge,
            output_edge: edge,
            side_state,
            side: crate::solver::characterise::side_state_text(&cell.inputs, pin, side_state),
            slew,
            load,
            solver: Timing { delay: 0.0, slew: 0.0 },
            solver_capacitance: 0.0,
            solver_seconds: 0.0,
            reference: None,
            reference_capacitance: None,
        }
    }
}

/// One pin at one side state: its capacitance from the charge tables and from ngspice's
/// slow rise and fall.
#[derive(Clone, Debug)]
pub struct PinCase {
    pub cell: String,
    pub pin: String,
    pub side_state: usize,
    pub side: String,
    pub table: f64,
    pub rise: Option<f64>,
    pub fall: Option<f64>,
}

impl PinCase {
    /// Worst error of the two edges as a share of the allowance.
    pub fn error(&self) -> Result<f64> {
        let (Some(rise), Some(fall)) = (self.rise, self.fall) else {
            bail!("{} {}: no ngspice capacitance", self.cell, self.pin);
        };
        Ok(capacitance_error(self.table, rise).max(capacitance_error(self.table, fall)))
    }
}

// WRITTEN CAPACITANCE
/// One input pin's capacitance, rise_capacitance and fall_capacitance as the Liberty writes
/// them, in farads.
#[derive(Clone, Debug)]
pub struct WrittenPin {
    pub cell: String,
    pub pin: String,
    pub capacitance: f64,
    pub rise: f64,
    pub fall: f64,
}

/// A written pin against ngspice: capacitance against the slow swing, rise_capacitance and
/// fall_capacitance each against ngspice's delay-matched capacitance of that edge.
#[derive(Clone, Debug, PartialEq)]
pub struct WrittenCheck {
    /// slow swing, largest over the pin's side states
    pub reference_rise: f64,
    pub reference_fall: f64,
    /// ngspice's delay-matched capacitance of the rising and of the falling edge, each the
    /// largest over the pin's side states
    pub matched_rise: f64,
    pub matched_fall: f64,
    /// capacitance against the worse slow-swing edge, share of 3% or 0.1 fF
    pub slow_share: f64,
    /// the worse of rise_capacitance against matched_rise and fall_capacitance against matched_fall
    pub edge_share: f64,
    /// the larger of the two shares
    pub share: f64,
}

impl WrittenCheck {
    pub fn misses(&self) -> bool {
        self.share > 1.0
    }

    /// ngspice's slow-swing figure of the edge that sets the capacitance's share.
    pub fn reference(&self, capacitance: f64) -> f64 {
        if capacitance_error(capacitance, self.reference_rise) >= capacitance_error(capacitance, self.reference_fall) {
            self.reference_rise
        } else {
            self.reference_fall
        }
    }
}

/// Farads in one capacitive_load_unit of a Liberty header.
pub fn load_unit_farads(header: &liberty::HeaderUnits) -> Result<f64> {
    let (scale, unit) = &header.capacitive_load_unit;
    let farads = match unit.to_ascii_lowercase().as_str() {
        "ff" => 1e-15,
        "pf" => 1e-12,
        _ => bail!("capacitive_load_unit {unit:?} is neither ff nor pf"),
    };
    if !(scale.is_finite() && *scale > 0.0) {
        bail!("capacitive_load_unit scale {scale} is not a positive number");
    }
    Ok(scale * farads)
}

/// The three capacitances of one input pin from a Liberty text, `farads` to its load unit.
pub fn read_written_pin(text: &str, origin: &str, farads: f64, cell: &str, pin: &str) -> Result<WrittenPin> {
    let read = |attribute: &str| liberty::read_pin_number(text, origin, cell, pin, attribute).map(|value| value * farads);
    Ok(WrittenPin {
        cell: cell.to_string(),
        pin: pin.to_string(),
        capacitance: read("capacitance")?,
        rise: read("rise_capacitance")?,
        fall: read("fall_capacitance")?,
    })
}

/// The written capacitance of a pin against ngspice's largest slow rise over its side states
/// and, separately, its largest slow fall; its rise_capacitance and fall_capacitance against
/// `matched`, ngspice's delay-matched capacitance of the rising and of the falling edge (farads).
pub fn written_check(written: &WrittenPin, cases: &[&PinCase], matched: (f64, f64)) -> Result<WrittenCheck> {
    let name = format!("{} {}", written.cell, written.pin);
    if cases.is_empty() {
        bail!("{name}: no side state to hold the written capacitance to");
    }
    for value in [matched.0, matched.1] {
        if !(value.is_finite() && value > 0.0) {
            bail!("{name}: ngspice's delay-matched capacitance {value:e} F is not a positive capacitance");
        }
    }
    let mut rises = Vec::new();
    let mut falls = Vec::new();
    for case in cases {
        if case.cell != written.cell || case.pin != written.pin {
            bail!("{name}: given the pin case of {} {}", case.cell, case.pin);
        }
        let (Some(rise), Some(fall)) = (case.rise, case.fall) else {
            bail!("{name}: no ngspice capacitance at {}", case.side);
        };
        rises.push(rise);
        falls.push(fall);
    }

    let (reference_rise, reference_fall) = (largest(&rises), largest(&falls));
    let slow_share = capacitance_error(written.capacitance, reference_rise).max(capacitance_error(written.capacitance, reference_fall));
    let edge_share = capacitance_error(written.rise, matched.0).max(capacitance_error(written.fall, matched.1));
    Ok(WrittenCheck { reference_rise, reference_fall, matched_rise: matched.0, matched_fall: matched.1, slow_share, edge_share, share: slow_share.max(edge_share) })
}

// NGSPICE DECK
/// Rise time of an ideal step in ngspice: PULSE and PWL with a zero rise take the print step.
pub const STEP_RISE: f64 = 1e-15;

/// A waveform as the value list of an ngspice `alter` of a PWL source.
pub fn pwl_text(waveform: &Waveform) -> String {
    match *waveform {
        Waveform::Dc(level) => format!("[ 0 {level} 1 {level} ]"),
        Waveform::Ramp { start, duration, from, to } => {
            format!("[ 0 {from} {:e} {from} {:e} {to} ]", start.max(0.0), start + duration.max(STEP_RISE))
        }
        Waveform::Pwl(ref points) => {
            let mut text = String::from("[");
            if points.first().is_some_and(|p| p.0 > 0.0) {
                text.push_str(&format!(" 0 {}", points[0].1));
            }
            for (time, level) in points {
                text.push_str(&format!(" {time:e} {level}"));
            }
            text.push_str(" ]");
            text
        }
    }
}

fn node_name(prefix: &str, index: usize, port: &str) -> String {
    format!("{prefix}_{index}_{}", port.to_lowercase())
}

/// Includes and instances of the cells, each port on its own node; loads only where asked.
fn render_cells(cells: &[&Prepared], netlists: &[PathBuf], loads: bool) -> Result<(String, String)> {
    let mut includes = String::new();
    for path in netlists {
        writeln!(includes, ".include \"{}\"", path.display())?;
    }
    let mut instances = String::new();
    for (index, cell) in cells.iter().enumerate() {
        let mut ports = Vec::new();
        for port in &cell.cell.ports {
            if crate::solver::RAILS.contains(&port.as_str()) {
                ports.push(port.clone());
            } else if cell.inputs.contains(port) {
                ports.push(node_name("in", index, port));
            } else {
                ports.push(node_name("out", index, port));
            }
        }
        for input in &cell.inputs {
            writeln!(instances, "vin_{index}_{} {} 0 pwl(0 0 1 0)", input.to_lowercase(), node_name("in", index, input))?;
        }
        writeln!(instances, "xdut{index} {} {}", ports.join(" "), cell.cell.name)?;
        if loads {
            for output in &cell.outputs {
                writeln!(instances, "cl_{index}_{} {} 0 1f", output.to_lowercase(), node_name("out", index, output))?;
            }
        }
    }
    Ok((includes, instances))
}

pub fn fill_template(template: &str, session: &Session, includes: &str, instances: &str, runs: &str) -> String {
    let template = template.replace("{lib}", &session.name());
    fill_corner(&template, &session.corner, &session.kit.model_lib(), includes, instances, runs)
}

/// A deck template's corner, models and body, whatever library or cell its title names.
pub fn fill_corner(template: &str, corner: &crate::cell::corner::Corner, models: &Path, includes: &str, instances: &str, runs: &str) -> String {
    template
        .replace("{corner}", &corner.name)
        .replace("{models}", &models.display().to_string())
        .replace("{process}", &corner.process)
        .replace("{includes}", includes.trim_end())
        .replace("{temp}", &format!("{}", corner.temp))
        .replace("{vdd}", &format!("{}", corner.vdd))
        .replace("{instances}", instances.trim_end())
        .replace("{runs}", runs.trim_end())
}

/// The deck that runs every case of one library and corner in one ngspice process.
pub fn render_deck(template: &str, session: &Session, cells: &[&Prepared], netlists: &[PathBuf], cases: &[Case]) -> Result<String> {
    let (includes, instances) = render_cells(cells, netlists, true)?;

    let mut runs = String::new();
    for (number, case) in cases.iter().enumerate() {
        let index = cells.iter().position(|c| c.cell.name == case.cell).context("case of an unknown cell")?;
        let cell = cells[index];
        let vdd = cell.vdd;
        let thresholds = &cell.thresholds;
        let bit = cell.pin_bit(&case.pin)?;
        let ramp = cell.input_edge(case.input_edge, case.slew, 0.0);
        // the straight ramp of the same slew sets the step; the edge's end sets the window
        let Waveform::Ramp { duration: straight, .. } = thresholds.ramp(case.input_edge, case.slew, 0.0, vdd) else { unreachable!() };
        let duration = ramp.span().map_or(0.0, |span| span.1);

        for (position, input) in cell.inputs.iter().enumerate() {
            let waveform = if position == bit {
                ramp.clone()
            } else {
                Waveform::Dc(if case.side_state >> position & 1 == 1 { vdd } else { 0.0 })
            };
            writeln!(runs, "alter @vin_{index}_{}[pwl] = {}", input.to_lowercase(), pwl_text(&waveform))?;
        }
        writeln!(runs, "alter cl_{index}_{} = {:e}", case.output.to_lowercase(), case.load)?;

        let window = duration + 4.0 * (case.solver.delay.abs() + case.solver.slew) + 20e-12;
        let max_step = (straight / 50.0).min(window / 500.0).max(0.05e-12);
        writeln!(runs, "tran {:e} {:e} 0 {:e}", max_step / 2.0, window, max_step)?;

        let out = node_name("out", index, &case.output);
        let direction = match case.output_edge {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        };
        let levels = output_levels(thresholds, case.output_edge, vdd);
        for (name, level) in [("tdelay", levels.0), ("tlower", levels.1), ("tupper", levels.2)] {
            writeln!(runs, "meas tran {name} when v({out})={level} {direction}=1")?;
        }
        writeln!(runs, "meas tran qin integ i(vin_{index}_{}) from=0 to={:e}", case.pin.to_lowercase(), duration.max(STEP_RISE))?;
        writeln!(runs, "echo RESULT {number} $&tdelay $&tlower $&tupper $&qin")?;
        writeln!(runs, "rusage time")?;
        for input in &cell.inputs {
            writeln!(runs, "alter @vin_{index}_{}[pwl] = [ 0 0 1 0 ]", input.to_lowercase())?;
        }
    }

    Ok(fill_template(template, session, &includes, &instances, &runs))
}

/// The deck that swings every pin of every side state slowly up and down, one process.
pub fn render_pin_deck(template: &str, session: &Session, cells: &[&Prepared], netlists: &[PathBuf], cases: &[PinCase]) -> Result<String> {
    let (includes, instances) = render_cells(cells, netlists, false)?;
    let top = PIN_HOLD + PIN_RAMP;
    let end = 2.0 * top + PIN_HOLD;
    let mut runs = String::new();
    for (number, case) in cases.iter().enumerate() {
        let index = cells.iter().position(|c| c.cell.name == case.cell).context("pin case of an unknown cell")?;
        let cell = cells[index];
        let vdd = cell.vdd;
        let bit = cell.pin_bit(&case.pin)?;
        for (position, input) in cell.inputs.iter().enumerate() {
            let waveform = if position == bit {
                format!("[ 0 0 {PIN_HOLD:e} 0 {top:e} {vdd} {:e} {vdd} {:e} 0 {end:e} 0 ]", top + PIN_HOLD, 2.0 * top)
            } else {
                pwl_text(&Waveform::Dc(if case.side_state >> position & 1 == 1 { vdd } else { 0.0 }))
            };
            writeln!(runs, "alter @vin_{index}_{}[pwl] = {}", input.to_lowercase(), waveform)?;
        }
        writeln!(runs, "tran 1e-12 {end:e} 0 5e-12")?;
        let source = format!("vin_{index}_{}", case.pin.to_lowercase());
        writeln!(runs, "meas tran qrise integ i({source}) from=0 to={:e}", top + PIN_HOLD)?;
        writeln!(runs, "meas tran qfall integ i({source}) from={:e} to={end:e}", top + PIN_HOLD)?;
        writeln!(runs, "echo PINCHARGE {number} $&qrise $&qfall")?;
        for input in &cell.inputs {
            writeln!(runs, "alter @vin_{index}_{}[pwl] = [ 0 0 1 0 ]", input.to_lowercase())?;
        }
    }
    Ok(fill_template(template, session, &includes, &instances, &runs))
}

/// Output levels of the delay threshold and of the slew band's lower and upper ends, volts.
fn output_levels(thresholds: &Thresholds, edge: Edge, vdd: f64) -> (f64, f64, f64) {
    match edge {
        Edge::Rise => (thresholds.output_rise * vdd / 100.0, thresholds.slew_lower_rise * vdd / 100.0, thresholds.slew_upper_rise * vdd / 100.0),
        Edge::Fall => (thresholds.output_fall * vdd / 100.0, thresholds.slew_lower_fall * vdd / 100.0, thresholds.slew_upper_fall * vdd / 100.0),
    }
}

/// Reads the lines `TAG number value...` of a log, each number once with `arity` finite
/// values; a missing, short or garbled line fails.
pub fn parse_tagged(log: &str, tag: &str, count: usize, arity: usize) -> Result<Vec<Vec<f64>>> {
    let mut results: Vec<Option<Vec<f64>>> = vec![None; count];
    for line in log.lines() {
        let line = line.trim();
        let Some(rest) = line.strip_prefix(tag) else { continue };
        if !rest.starts_with(char::is_whitespace) {
            continue;
        }
        let fields: Vec<&str> = rest.split_whitespace().collect();
        if fields.len() != arity + 1 {
            bail!("garbled ngspice result line: {line:?}");
        }
        let number: usize = fields[0].parse().with_context(|| format!("garbled result line {line:?}"))?;
        let mut values = Vec::with_capacity(arity);
        for field in &fields[1..] {
            let value: f64 = field.parse().with_context(|| format!("garbled value in {line:?}"))?;
            if !value.is_finite() {
                bail!("ngspice result is not finite: {line:?}");
            }
            values.push(value);
        }
        let slot = results.get_mut(number).with_context(|| format!("result {number} out of range"))?;
        if slot.is_some() {
            bail!("ngspice gave two results for point {number}");
        }
        *slot = Some(values);
    }
    results
        .into_iter()
        .enumerate()
        .map(|(i, r)| r.with_context(|| format!("ngspice gave no result for point {i}")))
        .collect()
}

/// Reads the RESULT lines (delay, slew band ends, input charge) and the analysis times.
pub fn parse_results(log: &str, count: usize) -> Result<(Vec<[f64; 4]>, Vec<f64>)> {
    let results = parse_tagged(log, "RESULT", count, 4)?.into_iter().map(|v| [v[0], v[1], v[2], v[3]]).collect();
    let mut clock = Vec::new();
    for line in log.lines() {
        if let Some(rest) = line.trim().strip_prefix("Total analysis time (seconds) =") {
            clock.push(rest.trim().parse::<f64>().with_context(|| format!("garbled time line {line:?}"))?);
        }
    }
    let per_point = clock.windows(2).map(|w| w[1] - w[0]).collect();
    Ok((results, per_point))
}

/// Capacitances of the slow rise and fall from the PINCHARGE lines: charge into the pin over
/// each swing, over the swing.
pub fn parse_pin_charges(log: &str, count: usize, vdd: f64) -> Result<Vec<(f64, f64)>> {
    Ok(parse_tagged(log, "PINCHARGE", count, 2)?
        .into_iter()
        .map(|v| (-v[0] / vdd, v[1] / vdd))
        .collect())
}

/// ngspice's delay and slew of a case from the times of its delay threshold and slew band ends.
pub fn reference_timing(thresholds: &Thresholds, driver: &Driver, case: &Case, vdd: f64, times: [f64; 3]) -> Result<Timing> {
    let ramp = thresholds.edge(driver, case.input_edge, case.slew, 0.0, vdd);
    let input = thresholds.input_time(case.input_edge, &ramp)?;
    let [delay, lower, upper] = times;
    let slew = match case.output_edge {
        Edge::Rise => upper - lower,
        Edge::Fall => lower - upper,
    };
    Ok(Timing { delay: delay - input, slew: slew / thresholds.derate })
}

/// Charge into the pin over its input edge from ngspice's integral of the source current, over
/// the swing. The source current is positive into its plus terminal, so the charge into the pin
/// is its negative.
pub fn edge_capacitance(source_charge: f64, input_edge: Edge, vdd: f64) -> f64 {
    let swing = match input_edge {
        Edge::Rise => vdd,
        Edge::Fall => -vdd,
    };
    -source_charge / swing
}

/// ngspice's delay, slew and pin charge of every case, one process in `folder`; each case's
/// solver figures must be in place, because they size its window. Returns each analysis's time.
pub fn reference_transients(session: &Session, template: &str, cells: &[&Prepared], netlists: &[PathBuf], folder: &Path, cases: &mut [Case]) -> Result<Vec<f64>> {
    let deck = render_deck(template, session, cells, netlists, cases)?;
    let log = simulate_deck(session, folder, &deck, cases.len())?;
    let (results, per_point) = parse_results(&log, cases.len())?;
    for (case, [delay, lower, upper, charge]) in cases.iter_mut().zip(results) {
        let cell = cells.iter().find(|p| p.cell.name == case.cell).context("case of an unknown cell")?;
        case.reference = Some(reference_timing(&cell.thresholds, &cell.driver, case, cell.vdd, [delay, lower, upper])?);
        case.reference_capacitance = Some(edge_capacitance(charge, case.input_edge, cell.vdd));
    }
    Ok(per_point)
}

/// The command-line option that names a session's flavour, empty for the plain netlists.
pub fn flavour_option(session: &Session) -> &'static str {
    match session.flavour() {
        crate::cell::netlist::Flavour::Plain => "",
        crate::cell::netlist::Flavour::Extracted => " --netlist extracted",
    }
}

/// A fresh run folder of one worker under BUILD/runs.
pub fn run_folder(session: &Session, what: &str) -> Result<PathBuf> {
    let folder = session
        .paths
        .build
        .join("runs")
        .join(format!("{what}_{}_{}_{}", session.name(), session.corner.name, std::process::id()));
    if folder.exists() {
        fs::remove_dir_all(&folder)?;
    }
    fs::create_dir_all(&folder)?;
    Ok(folder)
}

/// Absolute paths of the cells' netlists in the session's flavour, as the decks include them.
pub fn netlist_paths(session: &Session, cells: &[&Prepared]) -> Result<Vec<PathBuf>> {
    cells
        .iter()
        .map(|p| session.netlists().join(format!("{}.spice", p.cell.name)))
        .map(|p| fs::canonicalize(&p).with_context(|| format!("missing netlist {}", p.display())))
        .collect()
}

/// One ngspice process in its own folder; every analysis must run at the corner's temperature.
pub fn simulate_deck(session: &Session, folder: &Path, deck: &str, analyses: usize) -> Result<String> {
    let log = sweep::run_ngspice(folder, deck)?;
    sweep::check_temperatures(&log, &vec![session.corner.temp; analyses]).with_context(|| format!("in {}", folder.join("ngspice.log").display()))?;
    Ok(log)
}

// RUN
/// Solver against ngspice at `points` unseen points per arc, edge and side state of each
/// cell, and the pin capacitances (table and written) against a slow swing; writes the report
/// and returns whether every figure holds its bound.
/// With `grid_only` the Liberty, of another flavour, gives only the grid that the points
/// avoid, and its written capacitances are not held.
pub fn run(session: &Session, cells: &[String], points: usize, seed: u64, liberty_path: &Path, grid_only: bool, reports: &Path, say: &mut dyn FnMut(String)) -> Result<bool> {
    let liberty_text = fs::read_to_string(liberty_path)
        .with_context(|| format!("missing Liberty {} (its grid defines the unseen points)", liberty_path.display()))?;
    let read_template = |relative: &str| -> Result<String> {
        let path = session.paths.root.join(relative);
        fs::read_to_string(&path).with_context(|| format!("missing deck template {}", path.display()))
    };
    let template = read_template(TEMPLATE_PATH)?;
    let pin_template = read_template(PIN_TEMPLATE_PATH)?;

    let mut prepared = Vec::new();
    for cell in cells {
        prepared.push(session.prepare_for_library(cell, say)?);
    }
    let driver = session.prepare_for_library(crate::solver::matched::MATCH_DRIVER, say)?;
    let matched_template = read_template(crate::checks::matched::TEMPLATE_PATH)?;

    // written pin capacitances
    let origin = liberty_path.display().to_string();
    let farads = load_unit_farads(&liberty::read_header(&liberty_text, &origin)?)?;
    let mut written = Vec::new();
    for cell in prepared.iter().filter(|_| !grid_only) {
        for pin in &cell.inputs {
            written.push(read_written_pin(&liberty_text, &origin, farads, &cell.cell.name, pin)?);
        }
    }

    // draws
    let mut rng = SplitMix::new(seed);
    let mut cases = Vec::new();
    for cell in &prepared {
        for output in &cell.outputs {
            for pin in &cell.inputs {
                let table = liberty::read_table(&liberty_text, &liberty_path.display().to_string(), &cell.cell.name, &format!("{output}/{pin}"), "cell_rise")
                    .with_context(|| format!("the grid of {} {}->{}", cell.cell.name, pin, output))?;
                for state in cell.side_states(pin, output)? {
                    for edge in [Edge::Rise, Edge::Fall] {
                        for (slew, load) in draw_points(&mut rng, points, &table.index_1, &table.index_2)? {
                            cases.push(Case::new(cell, pin, output, edge, state, slew * 1e-9, load * 1e-12));
                        }
                    }
                }
            }
        }
    }
    let mut pin_cases = Vec::new();
    for cell in &prepared {
        for pin in &cell.inputs {
            for state in cell.pin_states(pin)? {
                pin_cases.push(PinCase {
                    cell: cell.cell.name.clone(),
                    pin: pin.clone(),
                    side_state: state,
                    side: crate::solver::characterise::side_state_text(&cell.inputs, pin, state),
                    table: cell.pin_capacitance_at(pin, state)?,
                    rise: None,
                    fall: None,
                });
            }
        }
    }

    // the delay-matched capacitance of every written pin, side state and edge
    let mut matched_cases = Vec::new();
    for pin in &written {
        let cell = prepared.iter().find(|p| p.cell.name == pin.cell).context("written pin of an unknown cell")?;
        let copies = crate::solver::matched::copies(&driver, cell, &pin.pin)?;
        for state in cell.pin_states(&pin.pin)? {
            for (edge, value) in [(Edge::Rise, pin.rise), (Edge::Fall, pin.fall)] {
                matched_cases.push(MatchedCase {
                    copies,
                    solver_delay: crate::solver::matched::bench_delay(&driver, cell, &pin.pin, state, edge)?,
                    cell: pin.cell.clone(),
                    pin: pin.pin.clone(),
                    side_state: state,
                    side: crate::solver::characterise::side_state_text(&cell.inputs, &pin.pin, state),
                    edge,
                    written: value,
                    reference: None,
                });
            }
        }
    }

    // ngspice, one process per deck beside the solver
    let references: Vec<&Prepared> = prepared.iter().collect();
    let netlists = netlist_paths(session, &references)?;
    let mut matched_netlists = netlists.clone();
    for path in netlist_paths(session, &[&driver])? {
        if !matched_netlists.contains(&path) {
            matched_netlists.push(path);
        }
    }
    let matched_folder = run_folder(session, "matched")?;
    let pin_deck = render_pin_deck(&pin_template, session, &references, &netlists, &pin_cases)?;
    let pin_folder = run_folder(session, "pincharge")?;
    let transient_folder = run_folder(session, "verify")?;
    say(format!("ngspice: {} pin swings in {}", pin_cases.len(), pin_folder.display()));

    let solved = std::thread::scope(|scope| -> Result<_> {
        let pin_run = scope.spawn(|| simulate_deck(session, &pin_folder, &pin_deck, pin_cases.len()));
        let matched_run = scope.spawn(|| -> Result<Vec<MatchedCase>> {
            let mut cases = matched_cases.clone();
            if !cases.is_empty() {
                crate::checks::matched::run(session, &matched_template, &driver, &references, &matched_netlists, &matched_folder, &mut cases)?;
            }
            Ok(cases)
        });

        // solver, one point at a time so that each point's wall time is its own
        let started = Instant::now();
        let solved: Vec<Result<(crate::solver::characterise::ArcPoint, f64)>> = cases
            .iter()
            .map(|case| {
                let cell = prepared.iter().find(|p| p.cell.name == case.cell).unwrap();
                let started = Instant::now();
                let point = cell.simulate(&case.pin, &case.output, case.input_edge, case.side_state, case.slew, case.load)?;
                Ok((point, started.elapsed().as_secs_f64()))
            })
            .collect();
        let solver_wall = started.elapsed().as_secs_f64();
        let pin_log = pin_run.join().map_err(|_| anyhow::anyhow!("the pin-charge run panicked"))??;
        let matched = matched_run.join().map_err(|_| anyhow::anyhow!("the delay-matched run panicked"))??;
        Ok((solved, solver_wall, pin_log, matched))
    })?;
    let (solved, solver_wall, pin_log, matched_cases) = solved;
    for (case, result) in cases.iter_mut().zip(solved) {
        let (point, seconds) = result?;
        case.output_edge = point.output_edge;
        case.solver = point.timing;
        case.solver_capacitance = point.input_capacitance;
        case.solver_seconds = seconds;
    }
    let charges = parse_pin_charges(&pin_log, pin_cases.len(), session.corner.vdd)?;
    for (case, (rise, fall)) in pin_cases.iter_mut().zip(charges) {
        case.rise = Some(rise);
        case.fall = Some(fall);
    }

    let started = Instant::now();
    say(format!("ngspice: {} transients in {}", cases.len(), transient_folder.display()));
    let per_point = reference_transients(session, &template, &references, &netlists, &transient_folder, &mut cases)?;
    let ngspice_wall = started.elapsed().as_secs_f64();

    let timing = Timings { solver_wall, ngspice_wall, ngspice_per_point: per_point };
    let report = report(session, &cases, &pin_cases, &matched_cases, &written, grid_only, &timing, points, seed, liberty_path)?;
    fs::create_dir_all(reports)?;
    let path = reports.join(format!("accuracy_{}_{}.md", session.name(), session.corner.name));
    fs::write(&path, &report.text)?;
    say(format!(
        "wrote {}: worst {:.2} of the bound, {} misses; pin capacitance worst {:.2} of 3% or 0.1 fF, {} misses; written capacitance worst {:.2}, {} misses",
        path.display(),
        report.worst,
        report.misses,
        report.pin_worst,
        report.pin_misses,
        report.written_worst,
        report.written_misses
    ));
    fs::remove_dir_all(&transient_folder).ok();
    fs::remove_dir_all(&pin_folder).ok();
    fs::remove_dir_all(&matched_folder).ok();
    Ok(report.misses == 0 && report.pin_misses == 0)
}

/// Wall and analysis times of one verify run, seconds.
pub struct Timings {
    pub solver_wall: f64,
    pub ngspice_wall: f64,
    pub ngspice_per_point: Vec<f64>,
}

pub struct Report {
    pub text: String,
    pub worst: f64,
    pub misses: usize,
    pub pin_worst: f64,
    /// written capacitance misses included
    pub pin_misses: usize,
    pub written_worst: f64,
    pub written_misses: usize,
}

/// Errors of one case: delay and slew, in ps and as a share of the reference.
fn errors(case: &Case) -> Result<[(f64, f64, f64); 2]> {
    let reference = case.reference.context("case without a reference")?;
    Ok([(case.solver.delay, reference.delay), (case.solver.slew, reference.slew)].map(|(value, reference)| {
        ((value - reference) * 1e12, (value - reference) / reference.abs() * 100.0, normalised_error(value, reference, BOUND_SHARE, BOUND_PS))
    }))
}

/// Error of the charge into the pin over its own edge, as a share of 3% or 0.1 fF.
fn edge_error(case: &Case) -> Result<f64> {
    let reference = case.reference_capacitance.context("case without a reference charge")?;
    Ok(capacitance_error(case.solver_capacitance, reference))
}

fn largest(values: &[f64]) -> f64 {
    worst_index(values).map_or(0.0, |i| values[i])
}

pub fn report(session: &Session, cases: &[Case], pin_cases: &[PinCase], matched_cases: &[MatchedCase], written: &[WrittenPin], grid_only: bool, times: &Timings, points: usize, seed: u64, liberty_path: &Path) -> Result<Report> {
    let mut text = String::new();
    let date = today();
    let prefix = session.lib.prefix();
    writeln!(text, "# Solver against ngspice: {} at {}\n", session.name(), session.corner.name)?;
    writeln!(
        text,
        "Made by `skreff verify --lib {}{} --corner {} --points {} --seed {}` on {}. Points are drawn log-uniform inside the slew and load range of {} and on none of its index points. The reference is ngspice on the same {} netlists ({} and {}), one process for each deck. A point misses when its delay or slew error exceeds 5% or 2 ps, whichever is larger; the design target is 3% or 1.5 ps. A capacitance misses when it is off by more than 3% or 0.1 fF.\n",
        session.lib.name(),
        flavour_option(session),
        session.corner.name,
        points,
        seed,
        date,
        liberty_path.display(),
        session.flavour().name(),
        TEMPLATE_PATH,
        PIN_TEMPLATE_PATH
    )?;

    // pin capacitance
    writeln!(text, "## Pin capacitance\n")?;
    writeln!(
        text,
        "The table figure is the change of charge on the pin between the two DC states of a full swing, from the charge tables. ngspice integrates the pin source's current over a {:.0} ns ramp and a {:.0} ns hold, up and then down, with the side inputs held. The Liberty's capacitance of a pin is its largest table figure.\n",
        PIN_RAMP * 1e9,
        PIN_HOLD * 1e9
    )?;
    writeln!(text, "| cell | pin | side | tables fF | ngspice rise fF | error % | ngspice fall fF | error % | of bound |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
    let mut pin_shares = Vec::new();
    for case in pin_cases {
        let share = case.error()?;
        pin_shares.push(share);
        let (rise, fall) = (case.rise.unwrap(), case.fall.unwrap());
        writeln!(
            text,
            "| {} | {} | {} | {:.4} | {:.4} | {:+.2} | {:.4} | {:+.2} | {:.2}{} |",
            case.cell.trim_start_matches(prefix),
            case.pin,
            case.side,
            case.table * 1e15,
            rise * 1e15,
            (case.table - rise) / rise * 100.0,
            fall * 1e15,
            (case.table - fall) / fall * 100.0,
            share,
            if share > 1.0 { " MISS" } else { "" }
        )?;
    }

    // ngspice's delay-matched capacitance, by pin and edge of the pin
    let mut groups: BTreeMap<(String, String, Edge), Vec<&MatchedCase>> = BTreeMap::new();
    for case in matched_cases {
        groups.entry((case.cell.clone(), case.pin.clone(), case.edge)).or_default().push(case);
    }

    // written capacitance
    writeln!(text, "\n## Written capacitance\n")?;
    if grid_only {
        writeln!(
            text,
            "No {} library is written at {}, so {} gives only the grid of slews and loads that the points avoid, and no written capacitance is held here.\n",
            session.flavour().name(),
            session.corner.name,
            liberty_path.display()
        )?;
    }
    writeln!(
        text,
        "These are the capacitance, rise_capacitance and fall_capacitance of each input pin as {} writes them, read in its capacitive_load_unit. capacitance must be within 3% or 0.1 fF of ngspice's largest slow rise over the pin's side states, and of its largest slow fall (the error is that of the worse edge). rise_capacitance and fall_capacitance must each be within 3% or 0.1 fF of ngspice's delay-matched capacitance of that edge of the pin (next section). A pin's share is the largest of the three.\n",
        liberty_path.display()
    )?;
    writeln!(text, "| cell | pin | capacitance fF | ngspice slow rise fF | ngspice slow fall fF | error % | rise fF | ngspice matched rise fF | error % | fall fF | ngspice matched fall fF | error % | of bound |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    let mut written_shares = Vec::new();
    let mut written_misses = 0;
    for pin in written {
        let cases: Vec<&PinCase> = pin_cases.iter().filter(|c| c.cell == pin.cell && c.pin == pin.pin).collect();
        let matched_of = |edge: Edge| -> Result<f64> {
            let group = groups.get(&(pin.cell.clone(), pin.pin.clone(), edge)).with_context(|| format!("{} {}: no delay-matched {} case", pin.cell, pin.pin, edge.name()))?;
            crate::checks::matched::largest(group)
        };
        let check = written_check(pin, &cases, (matched_of(Edge::Rise)?, matched_of(Edge::Fall)?))?;
        written_shares.push(check.share);
        if check.misses() {
            written_misses += 1;
        }
        let reference = check.reference(pin.capacitance);
        writeln!(
            text,
            "| {} | {} | {:.4} | {:.4} | {:.4} | {:+.2} | {:.4} | {:.4} | {:+.2} | {:.4} | {:.4} | {:+.2} | {:.2}{} |",
            pin.cell.trim_start_matches(prefix),
            pin.pin,
            pin.capacitance * 1e15,
            check.reference_rise * 1e15,
            check.reference_fall * 1e15,
            (pin.capacitance - reference) / reference * 100.0,
            pin.rise * 1e15,
            check.matched_rise * 1e15,
            (pin.rise - check.matched_rise) / check.matched_rise * 100.0,
            pin.fall * 1e15,
            check.matched_fall * 1e15,
            (pin.fall - check.matched_fall) / check.matched_fall * 100.0,
            check.share,
            if check.misses() { " MISS" } else { "" }
        )?;
    }

    // the delay-matched capacitance
    writeln!(text, "\n## Delay-matched rise_capacitance and fall_capacitance\n")?;
    writeln!(
        text,
        "The Liberty's rise_capacitance (fall_capacitance) of a pin is the grounded capacitor that gives the library's {driver} the same delay as copies of the pin on its output while it rises (falls), over the copies. {driver} is behind the library's driver waveform at index slew {:.4} ns and drives as many copies as make {} times its own slow-swing capacitance (at least one), each copy's side inputs at one sensitising side state and each of its outputs loaded by {} times the pin's slow-swing capacitance. The figure is the largest over side states. ngspice ({}) runs the same bench and the driver alone into two capacitors {:.0}% and {:.0}% of the copies times the written figure, and the matched capacitor is interpolated linearly between them. Each row is one side state.\n",
        crate::solver::matched::MATCH_SLEW,
        crate::solver::matched::MATCH_EFFORT,
        crate::solver::matched::MATCH_LOAD_EFFORT,
        crate::checks::matched::TEMPLATE_PATH,
        crate::checks::matched::BRACKET.0 * 100.0,
        crate::checks::matched::BRACKET.1 * 100.0,
        driver = crate::solver::matched::MATCH_DRIVER
    )?;
    writeln!(text, "| cell | pin | edge | side | copies | written fF | ngspice fF | error % |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for ((cell, pin, edge), group) in &groups {
        for case in group {
            let value = case.reference.context("no ngspice matched capacitance")?;
            writeln!(
                text,
                "| {} | {} | {} | {} | {} | {:.4} | {:.4} | {:+.2} |",
                cell.trim_start_matches(prefix),
                pin,
                edge.name(),
                case.side,
                case.copies,
                case.written * 1e15,
                value * 1e15,
                (case.written - value) / value * 100.0
            )?;
        }
    }
    let pin_misses = pin_shares.iter().filter(|&&s| s > 1.0).count();

    // points
    let mut misses = 0;
    let mut edge_misses = 0;
    let mut target_misses = 0;
    let mut shares = Vec::new();
    writeln!(text, "\n## Points\n")?;
    writeln!(
        text,
        "Edge capacitance is the charge into the pin over its own ramp, over the ramp's swing, with the output switching into the point's load.\n"
    )?;
    writeln!(text, "| cell | arc | in | out | side | slew ps | load fF | delay ps | ngspice ps | error ps | error % | slew ps | ngspice ps | error ps | error % | edge cap fF | ngspice fF | of bound |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    for case in cases {
        let reference = case.reference.context("case without a reference")?;
        let [delay, slew] = errors(case)?;
        let edge = edge_error(case)?;
        let share = delay.2.max(slew.2);
        shares.push(share.max(edge));
        if share > 1.0 {
            misses += 1;
        }
        if edge > 1.0 {
            edge_misses += 1;
        }
        let target = [(case.solver.delay, reference.delay), (case.solver.slew, reference.slew)]
            .iter()
            .any(|(v, r)| normalised_error(*v, *r, TARGET_SHARE, TARGET_PS) > 1.0);
        if target {
            target_misses += 1;
        }
        writeln!(
            text,
            "| {} | {}-{} | {} | {} | {} | {:.2} | {:.3} | {:.3} | {:.3} | {:+.3} | {:+.2} | {:.3} | {:.3} | {:+.3} | {:+.2} | {:.4} | {:.4} | {:.2}{} |",
            case.cell.trim_start_matches(prefix),
            case.pin,
            case.output,
            case.input_edge.name(),
            case.output_edge.name(),
            case.side,
            case.slew * 1e12,
            case.load * 1e15,
            case.solver.delay * 1e12,
            reference.delay * 1e12,
            delay.0,
            delay.1,
            case.solver.slew * 1e12,
            reference.slew * 1e12,
            slew.0,
            slew.1,
            case.solver_capacitance * 1e15,
            case.reference_capacitance.unwrap_or(f64::NAN) * 1e15,
            share.max(edge),
            if share.max(edge) > 1.0 { " MISS" } else { "" }
        )?;
    }

    // per arc
    writeln!(text, "\n## Worst and median per cell and arc\n")?;
    writeln!(text, "| cell | arc | points | worst delay error % | worst slew error % | median delay error % | median slew error % | worst edge cap error % | worst of bound |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
    let mut groups: BTreeMap<(String, String), Vec<&Case>> = BTreeMap::new();
    for case in cases {
        groups.entry((case.cell.clone(), format!("{}-{}", case.pin, case.output))).or_default().push(case);
    }
    for ((cell, arc), group) in &groups {
        let mut delay = Vec::new();
        let mut slew = Vec::new();
        let mut edge = Vec::new();
        let mut share = Vec::new();
        for case in group {
            let [d, s] = errors(case)?;
            let reference = case.reference_capacitance.context("case without a reference charge")?;
            delay.push(d.1.abs());
            slew.push(s.1.abs());
            edge.push(((case.solver_capacitance - reference) / reference * 100.0).abs());
            share.push(d.2.max(s.2).max(edge_error(case)?));
        }
        writeln!(
            text,
            "| {} | {} | {} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} |",
            cell.trim_start_matches(prefix),
            arc,
            group.len(),
            largest(&delay),
            largest(&slew),
            median(&delay).context("no delay errors")?,
            median(&slew).context("no slew errors")?,
            largest(&edge),
            largest(&share)
        )?;
    }

    // histogram
    writeln!(text, "\n## Histogram of errors, delay and slew together\n")?;
    writeln!(text, "```")?;
    let mut all = Vec::new();
    for case in cases {
        all.extend(errors(case)?.map(|e| e.1.abs()));
    }
    let bins = [0.5, 1.0, 2.0, 3.0, 5.0, 10.0, f64::INFINITY];
    let mut low = 0.0;
    for high in bins {
        let count = all.iter().filter(|&&e| e >= low && e < high).count();
        let label = if high.is_finite() { format!("{low:>4.1} to {high:>4.1} %") } else { format!("{low:>4.1} % and up ") };
        writeln!(text, "{label} | {:<40} {count}", "#".repeat(count.min(40)))?;
        low = high;
    }
    writeln!(text, "```\n")?;

    // summary
    let worst = largest(&shares);
    let pin_worst = largest(&pin_shares);
    let written_worst = largest(&written_shares);
    let solver_times: Vec<f64> = cases.iter().map(|c| c.solver_seconds * 1e3).collect();
    let ngspice_times: Vec<f64> = times.ngspice_per_point.iter().map(|s| s * 1e3).collect();
    writeln!(text, "## Summary\n")?;
    writeln!(text, "| figure | value |")?;
    writeln!(text, "|---|---|")?;
    writeln!(text, "| points | {} |", cases.len())?;
    writeln!(text, "| points missing 5% or 2 ps | {misses} |")?;
    writeln!(text, "| points whose edge capacitance misses 3% or 0.1 fF | {edge_misses} |")?;
    writeln!(text, "| points missing the 3% or 1.5 ps target | {target_misses} |")?;
    writeln!(text, "| worst error, share of the bound | {worst:.3} |")?;
    writeln!(text, "| median absolute error, % (delay and slew) | {:.3} |", median(&all).unwrap_or(f64::NAN))?;
    writeln!(text, "| pin capacitances (pin and side state) | {} |", pin_cases.len())?;
    writeln!(text, "| pin capacitances missing 3% or 0.1 fF | {pin_misses} |")?;
    writeln!(text, "| worst pin capacitance error, share of the bound | {pin_worst:.3} |")?;
    writeln!(text, "| written pins | {} |", written.len())?;
    writeln!(text, "| delay-matched cases (pin, side state and edge) | {} |", matched_cases.len())?;
    writeln!(text, "| written pins missing 3% or 0.1 fF of ngspice (slow swing or delay-matched) | {} |", written_shares.iter().filter(|&&s| s > 1.0).count())?;
    writeln!(text, "| worst written capacitance error, share of the bound | {written_worst:.3} |")?;
    writeln!(text, "| median solver time per point, ms | {:.2} |", median(&solver_times).unwrap_or(f64::NAN))?;
    writeln!(text, "| median ngspice analysis time per point, ms | {:.2} |", median(&ngspice_times).unwrap_or(f64::NAN))?;
    writeln!(text, "| solver wall time, s (all points, one thread) | {:.1} |", times.solver_wall)?;
    writeln!(text, "| ngspice wall time, s (one model load included) | {:.1} |", times.ngspice_wall)?;
    writeln!(text, "\nSolver times are wall times of one point, the points run one after another on one thread while the pin-charge deck runs in ngspice beside them; ngspice times are its own analysis times between `rusage` calls. Other corners' runs may share the machine's cores with both.")?;
    Ok(Report {
        text,
        worst,
        misses: misses + edge_misses,
        pin_worst,
        pin_misses: pin_misses + written_misses,
        written_worst,
        written_misses,
    })
}

/// Today's date as YYYY-MM-DD, from the system clock (UTC).
pub fn today() -> String {
    let days = std::time::SystemTime::now()
        .duration_since(std::time::UNIX_EPOCH)
        .map(|d| d.as_secs() / 86_400)
        .unwrap_or(0) as i64;
    // civil from days (Howard Hinnant's algorithm)
    let z = days + 719_468;
    let era = z.div_euclid(146_097);
    let doe = z - era * 146_097;
    let yoe = (doe - doe / 1460 + doe / 36_524 - doe / 146_096) / 365;
    let doy = doe - (365 * yoe + yoe / 4 - yoe / 100);
    let mp = (5 * doy + 2) / 153;
    let day = doy - (153 * mp + 2) / 5 + 1;
    let month = if mp < 10 { mp + 3 } else { mp - 9 };
    let year = yoe + era * 400 + if month <= 2 { 1 } else { 0 };
    format!("{year:04}-{month:02}-{day:02}")
}
