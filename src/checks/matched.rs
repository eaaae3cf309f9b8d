use anyhow::{Context, Result, bail};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::checks::verify::{self, fill_template, parse_tagged, pwl_text};
use crate::solver::RAILS;
use crate::solver::characterise::{Prepared, Session};
use crate::solver::matched::{MATCH_SLEW, copy_load};
use crate::solver::measure::Edge;
use crate::solver::Waveform;

pub const TEMPLATE_PATH: &str = "decks/pin_matched.sp";
/// The two capacitors, as shares of four times the written figure.
pub const BRACKET: (f64, f64) = (0.9, 1.1);
const CONNECTED: f64 = 1e-3;
/// simulated time after the driver's input edge ends: this many of the solver's delays and a margin
const WINDOW_DELAYS: f64 = 4.0;
const WINDOW_AFTER: f64 = 100e-12;
const MAX_STEP: f64 = 2e-12;
/// log tags of the delay into the real pins, the lower and the higher capacitor
const TAGS: [&str; 3] = ["MATCHREAL", "MATCHLOW", "MATCHHIGH"];
const OPEN: f64 = 1e12;

/// One pin, side state and edge of the pin: the written figure and ngspice's.
#[derive(Clone, Debug)]
pub struct MatchedCase {
    pub cell: String,
    pub pin: String,
    pub side_state: usize,
    pub side: String,
    pub edge: Edge,
    /// copies of the pin on the driver
    pub copies: usize,
    /// the solver's delay of the driver into the copies, which sizes ngspice's window (seconds)
    pub solver_delay: f64,
    /// the Liberty's rise_capacitance or fall_capacitance, farads
    pub written: f64,
    /// ngspice's delay-matched capacitance of one copy, farads
    pub reference: Option<f64>,
}

/// The capacitor at which the delay is `target`, on the line through (c1, d1) and (c2, d2).
pub fn interpolate(c1: f64, d1: f64, c2: f64, d2: f64, target: f64) -> Result<f64> {
    if ![c1, d1, c2, d2, target].iter().all(|v| v.is_finite()) {
        bail!("a delay or capacitor of the match is not finite");
    }
    if c2 <= c1 || d2 <= d1 {
        bail!("the driver's delay must grow with the capacitor ({c1:e} F: {d1:e} s, {c2:e} F: {d2:e} s)");
    }
    let c = c1 + (target - d1) * (c2 - c1) / (d2 - d1);
    if c <= 0.0 {
        bail!("the matched capacitor {c:e} F is not positive");
    }
    Ok(c)
}

fn node(prefix: &str, cell: usize, copy: usize, port: &str) -> String {
    format!("{prefix}{cell}_{copy}_{}", port.to_lowercase())
}

/// The deck of the cases of `cells`: the driver, the copies of each cell and a capacitor on the
/// driver's output. Each copy's inputs reach the driver's output and a side-level source through
/// 1 mΩ or 1 TΩ, set by `alter` for each run, so that only the pin under test hangs on the driver.
pub fn render_deck(template: &str, session: &Session, driver: &Prepared, cells: &[&Prepared], netlists: &[PathBuf], cases: &[MatchedCase]) -> Result<String> {
    let vdd = session.corner.vdd;
    let mut includes = String::new();
    for path in netlists {
        writeln!(includes, ".include \"{}\"", path.display())?;
    }
    let mut instances = String::new();
    let ports = |cell: &Prepared, net: &dyn Fn(&str) -> String| -> Vec<String> {
        cell.cell.ports.iter().map(|p| if RAILS.contains(&p.as_str()) { p.clone() } else { net(p) }).collect()
    };
    let (driver_in, driver_out) = (&driver.inputs[0], &driver.outputs[0]);
    let driver_ports = ports(driver, &|p| if p == driver_in { "min".to_string() } else if p == driver_out { "md".to_string() } else { format!("mdrv_{}", p.to_lowercase()) });
    writeln!(instances, "vmin min 0 pwl(0 0 1 0)")?;
    writeln!(instances, "xmdrv {} {}", driver_ports.join(" "), driver.cell.name)?;
    writeln!(instances, "cmatch md 0 1e-18")?;
    let count = |name: &str| cases.iter().filter(|c| c.cell == name).map(|c| c.copies).max().unwrap_or(0);
    for (index, cell) in cells.iter().enumerate() {
        for input in &cell.inputs {
            writeln!(instances, "vs{index}_{} ms{index}_{} 0 0", input.to_lowercase(), input.to_lowercase())?;
        }
        for copy in 0..count(&cell.cell.name) {
            let names = ports(cell, &|p| node("m", index, copy, p));
            writeln!(instances, "xm{index}_{copy} {} {}", names.join(" "), cell.cell.name)?;
            for input in &cell.inputs {
                let pin = node("m", index, copy, input);
                writeln!(instances, "rd{index}_{copy}_{} md {pin} {OPEN:e}", input.to_lowercase())?;
                writeln!(instances, "rs{index}_{copy}_{} ms{index}_{} {pin} {CONNECTED:e}", input.to_lowercase(), input.to_lowercase())?;
            }
            for output in &cell.outputs {
                writeln!(instances, "cm{index}_{copy}_{} {} 0 1e-18", output.to_lowercase(), node("m", index, copy, output))?;
            }
        }
    }

    let thresholds = &driver.thresholds;
    let mut runs = String::new();
    for (number, case) in cases.iter().enumerate() {
        let index = cells.iter().position(|c| c.cell.name == case.cell).context("matched case of an unknown cell")?;
        let cell = cells[index];
        let bit = cell.pin_bit(&case.pin)?;
        let input_edge = case.edge.opposite();
        let waveform = thresholds.edge(&driver.driver, input_edge, MATCH_SLEW * 1e-9, 10e-12, vdd);
        let end = waveform.span().context("the driver's input does not move")?.1;
        let Waveform::Ramp { duration: straight, .. } = thresholds.ramp(input_edge, MATCH_SLEW * 1e-9, 0.0, vdd) else { unreachable!() };
        let window = end + WINDOW_DELAYS * case.solver_delay + WINDOW_AFTER;
        let max_step = (straight / 50.0).min(MAX_STEP);
        writeln!(runs, "alter @vmin[pwl] = {}", pwl_text(&waveform))?;
        // each analysis makes a new plot, so each delay is printed as soon as it is measured
        let measure = |runs: &mut String, name: &str, tag: &str| -> Result<()> {
            writeln!(runs, "tran {:e} {window:e} 0 {max_step:e}", max_step / 2.0)?;
            writeln!(
                runs,
                "meas tran {name} trig v(min) val={:e} {}=1 targ v(md) val={:e} {}=1",
                thresholds.delay_level(input_edge, false, vdd),
                input_edge.name(),
                thresholds.delay_level(case.edge, true, vdd),
                case.edge.name()
            )?;
            writeln!(runs, "echo {tag} {number} $&{name}")?;
            Ok(())
        };
        // the real pins on the driver, the side inputs at their levels, the copies' loads
        let load = copy_load(cell, &case.pin)?;
        for copy in 0..case.copies {
            for output in &cell.outputs {
                writeln!(runs, "alter cm{index}_{copy}_{} = {load:e}", output.to_lowercase())?;
            }
        }
        for (position, input) in cell.inputs.iter().enumerate() {
            if position == bit {
                for copy in 0..case.copies {
                    writeln!(runs, "alter rd{index}_{copy}_{} = {CONNECTED:e}", input.to_lowercase())?;
                    writeln!(runs, "alter rs{index}_{copy}_{} = {OPEN:e}", input.to_lowercase())?;
                }
            } else {
                let level = if case.side_state >> position & 1 == 1 { vdd } else { 0.0 };
                writeln!(runs, "alter vs{index}_{} = {level}", input.to_lowercase())?;
            }
        }
        measure(&mut runs, "dreal", TAGS[0])?;
        for copy in 0..case.copies {
            writeln!(runs, "alter rd{index}_{copy}_{} = {OPEN:e}", cell.inputs[bit].to_lowercase())?;
            writeln!(runs, "alter rs{index}_{copy}_{} = {CONNECTED:e}", cell.inputs[bit].to_lowercase())?;
        }
        for input in &cell.inputs {
            writeln!(runs, "alter vs{index}_{} = 0", input.to_lowercase())?;
        }
        // the driver alone into the two capacitors
        for (name, share, tag) in [("dlow", BRACKET.0, TAGS[1]), ("dhigh", BRACKET.1, TAGS[2])] {
            writeln!(runs, "alter cmatch = {:e}", share * case.copies as f64 * case.written)?;
            measure(&mut runs, name, tag)?;
        }
        writeln!(runs, "alter cmatch = 1e-18")?;
    }
    Ok(fill_template(template, session, &includes, &instances, &runs))
}

/// The three delays of every case: the real pins, the lower and the higher capacitor; a
/// missing or garbled line fails.
pub fn parse_log(log: &str, count: usize) -> Result<Vec<Vec<f64>>> {
    let mut columns = Vec::new();
    for tag in TAGS {
        columns.push(parse_tagged(log, tag, count, 1)?);
    }
    Ok((0..count).map(|i| columns.iter().map(|c| c[i][0]).collect()).collect())
}

/// ngspice's delay-matched capacitance of one copy from a case's three delays.
pub fn reference(case: &MatchedCase, delays: &[f64]) -> Result<f64> {
    let [real, low, high] = delays[..] else { bail!("a matched result needs three delays") };
    let all = case.copies as f64 * case.written;
    Ok(interpolate(BRACKET.0 * all, low, BRACKET.1 * all, high, real).with_context(|| format!("{} {} {}", case.cell, case.pin, case.edge.name()))?
        / case.copies as f64)
}

/// Runs the cases of each cell in an ngspice process of its own under `folder` (a deck's every
/// transient solves all of its copies) and fills in ngspice's figures.
pub fn run(session: &Session, template: &str, driver: &Prepared, cells: &[&Prepared], netlists: &[PathBuf], folder: &Path, cases: &mut [MatchedCase]) -> Result<()> {
    for cell in cells {
        let indices: Vec<usize> = (0..cases.len()).filter(|&i| cases[i].cell == cell.cell.name).collect();
        if indices.is_empty() {
            continue;
        }
        let mut group: Vec<MatchedCase> = indices.iter().map(|&i| cases[i].clone()).collect();
        let deck = render_deck(template, session, driver, &[*cell], netlists, &group)?;
        let cell_folder = folder.join(&cell.cell.name);
        std::fs::create_dir_all(&cell_folder)?;
        let log = verify::simulate_deck(session, &cell_folder, &deck, 3 * group.len()).with_context(|| format!("delay-matched deck of {}", cell.cell.name))?;
        let results = parse_log(&log, group.len())?;
        for (case, delays) in group.iter_mut().zip(results) {
            case.reference = Some(reference(case, &delays)?);
        }
        for (&i, case) in indices.iter().zip(group) {
            cases[i] = case;
        }
    }
    if let Some(case) = cases.iter().find(|c| c.reference.is_none()) {
        bail!("{} {}: a delay-matched case of a cell not in the run", case.cell, case.pin);
    }
    Ok(())
}

/// The largest of ngspice's figures over the side states of one pin and edge.
pub fn largest(cases: &[&MatchedCase]) -> Result<f64> {
    let mut largest: Option<f64> = None;
    for case in cases {
        let value = case.reference.with_context(|| format!("{} {}: no ngspice matched capacitance", case.cell, case.pin))?;
        largest = Some(largest.map_or(value, |l| l.max(value)));
    }
    largest.context("no matched case")
}
