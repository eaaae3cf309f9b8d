# Timed paths against ngspice: hd at tt_027C_1v80

Made by `skreff verify --paths --lib hd --corner tt_027C_1v80` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hd/tt_027C_1v80.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the pins' slow-swing capacitance; the last columns are OpenSTA with the edge rule's values instead (the charge over the pin's own edge at the middle kit slew and middle initial load), which are not written because they fail this gate (signoff/pending).

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | edge rule, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 388.86 | 391.77 | -0.74 | 0.07 | -1.82 |
| path_a | fall | 4 | 337.13 | 338.88 | -0.52 | 0.05 | -2.99 |
| path_b | rise | 5 | 244.90 | 248.87 | -1.60 | 0.16 | -4.15 |
| path_b | fall | 5 | 404.23 | 397.20 | +1.77 | 0.18 | -0.57 |
| path_c | rise | 6 | 410.67 | 407.09 | +0.88 | 0.09 | -2.21 |
| path_c | fall | 6 | 314.67 | 322.24 | -2.35 | 0.23 | -5.73 |
| path_d | rise | 7 | 391.37 | 387.61 | +0.97 | 0.10 | -2.33 |
| path_d | fall | 7 | 329.49 | 330.18 | -0.21 | 0.02 | -3.16 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | edge rule ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 48.96 | 43.85 | +11.65 | 45.97 | +4.83 |
| path_a | rise | u2 | nand2_2 | A-Y | 58.87 | 57.37 | +2.61 | 57.97 | +1.04 |
| path_a | rise | u3 | inv_4 | A-Y | 67.17 | 71.84 | -6.50 | 66.94 | -6.82 |
| path_a | rise | u4 | nor3_1 | A-Y | 213.85 | 218.70 | -2.22 | 213.77 | -2.25 |
| path_a | fall | u1 | inv_1 | A-Y | 85.66 | 82.90 | +3.33 | 82.45 | -0.54 |
| path_a | fall | u2 | nand2_2 | A-Y | 51.24 | 45.71 | +12.10 | 47.67 | +4.29 |
| path_a | fall | u3 | inv_4 | A-Y | 124.14 | 131.01 | -5.25 | 122.59 | -6.43 |
| path_a | fall | u4 | nor3_1 | A-Y | 76.09 | 79.25 | -3.99 | 76.05 | -4.04 |
| path_b | rise | u1 | nand2_2 | B-Y | 41.40 | 39.42 | +5.02 | 40.27 | +2.15 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 79.38 | 80.07 | -0.87 | 77.59 | -3.10 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 51.92 | 51.97 | -0.09 | 49.68 | -4.40 |
| path_b | rise | u4 | inv_1 | A-Y | 37.76 | 38.81 | -2.69 | 36.69 | -5.45 |
| path_b | rise | u5 | nor3_1 | C-Y | 34.44 | 38.61 | -10.79 | 34.32 | -11.10 |
| path_b | fall | u1 | nand2_2 | B-Y | 71.11 | 70.52 | +0.83 | 69.90 | -0.88 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 40.37 | 36.91 | +9.37 | 38.77 | +5.04 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 98.52 | 99.09 | -0.57 | 96.49 | -2.62 |
| path_b | fall | u4 | inv_1 | A-Y | 32.93 | 29.30 | +12.40 | 28.96 | -1.15 |
| path_b | fall | u5 | nor3_1 | C-Y | 161.30 | 161.38 | -0.05 | 160.81 | -0.35 |
| path_c | rise | u1 | inv_1 | A-Y | 59.39 | 53.28 | +11.46 | 55.37 | +3.92 |
| path_c | rise | u2 | inv_1 | A-Y | 41.11 | 40.52 | +1.46 | 39.10 | -3.50 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 35.93 | 35.93 | +0.01 | 33.23 | -7.51 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 178.72 | 181.14 | -1.34 | 177.38 | -2.08 |
| path_c | rise | u5 | inv_4 | A-Y | 30.29 | 27.73 | +9.22 | 28.34 | +2.19 |
| path_c | rise | u6 | nand2_2 | A-Y | 65.22 | 68.49 | -4.77 | 64.69 | -5.55 |
| path_c | fall | u1 | inv_1 | A-Y | 101.18 | 98.61 | +2.60 | 99.16 | +0.56 |
| path_c | fall | u2 | inv_1 | A-Y | 29.66 | 31.20 | -4.93 | 27.65 | -11.37 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 46.82 | 45.79 | +2.25 | 45.94 | +0.33 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 55.89 | 56.79 | -1.59 | 52.74 | -7.13 |
| path_c | fall | u5 | inv_4 | A-Y | 36.64 | 42.01 | -12.79 | 34.26 | -18.45 |
| path_c | fall | u6 | nand2_2 | A-Y | 44.48 | 47.84 | -7.02 | 44.04 | -7.94 |
| path_d | rise | u1 | inv_4 | A-Y | 26.63 | 24.21 | +10.00 | 25.33 | +4.63 |
| path_d | rise | u2 | nand2_2 | A-Y | 36.63 | 35.19 | +4.10 | 35.70 | +1.46 |
| path_d | rise | u3 | nand2_2 | B-Y | 28.09 | 28.66 | -1.98 | 26.77 | -6.59 |
| path_d | rise | u4 | nor3_1 | B-Y | 116.72 | 117.66 | -0.80 | 114.17 | -2.97 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 62.41 | 61.23 | +1.93 | 58.62 | -4.26 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 88.39 | 88.46 | -0.08 | 85.82 | -2.99 |
| path_d | rise | u7 | inv_1 | A-Y | 32.50 | 32.21 | +0.90 | 32.20 | -0.03 |
| path_d | fall | u1 | inv_4 | A-Y | 55.90 | 54.44 | +2.69 | 54.55 | +0.21 |
| path_d | fall | u2 | nand2_2 | A-Y | 31.27 | 29.01 | +7.80 | 29.51 | +1.73 |
| path_d | fall | u3 | nand2_2 | B-Y | 37.38 | 40.43 | -7.55 | 36.48 | -9.77 |
| path_d | fall | u4 | nor3_1 | B-Y | 27.23 | 27.70 | -1.68 | 26.36 | -4.82 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 93.68 | 92.90 | +0.83 | 92.07 | -0.90 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 48.01 | 45.48 | +5.56 | 45.63 | +0.32 |
| path_d | fall | u7 | inv_1 | A-Y | 36.02 | 40.22 | -10.44 | 35.13 | -12.65 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 8 |
| paths missing 10% | 0 |
| paths missing the 3% target | 0 |
| worst path error, % | 2.35 |
| worst stage error, % | 12.79 |
| median stage error, % | 3.01 |
| worst stage error with the edge rule, % | 18.45 |
| median stage error with the edge rule, % | 3.71 |
| worst path error with the edge rule, % | 5.73 |
| OpenSTA wall time, s (both runs) | 0.3 |
| ngspice wall time, s (one model load included) | 16.2 |
