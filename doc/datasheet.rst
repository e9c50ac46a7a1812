Sound-activity channel datasheet
================================

The channel turns sound at the microphone preamplifier's output into events on a REQ/ACK link. A second-order gm-C section band-passes IN around its centre frequency, the readout rectifies V1 - V2 against a threshold, and the neuron integrates the rectified current and requests an event each time its membrane charge reaches about 50 fC.

All figures on this page come from schematics, in the whole ``signoff run signoff/channel.toml`` of 2026-12-20 at the corners tt (1.8 V, 25 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C), unless a line names another run. No figure comes from an extracted layout yet.

Operation
---------

The section is two wide-linear-range (WLR) follower-integrators A1 and A2 in cascade on 4.2 pF MIM capacitors, with a plain transconductor A3 that feeds V1 - V2 back into V1. Its band-pass gain is

    (V1 - V2)/V_IN = s tau / (1 + s tau/Q + (s tau)^2),  Q = 1/(2 - g_Q/g_tau),  CF = g_tau/(2 pi C)

so the gain at CF equals Q. A1 and A2 degenerate their input devices with diode-connected low-threshold devices, which widens their tanh range to about 140 mV (a scratch DC sweep of one OTA at tt), while A3's plain pair saturates near 75 mV. On large signals the section therefore loses Q before it loses stability.

At DC no current flows out of A2, so V1 - V2 at rest is A2's input offset alone. The readout is a further WLR pair whose output current, less the threshold current ITH, flows into a PMOS diode that mirrors it onto the membrane. ITH is a fixed share (0.085) of the readout's own tail current, so the threshold in volts follows the readout's transconductance over corners and range. It sits near 13 mV (a scratch DC sweep of the readout at tt).

The neuron's membrane is a 35 fF MIM capacitor with a 10 fF feedback capacitor from REQ. The membrane's leak is 24 pA at 25 C. When it crosses the first inverter's threshold, REQ rises and a keeper holds the membrane high until ACK. The neuron bench holds ACK back for 20 ms at every corner and sees REQ stay high throughout. ACK resets the membrane and charges a hold node, which keeps the membrane low for the refractory time set by I_RF.

RANGE switches the bias bank's reference between ten unit diodes and one, so every filter and readout current steps by ten while the neuron's leak and refractory currents stay put.

.. image:: ac_response.png

The plot is drawn by doc/plots.py from the ac bench's tt run (``make plots``, schematic).

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - reference current delivered into IREF
     - 10.01
     - 9.17
     - 11.52
     - nA
   * - CF, RANGE = 0
     - 1006
     - 877
     - 1163
     - Hz
   * - CF, RANGE = 1
     - 9237
     - 8030
     - 10713
     - Hz
   * - Q, RANGE = 0 / 1
     - 1.26 / 1.36
     - 1.22 / 1.31
     - 1.30 / 1.43
     -
   * - damping ratio after a 10 mV step, worse range
     - 0.38
     - 0.39
     - 0.36
     -
   * - rest V1 - V2, nominal
     - -0.52
     - -0.17
     - -1.97
     - mV
   * - rest V1 - V2, sigma over 30 samples (idle bench)
     - 1.32
     - 1.29
     - 1.34
     - mV
   * - THD, 100 mVpp at CF, RANGE = 0
     - 3.09
     - 2.48
     - 3.37
     - %
   * - return to rest after a 200 mVpp burst
     - 1.52
     - 1.71
     - 1.33
     - ms
   * - events in 20 ms, 60 mVpp at CF, RANGE = 0
     - 121
     - 117
     - 102
     -
   * - events in 5 ms, 60 mVpp at CF, RANGE = 1
     - 112
     - 97
     - 119
     -
   * - events in the first 10 ms after a 100 us supply ramp, no input
     - 0
     - 0
     - 0
     -
   * - charge per event (neuron bench, 1 nA input)
     - 48.4
     - 50.5
     - 45.4
     - fC
   * - refractory time
     - 10.1
     - 10.6
     - 9.3
     - us
   * - membrane leak I_LK, with the power-on hold device off
     - 24.4
     - 20.5
     - 34.8
     - pA
   * - off-state current into the membrane
     - 2.2
     - 1.7
     - 3.9
     - pA
   * - IT1 and IT2, RANGE = 0 / 1
     - 4.14 / 40.8
     - 3.74 / 37.0
     - 4.82 / 47.5
     - nA
   * - RANGE step settling to 2 %, up / down
     - 186 / 83
     - 196 / 90
     - 168 / 74
     - us
   * - power, RANGE = 1, no input
     - 0.77
     -
     -
     - uW

The offset row's own figure is 1.62 mV sigma, from the offset bench on the section alone. Its 30 samples draw other mismatch values than the idle bench's, because the two benches hold different devices.

Power-up
--------

While the supply ramps and the section's nodes charge to the input level, V1 leads V2 by more than the threshold for about 2 ms. A power-on hold in the neuron keeps the membrane low meanwhile. The supply ramp couples onto a 100 fF capacitor that a copy of the leak current then discharges, and the hold lasts while that node is high, about 5 ms by design. With a 100 us supply ramp the function bench counts no event before the tone at any corner, in either range. The hold needs a supply that rises faster than about 0.25 V/ms. Ignore events for 10 ms after a slower ramp.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that the sign-off command applies to a copy of the project. Each must turn a passing row into a failing one.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Row that must fail
   * - ith_unconnected.patch
     - the readout's rectifier node is left off the bias bank's ITH output
     - idle_mismatch
   * - mirror_sixteenth.patch
     - the WLR mirror devices are drawn at a sixteenth of their area
     - offset
