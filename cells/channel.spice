* Sound-activity channel

* The macro, as LVS matches it
.subckt channel VDD VSS IN IREF RANGE ACK REQ
XBLOCKS VDD VSS IN IREF RANGE ACK REQ V1 V2 IT1 IT2 IQ IR ITH ILK IRF MEM channel_blocks
.ends channel

* The four blocks, inner nets brought out for the route loads
.subckt channel_blocks VDD VSS IN IREF RANGE ACK REQ V1 V2 IT1 IT2 IQ IR ITH ILK IRF MEM

* bias bank
XBIAS VDD VSS IREF RANGE IT1 IT2 IQ IR ITH ILK IRF bias

* filter section
XSOS VDD VSS IN V1 V2 IT1 IT2 IQ sos

* readout and rectifier
XRO VDD VSS V1 V2 IR ITH ILK MEM readout

* neuron
XN VDD VSS MEM ILK IRF RANGE ACK REQ neuron

.ends channel_blocks

* The channel as the benches simulate it
* Each block is simulated extracted, which leaves out the routes between the blocks, so their
* loads are added here. LVS refuses ideal capacitors, so they stay out of the macro's own cell.
.subckt channel_routed VDD VSS IN IREF RANGE ACK REQ
XBLOCKS VDD VSS IN IREF RANGE ACK REQ V1 V2 IT1 IT2 IQ IR ITH ILK IRF MEM channel_blocks

* route loads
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

.ends channel_routed
