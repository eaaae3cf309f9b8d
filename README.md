# skreff

skreff characterises the twin cell libraries sky130_fd_sc_hd and sky130_fd_sc_hdll. It sweeps
device tables in ngspice from the kit netlists, solves the cell transients on those tables with
its own trapezoidal solver, and writes NLDM Liberty that OpenSTA and Yosys read. ngspice fills
the tables and is the reference that the solver is held to; no table is taken from a shipped
library.

## Running it

On a fresh machine with the tools below, from the project's root:

    make          # builds skreff, extracts the netlists, sweeps the tables, writes the sample libraries
    make check    # tests, all 28 libraries, OpenSTA and Yosys checks, solver against ngspice

`make check` is the project's test command. `make` leaves one merged library per library and
sample corner (tt_027C_1v80, ss_n40C_1v44 and ff_100C_1v95) in build/lib/hd/CORNER.lib and
build/lib/hdll/CORNER.lib.

## Corners

Besides the three sample corners, both libraries are built at the nine automotive corners that
the team signs off at:

| process | supply | temperatures |
|---|---|---|
| tt | 1.80 V | -40, 27 and 125 C |
| ss | 1.60 V | -40, 27 and 125 C |
| ff | 1.95 V | -40, 27 and 125 C |

    make automotive    # sweeps the tables and writes the 18 libraries build/lib/LIB/CORNER.lib
    make libraries     # both sets, 22 library-corners, tt_027C_1v80 once, and the 6 extracted ones; make check builds these

The kits ship Liberty for only some of these corners: hd for ss_n40C_1v60, ff_n40C_1v95 and
tt_027C_1v80 (within signoff's 2 C of tt_025C_1v80), hdll for tt_027C_1v80 alone. signoff
compares our tables with the kit's where it ships them; every other automotive corner is held by
the solver's ngspice checks alone, and no other corner's tables stand in for it. `make check`
runs verify at ss_125C_1v60 and ff_n40C_1v95 for both libraries beside the sample corners, and
`make release-verify` runs all corners at ten points.

The three tt corners of both libraries are also built on the kits' layouts extracted with their
capacitance, the netlists that signoff simulates, into build/lib/hd_extracted/CORNER.lib and
build/lib/hdll_extracted/CORNER.lib. `make extracted` runs `signoff extract` for them, and every
skreff command takes `--netlist plain|extracted` (plain by default). The kits' ss and ff tables
cannot judge that flavour, so ss and ff stay plain. `make check` runs verify on the extracted
netlists at tt_027C_1v80.

    make lib LIB=hdll NETLIST=extracted CORNER=tt_125C_1v80
    target/release/skreff verify --lib hd --netlist extracted --corner tt_027C_1v80 --points 3

Single steps:

    target/release/skreff sweep --lib hd,hdll --corner tt,ss,ff --temp -40,27,125
    target/release/skreff sim inv_1 --arc A:Y --slew 40p --load 12f
    target/release/skreff lib --lib hd --corner tt_027C_1v80 --cells inv_1,nand2_2 -o build/lib
    target/release/skreff verify --lib hd --corner ss_n40C_1v44 --points 3
    target/release/skreff verify --paths --lib hdll --corner ff_100C_1v95
    target/release/skreff tables --lib hd,hdll --corner tt_027C_1v80,ss_n40C_1v44,ff_100C_1v95
    target/release/skreff fit hd,hdll
    target/release/skreff fit hd,hdll --check
    target/release/skreff pending signoff/pending
    target/release/skreff kit-error --lib hd,hdll
    target/release/skreff compare
    target/release/skreff compare --check
    target/release/skreff taper --load 600
    target/release/skreff bench --points 104 --before reports/benchmark_before.csv
    target/release/skreff driver --lib hd,hdll

`sweep` runs one ngspice process per process corner, which loads the models once and sweeps
every device at every temperature asked for; a second call finds every table up to date and says
so. `verify` holds the solver to ngspice at unseen slew and load points, and the pin capacitances,
those that the Liberty writes among them, to ngspice's charge measurements, writes reports/accuracy_LIB_CORNER.md and exits non-zero on
any miss. `verify --paths` holds OpenSTA on the written Liberty to ngspice on the chains of
tests/cases/paths within 10% (reports/paths_LIB_CORNER.md). `driver` measures each library's
driver waveform in ngspice and writes waveforms/driver_LIB.txt, the input edge of every table
point of the plain flavour, of verify's references and of the timed paths. The extracted flavour
keeps the straight ramp that the kits' tables declare, since those tables judge it. The sign-off configurations carry the same
points as `[models] waveform`: after a new `driver` run, the `waveform` line that it prints
replaces the one in each configuration of the library, and `cargo test --test driver` fails
until it does. `make release-verify` runs verify
at ten points per arc, edge and side state into reports/release.
`bench` times the solver against ngspice on the same points of the six hd cells, with ngspice
in one process and in one process per point, and writes reports/benchmark.md and
reports/benchmark.csv. `make bench` runs it, and `make check` does not. `make profile` counts
the instructions of one cell's library build under valgrind's callgrind and prints the costliest
functions. `lib` ends with the work of its build: table points by kind, transients, steps,
Newton iterations and device evaluations.
`kit-error` reads signoff's reference comparison (build/signoff/NAME/models/reference.CORNER.csv)
of each library's configurations, the extracted one among them, and writes the error histograms of our delays and slews against
the kit's tables, reports/kit_error_hd.md and reports/kit_error_hdll.md with an SVG beside each;
it runs after the sign-off (`make kit-error`).
`compare` answers which twin is faster: it solves every arc of the six cells of hd and hdll at
one physical input edge (`--slew`, the real 20-80% time, default 100 ps, which is an index slew
of 100 ps in hd and 133.3 ps in hdll) and load (`--load`, default 10 fF) at the nine automotive
corners (`--corner` narrows them) and at the corners that both kits ship, on the extracted
netlists and on the plain ones. At the shared corners it reads the
kits' own delays of each arc at the same physical point, and the band of an arc and edge is how
far our margin (hdll - hd)/hd lies from the kits' margin at the shared corner of its process.
It names the faster twin per arc and corner where the margin is larger than that band, and
undecided elsewhere; the extracted netlists decide, and the plain verdicts stand beside them. It writes reports/compare.md (verdicts per corner, our margins beside the
kits' at the shared corners, the largest margins each way, the worst and best corner of each
arc, and the chapter's figures of both libraries side by side), reports/compare.csv with every
row and reports/compare.svg. It reads the effort CSVs of `fit --check`, so it runs after
fit-check (`make compare`). `compare --check` holds the solver's margin to ngspice on both twins' netlists, extracted and plain,
of one arc at a cold and a hot corner (reports/compare_check.md); `make check` runs it.
`taper` checks the chapter's optimum tapering (eqs 4.28 to 4.30) on chains of inv_1 of one to
seven stages into `--load` times inv_1's input capacitance from our Liberty (default 600). It
predicts f, N and the delay from p and tau of the effort fit and measures the chains on the
solver and in ngspice. With no `--lib` or `--corner` it runs hd at tt at -40, 27 and 125 C and
hdll at tt_027C_1v80, and writes reports/taper.md and reports/taper.svg. With `--check` it exits
non-zero when the solver misses ngspice by more than 5% or 2 ps on a chain at tt_027C_1v80;
`make check` runs it after `fit --check`, whose effort CSVs it reads.
`tables` scores the device-table lookup against ngspice DC points in reports/tables.md.
`fit` gives the chapter's delay models (Reff, the 0.7 factor, gamma and the sizing of the
pfet, p = CD/CG and the linear delay model) per cell and arc at -40, 27 and 125 C in
reports/fit_LIB.md, and exits non-zero when one of its ngspice cross-checks misses.
`fit --check` fits logical effort g, parasitic delay p and the input edge's slope s against the
FO4 inverter's tau and edge, and holds their predictions at fanouts 2, 6 and 9 and at fanout 4
behind lead fanouts 2 and 6 to ngspice (reports/effort_LIB.md); `make check` runs it for both
libraries. A zero
`--slew` is an ideal step. Every command that takes a temperature says so when it lies
outside -40 to 125 C and is extrapolated.
`sim`, `lib`, `verify` and `fit` extract missing netlists and sweep missing tables on demand, and say
so on stderr. A netlist copy in build/netlists is never overwritten except by
`skreff netlist --force`.

## Sign-off

The project is signed off by `signoff`, a tool installed on the machine, which the project
needs:

    signoff run signoff/hd.toml
    signoff run signoff/hdll.toml
    signoff run signoff/hd_automotive.toml
    signoff run signoff/hdll_automotive.toml
    signoff run signoff/hd_extracted.toml
    signoff run signoff/hdll_extracted.toml

Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on signoff/pending, the list of what is not built or not met yet, each row
with its reason. `skreff pending` accepts only the forms that may stand there: a command or a
Liberty group that is not built yet, the wildcard of a configuration that does not exist yet,
signoff's own missing-cell rows, the named model misses (an effort pin, a per-edge
capacitance rule) and a row whose reason starts with `tool:` where signoff itself is wrong. Any other row,
and every accuracy check, fails CI.

## Tools

| tool | used for |
|---|---|
| Rust (cargo) | skreff; crates nom, nalgebra, rayon, clap, anyhow, sha2, flate2 (hdll's gzip Liberty), serde_json (signoff's report.json) and plotters with its SVG backend only (the histograms and the twin margins) from the Rust crate registry, pinned by Cargo.lock |
| ngspice 45 | device sweeps and the reference transients |
| sky130A in $PDK_ROOT (default /opt/pdk) | models (libs.tech/combined), cell SPICE, LEF and the kit Liberty header |
| OpenSTA (`sta`) | reads every written Liberty; checks the load and slew limits |
| Yosys with ABC | maps synth/design.v onto every written Liberty |
| signoff | the sign-off |

DEVELOPERS.md gives the toolchain variables for CI. doc/method.md describes the method and
doc/design_review.rst the project's design review.
