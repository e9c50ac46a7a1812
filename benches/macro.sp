Macro events for a 60 mVpp tone at CF, low range, powered up from a ramp

.include benches/rig.spice
.include benches/responder.spice

* DC value for the AC sweep, ramp for the transient
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vbench vbench 0 dc {vdd} pwl(0 0 100u {vdd})
vrange rsel 0 0
vin src 0 dc 1.05 ac 1 sin(1.05 0.03 1k 10m)

* the extracted macro with its fixture and the receiver, no route loads beside it
xfix vbench 0 src rsel in iref range fixture
xrx req ack vbench 0 responder
xdut vdd 0 in iref range ack req channel

* Gear integration and REQ/ACK nodesets, as in the channel's function bench
.option method=gear
.nodeset v(req)=0 v(ack)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Write full precision: six-digit times can repeat near an event
set numdgt=15

* V1 rests at the input level, which a failed operating point need not give
op
let rest_v1 = v(xdut.v1)
if abs(rest_v1 - 1.05) > 0.1
  echo "error: V1 rests at $&rest_v1 V in the operating point"
  quit 1
end

* low range: CF, then the tone from 10 ms to 30 ms
ac dec 200 100 10k
let gain = abs(v(xdut.v1) - v(xdut.v2))
let slope = deriv(gain)
meas ac cf_low when slope=0 fall=1
alter @vin[sin] = [ 1.05 0.03 $&cf_low 10m ]
tran 5u 30m 0 5u
wrdata events.dat v(req) v(ack)
.endc
.end
