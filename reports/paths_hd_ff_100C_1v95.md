# Timed paths against ngspice: hd at ff_100C_1v95

Made by `skreff verify --paths --lib hd --corner ff_100C_1v95` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hd/ff_100C_1v95.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the pins' slow-swing capacitance; the last columns are OpenSTA with the edge rule's values instead (the charge over the pin's own edge at the middle kit slew and middle initial load), which are not written because they fail this gate (signoff/pending).

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | edge rule, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 295.62 | 295.02 | +0.20 | 0.02 | -0.89 |
| path_a | fall | 4 | 276.49 | 273.03 | +1.27 | 0.13 | -0.50 |
| path_b | rise | 5 | 194.51 | 194.30 | +0.11 | 0.01 | -2.20 |
| path_b | fall | 5 | 299.21 | 292.78 | +2.20 | 0.22 | -0.10 |
| path_c | rise | 6 | 321.47 | 317.40 | +1.28 | 0.13 | -1.61 |
| path_c | fall | 6 | 256.18 | 259.13 | -1.14 | 0.11 | -3.43 |
| path_d | rise | 7 | 292.60 | 288.76 | +1.33 | 0.13 | -1.64 |
| path_d | fall | 7 | 258.57 | 256.33 | +0.87 | 0.09 | -1.69 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | edge rule ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 37.69 | 33.67 | +11.95 | 35.21 | +4.58 |
| path_a | rise | u2 | nand2_2 | A-Y | 51.25 | 48.53 | +5.60 | 50.71 | +4.48 |
| path_a | rise | u3 | inv_4 | A-Y | 56.04 | 59.84 | -6.35 | 55.87 | -6.63 |
| path_a | rise | u4 | nor3_1 | A-Y | 150.63 | 152.98 | -1.54 | 150.59 | -1.56 |
| path_a | fall | u1 | inv_1 | A-Y | 68.44 | 65.08 | +5.16 | 66.31 | +1.89 |
| path_a | fall | u2 | nand2_2 | A-Y | 45.27 | 40.55 | +11.65 | 43.30 | +6.79 |
| path_a | fall | u3 | inv_4 | A-Y | 106.36 | 109.66 | -3.01 | 105.65 | -3.66 |
| path_a | fall | u4 | nor3_1 | A-Y | 56.42 | 57.75 | -2.30 | 56.41 | -2.31 |
| path_b | rise | u1 | nand2_2 | B-Y | 28.82 | 27.07 | +6.45 | 27.81 | +2.72 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 62.91 | 62.48 | +0.69 | 61.81 | -1.07 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 41.71 | 41.66 | +0.11 | 40.03 | -3.92 |
| path_b | rise | u4 | inv_1 | A-Y | 32.01 | 30.92 | +3.52 | 31.42 | +1.62 |
| path_b | rise | u5 | nor3_1 | C-Y | 29.05 | 32.16 | -9.68 | 28.95 | -9.99 |
| path_b | fall | u1 | nand2_2 | B-Y | 51.62 | 50.65 | +1.92 | 50.59 | -0.11 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 37.09 | 34.25 | +8.30 | 35.77 | +4.45 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 76.19 | 76.25 | -0.07 | 75.37 | -1.15 |
| path_b | fall | u4 | inv_1 | A-Y | 23.10 | 20.68 | +11.71 | 19.76 | -4.44 |
| path_b | fall | u5 | nor3_1 | C-Y | 111.20 | 110.96 | +0.22 | 111.00 | +0.04 |
| path_c | rise | u1 | inv_1 | A-Y | 47.97 | 43.41 | +10.50 | 44.49 | +2.49 |
| path_c | rise | u2 | inv_1 | A-Y | 33.94 | 32.15 | +5.58 | 32.80 | +2.03 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 32.53 | 31.71 | +2.59 | 30.34 | -4.31 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 138.57 | 142.33 | -2.64 | 137.84 | -3.15 |
| path_c | rise | u5 | inv_4 | A-Y | 14.93 | 12.43 | +20.14 | 13.57 | +9.20 |
| path_c | rise | u6 | nand2_2 | A-Y | 53.53 | 55.38 | -3.34 | 53.26 | -3.82 |
| path_c | fall | u1 | inv_1 | A-Y | 84.04 | 84.47 | -0.51 | 83.18 | -1.53 |
| path_c | fall | u2 | inv_1 | A-Y | 21.39 | 20.31 | +5.32 | 19.94 | -1.82 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 37.93 | 36.09 | +5.09 | 37.49 | +3.87 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 47.11 | 48.98 | -3.82 | 45.26 | -7.60 |
| path_c | fall | u5 | inv_4 | A-Y | 27.30 | 28.85 | -5.39 | 26.20 | -9.20 |
| path_c | fall | u6 | nand2_2 | A-Y | 38.42 | 40.43 | -4.96 | 38.16 | -5.61 |
| path_d | rise | u1 | inv_4 | A-Y | 16.43 | 14.95 | +9.93 | 15.35 | +2.71 |
| path_d | rise | u2 | nand2_2 | A-Y | 31.81 | 30.13 | +5.58 | 31.29 | +3.86 |
| path_d | rise | u3 | nand2_2 | B-Y | 22.98 | 22.73 | +1.10 | 21.87 | -3.79 |
| path_d | rise | u4 | nor3_1 | B-Y | 86.19 | 86.68 | -0.57 | 84.66 | -2.33 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 46.87 | 45.78 | +2.37 | 43.80 | -4.33 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 66.50 | 66.05 | +0.68 | 65.26 | -1.20 |
| path_d | rise | u7 | inv_1 | A-Y | 21.82 | 22.44 | -2.75 | 21.78 | -2.93 |
| path_d | fall | u1 | inv_4 | A-Y | 37.56 | 36.16 | +3.86 | 36.71 | +1.51 |
| path_d | fall | u2 | nand2_2 | A-Y | 27.43 | 25.45 | +7.76 | 26.00 | +2.15 |
| path_d | fall | u3 | nand2_2 | B-Y | 31.40 | 32.38 | -3.02 | 30.91 | -4.53 |
| path_d | fall | u4 | nor3_1 | B-Y | 23.72 | 24.11 | -1.61 | 23.00 | -4.59 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 73.31 | 71.86 | +2.02 | 72.45 | +0.82 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 35.88 | 34.99 | +2.56 | 34.16 | -2.36 |
| path_d | fall | u7 | inv_1 | A-Y | 29.28 | 31.38 | -6.71 | 28.78 | -8.30 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 8 |
| paths missing 10% | 0 |
| paths missing the 3% target | 0 |
| worst path error, % | 2.20 |
| worst stage error, % | 20.14 |
| median stage error, % | 3.67 |
| worst stage error with the edge rule, % | 9.99 |
| median stage error with the edge rule, % | 3.40 |
| worst path error with the edge rule, % | 3.43 |
| OpenSTA wall time, s (both runs) | 0.3 |
| ngspice wall time, s (one model load included) | 39.7 |
