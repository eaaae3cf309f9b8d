use anyhow::{Context, Result, bail};
use std::fmt::Write;

use crate::logic::{Sense, parse_function};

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
            number(0.5 * (pin.rise_capacitance + pin.fall_capacitance))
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
#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Quoted(String),
    Symbol(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let bytes = text.as_bytes();
    let mut list = Vec::new();
    let mut k = 0;
    let mut line = 1;
    while k < bytes.len() {
        let c = bytes[k];
        match c {
            b'\n' => {
                line += 1;
                k += 1;
            }
            _ if c.is_ascii_whitespace() || c == b'\\' => k += 1,
            b'/' if bytes.get(k + 1) == Some(&b'*') => {
                let end = text[k + 2..]
                    .find("*/")
                    .with_context(|| format!("line {line}: comment is not closed"))?;
                line += text[k..k + 2 + end].matches('\n').count();
                k += end + 4;
            }
            b'"' => {
                let end = text[k + 1..]
                    .find('"')
                    .with_context(|| format!("line {line}: string is not closed"))?;
                let body = &text[k + 1..k + 1 + end];
                list.push((Token::Quoted(body.to_string()), line));
                line += body.matches('\n').count();
                k += end + 2;
            }
            b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' => {
                list.push((Token::Symbol(c as char), line));
                k += 1;
            }
            _ => {
                let start = k;
                while k < bytes.len() && !ends_word(bytes, k) {
                    k += 1;
                }
                list.push((Token::Word(text[start..k].to_string()), line));
            }
        }
    }
    Ok(list)
}

fn ends_word(bytes: &[u8], k: usize) -> bool {
    bytes[k].is_ascii_whitespace()
        || b"(){}:;,\"\\".contains(&bytes[k])
        || (bytes[k] == b'/' && bytes.get(k + 1) == Some(&b'*'))
}

// simple, complex or group statement
#[derive(Clone, Debug)]
struct Statement {
    name: String,
    value: Option<String>,
    arguments: Vec<String>,
    body: Option<Vec<Statement>>,
}

struct Reader {
    tokens: Vec<(Token, usize)>,
    position: usize,
}

impl Reader {
    fn line(&self) -> usize {
        self.tokens
            .get(self.position)
            .or(self.tokens.last())
            .map_or(0, |(_, line)| *line)
    }

    fn next(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.position).map(|(token, _)| token.clone());
        self.position += 1;
        token
    }

    fn peek_symbol(&self, symbol: char) -> bool {
        matches!(self.tokens.get(self.position), Some((Token::Symbol(c), _)) if *c == symbol)
    }

    fn text(&mut self, what: &str) -> Result<String> {
        let line = self.line();
        match self.next() {
            Some(Token::Word(word) | Token::Quoted(word)) => Ok(word),
            Some(Token::Symbol(c)) => bail!("line {line}: expected {what} but found '{c}'"),
            None => bail!("line {line}: expected {what} but the text ends"),
        }
    }

    fn expect(&mut self, symbol: char) -> Result<()> {
        let line = self.line();
        if !self.peek_symbol(symbol) {
            bail!("line {line}: expected '{symbol}'");
        }
        self.position += 1;
        Ok(())
    }

    fn statements(&mut self, nested: bool) -> Result<Vec<Statement>> {
        let mut list = Vec::new();
        loop {
            if nested && self.peek_symbol('}') {
                self.position += 1;
                return Ok(list);
            }
            if self.position >= self.tokens.len() {
                if nested {
                    bail!("line {}: group is not closed", self.line());
                }
                return Ok(list);
            }
            list.push(self.statement()?);
        }
    }

    fn statement(&mut self) -> Result<Statement> {
        let name = self.text("an attribute or group name")?;
        let mut statement = Statement {
            name,
            value: None,
            arguments: Vec::new(),
            body: None,
        };

        if self.peek_symbol(':') {
            self.position += 1;
            statement.value = Some(self.text(&format!("a value for {}", statement.name))?);
            while !self.peek_symbol(';') && !self.peek_symbol('}') && self.position < self.tokens.len() {
                let more = self.text(&format!("a value for {}", statement.name))?;
                if let Some(value) = statement.value.as_mut() {
                    value.push(' ');
                    value.push_str(&more);
                }
            }
            if self.peek_symbol(';') {
                self.position += 1;
            }
            return Ok(statement);
        }

        self.expect('(')?;
        while !self.peek_symbol(')') {
            statement
                .arguments
                .push(self.text(&format!("an argument of {}", statement.name))?);
            if self.peek_symbol(',') {
                self.position += 1;
            }
        }
        self.position += 1;
        if self.peek_symbol('{') {
            self.position += 1;
            statement.body = Some(self.statements(true)?);
        } else if self.peek_symbol(';') {
            self.position += 1;
        }
        Ok(statement)
    }
}

fn groups<'a>(statements: &'a [Statement], name: &'a str) -> impl Iterator<Item = (&'a Statement, &'a [Statement])> {
    statements
        .iter()
        .filter(move |s| s.name == name)
        .filter_map(|s| s.body.as_deref().map(|body| (s, body)))
}

fn find_cell<'a>(statements: &'a [Statement], cell: &str) -> Option<&'a [Statement]> {
    for statement in statements {
        let Some(body) = statement.body.as_deref() else {
            continue;
        };
        if statement.name == "cell" && statement.arguments.first().map(String::as_str) == Some(cell) {
            return Some(body);
        }
        if statement.name == "library"
            && let Some(found) = find_cell(body, cell)
        {
            return Some(found);
        }
    }
    None
}

fn parse_numbers(text: &str, what: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|item| {
            let item = item.trim();
            item.parse::<f64>()
                .with_context(|| format!("{what}: {item:?} is not a number"))
        })
        .collect()
}

fn complex<'a>(body: &'a [Statement], name: &str, what: &str) -> Result<&'a [String]> {
    let found = body
        .iter()
        .find(|s| s.name == name && s.body.is_none() && s.value.is_none())
        .with_context(|| format!("{what} has no {name}"))?;
    Ok(&found.arguments)
}

/// Reads one table of one arc back from Liberty text. The related pin may be written as
/// "Y/A" to choose the output pin Y when several outputs have arcs from A.
pub fn read_table(text: &str, cell: &str, related_pin: &str, table: &str) -> Result<LibertyTable> {
    let (output, related) = match related_pin.split_once('/') {
        Some((output, related)) => (Some(output), related),
        None => (None, related_pin),
    };
    let mut reader = Reader {
        tokens: tokens(text)?,
        position: 0,
    };
    let statements = reader.statements(false)?;
    let body = find_cell(&statements, cell).with_context(|| format!("no cell {cell} in the Liberty text"))?;

    // matching table groups
    let mut found = Vec::new();
    for (pin, pin_body) in groups(body, "pin") {
        if output.is_some_and(|name| pin.arguments.first().map(String::as_str) != Some(name)) {
            continue;
        }
        for (_, timing) in groups(pin_body, "timing") {
            let relates = timing
                .iter()
                .any(|s| s.name == "related_pin" && s.value.as_deref() == Some(related));
            if relates {
                found.extend(groups(timing, table).map(|(_, body)| body));
            }
        }
    }
    let what = format!("{table} of {cell} from {related_pin}");
    let body = match found.as_slice() {
        [] => bail!("no {what}"),
        [body] => *body,
        _ => bail!(
            "{} tables match {what}; name the output as OUTPUT/{related}",
            found.len()
        ),
    };

    // indices and values
    let index_1 = match complex(body, "index_1", &what)? {
        [list] => parse_numbers(list, &format!("{what} index_1"))?,
        other => bail!("{what} index_1 has {} strings, expected one", other.len()),
    };
    let index_2 = match complex(body, "index_2", &what)? {
        [list] => parse_numbers(list, &format!("{what} index_2"))?,
        other => bail!("{what} index_2 has {} strings, expected one", other.len()),
    };
    let values = complex(body, "values", &what)?
        .iter()
        .enumerate()
        .map(|(i, row)| parse_numbers(row, &format!("{what} values row {i}")))
        .collect::<Result<Vec<_>>>()?;
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!(
            "{what} values are not {}x{} like its indices",
            index_1.len(),
            index_2.len()
        );
    }
    Ok(LibertyTable {
        index_1,
        index_2,
        values,
    })
}
