# Developers' notes

## Toolchain

CI runs with an empty HOME. The Rust toolchain lives in the machine image:

| variable | value |
|---|---|
| RUSTUP_HOME | /root/.rustup |
| PATH | /root/.cargo/bin first |
| PDK_ROOT | /opt/pdk |
| TMPDIR | /tmp (Yosys' ABC hangs with a long TMPDIR) |

Cargo fetches the crates of Cargo.lock into $HOME/.cargo on the first build. Release builds use
the default target; `-march=native` must not be used.

## Layout

| folder | holds |
|---|---|
| src/ | main, liberty (the Liberty stage), and units, rng and files (write_atomic), which every stage uses |
| src/cell/ | netlist, kit, logic, corner |
| src/tables/ | sweep, table |
| src/solver/ | the solver (mod.rs), measure, characterise, refine |
| src/chapter/ | fit, effort, compare/ (the twin comparison, its second source, report and chapter figures), taper/ (the chapter's optimum in optimum.rs, the chains, report and plot) |
| src/checks/ | verify, paths, pending, kit_error, lookup (the table-lookup score of `skreff tables`), bench |
| decks/ | SPICE deck templates: device_sweep.sp, device_op.sp, cell_transient.sp, pin_charge.sp, output_capacitance.sp, path_transient.sp, effort_chain.sp, twin_transient.sp, taper_chain.sp |
| sta/ | OpenSTA scripts: read_libs.tcl, limits.tcl with limits.v, paths.tcl |
| synth/ | design.v and map.ys for Yosys |
| signoff/ | hd.toml, hdll.toml, hd_automotive.toml, hdll_automotive.toml, hd_extracted.toml, hdll_extracted.toml, the locked *.limits.toml, pending |
| tests/ | Rust tests; cases/ (our own inputs, paths/ the timed chains, sizing/ the inverter pairs of the sizing study, pending/ the pending-rule cases, speed/ a cell written before the solver speed work, kit_error/ reference CSV files and a small signoff out folder for the histograms, verify/ a written Liberty for the written-capacitance check, extracted/ layout netlists for the extracted reader, compare/kit a small Liberty library for the kits' table reader, and in compare/effort the effort CSVs that `skreff fit hd --check` and `skreff fit hdll --check` of the slope-aware fit wrote on 2026-12-20, which the chapter-figure and taper tests read), fixtures/ (copied from the kit), faults/ (planted bugs) |
| reports/ | short reports, each naming the run that made it |
| doc/ | method.md, design_review.rst |

## Rules that the code keeps

- One run folder per ngspice process (build/runs/NAME_PID), one thread per ngspice run.
- Tables and Liberty files are written to a temporary name and renamed into place.
- A failed ngspice run, a NaN, a missing column or a wrong temperature leaves no table.
- Solver limits are counts: 30 Newton iterations a step, eight step cuts, 200 000 steps.
- Random draws use SplitMix64 with a fixed seed (1).

## Make targets

| target | does |
|---|---|
| all | skreff, netlists, tables and both libraries at the three sample corners |
| automotive | both libraries at the nine automotive corners |
| libraries | both sets, 22 library-corners with tt_027C_1v80 built once, and both libraries on the extracted netlists at the three tt corners; check builds these |
| extracted | `signoff extract` of both libraries' cells into build/extracted/LIB |
| sweep | device tables of both libraries at the sample and automotive corners and of the extracted netlists at tt, one ngspice process per process corner |
| lib | one library and corner, `NETLIST=extracted` for the layout flavour; `CELLS` narrows what is rebuilt, the merge takes every cell |
| test | cargo test --release |
| sta | OpenSTA reads every library with no warning; load and slew limits |
| synth | Yosys maps synth/design.v with every library; an unmapped cell fails |
| verify | solver against ngspice at unseen points, 3 per arc, edge and side state, for both libraries at the three sample corners, ss_125C_1v60 and ff_n40C_1v95, and on the extracted netlists at tt_027C_1v80; the timed paths at the sample corners |
| release-verify | verify at 10 points at every sample and automotive corner into reports/release |
| tables | the table-lookup score, reports/tables.md |
| fit | the chapter's delay models for both libraries at the three tt temperatures, reports/fit_hd.md and reports/fit_hdll.md |
| fit-check | the effort gate for both libraries at once, reports/effort_hd.md and reports/effort_hdll.md |
| bench | the solver against ngspice on 104 points of the six hd cells, reports/benchmark.md; `BENCH_CPU` pins it to a core; never part of check |
| profile | callgrind's instruction counts of one cell's library build on one thread (`PROFILE_LIB`, `PROFILE_CORNER`, `PROFILE_CELL`); installs valgrind when it is missing |
| compare-check | the twin margin's second source: ngspice on both twins of inv_1 A-Y, extracted and plain, at tt_n40C_1v80 and tt_125C_1v80, reports/compare_check.md |
| taper-check | optimum tapering on inv_1 chains of one to seven stages into 600 times inv_1's capacitance, hd at the three tt temperatures and hdll at tt_027C_1v80, the solver held to ngspice at tt_027C_1v80, reports/taper.md and taper.svg |
| check | test, libraries, sta, synth, verify, fit-check, taper-check and compare-check, each timed: the README's test command |
| signoff | signoff run on hd, hdll, hd_automotive, hdll_automotive, hd_extracted and hdll_extracted |
| kit-error | the kit-error histograms from signoff's reference CSV files, after the sign-off |
| compare | hd against hdll on both flavours at the nine automotive corners and the corners that both kits ship, reports/compare.md, compare.csv and compare.svg, after fit-check |

## Listed misses

A test case that fails stays in the suite, marked `#[ignore = "listed miss: ..."]`, so that
`cargo test` names it on every run without failing; `cargo test -- --ignored` runs them.

| test | miss |
|---|---|
| tests/step.rs inv_1_step_at_half_ff_against_ngspice | inv_1's step at 0.5 fF pushes the output about 1 V past its rail, 0.505 V past the table grid, so the solver stops where ngspice goes on (design review, finding 27) |
