* skreff device sweep, process {process}
* nfets see (g, d, b) as drawn, pfets the mirror image (Vgs and Vds negated, the bulk raised by Vsb).
.lib "{models}" {process}
* ngspice puts gmin across every junction, 1e-12 S by default, which passes 1.8 pA at 1.8 V and
* would swamp the junction currents.
.option gmin=1e-18

vg g 0 0
vd d 0 0
vb b 0 0

* NFET TERMINALS
egn gn 0 g 0 1
edn dn 0 d 0 1
ebn bn 0 b 0 -1

* PFET TERMINALS
egp gp 0 g 0 -1
edp dp 0 d 0 -1
ebp bp 0 b 0 1

* DEVICES
{devices}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(g) v(d) {vectors}

{analyses}
quit
.endc
.end
