mod common;

use std::path::Path;
use std::process::{Command, Output};

use skreff::cell::corner::Corner;
use skreff::cell::kit::{Kit, Lib};
use skreff::cell::logic::{parse_function, truth_table_of};
use skreff::cell::netlist;
use skreff::liberty;
use skreff::solver::characterise::{self, ArcPoint, Paths, Prepared, Session};
use skreff::solver::matched;
use skreff::solver::measure::{Edge, Timing};
use skreff::tables::sweep;
use common::{measured, root, scratch_dir};

const CORNER: &str = "tt_027C_1v80";
const HD_CELLS: [&str; 6] = ["inv_1", "inv_4", "nand2_2", "nor3_1", "a21oi_1", "o21ai_1"];

fn session(build: &Path) -> Session {
    let paths = Paths::new(root(), build.to_path_buf());
    Session::new(Kit::from_env(), Lib::Hd, Corner::parse(CORNER).unwrap(), paths).unwrap()
}

fn prepare(session: &Session, cell: &str) -> (Prepared, Vec<String>) {
    let mut said = Vec::new();
    let prepared = session.prepare(cell, &mut |line| said.push(line)).unwrap();
    (prepared, said)
}

// SIM COMMAND
fn skreff(build: &Path, slew: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_skreff"))
        .arg("--build")
        .arg(build)
        .args(["sim", "inv_1", "--arc", "A:Y", "--slew", slew, "--load", "12f", "--csv"])
        .current_dir(root())
        .output()
        .unwrap()
}

#[test]
fn sim_from_empty_build_prints_csv() {
    let build = scratch_dir("cells_sim");
    let output = skreff(&build, "40p");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{}\n{stderr}", output.status);

    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines[0], "cell,pin,output,input_edge,output_edge,side_state,slew_ps,load_ff,delay_ps,out_slew_ps");
    assert_eq!(lines.len(), 3, "{stdout}");
    let mut edges = Vec::new();
    for row in &lines[1..] {
        let fields: Vec<&str> = row.split(',').collect();
        assert_eq!(fields.len(), 10, "{row}");
        assert_eq!(&fields[..3], ["sky130_fd_sc_hd__inv_1", "A", "Y"], "{row}");
        assert_eq!((fields[6], fields[7]), ("40.000", "12.0000"), "{row}");
        let delay: f64 = fields[8].parse().unwrap();
        let slew: f64 = fields[9].parse().unwrap();
        assert!(delay > 0.0 && slew > 0.0, "{row}");
        edges.push((fields[3], fields[4]));
    }
    assert_eq!(edges, vec![("rise", "fall"), ("fall", "rise")]);

    assert!(stderr.contains("extracted sky130_fd_sc_hd__inv_1"), "{stderr}");
    assert!(stderr.contains("swept "), "{stderr}");

    // a zero slew is an ideal step; a negative one is refused with an error, not a crash
    let step = skreff(&build, "0p");
    let stdout = String::from_utf8_lossy(&step.stdout);
    assert!(step.status.success(), "{}", String::from_utf8_lossy(&step.stderr));
    let step_delays: Vec<f64> = stdout.lines().skip(1).map(|row| row.split(',').nth(8).unwrap().parse().unwrap()).collect();
    assert_eq!(step_delays.len(), 2, "{stdout}");
    assert!(step_delays.iter().all(|&d| d > 0.0), "{stdout}");
    let negative = skreff(&build, "-1p");
    let stderr = String::from_utf8_lossy(&negative.stderr);
    assert_eq!(negative.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("negative"), "{stderr}");
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn sim_refuses_slew_without_unit() {
    let build = scratch_dir("cells_bad_slew");
    for slew in ["40", "40x"] {
        let output = skreff(&build, slew);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "--slew {slew} passed");
        assert!(stderr.contains(&format!("time '{slew}'")), "--slew {slew}: {stderr}");
    }
    assert!(!build.join("tables").exists());
    std::fs::remove_dir_all(&build).unwrap();
}

// FUNCTIONS
#[test]
fn dc_truth_gives_kit_functions() {
    let build = scratch_dir("cells_truth");
    let session = session(&build);

    // one sweep for every cell
    let mut devices = Vec::new();
    for cell in HD_CELLS {
        let (subckt, _) = netlist::ensure_netlist(&session.kit, Lib::Hd, cell, &session.paths.netlists(Lib::Hd)).unwrap();
        for key in subckt.device_keys() {
            if !devices.contains(&key) {
                devices.push(key);
            }
        }
    }
    let written = session.sweep(&devices).unwrap();
    assert_eq!(written.len(), devices.len());

    let kit_path = session.kit.header_liberty(Lib::Hd);
    let kit_text = session.kit.read(&kit_path).unwrap();
    for cell in HD_CELLS {
        let (prepared, said) = prepare(&session, cell);
        assert!(said.iter().all(|line| !line.starts_with("swept")), "{cell}: {said:?}");
        assert_eq!(prepared.outputs, vec!["Y".to_string()], "{cell}");
        for output in &prepared.outputs {
            let truth = prepared.truth(output).unwrap();
            let ours = truth_table_of(&parse_function(&truth.function()).unwrap(), &truth.inputs).unwrap();
            let kit_function =
                liberty::read_function(&kit_text, &kit_path.display().to_string(), &Lib::Hd.full_cell(cell), output).unwrap();
            let theirs = truth_table_of(&parse_function(&kit_function).unwrap(), &truth.inputs).unwrap();
            assert_eq!(ours.rows, theirs.rows, "{cell} {output}: ours {}, kit {kit_function}", truth.function());
            assert_eq!(truth.rows, theirs.rows, "{cell} {output}");
        }
    }
    std::fs::remove_dir_all(&build).unwrap();
}

// WORST CASES
fn point(side_state: usize, delay: f64) -> ArcPoint {
    ArcPoint { side_state, input_edge: Edge::Rise, output_edge: Edge::Fall, timing: Timing { delay, slew: 1e-11 }, input_capacitance: 2e-15, max_excess: 0.0, work: Default::default() }
}

#[test]
fn slowest_in_both_orders() {
    let (fast, slow) = (point(1, 20e-12), point(2, 21e-12));
    assert_eq!(characterise::slowest(Some(fast), slow), slow);
    assert_eq!(characterise::slowest(Some(slow), fast), slow);
    assert_eq!(characterise::slowest(None, fast), fast);

    // a tie keeps the first
    let twin = point(3, 20e-12);
    assert_eq!(characterise::slowest(Some(fast), twin).side_state, 1);
    assert_eq!(characterise::slowest(Some(twin), fast).side_state, 3);
}

#[test]
fn load_search_on_known_slews() {
    let linear = |load: f64| -> anyhow::Result<f64> { Ok(20e-12 + 1e4 * load) };
    let load = characterise::solve_load(&linear, 1.5e-9).unwrap();
    assert!((load - 148e-15).abs() < 1e-3 * 148e-15, "{load:e}");

    let bent = |load: f64| -> anyhow::Result<f64> { Ok(20e-12 + 6e3 * load + 2e16 * load * load) };
    let load = characterise::solve_load(&bent, 1.5e-9).unwrap();
    assert!((bent(load).unwrap() - 1.5e-9).abs() < 1e-3 * 1.5e-9, "{load:e}");

    let flat = |_: f64| -> anyhow::Result<f64> { Ok(1e-10) };
    let error = characterise::solve_load(&flat, 1.5e-9).unwrap_err().to_string();
    assert!(error.contains("does not change with load"), "{error}");

    let falling = |load: f64| -> anyhow::Result<f64> { Ok(1e-9 - 1e3 * load) };
    let error = characterise::solve_load(&falling, 1.5e-9).unwrap_err().to_string();
    assert!(error.contains("no load up to 1 nF"), "{error}");
}

// INV_1 AGAINST HAND AND NGSPICE
#[test]
fn inv_1_max_capacitance_against_ngspice() {
    let build = scratch_dir("cells_max_cap");
    let session = session(&build);
    let (prepared, _) = prepare(&session, "inv_1");
    let load = characterise::max_capacitance(&prepared, "Y").unwrap();
    assert!(load > 20e-15 && load < 1e-12, "{load:e} F");

    // deck
    let netlist = session.paths.netlists(Lib::Hd).join("sky130_fd_sc_hd__inv_1.spice");
    let ports = netlist::read_normalised(&netlist).unwrap().ports.join(" ");
    let deck = format!(
        "* inv_1 at its max_capacitance\n\
         .lib \"{models}\" tt\n\
         .include \"{netlist}\"\n\
         .temp 27\n\
         .option reltol=1e-4\n\
         vpwr VPWR 0 1.8\n\
         vpb VPB 0 1.8\n\
         vgnd VGND 0 0\n\
         vnb VNB 0 0\n\
         va A 0 pwl(0 0 0.1n 0 2.6n 1.8 30n 1.8 32.5n 0)\n\
         x1 {ports} sky130_fd_sc_hd__inv_1\n\
         cy Y 0 {load:e}\n\
         .control\n\
         tran 2p 60n\n\
         meas tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1\n\
         meas tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1\n\
         quit\n\
         .endc\n\
         .end\n",
        models = session.kit.model_lib().display(),
        netlist = netlist.display(),
    );
    let folder = build.join("runs").join("max_cap");
    std::fs::create_dir_all(&folder).unwrap();
    let log = sweep::run_ngspice(&folder, &deck).unwrap();
    sweep::check_temperatures(&log, &[27.0]).unwrap();

    // 20-80% time of the input ramp is 1.5 ns
    let fall = measured(&log, "fall_slew");
    let rise = measured(&log, "rise_slew");
    let worst = fall.max(rise);
    assert!(
        (worst - 1.5e-9).abs() < 0.03 * 1.5e-9,
        "load {:.2} fF: ngspice slews {:.4} ns fall, {:.4} ns rise",
        load * 1e15,
        fall * 1e9,
        rise * 1e9
    );
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn inv_1_pin_capacitance_by_hand() {
    let build = scratch_dir("cells_pin_cap");
    let session = session(&build);
    let (prepared, _) = prepare(&session, "inv_1");
    let vdd = prepared.vdd;
    let nfet = &prepared.tables["nfet_01v8_w0.65_l0.15"];
    let pfet = &prepared.tables["pfet_01v8_hvt_w1.00_l0.15"];

    // nfet, source at VGND
    let n_low = nfet.sample(0.0, vdd, 0.0).unwrap().qg.value;
    let n_high = nfet.sample(vdd, 0.0, 0.0).unwrap().qg.value;

    // pfet mirrored with its source at VPWR, so A sees minus the table's gate charge
    let p_low = -pfet.sample(vdd, 0.0, 0.0).unwrap().qg.value;
    let p_high = -pfet.sample(0.0, vdd, 0.0).unwrap().qg.value;

    let by_hand = ((n_high - n_low) + (p_high - p_low)) / vdd;
    let computed = prepared.pin_capacitance("A").unwrap();
    assert!(
        (computed - by_hand).abs() < 0.1 * by_hand,
        "pin_capacitance {:.4} fF, from the table charges in this test {:.4} fF",
        computed * 1e15,
        by_hand * 1e15
    );

    // the kit's own figure guards against a factor of two in the tables
    let kit_path = session.kit.header_liberty(Lib::Hd);
    let kit_text = session.kit.read(&kit_path).unwrap();
    let kit_value =
        liberty::read_capacitance(&kit_text, &kit_path.display().to_string(), "sky130_fd_sc_hd__inv_1", "A").unwrap() * 1e-12;
    let ratio = computed / kit_value;
    assert!(ratio > 0.5 && ratio < 2.0, "{:.4} fF against the kit's {:.4} fF", computed * 1e15, kit_value * 1e15);
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn inv_1_delay_matched_capacitance_lies_below_the_slow_swing_and_is_the_largest_state() {
    let build = scratch_dir("cells_matched_cap");
    let session = session(&build);
    let driver = session.prepare_for_library("inv_1", &mut |_| {}).unwrap();
    let nand = session.prepare_for_library("nand2_2", &mut |_| {}).unwrap();
    let slow = driver.pin_capacitance("A").unwrap();
    let (rise, fall) = matched::matched(&driver, &driver, "A").unwrap();
    // a fast edge draws part of the gate's charge after the driver's delay threshold
    for value in [rise, fall] {
        assert!(value > 0.6 * slow && value < 1.05 * slow, "{:.4} fF against the slow swing's {:.4} fF", value * 1e15, slow * 1e15);
    }
    assert_eq!(rise, matched::matched_at(&driver, &driver, "A", 0, Edge::Rise).unwrap());
    // eight times inv_1's capacitance is eight copies of inv_1 and four of nand2_2
    assert_eq!(matched::copies(&driver, &driver, "A").unwrap(), 8);
    assert_eq!(matched::copies(&driver, &nand, "A").unwrap(), 4);
    // nand2_2 A has one sensitising state (B=1); its figure is that state's
    let state = nand.pin_states("A").unwrap();
    assert_eq!(state.len(), 1);
    let (nand_rise, _) = matched::matched(&driver, &nand, "A").unwrap();
    assert_eq!(nand_rise, matched::matched_at(&driver, &nand, "A", state[0], Edge::Rise).unwrap());
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn prepare_without_kit_fails() {
    let build = scratch_dir("cells_nokit");
    let paths = Paths::new(root(), build.clone());
    let kit = Kit { pdk_root: build.join("nokit") };
    let error = match Session::new(kit, Lib::Hd, Corner::parse(CORNER).unwrap(), paths) {
        Ok(_) => panic!("session without a kit"),
        Err(error) => format!("{error:#}"),
    };
    assert!(error.contains("is missing"), "{error}");
    std::fs::remove_dir_all(&build).unwrap();
}
