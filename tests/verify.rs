use skreff::rng::SplitMix;
use skreff::measure::Edge;
use skreff::measure::Timing;
use skreff::verify::{Case, PinCase, capacitance_error, edge_rule, draw_points, edge_capacitance, median, misses_bound, normalised_error, parse_pin_charges, parse_results, worst_index};

// BOUND
#[test]
fn point_just_past_five_percent_fails_and_just_inside_passes() {
    assert!(misses_bound(105.1e-12, 100e-12));
    assert!(!misses_bound(104.9e-12, 100e-12));
    assert!(misses_bound(94.9e-12, 100e-12));
    assert!(!misses_bound(95.1e-12, 100e-12));
}

#[test]
fn two_picoseconds_hold_where_five_percent_is_less() {
    assert!(!misses_bound(11.9e-12, 10e-12));
    assert!(misses_bound(12.1e-12, 10e-12));
    assert!((normalised_error(12e-12, 10e-12, 0.05, 2.0) - 1.0).abs() < 1e-9);
}

#[test]
fn negative_delays_are_judged_on_their_size() {
    assert!(!misses_bound(-31.0e-12, -30e-12));
    assert!(misses_bound(-27.9e-12, -30e-12));
}

// WORST AND MEDIAN
#[test]
fn worst_pick_takes_unequal_values_in_both_orders() {
    assert_eq!(worst_index(&[0.2, 0.9]), Some(1));
    assert_eq!(worst_index(&[0.9, 0.2]), Some(0));
    assert_eq!(worst_index(&[0.5, 0.5]), Some(0));
    assert_eq!(worst_index(&[]), None);
}

#[test]
fn a_nan_is_the_worst_and_has_no_median() {
    assert_eq!(worst_index(&[0.2, f64::NAN, 0.9]), Some(1));
    assert_eq!(median(&[0.1, f64::NAN]), None);
}

#[test]
fn median_of_odd_and_even_counts() {
    assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
    assert_eq!(median(&[4.0, 1.0, 2.0, 3.0]), Some(2.5));
    assert_eq!(median(&[]), None);
}

// DRAWS
#[test]
fn draws_stay_inside_the_grid_and_off_its_points() {
    let slews = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5];
    let loads = [0.0005, 0.0013, 0.0036, 0.0095, 0.025, 0.068, 0.18];
    let mut rng = SplitMix::new(1);
    let points = draw_points(&mut rng, 50, &slews, &loads).unwrap();
    assert_eq!(points.len(), 50);
    for (slew, load) in &points {
        assert!(*slew > slews[0] && *slew < slews[6]);
        assert!(*load > loads[0] && *load < loads[6]);
        assert!(!slews.contains(slew) && !loads.contains(load));
    }

    let mut again = SplitMix::new(1);
    assert_eq!(points, draw_points(&mut again, 50, &slews, &loads).unwrap());
}

#[test]
fn draws_from_an_empty_index_fail() {
    let mut rng = SplitMix::new(1);
    assert!(draw_points(&mut rng, 3, &[], &[0.001, 0.1]).is_err());
}

// NGSPICE LOG
const LOG: &str = "Total analysis time (seconds) = 0.01\nRESULT 0 1.5E-10 1.2E-10 1.8E-10 -3.6E-15\nTotal analysis time (seconds) = 0.05\nRESULT 1 2E-10 1.9E-10 2.4E-10 3.5E-15\nTotal analysis time (seconds) = 0.08\n";

#[test]
fn results_and_times_are_read_in_order() {
    let (results, times) = parse_results(LOG, 2).unwrap();
    assert_eq!(results[1], [2e-10, 1.9e-10, 2.4e-10, 3.5e-15]);
    assert_eq!(times.len(), 2);
    assert!((times[0] - 0.04).abs() < 1e-12);
}

#[test]
fn a_missing_result_fails() {
    let error = parse_results(LOG, 3).unwrap_err();
    assert!(error.to_string().contains("no result for point 2"), "{error}");
}

#[test]
fn a_failed_measure_leaves_a_short_line_and_fails() {
    let log = "RESULT 0 1.5E-10 1.2E-10 1.8E-10\n";
    assert!(parse_results(log, 1).unwrap_err().to_string().contains("garbled"));
}

#[test]
fn a_garbled_or_nan_value_fails() {
    assert!(parse_results("RESULT 0 1.5E-10 x 1.8E-10 1E-15\n", 1).is_err());
    assert!(parse_results("RESULT 0 1.5E-10 nan 1.8E-10 1E-15\n", 1).is_err());
    assert!(parse_results("RESULT 7 1.5E-10 1.2E-10 1.8E-10 1E-15\n", 1).is_err());
    assert!(parse_results("Total analysis time (seconds) = soon\n", 0).is_err());
}

#[test]
fn a_point_reported_twice_fails() {
    let log = "RESULT 0 1E-10 1E-10 2E-10 1E-15\nRESULT 0 1E-10 1E-10 2E-10 1E-15\n";
    assert!(parse_results(log, 1).unwrap_err().to_string().contains("two results"));
}

// PIN CAPACITANCE
#[test]
fn capacitance_just_past_three_percent_fails_and_just_inside_passes() {
    assert!(capacitance_error(4.125e-15, 4.0e-15) > 1.0);
    assert!(capacitance_error(4.115e-15, 4.0e-15) < 1.0);
    assert!(capacitance_error(3.875e-15, 4.0e-15) > 1.0);
}

#[test]
fn a_tenth_of_a_femtofarad_holds_where_three_percent_is_less() {
    assert!(capacitance_error(1.09e-15, 1.0e-15) < 1.0);
    assert!(capacitance_error(1.11e-15, 1.0e-15) > 1.0);
}

#[test]
fn charge_of_a_falling_edge_is_read_with_its_sign() {
    // the source's current is positive into its plus terminal, so a rising pin draws a negative integral
    let vdd = 1.8;
    assert!((edge_capacitance(-3.6e-15, Edge::Rise, vdd) - 2e-15).abs() < 1e-21);
    assert!((edge_capacitance(3.6e-15, Edge::Fall, vdd) - 2e-15).abs() < 1e-21);
    assert!(edge_capacitance(3.6e-15, Edge::Rise, vdd) < 0.0, "a swapped edge gives a negative capacitance");
}

#[test]
fn slow_swing_charges_become_capacitances() {
    let log = "PINCHARGE 0 -3.6E-15 3.5E-15\nPINCHARGE 1 -7.2E-15 7.2E-15\n";
    let charges = parse_pin_charges(log, 2, 1.8).unwrap();
    assert!((charges[0].0 - 2e-15).abs() < 1e-21 && (charges[0].1 - 3.5e-15 / 1.8).abs() < 1e-21);
    assert!((charges[1].1 - 4e-15).abs() < 1e-21);
}

#[test]
fn a_missing_or_garbled_pin_charge_fails() {
    assert!(parse_pin_charges("PINCHARGE 0 -3.6E-15 3.5E-15\n", 2, 1.8).is_err());
    assert!(parse_pin_charges("PINCHARGE 0 -3.6E-15\n", 1, 1.8).is_err());
    assert!(parse_pin_charges("PINCHARGE 0 -3.6E-15 soon\n", 1, 1.8).is_err());
    assert!(parse_pin_charges("", 1, 1.8).is_err());
}

fn pin_case(table: f64, rise: Option<f64>, fall: Option<f64>) -> PinCase {
    PinCase { cell: "sky130_fd_sc_hd__nand2_2".into(), pin: "B".into(), side_state: 1, side: "A=1".into(), table, rise, fall }
}

#[test]
fn pin_error_is_the_worse_edge_in_both_orders() {
    let rise_worse = pin_case(4.0e-15, Some(4.2e-15), Some(4.01e-15)).error().unwrap();
    let fall_worse = pin_case(4.0e-15, Some(4.01e-15), Some(4.2e-15)).error().unwrap();
    assert!(rise_worse > 1.0 && fall_worse > 1.0);
    assert!((rise_worse - fall_worse).abs() < 1e-9);
}

#[test]
fn a_pin_without_an_ngspice_figure_fails() {
    assert!(pin_case(4.0e-15, None, Some(4.0e-15)).error().is_err());
    assert!(pin_case(4.0e-15, Some(4.0e-15), None).error().is_err());
}

// EDGE RULE
fn rule_case(side_state: usize, solver: f64, reference: Option<f64>) -> Case {
    Case {
        cell: "sky130_fd_sc_hd__a21oi_1".into(),
        pin: "B1".into(),
        output: "Y".into(),
        input_edge: Edge::Rise,
        output_edge: Edge::Fall,
        side_state,
        side: String::new(),
        slew: 122.474e-12,
        load: 5.9e-15,
        solver: Timing { delay: 5e-11, slew: 4e-11 },
        solver_capacitance: solver,
        solver_seconds: 0.0,
        reference: None,
        reference_capacitance: reference,
        rule: true,
    }
}

#[test]
fn edge_rule_takes_the_greatest_state_in_both_orders() {
    let small = rule_case(0, 1.8e-15, Some(1.75e-15));
    let large = rule_case(1, 2.0e-15, Some(2.2e-15));
    for cases in [[&small, &large], [&large, &small]] {
        let (solver, reference, share) = edge_rule(&cases).unwrap();
        assert_eq!((solver, reference), (2.0e-15, 2.2e-15));
        assert!(share > 1.0, "2.0 against 2.2 fF is past 0.1 fF: {share}");
    }
}

#[test]
fn edge_rule_without_cases_or_ngspice_figure_fails() {
    assert!(edge_rule(&[]).is_err());
    let missing = rule_case(0, 1.8e-15, None);
    assert!(edge_rule(&[&missing]).unwrap_err().to_string().contains("no ngspice charge"));
}
