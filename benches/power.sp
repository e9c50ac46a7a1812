Channel power, high range, no input

.include cells/sos.spice
.include cells/readout.spice
.include cells/channel.spice
.include benches/rig.spice
.include benches/responder.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 {vdd}
vin src 0 1.05
xrig vdd vbench 0 src rsel req ack rig

.control
set num_threads=1

* 10 ms to settle, then 5 ms of mean supply current
tran 5u 15m 0 5u
let supply = v(vdd)
meas tran idd avg i(vdd) from=10m to=15m
let power_uw = -idd*supply[0]*1e6
echo "power_uw = $&power_uw"
.endc
.end
