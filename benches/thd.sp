Section THD at CF, low range, 100 mVpp

.include cells/sos.spice
.include cells/readout.spice
.include benches/rig.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vin src 0 dc 1.05 ac 1 sin(1.05 0.05 1k)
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
echo "$&cf" > cf.txt

* tone at CF, 10 cycles to settle and 5 to record
alter @vin[sin] = [ 1.05 0.05 $&cf ]
let period = 1/cf
let step = period/400
let stop = 15*period
tran $&step $&stop 0 $&step
let vd = v(xrig.v1) - v(xrig.v2)
wrdata thd.dat vd
.endc
.end
