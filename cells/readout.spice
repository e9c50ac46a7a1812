* Difference readout and half-wave rectifier
.subckt readout VDD VSS V1 V2 IR ITH ILK OUT

* difference pair
* INN on V1: the pair sinks current from ITH while V1 - V2 is positive
XP VDD VSS V2 V1 ITH IR readout_pair

* rectifier diode
* the bias sources ITH into this node, so the diode conducts only the sinking current above ITH
XD ITH ITH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* membrane mirror
* as XD: at rest the clamp holds XD near a tenth of I_LK, and XO passes that copy to the membrane
XO OUT ITH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* clamp reference
* Ten units of XD's size carry one copy of I_LK, so the replica node sits where XD carries
* I_LK/10 in either range. They are separate W=1 units, because one W=10 device carries
* about a tenth as much at the same gate voltage in this kit.
XREF0 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF1 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF2 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF3 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF4 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF5 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF6 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF7 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF8 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XREF9 replica replica VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* copy of XSENSE as a diode: regular Vt, because an lvt diode at 30 pA drops only about 30 mV at ff_hot
XSENSEREF sense_bias sense_bias replica VDD sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* copy of the neuron's leak device: about 24 pA at tt
XSINKREF sense_bias ILK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* clamp sense
* common gate from ITH, sized as XSENSEREF
* it passes more than I_LK only while ITH stands above the replica
XSENSE clamp_gate sense_bias ITH VDD sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* as XSINKREF, so ITH rests level with the replica
XSINK clamp_gate ILK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* clamp
* stacked: a single device leaks about 0.8 pA at ff_hot with its gate at 0 V
XCLAMPA ITH clamp_gate clamp_mid VSS sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* W/L 1: sinks the high range's full pair current, about 0.1 uA, with the gate near 0.6 V
XCLAMPB clamp_mid clamp_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* 10 fF: the clamp gate follows ITH down, so the clamp lets go before XD conducts,
* and the loop settles without an undershoot that would pulse the membrane
XCF clamp_gate ITH sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

.ends readout

* Readout pair
* The WLR OTA's circuit with its own sizes: the threshold's spread is this pair's offset, and
* the mirror and the degeneration diodes carry most of it. The input devices and cascodes
* keep the sizes that A1 and A2 had, because their gates load V1 and V2.
.subckt readout_pair VDD VSS INP INN OUT IB

* tail mirror
XB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ as in the WLR OTA
XT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ 1:1, tail current mismatch moves the threshold by its share only

* diode degeneration
XD1 S1 S1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=128 L=4 AD=37.12 AS=37.12 PD=257.16 PS=257.16 $ 512 um2: at W=64 the diodes carried 29 % of the threshold variance on the drawn readout, and in weak inversion their width leaves the pair's transfer and the mirror's load alone
XD2 S2 S2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=128 L=4 AD=37.12 AS=37.12 PD=257.16 PS=257.16 $ as XD1

* input pair
XM1 C1 INP S1 VSS sky130_fd_pr__nfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58 $ as in the WLR OTA: under a tenth of the offset variance
XM2 C2 INN S2 VSS sky130_fd_pr__nfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58 $ as XM1

* input-tied cascodes
XC1 DM INP C1 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 AD=9.28 AS=9.28 PD=64.58 PS=64.58 $ half the WLR OTA's width: at W=64 the whole channel's operating point failed at tt
XC2 OUT INN C2 VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 AD=9.28 AS=9.28 PD=64.58 PS=64.58 $ as XC1

* self-cascoded mirror
XP1 X1 DM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=16 AD=18.56 AS=18.56 PD=129.16 PS=129.16 $ 1024 um2, four times the WLR OTA's: the mirror carried 60 % of the offset variance
XP1B DM DM X1 VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58 $ 128 um2: with the wider lower device its mismatch counts for a third
XP2 X2 DM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=16 AD=18.56 AS=18.56 PD=129.16 PS=129.16 $ as XP1
XP2B OUT DM X2 VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58 $ as XP1B

.ends readout_pair
