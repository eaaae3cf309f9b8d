use std::path::{Path, PathBuf};

use skreff::cell::kit::{self, Kit, Lib};
use skreff::liberty;

fn test_file(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").join(relative)
}

/// A kit Liberty in full, through gzip for hdll, and its path.
fn kit_liberty(lib: Lib) -> (String, String) {
    let kit = Kit::from_env();
    let path = kit.header_liberty(lib);
    (kit.read(&path).unwrap(), path.display().to_string())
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
    let (text, path) = kit_liberty(Lib::Hd);
    let from_text = liberty::read_header(&text, &path).unwrap();
    assert_eq!(from_text, kit::read_kit_header(&kit, Lib::Hd).unwrap());
}

#[test]
fn hd_lib_and_hdll_lib_gz_give_the_same_header() {
    let kit = Kit::from_env();
    let mut headers = Vec::new();
    for lib in [Lib::Hd, Lib::Hdll] {
        let (text, path) = kit_liberty(lib);
        let header = liberty::read_header(&text, &path).unwrap();
        assert_eq!(header, kit::read_kit_header(&kit, lib).unwrap(), "{path}");
        headers.push(header);
    }
    assert_eq!(headers[0].slew_derate_from_library, 1.0);
    assert_eq!(headers[1].slew_derate_from_library, 0.75);
    assert_eq!(liberty::HeaderUnits { slew_derate_from_library: 1.0, ..headers[1].clone() }, headers[0]);
}

#[test]
fn header_without_derate_fails() {
    let text = std::fs::read_to_string(test_file("cases/liberty_header_no_derate.lib")).unwrap();
    let error = liberty::read_header(&text, "liberty_header_no_derate.lib").unwrap_err().to_string();
    assert!(error.contains("liberty_header_no_derate.lib: library header has no slew_derate_from_library"), "{error}");
}

#[test]
fn garbled_header_fails() {
    let text = std::fs::read_to_string(test_file("cases/liberty_header_garbled.lib")).unwrap();
    let error = liberty::read_header(&text, "liberty_header_garbled.lib").unwrap_err().to_string();
    assert!(error.contains("liberty_header_garbled.lib:5: capacitive_load_unit"), "{error}");

    let error = liberty::read_header("", "empty.lib").unwrap_err().to_string();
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
    let (text, path) = kit_liberty(Lib::Hd);
    assert_eq!(liberty::read_function(&text, &path, "sky130_fd_sc_hd__inv_1", "Y").unwrap(), "(!A)");
}

#[test]
fn hd_nand2_2_function() {
    let (text, path) = kit_liberty(Lib::Hd);
    assert_eq!(liberty::read_function(&text, &path, "sky130_fd_sc_hd__nand2_2", "Y").unwrap(), "(!A) | (!B)");
}

#[test]
fn absent_cell_function_fails() {
    let (text, path) = kit_liberty(Lib::Hd);
    let error = liberty::read_function(&text, &path, "sky130_fd_sc_hd__inv_0", "Y").unwrap_err().to_string();
    assert!(error.contains("cell sky130_fd_sc_hd__inv_0 is not in the Liberty text"), "{error}");
    assert!(error.starts_with(&path), "{error}");
}

#[test]
fn refinement_starts_from_the_kit_slews() {
    let (text, path) = kit_liberty(Lib::Hd);
    let table = liberty::read_table(&text, &path, "sky130_fd_sc_hd__inv_1", "A", "cell_rise").unwrap();
    assert_eq!(table.index_1, skreff::solver::refine::KIT_SLEWS);
}

#[test]
fn hd_inv_1_table_and_capacitance() {
    let (text, path) = kit_liberty(Lib::Hd);
    let table = liberty::read_table(&text, &path, "sky130_fd_sc_hd__inv_1", "Y/A", "cell_fall").unwrap();
    assert_eq!((table.index_1.len(), table.index_2.len(), table.values.len()), (7, 7, 7));
    assert_eq!(table.index_2[6], 0.181284);
    assert_eq!(table.values[0][0], 0.0143656);
    assert_eq!(liberty::read_capacitance(&text, &path, "sky130_fd_sc_hd__inv_1", "A").unwrap(), 0.002302);
}

#[test]
fn hdll_inv_1_through_gzip() {
    let (text, path) = kit_liberty(Lib::Hdll);
    assert_eq!(liberty::read_function(&text, &path, "sky130_fd_sc_hdll__inv_1", "Y").unwrap(), "(!A)");
    assert_eq!(liberty::read_capacitance(&text, &path, "sky130_fd_sc_hdll__inv_1", "A").unwrap(), 0.002344);
    let table = liberty::read_table(&text, &path, "sky130_fd_sc_hdll__inv_1", "A", "cell_rise").unwrap();
    assert_eq!(table.index_1, skreff::solver::refine::KIT_SLEWS);
    assert!(table.values.iter().flatten().all(|value| *value > 0.0));
}

#[test]
fn absent_cell_or_table_of_the_kit_fails() {
    // the absent cell makes the reader pass over every cell of the hdll text
    let (text, path) = kit_liberty(Lib::Hdll);
    let error = liberty::read_table(&text, &path, "sky130_fd_sc_hdll__inv_0", "A", "cell_rise").unwrap_err().to_string();
    assert!(error.starts_with(&format!("{path}: cell sky130_fd_sc_hdll__inv_0 is not in the Liberty text")), "{error}");

    let error = liberty::read_table(&text, &path, "sky130_fd_sc_hdll__inv_1", "A", "rise_power").unwrap_err().to_string();
    assert!(error.contains("no rise_power of sky130_fd_sc_hdll__inv_1 from A"), "{error}");
    let error = liberty::read_table(&text, &path, "sky130_fd_sc_hdll__inv_1", "B", "cell_rise").unwrap_err().to_string();
    assert!(error.contains("no cell_rise of sky130_fd_sc_hdll__inv_1 from B"), "{error}");
    let error = liberty::read_function(&text, &path, "sky130_fd_sc_hdll__inv_1", "Z").unwrap_err().to_string();
    assert!(error.contains("cell sky130_fd_sc_hdll__inv_1 has no pin Z"), "{error}");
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
