mod common;

use skreff::cell::netlist::Polarity;
use skreff::tables::table::{self, Curve, DeviceTable, GeometryData, JunctionTerms, Lookup, MAX_FILE_BYTES, Surface, TableData, TableHeader, monotone_slopes};
use common::{scratch_dir};

const STEP: f64 = 1e-6;

fn error_text<T>(result: anyhow::Result<T>) -> String {
    match result {
        Ok(_) => panic!("expected an error"),
        Err(error) => format!("{error:#}"),
    }
}

fn close(got: f64, want: f64, tolerance: f64, what: &str) {
    assert!((got - want).abs() <= tolerance, "{what}: got {got:e}, want {want:e}, tolerance {tolerance:e}");
}

// SURFACE
fn grid_x() -> Vec<f64> {
    vec![0.0, 0.1, 0.3, 0.6]
}

fn grid_y() -> Vec<f64> {
    vec![0.0, 0.2, 0.5]
}

fn surface_of(f: &dyn Fn(f64, f64) -> f64) -> Surface {
    let (x, y) = (grid_x(), grid_y());
    let values = y.iter().flat_map(|&b| x.iter().map(move |&a| f(a, b))).collect();
    Surface::new(x, y, values).unwrap()
}

fn smooth(x: f64, y: f64) -> f64 {
    1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y + x * x
}

fn bilinear(x: f64, y: f64) -> f64 {
    0.7 - 1.5 * x + 2.5 * y + 4.0 * x * y
}

/// Off the grid in both axes, the last interval of each included.
fn off_grid() -> Vec<(f64, f64)> {
    vec![(0.05, 0.1), (0.17, 0.33), (0.45, 0.07), (0.52, 0.41), (0.2, 0.44), (0.59, 0.49)]
}

#[test]
fn surface_corners_all_differ() {
    let corners = [smooth(0.0, 0.0), smooth(0.6, 0.0), smooth(0.0, 0.5), smooth(0.6, 0.5)];
    for i in 0..4 {
        for j in i + 1..4 {
            assert!(corners[i] != corners[j], "{corners:?}");
        }
    }
}

#[test]
fn surface_exact_at_grid_points() {
    let surface = surface_of(&smooth);
    for &x in &grid_x() {
        for &y in &grid_y() {
            assert_eq!(surface.sample(x, y).value, smooth(x, y), "at ({x}, {y})");
        }
    }
}

#[test]
fn surface_reproduces_bilinear() {
    let surface = surface_of(&bilinear);
    for (x, y) in off_grid() {
        let sample = surface.sample(x, y);
        close(sample.value, bilinear(x, y), 1e-12, &format!("value at ({x}, {y})"));
        close(sample.dx, -1.5 + 4.0 * y, 1e-12, &format!("dx at ({x}, {y})"));
        close(sample.dy, 2.5 + 4.0 * x, 1e-12, &format!("dy at ({x}, {y})"));
    }
}

#[test]
fn surface_slopes_match_finite_difference() {
    let surface = surface_of(&smooth);
    for (x, y) in off_grid() {
        let sample = surface.sample(x, y);
        let dx = (surface.sample(x + STEP, y).value - surface.sample(x - STEP, y).value) / (2.0 * STEP);
        let dy = (surface.sample(x, y + STEP).value - surface.sample(x, y - STEP).value) / (2.0 * STEP);
        close(sample.dx, dx, 1e-6 * sample.dx.abs(), &format!("dx at ({x}, {y})"));
        close(sample.dy, dy, 1e-6 * sample.dy.abs(), &format!("dy at ({x}, {y})"));
    }
}

#[test]
fn surface_extrapolates_with_edge_slope() {
    let surface = surface_of(&smooth);
    let difference = |x: f64, y: f64| {
        let dx = (surface.sample(x + STEP, y).value - surface.sample(x - STEP, y).value) / (2.0 * STEP);
        let dy = (surface.sample(x, y + STEP).value - surface.sample(x, y - STEP).value) / (2.0 * STEP);
        (dx, dy)
    };

    // past each edge: the edge's value and its slope across the edge
    for (outside, edge) in [((0.8, 0.35), (0.6, 0.35)), ((-0.1, 0.35), (0.0, 0.35)), ((0.25, 0.7), (0.25, 0.5)), ((0.25, -0.2), (0.25, 0.0))] {
        let at_edge = surface.sample(edge.0, edge.1);
        let sample = surface.sample(outside.0, outside.1);
        let want = at_edge.value + at_edge.dx * (outside.0 - edge.0) + at_edge.dy * (outside.1 - edge.1);
        close(sample.value, want, 1e-12, &format!("value at {outside:?}"));
        if outside.0 != edge.0 {
            close(sample.dx, at_edge.dx, 1e-12, &format!("dx at {outside:?}"));
        } else {
            close(sample.dy, at_edge.dy, 1e-12, &format!("dy at {outside:?}"));
        }
        let (dx, dy) = difference(outside.0, outside.1);
        close(sample.dx, dx, 1e-6, &format!("dx against a difference at {outside:?}"));
        close(sample.dy, dy, 1e-6, &format!("dy against a difference at {outside:?}"));
    }

    // past a corner, continuous with both edge extensions
    let sample = surface.sample(0.7, 0.9);
    let (dx, dy) = difference(0.7, 0.9);
    close(sample.dx, dx, 1e-6, "dx past the corner");
    close(sample.dy, dy, 1e-6, "dy past the corner");
    for (x, y) in [(0.7, 0.5), (0.6, 0.9)] {
        let on_line = surface.sample(x, y).value;
        let beside = surface.sample(x - 1e-9, y - 1e-9).value;
        close(on_line, beside, 1e-7, &format!("continuity at ({x}, {y})"));
    }
}

#[test]
fn surface_refuses_bad_values() {
    let error = error_text(Surface::new(grid_x(), grid_y(), vec![0.0; 11]));
    assert!(error.contains("holds 11 values"), "{error}");

    let mut values = vec![1.0; 12];
    values[7] = f64::NAN;
    let error = error_text(Surface::new(grid_x(), grid_y(), values));
    assert!(error.contains("not finite"), "{error}");

    let error = error_text(Surface::new(vec![0.0], grid_y(), vec![0.0; 3]));
    assert!(error.contains("1x3"), "{error}");
}

// COEFFICIENT FORM
/// Points off the grid in both axes, the last interval of each and the corners outside
/// included, and points a hair either side of every node.
fn probe_points(x: &[f64], y: &[f64]) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    for (i, pair) in x.windows(2).enumerate() {
        for (j, column) in y.windows(2).enumerate() {
            let share = [0.13, 0.41, 0.87][(i + j) % 3];
            points.push((pair[0] + share * (pair[1] - pair[0]), column[0] + (1.0 - share) * (column[1] - column[0])));
        }
    }
    for &a in x {
        for &b in y {
            for (dx, dy) in [(1e-9, 1e-9), (-1e-9, 2e-9), (3e-9, -1e-9)] {
                points.push((a + dx, b + dy));
            }
        }
    }
    let (x_last, y_last) = (x[x.len() - 1], y[y.len() - 1]);
    points.extend([(x_last + 0.07, y_last + 0.05), (x[0] - 0.1, y[0] - 0.2), (x_last + 0.3, 0.5 * (y[0] + y_last)), (x_last, y_last)]);
    points
}

fn same_sample(got: table::Sample, want: table::Sample, what: &str) {
    let scale = want.value.abs().max(want.dx.abs()).max(want.dy.abs()).max(1e-30);
    close(got.value, want.value, 1e-12 * scale, &format!("value {what}"));
    close(got.dx, want.dx, 1e-12 * scale, &format!("dx {what}"));
    close(got.dy, want.dy, 1e-12 * scale, &format!("dy {what}"));
}

#[test]
fn coefficient_form_matches_node_form() {
    let surface = surface_of(&smooth);
    for (x, y) in probe_points(&grid_x(), &grid_y()) {
        same_sample(surface.sample(x, y), surface.sample_plain(x, y), &format!("at ({x}, {y})"));
    }
}

#[test]
fn coefficient_form_matches_on_an_uneven_axis() {
    // nodes off the bucket grid, with the narrowest interval last
    let x = vec![0.0, 0.07, 0.3, 0.61, 0.62];
    let y = vec![-0.4, 0.0, 0.05, 0.5];
    let values = y.iter().flat_map(|&b: &f64| x.iter().map(move |&a: &f64| (3.0 * a - b).sin() + a * a * b)).collect();
    let surface = Surface::new(x.clone(), y.clone(), values).unwrap();
    for (px, py) in probe_points(&x, &y) {
        same_sample(surface.sample(px, py), surface.sample_plain(px, py), &format!("at ({px}, {py})"));
    }
}

#[test]
fn coefficient_form_matches_every_plane_of_a_table() {
    let table = synthetic_table();
    for (name, planes) in [("id", &table.id), ("qg", &table.qg), ("qd", &table.qd), ("qs", &table.qs)] {
        for (plane, surface) in planes.surfaces.iter().enumerate() {
            for (x, y) in probe_points(&surface.x, &surface.y).into_iter().step_by(7) {
                same_sample(surface.sample(x, y), surface.sample_plain(x, y), &format!("{name} plane {plane} at ({x}, {y})"));
            }
        }
    }
}

#[test]
fn position_serves_surfaces_on_the_same_axes() {
    let first = surface_of(&smooth);
    let second = surface_of(&bilinear);
    for (x, y) in off_grid() {
        let at = first.position(x, y);
        same_sample(second.sample_at(&at), second.sample_plain(x, y), &format!("at ({x}, {y})"));
        assert_eq!(second.value_at_position(&at), second.sample_at(&at).value, "value alone at ({x}, {y})");
    }
}

#[test]
fn surface_refuses_an_axis_out_of_order() {
    let error = error_text(Surface::new(vec![0.0, 0.3, 0.1, 0.6], grid_y(), vec![0.0; 12]));
    assert!(error.contains("not finite and increasing"), "{error}");
    let error = error_text(Surface::new(grid_x(), vec![0.0, 0.2, 0.2], vec![0.0; 12]));
    assert!(error.contains("not finite and increasing"), "{error}");
    let error = error_text(Surface::new(vec![0.0, 0.1, f64::NAN, 0.6], grid_y(), vec![0.0; 12]));
    assert!(error.contains("not finite and increasing"), "{error}");
    let error = error_text(Curve::new(vec![0.0, 1.0, 0.5], vec![0.0; 3]));
    assert!(error.contains("not finite and increasing"), "{error}");
}

// MONOTONE SLOPES
#[test]
fn monotone_data_keeps_its_sign() {
    let axis = [0.0, 0.1, 0.15, 0.4, 1.0, 1.1];
    let rising = [0.0, 0.01, 0.5, 0.52, 3.0, 3.0];
    let falling: Vec<f64> = rising.iter().map(|v| -v).collect();
    let up = monotone_slopes(&axis, &rising);
    let down = monotone_slopes(&axis, &falling);
    assert!(up.iter().all(|&s| s >= 0.0), "{up:?}");
    assert!(down.iter().all(|&s| s <= 0.0), "{down:?}");
    assert!(up[1] > 0.0 && up[2] > 0.0 && up[3] > 0.0, "{up:?}");

    // flat interval ends the rise
    assert_eq!(up[4], 0.0);
}

#[test]
fn extremum_gets_zero_slope() {
    let axis = [0.0, 0.2, 0.3, 0.7];
    let peak = monotone_slopes(&axis, &[0.0, 1.0, 3.0, 2.0]);
    assert_eq!(peak[2], 0.0, "{peak:?}");
    assert!(peak[1] > 0.0, "{peak:?}");

    let valley = monotone_slopes(&axis, &[2.0, 3.0, 1.0, 4.0]);
    assert_eq!(valley[1], 0.0, "{valley:?}");
    assert_eq!(valley[2], 0.0, "{valley:?}");
}

#[test]
fn end_slopes_are_end_secants() {
    let slopes = monotone_slopes(&[0.0, 0.5, 2.0], &[1.0, 2.0, 2.3]);
    close(slopes[0], 2.0, 1e-12, "first");
    close(slopes[2], 0.2, 1e-12, "last");
}

// CURVE
fn curve_axis() -> Vec<f64> {
    vec![-0.5, -0.2, 0.0, 0.1, 0.4, 1.0]
}

fn curve_function(v: f64) -> f64 {
    1e-9 * (v + 0.3 * v * v * v) + 2e-10 * v.exp()
}

fn curve() -> Curve {
    let axis = curve_axis();
    let values = axis.iter().map(|&v| curve_function(v)).collect();
    Curve::new(axis, values).unwrap()
}

#[test]
fn curve_exact_at_nodes() {
    let curve = curve();
    for v in curve_axis() {
        assert_eq!(curve.sample(v).0, curve_function(v), "at {v}");
    }
}

#[test]
fn curve_slope_matches_finite_difference() {
    let curve = curve();
    for v in [-0.43, -0.1, 0.03, 0.25, 0.77, 0.98] {
        let (_, slope) = curve.sample(v);
        let difference = (curve.sample(v + STEP).0 - curve.sample(v - STEP).0) / (2.0 * STEP);
        close(slope, difference, 1e-6 * slope.abs(), &format!("slope at {v}"));
    }
}

#[test]
fn curve_linear_outside() {
    let curve = curve();
    for (outside, edge) in [(1.6, 1.0), (-0.9, -0.5)] {
        let (value, slope) = curve.sample(edge);
        let (far, far_slope) = curve.sample(outside);
        close(far, value + slope * (outside - edge), 1e-22, &format!("value at {outside}"));
        assert_eq!(far_slope, slope);
    }
}

/// The cubic Hermite of the curve's nodes and monotone slopes, point by point.
fn curve_plain(v: f64) -> (f64, f64) {
    let axis = curve_axis();
    let values: Vec<f64> = axis.iter().map(|&a| curve_function(a)).collect();
    let slopes = monotone_slopes(&axis, &values);
    let i = axis.windows(2).position(|pair| v < pair[1]).unwrap_or(axis.len() - 2);
    let h = axis[i + 1] - axis[i];
    let t = (v - axis[i]) / h;
    let (t2, t3) = (t * t, t * t * t);
    let value = (2.0 * t3 - 3.0 * t2 + 1.0) * values[i] + (t3 - 2.0 * t2 + t) * slopes[i] * h + (-2.0 * t3 + 3.0 * t2) * values[i + 1] + (t3 - t2) * slopes[i + 1] * h;
    let slope = ((6.0 * t2 - 6.0 * t) * values[i] + (3.0 * t2 - 4.0 * t + 1.0) * slopes[i] * h + (-6.0 * t2 + 6.0 * t) * values[i + 1] + (3.0 * t2 - 2.0 * t) * slopes[i + 1] * h) / h;
    (value, slope)
}

#[test]
fn curve_coefficients_match_node_form() {
    let curve = curve();
    // inside every interval, the last one included, and a hair either side of each inner node
    let mut points = vec![-0.43, -0.1, 0.03, 0.25, 0.77, 0.98];
    for &node in &curve_axis()[1..curve_axis().len() - 1] {
        points.extend([node - 1e-9, node + 1e-9]);
    }
    for v in points {
        let (value, slope) = curve.sample(v);
        let (want, want_slope) = curve_plain(v);
        close(value, want, 1e-12 * want.abs(), &format!("value at {v}"));
        close(slope, want_slope, 1e-12 * want_slope.abs(), &format!("slope at {v}"));
    }
}

#[test]
fn curve_refuses_bad_values() {
    let error = error_text(Curve::new(vec![0.0, 1.0], vec![0.0]));
    assert!(error.contains("holds 1 values"), "{error}");
    let error = error_text(Curve::new(vec![0.0, 1.0], vec![0.0, f64::INFINITY]));
    assert!(error.contains("not finite"), "{error}");
}

// DEVICE TABLE
fn thresholds() -> Vec<f64> {
    table::vsb_axis().iter().map(|&vsb| 0.42 + 0.11 * vsb + 0.03 * vsb * vsb).collect()
}

fn softplus(x: f64, width: f64) -> f64 {
    width * (1.0 + (x / width).exp()).ln()
}

fn drain_current(vgs: f64, vds: f64, vth: f64) -> f64 {
    let overdrive = softplus(vgs - vth, 0.08);
    2e-4 * overdrive * overdrive * (vds / 0.3).tanh() * (1.0 + 0.05 * vds)
}

fn gate_charge(vgs: f64, vds: f64, vsb: f64, vth: f64) -> f64 {
    1e-15 * (0.8 * vgs + 0.5 * (vgs - vth - 0.2 * vds).tanh() - 0.1 * vds + 0.05 * vsb)
}

fn drain_charge(vgs: f64, vds: f64, vsb: f64, vth: f64) -> f64 {
    -1e-15 * (0.3 * vgs + 0.2 * softplus(vgs - vth, 0.1) * (1.0 - 0.3 * vds) - 0.4 * vds - 0.02 * vsb * vds)
}

fn source_charge(vgs: f64, vds: f64, vsb: f64, vth: f64) -> f64 {
    -1e-15 * (0.35 * vgs + 0.3 * softplus(vgs - vth, 0.1) + 0.05 * vds + 0.1 * vsb)
}

fn junction_current(v: f64) -> f64 {
    1e-12 * v + 3e-13 * v * v
}

fn area_charge(v: f64) -> f64 {
    1.2e-15 * v - 1.5e-16 * v * v
}

fn area_current(v: f64) -> f64 {
    2e-15 * (1.0 - (-v / 0.3).exp())
}

fn sidewall_charge(v: f64) -> f64 {
    3.7e-17 * v - 2e-19 * v * v
}

fn sidewall_current(v: f64) -> f64 {
    4e-16 * (1.0 - (-v / 0.35).exp())
}

fn header() -> TableHeader {
    TableHeader {
        device: "nfet_synthetic_w1.00_l0.15".to_string(),
        polarity: Polarity::N,
        process: "tt".to_string(),
        temp: 27.0,
        hash: "0123456789abcdef".to_string(),
        vth: thresholds(),
    }
}

fn plane(x: &[f64], y: &[f64], f: &dyn Fn(f64, f64) -> f64) -> Vec<f64> {
    y.iter().flat_map(|&vds| x.iter().map(move |&vgs| f(vgs, vds))).collect()
}

fn synthetic_data() -> TableData {
    let (id_x, id_y) = (table::id_vgs_axis(), table::id_vds_axis());
    let (q_x, q_y) = (table::charge_vgs_axis(), table::charge_vds_axis());
    let planes: Vec<(f64, f64)> = table::vsb_axis().into_iter().zip(thresholds()).collect();
    let charges = |f: fn(f64, f64, f64, f64) -> f64| -> Vec<Vec<f64>> {
        planes.iter().map(|&(vsb, vth)| plane(&q_x, &q_y, &|vgs, vds| f(vgs, vds, vsb, vth))).collect()
    };
    TableData {
        header: header(),
        junction: table::junction_axis().iter().map(|&v| junction_current(v)).collect(),
        geometry: GeometryData {
            area_charge: table::geometry_axis().iter().map(|&v| area_charge(v)).collect(),
            area_current: table::geometry_axis().iter().map(|&v| area_current(v)).collect(),
            sidewall_charge: table::geometry_axis().iter().map(|&v| sidewall_charge(v)).collect(),
            sidewall_current: table::geometry_axis().iter().map(|&v| sidewall_current(v)).collect(),
        },
        id: planes.iter().map(|&(_, vth)| plane(&id_x, &id_y, &|vgs, vds| drain_current(vgs, vds, vth))).collect(),
        qg: charges(gate_charge),
        qd: charges(drain_charge),
        qs: charges(source_charge),
    }
}

fn synthetic_table() -> DeviceTable {
    let bytes = table::encode(&synthetic_data()).unwrap();
    table::decode(&bytes, "synthetic").unwrap()
}

fn quantities(table: &DeviceTable, vgs: f64, vds: f64, vsb: f64) -> [(&'static str, Lookup); 4] {
    let sample = table.sample(vgs, vds, vsb).unwrap();
    [("id", sample.id), ("qg", sample.qg), ("qd", sample.qd), ("qs", sample.qs)]
}

#[test]
fn thresholds_differ_per_plane() {
    let vth = thresholds();
    assert!(vth.windows(2).all(|pair| pair[1] - pair[0] > 0.01), "{vth:?}");
}

#[test]
fn blend_derivatives_match_finite_difference() {
    let table = synthetic_table();

    // between planes, the last interval of Vsb and of both grids included
    for (vgs, vds, vsb) in [(0.83, 0.47, 0.3), (0.61, 1.33, 1.1), (2.33, 2.27, 1.8), (0.12, 0.07, -0.2)] {
        let at = |dg: f64, dd: f64, db: f64| quantities(&table, vgs + dg, vds + dd, vsb + db);
        let centre = at(0.0, 0.0, 0.0);
        let plus = [at(STEP, 0.0, 0.0), at(0.0, STEP, 0.0), at(0.0, 0.0, STEP)];
        let minus = [at(-STEP, 0.0, 0.0), at(0.0, -STEP, 0.0), at(0.0, 0.0, -STEP)];
        for (k, (name, lookup)) in centre.iter().enumerate() {
            let analytic = [lookup.d_vgs, lookup.d_vds, lookup.d_vsb];
            let scale = analytic.iter().fold(0.0f64, |a, d| a.max(d.abs()));
            for axis in 0..3 {
                let difference = (plus[axis][k].1.value - minus[axis][k].1.value) / (2.0 * STEP);
                close(
                    analytic[axis],
                    difference,
                    1e-6 * scale,
                    &format!("{name} d/d{} at ({vgs}, {vds}, {vsb})", ["vgs", "vds", "vsb"][axis]),
                );
            }
        }
    }
}

#[test]
fn blend_at_a_plane_is_that_plane() {
    let table = synthetic_table();
    let (vgs, vds) = (0.93, 0.71);
    for plane in [2, table.vsb.len() - 1] {
        let vsb = table.vsb[plane];
        let blended = quantities(&table, vgs, vds, vsb);
        let planes = [&table.id, &table.qg, &table.qd, &table.qs];
        for ((name, lookup), planes) in blended.iter().zip(planes) {
            let own = planes.surfaces[plane].sample(vgs, vds);
            let what = format!("{name} at plane {plane}");
            close(lookup.value, own.value, 1e-9 * own.value.abs(), &what);
            close(lookup.d_vgs, own.dx, 1e-9 * own.dx.abs(), &what);
            close(lookup.d_vds, own.dy, 1e-9 * own.dy.abs(), &what);
        }
    }
}

#[test]
fn blend_holds_current_at_constant_overdrive() {
    let table = synthetic_table();
    let vth = thresholds();
    let low = table.sample(0.4 + vth[1], 1.2, table.vsb[1]).unwrap().id.value;
    let high = table.sample(0.4 + vth[2], 1.2, table.vsb[2]).unwrap().id.value;
    close(low, high, 1e-3 * low, "Id at equal overdrive");
    close(low, drain_current(0.4 + vth[1], 1.2, vth[1]), 1e-3 * low, "Id against its function");
}

// DRAIN AND SOURCE SWAP
#[test]
fn drain_and_source_charges_meet_at_zero_vds() {
    // the synthetic drain and source charges differ at Vds = 0
    let table = synthetic_table();
    let vth = thresholds();
    assert!((drain_charge(0.9, 0.0, 0.5, vth[2]) - source_charge(0.9, 0.0, 0.5, vth[2])).abs() > 1e-17);
    for (vgs, vsb) in [(-2.4, -0.5), (-0.53, 0.53), (0.9, 0.5), (1.37, 1.2), (2.4, 2.3)] {
        let sample = table.sample(vgs, 0.0, vsb).unwrap();
        close(sample.qd.value, sample.qs.value, 1e-30, &format!("qd and qs at Vgs {vgs}, Vsb {vsb}"));
    }

    // one grid line into the table the two keep their own values
    let sample = table.sample(0.9, 0.2, 0.5).unwrap();
    assert!((sample.qd.value - sample.qs.value).abs() > 1e-17);
}

#[test]
fn mean_on_the_zero_vds_line_only() {
    let columns = table::charge_vgs_axis().len();
    let mut drain = vec![vec![1.0; 2 * columns], vec![4.0; 2 * columns]];
    let mut source = vec![vec![3.0; 2 * columns], vec![-2.0; 2 * columns]];
    table::symmetric_at_zero_vds(&mut drain, &mut source);
    assert_eq!((drain[0][0], source[0][0], drain[1][columns - 1], source[1][columns - 1]), (2.0, 2.0, 1.0, 1.0));
    assert_eq!((drain[0][columns], source[0][columns], drain[1][columns], source[1][columns]), (1.0, 3.0, 4.0, -2.0));
}

#[test]
fn terminal_charge_is_continuous_where_drain_and_source_swap() {
    // the solver turns the device as the two terminals cross, so each terminal's charge must
    // not jump there; without the mean on the Vds = 0 line this table jumps by 8.6e-18 C
    let table = synthetic_table();
    for polarity in [Polarity::N, Polarity::P] {
        let sign = if polarity == Polarity::N { 1.0 } else { -1.0 };
        for (gate, level, bulk) in [(1.6, 1.0708, 1.6), (0.2, 0.65, 0.0), (1.8, 0.4, 0.0)] {
            let at = |offset: f64| skreff::solver::evaluate(&table, polarity, 1.0, [sign * (level + offset), sign * gate, sign * level, sign * bulk]).unwrap();
            let (below, above) = (at(-1e-9), at(1e-9));
            for terminal in [0, 2] {
                let jump = above.charge[above.position[terminal]] - below.charge[below.position[terminal]];
                assert!(jump.abs() < 1e-23, "{polarity:?} terminal {terminal} at {level} V jumps by {jump:e} C");
            }
        }
    }
}

#[test]
fn junction_current_round_trips() {
    let table = synthetic_table();
    for v in [-0.43, 0.31, 4.37] {
        close(table.junction.sample(v).0, junction_current(v), 1e-3 * junction_current(v).abs(), &format!("junction at {v}"));
    }
}

// JUNCTION GEOMETRY
fn geometry_functions() -> [(&'static str, fn(f64) -> f64); 4] {
    [("area charge", area_charge), ("area current", area_current), ("sidewall charge", sidewall_charge), ("sidewall current", sidewall_current)]
}

#[test]
fn geometry_axis_reaches_both_biases() {
    let axis = table::geometry_axis();
    assert_eq!((axis.len(), axis[0], axis[axis.len() - 1]), (33, -0.6, 2.6));
    assert!(axis.windows(2).all(|pair| (pair[1] - pair[0] - 0.1).abs() < 1e-12), "{axis:?}");
    assert!(axis.contains(&0.0));
}

#[test]
fn geometry_curves_round_trip_bytes_and_nodes() {
    let data = synthetic_data();
    let bytes = encoded();
    let table = table::decode(&bytes, "synthetic").unwrap();
    let curves = [&table.geometry.area_charge, &table.geometry.area_current, &table.geometry.sidewall_charge, &table.geometry.sidewall_current];
    let written = [&data.geometry.area_charge, &data.geometry.area_current, &data.geometry.sidewall_charge, &data.geometry.sidewall_current];

    // the last bytes of the file, in the order of the header's order field
    let points = table::geometry_axis().len();
    let tail = &bytes[bytes.len() - 16 * points..];
    for (k, values) in written.iter().enumerate() {
        for (i, value) in values.iter().enumerate() {
            let at = 4 * (k * points + i);
            assert_eq!(tail[at..at + 4], (*value as f32).to_le_bytes(), "curve {k} point {i}");
        }
    }

    // every node as written, in f32
    for ((curve, values), (name, _)) in curves.iter().zip(written).zip(geometry_functions()) {
        assert_eq!(curve.x, table::geometry_axis());
        for (&v, value) in table::geometry_axis().iter().zip(values.iter()) {
            assert_eq!(curve.sample(v).0, *value as f32 as f64, "{name} at {v} V");
        }
    }

    // between nodes, the end intervals with their secant slopes included, and past the end
    for (curve, (name, f)) in curves.iter().zip(geometry_functions()) {
        for v in [-0.55, -0.07, 0.33, 0.9, 1.87, 2.58] {
            close(curve.sample(v).0, f(v), 1e-2 * f(v).abs(), &format!("{name} at {v} V"));
        }
        let (edge, slope) = curve.sample(2.6);
        close(curve.sample(2.9).0, edge + 0.3 * slope, 1e-9 * edge.abs(), &format!("{name} past 2.6 V"));
    }
}

#[test]
fn geometry_terms_add_area_and_sidewall() {
    let geometry = synthetic_table().geometry;
    let terms = |area: f64, sidewall: f64, v: f64| geometry.terms(area, sidewall, v);
    for v in [-0.45, 0.0, 0.9, 1.95, 2.3] {
        let (area, sidewall) = (0.169, 1.17);
        let both = terms(area, sidewall, v);
        let apart = [terms(area, 0.0, v), terms(0.0, sidewall, v)];
        let scale = both.charge.abs().max(1e-18);
        close(both.charge, apart[0].charge + apart[1].charge, 1e-12 * scale, &format!("charge at {v} V"));
        close(both.d_charge, apart[0].d_charge + apart[1].d_charge, 1e-12 * both.d_charge.abs(), &format!("capacitance at {v} V"));
        close(both.current, apart[0].current + apart[1].current, 1e-12 * both.current.abs().max(1e-30), &format!("current at {v} V"));
        close(both.d_current, apart[0].d_current + apart[1].d_current, 1e-12 * both.d_current.abs().max(1e-30), &format!("conductance at {v} V"));

        // each term is its curve times its geometry
        let (charge, capacitance) = geometry.area_charge.sample(v);
        close(apart[0].charge, area * charge, 1e-12 * scale, &format!("area charge at {v} V"));
        close(apart[0].d_charge, area * capacitance, 1e-12 * both.d_charge.abs(), &format!("area capacitance at {v} V"));
        let (current, conductance) = geometry.sidewall_current.sample(v);
        close(apart[1].current, sidewall * current, 1e-12 * both.current.abs().max(1e-30), &format!("sidewall current at {v} V"));
        close(apart[1].d_current, sidewall * conductance, 1e-12 * both.d_current.abs().max(1e-30), &format!("sidewall conductance at {v} V"));
    }

    // no geometry, no terms
    assert_eq!(terms(0.0, 0.0, 0.9), JunctionTerms::default());
}

#[test]
fn perimeter_at_w_gives_no_sidewall_and_just_above_a_little() {
    let geometry = synthetic_table().geometry;
    let width = 0.65;
    let sidewall = |perimeter: f64| f64::max(perimeter - width, 0.0);
    let at_width = geometry.terms(0.169, sidewall(width), 0.9);
    assert_eq!(at_width, geometry.terms(0.169, 0.0, 0.9));

    let above = geometry.terms(0.169, sidewall(width + 1e-3), 0.9);
    let extra = above.charge - at_width.charge;
    close(extra, 1e-3 * sidewall_charge(0.9), 1e-3 * 1e-3 * sidewall_charge(0.9), "charge of 1 nm of sidewall");
    assert!(extra > 0.0 && above.d_charge > at_width.d_charge && above.current > at_width.current, "{above:?} {at_width:?}");
}

#[test]
fn geometry_curve_missing_or_not_finite_refused_by_encode() {
    let mut data = synthetic_data();
    data.geometry.sidewall_current.pop();
    let error = error_text(table::encode(&data));
    assert!(error.contains("junction sidewall current of nfet_synthetic_w1.00_l0.15 is not 33 finite points"), "{error}");

    let mut data = synthetic_data();
    data.geometry.area_charge[12] = f64::NAN;
    let error = error_text(table::encode(&data));
    assert!(error.contains("junction area charge") && error.contains("not 33 finite points"), "{error}");

    let mut data = synthetic_data();
    data.geometry.area_current.push(0.0);
    assert!(error_text(table::encode(&data)).contains("junction area current"));
}

#[test]
fn geometry_axis_missing_or_different_refused() {
    let axis = format!(" g_vdb={}", table::geometry_axis().iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(","));
    let bytes = encoded();
    let line = std::str::from_utf8(&bytes[..header_end(&bytes)]).unwrap().to_string();
    assert!(line.contains(&format!("{axis} ")), "{line}");

    let without = with_header(&bytes, &|line| line.replacen(&axis, "", 1));
    let error = error_text(table::decode(&without, "old.tbl"));
    assert!(error.contains("old.tbl: header has no g_vdb"), "{error}");

    let shifted = with_header(&bytes, &|line| line.replacen(" g_vdb=-0.6,-0.5,", " g_vdb=-0.6,-0.45,", 1));
    let error = error_text(table::decode(&shifted, "shifted.tbl"));
    assert!(error.contains("axis g_vdb differs"), "{error}");

    let longer = with_header(&bytes, &|line| line.replacen(",2.5,2.6 ", ",2.5,2.6,2.7 ", 1));
    let error = error_text(table::decode(&longer, "longer.tbl"));
    assert!(error.contains("axis g_vdb differs"), "{error}");

    let garbled = with_header(&bytes, &|line| line.replacen(",2.5,2.6 ", ",2.5,2.6x ", 1));
    let error = error_text(table::decode(&garbled, "garbled.tbl"));
    assert!(error.contains("bad number \"2.6x\" in g_vdb"), "{error}");
}

#[test]
fn file_without_geometry_data_refused() {
    let bytes = encoded();
    let points = table::geometry_axis().len();
    let error = error_text(table::decode(&bytes[..bytes.len() - 16 * points], "short.tbl"));
    assert!(error.contains("short.tbl") && error.contains("data bytes, expected"), "{error}");
}

// FILE FORMAT
fn encoded() -> Vec<u8> {
    table::encode(&synthetic_data()).unwrap()
}

fn header_end(bytes: &[u8]) -> usize {
    bytes.iter().position(|&b| b == b'\n').unwrap() + 1
}

fn with_header(bytes: &[u8], edit: &dyn Fn(&str) -> String) -> Vec<u8> {
    let end = header_end(bytes);
    let line = std::str::from_utf8(&bytes[..end]).unwrap();
    let mut edited = edit(line).into_bytes();
    edited.extend_from_slice(&bytes[end..]);
    edited
}

#[test]
fn encoded_table_under_limit() {
    let bytes = encoded();
    assert!((bytes.len() as u64) < MAX_FILE_BYTES, "{} bytes", bytes.len());
    let table = table::decode(&bytes, "synthetic").unwrap();
    assert_eq!(table.device, header().device);
    assert_eq!(table.polarity, Polarity::N);
    assert_eq!(table.temp, 27.0);
    assert_eq!(table.hash, header().hash);
    for (got, want) in table.vth.iter().zip(thresholds()) {
        close(*got, want, 1e-6, "vth");
    }
}

#[test]
fn file_just_past_limit_refused() {
    let mut bytes = encoded();
    bytes.resize(MAX_FILE_BYTES as usize + 1, 0);
    let error = error_text(table::decode(&bytes, "padded"));
    assert!(error.contains("over the 50000 byte limit"), "{error}");

    let dir = scratch_dir("table_limit");
    let path = dir.join("padded.tbl");
    std::fs::write(&path, &bytes).unwrap();
    let error = error_text(table::load(&path));
    assert!(error.contains("over the 50000 byte limit"), "{error}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn file_at_limit_fails_on_its_data_not_its_size() {
    let mut bytes = encoded();
    bytes.resize(MAX_FILE_BYTES as usize, 0);
    let error = error_text(table::decode(&bytes, "padded"));
    assert!(!error.contains("limit"), "{error}");
    assert!(error.contains("data bytes"), "{error}");
}

#[test]
fn load_round_trips_and_names_missing_file() {
    let dir = scratch_dir("table_load");
    let path = dir.join("device.tbl");
    skreff::files::write_atomic(&path, &encoded()).unwrap();
    let table = table::load(&path).unwrap();
    assert_eq!(table.device, header().device);

    let error = error_text(table::load(&dir.join("absent.tbl")));
    assert!(error.contains("missing table"), "{error}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn wrong_format_word_fails() {
    let bytes = with_header(&encoded(), &|line| line.replacen("skreff-table-3", "skreff-table-2", 1));
    let error = error_text(table::decode(&bytes, "old.tbl"));
    assert!(error.contains("old.tbl: not a skreff-table-3 file"), "{error}");
}

#[test]
fn missing_header_field_fails() {
    let bytes = with_header(&encoded(), &|line| line.replace(" hash=0123456789abcdef", ""));
    let error = error_text(table::decode(&bytes, "nohash.tbl"));
    assert!(error.contains("header has no hash"), "{error}");

    let bytes = with_header(&encoded(), &|line| line.replace(" polarity=n", " polarity=x"));
    let error = error_text(table::decode(&bytes, "polarity.tbl"));
    assert!(error.contains("polarity \"x\""), "{error}");
}

#[test]
fn differing_axis_fails() {
    let bytes = with_header(&encoded(), &|line| line.replacen("id_vds=0,0.05,", "id_vds=0,0.06,", 1));
    let error = error_text(table::decode(&bytes, "axis.tbl"));
    assert!(error.contains("axis id_vds differs"), "{error}");

    let bytes = with_header(&encoded(), &|line| line.replacen("vsb=-0.5,", "vsb=-0.5,-0.25,", 1));
    let error = error_text(table::decode(&bytes, "planes.tbl"));
    assert!(error.contains("axis vsb differs"), "{error}");
}

#[test]
fn garbled_header_number_fails() {
    let bytes = with_header(&encoded(), &|line| line.replace(" temp=27 ", " temp=27x "));
    let error = error_text(table::decode(&bytes, "temp.tbl"));
    assert!(error.contains("bad temp"), "{error}");

    let error = error_text(table::decode(b"skreff-table-1 device=x", "noline.tbl"));
    assert!(error.contains("no header line"), "{error}");
}

#[test]
fn truncated_data_fails() {
    let bytes = encoded();
    let error = error_text(table::decode(&bytes[..bytes.len() - 4], "short.tbl"));
    assert!(error.contains("short.tbl"), "{error}");
    assert!(error.contains("data bytes, expected"), "{error}");
}

#[test]
fn not_a_number_in_data_fails() {
    let mut bytes = encoded();
    let start = header_end(&bytes);
    bytes[start + 400..start + 404].copy_from_slice(&f32::NAN.to_le_bytes());
    let error = error_text(table::decode(&bytes, "nan.tbl"));
    assert!(error.contains("not finite"), "{error}");

    let mut data = synthetic_data();
    data.qd[3][17] = f64::NAN;
    let error = error_text(table::encode(&data));
    assert!(error.contains("qd table") && error.contains("not finite"), "{error}");
}

#[test]
fn wrong_plane_count_refused_by_encode() {
    let mut data = synthetic_data();
    data.id.pop();
    let error = error_text(table::encode(&data));
    assert!(error.contains("is not 6 planes"), "{error}");
}

// NOT A NUMBER
#[test]
fn nan_handed_to_the_lookup_fails_without_a_panic() {
    let table = synthetic_table();
    for (vgs, vds, vsb) in [(f64::NAN, 1.0, 0.0), (1.0, f64::NAN, 0.0), (1.0, 1.0, f64::NAN), (f64::INFINITY, 1.0, 0.0)] {
        let error = format!("{:#}", table.sample(vgs, vds, vsb).unwrap_err());
        assert!(error.contains("not finite"), "{error}");
    }

    // the surfaces and curves under it hand a NaN back
    let surface = surface_of(&smooth);
    assert!(surface.sample(f64::NAN, 0.3).value.is_nan());
    assert!(surface.sample(0.3, f64::NAN).value.is_nan());
    assert!(curve().sample(f64::NAN).0.is_nan());
}
