mod common;

use std::collections::BTreeMap;

use skreff::cell::corner::Corner;
use skreff::cell::kit::{self, Kit, Lib};
use skreff::chapter::compare::kits::{self, KitDelay, KitLibrary, KitMargin};
use skreff::chapter::compare::{self, Arc, Band, Flavours, Row, Solved, Verdict, check};
use skreff::solver::Waveform;
use skreff::solver::characterise::{self, Paths, Session};
use skreff::solver::measure::{Edge, Thresholds};
use common::{root, scratch_dir};

fn thresholds(lib: Lib) -> Thresholds {
    characterise::thresholds(&kit::read_kit_header(&Kit::from_env(), lib).unwrap())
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
fn margin_at_the_band_and_just_past_it() {
    // margin 4 points against a band of 4: not larger, so undecided
    let at = compare::verdict(100.0e-12, 104.0e-12, 4.0).unwrap();
    assert_eq!(at.1, Verdict::Undecided, "{at:?}");
    let past = compare::verdict(100.0e-12, 104.001e-12, 4.0).unwrap();
    assert_eq!(past.1, Verdict::Hd, "{past:?}");
    let past = compare::verdict(100.0e-12, 95.999e-12, 4.0).unwrap();
    assert_eq!(past.1, Verdict::Hdll, "{past:?}");
    let inside = compare::verdict(100.0e-12, 96.01e-12, 4.0).unwrap();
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
fn a_tie_is_undecided_even_at_a_zero_band() {
    assert_eq!(compare::verdict(100e-12, 100e-12, 0.0).unwrap().1, Verdict::Undecided);
    assert_eq!(compare::verdict(100e-12, 101e-12, 0.0).unwrap().1, Verdict::Hd);
}

#[test]
fn garbled_delays_or_band_give_no_verdict() {
    for (hd, hdll) in [(0.0, 1e-12), (1e-12, -1e-12), (f64::NAN, 1e-12), (1e-12, f64::INFINITY)] {
        assert!(compare::verdict(hd, hdll, 1.0).is_err(), "{hd} {hdll}");
    }
    for band in [-0.1, f64::NAN, f64::INFINITY] {
        assert!(compare::verdict(100e-12, 110e-12, band).is_err(), "{band}");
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
    let row = |corner: &str, hd: f64, hdll: f64| Row {
        corner: corner.to_string(),
        arc: arc("inv_1", Edge::Rise),
        hd: solved(hd),
        hdll: solved(hdll),
        margin: 0.0,
        kit: None,
        band: Band { points: 1.0, from: "tt_027C_1v80".to_string() },
        verdict: Verdict::Undecided,
    };
    let rows = [row("tt_n40C_1v80", 150.0, 90.0), row("ss_125C_1v60", 210.0, 80.0), row("ff_n40C_1v95", 60.0, 130.0)];
    let found = compare::arc_extremes(&rows).unwrap();
    assert_eq!(found.len(), 1);
    assert_eq!((found[0].hd.0.0.as_str(), found[0].hd.1.0.as_str()), ("ss_125C_1v60", "ff_n40C_1v95"));
    assert_eq!((found[0].hdll.0.0.as_str(), found[0].hdll.1.0.as_str()), ("ff_n40C_1v95", "ss_125C_1v60"));
}

// BANDS
fn kit_delay(ps: f64) -> KitDelay {
    KitDelay { delay: ps * 1e-12, index_slew: 100e-12, when: None }
}

/// The kits' margin of an arc whose kit delays are 100 ps in hd and 100 + `margin` ps in hdll.
fn kit_margin(margin: f64) -> KitMargin {
    KitMargin { hd: kit_delay(100.0), hdll: kit_delay(100.0 + margin), margin }
}

#[test]
fn band_is_the_distance_to_the_kits_in_both_orders() {
    let rise = arc("inv_1", Edge::Rise);
    let fall = arc("inv_1", Edge::Fall);
    let kits = vec![(rise.clone(), kit_margin(4.0)), (fall.clone(), kit_margin(10.0))];
    let bands = compare::bands("tt_027C_1v80", &[(rise.clone(), 10.0), (fall.clone(), 4.0)], &kits).unwrap();
    assert!((bands[&rise].points - 6.0).abs() < 1e-12 && (bands[&fall].points - 6.0).abs() < 1e-12, "{bands:?}");
    assert_eq!(bands[&rise].from, "tt_027C_1v80");
    let bands = compare::bands("tt_027C_1v80", &[(rise.clone(), -3.0)], &kits).unwrap();
    assert!((bands[&rise].points - 7.0).abs() < 1e-12);
}

#[test]
fn an_arc_without_the_kits_margin_has_no_band() {
    let kits = vec![(arc("inv_1", Edge::Rise), kit_margin(4.0))];
    assert!(compare::bands("tt_027C_1v80", &[(arc("inv_1", Edge::Fall), 1.0)], &kits).is_err());
    assert!(compare::bands("tt_027C_1v80", &[(arc("inv_1", Edge::Rise), f64::NAN)], &kits).is_err());
}

/// At a shared corner the band is |ours - kits'|, so a decided verdict has the kits' sign.
#[test]
fn a_decided_verdict_at_a_shared_corner_has_the_kits_sign() {
    let cases = [
        // ours, kits, verdict
        (10.0, 4.0, Verdict::Hd),
        (4.0, 10.0, Verdict::Undecided),
        (-10.0, -4.0, Verdict::Hdll),
        (-4.0, -10.0, Verdict::Undecided),
        (3.0, -1.0, Verdict::Undecided),
        (-1.0, 3.0, Verdict::Undecided),
        (2.0, 0.0, Verdict::Undecided),
        // exactly at the band: ours 4, kits 8, band 4
        (4.0, 8.0, Verdict::Undecided),
        // just past it
        (4.0, 7.99, Verdict::Hd),
    ];
    for (ours, kits, want) in cases {
        let arc = arc("nand2_2", Edge::Rise);
        let kit = vec![(arc.clone(), kit_margin(kits))];
        let bands = compare::bands("tt_027C_1v80", &[(arc.clone(), ours)], &kit).unwrap();
        let hd = vec![(arc.clone(), solved(100.0))];
        let hdll = vec![(arc.clone(), solved(100.0 + ours))];
        let rows = compare::corner_rows("tt_027C_1v80", &hd, &hdll, &bands, Some(&kit)).unwrap();
        assert_eq!(rows[0].verdict, want, "ours {ours}, kits {kits}: {:?}", rows[0]);
    }
    for ours in [-12.0, -6.5, -3.0, -0.5, 0.5, 3.0, 6.5, 12.0] {
        for kits in [-12.0, -6.5, -3.0, -0.5, 0.0, 0.5, 3.0, 6.5, 12.0] {
            let margin = compare::margin_percent(100e-12, (100.0 + ours) * 1e-12).unwrap();
            let (_, verdict) = compare::verdict(100e-12, (100.0 + ours) * 1e-12, (margin - kits).abs()).unwrap();
            let sign = match verdict {
                Verdict::Hd => 1.0,
                Verdict::Hdll => -1.0,
                Verdict::Undecided => continue,
            };
            assert!(sign * kits > 0.0, "ours {ours}, kits {kits}: {verdict:?}");
        }
    }
}

#[test]
fn shared_corner_of_each_process() {
    assert_eq!(kits::shared_corner("tt").unwrap(), "tt_027C_1v80");
    assert_eq!(kits::shared_corner("ss").unwrap(), "ss_n40C_1v44");
    assert_eq!(kits::shared_corner("ff").unwrap(), "ff_100C_1v95");
    assert!(kits::shared_corner("nokit").is_err());
    assert_eq!(kits::kit_corner("tt_027C_1v80"), Some("tt_025C_1v80"));
    assert_eq!(kits::kit_corner("tt_125C_1v80"), None);
    let corners = compare::with_shared(&[Corner::parse("ss_125C_1v60").unwrap(), Corner::parse("tt_027C_1v80").unwrap()]).unwrap();
    let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, ["ss_125C_1v60", "tt_027C_1v80", "ss_n40C_1v44"]);
}

// KIT TABLES
fn kit_case(name: &str) -> String {
    std::fs::read_to_string(root().join("tests/cases/compare/kit").join(name)).unwrap()
}

fn kit_library(text: &str) -> anyhow::Result<KitLibrary> {
    KitLibrary::from_text(text.to_string(), "cases.lib")
}

fn pin_arc(cell: &str, pin: &str, edge: Edge) -> Arc {
    Arc { cell: cell.to_string(), pin: pin.to_string(), output: "Y".to_string(), output_edge: edge }
}

fn by_hand(x0: f64, x1: f64, y0: f64, y1: f64, entries: [[f64; 2]; 2], x: f64, y: f64) -> f64 {
    let u = (x - x0) / (x1 - x0);
    let v = (y - y0) / (y1 - y0);
    (1.0 - u) * (1.0 - v) * entries[0][0] + (1.0 - u) * v * entries[0][1] + u * (1.0 - v) * entries[1][0] + u * v * entries[1][1]
}

#[test]
fn kit_table_read_on_its_own_index_and_derate() {
    let library = kit_library(&kit_case("good.lib")).unwrap();
    // derate 0.75: a 45 ps 20-80% edge is an index slew of 60 ps
    let found = library.delay("inv_1", &pin_arc("inv_1", "A", Edge::Fall), 45e-12, 10e-15).unwrap();
    assert!((found.index_slew - 60e-12).abs() < 1e-18, "{found:?}");
    let want = by_hand(0.05, 0.2, 0.001, 0.02, [[0.010, 0.050], [0.030, 0.090]], 0.06, 0.01) * 1e-9;
    assert!((found.delay - want).abs() < 1e-18, "{found:?} against {want:e}");
}

#[test]
fn template_with_the_load_first_is_read_the_right_way_round() {
    let library = kit_library(&kit_case("good.lib")).unwrap();
    let found = library.delay("inv_1", &pin_arc("inv_1", "A", Edge::Rise), 45e-12, 10e-15).unwrap();
    // rows by load 0.001 and 0.02 pF, columns by slew 0.05 and 0.2 ns, from the template's own index
    let want = by_hand(0.05, 0.2, 0.001, 0.02, [[0.020, 0.100], [0.040, 0.160]], 0.06, 0.01) * 1e-9;
    assert!((found.delay - want).abs() < 1e-18, "{found:?} against {want:e}");
    let swapped = by_hand(0.05, 0.2, 0.001, 0.02, [[0.020, 0.040], [0.100, 0.160]], 0.06, 0.01) * 1e-9;
    assert!((found.delay - swapped).abs() > 1e-12);
}

#[test]
fn several_when_groups_give_the_slowest_in_both_orders() {
    let text = kit_case("good.lib");
    let b1 = pin_arc("a21oi_1", "B1", Edge::Fall);
    let found = kit_library(&text).unwrap().delay("a21oi_1", &b1, 45e-12, 10e-15).unwrap();
    assert_eq!(found.when.as_deref(), Some("(!A1&A2)"), "{found:?}");
    let last_slowest = text.replace("values(\"0.011, 0.055\", \\\n                        \"0.031, 0.092\")", "values(\"0.013, 0.065\", \\\n                        \"0.033, 0.099\")");
    assert_ne!(last_slowest, text);
    let found = kit_library(&last_slowest).unwrap().delay("a21oi_1", &b1, 45e-12, 10e-15).unwrap();
    assert_eq!(found.when.as_deref(), Some("(A1&!A2)"), "{found:?}");
}

#[test]
fn an_arc_that_the_kit_lacks_fails() {
    let library = kit_library(&kit_case("good.lib")).unwrap();
    let error = library.delay("a21oi_1", &pin_arc("a21oi_1", "A1", Edge::Fall), 45e-12, 10e-15).unwrap_err().to_string();
    assert!(error.contains("no cell_fall of a21oi_1 A1->Y"), "{error}");
    assert!(library.delay("a21oi_1", &pin_arc("a21oi_1", "B1", Edge::Rise), 45e-12, 10e-15).is_err());
    assert!(library.delay("nand2_2", &pin_arc("nand2_2", "A", Edge::Rise), 45e-12, 10e-15).is_err());
}

#[test]
fn a_table_whose_template_is_missing_fails() {
    let text = kit_case("good.lib").replace("cell_fall (\"slew_load\") {\n                    index_1(\"0.05, 0.2\");\n                    index_2(\"0.001, 0.02\");\n                    values(\"0.010, 0.050\"", "cell_fall (\"nope\") {\n                    index_1(\"0.05, 0.2\");\n                    index_2(\"0.001, 0.02\");\n                    values(\"0.010, 0.050\"");
    let library = kit_library(&text).unwrap();
    let error = library.delay("inv_1", &pin_arc("inv_1", "A", Edge::Fall), 45e-12, 10e-15).unwrap_err().to_string();
    assert!(error.contains("template nope, which the library does not define"), "{error}");
}

#[test]
fn garbled_kit_tables_fail() {
    let good = kit_case("good.lib");
    let fall = pin_arc("inv_1", "A", Edge::Fall);
    let garbled = [
        good.replacen("\"0.010, 0.050\"", "\"0.0x0, 0.050\"", 1),
        good.replacen("\"0.010, 0.050\"", "\"0.010\"", 1),
        good.replacen("index_1(\"0.05, 0.2\");", "index_1(\"0.2, 0.05\");", 1),
        good.replacen("variable_2 : \"total_output_net_capacitance\";", "variable_2 : \"related_pin_transition\";", 1),
        good.replacen("time_unit : \"1ns\";", "time_unit : \"1parsec\";", 1),
    ];
    for text in &garbled {
        assert_ne!(text, &good);
        let result = kit_library(text).and_then(|library| library.delay("inv_1", &fall, 45e-12, 10e-15));
        assert!(result.is_err(), "{result:?}");
    }
    let cut = &good[..good.len() / 2];
    assert!(kit_library(cut).and_then(|library| library.delay("inv_1", &fall, 45e-12, 10e-15)).is_err());
}

#[test]
fn a_point_outside_the_kit_index_fails() {
    let library = kit_library(&kit_case("good.lib")).unwrap();
    let fall = pin_arc("inv_1", "A", Edge::Fall);
    assert!(library.delay("inv_1", &fall, 200e-12, 10e-15).is_err());
    assert!(library.delay("inv_1", &fall, 45e-12, 30e-15).is_err());
    assert!(library.delay("inv_1", &fall, 45e-12, 20e-15).is_ok());
}

#[test]
fn time_units() {
    assert_eq!(kits::time_unit_seconds("1ns").unwrap(), 1e-9);
    assert_eq!(kits::time_unit_seconds("1ps").unwrap(), 1e-12);
    assert!(kits::time_unit_seconds("ns").is_err());
    assert!(kits::time_unit_seconds("1s").is_err());
    assert!(kits::time_unit_seconds("-1ns").is_err());
}

/// The second source of the kits' margin: inv_1 A->Y fall at 100 ps and 10 fF, worked from the
/// four surrounding entries of each kit's tt_025C_1v80 table and their weights.
#[test]
fn kits_delay_of_inv_1_by_hand() {
    let kit = Kit::from_env();
    let fall = arc("inv_1", Edge::Fall);

    // hd: index slew 0.1 ns, between 0.0531329 and 0.122474; 0.01 pF between 0.0095206 and 0.0254232
    let hd = KitLibrary::load(&kit, Lib::Hd, "tt_025C_1v80").unwrap();
    let found = hd.delay("sky130_fd_sc_hd__inv_1", &fall, 100e-12, 10e-15).unwrap();
    let entries = [[0.0615784, 0.1142486], [0.0872580, 0.1417882]];
    let want = by_hand(0.0531329, 0.1224740, 0.0095206, 0.0254232, entries, 0.1, 0.01) * 1e-9;
    assert!((found.delay - want).abs() < 1e-16, "hd {:e} against {want:e}", found.delay);
    assert!((want - 80.56e-12).abs() < 0.01e-12, "{want:e}");

    // hdll: index slew 0.1333 ns (derate 0.75), between 0.122474 and 0.282311; 0.01 pF between 0.0079267 and 0.0199129
    let hdll = KitLibrary::load(&kit, Lib::Hdll, "tt_025C_1v80").unwrap();
    let found = hdll.delay("sky130_fd_sc_hdll__inv_1", &fall, 100e-12, 10e-15).unwrap();
    assert!((found.index_slew - 133.333_333e-12).abs() < 1e-18);
    let entries = [[0.0711924, 0.1107013], [0.1021939, 0.1566969]];
    let want = by_hand(0.1224740, 0.2823110, 0.0079267, 0.0199129, entries, 0.4 / 3.0, 0.01) * 1e-9;
    assert!((found.delay - want).abs() < 1e-16, "hdll {:e} against {want:e}", found.delay);
}

// ROWS AND REPORTS
/// Rows at tt_027C_1v80 and tt_125C_1v80 of an inverter whose rise is `rise_hdll` ps in hdll
/// against 100 ps in hd; at 125 C the twins trade places.
fn rows_with(rise_hdll: f64) -> Vec<Row> {
    let rise = arc("inv_1", Edge::Rise);
    let fall = arc("inv_1", Edge::Fall);
    let kit = vec![(rise.clone(), kit_margin(12.0)), (fall.clone(), kit_margin(0.5))];
    let hd = vec![(rise.clone(), solved(100.0)), (fall.clone(), solved(50.0))];
    let hdll = vec![(rise.clone(), solved(rise_hdll)), (fall.clone(), solved(49.0))];
    let ours = compare::margins("tt_027C_1v80", &hd, &hdll).unwrap();
    let bands = compare::bands("tt_027C_1v80", &ours, &kit).unwrap();
    let mut rows = compare::corner_rows("tt_027C_1v80", &hd, &hdll, &bands, Some(&kit)).unwrap();
    rows.extend(compare::corner_rows("tt_125C_1v80", &hdll, &hd, &bands, None).unwrap());
    rows
}

fn two_corner_rows() -> Vec<Row> {
    rows_with(110.0)
}

/// The rows above as the extracted flavour, and a plain flavour whose rise margin of 1% sits
/// 11 points from the kits', so that it decides neither rise.
fn two_flavours() -> Flavours {
    Flavours::new(two_corner_rows(), rows_with(101.0)).unwrap()
}

#[test]
fn verdicts_that_the_flavours_give_differently_are_listed_in_both_orders() {
    let flavours = two_flavours();
    let differing: Vec<(String, String, Verdict, Verdict)> =
        flavours.differing().iter().map(|(row, other)| (row.corner.clone(), row.arc.to_string(), row.verdict, other.verdict)).collect();
    assert_eq!(
        differing,
        [
            ("tt_027C_1v80".to_string(), "inv_1 A->Y rise".to_string(), Verdict::Hd, Verdict::Undecided),
            ("tt_125C_1v80".to_string(), "inv_1 A->Y rise".to_string(), Verdict::Hdll, Verdict::Undecided),
        ]
    );
    let swapped = Flavours::new(rows_with(101.0), two_corner_rows()).unwrap();
    let differing: Vec<(Verdict, Verdict)> = swapped.differing().iter().map(|(row, other)| (row.verdict, other.verdict)).collect();
    assert_eq!(differing, [(Verdict::Undecided, Verdict::Hd), (Verdict::Undecided, Verdict::Hdll)]);
    let same = Flavours::new(two_corner_rows(), two_corner_rows()).unwrap();
    assert!(same.differing().is_empty());
}

#[test]
fn flavours_whose_rows_do_not_pair_fail() {
    let mut short = two_corner_rows();
    short.pop();
    assert!(Flavours::new(two_corner_rows(), short).is_err());
    let mut turned = two_corner_rows();
    turned.swap(0, 1);
    assert!(Flavours::new(two_corner_rows(), turned).is_err());
}

/// The extracted rows come from the extracted run alone: a corner that it did not solve
/// fails, although the plain run has it.
#[test]
fn a_corner_whose_extracted_run_is_missing_fails() {
    let arcs = vec![(arc("inv_1", Edge::Rise), solved(100.0))];
    let kits = BTreeMap::from([("tt_027C_1v80".to_string(), vec![(arc("inv_1", Edge::Rise), kit_margin(1.0))])]);
    let mut plain = BTreeMap::new();
    for corner in ["tt_027C_1v80", "tt_125C_1v80"] {
        for lib in [Lib::Hd, Lib::Hdll] {
            plain.insert((corner.to_string(), lib), arcs.clone());
        }
    }
    let mut extracted = plain.clone();
    extracted.remove(&("tt_125C_1v80".to_string(), Lib::Hdll));
    let corners = [Corner::parse("tt_125C_1v80").unwrap(), Corner::parse("tt_027C_1v80").unwrap()];
    assert!(compare::rows(&corners, &plain, &kits).is_ok());
    let error = compare::rows(&corners, &extracted, &kits).unwrap_err().to_string();
    assert!(error.contains("no hdll arcs at tt_125C_1v80"), "{error}");
}

#[test]
fn team_summary_counts_each_process_and_temperature() {
    let rows = two_corner_rows();
    let summary = compare::report::team_summary(&rows);
    assert_eq!(summary, [("tt", "27 C", [1, 0, 1]), ("tt", "125 C", [0, 1, 1])]);
}

#[test]
fn rows_carry_margin_band_and_verdict() {
    let rows = two_corner_rows();
    let verdicts: Vec<Verdict> = rows.iter().map(|row| row.verdict).collect();
    // bands 2 (rise) and 2.5 (fall); at 125 C the libraries trade places
    assert_eq!(verdicts, [Verdict::Hd, Verdict::Undecided, Verdict::Hdll, Verdict::Undecided]);
    assert!((rows[0].band.points - 2.0).abs() < 1e-9 && (rows[1].band.points - 2.5).abs() < 1e-9);
    assert_eq!(rows[2].band.from, "tt_027C_1v80");
    assert!(rows[0].kit.is_some() && rows[2].kit.is_none());
}

#[test]
fn arcs_that_do_not_pair_fail() {
    let kit = vec![(arc("inv_1", Edge::Rise), kit_margin(1.0))];
    let bands = compare::bands("tt_027C_1v80", &[(arc("inv_1", Edge::Rise), 1.0)], &kit).unwrap();
    let hd = vec![(arc("inv_1", Edge::Rise), solved(100.0))];
    let hdll = vec![(arc("inv_1", Edge::Fall), solved(100.0))];
    assert!(compare::corner_rows("tt_027C_1v80", &hd, &hdll, &bands, None).is_err());
    assert!(compare::corner_rows("tt_027C_1v80", &hd, &[], &bands, None).is_err());
    assert!(compare::margins("tt_027C_1v80", &hd, &hdll).is_err());
    let no_band = vec![(arc("nor3_1", Edge::Rise), solved(100.0))];
    assert!(compare::corner_rows("tt_027C_1v80", &no_band, &no_band, &bands, None).is_err());
    assert!(compare::corner_rows("tt_027C_1v80", &hd, &hd, &bands, Some(&[])).is_err());
}

#[test]
fn rows_of_a_corner_whose_shared_corner_was_not_solved_fail() {
    let mut solved_arcs = BTreeMap::new();
    let arcs = vec![(arc("inv_1", Edge::Rise), solved(100.0))];
    solved_arcs.insert(("tt_125C_1v80".to_string(), Lib::Hd), arcs.clone());
    solved_arcs.insert(("tt_125C_1v80".to_string(), Lib::Hdll), arcs.clone());
    let kits = BTreeMap::from([("tt_027C_1v80".to_string(), vec![(arc("inv_1", Edge::Rise), kit_margin(1.0))])]);
    assert!(compare::rows(&[Corner::parse("tt_125C_1v80").unwrap()], &solved_arcs, &kits).is_err());
    solved_arcs.insert(("tt_027C_1v80".to_string(), Lib::Hd), arcs.clone());
    solved_arcs.insert(("tt_027C_1v80".to_string(), Lib::Hdll), arcs.clone());
    let rows = compare::rows(&[Corner::parse("tt_125C_1v80").unwrap(), Corner::parse("tt_027C_1v80").unwrap()], &solved_arcs, &kits).unwrap();
    assert_eq!(rows.len(), 2);
    assert!((rows[0].band.points - 1.0).abs() < 1e-9);
    assert!(compare::rows(&[Corner::parse("tt_027C_1v80").unwrap()], &solved_arcs, &BTreeMap::new()).is_err());
}

#[test]
fn csv_holds_every_row_with_the_named_columns() {
    let text = compare::report::csv(&two_flavours()).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[0], "flavour,corner,cell,pin,output_edge,hd_ps,hdll_ps,margin_percent,kit_hd_ps,kit_hdll_ps,kit_margin_percent,band_points,band_from,verdict");
    assert_eq!(lines.len(), 9);
    assert_eq!(lines[1], "extracted,tt_027C_1v80,inv_1,A,rise,100.000,110.000,10.000,100.000,112.000,12.000,2.000,tt_027C_1v80,hd");
    assert_eq!(lines[3], "extracted,tt_125C_1v80,inv_1,A,rise,110.000,100.000,-9.091,,,,2.000,tt_027C_1v80,hdll");
    assert_eq!(lines[5], "plain,tt_027C_1v80,inv_1,A,rise,100.000,101.000,1.000,100.000,112.000,12.000,11.000,tt_027C_1v80,undecided");
}

#[test]
fn agreement_counts_signs_and_takes_the_largest_in_both_orders() {
    let rows = two_corner_rows();
    let found = compare::report::agreement(&rows, "tt_027C_1v80").unwrap();
    assert_eq!((found.arcs, found.same_sign), (2, 1));
    assert!((found.median_points - 2.25).abs() < 1e-9 && (found.largest_points - 2.5).abs() < 1e-9, "{found:?}");
    assert_eq!(found.largest_at, "inv_1 A->Y fall");
    let mut reversed = rows.clone();
    reversed.swap(0, 1);
    let found = compare::report::agreement(&reversed, "tt_027C_1v80").unwrap();
    assert_eq!(found.largest_at, "inv_1 A->Y fall");
    assert!(compare::report::agreement(&rows, "tt_125C_1v80").is_err());
    assert!(compare::report::agreement(&rows, "ss_n40C_1v44").is_err());
}

#[test]
fn report_counts_each_twin_and_draws_one_plot() {
    let flavours = two_flavours();
    let extremes = compare::arc_extremes(&flavours.extracted).unwrap();
    let setting = compare::report::Setting {
        command: "skreff compare",
        date: "2026-12-20",
        seconds: 1.0,
        physical_slew: 100e-12,
        load: 10e-15,
        index_slews: [100e-12, 133.3e-12],
        figures: "## The chapter's figures\n",
    };
    let text = compare::report::render(&flavours, &extremes, &setting).unwrap();
    assert!(text.contains("| tt_027C_1v80 | this corner | 1 | 0 | 1 | 0 | 0 | 2 |"), "{text}");
    assert!(text.contains("| tt_125C_1v80 | tt_027C_1v80 | 0 | 1 | 1 | 0 | 0 | 2 |"), "{text}");
    assert!(text.contains("| tt | not run | 1 / 0 / 1 | 0 / 1 / 1 |"), "{text}");
    assert!(text.contains("| tt_027C_1v80 | tt_025C_1v80 | extracted | 2 | 1 | 2.25 | 2.50 | inv_1 A->Y fall |"), "{text}");
    assert!(text.contains("| tt_027C_1v80 | tt_025C_1v80 | plain | 2 | 1 | 6.75 | 11.00 | inv_1 A->Y rise |"), "{text}");
    assert!(text.contains("| inv_1 A->Y rise | +12.00 | +10.00 | 2.00 | hd | +1.00 | 11.00 | undecided |"), "{text}");
    assert!(text.contains("At tt_027C_1v80 the extracted netlists decide 1 of the 2 arc-edges"), "{text}");
    assert!(text.contains("2 of the 4 arc-corners change."), "{text}");
    assert!(text.contains("| tt_125C_1v80 | inv_1 A->Y rise | -9.09 | 2.00 | hdll | -0.99 | 11.00 | undecided |"), "{text}");
    assert!(text.contains("| inv_1 A->Y rise | tt_125C_1v80, 110.0 ps | tt_027C_1v80, 100.0 ps | tt_027C_1v80, 110.0 ps | tt_125C_1v80, 100.0 ps |"), "{text}");
    let svg = compare::report::plot(&flavours, "skreff compare").unwrap();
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
    let paths = Paths::new(root(), build.clone());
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
