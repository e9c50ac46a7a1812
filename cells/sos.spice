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
* MIM, four 21.87 x 21.87 um units each (30 um at most a unit), 3.89 pF
* CF 983 Hz and 9.87 kHz at tt on the extracted section with the readout load and the macro's
* route loads. The corners spread each band by a factor of 1.32, so each keeps a CF error of
* 14.3 to 14.5 % at its ends.
* units drawn in one common-centroid row, C1 C2 C1 C2 C2 C1 C2 C1, so the ratio of C1 to C2 holds
XC1A V1 VSS sky130_fd_pr__cap_mim_m3_1 W=21.87 L=21.87
XC1B V1 VSS sky130_fd_pr__cap_mim_m3_1 W=21.87 L=21.87
XC1C V1 VSS sky130_fd_pr__cap_mim_m3_1 W=21.87 L=21.87
XC1D V1 VSS sky130_fd_pr__cap_mim_m3_1 W=21.87 L=21.87
XC2A V2 VSS sky130_fd_pr__cap_mim_m3_1 W=21.87 L=21.87
XC2B V2 VSS sky130_fd_pr__cap_mim_m3_1 W=21.87 L=21.87
XC2C V2 VSS sky130_fd_pr__cap_mim_m3_1 W=21.87 L=21.87
XC2D V2 VSS sky130_fd_pr__cap_mim_m3_1 W=21.87 L=21.87

.ends sos
