* Figlin wake-up at one DC input

* ---------------------------------------------------------------------------
* wakeup.sp : power-down release at a DC input
* ---------------------------------------------------------------------------
* benches/wakeup_bench.py fills in the fields between at signs, once for
* each of the five DC inputs.
.include @header@
.include @netlist@
.include @root@/spice/figlin.spice
.include @root@/benches/fixture.spice

* Whole-loop tolerances. At the default chgtol and trtol the step passes over
* latch edges and integrator drift, and bits go against the comparator input.
* KLU solves the same matrices about 14% faster than the default solver.
.option chgtol=1e-16 trtol=3 klu

.param tclk   = 3.90625u
.param trel   = 10u
.param vcm    = 0.1
.param vdc    = @input@

Vdd   vdd   0 {vdd}
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0.2
Vsp   sp    0 {vcm + vdc/2}
Vsn   sn    0 {vcm - vdc/2}
Vclk  clk   0 PULSE(0 {vdd} {trel + tclk/4} 5n 5n {tclk/2 - 5n} {tclk})
Vpd   pd    0 PWL(0 {vdd} {trel} {vdd} {trel + 5n} 0)

Xfix vdd 0 sp sn vrefp vrefn clk pd bs figlin_fixture

.control
set num_threads=1
set wr_singlescale
save v(clk) v(pd) v(bs) v(xfix.xdut.v1p) v(xfix.xdut.v1n) v(xfix.xdut.v2p) v(xfix.xdut.v2n) v(xfix.xdut.xint1.ldp) v(xfix.xdut.xint1.ldn)
tran 20n 1.12m 0 50n
wrdata @record@ v(clk) v(pd) v(bs) v(xfix.xdut.v1p)-v(xfix.xdut.v1n) v(xfix.xdut.v2p)-v(xfix.xdut.v2n) v(xfix.xdut.xint1.ldp)-v(xfix.xdut.v1p) v(xfix.xdut.xint1.ldn)-v(xfix.xdut.v1n) v(xfix.xdut.v1p) v(xfix.xdut.v1n)
.endc
.end
