use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use crate::checks::verify::{self, BOUND_PS, BOUND_SHARE, Case};
use crate::liberty;
use crate::rng::SplitMix;
use crate::solver::Work;
use crate::solver::characterise::{Prepared, Session, side_state_text};
use crate::solver::measure::Edge;

pub const SEED: u64 = 1;
pub const DEFAULT_POINTS: usize = 104;
pub const SUMMARY_NAME: &str = "benchmark.csv";
pub const REPORT_NAME: &str = "benchmark.md";

// ONE SOLVER RUN
pub const RUN_CELL: &str = "nand2_2";
pub const RUN_PIN: &str = "A";
pub const RUN_OUTPUT: &str = "Y";
pub const RUN_EDGE: Edge = Edge::Fall;
pub const RUN_SIDE_STATE: usize = 0b10; // B=1
pub const RUN_SLEW: f64 = 280e-12;
pub const RUN_LOAD: f64 = 12e-15;
const RUN_REPEATS: usize = 11;

// POINTS
/// One arc and input edge with its sensitising side states and its Liberty index (ns, pF).
#[derive(Clone, Debug)]
pub struct ArcEdge {
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub edge: Edge,
    pub states: Vec<usize>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

/// Every arc and input edge of the cells, in cell, output and pin order, rise before fall.
pub fn arc_edges(cells: &[Prepared], index: &dyn Fn(&Prepared, &str, &str) -> Result<(Vec<f64>, Vec<f64>)>) -> Result<Vec<ArcEdge>> {
    let mut arcs = Vec::new();
    for cell in cells {
        for output in &cell.outputs {
            for pin in &cell.inputs {
                let states = cell.side_states(pin, output)?;
                if states.is_empty() {
                    bail!("{}: no side state sensitises {} to {}", cell.cell.name, pin, output);
                }
                let (slews, loads) = index(cell, pin, output)?;
                for edge in [Edge::Rise, Edge::Fall] {
                    arcs.push(ArcEdge {
                        cell: cell.cell.name.clone(),
                        pin: pin.clone(),
                        output: output.clone(),
                        edge,
                        states: states.clone(),
                        slews: slews.clone(),
                        loads: loads.clone(),
                    });
                }
            }
        }
    }
    Ok(arcs)
}

/// Slew and load index of an arc's cell_rise table in a Liberty text.
pub fn liberty_index(text: &str, origin: &str, cell: &Prepared, pin: &str, output: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let table = liberty::read_table(text, origin, &cell.cell.name, &format!("{output}/{pin}"), "cell_rise")
        .with_context(|| format!("the index of {} {}->{}", cell.cell.name, pin, output))?;
    Ok((table.index_1, table.index_2))
}

/// Log-uniform points spread evenly over the arc edges, the first ones taking one more when
/// the count does not divide; each arc edge takes its side states in turn.
pub fn draw(cells: &[Prepared], arcs: &[ArcEdge], points: usize, seed: u64) -> Result<Vec<Case>> {
    if arcs.is_empty() {
        bail!("no arcs to draw points on");
    }
    let mut rng = SplitMix::new(seed);
    let mut cases = Vec::with_capacity(points);
    for (number, arc) in arcs.iter().enumerate() {
        let cell = cells.iter().find(|c| c.cell.name == arc.cell).context("arc of an unknown cell")?;
        let count = points / arcs.len() + usize::from(number < points % arcs.len());
        for (k, (slew, load)) in verify::draw_points(&mut rng, count, &arc.slews, &arc.loads)?.into_iter().enumerate() {
            let state = arc.states[k % arc.states.len()];
            cases.push(Case::new(cell, &arc.pin, &arc.output, arc.edge, state, slew * 1e-9, load * 1e-12));
        }
    }
    Ok(cases)
}

/// The deck of one point alone: the loop's template with one cell and one transient.
pub fn point_deck(template: &str, session: &Session, cell: &Prepared, netlist: &Path, case: &Case) -> Result<String> {
    verify::render_deck(template, session, &[cell], &[netlist.to_path_buf()], std::slice::from_ref(case))
}

/// Index and size of the largest error of (value, reference) pairs, as a share of 5% or 2 ps.
pub fn worst_share(pairs: &[(f64, f64)]) -> Option<(usize, f64)> {
    let shares: Vec<f64> = pairs.iter().map(|&(value, reference)| verify::normalised_error(value, reference, BOUND_SHARE, BOUND_PS)).collect();
    verify::worst_index(&shares).map(|i| (i, shares[i]))
}

// SUMMARY
/// Time of one way over the set, seconds: all of it, and its one-time setup.
#[derive(Clone, Debug, PartialEq)]
pub struct Way {
    pub points: usize,
    pub total: f64,
    pub setup: f64,
}

impl Way {
    /// Milliseconds per point without the setup.
    pub fn per_point(&self) -> f64 {
        (self.total - self.setup) / self.points as f64 * 1e3
    }

    pub fn per_point_with_setup(&self) -> f64 {
        self.total / self.points as f64 * 1e3
    }
}

pub const WAYS: [&str; 3] = ["solver", "ngspice_loop", "ngspice_process"];
const WAY_FIELDS: [&str; 4] = ["points", "total_s", "setup_s", "per_point_ms"];
const FIELDS: [&str; 13] = [
    "command",
    "date",
    "commit",
    "machine_cores",
    "run_cores",
    "bench_s",
    "worst_share",
    "one_cell_analysis_ms",
    "run_steps",
    "run_rejected",
    "run_newton",
    "run_evaluations",
    "run_ms",
];

/// What `skreff bench` keeps of a run, so that a later run can stand beside it.
#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub command: String,
    pub date: String,
    pub commit: String,
    pub machine_cores: usize,
    pub run_cores: usize,
    pub bench_seconds: f64,
    pub ways: [Way; 3], // in the order of WAYS
    pub worst_share: f64,
    pub one_cell_analysis_ms: f64, // ngspice's mean analysis time per point, per process
    pub run: Work,
    pub run_ms: f64,
}

impl Summary {
    /// Per-point time of the ngspice loop and of ngspice per process over the solver's.
    pub fn ratios(&self) -> (f64, f64) {
        let solver = self.ways[0].per_point();
        (self.ways[1].per_point() / solver, self.ways[2].per_point() / solver)
    }

    /// ngspice's own analysis time per point on a one-cell circuit over the solver's time.
    pub fn analysis_ratio(&self) -> f64 {
        self.one_cell_analysis_ms / self.ways[0].per_point()
    }

    pub fn to_csv(&self) -> String {
        let mut text = format!(
            "# Generated by `{}` at commit {} on {}; written by skreff, not by hand.\nfield,value\n",
            self.command, self.commit, self.date
        );
        let mut line = |key: &str, value: String| {
            text.push_str(&format!("{key},{value}\n"));
        };
        line("command", self.command.clone());
        line("date", self.date.clone());
        line("commit", self.commit.clone());
        line("machine_cores", self.machine_cores.to_string());
        line("run_cores", self.run_cores.to_string());
        line("bench_s", format!("{:.1}", self.bench_seconds));
        for (name, way) in WAYS.iter().zip(&self.ways) {
            line(&format!("{name}_points"), way.points.to_string());
            line(&format!("{name}_total_s"), format!("{:.6}", way.total));
            line(&format!("{name}_setup_s"), format!("{:.6}", way.setup));
            line(&format!("{name}_per_point_ms"), format!("{:.6}", way.per_point()));
        }
        line("worst_share", format!("{:.4}", self.worst_share));
        line("one_cell_analysis_ms", format!("{:.6}", self.one_cell_analysis_ms));
        line("run_steps", self.run.steps.to_string());
        line("run_rejected", self.run.rejected.to_string());
        line("run_newton", self.run.newton.to_string());
        line("run_evaluations", self.run.evaluations.to_string());
        line("run_ms", format!("{:.6}", self.run_ms));
        text
    }

    /// Reads a summary; a line that is not `field,value`, an unknown or repeated field, a
    /// missing field or way and a figure that does not parse all fail.
    pub fn parse(text: &str, origin: &str) -> Result<Summary> {
        let mut fields: BTreeMap<String, String> = BTreeMap::new();
        let mut header = false;
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let garbled = || format!("{origin}:{}: garbled line {line:?}", number + 1);
            let Some((key, value)) = line.split_once(',') else { bail!(garbled()) };
            if key.is_empty() || value.is_empty() || value.contains(',') {
                bail!(garbled());
            }
            if !header {
                if (key, value) != ("field", "value") {
                    bail!("{origin}:{}: the first line must be field,value, not {line:?}", number + 1);
                }
                header = true;
                continue;
            }
            let known = FIELDS.contains(&key) || WAYS.iter().any(|w| WAY_FIELDS.iter().any(|f| key == format!("{w}_{f}")));
            if !known {
                bail!("{origin}:{}: unknown field {key:?}", number + 1);
            }
            if fields.insert(key.to_string(), value.to_string()).is_some() {
                bail!("{origin}:{}: field {key} given twice", number + 1);
            }
        }
        if !header {
            bail!("{origin}: no field,value line, so no figures");
        }

        let text_of = |key: &str| -> Result<String> { fields.get(key).cloned().with_context(|| format!("{origin}: no {key}")) };
        let number = |key: &str| -> Result<f64> {
            let value = text_of(key)?;
            let parsed: f64 = value.parse().with_context(|| format!("{origin}: {key} is not a number: {value:?}"))?;
            if !parsed.is_finite() || parsed < 0.0 {
                bail!("{origin}: {key} must be finite and not negative: {value:?}");
            }
            Ok(parsed)
        };
        let count = |key: &str| -> Result<u64> {
            let value = text_of(key)?;
            value.parse().with_context(|| format!("{origin}: {key} is not a whole number: {value:?}"))
        };

        let mut ways = Vec::new();
        for name in WAYS {
            if !fields.keys().any(|k| k.starts_with(&format!("{name}_"))) {
                bail!("{origin}: no figures of the way {name}");
            }
            let way = Way { points: count(&format!("{name}_points"))? as usize, total: number(&format!("{name}_total_s"))?, setup: number(&format!("{name}_setup_s"))? };
            if way.points == 0 || way.setup > way.total {
                bail!("{origin}: the way {name} has {} points and a setup of {} s in {} s", way.points, way.setup, way.total);
            }
            let written = number(&format!("{name}_per_point_ms"))?;
            if (written - way.per_point()).abs() > 1e-3 * way.per_point().max(1e-3) {
                bail!("{origin}: {name}_per_point_ms is {written}, its total, setup and points give {:.6}", way.per_point());
            }
            ways.push(way);
        }
        let run = Work {
            runs: 1,
            steps: count("run_steps")?,
            rejected: count("run_rejected")?,
            newton: count("run_newton")?,
            evaluations: count("run_evaluations")?,
        };
        Ok(Summary {
            command: text_of("command")?,
            date: text_of("date")?,
            commit: text_of("commit")?,
            machine_cores: count("machine_cores")? as usize,
            run_cores: count("run_cores")? as usize,
            bench_seconds: number("bench_s")?,
            ways: ways.try_into().unwrap(),
            worst_share: number("worst_share")?,
            one_cell_analysis_ms: number("one_cell_analysis_ms")?,
            run,
            run_ms: number("run_ms")?,
        })
    }

    pub fn read(path: &Path) -> Result<Summary> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read the earlier summary {}", path.display()))?;
        Summary::parse(&text, &path.display().to_string())
    }
}

// MACHINE
/// Cores of the machine (`nproc --all`), cores this process may use (available_parallelism)
/// and what `nproc` says of the latter.
fn cores() -> Result<(usize, usize, usize)> {
    let nproc = |args: &[&str]| -> Result<usize> {
        let output = Command::new("nproc").args(args).output().context("cannot run nproc")?;
        if !output.status.success() {
            bail!("nproc {} failed ({})", args.join(" "), output.status);
        }
        let text = String::from_utf8_lossy(&output.stdout);
        text.trim().parse().with_context(|| format!("nproc printed {text:?}"))
    };
    let available = std::thread::available_parallelism().context("available_parallelism")?.get();
    Ok((nproc(&["--all"])?, available, nproc(&[])?))
}

/// A line's value from a /proc file, after its `key:` label.
fn proc_field(path: &str, key: &str) -> Option<String> {
    let text = fs::read_to_string(path).ok()?;
    let line = text.lines().find(|line| line.starts_with(key))?;
    Some(line.split_once(':')?.1.trim().to_string())
}

/// One-minute load average of the machine.
fn load_average() -> Option<f64> {
    fs::read_to_string("/proc/loadavg").ok()?.split_whitespace().next()?.parse().ok()
}

fn cpu_model() -> Option<String> {
    proc_field("/proc/cpuinfo", "model name")
}

/// The commit of the project's tree, marked dirty when it has changes; "unknown" outside git.
/// It is read when the bench starts, so that edits made while it runs do not mark it.
fn commit(root: &Path) -> String {
    Command::new("git")
        .args(["describe", "--always", "--dirty", "--abbrev=12"])
        .current_dir(root)
        .output()
        .ok()
        .filter(|o| o.status.success())
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .filter(|s| !s.is_empty())
        .unwrap_or_else(|| "unknown".to_string())
}

// RUN
pub struct Request<'a> {
    pub session: &'a Session,
    pub cells: &'a [String],
    pub points: usize,
    pub liberty: &'a Path,
    pub reports: &'a Path,
    pub before: Option<&'a Path>,
    pub command: String,
}

/// One point's figures from each way.
struct Point {
    process: Option<crate::solver::measure::Timing>,
    process_seconds: f64,
}

/// Runs the three ways, writes the summary and the report, and returns whether the solver
/// holds 5% or 2 ps against ngspice and the two ngspice ways agree within the same bound.
pub fn run(request: &Request, say: &mut dyn FnMut(String)) -> Result<bool> {
    let started = Instant::now();
    let load_at_start = load_average();
    let tree = commit(&request.session.paths.root);
    let session = request.session;
    let before = request.before.map(Summary::read).transpose()?;
    let (machine_cores, run_cores, nproc) = cores()?;
    let liberty_text = fs::read_to_string(request.liberty)
        .with_context(|| format!("missing Liberty {} (make lib LIB=hd CORNER={} writes it)", request.liberty.display(), session.corner.name))?;
    let template_path = session.paths.root.join(verify::TEMPLATE_PATH);
    let template = fs::read_to_string(&template_path).with_context(|| format!("missing deck template {}", template_path.display()))?;

    // solver setup
    let setup = Instant::now();
    let mut prepared = Vec::new();
    for cell in request.cells {
        prepared.push(session.prepare(cell, say)?);
    }
    let solver_setup = setup.elapsed().as_secs_f64();

    // points
    let origin = request.liberty.display().to_string();
    let arcs = arc_edges(&prepared, &|cell, pin, output| liberty_index(&liberty_text, &origin, cell, pin, output))?;
    let mut cases = draw(&prepared, &arcs, request.points, SEED)?;
    if cases.is_empty() {
        bail!("--points {} draws no point", request.points);
    }
    say(format!("{} points over {} arc edges of {} cells", cases.len(), arcs.len(), prepared.len()));
    let cell_of = |case: &Case| prepared.iter().position(|p| p.cell.name == case.cell).context("case of an unknown cell");

    // SOLVER
    let loop_start = Instant::now();
    let mut points = Vec::with_capacity(cases.len());
    let mut set_work = Work::default();
    for case in cases.iter_mut() {
        let cell = &prepared[cell_of(case)?];
        let point_start = Instant::now();
        let point = cell.simulate(&case.pin, &case.output, case.input_edge, case.side_state, case.slew, case.load)?;
        let seconds = point_start.elapsed().as_secs_f64();
        case.output_edge = point.output_edge;
        case.solver = point.timing;
        case.solver_seconds = seconds;
        set_work.add(&point.work);
        points.push(Point { process: None, process_seconds: 0.0 });
    }
    let solver = Way { points: cases.len(), total: solver_setup + loop_start.elapsed().as_secs_f64(), setup: solver_setup };
    say(format!("solver: {} points in {:.2} s", cases.len(), solver.total - solver.setup));

    // the one run, timed as the median of a few repeats
    let run_cell = prepared
        .iter()
        .find(|p| p.cell.name == session.lib.full_cell(RUN_CELL))
        .with_context(|| format!("the one solver run needs {RUN_CELL} among the cells"))?;
    let mut run_times = Vec::new();
    let mut run_work = None;
    for _ in 0..RUN_REPEATS {
        let run_start = Instant::now();
        let point = run_cell.simulate(RUN_PIN, RUN_OUTPUT, RUN_EDGE, RUN_SIDE_STATE, RUN_SLEW, RUN_LOAD)?;
        run_times.push(run_start.elapsed().as_secs_f64() * 1e3);
        if run_work.is_some_and(|w| w != point.work) {
            bail!("the one solver run did different work on a repeat");
        }
        run_work = Some(point.work);
    }
    let run_work = run_work.unwrap();
    let run_ms = verify::median(&run_times).context("no time of the one solver run")?;
    let run_side = side_state_text(&run_cell.inputs, RUN_PIN, RUN_SIDE_STATE);

    // NGSPICE LOOP
    let references: Vec<&Prepared> = prepared.iter().collect();
    let netlists = verify::netlist_paths(session, &references)?;
    let folder = verify::run_folder(session, "bench_loop")?;
    say(format!("ngspice loop: {} transients in {}", cases.len(), folder.display()));
    let deck = verify::render_deck(&template, session, &references, &netlists, &cases)?;
    let loop_start = Instant::now();
    let log = verify::simulate_deck(session, &folder, &deck, cases.len())?;
    let loop_wall = loop_start.elapsed().as_secs_f64();
    let (results, loop_analyses) = verify::parse_results(&log, cases.len())?;
    if loop_analyses.len() != cases.len() {
        bail!("the ngspice loop printed {} analysis times for {} points", loop_analyses.len(), cases.len());
    }
    for (case, [delay, lower, upper, _]) in cases.iter_mut().zip(results) {
        let cell = &prepared[cell_of(case)?];
        case.reference = Some(verify::reference_timing(&cell.thresholds, &cell.driver, case, cell.vdd, [delay, lower, upper])?);
    }
    let loop_analysis: f64 = loop_analyses.iter().sum();
    let ngspice_loop = Way { points: cases.len(), total: loop_wall, setup: loop_wall - loop_analysis };
    fs::remove_dir_all(&folder).ok();
    say(format!("ngspice loop: {loop_wall:.1} s, {loop_analysis:.1} s in its analyses"));

    // NGSPICE PER PROCESS
    let mut process_analyses = Vec::with_capacity(cases.len());
    let process_start = Instant::now();
    for (number, case) in cases.iter().enumerate() {
        let index = cell_of(case)?;
        let cell = &prepared[index];
        let folder = verify::run_folder(session, &format!("bench_point{number}"))?;
        let deck = point_deck(&template, session, cell, &netlists[index], case)?;
        let point_start = Instant::now();
        let log = verify::simulate_deck(session, &folder, &deck, 1)?;
        points[number].process_seconds = point_start.elapsed().as_secs_f64();
        let (results, analyses) = verify::parse_results(&log, 1).with_context(|| format!("in {}", folder.display()))?;
        let [delay, lower, upper, _] = results[0];
        points[number].process = Some(verify::reference_timing(&cell.thresholds, &cell.driver, case, cell.vdd, [delay, lower, upper])?);
        process_analyses.extend(analyses);
        fs::remove_dir_all(&folder).ok();
        if (number + 1) % 10 == 0 || number + 1 == cases.len() {
            say(format!("ngspice per process: {} of {} points, {:.0} s", number + 1, cases.len(), process_start.elapsed().as_secs_f64()));
        }
    }
    let process_total: f64 = points.iter().map(|p| p.process_seconds).sum();
    if process_analyses.len() != cases.len() {
        bail!("ngspice per process printed {} analysis times for {} points", process_analyses.len(), cases.len());
    }
    let one_cell_analysis_ms = process_analyses.iter().sum::<f64>() / cases.len() as f64 * 1e3;
    let ngspice_process = Way { points: cases.len(), total: process_total, setup: 0.0 };

    // ACCURACY
    let reference = |case: &Case| case.reference.context("case without an ngspice figure");
    let mut delays = Vec::new();
    let mut slews = Vec::new();
    let mut process_delays = Vec::new();
    let mut process_slews = Vec::new();
    for (case, point) in cases.iter().zip(&points) {
        let loop_timing = reference(case)?;
        let process_timing = point.process.context("point without a per-process figure")?;
        delays.push((case.solver.delay, loop_timing.delay));
        slews.push((case.solver.slew, loop_timing.slew));
        process_delays.push((process_timing.delay, loop_timing.delay));
        process_slews.push((process_timing.slew, loop_timing.slew));
    }
    let worst_delay = worst_share(&delays).context("no delays")?;
    let worst_slew = worst_share(&slews).context("no slews")?;
    let process_delay = worst_share(&process_delays).context("no delays")?;
    let process_slew = worst_share(&process_slews).context("no slews")?;
    let worst = worst_delay.1.max(worst_slew.1);
    let agreement = process_delay.1.max(process_slew.1);

    // summary and report
    let summary = Summary {
        command: request.command.clone(),
        date: verify::today(),
        commit: tree,
        machine_cores,
        run_cores,
        bench_seconds: started.elapsed().as_secs_f64(),
        ways: [solver, ngspice_loop, ngspice_process],
        worst_share: worst,
        one_cell_analysis_ms,
        run: run_work,
        run_ms,
    };
    let figures = Figures {
        summary: &summary,
        before: before.as_ref(),
        before_path: request.before,
        cases: &cases,
        points: &points,
        arcs: arcs.len(),
        liberty: request.liberty,
        cpu: cpu_model(),
        allowed: proc_field("/proc/self/status", "Cpus_allowed_list:"),
        load: (load_at_start, load_average()),
        nproc,
        set_work,
        worst_delay,
        worst_slew,
        process_delay,
        process_slew,
        run_side: &run_side,
        corner: &session.corner.name,
    };
    let text = report(&figures)?;
    fs::create_dir_all(request.reports)?;
    let summary_path = request.reports.join(SUMMARY_NAME);
    crate::files::write_atomic(&summary_path, summary.to_csv().as_bytes())?;
    let report_path = request.reports.join(REPORT_NAME);
    crate::files::write_atomic(&report_path, text.as_bytes())?;
    let (loop_ratio, process_ratio) = summary.ratios();
    say(format!(
        "wrote {} and {}: solver {:.2} ms, ngspice loop {:.2} ms ({:.1}x), ngspice per process {:.0} ms ({:.0}x) per point; worst {:.2} of 5% or 2 ps",
        report_path.display(),
        summary_path.display(),
        summary.ways[0].per_point(),
        summary.ways[1].per_point(),
        loop_ratio,
        summary.ways[2].per_point(),
        process_ratio,
        worst
    ));
    Ok(worst <= 1.0 && agreement <= 1.0)
}

// REPORT
struct Figures<'a> {
    summary: &'a Summary,
    before: Option<&'a Summary>,
    before_path: Option<&'a Path>,
    cases: &'a [Case],
    points: &'a [Point],
    arcs: usize,
    liberty: &'a Path,
    cpu: Option<String>,
    allowed: Option<String>,
    load: (Option<f64>, Option<f64>),
    nproc: usize,
    set_work: Work,
    worst_delay: (usize, f64),
    worst_slew: (usize, f64),
    process_delay: (usize, f64),
    process_slew: (usize, f64),
    run_side: &'a str,
    corner: &'a str,
}

fn point_name(case: &Case) -> String {
    format!(
        "{} {}->{} {} in, {}, {:.2} ps, {:.3} fF",
        case.cell.trim_start_matches("sky130_fd_sc_hd__"),
        case.pin,
        case.output,
        case.input_edge.name(),
        case.side,
        case.slew * 1e12,
        case.load * 1e15
    )
}

/// How the points fall on the arc edges, in words.
fn spread(points: usize, arcs: usize) -> String {
    let each = points / arcs;
    match (each, points % arcs) {
        (_, 0) => format!("{each} on every arc and input edge"),
        (0, _) => format!("one on each of the first {points} arc and input edges, so not every arc edge is covered,"),
        (_, extra) => format!("{each} or {} on every arc and input edge ({extra} take one more)", each + 1),
    }
}

fn report(figures: &Figures) -> Result<String> {
    let summary = figures.summary;
    let before = figures.before;
    let mut text = String::new();
    let points = figures.cases.len();
    writeln!(text, "# Solver speed against ngspice\n")?;
    writeln!(
        text,
        "We time our solver against ngspice 45 on the same {points} points of the six hd cells at {}. The points are drawn with seed 1, log-uniform inside the slew and load index of each arc's cell_rise table in {} and off its grid, {} over the {} arc edges, with the side states taken in turn. Every way runs on one core and the ways run one after the other.\n",
        figures.corner,
        figures.liberty.display(),
        spread(points, figures.arcs),
        figures.arcs
    )?;
    writeln!(text, "- The solver runs in one process on one thread. Each cell's tables are loaded once and the points are solved in turn.")?;
    writeln!(
        text,
        "- The ngspice loop is one batch process on one deck ({} with the six cells), so the models are loaded once. Every point is one transient, set up by `alter` in the `.control` block. Sourcing a one-cell deck per cell into the same process would leave the idle cells out of each circuit, but every source loads the models again, which costs more on this set than the idle cells do.",
        verify::TEMPLATE_PATH
    )?;
    writeln!(text, "- ngspice per process runs one batch process on one deck for each point, as a characteriser with one deck per point does. Each deck is the same template with one cell and one transient, in its own run folder.\n")?;
    writeln!(
        text,
        "Made by `{}` at commit {} on {}. The bench took {:.1} min. The machine has {} cores (`nproc --all`){}, and the run was given {} (available_parallelism, and `nproc` says {}){}. The bench does not stop other work on the machine, so its times carry that noise{}.\n",
        summary.command,
        summary.commit,
        summary.date,
        summary.bench_seconds / 60.0,
        summary.machine_cores,
        figures.cpu.as_deref().map(|c| format!(" of {c}")).unwrap_or_default(),
        summary.run_cores,
        figures.nproc,
        figures.allowed.as_deref().map(|list| format!(", CPU {list}")).unwrap_or_default(),
        match figures.load {
            (Some(start), Some(end)) => format!(" (the one-minute load average was {start:.1} at the start and {end:.1} at the end)"),
            _ => String::new(),
        }
    )?;

    // time per point
    writeln!(text, "## Time per point\n")?;
    let names = ["solver, tables loaded once", "ngspice loop, models loaded once", "ngspice, one process per point"];
    let mut header = "| way | points | total s | setup s | per point ms | per point with setup ms |".to_string();
    let mut rule = "|---|---|---|---|---|---|".to_string();
    if before.is_some() {
        header.push_str(" before, per point ms |");
        rule.push_str("---|");
    }
    writeln!(text, "{header}\n{rule}")?;
    for (k, (name, way)) in names.iter().zip(&summary.ways).enumerate() {
        write!(text, "| {name} | {} | {:.2} | {:.2} | {:.3} | {:.3} |", way.points, way.total, way.setup, way.per_point(), way.per_point_with_setup())?;
        if let Some(before) = before {
            write!(text, " {:.3} |", before.ways[k].per_point())?;
        }
        writeln!(text)?;
    }
    writeln!(
        text,
        "\nThe solver's setup is the table load and the truth tables of the six cells. The ngspice loop's setup is its wall time outside the analyses, which is the model load and the `alter`, `meas` and `echo` commands of every point. ngspice per process has no setup shared by its points, so each point carries its own process start and model load. The loop's time per point is its analysis time alone, and the five idle cells of its circuit, which ngspice evaluates at every step, make up most of it. On the one-cell circuits of the per-process decks, ngspice's analysis takes {:.2} ms per point on average.\n",
        summary.one_cell_analysis_ms
    )?;
    let (loop_ratio, process_ratio) = summary.ratios();
    let mut header = "| ratio of time per point | value |".to_string();
    let mut rule = "|---|---|".to_string();
    if before.is_some() {
        header.push_str(" before |");
        rule.push_str("---|");
    }
    writeln!(text, "{header}\n{rule}")?;
    let before_ratios = before.map(Summary::ratios);
    for (name, value, old) in [
        ("ngspice loop / solver", loop_ratio, before_ratios.map(|r| r.0)),
        ("ngspice per process / solver", process_ratio, before_ratios.map(|r| r.1)),
        ("ngspice analysis of one cell / solver", summary.analysis_ratio(), before.map(Summary::analysis_ratio)),
    ] {
        write!(text, "| {name} | {value:.1} |")?;
        if let Some(old) = old {
            write!(text, " {old:.1} |")?;
        }
        writeln!(text)?;
    }
    writeln!(text, "\nThe ratios take the time per point without setup, because the solver's figure leaves out its table load too. The last one keeps only ngspice's analysis of the one cell, which is the nearest match to the solver's own work.\n")?;

    // accuracy
    writeln!(text, "## Accuracy\n")?;
    writeln!(text, "A ratio means something only where the solver holds ngspice within 5% or 2 ps, whichever is larger. The shares below are of that bound, and ngspice here is the loop.\n")?;
    writeln!(text, "| figure | share of the bound | point | value ps | ngspice ps |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    let cases = figures.cases;
    let loop_timing = |i: usize| cases[i].reference.unwrap();
    let process_timing = |i: usize| figures.points[i].process.unwrap();
    let rows = [
        ("worst solver delay", figures.worst_delay, cases[figures.worst_delay.0].solver.delay, loop_timing(figures.worst_delay.0).delay),
        ("worst solver slew", figures.worst_slew, cases[figures.worst_slew.0].solver.slew, loop_timing(figures.worst_slew.0).slew),
        ("worst per-process delay", figures.process_delay, process_timing(figures.process_delay.0).delay, loop_timing(figures.process_delay.0).delay),
        ("worst per-process slew", figures.process_slew, process_timing(figures.process_slew.0).slew, loop_timing(figures.process_slew.0).slew),
    ];
    for (name, (index, share), value, reference) in rows {
        writeln!(text, "| {name} | {share:.3} | {} | {:.3} | {:.3} |", point_name(&cases[index]), value * 1e12, reference * 1e12)?;
    }
    let worst = summary.worst_share;
    writeln!(text)?;
    if worst > 1.0 {
        writeln!(text, "The solver misses the bound on this set (worst {worst:.2} of it), so the ratios above mean nothing here.\n")?;
    } else {
        writeln!(text, "The solver holds the bound at every point of the set (worst {worst:.2} of it).")?;
    }
    let agreement = figures.process_delay.1.max(figures.process_slew.1);
    if agreement > 1.0 {
        writeln!(text, "ngspice per process does not agree with the loop within the bound ({agreement:.2} of it), so the two ngspice ways did not run the same transients.\n")?;
    } else {
        writeln!(text, "ngspice per process agrees with the loop within {agreement:.3} of the bound on every point.\n")?;
    }

    // one run
    writeln!(text, "## One solver run\n")?;
    writeln!(
        text,
        "The run is {RUN_CELL} {RUN_PIN} to {RUN_OUTPUT} with a falling input and {}, at {:.0} ps into {:.0} fF, near the middle of its index. Its time is the median of {RUN_REPEATS} repeats, and every repeat does the same work. Each repeat starts from the DC point that its cell solves once for that arc and side state, so the counts leave the DC start out; a summary made before the cell kept its DC starts counts it in.\n",
        figures.run_side,
        RUN_SLEW * 1e12,
        RUN_LOAD * 1e15
    )?;
    let mut header = "| figure | value |".to_string();
    let mut rule = "|---|---|".to_string();
    if before.is_some() {
        header.push_str(" before |");
        rule.push_str("---|");
    }
    writeln!(text, "{header}\n{rule}")?;
    let run = &summary.run;
    let rows: [(&str, String, Option<String>); 5] = [
        ("time steps", run.steps.to_string(), before.map(|b| b.run.steps.to_string())),
        ("rejected steps", run.rejected.to_string(), before.map(|b| b.run.rejected.to_string())),
        ("Newton iterations", run.newton.to_string(), before.map(|b| b.run.newton.to_string())),
        ("device evaluations", run.evaluations.to_string(), before.map(|b| b.run.evaluations.to_string())),
        ("time ms", format!("{:.3}", summary.run_ms), before.map(|b| format!("{:.3}", b.run_ms))),
    ];
    for (name, value, old) in rows {
        write!(text, "| {name} | {value} |")?;
        if let Some(old) = old {
            write!(text, " {old} |")?;
        }
        writeln!(text)?;
    }
    let work = &figures.set_work;
    writeln!(
        text,
        "\nOver the whole set the solver took {} transients, {} time steps ({} rejected), {} Newton iterations and {} device evaluations.",
        work.runs, work.steps, work.rejected, work.newton, work.evaluations
    )?;
    if let (Some(before), Some(path)) = (before, figures.before_path) {
        writeln!(
            text,
            "\nThe before figures are from {}, made by `{}` at commit {} on {}, whose worst share of the bound was {:.2}.",
            path.display(),
            before.command,
            before.commit,
            before.date,
            before.worst_share
        )?;
        if before.ways[0].points != points {
            writeln!(text, "Note that the before run had {} points and this one {points}, so the two sets differ.", before.ways[0].points)?;
        }
    }
    writeln!(text, "\nThe figures are kept in {SUMMARY_NAME} beside this report. `skreff bench --before FILE` sets an earlier summary beside them, and `make bench` passes reports/benchmark_before.csv when it exists.")?;
    Ok(text)
}

/// Default Liberty of the bench: the merged library of the session's corner.
pub fn liberty_path(session: &Session) -> PathBuf {
    session.paths.build.join("lib").join(session.lib.name()).join(format!("{}.lib", session.corner.name))
}
