# The chapter's delay models for sky130_fd_sc_hd

Every figure below comes from our device tables and our solver; ngspice gives the cross-checks at the end. Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20, 52 s wall, corners tt_n40C_1v80, tt_027C_1v80, tt_125C_1v80. Equations are those of "Inverter speed and propagation delay".

## Device drive

Reff = VDD / IDSAT (section 4.1, eqs 4.2 to 4.4), with IDSAT at |Vgs| = |Vds| = VDD and Vsb = 0 from the device table.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| device | corner | IDSAT (µA) | IDSAT/W (µA/µm) | Reff (kΩ) | Reff·W (kΩ·µm) |
|---|---|---|---|---|---|
| nfet_01v8_w0.65_l0.15 | tt_n40C_1v80 | 326.9 | 502.9 | 5.506 | 3.579 |
| pfet_01v8_hvt_w0.70_l0.15 | tt_n40C_1v80 | 85.8 | 122.6 | 20.983 | 14.688 |
| pfet_01v8_hvt_w1.00_l0.15 | tt_n40C_1v80 | 121.7 | 121.7 | 14.791 | 14.791 |
| nfet_01v8_w0.65_l0.15 | tt_027C_1v80 | 295.3 | 454.3 | 6.096 | 3.962 |
| pfet_01v8_hvt_w0.70_l0.15 | tt_027C_1v80 | 93.9 | 134.1 | 19.177 | 13.424 |
| pfet_01v8_hvt_w1.00_l0.15 | tt_027C_1v80 | 134.1 | 134.1 | 13.425 | 13.425 |
| nfet_01v8_w0.65_l0.15 | tt_125C_1v80 | 258.5 | 397.7 | 6.963 | 4.526 |
| pfet_01v8_hvt_w0.70_l0.15 | tt_125C_1v80 | 102.8 | 146.9 | 17.503 | 12.252 |
| pfet_01v8_hvt_w1.00_l0.15 | tt_125C_1v80 | 149.2 | 149.2 | 12.068 | 12.068 |

## Sizing the pfet

gamma is Reff·W of inv_1's pfet over that of its nfet (section 4.3, eq 4.12), and the chapter's optimum is x = √gamma (eq 4.13). The pair is four inverters of our own (tests/cases/sizing), the nfet as inv_1's and the pfet swept from x = 1 to x = gamma; the pair delay is the mean over both input edges of the delay through the middle two, driven by a 122.5 ps edge. The gain is reported beside the chapter's figure of about 3%, never as a pass mark.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| corner | gamma | √gamma | best x | pair delay at x = 1 (ps) | at best (ps) | at x = gamma (ps) | gain over x = 1 | gain over x = gamma |
|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 4.133 | 2.033 | 2.246 | 60.325 | 54.705 | 58.356 | 9.32% | 6.26% |
| tt_027C_1v80 | 3.388 | 1.841 | 2.000 | 59.741 | 55.694 | 58.487 | 6.77% | 4.78% |
| tt_125C_1v80 | 2.666 | 1.633 | 1.508 | 59.560 | 56.629 | 58.846 | 4.92% | 3.77% |

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| corner | x (Wp/Wn on the 0.01 µm grid) | pfet width (µm) | pair delay (ps) |
|---|---|---|---|
| tt_n40C_1v80 | 1.000 | 0.65 | 60.325 |
| tt_n40C_1v80 | 1.246 | 0.81 | 57.632 |
| tt_n40C_1v80 | 1.508 | 0.98 | 56.375 |
| tt_n40C_1v80 | 1.754 | 1.14 | 55.361 |
| tt_n40C_1v80 | 2.000 | 1.30 | 54.849 |
| tt_n40C_1v80 | 2.246 | 1.46 | 54.705 |
| tt_n40C_1v80 | 2.508 | 1.63 | 54.821 |
| tt_n40C_1v80 | 2.754 | 1.79 | 55.107 |
| tt_n40C_1v80 | 3.000 | 1.95 | 55.518 |
| tt_n40C_1v80 | 3.246 | 2.11 | 56.023 |
| tt_n40C_1v80 | 3.508 | 2.28 | 56.637 |
| tt_n40C_1v80 | 3.754 | 2.44 | 57.270 |
| tt_n40C_1v80 | 4.000 | 2.60 | 57.949 |
| tt_n40C_1v80 | 4.138 | 2.69 | 58.356 |
| tt_027C_1v80 | 1.000 | 0.65 | 59.741 |
| tt_027C_1v80 | 1.246 | 0.81 | 57.385 |
| tt_027C_1v80 | 1.508 | 0.98 | 56.331 |
| tt_027C_1v80 | 1.754 | 1.14 | 55.803 |
| tt_027C_1v80 | 2.000 | 1.30 | 55.694 |
| tt_027C_1v80 | 2.246 | 1.46 | 55.870 |
| tt_027C_1v80 | 2.508 | 1.63 | 56.266 |
| tt_027C_1v80 | 2.754 | 1.79 | 56.779 |
| tt_027C_1v80 | 3.000 | 1.95 | 57.392 |
| tt_027C_1v80 | 3.246 | 2.11 | 58.076 |
| tt_027C_1v80 | 3.385 | 2.20 | 58.487 |
| tt_125C_1v80 | 1.000 | 0.65 | 59.560 |
| tt_125C_1v80 | 1.246 | 0.81 | 57.464 |
| tt_125C_1v80 | 1.508 | 0.98 | 56.629 |
| tt_125C_1v80 | 1.754 | 1.14 | 56.666 |
| tt_125C_1v80 | 2.000 | 1.30 | 57.038 |
| tt_125C_1v80 | 2.246 | 1.46 | 57.606 |
| tt_125C_1v80 | 2.508 | 1.63 | 58.354 |
| tt_125C_1v80 | 2.662 | 1.73 | 58.846 |

## The 0.7 factor

k is the slope of tpd = t0 + k·Reff·CL for inv_1 over loads of 1, 2, 4, 6, 8 times its input capacitance (section 4.1.2, eq 4.4), once for a step input and once for a ramp whose 20-80% time equals the output's. t0 takes the cell's own CD. tpd/(Reff·(CL + CD)) is given beside it as its range over the loads. The ramp-to-step increase of k stands beside the chapter's figure of about 40%; it is reported, never a pass mark.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| corner | output | Reff (kΩ) | CD (fF) | k, step | k, ramp | increase | tpd/(Reff(CL+CD)), step | same, ramp |
|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | fall | 5.506 | 0.636 | 0.529 | 0.803 | +51.9% | 0.563 to 0.744 | 0.832 to 0.984 |
| tt_n40C_1v80 | rise | 14.791 | 0.636 | 0.549 | 0.946 | +72.1% | 0.580 to 0.742 | 0.962 to 1.046 |
| tt_027C_1v80 | fall | 6.096 | 0.648 | 0.529 | 0.799 | +51.0% | 0.565 to 0.753 | 0.828 to 0.980 |
| tt_027C_1v80 | rise | 13.425 | 0.648 | 0.548 | 0.916 | +67.2% | 0.579 to 0.744 | 0.933 to 1.021 |
| tt_125C_1v80 | fall | 6.963 | 0.667 | 0.530 | 0.793 | +49.6% | 0.567 to 0.765 | 0.821 to 0.972 |
| tt_125C_1v80 | rise | 12.068 | 0.667 | 0.547 | 0.877 | +60.4% | 0.578 to 0.747 | 0.895 to 0.989 |

## Cells

x is the mean pfet width over the mean nfet width (m counted as width). p = CD/CG per input (section 4.2, eq 4.7): CD is the capacitance that a driver of the output sees at low frequency with the inputs held, from the charge and current tables (internal nodes that follow the output through conducting devices included), averaged over the pin's two levels and taken at the sensitising side state where it is largest; CG is the Liberty's pin capacitance.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| cell | pin | x | CD / CG / p at tt_n40C_1v80 | CD / CG / p at tt_027C_1v80 | CD / CG / p at tt_125C_1v80 |
|---|---|---|---|---|---|
| inv_1 | A | 1.538 | 0.636 / 2.001 / 0.318 | 0.648 / 2.058 / 0.315 | 0.667 / 2.144 / 0.311 |
| inv_4 | A | 1.538 | 2.545 / 8.005 / 0.318 | 2.594 / 8.233 / 0.315 | 2.667 / 8.574 / 0.311 |
| nand2_2 | A | 1.538 | 1.933 / 4.002 / 0.483 | 1.970 / 4.116 / 0.478 | 2.024 / 4.287 / 0.472 |
| nand2_2 | B | 1.538 | 2.727 / 3.914 / 0.697 | 2.805 / 4.047 / 0.693 | 2.903 / 4.233 / 0.686 |
| nor3_1 | A | 1.538 | 2.337 / 1.974 / 1.184 | 2.502 / 2.037 / 1.228 | 2.726 / 2.129 / 1.280 |
| nor3_1 | B | 1.538 | 1.864 / 1.975 / 0.943 | 1.968 / 2.039 / 0.965 | 2.108 / 2.131 / 0.989 |
| nor3_1 | C | 1.538 | 1.383 / 2.001 / 0.691 | 1.424 / 2.058 / 0.692 | 1.483 / 2.144 / 0.692 |
| a21oi_1 | A1 | 1.538 | 1.668 / 1.975 / 0.845 | 1.774 / 2.039 / 0.870 | 1.910 / 2.130 / 0.897 |
| a21oi_1 | A2 | 1.538 | 2.065 / 1.930 / 1.070 | 2.191 / 2.003 / 1.094 | 2.350 / 2.102 / 1.118 |
| a21oi_1 | B1 | 1.538 | 1.817 / 2.001 / 0.908 | 1.886 / 2.058 / 0.917 | 1.971 / 2.144 / 0.920 |
| o21ai_1 | A1 | 1.385 | 1.992 / 1.930 / 1.032 | 2.116 / 2.003 / 1.056 | 2.271 / 2.101 / 1.081 |
| o21ai_1 | A2 | 1.385 | 1.511 / 1.956 / 0.773 | 1.572 / 2.022 / 0.778 | 1.646 / 2.114 / 0.778 |
| o21ai_1 | B1 | 1.385 | 1.844 / 1.702 / 1.083 | 1.986 / 1.744 / 1.139 | 2.171 / 1.805 / 1.203 |

## Arc drive and the linear delay model

Reff of an arc is its stack's resistance from the device figures above (series and parallel as drawn, the largest over the sensitising side states). The linear model delay = intrinsic + resistance·CL + slope·Tin (section 4.4, eqs 4.19 and 4.20) is fitted by least squares to the solver's delays over the kit's seven slews and seven loads up to the arc's max_capacitance, the slowest side state at each point as in the Liberty. Residuals are the model's against those delays; the last column counts points past 5% or 2 ps.

Run: `skreff fit hd,hdll --corner tt_n40C_1v80,tt_027C_1v80,tt_125C_1v80`, 2026-12-20.

| cell | pin | output | corner | Reff (kΩ) | intrinsic (ns) | resistance (ns/pF) | slope | worst residual (ps) | worst (%) | median (ps) | past 5% or 2 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | tt_n40C_1v80 | 14.791 | 0.00426 | 8.699 | 0.374 | +229.88 | +67.6 | 15.44 | 34 of 49 |
| inv_1 | A | rise | tt_027C_1v80 | 13.425 | 0.00203 | 7.961 | 0.308 | +225.83 | +93.0 | 18.28 | 38 of 49 |
| inv_1 | A | rise | tt_125C_1v80 | 12.068 | 0.00021 | 7.192 | 0.236 | +201.11 | +128.0 | 20.79 | 40 of 49 |
| inv_1 | A | fall | tt_n40C_1v80 | 5.506 | -0.00822 | 3.906 | 0.125 | +198.50 | +1362.0 | 27.16 | 47 of 49 |
| inv_1 | A | fall | tt_027C_1v80 | 6.096 | -0.00804 | 4.150 | 0.118 | +199.88 | +782.0 | 27.72 | 46 of 49 |
| inv_1 | A | fall | tt_125C_1v80 | 6.963 | -0.00648 | 4.486 | 0.124 | +210.80 | +708.1 | 25.82 | 45 of 49 |
| inv_4 | A | rise | tt_n40C_1v80 | 3.698 | 0.00464 | 2.196 | 0.343 | +215.75 | +71.0 | 17.54 | 40 of 49 |
| inv_4 | A | rise | tt_027C_1v80 | 3.356 | 0.00235 | 2.007 | 0.279 | +204.90 | +94.7 | 19.66 | 41 of 49 |
| inv_4 | A | rise | tt_125C_1v80 | 3.017 | 0.00055 | 1.810 | 0.210 | +179.66 | +130.7 | 17.80 | 42 of 49 |
| inv_4 | A | fall | tt_n40C_1v80 | 1.377 | -0.00711 | 0.993 | 0.094 | +153.08 | +1064.4 | 24.75 | 46 of 49 |
| inv_4 | A | fall | tt_027C_1v80 | 1.524 | -0.00710 | 1.052 | 0.089 | +155.88 | +631.5 | 23.61 | 47 of 49 |
| inv_4 | A | fall | tt_125C_1v80 | 1.741 | -0.00577 | 1.133 | 0.097 | +176.13 | +520.3 | 22.00 | 48 of 49 |
| nand2_2 | A | rise | tt_n40C_1v80 | 7.395 | 0.00780 | 4.367 | 0.361 | +213.76 | +63.2 | 17.15 | 34 of 49 |
| nand2_2 | A | rise | tt_027C_1v80 | 6.712 | 0.00548 | 3.996 | 0.294 | +210.95 | +88.5 | 19.92 | 39 of 49 |
| nand2_2 | A | rise | tt_125C_1v80 | 6.034 | 0.00346 | 3.616 | 0.218 | +194.05 | +139.9 | 19.65 | 41 of 49 |
| nand2_2 | A | fall | tt_n40C_1v80 | 5.506 | -0.00167 | 2.804 | 0.126 | +231.56 | +537.6 | 25.16 | 46 of 49 |
| nand2_2 | A | fall | tt_027C_1v80 | 6.096 | 0.00005 | 3.101 | 0.120 | +222.36 | +539.5 | 24.48 | 44 of 49 |
| nand2_2 | A | fall | tt_125C_1v80 | 6.963 | 0.00344 | 3.505 | 0.132 | +193.84 | +2098.8 | 21.25 | 42 of 49 |
| nand2_2 | B | rise | tt_n40C_1v80 | 7.395 | 0.01960 | 4.309 | 0.382 | +176.41 | +42.1 | 15.67 | 33 of 49 |
| nand2_2 | B | rise | tt_027C_1v80 | 6.712 | 0.01670 | 3.947 | 0.313 | +183.79 | +60.3 | 18.70 | 36 of 49 |
| nand2_2 | B | rise | tt_125C_1v80 | 6.034 | 0.01357 | 3.572 | 0.236 | +169.58 | +84.8 | 18.96 | 40 of 49 |
| nand2_2 | B | fall | tt_n40C_1v80 | 5.506 | 0.00566 | 2.711 | 0.126 | +198.90 | +6222.9 | 20.84 | 43 of 49 |
| nand2_2 | B | fall | tt_027C_1v80 | 6.096 | 0.00781 | 3.020 | 0.108 | +194.31 | +846.4 | 20.62 | 42 of 49 |
| nand2_2 | B | fall | tt_125C_1v80 | 6.963 | 0.01123 | 3.437 | 0.103 | +163.53 | +3720.2 | 17.20 | 41 of 49 |
| nor3_1 | A | rise | tt_n40C_1v80 | 44.372 | 0.08216 | 26.537 | 0.348 | +80.51 | +15.0 | 6.42 | 7 of 49 |
| nor3_1 | A | rise | tt_027C_1v80 | 40.274 | 0.07841 | 23.832 | 0.258 | +99.66 | +26.4 | 8.96 | 15 of 49 |
| nor3_1 | A | rise | tt_125C_1v80 | 36.203 | 0.07264 | 20.899 | 0.164 | +78.19 | +31.1 | 10.09 | 16 of 49 |
| nor3_1 | A | fall | tt_n40C_1v80 | 5.506 | 0.00858 | 4.997 | 0.114 | +120.98 | +199.5 | 19.08 | 40 of 49 |
| nor3_1 | A | fall | tt_027C_1v80 | 6.096 | 0.01027 | 5.227 | 0.105 | +125.36 | +277.6 | 20.09 | 41 of 49 |
| nor3_1 | A | fall | tt_125C_1v80 | 6.963 | 0.01298 | 5.504 | 0.105 | +120.18 | +224.0 | 19.74 | 41 of 49 |
| nor3_1 | B | rise | tt_n40C_1v80 | 44.372 | 0.06590 | 26.828 | 0.374 | +120.38 | +23.2 | 7.26 | 12 of 49 |
| nor3_1 | B | rise | tt_027C_1v80 | 40.274 | 0.06108 | 24.125 | 0.288 | +131.82 | +35.3 | 10.59 | 15 of 49 |
| nor3_1 | B | rise | tt_125C_1v80 | 36.203 | 0.05489 | 21.117 | 0.209 | +100.77 | +36.1 | 9.37 | 22 of 49 |
| nor3_1 | B | fall | tt_n40C_1v80 | 5.506 | 0.00674 | 5.093 | 0.100 | +130.91 | +452.5 | 18.96 | 44 of 49 |
| nor3_1 | B | fall | tt_027C_1v80 | 6.096 | 0.00809 | 5.313 | 0.091 | +134.79 | +1110.7 | 19.41 | 44 of 49 |
| nor3_1 | B | fall | tt_125C_1v80 | 6.963 | 0.01049 | 5.576 | 0.090 | +130.05 | +718.7 | 19.45 | 43 of 49 |
| nor3_1 | C | rise | tt_n40C_1v80 | 44.372 | 0.03473 | 27.025 | 0.370 | +147.01 | +32.2 | 8.91 | 18 of 49 |
| nor3_1 | C | rise | tt_027C_1v80 | 40.274 | 0.03006 | 24.222 | 0.305 | +145.48 | +41.0 | 10.92 | 23 of 49 |
| nor3_1 | C | rise | tt_125C_1v80 | 36.203 | 0.02603 | 21.183 | 0.244 | +120.72 | +42.9 | 11.13 | 24 of 49 |
| nor3_1 | C | fall | tt_n40C_1v80 | 5.506 | -0.00018 | 5.371 | 0.081 | +152.79 | +530.0 | 22.76 | 44 of 49 |
| nor3_1 | C | fall | tt_027C_1v80 | 6.096 | 0.00013 | 5.581 | 0.070 | +133.62 | +606.7 | 23.97 | 44 of 49 |
| nor3_1 | C | fall | tt_125C_1v80 | 6.963 | 0.00145 | 5.831 | 0.069 | +150.37 | +347.8 | 23.25 | 45 of 49 |
| a21oi_1 | A1 | rise | tt_n40C_1v80 | 29.582 | 0.04088 | 17.586 | 0.368 | +138.25 | +29.8 | 9.80 | 15 of 49 |
| a21oi_1 | A1 | rise | tt_027C_1v80 | 26.849 | 0.03806 | 15.901 | 0.282 | +152.95 | +48.4 | 12.20 | 23 of 49 |
| a21oi_1 | A1 | rise | tt_125C_1v80 | 24.135 | 0.03403 | 14.063 | 0.193 | +128.89 | +63.8 | 14.10 | 29 of 49 |
| a21oi_1 | A1 | fall | tt_n40C_1v80 | 11.012 | 0.00848 | 6.234 | 0.137 | +167.71 | +342.3 | 24.92 | 45 of 49 |
| a21oi_1 | A1 | fall | tt_027C_1v80 | 12.192 | 0.01168 | 6.802 | 0.131 | +168.31 | +389.3 | 24.71 | 45 of 49 |
| a21oi_1 | A1 | fall | tt_125C_1v80 | 13.926 | 0.01692 | 7.534 | 0.141 | +152.23 | +191.4 | 21.92 | 44 of 49 |
| a21oi_1 | A2 | rise | tt_n40C_1v80 | 29.582 | 0.06093 | 17.406 | 0.385 | +108.89 | +20.2 | 7.94 | 13 of 49 |
| a21oi_1 | A2 | rise | tt_027C_1v80 | 26.849 | 0.05651 | 15.725 | 0.299 | +126.90 | +32.9 | 11.38 | 19 of 49 |
| a21oi_1 | A2 | rise | tt_125C_1v80 | 24.135 | 0.05059 | 13.909 | 0.209 | +108.48 | +41.4 | 12.98 | 23 of 49 |
| a21oi_1 | A2 | fall | tt_n40C_1v80 | 11.012 | 0.01414 | 5.928 | 0.138 | +143.22 | +177.5 | 19.26 | 45 of 49 |
| a21oi_1 | A2 | fall | tt_027C_1v80 | 12.192 | 0.01815 | 6.510 | 0.121 | +144.48 | +247.9 | 19.39 | 43 of 49 |
| a21oi_1 | A2 | fall | tt_125C_1v80 | 13.926 | 0.02403 | 7.275 | 0.112 | +127.03 | +183.9 | 17.08 | 42 of 49 |
| a21oi_1 | B1 | rise | tt_n40C_1v80 | 29.582 | 0.04265 | 17.615 | 0.389 | +145.53 | +29.7 | 9.19 | 16 of 49 |
| a21oi_1 | B1 | rise | tt_027C_1v80 | 26.849 | 0.03777 | 15.894 | 0.321 | +152.57 | +40.7 | 12.06 | 25 of 49 |
| a21oi_1 | B1 | rise | tt_125C_1v80 | 24.135 | 0.03289 | 14.049 | 0.251 | +135.28 | +48.2 | 13.00 | 30 of 49 |
| a21oi_1 | B1 | fall | tt_n40C_1v80 | 5.506 | -0.00374 | 4.730 | 0.097 | +182.62 | +476.0 | 24.68 | 46 of 49 |
| a21oi_1 | B1 | fall | tt_027C_1v80 | 6.096 | -0.00352 | 4.947 | 0.089 | +156.67 | +760.5 | 26.54 | 47 of 49 |
| a21oi_1 | B1 | fall | tt_125C_1v80 | 6.963 | -0.00206 | 5.215 | 0.093 | +167.33 | +621.4 | 24.68 | 46 of 49 |
| o21ai_1 | A1 | rise | tt_n40C_1v80 | 29.582 | 0.06024 | 17.415 | 0.384 | +108.61 | +20.3 | 7.55 | 13 of 49 |
| o21ai_1 | A1 | rise | tt_027C_1v80 | 26.849 | 0.05558 | 15.728 | 0.299 | +124.59 | +32.1 | 11.25 | 18 of 49 |
| o21ai_1 | A1 | rise | tt_125C_1v80 | 24.135 | 0.04975 | 13.905 | 0.210 | +106.68 | +40.3 | 12.17 | 23 of 49 |
| o21ai_1 | A1 | fall | tt_n40C_1v80 | 11.012 | 0.01437 | 5.932 | 0.137 | +144.88 | +187.2 | 19.44 | 45 of 49 |
| o21ai_1 | A1 | fall | tt_027C_1v80 | 12.192 | 0.01835 | 6.514 | 0.119 | +146.89 | +273.6 | 19.77 | 43 of 49 |
| o21ai_1 | A1 | fall | tt_125C_1v80 | 13.926 | 0.02401 | 7.282 | 0.110 | +129.37 | +202.4 | 17.45 | 42 of 49 |
| o21ai_1 | A2 | rise | tt_n40C_1v80 | 29.582 | 0.04518 | 17.585 | 0.391 | +143.05 | +28.7 | 9.89 | 16 of 49 |
| o21ai_1 | A2 | rise | tt_027C_1v80 | 26.849 | 0.04007 | 15.869 | 0.323 | +151.08 | +39.6 | 12.47 | 25 of 49 |
| o21ai_1 | A2 | rise | tt_125C_1v80 | 24.135 | 0.03489 | 14.033 | 0.250 | +134.69 | +47.7 | 13.35 | 30 of 49 |
| o21ai_1 | A2 | fall | tt_n40C_1v80 | 11.012 | 0.00657 | 6.110 | 0.117 | +172.02 | +1245.8 | 22.37 | 45 of 49 |
| o21ai_1 | A2 | fall | tt_027C_1v80 | 12.192 | 0.00876 | 6.689 | 0.099 | +173.48 | +1393.1 | 22.71 | 45 of 49 |
| o21ai_1 | A2 | fall | tt_125C_1v80 | 13.926 | 0.01233 | 7.449 | 0.090 | +155.11 | +4264.5 | 21.00 | 43 of 49 |
| o21ai_1 | B1 | rise | tt_n40C_1v80 | 20.983 | 0.00986 | 12.609 | 0.376 | +200.89 | +53.1 | 16.61 | 35 of 49 |
| o21ai_1 | B1 | rise | tt_027C_1v80 | 19.177 | 0.00818 | 11.643 | 0.314 | +195.92 | +67.7 | 18.58 | 38 of 49 |
| o21ai_1 | B1 | rise | tt_125C_1v80 | 17.503 | 0.00773 | 10.673 | 0.247 | +171.35 | +80.6 | 19.54 | 40 of 49 |
| o21ai_1 | B1 | fall | tt_n40C_1v80 | 11.012 | 0.00676 | 6.258 | 0.134 | +170.75 | +430.1 | 25.38 | 45 of 49 |
| o21ai_1 | B1 | fall | tt_027C_1v80 | 12.192 | 0.00963 | 6.826 | 0.128 | +171.80 | +528.0 | 25.13 | 45 of 49 |
| o21ai_1 | B1 | fall | tt_125C_1v80 | 13.926 | 0.01442 | 7.575 | 0.134 | +158.54 | +262.2 | 22.76 | 44 of 49 |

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
| tt_n40C_1v80 | IDSAT of nfet_01v8_w0.65_l0.15 | 326.9076 µA | 326.9076 µA | +0.00% | 1% | yes |
| tt_n40C_1v80 | IDSAT of pfet_01v8_hvt_w1.00_l0.15 | 121.6974 µA | 121.6974 µA | -0.00% | 1% | yes |
| tt_n40C_1v80 | IDSAT of pfet_01v8_hvt_w0.70_l0.15 | 85.7857 µA | 85.7857 µA | +0.00% | 1% | yes |
| tt_n40C_1v80 | inv_1 delay at FO4, step, output fall | 28.2999 ps | 27.5461 ps | +2.74% | 3% or 1.5 ps | yes |
| tt_n40C_1v80 | inv_1 delay at FO4, matched ramp 32.47 ps, output fall | 40.8362 ps | 40.9322 ps | -0.23% | 3% or 1.5 ps | yes |
| tt_n40C_1v80 | inv_1 delay at FO4, step, output rise | 77.8056 ps | 77.0425 ps | +0.99% | 3% or 1.5 ps | yes |
| tt_n40C_1v80 | inv_1 delay at FO4, matched ramp 97.82 ps, output rise | 124.8820 ps | 125.0661 ps | -0.15% | 3% or 1.5 ps | yes |
| tt_n40C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output fall | 1.4430  | 1.4860  | -2.89% | 6% | yes |
| tt_n40C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output rise | 1.6051  | 1.6233  | -1.13% | 6% | yes |
| tt_n40C_1v80 | CD of inv_1 with inputs A=0 | 0.6596 fF | 0.6488 fF | +1.67% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of inv_1 with inputs A=1 | 0.6131 fF | 0.6001 fF | +2.15% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of inv_4 with inputs A=0 | 2.6383 fF | 2.5950 fF | +1.67% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of inv_4 with inputs A=1 | 2.4522 fF | 2.4005 fF | +2.15% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of nand2_2 with inputs A=0 B=1 | 1.8284 fF | 1.8077 fF | +1.15% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of nand2_2 with inputs A=1 B=1 | 2.0374 fF | 2.0253 fF | +0.60% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of nor3_1 with inputs A=0 B=0 C=0 | 1.6375 fF | 1.6393 fF | -0.11% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of nor3_1 with inputs A=1 B=0 C=0 | 3.0357 fF | 2.9536 fF | +2.78% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of a21oi_1 with inputs A1=0 A2=1 B1=0 | 1.1794 fF | 1.1776 fF | +0.16% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of a21oi_1 with inputs A1=1 A2=1 B1=0 | 2.1575 fF | 2.1044 fF | +2.52% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of o21ai_1 with inputs A1=0 A2=0 B1=1 | 2.0563 fF | 2.0155 fF | +2.02% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | CD of o21ai_1 with inputs A1=1 A2=0 B1=1 | 1.9279 fF | 1.8917 fF | +1.91% | 3% or 0.1 fF | yes |
| tt_n40C_1v80 | linear model off its grid, 26 arcs; largest error -43.54 ps at inv_1 A fall at 0.1859 ns, 0.01283 pF against the solver | | | | the four neighbouring residuals plus 5% or 2 ps | yes |
| tt_027C_1v80 | IDSAT of nfet_01v8_w0.65_l0.15 | 295.2763 µA | 295.2763 µA | -0.00% | 1% | yes |
| tt_027C_1v80 | IDSAT of pfet_01v8_hvt_w1.00_l0.15 | 134.0828 µA | 134.0828 µA | +0.00% | 1% | yes |
| tt_027C_1v80 | IDSAT of pfet_01v8_hvt_w0.70_l0.15 | 93.8607 µA | 93.8607 µA | +0.00% | 1% | yes |
| tt_027C_1v80 | inv_1 delay at FO4, step, output fall | 32.3824 ps | 32.0994 ps | +0.88% | 3% or 1.5 ps | yes |
| tt_027C_1v80 | inv_1 delay at FO4, matched ramp 37.48 ps, output fall | 46.2580 ps | 46.3642 ps | -0.23% | 3% or 1.5 ps | yes |
| tt_027C_1v80 | inv_1 delay at FO4, step, output rise | 72.5180 ps | 72.6473 ps | -0.18% | 3% or 1.5 ps | yes |
| tt_027C_1v80 | inv_1 delay at FO4, matched ramp 92.72 ps, output rise | 113.0495 ps | 113.2885 ps | -0.21% | 3% or 1.5 ps | yes |
| tt_027C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output fall | 1.4285  | 1.4444  | -1.10% | 6% | yes |
| tt_027C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output rise | 1.5589  | 1.5594  | -0.03% | 6% | yes |
| tt_027C_1v80 | CD of inv_1 with inputs A=0 | 0.6809 fF | 0.6685 fF | +1.85% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of inv_1 with inputs A=1 | 0.6159 fF | 0.6040 fF | +1.98% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of inv_4 with inputs A=0 | 2.7235 fF | 2.6739 fF | +1.85% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of inv_4 with inputs A=1 | 2.4637 fF | 2.4160 fF | +1.98% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of nand2_2 with inputs A=0 B=1 | 1.8712 fF | 1.8473 fF | +1.29% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of nand2_2 with inputs A=1 B=1 | 2.0681 fF | 2.0573 fF | +0.52% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of nor3_1 with inputs A=0 B=0 C=0 | 1.7169 fF | 1.7175 fF | -0.04% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of nor3_1 with inputs A=1 B=0 C=0 | 3.2871 fF | 3.2166 fF | +2.19% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of a21oi_1 with inputs A1=0 A2=1 B1=0 | 1.2313 fF | 1.2283 fF | +0.25% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of a21oi_1 with inputs A1=1 A2=1 B1=0 | 2.3171 fF | 2.2651 fF | +2.29% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of o21ai_1 with inputs A1=0 A2=0 B1=1 | 2.1617 fF | 2.1092 fF | +2.49% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | CD of o21ai_1 with inputs A1=1 A2=0 B1=1 | 2.0708 fF | 2.0342 fF | +1.80% | 3% or 0.1 fF | yes |
| tt_027C_1v80 | linear model off its grid, 26 arcs; largest error -44.87 ps at inv_1 A fall at 0.1859 ns, 0.01346 pF against the solver | | | | the four neighbouring residuals plus 5% or 2 ps | yes |
| tt_125C_1v80 | IDSAT of nfet_01v8_w0.65_l0.15 | 258.5035 µA | 258.5035 µA | -0.00% | 1% | yes |
| tt_125C_1v80 | IDSAT of pfet_01v8_hvt_w1.00_l0.15 | 149.1594 µA | 149.1594 µA | +0.00% | 1% | yes |
| tt_125C_1v80 | IDSAT of pfet_01v8_hvt_w0.70_l0.15 | 102.8392 µA | 102.8392 µA | -0.00% | 1% | yes |
| tt_125C_1v80 | inv_1 delay at FO4, step, output fall | 38.7513 ps | 38.8478 ps | -0.25% | 3% or 1.5 ps | yes |
| tt_125C_1v80 | inv_1 delay at FO4, matched ramp 45.62 ps, output fall | 54.5292 ps | 54.6398 ps | -0.20% | 3% or 1.5 ps | yes |
| tt_125C_1v80 | inv_1 delay at FO4, step, output rise | 67.8380 ps | 68.1036 ps | -0.39% | 3% or 1.5 ps | yes |
| tt_125C_1v80 | inv_1 delay at FO4, matched ramp 89.74 ps, output rise | 101.7058 ps | 101.9301 ps | -0.22% | 3% or 1.5 ps | yes |
| tt_125C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output fall | 1.4072  | 1.4065  | +0.05% | 6% | yes |
| tt_125C_1v80 | inv_1 ramp-to-step delay ratio at FO4, output rise | 1.4992  | 1.4967  | +0.17% | 6% | yes |
| tt_125C_1v80 | CD of inv_1 with inputs A=0 | 0.7119 fF | 0.6976 fF | +2.06% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of inv_1 with inputs A=1 | 0.6213 fF | 0.6105 fF | +1.77% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of inv_4 with inputs A=0 | 2.8478 fF | 2.7904 fF | +2.06% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of inv_4 with inputs A=1 | 2.4853 fF | 2.4420 fF | +1.77% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of nand2_2 with inputs A=0 B=1 | 1.9354 fF | 1.9073 fF | +1.48% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of nand2_2 with inputs A=1 B=1 | 2.1118 fF | 2.1022 fF | +0.45% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of nor3_1 with inputs A=0 B=0 C=0 | 1.8297 fF | 1.8288 fF | +0.05% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of nor3_1 with inputs A=1 B=0 C=0 | 3.6214 fF | 3.5709 fF | +1.41% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of a21oi_1 with inputs A1=0 A2=1 B1=0 | 1.3045 fF | 1.3009 fF | +0.28% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of a21oi_1 with inputs A1=1 A2=1 B1=0 | 2.5155 fF | 2.4903 fF | +1.01% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of o21ai_1 with inputs A1=0 A2=0 B1=1 | 2.2842 fF | 2.2462 fF | +1.69% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | CD of o21ai_1 with inputs A1=1 A2=0 B1=1 | 2.2571 fF | 2.2373 fF | +0.88% | 3% or 0.1 fF | yes |
| tt_125C_1v80 | linear model off its grid, 26 arcs; largest error -42.73 ps at inv_1 A fall at 0.1859 ns, 0.01404 pF against the solver | | | | the four neighbouring residuals plus 5% or 2 ps | yes |
