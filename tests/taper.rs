mod common;

use std::path::Path;

use skreff::cell::corner::Corner;
use skreff::cell::kit::{Kit, Lib};
use skreff::cell::netlist::to_spice;
use skreff::chapter::taper::{self, ChainRun, optimum};
use skreff::checks::verify;
use skreff::solver::RAILS;
use skreff::solver::characterise::{Paths, Prepared, Session};
use skreff::solver::measure::Edge;
use common::{root, scratch_dir, skreff_in};

/// The figure rounds to the chapter's at the chapter's number of decimals.
fn rounds_to(value: f64, figure: f64, decimals: i32) -> bool {
    let scale = 10f64.powi(decimals);
    (value * scale).round() == (figure * scale).round()
}

// EXAMPLES
#[test]
fn factor_is_e_without_parasitic_delay() {
    let f = optimum::optimum_factor(0.0).unwrap();
    assert!((f - std::f64::consts::E).abs() < 1e-9, "{f}");
    assert!(rounds_to(f, 2.72, 2) && !rounds_to(f, 2.71, 2) && !rounds_to(f, 2.73, 2), "{f}");
}

#[test]
fn factor_at_p_one_and_one_half() {
    let one = optimum::optimum_factor(1.0).unwrap();
    assert!(rounds_to(one, 3.6, 1) && !rounds_to(one, 3.5, 1) && !rounds_to(one, 3.7, 1), "{one}");
    assert!((one.ln() - 1.0 - 1.0 / one).abs() < 1e-9, "eq 4.30 at {one}");
    let half = optimum::optimum_factor(0.5).unwrap();
    assert!(rounds_to(half, 3.2, 1) && !rounds_to(half, 3.1, 1) && !rounds_to(half, 3.3, 1), "{half}");
}

#[test]
fn factor_is_solved_to_its_tolerance() {
    for p in [0.1, 0.48, 1.0, 3.0, 20.0] {
        let f = optimum::optimum_factor(p).unwrap();
        let (low, high) = (f - optimum::TOLERANCE, f + optimum::TOLERANCE);
        assert!(low.ln() - 1.0 - p / low < 0.0 && high.ln() - 1.0 - p / high > 0.0, "p = {p}: root {f} not bracketed to 1e-9");
    }
}

#[test]
fn negative_or_garbled_parasitic_delay_fails() {
    for p in [-0.1, f64::NAN, f64::INFINITY] {
        assert!(optimum::optimum_factor(p).is_err(), "p = {p}");
    }
}

#[test]
fn example_4_1_four_buffer_inverters_and_23_units() {
    let f = optimum::optimum_factor(1.0).unwrap();
    let count = optimum::stage_count(600.0, f).unwrap();
    let stages = optimum::whole_stages(count).unwrap();
    assert_eq!(stages - 1, 4, "N = {count}");
    let d = optimum::delay(stages as f64, 1.0, optimum::factor(600.0, stages).unwrap());
    assert!(rounds_to(d, 23.0, 0) && !rounds_to(d, 22.0, 0) && !rounds_to(d, 24.0, 0), "{d}");
    let area = optimum::buffer_area(optimum::factor(600.0, stages).unwrap(), stages);
    assert!(rounds_to(area, 230.0, -1) && !rounds_to(area, 240.0, -1), "{area}");
}

#[test]
fn example_4_2_two_buffer_inverters_are_23_percent_slower() {
    let f = optimum::factor(600.0, 3).unwrap();
    assert!(rounds_to(f, 8.4, 1) && !rounds_to(f, 8.5, 1), "{f}");
    let d = optimum::delay(3.0, 1.0, f);
    assert!(rounds_to(d, 28.0, 0) && !rounds_to(d, 29.0, 0), "{d}");
    let four = optimum::delay(5.0, 1.0, optimum::factor(600.0, 5).unwrap());
    let longer = (d / four - 1.0) * 100.0;
    assert!(rounds_to(longer, 23.0, 0) && !rounds_to(longer, 22.0, 0), "{longer}%");
    let area = optimum::buffer_area(f, 3);
    assert!(rounds_to(area, 80.0, -1) && !rounds_to(area, 70.0, -1), "{area}");
}

#[test]
fn example_4_3_area_bound() {
    let (f1, f2, d) = optimum::area_bound_two_stage(1.0, 600.0, 30.0).unwrap();
    assert!(rounds_to(f1, 4.0, 0) && !rounds_to(f1, 3.0, 0), "f1 {f1}");
    assert!(rounds_to(f2, 6.5, 1) && !rounds_to(f2, 6.6, 1), "f2 {f2}");
    assert!(rounds_to(d, 36.6, 1) && !rounds_to(d, 36.5, 1), "d {d}");
    assert!((f1 + f1 * f2 - 30.0).abs() < 1e-6, "area {}", f1 + f1 * f2);
    let (f, equal) = optimum::area_bound_equal(1.0, 600.0, 30.0).unwrap();
    assert!((f - 5.0).abs() < 1e-12 && (equal - 37.0).abs() < 1e-9, "f {f}, d {equal}");
    assert!(d < equal, "the bound's optimum {d} must beat equal factors {equal}");
}

#[test]
fn example_4_4_branching() {
    let (effort, f, second) = optimum::branching(4.0, 4.0, 64.0).unwrap();
    assert_eq!(effort, 1024.0);
    assert_eq!(f, 32.0);
    assert_eq!(second, 8.0);
}

// STAGES
#[test]
fn stage_count_rounds_to_the_nearest() {
    let f = 3.0_f64;
    for (power, want) in [(4.9, 5), (5.1, 5), (4.5 + 1e-6, 5), (4.5 - 1e-6, 4), (0.4, 1)] {
        let x = f.powf(power);
        let count = optimum::stage_count(x, f).unwrap();
        assert_eq!(optimum::whole_stages(count).unwrap(), want, "N = {count}");
    }
}

#[test]
fn load_of_one_or_less_needs_no_buffer() {
    for x in [1.0, 0.5] {
        let error = optimum::stage_count(x, 3.6).unwrap_err().to_string();
        assert!(error.contains("no buffer is needed"), "{error}");
        assert!(taper::predict(x, 0.5, 17e-12).is_err());
    }
    assert!(optimum::stage_count(1.0 + 1e-9, 3.6).unwrap() > 0.0);
}

#[test]
fn sizes_of_five_stages_into_600() {
    assert_eq!(optimum::sizes(600.0, 5).unwrap(), vec![1, 4, 13, 46, 167]);
    assert_eq!(optimum::sizes(600.0, 1).unwrap(), vec![1]);
    assert!(optimum::sizes(600.0, 0).is_err());
}

#[test]
fn prediction_of_a_measured_p() {
    let prediction = taper::predict(600.0, 1.0, 10e-12).unwrap();
    assert_eq!(prediction.stages, 5);
    assert!((prediction.delay - 5.0 * (1.0 + 600f64.powf(0.2)) * 10e-12).abs() < 1e-18, "{}", prediction.delay);
}

// PICKS
fn chain(stages: usize, ngspice: f64, solver: f64) -> ChainRun {
    ChainRun {
        stages,
        factor: 600f64.powf(1.0 / stages as f64),
        sizes: optimum::sizes(600.0, stages).unwrap(),
        predicted: 0.0,
        solver: [solver * 1e-12, solver * 1e-12],
        ngspice: [ngspice * 1e-12, ngspice * 1e-12],
    }
}

#[test]
fn fastest_chain_in_both_orders() {
    let chains = vec![chain(4, 360.0, 361.0), chain(5, 348.0, 349.0)];
    assert_eq!(taper::fastest(&chains, &ChainRun::ngspice_mean).unwrap(), 1);
    let reversed = vec![chain(5, 348.0, 349.0), chain(4, 360.0, 361.0)];
    assert_eq!(taper::fastest(&reversed, &ChainRun::ngspice_mean).unwrap(), 0);
    assert!(taper::fastest(&[], &ChainRun::ngspice_mean).is_err());
}

#[test]
fn nearest_factor_on_a_log_scale_in_both_orders() {
    let mut chains: Vec<ChainRun> = (1..=7).map(|n| chain(n, 1.0, 1.0)).collect();
    for _ in 0..2 {
        assert_eq!(chains[taper::nearest_factor(&chains, 4.0).unwrap()].stages, 5);
        assert_eq!(chains[taper::nearest_factor(&chains, 8.0).unwrap()].stages, 3);
        chains.reverse();
    }
    assert!(taper::nearest_factor(&[], 4.0).is_none());
}

fn setting_run(corner: &str, chains: Vec<ChainRun>) -> taper::SettingRun {
    taper::SettingRun {
        setting: taper::Setting { lib: Lib::Hd, corner: Corner::parse(corner).unwrap() },
        load: 600.0,
        figures: taper::Figures { tau: 17.5e-12, p: 0.5, capacitance: 2e-15, effort_file: "e.csv".into(), liberty_file: "l.lib".into() },
        prediction: taper::predict(600.0, 0.5, 17.5e-12).unwrap(),
        chains,
        solver_seconds: 0.0,
        ngspice_seconds: 0.0,
    }
}

#[test]
fn largest_error_over_settings_and_edges_in_both_orders() {
    let mut falling = chain(4, 400.0, 400.0);
    falling.solver[1] = 404e-12;
    let small = chain(5, 400.0, 402.0);
    let mut runs = vec![setting_run("tt_027C_1v80", vec![small.clone()]), setting_run("tt_125C_1v80", vec![falling.clone()])];
    assert_eq!(taper::largest_error(&runs), Some((1, 0, 1)));
    runs.reverse();
    assert_eq!(taper::largest_error(&runs), Some((0, 0, 1)));
    let mut faster = chain(3, 400.0, 400.0);
    faster.solver[0] = 390e-12;
    assert_eq!(taper::largest_error(&[setting_run("tt_027C_1v80", vec![small, faster])]), Some((0, 1, 0)), "a fast error counts by its size");
    assert_eq!(taper::largest_error(&[]), None);
}

#[test]
fn gate_fails_only_at_tt_027c() {
    let miss = chain(5, 400.0, 421.0);
    let inside = chain(5, 400.0, 419.0);
    assert_eq!(taper::failures(&[setting_run("tt_027C_1v80", vec![miss.clone()])]).len(), 1);
    assert!(taper::failures(&[setting_run("tt_027C_1v80", vec![inside])]).is_empty());
    assert!(taper::failures(&[setting_run("tt_125C_1v80", vec![miss])]).is_empty(), "other corners are reported, not gated");
}

#[test]
fn gate_share_just_inside_and_past() {
    // 5% of 400 ps is 20 ps; 2 ps holds below 40 ps
    assert!(chain(5, 400.0, 419.9).share() <= 1.0);
    assert!(chain(5, 400.0, 420.1).share() > 1.0);
    assert!(chain(5, 400.0, 379.9).share() > 1.0);
    assert!(chain(1, 30.0, 31.9).share() <= 1.0);
    assert!(chain(1, 30.0, 32.1).share() > 1.0);
    let mut uneven = chain(3, 400.0, 400.0);
    uneven.solver[1] = 421e-12;
    assert!(uneven.share() > 1.0, "a miss on the falling input alone must count");
}

// NGSPICE LOG
#[test]
fn garbled_or_missing_ngspice_delay_fails() {
    assert_eq!(taper::parse_delays("TAPER 0 1.5e-10\nTAPER 1 2.5e-10\n", 2).unwrap(), vec![1.5e-10, 2.5e-10]);
    let missing = taper::parse_delays("TAPER 0 1.5e-10\n", 2).unwrap_err().to_string();
    assert!(missing.contains("no result for point 1"), "{missing}");
    assert!(taper::parse_delays("TAPER 0 1.5e-10\nTAPER 1 $&d1\n", 2).is_err());
    assert!(taper::parse_delays("TAPER 0 -1e-12\n", 1).is_err());
}

// LIBERTY
#[test]
fn capacitance_in_the_library_unit() {
    let text = std::fs::read_to_string(root().join("tests/cases/verify/written_capacitance.lib")).unwrap();
    let farads = taper::read_capacitance(&text, "case", "case_nand3", "A").unwrap();
    let written = skreff::liberty::read_capacitance(&text, "case", "case_nand3", "A").unwrap();
    let header = skreff::liberty::read_header(&text, "case").unwrap();
    assert_eq!(farads, written * verify::load_unit_farads(&header).unwrap());
    assert!(taper::read_capacitance(&text, "case", "case_nand3", "Q").is_err());
}

// CHAINS
fn inverter(build: &Path, corner: &str) -> (Session, Prepared) {
    let paths = Paths::new(root(), build.to_path_buf());
    let session = Session::new(Kit::from_env(), Lib::Hd, Corner::parse(corner).unwrap(), paths).unwrap();
    let prepared = session.prepare("inv_1", &mut |_| {}).unwrap();
    (session, prepared)
}

#[test]
fn chain_scales_each_stage_with_device_m() {
    let text = ".subckt inv A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n";
    let cell = skreff::cell::netlist::parse_library(text, "case").unwrap().remove(0);
    let chain = taper::flat_chain(&cell, &[1, 4, 13]).unwrap();
    assert_eq!(chain.devices.len(), 6);
    let ms: Vec<f64> = chain.devices.iter().map(|d| d.m).collect();
    assert_eq!(ms, vec![1.0, 1.0, 4.0, 4.0, 13.0, 13.0]);
    assert!(chain.devices.iter().all(|d| d.key == cell.devices[0].key || d.key == cell.devices[1].key), "a stage changed its device's W");
    let gates: Vec<&str> = chain.devices.iter().map(|d| d.gate.as_str()).collect();
    assert_eq!(gates, vec!["IN", "IN", "N1", "N1", "N2", "N2"]);
    assert_eq!(chain.inputs(), vec!["IN".to_string()]);
    assert_eq!(chain.outputs(), vec!["OUT".to_string()]);
    let spice = to_spice(&chain);
    assert!(spice.contains(" m=13\n") && spice.contains(".subckt taper_n3 IN OUT"), "{spice}");
    assert!(taper::flat_chain(&cell, &[]).is_err() && taper::flat_chain(&cell, &[1, 0]).is_err());
}

#[test]
fn chain_output_edge_alternates() {
    assert_eq!(taper::output_edge(Edge::Rise, 1), Edge::Fall);
    assert_eq!(taper::output_edge(Edge::Rise, 2), Edge::Rise);
    assert_eq!(taper::output_edge(Edge::Fall, 5), Edge::Rise);
    assert_eq!(taper::output_edge(Edge::Fall, 4), Edge::Fall);
}

/// The delays of single stages into two loads: m = 1, m = 4 on the devices and four m = 1
/// copies in parallel, in ngspice and on the solver.
#[test]
fn stage_of_m_four_drives_a_load_four_times_faster() {
    let build = scratch_dir("taper_m");
    let (session, prepared) = inverter(&build, "tt_027C_1v80");
    let cell = &prepared.cell;
    let (small, large) = (20e-15, 80e-15);
    let one = taper::flat_chain(cell, &[1]).unwrap();
    let mut four = taper::flat_chain(cell, &[4]).unwrap();
    four.name = "taper_m4".to_string();

    // solver
    let solver = |chain: &skreff::cell::netlist::Subckt, load: f64| taper::solve_chain(&prepared, chain, 1, load, Edge::Rise).unwrap();
    let slope_one = (solver(&one, large) - solver(&one, small)) / (large - small);
    let slope_four = (solver(&four, large) - solver(&four, small)) / (large - small);
    let ratio = slope_one / slope_four;
    println!("solver: m = 4 is {ratio:.3} times faster");
    assert!((ratio / 4.0 - 1.0).abs() < 0.10, "solver: m = 4 is {ratio:.3} times faster");

    // ngspice: the same stages, and four copies of m = 1 beside m = 4
    let mut instances = format!("{}{}", to_spice(&one), to_spice(&four));
    let vdd = session.corner.vdd;
    let cases = [("taper_n1", 1, small), ("taper_n1", 1, large), ("taper_m4", 1, small), ("taper_m4", 1, large), ("taper_n1", 4, large)];
    let mut runs = String::from("tran 1p 2n 0 10p\n");
    for (number, (name, copies, load)) in cases.iter().enumerate() {
        instances.push_str(&format!("v{number} in{number} 0 pwl(0 0 10p 0 {:e} {vdd})\n", 10e-12 + taper::RAMP / skreff::chapter::compare::PHYSICAL_BAND));
        for copy in 0..*copies {
            instances.push_str(&format!("x{number}_{copy} in{number} out{number} {} {name}\n", RAILS.join(" ")));
        }
        instances.push_str(&format!("c{number} out{number} 0 {load:e}\n"));
        runs.push_str(&format!(
            "meas tran d{number} trig v(in{number}) val={} rise=1 targ v(out{number}) val={} fall=1\necho TAPER {number} $&d{number}\n",
            vdd / 2.0,
            vdd / 2.0
        ));
    }
    let template = std::fs::read_to_string(root().join(taper::TEMPLATE_PATH)).unwrap();
    let deck = verify::fill_template(&template, &session, "", &instances, &runs);
    let folder = verify::run_folder(&session, "taper_m").unwrap();
    let log = verify::simulate_deck(&session, &folder, &deck, 1).unwrap();
    let d = taper::parse_delays(&log, cases.len()).unwrap();
    let ratio = ((d[1] - d[0]) / (large - small)) / ((d[3] - d[2]) / (large - small));
    println!("ngspice: m = 4 is {ratio:.3} times faster; m = 4 {:.3} ps, four copies {:.3} ps into 80 fF", d[3] * 1e12, d[4] * 1e12);
    assert!((ratio / 4.0 - 1.0).abs() < 0.10, "ngspice: m = 4 is {ratio:.3} times faster ({d:?})");
    assert!((d[4] / d[3] - 1.0).abs() < 0.01, "m = 4 on the devices {:.3} ps against four copies {:.3} ps", d[3] * 1e12, d[4] * 1e12);
    std::fs::remove_dir_all(&build).ok();
}

// COMMAND
fn prepare_build(build: &Path, with_tau: bool) {
    let effort = root().join("tests/cases/compare/effort/hd/effort_tt_027C_1v80.csv");
    let target = skreff::chapter::effort::csv_path(build, "hd", "tt_027C_1v80");
    std::fs::create_dir_all(target.parent().unwrap()).unwrap();
    let text = std::fs::read_to_string(effort).unwrap();
    let text: String = text.lines().filter(|line| with_tau || !line.contains(",tau,")).map(|line| format!("{line}\n")).collect();
    std::fs::write(&target, text).unwrap();
}

#[test]
fn missing_fit_figure_fails_clearly() {
    let build = scratch_dir("taper_no_tau");
    prepare_build(&build, false);
    let output = skreff_in(&build, &["taper", "--load", "600", "--lib", "hd", "--corner", "tt_027C_1v80", "--reports", build.join("reports").to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("no tau row"), "{stderr}");

    // with the fit's figures but no Liberty
    prepare_build(&build, true);
    let output = skreff_in(&build, &["taper", "--load", "600", "--lib", "hd", "--corner", "tt_027C_1v80", "--reports", build.join("reports").to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("missing Liberty"), "{stderr}");
    assert!(!build.join("tables").exists(), "nothing may be swept before the figures are read");
    std::fs::remove_dir_all(&build).ok();
}

#[test]
fn load_of_one_is_said_plainly_and_fails_the_gate() {
    let build = scratch_dir("taper_one");
    let output = skreff_in(&build, &["taper", "--load", "1"]);
    assert!(output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).contains("no buffer is needed"));
    let output = skreff_in(&build, &["taper", "--load", "0.5", "--check"]);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("no buffer is needed"));
    std::fs::remove_dir_all(&build).ok();
}

/// The gate at tt_027C_1v80 on a library of inv_1 written here.
#[test]
fn gate_holds_ngspice_at_tt_027c() {
    let build = scratch_dir("taper_gate");
    prepare_build(&build, true);
    let lib = build.join("lib");
    let output = skreff_in(&build, &["lib", "--lib", "hd", "--corner", "tt_027C_1v80", "--cells", "inv_1", "-o", lib.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let folder = lib.join("hd").join("tt_027C_1v80");
    let merged = format!(
        "{}{}}}\n",
        std::fs::read_to_string(folder.join("header.lib")).unwrap(),
        std::fs::read_to_string(folder.join("sky130_fd_sc_hd__inv_1.lib")).unwrap()
    );
    std::fs::write(lib.join("hd").join("tt_027C_1v80.lib"), merged).unwrap();

    let reports = build.join("reports");
    let output = skreff_in(&build, &["taper", "--load", "600", "--lib", "hd", "--corner", "tt_027C_1v80", "--check", "--reports", reports.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let report = std::fs::read_to_string(reports.join("taper.md")).unwrap();
    for section in ["## Predicted and measured optimum", "## Doubling the factor", "## Chains", "### hd tt_027C_1v80 (gated)", "## The chapter's examples"] {
        assert!(report.contains(section), "no {section}");
    }
    assert!(report.contains("| 5 | 3.59 | 1, 4, 13, 46, 167 |"), "{report}");

    // one inv_1 into 600 inputs: the nfet pulls the output down faster than the hvt pfet pulls it up
    let row = report.lines().find(|line| line.starts_with("| 1 | 600.00 | 1 |")).unwrap();
    let cells: Vec<&str> = row.split('|').map(str::trim).collect();
    for column in [5, 6] {
        let (rise, fall) = cells[column].split_once(" / ").unwrap();
        let (rise, fall): (f64, f64) = (rise.parse().unwrap(), fall.parse().unwrap());
        assert!(rise < 0.7 * fall, "a rising input must be the faster edge: {row}");
    }
    let svg = std::fs::read_to_string(reports.join("taper.svg")).unwrap();
    assert!(svg.contains("<desc>Generated by skreff taper --load 600"), "{svg}");
    std::fs::remove_dir_all(&build).ok();
}
