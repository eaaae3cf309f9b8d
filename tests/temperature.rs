mod common;

use std::process::Command;

use common::{root, scratch_dir};

const NOTE: &str = "lies outside -40 to 125 C and is extrapolated";

/// Runs skreff on a fresh build folder, expects it to fail early and returns its stderr.
fn stderr_of_failed_run(label: &str, args: &[&str]) -> String {
    let build = scratch_dir(label);
    let output = Command::new(env!("CARGO_BIN_EXE_skreff"))
        .arg("--build")
        .arg(&build)
        .args(args)
        .current_dir(root())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "{label} should stop early:\n{stderr}");
    stderr
}

fn note_for(corner: &str) -> String {
    format!("note: {corner} {NOTE}")
}

#[test]
fn sweep_notes_every_pair() {
    let stderr = stderr_of_failed_run(
        "temperature_sweep",
        &["sweep", "--lib", "hd", "--corner", "tt,ss_n41C_1v60", "--temp", "130", "--cells", "nocell"],
    );
    assert!(stderr.contains(&note_for("tt_130C_1v80")), "{stderr}");
    assert!(stderr.contains(&note_for("ss_n41C_1v60")), "{stderr}");
    assert!(stderr.contains("sky130_fd_sc_hd__nocell not found"), "{stderr}");
}

#[test]
fn sim_notes() {
    let stderr = stderr_of_failed_run(
        "temperature_sim",
        &["sim", "nocell", "--arc", "A:Y", "--slew", "40p", "--load", "12f", "--corner", "tt", "--temp", "130"],
    );
    assert!(stderr.contains(&note_for("tt_130C_1v80")), "{stderr}");
    assert!(stderr.contains("sky130_fd_sc_hd__nocell not found"), "{stderr}");
}

#[test]
fn lib_notes() {
    let out = scratch_dir("temperature_lib_out");
    let out = out.to_str().unwrap();
    let stderr = stderr_of_failed_run(
        "temperature_lib",
        &["lib", "--lib", "hd", "--corner", "tt", "--temp", "130", "--cells", "nocell", "-o", out],
    );
    assert!(stderr.contains(&note_for("tt_130C_1v80")), "{stderr}");
    assert!(stderr.contains("sky130_fd_sc_hd__nocell not found"), "{stderr}");
}

#[test]
fn verify_notes() {
    // The empty build folder has no Liberty, which verify reads before any cell.
    let reports = scratch_dir("temperature_verify_reports");
    let reports = reports.to_str().unwrap();
    let stderr = stderr_of_failed_run(
        "temperature_verify",
        &["verify", "--lib", "hd", "--corner", "tt", "--temp", "130", "--reports", reports],
    );
    assert!(stderr.contains(&note_for("tt_130C_1v80")), "{stderr}");
    assert!(stderr.contains("missing Liberty"), "{stderr}");
}

#[test]
fn tables_notes_full_names() {
    let reports = scratch_dir("temperature_tables_reports");
    let reports = reports.to_str().unwrap();
    let stderr = stderr_of_failed_run(
        "temperature_tables",
        &["tables", "--lib", "nokit", "--corner", "tt_130C_1v80,ss_n40C_1v44", "--reports", reports],
    );
    assert!(stderr.contains(&note_for("tt_130C_1v80")), "{stderr}");
    assert!(!stderr.contains("ss_n40C_1v44"), "{stderr}");
    assert!(stderr.contains("unknown library 'nokit'"), "{stderr}");
}

#[test]
fn room_temperature_has_no_note() {
    let stderr = stderr_of_failed_run(
        "temperature_room",
        &["sweep", "--lib", "hd", "--corner", "tt", "--temp", "27", "--cells", "nocell"],
    );
    assert!(!stderr.contains(NOTE), "{stderr}");
    assert!(stderr.contains("sky130_fd_sc_hd__nocell not found"), "{stderr}");
}

#[test]
fn fit_notes() {
    let stderr = stderr_of_failed_run("temperature_fit", &["fit", "hd", "--corner", "tt_130C_1v80,tt_027C_1v80", "--cells", "nocell"]);
    assert!(stderr.contains(&note_for("tt_130C_1v80")), "{stderr}");
    assert!(!stderr.contains(&note_for("tt_027C_1v80")), "{stderr}");
    assert!(stderr.contains("fit needs inv_1"), "{stderr}");
}
