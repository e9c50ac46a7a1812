Section offset at rest, low range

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

.control
set num_threads=1
op
let vos_mv = (v(xrig.xdut.v1) - v(xrig.xdut.v2))*1000
echo "vos_mv = $&vos_mv"
.endc
.end
