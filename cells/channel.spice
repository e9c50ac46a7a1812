* Sound-activity channel
.subckt channel VDD VSS IN IREF RANGE ACK REQ

* bias bank
XBIAS VDD VSS IREF RANGE IT1 IT2 IQ IR ITH ILK IRF bias

* filter section
XSOS VDD VSS IN V1 V2 IT1 IT2 IQ sos

* readout and rectifier
XRO VDD VSS V1 V2 IR ITH ILK MEM readout

* neuron
XN VDD VSS MEM ILK IRF RANGE ACK REQ neuron

* estimated wire loads
* about 0.1 fF/um of metal 2 over the planned routes between blocks
CW_IN IN VSS 10f
CW_RANGE RANGE VSS 10f
CW_V1 V1 VSS 20f
CW_V2 V2 VSS 20f
CW_IT1 IT1 VSS 10f
CW_IT2 IT2 VSS 10f
CW_IQ IQ VSS 10f
CW_IR IR VSS 15f
CW_ITH ITH VSS 15f
CW_MEM MEM VSS 5f
CW_ILK ILK VSS 15f
CW_IRF IRF VSS 15f
CW_REQ REQ VSS 10f
CW_ACK ACK VSS 10f

.ends channel
