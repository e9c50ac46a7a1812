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
* MIM, 45.5 x 45.5 um: 4.2 pF puts CF at 1006 Hz and 9.24 kHz at tt with the readout load, mid-window in both ranges
XC1 V1 VSS sky130_fd_pr__cap_mim_m3_1 W=45.5 L=45.5
XC2 V2 VSS sky130_fd_pr__cap_mim_m3_1 W=45.5 L=45.5

.ends sos
