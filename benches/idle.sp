Channel events with no input, low range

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
set wr_singlescale
set wr_vecnames

* 10 ms to settle, then a 20 ms window
tran 1u 30m 0 1u
wrdata events.dat v(req)
.endc
.end
