.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Figlin design notes
===================

Each entry is a failure met while designing, with its cause and the fix that
was made. The bench and corner that showed it are named.

1. First integrator
-------------------

1.1 CMFB output range
   A five-transistor difference-difference CMFB could not pull CMO down to
   the 0.37 V that the load gates need at tt, so the output common mode sat
   50 mV low. A push-pull output stage and wider loads, each side in its own
   well, fixed it (CMO at 0.61 V at tt and 0.48 V at ss_cold).

1.2 Common-mode loop with two high-impedance poles
   The floating C1 leaves the outputs with almost no common-mode
   capacitance. Miller capacitors of 1 pF from each output to CMO split the
   poles, and the stability bench gives 72 degrees.

1.3 DC gain of 44 dB
   The loads' output resistance (12.5 MOhm against 119 MOhm on the cascode
   side) set the gain. Load fingers of 60/3.5 raised it to 53 dB, because the
   kit's pfet_01v8 model gives about twice the output resistance at
   L = 3.5 um as at 5 to 12 um. Load lengths of 12 and 20 um and longer
   cascodes gave 44 to 45 dB. The plan's 60 dB is not reached (see the
   pending list).

1.4 Input noise of 11.4 uVrms at tt
   Flicker noise of 22/10 folding sinks gave about 6 uVrms each. Sinks of
   88/20 brought the noise bench to 8.1 uVrms.

1.5 Output peak above the load knee at the headroom crossing
   With 4 x 60/12 loads the 1.374 V peak at slow transistors, 0 C, 1.7 V and
   low resistors and capacitors sat above the 1.365 V knee. The lower current
   density of 8 x 60/3.5 loads moved the knee to 1.415 V.

1.6 Gm1 read half its value
   The current through the 0 V source that joins the outputs is half the
   differential current, so Gm1 first read 7.5 uS and the plain pair was
   trimmed to it. The hd3 deck now doubles the joined current.

1.7 HD3 record refused
   The measurement refused the raw record because the fs/2 DAC square wave
   was larger than the 1 kHz fundamental. The record is averaged over each
   DAC period (8 samples) before the FFT, which nulls the square wave and
   its harmonics.

2. Bias and second integrator
-----------------------------

2.1 Trapezoidal ringing on lightly loaded lines
   The start-up bench's line currents alternated between 0 and 2 uA from
   one time point to the next. The bench uses Gear integration.

2.2 Length outside the model bins
   pfet_01v8 at L = 30 um gave "could not find a valid modelname", because
   the bins stop at 20 um. The weak start-up pull-up is two stacked L = 20
   devices.

2.3 Boost drove degenerated lines to VDD
   A large release boost on the ISRC lines pulled both to VDD, overloading
   int1's sinks and moving int2's common-mode reference. The ISRC2 boost was
   removed and the ISRC1 boost cut to about 2.7 times.

2.4 int2 common-mode loop unstable
   The CMFB drove the whole load, with 2.7 pF of gates on CMI, and the phase
   margin was -16 degrees. The load is split into a fixed 0.8 uA part and a
   0.2 uA part driven by the CMFB (87 degrees).

2.5 int2 common-mode error of 95 mV
   W = 1 and W = 3.75 devices fall in different model bins, so a mirror
   ratio of 0.27 came out as 0.56. Repeated unit devices brought the error
   to 13 mV.

2.6 int2 DC gain of 41.5 dB
   L = 2 input devices limited the output resistance. L = 8 gives 43 dB.

2.7 Stability bench at a wrong operating point
   With VREFP equal to VREFN one DAC switch was nearly off, int1 sat 0.26 V
   off balance and int2 saturated. The bench parks the DAC.

2.8 Phase read from a wrapped angle
   A loop whose phase rose read 344 degrees. The sweep starts at 1 mHz and
   the phase is wrapped into (-360, 0], so a leading loop reads as unstable.

2.9 int1's common-mode wake-up disturbs the bias lines
   In power-down int1's load gates float near VDD. After release the CMFB
   slews about 48 pF of gates with about 0.5 uA, the int1 output common mode
   sits near 0.2 V for 20 to 30 us, and the kick through the gate
   capacitances held bias_startup at 26 to 39 us. A pull-down on CMI now
   acts only while both int1 outputs are below 0.5 to 0.6 V, sinking 11 to
   16 uA, and switches itself off as the outputs recover. The start-up
   bench settles in 9.8, 11.1 and 8.8 us at tt, ss_cold and ff_hot.

2.10 Start-up pull-up outside the model's range
   The 0.42/20 pull-up of the start-up branch failed BSIM4's parameter
   check ("Pclm negative") at ss, which the benches do not stop on. Four
   stacked 0.42/10 devices carry the same current (0.27 uA at tt, 0.40 uA
   at ff).

2.11 ISRC1 overshoot with high resistors and capacitors
   At ff with high resistors and capacitors the boost timer runs longest
   while the transistors are fastest, so ISRC1 overshot and recovered
   slowly through its degeneration (14 us). A narrower boost device (1.2 um
   instead of 1.5 um) brought the worst crossing to 12.3 us.

3. Comparator, DAC and control
------------------------------

3.1 PMOS leakage in power-down
   pfet_01v8 at L = 0.15 um leaks about 28 nA per um of width at ff_hot, and
   the first DAC drew 39 nA from VDD in power-down. Every logic and
   StrongARM PMOS is at L = 0.35 um, and the DAC draws 0.04 nA.

3.2 Kickback through Rz
   With a 2/0.5 input pair and no input capacitance, kickback through int2's
   520 kOhm drove a +1 mV input to -3 to -12 mV and dipped the common mode
   by 120 to 205 mV. A 1/0.5 pair, a 1/0.15 tail and 100 fF of MIM on each
   input fixed it.

3.3 Latch hysteresis
   With the NAND latch directly on the StrongARM outputs, the state-dependent
   load made decisions of up to 1 mV follow the previous bit. Two inverters
   on each side fixed it.

3.4 Wrong sign at default tolerances
   At ngspice's default tolerances the comparator bench stepped over the
   regeneration and returned the wrong sign for 1 mV. The comparator bench
   sets trtol=1 and reltol=1e-5. Those settings cost ten times the CPU
   time in the whole-loop benches, which first kept the defaults on the
   argument that a wrong decision near zero input is shaped by the loop
   like quantisation noise. That argument failed (4.6).

3.5 Delayed clock too early
   The slow-ramp inverter switches below VDD/2, so CLKD rose 239 ns after
   CLKC at tt. A 0.53 pF capacitor instead of 0.4 pF gives 294 ns. This
   delay line was later removed (4.3).

4. Top level and benches
------------------------

4.1 Stop time given as a parameter
   The sine bench's ``tran`` line read its stop time from a ``.param``
   expression inside ``.control``, which ngspice does not expand, so the run
   stopped with "TSTOP is invalid". The stop time is now written out.

4.2 Sine record longer than its time-out
   The 8192-clock record took longer than 30 minutes of one core, against an
   estimate of 5 to 8 minutes. The modulator has 232 transistors, and each
   clock takes about 80 time points of about 6 Newton iterations. A 200 ns
   maximum step saved 20%, and Gear integration cost 70% more. The bench has
   a 60-minute allowance, and a 200 ns maximum step.

4.3 SNDR of 28 dB with a white in-band floor
   The first 8192-clock sine run at tt gave 27.8 dB, with a flat floor near
   -50 dB in band and only 91% of the bits agreeing with the sign of int2's
   output at the sampling edge. The DAC edges of that run spread from 250
   to 400 ns after the clock, and some moved at the falling clock edge.
   The cause was the RC delay line of CLKD. Its slow ramp lets ngspice take
   steps of 15 to 50 ns through the delay inverter's transition, and the
   flip-flop's latches, whose node capacitances are a few fF, then settle
   in whichever state Newton's iterations reach, because the capacitors'
   companion conductance is negligible at such steps. The DAC edge landed
   on the time grid, a timing error of tens of ns, and latches flipped with
   their clock low. Steps of at most 5 ns fixed it at five times the CPU
   time, and tighter tolerances (trtol=1) or Gear integration did not.
   The flip-flop is now clocked by the falling edge of CLK, which is a
   breakpoint of the clock source, so every logic edge follows a clock
   edge within a few ns. The excess loop delay becomes half a period. The
   sign-quantiser model of the loop (``benches/loop_model.py``, -12 dBFS)
   gives 73.1 dB SQNR at half a period and tau_z = 2.7T, 71.9 dB at 2.0T
   and 75.8 dB at 3.3T, against 81.6 dB at 0.08T and 2T, with a 40% larger
   int1 swing. Rz was raised from 520 kOhm to 700 kOhm (tau_z of 2.7T at tt,
   2.1T to 3.4T over the resistor and capacitor corners). The edges now
   fall within 2 ns of the clock edge.
   This change was made before chgtol (4.5) and reltol (4.6) were found to
   matter, so part of what was blamed on the delay line may have been the
   same numerical error. The 300 ns delay line has not been rerun with both
   settings, and should be before the falling-edge clock and its 8 dB of
   lost SQNR are kept.

4.4 Bits read at their own transition
   With the retimed bit changing half a period after the clock, the post
   scripts still read each bit half a period after its edge, exactly at the
   transition, and the wake-up bench read densities of 0.85 and 0.39 for
   inputs of plus and minus half scale. Bits are now read three quarters
   of a period after their edge.

4.5 SNDR of 17 dB with latches flipping at clock edges
   The first sine run with the falling-edge clock gave 17.0 dB, with 6.7%
   of the bits disagreeing with the sign of int2's output, some by tens of
   mV. The SR latch and the flip-flop changed state in single steps of 1
   to 14 ns in which none of their inputs moved, at the clock source's
   breakpoints. Their node charges, a few fF at 1.8 V, lie below ngspice's
   default chgtol of 1e-14 C, so the truncation-error control ignored them.
   With chgtol=1e-16 in the whole-modulator decks a 1 ms run kept only two
   disagreeing bits, at 0.7 and 2.2 mV, for 20% more CPU time. Gear
   integration, a smaller xmu and a 20 ns maximum step each left gross
   errors or cost more.

4.6 SNDR of 37.6 dB with a white in-band floor
   With the falling-edge clock and chgtol=1e-16 the 8192-clock sine run at
   tt gave 37.6 dB. Its in-band spectrum was flat at about -61 dB per bin,
   and about 1% of its bits went against the sign of int2's output at their
   clock edge, some at 20 mV. The cause was ngspice's truncation-error
   control at its default trtol of 7. Between decisions it let the
   integrator nodes take steps whose error is large against the few
   millivolts that a decision turns on. Tighter vntol and abstol left the
   floor in place and Gear integration made it worse, while trtol=3 removed
   both the floor and the wrong decisions for about twice the CPU time (the
   tolerance runs of the design review of the first transistor loop).
   The whole-loop decks (sine, wakeup and current) now set chgtol=1e-16
   and trtol=3. The sine and wakeup posts print ``wrong_decisions``, the
   bits against the sign of the comparator's input where it exceeds 5 mV
   at their clock edge, and two project rows hold it at 0.
   At trtol=3 the 8192-clock record needs about 100 minutes of one core,
   so the sine row runs on 2048 clocks with the tone on bin 2, and the
   8192-clock record is ``make sine-long``. On bin 2 the Hann window spreads
   the tone into the bins of DC, so the SNDR measurement now fits and
   subtracts the tone and the mean before it takes the spectrum. The run
   ``signoff sim signoff/figlin.toml sine --corner tt`` gave 73.9 dB with no
   wrong decision in 25 minutes (74.0 dB with the measurement of 4.7), and
   the wakeup bench kept no wrong decision at any of the four corners.

4.7 8192-clock record read 53.6 dB
   The first ``make sine-long`` run read 53.6 dB with no wrong decision,
   while 2048-clock stretches of the same bitstream read between 40.7 and
   75.8 dB. Every stretch that read about 40.7 dB held one count more of one
   level than of the other, and the ideal loop model cut at such a clock
   read 40.5 dB too, so the fault was in the measurement. The SNDR
   measurement fitted the tone and the plain mean of the record. The
   plain mean moves by one count with the loop's state at the record's
   ends, where the Hann window is zero, so subtracting it left a false
   constant in the windowed spectrum, on the first bins. The fit is now
   weighted by the window, which nulls the constant and the tone in the
   windowed spectrum, and a test cuts the model's bitstream at several
   clocks. The same record then reads 73.4 dB, and the previous method,
   which left the bins of DC out and needs the tone well above them, reads
   73.4 dB on it too.

4.8 hd3 record shortened too far
   The hd3 bench simulated a second first integrator in every mismatch
   sample for its folding floor, and its record was 0.5 ms of settling and
   four tone periods. The floors now run once per corner without mismatch
   in a bench of their own (``hd3_floor``), with project rows that keep the
   linear element's floor below -100 dBc and the folding stage's below
   -70 dBc. A record of two periods after 0.25 ms, and one of one period
   after 0.5 ms, read the worst ss_cold sample 5.7 to 6.5 dB higher than
   four periods after 0.5 ms (-80.2 and -81.0 against -86.7 dBc), because a
   mismatched sample is still drifting when the record starts, while the
   nominal run agreed within 0.4 dB in every case. Two periods after
   0.5 ms read -86.0 dBc. That record is used, and the ten ss_cold samples
   take 1.6 minutes of wall time instead of 3.0 on this machine (``signoff
   sim signoff/figlin.toml hd3 --corner ss_cold``, with ``--at settle=...``
   and ``--at periods=...`` for the others). At tt the cancelled stage sits
   far below the folding floor, and its nominal figure moves with the
   record (-96.7 dBc on two periods, -104.4 dBc on four), so the benefit
   there reads 35.6 or 43.2 dB against the limit of 18 dB.
