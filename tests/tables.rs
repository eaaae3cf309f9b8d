use skreff::checks::lookup::{self, AXIS_CLEARANCE, GAUSS_NODES};
use skreff::rng::SplitMix;
use skreff::tables::table;

fn error_text<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    match result {
        Ok(value) => panic!("expected an error, got {value:?}"),
        Err(error) => format!("{error:#}"),
    }
}

// POINTS
#[test]
fn points_stay_inside_the_box_and_off_the_axes() {
    let gate_axes = [table::id_vgs_axis(), table::charge_vgs_axis()].concat();
    let drain_axes = [table::id_vds_axis(), table::charge_vds_axis()].concat();
    let bulk_axis = table::vsb_axis();
    let clear = |value: f64, axis: &[f64]| axis.iter().all(|point| (value - point).abs() >= AXIS_CLEARANCE);
    for vdd in [1.80, 1.44, 1.95] {
        let points = lookup::draw_points(&mut SplitMix::new(1), 200, vdd).unwrap();
        assert_eq!(points.len(), 200);
        for point in points {
            assert!((0.0..=vdd).contains(&point.vgs) && (0.0..=vdd).contains(&point.vds), "{point:?}");
            assert!((0.0..=vdd / 2.0).contains(&point.vsb), "{point:?}");
            assert!(clear(point.vgs, &gate_axes) && clear(point.vds, &drain_axes) && clear(point.vsb, &bulk_axis), "{point:?}");
        }
    }
}

// QUADRATURE
#[test]
fn ray_integral_of_a_linear_capacitance_is_exact() {
    let (constant, slope) = (1.6e-16, -3.1e-17);
    for voltage in [1.37, -0.85, 2.4] {
        let capacitances = GAUSS_NODES.map(|t| constant + slope * t * voltage);
        let exact = constant * voltage + slope * voltage * voltage / 2.0;
        let charge = lookup::ray_charge(voltage, &capacitances);
        assert!((charge - exact).abs() <= 1e-12 * exact.abs(), "{charge:e} against {exact:e}");
    }
}

// OUTPUT
fn names() -> Vec<String> {
    ["v(g)", "@m.x0.mnfet[id]"].iter().map(|name| name.to_string()).collect()
}

const GOOD: &str = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\
OP_POINT 0\nv(g) = 1.800000000000e+00\n@m.x0.mnfet[id] = 2.952800000000e-04\n\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\
OP_POINT 1\nv(g) = 7.000000000000e-01\n@m.x0.mnfet[id] = 4.100000000000e-06\n";

#[test]
fn output_in_order_parses() {
    let values = lookup::parse_output(GOOD, 2, &names()).unwrap();
    assert_eq!(values, vec![vec![1.8, 2.9528e-4], vec![0.7, 4.1e-6]]);
}

#[test]
fn missing_vector_fails() {
    let log = GOOD.replace("@m.x0.mnfet[id] = 4.100000000000e-06\n", "");
    let error = error_text(lookup::parse_output(&log, 2, &names()));
    assert!(error.contains("operating point 1: no value of @m.x0.mnfet[id]"), "{error}");
}

#[test]
fn garbled_number_fails() {
    let log = GOOD.replace("4.100000000000e-06", "4.1000e-0x6");
    let error = error_text(lookup::parse_output(&log, 2, &names()));
    assert!(error.contains("is not a number"), "{error}");
    let log = GOOD.replace("4.100000000000e-06", "nan");
    let error = error_text(lookup::parse_output(&log, 2, &names()));
    assert!(error.contains("is not finite"), "{error}");
}

#[test]
fn short_output_fails() {
    let error = error_text(lookup::parse_output(GOOD, 3, &names()));
    assert!(error.contains("printed 2 of 3 operating points"), "{error}");
}

// SCORES
#[test]
fn worst_is_picked_in_either_order() {
    let score = lookup::summarise(&[(4, 0.3), (9, 0.7)]).unwrap();
    assert_eq!((score.worst, score.worst_point), (0.7, 9));
    let score = lookup::summarise(&[(9, 0.7), (4, 0.3)]).unwrap();
    assert_eq!((score.worst, score.worst_point), (0.7, 9));
    assert_eq!(score.median, 0.5);
}

#[test]
fn current_just_past_the_floor_counts() {
    let idsat = 2.0e-4;
    let reference = [2.0001e-6, 1.9999e-6, -2.0001e-6];
    let table = [2.1e-6, 2.1e-6, -2.1e-6];
    let counted: Vec<usize> = lookup::current_errors(&reference, &table, idsat).iter().map(|e| e.0).collect();
    assert_eq!(counted, vec![0, 2]);
}
