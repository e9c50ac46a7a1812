Whole channel with a tone at CF for the model

* tone amplitude, run length and time step, set by the model bench
.csparam half=0.015
.csparam stop=20e-3
.csparam step=5e-6

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vin src 0 dc 1.05 ac 1 sin(1.05 0.015 1k)
xrig vdd vbench 0 src rsel req ack rig

* Gear integration: with trapezoidal steps the neuron's nodes ring after a reset, and near
* the threshold the ringing fired second events that the circuit does not make
.option method=gear

* REQ and ACK low in the operating point: the handshake loop also has a DC solution with
* REQ and ACK near mid-supply, which the solver found at ff_hot in some runs and not in others
.ic v(req)=0 v(ack)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* centre frequency of the whole channel
ac dec 200 100 10k
let gain = abs(v(xrig.xdut.v1) - v(xrig.xdut.v2))
let slope = deriv(gain)
let cf = -1
meas ac cf when slope=0 fall=1
if cf <= 0
  echo "error: centre frequency not found"
  quit 1
end
echo "cf_hz = $&cf"

* tone at CF from the operating point
alter @vin[sin] = [ 1.05 $&half $&cf ]
tran $&step $&stop 0 $&step
let vd = v(xrig.xdut.v1) - v(xrig.xdut.v2)
wrdata events.dat v(req) vd
.endc
.end
