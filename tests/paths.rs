mod common;

use std::collections::BTreeMap;
use std::path::Path;

use skreff::cell::logic::Sense;
use skreff::checks::paths::{
    self, Chain, Net, Stage, edge_capacitance_liberty, input_transition, parse_chain, parse_path_results, parse_sta_path, path_error, sta_blocks,
};
use skreff::checks::verify::worst_index;
use skreff::liberty::{Arc, Cell, Conditions, HeaderUnits, InputPin, OutputPin, library_footer, write_cell, write_header};
use skreff::solver::Waveform;
use skreff::solver::characterise::Prepared;
use skreff::solver::measure::{Edge, Thresholds};
use common::{scratch_dir};

fn case(relative: &str) -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").join(relative)).unwrap()
}

fn stage(instance: &str, cell: &str, pin: &str, input: &str, output: &str) -> Stage {
    Stage {
        instance: instance.to_string(),
        cell: cell.to_string(),
        pin: pin.to_string(),
        output: "Y".to_string(),
        input_net: input.to_string(),
        output_net: output.to_string(),
        sense: Sense::NegativeUnate,
    }
}

fn path_a_stages() -> Vec<Stage> {
    vec![
        stage("u1", "inv_1", "A", "in0", "n1"),
        stage("u2", "nand2_2", "A", "n1", "n2"),
        stage("u3", "inv_4", "A", "n2", "n3"),
        stage("u4", "nor3_1", "A", "n3", "out0"),
    ]
}

// CHAINS
#[test]
fn chains_of_the_project_read_and_use_all_six_cells() {
    let chains = paths::read_chains(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
    assert!(chains.len() >= 4);
    let mut cells: Vec<&str> = chains.iter().flat_map(|c| c.instances.iter().map(|i| i.cell.as_str())).collect();
    cells.sort();
    cells.dedup();
    assert_eq!(cells, ["a21oi_1", "inv_1", "inv_4", "nand2_2", "nor3_1", "o21ai_1"]);
    for chain in &chains {
        let length = chain.instances.iter().filter(|i| i.stage).count();
        if chain.name.starts_with("short_") {
            // an inv_1 driver and the cell under test, whose output net carries cell inputs
            // and, in short_inv_1_mixed alone, 3 fF beside them
            assert_eq!(length, 2, "{}", chain.name);
            assert!(chain.wires.is_empty(), "{}", chain.name);
            let expected = if chain.name == "short_inv_1_mixed" { 3e-15 } else { 0.0 };
            assert!((chain.load - expected).abs() < 1e-21, "{}: {:e} F", chain.name, chain.load);
        } else if chain.name.starts_with("fo4_inv_1_") {
            // inv_1 stages, each output carrying three more inv_1 inputs, the last four
            let stages: usize = chain.name.trim_start_matches("fo4_inv_1_").parse().unwrap();
            assert_eq!(length, stages, "{}", chain.name);
            assert!(chain.instances.iter().all(|i| i.cell == "inv_1"), "{}", chain.name);
            assert_eq!(chain.instances.len(), stages + 3 * (stages - 1) + 4, "{}", chain.name);
            assert!(chain.load == 0.0 && chain.wires.is_empty(), "{}", chain.name);
        } else if let Some(pairs) = chain.name.strip_prefix("path_c_pairs_") {
            // path_c's six stages and the a21oi_1 to inv_4 pairs between u5 and u6
            let pairs: usize = pairs.parse().unwrap();
            assert_eq!(length, 6 + 2 * pairs, "{}", chain.name);
            let stage_cells: Vec<&str> = chain.instances.iter().filter(|i| i.stage).map(|i| i.cell.as_str()).collect();
            for pair in 0..pairs {
                assert_eq!(stage_cells[5 + 2 * pair..7 + 2 * pair], ["a21oi_1", "inv_4"], "{}", chain.name);
            }
            assert_eq!(stage_cells.last(), Some(&"nand2_2"), "{}", chain.name);
        } else {
            assert!((4..=7).contains(&length), "{}: {length} stages", chain.name);
        }
    }
    // the longer chains of the straight-ramp fault
    for name in ["path_c_pairs_1", "path_c_pairs_2", "path_c_pairs_6", "fo4_inv_1_12", "fo4_inv_1_24"] {
        assert!(chains.iter().any(|c| c.name == name), "no chain {name}");
    }
    // the short paths of inv_1 A, o21ai_1 B1 and nor3_1 C, each behind both loads
    for cell in ["inv_1", "o21ai_1", "nor3_1"] {
        for load in ["fo4", "inv4"] {
            let name = format!("short_{cell}_{load}");
            let chain = chains.iter().find(|c| c.name == name).unwrap_or_else(|| panic!("no chain {name}"));
            assert_eq!(chain.instances[1].cell, cell, "{name}");
            let loads: Vec<&str> = chain.instances.iter().filter(|i| !i.stage).map(|i| i.cell.as_str()).collect();
            let expected: &[&str] = if load == "fo4" { &["inv_1"; 4] } else { &["inv_4", "inv_1"] };
            assert_eq!(loads, expected, "{name}");
        }
    }

    // a fanout of three and an inv_4 into a 50 fF wire
    let fanout = chains.iter().any(|c| {
        let nets: Vec<&Net> = c.instances.iter().flat_map(|i| i.pins.iter().map(|(_, n)| n)).collect();
        nets.iter().any(|n| matches!(n, Net::Signal(s) if nets.iter().filter(|m| **m == *n).count() == 4 && s != "in0"))
    });
    assert!(fanout, "no net drives three inputs");
    let wire = chains.iter().any(|c| {
        c.wires.iter().any(|(net, cap)| {
            (*cap - 50e-15).abs() < 1e-18 && c.instances.iter().any(|i| i.cell == "inv_4" && i.net("Y") == Some(&Net::Signal(net.clone())))
        })
    });
    assert!(wire, "no inv_4 drives a 50 fF wire");
}

#[test]
fn chain_reads_stages_ties_wires_and_load() {
    let chain = parse_chain("stage u1 nand2_2 A=in0 B=1 Y=out0\nwire out0 3f\nload out0 5f\n", "small").unwrap();
    assert_eq!(chain.instances[0].net("B"), Some(&Net::Tie(true)));
    assert_eq!(chain.wires, vec![("out0".to_string(), 3e-15)]);
    assert!((chain.load - 5e-15).abs() < 1e-21);
}

#[test]
fn garbled_chains_fail() {
    for (text, says) in [
        ("stage u1 inv_1 A in0 Y=out0\nload out0 5f\n", "is not PIN=NET"),
        ("stage u1 inv_1 A= Y=out0\nload out0 5f\n", "has no net"),
        ("stage u1 inv_1 A=in0 Y=out0\n", "no `load out0` line"),
        ("stage u1 inv_1 A=in0 Y=out0\nload out0 5q\n", "small:2"),
        ("buffer u1 inv_1 A=in0 Y=out0\nload out0 5f\n", "cannot read"),
        ("load out0 5f\n", "no stage"),
    ] {
        let error = format!("{:#}", parse_chain(text, "small").unwrap_err());
        assert!(error.contains(says), "{text:?}: {error}");
    }
}

#[test]
fn chain_with_a_cell_the_library_lacks_fails() {
    let chain = parse_chain("stage u1 buf_16 A=in0 X=out0\nload out0 5f\n", "small").unwrap();
    let cells: BTreeMap<String, &Prepared> = BTreeMap::new();
    let error = paths::stages(&chain, &cells).unwrap_err().to_string();
    assert!(error.contains("names cell buf_16, which the library lacks"), "{error}");
}

#[test]
fn verilog_ties_side_inputs() {
    let chain: Chain = parse_chain("stage u1 nand2_2 A=in0 B=1 Y=n1\nstage u2 inv_1 A=n1 Y=out0\nload out0 5f\n", "tiny").unwrap();
    let text = paths::verilog(&chain, "sky130_fd_sc_hdll__");
    assert!(text.starts_with("module tiny (in0, out0);"));
    assert!(text.contains("  wire n1;"));
    assert!(text.contains("sky130_fd_sc_hdll__nand2_2 u1 (.A(in0), .B(1'b1), .Y(n1));"), "{text}");
}

// SLEW CONVENTION
fn thresholds(derate: f64) -> Thresholds {
    Thresholds { derate, ..common::hd_thresholds() }
}

#[test]
fn a_100_ps_edge_is_the_transition_opensta_is_given() {
    for (derate, transition) in [(1.0, 100e-12), (0.75, 133.333_333e-12)] {
        let t = thresholds(derate);
        let given = input_transition(100e-12, &t);
        assert!((given - transition).abs() < 1e-16, "derate {derate}: {given:e}");

        // the ngspice ramp of that transition has a 100 ps 20-80% time
        let Waveform::Ramp { duration, .. } = t.ramp(Edge::Rise, given, 0.0, 1.8) else { panic!("not a ramp") };
        assert!((duration * 0.6 - 100e-12).abs() < 1e-16, "derate {derate}: ramp {duration:e}");
    }
}

// OPENSTA REPORT
#[test]
fn opensta_report_gives_stages_and_arrival() {
    let blocks = sta_blocks(&case("cases/sta_report_path_a.txt")).unwrap();
    let block = &blocks[&("path_a".to_string(), "rise".to_string())];
    let path = parse_sta_path(block, &path_a_stages(), 1e-9).unwrap();
    assert!((path.arrival - 0.38466e-9).abs() < 1e-15);
    assert!((path.stages[0] - 0.04597e-9).abs() < 1e-15);
    assert!((path.stages[3] - 0.21377e-9).abs() < 1e-15);
    let sum: f64 = path.stages.iter().sum();
    assert!((sum - path.arrival).abs() < 1e-14, "stage delays add up to the arrival");
}

#[test]
fn opensta_report_without_arrival_or_stage_fails() {
    let text = case("cases/sta_report_path_a.txt");
    let cut: String = text.lines().filter(|l| !l.contains("data arrival time")).map(|l| format!("{l}\n")).collect();
    let blocks = sta_blocks(&cut).unwrap();
    let error = parse_sta_path(&blocks[&("path_a".to_string(), "rise".to_string())], &path_a_stages(), 1e-9).unwrap_err().to_string();
    assert!(error.contains("no data arrival time"), "{error}");

    let mut stages = path_a_stages();
    stages.push(stage("u9", "inv_1", "A", "out0", "z"));
    let blocks = sta_blocks(&text).unwrap();
    let error = parse_sta_path(&blocks[&("path_a".to_string(), "rise".to_string())], &stages, 1e-9).unwrap_err().to_string();
    assert!(error.contains("no delay at u9/Y"), "{error}");

    assert!(sta_blocks("PATH path_a rise\nno end\n").is_err());
}

// NGSPICE RESULTS
#[test]
fn ngspice_results_are_read_strictly() {
    let results = parse_path_results("PATHRESULT 0 3e-10 1e-10 2e-10\nPATHRESULT 1 4e-10 4e-10\n", &[3, 2]).unwrap();
    assert_eq!(results[0], vec![3e-10, 1e-10, 2e-10]);
    for (log, says) in [
        ("PATHRESULT 0 3e-10 $&s1 2e-10\nPATHRESULT 1 4e-10 4e-10\n", "garbled value"),
        ("PATHRESULT 0 3e-10 1e-10\nPATHRESULT 1 4e-10 4e-10\n", "does not hold 3"),
        ("PATHRESULT 1 4e-10 4e-10\n", "no result for run 0"),
        ("PATHRESULT 0 3e-10 1e-10 2e-10\nPATHRESULT 0 3e-10 1e-10 2e-10\nPATHRESULT 1 4e-10 4e-10\n", "two results"),
        ("PATHRESULT 0 3e-10 -1e-10 2e-10\nPATHRESULT 1 4e-10 4e-10\n", "positive"),
    ] {
        let error = parse_path_results(log, &[3, 2]).unwrap_err().to_string();
        assert!(error.contains(says), "{log:?}: {error}");
    }
}

// GATE
#[test]
fn a_path_just_past_ten_percent_fails_and_just_inside_passes() {
    assert!(path_error(110.1e-12, 100e-12) > 1.0);
    assert!(path_error(109.9e-12, 100e-12) < 1.0);
    assert!(path_error(89.9e-12, 100e-12) > 1.0);
    assert!(path_error(90.1e-12, 100e-12) < 1.0);
}

#[test]
fn worst_path_in_both_orders() {
    let shares = [path_error(102e-12, 100e-12), path_error(93e-12, 100e-12)];
    assert_eq!(worst_index(&shares), Some(1));
    let swapped = [shares[1], shares[0]];
    assert_eq!(worst_index(&swapped), Some(0));
}

#[test]
fn edge_rule_replaces_both_edge_values_of_the_named_pins_only() {
    let text = "cell (\"c1\") {\n pin (\"A\") {\n  capacitance : 0.002;\n  fall_capacitance : 0.002;\n  rise_capacitance : 0.002;\n }\n pin (\"B\") {\n  fall_capacitance : 0.003;\n  rise_capacitance : 0.003;\n }\n}\n";
    let mut values = BTreeMap::new();
    values.insert(("c1".to_string(), "A".to_string()), (0.0018, 0.0017));
    let out = edge_capacitance_liberty(text, &values).unwrap();
    assert!(out.contains("  fall_capacitance : 0.001700000000;") && out.contains("  rise_capacitance : 0.001800000000;"), "{out}");
    assert!(out.contains("  fall_capacitance : 0.003;"), "pin B stays: {out}");

    values.insert(("c2".to_string(), "A".to_string()), (0.001, 0.001));
    assert!(edge_capacitance_liberty(text, &values).is_err(), "a pin that is not there fails");
}

// FIRST STAGE BY HAND
const SLEWS: [f64; 7] = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5];
const LOADS: [f64; 7] = [0.0005, 0.0013, 0.0031, 0.0079, 0.02, 0.05, 0.12];

fn table(offset: f64, per_slew: f64, per_load: f64) -> Vec<Vec<f64>> {
    SLEWS
        .iter()
        .map(|s| LOADS.iter().map(|l| offset + per_slew * s + per_load * l + 0.3 * s * l + 0.01 * s * s).collect())
        .collect()
}

fn inverter() -> Cell {
    let arc = Arc {
        related_pin: "A".to_string(),
        sense: Sense::NegativeUnate,
        index_1: SLEWS.to_vec(),
        index_2: LOADS.to_vec(),
        cell_rise: table(0.02, 0.3, 6.0),
        cell_fall: table(0.015, 0.2, 4.5),
        rise_transition: table(0.01, 0.5, 9.0),
        fall_transition: table(0.008, 0.4, 7.5),
    };
    Cell {
        name: "sky130_fd_sc_hd__inv_1".to_string(),
        area: 3.75,
        inputs: vec![InputPin { name: "A".to_string(), capacitance: 0.002, rise_capacitance: 0.0024, fall_capacitance: 0.0016 }],
        outputs: vec![OutputPin { name: "Y".to_string(), function: "!A".to_string(), max_capacitance: 0.05, max_transition: 1.5, arcs: vec![arc] }],
        max_transition: 1.5,
    }
}

fn by_hand(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> f64 {
    let i = (0..index_1.len() - 1).find(|&k| x <= index_1[k + 1]).unwrap();
    let j = (0..index_2.len() - 1).find(|&k| y <= index_2[k + 1]).unwrap();
    let u = (x - index_1[i]) / (index_1[i + 1] - index_1[i]);
    let v = (y - index_2[j]) / (index_2[j + 1] - index_2[j]);
    (1.0 - u) * (1.0 - v) * values[i][j] + u * (1.0 - v) * values[i + 1][j] + (1.0 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1]
}

#[test]
fn first_stage_from_the_table_by_hand_equals_opensta() {
    let folder = scratch_dir("paths_first_stage");
    let units = HeaderUnits {
        time_unit: "1ns".to_string(),
        voltage_unit: "1V".to_string(),
        current_unit: "1mA".to_string(),
        leakage_power_unit: "1nW".to_string(),
        pulling_resistance_unit: "1kohm".to_string(),
        capacitive_load_unit: (1.0, "pf".to_string()),
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 50.0,
        slew_lower_threshold_pct_rise: 20.0,
        slew_lower_threshold_pct_fall: 20.0,
        slew_upper_threshold_pct_rise: 80.0,
        slew_upper_threshold_pct_fall: 80.0,
        slew_derate_from_library: 1.0,
    };
    let conditions = Conditions { corner_name: "tt_027C_1v80".to_string(), process: "tt".to_string(), vdd: 1.8, temp: 27.0, extrapolated: false };
    let cell = inverter();
    let mut text = write_header("skreff_paths_test", &units, &conditions, "skreff paths test");
    text.push_str(&write_cell(&cell).unwrap());
    text.push_str(library_footer());
    let liberty = folder.join("test.lib");
    std::fs::write(&liberty, text).unwrap();

    let chain = parse_chain("stage u1 inv_1 A=in0 Y=n1\nstage u2 inv_1 A=n1 Y=out0\nwire n1 7f\nload out0 5f\n", "pair").unwrap();
    let verilog = folder.join("pair.v");
    std::fs::write(&verilog, paths::verilog(&chain, "sky130_fd_sc_hd__")).unwrap();
    let slew_ns = 0.33;
    let log = paths::run_sta(&folder, Path::new(env!("CARGO_MANIFEST_DIR")), &liberty, &[(chain, verilog, slew_ns)], "sta").unwrap();
    let blocks = sta_blocks(&log).unwrap();
    let stages = [stage("u1", "inv_1", "A", "in0", "n1"), stage("u2", "inv_1", "A", "n1", "out0")];

    // a rising input makes n1 fall, so u2/A loads it with its fall_capacitance; a falling input the other way
    let arc = &cell.outputs[0].arcs[0];
    for (edge, values, load) in [("rise", &arc.cell_fall, 0.0016 + 0.007), ("fall", &arc.cell_rise, 0.0024 + 0.007)] {
        let path = parse_sta_path(&blocks[&("pair".to_string(), edge.to_string())], &stages, 1e-9).unwrap();
        let hand = by_hand(&arc.index_1, &arc.index_2, values, slew_ns, load) * 1e-9;
        assert!((path.stages[0] - hand).abs() < 0.1e-12, "{edge}: OpenSTA {:.4} ps, by hand {:.4} ps", path.stages[0] * 1e12, hand * 1e12);
    }
    std::fs::remove_dir_all(&folder).unwrap();
}
