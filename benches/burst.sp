Section recovery after a 200 mVpp burst at CF, low range

.include cells/sos.spice
.include cells/readout.spice
.include benches/rig.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
* ten cycles: the second source cancels the first from the burst's end on
vburst src mid dc 0 ac 1 sin(0 0.1 1k 2m)
vcancel mid rest sin(0 -0.1 1k 12m)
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
meas ac cf when slope=0 fall=1

* burst from 2 ms, 15 ms window after its end
let start = 2m
let stop = start + 10/cf
alter @vburst[sin] = [ 0 0.1 $&cf $&start ]
alter @vcancel[sin] = [ 0 -0.1 $&cf $&stop ]
echo "$&start $&stop" > burst.txt
let tend = stop + 15.5m
tran 2u $&tend 0 2u
let vd = v(xrig.v1) - v(xrig.v2)
wrdata burst.dat vd
.endc
.end
