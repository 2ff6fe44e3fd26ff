* Figlin first transconductor HD3 floors, folding stage and linear element

* ---------------------------------------------------------------------------
* hd3_floor.sp : HD3 of the folding stage and of the measurement
* ---------------------------------------------------------------------------
.options reltol=1e-4 abstol=1e-14 vntol=1e-8

.param vcm     = 0.1
.param amp     = 0.05
.param fin     = 1k
.param tdac    = 7.8125u
.param settle  = 0.5m
.param periods = 2
.param iline   = 0.725u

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

* ---------------------------------------------------------------------------
* Folding stage fed by a linear current
* ---------------------------------------------------------------------------
* Inputs quiet, with an ideal sine current between the folding nodes at the
* cancelled stage's signal level.
Xbias  vdd 0 pd pdb isnk1 isrc1 isnk2 isrc2              figlin_bias
Vfcm   fcm      0 {vcm}
Relfp  fcm      finp 10k
Relfn  fcm      finn 10k
Xfold  vdd 0 finp finn foutp foutn ffp ffn fcm1 fcm1 isnk1 isrc1 pdb figlin_int1
Xdacf  vdd 0 vrefp vrefn d pd ffp ffn                    figlin_dac
Ilin   ffp      ffn SIN(0 {iline} {fin})
Vjoinf foutp    foutn 0

* ---------------------------------------------------------------------------
* Linear element
* ---------------------------------------------------------------------------
Vsp    sp       0 DC {vcm} SIN({vcm} {amp} {fin})
Vsn    sn       0 DC {vcm} SIN({vcm} {-amp} {fin})
Rellp  sp       rinp 10k
Relln  sn       rinn 10k
Xrlin  rinp     rinm 0 sky130_fd_pr__res_high_po w=0.35 l=100
Vrlin  rinm     rinn 0

.csparam tstart = {settle}
.param record = {periods}
.csparam tstop = {settle + record/fin}

.control
set wr_singlescale

* ---------------------------------------------------------------------------
* Transient record
* ---------------------------------------------------------------------------
* The same record as the hd3 bench, so the floors apply to its figure.
save i(vjoinf) i(vrlin)
tran 0.9765625u $&tstop $&tstart 0.25u
linearize i(vjoinf) i(vrlin)
wrdata hd3_floor.dat 2*i(vjoinf) i(vrlin)
.endc
.end
