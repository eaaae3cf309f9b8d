mod common;

use anyhow::{Context, Result, bail};
use common::{root, scratch_dir};
use skreff::cell::corner::Corner;
use skreff::cell::kit::{Kit, Lib};
use skreff::liberty;
use skreff::solver::characterise::{self, Paths, Session};
use std::path::Path;

// Every number of a cell written by today's solver must lie within 0.1% of the same cell
// written before the speed work, on the same tables and grid rules.
const LIMIT: f64 = 1e-3;
const SAMPLE: &str = "tests/cases/speed/sky130_fd_sc_hd__a21oi_1.tt_027C_1v80.lib";

/// The text without its comments, with every number replaced by '#', and the numbers in order.
fn split_numbers(text: &str) -> Result<(String, Vec<f64>)> {
    let mut plain = String::new();
    let mut rest = text;
    while let Some(start) = rest.find("/*") {
        plain.push_str(&rest[..start]);
        let end = rest[start..].find("*/").context("a comment is not closed")?;
        rest = &rest[start + end + 2..];
    }
    plain.push_str(rest);

    let bytes = plain.as_bytes();
    let mut shape = String::new();
    let mut numbers = Vec::new();
    let mut k = 0;
    while k < bytes.len() {
        let starts_number = (bytes[k].is_ascii_digit() || (bytes[k] == b'-' && bytes.get(k + 1).is_some_and(u8::is_ascii_digit)))
            && (k == 0 || !(bytes[k - 1].is_ascii_alphanumeric() || bytes[k - 1] == b'_'));
        if !starts_number {
            shape.push(bytes[k] as char);
            k += 1;
            continue;
        }
        let mut end = k + 1;
        while end < bytes.len() && (bytes[end].is_ascii_alphanumeric() || matches!(bytes[end], b'.' | b'-' | b'+' | b'_')) {
            end += 1;
        }
        let word = &plain[k..end];
        let value: f64 = word.parse().with_context(|| format!("garbled number {word:?}"))?;
        numbers.push(value);
        shape.push('#');
        k = end;
    }
    Ok((shape, numbers))
}

/// The largest relative difference between two writings of one cell, with the number's
/// place; a difference in anything but the numbers is an error.
fn worst_difference(before: &str, after: &str) -> Result<(f64, usize)> {
    let (shape_before, numbers_before) = split_numbers(before)?;
    let (shape_after, numbers_after) = split_numbers(after)?;
    if shape_before.trim() != shape_after.trim() || numbers_before.len() != numbers_after.len() {
        bail!("the two cells differ in more than their numbers ({} and {} numbers)", numbers_before.len(), numbers_after.len());
    }
    if numbers_before.is_empty() {
        bail!("no numbers to compare");
    }
    let mut worst = (0.0, 0);
    for (place, (a, b)) in numbers_before.iter().zip(&numbers_after).enumerate() {
        let scale = a.abs().max(b.abs());
        let difference = if scale == 0.0 { 0.0 } else { (a - b).abs() / scale };
        if difference > worst.0 {
            worst = (difference, place);
        }
    }
    Ok(worst)
}

fn compare_files(before: &Path, after: &Path) -> Result<(f64, usize)> {
    let read = |path: &Path| std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()));
    worst_difference(&without_edge_capacitance(&read(before)?), &without_edge_capacitance(&read(after)?))
}

/// A cell's text without its rise_capacitance and fall_capacitance lines: the sample was
/// written with the slow-swing figure on both edges, before the delay-matched rule
/// (doc/method.md, Liberty), which tests/cells.rs, tests/matched.rs and verify hold instead.
fn without_edge_capacitance(text: &str) -> String {
    text.lines()
        .filter(|line| !line.trim_start().starts_with("rise_capacitance") && !line.trim_start().starts_with("fall_capacitance"))
        .map(|line| format!("{line}\n"))
        .collect()
}

// COMPARISON
const CELL: &str = "cell (\"x\") { area : 5.0; values (\"0.0100, -0.2000\", \"1.5e-3, 2.0\"); }";

fn with_number(place: usize, value: &str) -> String {
    let (_, numbers) = split_numbers(CELL).unwrap();
    let mut count = 0;
    let mut text = String::new();
    for token in CELL.split_inclusive(|c: char| c == ' ' || c == '"' || c == ',') {
        let bare = token.trim_end_matches([' ', '"', ',', ';']);
        if bare.parse::<f64>().is_ok() {
            text.push_str(&token.replacen(bare, if count == place { value } else { bare }, 1));
            count += 1;
        } else {
            text.push_str(token);
        }
    }
    assert_eq!(count, numbers.len());
    text
}

#[test]
fn comparison_reads_every_number() {
    let (shape, numbers) = split_numbers(CELL).unwrap();
    assert_eq!(numbers, vec![5.0, 0.01, -0.2, 1.5e-3, 2.0]);
    assert!(shape.contains("area : #;"), "{shape}");
}

#[test]
fn comparison_just_past_the_limit() {
    let inside = worst_difference(CELL, &with_number(1, "0.010009")).unwrap();
    assert!(inside.0 <= LIMIT, "{inside:?}");
    let outside = worst_difference(CELL, &with_number(1, "0.010011")).unwrap();
    assert!(outside.0 > LIMIT, "{outside:?}");
    assert_eq!(outside.1, 1);
}

#[test]
fn comparison_picks_the_worst_in_both_orders() {
    let first_worse = with_number(0, "5.01").replacen("2.0", "2.001", 1);
    assert_eq!(worst_difference(CELL, &first_worse).unwrap().1, 0);
    let last_worse = with_number(0, "5.001").replacen("2.0", "2.01", 1);
    assert_eq!(worst_difference(CELL, &last_worse).unwrap().1, 4);
    assert_eq!(worst_difference(&last_worse, CELL).unwrap().1, 4);
}

#[test]
fn comparison_refuses_garbled_cells() {
    let error = worst_difference(CELL, &CELL.replace("area", "aera")).unwrap_err();
    assert!(format!("{error:#}").contains("more than their numbers"), "{error:#}");
    let error = worst_difference(CELL, &CELL.replace("2.0\"", "2.0, 3.0\"")).unwrap_err();
    assert!(format!("{error:#}").contains("more than their numbers"), "{error:#}");
    let error = worst_difference(CELL, &CELL.replace("1.5e-3", "1.5e-3x")).unwrap_err();
    assert!(format!("{error:#}").contains("garbled number"), "{error:#}");
    let error = worst_difference("/* open", CELL).unwrap_err();
    assert!(format!("{error:#}").contains("not closed"), "{error:#}");
    let error = worst_difference("cell () {}", "cell () {}").unwrap_err();
    assert!(format!("{error:#}").contains("no numbers"), "{error:#}");
}

#[test]
fn comparison_of_a_missing_file_fails() {
    let missing = root().join("tests/cases/speed/no_such_cell.lib");
    let error = compare_files(&root().join(SAMPLE), &missing).unwrap_err();
    assert!(format!("{error:#}").contains("no_such_cell.lib"), "{error:#}");
}

#[test]
fn edge_capacitance_lines_are_left_out_of_the_comparison_and_nothing_else() {
    let text = "pin (\"A\") {\n  capacitance : 2.0;\n  fall_capacitance : 1.8;\n  rise_capacitance : 1.9;\n}\n";
    assert_eq!(without_edge_capacitance(text), "pin (\"A\") {\n  capacitance : 2.0;\n}\n");
    let other = text.replace("fall_capacitance : 1.8", "fall_capacitance : 9.9");
    assert_eq!(worst_difference(&without_edge_capacitance(text), &without_edge_capacitance(&other)).unwrap().0, 0.0);
    let changed = text.replace("capacitance : 2.0", "capacitance : 2.1");
    assert!(worst_difference(&without_edge_capacitance(text), &without_edge_capacitance(&changed)).unwrap().0 > LIMIT);
}

// BEFORE AND AFTER
#[test]
fn a21oi_1_within_a_tenth_of_a_percent_of_its_writing_before_the_speed_work() {
    // the sample's tables are of a straight ramp, so the cell is written here behind one too;
    // `skreff lib` takes the library's driver waveform instead (tests/driver.rs, verify)
    let build = scratch_dir("speed_a21oi_1");
    let paths = Paths::new(root(), build.clone());
    let session = Session::new(Kit::from_env(), Lib::Hd, Corner::parse("tt_027C_1v80").unwrap(), paths).unwrap();
    let cell = session.prepare("a21oi_1", &mut |_| {}).unwrap();
    let driver = session.prepare("inv_1", &mut |_| {}).unwrap();
    let model = characterise::cell_model(&session, &cell, &driver).unwrap();
    let written = build.join("sky130_fd_sc_hd__a21oi_1.lib");
    std::fs::write(&written, liberty::write_cell(&model).unwrap()).unwrap();
    let (worst, place) = compare_files(&root().join(SAMPLE), &written).unwrap();
    assert!(worst <= LIMIT, "number {place} differs by {:.4}%", worst * 100.0);
    std::fs::remove_dir_all(&build).ok();
}
