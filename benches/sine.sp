* Figlin conversion of a -12 dBFS sine at 250 Hz

* ---------------------------------------------------------------------------
* sine.sp : transistor record of the whole modulator
* ---------------------------------------------------------------------------
.include spice/figlin.spice
.include benches/fixture.spice

* Whole-loop tolerances. At the default chgtol and trtol the step passes over
* latch edges and integrator drift, and bits go against the comparator input.
* KLU solves the same matrices about 14% faster than the default solver.
.option chgtol=1e-16 trtol=3 klu

.param tclk   = 3.90625u
.param trel   = 5u
.param vcm    = 0.1
* -12 dBFS of 200 mV peak differential, half on each side
.param vpeak  = 25.119m
.param ftone  = 250
* 2048 clocks hold two tone periods; make sine-long sets 8192
.param clocks = 2048
* signoff sim --at wants {clocks} written out in the deck
.param record = {clocks}
.csparam tstop = {trel + 150u + (record + 2)*tclk}

Vdd   vdd   0 {vdd}
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0.2
Vsp   sp    0 SIN({vcm} {vpeak} {ftone})
Vsn   sn    0 SIN({vcm} {-vpeak} {ftone})
Vclk  clk   0 PULSE(0 {vdd} {trel + tclk/4} 5n 5n {tclk/2 - 5n} {tclk})
Vpd   pd    0 PWL(0 {vdd} {trel} {vdd} {trel + 5n} 0)

Xfix vdd 0 sp sn vrefp vrefn clk pd bs figlin_fixture

.control
set wr_singlescale
save v(clk) v(pd) v(bs) v(xfix.xdut.v1p) v(xfix.xdut.v1n) v(xfix.xdut.v2p) v(xfix.xdut.v2n)
* release, 150 us of wake-up, the record and two spare clocks
tran 20n $&tstop 0 50n
wrdata sine.dat v(clk) v(pd) v(bs) v(xfix.xdut.v1p)-v(xfix.xdut.v1n) v(xfix.xdut.v2p)-v(xfix.xdut.v2n)
.endc
.end
