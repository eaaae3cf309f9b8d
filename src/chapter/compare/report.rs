use anyhow::{Context, Result, anyhow};
use plotters::prelude::*;
use std::fmt::Write as _;

use super::kits::{SHARED_CORNERS, kit_corner};
use super::{Extremes, Flavours, Row, Verdict};
use crate::solver::measure::Edge;

pub const CSV_HEADER: &str =
    "flavour,corner,cell,pin,output_edge,hd_ps,hdll_ps,margin_percent,kit_hd_ps,kit_hdll_ps,kit_margin_percent,band_points,band_from,verdict";
const LARGEST: usize = 5;
const TEMPERATURES: [(&str, &str); 3] = [("n40C", "-40 C"), ("027C", "27 C"), ("125C", "125 C")];
const PROCESSES: [&str; 3] = ["tt", "ss", "ff"];

pub fn csv(flavours: &Flavours) -> Result<String> {
    let mut text = format!("{CSV_HEADER}\n");
    for (flavour, rows) in [("extracted", &flavours.extracted), ("plain", &flavours.plain)] {
        for row in rows.iter() {
            let kit = match &row.kit {
                Some(kit) => format!("{:.3},{:.3},{:.3}", kit.hd.delay * 1e12, kit.hdll.delay * 1e12, kit.margin),
                None => ",,".to_string(),
            };
            writeln!(
                text,
                "{flavour},{},{},{},{},{:.3},{:.3},{:.3},{kit},{:.3},{},{}",
                row.corner,
                row.arc.cell,
                row.arc.pin,
                row.arc.output_edge.name(),
                row.hd.delay * 1e12,
                row.hdll.delay * 1e12,
                row.margin,
                row.band.points,
                row.band.from,
                row.verdict.name()
            )?;
        }
    }
    Ok(text)
}

/// Corners in the order of the rows.
fn corners(rows: &[Row]) -> Vec<&str> {
    let mut names: Vec<&str> = Vec::new();
    for row in rows {
        if !names.contains(&row.corner.as_str()) {
            names.push(&row.corner);
        }
    }
    names
}

pub struct Setting<'a> {
    pub command: &'a str,
    pub date: &'a str,
    pub seconds: f64,
    pub physical_slew: f64,
    pub load: f64,
    /// index slews of the input edge in hd and hdll
    pub index_slews: [f64; 2],
    pub figures: &'a str,
}

/// How our margins stand against the kits' at one shared corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Agreement {
    pub corner: String,
    pub arcs: usize,
    pub same_sign: usize,
    pub median_points: f64,
    pub largest_points: f64,
    pub largest_at: String,
}

/// Sign agreements and the median and largest |ours - kits'| of the rows of one corner that
/// carry the kits' margin.
pub fn agreement(rows: &[Row], corner: &str) -> Result<Agreement> {
    let of_corner: Vec<&Row> = rows.iter().filter(|row| row.corner == corner).collect();
    let mut apart = Vec::new();
    let mut same_sign = 0;
    for row in &of_corner {
        let kit = row.kit.as_ref().with_context(|| format!("{corner}: {} has no kits' margin", row.arc))?;
        if row.margin * kit.margin > 0.0 {
            same_sign += 1;
        }
        apart.push(((row.margin - kit.margin).abs(), row.arc.to_string()));
    }
    if apart.is_empty() {
        anyhow::bail!("no rows at {corner}");
    }
    let points: Vec<f64> = apart.iter().map(|(p, _)| *p).collect();
    let median = crate::checks::kit_error::percentile(&points, 50.0).context("no median")?;
    let (largest, at) = apart.iter().fold((f64::NEG_INFINITY, String::new()), |held, (p, arc)| if *p > held.0 { (*p, arc.clone()) } else { held });
    Ok(Agreement { corner: corner.to_string(), arcs: of_corner.len(), same_sign, median_points: median, largest_points: largest, largest_at: at })
}

/// Smallest and largest band of one output edge at one corner.
fn band_range(rows: &[Row], corner: &str, edge: Edge) -> Option<(f64, f64)> {
    let bands: Vec<f64> = rows.iter().filter(|row| row.corner == corner && row.arc.output_edge == edge).map(|row| row.band.points).collect();
    if bands.is_empty() {
        return None;
    }
    Some((bands.iter().copied().fold(f64::INFINITY, f64::min), bands.iter().copied().fold(f64::NEG_INFINITY, f64::max)))
}

/// Verdict counts (hd, hdll, undecided) of the automotive corners by process and temperature.
pub fn team_summary(rows: &[Row]) -> Vec<(&'static str, &'static str, [usize; 3])> {
    let mut cells = Vec::new();
    for process in PROCESSES {
        for (tag, label) in TEMPERATURES {
            let of: Vec<&Row> = rows
                .iter()
                .filter(|row| super::AUTOMOTIVE_CORNERS.contains(&row.corner.as_str()))
                .filter(|row| row.corner.starts_with(&format!("{process}_{tag}_")))
                .collect();
            if of.is_empty() {
                continue;
            }
            let count = |verdict: Verdict| of.iter().filter(|row| row.verdict == verdict).count();
            cells.push((process, label, [count(Verdict::Hd), count(Verdict::Hdll), count(Verdict::Undecided)]));
        }
    }
    cells
}

fn counts(rows: &[Row], corner: &str) -> [usize; 3] {
    let of: Vec<&Row> = rows.iter().filter(|row| row.corner == corner).collect();
    let count = |verdict: Verdict| of.iter().filter(|row| row.verdict == verdict).count();
    [count(Verdict::Hd), count(Verdict::Hdll), count(Verdict::Undecided)]
}

/// Margin, band and verdict of an arc in both flavours, as table cells.
fn both_flavours(row: &Row, other: &Row) -> String {
    format!(
        "{:+.2} | {:.2} | {} | {:+.2} | {:.2} | {}",
        row.margin,
        row.band.points,
        row.verdict.name(),
        other.margin,
        other.band.points,
        other.verdict.name()
    )
}

pub fn render(flavours: &Flavours, extremes: &[Extremes], setting: &Setting) -> Result<String> {
    let (extracted, plain) = (&flavours.extracted, &flavours.plain);
    let mut text = String::new();
    writeln!(text, "# hd against hdll\n")?;
    writeln!(
        text,
        "Every arc of the six cells of sky130_fd_sc_hd and its twin in sky130_fd_sc_hdll was solved by our solver \
         on our device tables, on the kits' layouts extracted with their capacitance and on the plain netlists, at one physical input edge of {:.0} ps from 20% to 80% of the swing and a load of {:.1} fF, \
         each output edge at its slowest sensitising side state, as the Liberty takes it. The same edge is an index \
         slew of {:.1} ps in hd and {:.1} ps in hdll, because a library's index slew is its measured slew over its slew_derate_from_library. Output slews are real \
         20-80% times. The margin is (hdll - hd) / hd, so a positive margin means hd is faster. The extracted netlists decide; \
         the plain verdicts stand beside them.\n",
        setting.physical_slew * 1e12,
        setting.load * 1e15,
        setting.index_slews[0] * 1e12,
        setting.index_slews[1] * 1e12
    )?;
    let shared: Vec<String> = SHARED_CORNERS.iter().map(|(ours, kit)| if ours == kit { ours.to_string() } else { format!("{kit} for our {ours}") }).collect();
    writeln!(
        text,
        "A margin is a verdict only where it is larger than the error of our margin, and the kits' own tables measure that error. \
         At the corners that both kits ship ({}), each kit's delay of every arc and output edge is read from its cell_rise or cell_fall \
         table at the same physical point: bilinear on the kit's own index, at the index slew that the kit's own thresholds and derate give, \
         taking the slowest `when` group where a kit has several. The band of an arc and edge is |ours - kits'| in points at the shared corner \
         of its process (tt, ss or ff), in each flavour, and the verdict is hd or hdll only where the margin is larger than the band. At a shared corner a \
         decided verdict therefore has the kits' sign.\n",
        shared.join(", ")
    )?;
    writeln!(text, "Run: `{}`, {}, {:.1} s wall. Every row of both flavours is in reports/compare.csv; reports/compare.svg draws the margins and bands.\n", setting.command, setting.date, setting.seconds)?;

    // TEAM SUMMARY
    writeln!(text, "## Summary\n")?;
    writeln!(text, "Verdicts of the extracted netlists at the nine automotive corners, as hd / hdll / undecided of the 26 arc-edges of each corner.\n")?;
    let summary = team_summary(extracted);
    writeln!(text, "| process | {} |", TEMPERATURES.map(|(_, label)| label).join(" | "))?;
    writeln!(text, "|---|---:|---:|---:|")?;
    for process in PROCESSES {
        let cells: Vec<String> = TEMPERATURES
            .iter()
            .map(|(_, label)| summary.iter().find(|(p, l, _)| *p == process && l == label).map_or("not run".to_string(), |(_, _, [hd, hdll, open])| format!("{hd} / {hdll} / {open}")))
            .collect();
        writeln!(text, "| {process} | {} |", cells.join(" | "))?;
    }
    let count = |rows: &[Row], verdict: Verdict| rows.iter().filter(|row| super::AUTOMOTIVE_CORNERS.contains(&row.corner.as_str()) && row.verdict == verdict).count();
    writeln!(
        text,
        "\nOver the automotive corners the extracted netlists give hd {}, hdll {} and leave {} undecided; the plain ones give hd {}, hdll {} and leave {} undecided. \
         The drive, parasitic delay and effort figures of both libraries at tt, -40, 27 and 125 C, are in the chapter's figures below; the fit runs at tt only.\n",
        count(extracted, Verdict::Hd),
        count(extracted, Verdict::Hdll),
        count(extracted, Verdict::Undecided),
        count(plain, Verdict::Hd),
        count(plain, Verdict::Hdll),
        count(plain, Verdict::Undecided)
    )?;

    // VERDICTS
    writeln!(text, "## Verdicts per corner\n")?;
    writeln!(text, "| corner | bands from | extracted hd | extracted hdll | extracted undecided | plain hd | plain hdll | plain undecided |")?;
    writeln!(text, "|---|---|---:|---:|---:|---:|---:|---:|")?;
    for corner in corners(extracted) {
        let first = extracted.iter().find(|row| row.corner == corner).context("a corner without rows")?;
        let from = if first.band.from == corner { "this corner".to_string() } else { first.band.from.clone() };
        let [hd, hdll, open] = counts(extracted, corner);
        let [plain_hd, plain_hdll, plain_open] = counts(plain, corner);
        writeln!(text, "| {corner} | {from} | {hd} | {hdll} | {open} | {plain_hd} | {plain_hdll} | {plain_open} |")?;
    }
    writeln!(text)?;

    // AGAINST THE KITS
    writeln!(text, "## Against the kits at the shared corners\n")?;
    writeln!(text, "| corner | kits' corner | flavour | arc-edges | same sign as the kits | median \\|ours - kits'\\| (points) | largest (points) | at |")?;
    writeln!(text, "|---|---|---|---:|---:|---:|---:|---|")?;
    let shared_here: Vec<&str> = corners(extracted).into_iter().filter(|corner| kit_corner(corner).is_some()).collect();
    for corner in &shared_here {
        for (flavour, rows) in [("extracted", extracted), ("plain", plain)] {
            let found = agreement(rows, corner)?;
            writeln!(
                text,
                "| {corner} | {} | {flavour} | {} | {} | {:.2} | {:.2} | {} |",
                kit_corner(corner).unwrap_or("-"),
                found.arcs,
                found.same_sign,
                found.median_points,
                found.largest_points,
                found.largest_at
            )?;
        }
    }
    writeln!(text)?;
    if let Some(tt) = shared_here.iter().find(|corner| corner.starts_with("tt_")) {
        let decided = |rows: &[Row]| rows.iter().filter(|row| row.corner == *tt && row.verdict != Verdict::Undecided).count();
        let range = |rows: &[Row], edge: Edge| band_range(rows, tt, edge).map_or("none".to_string(), |(low, high)| format!("{low:.1} to {high:.1}"));
        writeln!(
            text,
            "At {tt} the extracted netlists decide {} of the {} arc-edges, with bands of {} points on the rising outputs and {} on the falling ones. \
             The plain netlists decide {}, with bands of {} and {} points. They lack the layout's wiring and junction capacitance, which the \
             kits' tables hold, and hdll's CDL keeps stress parameters (sa, sb, sd) that its kit's tables do not show, so the two libraries \
             miss their kits by different amounts and with opposite signs on the two edges, and those errors do not cancel in the margin.\n",
            decided(extracted),
            extracted.iter().filter(|row| row.corner == *tt).count(),
            range(extracted, Edge::Rise),
            range(extracted, Edge::Fall),
            decided(plain),
            range(plain, Edge::Rise),
            range(plain, Edge::Fall)
        )?;
    }
    for corner in &shared_here {
        writeln!(text, "### {corner}\n")?;
        writeln!(text, "| arc | kits (%) | extracted (%) | band (points) | verdict | plain (%) | band (points) | verdict |")?;
        writeln!(text, "|---|---:|---:|---:|---|---:|---:|---|")?;
        for (row, other) in extracted.iter().zip(plain.iter()).filter(|(row, _)| row.corner == *corner) {
            let kit = row.kit.as_ref().with_context(|| format!("{corner}: {} has no kits' margin", row.arc))?;
            writeln!(text, "| {} | {:+.2} | {} |", row.arc, kit.margin, both_flavours(row, other))?;
        }
        writeln!(text)?;
    }

    // DIFFERING VERDICTS
    writeln!(text, "## Verdicts that the flavours give differently\n")?;
    let differing = flavours.differing();
    writeln!(
        text,
        "The two flavours differ in the layout's wiring and junctions and, for hdll, in the stress parameters sa, sb and sd that only the CDL carries \
         and that change the devices' drive in sky130's models, so both are causes of a verdict that changes. \
         {} of the {} arc-corners change.\n",
        differing.len(),
        extracted.len()
    )?;
    writeln!(text, "| corner | arc | extracted (%) | band | verdict | plain (%) | band | verdict |")?;
    writeln!(text, "|---|---|---:|---:|---|---:|---:|---|")?;
    if differing.is_empty() {
        writeln!(text, "| none | | | | | | | |")?;
    }
    for (row, other) in &differing {
        writeln!(text, "| {} | {} | {} |", row.corner, row.arc, both_flavours(row, other))?;
    }
    writeln!(text)?;

    // LARGEST MARGINS
    writeln!(text, "## Largest margins\n")?;
    writeln!(text, "On the extracted netlists.\n")?;
    let mut sorted: Vec<&Row> = extracted.iter().collect();
    sorted.sort_by(|a, b| b.margin.total_cmp(&a.margin));
    let hd_faster: Vec<&&Row> = sorted.iter().filter(|row| row.margin > 0.0).take(LARGEST).collect();
    let hdll_faster: Vec<&&Row> = sorted.iter().rev().filter(|row| row.margin < 0.0).take(LARGEST).collect();
    for (title, picked) in [("hd faster", hd_faster), ("hdll faster", hdll_faster)] {
        writeln!(text, "{title}:\n")?;
        writeln!(text, "| corner | arc | hd (ps) | hdll (ps) | margin (%) | band (points) | verdict |")?;
        writeln!(text, "|---|---|---:|---:|---:|---:|---|")?;
        if picked.is_empty() {
            writeln!(text, "| none | | | | | | |")?;
        }
        for row in picked {
            writeln!(
                text,
                "| {} | {} | {:.2} | {:.2} | {:+.2} | {:.2} | {} |",
                row.corner,
                row.arc,
                row.hd.delay * 1e12,
                row.hdll.delay * 1e12,
                row.margin,
                row.band.points,
                row.verdict.name()
            )?;
        }
        writeln!(text)?;
    }

    // EXTREMES
    writeln!(text, "## Worst and best corner of each arc\n")?;
    writeln!(text, "On the extracted netlists. The worst corner has the largest delay of the corners above, the best the smallest.\n")?;
    writeln!(text, "| arc | hd worst | hd best | hdll worst | hdll best |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    let cell = |(corner, delay): &(String, f64)| format!("{corner}, {:.1} ps", delay * 1e12);
    for entry in extremes {
        writeln!(text, "| {} | {} | {} | {} | {} |", entry.arc, cell(&entry.hd.0), cell(&entry.hd.1), cell(&entry.hdll.0), cell(&entry.hdll.1))?;
    }
    writeln!(text)?;

    text.push_str(setting.figures.trim_end());
    writeln!(text, "\n\n## Second sources\n")?;
    writeln!(
        text,
        "The solver's margin is held to ngspice on both flavours' netlists of both twins at one arc and two corners, in \
         `make check` (reports/compare_check.md). The kits' delays are read by the same bilinear lookup that a test \
         works by hand from the four surrounding entries of one arc in each kit."
    )?;
    Ok(text)
}

// PLOT
pub fn plot(flavours: &Flavours, command: &str) -> Result<String> {
    let rows = &flavours.extracted;
    let names = corners(rows);
    let top = rows.iter().chain(&flavours.plain).map(|row| row.margin.abs().max(row.band.points)).fold(5.0, f64::max) * 1.1;
    let mut svg = String::new();
    {
        let area = SVGBackend::with_string(&mut svg, (1100, 560)).into_drawing_area();
        area.fill(&WHITE).map_err(|e| anyhow!("plot: {e}"))?;
        let mut chart = ChartBuilder::on(&area)
            .caption("margin (hdll - hd) / hd per arc, extracted: blue hd, red hdll, grey undecided, grey bar its band; plain: black crosses", ("sans-serif", 16))
            .margin(12)
            .x_label_area_size(60)
            .y_label_area_size(60)
            .build_cartesian_2d(-0.5..names.len() as f64 - 0.5, -top..top)
            .map_err(|e| anyhow!("plot: {e}"))?;
        chart
            .configure_mesh()
            .disable_x_mesh()
            .max_light_lines(0)
            .x_labels(names.len())
            .x_label_formatter(&|x| {
                let index = x.round();
                if (x - index).abs() < 1e-6 && index >= 0.0 { names.get(index as usize).map_or(String::new(), |n| n.to_string()) } else { String::new() }
            })
            .y_desc("margin (%), positive where hd is faster")
            .axis_desc_style(("sans-serif", 14))
            .draw()
            .map_err(|e| anyhow!("plot: {e}"))?;
        chart
            .draw_series(std::iter::once(PathElement::new(vec![(-0.5, 0.0), (names.len() as f64 - 0.5, 0.0)], BLACK.mix(0.5))))
            .map_err(|e| anyhow!("plot: {e}"))?;

        // one band and one mark per arc, spread across the corner's slot in arc order
        for (index, name) in names.iter().enumerate() {
            let of_corner: Vec<&Row> = rows.iter().filter(|row| row.corner == *name).collect();
            let of_plain: Vec<&Row> = flavours.plain.iter().filter(|row| row.corner == *name).collect();
            let count = of_corner.len().max(1);
            let x = |position: usize| index as f64 - 0.35 + 0.7 * position as f64 / count as f64;
            chart
                .draw_series(of_corner.iter().enumerate().map(|(position, row)| {
                    Rectangle::new([(x(position) - 0.008, -row.band.points), (x(position) + 0.008, row.band.points)], BLACK.mix(0.15).filled())
                }))
                .map_err(|e| anyhow!("plot: {e}"))?;
            chart
                .draw_series(of_plain.iter().enumerate().map(|(position, row)| Cross::new((x(position), row.margin), 3, BLACK.mix(0.6))))
                .map_err(|e| anyhow!("plot: {e}"))?;
            chart
                .draw_series(of_corner.iter().enumerate().map(|(position, row)| {
                    let colour = match row.verdict {
                        Verdict::Hd => BLUE.to_rgba(),
                        Verdict::Hdll => RED.to_rgba(),
                        Verdict::Undecided => BLACK.mix(0.45),
                    };
                    Circle::new((x(position), row.margin), 3, colour.filled())
                }))
                .map_err(|e| anyhow!("plot: {e}"))?;
        }
        area.present().map_err(|e| anyhow!("plot: {e}"))?;
    }
    // A desc element carries the command, because XML comments may not hold its double hyphen
    let opening = svg.find("<svg").and_then(|start| svg[start..].find('>').map(|end| start + end + 1)).context("plot: no svg element")?;
    svg.insert_str(opening, &format!("\n<desc>Generated by {command}</desc>"));
    Ok(svg)
}
