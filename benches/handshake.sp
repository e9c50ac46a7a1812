Handshake loop started at mid-supply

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

* REQ held at each start in the operating point and released at the first step
* The rest of the loop settles about REQ in that operating point, so a start near the loop's
* mid-supply balance begins in that solution, wherever the corner puts it.
.param start=0.5
.ic v(req)={start*vdd}

.control
set num_threads=1

* starts from 0.25 to 0.75 VDD in steps of 0.025 VDD, REQ held at start times VDD
let worst = -1
let worst_start = -1
let worst_req_end = -10
let worst_ack_end = -10
let starts = 0
let fraction = 0.25
while fraction < 0.7501
  alterparam start = $&fraction
  reset

  * default trapezoidal integration and fine steps, which damp no growing mode
  tran 2n 2u 0 2n

  * time that REQ or ACK spends between 0.2 and 0.8 VDD
  let supply = v(vdd)[0]
  let begin = fraction*supply
  let low = 0.2*supply
  let high = 0.8*supply
  let inside = ((v(req) gt low) and (v(req) lt high)) or ((v(ack) gt low) and (v(ack) lt high))
  let spent = integ(inside)
  let total = -1
  let req_end = -10
  let ack_end = -10
  let req_begin = -10
  meas tran total find spent at=2u
  meas tran req_end find v(req) at=2u
  meas tran ack_end find v(ack) at=2u
  meas tran req_begin find v(req) at=0
  if total < 0 | req_end < -5 | ack_end < -5 | abs(req_begin - begin) > 1m
    echo "error: the run from REQ at $&begin V failed or did not start there"
    quit 1
  end
  if total > worst
    let worst = total
    let worst_start = begin
    let worst_req_end = req_end
    let worst_ack_end = ack_end
  end
  let starts = starts + 1
  let fraction = fraction + 0.025
end

let midrail_us = worst*1e6
echo "starts = $&starts"
echo "midrail_us = $&midrail_us"
echo "worst_start_v = $&worst_start"
echo "req_end_v = $&worst_req_end"
echo "ack_end_v = $&worst_ack_end"
.endc
.end
