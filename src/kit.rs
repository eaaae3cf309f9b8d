use std::collections::HashMap;
use std::io::{BufRead, BufReader, Read};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use nom::branch::alt;
use nom::bytes::complete::{is_not, tag, take_until, take_while1};
use nom::character::complete::{char, multispace1, space0};
use nom::combinator::{all_consuming, opt, value};
use nom::multi::many0;
use nom::number::complete::double;
use nom::sequence::delimited;
use nom::{IResult, Parser};

const DEFAULT_PDK_ROOT: &str = "/opt/pdk";
const HEADER_CORNER: &str = "tt_025C_1v80";

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Lib {
    Hd,
    Hdll,
}

impl Lib {
    pub fn parse(text: &str) -> Result<Lib> {
        match text {
            "hd" | "sky130_fd_sc_hd" => Ok(Lib::Hd),
            "hdll" | "sky130_fd_sc_hdll" => Ok(Lib::Hdll),
            _ => bail!("unknown library '{text}', expected hd or hdll"),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Lib::Hd => "hd",
            Lib::Hdll => "hdll",
        }
    }

    pub fn library(&self) -> &'static str {
        match self {
            Lib::Hd => "sky130_fd_sc_hd",
            Lib::Hdll => "sky130_fd_sc_hdll",
        }
    }

    pub fn prefix(&self) -> &'static str {
        match self {
            Lib::Hd => "sky130_fd_sc_hd__",
            Lib::Hdll => "sky130_fd_sc_hdll__",
        }
    }

    pub fn full_cell(&self, short: &str) -> String {
        if short.starts_with(self.prefix()) { short.to_string() } else { format!("{}{short}", self.prefix()) }
    }
}

#[derive(Clone, Debug)]
pub struct Kit {
    pub pdk_root: PathBuf,
}

impl Kit {
    pub fn from_env() -> Kit {
        let pdk_root = match std::env::var_os("PDK_ROOT") {
            Some(root) if !root.is_empty() => PathBuf::from(root),
            _ => PathBuf::from(DEFAULT_PDK_ROOT),
        };
        Kit { pdk_root }
    }

    fn library_root(&self, lib: Lib) -> PathBuf {
        match lib {
            Lib::Hd => self.pdk_root.join("sky130A/libs.ref").join(lib.library()),
            Lib::Hdll => self.pdk_root.join(lib.library()),
        }
    }

    pub fn netlist_path(&self, lib: Lib) -> PathBuf {
        match lib {
            Lib::Hd => self.library_root(lib).join("spice/sky130_fd_sc_hd.spice"),
            Lib::Hdll => self.library_root(lib).join("cdl/sky130_fd_sc_hdll.cdl"),
        }
    }

    pub fn lef_path(&self, lib: Lib) -> PathBuf {
        match lib {
            Lib::Hd => self.library_root(lib).join("lef/sky130_fd_sc_hd.lef"),
            Lib::Hdll => self.library_root(lib).join("lef/sky130_fd_sc_hdll_merged.lef"),
        }
    }

    pub fn liberty_path(&self, lib: Lib, corner_name: &str) -> PathBuf {
        match lib {
            Lib::Hd => self.library_root(lib).join(format!("lib/sky130_fd_sc_hd__{corner_name}.lib")),
            Lib::Hdll => self.library_root(lib).join(format!("nldm/sky130_fd_sc_hdll__{corner_name}.lib.gz")),
        }
    }

    pub fn header_liberty(&self, lib: Lib) -> PathBuf {
        self.liberty_path(lib, HEADER_CORNER)
    }

    pub fn model_lib(&self) -> PathBuf {
        self.pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice")
    }

    pub fn read(&self, path: &Path) -> Result<String> {
        let mut text = String::new();
        self.open(path)?
            .read_to_string(&mut text)
            .with_context(|| format!("cannot read kit file {}", path.display()))?;
        Ok(text)
    }

    /// A kit file as text lines, through gzip where its name ends in .gz (hdll's Liberty).
    fn open(&self, path: &Path) -> Result<Box<dyn BufRead>> {
        if !path.is_file() {
            bail!("kit file {} is missing (PDK_ROOT is {})", path.display(), self.pdk_root.display());
        }
        let file = std::fs::File::open(path).with_context(|| format!("cannot open kit file {}", path.display()))?;
        if path.extension().is_some_and(|extension| extension == "gz") {
            Ok(Box::new(BufReader::new(flate2::read::MultiGzDecoder::new(file))))
        } else {
            Ok(Box::new(BufReader::new(file)))
        }
    }

    // The kit Liberty files run to tens of MB, so only the lines before the first cell are read
    fn read_liberty_head(&self, path: &Path) -> Result<String> {
        let mut head = String::new();
        for line in self.open(path)?.lines() {
            let line = line.with_context(|| format!("cannot read kit file {}", path.display()))?;
            let starts_cell =
                line.trim_start().strip_prefix("cell").is_some_and(|rest| rest.trim_start().starts_with('('));
            head.push_str(&line);
            head.push('\n');
            if starts_cell {
                break;
            }
        }
        Ok(head)
    }
}

// LIBERTY STATEMENTS

#[derive(Clone, Debug, PartialEq)]
enum Statement<'a> {
    GroupStart { name: &'a str, args: &'a str },
    GroupEnd,
    Simple { name: &'a str, value: &'a str },
    Complex { name: &'a str, args: &'a str },
}

fn comment(input: &str) -> IResult<&str, ()> {
    value((), (tag("/*"), take_until("*/"), tag("*/"))).parse(input)
}

fn blank(input: &str) -> IResult<&str, ()> {
    value((), many0(alt((value((), multispace1), comment, value((), tag("\\")))))).parse(input)
}

fn identifier(input: &str) -> IResult<&str, &str> {
    take_while1(|character: char| character.is_ascii_alphanumeric() || character == '_' || character == '.')
        .parse(input)
}

fn quoted(input: &str) -> IResult<&str, &str> {
    delimited(char('"'), take_while_not_quote, char('"')).parse(input)
}

fn take_while_not_quote(input: &str) -> IResult<&str, &str> {
    nom::bytes::complete::take_while(|character: char| character != '"').parse(input)
}

fn arguments(input: &str) -> IResult<&str, &str> {
    let mut depth_quoted = false;
    for (index, character) in input.char_indices() {
        match character {
            '"' => depth_quoted = !depth_quoted,
            ')' if !depth_quoted => return Ok((&input[index..], &input[..index])),
            _ => {}
        }
    }
    Err(nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::TakeUntil)))
}

fn simple_value(input: &str) -> IResult<&str, &str> {
    alt((quoted, is_not(";\n}"))).parse(input)
}

fn statement(input: &str) -> IResult<&str, Statement<'_>> {
    let group_end = value(Statement::GroupEnd, (char('}'), opt((space0, char(';')))));

    let simple = (identifier, blank, char(':'), blank, simple_value, space0, opt(char(';')))
        .map(|(name, _, _, _, value, _, _)| Statement::Simple { name, value: value.trim() });

    let grouped = (identifier, blank, char('('), arguments, char(')'), blank, opt(alt((char('{'), char(';'))))).map(
        |(name, _, _, args, _, _, close)| match close {
            Some('{') => Statement::GroupStart { name, args },
            _ => Statement::Complex { name, args },
        },
    );

    alt((group_end, simple, grouped)).parse(input)
}

struct Statements<'a> {
    text: &'a str,
    rest: &'a str,
    origin: &'a str,
    last_start: usize,
}

impl<'a> Statements<'a> {
    fn new(text: &'a str, start: usize, origin: &'a str) -> Statements<'a> {
        Statements { text, rest: &text[start..], origin, last_start: start }
    }

    fn line(&self) -> usize {
        line_of(self.text, self.last_start)
    }
}

impl<'a> Iterator for Statements<'a> {
    type Item = Result<Statement<'a>>;

    fn next(&mut self) -> Option<Self::Item> {
        if let Ok((rest, ())) = blank(self.rest) {
            self.rest = rest;
        }
        if self.rest.is_empty() {
            return None;
        }
        self.last_start = self.text.len() - self.rest.len();
        match statement(self.rest) {
            Ok((rest, parsed)) => {
                self.rest = rest;
                Some(Ok(parsed))
            }
            Err(_) => {
                let excerpt: String = self.rest.lines().next().unwrap_or("").chars().take(60).collect();
                let message =
                    format!("{}:{}: cannot read Liberty statement '{}'", self.origin, self.line(), excerpt.trim());
                self.rest = "";
                Some(Err(anyhow::anyhow!(message)))
            }
        }
    }
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset].bytes().filter(|byte| *byte == b'\n').count() + 1
}

fn unquote(text: &str) -> &str {
    let trimmed = text.trim();
    trimmed.strip_prefix('"').and_then(|inner| inner.strip_suffix('"')).unwrap_or(trimmed)
}

// LIBRARY HEADER

/// The library-level units, thresholds and derate that our Liberty copies from the kit.
pub type KitHeader = crate::liberty::HeaderUnits;

pub fn parse_liberty_header(text: &str, origin: &str) -> Result<KitHeader> {
    let mut statements = Statements::new(text, 0, origin);
    match statements.next() {
        Some(Ok(Statement::GroupStart { name: "library", .. })) => {}
        Some(Err(error)) => return Err(error),
        _ => bail!("{origin}: does not begin with a library group"),
    }

    let mut simple: HashMap<&str, (&str, usize)> = HashMap::new();
    let mut load_unit = None;
    let mut depth = 1;
    while let Some(parsed) = statements.next() {
        let line = statements.line();
        match parsed? {
            Statement::GroupStart { name: "cell", .. } if depth == 1 => break,
            Statement::GroupStart { .. } => depth += 1,
            Statement::GroupEnd => {
                depth -= 1;
                if depth == 0 {
                    break;
                }
            }
            Statement::Simple { name, value } if depth == 1 => {
                simple.insert(name, (value, line));
            }
            Statement::Complex { name: "capacitive_load_unit", args } if depth == 1 => {
                load_unit = Some(parse_load_unit(args).with_context(|| {
                    format!("{origin}:{line}: capacitive_load_unit({args}) is not of the form (1.0, \"pf\")")
                })?);
            }
            _ => {}
        }
    }

    // required fields
    let text_field = |name: &str| -> Result<String> {
        match simple.get(name) {
            Some((value, _)) => Ok(unquote(value).to_string()),
            None => bail!("{origin}: library header has no {name}"),
        }
    };
    let number_field = |name: &str| -> Result<f64> {
        let Some((value, line)) = simple.get(name) else {
            bail!("{origin}: library header has no {name}");
        };
        let number = unquote(value).parse::<f64>().ok().filter(|number| number.is_finite());
        number.with_context(|| format!("{origin}:{line}: {name} value '{value}' is not a number"))
    };

    Ok(KitHeader {
        time_unit: text_field("time_unit")?,
        voltage_unit: text_field("voltage_unit")?,
        current_unit: text_field("current_unit")?,
        leakage_power_unit: text_field("leakage_power_unit")?,
        pulling_resistance_unit: text_field("pulling_resistance_unit")?,
        capacitive_load_unit: load_unit
            .with_context(|| format!("{origin}: library header has no capacitive_load_unit"))?,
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

fn parse_load_unit(args: &str) -> Option<(f64, String)> {
    let mut grammar = all_consuming((blank, double, blank, char(','), blank, quoted, blank));
    let (_, (_, scale, _, _, _, unit, _)) = grammar.parse(args).ok()?;
    Some((scale, unit.to_string()))
}

pub fn read_kit_header(kit: &Kit, lib: Lib) -> Result<KitHeader> {
    let path = kit.header_liberty(lib);
    let head = kit.read_liberty_head(&path)?;
    parse_liberty_header(&head, &path.display().to_string())
}

// CELL GROUPS

fn cell_group<'a>(text: &'a str, cell: &str) -> Result<&'a str> {
    let start = text
        .match_indices(cell)
        .find_map(|(offset, _)| cell_keyword_before(text, offset, cell))
        .with_context(|| format!("cell {cell} is not in the Liberty text"))?;

    let mut statements = Statements::new(text, start, "Liberty");
    let mut depth = 0;
    while let Some(parsed) = statements.next() {
        match parsed.with_context(|| format!("in cell {cell}"))? {
            Statement::GroupStart { .. } => depth += 1,
            Statement::GroupEnd => {
                depth -= 1;
                if depth == 0 {
                    let end = text.len() - statements.rest.len();
                    return Ok(&text[start..end]);
                }
            }
            _ => {}
        }
    }
    bail!("cell {cell} group in the Liberty text is not closed")
}

fn cell_keyword_before(text: &str, offset: usize, cell: &str) -> Option<usize> {
    let after = text[offset + cell.len()..].trim_start_matches('"').trim_start();
    if !after.starts_with(')') {
        return None;
    }
    let before = text[..offset].trim_end_matches('"').trim_end().strip_suffix('(')?.trim_end();
    let keyword = before.strip_suffix("cell")?;
    let boundary =
        keyword.chars().next_back().is_none_or(|character| !(character.is_ascii_alphanumeric() || character == '_'));
    boundary.then_some(keyword.len())
}

pub fn cell_function(text: &str, cell: &str, pin: &str) -> Result<String> {
    let group = cell_group(text, cell)?;

    let mut depth = 0;
    let mut in_pin = false;
    for parsed in Statements::new(group, 0, cell) {
        match parsed? {
            Statement::GroupStart { name, args } => {
                depth += 1;
                if depth == 2 && name == "pin" && unquote(args) == pin {
                    in_pin = true;
                }
            }
            Statement::GroupEnd => {
                if depth == 2 && in_pin {
                    bail!("pin {pin} of cell {cell} has no function");
                }
                depth -= 1;
            }
            Statement::Simple { name: "function", value } if in_pin && depth == 2 => {
                return Ok(unquote(value).to_string());
            }
            _ => {}
        }
    }
    bail!("cell {cell} has no pin {pin}")
}

// LEF

pub fn lef_area(text: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] if *name == cell => inside = true,
            ["END", name] if inside && *name == cell => bail!("LEF macro {cell} has no SIZE"),
            ["SIZE", width, "BY", height, ";"] if inside => {
                let parse = |text: &str| text.parse::<f64>().ok().filter(|number| number.is_finite() && *number > 0.0);
                let (Some(width), Some(height)) = (parse(width), parse(height)) else {
                    bail!("LEF line {}: SIZE of macro {cell} is not two positive numbers", index + 1);
                };
                return Ok(width * height);
            }
            _ => {}
        }
    }
    if inside {
        bail!("LEF macro {cell} is not closed");
    }
    bail!("LEF has no macro {cell}")
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = r#"library ("demo") {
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

    #[test]
    fn header_of_library_level_only() {
        let header = parse_liberty_header(HEADER, "demo.lib").unwrap();
        assert_eq!(header.slew_derate_from_library, 0.75);
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
    }

    #[test]
    fn header_missing_field_fails() {
        let text = HEADER.replace("leakage_power_unit", "leakage_unit");
        let error = parse_liberty_header(&text, "demo.lib").unwrap_err().to_string();
        assert!(error.contains("leakage_power_unit"), "{error}");
    }

    #[test]
    fn header_garbled_number_fails() {
        let text = HEADER.replace("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : fifty");
        let error = parse_liberty_header(&text, "demo.lib").unwrap_err().to_string();
        assert!(error.contains("demo.lib:14"), "{error}");
    }

    #[test]
    fn header_garbled_load_unit_fails() {
        let text = HEADER.replace("capacitive_load_unit(1.0000000000, \"pf\")", "capacitive_load_unit(pf)");
        let error = parse_liberty_header(&text, "demo.lib").unwrap_err().to_string();
        assert!(error.contains("demo.lib:8"), "{error}");
    }

    #[test]
    fn function_of_exact_cell() {
        assert_eq!(cell_function(HEADER, "demo__inv_1", "Y").unwrap(), "(!A)");
        assert_eq!(cell_function(HEADER, "demo__inv_16", "Y").unwrap(), "(!B)");
        assert!(cell_function(HEADER, "demo__inv_1", "A").unwrap_err().to_string().contains("no function"));
        assert!(cell_function(HEADER, "demo__inv_1", "Z").is_err());
        assert!(cell_function(HEADER, "demo__inv", "Y").is_err());
    }

    #[test]
    fn lef_size() {
        let text = "MACRO demo__inv_1\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND demo__inv_1\n";
        assert!((lef_area(text, "demo__inv_1").unwrap() - 3.7536).abs() < 1e-12);
        assert!(lef_area(text, "demo__inv_2").is_err());
        assert!(lef_area(&text.replace("2.720", "-2.720"), "demo__inv_1").is_err());
        assert!(lef_area(&text.replace("  SIZE 1.380 BY 2.720 ;\n", ""), "demo__inv_1").is_err());
    }

    #[test]
    fn library_names() {
        assert_eq!(Lib::parse("hd").unwrap(), Lib::Hd);
        assert_eq!(Lib::parse("hdll").unwrap(), Lib::Hdll);
        assert!(Lib::parse("nokit").is_err());
        assert!(Lib::parse("HD").is_err());
        assert_eq!(Lib::Hd.full_cell("inv_1"), "sky130_fd_sc_hd__inv_1");
        assert_eq!(Lib::Hdll.full_cell("sky130_fd_sc_hdll__inv_1"), "sky130_fd_sc_hdll__inv_1");
    }

    #[test]
    fn kit_paths() {
        let kit = Kit { pdk_root: PathBuf::from("/pdk") };
        assert_eq!(
            kit.liberty_path(Lib::Hd, "ss_n40C_1v44"),
            PathBuf::from("/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib")
        );
        assert_eq!(
            kit.header_liberty(Lib::Hdll),
            PathBuf::from("/pdk/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz")
        );
        assert_eq!(kit.netlist_path(Lib::Hdll), PathBuf::from("/pdk/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"));
        assert_eq!(
            kit.lef_path(Lib::Hd),
            PathBuf::from("/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
        );
        assert_eq!(kit.model_lib(), PathBuf::from("/pdk/sky130A/libs.tech/combined/sky130.lib.spice"));
    }
}
