mod common;

use std::path::PathBuf;

use skreff::cell::corner::Corner;
use skreff::cell::kit::{Kit, Lib};
use skreff::solver::MAX_EXCESS;
use skreff::solver::characterise::{Paths, Prepared, Session};
use skreff::solver::measure::Edge;
use common::{root, scratch_dir};

const CELLS: [&str; 6] = ["inv_1", "nand2_2", "inv_4", "nor3_1", "a21oi_1", "o21ai_1"];

/// The six cells of both libraries at one corner.
fn prepared(corner: &str, build: &PathBuf) -> Vec<Prepared> {
    let mut cells = Vec::new();
    for lib in [Lib::Hd, Lib::Hdll] {
        let paths = Paths::new(root(), build.clone());
        let session = Session::new(Kit::from_env(), lib, Corner::parse(corner).unwrap(), paths).unwrap();
        cells.extend(CELLS.iter().map(|cell| session.prepare(cell, &mut |_| {}).unwrap()));
    }
    cells
}

/// Largest excess past the grid over the DC states of every sensitising side state.
fn dc_excess(cell: &Prepared) -> Vec<(String, f64)> {
    let mut found = Vec::new();
    for output in &cell.outputs {
        for pin in &cell.inputs {
            let bit = cell.pin_bit(pin).unwrap();
            for state in cell.side_states(pin, output).unwrap() {
                for vector in [state & !(1 << bit), state | (1 << bit)] {
                    let (circuit, x) = cell.dc(vector).unwrap();
                    found.push((format!("{} {pin}->{output} inputs {vector:b}", cell.cell.name), circuit.excess(&x, 0.0).unwrap()));
                }
            }
        }
    }
    found
}

// DESIGN REVIEW, FINDING 1
#[test]
fn dc_start_lies_inside_the_grid_at_ff_and_ss() {
    let build = scratch_dir("corners_dc");
    for corner in ["ff_100C_1v95", "ss_n40C_1v44"] {
        for cell in prepared(corner, &build) {
            for (what, excess) in dc_excess(&cell) {
                assert!(excess == 0.0, "{corner}: {what} starts {excess:.3} V past the grid");
            }
        }
    }
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn fastest_point_at_ff_stays_within_the_excess_limit() {
    let build = scratch_dir("corners_fast");
    let mut worst: (f64, String) = (0.0, String::new());
    for cell in prepared("ff_100C_1v95", &build) {
        for output in &cell.outputs {
            for pin in &cell.inputs {
                for state in cell.side_states(pin, output).unwrap() {
                    for edge in [Edge::Rise, Edge::Fall] {
                        let point = cell.simulate(pin, output, edge, state, 10e-12, 0.5e-15).unwrap();
                        if point.max_excess > worst.0 {
                            worst = (point.max_excess, format!("{} {pin}->{output} {} state {state:b}", cell.cell.name, edge.name()));
                        }
                    }
                }
            }
        }
    }
    assert!(worst.0 <= MAX_EXCESS, "{} goes {:.3} V past the grid", worst.1, worst.0);
    eprintln!("fastest point at ff_100C_1v95: largest excess {:.3} V ({})", worst.0, worst.1);
    std::fs::remove_dir_all(&build).unwrap();
}
