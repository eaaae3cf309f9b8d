mod common;


use skreff::cell::corner::Corner;
use skreff::cell::kit::Lib;
use skreff::cell::logic::Sense;
use skreff::cell::netlist::{self, Subckt};
use skreff::chapter::effort::{self, Chain, CornerEffort, EdgeEffort, LibraryEffort, MeanPrediction, PinEffort, Prediction, Verdict};
use skreff::solver::measure::Edge;
use common::{scratch_dir, skreff_in};

fn close(got: f64, want: f64, relative: f64, what: &str) {
    assert!((got - want).abs() <= relative * want.abs(), "{what}: {got:e} against {want:e}");
}

fn nand() -> Subckt {
    let text = "\
.subckt nand A B VGND VNB VPB VPWR Y
X0 Y A MID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 MID B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
";
    netlist::parse_library(text, "nand").unwrap().remove(0)
}

fn chain(pin: &str, side_state: usize, fanout: usize) -> Chain {
    Chain { cell: "nand".to_string(), pin: pin.to_string(), output: "Y".to_string(), side_state, output_edge: Edge::Fall, fanout, side_load: 2e-15 }
}

// CHAINS
#[test]
fn chain_holds_every_stage_and_load() {
    let cell = nand();
    let flat = effort::flat_chain(&cell, &chain("A", 0b10, 3)).unwrap();
    // two lead stages, the stage under test and three loads
    assert_eq!(flat.devices.len(), 6 * 4);
    assert_eq!(flat.inputs(), vec!["IN".to_string()]);
    let nodes = flat.internal_nodes();
    for net in ["P1", "A", "B", "L1", "L2", "L3", "UNDER.MID", "LOAD3.MID"] {
        assert!(nodes.contains(&net.to_string()), "no {net} in {nodes:?}");
    }
    // side input B tied high everywhere, pin A on the spine
    assert!(flat.devices.iter().filter(|d| d.name.ends_with(".X1") || d.name.ends_with(".X3")).all(|d| d.gate == "VPWR"));
    assert!(flat.devices.iter().any(|d| d.name == "UNDER.X0" && d.gate == "A" && d.drain == "B"));
    assert_eq!(effort::side_loads(&chain("A", 0b10, 3)), vec![("P1".to_string(), 4e-15), ("A".to_string(), 4e-15)]);
    assert!(effort::side_loads(&chain("A", 0b10, 1)).is_empty());

    // side input low
    let low = effort::flat_chain(&cell, &chain("A", 0b00, 1)).unwrap();
    assert!(low.devices.iter().filter(|d| d.name.ends_with(".X1")).all(|d| d.gate == "VGND"));
}

#[test]
fn chain_for_ngspice_matches_the_flat_one() {
    let text = effort::spice_chain(&nand(), &chain("B", 0b01, 2), "c7").unwrap();
    let lines: Vec<&str> = text.lines().collect();
    // five instances and two lumped side loads
    assert_eq!(lines.len(), 7, "{text}");
    assert!(lines.contains(&"xc7_under c7_b VPWR VGND VNB VPB VPWR c7_y nand") || lines.iter().any(|l| l.starts_with("xc7_under ")), "{text}");
    let under = lines.iter().find(|l| l.starts_with("xc7_under ")).unwrap();
    // ports A B VGND VNB VPB VPWR Y: side A tied high, pin B on net A, output on net B
    assert_eq!(*under, "xc7_under VPWR c7_a VGND VNB VPB VPWR c7_b nand");
    assert!(lines.iter().any(|l| *l == "cc7_p1 c7_p1 0 2e-15"), "{text}");
}

#[test]
fn chain_of_a_wrong_pin_or_cell_fails() {
    assert!(effort::flat_chain(&nand(), &chain("C", 0, 2)).unwrap_err().to_string().contains("no input C"));
    let mut twin = nand();
    twin.ports.push("Z".to_string());
    twin.devices[1].drain = "Z".to_string();
    assert!(effort::flat_chain(&twin, &chain("A", 0b10, 2)).unwrap_err().to_string().contains("single output"));
}

#[test]
fn source_edge_walks_back_through_the_lead_stages() {
    // two lead stages and the stage under test, all inverting: three flips
    assert_eq!(effort::source_edge(&chain("A", 0b10, 2), Sense::NegativeUnate).unwrap(), Edge::Rise);
    let rising = Chain { output_edge: Edge::Rise, ..chain("A", 0b10, 2) };
    assert_eq!(effort::source_edge(&rising, Sense::NegativeUnate).unwrap(), Edge::Fall);
    assert_eq!(effort::source_edge(&rising, Sense::PositiveUnate).unwrap(), Edge::Rise);
}

// FITS
fn line(edge: Edge, intercept: f64, slope: f64) -> EdgeEffort {
    let delays = effort::FIT_FANOUTS.iter().map(|&h| (h, intercept + slope * h as f64)).collect();
    EdgeEffort::from_delays(edge, 0, delays).unwrap()
}

#[test]
fn fanout_line_recovers_its_coefficients() {
    let fitted = line(Edge::Rise, 9.1e-12, 21.7e-12);
    close(fitted.intercept, 9.1e-12, 1e-9, "intercept");
    close(fitted.slope, 21.7e-12, 1e-9, "slope");
    close(fitted.predict(9), 9.1e-12 + 9.0 * 21.7e-12, 1e-9, "prediction");
    assert!(EdgeEffort::from_delays(Edge::Rise, 0, vec![(1, 1e-12)]).is_err());
    assert!(EdgeEffort::from_delays(Edge::Rise, 0, vec![(1, 1e-12), (3, f64::NAN)]).is_err());
}

#[test]
fn inverter_g_is_one_by_definition() {
    let inverter = [line(Edge::Rise, 8e-12, 22e-12), line(Edge::Fall, 7e-12, 13e-12)];
    let tau = effort::tau_of(&inverter);
    close(tau, 17.5e-12, 1e-12, "tau");
    let pin = PinEffort { cell: "inv_1".to_string(), pin: "A".to_string(), output: "Y".to_string(), edges: inverter };
    let [rise, fall, mean] = pin.figures(tau).unwrap();
    close(mean.0, 1.0, 1e-12, "mean g");
    close(rise.0, 22.0 / 17.5, 1e-12, "g rise");
    close(fall.1, 7.0 / 17.5, 1e-12, "p fall");
    close(mean.1, 7.5 / 17.5, 1e-12, "mean p");
    // a doubled tau halves g and p and leaves the prediction alone, so tau is checked on its own
    let [_, _, doubled] = pin.figures(2.0 * tau).unwrap();
    close(doubled.0, 0.5, 1e-12, "g at a doubled tau");
    assert!(effort::effort(&pin.edges[0], 0.0).is_err());
    assert!(effort::effort(&pin.edges[0], f64::NAN).is_err());
}

#[test]
fn gp_recovered_from_delays_made_with_them() {
    let tau = 17.5e-12;
    let (g, p) = (4.0 / 3.0, 2.0);
    let made = line(Edge::Fall, tau * p, tau * g);
    let (got_g, got_p) = effort::effort(&made, tau).unwrap();
    close(got_g, g, 1e-9, "g");
    close(got_p, p, 1e-9, "p");
}

// CHECK
#[test]
fn prediction_bound_just_past_and_inside() {
    // 5% of 100 ps is the bound; at 20 ps, 2 ps is larger
    assert!(effort::check_share(105.01e-12, 100e-12) > 1.0);
    assert!(effort::check_share(104.99e-12, 100e-12) <= 1.0);
    assert!(effort::check_share(94.99e-12, 100e-12) > 1.0);
    assert!(effort::check_share(22.01e-12, 20e-12) > 1.0);
    assert!(effort::check_share(21.99e-12, 20e-12) <= 1.0);
    assert!(effort::check_share(f64::NAN, 20e-12) > 1.0);
}

#[test]
fn worst_prediction_in_both_orders() {
    assert_eq!(effort::worst(&[0.3, 0.9, 0.5]), Some(1));
    assert_eq!(effort::worst(&[0.5, 0.9, 0.3]), Some(1));
    assert_eq!(effort::worst(&[0.9, 0.5]), Some(0));
    assert_eq!(effort::worst(&[0.5, 0.9]), Some(1));
    assert_eq!(effort::worst(&[]), None);
}

fn prediction(pin: &str, edge: Edge, fanout: usize, predicted: f64, reference: f64) -> Prediction {
    let chain = Chain { cell: "sky130_fd_sc_hd__nand2_2".to_string(), pin: pin.to_string(), output: "Y".to_string(), side_state: 0, output_edge: edge, fanout, side_load: 2e-15 };
    Prediction { chain, predicted, solver: None, reference }
}

#[test]
fn means_pair_the_two_edges() {
    let predictions = vec![prediction("A", Edge::Rise, 9, 110e-12, 100e-12), prediction("A", Edge::Fall, 9, 80e-12, 90e-12)];
    let means = effort::mean_predictions(&predictions).unwrap();
    assert_eq!(means.len(), 1);
    close(means[0].predicted, 95e-12, 1e-12, "mean predicted");
    close(means[0].reference, 95e-12, 1e-12, "mean reference");
    close(means[0].edge_errors[0], 10.0, 1e-9, "rise error");
    assert!(means[0].share() < 1e-9);

    let missing = vec![prediction("A", Edge::Rise, 9, 110e-12, 100e-12)];
    assert!(effort::mean_predictions(&missing).unwrap_err().to_string().contains("no falling-output chain"));
    let stray = vec![prediction("A", Edge::Rise, 9, 1e-12, 1e-12), prediction("A", Edge::Fall, 9, 1e-12, 1e-12), prediction("B", Edge::Fall, 9, 1e-12, 1e-12)];
    assert!(effort::mean_predictions(&stray).is_err());
}

#[test]
fn chain_slope_over_seven_fanouts() {
    close(effort::chain_slope(40e-12, 180e-12), 20e-12, 1e-12, "slope");
}

#[test]
fn ngspice_result_missing_or_failed_fails() {
    let log = "EFFORT 0 4.1e-11\nEFFORT 2 5.0e-11\n";
    let error = format!("{:#}", skreff::checks::verify::parse_tagged(log, "EFFORT", 3, 1).unwrap_err());
    assert!(error.contains("no result for point 1"), "{error}");
    let failed = "EFFORT 0 4.1e-11\nEFFORT 1 $&d1\n";
    assert!(skreff::checks::verify::parse_tagged(failed, "EFFORT", 2, 1).is_err());
}

// PENDING
#[test]
fn listed_pins_by_library() {
    let pending = "skreff:effort:hd/nor3_1/C                not met yet: 6% at h = 9\nskreff:effort:hdll/a21oi_1/A2             not met yet\nskreff:command:taper  not built\n";
    assert_eq!(effort::listed_pins(pending, "hd").unwrap(), vec![("nor3_1".to_string(), "C".to_string())]);
    assert_eq!(effort::listed_pins(pending, "hdll").unwrap(), vec![("a21oi_1".to_string(), "A2".to_string())]);
    assert!(effort::listed_pins("skreff:effort:hd/nor3_1   garbled\n", "hd").is_err());
}

#[test]
fn verdict_of_each_case() {
    assert_eq!(effort::verdict(0, false), Verdict::Written);
    assert_eq!(effort::verdict(2, true), Verdict::Listed);
    assert_eq!(effort::verdict(1, false), Verdict::Missed);
    assert_eq!(effort::verdict(0, true), Verdict::Stale);
}

fn corner_with(mean_error: f64, slope_ngspice: f64) -> CornerEffort {
    let pin = PinEffort { cell: "sky130_fd_sc_hd__nor3_1".to_string(), pin: "C".to_string(), output: "Y".to_string(), edges: [line(Edge::Rise, 1e-11, 2e-11), line(Edge::Fall, 1e-11, 2e-11)] };
    let mean = MeanPrediction { cell: pin.cell.clone(), pin: "C".to_string(), fanout: 9, predicted: 100e-12 * (1.0 + mean_error), reference: 100e-12, edge_errors: [0.0, 0.0] };
    CornerEffort {
        corner: Corner::parse("tt_027C_1v80").unwrap(),
        tau: 2e-11,
        p_inverter: 0.5,
        fo4_solver: 80e-12,
        fo4_ngspice: 80e-12,
        slope_solver: 20e-12,
        slope_ngspice,
        rc_context: 18e-12,
        pins: vec![pin],
        predictions: Vec::new(),
        means: vec![mean],
        solver_seconds: 1.0,
        ngspice_seconds: 1.0,
    }
}

#[test]
fn gate_fails_on_unlisted_misses_stale_rows_and_tau() {
    let library = |error: f64, slope: f64, listed: bool| LibraryEffort {
        lib: Lib::Hd,
        corners: vec![corner_with(error, slope)],
        listed: if listed { vec![("nor3_1".to_string(), "C".to_string())] } else { Vec::new() },
        complete: true,
    };
    assert!(library(0.04, 20e-12, false).failures().is_empty());
    let failures = library(0.06, 20e-12, false).failures();
    assert!(failures.len() == 1 && failures[0].contains("hd/nor3_1/C"), "{failures:?}");
    assert!(library(0.06, 20e-12, true).failures().is_empty());
    let failures = library(0.04, 20e-12, true).failures();
    assert!(failures.len() == 1 && failures[0].contains("every prediction holds"), "{failures:?}");
    // tau's slope just past and inside 5%
    assert!(library(0.0, 20e-12 / 1.051, false).failures()[0].contains("chain slope"));
    assert!(library(0.0, 20e-12 / 1.049, false).failures().is_empty());

    // a row naming a pin that was not fitted
    let mut typo = library(0.0, 20e-12, false);
    typo.listed = vec![("nor3_1".to_string(), "D".to_string())];
    assert!(typo.failures()[0].contains("names no fitted pin"));
    typo.listed = vec![("nand2_2".to_string(), "A".to_string())];
    assert!(typo.failures()[0].contains("names no fitted pin"));
    typo.complete = false;
    assert!(typo.failures().is_empty(), "a cell outside a partial run is not judged");
}

// COMMAND

/// inv_1's chains at one corner, against ngspice.
#[test]
fn check_of_inv_1_holds_ngspice() {
    let build = scratch_dir("effort_inv_1");
    let reports = build.join("reports");
    let pending = build.join("pending");
    std::fs::write(&pending, "skreff:liberty:leakage_power   not built yet\n").unwrap();
    let output = skreff_in(&build, &["fit", "hd", "--check", "--corner", "tt_027C_1v80", "--cells", "inv_1", "--reports", reports.to_str().unwrap(), "--pending", pending.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    let report = std::fs::read_to_string(reports.join("effort_hd.md")).unwrap();
    for section in ["## tau and the FO4 delay", "## g and p", "## Predictions against ngspice"] {
        assert!(report.contains(section), "no {section}");
    }
    let row = report.lines().find(|l| l.starts_with("| inv_1 | A |")).unwrap();
    assert!(row.contains(" / 1.000 |"), "inv_1's mean g: {row}");
    let csv = std::fs::read_to_string(effort::csv_path(&build, "hd", "tt_027C_1v80")).unwrap();
    assert!(csv.lines().any(|l| l.starts_with("tt_027C_1v80,,,,tau,")), "{csv}");
    std::fs::remove_dir_all(&build).ok();
}

#[test]
fn check_without_inv_1_fails_clearly() {
    let build = scratch_dir("effort_no_inv");
    let output = skreff_in(&build, &["fit", "hd", "--check", "--corner", "tt_027C_1v80", "--cells", "nand2_2"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("needs inv_1"), "{stderr}");
    std::fs::remove_dir_all(&build).ok();
}
