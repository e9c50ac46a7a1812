* Second-order section
.include wlr_ota.spice
.include q_ota.spice
.subckt sos VDD VSS IN V1 V2 IT1 IT2 IQ

* forward integrators
XA1 VDD VSS IN V1 V1 IT1 wlr_ota
XA2 VDD VSS V1 V2 V2 IT2 wlr_ota

* Q feedback into V1
XA3 VDD VSS V1 V2 V1 IQ q_ota

* integrating capacitors
* MIM, four 21.7 x 21.7 um units each (30 um at most a unit), 3.84 pF
* CF 983 Hz and 9.85 kHz at tt on the extracted section with the drawn readout's load and the
* macro's route loads. The corners spread each band by a factor of 1.32, so each keeps a CF
* error of 14.0 to 14.3 % at its ends.
* units drawn in one common-centroid row, C1 C2 C1 C2 C2 C1 C2 C1, so the ratio of C1 to C2 holds
XC1A V1 VSS sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7
XC1B V1 VSS sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7
XC1C V1 VSS sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7
XC1D V1 VSS sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7
XC2A V2 VSS sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7
XC2B V2 VSS sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7
XC2C V2 VSS sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7
XC2D V2 VSS sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7

.ends sos
