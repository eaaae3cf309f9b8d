# hd against hdll

Every arc of the six cells of sky130_fd_sc_hd and its twin in sky130_fd_sc_hdll was solved by our solver on our device tables, at one physical input edge of 100 ps from 20% to 80% of the swing and a load of 10.0 fF, each output edge at its slowest sensitising side state, as the Liberty takes it. The same edge is an index slew of 100.0 ps in hd and 133.3 ps in hdll, because a library's index slew is its measured slew over its slew_derate_from_library. Output slews are real 20-80% times. The margin is (hdll - hd) / hd, so a positive margin means hd is faster.

The plain netlists lack the layout parasitics that the kits' tables hold, and they miss them by different amounts in the two libraries. Beside each margin therefore stands each library's median signed delay error against its kit at that corner, from signoff's reference comparison (build/signoff/NAME/models/reference.CORNER.csv). A verdict is undecided when the margin is smaller than the difference of the two errors. Where a kit ships no tables at a corner, the line is the largest difference measured at a corner where both kits ship tables, and the table says where it was measured.

Run: `skreff compare --slew 100ps --load 10fF`, 2026-12-20, 0.8 s wall. Every row is in reports/compare.csv; reports/compare.svg draws the margins.

## Verdicts per corner

| corner | hd kit error (%) | hdll kit error (%) | undecided below (points) | line from | hd faster | hdll faster | undecided |
|---|---:|---:|---:|---|---:|---:|---:|
| tt_n40C_1v80 | no kit tables | no kit tables | 8.05 | largest, at ff_100C_1v95 | 3 | 10 | 13 |
| tt_027C_1v80 | -3.75 | -7.81 | 4.05 | this corner | 13 | 0 | 13 |
| tt_125C_1v80 | no kit tables | no kit tables | 8.05 | largest, at ff_100C_1v95 | 8 | 0 | 18 |
| ss_n40C_1v60 | -16.47 | no kit tables | 8.05 | largest, at ff_100C_1v95 | 5 | 10 | 11 |
| ss_027C_1v60 | no kit tables | no kit tables | 8.05 | largest, at ff_100C_1v95 | 8 | 0 | 18 |
| ss_125C_1v60 | no kit tables | no kit tables | 8.05 | largest, at ff_100C_1v95 | 9 | 0 | 17 |
| ff_n40C_1v95 | +12.51 | no kit tables | 8.05 | largest, at ff_100C_1v95 | 7 | 10 | 9 |
| ff_027C_1v95 | no kit tables | no kit tables | 8.05 | largest, at ff_100C_1v95 | 6 | 0 | 20 |
| ff_125C_1v95 | no kit tables | no kit tables | 8.05 | largest, at ff_100C_1v95 | 7 | 0 | 19 |

Over the 234 arc-corners, hd is faster at 66, hdll at 30, and 138 are undecided.

## Largest margins

hd faster:

| corner | arc | hd (ps) | hdll (ps) | margin (%) | verdict |
|---|---|---:|---:|---:|---|
| ff_n40C_1v95 | inv_4 A->Y fall | 24.04 | 27.94 | +16.22 | hd |
| ff_027C_1v95 | inv_4 A->Y fall | 25.17 | 29.07 | +15.47 | hd |
| ff_125C_1v95 | inv_4 A->Y fall | 27.65 | 31.11 | +12.52 | hd |
| tt_027C_1v80 | inv_4 A->Y fall | 39.14 | 43.46 | +11.02 | hd |
| tt_125C_1v80 | inv_4 A->Y fall | 40.19 | 44.61 | +10.99 | hd |

hdll faster:

| corner | arc | hd (ps) | hdll (ps) | margin (%) | verdict |
|---|---|---:|---:|---:|---|
| ff_n40C_1v95 | o21ai_1 A1->Y rise | 206.01 | 176.89 | -14.14 | hdll |
| ff_n40C_1v95 | a21oi_1 A2->Y rise | 206.61 | 177.56 | -14.06 | hdll |
| ff_n40C_1v95 | a21oi_1 A1->Y rise | 192.59 | 166.38 | -13.61 | hdll |
| ff_n40C_1v95 | o21ai_1 A2->Y rise | 195.99 | 170.56 | -12.98 | hdll |
| ff_n40C_1v95 | a21oi_1 B1->Y rise | 193.90 | 168.88 | -12.91 | hdll |

## Worst and best corner of each arc

The worst corner has the largest delay of the corners above, the best the smallest.

| arc | hd worst | hd best | hdll worst | hdll best |
|---|---|---|---|---|
| inv_1 A->Y rise | ss_n40C_1v60, 218.2 ps | ff_125C_1v95, 105.9 ps | ss_n40C_1v60, 198.2 ps | ff_125C_1v95, 100.0 ps |
| inv_1 A->Y fall | ss_125C_1v60, 101.0 ps | ff_n40C_1v95, 55.6 ps | ss_125C_1v60, 107.7 ps | ff_n40C_1v95, 59.7 ps |
| inv_4 A->Y rise | ss_n40C_1v60, 111.6 ps | ff_125C_1v95, 51.7 ps | ss_n40C_1v60, 104.5 ps | ff_125C_1v95, 53.6 ps |
| inv_4 A->Y fall | ss_125C_1v60, 57.4 ps | ff_n40C_1v95, 24.0 ps | ss_125C_1v60, 62.3 ps | ff_n40C_1v95, 27.9 ps |
| nand2_2 A->Y rise | ss_n40C_1v60, 151.8 ps | ff_125C_1v95, 74.4 ps | ss_n40C_1v60, 139.8 ps | ff_125C_1v95, 73.9 ps |
| nand2_2 A->Y fall | ss_125C_1v60, 101.1 ps | ff_n40C_1v95, 49.5 ps | ss_125C_1v60, 108.9 ps | ff_n40C_1v95, 53.8 ps |
| nand2_2 B->Y rise | ss_n40C_1v60, 166.5 ps | ff_125C_1v95, 82.1 ps | ss_n40C_1v60, 152.2 ps | ff_125C_1v95, 80.3 ps |
| nand2_2 B->Y fall | ss_125C_1v60, 103.9 ps | ff_n40C_1v95, 49.9 ps | ss_125C_1v60, 112.8 ps | ff_n40C_1v95, 54.4 ps |
| nor3_1 A->Y rise | ss_n40C_1v60, 691.4 ps | ff_125C_1v95, 237.7 ps | ss_n40C_1v60, 617.6 ps | ff_n40C_1v95, 243.8 ps |
| nor3_1 A->Y fall | ss_125C_1v60, 114.2 ps | ff_n40C_1v95, 63.7 ps | ss_125C_1v60, 123.6 ps | ff_n40C_1v95, 69.3 ps |
| nor3_1 B->Y rise | ss_n40C_1v60, 671.5 ps | ff_125C_1v95, 228.1 ps | ss_n40C_1v60, 597.2 ps | ff_n40C_1v95, 235.8 ps |
| nor3_1 B->Y fall | ss_125C_1v60, 111.6 ps | ff_n40C_1v95, 61.9 ps | ss_125C_1v60, 120.5 ps | ff_n40C_1v95, 67.1 ps |
| nor3_1 C->Y rise | ss_n40C_1v60, 622.3 ps | ff_125C_1v95, 208.2 ps | ss_n40C_1v60, 547.1 ps | ff_n40C_1v95, 215.0 ps |
| nor3_1 C->Y fall | ss_125C_1v60, 104.9 ps | ff_n40C_1v95, 58.1 ps | ss_125C_1v60, 112.1 ps | ff_n40C_1v95, 62.3 ps |
| a21oi_1 A1->Y rise | ss_n40C_1v60, 446.2 ps | ff_125C_1v95, 168.1 ps | ss_n40C_1v60, 399.3 ps | ff_n40C_1v95, 166.4 ps |
| a21oi_1 A1->Y fall | ss_125C_1v60, 162.7 ps | ff_n40C_1v95, 78.5 ps | ss_125C_1v60, 178.5 ps | ff_n40C_1v95, 84.4 ps |
| a21oi_1 A2->Y rise | ss_n40C_1v60, 478.4 ps | ff_125C_1v95, 180.1 ps | ss_n40C_1v60, 426.3 ps | ff_n40C_1v95, 177.6 ps |
| a21oi_1 A2->Y fall | ss_125C_1v60, 165.4 ps | ff_n40C_1v95, 77.0 ps | ss_125C_1v60, 182.0 ps | ff_n40C_1v95, 83.7 ps |
| a21oi_1 B1->Y rise | ss_n40C_1v60, 451.3 ps | ff_125C_1v95, 169.4 ps | ss_n40C_1v60, 399.6 ps | ff_n40C_1v95, 168.9 ps |
| a21oi_1 B1->Y fall | ss_125C_1v60, 103.5 ps | ff_n40C_1v95, 57.4 ps | ss_125C_1v60, 110.5 ps | ff_n40C_1v95, 61.5 ps |
| o21ai_1 A1->Y rise | ss_n40C_1v60, 477.8 ps | ff_125C_1v95, 179.3 ps | ss_n40C_1v60, 425.3 ps | ff_n40C_1v95, 176.9 ps |
| o21ai_1 A1->Y fall | ss_125C_1v60, 165.6 ps | ff_n40C_1v95, 77.1 ps | ss_125C_1v60, 182.2 ps | ff_n40C_1v95, 83.7 ps |
| o21ai_1 A2->Y rise | ss_n40C_1v60, 455.4 ps | ff_125C_1v95, 170.7 ps | ss_n40C_1v60, 402.9 ps | ff_n40C_1v95, 170.6 ps |
| o21ai_1 A2->Y fall | ss_125C_1v60, 153.7 ps | ff_n40C_1v95, 72.6 ps | ss_125C_1v60, 167.2 ps | ff_n40C_1v95, 77.8 ps |
| o21ai_1 B1->Y rise | ss_n40C_1v60, 302.7 ps | ff_125C_1v95, 126.9 ps | ss_n40C_1v60, 294.9 ps | ff_125C_1v95, 127.6 ps |
| o21ai_1 B1->Y fall | ss_125C_1v60, 159.6 ps | ff_n40C_1v95, 77.5 ps | ss_125C_1v60, 174.9 ps | ff_n40C_1v95, 83.2 ps |

## The chapter's figures

Reff·W of each device of inv_1 is VDD over its saturation current at |Vgs| = |Vds| = VDD in our device tables, as "Inverter speed and propagation delay" defines Reff in section 4.1.2 (eq 4.4), and gamma is the pfet's Reff·W over the nfet's (section 4.3, eq 4.12). tau, the FO4 delay of inv_1 and g and p of every pin come from the solver's fanout chains of `skreff fit --check`, fitted to the line d = tau·(g·h + p) of section 4.4 (eqs 4.14 and 4.15) with tau the mean slope of inv_1, so that its g is 1. The areas are the cells' SIZE in each kit's LEF.

| figure | hd at -40 °C | hdll at -40 °C | hd at 27 °C | hdll at 27 °C | hd at 125 °C | hdll at 125 °C |
|---|---|---|---|---|---|---|
| Reff·W of the nfet (kΩ·µm) | 3.58 | 3.80 | 3.96 | 4.21 | 4.53 | 4.80 |
| Reff·W of the pfet (kΩ·µm) | 14.79 | 12.62 | 13.42 | 12.75 | 12.07 | 12.43 |
| gamma | 4.133 | 3.319 | 3.388 | 3.028 | 2.666 | 2.588 |
| tau (ps) | 17.8 | 17.7 | 17.6 | 19.0 | 17.5 | 20.2 |
| FO4 delay (ps) | 79.3 | 79.0 | 78.5 | 85.0 | 78.6 | 90.4 |
| p of inv_1 | 0.47 | 0.48 | 0.48 | 0.48 | 0.51 | 0.49 |

Each entry below gives g / p of one input pin, their means over the rising and falling output. A pin that stands on signoff/pending as skreff:effort:LIB/CELL/PIN is held back by the effort gate and has no figures.

| cell | pin | hd at -40 °C | hdll at -40 °C | hd at 27 °C | hdll at 27 °C | hd at 125 °C | hdll at 125 °C |
|---|---|---|---|---|---|---|---|
| inv_1 | A | 1.00 / 0.47 | 1.00 / 0.48 | 1.00 / 0.48 | 1.00 / 0.48 | 1.00 / 0.51 | 1.00 / 0.49 |
| inv_4 | A | 1.00 / 0.47 | 1.00 / 0.48 | 1.00 / 0.48 | 1.00 / 0.48 | 1.00 / 0.51 | 1.00 / 0.49 |
| nand2_2 | A | 1.16 / 0.76 | 1.19 / 0.78 | 1.19 / 0.79 | 1.21 / 0.78 | 1.23 / 0.84 | 1.24 / 0.81 |
| nand2_2 | B | 1.08 / 1.20 | 1.13 / 1.16 | 1.12 / 1.22 | 1.14 / 1.16 | 1.16 / 1.25 | 1.17 / 1.18 |
| nor3_1 | A | 2.25 / 3.05 | 2.30 / 3.13 | 2.14 / 3.08 | 2.20 / 3.17 | 2.00 / 3.12 | 2.08 / 3.22 |
| nor3_1 | B | 2.25 / 2.59 | 2.29 / 2.65 | 2.15 / 2.56 | 2.20 / 2.65 | 2.03 / 2.55 | 2.10 / 2.63 |
| nor3_1 | C | held back | 2.37 / 1.45 | held back | 2.31 / 1.36 | held back | 2.23 / 1.28 |
| a21oi_1 | A1 | 1.78 / 1.91 | 1.83 / 2.00 | 1.75 / 2.01 | 1.79 / 2.07 | 1.70 / 2.15 | 1.74 / 2.19 |
| a21oi_1 | A2 | 1.72 / 2.63 | 1.76 / 2.62 | 1.68 / 2.68 | 1.72 / 2.66 | 1.63 / 2.75 | 1.66 / 2.73 |
| a21oi_1 | B1 | 1.70 / 1.73 | 1.69 / 1.66 | 1.65 / 1.67 | 1.66 / 1.61 | 1.58 / 1.62 | 1.62 / 1.56 |
| o21ai_1 | A1 | 1.71 / 2.62 | 1.74 / 2.60 | 1.67 / 2.66 | 1.70 / 2.64 | 1.62 / 2.72 | 1.65 / 2.70 |
| o21ai_1 | A2 | 1.70 / 2.05 | 1.76 / 1.95 | 1.68 / 1.99 | 1.73 / 1.91 | 1.68 / 1.90 | 1.70 / 1.87 |
| o21ai_1 | B1 | 1.20 / 1.25 | 1.30 / 1.46 | 1.22 / 1.40 | 1.26 / 1.51 | 1.25 / 1.61 | 1.24 / 1.62 |

| cell | hd (µm²) | hdll (µm²) | hdll / hd |
|---|---|---|---|
| inv_1 | 3.754 | 3.754 | 1.00 |
| inv_4 | 6.256 | 7.507 | 1.20 |
| nand2_2 | 6.256 | 7.507 | 1.20 |
| nor3_1 | 5.005 | 6.256 | 1.25 |
| a21oi_1 | 5.005 | 6.256 | 1.25 |
| o21ai_1 | 5.005 | 6.256 | 1.25 |

## Second source

The solver's margin is held to ngspice on the plain netlists of both twins at one arc and two corners, in `make check` (reports/compare_check.md).
