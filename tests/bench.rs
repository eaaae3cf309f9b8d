mod common;

use std::collections::BTreeSet;
use std::path::PathBuf;
use std::sync::OnceLock;

use skreff::cell::corner::Corner;
use skreff::cell::kit::{Kit, Lib};
use skreff::checks::bench::{self, Summary, Way, arc_edges, draw, point_deck, worst_share};
use skreff::checks::verify::{Case, TEMPLATE_PATH};
use skreff::solver::Work;
use skreff::solver::characterise::{Paths, Prepared, Session};
use skreff::solver::measure::Edge;
use common::{root, scratch_dir, skreff_in};

const CELLS: [&str; 6] = ["inv_1", "inv_4", "nand2_2", "nor3_1", "a21oi_1", "o21ai_1"];
const SLEWS: [f64; 7] = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]; // ns
const LOADS: [f64; 7] = [0.0005, 0.0013, 0.0036, 0.0095, 0.025, 0.068, 0.18]; // pF

struct Fixture {
    session: Session,
    cells: Vec<Prepared>,
}

/// The six hd cells at tt_027C_1v80, swept once into a scratch build for every test here.
fn fixture() -> &'static Fixture {
    static FIXTURE: OnceLock<Fixture> = OnceLock::new();
    FIXTURE.get_or_init(|| {
        let paths = Paths::new(root(), scratch_dir("bench"));
        let session = Session::new(Kit::from_env(), Lib::Hd, Corner::parse("tt_027C_1v80").unwrap(), paths).unwrap();
        let cells = CELLS.iter().map(|cell| session.prepare(cell, &mut |_| {}).unwrap()).collect();
        Fixture { session, cells }
    })
}

fn fixed_index(_: &Prepared, _: &str, _: &str) -> anyhow::Result<(Vec<f64>, Vec<f64>)> {
    Ok((SLEWS.to_vec(), LOADS.to_vec()))
}

fn key(case: &Case) -> (String, String, String, &'static str) {
    (case.cell.clone(), case.pin.clone(), case.output.clone(), case.input_edge.name())
}

// POINTS
#[test]
fn default_draw_covers_every_arc_edge_and_side_state_of_the_six_cells() {
    let fixture = fixture();
    let arcs = arc_edges(&fixture.cells, &fixed_index).unwrap();
    assert_eq!(arcs.len(), 26, "13 arcs of the six cells, two input edges each");
    let cases = draw(&fixture.cells, &arcs, bench::DEFAULT_POINTS, bench::SEED).unwrap();
    assert!(cases.len() >= 100, "{} points", cases.len());
    assert_eq!(cases.len(), bench::DEFAULT_POINTS);

    for cell in &fixture.cells {
        for output in &cell.outputs {
            for pin in &cell.inputs {
                for edge in [Edge::Rise, Edge::Fall] {
                    let wanted = (cell.cell.name.clone(), pin.clone(), output.clone(), edge.name());
                    let mine: Vec<&Case> = cases.iter().filter(|c| key(c) == wanted).collect();
                    assert_eq!(mine.len(), 4, "{wanted:?}");
                    let states: BTreeSet<usize> = mine.iter().map(|c| c.side_state).collect();
                    let sensitising: BTreeSet<usize> = cell.side_states(pin, output).unwrap().into_iter().collect();
                    assert_eq!(states, sensitising, "{wanted:?}");
                }
            }
        }
    }
    for case in &cases {
        assert!(case.slew > SLEWS[0] * 1e-9 && case.slew < SLEWS[6] * 1e-9, "{case:?}");
        assert!(case.load > LOADS[0] * 1e-12 && case.load < LOADS[6] * 1e-12, "{case:?}");
    }
}

#[test]
fn the_draw_is_fixed_by_its_seed() {
    let fixture = fixture();
    let arcs = arc_edges(&fixture.cells, &fixed_index).unwrap();
    let figures = |seed: u64| -> Vec<(f64, f64, usize)> {
        draw(&fixture.cells, &arcs, bench::DEFAULT_POINTS, seed).unwrap().iter().map(|c| (c.slew, c.load, c.side_state)).collect()
    };
    assert_eq!(figures(1), figures(1));
    assert_ne!(figures(1), figures(2));
}

#[test]
fn a_count_that_does_not_divide_gives_the_first_arc_edges_one_more() {
    let fixture = fixture();
    let arcs = arc_edges(&fixture.cells, &fixed_index).unwrap();
    let cases = draw(&fixture.cells, &arcs, 30, 1).unwrap();
    assert_eq!(cases.len(), 30);
    let first = (arcs[0].cell.clone(), arcs[0].pin.clone(), arcs[0].output.clone(), arcs[0].edge.name());
    let last = (arcs[25].cell.clone(), arcs[25].pin.clone(), arcs[25].output.clone(), arcs[25].edge.name());
    assert_eq!(cases.iter().filter(|c| key(c) == first).count(), 2);
    assert_eq!(cases.iter().filter(|c| key(c) == last).count(), 1);
}

#[test]
fn drawing_on_no_arcs_fails() {
    assert!(draw(&fixture().cells, &[], 10, 1).is_err());
}

// PER-POINT DECK
#[test]
fn a_per_point_deck_holds_exactly_one_transient() {
    let fixture = fixture();
    let arcs = arc_edges(&fixture.cells, &fixed_index).unwrap();
    let cases = draw(&fixture.cells, &arcs, bench::DEFAULT_POINTS, bench::SEED).unwrap();
    let mut case = cases.iter().find(|c| c.cell.ends_with("__nand2_2") && c.pin == "B").unwrap().clone();
    case.solver.delay = 50e-12;
    case.solver.slew = 40e-12;
    let cell = fixture.cells.iter().find(|p| p.cell.name == case.cell).unwrap();
    let netlist = fixture.session.paths.netlists(Lib::Hd).join("sky130_fd_sc_hd__nand2_2.spice");
    let template = std::fs::read_to_string(root().join(TEMPLATE_PATH)).unwrap();
    let deck = point_deck(&template, &fixture.session, cell, &netlist, &case).unwrap();

    let count = |prefix: &str| deck.lines().filter(|line| line.trim_start().starts_with(prefix)).count();
    assert_eq!(count("tran "), 1, "{deck}");
    assert_eq!(count("echo RESULT 0 "), 1, "{deck}");
    assert_eq!(count("echo RESULT"), 1, "{deck}");
    assert_eq!(count("xdut"), 1, "{deck}");
    assert_eq!(count(".include"), 1, "{deck}");
    assert!(deck.contains("sky130_fd_sc_hd__nand2_2"), "{deck}");
}

// WORST
#[test]
fn worst_pick_takes_unequal_values_in_both_orders() {
    let small = (101e-12, 100e-12);
    let large = (110e-12, 100e-12);
    let (index, share) = worst_share(&[small, large]).unwrap();
    assert_eq!(index, 1);
    assert!((share - 2.0).abs() < 1e-9, "10 ps against 5% of 100 ps: {share}");
    assert_eq!(worst_share(&[large, small]).unwrap().0, 0);
    assert_eq!(worst_share(&[]), None);
}

#[test]
fn two_picoseconds_hold_below_forty_picoseconds() {
    let (_, share) = worst_share(&[(21e-12, 20e-12)]).unwrap();
    assert!((share - 0.5).abs() < 1e-9, "1 ps of 2 ps: {share}");
}

// SUMMARY
fn summary() -> Summary {
    Summary {
        command: "skreff bench --points 104".into(),
        date: "2025-01-01".into(),
        commit: "0123456789ab".into(),
        machine_cores: 8,
        run_cores: 1,
        bench_seconds: 900.0,
        ways: [
            Way { points: 100, total: 1.2, setup: 1.0 },
            Way { points: 100, total: 11.0, setup: 8.0 },
            Way { points: 100, total: 900.0, setup: 0.0 },
        ],
        worst_share: 0.4,
        one_cell_analysis_ms: 40.0,
        run: Work { runs: 1, steps: 86, rejected: 6, newton: 242, evaluations: 3016 },
        run_ms: 8.4,
    }
}

#[test]
fn ratios_are_ngspice_time_over_solver_time() {
    let (loop_ratio, process_ratio) = summary().ratios();
    assert!((loop_ratio - 15.0).abs() < 1e-9, "30 ms over 2 ms: {loop_ratio}");
    assert!((process_ratio - 4500.0).abs() < 1e-6, "9 s over 2 ms: {process_ratio}");
    assert!((summary().analysis_ratio() - 20.0).abs() < 1e-9, "40 ms over 2 ms");
}

#[test]
fn per_point_time_leaves_the_setup_out() {
    let way = Way { points: 4, total: 10.0, setup: 2.0 };
    assert!((way.per_point() - 2000.0).abs() < 1e-9);
    assert!((way.per_point_with_setup() - 2500.0).abs() < 1e-9);
}

#[test]
fn summary_reads_back_what_it_wrote() {
    let text = summary().to_csv();
    assert!(text.starts_with("# Generated by `skreff bench --points 104` at commit 0123456789ab on 2025-01-01"), "{text}");
    let read = Summary::parse(&text, "written").unwrap();
    assert_eq!(read, summary());
}

#[test]
fn a_missing_summary_fails() {
    let path = scratch_dir("bench_missing").join("benchmark_before.csv");
    let error = format!("{:#}", Summary::read(&path).unwrap_err());
    assert!(error.contains("benchmark_before.csv"), "{error}");
}

#[test]
fn a_garbled_summary_line_fails() {
    let text = summary().to_csv().replace("run_newton,242", "run_newton 242");
    let error = Summary::parse(&text, "garbled").unwrap_err().to_string();
    assert!(error.contains("garbled line"), "{error}");

    let text = summary().to_csv().replace("run_newton,242", "run_newton,242,7");
    assert!(Summary::parse(&text, "garbled").unwrap_err().to_string().contains("garbled line"));

    let text = summary().to_csv().replace("solver_total_s,1.200000", "solver_total_s,soon");
    assert!(Summary::parse(&text, "garbled").unwrap_err().to_string().contains("not a number"));

    let text = summary().to_csv().replace("ngspice_loop_per_point_ms,30.000000", "ngspice_loop_per_point_ms,3.000000");
    assert!(Summary::parse(&text, "garbled").unwrap_err().to_string().contains("ngspice_loop_per_point_ms"));
}

#[test]
fn a_summary_without_a_way_fails() {
    let text: String = summary().to_csv().lines().filter(|line| !line.starts_with("ngspice_process_")).map(|line| format!("{line}\n")).collect();
    let error = Summary::parse(&text, "short").unwrap_err().to_string();
    assert!(error.contains("ngspice_process"), "{error}");

    let text: String = summary().to_csv().lines().filter(|line| !line.starts_with("run_evaluations")).map(|line| format!("{line}\n")).collect();
    assert!(Summary::parse(&text, "short").unwrap_err().to_string().contains("run_evaluations"));
}

#[test]
fn an_unknown_or_repeated_field_or_no_header_fails() {
    let text = summary().to_csv().replace("run_ms,", "run_seconds,");
    assert!(Summary::parse(&text, "odd").unwrap_err().to_string().contains("unknown field"));
    let text = format!("{}date,2025-01-02\n", summary().to_csv());
    assert!(Summary::parse(&text, "odd").unwrap_err().to_string().contains("twice"));
    let text = summary().to_csv().replace("field,value\n", "");
    assert!(Summary::parse(&text, "odd").is_err());
    assert!(Summary::parse("# only a comment\n", "odd").is_err());
}

// COMMAND
fn bench_with_before(before: &PathBuf) -> (bool, String) {
    let build = scratch_dir("bench_cli");
    let output = skreff_in(&build, &["bench", "--points", "1", "--reports", build.join("reports").to_str().unwrap(), "--before", before.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!build.join("reports").exists(), "a refused --before must leave no report:\n{stderr}");
    assert!(!build.join("runs").exists(), "a refused --before must run nothing:\n{stderr}");
    (output.status.success(), stderr)
}

#[test]
fn bench_refuses_a_missing_before_file_at_once() {
    let before = scratch_dir("bench_before").join("benchmark_before.csv");
    let (passed, stderr) = bench_with_before(&before);
    assert!(!passed, "{stderr}");
    assert!(stderr.contains("cannot read the earlier summary") && stderr.contains("benchmark_before.csv"), "{stderr}");
}

#[test]
fn bench_refuses_a_garbled_before_file_at_once() {
    let before = scratch_dir("bench_before").join("benchmark_before.csv");
    std::fs::write(&before, summary().to_csv().replace("solver_points,100", "solver_points;100")).unwrap();
    let (passed, stderr) = bench_with_before(&before);
    assert!(!passed, "{stderr}");
    assert!(stderr.contains("garbled line"), "{stderr}");
}
