Section response, rest offset and output noise for the model

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vin src 0 dc 1.05 ac 1
xrig vdd vbench 0 src rsel section_rig

* tight tolerances for the millivolt rest offset of two 1 V nodes
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rest_mv = (v(xrig.v1) - v(xrig.v2))*1000
echo "rest_mv = $&rest_mv"
let supply = v(vdd)
set supply = "$&supply"

* record both ranges
ac dec 100 20 200k
let vd = v(xrig.v1) - v(xrig.v2)
let vd_re = real(vd)
let vd_im = imag(vd)
wrdata ac_low.dat vd_re vd_im

* integrate the output noise of V1 - V2 over the band
noise v(xrig.v1, xrig.v2) vin dec 50 10 100k
setplot noise1
let density = onoise_spectrum
wrdata noise_low.dat density
setplot noise2
echo "noise_total_v = $&onoise_total"

alter vrange dc = $supply
op
let rest_high_mv = (v(xrig.v1) - v(xrig.v2))*1000
echo "rest_high_mv = $&rest_high_mv"
ac dec 100 200 2meg
let vd = v(xrig.v1) - v(xrig.v2)
let vd_re = real(vd)
let vd_im = imag(vd)
wrdata ac_high.dat vd_re vd_im
noise v(xrig.v1, xrig.v2) vin dec 50 100 1meg
setplot noise3
let density = onoise_spectrum
wrdata noise_high.dat density
.endc
.end
