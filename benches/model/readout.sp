Readout transfer and rectifier node for the model

* bias bank through the bench fixture, low range
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vsrc src 0 1.05
xfix vbench 0 src rsel in iref range fixture
xbias vdd 0 iref range it1 it2 iq ir threshold ilk irf bias

* threshold current delivered into the rectifier node
vith threshold ith 0

* section tail diodes and the refractory diode as loads
xlit1 it1 it1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
xlit2 it2 it2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
xliq iq iq 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
xlrf irf irf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* inputs about the section's rest level, V1 - V2 = v(diff)
vcm cm 0 1.05
vdiff diff step 0
vstep step 0 pwl(0 0 100u 0 100.1u 60m)
ev1 v1 cm diff 0 0.5
ev2 cm v2 diff 0 0.5

* readout with the membrane at its rest level
xro vdd 0 v1 v2 ir ith ilk mem readout
vmem mem 0 0.3

* estimated wire loads, as in the channel
cw_ir ir 0 15f
cw_ith ith 0 15f

* neuron leak diode as the load of the ILK output
xlkdiode ilk ilk 0 0 sky130_fd_pr__nfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.58 PS=20.58

* current tolerance well below the membrane leak of about 25 pA
.option abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* membrane current sourced by the readout mirror
dc vdiff -20m 250m 1m
let membrane = i(vmem)
let node = v(vdd) - v(ith)
let threshold_current = i(vith)
wrdata readout.dat membrane node threshold_current

* step V1 - V2 from -20 to 40 mV, so the rectifier node falls at a known current
alter vdiff dc = -20m
tran 0.1u 400u 0 0.1u
let node = v(vdd) - v(ith)
let membrane = i(vmem)
wrdata rectifier.dat node membrane
.endc
.end
