Bias bank range ratio on the channel's loads

.csparam vdd_cs = {vdd}
vdd vdd 0 {vdd}
vrange range 0 0

* Sink the PTAT reference as the bench fixture does
iref iref 0 {iref}
rref iref 0 100g

xdut vdd 0 iref range it1 it2 iq ir ith ilk irf bias

* Load the section's tails with its tail diodes
vit1 it1 it1_load 0
xload_it1 it1_load it1_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
xload_it2 it2 it2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
xload_iq iq iq 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
xload_ir ir ir 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* Hold the threshold node at the rectifier node's rest, 0.48 V below VDD
* In the channel the readout's clamp sinks I_TH there. A PMOS diode to VDD sinks nothing, and
* ITH then rose to VDD with XMITH carrying no current.
vload_ith vdd ith 0.48
* Load the neuron currents with its diodes
xload_ilk ilk ilk 0 0 sky130_fd_pr__nfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.58 PS=20.58
xload_irf irf irf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58

.control
set num_threads=1

* Solve RANGE low and high
dc vrange 0 $&vdd_cs $&vdd_cs
let it1 = i(vit1)*1e9
let it1_low_na = it1[0]
let it1_high_na = it1[1]

* Print the tail current in each range and their ratio
let range_ratio = it1_high_na/it1_low_na
echo "it1_low_na = $&it1_low_na"
echo "it1_high_na = $&it1_high_na"
echo "range_ratio = $&range_ratio"
.endc
.end
