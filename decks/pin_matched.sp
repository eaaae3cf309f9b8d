* skreff delay-matched pin capacitance: inv_1 into four copies of each pin, library {lib}, corner {corner}
.lib "{models}" {process}
{includes}
.temp {temp}
.option reltol=1e-4

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* CELLS UNDER TEST
{instances}

.control
{runs}
quit
.endc
.end
