Channel events with no input, low range

.include cells/sos.spice
.include cells/readout.spice
.include cells/channel.spice
.include benches/rig.spice
.include benches/responder.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vin src 0 1.05
xrig vdd vbench 0 src rsel req ack rig

* Gear integration: trapezoidal steps ring on the neuron's nodes after a reset, and the
* ringing can fire a second event that the circuit does not make
.option method=gear

* REQ and ACK low in the operating point: the handshake loop also has a DC solution with
* REQ and ACK near mid-supply, which the solver found at ff_hot in some runs and not in others
.ic v(req)=0 v(ack)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Write full precision: six-digit times can repeat near an event
set numdgt=15

* a 20 ms window from 1 ms, the operating point being the rest
tran 10u 21m 0 10u
wrdata events.dat v(req) v(ack)

* rest level at the rectifier, so that each sample shows its own mismatch
let vd = v(xrig.xdut.v1) - v(xrig.xdut.v2)
meas tran rest_vd avg vd from=1m to=21m
let rest_vd_mv = rest_vd*1000
echo "rest_vd_mv = $&rest_vd_mv"

* mean supply current over the window, which a handshake hung at mid-supply would raise
let idd_window = 1
meas tran idd_window avg i(vdd) from=1m to=21m
if idd_window < 0
  let supply_na = -idd_window*1e9
  echo "supply_na = $&supply_na"
else
  echo "error: supply current not measured"
end
.endc
.end
