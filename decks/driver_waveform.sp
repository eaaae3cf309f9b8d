* skreff driver waveform: a chain of inv_1 at a fanout of four, library {lib}, corner {corner}
.lib "{models}" {process}
{includes}
.temp {temp}
.option reltol=1e-4

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* CHAINS
{instances}

.control
{runs}
quit
.endc
.end
