# Timed paths against ngspice: hd at ss_n40C_1v44

Made by `skreff verify --paths --lib hd --corner ss_n40C_1v44` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hd/ss_n40C_1v44.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the pins' slow-swing capacitance; the last columns are OpenSTA with the edge rule's values instead (the charge over the pin's own edge at the middle kit slew and middle initial load), which are not written because they fail this gate (signoff/pending).

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | edge rule, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 1056.61 | 1077.61 | -1.95 | 0.19 | -2.71 |
| path_a | fall | 4 | 856.06 | 866.58 | -1.21 | 0.12 | -4.57 |
| path_b | rise | 5 | 583.98 | 597.20 | -2.21 | 0.22 | -5.08 |
| path_b | fall | 5 | 1172.40 | 1157.76 | +1.26 | 0.13 | -0.88 |
| path_c | rise | 6 | 1136.92 | 1120.71 | +1.45 | 0.14 | -1.64 |
| path_c | fall | 6 | 701.20 | 729.86 | -3.93 | 0.39 | -9.27 |
| path_d | rise | 7 | 1112.12 | 1092.29 | +1.82 | 0.18 | -1.41 |
| path_d | fall | 7 | 811.86 | 816.04 | -0.51 | 0.05 | -3.66 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | edge rule ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 75.58 | 71.68 | +5.45 | 71.83 | +0.21 |
| path_a | rise | u2 | nand2_2 | A-Y | 138.87 | 132.65 | +4.69 | 135.92 | +2.46 |
| path_a | rise | u3 | inv_4 | A-Y | 140.03 | 147.33 | -4.95 | 138.79 | -5.80 |
| path_a | rise | u4 | nor3_1 | A-Y | 702.13 | 725.95 | -3.28 | 701.83 | -3.32 |
| path_a | fall | u1 | inv_1 | A-Y | 172.01 | 161.58 | +6.45 | 160.62 | -0.60 |
| path_a | fall | u2 | nand2_2 | A-Y | 107.77 | 100.52 | +7.21 | 95.45 | -5.05 |
| path_a | fall | u3 | inv_4 | A-Y | 355.41 | 373.17 | -4.76 | 350.35 | -6.12 |
| path_a | fall | u4 | nor3_1 | A-Y | 220.88 | 231.30 | -4.50 | 220.56 | -4.64 |
| path_b | rise | u1 | nand2_2 | B-Y | 73.77 | 72.33 | +1.99 | 72.46 | +0.18 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 223.06 | 224.83 | -0.79 | 217.72 | -3.16 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 122.54 | 122.39 | +0.12 | 116.91 | -4.48 |
| path_b | rise | u4 | inv_1 | A-Y | 93.09 | 99.81 | -6.74 | 89.37 | -10.46 |
| path_b | rise | u5 | nor3_1 | C-Y | 71.52 | 77.84 | -8.12 | 70.44 | -9.51 |
| path_b | fall | u1 | nand2_2 | B-Y | 137.92 | 135.55 | +1.75 | 134.98 | -0.42 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 67.97 | 65.48 | +3.81 | 64.34 | -1.74 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 281.77 | 281.59 | +0.06 | 272.90 | -3.09 |
| path_b | fall | u4 | inv_1 | A-Y | 101.73 | 89.67 | +13.45 | 93.60 | +4.39 |
| path_b | fall | u5 | nor3_1 | C-Y | 583.01 | 585.48 | -0.42 | 581.72 | -0.64 |
| path_c | rise | u1 | inv_1 | A-Y | 85.21 | 79.86 | +6.70 | 80.66 | +1.00 |
| path_c | rise | u2 | inv_1 | A-Y | 88.42 | 90.68 | -2.49 | 81.71 | -9.89 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 66.03 | 67.22 | -1.76 | 60.27 | -10.33 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 536.20 | 495.90 | +8.13 | 527.95 | +6.46 |
| path_c | rise | u5 | inv_4 | A-Y | 168.23 | 173.45 | -3.01 | 160.99 | -7.18 |
| path_c | rise | u6 | nand2_2 | A-Y | 192.83 | 213.61 | -9.73 | 190.72 | -10.72 |
| path_c | fall | u1 | inv_1 | A-Y | 213.02 | 190.09 | +12.06 | 203.34 | +6.97 |
| path_c | fall | u2 | inv_1 | A-Y | 88.24 | 103.56 | -14.79 | 80.90 | -21.88 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 128.49 | 126.69 | +1.42 | 123.36 | -2.63 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 106.48 | 108.88 | -2.20 | 98.80 | -9.26 |
| path_c | fall | u5 | inv_4 | A-Y | 84.01 | 110.89 | -24.24 | 76.65 | -30.88 |
| path_c | fall | u6 | nand2_2 | A-Y | 80.96 | 89.74 | -9.79 | 79.17 | -11.78 |
| path_d | rise | u1 | inv_4 | A-Y | 54.99 | 53.14 | +3.49 | 53.20 | +0.12 |
| path_d | rise | u2 | nand2_2 | A-Y | 87.73 | 84.61 | +3.68 | 84.90 | +0.34 |
| path_d | rise | u3 | nand2_2 | B-Y | 64.51 | 66.90 | -3.57 | 61.63 | -7.88 |
| path_d | rise | u4 | nor3_1 | B-Y | 367.92 | 363.07 | +1.33 | 360.48 | -0.71 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 170.41 | 170.80 | -0.23 | 162.76 | -4.71 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 262.43 | 257.81 | +1.79 | 252.73 | -1.97 |
| path_d | rise | u7 | inv_1 | A-Y | 104.14 | 95.95 | +8.54 | 101.22 | +5.49 |
| path_d | fall | u1 | inv_4 | A-Y | 109.75 | 106.59 | +2.97 | 106.80 | +0.20 |
| path_d | fall | u2 | nand2_2 | A-Y | 51.93 | 52.69 | -1.45 | 48.03 | -8.85 |
| path_d | fall | u3 | nand2_2 | B-Y | 94.74 | 103.83 | -8.76 | 91.86 | -11.53 |
| path_d | fall | u4 | nor3_1 | B-Y | 54.75 | 53.27 | +2.78 | 52.90 | -0.70 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 273.83 | 271.41 | +0.89 | 268.02 | -1.25 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 128.48 | 118.27 | +8.63 | 122.35 | +3.45 |
| path_d | fall | u7 | inv_1 | A-Y | 98.37 | 109.98 | -10.55 | 96.19 | -12.54 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 8 |
| paths missing 10% | 0 |
| paths missing the 3% target | 1 |
| worst path error, % | 3.93 |
| worst stage error, % | 24.24 |
| median stage error, % | 3.74 |
| worst stage error with the edge rule, % | 30.88 |
| median stage error with the edge rule, % | 4.56 |
| worst path error with the edge rule, % | 9.27 |
| OpenSTA wall time, s (both runs) | 0.2 |
| ngspice wall time, s (one model load included) | 31.7 |
