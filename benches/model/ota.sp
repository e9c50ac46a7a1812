Transfer of the section's transconductors for the model

* bias bank through the bench fixture, low range
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vsrc src 0 1.05
xfix vbench 0 src rsel in iref range fixture
xbias vdd 0 iref range it1 it2 iq ir ith ilk irf bias

* remaining bias outputs into their usual loads
xlit2 it2 it2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
xlir ir ir 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
xlrf irf irf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xlk ilk ilk 0 0 sky130_fd_pr__nfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.58 PS=20.58
xlth ith ith vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* inputs about the rest level, INP - INN = v(diff)
vcm cm 0 1.05
vdiff diff 0 0
ep inp cm diff 0 0.5
en cm inn diff 0 0.5

* A1 and A2 as a wide-linear-range OTA, A3 as the plain pair, outputs held at the rest level
xwlr vdd 0 inp inn outw it1 wlr_ota
vwlr outw 0 1.05
xq vdd 0 inp inn outq iq q_ota
vq outq 0 1.05

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output current sourced into the held node
dc vdiff -400m 400m 5m
let wlr = i(vwlr)
let plain = i(vq)
wrdata ota.dat wlr plain
.endc
.end
