# Timed paths against ngspice: hd at ff_100C_1v95

Made by `skreff verify --paths --lib hd --corner ff_100C_1v95` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hd/ff_100C_1v95.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the mean of the charge over the pin's own rising and falling edge (a ramp at the kit's 0.6507 ns index slew, four times the pin's slow-swing capacitance on the cell's output); the last columns are OpenSTA with the slow-swing capacitance on both edges instead, for comparison.

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | slow swing, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 295.53 | 295.02 | +0.17 | 0.02 | +0.20 |
| path_a | fall | 4 | 276.37 | 273.03 | +1.22 | 0.12 | +1.27 |
| path_b | rise | 5 | 193.12 | 194.30 | -0.61 | 0.06 | +0.11 |
| path_b | fall | 5 | 298.31 | 292.78 | +1.89 | 0.19 | +2.20 |
| path_c | rise | 6 | 321.29 | 317.40 | +1.23 | 0.12 | +1.28 |
| path_c | fall | 6 | 256.00 | 259.13 | -1.21 | 0.12 | -1.14 |
| path_d | rise | 7 | 291.34 | 288.76 | +0.89 | 0.09 | +1.33 |
| path_d | fall | 7 | 257.44 | 256.33 | +0.43 | 0.04 | +0.87 |
| short_inv_1_fo4 | rise | 2 | 100.30 | 100.09 | +0.21 | 0.02 | +0.26 |
| short_inv_1_fo4 | fall | 2 | 91.85 | 86.59 | +6.07 | 0.61 | +6.11 |
| short_inv_1_inv4 | rise | 2 | 100.30 | 98.06 | +2.29 | 0.23 | +2.34 |
| short_inv_1_inv4 | fall | 2 | 91.85 | 86.54 | +6.13 | 0.61 | +6.17 |
| short_inv_1_mixed | rise | 2 | 134.40 | 134.58 | -0.13 | 0.01 | -0.08 |
| short_inv_1_mixed | fall | 2 | 106.36 | 100.86 | +5.45 | 0.54 | +5.50 |
| short_nor3_1_fo4 | rise | 2 | 199.40 | 211.23 | -5.60 | 0.56 | -5.18 |
| short_nor3_1_fo4 | fall | 2 | 92.85 | 88.66 | +4.72 | 0.47 | +6.16 |
| short_nor3_1_inv4 | rise | 2 | 199.40 | 204.45 | -2.47 | 0.25 | -2.04 |
| short_nor3_1_inv4 | fall | 2 | 92.85 | 88.61 | +4.78 | 0.48 | +6.21 |
| short_o21ai_1_fo4 | rise | 2 | 116.09 | 119.47 | -2.83 | 0.28 | -2.77 |
| short_o21ai_1_fo4 | fall | 2 | 113.33 | 105.16 | +7.77 | 0.78 | +7.82 |
| short_o21ai_1_inv4 | rise | 2 | 116.09 | 116.01 | +0.07 | 0.01 | +0.13 |
| short_o21ai_1_inv4 | fall | 2 | 113.33 | 105.06 | +7.87 | 0.79 | +7.93 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | slow swing ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 37.67 | 33.67 | +11.89 | 37.69 | +11.95 |
| path_a | rise | u2 | nand2_2 | A-Y | 51.23 | 48.53 | +5.55 | 51.25 | +5.60 |
| path_a | rise | u3 | inv_4 | A-Y | 56.01 | 59.84 | -6.40 | 56.04 | -6.35 |
| path_a | rise | u4 | nor3_1 | A-Y | 150.62 | 152.98 | -1.54 | 150.63 | -1.54 |
| path_a | fall | u1 | inv_1 | A-Y | 68.40 | 65.08 | +5.10 | 68.44 | +5.16 |
| path_a | fall | u2 | nand2_2 | A-Y | 45.25 | 40.55 | +11.60 | 45.27 | +11.65 |
| path_a | fall | u3 | inv_4 | A-Y | 106.30 | 109.66 | -3.06 | 106.36 | -3.01 |
| path_a | fall | u4 | nor3_1 | A-Y | 56.41 | 57.75 | -2.31 | 56.42 | -2.30 |
| path_b | rise | u1 | nand2_2 | B-Y | 28.76 | 27.07 | +6.23 | 28.82 | +6.45 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 62.57 | 62.48 | +0.14 | 62.91 | +0.69 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 41.61 | 41.66 | -0.13 | 41.71 | +0.11 |
| path_b | rise | u4 | inv_1 | A-Y | 31.35 | 30.92 | +1.39 | 32.01 | +3.52 |
| path_b | rise | u5 | nor3_1 | C-Y | 28.83 | 32.16 | -10.37 | 29.05 | -9.68 |
| path_b | fall | u1 | nand2_2 | B-Y | 51.54 | 50.65 | +1.77 | 51.62 | +1.92 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 36.94 | 34.25 | +7.86 | 37.09 | +8.30 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 76.14 | 76.25 | -0.14 | 76.19 | -0.07 |
| path_b | fall | u4 | inv_1 | A-Y | 22.53 | 20.68 | +8.95 | 23.10 | +11.71 |
| path_b | fall | u5 | nor3_1 | C-Y | 111.17 | 110.96 | +0.19 | 111.20 | +0.22 |
| path_c | rise | u1 | inv_1 | A-Y | 47.95 | 43.41 | +10.46 | 47.97 | +10.50 |
| path_c | rise | u2 | inv_1 | A-Y | 33.92 | 32.15 | +5.52 | 33.94 | +5.58 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 32.49 | 31.71 | +2.47 | 32.53 | +2.59 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 138.49 | 142.33 | -2.70 | 138.57 | -2.64 |
| path_c | rise | u5 | inv_4 | A-Y | 14.92 | 12.43 | +20.06 | 14.93 | +20.14 |
| path_c | rise | u6 | nand2_2 | A-Y | 53.52 | 55.38 | -3.35 | 53.53 | -3.34 |
| path_c | fall | u1 | inv_1 | A-Y | 84.01 | 84.47 | -0.54 | 84.04 | -0.51 |
| path_c | fall | u2 | inv_1 | A-Y | 21.38 | 20.31 | +5.27 | 21.39 | +5.32 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 37.86 | 36.09 | +4.90 | 37.93 | +5.09 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 47.06 | 48.98 | -3.92 | 47.11 | -3.82 |
| path_c | fall | u5 | inv_4 | A-Y | 27.28 | 28.85 | -5.46 | 27.30 | -5.39 |
| path_c | fall | u6 | nand2_2 | A-Y | 38.41 | 40.43 | -4.99 | 38.42 | -4.96 |
| path_d | rise | u1 | inv_4 | A-Y | 16.42 | 14.95 | +9.87 | 16.43 | +9.93 |
| path_d | rise | u2 | nand2_2 | A-Y | 31.69 | 30.13 | +5.19 | 31.81 | +5.58 |
| path_d | rise | u3 | nand2_2 | B-Y | 22.78 | 22.73 | +0.22 | 22.98 | +1.10 |
| path_d | rise | u4 | nor3_1 | B-Y | 85.67 | 86.68 | -1.17 | 86.19 | -0.57 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 46.55 | 45.78 | +1.67 | 46.87 | +2.37 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 66.39 | 66.05 | +0.51 | 66.50 | +0.68 |
| path_d | rise | u7 | inv_1 | A-Y | 21.82 | 22.44 | -2.75 | 21.82 | -2.75 |
| path_d | fall | u1 | inv_4 | A-Y | 37.55 | 36.16 | +3.83 | 37.56 | +3.86 |
| path_d | fall | u2 | nand2_2 | A-Y | 27.34 | 25.45 | +7.41 | 27.43 | +7.76 |
| path_d | fall | u3 | nand2_2 | B-Y | 31.14 | 32.38 | -3.82 | 31.40 | -3.02 |
| path_d | fall | u4 | nor3_1 | B-Y | 23.55 | 24.11 | -2.31 | 23.72 | -1.61 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 72.80 | 71.86 | +1.31 | 73.31 | +2.02 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 35.82 | 34.99 | +2.38 | 35.88 | +2.56 |
| path_d | fall | u7 | inv_1 | A-Y | 29.25 | 31.38 | -6.80 | 29.28 | -6.71 |
| short_inv_1_fo4 | rise | u1 | inv_1 | A-Y | 24.87 | 22.47 | +10.66 | 24.88 | +10.70 |
| short_inv_1_fo4 | rise | u2 | inv_1 | A-Y | 75.43 | 77.62 | -2.82 | 75.48 | -2.75 |
| short_inv_1_fo4 | fall | u1 | inv_1 | A-Y | 49.51 | 47.79 | +3.60 | 49.53 | +3.64 |
| short_inv_1_fo4 | fall | u2 | inv_1 | A-Y | 42.34 | 38.80 | +9.12 | 42.36 | +9.17 |
| short_inv_1_inv4 | rise | u1 | inv_1 | A-Y | 24.87 | 22.47 | +10.66 | 24.88 | +10.71 |
| short_inv_1_inv4 | rise | u2 | inv_1 | A-Y | 75.43 | 75.59 | -0.21 | 75.48 | -0.14 |
| short_inv_1_inv4 | fall | u1 | inv_1 | A-Y | 49.51 | 47.79 | +3.60 | 49.53 | +3.64 |
| short_inv_1_inv4 | fall | u2 | inv_1 | A-Y | 42.34 | 38.75 | +9.25 | 42.36 | +9.30 |
| short_inv_1_mixed | rise | u1 | inv_1 | A-Y | 24.87 | 22.49 | +10.58 | 24.88 | +10.63 |
| short_inv_1_mixed | rise | u2 | inv_1 | A-Y | 109.53 | 112.09 | -2.28 | 109.59 | -2.23 |
| short_inv_1_mixed | fall | u1 | inv_1 | A-Y | 49.51 | 47.78 | +3.61 | 49.53 | +3.65 |
| short_inv_1_mixed | fall | u2 | inv_1 | A-Y | 56.85 | 53.08 | +7.10 | 56.88 | +7.16 |
| short_nor3_1_fo4 | rise | u1 | inv_1 | A-Y | 24.19 | 21.72 | +11.38 | 24.88 | +14.56 |
| short_nor3_1_fo4 | rise | u2 | nor3_1 | C-Y | 175.21 | 189.51 | -7.55 | 175.40 | -7.45 |
| short_nor3_1_fo4 | fall | u1 | inv_1 | A-Y | 48.54 | 46.92 | +3.45 | 49.53 | +5.56 |
| short_nor3_1_fo4 | fall | u2 | nor3_1 | C-Y | 44.31 | 41.74 | +6.15 | 44.60 | +6.84 |
| short_nor3_1_inv4 | rise | u1 | inv_1 | A-Y | 24.19 | 21.72 | +11.38 | 24.88 | +14.56 |
| short_nor3_1_inv4 | rise | u2 | nor3_1 | C-Y | 175.21 | 182.73 | -4.12 | 175.40 | -4.01 |
| short_nor3_1_inv4 | fall | u1 | inv_1 | A-Y | 48.54 | 46.92 | +3.46 | 49.53 | +5.57 |
| short_nor3_1_inv4 | fall | u2 | nor3_1 | C-Y | 44.31 | 41.70 | +6.27 | 44.60 | +6.97 |
| short_o21ai_1_fo4 | rise | u1 | inv_1 | A-Y | 22.36 | 20.40 | +9.59 | 22.38 | +9.69 |
| short_o21ai_1_fo4 | rise | u2 | o21ai_1 | B1-Y | 93.73 | 99.07 | -5.39 | 93.78 | -5.34 |
| short_o21ai_1_fo4 | fall | u1 | inv_1 | A-Y | 45.92 | 43.18 | +6.36 | 45.94 | +6.40 |
| short_o21ai_1_fo4 | fall | u2 | o21ai_1 | B1-Y | 67.41 | 61.99 | +8.75 | 67.44 | +8.80 |
| short_o21ai_1_inv4 | rise | u1 | inv_1 | A-Y | 22.36 | 20.40 | +9.60 | 22.38 | +9.70 |
| short_o21ai_1_inv4 | rise | u2 | o21ai_1 | B1-Y | 93.73 | 95.61 | -1.96 | 93.78 | -1.91 |
| short_o21ai_1_inv4 | fall | u1 | inv_1 | A-Y | 45.92 | 43.18 | +6.36 | 45.94 | +6.40 |
| short_o21ai_1_inv4 | fall | u2 | o21ai_1 | B1-Y | 67.41 | 61.88 | +8.93 | 67.44 | +8.98 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 22 |
| paths missing 10% | 0 |
| paths missing the 3% target | 8 |
| worst path error, % | 7.87 |
| worst stage error, % | 20.06 |
| median stage error, % | 5.05 |
| worst stage error with the slow swing, % | 20.14 |
| median stage error with the slow swing, % | 5.33 |
| worst path error with the slow swing, % | 7.93 |
| OpenSTA wall time, s (both runs) | 0.2 |
| ngspice wall time, s (one model load included) | 157.8 |
