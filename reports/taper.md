# Optimum tapering

A load of x = 600 times inv_1's input capacitance is driven by chains of inv_1 of N = 1 to 7 stages, stage k sized round(f^k) for k = 0 to N - 1 with f = x^(1/N), from a 50 ps input edge (20% to 80% of the swing). A stage is scaled with the devices' m, in the solver and in ngspice on the plain netlist. The delay runs from the chain's input to its output at the library's delay thresholds, for a rising and a falling input, and the mean of the two is reported. "Inverter speed and propagation delay" (section 4.4, eqs 4.28 to 4.30) predicts the optimum factor f from ln f = 1 + p/f, the stage count N = ln x / ln f and the delay N·(p + f)·tau, with p and tau of inv_1 from the effort fit at the same corner (build/fit/LIB/effort_CORNER.csv) and inv_1's capacitance from our Liberty at that corner. The solver must hold ngspice within 5% or 2 ps on both edges of every chain at tt_027C_1v80, a gate of `make check`; at the other corners its error is reported, not gated. The chapter's predictions are measured, not gated.

Run: `skreff taper --load 600 --check`, 2026-12-21, 20.5 s wall.

## Predicted and measured optimum

| library | corner | inv_1 capacitance (fF) | load (fF) | tau (ps) | p | f, eq 4.30 | ln x / ln f | predicted N | predicted delay (ps) | measured N, ngspice | f there | least delay, ngspice (ps) | within one stage | ngspice at the predicted N over its least | measured N, solver |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt_n40C_1v80 | 2.001 | 1200.7 | 13.469 | 1.873 | 4.232 | 4.43 | 4 | 367.6 | 5 | 3.59 | 353.3 | yes | +3.4% | 5 |
| hd | tt_027C_1v80 | 2.058 | 1234.9 | 13.348 | 1.859 | 4.222 | 4.44 | 4 | 363.5 | 5 | 3.59 | 348.2 | yes | +3.4% | 5 |
| hd | tt_125C_1v80 | 2.144 | 1286.1 | 13.091 | 1.945 | 4.281 | 4.40 | 4 | 361.0 | 5 | 3.59 | 347.1 | yes | +3.5% | 5 |
| hdll | tt_027C_1v80 | 2.258 | 1354.8 | 13.494 | 2.248 | 4.487 | 4.26 | 4 | 388.5 | 5 | 3.59 | 378.2 | yes | +3.4% | 5 |

## Doubling the factor

The chapter finds that doubling f from 4 to 8 costs about 20% of the delay (section 4.4, below eq 4.30). Here the chains whose f lies nearest 4 and 8 stand in for them.

| library | corner | N (f) near 4 | N (f) near 8 | increase, eq 4.28 | increase, ngspice | increase, solver | the chapter |
|---|---|---|---|---|---|---|---|
| hd | tt_n40C_1v80 | 5 (3.59) | 3 (8.43) | +13.1% | +20.8% | +20.9% | +20% |
| hd | tt_027C_1v80 | 5 (3.59) | 3 (8.43) | +13.2% | +20.9% | +21.1% | +20% |
| hd | tt_125C_1v80 | 5 (3.59) | 3 (8.43) | +12.4% | +21.2% | +21.3% | +20% |
| hdll | tt_027C_1v80 | 5 (3.59) | 3 (8.43) | +9.7% | +20.9% | +21.0% | +20% |

## Chains

Delays in ps; rise and fall name the chain's input edge. The share is the larger of the two edges' errors over 5% or 2 ps.

The solver's largest error against ngspice over every chain and edge is -0.25% (hd tt_125C_1v80 N = 7, falling input).

### hd tt_n40C_1v80 (reported, not gated)

x = 600, load 1200.7 fF, p = 1.873 and tau = 13.469 ps from build/fit/hd/effort_tt_n40C_1v80.csv, inv_1's capacitance 2.001 fF from build/lib/hd/tt_n40C_1v80.lib. Solver 0.081 s, ngspice 9.5 s (one process, every chain in one transient).

| N | f | sizes | predicted | solver rise / fall | ngspice rise / fall | solver mean | ngspice mean | error rise / fall | share | met |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 600.00 | 1 | 8106.8 | 3513.2 / 9773.7 | 3513.1 / 9773.6 | 6643.5 | 6643.3 | +0.00% / +0.00% | 0.00 | yes |
| 2 | 24.49 | 1, 24 | 710.3 | 662.9 / 760.6 | 662.8 / 760.8 | 711.8 | 711.8 | +0.02% / -0.02% | 0.00 | yes |
| 3 | 8.43 | 1, 8, 71 | 416.5 | 377.4 / 476.1 | 377.5 / 476.1 | 426.8 | 426.8 | -0.01% / +0.00% | 0.00 | yes |
| 4 | 4.95 | 1, 5, 24, 121 | 367.6 | 350.0 / 380.4 | 350.3 / 380.5 | 365.2 | 365.4 | -0.08% / -0.03% | 0.02 | yes |
| 5 | 3.59 | 1, 4, 13, 46, 167 | 368.2 | 321.8 / 384.0 | 322.4 / 384.3 | 352.9 | 353.3 | -0.17% / -0.08% | 0.03 | yes |
| 6 | 2.90 | 1, 3, 8, 24, 71, 207 | 386.1 | 345.9 / 369.2 | 346.6 / 369.6 | 357.6 | 358.1 | -0.18% / -0.12% | 0.04 | yes |
| 7 | 2.49 | 1, 2, 6, 16, 39, 96, 241 | 411.8 | 358.0 / 386.7 | 358.4 / 387.3 | 372.3 | 372.9 | -0.14% / -0.16% | 0.03 | yes |

### hd tt_027C_1v80 (gated)

x = 600, load 1234.9 fF, p = 1.859 and tau = 13.348 ps from build/fit/hd/effort_tt_027C_1v80.csv, inv_1's capacitance 2.058 fF from build/lib/hd/tt_027C_1v80.lib. Solver 0.076 s, ngspice 9.4 s (one process, every chain in one transient).

| N | f | sizes | predicted | solver rise / fall | ngspice rise / fall | solver mean | ngspice mean | error rise / fall | share | met |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 600.00 | 1 | 8033.7 | 4001.9 / 9098.5 | 4001.9 / 9098.4 | 6550.2 | 6550.1 | +0.00% / +0.00% | 0.00 | yes |
| 2 | 24.49 | 1, 24 | 703.6 | 658.2 / 748.3 | 658.2 / 748.7 | 703.3 | 703.5 | -0.00% / -0.05% | 0.01 | yes |
| 3 | 8.43 | 1, 8, 71 | 412.2 | 381.3 / 460.6 | 381.4 / 460.7 | 420.9 | 421.1 | -0.03% / -0.03% | 0.01 | yes |
| 4 | 4.95 | 1, 5, 24, 121 | 363.5 | 346.7 / 373.2 | 347.0 / 373.5 | 360.0 | 360.2 | -0.09% / -0.07% | 0.02 | yes |
| 5 | 3.59 | 1, 4, 13, 46, 167 | 364.0 | 322.8 / 372.7 | 323.4 / 373.1 | 347.7 | 348.2 | -0.18% / -0.12% | 0.04 | yes |
| 6 | 2.90 | 1, 3, 8, 24, 71, 207 | 381.5 | 342.4 / 362.3 | 343.2 / 362.8 | 352.3 | 353.0 | -0.23% / -0.15% | 0.05 | yes |
| 7 | 2.49 | 1, 2, 6, 16, 39, 96, 241 | 406.8 | 355.7 / 378.1 | 356.1 / 378.9 | 366.9 | 367.5 | -0.14% / -0.21% | 0.04 | yes |

### hd tt_125C_1v80 (reported, not gated)

x = 600, load 1286.1 fF, p = 1.945 and tau = 13.091 ps from build/fit/hd/effort_tt_125C_1v80.csv, inv_1's capacitance 2.144 fF from build/lib/hd/tt_125C_1v80.lib. Solver 0.109 s, ngspice 9.9 s (one process, every chain in one transient).

| N | f | sizes | predicted | solver rise / fall | ngspice rise / fall | solver mean | ngspice mean | error rise / fall | share | met |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 600.00 | 1 | 7879.9 | 4762.5 / 8501.3 | 4762.5 / 8501.3 | 6631.9 | 6631.9 | -0.00% / +0.00% | 0.00 | yes |
| 2 | 24.49 | 1, 24 | 692.2 | 666.6 / 746.2 | 666.8 / 746.6 | 706.4 | 706.7 | -0.03% / -0.05% | 0.01 | yes |
| 3 | 8.43 | 1, 8, 71 | 407.6 | 392.5 / 448.6 | 392.6 / 448.9 | 420.5 | 420.8 | -0.05% / -0.06% | 0.01 | yes |
| 4 | 4.95 | 1, 5, 24, 121 | 361.0 | 348.2 / 369.7 | 348.5 / 370.1 | 358.9 | 359.3 | -0.10% / -0.09% | 0.02 | yes |
| 5 | 3.59 | 1, 4, 13, 46, 167 | 362.6 | 329.0 / 364.1 | 329.5 / 364.6 | 346.6 | 347.1 | -0.15% / -0.14% | 0.03 | yes |
| 6 | 2.90 | 1, 3, 8, 24, 71, 207 | 380.9 | 343.4 / 358.9 | 344.2 / 359.5 | 351.2 | 351.8 | -0.22% / -0.17% | 0.04 | yes |
| 7 | 2.49 | 1, 2, 6, 16, 39, 96, 241 | 406.8 | 358.3 / 373.2 | 358.9 / 374.1 | 365.7 | 366.5 | -0.19% / -0.25% | 0.05 | yes |

### hdll tt_027C_1v80 (gated)

x = 600, load 1354.8 fF, p = 2.248 and tau = 13.494 ps from build/fit/hdll/effort_tt_027C_1v80.csv, inv_1's capacitance 2.258 fF from build/lib/hdll/tt_027C_1v80.lib. Solver 0.079 s, ngspice 10.3 s (one process, every chain in one transient).

| N | f | sizes | predicted | solver rise / fall | ngspice rise / fall | solver mean | ngspice mean | error rise / fall | share | met |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 600.00 | 1 | 8127.0 | 4666.3 / 9306.5 | 4666.3 / 9306.5 | 6986.4 | 6986.4 | +0.00% / -0.00% | 0.00 | yes |
| 2 | 24.49 | 1, 24 | 721.8 | 709.8 / 814.2 | 709.9 / 814.6 | 762.0 | 762.2 | -0.01% / -0.05% | 0.01 | yes |
| 3 | 8.43 | 1, 8, 71 | 432.5 | 421.2 / 492.7 | 421.3 / 492.9 | 456.9 | 457.1 | -0.04% / -0.05% | 0.01 | yes |
| 4 | 4.95 | 1, 5, 24, 121 | 388.5 | 376.1 / 405.6 | 376.4 / 405.9 | 390.9 | 391.2 | -0.09% / -0.08% | 0.02 | yes |
| 5 | 3.59 | 1, 4, 13, 46, 167 | 394.2 | 354.7 / 400.6 | 355.2 / 401.2 | 377.6 | 378.2 | -0.14% / -0.13% | 0.03 | yes |
| 6 | 2.90 | 1, 3, 8, 24, 71, 207 | 417.2 | 371.8 / 393.4 | 372.6 / 394.0 | 382.6 | 383.3 | -0.21% / -0.15% | 0.04 | yes |
| 7 | 2.49 | 1, 2, 6, 16, 39, 96, 241 | 448.0 | 388.5 / 408.3 | 389.2 / 409.1 | 398.4 | 399.2 | -0.19% / -0.19% | 0.04 | yes |

## The chapter's examples

The same functions recompute Examples 4.1 to 4.4 in the unit tests (tests/taper.rs).

| example | figure | here | the chapter |
|---|---|---|---|
| 4.1 | f at p = 1 | 3.5911 | 3.6 |
| 4.1 | buffer inverters N - 1 at x = 600 | 4 | 4 |
| 4.2 | f of two buffer inverters | 8.434 | 8.4 |
| 4.3 | f1, f2 and delay under 30 area units | 3.988, 6.523, 36.58 | about 4, 6.5 and 36.6 |
| 4.4 | f with b1 = b2 = 4, x = 64 | 32.0 | 32 |
