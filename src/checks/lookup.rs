use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::cell::corner::Corner;
use crate::cell::kit::Kit;
use crate::cell::netlist::{DeviceKey, Polarity};
use crate::checks::verify;
use crate::rng::SplitMix;
use crate::tables::sweep;
use crate::tables::table::{self, DeviceTable};

pub const TEMPLATE_PATH: &str = "decks/device_op.sp";
pub const TARGET_PERCENT: f64 = 1.0;
pub const CURRENT_FLOOR: f64 = 0.01; // share of IDSAT below which Id is not scored
pub const AXIS_CLEARANCE: f64 = 1e-3; // volts from every axis point
pub const QUANTITIES: [&str; 4] = ["Id", "Qg", "Qd", "Qs"];
const DEVICE_VECTORS: [&str; 9] = ["id", "qg", "qd", "qs", "cgdo", "cgso", "capbd", "capbs", "cgbo"];
const BIAS_VECTORS: [&str; 3] = ["v(g)", "v(d)", "v(b)"];
const MARKER: &str = "OP_POINT";

// GAUSS-LEGENDRE ON [0, 1]
pub const GAUSS_NODES: [f64; 5] = [
    0.046_910_077_030_668_004,
    0.230_765_344_947_158_45,
    0.5,
    0.769_234_655_052_841_6,
    0.953_089_922_969_332,
];
pub const GAUSS_WEIGHTS: [f64; 5] = [
    0.118_463_442_528_094_54,
    0.239_314_335_249_683_24,
    0.284_444_444_444_444_45,
    0.239_314_335_249_683_24,
    0.118_463_442_528_094_54,
];

/// Charge of a capacitance from 0 V to `voltage`, given its values at the Gauss nodes of the ray.
pub fn ray_charge(voltage: f64, capacitances: &[f64; 5]) -> f64 {
    voltage * GAUSS_WEIGHTS.iter().zip(capacitances).map(|(w, c)| w * c).sum::<f64>()
}

// POINTS
/// Source-referred bias, mirrored for pfets as in the tables.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
}

impl Bias {
    pub fn scaled(&self, factor: f64) -> Bias {
        Bias { vgs: factor * self.vgs, vds: factor * self.vds, vsb: factor * self.vsb }
    }
}

pub fn near_axis(value: f64, axes: &[Vec<f64>]) -> bool {
    axes.iter().flatten().any(|point| (value - point).abs() < AXIS_CLEARANCE)
}

/// Uniform draws with Vgs and Vds in [0, VDD] and Vsb in [0, VDD/2], each coordinate at
/// least AXIS_CLEARANCE from every Id axis, charge axis and Vsb plane.
pub fn draw_points(rng: &mut SplitMix, count: usize, vdd: f64) -> Result<Vec<Bias>> {
    let gate_axes = [table::id_vgs_axis(), table::charge_vgs_axis()];
    let drain_axes = [table::id_vds_axis(), table::charge_vds_axis()];
    let bulk_axes = [table::vsb_axis()];
    let mut points = Vec::with_capacity(count);
    let mut draws = 0;
    while points.len() < count {
        draws += 1;
        if draws > 100 * count + 100 {
            bail!("could not draw {count} points off the table axes");
        }
        let bias = Bias { vgs: rng.uniform() * vdd, vds: rng.uniform() * vdd, vsb: rng.uniform() * vdd / 2.0 };
        if !near_axis(bias.vgs, &gate_axes) && !near_axis(bias.vds, &drain_axes) && !near_axis(bias.vsb, &bulk_axes) {
            points.push(bias);
        }
    }
    Ok(points)
}

/// Every operating point of a corner: IDSAT first, then each point followed by its Gauss nodes.
pub fn runs(points: &[Bias], vdd: f64) -> Vec<Bias> {
    let mut runs = vec![Bias { vgs: vdd, vds: vdd, vsb: 0.0 }];
    for point in points {
        runs.push(*point);
        runs.extend(GAUSS_NODES.iter().map(|&t| point.scaled(t)));
    }
    runs
}

fn run_index(point: usize, node: Option<usize>) -> usize {
    1 + point * (1 + GAUSS_NODES.len()) + node.map_or(0, |n| n + 1)
}

// DECK
fn device_vectors(index: usize, device: &DeviceKey) -> Vec<String> {
    let inner = format!("@m.x{index}.{}", sweep::instance_name(device));
    DEVICE_VECTORS.iter().map(|name| format!("{inner}[{name}]")).collect()
}

/// Names printed after each operating point, in order: the bias, then every device's vectors.
pub fn printed_names(devices: &[DeviceKey]) -> Vec<String> {
    let mut names: Vec<String> = BIAS_VECTORS.iter().map(|name| name.to_string()).collect();
    for (index, device) in devices.iter().enumerate() {
        names.extend(device_vectors(index, device));
    }
    names
}

pub fn render(template: &str, kit: &Kit, corner: &Corner, devices: &[DeviceKey], runs: &[Bias]) -> Result<String> {
    let mut instances = String::new();
    let mut vectors = Vec::new();
    for (index, device) in devices.iter().enumerate() {
        let (drain, gate, bulk) = match device.polarity() {
            Polarity::N => ("dn", "gn", "bn"),
            Polarity::P => ("dp", "gp", "bp"),
        };
        writeln!(instances, "x{index} {drain} {gate} 0 {bulk} {} {}", device.model, device.instance_params())?;
        vectors.extend(device_vectors(index, device));
    }

    let mut control = String::new();
    for (number, bias) in runs.iter().enumerate() {
        writeln!(control, "alter vg dc={}\nalter vd dc={}\nalter vb dc={}\nop", bias.vgs, bias.vds, bias.vsb)?;
        writeln!(control, "echo {MARKER} {number}\nprint {}", BIAS_VECTORS.join(" "))?;
        for (index, device) in devices.iter().enumerate() {
            writeln!(control, "print {}", device_vectors(index, device).join(" "))?;
        }
        writeln!(control, "destroy all")?;
    }

    Ok(template
        .replace("{process}", &corner.process)
        .replace("{models}", &kit.model_lib().display().to_string())
        .replace("{temp}", &format!("{}", corner.temp))
        .replace("{devices}", instances.trim_end())
        .replace("{vectors}", &vectors.join(" "))
        .replace("{runs}", control.trim_end()))
}

// OUTPUT
/// Values printed after each operating point, by run and then in the order of `names`.
/// A run out of order or missing, a vector missing or renamed and a value that is not a
/// finite number all fail.
pub fn parse_output(log: &str, runs: usize, names: &[String]) -> Result<Vec<Vec<f64>>> {
    let lines: Vec<&str> = log.lines().map(str::trim).collect();
    let mut values: Vec<Vec<f64>> = Vec::with_capacity(runs);
    let mut index = 0;
    while index < lines.len() {
        let Some(rest) = lines[index].strip_prefix(MARKER) else {
            index += 1;
            continue;
        };
        let run: usize = rest.trim().parse().with_context(|| format!("garbled marker {:?}", lines[index]))?;
        if run != values.len() {
            bail!("ngspice printed operating point {run} where {} was due", values.len());
        }
        let mut row = Vec::with_capacity(names.len());
        for (offset, name) in names.iter().enumerate() {
            let line = lines.get(index + 1 + offset).copied().unwrap_or("");
            let Some((printed, text)) = line.split_once(" = ") else {
                bail!("operating point {run}: no value of {name} (found {line:?})");
            };
            if !printed.trim().eq_ignore_ascii_case(name) {
                bail!("operating point {run}: expected {name}, found {}", printed.trim());
            }
            let value: f64 = text
                .trim()
                .parse()
                .with_context(|| format!("operating point {run}: {name} = {:?} is not a number", text.trim()))?;
            if !value.is_finite() {
                bail!("operating point {run}: {name} = {value} is not finite");
            }
            row.push(value);
        }
        values.push(row);
        index += 1 + names.len();
    }
    if values.len() != runs {
        bail!("ngspice printed {} of {runs} operating points", values.len());
    }
    Ok(values)
}

// SCORES
/// Worst and median of one quantity, percent, over the points it counts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Score {
    pub counted: usize,
    pub worst: f64,
    pub worst_point: usize,
    pub median: f64,
}

impl Score {
    pub fn meets_target(&self) -> bool {
        self.worst <= TARGET_PERCENT
    }
}

/// Worst and median of errors given as (point, percent); None when no point is counted.
pub fn summarise(errors: &[(usize, f64)]) -> Option<Score> {
    let percents: Vec<f64> = errors.iter().map(|e| e.1).collect();
    let worst = verify::worst_index(&percents)?;
    Some(Score {
        counted: errors.len(),
        worst: percents[worst],
        worst_point: errors[worst].0,
        median: verify::median(&percents)?,
    })
}

pub fn counts_current(reference: f64, idsat: f64) -> bool {
    reference.abs() > CURRENT_FLOOR * idsat.abs()
}

/// Relative Id errors, percent, at the points where ngspice's |Id| passes 1% of IDSAT.
pub fn current_errors(reference: &[f64], table: &[f64], idsat: f64) -> Vec<(usize, f64)> {
    reference
        .iter()
        .zip(table)
        .enumerate()
        .filter(|(_, (r, _))| counts_current(**r, idsat))
        .map(|(point, (r, t))| (point, (t - r).abs() / r.abs() * 100.0))
        .collect()
}

/// Charge errors, percent of the charge's swing over every point.
pub fn charge_errors(reference: &[f64], table: &[f64]) -> Result<Vec<(usize, f64)>> {
    let high = reference.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let low = reference.iter().cloned().fold(f64::INFINITY, f64::min);
    let swing = high - low;
    if swing <= 0.0 {
        bail!("the charge does not swing over the points");
    }
    Ok(reference.iter().zip(table).map(|(r, t)| (t - r).abs() / swing * 100.0).enumerate().collect())
}

// ONE CORNER
/// ngspice and table values of Id, Qg, Qd and Qs at one point.
#[derive(Clone, Copy, Debug)]
pub struct PointValues {
    pub reference: [f64; 4],
    pub table: [f64; 4],
}

pub struct DeviceCheck {
    pub device: String,
    pub idsat: f64,
    pub values: Vec<PointValues>,
    pub scores: [Score; 4],
}

pub struct CornerCheck {
    pub corner: Corner,
    pub points: Vec<Bias>,
    pub devices: Vec<DeviceCheck>,
    pub operating_points: usize,
    pub seconds: f64,
}

/// Table of one device at a corner; a missing table or one that the sweep would redo fails.
fn current_table(tables: &Path, sweep_template: &str, models: &str, corner: &Corner, device: &DeviceKey) -> Result<DeviceTable> {
    let path = sweep::table_path(tables, &corner.process, corner.temp, device);
    if !path.exists() {
        bail!("missing table {} (run skreff sweep --corner {} --temp {})", path.display(), corner.process, corner.temp);
    }
    let loaded = table::load(&path)?;
    if loaded.hash != sweep::table_hash(sweep_template, models, &corner.process, corner.temp, device) {
        bail!("table {} is stale against the models or the sweep deck (run skreff sweep)", path.display());
    }
    Ok(loaded)
}

/// Reference charges at one point: BSIM4's intrinsic charges plus every overlap and junction
/// capacitance integrated along the ray from the origin.
fn reference_values(point: &Bias, at_point: &[f64], nodes: &[&[f64]]) -> [f64; 4] {
    let ray = |slot: usize| -> [f64; 5] { std::array::from_fn(|n| nodes[n][slot]) };
    let (vgs, vds, vsb) = (point.vgs, point.vds, point.vsb);
    let gate_drain = ray_charge(vgs - vds, &ray(4));
    let gate_source = ray_charge(vgs, &ray(5));
    let drain_junction = ray_charge(vds + vsb, &ray(6));
    let source_junction = ray_charge(vsb, &ray(7));
    let gate_bulk = ray_charge(vgs + vsb, &ray(8));
    [
        at_point[0],
        at_point[1] + gate_drain + gate_source + gate_bulk,
        at_point[2] - gate_drain + drain_junction,
        at_point[3] - gate_source + source_junction,
    ]
}

pub struct CornerRequest<'a> {
    pub root: &'a Path,
    pub kit: &'a Kit,
    pub corner: &'a Corner,
    pub devices: &'a [DeviceKey],
    pub points: usize,
    pub seed: u64,
    pub tables: &'a Path,
    pub run_folder: PathBuf,
}

/// Tables of every device at one corner against ngspice, one ngspice process for the corner.
/// The run folder is kept only when the check fails.
pub fn check_corner(request: &CornerRequest) -> Result<CornerCheck> {
    let started = Instant::now();
    let corner = request.corner;
    let devices = request.devices;
    let sweep_template = sweep::read_template(request.root)?;
    let models = sweep::model_hash(request.kit, &corner.process)?;
    let tables: Vec<DeviceTable> = devices
        .iter()
        .map(|device| current_table(request.tables, &sweep_template, &models, corner, device))
        .collect::<Result<_>>()?;

    let mut rng = SplitMix::new(request.seed);
    let points = draw_points(&mut rng, request.points, corner.vdd)?;
    let runs = runs(&points, corner.vdd);
    let template_path = request.root.join(TEMPLATE_PATH);
    let template = fs::read_to_string(&template_path).with_context(|| format!("missing deck template {}", template_path.display()))?;
    let deck = render(&template, request.kit, corner, devices, &runs)?;

    // ngspice
    let folder = &request.run_folder;
    if folder.exists() {
        fs::remove_dir_all(folder).with_context(|| format!("cannot clear {}", folder.display()))?;
    }
    fs::create_dir_all(folder)?;
    let log = sweep::run_ngspice(folder, &deck)?;
    let log_path = folder.join("ngspice.log");
    sweep::check_temperatures(&log, &vec![corner.temp; runs.len()]).with_context(|| format!("in {}", log_path.display()))?;
    let names = printed_names(devices);
    let printed = parse_output(&log, runs.len(), &names).with_context(|| format!("in {}", log_path.display()))?;
    for (number, (bias, row)) in runs.iter().zip(&printed).enumerate() {
        for (asked, got) in [bias.vgs, bias.vds, bias.vsb].iter().zip(&row[..3]) {
            if (asked - got).abs() > 1e-9 * (1.0 + asked.abs()) {
                bail!("operating point {number} ran at {got} V where the deck asked for {asked} V");
            }
        }
    }

    // scores
    let mut checks = Vec::new();
    for (index, (device, device_table)) in devices.iter().zip(&tables).enumerate() {
        let start = BIAS_VECTORS.len() + index * DEVICE_VECTORS.len();
        let slice = |run: usize| &printed[run][start..start + DEVICE_VECTORS.len()];
        let idsat = slice(0)[0].abs();
        if idsat <= 0.0 {
            bail!("{} carries no current at Vgs = Vds = {} V", device.id(), corner.vdd);
        }
        let mut values = Vec::with_capacity(points.len());
        for (number, point) in points.iter().enumerate() {
            let nodes: Vec<&[f64]> = (0..GAUSS_NODES.len()).map(|n| slice(run_index(number, Some(n)))).collect();
            let reference = reference_values(point, slice(run_index(number, None)), &nodes);
            let sample = device_table.sample(point.vgs, point.vds, point.vsb)?;
            let table = [sample.id.value, sample.qg.value, sample.qd.value, sample.qs.value];
            if table.iter().chain(&reference).any(|v| !v.is_finite()) {
                bail!("{} at point {number}: a value is not finite", device.id());
            }
            values.push(PointValues { reference, table });
        }

        let column = |k: usize, pick: fn(&PointValues) -> [f64; 4]| -> Vec<f64> { values.iter().map(|v| pick(v)[k]).collect() };
        let mut scores = Vec::new();
        for (k, quantity) in QUANTITIES.iter().enumerate() {
            let (reference, table) = (column(k, |v| v.reference), column(k, |v| v.table));
            let errors = if k == 0 {
                current_errors(&reference, &table, idsat)
            } else {
                charge_errors(&reference, &table).with_context(|| format!("{} {quantity}", device.id()))?
            };
            scores.push(summarise(&errors).with_context(|| format!("{} {quantity}: no point counted", device.id()))?);
        }
        checks.push(DeviceCheck {
            device: device.id(),
            idsat,
            values,
            scores: [scores[0], scores[1], scores[2], scores[3]],
        });
    }

    fs::remove_dir_all(folder).ok();
    Ok(CornerCheck {
        corner: corner.clone(),
        points,
        devices: checks,
        operating_points: runs.len(),
        seconds: started.elapsed().as_secs_f64(),
    })
}

// ALL CORNERS
pub struct Request<'a> {
    pub root: &'a Path,
    pub build: &'a Path,
    pub kit: &'a Kit,
    pub lib: &'a str,
    pub corners: &'a [Corner],
    pub devices: &'a [DeviceKey],
    pub points: usize,
    pub seed: u64,
    pub reports: &'a Path,
}

/// Checks every corner in parallel and writes REPORTS/tables.md; returns the report's path and
/// whether every figure meets the target.
pub fn run(request: &Request) -> Result<(PathBuf, bool)> {
    let started = Instant::now();
    let tables = request.build.join("tables");
    let results: Vec<Result<CornerCheck>> = request
        .corners
        .par_iter()
        .map(|corner| {
            check_corner(&CornerRequest {
                root: request.root,
                kit: request.kit,
                corner,
                devices: request.devices,
                points: request.points,
                seed: request.seed,
                tables: &tables,
                run_folder: request.build.join("runs").join(format!("tables_{}_{}", corner.name, std::process::id())),
            })
        })
        .collect();
    let mut checks = Vec::new();
    for (corner, result) in request.corners.iter().zip(results) {
        checks.push(result.with_context(|| format!("table check at {}", corner.name))?);
    }

    let command = format!(
        "skreff tables --lib {} --corner {} --points {} --seed {}",
        request.lib,
        request.corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(","),
        request.points,
        request.seed
    );
    let text = report(&checks, &command, request.seed, &verify::today(), started.elapsed().as_secs_f64())?;
    fs::create_dir_all(request.reports)?;
    let path = request.reports.join("tables.md");
    crate::files::write_atomic(&path, text.as_bytes())?;
    let met = checks.iter().flat_map(|c| &c.devices).all(|d| d.scores.iter().all(Score::meets_target));
    Ok((path, met))
}

// REPORT
fn quantity_text(k: usize, value: f64) -> String {
    if k == 0 { format!("{:.4} µA", value * 1e6) } else { format!("{:.4} fC", value * 1e15) }
}

pub fn report(checks: &[CornerCheck], command: &str, seed: u64, date: &str, seconds: f64) -> Result<String> {
    let mut text = String::new();
    let points = checks.first().map_or(0, |c| c.points.len());
    writeln!(text, "# Device tables against ngspice\n")?;
    writeln!(text, "Generated by `{command}` on {date}. Edits are lost when the command runs again.\n")?;
    writeln!(
        text,
        "We read every device table at {points} off-grid points per corner and compare the lookup with ngspice operating points of the same devices ({TEMPLATE_PATH}). \
         Each corner draws its points once from seed {seed}, uniform in Vgs and Vds from 0 to VDD and in Vsb from 0 to VDD/2 with every coordinate at least {:.0} mV from each Id axis, charge axis and Vsb plane, and all devices of the corner share them. \
         The reference charge is BSIM4's intrinsic charge plus the overlap and junction charges, each capacitance (cgdo, cgso, cgbo, capbd, capbs) integrated along the ray from the origin to the point by 5-node Gauss-Legendre quadrature.\n",
        AXIS_CLEARANCE * 1e3
    )?;
    writeln!(
        text,
        "The Id error is relative and counts only the points where ngspice's |Id| exceeds {:.0}% of IDSAT (Vgs = Vds = VDD, Vsb = 0). \
         A charge error is a share of that charge's swing over the points. \
         The target is {TARGET_PERCENT:.0}% at the worst point, a score that does not gate the build.\n",
        CURRENT_FLOOR * 100.0
    )?;

    for check in checks {
        let corner = &check.corner;
        writeln!(text, "## {}\n", corner.name)?;
        writeln!(text, "VDD is {:.2} V at {} C.\n", corner.vdd, corner.temp)?;
        writeln!(text, "| device | IDSAT µA | quantity | points | worst % | median % | target met |")?;
        writeln!(text, "|---|---|---|---|---|---|---|")?;
        for device in &check.devices {
            for (k, score) in device.scores.iter().enumerate() {
                writeln!(
                    text,
                    "| {} | {:.2} | {} | {} | {:.3} | {:.3} | {} |",
                    device.device,
                    device.idsat * 1e6,
                    QUANTITIES[k],
                    score.counted,
                    score.worst,
                    score.median,
                    if score.meets_target() { "yes" } else { "no" }
                )?;
            }
        }

        writeln!(text, "\nThe worst point of each device and quantity:\n")?;
        writeln!(text, "| device | quantity | Vgs V | Vds V | Vsb V | ngspice | table | error % |")?;
        writeln!(text, "|---|---|---|---|---|---|---|---|")?;
        for device in &check.devices {
            for (k, score) in device.scores.iter().enumerate() {
                let point = check.points[score.worst_point];
                let values = device.values[score.worst_point];
                writeln!(
                    text,
                    "| {} | {} | {:.4} | {:.4} | {:.4} | {} | {} | {:.3} |",
                    device.device,
                    QUANTITIES[k],
                    point.vgs,
                    point.vds,
                    point.vsb,
                    quantity_text(k, values.reference[k]),
                    quantity_text(k, values.table[k]),
                    score.worst
                )?;
            }
        }
        writeln!(text)?;
    }

    writeln!(text, "## Run\n")?;
    writeln!(text, "| corner | operating points | wall time s |")?;
    writeln!(text, "|---|---|---|")?;
    for check in checks {
        writeln!(text, "| {} | {} | {:.1} |", check.corner.name, check.operating_points, check.seconds)?;
    }
    writeln!(
        text,
        "\nEach corner runs one ngspice process with one thread, and the corners run side by side. \
         The whole command took {seconds:.1} s. An operating point is the IDSAT bias, a point or one of its five Gauss nodes."
    )?;
    Ok(text)
}
