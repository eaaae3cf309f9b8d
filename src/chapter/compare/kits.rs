use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;

use super::{Arc, index_slew, margin_percent};
use crate::cell::kit::{Kit, Lib};
use crate::liberty::{self, Template};
use crate::solver::characterise;
use crate::solver::measure::{Edge, Thresholds};

/// The corners that both kits ship: ours and the kits' name for it. tt_025C_1v80 stands for
/// our tt_027C_1v80, within signoff's 2 C.
pub const SHARED_CORNERS: [(&str, &str); 3] = [("tt_027C_1v80", "tt_025C_1v80"), ("ss_n40C_1v44", "ss_n40C_1v44"), ("ff_100C_1v95", "ff_100C_1v95")];

/// The shared corner whose kit margins set the band of every corner of a process.
pub fn shared_corner(process: &str) -> Result<&'static str> {
    SHARED_CORNERS
        .iter()
        .map(|(ours, _)| *ours)
        .find(|ours| ours.split('_').next() == Some(process))
        .with_context(|| format!("process {process} has no corner that both kits ship, so its verdicts have no band"))
}

pub fn kit_corner(ours: &str) -> Option<&'static str> {
    SHARED_CORNERS.iter().find(|(name, _)| *name == ours).map(|(_, kit)| *kit)
}

/// Seconds in a Liberty time_unit ("1ns").
pub fn time_unit_seconds(unit: &str) -> Result<f64> {
    let digits = unit.trim_end_matches(|c: char| c.is_ascii_alphabetic());
    let scale = match unit[digits.len()..].to_ascii_lowercase().as_str() {
        "ns" => 1e-9,
        "ps" => 1e-12,
        "us" => 1e-6,
        _ => bail!("time_unit {unit:?} is not in ns, ps or us"),
    };
    match digits.parse::<f64>() {
        Ok(number) if number.is_finite() && number > 0.0 => Ok(number * scale),
        _ => bail!("time_unit {unit:?} has no positive scale"),
    }
}

// ONE KIT LIBRARY
/// A kit Liberty file held in memory with its templates, units and thresholds.
pub struct KitLibrary {
    pub origin: String,
    text: String,
    templates: BTreeMap<String, Template>,
    seconds: f64,
    farads: f64,
    pub thresholds: Thresholds,
}

/// The kit's delay of one arc and output edge at one physical point.
#[derive(Clone, Debug, PartialEq)]
pub struct KitDelay {
    pub delay: f64,
    pub index_slew: f64,
    /// the `when` of the slowest timing group, where the kit has several
    pub when: Option<String>,
}

impl KitLibrary {
    pub fn load(kit: &Kit, lib: Lib, corner: &str) -> Result<KitLibrary> {
        let path = kit.liberty_path(lib, corner);
        let text = kit.read(&path)?;
        KitLibrary::from_text(text, &path.display().to_string())
    }

    pub fn from_text(text: String, origin: &str) -> Result<KitLibrary> {
        let header = liberty::read_header(&text, origin)?;
        let templates = liberty::read_templates(&text, origin)?;
        let seconds = time_unit_seconds(&header.time_unit).with_context(|| origin.to_string())?;
        let farads = crate::checks::verify::load_unit_farads(&header).with_context(|| origin.to_string())?;
        Ok(KitLibrary { origin: origin.to_string(), thresholds: characterise::thresholds(&header), text, templates, seconds, farads })
    }

    /// Bilinear on the kit's own index at the index slew of a `physical` 20-80% input edge
    /// and `load` farads, the slowest of the arc's `when` groups.
    pub fn delay(&self, cell: &str, arc: &Arc, physical: f64, load: f64) -> Result<KitDelay> {
        let table = match arc.output_edge {
            Edge::Rise => "cell_rise",
            Edge::Fall => "cell_fall",
        };
        let tables = liberty::read_arc_tables(&self.text, &self.origin, &self.templates, cell, &arc.output, &arc.pin, table)?;
        let mut slowest: Option<KitDelay> = None;
        for found in &tables {
            let input_edge = match (found.timing_sense.as_str(), arc.output_edge) {
                ("negative_unate", Edge::Rise) | ("positive_unate", Edge::Fall) => Edge::Fall,
                ("negative_unate", Edge::Fall) | ("positive_unate", Edge::Rise) => Edge::Rise,
                (sense, _) => bail!("{}: {cell} {arc} is {sense}, so no single input edge drives it", self.origin),
            };
            let index = index_slew(&self.thresholds, input_edge, physical)?;
            let value = lookup(&found.table, index / self.seconds, load / self.farads)
                .with_context(|| format!("{}: {table} of {cell} {}->{}", self.origin, arc.pin, arc.output))?;
            let delay = KitDelay { delay: value * self.seconds, index_slew: index, when: found.when.clone() };
            if slowest.as_ref().is_none_or(|held| delay.delay > held.delay) {
                slowest = Some(delay);
            }
        }
        slowest.context("no table")
    }
}

/// Bilinear inside the table's index; a point outside it is refused rather than extrapolated.
pub fn lookup(table: &liberty::LibertyTable, slew: f64, load: f64) -> Result<f64> {
    let inside = |index: &[f64], x: f64| index.first().is_some_and(|first| x >= *first) && index.last().is_some_and(|last| x <= *last);
    if !inside(&table.index_1, slew) || !inside(&table.index_2, load) {
        bail!("the point (slew {slew}, load {load}) lies outside the index {:?} by {:?}", table.index_1, table.index_2);
    }
    let value = liberty::bilinear(&table.index_1, &table.index_2, &table.values, slew, load);
    if !value.is_finite() {
        bail!("the table gives no finite value at (slew {slew}, load {load})");
    }
    Ok(value)
}

// MARGINS OF THE KITS
#[derive(Clone, Debug, PartialEq)]
pub struct KitMargin {
    pub hd: KitDelay,
    pub hdll: KitDelay,
    /// (hdll - hd) / hd in percent
    pub margin: f64,
}

/// The kits' margin of every arc at one shared corner, both kits read at the same physical point.
pub fn margins(hd: &KitLibrary, hdll: &KitLibrary, arcs: &[Arc], physical: f64, load: f64) -> Result<Vec<(Arc, KitMargin)>> {
    arcs.iter()
        .map(|arc| {
            let hd_delay = hd.delay(&Lib::Hd.full_cell(&arc.cell), arc, physical, load)?;
            let hdll_delay = hdll.delay(&Lib::Hdll.full_cell(&arc.cell), arc, physical, load)?;
            let margin = margin_percent(hd_delay.delay, hdll_delay.delay).with_context(|| format!("kits' {arc}"))?;
            Ok((arc.clone(), KitMargin { hd: hd_delay, hdll: hdll_delay, margin }))
        })
        .collect()
}

/// Both kits' margins at each shared corner in `corners`.
pub fn read_margins(kit: &Kit, corners: &[&str], arcs: &[Arc], physical: f64, load: f64) -> Result<BTreeMap<String, Vec<(Arc, KitMargin)>>> {
    let mut found = BTreeMap::new();
    for ours in corners {
        let kit_name = kit_corner(ours).with_context(|| format!("{ours} is not a corner that both kits ship"))?;
        let hd = KitLibrary::load(kit, Lib::Hd, kit_name)?;
        let hdll = KitLibrary::load(kit, Lib::Hdll, kit_name)?;
        found.insert(ours.to_string(), margins(&hd, &hdll, arcs, physical, load)?);
    }
    Ok(found)
}
