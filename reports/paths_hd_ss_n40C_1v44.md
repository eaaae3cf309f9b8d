# Timed paths against ngspice: hd at ss_n40C_1v44

Made by `skreff verify --paths --lib hd --corner ss_n40C_1v44` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hd/ss_n40C_1v44.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the mean of the charge over the pin's own rising and falling edge (a ramp at the kit's 0.6507 ns index slew, four times the pin's slow-swing capacitance on the cell's output); the last columns are OpenSTA with the slow-swing capacitance on both edges instead, for comparison.

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | slow swing, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 1045.10 | 1077.61 | -3.02 | 0.30 | -1.95 |
| path_a | fall | 4 | 842.37 | 866.58 | -2.79 | 0.28 | -1.21 |
| path_b | rise | 5 | 566.70 | 597.20 | -5.11 | 0.51 | -2.21 |
| path_b | fall | 5 | 1157.37 | 1157.76 | -0.03 | 0.00 | +1.26 |
| path_c | rise | 6 | 1093.28 | 1120.71 | -2.45 | 0.24 | +1.45 |
| path_c | fall | 6 | 672.11 | 729.86 | -7.91 | 0.79 | -3.93 |
| path_d | rise | 7 | 1085.33 | 1092.29 | -0.64 | 0.06 | +1.82 |
| path_d | fall | 7 | 790.46 | 816.04 | -3.13 | 0.31 | -0.51 |
| short_inv_1_fo4 | rise | 2 | 259.48 | 237.20 | +9.39 | 0.94 | +14.25 |
| short_inv_1_fo4 | fall | 2 | 203.59 | 201.99 | +0.79 | 0.08 | +4.08 |
| short_inv_1_inv4 | rise | 2 | 259.48 | 241.93 | +7.26 | 0.73 | +12.02 |
| short_inv_1_inv4 | fall | 2 | 203.59 | 202.37 | +0.60 | 0.06 | +3.88 |
| short_inv_1_mixed | rise | 2 | 364.69 | 341.84 | +6.68 | 0.67 | +10.84 |
| short_inv_1_mixed | fall | 2 | 226.61 | 225.91 | +0.31 | 0.03 | +3.51 |
| short_nor3_1_fo4 | rise | 2 | 786.86 | 733.37 | +7.29 | 0.73 | +12.74 |
| short_nor3_1_fo4 | fall | 2 | 203.53 | 205.22 | -0.83 | 0.08 | +3.86 |
| short_nor3_1_inv4 | rise | 2 | 786.86 | 743.73 | +5.80 | 0.58 | +11.17 |
| short_nor3_1_inv4 | fall | 2 | 203.53 | 205.59 | -1.00 | 0.10 | +3.67 |
| short_o21ai_1_fo4 | rise | 2 | 350.80 | 322.06 | +8.92 | 0.89 | +14.05 |
| short_o21ai_1_fo4 | fall | 2 | 231.52 | 225.02 | +2.89 | 0.29 | +6.43 |
| short_o21ai_1_inv4 | rise | 2 | 350.80 | 328.41 | +6.82 | 0.68 | +11.84 |
| short_o21ai_1_inv4 | fall | 2 | 231.52 | 225.54 | +2.65 | 0.27 | +6.19 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | slow swing ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 74.04 | 71.68 | +3.30 | 75.58 | +5.45 |
| path_a | rise | u2 | nand2_2 | A-Y | 132.99 | 132.65 | +0.25 | 138.87 | +4.69 |
| path_a | rise | u3 | inv_4 | A-Y | 136.35 | 147.33 | -7.45 | 140.03 | -4.95 |
| path_a | rise | u4 | nor3_1 | A-Y | 701.73 | 725.95 | -3.34 | 702.13 | -3.28 |
| path_a | fall | u1 | inv_1 | A-Y | 166.55 | 161.58 | +3.07 | 172.01 | +6.45 |
| path_a | fall | u2 | nand2_2 | A-Y | 102.35 | 100.52 | +1.82 | 107.77 | +7.21 |
| path_a | fall | u3 | inv_4 | A-Y | 352.87 | 373.17 | -5.44 | 355.41 | -4.76 |
| path_a | fall | u4 | nor3_1 | A-Y | 220.60 | 231.30 | -4.62 | 220.88 | -4.50 |
| path_b | rise | u1 | nand2_2 | B-Y | 73.17 | 72.33 | +1.16 | 73.77 | +1.99 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 218.27 | 224.83 | -2.92 | 223.06 | -0.79 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 119.04 | 122.39 | -2.74 | 122.54 | +0.12 |
| path_b | rise | u4 | inv_1 | A-Y | 87.67 | 99.81 | -12.17 | 93.09 | -6.74 |
| path_b | rise | u5 | nor3_1 | C-Y | 68.55 | 77.84 | -11.93 | 71.52 | -8.12 |
| path_b | fall | u1 | nand2_2 | B-Y | 136.59 | 135.55 | +0.77 | 137.92 | +1.75 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 66.35 | 65.48 | +1.33 | 67.97 | +3.81 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 275.14 | 281.59 | -2.29 | 281.77 | +0.06 |
| path_b | fall | u4 | inv_1 | A-Y | 97.00 | 89.67 | +8.18 | 101.73 | +13.45 |
| path_b | fall | u5 | nor3_1 | C-Y | 582.29 | 585.48 | -0.55 | 583.01 | -0.42 |
| path_c | rise | u1 | inv_1 | A-Y | 83.50 | 79.86 | +4.56 | 85.21 | +6.70 |
| path_c | rise | u2 | inv_1 | A-Y | 84.85 | 90.68 | -6.43 | 88.42 | -2.49 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 63.06 | 67.22 | -6.18 | 66.03 | -1.76 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 511.44 | 495.90 | +3.13 | 536.20 | +8.13 |
| path_c | rise | u5 | inv_4 | A-Y | 160.09 | 173.45 | -7.70 | 168.23 | -3.01 |
| path_c | rise | u6 | nand2_2 | A-Y | 190.34 | 213.61 | -10.89 | 192.83 | -9.73 |
| path_c | fall | u1 | inv_1 | A-Y | 205.29 | 190.09 | +7.99 | 213.02 | +12.06 |
| path_c | fall | u2 | inv_1 | A-Y | 83.58 | 103.56 | -19.29 | 88.24 | -14.79 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 121.96 | 126.69 | -3.73 | 128.49 | +1.42 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 100.70 | 108.88 | -7.51 | 106.48 | -2.20 |
| path_c | fall | u5 | inv_4 | A-Y | 80.49 | 110.89 | -27.42 | 84.01 | -24.24 |
| path_c | fall | u6 | nand2_2 | A-Y | 80.10 | 89.74 | -10.75 | 80.96 | -9.79 |
| path_d | rise | u1 | inv_4 | A-Y | 54.25 | 53.14 | +2.09 | 54.99 | +3.49 |
| path_d | rise | u2 | nand2_2 | A-Y | 85.30 | 84.61 | +0.81 | 87.73 | +3.68 |
| path_d | rise | u3 | nand2_2 | B-Y | 62.58 | 66.90 | -6.46 | 64.51 | -3.57 |
| path_d | rise | u4 | nor3_1 | B-Y | 360.82 | 363.07 | -0.62 | 367.92 | +1.33 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 165.36 | 170.80 | -3.19 | 170.41 | -0.23 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 255.20 | 257.81 | -1.01 | 262.43 | +1.79 |
| path_d | rise | u7 | inv_1 | A-Y | 101.81 | 95.95 | +6.11 | 104.14 | +8.54 |
| path_d | fall | u1 | inv_4 | A-Y | 108.34 | 106.59 | +1.64 | 109.75 | +2.97 |
| path_d | fall | u2 | nand2_2 | A-Y | 50.24 | 52.69 | -4.65 | 51.93 | -1.45 |
| path_d | fall | u3 | nand2_2 | B-Y | 92.49 | 103.83 | -10.92 | 94.74 | -8.76 |
| path_d | fall | u4 | nor3_1 | B-Y | 53.25 | 53.27 | -0.04 | 54.75 | +2.78 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 265.60 | 271.41 | -2.14 | 273.83 | +0.89 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 123.40 | 118.27 | +4.34 | 128.48 | +8.63 |
| path_d | fall | u7 | inv_1 | A-Y | 97.14 | 109.98 | -11.67 | 98.37 | -10.55 |
| short_inv_1_fo4 | rise | u1 | inv_1 | A-Y | 62.39 | 60.93 | +2.40 | 63.27 | +3.84 |
| short_inv_1_fo4 | rise | u2 | inv_1 | A-Y | 197.09 | 176.27 | +11.81 | 207.73 | +17.85 |
| short_inv_1_fo4 | fall | u1 | inv_1 | A-Y | 128.08 | 126.00 | +1.65 | 130.69 | +3.73 |
| short_inv_1_fo4 | fall | u2 | inv_1 | A-Y | 75.52 | 75.99 | -0.62 | 79.54 | +4.67 |
| short_inv_1_inv4 | rise | u1 | inv_1 | A-Y | 62.39 | 60.93 | +2.40 | 63.27 | +3.84 |
| short_inv_1_inv4 | rise | u2 | inv_1 | A-Y | 197.09 | 181.00 | +8.89 | 207.73 | +14.77 |
| short_inv_1_inv4 | fall | u1 | inv_1 | A-Y | 128.08 | 126.00 | +1.65 | 130.69 | +3.73 |
| short_inv_1_inv4 | fall | u2 | inv_1 | A-Y | 75.52 | 76.37 | -1.12 | 79.54 | +4.15 |
| short_inv_1_mixed | rise | u1 | inv_1 | A-Y | 62.39 | 60.99 | +2.29 | 63.27 | +3.73 |
| short_inv_1_mixed | rise | u2 | inv_1 | A-Y | 302.30 | 280.85 | +7.64 | 315.63 | +12.38 |
| short_inv_1_mixed | fall | u1 | inv_1 | A-Y | 128.08 | 126.27 | +1.43 | 130.69 | +3.50 |
| short_inv_1_mixed | fall | u2 | inv_1 | A-Y | 98.54 | 99.64 | -1.11 | 103.16 | +3.53 |
| short_nor3_1_fo4 | rise | u1 | inv_1 | A-Y | 61.70 | 60.89 | +1.33 | 63.27 | +3.90 |
| short_nor3_1_fo4 | rise | u2 | nor3_1 | C-Y | 725.16 | 672.48 | +7.83 | 763.57 | +13.55 |
| short_nor3_1_fo4 | fall | u1 | inv_1 | A-Y | 126.31 | 125.69 | +0.49 | 130.69 | +3.98 |
| short_nor3_1_fo4 | fall | u2 | nor3_1 | C-Y | 77.23 | 79.53 | -2.90 | 82.44 | +3.65 |
| short_nor3_1_inv4 | rise | u1 | inv_1 | A-Y | 61.70 | 60.89 | +1.32 | 63.27 | +3.90 |
| short_nor3_1_inv4 | rise | u2 | nor3_1 | C-Y | 725.16 | 682.84 | +6.20 | 763.57 | +11.82 |
| short_nor3_1_inv4 | fall | u1 | inv_1 | A-Y | 126.31 | 125.69 | +0.49 | 130.69 | +3.98 |
| short_nor3_1_inv4 | fall | u2 | nor3_1 | C-Y | 77.23 | 79.90 | -3.34 | 82.44 | +3.18 |
| short_o21ai_1_fo4 | rise | u1 | inv_1 | A-Y | 60.05 | 59.14 | +1.55 | 60.99 | +3.14 |
| short_o21ai_1_fo4 | rise | u2 | o21ai_1 | B1-Y | 290.75 | 262.93 | +10.58 | 306.32 | +16.50 |
| short_o21ai_1_fo4 | fall | u1 | inv_1 | A-Y | 122.09 | 119.07 | +2.53 | 124.50 | +4.56 |
| short_o21ai_1_fo4 | fall | u2 | o21ai_1 | B1-Y | 109.42 | 105.95 | +3.27 | 115.00 | +8.54 |
| short_o21ai_1_inv4 | rise | u1 | inv_1 | A-Y | 60.05 | 59.14 | +1.55 | 60.99 | +3.14 |
| short_o21ai_1_inv4 | rise | u2 | o21ai_1 | B1-Y | 290.75 | 269.28 | +7.97 | 306.32 | +13.76 |
| short_o21ai_1_inv4 | fall | u1 | inv_1 | A-Y | 122.09 | 119.07 | +2.53 | 124.50 | +4.56 |
| short_o21ai_1_inv4 | fall | u2 | o21ai_1 | B1-Y | 109.42 | 106.47 | +2.77 | 115.00 | +8.01 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 22 |
| paths missing 10% | 0 |
| paths missing the 3% target | 11 |
| worst path error, % | 9.39 |
| worst stage error, % | 27.42 |
| median stage error, % | 3.10 |
| worst stage error with the slow swing, % | 24.24 |
| median stage error with the slow swing, % | 3.94 |
| worst path error with the slow swing, % | 14.25 |
| OpenSTA wall time, s (both runs) | 0.4 |
| ngspice wall time, s (one model load included) | 125.8 |
