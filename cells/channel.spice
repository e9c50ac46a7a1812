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
* Each is the macro's extracted capacitance on the net less what the blocks' own extractions
* hold (make route-loads), so it stands for the routes between the blocks alone.
CW_IN IN VSS 7.86f $ 7.86 fF extracted
CW_RANGE RANGE VSS 16.76f $ 16.76 fF extracted
CW_V1 V1 VSS 5.64f $ 5.64 fF extracted
CW_V2 V2 VSS 4.87f $ 4.87 fF extracted
CW_IT1 IT1 VSS 13.39f $ 13.39 fF extracted
CW_IT2 IT2 VSS 15.15f $ 15.15 fF extracted
CW_IQ IQ VSS 15.57f $ 15.57 fF extracted
CW_IR IR VSS 13.63f $ 13.63 fF extracted
CW_ITH ITH VSS 12.74f $ 12.74 fF extracted
CW_MEM MEM VSS 2.46f $ 2.46 fF extracted
CW_ILK ILK VSS 11.97f $ 11.97 fF extracted
CW_IRF IRF VSS 9.09f $ 9.09 fF extracted
CW_REQ REQ VSS 12.62f $ 12.62 fF extracted
CW_ACK ACK VSS 12.69f $ 12.69 fF extracted

.ends channel_routed
