use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use crate::cell::logic::Sense;
use crate::checks::verify::{self, median, worst_index};
use crate::solver::characterise::{Prepared, Session};
use crate::solver::measure::{Driver, Edge, Thresholds};
use crate::solver::RAILS;

pub const CHAIN_FOLDER: &str = "tests/cases/paths";
pub const SCRIPT_PATH: &str = "sta/paths.tcl";
pub const TEMPLATE_PATH: &str = "decks/path_transient.sp";
pub const BOUND_SHARE: f64 = 0.10;
pub const TARGET_SHARE: f64 = 0.03;
pub const INPUT_NET: &str = "in0";
pub const OUTPUT_NET: &str = "out0";
/// 20-80% time of the chains' input edge, the same physical edge for both libraries
pub const INPUT_EDGE_2080: f64 = 100e-12;

// CHAINS
#[derive(Clone, Debug, PartialEq)]
pub enum Net {
    Signal(String),
    Tie(bool),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: Vec<(String, Net)>,
    pub stage: bool,
}

impl Instance {
    pub fn net(&self, pin: &str) -> Option<&Net> {
        self.pins.iter().find(|(name, _)| name == pin).map(|(_, net)| net)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Chain {
    pub name: String,
    pub instances: Vec<Instance>,
    /// extra capacitance on a net, farads
    pub wires: Vec<(String, f64)>,
    pub load: f64,
}

/// Reads a chain: `stage NAME CELL PIN=NET...` on the timed path in order, `cell ...` off it,
/// `wire NET CAP` and `load out0 CAP`; a net of 0 or 1 ties the pin to a rail.
pub fn parse_chain(text: &str, name: &str) -> Result<Chain> {
    let mut chain = Chain { name: name.to_string(), instances: Vec::new(), wires: Vec::new(), load: f64::NAN };
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let at = || format!("{name}:{}", number + 1);
        match words.as_slice() {
            [] => {}
            [first, ..] if first.starts_with('#') => {}
            [kind @ ("stage" | "cell"), instance, cell, pins @ ..] => {
                let mut connections = Vec::new();
                for pin in pins {
                    let (pin, net) = pin.split_once('=').with_context(|| format!("{}: {pin:?} is not PIN=NET", at()))?;
                    let net = match net {
                        "0" => Net::Tie(false),
                        "1" => Net::Tie(true),
                        "" => bail!("{}: pin {pin} has no net", at()),
                        net => Net::Signal(net.to_string()),
                    };
                    connections.push((pin.to_string(), net));
                }
                chain.instances.push(Instance { name: instance.to_string(), cell: cell.to_string(), pins: connections, stage: *kind == "stage" });
            }
            ["wire", net, value] => chain.wires.push((net.to_string(), crate::units::parse_capacitance(value).with_context(at)?)),
            ["load", net, value] if *net == OUTPUT_NET => chain.load = crate::units::parse_capacitance(value).with_context(at)?,
            _ => bail!("{}: cannot read {line:?}", at()),
        }
    }
    if chain.instances.iter().filter(|i| i.stage).count() == 0 {
        bail!("{name}: no stage");
    }
    if !chain.load.is_finite() {
        bail!("{name}: no `load {OUTPUT_NET}` line");
    }
    Ok(chain)
}

pub fn read_chains(root: &Path) -> Result<Vec<Chain>> {
    let folder = root.join(CHAIN_FOLDER);
    let mut files: Vec<PathBuf> = fs::read_dir(&folder)
        .with_context(|| format!("missing chain folder {}", folder.display()))?
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|path| path.extension().is_some_and(|e| e == "chain"))
        .collect();
    files.sort();
    if files.is_empty() {
        bail!("no chain in {}", folder.display());
    }
    files
        .iter()
        .map(|path| {
            let name = path.file_stem().unwrap().to_string_lossy().to_string();
            parse_chain(&fs::read_to_string(path)?, &name)
        })
        .collect()
}

/// One stage of a timed path: its driven input, its output and the arc's sense.
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub input_net: String,
    pub output_net: String,
    pub sense: Sense,
}

/// The stages of a chain, checked against the cells: every port connected, the path
/// unbroken from in0 to out0, and every side input tied.
pub fn stages(chain: &Chain, cells: &BTreeMap<String, &Prepared>) -> Result<Vec<Stage>> {
    let mut stages = Vec::new();
    let mut net = INPUT_NET.to_string();
    for instance in &chain.instances {
        let cell = cells
            .get(&instance.cell)
            .with_context(|| format!("{}: {} names cell {}, which the library lacks", chain.name, instance.name, instance.cell))?;
        for port in &cell.cell.ports {
            if !RAILS.contains(&port.as_str()) && instance.net(port).is_none() {
                bail!("{}: {} leaves {} unconnected", chain.name, instance.name, port);
            }
        }
        for (pin, _) in &instance.pins {
            if !cell.inputs.contains(pin) && !cell.outputs.contains(pin) {
                bail!("{}: {} has no pin {}", chain.name, instance.cell, pin);
            }
        }
        if !instance.stage {
            continue;
        }
        let driven: Vec<&String> = cell.inputs.iter().filter(|pin| instance.net(pin) == Some(&Net::Signal(net.clone()))).collect();
        let [pin] = driven[..] else {
            bail!("{}: stage {} takes net {} on {} inputs, expected one", chain.name, instance.name, net, driven.len());
        };
        for input in &cell.inputs {
            if input != pin && !matches!(instance.net(input), Some(Net::Tie(_))) {
                bail!("{}: stage {} input {} is neither the path nor tied", chain.name, instance.name, input);
            }
        }
        let [output] = &cell.outputs[..] else {
            bail!("{}: {} has more than one output", chain.name, instance.cell);
        };
        let Some(Net::Signal(output_net)) = instance.net(output) else {
            bail!("{}: stage {} output is tied", chain.name, instance.name);
        };
        stages.push(Stage {
            instance: instance.name.clone(),
            cell: instance.cell.clone(),
            pin: pin.clone(),
            output: output.clone(),
            input_net: net.clone(),
            output_net: output_net.clone(),
            sense: cell.truth(output)?.sense(pin)?,
        });
        net = output_net.clone();
    }
    if net != OUTPUT_NET {
        bail!("{}: the last stage drives {}, not {}", chain.name, net, OUTPUT_NET);
    }
    Ok(stages)
}

/// Edge at each stage's output for an input edge, by each arc's sense.
pub fn stage_edges(stages: &[Stage], input: Edge) -> Result<Vec<Edge>> {
    let mut edge = input;
    let mut edges = Vec::new();
    for stage in stages {
        edge = match stage.sense {
            Sense::PositiveUnate => edge,
            Sense::NegativeUnate => edge.opposite(),
            Sense::NonUnate => bail!("{}: {} is not unate", stage.instance, stage.cell),
        };
        edges.push(edge);
    }
    Ok(edges)
}

fn signal_nets(chain: &Chain) -> Vec<String> {
    let mut nets = Vec::new();
    for instance in &chain.instances {
        for (_, net) in &instance.pins {
            if let Net::Signal(name) = net
                && !nets.contains(name)
            {
                nets.push(name.clone());
            }
        }
    }
    nets
}

pub fn verilog(chain: &Chain, prefix: &str) -> String {
    let mut text = format!("module {} ({INPUT_NET}, {OUTPUT_NET});\n  input {INPUT_NET};\n  output {OUTPUT_NET};\n", chain.name);
    let wires: Vec<String> = signal_nets(chain).into_iter().filter(|n| n != INPUT_NET && n != OUTPUT_NET).collect();
    if !wires.is_empty() {
        let _ = writeln!(text, "  wire {};", wires.join(", "));
    }
    for instance in &chain.instances {
        let pins: Vec<String> = instance
            .pins
            .iter()
            .map(|(pin, net)| match net {
                Net::Signal(name) => format!(".{pin}({name})"),
                Net::Tie(level) => format!(".{pin}(1'b{})", u8::from(*level)),
            })
            .collect();
        let _ = writeln!(text, "  {prefix}{} {} ({});", instance.cell, instance.name, pins.join(", "));
    }
    text.push_str("endmodule\n");
    text
}

// SLEW CONVENTION
/// set_input_transition of an edge whose 20-80% time is `time`: the library's index slew.
pub fn input_transition(time: f64, thresholds: &Thresholds) -> f64 {
    time / thresholds.derate
}

// OPENSTA
#[derive(Clone, Debug, PartialEq)]
pub struct StaPath {
    pub arrival: f64,
    /// stage delays in chain order, seconds
    pub stages: Vec<f64>,
}

/// Reads the report_checks block of one chain and edge: each stage's output-pin delay and the
/// data arrival time; a missing stage or arrival line fails.
pub fn parse_sta_path(report: &str, stages: &[Stage], time_unit: f64) -> Result<StaPath> {
    let mut delays: Vec<Option<f64>> = vec![None; stages.len()];
    let mut arrival = None;
    for line in report.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if line.trim_end().ends_with("data arrival time") {
            let value: f64 = words.first().context("empty arrival line")?.parse().with_context(|| format!("garbled arrival line {line:?}"))?;
            arrival = Some(value * time_unit);
            continue;
        }
        let Some(mark) = words.iter().position(|w| *w == "^" || *w == "v") else { continue };
        let Some(description) = words.get(mark + 1) else { continue };
        for (k, stage) in stages.iter().enumerate() {
            if *description == format!("{}/{}", stage.instance, stage.output) {
                if mark < 2 {
                    bail!("garbled OpenSTA line {line:?}");
                }
                let delay: f64 = words[mark - 2].parse().with_context(|| format!("garbled OpenSTA line {line:?}"))?;
                delays[k] = Some(delay * time_unit);
            }
        }
    }
    let arrival = arrival.context("OpenSTA report has no data arrival time")?;
    let stages = delays
        .into_iter()
        .zip(stages)
        .map(|(d, s)| d.with_context(|| format!("OpenSTA report has no delay at {}/{}", s.instance, s.output)))
        .collect::<Result<Vec<_>>>()?;
    Ok(StaPath { arrival, stages })
}

/// Splits the script's output into its PATH NAME EDGE ... END NAME EDGE blocks.
pub fn sta_blocks(log: &str) -> Result<BTreeMap<(String, String), String>> {
    let mut blocks = BTreeMap::new();
    let mut current: Option<((String, String), String)> = None;
    for line in log.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match (words.as_slice(), current.as_mut()) {
            (["PATH", name, edge], None) => current = Some(((name.to_string(), edge.to_string()), String::new())),
            (["END", name, edge], Some((key, _))) if key.0 == *name && key.1 == *edge => {
                let (key, text) = current.take().unwrap();
                blocks.insert(key, text);
            }
            (["PATH", ..] | ["END", ..], _) => bail!("OpenSTA output out of order at {line:?}"),
            (_, Some((_, text))) => {
                text.push_str(line);
                text.push('\n');
            }
            (_, None) => {}
        }
    }
    if current.is_some() {
        bail!("OpenSTA output ends inside a path report");
    }
    Ok(blocks)
}

pub fn run_sta(folder: &Path, root: &Path, liberty: &Path, chains: &[(Chain, PathBuf, f64)], label: &str) -> Result<String> {
    let mut job = format!("set liberty {{{}}}\nset chains {{\n", liberty.display());
    for (chain, verilog, slew_ns) in chains {
        let wires: Vec<String> = chain.wires.iter().map(|(net, cap)| format!("{net} {:e}", cap * 1e12)).collect();
        let _ = writeln!(job, "  {{{} {{{}}} {:e} {:e} {{{}}}}}", chain.name, verilog.display(), slew_ns, chain.load * 1e12, wires.join(" "));
    }
    job.push_str("}\n");
    let job_path = folder.join(format!("{label}.tcl"));
    fs::write(&job_path, job)?;
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root.join(SCRIPT_PATH))
        .env("SKREFF_PATHS_JOB", &job_path)
        .current_dir(folder)
        .output()
        .context("cannot start OpenSTA (sta)")?;
    let mut log = String::from_utf8_lossy(&output.stdout).to_string();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    fs::write(folder.join(format!("{label}.log")), &log)?;
    if !output.status.success() {
        bail!("OpenSTA failed ({}); see {}", output.status, folder.join(format!("{label}.log")).display());
    }
    for line in log.lines() {
        let lower = line.to_lowercase();
        if lower.starts_with("error") || lower.starts_with("warning") {
            bail!("OpenSTA: {line}");
        }
    }
    Ok(log)
}

/// The Liberty with the rise_capacitance and fall_capacitance of the given cells' pins
/// replaced (pF); every pin named must be found.
pub fn edge_capacitance_liberty(text: &str, values: &BTreeMap<(String, String), (f64, f64)>) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut cell: Option<String> = None;
    let mut pin: Option<(String, String)> = None;
    let mut replaced = 0;
    for line in text.lines() {
        let trimmed = line.trim_start();
        if let Some(rest) = trimmed.strip_prefix("cell (\"") {
            cell = rest.split('"').next().map(str::to_string);
        }
        if let Some(rest) = trimmed.strip_prefix("pin (\"") {
            pin = cell.clone().zip(rest.split('"').next().map(str::to_string));
        }
        let edge = if trimmed.starts_with("rise_capacitance :") {
            Some(0)
        } else if trimmed.starts_with("fall_capacitance :") {
            Some(1)
        } else {
            None
        };
        if let (Some(edge), Some(key)) = (edge, pin.as_ref())
            && let Some(&(rise, fall)) = values.get(key)
        {
            let indent = &line[..line.len() - trimmed.len()];
            let name = if edge == 0 { "rise_capacitance" } else { "fall_capacitance" };
            let _ = writeln!(out, "{indent}{name} : {};", crate::liberty::number(if edge == 0 { rise } else { fall }));
            replaced += 1;
            continue;
        }
        out.push_str(line);
        out.push('\n');
    }
    if replaced != 2 * values.len() {
        bail!("replaced {replaced} edge capacitances, expected {} for {} pins", 2 * values.len(), values.len());
    }
    Ok(out)
}

// NGSPICE
fn node(chain: &Chain, net: &str) -> String {
    format!("{}_{}", chain.name, net)
}

/// Cells of one path deck: a chain of more has a deck of its own.
pub const DECK_CELLS: usize = 40;

/// Chains by index into decks: in order, each deck filled while its cells stay within
/// DECK_CELLS; a larger chain stands alone.
pub fn deck_groups(cells: &[usize]) -> Vec<Vec<usize>> {
    let mut groups: Vec<Vec<usize>> = Vec::new();
    let mut count = 0;
    for (index, &size) in cells.iter().enumerate() {
        match groups.last_mut() {
            Some(group) if count + size <= DECK_CELLS => {
                group.push(index);
                count += size;
            }
            _ => {
                groups.push(vec![index]);
                count = size;
            }
        }
    }
    groups
}

fn render_deck(template: &str, session: &Session, chains: &[(Chain, Vec<Stage>)], cells: &BTreeMap<String, &Prepared>, netlists: &[PathBuf], runs: &[(usize, Edge, f64)], driver: &Driver) -> Result<String> {
    let mut includes = String::new();
    for path in netlists {
        writeln!(includes, ".include \"{}\"", path.display())?;
    }
    let mut instances = String::new();
    for (chain, _) in chains {
        writeln!(instances, "vin_{} {} 0 pwl(0 0 1 0)", chain.name, node(chain, INPUT_NET))?;
        for instance in &chain.instances {
            let cell = cells[&instance.cell];
            let ports: Vec<String> = cell
                .cell
                .ports
                .iter()
                .map(|port| {
                    if RAILS.contains(&port.as_str()) {
                        port.clone()
                    } else {
                        match instance.net(port).unwrap() {
                            Net::Signal(net) => node(chain, net),
                            Net::Tie(true) => "VPWR".to_string(),
                            Net::Tie(false) => "VGND".to_string(),
                        }
                    }
                })
                .collect();
            writeln!(instances, "x{}_{} {} {}", chain.name, instance.name, ports.join(" "), cell.cell.name)?;
        }
        for (net, cap) in &chain.wires {
            writeln!(instances, "cw_{}_{} {} 0 {:e}", chain.name, net, node(chain, net), cap)?;
        }
        writeln!(instances, "cl_{} {} 0 {:e}", chain.name, node(chain, OUTPUT_NET), chain.load)?;
    }

    let thresholds = &session_thresholds(cells)?;
    let vdd = session.corner.vdd;
    let mut text = String::new();
    for (number, &(index, edge, window)) in runs.iter().enumerate() {
        let (chain, stages) = &chains[index];
        // the library's input edge: its driver waveform at the index slew of a 100 ps edge
        let input = thresholds.edge(driver, edge, input_transition(INPUT_EDGE_2080, thresholds), 10e-12, vdd);
        let end = input.span().context("the chain input does not move")?.1;
        writeln!(text, "alter @vin_{}[pwl] = {}", chain.name, verify::pwl_text(&input))?;
        writeln!(text, "tran 0.5p {:e} 0 2p", end + window)?;

        let edges = stage_edges(stages, edge)?;
        let level = |edge: Edge, output: bool| thresholds.delay_level(edge, output, vdd);
        let mut names = Vec::new();
        let mut before = edge;
        for (k, stage) in stages.iter().enumerate() {
            let after = edges[k];
            writeln!(
                text,
                "meas tran s{k} trig v({}) val={} {}=1 targ v({}) val={} {}=1",
                node(chain, &stage.input_net),
                level(before, false),
                before.name(),
                node(chain, &stage.output_net),
                level(after, true),
                after.name()
            )?;
            names.push(format!("$&s{k}"));
            before = after;
        }
        writeln!(
            text,
            "meas tran total trig v({}) val={} {}=1 targ v({}) val={} {}=1",
            node(chain, INPUT_NET),
            level(edge, false),
            edge.name(),
            node(chain, OUTPUT_NET),
            level(before, true),
            before.name()
        )?;
        writeln!(text, "echo PATHRESULT {number} $&total {}", names.join(" "))?;
        writeln!(text, "alter @vin_{}[pwl] = [ 0 0 1 0 ]", chain.name)?;
    }

    Ok(verify::fill_template(template, session, &includes, &instances, &text))
}

/// One library's thresholds, which every cell shares; the intermediate nodes need the input
/// and output delay thresholds to agree.
fn session_thresholds(cells: &BTreeMap<String, &Prepared>) -> Result<Thresholds> {
    let first = cells.values().next().context("no cell")?.thresholds.clone();
    if first.input_rise != first.output_rise || first.input_fall != first.output_fall {
        bail!("input and output delay thresholds differ, so a stage's delay is ambiguous");
    }
    Ok(first)
}

/// Reads the PATHRESULT lines: each run once, with its total and stage delays, all positive.
pub fn parse_path_results(log: &str, arities: &[usize]) -> Result<Vec<Vec<f64>>> {
    let mut results: Vec<Option<Vec<f64>>> = vec![None; arities.len()];
    for line in log.lines().map(str::trim) {
        let mut words = line.split_whitespace();
        if words.next() != Some("PATHRESULT") {
            continue;
        }
        let number: usize = words.next().context("empty result line")?.parse().with_context(|| format!("garbled result line {line:?}"))?;
        let values = words
            .map(|w| w.parse::<f64>().with_context(|| format!("garbled value in {line:?}")))
            .collect::<Result<Vec<_>>>()?;
        let arity = *arities.get(number).with_context(|| format!("result {number} out of range"))?;
        if values.len() != arity || values.iter().any(|v| !v.is_finite() || *v <= 0.0) {
            bail!("ngspice line {line:?} does not hold {arity} positive delays");
        }
        if results[number].replace(values).is_some() {
            bail!("ngspice gave two results for run {number}");
        }
    }
    results
        .into_iter()
        .enumerate()
        .map(|(i, r)| r.with_context(|| format!("ngspice gave no result for run {i}")))
        .collect()
}

// COMPARISON
/// Error of a path's OpenSTA arrival against ngspice as a share of the 10% bound.
pub fn path_error(sta: f64, reference: f64) -> f64 {
    (sta - reference).abs() / (BOUND_SHARE * reference.abs())
}

#[derive(Clone, Debug)]
pub struct PathCase {
    pub chain: String,
    pub edge: Edge,
    pub stages: Vec<Stage>,
    pub sta: StaPath,
    /// OpenSTA with the slow-swing capacitance as rise_capacitance and fall_capacitance
    pub sta_slow: StaPath,
    pub ngspice_total: f64,
    pub ngspice_stages: Vec<f64>,
}

pub struct Outcome {
    pub text: String,
    pub worst: f64,
    pub misses: usize,
}

pub fn report(session: &Session, cases: &[PathCase], times: (f64, f64)) -> Result<Outcome> {
    let prefix = session.lib.prefix();
    let mut text = String::new();
    writeln!(text, "# Timed paths against ngspice: {} at {}\n", session.name(), session.corner.name)?;
    writeln!(
        text,
        "Made by `skreff verify --paths --lib {}{} --corner {}` on {}. OpenSTA ({}) reads build/lib/{}/{}.lib and the chains of {}; ngspice ({}) runs the same chains on the {} netlists, in decks of at most {} cells. The input edge is the library's driver waveform with a 20-80% time of {:.0} ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the delay-matched capacitance of each edge; the last columns are OpenSTA with the slow-swing capacitance on both edges instead, for comparison.\n",
        session.lib.name(),
        verify::flavour_option(session),
        session.corner.name,
        verify::today(),
        SCRIPT_PATH,
        session.name(),
        session.corner.name,
        CHAIN_FOLDER,
        TEMPLATE_PATH,
        session.flavour().name(),
        DECK_CELLS,
        INPUT_EDGE_2080 * 1e12
    )?;

    writeln!(text, "## Paths\n")?;
    writeln!(text, "| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | slow swing, error % |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    let mut shares = Vec::new();
    let mut misses = 0;
    let mut target_misses = 0;
    for case in cases {
        let share = path_error(case.sta.arrival, case.ngspice_total);
        shares.push(share);
        if share > 1.0 {
            misses += 1;
        }
        if share * BOUND_SHARE > TARGET_SHARE {
            target_misses += 1;
        }
        writeln!(
            text,
            "| {} | {} | {} | {:.2} | {:.2} | {:+.2} | {:.2}{} | {:+.2} |",
            case.chain,
            case.edge.name(),
            case.stages.len(),
            case.sta.arrival * 1e12,
            case.ngspice_total * 1e12,
            (case.sta.arrival - case.ngspice_total) / case.ngspice_total * 100.0,
            share,
            if share > 1.0 { " MISS" } else { "" },
            (case.sta_slow.arrival - case.ngspice_total) / case.ngspice_total * 100.0
        )?;
    }

    writeln!(text, "\n## Stages\n")?;
    writeln!(text, "| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | slow swing ps | error % |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|")?;
    let mut stage_errors = Vec::new();
    let mut slow_errors = Vec::new();
    for case in cases {
        for (k, stage) in case.stages.iter().enumerate() {
            let reference = case.ngspice_stages[k];
            let error = (case.sta.stages[k] - reference) / reference * 100.0;
            let slow_error = (case.sta_slow.stages[k] - reference) / reference * 100.0;
            stage_errors.push(error.abs());
            slow_errors.push(slow_error.abs());
            writeln!(
                text,
                "| {} | {} | {} | {} | {}-{} | {:.2} | {:.2} | {:+.2} | {:.2} | {:+.2} |",
                case.chain,
                case.edge.name(),
                stage.instance,
                stage.cell.trim_start_matches(prefix),
                stage.pin,
                stage.output,
                case.sta.stages[k] * 1e12,
                reference * 1e12,
                error,
                case.sta_slow.stages[k] * 1e12,
                slow_error
            )?;
        }
    }

    let worst = worst_index(&shares).map_or(0.0, |i| shares[i]);
    writeln!(text, "\n## Summary\n")?;
    writeln!(text, "| figure | value |")?;
    writeln!(text, "|---|---|")?;
    writeln!(text, "| paths (chain and input edge) | {} |", cases.len())?;
    writeln!(text, "| paths missing 10% | {misses} |")?;
    writeln!(text, "| paths missing the 3% target | {target_misses} |")?;
    writeln!(text, "| worst path error, % | {:.2} |", worst * BOUND_SHARE * 100.0)?;
    writeln!(text, "| worst stage error, % | {:.2} |", worst_index(&stage_errors).map_or(0.0, |i| stage_errors[i]))?;
    writeln!(text, "| median stage error, % | {:.2} |", median(&stage_errors).unwrap_or(f64::NAN))?;
    writeln!(text, "| worst stage error with the slow swing, % | {:.2} |", worst_index(&slow_errors).map_or(0.0, |i| slow_errors[i]))?;
    writeln!(text, "| median stage error with the slow swing, % | {:.2} |", median(&slow_errors).unwrap_or(f64::NAN))?;
    let slow_shares: Vec<f64> = cases.iter().map(|c| path_error(c.sta_slow.arrival, c.ngspice_total)).collect();
    writeln!(text, "| worst path error with the slow swing, % | {:.2} |", worst_index(&slow_shares).map_or(0.0, |i| slow_shares[i]) * BOUND_SHARE * 100.0)?;
    writeln!(text, "| OpenSTA wall time, s (both runs) | {:.1} |", times.0)?;
    writeln!(text, "| ngspice wall time, s (one model load a deck included) | {:.1} |", times.1)?;
    Ok(Outcome { text, worst, misses })
}

// RUN
/// OpenSTA against ngspice on every chain and input edge; writes reports/paths_LIB_CORNER.md
/// and returns whether every path holds 10%.
pub fn run(session: &Session, liberty_path: &Path, reports: &Path, say: &mut dyn FnMut(String)) -> Result<bool> {
    let root = &session.paths.root;
    let chains = read_chains(root)?;
    let template_path = root.join(TEMPLATE_PATH);
    let template = fs::read_to_string(&template_path).with_context(|| format!("missing deck template {}", template_path.display()))?;
    let liberty_text = fs::read_to_string(liberty_path).with_context(|| format!("missing Liberty {}", liberty_path.display()))?;

    // cells
    let mut names: Vec<String> = chains.iter().flat_map(|c| c.instances.iter().map(|i| i.cell.clone())).collect();
    names.sort();
    names.dedup();
    let mut prepared = Vec::new();
    for name in &names {
        let full = session.lib.full_cell(name);
        if !liberty_text.contains(&format!("cell (\"{full}\")")) {
            bail!("a chain names {full}, which {} lacks", liberty_path.display());
        }
        prepared.push((name.clone(), session.prepare(&full, say)?));
    }
    let cells: BTreeMap<String, &Prepared> = prepared.iter().map(|(n, p)| (n.clone(), p)).collect();
    let thresholds = session_thresholds(&cells)?;
    let mut with_stages = Vec::new();
    for chain in chains {
        let stages = stages(&chain, &cells)?;
        with_stages.push((chain, stages));
    }

    // OpenSTA
    let folder = fs::canonicalize(verify::run_folder(session, "paths")?)?;
    let slew_ns = input_transition(INPUT_EDGE_2080, &thresholds) * 1e9;
    let mut jobs = Vec::new();
    for (chain, _) in &with_stages {
        let path = folder.join(format!("{}.v", chain.name));
        fs::write(&path, verilog(chain, session.lib.prefix()))?;
        jobs.push((chain.clone(), path, slew_ns));
    }
    // the slow-swing figure on both edges, for comparison
    let mut slow = BTreeMap::new();
    for (_, cell) in &prepared {
        for pin in &cell.inputs {
            let capacitance = cell.pin_capacitance(pin)? * 1e12;
            slow.insert((cell.cell.name.clone(), pin.clone()), (capacitance, capacitance));
        }
    }
    let slow_path = folder.join("slow_swing.lib");
    fs::write(&slow_path, edge_capacitance_liberty(&liberty_text, &slow)?)?;
    let started = Instant::now();
    let liberty_abs = fs::canonicalize(liberty_path)?;
    let sta_blocks_new = sta_blocks(&run_sta(&folder, root, &liberty_abs, &jobs, "sta")?)?;
    let sta_blocks_slow = sta_blocks(&run_sta(&folder, root, &slow_path, &jobs, "sta_slow_swing")?)?;
    let sta_wall = started.elapsed().as_secs_f64();

    let mut cases = Vec::new();
    let mut runs = Vec::new();
    for (index, (chain, stages)) in with_stages.iter().enumerate() {
        for edge in [Edge::Rise, Edge::Fall] {
            let key = (chain.name.clone(), edge.name().to_string());
            let block = sta_blocks_new.get(&key).with_context(|| format!("OpenSTA gave no report for {} {}", chain.name, edge.name()))?;
            let block_slow = sta_blocks_slow.get(&key).with_context(|| format!("OpenSTA gave no slow-swing report for {} {}", chain.name, edge.name()))?;
            let sta = parse_sta_path(block, stages, 1e-9).with_context(|| format!("{} {}", chain.name, edge.name()))?;
            let sta_slow = parse_sta_path(block_slow, stages, 1e-9).with_context(|| format!("{} {} (slow swing)", chain.name, edge.name()))?;
            runs.push((index, edge, 3.0 * sta.arrival + 500e-12));
            cases.push(PathCase {
                chain: chain.name.clone(),
                edge,
                stages: stages.clone(),
                sta,
                sta_slow,
                ngspice_total: f64::NAN,
                ngspice_stages: Vec::new(),
            });
        }
    }

    // ngspice
    let netlists = verify::netlist_paths(session, &cells.values().copied().collect::<Vec<_>>())?;
    let driver = session.driver()?;
    // chains in decks of at most DECK_CELLS cells: every transient of a deck solves all of its chains
    let groups = deck_groups(&with_stages.iter().map(|(c, _)| c.instances.len()).collect::<Vec<_>>());
    say(format!("ngspice: {} chain transients in {} processes in {}", runs.len(), groups.len(), folder.display()));
    let started = Instant::now();
    let mut results = Vec::new();
    for (number, group) in groups.iter().enumerate() {
        let chains: Vec<(Chain, Vec<Stage>)> = group.iter().map(|&i| with_stages[i].clone()).collect();
        let group_runs: Vec<(usize, Edge, f64)> = runs
            .iter()
            .filter_map(|&(index, edge, window)| group.iter().position(|&i| i == index).map(|k| (k, edge, window)))
            .collect();
        let deck = render_deck(&template, session, &chains, &cells, &netlists, &group_runs, &driver)?;
        let spice_folder = folder.join(format!("ngspice_{number}"));
        fs::create_dir_all(&spice_folder)?;
        let names: Vec<&str> = chains.iter().map(|(c, _)| c.name.as_str()).collect();
        let log = verify::simulate_deck(session, &spice_folder, &deck, group_runs.len()).with_context(|| format!("chains {}", names.join(", ")))?;
        let arities: Vec<usize> = group_runs.iter().map(|&(k, _, _)| chains[k].1.len() + 1).collect();
        results.extend(parse_path_results(&log, &arities).with_context(|| format!("chains {}", names.join(", ")))?);
    }
    let ngspice_wall = started.elapsed().as_secs_f64();
    if results.len() != cases.len() {
        bail!("ngspice gave {} path results for {} cases", results.len(), cases.len());
    }
    for (case, numbers) in cases.iter_mut().zip(results) {
        case.ngspice_total = numbers[0];
        case.ngspice_stages = numbers[1..].to_vec();
    }

    let outcome = report(session, &cases, (sta_wall, ngspice_wall))?;
    fs::create_dir_all(reports)?;
    let path = reports.join(format!("paths_{}_{}.md", session.name(), session.corner.name));
    fs::write(&path, &outcome.text)?;
    say(format!("wrote {}: worst path {:.2}% against 10%, {} misses", path.display(), outcome.worst * BOUND_SHARE * 100.0, outcome.misses));
    fs::remove_dir_all(&folder).ok();
    Ok(outcome.misses == 0)
}
