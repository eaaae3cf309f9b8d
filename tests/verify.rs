use skreff::rng::SplitMix;
use skreff::solver::measure::Edge;
use skreff::liberty::read_header;
use skreff::checks::verify::{
    PinCase, WrittenPin, capacitance_error, draw_points, edge_capacitance, load_unit_farads, median, misses_bound, normalised_error, parse_pin_charges,
    parse_results, read_written_pin, worst_index, written_check,
};
use std::path::Path;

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

// WRITTEN CAPACITANCE
fn written(capacitance: f64, rise: f64, fall: f64) -> WrittenPin {
    WrittenPin { cell: "sky130_fd_sc_hd__nand2_2".into(), pin: "B".into(), capacitance: capacitance * 1e-15, rise: rise * 1e-15, fall: fall * 1e-15 }
}

fn slow_swing(side_state: usize, rise: f64, fall: f64) -> PinCase {
    PinCase { side_state, ..pin_case(0.0, Some(rise * 1e-15), Some(fall * 1e-15)) }
}

fn both(value: f64) -> (f64, f64) {
    (value * 1e-15, value * 1e-15)
}

#[test]
fn written_rise_and_fall_may_differ_from_each_other_and_from_capacitance() {
    // capacitance is the slow swing, rise and fall each the delay-matched figure of its edge
    let swing = slow_swing(1, 4.0471, 4.0013);
    let check = written_check(&written(4.0467, 3.8, 3.3), &[&swing], (3.8e-15, 3.3e-15)).unwrap();
    assert!(!check.misses(), "{check:?}");
}

#[test]
fn written_edge_figure_just_past_three_percent_fails_on_either_edge_both_ways() {
    let swing = slow_swing(1, 4.0, 4.0);
    let matched = (3.8e-15, 3.4e-15);
    let inside = written_check(&written(4.0, 3.91, 3.50), &[&swing], matched).unwrap();
    assert!(inside.edge_share < 1.0 && !inside.misses(), "{inside:?}");
    for (rise, fall) in [(3.92, 3.4), (3.68, 3.4), (3.8, 3.51), (3.8, 3.29)] {
        let check = written_check(&written(4.0, rise, fall), &[&swing], matched).unwrap();
        assert!(check.edge_share > 1.0 && check.misses(), "rise {rise}, fall {fall}: {check:?}");
        assert_eq!(check.share, check.edge_share.max(check.slow_share));
    }
}

#[test]
fn written_rise_and_fall_are_held_to_their_own_edge_not_swapped() {
    let swing = slow_swing(1, 4.0, 4.0);
    assert!(!written_check(&written(4.0, 3.8, 3.4), &[&swing], (3.8e-15, 3.4e-15)).unwrap().misses());
    assert!(written_check(&written(4.0, 3.4, 3.8), &[&swing], (3.8e-15, 3.4e-15)).unwrap().misses());
}

#[test]
fn written_edge_figure_of_a_small_pin_holds_a_tenth_of_a_femtofarad() {
    let swing = slow_swing(1, 1.2, 1.2);
    assert!(!written_check(&written(1.2, 1.09, 1.09), &[&swing], both(1.0)).unwrap().misses());
    assert!(written_check(&written(1.2, 1.11, 1.09), &[&swing], both(1.0)).unwrap().misses());
    assert!(written_check(&written(1.2, 1.09, 1.11), &[&swing], both(1.0)).unwrap().misses());
}

#[test]
fn written_check_without_a_positive_matched_figure_fails() {
    let swing = slow_swing(1, 4.0, 4.0);
    for reference in [0.0, -4.0e-15, f64::NAN, f64::INFINITY] {
        assert!(written_check(&written(4.0, 4.0, 4.0), &[&swing], (reference, 4.0e-15)).is_err(), "rise {reference}");
        assert!(written_check(&written(4.0, 4.0, 4.0), &[&swing], (4.0e-15, reference)).is_err(), "fall {reference}");
    }
}

#[test]
fn written_three_alike_pass() {
    let swing = slow_swing(1, 4.0471, 4.0013);
    let check = written_check(&written(4.0467, 4.0467, 4.0467), &[&swing], both(4.0467)).unwrap();
    assert!(!check.misses(), "{check:?}");
}

#[test]
fn written_capacitance_just_past_three_percent_fails_and_just_inside_passes() {
    let swing = slow_swing(1, 4.0, 4.0);
    let past = written_check(&written(4.125, 4.125, 4.125), &[&swing], both(4.125)).unwrap();
    assert!(past.share > 1.0 && past.misses());
    let inside = written_check(&written(4.115, 4.115, 4.115), &[&swing], both(4.115)).unwrap();
    assert!(inside.share < 1.0 && !inside.misses());
    let below = written_check(&written(3.875, 3.875, 3.875), &[&swing], both(3.875)).unwrap();
    assert!(below.misses());
}

#[test]
fn written_capacitance_is_held_to_the_fall_on_its_own() {
    let swing = slow_swing(1, 4.12, 3.99);
    let check = written_check(&written(4.12, 4.12, 4.12), &[&swing], both(4.12)).unwrap();
    assert!(check.share > 1.0 && check.misses(), "{check:?}");
    assert_eq!(check.reference(4.12 * 1e-15), 3.99 * 1e-15);
}

#[test]
fn written_capacitance_of_a_small_pin_holds_a_tenth_of_a_femtofarad() {
    let swing = slow_swing(1, 1.0, 1.0);
    assert!(written_check(&written(1.11, 1.11, 1.11), &[&swing], both(1.11)).unwrap().misses());
    assert!(!written_check(&written(1.09, 1.09, 1.09), &[&swing], both(1.09)).unwrap().misses());
}

#[test]
fn written_capacitance_takes_the_largest_state_in_both_orders() {
    let first = slow_swing(1, 2.0, 2.3);
    let second = slow_swing(2, 2.2, 2.1);
    for cases in [[&first, &second], [&second, &first]] {
        let check = written_check(&written(2.25, 2.25, 2.25), &cases, both(2.25)).unwrap();
        assert_eq!((check.reference_rise, check.reference_fall), (2.2 * 1e-15, 2.3 * 1e-15));
        assert!((check.share - 0.5).abs() < 1e-6, "{}", check.share);
    }
}

#[test]
fn written_capacitance_without_ngspice_figures_fails() {
    assert!(written_check(&written(4.0, 4.0, 4.0), &[], both(4.0)).is_err());
    let missing = pin_case(4.0e-15, Some(4.0e-15), None);
    assert!(written_check(&written(4.0, 4.0, 4.0), &[&missing], both(4.0)).unwrap_err().to_string().contains("no ngspice capacitance"));
    let other = PinCase { pin: "A".into(), ..slow_swing(2, 4.0, 4.0) };
    assert!(written_check(&written(4.0, 4.0, 4.0), &[&other], both(4.0)).is_err());
}

const CASE: &str = "tests/cases/verify/written_capacitance.lib";

fn case_text() -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(CASE)).unwrap()
}

fn line_of(text: &str, pattern: &str) -> usize {
    text[..text.find(pattern).unwrap()].matches('\n').count() + 1
}

#[test]
fn written_pin_is_read_in_the_load_unit() {
    let text = case_text();
    let farads = load_unit_farads(&read_header(&text, CASE).unwrap()).unwrap();
    assert_eq!(farads, 1e-12);
    let pin = read_written_pin(&text, CASE, farads, "case_nand3", "A").unwrap();
    assert!((pin.capacitance - 2.0582e-15).abs() < 1e-24);
    assert_eq!((pin.rise, pin.fall), (pin.capacitance, pin.capacitance));

    let femto = text.replace("capacitive_load_unit(1.000000000, \"pf\")", "capacitive_load_unit(1.000000000, \"ff\")");
    assert_eq!(load_unit_farads(&read_header(&femto, CASE).unwrap()).unwrap(), 1e-15);
    let nano = text.replace("\"pf\"", "\"nf\"");
    let error = load_unit_farads(&read_header(&nano, CASE).unwrap()).unwrap_err().to_string();
    assert!(error.contains("neither ff nor pf"), "{error}");
}

#[test]
fn written_pin_without_rise_capacitance_fails() {
    let text = case_text();
    let error = read_written_pin(&text, CASE, 1e-12, "case_nand3", "B").unwrap_err().to_string();
    let line = line_of(&text, "pin (\"B\")");
    assert_eq!(error, format!("{CASE}:{line}: pin B of cell case_nand3 has no rise_capacitance"));
}

#[test]
fn written_pin_with_a_garbled_number_fails() {
    let text = case_text();
    let error = read_written_pin(&text, CASE, 1e-12, "case_nand3", "C").unwrap_err().to_string();
    let line = line_of(&text, "0.0017436OO000");
    assert_eq!(error, format!("{CASE}:{line}: fall_capacitance of case_nand3/C value '0.0017436OO000' is not a number"));
}

#[test]
fn written_pin_of_a_missing_pin_or_cell_fails() {
    let text = case_text();
    let error = read_written_pin(&text, CASE, 1e-12, "case_nand3", "D").unwrap_err().to_string();
    assert!(error.contains("cell case_nand3 has no pin D"), "{error}");
    let error = read_written_pin(&text, CASE, 1e-12, "nokit_nand3", "A").unwrap_err().to_string();
    assert!(error.contains("cell nokit_nand3 is not in the Liberty text"), "{error}");
    let error = read_written_pin(&text, CASE, 1e-12, "case_nand3", "Y").unwrap_err().to_string();
    assert!(error.contains("pin Y of cell case_nand3 has no capacitance"), "{error}");
}
