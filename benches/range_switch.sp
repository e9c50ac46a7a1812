Channel events around RANGE changes with no input

.include cells/sos.spice
.include cells/readout.spice
.include cells/channel.spice
.include benches/rig.spice
.include benches/responder.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 pwl(0 0 1m 0 1.001m {vdd} 6m {vdd} 6.001m 0)
vin src 0 1.05
xrig vdd vbench 0 src rsel req ack rig

* Gear integration: trapezoidal steps ring on the neuron's nodes after a reset, and the
* ringing can fire a second event that the circuit does not make
.option method=gear

* REQ and ACK low in the operating point: the handshake loop also has a DC solution with
* REQ and ACK near mid-supply
.ic v(req)=0 v(ack)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Write full precision: six-digit times can repeat near an event
set numdgt=15

* rest from the operating point, RANGE up at 1 ms and down at 6 ms
* Steps of at most 5 us: at 2 us the peak after the rise moved by 1 % (19.45 against 19.24 mV,
* tt sample 1) and the run took twice as long.
tran 5u 11m 0 5u
wrdata events.dat v(req) v(ack)

* rest level and swing of V1 - V2 after each edge
let vd = v(xrig.xdut.v1) - v(xrig.xdut.v2)
let rest_vd = 1
let rise_peak = -1
let fall_peak = -1
meas tran rest_vd avg vd from=0.5m to=1m
meas tran rise_peak max vd from=1m to=6m
meas tran fall_peak max vd from=6.1m to=11m
if rest_vd < 1 & rise_peak > -1 & fall_peak > -1
  let rest_vd_mv = rest_vd*1000
  let rise_peak_mv = rise_peak*1000
  let fall_peak_mv = fall_peak*1000
  echo "rest_vd_mv = $&rest_vd_mv"
  echo "rise_peak_mv = $&rise_peak_mv"
  echo "fall_peak_mv = $&fall_peak_mv"
else
  echo "error: V1 - V2 not measured"
end
.endc
.end
