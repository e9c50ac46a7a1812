Design notes
============

Each note records a design failure met while building the channel, with its cause and the fix now in the design. Figures come from scratch runs of the named block at the named corner, on schematics unless a note names the extracted section.

WLR input devices in triode at ss_cold
--------------------------------------

The first WLR OTA used a plain PMOS mirror of pfet_01v8. At ss_cold in the high range (40 nA) with the input at 1.1 V, the mirror diode sat at 0.58 V and the input devices kept only 27 mV across them, so the transconductance fell by 40 %. With the input at 1.0 V the tail kept 63 mV and passed 30 nA of 40 nA. The cause is the PMOS threshold at 0 C and 1.62 V, which leaves too little room above a stack of two NMOS gate-source drops. The mirror now uses pfet_01v8_lvt and the degeneration diodes use nfet_01v8_lvt. The worst tail and input-device drops at ss_cold are now 4.5 and 4.9 U_T (op bench, scratch run).

Systematic offset from drain-voltage imbalance
----------------------------------------------

With the low-threshold mirror the diode side sat 0.3 to 0.7 V above the output, which holds V2 near 1.05 V. The DC gain of the plain stage was only 118, so the imbalance gave 2.6 mV of systematic offset at tt and 5.9 mV at ff_hot in the high range, enough to fire the neuron with no input. Gate-tied low-threshold cascodes on the input devices and self-cascoded mirrors raise the gain to about 900. In a scratch DC sweep of one OTA with its output held at the input level, the systematic offset is then 0.03 to 0.4 mV, except 1.0 mV at ff_hot in the low range. The section's nominal rest V1 - V2 is -0.52 mV at tt, -0.17 mV at ss_cold and -1.97 mV at ff_hot (idle bench, whole signoff run), in the direction away from firing.

Offset of A2 above its budget
-----------------------------

A mirror of 8 x 16 um devices gave A2 an input offset sigma of 2.31 mV over 30 seeds at tt, against 2 mV. Doubling the mirror area took it to 1.81 mV, while doubling the NMOS area gave only 2.15 mV, so the mirror carried about three quarters of the variance. The mirror devices are now 16 x 16 um. The cost is a slower mirror, whose pole is estimated near 43 kHz in the high range. Q in the high range comes out about 0.1 above the low range's (ac bench), which this pole explains at least in part.

Readout threshold not applied
-----------------------------

The first readout brought ITH in on a pin that reached no device, and the rectifier fired at 0.25 mV instead of about 13 mV. The bias now sources ITH straight into the rectifier node, which is the readout's ITH pin. V_TH is 12.7 mV in the low range and 13.5 mV in the high range at tt (scratch DC sweep of the readout, fed by ideal bias currents).

Q below its budget
------------------

With I_Q at half of I_T, Q was 1.18 at tt and 1.14 at ss_cold in the low range, under the 1.15 to 1.6 that the event budget needs. A3's tail device is now 5 % wider than its diode, which gives Q of 1.26 at tt and 1.22 at ss_cold in the low range and 1.43 at ff_hot in the high range (ac bench, scratch runs with the real bias).

Late-ACK count fooled by sampling
---------------------------------

The neuron bench first counted REQ falls before ACK from the sampled waveform. In a run at tt, REQ fell a few nanoseconds after ACK rose, inside one sample, and the count read 1 for a neuron that held REQ correctly. The bench now compares the interpolated crossing times of REQ falling and ACK rising.

Neuron events slowed the section benches
----------------------------------------

With the whole channel as the device, the THD and burst benches fired the neuron hundreds of times and each run took over two minutes instead of seconds. These benches judge V1 - V2 only, so they now use a section rig that holds the bias bank, the section and its readout load, with the membrane held at its rest level.

Events at power-up
------------------

The function bench ramps the supply from 0 V in 100 us. While V1 and V2 charged toward the input level, A1 slewed ahead of A2 and V1 - V2 stayed above the threshold for about 2 ms, so the first cut fired 76 to 103 times before the channel settled (whole signoff run of 2026-12-20, schematic). The neuron now has a power-on hold. A 100 fF capacitor couples the supply ramp onto a node PON, a copy of the leak device discharges it at about 24 pA, and while PON is high a device holds the membrane low. The hold is sized for about 5 ms at tt (1.3 V on 100 fF at 24 pA); its length was not measured. The function bench then counted no event before the tone at any corner in either range. The hold needs a supply that rises faster than about 0.25 V/ms (100 fF against 24 pA), so a ramp slower than about 7 ms gets a shorter hold or none. The project's powerup rows cover the 100 us ramp.

A second DC solution of the neuron
----------------------------------

With ACK held low, the fired state of the neuron is also a DC solution because the keeper holds it. In the neuron bench the operating point landed in it until the membranes were given an initial condition of 0 V. In the channel the receiver answers REQ, so the fired state is not a DC solution there.

Idle bench blind to mismatch
----------------------------

The first idle bench printed only the event count. All 30 samples at tt read 0, and the sign-off command refused the row, because nothing showed that the mismatch acted. The bench now also prints the mean of V1 - V2 over the counting window (rest_vd_mv), which spreads by 1.3 mV sigma over the samples.

Slow settling after a RANGE change
----------------------------------

The bias bank was meant to settle within about 20 us after RANGE changes. It takes 168 to 196 us to reach 2 % going up and 74 to 90 us going down (bias bench, whole signoff run), with no overshoot. The reference gate node carries 4.2 to 5.8 pF of mirror gates (scratch AC run of the bias bank at tt), and 10 nA cannot slew it faster. The design accepts this because RANGE is a static setting, and the datasheet states the settling time.

Integrating capacitors too large for one MIM device
---------------------------------------------------

The schematic's C1 and C2 were single 45.5 x 45.5 um MIM capacitors, but the kit's MIM generator draws at most 30 x 30 um a device. Each capacitor is now four unit devices, which the layout interleaves with the other capacitor's units in one common-centroid row (C1 C2 C1 C2 C2 C1 C2 C1). Four units have twice the perimeter of one square, so the same total area gave 0.5 % more capacitance (CF 1001 Hz instead of 1006 Hz at tt, section bench, scratch run on schematics).

CF of the extracted section 6 % low
-----------------------------------

With units of 22.75 x 22.75 um, the same area as before, the extracted section read CF 942 Hz and 8647 Hz at tt and 822 Hz and 7533 Hz at ss_cold, a CF error of 24.7 % against the 25 % of the cf row (section bench, scratch runs on the extracted layout). The schematic read about 6 % higher at every corner. Each of V1 and V2 carries about 250 fF more on the layout. About 190 fF of that is the metal4 plate over the metal3 bottom plate, which Magic extracts beside the MIM device and which grows with the MIM area, and the rest is wiring. The units are now 21.8 x 21.8 um, which centres the extracted CF error between ss_cold (18.9 %, high range low) and ff_hot (16.7 %, low range high).

Residue after the burst
-----------------------

The burst bench ends its ten cycles with a second sine source that cancels the first from the burst's end on. Both the tone frequency and that end time reached the sources through alter, which expands each value to six digits, and at tt the cancelling source started about 9 ns before the tenth cycle ended. V1 - V2 then kept a tone at CF through the whole window, 15 uVpp at tt and 44 uVpp at ff_hot (burst bench, scratch runs on schematics). A residue of that size would hide a small sustained oscillation, which the 2 mV settling band cannot see either. The frequency is now a netlist parameter, and the netlist computes the end time from the same value. The peak-to-peak of V1 - V2 over the last 5 ms of the window now reads 6.5 to 26 nVpp at the three corners on the extracted section, and the ringing row holds it to 10 uVpp.

Rows on the extracted section
-----------------------------

Every row that was met on schematics stays met on the extracted section at every corner (whole signoff run of the drawn section, against the last whole run on schematics). CF and Q moved by design, because the MIM units were resized on the extracted section (CF 1006 to 1014 Hz at tt, 877 to 886 Hz at ss_cold, 1163 to 1167 Hz at ff_hot in the low range). Q rose by up to 0.01 and the damping ratio fell by up to 0.01. THD rose by 0.12 points at every corner (3.22 % at tt), and the 60 mVpp tone gave 2 to 3 events fewer (118, 114 and 100). The offset row moved most, from 1.62 to 1.83 mV sigma over 30 samples. The split devices of the layout draw their own mismatch, so the same seeds give other values. Over 100 samples at tt the extracted section reads 1.66 mV and the schematic 1.55 mV (scratch runs of the offset bench), so most of the 30-sample change is sampling. The rest level of V1 - V2 in the idle bench spreads by 1.6 mV sigma instead of 1.3 mV, and no sample fires.

Even-order distortion of the section
------------------------------------

The THD bench reads 3.2 % at tt for a 100 mVpp tone at CF, against 1.5 % in the plan's budget (limit 5 %), and almost all of it is second harmonic: h2 3.06 % and h3 0.93 % on the extracted section. Split by block in scratch runs at tt on the schematic section, the second harmonic is 1.66 points from A1 and 1.46 from A2, against 0.26 from the readout and -0.26 from A3. Driven alone by their in-circuit voltages, A1 and A2 give about four times more second-harmonic current at CF than at a hundredth of CF (45 pA against 11 pA for A1), while their static transfer is symmetric to 0.4 %. The time constants of the mirror node and of the degenerated source nodes follow a branch current that swings by about 40 % over the cycle, so the two half cycles lag by different amounts. A bias change cannot move this, because CF and these time constants both follow the tail current, and the second harmonic stays at 3.2 % with every section current raised by a factor of 1.89. Halving the mirror area brings THD to about 2.3 % at nearly the same Q, but it gives back the offset that the 16 x 16 um mirror was chosen for, so the design keeps it. The THD bench prints h2_pct and h3_pct beside thd_pct.

Crossover current near the threshold
------------------------------------

With a 30 mVpp tone at CF in the low range the readout current nearly balances I_LK, and the membrane crept toward the first inverter's threshold for about 12 ms between events. The plain inverter XM1/XM2 drew 12 nA at 0.45 V and 1.2 uA near 0.72 V, 82 nA on average, which took the channel from 0.118 to 0.265 uW at tt (scratch run with zero-volt sources in the neuron). The first inverter's pull-up is now starved at I_ST, about 0.2 nA mirrored from I_LK's diode, and a diode under a wider XM1 puts the threshold at 0.56 V at tt (0.37 V at ff_hot, 0.69 V at ss_cold). Starving it moved the crossover into the second inverter while REQB crept down. XM26 and XC5 therefore kick the membrane through the threshold as REQB leaves VDD, XM22 shorts the diode once REQ rises, and the refractory hold clears RB, which bypasses the starved pull-up until REQB is back at VDD. The power bench's power_tone_uw reads 0.118, 0.097 and 0.153 uW at tt, ss_cold and ff_hot against 0.394 uW at tt before. The charge per event moved from 48, 51 and 45 fC to 46, 55 and 34 fC, and the refractory time from 10.1 to 12.0 us at tt (neuron bench, schematic).

Rectifier dead zone
-------------------

Below threshold the pair and I_TH pulled the rectifier node to within 50 mV of VDD, while XD conducts 1 nA only 0.73 V below VDD at tt. On every cycle of a tone the node therefore first slewed about 0.68 V (40 fC) before any current reached the membrane, and the event rate near threshold jumped from none to thousands per second: 2 events in 40 ms at 30 mVpp and 49 at 35 mVpp at tt. The fault showed first in the model, whose rates came out up to 15 times the transistors' until the node's slewing was modelled. A clamp now holds the node where XD carries about a tenth of I_LK. A common-gate device on ITH, biased from ten copies of XD that carry a copy of I_LK, drives a stacked NMOS clamp, and 10 fF from ITH to the clamp gate releases the clamp as the node falls and keeps the loop from ringing. The swing to 1 nA is now 247 to 260 mV (15 to 18 fC) over the corners, the clamp takes at most 0.83 % of XD's current while XD carries 0.1 nA, and a 30 mVpp tone at CF gives 41 events in 40 ms at tt instead of 2 (scratch runs on schematics). The clamp level follows I_LK rather than I_R, because XD's rest current reaches the membrane and I_LK does not step with RANGE. The readout gains the ILK pin for it.

Model agreement near the threshold
----------------------------------

The model row compares event rates for tones at CF from 30 to 200 mVpp at tt (model bench, whole channel with the extracted section). Five attempts are recorded here.

1. With the readout as its static transfer, a tanh less I_TH, the model gave 1212 events/s at 30 mVpp against 78/s on the transistors, and 6 to 30 % too many at the other levels. The rectifier node had to slew before it conducted, which the static transfer leaves out (design note on the rectifier dead zone).
2. With the node's slewing on a capacitance measured from a step, the error fell to 2 to 7 % from 45 to 200 mVpp, but stayed at 15 % at 30 mVpp (84.5 against 73.5 events/s), and rose to 30 % once the neuron's first inverter was starved. The mean membrane current at 30 mVpp sat within a few pA of the leak, so the rate hung on picoamperes.
3. With the node's soft rest level, the whole neuron's sink as the leak and the section's second harmonic from a level sweep, a model fed the transistors' own V1 - V2 still gave 338 against 182 events/s at 30 mVpp. A change of 2 pA in the leak moved the predicted rate by a factor of 1.7, so no model could hold 10 % there. The circuit was mended instead: the rectifier clamp brought the transistors' rate at 30 mVpp to 1254 events/s.
4. With the clamp's hold current fitted from the readout's DC sweep, the model first read 8.96 % at worst, but its readout fit had left I_TH free and settled on 0.81 nA. Taken as the bias bank delivers it (0.89 nA), I_TH gave 19.0 % at 30 mVpp (1016 against 1254 events/s) and at most 9 % from 45 to 200 mVpp.
5. Three faults were found in attempt 4, one in the transistor reference and two in the model. First, most of the transistors' second events near the threshold came from trapezoidal ringing (design note on second events from trapezoidal ringing): with Gear integration the channel gives exactly one event a period at 30 mVpp (1015.8/s) and four at 45 mVpp (4064/s instead of 4666/s), while 60 to 200 mVpp move up by 0.2 to 6 %. Second, the model's readout was wrong in three places, each seen by comparing the model with device currents in the channel: the exponential mirror law read 15 % high at 0.2 nA, so the mirror is now the EKV diode law fitted over a forced-node sweep; the clamp's gate is a state of its own, with the clamp, sense and sink laws and the node, gate and coupling capacitances all fitted from device currents in a step of the readout alone; and the pair's output lags by about 6 us through its mirror pole, taken from an AC run of the pair into a forced node. At 30 mVpp the section model's V1 - V2 peaks at +17.5 and -19.0 mV against the transistors' +17.4 and -19.0 mV, and the new readout turns it into 55.8 pA of mean membrane current, against 56.7 pA from the channel's node voltage through the same mirror law (scratch runs at tt, extracted section, other blocks as schematics). Third, the model's neuron deck lacked the channel's 5 fF wire load on the membrane, which raises the charge per event from 31 to 35 fC. In a scratch run of the model bench's decks against Gear channel runs, the error is 0.0 % from 30 to 60 mVpp and at most 4.2 % (100 mVpp) above, and the CI run of ceac001 reads the same, 4.18 % at worst, so the model row is met.

Second events from trapezoidal ringing
--------------------------------------

With a 30 mVpp tone at CF, the channel's transient runs gave 1.23 events a period at tt, in pairs 18 to 73 us apart, far sooner than the 0.3 nA membrane current can recharge 31 fC. In a 20 ms scratch run of the model bench's channel deck at tt (extracted section, other blocks as schematics), with ngspice's default trapezoidal integration at the deck's 5 us step, REQB stood at 2.14 V after one reset, above the 1.8 V supply, and alternated between 2.14 and 1.72 V on successive points, while the membrane jumped from -0.09 to 0.49 V within one step and fired again 100 us after the first event. The jump is trapezoidal ringing, not the circuit. A 1 us step still gave two pairs in 20 ms. With Gear integration the same run gives one event in every period, REQB stays within the supply, and the run is no slower. Every bench that runs the neuron now sets Gear integration: function, function_high, idle, power, power_blocks, neuron and the model bench's decks. In the CI run of ceac001 the 60 mVpp tone at CF gives 137, 108 and 160 events in 20 ms at tt, ss_cold and ff_hot, against 142, 118 and 157 with trapezoidal steps. The section benches, which run no neuron, keep the default.

Handshake held at mid-supply by the operating point
---------------------------------------------------

The handshake loop of the neuron and the receiver also has a DC solution with REQ near 0.9 V and ACK near 0.6 V. The idle and power benches start their transients from the operating point, and at ff_hot the solver landed in that solution in a clean-clone CI run of 31e5d54 for the idle bench's nominal run and most of its mismatch samples, and for the power bench, while the same decks run again outside CI found the reset state. With trapezoidal integration the loop left that state during the run (the power bench read 1.01 uW at ff_hot from the same operating point in the CI run of c9179b6). With Gear integration the power bench stayed there and drew 15 uA at ff_hot (28.9 uW with the 30 mVpp tone), and REQ stood at 0.89 V for the whole 30 ms of the idle bench's nominal run at ff_hot. The idle rows read no events all the same, because REQ never crossed half the supply, so they passed on a stuck channel. Every bench that starts the whole channel from its operating point now holds REQ and ACK low in it (.ic), which is the state that the power-on hold leaves, and REQ and ACK then read 0 V in the operating point of every idle run at ff_hot (scratch run of the idle bench, extracted section, other blocks as schematics).

Offset fault caught by a thin margin
------------------------------------

The planted fault that draws the long mirror devices XP1 and XP2 of A1 and A2 at a sixteenth of their area read 4.60 mV against the offset row's 4 mV, while a sigma over 30 samples spreads by about 13 %. The fault now draws them at a sixty-fourth of their area. Drawn as 2 x 2 um, the halves were 1 um wide, and the layout script's source and drain tracks, which it spreads over the diffusion, fell onto one height, so X1 and X2 were shorted and LVS failed. An offset run on that broken extraction read 4.43 mV, which looked like a catch. The fault therefore draws 3.2 x 1.25 um, which LVS matches, and the offset row reads 5.82 mV over 30 samples at tt on the extracted section (scratch run). By the area law the plan expected about 9 mV. The two fault runs disagree on the mirror's share of the offset variance (about a third from the sixteenth, a seventh from the sixty-fourth at another W/L), so the comment in the OTA keeps only the measured figures. With the short upper devices XP1B and XP2B at a sixteenth of their area as well, the schematic read 5.58 mV, and with them alone 1.68 mV (scratch runs), so the long devices carry the mirror's mismatch.

High band of the model scaled from the low range
------------------------------------------------

The model's high range took the low range's readout and scaled I_R, I_TH and the pair's lag by the ratio of the section's time constants, 9.08 at tt. The mirror, clamp and node laws stayed as fitted in the low range, although the clamp sinks 8.6 nA at rest in the high range, outside the 20 pA to 5 nA over which its law was fitted, and nothing compared the high band with the transistors. Run in the high range, the model bench's readout deck gives I_R 101.8 nA against the scaled 94.4 nA, I_TH 8.96 nA against 8.06 nA, a pair lag of 0.88 us against 0.65 us, a mirror V_T0 of 773 mV against 721 mV and a node capacitance of 75 fF against 66 fF. With the scaled parameters the model gave 23261 events/s for a 60 mVpp tone at CF in the high range, 8.3 % above the whole channel's 21480 events/s (model bench at tt, extracted section, other blocks as schematics, scratch run).

The model bench now runs its readout, tone and transconductor decks in the high range too, and takes every parameter that depends on the range from those runs. The readout's current windows and the band of its pair lag grow by the ratio of the two ranges' largest membrane currents, 9.52 at tt. The section deck adds the rest offset and the output noise in the high range. Three runs of the whole channel in the high range, at 60, 100 and 200 mVpp at CF with a 0.5 us step, are compared with the model over the time after 1 ms, and the model_high row holds the worst error to 10 %. It reads 0.99 % at tt, at 60 mVpp (21692 against 21480 events/s). At 100 and 200 mVpp the model and the transistors both lock to 3 and 4 events a period. The model's high-band curves in the records now come from these parameters.

Rate taken from a burst cut by the settling time
------------------------------------------------

The rate from event intervals took the first event after the settling time as the start of a burst. When that time fell inside a burst, the span began at a later event of it and the count lost that burst's first events. In a 4 ms scratch run of the whole channel in the high range at 100 mVpp (three events a period at tt), the rate read 27498 events/s with the cut at 1 ms and 27913 events/s with the cut at 0.5 ms. Only an event that follows a gap of over half a period now starts a burst, in the transistors' rates and the model's alike. The same cut now gives 27913 events/s at 1 and 2.5 ms. In the low range at tt the transistors' rates moved by up to 0.4 % (15634 against 15578 events/s at 150 mVpp, 17700 against 17775 events/s at 200 mVpp, against the CI run of ceac001), and the model row reads 4.17 % (model bench, tt, scratch run).

Threshold shares misjudged at the operating point
-------------------------------------------------

The model's threshold sigma adds up each device's share, its threshold sensitivity times its threshold sigma. The first cut took each sensitivity from the excess membrane current in one operating point at the threshold, divided by the slope of that current. The matched halves of the readout pair then came out unequal (XP1 -1.35 against XP2 +0.35 V/V, XD1 -1.37 against XD2 +0.35 V/V), and the sigma read 1.27 mV. Threshold searches by DC sweep with one device shifted by 2 mV gave equal halves (XP1 -1.19, XP2 +1.20, XD1 -1.19, XD2 +1.20 V/V, scratch runs at tt on schematics). The threshold deck now finds the threshold of every shifted device by its own DC sweep 2 mV either side of the unshifted one, as the threshold bench finds it.

Offset and threshold sigma of the model
---------------------------------------

The model bench takes the section's offset sigma and the threshold's sigma from the device shares. Each MOSFET below the deck's instances, read from the netlists that the deck includes, is shifted by 1 mV in turn (the extracted section's fingers and the bias bank's units each on their own), and its share is that sensitivity times its threshold sigma from the kit's matching law, A_VT over the square root of W L, with the matching constants of the kit's model files. At tt the offset sigma reads 1.62 mV, against the offset row's 1.83 mV over 30 samples of the extracted section, and the threshold sigma reads 1.51 mV, against 2.01 mV over the threshold bench's 30 samples on schematics. The mirror devices of A2 carry two thirds of the offset's variance, and the readout pair's mirror and degeneration diodes carry 87 % of the threshold's.

The threshold's gap is the sampling of 30 draws. With each sample's own threshold shifts, read back from that sample's deck, the shares give every sample's threshold within 0.03 mV (correlation 0.99999), and the 30 values spread by 2.01 mV, as the bench found. The draws of the readout pair's main devices spread 4 to 16 % wider than the kit's sigma, and their chance correlations (XP1 with XP2 -0.22, XD1 with XD2 -0.26) add a third of the samples' variance. The two sigmas imply an idle-event probability of 4.1e-10 a sample at tt, a margin of 6.1 combined sigmas between the rest V1 - V2 and the threshold.

Events on a RANGE change
------------------------

With no input and the channel started from its operating point, a RANGE change fired the neuron. After RANGE rose, V1 - V2 peaked at +17.1 mV about 100 us after the edge at tt and at +20.5 mV at ff_hot, above the threshold, and the neuron fired once at both corners. At ss_cold the peak of +14.9 mV lifted the membrane to 0.46 V without an event (range-switch bench, scratch runs on the extracted section, other blocks as schematics). After RANGE fell, V1 - V2 swung to -24 mV and rang back to +5.3 mV about 0.8 ms after the edge. Over 30 mismatch samples that ring-back reached +8.6 mV at ff_hot, close to the lowest sample thresholds of about 9 mV.

The bias outputs do not settle at different rates. IT1, IT2, IQ and IR follow the reference gate together, 10 to 90 % in 13 to 107 us after a rise and in 2 to 37 us after a fall at tt, and I_TH comes from the same gate. The rectifier's clamp gate settles last (90 % at 147 us after a rise and 551 us after a fall), but it only sets the rest level of the rectifier node. The cause is the section itself. While the amplifiers' internal nodes recharge to the new current, both outputs move together, down by up to 26 mV after a rise and up by up to 38 mV after a fall, and V2 follows V1 through the second integrator some tens of microseconds later. The difference is the +17 mV pulse after a rise and the -24 mV swing after a fall, which the section then rings out.

The neuron now has a range hold, fed by the RANGE pin. Each RANGE edge couples onto a hold node (20 fF from RANGE for a rise, 60 fF from an inverted RANGE for a fall), a copy of the leak diode discharges it at about 0.1 nA or 0.05 nA, and while it is high a device holds the membrane low, as the power-on hold does. Both holds let go while REQ is high, so that an edge during a pending event cannot drop REQ before ACK. The hold nodes fall below 0.4 V 0.27 to 0.52 ms after a rise and 0.95 to 1.66 ms after a fall over the corners. With a 300 mVpp tone at 3.16 kHz, which passes events in both ranges, the first event after a rise came 0.27, 0.55 and 0.55 ms after the edge at ff_hot, tt and ss_cold, and the first event after a fall 1.09, 1.42 and 1.76 ms after it (scratch runs). These times include up to one tone period of 0.32 ms. The range-switch bench now counts no event in the 5 ms after either edge at any corner on 30 mismatch samples, and the range_switch row holds it there. The two hold devices on the membrane add 0.7 pA to the leak at tt (25.1 pA) and 3.1 pA at ff_hot (37.9 pA), and about 1 fC to the charge per event (neuron bench, scratch runs against the same bench on the previous neuron). The 60 mVpp tone at CF gives 137, 103 and 160 events in 20 ms at tt, ss_cold and ff_hot against 137, 108 and 160 before, and 102 events in 5 ms in the high range at tt against 104 (function benches, scratch runs). The model row reads 7.17 % at tt against 4.18 % in the CI run of ceac001, all of it at 60 mVpp, where the transistors now give seven events a period (7110 events/s) and the model 6601 events/s (model bench, scratch run). Its other levels agree within 0.8 %.

Mid-supply state of the handshake
---------------------------------

The handshake loop's DC solution with REQ and ACK near mid-supply exists at every corner. With REQ forced and swept, the rest of the loop sinks no current from it at 0.80 V at tt, 0.70 V at ss_cold and 0.89 V at ff_hot, where the receiver's buffers switch with ACK part way up (scratch DC sweeps of the whole channel). At ff_hot a nodeset lands the operating point in it (REQ 0.890 V, ACK 0.605 V, MEM 0.159 V), while at tt and ss_cold the solver finds the reset state.

The state cannot hold in silicon. From it at ff_hot, with trapezoidal integration at 2 ns steps and no kick, REQ and ACK left within 35 ns and settled at 0 V. With Gear integration, at 2 ns steps and at 5 us steps, the state held until a 5 mV kick on REQ at 5 us and left within 2 ns of it. The balance is unstable, and it stood for 30 ms in the idle bench only because nothing in that run disturbed it, while Gear's long steps damp a fast growing mode as they would a decaying one. The REQ driver therefore needs no hysteresis, and none was added. The handshake bench first started from that state through a nodeset, which lands there only at ff_hot, so its row was judged at ff_hot alone (0.036 us). It now starts 21 runs with REQ held in the operating point at 0.25 to 0.75 VDD in steps of 0.025 VDD (`.ic` without uic, released at the first step), so that the rest of the loop settles about REQ and one start lies within 23 mV of the balance at any corner. Each run kicks REQ by 5 mV at 1 us and measures the time that REQ or ACK spends between 0.2 and 0.8 VDD in 2 us. The longest of the 21 reads 1.6 ns at tt (start 0.72 V), 7.4 ns at ss_cold (start 0.689 V, next to the 0.70 V balance) and 1.1 ns at ff_hot (scratch runs, extracted section, other blocks as schematics), and a scratch copy whose REQ was held at 0.9 V through 2 kOhm read the whole 2 us, and the handshake row holds it below 1.5 us at every corner, which a state that held would exceed. The event count of every bench now fails when REQ or ACK stays between 0.2 and 0.8 VDD for over 2 us inside its window, so a hung handshake can never read as silence. In the function bench at tt the longest such span of REQ is 15 ns, at an edge (scratch run).

High band below centre
----------------------

The extracted section read CF 1016, 887 and 1169 Hz in the low range and 9304, 8104 and 10755 Hz in the high range at tt, ss_cold and ff_hot (CI run of ceac001), so the high band's CF error reached 19 % at ss_cold and the low band's 16.9 % at ff_hot. The bias bank stepped the tail currents by 9.88, and the mirror pole of A1 and A2 lowered the high band further, to a CF ratio of 9.16. CF follows the tail current with an exponent of 0.97 in the low range and 0.95 in the high range (ac bench at tt with IREF raised by 10 %, scratch run on the extracted section). The reference bank now has eleven units in the low range and one in the high range, and its units (and those of the neuron's copy bank) are longer than the outputs' 6 um, which raises every output by the ratio of the lengths. With 6.35 um units, CF read 982, 856 and 1133 Hz in the low range and 9868, 8575 and 11441 Hz in the high range, a CF error of 1.8, 14.4 and 14.4 % and a CF ratio of 10.05 at tt (ac and section benches, scratch runs on the extracted section). The wider cascodes of the note on headroom lowered CF again, and the units are now 6.55 um long. The corners spread each band by a factor of 1.32 to 1.33, so no centring can bring the CF error below about 14 %. The range_step row now judges the ratio of the two CFs, and the bias bench prints the current step (current_step, about 10.9) without a row.

Threshold ceiling from a search at ss_cold
------------------------------------------

The threshold row's ceiling of 19.0 mV came from runs made before the rectifier clamp and the starved first inverter. The search was redone at ss_cold on the section with the re-centred bias (scratch runs of the function and threshold decks on the extracted section, other blocks as schematics, readout as it stood before the resizing below). A current source from VDD into ITH lifted the threshold, and the same current was applied in both decks.

.. list-table::
   :header-rows: 1

   * - Extra current into ITH (nA)
     - Threshold (mV)
     - Events in 20 ms, 60 mVpp at CF
   * - 0
     - 12.0
     - 104
   * - 0.75
     - 23.6
     - 32
   * - 0.80
     - 24.3
     - 32
   * - 0.85
     - 25.1
     - 24
   * - 0.875
     - 25.5
     - 22
   * - 0.90
     - 25.9
     - 18
   * - 0.95
     - 26.7
     - 16
   * - 1.0
     - 27.5
     - 16

The tone fell below 20 events between 25.5 and 25.9 mV. The search was repeated on the final revision, with the readout's own pair and the lower I_TH of the next note, where the same tone gives 131 events at the nominal threshold of 8.1 mV, 32 events at 23.0 mV (1.0 nA), 24 events at 24.5 mV (1.1 nA) and 16 events at 25.5 mV (1.165 nA). The last threshold that still gives 20 events is 24.5 mV, and less three sigma of the section's offset (3 x 1.83 mV) the ceiling is 24.5 - 5.5 = 19.0 mV, the value that the threshold row already held. The row keeps 19.0 mV with its comment naming this search. The 1.0 nA run first failed in the events measure, because wrdata's six-digit times repeated near an event, so the scratch decks wrote 15 digits (set numdgt=15), as the sensitivity bench now does.

Wide threshold spread
---------------------

The threshold read 8.28 to 18.97 mV over 30 samples a corner (CI run of ceac001), with the largest sample 1.76 to 1.94 times the smallest. The readout's pair was an instance of the WLR OTA, so it had the section's sizes, which were chosen for area and gain rather than for this pair's offset. Scratch runs of the threshold bench at tt (30 samples, schematic) with one group of devices at twice its area gave a sigma of 1.44 mV as drawn, 1.41 mV with the input pair doubled, 1.21 mV with the mirror doubled, 1.31 mV with the degeneration diodes doubled and 1.44 mV with XD and XO at four times their area. The mirror carried about 60 % of the variance and the diodes about a third. A mirror of 64 x 16 um with the diodes doubled gave only 1.16 mV, because the self-cascode's upper device, now the wider of the two in W/L, took a larger share. With the upper devices at 32 x 4 um the sigma is 0.90 mV at tt. The readout now holds its own pair, readout_pair, with these sizes. Its input devices and cascodes keep the sizes that the WLR OTA had, so its load on V1 and V2 is unchanged.

The smaller spread let I_TH come down. XMITH is now 5.2 x 10 um, and the threshold reads 7.10 to 10.30 mV at tt, 6.55 to 9.73 mV at ss_cold and 10.54 to 13.92 mV at ff_hot (threshold bench, 30 samples a corner, schematic), so the largest sample is 1.45, 1.49 and 1.32 times the smallest.

Weak tones lost at ff_hot
-------------------------

A 30 mVpp tone at CF in the low range gave 19, 17 and 0 events in 20 ms at tt, ss_cold and ff_hot. The threshold follows U_T through the pair's linear range, so it rose from about 12 mV at ss_cold to about 15 mV at ff_hot, while the section's offset, which it must clear, does not rise. The sensitivity bench now runs this tone, and the sensitivity row asks for at least 20 events at every corner. Two attempts are recorded (sensitivity bench, scratch runs on the extracted section, other blocks as schematics).

1. With the resized readout and XMITH at 7.7 x 10 um the tone gave 37 events at tt and none at ff_hot, where the threshold stood near 14.7 mV.
2. With XMITH at 5.2 x 10 um it gives 56, 47 and 22 events at tt, ss_cold and ff_hot. The smallest threshold sample is then 6.55 mV at ss_cold, above the 5.48 mV floor. The power bench's power_tone_uw reads 0.119, 0.096 and 0.155 uW, against 0.2 uW.

The margin at ff_hot is small (22 against 20), because the threshold still rises with temperature.

Printed lines split by ngspice's notes
--------------------------------------

The model bench wrote ngspice's stdout and stderr into one log. In the offset deck at ss_cold, ngspice's note on gmin stepping, written to stderr, landed in the middle of a printed line ("shift 25 = -0.00Note: Starting dynamic gmin stepping"), and the bench stopped on a number that it could not read (model bench at ss_cold, scratch run). The same deck had parsed at tt by chance. Each deck's stderr now goes to a file of its own beside its log, and the bench searches both for errors.

Headroom at the crossed corner
------------------------------

At 1.62 V and 70 C on the ss models, with IREF at its PTAT value of 11.5 nA, the op bench read 4.03 U_T against the headroom row's 4 U_T, and 4.04 U_T once the bias rose for the CF centring (scratch runs on the extracted section). The tails kept 8.5 U_T, and the limit was the drain-source voltage of the input devices, which is the difference between the gate-source voltages of the input device and its gate-tied cascode. The cascodes of A1 and A2 are now 64 um wide instead of 32 um, which lowers their gate-source voltage, and A1 and A2 then keep 4.78 U_T there. The readout's pair, at 4.20 U_T, is now the limit. The op bench reads 4.99, 5.03 and 4.75 U_T at tt, ss_cold and ff_hot and 4.20 U_T at the crossed corner.

The wider cascodes load V1 and V2 with their gates, and CF fell by 1.6 to 1.8 %. The reference units went from 6.35 to 6.47 um to centre the bands again. CF now reads 985, 860 and 1137 Hz in the low range and 9888, 8594 and 11463 Hz in the high range at tt, ss_cold and ff_hot, a CF error of at most 14.6 % and a CF ratio of 10.00 to 10.09. Q reads 1.27, 1.23 and 1.31 in the low range and 1.39, 1.34 and 1.47 in the high range, and the step bench's damping ratio 0.36, 0.38 and 0.35 (ac and step benches, scratch runs on the extracted section). The drawn section grows from 27551 to 30840 um2.

Operating point lost with wider readout cascodes
------------------------------------------------

The readout's cascodes were first widened as well, which lifted its pair to 4.95 U_T at the crossed corner. The whole channel's operating point then failed at tt under the sign-off command's ngspice settings: gmin and source stepping both failed, and the fallback transient operating point held V1 at 0.32 V, so the function and sensitivity benches read CF at 414 Hz and ran their tones there. With the readout's cascodes back at 32 um, or with REQ and ACK given as a nodeset, source stepping finds the right point (scratch runs of the function deck's operating point at tt). Source stepping is needed at every corner, also on the revision before these changes, so the readout keeps its 32 um cascodes and the sensitivity bench gives REQ and ACK as a nodeset.

Findings of the crossed corners
-------------------------------

The crossed-corner record of this revision (``make crossed``, circuits of commit 82326f8, extracted section, other blocks as schematics) shows two faults that the locked corners do not. At ss, 1.62 V, 70 C the power bench's second operating point, taken in the low range after its high-range transient, failed gmin and source stepping, and ngspice fell back to a transient operating point whose AC sweep found no CF, so the run failed. The cause was not found, and the same failure of the whole channel's operating point had held V1 at 0.32 V in a scratch run with wider readout cascodes. At ff, 1.98 V, 70 C with res and cap high, the 30 mVpp tone gave 18 events in 20 ms against the sensitivity row's 20, because the threshold is highest there (10.5 to 13.8 mV over five samples). The first is mended in the note below, and the second is not.

Low-range operating point lost at ss, 1.62 V, 70 C
--------------------------------------------------

The power bench's low-range operating point failed at ss, 1.62 V, 70 C even when the deck was reset and the point solved afresh, so the cause was not the high range's solution that it started from. The bench held REQ and ACK low with `.ic`, which reaches only a transient's operating point, while the AC sweep's point had no such guide. A nodeset of REQ and ACK at 0 V, as in the sensitivity bench, lets dynamic gmin stepping converge, and the run reads 0.873 uW and 0.124 uW at that crossing with a CF of 902 Hz (scratch runs on the extracted section, other blocks as schematics, the same with and without the reset, which was therefore taken out again). The power, function and function_high benches now carry that nodeset, and the benches that take a CF from an AC sweep stop with an error when V1 rests more than 0.1 V from the input level, which a fallback operating point need not respect.

CPU time of the sign-off run
----------------------------

The clean-clone CI run of 82326f8 used 298 CPU-minutes while other work shared the machine. Runs of single benches at tt on an otherwise idle machine (scratch runs with `signoff sim`) took 3125 s for the model bench, whose nine whole-channel runs took 2046 s of the 2390 s of its decks, 492 s for the function bench, 376 s for function_high, 16.6 s a run for idle, 18 s a run for range_switch and 11 s a run for threshold. The model bench runs again under the readout fault, and the threshold bench under the ITH fault.

A whole-channel run spends about 2 s of CPU on each event, about 1900 Newton iterations at 13 to 17 a time point, against under 0.5 s for each millisecond of a run at rest. Trapezoidal integration, Gear of order 1 or 3, a smaller step limit, and looser reltol, trtol, vntol or gmin each left the iterations within 10 % (scratch runs of 12 ms of the function deck). Each point of the threshold bench's DC sweep falls back to gmin stepping under the kit's compatibility mode, and 112 points took 11 s. So the runs were shortened where no row or figure needs the length, each checked against the longer run at tt (scratch runs, extracted section, other blocks as schematics):

- The idle bench counts its 20 ms from 1 ms instead of 10 ms, because it starts from the operating point, which is the rest. A run takes 9.5 s, with the same rest level and supply current to the printed digit on five samples.
- The range_switch bench steps at most 5 us instead of 2 us. A run takes 11 s, and the peaks of V1 - V2 after the edges moved by at most 0.23 mV on 30 samples.
- The threshold bench sweeps by 2 mV and then by 0.1 mV within 1.5 mV of the crossing. A run takes 6 s, and the 30 samples lie within 1.4 uV of the finer sweep.
- The function_high bench counts its high-range tone over 2 ms instead of 5 ms, because no row judges that count. The run takes 161 s.
- The model bench runs its 100, 150 and 200 mVpp tones for 4 periods after settling instead of 6, and the high band for 10 to 15 periods instead of 20 to 30. The bench takes 2574 s, and the model row reads 2.947 % against 2.942 %, model_high 0.0012 %.

Route loads refused by LVS
--------------------------

The channel top carried its estimated wire loads as ideal capacitors, and the macro's LVS refuses a schematic that holds ideal elements (scratch run of the section with one such capacitor added). The top now has three cells in cells/channel.spice. channel_blocks holds the four blocks with their inner nets brought out, channel wraps it with nothing else and is what LVS matches against the drawn macro, and channel_routed adds the route loads for the benches. Each load is the macro's extracted capacitance on that net less what the four blocks' own extractions hold (``make route-loads``, layout/route_loads.py).

Readout wiring on the membrane and the rectifier node
-----------------------------------------------------

The first drawing of the readout ran its output and rectifier nodes over the whole block. Its extraction held 22.5 fF of wiring on OUT, which is the membrane in the channel, and 78.3 fF on ITH, the rectifier node. With it and the drawn bias bank extracted and the neuron still a schematic, a 60 mVpp tone gave 124 events at tt instead of 163, and the 30 mVpp tone of the sensitivity row 20 at ff_hot instead of 22 (scratch runs). The model row read 50.0 % and model_high 21.6 %, because the model's neuron deck does not see the readout's wiring on the membrane. The readout is now drawn with XO at the block's top right corner, its drain joined straight to the OUT pin, and the rectifier and clamp devices on one short ITH trunk beside the pair's output fingers. OUT holds 0.83 fF and ITH 24.8 fF, and the same scratch runs read 162 events, 22 events, and 2.94 % and 0.005 % for the model rows.

Device probes of extracted blocks
---------------------------------

The model's readout deck read the clamp, sense, sink, diode, pair and threshold-source currents from named devices. The extracted readout and bias bank have their devices renumbered and split into fingers, so the model bench now finds each device by the nets at its terminals in the netlists that the deck includes, and sums its fingers. Magic names the channel ends of most extracted devices the other way round. ngspice reports a device's id with the same sign whichever end is named the drain (the readout deck on the schematic and on the extracted readout, scratch runs at tt, gave the same signs), so the sum needs no sign per device.

Neuron wiring on the membrane and hold nodes
--------------------------------------------

The first drawing of the neuron placed its devices in rows by type and ran every net along horizontal channels to a column of metal-4 risers. Its extraction held about 35 fF of wiring on the membrane and 25 to 38 fF on each hold node, against 4.8 fF for HOLD's own capacitor, and the charge per event read 112.6 / 74.5 / 116.0 fC at tt / ss_cold / ff_hot on the extracted neuron alone, against 46.7 / 57.2 / 34.3 fC on the schematic (neuron_charge bench). Each fF on HOLD lengthens the refractory hold, which the charge figure includes, and each fF on the membrane adds to the charge directly. The neuron is now drawn by function, with each hold node's devices and capacitor in one cluster and the membrane's devices in one row, in 1043 um2 instead of 5287 um2. The membrane then holds 9.8 fF of wiring and HOLD 2.6 fF, and the layout alone read 61.0 / 73.2 / 46.2 fC. The rest is the kit's own cells: a MIM cell carries about 0.1 fF/um2 between its plates and its bottom plate's capacitance to the substrate, and a long PMOS gate about 2 fF over its own n-well. The membrane capacitor XC1 is therefore 9.2 fF instead of 20 fF and the hold capacitor XC3 2.6 fF instead of 4.8 fF, each smaller by about its node's extracted wiring, and the extracted neuron reads 48.9 / 57.8 / 37.8 fC. The schematic alone now reads 35.9 / 42.8 / 27.4 fC and a refractory time of 9.3 us at tt, because it no longer carries the wiring that it was trimmed for (neuron bench, scratch runs).

Refractory time of the drawn neuron
-----------------------------------

With every block drawn, the model row read 11.2 % and model_high 16.7 % at tt (CI run on a clean clone of 45306cd). The transistors still gave three events a period at 30 mVpp and four a period at 200 mVpp in the high range, but the model's dead time, fitted from the neuron deck, had grown from 12.3 to 13.2 us, and the model lost one of those events. The drawn HOLD carries about 0.4 fF more than the smaller XC3 gave back, so the hold lasted longer, and the model's bursts near a whole number of events a period turn on less than 1 us of dead time (the model alone gives three events a period at 30 mVpp up to 12.8 us and 2.66 at 13.2 us). XM11, which copies I_RF onto HOLD, is now a tenth wider than its diode XM10, and the fitted dead time is 12.0 us. The model rows then read 3.56 % and 4.17 % (model bench at tt, scratch run).

Threshold spread on the drawn readout
-------------------------------------

With every block drawn, one mismatch sample of the threshold row read 5.07 mV at ss_cold against the row's 5.48 mV (CI run of 45306cd). The 30 samples read sd 1.09 mV there, and that sample lay 2.9 sd below the mean at every corner. The threshold cannot rise, because the sensitivity row's 30 mVpp tone then loses its events at ff_hot, so the spread must shrink. On the drawn readout the mirror's lower devices carried 29 % of the threshold variance, its upper devices 20 %, the degeneration diodes 29 % and the input pair 16 % (the model bench's device shares). Three sizings were tried, each drawn and run (scratch runs):

- Twice the width for the diodes and both mirror devices lowered the mirror's gate drive so far at ff_hot that XP1B left saturation, shifted the pair's offset by 4.7 mV, and the sensitivity bench read no event there.
- Twice the diodes' width and the mirror at 1.6 and 1.9 times its area at its former W/L held every sample (least 6.40 mV at ss_cold), but the extracted samples still spread by sd 1.03 mV, where the schematic at those sizes gave 0.72 mV, for a reason not found. The larger mirror also slowed the pair's output by a quarter (pair lag 19.7 against 15.8 us), and a 30 mVpp tone then gave two and three events in turn each period where the model predicts three, so the model row read 17.0 % (CI run of c7aff57).
- Three times the diodes' width (W=192, L=4) alone, with the mirror as it was. In weak inversion the diodes' width changes neither the pair's transfer nor the mirror's load. The 30 samples read sd 0.84 / 0.82 / 0.89 mV and least 7.38 / 6.86 / 10.69 mV at tt / ss_cold / ff_hot, but the pair's output became faster (pair lag 12.3 against 15.8 us), and a 100 mVpp tone in the high range gave 3.4 events a period where the model predicts three, so model_high read 11.0 %.
- Twice the diodes' width (W=128, L=4) alone, with the mirror as it was. The 30 samples read least 7.31 / 6.80 / 10.62 mV at tt / ss_cold / ff_hot, the sensitivity bench 22 events at ff_hot, and the model rows 0.08 % and 8.79 % at tt.

The readout now has the last sizing. The model rows turn on whole events a period at several tone levels, so every sizing moved one of them by several points. After the section's MIM units were re-centred (next notes), the CI run of 8fc5481 read 4.15 % and 4.16 %.

CF margin on the drawn blocks
-----------------------------

The section's own bench had loaded it with the readout's schematic and the estimated wire loads of 20 fF on V1 and V2. The drawn readout's input devices carry about 70 fF of extracted capacitance on each of V1 and V2, and the macro's routes 5.64 and 4.87 fF. The whole channel therefore read its CFs about 1 % lower than the section's own bench, and the high band's CF error reached 14.98 % at ss_cold in the channel while the section's bench, still on the schematic readout and the new route loads, read 15.04 % at ff_hot against the project's cf_margin row of 15 % (CI run of e588894). The section's bench now loads it with the drawn readout and feeds it from the drawn bias bank, both extracted, as the channel does, and the MIM units are 21.7 x 21.7 um instead of 21.8 x 21.8 um, which centres both bands on that load: the CF error reads 14.33 % at ss_cold and 14.04 % at ff_hot (section bench, scratch run).

Planted readout fault voided the model bench
--------------------------------------------

Under the planted fault that wires the readout to IN, the high band's 100 mVpp run gave too few events for a rate, and the model's rate lay below the run's bound, so that level's error could not be told. The bench then stopped with an error, which voided the low range's figure too, and the fault run showed no row going from pass to fail (CI run of a347c45), although the low range read 46.8 %. The bench now leaves a figure that it cannot tell unprinted and says why, so that its row fails for the missing figure, and prints the others.

Figures on the extracted channel
--------------------------------

With the readout, the bias bank and the neuron drawn and every channel bench simulating them extracted, the rows moved as follows, from the clean-clone CI run of 3def434 (section alone drawn) to that of 8fc5481, least to greatest over the corners and samples:

- CF fell by up to 0.5 % (low band 859.6 to 1136.7 Hz before, 858.9 to 1133.4 Hz now; high band 8594 to 11463 Hz before, 8566 to 11402 Hz now), and the section's own CF error now reads 1.66 to 14.33 % against 1.48 to 14.65 %.
- Q in the high band rose to 1.356 to 1.502 from 1.338 to 1.469, and the damping ratio fell to 0.340 from 0.348 at its least.
- The offset sigma reads 1.27 mV against 1.81 mV. The section is the same, and the 30 samples draw other values because the benches now hold more devices.
- The threshold's samples read 6.80 to 14.68 mV against 6.55 to 13.84 mV.
- A 60 mVpp tone gives 168 events at tt against 163, and 131 to 176 over the corners as before. The 30 mVpp tone of the sensitivity row still gives 22 to 56.
- The model rows read 4.15 % and 4.16 % against 2.95 % and 0.001 %.
- Power, THD and the settling time moved by under 1 %, and the headroom rose to 4.79 from 4.75 U_T. The ringing after a burst (at most 2.4e-5 mV) and the handshake's longest time at mid-supply (at most 0.0093 us) stay more than two orders of magnitude below their limits. Every silence row still reads no event.

Macro pins lost from the LEF
----------------------------

The first macro's LEF had no VSS or IN pin, and the sign-off's lef check failed on them. Each track carried a label of its net at its lower end, inside the boxes where the VSS and IN pins were then labelled, so ``port make`` took the track's label. The tracks are now labelled at their middle.

Threshold node of the bias bench
--------------------------------

The bias bank's own bench loaded ITH with a PMOS diode to VDD, as the readout's rectifier diode is, but that diode cannot sink current, so ITH rose to VDD and XMITH carried none. The range ratio, read on IT1, did not show it. The bench now holds ITH 0.48 V below VDD, the rectifier node's rest, where the readout's clamp sinks I_TH, and the ratio reads 10.884 at tt as before (scratch run).
