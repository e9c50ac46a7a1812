Charge per event of the neuron

.include benches/responder.spice
.csparam vsupply={vdd}

* bias bank outputs, I_LK and I_RF as a share of IREF at each corner
* The bank delivers 0.8431, 0.97632 and 1.1852 nA at ss_cold, tt and ff_hot (bias bench,
* ilk_low_na and irf_low_na), so the share is picked by the corner's IREF.
.param share = {iref < 9.5e-9 ? 0.8431e-9/9.1615e-9 : (iref > 11e-9 ? 1.1852e-9/11.509e-9 : 0.97632e-9/10e-9)}
.param ibank = {iref*share}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* steady 1 nA into the membrane through a readout mirror
iin in 0 dc 1n
xdiode in in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xmirror out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
vin out mem 0

* bias currents into the diode pins, RANGE held low
ilk vdd ilk {ibank}
irf vdd irf {ibank}
vrange range 0 0

* neuron, receiver and the REQ load
xdut vdd vss mem ilk irf range ack req neuron
xreceiver req ack vdd vss responder
xload req vss vss vdd vdd load sky130_fd_sc_hd__buf_1
cwire req vss 20f

* Start at rest. With ACK low the fired state is also a DC solution.
.ic v(mem)=0

* Gear integration: trapezoidal steps ring on the neuron's nodes after a reset
.option method=gear

.control
set num_threads=1
let half = vsupply/2

* time six events after the first, with room for slow events
tran 0.05u 1.5m 0 0.1u
let tfirst = -1
let tlast = -1
let iavg = -1
meas tran tfirst when v(req)=$&half rise=2
meas tran tlast when v(req)=$&half rise=8
meas tran iavg avg i(vin) from=$&tfirst to=$&tlast

* average input current times the event interval
if tfirst > 0 & tlast > 0 & iavg > 0
  let charge = iavg*(tlast - tfirst)/6*1e15
  let interval = (tlast - tfirst)/6*1e6
  echo "charge_fc = $&charge"
  echo "interval_us = $&interval"
else
  echo "error: event interval not measured"
end
.endc
.end
