Section recovery after a 200 mVpp burst at CF, low range

.include cells/sos.spice
.include cells/readout.spice
.include benches/rig.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0

* ten cycles: the second source cancels the first from the burst's end on
* Both sources take the tone from one parameter and the end is computed in the netlist,
* because a time passed through alter is rounded to six digits and leaves a residue after the burst.
.param frequency=1k start=2m
vburst src mid dc 0 ac 1 sin(0 0.1 {frequency} {start})
vcancel mid rest sin(0 -0.1 {frequency} {start + 10/frequency})
vrest rest 0 1.05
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

* burst from 2 ms, 15 ms window after its end
let start = 2m
set frequency = "$&cf"
alterparam frequency = $frequency
alterparam start = $&start
reset
let stop = start + 10/$frequency
echo "$&start $&stop" > burst.txt
let tend = stop + 15.5m
tran 2u $&tend 0 2u
let vd = v(xrig.v1) - v(xrig.v2)
wrdata burst.dat vd
.endc
.end
