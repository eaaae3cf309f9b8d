mod common;

use std::path::Path;

use skreff::cell::corner::Corner;
use skreff::cell::kit::{Kit, Lib};
use skreff::cell::netlist::{self, Subckt};
use skreff::solver::characterise::{Paths, Prepared, Session};
use skreff::solver::measure::Edge;
use skreff::tables::sweep;
use common::{measured, root, scratch_dir};

const CORNER: &str = "tt_027C_1v80";

fn session(build: &Path) -> Session {
    let paths = Paths::new(root(), build.to_path_buf());
    Session::new(Kit::from_env(), Lib::Hdll, Corner::parse(CORNER).unwrap(), paths).unwrap()
}

fn prepare(session: &Session, cell: &str) -> Prepared {
    session.prepare(cell, &mut |_| {}).unwrap()
}

/// The cell with each m=2 device written out as two parallel devices of m=1.
fn written_out(cell: &Subckt) -> Subckt {
    let mut text = String::new();
    for line in netlist::to_spice(cell).lines() {
        if line.contains(" m=2") {
            let single = line.replace(" m=2", "");
            let (name, rest) = single.split_once(' ').unwrap();
            text.push_str(&format!("{name}a {rest}\n{name}b {rest}\n"));
        } else {
            text.push_str(line);
            text.push('\n');
        }
    }
    let mut cells = netlist::parse_library(&text, "written out").unwrap();
    cells.remove(0)
}

// MULTIPLIER
#[test]
fn m_two_equals_two_parallel_devices() {
    let build = scratch_dir("hdll_multiplier");
    let session = session(&build);
    let cell = prepare(&session, "nand2_2");
    assert!(cell.cell.devices.iter().all(|d| d.m == 2.0), "hdll nand2_2 is drawn with m=2");

    let split = written_out(&cell.cell);
    assert_eq!(split.devices.len(), 2 * cell.cell.devices.len());
    assert!(split.devices.iter().all(|d| d.m == 1.0));
    let twin = Prepared::new(split, cell.tables.clone(), cell.vdd, cell.thresholds.clone()).unwrap();

    for (pin, edge) in [("A", Edge::Rise), ("B", Edge::Fall)] {
        let state = cell.side_states(pin, "Y").unwrap()[0];
        let multiplied = cell.simulate(pin, "Y", edge, state, 100e-12, 10e-15).unwrap().timing;
        let parallel = twin.simulate(pin, "Y", edge, state, 100e-12, 10e-15).unwrap().timing;
        for (what, a, b) in [("delay", multiplied.delay, parallel.delay), ("slew", multiplied.slew, parallel.slew)] {
            eprintln!("{pin} {} {what}: {:.4} ps with m=2, {:.4} ps written out", edge.name(), a * 1e12, b * 1e12);
            assert!((a - b).abs() <= 1e-3 * b.abs(), "{pin} {}: {what} {:.4} ps with m=2, {:.4} ps written out", edge.name(), a * 1e12, b * 1e12);
        }
    }
    std::fs::remove_dir_all(&build).unwrap();
}

// DERATE AGAINST A DEDICATED DECK
#[test]
fn hdll_inv_1_against_its_own_ngspice_deck() {
    let build = scratch_dir("hdll_deck");
    let session = session(&build);
    let cell = prepare(&session, "inv_1");
    assert_eq!(cell.thresholds.derate, 0.75);

    // index 400 ps: a 300 ps 20-80% edge, a 500 ps full ramp
    let index = 400e-12;
    let load = 5e-15;
    let point = cell.simulate("A", "Y", Edge::Rise, 0, index, load).unwrap();

    let netlist = session.paths.netlists(Lib::Hdll).join("sky130_fd_sc_hdll__inv_1.spice");
    let ports = netlist::read_normalised(&netlist).unwrap().ports.join(" ");
    let deck = format!(
        "* hdll inv_1, one rising input edge\n\
         .lib \"{models}\" tt\n\
         .include \"{netlist}\"\n\
         .temp 27\n\
         .option reltol=1e-4\n\
         vpwr VPWR 0 1.8\n\
         vpb VPB 0 1.8\n\
         vgnd VGND 0 0\n\
         vnb VNB 0 0\n\
         va A 0 pwl(0 0 0.1n 0 0.6n 1.8)\n\
         x1 {ports} sky130_fd_sc_hdll__inv_1\n\
         cy Y 0 {load:e}\n\
         .control\n\
         tran 0.5p 3n\n\
         meas tran input_slew trig v(a) val=0.36 rise=1 targ v(a) val=1.44 rise=1\n\
         meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n\
         meas tran output_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1\n\
         quit\n\
         .endc\n\
         .end\n",
        models = session.kit.model_lib().display(),
        netlist = netlist.display(),
    );
    let folder = build.join("runs").join("deck");
    std::fs::create_dir_all(&folder).unwrap();
    let log = sweep::run_ngspice(&folder, &deck).unwrap();
    sweep::check_temperatures(&log, &[27.0]).unwrap();

    // the deck's own edge is index 400 ps by the derate
    let input = measured(&log, "input_slew");
    assert!((input - 300e-12).abs() < 1e-13, "input 20-80% time {:.2} ps", input * 1e12);

    // once, not twice and not never: a factor of 0.75 is far outside 2%
    let delay = measured(&log, "delay");
    let slew = measured(&log, "output_slew") / 0.75;
    eprintln!(
        "hdll inv_1 A rise, index 400 ps, 5 fF: delay {:.3} ps against {:.3} ps, slew {:.3} ps against {:.3} ps",
        point.timing.delay * 1e12,
        delay * 1e12,
        point.timing.slew * 1e12,
        slew * 1e12
    );
    assert!((point.timing.delay - delay).abs() < 0.02 * delay, "delay {:.3} ps, ngspice {:.3} ps", point.timing.delay * 1e12, delay * 1e12);
    assert!((point.timing.slew - slew).abs() < 0.02 * slew, "slew {:.3} ps, ngspice 20-80% / 0.75 {:.3} ps", point.timing.slew * 1e12, slew * 1e12);
    std::fs::remove_dir_all(&build).unwrap();
}

/// A step that ended 1.5 attoseconds short of the input ramp's end left the next steps so
/// short that the charge residual fell below f64's rounding, and Newton stopped at the 1 pA
/// bound (ss_n40C_1v60, B rising at index slew 16.5253 ps into 44.5506 fF).
#[test]
fn no_sliver_step_before_the_end_of_the_ramp() {
    let build = scratch_dir("sliver");
    let paths = Paths::new(root(), build.clone());
    let session = Session::new(Kit::from_env(), Lib::Hdll, Corner::parse("ss_n40C_1v60").unwrap(), paths).unwrap();
    let nand = prepare(&session, "nand2_2");
    let point = nand.simulate("B", "Y", Edge::Rise, 0b01, 16.5253e-12, 44.550595458953145e-15).unwrap();
    assert!(point.timing.delay > 150e-12 && point.timing.delay < 250e-12, "{point:?}");
    std::fs::remove_dir_all(&build).ok();
}
