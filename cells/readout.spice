* Difference readout and half-wave rectifier
.subckt readout VDD VSS V1 V2 IR ITH ILK OUT

* difference pair
* INN on V1: the pair sinks current from ITH while V1 - V2 is positive
XP VDD VSS V2 V1 ITH IR wlr_ota

* rectifier diode
* the bias sources ITH into this node, so the diode conducts only the sinking current above ITH
XD ITH ITH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* membrane mirror
* small: off-state leakage into the membrane about 3 pA at ff_hot, a tenth of I_LK
XO OUT ITH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* clamp reference
* Ten units of XD's size carry one copy of I_LK, so the replica node sits where XD carries
* I_LK/10 in either range. They are separate W=1 units, because one W=10 device carries
* about a tenth as much at the same gate voltage in this kit.
XREF0 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF1 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF2 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF3 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF4 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF5 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF6 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF7 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF8 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF9 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* copy of XSENSE as a diode: regular Vt, because an lvt diode at 30 pA drops only about 30 mV at ff_hot
XSENSEREF sense_bias sense_bias replica VDD sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* copy of the neuron's leak device: about 24 pA at tt
XSINKREF sense_bias ILK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* clamp sense
* common gate from ITH, sized as XSENSEREF
* it passes more than I_LK only while ITH stands above the replica
XSENSE clamp_gate sense_bias ITH VDD sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* as XSINKREF, so ITH rests level with the replica
XSINK clamp_gate ILK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* clamp
* stacked: a single device leaks about 0.8 pA at ff_hot with its gate at 0 V
XCLAMPA ITH clamp_gate clamp_mid VSS sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* W/L 1: sinks the high range's full pair current, about 0.1 uA, with the gate near 0.6 V
XCLAMPB clamp_mid clamp_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* 10 fF: the clamp gate follows ITH down, so the clamp lets go before XD conducts,
* and the loop settles without an undershoot that would pulse the membrane
XCF clamp_gate ITH sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

.ends readout
