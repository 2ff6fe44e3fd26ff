* Figlin conversion of a -12 dBFS sine at 250 Hz

* ---------------------------------------------------------------------------
* sine.sp : 8192-clock transistor record of the whole modulator
* ---------------------------------------------------------------------------
.include spice/figlin.spice
.include benches/fixture.spice

.param tclk   = 3.90625u
.param trel   = 5u
.param vcm    = 0.1
* -12 dBFS of 200 mV peak differential, half on each side
.param vpeak  = 25.119m
.param ftone  = 250

Vdd   vdd   0 {vdd}
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0.2
Vsp   sp    0 SIN({vcm} {vpeak} {ftone})
Vsn   sn    0 SIN({vcm} {-vpeak} {ftone})
Vclk  clk   0 PULSE(0 {vdd} {trel + tclk/4} 5n 5n {tclk/2 - 5n} {tclk})
Vpd   pd    0 PWL(0 {vdd} {trel} {vdd} {trel + 5n} 0)

Xfix vdd 0 sp sn vrefp vrefn clk pd bs figlin_fixture

.control
* Logic nodes of a few fF hold less charge than the default chgtol, so the
* time step would not follow their edges and latches could settle in the
* wrong state over a long step.
option chgtol=1e-16
set wr_singlescale
save v(clk) v(pd) v(bs) v(xfix.xdut.v1p) v(xfix.xdut.v1n) v(xfix.xdut.v2p) v(xfix.xdut.v2n)
* release, 150 us of wake-up, 8192 clocks and one spare
tran 20n 32.16m 0 50n
wrdata sine.dat v(clk) v(pd) v(bs) v(xfix.xdut.v1p)-v(xfix.xdut.v1n) v(xfix.xdut.v2p)-v(xfix.xdut.v2n)
.endc
.end
