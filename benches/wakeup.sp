* Figlin wake-up at plus and minus half scale

* ---------------------------------------------------------------------------
* wakeup.sp : power-down release with a half-scale DC input
* ---------------------------------------------------------------------------
.include spice/figlin.spice
.include benches/fixture.spice

* Whole-loop tolerances. At the default chgtol and trtol the step passes over
* latch edges and integrator drift, and bits go against the comparator input.
* KLU solves the same matrices about 14% faster than the default solver.
.option chgtol=1e-16 trtol=3 klu

.param tclk   = 3.90625u
.param trel   = 10u
.param vcm    = 0.1
.param vhalf  = 0.05

Vdd   vdd   0 {vdd}
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0.2
Vsp   sp    0 {vcm + vhalf}
Vsn   sn    0 {vcm - vhalf}
Vclk  clk   0 PULSE(0 {vdd} {trel + tclk/4} 5n 5n {tclk/2 - 5n} {tclk})
Vpd   pd    0 PWL(0 {vdd} {trel} {vdd} {trel + 5n} 0)

Xfix vdd 0 sp sn vrefp vrefn clk pd bs figlin_fixture

.control
set wr_singlescale
save v(clk) v(pd) v(bs) v(xfix.xdut.v1p) v(xfix.xdut.v1n) v(xfix.xdut.v2p) v(xfix.xdut.v2n) v(xfix.xdut.xint1.ldp) v(xfix.xdut.xint1.ldn)

* positive half scale
tran 20n 1.12m 0 50n
wrdata wakeup_pos.dat v(clk) v(pd) v(bs) v(xfix.xdut.v1p)-v(xfix.xdut.v1n) v(xfix.xdut.v2p)-v(xfix.xdut.v2n) v(xfix.xdut.xint1.ldp)-v(xfix.xdut.v1p) v(xfix.xdut.xint1.ldn)-v(xfix.xdut.v1n) v(xfix.xdut.v1p) v(xfix.xdut.v1n)

* negative half scale
alter vsp dc = 0.05
alter vsn dc = 0.15
tran 20n 1.12m 0 50n
wrdata wakeup_neg.dat v(clk) v(pd) v(bs) v(xfix.xdut.v1p)-v(xfix.xdut.v1n) v(xfix.xdut.v2p)-v(xfix.xdut.v2n) v(xfix.xdut.xint1.ldp)-v(xfix.xdut.v1p) v(xfix.xdut.xint1.ldn)-v(xfix.xdut.v1n) v(xfix.xdut.v1p) v(xfix.xdut.v1n)
.endc
.end
