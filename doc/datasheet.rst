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
not depend on the decision time. The zero of int2 (tau_z = Rz C2, about 2.7
clock periods at tt) keeps the loop stable with that delay.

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
       antiparallel MIM halves, common-mode feedback, power-down hold
     - drawn, extracted
   * - figlin_int2
     - degenerated NMOS pair, PMOS loads, C2 of 15 pF in series with Rz of
       700 kOhm, common-mode feedback
     - schematic
   * - figlin_cmp
     - StrongARM, SR latch forced low by PD, retiming flip-flop, buffer
     - schematic
   * - figlin_dac
     - two res_high_po resistors switched between VREFP and VREFN, parked at
       VREFN in power-down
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
high resistors, and fast and hot at 1.95 V with high resistors) are run
outside CI by ``make crossings`` (*Figlin design notes*, section 6).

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

RESULTS

6. Real-number model
--------------------

MODEL

7. Decimator
------------

DECIMATOR

8. Plots
--------

PLOTS

9. Later work
-------------

Chopping the input pairs would move their flicker noise out of the band.
The input noise is 8.6 uVrms at the worst corner against the 10 uVrms limit
and the 7 uVrms stretch goal, and the input pairs' flicker noise is its
largest share. Chopping is later work and is not part of this design.
