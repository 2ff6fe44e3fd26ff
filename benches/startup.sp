* Figlin bias start-up from zero current with every line loaded

* ---------------------------------------------------------------------------
* startup.sp : bias release into the integrator mirrors
* ---------------------------------------------------------------------------
.param tclk  = 3.90625u
.param trel  = 10u
.param tstep = 70u
.param vcm   = 0.1
.param istep = 50n

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vpd   pd_s  0 PWL(0 {vdd} {trel} {vdd} {trel + 2n} 0)
Rpd   pd_s  pd    1k
Vclk  clk_s 0 0
Rclk  clk_s clk   1k
Vrefp rp_s  0 1.2
Vrefn rn_s  0 0.2
Rrefp rp_s  vrefp 1k
Rrefn rn_s  vrefn 1k
Crefp vrefp 0 10p
Crefn vrefn 0 10p
Vcm   cm    0 {vcm}
Relp  cm    inp   10k
Reln  cm    inn   10k

* DAC toggling at fs/2 keeps int1 near its operating point
Vd    d_s   0 PULSE(0 {vdd} {tclk/4} 2n 2n {tclk - 2n} {2*tclk})
Rd    d_s   d     1k

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
Xctl  vdd 0 clk pd clkc clkd pdi pdb                   figlin_ctl
Xbias vdd 0 pdi pdb bk1 br1 bk2 br2                    figlin_bias
Xint1 vdd 0 inp inn v1p v1n fp fn cm1 cm1 isnk1 isrc1 pdb  figlin_int1
Xint2 vdd 0 v1p v1n v2p v2n cm2 cm2 isnk2 isrc2        figlin_int2
Xcmp  vdd 0 v2p v2n clkc clkd pdi q                    figlin_cmp
Xdac  vdd 0 vrefp vrefn d clkd pdi fp fn                    figlin_dac

* line current sense
Vk1   isnk1 bk1 0
Vr1   br1   isrc1 0
Vk2   isnk2 bk2 0
Vr2   br2   isrc2 0

* 5% steps after settling give each line's voltage tolerance
Ik1   isnk1 0 PWL(0 0 {tstep} 0 {tstep + 10n} {istep})
Ir1   0 isrc1 PWL(0 0 {tstep} 0 {tstep + 10n} {istep})
Ik2   isnk2 0 PWL(0 0 {tstep} 0 {tstep + 10n} {istep})
Ir2   0 isrc2 PWL(0 0 {tstep} 0 {tstep + 10n} {istep})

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
Cw_cm1   cm1   0 3f
Cw_cm2   cm2   0 3f
Cw_pdi   pdi   0 15f
Cw_pdb   pdb   0 10f
Cw_q     q     0 10f

.option method=gear

.control
save i(vk1) i(vr1) i(vk2) i(vr2) v(isnk1) v(isrc1) v(isnk2) v(isrc2)
tran 10n 85u 0 20n
linearize i(vk1) i(vr1) i(vk2) i(vr2) v(isnk1) v(isrc1) v(isnk2) v(isrc2)

* -------------------------------------------------------------------------
* Windows on the 10 ns grid
* -------------------------------------------------------------------------
* Release is at index 1000, the final window runs from 65 to 70 us and the
* stepped window from 80 to 85 us. A line counts as settled once both its
* current and its voltage stay inside their bands. The 50 nA step is 5% of
* the nominal current, so the voltage it moves, scaled to the final current,
* is the voltage band that holds the load mirror within 5%.
let t     = time[1000,6999]
let tend  = 60
let late  = 58
let inom  = 1
let pd_ua = 0

* ISNK1
let x     = i(vk1)*1e6
let v     = v(isnk1)
let xf    = mean(x[6500,6999])
let vf    = mean(v[6500,6999])
let dvtol = abs(mean(v[8000,8499]) - vf)*xf/inom
let bad   = (abs(x[1000,6999] - xf) gt 0.05*abs(xf)) or (abs(v[1000,6999] - vf) gt dvtol)
let last  = vecmax(t*bad)*1e6 - 10
let s_k1  = last
if last lt 0
  let s_k1 = 0
end
if (xf lt 0.5*inom) or (dvtol le 0) or (last gt late)
  let s_k1 = tend
end
let isnk1_ua = xf
let pd_ua = pd_ua + abs(mean(x[500,999]))

* ISRC1
let x     = i(vr1)*1e6
let v     = v(isrc1)
let xf    = mean(x[6500,6999])
let vf    = mean(v[6500,6999])
let dvtol = abs(mean(v[8000,8499]) - vf)*xf/inom
let bad   = (abs(x[1000,6999] - xf) gt 0.05*abs(xf)) or (abs(v[1000,6999] - vf) gt dvtol)
let last  = vecmax(t*bad)*1e6 - 10
let s_r1  = last
if last lt 0
  let s_r1 = 0
end
if (xf lt 0.5*inom) or (dvtol le 0) or (last gt late)
  let s_r1 = tend
end
let isrc1_ua = xf
let pd_ua = pd_ua + abs(mean(x[500,999]))

* ISNK2
let x     = i(vk2)*1e6
let v     = v(isnk2)
let xf    = mean(x[6500,6999])
let vf    = mean(v[6500,6999])
let dvtol = abs(mean(v[8000,8499]) - vf)*xf/inom
let bad   = (abs(x[1000,6999] - xf) gt 0.05*abs(xf)) or (abs(v[1000,6999] - vf) gt dvtol)
let last  = vecmax(t*bad)*1e6 - 10
let s_k2  = last
if last lt 0
  let s_k2 = 0
end
if (xf lt 0.5*inom) or (dvtol le 0) or (last gt late)
  let s_k2 = tend
end
let isnk2_ua = xf
let pd_ua = pd_ua + abs(mean(x[500,999]))

* ISRC2
let x     = i(vr2)*1e6
let v     = v(isrc2)
let xf    = mean(x[6500,6999])
let vf    = mean(v[6500,6999])
let dvtol = abs(mean(v[8000,8499]) - vf)*xf/inom
let bad   = (abs(x[1000,6999] - xf) gt 0.05*abs(xf)) or (abs(v[1000,6999] - vf) gt dvtol)
let last  = vecmax(t*bad)*1e6 - 10
let s_r2  = last
if last lt 0
  let s_r2 = 0
end
if (xf lt 0.5*inom) or (dvtol le 0) or (last gt late)
  let s_r2 = tend
end
let isrc2_ua = xf
let pd_ua = pd_ua + abs(mean(x[500,999]))

* -------------------------------------------------------------------------
* Figures
* -------------------------------------------------------------------------
let settle_us = s_k1
if s_r1 gt settle_us
  let settle_us = s_r1
end
if s_k2 gt settle_us
  let settle_us = s_k2
end
if s_r2 gt settle_us
  let settle_us = s_r2
end
let lines_pd_na = pd_ua*1e3
print settle_us isnk1_ua isrc1_ua isnk2_ua isrc2_ua
print s_k1 s_r1 s_k2 s_r2 lines_pd_na
.endc
.end
