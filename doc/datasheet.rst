Sound-activity channel datasheet
================================

The channel turns sound at the microphone preamplifier's output into events on a REQ/ACK link. A second-order gm-C section band-passes IN around its centre frequency (CF), a readout rectifies V1 - V2 against a threshold, and an integrate-and-fire neuron integrates the rectified current and requests an event each time its membrane holds about 48 fC (at tt, with the bias bank's currents). With no input it stays silent at every corner and on every mismatch sample.

Unless a line names another run, every figure on this page comes from the whole ``signoff run`` of every configuration in signoff/ (channel, sos, readout, bias, neuron and macro) that ``.ci/run`` made on a clean clone of commit ade5fa9 on 2026-12-22, at the corners tt (1.8 V, 25 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C). No circuit or bench changed after that commit. Every channel bench simulates the four drawn blocks extracted, with the routes between them as the capacitors that the macro's extraction gives, and the macro's bench simulates the whole extracted macro. Figures from the Python model say so, and the tables that doc/tables.py generates name their run.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply for every block
   * - IN
     - analog input
     - rests at 1.05 V, 30 to 200 mVpp
     - preamplifier output, through a 50 kOhm source resistance
   * - IREF
     - bias input
     - 10 nA at 25 C, PTAT
     - sink this current from the pin, which is a PMOS diode at VDD
   * - RANGE
     - digital input
     - CMOS
     - 0 selects the speech band (CF 1 kHz), 1 the high band (CF 10 kHz); allow 2 ms after a change
   * - REQ
     - digital output
     - CMOS
     - high while an event waits for ACK
   * - ACK
     - digital input
     - CMOS
     - high resets the neuron, and may follow REQ after any delay

Operation
---------

The section is two wide-linear-range (WLR) follower-integrators A1 and A2 in cascade on 3.87 pF MIM capacitors (four units each), with a plain transconductor A3 that feeds V1 - V2 back into V1. Its band-pass gain is

    (V1 - V2)/V_IN = s tau / (1 + s tau/Q + (s tau)^2),  Q = 1/(2 - a),  a = g_A3/g_A1

so the gain at CF equals Q. A1 and A2 degenerate their input devices with diode-connected low-threshold devices, which widens their tanh scale to about 142 mV, while A3's plain pair saturates near 71 mV (model bench, tt). On large signals the section therefore loses Q before it loses stability.

The readout is a further WLR pair, with a larger mirror and degeneration diodes than the section's for matching, whose output current, less the threshold current I_TH from the bias bank, flows into a PMOS diode that mirrors it onto the membrane. I_TH is a fixed share of the readout's tail current, so the threshold in volts follows the readout's transconductance over corners and range, near 8.9 mV at tt in either range (model bench). Below threshold a clamp holds the rectifier node about 0.25 V short of the diode's conduction, where the diode carries a tenth of the membrane leak. A tone therefore reaches the membrane within a small fraction of its period instead of first swinging the node by 0.7 V.

The neuron's membrane is a 9.2 fF MIM capacitor, which with the drawn neuron's 9.8 fF of wiring stands for the 20 fF that the design first had, and 10 fF of feedback from REQ. The membrane leaks I_LK, 25 pA at 25 C. Its first inverter is current-starved at about 0.2 nA, so a membrane that creeps near the threshold draws no crossover current, and a 10 fF kick carries the membrane through the threshold once the inverter starts to switch. REQ rises and a keeper holds the membrane high until ACK. ACK resets the membrane and charges a hold node, which keeps the membrane low for the refractory time set by I_RF. The neuron bench holds ACK back for 20 ms at every corner and sees REQ stay high throughout.

RANGE switches the bias bank's reference between eleven unit diodes and one, so every filter and readout current steps by eleven while the neuron's leak and refractory currents stay put. The mirror pole of A1 and A2 lowers the high band, so the CFs of the two bands stand about ten apart (see Characteristics).

While the section settles after a RANGE edge, its outputs move together and V2 trails V1, so V1 - V2 swings by up to about 21 mV after a rise and rings back after a fall. Each edge therefore arms a hold in the neuron that keeps the membrane low, as the power-on hold does, and the hold lets go while REQ is high, so an event that is already waiting keeps REQ until ACK. In scratch runs with a 300 mVpp tone at 3.16 kHz, which passes events in both ranges, the first event came 0.27 to 0.55 ms after a rise and 1.09 to 1.76 ms after a fall over the corners, including up to one tone period. Allow 2 ms after a RANGE change before you count on events. The range_switch row holds the channel silent in the 5 ms after each edge with no input.

The handshake loop of the neuron and the receiver also has a DC solution with REQ and ACK near mid-supply. It is unstable: started with REQ anywhere from 0.25 to 0.75 VDD and the rest of the loop settled about it, REQ and ACK leave mid-supply within 10 ns at every corner (handshake bench). The benches start from REQ and ACK low, and the event count fails on any REQ or ACK that stays between 0.2 and 0.8 VDD for over 2 us.

While the supply ramps and the section's nodes charge to the input level, V1 leads V2 by more than the threshold for about 2 ms. A power-on hold in the neuron keeps the membrane low meanwhile, for about 5 ms. With a 100 us supply ramp the function and function_high benches count no event before the tone at any corner, in either range. The hold needs a supply that rises faster than about 0.25 V/ms. Ignore events for 10 ms after a slower ramp.

Characteristics
---------------

.. characteristics table begins

.. Generated by doc/tables.py (make tables) from the runs in build/signoff/channel of revision ade5fa9. Do not edit by hand.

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
     - 983
     - 859
     - 1133
     - Hz
   * - CF, RANGE = 1
     - 9846
     - 8566
     - 11402
     - Hz
   * - ratio of the CFs, RANGE = 1 over RANGE = 0
     - 10.01
     - 9.97
     - 10.06
     -
   * - Q, RANGE = 0 / 1
     - 1.27 / 1.42
     - 1.23 / 1.36
     - 1.31 / 1.50
     -
   * - damping ratio after a 10 mV step, worse range
     - 0.36
     - 0.37
     - 0.34
     -
   * - rest V1 - V2, nominal
     - -0.54
     - -0.18
     - -2.01
     - mV
   * - supply current with no input, RANGE = 0
     - 65.8
     - 59.1
     - 77.8
     - nA
   * - THD, 100 mVpp at CF, RANGE = 0
     - 3.08
     - 2.47
     - 3.35
     - %
   * - second / third harmonic of the same tone
     - 2.93 / 0.94
     - 2.24 / 1.05
     - 3.24 / 0.84
     - %
   * - return to rest after a 200 mVpp burst
     - 1.55
     - 1.74
     - 1.36
     - ms
   * - V1 - V2 peak-to-peak in the last 5 ms after the burst
     - 0.010
     - 0.006
     - 0.024
     - uV
   * - events in 20 ms, 60 mVpp at CF, RANGE = 0
     - 168
     - 131
     - 176
     -
   * - events in 20 ms, 30 mVpp at CF, RANGE = 0
     - 56
     - 47
     - 22
     -
   * - events in 2 ms, 60 mVpp at CF, RANGE = 1
     - 58
     - 49
     - 67
     -
   * - events before the tone after a 100 us supply ramp, RANGE = 0 / 1
     - 0 / 0
     - 0 / 0
     - 0 / 0
     -
   * - events in the 5 ms after each RANGE edge, no input, greatest of the mismatch samples
     - 0
     - 0
     - 0
     -
   * - charge per event, 1 nA input, I_LK and I_RF as the bias bank delivers them (neuron configuration)
     - 47.6
     - 56.3
     - 36.6
     - fC
   * - charge per event, 1 nA input, ideal I_LK and I_RF of IREF/10 (neuron bench)
     - 47.4
     - 37.2
     - 36.8
     - fC
   * - refractory time
     - 11.2
     - 10.9
     - 10.9
     - us
   * - membrane leak I_LK, with the power-on hold device off
     - 25.1
     - 21.1
     - 37.9
     - pA
   * - off-state current into the membrane
     - 2.2
     - 1.7
     - 3.9
     - pA
   * - smallest V_DS of the WLR tails and input devices, RANGE = 1
     - 5.09
     - 5.18
     - 4.79
     - U_T
   * - power, RANGE = 1, no input
     - 0.84
     - 0.68
     - 1.09
     - uW
   * - power, RANGE = 0, 30 mVpp at CF
     - 0.121
     - 0.097
     - 0.158
     - uW
   * - rectifier threshold, least to greatest of the mismatch samples
     - 7.31 to 11.11
     - 6.80 to 10.55
     - 10.62 to 14.68
     - mV
   * - rest V1 - V2, least to greatest of the mismatch samples
     - -3.81 to 3.11
     - -3.34 to 3.45
     - -5.43 to 1.71
     - mV
   * - idle events, greatest of the mismatch samples
     - 0
     - 0
     - 0
     -
   * - offset sigma of the section, mismatch samples at tt
     - 1.27
     -
     -
     - mV

.. characteristics table ends

The power row of the specification (at most 2 uW) is judged at tt, and the project's power_tone row (at most 0.2 uW) at every corner. The offset row reads 1.27 mV sigma over 30 mismatch samples at tt, from the offset bench on the section alone (limit 4 mV, stretch goal 2 mV). The first charge per event line comes from the neuron configuration's bench, on the extracted neuron alone, fed I_LK and I_RF at the share of IREF that the bias bench reads from the bias bank at each corner, as the channel feeds them; it is the one to work event rates from. The second charge per event line, the refractory time, the leak and the off-state current come from the neuron bench, on the extracted neuron alone, fed ideal I_LK and I_RF of IREF/10. The rectifier threshold comes from the threshold bench, on the extracted readout and bias bank alone, with V1 - V2 driven at DC and the membrane held at 0.3 V (see Threshold and offset). Every other line holds the extracted channel. The bias bench, which prints the bias bank's currents and its settling after a RANGE change, judges no row, so the run does not start it.

Frequency response
------------------

.. image:: ac_response.png

The plot is drawn by doc/plots.py (``make plots``) from the ac bench's runs at the three corners in the CI run, extracted section.

Threshold and offset
--------------------

The threshold bench drives V1 - V2 at DC into the readout, fed by the bias bank, with the membrane held at its rest level of 0.3 V, and finds the difference at which the current into the membrane equals the leak I_LK. The readout has a pair of its own, whose mirror and degeneration diodes are sized for matching, so the threshold spreads by less than the section's offset. The project's threshold row holds every one of 30 mismatch samples at every corner between 5.48 mV, three times the offset row's sigma, and 19.0 mV. The ceiling comes from scratch runs of the function bench at ss_cold on the extracted section, with extra current into ITH: a 60 mVpp tone at CF gave 24 events in 20 ms at a threshold of 24.5 mV and 16 at 25.5 mV, and 24.5 mV less the same three sigmas is 19.0 mV. The threshold rises with temperature, because it follows U_T through the pair's linear range, while the section's offset does not. The sensitivity row therefore asks for at least 20 events in 20 ms from a 30 mVpp tone at CF at every corner.

.. spread table begins

.. Generated by doc/tables.py (make tables) from the mismatch samples in build/signoff/channel of revision ade5fa9. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Over the mismatch samples
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - threshold, least / greatest / mean / sigma
     - 7.31 / 11.11 / 8.89 / 0.95
     - 6.80 / 10.55 / 8.35 / 0.94
     - 10.62 / 14.68 / 12.27 / 1.00
     - mV
   * - rest V1 - V2, whole channel, least / greatest / mean / sigma
     - -3.81 / 3.11 / -0.22 / 1.57
     - -3.34 / 3.45 / 0.12 / 1.54
     - -5.43 / 1.71 / -1.67 / 1.61
     - mV
   * - rest V1 - V2, section alone, least / greatest / mean / sigma
     - -2.53 / 2.17 / -0.34 / 1.27
     -
     -
     - mV

.. spread table ends

.. image:: spread.png

The histograms are drawn by doc/plots.py from the offset bench's samples at tt and the threshold bench's samples at every corner in the same run. The offset bench holds the extracted section, and the threshold bench the extracted readout and bias bank. The idle bench draws 30 other samples of the whole channel at every corner, and the idle_mismatch row holds each of them silent. The model bench of the same run gives 1.62 mV for the section's offset sigma and 0.92 mV for the threshold's at tt, against the samples' 1.27 and 0.95 mV. A sigma from 30 samples spreads by about 13 %, so the threshold's agree and the offset's samples read low by about two such spreads. The model puts the chance that a sample fires with no input at 2.2e-7.

Event rate
----------

The event rate for a tone at CF rises steeply above about 25 mVpp and is limited above 150 mVpp by the refractory time. The model bench runs the whole channel at tt for each tone level, from its operating point, and measures the rate from event intervals: it counts the events between the first event of the first burst after the settling time and the first event of the last burst, and divides by the time between them. A burst starts only after a gap of over half a period, so the span holds whole periods whether a period holds many events or one event comes every few periods. The low range's runs last 7 to 12 ms from a settling time of 3 ms, at least four periods after it, and the high range's 2 to 2.5 ms from 1 ms, about nine periods, after which the rate pattern is steady. All use Gear integration, because trapezoidal steps fired second events after a reset near the threshold (design notes). A run with too few events for two bursts gives only an upper bound on its rate, and the bench then prints the least error that the bound allows, and fails if the model predicts less than the bound.

Near the threshold the rate locks to whole events a period. In the run named at the top of this page, 30 and 45 mVpp in the low range give 3 and 6 events a period at tt in the model and the transistors alike, so these levels agree to a few thousandths of a percent and test the locking rather than the rate's slope, which 60 to 200 mVpp test. In the high range all three levels lock, to 3, 3 and 4 events a period, so the model_high row tests the locking alone in this revision. It read 0.99 % at 60 mVpp, where the rate did not lock, in a scratch run of the model bench on the channel before the readout and the bias bank were resized.

.. event rate table begins

.. Generated by doc/tables.py (make tables) from the model bench at tt in build/signoff/channel of revision ade5fa9. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Tone at CF, tt
     - Transistors (1/s)
     - Model (1/s)
     - Error (%)
   * - RANGE = 0, 30 mVpp
     - 2950.27
     - 2950.32
     - 0.00169
   * - RANGE = 0, 45 mVpp
     - 5900.69
     - 5900.64
     - 0.000847
   * - RANGE = 0, 60 mVpp
     - 8824.18
     - 8457.74
     - 4.15
   * - RANGE = 0, 100 mVpp
     - 13236.4
     - 12978.8
     - 1.95
   * - RANGE = 0, 150 mVpp
     - 16719.2
     - 16226.8
     - 2.95
   * - RANGE = 0, 200 mVpp
     - 18689.1
     - 18355
     - 1.79
   * - RANGE = 1, 60 mVpp
     - 29537
     - 29537
     - 0
   * - RANGE = 1, 100 mVpp
     - 30818.8
     - 29537
     - 4.16
   * - RANGE = 1, 200 mVpp
     - 39382.7
     - 39382.7
     - 0
   * - worst, RANGE = 0 / 1 (model and model_high rows)
     -
     -
     - 4.15 / 4.16

.. event rate table ends

The model row of the specification holds the worst error of the low range to 10 %, and the project's model_high row that of the high range. The model's rates come from the model itself, fed its parameters from the same run of the model bench, and the transistor rates from the whole extracted channel.

.. image:: event_rate.png

The curves come from doc/records/rate_level.csv (``make record-level``), which the model computed from the parameters that its bench took at each corner, in each range from that range's own block runs. The points are the transistor rates above.

Model
-----

model/channel.py describes the channel block by block, and model/bench.py, the command bench ``model``, takes every parameter from block runs at the same corner through the corner's header and netlist (every block extracted). Nothing is typed in from an earlier run. The section is two poles with Q = 1/(2 - a), with the tanh scales of A1, A2 and A3, the mirror pole that lifts Q in the high range, and the second harmonic and mean shift that a level sweep of the section shows. The readout is its pair's tanh transfer, lagged by one pole for its mirror, less I_TH, into the rectifier node. The node and the clamp's gate are two states joined by the coupling capacitor: the clamp sinks from the node exponentially in its gate voltage, the sense device passes current from the node to the gate while the node stands above its hold level, and the gate's sink, a copy of I_LK, discharges the gate. The membrane current is the EKV diode law of the node voltage, with the mirror's floor. Each step of these two states is backward Euler. The neuron fires when its membrane has integrated the charge per event above I_LK, and then ignores its input for the dead time, which holds both the handshake and the refractory hold.

Every parameter that depends on the range comes from block runs in that range: the bench runs its readout, tone and transconductor decks with RANGE low and high, and the readout's fit windows scale with the ratio of the two ranges' largest membrane currents, which the runs measure.

The model also gives the offset of the section and the spread of the threshold. Each MOSFET of the section and of the readout has its threshold voltage shifted by 1 mV in turn, in a deck that reads the section's rest V1 - V2 and in one that finds the readout's threshold by a DC sweep. Each shift's effect, times that device's threshold sigma from the kit's mismatch law for its area (A_VT over the square root of W L, with the kit's own coefficients read from its model files at run time), is the device's share, and the shares add in quadrature. The two sigmas against the threshold less the rest V1 - V2 give the probability that a mismatch sample fires with no input. Compare the model's sigmas with the samples in Threshold and offset: a sigma over 30 samples spreads by about 13 %, and the samples' own draws, read back from their decks and fed to the same shares, reproduce each sample's threshold within 0.03 mV (model bench, scratch run at tt).

.. model parameters table begins

.. Generated by doc/tables.py (make tables) from the model bench at tt in build/signoff/channel of revision ade5fa9. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Parameter at tt (model bench)
     - Value
     - Taken from
   * - CF and Q, RANGE = 0
     - 983 Hz, 1.232
     - AC response of the section with its readout load
   * - CF and Q, RANGE = 1, and the mirror pole
     - 9846 Hz, 1.339, 150 kHz
     - the same, with a from RANGE = 0
   * - feedback ratio a
     - 1.188
     - Q in RANGE = 0
   * - tanh scale of A1 and A2 / of A3, RANGE = 0
     - 142.4 / 70.8 mV
     - DC transfer of each transconductor alone
   * - the same, RANGE = 1
     - 149.6 / 73.1 mV
     - the same
   * - rest V1 - V2, RANGE = 0 / 1
     - -0.54 / -0.32 mV
     - operating point of the section
   * - readout I_R, tanh scale and offset, RANGE = 0
     - 10.29 nA, 144.5 mV, 0.92 mV
     - DC transfer of the readout into the membrane at 0.3 V
   * - the same, RANGE = 1
     - 111.3 nA, 156.6 mV, 0.51 mV
     - the same
   * - I_TH, RANGE = 0 / 1
     - 0.539 / 5.84 nA
     - current that the bias bank delivers where the mirror carries 1 nA
   * - lag of the pair's output current, RANGE = 0 / 1
     - 13.99 / 1.86 us
     - phase of the pair's output current into a forced rectifier node (AC)
   * - membrane mirror I_S, V_T0, n U_T, RANGE = 0
     - 1.77 nA, 721 mV, 35.2 mV
     - membrane current against a forced rectifier node (DC)
   * - the same, RANGE = 1
     - 4.94 nA, 773 mV, 37.9 mV
     - the same
   * - clamp current at a 0.4 V gate, and its slope
     - 1.42 nA, 35.2 mV/e-fold
     - clamp device current against its gate in the readout's DC transfer
   * - sense hold level and slope
     - 469 mV, 30.5 mV/e-fold
     - device currents in a step of V1 - V2
   * - clamp gate sink and its knee
     - 22.5 pA, 24.0 mV
     - the same step
   * - node, gate and coupling capacitance, RANGE = 0
     - 109.7 / 29.8 / 10.8 fF
     - charge balance of both nodes over the same step, least squares
   * - the same, RANGE = 1
     - 126.0 / 32.0 / 10.8 fF
     - the same
   * - I_LK
     - 25.1 pA
     - whole neuron's sink with the membrane at 0.3 V
   * - charge per event / dead time
     - 36.5 fC / 12.01 us
     - event intervals of neurons fed 0.7 to 9 nA
   * - output noise of V1 - V2
     - 131 uV rms
     - .noise of the section, without KLU
   * - section offset sigma / threshold sigma
     - 1.62 / 0.92 mV
     - device shares from threshold-shifted decks, weighed by the kit's mismatch law
   * - probability that a sample fires with no input
     - 2.2e-07
     - the two sigmas against the threshold less the rest V1 - V2

.. model parameters table ends

The fitted charge per event is below the neuron bench's, which divides the current by the whole event interval, refractory time included.

The model's neuron deck feeds ILK and IRF from ideal sources of iref/10, 1 nA, as the neuron bench does, while the bias bank delivers about 0.97 nA of each at tt (bias bench, scratch run of an earlier revision). The readout deck takes its bias from the bias bank.

Noise
-----

ngspice's devices are silent in transient, so noise is an estimate from .noise. The section's output noise at V1 - V2, integrated from 10 Hz to 100 kHz, sets the rate at which V1 - V2 crosses the threshold, by Rice's formula. One crossing holds far less than the charge per event, so this rate is an upper bound on noise-driven events.

.. list-table::
   :header-rows: 1

   * - Noise estimate (model, ``make record-noise``)
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - output noise of V1 - V2
     - 132
     - 117
     - 154
     - uV rms
   * - threshold less the rest V1 - V2, in noise sigmas
     - 71
     - 73
     - 93
     -
   * - noise-driven events in an hour, upper bound
     - 0
     - 0
     - 0
     -

The noise record lies in doc/records/noise_idle.csv. The mismatch of the threshold and of the section's rest level is far larger than the noise, and the threshold row keeps every sample at least three offset sigmas clear (see Threshold and offset). The record of the event rate across the low band at tt is doc/records/rate_frequency.csv (``make record-frequency``). The three records were made by ``make records`` at revision 1c2054c, whose circuits are those of 82326f8. Their tt parameters come from the model bench of the run of 82326f8, copied into build/records, and the ss_cold and ff_hot parameters from model bench runs of the same circuits. The frequency and noise records name 1c2054c-dirty, because the level record, made first, had rewritten its own file.

Power by block
--------------

The power_blocks bench rebuilds the channel top from its blocks, each on its own supply, and averages each supply's current over 5 ms after 10 ms of settling with no input. Currents that the bias bank sources into other blocks (the tails, I_TH and the neuron's bias currents) count in the bias bank. No row uses this bench, so CI does not run it. The figures come from one ``signoff sim`` run of it at each corner on commit ad519f9, outside CI, with the extracted section and the other blocks as schematics. The figures below come from runs of commit ad519f9, before the range hold, the re-centred bias bank and the readout's own pair, and were not repeated for this revision, so they are out of date.

.. list-table::
   :header-rows: 1

   * - No input, RANGE = 0 / 1
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - bias bank
     - 0.082 / 0.425
     - 0.067 / 0.347
     - 0.105 / 0.544
     - uW
   * - section
     - 0.019 / 0.181
     - 0.015 / 0.146
     - 0.025 / 0.236
     - uW
   * - readout
     - 0.018 / 0.178
     - 0.015 / 0.143
     - 0.024 / 0.233
     - uW
   * - neuron
     - 0.0004 / 0.0004
     - 0.0003 / 0.0003
     - 0.0006 / 0.0006
     - uW
   * - whole channel
     - 0.120 / 0.785
     - 0.097 / 0.635
     - 0.155 / 1.013
     - uW

With a 30 mVpp tone at CF in the low range the whole channel draws 0.121 uW at tt (power bench), so a tone near the threshold costs almost nothing over silence.

Layout
------

The channel is delivered as one macro, drawn by layout/channel.tcl from the four blocks' stream files (``make layout`` writes build/layout/channel.gds and its LEF abstract, build/layout/channel.lef). It measures 388.6 x 225.4 um (0.088 mm2). The readout, the neuron and the bias bank stand in a column on the left, bottom to top, and the section stands on the right. The routes run between them in a channel, metal 2 across and metal 3 along, inside a VSS ring (outer) and a VDD ring (inner) of metal 4. V1 and V2 run from the section's pins straight to the readout's, with 5.6 and 4.9 fF of route each, MEM from the readout's top pin to the neuron's bottom pin with 2.5 fF (the macro's extraction less the blocks', ``make route-loads``), and REQ and ACK straight up from the neuron to the top edge, so none of these runs beside another signal. RANGE runs down the far left from the bias bank to the neuron, behind a VSS shield. The comments beside each route in layout/channel.tcl give its reason.

.. image:: layout_channel.png

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
   * - VDD
     - inner ring, labelled along the top
     - metal 4
   * - VSS
     - outer ring, labelled along the bottom
     - metal 4
   * - IN
     - bottom
     - metal 3
   * - IREF, RANGE
     - left
     - metal 2
   * - REQ, ACK
     - top
     - metal 3

The LEF abstract hides everything but the pins under obstructions. ``signoff run signoff/macro.toml`` checks it, runs DRC and LVS against cells/channel.spice, and simulates the whole extracted macro, routes included, on its one row: the events in 20 ms for a 60 mVpp tone at CF in the low range at every corner, held to the specification's 20. Every row of the channel configuration simulates the four blocks extracted, each from its own layout, with the routes between them as the capacitors of cells/channel.spice. Each of those is the macro's extracted capacitance on its net less what the blocks' own extractions hold (``make route-loads``). The two differ only in the coupling between routes and blocks, which the capacitors to VSS stand in for.

Each block has its own configuration of kind analog with one row on the extracted block alone, beside DRC and LVS:

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Row
   * - sos
     - 205.6 x 149.9
     - cf: CF error of the section, worse range, at most 25 %
   * - readout
     - 118.8 x 89.2
     - threshold_low: threshold in the low range, 5.48 to 19.0 mV, as the channel's threshold row
   * - bias
     - 131.2 x 84.2
     - range_ratio: IT1 in the high range over the low range, 10.33 to 11.41
   * - neuron
     - 37.2 x 28.1
     - charge: charge per event, 30 to 60 fC

The readout's pair is drawn in rows of single fingers in common centroid with dummies at the row ends: the input pair, cascodes and the mirror's upper devices in ABBA order, the degeneration diodes in two crossed rows, and the mirror's 16 x 16 um fingers in two crossed rows. The rectifier diode XD and the membrane mirror XO sit side by side at the block's top right corner, with five of the clamp's ten replica units on each side, and XO's drain joins the OUT pin directly. The rectifier node runs on one short trunk beside the pair's output fingers, where the clamp and its capacitor sit.

The bias bank's unit PMOS mirrors form one array of five rows, with the reference unit XMREF0 at its centre and the units of IT1, IT2, IQ, IR and the neuron's diode pair placed symmetrically about it in the rows above and below, and dummies at the row ends. The NMOS divider is one row of its own with dummies.

The neuron is drawn by function. The membrane's devices form one row over the leak stack, the matched copies of the leak device sit together beside the ILK diode, and each hold node's devices and capacitor form a cluster beside the switch that uses it. Its extraction holds 9.8 fF of wiring on the membrane and 2.6 fF on HOLD, and the membrane capacitor XC1 and the hold capacitor XC3 are smaller than the schematic first had them by about that much. XM11, which copies I_RF onto HOLD, is a tenth wider than its diode, so the refractory time stays near 12 us.

.. image:: layout_readout.png

.. image:: layout_bias.png

.. image:: layout_neuron.png

The pictures are drawn by doc/layout_png.py from the stream files (``make plots``).

The section is drawn by layout/sos.tcl, a Magic script that places the kit's device generators and wires them by hand (``make layout`` writes build/layout/sos.gds). A1 and A2 are drawn alike. Their input pairs, degeneration diodes, cascodes and the short mirror devices are split into halves in ABBA order with dummies at the row ends, and the long mirror devices form a cross-coupled quad. Every finger sits in its own guard ring, which ties the substrate to VSS and the n-well to VDD. C1 and C2 are four 21.7 x 21.7 um MIM units each, interleaved in one common-centroid row (C1 C2 C1 C2 C2 C1 C2 C1) below the transistors. The ports are labelled on metal2 in the schematic's order (VDD VSS IN V1 V2 IT1 IT2 IQ).

.. image:: layout_sos.png

The whole ``signoff run signoff/sos.toml`` of that run finds no DRC error (KLayout and Magic rules), an LVS match of 39 devices and 8 ports, and an area of 30819 um2. Its section bench simulates the extracted section, fed by the drawn bias bank and loaded by the drawn readout, both extracted, as in the channel.

.. list-table::
   :header-rows: 1

   * - Extracted section
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - CF, RANGE = 0 / 1
     - 983 / 9847
     - 859 / 8567
     - 1133 / 11404
     - Hz
   * - CF error, worse range (cf row, at most 25, and cf_margin row, at most 15)
     - 1.66
     - 14.33
     - 14.04
     - %

Each of V1 and V2 carried about 250 fF more on the extracted section than on the schematic with the first, larger units (scratch extraction), most of it the metal4 plate over the MIM bottom plate. The MIM units were sized on the extracted section, so the schematic alone now reads CF about 6 % higher.

Crossed corners
---------------

doc/crossed.py (``make crossed``) runs every bench that a row judges beyond tt at the five crossings of process, supply and temperature that the locked corners leave out, with the reference current set to 10 nA x T / 298.15 K for each temperature. It made one nominal run of each bench, and five mismatch samples for the threshold and range_switch benches, whose rows are judged on samples alone. The runs hold the circuits of commit 82326f8, on the extracted section with the other blocks as schematics. This revision draws every block and changed the readout pair and the neuron's capacitors and hold mirror, and the crossed corners were not run again on it, so the table below is out of date. The function, function_high, sensitivity, power, handshake, idle, range_switch and threshold benches were run again on revision 81a35b6 (with document edits not yet committed, hence the record's dirty flag), after their decks changed, and the runs of the other six benches were kept from revision 1c2054c. The power bench has since dropped a reset before its low-range operating point, which gave the same figures at ss, 1.62 V, 70 C and at tt in scratch runs (design notes). The passive crossings use doc/crossed.toml, which adds two corners with the resistor and capacitor corners swapped. The record is doc/records/crossed.csv.

.. crossed corners table begins

.. Generated by doc/tables.py (make tables) from crossed.csv (crossed corners, written by doc/crossed.py from revision 81a35b6-dirty, one nominal run a bench, or 5 mismatch samples for a bench judged on samples alone (figures _least and _greatest), iref = 10 nA x T / 298.15 K). Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Parameter
     - ss, 1.62 V, 70 C
     - ff, 1.62 V, 0 C
     - ff, 1.98 V, 0 C
     - ss, 1.62 V, 0 C, res and cap low
     - ff, 1.98 V, 70 C, res and cap high
   * - reference current delivered into IREF (nA)
     - 11.52
     - 9.17
     - 9.17
     - 9.17
     - 11.52
   * - CF, RANGE = 0 (Hz)
     - 902
     - 1073
     - 1095
     - 1046
     - 933
   * - CF, RANGE = 1 (Hz)
     - 9072
     - 10704
     - 10922
     - 10423
     - 9434
   * - ratio of the CFs, RANGE = 1 over RANGE = 0
     - 10.06
     - 9.98
     - 9.97
     - 9.96
     - 10.11
   * - Q, RANGE = 0 / 1
     - 1.22 / 1.33
     - 1.30 / 1.46
     - 1.33 / 1.48
     - 1.28 / 1.43
     - 1.25 / 1.37
   * - damping ratio after a 10 mV step, worse range
     - 0.38
     - 0.35
     - 0.34
     - 0.36
     - 0.37
   * - rest V1 - V2, nominal (mV)
     - -0.39
     - -0.37
     - -0.70
     - -0.18
     - -2.01
   * - supply current with no input, RANGE = 0 (nA)
     - 75.6
     - 59.5
     - 60.8
     - 59.0
     - 77.7
   * - THD, 100 mVpp at CF, RANGE = 0 (%)
     - 2.10
     - 3.49
     - 4.21
     - 3.04
     - 2.84
   * - second / third harmonic of the same tone (%)
     - 1.92 / 0.83
     - 3.34 / 1.01
     - 4.10 / 0.97
     - 2.87 / 0.99
     - 2.71 / 0.86
   * - return to rest after a 200 mVpp burst (ms)
     - 1.66
     - 1.44
     - 1.42
     - 1.46
     - 1.63
   * - V1 - V2 peak-to-peak in the last 5 ms after the burst (uV)
     - 0.015
     - 0.010
     - 0.036
     - 0.008
     - 0.016
   * - events in 20 ms, 60 mVpp at CF, RANGE = 0
     - 171
     - 180
     - 169
     - 164
     - 144
   * - events in 20 ms, 30 mVpp at CF, RANGE = 0
     - 50
     - 63
     - 62
     - 59
     - 18
   * - events in 2 ms, 60 mVpp at CF, RANGE = 1
     - 52
     - 63
     - 53
     - 61
     - 55
   * - events before the tone after a 100 us supply ramp, RANGE = 0 / 1
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - events in the 5 ms after each RANGE edge, no input, greatest of the mismatch samples
     - 0 to 0
     - 0 to 0
     - 0 to 0
     - 0 to 0
     - 0 to 0
   * - charge per event, 1 nA input, ideal I_LK and I_RF of IREF/10 (neuron bench) (fC)
     - 43.7
     - 41.8
     - 45.3
     - 44.4
     - 43.2
   * - refractory time (us)
     - 10.9
     - 9.8
     - 12.6
     - 9.6
     - 14.1
   * - membrane leak I_LK, with the power-on hold device off (pA)
     - 26.9
     - 27.1
     - 27.1
     - 21.1
     - 37.9
   * - off-state current into the membrane (pA)
     - 2.1
     - 1.7
     - 3.1
     - 1.7
     - 3.9
   * - smallest V_DS of the WLR tails and input devices, RANGE = 1 (U_T)
     - 4.20
     - 5.55
     - 5.69
     - 5.03
     - 4.75
   * - power, RANGE = 1, no input (uW)
     - 0.87
     - 0.69
     - 0.85
     - 0.68
     - 1.09
   * - power, RANGE = 0, 30 mVpp at CF (uW)
     - 0.124
     - 0.098
     - 0.124
     - 0.097
     - 0.156
   * - rectifier threshold, least to greatest of the mismatch samples (mV)
     - 7.65 to 11.08
     - 7.01 to 9.97
     - 6.89 to 9.83
     - 6.62 to 9.72
     - 10.46 to 13.84

.. crossed corners table ends

Every bench ran at every crossing, and every judged row held at every crossing except two. The sensitivity row reads 18 events at ff, 1.98 V, 70 C with res and cap high, against its 20, because the threshold is highest there. The project's leak row, which is judged at tt alone, reads 37.9 pA at the same crossing, as at the locked ff_hot corner. The smallest margin of another judged row is the headroom at ss, 1.62 V, 70 C, 4.20 U_T, where the readout's pair is the limit. The offset bench and the model bench, whose rows are judged at tt, and the section bench of the drawn section's own configuration were not run at the crossings.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that the sign-off command applies to a copy of the project, and it must turn a passing check into a failing one. The run named at the top of this page applied all five, one of them in two configurations, and each was caught.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Check that must fail
     - Seen in the run
   * - ith_unconnected.patch
     - the readout names its threshold port ITHB while its devices use ITH, so the bias bank's I_TH never reaches the rectifier node
     - threshold of the channel, and threshold_low of the readout
     - channel: threshold of -0.59 to 6.45 mV, 87 of 90 samples outside 5.48 to 19.0 mV; readout: threshold_low of 0.78 to 3.94 mV over the three corners
   * - mirror_sixtyfourth.patch
     - the long mirror devices of the WLR OTAs are drawn at a sixty-fourth of their area, in the layout script and in the schematic together, so LVS still matches
     - offset
     - 6.73 mV sigma against 4 mV
   * - readout_to_in.patch
     - the readout compares V1 with IN instead of V2 in the channel top
     - model
     - model error 46.8 % against 10 %
   * - c2_half.patch
     - the C2 units of the section are drawn at half their area
     - LVS of the section
     - LVS mismatch (a C2 unit of 942 um2 against 1884 um2)
   * - v1_v2_swapped.patch
     - the macro's routes from the section's V1 and V2 into the readout are swapped, while the schematic keeps the right order
     - LVS of the macro
     - LVS mismatch (the readout's devices on V1 and V2 wired differently)

The readout fault leaves every block run that gives the model its parameters unchanged, so only the comparison with the whole channel can see it. C2 at half its area raised CF by about 36 % in scratch runs of the section bench on the patched layout (before the rectifier clamp), so the cf row alone would catch it at tt and ff_hot too.

Open items
----------

signoff/pending is empty: every row of the specification and of the project is met in the run named at the top of this page, and every configuration ends in SIGNOFF PASS. The items below stand outside it, with their reasons.

- The sensitivity row reads 22 events at ff_hot against its 20, a thin margin, because the threshold rises with temperature while the offset does not, and 18 events at the crossing ff, 1.98 V, 70 C with res and cap high (crossed-corner run).
- The cf_margin row reads 14.65 % against its 15 %. The corners spread each band by a factor of about 1.32, so no centring brings the CF error below about 14 %.
- The membrane leak reads 37.9 pA at ff_hot in the run named at the top of this page (neuron bench, extracted neuron), above the project's 30 pA, which is judged at tt alone. The range hold's two pull-downs add 3.1 pA of it.
- Power by block comes from runs of the power_blocks bench outside CI, because no row uses it, and its deck rebuilds the channel top from the blocks by hand.
- The model's neuron deck feeds ILK and IRF from ideal sources of 1 nA, not from the bias bank (see Model).
- A3 is drawn in plain rows, without common centroid. In the bias bank, I_TH, the leak mirror and the refractory mirror are single units, so they cannot stand symmetric about the reference as the other outputs do.
- With the readout's mirror at 1.6 times its area, the extracted readout's threshold spread by sd 1.03 mV where the schematic at the same sizes spread by 0.72 mV, and the reason was not found (design notes). The readout now has larger diodes only.
- The model rows read 4.15 % and 4.16 % in the run named at the top of this page, but their rates lock to whole events a period at several tone levels, and each sizing of the readout tried moved one of them by several points (design notes).
- The crossed corners were not run again with the drawn blocks, and their table above comes from the channel with the section alone drawn.
- The neuron's charge per event reads 56.3 fC at ss_cold on the extracted neuron, against its configuration's 60 fC.
- The macro is not compacted: the section sets its height, and the space below the section and beside the neuron is empty.
- In this revision the three tone levels of the model_high row (60, 100 and 200 mVpp) all lock to whole events a period, so the row tests the model's locking and not the slope of its rate in the high range. A level between the locking steps would test the slope, and none was added.
- CI meets its aim of 30 minutes on an idle 8-core machine. The clean-clone run of ade5fa9 took 1298 s and used 129 minutes of CPU time, and earlier runs of 966ae8d (1398 s), 1f6beca (1278 s), 8fc5481, 3def434 and 55eda65 took 1304 s, 1487 s and 1777 s, so a slower or smaller machine will exceed it. The model bench and its rerun under the readout fault take over half of it (see the design notes on CPU time).
