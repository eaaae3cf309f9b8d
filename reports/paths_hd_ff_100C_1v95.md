# Timed paths against ngspice: hd at ff_100C_1v95

Made by `skreff verify --paths --lib hd --corner ff_100C_1v95` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hd/ff_100C_1v95.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, in decks of at most 40 cells. The input edge is the library's driver waveform with a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the delay-matched capacitance of each edge; the last columns are OpenSTA with the slow-swing capacitance on both edges instead, for comparison.

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | slow swing, error % |
|---|---|---|---|---|---|---|---|
| fo4_inv_1_12 | rise | 12 | 843.86 | 841.44 | +0.29 | 0.03 | +3.20 |
| fo4_inv_1_12 | fall | 12 | 863.71 | 858.98 | +0.55 | 0.06 | +3.11 |
| fo4_inv_1_24 | rise | 24 | 1685.57 | 1679.88 | +0.34 | 0.03 | +3.19 |
| fo4_inv_1_24 | fall | 24 | 1705.42 | 1697.43 | +0.47 | 0.05 | +3.14 |
| path_a | rise | 4 | 306.18 | 296.88 | +3.13 | 0.31 | +4.19 |
| path_a | fall | 4 | 283.56 | 277.21 | +2.29 | 0.23 | +4.75 |
| path_b | rise | 5 | 201.08 | 195.78 | +2.71 | 0.27 | +4.19 |
| path_b | fall | 5 | 304.33 | 295.16 | +3.11 | 0.31 | +4.85 |
| path_c | rise | 6 | 327.39 | 319.79 | +2.38 | 0.24 | +4.71 |
| path_c | fall | 6 | 269.10 | 265.22 | +1.46 | 0.15 | +3.10 |
| path_c_pairs_1 | rise | 8 | 480.01 | 469.15 | +2.31 | 0.23 | +3.29 |
| path_c_pairs_1 | fall | 8 | 325.03 | 321.97 | +0.95 | 0.09 | +3.81 |
| path_c_pairs_2 | rise | 10 | 632.64 | 618.53 | +2.28 | 0.23 | +2.56 |
| path_c_pairs_2 | fall | 10 | 381.12 | 378.72 | +0.63 | 0.06 | +4.36 |
| path_c_pairs_6 | rise | 18 | 1243.15 | 1216.04 | +2.23 | 0.22 | +1.42 |
| path_c_pairs_6 | fall | 18 | 605.51 | 605.68 | -0.03 | 0.00 | +5.53 |
| path_d | rise | 7 | 299.47 | 289.88 | +3.31 | 0.33 | +4.92 |
| path_d | fall | 7 | 266.10 | 258.40 | +2.98 | 0.30 | +5.23 |
| short_inv_1_fo4 | rise | 2 | 104.25 | 101.54 | +2.67 | 0.27 | +3.43 |
| short_inv_1_fo4 | fall | 2 | 93.93 | 88.95 | +5.60 | 0.56 | +9.09 |
| short_inv_1_inv4 | rise | 2 | 104.25 | 99.49 | +4.78 | 0.48 | +5.56 |
| short_inv_1_inv4 | fall | 2 | 93.93 | 88.90 | +5.66 | 0.57 | +9.15 |
| short_inv_1_mixed | rise | 2 | 137.09 | 136.09 | +0.74 | 0.07 | +2.26 |
| short_inv_1_mixed | fall | 2 | 108.76 | 103.36 | +5.23 | 0.52 | +8.88 |
| short_nor3_1_fo4 | rise | 2 | 206.59 | 212.58 | -2.82 | 0.28 | -3.84 |
| short_nor3_1_fo4 | fall | 2 | 97.21 | 91.04 | +6.78 | 0.68 | +9.30 |
| short_nor3_1_inv4 | rise | 2 | 206.59 | 205.79 | +0.39 | 0.04 | -0.67 |
| short_nor3_1_inv4 | fall | 2 | 97.21 | 90.99 | +6.84 | 0.68 | +9.36 |
| short_o21ai_1_fo4 | rise | 2 | 121.26 | 120.90 | +0.30 | 0.03 | -0.16 |
| short_o21ai_1_fo4 | fall | 2 | 111.99 | 107.40 | +4.27 | 0.43 | +11.04 |
| short_o21ai_1_inv4 | rise | 2 | 121.26 | 117.43 | +3.27 | 0.33 | +2.79 |
| short_o21ai_1_inv4 | fall | 2 | 111.99 | 107.30 | +4.37 | 0.44 | +11.15 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | slow swing ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| fo4_inv_1_12 | rise | u1 | inv_1 | A-Y | 53.46 | 53.57 | -0.21 | 59.19 | +10.49 |
| fo4_inv_1_12 | rise | u2 | inv_1 | A-Y | 88.93 | 87.37 | +1.78 | 88.13 | +0.87 |
| fo4_inv_1_12 | rise | u3 | inv_1 | A-Y | 52.13 | 53.05 | -1.74 | 57.13 | +7.69 |
| fo4_inv_1_12 | rise | u4 | inv_1 | A-Y | 88.20 | 86.70 | +1.73 | 87.13 | +0.50 |
| fo4_inv_1_12 | rise | u5 | inv_1 | A-Y | 52.11 | 53.05 | -1.76 | 57.09 | +7.62 |
| fo4_inv_1_12 | rise | u6 | inv_1 | A-Y | 88.18 | 86.69 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_12 | rise | u7 | inv_1 | A-Y | 52.10 | 53.05 | -1.79 | 57.08 | +7.60 |
| fo4_inv_1_12 | rise | u8 | inv_1 | A-Y | 88.18 | 86.69 | +1.72 | 87.11 | +0.48 |
| fo4_inv_1_12 | rise | u9 | inv_1 | A-Y | 52.10 | 53.05 | -1.79 | 57.08 | +7.59 |
| fo4_inv_1_12 | rise | u10 | inv_1 | A-Y | 88.18 | 86.69 | +1.72 | 87.11 | +0.49 |
| fo4_inv_1_12 | rise | u11 | inv_1 | A-Y | 52.10 | 53.06 | -1.80 | 57.08 | +7.58 |
| fo4_inv_1_12 | rise | u12 | inv_1 | A-Y | 88.18 | 88.47 | -0.33 | 87.11 | -1.54 |
| fo4_inv_1_12 | fall | u1 | inv_1 | A-Y | 107.81 | 106.62 | +1.12 | 105.08 | -1.44 |
| fo4_inv_1_12 | fall | u2 | inv_1 | A-Y | 53.60 | 53.37 | +0.43 | 58.75 | +10.08 |
| fo4_inv_1_12 | fall | u3 | inv_1 | A-Y | 89.00 | 86.90 | +2.42 | 87.92 | +1.18 |
| fo4_inv_1_12 | fall | u4 | inv_1 | A-Y | 52.14 | 53.04 | -1.70 | 57.12 | +7.68 |
| fo4_inv_1_12 | fall | u5 | inv_1 | A-Y | 88.20 | 86.70 | +1.73 | 87.12 | +0.49 |
| fo4_inv_1_12 | fall | u6 | inv_1 | A-Y | 52.11 | 53.05 | -1.76 | 57.09 | +7.62 |
| fo4_inv_1_12 | fall | u7 | inv_1 | A-Y | 88.18 | 86.69 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_12 | fall | u8 | inv_1 | A-Y | 52.10 | 53.05 | -1.79 | 57.08 | +7.60 |
| fo4_inv_1_12 | fall | u9 | inv_1 | A-Y | 88.18 | 86.69 | +1.72 | 87.11 | +0.48 |
| fo4_inv_1_12 | fall | u10 | inv_1 | A-Y | 52.10 | 53.05 | -1.79 | 57.08 | +7.59 |
| fo4_inv_1_12 | fall | u11 | inv_1 | A-Y | 88.18 | 86.69 | +1.72 | 87.11 | +0.49 |
| fo4_inv_1_12 | fall | u12 | inv_1 | A-Y | 52.10 | 53.14 | -1.95 | 57.08 | +7.42 |
| fo4_inv_1_24 | rise | u1 | inv_1 | A-Y | 53.46 | 53.57 | -0.21 | 59.19 | +10.49 |
| fo4_inv_1_24 | rise | u2 | inv_1 | A-Y | 88.93 | 87.37 | +1.78 | 88.13 | +0.87 |
| fo4_inv_1_24 | rise | u3 | inv_1 | A-Y | 52.13 | 53.05 | -1.74 | 57.13 | +7.69 |
| fo4_inv_1_24 | rise | u4 | inv_1 | A-Y | 88.20 | 86.70 | +1.73 | 87.13 | +0.50 |
| fo4_inv_1_24 | rise | u5 | inv_1 | A-Y | 52.11 | 53.05 | -1.76 | 57.09 | +7.62 |
| fo4_inv_1_24 | rise | u6 | inv_1 | A-Y | 88.18 | 86.69 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | rise | u7 | inv_1 | A-Y | 52.10 | 53.05 | -1.79 | 57.08 | +7.60 |
| fo4_inv_1_24 | rise | u8 | inv_1 | A-Y | 88.18 | 86.69 | +1.72 | 87.11 | +0.48 |
| fo4_inv_1_24 | rise | u9 | inv_1 | A-Y | 52.10 | 53.05 | -1.79 | 57.08 | +7.59 |
| fo4_inv_1_24 | rise | u10 | inv_1 | A-Y | 88.18 | 86.69 | +1.72 | 87.11 | +0.49 |
| fo4_inv_1_24 | rise | u11 | inv_1 | A-Y | 52.10 | 53.06 | -1.80 | 57.08 | +7.59 |
| fo4_inv_1_24 | rise | u12 | inv_1 | A-Y | 88.18 | 86.69 | +1.72 | 87.11 | +0.48 |
| fo4_inv_1_24 | rise | u13 | inv_1 | A-Y | 52.10 | 53.05 | -1.79 | 57.08 | +7.60 |
| fo4_inv_1_24 | rise | u14 | inv_1 | A-Y | 88.18 | 86.70 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | rise | u15 | inv_1 | A-Y | 52.10 | 53.05 | -1.78 | 57.08 | +7.60 |
| fo4_inv_1_24 | rise | u16 | inv_1 | A-Y | 88.18 | 86.70 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | rise | u17 | inv_1 | A-Y | 52.10 | 53.05 | -1.78 | 57.08 | +7.61 |
| fo4_inv_1_24 | rise | u18 | inv_1 | A-Y | 88.18 | 86.70 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | rise | u19 | inv_1 | A-Y | 52.10 | 53.05 | -1.78 | 57.08 | +7.61 |
| fo4_inv_1_24 | rise | u20 | inv_1 | A-Y | 88.18 | 86.70 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | rise | u21 | inv_1 | A-Y | 52.10 | 53.05 | -1.78 | 57.08 | +7.60 |
| fo4_inv_1_24 | rise | u22 | inv_1 | A-Y | 88.18 | 86.69 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | rise | u23 | inv_1 | A-Y | 52.10 | 53.05 | -1.79 | 57.08 | +7.60 |
| fo4_inv_1_24 | rise | u24 | inv_1 | A-Y | 88.18 | 88.47 | -0.32 | 87.11 | -1.53 |
| fo4_inv_1_24 | fall | u1 | inv_1 | A-Y | 107.81 | 106.62 | +1.12 | 105.08 | -1.44 |
| fo4_inv_1_24 | fall | u2 | inv_1 | A-Y | 53.60 | 53.37 | +0.43 | 58.75 | +10.08 |
| fo4_inv_1_24 | fall | u3 | inv_1 | A-Y | 89.00 | 86.90 | +2.42 | 87.92 | +1.18 |
| fo4_inv_1_24 | fall | u4 | inv_1 | A-Y | 52.14 | 53.04 | -1.70 | 57.12 | +7.68 |
| fo4_inv_1_24 | fall | u5 | inv_1 | A-Y | 88.20 | 86.70 | +1.73 | 87.12 | +0.49 |
| fo4_inv_1_24 | fall | u6 | inv_1 | A-Y | 52.11 | 53.05 | -1.76 | 57.09 | +7.62 |
| fo4_inv_1_24 | fall | u7 | inv_1 | A-Y | 88.18 | 86.69 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | fall | u8 | inv_1 | A-Y | 52.10 | 53.05 | -1.79 | 57.08 | +7.60 |
| fo4_inv_1_24 | fall | u9 | inv_1 | A-Y | 88.18 | 86.69 | +1.72 | 87.11 | +0.48 |
| fo4_inv_1_24 | fall | u10 | inv_1 | A-Y | 52.10 | 53.05 | -1.79 | 57.08 | +7.59 |
| fo4_inv_1_24 | fall | u11 | inv_1 | A-Y | 88.18 | 86.69 | +1.72 | 87.11 | +0.49 |
| fo4_inv_1_24 | fall | u12 | inv_1 | A-Y | 52.10 | 53.05 | -1.80 | 57.08 | +7.59 |
| fo4_inv_1_24 | fall | u13 | inv_1 | A-Y | 88.18 | 86.69 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | fall | u14 | inv_1 | A-Y | 52.10 | 53.05 | -1.79 | 57.08 | +7.60 |
| fo4_inv_1_24 | fall | u15 | inv_1 | A-Y | 88.18 | 86.70 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | fall | u16 | inv_1 | A-Y | 52.10 | 53.05 | -1.78 | 57.08 | +7.61 |
| fo4_inv_1_24 | fall | u17 | inv_1 | A-Y | 88.18 | 86.70 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | fall | u18 | inv_1 | A-Y | 52.10 | 53.05 | -1.78 | 57.08 | +7.61 |
| fo4_inv_1_24 | fall | u19 | inv_1 | A-Y | 88.18 | 86.70 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | fall | u20 | inv_1 | A-Y | 52.10 | 53.05 | -1.78 | 57.08 | +7.61 |
| fo4_inv_1_24 | fall | u21 | inv_1 | A-Y | 88.18 | 86.70 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | fall | u22 | inv_1 | A-Y | 52.10 | 53.05 | -1.78 | 57.08 | +7.60 |
| fo4_inv_1_24 | fall | u23 | inv_1 | A-Y | 88.18 | 86.69 | +1.71 | 87.11 | +0.48 |
| fo4_inv_1_24 | fall | u24 | inv_1 | A-Y | 52.10 | 53.13 | -1.94 | 57.08 | +7.43 |
| path_a | rise | u1 | inv_1 | A-Y | 35.73 | 35.41 | +0.92 | 39.50 | +11.56 |
| path_a | rise | u2 | nand2_2 | A-Y | 55.31 | 48.64 | +13.71 | 54.84 | +12.75 |
| path_a | rise | u3 | inv_4 | A-Y | 61.13 | 59.85 | +2.14 | 60.94 | +1.82 |
| path_a | rise | u4 | nor3_1 | A-Y | 154.01 | 152.98 | +0.67 | 154.03 | +0.69 |
| path_a | fall | u1 | inv_1 | A-Y | 70.71 | 67.86 | +4.20 | 71.55 | +5.44 |
| path_a | fall | u2 | nand2_2 | A-Y | 44.11 | 41.77 | +5.60 | 48.28 | +15.59 |
| path_a | fall | u3 | inv_4 | A-Y | 109.83 | 109.83 | -0.00 | 111.60 | +1.61 |
| path_a | fall | u4 | nor3_1 | A-Y | 58.91 | 57.75 | +2.01 | 58.96 | +2.10 |
| path_b | rise | u1 | nand2_2 | B-Y | 28.42 | 28.48 | -0.20 | 30.04 | +5.49 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 64.82 | 62.55 | +3.62 | 64.96 | +3.84 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 41.21 | 41.67 | -1.10 | 43.13 | +3.51 |
| path_b | rise | u4 | inv_1 | A-Y | 34.76 | 30.91 | +12.45 | 34.23 | +10.74 |
| path_b | rise | u5 | nor3_1 | C-Y | 31.87 | 32.17 | -0.92 | 31.63 | -1.67 |
| path_b | fall | u1 | nand2_2 | B-Y | 53.23 | 52.83 | +0.76 | 53.75 | +1.74 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 37.35 | 34.41 | +8.53 | 39.38 | +14.43 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 79.35 | 76.25 | +4.06 | 78.79 | +3.33 |
| path_b | fall | u4 | inv_1 | A-Y | 21.43 | 20.69 | +3.59 | 24.30 | +17.46 |
| path_b | fall | u5 | nor3_1 | C-Y | 112.97 | 110.97 | +1.80 | 113.26 | +2.06 |
| path_c | rise | u1 | inv_1 | A-Y | 45.30 | 45.28 | +0.05 | 49.93 | +10.28 |
| path_c | rise | u2 | inv_1 | A-Y | 34.37 | 32.59 | +5.46 | 35.75 | +9.69 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 32.72 | 31.80 | +2.88 | 35.17 | +10.59 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 145.29 | 142.31 | +2.09 | 141.68 | -0.44 |
| path_c | rise | u5 | inv_4 | A-Y | 13.23 | 12.43 | +6.44 | 15.56 | +25.18 |
| path_c | rise | u6 | nand2_2 | A-Y | 56.49 | 55.38 | +2.01 | 56.78 | +2.54 |
| path_c | fall | u1 | inv_1 | A-Y | 91.07 | 89.79 | +1.42 | 88.86 | -1.04 |
| path_c | fall | u2 | inv_1 | A-Y | 21.12 | 20.72 | +1.94 | 22.85 | +10.29 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 41.88 | 36.44 | +14.93 | 40.89 | +12.21 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 46.40 | 48.99 | -5.28 | 50.59 | +3.28 |
| path_c | fall | u5 | inv_4 | A-Y | 28.11 | 28.85 | -2.57 | 29.38 | +1.83 |
| path_c | fall | u6 | nand2_2 | A-Y | 40.52 | 40.43 | +0.23 | 40.88 | +1.12 |
| path_c_pairs_1 | rise | u1 | inv_1 | A-Y | 45.30 | 45.28 | +0.05 | 49.93 | +10.28 |
| path_c_pairs_1 | rise | u2 | inv_1 | A-Y | 34.37 | 32.59 | +5.46 | 35.75 | +9.69 |
| path_c_pairs_1 | rise | u3 | o21ai_1 | B1-Y | 32.72 | 31.80 | +2.88 | 35.17 | +10.59 |
| path_c_pairs_1 | rise | u4 | a21oi_1 | B1-Y | 145.29 | 144.59 | +0.49 | 141.68 | -2.01 |
| path_c_pairs_1 | rise | u5 | inv_4 | A-Y | 7.26 | 4.89 | +48.34 | 8.80 | +79.80 |
| path_c_pairs_1 | rise | a1 | a21oi_1 | B1-Y | 145.36 | 142.20 | +2.22 | 140.94 | -0.89 |
| path_c_pairs_1 | rise | b1 | inv_4 | A-Y | 13.23 | 12.44 | +6.32 | 15.56 | +25.05 |
| path_c_pairs_1 | rise | u6 | nand2_2 | A-Y | 56.49 | 55.36 | +2.04 | 56.78 | +2.57 |
| path_c_pairs_1 | fall | u1 | inv_1 | A-Y | 91.07 | 89.79 | +1.42 | 88.86 | -1.04 |
| path_c_pairs_1 | fall | u2 | inv_1 | A-Y | 21.12 | 20.72 | +1.94 | 22.85 | +10.29 |
| path_c_pairs_1 | fall | u3 | o21ai_1 | B1-Y | 41.88 | 36.44 | +14.92 | 40.89 | +12.21 |
| path_c_pairs_1 | fall | u4 | a21oi_1 | B1-Y | 46.40 | 49.04 | -5.39 | 50.59 | +3.15 |
| path_c_pairs_1 | fall | u5 | inv_4 | A-Y | 23.38 | 23.82 | -1.83 | 23.89 | +0.31 |
| path_c_pairs_1 | fall | a1 | a21oi_1 | B1-Y | 34.59 | 34.82 | -0.66 | 38.73 | +11.23 |
| path_c_pairs_1 | fall | b1 | inv_4 | A-Y | 26.51 | 27.09 | -2.13 | 27.96 | +3.22 |
| path_c_pairs_1 | fall | u6 | nand2_2 | A-Y | 40.08 | 40.25 | -0.42 | 40.49 | +0.59 |
| path_c_pairs_2 | rise | u1 | inv_1 | A-Y | 45.30 | 45.28 | +0.05 | 49.93 | +10.28 |
| path_c_pairs_2 | rise | u2 | inv_1 | A-Y | 34.37 | 32.59 | +5.46 | 35.75 | +9.69 |
| path_c_pairs_2 | rise | u3 | o21ai_1 | B1-Y | 32.72 | 31.80 | +2.88 | 35.17 | +10.59 |
| path_c_pairs_2 | rise | u4 | a21oi_1 | B1-Y | 145.29 | 144.59 | +0.49 | 141.68 | -2.01 |
| path_c_pairs_2 | rise | u5 | inv_4 | A-Y | 7.26 | 4.89 | +48.33 | 8.80 | +79.79 |
| path_c_pairs_2 | rise | a1 | a21oi_1 | B1-Y | 145.36 | 144.47 | +0.62 | 140.94 | -2.44 |
| path_c_pairs_2 | rise | b1 | inv_4 | A-Y | 7.26 | 4.92 | +47.51 | 8.81 | +79.01 |
| path_c_pairs_2 | rise | a2 | a21oi_1 | B1-Y | 145.36 | 142.19 | +2.23 | 140.94 | -0.88 |
| path_c_pairs_2 | rise | b2 | inv_4 | A-Y | 13.23 | 12.44 | +6.36 | 15.56 | +25.09 |
| path_c_pairs_2 | rise | u6 | nand2_2 | A-Y | 56.49 | 55.36 | +2.04 | 56.78 | +2.56 |
| path_c_pairs_2 | fall | u1 | inv_1 | A-Y | 91.07 | 89.79 | +1.42 | 88.86 | -1.04 |
| path_c_pairs_2 | fall | u2 | inv_1 | A-Y | 21.12 | 20.72 | +1.94 | 22.85 | +10.29 |
| path_c_pairs_2 | fall | u3 | o21ai_1 | B1-Y | 41.88 | 36.44 | +14.92 | 40.89 | +12.21 |
| path_c_pairs_2 | fall | u4 | a21oi_1 | B1-Y | 46.40 | 49.04 | -5.39 | 50.59 | +3.15 |
| path_c_pairs_2 | fall | u5 | inv_4 | A-Y | 23.38 | 23.82 | -1.84 | 23.89 | +0.30 |
| path_c_pairs_2 | fall | a1 | a21oi_1 | B1-Y | 34.59 | 34.86 | -0.78 | 38.73 | +11.09 |
| path_c_pairs_2 | fall | b1 | inv_4 | A-Y | 22.00 | 22.20 | -0.91 | 22.69 | +2.20 |
| path_c_pairs_2 | fall | a2 | a21oi_1 | B1-Y | 34.13 | 34.51 | -1.11 | 38.32 | +11.03 |
| path_c_pairs_2 | fall | b2 | inv_4 | A-Y | 26.48 | 27.07 | -2.19 | 27.94 | +3.21 |
| path_c_pairs_2 | fall | u6 | nand2_2 | A-Y | 40.08 | 40.25 | -0.43 | 40.48 | +0.57 |
| path_c_pairs_6 | rise | u1 | inv_1 | A-Y | 45.30 | 45.28 | +0.05 | 49.93 | +10.28 |
| path_c_pairs_6 | rise | u2 | inv_1 | A-Y | 34.37 | 32.59 | +5.46 | 35.75 | +9.69 |
| path_c_pairs_6 | rise | u3 | o21ai_1 | B1-Y | 32.72 | 31.80 | +2.88 | 35.17 | +10.59 |
| path_c_pairs_6 | rise | u4 | a21oi_1 | B1-Y | 145.29 | 144.59 | +0.49 | 141.68 | -2.01 |
| path_c_pairs_6 | rise | u5 | inv_4 | A-Y | 7.26 | 4.89 | +48.33 | 8.80 | +79.79 |
| path_c_pairs_6 | rise | a1 | a21oi_1 | B1-Y | 145.36 | 144.47 | +0.62 | 140.94 | -2.44 |
| path_c_pairs_6 | rise | b1 | inv_4 | A-Y | 7.26 | 4.92 | +47.50 | 8.81 | +78.99 |
| path_c_pairs_6 | rise | a2 | a21oi_1 | B1-Y | 145.36 | 144.46 | +0.62 | 140.94 | -2.44 |
| path_c_pairs_6 | rise | b2 | inv_4 | A-Y | 7.26 | 4.92 | +47.46 | 8.81 | +78.94 |
| path_c_pairs_6 | rise | a3 | a21oi_1 | B1-Y | 145.36 | 144.45 | +0.63 | 140.94 | -2.43 |
| path_c_pairs_6 | rise | b3 | inv_4 | A-Y | 7.26 | 4.92 | +47.54 | 8.81 | +79.04 |
| path_c_pairs_6 | rise | a4 | a21oi_1 | B1-Y | 145.36 | 144.45 | +0.63 | 140.94 | -2.43 |
| path_c_pairs_6 | rise | b4 | inv_4 | A-Y | 7.26 | 4.92 | +47.48 | 8.81 | +78.96 |
| path_c_pairs_6 | rise | a5 | a21oi_1 | B1-Y | 145.36 | 144.46 | +0.62 | 140.94 | -2.44 |
| path_c_pairs_6 | rise | b5 | inv_4 | A-Y | 7.26 | 4.92 | +47.50 | 8.81 | +78.99 |
| path_c_pairs_6 | rise | a6 | a21oi_1 | B1-Y | 145.36 | 142.18 | +2.24 | 140.94 | -0.87 |
| path_c_pairs_6 | rise | b6 | inv_4 | A-Y | 13.23 | 12.44 | +6.34 | 15.56 | +25.07 |
| path_c_pairs_6 | rise | u6 | nand2_2 | A-Y | 56.49 | 55.36 | +2.04 | 56.78 | +2.57 |
| path_c_pairs_6 | fall | u1 | inv_1 | A-Y | 91.07 | 89.79 | +1.42 | 88.86 | -1.04 |
| path_c_pairs_6 | fall | u2 | inv_1 | A-Y | 21.12 | 20.72 | +1.94 | 22.85 | +10.29 |
| path_c_pairs_6 | fall | u3 | o21ai_1 | B1-Y | 41.88 | 36.44 | +14.92 | 40.89 | +12.21 |
| path_c_pairs_6 | fall | u4 | a21oi_1 | B1-Y | 46.40 | 49.04 | -5.39 | 50.59 | +3.15 |
| path_c_pairs_6 | fall | u5 | inv_4 | A-Y | 23.38 | 23.82 | -1.84 | 23.89 | +0.30 |
| path_c_pairs_6 | fall | a1 | a21oi_1 | B1-Y | 34.59 | 34.86 | -0.78 | 38.73 | +11.09 |
| path_c_pairs_6 | fall | b1 | inv_4 | A-Y | 22.00 | 22.20 | -0.91 | 22.69 | +2.20 |
| path_c_pairs_6 | fall | a2 | a21oi_1 | B1-Y | 34.13 | 34.56 | -1.23 | 38.32 | +10.89 |
| path_c_pairs_6 | fall | b2 | inv_4 | A-Y | 21.98 | 22.19 | -0.93 | 22.67 | +2.18 |
| path_c_pairs_6 | fall | a3 | a21oi_1 | B1-Y | 34.12 | 34.55 | -1.25 | 38.31 | +10.88 |
| path_c_pairs_6 | fall | b3 | inv_4 | A-Y | 21.98 | 22.19 | -0.95 | 22.67 | +2.16 |
| path_c_pairs_6 | fall | a4 | a21oi_1 | B1-Y | 34.12 | 34.56 | -1.26 | 38.31 | +10.86 |
| path_c_pairs_6 | fall | b4 | inv_4 | A-Y | 21.98 | 22.18 | -0.91 | 22.67 | +2.20 |
| path_c_pairs_6 | fall | a5 | a21oi_1 | B1-Y | 34.12 | 34.55 | -1.24 | 38.31 | +10.89 |
| path_c_pairs_6 | fall | b5 | inv_4 | A-Y | 21.98 | 22.19 | -0.95 | 22.67 | +2.16 |
| path_c_pairs_6 | fall | a6 | a21oi_1 | B1-Y | 34.12 | 34.51 | -1.13 | 38.31 | +11.01 |
| path_c_pairs_6 | fall | b6 | inv_4 | A-Y | 26.48 | 27.07 | -2.18 | 27.94 | +3.21 |
| path_c_pairs_6 | fall | u6 | nand2_2 | A-Y | 40.08 | 40.25 | -0.43 | 40.48 | +0.57 |
| path_d | rise | u1 | inv_4 | A-Y | 15.55 | 15.58 | -0.18 | 17.25 | +10.73 |
| path_d | rise | u2 | nand2_2 | A-Y | 34.30 | 30.63 | +11.97 | 34.13 | +11.42 |
| path_d | rise | u3 | nand2_2 | B-Y | 22.55 | 22.71 | -0.72 | 23.71 | +4.38 |
| path_d | rise | u4 | nor3_1 | B-Y | 87.74 | 86.68 | +1.22 | 87.59 | +1.05 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 46.01 | 45.78 | +0.49 | 48.59 | +6.13 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 70.23 | 66.05 | +6.33 | 69.84 | +5.74 |
| path_d | rise | u7 | inv_1 | A-Y | 23.10 | 22.44 | +2.93 | 23.02 | +2.57 |
| path_d | fall | u1 | inv_4 | A-Y | 39.40 | 38.33 | +2.78 | 39.71 | +3.59 |
| path_d | fall | u2 | nand2_2 | A-Y | 26.83 | 25.39 | +5.66 | 28.80 | +13.42 |
| path_d | fall | u3 | nand2_2 | B-Y | 33.26 | 32.36 | +2.79 | 33.87 | +4.68 |
| path_d | fall | u4 | nor3_1 | B-Y | 24.56 | 24.09 | +1.93 | 25.82 | +7.16 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 76.17 | 71.85 | +6.01 | 75.28 | +4.77 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 35.07 | 34.98 | +0.25 | 37.13 | +6.14 |
| path_d | fall | u7 | inv_1 | A-Y | 30.81 | 31.39 | -1.84 | 31.30 | -0.28 |
| short_inv_1_fo4 | rise | u1 | inv_1 | A-Y | 23.56 | 23.70 | -0.60 | 26.26 | +10.79 |
| short_inv_1_fo4 | rise | u2 | inv_1 | A-Y | 80.68 | 77.83 | +3.66 | 78.76 | +1.19 |
| short_inv_1_fo4 | fall | u1 | inv_1 | A-Y | 52.77 | 49.93 | +5.69 | 51.74 | +3.62 |
| short_inv_1_fo4 | fall | u2 | inv_1 | A-Y | 41.16 | 39.02 | +5.49 | 45.30 | +16.10 |
| short_inv_1_inv4 | rise | u1 | inv_1 | A-Y | 23.56 | 23.70 | -0.59 | 26.26 | +10.80 |
| short_inv_1_inv4 | rise | u2 | inv_1 | A-Y | 80.68 | 75.79 | +6.45 | 78.76 | +3.92 |
| short_inv_1_inv4 | fall | u1 | inv_1 | A-Y | 52.77 | 49.93 | +5.69 | 51.74 | +3.62 |
| short_inv_1_inv4 | fall | u2 | inv_1 | A-Y | 41.16 | 38.97 | +5.62 | 45.30 | +16.24 |
| short_inv_1_mixed | rise | u1 | inv_1 | A-Y | 23.56 | 23.71 | -0.65 | 26.26 | +10.74 |
| short_inv_1_mixed | rise | u2 | inv_1 | A-Y | 113.53 | 112.37 | +1.03 | 112.91 | +0.48 |
| short_inv_1_mixed | fall | u1 | inv_1 | A-Y | 52.77 | 49.92 | +5.71 | 51.74 | +3.65 |
| short_inv_1_mixed | fall | u2 | inv_1 | A-Y | 55.99 | 53.44 | +4.77 | 60.81 | +13.79 |
| short_nor3_1_fo4 | rise | u1 | inv_1 | A-Y | 22.63 | 22.89 | -1.14 | 26.26 | +14.71 |
| short_nor3_1_fo4 | rise | u2 | nor3_1 | C-Y | 183.96 | 189.69 | -3.02 | 178.16 | -6.08 |
| short_nor3_1_fo4 | fall | u1 | inv_1 | A-Y | 53.29 | 49.06 | +8.62 | 51.74 | +5.46 |
| short_nor3_1_fo4 | fall | u2 | nor3_1 | C-Y | 43.92 | 41.98 | +4.62 | 47.77 | +13.79 |
| short_nor3_1_inv4 | rise | u1 | inv_1 | A-Y | 22.63 | 22.89 | -1.14 | 26.26 | +14.72 |
| short_nor3_1_inv4 | rise | u2 | nor3_1 | C-Y | 183.96 | 182.90 | +0.58 | 178.16 | -2.59 |
| short_nor3_1_inv4 | fall | u1 | inv_1 | A-Y | 53.29 | 49.06 | +8.63 | 51.74 | +5.47 |
| short_nor3_1_inv4 | fall | u2 | nor3_1 | C-Y | 43.92 | 41.93 | +4.74 | 47.77 | +13.92 |
| short_o21ai_1_fo4 | rise | u1 | inv_1 | A-Y | 21.49 | 21.48 | +0.05 | 23.57 | +9.73 |
| short_o21ai_1_fo4 | rise | u2 | o21ai_1 | B1-Y | 99.77 | 99.42 | +0.36 | 97.12 | -2.31 |
| short_o21ai_1_fo4 | fall | u1 | inv_1 | A-Y | 47.64 | 45.31 | +5.14 | 48.12 | +6.19 |
| short_o21ai_1_fo4 | fall | u2 | o21ai_1 | B1-Y | 64.35 | 62.09 | +3.65 | 71.15 | +14.60 |
| short_o21ai_1_inv4 | rise | u1 | inv_1 | A-Y | 21.49 | 21.48 | +0.05 | 23.57 | +9.74 |
| short_o21ai_1_inv4 | rise | u2 | o21ai_1 | B1-Y | 99.77 | 95.95 | +3.98 | 97.12 | +1.22 |
| short_o21ai_1_inv4 | fall | u1 | inv_1 | A-Y | 47.64 | 45.31 | +5.14 | 48.12 | +6.20 |
| short_o21ai_1_inv4 | fall | u2 | o21ai_1 | B1-Y | 64.35 | 61.98 | +3.82 | 71.15 | +14.79 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 32 |
| paths missing 10% | 0 |
| paths missing the 3% target | 12 |
| worst path error, % | 6.84 |
| worst stage error, % | 48.34 |
| median stage error, % | 1.78 |
| worst stage error with the slow swing, % | 79.80 |
| median stage error with the slow swing, % | 5.61 |
| worst path error with the slow swing, % | 11.15 |
| OpenSTA wall time, s (both runs) | 0.2 |
| ngspice wall time, s (one model load a deck included) | 88.1 |
