mod common;

use skreff::cell::corner::Corner;
use skreff::cell::kit::{Kit, Lib};
use skreff::checks::verify::{self, Case};
use skreff::solver::characterise::{Paths, Session};
use skreff::solver::measure::Edge;
use common::{root, scratch_dir};

// The table point at which `skreff lib --lib hd --corner ss_n40C_1v60` stopped: a_109_297# of
// o21ai_1 sat at Y's voltage, where its pfet turns round, and the charge jump there left Newton
// with no root to find.
const SLEW: f64 = 0.46652699999999997e-9;
const LOAD: f64 = 0.0026098472247358465e-12;

#[test]
fn o21ai_1_b1_at_ss_n40c_1v60_against_ngspice() {
    let build = scratch_dir("o21ai_ss_n40C");
    let paths = Paths::new(root(), build.clone());
    let session = Session::new(Kit::from_env(), Lib::Hd, Corner::parse("ss_n40C_1v60").unwrap(), paths).unwrap();
    let cell = session.prepare("o21ai_1", &mut |_| {}).unwrap();

    let mut cases = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        for state in cell.side_states("B1", "Y").unwrap() {
            let mut case = Case::new(&cell, "B1", "Y", edge, state, SLEW, LOAD);
            let point = cell.simulate("B1", "Y", edge, state, SLEW, LOAD).unwrap();
            case.output_edge = point.output_edge;
            case.solver = point.timing;
            cases.push(case);
        }
    }
    assert_eq!(cases.len(), 6);

    let template = std::fs::read_to_string(root().join(verify::TEMPLATE_PATH)).unwrap();
    let netlists = verify::netlist_paths(&session, &[&cell]).unwrap();
    let folder = verify::run_folder(&session, "o21ai").unwrap();
    verify::reference_transients(&session, &template, &[&cell], &netlists, &folder, &mut cases).unwrap();
    for case in &cases {
        let reference = case.reference.unwrap();
        for (what, value, want) in [("delay", case.solver.delay, reference.delay), ("slew", case.solver.slew, reference.slew)] {
            eprintln!("B1 {} [{}] {what}: solver {:.3} ps, ngspice {:.3} ps", case.input_edge.name(), case.side, value * 1e12, want * 1e12);
            assert!(
                !verify::misses_bound(value, want),
                "B1 {} [{}] {what}: solver {:.3} ps, ngspice {:.3} ps",
                case.input_edge.name(),
                case.side,
                value * 1e12,
                want * 1e12
            );
        }
    }
    std::fs::remove_dir_all(&build).ok();
}
