* Figlin first transconductor HD3, cancelled stage against a plain pair

* ---------------------------------------------------------------------------
* hd3.sp : third harmonic of the first transconductor
* ---------------------------------------------------------------------------
* KLU gives the same record as the default solver to the printed digit,
* in less time.
.options reltol=1e-4 abstol=1e-14 vntol=1e-8 klu

.param vcm     = 0.1
.param vplain  = -0.1
.param amp     = 0.05
.param fin     = 1k
.param tdac    = 7.8125u
* The record is one tone period after 0.2 ms. In a 3 ms record at tt and
* ss_cold, HD3 read the same within 0.03 dB from 0.05 ms on, over one
* period or two (design notes, CI time).
.param settle  = 0.2m
.param periods = 1
.param wplain  = 10
.param iplain  = 9u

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

* DAC bit toggling at fs/2
Vd     d_s      0 PULSE(0 {vdd} 0.1u 5n 5n {tdac/2 - 5n} {tdac})
Rd     d_s      d   2k
* DAC phase as in the loop: active (CK high) for the half period after
* each bit edge, idle for the other half. CK rises with the bit, and the
* DAC's own phase delay lets the bit settle first.
Vck    ck_s     0 PULSE(0 {vdd} 0.1u 5n 5n {tdac/4 - 5n} {tdac/2})
Rck    ck_s     ck  2k

* ---------------------------------------------------------------------------
* Differential input behind the electrode models
* ---------------------------------------------------------------------------
Vsp    sp       0 DC {vcm} SIN({vcm} {amp} {fin})
Vsn    sn       0 DC {vcm} SIN({vcm} {-amp} {fin})
Relp   sp       inp 10k
Reln   sn       inn 10k

* ---------------------------------------------------------------------------
* Cancelled stage
* ---------------------------------------------------------------------------
* The join current is half the differential output current.
Xbias  vdd 0 pd pdb isnk1 isrc1 isnk2 isrc2              figlin_bias
Xint1  vdd 0 inp inn outp outn fp fn cm1 cm1 isnk1i isrc1 pdb figlin_int1
Xdac   vdd 0 vrefp vrefn d ck pd fp fn                   figlin_dac
Vjoin  outp     outn 0

* Pair current
* Device probes do not survive extraction, so the tail current is read from
* two bench replicas of a tail unit, gate on the ISNK port and drain held at
* SP or SA. The ISNK port current times nine reads 2.7% high at tt, because
* the tail diode sits at a larger VDS than the tails.
Visnk  isnk1    isnk1i 0
Xrtp   rtp isnk1i vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrta   rta isnk1i vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vrtp   rtp      rtp_e 0
Vrta   rta      rta_e 0
Ertp   rtp_e    0 xint1.sp 0 1
Erta   rta_e    0 xint1.sa 0 1

* ---------------------------------------------------------------------------
* Plain pair of equal current and gm
* ---------------------------------------------------------------------------
* Its own gate bias keeps the tail alive at |Vov| near 0.6 V. Width and tail
* current are trimmed below to the cancelled stage's Gm1 and pair current.
Vpp    pgp_s    0 DC {vplain} SIN({vplain} {amp} {fin})
Vpn    pgn_s    0 DC {vplain} SIN({vplain} {-amp} {fin})
Relpp  pgp_s    pgp 10k
Relpn  pgn_s    pgn 10k
Iplain vdd      pcs {iplain}
Xplp   pdp pgp pcs pcs sky130_fd_pr__pfet_01v8 w={wplain} l=20 ad={0.29*wplain} as={0.29*wplain} pd={2*wplain+0.58} ps={2*wplain+0.58}
Xpln   pdn pgn pcs pcs sky130_fd_pr__pfet_01v8 w={wplain} l=20 ad={0.29*wplain} as={0.29*wplain} pd={2*wplain+0.58} ps={2*wplain+0.58}
Vplp   pdp      0 0
Vpln   pdn      0 0
Cw_pcs pcs      0 5f

.csparam tstart = {settle}
.param record = {periods}
.csparam tstop = {settle + record/fin}

.control
set wr_singlescale

* ---------------------------------------------------------------------------
* Gm1 and pair current at the operating point
* ---------------------------------------------------------------------------
alter vsp dc = 0.1025
alter vsn dc = 0.0975
op
let i_hi = i(vjoin)
let v_hi = v(inp) - v(inn)
set i_hi = "$&i_hi"
set v_hi = "$&v_hi"
alter vsp dc = 0.0975
alter vsn dc = 0.1025
op
let gm1 = 2 * abs($i_hi - i(vjoin)) / ($v_hi - v(inp) + v(inn))
set gm1 = "$&gm1"
alter vsp dc = 0.1
alter vsn dc = 0.1
op
let ipair = 8 * i(vrtp) + i(vrta)
let isnk_ratio = abs(ipair / i(visnk))
print isnk_ratio
let ipair = abs(ipair)
set ipair = "$&ipair"
set vsup = "$&v(vdd)"
let gm1_us = 1e6 * $gm1
let int1_current_ua = 1e6 * ipair
print gm1_us int1_current_ua

* ---------------------------------------------------------------------------
* Plain pair trim
* ---------------------------------------------------------------------------
* gm goes as the square root of W at a fixed current, so a few steps of
* W * (Gm1/gm)^2 land well within 2%.
set wnow = 10
repeat 4
  alterparam wplain = $wnow
  alterparam iplain = $ipair
  set wused = $wnow
  reset
  alter vpp dc = -0.0975
  alter vpn dc = -0.1025
  op
  let ip_hi = i(vplp) - i(vpln)
  let vp_hi = v(pgp) - v(pgn)
  set ip_hi = "$&ip_hi"
  set vp_hi = "$&vp_hi"
  alter vpp dc = -0.1025
  alter vpn dc = -0.0975
  op
  let gmp = abs($ip_hi - i(vplp) + i(vpln)) / ($vp_hi - v(pgp) + v(pgn))
  set gmp = "$&gmp"
  let wnext = $wnow * ($gm1 / gmp)^2
  set wnow = "$&wnext"
end
alter vpp dc = -0.1
alter vpn dc = -0.1
op
let plain_tail_v = $vsup - v(pcs)
let plain_current_ua = 1e6 * $ipair
let plain_gm_us = 1e6 * $gmp
let plain_w_um = $wused
print plain_tail_v plain_current_ua plain_gm_us plain_w_um

* ---------------------------------------------------------------------------
* Transient record
* ---------------------------------------------------------------------------
* Whole tone periods after the settling time, sampled at eight points per
* DAC period so that the post can average each DAC period away.
save i(vjoin) i(vplp) i(vpln) v(xint1.sp) v(xint1.sa) v(inp) v(inn)
tran 0.9765625u $&tstop $&tstart 0.25u
let tail_vds_v = $vsup - max(vecmax(v(xint1.sp)), vecmax(v(xint1.sa)))
print tail_vds_v
linearize i(vjoin) i(vplp) i(vpln) v(inp) v(inn)
wrdata hd3.dat 2*i(vjoin) i(vplp)-i(vpln) v(inp)-v(inn)
.endc
.end
