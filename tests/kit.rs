use std::path::{Path, PathBuf};

use skreff::kit::{self, Kit, Lib};

fn test_file(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").join(relative)
}

fn hd_liberty() -> String {
    let kit = Kit::from_env();
    kit.read(&kit.header_liberty(Lib::Hd)).unwrap()
}

#[test]
fn hd_kit_header() {
    let header = kit::read_kit_header(&Kit::from_env(), Lib::Hd).unwrap();
    assert_eq!(header.time_unit, "1ns");
    assert_eq!(header.voltage_unit, "1V");
    assert_eq!(header.current_unit, "1mA");
    assert_eq!(header.leakage_power_unit, "1nW");
    assert_eq!(header.pulling_resistance_unit, "1kohm");
    assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));

    assert_eq!((header.input_threshold_pct_rise, header.input_threshold_pct_fall), (50.0, 50.0));
    assert_eq!((header.output_threshold_pct_rise, header.output_threshold_pct_fall), (50.0, 50.0));
    assert_eq!((header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall), (20.0, 20.0));
    assert_eq!((header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall), (80.0, 80.0));
    assert_eq!(header.slew_derate_from_library, 1.0);
}

#[test]
fn hdll_kit_header_through_gzip() {
    let header = kit::read_kit_header(&Kit::from_env(), Lib::Hdll).unwrap();
    assert_eq!(header.time_unit, "1ns");
    assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
    assert_eq!((header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_fall), (20.0, 80.0));
    assert_eq!(header.slew_derate_from_library, 0.75);
}

/// A kit folder whose hdll Liberty is the given test case.
fn kit_with_hdll_liberty(case: &str) -> (Kit, PathBuf) {
    let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).unwrap().as_nanos();
    let root = std::env::temp_dir().join(format!("skreff_kit_gzip_{}_{nanos}", std::process::id()));
    let kit = Kit { pdk_root: root.clone() };
    let path = kit.header_liberty(Lib::Hdll);
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::copy(test_file(case), &path).unwrap();
    (kit, root)
}

#[test]
fn garbled_or_truncated_gzip_fails() {
    for case in ["cases/garbled_gzip.lib.gz", "cases/truncated_gzip.lib.gz"] {
        let (kit, root) = kit_with_hdll_liberty(case);
        let error = format!("{:#}", kit::read_kit_header(&kit, Lib::Hdll).unwrap_err());
        assert!(error.contains("sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"), "{case}: {error}");
        std::fs::remove_dir_all(&root).unwrap();
    }
}

#[test]
fn header_from_full_text_matches_head() {
    let kit = Kit::from_env();
    let path = kit.header_liberty(Lib::Hd);
    let from_text = kit::parse_liberty_header(&hd_liberty(), &path.display().to_string()).unwrap();
    assert_eq!(from_text, kit::read_kit_header(&kit, Lib::Hd).unwrap());
}

#[test]
fn header_without_derate_fails() {
    let text = std::fs::read_to_string(test_file("cases/liberty_header_no_derate.lib")).unwrap();
    let error = kit::parse_liberty_header(&text, "liberty_header_no_derate.lib").unwrap_err().to_string();
    assert!(error.contains("liberty_header_no_derate.lib: library header has no slew_derate_from_library"), "{error}");
}

#[test]
fn garbled_header_fails() {
    let text = std::fs::read_to_string(test_file("cases/liberty_header_garbled.lib")).unwrap();
    let error = kit::parse_liberty_header(&text, "liberty_header_garbled.lib").unwrap_err().to_string();
    assert!(error.contains("liberty_header_garbled.lib:5: capacitive_load_unit"), "{error}");

    let error = kit::parse_liberty_header("", "empty.lib").unwrap_err().to_string();
    assert!(error.contains("empty.lib: does not begin with a library group"), "{error}");
}

#[test]
fn hd_inv_1_lef_area() {
    let kit = Kit::from_env();
    let lef = kit.read(&kit.lef_path(Lib::Hd)).unwrap();
    let area = kit::lef_area(&lef, "sky130_fd_sc_hd__inv_1").unwrap();
    assert!((area - 3.7536).abs() < 1e-9, "{area}");
}

#[test]
fn hdll_inv_1_lef_area() {
    let kit = Kit::from_env();
    let lef = kit.read(&kit.lef_path(Lib::Hdll)).unwrap();
    let area = kit::lef_area(&lef, "sky130_fd_sc_hdll__inv_1").unwrap();
    assert!((area - 3.7536).abs() < 1e-9, "{area}");
}

#[test]
fn absent_lef_macro_fails() {
    let kit = Kit::from_env();
    let lef = kit.read(&kit.lef_path(Lib::Hd)).unwrap();
    let error = kit::lef_area(&lef, "sky130_fd_sc_hd__inv_0").unwrap_err().to_string();
    assert!(error.contains("no macro sky130_fd_sc_hd__inv_0"), "{error}");
}

#[test]
fn hd_inv_1_function() {
    assert_eq!(kit::cell_function(&hd_liberty(), "sky130_fd_sc_hd__inv_1", "Y").unwrap(), "(!A)");
}

#[test]
fn hd_nand2_2_function() {
    assert_eq!(kit::cell_function(&hd_liberty(), "sky130_fd_sc_hd__nand2_2", "Y").unwrap(), "(!A) | (!B)");
}

#[test]
fn absent_cell_function_fails() {
    let error = kit::cell_function(&hd_liberty(), "sky130_fd_sc_hd__inv_0", "Y").unwrap_err().to_string();
    assert!(error.contains("cell sky130_fd_sc_hd__inv_0 is not in the Liberty text"), "{error}");
}

#[test]
fn refinement_starts_from_the_kit_slews() {
    let table = skreff::liberty::read_table(&hd_liberty(), "sky130_fd_sc_hd__inv_1", "A", "cell_rise").unwrap();
    assert_eq!(table.index_1, skreff::refine::KIT_SLEWS);
}

#[test]
fn unknown_library_fails() {
    let error = Lib::parse("nokit").unwrap_err().to_string();
    assert!(error.contains("unknown library 'nokit'"), "{error}");
}

#[test]
fn missing_kit_file_fails() {
    let kit = Kit { pdk_root: std::env::temp_dir().join("skreff_nokit_pdk") };
    let path = kit.lef_path(Lib::Hd);
    let error = kit.read(&path).unwrap_err().to_string();
    assert!(error.contains(&path.display().to_string()), "{error}");
    assert!(kit::read_kit_header(&kit, Lib::Hd).is_err());
}
