Neuron charge, refractory time and leak for the model

vdd vdd 0 {vdd}

* four neurons, each fed a constant current through a readout mirror
.subckt fed VDD MEM ILK IRF ACK REQ IN
xpd IN IN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xpo OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
vin OUT MEM 0
xn VDD 0 MEM ILK IRF 0 ACK REQ neuron
xrx REQ ACK VDD 0 responder
xload REQ 0 0 VDD VDD LOAD sky130_fd_sc_hd__buf_1
cwire REQ 0 20f
* the channel's route load on the membrane and the readout's own wiring on OUT (0.83 fF extracted)
cmem MEM 0 3.29f
.ends fed

iin1 in1 0 0.7n
ilk1 vdd ilk1 {iref/10}
irf1 vdd irf1 {iref/10}
x1 vdd mem1 ilk1 irf1 ack1 req1 in1 fed

iin2 in2 0 1.5n
ilk2 vdd ilk2 {iref/10}
irf2 vdd irf2 {iref/10}
x2 vdd mem2 ilk2 irf2 ack2 req2 in2 fed

iin3 in3 0 4.5n
ilk3 vdd ilk3 {iref/10}
irf3 vdd irf3 {iref/10}
x3 vdd mem3 ilk3 irf3 ack3 req3 in3 fed

iin4 in4 0 9n
ilk4 vdd ilk4 {iref/10}
irf4 vdd irf4 {iref/10}
x4 vdd mem4 ilk4 irf4 ack4 req4 in4 fed

* membrane held at 0.3 V, to take the whole neuron's sink current
vprobe probe 0 0.3
ilk5 vdd ilk5 {iref/10}
irf5 vdd irf5 {iref/10}
x5 vdd 0 probe ilk5 irf5 0 0 req5 neuron
xload5 req5 0 0 vdd vdd load5 sky130_fd_sc_hd__buf_1

* Gear integration: trapezoidal steps ring after each reset and can fire a second event
.option method=gear

* start at rest, because the fired state is also a DC solution
.ic v(mem1)=0 v(mem2)=0 v(mem3)=0 v(mem4)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 400u 0 0.2u
let current1 = i(v.x1.vin)
let current2 = i(v.x2.vin)
let current3 = i(v.x3.vin)
let current4 = i(v.x4.vin)
let sink = -i(vprobe)
wrdata neuron.dat v(req1) v(req2) v(req3) v(req4) current1 current2 current3 current4 sink
.endc
.end
