* Figlin first integrator input-referred noise, DAC held, .noise estimate

* ---------------------------------------------------------------------------
* noise.sp : input noise of int1 with its contributions
* ---------------------------------------------------------------------------
.param vcm = 0.1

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

* DAC bit held low
Vd     d_s      0 0
Rd     d_s      d   2k
* DAC in its idle phase: each folding node sees two halves on opposite
* references, its mean load over a period, and no differential current
Vckdac ck       0 0

* ---------------------------------------------------------------------------
* Input behind the electrode models
* ---------------------------------------------------------------------------
Vsp    sp       0 DC {vcm} AC 1
Vsn    sn       0 DC {vcm}
Relp   sp       inp 10k
Reln   sn       inn 10k

* ---------------------------------------------------------------------------
* First integrator with its neighbours
* ---------------------------------------------------------------------------
Xbias  vdd 0 pd pdb isnk1 isrc1 isnk2 isrc2              figlin_bias
Xint1  vdd 0 inp inn outp outn fp fn cm1 cm1 isnk1 isrc1 pdb figlin_int1
Xdac   vdd 0 vrefp vrefn d ck pd fp fn                   figlin_dac
Xint2  vdd 0 outp outn v2p v2n cm2 cm2 isnk2 isrc2       figlin_int2

* Output join for .noise. Rjoin is opened for the gain run, and the
* inductors then hold both integrators at their operating points without
* loading them above a few microhertz.
Vjoin  outp     xjoin 0
Rjoin  xjoin    outn 1m
Hjoin  nout     0 Vjoin 1e6
Ljoin  outp     outn 1e12
Lint2  v2p      v2n  1e12

* ---------------------------------------------------------------------------
* Poly resistor noise check
* ---------------------------------------------------------------------------
Ihigh  0        rhigh DC 1u AC 1
Xrhigh rhigh    0 0 sky130_fd_pr__res_high_po w=0.35 l=100
Iref   0        rref  DC 1u AC 1
Rref   rref     0 100k

.control

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
op
let tail_vds_v = v(vdd) - max(v(xint1.sp), v(xint1.sa))
let r_high = v(rhigh) / 1u
set r_high = "$&r_high"
print tail_vds_v

* ---------------------------------------------------------------------------
* Input-referred noise, 0.5 Hz to 1 kHz
* ---------------------------------------------------------------------------
* int1 is simulated from its extraction, whose devices are renumbered, so
* its contributions are not split by device. The rest holds int1 and int2.
noise v(nout) vsp dec 20 0.5 1k 1
setplot noise2
let in_noise_uvrms = 1e6 * inoise_total
let dac2 = 0
let dac2 = dac2 + inoise_total_r.xdac.xrap.rbody^2 + inoise_total_r.xdac.xrap.rhead^2
let dac2 = dac2 + inoise_total_r.xdac.xrbp.rbody^2 + inoise_total_r.xdac.xrbp.rhead^2
let dac2 = dac2 + inoise_total_r.xdac.xran.rbody^2 + inoise_total_r.xdac.xran.rhead^2
let dac2 = dac2 + inoise_total_r.xdac.xrbn.rbody^2 + inoise_total_r.xdac.xrbn.rhead^2
let elec2 = inoise_total_relp^2 + inoise_total_reln^2
let rest2 = inoise_total^2 - dac2 - elec2
let noise_dac_uvrms        = 1e6 * sqrt(dac2)
let noise_electrodes_uvrms = 1e6 * sqrt(elec2)
let noise_rest_uvrms       = 1e6 * sqrt(abs(rest2))
print in_noise_uvrms noise_dac_uvrms noise_electrodes_uvrms noise_rest_uvrms

* res_high_po thermal noise per ohm against a plain resistor, 1.0 when the
* kit resistor is as noisy as its value
noise v(rhigh) ihigh lin 1 100 100
let s_high = onoise_spectrum^2 / $r_high
set s_high = "$&s_high"
noise v(rref) iref lin 1 100 100
let res_noise_ratio = $s_high / (onoise_spectrum^2 / 1e5)
print res_noise_ratio

* ---------------------------------------------------------------------------
* DC gain with the outputs free
* ---------------------------------------------------------------------------
alter rjoin = 1e15
ac dec 5 0.01 1
let gain = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))
let dc_gain_db = 20 * log10(gain[0])
print dc_gain_db
.endc
.end
