# Solver speed against ngspice

We time our solver against ngspice 45 on the same 104 points of the six hd cells at tt_027C_1v80. The points are drawn with seed 1, log-uniform inside the slew and load index of each arc's cell_rise table in build/lib/hd/tt_027C_1v80.lib and off its grid, 4 on every arc and input edge over the 26 arc edges, with the side states taken in turn. Every way runs on one core and the ways run one after the other.

- The solver runs in one process on one thread. Each cell's tables are loaded once and the points are solved in turn.
- The ngspice loop is one batch process on one deck (decks/cell_transient.sp with the six cells), so the models are loaded once. Every point is one transient, set up by `alter` in the `.control` block. Sourcing a one-cell deck per cell into the same process would leave the idle cells out of each circuit, but every source loads the models again, which costs more on this set than the idle cells do.
- ngspice per process runs one batch process on one deck for each point, as a characteriser with one deck per point does. Each deck is the same template with one cell and one transient, in its own run folder.

Made by `skreff bench --points 104 --before reports/benchmark_before.csv` at commit c682f9691a09 on 2026-12-20. The bench took 13.5 min. The machine has 8 cores (`nproc --all`) of Intel(R) Xeon(R) Processor @ 2.00GHz, and the run was given 1 (available_parallelism, and `nproc` says 1), CPU 7. The bench does not stop other work on the machine, so its times carry that noise (the one-minute load average was 9.9 at the start and 6.3 at the end).

## Time per point

| way | points | total s | setup s | per point ms | per point with setup ms | before, per point ms |
|---|---|---|---|---|---|---|
| solver, tables loaded once | 104 | 0.54 | 0.25 | 2.783 | 5.178 | 10.199 |
| ngspice loop, models loaded once | 104 | 48.58 | 9.29 | 377.787 | 467.098 | 439.694 |
| ngspice, one process per point | 104 | 760.14 | 0.00 | 7309.069 | 7309.069 | 8629.746 |

The solver's setup is the table load and the truth tables of the six cells. The ngspice loop's setup is its wall time outside the analyses, which is the model load and the `alter`, `meas` and `echo` commands of every point. ngspice per process has no setup shared by its points, so each point carries its own process start and model load. The loop's time per point is its analysis time alone, and the five idle cells of its circuit, which ngspice evaluates at every step, make up most of it. On the one-cell circuits of the per-process decks, ngspice's analysis takes 74.62 ms per point on average.

| ratio of time per point | value | before |
|---|---|---|
| ngspice loop / solver | 135.7 | 43.1 |
| ngspice per process / solver | 2626.3 | 846.2 |
| ngspice analysis of one cell / solver | 26.8 | 8.0 |

The ratios take the time per point without setup, because the solver's figure leaves out its table load too. The last one keeps only ngspice's analysis of the one cell, which is the nearest match to the solver's own work.

## Accuracy

A ratio means something only where the solver holds ngspice within 5% or 2 ps, whichever is larger. The shares below are of that bound, and ngspice here is the loop.

| figure | share of the bound | point | value ps | ngspice ps |
|---|---|---|---|---|
| worst solver delay | 0.157 | a21oi_1 A1->Y rise in, A2=1 B1=0, 1415.88 ps, 3.702 fF | 143.743 | 144.881 |
| worst solver slew | 0.115 | a21oi_1 A2->Y fall in, A1=1 B1=0, 275.69 ps, 0.598 fF | 67.583 | 67.195 |
| worst per-process delay | 0.000 | inv_1 A->Y rise in, -, 170.96 ps, 33.671 fF | 179.474 | 179.474 |
| worst per-process slew | 0.000 | inv_1 A->Y rise in, -, 170.96 ps, 33.671 fF | 149.663 | 149.663 |

The solver holds the bound at every point of the set (worst 0.16 of it).
ngspice per process agrees with the loop within 0.000 of the bound on every point.

## One solver run

The run is nand2_2 A to Y with a falling input and B=1, at 280 ps into 12 fF, near the middle of its index. Its time is the median of 11 repeats, and every repeat does the same work. Each repeat starts from the DC point that its cell solves once for that arc and side state, so the counts leave the DC start out; a summary made before the cell kept its DC starts counts it in.

| figure | value | before |
|---|---|---|
| time steps | 86 | 86 |
| rejected steps | 6 | 6 |
| Newton iterations | 174 | 242 |
| device evaluations | 2136 | 3016 |
| time ms | 2.658 | 9.592 |

Over the whole set the solver took 104 transients, 11392 time steps (528 rejected), 21339 Newton iterations and 206558 device evaluations.

The before figures are from reports/benchmark_before.csv, made by `skreff bench --points 104` at commit 89386b80e601 on 2026-12-20, whose worst share of the bound was 0.16.

The figures are kept in benchmark.csv beside this report. `skreff bench --before FILE` sets an earlier summary beside them, and `make bench` passes reports/benchmark_before.csv when it exists.
