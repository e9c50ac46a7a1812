* Channel test rig
.subckt rig VDD VBENCH VSS SRC RSEL REQ ACK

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

* receiver
XRX REQ ACK VBENCH VSS responder

XDUT VDD VSS IN IREF RANGE ACK REQ channel
.ends rig
