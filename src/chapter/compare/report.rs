use anyhow::{Context, Result, anyhow};
use plotters::prelude::*;
use std::fmt::Write as _;

use super::{Basis, Extremes, Row, Verdict};

pub const CSV_HEADER: &str = "corner,cell,pin,output_edge,hd_ps,hdll_ps,margin_percent,hd_kit_error_percent,hdll_kit_error_percent,verdict";
const LARGEST: usize = 5;

fn optional(value: Option<f64>, decimals: usize) -> String {
    value.map_or(String::new(), |v| format!("{v:.decimals$}"))
}

pub fn csv(rows: &[Row]) -> Result<String> {
    let mut text = format!("{CSV_HEADER}\n");
    for row in rows {
        writeln!(
            text,
            "{},{},{},{},{:.3},{:.3},{:.3},{},{},{}",
            row.corner,
            row.arc.cell,
            row.arc.pin,
            row.arc.output_edge.name(),
            row.hd.delay * 1e12,
            row.hdll.delay * 1e12,
            row.margin,
            optional(row.hd_error, 3),
            optional(row.hdll_error, 3),
            row.verdict.name()
        )?;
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

fn error_cell(value: Option<f64>) -> String {
    value.map_or("no kit tables".to_string(), |v| format!("{v:+.2}"))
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

pub fn render(rows: &[Row], extremes: &[Extremes], setting: &Setting) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# hd against hdll\n")?;
    writeln!(
        text,
        "Every arc of the six cells of sky130_fd_sc_hd and its twin in sky130_fd_sc_hdll was solved by our solver \
         on our device tables, at one physical input edge of {:.0} ps from 20% to 80% of the swing and a load of {:.1} fF, \
         each output edge at its slowest sensitising side state, as the Liberty takes it. The same edge is an index \
         slew of {:.1} ps in hd and {:.1} ps in hdll, because a library's index slew is its measured slew over its slew_derate_from_library. Output slews are real \
         20-80% times. The margin is (hdll - hd) / hd, so a positive margin means hd is faster.\n",
        setting.physical_slew * 1e12,
        setting.load * 1e15,
        setting.index_slews[0] * 1e12,
        setting.index_slews[1] * 1e12
    )?;
    writeln!(
        text,
        "The plain netlists lack the layout parasitics that the kits' tables hold, and they miss them by different \
         amounts in the two libraries. Beside each margin therefore stands each library's median signed delay error \
         against its kit at that corner, from signoff's reference comparison (build/signoff/NAME/models/reference.CORNER.csv). \
         A verdict is undecided when the margin is smaller than the difference of the two errors. Where a kit ships \
         no tables at a corner, the line is the largest difference measured at a corner where both kits ship tables, \
         and the table says where it was measured.\n"
    )?;
    writeln!(text, "Run: `{}`, {}, {:.1} s wall. Every row is in reports/compare.csv; reports/compare.svg draws the margins.\n", setting.command, setting.date, setting.seconds)?;

    // VERDICTS
    writeln!(text, "## Verdicts per corner\n")?;
    writeln!(text, "| corner | hd kit error (%) | hdll kit error (%) | undecided below (points) | line from | hd faster | hdll faster | undecided |")?;
    writeln!(text, "|---|---:|---:|---:|---|---:|---:|---:|")?;
    for corner in corners(rows) {
        let of_corner: Vec<&Row> = rows.iter().filter(|row| row.corner == corner).collect();
        let first = of_corner.first().context("a corner without rows")?;
        let count = |verdict: Verdict| of_corner.iter().filter(|row| row.verdict == verdict).count();
        let basis = match &first.line.basis {
            Basis::Corner => "this corner".to_string(),
            Basis::Largest { at } => format!("largest, at {at}"),
        };
        writeln!(
            text,
            "| {corner} | {} | {} | {:.2} | {basis} | {} | {} | {} |",
            error_cell(first.hd_error),
            error_cell(first.hdll_error),
            first.line.points,
            count(Verdict::Hd),
            count(Verdict::Hdll),
            count(Verdict::Undecided)
        )?;
    }
    let count = |verdict: Verdict| rows.iter().filter(|row| row.verdict == verdict).count();
    writeln!(
        text,
        "\nOver the {} arc-corners, hd is faster at {}, hdll at {}, and {} are undecided.\n",
        rows.len(),
        count(Verdict::Hd),
        count(Verdict::Hdll),
        count(Verdict::Undecided)
    )?;

    // LARGEST MARGINS
    writeln!(text, "## Largest margins\n")?;
    let mut sorted: Vec<&Row> = rows.iter().collect();
    sorted.sort_by(|a, b| b.margin.total_cmp(&a.margin));
    let hd_faster: Vec<&&Row> = sorted.iter().filter(|row| row.margin > 0.0).take(LARGEST).collect();
    let hdll_faster: Vec<&&Row> = sorted.iter().rev().filter(|row| row.margin < 0.0).take(LARGEST).collect();
    for (title, picked) in [("hd faster", hd_faster), ("hdll faster", hdll_faster)] {
        writeln!(text, "{title}:\n")?;
        writeln!(text, "| corner | arc | hd (ps) | hdll (ps) | margin (%) | verdict |")?;
        writeln!(text, "|---|---|---:|---:|---:|---|")?;
        if picked.is_empty() {
            writeln!(text, "| none | | | | | |")?;
        }
        for row in picked {
            writeln!(text, "| {} | {} | {:.2} | {:.2} | {:+.2} | {} |", row.corner, row.arc, row.hd.delay * 1e12, row.hdll.delay * 1e12, row.margin, row.verdict.name())?;
        }
        writeln!(text)?;
    }

    // EXTREMES
    writeln!(text, "## Worst and best corner of each arc\n")?;
    writeln!(text, "The worst corner has the largest delay of the corners above, the best the smallest.\n")?;
    writeln!(text, "| arc | hd worst | hd best | hdll worst | hdll best |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    let cell = |(corner, delay): &(String, f64)| format!("{corner}, {:.1} ps", delay * 1e12);
    for entry in extremes {
        writeln!(text, "| {} | {} | {} | {} | {} |", entry.arc, cell(&entry.hd.0), cell(&entry.hd.1), cell(&entry.hdll.0), cell(&entry.hdll.1))?;
    }
    writeln!(text)?;

    text.push_str(setting.figures.trim_end());
    writeln!(text, "\n\n## Second source\n")?;
    writeln!(
        text,
        "The solver's margin is held to ngspice on the plain netlists of both twins at one arc and two corners, in \
         `make check` (reports/compare_check.md)."
    )?;
    Ok(text)
}

// PLOT
pub fn plot(rows: &[Row], command: &str) -> Result<String> {
    let names = corners(rows);
    let top = rows.iter().map(|row| row.margin.abs().max(row.line.points)).fold(5.0, f64::max) * 1.1;
    let mut svg = String::new();
    {
        let area = SVGBackend::with_string(&mut svg, (900, 520)).into_drawing_area();
        area.fill(&WHITE).map_err(|e| anyhow!("plot: {e}"))?;
        let mut chart = ChartBuilder::on(&area)
            .caption("margin (hdll - hd) / hd per arc: blue hd faster, red hdll faster, grey undecided; grey band: the undecided line", ("sans-serif", 16))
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

        // undecided band per corner
        chart
            .draw_series(names.iter().enumerate().filter_map(|(index, name)| {
                let line = rows.iter().find(|row| row.corner == *name)?.line.points;
                let x = index as f64;
                Some(Rectangle::new([(x - 0.4, -line), (x + 0.4, line)], BLACK.mix(0.12).filled()))
            }))
            .map_err(|e| anyhow!("plot: {e}"))?;
        chart
            .draw_series(std::iter::once(PathElement::new(vec![(-0.5, 0.0), (names.len() as f64 - 0.5, 0.0)], BLACK.mix(0.5))))
            .map_err(|e| anyhow!("plot: {e}"))?;

        // one mark per arc, spread across the corner's slot in arc order
        let per_corner = rows.iter().filter(|row| Some(&row.corner.as_str()) == names.first()).count().max(1);
        for (index, name) in names.iter().enumerate() {
            let of_corner: Vec<&Row> = rows.iter().filter(|row| row.corner == *name).collect();
            chart
                .draw_series(of_corner.iter().enumerate().map(|(position, row)| {
                    let x = index as f64 - 0.35 + 0.7 * position as f64 / per_corner as f64;
                    let colour = match row.verdict {
                        Verdict::Hd => BLUE.to_rgba(),
                        Verdict::Hdll => RED.to_rgba(),
                        Verdict::Undecided => BLACK.mix(0.45),
                    };
                    Circle::new((x, row.margin), 3, colour.filled())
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
