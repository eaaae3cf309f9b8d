use skreff::checks::matched::{MatchedCase, interpolate, largest, parse_log, reference};
use skreff::checks::paths::{DECK_CELLS, deck_groups};
use skreff::solver::matched::secant;
use skreff::solver::measure::Edge;

// THE SOLVER'S SECANT
#[test]
fn secant_finds_the_capacitor_of_a_straight_delay_line() {
    // 20 ps + 5 ps/fF: 45 ps is 5 fF, whatever the first guess
    let delay = |c: f64| Ok(20e-12 + 5e-12 * c * 1e15);
    for first in [2e-15, 5e-15, 9e-15] {
        let c = secant(&delay, 45e-12, first).unwrap();
        assert!((c - 5e-15).abs() < 1e-20, "{c:e} from {first:e}");
    }
}

#[test]
fn secant_follows_a_bent_delay_line_to_the_tolerance() {
    // 30 ps · sqrt(c / 1 fF): 60 ps is 4 fF
    let delay = |c: f64| Ok(30e-12 * (c * 1e15).sqrt());
    let c = secant(&delay, 60e-12, 7e-15).unwrap();
    assert!((c - 4e-15).abs() < 1e-4 * 4e-15, "{c:e}");
}

#[test]
fn secant_fails_on_a_flat_or_failing_delay_or_a_bad_start() {
    assert!(secant(&|_| Ok(40e-12), 45e-12, 5e-15).is_err(), "a delay that does not move");
    assert!(secant(&|_| anyhow::bail!("the transient failed"), 45e-12, 5e-15).is_err());
    // a delay that falls with the capacitor sends the capacitor below zero
    assert!(secant(&|c: f64| Ok(50e-12 - 5e-12 * c * 1e15), 60e-12, 5e-15).is_err());
    for first in [0.0, -1e-15, f64::NAN] {
        assert!(secant(&|c: f64| Ok(c * 1e4), 45e-12, first).is_err(), "{first}");
    }
    assert!(secant(&|c: f64| Ok(c * 1e4), f64::NAN, 5e-15).is_err());
}

// NGSPICE'S INTERPOLATION
#[test]
fn interpolation_by_hand_inside_and_outside_the_two_capacitors() {
    // 3.6 fF: 40 ps, 4.4 fF: 44 ps; 42 ps is 4.0 fF, 45 ps is 4.6 fF
    let c = interpolate(3.6e-15, 40e-12, 4.4e-15, 44e-12, 42e-12).unwrap();
    assert!((c - 4.0e-15).abs() < 1e-24, "{c:e}");
    let c = interpolate(3.6e-15, 40e-12, 4.4e-15, 44e-12, 45e-12).unwrap();
    assert!((c - 4.6e-15).abs() < 1e-24, "{c:e}");
}

#[test]
fn interpolation_of_swapped_falling_or_garbled_figures_fails() {
    assert!(interpolate(4.4e-15, 44e-12, 3.6e-15, 40e-12, 42e-12).is_err(), "capacitors swapped");
    assert!(interpolate(3.6e-15, 44e-12, 4.4e-15, 40e-12, 42e-12).is_err(), "delay falls with the capacitor");
    assert!(interpolate(3.6e-15, 40e-12, 4.4e-15, 44e-12, f64::NAN).is_err());
    assert!(interpolate(3.6e-15, 40e-12, 4.4e-15, 44e-12, 1e-12).is_err(), "no positive capacitor gives 1 ps");
}

fn case(side_state: usize, written: f64, reference: Option<f64>) -> MatchedCase {
    MatchedCase { cell: "sky130_fd_sc_hd__a21oi_1".into(), pin: "B1".into(), side_state, side: String::new(), edge: Edge::Rise, copies: 4, solver_delay: 50e-12, written, reference }
}

#[test]
fn reference_of_one_copy_from_the_three_delays() {
    // written 2 fF: the capacitors are 7.2 and 8.8 fF for four copies; the real pins sit halfway
    let figure = reference(&case(0, 2e-15, None), &[42e-12, 40e-12, 44e-12]).unwrap();
    assert!((figure - 2e-15).abs() < 1e-24, "{figure:e}");
    assert!(reference(&case(0, 2e-15, None), &[42e-12, 40e-12]).is_err());
    // one copy: the capacitors are 1.8 and 2.2 fF
    let single = MatchedCase { copies: 1, ..case(0, 2e-15, None) };
    let figure = reference(&single, &[42e-12, 40e-12, 44e-12]).unwrap();
    assert!((figure - 2e-15).abs() < 1e-24, "{figure:e}");
    let figure = reference(&single, &[41e-12, 40e-12, 44e-12]).unwrap();
    assert!((figure - 1.9e-15).abs() < 1e-24, "{figure:e}");
}

#[test]
fn largest_state_in_both_orders_and_a_missing_figure_fails() {
    let small = case(0, 2e-15, Some(1.9e-15));
    let large = case(1, 2e-15, Some(2.1e-15));
    assert_eq!(largest(&[&small, &large]).unwrap(), 2.1e-15);
    assert_eq!(largest(&[&large, &small]).unwrap(), 2.1e-15);
    assert!(largest(&[&small, &case(2, 2e-15, None)]).is_err());
    assert!(largest(&[]).is_err());
}

#[test]
fn the_log_needs_all_three_delays_of_every_case() {
    let full = "MATCHREAL 0 4.2e-11\nMATCHLOW 0 4.0e-11\nMATCHHIGH 0 4.4e-11\nMATCHREAL 1 5e-11\nMATCHLOW 1 4.9e-11\nMATCHHIGH 1 5.2e-11\n";
    let delays = parse_log(full, 2).unwrap();
    assert_eq!(delays[0], vec![4.2e-11, 4.0e-11, 4.4e-11]);
    assert_eq!(delays[1], vec![5e-11, 4.9e-11, 5.2e-11]);
    assert!(parse_log(&full.replace("MATCHHIGH 1 5.2e-11\n", ""), 2).is_err(), "a delay missing");
    assert!(parse_log(&full.replace("5.2e-11", "soon"), 2).is_err(), "a garbled delay");
}

// PATH DECKS
#[test]
fn chains_fill_a_deck_up_to_its_cells_and_a_large_chain_stands_alone() {
    let half = DECK_CELLS / 2;
    assert_eq!(deck_groups(&[half, half, 1]), vec![vec![0, 1], vec![2]], "one cell past the limit starts a deck");
    assert_eq!(deck_groups(&[half, half - 1, 1]), vec![vec![0, 1, 2]], "exactly the limit");
    assert_eq!(deck_groups(&[3, DECK_CELLS + 5, 3]), vec![vec![0], vec![1], vec![2]]);
    assert_eq!(deck_groups(&[]), Vec::<Vec<usize>>::new());
}
