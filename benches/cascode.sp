* Figlin first transconductor least cascode current at full scale

* ---------------------------------------------------------------------------
* cascode.sp : least int1 folding cascode current
* ---------------------------------------------------------------------------
* Tolerances and solver of the hd3 benches
.options reltol=1e-4 abstol=1e-14 vntol=1e-8 klu

.param vcm     = 0.1
.param full    = 0.2
.csparam vsupply = {vdd}
.csparam vmid    = {vcm}
.csparam vswing  = {full/2}

* ---------------------------------------------------------------------------
* Supply, references and control
* ---------------------------------------------------------------------------
Vdd    vdd      0 {vdd}
Vrefp  vrefp_s  0 1.2
Vrefn  vrefn_s  0 0.2
Rrefp  vrefp_s  vrefp 1k
Rrefn  vrefn_s  vrefn 1k
Vpd    pd_s     0 0
Vpdb   pdb_s    0 {vdd}
Rpd    pd_s     pd  1k
Rpdb   pdb_s    pdb 1k
Vd     d_s      0 DC 0
Rd     d_s      d   2k
Vck    ck_s     0 DC 0
Rck    ck_s     ck  2k

* ---------------------------------------------------------------------------
* Folding stage and DAC
* ---------------------------------------------------------------------------
Xbias  vdd 0 pd pdb isnk1 isrc1 isnk2 isrc2              figlin_bias
Vfsp   fsp      0 DC {vcm}
Vfsn   fsn      0 DC {vcm}
Relfp  fsp      finp 10k
Relfn  fsn      finn 10k
Xfold  vdd 0 finp finn foutp foutn ffp ffn fcm1 fcm1 isnk1 isrc1 pdb figlin_int1
Xdacf  vdd 0 vrefp vrefn d ck pd dfp dfn                 figlin_dac
Vdfp   dfp      ffp 0
Vdfn   dfn      ffn 0
Vjoinf foutp    foutn 0

* Folding currents
* Device probes do not survive extraction, so the stage's currents are read
* from bench replicas: a tail unit with its drain held at SP or SA, and a
* sink resistor held at the voltage of the sink's own resistor.
Xrtp   rtp      isnk1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrta   rta      isnk1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vrtp   rtp      rtp_e 0
Vrta   rta      rta_e 0
Ertp   rtp_e    0 xfold.sp 0 1
Erta   rta_e    0 xfold.sa 0 1
Xrskp  rskp     0 0 sky130_fd_pr__res_high_po w=2.85 l=278
Xrskn  rskn     0 0 sky130_fd_pr__res_high_po w=2.85 l=278
Vrskp  rskp_e   rskp 0
Vrskn  rskn_e   rskn 0
Erskp  rskp_e   0 xfold.skp 0 1
Erskn  rskn_e   0 xfold.skn 0 1

.control

* ---------------------------------------------------------------------------
* Least cascode current at full scale
* ---------------------------------------------------------------------------
* Full scale of either sign with the DAC active at either bit. The bit that
* adds to the input's current swing, the minority bit of the loop, sets the
* least current. The loads carry equal currents with the outputs joined, so
* each cascode takes half the stage's common current plus or minus the join
* current.
set cascode_min = 1
foreach sign 1 -1
  alter vfsp dc = $&vmid + $sign*$&vswing
  alter vfsn dc = $&vmid - $sign*$&vswing
  alter vck dc = $&vsupply
  foreach bit 0 1
    alter vd dc = $&vsupply*$bit
    op
    let sinks   = i(vrskp) + i(vrskn)
    let pairs   = abs(8*i(vrtp) + i(vrta))
    let dacs    = i(vdfp) + i(vdfn)
    let common  = (sinks - pairs - dacs)/2
    let least   = common - abs(i(vjoinf))
    if least lt $cascode_min
      set cascode_min = "$&least"
    end
  end
end
let cascode_min_ua = 1e6*$cascode_min
print cascode_min_ua
.endc
.end
