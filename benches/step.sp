Section small-step ringing in both ranges

.include cells/sos.spice
.include cells/readout.spice
.include benches/rig.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
* 10 mV step at 2 ms with a 1 us edge
vin src 0 pwl(0 1.05 2m 1.05 2.001m 1.06)
xrig vdd vbench 0 src rsel section_rig

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"

* low range
tran 2u 6m 0 2u
let vd = v(xrig.v1) - v(xrig.v2)
wrdata step_low.dat vd

* high range
alter vrange dc = $supply
tran 0.2u 3m 0 0.2u
let vd = v(xrig.v1) - v(xrig.v2)
wrdata step_high.dat vd
.endc
.end
