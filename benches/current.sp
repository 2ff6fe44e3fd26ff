* Figlin supply and reference current, power-down then converting

* ---------------------------------------------------------------------------
* current.sp : window means of the pin currents
* ---------------------------------------------------------------------------
.include spice/figlin.spice
.include benches/fixture.spice

* Whole-loop tolerances. At the default chgtol and trtol the step passes over
* latch edges and integrator drift, and bits go against the comparator input.
* KLU takes 13 to 24% less CPU here, and moves no figure past its printed digit.
.option chgtol=1e-16 trtol=3 klu

.param tclk   = 3.90625u
.param trel   = 60u
.param vcm    = 0.1

Vdd   vdd   0 {vdd}
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0.2
Vsp   sp    0 {vcm}
Vsn   sn    0 {vcm}
Vclk  clk   0 PULSE(0 {vdd} {tclk/4} 5n 5n {tclk/2 - 5n} {tclk})
Vpd   pd    0 PWL(0 {vdd} {trel} {vdd} {trel + 5n} 0)

Xfix vdd 0 sp sn vrefp vrefn clk pd bs figlin_fixture

.control
save v(bs) i(vdd) i(vrefp) i(vrefn)
tran 20n 345u 0 50n

* power-down window, clock running at the pin
meas tran idd_pd   avg i(vdd)   from=30u to=58u
meas tran irefp_pd avg i(vrefp) from=30u to=58u
meas tran irefn_pd avg i(vrefn) from=30u to=58u
meas tran bs_pd    avg v(bs)    from=30u to=58u

* converting, 32 whole clocks from 150 us after release
meas tran idd_on   avg i(vdd)   from=210.15625u to=335.15625u
meas tran irefp_on avg i(vrefp) from=210.15625u to=335.15625u
meas tran irefn_on avg i(vrefn) from=210.15625u to=335.15625u

let pd_na     = 1e9*(abs(idd_pd) + abs(irefp_pd) + abs(irefn_pd))
let active_ua = 1e6*(abs(idd_on) + abs(irefp_on) + abs(irefn_on))
let vdd_pd_na = -1e9*idd_pd
let ref_on_ua = 1e6*(abs(irefp_on) + abs(irefn_on))
let bs_pd_v   = bs_pd
print pd_na active_ua vdd_pd_na ref_on_ua bs_pd_v
.endc
.end
