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

The IP is analog and hand-written SPICE on the kit's devices (sky130_fd_pr). The receiver belongs to the microcontroller and is modelled in the testbenches by kit standard cells.

## Results

Every figure below comes from one whole `signoff run signoff/channel.toml` of this revision, on schematics (no layout is drawn yet), on 2026-12-20. Rows marked "project" are the project's own rows beside the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| cf_low (Hz) | 750 to 1250 | 1006 | 877 | 1163 | met |
| cf_high (Hz) | 7500 to 12500 | 9237 | 8030 | 10713 | met |
| q_low | 0.9 to 1.8 | 1.26 | 1.22 | 1.30 | met |
| q_high | 0.9 to 1.8 | 1.36 | 1.31 | 1.43 | met |
| stability (zeta, worse range) | at least 0.2 | 0.38 | 0.39 | 0.36 | met |
| offset (sigma of 30 samples, mV) | at most 4 | 1.62 | | | met |
| offset_stretch (mV) | at most 2 | 1.62 | | | met (stretch, gates nothing) |
| thd (%) | at most 5 | 3.09 | 2.48 | 3.37 | met |
| burst (ms) | at most 5 | 1.52 | 1.71 | 1.33 | met |
| idle (events in 20 ms) | 0 | 0 | 0 | 0 | met |
| idle_mismatch (events, 30 samples a corner) | 0 | 0 | 0 | 0 | met |
| tone_events (60 mVpp at CF, 20 ms) | at least 20 | 121 | 117 | 102 | met |
| function_typical | at least 20 | 121 | | | met |
| power (uW, high range) | at most 2 | 0.77 | | | met |
| model (%) | at most 10 | | | | pending, the model is not built yet |
| headroom (U_T, project) | at least 4 | 4.79 | 4.52 | 4.47 | met |
| powerup (events before the tone, project) | 0 | 0 | 0 | 0 | met |
| powerup_high (project) | 0 | 0 | 0 | 0 | met |
| range_step (project) | 9.5 to 10.5 | 9.88 | 9.89 | 9.87 | met |
| late_ack (REQ drops, project) | 0 | 0 | 0 | 0 | met |
| leak (pA, project) | at most 30 | 24.4 | | | met |

The verdict of that run is SIGNOFF OPEN, because the rows and parts listed in signoff/pending are still open. The same run applied both planted faults of the configuration (see the datasheet), and each made its row fail, as it must.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for every block |
| IN | analog input | rests at 1.05 V, 30 to 200 mVpp | preamplifier output, 50 kOhm source resistance |
| IREF | bias input | 10 nA at 25 C, PTAT | sink the current from this pin, which is a PMOS diode at VDD |
| RANGE | digital input | CMOS | 0 selects the speech band (CF 1 kHz), 1 the high band (CF 10 kHz) |
| REQ | digital output | CMOS | high while an event waits for ACK |
| ACK | digital input | CMOS | high resets the neuron; it may follow REQ after any delay |

## Getting started

The project needs these tools on PATH: `signoff` (the sign-off command, which judges every figure; it is installed on the project's machines and is not part of this repository), ngspice 45, GNU make and Python 3 with the packages in requirements.txt (`pip install -r requirements.txt`). The kit must be under `$PDK_ROOT/sky130A`.

Run the whole channel at the typical corner and print its figures:

    make channel

Run the tests of the project's own measurement code:

    make test

`make signoff` runs `signoff run` on every configuration in signoff/, and `.ci/run` installs the packages and runs both, as CI does. Only a final line of SIGNOFF PASS means signed off. While designing, `make sim BENCH=thd CORNER=ss_cold` runs one bench at one corner. `make plots` redraws the datasheet's plots from a fresh run.

## Open items

signoff/pending lists every row, part and planted fault that is not met or not built yet, with its reason. CI prints it at the end of every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: wlr_ota, q_ota, sos, readout, bias, neuron and the top, channel |
| benches/ | ngspice testbenches, the test rigs and the receiver model, and measure.py, which turns waveforms into figures |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of measure.py, and the planted faults in tests/faults/ |
| doc/ | datasheet, design notes, design review and the plot generator |
