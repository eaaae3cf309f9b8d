use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use plotters::prelude::*;
use serde_json::Value;

use crate::cell::kit::Lib;
use crate::cell::netlist::Flavour;
use crate::checks::verify::{median, today};

pub const BIN_PERCENT: f64 = 5.0;
/// The report's histogram rows and the plot stop at plus and minus this many percent
pub const SHOWN_PERCENT: f64 = 100.0;
/// Percentage points our median may sit from signoff's figure of the same corner
pub const FIGURE_TOLERANCE: f64 = 0.01;
pub const HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";
const FURTHEST: usize = 5;
const SHOWN_BINS: i64 = (SHOWN_PERCENT / BIN_PERCENT) as i64;

type Shown = (usize, BTreeMap<i64, usize>, usize); // below, inside by bin, at or above

// ROWS
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Table {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl Table {
    pub fn parse(text: &str) -> Option<Table> {
        match text {
            "cell_rise" => Some(Table::CellRise),
            "cell_fall" => Some(Table::CellFall),
            "rise_transition" => Some(Table::RiseTransition),
            "fall_transition" => Some(Table::FallTransition),
            _ => None,
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Table::CellRise => "cell_rise",
            Table::CellFall => "cell_fall",
            Table::RiseTransition => "rise_transition",
            Table::FallTransition => "fall_transition",
        }
    }

    pub fn is_delay(&self) -> bool {
        matches!(self, Table::CellRise | Table::CellFall)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub cell: String,
    pub arc: String,
    pub table: Table,
    pub index: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl Row {
    pub fn error(&self) -> f64 {
        signed_error(self.own_ps, self.kit_ps)
    }
}

/// Signed error in percent of the kit's magnitude. Scaling before the division keeps
/// whole-percent errors of whole-picosecond values exact, so they land on their bin edge.
pub fn signed_error(own: f64, kit: f64) -> f64 {
    (own - kit) * 100.0 / kit.abs()
}

/// Bin k holds errors in [5k, 5k + 5) percent.
pub fn bin(error: f64) -> i64 {
    (error / BIN_PERCENT).floor() as i64
}

/// Linear between closest ranks: rank p/100 * (n - 1) of the sorted values, counted from 0.
pub fn percentile(values: &[f64], percent: f64) -> Option<f64> {
    if values.is_empty() || values.iter().any(|v| v.is_nan()) || !(0.0..=100.0).contains(&percent) {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let rank = percent / 100.0 * (sorted.len() - 1) as f64;
    let below = rank.floor() as usize;
    let above = rank.ceil() as usize;
    Some(sorted[below] + (rank - below as f64) * (sorted[above] - sorted[below]))
}

pub fn read_rows(path: &Path, lib: Lib) -> Result<Vec<Row>> {
    if !path.is_file() {
        bail!("missing {} (signoff shipped a median for this corner, so its reference CSV must exist)", path.display());
    }
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    if text.is_empty() {
        bail!("{} is empty", path.display());
    }

    let mut lines = text.lines().enumerate().map(|(number, line)| (number + 1, line.trim_end_matches('\r')));
    let (_, header) = lines.next().context("no header")?;
    if header != HEADER {
        bail!("{}:1: header '{header}' is not '{HEADER}'", path.display());
    }

    let mut rows = Vec::new();
    for (number, line) in lines {
        let at = || format!("{}:{number}", path.display());
        let fields: Vec<&str> = line.split(',').collect();
        let [cell, arc, _timing_type, table, index, own, kit] = fields[..] else {
            bail!("{}: {} fields where the header has 7: '{line}'", at(), fields.len());
        };
        if !cell.starts_with(lib.prefix()) {
            bail!("{}: cell '{cell}' is not of {}", at(), lib.library());
        }
        let table = Table::parse(table)
            .with_context(|| format!("{}: unknown table '{table}' (cell_rise, cell_fall, rise_transition or fall_transition)", at()))?;
        let number_of = |name: &str, text: &str| -> Result<f64> {
            match text.trim().parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => bail!("{}: {name} '{text}' is not a finite number", at()),
            }
        };
        let own_ps = number_of("own_ps", own)?;
        let kit_ps = number_of("kit_ps", kit)?;
        if kit_ps == 0.0 {
            bail!("{}: kit_ps is zero, so the relative error has no value", at());
        }
        rows.push(Row { cell: cell.to_string(), arc: arc.to_string(), table, index: index.to_string(), own_ps, kit_ps });
    }
    if rows.is_empty() {
        bail!("{} holds its header and no rows", path.display());
    }
    Ok(rows)
}

// SUMMARY
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub count: usize,
    pub bins: BTreeMap<i64, usize>,
    pub p10: Option<f64>,
    pub p90: Option<f64>,
}

impl Spread {
    fn of(errors: &[f64]) -> Spread {
        let mut bins = BTreeMap::new();
        for &error in errors {
            *bins.entry(bin(error)).or_insert(0) += 1;
        }
        Spread { count: errors.len(), bins, p10: percentile(errors, 10.0), p90: percentile(errors, 90.0) }
    }

    /// Counts below the shown range, bin by bin inside it, and at or above it.
    fn shown(&self) -> Shown {
        let below = self.bins.range(..-SHOWN_BINS).map(|(_, count)| count).sum();
        let above = self.bins.range(SHOWN_BINS..).map(|(_, count)| count).sum();
        let inside = self.bins.range(-SHOWN_BINS..SHOWN_BINS).map(|(&k, &count)| (k, count)).collect();
        (below, inside, above)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub entries: usize,
    pub median: f64, // of |error|, delays and slews together
    pub delays: Spread,
    pub slews: Spread,
}

pub fn summarise<'a>(rows: impl IntoIterator<Item = &'a Row>) -> Result<Summary> {
    let mut delays = Vec::new();
    let mut slews = Vec::new();
    let mut magnitudes = Vec::new();
    for row in rows {
        let error = row.error();
        magnitudes.push(error.abs());
        if row.table.is_delay() { delays.push(error) } else { slews.push(error) }
    }
    let median = median(&magnitudes).context("no entries to summarise")?;
    Ok(Summary { entries: magnitudes.len(), median, delays: Spread::of(&delays), slews: Spread::of(&slews) })
}

// SIGNOFF OUTPUT
/// Corner names of a signoff configuration, from its [[corner]] tables only.
pub fn corner_names(toml: &Path) -> Result<Vec<String>> {
    let text = fs::read_to_string(toml).with_context(|| format!("cannot read {}", toml.display()))?;
    let mut names = Vec::new();
    for (table, key, value) in crate::checks::pending::entries(&text) {
        if table == "corner" && key == "name" {
            let name = value.trim_matches('"').to_string();
            if !names.contains(&name) {
                names.push(name);
            }
        }
    }
    if names.is_empty() {
        bail!("{} lists no [[corner]] names", toml.display());
    }
    Ok(names)
}

#[derive(Clone, Debug, Default)]
pub struct Reference {
    pub figures: BTreeMap<String, f64>, // corner -> median |error| in percent
    pub notes: BTreeMap<String, String>, // corner -> why it was not compared
}

pub fn read_reference(path: &Path) -> Result<Reference> {
    if !path.is_file() {
        bail!("missing {} (signoff has not finished this configuration)", path.display());
    }
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let json: Value = serde_json::from_str(&text).with_context(|| format!("{} is not JSON", path.display()))?;
    let check = json.pointer("/checks/reference").with_context(|| format!("{} holds no checks.reference", path.display()))?;

    let mut reference = Reference::default();
    if let Some(figures) = check.get("figures").and_then(Value::as_object) {
        for (key, figure) in figures {
            let Some(corner) = key
                .strip_prefix("kit_median_error_")
                .and_then(|rest| rest.strip_suffix("_plain_pct").or_else(|| rest.strip_suffix("_extracted_pct")))
            else {
                continue;
            };
            let value = figure
                .get("value")
                .and_then(Value::as_f64)
                .with_context(|| format!("{}: figure {key} has no numeric value", path.display()))?;
            reference.figures.insert(corner.to_string(), value);
        }
    }
    if let Some(notes) = check.get("notes").and_then(Value::as_array) {
        for note in notes.iter().filter_map(Value::as_str) {
            let Some((corner, reason)) = note.strip_prefix("corner ").and_then(|rest| rest.split_once(" was not compared: ")) else {
                continue;
            };
            reference.notes.insert(corner.to_string(), reason.to_string());
        }
    }
    Ok(reference)
}

/// The library's signoff configurations: the sample and automotive corners on the plain
/// netlists, then the tt corners on the extracted netlists.
pub fn configurations(lib: Lib) -> [String; 3] {
    [lib.name().to_string(), format!("{}_automotive", lib.name()), Flavour::Extracted.library_name(lib)]
}

fn flavour_of(configuration: &str) -> Flavour {
    if configuration.ends_with("_extracted") { Flavour::Extracted } else { Flavour::Plain }
}

#[derive(Clone, Debug)]
pub enum Reading {
    Compared(Comparison),
    NotCompared(String),
}

#[derive(Clone, Debug)]
pub struct Comparison {
    pub csv: PathBuf,
    pub figure: f64,
    pub rows: Vec<Row>,
    pub summary: Summary,
}

#[derive(Clone, Debug)]
pub struct Corner {
    pub name: String,
    pub configuration: String,
    pub flavour: Flavour,
    pub reading: Reading,
}

impl Corner {
    /// The corner's name, with the flavour where it is not the plain one.
    pub fn label(&self) -> String {
        match self.flavour {
            Flavour::Plain => self.name.clone(),
            Flavour::Extracted => format!("{} extracted", self.name),
        }
    }
}

/// Every corner of the library's configurations; a corner held by two of one flavour is read
/// from the first.
pub fn gather(root: &Path, signoff: &Path, lib: Lib) -> Result<Vec<Corner>> {
    let mut corners: Vec<Corner> = Vec::new();
    for configuration in configurations(lib) {
        let flavour = flavour_of(&configuration);
        let toml = root.join("signoff").join(format!("{configuration}.toml"));
        let names = corner_names(&toml)?;
        let folder = root.join(signoff).join(&configuration);
        let report = folder.join("report.json");
        let reference = read_reference(&report)?;

        for name in names {
            if corners.iter().any(|corner| corner.name == name && corner.flavour == flavour) {
                continue;
            }
            let reading = match (reference.figures.get(&name), reference.notes.get(&name)) {
                (Some(_), Some(_)) => bail!("{} holds both a median and a not-compared note for corner {name}", report.display()),
                (None, None) => bail!(
                    "{} holds neither a median nor a not-compared note for corner {name} of {}",
                    report.display(),
                    toml.display()
                ),
                (None, Some(reason)) => Reading::NotCompared(reason.clone()),
                (Some(&figure), None) => {
                    let csv = folder.join("models").join(format!("reference.{name}.csv"));
                    let rows = read_rows(&csv, lib)?;
                    let summary = summarise(&rows)?;
                    if (summary.median - figure).abs() > FIGURE_TOLERANCE {
                        bail!(
                            "median |error| of {} is {:.6} %, but signoff's figure in {} is {:.6} %, more than {FIGURE_TOLERANCE} points apart",
                            csv.display(),
                            summary.median,
                            report.display(),
                            figure
                        );
                    }
                    Reading::Compared(Comparison { csv, figure, rows, summary })
                }
            };
            corners.push(Corner { name, configuration: configuration.clone(), flavour, reading });
        }
    }
    Ok(corners)
}

// REPORT
fn percent(value: Option<f64>) -> String {
    value.map_or("no entries".to_string(), |v| format!("{v:.2}"))
}

fn bin_label(k: i64) -> String {
    let low = k as f64 * BIN_PERCENT;
    format!("[{low}, {})", low + BIN_PERCENT)
}

fn histogram_table(text: &mut String, corners: &[(&str, &Spread)]) -> Result<()> {
    let shown: Vec<Shown> = corners.iter().map(|(_, spread)| spread.shown()).collect();
    let keys: Vec<i64> = shown.iter().flat_map(|(_, inside, _)| inside.keys().copied()).collect();

    write!(text, "| error (%) |")?;
    for (name, _) in corners {
        write!(text, " {name} |")?;
    }
    writeln!(text, "\n|---|{}", "---:|".repeat(corners.len()))?;

    let line = |text: &mut String, label: String, count: &dyn Fn(&Shown) -> usize| -> Result<()> {
        write!(text, "| {label} |")?;
        for counts in &shown {
            write!(text, " {} |", count(counts))?;
        }
        writeln!(text)?;
        Ok(())
    };
    line(text, format!("below -{SHOWN_PERCENT}"), &|(below, _, _)| *below)?;
    if let (Some(&low), Some(&high)) = (keys.iter().min(), keys.iter().max()) {
        for k in low..=high {
            line(text, bin_label(k), &|(_, inside, _)| inside.get(&k).copied().unwrap_or(0))?;
        }
    }
    line(text, format!("{SHOWN_PERCENT} and above"), &|(_, _, above)| *above)?;
    Ok(())
}

fn furthest_rows(text: &mut String, rows: &mut [(&str, &Row)]) -> Result<()> {
    rows.sort_by(|a, b| b.1.error().abs().total_cmp(&a.1.error().abs()));
    for (corner, row) in rows.iter().take(FURTHEST) {
        writeln!(
            text,
            "| {corner} | {} | {} | {} | {} | {} | {} | {:.1} |",
            row.cell,
            row.arc,
            row.table.name(),
            row.index,
            row.own_ps,
            row.kit_ps,
            row.error()
        )?;
    }
    Ok(())
}

pub fn render(lib: Lib, signoff: &Path, corners: &[Corner], date: &str) -> Result<String> {
    let compared: Vec<(&Corner, &Comparison)> = corners
        .iter()
        .filter_map(|corner| match &corner.reading {
            Reading::Compared(comparison) => Some((corner, comparison)),
            Reading::NotCompared(_) => None,
        })
        .collect();
    if compared.is_empty() {
        bail!("signoff compared no corner of {}, so there is no kit error to report", lib.library());
    }
    let pooled = summarise(compared.iter().filter(|(corner, _)| corner.flavour == Flavour::Plain).flat_map(|(_, comparison)| comparison.rows.iter()))?;
    let [first, second, third] = configurations(lib);
    let folders: Vec<String> = configurations(lib).iter().map(|name| signoff.join(name).display().to_string()).collect();

    let mut text = String::new();
    writeln!(text, "# Kit error of {}\n", lib.library())?;
    writeln!(
        text,
        "We compare our written Liberty tables of {} with the tables the kit ships, entry by entry. \
         signoff's reference check pairs the two at every corner the kit has tables for and keeps the pairs in models/reference.CORNER.csv of its out folder. \
         Every row is one entry of a cell_rise, cell_fall, rise_transition or fall_transition table, with our value and the kit's in ps. \
         The error of an entry is (own - kit) / |kit| x 100 %, and it is negative where our entry is below the kit's. \
         The corners are those of signoff/{first}.toml and signoff/{second}.toml on the plain netlists, where a corner held by both is read from the first, \
         and those of signoff/{third}.toml on the layout extracted with its capacitance, which are marked extracted. \
         The pooled figures and the plot are of the plain netlists.\n",
        lib.library()
    )?;
    writeln!(
        text,
        "This file and kit_error_{}.svg were generated by `skreff kit-error --lib {}` on {date} from {}. Edits are lost at the next run.\n",
        lib.name(),
        lib.name(),
        folders.join(", ")
    )?;

    // corners
    writeln!(text, "## Corners\n")?;
    writeln!(
        text,
        "Our median of |error| over every entry of a corner, delays and slews together, must agree with signoff's figure \
         (checks.reference.figures in report.json) within {FIGURE_TOLERANCE} percentage points, or the run fails. \
         The CSV rounds its values to 0.1 fs, which leaves the two about 4e-4 points apart. \
         Percentiles are of the signed error and linear between closest ranks: the p-th percentile of n sorted errors sits at rank p/100 x (n - 1), counted from 0.\n"
    )?;
    writeln!(
        text,
        "| corner | configuration | entries | median abs error (%) | signoff's median (%) | delay P10 (%) | delay P90 (%) | slew P10 (%) | slew P90 (%) |"
    )?;
    writeln!(text, "|---|---|---:|---:|---:|---:|---:|---:|---:|")?;
    let corner_line = |text: &mut String, name: &str, configuration: &str, summary: &Summary, figure: String| -> Result<()> {
        writeln!(
            text,
            "| {name} | {configuration} | {} | {:.4} | {figure} | {} | {} | {} | {} |",
            summary.entries,
            summary.median,
            percent(summary.delays.p10),
            percent(summary.delays.p90),
            percent(summary.slews.p10),
            percent(summary.slews.p90)
        )?;
        Ok(())
    };
    for (corner, comparison) in &compared {
        corner_line(&mut text, &corner.label(), &corner.configuration, &comparison.summary, format!("{:.4}", comparison.figure))?;
    }
    corner_line(&mut text, "all plain", "", &pooled, "none".to_string())?;

    // not compared
    writeln!(text, "\n## Corners not compared\n")?;
    let skipped: Vec<(&Corner, &String)> = corners
        .iter()
        .filter_map(|corner| match &corner.reading {
            Reading::NotCompared(reason) => Some((corner, reason)),
            Reading::Compared(_) => None,
        })
        .collect();
    if skipped.is_empty() {
        writeln!(text, "Every corner of {first}, {second} and {third} was compared.")?;
    } else {
        writeln!(
            text,
            "signoff compared no tables at these corners, for the reason quoted from its notes. \
             They are held by the solver's ngspice checks alone, and no other corner's tables stand in for them.\n"
        )?;
        writeln!(text, "| corner | configuration | signoff's reason |")?;
        writeln!(text, "|---|---|---|")?;
        for (corner, reason) in skipped {
            writeln!(text, "| {} | {} | {reason} |", corner.label(), corner.configuration)?;
        }
    }

    // histograms
    writeln!(text, "\n## Histograms\n")?;
    writeln!(
        text,
        "The tables count entries in {BIN_PERCENT} % bins of signed error. A bin [a, b) holds errors from a up to but not including b, \
         so an error exactly on an edge is counted in the bin above it. \
         Errors beyond -{SHOWN_PERCENT} % or {SHOWN_PERCENT} % are counted in the end rows, and the furthest entries below show where they come from. \
         The plot is of the whole library on the plain netlists.\n"
    )?;
    writeln!(text, "![Signed error of {} against the kit](kit_error_{}.svg)\n", lib.library(), lib.name())?;
    for (title, pick) in [("Delays", (|s: &Summary| &s.delays) as fn(&Summary) -> &Spread), ("Slews", |s: &Summary| &s.slews)] {
        writeln!(text, "### {title}\n")?;
        let labels: Vec<String> = compared.iter().map(|(corner, _)| corner.label()).collect();
        let mut columns: Vec<(&str, &Spread)> = compared.iter().zip(&labels).map(|((_, comparison), label)| (label.as_str(), pick(&comparison.summary))).collect();
        columns.push(("all plain", pick(&pooled)));
        histogram_table(&mut text, &columns)?;
        writeln!(text)?;
    }

    // furthest entries
    writeln!(text, "## Furthest entries\n")?;
    writeln!(text, "The {FURTHEST} entries of largest |error| of the whole library on the plain netlists come first, then those of every corner.\n")?;
    let header = "| corner | cell | arc | table | index | own (ps) | kit (ps) | error (%) |\n|---|---|---|---|---|---:|---:|---:|";
    writeln!(text, "{header}")?;
    let labels: Vec<String> = compared.iter().map(|(corner, _)| corner.label()).collect();
    let mut all: Vec<(&str, &Row)> = compared
        .iter()
        .zip(&labels)
        .filter(|((corner, _), _)| corner.flavour == Flavour::Plain)
        .flat_map(|((_, comparison), label)| comparison.rows.iter().map(move |row| (label.as_str(), row)))
        .collect();
    furthest_rows(&mut text, &mut all)?;
    writeln!(text, "\n{header}")?;
    for ((_, comparison), label) in compared.iter().zip(&labels) {
        let mut rows: Vec<(&str, &Row)> = comparison.rows.iter().map(|row| (label.as_str(), row)).collect();
        furthest_rows(&mut text, &mut rows)?;
    }
    Ok(text)
}

// PLOT
/// The whole library's histogram, delays above slews, as SVG text with no timestamp.
pub fn plot(lib: Lib, corners: &[Corner]) -> Result<String> {
    let rows = corners.iter().filter(|corner| corner.flavour == Flavour::Plain).flat_map(|corner| match &corner.reading {
        Reading::Compared(comparison) => comparison.rows.as_slice(),
        Reading::NotCompared(_) => &[],
    });
    let pooled = summarise(rows)?;

    let mut svg = String::new();
    {
        let area = SVGBackend::with_string(&mut svg, (800, 640)).into_drawing_area();
        area.fill(&WHITE).map_err(|e| anyhow!("plot: {e}"))?;
        let panels = area.split_evenly((2, 1));
        for (panel, (what, spread, colour)) in panels.iter().zip([("delays", &pooled.delays, BLUE), ("slews", &pooled.slews, RED)]) {
            let (below, inside, above) = spread.shown();
            let top = inside.values().copied().max().unwrap_or(0).max(1) as f64 * 1.08;
            let caption = format!(
                "{} {what}, {} entries ({below} below -{SHOWN_PERCENT} % and {above} at {SHOWN_PERCENT} % or above not drawn)",
                lib.library(),
                spread.count
            );
            let mut chart = ChartBuilder::on(panel)
                .caption(caption, ("sans-serif", 16))
                .margin(12)
                .x_label_area_size(40)
                .y_label_area_size(60)
                .build_cartesian_2d(-SHOWN_PERCENT..SHOWN_PERCENT, 0.0..top)
                .map_err(|e| anyhow!("plot: {e}"))?;
            chart
                .configure_mesh()
                .disable_x_mesh()
                .max_light_lines(0)
                .axis_desc_style(("sans-serif", 14))
                .x_labels(11)
                .y_labels(6)
                .x_label_formatter(&|v| format!("{v:.0}"))
                .y_label_formatter(&|v| format!("{v:.0}"))
                .x_desc("signed error (%), 5 % bins")
                .y_desc("entries")
                .draw()
                .map_err(|e| anyhow!("plot: {e}"))?;
            chart
                .draw_series(inside.iter().map(|(&k, &count)| {
                    let low = k as f64 * BIN_PERCENT;
                    Rectangle::new([(low, 0.0), (low + BIN_PERCENT, count as f64)], colour.mix(0.7).filled())
                }))
                .map_err(|e| anyhow!("plot: {e}"))?;
        }
        area.present().map_err(|e| anyhow!("plot: {e}"))?;
    }
    // A desc element carries the command, because XML comments may not hold its double hyphen
    let opening = svg.find("<svg").and_then(|start| svg[start..].find('>').map(|end| start + end + 1)).context("plot: no svg element")?;
    svg.insert_str(opening, &format!("\n<desc>Generated by skreff kit-error --lib {}</desc>", lib.name()));
    Ok(svg)
}

// RUN
pub fn run(root: &Path, signoff: &Path, lib: Lib, reports: &Path, say: &mut dyn FnMut(String)) -> Result<()> {
    let corners = gather(root, signoff, lib)?;
    let text = render(lib, signoff, &corners, &today())?;
    let svg = plot(lib, &corners)?;

    let folder = root.join(reports);
    fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let markdown = folder.join(format!("kit_error_{}.md", lib.name()));
    let drawing = folder.join(format!("kit_error_{}.svg", lib.name()));
    crate::files::write_atomic(&markdown, text.as_bytes())?;
    crate::files::write_atomic(&drawing, svg.as_bytes())?;

    let compared = corners.iter().filter(|corner| matches!(corner.reading, Reading::Compared(_))).count();
    say(format!(
        "kit-error {}: {compared} of {} corners compared, wrote {} and {}",
        lib.name(),
        corners.len(),
        markdown.display(),
        drawing.display()
    ));
    Ok(())
}
