# The chapter's delay models for sky130_fd_sc_hdll

Every figure below comes from our device tables and our solver; ngspice gives the cross-checks at the end. Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20, 52 s wall, corners tt_n40C_1v80, tt_027C_1v80, tt_125C_1v80. Equations are those of "Inverter speed and propagation delay".

## Device drive

Reff = VDD / IDSAT (section 4.1, eqs 4.2 to 4.4), with IDSAT at |Vgs| = |Vds| = VDD and Vsb = 0 from the device table.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| device | corner | IDSAT (µA) | IDSAT/W (µA/µm) | Reff (kΩ) | Reff·W (kΩ·µm) |
|---|---|---|---|---|---|
| nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28 | tt_n40C_1v80 | 307.7 | 473.3 | 5.851 | 3.803 |
| pfet_01v8_hvt_w0.70_l0.18_sa0.265_sb0.265_sd0.28 | tt_n40C_1v80 | 88.0 | 125.7 | 20.460 | 14.322 |
| pfet_01v8_hvt_w1.00_l0.18_sa0.265_sb0.265_sd0.28 | tt_n40C_1v80 | 142.6 | 142.6 | 12.620 | 12.620 |
| nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28 | tt_027C_1v80 | 278.0 | 427.6 | 6.476 | 4.209 |
| pfet_01v8_hvt_w0.70_l0.18_sa0.265_sb0.265_sd0.28 | tt_027C_1v80 | 92.6 | 132.3 | 19.436 | 13.605 |
| pfet_01v8_hvt_w1.00_l0.18_sa0.265_sb0.265_sd0.28 | tt_027C_1v80 | 141.2 | 141.2 | 12.748 | 12.748 |
| nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28 | tt_125C_1v80 | 243.5 | 374.7 | 7.391 | 4.804 |
| pfet_01v8_hvt_w0.70_l0.18_sa0.265_sb0.265_sd0.28 | tt_125C_1v80 | 100.3 | 143.3 | 17.941 | 12.559 |
| pfet_01v8_hvt_w1.00_l0.18_sa0.265_sb0.265_sd0.28 | tt_125C_1v80 | 144.8 | 144.8 | 12.434 | 12.434 |

## Sizing the pfet

gamma is Reff·W of inv_1's pfet over that of its nfet (section 4.3, eq 4.12), and the chapter's optimum is x = √gamma (eq 4.13). The pair is four inverters of our own (tests/cases/sizing), the nfet as inv_1's and the pfet swept from x = 1 to x = gamma; the pair delay is the mean over both input edges of the delay through the middle two, driven by a 122.5 ps edge. The gain is reported beside the chapter's figure of about 3%, never as a pass mark.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| corner | gamma | √gamma | best x | pair delay at x = 1 (ps) | at best (ps) | at x = gamma (ps) | gain over x = 1 | gain over x = gamma |
|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 3.319 | 1.822 | 1.754 | 63.286 | 55.018 | 59.087 | 13.06% | 6.89% |
| tt_027C_1v80 | 3.028 | 1.740 | 1.754 | 63.735 | 58.426 | 61.340 | 8.33% | 4.75% |
| tt_125C_1v80 | 2.588 | 1.609 | 1.754 | 64.309 | 62.034 | 63.646 | 3.54% | 2.53% |

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| corner | x (Wp/Wn on the 0.01 µm grid) | pfet width (µm) | pair delay (ps) |
|---|---|---|---|
| tt_n40C_1v80 | 1.000 | 0.65 | 63.286 |
| tt_n40C_1v80 | 1.246 | 0.81 | 58.226 |
| tt_n40C_1v80 | 1.508 | 0.98 | 55.479 |
| tt_n40C_1v80 | 1.754 | 1.14 | 55.018 |
| tt_n40C_1v80 | 2.000 | 1.30 | 55.295 |
| tt_n40C_1v80 | 2.246 | 1.46 | 55.782 |
| tt_n40C_1v80 | 2.508 | 1.63 | 56.449 |
| tt_n40C_1v80 | 2.754 | 1.79 | 57.177 |
| tt_n40C_1v80 | 3.000 | 1.95 | 57.971 |
| tt_n40C_1v80 | 3.323 | 2.16 | 59.087 |
| tt_027C_1v80 | 1.000 | 0.65 | 63.735 |
| tt_027C_1v80 | 1.246 | 0.81 | 60.584 |
| tt_027C_1v80 | 1.508 | 0.98 | 58.990 |
| tt_027C_1v80 | 1.754 | 1.14 | 58.426 |
| tt_027C_1v80 | 2.000 | 1.30 | 58.567 |
| tt_027C_1v80 | 2.246 | 1.46 | 58.997 |
| tt_027C_1v80 | 2.508 | 1.63 | 59.652 |
| tt_027C_1v80 | 2.754 | 1.79 | 60.396 |
| tt_027C_1v80 | 3.031 | 1.97 | 61.340 |
| tt_125C_1v80 | 1.000 | 0.65 | 64.309 |
| tt_125C_1v80 | 1.246 | 0.81 | 62.828 |
| tt_125C_1v80 | 1.508 | 0.98 | 62.499 |
| tt_125C_1v80 | 1.754 | 1.14 | 62.034 |
| tt_125C_1v80 | 2.000 | 1.30 | 62.181 |
| tt_125C_1v80 | 2.246 | 1.46 | 62.659 |
| tt_125C_1v80 | 2.585 | 1.68 | 63.646 |

## The 0.7 factor

k is the slope of tpd = t0 + k·Reff·CL for inv_1 over loads of 1, 2, 4, 6, 8 times its input capacitance (section 4.1.2, eq 4.4), once for a step input and once for a ramp whose 20-80% time equals the output's. t0 takes the cell's own CD. tpd/(Reff·(CL + CD)) is given beside it as its range over the loads. The ramp-to-step increase of k stands beside the chapter's figure of about 40%; it is reported, never a pass mark.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| corner | output | Reff (kΩ) | CD (fF) | k, step | k, ramp | increase | tpd/(Reff(CL+CD)), step | same, ramp |
|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | fall | 5.851 | 0.660 | 0.529 | 0.814 | +53.8% | 0.564 to 0.753 | 0.842 to 0.994 |
| tt_n40C_1v80 | rise | 12.620 | 0.660 | 0.537 | 0.924 | +72.1% | 0.566 to 0.726 | 0.941 to 1.036 |
| tt_027C_1v80 | fall | 6.476 | 0.672 | 0.530 | 0.809 | +52.8% | 0.566 to 0.762 | 0.838 to 0.991 |
| tt_027C_1v80 | rise | 12.748 | 0.672 | 0.538 | 0.905 | +68.3% | 0.568 to 0.730 | 0.923 to 1.021 |
| tt_125C_1v80 | fall | 7.391 | 0.690 | 0.530 | 0.802 | +51.2% | 0.568 to 0.773 | 0.831 to 0.985 |
| tt_125C_1v80 | rise | 12.434 | 0.690 | 0.540 | 0.883 | +63.6% | 0.570 to 0.736 | 0.901 to 1.001 |

## Cells

x is the mean pfet width over the mean nfet width (m counted as width). p = CD/CG per input (section 4.2, eq 4.7): CD is the capacitance that a driver of the output sees at low frequency with the inputs held, from the charge and current tables (internal nodes that follow the output through conducting devices included), averaged over the pin's two levels and taken at the sensitising side state where it is largest; CG is the Liberty's pin capacitance.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| cell | pin | x | CD / CG / p at tt_n40C_1v80 | CD / CG / p at tt_027C_1v80 | CD / CG / p at tt_125C_1v80 |
|---|---|---|---|---|---|
| inv_1 | A | 1.538 | 0.660 / 2.201 / 0.300 | 0.672 / 2.258 / 0.298 | 0.690 / 2.343 / 0.295 |
| inv_4 | A | 1.538 | 2.641 / 8.803 / 0.300 | 2.688 / 9.032 / 0.298 | 2.761 / 9.370 / 0.295 |
| nand2_2 | A | 1.538 | 1.977 / 4.401 / 0.449 | 2.013 / 4.516 / 0.446 | 2.067 / 4.685 / 0.441 |
| nand2_2 | B | 1.538 | 2.749 / 4.307 / 0.638 | 2.828 / 4.441 / 0.637 | 2.933 / 4.629 / 0.633 |
| nor3_1 | A | 1.538 | 2.593 / 2.175 / 1.192 | 2.758 / 2.238 / 1.232 | 2.980 / 2.328 / 1.280 |
| nor3_1 | B | 1.538 | 2.023 / 2.176 / 0.930 | 2.128 / 2.240 / 0.950 | 2.268 / 2.330 / 0.974 |
| nor3_1 | C | 1.538 | 1.446 / 2.201 / 0.657 | 1.488 / 2.258 / 0.659 | 1.550 / 2.343 / 0.662 |
| a21oi_1 | A1 | 1.538 | 1.807 / 2.176 / 0.831 | 1.913 / 2.239 / 0.854 | 2.048 / 2.329 / 0.880 |
| a21oi_1 | A2 | 1.538 | 2.193 / 2.128 / 1.030 | 2.320 / 2.201 / 1.054 | 2.481 / 2.301 / 1.078 |
| a21oi_1 | B1 | 1.538 | 1.839 / 2.201 / 0.836 | 1.910 / 2.258 / 0.846 | 2.002 / 2.343 / 0.855 |
| o21ai_1 | A1 | 1.385 | 2.117 / 2.128 / 0.995 | 2.242 / 2.201 / 1.019 | 2.400 / 2.300 / 1.044 |
| o21ai_1 | A2 | 1.385 | 1.540 / 2.153 / 0.715 | 1.602 / 2.219 / 0.722 | 1.682 / 2.313 / 0.727 |
| o21ai_1 | B1 | 1.385 | 2.047 / 1.823 / 1.123 | 2.189 / 1.868 / 1.172 | 2.372 / 1.934 / 1.226 |

## Arc drive and the linear delay model

Reff of an arc is its stack's resistance from the device figures above (series and parallel as drawn, the largest over the sensitising side states). The linear model delay = intrinsic + resistance·CL + slope·Tin (section 4.4, eqs 4.19 and 4.20) is fitted by least squares to the solver's delays over the kit's seven slews and seven loads up to the arc's max_capacitance, the slowest side state at each point as in the Liberty. Residuals are the model's against those delays; the last column counts points past 5% or 2 ps.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| cell | pin | output | corner | Reff (kΩ) | intrinsic (ns) | resistance (ns/pF) | slope | worst residual (ps) | worst (%) | median (ps) | past 5% or 2 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | tt_n40C_1v80 | 12.620 | 0.00478 | 7.286 | 0.277 | +188.71 | +80.5 | 13.01 | 34 of 49 |
| inv_1 | A | rise | tt_027C_1v80 | 12.748 | 0.00411 | 7.442 | 0.236 | +185.65 | +105.4 | 13.97 | 39 of 49 |
| inv_1 | A | rise | tt_125C_1v80 | 12.434 | 0.00335 | 7.343 | 0.189 | +166.76 | +135.2 | 17.31 | 40 of 49 |
| inv_1 | A | fall | tt_n40C_1v80 | 5.851 | -0.00359 | 3.850 | 0.132 | +178.98 | +1017.8 | 20.33 | 45 of 49 |
| inv_1 | A | fall | tt_027C_1v80 | 6.476 | -0.00302 | 4.219 | 0.122 | +174.43 | +2230.0 | 20.78 | 45 of 49 |
| inv_1 | A | fall | tt_125C_1v80 | 7.391 | -0.00155 | 4.684 | 0.118 | +159.71 | +892.0 | 19.87 | 44 of 49 |
| inv_4 | A | rise | tt_n40C_1v80 | 3.155 | 0.00516 | 1.841 | 0.250 | +178.14 | +87.7 | 15.10 | 39 of 49 |
| inv_4 | A | rise | tt_027C_1v80 | 3.187 | 0.00446 | 1.879 | 0.210 | +170.17 | +112.8 | 15.51 | 42 of 49 |
| inv_4 | A | rise | tt_125C_1v80 | 3.108 | 0.00369 | 1.852 | 0.166 | +150.15 | +145.2 | 15.86 | 42 of 49 |
| inv_4 | A | fall | tt_n40C_1v80 | 1.463 | -0.00276 | 0.977 | 0.108 | +165.35 | +3174.8 | 17.79 | 46 of 49 |
| inv_4 | A | fall | tt_027C_1v80 | 1.619 | -0.00223 | 1.069 | 0.099 | +158.83 | +1311.0 | 17.72 | 46 of 49 |
| inv_4 | A | fall | tt_125C_1v80 | 1.848 | -0.00087 | 1.184 | 0.097 | +144.13 | +21353.2 | 16.34 | 46 of 49 |
| nand2_2 | A | rise | tt_n40C_1v80 | 6.310 | 0.00782 | 3.659 | 0.266 | +175.69 | +75.4 | 14.46 | 37 of 49 |
| nand2_2 | A | rise | tt_027C_1v80 | 6.374 | 0.00730 | 3.738 | 0.225 | +173.00 | +99.8 | 16.85 | 39 of 49 |
| nand2_2 | A | rise | tt_125C_1v80 | 6.217 | 0.00660 | 3.692 | 0.175 | +158.66 | +140.4 | 16.09 | 41 of 49 |
| nand2_2 | A | fall | tt_n40C_1v80 | 5.851 | 0.00353 | 2.834 | 0.131 | +170.37 | +542.1 | 17.77 | 42 of 49 |
| nand2_2 | A | fall | tt_027C_1v80 | 6.476 | 0.00531 | 3.212 | 0.122 | +163.44 | +609.6 | 17.71 | 43 of 49 |
| nand2_2 | A | fall | tt_125C_1v80 | 7.391 | 0.00838 | 3.701 | 0.123 | +145.37 | +296.8 | 15.49 | 42 of 49 |
| nand2_2 | B | rise | tt_n40C_1v80 | 6.310 | 0.01723 | 3.606 | 0.284 | +143.76 | +47.7 | 12.16 | 33 of 49 |
| nand2_2 | B | rise | tt_027C_1v80 | 6.374 | 0.01716 | 3.683 | 0.242 | +147.66 | +63.1 | 14.13 | 36 of 49 |
| nand2_2 | B | rise | tt_125C_1v80 | 6.217 | 0.01627 | 3.639 | 0.191 | +137.64 | +82.3 | 15.59 | 39 of 49 |
| nand2_2 | B | fall | tt_n40C_1v80 | 5.851 | 0.00957 | 2.766 | 0.131 | +144.86 | +229.3 | 15.56 | 40 of 49 |
| nand2_2 | B | fall | tt_027C_1v80 | 6.476 | 0.01201 | 3.143 | 0.114 | +140.98 | +319.6 | 15.36 | 40 of 49 |
| nand2_2 | B | fall | tt_125C_1v80 | 7.391 | 0.01554 | 3.636 | 0.103 | +122.23 | +249.8 | 12.99 | 37 of 49 |
| nor3_1 | A | rise | tt_n40C_1v80 | 37.861 | 0.07924 | 23.165 | 0.242 | +56.95 | +14.3 | 5.21 | 7 of 49 |
| nor3_1 | A | rise | tt_027C_1v80 | 38.244 | 0.08403 | 23.323 | 0.186 | +66.43 | +21.5 | 7.33 | 12 of 49 |
| nor3_1 | A | rise | tt_125C_1v80 | 37.301 | 0.08649 | 22.659 | 0.116 | +61.68 | +29.4 | 7.43 | 12 of 49 |
| nor3_1 | A | fall | tt_n40C_1v80 | 5.851 | 0.01138 | 4.780 | 0.131 | +86.80 | +70.2 | 14.74 | 39 of 49 |
| nor3_1 | A | fall | tt_027C_1v80 | 6.476 | 0.01347 | 5.205 | 0.121 | +87.02 | +78.7 | 14.81 | 40 of 49 |
| nor3_1 | A | fall | tt_125C_1v80 | 7.391 | 0.01653 | 5.706 | 0.114 | +82.78 | +77.1 | 14.44 | 40 of 49 |
| nor3_1 | B | rise | tt_n40C_1v80 | 37.861 | 0.06405 | 23.413 | 0.259 | +86.34 | +22.9 | 5.28 | 10 of 49 |
| nor3_1 | B | rise | tt_027C_1v80 | 38.244 | 0.06696 | 23.620 | 0.205 | +95.07 | +32.7 | 7.50 | 13 of 49 |
| nor3_1 | B | rise | tt_125C_1v80 | 37.301 | 0.06719 | 22.892 | 0.148 | +74.89 | +33.3 | 7.50 | 15 of 49 |
| nor3_1 | B | fall | tt_n40C_1v80 | 5.851 | 0.00994 | 4.848 | 0.119 | +94.57 | +98.7 | 15.29 | 41 of 49 |
| nor3_1 | B | fall | tt_027C_1v80 | 6.476 | 0.01204 | 5.264 | 0.108 | +94.46 | +115.7 | 15.74 | 41 of 49 |
| nor3_1 | B | fall | tt_125C_1v80 | 7.391 | 0.01512 | 5.742 | 0.100 | +90.20 | +116.8 | 15.25 | 41 of 49 |
| nor3_1 | C | rise | tt_n40C_1v80 | 37.861 | 0.03208 | 23.647 | 0.268 | +114.06 | +34.3 | 7.06 | 18 of 49 |
| nor3_1 | C | rise | tt_027C_1v80 | 38.244 | 0.03161 | 23.786 | 0.228 | +111.60 | +40.7 | 7.45 | 19 of 49 |
| nor3_1 | C | rise | tt_125C_1v80 | 37.301 | 0.03039 | 23.003 | 0.187 | +94.21 | +41.2 | 7.85 | 18 of 49 |
| nor3_1 | C | fall | tt_n40C_1v80 | 5.851 | 0.00247 | 5.147 | 0.100 | +113.94 | +279.8 | 17.48 | 44 of 49 |
| nor3_1 | C | fall | tt_027C_1v80 | 6.476 | 0.00362 | 5.586 | 0.087 | +112.98 | +462.6 | 18.11 | 44 of 49 |
| nor3_1 | C | fall | tt_125C_1v80 | 7.391 | 0.00559 | 6.076 | 0.079 | +108.19 | +588.7 | 16.56 | 45 of 49 |
| a21oi_1 | A1 | rise | tt_n40C_1v80 | 25.240 | 0.03936 | 15.196 | 0.257 | +101.67 | +30.7 | 7.46 | 14 of 49 |
| a21oi_1 | A1 | rise | tt_027C_1v80 | 25.496 | 0.04149 | 15.386 | 0.203 | +111.76 | +46.2 | 9.38 | 20 of 49 |
| a21oi_1 | A1 | rise | tt_125C_1v80 | 24.868 | 0.04173 | 15.005 | 0.141 | +97.04 | +59.4 | 10.61 | 23 of 49 |
| a21oi_1 | A1 | fall | tt_n40C_1v80 | 11.701 | 0.01388 | 6.175 | 0.146 | +119.44 | +102.3 | 15.86 | 44 of 49 |
| a21oi_1 | A1 | fall | tt_027C_1v80 | 12.952 | 0.01772 | 6.946 | 0.138 | +117.22 | +106.3 | 15.39 | 45 of 49 |
| a21oi_1 | A1 | fall | tt_125C_1v80 | 14.782 | 0.02348 | 7.902 | 0.136 | +106.40 | +85.1 | 14.11 | 40 of 49 |
| a21oi_1 | A2 | rise | tt_n40C_1v80 | 25.240 | 0.05593 | 15.040 | 0.270 | +79.65 | +20.5 | 6.31 | 13 of 49 |
| a21oi_1 | A2 | rise | tt_027C_1v80 | 25.496 | 0.05844 | 15.206 | 0.217 | +89.81 | +29.7 | 8.00 | 15 of 49 |
| a21oi_1 | A2 | rise | tt_125C_1v80 | 24.868 | 0.05848 | 14.822 | 0.154 | +80.62 | +37.4 | 9.59 | 19 of 49 |
| a21oi_1 | A2 | fall | tt_n40C_1v80 | 11.701 | 0.01891 | 5.930 | 0.145 | +100.03 | +71.5 | 12.68 | 40 of 49 |
| a21oi_1 | A2 | fall | tt_027C_1v80 | 12.952 | 0.02341 | 6.688 | 0.129 | +98.24 | +80.3 | 12.09 | 38 of 49 |
| a21oi_1 | A2 | fall | tt_125C_1v80 | 14.782 | 0.02990 | 7.654 | 0.115 | +87.49 | +73.9 | 10.52 | 33 of 49 |
| a21oi_1 | B1 | rise | tt_n40C_1v80 | 25.240 | 0.03831 | 15.258 | 0.286 | +114.13 | +31.7 | 7.20 | 15 of 49 |
| a21oi_1 | B1 | rise | tt_027C_1v80 | 25.496 | 0.03866 | 15.419 | 0.244 | +116.90 | +39.5 | 8.16 | 20 of 49 |
| a21oi_1 | B1 | rise | tt_125C_1v80 | 24.868 | 0.03773 | 15.015 | 0.198 | +105.66 | +44.8 | 8.74 | 25 of 49 |
| a21oi_1 | B1 | fall | tt_n40C_1v80 | 5.851 | -0.00046 | 4.581 | 0.112 | +137.32 | +431.5 | 19.20 | 46 of 49 |
| a21oi_1 | B1 | fall | tt_027C_1v80 | 6.476 | 0.00050 | 4.986 | 0.101 | +134.59 | +698.8 | 19.64 | 46 of 49 |
| a21oi_1 | B1 | fall | tt_125C_1v80 | 7.391 | 0.00237 | 5.455 | 0.095 | +125.35 | +567.1 | 18.99 | 45 of 49 |
| o21ai_1 | A1 | rise | tt_n40C_1v80 | 25.240 | 0.05522 | 15.053 | 0.269 | +79.70 | +20.6 | 6.09 | 13 of 49 |
| o21ai_1 | A1 | rise | tt_027C_1v80 | 25.496 | 0.05752 | 15.218 | 0.216 | +88.94 | +29.6 | 7.66 | 15 of 49 |
| o21ai_1 | A1 | rise | tt_125C_1v80 | 24.868 | 0.05753 | 14.823 | 0.154 | +78.36 | +36.0 | 9.04 | 19 of 49 |
| o21ai_1 | A1 | fall | tt_n40C_1v80 | 11.701 | 0.01910 | 5.930 | 0.145 | +101.23 | +73.6 | 12.77 | 40 of 49 |
| o21ai_1 | A1 | fall | tt_027C_1v80 | 12.952 | 0.02362 | 6.688 | 0.128 | +99.82 | +83.6 | 12.36 | 38 of 49 |
| o21ai_1 | A1 | fall | tt_125C_1v80 | 14.782 | 0.02999 | 7.654 | 0.113 | +89.36 | +77.9 | 10.90 | 34 of 49 |
| o21ai_1 | A2 | rise | tt_n40C_1v80 | 25.240 | 0.04030 | 15.232 | 0.287 | +112.29 | +30.6 | 7.82 | 15 of 49 |
| o21ai_1 | A2 | rise | tt_027C_1v80 | 25.496 | 0.04076 | 15.392 | 0.246 | +115.51 | +38.3 | 8.99 | 20 of 49 |
| o21ai_1 | A2 | rise | tt_125C_1v80 | 24.868 | 0.03985 | 14.992 | 0.198 | +105.06 | +44.0 | 9.06 | 24 of 49 |
| o21ai_1 | A2 | fall | tt_n40C_1v80 | 11.701 | 0.01008 | 6.115 | 0.126 | +125.58 | +162.6 | 15.19 | 45 of 49 |
| o21ai_1 | A2 | fall | tt_027C_1v80 | 12.952 | 0.01284 | 6.890 | 0.109 | +124.15 | +223.2 | 15.00 | 43 of 49 |
| o21ai_1 | A2 | fall | tt_125C_1v80 | 14.782 | 0.01693 | 7.866 | 0.094 | +112.87 | +227.3 | 13.60 | 41 of 49 |
| o21ai_1 | B1 | rise | tt_n40C_1v80 | 20.460 | 0.01227 | 11.866 | 0.295 | +154.86 | +50.6 | 11.76 | 34 of 49 |
| o21ai_1 | B1 | rise | tt_027C_1v80 | 19.436 | 0.01141 | 11.532 | 0.250 | +154.86 | +65.4 | 13.78 | 36 of 49 |
| o21ai_1 | B1 | rise | tt_125C_1v80 | 17.941 | 0.01097 | 10.913 | 0.198 | +137.01 | +77.4 | 15.17 | 39 of 49 |
| o21ai_1 | B1 | fall | tt_n40C_1v80 | 11.701 | 0.01200 | 6.199 | 0.143 | +122.90 | +114.7 | 15.89 | 44 of 49 |
| o21ai_1 | B1 | fall | tt_027C_1v80 | 12.952 | 0.01549 | 6.978 | 0.134 | +121.59 | +124.3 | 16.41 | 45 of 49 |
| o21ai_1 | B1 | fall | tt_125C_1v80 | 14.782 | 0.02070 | 7.944 | 0.131 | +111.23 | +101.5 | 14.88 | 40 of 49 |

## hd beside hdll

Mean arc Reff per output edge and mean p and CD over a cell's inputs.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| corner | cell | Reff fall hd / hdll (kΩ) | Reff rise hd / hdll (kΩ) | mean p hd / hdll | mean CD hd / hdll (fF) |
|---|---|---|---|---|---|
| tt_n40C_1v80 | inv_1 | 5.506 / 5.851 | 14.791 / 12.620 | 0.318 / 0.300 | 0.636 / 0.660 |
| tt_n40C_1v80 | inv_4 | 1.377 / 1.463 | 3.698 / 3.155 | 0.318 / 0.300 | 2.545 / 2.641 |
| tt_n40C_1v80 | nand2_2 | 5.506 / 5.851 | 7.395 / 6.310 | 0.590 / 0.544 | 2.330 / 2.363 |
| tt_n40C_1v80 | nor3_1 | 5.506 / 5.851 | 44.372 / 37.861 | 0.939 / 0.926 | 1.861 / 2.021 |
| tt_n40C_1v80 | a21oi_1 | 9.177 / 9.751 | 29.582 / 25.240 | 0.941 / 0.899 | 1.850 / 1.946 |
| tt_n40C_1v80 | o21ai_1 | 11.012 / 11.701 | 26.715 / 23.647 | 0.963 / 0.944 | 1.782 / 1.901 |
| tt_027C_1v80 | inv_1 | 6.096 / 6.476 | 13.425 / 12.748 | 0.315 / 0.298 | 0.648 / 0.672 |
| tt_027C_1v80 | inv_4 | 1.524 / 1.619 | 3.356 / 3.187 | 0.315 / 0.298 | 2.594 / 2.688 |
| tt_027C_1v80 | nand2_2 | 6.096 / 6.476 | 6.712 / 6.374 | 0.586 / 0.541 | 2.387 / 2.420 |
| tt_027C_1v80 | nor3_1 | 6.096 / 6.476 | 40.274 / 38.244 | 0.962 / 0.947 | 1.964 / 2.124 |
| tt_027C_1v80 | a21oi_1 | 10.160 / 10.793 | 26.849 / 25.496 | 0.960 / 0.918 | 1.951 / 2.047 |
| tt_027C_1v80 | o21ai_1 | 12.192 / 12.952 | 24.292 / 23.476 | 0.991 / 0.971 | 1.891 / 2.011 |
| tt_125C_1v80 | inv_1 | 6.963 / 7.391 | 12.068 / 12.434 | 0.311 / 0.295 | 0.667 / 0.690 |
| tt_125C_1v80 | inv_4 | 1.741 / 1.848 | 3.017 / 3.108 | 0.311 / 0.295 | 2.667 / 2.761 |
| tt_125C_1v80 | nand2_2 | 6.963 / 7.391 | 6.034 / 6.217 | 0.579 / 0.537 | 2.463 / 2.500 |
| tt_125C_1v80 | nor3_1 | 6.963 / 7.391 | 36.203 / 37.301 | 0.987 / 0.972 | 2.106 / 2.266 |
| tt_125C_1v80 | a21oi_1 | 11.605 / 12.318 | 24.135 / 24.868 | 0.978 / 0.938 | 2.077 / 2.177 |
| tt_125C_1v80 | o21ai_1 | 13.926 / 14.782 | 21.925 / 22.559 | 1.021 / 0.999 | 2.029 / 2.151 |

At tt_n40C_1v80, hdll's arc Reff is on average 6.3% above hd's for falling outputs and 13.7% below for rising ones, and its p is 4.1% below hd's. gamma is 4.133 in hd and 3.319 in hdll.

At tt_027C_1v80, hdll's arc Reff is on average 6.2% above hd's for falling outputs and 4.5% below for rising ones, and its p is 4.1% below hd's. gamma is 3.388 in hd and 3.028 in hdll.

At tt_125C_1v80, hdll's arc Reff is on average 6.1% above hd's for falling outputs and 3.0% above for rising ones, and its p is 3.9% below hd's. gamma is 2.666 in hd and 2.588 in hdll.

Which twin is faster per arc is left to `skreff compare`.

## Cross-checks against ngspice

One point of each kind of figure, run in ngspice on the plain netlists at each corner (the linear model against our solver off its grid). IDSAT from an operating point; inv_1's delay at 4 times its input capacitance with a step (ngspice: a 1 fs edge) and with the matched ramp; CD from the charge that a slow ramp on the output draws with the inputs held.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| corner | figure | ours | ngspice | error | bound | met |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | IDSAT of nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28 | 307.6534 µA | 307.6534 µA | +0.00% | 1% | yes |
| tt_n40C_1v80 | IDSAT of pfet_01v8_hvt_w1.00_l0.18_sa0.265_sb0.265_sd0.28 | 142.6286 µA | 142.6286 µA | +0.00% | 1% | yes |
| tt_n40C_1v80 | IDSAT of pfet_01v8_hvt_w0.70_l0.18_sa0.265_sb0.265_sd0.28 | 87.9765 µA | 87.9765 µA | -0.00% | 1% | yes |
| tt_n40C_1v80 | inv_1 delay at FO4, step, output fall | 33.0889 ps | 32.1179 ps | +3.02% | 3% or 1.5 ps | yes |
| tt_n40C_1v80 | inv_1 delay at FO4, matched ramp 50.22 ps, output fall | 48.0634 ps | 48.1882 ps | -0.26% | 3% or 1.5 ps | yes |
| tt_n40C_1v80 | inv_1 delay at FO4, step, output rise | 70.9949 ps | 70.4606 ps | +0.76% | 3% or 1.5 ps | yes |
| tt_n40C_1v80 | inv_1 delay at FO4, matched ramp 118.22 ps, output rise | 114.4456 ps | 114.7156 ps | -0.24% | 3% or 1.5 ps | yes |
| tt_n40C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output fall | 1.4526  | 1.5004  | -3.19% | 6% | yes |
| tt_n40C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output rise | 1.6120  | 1.6281  | -0.99% | 6% | yes |
| tt_n40C_1v80 | CD of inv_1 with inputs A=0 | 0.7108 fF | 0.6974 fF | +1.91% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of inv_1 with inputs A=1 | 0.6098 fF | 0.5976 fF | +2.04% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of inv_4 with inputs A=0 | 2.8431 fF | 2.7897 fF | +1.91% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of inv_4 with inputs A=1 | 2.4391 fF | 2.3902 fF | +2.04% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of nand2_2 with inputs A=0 B=1 | 1.9311 fF | 1.9051 fF | +1.37% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of nand2_2 with inputs A=1 B=1 | 2.0228 fF | 2.0112 fF | +0.58% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of nor3_1 with inputs A=0 B=0 C=0 | 1.7679 fF | 1.7695 fF | -0.09% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of nor3_1 with inputs A=1 B=0 C=0 | 3.4178 fF | 3.3434 fF | +2.22% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of a21oi_1 with inputs A1=0 A2=1 B1=0 | 1.2696 fF | 1.2670 fF | +0.21% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of a21oi_1 with inputs A1=1 A2=1 B1=0 | 2.3446 fF | 2.2924 fF | +2.27% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of o21ai_1 with inputs A1=0 A2=0 B1=1 | 2.1226 fF | 2.0805 fF | +2.02% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of o21ai_1 with inputs A1=1 A2=0 B1=1 | 2.1119 fF | 2.0757 fF | +1.74% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | linear model off its grid, 26 arcs; largest error -31.96 ps at inv_4 A fall at 0.1859 ns, 0.02727 pF against the solver | | | | the four neighbouring residuals plus 5% or 2 ps | yes |
| tt_027C_1v80 | IDSAT of nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28 | 277.9509 µA | 277.9509 µA | +0.00% | 1% | yes |
| tt_027C_1v80 | IDSAT of pfet_01v8_hvt_w1.00_l0.18_sa0.265_sb0.265_sd0.28 | 141.1978 µA | 141.1978 µA | -0.00% | 1% | yes |
| tt_027C_1v80 | IDSAT of pfet_01v8_hvt_w0.70_l0.18_sa0.265_sb0.265_sd0.28 | 92.6124 µA | 92.6124 µA | +0.00% | 1% | yes |
| tt_027C_1v80 | inv_1 delay at FO4, step, output fall | 37.7472 ps | 37.4368 ps | +0.83% | 3% or 1.5 ps | yes |
| tt_027C_1v80 | inv_1 delay at FO4, matched ramp 57.74 ps, output fall | 54.3106 ps | 54.4428 ps | -0.24% | 3% or 1.5 ps | yes |
| tt_027C_1v80 | inv_1 delay at FO4, step, output rise | 73.7562 ps | 73.9677 ps | -0.29% | 3% or 1.5 ps | yes |
| tt_027C_1v80 | inv_1 delay at FO4, matched ramp 125.56 ps, output rise | 116.3681 ps | 116.6004 ps | -0.20% | 3% or 1.5 ps | yes |
| tt_027C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output fall | 1.4388  | 1.4543  | -1.06% | 6% | yes |
| tt_027C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output rise | 1.5777  | 1.5764  | +0.09% | 6% | yes |
| tt_027C_1v80 | CD of inv_1 with inputs A=0 | 0.7312 fF | 0.7176 fF | +1.90% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of inv_1 with inputs A=1 | 0.6127 fF | 0.6015 fF | +1.86% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of inv_4 with inputs A=0 | 2.9250 fF | 2.8705 fF | +1.90% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of inv_4 with inputs A=1 | 2.4507 fF | 2.4059 fF | +1.86% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of nand2_2 with inputs A=0 B=1 | 1.9721 fF | 1.9457 fF | +1.36% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of nand2_2 with inputs A=1 B=1 | 2.0531 fF | 2.0432 fF | +0.48% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of nor3_1 with inputs A=0 B=0 C=0 | 1.8480 fF | 1.8490 fF | -0.06% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of nor3_1 with inputs A=1 B=0 C=0 | 3.6672 fF | 3.5944 fF | +2.03% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of a21oi_1 with inputs A1=0 A2=1 B1=0 | 1.3218 fF | 1.3190 fF | +0.21% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of a21oi_1 with inputs A1=1 A2=1 B1=0 | 2.5035 fF | 2.4526 fF | +2.07% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of o21ai_1 with inputs A1=0 A2=0 B1=1 | 2.2283 fF | 2.1675 fF | +2.81% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of o21ai_1 with inputs A1=1 A2=0 B1=1 | 2.2552 fF | 2.2213 fF | +1.52% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | linear model off its grid, 26 arcs; largest error -32.40 ps at inv_4 A fall at 0.1859 ns, 0.02670 pF against the solver | | | | the four neighbouring residuals plus 5% or 2 ps | yes |
| tt_125C_1v80 | IDSAT of nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28 | 243.5409 µA | 243.5409 µA | +0.00% | 1% | yes |
| tt_125C_1v80 | IDSAT of pfet_01v8_hvt_w1.00_l0.18_sa0.265_sb0.265_sd0.28 | 144.7667 µA | 144.7667 µA | -0.00% | 1% | yes |
| tt_125C_1v80 | IDSAT of pfet_01v8_hvt_w0.70_l0.18_sa0.265_sb0.265_sd0.28 | 100.3304 µA | 100.3304 µA | +0.00% | 1% | yes |
| tt_125C_1v80 | inv_1 delay at FO4, step, output fall | 44.9382 ps | 45.0387 ps | -0.22% | 3% or 1.5 ps | yes |
| tt_125C_1v80 | inv_1 delay at FO4, matched ramp 69.81 ps, output fall | 63.7421 ps | 63.8775 ps | -0.21% | 3% or 1.5 ps | yes |
| tt_125C_1v80 | inv_1 delay at FO4, step, output rise | 74.9720 ps | 75.3038 ps | -0.44% | 3% or 1.5 ps | yes |
| tt_125C_1v80 | inv_1 delay at FO4, matched ramp 133.52 ps, output rise | 114.9783 ps | 115.2304 ps | -0.22% | 3% or 1.5 ps | yes |
| tt_125C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output fall | 1.4184  | 1.4183  | +0.01% | 6% | yes |
| tt_125C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output rise | 1.5336  | 1.5302  | +0.22% | 6% | yes |
| tt_125C_1v80 | CD of inv_1 with inputs A=0 | 0.7616 fF | 0.7473 fF | +1.91% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of inv_1 with inputs A=1 | 0.6187 fF | 0.6085 fF | +1.67% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of inv_4 with inputs A=0 | 3.0466 fF | 2.9894 fF | +1.91% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of inv_4 with inputs A=1 | 2.4748 fF | 2.4342 fF | +1.67% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of nand2_2 with inputs A=0 B=1 | 2.0361 fF | 2.0081 fF | +1.40% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of nand2_2 with inputs A=1 B=1 | 2.0988 fF | 2.0900 fF | +0.42% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of nor3_1 with inputs A=0 B=0 C=0 | 1.9655 fF | 1.9653 fF | +0.01% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of nor3_1 with inputs A=1 B=0 C=0 | 3.9950 fF | 3.9491 fF | +1.16% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of a21oi_1 with inputs A1=0 A2=1 B1=0 | 1.3989 fF | 1.3961 fF | +0.20% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of a21oi_1 with inputs A1=1 A2=1 B1=0 | 2.6980 fF | 2.6760 fF | +0.82% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of o21ai_1 with inputs A1=0 A2=0 B1=1 | 2.3633 fF | 2.3165 fF | +2.02% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of o21ai_1 with inputs A1=1 A2=0 B1=1 | 2.4376 fF | 2.4215 fF | +0.66% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | linear model off its grid, 26 arcs; largest error -30.89 ps at inv_4 A fall at 0.1859 ns, 0.02631 pF against the solver | | | | the four neighbouring residuals plus 5% or 2 ps | yes |
