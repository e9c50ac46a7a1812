Section large-signal sweep at CF for the model

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vin src 0 dc 1.05 ac 1 sin(1.05 0.01 1k)
xrig vdd vbench 0 src rsel section_rig

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* centre frequency
ac dec 200 100 10k
let gain = abs(v(xrig.v1) - v(xrig.v2))
let slope = deriv(gain)
let cf = -1
meas ac cf when slope=0 fall=1
if cf <= 0
  echo "error: centre frequency not found"
  quit 1
end
echo "cf_hz = $&cf"
let step = 1/(cf*500)
let stop = 8/cf
set frequency = "$&cf"
set tstep = "$&step"
set tstop = "$&stop"

* eight periods at each level, peak values 10 to 150 mV
foreach half 0.01 0.02 0.04 0.08 0.15
  alter @vin[sin] = [ 1.05 $half $frequency ]
  tran $tstep $tstop 0 $tstep
  let vd = v(xrig.v1) - v(xrig.v2)
  wrdata tone_{$half}.dat vd
end
.endc
.end
