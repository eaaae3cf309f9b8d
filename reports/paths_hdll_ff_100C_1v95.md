# Timed paths against ngspice: hdll at ff_100C_1v95

Made by `skreff verify --paths --lib hdll --corner ff_100C_1v95` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hdll/ff_100C_1v95.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, in decks of at most 40 cells. The input edge is the library's driver waveform with a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the delay-matched capacitance of each edge; the last columns are OpenSTA with the slow-swing capacitance on both edges instead, for comparison.

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | slow swing, error % |
|---|---|---|---|---|---|---|---|
| fo4_inv_1_12 | rise | 12 | 865.26 | 883.53 | -2.07 | 0.21 | +3.04 |
| fo4_inv_1_12 | fall | 12 | 887.45 | 902.93 | -1.71 | 0.17 | +2.85 |
| fo4_inv_1_24 | rise | 24 | 1726.70 | 1764.72 | -2.15 | 0.22 | +2.91 |
| fo4_inv_1_24 | fall | 24 | 1748.89 | 1784.13 | -1.98 | 0.20 | +2.81 |
| path_a | rise | 4 | 328.26 | 321.68 | +2.05 | 0.20 | +3.88 |
| path_a | fall | 4 | 284.71 | 281.33 | +1.20 | 0.12 | +4.56 |
| path_b | rise | 5 | 220.08 | 217.66 | +1.11 | 0.11 | +4.15 |
| path_b | fall | 5 | 330.18 | 321.07 | +2.84 | 0.28 | +5.23 |
| path_c | rise | 6 | 352.08 | 347.82 | +1.22 | 0.12 | +4.98 |
| path_c | fall | 6 | 289.91 | 289.46 | +0.15 | 0.02 | +3.06 |
| path_c_pairs_1 | rise | 8 | 519.97 | 514.09 | +1.14 | 0.11 | +3.36 |
| path_c_pairs_1 | fall | 8 | 351.70 | 353.59 | -0.54 | 0.05 | +3.88 |
| path_c_pairs_2 | rise | 10 | 687.87 | 680.38 | +1.10 | 0.11 | +2.53 |
| path_c_pairs_2 | fall | 10 | 413.74 | 417.76 | -0.96 | 0.10 | +4.50 |
| path_c_pairs_6 | rise | 18 | 1359.45 | 1345.54 | +1.03 | 0.10 | +1.27 |
| path_c_pairs_6 | fall | 18 | 661.89 | 674.42 | -1.86 | 0.19 | +5.80 |
| path_d | rise | 7 | 336.18 | 328.72 | +2.27 | 0.23 | +5.00 |
| path_d | fall | 7 | 283.35 | 278.80 | +1.63 | 0.16 | +5.41 |
| short_inv_1_fo4 | rise | 2 | 103.70 | 100.63 | +3.05 | 0.31 | +5.72 |
| short_inv_1_fo4 | fall | 2 | 102.43 | 97.96 | +4.56 | 0.46 | +9.41 |
| short_inv_1_inv4 | rise | 2 | 103.70 | 99.25 | +4.48 | 0.45 | +7.18 |
| short_inv_1_inv4 | fall | 2 | 102.43 | 97.93 | +4.59 | 0.46 | +9.44 |
| short_inv_1_mixed | rise | 2 | 131.79 | 130.25 | +1.18 | 0.12 | +4.01 |
| short_inv_1_mixed | fall | 2 | 117.95 | 113.58 | +3.85 | 0.38 | +9.14 |
| short_nor3_1_fo4 | rise | 2 | 236.98 | 249.70 | -5.10 | 0.51 | -5.40 |
| short_nor3_1_fo4 | fall | 2 | 105.26 | 100.18 | +5.07 | 0.51 | +9.71 |
| short_nor3_1_inv4 | rise | 2 | 236.98 | 239.69 | -1.13 | 0.11 | -1.45 |
| short_nor3_1_inv4 | fall | 2 | 105.26 | 100.15 | +5.11 | 0.51 | +9.75 |
| short_o21ai_1_fo4 | rise | 2 | 129.58 | 129.91 | -0.25 | 0.03 | +0.54 |
| short_o21ai_1_fo4 | fall | 2 | 123.38 | 119.77 | +3.02 | 0.30 | +11.19 |
| short_o21ai_1_inv4 | rise | 2 | 129.58 | 126.80 | +2.19 | 0.22 | +3.00 |
| short_o21ai_1_inv4 | fall | 2 | 123.38 | 119.69 | +3.08 | 0.31 | +11.26 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | slow swing ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| fo4_inv_1_12 | rise | u1 | inv_1 | A-Y | 59.85 | 59.92 | -0.12 | 66.93 | +11.69 |
| fo4_inv_1_12 | rise | u2 | inv_1 | A-Y | 87.41 | 87.75 | -0.39 | 88.59 | +0.96 |
| fo4_inv_1_12 | rise | u3 | inv_1 | A-Y | 57.56 | 59.76 | -3.69 | 63.95 | +7.00 |
| fo4_inv_1_12 | rise | u4 | inv_1 | A-Y | 86.15 | 87.10 | -1.09 | 87.16 | +0.07 |
| fo4_inv_1_12 | rise | u5 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_12 | rise | u6 | inv_1 | A-Y | 86.11 | 87.10 | -1.13 | 87.11 | +0.01 |
| fo4_inv_1_12 | rise | u7 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_12 | rise | u8 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_12 | rise | u9 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_12 | rise | u10 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_12 | rise | u11 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_12 | rise | u12 | inv_1 | A-Y | 86.10 | 88.63 | -2.85 | 87.11 | -1.71 |
| fo4_inv_1_12 | fall | u1 | inv_1 | A-Y | 109.24 | 108.16 | +1.00 | 107.21 | -0.88 |
| fo4_inv_1_12 | fall | u2 | inv_1 | A-Y | 59.29 | 60.22 | -1.54 | 65.82 | +9.30 |
| fo4_inv_1_12 | fall | u3 | inv_1 | A-Y | 87.07 | 87.29 | -0.25 | 87.99 | +0.80 |
| fo4_inv_1_12 | fall | u4 | inv_1 | A-Y | 57.54 | 59.77 | -3.73 | 63.90 | +6.91 |
| fo4_inv_1_12 | fall | u5 | inv_1 | A-Y | 86.14 | 87.10 | -1.10 | 87.14 | +0.05 |
| fo4_inv_1_12 | fall | u6 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_12 | fall | u7 | inv_1 | A-Y | 86.11 | 87.10 | -1.13 | 87.11 | +0.01 |
| fo4_inv_1_12 | fall | u8 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_12 | fall | u9 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_12 | fall | u10 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_12 | fall | u11 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_12 | fall | u12 | inv_1 | A-Y | 57.47 | 59.80 | -3.90 | 63.83 | +6.74 |
| fo4_inv_1_24 | rise | u1 | inv_1 | A-Y | 59.85 | 59.92 | -0.12 | 66.93 | +11.69 |
| fo4_inv_1_24 | rise | u2 | inv_1 | A-Y | 87.41 | 87.75 | -0.39 | 88.59 | +0.96 |
| fo4_inv_1_24 | rise | u3 | inv_1 | A-Y | 57.56 | 59.76 | -3.69 | 63.95 | +7.00 |
| fo4_inv_1_24 | rise | u4 | inv_1 | A-Y | 86.15 | 87.10 | -1.09 | 87.16 | +0.07 |
| fo4_inv_1_24 | rise | u5 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | rise | u6 | inv_1 | A-Y | 86.11 | 87.10 | -1.13 | 87.11 | +0.01 |
| fo4_inv_1_24 | rise | u7 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | rise | u8 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | rise | u9 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | rise | u10 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | rise | u11 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | rise | u12 | inv_1 | A-Y | 86.10 | 87.10 | -1.14 | 87.11 | +0.01 |
| fo4_inv_1_24 | rise | u13 | inv_1 | A-Y | 57.47 | 59.77 | -3.85 | 63.83 | +6.80 |
| fo4_inv_1_24 | rise | u14 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | rise | u15 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | rise | u16 | inv_1 | A-Y | 86.10 | 87.10 | -1.14 | 87.11 | +0.01 |
| fo4_inv_1_24 | rise | u17 | inv_1 | A-Y | 57.47 | 59.77 | -3.85 | 63.83 | +6.80 |
| fo4_inv_1_24 | rise | u18 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | rise | u19 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | rise | u20 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | rise | u21 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | rise | u22 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | rise | u23 | inv_1 | A-Y | 57.47 | 59.77 | -3.85 | 63.83 | +6.80 |
| fo4_inv_1_24 | rise | u24 | inv_1 | A-Y | 86.10 | 88.62 | -2.84 | 87.11 | -1.70 |
| fo4_inv_1_24 | fall | u1 | inv_1 | A-Y | 109.24 | 108.16 | +1.00 | 107.21 | -0.88 |
| fo4_inv_1_24 | fall | u2 | inv_1 | A-Y | 59.29 | 60.22 | -1.54 | 65.82 | +9.30 |
| fo4_inv_1_24 | fall | u3 | inv_1 | A-Y | 87.07 | 87.29 | -0.25 | 87.99 | +0.80 |
| fo4_inv_1_24 | fall | u4 | inv_1 | A-Y | 57.54 | 59.77 | -3.73 | 63.90 | +6.91 |
| fo4_inv_1_24 | fall | u5 | inv_1 | A-Y | 86.14 | 87.10 | -1.10 | 87.14 | +0.05 |
| fo4_inv_1_24 | fall | u6 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | fall | u7 | inv_1 | A-Y | 86.11 | 87.10 | -1.13 | 87.11 | +0.01 |
| fo4_inv_1_24 | fall | u8 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | fall | u9 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | fall | u10 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | fall | u11 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | fall | u12 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | fall | u13 | inv_1 | A-Y | 86.10 | 87.10 | -1.14 | 87.11 | +0.01 |
| fo4_inv_1_24 | fall | u14 | inv_1 | A-Y | 57.47 | 59.77 | -3.85 | 63.83 | +6.80 |
| fo4_inv_1_24 | fall | u15 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | fall | u16 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | fall | u17 | inv_1 | A-Y | 86.10 | 87.10 | -1.14 | 87.11 | +0.01 |
| fo4_inv_1_24 | fall | u18 | inv_1 | A-Y | 57.47 | 59.77 | -3.85 | 63.83 | +6.80 |
| fo4_inv_1_24 | fall | u19 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | fall | u20 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | fall | u21 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | fall | u22 | inv_1 | A-Y | 57.47 | 59.77 | -3.84 | 63.83 | +6.80 |
| fo4_inv_1_24 | fall | u23 | inv_1 | A-Y | 86.10 | 87.10 | -1.15 | 87.11 | +0.01 |
| fo4_inv_1_24 | fall | u24 | inv_1 | A-Y | 57.47 | 59.80 | -3.90 | 63.83 | +6.74 |
| path_a | rise | u1 | inv_1 | A-Y | 40.57 | 40.46 | +0.27 | 45.61 | +12.73 |
| path_a | rise | u2 | nand2_2 | A-Y | 54.64 | 48.80 | +11.96 | 55.35 | +13.42 |
| path_a | rise | u3 | inv_4 | A-Y | 64.18 | 64.53 | -0.55 | 64.26 | -0.42 |
| path_a | rise | u4 | nor3_1 | A-Y | 168.87 | 167.88 | +0.59 | 168.95 | +0.63 |
| path_a | fall | u1 | inv_1 | A-Y | 75.12 | 72.37 | +3.79 | 75.81 | +4.75 |
| path_a | fall | u2 | nand2_2 | A-Y | 48.81 | 46.97 | +3.93 | 54.35 | +15.72 |
| path_a | fall | u3 | inv_4 | A-Y | 98.58 | 99.66 | -1.09 | 101.63 | +1.97 |
| path_a | fall | u4 | nor3_1 | A-Y | 62.20 | 62.32 | -0.20 | 62.37 | +0.07 |
| path_b | rise | u1 | nand2_2 | B-Y | 33.23 | 33.19 | +0.13 | 35.48 | +6.91 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 68.88 | 67.29 | +2.37 | 69.89 | +3.87 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 48.07 | 49.59 | -3.07 | 50.92 | +2.68 |
| path_b | rise | u4 | inv_1 | A-Y | 35.83 | 32.43 | +10.48 | 36.41 | +12.27 |
| path_b | rise | u5 | nor3_1 | C-Y | 34.07 | 35.17 | -3.12 | 34.01 | -3.29 |
| path_b | fall | u1 | nand2_2 | B-Y | 56.61 | 56.42 | +0.33 | 57.34 | +1.62 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 42.05 | 39.24 | +7.16 | 44.78 | +14.12 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 84.83 | 81.70 | +3.83 | 84.86 | +3.87 |
| path_b | fall | u4 | inv_1 | A-Y | 25.67 | 25.23 | +1.73 | 29.16 | +15.56 |
| path_b | fall | u5 | nor3_1 | C-Y | 121.02 | 118.47 | +2.15 | 121.71 | +2.73 |
| path_c | rise | u1 | inv_1 | A-Y | 50.84 | 50.97 | -0.25 | 57.08 | +11.99 |
| path_c | rise | u2 | inv_1 | A-Y | 36.31 | 35.35 | +2.71 | 38.23 | +8.14 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 36.79 | 36.68 | +0.30 | 40.09 | +9.29 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 157.34 | 155.96 | +0.88 | 154.89 | -0.69 |
| path_c | rise | u5 | inv_4 | A-Y | 18.32 | 17.54 | +4.43 | 21.50 | +22.55 |
| path_c | rise | u6 | nand2_2 | A-Y | 52.49 | 51.31 | +2.30 | 53.34 | +3.96 |
| path_c | fall | u1 | inv_1 | A-Y | 94.05 | 92.49 | +1.68 | 92.35 | -0.16 |
| path_c | fall | u2 | inv_1 | A-Y | 24.46 | 24.79 | -1.32 | 26.74 | +7.88 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 43.84 | 38.61 | +13.54 | 43.45 | +12.53 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 52.69 | 56.46 | -6.67 | 58.60 | +3.79 |
| path_c | fall | u5 | inv_4 | A-Y | 31.23 | 32.84 | -4.89 | 33.10 | +0.80 |
| path_c | fall | u6 | nand2_2 | A-Y | 43.64 | 44.27 | -1.43 | 44.08 | -0.44 |
| path_c_pairs_1 | rise | u1 | inv_1 | A-Y | 50.84 | 50.97 | -0.25 | 57.08 | +11.99 |
| path_c_pairs_1 | rise | u2 | inv_1 | A-Y | 36.31 | 35.35 | +2.71 | 38.23 | +8.14 |
| path_c_pairs_1 | rise | u3 | o21ai_1 | B1-Y | 36.79 | 36.68 | +0.30 | 40.09 | +9.29 |
| path_c_pairs_1 | rise | u4 | a21oi_1 | B1-Y | 157.34 | 158.04 | -0.44 | 154.89 | -2.00 |
| path_c_pairs_1 | rise | u5 | inv_4 | A-Y | 11.63 | 9.53 | +22.07 | 13.49 | +41.60 |
| path_c_pairs_1 | rise | a1 | a21oi_1 | B1-Y | 156.26 | 154.68 | +1.02 | 152.76 | -1.24 |
| path_c_pairs_1 | rise | b1 | inv_4 | A-Y | 18.32 | 17.55 | +4.37 | 21.50 | +22.49 |
| path_c_pairs_1 | rise | u6 | nand2_2 | A-Y | 52.49 | 51.28 | +2.35 | 53.34 | +4.01 |
| path_c_pairs_1 | fall | u1 | inv_1 | A-Y | 94.05 | 92.49 | +1.68 | 92.35 | -0.16 |
| path_c_pairs_1 | fall | u2 | inv_1 | A-Y | 24.46 | 24.79 | -1.32 | 26.74 | +7.88 |
| path_c_pairs_1 | fall | u3 | o21ai_1 | B1-Y | 43.84 | 38.61 | +13.54 | 43.45 | +12.53 |
| path_c_pairs_1 | fall | u4 | a21oi_1 | B1-Y | 52.69 | 56.50 | -6.74 | 58.60 | +3.72 |
| path_c_pairs_1 | fall | u5 | inv_4 | A-Y | 26.03 | 27.48 | -5.26 | 27.11 | -1.33 |
| path_c_pairs_1 | fall | a1 | a21oi_1 | B1-Y | 38.31 | 39.31 | -2.54 | 44.05 | +12.06 |
| path_c_pairs_1 | fall | b1 | inv_4 | A-Y | 29.14 | 30.33 | -3.91 | 31.34 | +3.35 |
| path_c_pairs_1 | fall | u6 | nand2_2 | A-Y | 43.18 | 44.09 | -2.06 | 43.68 | -0.93 |
| path_c_pairs_2 | rise | u1 | inv_1 | A-Y | 50.84 | 50.97 | -0.25 | 57.08 | +11.99 |
| path_c_pairs_2 | rise | u2 | inv_1 | A-Y | 36.31 | 35.35 | +2.71 | 38.23 | +8.14 |
| path_c_pairs_2 | rise | u3 | o21ai_1 | B1-Y | 36.79 | 36.68 | +0.30 | 40.09 | +9.29 |
| path_c_pairs_2 | rise | u4 | a21oi_1 | B1-Y | 157.34 | 158.04 | -0.44 | 154.89 | -2.00 |
| path_c_pairs_2 | rise | u5 | inv_4 | A-Y | 11.63 | 9.53 | +22.07 | 13.49 | +41.60 |
| path_c_pairs_2 | rise | a1 | a21oi_1 | B1-Y | 156.26 | 156.75 | -0.31 | 152.76 | -2.55 |
| path_c_pairs_2 | rise | b1 | inv_4 | A-Y | 11.63 | 9.55 | +21.77 | 13.49 | +41.24 |
| path_c_pairs_2 | rise | a2 | a21oi_1 | B1-Y | 156.26 | 154.66 | +1.03 | 152.76 | -1.23 |
| path_c_pairs_2 | rise | b2 | inv_4 | A-Y | 18.32 | 17.55 | +4.38 | 21.50 | +22.50 |
| path_c_pairs_2 | rise | u6 | nand2_2 | A-Y | 52.49 | 51.28 | +2.35 | 53.34 | +4.01 |
| path_c_pairs_2 | fall | u1 | inv_1 | A-Y | 94.05 | 92.49 | +1.68 | 92.35 | -0.16 |
| path_c_pairs_2 | fall | u2 | inv_1 | A-Y | 24.46 | 24.79 | -1.32 | 26.74 | +7.88 |
| path_c_pairs_2 | fall | u3 | o21ai_1 | B1-Y | 43.84 | 38.61 | +13.54 | 43.45 | +12.53 |
| path_c_pairs_2 | fall | u4 | a21oi_1 | B1-Y | 52.69 | 56.50 | -6.74 | 58.60 | +3.72 |
| path_c_pairs_2 | fall | u5 | inv_4 | A-Y | 26.03 | 27.48 | -5.26 | 27.11 | -1.33 |
| path_c_pairs_2 | fall | a1 | a21oi_1 | B1-Y | 38.31 | 39.34 | -2.61 | 44.05 | +11.99 |
| path_c_pairs_2 | fall | b1 | inv_4 | A-Y | 24.28 | 25.22 | -3.72 | 25.67 | +1.79 |
| path_c_pairs_2 | fall | a2 | a21oi_1 | B1-Y | 37.79 | 38.96 | -2.99 | 43.62 | +11.97 |
| path_c_pairs_2 | fall | b2 | inv_4 | A-Y | 29.11 | 30.29 | -3.91 | 31.30 | +3.32 |
| path_c_pairs_2 | fall | u6 | nand2_2 | A-Y | 43.17 | 44.09 | -2.08 | 43.67 | -0.95 |
| path_c_pairs_6 | rise | u1 | inv_1 | A-Y | 50.84 | 50.97 | -0.25 | 57.08 | +11.99 |
| path_c_pairs_6 | rise | u2 | inv_1 | A-Y | 36.31 | 35.35 | +2.71 | 38.23 | +8.14 |
| path_c_pairs_6 | rise | u3 | o21ai_1 | B1-Y | 36.79 | 36.68 | +0.30 | 40.09 | +9.29 |
| path_c_pairs_6 | rise | u4 | a21oi_1 | B1-Y | 157.34 | 158.04 | -0.44 | 154.89 | -2.00 |
| path_c_pairs_6 | rise | u5 | inv_4 | A-Y | 11.63 | 9.53 | +22.07 | 13.49 | +41.60 |
| path_c_pairs_6 | rise | a1 | a21oi_1 | B1-Y | 156.26 | 156.75 | -0.31 | 152.76 | -2.55 |
| path_c_pairs_6 | rise | b1 | inv_4 | A-Y | 11.63 | 9.55 | +21.76 | 13.49 | +41.24 |
| path_c_pairs_6 | rise | a2 | a21oi_1 | B1-Y | 156.26 | 156.74 | -0.30 | 152.76 | -2.54 |
| path_c_pairs_6 | rise | b2 | inv_4 | A-Y | 11.63 | 9.55 | +21.79 | 13.49 | +41.27 |
| path_c_pairs_6 | rise | a3 | a21oi_1 | B1-Y | 156.26 | 156.74 | -0.31 | 152.76 | -2.54 |
| path_c_pairs_6 | rise | b3 | inv_4 | A-Y | 11.63 | 9.55 | +21.79 | 13.49 | +41.27 |
| path_c_pairs_6 | rise | a4 | a21oi_1 | B1-Y | 156.26 | 156.74 | -0.30 | 152.76 | -2.54 |
| path_c_pairs_6 | rise | b4 | inv_4 | A-Y | 11.63 | 9.55 | +21.76 | 13.49 | +41.23 |
| path_c_pairs_6 | rise | a5 | a21oi_1 | B1-Y | 156.26 | 156.73 | -0.30 | 152.76 | -2.54 |
| path_c_pairs_6 | rise | b5 | inv_4 | A-Y | 11.63 | 9.56 | +21.70 | 13.49 | +41.17 |
| path_c_pairs_6 | rise | a6 | a21oi_1 | B1-Y | 156.26 | 154.66 | +1.03 | 152.76 | -1.23 |
| path_c_pairs_6 | rise | b6 | inv_4 | A-Y | 18.32 | 17.56 | +4.35 | 21.50 | +22.47 |
| path_c_pairs_6 | rise | u6 | nand2_2 | A-Y | 52.49 | 51.29 | +2.35 | 53.34 | +4.00 |
| path_c_pairs_6 | fall | u1 | inv_1 | A-Y | 94.05 | 92.49 | +1.68 | 92.35 | -0.16 |
| path_c_pairs_6 | fall | u2 | inv_1 | A-Y | 24.46 | 24.79 | -1.32 | 26.74 | +7.88 |
| path_c_pairs_6 | fall | u3 | o21ai_1 | B1-Y | 43.84 | 38.61 | +13.54 | 43.45 | +12.53 |
| path_c_pairs_6 | fall | u4 | a21oi_1 | B1-Y | 52.69 | 56.50 | -6.74 | 58.60 | +3.72 |
| path_c_pairs_6 | fall | u5 | inv_4 | A-Y | 26.03 | 27.48 | -5.26 | 27.11 | -1.33 |
| path_c_pairs_6 | fall | a1 | a21oi_1 | B1-Y | 38.31 | 39.34 | -2.61 | 44.05 | +11.99 |
| path_c_pairs_6 | fall | b1 | inv_4 | A-Y | 24.28 | 25.22 | -3.72 | 25.67 | +1.79 |
| path_c_pairs_6 | fall | a2 | a21oi_1 | B1-Y | 37.79 | 38.98 | -3.06 | 43.62 | +11.90 |
| path_c_pairs_6 | fall | b2 | inv_4 | A-Y | 24.26 | 25.19 | -3.69 | 25.63 | +1.75 |
| path_c_pairs_6 | fall | a3 | a21oi_1 | B1-Y | 37.78 | 38.98 | -3.07 | 43.61 | +11.89 |
| path_c_pairs_6 | fall | b3 | inv_4 | A-Y | 24.26 | 25.19 | -3.69 | 25.63 | +1.75 |
| path_c_pairs_6 | fall | a4 | a21oi_1 | B1-Y | 37.78 | 38.98 | -3.07 | 43.61 | +11.89 |
| path_c_pairs_6 | fall | b4 | inv_4 | A-Y | 24.26 | 25.19 | -3.69 | 25.63 | +1.75 |
| path_c_pairs_6 | fall | a5 | a21oi_1 | B1-Y | 37.78 | 38.98 | -3.07 | 43.61 | +11.89 |
| path_c_pairs_6 | fall | b5 | inv_4 | A-Y | 24.26 | 25.19 | -3.69 | 25.63 | +1.75 |
| path_c_pairs_6 | fall | a6 | a21oi_1 | B1-Y | 37.78 | 38.95 | -3.00 | 43.61 | +11.97 |
| path_c_pairs_6 | fall | b6 | inv_4 | A-Y | 29.11 | 30.30 | -3.92 | 31.30 | +3.31 |
| path_c_pairs_6 | fall | u6 | nand2_2 | A-Y | 43.17 | 44.09 | -2.08 | 43.67 | -0.94 |
| path_d | rise | u1 | inv_4 | A-Y | 19.33 | 19.37 | -0.19 | 21.69 | +11.99 |
| path_d | rise | u2 | nand2_2 | A-Y | 33.09 | 29.68 | +11.49 | 33.41 | +12.57 |
| path_d | rise | u3 | nand2_2 | B-Y | 25.05 | 25.51 | -1.79 | 26.67 | +4.56 |
| path_d | rise | u4 | nor3_1 | B-Y | 100.02 | 99.91 | +0.11 | 100.85 | +0.94 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 54.86 | 55.91 | -1.87 | 58.49 | +4.62 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 77.22 | 72.06 | +7.17 | 77.51 | +7.57 |
| path_d | rise | u7 | inv_1 | A-Y | 26.60 | 26.29 | +1.17 | 26.53 | +0.90 |
| path_d | fall | u1 | inv_4 | A-Y | 43.62 | 42.34 | +3.01 | 43.94 | +3.77 |
| path_d | fall | u2 | nand2_2 | A-Y | 30.00 | 28.51 | +5.23 | 32.55 | +14.18 |
| path_d | fall | u3 | nand2_2 | B-Y | 32.08 | 31.96 | +0.36 | 33.46 | +4.68 |
| path_d | fall | u4 | nor3_1 | B-Y | 27.08 | 27.56 | -1.73 | 28.87 | +4.77 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 79.55 | 75.74 | +5.03 | 79.95 | +5.56 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 40.94 | 41.34 | -0.97 | 44.00 | +6.43 |
| path_d | fall | u7 | inv_1 | A-Y | 30.06 | 31.34 | -4.09 | 31.11 | -0.74 |
| short_inv_1_fo4 | rise | u1 | inv_1 | A-Y | 27.87 | 28.01 | -0.51 | 31.23 | +11.48 |
| short_inv_1_fo4 | rise | u2 | inv_1 | A-Y | 75.83 | 72.61 | +4.43 | 75.15 | +3.50 |
| short_inv_1_fo4 | fall | u1 | inv_1 | A-Y | 56.95 | 54.52 | +4.46 | 56.20 | +3.08 |
| short_inv_1_fo4 | fall | u2 | inv_1 | A-Y | 45.48 | 43.44 | +4.69 | 50.98 | +17.35 |
| short_inv_1_inv4 | rise | u1 | inv_1 | A-Y | 27.87 | 28.01 | -0.51 | 31.23 | +11.48 |
| short_inv_1_inv4 | rise | u2 | inv_1 | A-Y | 75.83 | 71.24 | +6.44 | 75.15 | +5.49 |
| short_inv_1_inv4 | fall | u1 | inv_1 | A-Y | 56.95 | 54.52 | +4.46 | 56.20 | +3.08 |
| short_inv_1_inv4 | fall | u2 | inv_1 | A-Y | 45.48 | 43.41 | +4.76 | 50.98 | +17.43 |
| short_inv_1_mixed | rise | u1 | inv_1 | A-Y | 27.87 | 28.04 | -0.61 | 31.23 | +11.37 |
| short_inv_1_mixed | rise | u2 | inv_1 | A-Y | 103.92 | 102.21 | +1.68 | 104.23 | +1.98 |
| short_inv_1_mixed | fall | u1 | inv_1 | A-Y | 56.95 | 54.60 | +4.30 | 56.20 | +2.92 |
| short_inv_1_mixed | fall | u2 | inv_1 | A-Y | 60.99 | 58.98 | +3.41 | 67.76 | +14.89 |
| short_nor3_1_fo4 | rise | u1 | inv_1 | A-Y | 27.06 | 27.23 | -0.63 | 31.23 | +14.69 |
| short_nor3_1_fo4 | rise | u2 | nor3_1 | C-Y | 209.92 | 222.47 | -5.64 | 204.98 | -7.86 |
| short_nor3_1_fo4 | fall | u1 | inv_1 | A-Y | 57.10 | 53.41 | +6.91 | 56.20 | +5.22 |
| short_nor3_1_fo4 | fall | u2 | nor3_1 | C-Y | 48.17 | 46.77 | +3.00 | 53.71 | +14.84 |
| short_nor3_1_inv4 | rise | u1 | inv_1 | A-Y | 27.06 | 27.23 | -0.62 | 31.23 | +14.69 |
| short_nor3_1_inv4 | rise | u2 | nor3_1 | C-Y | 209.92 | 212.46 | -1.20 | 204.98 | -3.52 |
| short_nor3_1_inv4 | fall | u1 | inv_1 | A-Y | 57.10 | 53.41 | +6.91 | 56.20 | +5.23 |
| short_nor3_1_inv4 | fall | u2 | nor3_1 | C-Y | 48.17 | 46.74 | +3.06 | 53.71 | +14.92 |
| short_o21ai_1_fo4 | rise | u1 | inv_1 | A-Y | 25.41 | 25.47 | -0.23 | 28.12 | +10.41 |
| short_o21ai_1_fo4 | rise | u2 | o21ai_1 | B1-Y | 104.17 | 104.44 | -0.26 | 102.48 | -1.88 |
| short_o21ai_1_fo4 | fall | u1 | inv_1 | A-Y | 51.63 | 49.64 | +4.01 | 52.15 | +5.06 |
| short_o21ai_1_fo4 | fall | u2 | o21ai_1 | B1-Y | 71.75 | 70.12 | +2.32 | 81.02 | +15.54 |
| short_o21ai_1_inv4 | rise | u1 | inv_1 | A-Y | 25.41 | 25.47 | -0.23 | 28.12 | +10.41 |
| short_o21ai_1_inv4 | rise | u2 | o21ai_1 | B1-Y | 104.17 | 101.33 | +2.80 | 102.48 | +1.13 |
| short_o21ai_1_inv4 | fall | u1 | inv_1 | A-Y | 51.63 | 49.64 | +4.01 | 52.15 | +5.06 |
| short_o21ai_1_inv4 | fall | u2 | o21ai_1 | B1-Y | 71.75 | 70.05 | +2.43 | 81.02 | +15.66 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 32 |
| paths missing 10% | 0 |
| paths missing the 3% target | 10 |
| worst path error, % | 5.11 |
| worst stage error, % | 22.07 |
| median stage error, % | 2.66 |
| worst stage error with the slow swing, % | 41.60 |
| median stage error with the slow swing, % | 5.22 |
| worst path error with the slow swing, % | 11.26 |
| OpenSTA wall time, s (both runs) | 0.2 |
| ngspice wall time, s (one model load a deck included) | 83.9 |
