* Figlin common-mode loop stability of both integrators

* ---------------------------------------------------------------------------
* stability.sp : Tian probes in the int1 and int2 CMFB loops
* ---------------------------------------------------------------------------
.param vcm = 0.1
.param v1ac = 0  i1ac = 0
.param v2ac = 0  i2ac = 0
.param servo = 1m

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vpd   pd_s  0 0
Rpd   pd_s  pd    1k
Vclk  clk_s 0 0
Rclk  clk_s clk   1k
Vcm   cm    0 {vcm}
Relp  cm    inp   10k
Reln  cm    inn   10k

* The DAC is parked, so both resistor tops sit on VREFN through identical
* switches. VREFN is held at the mean of the two references, which gives
* int1 its converting DC load with no differential current.
Vrefp rp_s  0 1.2
Vrefn rn_s  0 0.7
Rrefp rp_s  vrefp 1k
Rrefn rn_s  vrefn 1k
Crefp vrefp 0 10p
Crefn vrefn 0 10p
Vd    d_s   0 0
Rd    d_s   d     1k
Vpark pk_s  0 {vdd}
Rpark pk_s  park  1k

* DC servo in place of the quantiser
* Under mismatch the parked loop leaves both integrators to rail on their
* offsets, so a linear stand-in for comparator and DAC (1 mS from int2's
* output into the folding nodes) holds the differential operating point
* where the converting loop keeps it on average. It carries no common-mode
* current, so neither common-mode loop sees it.
Gsrvp 0 fp v2p v2n {servo}
Gsrvn 0 fn v2n v2p {servo}

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
Xctl  vdd 0 clk pd clkc clkd pdi pdb                     figlin_ctl
Xbias vdd 0 pdi pdb isnk1 isrc1 isnk2 isrc2              figlin_bias
Xint1 vdd 0 inp inn v1p v1n fp fn cm1o cm1i isnk1 isrc1 pdb  figlin_int1
Xint2 vdd 0 v1p v1n v2p v2n cm2o cm2i isnk2 isrc2        figlin_int2
Xcmp  vdd 0 v2p v2n clkc clkd pdi q                      figlin_cmp
Xdac  vdd 0 vrefp vrefn d 0 park fp fn                   figlin_dac

* ---------------------------------------------------------------------------
* Tian probes, CMO side first
* ---------------------------------------------------------------------------
Vt1   x1    cm1o  dc 0 ac {v1ac}
It1   0     x1    dc 0 ac {i1ac}
Vj1   x1    cm1i  0
Vt2   x2    cm2o  dc 0 ac {v2ac}
It2   0     x2    dc 0 ac {i2ac}
Vj2   x2    cm2i  0

* ---------------------------------------------------------------------------
* Wire loads between blocks
* ---------------------------------------------------------------------------
Cw_isnk1 isnk1 0 12f
Cw_isrc1 isrc1 0 12f
Cw_isnk2 isnk2 0 12f
Cw_isrc2 isrc2 0 12f
Cw_v1p   v1p   0 8f
Cw_v1n   v1n   0 8f
Cw_v2p   v2p   0 8f
Cw_v2n   v2n   0 8f
Cw_fp    fp    0 10f
Cw_fn    fn    0 10f
Cw_x1    x1    0 3f
Cw_x2    x2    0 3f
Cw_pdi   pdi   0 15f
Cw_pdb   pdb   0 10f
Cw_q     q     0 10f

.control
save v(xint1.vref) v(x1) i(vj1) v(x2) i(vj2) v(isnk1) v(isrc1) v(isnk2) v(isrc2) v(v1p) v(v1n) v(v2p) v(v2n) v(vdd)

* -------------------------------------------------------------------------
* Operating point
* -------------------------------------------------------------------------
op
let bias_ok = (v(isnk1) lt v(vdd) - 0.5) and (v(isrc1) gt 0.4)
let bias_ok = bias_ok and (v(isnk2) lt v(vdd) - 0.5) and (v(isrc2) gt 0.4)
let v1cm = (v(v1p) + v(v1n))/2
let v2cm = (v(v2p) + v(v2n))/2
let v1dm = v(v1p) - v(v1n)
let v2dm = v(v2p) - v(v2n)
let cm1_error_mv = 1e3*(v1cm - v(xint1.vref))
let cm2_error_mv = 1e3*(v2cm - v(isrc2))
print v1cm v2cm v1dm v2dm bias_ok
print cm1_error_mv cm2_error_mv

* -------------------------------------------------------------------------
* Four AC runs, voltage then current injection in each loop
* -------------------------------------------------------------------------
alterparam v1ac = 1
reset
ac dec 20 1m 1g
alterparam v1ac = 0
alterparam i1ac = 1
reset
ac dec 20 1m 1g
alterparam i1ac = 0
alterparam v2ac = 1
reset
ac dec 20 1m 1g
alterparam v2ac = 0
alterparam i2ac = 1
reset
ac dec 20 1m 1g

* -------------------------------------------------------------------------
* Loop gains
* -------------------------------------------------------------------------
let t1 = -(1 - 1/(2*(ac1.i(vj1)*ac2.v(x1) - ac1.v(x1)*ac2.i(vj1)) + ac1.v(x1) + ac2.i(vj1)))
let t2 = -(1 - 1/(2*(ac3.i(vj2)*ac4.v(x2) - ac3.v(x2)*ac4.i(vj2)) + ac3.v(x2) + ac4.i(vj2)))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = cph(t1)*180/pi
let t2ph = cph(t2)*180/pi
let t1ph = t1ph - 360*floor(t1ph[0]/360 + 0.5)
let t2ph = t2ph - 360*floor(t2ph[0]/360 + 0.5)

let f1u = -1
let p1u = 0
meas ac f1u when t1db=0 fall=1
meas ac p1u find t1ph when t1db=0 fall=1
let f2u = -1
let p2u = 0
meas ac f2u when t2db=0 fall=1
meas ac p2u find t2ph when t2db=0 fall=1

* -------------------------------------------------------------------------
* Figures
* -------------------------------------------------------------------------
* The sweep starts at 1 mHz, so its first point gives the DC phase. The
* phase at the crossing is wrapped into (-360, 0], so a loop whose phase
* leads at the crossing reads as unstable. A loop with positive feedback at
* DC, no unity crossing, or a bias left at zero current prints 0.
let p1w = p1u - 360*ceil(p1u/360)
let p2w = p2u - 360*ceil(p2u/360)
let cmfb1_pm_deg  = 180 + p1w
let cmfb1_dc_db   = t1db[0]
let cmfb1_ugf_mhz = f1u/1e6
let cmfb2_pm_deg  = 180 + p2w
let cmfb2_dc_db   = t2db[0]
let cmfb2_ugf_mhz = f2u/1e6
if (f1u le 0) or (op1.bias_ok eq 0) or (real(t1[0]) le 0)
  let cmfb1_pm_deg = 0
end
if (f2u le 0) or (op1.bias_ok eq 0) or (real(t2[0]) le 0)
  let cmfb2_pm_deg = 0
end
print cmfb1_pm_deg cmfb1_dc_db cmfb1_ugf_mhz
print cmfb2_pm_deg cmfb2_dc_db cmfb2_ugf_mhz
.endc
.end
