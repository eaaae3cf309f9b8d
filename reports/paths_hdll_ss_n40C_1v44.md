# Timed paths against ngspice: hdll at ss_n40C_1v44

Made by `skreff verify --paths --lib hdll --corner ss_n40C_1v44` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hdll/ss_n40C_1v44.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, one process for the corner. The input edge has a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the mean of the charge over the pin's own rising and falling edge (a ramp at the kit's 0.6507 ns index slew, four times the pin's slow-swing capacitance on the cell's output); the last columns are OpenSTA with the slow-swing capacitance on both edges instead, for comparison.

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | slow swing, error % |
|---|---|---|---|---|---|---|---|
| path_a | rise | 4 | 932.06 | 969.11 | -3.82 | 0.38 | -2.54 |
| path_a | fall | 4 | 771.77 | 807.45 | -4.42 | 0.44 | -2.19 |
| path_b | rise | 5 | 546.22 | 586.00 | -6.79 | 0.68 | -3.55 |
| path_b | fall | 5 | 1000.23 | 1010.18 | -0.98 | 0.10 | +0.67 |
| path_c | rise | 6 | 1011.65 | 1048.92 | -3.55 | 0.36 | +0.84 |
| path_c | fall | 6 | 669.69 | 743.76 | -9.96 | 1.00 | -5.61 |
| path_d | rise | 7 | 997.71 | 1023.19 | -2.49 | 0.25 | +0.47 |
| path_d | fall | 7 | 726.64 | 766.40 | -5.19 | 0.52 | -1.94 |
| short_inv_1_fo4 | rise | 2 | 246.62 | 234.57 | +5.13 | 0.51 | +10.07 |
| short_inv_1_fo4 | fall | 2 | 198.95 | 198.41 | +0.27 | 0.03 | +3.95 |
| short_inv_1_inv4 | rise | 2 | 246.62 | 238.17 | +3.55 | 0.35 | +8.41 |
| short_inv_1_inv4 | fall | 2 | 198.95 | 198.94 | +0.00 | 0.00 | +3.67 |
| short_inv_1_mixed | rise | 2 | 334.40 | 325.85 | +2.62 | 0.26 | +7.61 |
| short_inv_1_mixed | fall | 2 | 224.51 | 224.56 | -0.02 | 0.00 | +3.83 |
| short_nor3_1_fo4 | rise | 2 | 690.25 | 672.25 | +2.68 | 0.27 | +8.37 |
| short_nor3_1_fo4 | fall | 2 | 199.34 | 202.10 | -1.36 | 0.14 | +3.73 |
| short_nor3_1_inv4 | rise | 2 | 690.25 | 681.42 | +1.30 | 0.13 | +6.91 |
| short_nor3_1_inv4 | fall | 2 | 199.34 | 202.61 | -1.61 | 0.16 | +3.47 |
| short_o21ai_1_fo4 | rise | 2 | 359.17 | 345.12 | +4.07 | 0.41 | +9.46 |
| short_o21ai_1_fo4 | fall | 2 | 237.32 | 229.44 | +3.43 | 0.34 | +7.52 |
| short_o21ai_1_inv4 | rise | 2 | 359.17 | 350.50 | +2.47 | 0.25 | +7.78 |
| short_o21ai_1_inv4 | fall | 2 | 237.32 | 230.22 | +3.08 | 0.31 | +7.16 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | slow swing ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| path_a | rise | u1 | inv_1 | A-Y | 80.38 | 77.63 | +3.54 | 82.60 | +6.40 |
| path_a | rise | u2 | nand2_2 | A-Y | 120.84 | 126.94 | -4.81 | 127.23 | +0.23 |
| path_a | rise | u3 | inv_4 | A-Y | 137.84 | 149.37 | -7.72 | 141.55 | -5.24 |
| path_a | rise | u4 | nor3_1 | A-Y | 593.00 | 615.16 | -3.60 | 593.16 | -3.58 |
| path_a | fall | u1 | inv_1 | A-Y | 151.75 | 153.25 | -0.98 | 159.09 | +3.81 |
| path_a | fall | u2 | nand2_2 | A-Y | 104.35 | 104.14 | +0.20 | 111.80 | +7.36 |
| path_a | fall | u3 | inv_4 | A-Y | 303.26 | 325.10 | -6.72 | 306.12 | -5.84 |
| path_a | fall | u4 | nor3_1 | A-Y | 212.41 | 224.96 | -5.58 | 212.73 | -5.44 |
| path_b | rise | u1 | nand2_2 | B-Y | 79.92 | 79.00 | +1.16 | 80.96 | +2.48 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 192.49 | 204.34 | -5.80 | 197.72 | -3.24 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 122.73 | 126.74 | -3.16 | 126.96 | +0.17 |
| path_b | rise | u4 | inv_1 | A-Y | 81.77 | 95.88 | -14.71 | 87.26 | -8.99 |
| path_b | rise | u5 | nor3_1 | C-Y | 69.32 | 80.05 | -13.40 | 72.30 | -9.68 |
| path_b | fall | u1 | nand2_2 | B-Y | 123.39 | 123.96 | -0.46 | 125.19 | +0.99 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 71.06 | 71.92 | -1.20 | 73.33 | +1.96 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 239.48 | 249.68 | -4.08 | 246.12 | -1.42 |
| path_b | fall | u4 | inv_1 | A-Y | 95.88 | 88.29 | +8.60 | 101.10 | +14.51 |
| path_b | fall | u5 | nor3_1 | C-Y | 470.42 | 476.33 | -1.24 | 471.17 | -1.08 |
| path_c | rise | u1 | inv_1 | A-Y | 91.33 | 85.93 | +6.29 | 93.55 | +8.87 |
| path_c | rise | u2 | inv_1 | A-Y | 79.75 | 89.22 | -10.61 | 83.75 | -6.13 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 68.10 | 73.25 | -7.03 | 71.56 | -2.31 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 444.03 | 448.76 | -1.05 | 468.14 | +4.32 |
| path_c | rise | u5 | inv_4 | A-Y | 167.22 | 172.61 | -3.12 | 177.06 | +2.58 |
| path_c | rise | u6 | nand2_2 | A-Y | 161.22 | 179.16 | -10.01 | 163.70 | -8.63 |
| path_c | fall | u1 | inv_1 | A-Y | 188.49 | 180.75 | +4.28 | 196.12 | +8.50 |
| path_c | fall | u2 | inv_1 | A-Y | 85.37 | 100.00 | -14.63 | 90.56 | -9.44 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 120.92 | 129.27 | -6.46 | 128.01 | -0.97 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 111.06 | 125.07 | -11.20 | 118.05 | -5.61 |
| path_c | fall | u5 | inv_4 | A-Y | 78.20 | 112.13 | -30.26 | 82.52 | -26.41 |
| path_c | fall | u6 | nand2_2 | A-Y | 85.65 | 96.55 | -11.29 | 86.81 | -10.08 |
| path_d | rise | u1 | inv_4 | A-Y | 59.69 | 58.35 | +2.30 | 60.65 | +3.94 |
| path_d | rise | u2 | nand2_2 | A-Y | 76.63 | 78.35 | -2.19 | 79.49 | +1.46 |
| path_d | rise | u3 | nand2_2 | B-Y | 63.84 | 68.46 | -6.74 | 66.21 | -3.28 |
| path_d | rise | u4 | nor3_1 | B-Y | 313.50 | 325.25 | -3.61 | 321.34 | -1.20 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 167.92 | 173.01 | -2.94 | 174.13 | +0.64 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 217.35 | 225.95 | -3.80 | 224.69 | -0.56 |
| path_d | rise | u7 | inv_1 | A-Y | 98.78 | 93.83 | +5.28 | 101.52 | +8.20 |
| path_d | fall | u1 | inv_4 | A-Y | 100.97 | 100.72 | +0.25 | 102.85 | +2.12 |
| path_d | fall | u2 | nand2_2 | A-Y | 53.42 | 56.48 | -5.42 | 55.87 | -1.08 |
| path_d | fall | u3 | nand2_2 | B-Y | 83.74 | 95.83 | -12.62 | 86.29 | -9.96 |
| path_d | fall | u4 | nor3_1 | B-Y | 53.66 | 56.11 | -4.36 | 55.40 | -1.26 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 227.52 | 238.93 | -4.78 | 236.37 | -1.07 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 121.93 | 118.64 | +2.77 | 128.00 | +7.89 |
| path_d | fall | u7 | inv_1 | A-Y | 85.40 | 99.69 | -14.33 | 86.79 | -12.94 |
| short_inv_1_fo4 | rise | u1 | inv_1 | A-Y | 68.49 | 66.45 | +3.07 | 69.56 | +4.68 |
| short_inv_1_fo4 | rise | u2 | inv_1 | A-Y | 178.14 | 168.13 | +5.96 | 188.63 | +12.19 |
| short_inv_1_fo4 | fall | u1 | inv_1 | A-Y | 119.17 | 119.49 | -0.26 | 121.76 | +1.90 |
| short_inv_1_fo4 | fall | u2 | inv_1 | A-Y | 79.78 | 78.92 | +1.08 | 84.48 | +7.04 |
| short_inv_1_inv4 | rise | u1 | inv_1 | A-Y | 68.49 | 66.45 | +3.07 | 69.56 | +4.68 |
| short_inv_1_inv4 | rise | u2 | inv_1 | A-Y | 178.14 | 171.72 | +3.74 | 188.63 | +9.85 |
| short_inv_1_inv4 | fall | u1 | inv_1 | A-Y | 119.17 | 119.49 | -0.26 | 121.76 | +1.90 |
| short_inv_1_inv4 | fall | u2 | inv_1 | A-Y | 79.78 | 79.46 | +0.41 | 84.48 | +6.32 |
| short_inv_1_mixed | rise | u1 | inv_1 | A-Y | 68.49 | 66.51 | +2.98 | 69.56 | +4.59 |
| short_inv_1_mixed | rise | u2 | inv_1 | A-Y | 265.92 | 259.34 | +2.54 | 281.09 | +8.39 |
| short_inv_1_mixed | fall | u1 | inv_1 | A-Y | 119.17 | 119.86 | -0.58 | 121.76 | +1.59 |
| short_inv_1_mixed | fall | u2 | inv_1 | A-Y | 105.34 | 104.70 | +0.61 | 111.41 | +6.41 |
| short_nor3_1_fo4 | rise | u1 | inv_1 | A-Y | 67.75 | 66.38 | +2.07 | 69.56 | +4.79 |
| short_nor3_1_fo4 | rise | u2 | nor3_1 | C-Y | 622.50 | 605.87 | +2.75 | 658.95 | +8.76 |
| short_nor3_1_fo4 | fall | u1 | inv_1 | A-Y | 117.40 | 118.87 | -1.24 | 121.76 | +2.43 |
| short_nor3_1_fo4 | fall | u2 | nor3_1 | C-Y | 81.94 | 83.23 | -1.55 | 87.87 | +5.58 |
| short_nor3_1_inv4 | rise | u1 | inv_1 | A-Y | 67.75 | 66.38 | +2.07 | 69.56 | +4.79 |
| short_nor3_1_inv4 | rise | u2 | nor3_1 | C-Y | 622.50 | 615.04 | +1.21 | 658.95 | +7.14 |
| short_nor3_1_inv4 | fall | u1 | inv_1 | A-Y | 117.40 | 118.87 | -1.23 | 121.76 | +2.43 |
| short_nor3_1_inv4 | fall | u2 | nor3_1 | C-Y | 81.94 | 83.74 | -2.15 | 87.87 | +4.93 |
| short_o21ai_1_fo4 | rise | u1 | inv_1 | A-Y | 65.75 | 64.51 | +1.92 | 66.93 | +3.75 |
| short_o21ai_1_fo4 | rise | u2 | o21ai_1 | B1-Y | 293.42 | 280.61 | +4.57 | 310.84 | +10.77 |
| short_o21ai_1_fo4 | fall | u1 | inv_1 | A-Y | 113.03 | 112.05 | +0.87 | 115.48 | +3.06 |
| short_o21ai_1_fo4 | fall | u2 | o21ai_1 | B1-Y | 124.29 | 117.39 | +5.88 | 131.23 | +11.79 |
| short_o21ai_1_inv4 | rise | u1 | inv_1 | A-Y | 65.75 | 64.51 | +1.92 | 66.93 | +3.75 |
| short_o21ai_1_inv4 | rise | u2 | o21ai_1 | B1-Y | 293.42 | 285.99 | +2.60 | 310.84 | +8.69 |
| short_o21ai_1_inv4 | fall | u1 | inv_1 | A-Y | 113.03 | 112.05 | +0.87 | 115.48 | +3.06 |
| short_o21ai_1_inv4 | fall | u2 | o21ai_1 | B1-Y | 124.29 | 118.17 | +5.18 | 131.23 | +11.05 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 22 |
| paths missing 10% | 0 |
| paths missing the 3% target | 11 |
| worst path error, % | 9.96 |
| worst stage error, % | 30.26 |
| median stage error, % | 3.14 |
| worst stage error with the slow swing, % | 26.41 |
| median stage error with the slow swing, % | 4.74 |
| worst path error with the slow swing, % | 10.07 |
| OpenSTA wall time, s (both runs) | 0.3 |
| ngspice wall time, s (one model load included) | 97.5 |
