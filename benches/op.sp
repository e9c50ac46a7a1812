WLR stack headroom, high range, at both edges of a 100 mVpp input

.include cells/sos.spice
.include cells/readout.spice
.include benches/rig.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 {vdd}
vin src 0 1.0
xrig vdd vbench 0 src rsel section_rig
* thermal voltage of the run, for the headroom in units of U_T
bthermal thermal 0 v = 8.617333e-5*(temper + 273.15)

.control
set num_threads=1
let worst = 10

* lowest and highest input level
foreach level 1.0 1.1
  alter vin dc = $level
  op
  let ut = v(thermal)

  * A1 and A2 by the extracted section's net names, where x1/n becomes x1_n
  let tail = v(xrig.xsos.xa1_tail)/ut
  let in1 = (v(xrig.xsos.xa1_c1) - v(xrig.xsos.xa1_s1))/ut
  let in2 = (v(xrig.xsos.xa1_c2) - v(xrig.xsos.xa1_s2))/ut
  let worst = min(worst, min(tail, min(in1, in2)))
  echo "a1 at $level V: tail $&tail, inputs $&in1 $&in2 U_T"
  let tail = v(xrig.xsos.xa2_tail)/ut
  let in1 = (v(xrig.xsos.xa2_c1) - v(xrig.xsos.xa2_s1))/ut
  let in2 = (v(xrig.xsos.xa2_c2) - v(xrig.xsos.xa2_s2))/ut
  let worst = min(worst, min(tail, min(in1, in2)))
  echo "a2 at $level V: tail $&tail, inputs $&in1 $&in2 U_T"
  let tail = v(xrig.xro.xp_tail)/ut
  let in1 = (v(xrig.xro.xp_c1) - v(xrig.xro.xp_s1))/ut
  let in2 = (v(xrig.xro.xp_c2) - v(xrig.xro.xp_s2))/ut
  let worst = min(worst, min(tail, min(in1, in2)))
  echo "readout at $level V: tail $&tail, inputs $&in1 $&in2 U_T"
end
echo "headroom_ut = $&worst"
.endc
.end
