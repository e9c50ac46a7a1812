Channel power, high range with no input, and low range with a 30 mVpp tone at CF

.include cells/sos.spice
.include cells/readout.spice
.include cells/channel.spice
.include benches/rig.spice
.include benches/responder.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 {vdd}
* no tone in the first run: the sine's amplitude is 0 until the low-range run
vin src 0 dc 1.05 ac 1 sin(1.05 0 1k 0)
xrig vdd vbench 0 src rsel req ack rig

* Gear integration: trapezoidal steps ring on the neuron's nodes after a reset, and the
* ringing can fire a second event that the circuit does not make
.option method=gear

* REQ and ACK low in the operating point: the handshake loop also has a DC solution with
* REQ and ACK near mid-supply, which the solver found at ff_hot in some runs and not in others
* The nodeset also guides the low range's operating point, which .ic does not reach.
.nodeset v(req)=0 v(ack)=0
.ic v(req)=0 v(ack)=0

.control
set num_threads=1

* high range, no input: 10 ms to settle, then 5 ms of mean supply current
tran 5u 15m 0 5u
let supply = v(vdd)
meas tran idd avg i(vdd) from=10m to=15m
let power_uw = -idd*supply[0]*1e6
echo "power_uw = $&power_uw"

* low range, 30 mVpp tone at CF from 0 ms, then the mean supply current from 8 to 18 ms
* Near the threshold the membrane creeps toward the neuron's trip point for milliseconds
* between events, where a first inverter without a current limit draws its crossover current.
alter vrange dc = 0

* V1 rests at the input level, which a failed operating point need not give
op
let rest_v1 = v(xrig.xdut.v1)
if abs(rest_v1 - 1.05) > 0.1
  echo "error: V1 rests at $&rest_v1 V in the operating point"
  quit 1
end
ac dec 200 100 10k
let gain = abs(v(xrig.xdut.v1) - v(xrig.xdut.v2))
let slope = deriv(gain)
let tone_cf_hz = -1
meas ac tone_cf_hz when slope=0 fall=1
if tone_cf_hz > 0
  set cf = "$&tone_cf_hz"
  alter @vin[sin] = [ 1.05 0.015 $cf 0 ]
  tran 5u 18m 0 5u
  let vsupply = v(vdd)
  let idd_tone = 1
  meas tran idd_tone avg i(vdd) from=8m to=18m
  if idd_tone < 0
    let power_tone_uw = -idd_tone*vsupply[0]*1e6
    echo "power_tone_uw = $&power_tone_uw"
  else
    echo "error: supply current with the tone not measured"
  end
else
  echo "error: CF of the low range not measured"
end
.endc
.end
