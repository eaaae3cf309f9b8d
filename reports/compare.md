# hd against hdll

Every arc of the six cells of sky130_fd_sc_hd and its twin in sky130_fd_sc_hdll was solved by our solver on our device tables from the plain netlists, at one physical input edge of 100 ps from 20% to 80% of the swing and a load of 10.0 fF, each output edge at its slowest sensitising side state, as the Liberty takes it. The same edge is an index slew of 100.0 ps in hd and 133.3 ps in hdll, because a library's index slew is its measured slew over its slew_derate_from_library. Output slews are real 20-80% times. The margin is (hdll - hd) / hd, so a positive margin means hd is faster.

A margin is a verdict only where it is larger than the error of our margin, and the kits' own tables measure that error. At the corners that both kits ship (tt_025C_1v80 for our tt_027C_1v80, ss_n40C_1v44, ff_100C_1v95), each kit's delay of every arc and output edge is read from its cell_rise or cell_fall table at the same physical point: bilinear on the kit's own index, at the index slew that the kit's own thresholds and derate give, taking the slowest `when` group where a kit has several. The band of an arc and edge is |ours - kits'| in points at the shared corner of its process (tt, ss or ff), and the verdict is hd or hdll only where the margin is larger than the band. At a shared corner a decided verdict therefore has the kits' sign.

Run: `skreff compare --slew 100ps --load 10fF`, 2026-12-20, 7.4 s wall. Every row is in reports/compare.csv; reports/compare.svg draws the margins and bands.

## Verdicts per corner

| corner | bands from | hd faster | hdll faster | undecided |
|---|---|---:|---:|---:|
| tt_n40C_1v80 | tt_027C_1v80 | 7 | 0 | 19 |
| tt_027C_1v80 | this corner | 7 | 0 | 19 |
| tt_125C_1v80 | tt_027C_1v80 | 7 | 0 | 19 |
| ss_n40C_1v60 | ss_n40C_1v44 | 2 | 0 | 24 |
| ss_027C_1v60 | ss_n40C_1v44 | 3 | 0 | 23 |
| ss_125C_1v60 | ss_n40C_1v44 | 3 | 0 | 23 |
| ff_n40C_1v95 | ff_100C_1v95 | 9 | 0 | 17 |
| ff_027C_1v95 | ff_100C_1v95 | 9 | 0 | 17 |
| ff_125C_1v95 | ff_100C_1v95 | 8 | 0 | 18 |
| ss_n40C_1v44 | this corner | 6 | 0 | 20 |
| ff_100C_1v95 | this corner | 9 | 0 | 17 |

Over the 286 arc-corners, hd is faster at 70, hdll at 0, and 216 are undecided.

## Against the kits at the shared corners

| corner | kits' corner | arc-edges | same sign as the kits | median \|ours - kits'\| (points) | largest (points) | at |
|---|---|---:|---:|---:|---:|---|
| tt_027C_1v80 | tt_025C_1v80 | 26 | 9 | 10.91 | 18.71 | nor3_1 C->Y rise |
| ss_n40C_1v44 | ss_n40C_1v44 | 26 | 6 | 15.54 | 27.83 | o21ai_1 B1->Y rise |
| ff_100C_1v95 | ff_100C_1v95 | 26 | 20 | 13.81 | 50.02 | a21oi_1 B1->Y rise |

The plain netlists decide 7 of the 26 arc-edges at tt_027C_1v80. Their bands run from 10.6 to 18.7 points on the rising outputs and from 4.2 to 12.0 points on the falling ones. The plain netlists lack the layout's wiring and junction capacitance, which the kits' tables hold, and hdll's CDL keeps stress parameters (sa, sb, sd) that its kit's tables do not show. The two libraries therefore miss their kits by different amounts and with opposite signs on the two edges, and those errors do not cancel in the margin. The extracted netlists are the flavour that can decide these arcs.

### tt_027C_1v80

| arc | hd (ps) | hdll (ps) | ours (%) | hd kit (ps) | hdll kit (ps) | kits (%) | band (points) | same sign | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---|---|
| inv_1 A->Y rise | 129.52 | 125.83 | -2.85 | 113.86 | 122.66 | +7.73 | 10.58 | no | undecided |
| inv_1 A->Y fall | 75.31 | 79.90 | +6.10 | 80.56 | 80.31 | -0.31 | 6.41 | no | undecided |
| inv_4 A->Y rise | 72.48 | 72.06 | -0.58 | 75.09 | 84.33 | +12.30 | 12.88 | no | undecided |
| inv_4 A->Y fall | 39.14 | 43.46 | +11.02 | 42.00 | 43.25 | +2.97 | 8.05 | yes | hd |
| nand2_2 A->Y rise | 94.68 | 93.22 | -1.54 | 97.29 | 106.71 | +9.69 | 11.23 | no | undecided |
| nand2_2 A->Y fall | 70.81 | 75.87 | +7.15 | 74.43 | 76.59 | +2.90 | 4.25 | yes | hd |
| nand2_2 B->Y rise | 102.88 | 100.75 | -2.07 | 107.22 | 117.19 | +9.31 | 11.37 | no | undecided |
| nand2_2 B->Y fall | 70.21 | 75.83 | +8.01 | 79.01 | 80.96 | +2.47 | 5.53 | yes | hd |
| nor3_1 A->Y rise | 345.88 | 346.03 | +0.04 | 338.06 | 395.34 | +16.94 | 16.90 | yes | undecided |
| nor3_1 A->Y fall | 84.20 | 90.14 | +7.05 | 91.85 | 87.27 | -4.99 | 12.04 | no | undecided |
| nor3_1 B->Y rise | 333.82 | 332.63 | -0.36 | 325.00 | 380.68 | +17.13 | 17.49 | no | undecided |
| nor3_1 B->Y fall | 82.35 | 88.03 | +6.90 | 87.17 | 87.36 | +0.22 | 6.68 | yes | hd |
| nor3_1 C->Y rise | 303.88 | 299.64 | -1.40 | 287.85 | 337.69 | +17.31 | 18.71 | no | undecided |
| nor3_1 C->Y fall | 77.98 | 82.79 | +6.17 | 83.86 | 83.72 | -0.16 | 6.34 | no | undecided |
| a21oi_1 A1->Y rise | 232.94 | 229.67 | -1.41 | 240.99 | 269.56 | +11.86 | 13.26 | no | undecided |
| a21oi_1 A1->Y fall | 107.59 | 116.26 | +8.06 | 110.80 | 111.31 | +0.46 | 7.60 | yes | hd |
| a21oi_1 A2->Y rise | 249.51 | 245.43 | -1.64 | 259.48 | 289.78 | +11.68 | 13.31 | no | undecided |
| a21oi_1 A2->Y fall | 106.93 | 116.32 | +8.78 | 113.81 | 114.25 | +0.39 | 8.39 | yes | hd |
| a21oi_1 B1->Y rise | 233.62 | 229.21 | -1.88 | 232.61 | 260.47 | +11.98 | 13.86 | no | undecided |
| a21oi_1 B1->Y fall | 77.11 | 81.77 | +6.04 | 80.38 | 80.90 | +0.65 | 5.39 | yes | hd |
| o21ai_1 A1->Y rise | 248.54 | 244.36 | -1.68 | 238.57 | 273.80 | +14.77 | 16.45 | no | undecided |
| o21ai_1 A1->Y fall | 107.12 | 116.48 | +8.73 | 120.12 | 119.78 | -0.28 | 9.01 | no | undecided |
| o21ai_1 A2->Y rise | 236.01 | 231.48 | -1.92 | 226.19 | 259.00 | +14.51 | 16.43 | no | undecided |
| o21ai_1 A2->Y fall | 100.39 | 107.91 | +7.50 | 105.73 | 105.18 | -0.52 | 8.02 | no | undecided |
| o21ai_1 B1->Y rise | 166.66 | 168.44 | +1.07 | 158.63 | 187.57 | +18.24 | 17.17 | yes | undecided |
| o21ai_1 B1->Y fall | 105.95 | 114.37 | +7.94 | 116.18 | 115.00 | -1.02 | 8.96 | no | undecided |

### ss_n40C_1v44

| arc | hd (ps) | hdll (ps) | ours (%) | hd kit (ps) | hdll kit (ps) | kits (%) | band (points) | same sign | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---|---|
| inv_1 A->Y rise | 316.68 | 273.24 | -13.72 | 273.32 | 281.99 | +3.17 | 16.89 | no | undecided |
| inv_1 A->Y fall | 107.97 | 115.91 | +7.35 | 138.75 | 138.35 | -0.28 | 7.63 | no | undecided |
| inv_4 A->Y rise | 146.66 | 131.98 | -10.01 | 168.96 | 180.80 | +7.00 | 17.01 | no | undecided |
| inv_4 A->Y fall | 68.71 | 73.77 | +7.35 | 83.10 | 83.23 | +0.16 | 7.19 | yes | hd |
| nand2_2 A->Y rise | 211.02 | 185.49 | -12.10 | 239.44 | 247.78 | +3.48 | 15.58 | no | undecided |
| nand2_2 A->Y fall | 107.72 | 117.08 | +8.70 | 141.58 | 144.34 | +1.95 | 6.75 | yes | hd |
| nand2_2 B->Y rise | 232.48 | 202.30 | -12.98 | 264.45 | 273.64 | +3.47 | 16.46 | no | undecided |
| nand2_2 B->Y fall | 112.02 | 122.38 | +9.25 | 154.10 | 156.17 | +1.34 | 7.92 | yes | hd |
| nor3_1 A->Y rise | 1126.83 | 930.85 | -17.39 | 1237.85 | 1333.48 | +7.73 | 25.12 | no | undecided |
| nor3_1 A->Y fall | 115.70 | 126.53 | +9.36 | 148.60 | 139.49 | -6.13 | 15.49 | no | undecided |
| nor3_1 B->Y rise | 1098.80 | 903.25 | -17.80 | 1201.42 | 1302.53 | +8.42 | 26.21 | no | undecided |
| nor3_1 B->Y fall | 114.57 | 124.85 | +8.98 | 141.97 | 142.02 | +0.03 | 8.94 | yes | hd |
| nor3_1 C->Y rise | 1026.78 | 834.14 | -18.76 | 1099.11 | 1189.47 | +8.22 | 26.98 | no | undecided |
| nor3_1 C->Y fall | 110.91 | 119.47 | +7.72 | 139.98 | 139.29 | -0.50 | 8.22 | no | undecided |
| a21oi_1 A1->Y rise | 704.51 | 587.17 | -16.66 | 793.65 | 811.13 | +2.20 | 18.86 | no | undecided |
| a21oi_1 A1->Y fall | 159.72 | 178.15 | +11.53 | 210.76 | 212.26 | +0.71 | 10.82 | yes | hd |
| a21oi_1 A2->Y rise | 754.39 | 625.34 | -17.11 | 813.22 | 837.41 | +2.97 | 20.08 | no | undecided |
| a21oi_1 A2->Y fall | 163.96 | 183.26 | +11.78 | 221.27 | 221.29 | +0.01 | 11.77 | yes | hd |
| a21oi_1 B1->Y rise | 716.33 | 589.82 | -17.66 | 754.36 | 778.50 | +3.20 | 20.86 | no | undecided |
| a21oi_1 B1->Y fall | 109.67 | 117.97 | +7.57 | 135.11 | 134.61 | -0.37 | 7.93 | no | undecided |
| o21ai_1 A1->Y rise | 753.07 | 623.73 | -17.18 | 794.64 | 843.32 | +6.13 | 23.30 | no | undecided |
| o21ai_1 A1->Y fall | 164.67 | 183.78 | +11.61 | 236.56 | 232.67 | -1.65 | 13.25 | no | undecided |
| o21ai_1 A2->Y rise | 721.84 | 593.61 | -17.76 | 764.89 | 810.40 | +5.95 | 23.71 | no | undecided |
| o21ai_1 A2->Y fall | 158.17 | 174.20 | +10.13 | 211.92 | 207.07 | -2.29 | 12.42 | no | undecided |
| o21ai_1 B1->Y rise | 444.71 | 423.26 | -4.82 | 461.19 | 567.30 | +23.01 | 27.83 | no | undecided |
| o21ai_1 B1->Y fall | 157.49 | 175.24 | +11.27 | 221.70 | 217.59 | -1.85 | 13.12 | no | undecided |

### ff_100C_1v95

| arc | hd (ps) | hdll (ps) | ours (%) | hd kit (ps) | hdll kit (ps) | kits (%) | band (points) | same sign | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---|---|
| inv_1 A->Y rise | 105.78 | 100.43 | -5.06 | 80.62 | 90.56 | +12.33 | 17.38 | no | undecided |
| inv_1 A->Y fall | 61.43 | 65.71 | +6.96 | 60.07 | 60.56 | +0.81 | 6.15 | yes | hd |
| inv_4 A->Y rise | 52.49 | 54.63 | +4.08 | 50.49 | 59.69 | +18.22 | 14.13 | yes | undecided |
| inv_4 A->Y fall | 26.95 | 30.55 | +13.36 | 24.57 | 24.63 | +0.27 | 13.09 | yes | hd |
| nand2_2 A->Y rise | 74.93 | 74.64 | -0.39 | 67.02 | 77.12 | +15.07 | 15.46 | no | undecided |
| nand2_2 A->Y fall | 57.31 | 61.94 | +8.08 | 52.99 | 54.77 | +3.36 | 4.71 | yes | hd |
| nand2_2 B->Y rise | 82.48 | 81.02 | -1.78 | 74.48 | 84.94 | +14.05 | 15.82 | no | undecided |
| nand2_2 B->Y fall | 55.23 | 60.28 | +9.14 | 55.01 | 56.84 | +3.32 | 5.81 | yes | hd |
| nor3_1 A->Y rise | 240.55 | 261.19 | +8.58 | 200.85 | 248.57 | +23.76 | 15.18 | yes | undecided |
| nor3_1 A->Y fall | 71.19 | 76.50 | +7.46 | 71.30 | 68.35 | -4.14 | 11.61 | no | undecided |
| nor3_1 B->Y rise | 231.21 | 250.50 | +8.34 | 194.79 | 238.97 | +22.68 | 14.34 | yes | undecided |
| nor3_1 B->Y fall | 68.98 | 74.26 | +7.65 | 66.64 | 67.94 | +1.95 | 5.70 | yes | hd |
| nor3_1 C->Y rise | 210.73 | 225.48 | +7.00 | 177.42 | 213.74 | +20.47 | 13.48 | yes | undecided |
| nor3_1 C->Y fall | 64.25 | 68.80 | +7.08 | 62.91 | 63.76 | +1.36 | 5.72 | yes | hd |
| a21oi_1 A1->Y rise | 169.38 | 173.58 | +2.48 | 151.34 | 178.52 | +17.96 | 15.49 | yes | undecided |
| a21oi_1 A1->Y fall | 91.91 | 98.74 | +7.43 | 84.44 | 85.05 | +0.73 | 6.70 | yes | hd |
| a21oi_1 A2->Y rise | 181.51 | 185.52 | +2.21 | 163.97 | 192.42 | +17.35 | 15.14 | yes | undecided |
| a21oi_1 A2->Y fall | 89.36 | 96.95 | +8.49 | 86.11 | 86.41 | +0.35 | 8.14 | yes | hd |
| a21oi_1 B1->Y rise | 170.70 | 175.66 | +2.91 | 115.18 | 176.14 | +52.93 | 50.02 | yes | undecided |
| a21oi_1 B1->Y fall | 63.74 | 68.05 | +6.77 | 59.26 | 61.69 | +4.10 | 2.67 | yes | hd |
| o21ai_1 A1->Y rise | 180.71 | 184.61 | +2.16 | 147.24 | 176.76 | +20.04 | 17.89 | yes | undecided |
| o21ai_1 A1->Y fall | 89.36 | 96.98 | +8.53 | 89.66 | 89.52 | -0.15 | 8.68 | no | undecided |
| o21ai_1 A2->Y rise | 172.11 | 177.38 | +3.06 | 144.35 | 171.81 | +19.02 | 15.96 | yes | undecided |
| o21ai_1 A2->Y fall | 82.94 | 89.26 | +7.61 | 78.20 | 77.93 | -0.35 | 7.96 | no | undecided |
| o21ai_1 B1->Y rise | 127.01 | 128.38 | +1.08 | 110.36 | 132.95 | +20.47 | 19.39 | yes | undecided |
| o21ai_1 B1->Y fall | 90.48 | 97.04 | +7.25 | 67.05 | 88.53 | +32.04 | 24.79 | yes | undecided |

## Largest margins

hd faster:

| corner | arc | hd (ps) | hdll (ps) | margin (%) | band (points) | verdict |
|---|---|---:|---:|---:|---:|---|
| ff_n40C_1v95 | inv_4 A->Y fall | 24.04 | 27.94 | +16.22 | 13.09 | hd |
| ff_027C_1v95 | inv_4 A->Y fall | 25.17 | 29.07 | +15.47 | 13.09 | hd |
| ff_100C_1v95 | inv_4 A->Y fall | 26.95 | 30.55 | +13.36 | 13.09 | hd |
| ff_125C_1v95 | inv_4 A->Y fall | 27.65 | 31.11 | +12.52 | 13.09 | undecided |
| ss_n40C_1v44 | a21oi_1 A2->Y fall | 163.96 | 183.26 | +11.78 | 11.77 | hd |

hdll faster:

| corner | arc | hd (ps) | hdll (ps) | margin (%) | band (points) | verdict |
|---|---|---:|---:|---:|---:|---|
| ss_n40C_1v44 | nor3_1 C->Y rise | 1026.78 | 834.14 | -18.76 | 26.98 | undecided |
| ss_n40C_1v44 | nor3_1 B->Y rise | 1098.80 | 903.25 | -17.80 | 26.21 | undecided |
| ss_n40C_1v44 | o21ai_1 A2->Y rise | 721.84 | 593.61 | -17.76 | 23.71 | undecided |
| ss_n40C_1v44 | a21oi_1 B1->Y rise | 716.33 | 589.82 | -17.66 | 20.86 | undecided |
| ss_n40C_1v44 | nor3_1 A->Y rise | 1126.83 | 930.85 | -17.39 | 25.12 | undecided |

## Worst and best corner of each arc

The worst corner has the largest delay of the corners above, the best the smallest.

| arc | hd worst | hd best | hdll worst | hdll best |
|---|---|---|---|---|
| inv_1 A->Y rise | ss_n40C_1v44, 316.7 ps | ff_100C_1v95, 105.8 ps | ss_n40C_1v44, 273.2 ps | ff_125C_1v95, 100.0 ps |
| inv_1 A->Y fall | ss_n40C_1v44, 108.0 ps | ff_n40C_1v95, 55.6 ps | ss_n40C_1v44, 115.9 ps | ff_n40C_1v95, 59.7 ps |
| inv_4 A->Y rise | ss_n40C_1v44, 146.7 ps | ff_125C_1v95, 51.7 ps | ss_n40C_1v44, 132.0 ps | ff_125C_1v95, 53.6 ps |
| inv_4 A->Y fall | ss_n40C_1v44, 68.7 ps | ff_n40C_1v95, 24.0 ps | ss_n40C_1v44, 73.8 ps | ff_n40C_1v95, 27.9 ps |
| nand2_2 A->Y rise | ss_n40C_1v44, 211.0 ps | ff_125C_1v95, 74.4 ps | ss_n40C_1v44, 185.5 ps | ff_125C_1v95, 73.9 ps |
| nand2_2 A->Y fall | ss_n40C_1v44, 107.7 ps | ff_n40C_1v95, 49.5 ps | ss_n40C_1v44, 117.1 ps | ff_n40C_1v95, 53.8 ps |
| nand2_2 B->Y rise | ss_n40C_1v44, 232.5 ps | ff_125C_1v95, 82.1 ps | ss_n40C_1v44, 202.3 ps | ff_125C_1v95, 80.3 ps |
| nand2_2 B->Y fall | ss_n40C_1v44, 112.0 ps | ff_n40C_1v95, 49.9 ps | ss_n40C_1v44, 122.4 ps | ff_n40C_1v95, 54.4 ps |
| nor3_1 A->Y rise | ss_n40C_1v44, 1126.8 ps | ff_125C_1v95, 237.7 ps | ss_n40C_1v44, 930.9 ps | ff_n40C_1v95, 243.8 ps |
| nor3_1 A->Y fall | ss_n40C_1v44, 115.7 ps | ff_n40C_1v95, 63.7 ps | ss_n40C_1v44, 126.5 ps | ff_n40C_1v95, 69.3 ps |
| nor3_1 B->Y rise | ss_n40C_1v44, 1098.8 ps | ff_125C_1v95, 228.1 ps | ss_n40C_1v44, 903.2 ps | ff_n40C_1v95, 235.8 ps |
| nor3_1 B->Y fall | ss_n40C_1v44, 114.6 ps | ff_n40C_1v95, 61.9 ps | ss_n40C_1v44, 124.9 ps | ff_n40C_1v95, 67.1 ps |
| nor3_1 C->Y rise | ss_n40C_1v44, 1026.8 ps | ff_125C_1v95, 208.2 ps | ss_n40C_1v44, 834.1 ps | ff_n40C_1v95, 215.0 ps |
| nor3_1 C->Y fall | ss_n40C_1v44, 110.9 ps | ff_n40C_1v95, 58.1 ps | ss_n40C_1v44, 119.5 ps | ff_n40C_1v95, 62.3 ps |
| a21oi_1 A1->Y rise | ss_n40C_1v44, 704.5 ps | ff_125C_1v95, 168.1 ps | ss_n40C_1v44, 587.2 ps | ff_n40C_1v95, 166.4 ps |
| a21oi_1 A1->Y fall | ss_125C_1v60, 162.7 ps | ff_n40C_1v95, 78.5 ps | ss_125C_1v60, 178.5 ps | ff_n40C_1v95, 84.4 ps |
| a21oi_1 A2->Y rise | ss_n40C_1v44, 754.4 ps | ff_125C_1v95, 180.1 ps | ss_n40C_1v44, 625.3 ps | ff_n40C_1v95, 177.6 ps |
| a21oi_1 A2->Y fall | ss_125C_1v60, 165.4 ps | ff_n40C_1v95, 77.0 ps | ss_n40C_1v44, 183.3 ps | ff_n40C_1v95, 83.7 ps |
| a21oi_1 B1->Y rise | ss_n40C_1v44, 716.3 ps | ff_125C_1v95, 169.4 ps | ss_n40C_1v44, 589.8 ps | ff_n40C_1v95, 168.9 ps |
| a21oi_1 B1->Y fall | ss_n40C_1v44, 109.7 ps | ff_n40C_1v95, 57.4 ps | ss_n40C_1v44, 118.0 ps | ff_n40C_1v95, 61.5 ps |
| o21ai_1 A1->Y rise | ss_n40C_1v44, 753.1 ps | ff_125C_1v95, 179.3 ps | ss_n40C_1v44, 623.7 ps | ff_n40C_1v95, 176.9 ps |
| o21ai_1 A1->Y fall | ss_125C_1v60, 165.6 ps | ff_n40C_1v95, 77.1 ps | ss_n40C_1v44, 183.8 ps | ff_n40C_1v95, 83.7 ps |
| o21ai_1 A2->Y rise | ss_n40C_1v44, 721.8 ps | ff_125C_1v95, 170.7 ps | ss_n40C_1v44, 593.6 ps | ff_n40C_1v95, 170.6 ps |
| o21ai_1 A2->Y fall | ss_n40C_1v44, 158.2 ps | ff_n40C_1v95, 72.6 ps | ss_n40C_1v44, 174.2 ps | ff_n40C_1v95, 77.8 ps |
| o21ai_1 B1->Y rise | ss_n40C_1v44, 444.7 ps | ff_125C_1v95, 126.9 ps | ss_n40C_1v44, 423.3 ps | ff_125C_1v95, 127.6 ps |
| o21ai_1 B1->Y fall | ss_125C_1v60, 159.6 ps | ff_n40C_1v95, 77.5 ps | ss_n40C_1v44, 175.2 ps | ff_n40C_1v95, 83.2 ps |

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

## Second sources

The solver's margin is held to ngspice on the plain netlists of both twins at one arc and two corners, in `make check` (reports/compare_check.md). The kits' delays are read by the same bilinear lookup that a test works by hand from the four surrounding entries of one arc in each kit.
