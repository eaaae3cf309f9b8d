# Twin margin against ngspice

Both twins of inv_1 A->Y rise were solved by the solver and by ngspice on the extracted netlists, which decide the verdicts, and on the plain ones, at one physical input edge of 100 ps from 20% to 80% and a load of 10.0 fF, each at its slowest sensitising side state. The margin is (hdll - hd) / hd. The solver's margin must have the sign of ngspice's and lie within 1 percentage point of it, on both flavours.

Run: `skreff compare --check --slew 100ps --load 10fF`, 2026-12-21.

| flavour | corner | hd solver (ps) | hdll solver (ps) | solver margin (%) | hd ngspice (ps) | hdll ngspice (ps) | ngspice margin (%) | difference (points) | held |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| extracted | tt_n40C_1v80 | 149.70 | 153.12 | +2.28 | 149.95 | 153.41 | +2.31 | 0.02 | yes |
| extracted | tt_125C_1v80 | 121.46 | 139.57 | +14.91 | 121.74 | 139.89 | +14.91 | 0.01 | yes |
| plain | tt_n40C_1v80 | 142.33 | 128.43 | -9.76 | 142.53 | 128.70 | -9.71 | 0.06 | yes |
| plain | tt_125C_1v80 | 115.29 | 119.18 | +3.37 | 115.52 | 119.45 | +3.40 | 0.03 | yes |

| flavour | corner | twin | side state (solver) | side state (ngspice) | index slew (ps) | solver 20-80% out (ps) | ngspice 20-80% out (ps) |
|---|---|---|---|---|---:|---:|---:|
| extracted | tt_n40C_1v80 | hd | - | - | 100.0 | 130.21 | 130.07 |
| extracted | tt_n40C_1v80 | hdll | - | - | 133.3 | 127.17 | 127.03 |
| extracted | tt_125C_1v80 | hd | - | - | 100.0 | 111.15 | 110.94 |
| extracted | tt_125C_1v80 | hdll | - | - | 133.3 | 127.66 | 127.48 |
| plain | tt_n40C_1v80 | hd | - | - | 100.0 | 120.60 | 120.52 |
| plain | tt_n40C_1v80 | hdll | - | - | 133.3 | 99.94 | 99.86 |
| plain | tt_125C_1v80 | hd | - | - | 100.0 | 103.40 | 103.28 |
| plain | tt_125C_1v80 | hdll | - | - | 133.3 | 105.96 | 105.81 |
