use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::characterise::{Prepared, Session};
use crate::liberty;
use crate::measure::{Edge, Thresholds, Timing};
use crate::rng::SplitMix;
use crate::solver::Waveform;
use crate::sweep;

pub const TEMPLATE_PATH: &str = "decks/cell_transient.sp";
pub const BOUND_SHARE: f64 = 0.05;
pub const BOUND_PS: f64 = 2.0;
pub const TARGET_SHARE: f64 = 0.03;
pub const TARGET_PS: f64 = 1.5;

/// Error of one figure against its reference, as a share of the allowance max(share*|ref|, ps).
pub fn normalised_error(value: f64, reference: f64, share: f64, ps: f64) -> f64 {
    (value - reference).abs() / (share * reference.abs()).max(ps * 1e-12)
}

pub fn misses_bound(value: f64, reference: f64) -> bool {
    normalised_error(value, reference, BOUND_SHARE, BOUND_PS) > 1.0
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
    pub solver_seconds: f64,
    pub reference: Option<Timing>,
}

// NGSPICE DECK
fn pwl(waveform: &Waveform) -> String {
    match *waveform {
        Waveform::Dc(level) => format!("[ 0 {level} 1 {level} ]"),
        Waveform::Ramp { start, duration, from, to } => {
            format!("[ 0 {from} {:e} {from} {:e} {to} ]", start.max(0.0), start + duration)
        }
    }
}

fn node_name(prefix: &str, index: usize, port: &str) -> String {
    format!("{prefix}_{index}_{}", port.to_lowercase())
}

/// The deck that runs every case of one library and corner in one ngspice process.
pub fn render_deck(template: &str, session: &Session, cells: &[&Prepared], netlists: &[PathBuf], cases: &[Case]) -> Result<String> {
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
        for output in &cell.outputs {
            writeln!(instances, "cl_{index}_{} {} 0 1f", output.to_lowercase(), node_name("out", index, output))?;
        }
    }

    let mut runs = String::new();
    for (number, case) in cases.iter().enumerate() {
        let index = cells.iter().position(|c| c.cell.name == case.cell).context("case of an unknown cell")?;
        let cell = cells[index];
        let vdd = cell.vdd;
        let thresholds = &cell.thresholds;
        let bit = cell.pin_bit(&case.pin)?;
        let ramp = thresholds.ramp(case.input_edge, case.slew, 0.0, vdd);
        let Waveform::Ramp { duration, .. } = ramp else { unreachable!() };

        for (position, input) in cell.inputs.iter().enumerate() {
            let waveform = if position == bit {
                ramp.clone()
            } else {
                Waveform::Dc(if case.side_state >> position & 1 == 1 { vdd } else { 0.0 })
            };
            writeln!(runs, "alter @vin_{index}_{}[pwl] = {}", input.to_lowercase(), pwl(&waveform))?;
        }
        writeln!(runs, "alter cl_{index}_{} = {:e}", case.output.to_lowercase(), case.load)?;

        let window = duration + 4.0 * (case.solver.delay.abs() + case.solver.slew) + 20e-12;
        let max_step = (duration / 50.0).min(window / 500.0).max(0.05e-12);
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
        writeln!(runs, "echo RESULT {number} $&tdelay $&tlower $&tupper")?;
        writeln!(runs, "rusage time")?;
        for input in &cell.inputs {
            writeln!(runs, "alter @vin_{index}_{}[pwl] = [ 0 0 1 0 ]", input.to_lowercase())?;
        }
    }

    let corner = &session.corner;
    Ok(template
        .replace("{lib}", session.lib.name())
        .replace("{corner}", &corner.name)
        .replace("{models}", &session.kit.model_lib().display().to_string())
        .replace("{process}", &corner.process)
        .replace("{includes}", includes.trim_end())
        .replace("{temp}", &format!("{}", corner.temp))
        .replace("{vdd}", &format!("{}", corner.vdd))
        .replace("{instances}", instances.trim_end())
        .replace("{runs}", runs.trim_end()))
}

/// Output levels of the delay threshold and of the slew band's lower and upper ends, volts.
fn output_levels(thresholds: &Thresholds, edge: Edge, vdd: f64) -> (f64, f64, f64) {
    match edge {
        Edge::Rise => (thresholds.output_rise * vdd / 100.0, thresholds.slew_lower_rise * vdd / 100.0, thresholds.slew_upper_rise * vdd / 100.0),
        Edge::Fall => (thresholds.output_fall * vdd / 100.0, thresholds.slew_lower_fall * vdd / 100.0, thresholds.slew_upper_fall * vdd / 100.0),
    }
}

/// Reads the RESULT lines and the analysis times; a missing, short or garbled line fails.
pub fn parse_results(log: &str, count: usize) -> Result<(Vec<[f64; 3]>, Vec<f64>)> {
    let mut results: Vec<Option<[f64; 3]>> = vec![None; count];
    let mut clock = Vec::new();
    for line in log.lines() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix("RESULT") {
            let fields: Vec<&str> = rest.split_whitespace().collect();
            if fields.len() != 4 {
                bail!("garbled ngspice result line: {line:?}");
            }
            let number: usize = fields[0].parse().with_context(|| format!("garbled result line {line:?}"))?;
            let mut values = [0.0f64; 3];
            for (slot, field) in values.iter_mut().zip(&fields[1..]) {
                *slot = field.parse().with_context(|| format!("garbled value in {line:?}"))?;
                if !slot.is_finite() {
                    bail!("ngspice result is not finite: {line:?}");
                }
            }
            *results.get_mut(number).with_context(|| format!("result {number} out of range"))? = Some(values);
        } else if let Some(rest) = line.strip_prefix("Total analysis time (seconds) =") {
            clock.push(rest.trim().parse::<f64>().with_context(|| format!("garbled time line {line:?}"))?);
        }
    }
    let results = results
        .into_iter()
        .enumerate()
        .map(|(i, r)| r.with_context(|| format!("ngspice gave no result for point {i}")))
        .collect::<Result<Vec<_>>>()?;
    let per_point = clock.windows(2).map(|w| w[1] - w[0]).collect();
    Ok((results, per_point))
}

fn reference_timing(thresholds: &Thresholds, case: &Case, vdd: f64, times: [f64; 3]) -> Result<Timing> {
    let ramp = thresholds.ramp(case.input_edge, case.slew, 0.0, vdd);
    let input = thresholds.input_time(case.input_edge, &ramp)?;
    let [delay, lower, upper] = times;
    let slew = match case.output_edge {
        Edge::Rise => upper - lower,
        Edge::Fall => lower - upper,
    };
    Ok(Timing { delay: delay - input, slew: slew / thresholds.derate })
}

// RUN
/// Solver against ngspice at `points` unseen points per arc, edge and side state of each
/// cell; writes the report and returns whether every point holds the bound.
pub fn run(session: &Session, cells: &[String], points: usize, seed: u64, liberty_path: &Path, reports: &Path, say: &mut dyn FnMut(String)) -> Result<bool> {
    let liberty_text = fs::read_to_string(liberty_path)
        .with_context(|| format!("missing Liberty {} (its grid defines the unseen points)", liberty_path.display()))?;
    let template_path = session.paths.root.join(TEMPLATE_PATH);
    let template = fs::read_to_string(&template_path).with_context(|| format!("missing deck template {}", template_path.display()))?;

    let mut prepared = Vec::new();
    for cell in cells {
        prepared.push(session.prepare(cell, say)?);
    }

    // draws
    let mut rng = SplitMix::new(seed);
    let mut cases = Vec::new();
    for cell in &prepared {
        for output in &cell.outputs {
            for pin in &cell.inputs {
                let table = liberty::read_table(&liberty_text, &cell.cell.name, &format!("{output}/{pin}"), "cell_rise")
                    .with_context(|| format!("{} {}->{} in {}", cell.cell.name, pin, output, liberty_path.display()))?;
                for state in cell.side_states(pin, output)? {
                    for edge in [Edge::Rise, Edge::Fall] {
                        for (slew, load) in draw_points(&mut rng, points, &table.index_1, &table.index_2)? {
                            cases.push(Case {
                                cell: cell.cell.name.clone(),
                                pin: pin.clone(),
                                output: output.clone(),
                                input_edge: edge,
                                output_edge: edge,
                                side_state: state,
                                side: crate::characterise::side_state_text(&cell.inputs, pin, state),
                                slew: slew * 1e-9,
                                load: load * 1e-12,
                                solver: Timing { delay: 0.0, slew: 0.0 },
                                solver_seconds: 0.0,
                                reference: None,
                            });
                        }
                    }
                }
            }
        }
    }

    // solver
    let solved: Vec<Result<(crate::characterise::ArcPoint, f64)>> = cases
        .par_iter()
        .map(|case| {
            let cell = prepared.iter().find(|p| p.cell.name == case.cell).unwrap();
            let started = Instant::now();
            let point = cell.simulate(&case.pin, &case.output, case.input_edge, case.side_state, case.slew, case.load)?;
            Ok((point, started.elapsed().as_secs_f64()))
        })
        .collect();
    for (case, result) in cases.iter_mut().zip(solved) {
        let (point, seconds) = result?;
        case.output_edge = point.output_edge;
        case.solver = point.timing;
        case.solver_seconds = seconds;
    }

    // ngspice
    let netlists: Vec<PathBuf> = prepared
        .iter()
        .map(|p| session.paths.netlists(session.lib).join(format!("{}.spice", p.cell.name)))
        .map(|p| fs::canonicalize(&p).with_context(|| format!("missing netlist {}", p.display())))
        .collect::<Result<_>>()?;
    let references: Vec<&Prepared> = prepared.iter().collect();
    let deck = render_deck(&template, session, &references, &netlists, &cases)?;
    let folder = session
        .paths
        .build
        .join("runs")
        .join(format!("verify_{}_{}_{}", session.lib.name(), session.corner.name, std::process::id()));
    if folder.exists() {
        fs::remove_dir_all(&folder)?;
    }
    fs::create_dir_all(&folder)?;
    let started = Instant::now();
    say(format!("ngspice: {} transients in {}", cases.len(), folder.display()));
    let log = sweep::run_ngspice(&folder, &deck)?;
    let ngspice_wall = started.elapsed().as_secs_f64();
    let (results, per_point) = parse_results(&log, cases.len())?;
    for (case, times) in cases.iter_mut().zip(results) {
        let cell = prepared.iter().find(|p| p.cell.name == case.cell).unwrap();
        case.reference = Some(reference_timing(&cell.thresholds, case, cell.vdd, times)?);
    }

    let report = report(session, &cases, &per_point, ngspice_wall, points, seed, liberty_path)?;
    fs::create_dir_all(reports)?;
    let path = reports.join(format!("accuracy_{}_{}.md", session.lib.name(), session.corner.name));
    fs::write(&path, report.text)?;
    say(format!("wrote {}: worst {:.2} of the bound, {} misses", path.display(), report.worst, report.misses));
    fs::remove_dir_all(&folder).ok();
    Ok(report.misses == 0)
}

pub struct Report {
    pub text: String,
    pub worst: f64,
    pub misses: usize,
}

/// Errors of one case: delay and slew, in ps and as a share of the reference.
fn errors(case: &Case) -> [(f64, f64, f64); 2] {
    let reference = case.reference.unwrap();
    [(case.solver.delay, reference.delay), (case.solver.slew, reference.slew)].map(|(value, reference)| {
        ((value - reference) * 1e12, (value - reference) / reference.abs() * 100.0, normalised_error(value, reference, BOUND_SHARE, BOUND_PS))
    })
}

pub fn report(session: &Session, cases: &[Case], per_point: &[f64], ngspice_wall: f64, points: usize, seed: u64, liberty_path: &Path) -> Result<Report> {
    let mut text = String::new();
    let date = crate::verify::today();
    writeln!(text, "# Solver against ngspice: {} at {}\n", session.lib.name(), session.corner.name)?;
    writeln!(
        text,
        "Made by `skreff verify --lib {} --corner {} --points {} --seed {}` on {}. Points are drawn log-uniform inside the slew and load range of {} and on none of its index points. The reference is ngspice on the same plain netlists ({}), one process for the corner. A point misses when its delay or slew error exceeds 5% or 2 ps, whichever is larger; the design target is 3% or 1.5 ps.\n",
        session.lib.name(),
        session.corner.name,
        points,
        seed,
        date,
        liberty_path.display(),
        TEMPLATE_PATH
    )?;

    let mut misses = 0;
    let mut target_misses = 0;
    let mut shares = Vec::new();
    writeln!(text, "## Points\n")?;
    writeln!(text, "| cell | arc | in | out | side | slew ps | load fF | delay ps | ngspice ps | error ps | error % | slew ps | ngspice ps | error ps | error % | of bound |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    for case in cases {
        let reference = case.reference.context("case without a reference")?;
        let [delay, slew] = errors(case);
        let share = delay.2.max(slew.2);
        shares.push(share);
        if share > 1.0 {
            misses += 1;
        }
        let target = [(case.solver.delay, reference.delay), (case.solver.slew, reference.slew)]
            .iter()
            .any(|(v, r)| normalised_error(*v, *r, TARGET_SHARE, TARGET_PS) > 1.0);
        if target {
            target_misses += 1;
        }
        writeln!(
            text,
            "| {} | {}-{} | {} | {} | {} | {:.2} | {:.3} | {:.3} | {:.3} | {:+.3} | {:+.2} | {:.3} | {:.3} | {:+.3} | {:+.2} | {:.2}{} |",
            case.cell.trim_start_matches(session.lib.prefix()),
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
            share,
            if share > 1.0 { " MISS" } else { "" }
        )?;
    }

    writeln!(text, "\n## Worst and median per cell and arc\n")?;
    writeln!(text, "| cell | arc | points | worst delay error % | worst slew error % | median delay error % | median slew error % | worst of bound |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    let mut groups: BTreeMap<(String, String), Vec<&Case>> = BTreeMap::new();
    for case in cases {
        groups.entry((case.cell.clone(), format!("{}-{}", case.pin, case.output))).or_default().push(case);
    }
    for ((cell, arc), group) in &groups {
        let delay: Vec<f64> = group.iter().map(|c| errors(c)[0].1.abs()).collect();
        let slew: Vec<f64> = group.iter().map(|c| errors(c)[1].1.abs()).collect();
        let share: Vec<f64> = group.iter().map(|c| errors(c)[0].2.max(errors(c)[1].2)).collect();
        let worst = |v: &[f64]| v[worst_index(v).unwrap()];
        writeln!(
            text,
            "| {} | {} | {} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} |",
            cell.trim_start_matches(session.lib.prefix()),
            arc,
            group.len(),
            worst(&delay),
            worst(&slew),
            median(&delay).unwrap(),
            median(&slew).unwrap(),
            worst(&share)
        )?;
    }

    writeln!(text, "\n## Histogram of errors, delay and slew together\n")?;
    writeln!(text, "```")?;
    let all: Vec<f64> = cases.iter().flat_map(|c| errors(c).map(|e| e.1.abs())).collect();
    let bins = [0.5, 1.0, 2.0, 3.0, 5.0, 10.0, f64::INFINITY];
    let mut low = 0.0;
    for high in bins {
        let count = all.iter().filter(|&&e| e >= low && e < high).count();
        let label = if high.is_finite() { format!("{low:>4.1} to {high:>4.1} %") } else { format!("{low:>4.1} % and up ") };
        writeln!(text, "{label} | {:<40} {count}", "#".repeat(count.min(40)))?;
        low = high;
    }
    writeln!(text, "```\n")?;

    let worst = shares.iter().cloned().fold(0.0, f64::max);
    let solver_times: Vec<f64> = cases.iter().map(|c| c.solver_seconds * 1e3).collect();
    let ngspice_times: Vec<f64> = per_point.iter().map(|s| s * 1e3).collect();
    writeln!(text, "## Summary\n")?;
    writeln!(text, "| figure | value |")?;
    writeln!(text, "|---|---|")?;
    writeln!(text, "| points | {} |", cases.len())?;
    writeln!(text, "| points missing 5% or 2 ps | {misses} |")?;
    writeln!(text, "| points missing the 3% or 1.5 ps target | {target_misses} |")?;
    writeln!(text, "| worst error, share of the bound | {worst:.3} |")?;
    writeln!(text, "| median absolute error, % (delay and slew) | {:.3} |", median(&all).unwrap_or(f64::NAN))?;
    writeln!(text, "| median solver time per point, ms | {:.2} |", median(&solver_times).unwrap_or(f64::NAN))?;
    writeln!(text, "| median ngspice analysis time per point, ms | {:.2} |", median(&ngspice_times).unwrap_or(f64::NAN))?;
    writeln!(text, "| ngspice wall time, s (one model load included) | {ngspice_wall:.1} |")?;
    writeln!(text, "\nSolver times are wall times of one run on one core of this machine, with rayon running other points beside it; ngspice times are its own analysis times between `rusage` calls.")?;
    Ok(Report { text, worst, misses })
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
