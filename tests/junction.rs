mod common;

use std::path::Path;
use std::sync::OnceLock;

use skreff::cell::kit::Kit;
use skreff::cell::netlist::DeviceKey;
use skreff::tables::sweep::{self, Job, SweepRequest};
use skreff::tables::table::{self, DeviceTable};
use common::{measured, root, scratch_dir};

const WIDTH: f64 = 0.65;

fn nfet() -> DeviceKey {
    DeviceKey { model: "sky130_fd_pr__nfet_01v8".to_string(), w: WIDTH, l: 0.15, nf: 1, sa: None, sb: None, sd: None }
}

/// The nfet's table at tt 27 C, swept once for every test of this file.
fn swept() -> &'static DeviceTable {
    static TABLE: OnceLock<DeviceTable> = OnceLock::new();
    TABLE.get_or_init(|| {
        let build = scratch_dir("junction_sweep");
        let kit = Kit::from_env();
        let (tables, run) = (build.join("tables"), build.join("runs").join("sweep"));
        let request = SweepRequest {
            root: Path::new(env!("CARGO_MANIFEST_DIR")),
            kit: &kit,
            process: "tt",
            jobs: vec![Job { temp: 27.0, devices: vec![nfet()] }],
            tables: &tables,
            run_folder: &run,
        };
        let written = sweep::sweep(&request).unwrap();
        assert_eq!(written.len(), 1);
        assert!(std::fs::metadata(&written[0]).unwrap().len() < table::MAX_FILE_BYTES);
        let table = table::load(&written[0]).unwrap();
        std::fs::remove_dir_all(&build).unwrap();
        table
    })
}

/// BSIM4's own drain capacitance and current of four instances of the nfet, read from ngspice
/// operating points at Vdb = 0.4, 0.9 and 1.2 V: none without geometry, area with
/// ad = 0.3 and pd = W, sidewall with pd = W + 2 and no area, both with ad = 0.2 and pd = 2.0.
fn operating_points() -> &'static String {
    static LOG: OnceLock<String> = OnceLock::new();
    LOG.get_or_init(|| {
        let kit = Kit::from_env();
        let template = std::fs::read_to_string(root().join("tests/cases/junction_op.sp")).unwrap();
        let deck = template.replace("{models}", &kit.model_lib().display().to_string());
        let folder = scratch_dir("junction_op");
        let log = sweep::run_ngspice(&folder, &deck).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        log
    })
}

fn point(quantity: &str, instance: &str, bias: &str) -> f64 {
    measured(operating_points(), &format!("{quantity}_{instance}_{bias} "))
}

fn within(got: f64, want: f64, share: f64, what: &str) {
    eprintln!("{what}: {got:.5e}, against {want:.5e}");
    assert!((got - want).abs() <= share * want.abs(), "{what}: {got:.4e}, against {want:.4e} within {:.0}%", 100.0 * share);
}

// MEASURED FIGURES
/// The figures measured on BSIM4 before the design, at Vdb = 0.9 V, to 3%. They are given to
/// three digits, and the curves' slopes meet BSIM4's own capacitance to 0.1%.
#[test]
fn sweep_reproduces_the_measured_junction_figures() {
    let table = swept();
    let no_geometry = point("c", "none", "09");
    within(no_geometry, 0.911e-16, 0.03, "no geometry");

    let area = table.geometry.terms(0.1, 0.0, 0.9);
    within(area.d_charge, 0.947e-16, 0.03, "0.1 um^2 of area");

    // PD = 1.0 um is 0.35 um of sidewall beyond W, and PD = 0.5 um none
    let sidewall = |perimeter: f64| f64::max(perimeter - WIDTH, 0.0);
    within(table.geometry.terms(0.0, sidewall(1.0), 0.9).d_charge, 0.128e-16, 0.03, "PD = 1.0 um");
    assert_eq!(table.geometry.terms(0.0, sidewall(0.5), 0.9).d_charge, 0.0);

    let both = no_geometry + table.geometry.terms(0.2, sidewall(2.0), 0.9).d_charge;
    within(both, 3.298e-16, 0.03, "ad = 0.2, pd = 2.0 against the measured sum");
    within(both, point("c", "both", "09"), 0.01, "ad = 0.2, pd = 2.0 against its own instance");
}

// SECOND SOURCE
/// The charge that 0.3 um^2 of area and 2 um of sidewall take from 0.4 V to 1.2 V, by hand:
/// the difference of BSIM4's capacitance with and without the geometry at both ends,
/// integrated by the trapezoid rule. The area capacitance is convex, so the trapezoid reads
/// about 1.5% high, and the sidewall's is nearly flat. The 5% bound passes that and fails a
/// factor of 2 either way; a swap of area and sidewall is off by more than a factor of 20.
#[test]
fn junction_charge_by_hand_from_operating_points() {
    let table = swept();
    let span = 1.2 - 0.4;
    let by_hand = |instance: &str| {
        let low = point("c", instance, "04") - point("c", "none", "04");
        let high = point("c", instance, "12") - point("c", "none", "12");
        0.5 * (low + high) * span
    };
    let from_table = |area: f64, sidewall: f64| table.geometry.terms(area, sidewall, 1.2).charge - table.geometry.terms(area, sidewall, 0.4).charge;

    within(from_table(0.3, 0.0), by_hand("area"), 0.05, "area charge, 0.3 um^2");
    within(from_table(0.0, 2.0), by_hand("sidewall"), 0.05, "sidewall charge, 2 um");
}

/// The junction currents are whole currents. BSIM4 gives the instance without geometry its
/// default saturation current of 1e-14 A, which the table's junction curve holds, and the
/// instances with geometry their own. In ngspice's figures gmin adds 1e-18 S, 0.2% of the
/// area's current at 1.2 V.
#[test]
fn junction_current_of_an_instance_with_geometry_from_operating_points() {
    let table = swept();
    for (bias, voltage) in [("04", 0.4), ("12", 1.2)] {
        within(table.geometry.terms(0.3, 0.0, voltage).current, -point("i", "area", bias), 0.01, &format!("area current at {voltage} V"));
        within(table.geometry.terms(0.0, 2.0, voltage).current, -point("i", "sidewall", bias), 0.01, &format!("sidewall current at {voltage} V"));
        within(table.junction.sample(voltage).0, -point("i", "none", bias), 0.01, &format!("current without geometry at {voltage} V"));
        within(table.junction.sample(voltage).0, 1e-14, 0.01, &format!("BSIM4's default at {voltage} V"));
    }
}
