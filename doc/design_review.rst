Design review
=============

The channel's plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan alone. They reported faults that they could show with a concrete case. The table keeps each finding, the fix that the design now carries, and the bench or run that covers it. A later reading of the plan added the cases marked R2, a review of the first landing added those marked R3, and a review of the signed-off channel, run at one corner at a time, added those marked R4. The cases marked R5 were met in runs of the drawn blocks while the channel was drawn, and were not part of a review. The case marked R6 was found in the delivered channel's datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A mismatch sample whose rest offset sits above V_TH fires during settling; with an ACK that never answers, REQ stays high and the window counts no edge.
     - serious
     - Every event-counting bench closes the handshake with a receiver of kit cells. A REQ already high when the window opens counts as an event, and settling events are printed apart.
     - idle and idle_mismatch rows; the planted fault that leaves the readout's threshold current off its rectifier node, caught by the threshold row
   * - DR2
     - A sink on an NMOS reference diode drives IREF below VSS, and a 1 GOhm shunt shifts every bias by 10 to 15 %, so CF leaves its window at ff_hot.
     - serious
     - IREF is a PMOS diode at VDD. The bench's source has 100 GOhm and 1 pF across it, and the mirrors are sized for the delivered current.
     - ac rows at all corners; the ac bench prints the delivered current (iref_delivered_na)
   * - DR3
     - At ss_cold in the high range the WLR tails of A1 and A2 starve while A3 keeps its current, so a rises to 2 and the section oscillates.
     - serious
     - W/L of 8 in the input and diode devices, low-threshold degeneration diodes, IN at 1.05 V, and a common tail diode in A3 so that its tail starves no later than those of A1 and A2.
     - q_high and stability at ss_cold; the project's headroom row (op bench, at least 4 U_T on every tail and input device). A scratch DC sweep of IN from 0.6 to 1.1 V at ss_cold in the high range, on the section rig, kept A3's tail about 10 mV below those of A1 and A2 throughout.
   * - DR4
     - Mirror drain-voltage imbalance adds 2.6 to 5 mV of systematic offset toward firing, and the readout output leaves saturation.
     - serious
     - Input-tied cascodes and self-cascoded mirrors give a DC gain near 900. The nominal rest V1 - V2 is -0.17 to -1.97 mV over the corners, away from firing. The readout output current, less the sourced I_TH, flows into a PMOS diode.
     - offset bench at each corner; idle_mismatch at every corner
   * - DR5
     - The MIM corners move CF by -11 % and +13 %, and the readout's gate load by a further -5 %, so the first target sat off centre.
     - serious
     - CF is set by the ac bench with the readout as load, between 965 Hz and 9.65 kHz.
     - cf_low and cf_high at all corners
   * - DR6
     - Raw extremes of V1 - V2 after a step give zeta 0.06 or no opposite extreme at all with 1.9 mV of rest offset.
     - serious
     - The extremes are taken from the mean of V1 - V2 over the millisecond before the step.
     - stability row; tests of the zeta measurement on a positive and a negative rest offset
   * - DR7
     - With the gain compressed by A3, the leak, the dead time and V_TH at ff_hot, 60 mVpp gives about 30 events, and 7 to 21 at the lowest allowed Q.
     - serious
     - Cm near 50 fF, refractory near 10 us, I_LK at most 30 pA, and an internal Q budget of 1.15 to 1.6.
     - tone_events at all corners
   * - DR8
     - With I_R fixed at 10 nA the rectifier node and the readout mirror cannot follow 10 kHz, and the high band gives 0 to 11 events.
     - serious
     - I_R and I_TH scale with the range, which keeps V_TH the same in volts.
     - the high-band count printed by the function_high bench
   * - DR9
     - A planted offset fault of a quarter-area mirror passes a 30-sample sigma about a third of the time.
     - serious
     - The fault draws the WLR mirror devices at a sixteenth of their area. A2 shares the wlr_ota cell, so the schematic patch shrinks every WLR mirror.
     - the planted fault on A2's mirror (now mirror_sixtyfourth.patch) on the offset row
   * - DR10
     - An AC sweep in a deck whose VDD ramps from 0 V sees an unpowered channel.
     - minor
     - VDD carries a DC value beside its ramp.
     - function and function_high benches
   * - DR11
     - A receiver inside the IP would draw about 2 uW.
     - minor
     - The receiver stays in the bench, made of kit cells.
     - every event-counting bench
   * - DR12
     - Switched-off reference diodes leak 1 to 2 % of the reference at ff_hot in the high range.
     - minor
     - Carried in the CF budget.
     - cf_high at ff_hot
   * - DR13
     - The model needs the rest offset and the large-signal tanh scales to predict event counts.
     - minor
     - Both become model parameters taken from block runs.
     - the model row (model bench): rest_v, vl_wlr_v and vl_plain_v are parameters that the bench takes from the section's operating point and the transconductors' DC transfers
   * - R2.1
     - A slow receiver raises ACK 5 ms after REQ. The feedback is capacitive, so I_LK discharges the membrane in about 1.5 ms and REQ falls with no ACK.
     - serious
     - A keeper holds the membrane high while REQ is high and ACK is low, and is cut off by ACK so that it never fights the reset.
     - the project's late_ack row (neuron bench, ACK 20 ms after REQ)
   * - R3.1
     - In a fresh clone, ``make test`` stopped with "No module named pytest", and ``make channel`` needed numpy for the function bench's post script, which the machine's Python lacked.
     - serious
     - The Makefile builds build/venv from requirements.txt as a prerequisite of every target that runs Python, and puts it first on PATH for the targets that call ``signoff``.
     - ``make test`` and ``make channel`` in a fresh clone with an empty HOME; .ci/run on a clean clone
   * - R3.2
     - The locked corners leave out the crossings that the supply and temperature ranges allow (slow and hot, fast and cold at either supply, passives against transistors), where a block could stop working.
     - serious
     - Each block's shortest bench was run once at five crossings, with the PTAT reference current set for each temperature. Every row judged at the locked corners holds. The smallest margin is the headroom at ss, 1.62 V, 70 C (4.03 U_T against 4). The leak, which the project judges at tt alone, reads 34.8 pA at ff and 70 C, as at the locked ff_hot corner.
     - the crossed-corner runs listed in the datasheet
   * - R3.3
     - After the burst, V1 - V2 kept a 48 uVpp tone at CF at ff_hot, because the cancelling source's start time was rounded when it was passed through alter. The residue would hide a small sustained oscillation, which the 2 mV settling band cannot see.
     - minor
     - The burst's frequency is a netlist parameter and the netlist computes its end. The peak-to-peak of V1 - V2 over the last 5 ms of the window is printed.
     - the project's ringing row (at most 10 uVpp)
   * - R3.4
     - No figure showed that the rectifier threshold clears three sigma of offset while a modest tone still fires the neuron.
     - serious
     - The threshold bench sweeps V1 - V2 at DC into the readout and prints the difference at which the membrane current equals I_LK.
     - the project's threshold row, 30 mismatch samples at every corner
   * - R3.5
     - Once the section is drawn, the mirror fault on the schematic alone no longer reaches the simulated A2, because the benches simulate the extracted section.
     - serious
     - The fault patches the schematic and the layout script together, so LVS still matches and the extracted A2 carries the small mirror.
     - the planted fault on A2's mirror (now mirror_sixtyfourth.patch) on the offset row
   * - R3.6
     - With a 30 mVpp tone at CF in the low range, the membrane crept toward the neuron's trip point for milliseconds between events, and the first inverter's crossover current took the channel from 0.118 to 0.39 uW at tt while it gave almost no events.
     - serious
     - The first inverter is current-starved at about 0.2 nA, and a capacitive kick carries the membrane through the threshold.
     - the project's power_tone row (power bench, 30 mVpp at CF, low range, at every corner)
   * - R3.7
     - THD read 3.1 % at tt against the plan's budget of 1.5 %, with the positive peak of V1 - V2 smaller than the negative one.
     - minor
     - None in the circuit. The second harmonic comes from the current-dependent lag of A1's and A2's internal nodes, which no bias change moves, and a smaller mirror would give back offset (design notes). The THD bench prints the second and third harmonics.
     - the thd row (at most 5 %) and the bench's h2_pct and h3_pct
   * - R4.1
     - With IN at rest, a RANGE step from low to high lifted V1 - V2 to +17 mV at tt and +20.6 mV at ff_hot about 90 us after the edge, above the threshold, and the neuron fired. No bench switched RANGE on the whole channel.
     - serious
     - The bias outputs settle together. The section's outputs move together while the amplifiers' internal nodes recharge, and V2 trails V1. Each RANGE edge now arms a hold in the neuron that keeps the membrane low while the section settles, and lets go while REQ is high (design notes).
     - the project's range_switch row (no event in the 5 ms after each edge, 30 samples at every corner)
   * - R4.2
     - The handshake loop has a DC solution with REQ near 0.9 V and ACK near 0.6 V, which Gear integration held for 30 ms at ff_hot while the idle bench counted no event.
     - serious
     - The state exists at every corner but is unstable, and a 5 mV kick on REQ leaves it within 2 ns, so the REQ driver needs no hysteresis. The event count now fails when REQ or ACK stays between 0.2 and 0.8 VDD for over 2 us inside a window, and the idle bench prints its mean supply current.
     - the project's handshake row (21 starts of REQ from 0.25 to 0.75 VDD with the loop settled about each, kicked, at every corner) and the tests of the event count
   * - R4.3
     - The model's high band was scaled from the low range, with the readout's laws fitted outside the high range's currents, and nothing compared it with the transistors.
     - minor
     - The model bench runs its readout, tone and transconductor decks in the high range and compares the model with the whole channel at 60, 100 and 200 mVpp at CF.
     - the project's model_high row (at most 10 %)
   * - R4.4
     - The model carried only the nominal rest of V1 - V2, so it said nothing of the offset or of the idle-event probability.
     - minor
     - The model takes each matched device's share of the offset and of the threshold from decks that shift its threshold voltage, weighs it by the kit's mismatch law for its area, and prints both sigmas and the idle probability at every corner.
     - the model bench's offset_sigma_mv, threshold_sigma_mv and idle_probability, compared in the datasheet with the offset and threshold rows' samples
   * - R4.5
     - The mirror fault read 4.60 mV against the offset row's 4 mV, a margin of 15 % against the 13 % spread of a 30-sample sigma.
     - minor
     - The fault draws the long mirror devices at a sixty-fourth of their area, wide enough that the layout script's tracks do not short (design notes).
     - the planted fault mirror_sixtyfourth.patch on the offset row
   * - R4.6
     - The high band read 8104 Hz at ss_cold (19 % low) and the low band 1169 Hz at ff_hot (16.9 % high), leaving less than 10 points of margin.
     - serious
     - The reference bank steps the currents by eleven between the ranges and every output is raised by 5.8 %. The range_step row judges the ratio of the bands' CFs. The corners spread each band by a factor of 1.32, so about 14 % is the least CF error that centring allows.
     - the project's cf_margin row on the drawn section (at most 15 %) and the range_step row
   * - R4.7
     - The threshold's ceiling came from runs before the rectifier clamp and the starved first inverter, and the largest of 30 samples was 1.76 to 1.94 times the smallest.
     - serious
     - The search at ss_cold was repeated on this revision, and a 60 mVpp tone still gives 20 events up to a threshold of about 24.5 mV, so the ceiling stays at 19.0 mV. The readout has its own pair with a larger mirror and diodes, which takes the pair's sigma from 1.44 to 0.89 mV, and I_TH is lower.
     - the project's threshold row (30 samples at every corner)
   * - R4.8
     - A 30 mVpp tone at CF in the low range gave 19, 17 and 0 events in 20 ms at tt, ss_cold and ff_hot, because the threshold rises with temperature while the offset does not.
     - serious
     - The narrower threshold spread allows a lower I_TH (R4.7).
     - the project's sensitivity row (at least 20 events at every corner), with idle_mismatch still met
   * - R4.9
     - The headroom read 4.03 U_T at ss, 1.62 V, 70 C, a crossing of the locked corners, against the project's 4 U_T.
     - minor
     - The gate-tied cascodes of A1 and A2 are twice as wide, in the schematic and the layout. The crossing now reads 4.20 U_T, where the readout's pair is the limit.
     - the headroom row, and the crossed-corner runs
   * - R5.1
     - The first drawing of the neuron held 25 to 38 fF of wiring on each hold node and 35 fF on the membrane, and its charge per event read 112.6 fC at tt against the schematic's 46.7 fC, which would have halved every event rate.
     - serious
     - The neuron is drawn by function in clusters, and XC1 and XC3 are smaller by their nodes' extracted wiring (design notes).
     - the neuron configuration's charge row (30 to 60 fC on the extracted neuron, every corner), and every channel row on the extracted channel
   * - R5.2
     - The first drawing of the readout held 22.5 fF on its output and 78.3 fF on the rectifier node. A 60 mVpp tone gave 124 events at tt instead of 163, the sensitivity row read 20 at ff_hot, and the model row 50 %.
     - serious
     - XO sits at the OUT pin and the rectifier node runs on one short trunk: 0.83 and 24.8 fF.
     - the function, sensitivity and model rows on the extracted channel
   * - R5.3
     - The channel top held its wire loads as ideal capacitors, which the macro's LVS refuses.
     - minor
     - cells/channel.spice holds the macro's cell without loads and the benches' cell with them, both on one cell of the four blocks.
     - the macro's LVS, and the route loads of ``make route-loads``
   * - R5.4
     - The model's readout deck probed devices by name, which the extracted readout renumbers and splits into fingers.
     - serious
     - The model bench finds each device by the nets at its terminals and sums its fingers.
     - tests of the device probes in tests/test_model.py, and the model rows
   * - R5.5
     - On the extracted channel one of 30 threshold samples read 5.07 mV at ss_cold, under the row's 5.48 mV, with sd 1.09 mV, and the threshold cannot rise without losing the 30 mVpp tone at ff_hot.
     - serious
     - The readout pair's degeneration diodes are twice as wide, which leaves the pair's transfer and the mirror's load alone (design notes). The least sample reads 6.80 mV at ss_cold.
     - the threshold row (30 samples at every corner) and the sensitivity row
   * - R5.6
     - The drawn neuron's dead time grew from 12.3 to 13.2 us, and the model lost one event a period at 30 mVpp and at 200 mVpp in the high range: model 11.2 %, model_high 16.7 %.
     - serious
     - XM11 is a tenth wider than XM10, which brings the dead time back to 12.0 us.
     - the model and model_high rows
   * - R5.7
     - With the extracted route loads in place of the estimates, the section's own bench, still on the schematic readout, read the cf_margin row at 15.04 % at ff_hot, while the whole channel read its CFs about 1 % lower than that bench because of the drawn readout's load.
     - minor
     - The section's bench loads it with the drawn readout and bias bank, extracted, and the MIM units are re-centred to 21.7 um.
     - the cf and cf_margin rows of the section's configuration, and the channel's cf_low and cf_high rows
   * - R5.8
     - Under the planted readout fault one high-band level could not be judged, the model bench stopped, and the fault showed no row going from pass to fail.
     - serious
     - The bench leaves an undecidable figure unprinted, so its row fails, and prints the others.
     - the planted fault readout_to_in.patch on the model row, and the test of an undecided level in tests/test_model.py
   * - R6.1
     - The datasheet's charge per event assumed ideal I_LK and I_RF: 37.2 fC at ss_cold, where the bank gives 56.3 fC.
     - minor
     - A row with the bank's currents; both rows name their condition.
     - the neuron configuration's charge row, tests/test_tables.py
