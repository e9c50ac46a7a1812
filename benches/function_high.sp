Channel events for a 60 mVpp tone at CF, high range, powered up from a ramp

.include cells/sos.spice
.include cells/readout.spice
.include cells/channel.spice
.include benches/rig.spice
.include benches/responder.spice

* DC value for the AC sweep, ramp for the transient
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vbench vbench 0 dc {vdd} pwl(0 0 100u {vdd})
vrange rsel 0 {vdd}
vin src 0 dc 1.05 ac 1 sin(1.05 0.03 10k 8m)
xrig vdd vbench 0 src rsel req ack rig

* Gear integration: trapezoidal steps ring on the neuron's nodes after a reset, and the
* ringing can fire a second event that the circuit does not make
.option method=gear

* REQ and ACK low guide the operating point, as in the function bench, whose point at
* ss, 1.62 V, 70 C otherwise fell back from every stepping method to a transient one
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

* CF, then the tone from 8 ms, counted over 2 ms (20 periods)
* The window opens after the power-on hold, and is short because the high band's events make the run slow.
ac dec 200 1k 100k
let gain = abs(v(xrig.xdut.v1) - v(xrig.xdut.v2))
let slope = deriv(gain)
meas ac cf_high when slope=0 fall=1
alter @vin[sin] = [ 1.05 0.03 $&cf_high 8m ]
tran 1u 10m 0 1u
wrdata events.dat v(req) v(ack)
.endc
.end
