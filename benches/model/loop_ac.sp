Figlin int1 and int2 small-signal responses for the real-number model
.include @header@
.include @netlist@

* ---------------------------------------------------------------------------
* loop_ac.sp : integrator transconductances, capacitances and zero
* ---------------------------------------------------------------------------
.param vcm = 0.1
.param d   = 0

* ---------------------------------------------------------------------------
* Supply, references and control
* ---------------------------------------------------------------------------
Vdd    vdd      0 {vdd}
Vrefp  vrefp_s  0 1.2
Vrefn  vrefn_s  0 0.2
Rrefp  vrefp_s  vrefp 1k
Rrefn  vrefn_s  vrefn 1k
Crefp  vrefp    0 10p
Crefn  vrefn    0 10p
Vpd    pd_s     0 0
Vpdb   pdb_s    0 {vdd}
Rpd    pd_s     pd  1k
Rpdb   pdb_s    pdb 1k

* DAC bit held at D, comparator clocks held low
Vd     d_s      0 {d*vdd}
Rd     d_s      dd  2k
* DAC in its active phase, whose level the bit sets
Vckdac ck       0 {vdd}
Vck    ck_s     0 0
Rckc   ck_s     ckc 1k
Rckd   ck_s     ckd 1k

* ---------------------------------------------------------------------------
* Differential input behind the electrode models, 1 V AC across the sources
* ---------------------------------------------------------------------------
Vsp    sp       0 DC {vcm} AC 0.5
Vsn    sn       0 DC {vcm} AC 0.5 180
Relp   sp       inp 10k
Reln   sn       inn 10k

* ---------------------------------------------------------------------------
* Both integrators with the comparator as int2's load
* ---------------------------------------------------------------------------
Xbias  vdd 0 pd pdb isnk1 isrc1 isnk2 isrc2              figlin_bias
Xint1  vdd 0 inp inn v1p v1n fp fn cm1 cm1 isnk1 isrc1 pdb figlin_int1
Xdac   vdd 0 vrefp vrefn dd ck pd fp fn                    figlin_dac
Xint2  vdd 0 v1p v1n v2p v2n cm2 cm2 isnk2 isrc2         figlin_int2
Xcmp   vdd 0 v2p v2n ckc ckd pd q                        figlin_cmp
Cq     q        0 20f

* Output joins
* Each join is opened by raising its resistor. The inductors hold both
* integrators at their operating points without loading them above a few
* millihertz, and the fit removes their admittance exactly.
Vjoin1 v1p      xj1 0
Rjoin1 xj1      v1n 1m
Ljoin1 v1p      v1n @inductance@
Vjoin2 v2p      xj2 0
Rjoin2 xj2      v2n 1m
Ljoin2 v2p      v2n @inductance@

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_v1p   v1p   0 8f
Cw_v1n   v1n   0 8f
Cw_v2p   v2p   0 8f
Cw_v2n   v2n   0 8f
Cw_fp    fp    0 10f
Cw_fn    fn    0 10f
Cw_cm1   cm1   0 3f
Cw_cm2   cm2   0 3f
Cw_ckc   ckc   0 10f
Cw_ckd   ckd   0 6f
Cw_pd    pd    0 15f
Cw_pdb   pdb   0 10f
Cw_isnk1 isnk1 0 12f
Cw_isrc1 isrc1 0 12f
Cw_isnk2 isnk2 0 12f
Cw_isrc2 isrc2 0 12f

.control
set num_threads=1
set numdgt=10
set wr_singlescale

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
op
let bias_ok = (v(isnk1) lt v(vdd) - 0.5) and (v(isrc1) gt 0.4)
let bias_ok = bias_ok and (v(isnk2) lt v(vdd) - 0.5) and (v(isrc2) gt 0.4)
let v1_cm_v = (v(v1p) + v(v1n))/2
let v2_cm_v = (v(v2p) + v(v2n))/2
print bias_ok v1_cm_v v2_cm_v

* ---------------------------------------------------------------------------
* Three AC runs at each DAC state
* ---------------------------------------------------------------------------
* Both joined gives int1's short-circuit current, int1 open and int2 joined
* gives int2's short-circuit current against v1, and both open give v1 and
* v2 as in the loop.
foreach state 0 1
  if $state eq 1
    alterparam d = 1
    reset
  end
  ac dec 10 1m 10meg
  set plot_i1 = $curplot
  alter rjoin1 = 1e15
  ac dec 10 1m 10meg
  set plot_u1 = $curplot
  alter rjoin2 = 1e15
  ac dec 10 1m 10meg
  let i1_re = real({$plot_i1}.i(vjoin1))
  let i1_im = imag({$plot_i1}.i(vjoin1))
  let u1_re = real({$plot_u1}.v(v1p) - {$plot_u1}.v(v1n))
  let u1_im = imag({$plot_u1}.v(v1p) - {$plot_u1}.v(v1n))
  let i2_re = real({$plot_u1}.i(vjoin2))
  let i2_im = imag({$plot_u1}.i(vjoin2))
  let v1_re = real(v(v1p) - v(v1n))
  let v1_im = imag(v(v1p) - v(v1n))
  let v2_re = real(v(v2p) - v(v2n))
  let v2_im = imag(v(v2p) - v(v2n))
  wrdata loop_ac_d{$state}.dat i1_re i1_im u1_re u1_im i2_re i2_im v1_re v1_im v2_re v2_im
end
.endc
.end
