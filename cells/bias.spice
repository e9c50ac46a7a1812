* Bias mirror bank
.subckt bias VDD VSS IREF RANGE IT1 IT2 IQ IR ITH ILK IRF

* Invert RANGE
XMINVN range_bar RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ minimum width, long L for low leakage
XMINVP range_bar RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26 $ twice the NMOS width

* Reference bank
* Eleven units in the low range and one in the high range step the currents by 11, because the
* mirror pole of A1 and A2 holds the high band's CF about 8 % below the current step. The units
* are longer than the output units, so every output carries 8 % more and both bands centre.
XMREF0 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ L=6.47: an L=6 output unit carries 1.08 of it, 39 um2 for 1.7 % current sigma
XMREF1 ref_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMREF2 ref_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMREF3 ref_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMREF4 ref_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMREF5 ref_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMREF6 ref_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMREF7 ref_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMREF8 ref_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMREF9 ref_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMREF10 ref_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit

* Join the ten switched drains to IREF in the low range
* The drains are switched and the gates stay on IREF, because gates parked at VDD would
* dump their charge onto IREF on every return to the low range and overshoot.
XMREFSWN ref_switched range_bar IREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ under 1 mV drop at 9 nA at ss_cold
XMREFSWP ref_switched RANGE IREF VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ conducts where the NMOS runs out of drive at ff_hot

* Section OTA tails
XMIT1A IT1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIT1B IT1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIT1C IT1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIT1D IT1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit

XMIT2A IT2 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIT2B IT2 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIT2C IT2 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIT2D IT2 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit

* Q-setting OTA tail
XMIQA IQ IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIQB IQ IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit

* Readout bias
XMIRA IR IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIRB IR IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIRC IR IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIRD IR IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIRE IR IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIRF IR IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIRG IR IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIRH IR IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIRI IR IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMIRJ IR IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit

* Readout threshold
XMITH ITH IREF VDD VDD sky130_fd_pr__pfet_01v8 W=5.2 L=10 AD=1.508 AS=1.508 PD=10.98 PS=10.98 $ 0.053 of IR at VDD-0.55 V: threshold near 8.5 mV at tt, 52 um2 for 1.4 % sigma

* Copy the reference bank for the neuron currents
* The copy switches together with the reference bank, so its total is iref in either range
* and the mirrors below it never see RANGE.
XMCOPY0 copy IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit, as in the reference bank
XMCOPY1 copy_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMCOPY2 copy_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMCOPY3 copy_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMCOPY4 copy_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMCOPY5 copy_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMCOPY6 copy_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMCOPY7 copy_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMCOPY8 copy_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMCOPY9 copy_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMCOPY10 copy_switched IREF VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6.47 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMCOPYSWN copy_switched range_bar copy VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ as the reference switch
XMCOPYSWP copy_switched RANGE copy VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ as the reference switch

* Divide the copy by six
XMDIV0 copy copy VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ NMOS unit, L for matching
XMDIV1 copy copy VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ unit
XMDIV2 copy copy VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ unit
XMDIV3 copy copy VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ unit
XMDIV4 copy copy VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ unit
XMDIV5 copy copy VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ unit
XMDIVOUT neuron_gate copy VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ one unit: 1.9 nA at tt (1.7 ss_cold, 2.4 ff_hot), a tenth above a diode unit, as its drain sits 0.7 V higher

* Neuron leak and refractory currents
XMNEURON0 neuron_gate neuron_gate VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ mirror unit, two in the diode
XMNEURON1 neuron_gate neuron_gate VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit
XMLEAK ILK neuron_gate VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit, half the divided copy
XMREFRACTORY IRF neuron_gate VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ unit, half the divided copy

.ends bias
