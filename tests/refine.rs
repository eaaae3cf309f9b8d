use anyhow::{Result, bail};
use std::collections::HashSet;
use std::sync::Mutex;

use skreff::solver::refine::{Axis, KIT_SLEWS, MAX_POINTS, geometric, initial_loads, interval_miss, refine};

const MAX_LOAD: f64 = 0.12;

fn slews() -> Vec<f64> {
    KIT_SLEWS.to_vec()
}

fn loads() -> Vec<f64> {
    initial_loads(MAX_LOAD)
}

fn midpoint(index: &[f64], k: usize) -> f64 {
    0.5 * (index[k] + index[k + 1])
}

fn bump(x: f64, centre: f64, width: f64) -> f64 {
    (-((x - centre) / width).powi(2)).exp()
}

/// The delay crosses zero at large slew for light loads. Each bump sits on an interval midpoint
/// and is too narrow for the grid points to see, so its height sets the miss of that interval.
fn shaped(bumps: Vec<(Axis, f64, f64, f64)>) -> impl Fn(f64, f64) -> Result<Vec<f64>> + Sync {
    move |slew: f64, load: f64| {
        let mut delay = 0.005 + 3.0 * load - 0.02 * slew * slew;
        for &(axis, centre, width, height) in &bumps {
            let x = if axis == Axis::Slew { slew } else { load };
            delay += height * bump(x, centre, width);
        }
        Ok(vec![delay, 0.01 + 2.0 * load + 0.5 * slew * load])
    }
}

fn slew_bumps(second: f64, third: f64) -> Vec<(Axis, f64, f64, f64)> {
    vec![
        (Axis::Slew, midpoint(&slews(), 2), 0.008, second),
        (Axis::Slew, midpoint(&slews(), 3), 0.02, third),
    ]
}

fn load_bump(height: f64) -> (Axis, f64, f64, f64) {
    (Axis::Load, midpoint(&loads(), 3), 0.0014, height)
}

// TOLERANCE
#[test]
fn miss_just_past_one_percent() {
    assert!(interval_miss(1.0, 1.0101) > 1.0);
    assert!(interval_miss(1.0, 1.0099) < 1.0);
    assert!(interval_miss(1.0, 0.9899) > 1.0);
    assert!(interval_miss(-1.0, -1.0101) > 1.0);
    assert!(interval_miss(-1.0, -1.0099) < 1.0);
}

#[test]
fn miss_floor_of_half_a_picosecond() {
    assert!(interval_miss(0.02, 0.02051) > 1.0);
    assert!(interval_miss(0.02, 0.02049) < 1.0);
    assert!(interval_miss(0.0, -0.00051) > 1.0);
    assert!(interval_miss(0.0, 0.00049) < 1.0);
}

#[test]
fn geometric_loads() {
    let loads = geometric(0.0005, MAX_LOAD, 7);
    assert_eq!(loads.len(), 7);
    assert_eq!(loads[0], 0.0005);
    assert_eq!(loads[6], MAX_LOAD);
    let ratio = loads[1] / loads[0];
    for pair in loads.windows(2) {
        assert!((pair[1] / pair[0] - ratio).abs() < 1e-12);
    }
    assert_eq!(geometric(0.1, 0.2, 1), vec![0.1]);
    assert!(geometric(0.1, 0.2, 0).is_empty());
}

// REFINEMENT
#[test]
fn bilinear_function_needs_no_point() {
    let evaluate = |slew: f64, load: f64| -> Result<Vec<f64>> {
        Ok(vec![
            0.01 + 2.0 * load + 0.3 * slew + 0.5 * slew * load,
            0.02 + 1.1 * load - 0.2 * slew + 4.0 * slew * load,
        ])
    };
    let refined = refine(slews(), loads(), &evaluate).unwrap();
    assert!(refined.added.is_empty());
    assert_eq!(refined.index_1, slews());
    assert_eq!(refined.index_2, loads());
    assert!(refined.worst_midpoint_miss.iter().all(|&miss| miss < 1e-6));
    assert_eq!(refined.values.len(), 2);
    assert_eq!(refined.values[0][6][6], evaluate(1.5, MAX_LOAD).unwrap()[0]);
}

#[test]
fn zero_crossing_delay_ends_within_limit() {
    let evaluate = shaped(slew_bumps(0.02, 0.01));
    assert!(evaluate(1.5, loads()[0]).unwrap()[0] < 0.0);
    assert!(evaluate(0.01, loads()[0]).unwrap()[0] > 0.0);

    let refined = refine(slews(), loads(), &evaluate).unwrap();
    assert!(refined.index_1.len() <= MAX_POINTS);
    assert!(refined.index_2.len() <= MAX_POINTS);
    assert_eq!(refined.index_2, loads());
    assert!(refined.index_1.windows(2).all(|pair| pair[0] < pair[1]));
    assert!(refined.index_1.contains(&midpoint(&slews(), 2)));
    assert!(refined.index_1.contains(&midpoint(&slews(), 3)));
    assert_eq!(refined.values[0].len(), refined.index_1.len());
    assert!(refined.worst_midpoint_miss[1] < 1.0);
    if refined.index_1.len() < MAX_POINTS {
        assert!(refined.worst_midpoint_miss[0] <= 1.0);
    }
}

#[test]
fn worst_slew_interval_first() {
    let refined = refine(slews(), loads(), &shaped(slew_bumps(0.02, 0.01))).unwrap();
    assert_eq!(refined.added[0], (Axis::Slew, midpoint(&slews(), 2)));

    let refined = refine(slews(), loads(), &shaped(slew_bumps(0.01, 0.02))).unwrap();
    assert_eq!(refined.added[0], (Axis::Slew, midpoint(&slews(), 3)));
}

#[test]
fn worst_axis_first() {
    let mut bumps = slew_bumps(0.01, 0.0);
    bumps.push(load_bump(0.02));
    let refined = refine(slews(), loads(), &shaped(bumps)).unwrap();
    assert_eq!(refined.added[0], (Axis::Load, midpoint(&loads(), 3)));

    let mut bumps = slew_bumps(0.01, 0.0);
    bumps.push(load_bump(0.005));
    let refined = refine(slews(), loads(), &shaped(bumps)).unwrap();
    assert_eq!(refined.added[0], (Axis::Slew, midpoint(&slews(), 2)));
    assert!(refined.added.contains(&(Axis::Load, midpoint(&loads(), 3))));
}

#[test]
fn rough_function_stops_at_limit_and_says_so() {
    let evaluate = |slew: f64, load: f64| -> Result<Vec<f64>> {
        Ok(vec![0.1 + 0.05 * (400.0 * slew).sin() * (900.0 * load).cos()])
    };
    let refined = refine(slews(), loads(), &evaluate).unwrap();
    assert_eq!(refined.index_1.len(), MAX_POINTS);
    assert_eq!(refined.index_2.len(), MAX_POINTS);
    assert_eq!(refined.added.len(), 2 * (MAX_POINTS - 7));
    assert!(refined.worst_midpoint_miss[0] > 1.0);
}

#[test]
fn solved_points_are_classed_by_the_final_grid() {
    // nothing added: the 7 x 7 grid, its edge midpoints and its centres
    let flat = |slew: f64, load: f64| -> Result<Vec<f64>> { Ok(vec![0.01 + 2.0 * load + 0.3 * slew]) };
    let refined = refine(slews(), loads(), &flat).unwrap();
    assert_eq!((refined.solved.grid, refined.solved.midpoints, refined.solved.centres), (49, 84, 36));

    // both axes full: 13 x 13
    let rough = |slew: f64, load: f64| -> Result<Vec<f64>> { Ok(vec![0.1 + 0.05 * (400.0 * slew).sin() * (900.0 * load).cos()]) };
    let refined = refine(slews(), loads(), &rough).unwrap();
    assert_eq!((refined.solved.grid, refined.solved.midpoints, refined.solved.centres), (169, 312, 144));
}

#[test]
fn points_are_evaluated_once() {
    let seen = Mutex::new(Vec::new());
    let inner = shaped(slew_bumps(0.02, 0.01));
    let evaluate = |slew: f64, load: f64| {
        seen.lock().unwrap().push((slew.to_bits(), load.to_bits()));
        inner(slew, load)
    };
    refine(slews(), loads(), &evaluate).unwrap();
    let calls = seen.into_inner().unwrap();
    let unique: HashSet<_> = calls.iter().collect();
    assert_eq!(unique.len(), calls.len());
}

// FAILURES
#[test]
fn evaluate_error_propagates() {
    let at_midpoint = |slew: f64, load: f64| -> Result<Vec<f64>> {
        if slew > 0.3 && slew < 0.6 {
            bail!("solver did not converge");
        }
        Ok(vec![0.01 + load + slew])
    };
    let error = refine(slews(), loads(), &at_midpoint).unwrap_err();
    assert!(format!("{error:#}").contains("solver did not converge"), "{error:#}");

    let everywhere = |_: f64, _: f64| -> Result<Vec<f64>> { bail!("no device table") };
    assert!(refine(slews(), loads(), &everywhere).is_err());
}

#[test]
fn bad_values_fail() {
    let not_finite = |slew: f64, _: f64| -> Result<Vec<f64>> { Ok(vec![if slew > 1.0 { f64::NAN } else { 0.1 }]) };
    assert!(refine(slews(), loads(), &not_finite).is_err());

    let uneven = |slew: f64, _: f64| -> Result<Vec<f64>> { Ok(if slew > 1.0 { vec![0.1] } else { vec![0.1, 0.2] }) };
    assert!(refine(slews(), loads(), &uneven).is_err());

    let empty = |_: f64, _: f64| -> Result<Vec<f64>> { Ok(Vec::new()) };
    assert!(refine(slews(), loads(), &empty).is_err());
}

#[test]
fn bad_axes_fail() {
    let flat = |_: f64, _: f64| -> Result<Vec<f64>> { Ok(vec![0.1]) };
    let mut unsorted = slews();
    unsorted.swap(2, 3);
    assert!(refine(unsorted, loads(), &flat).is_err());
    assert!(refine(vec![0.1], loads(), &flat).is_err());
    assert!(refine(slews(), geometric(0.0005, MAX_LOAD, MAX_POINTS + 1), &flat).is_err());
    assert!(refine(slews(), geometric(0.0005, MAX_LOAD, MAX_POINTS), &flat).is_ok());
}

/// A product of two bumps that vanish on every grid line misses only at one cell's centre,
/// which no midpoint on a grid line sees.
fn centre_bump(slew_interval: usize, load_interval: usize, height: f64) -> impl Fn(f64, f64) -> Result<Vec<f64>> + Sync {
    let (slews, loads) = (slews(), loads());
    let inside = move |x: f64, low: f64, high: f64| {
        if x > low && x < high { (std::f64::consts::PI * (x - low) / (high - low)).sin().powi(2) } else { 0.0 }
    };
    move |slew: f64, load: f64| {
        let shape = inside(slew, slews[slew_interval], slews[slew_interval + 1])
            * inside(load, loads[load_interval], loads[load_interval + 1]);
        Ok(vec![0.05 + 0.3 * load + height * shape])
    }
}

#[test]
fn a_miss_at_a_cell_centre_alone_adds_a_point() {
    let refined = refine(slews(), loads(), &centre_bump(3, 4, 0.01)).unwrap();
    assert_eq!(refined.added.first(), Some(&(Axis::Slew, midpoint(&slews(), 3))));
    assert!(refined.worst_midpoint_miss[0] <= 1.0 || refined.index_1.len() == MAX_POINTS);

    let flat = refine(slews(), loads(), &centre_bump(3, 4, 0.0)).unwrap();
    assert!(flat.added.is_empty());
}
