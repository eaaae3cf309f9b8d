use skreff::cell::logic::Sense;
use skreff::liberty::{
    Arc, Cell, Conditions, HeaderUnits, InputPin, OutputPin, bilinear, library_footer, number, read_capacitance,
    read_function, read_header, read_pin_number, read_table, write_cell, write_header,
};

const KIT_LIBRARY: &str = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const WRITTEN: &str = "skreff_test.lib";

fn units() -> HeaderUnits {
    HeaderUnits {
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
    }
}

fn slow_cold(extrapolated: bool) -> Conditions {
    Conditions {
        corner_name: "ss_n40C_1v44".to_string(),
        process: "ss".to_string(),
        vdd: 1.44,
        temp: -40.0,
        extrapolated,
    }
}

fn value_after(text: &str, start: &str) -> f64 {
    let line = text
        .lines()
        .map(str::trim)
        .find(|line| line.starts_with(start))
        .unwrap_or_else(|| panic!("no line starting with {start}"));
    let tail = line.rsplit([':', ',']).next().unwrap();
    tail.trim_end_matches([';', ')', ' '])
        .trim()
        .parse()
        .unwrap_or_else(|_| panic!("no number in {line:?}"))
}

fn grid(rows: usize, columns: usize, offset: f64) -> Vec<Vec<f64>> {
    (0..rows)
        .map(|i| {
            (0..columns)
                .map(|j| offset + 0.0123 * i as f64 + 0.456789 * j as f64 + 1e-7 * (i * j) as f64)
                .collect()
        })
        .collect()
}

fn arc(related_pin: &str) -> Arc {
    let index_1 = vec![0.01, 0.0375, 0.08, 0.2, 0.45, 0.9, 1.5];
    let index_2 = vec![0.0005, 0.0021, 0.0054, 0.0137, 0.04, 0.08, 0.12];
    Arc {
        related_pin: related_pin.to_string(),
        sense: Sense::NegativeUnate,
        cell_rise: grid(7, 7, 0.011),
        cell_fall: grid(7, 7, -0.0031),
        rise_transition: grid(7, 7, 0.0207),
        fall_transition: grid(7, 7, 0.0178),
        index_1,
        index_2,
    }
}

fn cell(arcs: Vec<Arc>) -> Cell {
    Cell {
        name: "sky130_fd_sc_hd__nand2_1".to_string(),
        area: 3.1,
        inputs: vec![
            InputPin {
                name: "A".to_string(),
                capacitance: 0.002,
                rise_capacitance: 0.0021,
                fall_capacitance: 0.0019,
            },
            InputPin {
                name: "B".to_string(),
                capacitance: 0.0023,
                rise_capacitance: 0.0024,
                fall_capacitance: 0.0022,
            },
        ],
        outputs: vec![OutputPin {
            name: "Y".to_string(),
            function: "(!A) | (!B)".to_string(),
            max_capacitance: 0.12,
            max_transition: 1.49,
            arcs,
        }],
        max_transition: 1.5,
    }
}

fn library(cells: &[&Cell]) -> String {
    let mut text = write_header("skreff_test", &units(), &slow_cold(false), "skreff test run");
    for cell in cells {
        text.push_str(&write_cell(cell).unwrap());
    }
    text.push_str(library_footer());
    text
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-3)
}

// HEADER
#[test]
fn header_states_its_own_corner() {
    let text = write_header("skreff_ss_n40C_1v44", &units(), &slow_cold(false), "skreff test run");
    assert!(text.starts_with("library (\"skreff_ss_n40C_1v44\") {\n"));
    assert_eq!(value_after(&text, "voltage_map(\"VPWR\""), 1.44);
    assert_eq!(value_after(&text, "voltage_map(\"VPB\""), 1.44);
    assert_eq!(value_after(&text, "voltage_map(\"VGND\""), 0.0);
    assert_eq!(value_after(&text, "voltage_map(\"VNB\""), 0.0);
    assert!(text.contains("operating_conditions (\"ss_n40C_1v44\") {"));
    assert!(text.contains("default_operating_conditions : \"ss_n40C_1v44\";"));
    assert_eq!(value_after(&text, "voltage :"), 1.44);
    assert_eq!(value_after(&text, "temperature :"), -40.0);
    assert_eq!(value_after(&text, "nom_voltage"), 1.44);
    assert_eq!(value_after(&text, "nom_temperature"), -40.0);
    assert_eq!(value_after(&text, "nom_process"), 1.0);
    assert_eq!(value_after(&text, "default_max_transition"), 1.5);
    assert!(text.contains("tree_type : \"balanced_tree\";"));
    assert!(text.contains("delay_model : \"table_lookup\";"));
    assert!(text.contains("lu_table_template (\"delay_7x13\") {"));
    assert!(text.contains("/* skreff test run */"));
    for line in text
        .lines()
        .filter(|line| line.contains("voltage") || line.contains("temperature"))
    {
        assert!(!line.contains(" 1.8") && !line.contains(", 1.8"), "{line}");
        assert!(!line.contains(" 25.") && !line.contains(" 25;"), "{line}");
    }
    assert!(!text.contains("extrapolated"));
}

#[test]
fn header_copies_units() {
    let text = write_header("skreff", &units(), &slow_cold(false), "");
    assert!(text.contains("time_unit : \"1ns\";"));
    assert!(text.contains("capacitive_load_unit(1.000000000, \"pf\");"));
    assert_eq!(value_after(&text, "slew_upper_threshold_pct_rise"), 80.0);
    assert_eq!(value_after(&text, "slew_lower_threshold_pct_fall"), 20.0);
    assert_eq!(value_after(&text, "input_threshold_pct_rise"), 50.0);
    assert_eq!(value_after(&text, "slew_derate_from_library"), 1.0);
}

#[test]
fn extrapolated_corner_says_so() {
    let mut conditions = slow_cold(true);
    conditions.temp = -55.0;
    let text = write_header("skreff", &units(), &conditions, "note");
    let line = text.lines().find(|line| line.contains("extrapolated")).unwrap();
    assert!(line.contains("-55") && line.contains("-40 to 125 C"), "{line}");
}

#[test]
fn note_cannot_end_its_comment() {
    let text = write_header("skreff", &units(), &slow_cold(false), "run */ 7\nsecond line");
    let comment = text.lines().nth(1).unwrap();
    assert_eq!(comment.matches("*/").count(), 1, "{comment}");
}

#[test]
fn numbers_keep_ten_digits() {
    assert_eq!(number(-40.0), "-40.00000000");
    assert_eq!(number(1.44), "1.440000000");
    assert_eq!(number(0.0), "0.0000000000");
    assert_eq!(number(0.000912345678912), "0.0009123456789");
    assert_eq!(number(3.5e-9).parse::<f64>().unwrap(), 3.5e-9);
}

// CELLS
#[test]
fn cell_tables_round_trip() {
    let written = cell(vec![arc("A"), arc("B")]);
    let text = library(&[&written]);
    let cell_text = write_cell(&written).unwrap();
    assert!(cell_text.contains("timing_sense : \"negative_unate\";"));
    assert!(cell_text.contains("timing_type : \"combinational\";"));
    assert!(cell_text.contains("pg_type : \"primary_ground\";"));
    assert_eq!(value_after(&cell_text, "capacitance :"), 0.002);

    let source = arc("B");
    for (kind, values) in [
        ("cell_rise", &source.cell_rise),
        ("cell_fall", &source.cell_fall),
        ("rise_transition", &source.rise_transition),
        ("fall_transition", &source.fall_transition),
    ] {
        let table = read_table(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", "B", kind).unwrap();
        assert_eq!(table.index_1, source.index_1);
        assert_eq!(table.index_2, source.index_2);
        assert_eq!(table.values.len(), values.len());
        for (read, written) in table.values.iter().flatten().zip(values.iter().flatten()) {
            assert!(close(*read, *written), "{kind}: {read} against {written}");
        }
    }
}

#[test]
fn read_table_finds_output_when_named() {
    let mut two = cell(vec![arc("A")]);
    two.outputs.push(OutputPin {
        name: "X".to_string(),
        function: "A B".to_string(),
        max_capacitance: 0.1,
        max_transition: 1.5,
        arcs: vec![Arc {
            sense: Sense::PositiveUnate,
            cell_rise: grid(7, 7, 0.5),
            ..arc("A")
        }],
    });
    let text = library(&[&two]);
    assert!(read_table(&text, WRITTEN, &two.name, "A", "cell_rise").is_err());
    let x = read_table(&text, WRITTEN, &two.name, "X/A", "cell_rise").unwrap();
    let y = read_table(&text, WRITTEN, &two.name, "Y/A", "cell_rise").unwrap();
    assert!(close(x.values[0][0], 0.5));
    assert!(close(y.values[0][0], 0.011));
}

#[test]
fn missing_tables_fail() {
    let text = library(&[&cell(vec![arc("A")])]);
    assert!(read_table(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", "B", "cell_rise").is_err());
    assert!(read_table(&text, WRITTEN, "nokit_nand2_1", "A", "cell_rise").is_err());
    assert!(read_table(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", "A", "rise_power").is_err());
    let cut = &text[..text.len() / 2];
    assert!(read_table(cut, WRITTEN, "sky130_fd_sc_hd__nand2_1", "A", "cell_rise").is_err());
    let garbled = text.replacen("values(\"", "values(\"0.0x1, ", 1);
    assert_ne!(garbled, text);
    assert!(read_table(&garbled, WRITTEN, "sky130_fd_sc_hd__nand2_1", "A", "cell_rise").is_err());
}

#[test]
fn reader_takes_kit_syntax() {
    let text = std::fs::read_to_string(KIT_LIBRARY).unwrap();
    let table = read_table(&text, KIT_LIBRARY, "sky130_fd_sc_hd__inv_1", "A", "cell_rise").unwrap();
    assert_eq!(table.index_1.len(), 7);
    assert_eq!(table.index_2.len(), 7);
    assert!(table.values.iter().all(|row| row.len() == 7));
}

#[test]
fn table_shapes_follow_the_header_templates() {
    let header = write_header("skreff_test", &units(), &slow_cold(false), "skreff test run");
    assert!(header.contains("lu_table_template (\"delay_7x13\")"));
    assert!(header.contains("lu_table_template (\"delay_13x7\")"));
    assert!(!header.contains("delay_6x7") && !header.contains("delay_7x14"));

    let seven = arc("A");
    let text = write_cell(&cell(vec![seven.clone()])).unwrap();
    assert!(text.contains("cell_rise (\"delay_7x7\")"));

    let mut six = seven.clone();
    six.index_1.pop();
    for table in [&mut six.cell_rise, &mut six.cell_fall, &mut six.rise_transition, &mut six.fall_transition] {
        table.pop();
    }
    assert!(write_cell(&cell(vec![six])).unwrap_err().to_string().contains("templates"));

    let mut fourteen = seven.clone();
    fourteen.index_2 = (0..14).map(|k| 0.0005 * 1.5f64.powi(k)).collect();
    for table in [&mut fourteen.cell_rise, &mut fourteen.cell_fall, &mut fourteen.rise_transition, &mut fourteen.fall_transition] {
        *table = grid(7, 14, 0.01);
    }
    assert!(write_cell(&cell(vec![fourteen])).unwrap_err().to_string().contains("templates"));

    let mut thirteen = seven;
    thirteen.index_2 = (0..13).map(|k| 0.0005 * 1.5f64.powi(k)).collect();
    for table in [&mut thirteen.cell_rise, &mut thirteen.cell_fall, &mut thirteen.rise_transition, &mut thirteen.fall_transition] {
        *table = grid(7, 13, 0.01);
    }
    assert!(write_cell(&cell(vec![thirteen])).unwrap().contains("cell_rise (\"delay_7x13\")"));
}

#[test]
fn ragged_table_fails() {
    let mut ragged = arc("A");
    ragged.cell_fall[2].pop();
    assert!(write_cell(&cell(vec![ragged])).is_err());

    let mut short = arc("A");
    short.rise_transition.pop();
    assert!(write_cell(&cell(vec![short])).is_err());
}

#[test]
fn bad_cells_fail() {
    let mut infinite = arc("A");
    infinite.fall_transition[1][1] = f64::NAN;
    assert!(write_cell(&cell(vec![infinite])).is_err());

    let mut unsorted = arc("A");
    unsorted.index_1.swap(1, 2);
    assert!(write_cell(&cell(vec![unsorted])).is_err());

    let mut repeated = arc("A");
    repeated.index_2[3] = repeated.index_2[2];
    assert!(write_cell(&cell(vec![repeated])).is_err());

    assert!(write_cell(&cell(Vec::new())).is_err());
    assert!(write_cell(&cell(vec![arc("C")])).is_err());

    let mut garbled = cell(vec![arc("A")]);
    garbled.outputs[0].function = "(!A".to_string();
    assert!(write_cell(&garbled).is_err());
}

// LOOKUP
fn corners_differ() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
    (
        vec![0.0, 1.0, 3.0],
        vec![0.0, 2.0, 4.0],
        vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 6.0], vec![7.0, 8.0, 13.0]],
    )
}

#[test]
fn bilinear_on_and_off_grid() {
    let (x, y, values) = corners_differ();
    assert_eq!(bilinear(&x, &y, &values, 3.0, 4.0), 13.0);
    assert_eq!(bilinear(&x, &y, &values, 1.0, 2.0), 5.0);
    assert_eq!(bilinear(&x, &y, &values, 0.0, 4.0), 4.0);
    assert_eq!(bilinear(&x, &y, &values, 0.5, 0.5), 2.375);
    assert_eq!(bilinear(&x, &y, &values, 1.5, 1.0), 4.875);
    assert_eq!(bilinear(&x, &y, &values, 2.0, 3.0), 8.0);
    assert_eq!(bilinear(&x, &y, &values, 2.5, 2.5), 8.25);
}

#[test]
fn bilinear_extrapolates_from_end_intervals() {
    let (x, y, values) = corners_differ();
    assert_eq!(bilinear(&x, &y, &values, 4.0, 4.0), 16.5);
    assert_eq!(bilinear(&x, &y, &values, 3.0, 6.0), 18.0);
    assert_eq!(bilinear(&x, &y, &values, 4.0, 6.0), 23.5);
    assert_eq!(bilinear(&x, &y, &values, -1.0, 0.0), -1.0);
}

#[test]
fn bilinear_of_malformed_table_is_nan() {
    let (x, y, mut values) = corners_differ();
    assert!(bilinear(&[], &y, &values, 1.0, 1.0).is_nan());
    values[1].pop();
    assert!(bilinear(&x, &y, &values, 1.0, 1.0).is_nan());
}

// READER
const DEMO: &str = r#"library ("demo") {
    /* units */
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        slew_derate_from_library : 9.0;
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("demo__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230505800, 1.5000000000");
                    values("1, 2, 3");
                }
            }
        }
    }
    cell ("demo__inv_16") {
        pin ("Y") {
            function : "(!B)";
        }
    }
}
"#;

fn line_of(text: &str, pattern: &str) -> usize {
    text[..text.find(pattern).unwrap()].matches('\n').count() + 1
}

#[test]
fn header_of_library_level_only() {
    let header = read_header(DEMO, "demo.lib").unwrap();
    assert_eq!(header.slew_derate_from_library, 0.75);
    assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
    assert_eq!(header.time_unit, "1ns");
    assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
}

#[test]
fn header_missing_field_fails() {
    let text = DEMO.replace("leakage_power_unit", "leakage_unit");
    let error = read_header(&text, "demo.lib").unwrap_err().to_string();
    assert!(error.contains("leakage_power_unit"), "{error}");
}

#[test]
fn header_garbled_number_fails() {
    let text = DEMO.replace("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : fifty");
    let error = read_header(&text, "demo.lib").unwrap_err().to_string();
    assert!(error.contains("demo.lib:14"), "{error}");
}

#[test]
fn header_garbled_load_unit_fails() {
    let text = DEMO.replace("capacitive_load_unit(1.0000000000, \"pf\")", "capacitive_load_unit(pf)");
    let error = read_header(&text, "demo.lib").unwrap_err().to_string();
    assert!(error.contains("demo.lib:8"), "{error}");
}

#[test]
fn header_of_written_library() {
    let text = library(&[&cell(vec![arc("A")])]);
    assert_eq!(read_header(&text, WRITTEN).unwrap(), units());
}

#[test]
fn function_of_exact_cell() {
    assert_eq!(read_function(DEMO, "demo.lib", "demo__inv_1", "Y").unwrap(), "(!A)");
    assert_eq!(read_function(DEMO, "demo.lib", "demo__inv_16", "Y").unwrap(), "(!B)");
    let error = read_function(DEMO, "demo.lib", "demo__inv_1", "A").unwrap_err().to_string();
    assert!(error.contains("demo.lib:25: pin A of cell demo__inv_1 has no function"), "{error}");
    let error = read_function(DEMO, "demo.lib", "demo__inv_1", "Z").unwrap_err().to_string();
    assert!(error.contains("demo.lib:23: cell demo__inv_1 has no pin Z"), "{error}");
    let error = read_function(DEMO, "demo.lib", "demo__inv", "Y").unwrap_err().to_string();
    assert!(error.contains("demo.lib: cell demo__inv is not in the Liberty text"), "{error}");
}

#[test]
fn pin_capacitance_of_written_library() {
    let text = library(&[&cell(vec![arc("A")])]);
    assert!(close(read_capacitance(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", "A").unwrap(), 0.002));
    assert!(close(read_capacitance(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", "B").unwrap(), 0.0023));
    let error = read_capacitance(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", "Y").unwrap_err().to_string();
    assert!(error.contains("pin Y of cell sky130_fd_sc_hd__nand2_1 has no capacitance"), "{error}");
}

#[test]
fn pin_numbers_of_written_library() {
    let text = library(&[&cell(vec![arc("A")])]);
    let read = |pin: &str, attribute: &str| read_pin_number(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", pin, attribute);
    assert!(close(read("A", "rise_capacitance").unwrap(), 0.0021));
    assert!(close(read("A", "fall_capacitance").unwrap(), 0.0019));
    assert!(close(read("B", "rise_capacitance").unwrap(), 0.0024));
    assert!(close(read("Y", "max_capacitance").unwrap(), 0.12));
    assert_eq!(read("A", "capacitance").unwrap(), read_capacitance(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", "A").unwrap());

    let error = read("Y", "rise_capacitance").unwrap_err().to_string();
    assert!(error.contains("pin Y of cell sky130_fd_sc_hd__nand2_1 has no rise_capacitance"), "{error}");
    let error = read("Y", "function").unwrap_err().to_string();
    assert!(error.contains("function of sky130_fd_sc_hd__nand2_1/Y value '(!A) | (!B)' is not a number"), "{error}");

    let garbled = text.replacen("fall_capacitance : 0.001900000000", "fall_capacitance : 0.0019o0000000", 1);
    let line = line_of(&garbled, "0.0019o0000000");
    let error = read_pin_number(&garbled, WRITTEN, "sky130_fd_sc_hd__nand2_1", "A", "fall_capacitance").unwrap_err().to_string();
    assert_eq!(error, format!("{WRITTEN}:{line}: fall_capacitance of sky130_fd_sc_hd__nand2_1/A value '0.0019o0000000' is not a number"));
}

#[test]
fn attribute_ends_at_its_line() {
    let text = DEMO.replace("time_unit : \"1ns\";", "time_unit : \"1ns\"").replace("index_1(\"0.01", "index_1 (\"0.01");
    assert_eq!(read_header(&text, "demo.lib").unwrap().time_unit, "1ns");
    assert_eq!(read_function(&text, "demo.lib", "demo__inv_1", "Y").unwrap(), "(!A)");
}

#[test]
fn attribute_without_semicolon_fails_with_file_and_line() {
    let text = DEMO.replace("time_unit : \"1ns\";", "time_unit : \"1ns\" voltage : 1.8;");
    let error = read_header(&text, "demo.lib").unwrap_err().to_string();
    assert!(error.starts_with("demo.lib:3: time_unit needs ';'"), "{error}");

    let text = DEMO.replace("direction : \"input\";", "direction : input clock : false;");
    let error = read_function(&text, "demo.lib", "demo__inv_1", "Y").unwrap_err().to_string();
    assert!(error.starts_with("demo.lib:26: direction needs ';'"), "{error}");

    let written = library(&[&cell(vec![arc("A")])]);
    let text = written.replacen("\");\n                    index_2", "\") index_2", 1);
    assert_ne!(text, written);
    let line = line_of(&text, "\") index_2");
    let error = read_table(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", "A", "cell_rise").unwrap_err().to_string();
    assert!(error.starts_with(&format!("{WRITTEN}:{line}: index_1 needs ';'")), "{error}");
}

#[test]
fn unclosed_group_fails_with_file_and_line() {
    // the reader stops in the cell_rise group
    let cut = &DEMO[..DEMO.find("values(\"1, 2, 3\");").unwrap()];
    let error = read_function(cut, "demo.lib", "demo__inv_1", "Y").unwrap_err().to_string();
    assert!(error.starts_with("demo.lib:33: cell_rise group is not closed"), "{error}");

    // without the brace of pin A, every later brace closes one group too early
    let text = DEMO.replacen("            direction : \"input\";\n        }\n", "            direction : \"input\";\n", 1);
    assert_ne!(text, DEMO);
    let error = read_function(&text, "demo.lib", "demo__inv_16", "Y").unwrap_err().to_string();
    assert!(error.starts_with("demo.lib:1: library group is not closed"), "{error}");
    let text = DEMO.replacen("        slew_derate_from_library : 9.0;\n    }\n", "        slew_derate_from_library : 9.0;\n", 1);
    assert_ne!(text, DEMO);
    let error = read_header(&text, "demo.lib").unwrap_err().to_string();
    assert!(error.starts_with("demo.lib:1: library group is not closed"), "{error}");

    let written = library(&[&cell(vec![arc("A")])]);
    let cut = &written[..written.find("values(").unwrap()];
    let line = line_of(cut, "cell_rise (");
    let error = read_table(cut, WRITTEN, "sky130_fd_sc_hd__nand2_1", "A", "cell_rise").unwrap_err().to_string();
    assert!(error.starts_with(&format!("{WRITTEN}:{line}: cell_rise group is not closed")), "{error}");
}

#[test]
fn stray_text_fails_with_file_and_line() {
    // reads stop at the first cell or at the cell asked for
    let text = format!("{DEMO}}}\n");
    assert!(read_header(&text, "demo.lib").is_ok());
    assert!(read_function(&text, "demo.lib", "demo__inv_16", "Y").is_ok());
    let error = read_function(&text, "demo.lib", "demo__inv_2", "Y").unwrap_err().to_string();
    assert!(error.starts_with("demo.lib:46: '}' closes no group"), "{error}");
    let error = read_function(&DEMO.replace("\"(!A)\"", "\"(!A)"), "demo.lib", "demo__inv_1", "Y").unwrap_err().to_string();
    assert!(error.starts_with("demo.lib:30: string in function is not closed"), "{error}");
    let error = read_function(&DEMO.replace("area : 3.7536;", "area = 3.7536;"), "demo.lib", "demo__inv_1", "Y").unwrap_err().to_string();
    assert!(error.starts_with("demo.lib:24: area needs ':' or '('"), "{error}");
    let error = read_function(&DEMO.replace("/* units */", "/* units"), "demo.lib", "demo__inv_1", "Y").unwrap_err().to_string();
    assert!(error.starts_with("demo.lib:2: comment is not closed"), "{error}");
}

#[test]
fn missing_cell_or_table_fails_clearly() {
    let text = library(&[&cell(vec![arc("A")])]);
    let error = read_table(&text, WRITTEN, "nokit_nand2_1", "A", "cell_rise").unwrap_err().to_string();
    assert_eq!(error, format!("{WRITTEN}: cell nokit_nand2_1 is not in the Liberty text"));
    let line = line_of(&text, "cell (\"sky130_fd_sc_hd__nand2_1\")");
    let error = read_table(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", "A", "rise_power").unwrap_err().to_string();
    assert_eq!(error, format!("{WRITTEN}:{line}: no rise_power of sky130_fd_sc_hd__nand2_1 from A"));
    let error = read_table(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", "B", "cell_rise").unwrap_err().to_string();
    assert_eq!(error, format!("{WRITTEN}:{line}: no cell_rise of sky130_fd_sc_hd__nand2_1 from B"));
    let error = read_table(&text, WRITTEN, "sky130_fd_sc_hd__nand2_1", "X/A", "cell_rise").unwrap_err().to_string();
    assert_eq!(error, format!("{WRITTEN}:{line}: no cell_rise of sky130_fd_sc_hd__nand2_1 from X/A"));
    let error = read_function(&text, WRITTEN, "nokit_nand2_1", "Y").unwrap_err().to_string();
    assert!(error.contains("cell nokit_nand2_1 is not in the Liberty text"), "{error}");
}
