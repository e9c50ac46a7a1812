* Wide-linear-range OTA
.subckt wlr_ota VDD VSS INP INN OUT IB

* tail mirror
* L=8, same as XT: a close 1:1 copy of the bias current from 4 to 40 nA
XB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* long L: tail current sets CF, so it must not follow the tail voltage
XT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* diode degeneration
* lvt: keeps the tail above 4 UT at ss_cold, 40 nA, input at 1.0 V
XD1 S1 S1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
XD2 S2 S2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58

* input pair
* W/L 8, 128 um2: weak inversion at 40 nA, and the smaller share of the offset
XM1 C1 INP S1 VSS sky130_fd_pr__nfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
XM2 C2 INN S2 VSS sky130_fd_pr__nfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58

* input-tied cascodes
* lvt gate-tied cascode, W=64: holds both input drains 4.7 U_T above their sources at 1.62 V and 70 C, high range
XC1 DM INP C1 VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 AD=18.56 AS=18.56 PD=129.16 PS=129.16
XC2 OUT INN C2 VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=1 AD=18.56 AS=18.56 PD=129.16 PS=129.16

* self-cascoded mirror
* 256 um2 each: the offset sigma rose from 1.83 to 4.60 mV with these two at a sixteenth of the area
XP1 X1 DM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=16 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* wide short upper device: output resistance for a DC gain near 900
XP1B DM DM X1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XP2 X2 DM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=16 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XP2B OUT DM X2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58

.ends wlr_ota
