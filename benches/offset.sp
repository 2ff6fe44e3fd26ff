Figlin int1 offset testbench
* ---------------------------------------------------------------------------
* offset.sp : input-referred offset of int1 and the DAC
* ---------------------------------------------------------------------------
.param vcm    = 0.1
.param d      = 0
.param servo  = 1m

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vrefp rp_s  0 1.2
Vrefn rn_s  0 0.7
Rrefp rp_s  vrefp 1k
Rrefn rn_s  vrefn 1k
Crefp vrefp 0 10p
Crefn vrefn 0 10p

* ---------------------------------------------------------------------------
* First integrator
* ---------------------------------------------------------------------------
* The clock is stopped and PD released, so the bias, int1 and the DAC hold
* a DC operating point. D sets the DAC state of each operating point.
Vpd   pd_s  0 0
Rpd   pd_s  pd    1k
Vclk  clk_s 0 0
Rclk  clk_s clk   1k
Vcm   cm    0 {vcm}
Relp  cm    inp   10k
Reln  cm    inn   10k
Vd    d_s   0 {d*vdd}
Rd    d_s   dd    1k

Xctl  vdd 0 clk pd clkc clkd pdi pdb                     figlin_ctl
Xbias vdd 0 pdi pdb isnk1 isrc1 isnk2 isrc2              figlin_bias
Xint1 vdd 0 inp inn v1p v1n fp fn cm1 cm1 isnk1 isrc1 pdb    figlin_int1
Xdac  vdd 0 vrefp vrefn dd pdi fp fn                     figlin_dac

* DC servo on int1's differential output
* It takes the current that the loop would have to return on average, so
* the output stays in its linear range under mismatch. It carries no
* common-mode current.
Gsrvp 0 fp v1p v1n {servo}
Gsrvn 0 fn v1n v1p {servo}

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_isnk1 isnk1 0 12f
Cw_isrc1 isrc1 0 12f
Cw_v1p   v1p   0 8f
Cw_v1n   v1n   0 8f
Cw_fp    fp    0 10f
Cw_fn    fn    0 10f
Cw_pdi   pdi   0 15f
Cw_pdb   pdb   0 10f

.control
save v(v1p) v(v1n) v(vdd) v(isnk1) v(isrc1)

* ---------------------------------------------------------------------------
* int1 at both DAC states
* ---------------------------------------------------------------------------
* The servo current at each state is what the DAC leaves unbalanced. The
* loop settles at the density that makes its mean zero, and the mean bit
* at zero input is the offset in units of the 200 mV full scale.
op
let bias_ok = (v(isnk1) lt v(vdd) - 0.5) and (v(isrc1) gt 0.4)
let s0 = v(v1p) - v(v1n)
alterparam d = 1
reset
op
let s1 = v(v1p) - v(v1n)
let int1_offset_mv = 200*(op1.s0 + s1)/(op1.s0 - s1)
let dac_span_ok = (op1.s0 - s1) gt 0
if (op1.bias_ok eq 0) or (dac_span_ok eq 0)
  let int1_offset_mv = 1e3
end
print op1.s0 s1 int1_offset_mv

.endc
.end
