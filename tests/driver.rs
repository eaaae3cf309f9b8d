mod common;

use std::path::Path;

use skreff::cell::kit::Lib;
use skreff::solver::Waveform;
use skreff::solver::driver::{self, SHARES};
use skreff::solver::measure::{Driver, Edge, Thresholds};

fn hd() -> Thresholds {
    common::hd_thresholds()
}

/// A bent edge whose 20-80% time is 2 units and whose tail to the rail is long.
fn bent() -> Driver {
    Driver::shape(vec![(0.0, 0.0), (1.0, 0.2), (2.0, 0.5), (3.0, 0.8), (6.0, 1.0)]).unwrap()
}

fn points(waveform: &Waveform) -> Vec<(f64, f64)> {
    let Waveform::Pwl(points) = waveform else { panic!("not a piecewise-linear edge: {waveform:?}") };
    points.clone()
}

// SCALING
#[test]
fn a_rising_shape_passes_the_slew_thresholds_one_index_slew_apart() {
    // 2 units between 20% and 80%, so 50 ps a unit for a 100 ps index slew, from 10 ps
    let edge = points(&hd().edge(&bent(), Edge::Rise, 100e-12, 10e-12, 1.8));
    let expected = [(10e-12, 0.0), (60e-12, 0.36), (110e-12, 0.9), (160e-12, 1.44), (310e-12, 1.8)];
    for ((time, level), (want_time, want_level)) in edge.iter().zip(expected) {
        assert!((time - want_time).abs() < 1e-18 && (level - want_level).abs() < 1e-12, "{time:e} s {level} V, want {want_time:e} s {want_level} V");
    }
}

#[test]
fn a_falling_shape_starts_at_the_rail_and_takes_the_derate() {
    let mut hdll = hd();
    hdll.derate = 0.75;
    // index 100 ps is 75 ps between the thresholds: 37.5 ps a unit
    let edge = points(&hdll.edge(&bent(), Edge::Fall, 100e-12, 0.0, 1.8));
    assert_eq!(edge[0], (0.0, 1.8));
    assert!((edge[1].0 - 37.5e-12).abs() < 1e-18 && (edge[1].1 - 1.44).abs() < 1e-12, "{:?}", edge[1]);
    assert!((edge[4].0 - 225e-12).abs() < 1e-18 && edge[4].1.abs() < 1e-12, "{:?}", edge[4]);
}

#[test]
fn unequal_thresholds_scale_a_falling_shape_by_its_own_band() {
    // a falling edge passes 90% (share 0.1) first and 30% (share 0.7) last
    let mut thresholds = hd();
    thresholds.slew_upper_fall = 90.0;
    thresholds.slew_lower_fall = 30.0;
    let shape = Driver::shape(vec![(0.0, 0.0), (1.0, 0.1), (4.0, 0.7), (5.0, 1.0)]).unwrap();
    let edge = points(&thresholds.edge(&shape, Edge::Fall, 60e-12, 0.0, 1.0));
    assert!((edge[2].0 - edge[1].0 - 60e-12).abs() < 1e-18, "{edge:?}");
    assert!((edge[1].1 - 0.9).abs() < 1e-12 && (edge[2].1 - 0.3).abs() < 1e-12, "{edge:?}");
}

#[test]
fn thresholds_between_the_shape_points_and_in_its_last_interval_scale_the_shape() {
    // 30% lies a third of the way from (1, 0.2) to (2, 0.5), 90% halfway from (3, 0.8) to (6, 1):
    // 4.5 - 4/3 = 19/6 units between the thresholds, so 100 ps is 600/19 ps a unit
    let mut thresholds = hd();
    thresholds.slew_lower_rise = 30.0;
    thresholds.slew_upper_rise = 90.0;
    let edge = hd_edge(&thresholds, Edge::Rise);
    let unit = 600e-12 / 19.0;
    assert!((edge[4].0 - 6.0 * unit).abs() < 1e-18, "{edge:?}");
    assert!((edge[1].0 - unit).abs() < 1e-18, "{edge:?}");
    // the falling edge passes 90% (share 0.1) and 30% (share 0.7): 0.5 and 8/3 units
    thresholds.slew_upper_fall = 90.0;
    thresholds.slew_lower_fall = 30.0;
    let edge = hd_edge(&thresholds, Edge::Fall);
    let unit = 100e-12 / (8.0 / 3.0 - 0.5);
    assert!((edge[4].0 - 6.0 * unit).abs() < 1e-18, "{edge:?}");
}

fn hd_edge(thresholds: &Thresholds, edge: Edge) -> Vec<(f64, f64)> {
    points(&thresholds.edge(&bent(), edge, 100e-12, 0.0, 1.8))
}

#[test]
fn a_ramp_driver_gives_the_straight_ramp_and_a_zero_slew_a_step() {
    assert_eq!(hd().edge(&Driver::Ramp, Edge::Rise, 40e-12, 0.0, 1.8), hd().ramp(Edge::Rise, 40e-12, 0.0, 1.8));
    assert_eq!(hd().edge(&bent(), Edge::Rise, 0.0, 0.0, 1.8), hd().ramp(Edge::Rise, 0.0, 0.0, 1.8));
}

#[test]
fn input_time_of_a_shape_is_its_delay_threshold_crossing_on_both_edges() {
    let mut thresholds = hd();
    thresholds.input_rise = 35.0;
    thresholds.input_fall = 65.0;
    // rising: 35% is share 0.35, halfway from 1 to 2 units: 75 ps at 50 ps a unit
    let rise = thresholds.edge(&bent(), Edge::Rise, 100e-12, 0.0, 1.8);
    let time = thresholds.input_time(Edge::Rise, &rise).unwrap();
    assert!((time - 75e-12).abs() < 1e-18, "{time:e}");
    // falling: 65% is share 0.35 as well
    let fall = thresholds.edge(&bent(), Edge::Fall, 100e-12, 0.0, 1.8);
    let time = thresholds.input_time(Edge::Fall, &fall).unwrap();
    assert!((time - 75e-12).abs() < 1e-18, "{time:e}");
    assert!((fall.at(time) - 0.65 * 1.8).abs() < 1e-12);
}

// THE PIECEWISE-LINEAR DRIVE
#[test]
fn a_piecewise_linear_drive_holds_its_ends_and_interpolates_between() {
    let waveform = Waveform::Pwl(vec![(1e-12, 0.0), (2e-12, 1.0), (4e-12, 1.5)]);
    assert_eq!(waveform.at(0.0), 0.0);
    assert!((waveform.at(1.5e-12) - 0.5).abs() < 1e-12);
    assert!((waveform.at(3.5e-12) - 1.375).abs() < 1e-12, "in the last interval");
    assert_eq!(waveform.at(9e-12), 1.5);
    assert_eq!(waveform.span(), Some((1e-12, 4e-12)));
}

// SHAPES AND FILES
#[test]
fn garbled_shapes_fail() {
    assert!(Driver::shape(vec![(0.0, 0.0), (1.0, 1.0)]).is_err(), "two points");
    assert!(Driver::shape(vec![(0.0, 0.0), (1.0, 0.5), (1.0, 1.0)]).is_err(), "time stands still");
    assert!(Driver::shape(vec![(0.0, 0.0), (1.0, 0.6), (2.0, 0.5), (3.0, 1.0)]).is_err(), "share falls");
    assert!(Driver::shape(vec![(0.0, 0.1), (1.0, 0.5), (2.0, 1.0)]).is_err(), "share starts above 0");
    assert!(Driver::shape(vec![(0.0, 0.0), (1.0, 0.5), (2.0, 0.99)]).is_err(), "share ends below 1");
    assert!(Driver::shape(vec![(0.0, 0.0), (f64::NAN, 0.5), (2.0, 1.0)]).is_err(), "not finite");
    assert!(Driver::parse("# note\n0, 0\n1, 0.5\n2, 1\n").is_ok());
    assert!(Driver::parse("0, 0\n1 0.5\n2, 1\n").is_err(), "no comma");
    assert!(Driver::parse("0, 0\n1, half\n2, 1\n").is_err(), "no number");
    assert!(Driver::parse("0, 0\n1, 0.5, 3\n2, 1\n").is_err(), "three fields");
    assert!(Driver::parse("").is_err(), "empty");
}

#[test]
fn a_missing_driver_file_fails() {
    assert!(driver::read(Path::new("/nonexistent"), Lib::Hd).is_err());
}

/// Crossing times of an edge that is straight from share 0.005 on, 1 ps a percent, offset by `shift`.
fn straight(shift: f64, per_share: f64) -> Vec<f64> {
    SHARES.iter().map(|s| shift + s * per_share).collect()
}

#[test]
fn the_shape_is_the_mean_of_the_two_normalised_edges() {
    // a straight edge normalises to (share - 0.2) / 0.6 whatever its offset and speed; a second
    // edge bent by 0.06 units at share 0.5 moves the mean there by half of that
    let rising = straight(5e-12, 100e-12);
    let mut falling = straight(-3e-12, 40e-12);
    let middle = SHARES.iter().position(|&s| s == 0.5).unwrap();
    falling[middle] += 0.06 * 0.6 * 40e-12;
    for (a, b) in [(&rising, &falling), (&falling, &rising)] {
        let Driver::Shape(points) = driver::shape(a, b).unwrap() else { panic!("no shape") };
        assert_eq!(points.len(), SHARES.len() + 2);
        assert_eq!(points[0], (0.0, 0.0));
        assert_eq!(points.last().unwrap().1, 1.0);
        // a straight edge runs from 0 to 1 in 1/0.6 units
        assert!((points.last().unwrap().0 - 1.0 / 0.6).abs() < 1e-9, "{:?}", points.last());
        let (time, share) = points[middle + 1];
        assert_eq!(share, 0.5);
        assert!((time - (0.5 / 0.6 + 0.03)).abs() < 1e-9, "{time}");
    }
}

#[test]
fn crossing_times_that_do_not_rise_or_are_short_fail() {
    let good = straight(0.0, 100e-12);
    let mut flat = good.clone();
    flat[3] = flat[2];
    assert!(driver::shape(&good, &flat).is_err());
    assert!(driver::shape(&good[1..], &good).is_err());
    let mut missing = good.clone();
    missing[5] = f64::NAN;
    assert!(driver::shape(&missing, &good).is_err());
}

#[test]
fn the_log_needs_both_lines() {
    let values: Vec<String> = straight(0.0, 100e-12).iter().map(|t| format!("{t:e}")).collect();
    let rise = format!("DRIVERRISE 0 {}", values.join(" "));
    let fall = format!("DRIVERFALL 0 {}", values.join(" "));
    assert!(driver::parse_log(&format!("{rise}\n{fall}\n")).is_ok());
    assert!(driver::parse_log(&rise).is_err(), "no falling line");
    assert!(driver::parse_log(&format!("{rise}\n{}\n", fall.replace(&values[4], "nan"))).is_err(), "a value is not finite");
    assert!(driver::parse_log(&format!("{rise}\nDRIVERFALL 0 {}\n", values[1..].join(" "))).is_err(), "a value short");
}

// THE COMMITTED WAVEFORMS
#[test]
fn each_library_has_its_driver_waveform_and_its_sign_off_configurations_carry_it() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    for lib in [Lib::Hd, Lib::Hdll] {
        let shape = driver::read(root, lib).unwrap();
        let line = driver::signoff_line(&shape).unwrap();
        for configuration in ["", "_automotive", "_extracted"] {
            let path = root.join("signoff").join(format!("{}{configuration}.toml", lib.name()));
            let text = std::fs::read_to_string(&path).unwrap();
            let found: Vec<&str> = text.lines().filter(|l| l.trim_start().starts_with("waveform")).collect();
            // the extracted flavour keeps the kit's straight ramp, signoff's default
            let expected: Vec<&str> = if configuration == "_extracted" { Vec::new() } else { vec![line.as_str()] };
            assert_eq!(found, expected, "{} carries another waveform than {}", path.display(), driver::path(root, lib).display());
        }
    }
}
