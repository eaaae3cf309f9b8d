use anyhow::{Context, Result, bail};
use std::collections::HashMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::cell::corner::Corner;
use crate::cell::kit::{self, Kit, Lib};
use crate::cell::netlist::Polarity;
use crate::chapter::effort;
use crate::chapter::fit::{self, DeviceDrive};
use crate::checks::pending;
use crate::solver::characterise::{Paths, Session};

pub const INVERTER: &str = "inv_1";
pub const HELD_BACK: &str = "held back";
const HEADER: &str = "corner,cell,pin,edge,name,value,unit";
const EDGES: [&str; 3] = ["rise", "fall", "mean"];

// FIGURES
#[derive(Clone, Debug, PartialEq)]
pub struct PinFigures {
    pub cell: String, // short name
    pub pin: String,
    pub effort: Option<(f64, f64)>, // mean g and p; none when held back
}

#[derive(Clone, Debug, PartialEq)]
pub struct CornerFigures {
    pub corner: String,
    pub nfet_reff_width: f64, // Ω·µm
    pub pfet_reff_width: f64, // Ω·µm
    pub gamma: f64,
    pub tau: f64, // s
    pub fo4: f64, // s
    pub p_inverter: f64,
    pub pins: Vec<PinFigures>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LibraryFigures {
    pub lib: Lib,
    pub corners: Vec<CornerFigures>,
    pub areas: Vec<(String, f64)>, // short cell, µm²
}

/// One effort CSV: tau and the FO4 delay in seconds, p of inv_1, and the mean g and p of every
/// pin the file has rows for.
#[derive(Clone, Debug, PartialEq)]
pub struct EffortFigures {
    pub corner: String,
    pub tau: f64,
    pub fo4: f64,
    pub p_inverter: f64,
    pub pins: Vec<PinFigures>,
}

impl EffortFigures {
    /// The expected pins in their order, each with its figures, or none where it is held back.
    /// Rows of cells that are not expected are passed over.
    pub fn pins_of(&self, origin: &str, expected: &[(String, String)], held_back: &[(String, String)]) -> Result<Vec<PinFigures>> {
        for found in &self.pins {
            let cell_expected = expected.iter().any(|(cell, _)| *cell == found.cell);
            if cell_expected && !expected.iter().any(|(cell, pin)| *cell == found.cell && *pin == found.pin) {
                bail!("{origin}: {} has no pin {}, yet the file gives its g and p", found.cell, found.pin);
            }
        }

        let mut pins = Vec::new();
        for (cell, pin) in expected {
            let found = self.pins.iter().find(|p| p.cell == *cell && p.pin == *pin);
            let listed = held_back.iter().any(|(c, p)| c == cell && p == pin);
            match (found, listed) {
                (Some(found), false) => pins.push(found.clone()),
                (None, true) => pins.push(PinFigures { cell: cell.clone(), pin: pin.clone(), effort: None }),
                (Some(_), true) => bail!(
                    "{origin}: {cell} {pin} has g and p rows although it stands on the pending list as held back, so the file and the list disagree and the effort fit must run again"
                ),
                (None, false) => bail!(
                    "{origin}: no g or p rows for {cell} {pin}, which does not stand on the pending list, so the effort gate failed on it (see the effort report)"
                ),
            }
        }
        Ok(pins)
    }
}

// EFFORT CSV
fn number(text: &str, origin: &str, line: usize) -> Result<f64> {
    let value: f64 = text.parse().map_err(|_| anyhow::anyhow!("{origin} line {line}: value {text:?} is not a number"))?;
    if !value.is_finite() {
        bail!("{origin} line {line}: value {text} is not finite");
    }
    Ok(value)
}

/// tau, FO4 and p of inv_1 and the mean g and p per pin from the text of an effort CSV of one corner.
pub fn read_effort(text: &str, origin: &str, corner: &str) -> Result<EffortFigures> {
    let mut lines = text.lines().map(|line| line.trim_end_matches('\r')).enumerate().map(|(index, line)| (index + 1, line));
    match lines.next() {
        Some((_, HEADER)) => {}
        Some((_, other)) => bail!("{origin} line 1: header {other:?}, expected {HEADER:?}"),
        None => bail!("{origin} line 1: the file is empty, expected the header {HEADER:?}"),
    }

    let mut scalars: HashMap<&str, (f64, usize)> = HashMap::new();
    let mut efforts: HashMap<(String, String, String, String), (f64, usize)> = HashMap::new();
    let mut order: Vec<(String, String)> = Vec::new();
    let mut last = 1;
    for (line, row) in lines {
        last = line;
        let fields: Vec<&str> = row.split(',').collect();
        let [row_corner, cell, pin, edge, name, value, unit] = fields.as_slice() else {
            bail!("{origin} line {line}: {} fields where the header has 7: {row:?}", fields.len());
        };
        if *row_corner != corner {
            bail!("{origin} line {line}: corner {row_corner:?} in the file of {corner}");
        }
        let value = number(value, origin, line)?;

        match *name {
            "tau" | "fo4" | "p_inv" => {
                if !(cell.is_empty() && pin.is_empty() && edge.is_empty()) {
                    bail!("{origin} line {line}: {name} belongs to no cell, pin or edge: {row:?}");
                }
                let want = if *name == "p_inv" { "" } else { "s" };
                if *unit != want {
                    bail!("{origin} line {line}: {name} in {unit:?}, expected {want:?}");
                }
                if *name != "p_inv" && value <= 0.0 {
                    bail!("{origin} line {line}: {name} {value:e} s is not positive");
                }
                if let Some((_, first)) = scalars.insert(name, (value, line)) {
                    bail!("{origin} line {line}: a second {name} row, the first is line {first}");
                }
            }
            "g" | "p" => {
                if cell.is_empty() || pin.is_empty() {
                    bail!("{origin} line {line}: {name} without its cell and pin: {row:?}");
                }
                if !EDGES.contains(edge) {
                    bail!("{origin} line {line}: edge {edge:?}, expected rise, fall or mean");
                }
                if !unit.is_empty() {
                    bail!("{origin} line {line}: {name} is in units of tau, yet the row gives {unit:?}");
                }
                let pair = (cell.to_string(), pin.to_string());
                if !order.contains(&pair) {
                    order.push(pair);
                }
                let key = (cell.to_string(), pin.to_string(), edge.to_string(), name.to_string());
                if let Some((_, first)) = efforts.insert(key, (value, line)) {
                    bail!("{origin} line {line}: a second {name} row for {cell} {pin} {edge}, the first is line {first}");
                }
            }
            _ => bail!("{origin} line {line}: unknown figure {name:?}"),
        }
    }

    let rows = if last < 2 { " (the file has only its header)".to_string() } else { format!(" in lines 2 to {last}") };
    let scalar = |name: &str| -> Result<f64> {
        scalars.get(name).map(|(value, _)| *value).with_context(|| format!("{origin}: no {name} row{rows}"))
    };
    let (tau, fo4, p_inverter) = (scalar("tau")?, scalar("fo4")?, scalar("p_inv")?);

    // every pin needs all six rows, though only the mean is shown
    let mut pins = Vec::new();
    for (cell, pin) in order {
        let mut mean = (0.0, 0.0);
        for edge in EDGES {
            for name in ["g", "p"] {
                let key = (cell.clone(), pin.clone(), edge.to_string(), name.to_string());
                let Some((value, _)) = efforts.get(&key) else {
                    bail!("{origin}: {cell} {pin} has no {name} row for the {edge} edge{rows}");
                };
                if edge == "mean" {
                    if name == "g" { mean.0 = *value } else { mean.1 = *value }
                }
            }
        }
        pins.push(PinFigures { cell, pin, effort: Some(mean) });
    }
    Ok(EffortFigures { corner: corner.to_string(), tau, fo4, p_inverter, pins })
}

/// The effort CSV that `skreff fit LIB --check` wrote for one corner.
pub fn load_effort(build: &Path, lib: Lib, corner: &str) -> Result<EffortFigures> {
    let path = effort::csv_path(build, lib.name(), corner);
    if !path.is_file() {
        bail!(
            "effort figures {} are missing. Run `make fit-check` (or `skreff fit {} --check`) first",
            path.display(),
            lib.name()
        );
    }
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    read_effort(&text, &path.display().to_string(), corner)
}

// GATHER
/// Reff·W of inv_1's nfet and pfet (Ω·µm) and gamma, as `skreff fit` takes them.
fn inverter_drive(session: &Session, say: &(dyn Fn(String) + Sync)) -> Result<(f64, f64, f64)> {
    let inverter = session.prepare(INVERTER, &mut |line| say(line))?;
    let reff_width = |polarity: Polarity| -> Result<f64> {
        let device = inverter.cell.devices.iter().find(|d| d.key.polarity() == polarity).context("inv_1 lacks a device")?;
        let table = inverter.tables.get(&device.key.id()).with_context(|| format!("no table for {}", device.key.id()))?;
        Ok(DeviceDrive::new(&device.key, table, session.corner.vdd)?.reff_per_width())
    };
    let (nfet, pfet) = (reff_width(Polarity::N)?, reff_width(Polarity::P)?);
    Ok((nfet, pfet, fit::gamma(pfet, nfet)?))
}

/// The figures of one library at the three tt corners of `skreff fit`. The effort CSVs must
/// exist already; device tables missing for inv_1 are swept here.
pub fn gather(paths: &Paths, kit: &Kit, lib: Lib, cells: &[String], say: &(dyn Fn(String) + Sync)) -> Result<LibraryFigures> {
    let cells: Vec<String> = cells.iter().map(|cell| lib.full_cell(cell)).collect();
    let inverter = lib.full_cell(INVERTER);
    if !cells.contains(&inverter) {
        bail!("the figures need inv_1 among the cells of {}: Reff, gamma and tau come from it", lib.name());
    }
    let corners = fit::CORNERS.iter().map(|name| Corner::parse(name)).collect::<Result<Vec<_>>>()?;

    // pins and the held-back list
    let mut expected = Vec::new();
    for cell in &cells {
        let (subckt, made) = paths.ensure_netlist(kit, lib, cell)?;
        if made {
            say(format!("extracted {cell}"));
        }
        expected.extend(subckt.inputs().into_iter().map(|pin| (fit::short_name(cell).to_string(), pin)));
    }
    let pending_path = paths.root.join(pending::DEFAULT_PATH);
    let held_back = effort::listed_pins(&pending::load(&pending_path)?, lib.name()).with_context(|| pending_path.display().to_string())?;

    // effort figures, read ahead of any simulation
    let mut efforts = Vec::new();
    for corner in &corners {
        let origin = effort::csv_path(&paths.build, lib.name(), &corner.name).display().to_string();
        let figures = load_effort(&paths.build, lib, &corner.name)?;
        let pins = figures.pins_of(&origin, &expected, &held_back)?;
        efforts.push((figures, pins));
    }

    // device drive
    fit::sweep_corners(paths, kit, lib, &corners, std::slice::from_ref(&inverter), say)?;
    let drives = fit::each_corner(paths, kit, lib, &corners, "figures", &|session| inverter_drive(session, say))?;

    // areas
    let lef_path = kit.lef_path(lib);
    let lef = kit.read(&lef_path)?;
    let areas = cells
        .iter()
        .map(|cell| Ok((fit::short_name(cell).to_string(), kit::lef_area(&lef, cell).with_context(|| lef_path.display().to_string())?)))
        .collect::<Result<Vec<_>>>()?;

    let corners = corners
        .iter()
        .zip(efforts)
        .zip(drives)
        .map(|((corner, (figures, pins)), (nfet, pfet, gamma))| CornerFigures {
            corner: corner.name.clone(),
            nfet_reff_width: nfet,
            pfet_reff_width: pfet,
            gamma,
            tau: figures.tau,
            fo4: figures.fo4,
            p_inverter: figures.p_inverter,
            pins,
        })
        .collect();
    Ok(LibraryFigures { lib, corners, areas })
}

// RENDER
type Printed = fn(&CornerFigures) -> String;

fn same_shape(hd: &LibraryFigures, hdll: &LibraryFigures) -> Result<()> {
    if hd.lib != Lib::Hd || hdll.lib != Lib::Hdll {
        bail!("the figures are set as hd beside hdll, got {} and {}", hd.lib.name(), hdll.lib.name());
    }
    let names = |figures: &LibraryFigures| figures.corners.iter().map(|c| c.corner.clone()).collect::<Vec<_>>();
    if hd.corners.is_empty() || names(hd) != names(hdll) {
        bail!("hd and hdll need the same corners, got {:?} and {:?}", names(hd), names(hdll));
    }
    let cells = |figures: &LibraryFigures| figures.areas.iter().map(|(cell, _)| cell.clone()).collect::<Vec<_>>();
    if cells(hd) != cells(hdll) {
        bail!("hd and hdll need the same cells, got {:?} and {:?}", cells(hd), cells(hdll));
    }
    let rows = |corner: &CornerFigures| corner.pins.iter().map(|p| (p.cell.clone(), p.pin.clone())).collect::<Vec<_>>();
    let pins = rows(&hd.corners[0]);
    for figures in [hd, hdll] {
        for corner in &figures.corners {
            if rows(corner) != pins {
                bail!("{} at {} has other pins than hd at {}", figures.lib.name(), corner.corner, hd.corners[0].corner);
            }
        }
    }

    // finite figures
    for figures in [hd, hdll] {
        for corner in &figures.corners {
            let values = [corner.nfet_reff_width, corner.pfet_reff_width, corner.gamma, corner.tau, corner.fo4, corner.p_inverter];
            let efforts = corner.pins.iter().filter_map(|p| p.effort).flat_map(|(g, p)| [g, p]);
            if !values.into_iter().chain(efforts).all(f64::is_finite) {
                bail!("{} at {}: a figure is not finite", figures.lib.name(), corner.corner);
            }
        }
        if let Some((cell, area)) = figures.areas.iter().find(|(_, area)| !(area.is_finite() && *area > 0.0)) {
            bail!("{} {cell}: area {area} µm² is not positive", figures.lib.name());
        }
    }
    Ok(())
}

fn temperature(corner: &str) -> Result<String> {
    Ok(format!("{:.0} °C", Corner::parse(corner)?.temp))
}

/// The chapter's figures of hd and hdll side by side, as a markdown section.
pub fn render(hd: &LibraryFigures, hdll: &LibraryFigures) -> Result<String> {
    same_shape(hd, hdll)?;
    let mut text = String::new();
    writeln!(text, "## The chapter's figures\n")?;
    writeln!(
        text,
        "Reff·W of each device of inv_1 is VDD over its saturation current at |Vgs| = |Vds| = VDD in our device tables, as \
         \"Inverter speed and propagation delay\" defines Reff in section 4.1.2 (eq 4.4), and gamma is the pfet's Reff·W over \
         the nfet's (section 4.3, eq 4.12). tau, the FO4 delay of inv_1 and g and p of every pin come from the solver's fanout \
         chains of `skreff fit --check`, fitted to the line d = tau·(g·h + p) of section 4.4 (eqs 4.14 and 4.15) with tau the \
         mean slope of inv_1, so that its g is 1. The areas are the cells' SIZE in each kit's LEF.\n"
    )?;

    // columns
    let mut header = String::from("|");
    let mut rule = String::from("|---|");
    let mut columns: Vec<(&CornerFigures, &CornerFigures)> = Vec::new();
    for pair in hd.corners.iter().zip(&hdll.corners) {
        let temp = temperature(&pair.0.corner)?;
        write!(header, " hd at {temp} | hdll at {temp} |")?;
        rule.push_str("---|---|");
        columns.push(pair);
    }

    // library figures
    let rows: [(&str, Printed); 6] = [
        ("Reff·W of the nfet (kΩ·µm)", |c| format!("{:.2}", c.nfet_reff_width / 1e3)),
        ("Reff·W of the pfet (kΩ·µm)", |c| format!("{:.2}", c.pfet_reff_width / 1e3)),
        ("gamma", |c| format!("{:.3}", c.gamma)),
        ("tau (ps)", |c| format!("{:.1}", c.tau * 1e12)),
        ("FO4 delay (ps)", |c| format!("{:.1}", c.fo4 * 1e12)),
        ("p of inv_1", |c| format!("{:.2}", c.p_inverter)),
    ];
    writeln!(text, "| figure {header}")?;
    writeln!(text, "{rule}")?;
    for (label, value) in rows {
        let cells: Vec<String> = columns.iter().flat_map(|(of_hd, of_hdll)| [value(of_hd), value(of_hdll)]).collect();
        writeln!(text, "| {label} | {} |", cells.join(" | "))?;
    }

    // g and p per pin
    writeln!(
        text,
        "\nEach entry below gives g / p of one input pin, their means over the rising and falling output. \
         A pin that stands on signoff/pending as {}LIB/CELL/PIN is held back by the effort gate and has no figures.\n",
        effort::PENDING_PREFIX
    )?;
    writeln!(text, "| cell | pin {header}")?;
    writeln!(text, "|---{rule}")?;
    let effort_text = |pin: &PinFigures| match pin.effort {
        Some((g, p)) => format!("{g:.2} / {p:.2}"),
        None => HELD_BACK.to_string(),
    };
    for (index, pin) in hd.corners[0].pins.iter().enumerate() {
        let cells: Vec<String> = columns.iter().flat_map(|(of_hd, of_hdll)| [effort_text(&of_hd.pins[index]), effort_text(&of_hdll.pins[index])]).collect();
        writeln!(text, "| {} | {} | {} |", pin.cell, pin.pin, cells.join(" | "))?;
    }

    // areas
    writeln!(text, "\n| cell | hd (µm²) | hdll (µm²) | hdll / hd |")?;
    writeln!(text, "|---|---|---|---|")?;
    for ((cell, of_hd), (_, of_hdll)) in hd.areas.iter().zip(&hdll.areas) {
        writeln!(text, "| {cell} | {of_hd:.3} | {of_hdll:.3} | {:.2} |", of_hdll / of_hd)?;
    }
    Ok(text)
}
