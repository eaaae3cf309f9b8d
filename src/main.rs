use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};
use std::path::PathBuf;

use skreff::cell::corner::Corner;
use skreff::cell::kit::{Kit, Lib};
use skreff::cell::netlist::{self, Flavour};
use skreff::checks::{lookup, verify};
use skreff::solver::characterise::{Paths, Session};
use skreff::solver::measure::Edge;
use skreff::tables::sweep;
use skreff::units;

#[derive(Parser)]
#[command(name = "skreff", version, about = "Cell characteriser for sky130_fd_sc_hd and sky130_fd_sc_hdll")]
struct Cli {
    /// build folder
    #[arg(long, global = true, default_value = "build")]
    build: PathBuf,
    /// netlist flavour: plain (the kit's schematic netlists) or extracted (its layout with
    /// capacitance, from signoff extract)
    #[arg(long, global = true, default_value = "plain")]
    netlist: String,
    #[command(subcommand)]
    command: Command,
}

#[derive(clap::Args, Clone)]
struct CornerArgs {
    /// full corner name (tt_027C_1v80) or a process (tt, ss, ff) with --temp
    #[arg(long)]
    corner: Option<String>,
    #[arg(long, allow_hyphen_values = true)]
    temp: Option<f64>,
    #[arg(long)]
    vdd: Option<f64>,
}

impl CornerArgs {
    fn resolve(&self) -> Result<Corner> {
        let corner = Corner::resolve(self.corner.as_deref(), self.temp, self.vdd)?;
        if let Some(note) = corner.extrapolation_note() {
            eprintln!("{note}");
        }
        Ok(corner)
    }
}

#[derive(Subcommand)]
enum Command {
    /// Extract and normalise the kit's cell netlists into BUILD/netlists/LIB (LIB_extracted)
    Netlist {
        #[arg(long, value_delimiter = ',', default_value = "hd")]
        lib: Vec<String>,
        /// cells (short or full names); default: the cells of signoff/LIB.limits.toml
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        #[arg(long)]
        force: bool,
    },
    /// Sweep the device tables of the cells' devices
    Sweep {
        #[arg(long, value_delimiter = ',', default_value = "hd")]
        lib: Vec<String>,
        /// full corner names (ss_n40C_1v44) or processes (tt, ss, ff) swept at every --temp
        #[arg(long, value_delimiter = ',', default_value = "tt")]
        corner: Vec<String>,
        /// temperatures of the processes named alone; default 27
        #[arg(long, value_delimiter = ',', allow_hyphen_values = true)]
        temp: Vec<f64>,
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
    },
    /// Simulate one arc on the solver
    Sim {
        cell: String,
        /// PIN:OUTPUT
        #[arg(long)]
        arc: String,
        #[arg(long, allow_hyphen_values = true)]
        slew: String,
        #[arg(long)]
        load: String,
        #[arg(long)]
        lib: Option<String>,
        #[command(flatten)]
        corner: CornerArgs,
        #[arg(long)]
        csv: bool,
    },
    /// Measure each library's driver waveform in ngspice and write it to waveforms/
    Driver {
        #[arg(long, value_delimiter = ',', default_value = "hd,hdll")]
        lib: Vec<String>,
    },
    /// Write NLDM Liberty, one file per cell plus a header
    Lib {
        #[arg(long, default_value = "hd")]
        lib: String,
        #[command(flatten)]
        corner: CornerArgs,
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        #[arg(short, long, default_value = "build/lib")]
        out: PathBuf,
    },
    /// The solver against ngspice transients at unseen points
    Verify {
        #[arg(long, default_value = "hd")]
        lib: String,
        #[command(flatten)]
        corner: CornerArgs,
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        #[arg(long, default_value_t = 3)]
        points: usize,
        #[arg(long, default_value_t = 1)]
        seed: u64,
        /// merged Liberty whose grid the points must avoid; default build/lib/LIB/CORNER.lib
        #[arg(long)]
        liberty: Option<PathBuf>,
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
        /// timed paths: OpenSTA on the Liberty against ngspice on the chains of tests/cases/paths
        #[arg(long)]
        #[arg(long = "paths")]
        timed_paths: bool,
        /// the --liberty is of another flavour and gives only the grid that the points avoid
        #[arg(long)]
        grid_only: bool,
    },
    /// Device tables against ngspice operating points at off-grid biases
    Tables {
        #[arg(long, value_delimiter = ',', default_value = "hd,hdll")]
        lib: Vec<String>,
        #[arg(long, value_delimiter = ',', default_value = "tt_027C_1v80,ss_n40C_1v44,ff_100C_1v95")]
        corner: Vec<String>,
        #[arg(long, default_value_t = 200)]
        points: usize,
        #[arg(long, default_value_t = 1)]
        seed: u64,
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
    },
    /// The chapter's delay models per cell and arc: Reff, the 0.7 factor, gamma and x, p, the linear model
    Fit {
        /// libraries; with both, each report sets them side by side
        #[arg(value_delimiter = ',', default_value = "hd")]
        lib: Vec<String>,
        /// full corner names; default the three tt temperatures
        #[arg(long, value_delimiter = ',')]
        corner: Vec<String>,
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
        /// slope-aware logical effort, parasitic delay and edge slope against tau, with the prediction
        /// gate at h = 2, 6 and 9 and at h = 4 behind lead fanouts 2 and 6
        #[arg(long)]
        check: bool,
        /// pins held back from the effort figures stand here as skreff:effort:LIB/CELL/PIN
        #[arg(long, default_value = skreff::checks::pending::DEFAULT_PATH)]
        pending: PathBuf,
    },
    /// Time the solver against ngspice on the same points of the six hd cells at tt_027C_1v80
    Bench {
        /// points, spread evenly over every arc and input edge
        #[arg(long, default_value_t = skreff::checks::bench::DEFAULT_POINTS)]
        points: usize,
        /// merged Liberty whose index bounds the points; default build/lib/hd/tt_027C_1v80.lib
        #[arg(long)]
        liberty: Option<PathBuf>,
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
        /// an earlier reports/benchmark.csv to set beside this run's figures
        #[arg(long)]
        before: Option<PathBuf>,
    },
    /// Histograms of our tables' error against the kit's, from signoff's reference comparison
    KitError {
        #[arg(long, value_delimiter = ',', default_value = "hd,hdll")]
        lib: Vec<String>,
        /// signoff's out folders, one per configuration
        #[arg(long, default_value = "build/signoff")]
        signoff: PathBuf,
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
    },
    /// hd against hdll: the faster twin per arc and corner at one physical input edge and load,
    /// each verdict judged against the band that the kits' own margins set
    Compare {
        /// full corner names; default the nine automotive corners
        #[arg(long, value_delimiter = ',')]
        corner: Vec<String>,
        /// input edge, real time from 20% to 80% of the swing
        #[arg(long, default_value = "100ps")]
        slew: String,
        #[arg(long, default_value = "10fF")]
        load: String,
        /// short cell names, the same in both libraries; default the cells of signoff/hd.limits.toml
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
        /// the second source: both twins of one arc in ngspice at a cold and a hot corner
        #[arg(long)]
        check: bool,
    },
    /// Optimum tapering (eqs 4.28 to 4.30) against chains of inv_1 on the solver and in ngspice
    Taper {
        /// the chapter's x: the load in units of inv_1's input capacitance from our Liberty
        #[arg(long, default_value_t = skreff::chapter::taper::DEFAULT_LOAD)]
        load: f64,
        /// libraries; with no --lib and no --corner, hd at the three tt temperatures and hdll at tt_027C_1v80
        #[arg(long, value_delimiter = ',')]
        lib: Vec<String>,
        /// full corner names; default tt_027C_1v80 when --lib is given
        #[arg(long, value_delimiter = ',')]
        corner: Vec<String>,
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
        /// the gate: the solver's chain delays against ngspice within 5% or 2 ps at tt_027C_1v80
        #[arg(long)]
        check: bool,
    },
    /// Print the pending list and refuse rows that may never stand on it
    Pending {
        #[arg(default_value = skreff::checks::pending::DEFAULT_PATH)]
        file: PathBuf,
    },
}

fn project_root() -> Result<PathBuf> {
    let here = std::env::current_dir()?;
    if here.join(sweep::TEMPLATE_PATH).exists() {
        return Ok(here);
    }
    bail!("run skreff from the project's root ({} not found here)", sweep::TEMPLATE_PATH)
}

/// Cells of a library: the ones asked for, else the locked list of signoff/LIB.limits.toml.
fn cell_list(root: &std::path::Path, lib: Lib, asked: &[String]) -> Result<Vec<String>> {
    if !asked.is_empty() {
        return Ok(asked.iter().map(|c| lib.full_cell(c)).collect());
    }
    let path = root.join("signoff").join(format!("{}.limits.toml", lib.name()));
    let text = std::fs::read_to_string(&path).with_context(|| format!("missing {}", path.display()))?;
    let cells: Vec<String> = text
        .lines()
        .map(str::trim)
        .filter(|line| line.starts_with('"'))
        .map(|line| line.trim_end_matches(',').trim_matches('"').to_string())
        .collect();
    if cells.is_empty() {
        bail!("{} lists no cells", path.display());
    }
    Ok(cells)
}

/// Every distinct device of the cells of the libraries, extracting missing netlists.
fn devices_of(root: &std::path::Path, kit: &Kit, paths: &Paths, libs: &[String], cells: &[String]) -> Result<Vec<netlist::DeviceKey>> {
    let mut devices = Vec::new();
    for name in libs {
        let lib = Lib::parse(name)?;
        for key in skreff::solver::characterise::cell_devices(kit, lib, &cell_list(root, lib, cells)?, paths, &mut say)? {
            if !devices.contains(&key) {
                devices.push(key);
            }
        }
    }
    Ok(devices)
}

fn say(line: String) {
    eprintln!("{line}");
}

fn main() {
    if let Err(error) = run() {
        eprintln!("error: {error:#}");
        std::process::exit(1);
    }
}

fn run() -> Result<()> {
    let cli = Cli::parse();
    let root = project_root()?;
    let flavour = Flavour::parse(&cli.netlist)?;
    let paths = Paths::new(root.clone(), cli.build.clone()).with_flavour(flavour);
    let kit = Kit::from_env();
    let plain_only = match &cli.command {
        Command::Fit { .. } => Some("fit"),
        Command::Taper { .. } => Some("taper"),
        Command::Bench { .. } => Some("bench"),
        Command::Compare { .. } => Some("compare"),
        Command::Pending { .. } => Some("pending"),
        _ => None,
    };
    if let (Some(command), Flavour::Extracted) = (plain_only, flavour) {
        bail!("{command} runs on the plain netlists and takes no --netlist extracted");
    }

    match cli.command {
        Command::Netlist { lib, cells, force } => {
            for name in lib {
                let lib = Lib::parse(&name)?;
                let cells = cell_list(&root, lib, &cells)?;
                for (cell, outcome) in paths.extract(&kit, lib, &cells, force)? {
                    println!("{cell}: {outcome:?}");
                }
            }
        }

        Command::Sweep { lib, corner, temp, cells } => {
            let temps = if temp.is_empty() { vec![27.0] } else { temp };
            let mut processes: Vec<(String, Vec<f64>)> = Vec::new();
            for entry in &corner {
                let wanted = match Corner::parse(entry) {
                    Ok(full) => vec![full],
                    Err(_) => temps.iter().map(|&t| Corner::resolve(Some(entry), Some(t), None)).collect::<Result<Vec<_>>>()?,
                };
                for swept in wanted {
                    match processes.iter_mut().find(|(p, _)| *p == swept.process) {
                        Some((_, list)) if list.contains(&swept.temp) => continue,
                        Some((_, list)) => list.push(swept.temp),
                        None => processes.push((swept.process.clone(), vec![swept.temp])),
                    }
                    if let Some(note) = swept.extrapolation_note() {
                        eprintln!("{note}");
                    }
                }
            }

            let devices = devices_of(&root, &kit, &paths, &lib, &cells)?;
            let results: Vec<Result<Vec<PathBuf>>> = {
                use rayon::prelude::*;
                processes
                    .par_iter()
                    .map(|(process, temps)| {
                        let run = paths.sweep_run(process);
                        let request = sweep::SweepRequest {
                            root: &root,
                            kit: &kit,
                            process,
                            jobs: temps.iter().map(|&t| sweep::Job { temp: t, devices: devices.clone() }).collect(),
                            tables: &paths.tables(),
                            run_folder: &run,
                        };
                        sweep::sweep(&request)
                    })
                    .collect()
            };
            for ((process, _), result) in processes.iter().zip(results) {
                let written = result.with_context(|| format!("sweep of process {process}"))?;
                if written.is_empty() {
                    println!("{process}: tables up to date");
                }
                for path in written {
                    println!("{}", path.display());
                }
            }
        }

        Command::Sim { cell, arc, slew, load, lib, corner, csv } => {
            let slew = units::parse_time(&slew)?;
            let load = units::parse_capacitance(&load)?;
            let lib = match lib {
                Some(name) => Lib::parse(&name)?,
                None if cell.starts_with(Lib::Hdll.prefix()) => Lib::Hdll,
                None => Lib::Hd,
            };
            let (pin, output) = arc.split_once(':').context("--arc is PIN:OUTPUT, e.g. A:Y")?;
            let session = Session::new(kit, lib, corner.resolve()?, paths)?;
            let prepared = session.prepare(&cell, &mut say)?;
            let states = prepared.side_states(pin, output)?;
            if csv {
                println!("cell,pin,output,input_edge,output_edge,side_state,slew_ps,load_ff,delay_ps,out_slew_ps");
            }
            for edge in [Edge::Rise, Edge::Fall] {
                for &state in &states {
                    let point = prepared.simulate(pin, output, edge, state, slew, load)?;
                    let side = skreff::solver::characterise::side_state_text(&prepared.inputs, pin, state);
                    if csv {
                        println!(
                            "{},{},{},{},{},{},{:.3},{:.4},{:.4},{:.4}",
                            prepared.cell.name,
                            pin,
                            output,
                            edge.name(),
                            point.output_edge.name(),
                            side,
                            slew * 1e12,
                            load * 1e15,
                            point.timing.delay * 1e12,
                            point.timing.slew * 1e12
                        );
                    } else {
                        println!(
                            "{} {}->{} input {} output {} [{}]: delay {:.3} ps, slew {:.3} ps",
                            prepared.cell.name,
                            pin,
                            output,
                            edge.name(),
                            point.output_edge.name(),
                            side,
                            point.timing.delay * 1e12,
                            point.timing.slew * 1e12
                        );
                    }
                }
            }
            if !csv {
                let t = &prepared.thresholds;
                println!(
                    "thresholds: delay {}%/{}% in, {}%/{}% out; slew {}-{}% rise, {}-{}% fall; derate {}",
                    t.input_rise, t.input_fall, t.output_rise, t.output_fall, t.slew_lower_rise, t.slew_upper_rise, t.slew_lower_fall, t.slew_upper_fall, t.derate
                );
            }
        }

        Command::Driver { lib } => {
            for name in lib {
                let lib = Lib::parse(&name)?;
                let corner = Corner::resolve(Some(skreff::solver::driver::CORNER), None, None)?;
                let session = Session::new(kit.clone(), lib, corner, paths.clone())?;
                skreff::solver::driver::make(&session, &mut say)?;
            }
        }

        Command::Lib { lib, corner, cells, out } => {
            let lib = Lib::parse(&lib)?;
            let cells = cell_list(&root, lib, &cells)?;
            let session = Session::new(kit, lib, corner.resolve()?, paths)?;
            skreff::solver::characterise::write_library(&session, &cells, &out, &mut say)?;
            let points = skreff::solver::refine::total_solved();
            let work = skreff::solver::total_work();
            say(format!(
                "solved {} table points (grid {}, edge midpoints {}, centres {}) in {} transients: {} steps, {} rejected, {} Newton iterations, {} device evaluations",
                points.grid + points.midpoints + points.centres,
                points.grid,
                points.midpoints,
                points.centres,
                work.runs,
                work.steps,
                work.rejected,
                work.newton,
                work.evaluations
            ));
        }

        Command::Verify { lib, corner, cells, points, seed, liberty, reports, timed_paths, grid_only } => {
            let lib = Lib::parse(&lib)?;
            let cells = cell_list(&root, lib, &cells)?;
            let session = Session::new(kit, lib, corner.resolve()?, paths)?;
            let liberty = liberty.unwrap_or_else(|| session.paths.build.join("lib").join(session.name()).join(format!("{}.lib", session.corner.name)));
            if timed_paths {
                if !skreff::checks::paths::run(&session, &liberty, &reports, &mut say)? {
                    bail!("a path misses 10% of ngspice; see the report");
                }
                return Ok(());
            }
            let passed = verify::run(&session, &cells, points, seed, &liberty, grid_only, &reports, &mut say)?;
            if !passed {
                bail!("a point misses 5% or 2 ps, or a pin capacitance misses 3% or 0.1 fF or its written rule; see the report");
            }
        }

        Command::Tables { lib, corner, points, seed, reports } => {
            let corners = corner.iter().map(|name| Corner::parse(name)).collect::<Result<Vec<_>>>()?;
            for note in corners.iter().filter_map(Corner::extrapolation_note) {
                eprintln!("{note}");
            }

            let devices = devices_of(&root, &kit, &paths, &lib, &[])?;
            let lib = lib.join(",");
            let request = lookup::Request {
                root: &root,
                build: &cli.build,
                kit: &kit,
                lib: &lib,
                corners: &corners,
                devices: &devices,
                points,
                seed,
                reports: &reports,
            };
            let (path, met) = lookup::run(&request)?;
            say(format!("wrote {}: {}", path.display(), if met { "every figure meets 1%" } else { "a figure misses the 1% target" }));
        }

        Command::Fit { lib, corner, cells, reports, check, pending } => {
            let names: Vec<String> = if corner.is_empty() { skreff::chapter::fit::CORNERS.iter().map(|c| c.to_string()).collect() } else { corner };
            let corners = names.iter().map(|name| Corner::parse(name)).collect::<Result<Vec<_>>>()?;
            for corner in &corners {
                if let Some(note) = corner.extrapolation_note() {
                    eprintln!("{note}");
                }
            }
            let libs = lib.iter().map(|name| Lib::parse(name)).collect::<Result<Vec<_>>>()?;
            let started = std::time::Instant::now();
            if check {
                let pending_text = skreff::checks::pending::load(&root.join(&pending))?;
                let command = format!("skreff fit {} --check --corner {}", libs.iter().map(|l| l.name()).collect::<Vec<_>>().join(","), names.join(","));
                std::fs::create_dir_all(&reports)?;
                let mut failures = Vec::new();
                for &lib in &libs {
                    let complete = cells.is_empty();
                    let cells = cell_list(&root, lib, &cells)?;
                    let library = skreff::chapter::effort::run(&root, &cli.build, &kit, lib, &corners, &cells, complete, &pending_text, &say)?;
                    let text = skreff::chapter::effort::report(&library, &command, &verify::today(), started.elapsed().as_secs_f64())?;
                    let path = reports.join(format!("effort_{}.md", lib.name()));
                    skreff::files::write_atomic(&path, text.as_bytes())?;
                    say(format!("wrote {}", path.display()));
                    failures.extend(library.failures());
                }
                println!("fit --check: {:.0} s", started.elapsed().as_secs_f64());
                if !failures.is_empty() {
                    bail!("the effort gate fails:\n  {}", failures.join("\n  "));
                }
                return Ok(());
            }
            let mut fits = Vec::new();
            for &lib in &libs {
                let cells = cell_list(&root, lib, &cells)?;
                fits.push(skreff::chapter::fit::fit_library(&root, &cli.build, &kit, lib, &corners, &cells, &say)?);
            }
            let seconds = started.elapsed().as_secs_f64();
            let command = format!("skreff fit {} --corner {}", libs.iter().map(|l| l.name()).collect::<Vec<_>>().join(","), names.join(","));
            std::fs::create_dir_all(&reports)?;
            let mut missed = Vec::new();
            for (index, fit) in fits.iter().enumerate() {
                let other = fits.iter().enumerate().find(|(i, _)| *i != index).map(|(_, f)| f);
                let text = skreff::chapter::fit::report(fit, other, &command, &verify::today(), seconds)?;
                let path = reports.join(format!("fit_{}.md", fit.lib));
                skreff::files::write_atomic(&path, text.as_bytes())?;
                say(format!("wrote {}", path.display()));
                for corner in &fit.corners {
                    missed.extend(corner.checks.iter().filter(|c| !c.passed).map(|c| format!("{} {}: {}", fit.lib, corner.corner.name, c.what)));
                }
            }
            if !missed.is_empty() {
                bail!("{} cross-checks missed their bounds:\n  {}", missed.len(), missed.join("\n  "));
            }
        }

        Command::Bench { points, liberty, reports, before } => {
            // one thread, so that the solver's times are those of one core
            rayon::ThreadPoolBuilder::new().num_threads(1).build_global().context("one-thread pool")?;
            let lib = Lib::Hd;
            let corner = Corner::parse("tt_027C_1v80")?;
            let cells = cell_list(&root, lib, &[])?;
            let session = Session::new(kit, lib, corner, paths)?;
            let mut command = format!("skreff bench --points {points}");
            if let Some(path) = &liberty {
                command.push_str(&format!(" --liberty {}", path.display()));
            }
            let liberty = liberty.unwrap_or_else(|| skreff::checks::bench::liberty_path(&session));
            if let Some(path) = &before {
                command.push_str(&format!(" --before {}", path.display()));
            }
            let request = skreff::checks::bench::Request {
                session: &session,
                cells: &cells,
                points,
                liberty: &liberty,
                reports: &reports,
                before: before.as_deref(),
                command,
            };
            if !skreff::checks::bench::run(&request, &mut say)? {
                bail!("the solver or ngspice per process misses 5% or 2 ps against the ngspice loop, so the ratios mean nothing; see the report");
            }
        }

        Command::KitError { lib, signoff, reports } => {
            for name in &lib {
                let lib = Lib::parse(name)?;
                skreff::checks::kit_error::run(&root, &signoff, lib, &reports, &mut say)?;
            }
        }

        Command::Compare { corner, slew, load, cells, reports, check } => {
            let physical_slew = units::parse_time(&slew)?;
            let load_text = load;
            let load = units::parse_capacitance(&load_text)?;
            let started = std::time::Instant::now();
            if check {
                if !corner.is_empty() || !cells.is_empty() {
                    bail!("--check runs its own arc and corners; drop --corner and --cells");
                }
                let checks = skreff::chapter::compare::check::run(&paths, &kit, physical_slew, load, &say)?;
                let command = format!("skreff compare --check --slew {slew} --load {load_text}");
                let text = skreff::chapter::compare::check::report(&checks, physical_slew, load, &command, &verify::today())?;
                std::fs::create_dir_all(&reports)?;
                let path = reports.join("compare_check.md");
                skreff::files::write_atomic(&path, text.as_bytes())?;
                say(format!("wrote {} in {:.0} s", path.display(), started.elapsed().as_secs_f64()));
                let missed: Vec<String> = checks
                    .iter()
                    .filter(|c| !c.passed())
                    .map(|c| format!("{} {}: solver margin {:+.2}% against ngspice {:+.2}%", c.flavour.name(), c.corner, c.solver_margin, c.ngspice_margin))
                    .collect();
                if !missed.is_empty() {
                    bail!("the twin margin misses ngspice (same sign, within {} point):\n  {}", skreff::chapter::compare::check::BOUND_POINTS, missed.join("\n  "));
                }
                return Ok(());
            }
            let names: Vec<String> = if corner.is_empty() { skreff::chapter::compare::AUTOMOTIVE_CORNERS.iter().map(|c| c.to_string()).collect() } else { corner };
            let corners = names.iter().map(|name| Corner::parse(name)).collect::<Result<Vec<_>>>()?;
            let cells: Vec<String> = cell_list(&root, Lib::Hd, &cells)?.iter().map(|c| skreff::chapter::compare::short_name(c).to_string()).collect();
            let mut command = format!("skreff compare --slew {slew} --load {load_text}");
            if names.len() != skreff::chapter::compare::AUTOMOTIVE_CORNERS.len() {
                command.push_str(&format!(" --corner {}", names.join(",")));
            }
            let request = skreff::chapter::compare::Request { paths: &paths, kit: &kit, corners: &corners, cells: &cells, physical_slew, load };
            let outputs = skreff::chapter::compare::Outputs { reports: &reports, command: &command };
            skreff::chapter::compare::run(&request, &outputs, &say)?;
        }

        Command::Taper { load, lib, corner, reports, check } => {
            if !load.is_finite() || load <= 0.0 {
                bail!("--load {load} is not a positive number of inv_1 input capacitances");
            }
            if load <= 1.0 {
                let plain = format!("x = {load}: the load is no larger than inv_1's own input capacitance, so no buffer is needed and no chain runs");
                if check {
                    bail!("{plain}; the taper gate cannot run on it");
                }
                println!("{plain}");
                return Ok(());
            }
            let libs = lib.iter().map(|name| Lib::parse(name)).collect::<Result<Vec<_>>>()?;
            let corners = corner.iter().map(|name| Corner::parse(name)).collect::<Result<Vec<_>>>()?;
            let settings = skreff::chapter::taper::settings(&libs, &corners)?;
            if check && !settings.iter().any(|s| s.gated()) {
                bail!("the taper gate stands at {}, where no setting runs", skreff::chapter::taper::GATE_CORNER);
            }
            let mut command = format!("skreff taper --load {load}");
            if !lib.is_empty() {
                command.push_str(&format!(" --lib {}", lib.join(",")));
            }
            if !corner.is_empty() {
                command.push_str(&format!(" --corner {}", corner.join(",")));
            }
            if check {
                command.push_str(" --check");
            }
            let started = std::time::Instant::now();
            let runs = skreff::chapter::taper::run(&paths, &kit, &settings, load, &say)?;
            let seconds = started.elapsed().as_secs_f64();
            std::fs::create_dir_all(&reports)?;
            let text = skreff::chapter::taper::report::render(&runs, &command, &verify::today(), seconds)?;
            let path = reports.join("taper.md");
            skreff::files::write_atomic(&path, text.as_bytes())?;
            say(format!("wrote {}", path.display()));
            let path = reports.join("taper.svg");
            skreff::files::write_atomic(&path, skreff::chapter::taper::report::plot(&runs, &command)?.as_bytes())?;
            say(format!("wrote {} in {seconds:.1} s", path.display()));
            let failures = skreff::chapter::taper::failures(&runs);
            if check && !failures.is_empty() {
                bail!("the taper gate misses ngspice:\n  {}", failures.join("\n  "));
            }
        }

        Command::Pending { file } => {
            let text = skreff::checks::pending::load(&root.join(&file))?;
            print!("{text}");
            if !text.is_empty() && !text.ends_with('\n') {
                println!();
            }
            let rows = skreff::checks::pending::check(&text, &root).with_context(|| file.display().to_string())?;
            println!("{}: {rows} rows, none refused", file.display());
        }
    }
    Ok(())
}
