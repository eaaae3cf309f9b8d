mod common;

use std::fs;
use std::path::{Path, PathBuf};

use skreff::cell::kit::Lib;
use skreff::checks::kit_error::{self, Reading, Row, Table, bin, percentile, read_rows, summarise};

use common::scratch_dir;

fn cases() -> PathBuf {
    common::root().join("tests/cases/kit_error")
}

fn row(own_ps: f64, kit_ps: f64, table: Table) -> Row {
    Row { cell: "sky130_fd_sc_hd__inv_1".to_string(), arc: "A-Y".to_string(), table, index: "0 0".to_string(), own_ps, kit_ps }
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() < 1e-9
}

fn copy_tree(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            fs::copy(entry.path(), &target).unwrap();
        }
    }
}

/// A scratch copy of the fixture project, so that a test can swap or drop one of its files.
fn project(label: &str) -> PathBuf {
    let root = scratch_dir(&format!("kit_error_{label}"));
    copy_tree(&cases().join("root"), &root);
    root
}

fn run(root: &Path) -> anyhow::Result<Vec<String>> {
    let mut said = Vec::new();
    kit_error::run(root, Path::new("out"), Lib::Hd, &root.join("reports"), &mut |line| said.push(line))?;
    Ok(said)
}

fn failure(result: anyhow::Result<impl std::fmt::Debug>) -> String {
    format!("{:#}", result.expect_err("expected a failure"))
}

// BINS
#[test]
fn an_error_on_a_bin_edge_goes_to_the_bin_above() {
    assert_eq!(bin(0.0), 0);
    assert_eq!(bin(5.0), 1);
    assert_eq!(bin(5.0_f64.next_down()), 0);
    assert_eq!(bin(5.0_f64.next_up()), 1);
    assert_eq!(bin(-5.0), -1);
    assert_eq!(bin((-5.0_f64).next_up()), -1);
    assert_eq!(bin((-5.0_f64).next_down()), -2);
    assert_eq!(bin(-10.0), -2);
}

#[test]
fn edge_rows_of_a_csv_land_in_their_bins() {
    let rows = read_rows(&cases().join("edges.csv"), Lib::Hd).unwrap();
    let summary = summarise(&rows).unwrap();

    // 5 and 5.0001 above the edge, 4.9999 below, then -5 and -4.9999 in [-5, 0), -5.0001 in [-10, -5)
    let delays: Vec<(i64, usize)> = summary.delays.bins.into_iter().collect();
    assert_eq!(delays, [(-2, 1), (-1, 2), (0, 1), (1, 2)]);

    // slews at 10, 9.9999, -10 and -10.0001
    let slews: Vec<(i64, usize)> = summary.slews.bins.into_iter().collect();
    assert_eq!(slews, [(-3, 1), (-2, 1), (1, 1), (2, 1)]);
}

#[test]
fn signed_error_is_relative_to_the_kit_magnitude() {
    assert_eq!(kit_error::signed_error(105.0, 100.0), 5.0);
    assert_eq!(kit_error::signed_error(-2.0, -2.5), 20.0);
    assert_eq!(kit_error::signed_error(-3.0, -2.5), -20.0);
}

// MEDIAN AND PERCENTILES
#[test]
fn median_of_odd_and_even_counts_in_either_order() {
    // |error| 3, 1, 7
    let odd = [row(103.0, 100.0, Table::CellRise), row(99.0, 100.0, Table::RiseTransition), row(107.0, 100.0, Table::CellFall)];
    // |error| 2, 8, 5, 1: middle pair 2 and 5
    let even = [
        row(102.0, 100.0, Table::CellRise),
        row(92.0, 100.0, Table::FallTransition),
        row(105.0, 100.0, Table::CellFall),
        row(101.0, 100.0, Table::RiseTransition),
    ];
    for (rows, expected) in [(&odd[..], 3.0), (&even[..], 3.5)] {
        let forward = summarise(rows).unwrap();
        let backward = summarise(rows.iter().rev()).unwrap();
        assert!(close(forward.median, expected), "{} against {expected}", forward.median);
        assert!(close(backward.median, expected), "{} against {expected}", backward.median);
        assert_eq!(forward.entries, rows.len());
    }
}

#[test]
fn percentiles_of_the_five_row_fixture() {
    // Signed errors of five_rows.csv in file order: 9, -12, 30, -3 (kit -5 ps, own -5.15 ps), 4.
    // Sorted: -12, -3, 4, 9, 30, n = 5, so rank p/100 * 4.
    // P10: rank 0.4, -12 + 0.4 * (-3 - -12) = -12 + 3.6 = -8.4
    // P90: rank 3.6, 9 + 0.6 * (30 - 9) = 9 + 12.6 = 21.6
    // Median of |error| (3, 4, 9, 12, 30) is 9.
    let rows = read_rows(&cases().join("five_rows.csv"), Lib::Hd).unwrap();
    assert_eq!(rows.len(), 5);
    let summary = summarise(&rows).unwrap();
    assert_eq!(summary.delays.count, 5);
    assert!(close(summary.delays.p10.unwrap(), -8.4), "{:?}", summary.delays.p10);
    assert!(close(summary.delays.p90.unwrap(), 21.6), "{:?}", summary.delays.p90);
    assert!(close(summary.median, 9.0));
    assert_eq!(summary.slews.count, 0);
    assert_eq!(summary.slews.p10, None);
}

#[test]
fn percentile_ends_and_single_value() {
    let values = [4.0, -1.0, 2.0];
    assert_eq!(percentile(&values, 0.0), Some(-1.0));
    assert_eq!(percentile(&values, 100.0), Some(4.0));
    assert_eq!(percentile(&values, 50.0), Some(2.0));
    assert_eq!(percentile(&[7.0], 10.0), Some(7.0));
    assert_eq!(percentile(&[], 10.0), None);
    assert_eq!(percentile(&values, 101.0), None);
}

// CONFIGURATIONS
#[test]
fn corner_names_skip_the_include_and_faults() {
    let names = kit_error::corner_names(&common::root().join("signoff/hd.toml")).unwrap();
    assert_eq!(names, ["tt_027C_1v80", "ss_n40C_1v44", "ff_100C_1v95"]);

    let names = kit_error::corner_names(&cases().join("root/signoff/hd.toml")).unwrap();
    assert_eq!(names, ["tt_027C_1v80", "ss_n40C_1v44"]);
}

// WHOLE RUN
#[test]
fn fixture_project_writes_report_and_plot() {
    let root = project("good");
    let said = run(&root).unwrap();
    assert!(said.iter().any(|line| line.contains("4 of 6 corners compared")), "{said:?}");

    // tt_027C_1v80 is read from hd: hd_automotive ships its figure but not its CSV; the
    // extracted flavour's corners stand apart
    let corners = kit_error::gather(&root, Path::new("out"), Lib::Hd).unwrap();
    let places: Vec<(String, &str)> = corners.iter().map(|c| (c.label(), c.configuration.as_str())).collect();
    let want = [
        ("tt_027C_1v80", "hd"),
        ("ss_n40C_1v44", "hd"),
        ("tt_125C_1v80", "hd_automotive"),
        ("ff_n40C_1v95", "hd_automotive"),
        ("tt_027C_1v80 extracted", "hd_extracted"),
        ("tt_125C_1v80 extracted", "hd_extracted"),
    ];
    assert_eq!(places, want.map(|(label, configuration)| (label.to_string(), configuration)));
    let Reading::Compared(tt) = &corners[0].reading else { panic!("tt_027C_1v80 not compared") };
    assert!(close(tt.summary.median, 7.5));
    assert!(matches!(&corners[2].reading, Reading::NotCompared(reason) if reason == "the kit ships none of its cells at tt, 1.8 V, 125 C"));

    let text = fs::read_to_string(root.join("reports/kit_error_hd.md")).unwrap();
    assert!(text.starts_with("# Kit error of sky130_fd_sc_hd\n"));
    assert!(text.contains("`skreff kit-error --lib hd`"));
    assert!(text.contains(&skreff::checks::verify::today()));
    assert!(text.contains("| tt_027C_1v80 | hd | 6 | 7.5000 | 7.5004 |"), "{text}");
    assert!(text.contains("| ff_n40C_1v95 | hd_automotive | 2 | 12.5000 | 12.5003 |"), "{text}");
    assert!(text.contains("| tt_125C_1v80 | hd_automotive | the kit ships none of its cells at tt, 1.8 V, 125 C |"), "{text}");
    assert!(text.contains("| tt_027C_1v80 extracted | hd_extracted | 3 | 3.0000 | 3.0002 |"), "{text}");
    assert!(text.contains("| all plain |  | 11 |"), "{text}");
    assert!(text.contains("| error (%) | tt_027C_1v80 | ss_n40C_1v44 | ff_n40C_1v95 | tt_027C_1v80 extracted | all plain |"), "{text}");

    // same input, same bytes
    let svg = fs::read(root.join("reports/kit_error_hd.svg")).unwrap();
    run(&root).unwrap();
    assert_eq!(svg, fs::read(root.join("reports/kit_error_hd.svg")).unwrap());
    let svg = String::from_utf8(svg).unwrap();
    assert!(svg.contains("<desc>Generated by skreff kit-error --lib hd</desc>"));
    assert!(svg.contains("signed error (%)"));
    assert!(svg.contains("entries"));
}

#[test]
fn missing_csv_fails() {
    let root = project("missing_csv");
    let csv = root.join("out/hd/models/reference.ss_n40C_1v44.csv");
    fs::remove_file(&csv).unwrap();
    let message = failure(run(&root));
    assert!(message.contains(&format!("missing {}", csv.display())), "{message}");
}

#[test]
fn missing_report_fails() {
    let root = project("missing_report");
    let report = root.join("out/hd_automotive/report.json");
    fs::remove_file(&report).unwrap();
    let message = failure(run(&root));
    assert!(message.contains(&format!("missing {}", report.display())), "{message}");
}

#[test]
fn empty_and_header_only_csv_fail() {
    let empty = cases().join("empty.csv");
    let message = failure(read_rows(&empty, Lib::Hd));
    assert!(message.contains(&format!("{} is empty", empty.display())), "{message}");

    let header_only = cases().join("header_only.csv");
    let message = failure(read_rows(&header_only, Lib::Hd));
    assert!(message.contains(&format!("{} holds its header and no rows", header_only.display())), "{message}");
}

#[test]
fn garbled_rows_fail_with_file_and_line() {
    for (file, line, words) in [
        ("garbled_fields.csv", 3, "6 fields where the header has 7"),
        ("garbled_number.csv", 2, "own_ps '10.5.1' is not a finite number"),
        ("unknown_table.csv", 3, "unknown table 'fall_power'"),
        ("kit_zero.csv", 4, "kit_ps is zero"),
    ] {
        let path = cases().join(file);
        let message = failure(read_rows(&path, Lib::Hd));
        assert!(message.contains(&format!("{}:{line}: {words}", path.display())), "{message}");
    }
}

#[test]
fn garbled_row_fails_the_run() {
    let root = project("garbled_run");
    let csv = root.join("out/hd/models/reference.tt_027C_1v80.csv");
    fs::copy(cases().join("garbled_number.csv"), &csv).unwrap();
    let message = failure(run(&root));
    assert!(message.contains(&format!("{}:2: own_ps", csv.display())), "{message}");
}

#[test]
fn other_library_rows_fail() {
    let path = cases().join("hdll_row_in_hd.csv");
    let message = failure(read_rows(&path, Lib::Hd));
    assert!(message.contains(&format!("{}:3: cell 'sky130_fd_sc_hdll__inv_1' is not of sky130_fd_sc_hd", path.display())), "{message}");

    let message = failure(read_rows(&cases().join("five_rows.csv"), Lib::Hdll));
    assert!(message.contains(":2: cell 'sky130_fd_sc_hd__a21oi_1' is not of sky130_fd_sc_hdll"), "{message}");
}

#[test]
fn corner_with_neither_figure_nor_note_fails() {
    let root = project("no_note");
    fs::copy(cases().join("report_automotive_no_note.json"), root.join("out/hd_automotive/report.json")).unwrap();
    let message = failure(run(&root));
    assert!(message.contains("neither a median nor a not-compared note for corner tt_125C_1v80"), "{message}");
    assert!(message.contains("out/hd_automotive/report.json"), "{message}");
}

#[test]
fn figure_apart_from_the_csv_median_fails() {
    // our median 7.5 against 7.5105
    let root = project("figure_outside");
    fs::copy(cases().join("report_hd_figure_outside.json"), root.join("out/hd/report.json")).unwrap();
    let message = failure(run(&root));
    assert!(message.contains("is 7.500000 %, but signoff's figure in"), "{message}");
    assert!(message.contains("is 7.510500 %, more than 0.01 points apart"), "{message}");
    assert!(message.contains("reference.tt_027C_1v80.csv"), "{message}");
}

#[test]
fn figure_just_inside_the_tolerance_passes() {
    // our median 7.5 against 7.4905
    let root = project("figure_inside");
    fs::copy(cases().join("report_hd_figure_inside.json"), root.join("out/hd/report.json")).unwrap();
    run(&root).unwrap();
    let text = fs::read_to_string(root.join("reports/kit_error_hd.md")).unwrap();
    assert!(text.contains("| tt_027C_1v80 | hd | 6 | 7.5000 | 7.4905 |"), "{text}");
}
