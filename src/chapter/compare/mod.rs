pub mod check;
pub mod figures;
pub mod kits;
pub mod report;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use crate::cell::corner::Corner;
use crate::cell::kit::{Kit, Lib};
use crate::cell::netlist::Flavour;
use crate::solver::characterise::{self, Paths, Prepared, Session};
use crate::solver::measure::{Edge, Thresholds};
use kits::KitMargin;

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

/// The faster twin where the margin is larger than the band, else undecided.
pub fn verdict(hd: f64, hdll: f64, band: f64) -> Result<(f64, Verdict)> {
    let margin = margin_percent(hd, hdll)?;
    if !(band >= 0.0 && band.is_finite()) {
        bail!("band {band} must be a finite number of points, not negative");
    }
    let verdict = if margin.abs() <= band {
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

// BANDS
/// The band of one arc and edge: how far our margin lies from the kits' at the shared corner
/// of the process, in points.
#[derive(Clone, Debug, PartialEq)]
pub struct Band {
    pub points: f64,
    pub from: String,
}

/// |ours - kits'| for every arc at one shared corner. Each arc of ours needs the kits' margin.
pub fn bands(shared: &str, ours: &[(Arc, f64)], kits: &[(Arc, KitMargin)]) -> Result<BTreeMap<Arc, Band>> {
    let mut found = BTreeMap::new();
    for (arc, margin) in ours {
        let (_, kit) = kits.iter().find(|(kit_arc, _)| kit_arc == arc).with_context(|| format!("{shared}: the kits give no margin for {arc}"))?;
        let points = (margin - kit.margin).abs();
        if !points.is_finite() {
            bail!("{shared}: {arc} has no finite band (ours {margin}, kits {})", kit.margin);
        }
        found.insert(arc.clone(), Band { points, from: shared.to_string() });
    }
    Ok(found)
}

// ROWS
#[derive(Clone, Debug)]
pub struct Row {
    pub corner: String,
    pub arc: Arc,
    pub hd: Solved,
    pub hdll: Solved,
    pub margin: f64,
    /// the kits' margin, at a corner that both kits ship
    pub kit: Option<KitMargin>,
    pub band: Band,
    pub verdict: Verdict,
}

/// Both twins' arcs at one corner, side by side, each judged against its own band.
pub fn corner_rows(corner: &str, hd: &[(Arc, Solved)], hdll: &[(Arc, Solved)], bands: &BTreeMap<Arc, Band>, kits: Option<&[(Arc, KitMargin)]>) -> Result<Vec<Row>> {
    if hd.len() != hdll.len() {
        bail!("{corner}: hd has {} arcs and hdll {}", hd.len(), hdll.len());
    }
    let mut rows = Vec::new();
    for ((arc, hd), (twin, hdll)) in hd.iter().zip(hdll) {
        if arc != twin {
            bail!("{corner}: arc {arc} of hd meets {twin} of hdll");
        }
        let band = bands.get(arc).with_context(|| format!("{corner}: {arc} has no band"))?;
        let kit = match kits {
            Some(kits) => Some(
                kits.iter()
                    .find(|(kit_arc, _)| kit_arc == arc)
                    .map(|(_, margin)| margin.clone())
                    .with_context(|| format!("{corner}: the kits give no margin for {arc}"))?,
            ),
            None => None,
        };
        let (margin, verdict) = verdict(hd.delay, hdll.delay, band.points)?;
        rows.push(Row { corner: corner.to_string(), arc: arc.clone(), hd: hd.clone(), hdll: hdll.clone(), margin, kit, band: band.clone(), verdict });
    }
    Ok(rows)
}

// FLAVOURS
/// Both flavours' rows of one comparison, in the same corner and arc order.
#[derive(Clone, Debug)]
pub struct Flavours {
    /// the layout-extracted netlists, which decide
    pub extracted: Vec<Row>,
    pub plain: Vec<Row>,
}

impl Flavours {
    /// Pairs the two flavours' rows; rows of another corner or arc at one place fail.
    pub fn new(extracted: Vec<Row>, plain: Vec<Row>) -> Result<Flavours> {
        if extracted.len() != plain.len() {
            bail!("the extracted flavour has {} rows and the plain one {}", extracted.len(), plain.len());
        }
        for (deciding, other) in extracted.iter().zip(&plain) {
            if deciding.corner != other.corner || deciding.arc != other.arc {
                bail!("extracted {} {} meets plain {} {}", deciding.corner, deciding.arc, other.corner, other.arc);
            }
        }
        Ok(Flavours { extracted, plain })
    }

    /// Arcs whose verdict the two flavours give differently, extracted first.
    pub fn differing(&self) -> Vec<(&Row, &Row)> {
        self.extracted.iter().zip(&self.plain).filter(|(deciding, other)| deciding.verdict != other.verdict).collect()
    }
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

/// The corners asked for, followed by the shared corners that give their processes a band.
pub fn with_shared(corners: &[Corner]) -> Result<Vec<Corner>> {
    let mut all: Vec<Corner> = corners.to_vec();
    for corner in corners {
        let shared = kits::shared_corner(&corner.process)?;
        if !all.iter().any(|c| c.name == shared) {
            all.push(Corner::parse(shared)?);
        }
    }
    Ok(all)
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

/// Our margin of every arc at one corner.
pub fn margins(corner: &str, hd: &[(Arc, Solved)], hdll: &[(Arc, Solved)]) -> Result<Vec<(Arc, f64)>> {
    if hd.len() != hdll.len() {
        bail!("{corner}: hd has {} arcs and hdll {}", hd.len(), hdll.len());
    }
    hd.iter()
        .zip(hdll)
        .map(|((arc, hd), (twin, hdll))| {
            if arc != twin {
                bail!("{corner}: arc {arc} of hd meets {twin} of hdll");
            }
            Ok((arc.clone(), margin_percent(hd.delay, hdll.delay)?))
        })
        .collect()
}

/// Rows of every corner, each arc judged against the band of its process's shared corner,
/// which `corners` must hold.
pub fn rows(corners: &[Corner], solved: &BTreeMap<(String, Lib), Vec<(Arc, Solved)>>, kit_margins: &BTreeMap<String, Vec<(Arc, KitMargin)>>) -> Result<Vec<Row>> {
    let of = |corner: &str, lib: Lib| solved.get(&(corner.to_string(), lib)).with_context(|| format!("no {} arcs at {corner}", lib.name()));
    let mut bands_at = BTreeMap::new();
    for corner in corners {
        let shared = kits::shared_corner(&corner.process)?;
        if !bands_at.contains_key(shared) {
            let kits = kit_margins.get(shared).with_context(|| format!("no kits' margins at {shared}"))?;
            let ours = margins(shared, of(shared, Lib::Hd)?, of(shared, Lib::Hdll)?)?;
            bands_at.insert(shared, bands(shared, &ours, kits)?);
        }
    }
    let mut rows = Vec::new();
    for corner in corners {
        let bands = &bands_at[kits::shared_corner(&corner.process)?];
        let kits = kit_margins.get(&corner.name).map(Vec::as_slice);
        rows.extend(corner_rows(&corner.name, of(&corner.name, Lib::Hd)?, of(&corner.name, Lib::Hdll)?, bands, kits)?);
    }
    Ok(rows)
}

pub struct Outputs<'a> {
    pub reports: &'a Path,
    pub command: &'a str,
}

/// Solves both flavours, judges and writes reports/compare.md, compare.csv and compare.svg.
/// `request.paths` names the build folder; its flavour is set here for each run.
pub fn run(request: &Request, outputs: &Outputs, say: &(dyn Fn(String) + Sync)) -> Result<Flavours> {
    let started = std::time::Instant::now();
    let corners = with_shared(request.corners)?;
    let plain_paths = request.paths.clone().with_flavour(Flavour::Plain);
    let extracted_paths = request.paths.clone().with_flavour(Flavour::Extracted);
    let solved_plain = solve(&Request { corners: &corners, paths: &plain_paths, ..*request }, say)?;
    let solved_extracted = solve(&Request { corners: &corners, paths: &extracted_paths, ..*request }, say)?;

    let shared: Vec<&str> = kits::SHARED_CORNERS.iter().map(|(ours, _)| *ours).filter(|ours| corners.iter().any(|c| c.name == *ours)).collect();
    let first = shared.first().context("no corner that both kits ship")?;
    let arcs: Vec<Arc> = solved_plain.get(&(first.to_string(), Lib::Hd)).context("no hd arcs at a shared corner")?.iter().map(|(arc, _)| arc.clone()).collect();
    let kit_margins = kits::read_margins(request.kit, &shared, &arcs, request.physical_slew, request.load)?;
    say(format!("read the kits' margins of {} arcs at {}", arcs.len(), shared.join(", ")));

    let extracted = rows(&corners, &solved_extracted, &kit_margins).context("extracted netlists")?;
    let plain = rows(&corners, &solved_plain, &kit_margins).context("plain netlists")?;
    let flavours = Flavours::new(extracted, plain)?;
    let extremes = arc_extremes(&flavours.extracted)?;

    let mut gathered = Vec::new();
    for lib in LIBS {
        let cells: Vec<String> = request.cells.iter().map(|c| lib.full_cell(c)).collect();
        gathered.push(figures::gather(&plain_paths, request.kit, lib, &cells, say)?);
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
        ("compare.md", report::render(&flavours, &extremes, &setting)?),
        ("compare.csv", report::csv(&flavours)?),
        ("compare.svg", report::plot(&flavours, outputs.command)?),
    ];
    for (name, text) in written {
        let path = outputs.reports.join(name);
        crate::files::write_atomic(&path, text.as_bytes())?;
        say(format!("wrote {}", path.display()));
    }
    Ok(flavours)
}
