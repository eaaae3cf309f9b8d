use skreff::cell::logic::{Sense, TruthTable, parse_function, truth_table_of};

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|name| name.to_string()).collect()
}

fn table(inputs: &[&str], output: impl Fn(&[bool]) -> bool) -> TruthTable {
    let rows = (0..1usize << inputs.len())
        .map(|v| {
            let bits: Vec<bool> = (0..inputs.len()).map(|bit| v >> bit & 1 == 1).collect();
            output(&bits)
        })
        .collect();
    TruthTable::new(names(inputs), rows).unwrap()
}

fn inv() -> TruthTable {
    table(&["A"], |x| !x[0])
}

fn nand2() -> TruthTable {
    table(&["A", "B"], |x| !(x[0] && x[1]))
}

fn nor3() -> TruthTable {
    table(&["A", "B", "C"], |x| !(x[0] || x[1] || x[2]))
}

fn a21oi() -> TruthTable {
    table(&["A1", "A2", "B1"], |x| !((x[0] && x[1]) || x[2]))
}

fn o21ai() -> TruthTable {
    table(&["A1", "A2", "B1"], |x| !((x[0] || x[1]) && x[2]))
}

fn round_trip(truth: &TruthTable) -> TruthTable {
    let expr = parse_function(&truth.function()).unwrap();
    truth_table_of(&expr, &truth.inputs).unwrap()
}

fn literal_count(function: &str) -> usize {
    function.matches(|c: char| c.is_ascii_uppercase()).count()
}

// FUNCTIONS
#[test]
fn kit_cells_give_kit_functions() {
    assert_eq!(inv().function(), "(!A)");
    assert_eq!(nand2().function(), "(!A) | (!B)");
    assert_eq!(nor3().function(), "(!A&!B&!C)");
    assert_eq!(a21oi().function(), "(!A1&!B1) | (!A2&!B1)");
    assert_eq!(o21ai().function(), "(!A1&!A2) | (!B1)");
}

#[test]
fn functions_round_trip() {
    for truth in [inv(), nand2(), nor3(), a21oi(), o21ai()] {
        assert_eq!(round_trip(&truth), truth, "{}", truth.function());
    }
}

#[test]
fn constant_outputs() {
    assert_eq!(table(&["A", "B"], |_| false).function(), "0");
    assert_eq!(table(&["A", "B"], |_| true).function(), "1");
    assert_eq!(TruthTable::new(Vec::new(), vec![true]).unwrap().function(), "1");
}

#[test]
fn cyclic_chart_takes_three_terms() {
    // minterms 0, 1, 2, 5, 6, 7 have six primes and no essential one
    let truth = table(&["A", "B", "C"], |x| {
        let v = x[0] as usize | (x[1] as usize) << 1 | (x[2] as usize) << 2;
        [0, 1, 2, 5, 6, 7].contains(&v)
    });
    let function = truth.function();
    assert_eq!(function.matches('|').count(), 2, "{function}");
    assert_eq!(literal_count(&function), 6, "{function}");
    assert_eq!(round_trip(&truth), truth);
}

#[test]
fn six_input_functions_round_trip() {
    let inputs = ["A", "B", "C", "D", "E", "F"];
    let mut state = 0x2545_f491_u64;
    for _ in 0..20 {
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        let pattern = state;
        let truth = table(&inputs, |x| {
            let v: usize = x.iter().enumerate().map(|(bit, &on)| (on as usize) << bit).sum();
            pattern >> v & 1 == 1
        });
        assert_eq!(round_trip(&truth), truth, "{}", truth.function());
    }
}

#[test]
fn majority_and_xor() {
    assert_eq!(
        table(&["A", "B", "C"], |x| (x[0] as u8 + x[1] as u8 + x[2] as u8) >= 2).function(),
        "(A&B) | (A&C) | (B&C)"
    );
    assert_eq!(table(&["A", "B"], |x| x[0] ^ x[1]).function(), "(!A&B) | (A&!B)");
}

// PARSER
#[test]
fn kit_strings_parse() {
    for (text, truth) in [
        ("(!A) | (!B)", nand2()),
        ("(!A1&!B1) | (!A2&!B1)", a21oi()),
        ("(!A1&!A2) | (!B1)", o21ai()),
    ] {
        let expr = parse_function(text).unwrap();
        assert_eq!(truth_table_of(&expr, &truth.inputs).unwrap(), truth, "{text}");
    }
}

#[test]
fn liberty_operators() {
    let inputs = names(&["A", "B", "C"]);
    let same = |left: &str, right: &str| {
        let a = truth_table_of(&parse_function(left).unwrap(), &inputs).unwrap();
        let b = truth_table_of(&parse_function(right).unwrap(), &inputs).unwrap();
        assert_eq!(a, b, "{left} against {right}");
    };
    same("A B", "A&B");
    same("A * B + C", "(A&B) | C");
    same("A' + B", "!A | B");
    same("(A + B)' C", "!(A|B) & C");
    same("A ^ B & C", "(A^B) & C");
    same("A & B ^ C", "A & (B^C)");
    same("A | B & C", "A | (B&C)");
    same("!A !B", "!A & !B");
    same("A | 0", "A");
    same("A & 1", "A");
}

#[test]
fn garbled_functions_fail() {
    for text in ["(!A", "A &| B", "", "A)", "A & ", "!", "A # B", "()", "A (B"] {
        assert!(parse_function(text).is_err(), "{text:?} parsed");
    }
}

#[test]
fn unknown_pin_fails_to_evaluate() {
    let expr = parse_function("A & D").unwrap();
    assert!(truth_table_of(&expr, &names(&["A", "B"])).is_err());
}

#[test]
fn malformed_tables_fail() {
    assert!(TruthTable::new(names(&["A", "B"]), vec![true; 3]).is_err());
    assert!(TruthTable::new(names(&["A", "A"]), vec![true; 4]).is_err());
}

// SENSE
#[test]
fn nand2_sense_and_states() {
    let truth = nand2();
    assert_eq!(truth.sense("A").unwrap(), Sense::NegativeUnate);
    assert_eq!(truth.sense("B").unwrap(), Sense::NegativeUnate);
    assert_eq!(truth.sensitising_states("A").unwrap(), vec![0b10]);
    assert_eq!(truth.sensitising_states("B").unwrap(), vec![0b01]);
}

#[test]
fn a21oi_sense_and_states() {
    let truth = a21oi();
    for pin in ["A1", "A2", "B1"] {
        assert_eq!(truth.sense(pin).unwrap(), Sense::NegativeUnate, "{pin}");
    }
    assert_eq!(truth.sensitising_states("A1").unwrap(), vec![0b010]);
    assert_eq!(truth.sensitising_states("A2").unwrap(), vec![0b001]);
    assert_eq!(truth.sensitising_states("B1").unwrap(), vec![0b000, 0b001, 0b010]);
}

#[test]
fn positive_and_non_unate() {
    let and2 = table(&["A", "B"], |x| x[0] && x[1]);
    assert_eq!(and2.sense("A").unwrap(), Sense::PositiveUnate);
    let xor2 = table(&["A", "B"], |x| x[0] ^ x[1]);
    assert_eq!(xor2.sense("A").unwrap(), Sense::NonUnate);
    assert_eq!(xor2.sensitising_states("B").unwrap(), vec![0b00, 0b01]);
}

#[test]
fn sense_of_bad_pin_fails() {
    assert!(nand2().sense("C").is_err());
    assert!(nand2().sensitising_states("C").is_err());
    let ignores_b = table(&["A", "B"], |x| !x[0]);
    assert!(ignores_b.sense("B").is_err());
    assert!(ignores_b.sensitising_states("B").unwrap().is_empty());
}
