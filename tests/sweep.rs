mod common;

use std::path::{Path, PathBuf};

use skreff::cell::kit::Kit;
use skreff::cell::netlist::DeviceKey;
use skreff::tables::sweep::{self, Job, JunctionRun, SweepRequest};
use skreff::tables::table::{self, MAX_FILE_BYTES};
use common::{scratch_dir};

fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn error_text<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    match result {
        Ok(value) => panic!("expected an error, got {value:?}"),
        Err(error) => format!("{error:#}"),
    }
}

// TEMPERATURES
#[test]
fn temperatures_as_asked_pass() {
    sweep::check_temperatures(&case("sweep_log_ok.txt"), &[27.0, 27.0, -40.0]).unwrap();
}

#[test]
fn temperature_other_than_asked_fails() {
    let error = error_text(sweep::check_temperatures(&case("sweep_log_wrong_temp.txt"), &[27.0, 27.0, -40.0]));
    assert!(error.contains("analysis 3 ran at 27 C, the deck asked for -40 C"), "{error}");

    let error = error_text(sweep::check_temperatures(&case("sweep_log_temp_just_off.txt"), &[27.0, 27.0, -40.0]));
    assert!(error.contains("analysis 3 ran at -39.99999 C"), "{error}");
}

#[test]
fn temperatures_in_swapped_order_fail() {
    let error = error_text(sweep::check_temperatures(&case("sweep_log_ok.txt"), &[27.0, -40.0, 27.0]));
    assert!(error.contains("analysis 2 ran at 27 C, the deck asked for -40 C"), "{error}");
    let error = error_text(sweep::check_temperatures(&case("sweep_log_ok.txt"), &[-40.0, 27.0, 27.0]));
    assert!(error.contains("analysis 1 ran at 27 C, the deck asked for -40 C"), "{error}");
}

#[test]
fn analysis_count_other_than_asked_fails() {
    let error = error_text(sweep::check_temperatures(&case("sweep_log_short.txt"), &[27.0, 27.0, -40.0]));
    assert!(error.contains("shows 2 analyses, the deck runs 3"), "{error}");

    let error = error_text(sweep::check_temperatures(&case("sweep_log_ok.txt"), &[27.0, 27.0]));
    assert!(error.contains("shows 3 analyses, the deck runs 2"), "{error}");
}

#[test]
fn unreadable_temperature_fails() {
    let error = error_text(sweep::check_temperatures(&case("sweep_log_unreadable_temp.txt"), &[27.0, 27.0, -40.0]));
    assert!(error.contains("unreadable temperature \"minus40\""), "{error}");
}

// ERRORS
#[test]
fn clean_logs_pass() {
    sweep::check_errors(&case("meas_log_ok.txt")).unwrap();
    sweep::check_errors(&case("sweep_log_ok.txt")).unwrap();
}

#[test]
fn not_a_number_in_log_fails() {
    for (name, word) in [("meas_log_nan.txt", "tdelay"), ("meas_log_minus_nan.txt", "tslew"), ("meas_log_inf.txt", "tslew")] {
        let error = error_text(sweep::check_errors(&case(name)));
        assert!(error.contains("not a number") && error.contains(word), "{name}: {error}");
    }
}

#[test]
fn error_line_in_log_fails() {
    let error = error_text(sweep::check_errors(&case("meas_log_error.txt")));
    assert!(error.contains("ngspice: Error: measure  tslew"), "{error}");
}

// WRDATA
fn wanted() -> Vec<String> {
    ["v(g)", "v(d)", "@m.x0.msky130_fd_pr__nfet_01v8[id]"].iter().map(|s| s.to_string()).collect()
}

#[test]
fn wrdata_columns_read() {
    let columns = sweep::parse_wrdata(&case("wrdata_ok.txt"), &wanted(), "wrdata_ok.txt").unwrap();
    assert_eq!(columns["v(g)"], vec![-2.4, -2.35, -2.3]);
    assert_eq!(columns["@m.x0.msky130_fd_pr__nfet_01v8[id]"], vec![1.2e-15, 1.3e-15, 1.4e-15]);
}

#[test]
fn wrdata_missing_column_fails() {
    let error = error_text(sweep::parse_wrdata(&case("wrdata_missing_column.txt"), &wanted(), "missing.txt"));
    assert!(error.contains("missing.txt: no column v(d)"), "{error}");
}

#[test]
fn wrdata_short_row_fails() {
    let error = error_text(sweep::parse_wrdata(&case("wrdata_short_row.txt"), &wanted(), "short.txt"));
    assert!(error.contains("short.txt: row 3 has 3 fields, header has 4"), "{error}");
}

#[test]
fn wrdata_garbled_number_fails() {
    let error = error_text(sweep::parse_wrdata(&case("wrdata_garbled_number.txt"), &wanted(), "garbled.txt"));
    assert!(error.contains("garbled.txt: row 3: bad number \"-2.35O00000e+00\""), "{error}");
}

#[test]
fn wrdata_not_a_number_fails() {
    let error = error_text(sweep::parse_wrdata(&case("wrdata_nan.txt"), &wanted(), "nan.txt"));
    assert!(error.contains("nan.txt: row 5: value -nan is not finite"), "{error}");
}

#[test]
fn wrdata_empty_fails() {
    let error = error_text(sweep::parse_wrdata("", &wanted(), "empty.txt"));
    assert!(error.contains("empty.txt: empty"), "{error}");
}

// GEOMETRY RUNS
#[test]
fn geometry_run_read() {
    let runs = sweep::read_geometry_run(&case("junction_ok.txt"), &[nfet()], "junction_ok.txt").unwrap();
    assert_eq!(runs.len(), 1);
    let run = &runs[0];
    assert_eq!(run.voltage.len(), 65);
    assert_eq!((run.voltage[0], run.voltage[12], run.voltage[64]), (-0.6, 0.0, 2.6));
    assert_eq!(run.capacitance[0], 1.77013699e-15);
    // the current runs from the drain into the bulk, the opposite of BSIM4's ibd
    assert_eq!(run.current[0], -1.53763632e-07);
    assert!(run.current[40] > 0.0);
}

#[test]
fn geometry_run_missing_capacitance_fails() {
    let error = error_text(sweep::read_geometry_run(&case("junction_missing_capbd.txt"), &[nfet()], "missing.txt"));
    assert!(error.contains("missing.txt: no column @m.x0.msky130_fd_pr__nfet_01v8[capbd]"), "{error}");
}

#[test]
fn geometry_run_garbled_current_fails() {
    let error = error_text(sweep::read_geometry_run(&case("junction_garbled_ibd.txt"), &[nfet()], "garbled.txt"));
    assert!(error.contains("garbled.txt: row 31: bad number \"-2.30000000e~15\""), "{error}");
}

#[test]
fn geometry_run_of_another_device_fails() {
    let mut other = nfet();
    other.model = "sky130_fd_pr__pfet_01v8_hvt".to_string();
    let error = error_text(sweep::read_geometry_run(&case("junction_ok.txt"), &[nfet(), other], "two.txt"));
    assert!(error.contains("two.txt: no column @m.x1.msky130_fd_pr__pfet_01v8_hvt[capbd]"), "{error}");
}

#[test]
fn geometry_run_a_row_short_fails() {
    let error = error_text(sweep::read_geometry_run(&case("junction_short.txt"), &[nfet()], "short.txt"));
    assert!(error.contains("short.txt: 64 rows, the geometry run has 65"), "{error}");
}

#[test]
fn geometry_run_off_the_grid_fails() {
    let error = error_text(sweep::read_geometry_run(&case("junction_off_grid.txt"), &[nfet()], "off.txt"));
    assert!(error.contains("off.txt: sweep value 0.400006 is off the 0.05 V grid"), "{error}");

    // 4 uV off the grid is rounding and passes
    let text = case("junction_off_grid.txt").replace("4.00006000e-01", "4.00004000e-01");
    sweep::read_geometry_run(&text, &[nfet()], "rounded.txt").unwrap();
}

#[test]
fn geometry_run_out_of_order_fails() {
    let mut lines: Vec<String> = case("junction_ok.txt").lines().map(str::to_string).collect();
    lines.swap(10, 11);
    let error = error_text(sweep::read_geometry_run(&lines.join("\n"), &[nfet()], "order.txt"));
    assert!(error.contains("order.txt: row 11 is at -0.1 V, out of the sweep's order"), "{error}");
}

/// Runs of made-up junctions whose gate edge, area and sidewall are constant capacitances and
/// currents, the area run with no sidewall.
fn made_up_runs(gate_edge: f64, area: f64, sidewall: f64) -> [JunctionRun; 3] {
    let voltage: Vec<f64> = (0..65).map(|k| (k as f64 - 12.0) * 0.05).collect();
    let run = |total: f64| JunctionRun { voltage: voltage.clone(), capacitance: vec![total; 65], current: vec![1e-3 * total; 65] };
    [run(gate_edge + area), run(gate_edge + sidewall), run(gate_edge + area + sidewall)]
}

#[test]
fn geometry_curves_are_differences_against_the_run_with_both() {
    let [area, sidewall, both] = made_up_runs(9e-17, 9.5e-16, 3.7e-17);
    let data = sweep::geometry_curves(&area, &sidewall, &both, "made-up").unwrap();
    for (k, &v) in table::geometry_axis().iter().enumerate() {
        let what = format!("at {v} V");
        assert!((data.area_charge[k] - 9.5e-16 * v).abs() < 1e-27, "area charge {what}: {:e}", data.area_charge[k]);
        assert!((data.sidewall_charge[k] - 3.7e-17 * v).abs() < 1e-28, "sidewall charge {what}: {:e}", data.sidewall_charge[k]);
        assert!((data.area_current[k] - 9.5e-19).abs() < 1e-30, "area current {what}");
        assert!((data.sidewall_current[k] - 3.7e-20).abs() < 1e-31, "sidewall current {what}");
    }
}

#[test]
fn geometry_runs_at_different_voltages_fail() {
    let [area, mut sidewall, both] = made_up_runs(9e-17, 9.5e-16, 3.7e-17);
    sidewall.voltage[30] += 0.05;
    let error = error_text(sweep::geometry_curves(&area, &sidewall, &both, "made-up"));
    assert!(error.contains("made-up: geometry runs at different junction voltages"), "{error}");

    let [area, sidewall, mut both] = made_up_runs(9e-17, 9.5e-16, 3.7e-17);
    both.voltage.pop();
    both.capacitance.pop();
    both.current.pop();
    assert!(error_text(sweep::geometry_curves(&area, &sidewall, &both, "made-up")).contains("different junction voltages"));
}

#[test]
fn geometry_runs_without_zero_volts_fail() {
    let [mut area, mut sidewall, mut both] = made_up_runs(9e-17, 9.5e-16, 3.7e-17);
    for run in [&mut area, &mut sidewall, &mut both] {
        for v in run.voltage.iter_mut() {
            *v += 1.0;
        }
    }
    let error = error_text(sweep::geometry_curves(&area, &sidewall, &both, "made-up"));
    assert!(error.contains("made-up area capacitance") && error.contains("miss 0 V"), "{error}");
}

// NGSPICE
fn nfet() -> DeviceKey {
    DeviceKey { model: "sky130_fd_pr__nfet_01v8".to_string(), w: 0.65, l: 0.15, nf: 1, sa: None, sb: None, sd: None }
}

fn sweep_both(build: &Path, kit: &Kit) -> anyhow::Result<Vec<PathBuf>> {
    let tables = build.join("tables");
    let run = build.join("runs").join("sweep");
    let request = SweepRequest {
        root: Path::new(env!("CARGO_MANIFEST_DIR")),
        kit,
        process: "tt",
        jobs: vec![Job { temp: 27.0, devices: vec![nfet()] }, Job { temp: -40.0, devices: vec![nfet()] }],
        tables: &tables,
        run_folder: &run,
    };
    sweep::sweep(&request)
}

#[test]
fn sweep_two_temperatures_then_cache() {
    let build = scratch_dir("sweep_nfet");
    let kit = Kit::from_env();
    let written = sweep_both(&build, &kit).unwrap();

    // both tables
    let tables = build.join("tables");
    let warm = sweep::table_path(&tables, "tt", 27.0, &nfet());
    let cold = sweep::table_path(&tables, "tt", -40.0, &nfet());
    assert!(warm.ends_with("tt_027C/nfet_01v8_w0.65_l0.15.tbl"), "{}", warm.display());
    assert!(cold.ends_with("tt_n40C/nfet_01v8_w0.65_l0.15.tbl"), "{}", cold.display());
    assert_eq!(written, vec![warm.clone(), cold.clone()]);
    for path in [&warm, &cold] {
        let size = std::fs::metadata(path).unwrap().len();
        assert!(size < MAX_FILE_BYTES, "{}: {size} bytes", path.display());
    }

    // temperatures differ
    let warm_table = table::load(&warm).unwrap();
    let cold_table = table::load(&cold).unwrap();
    assert_eq!((warm_table.temp, cold_table.temp), (27.0, -40.0));
    let warm_on = warm_table.sample(1.8, 1.8, 0.0).unwrap().id.value;
    let cold_on = cold_table.sample(1.8, 1.8, 0.0).unwrap().id.value;
    assert!(warm_on > 1e-5 && cold_on > 1e-5, "{warm_on:e} {cold_on:e}");
    assert!((warm_on - cold_on).abs() > 0.02 * warm_on, "Id at 1.8 V: {warm_on:e} at 27 C, {cold_on:e} at -40 C");
    let warm_off = warm_table.sample(0.0, 1.8, 0.0).unwrap().id.value;
    let cold_off = cold_table.sample(0.0, 1.8, 0.0).unwrap().id.value;
    assert!(warm_off > 3.0 * cold_off, "leakage {warm_off:e} at 27 C, {cold_off:e} at -40 C");

    // gmin 1e-12 S alone would pass 1.8 pA at 1.8 V of reverse bias. What stays is the
    // 1e-14 A that BSIM4 gives a junction without geometry.
    let cold_junction = cold_table.junction.sample(1.8).0;
    assert!(cold_junction < 0.1 * 1.8e-12, "junction current at 1.8 V, -40 C: {cold_junction:e} A");
    let cold_area = cold_table.geometry.area_current.sample(1.8).0;
    assert!(cold_area > 0.0 && cold_area < 1e-3 * cold_junction, "area current at 1.8 V, -40 C: {cold_area:e} A/um^2");
    let warm_area = warm_table.geometry.area_current.sample(1.8).0;
    assert!(warm_area > 1e3 * cold_area, "area current at 1.8 V: {warm_area:e} A/um^2 at 27 C, {cold_area:e} at -40 C");

    // cached by hash
    let stamp = std::fs::metadata(&warm).unwrap().modified().unwrap();
    let again = sweep_both(&build, &kit).unwrap();
    assert!(again.is_empty(), "{again:?}");
    assert_eq!(std::fs::metadata(&warm).unwrap().modified().unwrap(), stamp);

    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn sweep_without_kit_fails() {
    let build = scratch_dir("sweep_nokit");
    let kit = Kit { pdk_root: build.join("nokit") };
    let error = error_text(sweep_both(&build, &kit));
    assert!(error.contains("missing model library"), "{error}");
    std::fs::remove_dir_all(&build).unwrap();
}

// OVERLAP AND JUNCTION CHARGE
#[test]
fn integral_of_a_constant_capacitance_is_c_times_v() {
    let samples: Vec<(f64, f64)> = (-10..=20).map(|k| (k as f64 * 0.05, 2e-16)).collect();
    let integral = skreff::tables::sweep::Integral::new(&samples, "test capacitance").unwrap();
    assert_eq!(integral.at(0.0).unwrap(), 0.0);
    assert!((integral.at(1.0).unwrap() - 2e-16).abs() < 1e-28);
    assert!((integral.at(-0.5).unwrap() + 1e-16).abs() < 1e-28);
    assert!(integral.at(1.05).is_err());
    assert!(integral.at(0.025).is_err());
}

#[test]
fn integral_with_a_gap_or_without_zero_volts_fails() {
    let gap: Vec<(f64, f64)> = (-10..=20).filter(|k| *k != 7).map(|k| (k as f64 * 0.05, 2e-16)).collect();
    assert!(skreff::tables::sweep::Integral::new(&gap, "test capacitance").unwrap_err().to_string().contains("no sample"));
    let positive: Vec<(f64, f64)> = (2..=20).map(|k| (k as f64 * 0.05, 2e-16)).collect();
    assert!(skreff::tables::sweep::Integral::new(&positive, "test capacitance").is_err());
    assert!(skreff::tables::sweep::Integral::new(&[], "test capacitance").is_err());
}
