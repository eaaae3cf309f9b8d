# Timed paths against ngspice: hdll at ff_100C_1v95

Made by `skreff verify --paths --lib hdll --corner ff_100C_1v95` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hdll/ff_100C_1v95.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the mean of the charge over the pin's own rising and falling edge (a ramp at the kit's 0.6507 ns index slew, four times the pin's slow-swing capacitance on the cell's output); the last columns are OpenSTA with the slow-swing capacitance on both edges instead, for comparison.

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | slow swing, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 317.38 | 319.47 | -0.65 | 0.07 | -0.54 |
| path_a | fall | 4 | 274.37 | 275.80 | -0.52 | 0.05 | -0.35 |
| path_b | rise | 5 | 211.42 | 216.13 | -2.18 | 0.22 | -0.70 |
| path_b | fall | 5 | 321.94 | 318.21 | +1.17 | 0.12 | +1.94 |
| path_c | rise | 6 | 345.81 | 344.58 | +0.36 | 0.04 | +0.72 |
| path_c | fall | 6 | 275.52 | 281.46 | -2.11 | 0.21 | -1.68 |
| path_d | rise | 7 | 326.61 | 327.54 | -0.29 | 0.03 | +0.75 |
| path_d | fall | 7 | 274.21 | 276.83 | -0.94 | 0.09 | +0.25 |
| short_inv_1_fo4 | rise | 2 | 100.39 | 99.09 | +1.31 | 0.13 | +1.60 |
| short_inv_1_fo4 | fall | 2 | 100.46 | 95.06 | +5.68 | 0.57 | +5.90 |
| short_inv_1_inv4 | rise | 2 | 100.39 | 97.73 | +2.72 | 0.27 | +3.01 |
| short_inv_1_inv4 | fall | 2 | 100.46 | 95.04 | +5.71 | 0.57 | +5.93 |
| short_inv_1_mixed | rise | 2 | 129.34 | 128.63 | +0.55 | 0.05 | +0.82 |
| short_inv_1_mixed | fall | 2 | 116.43 | 110.45 | +5.42 | 0.54 | +5.64 |
| short_nor3_1_fo4 | rise | 2 | 228.86 | 248.28 | -7.82 | 0.78 | -6.80 |
| short_nor3_1_fo4 | fall | 2 | 100.38 | 97.26 | +3.20 | 0.32 | +6.04 |
| short_nor3_1_inv4 | rise | 2 | 228.86 | 238.26 | -3.95 | 0.39 | -2.88 |
| short_nor3_1_inv4 | fall | 2 | 100.38 | 97.23 | +3.24 | 0.32 | +6.07 |
| short_o21ai_1_fo4 | rise | 2 | 124.84 | 128.41 | -2.78 | 0.28 | -2.44 |
| short_o21ai_1_fo4 | fall | 2 | 126.27 | 117.13 | +7.81 | 0.78 | +8.13 |
| short_o21ai_1_inv4 | rise | 2 | 124.84 | 125.33 | -0.39 | 0.04 | -0.04 |
| short_o21ai_1_inv4 | fall | 2 | 126.27 | 117.05 | +7.88 | 0.79 | +8.20 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | slow swing ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 43.64 | 38.71 | +12.73 | 43.76 | +13.04 |
| path_a | rise | u2 | nand2_2 | A-Y | 50.15 | 48.40 | +3.62 | 50.29 | +3.91 |
| path_a | rise | u3 | inv_4 | A-Y | 58.82 | 64.48 | -8.78 | 58.93 | -8.61 |
| path_a | rise | u4 | nor3_1 | A-Y | 164.76 | 167.88 | -1.86 | 164.79 | -1.84 |
| path_a | fall | u1 | inv_1 | A-Y | 71.42 | 68.56 | +4.16 | 71.57 | +4.38 |
| path_a | fall | u2 | nand2_2 | A-Y | 49.70 | 45.47 | +9.29 | 49.84 | +9.60 |
| path_a | fall | u3 | inv_4 | A-Y | 93.93 | 99.44 | -5.54 | 94.08 | -5.39 |
| path_a | fall | u4 | nor3_1 | A-Y | 59.33 | 62.32 | -4.80 | 59.35 | -4.77 |
| path_b | rise | u1 | nand2_2 | B-Y | 33.77 | 31.79 | +6.21 | 34.01 | +6.97 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 66.75 | 67.18 | -0.63 | 67.50 | +0.48 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 48.74 | 49.57 | -1.68 | 49.00 | -1.15 |
| path_b | rise | u4 | inv_1 | A-Y | 31.82 | 32.42 | -1.86 | 33.23 | +2.49 |
| path_b | rise | u5 | nor3_1 | C-Y | 30.34 | 35.17 | -13.73 | 30.89 | -12.16 |
| path_b | fall | u1 | nand2_2 | B-Y | 54.50 | 53.93 | +1.06 | 54.73 | +1.49 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 40.98 | 38.93 | +5.26 | 41.35 | +6.21 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 81.44 | 81.64 | -0.24 | 81.67 | +0.04 |
| path_b | fall | u4 | inv_1 | A-Y | 26.46 | 25.24 | +4.85 | 27.87 | +10.44 |
| path_b | fall | u5 | nor3_1 | C-Y | 118.57 | 118.48 | +0.08 | 118.77 | +0.25 |
| path_c | rise | u1 | inv_1 | A-Y | 54.56 | 48.94 | +11.48 | 54.68 | +11.72 |
| path_c | rise | u2 | inv_1 | A-Y | 35.08 | 34.27 | +2.35 | 35.21 | +2.73 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 36.44 | 36.54 | -0.27 | 36.77 | +0.63 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 149.99 | 155.97 | -3.83 | 150.52 | -3.49 |
| path_c | rise | u5 | inv_4 | A-Y | 20.65 | 17.54 | +17.74 | 20.71 | +18.08 |
| path_c | rise | u6 | nand2_2 | A-Y | 49.10 | 51.31 | -4.31 | 49.15 | -4.21 |
| path_c | fall | u1 | inv_1 | A-Y | 85.51 | 85.26 | +0.29 | 85.67 | +0.48 |
| path_c | fall | u2 | inv_1 | A-Y | 24.93 | 24.35 | +2.39 | 25.04 | +2.84 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 39.36 | 38.29 | +2.81 | 39.85 | +4.09 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 54.02 | 56.45 | -4.31 | 54.35 | -3.73 |
| path_c | fall | u5 | inv_4 | A-Y | 30.39 | 32.84 | -7.46 | 30.50 | -7.12 |
| path_c | fall | u6 | nand2_2 | A-Y | 41.31 | 44.27 | -6.70 | 41.33 | -6.65 |
| path_d | rise | u1 | inv_4 | A-Y | 20.73 | 18.65 | +11.15 | 20.78 | +11.42 |
| path_d | rise | u2 | nand2_2 | A-Y | 30.50 | 29.19 | +4.48 | 30.67 | +5.06 |
| path_d | rise | u3 | nand2_2 | B-Y | 25.15 | 25.53 | -1.49 | 25.63 | +0.39 |
| path_d | rise | u4 | nor3_1 | B-Y | 97.85 | 99.92 | -2.07 | 98.98 | -0.94 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 55.24 | 55.90 | -1.18 | 56.34 | +0.79 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 71.93 | 72.08 | -0.21 | 72.36 | +0.38 |
| path_d | rise | u7 | inv_1 | A-Y | 25.22 | 26.27 | -3.99 | 25.24 | -3.91 |
| path_d | fall | u1 | inv_4 | A-Y | 41.75 | 40.29 | +3.61 | 41.83 | +3.81 |
| path_d | fall | u2 | nand2_2 | A-Y | 30.39 | 28.51 | +6.58 | 30.55 | +7.14 |
| path_d | fall | u3 | nand2_2 | B-Y | 29.64 | 32.03 | -7.46 | 30.15 | -5.87 |
| path_d | fall | u4 | nor3_1 | B-Y | 25.97 | 27.57 | -5.82 | 26.35 | -4.44 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 75.84 | 75.73 | +0.15 | 77.53 | +2.38 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 42.11 | 41.34 | +1.86 | 42.47 | +2.73 |
| path_d | fall | u7 | inv_1 | A-Y | 28.50 | 31.34 | -9.07 | 28.65 | -8.59 |
| short_inv_1_fo4 | rise | u1 | inv_1 | A-Y | 29.81 | 26.79 | +11.27 | 29.87 | +11.50 |
| short_inv_1_fo4 | rise | u2 | inv_1 | A-Y | 70.58 | 72.30 | -2.38 | 70.80 | -2.07 |
| short_inv_1_fo4 | fall | u1 | inv_1 | A-Y | 53.64 | 52.15 | +2.86 | 53.72 | +3.01 |
| short_inv_1_fo4 | fall | u2 | inv_1 | A-Y | 46.82 | 42.92 | +9.10 | 46.95 | +9.40 |
| short_inv_1_inv4 | rise | u1 | inv_1 | A-Y | 29.81 | 26.79 | +11.28 | 29.87 | +11.50 |
| short_inv_1_inv4 | rise | u2 | inv_1 | A-Y | 70.58 | 70.94 | -0.51 | 70.80 | -0.20 |
| short_inv_1_inv4 | fall | u1 | inv_1 | A-Y | 53.64 | 52.15 | +2.86 | 53.72 | +3.02 |
| short_inv_1_inv4 | fall | u2 | inv_1 | A-Y | 46.82 | 42.89 | +9.17 | 46.95 | +9.47 |
| short_inv_1_mixed | rise | u1 | inv_1 | A-Y | 29.81 | 26.82 | +11.16 | 29.87 | +11.38 |
| short_inv_1_mixed | rise | u2 | inv_1 | A-Y | 99.53 | 101.81 | -2.24 | 99.82 | -1.96 |
| short_inv_1_mixed | fall | u1 | inv_1 | A-Y | 53.64 | 52.24 | +2.69 | 53.72 | +2.84 |
| short_inv_1_mixed | fall | u2 | inv_1 | A-Y | 62.78 | 58.21 | +7.85 | 62.96 | +8.16 |
| short_nor3_1_fo4 | rise | u1 | inv_1 | A-Y | 28.24 | 26.05 | +8.39 | 29.87 | +14.65 |
| short_nor3_1_fo4 | rise | u2 | nor3_1 | C-Y | 200.62 | 222.23 | -9.72 | 201.52 | -9.32 |
| short_nor3_1_fo4 | fall | u1 | inv_1 | A-Y | 51.61 | 51.08 | +1.04 | 53.72 | +5.17 |
| short_nor3_1_fo4 | fall | u2 | nor3_1 | C-Y | 48.77 | 46.19 | +5.59 | 49.42 | +7.00 |
| short_nor3_1_inv4 | rise | u1 | inv_1 | A-Y | 28.24 | 26.05 | +8.39 | 29.87 | +14.65 |
| short_nor3_1_inv4 | rise | u2 | nor3_1 | C-Y | 200.62 | 212.21 | -5.46 | 201.52 | -5.04 |
| short_nor3_1_inv4 | fall | u1 | inv_1 | A-Y | 51.61 | 51.08 | +1.04 | 53.72 | +5.18 |
| short_nor3_1_inv4 | fall | u2 | nor3_1 | C-Y | 48.77 | 46.16 | +5.66 | 49.42 | +7.07 |
| short_o21ai_1_fo4 | rise | u1 | inv_1 | A-Y | 26.74 | 24.39 | +9.63 | 26.86 | +10.12 |
| short_o21ai_1_fo4 | rise | u2 | o21ai_1 | B1-Y | 98.09 | 104.02 | -5.70 | 98.42 | -5.38 |
| short_o21ai_1_fo4 | fall | u1 | inv_1 | A-Y | 49.65 | 47.47 | +4.59 | 49.80 | +4.91 |
| short_o21ai_1_fo4 | fall | u2 | o21ai_1 | B1-Y | 76.62 | 69.66 | +10.00 | 76.85 | +10.33 |
| short_o21ai_1_inv4 | rise | u1 | inv_1 | A-Y | 26.74 | 24.39 | +9.63 | 26.86 | +10.12 |
| short_o21ai_1_inv4 | rise | u2 | o21ai_1 | B1-Y | 98.09 | 100.94 | -2.83 | 98.42 | -2.50 |
| short_o21ai_1_inv4 | fall | u1 | inv_1 | A-Y | 49.65 | 47.47 | +4.59 | 49.80 | +4.91 |
| short_o21ai_1_inv4 | fall | u2 | o21ai_1 | B1-Y | 76.62 | 69.58 | +10.11 | 76.85 | +10.44 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 22 |
| paths missing 10% | 0 |
| paths missing the 3% target | 9 |
| worst path error, % | 7.88 |
| worst stage error, % | 17.74 |
| median stage error, % | 4.59 |
| worst stage error with the slow swing, % | 18.08 |
| median stage error with the slow swing, % | 4.97 |
| worst path error with the slow swing, % | 8.20 |
| OpenSTA wall time, s (both runs) | 0.4 |
| ngspice wall time, s (one model load included) | 91.5 |
