Section AC response in both ranges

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
set wr_singlescale
set wr_vecnames

* delivered reference current
op
let iref_delivered_na = i(v.xrig.xfix.vref)*1e9
echo "iref_delivered_na = $&iref_delivered_na"
let supply = v(vdd)
set supply = "$&supply"

* low range
ac dec 200 20 200k
let gain = abs(v(xrig.v1) - v(xrig.v2))/abs(v(xrig.in))
let slope = deriv(gain)
let cf_low_hz = -1
let peak_low = -1
let lower_low = -1
let upper_low = -1
meas ac cf_low_hz when slope=0 fall=1
meas ac peak_low find gain at=cf_low_hz
let edge = peak_low/sqrt(2)
meas ac lower_low when gain=edge rise=1
meas ac upper_low when gain=edge fall=1
if cf_low_hz <= 0 | peak_low <= 0 | lower_low <= 0 | upper_low <= lower_low
  echo "error: low-range peak or band edges not found"
  quit 1
end
let q_low = cf_low_hz/(upper_low - lower_low)
echo "q_low = $&q_low"
wrdata ac_low.dat gain

* high range
alter vrange dc = $supply
ac dec 200 200 2meg
let gain = abs(v(xrig.v1) - v(xrig.v2))/abs(v(xrig.in))
let slope = deriv(gain)
let cf_high_hz = -1
let peak_high = -1
let lower_high = -1
let upper_high = -1
meas ac cf_high_hz when slope=0 fall=1
meas ac peak_high find gain at=cf_high_hz
let edge = peak_high/sqrt(2)
meas ac lower_high when gain=edge rise=1
meas ac upper_high when gain=edge fall=1
if cf_high_hz <= 0 | peak_high <= 0 | lower_high <= 0 | upper_high <= lower_high
  echo "error: high-range peak or band edges not found"
  quit 1
end
let q_high = cf_high_hz/(upper_high - lower_high)
echo "q_high = $&q_high"
wrdata ac_high.dat gain

* ratio of the two bands' centre frequencies
let cf_ratio = cf_high_hz/ac1.cf_low_hz
echo "cf_ratio = $&cf_ratio"
.endc
.end
