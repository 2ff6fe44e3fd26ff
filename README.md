<!-- ---------------------------------------------------------------------------
     README.md : Figlin modulator datasheet
     --------------------------------------------------------------------------- -->
# Figlin

Figlin is a duty-cycled, continuous-time, second-order, single-bit delta-sigma
modulator for wearable ECG and EEG acquisition on SKY130. It samples at
256 kHz, converts a 1 kHz band (OSR 128) with a full scale of 400 mVpp
differential, and wakes from power-down in 100 µs. Its first transconductor
cancels its own third-order distortion: a primary PMOS pair takes half the
input through a res_high_po R-2R-R divider, an auxiliary pair of one eighth
its size and at the same overdrive takes the whole input, and their currents
are subtracted at the folding nodes. The cubic terms cancel and three eighths
of the primary pair's transconductance remain (Ding and Harjani,
*High-Linearity CMOS RF Front-End Circuits*, chapter 4, section 1.1).

Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8,
pfet_01v8, cap_mim_m3_1 and res_high_po, with junction areas and estimated
wire loads. The whole modulator converts in ngspice at transistor level.

## 1. Block diagram

The loop is shown below. The StrongARM decides on the rising clock edge, the
SR latch holds the decision, and a flip-flop clocked by the falling clock edge
passes it to the resistor DAC half a period later, so the DAC edge does not
depend on the decision time. The zero of int2 (tau_z = Rz C2, about 2.7
clock periods) keeps the loop stable with that delay.

```
 INP --10k--+--[R-2R-R]--> primary pair, 8 units --+                 v1               v2
            |                                      +--> folding --> C1 --> Gm2 --> C2+Rz --> StrongARM -> SR -> FF --+--> BS
 INN --10k--+---------------> aux pair, 1 unit ----+    nodes  (int1)        (int2)             (cmp)               |
                                                          ^                                                         |
                                                          +--------------- resistor DAC (dac) <---------------------+
 bias: beta multiplier, start-up, PD gating, boosted release     ctl: PD buffer, clock gate, flip-flop clock
```

## 2. Results

The table below gives every row of the specification. Figures come from the
schematics (transistor netlists with junction areas and wire loads), run by
`signoff sim signoff/figlin.toml BENCH --corner CORNER` on the files of this
commit. No layout is drawn yet, so no figure comes from an extracted layout,
and the model is not built yet. Noise is a `.noise` estimate, because ngspice
has no periodic noise analysis and its devices are silent in transient.

RESULTS_TABLE

## 3. Ports

The top level `figlin` (spice/figlin.spice) has the ports below.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.95 V | supply and ground |
| INP, INN | input | 0.1 V common mode (0.05 to 0.15 V), ±200 mV differential | electrode inputs, each behind a 10 kΩ electrode |
| VREFP, VREFN | input | 1.2 V and 0.2 V | DAC references |
| CLK | input | VDD logic, 256 kHz, 50% duty | sampling clock |
| PD | input | VDD logic, high for power-down | power-down |
| BS | output | VDD logic | bitstream, 1 for a positive input, low in power-down, changes on the falling CLK edge after the decision |

## 4. Blocks

Each leaf block is one file in `spice/`, listed below.

| Cell | Contents |
|---|---|
| figlin_int1 | R-2R-R divider, primary and auxiliary PMOS pairs from identical 10/20 units (8 and 1 per side) with their wells on their common sources, unit tail sources, degenerated folding sinks, cascodes, degenerated PMOS loads, C1 of 40 pF as antiparallel MIM halves, common-mode feedback |
| figlin_int2 | degenerated NMOS pair with two tails, PMOS loads, C2 of 15 pF in series with Rz of 700 kΩ, common-mode feedback |
| figlin_cmp | StrongARM comparator, SR latch forced low by PD, retiming flip-flop, output buffer |
| figlin_dac | two res_high_po resistors switched between VREFP and VREFN, parked at VREFN in power-down |
| figlin_bias | beta multiplier with start-up and PD gating, mirrors for both integrators, boosted bias lines at release |
| figlin_ctl | PD buffer, clock gate, inverted flip-flop clock |

## 5. Use

Two commands do all the set-up on a fresh machine. The first runs the main
job, the whole modulator at tt with a -12 dBFS sine at 250 Hz over 8192
clocks. It prints the SNDR and writes the spectrum to `doc/sine_spectrum.png`
(about 35 minutes of one core).

    make sine

The second passes the tests, and is the command that `.ci/run` calls. It runs
the measurement scripts' tests with pytest, then `signoff run` on each
configuration in `signoff/`, whole, and prints `signoff/pending`.

    make test

While designing, one bench runs at one corner with
`make bench BENCH=hd3 CORNER=tt`.

## 6. Sign-off

The project needs the `signoff` command, installed on the machine. It judges
every row of `signoff/figlin.limits.toml`, the locked copy of the
specification's rows, at the corners that each row names. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, the one list of figures not yet met and of parts
not yet built, which CI prints.

## 7. Repository

| Folder | Contents |
|---|---|
| spice/ | the six leaf subcircuits and the top level |
| benches/ | ngspice decks and their Python post scripts |
| measure/ | measurement scripts (HD3, in-band SNDR, window means), with tests in tests/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, plots |
| tests/ | pytest tests, planted faults in tests/faults/, own inputs in tests/cases/ |
