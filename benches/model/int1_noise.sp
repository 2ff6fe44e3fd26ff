Figlin int1 input-referred noise spectrum for the real-number model
.include @header@
.include @netlist@

* ---------------------------------------------------------------------------
* int1_noise.sp : input noise density of int1, DAC held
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
Xdac   vdd 0 vrefp vrefn d ck pd fp fn                     figlin_dac
Xint2  vdd 0 outp outn v2p v2n cm2 cm2 isnk2 isrc2       figlin_int2

* Output join
* The join current is turned into a voltage. The inductors hold both
* integrators at their operating points.
Vjoin  outp     xjoin 0
Rjoin  xjoin    outn 1m
Hjoin  nout     0 Vjoin 1e6
Ljoin  outp     outn @inductance@
Lint2  v2p      v2n  @inductance@

.control
set num_threads=1
set numdgt=10
set wr_singlescale

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
op
let bias_ok = (v(isnk1) lt v(vdd) - 0.5) and (v(isrc1) gt 0.4)
print bias_ok

* ---------------------------------------------------------------------------
* Input-referred density, then the band total
* ---------------------------------------------------------------------------
noise v(nout) vsp dec 10 @fstart@ @fstop@
setplot noise1
wrdata int1_noise.dat inoise_spectrum
noise v(nout) vsp dec 20 0.5 1k
setplot noise4
let in_noise_uvrms = 1e6 * inoise_total
print in_noise_uvrms
.endc
.end
