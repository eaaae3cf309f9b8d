mod common;

use std::path::Path;

use skreff::cell::corner::Corner;
use skreff::cell::kit::{Kit, Lib};
use skreff::checks::verify::{self, Case};
use skreff::solver::characterise::{Paths, Prepared, Session};
use skreff::solver::measure::Edge;
use common::{root, scratch_dir};

fn session(build: &Path) -> Session {
    let paths = Paths::new(root(), build.to_path_buf());
    Session::new(Kit::from_env(), Lib::Hd, Corner::parse("tt_027C_1v80").unwrap(), paths).unwrap()
}

/// Step cases of inv_1 at one load, solved, then run in ngspice with a 1 fs edge.
fn against_ngspice(session: &Session, cell: &Prepared, load: f64) -> Vec<Case> {
    let mut cases = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let mut case = Case::new(cell, "A", "Y", edge, 0, 0.0, load);
        let point = cell.simulate("A", "Y", edge, 0, 0.0, load).unwrap();
        case.output_edge = point.output_edge;
        case.solver = point.timing;
        cases.push(case);
    }
    let template = std::fs::read_to_string(root().join(verify::TEMPLATE_PATH)).unwrap();
    let netlists = verify::netlist_paths(session, &[cell]).unwrap();
    let folder = verify::run_folder(session, "step").unwrap();
    verify::reference_transients(session, &template, &[cell], &netlists, &folder, &mut cases).unwrap();
    cases
}

fn assert_within_target(cases: &[Case]) {
    for case in cases {
        let reference = case.reference.unwrap();
        for (what, value, want) in [("delay", case.solver.delay, reference.delay), ("slew", case.solver.slew, reference.slew)] {
            eprintln!("{} {what}: solver {:.3} ps, ngspice {:.3} ps", case.input_edge.name(), value * 1e12, want * 1e12);
            // the solver's design target, 3% or 1.5 ps
            assert!((value - want).abs() <= (0.03 * want.abs()).max(1.5e-12), "{} {what}: solver {:.3} ps, ngspice {:.3} ps", case.input_edge.name(), value * 1e12, want * 1e12);
        }
    }
}

#[test]
fn inv_1_step_at_5_ff_against_ngspice() {
    let build = scratch_dir("step_5f");
    let session = session(&build);
    let cell = session.prepare("inv_1", &mut |_| {}).unwrap();
    let cases = against_ngspice(&session, &cell, 5e-15);
    assert_within_target(&cases);

    // a step is faster than the same edge as a 1 ps ramp, and the falling output faster than the rising one
    let ramp = cell.simulate("A", "Y", Edge::Rise, 0, 1e-12, 5e-15).unwrap().timing.delay;
    assert!(cases[0].solver.delay < ramp, "step {:.3} ps, 1 ps ramp {:.3} ps", cases[0].solver.delay * 1e12, ramp * 1e12);
    assert!(cases[0].solver.delay < cases[1].solver.delay);
    std::fs::remove_dir_all(&build).ok();
}

/// The step's charge pushes the output of inv_1 at 0.5 fF about 1 V past the rail, past the
/// tables' Vds and Vsb axes by 0.5 V, so the solver stops where ngspice goes on. Listed miss.
#[test]
#[ignore = "listed miss: inv_1 step at 0.5 fF leaves the table grid by 0.5 V"]
fn inv_1_step_at_half_ff_against_ngspice() {
    let build = scratch_dir("step_half_f");
    let session = session(&build);
    let cell = session.prepare("inv_1", &mut |_| {}).unwrap();
    let cases = against_ngspice(&session, &cell, 0.5e-15);
    assert_within_target(&cases);
    std::fs::remove_dir_all(&build).ok();
}

#[test]
fn inv_1_step_past_the_grid_stops_with_cell_arc_and_time() {
    let build = scratch_dir("step_past_grid");
    let session = session(&build);
    let cell = session.prepare("inv_1", &mut |_| {}).unwrap();
    let error = format!("{:#}", cell.simulate("A", "Y", Edge::Rise, 0, 0.0, 0.5e-15).unwrap_err());
    assert!(error.contains("sky130_fd_sc_hd__inv_1 A->Y rise") && error.contains("leaves the table grid") && error.contains(" ps"), "{error}");
    std::fs::remove_dir_all(&build).ok();
}
