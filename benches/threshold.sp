Rectifier threshold against the membrane leak, low range

.include cells/wlr_ota.spice
.include cells/bias.spice
.include cells/readout.spice
.include benches/rig.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vsrc src 0 1.05

* bias bank through the bench fixture, loaded as in the channel
xbias vdd vbench 0 src rsel ir ith ilk bias_rig

* inputs about the section's rest level, V1 - V2 = v(diff)
vcm cm 0 1.05
vdiff diff 0 0
ev1 v1 cm diff 0 0.5
ev2 cm v2 diff 0 0.5

* readout with the membrane at its rest level
xro vdd 0 v1 v2 ir ith ilk mem readout
vmem mem 0 0.3

* neuron leak device, drain at the membrane rest level
xlk leak ilk 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
vleak leak 0 0.3

* current tolerance well below the leak of about 25 pA
.option abstol=1e-15

.control
set num_threads=1

* sweep V1 - V2 coarsely through the threshold
* Every point of a DC sweep here falls back to gmin stepping and costs about 80 ms,
* so the sweep is coarse and then refined near the crossing.
dc vdiff -10m 60m 2m
let excess = i(vmem) + i(vleak)
if excess[0] >= 0
  echo "error: membrane current exceeds the leak at V1 - V2 = -10 mV"
  quit 1
end
let coarse = 1e99
meas dc coarse when excess=0 rise=1
if coarse > 1e98
  echo "error: membrane current never reaches the leak"
  quit 1
end

* refine within 1.5 mV of the coarse crossing
let low = coarse - 1.5m
let high = coarse + 1.5m
dc vdiff $&low $&high 0.1m
let excess = i(vmem) + i(vleak)
let vth = 1e99
meas dc vth when excess=0 rise=1
if vth > 1e98
  echo "error: crossing lost in the fine sweep"
  quit 1
end
let vth_mv = vth*1000
let ilk_pa = -i(vleak)[0]*1e12
echo "ilk_pa = $&ilk_pa"
echo "vth_mv = $&vth_mv"
.endc
.end
