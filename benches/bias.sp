Bias mirror bank bench

.csparam vdd_cs = {vdd}
vdd vdd 0 {vdd}

* Sink the PTAT reference through its source impedance
iref iref 0 {iref}
rref iref 0 100g
cref iref 0 1p

* Drive RANGE through a kit buffer, up at 20 us and down at 420 us in the transient
vsel select 0 dc 0 pwl(0 0 20u 0 20.01u {vdd} 420u {vdd} 420.01u 0)
xbuffer select 0 0 vdd vdd range sky130_fd_sc_hd__buf_1

xdut vdd 0 iref range it1 it2 iq ir ith ilk irf bias

* Load the OTA tails and the readout with NMOS diodes
vit1 it1 it1_load 0
xload_it1 it1_load it1_load 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
vit2 it2 it2_load 0
xload_it2 it2_load it2_load 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
viq iq iq_load 0
xload_iq iq_load iq_load 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
vir ir ir_load 0
xload_ir ir_load ir_load 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58

* Load the neuron currents with NMOS diodes
vilk ilk ilk_load 0
xload_ilk ilk_load ilk_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58
virf irf irf_load 0
xload_irf irf_load irf_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* Hold ITH at the middle of the readout output range
vith ith 0 {vdd - 0.55}

.control
set num_threads=1

* Solve RANGE low and high
dc vsel 0 $&vdd_cs $&vdd_cs
let it1 = i(vit1)*1e9
let it2 = i(vit2)*1e9
let iq = i(viq)*1e9
let ir = i(vir)*1e9
let ith = i(vith)*1e9
let ilk = i(vilk)*1e9
let irf = i(virf)*1e9
let vref = v(iref)

* Print each output current
let it_low_na = it1[0]
let it_high_na = it1[1]
let it2_low_na = it2[0]
let it2_high_na = it2[1]
let iq_low_na = iq[0]
let iq_high_na = iq[1]
let ir_low_na = ir[0]
let ir_high_na = ir[1]
let ith_low_na = ith[0]
let ith_high_na = ith[1]
let ilk_low_na = ilk[0]
let ilk_high_na = ilk[1]
let irf_low_na = irf[0]
let irf_high_na = irf[1]
echo "it_low_na = $&it_low_na"
echo "it_high_na = $&it_high_na"
echo "it2_low_na = $&it2_low_na"
echo "it2_high_na = $&it2_high_na"
echo "iq_low_na = $&iq_low_na"
echo "iq_high_na = $&iq_high_na"
echo "ir_low_na = $&ir_low_na"
echo "ir_high_na = $&ir_high_na"
echo "ith_low_na = $&ith_low_na"
echo "ith_high_na = $&ith_high_na"
echo "ilk_low_na = $&ilk_low_na"
echo "ilk_high_na = $&ilk_high_na"
echo "irf_low_na = $&irf_low_na"
echo "irf_high_na = $&irf_high_na"

* Print the tail current step, the ratios that set CF and Q, and the reference pin
let current_step = it_high_na/it_low_na
let iq_it_low = iq_low_na/it_low_na
let iq_it_high = iq_high_na/it_high_na
let ir_it_low = ir_low_na/it_low_na
let ir_it_high = ir_high_na/it_high_na
let ith_ir_low = ith_low_na/ir_low_na
let ith_ir_high = ith_high_na/ir_high_na
let vref_v = vref[0]
let vref_high_v = vref[1]
echo "current_step = $&current_step"
echo "iq_it_low = $&iq_it_low"
echo "iq_it_high = $&iq_it_high"
echo "ir_it_low = $&ir_it_low"
echo "ir_it_high = $&ir_it_high"
echo "ith_ir_low = $&ith_ir_low"
echo "ith_ir_high = $&ith_ir_high"
echo "vref_v = $&vref_v"
echo "vref_high_v = $&vref_high_v"

* Keep the highest diode load and the final currents for the later plots
let load_max = v(it1_load)
let load_max = load_max + (v(it2_load) - load_max)*(v(it2_load) gt load_max)
let load_max = load_max + (v(iq_load) - load_max)*(v(iq_load) gt load_max)
let load_max = load_max + (v(ir_load) - load_max)*(v(ir_load) gt load_max)
let load_max = load_max + (v(ilk_load) - load_max)*(v(ilk_load) gt load_max)
let load_max = load_max + (v(irf_load) - load_max)*(v(irf_load) gt load_max)
let load_low = load_max[0]
let load_high = load_max[1]
set load_low = $&load_low
set load_high = $&load_high
set it_low = $&it_low_na
set it_high = $&it_high_na

* Find the ITH saturation edge in each range, 2 % below the line through its mid-range slope
let vith_mid = vdd_cs - 0.55
set vith_mid = $&vith_mid
set headroom_min = 1
foreach high 0 1
  if $high = 0
    alter vsel dc = 0
    set load = $load_low
  else
    alter vsel dc = vdd_cs
    set load = $load_high
  end
  dc vith $vith_mid $&vdd_cs 0.005
  let ith_sweep = i(vith)
  let ith_line = ith_sweep[0] + (ith_sweep[20] - ith_sweep[0])*(v(ith) - $vith_mid)/0.1
  let ith_loss = ith_sweep/ith_line
  let vith_edge = 1e99
  meas dc vith_edge find v(ith) when ith_loss=0.98 fall=1
  if vith_edge > 1e98
    echo "error: ITH saturation edge not found"
    quit 1
  end

  * Take the worst output, ITH at the top of the readout range or the highest diode load
  let vsd = vdd_cs - $load
  let vsd = vsd + (0.3 - vsd)*(vsd gt 0.3)
  let headroom = vsd - (vdd_cs - vith_edge)
  let headroom = headroom + ($headroom_min - headroom)*(headroom gt $headroom_min)
  set headroom_min = $&headroom
end
echo "headroom_min_v = $headroom_min"

* Step RANGE and time the IT1 settling to 2 %
alter vsel dc = 0
option method=gear
tran 0.5u 820u
let it = i(vit1)*1e9
let up = (time gt 20.01u)*(time lt 420u)
let down = time gt 420.01u
let settle_up_us = 1e6*(vecmax(up*time*(abs(it/$it_high - 1) gt 0.02)) - 20.01u)
let settle_down_us = 1e6*(vecmax(down*time*(abs(it/$it_low - 1) gt 0.02)) - 420.01u)
let overshoot = vecmax(up*(it/$it_high - 1))
let undershoot = vecmax(down*(1 - it/$it_low))
let overshoot_pct = 100*(overshoot + (undershoot - overshoot)*(undershoot gt overshoot))
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
