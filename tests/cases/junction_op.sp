* skreff junction second source, process tt
* nfet_01v8 0.65/0.15 drains against bulk, gate and source all at 0 V, so the channel is off.
.lib "{models}" tt
.option gmin=1e-18

vd d 0 0

* DEVICES
xnone d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xarea d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.3 pd=0.65
xsidewall d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0 pd=2.65
xboth d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.2 pd=2.0

.control
set numdgt=8
option temp=27

alter vd dc=0.4
op
let c_none_04 = @m.xnone.msky130_fd_pr__nfet_01v8[capbd]
let c_area_04 = @m.xarea.msky130_fd_pr__nfet_01v8[capbd]
let c_sidewall_04 = @m.xsidewall.msky130_fd_pr__nfet_01v8[capbd]
let c_both_04 = @m.xboth.msky130_fd_pr__nfet_01v8[capbd]
let i_none_04 = @m.xnone.msky130_fd_pr__nfet_01v8[ibd]
let i_area_04 = @m.xarea.msky130_fd_pr__nfet_01v8[ibd]
let i_sidewall_04 = @m.xsidewall.msky130_fd_pr__nfet_01v8[ibd]
print c_none_04 c_area_04 c_sidewall_04 c_both_04 i_none_04 i_area_04 i_sidewall_04

alter vd dc=0.9
op
let c_none_09 = @m.xnone.msky130_fd_pr__nfet_01v8[capbd]
let c_area_09 = @m.xarea.msky130_fd_pr__nfet_01v8[capbd]
let c_sidewall_09 = @m.xsidewall.msky130_fd_pr__nfet_01v8[capbd]
let c_both_09 = @m.xboth.msky130_fd_pr__nfet_01v8[capbd]
let i_none_09 = @m.xnone.msky130_fd_pr__nfet_01v8[ibd]
let i_area_09 = @m.xarea.msky130_fd_pr__nfet_01v8[ibd]
let i_sidewall_09 = @m.xsidewall.msky130_fd_pr__nfet_01v8[ibd]
print c_none_09 c_area_09 c_sidewall_09 c_both_09 i_none_09 i_area_09 i_sidewall_09

alter vd dc=1.2
op
let c_none_12 = @m.xnone.msky130_fd_pr__nfet_01v8[capbd]
let c_area_12 = @m.xarea.msky130_fd_pr__nfet_01v8[capbd]
let c_sidewall_12 = @m.xsidewall.msky130_fd_pr__nfet_01v8[capbd]
let c_both_12 = @m.xboth.msky130_fd_pr__nfet_01v8[capbd]
let i_none_12 = @m.xnone.msky130_fd_pr__nfet_01v8[ibd]
let i_area_12 = @m.xarea.msky130_fd_pr__nfet_01v8[ibd]
let i_sidewall_12 = @m.xsidewall.msky130_fd_pr__nfet_01v8[ibd]
print c_none_12 c_area_12 c_sidewall_12 c_both_12 i_none_12 i_area_12 i_sidewall_12

quit
.endc
.end
