Readout transfer, rectifier node, clamp and membrane mirror for the model

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vsrc src 0 1.05

* inputs about the section's rest level, V1 - V2 = v(diff)
vcm cm 0 1.05
vdiff diff step 0 ac 1
vstep step 0 pwl(0 0 100u 0 100.1u 60m 1.6m 60m 1.6001m 0)
ev1 v1 cm diff 0 0.5
ev2 cm v2 diff 0 0.5

* readout as in the channel, with the threshold current delivered through vith
xbias vdd vbench 0 src rsel ir threshold ilk bias_rig
vith threshold ith 0
xro vdd 0 v1 v2 ir ith ilk mem readout
vmem mem 0 0.3
cw_ir ir 0 13.63f
cw_ith ith 0 12.74f

* a second readout on its own bias bank, with the rectifier node forced by vforce
* The pair's output current and the membrane mirror are read with the node held.
xbias2 vdd vbench 0 src rsel ir2 threshold2 ilk2 bias_rig
xro2 vdd 0 v1 v2 ir2 forced ilk2 mem2 readout
* held 0.48 V below VDD, about the node's rest level at tt, for the AC run
vforce vdd forced 0.4834
vmem2 mem2 0 0.3

* current tolerance well below the membrane leak of about 25 pA
.option abstol=1e-15
* Gear integration, as in the channel runs that the model is compared with
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Device currents are written in by the model bench, which finds each device by its nets,
* because the drawn blocks' extracted devices are renumbered.
save all {saves}

* membrane current and clamp against V1 - V2
dc vdiff -20m 250m 1m
let membrane = i(vmem)
let node = v(vdd) - v(ith)
let threshold_current = i(vith)
let gate = v(xro.clamp_gate)
let clamp = {clamp}
wrdata readout.dat membrane node threshold_current gate clamp

* membrane mirror against the forced rectifier node
dc vforce 0.3 0.9 2m
let membrane = i(vmem2)
wrdata mirror.dat membrane

* pair output current into the forced node, over frequency
ac dec 20 100 100k
let pair_re = real(i(vforce))
let pair_im = imag(i(vforce))
wrdata pair.dat pair_re pair_im

* step V1 - V2 from -20 to 40 mV for 1.5 ms, long enough for the sink to empty the clamp gate
* at every corner, and back, with every current into the node and the clamp gate
alter vdiff dc = -20m
tran 0.2u 1.9m 0 0.2u
let node = v(vdd) - v(ith)
let gate = v(xro.clamp_gate)
let clamp = {clamp}
let sense = {sense}
let sink = {sink}
let diode = {diode}
let pair = {cascode} - ({mirror})
let source = {source}
wrdata rectifier.dat node gate clamp sense sink diode pair source
.endc
.end
