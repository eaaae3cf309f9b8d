# Timed paths against ngspice: hd at tt_027C_1v80

Made by `skreff verify --paths --lib hd --corner tt_027C_1v80` on 2026-12-21. OpenSTA (sta/paths.tcl) reads build/lib/hd/tt_027C_1v80.lib and the chains of tests/cases/paths; ngspice (decks/path_transient.sp) runs the same chains on the plain netlists, in decks of at most 40 cells. The input edge is the library's driver waveform with a 20-80% time of 100 ps in both. A path misses when its arrival is more than 10% off ngspice; the design target is 3%. Stage errors are reported, not gated. The written Liberty's rise_capacitance and fall_capacitance are the delay-matched capacitance of each edge; the last columns are OpenSTA with the slow-swing capacitance on both edges instead, for comparison.

## Paths

| chain | input | stages | OpenSTA ps | ngspice ps | error % | of bound | slow swing, error % |
|---|---|---|---|---|---|---|---|
| fo4_inv_1_12 | rise | 12 | 963.74 | 993.46 | -2.99 | 0.30 | +4.24 |
| fo4_inv_1_12 | fall | 12 | 995.01 | 1024.49 | -2.88 | 0.29 | +3.76 |
| fo4_inv_1_24 | rise | 24 | 1925.18 | 1989.14 | -3.22 | 0.32 | +4.01 |
| fo4_inv_1_24 | fall | 24 | 1956.46 | 2020.16 | -3.15 | 0.32 | +3.77 |
| path_a | rise | 4 | 401.26 | 394.57 | +1.70 | 0.17 | +3.76 |
| path_a | fall | 4 | 351.33 | 348.37 | +0.85 | 0.09 | +4.19 |
| path_b | rise | 5 | 251.15 | 250.91 | +0.10 | 0.01 | +3.58 |
| path_b | fall | 5 | 413.22 | 403.17 | +2.49 | 0.25 | +4.72 |
| path_c | rise | 6 | 413.48 | 411.29 | +0.53 | 0.05 | +5.49 |
| path_c | fall | 6 | 330.78 | 334.20 | -1.02 | 0.10 | +3.18 |
| path_c_pairs_1 | rise | 8 | 616.62 | 613.66 | +0.48 | 0.05 | +4.27 |
| path_c_pairs_1 | fall | 8 | 396.22 | 404.04 | -1.93 | 0.19 | +3.80 |
| path_c_pairs_2 | rise | 10 | 819.76 | 816.06 | +0.45 | 0.05 | +3.66 |
| path_c_pairs_2 | fall | 10 | 461.90 | 473.86 | -2.52 | 0.25 | +4.28 |
| path_c_pairs_6 | rise | 18 | 1632.31 | 1625.66 | +0.41 | 0.04 | +2.73 |
| path_c_pairs_6 | fall | 18 | 724.61 | 753.14 | -3.79 | 0.38 | +5.31 |
| path_d | rise | 7 | 398.90 | 389.34 | +2.46 | 0.25 | +5.16 |
| path_d | fall | 7 | 335.71 | 333.39 | +0.70 | 0.07 | +4.99 |
| short_inv_1_fo4 | rise | 2 | 120.54 | 116.81 | +3.19 | 0.32 | +7.40 |
| short_inv_1_fo4 | fall | 2 | 117.74 | 113.55 | +3.69 | 0.37 | +9.20 |
| short_inv_1_inv4 | rise | 2 | 120.54 | 115.73 | +4.16 | 0.42 | +8.41 |
| short_inv_1_inv4 | fall | 2 | 117.74 | 113.61 | +3.64 | 0.36 | +9.15 |
| short_inv_1_mixed | rise | 2 | 156.86 | 155.26 | +1.03 | 0.10 | +5.00 |
| short_inv_1_mixed | fall | 2 | 133.83 | 129.53 | +3.32 | 0.33 | +9.06 |
| short_nor3_1_fo4 | rise | 2 | 274.46 | 295.88 | -7.24 | 0.72 | -5.57 |
| short_nor3_1_fo4 | fall | 2 | 119.48 | 115.93 | +3.06 | 0.31 | +9.11 |
| short_nor3_1_inv4 | rise | 2 | 274.46 | 279.96 | -1.97 | 0.20 | -0.20 |
| short_nor3_1_inv4 | fall | 2 | 119.48 | 115.98 | +3.02 | 0.30 | +9.06 |
| short_o21ai_1_fo4 | rise | 2 | 150.91 | 149.21 | +1.14 | 0.11 | +3.56 |
| short_o21ai_1_fo4 | fall | 2 | 135.69 | 132.41 | +2.48 | 0.25 | +11.23 |
| short_o21ai_1_inv4 | rise | 2 | 150.91 | 146.85 | +2.77 | 0.28 | +5.23 |
| short_o21ai_1_inv4 | fall | 2 | 135.69 | 132.44 | +2.45 | 0.25 | +11.21 |

## Stages

| chain | input | stage | cell | arc | OpenSTA ps | ngspice ps | error % | slow swing ps | error % |
|---|---|---|---|---|---|---|---|---|---|
| fo4_inv_1_12 | rise | u1 | inv_1 | A-Y | 63.79 | 64.05 | -0.41 | 71.83 | +12.14 |
| fo4_inv_1_12 | rise | u2 | inv_1 | A-Y | 98.71 | 98.77 | -0.06 | 102.64 | +3.92 |
| fo4_inv_1_12 | rise | u3 | inv_1 | A-Y | 62.27 | 67.41 | -7.62 | 70.27 | +4.24 |
| fo4_inv_1_12 | rise | u4 | inv_1 | A-Y | 98.01 | 98.53 | -0.53 | 101.98 | +3.50 |
| fo4_inv_1_12 | rise | u5 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_12 | rise | u6 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_12 | rise | u7 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_12 | rise | u8 | inv_1 | A-Y | 98.00 | 98.54 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_12 | rise | u9 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_12 | rise | u10 | inv_1 | A-Y | 98.00 | 98.54 | -0.54 | 101.97 | +3.48 |
| fo4_inv_1_12 | rise | u11 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.22 |
| fo4_inv_1_12 | rise | u12 | inv_1 | A-Y | 98.00 | 99.45 | -1.46 | 101.97 | +2.53 |
| fo4_inv_1_12 | fall | u1 | inv_1 | A-Y | 128.46 | 126.53 | +1.52 | 128.49 | +1.55 |
| fo4_inv_1_12 | fall | u2 | inv_1 | A-Y | 64.34 | 68.20 | -5.66 | 72.45 | +6.23 |
| fo4_inv_1_12 | fall | u3 | inv_1 | A-Y | 98.96 | 98.65 | +0.31 | 102.90 | +4.31 |
| fo4_inv_1_12 | fall | u4 | inv_1 | A-Y | 62.27 | 67.41 | -7.62 | 70.29 | +4.27 |
| fo4_inv_1_12 | fall | u5 | inv_1 | A-Y | 98.01 | 98.54 | -0.53 | 101.99 | +3.51 |
| fo4_inv_1_12 | fall | u6 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_12 | fall | u7 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_12 | fall | u8 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_12 | fall | u9 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_12 | fall | u10 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_12 | fall | u11 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_12 | fall | u12 | inv_1 | A-Y | 62.24 | 67.33 | -7.56 | 70.25 | +4.34 |
| fo4_inv_1_24 | rise | u1 | inv_1 | A-Y | 63.79 | 64.05 | -0.41 | 71.83 | +12.14 |
| fo4_inv_1_24 | rise | u2 | inv_1 | A-Y | 98.71 | 98.77 | -0.06 | 102.64 | +3.92 |
| fo4_inv_1_24 | rise | u3 | inv_1 | A-Y | 62.27 | 67.41 | -7.62 | 70.27 | +4.24 |
| fo4_inv_1_24 | rise | u4 | inv_1 | A-Y | 98.01 | 98.53 | -0.53 | 101.98 | +3.50 |
| fo4_inv_1_24 | rise | u5 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | rise | u6 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_24 | rise | u7 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | rise | u8 | inv_1 | A-Y | 98.00 | 98.54 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_24 | rise | u9 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | rise | u10 | inv_1 | A-Y | 98.00 | 98.54 | -0.54 | 101.97 | +3.48 |
| fo4_inv_1_24 | rise | u11 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.22 |
| fo4_inv_1_24 | rise | u12 | inv_1 | A-Y | 98.00 | 98.54 | -0.55 | 101.97 | +3.48 |
| fo4_inv_1_24 | rise | u13 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.22 |
| fo4_inv_1_24 | rise | u14 | inv_1 | A-Y | 98.00 | 98.54 | -0.55 | 101.97 | +3.48 |
| fo4_inv_1_24 | rise | u15 | inv_1 | A-Y | 62.24 | 67.41 | -7.66 | 70.25 | +4.22 |
| fo4_inv_1_24 | rise | u16 | inv_1 | A-Y | 98.00 | 98.54 | -0.55 | 101.97 | +3.48 |
| fo4_inv_1_24 | rise | u17 | inv_1 | A-Y | 62.24 | 67.41 | -7.66 | 70.25 | +4.22 |
| fo4_inv_1_24 | rise | u18 | inv_1 | A-Y | 98.00 | 98.54 | -0.55 | 101.97 | +3.48 |
| fo4_inv_1_24 | rise | u19 | inv_1 | A-Y | 62.24 | 67.40 | -7.66 | 70.25 | +4.22 |
| fo4_inv_1_24 | rise | u20 | inv_1 | A-Y | 98.00 | 98.54 | -0.55 | 101.97 | +3.48 |
| fo4_inv_1_24 | rise | u21 | inv_1 | A-Y | 62.24 | 67.40 | -7.66 | 70.25 | +4.22 |
| fo4_inv_1_24 | rise | u22 | inv_1 | A-Y | 98.00 | 98.54 | -0.55 | 101.97 | +3.48 |
| fo4_inv_1_24 | rise | u23 | inv_1 | A-Y | 62.24 | 67.40 | -7.66 | 70.25 | +4.22 |
| fo4_inv_1_24 | rise | u24 | inv_1 | A-Y | 98.00 | 99.47 | -1.47 | 101.97 | +2.52 |
| fo4_inv_1_24 | fall | u1 | inv_1 | A-Y | 128.46 | 126.53 | +1.52 | 128.49 | +1.55 |
| fo4_inv_1_24 | fall | u2 | inv_1 | A-Y | 64.34 | 68.20 | -5.66 | 72.45 | +6.23 |
| fo4_inv_1_24 | fall | u3 | inv_1 | A-Y | 98.96 | 98.65 | +0.31 | 102.90 | +4.31 |
| fo4_inv_1_24 | fall | u4 | inv_1 | A-Y | 62.27 | 67.41 | -7.62 | 70.29 | +4.27 |
| fo4_inv_1_24 | fall | u5 | inv_1 | A-Y | 98.01 | 98.54 | -0.53 | 101.99 | +3.51 |
| fo4_inv_1_24 | fall | u6 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | fall | u7 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_24 | fall | u8 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | fall | u9 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_24 | fall | u10 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | fall | u11 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_24 | fall | u12 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | fall | u13 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_24 | fall | u14 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | fall | u15 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_24 | fall | u16 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | fall | u17 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_24 | fall | u18 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | fall | u19 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_24 | fall | u20 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | fall | u21 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_24 | fall | u22 | inv_1 | A-Y | 62.24 | 67.41 | -7.67 | 70.25 | +4.21 |
| fo4_inv_1_24 | fall | u23 | inv_1 | A-Y | 98.00 | 98.53 | -0.54 | 101.97 | +3.49 |
| fo4_inv_1_24 | fall | u24 | inv_1 | A-Y | 62.24 | 67.33 | -7.56 | 70.25 | +4.34 |
| path_a | rise | u1 | inv_1 | A-Y | 45.90 | 45.92 | -0.04 | 51.24 | +11.59 |
| path_a | rise | u2 | nand2_2 | A-Y | 62.38 | 58.03 | +7.50 | 64.40 | +10.98 |
| path_a | rise | u3 | inv_4 | A-Y | 73.07 | 71.92 | +1.60 | 73.62 | +2.37 |
| path_a | rise | u4 | nor3_1 | A-Y | 219.92 | 218.70 | +0.56 | 220.14 | +0.66 |
| path_a | fall | u1 | inv_1 | A-Y | 91.50 | 89.68 | +2.02 | 93.12 | +3.83 |
| path_a | fall | u2 | nand2_2 | A-Y | 51.09 | 48.19 | +6.01 | 57.26 | +18.81 |
| path_a | fall | u3 | inv_4 | A-Y | 129.05 | 131.23 | -1.66 | 132.77 | +1.17 |
| path_a | fall | u4 | nor3_1 | A-Y | 79.69 | 79.26 | +0.55 | 79.80 | +0.69 |
| path_b | rise | u1 | nand2_2 | B-Y | 41.34 | 41.37 | -0.07 | 43.38 | +4.86 |
| path_b | rise | u2 | a21oi_1 | A1-Y | 81.24 | 80.13 | +1.39 | 82.51 | +2.97 |
| path_b | rise | u3 | o21ai_1 | A1-Y | 51.12 | 51.99 | -1.68 | 54.16 | +4.16 |
| path_b | rise | u4 | inv_1 | A-Y | 39.98 | 38.81 | +3.02 | 41.94 | +8.07 |
| path_b | rise | u5 | nor3_1 | C-Y | 37.47 | 38.60 | -2.94 | 37.89 | -1.85 |
| path_b | fall | u1 | nand2_2 | B-Y | 75.08 | 74.98 | +0.13 | 75.75 | +1.02 |
| path_b | fall | u2 | a21oi_1 | A1-Y | 42.00 | 38.36 | +9.49 | 44.78 | +16.73 |
| path_b | fall | u3 | o21ai_1 | A1-Y | 101.30 | 99.15 | +2.17 | 102.65 | +3.53 |
| path_b | fall | u4 | inv_1 | A-Y | 31.18 | 29.30 | +6.42 | 34.65 | +18.26 |
| path_b | fall | u5 | nor3_1 | C-Y | 163.66 | 161.38 | +1.41 | 164.39 | +1.87 |
| path_c | rise | u1 | inv_1 | A-Y | 55.57 | 55.63 | -0.11 | 62.13 | +11.69 |
| path_c | rise | u2 | inv_1 | A-Y | 42.45 | 42.20 | +0.59 | 45.99 | +8.98 |
| path_c | rise | u3 | o21ai_1 | B1-Y | 36.31 | 36.09 | +0.60 | 39.83 | +10.35 |
| path_c | rise | u4 | a21oi_1 | B1-Y | 181.27 | 181.14 | +0.07 | 182.98 | +1.02 |
| path_c | rise | u5 | inv_4 | A-Y | 27.96 | 27.73 | +0.83 | 31.66 | +14.17 |
| path_c | rise | u6 | nand2_2 | A-Y | 69.93 | 68.49 | +2.10 | 71.25 | +4.03 |
| path_c | fall | u1 | inv_1 | A-Y | 111.38 | 109.32 | +1.88 | 111.41 | +1.91 |
| path_c | fall | u2 | inv_1 | A-Y | 30.23 | 32.15 | -5.97 | 32.64 | +1.53 |
| path_c | fall | u3 | o21ai_1 | B1-Y | 50.13 | 46.08 | +8.80 | 51.08 | +10.86 |
| path_c | fall | u4 | a21oi_1 | B1-Y | 53.74 | 56.80 | -5.39 | 60.47 | +6.46 |
| path_c | fall | u5 | inv_4 | A-Y | 37.82 | 42.01 | -9.97 | 41.11 | -2.14 |
| path_c | fall | u6 | nand2_2 | A-Y | 47.47 | 47.84 | -0.78 | 48.14 | +0.62 |
| path_c_pairs_1 | rise | u1 | inv_1 | A-Y | 55.57 | 55.63 | -0.11 | 62.13 | +11.69 |
| path_c_pairs_1 | rise | u2 | inv_1 | A-Y | 42.45 | 42.20 | +0.59 | 45.99 | +8.98 |
| path_c_pairs_1 | rise | u3 | o21ai_1 | B1-Y | 36.31 | 36.09 | +0.60 | 39.83 | +10.35 |
| path_c_pairs_1 | rise | u4 | a21oi_1 | B1-Y | 181.27 | 183.33 | -1.12 | 182.98 | -0.19 |
| path_c_pairs_1 | rise | u5 | inv_4 | A-Y | 20.23 | 18.75 | +7.92 | 22.34 | +19.17 |
| path_c_pairs_1 | rise | a1 | a21oi_1 | B1-Y | 182.91 | 181.47 | +0.80 | 183.69 | +1.23 |
| path_c_pairs_1 | rise | b1 | inv_4 | A-Y | 27.96 | 27.74 | +0.80 | 31.66 | +14.14 |
| path_c_pairs_1 | rise | u6 | nand2_2 | A-Y | 69.93 | 68.45 | +2.16 | 71.26 | +4.10 |
| path_c_pairs_1 | fall | u1 | inv_1 | A-Y | 111.38 | 109.32 | +1.88 | 111.41 | +1.91 |
| path_c_pairs_1 | fall | u2 | inv_1 | A-Y | 30.23 | 32.15 | -5.97 | 32.64 | +1.53 |
| path_c_pairs_1 | fall | u3 | o21ai_1 | B1-Y | 50.13 | 46.08 | +8.80 | 51.08 | +10.86 |
| path_c_pairs_1 | fall | u4 | a21oi_1 | B1-Y | 53.74 | 56.77 | -5.33 | 60.47 | +6.52 |
| path_c_pairs_1 | fall | u5 | inv_4 | A-Y | 32.50 | 36.53 | -11.02 | 35.10 | -3.91 |
| path_c_pairs_1 | fall | a1 | a21oi_1 | B1-Y | 36.60 | 37.74 | -3.03 | 42.80 | +13.40 |
| path_c_pairs_1 | fall | b1 | inv_4 | A-Y | 34.73 | 37.83 | -8.19 | 38.24 | +1.09 |
| path_c_pairs_1 | fall | u6 | nand2_2 | A-Y | 46.91 | 47.62 | -1.49 | 47.64 | +0.04 |
| path_c_pairs_2 | rise | u1 | inv_1 | A-Y | 55.57 | 55.63 | -0.11 | 62.13 | +11.69 |
| path_c_pairs_2 | rise | u2 | inv_1 | A-Y | 42.45 | 42.20 | +0.59 | 45.99 | +8.98 |
| path_c_pairs_2 | rise | u3 | o21ai_1 | B1-Y | 36.31 | 36.09 | +0.60 | 39.83 | +10.35 |
| path_c_pairs_2 | rise | u4 | a21oi_1 | B1-Y | 181.27 | 183.33 | -1.12 | 182.98 | -0.19 |
| path_c_pairs_2 | rise | u5 | inv_4 | A-Y | 20.23 | 18.75 | +7.92 | 22.34 | +19.17 |
| path_c_pairs_2 | rise | a1 | a21oi_1 | B1-Y | 182.91 | 183.64 | -0.40 | 183.69 | +0.03 |
| path_c_pairs_2 | rise | b1 | inv_4 | A-Y | 20.23 | 18.78 | +7.72 | 22.34 | +18.95 |
| path_c_pairs_2 | rise | a2 | a21oi_1 | B1-Y | 182.91 | 181.44 | +0.81 | 183.69 | +1.24 |
| path_c_pairs_2 | rise | b2 | inv_4 | A-Y | 27.96 | 27.74 | +0.78 | 31.66 | +14.12 |
| path_c_pairs_2 | rise | u6 | nand2_2 | A-Y | 69.93 | 68.45 | +2.16 | 71.26 | +4.10 |
| path_c_pairs_2 | fall | u1 | inv_1 | A-Y | 111.38 | 109.32 | +1.88 | 111.41 | +1.91 |
| path_c_pairs_2 | fall | u2 | inv_1 | A-Y | 30.23 | 32.15 | -5.97 | 32.64 | +1.53 |
| path_c_pairs_2 | fall | u3 | o21ai_1 | B1-Y | 50.13 | 46.08 | +8.80 | 51.08 | +10.86 |
| path_c_pairs_2 | fall | u4 | a21oi_1 | B1-Y | 53.74 | 56.77 | -5.33 | 60.47 | +6.52 |
| path_c_pairs_2 | fall | u5 | inv_4 | A-Y | 32.50 | 36.53 | -11.03 | 35.10 | -3.91 |
| path_c_pairs_2 | fall | a1 | a21oi_1 | B1-Y | 36.60 | 37.70 | -2.93 | 42.80 | +13.51 |
| path_c_pairs_2 | fall | b1 | inv_4 | A-Y | 29.71 | 32.54 | -8.70 | 32.54 | -0.00 |
| path_c_pairs_2 | fall | a2 | a21oi_1 | B1-Y | 36.01 | 37.35 | -3.59 | 42.24 | +13.09 |
| path_c_pairs_2 | fall | b2 | inv_4 | A-Y | 34.69 | 37.80 | -8.23 | 38.21 | +1.09 |
| path_c_pairs_2 | fall | u6 | nand2_2 | A-Y | 46.90 | 47.62 | -1.51 | 47.64 | +0.05 |
| path_c_pairs_6 | rise | u1 | inv_1 | A-Y | 55.57 | 55.63 | -0.11 | 62.13 | +11.69 |
| path_c_pairs_6 | rise | u2 | inv_1 | A-Y | 42.45 | 42.20 | +0.59 | 45.99 | +8.98 |
| path_c_pairs_6 | rise | u3 | o21ai_1 | B1-Y | 36.31 | 36.09 | +0.60 | 39.83 | +10.35 |
| path_c_pairs_6 | rise | u4 | a21oi_1 | B1-Y | 181.27 | 183.33 | -1.12 | 182.98 | -0.19 |
| path_c_pairs_6 | rise | u5 | inv_4 | A-Y | 20.23 | 18.75 | +7.92 | 22.34 | +19.17 |
| path_c_pairs_6 | rise | a1 | a21oi_1 | B1-Y | 182.91 | 183.64 | -0.40 | 183.69 | +0.03 |
| path_c_pairs_6 | rise | b1 | inv_4 | A-Y | 20.23 | 18.78 | +7.72 | 22.34 | +18.95 |
| path_c_pairs_6 | rise | a2 | a21oi_1 | B1-Y | 182.91 | 183.62 | -0.39 | 183.69 | +0.04 |
| path_c_pairs_6 | rise | b2 | inv_4 | A-Y | 20.23 | 18.78 | +7.70 | 22.34 | +18.94 |
| path_c_pairs_6 | rise | a3 | a21oi_1 | B1-Y | 182.91 | 183.62 | -0.39 | 183.69 | +0.04 |
| path_c_pairs_6 | rise | b3 | inv_4 | A-Y | 20.23 | 18.78 | +7.73 | 22.34 | +18.97 |
| path_c_pairs_6 | rise | a4 | a21oi_1 | B1-Y | 182.91 | 183.62 | -0.39 | 183.69 | +0.04 |
| path_c_pairs_6 | rise | b4 | inv_4 | A-Y | 20.23 | 18.78 | +7.74 | 22.34 | +18.97 |
| path_c_pairs_6 | rise | a5 | a21oi_1 | B1-Y | 182.91 | 183.62 | -0.39 | 183.69 | +0.04 |
| path_c_pairs_6 | rise | b5 | inv_4 | A-Y | 20.23 | 18.78 | +7.73 | 22.34 | +18.96 |
| path_c_pairs_6 | rise | a6 | a21oi_1 | B1-Y | 182.91 | 181.44 | +0.81 | 183.69 | +1.24 |
| path_c_pairs_6 | rise | b6 | inv_4 | A-Y | 27.96 | 27.74 | +0.80 | 31.66 | +14.14 |
| path_c_pairs_6 | rise | u6 | nand2_2 | A-Y | 69.93 | 68.45 | +2.16 | 71.26 | +4.10 |
| path_c_pairs_6 | fall | u1 | inv_1 | A-Y | 111.38 | 109.32 | +1.88 | 111.41 | +1.91 |
| path_c_pairs_6 | fall | u2 | inv_1 | A-Y | 30.23 | 32.15 | -5.97 | 32.64 | +1.53 |
| path_c_pairs_6 | fall | u3 | o21ai_1 | B1-Y | 50.13 | 46.08 | +8.80 | 51.08 | +10.86 |
| path_c_pairs_6 | fall | u4 | a21oi_1 | B1-Y | 53.74 | 56.77 | -5.33 | 60.47 | +6.52 |
| path_c_pairs_6 | fall | u5 | inv_4 | A-Y | 32.50 | 36.53 | -11.03 | 35.10 | -3.91 |
| path_c_pairs_6 | fall | a1 | a21oi_1 | B1-Y | 36.60 | 37.70 | -2.93 | 42.80 | +13.51 |
| path_c_pairs_6 | fall | b1 | inv_4 | A-Y | 29.71 | 32.54 | -8.70 | 32.54 | -0.00 |
| path_c_pairs_6 | fall | a2 | a21oi_1 | B1-Y | 36.01 | 37.31 | -3.49 | 42.24 | +13.21 |
| path_c_pairs_6 | fall | b2 | inv_4 | A-Y | 29.68 | 32.51 | -8.71 | 32.52 | +0.02 |
| path_c_pairs_6 | fall | a3 | a21oi_1 | B1-Y | 36.00 | 37.31 | -3.50 | 42.24 | +13.23 |
| path_c_pairs_6 | fall | b3 | inv_4 | A-Y | 29.68 | 32.51 | -8.72 | 32.52 | +0.02 |
| path_c_pairs_6 | fall | a4 | a21oi_1 | B1-Y | 36.00 | 37.30 | -3.49 | 42.24 | +13.24 |
| path_c_pairs_6 | fall | b4 | inv_4 | A-Y | 29.68 | 32.52 | -8.73 | 32.52 | +0.01 |
| path_c_pairs_6 | fall | a5 | a21oi_1 | B1-Y | 36.00 | 37.30 | -3.49 | 42.24 | +13.24 |
| path_c_pairs_6 | fall | b5 | inv_4 | A-Y | 29.68 | 32.52 | -8.73 | 32.52 | +0.00 |
| path_c_pairs_6 | fall | a6 | a21oi_1 | B1-Y | 36.00 | 37.34 | -3.59 | 42.24 | +13.12 |
| path_c_pairs_6 | fall | b6 | inv_4 | A-Y | 34.69 | 37.80 | -8.24 | 38.21 | +1.07 |
| path_c_pairs_6 | fall | u6 | nand2_2 | A-Y | 46.90 | 47.62 | -1.51 | 47.64 | +0.04 |
| path_d | rise | u1 | inv_4 | A-Y | 25.79 | 25.69 | +0.37 | 28.21 | +9.79 |
| path_d | rise | u2 | nand2_2 | A-Y | 39.23 | 35.46 | +10.64 | 40.28 | +13.60 |
| path_d | rise | u3 | nand2_2 | B-Y | 27.92 | 28.63 | -2.49 | 29.50 | +3.03 |
| path_d | rise | u4 | nor3_1 | B-Y | 118.10 | 117.65 | +0.38 | 118.88 | +1.05 |
| path_d | rise | u5 | a21oi_1 | A2-Y | 61.56 | 61.23 | +0.54 | 64.78 | +5.80 |
| path_d | rise | u6 | o21ai_1 | A2-Y | 92.03 | 88.46 | +4.03 | 93.47 | +5.66 |
| path_d | rise | u7 | inv_1 | A-Y | 34.27 | 32.21 | +6.39 | 34.30 | +6.49 |
| path_d | fall | u1 | inv_4 | A-Y | 58.13 | 57.13 | +1.74 | 58.73 | +2.79 |
| path_d | fall | u2 | nand2_2 | A-Y | 31.03 | 29.48 | +5.27 | 33.78 | +14.60 |
| path_d | fall | u3 | nand2_2 | B-Y | 39.64 | 40.48 | -2.06 | 41.50 | +2.53 |
| path_d | fall | u4 | nor3_1 | B-Y | 28.16 | 27.70 | +1.66 | 29.94 | +8.09 |
| path_d | fall | u5 | a21oi_1 | A2-Y | 94.61 | 92.90 | +1.84 | 96.82 | +4.22 |
| path_d | fall | u6 | o21ai_1 | A2-Y | 45.75 | 45.48 | +0.59 | 49.36 | +8.52 |
| path_d | fall | u7 | inv_1 | A-Y | 38.38 | 40.22 | -4.58 | 39.89 | -0.82 |
| short_inv_1_fo4 | rise | u1 | inv_1 | A-Y | 33.85 | 34.28 | -1.25 | 37.52 | +9.45 |
| short_inv_1_fo4 | rise | u2 | inv_1 | A-Y | 86.69 | 82.53 | +5.04 | 87.93 | +6.54 |
| short_inv_1_fo4 | fall | u1 | inv_1 | A-Y | 71.82 | 70.21 | +2.30 | 71.83 | +2.31 |
| short_inv_1_fo4 | fall | u2 | inv_1 | A-Y | 45.92 | 43.35 | +5.93 | 52.17 | +20.35 |
| short_inv_1_inv4 | rise | u1 | inv_1 | A-Y | 33.85 | 34.28 | -1.25 | 37.52 | +9.45 |
| short_inv_1_inv4 | rise | u2 | inv_1 | A-Y | 86.69 | 81.45 | +6.44 | 87.93 | +7.96 |
| short_inv_1_inv4 | fall | u1 | inv_1 | A-Y | 71.82 | 70.21 | +2.30 | 71.83 | +2.31 |
| short_inv_1_inv4 | fall | u2 | inv_1 | A-Y | 45.92 | 43.40 | +5.81 | 52.17 | +20.21 |
| short_inv_1_mixed | rise | u1 | inv_1 | A-Y | 33.85 | 34.33 | -1.39 | 37.52 | +9.30 |
| short_inv_1_mixed | rise | u2 | inv_1 | A-Y | 123.01 | 120.94 | +1.71 | 125.50 | +3.77 |
| short_inv_1_mixed | fall | u1 | inv_1 | A-Y | 71.82 | 70.39 | +2.04 | 71.83 | +2.05 |
| short_inv_1_mixed | fall | u2 | inv_1 | A-Y | 62.01 | 59.14 | +4.85 | 69.43 | +17.40 |
| short_nor3_1_fo4 | rise | u1 | inv_1 | A-Y | 33.59 | 33.94 | -1.04 | 37.52 | +10.54 |
| short_nor3_1_fo4 | rise | u2 | nor3_1 | C-Y | 240.87 | 261.94 | -8.04 | 241.87 | -7.66 |
| short_nor3_1_fo4 | fall | u1 | inv_1 | A-Y | 71.18 | 69.31 | +2.69 | 71.83 | +3.63 |
| short_nor3_1_fo4 | fall | u2 | nor3_1 | C-Y | 48.30 | 46.62 | +3.61 | 54.66 | +17.25 |
| short_nor3_1_inv4 | rise | u1 | inv_1 | A-Y | 33.59 | 33.94 | -1.04 | 37.52 | +10.53 |
| short_nor3_1_inv4 | rise | u2 | nor3_1 | C-Y | 240.87 | 246.02 | -2.09 | 241.87 | -1.69 |
| short_nor3_1_inv4 | fall | u1 | inv_1 | A-Y | 71.18 | 69.31 | +2.69 | 71.83 | +3.63 |
| short_nor3_1_inv4 | fall | u2 | nor3_1 | C-Y | 48.30 | 46.67 | +3.50 | 54.66 | +17.13 |
| short_o21ai_1_fo4 | rise | u1 | inv_1 | A-Y | 32.12 | 32.31 | -0.59 | 34.82 | +7.77 |
| short_o21ai_1_fo4 | rise | u2 | o21ai_1 | B1-Y | 118.79 | 116.90 | +1.62 | 119.70 | +2.40 |
| short_o21ai_1_fo4 | fall | u1 | inv_1 | A-Y | 66.47 | 65.48 | +1.52 | 67.97 | +3.81 |
| short_o21ai_1_fo4 | fall | u2 | o21ai_1 | B1-Y | 69.22 | 66.93 | +3.42 | 79.32 | +18.51 |
| short_o21ai_1_inv4 | rise | u1 | inv_1 | A-Y | 32.12 | 32.31 | -0.59 | 34.82 | +7.77 |
| short_o21ai_1_inv4 | rise | u2 | o21ai_1 | B1-Y | 118.79 | 114.54 | +3.71 | 119.70 | +4.51 |
| short_o21ai_1_inv4 | fall | u1 | inv_1 | A-Y | 66.47 | 65.48 | +1.52 | 67.97 | +3.81 |
| short_o21ai_1_inv4 | fall | u2 | o21ai_1 | B1-Y | 69.22 | 66.96 | +3.37 | 79.32 | +18.46 |

## Summary

| figure | value |
|---|---|
| paths (chain and input edge) | 32 |
| paths missing 10% | 0 |
| paths missing the 3% target | 11 |
| worst path error, % | 7.24 |
| worst stage error, % | 11.03 |
| median stage error, % | 2.13 |
| worst stage error with the slow swing, % | 20.35 |
| median stage error with the slow swing, % | 4.21 |
| worst path error with the slow swing, % | 11.23 |
| OpenSTA wall time, s (both runs) | 0.2 |
| ngspice wall time, s (one model load a deck included) | 105.3 |
