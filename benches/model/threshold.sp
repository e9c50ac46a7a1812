Rectifier threshold against the threshold of each device for the model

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

* readout with the membrane at its rest level, and the neuron's leak device
xro vdd 0 v1 v2 ir ith ilk mem readout
vmem mem 0 0.3
xlk leak ilk 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
vleak leak 0 0.3

* current tolerance well below the leak of about 25 pA
.option abstol=1e-15

.control
set num_threads=1

* find the threshold coarsely
dc vdiff -10m 60m 1m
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

* sweep 2 mV either side of it, as for each shifted device below
* The operating point alone misjudges the membrane current at the knee, so every
* device gets a sweep of its own.
let low = coarse - 2m
let high = coarse + 2m
set low = "$&low"
set high = "$&high"
dc vdiff $low $high 0.4m
let excess = i(vmem) + i(vleak)
let probe = 1e99
meas dc probe when excess=0 rise=1
if probe > 1e98
  echo "error: threshold not found within 2 mV of the coarse sweep"
  quit 1
end
echo "shift 0 = $&probe"

* shift one device at a time
* device shifts
.endc
.end
