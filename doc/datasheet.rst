Sound-activity channel datasheet
================================

The channel turns sound at the microphone preamplifier's output into events on a REQ/ACK link. A second-order gm-C section band-passes IN around its centre frequency, the readout rectifies V1 - V2 against a threshold, and the neuron integrates the rectified current and requests an event each time its membrane charge reaches about 50 fC.

All figures on this page come from the whole ``signoff run signoff/channel.toml`` that ``.ci/run`` made on a clean clone of commit 818d68d on 2026-12-20, at the corners tt (1.8 V, 25 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C), unless a line names another run. Every bench that holds the section simulates its extracted layout, with the bias bank, readout and neuron as schematics. The neuron and bias benches hold no section and run on schematics alone.

Operation
---------

The section is two wide-linear-range (WLR) follower-integrators A1 and A2 in cascade on 3.87 pF MIM capacitors (four units each), with a plain transconductor A3 that feeds V1 - V2 back into V1. Its band-pass gain is

    (V1 - V2)/V_IN = s tau / (1 + s tau/Q + (s tau)^2),  Q = 1/(2 - g_Q/g_tau),  CF = g_tau/(2 pi C)

so the gain at CF equals Q. A1 and A2 degenerate their input devices with diode-connected low-threshold devices, which widens their tanh range to about 140 mV (a scratch DC sweep of one OTA at tt, schematic), while A3's plain pair saturates near 75 mV. On large signals the section therefore loses Q before it loses stability.

At DC no current flows out of A2, so V1 - V2 at rest is A2's input offset alone. The readout is a further WLR pair whose output current, less the threshold current ITH, flows into a PMOS diode that mirrors it onto the membrane. ITH is a fixed share (0.085) of the readout's own tail current, so the threshold in volts follows the readout's transconductance over corners and range. It sits near 13 mV at tt (see Threshold below).

The neuron's membrane is a 35 fF MIM capacitor with a 10 fF feedback capacitor from REQ. The membrane's leak is 24 pA at 25 C. When it crosses the first inverter's threshold, REQ rises and a keeper holds the membrane high until ACK. The neuron bench holds ACK back for 20 ms at every corner and sees REQ stay high throughout. ACK resets the membrane and charges a hold node, which keeps the membrane low for the refractory time set by I_RF.

RANGE switches the bias bank's reference between ten unit diodes and one, so every filter and readout current steps by ten while the neuron's leak and refractory currents stay put.

.. image:: ac_response.png

The plot is drawn by doc/plots.py from the ac bench's tt run (``make plots``, extracted section).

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
     - 1014
     - 886
     - 1167
     - Hz
   * - CF, RANGE = 1
     - 9297
     - 8107
     - 10734
     - Hz
   * - Q, RANGE = 0 / 1
     - 1.27 / 1.37
     - 1.23 / 1.32
     - 1.31 / 1.44
     -
   * - damping ratio after a 10 mV step, worse range
     - 0.37
     - 0.39
     - 0.36
     -
   * - rest V1 - V2, nominal
     - -0.55
     - -0.18
     - -2.01
     - mV
   * - rest V1 - V2, sigma over 30 samples (idle bench)
     - 1.62
     - 1.61
     - 1.65
     - mV
   * - THD, 100 mVpp at CF, RANGE = 0
     - 3.22
     - 2.60
     - 3.49
     - %
   * - return to rest after a 200 mVpp burst
     - 1.51
     - 1.69
     - 1.33
     - ms
   * - V1 - V2 peak-to-peak over the last 5 ms of the window after the burst
     - 6.5
     - 7.4
     - 26
     - nV
   * - events in 20 ms, 60 mVpp at CF, RANGE = 0
     - 118
     - 114
     - 100
     -
   * - events in 5 ms, 60 mVpp at CF, RANGE = 1
     - 112
     - 100
     - 123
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

The offset row's own figure is 1.83 mV sigma, from the offset bench on the section alone. Its 30 samples draw other mismatch values than the idle bench's, because the two benches hold different devices.

The charge per event, refractory time, leak, off-state current, bias currents and RANGE settling come from the neuron and bias benches, which run on schematics. Every other line holds the extracted section.

Threshold
---------

The threshold bench drives V1 - V2 at DC into the readout, fed by the bias bank, with the membrane held at its rest level of 0.3 V, and finds the difference at which the current into the membrane equals the leak I_LK. I_LK comes from the bias bank through the neuron's own leak devices in the same deck. The project's threshold row holds every one of 30 mismatch samples at every corner between two bounds.

.. list-table::
   :header-rows: 1

   * - Threshold over 30 samples
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - least / greatest
     - 8.42 / 16.10
     - 7.68 / 15.19
     - 10.14 / 18.11
     - mV
   * - mean / sigma
     - 12.89 / 1.77
     - 12.06 / 1.73
     - 14.80 / 1.83
     - mV
   * - I_LK, least / greatest
     - 20.4 / 24.8
     - 16.1 / 19.9
     - 26.6 / 31.6
     - pA

The lower bound, 5.48 mV, is three times the offset row's sigma (1.83 mV on the extracted section), so every sample clears three sigma of the section's offset. The upper bound, 19.0 mV, keeps the tone row met. Scratch runs of the function bench on the extracted section, with extra current added to ITH, counted 20 events in 20 ms for 60 mVpp at CF once the threshold reached about 24.5 mV at ss_cold, 25.8 mV at tt and 26.1 mV at ff_hot. A section offset of three sigma away from firing raises the threshold that the tone sees by 5.48 mV, so the bound is 24.5 mV less 5.48 mV, rounded down. The threshold bench runs on schematics, because it holds no section.

Layout
------

The section is drawn by layout/sos.tcl, a Magic script that places the kit's device generators and wires them by hand (``make layout`` writes build/layout/sos.gds). A1 and A2 are drawn alike. Their input pairs, degeneration diodes, cascodes and the short mirror devices are split into halves in ABBA order with dummies at the row ends, and the long mirror devices form a cross-coupled quad. Every finger sits in its own guard ring, which ties the substrate to VSS and the n-well to VDD. C1 and C2 are four 21.8 x 21.8 um MIM units each, interleaved in one common-centroid row (C1 C2 C1 C2 C2 C1 C2 C1) below the transistors. The ports are labelled on metal2 in the schematic's order (VDD VSS IN V1 V2 IT1 IT2 IQ).

.. image:: layout.png

The picture is drawn by doc/layout_png.py from build/layout/sos.gds (``make plots``).

The whole ``signoff run signoff/sos.toml`` of the same CI run finds no DRC error (KLayout and Magic rules), an LVS match of 39 devices and 8 ports, and an area of 27551 um2. Its section bench simulates the extracted section alone, fed by the bias bank and loaded by the readout.

.. list-table::
   :header-rows: 1

   * - Extracted section
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - CF, RANGE = 0 / 1
     - 1014 / 9298
     - 886 / 8107
     - 1167 / 10735
     - Hz
   * - CF error, worse range (cf row, at most 25)
     - 7.0
     - 18.9
     - 16.7
     - %

Each of V1 and V2 carried about 250 fF more on the extracted section than on the schematic with the first, larger units (scratch extraction), most of it the metal4 plate over the MIM bottom plate. The MIM units were sized on the extracted section, so the schematic alone now reads CF about 6 % higher.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings of process, supply and temperature that the locked corners leave out, with the reference current set to 10 nA x T / 298.15 K for each temperature. The runs used ``signoff sim`` on this revision's extracted section, one nominal sample each (for example ``signoff sim signoff/channel.toml ac --corner ss_cold --at temp=70 --at iref=11.509e-9``). The passive crossings used a scratch configuration whose corners swap res and cap, which is not part of the project.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss, 1.62 V, 70 C
     - ff, 1.62 V, 0 C
     - ff, 1.98 V, 0 C
     - ss, 1.62 V, 0 C, res and cap low
     - ff, 1.98 V, 70 C, res and cap high
   * - CF, RANGE = 0 (750 to 1250 Hz)
     - 925
     - 1106
     - 1130
     - 1081
     - 955
   * - CF, RANGE = 1 (7500 to 12500 Hz)
     - 8508
     - 10084
     - 10284
     - 9861
     - 8813
   * - Q, RANGE = 0 / 1 (0.9 to 1.8)
     - 1.22 / 1.31
     - 1.30 / 1.43
     - 1.33 / 1.46
     - 1.28 / 1.40
     - 1.26 / 1.35
   * - damping ratio (at least 0.2)
     - 0.39
     - 0.36
     - 0.35
     - 0.36
     - 0.38
   * - headroom (at least 4 U_T)
     - 4.03
     - 5.43
     - 5.43
     - 4.52
     - 4.47
   * - range_step (9.5 to 10.5)
     - 9.89
     - 9.88
     - 9.86
     - 9.89
     - 9.87
   * - late_ack (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - leak (pA, at most 30 at tt)
     - 25.4
     - 26.5
     - 26.5
     - 20.5
     - 34.8
   * - idle events, nominal sample (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - events, 60 mVpp at CF (at least 20)
     - 105
     - 148
     - 119
     - 147
     - 77
   * - events before the tone, RANGE = 0 / 1 (0)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - rows met
     - all
     - all
     - all
     - all
     - all but leak

No block stopped working at a crossing, and every row held there except the project's leak row, which the configuration judges at tt alone. The leak reads 34.8 pA at ff, 1.98 V, 70 C, above that row's 30 pA. The smallest margin of a judged row is the headroom at ss, 1.62 V, 70 C, where A1's and A2's input devices keep about 119 mV with the input at 1.0 V. It reads the same at the locked ff_hot corner, because res and cap do not reach the leak path. The leak bias is PTAT by design and the leak mirror's ratio follows process, so the leak of 24.4 pA at tt rises at ff and 70 C. No binding row moves with it. The neuron and bias benches hold no section and ran on schematics. The offset, THD, burst, power and threshold benches and the mismatch rows were not run at the crossings.

Power-up
--------

While the supply ramps and the section's nodes charge to the input level, V1 leads V2 by more than the threshold for about 2 ms. A power-on hold in the neuron keeps the membrane low meanwhile. The supply ramp couples onto a 100 fF capacitor that a copy of the leak current then discharges, and the hold lasts while that node is high, about 5 ms by design. With a 100 us supply ramp the function bench counts no event before the tone at any corner, in either range. The hold needs a supply that rises faster than about 0.25 V/ms. Ignore events for 10 ms after a slower ramp.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that the sign-off command applies to a copy of the project. Each must turn a passing check into a failing one. The same CI run applied all three.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Check that must fail
     - Seen in the CI run
   * - ith_unconnected.patch
     - the readout's rectifier node is left off the bias bank's ITH output
     - idle_mismatch
     - up to 183 events in 20 ms (20 of 90 samples fired)
   * - mirror_sixteenth.patch
     - the WLR mirror devices are drawn at a sixteenth of their area, in the layout script and in the schematic together, so LVS still matches
     - offset
     - 4.60 mV sigma against 4 mV
   * - c2_half.patch
     - the C2 units of the section are drawn at half their area
     - LVS of the section
     - LVS mismatch

C2 at half its area raises CF by about 36 % (1375 Hz and 12.6 kHz at tt, cf error 37.5 % at tt, 20.5 % at ss_cold and 57.5 % at ff_hot). These figures come from scratch runs of the section bench on the patched layout, extracted against a copy of the schematic patched to match, so that the extraction's own match held. The cf row alone would therefore catch it at tt and ff_hot too.

Open items
----------

The Python model, its agreement row (model) and the planted fault that wires the readout to IN are not built yet, and stand in signoff/pending.
