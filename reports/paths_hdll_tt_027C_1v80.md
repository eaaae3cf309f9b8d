# Timed paths against ngspice: hdll at tt_027C_1v80

Made by `skreff verify --paths --lib hdll --corner tt_027C_1v80` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hdll/tt_027C_1v80.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the pins' slow-swing capacitance; the last columns are OpenSTA with the edge rule's values instead (the charge over the pin's own edge at the middle kit slew and middle initial load), which are not written because they fail this gate (signoff/pending).

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | edge rule, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 405.31 | 410.17 | -1.19 | 0.12 | -2.58 |
| path_a | fall | 4 | 346.36 | 351.43 | -1.44 | 0.14 | -4.70 |
| path_b | rise | 5 | 267.71 | 273.52 | -2.12 | 0.21 | -5.15 |
| path_b | fall | 5 | 418.37 | 411.52 | +1.67 | 0.17 | -1.31 |
| path_c | rise | 6 | 442.56 | 440.60 | +0.45 | 0.04 | -3.54 |
| path_c | fall | 6 | 340.69 | 350.63 | -2.84 | 0.28 | -7.50 |
| path_d | rise | 7 | 425.86 | 424.42 | +0.34 | 0.03 | -3.54 |
| path_d | fall | 7 | 348.81 | 351.24 | -0.69 | 0.07 | -4.44 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | edge rule ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 55.23 | 49.85 | +10.80 | 51.53 | +3.38 |
| path_a | rise | u2 | nand2_2 | A-Y | 60.40 | 59.76 | +1.08 | 58.94 | -1.37 |
| path_a | rise | u3 | inv_4 | A-Y | 71.86 | 77.65 | -7.46 | 71.41 | -8.04 |
| path_a | rise | u4 | nor3_1 | A-Y | 217.83 | 222.92 | -2.28 | 217.71 | -2.34 |
| path_a | fall | u1 | inv_1 | A-Y | 87.30 | 85.11 | +2.57 | 83.27 | -2.17 |
| path_a | fall | u2 | nand2_2 | A-Y | 57.45 | 52.06 | +10.36 | 52.48 | +0.81 |
| path_a | fall | u3 | inv_4 | A-Y | 120.50 | 128.69 | -6.36 | 118.15 | -8.19 |
| path_a | fall | u4 | nor3_1 | A-Y | 81.11 | 85.57 | -5.21 | 80.99 | -5.35 |
| path_b | rise | u1 | nand2_2 | B-Y | 47.01 | 44.71 | +5.15 | 45.66 | +2.13 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 83.39 | 84.41 | -1.21 | 81.30 | -3.69 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 60.06 | 60.70 | -1.05 | 57.16 | -5.83 |
| path_b | rise | u4 | inv_1 | A-Y | 40.25 | 41.36 | -2.68 | 38.56 | -6.77 |
| path_b | rise | u5 | nor3_1 | C-Y | 37.01 | 42.34 | -12.58 | 36.74 | -13.22 |
| path_b | fall | u1 | nand2_2 | B-Y | 71.38 | 70.99 | +0.55 | 69.98 | -1.42 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 45.88 | 42.65 | +7.58 | 43.94 | +3.03 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 102.84 | 103.38 | -0.53 | 99.65 | -3.61 |
| path_b | fall | u4 | inv_1 | A-Y | 38.44 | 34.40 | +11.74 | 33.57 | -2.42 |
| path_b | fall | u5 | nor3_1 | C-Y | 159.83 | 160.10 | -0.17 | 158.99 | -0.69 |
| path_c | rise | u1 | inv_1 | A-Y | 66.40 | 59.66 | +11.30 | 61.65 | +3.34 |
| path_c | rise | u2 | inv_1 | A-Y | 42.49 | 42.61 | -0.27 | 39.64 | -6.96 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 41.26 | 41.64 | -0.91 | 37.61 | -9.68 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 188.33 | 191.18 | -1.49 | 185.46 | -2.99 |
| path_c | rise | u5 | inv_4 | A-Y | 40.44 | 38.56 | +4.87 | 37.80 | -1.98 |
| path_c | rise | u6 | nand2_2 | A-Y | 63.64 | 66.95 | -4.94 | 62.83 | -6.15 |
| path_c | fall | u1 | inv_1 | A-Y | 103.39 | 100.31 | +3.07 | 100.07 | -0.24 |
| path_c | fall | u2 | inv_1 | A-Y | 34.20 | 36.26 | -5.69 | 31.50 | -13.13 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 50.44 | 49.63 | +1.63 | 48.53 | -2.22 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 64.66 | 66.41 | -2.63 | 59.97 | -9.69 |
| path_c | fall | u5 | inv_4 | A-Y | 39.63 | 45.62 | -13.13 | 36.55 | -19.88 |
| path_c | fall | u6 | nand2_2 | A-Y | 48.38 | 52.41 | -7.69 | 47.72 | -8.94 |
| path_d | rise | u1 | inv_4 | A-Y | 31.89 | 29.20 | +9.20 | 30.21 | +3.45 |
| path_d | rise | u2 | nand2_2 | A-Y | 37.33 | 36.20 | +3.11 | 36.12 | -0.23 |
| path_d | rise | u3 | nand2_2 | B-Y | 31.32 | 31.83 | -1.61 | 29.59 | -7.04 |
| path_d | rise | u4 | nor3_1 | B-Y | 124.41 | 125.74 | -1.06 | 121.61 | -3.28 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 72.80 | 73.06 | -0.36 | 68.10 | -6.79 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 91.49 | 91.84 | -0.38 | 87.72 | -4.48 |
| path_d | rise | u7 | inv_1 | A-Y | 36.63 | 36.54 | +0.24 | 36.05 | -1.35 |
| path_d | fall | u1 | inv_4 | A-Y | 57.10 | 55.80 | +2.33 | 55.27 | -0.95 |
| path_d | fall | u2 | nand2_2 | A-Y | 34.98 | 32.66 | +7.12 | 32.71 | +0.17 |
| path_d | fall | u3 | nand2_2 | B-Y | 37.96 | 41.51 | -8.56 | 36.42 | -12.26 |
| path_d | fall | u4 | nor3_1 | B-Y | 30.66 | 31.76 | -3.46 | 29.48 | -7.18 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 97.31 | 96.31 | +1.04 | 95.20 | -1.15 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 54.49 | 52.10 | +4.58 | 51.41 | -1.33 |
| path_d | fall | u7 | inv_1 | A-Y | 36.31 | 41.10 | -11.66 | 35.16 | -14.46 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 8 |
| paths missing 10% | 0 |
| paths missing the 3% target | 0 |
| worst path error, % | 2.84 |
| worst stage error, % | 13.13 |
| median stage error, % | 3.09 |
| worst stage error with the edge rule, % | 19.88 |
| median stage error with the edge rule, % | 3.41 |
| worst path error with the edge rule, % | 7.50 |
| OpenSTA wall time, s (both runs) | 0.2 |
| ngspice wall time, s (one model load included) | 31.6 |
