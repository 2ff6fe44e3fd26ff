Figlin int1 offset testbench
* ---------------------------------------------------------------------------
* offset.sp : input-referred offset of int1 and the DAC
* ---------------------------------------------------------------------------
.param vcm    = 0.1
.param period = 3.90625u
.param servo  = 1m
.param iknown = 140n
.csparam tperiod = {period}
.csparam tknown  = {iknown}
.csparam vsupply = {vdd}

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vrefp rp_s  0 1.2
Vrefn rn_s  0 0.2
Rrefp rp_s  vrefp 1k
Rrefn rn_s  vrefn 1k
Crefp vrefp 0 10p
Crefn vrefn 0 10p

* ---------------------------------------------------------------------------
* First integrator and DAC
* ---------------------------------------------------------------------------
* The operating points take the DC values of Vclk and Vd. CLK low is the
* DAC's active half. The transients take the running clock.
Vpd   pd_s  0 0
Rpd   pd_s  pd    1k
Vclk  clk_s 0 DC 0 PULSE(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
Rclk  clk_s clk   1k
Vcm   cm    0 {vcm}
Relp  cm    inp   10k
Reln  cm    inn   10k
Vd    d_s   0 DC 0
Rd    d_s   dd    1k

Xctl  vdd 0 clk pd clkc clkd pdi pdb                     figlin_ctl
Xbias vdd 0 pdi pdb isnk1 isrc1 isnk2 isrc2              figlin_bias
Xint1 vdd 0 inp inn v1p v1n fp fn cm1 cm1 isnk1 isrc1 pdb    figlin_int1
Xdac  vdd 0 vrefp vrefn dd clkd pdi dacp dacn            figlin_dac
Vdacp dacp  fp 0
Vdacn dacn  fn 0

* DC servo on int1's differential output
* It takes the current that the loop would have to return on average, so
* the output stays in its linear range under mismatch. It carries no
* common-mode current.
Gsrvp 0 fp v1p v1n {servo}
Gsrvn 0 fn v1n v1p {servo}

* Known differential current, half into FP and half out of FN, zero until
* the read-back pass
Iknp  0     fp DC 0
Iknn  fn    0  DC 0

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
Cw_clkd  clkd  0 6f

.control
save v(v1p) v(v1n) v(vdd) v(isnk1) v(isrc1) v(fp) v(fn) v(vrefp) v(vrefn) i(vdacp) i(vdacn)
+ v(xdac.tap) v(xdac.tbp) v(xdac.tan) v(xdac.tbn)

* ---------------------------------------------------------------------------
* Operating points, idle and active at both bits
* ---------------------------------------------------------------------------
* The servo current in each state is what the DAC leaves unbalanced. The
* idle and active halves are equally long, so each bit's balance is the
* mean of its idle and active states. The loop settles at the density that
* makes the mean zero, and the mean bit at zero input is the offset in
* units of the 200 mV full scale. The second pass adds the known current.
* Results go to shell variables, because every analysis starts a new plot.
set bias_ok = 1
set switch_pct = 0
foreach pass 0 1
  alter iknp dc = $&tknown*$pass/2
  alter iknn dc = $&tknown*$pass/2

  foreach state 0 1 2
    if $state = 0
      alter vclk dc = $&vsupply
    else
      alter vclk dc = 0
    end
    if $state = 2
      alter vd dc = $&vsupply
    else
      alter vd dc = 0
    end
    op
    if (v(isnk1) ge v(vdd) - 0.5) or (v(isrc1) le 0.4)
      set bias_ok = 0
    end
    let s = v(v1p) - v(v1n)
    set s_$pass$state = "$&s"

* switch drop over the drop across its half, each top taken on the
* reference it sits nearest
    let tops  = vector(4)
    let tops[0] = v(xdac.tap)
    let tops[1] = v(xdac.tbp)
    let tops[2] = v(xdac.tan)
    let tops[3] = v(xdac.tbn)
    let folds = vector(4)
    let folds[0] = v(fp)
    let folds[1] = v(fp)
    let folds[2] = v(fn)
    let folds[3] = v(fn)
    let high  = tops gt 0.7
    let drops = high * (v(vrefp) - tops) + (1 - high) * (tops - v(vrefn))
    let ratio = vecmax(100 * abs(drops) / abs(tops - folds))
    if ratio gt $switch_pct
      set switch_pct = "$&ratio"
    end
  end
end
alter iknp dc = 0
alter iknn dc = 0

let zero_plain  = ($s_00 + $s_01) / 2
let one_plain   = ($s_00 + $s_02) / 2
let zero_known  = ($s_10 + $s_11) / 2
let one_known   = ($s_10 + $s_12) / 2
let offset_plain = 200 * (zero_plain + one_plain) / (zero_plain - one_plain)
let offset_known = 200 * (zero_known + one_known) / (zero_known - one_known)
let span_ok = ((zero_plain - one_plain) gt 0) and ((zero_known - one_known) gt 0)
let readback_mv  = offset_known - offset_plain
set offset_plain = "$&offset_plain"
set readback_mv  = "$&readback_mv"
set span_ok      = "$&span_ok"

* ---------------------------------------------------------------------------
* Clocked DAC balance
* ---------------------------------------------------------------------------
* The mean differential DAC current over one whole clock period, with the
* edges that the loop sees, sets the expected read-back of the known current.
let from = 2 * tperiod
let to   = 3 * tperiod
set from = "$&from"
set to   = "$&to"
alter vd dc = 0
tran 1n $to 0 5n
let idac = i(vdacp) - i(vdacn)
let dac_zero = 0
meas tran dac_zero avg idac from=$from to=$to
set dac_zero = "$&dac_zero"
alter vd dc = $&vsupply
tran 1n $to 0 5n
let idac = i(vdacp) - i(vdacn)
let dac_one = 0
meas tran dac_one avg idac from=$from to=$to

let int1_offset_mv = $offset_plain
let readback_mv    = $readback_mv
let expected_mv    = 400 * tknown / ($dac_zero - dac_one)
let known_current_error_pct = 100 * (readback_mv - expected_mv) / expected_mv
let dac_switch_pct = $switch_pct
if ($bias_ok = 0) or ($span_ok = 0) or ($dac_zero = 0) or (dac_one = 0)
  let int1_offset_mv = 1e3
  let known_current_error_pct = 1e3
  let dac_switch_pct = 1e3
end
print int1_offset_mv readback_mv expected_mv known_current_error_pct dac_switch_pct

.endc
.end
