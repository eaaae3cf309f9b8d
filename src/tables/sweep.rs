use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::cell::corner::Corner;
use crate::cell::kit::Kit;
use crate::cell::netlist::{DeviceKey, Polarity};
use crate::tables::table::{self, GeometryData, TableData, TableHeader};

pub const TEMPLATE_PATH: &str = "decks/device_sweep.sp";
const SWEEP_START: f64 = -2.4;
const SWEEP_STEP: f64 = 0.05;
const GATE_POINTS: usize = 97;
const DRAIN_POINTS: usize = 49;
const THRESHOLD_BIAS: (f64, f64) = (1.0, 0.1);
const GEOMETRY_START: f64 = -0.6;
const GEOMETRY_POINTS: usize = 65;
const GEOMETRY_GATE: f64 = -0.6;

pub fn table_path(tables: &Path, process: &str, temp: f64, device: &DeviceKey) -> PathBuf {
    tables
        .join(format!("{}_{}", process, Corner::temp_tag(temp)))
        .join(format!("{}.tbl", device.id()))
}

pub fn read_template(root: &Path) -> Result<String> {
    let path = root.join(TEMPLATE_PATH);
    fs::read_to_string(&path).with_context(|| format!("missing deck template {}", path.display()))
}

// MODEL HASH
/// Hash of the model library and of every file its process section includes.
pub fn model_hash(kit: &Kit, process: &str) -> Result<String> {
    let library = kit.model_lib();
    let text = fs::read_to_string(&library)
        .with_context(|| format!("missing model library {}", library.display()))?;
    let folder = library.parent().unwrap();
    let mut hasher = Sha256::new();
    hasher.update(text.as_bytes());

    let mut inside = false;
    let mut found = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [".lib", name] if name.eq_ignore_ascii_case(process) => {
                inside = true;
                found = true;
            }
            [".endl", ..] => inside = false,
            [".include", file] if inside => {
                let path = folder.join(file.trim_matches('"'));
                let bytes = fs::read(&path).with_context(|| format!("missing model file {}", path.display()))?;
                hasher.update(&bytes);
            }
            _ => {}
        }
    }
    if !found {
        bail!("model library {} has no section {}", library.display(), process);
    }
    Ok(hex(&hasher.finalize()))
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

/// Cache key of one table: what its part of the deck would be, and the models.
pub fn table_hash(template: &str, models: &str, process: &str, temp: f64, device: &DeviceKey) -> String {
    let mut hasher = Sha256::new();
    let saved = vectors(0, device).join(" ");
    for part in [table::FORMAT, template, models, process, &format!("{temp}"), &device.model, &device.instance_params(), &saved] {
        hasher.update(part.as_bytes());
        hasher.update([0u8]);
    }
    hex(&hasher.finalize())[..16].to_string()
}

fn cached(path: &Path, hash: &str) -> bool {
    let Ok(bytes) = fs::read(path) else { return false };
    matches!(table::read_header(&bytes, ""), Ok((header, _)) if header.hash == hash)
}

// DECK
pub struct Job {
    pub temp: f64,
    pub devices: Vec<DeviceKey>,
}

struct Analysis {
    temp: f64,
    plane: usize,
    file: String,
}

/// Drawn drain geometry of a geometry run. Each curve is the difference of two runs that both
/// have area and sidewall. BSIM4 gives a junction with neither a default saturation current of
/// 1e-14 A and, under forward bias, a sidewall of minus W, which a difference against it would keep.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Geometry {
    Area,
    Sidewall,
    Both,
}

impl Geometry {
    pub const ALL: [Geometry; 3] = [Geometry::Area, Geometry::Sidewall, Geometry::Both];

    pub fn name(self) -> &'static str {
        match self {
            Geometry::Area => "area",
            Geometry::Sidewall => "sidewall",
            Geometry::Both => "both",
        }
    }

    /// ad in um^2 and pd in um of a device W um wide.
    pub fn drawn(self, width: f64) -> (f64, f64) {
        match self {
            Geometry::Area => (1.0, width),
            Geometry::Sidewall => (0.0, width + 1.0),
            Geometry::Both => (1.0, width + 1.0),
        }
    }
}

struct GeometryAnalysis {
    temp: f64,
    geometry: Geometry,
    file: String,
}

pub fn instance_name(device: &DeviceKey) -> String {
    format!("m{}", device.model.to_lowercase())
}

fn vectors(index: usize, device: &DeviceKey) -> Vec<String> {
    let inner = format!("@m.x{}.{}", index, instance_name(device));
    vec![
        format!("{inner}[id]"),
        format!("{inner}[qg]"),
        format!("{inner}[qd]"),
        format!("{inner}[qs]"),
        format!("{inner}[vth]"),
        format!("{inner}[cgdo]"),
        format!("{inner}[cgso]"),
        format!("{inner}[capbd]"),
        format!("{inner}[cgbo]"),
        format!("{inner}[ibd]"),
    ]
}

fn junction_vectors(index: usize, device: &DeviceKey) -> [String; 2] {
    let inner = format!("@m.x{}.{}", index, instance_name(device));
    [format!("{inner}[capbd]"), format!("{inner}[ibd]")]
}

fn render(template: &str, kit: &Kit, process: &str, devices: &[DeviceKey], temps: &[f64]) -> (String, Vec<Analysis>, Vec<GeometryAnalysis>) {
    let mut instances = String::new();
    let mut saved = Vec::new();
    for (index, device) in devices.iter().enumerate() {
        let (drain, gate, bulk) = match device.polarity() {
            Polarity::N => ("dn", "gn", "bn"),
            Polarity::P => ("dp", "gp", "bp"),
        };
        instances.push_str(&format!(
            "x{index} {drain} {gate} 0 {bulk} {} {}\n",
            device.model,
            device.instance_params()
        ));
        saved.extend(vectors(index, device));
    }

    let mut analyses = Vec::new();
    let mut control = String::new();
    for &temp in temps {
        control.push_str(&format!("option temp={temp}\n"));
        for (plane, vsb) in table::vsb_axis().iter().enumerate() {
            let file = format!("sweep_{}_{}.txt", Corner::temp_tag(temp), plane);
            control.push_str(&format!("alter vb dc={vsb}\n"));
            control.push_str(&format!(
                "dc vg {SWEEP_START} {} {SWEEP_STEP} vd 0 {} {SWEEP_STEP}\n",
                SWEEP_START + SWEEP_STEP * (GATE_POINTS - 1) as f64,
                SWEEP_STEP * (DRAIN_POINTS - 1) as f64
            ));
            control.push_str(&format!("wrdata {file} v(g) v(d) {}\n", saved.join(" ")));
            analyses.push(Analysis { temp, plane, file });
        }
    }

    // geometry runs
    // They alter the devices' own instances after every plane is swept, because an instance
    // more per run would be evaluated at every point of the planes and more than double the sweep.
    let junction_saved: Vec<String> = devices.iter().enumerate().flat_map(|(index, device)| junction_vectors(index, device)).collect();
    let mut geometry_analyses = Vec::new();
    control.push_str(&format!("alter vb dc=0\nalter vg dc={GEOMETRY_GATE}\n"));
    for &temp in temps {
        control.push_str(&format!("option temp={temp}\n"));
        for geometry in Geometry::ALL {
            for (index, device) in devices.iter().enumerate() {
                let (area, perimeter) = geometry.drawn(device.w);
                let inner = format!("@m.x{}.{}", index, instance_name(device));
                control.push_str(&format!("alter {inner}[ad]={area}\nalter {inner}[pd]={perimeter:.6}\n"));
            }
            let file = format!("junction_{}_{}.txt", Corner::temp_tag(temp), geometry.name());
            control.push_str(&format!(
                "dc vd {GEOMETRY_START} {} {SWEEP_STEP}\n",
                GEOMETRY_START + SWEEP_STEP * (GEOMETRY_POINTS - 1) as f64
            ));
            control.push_str(&format!("wrdata {file} v(d) {}\n", junction_saved.join(" ")));
            geometry_analyses.push(GeometryAnalysis { temp, geometry, file });
        }
    }

    let deck = template
        .replace("{process}", process)
        .replace("{models}", &kit.model_lib().display().to_string())
        .replace("{devices}", instances.trim_end())
        .replace("{vectors}", &saved.join(" "))
        .replace("{analyses}", control.trim_end());
    (deck, analyses, geometry_analyses)
}

// LOG CHECKS
/// Every analysis must report the temperature that the deck asked for, in order.
pub fn check_temperatures(log: &str, expected: &[f64]) -> Result<()> {
    let seen: Vec<f64> = log
        .lines()
        .filter_map(|line| line.trim().strip_prefix("Doing analysis at TEMP ="))
        .map(|rest| {
            let value = rest.split_whitespace().next().unwrap_or("");
            value
                .parse::<f64>()
                .with_context(|| format!("unreadable temperature {value:?} in ngspice log"))
        })
        .collect::<Result<_>>()?;
    if seen.len() != expected.len() {
        bail!("ngspice log shows {} analyses, the deck runs {}", seen.len(), expected.len());
    }
    for (index, (got, want)) in seen.iter().zip(expected).enumerate() {
        if (got - want).abs() > 1e-6 {
            bail!("analysis {} ran at {} C, the deck asked for {} C", index + 1, got, want);
        }
    }
    Ok(())
}

pub fn check_errors(log: &str) -> Result<()> {
    for line in log.lines() {
        let lower = line.trim().to_lowercase();
        if lower.starts_with("error") || lower.contains("fatal") {
            bail!("ngspice: {}", line.trim());
        }
        let not_a_number = lower
            .split(|c: char| c.is_whitespace() || c == '=' || c == ',')
            .any(|word| matches!(word.trim_start_matches(['-', '+']), "nan" | "inf" | "infinity"));
        if not_a_number {
            bail!("ngspice printed a value that is not a number: {}", line.trim());
        }
    }
    Ok(())
}

// WRDATA
/// Columns of a wrdata file by vector name; a missing column, a short row or a value that
/// is not finite is an error.
pub fn parse_wrdata(text: &str, wanted: &[String], origin: &str) -> Result<BTreeMap<String, Vec<f64>>> {
    let mut lines = text.lines();
    let names: Vec<String> = lines
        .next()
        .with_context(|| format!("{origin}: empty"))?
        .split_whitespace()
        .map(|s| s.to_lowercase())
        .collect();
    let mut columns: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        if fields.len() != names.len() {
            bail!("{origin}: row {} has {} fields, header has {}", number + 2, fields.len(), names.len());
        }
        for (column, field) in columns.iter_mut().zip(&fields) {
            let value: f64 = field
                .parse()
                .with_context(|| format!("{origin}: row {}: bad number {field:?}", number + 2))?;
            if !value.is_finite() {
                bail!("{origin}: row {}: value {field} is not finite", number + 2);
            }
            column.push(value);
        }
    }
    let mut out = BTreeMap::new();
    for want in wanted {
        let key = want.to_lowercase();
        let index = names
            .iter()
            .position(|n| *n == key)
            .with_context(|| format!("{origin}: no column {want}"))?;
        out.insert(want.clone(), columns[index].clone());
    }
    Ok(out)
}

fn grid_index(value: f64, start: f64, count: usize, origin: &str) -> Result<usize> {
    let position = (value - start) / SWEEP_STEP;
    let index = position.round();
    if (position - index).abs() > 1e-4 || index < 0.0 || index as usize >= count {
        bail!("{origin}: sweep value {value} is off the 0.05 V grid");
    }
    Ok(index as usize)
}

/// One plane of one device from a wrdata file. BSIM4 reports a pfet's channel current,
/// charges and capacitances already in the mirrored frame, which is the table's.
struct PlaneData {
    id: Vec<f64>,
    qg: Vec<f64>,
    qd: Vec<f64>,
    qs: Vec<f64>,
    vth: f64,
    gate_drain: Vec<(f64, f64)>,
    gate_source: Vec<(f64, f64)>,
    junction: Vec<(f64, f64)>,
    gate_bulk: f64,
    junction_current: Vec<(f64, f64)>,
}

fn plane_from(columns: &BTreeMap<String, Vec<f64>>, names: &[String], vsb: f64, origin: &str) -> Result<PlaneData> {
    let gate = &columns["v(g)"];
    let drain = &columns["v(d)"];
    if gate.len() != GATE_POINTS * DRAIN_POINTS {
        bail!("{origin}: {} rows, the sweep has {}", gate.len(), GATE_POINTS * DRAIN_POINTS);
    }
    let mut grid = vec![usize::MAX; GATE_POINTS * DRAIN_POINTS];
    for row in 0..gate.len() {
        let g = grid_index(gate[row], SWEEP_START, GATE_POINTS, origin)?;
        let d = grid_index(drain[row], 0.0, DRAIN_POINTS, origin)?;
        grid[d * GATE_POINTS + g] = row;
    }
    if grid.contains(&usize::MAX) {
        bail!("{origin}: the sweep misses grid points");
    }
    let at = |column: &str, vgs: f64, vds: f64| -> f64 {
        let g = ((vgs - SWEEP_START) / SWEEP_STEP).round() as usize;
        let d = (vds / SWEEP_STEP).round() as usize;
        columns[column][grid[d * GATE_POINTS + g]]
    };
    let pick = |column: &str, x: &[f64], y: &[f64]| -> Vec<f64> {
        y.iter().flat_map(|&vds| x.iter().map(move |&vgs| at(column, vgs, vds))).collect()
    };

    // overlap and junction capacitances against their own voltage
    let mut gate_drain = Vec::new();
    let mut gate_source = Vec::new();
    let mut junction = Vec::new();
    let mut junction_current = Vec::new();
    for d in 0..DRAIN_POINTS {
        for g in 0..GATE_POINTS {
            let row = grid[d * GATE_POINTS + g];
            let vgs = SWEEP_START + g as f64 * SWEEP_STEP;
            let vds = d as f64 * SWEEP_STEP;
            gate_drain.push((vgs - vds, columns[&names[5]][row]));
            gate_source.push((vgs, columns[&names[6]][row]));
            junction.push((vds + vsb, columns[&names[7]][row]));
            junction_current.push((vds + vsb, -columns[&names[9]][row]));
        }
    }

    let (id_x, id_y) = (table::id_vgs_axis(), table::id_vds_axis());
    let (q_x, q_y) = (table::charge_vgs_axis(), table::charge_vds_axis());
    Ok(PlaneData {
        id: pick(&names[0], &id_x, &id_y),
        qg: pick(&names[1], &q_x, &q_y),
        qd: pick(&names[2], &q_x, &q_y),
        qs: pick(&names[3], &q_x, &q_y),
        vth: at(&names[4], THRESHOLD_BIAS.0, THRESHOLD_BIAS.1).abs(),
        gate_drain,
        gate_source,
        junction,
        gate_bulk: at(&names[8], 0.0, 0.0),
        junction_current,
    })
}

/// Charge of a capacitance known against its own voltage on the 0.05 V sweep grid,
/// integrated from 0 V by the trapezoid rule.
#[derive(Debug)]
pub struct Integral {
    start: f64,
    charge: Vec<f64>,
}

impl Integral {
    pub fn new(samples: &[(f64, f64)], what: &str) -> Result<Integral> {
        let steps = samples.iter().map(|(voltage, _)| (voltage / SWEEP_STEP).round() as i64);
        let (Some(first), Some(last)) = (steps.clone().min(), steps.max()) else {
            bail!("no samples of {what}");
        };
        if first > 0 || last < 0 {
            bail!("samples of {what} miss 0 V");
        }
        let axis: Vec<f64> = (first..=last).map(|k| k as f64 * SWEEP_STEP).collect();
        let capacitance = on_axis(samples, &axis, what)?;
        let zero = (-first) as usize;
        let mut charge = vec![0.0; capacitance.len()];
        for k in zero + 1..capacitance.len() {
            charge[k] = charge[k - 1] + 0.5 * SWEEP_STEP * (capacitance[k] + capacitance[k - 1]);
        }
        for k in (0..zero).rev() {
            charge[k] = charge[k + 1] - 0.5 * SWEEP_STEP * (capacitance[k] + capacitance[k + 1]);
        }
        Ok(Integral { start: axis[0], charge })
    }

    pub fn at(&self, voltage: f64) -> Result<f64> {
        let position = (voltage - self.start) / SWEEP_STEP;
        let index = position.round();
        if (position - index).abs() > 1e-6 || index < 0.0 || index as usize >= self.charge.len() {
            bail!("no integrated charge at {voltage} V");
        }
        Ok(self.charge[index as usize])
    }
}

/// Mean of the samples at each point of an axis on the sweep grid; a point without samples fails.
fn on_axis(samples: &[(f64, f64)], axis: &[f64], what: &str) -> Result<Vec<f64>> {
    let mut sums = vec![(0.0, 0usize); axis.len()];
    let start = axis[0];
    for &(voltage, value) in samples {
        let position = ((voltage - start) / SWEEP_STEP).round();
        if position >= 0.0 && (position as usize) < axis.len() && (axis[position as usize] - voltage).abs() < 1e-6 {
            sums[position as usize].0 += value;
            sums[position as usize].1 += 1;
        }
    }
    if let Some(k) = sums.iter().position(|(_, count)| *count == 0) {
        bail!("no sample of {what} at {} V", axis[k]);
    }
    Ok(sums.into_iter().map(|(sum, count)| sum / count as f64).collect())
}

/// Adds the overlap and junction charges, which BSIM4 keeps out of its intrinsic qg, qd and qs.
fn add_extrinsic(planes: &mut [PlaneData], device: &str) -> Result<()> {
    let all = |pick: fn(&PlaneData) -> &Vec<(f64, f64)>| -> Vec<(f64, f64)> { planes.iter().flat_map(|p| pick(p).iter().copied()).collect() };
    let gate_drain = Integral::new(&all(|p| &p.gate_drain), &format!("{device} gate-drain overlap"))?;
    let gate_source = Integral::new(&all(|p| &p.gate_source), &format!("{device} gate-source overlap"))?;
    let junction = Integral::new(&all(|p| &p.junction), &format!("{device} drain junction"))?;
    let (q_x, q_y) = (table::charge_vgs_axis(), table::charge_vds_axis());
    for (plane, vsb) in planes.iter_mut().zip(table::vsb_axis()) {
        let gate_bulk = plane.gate_bulk;
        for (j, &vds) in q_y.iter().enumerate() {
            for (i, &vgs) in q_x.iter().enumerate() {
                let k = j * q_x.len() + i;
                let drain_overlap = gate_drain.at(vgs - vds)?;
                let source_overlap = gate_source.at(vgs)?;
                plane.qg[k] += drain_overlap + source_overlap + gate_bulk * (vgs + vsb);
                plane.qd[k] += -drain_overlap + junction.at(vds + vsb)?;
                plane.qs[k] += -source_overlap + junction.at(vsb)?;
            }
        }
    }
    Ok(())
}

// JUNCTION GEOMETRY
/// Drain junction capacitance and current of one device on one geometry run, against the
/// junction voltage from -0.6 V by 0.05 V. The current runs from the drain into the bulk.
#[derive(Clone, Debug, PartialEq)]
pub struct JunctionRun {
    pub voltage: Vec<f64>,
    pub capacitance: Vec<f64>,
    pub current: Vec<f64>,
}

/// Every device's run from one geometry wrdata file, in the devices' order.
pub fn read_geometry_run(text: &str, devices: &[DeviceKey], origin: &str) -> Result<Vec<JunctionRun>> {
    let mut names = vec!["v(d)".to_string()];
    for (index, device) in devices.iter().enumerate() {
        names.extend(junction_vectors(index, device));
    }
    let columns = parse_wrdata(text, &names, origin)?;
    let voltage = &columns["v(d)"];
    if voltage.len() != GEOMETRY_POINTS {
        bail!("{origin}: {} rows, the geometry run has {}", voltage.len(), GEOMETRY_POINTS);
    }
    for (row, &value) in voltage.iter().enumerate() {
        if grid_index(value, GEOMETRY_START, GEOMETRY_POINTS, origin)? != row {
            bail!("{origin}: row {} is at {value} V, out of the sweep's order", row + 2);
        }
    }
    Ok(devices
        .iter()
        .enumerate()
        .map(|(index, device)| {
            let [capacitance, current] = junction_vectors(index, device);
            JunctionRun {
                voltage: voltage.clone(),
                capacitance: columns[&capacitance].clone(),
                current: columns[&current].iter().map(|ibd| -ibd).collect(),
            }
        })
        .collect())
}

/// The four geometry curves of one device from its three runs. The area terms are both less
/// sidewall and the sidewall terms both less area, and each charge integrates its capacitance
/// from 0 V.
pub fn geometry_curves(area: &JunctionRun, sidewall: &JunctionRun, both: &JunctionRun, device: &str) -> Result<GeometryData> {
    if area.voltage != both.voltage || sidewall.voltage != both.voltage {
        bail!("{device}: geometry runs at different junction voltages");
    }
    let difference = |minuend: &[f64], subtrahend: &[f64]| -> Vec<(f64, f64)> {
        both.voltage.iter().zip(minuend.iter().zip(subtrahend)).map(|(&v, (a, b))| (v, a - b)).collect()
    };
    let grid: Vec<f64> = (0..GEOMETRY_POINTS).map(|k| GEOMETRY_START + k as f64 * SWEEP_STEP).collect();
    let axis = table::geometry_axis();
    let charge = |samples: Vec<(f64, f64)>, what: &str| -> Result<Vec<f64>> {
        let integral = Integral::new(&samples, &format!("{device} {what}"))?;
        axis.iter().map(|&v| integral.at(v)).collect()
    };
    let current = |samples: Vec<(f64, f64)>, what: &str| -> Result<Vec<f64>> {
        let values = on_axis(&samples, &grid, &format!("{device} {what}"))?;
        axis.iter().map(|&v| grid_index(v, GEOMETRY_START, GEOMETRY_POINTS, device).map(|k| values[k])).collect()
    };
    Ok(GeometryData {
        area_charge: charge(difference(&both.capacitance, &sidewall.capacitance), "area capacitance")?,
        area_current: current(difference(&both.current, &sidewall.current), "area current")?,
        sidewall_charge: charge(difference(&both.capacitance, &area.capacitance), "sidewall capacitance")?,
        sidewall_current: current(difference(&both.current, &area.current), "sidewall current")?,
    })
}

// RUN
pub struct SweepRequest<'a> {
    pub root: &'a Path,
    pub kit: &'a Kit,
    pub process: &'a str,
    pub jobs: Vec<Job>,
    pub tables: &'a Path,
    pub run_folder: &'a Path,
}

/// Sweeps every requested table that is missing or stale, in one ngspice process;
/// returns the tables written. The run folder is kept only when the sweep fails.
pub fn sweep(request: &SweepRequest) -> Result<Vec<PathBuf>> {
    let template = read_template(request.root)?;
    let models = model_hash(request.kit, request.process)?;

    // stale tables
    let mut wanted: Vec<(f64, DeviceKey, PathBuf, String)> = Vec::new();
    for job in &request.jobs {
        for device in &job.devices {
            let path = table_path(request.tables, request.process, job.temp, device);
            let hash = table_hash(&template, &models, request.process, job.temp, device);
            if !cached(&path, &hash) && !wanted.iter().any(|w| w.2 == path) {
                wanted.push((job.temp, device.clone(), path, hash));
            }
        }
    }
    if wanted.is_empty() {
        return Ok(Vec::new());
    }

    let mut devices: Vec<DeviceKey> = Vec::new();
    let mut temps: Vec<f64> = Vec::new();
    for (temp, device, _, _) in &wanted {
        if !devices.contains(device) {
            devices.push(device.clone());
        }
        if !temps.contains(temp) {
            temps.push(*temp);
        }
    }
    let (deck, analyses, geometry_analyses) = render(&template, request.kit, request.process, &devices, &temps);

    // ngspice
    let folder = request.run_folder;
    if folder.exists() {
        fs::remove_dir_all(folder).with_context(|| format!("cannot clear {}", folder.display()))?;
    }
    fs::create_dir_all(folder)?;
    let log = run_ngspice(folder, &deck)?;
    let expected: Vec<f64> = analyses.iter().map(|a| a.temp).chain(geometry_analyses.iter().map(|a| a.temp)).collect();
    check_temperatures(&log, &expected)?;

    // tables
    let mut planes: BTreeMap<(String, usize), PlaneData> = BTreeMap::new();
    let plane_count = table::vsb_axis().len();
    for analysis in &analyses {
        let path = folder.join(&analysis.file);
        let text = fs::read_to_string(&path)
            .with_context(|| format!("ngspice wrote no {}", path.display()))?;
        let mut names = vec!["v(g)".to_string(), "v(d)".to_string()];
        for (index, device) in devices.iter().enumerate() {
            names.extend(vectors(index, device));
        }
        let columns = parse_wrdata(&text, &names, &path.display().to_string())?;
        for (index, device) in devices.iter().enumerate() {
            let key = (format!("{}@{}", device.id(), analysis.temp), analysis.plane);
            let vsb = table::vsb_axis()[analysis.plane];
            let data = plane_from(&columns, &vectors(index, device), vsb, &path.display().to_string())?;
            planes.insert(key, data);
        }
    }

    let mut runs: BTreeMap<(String, Geometry), JunctionRun> = BTreeMap::new();
    for analysis in &geometry_analyses {
        let path = folder.join(&analysis.file);
        let text = fs::read_to_string(&path)
            .with_context(|| format!("ngspice wrote no {}", path.display()))?;
        let device_runs = read_geometry_run(&text, &devices, &path.display().to_string())?;
        for (device, run) in devices.iter().zip(device_runs) {
            runs.insert((format!("{}@{}", device.id(), analysis.temp), analysis.geometry), run);
        }
    }

    let mut written = Vec::new();
    for (temp, device, path, hash) in &wanted {
        let mut data = TableData {
            header: TableHeader {
                device: device.id(),
                polarity: device.polarity(),
                process: request.process.to_string(),
                temp: *temp,
                hash: hash.clone(),
                vth: Vec::new(),
            },
            id: Vec::new(),
            qg: Vec::new(),
            qd: Vec::new(),
            qs: Vec::new(),
            junction: Vec::new(),
            geometry: GeometryData::zero(),
        };
        let mut parts = Vec::new();
        for plane in 0..plane_count {
            parts.push(
                planes
                    .remove(&(format!("{}@{}", device.id(), temp), plane))
                    .with_context(|| format!("no sweep of {} plane {}", device.id(), plane))?,
            );
        }
        let currents: Vec<(f64, f64)> = parts.iter().flat_map(|p| p.junction_current.iter().copied()).collect();
        data.junction = on_axis(&currents, &table::junction_axis(), &format!("{} junction current", device.id()))?;
        let run = |geometry: Geometry| {
            runs.get(&(format!("{}@{}", device.id(), temp), geometry))
                .with_context(|| format!("no {} geometry run of {}", geometry.name(), device.id()))
        };
        data.geometry = geometry_curves(run(Geometry::Area)?, run(Geometry::Sidewall)?, run(Geometry::Both)?, &device.id())?;
        add_extrinsic(&mut parts, &device.id())?;
        for part in parts {
            data.header.vth.push(part.vth);
            data.id.push(part.id);
            data.qg.push(part.qg);
            data.qd.push(part.qd);
            data.qs.push(part.qs);
        }
        let bytes = table::encode(&data)?;
        crate::files::write_atomic(path, &bytes)?;
        written.push(path.clone());
    }
    fs::remove_dir_all(folder).ok();
    Ok(written)
}

/// Runs one deck in its own folder, with one thread, and returns the log.
pub fn run_ngspice(folder: &Path, deck: &str) -> Result<String> {
    fs::write(folder.join("deck.sp"), deck)?;
    fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset num_threads=1\n")?;
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("HOME", folder)
        .output()
        .context("cannot start ngspice (is it on PATH?)")?;
    let mut log = String::from_utf8_lossy(&output.stdout).to_string();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    fs::write(folder.join("ngspice.log"), &log)?;
    if !output.status.success() {
        bail!("ngspice failed in {} ({}); see ngspice.log", folder.display(), output.status);
    }
    check_errors(&log).with_context(|| format!("in {}", folder.join("ngspice.log").display()))?;
    Ok(log)
}
