# hd and hdll at the three sample corners

The six cells of sky130_fd_sc_hd and of sky130_fd_sc_hdll were characterised at the three
sample corners of the locked configurations: tt_027C_1v80 (tt models, 1.80 V, 27 C),
ss_n40C_1v44 (ss, 1.44 V, -40 C) and ff_100C_1v95 (ff, 1.95 V, 100 C). Each corner has its own
tables, swept by one ngspice process per process corner, and its own library. Figures below
come from these runs on 2026-12-19, on this machine, except the timed paths, which are of
2026-12-21. The arcs, verify and table figures are of the tables made behind straight ramps,
before the driver waveform; they were not run again for this report, and the committed
reports/accuracy_LIB_CORNER.md and the sign-off of each CI run hold the current figures:

- `signoff run signoff/hd.toml` and `signoff run signoff/hdll.toml` after `make libs`, all
  three corners.
- `make verify`: `skreff verify --points 3` for each library and corner, all six cells, seed
  1; the committed reports/accuracy_LIB_CORNER.md.
- `make release-verify`: ten points per arc, edge and side state, both libraries, seed 1;
  the committed reports/release/accuracy_LIB_CORNER.md.
- `make verify` also runs `skreff verify --paths` for each library and corner; the committed
  reports/paths_LIB_CORNER.md.
- `make tables`, the committed reports/tables.md.

## Signoff's arcs items

Signoff simulates each delay and slew table at one grid point and one point between grid
points, against every sensitising side state. The error below is our table against the
nearest of ngspice's side-state values, and the share is that error over 5% or 2 ps,
whichever is larger. All 351 arcs items of each library passed, the 39 pin capacitances
among them.

| library | corner | worst grid item | error | share | worst between item | error | share |
|---|---|---|---|---|---|---|---|
| hd | tt_027C_1v80 | inv_4 slew A-Y rise | -0.56% | 0.11 | inv_1 delay A-Y fall | -2.49% | 0.35 |
| hd | ss_n40C_1v44 | nand2_2 slew A-Y fall | -1.30% | 0.26 | o21ai_1 slew B1-Y fall | -3.42% | 0.68 |
| hd | ff_100C_1v95 | nand2_2 delay A-Y fall | -0.84% | 0.17 | nand2_2 delay A-Y fall | -4.01% | 0.48 |
| hdll | tt_027C_1v80 | inv_1 slew A-Y fall | -0.69% | 0.14 | o21ai_1 slew B1-Y rise | +1.71% | 0.34 |
| hdll | ss_n40C_1v44 | o21ai_1 slew A1-Y fall | -0.91% | 0.18 | inv_4 slew A-Y fall | -1.85% | 0.37 |
| hdll | ff_100C_1v95 | a21oi_1 delay A1-Y fall | -1.21% | 0.24 | inv_4 delay A-Y fall | -3.41% | 0.49 |

The reference check's median error against the kit's tables of the same corner, bound 25%
for plain netlists:

| library | tt_027C_1v80 | ss_n40C_1v44 | ff_100C_1v95 |
|---|---|---|---|
| hd | 6.5% | 18.0% | 12.0% |
| hdll | 9.9% | 22.7% | 8.8% |

The kits' figures hold extracted parasitics that the plain netlists lack, and the gap grows
at ss. hdll at ss is within 2.3 points of the bound, with nor3_1 furthest at 28.5%.

## Solver against ngspice

| library | corner | points | worst share of 5% or 2 ps | median error | pin capacitance worst share of 3% or 0.1 fF |
|---|---|---|---|---|---|
| hd | tt_027C_1v80 | 102 | 0.20 | 0.14% | 0.38 |
| hd | ss_n40C_1v44 | 102 | 0.31 | 0.20% | 0.44 |
| hd | ff_100C_1v95 | 102 | 0.26 | 0.15% | 0.31 |
| hdll | tt_027C_1v80 | 102 | 0.34 | 0.16% | 0.36 |
| hdll | ss_n40C_1v44 | 102 | 0.26 | 0.27% | 0.40 |
| hdll | ff_100C_1v95 | 102 | 0.27 | 0.18% | 0.33 |
| hd, 10 points | tt_027C_1v80 | 340 | 0.20 | 0.15% | 0.38 |
| hd, 10 points | ss_n40C_1v44 | 340 | 0.37 | 0.24% | 0.44 |
| hd, 10 points | ff_100C_1v95 | 340 | 0.21 | 0.13% | 0.31 |
| hdll, 10 points | tt_027C_1v80 | 340 | 0.38 | 0.18% | 0.36 |
| hdll, 10 points | ss_n40C_1v44 | 340 | 0.38 | 0.29% | 0.40 |
| hdll, 10 points | ff_100C_1v95 | 340 | 0.30 | 0.17% | 0.33 |

No point missed the bound or the 3% or 1.5 ps target, and no edge capacitance missed 3% or
0.1 fF. The worst hd pin capacitance is nand2_2 B with A=1 at each corner: ngspice's slow
fall gives 0.9 to 1.3% less charge than its slow rise, where the tables give one figure for
both. The stack node between the nfets floats once B is low, which is the likely cause; it
was not looked into further.

In the 3-point runs the solver took a median 6.0 to 8.5 ms a point, one point after another
on one thread, and ngspice 177 to 241 ms of analysis time a point, about 30 times as long.
Six runs shared an 8-core machine, three at a time.

## Timed paths

OpenSTA on the written Liberty against ngspice on the chains of tests/cases/paths: four chains
of 4 to 7 stages; seven two-stage short paths (inv_1 into inv_1 A, o21ai_1 B1 or nor3_1 C,
loaded by four inv_1 inputs with unloaded outputs or by one inv_4 that drives one inv_1, and
inv_1 into inv_1 A loaded by three inv_1 inputs, one nand2_2 input and 3 fF); path_c with one,
two and six more a21oi_1 to inv_4 pairs; and fanout-of-four chains of 12 and 24 inv_1. Each has a
rising and a falling input edge, the library's driver waveform with a 20-80% time of 100 ps,
at every library and corner. The bound is 10% a path, the target 3%. Figures from `make verify`
(`skreff verify --paths --lib LIB --corner CORNER`) on 2026-12-21; the last column is OpenSTA
with the slow-swing capacitance on both edges.

| library | corner | worst path error | paths past 3% | worst stage error | median stage error | worst path with the slow swing |
|---|---|---|---|---|---|---|
| hd | tt_027C_1v80 | -7.24% | 11 of 32 | 11.03% | 2.13% | +11.23% |
| hd | ss_n40C_1v44 | -8.68% | 13 of 32 | 21.57% | 2.91% | +16.95% |
| hd | ff_100C_1v95 | +6.84% | 12 of 32 | 48.34% | 1.78% | +11.15% |
| hdll | tt_027C_1v80 | -4.24% | 9 of 32 | 10.56% | 2.01% | +11.60% |
| hdll | ss_n40C_1v44 | -6.17% | 9 of 32 | 15.86% | 2.01% | +13.03% |
| hdll | ff_100C_1v95 | +5.11% | 10 of 32 | 22.07% | 2.66% | +11.26% |

The tables are made behind the driver waveform and rise_capacitance and fall_capacitance are
the delay-matched capacitance of each edge (doc/method.md, Liberty). The worst stage of hd at
ff_100C_1v95 is inv_4 after a21oi_1 in path_c_pairs_1, 7.26 ps against 4.89 ps. The median
stage error is 1.8 to 2.9%; on the straight-ramp tables it was 3.1 to 5.1% over the 22 paths
that the reports of that day held.

## hdll against a dedicated deck

tests/hdll.rs drives hdll inv_1 with a 300 ps 20-80% edge (index 400 ps at derate 0.75) into
5 fF in its own ngspice deck: delay 91.887 ps from the solver against 91.983 ps, and slew
98.205 ps against ngspice's 20-80% time over 0.75, 98.132 ps. The same test with the derate
applied twice or not at all would be 25% or more off in slew. nand2_2 drawn with m=2 gives
the same delay and slew as the cell with each device written out twice, to four decimals of
a picosecond.

## Table lookup

reports/tables.md misses its 1% target (a score, not a gate). Id is worst near threshold
between two Vsb planes, 2.3 to 9.9% by device and corner; the charges Qd and Qs are worst at
low Vds, up to 2.5% of their swing at ss. The solver's delay and slew stay within 0.37 of the
bound at every corner in spite of this.
