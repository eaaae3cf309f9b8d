use anyhow::{Context, Result, anyhow};
use plotters::prelude::*;
use std::fmt::Write as _;

use super::{CHAPTER_DOUBLING, ChainRun, GATE_CORNER, SettingRun, fastest, largest_error, nearest_factor, optimum};

fn ps(seconds: f64) -> String {
    format!("{:.1}", seconds * 1e12)
}

fn sizes(chain: &ChainRun) -> String {
    chain.sizes.iter().map(|s| s.to_string()).collect::<Vec<_>>().join(", ")
}

/// The measured optimum against the prediction: the fastest chain by ngspice and by the
/// solver, and ngspice's delay at the predicted N over its least (none past the chains run).
pub struct Optimum {
    pub ngspice: usize,
    pub solver: usize,
    pub at_prediction: Option<f64>, // ratio, less one
}

pub fn optimum_of(run: &SettingRun) -> Result<Optimum> {
    let ngspice = fastest(&run.chains, &ChainRun::ngspice_mean)?;
    let solver = fastest(&run.chains, &ChainRun::solver_mean)?;
    let least = run.chains[ngspice].ngspice_mean();
    let at_prediction = run.chains.iter().find(|c| c.stages == run.prediction.stages).map(|c| c.ngspice_mean() / least - 1.0);
    Ok(Optimum { ngspice, solver, at_prediction })
}

/// Delays of the chains nearest f = 4 and f = 8, the chapter's doubling: (low, high) indices.
pub fn doubling(run: &SettingRun) -> Option<(usize, usize)> {
    let low = nearest_factor(&run.chains, CHAPTER_DOUBLING.0)?;
    let high = nearest_factor(&run.chains, CHAPTER_DOUBLING.1)?;
    (low != high).then_some((low, high))
}

pub fn render(runs: &[SettingRun], command: &str, date: &str, seconds: f64) -> Result<String> {
    let mut text = String::new();
    let load = runs.first().context("no setting ran")?.load;
    writeln!(text, "# Optimum tapering\n")?;
    writeln!(
        text,
        "A load of x = {load} times inv_1's input capacitance is driven by chains of inv_1 of N = 1 to 7 stages, stage k sized \
         round(f^k) for k = 0 to N - 1 with f = x^(1/N), from a {:.0} ps input edge (20% to 80% of the swing). A stage is scaled \
         with the devices' m, in the solver and in ngspice on the plain netlist. The delay runs from the chain's input to its \
         output at the library's delay thresholds, for a rising and a falling input, and the mean of the two is reported. \
         \"Inverter speed and propagation delay\" (section 4.4, eqs 4.28 to 4.30) predicts the optimum factor f from ln f = 1 + p/f, \
         the stage count N = ln x / ln f and the delay N·(p + f)·tau, with p and tau of inv_1 from the effort fit at the same \
         corner (build/fit/LIB/effort_CORNER.csv) and inv_1's capacitance from our Liberty at that corner. The solver must hold \
         ngspice within 5% or 2 ps on both edges of every chain at {GATE_CORNER}, a gate of `make check`; at the other corners \
         its error is reported, not gated. The chapter's predictions are measured, not gated.\n",
        super::RAMP * 1e12
    )?;
    writeln!(text, "Run: `{command}`, {date}, {seconds:.1} s wall.\n")?;

    // optimum
    writeln!(text, "## Predicted and measured optimum\n")?;
    writeln!(
        text,
        "| library | corner | inv_1 capacitance (fF) | load (fF) | tau (ps) | p | f, eq 4.30 | ln x / ln f | predicted N | predicted delay (ps) | measured N, ngspice | f there | least delay, ngspice (ps) | within one stage | ngspice at the predicted N over its least | measured N, solver |"
    )?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    for run in runs {
        let found = optimum_of(run)?;
        let best = &run.chains[found.ngspice];
        writeln!(
            text,
            "| {} | {} | {:.3} | {:.1} | {:.3} | {:.3} | {:.3} | {:.2} | {} | {} | {} | {:.2} | {} | {} | {} | {} |",
            run.setting.lib.name(),
            run.setting.corner.name,
            run.figures.capacitance * 1e15,
            run.load_farads() * 1e15,
            run.figures.tau * 1e12,
            run.figures.p,
            run.prediction.factor,
            run.prediction.count,
            run.prediction.stages,
            ps(run.prediction.delay),
            best.stages,
            best.factor,
            ps(best.ngspice_mean()),
            if best.stages.abs_diff(run.prediction.stages) <= 1 { "yes" } else { "no" },
            found.at_prediction.map_or("N outside 1 to 7".to_string(), |r| format!("{:+.1}%", r * 100.0)),
            run.chains[found.solver].stages
        )?;
    }

    // doubling
    writeln!(text, "\n## Doubling the factor\n")?;
    writeln!(
        text,
        "The chapter finds that doubling f from 4 to 8 costs about 20% of the delay (section 4.4, below eq 4.30). Here the chains \
         whose f lies nearest 4 and 8 stand in for them.\n"
    )?;
    writeln!(text, "| library | corner | N (f) near 4 | N (f) near 8 | increase, eq 4.28 | increase, ngspice | increase, solver | the chapter |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for run in runs {
        let Some((low, high)) = doubling(run) else {
            writeln!(text, "| {} | {} | one chain is nearest both factors, so no doubling is measured | | | | | |", run.setting.lib.name(), run.setting.corner.name)?;
            continue;
        };
        let (a, b) = (&run.chains[low], &run.chains[high]);
        let increase = |of: &dyn Fn(&ChainRun) -> f64| format!("{:+.1}%", (of(b) / of(a) - 1.0) * 100.0);
        writeln!(
            text,
            "| {} | {} | {} ({:.2}) | {} ({:.2}) | {} | {} | {} | +{:.0}% |",
            run.setting.lib.name(),
            run.setting.corner.name,
            a.stages,
            a.factor,
            b.stages,
            b.factor,
            increase(&|c| c.predicted),
            increase(&ChainRun::ngspice_mean),
            increase(&ChainRun::solver_mean),
            CHAPTER_DOUBLING.2 * 100.0
        )?;
    }

    // chains
    writeln!(text, "\n## Chains\n")?;
    writeln!(text, "Delays in ps; rise and fall name the chain's input edge. The share is the larger of the two edges' errors over 5% or 2 ps.\n")?;
    let (run, chain, edge) = largest_error(runs).context("no chain ran")?;
    let worst = &runs[run].chains[chain];
    writeln!(
        text,
        "The solver's largest error against ngspice over every chain and edge is {:+.2}% ({} N = {}, {} input).\n",
        worst.error_percent(edge),
        runs[run].setting.label(),
        worst.stages,
        ["rising", "falling"][edge]
    )?;
    for run in runs {
        let role = if run.setting.gated() { "gated" } else { "reported, not gated" };
        writeln!(
            text,
            "### {} {} ({role})\n\nx = {}, load {:.1} fF, p = {:.3} and tau = {:.3} ps from {}, inv_1's capacitance {:.3} fF from {}. Solver {:.3} s, ngspice {:.1} s (one process, every chain in one transient).\n",
            run.setting.lib.name(),
            run.setting.corner.name,
            run.load,
            run.load_farads() * 1e15,
            run.figures.p,
            run.figures.tau * 1e12,
            run.figures.effort_file.display(),
            run.figures.capacitance * 1e15,
            run.figures.liberty_file.display(),
            run.solver_seconds,
            run.ngspice_seconds
        )?;
        writeln!(text, "| N | f | sizes | predicted | solver rise / fall | ngspice rise / fall | solver mean | ngspice mean | error rise / fall | share | met |")?;
        writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|")?;
        for chain in &run.chains {
            writeln!(
                text,
                "| {} | {:.2} | {} | {} | {} / {} | {} / {} | {} | {} | {:+.2}% / {:+.2}% | {:.2} | {} |",
                chain.stages,
                chain.factor,
                sizes(chain),
                ps(chain.predicted),
                ps(chain.solver[0]),
                ps(chain.solver[1]),
                ps(chain.ngspice[0]),
                ps(chain.ngspice[1]),
                ps(chain.solver_mean()),
                ps(chain.ngspice_mean()),
                chain.error_percent(0),
                chain.error_percent(1),
                chain.share(),
                if chain.share() <= 1.0 { "yes" } else { "no" }
            )?;
        }
        writeln!(text)?;
    }

    // the chapter's examples
    writeln!(text, "## The chapter's examples\n")?;
    writeln!(text, "The same functions recompute Examples 4.1 to 4.4 in the unit tests (tests/taper.rs).\n")?;
    let f1 = optimum::optimum_factor(1.0)?;
    let (a1, a2, area_delay) = optimum::area_bound_two_stage(1.0, 600.0, 30.0)?;
    writeln!(text, "| example | figure | here | the chapter |")?;
    writeln!(text, "|---|---|---|---|")?;
    writeln!(text, "| 4.1 | f at p = 1 | {f1:.4} | 3.6 |")?;
    writeln!(text, "| 4.1 | buffer inverters N - 1 at x = 600 | {} | 4 |", optimum::whole_stages(optimum::stage_count(600.0, f1)?)? - 1)?;
    writeln!(text, "| 4.2 | f of two buffer inverters | {:.3} | 8.4 |", optimum::factor(600.0, 3)?)?;
    writeln!(text, "| 4.3 | f1, f2 and delay under 30 area units | {a1:.3}, {a2:.3}, {area_delay:.2} | about 4, 6.5 and 36.6 |")?;
    writeln!(text, "| 4.4 | f with b1 = b2 = 4, x = 64 | {:.1} | 32 |", optimum::branching(4.0, 4.0, 64.0)?.1)?;
    Ok(text)
}

// PLOT
pub fn plot(runs: &[SettingRun], command: &str) -> Result<String> {
    let mut svg = String::new();
    {
        let columns = runs.len().clamp(1, 2);
        let rows = runs.len().div_ceil(columns).max(1);
        let area = SVGBackend::with_string(&mut svg, (520 * columns as u32, 380 * rows as u32)).into_drawing_area();
        area.fill(&WHITE).map_err(|e| anyhow!("plot: {e}"))?;
        let panels = area.split_evenly((rows, columns));
        for (run, panel) in runs.iter().zip(panels.iter()) {
            let values: Vec<f64> = run.chains.iter().flat_map(|c| [c.predicted, c.solver_mean(), c.ngspice_mean()]).map(|v| v * 1e12).collect();
            let low = values.iter().copied().fold(f64::INFINITY, f64::min) * 0.8;
            let high = values.iter().copied().fold(0.0, f64::max) * 1.25;
            let mut chart = ChartBuilder::on(panel)
                .caption(format!("{} {}: delay against N, x = {}", run.setting.lib.name(), run.setting.corner.name, run.load), ("sans-serif", 15))
                .margin(10)
                .x_label_area_size(40)
                .y_label_area_size(60)
                .build_cartesian_2d(0.5..7.5, (low..high).log_scale())
                .map_err(|e| anyhow!("plot: {e}"))?;
            chart
                .configure_mesh()
                .x_labels(7)
                .x_label_formatter(&|x| format!("{:.0}", x))
                .x_desc("stages N")
                .y_desc("delay (ps)")
                .draw()
                .map_err(|e| anyhow!("plot: {e}"))?;
            let points = |of: &dyn Fn(&ChainRun) -> f64| -> Vec<(f64, f64)> { run.chains.iter().map(|c| (c.stages as f64, of(c) * 1e12)).collect() };
            chart
                .draw_series(std::iter::once(PathElement::new(points(&|c| c.predicted), BLACK.mix(0.6))))
                .map_err(|e| anyhow!("plot: {e}"))?
                .label("eq 4.28")
                .legend(|(x, y)| PathElement::new(vec![(x, y), (x + 16, y)], BLACK.mix(0.6)));
            chart
                .draw_series(points(&ChainRun::ngspice_mean).into_iter().map(|p| Circle::new(p, 5, BLUE.stroke_width(2))))
                .map_err(|e| anyhow!("plot: {e}"))?
                .label("ngspice")
                .legend(|(x, y)| Circle::new((x + 8, y), 5, BLUE.stroke_width(2)));
            chart
                .draw_series(points(&ChainRun::solver_mean).into_iter().map(|p| Cross::new(p, 4, RED.stroke_width(2))))
                .map_err(|e| anyhow!("plot: {e}"))?
                .label("solver")
                .legend(|(x, y)| Cross::new((x + 8, y), 4, RED.stroke_width(2)));
            chart
                .configure_series_labels()
                .border_style(BLACK.mix(0.3))
                .background_style(WHITE.mix(0.9))
                .position(SeriesLabelPosition::UpperRight)
                .draw()
                .map_err(|e| anyhow!("plot: {e}"))?;
        }
        area.present().map_err(|e| anyhow!("plot: {e}"))?;
    }
    let opening = svg.find("<svg").and_then(|start| svg[start..].find('>').map(|end| start + end + 1)).context("plot: no svg element")?;
    svg.insert_str(opening, &format!("\n<desc>Generated by {command}</desc>"));
    Ok(svg)
}
