use anyhow::{Context, Result, bail};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::cell::kit::Lib;
use crate::checks::verify;
use crate::solver::characterise::Session;
use crate::solver::measure::{Driver, SHAPE_BAND};

pub const TEMPLATE_PATH: &str = "decks/driver_waveform.sp";
/// The corner whose inv_1 chain gives the shape.
pub const CORNER: &str = "tt_027C_1v80";
/// inv_1 stages in the chain; the outputs of the two before the last are taken
pub const STAGES: usize = 8;
/// stage whose output rises behind the falling input; the next one's falls
pub const RISING_STAGE: usize = 5;
/// 20-80% time of the chain's input ramp
pub const INPUT_EDGE: f64 = 100e-12;
/// shares of the swing at which the outputs' crossing times are measured
pub const SHARES: [f64; 29] = [
    0.005, 0.01, 0.02, 0.035, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.925,
    0.95, 0.965, 0.98, 0.99, 0.995,
];

/// Where a library's driver waveform is committed.
pub fn path(root: &Path, lib: Lib) -> PathBuf {
    root.join("waveforms").join(format!("driver_{}.txt", lib.name()))
}

/// The committed driver waveform of a library; a missing or garbled file fails.
pub fn read(root: &Path, lib: Lib) -> Result<Driver> {
    let path = path(root, lib);
    let text = fs::read_to_string(&path).with_context(|| format!("missing driver waveform {} (made by `skreff driver`)", path.display()))?;
    Driver::parse(&text).with_context(|| format!("in {}", path.display()))
}

/// Crossing times of one output at SHARES in units of its SHAPE_BAND time, zero at the band's
/// lower end.
pub fn normalise(times: &[f64]) -> Result<Vec<f64>> {
    if times.len() != SHARES.len() {
        bail!("{} crossing times for {} shares", times.len(), SHARES.len());
    }
    if times.iter().any(|t| !t.is_finite()) || times.windows(2).any(|w| w[1] <= w[0]) {
        bail!("the output's crossing times do not rise strictly with its share");
    }
    let at = |share: f64| SHARES.iter().position(|&s| s == share).map(|i| times[i]).context("a band end is not among the shares");
    let (lower, upper) = (at(SHAPE_BAND.0)?, at(SHAPE_BAND.1)?);
    Ok(times.iter().map(|t| (t - lower) / (upper - lower)).collect())
}

/// The driver shape from the crossing times of a rising and of a falling output: the mean of
/// their normalised times at each share, extended to share 0 and 1 by the slope of the two
/// nearest points, and started at time zero.
pub fn shape(rising: &[f64], falling: &[f64]) -> Result<Driver> {
    let (rising, falling) = (normalise(rising)?, normalise(falling)?);
    let mean: Vec<f64> = rising.iter().zip(&falling).map(|(a, b)| (a + b) / 2.0).collect();
    let n = mean.len();
    let first = mean[0] - (mean[1] - mean[0]) / (SHARES[1] - SHARES[0]) * SHARES[0];
    let last = mean[n - 1] + (mean[n - 1] - mean[n - 2]) / (SHARES[n - 1] - SHARES[n - 2]) * (1.0 - SHARES[n - 1]);
    let mut points = vec![(0.0, 0.0)];
    points.extend(mean.iter().zip(SHARES).map(|(t, s)| (t - first, s)));
    points.push((last - first, 1.0));
    Driver::shape(points)
}

/// The chain deck: STAGES inv_1, each output driving the next and three inv_1 whose outputs
/// are unloaded (the last: four), behind a falling ramp; the crossing times of the two outputs.
pub fn render_deck(template: &str, session: &Session, netlist: &Path, cell: &str) -> Result<String> {
    let vdd = session.corner.vdd;
    let mut instances = String::new();
    let mut previous = "in0".to_string();
    for stage in 1..=STAGES {
        let out = format!("n{stage}");
        writeln!(instances, "xu{stage} {previous} VGND VNB VPB VPWR {out} {cell}")?;
        let fanout = if stage == STAGES { 4 } else { 3 };
        for load in 1..=fanout {
            writeln!(instances, "xf{stage}_{load} {out} VGND VNB VPB VPWR f{stage}_{load} {cell}")?;
        }
        previous = out;
    }
    let (start, duration) = (10e-12, INPUT_EDGE / (SHAPE_BAND.1 - SHAPE_BAND.0));
    writeln!(instances, "vin in0 0 pwl(0 {vdd} {start:e} {vdd} {:e} 0)", start + duration)?;

    let mut runs = String::new();
    writeln!(runs, "tran 0.1p 4n 0 0.5p")?;
    let (mut rise, mut fall) = (String::new(), String::new());
    for (k, share) in SHARES.iter().enumerate() {
        writeln!(runs, "meas tran r{k} when v(n{RISING_STAGE})={:e} rise=1", share * vdd)?;
        writeln!(runs, "meas tran f{k} when v(n{})={:e} fall=1", RISING_STAGE + 1, (1.0 - share) * vdd)?;
        write!(rise, " $&r{k}")?;
        write!(fall, " $&f{k}")?;
    }
    writeln!(runs, "echo DRIVERRISE 0{rise}")?;
    writeln!(runs, "echo DRIVERFALL 0{fall}")?;
    let includes = format!(".include \"{}\"", netlist.display());
    Ok(verify::fill_template(template, session, &includes, &instances, &runs))
}

/// The rising and falling crossing times from the deck's log; a missing or garbled line fails.
pub fn parse_log(log: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let rise = verify::parse_tagged(log, "DRIVERRISE", 1, SHARES.len())?.remove(0);
    let fall = verify::parse_tagged(log, "DRIVERFALL", 1, SHARES.len())?.remove(0);
    Ok((rise, fall))
}

/// The file text of a driver shape, with the note of the run that made it.
pub fn render(driver: &Driver, note: &str) -> Result<String> {
    let Driver::Shape(points) = driver else { bail!("a straight ramp has no shape to write") };
    let mut text = String::new();
    for line in note.lines() {
        writeln!(text, "# {line}")?;
    }
    writeln!(text, "# time (in units of the 20-80% time), share of the swing")?;
    for (time, share) in points {
        writeln!(text, "{time:.5}, {share}")?;
    }
    Ok(text)
}

/// The [models] waveform line of a sign-off configuration for a driver shape.
pub fn signoff_line(driver: &Driver) -> Result<String> {
    let Driver::Shape(points) = driver else { bail!("a straight ramp has no shape to write") };
    let pairs: Vec<String> = points.iter().map(|(t, s)| format!("[{t:.5}, {s}]")).collect();
    Ok(format!("waveform = [{}]", pairs.join(", ")))
}

/// Runs the chain of a library in ngspice at CORNER and writes its driver waveform.
pub fn make(session: &Session, say: &mut dyn FnMut(String)) -> Result<PathBuf> {
    if session.corner.name != CORNER {
        bail!("the driver waveform is taken at {CORNER}, not {}", session.corner.name);
    }
    let template_path = session.paths.root.join(TEMPLATE_PATH);
    let template = fs::read_to_string(&template_path).with_context(|| format!("missing deck template {}", template_path.display()))?;
    let cell = session.lib.full_cell("inv_1");
    let (_, _) = session.paths.ensure_netlist(&session.kit, session.lib, "inv_1")?;
    let netlist = session.netlists().join(format!("{cell}.spice"));
    let netlist = fs::canonicalize(&netlist).with_context(|| format!("missing netlist {}", netlist.display()))?;
    let deck = render_deck(&template, session, &netlist, &cell)?;
    let folder = verify::run_folder(session, "driver")?;
    let log = verify::simulate_deck(session, &folder, &deck, 1)?;
    let (rise, fall) = parse_log(&log)?;
    let driver = shape(&rise, &fall)?;
    let note = format!(
        "Generated by `skreff driver --lib {}` on {} from ngspice ({TEMPLATE_PATH}) at {CORNER}: the mean of\n\
         the rising output of stage {RISING_STAGE} and the falling output of stage {} of {STAGES} inv_1, each driving the\n\
         next and three inv_1 with unloaded outputs, behind a falling {:.0} ps 20-80% ramp.",
        session.lib.name(),
        verify::today(),
        RISING_STAGE + 1,
        INPUT_EDGE * 1e12
    );
    let out = path(&session.paths.root, session.lib);
    if let Some(parent) = out.parent() {
        fs::create_dir_all(parent)?;
    }
    crate::files::write_atomic(&out, render(&driver, &note)?.as_bytes())?;
    say(format!("wrote {}", out.display()));
    say(signoff_line(&driver)?);
    Ok(out)
}
