* ---------------------------------------------------------------------------
* fixture.spice : source impedances and loads around the modulator
* ---------------------------------------------------------------------------
.subckt figlin_fixture vdd vss sourcep sourcen vrefp_src vrefn_src clk_src pd_src bs

* electrode models
Relectp sourcep inp 10k
Relectn sourcen inn 10k

* reference, clock and power-down drivers
Rrefp   vrefp_src vrefp 1k
Rrefn   vrefn_src vrefn 1k
Crefp   vrefp     vss   10p
Crefn   vrefn     vss   10p
Rclk    clk_src   clk   1k
Rpd     pd_src    pd    1k

* package and next-stage load on the bitstream
Cbs     bs        vss   20f

Xdut vdd vss inp inn vrefp vrefn clk pd bs figlin
.ends figlin_fixture
