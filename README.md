# lira-channel

lira-channel is a sound-activity channel for the always-on domain of a low-power SKY130 microcontroller. One silicon-cochlea section filters the microphone preamplifier's signal around 1 kHz or 10 kHz, a rectifier compares the band-pass output with an offset-referenced threshold, and an integrate-and-fire neuron hands each event to the microcontroller over a four-phase REQ/ACK link. With no input it stays silent at every corner and on every mismatch sample.

```
               IREF (PTAT sink, 10 nA at 25 C)   RANGE
                    |                              |
            +-------v------------------------------v--+
            | bias: PMOS reference bank, mirrors,      |--> IT1, IT2, IQ, IR, ITH  (x1 low, x11 high)
            | range switched at the reference side     |--> ILK, IRF               (fixed)
            +------------------------------------------+
   IN       +------------------------+  V1, V2  +--------------+  MEM  +------------+  REQ   +-----------+
 --[50k]--->| sos: A1, A2 (WLR),     |--------->| readout:     |------>| neuron:    |------->| receiver  |
  preamp    | A3 (Q), C1, C2 (MIM)   |          | WLR pair,    |       | IF, refr., |<-------| (MCU)     |
  1.05 V    +------------------------+          | PMOS HWR     |       | keeper,    |  ACK   +-----------+
                                                +--------------+       | PON and    |
                                                                       | RANGE hold |
                                                                       +------------+
```

The IP is analog and hand-written SPICE on the kit's devices (sky130_fd_pr). The second-order section is drawn in Magic from the kit's device generators (layout/sos.tcl), and every bench simulates its extracted netlist. The bias bank, readout and neuron are simulated as schematics. RANGE also reaches the neuron, whose hold keeps the membrane low while the section settles after a change of range. The receiver belongs to the microcontroller and is modelled in the testbenches by kit standard cells.

## Results

The table below is the sign-off command's own table of the whole `signoff run signoff/channel.toml` and `signoff run signoff/sos.toml` named in its first line, copied by `make tables`. Each row gives its worst figure over the corners and mismatch samples. Every bench that holds the section simulates its extracted layout, with the bias bank, readout and neuron as schematics, and the model rows compare the Python model with the whole channel on the extracted section. Rows after the specification's are the project's own. The command writes "met on the schematic" for the channel because its configuration is of kind models, in which the bias bank, readout and neuron stay schematics, while the section in those benches is its extracted layout. The datasheet (doc/datasheet.rst) gives every figure at each corner.

<!-- results table begins -->
<!-- results table ends -->

Both configurations ended in SIGNOFF PASS in the clean-clone `.ci/run` of commit 82326f8 on 2026-12-21: every row of the specification and of the project is met, and each of the four planted faults made its check fail, as it must. signoff/pending is empty. That run took 3126 s while other simulations shared the machine, and used 298 minutes of CPU time, so CI needs at least 37 minutes on an idle 8-core machine, over its aim of 30 minutes. Its time on an idle machine was not measured.

## Getting started

The project needs these tools on PATH: `signoff` (the sign-off command, which judges every figure; it is installed on the project's machines and is not part of this repository), ngspice 45, Magic, GNU make and Python 3 with its venv module. The kit must be under `$PDK_ROOT/sky130A`. The make targets build their own Python environment in build/venv from requirements.txt the first time they need it, and draw the section into build/layout/sos.gds, so a fresh clone needs no other set-up.

Run the whole channel at the typical corner and print its figures:

    make channel

Run the tests of the project's own measurement code:

    make test

`make signoff` runs `signoff run` on every configuration in signoff/, and `.ci/run` installs the system packages and runs `make test` and `make signoff`, as CI does. Only a final line of SIGNOFF PASS means signed off. While designing, `make sim BENCH=thd CORNER=ss_cold` runs one bench at one corner, and `make layout` redraws the section. `make plots` redraws the datasheet's plots, and `make tables` its generated tables and the table above, from the runs that the last `make signoff` left in build/signoff, from the model's records and from the crossed-corner record. `make crossed` runs every bench that a row judges beyond tt at the five crossings of process, supply and temperature that the locked corners leave out, and writes doc/records/crossed.csv.

The Python model of the channel (model/channel.py) takes its parameters from block runs that its own bench makes at each corner (model/bench.py, the command bench `model`). Records too long for CI come from the model: `make record-level` (event rate against tone level, 10 to 300 mVpp, both ranges, every corner), `make record-frequency` (event rate across the low band at tt) and `make record-noise` (noise-driven idle events in an hour, every corner), or all three with `make records`. Each writes a CSV file in doc/records/ whose header names the revision and the bench runs that it used.

The sign-off is bound by the cores. The whole-channel runs, whose events need fine time steps, take most of it: the range_switch and idle rows run 93 of them each, and the model bench runs twice, once for its rows and once under the planted readout fault.

## Open items

signoff/pending lists every row, part and planted fault that is not met or not built yet, with its reason. CI prints it at the end of every run. In this revision it is empty.

The datasheet's open items list what stands outside it: a power run that does not converge at one crossed corner, the handshake row judged at ff_hot alone, the thin margins of the sensitivity and cf_margin rows, the leak at ff_hot, power by block measured outside CI, the model's neuron deck fed by ideal bias currents, the blocks not drawn yet, and the CI time.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: wlr_ota, q_ota, sos, readout, bias, neuron and the top, channel |
| layout/ | sos.tcl, the Magic script that draws the section from the kit's device generators |
| benches/ | ngspice testbenches, the test rigs and the receiver model, measure.py, which turns waveforms into figures, and the model bench's block decks in benches/model/ |
| signoff/ | the configurations of the channel and of the drawn section, the locked limits and the pending list |
| model/ | the channel model (channel.py), its bench (bench.py) and the long records (records.py) |
| tests/ | tests of measure.py, of the model and of the datasheet scripts, and the planted faults in tests/faults/ |
| doc/ | datasheet, design notes, design review, the records in doc/records/, the scripts that draw the plots and tables, and the crossed-corner runner with its configuration |
