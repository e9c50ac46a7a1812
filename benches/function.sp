Channel events for a 60 mVpp tone at CF, low range, powered up from a ramp

.include cells/sos.spice
.include cells/readout.spice
.include cells/channel.spice
.include benches/rig.spice
.include benches/responder.spice

* DC value for the AC sweeps, ramp for the transients
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vbench vbench 0 dc {vdd} pwl(0 0 100u {vdd})
vrange rsel 0 0
vin src 0 dc 1.05 ac 1 sin(1.05 0.03 1k 10m)
xrig vdd vbench 0 src rsel req ack rig

* Gear integration: trapezoidal steps ring on the neuron's nodes after a reset, and the
* ringing can fire a second event that the circuit does not make
.option method=gear

* REQ and ACK low guide the operating point, which at ss, 1.62 V, 70 C otherwise fell back
* from every stepping method to a transient operating point
.nodeset v(req)=0 v(ack)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Write full precision: six-digit times can repeat near an event
set numdgt=15

* V1 rests at the input level, which a failed operating point need not give
op
let rest_v1 = v(xrig.xdut.v1)
if abs(rest_v1 - 1.05) > 0.1
  echo "error: V1 rests at $&rest_v1 V in the operating point"
  quit 1
end

* low range: CF, then the tone from 10 ms to 30 ms
ac dec 200 100 10k
let gain = abs(v(xrig.xdut.v1) - v(xrig.xdut.v2))
let slope = deriv(gain)
meas ac cf_low when slope=0 fall=1
alter @vin[sin] = [ 1.05 0.03 $&cf_low 10m ]
tran 5u 30m 0 5u
wrdata events.dat v(req) v(ack)
.endc
.end
