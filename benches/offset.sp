Section offset at rest, low range

.include cells/sos.spice
.include cells/readout.spice
.include benches/rig.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vin src 0 1.05
xrig vdd vbench 0 src rsel section_rig

* tight tolerances: the offset is a millivolt difference of two 1 V nodes
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
op
let vos_mv = (v(xrig.v1) - v(xrig.v2))*1000
echo "vos_mv = $&vos_mv"
.endc
.end
