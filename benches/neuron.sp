Integrate-and-fire neuron bench

.include benches/responder.spice
.csparam vsupply={vdd}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* handshake neuron, fed by a readout mirror
iina ina 0 dc 1n
xpda ina ina vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xpoa outa ina vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
vina outa mema 0
ilka vdd ilka {iref/10}
irfa vdd irfa {iref/10}
xa vdd vss mema ilka irfa vss acka reqa neuron
xra reqa acka vdd vss responder
xloada reqa vss vss vdd vdd loada sky130_fd_sc_hd__buf_1
cwirea reqa vss 20f

* late-ACK neuron, one event from a 100 fC pulse at 1 ms
iinb inb 0 dc 0 pulse(0 100n 1m 10n 10n 1u 1)
xpdb inb inb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xpob memb inb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
ilkb vdd ilkb {iref/10}
irfb vdd irfb {iref/10}
xb vdd vss memb ilkb irfb vss ackb reqb neuron
xloadb reqb vss vss vdd vdd loadb sky130_fd_sc_hd__buf_1
cwireb reqb vss 20f
vlate late 0 pwl(0 0 21.0004m 0 21.0005m {vdd})
xlate late vss vss vdd vdd ackb sky130_fd_sc_hd__buf_1

* leak probe, MEM at rest and then at 0.3 V
vmemc memc 0 pwl(0 0 10m 0 10.1m 0.3)
ilkc vdd ilkc {iref/10}
irfc vdd irfc {iref/10}
xc vdd vss memc ilkc irfc vss vss reqc neuron
xloadc reqc vss vss vdd vdd loadc sky130_fd_sc_hd__buf_1

* readout mirror output at rest
voff outoff 0 0
xpoff outoff vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* Start both neurons at rest. With ACK held low the fired state is also a DC solution,
* and the operating point can land in it.
.ic v(mema)=0 v(memb)=0

* Gear integration: trapezoidal steps ring on the neuron's nodes after a reset, and the
* ringing can fire a second event that the circuit does not make
.option method=gear

.control
let half = vsupply/2

* measure charge and refractory time at 1 nA
tran 0.05u 500u 0 0.1u
let tfirst = -1
let tlast = -1
let iavg = -1
let tackfall = -1
let tmem1 = -1
let tmem2 = -1
meas tran tfirst when v(reqa)=$&half rise=2
meas tran tlast when v(reqa)=$&half rise=8
meas tran iavg avg i(vina) from=$&tfirst to=$&tlast
meas tran tackfall when v(acka)=$&half fall=3
meas tran tmem1 when v(mema)=0.1 rise=1 td=$&tackfall
meas tran tmem2 when v(mema)=0.2 rise=1 td=$&tackfall
if tfirst > 0 & tlast > 0 & iavg > 0
  let charge = iavg*(tlast - tfirst)/6*1e15
  echo "charge_fc = $&charge"
else
  echo "error: event interval not measured"
end

* Extrapolate the MEM ramp back to 0 V to find when the hold lets go.
if tackfall > 0 & tmem1 > 0 & tmem2 > 0
  let refractory = (2*tmem1 - tmem2 - tackfall)*1e6
  echo "refractory_us = $&refractory"
else
  echo "error: refractory time not measured"
end

* hold ACK low 20 ms, no input on the handshake neuron
alter iina dc = 0
tran 1u 21.5m 0 20u
let treq = -1
let tack = -1
let treqfall = -1
meas tran treq when v(reqb)=$&half rise=1
meas tran tack when v(ackb)=$&half rise=1
meas tran treqfall when v(reqb)=$&half fall=1

* REQ must not fall before ACK rises
* Compare interpolated crossings, because a fall that follows ACK within one sample
* would look early on the sampled levels.
let drops = treqfall lt tack
let n = length(time)
let higha = v(reqa) gt $&half
let risea = (1 - higha[0,n-2]) * higha[1,n-1]
let idle = mean(risea)*(n-1)
if treq > 0 & tack > 0
  echo "late_ack_drops = $&drops"
else
  echo "error: late-ACK event not measured"
end
if treq > 0 & treqfall > 0
  let held = (treqfall - treq)*1e3
  echo "late_ack_req_high_ms = $&held"
else
  echo "error: REQ high time not measured"
end
echo "idle_events = $&idle"

* measure leak and off-state current on the probe
let inside = 1
let mirror = 1
let sunk = 1
meas tran inside find i(vmemc) at=9.9m
meas tran mirror find i(voff) at=9.9m
meas tran sunk find i(vmemc) at=21m
if inside < 1 & mirror < 1 & sunk < 1
  let leak = -sunk*1e12
  let offstate = (inside + mirror)*1e12
  let mirroroff = mirror*1e12
  echo "leak_pa = $&leak"
  echo "offstate_pa = $&offstate"
  echo "mirror_offstate_pa = $&mirroroff"
else
  echo "error: leak and off-state currents not measured"
end
.endc
.end
