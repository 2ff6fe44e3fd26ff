Figlin int1 DC transfer for the real-number model
.include @header@
.include @netlist@

* ---------------------------------------------------------------------------
* int1_dc.sp : short-circuit current of int1 against its input
* ---------------------------------------------------------------------------
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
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

* DAC bit held at D
Vd     d_s      0 {d*vdd}
Rd     d_s      dd  2k
* DAC in its active phase, whose level the bit sets
Vckdac ck       0 {vdd}

* ---------------------------------------------------------------------------
* Differential input behind the electrode models
* ---------------------------------------------------------------------------
Vdm    dm       0 0
Vcm    cm       0 {vcm}
Esp    sp       cm dm 0  0.5
Esn    sn       cm dm 0 -0.5
Relp   sp       inp 10k
Reln   sn       inn 10k

* ---------------------------------------------------------------------------
* int1 with its outputs joined
* ---------------------------------------------------------------------------
Xbias  vdd 0 pd pdb isnk1 isrc1 isnk2 isrc2              figlin_bias
Xint1  vdd 0 inp inn outp outn fp fn cm1 cm1 isnk1 isrc1 pdb figlin_int1
Xdac   vdd 0 vrefp vrefn dd ck pd fp fn                    figlin_dac
Vjoin  outp     outn 0

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_isnk1 isnk1 0 12f
Cw_isrc1 isrc1 0 12f
Cw_fp    fp    0 10f
Cw_fn    fn    0 10f
Cw_cm1   cm1   0 3f
Cw_pdb   pdb   0 10f

.control
set num_threads=1
set numdgt=10
set wr_singlescale
save i(vjoin) v(outp) v(isnk1) v(isrc1) v(vdd)

* ---------------------------------------------------------------------------
* Operating point at zero input
* ---------------------------------------------------------------------------
op
let bias_ok = (v(isnk1) lt v(vdd) - 0.5) and (v(isrc1) gt 0.4)
let v1_cm_v = v(outp)
print bias_ok v1_cm_v

* ---------------------------------------------------------------------------
* Sweeps at both DAC states
* ---------------------------------------------------------------------------
* In the kit's HSPICE compatibility mode every sweep point is solved from
* scratch, with gmin stepping, so the steps are kept coarse. The fit needs
* only a few points per polynomial term.
dc vdm -@span@ @span@ @step@
wrdata int1_dc_d0.dat i(vjoin)
alterparam d = 1
reset
dc vdm -@span@ @span@ @step@
wrdata int1_dc_d1.dat i(vjoin)
.endc
.end
