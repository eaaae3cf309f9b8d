mod common;

use std::path::{Path, PathBuf};

use skreff::cell::kit::{Kit, Lib};
use skreff::cell::netlist::{self, DeviceKey, ExtractOutcome, Polarity, Subckt};
use common::{scratch_dir};

fn test_file(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").join(relative)
}

fn hd_cell(cell: &str) -> Subckt {
    let kit = Kit::from_env();
    let path = kit.netlist_path(Lib::Hd);
    let text = kit.read(&path).unwrap();
    netlist::find_cell(&text, &path.display().to_string(), cell).unwrap()
}

fn parse_case(relative: &str) -> anyhow::Result<Vec<Subckt>> {
    let path = test_file(relative);
    let text = std::fs::read_to_string(&path).unwrap();
    netlist::parse_library(&text, relative)
}

fn case_error(relative: &str) -> String {
    match parse_case(relative) {
        Ok(cells) => panic!("{relative} parsed into {} cells, expected an error", cells.len()),
        Err(error) => format!("{error:#}"),
    }
}

fn key(model: &str, w: f64, l: f64) -> DeviceKey {
    DeviceKey { model: model.to_string(), w, l, nf: 1, sa: None, sb: None, sd: None }
}

// KIT SPICE

#[test]
fn hd_inv_1_from_kit() {
    let cell = hd_cell("sky130_fd_sc_hd__inv_1");
    assert_eq!(cell.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert_eq!(cell.devices.len(), 2);

    let nfet = &cell.devices[0];
    assert_eq!(
        (nfet.name.as_str(), nfet.drain.as_str(), nfet.gate.as_str(), nfet.source.as_str(), nfet.bulk.as_str()),
        ("X0", "VGND", "A", "Y", "VNB")
    );
    assert_eq!(nfet.key, key("sky130_fd_pr__nfet_01v8", 0.65, 0.15));
    assert_eq!(nfet.m, 1.0);
    assert_eq!(cell.devices[1].key, key("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15));

    assert_eq!(cell.inputs(), ["A"]);
    assert_eq!(cell.outputs(), ["Y"]);
    assert!(cell.internal_nodes().is_empty());
}

#[test]
fn hd_inv_1_normalised_text() {
    let expected = "\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
";
    assert_eq!(netlist::to_spice(&hd_cell("sky130_fd_sc_hd__inv_1")), expected);
}

#[test]
fn hd_nand2_2_device_keys() {
    let cell = hd_cell("sky130_fd_sc_hd__nand2_2");
    assert_eq!(cell.devices.len(), 8);

    let keys = cell.device_keys();
    assert_eq!(keys, [key("sky130_fd_pr__nfet_01v8", 0.65, 0.15), key("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]);
    assert_eq!(keys[0].polarity(), Polarity::N);
    assert_eq!(keys[1].polarity(), Polarity::P);
    assert_eq!(keys[0].id(), "nfet_01v8_w0.65_l0.15");
    assert_eq!(keys[1].id(), "pfet_01v8_hvt_w1.00_l0.15");
    assert_eq!(keys[1].instance_params(), "w=1 l=0.15");
}

#[test]
fn hd_nand2_2_nets() {
    let cell = hd_cell("sky130_fd_sc_hd__nand2_2");
    assert_eq!(cell.inputs(), ["A", "B"]);
    assert_eq!(cell.outputs(), ["Y"]);
    assert_eq!(cell.internal_nodes(), ["a_27_47#"]);
}

#[test]
fn hd_continued_port_list() {
    let cell = hd_cell("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16");
    assert_eq!(cell.ports.last().map(String::as_str), Some("X"));
    assert_eq!(cell.inputs(), ["A", "SLEEP"]);
}

#[test]
fn normalised_round_trip() {
    for name in ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__a21oi_1"] {
        let cell = hd_cell(name);
        let text = netlist::to_spice(&cell);
        let again = netlist::parse_library(&text, name).unwrap();
        assert_eq!(again.len(), 1, "{name}");
        assert_eq!(again[0], cell, "{name}");
        assert_eq!(netlist::to_spice(&again[0]), text);
    }

    let cell = &parse_case("fixtures/kit_hdll_inv_4.cdl").unwrap()[0];
    let again = netlist::parse_library(&netlist::to_spice(cell), "inv_4").unwrap();
    assert_eq!(&again[0], cell);
}

// KIT CDL

#[test]
fn hdll_inv_1_cdl_fixture() {
    let cells = parse_case("fixtures/kit_hdll_inv_1.cdl").unwrap();
    assert_eq!(cells.len(), 1);
    let cell = &cells[0];
    assert_eq!(cell.name, "sky130_fd_sc_hdll__inv_1");
    assert_eq!(cell.inputs(), ["A"]);
    assert_eq!(cell.outputs(), ["Y"]);

    let nfet = &cell.devices[0];
    assert_eq!(nfet.name, "XMIN1");
    assert_eq!(nfet.m, 1.0);
    assert_eq!(nfet.key.model, "sky130_fd_pr__nfet_01v8");
    assert_eq!((nfet.key.w, nfet.key.l, nfet.key.nf), (0.65, 0.15, 1));
    assert_eq!((nfet.key.sa, nfet.key.sb, nfet.key.sd), (Some(0.265), Some(0.265), Some(0.28)));

    let pfet = &cell.devices[1];
    assert_eq!(pfet.key.model, "sky130_fd_pr__pfet_01v8_hvt");
    assert_eq!((pfet.key.w, pfet.key.l), (1.0, 0.18));
    assert_eq!(pfet.key.id(), "pfet_01v8_hvt_w1.00_l0.18_sa0.265_sb0.265_sd0.28");

    let expected = "\
.subckt sky130_fd_sc_hdll__inv_1 A VGND VNB VPB VPWR Y
XMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 sa=0.265 sb=0.265 sd=0.28
.ends
";
    assert_eq!(netlist::to_spice(cell), expected);
}

#[test]
fn hdll_inv_4_keeps_m() {
    let cell = &parse_case("fixtures/kit_hdll_inv_4.cdl").unwrap()[0];
    assert!(cell.devices.iter().all(|device| device.m == 4.0));
    assert_eq!(cell.device_keys().len(), 2);
    assert!(
        netlist::to_spice(cell)
            .contains("XMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 sa=0.265 sb=0.265 sd=0.28 m=4\n")
    );
}

#[test]
fn hdll_fixture_matches_kit() {
    let kit = Kit::from_env();
    let path = kit.netlist_path(Lib::Hdll);
    let text = kit.read(&path).unwrap();
    let from_kit = netlist::find_cell(&text, &path.display().to_string(), "sky130_fd_sc_hdll__inv_1").unwrap();
    assert_eq!(parse_case("fixtures/kit_hdll_inv_1.cdl").unwrap(), [from_kit]);
}

#[test]
fn cdl_mult_ignored_and_comments() {
    let cell = &parse_case("cases/mult_and_comments.cdl").unwrap()[0];
    assert_eq!(cell.ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert_eq!(cell.devices.len(), 4);
    assert_eq!(cell.devices[0].m, 2.0);
    assert_eq!(cell.devices[0].key, cell.devices[1].key);
    assert_eq!(cell.devices[2].key.nf, 2);
    assert_eq!(cell.device_keys().len(), 2);
    assert_eq!(cell.internal_nodes(), ["mid"]);

    let text = netlist::to_spice(cell);
    assert!(!text.contains("mult"), "{text}");
    assert!(!text.contains("area"), "{text}");
    assert!(
        text.contains("XMN0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28 m=2\n"),
        "{text}"
    );
    assert!(
        text.contains("XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 nf=2 sa=0.265 sb=0.265 sd=0.28\n"),
        "{text}"
    );
}

// GARBLED INPUTS

#[test]
fn continuation_without_element_fails() {
    let error = case_error("cases/continuation_without_element.cdl");
    assert!(error.contains("continuation_without_element.cdl:2: continuation line with no element"), "{error}");
    let error = case_error("cases/continuation_after_ends.cdl");
    assert!(error.contains("continuation_after_ends.cdl:4: continuation line with no element"), "{error}");
}

#[test]
fn unknown_unit_fails() {
    let error = case_error("cases/unknown_unit.cdl");
    assert!(error.contains("unknown_unit.cdl:2:"), "{error}");
    assert!(error.contains("unknown unit suffix 'x'"), "{error}");
}

#[test]
fn missing_ends_fails() {
    let error = case_error("cases/missing_ends.spice");
    assert!(error.contains("missing_ends.spice:1: subckt case_inv has no .ends"), "{error}");
    let error = case_error("cases/missing_ends_before_next.spice");
    assert!(error.contains("missing_ends_before_next.spice:3:"), "{error}");
    assert!(error.contains("missing .ends"), "{error}");
}

#[test]
fn ends_mismatch_fails() {
    let error = case_error("cases/ends_mismatch.cdl");
    assert!(error.contains("ends_mismatch.cdl:3: .ends case_buf closes case_inv"), "{error}");
}

#[test]
fn garbled_element_fails() {
    let error = case_error("cases/garbled_element.cdl");
    assert!(error.contains("garbled_element.cdl:2: garbled line"), "{error}");
}

#[test]
fn wrong_node_count_fails() {
    let error = case_error("cases/wrong_node_count.spice");
    assert!(error.contains("wrong_node_count.spice:2: element X0 has 3 nodes"), "{error}");
}

#[test]
fn unknown_model_fails() {
    let error = case_error("cases/unknown_model.spice");
    assert!(
        error.contains("unknown_model.spice:2: element X0 uses unknown model sky130_fd_pr__nfet_g5v0d10v5"),
        "{error}"
    );
}

#[test]
fn non_mosfet_fails() {
    let error = case_error("cases/not_mosfet.cdl");
    assert!(error.contains("not_mosfet.cdl:2: element rI12 is neither a MOSFET nor a capacitor"), "{error}");
}

#[test]
fn zero_sizes_fail() {
    let error = case_error("cases/zero_multiplier.cdl");
    assert!(error.contains("zero_multiplier.cdl:2: element MMIN1 has m=0"), "{error}");
    let error = case_error("cases/zero_width.spice");
    assert!(error.contains("zero_width.spice:2: element X0 has w=0"), "{error}");
}

#[test]
fn unsupported_parameter_fails() {
    let error = case_error("cases/unsupported_parameter.spice");
    assert!(error.contains("unsupported_parameter.spice:2: element X0 has unsupported parameter nrd"), "{error}");
}

#[test]
fn absent_cell_fails() {
    let kit = Kit::from_env();
    let path = kit.netlist_path(Lib::Hd);
    let text = kit.read(&path).unwrap();
    let error = netlist::find_cell(&text, "kit", "sky130_fd_sc_hd__inv_0").unwrap_err().to_string();
    assert!(error.contains("cell sky130_fd_sc_hd__inv_0 not found"), "{error}");
}

// KIT FILES AND EXTRACTION

#[test]
fn missing_kit_file_fails() {
    let root = scratch_dir("nokit");
    let kit = Kit { pdk_root: root.clone() };
    let out_dir = root.join("netlists");

    let error = netlist::extract(&kit, Lib::Hd, &["inv_1".to_string()], &out_dir, false).unwrap_err().to_string();
    let expected = kit.netlist_path(Lib::Hd).display().to_string();
    assert!(error.contains(&expected), "{error}");
    assert!(error.contains("missing"), "{error}");

    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn extract_keeps_present_copy() {
    let kit = Kit::from_env();
    let out_dir = scratch_dir("extract");
    let cells = ["inv_1".to_string(), "sky130_fd_sc_hd__nand2_2".to_string()];

    let outcomes = netlist::extract(&kit, Lib::Hd, &cells, &out_dir, false).unwrap();
    assert_eq!(
        outcomes,
        [
            ("sky130_fd_sc_hd__inv_1".to_string(), ExtractOutcome::Written),
            ("sky130_fd_sc_hd__nand2_2".to_string(), ExtractOutcome::Written),
        ]
    );

    let path = out_dir.join("sky130_fd_sc_hd__inv_1.spice");
    let edited = std::fs::read_to_string(&path).unwrap().replace("pfet_01v8_hvt w=1 l=0.15", "pfet_01v8_hvt w=1 l=0.3");
    std::fs::write(&path, &edited).unwrap();

    let outcomes = netlist::extract(&kit, Lib::Hd, &cells[..1], &out_dir, false).unwrap();
    assert_eq!(outcomes[0].1, ExtractOutcome::Kept);
    assert_eq!(std::fs::read_to_string(&path).unwrap(), edited);

    let (cell, made) = netlist::ensure_netlist(&kit, Lib::Hd, "inv_1", &out_dir).unwrap();
    assert!(!made);
    assert_eq!(cell.devices[1].key.l, 0.3);

    let outcomes = netlist::extract(&kit, Lib::Hd, &cells[..1], &out_dir, true).unwrap();
    assert_eq!(outcomes[0].1, ExtractOutcome::Written);
    assert_eq!(std::fs::read_to_string(&path).unwrap(), netlist::to_spice(&hd_cell("sky130_fd_sc_hd__inv_1")));

    let leftovers: Vec<_> = std::fs::read_dir(&out_dir)
        .unwrap()
        .filter_map(|entry| entry.ok())
        .filter(|entry| entry.file_name().to_string_lossy().ends_with(".tmp"))
        .collect();
    assert!(leftovers.is_empty());

    std::fs::remove_dir_all(&out_dir).unwrap();
}

#[test]
fn ensure_extracts_on_demand() {
    let kit = Kit::from_env();
    let out_dir = scratch_dir("ensure").join("hdll");

    let (cell, made) = netlist::ensure_netlist(&kit, Lib::Hdll, "inv_1", &out_dir).unwrap();
    assert!(made);
    assert_eq!(cell, parse_case("fixtures/kit_hdll_inv_1.cdl").unwrap()[0]);

    let (again, made) = netlist::ensure_netlist(&kit, Lib::Hdll, "sky130_fd_sc_hdll__inv_1", &out_dir).unwrap();
    assert!(!made);
    assert_eq!(again, cell);

    std::fs::remove_dir_all(out_dir.parent().unwrap()).unwrap();
}

#[test]
fn read_normalised_rejects_wrong_content() {
    let dir = scratch_dir("normalised");
    let path = dir.join("sky130_fd_sc_hd__inv_1.spice");
    let error = netlist::read_normalised(&path).unwrap_err().to_string();
    assert!(error.contains("sky130_fd_sc_hd__inv_1.spice"), "{error}");

    let two = format!(
        "{}{}",
        netlist::to_spice(&hd_cell("sky130_fd_sc_hd__inv_1")),
        netlist::to_spice(&hd_cell("sky130_fd_sc_hd__nand2_2"))
    );
    std::fs::write(&path, two).unwrap();
    let error = netlist::read_normalised(&path).unwrap_err().to_string();
    assert!(error.contains("holds 2 subcircuits"), "{error}");

    std::fs::write(&path, netlist::to_spice(&hd_cell("sky130_fd_sc_hd__nand2_2"))).unwrap();
    let error = netlist::ensure_netlist(&Kit::from_env(), Lib::Hd, "inv_1", &dir).unwrap_err().to_string();
    assert!(error.contains("expected sky130_fd_sc_hd__inv_1"), "{error}");

    std::fs::remove_dir_all(&dir).unwrap();
}

// EXTRACTED NETLISTS

#[test]
fn extracted_geometry_and_capacitors_are_read() {
    let cell = parse_case("cases/extracted/nand2.spice").unwrap().remove(0);
    let first = cell.devices[0].geometry.unwrap();
    assert_eq!((first.ad, first.r#as, first.pd, first.ps), (0.26, 0.135, 2.52, 1.27));
    assert_eq!(cell.capacitors.len(), 5);
    assert_eq!((cell.capacitors[3].a.as_str(), cell.capacitors[3].b.as_str(), cell.capacitors[3].value), ("Y", "n1", 9.575e-17));
    assert_eq!(cell.internal_nodes(), ["n1"]);
    assert_eq!(cell.inputs(), ["A", "B"]);
}

#[test]
fn extracted_round_trip_keeps_geometry_and_capacitors() {
    let cell = parse_case("cases/extracted/nand2.spice").unwrap().remove(0);
    let text = netlist::to_spice(&cell);
    assert!(text.contains("X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.135 pd=2.52 ps=1.27\n"), "{text}");
    assert!(text.contains("Cw3 Y n1 9.575e-17\n"), "{text}");
    assert_eq!(netlist::parse_library(&text, "round trip").unwrap()[0], cell);
}

#[test]
fn sidewall_is_the_perimeter_beyond_the_width() {
    assert_eq!(netlist::Geometry::sidewall(0.65, 0.65), 0.0);
    assert!((netlist::Geometry::sidewall(0.66, 0.65) - 0.01).abs() < 1e-12);
    assert_eq!(netlist::Geometry::sidewall(0.5, 0.65), 0.0);
    assert!((netlist::Geometry::sidewall(1.82, 0.65) - 1.17).abs() < 1e-12);
}

#[test]
fn extracted_elements_other_than_x_and_c_fail() {
    let error = case_error("cases/extracted/resistor.spice");
    assert!(error.contains("resistor.spice:11: element R0 is neither a MOSFET nor a capacitor"), "{error}");
    let error = case_error("cases/extracted/inductor.spice");
    assert!(error.contains("inductor.spice:11: element L0 is neither a MOSFET nor a capacitor"), "{error}");
}

#[test]
fn capacitor_to_an_unknown_net_fails() {
    let error = case_error("cases/extracted/unknown_net.spice");
    assert!(error.contains("unknown_net.spice:11: capacitor Cw4 ends on n9, which is neither a port nor a device net of case_nand2"), "{error}");
}

#[test]
fn garbled_capacitors_fail() {
    let error = case_error("cases/extracted/garbled_value.spice");
    assert!(error.contains("garbled_value.spice:11: capacitor Cw4"), "{error}");
    let error = case_error("cases/extracted/negative_value.spice");
    assert!(error.contains("must be positive"), "{error}");
    let error = case_error("cases/extracted/missing_value.spice");
    assert!(error.contains("needs two nets and a value"), "{error}");
}

#[test]
fn partial_junction_geometry_fails() {
    let error = case_error("cases/extracted/partial_geometry.spice");
    assert!(error.contains("partial_geometry.spice:5: element X2 gives only part of ad, as, pd and ps"), "{error}");
}

/// The layout netlists that signoff extract writes, read into the extracted flavour's folder.
#[test]
fn layout_netlists_of_both_libraries_are_read() {
    let build = scratch_dir("layout");
    let paths = skreff::solver::characterise::Paths::new(common::root(), build.clone()).with_flavour(netlist::Flavour::Extracted);
    let kit = Kit::from_env();
    for (lib, devices, stress) in [(Lib::Hd, 8, None), (Lib::Hdll, 8, None)] {
        let (cell, made) = paths.ensure_netlist(&kit, lib, "nand2_2").unwrap();
        assert!(made);
        assert_eq!(cell.devices.len(), devices, "{}", lib.name());
        assert!(cell.devices.iter().all(|d| d.geometry.is_some() && d.key.sa == stress), "{}", lib.name());
        assert!(cell.capacitors.len() > 10, "{}", lib.name());
        assert!(build.join("netlists").join(format!("{}_extracted", lib.name())).join(format!("{}.spice", lib.full_cell("nand2_2"))).is_file());
    }
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn flavour_names() {
    assert_eq!(netlist::Flavour::parse("plain").unwrap(), netlist::Flavour::Plain);
    assert_eq!(netlist::Flavour::parse("extracted").unwrap(), netlist::Flavour::Extracted);
    assert!(netlist::Flavour::parse("layout").is_err());
    assert_eq!(netlist::Flavour::Extracted.library_name(Lib::Hdll), "hdll_extracted");
    assert_eq!(netlist::Flavour::Plain.library_name(Lib::Hd), "hd");
}
