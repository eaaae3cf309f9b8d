mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use skreff::cell::corner::Corner;
use skreff::cell::kit::{self, Kit, Lib};
use skreff::chapter::compare::{self, Arc, Basis, KitErrors, Line, Row, Solved, Verdict, check};
use skreff::solver::Waveform;
use skreff::solver::characterise::{self, Paths, Session};
use skreff::solver::measure::{Edge, Thresholds};
use common::{root, scratch_dir};

fn thresholds(lib: Lib) -> Thresholds {
    characterise::thresholds(&kit::read_kit_header(&Kit::from_env(), lib).unwrap())
}

fn fixture() -> PathBuf {
    root().join("tests/cases/compare/root")
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), target).unwrap();
        }
    }
}

fn fixture_errors(root: &Path) -> anyhow::Result<KitErrors> {
    Ok(KitErrors { hd: compare::kit_errors(root, Path::new("out"), Lib::Hd)?, hdll: compare::kit_errors(root, Path::new("out"), Lib::Hdll)? })
}

fn errors(hd: &[(&str, Option<f64>)], hdll: &[(&str, Option<f64>)]) -> KitErrors {
    let map = |entries: &[(&str, Option<f64>)]| entries.iter().map(|(corner, error)| (corner.to_string(), *error)).collect::<BTreeMap<_, _>>();
    KitErrors { hd: map(hd), hdll: map(hdll) }
}

fn solved(delay_ps: f64) -> Solved {
    Solved { delay: delay_ps * 1e-12, slew: 50e-12, index_slew: 100e-12, side: "-".to_string() }
}

fn arc(cell: &str, edge: Edge) -> Arc {
    Arc { cell: cell.to_string(), pin: "A".to_string(), output: "Y".to_string(), output_edge: edge }
}

// EDGES
#[test]
fn one_physical_edge_is_hd_100_ps_and_hdll_133_ps() {
    let hd = compare::index_slew(&thresholds(Lib::Hd), Edge::Rise, 100e-12).unwrap();
    let hdll = compare::index_slew(&thresholds(Lib::Hdll), Edge::Fall, 100e-12).unwrap();
    assert!((hd - 100e-12).abs() < 1e-18, "hd {hd:e}");
    assert!((hdll - 133.333_333e-12).abs() < 1e-18, "hdll {hdll:e}");
}

#[test]
fn index_slew_gives_the_physical_ramp_back() {
    for lib in [Lib::Hd, Lib::Hdll] {
        let thresholds = thresholds(lib);
        for edge in [Edge::Rise, Edge::Fall] {
            let index = compare::index_slew(&thresholds, edge, 100e-12).unwrap();
            let Waveform::Ramp { duration, .. } = thresholds.ramp(edge, index, 0.0, 1.8) else { panic!("no ramp") };
            assert!((duration * 0.6 - 100e-12).abs() < 1e-18, "{} {}: 20-80% of {duration:e}", lib.name(), edge.name());
        }
    }
}

#[test]
fn index_slew_of_a_10_to_90_band_without_derate() {
    let mut thresholds = thresholds(Lib::Hd);
    thresholds.slew_lower_rise = 10.0;
    thresholds.slew_upper_rise = 90.0;
    let index = compare::index_slew(&thresholds, Edge::Rise, 60e-12).unwrap();
    assert!((index - 80e-12).abs() < 1e-18, "{index:e}");
}

#[test]
fn garbled_edges_are_refused() {
    let hd = thresholds(Lib::Hd);
    for physical in [0.0, -1e-12, f64::NAN, f64::INFINITY] {
        assert!(compare::index_slew(&hd, Edge::Rise, physical).is_err(), "{physical}");
    }
    let mut zero_derate = hd.clone();
    zero_derate.derate = 0.0;
    assert!(compare::index_slew(&zero_derate, Edge::Rise, 100e-12).is_err());
}

#[test]
fn output_slew_is_turned_into_real_time_by_the_derate() {
    let hdll = compare::physical_slew(&thresholds(Lib::Hdll), Edge::Rise, 133.333e-12).unwrap();
    assert!((hdll - 99.99975e-12).abs() < 1e-18, "{hdll:e}");
    let hd = compare::physical_slew(&thresholds(Lib::Hd), Edge::Fall, 80e-12).unwrap();
    assert!((hd - 80e-12).abs() < 1e-18);

    let mut other_band = thresholds(Lib::Hd);
    other_band.slew_lower_fall = 10.0;
    other_band.slew_upper_fall = 90.0;
    assert!(compare::physical_slew(&other_band, Edge::Fall, 80e-12).is_err());
    assert!(compare::physical_slew(&other_band, Edge::Rise, 80e-12).is_ok());
}

// VERDICT
#[test]
fn margin_just_inside_and_just_past_the_line() {
    // 4.05 points from the line
    let inside = compare::verdict(100.0e-12, 104.04e-12, 4.05).unwrap();
    assert_eq!(inside.1, Verdict::Undecided, "{inside:?}");
    let past = compare::verdict(100.0e-12, 104.06e-12, 4.05).unwrap();
    assert_eq!(past.1, Verdict::Hd, "{past:?}");
    let past = compare::verdict(100.0e-12, 95.94e-12, 4.05).unwrap();
    assert_eq!(past.1, Verdict::Hdll, "{past:?}");
    let inside = compare::verdict(100.0e-12, 95.96e-12, 4.05).unwrap();
    assert_eq!(inside.1, Verdict::Undecided, "{inside:?}");
}

#[test]
fn verdict_follows_the_libraries_in_both_orders() {
    let (margin, verdict) = compare::verdict(100e-12, 120e-12, 1.0).unwrap();
    assert!((margin - 20.0).abs() < 1e-9);
    assert_eq!(verdict, Verdict::Hd);
    let (margin, verdict) = compare::verdict(120e-12, 100e-12, 1.0).unwrap();
    assert!((margin + 16.666_666_7).abs() < 1e-6);
    assert_eq!(verdict, Verdict::Hdll);
}

#[test]
fn a_tie_is_undecided_even_at_a_zero_line() {
    assert_eq!(compare::verdict(100e-12, 100e-12, 0.0).unwrap().1, Verdict::Undecided);
    assert_eq!(compare::verdict(100e-12, 101e-12, 0.0).unwrap().1, Verdict::Hd);
}

#[test]
fn garbled_delays_or_line_give_no_verdict() {
    for (hd, hdll) in [(0.0, 1e-12), (1e-12, -1e-12), (f64::NAN, 1e-12), (1e-12, f64::INFINITY)] {
        assert!(compare::verdict(hd, hdll, 1.0).is_err(), "{hd} {hdll}");
    }
    for line in [-0.1, f64::NAN, f64::INFINITY] {
        assert!(compare::verdict(100e-12, 110e-12, line).is_err(), "{line}");
    }
}

// EXTREMES
#[test]
fn worst_and_best_corner_in_both_orders() {
    assert_eq!(compare::extremes(&[120.0, 80.0, 100.0]).unwrap(), (0, 1));
    assert_eq!(compare::extremes(&[80.0, 120.0, 100.0]).unwrap(), (1, 0));
    assert_eq!(compare::extremes(&[100.0, 100.0]).unwrap(), (0, 0));
    assert!(compare::extremes(&[]).is_err());
    assert!(compare::extremes(&[1.0, f64::NAN]).is_err());
}

#[test]
fn arc_extremes_name_the_slowest_corner_as_worst() {
    let line = Line { points: 1.0, basis: Basis::Corner };
    let row = |corner: &str, hd: f64, hdll: f64| Row {
        corner: corner.to_string(),
        arc: arc("inv_1", Edge::Rise),
        hd: solved(hd),
        hdll: solved(hdll),
        margin: 0.0,
        hd_error: None,
        hdll_error: None,
        line: line.clone(),
        verdict: Verdict::Undecided,
    };
    let rows = [row("tt_n40C_1v80", 150.0, 90.0), row("ss_125C_1v60", 210.0, 80.0), row("ff_n40C_1v95", 60.0, 130.0)];
    let found = compare::arc_extremes(&rows).unwrap();
    assert_eq!(found.len(), 1);
    assert_eq!((found[0].hd.0.0.as_str(), found[0].hd.1.0.as_str()), ("ss_125C_1v60", "ff_n40C_1v95"));
    assert_eq!((found[0].hdll.0.0.as_str(), found[0].hdll.1.0.as_str()), ("ff_n40C_1v95", "ss_125C_1v60"));
}

// UNDECIDED LINE
#[test]
fn line_at_a_corner_where_both_kits_ship_tables() {
    let errors = errors(&[("tt_027C_1v80", Some(-3.75))], &[("tt_027C_1v80", Some(-7.81))]);
    let line = errors.line("tt_027C_1v80").unwrap();
    assert!((line.points - 4.06).abs() < 1e-9, "{line:?}");
    assert_eq!(line.basis, Basis::Corner);
}

#[test]
fn line_elsewhere_is_the_largest_difference_in_both_orders() {
    for (first, second, want) in [(2.0, 9.0, "ss_n40C_1v44"), (9.0, 2.0, "ff_100C_1v95")] {
        let errors = errors(
            &[("ff_100C_1v95", Some(0.0)), ("ss_n40C_1v44", Some(0.0)), ("tt_125C_1v80", None)],
            &[("ff_100C_1v95", Some(first)), ("ss_n40C_1v44", Some(-second)), ("tt_125C_1v80", None)],
        );
        let line = errors.line("tt_125C_1v80").unwrap();
        assert!((line.points - 9.0).abs() < 1e-9, "{line:?}");
        assert_eq!(line.basis, Basis::Largest { at: want.to_string() });
    }
}

#[test]
fn line_where_one_kit_ships_tables_is_the_largest_too() {
    let errors = errors(&[("tt_027C_1v80", Some(-2.0)), ("ss_n40C_1v60", Some(-16.0))], &[("tt_027C_1v80", Some(-5.0)), ("ss_n40C_1v60", None)]);
    let line = errors.line("ss_n40C_1v60").unwrap();
    assert!((line.points - 3.0).abs() < 1e-9);
    assert_eq!(line.basis, Basis::Largest { at: "tt_027C_1v80".to_string() });
}

#[test]
fn corner_without_a_library_fails() {
    let errors = errors(&[("tt_027C_1v80", Some(-2.0))], &[("tt_027C_1v80", Some(-5.0)), ("ss_125C_1v60", None)]);
    let error = errors.line("ss_125C_1v60").unwrap_err().to_string();
    assert!(error.contains("no sky130_fd_sc_hd library at corner ss_125C_1v60"), "{error}");
}

#[test]
fn no_corner_where_both_kits_ship_tables_fails() {
    let errors = errors(&[("tt_125C_1v80", None), ("tt_027C_1v80", Some(1.0))], &[("tt_125C_1v80", None), ("tt_027C_1v80", None)]);
    assert!(errors.line("tt_125C_1v80").is_err());
}

// KIT ERRORS
#[test]
fn kit_errors_from_signoff_output() {
    let errors = fixture_errors(&fixture()).unwrap();
    let want_hd = [("ff_n40C_1v95", Some(12.0)), ("ss_n40C_1v44", Some(-20.0)), ("tt_027C_1v80", Some(-2.0)), ("tt_125C_1v80", None)];
    let want_hdll = [("ff_n40C_1v95", None), ("ss_n40C_1v44", Some(-10.0)), ("tt_027C_1v80", Some(-5.0)), ("tt_125C_1v80", None)];
    for (map, want) in [(&errors.hd, &want_hd), (&errors.hdll, &want_hdll)] {
        assert_eq!(map.len(), want.len(), "{map:?}");
        for (corner, error) in want {
            let found = map[*corner];
            assert_eq!(found.is_some(), error.is_some(), "{corner}: {found:?}");
            if let (Some(found), Some(error)) = (found, error) {
                assert!((found - error).abs() < 1e-9, "{corner}: {found} against {error}");
            }
        }
    }
    assert!((errors.line("tt_027C_1v80").unwrap().points - 3.0).abs() < 1e-9);
    assert_eq!(errors.line("ff_n40C_1v95").unwrap(), Line { points: 10.0, basis: Basis::Largest { at: "ss_n40C_1v44".to_string() } });
}

#[test]
fn missing_reference_csv_fails() {
    let copy = scratch_dir("compare_missing_csv");
    copy_tree(&fixture(), &copy);
    std::fs::remove_file(copy.join("out/hdll/models/reference.ss_n40C_1v44.csv")).unwrap();
    let error = format!("{:#}", fixture_errors(&copy).unwrap_err());
    assert!(error.contains("missing") && error.contains("reference.ss_n40C_1v44.csv"), "{error}");
    std::fs::remove_dir_all(&copy).ok();
}

#[test]
fn garbled_reference_csv_fails() {
    let copy = scratch_dir("compare_garbled_csv");
    copy_tree(&fixture(), &copy);
    let path = copy.join("out/hdll/models/reference.tt_027C_1v80.csv");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replace("94,100", "94,x")).unwrap();
    let error = format!("{:#}", fixture_errors(&copy).unwrap_err());
    assert!(error.contains("kit_ps 'x' is not a finite number"), "{error}");
    std::fs::remove_dir_all(&copy).ok();
}

#[test]
fn row_of_the_other_library_is_garbled() {
    let copy = scratch_dir("compare_other_library");
    copy_tree(&fixture(), &copy);
    let path = copy.join("out/hdll/models/reference.tt_027C_1v80.csv");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replacen("sky130_fd_sc_hdll__inv_1", "sky130_fd_sc_hd__inv_1", 1)).unwrap();
    let error = format!("{:#}", fixture_errors(&copy).unwrap_err());
    assert!(error.contains("is not of sky130_fd_sc_hdll"), "{error}");
    std::fs::remove_dir_all(&copy).ok();
}

#[test]
fn missing_report_fails() {
    let copy = scratch_dir("compare_missing_report");
    copy_tree(&fixture(), &copy);
    std::fs::remove_file(copy.join("out/hd_automotive/report.json")).unwrap();
    assert!(fixture_errors(&copy).is_err());
    std::fs::remove_dir_all(&copy).ok();
}

// ROWS AND REPORTS
fn two_corner_rows() -> Vec<Row> {
    let errors = errors(&[("tt_027C_1v80", Some(-2.0)), ("tt_125C_1v80", None)], &[("tt_027C_1v80", Some(-5.0)), ("tt_125C_1v80", None)]);
    let hd = vec![(arc("inv_1", Edge::Rise), solved(100.0)), (arc("inv_1", Edge::Fall), solved(50.0))];
    let hdll = vec![(arc("inv_1", Edge::Rise), solved(110.0)), (arc("inv_1", Edge::Fall), solved(49.0))];
    let mut rows = compare::corner_rows("tt_027C_1v80", &hd, &hdll, &errors).unwrap();
    rows.extend(compare::corner_rows("tt_125C_1v80", &hdll, &hd, &errors).unwrap());
    rows
}

#[test]
fn rows_carry_margin_errors_and_verdict() {
    let rows = two_corner_rows();
    let verdicts: Vec<Verdict> = rows.iter().map(|row| row.verdict).collect();
    assert_eq!(verdicts, [Verdict::Hd, Verdict::Undecided, Verdict::Hdll, Verdict::Undecided]);
    assert_eq!(rows[0].hd_error, Some(-2.0));
    assert_eq!(rows[2].line.basis, Basis::Largest { at: "tt_027C_1v80".to_string() });
}

#[test]
fn arcs_that_do_not_pair_fail() {
    let errors = errors(&[("tt_027C_1v80", Some(-2.0))], &[("tt_027C_1v80", Some(-5.0))]);
    let hd = vec![(arc("inv_1", Edge::Rise), solved(100.0))];
    let hdll = vec![(arc("inv_1", Edge::Fall), solved(100.0))];
    assert!(compare::corner_rows("tt_027C_1v80", &hd, &hdll, &errors).is_err());
    assert!(compare::corner_rows("tt_027C_1v80", &hd, &[], &errors).is_err());
}

#[test]
fn csv_holds_every_row_with_the_named_columns() {
    let text = compare::report::csv(&two_corner_rows()).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[0], "corner,cell,pin,output_edge,hd_ps,hdll_ps,margin_percent,hd_kit_error_percent,hdll_kit_error_percent,verdict");
    assert_eq!(lines.len(), 5);
    assert_eq!(lines[1], "tt_027C_1v80,inv_1,A,rise,100.000,110.000,10.000,-2.000,-5.000,hd");
    assert_eq!(lines[3], "tt_125C_1v80,inv_1,A,rise,110.000,100.000,-9.091,,,hdll");
}

#[test]
fn report_counts_each_twin_and_draws_one_plot() {
    let rows = two_corner_rows();
    let extremes = compare::arc_extremes(&rows).unwrap();
    let setting = compare::report::Setting {
        command: "skreff compare",
        date: "2026-12-20",
        seconds: 1.0,
        physical_slew: 100e-12,
        load: 10e-15,
        index_slews: [100e-12, 133.3e-12],
        figures: "## The chapter's figures\n",
    };
    let text = compare::report::render(&rows, &extremes, &setting).unwrap();
    assert!(text.contains("| tt_027C_1v80 | -2.00 | -5.00 | 3.00 | this corner | 1 | 0 | 1 |"), "{text}");
    assert!(text.contains("| tt_125C_1v80 | no kit tables | no kit tables | 3.00 | largest, at tt_027C_1v80 | 0 | 1 | 1 |"), "{text}");
    assert!(text.contains("| inv_1 A->Y rise | tt_125C_1v80, 110.0 ps | tt_027C_1v80, 100.0 ps | tt_027C_1v80, 110.0 ps | tt_125C_1v80, 100.0 ps |"), "{text}");
    let svg = compare::report::plot(&rows, "skreff compare").unwrap();
    assert!(svg.contains("<desc>Generated by skreff compare</desc>") && svg.contains("tt_125C_1v80"));
}

// SECOND SOURCE
#[test]
fn judge_needs_the_same_sign_and_one_point() {
    assert!(check::judge(-9.76, -9.71));
    assert!(check::judge(3.0, 3.99));
    assert!(!check::judge(3.0, 4.01));
    assert!(check::judge(4.0, 3.01));
    assert!(!check::judge(4.01, 3.0));
    assert!(!check::judge(0.4, -0.4));
    assert!(!check::judge(-0.4, 0.4));
    assert!(!check::judge(0.0, 0.5));
    assert!(!check::judge(f64::NAN, 1.0));
}

#[test]
fn ramp_of_the_deck_spans_the_physical_edge() {
    let pwl = check::ramp_pwl(Edge::Fall, 100e-12, 1.8);
    let numbers: Vec<f64> = pwl.trim_start_matches("pwl(").trim_end_matches(')').split_whitespace().map(|v| v.parse().unwrap()).collect();
    assert_eq!(numbers.len(), 6);
    let (start, end) = (numbers[2], numbers[4]);
    assert_eq!((numbers[1], numbers[3], numbers[5]), (1.8, 1.8, 0.0));
    assert!(((end - start) * 0.6 - 100e-12).abs() < 1e-18, "{pwl}");
}

#[test]
fn garbled_or_short_ngspice_log_fails() {
    let good = "TWIN 0 1e-11 6e-11 5e-11 7e-11\nTWIN 1 1e-11 7e-11 6e-11 8e-11\n";
    let figures = check::parse_log(good, 2, Edge::Rise).unwrap();
    assert!((figures[1].0 - 60e-12).abs() < 1e-18 && (figures[1].1 - 20e-12).abs() < 1e-18);
    assert!(check::parse_log(good, 3, Edge::Rise).is_err());
    assert!(check::parse_log("TWIN 0 1e-11 nan 5e-11 7e-11\n", 1, Edge::Rise).is_err());
    assert!(check::parse_log("TWIN 0 1e-11 6e-11 5e-11\n", 1, Edge::Rise).is_err());
    assert!(check::parse_log(good, 2, Edge::Fall).is_err());
}

#[test]
fn slowest_side_state_of_each_twin_in_both_orders() {
    let measured = [(Lib::Hd, 0), (Lib::Hd, 2), (Lib::Hdll, 0), (Lib::Hdll, 2)];
    let sides = |lib: Lib, state: usize| format!("{} {state}", lib.name());
    let found = check::slowest(&measured, &[(1e-10, 1e-11), (2e-10, 1e-11), (4e-10, 1e-11), (3e-10, 1e-11)], &sides).unwrap();
    assert_eq!((found[0].side.as_str(), found[1].side.as_str()), ("hd 2", "hdll 0"));
    assert!(check::slowest(&measured[..2], &[(1e-10, 1e-11), (2e-10, 1e-11)], &sides).is_err());
}

/// The second source at the cold corner, and the same judge on the solver's figures taken
/// three wrong ways, each of which it must refuse.
#[test]
fn second_source_refuses_swapped_libraries_misplaced_derate_and_index_slew() {
    let build = scratch_dir("compare_second_source");
    let paths = Paths { root: root(), build: build.clone() };
    let kit = Kit::from_env();
    let corner = Corner::parse(check::CORNERS[0]).unwrap();
    let arc = check::arc();
    let prepared = compare::LIBS.map(|lib| Session::new(kit.clone(), lib, corner.clone(), paths.clone()).unwrap().prepare(check::CELL, &mut |_| {}).unwrap());
    let physical = compare::DEFAULT_SLEW;
    let load = compare::DEFAULT_LOAD;

    let at_index = |twin: usize, index: f64| compare::solve_at_index(&prepared[twin], &arc, index, load).unwrap().delay;
    let edge = characterise::input_edge_for(prepared[0].truth("Y").unwrap().sense("A").unwrap(), arc.output_edge).unwrap();
    let right = [0, 1].map(|twin| at_index(twin, compare::index_slew(&prepared[twin].thresholds, edge, physical).unwrap()));
    let ngspice = check::reference_twins(&paths, &kit, &corner, &prepared, &arc, physical, load, 1e-9).unwrap();
    let reference = compare::margin_percent(ngspice[0].delay, ngspice[1].delay).unwrap();

    let right_margin = compare::margin_percent(right[0], right[1]).unwrap();
    assert!(check::judge(right_margin, reference), "solver {right_margin:+.3}% against ngspice {reference:+.3}%");

    let swapped = compare::margin_percent(right[1], right[0]).unwrap();
    assert!(!check::judge(swapped, reference), "swapped {swapped:+.3}% against {reference:+.3}%");

    let derates = [prepared[0].thresholds.derate, prepared[1].thresholds.derate];
    assert_ne!(derates[0], derates[1]);
    let misplaced = compare::margin_percent(at_index(0, physical / derates[1]), at_index(1, physical / derates[0])).unwrap();
    assert!(!check::judge(misplaced, reference), "derate on the wrong library {misplaced:+.3}% against {reference:+.3}%");

    let index_as_physical = compare::margin_percent(at_index(0, physical), at_index(1, physical)).unwrap();
    eprintln!("ngspice {reference:+.3}%, solver {right_margin:+.3}%, swapped {swapped:+.3}%, derate misplaced {misplaced:+.3}%, index slew {index_as_physical:+.3}%");
    assert!(!check::judge(index_as_physical, reference), "index slew {index_as_physical:+.3}% against {reference:+.3}%");
    std::fs::remove_dir_all(&build).ok();
}
