# hd and hdll at the nine automotive corners

The six cells of sky130_fd_sc_hd and of sky130_fd_sc_hdll were characterised at the nine
corners of the locked automotive configurations: tt at 1.80 V, ss at 1.60 V and ff at 1.95 V,
each at -40, 27 and 125 C. Every corner has its own tables, swept at its own temperature, and
its own library, build/lib/LIB/CORNER.lib. All figures come from runs of 2026-12-20 on this
machine:

- `skreff sweep --lib hd,hdll --corner tt,ss,ff --temp -40,27,125`: 16 s of wall time for the
  54 tables, one ngspice process per process corner; a second call reported every process up to
  date.
- `skreff lib --lib LIB --corner CORNER` for the 18 library-corners, one after another on the
  machine's eight cores (commit d20f11f's solver; later commits left the written tables alone).
- `signoff run signoff/hd_automotive.toml` and `signoff run signoff/hdll_automotive.toml`, and
  the clean-clone run of `.ci/run` at commit 426d441 on two cores (below), whose verify reports
  at ss_125C_1v60 and ff_n40C_1v95 are the committed reports/accuracy_LIB_CORNER.md.
- `make release-verify`: ten points per arc, edge and side state at every corner, seed 1, the
  committed reports/release/accuracy_LIB_CORNER.md.
- `skreff kit-error --lib hd,hdll`: reports/kit_error_hd.md and reports/kit_error_hdll.md.

## Which corners the kits ship

hd ships Liberty at ss_n40C_1v60, ff_n40C_1v95 and tt_025C_1v80, which signoff matches to
tt_027C_1v80; hdll ships only tt_025C_1v80 among these corners. signoff compares our tables with
the kit's only there, and says so for the others ("corner tt_125C_1v80 was not compared: the kit
ships none of its cells at tt, 1.8 V, 125 C"). Those corners are held by signoff's arcs items and
by verify against ngspice alone. No other corner's tables stand in for them.

## Figures

The arcs share is the distance from our table to signoff's nearest ngspice side-state value over
the larger of 5% and 2 ps, at the worst of the corner's delay and slew items (grid, between and
bend points). The kit median is signoff's median error of every delay and slew against the kit's
tables of the same corner, bound 25% for plain netlists. The verify shares are the worst delay or
slew error over 5% or 2 ps; CI runs three points at ss_125C_1v60 and ff_n40C_1v95, the release
run ten at every corner. Build time is the user CPU time of `skreff lib` for the six cells.

| library | corner | signoff | arcs items | worst arcs share | kit median | verify, 3 points | verify, 10 points | pin capacitance, 10 points | build CPU s |
|---|---|---|---|---|---|---|---|---|---|
| hd | tt_n40C_1v80 | PASS | 117 of 117 | 0.22 | not shipped | | 0.275 | 0.318 | 23.4 |
| hd | tt_027C_1v80 | PASS | 117 of 117 | 0.35 | 6.5% | 0.200 | 0.198 | 0.378 | 20.8 |
| hd | tt_125C_1v80 | PASS | 117 of 117 | 0.33 | not shipped | | 0.191 | 0.374 | 21.2 |
| hd | ss_n40C_1v60 | PASS | 117 of 117 | 0.62 | 16.0% | | 0.292 | 0.372 | 18.5 |
| hd | ss_027C_1v60 | PASS | 117 of 117 | 0.28 | not shipped | | 0.287 | 0.446 | 19.1 |
| hd | ss_125C_1v60 | PASS | 117 of 117 | 0.33 | not shipped | 0.274 | 0.290 | 0.485 | 21.8 |
| hd | ff_n40C_1v95 | PASS | 117 of 117 | 0.40 | 11.7% | 0.201 | 0.224 | 0.287 | 21.2 |
| hd | ff_027C_1v95 | PASS | 117 of 117 | 0.69 | not shipped | | 0.238 | 0.340 | 21.0 |
| hd | ff_125C_1v95 | PASS | 117 of 117 | 0.65 | not shipped | | 0.205 | 0.283 | 19.6 |
| hdll | tt_n40C_1v80 | PASS | 117 of 117 | 0.44 | not shipped | | 0.380 | 0.306 | 18.1 |
| hdll | tt_027C_1v80 | PASS | 117 of 117 | 0.34 | 9.9% | 0.344 | 0.377 | 0.359 | 16.9 |
| hdll | tt_125C_1v80 | PASS | 117 of 117 | 0.45 | not shipped | | 0.371 | 0.372 | 16.2 |
| hdll | ss_n40C_1v60 | PASS | 117 of 117 | 0.50 | not shipped | | 0.324 | 0.339 | 13.6 |
| hdll | ss_027C_1v60 | PASS | 117 of 117 | 0.31 | not shipped | | 0.313 | 0.414 | 15.0 |
| hdll | ss_125C_1v60 | PASS | 117 of 117 | 0.22 | not shipped | 0.307 | 0.305 | 0.471 | 15.3 |
| hdll | ff_n40C_1v95 | PASS | 117 of 117 | 0.27 | not shipped | 0.291 | 0.326 | 0.294 | 21.0 |
| hdll | ff_027C_1v95 | PASS | 117 of 117 | 0.35 | not shipped | | 0.313 | 0.344 | 21.3 |
| hdll | ff_125C_1v95 | PASS | 117 of 117 | 0.31 | not shipped | | 0.292 | 0.296 | 21.0 |

signoff's verdict is per configuration: SIGNOFF PASS for hd_automotive and for hdll_automotive,
with every liberty, logic, arcs and reference item passed. The worst arcs items lie between grid
points (hd o21ai_1 B1-Y fall delay at ff_027C_1v95, 0.69), the furthest any library-corner comes to
5% or 2 ps. At ss_n40C_1v60 hd is 16.0% from the kit's tables, the plain netlists' missing
parasitics at a slow corner, as at ss_n40C_1v44 (18.0%); reports/kit_error_hd.md gives the
histograms. Every written capacitance equals its rise_capacitance and fall_capacitance and holds
ngspice's slow swing, at 0.485 of 3% or 0.1 fF at worst (hd ss_125C_1v60).

A library-corner costs 13.6 to 23.4 CPU-seconds, 345 for the 18 together. hd at ss_n40C_1v60
could not be written before the drain-source swap of the charge tables was made continuous
(design review, finding 41).

## CI on two cores

`.ci/run` from a clean clone of commit 426d441, HOME empty, under `taskset -c 0,1`, with the
machine's other cores idle but for editing: SIGNOFF PASS for all four configurations, 1222 s in
all.

| stage | seconds |
|---|---|
| make test (build and Rust tests) | 270 |
| make libraries (sweep and 22 library-corners) | 204 |
| make sta (22 libraries read, limits of each) | 1 |
| make synth (22 mappings) | 4 |
| make verify (10 verify runs, 6 timed-path runs) | 252 |
| make fit-check | 330 |
| signoff hd (faults included) | 108 |
| signoff hdll | 11 |
| signoff hd_automotive | 22 |
| signoff hdll_automotive | 20 |
| kit-error | 0 |
