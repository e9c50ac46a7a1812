* Integrate-and-fire neuron
.subckt neuron VDD VSS MEM ILK IRF ACK REQ

* membrane
XC1 MEM VSS sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05 $ 35 fF: about 50 fF on MEM with XC2 and the gates
XC2 MEM REQ sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF: about 0.35 V of positive feedback

* first inverter
XM1 REQB MEM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ L=0.5: small gate load on MEM, limited crossover current
XM2 REQB MEM VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ as XM1: threshold near 0.72 V at tt

* second inverter, drives REQ
XM3 REQ REQB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ L=0.35: 1 to 4 ns edges into a buf_1 and 20 fF
XM4 REQ REQB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ L=0.35: at L=0.15 it leaks 30 nA at ff_hot

* keeper
XM5 KEEP ACK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ cut off by ACK, never fights the reset
XM6 KEEP REQ MEM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ nfet source on MEM adds no junction leakage, long L for a low off current

* reset
XM7 MEM ACK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ L=0.5: low off current, clears MEM within the ACK pulse

* leak
XM8 ILK ILK VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ wide diode: I_LK near 24 pA from 1 nA
XM9 MEM ILK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ long L for a leak below 30 pA, W=1 as W=0.42 L=20 gives NaN at ss_cold

* refractory
XM10 IRF IRF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ diode, large area for a steady I_RF
XM11 HOLD IRF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ 1:1 copy of XM10
XM12 ACKB ACK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ L=0.35: low leakage, still follows a 1 ns ACK pulse
XM13 ACKB ACK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26 $ as XM12, twice as wide for the lower hole mobility
XM14 HOLD ACKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ charges HOLD to VDD within a 1 ns ACK pulse
XC3 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ 4.8 fF: about 10 us at 1 nA with the HOLD parasitics
XM15 MEM HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ L=0.5: small load on HOLD, sinks several nA from MEM

* power-on hold
* The supply ramp couples onto PON, which then decays at the leak current and holds MEM
* low for about 5 ms, while the section's nodes charge to the input level.
* 7 x 7 um MIM, about 100 fF: 1.3 V at 24 pA lasts about 5 ms
XC4 VDD PON sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* copy of the leak device: about 24 pA at 25 C
XM16 PON ILK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* as XM15: sinks several nA from MEM
XM17 MEM PON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

.ends neuron
