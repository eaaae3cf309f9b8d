# hd against hdll

Every arc of the six cells of sky130_fd_sc_hd and its twin in sky130_fd_sc_hdll was solved by our solver on our device tables, on the kits' layouts extracted with their capacitance and on the plain netlists, at one physical input edge of 100 ps from 20% to 80% of the swing and a load of 10.0 fF, each output edge at its slowest sensitising side state, as the Liberty takes it. The same edge is an index slew of 100.0 ps in hd and 133.3 ps in hdll, because a library's index slew is its measured slew over its slew_derate_from_library. Output slews are real 20-80% times. The margin is (hdll - hd) / hd, so a positive margin means hd is faster. The extracted netlists decide; the plain verdicts stand beside them.

A margin is a verdict only where it is larger than the error of our margin, and the kits' own tables measure that error. At the corners that both kits ship (tt_025C_1v80 for our tt_027C_1v80, ss_n40C_1v44, ff_100C_1v95), each kit's delay of every arc and output edge is read from its cell_rise or cell_fall table at the same physical point: bilinear on the kit's own index, at the index slew that the kit's own thresholds and derate give, taking the slowest `when` group where a kit has several. The band of an arc and edge is |ours - kits'| in points at the shared corner of its process (tt, ss or ff), in each flavour, and the verdict is hd or hdll only where the margin is larger than the band. At a shared corner a decided verdict therefore has the kits' sign.

Run: `skreff compare --slew 100ps --load 10fF`, 2026-12-21, 12.6 s wall. Every row of both flavours is in reports/compare.csv; reports/compare.svg draws the margins and bands.

## Summary

Verdicts of the extracted netlists at the nine automotive corners, as hd / hdll / undecided of the 26 arc-edges of each corner.

| process | -40 C | 27 C | 125 C |
|---|---:|---:|---:|
| tt | 18 / 0 / 8 | 19 / 0 / 7 | 20 / 0 / 6 |
| ss | 14 / 0 / 12 | 19 / 0 / 7 | 19 / 0 / 7 |
| ff | 7 / 0 / 19 | 15 / 0 / 11 | 14 / 0 / 12 |

Over the automotive corners the extracted netlists give hd 145, hdll 0 and leave 89 undecided; the plain ones give hd 55, hdll 0 and leave 179 undecided. The drive, parasitic delay and effort figures of both libraries at tt, -40, 27 and 125 C, are in the chapter's figures below; the fit runs at tt only.

## Verdicts per corner

| corner | bands from | extracted hd | extracted hdll | extracted undecided | plain hd | plain hdll | plain undecided |
|---|---|---:|---:|---:|---:|---:|---:|
| tt_n40C_1v80 | tt_027C_1v80 | 18 | 0 | 8 | 7 | 0 | 19 |
| tt_027C_1v80 | this corner | 19 | 0 | 7 | 7 | 0 | 19 |
| tt_125C_1v80 | tt_027C_1v80 | 20 | 0 | 6 | 7 | 0 | 19 |
| ss_n40C_1v60 | ss_n40C_1v44 | 14 | 0 | 12 | 2 | 0 | 24 |
| ss_027C_1v60 | ss_n40C_1v44 | 19 | 0 | 7 | 3 | 0 | 23 |
| ss_125C_1v60 | ss_n40C_1v44 | 19 | 0 | 7 | 3 | 0 | 23 |
| ff_n40C_1v95 | ff_100C_1v95 | 7 | 0 | 19 | 9 | 0 | 17 |
| ff_027C_1v95 | ff_100C_1v95 | 15 | 0 | 11 | 9 | 0 | 17 |
| ff_125C_1v95 | ff_100C_1v95 | 14 | 0 | 12 | 8 | 0 | 18 |
| ss_n40C_1v44 | this corner | 18 | 0 | 8 | 6 | 0 | 20 |
| ff_100C_1v95 | this corner | 15 | 0 | 11 | 9 | 0 | 17 |

## Against the kits at the shared corners

| corner | kits' corner | flavour | arc-edges | same sign as the kits | median \|ours - kits'\| (points) | largest (points) | at |
|---|---|---|---:|---:|---:|---:|---|
| tt_027C_1v80 | tt_025C_1v80 | extracted | 26 | 20 | 1.49 | 5.82 | nor3_1 A->Y fall |
| tt_027C_1v80 | tt_025C_1v80 | plain | 26 | 9 | 10.91 | 18.71 | nor3_1 C->Y rise |
| ss_n40C_1v44 | ss_n40C_1v44 | extracted | 26 | 19 | 5.92 | 13.85 | a21oi_1 A1->Y rise |
| ss_n40C_1v44 | ss_n40C_1v44 | plain | 26 | 6 | 15.54 | 27.83 | o21ai_1 B1->Y rise |
| ff_100C_1v95 | ff_100C_1v95 | extracted | 26 | 23 | 3.09 | 38.71 | a21oi_1 B1->Y rise |
| ff_100C_1v95 | ff_100C_1v95 | plain | 26 | 20 | 13.80 | 50.02 | a21oi_1 B1->Y rise |

At tt_027C_1v80 the extracted netlists decide 19 of the 26 arc-edges, with bands of 0.1 to 2.6 points on the rising outputs and 0.1 to 5.8 on the falling ones. The plain netlists decide 7, with bands of 10.6 to 18.7 and 4.2 to 12.0 points. They lack the layout's wiring and junction capacitance, which the kits' tables hold, and hdll's CDL keeps stress parameters (sa, sb, sd) that its kit's tables do not show, so the two libraries miss their kits by different amounts and with opposite signs on the two edges, and those errors do not cancel in the margin.

### tt_027C_1v80

| arc | kits (%) | extracted (%) | band (points) | verdict | plain (%) | band (points) | verdict |
|---|---:|---:|---:|---|---:|---:|---|
| inv_1 A->Y rise | +7.73 | +9.20 | 1.47 | hd | -2.85 | 10.58 | undecided |
| inv_1 A->Y fall | -0.31 | +0.63 | 0.95 | undecided | +6.10 | 6.41 | undecided |
| inv_4 A->Y rise | +12.30 | +9.83 | 2.46 | hd | -0.58 | 12.88 | undecided |
| inv_4 A->Y fall | +2.97 | +1.94 | 1.03 | hd | +11.02 | 8.05 | hd |
| nand2_2 A->Y rise | +9.69 | +9.24 | 0.44 | hd | -1.54 | 11.23 | undecided |
| nand2_2 A->Y fall | +2.90 | +1.17 | 1.73 | undecided | +7.15 | 4.25 | hd |
| nand2_2 B->Y rise | +9.31 | +9.42 | 0.11 | hd | -2.07 | 11.37 | undecided |
| nand2_2 B->Y fall | +2.47 | +1.28 | 1.19 | hd | +8.01 | 5.53 | hd |
| nor3_1 A->Y rise | +16.94 | +15.79 | 1.15 | hd | +0.04 | 16.90 | undecided |
| nor3_1 A->Y fall | -4.99 | +0.83 | 5.82 | undecided | +7.05 | 12.04 | undecided |
| nor3_1 B->Y rise | +17.13 | +15.86 | 1.27 | hd | -0.36 | 17.49 | undecided |
| nor3_1 B->Y fall | +0.22 | +1.17 | 0.94 | hd | +6.90 | 6.68 | hd |
| nor3_1 C->Y rise | +17.31 | +15.16 | 2.16 | hd | -1.40 | 18.71 | undecided |
| nor3_1 C->Y fall | -0.16 | +0.71 | 0.88 | undecided | +6.17 | 6.34 | undecided |
| a21oi_1 A1->Y rise | +11.86 | +13.73 | 1.88 | hd | -1.41 | 13.26 | undecided |
| a21oi_1 A1->Y fall | +0.46 | +1.27 | 0.81 | hd | +8.06 | 7.60 | hd |
| a21oi_1 A2->Y rise | +11.68 | +13.74 | 2.07 | hd | -1.64 | 13.31 | undecided |
| a21oi_1 A2->Y fall | +0.39 | +1.30 | 0.91 | hd | +8.78 | 8.39 | hd |
| a21oi_1 B1->Y rise | +11.98 | +13.58 | 1.60 | hd | -1.88 | 13.86 | undecided |
| a21oi_1 B1->Y fall | +0.65 | +0.76 | 0.11 | hd | +6.04 | 5.39 | hd |
| o21ai_1 A1->Y rise | +14.77 | +16.27 | 1.51 | hd | -1.68 | 16.45 | undecided |
| o21ai_1 A1->Y fall | -0.28 | +2.90 | 3.17 | undecided | +8.73 | 9.01 | undecided |
| o21ai_1 A2->Y rise | +14.51 | +16.16 | 1.65 | hd | -1.92 | 16.43 | undecided |
| o21ai_1 A2->Y fall | -0.52 | +2.59 | 3.11 | undecided | +7.50 | 8.02 | undecided |
| o21ai_1 B1->Y rise | +18.24 | +15.67 | 2.57 | hd | +1.07 | 17.17 | undecided |
| o21ai_1 B1->Y fall | -1.02 | +2.89 | 3.91 | undecided | +7.94 | 8.96 | undecided |

### ss_n40C_1v44

| arc | kits (%) | extracted (%) | band (points) | verdict | plain (%) | band (points) | verdict |
|---|---:|---:|---:|---|---:|---:|---|
| inv_1 A->Y rise | +3.17 | +14.64 | 11.46 | hd | -13.71 | 16.88 | undecided |
| inv_1 A->Y fall | -0.28 | +0.47 | 0.75 | undecided | +7.35 | 7.64 | undecided |
| inv_4 A->Y rise | +7.00 | +12.26 | 5.26 | hd | -10.01 | 17.01 | undecided |
| inv_4 A->Y fall | +0.16 | +1.04 | 0.87 | hd | +7.35 | 7.19 | hd |
| nand2_2 A->Y rise | +3.48 | +13.79 | 10.30 | hd | -12.10 | 15.58 | undecided |
| nand2_2 A->Y fall | +1.95 | +0.97 | 0.98 | undecided | +8.70 | 6.75 | hd |
| nand2_2 B->Y rise | +3.47 | +14.47 | 11.00 | hd | -12.98 | 16.46 | undecided |
| nand2_2 B->Y fall | +1.34 | +1.06 | 0.28 | hd | +9.25 | 7.91 | hd |
| nor3_1 A->Y rise | +7.73 | +16.36 | 8.63 | hd | -17.39 | 25.12 | undecided |
| nor3_1 A->Y fall | -6.13 | +0.45 | 6.58 | undecided | +9.36 | 15.49 | undecided |
| nor3_1 B->Y rise | +8.42 | +16.59 | 8.17 | hd | -17.80 | 26.21 | undecided |
| nor3_1 B->Y fall | +0.03 | +0.78 | 0.75 | hd | +8.98 | 8.94 | hd |
| nor3_1 C->Y rise | +8.22 | +16.27 | 8.05 | hd | -18.76 | 26.98 | undecided |
| nor3_1 C->Y fall | -0.50 | +0.61 | 1.10 | undecided | +7.72 | 8.22 | undecided |
| a21oi_1 A1->Y rise | +2.20 | +16.05 | 13.85 | hd | -16.66 | 18.86 | undecided |
| a21oi_1 A1->Y fall | +0.71 | +0.97 | 0.25 | hd | +11.53 | 10.82 | hd |
| a21oi_1 A2->Y rise | +2.97 | +16.10 | 13.13 | hd | -17.11 | 20.08 | undecided |
| a21oi_1 A2->Y fall | +0.01 | +0.92 | 0.91 | hd | +11.78 | 11.77 | hd |
| a21oi_1 B1->Y rise | +3.20 | +16.18 | 12.97 | hd | -17.66 | 20.86 | undecided |
| a21oi_1 B1->Y fall | -0.37 | +0.59 | 0.95 | undecided | +7.57 | 7.94 | undecided |
| o21ai_1 A1->Y rise | +6.13 | +19.01 | 12.88 | hd | -17.18 | 23.30 | undecided |
| o21ai_1 A1->Y fall | -1.65 | +2.70 | 4.35 | undecided | +11.61 | 13.25 | undecided |
| o21ai_1 A2->Y rise | +5.95 | +19.23 | 13.28 | hd | -17.76 | 23.71 | undecided |
| o21ai_1 A2->Y fall | -2.29 | +2.54 | 4.83 | undecided | +10.13 | 12.42 | undecided |
| o21ai_1 B1->Y rise | +23.01 | +29.97 | 6.96 | hd | -4.82 | 27.83 | undecided |
| o21ai_1 B1->Y fall | -1.85 | +2.78 | 4.63 | undecided | +11.27 | 13.12 | undecided |

### ff_100C_1v95

| arc | kits (%) | extracted (%) | band (points) | verdict | plain (%) | band (points) | verdict |
|---|---:|---:|---:|---|---:|---:|---|
| inv_1 A->Y rise | +12.33 | +3.20 | 9.12 | undecided | -5.06 | 17.38 | undecided |
| inv_1 A->Y fall | +0.81 | +0.62 | 0.20 | hd | +6.96 | 6.15 | hd |
| inv_4 A->Y rise | +18.22 | +14.06 | 4.15 | hd | +4.08 | 14.13 | undecided |
| inv_4 A->Y fall | +0.27 | +0.77 | 0.50 | hd | +13.36 | 13.09 | hd |
| nand2_2 A->Y rise | +15.07 | +7.27 | 7.80 | undecided | -0.39 | 15.46 | undecided |
| nand2_2 A->Y fall | +3.36 | +1.02 | 2.34 | undecided | +8.08 | 4.71 | hd |
| nand2_2 B->Y rise | +14.05 | +5.87 | 8.18 | undecided | -1.77 | 15.82 | undecided |
| nand2_2 B->Y fall | +3.32 | +1.42 | 1.90 | undecided | +9.14 | 5.81 | hd |
| nor3_1 A->Y rise | +23.76 | +20.82 | 2.94 | hd | +8.58 | 15.18 | undecided |
| nor3_1 A->Y fall | -4.14 | +0.96 | 5.10 | undecided | +7.46 | 11.61 | undecided |
| nor3_1 B->Y rise | +22.68 | +21.16 | 1.52 | hd | +8.34 | 14.34 | undecided |
| nor3_1 B->Y fall | +1.95 | +1.48 | 0.47 | hd | +7.65 | 5.70 | hd |
| nor3_1 C->Y rise | +20.47 | +19.60 | 0.87 | hd | +7.00 | 13.47 | undecided |
| nor3_1 C->Y fall | +1.36 | +0.82 | 0.54 | hd | +7.08 | 5.72 | hd |
| a21oi_1 A1->Y rise | +17.96 | +14.31 | 3.65 | hd | +2.48 | 15.49 | undecided |
| a21oi_1 A1->Y fall | +0.73 | +1.40 | 0.67 | hd | +7.43 | 6.70 | hd |
| a21oi_1 A2->Y rise | +17.35 | +14.13 | 3.22 | hd | +2.21 | 15.14 | undecided |
| a21oi_1 A2->Y fall | +0.35 | +1.49 | 1.13 | hd | +8.49 | 8.14 | hd |
| a21oi_1 B1->Y rise | +52.93 | +14.22 | 38.71 | undecided | +2.91 | 50.02 | undecided |
| a21oi_1 B1->Y fall | +4.10 | +0.83 | 3.27 | undecided | +6.77 | 2.67 | hd |
| o21ai_1 A1->Y rise | +20.04 | +16.23 | 3.81 | hd | +2.16 | 17.89 | undecided |
| o21ai_1 A1->Y fall | -0.15 | +3.04 | 3.19 | undecided | +8.53 | 8.68 | undecided |
| o21ai_1 A2->Y rise | +19.02 | +16.81 | 2.21 | hd | +3.06 | 15.97 | undecided |
| o21ai_1 A2->Y fall | -0.35 | +2.65 | 2.99 | undecided | +7.61 | 7.96 | undecided |
| o21ai_1 B1->Y rise | +20.47 | +11.16 | 9.31 | hd | +1.09 | 19.38 | undecided |
| o21ai_1 B1->Y fall | +32.04 | +2.86 | 29.19 | undecided | +7.25 | 24.79 | undecided |

## Verdicts that the flavours give differently

The two flavours differ in the layout's wiring and junctions and, for hdll, in the stress parameters sa, sb and sd that only the CDL carries and that change the devices' drive in sky130's models, so both are causes of a verdict that changes. 144 of the 286 arc-corners change.

| corner | arc | extracted (%) | band | verdict | plain (%) | band | verdict |
|---|---|---:|---:|---|---:|---:|---|
| tt_n40C_1v80 | inv_1 A->Y rise | +2.28 | 1.47 | hd | -9.76 | 10.58 | undecided |
| tt_n40C_1v80 | inv_4 A->Y rise | +4.30 | 2.46 | hd | -5.55 | 12.88 | undecided |
| tt_n40C_1v80 | nand2_2 A->Y rise | +3.23 | 0.44 | hd | -7.25 | 11.23 | undecided |
| tt_n40C_1v80 | nand2_2 A->Y fall | +0.88 | 1.73 | undecided | +7.10 | 4.25 | hd |
| tt_n40C_1v80 | nand2_2 B->Y rise | +3.06 | 0.11 | hd | -8.19 | 11.37 | undecided |
| tt_n40C_1v80 | nand2_2 B->Y fall | +1.08 | 1.19 | undecided | +7.74 | 5.53 | hd |
| tt_n40C_1v80 | nor3_1 A->Y rise | +5.98 | 1.15 | hd | -9.85 | 16.90 | undecided |
| tt_n40C_1v80 | nor3_1 B->Y rise | +6.03 | 1.27 | hd | -10.18 | 17.49 | undecided |
| tt_n40C_1v80 | nor3_1 C->Y rise | +5.52 | 2.16 | hd | -10.97 | 18.71 | undecided |
| tt_n40C_1v80 | a21oi_1 A1->Y rise | +4.69 | 1.88 | hd | -10.48 | 13.26 | undecided |
| tt_n40C_1v80 | a21oi_1 A2->Y rise | +4.60 | 2.07 | hd | -10.85 | 13.31 | undecided |
| tt_n40C_1v80 | a21oi_1 B1->Y rise | +4.68 | 1.60 | hd | -10.89 | 13.86 | undecided |
| tt_n40C_1v80 | o21ai_1 A1->Y rise | +6.75 | 1.51 | hd | -10.92 | 16.45 | undecided |
| tt_n40C_1v80 | o21ai_1 A2->Y rise | +6.82 | 1.65 | hd | -10.96 | 16.43 | undecided |
| tt_n40C_1v80 | o21ai_1 B1->Y rise | +13.67 | 2.57 | hd | -2.29 | 17.17 | undecided |
| tt_027C_1v80 | inv_1 A->Y rise | +9.20 | 1.47 | hd | -2.85 | 10.58 | undecided |
| tt_027C_1v80 | inv_4 A->Y rise | +9.83 | 2.46 | hd | -0.58 | 12.88 | undecided |
| tt_027C_1v80 | nand2_2 A->Y rise | +9.24 | 0.44 | hd | -1.54 | 11.23 | undecided |
| tt_027C_1v80 | nand2_2 A->Y fall | +1.17 | 1.73 | undecided | +7.15 | 4.25 | hd |
| tt_027C_1v80 | nand2_2 B->Y rise | +9.42 | 0.11 | hd | -2.07 | 11.37 | undecided |
| tt_027C_1v80 | nor3_1 A->Y rise | +15.79 | 1.15 | hd | +0.04 | 16.90 | undecided |
| tt_027C_1v80 | nor3_1 B->Y rise | +15.86 | 1.27 | hd | -0.36 | 17.49 | undecided |
| tt_027C_1v80 | nor3_1 C->Y rise | +15.16 | 2.16 | hd | -1.40 | 18.71 | undecided |
| tt_027C_1v80 | a21oi_1 A1->Y rise | +13.73 | 1.88 | hd | -1.41 | 13.26 | undecided |
| tt_027C_1v80 | a21oi_1 A2->Y rise | +13.74 | 2.07 | hd | -1.64 | 13.31 | undecided |
| tt_027C_1v80 | a21oi_1 B1->Y rise | +13.58 | 1.60 | hd | -1.88 | 13.86 | undecided |
| tt_027C_1v80 | o21ai_1 A1->Y rise | +16.27 | 1.51 | hd | -1.68 | 16.45 | undecided |
| tt_027C_1v80 | o21ai_1 A2->Y rise | +16.16 | 1.65 | hd | -1.92 | 16.43 | undecided |
| tt_027C_1v80 | o21ai_1 B1->Y rise | +15.67 | 2.57 | hd | +1.07 | 17.17 | undecided |
| tt_125C_1v80 | inv_1 A->Y rise | +14.91 | 1.47 | hd | +3.37 | 10.58 | undecided |
| tt_125C_1v80 | inv_4 A->Y rise | +16.79 | 2.46 | hd | +5.26 | 12.88 | undecided |
| tt_125C_1v80 | nand2_2 A->Y rise | +14.35 | 0.44 | hd | +3.79 | 11.23 | undecided |
| tt_125C_1v80 | nand2_2 A->Y fall | +1.26 | 1.73 | undecided | +7.19 | 4.25 | hd |
| tt_125C_1v80 | nand2_2 B->Y rise | +14.97 | 0.11 | hd | +3.57 | 11.37 | undecided |
| tt_125C_1v80 | nor3_1 A->Y rise | +24.51 | 1.15 | hd | +9.71 | 16.90 | undecided |
| tt_125C_1v80 | nor3_1 B->Y rise | +24.65 | 1.27 | hd | +9.29 | 17.49 | undecided |
| tt_125C_1v80 | nor3_1 C->Y rise | +23.27 | 2.16 | hd | +7.82 | 18.71 | undecided |
| tt_125C_1v80 | a21oi_1 A1->Y rise | +21.88 | 1.88 | hd | +7.37 | 13.26 | undecided |
| tt_125C_1v80 | a21oi_1 A2->Y rise | +21.92 | 2.07 | hd | +7.23 | 13.31 | undecided |
| tt_125C_1v80 | a21oi_1 B1->Y rise | +21.21 | 1.60 | hd | +6.67 | 13.86 | undecided |
| tt_125C_1v80 | o21ai_1 A1->Y rise | +24.80 | 1.51 | hd | +7.23 | 16.45 | undecided |
| tt_125C_1v80 | o21ai_1 A1->Y fall | +3.18 | 3.17 | hd | +8.92 | 9.01 | undecided |
| tt_125C_1v80 | o21ai_1 A2->Y rise | +24.21 | 1.65 | hd | +6.69 | 16.43 | undecided |
| tt_125C_1v80 | o21ai_1 B1->Y rise | +15.56 | 2.57 | hd | +2.93 | 17.17 | undecided |
| ss_n40C_1v60 | inv_4 A->Y rise | +8.84 | 5.26 | hd | -6.41 | 17.01 | undecided |
| ss_n40C_1v60 | nand2_2 A->Y fall | +0.97 | 0.98 | undecided | +7.03 | 6.75 | hd |
| ss_n40C_1v60 | nand2_2 B->Y fall | +1.08 | 0.28 | hd | +7.87 | 7.91 | undecided |
| ss_n40C_1v60 | nor3_1 A->Y rise | +14.37 | 8.63 | hd | -10.68 | 25.12 | undecided |
| ss_n40C_1v60 | nor3_1 B->Y rise | +14.51 | 8.17 | hd | -11.07 | 26.21 | undecided |
| ss_n40C_1v60 | nor3_1 B->Y fall | +0.92 | 0.75 | hd | +7.69 | 8.94 | undecided |
| ss_n40C_1v60 | nor3_1 C->Y rise | +14.09 | 8.05 | hd | -12.10 | 26.98 | undecided |
| ss_n40C_1v60 | a21oi_1 A1->Y fall | +1.09 | 0.25 | hd | +9.53 | 10.82 | undecided |
| ss_n40C_1v60 | a21oi_1 A2->Y rise | +13.49 | 13.13 | hd | -10.90 | 20.08 | undecided |
| ss_n40C_1v60 | a21oi_1 A2->Y fall | +1.04 | 0.91 | hd | +9.97 | 11.77 | undecided |
| ss_n40C_1v60 | a21oi_1 B1->Y rise | +13.48 | 12.97 | hd | -11.45 | 20.86 | undecided |
| ss_n40C_1v60 | o21ai_1 A1->Y rise | +16.22 | 12.88 | hd | -10.99 | 23.30 | undecided |
| ss_n40C_1v60 | o21ai_1 A2->Y rise | +16.39 | 13.28 | hd | -11.53 | 23.71 | undecided |
| ss_n40C_1v60 | o21ai_1 B1->Y rise | +22.58 | 6.96 | hd | -2.58 | 27.83 | undecided |
| ss_027C_1v60 | inv_1 A->Y rise | +13.36 | 11.46 | hd | -4.33 | 16.88 | undecided |
| ss_027C_1v60 | inv_4 A->Y rise | +10.64 | 5.26 | hd | -3.15 | 17.01 | undecided |
| ss_027C_1v60 | nand2_2 A->Y rise | +12.28 | 10.30 | hd | -3.74 | 15.58 | undecided |
| ss_027C_1v60 | nand2_2 B->Y rise | +12.98 | 11.00 | hd | -4.19 | 16.46 | undecided |
| ss_027C_1v60 | nor3_1 A->Y rise | +17.80 | 8.63 | hd | -4.02 | 25.12 | undecided |
| ss_027C_1v60 | nor3_1 B->Y rise | +17.95 | 8.17 | hd | -4.40 | 26.21 | undecided |
| ss_027C_1v60 | nor3_1 B->Y fall | +1.00 | 0.75 | hd | +7.85 | 8.94 | undecided |
| ss_027C_1v60 | nor3_1 C->Y rise | +17.47 | 8.05 | hd | -5.50 | 26.98 | undecided |
| ss_027C_1v60 | a21oi_1 A1->Y rise | +16.57 | 13.85 | hd | -4.41 | 18.86 | undecided |
| ss_027C_1v60 | a21oi_1 A1->Y fall | +1.15 | 0.25 | hd | +9.64 | 10.82 | undecided |
| ss_027C_1v60 | a21oi_1 A2->Y rise | +16.66 | 13.13 | hd | -4.72 | 20.08 | undecided |
| ss_027C_1v60 | a21oi_1 A2->Y fall | +1.09 | 0.91 | hd | +10.12 | 11.77 | undecided |
| ss_027C_1v60 | a21oi_1 B1->Y rise | +16.64 | 12.97 | hd | -5.27 | 20.86 | undecided |
| ss_027C_1v60 | o21ai_1 A1->Y rise | +19.63 | 12.88 | hd | -4.78 | 23.30 | undecided |
| ss_027C_1v60 | o21ai_1 A2->Y rise | +19.73 | 13.28 | hd | -5.30 | 23.71 | undecided |
| ss_027C_1v60 | o21ai_1 B1->Y rise | +20.04 | 6.96 | hd | -0.63 | 27.83 | undecided |
| ss_125C_1v60 | inv_1 A->Y rise | +15.58 | 11.46 | hd | +0.43 | 16.88 | undecided |
| ss_125C_1v60 | inv_4 A->Y rise | +12.37 | 5.26 | hd | +0.11 | 17.01 | undecided |
| ss_125C_1v60 | nand2_2 A->Y rise | +14.31 | 10.30 | hd | +0.35 | 15.58 | undecided |
| ss_125C_1v60 | nand2_2 B->Y rise | +15.21 | 11.00 | hd | +0.15 | 16.46 | undecided |
| ss_125C_1v60 | nor3_1 A->Y rise | +21.08 | 8.63 | hd | +2.67 | 25.12 | undecided |
| ss_125C_1v60 | nor3_1 B->Y rise | +21.24 | 8.17 | hd | +2.28 | 26.21 | undecided |
| ss_125C_1v60 | nor3_1 B->Y fall | +1.16 | 0.75 | hd | +8.05 | 8.94 | undecided |
| ss_125C_1v60 | nor3_1 C->Y rise | +20.58 | 8.05 | hd | +1.05 | 26.98 | undecided |
| ss_125C_1v60 | a21oi_1 A1->Y rise | +19.57 | 13.85 | hd | +1.70 | 18.86 | undecided |
| ss_125C_1v60 | a21oi_1 A1->Y fall | +1.28 | 0.25 | hd | +9.66 | 10.82 | undecided |
| ss_125C_1v60 | a21oi_1 A2->Y rise | +19.68 | 13.13 | hd | +1.51 | 20.08 | undecided |
| ss_125C_1v60 | a21oi_1 A2->Y fall | +1.21 | 0.91 | hd | +10.08 | 11.77 | undecided |
| ss_125C_1v60 | a21oi_1 B1->Y rise | +19.56 | 12.97 | hd | +0.95 | 20.86 | undecided |
| ss_125C_1v60 | o21ai_1 A1->Y rise | +22.93 | 12.88 | hd | +1.51 | 23.30 | undecided |
| ss_125C_1v60 | o21ai_1 A2->Y rise | +22.86 | 13.28 | hd | +0.91 | 23.71 | undecided |
| ss_125C_1v60 | o21ai_1 B1->Y rise | +17.29 | 6.96 | hd | +0.80 | 27.83 | undecided |
| ff_n40C_1v95 | inv_4 A->Y rise | +4.96 | 4.15 | hd | -4.87 | 14.13 | undecided |
| ff_n40C_1v95 | nand2_2 A->Y fall | +1.10 | 2.34 | undecided | +8.61 | 4.71 | hd |
| ff_n40C_1v95 | nand2_2 B->Y fall | +1.15 | 1.90 | undecided | +9.02 | 5.81 | hd |
| ff_n40C_1v95 | a21oi_1 B1->Y fall | +0.78 | 3.27 | undecided | +7.16 | 2.67 | hd |
| ff_027C_1v95 | inv_4 A->Y rise | +10.24 | 4.15 | hd | +0.62 | 14.13 | undecided |
| ff_027C_1v95 | nand2_2 A->Y fall | +1.20 | 2.34 | undecided | +8.56 | 4.71 | hd |
| ff_027C_1v95 | nand2_2 B->Y fall | +1.37 | 1.90 | undecided | +9.17 | 5.81 | hd |
| ff_027C_1v95 | nor3_1 A->Y rise | +10.73 | 2.94 | hd | -1.23 | 15.18 | undecided |
| ff_027C_1v95 | nor3_1 B->Y rise | +10.93 | 1.52 | hd | -1.51 | 14.34 | undecided |
| ff_027C_1v95 | nor3_1 C->Y rise | +10.38 | 0.87 | hd | -2.09 | 13.47 | undecided |
| ff_027C_1v95 | a21oi_1 A1->Y rise | +6.51 | 3.65 | hd | -4.92 | 15.49 | undecided |
| ff_027C_1v95 | a21oi_1 A2->Y rise | +6.29 | 3.22 | hd | -5.29 | 15.14 | undecided |
| ff_027C_1v95 | a21oi_1 B1->Y fall | +0.86 | 3.27 | undecided | +7.03 | 2.67 | hd |
| ff_027C_1v95 | o21ai_1 A1->Y rise | +8.21 | 3.81 | hd | -5.34 | 17.89 | undecided |
| ff_027C_1v95 | o21ai_1 A2->Y rise | +9.03 | 2.21 | hd | -4.35 | 15.97 | undecided |
| ff_027C_1v95 | o21ai_1 B1->Y rise | +10.22 | 9.31 | hd | -0.64 | 19.38 | undecided |
| ff_125C_1v95 | inv_4 A->Y rise | +13.81 | 4.15 | hd | +3.85 | 14.13 | undecided |
| ff_125C_1v95 | nand2_2 A->Y fall | +0.89 | 2.34 | undecided | +7.81 | 4.71 | hd |
| ff_125C_1v95 | nand2_2 B->Y fall | +1.38 | 1.90 | undecided | +9.04 | 5.81 | hd |
| ff_125C_1v95 | nor3_1 A->Y rise | +22.36 | 2.94 | hd | +10.30 | 15.18 | undecided |
| ff_125C_1v95 | nor3_1 B->Y rise | +22.74 | 1.52 | hd | +10.10 | 14.34 | undecided |
| ff_125C_1v95 | nor3_1 C->Y rise | +20.96 | 0.87 | hd | +8.61 | 13.47 | undecided |
| ff_125C_1v95 | a21oi_1 A1->Y rise | +14.89 | 3.65 | hd | +3.23 | 15.49 | undecided |
| ff_125C_1v95 | a21oi_1 A2->Y rise | +14.71 | 3.22 | hd | +2.99 | 15.14 | undecided |
| ff_125C_1v95 | a21oi_1 B1->Y fall | +0.80 | 3.27 | undecided | +6.66 | 2.67 | hd |
| ff_125C_1v95 | o21ai_1 A1->Y rise | +16.86 | 3.81 | hd | +2.94 | 17.89 | undecided |
| ff_125C_1v95 | o21ai_1 A2->Y rise | +17.55 | 2.21 | hd | +4.00 | 15.97 | undecided |
| ff_125C_1v95 | o21ai_1 B1->Y rise | +10.27 | 9.31 | hd | +0.60 | 19.38 | undecided |
| ss_n40C_1v44 | inv_1 A->Y rise | +14.64 | 11.46 | hd | -13.71 | 16.88 | undecided |
| ss_n40C_1v44 | inv_4 A->Y rise | +12.26 | 5.26 | hd | -10.01 | 17.01 | undecided |
| ss_n40C_1v44 | nand2_2 A->Y rise | +13.79 | 10.30 | hd | -12.10 | 15.58 | undecided |
| ss_n40C_1v44 | nand2_2 A->Y fall | +0.97 | 0.98 | undecided | +8.70 | 6.75 | hd |
| ss_n40C_1v44 | nand2_2 B->Y rise | +14.47 | 11.00 | hd | -12.98 | 16.46 | undecided |
| ss_n40C_1v44 | nor3_1 A->Y rise | +16.36 | 8.63 | hd | -17.39 | 25.12 | undecided |
| ss_n40C_1v44 | nor3_1 B->Y rise | +16.59 | 8.17 | hd | -17.80 | 26.21 | undecided |
| ss_n40C_1v44 | nor3_1 C->Y rise | +16.27 | 8.05 | hd | -18.76 | 26.98 | undecided |
| ss_n40C_1v44 | a21oi_1 A1->Y rise | +16.05 | 13.85 | hd | -16.66 | 18.86 | undecided |
| ss_n40C_1v44 | a21oi_1 A2->Y rise | +16.10 | 13.13 | hd | -17.11 | 20.08 | undecided |
| ss_n40C_1v44 | a21oi_1 B1->Y rise | +16.18 | 12.97 | hd | -17.66 | 20.86 | undecided |
| ss_n40C_1v44 | o21ai_1 A1->Y rise | +19.01 | 12.88 | hd | -17.18 | 23.30 | undecided |
| ss_n40C_1v44 | o21ai_1 A2->Y rise | +19.23 | 13.28 | hd | -17.76 | 23.71 | undecided |
| ss_n40C_1v44 | o21ai_1 B1->Y rise | +29.97 | 6.96 | hd | -4.82 | 27.83 | undecided |
| ff_100C_1v95 | inv_4 A->Y rise | +14.06 | 4.15 | hd | +4.08 | 14.13 | undecided |
| ff_100C_1v95 | nand2_2 A->Y fall | +1.02 | 2.34 | undecided | +8.08 | 4.71 | hd |
| ff_100C_1v95 | nand2_2 B->Y fall | +1.42 | 1.90 | undecided | +9.14 | 5.81 | hd |
| ff_100C_1v95 | nor3_1 A->Y rise | +20.82 | 2.94 | hd | +8.58 | 15.18 | undecided |
| ff_100C_1v95 | nor3_1 B->Y rise | +21.16 | 1.52 | hd | +8.34 | 14.34 | undecided |
| ff_100C_1v95 | nor3_1 C->Y rise | +19.60 | 0.87 | hd | +7.00 | 13.47 | undecided |
| ff_100C_1v95 | a21oi_1 A1->Y rise | +14.31 | 3.65 | hd | +2.48 | 15.49 | undecided |
| ff_100C_1v95 | a21oi_1 A2->Y rise | +14.13 | 3.22 | hd | +2.21 | 15.14 | undecided |
| ff_100C_1v95 | a21oi_1 B1->Y fall | +0.83 | 3.27 | undecided | +6.77 | 2.67 | hd |
| ff_100C_1v95 | o21ai_1 A1->Y rise | +16.23 | 3.81 | hd | +2.16 | 17.89 | undecided |
| ff_100C_1v95 | o21ai_1 A2->Y rise | +16.81 | 2.21 | hd | +3.06 | 15.97 | undecided |
| ff_100C_1v95 | o21ai_1 B1->Y rise | +11.16 | 9.31 | hd | +1.09 | 19.38 | undecided |

## Largest margins

On the extracted netlists.

hd faster:

| corner | arc | hd (ps) | hdll (ps) | margin (%) | band (points) | verdict |
|---|---|---:|---:|---:|---:|---|
| ss_n40C_1v44 | o21ai_1 B1->Y rise | 482.02 | 626.46 | +29.97 | 6.96 | hd |
| tt_125C_1v80 | o21ai_1 A1->Y rise | 240.98 | 300.74 | +24.80 | 1.51 | hd |
| tt_125C_1v80 | nor3_1 B->Y rise | 332.24 | 414.14 | +24.65 | 1.27 | hd |
| tt_125C_1v80 | nor3_1 A->Y rise | 344.09 | 428.43 | +24.51 | 1.15 | hd |
| tt_125C_1v80 | o21ai_1 A2->Y rise | 230.25 | 286.00 | +24.21 | 1.65 | hd |

hdll faster:

| corner | arc | hd (ps) | hdll (ps) | margin (%) | band (points) | verdict |
|---|---|---:|---:|---:|---:|---|
| ff_n40C_1v95 | inv_1 A->Y rise | 120.74 | 114.85 | -4.88 | 9.12 | undecided |
| ff_n40C_1v95 | a21oi_1 A2->Y rise | 226.45 | 219.91 | -2.89 | 3.22 | undecided |
| ff_n40C_1v95 | a21oi_1 A1->Y rise | 211.35 | 205.92 | -2.57 | 3.65 | undecided |
| ff_n40C_1v95 | a21oi_1 B1->Y rise | 206.84 | 202.56 | -2.07 | 38.71 | undecided |
| ff_n40C_1v95 | nand2_2 B->Y rise | 98.81 | 96.86 | -1.97 | 8.18 | undecided |

## Worst and best corner of each arc

On the extracted netlists. The worst corner has the largest delay of the corners above, the best the smallest.

| arc | hd worst | hd best | hdll worst | hdll best |
|---|---|---|---|---|
| inv_1 A->Y rise | ss_n40C_1v44, 338.7 ps | ff_100C_1v95, 111.3 ps | ss_n40C_1v44, 388.3 ps | ff_125C_1v95, 114.3 ps |
| inv_1 A->Y fall | ss_n40C_1v44, 112.8 ps | ff_n40C_1v95, 58.3 ps | ss_n40C_1v44, 113.3 ps | ff_n40C_1v95, 58.7 ps |
| inv_4 A->Y rise | ss_n40C_1v44, 160.2 ps | ff_125C_1v95, 56.4 ps | ss_n40C_1v44, 179.9 ps | ff_125C_1v95, 64.1 ps |
| inv_4 A->Y fall | ss_n40C_1v44, 72.8 ps | ff_n40C_1v95, 26.9 ps | ss_n40C_1v44, 73.5 ps | ff_n40C_1v95, 27.5 ps |
| nand2_2 A->Y rise | ss_n40C_1v44, 230.3 ps | ff_125C_1v95, 80.0 ps | ss_n40C_1v44, 262.1 ps | ff_125C_1v95, 85.5 ps |
| nand2_2 A->Y fall | ss_n40C_1v44, 115.1 ps | ff_n40C_1v95, 53.3 ps | ss_n40C_1v44, 116.2 ps | ff_n40C_1v95, 53.9 ps |
| nand2_2 B->Y rise | ss_n40C_1v44, 260.0 ps | ff_125C_1v95, 89.6 ps | ss_n40C_1v44, 297.7 ps | ff_125C_1v95, 94.4 ps |
| nand2_2 B->Y fall | ss_n40C_1v44, 123.5 ps | ff_n40C_1v95, 55.1 ps | ss_n40C_1v44, 124.8 ps | ff_n40C_1v95, 55.8 ps |
| nor3_1 A->Y rise | ss_n40C_1v44, 1289.7 ps | ff_125C_1v95, 267.4 ps | ss_n40C_1v44, 1500.7 ps | ff_n40C_1v95, 308.1 ps |
| nor3_1 A->Y fall | ss_n40C_1v44, 124.8 ps | ff_n40C_1v95, 68.4 ps | ss_n40C_1v44, 125.4 ps | ff_n40C_1v95, 69.6 ps |
| nor3_1 B->Y rise | ss_n40C_1v44, 1269.3 ps | ff_125C_1v95, 257.5 ps | ss_n40C_1v44, 1479.9 ps | ff_n40C_1v95, 300.1 ps |
| nor3_1 B->Y fall | ss_n40C_1v44, 124.5 ps | ff_n40C_1v95, 67.1 ps | ss_n40C_1v44, 125.5 ps | ff_n40C_1v95, 68.1 ps |
| nor3_1 C->Y rise | ss_n40C_1v44, 1167.8 ps | ff_125C_1v95, 231.6 ps | ss_n40C_1v44, 1357.8 ps | ff_n40C_1v95, 270.6 ps |
| nor3_1 C->Y fall | ss_n40C_1v44, 119.4 ps | ff_n40C_1v95, 62.6 ps | ss_n40C_1v44, 120.1 ps | ff_n40C_1v95, 63.1 ps |
| a21oi_1 A1->Y rise | ss_n40C_1v44, 782.1 ps | ff_125C_1v95, 186.8 ps | ss_n40C_1v44, 907.6 ps | ff_n40C_1v95, 205.9 ps |
| a21oi_1 A1->Y fall | ss_125C_1v60, 178.3 ps | ff_n40C_1v95, 83.7 ps | ss_125C_1v60, 180.6 ps | ff_n40C_1v95, 85.0 ps |
| a21oi_1 A2->Y rise | ss_n40C_1v44, 836.5 ps | ff_125C_1v95, 199.9 ps | ss_n40C_1v44, 971.2 ps | ff_n40C_1v95, 219.9 ps |
| a21oi_1 A2->Y fall | ss_125C_1v60, 182.2 ps | ff_n40C_1v95, 82.5 ps | ss_125C_1v60, 184.4 ps | ff_n40C_1v95, 83.9 ps |
| a21oi_1 B1->Y rise | ss_n40C_1v44, 782.7 ps | ff_125C_1v95, 181.7 ps | ss_n40C_1v44, 909.3 ps | ff_n40C_1v95, 202.6 ps |
| a21oi_1 B1->Y fall | ss_n40C_1v44, 115.4 ps | ff_n40C_1v95, 60.5 ps | ss_n40C_1v44, 116.1 ps | ff_n40C_1v95, 60.9 ps |
| o21ai_1 A1->Y rise | ss_n40C_1v44, 840.9 ps | ff_125C_1v95, 197.6 ps | ss_n40C_1v44, 1000.8 ps | ff_n40C_1v95, 222.2 ps |
| o21ai_1 A1->Y fall | ss_125C_1v60, 182.8 ps | ff_n40C_1v95, 82.9 ps | ss_125C_1v60, 188.6 ps | ff_n40C_1v95, 85.2 ps |
| o21ai_1 A2->Y rise | ss_n40C_1v44, 815.4 ps | ff_125C_1v95, 188.9 ps | ss_n40C_1v44, 972.2 ps | ff_n40C_1v95, 214.5 ps |
| o21ai_1 A2->Y fall | ss_n40C_1v44, 174.2 ps | ff_n40C_1v95, 78.8 ps | ss_n40C_1v44, 178.7 ps | ff_n40C_1v95, 80.5 ps |
| o21ai_1 B1->Y rise | ss_n40C_1v44, 482.0 ps | ff_125C_1v95, 134.8 ps | ss_n40C_1v44, 626.5 ps | ff_125C_1v95, 148.7 ps |
| o21ai_1 B1->Y fall | ss_125C_1v60, 170.7 ps | ff_n40C_1v95, 81.3 ps | ss_125C_1v60, 176.3 ps | ff_n40C_1v95, 83.5 ps |

## The chapter's figures

Reff·W of each device of inv_1 is VDD over its saturation current at |Vgs| = |Vds| = VDD in our device tables, as "Inverter speed and propagation delay" defines Reff in section 4.1.2 (eq 4.4), and gamma is the pfet's Reff·W over the nfet's (section 4.3, eq 4.12). tau, the FO4 delay of inv_1 and g and p of every pin come from the solver's fanout chains of `skreff fit --check`, fitted to the line d = tau·(g·h + p) of section 4.4 (eqs 4.14 and 4.15) with tau the mean slope of inv_1, so that its g is 1. The areas are the cells' SIZE in each kit's LEF.

| figure | hd at -40 °C | hdll at -40 °C | hd at 27 °C | hdll at 27 °C | hd at 125 °C | hdll at 125 °C |
|---|---|---|---|---|---|---|
| Reff·W of the nfet (kΩ·µm) | 3.58 | 3.80 | 3.96 | 4.21 | 4.53 | 4.80 |
| Reff·W of the pfet (kΩ·µm) | 14.79 | 12.62 | 13.42 | 12.75 | 12.07 | 12.43 |
| gamma | 4.133 | 3.319 | 3.388 | 3.028 | 2.666 | 2.588 |
| tau (ps) | 13.5 | 12.3 | 13.3 | 13.5 | 13.1 | 14.6 |
| FO4 delay (ps) | 79.3 | 79.0 | 78.5 | 85.0 | 78.6 | 90.4 |
| p of inv_1 | 1.87 | 2.37 | 1.86 | 2.25 | 1.94 | 2.12 |

Each entry below gives g / p of one input pin, their means over the rising and falling output. A pin that stands on signoff/pending as skreff:effort:LIB/CELL/PIN is held back by the effort gate and has no figures.

| cell | pin | hd at -40 °C | hdll at -40 °C | hd at 27 °C | hdll at 27 °C | hd at 125 °C | hdll at 125 °C |
|---|---|---|---|---|---|---|---|
| inv_1 | A | 1.00 / 1.87 | 1.00 / 2.37 | 1.00 / 1.86 | 1.00 / 2.25 | 1.00 / 1.94 | 1.00 / 2.12 |
| inv_4 | A | 1.00 / 1.87 | 1.00 / 2.37 | 1.00 / 1.86 | 1.00 / 2.25 | 1.00 / 1.94 | 1.00 / 2.12 |
| nand2_2 | A | 1.05 / 2.45 | 1.13 / 2.82 | 1.10 / 2.37 | 1.16 / 2.64 | 1.19 / 2.30 | 1.22 / 2.44 |
| nand2_2 | B | 0.97 / 3.04 | 1.05 / 3.40 | 1.03 / 2.88 | 1.08 / 3.16 | 1.14 / 2.71 | 1.15 / 2.83 |
| nor3_1 | A | 2.41 / 4.44 | 2.57 / 5.05 | 2.34 / 4.31 | 2.49 / 4.83 | 2.26 / 4.30 | 2.39 / 4.58 |
| nor3_1 | B | 2.49 / 3.73 | 2.64 / 4.28 | 2.41 / 3.62 | 2.57 / 4.01 | 2.33 / 3.60 | 2.47 / 3.77 |
| nor3_1 | C | 2.87 / 1.68 | 2.88 / 2.29 | 2.75 / 1.64 | 2.83 / 2.02 | 2.60 / 1.77 | 2.70 / 1.94 |
| a21oi_1 | A1 | 1.75 / 3.45 | 1.89 / 3.95 | 1.74 / 3.44 | 1.86 / 3.83 | 1.76 / 3.49 | 1.84 / 3.69 |
| a21oi_1 | A2 | 1.71 / 4.34 | 1.84 / 4.75 | 1.69 / 4.27 | 1.81 / 4.58 | 1.72 / 4.22 | 1.78 / 4.37 |
| a21oi_1 | B1 | 1.86 / 2.77 | 1.93 / 3.05 | 1.78 / 2.74 | 1.89 / 2.86 | 1.73 / 2.70 | 1.81 / 2.75 |
| o21ai_1 | A1 | 1.71 / 4.29 | 1.82 / 4.75 | 1.69 / 4.22 | 1.79 / 4.55 | 1.72 / 4.15 | 1.78 / 4.31 |
| o21ai_1 | A2 | 1.78 / 3.39 | 1.85 / 3.90 | 1.78 / 3.23 | 1.89 / 3.45 | 1.81 / 3.13 | 1.91 / 3.10 |
| o21ai_1 | B1 | 1.10 / 2.75 | 1.26 / 3.31 | 1.13 / 2.81 | 1.22 / 3.22 | 1.21 / 2.96 | 1.20 / 3.16 |

| cell | hd (µm²) | hdll (µm²) | hdll / hd |
|---|---|---|---|
| inv_1 | 3.754 | 3.754 | 1.00 |
| inv_4 | 6.256 | 7.507 | 1.20 |
| nand2_2 | 6.256 | 7.507 | 1.20 |
| nor3_1 | 5.005 | 6.256 | 1.25 |
| a21oi_1 | 5.005 | 6.256 | 1.25 |
| o21ai_1 | 5.005 | 6.256 | 1.25 |

## Second sources

The solver's margin is held to ngspice on both flavours' netlists of both twins at one arc and two corners, in `make check` (reports/compare_check.md). The kits' delays are read by the same bilinear lookup that a test works by hand from the four surrounding entries of one arc in each kit.
