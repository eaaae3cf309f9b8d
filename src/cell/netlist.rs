use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use nom::branch::alt;
use nom::bytes::complete::take_till1;
use nom::character::complete::{alpha0, char, digit1, one_of, space0, space1};
use nom::combinator::{all_consuming, opt, recognize};
use nom::multi::separated_list1;
use nom::sequence::preceded;
use nom::{IResult, Parser};

use crate::cell::kit::{Kit, Lib};

const RAILS: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];
const MODEL_PREFIX: &str = "sky130_fd_pr__";
const MODELS: [&str; 7] = [
    "nfet_01v8",
    "nfet_01v8_lvt",
    "pfet_01v8",
    "pfet_01v8_lvt",
    "pfet_01v8_hvt",
    "special_nfet_01v8",
    "special_pfet_01v8_hvt",
];

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Polarity {
    N,
    P,
}

/// Which netlist of a cell is characterised: the kit's schematic netlist, or the kit's layout
/// extracted with its capacitance by `signoff extract`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Flavour {
    Plain,
    Extracted,
}

impl Flavour {
    pub fn parse(text: &str) -> Result<Flavour> {
        match text {
            "plain" => Ok(Flavour::Plain),
            "extracted" => Ok(Flavour::Extracted),
            _ => bail!("unknown netlist flavour '{text}', expected plain or extracted"),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Flavour::Plain => "plain",
            Flavour::Extracted => "extracted",
        }
    }

    /// Name of a library in this flavour, for build folders, reports and signoff
    /// configurations: hd, hd_extracted.
    pub fn library_name(&self, lib: Lib) -> String {
        match self {
            Flavour::Plain => lib.name().to_string(),
            Flavour::Extracted => format!("{}_extracted", lib.name()),
        }
    }
}

/// Drain and source junction geometry of one instance, um^2 and um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Geometry {
    pub ad: f64,
    pub r#as: f64,
    pub pd: f64,
    pub ps: f64,
}

impl Geometry {
    /// Perimeter beyond the gate edge, which BSIM4 (PERMOD = 1) takes as sidewall.
    pub fn sidewall(perimeter: f64, width: f64) -> f64 {
        (perimeter - width).max(0.0)
    }
}

/// A linear capacitor between two nets (wiring from the layout).
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub value: f64, // farads
}

#[derive(Clone, Debug, PartialEq)]
pub struct DeviceKey {
    pub model: String,
    pub w: f64,
    pub l: f64,
    pub nf: u32,
    pub sa: Option<f64>,
    pub sb: Option<f64>,
    pub sd: Option<f64>,
}

impl DeviceKey {
    pub fn polarity(&self) -> Polarity {
        if self.short_model().contains("pfet") { Polarity::P } else { Polarity::N }
    }

    fn short_model(&self) -> &str {
        self.model.strip_prefix(MODEL_PREFIX).unwrap_or(&self.model)
    }

    pub fn id(&self) -> String {
        let mut id = format!("{}_w{}_l{}", self.short_model(), id_number(self.w), id_number(self.l));
        if self.nf != 1 {
            id.push_str(&format!("_nf{}", self.nf));
        }
        for (label, stress) in [("sa", self.sa), ("sb", self.sb), ("sd", self.sd)] {
            if let Some(stress) = stress {
                id.push_str(&format!("_{label}{}", id_number(stress)));
            }
        }
        id
    }

    pub fn instance_params(&self) -> String {
        let mut params = format!("w={} l={}", self.w, self.l);
        if self.nf != 1 {
            params.push_str(&format!(" nf={}", self.nf));
        }
        for (label, stress) in [("sa", self.sa), ("sb", self.sb), ("sd", self.sd)] {
            if let Some(stress) = stress {
                params.push_str(&format!(" {label}={stress}"));
            }
        }
        params
    }
}

fn id_number(value: f64) -> String {
    let text = format!("{value}");
    match text.split_once('.') {
        None => format!("{text}.00"),
        Some((_, decimals)) if decimals.len() < 2 => format!("{text}{}", "0".repeat(2 - decimals.len())),
        Some(_) => text,
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Mosfet {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub key: DeviceKey,
    pub m: f64,
    pub geometry: Option<Geometry>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Mosfet>,
    pub capacitors: Vec<Capacitor>,
}

impl Subckt {
    fn touches_gate(&self, net: &str) -> bool {
        self.devices.iter().any(|device| device.gate == net)
    }

    fn touches_channel(&self, net: &str) -> bool {
        self.devices.iter().any(|device| device.drain == net || device.source == net)
    }

    fn signal_ports(&self) -> impl Iterator<Item = &String> {
        self.ports.iter().filter(|port| !RAILS.contains(&port.as_str()))
    }

    pub fn inputs(&self) -> Vec<String> {
        self.signal_ports().filter(|port| self.touches_gate(port) && !self.touches_channel(port)).cloned().collect()
    }

    pub fn outputs(&self) -> Vec<String> {
        self.signal_ports().filter(|port| self.touches_channel(port)).cloned().collect()
    }

    /// Appends the devices and capacitors of one instance named `name` to a flat circuit: ports
    /// on the nets of `nets`, internal nodes prefixed with the instance name.
    pub fn place(&self, name: &str, nets: &std::collections::HashMap<String, String>, devices: &mut Vec<Mosfet>, capacitors: &mut Vec<Capacitor>) -> Result<()> {
        let internal = self.internal_nodes();
        let map = |node: &str| -> Result<String> {
            if let Some(net) = nets.get(node) {
                return Ok(net.clone());
            }
            if internal.iter().any(|n| n == node) {
                return Ok(format!("{name}.{node}"));
            }
            bail!("{}: node {} is neither port nor internal", self.name, node)
        };
        for device in &self.devices {
            devices.push(Mosfet {
                name: format!("{name}.{}", device.name),
                drain: map(&device.drain)?,
                gate: map(&device.gate)?,
                source: map(&device.source)?,
                bulk: map(&device.bulk)?,
                key: device.key.clone(),
                m: device.m,
                geometry: device.geometry,
            });
        }
        for capacitor in &self.capacitors {
            capacitors.push(Capacitor { name: format!("C{name}_{}", capacitor.name), a: map(&capacitor.a)?, b: map(&capacitor.b)?, value: capacitor.value });
        }
        Ok(())
    }

    pub fn internal_nodes(&self) -> Vec<String> {
        let nodes: BTreeSet<&String> = self
            .devices
            .iter()
            .flat_map(|device| [&device.drain, &device.source])
            .filter(|net| !self.ports.contains(net))
            .collect();
        nodes.into_iter().cloned().collect()
    }

    pub fn device_keys(&self) -> Vec<DeviceKey> {
        let mut keys: Vec<DeviceKey> = Vec::new();
        for device in &self.devices {
            if !keys.contains(&device.key) {
                keys.push(device.key.clone());
            }
        }
        keys
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ExtractOutcome {
    Kept,
    Written,
}

// LOGICAL LINES

struct Line {
    number: usize,
    text: String,
}

fn strip_comment(raw: &str) -> &str {
    let mut previous_blank = true;
    for (index, character) in raw.char_indices() {
        if character == '$' && previous_blank {
            return &raw[..index];
        }
        previous_blank = character.is_whitespace();
    }
    raw
}

fn first_word_is(text: &str, keyword: &str) -> bool {
    text.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(keyword))
}

fn logical_lines(text: &str, origin: &str) -> Result<Vec<Line>> {
    let mut lines: Vec<Line> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let content = strip_comment(raw).trim();
        if content.is_empty() || content.starts_with('*') {
            continue;
        }

        let Some(continued) = content.strip_prefix('+') else {
            lines.push(Line { number, text: content.to_string() });
            continue;
        };
        match lines.last_mut() {
            Some(last) if !first_word_is(&last.text, ".ends") => {
                last.text.push(' ');
                last.text.push_str(continued.trim());
            }
            _ => bail!("{origin}:{number}: continuation line with no element before it"),
        }
    }
    Ok(lines)
}

// LINE GRAMMAR

enum Word<'a> {
    Plain(&'a str),
    Param(&'a str, &'a str),
}

fn token(input: &str) -> IResult<&str, &str> {
    take_till1(|character: char| character.is_whitespace() || character == '=').parse(input)
}

fn word(input: &str) -> IResult<&str, Word<'_>> {
    let param = (token, space0, char('='), space0, token).map(|(name, _, _, _, value)| Word::Param(name, value));
    alt((param, token.map(Word::Plain))).parse(input)
}

fn words(input: &str) -> IResult<&str, Vec<Word<'_>>> {
    all_consuming(separated_list1(space1, word)).parse(input)
}

// nom 8.0.0 recognize drops the tail of a *0 parser at the end of input (nom issue 1876), so only *1 parsers sit inside it
fn number_parts(input: &str) -> IResult<&str, (&str, Option<&str>, &str)> {
    let mantissa = recognize((
        opt(one_of("+-")),
        alt((recognize((digit1, opt((char('.'), opt(digit1))))), recognize((char('.'), digit1)))),
    ));
    let exponent = preceded(one_of("eE"), recognize((opt(one_of("+-")), digit1)));
    all_consuming((mantissa, opt(exponent), alpha0)).parse(input)
}

// The suffix is folded into the decimal exponent before conversion, so 650000u reads as exactly 0.65
fn spice_number(text: &str) -> std::result::Result<f64, String> {
    let Ok((_, (mantissa, exponent, suffix))) = number_parts(text) else {
        return Err(format!("'{text}' is not a number"));
    };
    let scale = match suffix.to_ascii_lowercase().as_str() {
        "" => 0,
        "f" => -15,
        "p" => -12,
        "n" => -9,
        "u" => -6,
        "m" => -3,
        "k" => 3,
        "meg" => 6,
        _ => return Err(format!("'{text}' has unknown unit suffix '{suffix}'")),
    };
    let exponent: i32 = match exponent {
        Some(exponent) => exponent.parse().map_err(|_| format!("'{text}' has an exponent out of range"))?,
        None => 0,
    };
    let value: f64 =
        format!("{mantissa}e{}", exponent + scale).parse().map_err(|_| format!("'{text}' is not a number"))?;
    if !value.is_finite() {
        return Err(format!("'{text}' is not finite"));
    }
    Ok(value)
}

// CARDS

enum Card {
    Subckt { name: String, ports: Vec<String> },
    Ends(Option<String>),
    Device(Mosfet),
    Capacitor(Capacitor),
}

fn parse_card(line: &Line, origin: &str) -> Result<Card> {
    let at = format!("{origin}:{}", line.number);
    let Ok((_, parsed)) = words(&line.text) else {
        bail!("{at}: garbled line '{}'", line.text);
    };
    let Word::Plain(first) = parsed[0] else {
        bail!("{at}: garbled line '{}'", line.text);
    };

    if first.starts_with('.') {
        let plain = |word: &Word| match word {
            Word::Plain(text) => Ok(text.to_string()),
            Word::Param(name, value) => Err(anyhow::anyhow!("{at}: {first} takes no parameters, found {name}={value}")),
        };
        return match first.to_ascii_lowercase().as_str() {
            ".subckt" => {
                let Some(name) = parsed.get(1) else {
                    bail!("{at}: .subckt has no name");
                };
                let ports = parsed[2..].iter().map(plain).collect::<Result<Vec<_>>>()?;
                Ok(Card::Subckt { name: plain(name)?, ports })
            }
            ".ends" => match parsed.len() {
                1 => Ok(Card::Ends(None)),
                2 => Ok(Card::Ends(Some(plain(&parsed[1])?))),
                _ => bail!("{at}: garbled line '{}'", line.text),
            },
            _ => bail!("{at}: control line {first} is not supported in a cell netlist"),
        };
    }

    match first.chars().next().map(|letter| letter.to_ascii_lowercase()) {
        Some('x' | 'm') => parse_mosfet(first, &parsed[1..], &at).map(Card::Device),
        Some('c') => parse_capacitor(first, &parsed[1..], &at).map(Card::Capacitor),
        _ => bail!("{at}: element {first} is neither a MOSFET nor a capacitor, only X, M and C elements are read"),
    }
}

fn parse_capacitor(name: &str, rest: &[Word], at: &str) -> Result<Capacitor> {
    let [Word::Plain(a), Word::Plain(b), Word::Plain(value)] = rest else {
        bail!("{at}: capacitor {name} needs two nets and a value, nothing else");
    };
    let value = spice_number(value).map_err(|problem| anyhow::anyhow!("{at}: capacitor {name}: {problem}"))?;
    if !(value > 0.0) {
        bail!("{at}: capacitor {name} has {value} F, it must be positive");
    }
    if a == b {
        bail!("{at}: capacitor {name} has both ends on {a}");
    }
    Ok(Capacitor { name: name.to_string(), a: a.to_string(), b: b.to_string(), value })
}

fn parse_mosfet(name: &str, rest: &[Word], at: &str) -> Result<Mosfet> {
    // nodes and model
    let positional: Vec<&str> = rest
        .iter()
        .map_while(|word| match word {
            Word::Plain(text) => Some(*text),
            Word::Param(..) => None,
        })
        .collect();
    let params = &rest[positional.len()..];
    if let Some(Word::Plain(stray)) = params.iter().find(|word| matches!(word, Word::Plain(_))) {
        bail!("{at}: element {name} has '{stray}' after its parameters");
    }

    let Some((model_text, nodes)) = positional.split_last() else {
        bail!("{at}: element {name} has no model");
    };
    let model = model_text.to_ascii_lowercase();
    let short_model = model.strip_prefix(MODEL_PREFIX).unwrap_or(&model);
    if !MODELS.contains(&short_model) {
        bail!("{at}: element {name} uses unknown model {model_text}");
    }
    let [drain, gate, source, bulk] = nodes else {
        bail!("{at}: element {name} has {} nodes, a MOSFET needs 4 (drain gate source bulk)", nodes.len());
    };

    // parameters
    let mut values: Vec<(String, f64)> = Vec::new();
    for word in params {
        let Word::Param(key, text) = word else { continue };
        let key = key.to_ascii_lowercase();
        if values.iter().any(|(seen, _)| *seen == key) {
            bail!("{at}: element {name} sets {key} twice");
        }
        match key.as_str() {
            "topography" => continue,
            "w" | "l" | "m" | "nf" | "sa" | "sb" | "sd" | "mult" | "area" | "perim" | "ad" | "as" | "pd" | "ps" => {}
            _ => bail!("{at}: element {name} has unsupported parameter {key}"),
        }
        let number =
            spice_number(text).map_err(|problem| anyhow::anyhow!("{at}: element {name} parameter {key}: {problem}"))?;
        values.push((key, number));
    }
    let value = |key: &str| values.iter().find(|(seen, _)| seen == key).map(|(_, number)| *number);

    // sizes
    let positive = |key: &str| -> Result<f64> {
        let number = value(key).with_context(|| format!("{at}: element {name} has no {key}"))?;
        if number <= 0.0 {
            bail!("{at}: element {name} has {key}={number}, it must be positive");
        }
        Ok(number)
    };
    let w = positive("w")?;
    let l = positive("l")?;
    let m = if value("m").is_some() { positive("m")? } else { 1.0 };

    let nf = match value("nf") {
        None => 1,
        Some(count) if count >= 1.0 && count.fract() == 0.0 && count <= f64::from(u32::MAX) => count as u32,
        Some(count) => bail!("{at}: element {name} has nf={count}, it must be a whole number of at least 1"),
    };

    let stress = |key: &str| -> Result<Option<f64>> {
        match value(key) {
            Some(distance) if distance < 0.0 => {
                bail!("{at}: element {name} has {key}={distance}, it must not be negative")
            }
            distance => Ok(distance),
        }
    };

    // junction geometry, all four or none
    let junction: Vec<Option<f64>> = ["ad", "as", "pd", "ps"].iter().map(|key| value(key)).collect();
    let geometry = match junction.as_slice() {
        [None, None, None, None] => None,
        [Some(ad), Some(r#as), Some(pd), Some(ps)] => {
            if [ad, r#as, pd, ps].iter().any(|number| **number < 0.0) {
                bail!("{at}: element {name} has a negative junction area or perimeter");
            }
            Some(Geometry { ad: *ad, r#as: *r#as, pd: *pd, ps: *ps })
        }
        _ => bail!("{at}: element {name} gives only part of ad, as, pd and ps"),
    };

    // instance name
    let instance = match name.strip_prefix(['M', 'm']) {
        Some(stem) => format!("X{stem}"),
        None => name.to_string(),
    };

    Ok(Mosfet {
        name: instance,
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: source.to_string(),
        bulk: bulk.to_string(),
        key: DeviceKey {
            model: format!("{MODEL_PREFIX}{short_model}"),
            w,
            l,
            nf,
            sa: stress("sa")?,
            sb: stress("sb")?,
            sd: stress("sd")?,
        },
        m,
        geometry,
    })
}

// SUBCIRCUITS

fn read_block(lines: &[Line], open: usize, name: String, ports: Vec<String>, origin: &str) -> Result<(Subckt, usize)> {
    let mut subckt = Subckt { name, ports, devices: Vec::new(), capacitors: Vec::new() };
    let opened_at = lines[open].number;
    let mut capacitor_lines = Vec::new();

    for (index, line) in lines.iter().enumerate().skip(open + 1) {
        match parse_card(line, origin)? {
            Card::Device(device) => {
                if subckt.devices.iter().any(|seen| seen.name == device.name) {
                    bail!("{origin}:{}: element {} appears twice in {}", line.number, device.name, subckt.name);
                }
                subckt.devices.push(device);
            }
            Card::Capacitor(capacitor) => {
                if subckt.capacitors.iter().any(|seen| seen.name == capacitor.name) {
                    bail!("{origin}:{}: element {} appears twice in {}", line.number, capacitor.name, subckt.name);
                }
                capacitor_lines.push(line.number);
                subckt.capacitors.push(capacitor);
            }
            Card::Ends(Some(closing)) if closing != subckt.name => {
                bail!("{origin}:{}: .ends {closing} closes {} opened at line {opened_at}", line.number, subckt.name);
            }
            Card::Ends(_) => {
                // a capacitor must end on a port or a net that a device touches
                for (capacitor, number) in subckt.capacitors.iter().zip(&capacitor_lines) {
                    for net in [&capacitor.a, &capacitor.b] {
                        let known = subckt.ports.contains(net)
                            || subckt.devices.iter().any(|d| [&d.drain, &d.gate, &d.source, &d.bulk].contains(&net));
                        if !known {
                            bail!("{origin}:{number}: capacitor {} ends on {net}, which is neither a port nor a device net of {}", capacitor.name, subckt.name);
                        }
                    }
                }
                return Ok((subckt, index + 1));
            }
            Card::Subckt { name, .. } => {
                bail!(
                    "{origin}:{}: .subckt {name} starts before the .ends of {} opened at line {opened_at} (missing .ends)",
                    line.number,
                    subckt.name
                );
            }
        }
    }
    bail!("{origin}:{opened_at}: subckt {} has no .ends", subckt.name)
}

pub fn parse_library(text: &str, origin: &str) -> Result<Vec<Subckt>> {
    let lines = logical_lines(text, origin)?;
    let mut cells = Vec::new();
    let mut index = 0;
    while index < lines.len() {
        let line = &lines[index];
        match parse_card(line, origin)? {
            Card::Subckt { name, ports } => {
                let (subckt, next) = read_block(&lines, index, name, ports, origin)?;
                cells.push(subckt);
                index = next;
            }
            Card::Ends(_) => bail!("{origin}:{}: .ends with no open .subckt", line.number),
            Card::Device(device) => bail!("{origin}:{}: element {} is outside any .subckt", line.number, device.name),
            Card::Capacitor(capacitor) => bail!("{origin}:{}: element {} is outside any .subckt", line.number, capacitor.name),
        }
    }
    Ok(cells)
}

// Only the wanted block is parsed, because the kit also holds cells (diodes, ties) that are not MOSFET-only
pub fn find_cell(text: &str, origin: &str, cell: &str) -> Result<Subckt> {
    let lines = logical_lines(text, origin)?;
    let open = lines.iter().position(|line| {
        let mut words = line.text.split_whitespace();
        words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell)
    });
    let Some(open) = open else {
        bail!("{origin}: cell {cell} not found");
    };

    let Card::Subckt { name, ports } = parse_card(&lines[open], origin)? else {
        bail!("{origin}:{}: expected .subckt {cell}", lines[open].number);
    };
    let (subckt, _) = read_block(&lines, open, name, ports, origin)?;
    Ok(subckt)
}

pub fn to_spice(cell: &Subckt) -> String {
    let mut text = format!(".subckt {} {}\n", cell.name, cell.ports.join(" "));
    for device in &cell.devices {
        text.push_str(&format!(
            "{} {} {} {} {} {} {}",
            device.name,
            device.drain,
            device.gate,
            device.source,
            device.bulk,
            device.key.model,
            device.key.instance_params()
        ));
        if let Some(geometry) = &device.geometry {
            text.push_str(&format!(" ad={} as={} pd={} ps={}", geometry.ad, geometry.r#as, geometry.pd, geometry.ps));
        }
        if device.m != 1.0 {
            text.push_str(&format!(" m={}", device.m));
        }
        text.push('\n');
    }
    for capacitor in &cell.capacitors {
        text.push_str(&format!("{} {} {} {:e}\n", capacitor.name, capacitor.a, capacitor.b, capacitor.value));
    }
    text.push_str(".ends\n");
    text
}

pub fn read_normalised(path: &Path) -> Result<Subckt> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read netlist {}", path.display()))?;
    let mut cells = parse_library(&text, &path.display().to_string())?;
    if cells.len() != 1 {
        bail!("{}: holds {} subcircuits, expected exactly one", path.display(), cells.len());
    }
    Ok(cells.remove(0))
}

// EXTRACTION
/// Where the netlists of a flavour come from.
#[derive(Clone, Copy)]
pub enum Source<'a> {
    /// the kit's SPICE (hd) or CDL (hdll)
    Kit(&'a Kit),
    /// the flat netlists that `signoff extract` writes from the kit's layout
    Layout(&'a Layout),
}

static LAYOUT_RUNS: std::sync::atomic::AtomicU64 = std::sync::atomic::AtomicU64::new(0);

/// signoff's layout extraction of one library: its configuration and output folder.
#[derive(Clone, Debug)]
pub struct Layout {
    pub root: PathBuf,
    pub config: PathBuf,
    pub folder: PathBuf,
    /// signoff's own work folder, one per run, so that runs side by side keep apart
    pub work: PathBuf,
}

impl Layout {
    pub fn new(root: &Path, build: &Path, lib: Lib) -> Layout {
        Layout {
            root: root.to_path_buf(),
            config: PathBuf::from("signoff").join(format!("{}.toml", Flavour::Extracted.library_name(lib))),
            folder: build.join("extracted").join(lib.name()),
            work: build.join("runs").join(format!("extract_{}_{}_{}", lib.name(), std::process::id(), LAYOUT_RUNS.fetch_add(1, std::sync::atomic::Ordering::Relaxed))),
        }
    }

    fn netlist(&self, full: &str) -> PathBuf {
        self.folder.join(format!("{full}.spice"))
    }

    /// Runs `signoff extract` for the cells whose layout netlist is missing; says whether it ran.
    fn extract_missing(&self, cells: &[String]) -> Result<bool> {
        let missing: Vec<&String> = cells.iter().filter(|full| !self.netlist(full).is_file()).collect();
        if missing.is_empty() {
            return Ok(false);
        }
        std::fs::create_dir_all(&self.folder).with_context(|| format!("cannot create {}", self.folder.display()))?;
        let absolute = |path: &Path| std::path::absolute(path).with_context(|| format!("cannot resolve {}", path.display()));
        let (folder, work) = (absolute(&self.folder)?, absolute(&self.work)?);
        let output = std::process::Command::new("signoff")
            .arg("extract")
            .arg(&self.config)
            .args(&missing)
            .arg("--to")
            .arg(&folder)
            .arg("--out")
            .arg(&work)
            .current_dir(&self.root)
            .output()
            .context("cannot start signoff extract (is signoff on PATH?)")?;
        std::fs::remove_dir_all(&work).ok();
        if !output.status.success() {
            bail!(
                "signoff extract {} failed ({}): {}{}",
                self.config.display(),
                output.status,
                String::from_utf8_lossy(&output.stdout).trim(),
                String::from_utf8_lossy(&output.stderr).trim()
            );
        }
        if let Some(full) = missing.iter().find(|full| !self.netlist(full).is_file()) {
            bail!("signoff extract wrote no {}", self.netlist(full).display());
        }
        Ok(true)
    }
}

/// A layout netlist must give every device its junction geometry.
fn check_layout_cell(cell: &Subckt, origin: &str) -> Result<()> {
    if let Some(device) = cell.devices.iter().find(|device| device.geometry.is_none()) {
        bail!("{origin}: device {} of {} has no ad, as, pd and ps, which a layout extraction gives every device", device.name, cell.name);
    }
    Ok(())
}

pub fn extract(kit: &Kit, lib: Lib, cells: &[String], out_dir: &Path, force: bool) -> Result<Vec<(String, ExtractOutcome)>> {
    extract_from(Source::Kit(kit), lib, cells, out_dir, force)
}

/// Normalised copies of cells from a source into `out_dir`; a present copy is kept unless
/// `force`.
pub fn extract_from(source: Source, lib: Lib, cells: &[String], out_dir: &Path, force: bool) -> Result<Vec<(String, ExtractOutcome)>> {
    std::fs::create_dir_all(out_dir).with_context(|| format!("cannot create netlist folder {}", out_dir.display()))?;

    let mut wanted = Vec::new();
    let mut outcomes = Vec::new();
    for cell in cells {
        let full = lib.full_cell(cell);
        let path = out_dir.join(format!("{full}.spice"));
        if path.exists() && !force {
            outcomes.push((full, ExtractOutcome::Kept));
        } else {
            wanted.push((full, path));
        }
    }
    if wanted.is_empty() {
        return Ok(outcomes);
    }

    match source {
        Source::Kit(kit) => {
            let netlist_path = kit.netlist_path(lib);
            let origin = netlist_path.display().to_string();
            let text = kit.read(&netlist_path)?;
            for (full, path) in wanted {
                let subckt = find_cell(&text, &origin, &full)?;
                crate::files::write_atomic(&path, to_spice(&subckt).as_bytes())?;
                outcomes.push((full, ExtractOutcome::Written));
            }
        }
        Source::Layout(layout) => {
            let names: Vec<String> = wanted.iter().map(|(full, _)| full.clone()).collect();
            layout.extract_missing(&names)?;
            for (full, path) in wanted {
                let from = layout.netlist(&full);
                let origin = from.display().to_string();
                let text = std::fs::read_to_string(&from).with_context(|| format!("cannot read {origin}"))?;
                let subckt = find_cell(&text, &origin, &full)?;
                check_layout_cell(&subckt, &origin)?;
                crate::files::write_atomic(&path, to_spice(&subckt).as_bytes())?;
                outcomes.push((full, ExtractOutcome::Written));
            }
        }
    }
    Ok(outcomes)
}

pub fn ensure_netlist(kit: &Kit, lib: Lib, cell: &str, out_dir: &Path) -> Result<(Subckt, bool)> {
    ensure_from(Source::Kit(kit), lib, cell, out_dir)
}

/// A cell's normalised netlist, extracted from the source first where it is missing.
pub fn ensure_from(source: Source, lib: Lib, cell: &str, out_dir: &Path) -> Result<(Subckt, bool)> {
    let full = lib.full_cell(cell);
    let path = out_dir.join(format!("{full}.spice"));

    let made = if path.exists() {
        false
    } else {
        let outcomes = extract_from(source, lib, std::slice::from_ref(&full), out_dir, false)?;
        outcomes.iter().any(|(_, outcome)| *outcome == ExtractOutcome::Written)
    };

    let subckt = read_normalised(&path)?;
    if subckt.name != full {
        bail!("{}: holds subckt {}, expected {full}", path.display(), subckt.name);
    }
    if let Source::Layout(_) = source {
        check_layout_cell(&subckt, &path.display().to_string())?;
    }
    Ok((subckt, made))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spice_numbers() {
        assert_eq!(spice_number("650000u").unwrap(), 0.65);
        assert_eq!(spice_number("1e+06u").unwrap(), 1.0);
        assert_eq!(spice_number("150000u").unwrap(), 0.15);
        assert_eq!(spice_number("0.65").unwrap(), 0.65);
        assert_eq!(spice_number("2meg").unwrap(), 2e6);
        assert_eq!(spice_number("2MEG").unwrap(), 2e6);
        assert_eq!(spice_number("3k").unwrap(), 3000.0);
        assert_eq!(spice_number("4m").unwrap(), 4e-3);
        assert_eq!(spice_number("5n").unwrap(), 5e-9);
        assert_eq!(spice_number("6p").unwrap(), 6e-12);
        assert_eq!(spice_number("7f").unwrap(), 7e-15);
        assert_eq!(spice_number(".5").unwrap(), 0.5);
        assert_eq!(spice_number("-1.5e-3").unwrap(), -1.5e-3);
        assert_eq!(spice_number("2.").unwrap(), 2.0);
    }

    #[test]
    fn bad_spice_numbers() {
        assert!(spice_number("0.65x").unwrap_err().contains("unknown unit suffix 'x'"));
        assert!(spice_number("0.65um").unwrap_err().contains("unknown unit suffix"));
        assert!(spice_number("abc").unwrap_err().contains("not a number"));
        assert!(spice_number("1e").is_err());
        assert!(spice_number("0.65u5").is_err());
        assert!(spice_number("1e400").is_err());
        assert!(spice_number("").is_err());
    }

    #[test]
    fn device_names() {
        let key = DeviceKey {
            model: "sky130_fd_pr__nfet_01v8".into(),
            w: 0.65,
            l: 0.15,
            nf: 1,
            sa: None,
            sb: None,
            sd: None,
        };
        assert_eq!(key.id(), "nfet_01v8_w0.65_l0.15");
        assert_eq!(key.instance_params(), "w=0.65 l=0.15");
        assert_eq!(key.polarity(), Polarity::N);

        let key = DeviceKey {
            model: "sky130_fd_pr__pfet_01v8_hvt".into(),
            w: 1.0,
            l: 0.18,
            nf: 2,
            sa: Some(0.265),
            sb: Some(0.265),
            sd: Some(0.28),
        };
        assert_eq!(key.id(), "pfet_01v8_hvt_w1.00_l0.18_nf2_sa0.265_sb0.265_sd0.28");
        assert_eq!(key.instance_params(), "w=1 l=0.18 nf=2 sa=0.265 sb=0.265 sd=0.28");
        assert_eq!(key.polarity(), Polarity::P);
    }

    #[test]
    fn dollar_comments() {
        assert_eq!(strip_comment("M1 a b c d nfet_01v8 $ note"), "M1 a b c d nfet_01v8 ");
        assert_eq!(strip_comment("$ whole line"), "");
        assert_eq!(strip_comment("X1 a$b"), "X1 a$b");
    }

    #[test]
    fn nf_limits() {
        let text = |nf: &str| {
            format!(
                ".subckt c A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf={nf}\n.ends\n"
            )
        };
        assert_eq!(parse_library(&text("1"), "c").unwrap()[0].devices[0].key.nf, 1);
        assert_eq!(parse_library(&text("2"), "c").unwrap()[0].devices[0].key.nf, 2);
        assert!(parse_library(&text("0"), "c").unwrap_err().to_string().contains("nf=0"));
        assert!(parse_library(&text("1.5"), "c").is_err());
    }
}
