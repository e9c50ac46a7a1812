* Receiver model
.subckt responder REQ ACK VDD VSS

* three buffers, each edge of REQ returns on ACK
* Buffers only, because the kit's dlygate4sd3_1 draws 70 nA of static current at ss_cold.
X1 REQ VSS VSS VDD VDD DELAY1 sky130_fd_sc_hd__buf_1
X2 DELAY1 VSS VSS VDD VDD DELAY2 sky130_fd_sc_hd__buf_1
X3 DELAY2 VSS VSS VDD VDD ACK sky130_fd_sc_hd__buf_1

.ends responder
