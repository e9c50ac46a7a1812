* Difference readout and half-wave rectifier
.subckt readout VDD VSS V1 V2 IR ITH OUT

* difference pair
* INN on V1: the pair sinks current from ITH while V1 - V2 is positive
XP VDD VSS V2 V1 ITH IR wlr_ota

* rectifier diode
* the bias sources ITH into this node, so the diode conducts only the sinking current above ITH
XD ITH ITH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* membrane mirror
* small: off-state leakage into the membrane about 3 pA at ff_hot, a tenth of I_LK
XO OUT ITH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58

.ends readout
