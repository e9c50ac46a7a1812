* Q feedback OTA
.subckt q_ota VDD VSS INP INN OUT IB

* tail mirror
* L=8, as XT: the copy ratio rests on W alone from 4 to 40 nA
XB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* 5 % wider than its diode: sets a for Q near 1.25 in the low range
XT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4.2 L=8 AD=1.22 AS=1.22 PD=8.98 PS=8.98

* common tail diode
* lifts the tail as far as the diodes of A1 and A2 do, so this tail starves no later than theirs
XD COM COM TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 AD=4.64 AS=4.64 PD=32.58 PS=32.58

* plain input pair
* no degeneration: tanh scale near 75 mV, half that of A1 and A2
XM1 DM INP COM VSS sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XM2 OUT INN COM VSS sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58

* mirror
* small area: this offset only moves the common level of V1
XP1 DM DM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2 OUT DM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58

.ends q_ota
