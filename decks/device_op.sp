* skreff device operating points, process {process}
* nfets see (g, d, b) as drawn, pfets the mirror image (Vgs and Vds negated, the bulk raised by Vsb).
.lib "{models}" {process}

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
set numdgt=12
option temp={temp}
save v(g) v(d) v(b) {vectors}

* Every print is followed by destroy, so that an op that fails leaves nothing for the next print to repeat.
{runs}
quit
.endc
.end
