# First cells at tt_027C_1v80

The chain ran end to end on the kit's plain netlists at tt_027C_1v80 (tt models, 1.80 V,
27 C). The issue asked for inv_1 and nand2_2; the library holds all six hd cells, because ABC
refuses a library of fewer than three cell classes (design review, finding 14). Figures below
come from two runs on 2026-12-19, on this machine:

- `signoff run signoff/hd.toml`, after `make libs`, verdict SIGNOFF OPEN (the ss and ff
  corners are pending).
- `RAYON_NUM_THREADS=1 skreff verify --lib hd --corner tt_027C_1v80 --cells inv_1,nand2_2
  --points 5 --seed 1 --reports build/first`, a scratch folder; the committed reports/accuracy_hd_tt_027C_1v80.md is the
  3-point run of `make check` over all six cells.

## Signoff's arcs items

Signoff simulates each delay and slew table at one grid point and at one point between grid
points, by the library's thresholds, from a straight ramp, against the slowest side state. The
error is our table against ngspice; the share is the error over the allowance of 5% or 2 ps,
whichever is larger. No sharp bend was found, so there are no bend items.

| cell | items | worst item | table ps | ngspice ps | error ps | error % | share |
|---|---|---|---|---|---|---|---|
| inv_1 | 4 grid | slew A-Y rise | 1035.01 | 1040.00 | -4.99 | -0.48 | 0.10 |
| inv_1 | 4 between | delay A-Y fall | 27.56 | 28.26 | -0.70 | -2.48 | 0.35 |
| nand2_2 | 8 grid | slew B-Y fall | 89.04 | 89.54 | -0.50 | -0.56 | 0.11 |
| nand2_2 | 8 between | delay A-Y rise | 86.87 | 87.80 | -0.93 | -1.06 | 0.21 |
| inv_4 | 4 grid | slew A-Y rise | 61.35 | 61.69 | -0.34 | -0.55 | 0.11 |
| inv_4 | 4 between | slew A-Y rise | 103.40 | 104.60 | -1.20 | -1.15 | 0.23 |
| nor3_1 | 12 grid | slew C-Y rise | 293.82 | 295.40 | -1.58 | -0.53 | 0.11 |
| nor3_1 | 12 between | slew C-Y fall | 81.61 | 82.35 | -0.74 | -0.90 | 0.18 |
| a21oi_1 | 12 grid | slew A2-Y fall | 234.30 | 235.60 | -1.30 | -0.55 | 0.11 |
| a21oi_1 | 12 between | delay A1-Y fall | 624.43 | 632.80 | -8.37 | -1.32 | 0.26 |
| o21ai_1 | 12 grid | slew B1-Y fall | 574.68 | 577.40 | -2.72 | -0.47 | 0.09 |
| o21ai_1 | 12 between | delay A2-Y fall | 120.16 | 121.40 | -1.24 | -1.02 | 0.20 |

All 117 arcs items passed, the pin capacitances among them (inv_1 A: 2.058 fF against
ngspice's 2.056 to 2.058 fF). The reference check passed with a median error against the
kit's tt_025C_1v80 tables of 6.5%, under the 25% allowed for plain netlists. The four planted
faults were each caught.

The worst item is a between point, where the table's bilinear reading adds to the solver's own
error; the worst grid point is at a ninth of the allowance. Where several side states
sensitise an arc, the ngspice figure is the slowest state's.

## Solver against ngspice at unseen points

Five points per arc and input edge (one side state each for these two cells), log-uniform
inside the Liberty grid's range and on none of its points, seed 1. The reference is ngspice on
the same plain netlists (decks/cell_transient.sp, `reltol=1e-4`).

| cell | arc | points | worst delay error % | worst slew error % | median delay error % | median slew error % | worst share of 5% or 2 ps |
|---|---|---|---|---|---|---|---|
| inv_1 | A-Y | 10 | 0.27 | 0.19 | 0.11 | 0.05 | 0.05 |
| nand2_2 | A-Y | 10 | 0.48 | 0.34 | 0.34 | 0.12 | 0.08 |
| nand2_2 | B-Y | 10 | 0.38 | 0.67 | 0.15 | 0.27 | 0.10 |

All 30 points hold the bound of 5% or 2 ps and the design target of 3% or 1.5 ps. The worst
point is at 0.10 of the bound. The median error over delays and slews is 0.12%. The largest
absolute errors are on the slowest points (nand2_2 A-Y fall at 277 fF: -2.9 ps, -0.39%).
Delays come out 0.04 to 0.48% fast with no exception, which points at a small systematic cause
that was not looked into.

## Run time per point

| figure | value |
|---|---|
| solver, median wall time per point, one rayon thread | 2.3 ms |
| ngspice, median analysis time per point (its `rusage` between runs) | 28 ms |

Both come from the verify run above with RAYON_NUM_THREADS=1; an earlier run of the same
command on the same day, with the machine busier, gave 3.4 ms and 48 ms. The solver is 12 to
14 times faster than ngspice on the same points, short of the plan's
aim of 100 times for a whole library. Its step count (at most 2% of the supply per step, and
a tenth of the ramp while the input moves) was not tuned.
