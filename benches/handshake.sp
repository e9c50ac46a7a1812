Handshake loop kicked from its mid-supply DC solution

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

* kick REQ by about 5 mV at 1 us
vkick kick 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ckick kick req 0.05f

* Land the operating point in the mid-supply solution of the handshake loop, found at ff_hot.
* The default trapezoidal integration and fine steps damp nothing, so the run shows whether it holds.
.nodeset v(req)=0.89 v(ack)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 2n 6u 0 2n
wrdata handshake.dat v(req) v(ack) v(xrig.xdut.mem)

* starting levels, which must be mid-supply for the run to mean anything
let supply = v(vdd)
let low = 0.2*supply[0]
let high = 0.8*supply[0]
let req_start = v(req)[0]
let ack_start = v(ack)[0]

* time that REQ or ACK spends between 0.2 and 0.8 VDD, before the kick and in all
let inside = ((v(req) gt low) and (v(req) lt high)) or ((v(ack) gt low) and (v(ack) lt high))
let spent = integ(inside)
let kicked = -1
let total = -1
let req_end = -10
let ack_end = -10
meas tran kicked find spent at=1u
meas tran total find spent at=6u
meas tran req_end find v(req) at=6u
meas tran ack_end find v(ack) at=6u
let mid_start = ((req_start gt low) and (req_start lt high)) or ((ack_start gt low) and (ack_start lt high))
if mid_start & kicked >= 0 & total >= 0 & req_end > -10 & ack_end > -10
  let held_us = kicked*1e6
  let midrail_us = total*1e6
  echo "req_start_v = $&req_start"
  echo "ack_start_v = $&ack_start"
  echo "held_us = $&held_us"
  echo "midrail_us = $&midrail_us"
  echo "req_end_v = $&req_end"
  echo "ack_end_v = $&ack_end"
else
  echo "error: REQ and ACK not mid-supply in the operating point, or a measure failed"
end
.endc
.end
