use anyhow::{Context, Result, bail};
use std::fmt::Write;

use crate::cell::logic::{Sense, parse_function};

pub const MIN_MODEL_TEMPERATURE: f64 = -40.0;
pub const MAX_MODEL_TEMPERATURE: f64 = 125.0;
pub const DEFAULT_MAX_TRANSITION: f64 = 1.5;
pub const TEMPLATE_POINTS: std::ops::RangeInclusive<usize> = 7..=13;

pub fn template_name(slews: usize, loads: usize) -> String {
    format!("delay_{slews}x{loads}")
}
pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

pub struct Conditions {
    pub corner_name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub extrapolated: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct HeaderUnits {
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

/// capacitances in pF, capacitance written as their mean
pub struct InputPin {
    pub name: String,
    /// slow full swing
    pub capacitance: f64,
    /// charge over the pin's own edge while the cell switches
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

/// values[i][j] is at index_1[i] (ns) and index_2[j] (pF), in ns.
#[derive(Clone, Debug)]
pub struct Arc {
    pub related_pin: String,
    pub sense: Sense,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
}

pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub max_capacitance: f64,
    pub max_transition: f64,
    pub arcs: Vec<Arc>,
}

pub struct Cell {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub max_transition: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LibertyTable {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

// NUMBERS
// ten significant digits
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0.0000000000".to_string();
    }
    let exponent = value.abs().log10().floor() as i32;
    if !(-6..=12).contains(&exponent) {
        return format!("{value:.9e}");
    }
    let decimals = (9 - exponent).max(1) as usize;
    format!("{value:.decimals$}")
}

fn number_list(values: &[f64]) -> String {
    values.iter().map(|&v| number(v)).collect::<Vec<_>>().join(", ")
}

/// Text placed inside a comment; a stray terminator would end the comment early.
fn comment_text(text: &str) -> String {
    text.replace("*/", "* /").replace(['\n', '\r'], " ")
}

// HEADER
pub fn write_header(library_name: &str, units: &HeaderUnits, conditions: &Conditions, note: &str) -> String {
    let mut text = String::new();
    let corner = &conditions.corner_name;
    let vdd = number(conditions.vdd);
    let temperature = number(conditions.temp);

    let _ = writeln!(text, "library (\"{library_name}\") {{");
    let _ = writeln!(text, "    /* {} */", comment_text(note));
    let _ = writeln!(text, "    /* process {} */", comment_text(&conditions.process));
    if conditions.extrapolated {
        let _ = writeln!(
            text,
            "    /* Temperature {} C lies outside the {} to {} C range of the device models and is extrapolated. */",
            conditions.temp, MIN_MODEL_TEMPERATURE, MAX_MODEL_TEMPERATURE
        );
    }
    text.push_str("    technology(\"cmos\");\n");
    text.push_str("    delay_model : \"table_lookup\";\n");

    // units
    let _ = writeln!(text, "    time_unit : \"{}\";", units.time_unit);
    let _ = writeln!(text, "    voltage_unit : \"{}\";", units.voltage_unit);
    let _ = writeln!(text, "    leakage_power_unit : \"{}\";", units.leakage_power_unit);
    let _ = writeln!(text, "    current_unit : \"{}\";", units.current_unit);
    let _ = writeln!(
        text,
        "    pulling_resistance_unit : \"{}\";",
        units.pulling_resistance_unit
    );
    let (scale, unit) = &units.capacitive_load_unit;
    let _ = writeln!(text, "    capacitive_load_unit({}, \"{}\");", number(*scale), unit);
    let _ = writeln!(text, "    default_max_transition : {};", number(DEFAULT_MAX_TRANSITION));

    // operating conditions
    let _ = writeln!(text, "    default_operating_conditions : \"{corner}\";");
    let _ = writeln!(text, "    operating_conditions (\"{corner}\") {{");
    let _ = writeln!(text, "        voltage : {vdd};");
    let _ = writeln!(text, "        process : {};", number(1.0));
    let _ = writeln!(text, "        temperature : {temperature};");
    text.push_str("        tree_type : \"balanced_tree\";\n");
    text.push_str("    }\n");
    let _ = writeln!(text, "    nom_process : {};", number(1.0));
    let _ = writeln!(text, "    nom_temperature : {temperature};");
    let _ = writeln!(text, "    nom_voltage : {vdd};");

    // supplies
    let _ = writeln!(text, "    voltage_map(\"VPWR\", {vdd});");
    let _ = writeln!(text, "    voltage_map(\"VPB\", {vdd});");
    let _ = writeln!(text, "    voltage_map(\"VGND\", {});", number(0.0));
    let _ = writeln!(text, "    voltage_map(\"VNB\", {});", number(0.0));

    // thresholds
    for (name, value) in [
        ("input_threshold_pct_fall", units.input_threshold_pct_fall),
        ("input_threshold_pct_rise", units.input_threshold_pct_rise),
        ("output_threshold_pct_fall", units.output_threshold_pct_fall),
        ("output_threshold_pct_rise", units.output_threshold_pct_rise),
        ("slew_derate_from_library", units.slew_derate_from_library),
        ("slew_lower_threshold_pct_fall", units.slew_lower_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", units.slew_lower_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", units.slew_upper_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", units.slew_upper_threshold_pct_rise),
    ] {
        let _ = writeln!(text, "    {name} : {};", number(value));
    }

    // delay template
    // ABC wants each table's index as long as its template's, so every refined shape has one
    for slews in TEMPLATE_POINTS {
        for loads in TEMPLATE_POINTS {
            let ordinals = |count: usize| (1..=count).map(|k| k.to_string()).collect::<Vec<_>>().join(", ");
            let _ = writeln!(text, "    lu_table_template (\"{}\") {{", template_name(slews, loads));
            text.push_str("        variable_1 : \"input_net_transition\";\n");
            text.push_str("        variable_2 : \"total_output_net_capacitance\";\n");
            let _ = writeln!(text, "        index_1(\"{}\");", ordinals(slews));
            let _ = writeln!(text, "        index_2(\"{}\");", ordinals(loads));
            text.push_str("    }\n");
        }
    }
    text
}

pub fn library_footer() -> &'static str {
    "}\n"
}

// CELLS
fn check_name(name: &str, what: &str) -> Result<()> {
    if name.is_empty() || name.contains(['"', '\\', '\n']) {
        bail!("{what} name {name:?} cannot be written to Liberty");
    }
    Ok(())
}

fn check_value(value: f64, what: &str) -> Result<()> {
    if !value.is_finite() {
        bail!("{what} is {value}, not a finite number");
    }
    Ok(())
}

fn check_index(index: &[f64], what: &str) -> Result<()> {
    if index.is_empty() {
        bail!("{what} is empty");
    }
    for (k, &value) in index.iter().enumerate() {
        check_value(value, &format!("{what} point {k}"))?;
        if k > 0 && value <= index[k - 1] {
            bail!("{what} is not increasing: point {k} ({value}) follows {}", index[k - 1]);
        }
    }
    Ok(())
}

fn check_table(arc: &Arc, values: &[Vec<f64>], what: &str) -> Result<()> {
    for (count, axis) in [(arc.index_1.len(), "slew"), (arc.index_2.len(), "load")] {
        if !TEMPLATE_POINTS.contains(&count) {
            bail!("{what} has {count} {axis} points; the header declares templates for {:?}", TEMPLATE_POINTS);
        }
    }
    if values.len() != arc.index_1.len() {
        bail!("{what} has {} rows for {} slews", values.len(), arc.index_1.len());
    }
    for (i, row) in values.iter().enumerate() {
        if row.len() != arc.index_2.len() {
            bail!(
                "{what} row {i} has {} values for {} loads",
                row.len(),
                arc.index_2.len()
            );
        }
        for (j, &value) in row.iter().enumerate() {
            check_value(value, &format!("{what} value [{i}][{j}]"))?;
        }
    }
    Ok(())
}

fn write_table(text: &mut String, kind: &str, arc: &Arc, values: &[Vec<f64>]) {
    let indent = " ".repeat(20);
    let _ = writeln!(text, "                {kind} (\"{}\") {{", template_name(arc.index_1.len(), arc.index_2.len()));
    let _ = writeln!(text, "                    index_1(\"{}\");", number_list(&arc.index_1));
    let _ = writeln!(text, "                    index_2(\"{}\");", number_list(&arc.index_2));
    let rows: Vec<String> = values.iter().map(|row| format!("\"{}\"", number_list(row))).collect();
    let _ = writeln!(text, "{indent}values({});", rows.join(&format!(", \\\n{indent}    ")));
    text.push_str("                }\n");
}

const PG_PINS: &str = r#"        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
"#;

pub fn write_cell(cell: &Cell) -> Result<String> {
    check_name(&cell.name, "cell")?;
    check_value(cell.area, &format!("area of {}", cell.name))?;
    check_value(cell.max_transition, &format!("max_transition of {}", cell.name))?;
    if cell.outputs.is_empty() {
        bail!("cell {} has no output pin", cell.name);
    }
    let names: Vec<&str> = cell
        .inputs
        .iter()
        .map(|p| p.name.as_str())
        .chain(cell.outputs.iter().map(|p| p.name.as_str()))
        .collect();
    for (k, name) in names.iter().enumerate() {
        if names[..k].contains(name) {
            bail!("cell {} names pin {name} twice", cell.name);
        }
    }
    for pin in &cell.inputs {
        check_name(&pin.name, &format!("{} input", cell.name))?;
        check_value(pin.capacitance, &format!("capacitance of {}/{}", cell.name, pin.name))?;
        check_value(
            pin.rise_capacitance,
            &format!("rise_capacitance of {}/{}", cell.name, pin.name),
        )?;
        check_value(
            pin.fall_capacitance,
            &format!("fall_capacitance of {}/{}", cell.name, pin.name),
        )?;
    }
    for pin in &cell.outputs {
        let owner = format!("{}/{}", cell.name, pin.name);
        check_name(&pin.name, &format!("{} output", cell.name))?;
        check_name(&pin.function, &format!("function of {owner}"))?;
        parse_function(&pin.function).with_context(|| format!("function of {owner}"))?;
        check_value(pin.max_capacitance, &format!("max_capacitance of {owner}"))?;
        check_value(pin.max_transition, &format!("max_transition of {owner}"))?;
        if pin.arcs.is_empty() {
            bail!("output {owner} has no timing arc");
        }
        for arc in &pin.arcs {
            let what = format!("arc {} to {owner}", arc.related_pin);
            if !cell.inputs.iter().any(|input| input.name == arc.related_pin) {
                bail!("{what}: related pin {} is not an input of the cell", arc.related_pin);
            }
            check_index(&arc.index_1, &format!("{what} index_1"))?;
            check_index(&arc.index_2, &format!("{what} index_2"))?;
            for (kind, values) in TABLES.iter().zip(tables_of(arc)) {
                check_table(arc, values, &format!("{what} {kind}"))?;
            }
        }
    }

    let mut text = String::new();
    let _ = writeln!(text, "\n    cell (\"{}\") {{", cell.name);
    let _ = writeln!(text, "        area : {};", number(cell.area));
    text.push_str(PG_PINS);

    // inputs
    for pin in &cell.inputs {
        let _ = writeln!(text, "        pin (\"{}\") {{", pin.name);
        let _ = writeln!(
            text,
            "            capacitance : {};",
            number(pin.capacitance)
        );
        text.push_str("            direction : \"input\";\n");
        let _ = writeln!(text, "            fall_capacitance : {};", number(pin.fall_capacitance));
        let _ = writeln!(text, "            max_transition : {};", number(cell.max_transition));
        text.push_str("            related_ground_pin : \"VGND\";\n");
        text.push_str("            related_power_pin : \"VPWR\";\n");
        let _ = writeln!(text, "            rise_capacitance : {};", number(pin.rise_capacitance));
        text.push_str("        }\n");
    }

    // outputs
    for pin in &cell.outputs {
        let _ = writeln!(text, "        pin (\"{}\") {{", pin.name);
        text.push_str("            direction : \"output\";\n");
        let _ = writeln!(text, "            function : \"{}\";", pin.function);
        let _ = writeln!(text, "            max_capacitance : {};", number(pin.max_capacitance));
        let _ = writeln!(text, "            max_transition : {};", number(pin.max_transition));
        text.push_str("            related_ground_pin : \"VGND\";\n");
        text.push_str("            related_power_pin : \"VPWR\";\n");
        for arc in &pin.arcs {
            let sense = match arc.sense {
                Sense::PositiveUnate => "positive_unate",
                Sense::NegativeUnate => "negative_unate",
                Sense::NonUnate => "non_unate",
            };
            text.push_str("            timing () {\n");
            let _ = writeln!(text, "                related_pin : \"{}\";", arc.related_pin);
            let _ = writeln!(text, "                timing_sense : \"{sense}\";");
            text.push_str("                timing_type : \"combinational\";\n");
            for (kind, values) in TABLES.iter().zip(tables_of(arc)) {
                write_table(&mut text, kind, arc, values);
            }
            text.push_str("            }\n");
        }
        text.push_str("        }\n");
    }
    text.push_str("    }\n");
    Ok(text)
}

fn tables_of(arc: &Arc) -> [&Vec<Vec<f64>>; 4] {
    [
        &arc.cell_rise,
        &arc.cell_fall,
        &arc.rise_transition,
        &arc.fall_transition,
    ]
}

// LOOKUP
fn interval(index: &[f64], x: f64) -> usize {
    let last = index.len() - 2;
    index[1..=last].iter().take_while(|&&point| point <= x).count()
}

fn weights(index: &[f64], x: f64) -> (usize, usize, f64) {
    if index.len() == 1 {
        return (0, 0, 0.0);
    }
    let low = interval(index, x);
    (low, low + 1, (x - index[low]) / (index[low + 1] - index[low]))
}

/// A malformed table (empty, or values not shaped like the indices) reads as NaN.
pub fn bilinear(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> f64 {
    if index_1.is_empty()
        || index_2.is_empty()
        || values.len() != index_1.len()
        || values.iter().any(|row| row.len() != index_2.len())
    {
        return f64::NAN;
    }
    let (i0, i1, u) = weights(index_1, x);
    let (j0, j1, v) = weights(index_2, y);
    (1.0 - u) * (1.0 - v) * values[i0][j0]
        + u * (1.0 - v) * values[i1][j0]
        + (1.0 - u) * v * values[i0][j1]
        + u * v * values[i1][j1]
}

// READER
enum Item<'a> {
    Simple { name: &'a str, value: &'a str },
    Complex { name: &'a str, arguments: Vec<&'a str> },
    Open { name: &'a str, arguments: Vec<&'a str> },
    Close,
}

struct Statement<'a> {
    item: Item<'a>,
    line: usize,
    level: usize, // groups around the statement
}

/// Pulls statements from Liberty text one at a time, strings unquoted, so that a query can stop
/// at the first cell or pass over cells without building them.
struct Reader<'a> {
    text: &'a str,
    origin: &'a str,
    position: usize,
    counted: (usize, usize), // an offset and its line
    open: Vec<(&'a str, usize)>,
}

impl<'a> Reader<'a> {
    fn new(text: &'a str, origin: &'a str) -> Reader<'a> {
        Reader { text, origin, position: 0, counted: (0, 1), open: Vec::new() }
    }

    // Lines are counted on from the last offset asked for, so that a pass over a kit file of
    // tens of MB counts each line once.
    fn line_at(&mut self, offset: usize) -> usize {
        let (from, line) = self.counted;
        let newlines = |text: &str| text.bytes().filter(|byte| *byte == b'\n').count();
        let line = if offset >= from {
            line + newlines(&self.text[from..offset])
        } else {
            line - newlines(&self.text[offset..from])
        };
        self.counted = (offset, line);
        line
    }

    fn fail(&mut self, message: String) -> anyhow::Error {
        let line = self.line_at(self.position);
        anyhow::anyhow!("{}:{line}: {message}", self.origin)
    }

    fn peek(&self) -> Option<u8> {
        self.text.as_bytes().get(self.position).copied()
    }

    fn excerpt(&self) -> String {
        let rest = self.text[self.position..].lines().next().unwrap_or("");
        rest.trim_end().chars().take(40).collect()
    }

    /// Skips white space, comments and line continuations, and says whether a line ended.
    fn skip_blank(&mut self) -> Result<bool> {
        let bytes = self.text.as_bytes();
        let mut line_ended = false;
        while let Some(&byte) = bytes.get(self.position) {
            match byte {
                b'\n' => {
                    line_ended = true;
                    self.position += 1;
                }
                b'\\' => {
                    self.position += 1;
                    let rest = &self.text[self.position..];
                    let after = rest.trim_start_matches([' ', '\t', '\r']);
                    if after.starts_with('\n') {
                        self.position += rest.len() - after.len() + 1;
                    }
                }
                b'/' if bytes.get(self.position + 1) == Some(&b'*') => {
                    let Some(length) = self.text[self.position + 2..].find("*/") else {
                        return Err(self.fail("comment is not closed".to_string()));
                    };
                    line_ended |= self.text[self.position..self.position + length + 2].contains('\n');
                    self.position += length + 4;
                }
                _ if byte.is_ascii_whitespace() => self.position += 1,
                _ => break,
            }
        }
        Ok(line_ended)
    }

    fn word(&mut self) -> &'a str {
        let text = self.text;
        let bytes = text.as_bytes();
        let start = self.position;
        while let Some(&byte) = bytes.get(self.position) {
            let comment = byte == b'/' && bytes.get(self.position + 1) == Some(&b'*');
            if byte.is_ascii_whitespace() || b"(){}:;,\"\\".contains(&byte) || comment {
                break;
            }
            self.position += 1;
        }
        &text[start..self.position]
    }

    // a string ends on its own line
    fn value(&mut self, name: &str) -> Result<&'a str> {
        let text = self.text;
        if self.peek() == Some(b'"') {
            let start = self.position + 1;
            let length = text[start..].find(['"', '\n']).unwrap_or(text.len() - start);
            if text.as_bytes().get(start + length) != Some(&b'"') {
                return Err(self.fail(format!("string in {name} is not closed on its line")));
            }
            self.position = start + length + 1;
            return Ok(&text[start..start + length]);
        }
        let word = self.word();
        if word.is_empty() {
            let excerpt = self.excerpt();
            return Err(self.fail(format!("{name} expects a value but finds '{excerpt}'")));
        }
        Ok(word)
    }

    fn arguments(&mut self, name: &str) -> Result<Vec<&'a str>> {
        self.position += 1;
        let mut arguments = Vec::new();
        loop {
            self.skip_blank()?;
            if arguments.is_empty() && self.peek() == Some(b')') {
                self.position += 1;
                return Ok(arguments);
            }
            arguments.push(self.value(name)?);
            self.skip_blank()?;
            match self.peek() {
                Some(b',') => self.position += 1,
                Some(b')') => {
                    self.position += 1;
                    return Ok(arguments);
                }
                Some(_) => {
                    let excerpt = self.excerpt();
                    return Err(self.fail(format!("{name} arguments need ',' or ')' before '{excerpt}'")));
                }
                None => return Err(self.fail(format!("{name} arguments are not closed"))),
            }
        }
    }

    // An attribute ends at ';', at the end of its line or before a '}'.
    fn end_attribute(&mut self, name: &str) -> Result<()> {
        let line_ended = self.skip_blank()?;
        match self.peek() {
            Some(b';') => self.position += 1,
            None | Some(b'}') => {}
            Some(_) if line_ended => {}
            Some(_) => {
                let excerpt = self.excerpt();
                return Err(self.fail(format!("{name} needs ';' before '{excerpt}'")));
            }
        }
        Ok(())
    }

    fn next(&mut self) -> Result<Option<Statement<'a>>> {
        self.skip_blank()?;
        let line = self.line_at(self.position);
        let level = self.open.len();
        let Some(byte) = self.peek() else {
            if let Some((name, opened)) = self.open.last() {
                bail!("{}:{opened}: {name} group is not closed at the end of the text", self.origin);
            }
            return Ok(None);
        };

        // group end, optionally with ';'
        if byte == b'}' {
            if self.open.pop().is_none() {
                bail!("{}:{line}: '}}' closes no group", self.origin);
            }
            self.position += 1;
            let after = self.position;
            if self.skip_blank()? || self.peek() != Some(b';') {
                self.position = after;
            } else {
                self.position += 1;
            }
            return Ok(Some(Statement { item: Item::Close, line, level: level - 1 }));
        }

        let name = self.word();
        if name.is_empty() {
            let excerpt = self.excerpt();
            bail!("{}:{line}: expected an attribute or group but found '{excerpt}'", self.origin);
        }
        self.skip_blank()?;
        let item = match self.peek() {
            Some(b':') => {
                self.position += 1;
                self.skip_blank()?;
                let value = self.value(name)?;
                self.end_attribute(name)?;
                Item::Simple { name, value }
            }
            Some(b'(') => {
                let arguments = self.arguments(name)?;
                let after = self.position;
                self.skip_blank()?;
                if self.peek() == Some(b'{') {
                    self.position += 1;
                    self.open.push((name, line));
                    Item::Open { name, arguments }
                } else {
                    self.position = after;
                    self.end_attribute(name)?;
                    Item::Complex { name, arguments }
                }
            }
            _ => {
                let excerpt = self.excerpt();
                return Err(self.fail(format!("{name} needs ':' or '(' before '{excerpt}'")));
            }
        };
        Ok(Some(Statement { item, line, level }))
    }

    /// The rest of a group whose head was just read, up to its '}'.
    fn group(&mut self, name: &'a str, arguments: Vec<&'a str>, line: usize) -> Result<Group<'a>> {
        let mut group = Group { name, arguments, line, simple: Vec::new(), complex: Vec::new(), groups: Vec::new() };
        while let Some(statement) = self.next()? {
            let line = statement.line;
            match statement.item {
                Item::Simple { name, value } => group.simple.push(Attribute { name, values: vec![value], line }),
                Item::Complex { name, arguments } => group.complex.push(Attribute { name, values: arguments, line }),
                Item::Open { name, arguments } => {
                    let inner = self.group(name, arguments, line)?;
                    group.groups.push(inner);
                }
                Item::Close => return Ok(group),
            }
        }
        bail!("{}:{line}: {name} group is not closed at the end of the text", self.origin)
    }
}

struct Attribute<'a> {
    name: &'a str,
    values: Vec<&'a str>,
    line: usize,
}

struct Group<'a> {
    name: &'a str,
    arguments: Vec<&'a str>,
    line: usize,
    simple: Vec<Attribute<'a>>,
    complex: Vec<Attribute<'a>>,
    groups: Vec<Group<'a>>,
}

impl<'a> Group<'a> {
    fn groups<'b>(&'b self, name: &'b str) -> impl Iterator<Item = &'b Group<'a>> {
        self.groups.iter().filter(move |group| group.name == name)
    }

    fn simple(&self, name: &str) -> Option<&Attribute<'a>> {
        self.simple.iter().find(|attribute| attribute.name == name)
    }

    fn complex(&self, name: &str) -> Option<&Attribute<'a>> {
        self.complex.iter().find(|attribute| attribute.name == name)
    }

    fn pin(&self, pin: &str) -> Option<&Group<'a>> {
        self.groups("pin").find(|group| group.arguments == [pin])
    }
}

fn parse_number(value: &str, origin: &str, line: usize, what: &str) -> Result<f64> {
    let number = value.parse::<f64>().ok().filter(|number| number.is_finite());
    number.with_context(|| format!("{origin}:{line}: {what} value '{value}' is not a number"))
}

fn parse_numbers(list: &str, origin: &str, line: usize, what: &str) -> Result<Vec<f64>> {
    list.split(',').map(|item| parse_number(item.trim(), origin, line, what)).collect()
}

// LIBRARY HEADER

/// The library-level units, thresholds and derate of a Liberty text, read up to its first cell.
pub fn read_header(text: &str, origin: &str) -> Result<HeaderUnits> {
    let mut reader = Reader::new(text, origin);
    match reader.next()? {
        Some(Statement { item: Item::Open { name: "library", .. }, .. }) => {}
        _ => bail!("{origin}: does not begin with a library group"),
    }

    let mut simple = Vec::new();
    let mut load_unit = None;
    while let Some(statement) = reader.next()? {
        let line = statement.line;
        match statement.item {
            Item::Open { name: "cell", .. } if statement.level == 1 => break,
            Item::Close if statement.level == 0 => break,
            Item::Simple { name, value } if statement.level == 1 => simple.push(Attribute { name, values: vec![value], line }),
            Item::Complex { name: "capacitive_load_unit", arguments } if statement.level == 1 => {
                let unit = match arguments.as_slice() {
                    [scale, unit] if !unit.is_empty() => scale.parse::<f64>().ok().map(|scale| (scale, unit.to_string())),
                    _ => None,
                };
                let form = arguments.join(", ");
                load_unit = Some(unit.with_context(|| {
                    format!("{origin}:{line}: capacitive_load_unit({form}) is not of the form (1.0, \"pf\")")
                })?);
            }
            _ => {}
        }
    }

    // required fields, the last one standing
    let field = |name: &str| -> Result<&Attribute> {
        let found = simple.iter().rev().find(|attribute| attribute.name == name);
        found.with_context(|| format!("{origin}: library header has no {name}"))
    };
    let text_field = |name: &str| -> Result<String> { Ok(field(name)?.values[0].to_string()) };
    let number_field = |name: &str| -> Result<f64> {
        let attribute = field(name)?;
        parse_number(attribute.values[0], origin, attribute.line, name)
    };

    Ok(HeaderUnits {
        time_unit: text_field("time_unit")?,
        voltage_unit: text_field("voltage_unit")?,
        current_unit: text_field("current_unit")?,
        leakage_power_unit: text_field("leakage_power_unit")?,
        pulling_resistance_unit: text_field("pulling_resistance_unit")?,
        capacitive_load_unit: load_unit.with_context(|| format!("{origin}: library header has no capacitive_load_unit"))?,
        input_threshold_pct_rise: number_field("input_threshold_pct_rise")?,
        input_threshold_pct_fall: number_field("input_threshold_pct_fall")?,
        output_threshold_pct_rise: number_field("output_threshold_pct_rise")?,
        output_threshold_pct_fall: number_field("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: number_field("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: number_field("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: number_field("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: number_field("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: number_field("slew_derate_from_library")?,
    })
}

// CELL QUERIES

// Cells other than the one asked for are passed over statement by statement, and the reader
// stops at the end of the cell found, so text after it is never read.
fn read_cell<'a>(text: &'a str, origin: &'a str, cell: &str) -> Result<Group<'a>> {
    let mut reader = Reader::new(text, origin);
    while let Some(statement) = reader.next()? {
        if let Item::Open { name: "cell", arguments } = statement.item
            && statement.level <= 1
            && arguments == [cell]
        {
            return reader.group("cell", arguments, statement.line);
        }
    }
    bail!("{origin}: cell {cell} is not in the Liberty text")
}

fn pin_of<'g, 'a>(group: &'g Group<'a>, origin: &str, cell: &str, pin: &str) -> Result<&'g Group<'a>> {
    group.pin(pin).with_context(|| format!("{origin}:{}: cell {cell} has no pin {pin}", group.line))
}

pub fn read_function(text: &str, origin: &str, cell: &str, pin: &str) -> Result<String> {
    let group = read_cell(text, origin, cell)?;
    let pin_group = pin_of(&group, origin, cell, pin)?;
    let function = pin_group
        .simple("function")
        .with_context(|| format!("{origin}:{}: pin {pin} of cell {cell} has no function", pin_group.line))?;
    Ok(function.values[0].to_string())
}

/// An input pin's capacitance attribute, in the library's capacitive_load_unit.
pub fn read_capacitance(text: &str, origin: &str, cell: &str, pin: &str) -> Result<f64> {
    read_pin_number(text, origin, cell, pin, "capacitance")
}

/// A simple numeric attribute of a pin (rise_capacitance, max_transition), as written.
pub fn read_pin_number(text: &str, origin: &str, cell: &str, pin: &str, attribute: &str) -> Result<f64> {
    let group = read_cell(text, origin, cell)?;
    let pin_group = pin_of(&group, origin, cell, pin)?;
    let found = pin_group
        .simple(attribute)
        .with_context(|| format!("{origin}:{}: pin {pin} of cell {cell} has no {attribute}", pin_group.line))?;
    parse_number(found.values[0], origin, found.line, &format!("{attribute} of {cell}/{pin}"))
}

/// The rows of a values attribute, shaped like the table's indices.
fn table_values(rows: &Attribute, origin: &str, what: &str, count_1: usize, count_2: usize) -> Result<Vec<Vec<f64>>> {
    let values = rows
        .values
        .iter()
        .enumerate()
        .map(|(i, row)| parse_numbers(row, origin, rows.line, &format!("{what} values row {i}")))
        .collect::<Result<Vec<_>>>()?;
    if values.len() != count_1 || values.iter().any(|row| row.len() != count_2) {
        bail!("{origin}:{}: {what} values are not {count_1}x{count_2} like its indices", rows.line);
    }
    Ok(values)
}

/// One table of one arc. The related pin may be written as "Y/A" to choose the output pin Y
/// when several outputs have arcs from A.
pub fn read_table(text: &str, origin: &str, cell: &str, related_pin: &str, table: &str) -> Result<LibertyTable> {
    let (output, related) = match related_pin.split_once('/') {
        Some((output, related)) => (Some(output), related),
        None => (None, related_pin),
    };
    let group = read_cell(text, origin, cell)?;

    // matching table groups
    let mut found = Vec::new();
    for pin in group.groups("pin") {
        if output.is_some_and(|name| pin.arguments != [name]) {
            continue;
        }
        for timing in pin.groups("timing") {
            if timing.simple("related_pin").is_some_and(|attribute| attribute.values == [related]) {
                found.extend(timing.groups(table));
            }
        }
    }
    let what = format!("{table} of {cell} from {related_pin}");
    let body = match found.as_slice() {
        [] => bail!("{origin}:{}: no {what}", group.line),
        [body] => *body,
        _ => bail!(
            "{origin}:{}: {} tables match {what}; name the output as OUTPUT/{related}",
            group.line,
            found.len()
        ),
    };

    // indices and values
    let complex = |name: &str| -> Result<&Attribute> {
        body.complex(name).with_context(|| format!("{origin}:{}: {what} has no {name}", body.line))
    };
    let index = |name: &str| -> Result<Vec<f64>> {
        let attribute = complex(name)?;
        match attribute.values.as_slice() {
            [list] => parse_numbers(list, origin, attribute.line, &format!("{what} {name}")),
            other => bail!("{origin}:{}: {what} {name} has {} strings, expected one", attribute.line, other.len()),
        }
    };
    let index_1 = index("index_1")?;
    let index_2 = index("index_2")?;
    let values = table_values(complex("values")?, origin, &what, index_1.len(), index_2.len())?;
    Ok(LibertyTable { index_1, index_2, values })
}

// TEMPLATES AND ARC TABLES
#[derive(Clone, Debug, PartialEq)]
pub struct Template {
    pub variables: Vec<String>,
    pub indices: Vec<Vec<f64>>,
}

/// Every lu_table_template of a library, read up to its first cell.
pub fn read_templates(text: &str, origin: &str) -> Result<std::collections::BTreeMap<String, Template>> {
    let mut reader = Reader::new(text, origin);
    match reader.next()? {
        Some(Statement { item: Item::Open { name: "library", .. }, .. }) => {}
        _ => bail!("{origin}: does not begin with a library group"),
    }
    let mut templates = std::collections::BTreeMap::new();
    while let Some(statement) = reader.next()? {
        match statement.item {
            Item::Open { name: "cell", .. } if statement.level == 1 => break,
            Item::Close if statement.level == 0 => break,
            Item::Open { name: "lu_table_template", arguments } if statement.level == 1 => {
                let group = reader.group("lu_table_template", arguments, statement.line)?;
                let [name] = group.arguments.as_slice() else {
                    bail!("{origin}:{}: lu_table_template needs one name", group.line);
                };
                let mut variables = Vec::new();
                let mut indices = Vec::new();
                for axis in 1..=3 {
                    let Some(variable) = group.simple(&format!("variable_{axis}")) else { break };
                    variables.push(variable.values[0].to_string());
                    let index = match group.complex(&format!("index_{axis}")) {
                        Some(attribute) => match attribute.values.as_slice() {
                            [list] => parse_numbers(list, origin, attribute.line, &format!("template {name} index_{axis}"))?,
                            _ => bail!("{origin}:{}: template {name} index_{axis} needs one string", attribute.line),
                        },
                        None => Vec::new(),
                    };
                    indices.push(index);
                }
                if templates.insert(name.to_string(), Template { variables, indices }).is_some() {
                    bail!("{origin}:{}: lu_table_template {name} is defined twice", group.line);
                }
            }
            _ => {}
        }
    }
    Ok(templates)
}

/// One table of one timing group, rows by input slew and columns by output load, in the
/// library's units, whatever order its template gives the two variables.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcTable {
    pub when: Option<String>,
    pub timing_sense: String,
    pub table: LibertyTable,
}

const SLEW_VARIABLE: &str = "input_net_transition";
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

/// Every `table` group (cell_rise, cell_fall, ...) of the timing groups of pin `output` whose
/// related_pin is `related`, one for each `when`. Each table's axes are read from its
/// template, and its own index_1 and index_2 replace the template's where it has them.
pub fn read_arc_tables(
    text: &str,
    origin: &str,
    templates: &std::collections::BTreeMap<String, Template>,
    cell: &str,
    output: &str,
    related: &str,
    table: &str,
) -> Result<Vec<ArcTable>> {
    let group = read_cell(text, origin, cell)?;
    let pin = pin_of(&group, origin, cell, output)?;
    let what = format!("{table} of {cell} {related}->{output}");
    let mut found = Vec::new();
    for timing in pin.groups("timing") {
        if !timing.simple("related_pin").is_some_and(|attribute| attribute.values == [related]) {
            continue;
        }
        let sense = timing
            .simple("timing_sense")
            .with_context(|| format!("{origin}:{}: timing group of {what} has no timing_sense", timing.line))?;
        for body in timing.groups(table) {
            let [template_name] = body.arguments.as_slice() else {
                bail!("{origin}:{}: {what} names no template", body.line);
            };
            let template = templates
                .get(*template_name)
                .with_context(|| format!("{origin}:{}: {what} uses template {template_name}, which the library does not define", body.line))?;
            let variables: Vec<&str> = template.variables.iter().map(String::as_str).collect();
            let transposed = match variables.as_slice() {
                [SLEW_VARIABLE, LOAD_VARIABLE] => false,
                [LOAD_VARIABLE, SLEW_VARIABLE] => true,
                other => bail!("{origin}:{}: template {template_name} of {what} has variables {other:?}, not slew and load", body.line),
            };
            let index = |axis: usize| -> Result<Vec<f64>> {
                let name = format!("index_{}", axis + 1);
                let list = match body.complex(&name) {
                    Some(attribute) => match attribute.values.as_slice() {
                        [list] => parse_numbers(list, origin, attribute.line, &format!("{what} {name}"))?,
                        _ => bail!("{origin}:{}: {what} {name} needs one string", attribute.line),
                    },
                    None => template.indices[axis].clone(),
                };
                if list.is_empty() || list.windows(2).any(|pair| pair[1] <= pair[0]) {
                    bail!("{origin}:{}: {what} {name} is empty or not increasing", body.line);
                }
                Ok(list)
            };
            let (first, second) = (index(0)?, index(1)?);
            let rows = body.complex("values").with_context(|| format!("{origin}:{}: {what} has no values", body.line))?;
            let values = table_values(rows, origin, &what, first.len(), second.len())?;
            let table = if transposed {
                let values = (0..second.len()).map(|j| values.iter().map(|row| row[j]).collect()).collect();
                LibertyTable { index_1: second, index_2: first, values }
            } else {
                LibertyTable { index_1: first, index_2: second, values }
            };
            let when = timing.simple("when").map(|attribute| attribute.values[0].to_string());
            found.push(ArcTable { when, timing_sense: sense.values[0].to_string(), table });
        }
    }
    if found.is_empty() {
        bail!("{origin}:{}: no {what}", group.line);
    }
    Ok(found)
}
