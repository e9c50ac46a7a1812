# lira-channel

lira-channel is a sound-activity channel for the always-on domain of a low-power SKY130 microcontroller. One silicon-cochlea section filters the microphone preamplifier's signal around 1 kHz or 10 kHz, a rectifier compares the band-pass output with an offset-referenced threshold, and an integrate-and-fire neuron hands each event to the microcontroller over a four-phase REQ/ACK link. With no input it stays silent at every corner and on every mismatch sample.

```
               IREF (PTAT sink, 10 nA at 25 C)   RANGE
                    |                              |
            +-------v------------------------------v--+
            | bias: PMOS reference bank, mirrors,      |--> IT1, IT2, IQ, IR, ITH  (x1 low, x10 high)
            | range switched at the reference side     |--> ILK, IRF               (fixed)
            +------------------------------------------+
   IN       +------------------------+  V1, V2  +--------------+  MEM  +------------+  REQ   +-----------+
 --[50k]--->| sos: A1, A2 (WLR),     |--------->| readout:     |------>| neuron:    |------->| receiver  |
  preamp    | A3 (Q), C1, C2 (MIM)   |          | WLR pair,    |       | IF, refr., |<-------| (MCU)     |
  1.05 V    +------------------------+          | PMOS HWR     |       | keeper,    |  ACK   +-----------+
                                                +--------------+       | PON hold   |
                                                                       +------------+
```

The IP is analog and hand-written SPICE on the kit's devices (sky130_fd_pr). The second-order section is drawn in Magic from the kit's device generators (layout/sos.tcl), and every bench simulates its extracted netlist. The bias bank, readout and neuron are simulated as schematics. The receiver belongs to the microcontroller and is modelled in the testbenches by kit standard cells.

## Results

The figures below come from one whole `signoff run signoff/channel.toml` and one of signoff/sos.toml, run by `.ci/run` on a clean clone of commit ceac001 on 2026-12-21. Each bench that holds the section simulates the extracted section with the other blocks as schematics (column "From": extracted). The neuron, bias and threshold benches hold no section and run on schematics alone, and the model row compares the Python model with the whole channel on the extracted section. Rows marked "project" are the project's own rows beside the specification's.

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| cf, section alone (CF error, %) | at most 25 | 6.95 | 18.95 | 16.90 | extracted | met |
| cf_low (Hz) | 750 to 1250 | 1016 | 887 | 1169 | extracted | met |
| cf_high (Hz) | 7500 to 12500 | 9304 | 8104 | 10755 | extracted | met |
| q_low | 0.9 to 1.8 | 1.27 | 1.23 | 1.31 | extracted | met |
| q_high | 0.9 to 1.8 | 1.38 | 1.32 | 1.45 | extracted | met |
| stability (zeta, worse range) | at least 0.2 | 0.37 | 0.38 | 0.35 | extracted | met |
| offset (sigma of 30 samples, mV) | at most 4 | 1.83 | | | extracted | met |
| offset_stretch (mV) | at most 2 | 1.83 | | | extracted | met (stretch, gates nothing) |
| thd (%) | at most 5 | 3.04 | 2.44 | 3.33 | extracted | met |
| burst (ms) | at most 5 | 1.50 | 1.68 | 1.32 | extracted | met |
| idle (events in 20 ms) | 0 | 0 | 0 | 0 | extracted | met |
| idle_mismatch (events, 30 samples a corner) | 0 | 0 | 0 | 0 | extracted | met |
| tone_events (60 mVpp at CF, 20 ms) | at least 20 | 137 | 108 | 160 | extracted | met |
| function_typical | at least 20 | 137 | | | extracted | met |
| power (uW, high range) | at most 2 | 0.79 | | | extracted | met |
| model (%) | at most 10 | 4.18 | | | model against extracted | met |
| headroom (U_T, project) | at least 4 | 4.79 | 4.52 | 4.47 | extracted | met |
| ringing (mV peak-to-peak after the burst, project) | at most 0.01 | 6.7e-6 | 4.2e-6 | 2.0e-5 | extracted | met |
| threshold (mV, 30 samples a corner, project) | 5.48 to 19.0 | 9.03 to 16.94 | 8.28 to 16.04 | 10.78 to 18.97 | schematic | met |
| powerup (events before the tone, project) | 0 | 0 | 0 | 0 | extracted | met |
| powerup_high (project) | 0 | 0 | 0 | 0 | extracted | met |
| range_step (project) | 9.5 to 10.5 | 9.88 | 9.89 | 9.87 | schematic | met |
| late_ack (REQ drops, project) | 0 | 0 | 0 | 0 | schematic | met |
| leak (pA, project) | at most 30 | 24.4 | | | schematic | met |
| power_tone (uW, low range, 30 mVpp at CF, project) | at most 0.2 | 0.121 | 0.098 | 0.155 | extracted | met |

The section's own configuration, signoff/sos.toml, passes DRC and LVS on the drawn section (27551 um2) and catches its planted layout fault. Both configurations end in SIGNOFF PASS: every row of the specification and of the project is met, and each of the channel's three planted faults made its row fail, as it must. signoff/pending is empty. The datasheet (doc/datasheet.rst) gives the pins, the characteristics at every corner, the model and its records, the crossed corners and the planted faults.

## Getting started

The project needs these tools on PATH: `signoff` (the sign-off command, which judges every figure; it is installed on the project's machines and is not part of this repository), ngspice 45, Magic, GNU make and Python 3 with its venv module. The kit must be under `$PDK_ROOT/sky130A`. The make targets build their own Python environment in build/venv from requirements.txt the first time they need it, and draw the section into build/layout/sos.gds, so a fresh clone needs no other set-up.

Run the whole channel at the typical corner and print its figures:

    make channel

Run the tests of the project's own measurement code:

    make test

`make signoff` runs `signoff run` on every configuration in signoff/, and `.ci/run` installs the system packages and runs `make test` and `make signoff`, as CI does. Only a final line of SIGNOFF PASS means signed off. While designing, `make sim BENCH=thd CORNER=ss_cold` runs one bench at one corner, and `make layout` redraws the section. `make plots` redraws the datasheet's plots from the runs that the last `make signoff` left in build/signoff/channel, and from the model's records.

The Python model of the channel (model/channel.py) takes its parameters from block runs that its own bench makes at each corner (model/bench.py, the command bench `model`). Records too long for CI come from the model: `make record-level` (event rate against tone level, 10 to 300 mVpp, both ranges, every corner), `make record-frequency` (event rate across the low band at tt) and `make record-noise` (noise-driven idle events in an hour, every corner), or all three with `make records`. Each writes a CSV file in doc/records/ whose header names the revision and the bench runs that it used.

The clean-clone run of `.ci/run` that made the figures above took 1888 s (31 minutes) on 8 cores with an empty HOME, which is over the aim of 30 minutes; five clean-clone runs of the last revisions took 1816 to 1904 s. The sign-off is bound by the cores: the whole-channel runs, whose events need fine time steps, take most of it, and the model bench runs twice, once for its row and once under the planted readout fault.

## Open items

signoff/pending lists every row, part and planted fault that is not met or not built yet, with its reason. CI prints it at the end of every run.

In this revision it is empty. The datasheet's open items list what stands outside it: the crossed corners not rerun, power by block measured outside CI, the model's neuron deck fed by ideal bias currents, A3 without common centroid, the leak at ff_hot, and the CI time.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: wlr_ota, q_ota, sos, readout, bias, neuron and the top, channel |
| layout/ | sos.tcl, the Magic script that draws the section from the kit's device generators |
| benches/ | ngspice testbenches, the test rigs and the receiver model, measure.py, which turns waveforms into figures, and the model bench's block decks in benches/model/ |
| signoff/ | the configurations of the channel and of the drawn section, the locked limits and the pending list |
| model/ | the channel model (channel.py), its bench (bench.py) and the long records (records.py) |
| tests/ | tests of measure.py and of the model, and the planted faults in tests/faults/ |
| doc/ | datasheet, design notes, design review, the model's records in doc/records/, and the scripts that draw the plots |
