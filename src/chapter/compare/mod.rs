pub mod check;
pub mod figures;
pub mod report;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use crate::cell::corner::Corner;
use crate::cell::kit::{Kit, Lib};
use crate::checks::kit_error::{self, Reading};
use crate::solver::characterise::{self, Paths, Prepared, Session};
use crate::solver::measure::{Edge, Thresholds};

pub const AUTOMOTIVE_CORNERS: [&str; 9] = [
    "tt_n40C_1v80",
    "tt_027C_1v80",
    "tt_125C_1v80",
    "ss_n40C_1v60",
    "ss_027C_1v60",
    "ss_125C_1v60",
    "ff_n40C_1v95",
    "ff_027C_1v95",
    "ff_125C_1v95",
];
pub const DEFAULT_SLEW: f64 = 100e-12; // 20-80% of the swing
pub const DEFAULT_LOAD: f64 = 10e-15;
pub const LIBS: [Lib; 2] = [Lib::Hd, Lib::Hdll];
/// Share of the swing between the report's 20% and 80% points
pub const PHYSICAL_BAND: f64 = 0.6;

// EDGES
/// Index slew of a library whose input ramp takes `physical` seconds from 20% to 80% of the
/// swing: the ramp's time between the library's slew thresholds, over its derate.
pub fn index_slew(thresholds: &Thresholds, edge: Edge, physical: f64) -> Result<f64> {
    if !(physical > 0.0 && physical.is_finite()) {
        bail!("input edge {physical:e} s must be positive and finite");
    }
    let (lower, upper) = thresholds.slew_band(edge);
    let band = (upper - lower) / 100.0;
    if !(band > 0.0 && band <= 1.0) || !(thresholds.derate > 0.0 && thresholds.derate.is_finite()) {
        bail!("slew thresholds {lower}-{upper}% and derate {} do not make a slew", thresholds.derate);
    }
    Ok(physical / PHYSICAL_BAND * band / thresholds.derate)
}

/// Real 20-80% time of an output edge from a slew measured by the library's thresholds.
/// The output is no straight ramp, so only a 20-80% band converts exactly.
pub fn physical_slew(thresholds: &Thresholds, edge: Edge, slew: f64) -> Result<f64> {
    let (lower, upper) = thresholds.slew_band(edge);
    if lower != 20.0 || upper != 80.0 {
        bail!("the library measures {} slews from {lower}% to {upper}%, so no real 20-80% time follows from them", edge.name());
    }
    Ok(slew * thresholds.derate)
}

// ARCS
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Arc {
    pub cell: String, // short name, inv_1
    pub pin: String,
    pub output: String,
    pub output_edge: Edge,
}

impl fmt::Display for Arc {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{} {}->{} {}", self.cell, self.pin, self.output, self.output_edge.name())
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Solved {
    pub delay: f64,
    pub slew: f64,       // real 20-80% time at the output
    pub index_slew: f64, // the library's own figure for the input edge
    pub side: String,
}

pub fn short_name(cell: &str) -> &str {
    crate::chapter::fit::short_name(cell)
}

/// Every arc of a cell, each output edge at its slowest sensitising side state, as the
/// Liberty takes it, with one physical input edge and load.
pub fn solve_cell(prepared: &Prepared, physical: f64, load: f64) -> Result<Vec<(Arc, Solved)>> {
    let mut solved = Vec::new();
    for output in &prepared.outputs {
        for pin in &prepared.inputs {
            for output_edge in [Edge::Rise, Edge::Fall] {
                let arc = Arc { cell: short_name(&prepared.cell.name).to_string(), pin: pin.clone(), output: output.clone(), output_edge };
                let input_edge = characterise::input_edge_for(prepared.truth(output)?.sense(pin)?, output_edge)?;
                let index = index_slew(&prepared.thresholds, input_edge, physical)?;
                let result = solve_at_index(prepared, &arc, index, load).with_context(|| format!("{} {arc}", prepared.cell.name))?;
                solved.push((arc, result));
            }
        }
    }
    Ok(solved)
}

/// One arc at a given index slew, slowest side state.
pub fn solve_at_index(prepared: &Prepared, arc: &Arc, index: f64, load: f64) -> Result<Solved> {
    let input_edge = characterise::input_edge_for(prepared.truth(&arc.output)?.sense(&arc.pin)?, arc.output_edge)?;
    let point = prepared.worst(&arc.pin, &arc.output, input_edge, index, load)?;
    if point.output_edge != arc.output_edge {
        bail!("{arc}: the solver gave a {} output", point.output_edge.name());
    }
    Ok(Solved {
        delay: point.timing.delay,
        slew: physical_slew(&prepared.thresholds, arc.output_edge, point.timing.slew)?,
        index_slew: index,
        side: characterise::side_state_text(&prepared.inputs, &arc.pin, point.side_state),
    })
}

// KIT ERRORS
/// Median signed delay error of our library against the kit, percent, over the cell_rise
/// and cell_fall rows of signoff's reference CSV.
pub fn median_delay_error(rows: &[kit_error::Row]) -> Result<f64> {
    let errors: Vec<f64> = rows.iter().filter(|row| row.table.is_delay()).map(kit_error::Row::error).collect();
    kit_error::percentile(&errors, 50.0).context("the reference comparison holds no delay rows")
}

/// Every corner of the library's configurations with its median signed delay error, or
/// none where the kit ships no tables there.
pub fn kit_errors(root: &Path, signoff: &Path, lib: Lib) -> Result<BTreeMap<String, Option<f64>>> {
    let mut errors = BTreeMap::new();
    for corner in kit_error::gather(root, signoff, lib)? {
        let error = match &corner.reading {
            Reading::Compared(comparison) => Some(median_delay_error(&comparison.rows).with_context(|| comparison.csv.display().to_string())?),
            Reading::NotCompared(_) => None,
        };
        errors.insert(corner.name, error);
    }
    Ok(errors)
}

#[derive(Clone, Debug, PartialEq)]
pub enum Basis {
    /// both kits ship tables at the corner
    Corner,
    /// the largest difference of the corners where both kits ship tables
    Largest { at: String },
}

/// The margin below which a verdict is undecided, in percentage points.
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub points: f64,
    pub basis: Basis,
}

/// Errors of both libraries at every corner of their configurations.
#[derive(Clone, Debug, Default)]
pub struct KitErrors {
    pub hd: BTreeMap<String, Option<f64>>,
    pub hdll: BTreeMap<String, Option<f64>>,
}

impl KitErrors {
    pub fn of(&self, lib: Lib, corner: &str) -> Result<Option<f64>> {
        let map = match lib {
            Lib::Hd => &self.hd,
            Lib::Hdll => &self.hdll,
        };
        match map.get(corner) {
            Some(error) => Ok(*error),
            None => bail!(
                "no {} library at corner {corner}: neither signoff/{}.toml nor signoff/{}_automotive.toml lists it",
                lib.library(),
                lib.name(),
                lib.name()
            ),
        }
    }

    /// The undecided line at a corner: the two errors' difference where both kits ship
    /// tables, else the largest difference over the corners where both do.
    pub fn line(&self, corner: &str) -> Result<Line> {
        if let (Some(hd), Some(hdll)) = (self.of(Lib::Hd, corner)?, self.of(Lib::Hdll, corner)?) {
            return Ok(Line { points: (hd - hdll).abs(), basis: Basis::Corner });
        }
        let mut largest: Option<(f64, &String)> = None;
        for (name, hd) in &self.hd {
            let (Some(hd), Some(Some(hdll))) = (hd, self.hdll.get(name)) else { continue };
            let difference = (hd - hdll).abs();
            if largest.is_none_or(|(points, _)| difference > points) {
                largest = Some((difference, name));
            }
        }
        let (points, at) = largest.context("no corner where both kits ship tables, so the undecided line has no value")?;
        Ok(Line { points, basis: Basis::Largest { at: at.clone() } })
    }
}

// VERDICT
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Verdict {
    Hd,
    Hdll,
    Undecided,
}

impl Verdict {
    pub fn name(&self) -> &'static str {
        match self {
            Verdict::Hd => "hd",
            Verdict::Hdll => "hdll",
            Verdict::Undecided => "undecided",
        }
    }
}

/// (hdll - hd) / hd in percent; positive where hd is faster.
pub fn margin_percent(hd: f64, hdll: f64) -> Result<f64> {
    if !(hd > 0.0 && hd.is_finite()) || !(hdll > 0.0 && hdll.is_finite()) {
        bail!("delays hd {hd:e} s and hdll {hdll:e} s must be positive and finite");
    }
    Ok((hdll - hd) * 100.0 / hd)
}

/// The faster twin, or undecided when the margin is smaller than the line.
pub fn verdict(hd: f64, hdll: f64, line: f64) -> Result<(f64, Verdict)> {
    let margin = margin_percent(hd, hdll)?;
    if !(line >= 0.0 && line.is_finite()) {
        bail!("undecided line {line} must be a finite number of points, not negative");
    }
    let verdict = if margin.abs() < line || margin == 0.0 {
        Verdict::Undecided
    } else if margin > 0.0 {
        Verdict::Hd
    } else {
        Verdict::Hdll
    };
    Ok((margin, verdict))
}

/// Indices of the largest and the smallest value; on a tie the first stays.
pub fn extremes(values: &[f64]) -> Result<(usize, usize)> {
    if values.is_empty() || values.iter().any(|v| !v.is_finite()) {
        bail!("no finite delays to pick from");
    }
    let mut worst = 0;
    let mut best = 0;
    for (index, &value) in values.iter().enumerate() {
        if value > values[worst] {
            worst = index;
        }
        if value < values[best] {
            best = index;
        }
    }
    Ok((worst, best))
}

// ROWS
#[derive(Clone, Debug)]
pub struct Row {
    pub corner: String,
    pub arc: Arc,
    pub hd: Solved,
    pub hdll: Solved,
    pub margin: f64,
    pub hd_error: Option<f64>,
    pub hdll_error: Option<f64>,
    pub line: Line,
    pub verdict: Verdict,
}

/// Both twins' arcs at one corner, side by side.
pub fn corner_rows(corner: &str, hd: &[(Arc, Solved)], hdll: &[(Arc, Solved)], errors: &KitErrors) -> Result<Vec<Row>> {
    let line = errors.line(corner)?;
    let hd_error = errors.of(Lib::Hd, corner)?;
    let hdll_error = errors.of(Lib::Hdll, corner)?;
    if hd.len() != hdll.len() {
        bail!("{corner}: hd has {} arcs and hdll {}", hd.len(), hdll.len());
    }
    let mut rows = Vec::new();
    for ((arc, hd), (twin, hdll)) in hd.iter().zip(hdll) {
        if arc != twin {
            bail!("{corner}: arc {arc} of hd meets {twin} of hdll");
        }
        let (margin, verdict) = verdict(hd.delay, hdll.delay, line.points)?;
        rows.push(Row { corner: corner.to_string(), arc: arc.clone(), hd: hd.clone(), hdll: hdll.clone(), margin, hd_error, hdll_error, line: line.clone(), verdict });
    }
    Ok(rows)
}

/// The worst (slowest) and best corner of each library for one arc.
#[derive(Clone, Debug, PartialEq)]
pub struct Extremes {
    pub arc: Arc,
    pub hd: ((String, f64), (String, f64)),
    pub hdll: ((String, f64), (String, f64)),
}

pub fn arc_extremes(rows: &[Row]) -> Result<Vec<Extremes>> {
    let mut arcs: Vec<&Arc> = Vec::new();
    for row in rows {
        if !arcs.contains(&&row.arc) {
            arcs.push(&row.arc);
        }
    }
    arcs.iter()
        .map(|arc| {
            let of_arc: Vec<&Row> = rows.iter().filter(|row| row.arc == **arc).collect();
            let pick = |delay: &dyn Fn(&Row) -> f64| -> Result<((String, f64), (String, f64))> {
                let values: Vec<f64> = of_arc.iter().map(|row| delay(row)).collect();
                let (worst, best) = extremes(&values)?;
                Ok(((of_arc[worst].corner.clone(), values[worst]), (of_arc[best].corner.clone(), values[best])))
            };
            Ok(Extremes { arc: (*arc).clone(), hd: pick(&|row| row.hd.delay)?, hdll: pick(&|row| row.hdll.delay)? })
        })
        .collect()
}

// RUN
pub struct Request<'a> {
    pub paths: &'a Paths,
    pub kit: &'a Kit,
    pub corners: &'a [Corner],
    pub cells: &'a [String], // short names, the same in both libraries
    pub physical_slew: f64,
    pub load: f64,
}

/// Every arc of both twins at every corner.
pub fn solve(request: &Request, say: &(dyn Fn(String) + Sync)) -> Result<BTreeMap<(String, Lib), Vec<(Arc, Solved)>>> {
    for lib in LIBS {
        let cells: Vec<String> = request.cells.iter().map(|c| lib.full_cell(c)).collect();
        crate::chapter::fit::sweep_corners(request.paths, request.kit, lib, request.corners, &cells, say)?;
    }
    let jobs: Vec<(&Corner, Lib)> = request.corners.iter().flat_map(|corner| LIBS.map(|lib| (corner, lib))).collect();
    let solved: Vec<Vec<(Arc, Solved)>> = jobs
        .par_iter()
        .map(|(corner, lib)| {
            let session = Session::new(request.kit.clone(), *lib, (*corner).clone(), request.paths.clone())?;
            let mut arcs = Vec::new();
            for cell in request.cells {
                let prepared = session.prepare(cell, &mut |line| say(line))?;
                arcs.extend(solve_cell(&prepared, request.physical_slew, request.load)?);
            }
            say(format!("solved {} arcs of {} at {}", arcs.len(), lib.name(), corner.name));
            Ok(arcs)
        })
        .collect::<Result<_>>()?;
    Ok(jobs.into_iter().map(|(corner, lib)| (corner.name.clone(), lib)).zip(solved).collect())
}

pub fn rows(corners: &[Corner], solved: &BTreeMap<(String, Lib), Vec<(Arc, Solved)>>, errors: &KitErrors) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for corner in corners {
        let of = |lib: Lib| solved.get(&(corner.name.clone(), lib)).with_context(|| format!("no {} arcs at {}", lib.name(), corner.name));
        rows.extend(corner_rows(&corner.name, of(Lib::Hd)?, of(Lib::Hdll)?, errors)?);
    }
    Ok(rows)
}

pub struct Outputs<'a> {
    pub root: &'a Path,
    pub signoff: &'a Path,
    pub reports: &'a Path,
    pub command: &'a str,
}

/// Solves, judges and writes reports/compare.md, compare.csv and compare.svg.
pub fn run(request: &Request, outputs: &Outputs, say: &(dyn Fn(String) + Sync)) -> Result<Vec<Row>> {
    let started = std::time::Instant::now();
    let errors = KitErrors { hd: kit_errors(outputs.root, outputs.signoff, Lib::Hd)?, hdll: kit_errors(outputs.root, outputs.signoff, Lib::Hdll)? };
    for corner in request.corners {
        errors.line(&corner.name)?;
    }

    let solved = solve(request, say)?;
    let rows = rows(request.corners, &solved, &errors)?;
    let extremes = arc_extremes(&rows)?;

    let mut gathered = Vec::new();
    for lib in LIBS {
        let cells: Vec<String> = request.cells.iter().map(|c| lib.full_cell(c)).collect();
        gathered.push(figures::gather(request.paths, request.kit, lib, &cells, say)?);
    }
    let figures = figures::render(&gathered[0], &gathered[1])?;

    let mut index_slews = [0.0; 2];
    for (slot, lib) in index_slews.iter_mut().zip(LIBS) {
        let header = crate::cell::kit::read_kit_header(request.kit, lib)?;
        *slot = index_slew(&characterise::thresholds(&header), Edge::Rise, request.physical_slew)?;
    }
    let setting = report::Setting {
        command: outputs.command,
        date: &crate::checks::verify::today(),
        seconds: started.elapsed().as_secs_f64(),
        physical_slew: request.physical_slew,
        load: request.load,
        index_slews,
        figures: &figures,
    };
    std::fs::create_dir_all(outputs.reports).with_context(|| format!("cannot create {}", outputs.reports.display()))?;
    let written = [
        ("compare.md", report::render(&rows, &extremes, &setting)?),
        ("compare.csv", report::csv(&rows)?),
        ("compare.svg", report::plot(&rows, outputs.command)?),
    ];
    for (name, text) in written {
        let path = outputs.reports.join(name);
        crate::files::write_atomic(&path, text.as_bytes())?;
        say(format!("wrote {}", path.display()));
    }
    Ok(rows)
}
