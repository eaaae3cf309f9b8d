mod common;


use skreff::cell::netlist::{self, Mosfet, Subckt};
use skreff::chapter::fit::{self, Factor, FactorPoint, SizingPoint};
use skreff::solver::measure::Edge;
use common::{root, scratch_dir, skreff_in};

fn close(got: f64, want: f64, relative: f64, what: &str) {
    assert!((got - want).abs() <= relative * want.abs(), "{what}: {got:e} against {want:e}");
}

// LEAST SQUARES
#[test]
fn least_squares_recovers_known_coefficients() {
    let (intrinsic, resistance, slope) = (0.0123, 4.56, 0.317);
    let mut points = Vec::new();
    for &slew in &[0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5] {
        for &load in &[0.0005, 0.0012, 0.003, 0.0071, 0.017, 0.04, 0.095] {
            points.push((slew, load, intrinsic + resistance * load + slope * slew));
        }
    }
    let linear = fit::fit_linear(&points).unwrap();
    close(linear.intrinsic, intrinsic, 1e-9, "intrinsic");
    close(linear.resistance, resistance, 1e-9, "resistance");
    close(linear.slope, slope, 1e-9, "slope");
    assert!(linear.residuals.worst_ps.abs() < 1e-6 && linear.residuals.past_bound == 0, "{:?}", linear.residuals);
    close(linear.predict(0.2, 0.01), intrinsic + resistance * 0.01 + slope * 0.2, 1e-12, "prediction");

    let (t0, k) = fit::line(&[1.0, 2.0, 4.0, 6.0, 8.0], &[3.5, 5.25, 8.75, 12.25, 15.75]).unwrap();
    close(t0, 1.75, 1e-9, "intercept");
    close(k, 1.75, 1e-9, "slope");
}

#[test]
fn least_squares_refuses_bad_data() {
    let rows = vec![vec![1.0, 0.0], vec![1.0, 1.0], vec![1.0, 2.0]];
    let error = |rows: &[Vec<f64>], values: &[f64]| format!("{:#}", fit::least_squares(rows, values).unwrap_err());
    assert!(error(&rows, &[1.0, f64::NAN, 2.0]).contains("not finite"));
    assert!(error(&rows, &[1.0, 2.0]).contains("rows"));
    assert!(error(&rows[..1], &[1.0]).contains("rows"));
    assert!(error(&[vec![1.0, 2.0], vec![2.0, 4.0], vec![3.0, 6.0]], &[1.0, 2.0, 3.0]).contains("linearly dependent"));
    assert!(error(&[vec![1.0, 0.0], vec![1.0, 0.0]], &[1.0, 2.0]).contains("all zero"));
    assert!(fit::fit_linear(&[(0.1, 0.01, 0.05)]).is_err());
}

// RESIDUALS
#[test]
fn residual_just_past_its_bound_is_reported() {
    let reference = [100e-12, 10e-12];
    // 5% of 100 ps is 5 ps; 2 ps is the larger allowance at 10 ps
    for (model, past) in [([105.01e-12, 10e-12], 1), ([104.99e-12, 10e-12], 0), ([100e-12, 12.01e-12], 1), ([100e-12, 11.99e-12], 0)] {
        let residuals = fit::summarise_residuals(&model, &reference).unwrap();
        assert_eq!(residuals.past_bound, past, "{model:?}: {residuals:?}");
    }
}

#[test]
fn worst_residual_picked_in_both_orders() {
    let reference = [100e-12, 100e-12, 100e-12];
    for model in [[103e-12, 96e-12, 100e-12], [100e-12, 96e-12, 103e-12]] {
        let residuals = fit::summarise_residuals(&model, &reference).unwrap();
        close(residuals.worst_ps, -4.0, 1e-9, "worst");
        close(residuals.median_ps, 3.0, 1e-9, "median");
    }
    assert!(fit::summarise_residuals(&[1e-12, f64::NAN], &[1e-12, 1e-12]).is_err());
    assert!(fit::summarise_residuals(&[], &[]).is_err());
    assert!(fit::summarise_residuals(&[1e-12], &[1e-12, 2e-12]).is_err());
}

// OFF-GRID CHECK
/// Delays on a 3x3 grid whose corners all differ, with a residual surface that is smooth.
fn grid() -> (Vec<f64>, Vec<f64>) {
    (vec![0.01, 0.1, 0.5], vec![0.001, 0.01, 0.05])
}

#[test]
fn off_grid_bound_takes_the_neighbours_in_both_axes() {
    let (slews, loads) = grid();
    let residuals = [0.001, -0.002, 0.003, -0.004, 0.005, -0.006, 0.007, -0.008, 0.009];
    // last interval of both axes: points (1,1), (1,2), (2,1), (2,2)
    let bound = fit::off_grid_bound(&slews, &loads, &residuals, 0.3, 0.02, 0.2).unwrap();
    close(bound, 0.009 + 0.05 * 0.2, 1e-12, "last interval");
    // first interval of both: (0,0), (0,1), (1,0), (1,1), and a delay where 2 ps is larger
    let bound = fit::off_grid_bound(&slews, &loads, &residuals, 0.05, 0.005, 0.01).unwrap();
    close(bound, 0.005 + 0.002, 1e-12, "first interval");
    // slews in the first interval, loads in the last
    let bound = fit::off_grid_bound(&slews, &loads, &residuals, 0.05, 0.02, 0.2).unwrap();
    close(bound, 0.006 + 0.01, 1e-12, "mixed");

    assert!(fit::off_grid_bound(&slews, &loads, &residuals, 0.1, 0.02, 0.2).is_err(), "on a grid line");
    assert!(fit::off_grid_bound(&slews, &loads, &residuals, 0.6, 0.02, 0.2).is_err(), "outside");
    assert!(fit::off_grid_bound(&slews, &loads, &residuals[..8], 0.3, 0.02, 0.2).is_err(), "short");
}

#[test]
fn off_grid_check_catches_a_doubled_resistance() {
    // a delay surface that the plane misses by a smooth bow
    let truth = |slew: f64, load: f64| 0.01 + 5.0 * load + 0.3 * slew + 0.2 * slew * slew;
    let slews = vec![0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5];
    let loads = vec![0.0005, 0.0012, 0.003, 0.0071, 0.017, 0.04, 0.095];
    let mut points = Vec::new();
    for &s in &slews {
        for &l in &loads {
            points.push((s, l, truth(s, l)));
        }
    }
    let linear = fit::fit_linear(&points).unwrap();
    let (slew, load) = fit::off_grid_point(&slews, &loads).unwrap();
    let solver = truth(slew, load);
    let bound = fit::off_grid_bound(&slews, &loads, &linear.residual_values, slew, load, solver).unwrap();
    assert!((linear.predict(slew, load) - solver).abs() <= bound);
    let doubled = fit::Linear { resistance: 2.0 * linear.resistance, ..linear.clone() };
    assert!((doubled.predict(slew, load) - solver).abs() > bound, "a doubled resistance passes");
    let swapped = linear.intrinsic + linear.resistance * slew + linear.slope * load;
    assert!((swapped - solver).abs() > bound, "swapped axes pass");
}

// DEVICE DRIVE
#[test]
fn gamma_from_two_saturation_currents() {
    // pfet 134.08 µA at 1.00 µm, nfet 295.28 µA at 0.65 µm, 1.8 V
    let pfet = fit::effective_resistance(1.8, 134.08e-6).unwrap() * 1.0;
    let nfet = fit::effective_resistance(1.8, 295.28e-6).unwrap() * 0.65;
    close(pfet, 13424.82, 1e-6, "pfet Reff·W");
    close(nfet, 3962.31, 1e-5, "nfet Reff·W");
    close(fit::gamma(pfet, nfet).unwrap(), 3.38813, 1e-5, "gamma");
    // a swap gives its inverse
    close(fit::gamma(nfet, pfet).unwrap(), 1.0 / 3.38813, 1e-5, "swapped");
    assert!(fit::gamma(0.0, nfet).is_err());
    assert!(fit::gamma(f64::NAN, nfet).is_err());
    assert!(fit::effective_resistance(1.8, 0.0).is_err());
    assert!(fit::effective_resistance(1.8, f64::NAN).is_err());
}

fn device(name: &str, drain: &str, gate: &str, source: &str, model: &str, w: f64, m: f64) -> Mosfet {
    let text = format!(".subckt one D G S B\n{name} {drain} {gate} {source} B {model} w={w} l=0.15 m={m}\n.ends\n");
    let mut cell = netlist::parse_library(&text, "test").unwrap().remove(0);
    let mut device = cell.devices.remove(0);
    device.drain = drain.to_string();
    device.gate = gate.to_string();
    device.source = source.to_string();
    device
}

/// A two-input NAND: two series nfets, two parallel pfets.
fn nand() -> Subckt {
    let n = "sky130_fd_pr__nfet_01v8";
    let p = "sky130_fd_pr__pfet_01v8_hvt";
    Subckt {
        name: "nand".to_string(),
        ports: ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|s| s.to_string()).collect(),
        devices: vec![
            device("X0", "Y", "A", "MID", n, 0.65, 1.0),
            device("X1", "MID", "B", "VGND", n, 0.65, 2.0),
            device("X2", "Y", "A", "VPWR", p, 1.0, 1.0),
            device("X3", "VPWR", "B", "Y", p, 1.0, 1.0),
        ],
        capacitors: Vec::new(),
    }
}

#[test]
fn stack_resistance_in_series_and_parallel() {
    let cell = nand();
    let ohms = |d: &Mosfet| -> anyhow::Result<f64> { Ok(if d.name == "X1" { 3000.0 / d.m } else { 1000.0 / d.m }) };
    // both inputs high: X0 and X1 (m=2) in series
    close(fit::stack_resistance(&cell, 0b11, "Y", Edge::Fall, &ohms).unwrap(), 1000.0 + 1500.0, 1e-12, "series");
    // both low: two pfets in parallel
    close(fit::stack_resistance(&cell, 0b00, "Y", Edge::Rise, &ohms).unwrap(), 500.0, 1e-12, "parallel");
    // one low: one pfet
    close(fit::stack_resistance(&cell, 0b01, "Y", Edge::Rise, &ohms).unwrap(), 1000.0, 1e-12, "single");

    // no stack to the output
    let error = format!("{:#}", fit::stack_resistance(&cell, 0b01, "Y", Edge::Fall, &ohms).unwrap_err());
    assert!(error.contains("no conducting nfet stack from Y to VGND"), "{error}");
    let error = format!("{:#}", fit::stack_resistance(&cell, 0b11, "Y", Edge::Rise, &ohms).unwrap_err());
    assert!(error.contains("no conducting pfet stack"), "{error}");

    // a gate driven inside the cell, and a device without a resistance
    let mut inner = nand();
    inner.devices[1].gate = "MID".to_string();
    let error = format!("{:#}", fit::stack_resistance(&inner, 0b11, "Y", Edge::Fall, &ohms).unwrap_err());
    assert!(error.contains("driven inside the cell"), "{error}");
    let missing = |_: &Mosfet| -> anyhow::Result<f64> { anyhow::bail!("no drive figure for this device") };
    assert!(fit::stack_resistance(&cell, 0b11, "Y", Edge::Fall, &missing).is_err());
    let broken = |_: &Mosfet| -> anyhow::Result<f64> { Ok(f64::NAN) };
    assert!(fit::stack_resistance(&cell, 0b11, "Y", Edge::Fall, &broken).is_err());
}

#[test]
fn width_ratio_counts_multipliers() {
    close(fit::width_ratio(&nand()).unwrap(), 1.0 / ((0.65 + 1.3) / 2.0), 1e-12, "x");
    let mut nfets_only = nand();
    nfets_only.devices.truncate(2);
    assert!(fit::width_ratio(&nfets_only).is_err());
}

// THE 0.7 FACTOR
#[test]
fn matched_slew_meets_its_fixed_point() {
    let slew = fit::matched_slew(&|s| Ok(30e-12 + 0.4 * s), 10e-12).unwrap();
    close(slew, 50e-12, 2e-3, "fixed point");
    assert!(fit::matched_slew(&|s| Ok(1e-12 + 1.5 * s), 10e-12).is_err(), "a diverging map");
    assert!(fit::matched_slew(&|_| Ok(f64::NAN), 10e-12).is_err());
    assert!(fit::matched_slew(&|_| anyhow::bail!("solver failed"), 10e-12).is_err());
}

#[test]
fn factor_from_synthetic_delays() {
    let reff = 6e3;
    let points: Vec<FactorPoint> = [2e-15, 4e-15, 8e-15, 12e-15, 16e-15]
        .iter()
        .map(|&load| FactorPoint { load, step_delay: 3e-12 + 0.5 * reff * load, ramp_slew: 0.0, ramp_delay: 5e-12 + 0.7 * reff * load })
        .collect();
    let factor: Factor = fit::factor_from(Edge::Fall, reff, 0.6e-15, points).unwrap();
    close(factor.step.1, 0.5, 1e-9, "k step");
    close(factor.ramp.1, 0.7, 1e-9, "k ramp");
    close(factor.ramp_increase(), 40.0, 1e-9, "increase");
    let (step, _) = factor.plain_ratios()[0];
    close(step, (3e-12 + 0.5 * reff * 2e-15) / (reff * 2.6e-15), 1e-12, "tpd over Reff (CL + CD)");
}

// SIZING
#[test]
fn sizing_ratios_and_widths() {
    assert_eq!(fit::sizing_ratios(1.8).unwrap(), vec![1.0, 1.25, 1.5, 1.8]);
    assert_eq!(fit::sizing_ratios(1.6).unwrap(), vec![1.0, 1.25, 1.6]);
    assert!(fit::sizing_ratios(0.9).is_err());
    assert!(fit::sizing_ratios(f64::NAN).is_err());
    close(fit::pfet_width(1.25, 0.65), 0.81, 1e-12, "width on the grid");
}

#[test]
fn least_delay_picked_in_both_orders() {
    assert_eq!(fit::least_delay(&[60.0, 55.0, 58.0]).unwrap(), 1);
    assert_eq!(fit::least_delay(&[58.0, 55.0, 60.0]).unwrap(), 1);
    assert_eq!(fit::least_delay(&[55.0, 58.0, 60.0]).unwrap(), 0);
    assert_eq!(fit::least_delay(&[60.0, 58.0, 55.0]).unwrap(), 2);
    assert!(fit::least_delay(&[]).is_err());
    assert!(fit::least_delay(&[60.0, f64::NAN]).is_err());

    let points = [(1.0, 59.7), (2.0, 55.7), (3.4, 58.5)]
        .iter()
        .map(|&(x, d)| SizingPoint { x, pfet_width: x * 0.65, pair_delay: d * 1e-12 })
        .collect();
    let sizing = fit::Sizing::from_points(0.65, points).unwrap();
    let (over_one, over_gamma) = sizing.gains();
    close(over_one, (1.0 - 55.7 / 59.7) * 100.0, 1e-9, "gain over x = 1");
    close(over_gamma, (1.0 - 55.7 / 58.5) * 100.0, 1e-9, "gain over x = gamma");
}

#[test]
fn pair_netlist_needs_its_width() {
    for lib in ["hd", "hdll"] {
        let path = root().join(fit::SIZING_TEMPLATE.replace("LIB", lib));
        let template = std::fs::read_to_string(&path).unwrap();
        let pair = fit::pair_netlist(&template, 1.3).unwrap();
        assert_eq!(pair.devices.len(), 8);
        assert_eq!(pair.inputs(), vec!["IN".to_string()]);
        assert!(pair.devices.iter().filter(|d| d.name.starts_with("XP")).all(|d| d.key.w == 1.3));
    }
    assert!(fit::pair_netlist(".subckt p IN OUT VGND VNB VPB VPWR\n.ends\n", 1.3).is_err());
}

// COMMAND

/// inv_1 alone at one corner, every cross-check against ngspice included.
#[test]
fn fit_of_inv_1_meets_its_cross_checks() {
    let build = scratch_dir("fit_inv_1");
    let reports = build.join("reports");
    let output = skreff_in(&build, &["fit", "hd", "--corner", "tt_027C_1v80", "--cells", "inv_1", "--reports", reports.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");

    let report = std::fs::read_to_string(reports.join("fit_hd.md")).unwrap();
    for section in ["## Device drive", "## Sizing the pfet", "## The 0.7 factor", "## Cells", "## Arc drive and the linear delay model", "## Cross-checks against ngspice"] {
        assert!(report.contains(section), "no {section}");
    }
    let checks: Vec<&str> = report.lines().filter(|l| l.starts_with("| tt_027C_1v80 |") && (l.ends_with("| yes |") || l.ends_with("| no |"))).collect();
    assert!(checks.iter().any(|l| l.contains("IDSAT of nfet_01v8_w0.65_l0.15")));
    assert!(checks.iter().any(|l| l.contains("step, output fall")));
    assert!(checks.iter().any(|l| l.contains("CD of inv_1")));
    assert!(checks.iter().all(|l| l.ends_with("| yes |")), "{checks:#?}");

    let csv = std::fs::read_to_string(fit::csv_path(&build, "hd", "tt_027C_1v80")).unwrap();
    let gamma = fit::parse_csv_gamma(&csv).unwrap();
    assert!(gamma > 1.0 && gamma < 10.0, "{gamma}");
    std::fs::remove_dir_all(&build).ok();
}

#[test]
fn fit_without_inv_1_fails_clearly() {
    let build = scratch_dir("fit_no_inv");
    let output = skreff_in(&build, &["fit", "hd", "--corner", "tt_027C_1v80", "--cells", "nand2_2", "--reports", build.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("fit needs inv_1"), "{stderr}");

    let output = skreff_in(&build, &["fit", "nokit"]);
    assert_eq!(output.status.code(), Some(1));
    std::fs::remove_dir_all(&build).ok();
}

#[test]
fn largest_side_state_picked_in_both_orders() {
    assert_eq!(fit::largest(vec![(2.0, "A=1"), (3.0, "A=0")]).unwrap(), (3.0, "A=0"));
    assert_eq!(fit::largest(vec![(3.0, "A=0"), (2.0, "A=1")]).unwrap(), (3.0, "A=0"));
    assert_eq!(fit::largest(vec![(3.0, "first"), (3.0, "second")]).unwrap().1, "first");
    assert!(fit::largest::<&str>(vec![]).is_err());
    assert!(fit::largest(vec![(2.0, 'a'), (f64::NAN, 'b')]).is_err());
}
