Figlin comparator threshold staircase for the real-number model
.include @header@
.include @netlist@

* ---------------------------------------------------------------------------
* cmp_offset.sp : comparator decisions on a slow staircase
* ---------------------------------------------------------------------------
.param period = 3.90625u
.param vc     = 1.0
.param center = @center@
.param step   = @step@
.param rise   = @rise@

Vdd   vdd   0 {vdd}

* ---------------------------------------------------------------------------
* Ideal clocks and staircase
* ---------------------------------------------------------------------------
* CLKD rises 0.08T after CLKC, as the retiming clock does. The differential
* input climbs RISE steps from CENTER - RISE*STEP/2 and falls back, each
* step taken 0.75T after a rising edge, so edge k reads the step set before it.
Vclkc ckc_s 0 pulse(0 {vdd} {period} 1n 1n {period/2-1n} {period})
Rclkc ckc_s ckc   100
Vclkd ckd_s 0 pulse(0 {vdd} {1.08*period} 1n 1n {period/2-1n} {period})
Rclkd ckd_s ckd   100
Vcpd  cpd   0 0
Bstep stp   0 v = {center} + {step}*(min(floor(time/{period} + 0.25), {2*rise} - floor(time/{period} + 0.25)) - {rise/2})
Rstp  stp   stpf  1k
Cstp  stpf  0     1p
Esp   sp_s  0 vol = {vc} + v(stpf)/2
Esn   sn_s  0 vol = {vc} - v(stpf)/2

* int2 output impedance, Rz of 520 kOhm split around a floating 15 pF C2
Rsp   sp_s  c2p   5k
Rsn   sn_s  c2n   5k
Cc2   c2p   c2n   15p
Rzp   c2p   v2p   260k
Rzn   c2n   v2n   260k
Xcmp  vdd 0 v2p v2n ckc ckd cpd q                        figlin_cmp
Cq    q     0     20f

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_v2p   v2p   0 8f
Cw_v2n   v2n   0 8f
Cw_ckc   ckc   0 10f
Cw_ckd   ckd   0 6f

.control
set num_threads=1
set numdgt=10
set wr_singlescale
save v(q) v(stpf)

* The decision is regenerated from a fraction of a millivolt, so the
* tolerances are those of the comparator bench.
option trtol=1 reltol=1e-5
tran 1n @tstop@ 0 50n
wrdata cmp_offset.dat v(q) v(stpf)
.endc
.end
