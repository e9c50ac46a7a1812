Channel events for a 30 mVpp tone at CF, low range, powered up from a ramp

.include cells/sos.spice
.include cells/readout.spice
.include cells/channel.spice
.include benches/rig.spice
.include benches/responder.spice

* DC value for the AC sweep, ramp for the transient
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vbench vbench 0 dc {vdd} pwl(0 0 100u {vdd})
vrange rsel 0 0
vin src 0 dc 1.05 ac 1 sin(1.05 0.015 1k 10m)
xrig vdd vbench 0 src rsel req ack rig

* Gear integration, as in the function bench
.option method=gear

* Start the operating point with REQ and ACK low. It needs source stepping at every corner,
* and where that failed, the fallback transient operating point held V1 at 0.32 V.
.nodeset v(req)=0 v(ack)=0
.ic v(req)=0 v(ack)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Write full precision: near an event the solver takes steps that six digits cannot tell apart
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
let cf_low = -1
meas ac cf_low when slope=0 fall=1
if cf_low <= 0
  echo "error: low-range centre frequency not found"
  quit 1
end
alter @vin[sin] = [ 1.05 0.015 $&cf_low 10m ]
tran 5u 30m 0 5u
wrdata events.dat v(req) v(ack)
.endc
.end
