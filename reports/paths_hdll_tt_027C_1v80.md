# Timed paths against ngspice: hdll at tt_027C_1v80

Made by `skreff verify --paths --lib hdll --corner tt_027C_1v80` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hdll/tt_027C_1v80.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the mean of the charge over the pin's own rising and falling edge (a ramp at the kit's 0.6507 ns index slew, four times the pin's slow-swing capacitance on the cell's output); the last columns are OpenSTA with the slow-swing capacitance on both edges instead, for comparison.

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | slow swing, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 403.96 | 410.17 | -1.51 | 0.15 | -1.19 |
| path_a | fall | 4 | 344.78 | 351.43 | -1.89 | 0.19 | -1.44 |
| path_b | rise | 5 | 262.20 | 273.52 | -4.14 | 0.41 | -2.12 |
| path_b | fall | 5 | 414.29 | 411.52 | +0.67 | 0.07 | +1.67 |
| path_c | rise | 6 | 437.93 | 440.60 | -0.60 | 0.06 | +0.45 |
| path_c | fall | 6 | 336.34 | 350.63 | -4.08 | 0.41 | -2.84 |
| path_d | rise | 7 | 419.19 | 424.42 | -1.23 | 0.12 | +0.34 |
| path_d | fall | 7 | 342.14 | 351.24 | -2.59 | 0.26 | -0.69 |
| short_inv_1_fo4 | rise | 2 | 125.80 | 121.87 | +3.23 | 0.32 | +4.17 |
| short_inv_1_fo4 | fall | 2 | 121.15 | 114.93 | +5.41 | 0.54 | +6.11 |
| short_inv_1_inv4 | rise | 2 | 125.80 | 120.93 | +4.03 | 0.40 | +4.98 |
| short_inv_1_inv4 | fall | 2 | 121.15 | 115.00 | +5.35 | 0.54 | +6.05 |
| short_inv_1_mixed | rise | 2 | 161.89 | 158.90 | +1.88 | 0.19 | +2.79 |
| short_inv_1_mixed | fall | 2 | 139.18 | 132.09 | +5.37 | 0.54 | +6.08 |
| short_nor3_1_fo4 | rise | 2 | 289.64 | 304.14 | -4.77 | 0.48 | -3.04 |
| short_nor3_1_fo4 | fall | 2 | 120.83 | 117.49 | +2.84 | 0.28 | +6.02 |
| short_nor3_1_inv4 | rise | 2 | 289.64 | 295.22 | -1.89 | 0.19 | -0.12 |
| short_nor3_1_inv4 | fall | 2 | 120.83 | 117.55 | +2.79 | 0.28 | +5.97 |
| short_o21ai_1_fo4 | rise | 2 | 161.21 | 160.81 | +0.25 | 0.03 | +1.43 |
| short_o21ai_1_fo4 | fall | 2 | 149.40 | 138.75 | +7.68 | 0.77 | +8.72 |
| short_o21ai_1_inv4 | rise | 2 | 161.21 | 159.26 | +1.22 | 0.12 | +2.41 |
| short_o21ai_1_inv4 | fall | 2 | 149.40 | 138.79 | +7.65 | 0.76 | +8.68 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | slow swing ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 54.81 | 49.85 | +9.96 | 55.23 | +10.80 |
| path_a | rise | u2 | nand2_2 | A-Y | 59.83 | 59.76 | +0.12 | 60.40 | +1.08 |
| path_a | rise | u3 | inv_4 | A-Y | 71.54 | 77.65 | -7.87 | 71.86 | -7.46 |
| path_a | rise | u4 | nor3_1 | A-Y | 217.78 | 222.92 | -2.30 | 217.83 | -2.28 |
| path_a | fall | u1 | inv_1 | A-Y | 86.76 | 85.11 | +1.93 | 87.30 | +2.57 |
| path_a | fall | u2 | nand2_2 | A-Y | 56.88 | 52.06 | +9.26 | 57.45 | +10.36 |
| path_a | fall | u3 | inv_4 | A-Y | 120.11 | 128.69 | -6.67 | 120.50 | -6.36 |
| path_a | fall | u4 | nor3_1 | A-Y | 81.04 | 85.57 | -5.29 | 81.11 | -5.21 |
| path_b | rise | u1 | nand2_2 | B-Y | 46.58 | 44.71 | +4.19 | 47.01 | +5.15 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 81.97 | 84.41 | -2.89 | 83.39 | -1.21 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 59.37 | 60.70 | -2.19 | 60.06 | -1.05 |
| path_b | rise | u4 | inv_1 | A-Y | 38.21 | 41.36 | -7.62 | 40.25 | -2.68 |
| path_b | rise | u5 | nor3_1 | C-Y | 36.08 | 42.34 | -14.78 | 37.01 | -12.58 |
| path_b | fall | u1 | nand2_2 | B-Y | 70.96 | 70.99 | -0.04 | 71.38 | +0.55 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 45.24 | 42.65 | +6.08 | 45.88 | +7.58 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 102.09 | 103.38 | -1.25 | 102.84 | -0.53 |
| path_b | fall | u4 | inv_1 | A-Y | 36.51 | 34.40 | +6.13 | 38.44 | +11.74 |
| path_b | fall | u5 | nor3_1 | C-Y | 159.50 | 160.10 | -0.37 | 159.83 | -0.17 |
| path_c | rise | u1 | inv_1 | A-Y | 65.97 | 59.66 | +10.58 | 66.40 | +11.30 |
| path_c | rise | u2 | inv_1 | A-Y | 41.96 | 42.61 | -1.52 | 42.49 | -0.27 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 40.33 | 41.64 | -3.15 | 41.26 | -0.91 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 186.15 | 191.18 | -2.63 | 188.33 | -1.49 |
| path_c | rise | u5 | inv_4 | A-Y | 40.08 | 38.56 | +3.93 | 40.44 | +4.87 |
| path_c | rise | u6 | nand2_2 | A-Y | 63.45 | 66.95 | -5.23 | 63.64 | -4.94 |
| path_c | fall | u1 | inv_1 | A-Y | 102.73 | 100.31 | +2.41 | 103.39 | +3.07 |
| path_c | fall | u2 | inv_1 | A-Y | 33.68 | 36.26 | -7.12 | 34.20 | -5.69 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 48.93 | 49.63 | -1.41 | 50.44 | +1.63 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 63.50 | 66.41 | -4.38 | 64.66 | -2.63 |
| path_c | fall | u5 | inv_4 | A-Y | 39.20 | 45.62 | -14.07 | 39.63 | -13.13 |
| path_c | fall | u6 | nand2_2 | A-Y | 48.30 | 52.41 | -7.84 | 48.38 | -7.69 |
| path_d | rise | u1 | inv_4 | A-Y | 31.70 | 29.20 | +8.55 | 31.89 | +9.20 |
| path_d | rise | u2 | nand2_2 | A-Y | 36.91 | 36.20 | +1.95 | 37.33 | +3.11 |
| path_d | rise | u3 | nand2_2 | B-Y | 30.60 | 31.83 | -3.87 | 31.32 | -1.61 |
| path_d | rise | u4 | nor3_1 | B-Y | 122.35 | 125.74 | -2.69 | 124.41 | -1.06 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 70.68 | 73.06 | -3.26 | 72.80 | -0.36 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 90.44 | 91.84 | -1.52 | 91.49 | -0.38 |
| path_d | rise | u7 | inv_1 | A-Y | 36.51 | 36.54 | -0.09 | 36.63 | +0.24 |
| path_d | fall | u1 | inv_4 | A-Y | 56.86 | 55.80 | +1.90 | 57.10 | +2.33 |
| path_d | fall | u2 | nand2_2 | A-Y | 34.62 | 32.66 | +6.01 | 34.98 | +7.12 |
| path_d | fall | u3 | nand2_2 | B-Y | 37.14 | 41.51 | -10.53 | 37.96 | -8.56 |
| path_d | fall | u4 | nor3_1 | B-Y | 30.02 | 31.76 | -5.48 | 30.66 | -3.46 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 94.20 | 96.31 | -2.19 | 97.31 | +1.04 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 53.31 | 52.10 | +2.31 | 54.49 | +4.58 |
| path_d | fall | u7 | inv_1 | A-Y | 36.00 | 41.10 | -12.42 | 36.31 | -11.66 |
| short_inv_1_fo4 | rise | u1 | inv_1 | A-Y | 41.20 | 37.80 | +9.01 | 41.42 | +9.59 |
| short_inv_1_fo4 | rise | u2 | inv_1 | A-Y | 84.60 | 84.07 | +0.63 | 85.53 | +1.73 |
| short_inv_1_fo4 | fall | u1 | inv_1 | A-Y | 69.15 | 68.40 | +1.10 | 69.43 | +1.51 |
| short_inv_1_fo4 | fall | u2 | inv_1 | A-Y | 52.00 | 46.53 | +11.75 | 52.52 | +12.87 |
| short_inv_1_inv4 | rise | u1 | inv_1 | A-Y | 41.20 | 37.80 | +9.01 | 41.42 | +9.59 |
| short_inv_1_inv4 | rise | u2 | inv_1 | A-Y | 84.60 | 83.13 | +1.76 | 85.53 | +2.88 |
| short_inv_1_inv4 | fall | u1 | inv_1 | A-Y | 69.15 | 68.40 | +1.10 | 69.43 | +1.51 |
| short_inv_1_inv4 | fall | u2 | inv_1 | A-Y | 52.00 | 46.60 | +11.59 | 52.52 | +12.70 |
| short_inv_1_mixed | rise | u1 | inv_1 | A-Y | 41.20 | 37.84 | +8.87 | 41.42 | +9.45 |
| short_inv_1_mixed | rise | u2 | inv_1 | A-Y | 120.69 | 121.05 | -0.30 | 121.91 | +0.71 |
| short_inv_1_mixed | fall | u1 | inv_1 | A-Y | 69.15 | 68.61 | +0.79 | 69.43 | +1.19 |
| short_inv_1_mixed | fall | u2 | inv_1 | A-Y | 70.03 | 63.48 | +10.32 | 70.69 | +11.36 |
| short_nor3_1_fo4 | rise | u1 | inv_1 | A-Y | 39.40 | 37.36 | +5.47 | 41.42 | +10.87 |
| short_nor3_1_fo4 | rise | u2 | nor3_1 | C-Y | 250.24 | 266.78 | -6.20 | 253.46 | -4.99 |
| short_nor3_1_fo4 | fall | u1 | inv_1 | A-Y | 66.83 | 67.34 | -0.76 | 69.43 | +3.11 |
| short_nor3_1_fo4 | fall | u2 | nor3_1 | C-Y | 54.00 | 50.15 | +7.67 | 55.14 | +9.94 |
| short_nor3_1_inv4 | rise | u1 | inv_1 | A-Y | 39.40 | 37.36 | +5.46 | 41.42 | +10.87 |
| short_nor3_1_inv4 | rise | u2 | nor3_1 | C-Y | 250.24 | 257.86 | -2.96 | 253.46 | -1.71 |
| short_nor3_1_inv4 | fall | u1 | inv_1 | A-Y | 66.83 | 67.34 | -0.75 | 69.43 | +3.11 |
| short_nor3_1_inv4 | fall | u2 | nor3_1 | C-Y | 54.00 | 50.21 | +7.54 | 55.14 | +9.81 |
| short_o21ai_1_fo4 | rise | u1 | inv_1 | A-Y | 37.84 | 35.48 | +6.65 | 38.29 | +7.92 |
| short_o21ai_1_fo4 | rise | u2 | o21ai_1 | B1-Y | 123.37 | 125.32 | -1.56 | 124.81 | -0.41 |
| short_o21ai_1_fo4 | fall | u1 | inv_1 | A-Y | 64.83 | 63.74 | +1.71 | 65.40 | +2.61 |
| short_o21ai_1_fo4 | fall | u2 | o21ai_1 | B1-Y | 84.57 | 75.01 | +12.75 | 85.44 | +13.91 |
| short_o21ai_1_inv4 | rise | u1 | inv_1 | A-Y | 37.84 | 35.48 | +6.65 | 38.29 | +7.92 |
| short_o21ai_1_inv4 | rise | u2 | o21ai_1 | B1-Y | 123.37 | 123.78 | -0.33 | 124.81 | +0.83 |
| short_o21ai_1_inv4 | fall | u1 | inv_1 | A-Y | 64.83 | 63.74 | +1.71 | 65.40 | +2.61 |
| short_o21ai_1_inv4 | fall | u2 | o21ai_1 | B1-Y | 84.57 | 75.05 | +12.69 | 85.44 | +13.84 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 22 |
| paths missing 10% | 0 |
| paths missing the 3% target | 10 |
| worst path error, % | 7.68 |
| worst stage error, % | 14.78 |
| median stage error, % | 4.06 |
| worst stage error with the slow swing, % | 13.91 |
| median stage error with the slow swing, % | 3.28 |
| worst path error with the slow swing, % | 8.72 |
| OpenSTA wall time, s (both runs) | 0.4 |
| ngspice wall time, s (one model load included) | 66.5 |
