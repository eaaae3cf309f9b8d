mod common;

use std::fmt::Write as _;

use nalgebra::DVector;
use skreff::cell::corner::Corner;
use skreff::cell::kit::{Kit, Lib};
use skreff::cell::netlist::{Flavour, Polarity};
use skreff::checks::verify;
use skreff::solver::characterise::{Paths, Session};
use skreff::solver::{Circuit, Junctions, Waveform};
use skreff::tables::sweep;
use common::{root, scratch_dir};

const OUTPUT_TEMPLATE: &str = "decks/output_capacitance.sp";
const FREQUENCY: f64 = 1e6;
const STEPS: usize = 18;

fn extracted_session(build: &std::path::Path, lib: Lib, corner: &str) -> Session {
    let paths = Paths::new(root(), build.to_path_buf()).with_flavour(Flavour::Extracted);
    Session::new(Kit::from_env(), lib, Corner::parse(corner).unwrap(), paths).unwrap()
}

/// Charge on Y with A held low and Y forced to `level`, from the solver's DC point.
fn solver_output_charge(session: &Session, prepared: &skreff::solver::characterise::Prepared, level: f64) -> f64 {
    let drive = [("A".to_string(), Waveform::Dc(0.0)), ("Y".to_string(), Waveform::Dc(level))];
    let circuit = Circuit::new(&prepared.cell, &prepared.tables, session.corner.vdd, &drive, &[]).unwrap();
    let x = if circuit.unknowns.is_empty() { DVector::zeros(0) } else { circuit.operating_point(0.0, &vec![level; circuit.unknowns.len()]).unwrap() };
    circuit.node_charge("Y", &x, 0.0).unwrap()
}

/// The second source of the extracted flavour's charges: inv_1's output capacitance at zero
/// load over a full swing of Y with A low, from the solver's charge tables, junction elements
/// and wiring against ngspice's small-signal capacitance of Y integrated over the same swing.
#[test]
fn extracted_inv_1_output_capacitance_against_ngspice() {
    let build = scratch_dir("output_capacitance");
    for lib in [Lib::Hd, Lib::Hdll] {
        let session = extracted_session(&build, lib, "tt_027C_1v80");
        let prepared = session.prepare("inv_1", &mut |_| {}).unwrap();
        let vdd = session.corner.vdd;
        let solver = (solver_output_charge(&session, &prepared, vdd) - solver_output_charge(&session, &prepared, 0.0)) / vdd;

        let netlist = std::fs::canonicalize(session.netlists().join(format!("{}.spice", prepared.cell.name))).unwrap();
        let includes = format!(".include \"{}\"\n", netlist.display());
        let instances = format!("va A 0 0\nvy Y 0 dc 0 ac 1\nx1 {} {}\n", prepared.cell.ports.join(" "), prepared.cell.name);
        let mut runs = String::new();
        for step in 0..=STEPS {
            let level = vdd * step as f64 / STEPS as f64;
            writeln!(runs, "alter vy dc={level}").unwrap();
            writeln!(runs, "ac lin 1 {FREQUENCY:e} {FREQUENCY:e}").unwrap();
            writeln!(runs, "let cap = -imag(i(vy)) / (2 * pi * {FREQUENCY:e})").unwrap();
            writeln!(runs, "echo OUTCAP {step} $&cap").unwrap();
        }
        let template = std::fs::read_to_string(root().join(OUTPUT_TEMPLATE)).unwrap();
        let deck = verify::fill_template(&template, &session, &includes, &instances, &runs);
        let folder = build.join(format!("ngspice_{}", lib.name()));
        std::fs::create_dir_all(&folder).unwrap();
        let log = sweep::run_ngspice(&folder, &deck).unwrap();
        let capacitances: Vec<f64> = verify::parse_tagged(&log, "OUTCAP", STEPS + 1, 1).unwrap().into_iter().map(|v| v[0]).collect();
        let step = vdd / STEPS as f64;
        let charge: f64 = capacitances.windows(2).map(|pair| 0.5 * step * (pair[0] + pair[1])).sum();
        let ngspice = charge / vdd;

        let error = (solver - ngspice).abs();
        eprintln!("{} extracted inv_1 output capacitance: solver {:.4} fF, ngspice {:.4} fF", lib.name(), solver * 1e15, ngspice * 1e15);
        assert!(error <= (0.03 * ngspice).max(0.1e-15), "{}: solver {solver:e} F against ngspice {ngspice:e} F", lib.name());
    }
    std::fs::remove_dir_all(&build).ok();
}

#[test]
fn a_device_turned_round_keeps_each_area_on_its_own_terminal() {
    let build = scratch_dir("turned");
    let session = extracted_session(&build, Lib::Hd, "tt_027C_1v80");
    let prepared = session.prepare("inv_1", &mut |_| {}).unwrap();
    let nfet = prepared.cell.devices.iter().find(|d| d.key.polarity() == Polarity::N).unwrap();
    let table = &prepared.tables[&nfet.key.id()];
    let junctions = Junctions { drain: (0.3, 0.0), source: (0.0, 0.0) };
    // gate low, so the channel is off and only the junctions differ
    for (drain, source) in [(1.2, 0.2), (0.2, 1.2)] {
        let v = [drain, 0.0, source, 0.0];
        let plain = skreff::solver::evaluate(table, Polarity::N, 1.0, v).unwrap();
        let drawn = skreff::solver::evaluate_with_junctions(table, Polarity::N, 1.0, &junctions, v).unwrap();
        let extra = |terminal: usize| drawn.charge[drawn.position[terminal]] - plain.charge[plain.position[terminal]];
        let want = 0.3 * table.geometry.area_charge.sample(drain).0;
        assert!((extra(0) - want).abs() < 1e-6 * want.abs(), "drain at {drain} V: {:e} C against {want:e} C", extra(0));
        assert!(extra(2).abs() < 1e-24, "source at {source} V: {:e} C", extra(2));
        assert!((extra(3) + want).abs() < 1e-6 * want.abs(), "bulk takes the opposite charge");
    }
    std::fs::remove_dir_all(&build).ok();
}

#[test]
fn sidewall_of_an_instance_at_and_just_past_its_width() {
    let text = |pd: &str| format!(".subckt one D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 as=0.2 pd={pd} ps=1.65\n.ends\n");
    let device = |pd: &str| skreff::cell::netlist::parse_library(&text(pd), "case").unwrap().remove(0).devices.remove(0);
    let at = Junctions::of(&device("0.65")).unwrap();
    assert_eq!(at.drain, (0.1, 0.0));
    assert!((at.source.1 - 1.0).abs() < 1e-12 && at.source.0 == 0.2);
    let past = Junctions::of(&device("0.66")).unwrap();
    assert!((past.drain.1 - 0.01).abs() < 1e-12, "{past:?}");
    let short = Junctions::of(&device("0.5")).unwrap();
    assert_eq!(short.drain.1, 0.0);
    let plain = skreff::cell::netlist::parse_library(".subckt one D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n", "case").unwrap().remove(0).devices.remove(0);
    assert!(Junctions::of(&plain).is_none());
}
