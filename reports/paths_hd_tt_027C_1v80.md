# Timed paths against ngspice: hd at tt_027C_1v80

Made by `skreff verify --paths --lib hd --corner tt_027C_1v80` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hd/tt_027C_1v80.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the mean of the charge over the pin's own rising and falling edge (a ramp at the kit's 0.6507 ns index slew, four times the pin's slow-swing capacitance on the cell's output); the last columns are OpenSTA with the slow-swing capacitance on both edges instead, for comparison.

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | slow swing, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 388.55 | 391.77 | -0.82 | 0.08 | -0.74 |
| path_a | fall | 4 | 336.72 | 338.88 | -0.64 | 0.06 | -0.52 |
| path_b | rise | 5 | 241.16 | 248.87 | -3.10 | 0.31 | -1.60 |
| path_b | fall | 5 | 401.82 | 397.20 | +1.16 | 0.12 | +1.77 |
| path_c | rise | 6 | 409.67 | 407.09 | +0.63 | 0.06 | +0.88 |
| path_c | fall | 6 | 313.53 | 322.24 | -2.70 | 0.27 | -2.35 |
| path_d | rise | 7 | 387.65 | 387.61 | +0.01 | 0.00 | +0.97 |
| path_d | fall | 7 | 325.70 | 330.18 | -1.36 | 0.14 | -0.21 |
| short_inv_1_fo4 | rise | 2 | 118.76 | 114.80 | +3.45 | 0.35 | +3.64 |
| short_inv_1_fo4 | fall | 2 | 114.39 | 107.89 | +6.02 | 0.60 | +6.16 |
| short_inv_1_inv4 | rise | 2 | 118.76 | 113.71 | +4.44 | 0.44 | +4.63 |
| short_inv_1_inv4 | fall | 2 | 114.39 | 107.94 | +5.97 | 0.60 | +6.11 |
| short_inv_1_mixed | rise | 2 | 156.23 | 153.19 | +1.99 | 0.20 | +2.17 |
| short_inv_1_mixed | fall | 2 | 130.73 | 123.61 | +5.76 | 0.58 | +5.91 |
| short_nor3_1_fo4 | rise | 2 | 271.54 | 294.03 | -7.65 | 0.76 | -6.85 |
| short_nor3_1_fo4 | fall | 2 | 114.17 | 110.23 | +3.58 | 0.36 | +5.98 |
| short_nor3_1_inv4 | rise | 2 | 271.54 | 278.11 | -2.36 | 0.24 | -1.52 |
| short_nor3_1_inv4 | fall | 2 | 114.17 | 110.27 | +3.53 | 0.35 | +5.94 |
| short_o21ai_1_fo4 | rise | 2 | 147.98 | 147.25 | +0.50 | 0.05 | +0.74 |
| short_o21ai_1_fo4 | fall | 2 | 138.05 | 127.54 | +8.24 | 0.82 | +8.47 |
| short_o21ai_1_inv4 | rise | 2 | 147.98 | 144.89 | +2.13 | 0.21 | +2.38 |
| short_o21ai_1_inv4 | fall | 2 | 138.05 | 127.57 | +8.21 | 0.82 | +8.44 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | slow swing ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 48.88 | 43.85 | +11.47 | 48.96 | +11.65 |
| path_a | rise | u2 | nand2_2 | A-Y | 58.76 | 57.37 | +2.41 | 58.87 | +2.61 |
| path_a | rise | u3 | inv_4 | A-Y | 67.07 | 71.84 | -6.64 | 67.17 | -6.50 |
| path_a | rise | u4 | nor3_1 | A-Y | 213.83 | 218.70 | -2.23 | 213.85 | -2.22 |
| path_a | fall | u1 | inv_1 | A-Y | 85.55 | 82.90 | +3.20 | 85.66 | +3.33 |
| path_a | fall | u2 | nand2_2 | A-Y | 51.14 | 45.71 | +11.88 | 51.24 | +12.10 |
| path_a | fall | u3 | inv_4 | A-Y | 123.98 | 131.01 | -5.37 | 124.14 | -5.25 |
| path_a | fall | u4 | nor3_1 | A-Y | 76.05 | 79.25 | -4.04 | 76.09 | -3.99 |
| path_b | rise | u1 | nand2_2 | B-Y | 41.18 | 39.42 | +4.46 | 41.40 | +5.02 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 78.45 | 80.07 | -2.03 | 79.38 | -0.87 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 51.58 | 51.97 | -0.74 | 51.92 | -0.09 |
| path_b | rise | u4 | inv_1 | A-Y | 36.23 | 38.81 | -6.64 | 37.76 | -2.69 |
| path_b | rise | u5 | nor3_1 | C-Y | 33.72 | 38.61 | -12.66 | 34.44 | -10.79 |
| path_b | fall | u1 | nand2_2 | B-Y | 70.88 | 70.52 | +0.51 | 71.11 | +0.83 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 39.99 | 36.91 | +8.34 | 40.37 | +9.37 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 98.28 | 99.09 | -0.81 | 98.52 | -0.57 |
| path_b | fall | u4 | inv_1 | A-Y | 31.54 | 29.30 | +7.66 | 32.93 | +12.40 |
| path_b | fall | u5 | nor3_1 | C-Y | 161.12 | 161.38 | -0.16 | 161.30 | -0.05 |
| path_c | rise | u1 | inv_1 | A-Y | 59.32 | 53.28 | +11.33 | 59.39 | +11.46 |
| path_c | rise | u2 | inv_1 | A-Y | 40.99 | 40.52 | +1.16 | 41.11 | +1.46 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 35.65 | 35.93 | -0.77 | 35.93 | +0.01 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 178.28 | 181.14 | -1.58 | 178.72 | -1.34 |
| path_c | rise | u5 | inv_4 | A-Y | 30.24 | 27.73 | +9.04 | 30.29 | +9.22 |
| path_c | rise | u6 | nand2_2 | A-Y | 65.19 | 68.49 | -4.82 | 65.22 | -4.77 |
| path_c | fall | u1 | inv_1 | A-Y | 101.06 | 98.61 | +2.48 | 101.18 | +2.60 |
| path_c | fall | u2 | inv_1 | A-Y | 29.55 | 31.20 | -5.28 | 29.66 | -4.93 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 46.35 | 45.79 | +1.22 | 46.82 | +2.25 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 55.59 | 56.79 | -2.12 | 55.89 | -1.59 |
| path_c | fall | u5 | inv_4 | A-Y | 36.53 | 42.01 | -13.05 | 36.64 | -12.79 |
| path_c | fall | u6 | nand2_2 | A-Y | 44.47 | 47.84 | -7.04 | 44.48 | -7.02 |
| path_d | rise | u1 | inv_4 | A-Y | 26.59 | 24.21 | +9.83 | 26.63 | +10.00 |
| path_d | rise | u2 | nand2_2 | A-Y | 36.44 | 35.19 | +3.56 | 36.63 | +4.10 |
| path_d | rise | u3 | nand2_2 | B-Y | 27.64 | 28.66 | -3.55 | 28.09 | -1.98 |
| path_d | rise | u4 | nor3_1 | B-Y | 115.30 | 117.66 | -2.01 | 116.72 | -0.80 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 61.24 | 61.23 | +0.02 | 62.41 | +1.93 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 87.96 | 88.46 | -0.57 | 88.39 | -0.08 |
| path_d | rise | u7 | inv_1 | A-Y | 32.48 | 32.21 | +0.84 | 32.50 | +0.90 |
| path_d | fall | u1 | inv_4 | A-Y | 55.85 | 54.44 | +2.59 | 55.90 | +2.69 |
| path_d | fall | u2 | nand2_2 | A-Y | 31.13 | 29.01 | +7.32 | 31.27 | +7.80 |
| path_d | fall | u3 | nand2_2 | B-Y | 36.81 | 40.43 | -8.96 | 37.38 | -7.55 |
| path_d | fall | u4 | nor3_1 | B-Y | 26.78 | 27.70 | -3.30 | 27.23 | -1.68 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 91.80 | 92.90 | -1.19 | 93.68 | +0.83 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 47.45 | 45.48 | +4.33 | 48.01 | +5.56 |
| path_d | fall | u7 | inv_1 | A-Y | 35.87 | 40.22 | -10.82 | 36.02 | -10.44 |
| short_inv_1_fo4 | rise | u1 | inv_1 | A-Y | 35.52 | 32.40 | +9.61 | 35.56 | +9.74 |
| short_inv_1_fo4 | rise | u2 | inv_1 | A-Y | 83.24 | 82.39 | +1.03 | 83.42 | +1.24 |
| short_inv_1_fo4 | fall | u1 | inv_1 | A-Y | 67.69 | 66.47 | +1.83 | 67.75 | +1.92 |
| short_inv_1_fo4 | fall | u2 | inv_1 | A-Y | 46.70 | 41.42 | +12.75 | 46.79 | +12.97 |
| short_inv_1_inv4 | rise | u1 | inv_1 | A-Y | 35.52 | 32.40 | +9.61 | 35.56 | +9.74 |
| short_inv_1_inv4 | rise | u2 | inv_1 | A-Y | 83.24 | 81.31 | +2.38 | 83.42 | +2.60 |
| short_inv_1_inv4 | fall | u1 | inv_1 | A-Y | 67.69 | 66.47 | +1.83 | 67.75 | +1.92 |
| short_inv_1_inv4 | fall | u2 | inv_1 | A-Y | 46.70 | 41.47 | +12.61 | 46.79 | +12.83 |
| short_inv_1_mixed | rise | u1 | inv_1 | A-Y | 35.52 | 32.45 | +9.45 | 35.56 | +9.58 |
| short_inv_1_mixed | rise | u2 | inv_1 | A-Y | 120.71 | 120.74 | -0.02 | 120.95 | +0.18 |
| short_inv_1_mixed | fall | u1 | inv_1 | A-Y | 67.69 | 66.64 | +1.57 | 67.75 | +1.66 |
| short_inv_1_mixed | fall | u2 | inv_1 | A-Y | 63.04 | 56.96 | +10.66 | 63.16 | +10.88 |
| short_nor3_1_fo4 | rise | u1 | inv_1 | A-Y | 34.02 | 32.08 | +6.06 | 35.56 | +10.86 |
| short_nor3_1_fo4 | rise | u2 | nor3_1 | C-Y | 237.52 | 261.95 | -9.33 | 238.31 | -9.02 |
| short_nor3_1_fo4 | fall | u1 | inv_1 | A-Y | 65.70 | 65.65 | +0.07 | 67.75 | +3.19 |
| short_nor3_1_fo4 | fall | u2 | nor3_1 | C-Y | 48.47 | 44.57 | +8.74 | 49.07 | +10.09 |
| short_nor3_1_inv4 | rise | u1 | inv_1 | A-Y | 34.02 | 32.08 | +6.06 | 35.56 | +10.86 |
| short_nor3_1_inv4 | rise | u2 | nor3_1 | C-Y | 237.52 | 246.03 | -3.46 | 238.31 | -3.14 |
| short_nor3_1_inv4 | fall | u1 | inv_1 | A-Y | 65.70 | 65.65 | +0.07 | 67.75 | +3.19 |
| short_nor3_1_inv4 | fall | u2 | nor3_1 | C-Y | 48.47 | 44.62 | +8.62 | 49.07 | +9.97 |
| short_o21ai_1_fo4 | rise | u1 | inv_1 | A-Y | 32.87 | 30.49 | +7.80 | 32.97 | +8.13 |
| short_o21ai_1_fo4 | rise | u2 | o21ai_1 | B1-Y | 115.11 | 116.76 | -1.41 | 115.37 | -1.19 |
| short_o21ai_1_fo4 | fall | u1 | inv_1 | A-Y | 64.17 | 62.21 | +3.15 | 64.31 | +3.37 |
| short_o21ai_1_fo4 | fall | u2 | o21ai_1 | B1-Y | 73.87 | 65.33 | +13.07 | 74.03 | +13.32 |
| short_o21ai_1_inv4 | rise | u1 | inv_1 | A-Y | 32.87 | 30.49 | +7.80 | 32.97 | +8.13 |
| short_o21ai_1_inv4 | rise | u2 | o21ai_1 | B1-Y | 115.11 | 114.40 | +0.62 | 115.37 | +0.85 |
| short_o21ai_1_inv4 | fall | u1 | inv_1 | A-Y | 64.17 | 62.21 | +3.15 | 64.31 | +3.37 |
| short_o21ai_1_inv4 | fall | u2 | o21ai_1 | B1-Y | 73.87 | 65.36 | +13.02 | 74.03 | +13.26 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 22 |
| paths missing 10% | 0 |
| paths missing the 3% target | 11 |
| worst path error, % | 8.24 |
| worst stage error, % | 13.07 |
| median stage error, % | 3.80 |
| worst stage error with the slow swing, % | 13.32 |
| median stage error with the slow swing, % | 3.68 |
| worst path error with the slow swing, % | 8.47 |
| OpenSTA wall time, s (both runs) | 0.2 |
| ngspice wall time, s (one model load included) | 67.0 |
