use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use super::{Arc, LIBS, Solved};
use crate::cell::corner::Corner;
use crate::cell::kit::{Kit, Lib};
use crate::cell::netlist::Flavour;
use crate::solver::characterise::{self, Paths, Prepared, Session};
use crate::solver::measure::Edge;
use crate::tables::sweep;

pub const TEMPLATE_PATH: &str = "decks/twin_transient.sp";
pub const CELL: &str = "inv_1";
pub const PIN: &str = "A";
pub const OUTPUT: &str = "Y";
pub const OUTPUT_EDGE: Edge = Edge::Rise;
pub const CORNERS: [&str; 2] = ["tt_n40C_1v80", "tt_125C_1v80"]; // one cold, one hot
pub const BOUND_POINTS: f64 = 1.0;
const START: f64 = 10e-12; // ramp start in the deck

pub fn arc() -> Arc {
    Arc { cell: CELL.to_string(), pin: PIN.to_string(), output: OUTPUT.to_string(), output_edge: OUTPUT_EDGE }
}

/// The solver's margin holds ngspice's when both have the same sign and lie within the bound.
pub fn judge(solver_margin: f64, ngspice_margin: f64) -> bool {
    let same_sign = solver_margin != 0.0 && ngspice_margin != 0.0 && solver_margin.signum() == ngspice_margin.signum();
    same_sign && (solver_margin - ngspice_margin).abs() <= BOUND_POINTS
}

/// ngspice's figures of one twin: its slowest sensitising side state.
#[derive(Clone, Debug, PartialEq)]
pub struct Reference {
    pub delay: f64,
    pub slew: f64, // real 20-80% time
    pub side: String,
}

// DECK
/// A straight full-swing ramp whose 20-80% time is `physical`.
pub fn ramp_pwl(edge: Edge, physical: f64, vdd: f64) -> String {
    let duration = physical / super::PHYSICAL_BAND;
    let (from, to) = match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    format!("pwl(0 {from} {START:e} {from} {:e} {to})", START + duration)
}

/// One instance per twin and sensitising side state, all on one ramp, each into its own
/// load. Side inputs sit on the rails. Returns the deck and, per measured instance, its twin
/// and side state.
pub fn render_deck(template: &str, models: &Path, corner: &Corner, twins: &[(Lib, &Prepared, PathBuf)], arc: &Arc, physical: f64, load: f64, window: f64) -> Result<(String, Vec<(Lib, usize)>)> {
    let mut includes = String::new();
    let mut instances = String::new();
    let mut runs = String::new();
    let mut measured = Vec::new();
    let mut input_edge = None;

    for (lib, prepared, netlist) in twins {
        writeln!(includes, ".include \"{}\"", netlist.display())?;
        let sense = prepared.truth(&arc.output)?.sense(&arc.pin)?;
        let edge = characterise::input_edge_for(sense, arc.output_edge)?;
        if input_edge.is_some_and(|e| e != edge) {
            bail!("{arc}: the twins need opposite input edges");
        }
        input_edge = Some(edge);
        let bit = prepared.pin_bit(&arc.pin)?;

        for state in prepared.side_states(&arc.pin, &arc.output)? {
            let number = measured.len();
            let out = format!("out_{number}");
            let mut ports = Vec::new();
            for port in &prepared.cell.ports {
                let node = if crate::solver::RAILS.contains(&port.as_str()) {
                    port.clone()
                } else if *port == arc.pin {
                    "ramp".to_string()
                } else if *port == arc.output {
                    out.clone()
                } else if let Ok(position) = prepared.pin_bit(port) {
                    if position == bit {
                        bail!("{}: pin {port} stands twice", prepared.cell.name);
                    }
                    if state >> position & 1 == 1 { "VPWR".to_string() } else { "VGND".to_string() }
                } else {
                    format!("open_{number}_{}", port.to_lowercase())
                };
                ports.push(node);
            }
            writeln!(instances, "x{}_{number} {} {}", lib.name(), ports.join(" "), prepared.cell.name)?;
            writeln!(instances, "cl_{number} {out} 0 {load:e}")?;

            let thresholds = &prepared.thresholds;
            let vdd = corner.vdd;
            let (input_level, input_direction) = match edge {
                Edge::Rise => (thresholds.input_rise, "rise"),
                Edge::Fall => (thresholds.input_fall, "fall"),
            };
            let (output_level, direction) = match arc.output_edge {
                Edge::Rise => (thresholds.output_rise, "rise"),
                Edge::Fall => (thresholds.output_fall, "fall"),
            };
            writeln!(runs, "meas tran tin_{number} when v(ramp)={:e} {input_direction}=1", input_level / 100.0 * vdd)?;
            writeln!(runs, "meas tran tout_{number} when v({out})={:e} {direction}=1", output_level / 100.0 * vdd)?;
            writeln!(runs, "meas tran t20_{number} when v({out})={:e} {direction}=1", 0.2 * vdd)?;
            writeln!(runs, "meas tran t80_{number} when v({out})={:e} {direction}=1", 0.8 * vdd)?;
            writeln!(runs, "echo TWIN {number} $&tin_{number} $&tout_{number} $&t20_{number} $&t80_{number}")?;
            measured.push((*lib, state));
        }
    }
    let edge = input_edge.context("no twins to simulate")?;
    writeln!(instances, "vramp ramp 0 {}", ramp_pwl(edge, physical, corner.vdd))?;
    let stop = START + physical / super::PHYSICAL_BAND + window;
    let runs = format!("tran 0.1p {stop:e} 0 0.5p\n{runs}rusage time");

    let cell = twins.first().map(|(_, prepared, _)| super::short_name(&prepared.cell.name)).unwrap_or("");
    let deck = crate::checks::verify::fill_corner(&template.replace("{cell}", cell), corner, models, &includes, &instances, &runs);
    Ok((deck, measured))
}

/// Delay and real 20-80% slew of each measured instance from its TWIN line.
pub fn parse_log(log: &str, count: usize, output_edge: Edge) -> Result<Vec<(f64, f64)>> {
    crate::checks::verify::parse_tagged(log, "TWIN", count, 4)?
        .into_iter()
        .map(|values| {
            let [input, output, low, high] = values[..] else { unreachable!() };
            let slew = match output_edge {
                Edge::Rise => high - low,
                Edge::Fall => low - high,
            };
            if !(slew > 0.0) {
                bail!("ngspice gave a 20-80% time of {slew:e} s on a {} output", output_edge.name());
            }
            Ok((output - input, slew))
        })
        .collect()
}

/// The slowest side state of each twin in ngspice's figures, hd first.
pub fn slowest(measured: &[(Lib, usize)], figures: &[(f64, f64)], sides: &dyn Fn(Lib, usize) -> String) -> Result<[Reference; 2]> {
    let pick = |lib: Lib| -> Result<Reference> {
        let mut best: Option<(usize, f64, f64)> = None;
        for ((twin, state), &(delay, slew)) in measured.iter().zip(figures) {
            if *twin == lib && best.is_none_or(|(_, slowest, _)| delay > slowest) {
                best = Some((*state, delay, slew));
            }
        }
        let (state, delay, slew) = best.with_context(|| format!("ngspice measured no side state of {}", lib.name()))?;
        Ok(Reference { delay, slew, side: sides(lib, state) })
    };
    Ok([pick(Lib::Hd)?, pick(Lib::Hdll)?])
}

// RUN
#[derive(Clone, Debug)]
pub struct CornerCheck {
    pub flavour: Flavour,
    pub corner: String,
    pub solver: [Solved; 2],
    pub ngspice: [Reference; 2],
    pub solver_margin: f64,
    pub ngspice_margin: f64,
    pub seconds: f64,
}

impl CornerCheck {
    pub fn passed(&self) -> bool {
        judge(self.solver_margin, self.ngspice_margin)
    }
}

/// ngspice's figures for both twins of one arc at one corner, on the netlists of the paths'
/// flavour.
pub fn reference_twins(paths: &Paths, kit: &Kit, corner: &Corner, prepared: &[Prepared; 2], arc: &Arc, physical: f64, load: f64, window: f64) -> Result<[Reference; 2]> {
    let template_path = paths.root.join(TEMPLATE_PATH);
    let template = fs::read_to_string(&template_path).with_context(|| format!("missing {}", template_path.display()))?;
    let mut twins = Vec::new();
    for (lib, cell) in LIBS.iter().zip(prepared) {
        let path = paths.netlists(*lib).join(format!("{}.spice", cell.cell.name));
        let path = fs::canonicalize(&path).with_context(|| format!("missing netlist {}", path.display()))?;
        twins.push((*lib, cell, path));
    }
    let (deck, measured) = render_deck(&template, &kit.model_lib(), corner, &twins, arc, physical, load, window)?;

    let folder = paths.build.join("runs").join(format!("compare_check_{}_{}_{}_{}", paths.flavour.name(), arc.cell, corner.name, std::process::id()));
    if folder.exists() {
        fs::remove_dir_all(&folder)?;
    }
    fs::create_dir_all(&folder)?;
    let log = sweep::run_ngspice(&folder, &deck)?;
    sweep::check_temperatures(&log, &[corner.temp]).with_context(|| format!("in {}", folder.join("ngspice.log").display()))?;
    let figures = parse_log(&log, measured.len(), arc.output_edge).with_context(|| format!("in {}", folder.join("ngspice.log").display()))?;
    let sides = |lib: Lib, state: usize| {
        let cell = &prepared[LIBS.iter().position(|l| *l == lib).unwrap_or(0)];
        characterise::side_state_text(&cell.inputs, &arc.pin, state)
    };
    let references = slowest(&measured, &figures, &sides)?;
    fs::remove_dir_all(&folder).ok();
    Ok(references)
}

pub fn corner_check(paths: &Paths, kit: &Kit, corner: &Corner, arc: &Arc, physical: f64, load: f64, say: &(dyn Fn(String) + Sync)) -> Result<CornerCheck> {
    let started = std::time::Instant::now();
    let mut prepared = Vec::new();
    let mut solver = Vec::new();
    for lib in LIBS {
        let session = Session::new(kit.clone(), lib, corner.clone(), paths.clone())?;
        let cell = session.prepare(&arc.cell, &mut |line| say(line))?;
        let solved = super::solve_cell(&cell, physical, load)?
            .into_iter()
            .find(|(solved_arc, _)| solved_arc == arc)
            .with_context(|| format!("{} has no arc {arc}", cell.cell.name))?;
        solver.push(solved.1);
        prepared.push(cell);
    }
    let prepared: [Prepared; 2] = prepared.try_into().map_err(|_| anyhow::anyhow!("two twins expected"))?;
    let solver: [Solved; 2] = solver.try_into().map_err(|_| anyhow::anyhow!("two twins expected"))?;

    let window = 4.0 * solver.iter().map(|s| s.delay.abs() + s.slew).fold(0.0, f64::max) + 50e-12;
    let ngspice = reference_twins(paths, kit, corner, &prepared, arc, physical, load, window)?;
    Ok(CornerCheck {
        flavour: paths.flavour,
        corner: corner.name.clone(),
        solver_margin: super::margin_percent(solver[0].delay, solver[1].delay)?,
        ngspice_margin: super::margin_percent(ngspice[0].delay, ngspice[1].delay)?,
        solver,
        ngspice,
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// The second source at both corners on the netlists of both flavours, the extracted first,
/// one ngspice process each, side by side.
pub fn run(paths: &Paths, kit: &Kit, physical: f64, load: f64, say: &(dyn Fn(String) + Sync)) -> Result<Vec<CornerCheck>> {
    let corners = CORNERS.iter().map(|name| Corner::parse(name)).collect::<Result<Vec<_>>>()?;
    let arc = arc();
    let flavours = [Flavour::Extracted, Flavour::Plain].map(|flavour| paths.clone().with_flavour(flavour));
    for flavoured in &flavours {
        for lib in LIBS {
            crate::chapter::fit::sweep_corners(flavoured, kit, lib, &corners, &[lib.full_cell(CELL)], say)?;
        }
    }
    let jobs: Vec<(&Paths, &Corner)> = flavours.iter().flat_map(|flavoured| corners.iter().map(move |corner| (flavoured, corner))).collect();
    jobs.par_iter().map(|(flavoured, corner)| corner_check(flavoured, kit, corner, &arc, physical, load, say)).collect()
}

pub fn report(checks: &[CornerCheck], physical: f64, load: f64, command: &str, date: &str) -> Result<String> {
    let arc = arc();
    let mut text = String::new();
    writeln!(text, "# Twin margin against ngspice\n")?;
    writeln!(
        text,
        "Both twins of {arc} were solved by the solver and by ngspice on the extracted netlists, which decide the verdicts, \
         and on the plain ones, at one physical \
         input edge of {:.0} ps from 20% to 80% and a load of {:.1} fF, each at its slowest sensitising side state. \
         The margin is (hdll - hd) / hd. The solver's margin must have the sign of ngspice's and lie within \
         {BOUND_POINTS} percentage point of it, on both flavours.\n",
        physical * 1e12,
        load * 1e15
    )?;
    writeln!(text, "Run: `{command}`, {date}.\n")?;
    writeln!(text, "| flavour | corner | hd solver (ps) | hdll solver (ps) | solver margin (%) | hd ngspice (ps) | hdll ngspice (ps) | ngspice margin (%) | difference (points) | held |")?;
    writeln!(text, "|---|---|---:|---:|---:|---:|---:|---:|---:|---|")?;
    for check in checks {
        writeln!(
            text,
            "| {} | {} | {:.2} | {:.2} | {:+.2} | {:.2} | {:.2} | {:+.2} | {:.2} | {} |",
            check.flavour.name(),
            check.corner,
            check.solver[0].delay * 1e12,
            check.solver[1].delay * 1e12,
            check.solver_margin,
            check.ngspice[0].delay * 1e12,
            check.ngspice[1].delay * 1e12,
            check.ngspice_margin,
            (check.solver_margin - check.ngspice_margin).abs(),
            if check.passed() { "yes" } else { "no" }
        )?;
    }
    writeln!(text, "\n| flavour | corner | twin | side state (solver) | side state (ngspice) | index slew (ps) | solver 20-80% out (ps) | ngspice 20-80% out (ps) |")?;
    writeln!(text, "|---|---|---|---|---|---:|---:|---:|")?;
    for check in checks {
        for (index, lib) in LIBS.iter().enumerate() {
            writeln!(
                text,
                "| {} | {} | {} | {} | {} | {:.1} | {:.2} | {:.2} |",
                check.flavour.name(),
                check.corner,
                lib.name(),
                check.solver[index].side,
                check.ngspice[index].side,
                check.solver[index].index_slew * 1e12,
                check.solver[index].slew * 1e12,
                check.ngspice[index].slew * 1e12
            )?;
        }
    }
    Ok(text)
}
