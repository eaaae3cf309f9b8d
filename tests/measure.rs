mod common;

use skreff::cell::logic::Sense;
use skreff::solver::Waveform;
use skreff::solver::characterise::{ArcPoint, input_edge_for, slowest, solve_load};
use skreff::solver::measure::{Edge, Thresholds, Timing, crossing, timing};

fn hd() -> Thresholds {
    common::hd_thresholds()
}

fn point(delay_ps: f64, state: usize) -> ArcPoint {
    ArcPoint {
        side_state: state,
        input_edge: Edge::Rise,
        output_edge: Edge::Fall,
        timing: Timing { delay: delay_ps * 1e-12, slew: 10e-12 },
        input_capacitance: 2e-15,
        max_excess: 0.0,
        work: Default::default(),
    }
}

// RAMP
#[test]
fn index_slew_is_the_twenty_eighty_time_times_the_derate() {
    let ramp = hd().ramp(Edge::Rise, 40e-12, 0.0, 1.8);
    let Waveform::Ramp { duration, from, to, .. } = ramp else { panic!("not a ramp") };
    assert!((duration - 40e-12 / 0.6).abs() < 1e-18);
    assert_eq!((from, to), (0.0, 1.8));

    let mut derated = hd();
    derated.derate = 0.75;
    let Waveform::Ramp { duration, .. } = derated.ramp(Edge::Fall, 40e-12, 0.0, 1.8) else { panic!("not a ramp") };
    assert!((duration - 50e-12).abs() < 1e-18, "hdll: index 40 ps is a 30 ps 20-80% edge and a 50 ps ramp");
}

#[test]
fn falling_ramp_passes_its_threshold_from_the_top() {
    let mut thresholds = hd();
    thresholds.input_fall = 40.0;
    let ramp = thresholds.ramp(Edge::Fall, 60e-12, 5e-12, 1.8);
    let time = thresholds.input_time(Edge::Fall, &ramp).unwrap();
    let level = ramp.at(time);
    assert!((level - 0.72).abs() < 1e-9, "40% of 1.8 V is 0.72 V, got {level}");
}

fn hdll() -> Thresholds {
    Thresholds { derate: 0.75, ..hd() }
}

fn ramp_time(thresholds: &Thresholds, index: f64) -> f64 {
    let Waveform::Ramp { duration, .. } = thresholds.ramp(Edge::Rise, index, 0.0, 1.8) else { panic!("not a ramp") };
    duration
}

#[test]
fn one_physical_edge_is_index_40_ps_in_hd_and_53_ps_in_hdll() {
    let hd_ramp = ramp_time(&hd(), 40e-12);
    let hdll_ramp = ramp_time(&hdll(), 40e-12 / 0.75);
    assert!((hd_ramp - hdll_ramp).abs() < 1e-18, "{hd_ramp:e} s against {hdll_ramp:e} s");
    assert!((hd_ramp - 40e-12 / 0.6).abs() < 1e-18);

    // a derate taken the wrong way round gives another edge
    let swapped = Thresholds { derate: 1.0 / 0.75, ..hd() };
    let wrong = ramp_time(&swapped, 40e-12 / 0.75);
    assert!(wrong > 1.5 * hd_ramp, "swapped derate gives {wrong:e} s, the edge is {hd_ramp:e} s");
}

#[test]
fn hdll_output_slew_is_its_twenty_eighty_time_over_the_derate() {
    // output falls linearly from 1.8 V to 0 over 100 ps: 60 ps between 80% and 20%
    let time: Vec<f64> = (0..=200).map(|k| k as f64 * 1e-12).collect();
    let output: Vec<f64> = time.iter().map(|&t| (1.8 - 1.8 * (t - 50e-12) / 100e-12).clamp(0.0, 1.8)).collect();
    let ramp = hdll().ramp(Edge::Rise, 40e-12, 0.0, 1.8);
    let measured = timing(&hdll(), 1.8, Edge::Rise, &ramp, Edge::Fall, &time, &output).unwrap();
    assert!((measured.slew - 60e-12 / 0.75).abs() < 1e-15, "{:e}", measured.slew);
    let plain = timing(&hd(), 1.8, Edge::Rise, &hd().ramp(Edge::Rise, 40e-12, 0.0, 1.8), Edge::Fall, &time, &output).unwrap();
    assert!((plain.slew - 60e-12).abs() < 1e-15, "{:e}", plain.slew);
}

#[test]
fn input_time_of_a_dc_source_fails() {
    assert!(hd().input_time(Edge::Rise, &Waveform::Dc(0.0)).is_err());
}

// CROSSINGS
#[test]
fn crossing_interpolates_between_points_and_keeps_its_direction() {
    let time = [0.0, 1.0, 2.0, 3.0];
    let values = [0.0, 1.0, 0.2, 1.2];
    assert_eq!(crossing(&time, &values, 0.5, Edge::Rise, 0.0), Some(0.5));
    assert!((crossing(&time, &values, 0.5, Edge::Fall, 0.0).unwrap() - 1.625).abs() < 1e-12);
    assert!((crossing(&time, &values, 0.5, Edge::Rise, 1.5).unwrap() - 2.3).abs() < 1e-12);
    assert_eq!(crossing(&time, &values, 2.0, Edge::Rise, 0.0), None);
}

/// Output that falls linearly from 1.8 V to 0 between 100 and 200 ps, input ramp 0 to 66.7 ps.
/// Worked out from the two ramps, the input crosses 50% at 33.33 ps and the output at 150 ps,
/// so the delay is 116.67 ps; the output passes 80% at 120 ps and 20% at 180 ps, a 60 ps slew.
#[test]
fn timing_of_a_linear_edge_against_a_hand_calculation() {
    let thresholds = hd();
    let ramp = thresholds.ramp(Edge::Rise, 40e-12, 0.0, 1.8);
    let time: Vec<f64> = (0..=30).map(|k| k as f64 * 10e-12).collect();
    let output: Vec<f64> = time.iter().map(|&t| (1.8 * (200e-12 - t) / 100e-12).clamp(0.0, 1.8)).collect();
    let result = timing(&thresholds, 1.8, Edge::Rise, &ramp, Edge::Fall, &time, &output).unwrap();
    assert!((result.delay - (150e-12 - 40e-12 / 0.6 / 2.0)).abs() < 1e-15, "delay {}", result.delay);
    assert!((result.slew - 60e-12).abs() < 1e-15, "slew {}", result.slew);

    let mut derated = hd();
    derated.derate = 0.75;
    let ramp = derated.ramp(Edge::Rise, 40e-12, 0.0, 1.8);
    let result = timing(&derated, 1.8, Edge::Rise, &ramp, Edge::Fall, &time, &output).unwrap();
    assert!((result.slew - 80e-12).abs() < 1e-15, "a 60 ps 20-80% time is an 80 ps library slew at derate 0.75");
}

#[test]
fn timing_with_the_wrong_output_edge_fails() {
    let thresholds = hd();
    let ramp = thresholds.ramp(Edge::Rise, 40e-12, 0.0, 1.8);
    let time: Vec<f64> = (0..=30).map(|k| k as f64 * 10e-12).collect();
    let output: Vec<f64> = time.iter().map(|&t| (1.8 * (200e-12 - t) / 100e-12).clamp(0.0, 1.8)).collect();
    let error = timing(&thresholds, 1.8, Edge::Rise, &ramp, Edge::Rise, &time, &output).unwrap_err();
    assert!(error.to_string().contains("never crosses"), "{error}");
}

#[test]
fn timing_of_an_edge_that_stops_short_of_the_band_fails() {
    let thresholds = hd();
    let ramp = thresholds.ramp(Edge::Rise, 40e-12, 0.0, 1.8);
    let time: Vec<f64> = (0..=30).map(|k| k as f64 * 10e-12).collect();
    let output: Vec<f64> = time.iter().map(|&t| (1.8 * (200e-12 - t) / 100e-12).clamp(0.5, 1.8)).collect();
    assert!(timing(&thresholds, 1.8, Edge::Rise, &ramp, Edge::Fall, &time, &output).is_err());
}

// WORST SIDE STATE
#[test]
fn slowest_side_state_wins_in_both_orders() {
    let fast = point(20.0, 1);
    let slow = point(30.0, 2);
    assert_eq!(slowest(Some(fast), slow).side_state, 2);
    assert_eq!(slowest(Some(slow), fast).side_state, 2);
    assert_eq!(slowest(None, fast).side_state, 1);
}

#[test]
fn sense_decides_the_input_edge() {
    assert_eq!(input_edge_for(Sense::NegativeUnate, Edge::Rise).unwrap(), Edge::Fall);
    assert_eq!(input_edge_for(Sense::PositiveUnate, Edge::Rise).unwrap(), Edge::Rise);
    assert!(input_edge_for(Sense::NonUnate, Edge::Rise).is_err());
}

// LOAD SEARCH
#[test]
fn load_search_finds_the_load_of_a_target_slew() {
    let slew = |load: f64| -> anyhow::Result<f64> { Ok(20e-12 + load * 1e4) };
    let load = solve_load(&slew, 1.5e-9).unwrap();
    assert!((load - 148e-15).abs() < 0.2e-15, "{load}");

    let bent = |load: f64| -> anyhow::Result<f64> { Ok(20e-12 + load * 1e4 + load * load * 2e16) };
    let load = solve_load(&bent, 1.5e-9).unwrap();
    assert!((bent(load).unwrap() - 1.5e-9).abs() < 1.5e-12);
}

#[test]
fn load_search_fails_on_a_flat_slew_or_an_error() {
    let flat = |_: f64| -> anyhow::Result<f64> { Ok(20e-12) };
    assert!(solve_load(&flat, 1.5e-9).is_err());
    let broken = |_: f64| -> anyhow::Result<f64> { anyhow::bail!("solver limit hit") };
    assert!(solve_load(&broken, 1.5e-9).is_err());
}
