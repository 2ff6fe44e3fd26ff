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
wire loads. The first integrator is drawn (`layout/figlin_int1.py`), and
every bench simulates its extracted netlist. The whole modulator converts in
ngspice at transistor level. A real-number SystemVerilog model
(`model/figlin_model.sv`) takes its parameters from block simulations at each
corner and agrees with the transistors, and a sinc3 decimator by 128
(`rtl/figlin_sinc3.sv`) turns the bitstream into 22-bit words. The datasheet
is `doc/datasheet.rst`.

## 1. Block diagram

The loop is shown below. The StrongARM decides on the rising clock edge, the
SR latch holds the decision, and a flip-flop clocked by the falling clock edge
passes it to the resistor DAC half a period later, so the DAC edge does not
depend on the decision time. The DAC returns to zero. It drives twice the
NRZ current while the clock is low and no differential current while it is
high, so the sampled loop is that of an ideal second-order loop when the zero
of int2 sits at tau_z = Rz C2 = 1.75 clock periods. Rz is set for about 2
periods at tt, which keeps the loop within the kit's resistor and capacitor
corners.

```
 INP --10k--+--[R-2R-R]--> primary pair, 8 units --+                 v1               v2
            |                                      +--> folding --> C1 --> Gm2 --> C2+Rz --> StrongARM -> SR -> FF --+--> BS
 INN --10k--+---------------> aux pair, 1 unit ----+    nodes  (int1)        (int2)             (cmp)               |
                                                          ^                                                         |
                                                          +--------------- resistor DAC (dac) <---------------------+
 bias: beta multiplier, start-up, PD gating, boosted release     ctl: PD buffer, clock gate, flip-flop clock
```

## 2. Results

The table gives each row of the specification at its worst corner, from the
clean-clone CI run of commit 263928f (`make test`, whole `signoff run` on
each configuration). The datasheet (`doc/datasheet.rst`, section 5) gives
every row at every corner, with the project's own rows, and the model's
parameters and densities beside the transistors'. "Extracted int1" means that
the bench ran the extracted first integrator with the other blocks'
schematics. Noise is a `.noise` estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient. It holds the DAC in
its return-to-zero phase (CLK high), in which each folding node sees one
half on each reference and no differential current. Held at either bit, the
estimate fails the 10 µVrms limit.

| Figure (row) | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| SNDR of the model, -12 dBFS at 250 Hz (`sndr`) | ≥ 68 dB | 72.00 dB | ff_hot | model |
| Model against transistors, five DC inputs (`model_agreement`) | ≤ 2% of FS | 0.78% | ff_hot | model and extracted int1 |
| SNDR of the transistor modulator, 2048 clocks (`conversion_sine`) | ≥ 68 dB | 73.00 dB | tt | extracted int1 |
| HD3 of int1, 200 mVpp at 1 kHz (`hd3`, `hd3_extracted`) | ≤ -64 dBc | -79.51 dBc | ss_cold, sample 6 | extracted int1 |
| HD3 stretch (`hd3_stretch`, `hd3_extracted_stretch`) | ≤ -75 dBc | -79.51 dBc | ss_cold, sample 6 | extracted int1 |
| Cancellation benefit (`hd3_benefit`) | ≥ 18 dB | 28.14 dB | tt | extracted int1 |
| Wake-up window difference (`wake`) | ≤ 3% of FS | 0.78% | every corner | extracted int1 |
| Density error at ±half scale (`conversion_dc`) | ≤ 5% of FS | 1.95% | ss_cold | extracted int1 |
| Bias start-up from zero current (`bias_startup`) | ≤ 20 µs | 12.69 µs | ss_cold_lowrc | extracted int1 |
| Input noise, 0.5 Hz to 1 kHz (`noise`) | ≤ 10 µVrms | 8.84 µVrms | ff_hot | extracted int1, .noise estimate |
| Input noise stretch (`noise_stretch`) | ≤ 7 µVrms | 8.84 µVrms, missed | ff_hot | extracted int1, .noise estimate |
| Active current at 1.8 V (`active_current`) | ≤ 50 µA | 47.52 µA | tt | extracted int1 |
| Power-down current at 70 C (`pd_current`) | ≤ 200 nA | 40.6 nA | ff_hot | extracted int1 |
| Common-mode phase margins (`cmfb1_phase_margin`, `cmfb2_phase_margin`) | ≥ 45° | 76.0°, 76.3° | ss_cold, ff_hot | extracted int1, servo |
| Decimator logic bench and reset test (`decimator_bench`, `decimator_reset`) | 0, 0 | 0, 0 | | RTL in Icarus |
| Decimator setup and hold slack (`decimator_setup_slack`, `decimator_hold_slack`) | ≥ 0 ns | 973.05 ns, 0.269 ns | slow, fast | routed netlist |
| Decimator routing violations (`decimator_route`) | 0 | 0 | | routed netlist |

Every row is met, and the noise stretch goal is missed. Both configurations
ended in SIGNOFF PASS and the planted faults were each caught. The run took
4050 s of wall time and 436 CPU-minutes on 8 cores. The sine record alone
takes 51 minutes of one core, so CI misses its 30-minute target and the
project's 55-minute goal, and a machine of 2 cores would need at least
218 minutes (*Figlin design notes*, section 8.13, gives the time of each
bench). The project's open items, with their reasons, stand in
`signoff/pending`.

The 2048-clock sine record holds eight in-band bins, so its figure moves by
several dB from one record to the next: records at tt with the input common
mode moved by 1 and 2 mV either way read 77.36 to 79.41 dB (*Figlin design
notes*, section 8.15). Outside CI, `make crossings-sine` runs the same
record at the five crossings of 1.7 V and 70 C, where int1's loads have the
least headroom. At commit 263928f it read 76.62 dB at worst (ss_1v7_highrc)
and 81.11 dB at ff_1v7_lowrc, with no wrong decision.

Two benches hold the loop's differential operating point with a bench-only
linear servo in place of the comparator and DAC: the stability bench
(`cmfb1_phase_margin`, `cmfb2_phase_margin`, `cm1_error`, `cm2_error`), whose
servo is 1 mS from int2's output into the folding nodes, and the offset deck
(`int1_offset`, `offset_readback`, `dac_switch`), whose servo is 1 mS from
int1's output. A parked DAC would leave both integrators to rail on their
mismatch offsets, and these rows need an AC analysis or an operating point
near the converting loop's mean. The servo carries no common-mode current,
so neither common-mode loop sees it.

The whole-modulator benches (sine, wakeup and current) run at a truncation
tolerance of trtol=3 with chgtol=1e-16, and solve with KLU, which is 13 to
24% faster on them. At
ngspice's defaults the transient stepped over decisions and put a false white
floor in band (*Figlin design notes*, section 4.6). They count the bits that
go against the sign of the comparator's input where it exceeds 5 mV, and the
count is 0 in every run listed here. A spectrum of the transistor sine record
is shown below (`doc/sine_spectrum.png`, drawn by `benches/sine_post.py
--plot` from the sine record of the CI run above, 73.00 dB).

![Bitstream spectrum at tt](doc/sine_spectrum.png)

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
| figlin_int1 | R-2R-R divider, primary and auxiliary PMOS pairs from identical 10/20 units (8 and 1 per side) with their wells on their common sources, unit tail sources, folding sinks and PMOS loads degenerated by 2.85 µm wide res_high_po, cascodes, C1 of 40 pF as antiparallel MIM halves, common-mode feedback to the midpoint of the loads' sources and a diode, outputs held near VREFN in power-down |
| figlin_int2 | degenerated NMOS pair with two tails, PMOS loads, C2 of 15 pF in series with Rz of 520 kΩ, common-mode feedback |
| figlin_cmp | StrongARM comparator, SR latch forced low by PD, retiming flip-flop, output buffer |
| figlin_dac | return-to-zero DAC of four 356 kΩ res_high_po halves, each with its own switches; while the clock is low both halves of a side take the bit's reference, while it is high one half of each side goes to VREFP and the other to VREFN; every half parked at VREFN in power-down |
| figlin_bias | beta multiplier with start-up and PD gating, mirrors for both integrators, boosted bias lines at release |
| figlin_ctl | PD buffer, clock gate, inverted flip-flop clock |

## 5. Use

Two commands do all the set-up on a fresh machine. The first runs the main
job, the real-number model at tt with a -12 dBFS sine at 250 Hz over 65536
clocks, with its input noise on. It prints the SNDR and draws the spectrum
into `build/model/spectrum_tt.png`, in under a minute.

    make model

The second passes the tests, and is the command that `.ci/run` calls. It runs
`signoff run` on each configuration in `signoff/`, whole, one after the other
on as many threads as the machine has cores, with the measurement scripts'
tests in pytest beside them, and prints `signoff/pending`.

    make test

The model takes its typical parameters from `model/figlin_params_tt.txt`,
which `make model-params` generates from the model bench's block runs at tt
(about 3 minutes). At every other corner, and in CI, the model bench runs its
own block simulations first.

The whole transistor modulator converts the same sine over 2048 clocks with
`make sine` (about 50 minutes of one core). It prints the SNDR and the count
of wrong decisions, and writes the spectrum to `doc/sine_spectrum.png`.

    make sine

While designing, one bench runs at one corner with
`make bench BENCH=hd3 CORNER=tt`. `make layout` draws the first integrator
into `build/gds/figlin_int1.gds`, and `make crossings` runs each block's
shortest bench at the crossings of the specified ranges that are not
corners of the sign-off (*Figlin design notes*, section 6). `make
crossings-sine` runs the transistor sine record at the five crossings of
1.7 V and 70 C, about an hour of one core each. `make decimator`
runs the decimator's logic bench and reset test in Icarus, `make
decimator-flow` takes it through the stock OpenROAD flow, and `make plots`
draws the datasheet's plots from a model bench run at every corner, a wakeup
bench run at tt and an hd3 sweep at tt. The same sine over 8192 clocks (the tone on bin 8) takes
about 3.5 hours of one core with the return-to-zero DAC, and writes its
spectrum to `doc/sine_long_spectrum.png`.

    make sine-long

Its last finished run, at commit 9af2b4b with the NRZ DAC, gave 53.6 dB
with no wrong decision, which traced to a fault in the SNDR measurement
(*Figlin design notes*, section 4.7). The same record, measured again by
`benches/sine_post.py`, gives 73.4 dB. The run on the return-to-zero DAC
(`make sine-long`'s commands at commit 2e0b814, 191 CPU-minutes) gives
80.29 dB with no wrong decision, and its spectrum is shown below.

![Bitstream spectrum over 8192 clocks at tt](doc/sine_long_spectrum.png)

## 6. Sign-off

The project needs the `signoff` command, installed on the machine. It judges
every row of `signoff/figlin.limits.toml`, the locked copy of the
specification's rows, at the corners that each row names. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, the one list of figures not yet met and of parts
not yet built, which CI prints.

The drawn first integrator has a configuration of its own,
`signoff/figlin_int1.toml`, which includes the locked
`signoff/figlin_int1.limits.toml`. It runs DRC in KLayout and Magic, LVS in
Magic and netgen, and the hd3 rows on the extracted netlist at tt, ss_cold and
ff_hot with 10 fixed-seed samples each, and a planted layout fault (the
auxiliary drains wired to the uncrossed folding nodes) must fail its LVS.
The `signoff` command needs KLayout, Magic and netgen on the machine. The
layout is shown below (`doc/figlin_int1_layout.png`, drawn by `make
layout-png`).

![figlin_int1 layout](doc/figlin_int1_layout.png)

## 7. Repository

| Folder | Contents |
|---|---|
| spice/ | the six leaf subcircuits and the top level |
| layout/ | the klayout.db script that draws figlin_int1 |
| model/ | the real-number model and its generated typical parameters |
| rtl/ | the sinc3 decimator |
| tb/ | the model's record driver, the decimator's logic bench and reset test |
| flow/ | the decimator's stock OpenROAD flow set-up and script |
| benches/ | ngspice decks, their Python post scripts, the model and wakeup benches and their block decks (benches/model/), the decimator bench, the datasheet plots |
| measure/ | measurement scripts (HD3, in-band SNDR, window means), with tests in tests/ |
| signoff/ | sign-off configurations (the modulator, the drawn first integrator, the crossings), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
| tests/ | pytest tests, planted faults in tests/faults/, own inputs in tests/cases/ |

## 8. Tools

The project uses the tools below, each where it is installed on the machine.
`.ci/run` checks for each and installs the Python packages with pip.

| Tool | Use |
|---|---|
| signoff | the project's sign-off |
| ngspice 45 | every circuit bench |
| Icarus Verilog 13 | the model and the decimator's benches |
| Yosys with read_slang, OpenROAD flow scripts (`$FLOW_HOME`) | the decimator's flow |
| Magic, netgen, KLayout | the first integrator's DRC, LVS and extraction |
| Python 3 with numpy, scipy, matplotlib, pytest | measurements, model bench, plots, tests |

Icarus has no `getc` method on strings, so the model's parameter reader uses
`substr`, the nearest that it has.
