* Integrate-and-fire neuron
.subckt neuron VDD VSS MEM ILK IRF RANGE ACK REQ

* membrane
XC1 MEM VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9.2 fF: 20 fF less the 9.8 fF of wiring on the drawn membrane (extracted), for 48 fC an event at tt and 37 to 56 fC over the corners on the extracted neuron
XC2 MEM REQ sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF: positive feedback once REQ rises

* first inverter, current-starved
* A plain inverter drew up to 1.3 uA while a weak input held MEM near its threshold.
* Its pull-up now passes at most I_ST, about 0.2 nA from a copy of I_LK's diode, so the
* threshold is where XM1 and the diode XM21 below it carry I_ST.
XM1 REQB MEM NS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ W=4: finishes the REQB edge before ACK returns; at W=0.42 some REQ pulses stayed below half VDD
XM21 NS NS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ diode as wide as XM1: a second gate-source drop lifts the threshold to 0.56 V at tt (0.37 V ff_hot, 0.69 V ss_cold)
XM22 NS REQ VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ shorts XM21 once REQ rises, so XM1 completes the REQB edge at full strength
XM2 REQB MEM PS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ L=0.5: small gate load on MEM; with MEM a threshold below VDD under the keeper it still conducts, and XM18 limits that to I_ST
XM18 PS PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ 1:1 copy of XM19: caps the first inverter's current at I_ST
XM19 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ diode as XM18, because the kit's narrow PMOS do not scale with W
XM20 PB ILK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ a fifth of the ILK diode XM8: I_ST about 0.2 nA, the only new standing current

* reset of the first inverter
* After ACK the starved pull-up alone would take microseconds to lift REQB, with the second
* inverter conducting meanwhile. HOLD clears RB, which bypasses XM18 until XM25 recharges it.
XM23 PS RB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ bypasses XM18 while RB is low, so REQB returns to VDD at full strength
XM24 RB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ the refractory hold clears RB: a real ACK charges HOLD through the ACKB inverter, an ACK stuck halfway does not
XM25 RB PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ L=0.5: recharges RB within 9 us of HOLD falling, while MEM is still below 0.15 V at 1 nA
XC6 RB VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF: at 4.8 fF, solver ripple on RB upset REQB as XM23 turned off and fired XM26 at ff_hot

* feedback through the threshold
* As REQB leaves VDD, XM26 lifts FB and XC5 kicks MEM up, before REQ moves.
* A capacitor passes no DC current, so XM26's drain leakage cannot reach MEM.
XM26 FB REQB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ shares XM4's gate: turns on as the second inverter starts to conduct
XC5 FB MEM sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, as XC2: the kick comes while REQ is still low
XM27 FB ACK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ clears FB during ACK, while XM7 holds MEM
XM28 FB ILK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ copy of the leak device, about 24 pA: holds FB low against XM26's few pA of drain leakage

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
XM11 HOLD IRF VSS VSS sky130_fd_pr__nfet_01v8 W=2.2 L=4 AD=0.638 AS=0.638 PD=4.98 PS=4.98 $ a tenth wider than XM10: the drawn HOLD carries 0.4 fF more than XC3 gives back, and the tenth more current keeps the hold at the schematic's 12 us
XM12 ACKB ACK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ L=0.35: low leakage, still follows a 1 ns ACK pulse
XM13 ACKB ACK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26 $ as XM12, twice as wide for the lower hole mobility
XM14 HOLD ACKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ charges HOLD to VDD within a 1 ns ACK pulse
XC3 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.6 fF: 4.8 fF less the 2.6 fF of wiring on the drawn HOLD (extracted), which then holds for about 12 us at 1 nA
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

* range hold
* A RANGE edge steps every section and readout current by eleven. V1 - V2 then swings by up to
* 23 mV about 100 us after a rise, and rings back by up to 9 mV about 0.8 ms after a fall.
* Each edge couples onto a hold node, which a copy of the leak diode discharges and which
* holds MEM low meanwhile, as PON does at power-up.
XM29 RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ RANGE inverter, long L for low leakage
XM30 RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26 $ twice the NMOS width
XC7 RANGE RISE sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF: RISE falls below 0.4 V 0.27 to 0.52 ms after the edge
XM31 RISE ILK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ a tenth of the ILK diode XM8: about 0.1 nA
XM32 MEM RISE RH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ L=2: a little less off current into MEM than L=0.5, and still sinks microamperes
XC8 RANGEB FALL sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ 60 fF: FALL falls below 0.4 V 0.95 to 1.66 ms after the edge
XM33 FALL ILK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ L=8: about half of XM31's current
XM34 MEM FALL RH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ as XM32
* Release both holds while REQ is high, so that an edge during a pending event cannot pull
* MEM from under the keeper and drop REQ before ACK.
XM35 RH REQB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ small gate load on REQB

.ends neuron
