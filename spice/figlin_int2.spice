* ---------------------------------------------------------------------------
* figlin_int2.spice : degenerated gm-C second integrator with CMFB
* ---------------------------------------------------------------------------
.subckt figlin_int2 VDD VSS INP INN OUTP OUTN CMO CMI ISNK ISRC

* ---------------------------------------------------------------------------
* Bias inputs
* ---------------------------------------------------------------------------
XDP1  ISNK  ISNK  dp    VDD sky130_fd_pr__pfet_01v8 w=20 l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ wide for bias headroom
XRD1  VDD   dp    VSS       sky130_fd_pr__res_high_po w=0.35 l=120                                   $ matches XRL1 at 1 uA

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
XM1   OUTN  INP   sp    VSS sky130_fd_pr__nfet_01v8 w=20 l=8   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ drains OUTN, weak inversion
XM2   OUTP  INN   sn    VSS sky130_fd_pr__nfet_01v8 w=20 l=8   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ drains OUTP

* degeneration sets Gm2
XRG1  sp    rg1   VSS       sky130_fd_pr__res_high_po w=0.35 l=150                                   $ 3 x 150 um, about 450 kOhm
XRG2  rg1   rg2   VSS       sky130_fd_pr__res_high_po w=0.35 l=150                                   $ segment
XRG3  rg2   sn    VSS       sky130_fd_pr__res_high_po w=0.35 l=150                                   $ segment

* tails
XT1   sp    tb    VSS   VSS sky130_fd_pr__nfet_01v8 w=2  l=8   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1 uA, 0.1 V saturation
XT2   sn    tb    VSS   VSS sky130_fd_pr__nfet_01v8 w=2  l=8   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ as XT1

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* fixed part, 0.6 uA
XL1   OUTP  ISNK  lp    VDD sky130_fd_pr__pfet_01v8 w=12 l=20  ad=3.48  as=3.48  pd=24.58  ps=24.58  $ 0.6 of XDP1, long for gain
XL2   OUTN  ISNK  ln    VDD sky130_fd_pr__pfet_01v8 w=12 l=20  ad=3.48  as=3.48  pd=24.58  ps=24.58  $ as XL1
XRL1  VDD   lp    VSS       sky130_fd_pr__res_high_po w=0.35 l=200                                   $ 0.12 V, doubles output resistance
XRL2  VDD   ln    VSS       sky130_fd_pr__res_high_po w=0.35 l=200                                   $ as XRL1

* CMFB part, 0.4 uA
* The tails and the fixed loads come from different bias lines, and their
* mismatch must be taken up by this part. Two units a side double the
* loop's authority over it, and so halve the common-mode error.
XK1a  OUTP  CMI   VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit of XCY, small gate keeps CMO fast
XK1b  OUTP  CMI   VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit
XK2a  OUTN  CMI   VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit
XK2b  OUTN  CMI   VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit

* ---------------------------------------------------------------------------
* Integrating capacitor and zero
* ---------------------------------------------------------------------------
XRZ1  OUTP  rz1   VSS       sky130_fd_pr__res_high_po w=0.35 l=130                                   $ 4 x 130 um, about 520 kOhm, tau_z 2.0T at tt with the return-to-zero DAC
XRZ2  rz1   za    VSS       sky130_fd_pr__res_high_po w=0.35 l=130                                   $ segment
XRZ3  zb    rz3   VSS       sky130_fd_pr__res_high_po w=0.35 l=130                                   $ segment
XRZ4  rz3   OUTN  VSS       sky130_fd_pr__res_high_po w=0.35 l=130                                   $ segment

* C2, antiparallel halves of 7.5 pF
XC2a  za    zb              sky130_fd_pr__cap_mim_m3_1 w=30 l=31                                     $ 8 units, 15 pF
XC2b  za    zb              sky130_fd_pr__cap_mim_m3_1 w=30 l=31                                     $ unit
XC2c  za    zb              sky130_fd_pr__cap_mim_m3_1 w=30 l=31                                     $ unit
XC2d  za    zb              sky130_fd_pr__cap_mim_m3_1 w=30 l=31                                     $ unit
XC2e  zb    za              sky130_fd_pr__cap_mim_m3_1 w=30 l=31                                     $ unit
XC2f  zb    za              sky130_fd_pr__cap_mim_m3_1 w=30 l=31                                     $ unit
XC2g  zb    za              sky130_fd_pr__cap_mim_m3_1 w=30 l=31                                     $ unit
XC2h  zb    za              sky130_fd_pr__cap_mim_m3_1 w=30 l=31                                     $ unit

* ---------------------------------------------------------------------------
* Common-mode reference and tail bias
* ---------------------------------------------------------------------------
* The ISRC line current flows through XRR into XRN1, so ISRC itself is the
* 1.0 V reference. Vgs of XRN1 falls with temperature and the drop across
* XRR rises, which keeps it flat.
XRR1  ISRC  rr1   VSS       sky130_fd_pr__res_high_po w=0.35 l=70                                    $ 4 x 70 um
XRR2  rr1   rr2   VSS       sky130_fd_pr__res_high_po w=0.35 l=70                                    $ segment
XRR3  rr2   rr3   VSS       sky130_fd_pr__res_high_po w=0.35 l=70                                    $ segment
XRR4  rr3   tb    VSS       sky130_fd_pr__res_high_po w=0.35 l=70                                    $ segment
XRN1  tb    tb    VSS   VSS sky130_fd_pr__nfet_01v8 w=2  l=8   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ unit of the tails

* ---------------------------------------------------------------------------
* Common-mode feedback
* ---------------------------------------------------------------------------
* Each pair compares one output with the reference, so a differential swing
* cancels in CMO even where the pairs limit.
XCA   cx    OUTP  ct1   VSS sky130_fd_pr__nfet_01v8 w=4  l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ senses OUTP, moderate inversion for gm
XCB   CMO   ISRC  ct1   VSS sky130_fd_pr__nfet_01v8 w=4  l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ as XCA
XCC   cx    OUTN  ct2   VSS sky130_fd_pr__nfet_01v8 w=4  l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ senses OUTN
XCD   CMO   ISRC  ct2   VSS sky130_fd_pr__nfet_01v8 w=4  l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ as XCA
XCT1  ct1   tb    VSS   VSS sky130_fd_pr__nfet_01v8 w=1.6 l=8  ad=0.46  as=0.46  pd=3.78   ps=3.78   $ 0.8 uA, sets XK at 0.2 uA a unit
XCT2  ct2   tb    VSS   VSS sky130_fd_pr__nfet_01v8 w=1.6 l=8  ad=0.46  as=0.46  pd=3.78   ps=3.78   $ as XCT1
XCXa  cx    cx    VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ matches XCY
XCXb  cx    cx    VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit
XCXc  cx    cx    VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit
XCXd  cx    cx    VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit
XCYa  CMO   CMO   VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ four units of XK1a
XCYb  CMO   CMO   VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit
XCYc  CMO   CMO   VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit
XCYd  CMO   CMO   VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58   $ unit

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_ISNK  ISNK  VSS 5f
Cw_ISRC  ISRC  VSS 5f
Cw_INP   INP   VSS 10f
Cw_INN   INN   VSS 10f
Cw_sp    sp    VSS 3f
Cw_sn    sn    VSS 3f
Cw_rg1   rg1   VSS 2f
Cw_rg2   rg2   VSS 2f
Cw_OUTP  OUTP  VSS 10f
Cw_OUTN  OUTN  VSS 10f
Cw_rz1   rz1   VSS 2f
Cw_rz3   rz3   VSS 2f
Cw_za    za    VSS 5f
Cw_zb    zb    VSS 5f
Cw_tb    tb    VSS 3f
Cw_dp    dp    VSS 2f
Cw_lp    lp    VSS 2f
Cw_ln    ln    VSS 2f
Cw_rr1   rr1   VSS 2f
Cw_rr2   rr2   VSS 2f
Cw_rr3   rr3   VSS 2f
Cw_cx    cx    VSS 2f
Cw_ct1   ct1   VSS 2f
Cw_ct2   ct2   VSS 2f
Cw_CMO   CMO   VSS 3f
Cw_CMI   CMI   VSS 3f

.ends figlin_int2
