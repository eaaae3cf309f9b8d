# Timed paths against ngspice: hdll at ss_n40C_1v44

Made by `skreff verify --paths --lib hdll --corner ss_n40C_1v44` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hdll/ss_n40C_1v44.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the pins' slow-swing capacitance; the last columns are OpenSTA with the edge rule's values instead (the charge over the pin's own edge at the middle kit slew and middle initial load), which are not written because they fail this gate (signoff/pending).

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | edge rule, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 944.54 | 969.11 | -2.54 | 0.25 | -4.05 |
| path_a | fall | 4 | 789.74 | 807.45 | -2.19 | 0.22 | -6.04 |
| path_b | rise | 5 | 565.19 | 586.00 | -3.55 | 0.36 | -6.94 |
| path_b | fall | 5 | 1016.92 | 1010.18 | +0.67 | 0.07 | -2.02 |
| path_c | rise | 6 | 1057.75 | 1048.92 | +0.84 | 0.08 | -4.70 |
| path_c | fall | 6 | 702.06 | 743.76 | -5.61 | 0.56 | -11.97 |
| path_d | rise | 7 | 1028.03 | 1023.19 | +0.47 | 0.05 | -3.25 |
| path_d | fall | 7 | 751.56 | 766.40 | -1.94 | 0.19 | -5.60 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | edge rule ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 82.60 | 77.63 | +6.40 | 78.64 | +1.30 |
| path_a | rise | u2 | nand2_2 | A-Y | 127.23 | 126.94 | +0.23 | 120.48 | -5.09 |
| path_a | rise | u3 | inv_4 | A-Y | 141.55 | 149.37 | -5.24 | 137.92 | -7.67 |
| path_a | rise | u4 | nor3_1 | A-Y | 593.16 | 615.16 | -3.58 | 592.85 | -3.63 |
| path_a | fall | u1 | inv_1 | A-Y | 159.09 | 153.25 | +3.81 | 148.09 | -3.37 |
| path_a | fall | u2 | nand2_2 | A-Y | 111.80 | 104.14 | +7.36 | 98.28 | -5.63 |
| path_a | fall | u3 | inv_4 | A-Y | 306.12 | 325.10 | -5.84 | 300.08 | -7.70 |
| path_a | fall | u4 | nor3_1 | A-Y | 212.73 | 224.96 | -5.44 | 212.25 | -5.65 |
| path_b | rise | u1 | nand2_2 | B-Y | 80.96 | 79.00 | +2.48 | 79.35 | +0.44 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 197.72 | 204.34 | -3.24 | 192.77 | -5.66 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 126.96 | 126.74 | +0.17 | 120.99 | -4.54 |
| path_b | rise | u4 | inv_1 | A-Y | 87.26 | 95.88 | -8.99 | 81.91 | -14.57 |
| path_b | rise | u5 | nor3_1 | C-Y | 72.30 | 80.05 | -9.68 | 70.32 | -12.15 |
| path_b | fall | u1 | nand2_2 | B-Y | 125.19 | 123.96 | +0.99 | 122.42 | -1.24 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 73.33 | 71.92 | +1.96 | 69.28 | -3.67 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 246.12 | 249.68 | -1.42 | 236.23 | -5.39 |
| path_b | fall | u4 | inv_1 | A-Y | 101.10 | 88.29 | +14.51 | 91.99 | +4.19 |
| path_b | fall | u5 | nor3_1 | C-Y | 471.17 | 476.33 | -1.08 | 469.81 | -1.37 |
| path_c | rise | u1 | inv_1 | A-Y | 93.55 | 85.93 | +8.87 | 88.16 | +2.60 |
| path_c | rise | u2 | inv_1 | A-Y | 83.75 | 89.22 | -6.13 | 75.77 | -15.07 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 71.56 | 73.25 | -2.31 | 64.65 | -11.74 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 468.14 | 448.76 | +4.32 | 444.75 | -0.89 |
| path_c | rise | u5 | inv_4 | A-Y | 177.06 | 172.61 | +2.58 | 165.53 | -4.10 |
| path_c | rise | u6 | nand2_2 | A-Y | 163.70 | 179.16 | -8.63 | 160.70 | -10.30 |
| path_c | fall | u1 | inv_1 | A-Y | 196.12 | 180.75 | +8.50 | 185.28 | +2.51 |
| path_c | fall | u2 | inv_1 | A-Y | 90.56 | 100.00 | -9.44 | 82.00 | -18.00 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 128.01 | 129.27 | -0.97 | 120.66 | -6.66 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 118.05 | 125.07 | -5.61 | 107.41 | -14.12 |
| path_c | fall | u5 | inv_4 | A-Y | 82.52 | 112.13 | -26.41 | 74.30 | -33.74 |
| path_c | fall | u6 | nand2_2 | A-Y | 86.81 | 96.55 | -10.08 | 85.07 | -11.89 |
| path_d | rise | u1 | inv_4 | A-Y | 60.65 | 58.35 | +3.94 | 58.85 | +0.86 |
| path_d | rise | u2 | nand2_2 | A-Y | 79.49 | 78.35 | +1.46 | 76.68 | -2.13 |
| path_d | rise | u3 | nand2_2 | B-Y | 66.21 | 68.46 | -3.28 | 62.85 | -8.19 |
| path_d | rise | u4 | nor3_1 | B-Y | 321.34 | 325.25 | -1.20 | 314.09 | -3.43 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 174.13 | 173.01 | +0.64 | 165.98 | -4.07 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 224.69 | 225.95 | -0.56 | 213.85 | -5.35 |
| path_d | rise | u7 | inv_1 | A-Y | 101.52 | 93.83 | +8.20 | 97.63 | +4.05 |
| path_d | fall | u1 | inv_4 | A-Y | 102.85 | 100.72 | +2.12 | 100.02 | -0.69 |
| path_d | fall | u2 | nand2_2 | A-Y | 55.87 | 56.48 | -1.08 | 51.43 | -8.94 |
| path_d | fall | u3 | nand2_2 | B-Y | 86.29 | 95.83 | -9.96 | 82.65 | -13.76 |
| path_d | fall | u4 | nor3_1 | B-Y | 55.40 | 56.11 | -1.26 | 52.95 | -5.63 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 236.37 | 238.93 | -1.07 | 230.54 | -3.51 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 128.00 | 118.64 | +7.89 | 121.49 | +2.40 |
| path_d | fall | u7 | inv_1 | A-Y | 86.79 | 99.69 | -12.94 | 84.39 | -15.35 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 8 |
| paths missing 10% | 0 |
| paths missing the 3% target | 2 |
| worst path error, % | 5.61 |
| worst stage error, % | 26.41 |
| median stage error, % | 3.88 |
| worst stage error with the edge rule, % | 33.74 |
| median stage error with the edge rule, % | 5.22 |
| worst path error with the edge rule, % | 11.97 |
| OpenSTA wall time, s (both runs) | 0.3 |
| ngspice wall time, s (one model load included) | 22.7 |
