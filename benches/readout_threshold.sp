Readout threshold against the membrane leak, low range, readout alone

vdd vdd 0 {vdd}

* low-range bias currents in place of the bias bank
* Ratios to iref are the bias bench's ir_low_na, ith_low_na and ilk_low_na over iref at tt.
* At ss_cold and ff_hot the bank's own ratios differ by up to 2 % for IR, 3 % for ITH and 6 % for ILK.
iir vdd ir {1.0164*iref}
iilk vdd ilk {0.097632*iref}

* ITH through a copy of the bank's output device XMITH
* An ideal source would leave ITH without a DC solution wherever nothing sinks it,
* while the bank's device saturates at VDD.
iithref ithref 0 {0.053649*iref}
xithref ithref ithref vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=10 AD=1.508 AS=1.508 PD=10.98 PS=10.98
xith ith ithref vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=10 AD=1.508 AS=1.508 PD=10.98 PS=10.98

* neuron leak diode, as XM8
xlkdiode ilk ilk 0 0 sky130_fd_pr__nfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.58 PS=20.58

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
