# Timed paths against ngspice: hdll at tt_027C_1v80

Made by `skreff verify --paths --lib hdll --corner tt_027C_1v80` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hdll/tt_027C_1v80.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, in decks of at most 40 cells. The input edge is the library's driver waveform with a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the delay-matched capacitance of each edge; the last columns are OpenSTA with the slow-swing capacitance on both edges instead, for comparison.

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | slow swing, error % |
|---|---|---|---|---|---|---|---|
| fo4_inv_1_12 | rise | 12 | 1039.17 | 1080.31 | -3.81 | 0.38 | +4.52 |
| fo4_inv_1_12 | fall | 12 | 1069.67 | 1110.63 | -3.69 | 0.37 | +4.00 |
| fo4_inv_1_24 | rise | 24 | 2076.41 | 2164.17 | -4.06 | 0.41 | +4.29 |
| fo4_inv_1_24 | fall | 24 | 2106.91 | 2194.50 | -3.99 | 0.40 | +4.03 |
| path_a | rise | 4 | 418.96 | 413.97 | +1.20 | 0.12 | +3.72 |
| path_a | fall | 4 | 364.24 | 362.38 | +0.51 | 0.05 | +4.36 |
| path_b | rise | 5 | 274.61 | 275.84 | -0.45 | 0.04 | +3.78 |
| path_b | fall | 5 | 428.35 | 418.20 | +2.43 | 0.24 | +5.11 |
| path_c | rise | 6 | 446.28 | 446.44 | -0.04 | 0.00 | +5.74 |
| path_c | fall | 6 | 358.44 | 364.25 | -1.60 | 0.16 | +3.42 |
| path_c_pairs_1 | rise | 8 | 665.96 | 667.90 | -0.29 | 0.03 | +4.30 |
| path_c_pairs_1 | fall | 8 | 431.66 | 442.15 | -2.37 | 0.24 | +4.24 |
| path_c_pairs_2 | rise | 10 | 885.65 | 889.40 | -0.42 | 0.04 | +3.57 |
| path_c_pairs_2 | fall | 10 | 505.21 | 520.07 | -2.86 | 0.29 | +4.87 |
| path_c_pairs_6 | rise | 18 | 1764.38 | 1775.37 | -0.62 | 0.06 | +2.48 |
| path_c_pairs_6 | fall | 18 | 799.44 | 831.71 | -3.88 | 0.39 | +6.21 |
| path_d | rise | 7 | 433.66 | 426.19 | +1.75 | 0.18 | +5.05 |
| path_d | fall | 7 | 355.95 | 354.85 | +0.31 | 0.03 | +5.36 |
| short_inv_1_fo4 | rise | 2 | 127.96 | 124.24 | +2.99 | 0.30 | +8.10 |
| short_inv_1_fo4 | fall | 2 | 125.64 | 121.62 | +3.31 | 0.33 | +9.60 |
| short_inv_1_inv4 | rise | 2 | 127.96 | 123.28 | +3.80 | 0.38 | +8.94 |
| short_inv_1_inv4 | fall | 2 | 125.64 | 121.69 | +3.25 | 0.32 | +9.54 |
| short_inv_1_mixed | rise | 2 | 163.32 | 161.30 | +1.25 | 0.13 | +5.82 |
| short_inv_1_mixed | fall | 2 | 142.98 | 139.04 | +2.83 | 0.28 | +9.48 |
| short_nor3_1_fo4 | rise | 2 | 293.25 | 306.23 | -4.24 | 0.42 | -1.72 |
| short_nor3_1_fo4 | fall | 2 | 127.16 | 124.19 | +2.39 | 0.24 | +9.64 |
| short_nor3_1_inv4 | rise | 2 | 293.25 | 297.31 | -1.37 | 0.14 | +1.23 |
| short_nor3_1_inv4 | fall | 2 | 127.16 | 124.25 | +2.34 | 0.23 | +9.59 |
| short_o21ai_1_fo4 | rise | 2 | 164.67 | 163.01 | +1.02 | 0.10 | +4.29 |
| short_o21ai_1_fo4 | fall | 2 | 147.20 | 144.35 | +1.97 | 0.20 | +11.60 |
| short_o21ai_1_inv4 | rise | 2 | 164.67 | 161.45 | +1.99 | 0.20 | +5.30 |
| short_o21ai_1_inv4 | fall | 2 | 147.20 | 144.39 | +1.94 | 0.19 | +11.57 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | slow swing ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| fo4_inv_1_12 | rise | u1 | inv_1 | A-Y | 71.68 | 71.88 | -0.27 | 80.59 | +12.12 |
| fo4_inv_1_12 | rise | u2 | inv_1 | A-Y | 103.08 | 104.61 | -1.47 | 108.62 | +3.83 |
| fo4_inv_1_12 | rise | u3 | inv_1 | A-Y | 70.39 | 76.06 | -7.45 | 79.73 | +4.83 |
| fo4_inv_1_12 | rise | u4 | inv_1 | A-Y | 102.53 | 104.58 | -1.96 | 108.28 | +3.54 |
| fo4_inv_1_12 | rise | u5 | inv_1 | A-Y | 70.36 | 76.06 | -7.50 | 79.71 | +4.79 |
| fo4_inv_1_12 | rise | u6 | inv_1 | A-Y | 102.51 | 104.60 | -2.00 | 108.27 | +3.51 |
| fo4_inv_1_12 | rise | u7 | inv_1 | A-Y | 70.36 | 76.05 | -7.48 | 79.71 | +4.82 |
| fo4_inv_1_12 | rise | u8 | inv_1 | A-Y | 102.51 | 104.61 | -2.01 | 108.27 | +3.50 |
| fo4_inv_1_12 | rise | u9 | inv_1 | A-Y | 70.36 | 76.04 | -7.47 | 79.71 | +4.83 |
| fo4_inv_1_12 | rise | u10 | inv_1 | A-Y | 102.51 | 104.58 | -1.98 | 108.27 | +3.53 |
| fo4_inv_1_12 | rise | u11 | inv_1 | A-Y | 70.36 | 76.06 | -7.50 | 79.71 | +4.80 |
| fo4_inv_1_12 | rise | u12 | inv_1 | A-Y | 102.51 | 105.19 | -2.54 | 108.27 | +2.93 |
| fo4_inv_1_12 | fall | u1 | inv_1 | A-Y | 131.69 | 130.45 | +0.95 | 132.38 | +1.48 |
| fo4_inv_1_12 | fall | u2 | inv_1 | A-Y | 72.57 | 76.97 | -5.72 | 81.83 | +6.31 |
| fo4_inv_1_12 | fall | u3 | inv_1 | A-Y | 103.47 | 104.70 | -1.17 | 109.12 | +4.22 |
| fo4_inv_1_12 | fall | u4 | inv_1 | A-Y | 70.41 | 76.03 | -7.39 | 79.76 | +4.91 |
| fo4_inv_1_12 | fall | u5 | inv_1 | A-Y | 102.54 | 104.59 | -1.96 | 108.29 | +3.53 |
| fo4_inv_1_12 | fall | u6 | inv_1 | A-Y | 70.36 | 76.05 | -7.48 | 79.71 | +4.81 |
| fo4_inv_1_12 | fall | u7 | inv_1 | A-Y | 102.51 | 104.58 | -1.98 | 108.27 | +3.53 |
| fo4_inv_1_12 | fall | u8 | inv_1 | A-Y | 70.36 | 76.06 | -7.50 | 79.71 | +4.80 |
| fo4_inv_1_12 | fall | u9 | inv_1 | A-Y | 102.51 | 104.62 | -2.01 | 108.27 | +3.49 |
| fo4_inv_1_12 | fall | u10 | inv_1 | A-Y | 70.36 | 76.03 | -7.46 | 79.71 | +4.84 |
| fo4_inv_1_12 | fall | u11 | inv_1 | A-Y | 102.51 | 104.60 | -2.00 | 108.27 | +3.51 |
| fo4_inv_1_12 | fall | u12 | inv_1 | A-Y | 70.36 | 75.95 | -7.36 | 79.71 | +4.95 |
| fo4_inv_1_24 | rise | u1 | inv_1 | A-Y | 71.68 | 71.88 | -0.27 | 80.59 | +12.12 |
| fo4_inv_1_24 | rise | u2 | inv_1 | A-Y | 103.08 | 104.61 | -1.47 | 108.62 | +3.83 |
| fo4_inv_1_24 | rise | u3 | inv_1 | A-Y | 70.39 | 76.06 | -7.45 | 79.73 | +4.83 |
| fo4_inv_1_24 | rise | u4 | inv_1 | A-Y | 102.53 | 104.58 | -1.96 | 108.28 | +3.54 |
| fo4_inv_1_24 | rise | u5 | inv_1 | A-Y | 70.36 | 76.06 | -7.50 | 79.71 | +4.79 |
| fo4_inv_1_24 | rise | u6 | inv_1 | A-Y | 102.51 | 104.60 | -2.00 | 108.27 | +3.51 |
| fo4_inv_1_24 | rise | u7 | inv_1 | A-Y | 70.36 | 76.05 | -7.48 | 79.71 | +4.82 |
| fo4_inv_1_24 | rise | u8 | inv_1 | A-Y | 102.51 | 104.61 | -2.01 | 108.27 | +3.50 |
| fo4_inv_1_24 | rise | u9 | inv_1 | A-Y | 70.36 | 76.04 | -7.47 | 79.71 | +4.83 |
| fo4_inv_1_24 | rise | u10 | inv_1 | A-Y | 102.51 | 104.58 | -1.98 | 108.27 | +3.53 |
| fo4_inv_1_24 | rise | u11 | inv_1 | A-Y | 70.36 | 76.06 | -7.50 | 79.71 | +4.80 |
| fo4_inv_1_24 | rise | u12 | inv_1 | A-Y | 102.51 | 104.60 | -1.99 | 108.27 | +3.51 |
| fo4_inv_1_24 | rise | u13 | inv_1 | A-Y | 70.36 | 76.05 | -7.48 | 79.71 | +4.81 |
| fo4_inv_1_24 | rise | u14 | inv_1 | A-Y | 102.51 | 104.61 | -2.01 | 108.27 | +3.50 |
| fo4_inv_1_24 | rise | u15 | inv_1 | A-Y | 70.36 | 76.04 | -7.46 | 79.71 | +4.83 |
| fo4_inv_1_24 | rise | u16 | inv_1 | A-Y | 102.51 | 104.58 | -1.98 | 108.27 | +3.52 |
| fo4_inv_1_24 | rise | u17 | inv_1 | A-Y | 70.36 | 76.06 | -7.50 | 79.71 | +4.80 |
| fo4_inv_1_24 | rise | u18 | inv_1 | A-Y | 102.51 | 104.59 | -1.99 | 108.27 | +3.52 |
| fo4_inv_1_24 | rise | u19 | inv_1 | A-Y | 70.36 | 76.05 | -7.49 | 79.71 | +4.81 |
| fo4_inv_1_24 | rise | u20 | inv_1 | A-Y | 102.51 | 104.61 | -2.01 | 108.27 | +3.50 |
| fo4_inv_1_24 | rise | u21 | inv_1 | A-Y | 70.36 | 76.03 | -7.46 | 79.71 | +4.84 |
| fo4_inv_1_24 | rise | u22 | inv_1 | A-Y | 102.51 | 104.59 | -1.98 | 108.27 | +3.52 |
| fo4_inv_1_24 | rise | u23 | inv_1 | A-Y | 70.36 | 76.06 | -7.49 | 79.71 | +4.80 |
| fo4_inv_1_24 | rise | u24 | inv_1 | A-Y | 102.51 | 105.17 | -2.53 | 108.27 | +2.94 |
| fo4_inv_1_24 | fall | u1 | inv_1 | A-Y | 131.69 | 130.45 | +0.95 | 132.38 | +1.48 |
| fo4_inv_1_24 | fall | u2 | inv_1 | A-Y | 72.57 | 76.97 | -5.72 | 81.83 | +6.31 |
| fo4_inv_1_24 | fall | u3 | inv_1 | A-Y | 103.47 | 104.70 | -1.17 | 109.12 | +4.22 |
| fo4_inv_1_24 | fall | u4 | inv_1 | A-Y | 70.41 | 76.03 | -7.39 | 79.76 | +4.91 |
| fo4_inv_1_24 | fall | u5 | inv_1 | A-Y | 102.54 | 104.59 | -1.96 | 108.29 | +3.53 |
| fo4_inv_1_24 | fall | u6 | inv_1 | A-Y | 70.36 | 76.05 | -7.48 | 79.71 | +4.81 |
| fo4_inv_1_24 | fall | u7 | inv_1 | A-Y | 102.51 | 104.58 | -1.98 | 108.27 | +3.53 |
| fo4_inv_1_24 | fall | u8 | inv_1 | A-Y | 70.36 | 76.06 | -7.50 | 79.71 | +4.80 |
| fo4_inv_1_24 | fall | u9 | inv_1 | A-Y | 102.51 | 104.62 | -2.01 | 108.27 | +3.49 |
| fo4_inv_1_24 | fall | u10 | inv_1 | A-Y | 70.36 | 76.03 | -7.46 | 79.71 | +4.84 |
| fo4_inv_1_24 | fall | u11 | inv_1 | A-Y | 102.51 | 104.60 | -2.00 | 108.27 | +3.51 |
| fo4_inv_1_24 | fall | u12 | inv_1 | A-Y | 70.36 | 76.05 | -7.48 | 79.71 | +4.81 |
| fo4_inv_1_24 | fall | u13 | inv_1 | A-Y | 102.51 | 104.58 | -1.98 | 108.27 | +3.53 |
| fo4_inv_1_24 | fall | u14 | inv_1 | A-Y | 70.36 | 76.06 | -7.50 | 79.71 | +4.80 |
| fo4_inv_1_24 | fall | u15 | inv_1 | A-Y | 102.51 | 104.61 | -2.01 | 108.27 | +3.50 |
| fo4_inv_1_24 | fall | u16 | inv_1 | A-Y | 70.36 | 76.03 | -7.46 | 79.71 | +4.83 |
| fo4_inv_1_24 | fall | u17 | inv_1 | A-Y | 102.51 | 104.60 | -2.00 | 108.27 | +3.51 |
| fo4_inv_1_24 | fall | u18 | inv_1 | A-Y | 70.36 | 76.04 | -7.48 | 79.71 | +4.82 |
| fo4_inv_1_24 | fall | u19 | inv_1 | A-Y | 102.51 | 104.58 | -1.98 | 108.27 | +3.53 |
| fo4_inv_1_24 | fall | u20 | inv_1 | A-Y | 70.36 | 76.06 | -7.50 | 79.71 | +4.79 |
| fo4_inv_1_24 | fall | u21 | inv_1 | A-Y | 102.51 | 104.61 | -2.01 | 108.27 | +3.50 |
| fo4_inv_1_24 | fall | u22 | inv_1 | A-Y | 70.36 | 76.04 | -7.47 | 79.71 | +4.83 |
| fo4_inv_1_24 | fall | u23 | inv_1 | A-Y | 102.51 | 104.61 | -2.00 | 108.27 | +3.50 |
| fo4_inv_1_24 | fall | u24 | inv_1 | A-Y | 70.36 | 75.94 | -7.35 | 79.71 | +4.96 |
| path_a | rise | u1 | inv_1 | A-Y | 51.82 | 52.19 | -0.70 | 58.08 | +11.29 |
| path_a | rise | u2 | nand2_2 | A-Y | 64.74 | 61.14 | +5.88 | 67.78 | +10.86 |
| path_a | rise | u3 | inv_4 | A-Y | 77.93 | 77.72 | +0.26 | 78.77 | +1.35 |
| path_a | rise | u4 | nor3_1 | A-Y | 224.47 | 222.92 | +0.69 | 224.75 | +0.82 |
| path_a | fall | u1 | inv_1 | A-Y | 94.47 | 93.37 | +1.17 | 96.05 | +2.87 |
| path_a | fall | u2 | nand2_2 | A-Y | 57.80 | 54.55 | +5.96 | 65.18 | +19.49 |
| path_a | fall | u3 | inv_4 | A-Y | 126.16 | 128.89 | -2.12 | 130.86 | +1.53 |
| path_a | fall | u4 | nor3_1 | A-Y | 85.81 | 85.57 | +0.28 | 86.07 | +0.58 |
| path_b | rise | u1 | nand2_2 | B-Y | 46.64 | 46.73 | -0.20 | 49.10 | +5.07 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 85.30 | 84.69 | +0.72 | 86.96 | +2.68 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 59.31 | 60.73 | -2.33 | 63.14 | +3.98 |
| path_b | rise | u4 | inv_1 | A-Y | 42.72 | 41.36 | +3.28 | 45.66 | +10.39 |
| path_b | rise | u5 | nor3_1 | C-Y | 40.66 | 42.34 | -3.96 | 41.42 | -2.16 |
| path_b | fall | u1 | nand2_2 | B-Y | 75.91 | 76.00 | -0.12 | 76.59 | +0.77 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 48.27 | 44.24 | +9.10 | 51.59 | +16.60 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 105.51 | 103.45 | +1.99 | 107.55 | +3.96 |
| path_b | fall | u4 | inv_1 | A-Y | 36.17 | 34.40 | +5.13 | 40.32 | +17.19 |
| path_b | fall | u5 | nor3_1 | C-Y | 162.49 | 160.10 | +1.49 | 163.54 | +2.15 |
| path_c | rise | u1 | inv_1 | A-Y | 62.54 | 62.65 | -0.17 | 70.29 | +12.20 |
| path_c | rise | u2 | inv_1 | A-Y | 45.08 | 45.29 | -0.46 | 49.04 | +8.29 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 41.80 | 41.82 | -0.04 | 46.19 | +10.46 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 190.13 | 191.18 | -0.55 | 193.51 | +1.22 |
| path_c | rise | u5 | inv_4 | A-Y | 37.73 | 38.56 | -2.15 | 42.19 | +9.41 |
| path_c | rise | u6 | nand2_2 | A-Y | 69.00 | 66.95 | +3.06 | 70.83 | +5.80 |
| path_c | fall | u1 | inv_1 | A-Y | 114.60 | 112.65 | +1.73 | 115.16 | +2.23 |
| path_c | fall | u2 | inv_1 | A-Y | 34.66 | 37.29 | -7.05 | 37.67 | +1.02 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 53.76 | 49.88 | +7.77 | 55.39 | +11.04 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 62.36 | 66.40 | -6.09 | 70.84 | +6.69 |
| path_c | fall | u5 | inv_4 | A-Y | 41.24 | 45.62 | -9.59 | 44.98 | -1.39 |
| path_c | fall | u6 | nand2_2 | A-Y | 51.82 | 52.41 | -1.13 | 52.66 | +0.47 |
| path_c_pairs_1 | rise | u1 | inv_1 | A-Y | 62.54 | 62.65 | -0.17 | 70.29 | +12.20 |
| path_c_pairs_1 | rise | u2 | inv_1 | A-Y | 45.08 | 45.29 | -0.46 | 49.04 | +8.29 |
| path_c_pairs_1 | rise | u3 | o21ai_1 | B1-Y | 41.80 | 41.82 | -0.04 | 46.19 | +10.46 |
| path_c_pairs_1 | rise | u4 | a21oi_1 | B1-Y | 190.13 | 192.52 | -1.24 | 193.51 | +0.51 |
| path_c_pairs_1 | rise | u5 | inv_4 | A-Y | 29.33 | 29.87 | -1.80 | 31.91 | +6.84 |
| path_c_pairs_1 | rise | a1 | a21oi_1 | B1-Y | 190.35 | 190.31 | +0.02 | 192.66 | +1.23 |
| path_c_pairs_1 | rise | b1 | inv_4 | A-Y | 37.73 | 38.54 | -2.10 | 42.19 | +9.47 |
| path_c_pairs_1 | rise | u6 | nand2_2 | A-Y | 69.00 | 66.91 | +3.13 | 70.83 | +5.86 |
| path_c_pairs_1 | fall | u1 | inv_1 | A-Y | 114.60 | 112.65 | +1.73 | 115.16 | +2.23 |
| path_c_pairs_1 | fall | u2 | inv_1 | A-Y | 34.66 | 37.29 | -7.05 | 37.67 | +1.02 |
| path_c_pairs_1 | fall | u3 | o21ai_1 | B1-Y | 53.76 | 49.88 | +7.77 | 55.39 | +11.04 |
| path_c_pairs_1 | fall | u4 | a21oi_1 | B1-Y | 62.36 | 66.36 | -6.02 | 70.84 | +6.76 |
| path_c_pairs_1 | fall | u5 | inv_4 | A-Y | 35.25 | 39.41 | -10.56 | 38.25 | -2.95 |
| path_c_pairs_1 | fall | a1 | a21oi_1 | B1-Y | 41.68 | 43.17 | -3.46 | 49.32 | +14.24 |
| path_c_pairs_1 | fall | b1 | inv_4 | A-Y | 38.15 | 41.22 | -7.44 | 42.16 | +2.29 |
| path_c_pairs_1 | fall | u6 | nand2_2 | A-Y | 51.20 | 52.17 | -1.86 | 52.09 | -0.16 |
| path_c_pairs_2 | rise | u1 | inv_1 | A-Y | 62.54 | 62.65 | -0.17 | 70.29 | +12.20 |
| path_c_pairs_2 | rise | u2 | inv_1 | A-Y | 45.08 | 45.29 | -0.46 | 49.04 | +8.29 |
| path_c_pairs_2 | rise | u3 | o21ai_1 | B1-Y | 41.80 | 41.82 | -0.04 | 46.19 | +10.46 |
| path_c_pairs_2 | rise | u4 | a21oi_1 | B1-Y | 190.13 | 192.52 | -1.24 | 193.51 | +0.51 |
| path_c_pairs_2 | rise | u5 | inv_4 | A-Y | 29.33 | 29.87 | -1.80 | 31.91 | +6.84 |
| path_c_pairs_2 | rise | a1 | a21oi_1 | B1-Y | 190.35 | 191.66 | -0.68 | 192.66 | +0.52 |
| path_c_pairs_2 | rise | b1 | inv_4 | A-Y | 29.33 | 29.87 | -1.80 | 31.91 | +6.84 |
| path_c_pairs_2 | rise | a2 | a21oi_1 | B1-Y | 190.35 | 190.28 | +0.04 | 192.66 | +1.25 |
| path_c_pairs_2 | rise | b2 | inv_4 | A-Y | 37.73 | 38.55 | -2.12 | 42.19 | +9.45 |
| path_c_pairs_2 | rise | u6 | nand2_2 | A-Y | 69.00 | 66.91 | +3.13 | 70.83 | +5.87 |
| path_c_pairs_2 | fall | u1 | inv_1 | A-Y | 114.60 | 112.65 | +1.73 | 115.16 | +2.23 |
| path_c_pairs_2 | fall | u2 | inv_1 | A-Y | 34.66 | 37.29 | -7.05 | 37.67 | +1.02 |
| path_c_pairs_2 | fall | u3 | o21ai_1 | B1-Y | 53.76 | 49.88 | +7.77 | 55.39 | +11.04 |
| path_c_pairs_2 | fall | u4 | a21oi_1 | B1-Y | 62.36 | 66.36 | -6.02 | 70.84 | +6.76 |
| path_c_pairs_2 | fall | u5 | inv_4 | A-Y | 35.25 | 39.41 | -10.56 | 38.25 | -2.95 |
| path_c_pairs_2 | fall | a1 | a21oi_1 | B1-Y | 41.68 | 43.12 | -3.34 | 49.32 | +14.37 |
| path_c_pairs_2 | fall | b1 | inv_4 | A-Y | 32.55 | 35.28 | -7.75 | 35.80 | +1.47 |
| path_c_pairs_2 | fall | a2 | a21oi_1 | B1-Y | 41.07 | 42.72 | -3.86 | 48.76 | +14.15 |
| path_c_pairs_2 | fall | b2 | inv_4 | A-Y | 38.10 | 41.18 | -7.48 | 42.11 | +2.25 |
| path_c_pairs_2 | fall | u6 | nand2_2 | A-Y | 51.19 | 52.17 | -1.88 | 52.08 | -0.18 |
| path_c_pairs_6 | rise | u1 | inv_1 | A-Y | 62.54 | 62.65 | -0.17 | 70.29 | +12.20 |
| path_c_pairs_6 | rise | u2 | inv_1 | A-Y | 45.08 | 45.29 | -0.46 | 49.04 | +8.29 |
| path_c_pairs_6 | rise | u3 | o21ai_1 | B1-Y | 41.80 | 41.82 | -0.04 | 46.19 | +10.46 |
| path_c_pairs_6 | rise | u4 | a21oi_1 | B1-Y | 190.13 | 192.52 | -1.24 | 193.51 | +0.51 |
| path_c_pairs_6 | rise | u5 | inv_4 | A-Y | 29.33 | 29.87 | -1.80 | 31.91 | +6.84 |
| path_c_pairs_6 | rise | a1 | a21oi_1 | B1-Y | 190.35 | 191.66 | -0.68 | 192.66 | +0.52 |
| path_c_pairs_6 | rise | b1 | inv_4 | A-Y | 29.33 | 29.87 | -1.79 | 31.91 | +6.84 |
| path_c_pairs_6 | rise | a2 | a21oi_1 | B1-Y | 190.35 | 191.63 | -0.67 | 192.66 | +0.54 |
| path_c_pairs_6 | rise | b2 | inv_4 | A-Y | 29.33 | 29.87 | -1.79 | 31.91 | +6.85 |
| path_c_pairs_6 | rise | a3 | a21oi_1 | B1-Y | 190.35 | 191.63 | -0.67 | 192.66 | +0.54 |
| path_c_pairs_6 | rise | b3 | inv_4 | A-Y | 29.33 | 29.86 | -1.79 | 31.91 | +6.85 |
| path_c_pairs_6 | rise | a4 | a21oi_1 | B1-Y | 190.35 | 191.63 | -0.67 | 192.66 | +0.54 |
| path_c_pairs_6 | rise | b4 | inv_4 | A-Y | 29.33 | 29.86 | -1.79 | 31.91 | +6.85 |
| path_c_pairs_6 | rise | a5 | a21oi_1 | B1-Y | 190.35 | 191.63 | -0.67 | 192.66 | +0.54 |
| path_c_pairs_6 | rise | b5 | inv_4 | A-Y | 29.33 | 29.87 | -1.80 | 31.91 | +6.84 |
| path_c_pairs_6 | rise | a6 | a21oi_1 | B1-Y | 190.35 | 190.28 | +0.04 | 192.66 | +1.25 |
| path_c_pairs_6 | rise | b6 | inv_4 | A-Y | 37.73 | 38.55 | -2.12 | 42.19 | +9.45 |
| path_c_pairs_6 | rise | u6 | nand2_2 | A-Y | 69.00 | 66.91 | +3.13 | 70.83 | +5.87 |
| path_c_pairs_6 | fall | u1 | inv_1 | A-Y | 114.60 | 112.65 | +1.73 | 115.16 | +2.23 |
| path_c_pairs_6 | fall | u2 | inv_1 | A-Y | 34.66 | 37.29 | -7.05 | 37.67 | +1.02 |
| path_c_pairs_6 | fall | u3 | o21ai_1 | B1-Y | 53.76 | 49.88 | +7.77 | 55.39 | +11.04 |
| path_c_pairs_6 | fall | u4 | a21oi_1 | B1-Y | 62.36 | 66.36 | -6.02 | 70.84 | +6.76 |
| path_c_pairs_6 | fall | u5 | inv_4 | A-Y | 35.25 | 39.41 | -10.56 | 38.25 | -2.95 |
| path_c_pairs_6 | fall | a1 | a21oi_1 | B1-Y | 41.68 | 43.12 | -3.34 | 49.32 | +14.37 |
| path_c_pairs_6 | fall | b1 | inv_4 | A-Y | 32.55 | 35.28 | -7.75 | 35.80 | +1.46 |
| path_c_pairs_6 | fall | a2 | a21oi_1 | B1-Y | 41.07 | 42.67 | -3.74 | 48.76 | +14.28 |
| path_c_pairs_6 | fall | b2 | inv_4 | A-Y | 32.50 | 35.25 | -7.80 | 35.75 | +1.42 |
| path_c_pairs_6 | fall | a3 | a21oi_1 | B1-Y | 41.06 | 42.66 | -3.75 | 48.75 | +14.27 |
| path_c_pairs_6 | fall | b3 | inv_4 | A-Y | 32.50 | 35.25 | -7.80 | 35.75 | +1.42 |
| path_c_pairs_6 | fall | a4 | a21oi_1 | B1-Y | 41.06 | 42.66 | -3.75 | 48.75 | +14.27 |
| path_c_pairs_6 | fall | b4 | inv_4 | A-Y | 32.50 | 35.25 | -7.80 | 35.75 | +1.42 |
| path_c_pairs_6 | fall | a5 | a21oi_1 | B1-Y | 41.06 | 42.66 | -3.76 | 48.75 | +14.27 |
| path_c_pairs_6 | fall | b5 | inv_4 | A-Y | 32.50 | 35.25 | -7.80 | 35.75 | +1.42 |
| path_c_pairs_6 | fall | a6 | a21oi_1 | B1-Y | 41.06 | 42.71 | -3.87 | 48.75 | +14.13 |
| path_c_pairs_6 | fall | b6 | inv_4 | A-Y | 38.09 | 41.18 | -7.51 | 42.11 | +2.26 |
| path_c_pairs_6 | fall | u6 | nand2_2 | A-Y | 51.19 | 52.17 | -1.88 | 52.08 | -0.18 |
| path_d | rise | u1 | inv_4 | A-Y | 30.79 | 30.77 | +0.07 | 33.58 | +9.14 |
| path_d | rise | u2 | nand2_2 | A-Y | 39.96 | 36.48 | +9.55 | 41.29 | +13.19 |
| path_d | rise | u3 | nand2_2 | B-Y | 30.99 | 31.77 | -2.47 | 33.08 | +4.11 |
| path_d | rise | u4 | nor3_1 | B-Y | 125.68 | 125.73 | -0.04 | 126.99 | +1.00 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 71.98 | 73.06 | -1.48 | 76.17 | +4.25 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 95.80 | 91.84 | +4.31 | 98.00 | +6.70 |
| path_d | rise | u7 | inv_1 | A-Y | 38.46 | 36.54 | +5.26 | 38.59 | +5.61 |
| path_d | fall | u1 | inv_4 | A-Y | 59.52 | 58.65 | +1.49 | 60.15 | +2.56 |
| path_d | fall | u2 | nand2_2 | A-Y | 35.08 | 33.23 | +5.56 | 38.32 | +15.31 |
| path_d | fall | u3 | nand2_2 | B-Y | 40.53 | 41.68 | -2.76 | 42.89 | +2.91 |
| path_d | fall | u4 | nor3_1 | B-Y | 31.68 | 31.77 | -0.29 | 34.00 | +7.01 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 98.13 | 96.31 | +1.89 | 100.94 | +4.80 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 52.12 | 52.10 | +0.03 | 56.66 | +8.74 |
| path_d | fall | u7 | inv_1 | A-Y | 38.88 | 41.10 | -5.41 | 40.91 | -0.47 |
| short_inv_1_fo4 | rise | u1 | inv_1 | A-Y | 39.30 | 39.73 | -1.09 | 43.43 | +9.30 |
| short_inv_1_fo4 | rise | u2 | inv_1 | A-Y | 88.66 | 84.51 | +4.91 | 90.87 | +7.53 |
| short_inv_1_fo4 | fall | u1 | inv_1 | A-Y | 73.83 | 72.76 | +1.47 | 74.07 | +1.80 |
| short_inv_1_fo4 | fall | u2 | inv_1 | A-Y | 51.82 | 48.86 | +6.06 | 59.22 | +21.21 |
| short_inv_1_inv4 | rise | u1 | inv_1 | A-Y | 39.30 | 39.73 | -1.09 | 43.43 | +9.30 |
| short_inv_1_inv4 | rise | u2 | inv_1 | A-Y | 88.66 | 83.54 | +6.12 | 90.87 | +8.77 |
| short_inv_1_inv4 | fall | u1 | inv_1 | A-Y | 73.83 | 72.76 | +1.47 | 74.07 | +1.80 |
| short_inv_1_inv4 | fall | u2 | inv_1 | A-Y | 51.82 | 48.93 | +5.92 | 59.22 | +21.04 |
| short_inv_1_mixed | rise | u1 | inv_1 | A-Y | 39.30 | 39.78 | -1.21 | 43.43 | +9.17 |
| short_inv_1_mixed | rise | u2 | inv_1 | A-Y | 124.02 | 121.51 | +2.06 | 127.26 | +4.73 |
| short_inv_1_mixed | fall | u1 | inv_1 | A-Y | 73.83 | 73.00 | +1.14 | 74.07 | +1.47 |
| short_inv_1_mixed | fall | u2 | inv_1 | A-Y | 69.15 | 66.04 | +4.70 | 78.14 | +18.32 |
| short_nor3_1_fo4 | rise | u1 | inv_1 | A-Y | 38.93 | 39.30 | -0.93 | 43.43 | +10.52 |
| short_nor3_1_fo4 | rise | u2 | nor3_1 | C-Y | 254.32 | 266.94 | -4.73 | 257.54 | -3.52 |
| short_nor3_1_fo4 | fall | u1 | inv_1 | A-Y | 72.85 | 71.57 | +1.78 | 74.07 | +3.49 |
| short_nor3_1_fo4 | fall | u2 | nor3_1 | C-Y | 54.30 | 52.62 | +3.20 | 62.09 | +18.01 |
| short_nor3_1_inv4 | rise | u1 | inv_1 | A-Y | 38.93 | 39.30 | -0.93 | 43.43 | +10.52 |
| short_nor3_1_inv4 | rise | u2 | nor3_1 | C-Y | 254.32 | 258.02 | -1.43 | 257.54 | -0.18 |
| short_nor3_1_inv4 | fall | u1 | inv_1 | A-Y | 72.85 | 71.57 | +1.79 | 74.07 | +3.49 |
| short_nor3_1_inv4 | fall | u2 | nor3_1 | C-Y | 54.30 | 52.68 | +3.08 | 62.09 | +17.87 |
| short_o21ai_1_fo4 | rise | u1 | inv_1 | A-Y | 37.04 | 37.35 | -0.84 | 40.25 | +7.75 |
| short_o21ai_1_fo4 | rise | u2 | o21ai_1 | B1-Y | 127.63 | 125.66 | +1.57 | 129.76 | +3.27 |
| short_o21ai_1_fo4 | fall | u1 | inv_1 | A-Y | 67.92 | 67.41 | +0.76 | 69.51 | +3.11 |
| short_o21ai_1_fo4 | fall | u2 | o21ai_1 | B1-Y | 79.28 | 76.94 | +3.04 | 91.59 | +19.04 |
| short_o21ai_1_inv4 | rise | u1 | inv_1 | A-Y | 37.04 | 37.35 | -0.84 | 40.25 | +7.75 |
| short_o21ai_1_inv4 | rise | u2 | o21ai_1 | B1-Y | 127.63 | 124.10 | +2.85 | 129.76 | +4.56 |
| short_o21ai_1_inv4 | fall | u1 | inv_1 | A-Y | 67.92 | 67.41 | +0.76 | 69.51 | +3.12 |
| short_o21ai_1_inv4 | fall | u2 | o21ai_1 | B1-Y | 79.28 | 76.98 | +2.98 | 91.59 | +18.97 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 32 |
| paths missing 10% | 0 |
| paths missing the 3% target | 9 |
| worst path error, % | 4.24 |
| worst stage error, % | 10.56 |
| median stage error, % | 2.01 |
| worst stage error with the slow swing, % | 21.21 |
| median stage error with the slow swing, % | 4.80 |
| worst path error with the slow swing, % | 11.60 |
| OpenSTA wall time, s (both runs) | 0.2 |
| ngspice wall time, s (one model load a deck included) | 95.5 |
