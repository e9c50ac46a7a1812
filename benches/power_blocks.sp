Channel power by block, no input

.include cells/sos.spice
.include cells/readout.spice
.include benches/rig.spice
.include benches/responder.spice

* the channel top rebuilt from its blocks, each on its own supply
* Currents that the bias bank sources into other blocks count in the bias bank.
vbias vddbias 0 {vdd}
vsection vddsection 0 {vdd}
vreadout vddreadout 0 {vdd}
vneuron vddneuron 0 {vdd}
vbench vbench 0 {vdd}
vrange rsel 0 0
vin src 0 1.05
xfix vbench 0 src rsel in iref range fixture
xrx req ack vbench 0 responder
xbias vddbias 0 iref range it1 it2 iq ir ith ilk irf bias
xsos vddsection 0 in v1 v2 it1 it2 iq sos
xro vddreadout 0 v1 v2 ir ith ilk mem readout
xn vddneuron 0 mem ilk irf range ack req neuron

* route loads, as in the channel
cw_in in 0 7.86f
cw_range range 0 16.76f
cw_v1 v1 0 5.64f
cw_v2 v2 0 4.87f
cw_it1 it1 0 13.39f
cw_it2 it2 0 15.15f
cw_iq iq 0 15.57f
cw_ir ir 0 13.63f
cw_ith ith 0 12.74f
cw_mem mem 0 2.46f
cw_ilk ilk 0 11.97f
cw_irf irf 0 9.09f
cw_req req 0 12.62f
cw_ack ack 0 12.69f

.csparam supply={vdd}

* Gear integration: trapezoidal steps ring on the neuron's nodes after a reset, and the
* ringing can fire a second event that the circuit does not make
.option method=gear

* REQ and ACK low in the operating point: the handshake loop also has a DC solution with
* REQ and ACK near mid-supply, which the solver found at ff_hot in some runs and not in others
.ic v(req)=0 v(ack)=0

.control
set num_threads=1

* 10 ms to settle, then 5 ms of mean supply current, low range
tran 5u 15m 0 5u
foreach block bias section readout neuron
  let current = 1
  meas tran current avg i(v{$block}) from=10m to=15m
  if current >= 0
    echo "error: no supply current measured for $block"
    quit 1
  end
  let power = -current*supply*1e6
  echo low_{$block}_uw = $&power
end

* the same in the high range
alter vrange dc = $&supply
tran 5u 15m 0 5u
foreach block bias section readout neuron
  let current = 1
  meas tran current avg i(v{$block}) from=10m to=15m
  if current >= 0
    echo "error: no supply current measured for $block"
    quit 1
  end
  let power = -current*supply*1e6
  echo high_{$block}_uw = $&power
end
.endc
.end
