* Channel test rigs

* Bench fixture
.subckt fixture VBENCH VSS SRC RSEL IN IREF RANGE

* PTAT reference sink
* 100 GOhm and 1 pF across the source, as a cascoded current sink would have
VREF IREF SINK 0
IREF SINK VSS {iref}
RREF SINK VSS 100g
CREF SINK VSS 1p

* range select through a kit buffer
* bench cells run from their own supply, so the channel power excludes them
XBUF RSEL VSS VSS VBENCH VBENCH RANGE sky130_fd_sc_hd__buf_1

* preamplifier source resistance
RSRC SRC IN 50k
.ends fixture

* Bias bank loaded as in the channel
* The section's tail diodes, the neuron's leak and refractory diodes take the bank's outputs,
* so IR, ITH and ILK carry the channel's currents to a readout.
.subckt bias_rig VDD VBENCH VSS SRC RSEL IR ITH ILK
XFIX VBENCH VSS SRC RSEL IN IREF RANGE fixture
XBIAS VDD VSS IREF RANGE IT1 IT2 IQ IR ITH ILK IRF bias
XLIT1 IT1 IT1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XLIT2 IT2 IT2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XLIQ IQ IQ VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XLRF IRF IRF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XLKDIODE ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.58 PS=20.58
.ends bias_rig

* Whole channel with the receiver
.subckt rig VDD VBENCH VSS SRC RSEL REQ ACK
XFIX VBENCH VSS SRC RSEL IN IREF RANGE fixture
XRX REQ ACK VBENCH VSS responder
XDUT VDD VSS IN IREF RANGE ACK REQ channel_routed
.ends rig

* Section with its readout load
* The membrane is held at its rest level, because neuron events only slow these runs.
.subckt section_rig VDD VBENCH VSS SRC RSEL
XFIX VBENCH VSS SRC RSEL IN IREF RANGE fixture
XBIAS VDD VSS IREF RANGE IT1 IT2 IQ IR ITH ILK IRF bias
XSOS VDD VSS IN V1 V2 IT1 IT2 IQ sos
XRO VDD VSS V1 V2 IR ITH ILK MEM readout
VMEM MEM VSS 0.3

* neuron bias diodes
XLK ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XRF IRF IRF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* route loads, as in the channel
CW_IN IN VSS 7.86f
CW_V1 V1 VSS 5.64f
CW_V2 V2 VSS 4.87f
.ends section_rig
