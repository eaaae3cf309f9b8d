use std::collections::HashMap;
use std::sync::Arc;

use nalgebra::{DMatrix, DVector};
use skreff::cell::netlist::{Capacitor, DeviceKey, Mosfet, Polarity, Subckt};
use skreff::solver::measure::{self, Edge};
use skreff::solver::{Circuit, MAX_STEPS, Settings, TableSet, Trace, Waveform, solve_in_place};
use skreff::tables::table::{self, DeviceTable, TableData, TableHeader};

const VDD: f64 = 1.8;
const RESISTANCE: f64 = 10e3;
const CAPACITANCE: f64 = 10e-15;
const TAU: f64 = RESISTANCE * CAPACITANCE;

fn key() -> DeviceKey {
    DeviceKey { model: "sky130_fd_pr__nfet_01v8".to_string(), w: 1.0, l: 1.0, nf: 1, sa: None, sb: None, sd: None }
}

/// A device table from functions of (vgs, vds, vsb) for Id and the three charges.
fn synthetic(id: &dyn Fn(f64, f64, f64) -> f64, charges: [&dyn Fn(f64, f64, f64) -> f64; 3]) -> Arc<DeviceTable> {
    let (id_x, id_y) = (table::id_vgs_axis(), table::id_vds_axis());
    let (q_x, q_y) = (table::charge_vgs_axis(), table::charge_vds_axis());
    let vsb = table::vsb_axis();
    let planes = |x: &[f64], y: &[f64], f: &dyn Fn(f64, f64, f64) -> f64| -> Vec<Vec<f64>> {
        vsb.iter()
            .map(|&b| y.iter().flat_map(|&vds| x.iter().map(move |&vgs| f(vgs, vds, b))).collect())
            .collect()
    };
    let data = TableData {
        header: TableHeader {
            device: key().id(),
            polarity: Polarity::N,
            process: "tt".to_string(),
            temp: 27.0,
            hash: "synthetic".to_string(),
            vth: vec![0.5; vsb.len()],
        },
        junction: vec![0.0; table::junction_axis().len()],
        geometry: table::GeometryData::zero(),
        id: planes(&id_x, &id_y, id),
        qg: planes(&q_x, &q_y, charges[0]),
        qd: planes(&q_x, &q_y, charges[1]),
        qs: planes(&q_x, &q_y, charges[2]),
    };
    let bytes = table::encode(&data).unwrap();
    Arc::new(table::decode(&bytes, "synthetic").unwrap())
}

fn zero(_: f64, _: f64, _: f64) -> f64 {
    0.0
}

fn resistor() -> Arc<DeviceTable> {
    synthetic(&|_, vds, _| vds / RESISTANCE, [&zero, &zero, &zero])
}

/// The resistor with nonlinear charges on every terminal.
fn charged_resistor() -> Arc<DeviceTable> {
    synthetic(
        &|_, vds, _| vds / RESISTANCE,
        [
            &|vgs, vds, vsb| 2e-15 * (vgs - 0.3 * vds).tanh() + 0.5e-15 * vsb,
            &|vgs, vds, vsb| -1e-15 * (0.5 * vgs + 0.2 * vds * vds) + 0.3e-15 * vsb * vds,
            &|vgs, vds, vsb| -1e-15 * (0.7 * vgs).tanh() - 0.8e-15 * vsb + 0.1e-15 * vds,
        ],
    )
}

fn tables(table: Arc<DeviceTable>) -> TableSet {
    HashMap::from([(key().id(), table)])
}

fn element(name: &str, drain: &str, source: &str) -> Mosfet {
    Mosfet {
        name: name.to_string(),
        drain: drain.to_string(),
        gate: "VGND".to_string(),
        source: source.to_string(),
        bulk: "VNB".to_string(),
        key: key(),
        m: 1.0,
        geometry: None,
    }
}

fn cell(devices: Vec<Mosfet>) -> Subckt {
    Subckt {
        name: "rc".to_string(),
        ports: ["IN", "OUT", "VGND", "VNB", "VPB", "VPWR"].iter().map(|p| p.to_string()).collect(),
        devices,
        capacitors: Vec::new(),
    }
}

fn wire(name: &str, a: &str, b: &str, value: f64) -> Capacitor {
    Capacitor { name: name.to_string(), a: a.to_string(), b: b.to_string(), value }
}

fn ramp(duration: f64) -> Waveform {
    Waveform::Ramp { start: 0.0, duration, from: 0.0, to: VDD }
}

fn charge_up(circuit: &Circuit, duration: f64) -> Trace {
    let out = circuit.unknown("OUT").unwrap();
    let done = |_: f64, x: &DVector<f64>| (x[out] - VDD).abs() < 1e-3 * VDD;
    let guess = vec![0.0; circuit.unknowns.len()];
    circuit.transient(&guess, &Settings::for_ramp(duration, VDD), &done).unwrap()
}

// RC
#[test]
fn rc_classified_as_driven_input_and_solved_output() {
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    assert!(rc.inputs().is_empty());
    assert_eq!(rc.outputs(), vec!["IN".to_string(), "OUT".to_string()]);
    let circuit = Circuit::new(&rc, &tables(resistor()), VDD, &[("IN".to_string(), ramp(1e-12))], &[("OUT".to_string(), CAPACITANCE)]).unwrap();
    assert_eq!(circuit.unknowns, vec!["OUT".to_string()]);
}

#[test]
fn rc_delay_matches_closed_form() {
    let duration = TAU / 1000.0;
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    let circuit = Circuit::new(&rc, &tables(resistor()), VDD, &[("IN".to_string(), ramp(duration))], &[("OUT".to_string(), CAPACITANCE)]).unwrap();
    let trace = charge_up(&circuit, duration);
    let out = trace.node(circuit.unknown("OUT").unwrap());

    // A ramp of duration T into RC passes half the supply at RC ln(2 (e^a - 1) / a), a = T / RC.
    let a = duration / TAU;
    let want = TAU * (2.0 * (a.exp() - 1.0) / a).ln() - duration / 2.0;
    let crossing = measure::crossing(&trace.time, &out, 0.5 * VDD, Edge::Rise, 0.0).unwrap();
    let delay = crossing - duration / 2.0;
    assert!((delay - want).abs() < 5e-3 * want, "delay {:.4} ps, closed form {:.4} ps", delay * 1e12, want * 1e12);
    assert!((want - TAU * 2f64.ln()).abs() < 1e-3 * want);
    assert_eq!(trace.max_excess, 0.0);
}

#[test]
fn rc_slew_matches_closed_form() {
    let duration = TAU / 1000.0;
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    let circuit = Circuit::new(&rc, &tables(resistor()), VDD, &[("IN".to_string(), ramp(duration))], &[("OUT".to_string(), CAPACITANCE)]).unwrap();
    let trace = charge_up(&circuit, duration);
    let out = trace.node(circuit.unknown("OUT").unwrap());
    let low = measure::crossing(&trace.time, &out, 0.2 * VDD, Edge::Rise, 0.0).unwrap();
    let high = measure::crossing(&trace.time, &out, 0.8 * VDD, Edge::Rise, 0.0).unwrap();
    let want = TAU * 4f64.ln();
    assert!(((high - low) - want).abs() < 5e-3 * want, "20-80% {:.4} ps, closed form {:.4} ps", (high - low) * 1e12, want * 1e12);
}

// CHARGE
/// Charge left over on each solved node: trapezoidal current integral plus the change of node charge.
fn charge_balance(circuit: &Circuit, trace: &Trace) -> Vec<f64> {
    let totals: Vec<(DVector<f64>, DVector<f64>)> = trace
        .time
        .iter()
        .zip(&trace.values)
        .map(|(&time, values)| circuit.node_totals(&DVector::from_column_slice(values), time).unwrap())
        .collect();
    let mut balance = &totals.last().unwrap().0 - &totals[0].0;
    for k in 1..totals.len() {
        let h = trace.time[k] - trace.time[k - 1];
        balance += (&totals[k - 1].1 + &totals[k].1) * (h / 2.0);
    }
    balance.iter().copied().collect()
}

#[test]
fn charge_conserved_on_rc() {
    let duration = TAU / 1000.0;
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    let circuit = Circuit::new(&rc, &tables(resistor()), VDD, &[("IN".to_string(), ramp(duration))], &[("OUT".to_string(), CAPACITANCE)]).unwrap();
    let trace = charge_up(&circuit, duration);
    let balance = charge_balance(&circuit, &trace);
    assert!(balance.iter().all(|q| q.abs() < 1e-18), "{balance:?}");

    // the load took C VDD, so the balance is not trivial
    let (first, _) = circuit.node_totals(&DVector::from_column_slice(&trace.values[0]), 0.0).unwrap();
    let (last, _) = circuit.node_totals(&DVector::from_column_slice(trace.values.last().unwrap()), *trace.time.last().unwrap()).unwrap();
    assert!((last[0] - first[0] - CAPACITANCE * VDD).abs() < 2e-3 * CAPACITANCE * VDD);
}

#[test]
fn charge_conserved_with_nonlinear_charges() {
    let duration = 20e-12;
    let ladder = cell(vec![element("X0", "IN", "MID"), element("X1", "MID", "OUT")]);
    let circuit = Circuit::new(
        &ladder,
        &tables(charged_resistor()),
        VDD,
        &[("IN".to_string(), ramp(duration))],
        &[("OUT".to_string(), CAPACITANCE), ("MID".to_string(), 2e-15)],
    )
    .unwrap();
    assert_eq!(circuit.unknowns, vec!["OUT".to_string(), "MID".to_string()]);
    let trace = charge_up(&circuit, duration);
    assert!(trace.time.len() > 50, "{} points", trace.time.len());
    let balance = charge_balance(&circuit, &trace);
    assert!(balance.iter().all(|q| q.abs() < 1e-18), "{balance:?}");
}

// NEWTON
fn ladder() -> Circuit {
    let ladder = cell(vec![element("X0", "IN", "MID"), element("X1", "MID", "OUT")]);
    Circuit::new(&ladder, &tables(charged_resistor()), VDD, &[("IN".to_string(), ramp(20e-12))], &[("OUT".to_string(), CAPACITANCE), ("MID".to_string(), 2e-15)]).unwrap()
}

/// The solver's own convergence rule between two answers of one step.
fn within_newton_tolerance(got: &DVector<f64>, want: &DVector<f64>) -> bool {
    got.iter().zip(want.iter()).all(|(a, b)| (a - b).abs() <= 1e-6 + 1e-3 * b.abs())
}

#[test]
fn newton_from_a_prediction_lands_where_the_last_point_does() {
    let circuit = ladder();
    let x = circuit.operating_point(0.0, &[0.0, 0.0]).unwrap();
    let h = 10e-12;
    let plain = circuit.first_step(&x, h, &x).unwrap();
    assert!((&plain - &x).amax() > 1e-4, "the step moved the nodes by {:e} V only", (&plain - &x).amax());

    // a start short of the answer and one past it
    for offset in [0.05, -0.2] {
        let start = plain.map(|v| v + offset);
        let predicted = circuit.first_step(&x, h, &start).unwrap();
        assert!(within_newton_tolerance(&predicted, &plain), "from {offset} V off: {predicted:?} against {plain:?}");
    }
}

#[test]
fn first_step_refuses_a_start_of_another_size() {
    let circuit = ladder();
    let x = circuit.operating_point(0.0, &[0.0, 0.0]).unwrap();
    let error = circuit.first_step(&x, 1e-12, &DVector::from_vec(vec![0.0])).unwrap_err();
    assert!(format!("{error:#}").contains("2 nodes"), "{error:#}");
}

#[test]
fn transient_from_a_dc_start_repeats_the_transient() {
    let circuit = ladder();
    let out = circuit.unknown("OUT").unwrap();
    let done = |_: f64, x: &DVector<f64>| (x[out] - VDD).abs() < 1e-3 * VDD;
    let settings = Settings::for_ramp(20e-12, VDD);
    let whole = circuit.transient(&[0.0, 0.0], &settings, &done).unwrap();
    let start = circuit.operating_point(0.0, &[0.0, 0.0]).unwrap();
    let again = circuit.transient_from(&start, &settings, &done).unwrap();
    assert_eq!(whole.time, again.time);
    assert_eq!(whole.values, again.values);
    assert_eq!(whole.work.steps, again.work.steps);
    assert!(again.work.newton < whole.work.newton, "the DC start's iterations belong to the first run only");
}

#[test]
fn work_counts_follow_the_transient() {
    let circuit = ladder();
    let out = circuit.unknown("OUT").unwrap();
    let done = |_: f64, x: &DVector<f64>| (x[out] - VDD).abs() < 1e-3 * VDD;
    let trace = circuit.transient(&[0.0, 0.0], &Settings::for_ramp(20e-12, VDD), &done).unwrap();
    let work = trace.work;
    assert_eq!(work.runs, 1);
    assert_eq!(work.steps as usize, trace.time.len() - 1);
    assert!(work.newton >= work.steps, "{work:?}");
    // two devices at every system the Newton iterations and their checks evaluate
    assert_eq!(work.evaluations % 2, 0, "{work:?}");
    assert!(work.evaluations >= 2 * (work.newton + work.steps), "{work:?}");
}

#[test]
fn transient_from_refuses_a_start_that_is_not_dc() {
    let circuit = ladder();
    let done = |time: f64, _: &DVector<f64>| time > 1e-9;
    let settings = Settings::for_ramp(20e-12, VDD);
    let error = circuit.transient_from(&DVector::from_vec(vec![0.5, 0.0]), &settings, &done).unwrap_err();
    assert!(format!("{error:#}").contains("not a DC point"), "{error:#}");
    let error = circuit.transient_from(&DVector::from_vec(vec![0.0]), &settings, &done).unwrap_err();
    assert!(format!("{error:#}").contains("holds 1 nodes"), "{error:#}");
}

// LU
#[test]
fn lu_in_place_matches_nalgebra() {
    // a small first pivot, so that rows must be swapped
    let matrix = DMatrix::from_row_slice(4, 4, &[1e-3, 2.0, -1.0, 0.5, 3.0, -0.2, 0.7, 1.1, -2.0, 0.4, 5.0, 0.3, 0.9, 1.7, -0.6, 4.0]);
    let rhs = DVector::from_vec(vec![1.0, -2.0, 0.5, 3.0]);
    let want = matrix.clone().lu().solve(&rhs).unwrap();
    let (mut factors, mut got) = (matrix.clone(), rhs.clone());
    solve_in_place(&mut factors, &mut got).unwrap();
    for (a, b) in got.iter().zip(want.iter()) {
        assert!((a - b).abs() <= 1e-12 * b.abs().max(1.0), "{got:?} against {want:?}");
    }
    assert!((&matrix * &got - &rhs).amax() < 1e-12);
}

#[test]
fn lu_refuses_a_singular_or_mismatched_system() {
    let singular = DMatrix::from_row_slice(3, 3, &[1.0, 0.0, 2.0, 3.0, 0.0, 4.0, 5.0, 0.0, 6.0]);
    let mut rhs = DVector::from_vec(vec![1.0, 2.0, 3.0]);
    let error = solve_in_place(&mut singular.clone(), &mut rhs).unwrap_err();
    assert!(format!("{error:#}").contains("singular"), "{error:#}");
    let mut short = DVector::from_vec(vec![1.0, 2.0]);
    let error = solve_in_place(&mut DMatrix::identity(3, 3), &mut short).unwrap_err();
    assert!(format!("{error:#}").contains("3x3"), "{error:#}");
}

// LIMITS
/// A current source that flips with the sign of Vds has no DC solution with only gmin to hold the node.
#[test]
fn impossible_operating_point_fails() {
    let source = synthetic(&|_, _, _| 1e-6, [&zero, &zero, &zero]);
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    let circuit = Circuit::new(&rc, &tables(source), VDD, &[("IN".to_string(), Waveform::Dc(0.0))], &[("OUT".to_string(), CAPACITANCE)]).unwrap();
    let error = match circuit.operating_point(0.0, &[0.9]) {
        Ok(x) => panic!("operating point {x:?}"),
        Err(error) => format!("{error:#}"),
    };
    assert!(error.contains("did not converge"), "{error}");
}

#[test]
fn transient_that_never_ends_fails() {
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    let circuit = Circuit::new(&rc, &tables(resistor()), VDD, &[("IN".to_string(), ramp(1e-12))], &[("OUT".to_string(), CAPACITANCE)]).unwrap();
    let never = |_: f64, _: &DVector<f64>| false;
    let error = match circuit.transient(&[0.0], &Settings::for_ramp(1e-12, VDD), &never) {
        Ok(trace) => panic!("ended after {} points", trace.time.len()),
        Err(error) => format!("{error:#}"),
    };
    assert!(error.contains(&format!("hit {MAX_STEPS} steps")), "{error}");
}

#[test]
fn undriven_and_unknown_ports_fail() {
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    let error = Circuit::new(&rc, &tables(resistor()), VDD, &[("NOPE".to_string(), Waveform::Dc(0.0))], &[]).unwrap_err().to_string();
    assert!(error.contains("NOPE is not a port"), "{error}");

    let error = Circuit::new(&rc, &TableSet::new(), VDD, &[("IN".to_string(), Waveform::Dc(0.0))], &[]).unwrap_err().to_string();
    assert!(error.contains("no table for nfet_01v8_w1.00_l1.00"), "{error}");

    let error = Circuit::new(&rc, &tables(resistor()), VDD, &[("IN".to_string(), Waveform::Dc(0.0))], &[("IN".to_string(), 1e-15)]).unwrap_err().to_string();
    assert!(error.contains("no node IN to load"), "{error}");
}

// STEP INPUT
fn step() -> Waveform {
    ramp(0.0)
}

#[test]
fn step_into_rc_matches_closed_form() {
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    let circuit = Circuit::new(&rc, &tables(resistor()), VDD, &[("IN".to_string(), step())], &[("OUT".to_string(), CAPACITANCE)]).unwrap();
    let trace = charge_up(&circuit, 0.0);
    let out = trace.node(circuit.unknown("OUT").unwrap());

    // no coupling, so the jump leaves the output where it was
    assert_eq!(&trace.time[..2], &[0.0, 0.0]);
    assert!(out[1].abs() < 1e-9, "{}", out[1]);
    let half = measure::crossing(&trace.time, &out, 0.5 * VDD, Edge::Rise, 0.0).unwrap();
    let want = TAU * 2f64.ln();
    assert!((half - want).abs() < 2e-3 * want, "delay {:.4} ps, closed form {:.4} ps", half * 1e12, want * 1e12);
    let low = measure::crossing(&trace.time, &out, 0.2 * VDD, Edge::Rise, 0.0).unwrap();
    let high = measure::crossing(&trace.time, &out, 0.8 * VDD, Edge::Rise, 0.0).unwrap();
    let want = TAU * 4f64.ln();
    assert!(((high - low) - want).abs() < 5e-3 * want, "20-80% {:.4} ps, closed form {:.4} ps", (high - low) * 1e12, want * 1e12);
}

/// A resistor R with a linear capacitance Cc across it, from IN to OUT.
fn coupled_resistor() -> Arc<DeviceTable> {
    synthetic(&|_, vds, _| vds / RESISTANCE, [&zero, &|_, vds, _| COUPLING * vds, &|_, vds, _| -COUPLING * vds])
}

const COUPLING: f64 = 2e-15;

#[test]
fn step_through_coupling_shares_charge_then_settles() {
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    let circuit = Circuit::new(&rc, &tables(coupled_resistor()), VDD, &[("IN".to_string(), step())], &[("OUT".to_string(), CAPACITANCE)]).unwrap();
    let trace = charge_up(&circuit, 0.0);
    let out = trace.node(circuit.unknown("OUT").unwrap());

    // the jump divides the step between Cc and CL, then OUT settles with R (Cc + CL)
    let total = COUPLING + CAPACITANCE;
    let jump = VDD * COUPLING / total;
    assert!((out[1] - jump).abs() < 1e-6, "jump to {:.6} V, charge share {:.6} V", out[1], jump);
    let tau = RESISTANCE * total;
    let want = tau * ((VDD - jump) / (0.5 * VDD)).ln();
    let half = measure::crossing(&trace.time, &out, 0.5 * VDD, Edge::Rise, 0.0).unwrap();
    assert!((half - want).abs() < 2e-3 * want, "delay {:.4} ps, closed form {:.4} ps", half * 1e12, want * 1e12);

    // charge held across the jump, and balanced after it
    let before = circuit.node_totals_before(&DVector::from_column_slice(&trace.values[0]), 0.0).unwrap().0;
    let after = circuit.node_totals(&DVector::from_column_slice(&trace.values[1]), 0.0).unwrap().0;
    assert!((after[0] - before[0]).abs() < 1e-21, "{} C against {} C", after[0], before[0]);
    let settled = Trace { time: trace.time[1..].to_vec(), values: trace.values[1..].to_vec(), ..trace.clone() };
    let balance = charge_balance(&circuit, &settled);
    assert!(balance.iter().all(|q| q.abs() < 1e-18), "{balance:?}");
}

#[test]
fn late_step_jumps_by_the_same_share() {
    // a step 5 ps in, after the solver has taken steps of its own
    let late = Waveform::Ramp { start: 5e-12, duration: 0.0, from: 0.0, to: VDD };
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    let circuit = Circuit::new(&rc, &tables(coupled_resistor()), VDD, &[("IN".to_string(), late)], &[("OUT".to_string(), CAPACITANCE)]).unwrap();
    let trace = charge_up(&circuit, 0.0);
    let out = trace.node(circuit.unknown("OUT").unwrap());
    let at = trace.time.iter().position(|&t| t == 5e-12).expect("no point at the step");
    assert_eq!(trace.time[at + 1], 5e-12, "the jump is a second point at the same time");
    assert!(out[at].abs() < 1e-9, "{} V before the step", out[at]);
    let jump = VDD * COUPLING / (COUPLING + CAPACITANCE);
    assert!((out[at + 1] - jump).abs() < 1e-6, "jump to {:.6} V, charge share {:.6} V", out[at + 1], jump);
}

#[test]
fn jump_larger_than_the_step_limit_is_taken() {
    // the share is 0.9 V, far above 2% of VDD, yet the jump is not a time step
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    let circuit = Circuit::new(&rc, &tables(coupled_resistor()), VDD, &[("IN".to_string(), step())], &[("OUT".to_string(), COUPLING)]).unwrap();
    let trace = charge_up(&circuit, 0.0);
    let out = trace.node(circuit.unknown("OUT").unwrap());
    assert!((out[1] - 0.5 * VDD).abs() < 1e-6, "{}", out[1]);
    let steps = out.windows(2).skip(1).map(|w| (w[1] - w[0]).abs()).fold(0.0, f64::max);
    assert!(steps <= 0.02 * VDD * (1.0 + 1e-9), "largest step after the jump {steps} V");
}

#[test]
fn non_finite_drive_stops_with_the_time() {
    let rc = cell(vec![element("X0", "IN", "OUT")]);
    let broken = Waveform::Ramp { start: 0.0, duration: 1e-12, from: 0.0, to: f64::NAN };
    let circuit = Circuit::new(&rc, &tables(resistor()), VDD, &[("IN".to_string(), broken)], &[("OUT".to_string(), CAPACITANCE)]).unwrap();
    let error = match circuit.transient(&[0.0], &Settings::for_ramp(1e-12, VDD), &|_, _| false) {
        Ok(trace) => panic!("ended after {} points", trace.time.len()),
        Err(error) => format!("{error:#}"),
    };
    assert!(error.contains("not finite") && error.contains(" ps"), "{error}");

    let circuit = Circuit::new(&rc, &tables(resistor()), VDD, &[("IN".to_string(), Waveform::Dc(f64::NAN))], &[("OUT".to_string(), CAPACITANCE)]).unwrap();
    let error = format!("{:#}", circuit.operating_point(0.0, &[0.0]).unwrap_err());
    assert!(error.contains("not finite") && error.contains("at 0.000 ps"), "{error}");
}


// WIRING CAPACITORS
fn rc_delay(rc: &Subckt, load: f64) -> f64 {
    let duration = TAU / 1000.0;
    let circuit = Circuit::new(rc, &tables(resistor()), VDD, &[("IN".to_string(), ramp(duration))], &[("OUT".to_string(), load)]).unwrap();
    let trace = charge_up(&circuit, duration);
    let out = trace.node(circuit.unknown("OUT").unwrap());
    measure::crossing(&trace.time, &out, 0.5 * VDD, Edge::Rise, 0.0).unwrap() - duration / 2.0
}

#[test]
fn a_grounded_wiring_capacitor_is_a_load() {
    let mut rc = cell(vec![element("X0", "IN", "OUT")]);
    let loaded = rc_delay(&rc, CAPACITANCE);
    rc.capacitors = vec![wire("Cw0", "OUT", "VGND", CAPACITANCE)];
    let wired = rc_delay(&rc, 0.0);
    assert!((wired - loaded).abs() < 1e-6 * loaded, "wired {wired:e} s, loaded {loaded:e} s");
    // to the supply instead of ground: the same charge for a node that the rail does not move
    rc.capacitors = vec![wire("Cw0", "VPWR", "OUT", CAPACITANCE)];
    let to_supply = rc_delay(&rc, 0.0);
    assert!((to_supply - loaded).abs() < 1e-6 * loaded, "to VPWR {to_supply:e} s, loaded {loaded:e} s");
}

#[test]
fn two_capacitors_between_the_same_nets_add() {
    let mut rc = cell(vec![element("X0", "IN", "OUT")]);
    rc.capacitors = vec![wire("Cw0", "OUT", "VGND", 0.3 * CAPACITANCE), wire("Cw1", "VGND", "OUT", 0.7 * CAPACITANCE)];
    let two = rc_delay(&rc, 0.0);
    rc.capacitors = vec![wire("Cw0", "OUT", "VGND", CAPACITANCE)];
    let one = rc_delay(&rc, 0.0);
    assert!((two - one).abs() < 1e-6 * one, "two {two:e} s, one {one:e} s");
    rc.capacitors = vec![wire("Cw0", "OUT", "VGND", 0.3 * CAPACITANCE)];
    let part = rc_delay(&rc, 0.0);
    assert!(part < 0.5 * one, "a single part {part:e} s against both {one:e} s");
}

/// A step on IN couples through Cm into OUT, which holds Cg to ground behind a resistor: the
/// output jumps by VDD Cm / (Cm + Cg) at once, then relaxes back to IN's level.
#[test]
fn a_capacitor_to_a_driven_input_feeds_its_edge_through() {
    let (coupling, grounded) = (2e-15, 6e-15);
    let mut rc = cell(vec![element("X0", "IN", "OUT")]);
    rc.capacitors = vec![wire("Cm", "IN", "OUT", coupling), wire("Cg", "OUT", "VGND", grounded)];
    let step = Waveform::Ramp { start: 0.0, duration: 0.0, from: 0.0, to: VDD };
    let circuit = Circuit::new(&rc, &tables(resistor()), VDD, &[("IN".to_string(), step)], &[]).unwrap();
    let trace = charge_up(&circuit, 0.0);
    let out = trace.node(circuit.unknown("OUT").unwrap());
    let jump = out.iter().zip(&trace.time).find(|(_, t)| **t > 0.0).map(|(v, _)| *v).unwrap();
    let want = VDD * coupling / (coupling + grounded);
    assert!((jump - want).abs() < 0.02 * want, "jump {jump} V against {want} V");
    // the input's source sees the coupling charge: Cm (VIN - VOUT)
    let x = DVector::from_column_slice(&[jump]);
    let charge = circuit.node_charge("IN", &x, 1e-15).unwrap();
    assert!((charge - coupling * (VDD - jump)).abs() < 1e-3 * coupling * VDD, "{charge:e} C");
}
