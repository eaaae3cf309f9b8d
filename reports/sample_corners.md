# hd at the three sample corners

The six hd cells were characterised at the three sample corners of the locked hd
configuration: tt_027C_1v80 (tt models, 1.80 V, 27 C), ss_n40C_1v44 (ss, 1.44 V, -40 C) and
ff_100C_1v95 (ff, 1.95 V, 100 C). Each corner has its own tables, swept by one ngspice
process per process corner, and its own library. Figures below come from these runs on
2026-12-19, on this machine:

- `signoff run signoff/hd.toml` after `make libs`, all three corners.
- `make verify`: `skreff verify --points 3` at each corner, all six cells, seed 1; the
  committed reports/accuracy_hd_CORNER.md.
- `skreff verify --lib hd --corner CORNER --points 10 --reports /tmp/release10` at each
  corner, all six cells, seed 1, the point count of a release. Its reports were not kept.
- `make tables`, the committed reports/tables.md.

## Signoff's arcs items

Signoff simulates each delay and slew table at one grid point and one point between grid
points, against every sensitising side state. The error below is our table against the
nearest of ngspice's side-state values, and the share is that error over 5% or 2 ps,
whichever is larger. All 351 arcs items passed, the 39 pin capacitances among them.

| corner | items | worst grid item | error | share | worst between item | error | share |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 52 + 52 | inv_4 slew A-Y rise | -0.55% | 0.11 | inv_1 delay A-Y fall | -2.49% | 0.35 |
| ss_n40C_1v44 | 52 + 52 | nand2_2 slew A-Y fall | -1.30% | 0.26 | o21ai_1 slew B1-Y fall | -3.42% | 0.68 |
| ff_100C_1v95 | 52 + 52 | nand2_2 delay A-Y fall | -0.84% | 0.17 | nand2_2 delay A-Y fall | -4.01% (0.95 ps) | 0.48 |

The reference check's median error against the kit's tables of the same corner was 6.5% at
tt, 18.0% at ss and 12.0% at ff, under the 25% allowed for plain netlists. The kit's
figures hold extracted parasitics that the plain netlists lack, and the gap grows at ss.

## Solver against ngspice

| corner | points | worst share of 5% or 2 ps | median error | pin capacitance worst share of 3% or 0.1 fF |
|---|---|---|---|---|
| tt_027C_1v80, 3 points | 102 | 0.21 | 0.14% | 0.38 |
| ss_n40C_1v44, 3 points | 102 | 0.31 | 0.20% | 0.44 |
| ff_100C_1v95, 3 points | 102 | 0.26 | 0.15% | 0.31 |
| tt_027C_1v80, 10 points | 340 | 0.20 | 0.15% | 0.38 |
| ss_n40C_1v44, 10 points | 340 | 0.37 | 0.24% | 0.44 |
| ff_100C_1v95, 10 points | 340 | 0.21 | 0.13% | 0.31 |

No point missed the bound or the 3% or 1.5 ps target, and no edge capacitance missed 3% or
0.1 fF. The worst pin capacitance is nand2_2 B with A=1 at each corner: ngspice's slow fall
gives 0.9 to 1.3% less charge than its slow rise, where the tables give one figure for both.
The stack node between the nfets floats once B is low, which is the likely cause; it was not
looked into further.

In the 3-point runs the solver took a median 6.2 to 7.0 ms a point, one point after another
on one thread, and ngspice 176 to 202 ms of analysis time a point, about 30 times as long.
The three corners ran at once on an 8-core machine.

## Table lookup

reports/tables.md misses its 1% target (a score, not a gate). Id is worst near threshold
between two Vsb planes, 2.3 to 8.2% by device and corner, with medians of 0.05 to 2.3%; the
charges Qd and Qs are worst at low Vds, up to 2.5% of their swing at ss. The solver's delay
and slew stay within 0.37 of the bound at every corner in spite of this.
