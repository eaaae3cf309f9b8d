# Twin margin against ngspice

Both twins of inv_1 A->Y rise were solved by the solver and by ngspice on the plain netlists, at one physical input edge of 100 ps from 20% to 80% and a load of 10.0 fF, each at its slowest sensitising side state. The margin is (hdll - hd) / hd. The solver's margin must have the sign of ngspice's and lie within 1 percentage point of it.

Run: `skreff compare --check --slew 100ps --load 10fF`, 2026-12-20.

| corner | hd solver (ps) | hdll solver (ps) | solver margin (%) | hd ngspice (ps) | hdll ngspice (ps) | ngspice margin (%) | difference (points) | held |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| tt_n40C_1v80 | 142.32 | 128.43 | -9.76 | 142.53 | 128.70 | -9.71 | 0.06 | yes |
| tt_125C_1v80 | 115.29 | 119.18 | +3.37 | 115.52 | 119.45 | +3.40 | 0.02 | yes |

| corner | twin | side state (solver) | side state (ngspice) | index slew (ps) | solver 20-80% out (ps) | ngspice 20-80% out (ps) |
|---|---|---|---|---:|---:|---:|
| tt_n40C_1v80 | hd | - | - | 100.0 | 120.60 | 120.52 |
| tt_n40C_1v80 | hdll | - | - | 133.3 | 99.94 | 99.86 |
| tt_125C_1v80 | hd | - | - | 100.0 | 103.40 | 103.28 |
| tt_125C_1v80 | hdll | - | - | 133.3 | 105.95 | 105.81 |
