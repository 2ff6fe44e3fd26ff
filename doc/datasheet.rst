.. ---------------------------------------------------------------------------
.. datasheet.rst : Figlin modulator and decimator datasheet
.. ---------------------------------------------------------------------------

Figlin datasheet
================

1. Description
--------------

Figlin is a duty-cycled, continuous-time, second-order, single-bit
delta-sigma modulator for wearable ECG and EEG acquisition on SKY130. It
samples at 256 kHz, converts a 1 kHz band (OSR 128) with a full scale of
400 mVpp differential, and converts correctly 100 us after it leaves
power-down. A sinc3 decimator by 128 turns its bitstream into 22-bit words
at 2 kHz.

The first transconductor cancels its own third-order distortion. A primary
PMOS pair takes half the input through a res_high_po R-2R-R divider, an
auxiliary pair of one eighth its size and at the same overdrive takes the
whole input, and their currents are subtracted at the folding nodes. The
cubic terms cancel and three eighths of the primary pair's transconductance
remain (Ding and Harjani, *High-Linearity CMOS RF Front-End Circuits*,
chapter 4, section 1.1).

Every analog block is a hand-written SPICE subcircuit on the kit's
nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The first integrator is
drawn and every bench simulates its extraction. A real-number SystemVerilog
model takes its parameters from block simulations at each corner and is
compared with the transistor modulator. The decimator is synthesisable
SystemVerilog and has been taken through the kit's stock OpenROAD flow.

2. Block diagram
----------------

The StrongARM comparator decides on the rising clock edge, the SR latch
holds the decision, and a flip-flop clocked by the falling edge passes it to
BS and to the resistor DAC half a period later. The DAC edge therefore does
not depend on the decision time. The DAC returns to zero. It drives twice
the NRZ current from the falling clock edge to the next rising edge and no
differential current while the clock is high, and each folding node keeps
the same common-mode current in both phases. With that pulse the sampled
loop equals the ideal second-order loop when the zero of int2 sits at
tau_z = Rz C2 = 1.75 clock periods. Rz is set for about 2 periods at tt,
which keeps at least 76 dB of SQNR over the kit's resistor and capacitor
corners in the loop model (*Figlin design notes*, section 8.1).

::

   INP --10k--+--[R-2R-R]--> primary pair, 8 units --+                 v1               v2
              |                                      +--> folding --> C1 --> Gm2 --> C2+Rz --> StrongARM -> SR -> FF --+--> BS --> sinc3 --> word, valid
   INN --10k--+---------------> aux pair, 1 unit ----+    nodes  (int1)        (int2)             (cmp)               |
                                                            ^                                                         |
                                                            +--------------- resistor DAC (dac) <---------------------+
   bias: beta multiplier, start-up, PD gating, boosted release     ctl: PD buffer, clock gate, flip-flop clock

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 60 22

   * - Cell
     - Contents
     - View
   * - figlin_int1
     - divider, primary and auxiliary PMOS pairs (8 and 1 units of 10/20 a
       side), degenerated folding sinks and loads, cascodes, C1 of 40 pF as
       antiparallel MIM halves, common-mode feedback to the midpoint of
       the loads' sources and a diode, power-down hold
     - drawn, extracted
   * - figlin_int2
     - degenerated NMOS pair, PMOS loads, C2 of 15 pF in series with Rz of
       520 kOhm, common-mode feedback
     - schematic
   * - figlin_cmp
     - StrongARM, SR latch forced low by PD, retiming flip-flop, buffer
     - schematic
   * - figlin_dac
     - return-to-zero DAC of four 356 kOhm res_high_po halves, each with its
       own switches, and a phase delay that lets the bit settle first;
       every half parked at VREFN in power-down
     - schematic
   * - figlin_bias
     - beta multiplier with start-up and PD gating, mirrors, boosted lines
     - schematic
   * - figlin_ctl
     - PD buffer, clock gate, inverted flip-flop clock
     - schematic
   * - figlin_sinc3
     - sinc3 decimator by 128, 22-bit words
     - RTL, routed by the stock flow

3. Ports
--------

The modulator's top level ``figlin`` (``spice/figlin.spice``) has the ports
below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 36 40

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.95 V
     - supply and ground
   * - INP, INN
     - input
     - 0.1 V common mode (0.05 to 0.15 V), ±200 mV differential
     - electrode inputs, each behind a 10 kOhm electrode
   * - VREFP, VREFN
     - input
     - 1.2 V and 0.2 V
     - DAC references
   * - CLK
     - input
     - VDD logic, 256 kHz, 50% duty
     - sampling clock
   * - PD
     - input
     - VDD logic, high for power-down
     - power-down
   * - BS
     - output
     - VDD logic
     - bitstream, 1 for a positive input, low in power-down, changes on the
       falling CLK edge after each decision

The decimator ``figlin_sinc3`` (``rtl/figlin_sinc3.sv``) has the ports below.
It runs on the modulator's CLK.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the 256 kHz sampling clock; every register takes its rising edge
   * - rst_n
     - input
     - asynchronous reset, active low; clears every register
   * - pd
     - input
     - power-down, high active, sampled on the rising edge
   * - bs
     - input
     - the modulator's bitstream, sampled on the rising edge
   * - word[21:0]
     - output
     - two's-complement word, full scale ±2^20; 0 in power-down and reset
   * - valid
     - output
     - high for one clock with each new word, from the third word after
       release

4. Operating conditions
-----------------------

The specified ranges are a supply of 1.7 to 1.95 V and a temperature of 0 to
70 C. Every figure of section 5 is judged at the corners below. The crossings
of the ranges that are not corners (fast and hot at 1.7 V with low and with
high resistors, fast and hot at 1.95 V with high resistors, and slow and hot
at 1.7 V with low resistors) are run outside CI by ``make crossings``
(*Figlin design notes*, section 6), and every row that their benches hold is
met there, the active current aside, whose limit the specification sets
at tt and 1.8 V. The transistor sine record at -12 dBFS runs outside CI at the
five crossings of 1.7 V and 70 C by ``make crossings-sine``. At commit
263928f it gave 81.11 dB at ff_1v7_lowrc, 77.63 dB at ff_1v7_highrc,
78.85 dB at tt_1v7, 76.84 dB at ss_1v7_lowrc and 76.62 dB at
ss_1v7_highrc, against 68 dB, with no wrong decision.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.7 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.95 V
     - 70 C
     - low
   * - ss_cold_lowrc
     - ss
     - 1.7 V
     - 0 C
     - low

The bench drives the input through the 10 kOhm electrode models, the
references through 1 kOhm into 10 pF, and CLK and PD through 1 kOhm with
5 ns edges. PD is released a quarter period before a rising clock edge.

5. Electrical characteristics
-----------------------------

The figures below come from the clean-clone CI run of commit 263928f
(``HOME= CI=true bash .ci/run``, whole ``signoff run`` on each configuration),
at every corner that a row names. Worst means the worst over the corner's
fixed-seed mismatch samples where a row has samples, and a blank cell is a
corner that the row does not name. The Source column says what was
simulated. "extracted int1" means the extracted first integrator with the
other blocks' schematics (transistor netlists with junction areas and
estimated wire loads), "schematic" a bench that holds no first integrator,
and "model" the real-number model with parameters from block runs at the
same corner. Noise is a ``.noise`` estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient. It holds the DAC in
its return-to-zero phase (CLK high), in which each folding node sees one
half on each reference and no differential current. Held at either bit, the
estimate fails the 10 µVrms limit. The power-down
current is taken at 70 C at each corner.

The specification's rows are given first.

.. Generated by benches/datasheet_tables.py from the run's values.csv. Do not edit.

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 9 9 9 20

   * - Figure (row)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_lowrc
     - Source
   * - In-band SNDR of the transistor bitstream, -12 dBFS at 250 Hz; devices are silent in transient (``conversion_sine``)
     - ≥ 68 dB
     - 73.00
     -
     -
     -
     - extracted int1
   * - Mean of 256 bits after wake-up at plus and minus half-scale DC, against the ideal density (``conversion_dc``)
     - ≤ 5 % of full scale
     - 1.17
     - 1.95
     - 0.391
     - 0.781
     - model and extracted int1
   * - Bit density over 256 cycles, model against transistors, worst of five DC inputs (``model_agreement``)
     - ≤ 2 % of full scale
     - 0.391
     - 0.391
     - 0.781
     - 0.391
     - model and extracted int1
   * - SNDR of the real-number model at -12 dBFS and 250 Hz, with parameters from block simulations at the same corner (``sndr``)
     - ≥ 68 dB
     - 72.17
     - 72.15
     - 72.00
     - 72.77
     - model and extracted int1
   * - Self-checking bench around the model (``decimator_bench``)
     - ≤ 0
     - 0
     -
     -
     -
     - RTL in Icarus
   * - Outputs that are unknown after reset (``decimator_reset``)
     - ≤ 0
     - 0
     -
     -
     -
     - RTL in Icarus
   * - Worst setup slack of the routed decimator, slow and fast corners (``decimator_setup_slack``)
     - ≥ 0 ns
     - 973.0
     -
     -
     -
     - routed netlist
   * - Worst hold slack of the routed decimator, slow and fast corners (``decimator_hold_slack``)
     - ≥ 0 ns
     - 0.269
     -
     -
     -
     - routed netlist
   * - Violations left by the detailed router (``decimator_route``)
     - ≤ 0
     - 0
     -
     -
     -
     - routed netlist
   * - HD3 of the first transconductor, 200 mVpp differential at 1 kHz, every corner with fixed-seed mismatch (``hd3``)
     - ≤ -64 dBc
     - -84.66
     - -79.51
     - -87.27
     -
     - extracted int1
   * - Stretch goal for the HD3 of the first transconductor (``hd3_stretch``)
     - ≤ -75 dBc
     - -84.66
     - -79.51
     - -87.27
     -
     - extracted int1
   * - HD3 of a plain pair of equal current and gm, less that of the cancelled transconductor (``hd3_benefit``)
     - ≥ 18 dB
     - 28.14
     -
     -
     -
     - extracted int1
   * - Half-scale DC input at power-down release, mean of the 128 bits from 100 us against the next 128 bits (``wake``)
     - ≤ 3 % of full scale
     - 0.781
     - 0.781
     - 0.781
     - 0.781
     - model and extracted int1
   * - Bias current from zero to within 5% of its final value after power-down release (``bias_startup``)
     - ≤ 20 µs
     - 10.63
     - 12.24
     - 8.99
     - 12.69
     - extracted int1
   * - Input-referred noise from 0.5 Hz to 1 kHz, .noise estimate of the first integrator with the DAC held at one state (``noise``)
     - ≤ 10 µVrms
     - 8.28
     - 7.92
     - 8.84
     - 8.05
     - extracted int1, .noise estimate
   * - Stretch goal for the input-referred noise (``noise_stretch``)
     - ≤ 7 µVrms
     - 8.28
     - 7.92
     - 8.84
     - 8.05
     - extracted int1, .noise estimate
   * - Mean current from the supply and reference pins while converting, taken from a transient (``active_current``)
     - ≤ 50 µA
     - 47.52
     -
     -
     -
     - extracted int1
   * - Current from the supply and reference pins in power-down at 70 C, taken from a transient (``pd_current``)
     - ≤ 200 nA
     - 5.77
     - 1.41
     - 40.56
     - 1.41
     - extracted int1
   * - Common-mode loop of the first integrator, with its loads in place (``cmfb1_phase_margin``)
     - ≥ 45 °
     - 77.22
     - 76.01
     - 80.90
     - 81.21
     - extracted int1, servo
   * - Common-mode loop of the second integrator, with its loads in place (``cmfb2_phase_margin``)
     - ≥ 45 °
     - 76.68
     - 77.29
     - 76.26
     - 77.81
     - extracted int1, servo

Every row above is met. The two stretch rows are printed and gate nothing,
and the noise stretch goal is missed at every corner. The sine record's
2048 clocks hold eight in-band bins, so its figure moves by several dB
from one record to the next. Records at tt with the input common mode
moved by 1 and 2 mV either way read 77.36 to 79.41 dB (*Figlin design
notes*, section 8.15). The same sine over 8192 clocks (``make sine-long``
at commit 2e0b814, outside CI, on the former common-mode reference and
before the DAC's phase stages were cut to one) gives 80.29 dB at tt with no
wrong decision. The hd3 rows run at tt, ss_cold and ff_hot with 10 samples
each. The drawn first integrator's own
configuration gives the same hd3 figure on its extraction (``hd3_extracted``,
-79.51 dBc at ss_cold, sample 6), with its DRC and LVS clean and its planted
layout fault caught (SIGNOFF PASS in the same run).

The project's own rows follow. They hold the measurement floors, headroom,
the comparator's timing, the trust of each whole-loop record, and the
offsets and common-mode errors under mismatch.

.. Generated by benches/datasheet_tables.py from the run's values.csv. Do not edit.

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 9 9 9 20

   * - Figure (row)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_lowrc
     - Source
   * - Least \|VDS\| of the int1 loads while converting a half-scale input (``int1_headroom``)
     - ≥ 0.1 V
     - 0.283
     - 0.263
     - 0.272
     - 0.149
     - model and extracted int1
   * - VDD less the highest int1 output voltage from power-down release on, both wake-up records (``int1_peak``)
     - ≥ 0 V
     - 0.423
     - 0.473
     - 0.381
     - 0.421
     - model and extracted int1
   * - HD3 of a linear resistor on the hd3 record, the measurement's floor (``hd3_floor_linear``)
     - ≤ -100 dBc
     - -167.3
     - -163.9
     - -173.6
     -
     - extracted int1
   * - HD3 of int1's folding stage and loads fed by an ideal sine current (``hd3_floor_fold``)
     - ≤ -70 dBc
     - -94.97
     - -90.68
     - -102.2
     -
     - extracted int1
   * - StrongARM decision time for a 1 mV input (``cmp_decision``)
     - ≤ 100 ns
     - 1.67
     - 2.42
     - 1.26
     - 2.43
     - extracted int1 as DAC load
   * - Larger of the DAC turn-on and turn-off spreads between a 300 mV and a 1 mV decision, on the differential DAC current (``dac_edge_spread``)
     - ≤ 1 ns
     - 0
     - 0
     - 0
     - 0
     - extracted int1 as DAC load
   * - DAC turn-on after the falling clock edge, at half the active differential current (``dac_on_delay``)
     - ≤ 10 ns
     - 4.45
     - 5.52
     - 3.34
     - 5.45
     - extracted int1 as DAC load
   * - Time by which the bit settles at the DAC before its delayed phase (``dac_bit_lead``)
     - ≥ 1 ns
     - 1.87
     - 2.33
     - 1.39
     - 2.33
     - extracted int1 as DAC load
   * - Bits against the sign of the comparator's input beyond 5 mV, sine record (``sine_wrong_decisions``)
     - ≤ 0
     - 0
     -
     -
     -
     - extracted int1
   * - Bits against the sign of the comparator's input beyond 5 mV, both half-scale wake-up records (``wake_wrong_decisions``)
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - model and extracted int1
   * - Bits against the sign of the comparator's input beyond 5 mV, the five transistor records of the agreement row (``model_wrong_decisions``)
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - model and extracted int1
   * - Input-referred offset of int1 and the DAC, from the DAC balance at zero input, fixed-seed mismatch (``int1_offset``)
     - ±8 mV
     - -2.45
     - -2.28
     - -2.76
     - -2.33
     - extracted int1, servo
   * - Comparator input offset behind int2's output impedance, fixed-seed mismatch (``cmp_offset``)
     - ±30 mV
     - 19.00
     - 19.00
     - 19.00
     - 19.00
     - schematic
   * - Int1 output common mode against its reference, fixed-seed mismatch (``cm1_error``)
     - ±25 mV
     - 8.06
     - 7.69
     - 9.07
     - 7.89
     - extracted int1, servo
   * - Int2 output common mode against its reference, fixed-seed mismatch (``cm2_error``)
     - ±50 mV
     - -12.95
     - -16.24
     - -9.20
     - -16.70
     - extracted int1, servo
   * - Read-back error of a bench-only known differential current in the offset deck (``offset_readback``)
     - ±2 %
     - -0.133
     - -0.174
     - -0.101
     - -0.178
     - extracted int1, servo
   * - Largest DAC switch resistance against its resistor half (``dac_switch``)
     - ≤ 1 %
     - 0.517
     - 0.613
     - 0.457
     - 0.822
     - extracted int1, servo
   * - Least int1 folding cascode current, full-scale input and the DAC's active half with the minority bit (``cascode_min_current``)
     - ≥ 3 µA
     - 5.02
     - 3.28
     - 8.19
     - 5.22
     - extracted int1

Both configurations ended in SIGNOFF PASS. The run took 4050 s of wall
time and 436 CPU-minutes on 8 cores, with the configurations one after the
other and never more simulations than cores.
The planted faults of the run were each caught: the bias without its
start-up device fails ``bias_startup`` (60 us), one auxiliary unit left out
of the drawn first integrator fails the model's ``sndr`` row (59.01, 57.74,
59.61 and 58.65 dB at tt, ss_cold, ff_hot and ss_cold_lowrc), a settling
count of 25 clocks fails ``decimator_bench`` (5359 failures), and the
auxiliary drains wired to the uncrossed folding nodes fail the first
integrator's LVS.

6. Real-number model
--------------------

The model (``model/figlin_model.sv``) integrates the loop's equations on
real numbers in 50 fixed sub-steps of each clock period. It runs in Icarus
Verilog (``iverilog -g2012``). Voltages and currents are differential, and
the DAC drives the active level of the bit held by the flip-flop during the
low half of the clock.

::

   int1:  C1 dv1/dt           = w (Gm1 (vin + Vos + vn) + g2 vin^2 + g3 vin^3 + Idac) - G1 v1
   int2:  C2 (1 + Rz G2) dvc2/dt = w Gm2 v1 - G2 vc2
          v2 = (vc2 + Rz w Gm2 v1) / (1 + Rz G2)
   cmp:   bit = v2 > Vcmp at each rising clock edge
   DAC:   Idac = Idac1 or Idac0, from the bit, from t_on after the falling edge
          to t_off after the next rising edge, and 0 otherwise (BS changes at t_on)
   wake:  w = 1 - exp(-3 t / t_wake) from PD release, w = 0 and the loop empty in power-down

The input noise vn is white plus flicker/f^alpha, drawn once a clock period
from a seeded generator. The flicker part is a bank of fourteen first-order
processes, one every half decade from 0.01 Hz, whose variances sum to the
fitted 1/f^alpha density. The model bench (``benches/model_bench.py``)
measures every parameter at the corner it runs, through the sign-off's
netlists, with the decks in ``benches/model/`` and the start-up bench. No
parameter is typed in. The table below gives the parameters at each corner
(the model bench of the CI run of section 5).

.. Generated by benches/datasheet_tables.py from the run's model bench printouts. Do not edit.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_lowrc
   * - Gm1, short-circuit current per source volt (µS)
     - 6.872
     - 6.395
     - 7.464
     - 7.668
   * - C1 (pF)
     - 43.21
     - 48.08
     - 38.59
     - 38.61
   * - int1 DC gain Gm1/G1 (dB)
     - 48.0
     - 48.1
     - 47.2
     - 46.1
   * - HD3 of the fitted transfer at 200 mVpp (dBc)
     - -96.2
     - -83.9
     - -110.9
     - -104.0
   * - DAC active level Idac/Gm1 (mV)
     - 386.4
     - 374.7
     - 400.9
     - 412.8
   * - DAC full scale over a period (mV)
     - 192.9
     - 187.0
     - 200.2
     - 206.1
   * - Gm2 (µS)
     - 1.576
     - 1.445
     - 1.751
     - 1.929
   * - int2 DC gain (dB)
     - 43.0
     - 42.7
     - 43.3
     - 43.1
   * - Rz (kΩ)
     - 521.1
     - 566.5
     - 470.7
     - 424.2
   * - C2 (pF)
     - 15.03
     - 16.87
     - 13.30
     - 13.30
   * - tau_z (clock periods)
     - 2.01
     - 2.45
     - 1.60
     - 1.44
   * - Input noise, 0.5 Hz to 1 kHz (µVrms)
     - 8.28
     - 7.92
     - 8.84
     - 8.05
   * - DAC turn-on after the falling clock edge (ns)
     - 4.46
     - 5.97
     - 3.34
     - 5.45
   * - DAC turn-off after the rising clock edge (ns)
     - 1.78
     - 2.48
     - 1.25
     - 2.45
   * - Bias start-up, t_wake (µs)
     - 10.6
     - 12.2
     - 9.0
     - 12.7

The offsets of int1 and of the comparator are below 1 uV at every corner,
because these runs hold no mismatch. The model's cubic term comes from a DC
fit, which reads the third harmonic 5 dB lower than the hd3 bench does at
1 kHz (*Figlin design notes*, section 7.1).

The model is compared with the whole transistor modulator at five DC inputs
by the wakeup bench (``benches/wakeup_bench.py``), whose two half-scale
records also give the wake-up rows. Both are released from power-down with
the same timing, and the density of the 256 bits from 100 us after release
is taken from each. The bench makes the block runs at its own corner, so the
model's parameters there are those of the table above. The transistor
records run at the loop's truncation tolerance (trtol=3, chgtol=1e-16), and
no bit in them goes against a comparator input beyond 5 mV. The table below
gives both densities side by side, from the same run.

.. Generated by benches/datasheet_tables.py from the run's wakeup bench printouts. Do not edit.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Input (FS)
     - tt, model / transistors
     - ss_cold
     - ff_hot
     - ss_cold_lowrc
   * - -0.75
     - 0.10938 / 0.10938
     - 0.09766 / 0.10156
     - 0.12500 / 0.12500
     - 0.14062 / 0.13672
   * - -0.50
     - 0.24219 / 0.24219
     - 0.23438 / 0.23438
     - 0.25391 / 0.24609
     - 0.25391 / 0.25781
   * - 0
     - 0.50000 / 0.49609
     - 0.50000 / 0.50000
     - 0.50000 / 0.50000
     - 0.50000 / 0.49609
   * - +0.50
     - 0.75781 / 0.76172
     - 0.76953 / 0.76953
     - 0.75000 / 0.75000
     - 0.74219 / 0.74609
   * - +0.75
     - 0.89062 / 0.89062
     - 0.90234 / 0.90234
     - 0.87500 / 0.87500
     - 0.86328 / 0.86328
   * - Worst difference (% of FS)
     - 0.39
     - 0.39
     - 0.78
     - 0.39

One count in 256 bits is 0.39% of full scale, so the model and the
transistors agree to within two counts at every corner, against the 2% limit.
The wakeup bench makes its five records one after another on one core, and
took 33 to 36 minutes a corner in the CI run. The model bench, which makes
the block runs and the model's sine alone, took about 2 minutes a corner.

7. Decimator
------------

The decimator (``rtl/figlin_sinc3.sv``) is a sinc3 filter by 128 in the
integrator and comb form. Its three integrators run at the clock rate on
the bitstream taken as 0 and 1, its three combs at 2 kHz, and every register
is 22 bits wide. The integrators wrap, which is exact, because a sinc3 by 128
of a 0/1 stream lies between 0 and 2^21. The output is that sum less 2^20,
so a stream of ones gives +2^20, a stream of zeros -2^20, and half ones 0.
The filter's gain at DC is therefore 2^20 per unit of full scale, and its
group delay is 190.5 clocks (744 us).

Its timing after power-down release is given below. PD is sampled on the
rising clock edge, and so is BS, half a period after it changed on the
falling edge.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Event
     - Rising edge after release
     - Time after release
   * - bits discarded while the analog front end settles
     - 1 to 26
     - 1.0 to 98.6 us
   * - first kept sample
     - 27
     - 102.5 us
   * - word 1 and word 2, valid low
     - 154 and 282
     - 0.60 and 1.10 ms
   * - word 3, valid high for one clock
     - 410
     - 1.60 ms
   * - each further word, with valid
     - every 128
     - every 500 us

The times assume that PD falls a quarter period before a rising edge, as in
the benches. Word n is registered on the edge that takes kept sample 128n,
and holds until the next word. The state is held clear in power-down and
through the 26 discarded clocks, so the third word is the first whose 382
taps all fall on kept samples. PD clears the outputs (word 0, valid low) on
the next rising edge, and rst_n clears them at once.

The logic bench (``tb/figlin_sinc3_tb.sv``) runs the real-number model on
its typical parameters into the decimator and compares every word with a
direct convolution of the same bits with the 382 taps. It releases power-down
six times at different clock phases, with a -12 dBFS sine, DC at ±0.75 of
full scale, and all-ones and all-zeros streams that must give exactly
±2^20, and it checks the valid timing clock by clock. The reset test
(``tb/figlin_sinc3_reset_tb.sv``) checks every output bit for X or Z after
each edge and each change of rst_n or PD, through power-on reset, power-down
cycles and reset while running, with BS unknown whenever it is not sampled.
The flow script (``flow/decimator_flow.sh``) takes the decimator through the
kit's stock OpenROAD flow on sky130hd to detailed routing, then times the
routed block at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
corners, each alone, with the flow's own extraction and a 5% derate on cells
and nets, early and late. The clock is the 256 kHz sampling clock. BS
arrives half a period after the rising edge plus 100 ns, PD must settle a
quarter period ahead of the edge, and the words are taken a quarter period
after it. The results are given below (the CI run of section 5).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Logic bench failures (``decimator_bench``), of 58 words
     - 0
     - 0
   * - Unknown output bits (``decimator_reset``), of 4420 checks
     - 0
     - 0
   * - Setup slack, worst of slow and fast (``decimator_setup_slack``)
     - 973.05 ns (slow corner; fast 975.36 ns)
     - at least 0 ns
   * - Hold slack, worst of slow and fast (``decimator_hold_slack``)
     - 0.269 ns (fast corner; slow 0.814 ns)
     - at least 0 ns
   * - Violations after detailed routing (``decimator_route``)
     - 0
     - 0
   * - Standard cells, without taps and fill
     - 1512
     -
   * - Core area
     - 30,589 um2 (45% used)
     -

The planted fault ``sinc3_settle_count`` (``tests/faults/sinc3_settle_count.patch``)
counts 25 settling clocks instead of 26, and the logic bench must fail on it.

8. Plots
--------

The plots below are drawn by ``make plots`` (``benches/plots.py``) from
simulation output.

The model's bitstream spectrum at its worst corner, ff_hot, is shown first.
It was drawn by ``make plots`` on the circuits and benches of commit
263928f, from its own model bench run at every corner, whose parameters and
SNDR (72.00 dB at ff_hot) are those of the CI run of section 5. The
-12 dBFS tone sits on bin 64 of 65536 clocks, and the in-band floor rises at
40 dB a decade, as the second-order loop shapes it, above the flat floor of
the input noise.

.. image:: model_spectrum.png

HD3 of the first transconductor against the input level at tt, beside the
plain pair of equal current and gm, is shown next. It comes from ``signoff
sim signoff/figlin.toml hd3 --corner tt --samples 0 --at
amp=0.0125,0.025,0.05,0.075,0.1`` in the same ``make plots``, on
the extracted first integrator with the return-to-zero DAC driven as in the
loop. The cancelled stage reads -108.5, -103.2, -89.7, -77.6 and -63.5 dBc at
50, 100, 200, 300 and 400 mVpp, against -85.7 to -49.4 dBc for the plain
pair. The benefit row is specified at 200 mVpp. At 400 mVpp, twice that
level, the sweep reads 14.2 dB and ``signoff sim`` prints the row as missed
there.

.. image:: hd3_level.png

The means of 128-bit windows after power-down release at the five DC inputs
of the model_agreement row are shown next, for the transistors (solid) and
the model (dashed) at tt, from the wakeup bench run of the same ``make
plots``. Both settle
within the first window. The dotted line marks the start of the agreement
window at 100 us.

.. image:: wake_windows.png

The drawn first integrator (370.7 by 382.3 um) is shown last, drawn by
``make layout-png``.

.. image:: figlin_int1_layout.png

9. Later work
-------------

Chopping the input pairs would move their flicker noise out of the band.
The input noise is 8.84 uVrms at the worst corner (ff_hot) against the
10 uVrms limit and the 7 uVrms stretch goal, and the input pairs' flicker
noise is the largest share of the noise budget (*Figlin architecture*,
section 4). Chopping is later work and is not part of this design.
