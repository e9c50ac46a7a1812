Section centre frequency in both ranges

.include cells/wlr_ota.spice
.include cells/bias.spice
.include cells/sos.spice
.include cells/readout.spice
.include benches/rig.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vin src 0 dc 1.05 ac 1
xrig vdd vbench 0 src rsel section_rig

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* low range
ac dec 200 20 200k
let gain = abs(v(xrig.v1) - v(xrig.v2))
let slope = deriv(gain)
let cf_low_hz = -1
meas ac cf_low_hz when slope=0 fall=1
if cf_low_hz <= 0
  echo "error: low-range centre frequency not found"
  quit 1
end
let error_low = abs(cf_low_hz/1e3 - 1)

* high range
alter vrange dc = $supply
ac dec 200 200 2meg
let gain = abs(v(xrig.v1) - v(xrig.v2))
let slope = deriv(gain)
let cf_high_hz = -1
meas ac cf_high_hz when slope=0 fall=1
if cf_high_hz <= 0
  echo "error: high-range centre frequency not found"
  quit 1
end
let error_high = abs(cf_high_hz/1e4 - 1)

* worse relative error of the two ranges
let cf_error_pct = 100*max(ac1.error_low, error_high)
echo "cf_error_pct = $&cf_error_pct"
.endc
.end
