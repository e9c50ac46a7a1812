Section offset against the threshold of each device for the model

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vin src 0 1.05
xrig vdd vbench 0 src rsel section_rig

* tight tolerances: the offset is a millivolt difference of two 1 V nodes
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1

* rest V1 - V2 as it is
op
let probe = v(xrig.v1) - v(xrig.v2)
echo "shift 0 = $&probe"

* shift one device at a time
* device shifts
.endc
.end
