# Timed paths against ngspice: hdll at ff_100C_1v95

Made by `skreff verify --paths --lib hdll --corner ff_100C_1v95` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hdll/ff_100C_1v95.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the pins' slow-swing capacitance; the last columns are OpenSTA with the edge rule's values instead (the charge over the pin's own edge at the middle kit slew and middle initial load), which are not written because they fail this gate (signoff/pending).

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | edge rule, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 317.75 | 319.47 | -0.54 | 0.05 | -2.01 |
| path_a | fall | 4 | 274.84 | 275.80 | -0.35 | 0.03 | -3.35 |
| path_b | rise | 5 | 214.62 | 216.13 | -0.70 | 0.07 | -3.74 |
| path_b | fall | 5 | 324.39 | 318.21 | +1.94 | 0.19 | -1.14 |
| path_c | rise | 6 | 347.04 | 344.58 | +0.72 | 0.07 | -3.19 |
| path_c | fall | 6 | 276.74 | 281.46 | -1.68 | 0.17 | -5.46 |
| path_d | rise | 7 | 330.00 | 327.54 | +0.75 | 0.07 | -3.17 |
| path_d | fall | 7 | 277.53 | 276.83 | +0.25 | 0.03 | -3.51 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | edge rule ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 43.76 | 38.71 | +13.04 | 40.41 | +4.39 |
| path_a | rise | u2 | nand2_2 | A-Y | 50.29 | 48.40 | +3.91 | 49.28 | +1.83 |
| path_a | rise | u3 | inv_4 | A-Y | 58.93 | 64.48 | -8.61 | 58.65 | -9.04 |
| path_a | rise | u4 | nor3_1 | A-Y | 164.79 | 167.88 | -1.84 | 164.72 | -1.88 |
| path_a | fall | u1 | inv_1 | A-Y | 71.57 | 68.56 | +4.38 | 68.33 | -0.34 |
| path_a | fall | u2 | nand2_2 | A-Y | 49.84 | 45.47 | +9.60 | 46.32 | +1.86 |
| path_a | fall | u3 | inv_4 | A-Y | 94.08 | 99.44 | -5.39 | 92.58 | -6.90 |
| path_a | fall | u4 | nor3_1 | A-Y | 59.35 | 62.32 | -4.77 | 59.31 | -4.83 |
| path_b | rise | u1 | nand2_2 | B-Y | 34.01 | 31.79 | +6.97 | 32.70 | +2.85 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 67.50 | 67.18 | +0.48 | 65.90 | -1.90 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 49.00 | 49.57 | -1.15 | 46.62 | -5.96 |
| path_b | rise | u4 | inv_1 | A-Y | 33.23 | 32.42 | +2.49 | 32.14 | -0.88 |
| path_b | rise | u5 | nor3_1 | C-Y | 30.89 | 35.17 | -12.16 | 30.70 | -12.70 |
| path_b | fall | u1 | nand2_2 | B-Y | 54.73 | 53.93 | +1.49 | 53.43 | -0.92 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 41.35 | 38.93 | +6.21 | 39.61 | +1.74 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 81.67 | 81.64 | +0.04 | 79.78 | -2.28 |
| path_b | fall | u4 | inv_1 | A-Y | 27.87 | 25.24 | +10.44 | 23.63 | -6.36 |
| path_b | fall | u5 | nor3_1 | C-Y | 118.77 | 118.48 | +0.25 | 118.13 | -0.29 |
| path_c | rise | u1 | inv_1 | A-Y | 54.68 | 48.94 | +11.72 | 50.17 | +2.51 |
| path_c | rise | u2 | inv_1 | A-Y | 35.21 | 34.27 | +2.73 | 33.35 | -2.69 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 36.77 | 36.54 | +0.63 | 33.73 | -7.69 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 150.52 | 155.97 | -3.49 | 149.10 | -4.40 |
| path_c | rise | u5 | inv_4 | A-Y | 20.71 | 17.54 | +18.08 | 18.66 | +6.39 |
| path_c | rise | u6 | nand2_2 | A-Y | 49.15 | 51.31 | -4.21 | 48.56 | -5.36 |
| path_c | fall | u1 | inv_1 | A-Y | 85.67 | 85.26 | +0.48 | 83.70 | -1.83 |
| path_c | fall | u2 | inv_1 | A-Y | 25.04 | 24.35 | +2.84 | 23.10 | -5.13 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 39.85 | 38.29 | +4.09 | 38.87 | +1.53 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 54.35 | 56.45 | -3.73 | 51.01 | -9.64 |
| path_c | fall | u5 | inv_4 | A-Y | 30.50 | 32.84 | -7.12 | 28.49 | -13.24 |
| path_c | fall | u6 | nand2_2 | A-Y | 41.33 | 44.27 | -6.65 | 40.92 | -7.58 |
| path_d | rise | u1 | inv_4 | A-Y | 20.78 | 18.65 | +11.42 | 19.24 | +3.16 |
| path_d | rise | u2 | nand2_2 | A-Y | 30.67 | 29.19 | +5.06 | 29.72 | +1.80 |
| path_d | rise | u3 | nand2_2 | B-Y | 25.63 | 25.53 | +0.39 | 24.14 | -5.45 |
| path_d | rise | u4 | nor3_1 | B-Y | 98.98 | 99.92 | -0.94 | 96.80 | -3.12 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 56.34 | 55.90 | +0.79 | 52.27 | -6.49 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 72.36 | 72.08 | +0.38 | 69.90 | -3.03 |
| path_d | rise | u7 | inv_1 | A-Y | 25.24 | 26.27 | -3.91 | 25.10 | -4.44 |
| path_d | fall | u1 | inv_4 | A-Y | 41.83 | 40.29 | +3.81 | 40.25 | -0.11 |
| path_d | fall | u2 | nand2_2 | A-Y | 30.55 | 28.51 | +7.14 | 28.55 | +0.12 |
| path_d | fall | u3 | nand2_2 | B-Y | 30.15 | 32.03 | -5.87 | 29.12 | -9.09 |
| path_d | fall | u4 | nor3_1 | B-Y | 26.35 | 27.57 | -4.44 | 25.35 | -8.06 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 77.53 | 75.73 | +2.38 | 76.07 | +0.45 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 42.47 | 41.34 | +2.73 | 39.96 | -3.34 |
| path_d | fall | u7 | inv_1 | A-Y | 28.65 | 31.34 | -8.59 | 27.80 | -11.31 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 8 |
| paths missing 10% | 0 |
| paths missing the 3% target | 0 |
| worst path error, % | 1.94 |
| worst stage error, % | 18.08 |
| median stage error, % | 4.00 |
| worst stage error with the edge rule, % | 13.24 |
| median stage error with the edge rule, % | 3.25 |
| worst path error with the edge rule, % | 5.46 |
| OpenSTA wall time, s (both runs) | 0.4 |
| ngspice wall time, s (one model load included) | 36.8 |
