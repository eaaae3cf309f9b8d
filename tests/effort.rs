mod common;

use skreff::cell::corner::Corner;
use skreff::cell::kit::Lib;
use skreff::cell::logic::Sense;
use skreff::cell::netlist::{self, Subckt};
use skreff::chapter::effort::{self, Chain, CornerEffort, EdgeEffort, EdgeFit, LibraryEffort, MeanPrediction, Model, PinEffort, Point, Prediction, SlopeSource, Verdict};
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
    Chain { cell: "nand".to_string(), pin: pin.to_string(), output: "Y".to_string(), side_state, output_edge: Edge::Fall, fanout, lead_fanout: fanout, side_load: 2e-15 }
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

    // lead stages at their own fanout: the stage under test keeps its h copies
    let slow = Chain { lead_fanout: 10, ..chain("A", 0b10, 4) };
    assert_eq!(effort::side_loads(&slow).iter().map(|(net, _)| net.as_str()).collect::<Vec<_>>(), ["P1", "A"]);
    close(effort::side_loads(&slow)[0].1, 18e-15, 1e-12, "nine side loads");
    let fast = Chain { lead_fanout: 1, ..chain("A", 0b10, 4) };
    assert!(effort::side_loads(&fast).is_empty());
    let flat = effort::flat_chain(&cell, &fast).unwrap();
    assert_eq!(flat.devices.len(), 7 * 4);
    assert_eq!(flat.name, "chain_nand_A_h4_k1");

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

/// Input edge of a lead stage at fanout k, bent a little so that no line in k holds it.
fn lead_edge(k: usize, base: f64) -> f64 {
    base * (0.5 + 0.6 * k as f64 + 0.01 * (k * k) as f64)
}

/// Delays at the fit's places from known intercept, slope and s at the reference edge.
fn made_points(intercept: f64, slope: f64, s: f64, reference: f64, base: f64) -> Vec<Point> {
    effort::fit_places()
        .into_iter()
        .map(|(h, k)| {
            let edge = lead_edge(k, base);
            Point { fanout: h, lead_fanout: k, edge, delay: intercept + slope * h as f64 + s * (edge - reference) }
        })
        .collect()
}

fn made_fit(edge: Edge, intercept: f64, slope: f64, s: f64) -> EdgeFit {
    let reference = lead_edge(effort::FO4, 12e-12);
    EdgeFit::from_points(edge, 0, made_points(intercept, slope, s, reference, 12e-12), reference).unwrap()
}

fn pin_of(cell: &str, name: &str, fits: Vec<EdgeFit>) -> PinEffort {
    let edges: Vec<(Edge, EdgeFit)> = fits.into_iter().map(|f| (f.output_edge, f)).collect();
    let plain = |fit: &EdgeFit| line(fit.output_edge, fit.intercept, fit.slope);
    let edges = effort::rise_and_fall(edges, "made pin").unwrap();
    PinEffort { cell: cell.to_string(), pin: name.to_string(), output: "Y".to_string(), spanning: [plain(&edges[0]), plain(&edges[1])], chapter: [plain(&edges[0]), plain(&edges[1])], edges }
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
fn places_span_the_predictions() {
    assert_eq!(effort::fit_places(), [(1, 1), (4, 4), (7, 7), (10, 10), (4, 1), (4, 10)]);
    assert_eq!(effort::check_places(), [(2, 2), (6, 6), (9, 9), (4, 2), (4, 6)]);
    let solved = effort::solved_places();
    assert_eq!(solved.len(), 13, "{solved:?}");
    for place in effort::fit_places().into_iter().chain(effort::check_places()).chain(effort::chapter_places()) {
        assert!(solved.contains(&place), "{place:?}");
    }
    // nothing is checked where it was fitted
    assert!(effort::check_places().iter().all(|p| !effort::fit_places().contains(p)));
}

#[test]
fn slope_aware_fit_recovers_g_p_and_s() {
    let tau = 13.5e-12;
    let (rise, fall) = ((1.9, 2.3, 0.31), (1.1, 1.4, 0.12)); // g, p, s of each output edge
    let made = |edge: Edge, (g, p, s): (f64, f64, f64)| made_fit(edge, tau * p, tau * g, s);
    for fits in [vec![made(Edge::Rise, rise), made(Edge::Fall, fall)], vec![made(Edge::Fall, fall), made(Edge::Rise, rise)]] {
        let pin = pin_of("nor3_1", "C", fits);
        let [got_rise, got_fall, mean] = pin.figures(tau).unwrap();
        close(got_rise.0, rise.0, 1e-9, "g rise");
        close(got_rise.1, rise.1, 1e-9, "p rise");
        close(got_fall.0, fall.0, 1e-9, "g fall");
        close(got_fall.1, fall.1, 1e-9, "p fall");
        close(mean.0, (rise.0 + fall.0) / 2.0, 1e-9, "mean g");
        close(mean.1, (rise.1 + fall.1) / 2.0, 1e-9, "mean p");
        let [s_rise, s_fall] = pin.edge_slopes();
        close(s_rise, rise.2, 1e-9, "s rise");
        close(s_fall, fall.2, 1e-9, "s fall");

        // each model at a place that was not fitted
        let edge = lead_edge(6, 12e-12);
        let want = tau * (rise.0 * 6.0 + rise.1) + rise.2 * (edge - lead_edge(effort::FO4, 12e-12));
        close(pin.predict(Model::SlopeAware, Edge::Rise, 6, edge), want, 1e-9, "slope-aware prediction");
        close(pin.predict(Model::SpanningLine, Edge::Fall, 6, edge), tau * (fall.0 * 6.0 + fall.1), 1e-9, "plain line");
    }
}

#[test]
fn reference_edge_moves_p_and_leaves_the_prediction() {
    let points = made_points(20e-12, 15e-12, 0.25, 40e-12, 12e-12);
    let at = |reference: f64| EdgeFit::from_points(Edge::Fall, 0, points.clone(), reference).unwrap();
    let (near, far) = (at(40e-12), at(80e-12));
    close(near.intercept, 20e-12, 1e-9, "intercept at 40 ps");
    close(far.intercept, 20e-12 + 0.25 * 40e-12, 1e-9, "intercept at 80 ps");
    close(near.slope, far.slope, 1e-9, "slope");
    close(near.predict(9, 100e-12), far.predict(9, 100e-12), 1e-9, "prediction");
}

#[test]
fn edge_and_load_moving_together_give_no_slope() {
    // own-kind chains alone, the edge a line in h: the edge term is a copy of the fanout's
    let together: Vec<Point> = effort::FIT_FANOUTS.iter().map(|&h| Point { fanout: h, lead_fanout: h, edge: 10e-12 + 12e-12 * h as f64, delay: 30e-12 + 20e-12 * h as f64 }).collect();
    let error = format!("{:#}", EdgeFit::from_points(Edge::Rise, 0, together, 58e-12).unwrap_err());
    assert!(error.contains("no slope"), "{error}");

    // h = 1, 4, 7, 10, 4, 4 with edges 1, 4, 7, 10, 4 - x, 4 + x: the correlation is
    // sqrt(48 / (48 + 2 x²)), 0.95 at x = 1.6103
    let spread = |x: f64| -> Vec<Point> {
        let edges = [1.0, 4.0, 7.0, 10.0, 4.0 - x, 4.0 + x];
        effort::fit_places().into_iter().zip(edges).map(|((h, k), e)| Point { fanout: h, lead_fanout: k, edge: e * 1e-11, delay: (30.0 + 20.0 * h as f64 + 3.0 * e) * 1e-12 }).collect()
    };
    close(effort::edge_load_correlation(&spread(1.6103)).unwrap(), 0.95, 1e-4, "correlation at the limit");
    let past = format!("{:#}", EdgeFit::from_points(Edge::Rise, 0, spread(1.60), 4e-11).unwrap_err());
    assert!(past.contains("no slope"), "{past}");
    let inside = EdgeFit::from_points(Edge::Rise, 0, spread(1.62), 4e-11).unwrap();
    close(inside.edge_slope, 0.3, 1e-6, "s just inside the limit");
    // falling edges with the fanout are refused as well
    let against: Vec<Point> = spread(1.0).into_iter().map(|p| Point { edge: 2e-10 - p.edge, ..p }).collect();
    assert!(format!("{:#}", EdgeFit::from_points(Edge::Rise, 0, against, 4e-11).unwrap_err()).contains("no slope"));

    // one fanout gives no g, one edge no s
    let one_fanout: Vec<Point> = spread(2.0).into_iter().map(|p| Point { fanout: 4, ..p }).collect();
    assert!(format!("{:#}", EdgeFit::from_points(Edge::Rise, 0, one_fanout, 4e-11).unwrap_err()).contains("no g"));
    let one_edge: Vec<Point> = spread(2.0).into_iter().map(|p| Point { edge: 4e-11, ..p }).collect();
    assert!(format!("{:#}", EdgeFit::from_points(Edge::Rise, 0, one_edge, 4e-11).unwrap_err()).contains("no s"));
}

#[test]
fn missing_or_garbled_chain_delay_fails() {
    let reference = lead_edge(effort::FO4, 12e-12);
    let points = made_points(20e-12, 15e-12, 0.25, reference, 12e-12);
    assert_eq!(effort::points_at(&points, &effort::fit_places()).unwrap(), points);
    let missing: Vec<Point> = points.iter().filter(|p| (p.fanout, p.lead_fanout) != (4, 10)).copied().collect();
    let error = format!("{:#}", effort::points_at(&missing, &effort::fit_places()).unwrap_err());
    assert!(error.contains("no chain delay at h = 4, k = 10"), "{error}");
    let twice: Vec<Point> = points.iter().chain(&points[..1]).copied().collect();
    assert!(format!("{:#}", effort::points_at(&twice, &effort::fit_places()).unwrap_err()).contains("2 chain delays"));

    for garble in [f64::NAN, f64::INFINITY] {
        let mut bad = points.clone();
        bad[2].delay = garble;
        assert!(format!("{:#}", EdgeFit::from_points(Edge::Fall, 0, bad, reference).unwrap_err()).contains("not a number"));
    }
    for garble in [f64::NAN, 0.0, -3e-12] {
        let mut bad = points.clone();
        bad[4].edge = garble;
        assert!(format!("{:#}", EdgeFit::from_points(Edge::Fall, 0, bad, reference).unwrap_err()).contains("not a positive time"));
        assert!(EdgeFit::from_points(Edge::Fall, 0, points.clone(), garble).is_err());
    }
    assert!(EdgeFit::from_points(Edge::Fall, 0, points[..2].to_vec(), reference).is_err());
}

#[test]
fn rise_and_fall_in_either_order() {
    assert_eq!(effort::rise_and_fall(vec![(Edge::Rise, 1), (Edge::Fall, 2)], "pin").unwrap(), [1, 2]);
    assert_eq!(effort::rise_and_fall(vec![(Edge::Fall, 2), (Edge::Rise, 1)], "pin").unwrap(), [1, 2]);
    assert!(effort::rise_and_fall(vec![(Edge::Rise, 1)], "pin").unwrap_err().to_string().contains("no falling"));
    assert!(effort::rise_and_fall(vec![(Edge::Fall, 1)], "pin").unwrap_err().to_string().contains("no rising"));
    assert!(effort::rise_and_fall(vec![(Edge::Rise, 1), (Edge::Fall, 2), (Edge::Rise, 3)], "pin").unwrap_err().to_string().contains("two rise"));
}

#[test]
fn edge_time_between_20_and_80_percent() {
    // a ramp from 100 ps to 200 ps over 1.8 V: 20% at 120 ps, 80% at 180 ps
    let time: Vec<f64> = (0..=300).map(|i| i as f64 * 1e-12).collect();
    let rise: Vec<f64> = time.iter().map(|&t| (1.8 * (t - 100e-12) / 100e-12).clamp(0.0, 1.8)).collect();
    close(effort::edge_time(&time, &rise, Edge::Rise, 1.8).unwrap(), 60e-12, 1e-6, "rising edge");
    let fall: Vec<f64> = rise.iter().map(|v| 1.8 - v).collect();
    close(effort::edge_time(&time, &fall, Edge::Fall, 1.8).unwrap(), 60e-12, 1e-6, "falling edge");
    assert_eq!(effort::edge_time(&time, &rise, Edge::Fall, 1.8), None);
    let short: Vec<f64> = rise.iter().map(|v| v.min(1.4)).collect();
    assert_eq!(effort::edge_time(&time, &short, Edge::Rise, 1.8), None);
    assert_eq!(effort::edge_time(&[], &[], Edge::Rise, 1.8), None);
}

#[test]
fn inverter_g_is_one_by_definition() {
    let inverter = [made_fit(Edge::Rise, 8e-12, 22e-12, 0.3), made_fit(Edge::Fall, 7e-12, 13e-12, 0.1)];
    let tau = effort::tau_of(&inverter);
    close(tau, 17.5e-12, 1e-9, "tau");
    let pin = pin_of("inv_1", "A", inverter.to_vec());
    let [rise, fall, mean] = pin.figures(tau).unwrap();
    close(mean.0, 1.0, 1e-9, "mean g");
    close(rise.0, 22.0 / 17.5, 1e-9, "g rise");
    close(fall.1, 7.0 / 17.5, 1e-9, "p fall");
    close(mean.1, 7.5 / 17.5, 1e-9, "mean p");
    // a doubled tau halves g and p and leaves the prediction alone, so tau is checked on its own
    let [_, _, doubled] = pin.figures(2.0 * tau).unwrap();
    close(doubled.0, 0.5, 1e-9, "g at a doubled tau");
    assert!(effort::effort(22e-12, 8e-12, 0.0).is_err());
    assert!(effort::effort(22e-12, 8e-12, f64::NAN).is_err());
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
    assert!(effort::check_share(20e-12, f64::INFINITY) > 1.0);

    // exactly at the bound holds: 84 against 80 units of 2^-40 s (72.8 ps), 5% of 80 being 4
    let unit = 2f64.powi(-40);
    assert_eq!(effort::check_share(84.0 * unit, 80.0 * unit), 1.0);
    assert_eq!(effort::check_share(76.0 * unit, 80.0 * unit), 1.0);
    let at_bound = prediction("A", Edge::Rise, 2, 84.0 * unit, 80.0 * unit);
    assert!(at_bound.share(Model::SlopeAware) <= 1.0);
    let past = prediction("A", Edge::Rise, 2, 84.0 * unit * (1.0 + 1e-9), 80.0 * unit);
    assert!(past.share(Model::SlopeAware) > 1.0);
}

#[test]
fn worst_prediction_in_both_orders() {
    assert_eq!(effort::worst(&[0.3, 0.9, 0.5]), Some(1));
    assert_eq!(effort::worst(&[0.5, 0.9, 0.3]), Some(1));
    assert_eq!(effort::worst(&[0.9, 0.5]), Some(0));
    assert_eq!(effort::worst(&[0.5, 0.9]), Some(1));
    assert_eq!(effort::worst(&[]), None);
}

fn prediction_at(pin: &str, edge: Edge, (fanout, lead_fanout): (usize, usize), predicted: f64, reference: f64) -> Prediction {
    let chain = Chain { cell: "sky130_fd_sc_hd__nand2_2".to_string(), pin: pin.to_string(), output: "Y".to_string(), side_state: 0, output_edge: edge, fanout, lead_fanout, side_load: 2e-15 };
    // the plain lines miss by 10% and 20% more than the slope-aware fit
    let predicted = [predicted, predicted + 0.1 * reference, predicted + 0.2 * reference];
    Prediction { chain, input_edge: 50e-12, predicted, solver: None, reference, reference_edge: 51e-12 }
}

fn prediction(pin: &str, edge: Edge, fanout: usize, predicted: f64, reference: f64) -> Prediction {
    prediction_at(pin, edge, (fanout, fanout), predicted, reference)
}

#[test]
fn means_pair_the_two_edges() {
    let predictions = vec![prediction("A", Edge::Rise, 9, 110e-12, 100e-12), prediction("A", Edge::Fall, 9, 80e-12, 90e-12)];
    let means = effort::mean_predictions(&predictions).unwrap();
    assert_eq!(means.len(), 1);
    close(means[0].predicted[0], 95e-12, 1e-12, "mean predicted");
    close(means[0].reference, 95e-12, 1e-12, "mean reference");
    close(means[0].edge_errors[0][0], 10.0, 1e-9, "rise error");
    close(means[0].edge_errors[2][1], 800.0 / 90.0, 1e-9, "fall error of the chapter's line");
    assert!(means[0].share(Model::SlopeAware) < 1e-9);
    close(means[0].error_percent(Model::SpanningLine), 10.0, 1e-9, "mean error of the spanning line");
    assert!(means[0].share(Model::ChapterLine) > 1.0);

    let missing = vec![prediction("A", Edge::Rise, 9, 110e-12, 100e-12)];
    assert!(effort::mean_predictions(&missing).unwrap_err().to_string().contains("no falling-output chain"));
    let stray = vec![prediction("A", Edge::Rise, 9, 1e-12, 1e-12), prediction("A", Edge::Fall, 9, 1e-12, 1e-12), prediction("B", Edge::Fall, 9, 1e-12, 1e-12)];
    assert!(effort::mean_predictions(&stray).is_err());

    // h = 4 at lead fanouts 2 and 6 are two places, never one pair
    let places = vec![
        prediction_at("A", Edge::Fall, (4, 6), 90e-12, 90e-12),
        prediction_at("A", Edge::Rise, (4, 2), 60e-12, 60e-12),
        prediction_at("A", Edge::Rise, (4, 6), 100e-12, 100e-12),
        prediction_at("A", Edge::Fall, (4, 2), 50e-12, 50e-12),
    ];
    let means = effort::mean_predictions(&places).unwrap();
    assert_eq!(means.iter().map(|m| m.lead_fanout).collect::<Vec<_>>(), [2, 6]);
    close(means[0].reference, 55e-12, 1e-12, "mean at k = 2");
    close(means[1].reference, 95e-12, 1e-12, "mean at k = 6");
    let unpaired = vec![prediction_at("A", Edge::Rise, (4, 2), 60e-12, 60e-12), prediction_at("A", Edge::Fall, (4, 6), 50e-12, 50e-12)];
    assert!(effort::mean_predictions(&unpaired).unwrap_err().to_string().contains("k = 2: no falling-output chain"));
}

#[test]
fn chain_slope_over_seven_fanouts() {
    close(effort::chain_slope(40e-12, 180e-12), 20e-12, 1e-12, "slope");
}

#[test]
fn ngspice_result_missing_or_failed_fails() {
    // each chain gives its delay and its input edge
    let log = "EFFORT 0 4.1e-11 2.5e-11\nEFFORT 2 5.0e-11 5.2e-11\n";
    let error = format!("{:#}", skreff::checks::verify::parse_tagged(log, "EFFORT", 3, 2).unwrap_err());
    assert!(error.contains("no result for point 1"), "{error}");
    let failed = "EFFORT 0 4.1e-11 2.5e-11\nEFFORT 1 $&d1 $&e1\n";
    assert!(skreff::checks::verify::parse_tagged(failed, "EFFORT", 2, 2).is_err());
    let no_edge = "EFFORT 0 4.1e-11\n";
    assert!(skreff::checks::verify::parse_tagged(no_edge, "EFFORT", 1, 2).is_err());
}

// SECOND SOURCE
#[test]
fn second_source_within_ten_percent() {
    // ngspice 10 ps slower behind 2·t_ref than behind t_ref = 40 ps: s = 0.25
    let source = |fitted: f64| SlopeSource { output_edge: Edge::Rise, input_edge: Edge::Fall, reference_edge: 40e-12, delays: [80e-12, 90e-12], fitted };
    close(source(0.25).measured(), 0.25, 1e-9, "measured s");
    assert!(source(0.2745).share() <= 1.0);
    assert!(source(0.2255).share() <= 1.0);
    assert!(source(0.2755).share() > 1.0);
    assert!(source(0.2245).share() > 1.0);
    // a factor of 2 either way, and a figure that is no number
    assert!(source(0.5).share() > 1.0);
    assert!(source(0.125).share() > 1.0);
    assert!(source(f64::NAN).share() > 1.0);
    assert!(effort::slope_share(0.25, 0.0) > 1.0);
    assert!(effort::slope_share(0.25, f64::NAN) > 1.0);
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
    let pin = pin_of("sky130_fd_sc_hd__nor3_1", "C", vec![made_fit(Edge::Rise, 1e-11, 2e-11, 0.3), made_fit(Edge::Fall, 1e-11, 2e-11, 0.1)]);
    // the plain lines miss wherever the slope-aware fit holds, and the gate reads the latter
    let predicted = 100e-12 * (1.0 + mean_error);
    let mean = MeanPrediction {
        cell: pin.cell.clone(),
        pin: "C".to_string(),
        fanout: 4,
        lead_fanout: 2,
        predicted: [predicted, 120e-12, 80e-12],
        solver: None,
        reference: 100e-12,
        edge_errors: [[0.0; 2]; 3],
        input_edges: [50e-12, 90e-12],
        reference_edges: [50e-12, 90e-12],
    };
    CornerEffort {
        corner: Corner::parse("tt_027C_1v80").unwrap(),
        tau: 2e-11,
        p_inverter: 0.5,
        reference_edges: [90e-12, 50e-12],
        fo4_solver: 80e-12,
        fo4_ngspice: 80e-12,
        slope_solver: 20e-12,
        slope_ngspice,
        rc_context: 18e-12,
        pins: vec![pin],
        predictions: Vec::new(),
        means: vec![mean],
        second_source: None,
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

    // the second source of s, one edge past 10%
    let mut second = library(0.0, 20e-12, false);
    let source = |edge: Edge, fitted: f64| SlopeSource { output_edge: edge, input_edge: edge.opposite(), reference_edge: 40e-12, delays: [80e-12, 90e-12], fitted };
    second.corners[0].second_source = Some([source(Edge::Rise, 0.26), source(Edge::Fall, 0.24)]);
    assert!(second.failures().is_empty(), "{:?}", second.failures());
    second.corners[0].second_source = Some([source(Edge::Rise, 0.26), source(Edge::Fall, 0.5)]);
    let failures = second.failures();
    assert!(failures.len() == 1 && failures[0].contains("fall output") && failures[0].contains("past 10%"), "{failures:?}");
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
    for section in ["## tau, the FO4 delay and t_ref", "## g, p and s", "## Second source of s", "## Predictions against ngspice", "### Per pin", "### Every prediction"] {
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
