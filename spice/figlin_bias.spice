* ---------------------------------------------------------------------------
* figlin_bias.spice : beta-multiplier bias with start-up and boost
* ---------------------------------------------------------------------------
.subckt figlin_bias VDD VSS PD PDB ISNK1 ISRC1 ISNK2 ISRC2

* ---------------------------------------------------------------------------
* Beta multiplier core
* ---------------------------------------------------------------------------
* PMOS mirror
XMP1  pg    pg    VDD   VDD sky130_fd_pr__pfet_01v8 w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ wide for headroom at 1.7 V
XMP2  ng    pg    VDD   VDD sky130_fd_pr__pfet_01v8 w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ same as XMP1

* NMOS diode, one unit
XMN1  ng    ng    VSS   VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ weak inversion at 1 uA

* degenerated side, eight units
XMN2a pg    ng    nr    VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit of XMN1, ratio 8
XMN2b pg    ng    nr    VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit
XMN2c pg    ng    nr    VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit
XMN2d pg    ng    nr    VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit
XMN2e pg    ng    nr    VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit
XMN2f pg    ng    nr    VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit
XMN2g pg    ng    nr    VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit
XMN2h pg    ng    nr    VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit

* source resistor
XRS1  nr    nr1   VSS       sky130_fd_pr__res_high_po w=0.35 l=40                                    $ 2 x 40 um gives 1.0 uA at tt
XRS2  nr1   VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=40                                    $ second half

* ---------------------------------------------------------------------------
* Power-down gating
* ---------------------------------------------------------------------------
* Lines are parked at the rail that turns the integrator mirrors off.
XSP1  pg    PDB   VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ switch, low leakage
XSN1  ng    PD    VSS   VSS sky130_fd_pr__nfet_01v8 w=1  l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ switch, low leakage
XSP2  ISNK1 PDB   VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ switch
XSP3  ISNK2 PDB   VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ switch
XSN2  ISRC1 PD    VSS   VSS sky130_fd_pr__nfet_01v8 w=1  l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ switch
XSN3  ISRC2 PD    VSS   VSS sky130_fd_pr__nfet_01v8 w=1  l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ switch

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* su is pulled up weakly while the core is off, and XUN3 then drags pg
* down. Once the core runs, XUN1 holds su near VSS. Power-down holds su low,
* so without XUN3 the core stays at zero current after release. The pull-up
* is four devices at L = 10 because 0.42/20 fails the BSIM4 parameter check
* (Pclm negative) at ss.
XUP1  su1   PD    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ weak pull-up, 0.3 uA at tt
XUP2  su2   PD    su1   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ stacked with XUP1
XUP3  su3   PD    su2   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ stacked with XUP1
XUP4  su    PD    su3   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ stacked with XUP1
XUN1  su    ng    VSS   VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ core copy, overrides the pull-up
XUN2  su    PD    VSS   VSS sky130_fd_pr__nfet_01v8 w=1  l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ switch
XUN3  pg    su    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12  as=0.12  pd=1.42   ps=1.42   $ kick, a few uA at most

* ---------------------------------------------------------------------------
* Output mirrors
* ---------------------------------------------------------------------------
XON1  ISNK1 ng    VSS   VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit of XMN1
XON2  ISNK2 ng    VSS   VSS sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit of XMN1
XOP1  ISRC1 pg    VDD   VDD sky130_fd_pr__pfet_01v8 w=10.5 l=4 ad=3.05  as=3.05  pd=21.58  ps=21.58  $ 21/16 of XMP1, 3 uA left in each folding cascode at full scale
XOP2  ISRC2 pg    VDD   VDD sky130_fd_pr__pfet_01v8 w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ unit of XMP1

* ---------------------------------------------------------------------------
* Line boost at release
* ---------------------------------------------------------------------------
* For about 3.6 us after release ISNK2 carries 3 to 3.8 times its final
* current and ISRC1 about 2.5 times, because the integrator mirrors hang
* tens of pF on these lines. ISRC1 is kept low because the int1 diode there
* is degenerated. A larger boost drives it far above its final level, from
* where it recovers slowly through the degeneration. ISRC2 gets no boost.
* Its load is about 1 pF, and a boost would pull the int2 common-mode
* reference to VDD.
*
* ISNK1 is boosted for about 6.6 us instead. int1 takes its reference and
* cascode gates off this line through 2 MOhm, and the longer boost brings
* that filter to its final level by the time the boost ends. Do not stretch
* it further. While it lasts the int1 tails outrun the sinks and hold the
* folding nodes high, so int1 cannot settle before it ends.

* short timer, no static current in either state
XRT1  PDB   rt1   VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ 5 x 220 um with XCT gives 3.6 us
XRT2  rt1   rt2   VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ segment
XRT3  rt2   rt3   VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ segment
XRT4  rt3   rt4   VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ segment
XRT5  rt4   tmr   VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ segment
XCT1  tmr   VSS             sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                     $ 3 x 1.8 pF
XCT2  tmr   VSS             sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                     $ unit
XCT3  tmr   VSS             sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                     $ unit

* long timer for ISNK1, its own ladder so that it does not load tmr
XRL1  PDB   rl1   VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ 7 x 220 um with XCL gives 6.6 us
XRL2  rl1   rl2   VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ segment
XRL3  rl2   rl3   VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ segment
XRL4  rl3   rl4   VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ segment
XRL5  rl4   rl5   VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ segment
XRL6  rl5   rl6   VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ segment
XRL7  rl6   tmrl  VSS       sky130_fd_pr__res_high_po w=0.35 l=220                                   $ segment
XCL1  tmrl  VSS             sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                     $ 4 x 1.8 pF
XCL2  tmrl  VSS             sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                     $ unit
XCL3  tmrl  VSS             sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                     $ unit
XCL4  tmrl  VSS             sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                     $ unit

* boost enable
XTP1  tmrb  tmr   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12  as=0.12  pd=1.42   ps=1.42   $ long, limits crowbar on the ramp
XTN1  tmrb  tmr   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12  as=0.12  pd=1.42   ps=1.42   $ long, limits crowbar on the ramp
XTP2  beb   tmrb  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum NAND
XTP3  beb   PDB   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum NAND
XTN2  beb   tmrb  tn2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum NAND
XTN3  tn2   PDB   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum NAND
XTP4  be    beb   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26   $ balanced inverter
XTN4  be    beb   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ balanced inverter

* long boost enable
XLP1  tmrlb tmrl  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12  as=0.12  pd=1.42   ps=1.42   $ as XTP1
XLN1  tmrlb tmrl  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12  as=0.12  pd=1.42   ps=1.42   $ as XTN1
XLP2  belb  tmrlb VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum NAND
XLP3  belb  PDB   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum NAND
XLN2  belb  tmrlb ln2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum NAND
XLN3  ln2   PDB   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum NAND
XLP4  bel   belb  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26   $ balanced inverter
XLN4  bel   belb  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ balanced inverter

* sink boost on ISNK lines
XBN1  ISNK1 bel   bn1   VSS sky130_fd_pr__nfet_01v8 w=4  l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ switch, small drop at 5 uA
XBM1  bn1   ng    VSS   VSS sky130_fd_pr__nfet_01v8 w=5  l=1   ad=1.45  as=1.45  pd=10.58  ps=10.58  $ short L keeps ng light
XBN2  ISNK2 be    bn2   VSS sky130_fd_pr__nfet_01v8 w=4  l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ switch
XBM2  bn2   ng    VSS   VSS sky130_fd_pr__nfet_01v8 w=5  l=1   ad=1.45  as=1.45  pd=10.58  ps=10.58  $ as XBM1

* source boost on ISRC1
XBP1  ISRC1 beb   bp1   VDD sky130_fd_pr__pfet_01v8 w=8  l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ switch, small drop at 5 uA
XBM3  bp1   pg    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.2 l=1  ad=0.35  as=0.35  pd=2.98   ps=2.98   $ short L keeps pg light

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_pg    pg    VSS 5f
Cw_ng    ng    VSS 5f
Cw_nr    nr    VSS 2f
Cw_nr1   nr1   VSS 2f
Cw_su    su    VSS 2f
Cw_su1   su1   VSS 1f
Cw_su2   su2   VSS 1f
Cw_su3   su3   VSS 1f
Cw_rt1   rt1   VSS 2f
Cw_rt2   rt2   VSS 2f
Cw_rt3   rt3   VSS 2f
Cw_rt4   rt4   VSS 2f
Cw_tmr   tmr   VSS 5f
Cw_tmrb  tmrb  VSS 2f
Cw_rl1   rl1   VSS 2f
Cw_rl2   rl2   VSS 2f
Cw_rl3   rl3   VSS 2f
Cw_rl4   rl4   VSS 2f
Cw_rl5   rl5   VSS 2f
Cw_rl6   rl6   VSS 2f
Cw_tmrl  tmrl  VSS 5f
Cw_tmrlb tmrlb VSS 2f
Cw_ln2   ln2   VSS 1f
Cw_belb  belb  VSS 8f
Cw_bel   bel   VSS 8f
Cw_tn2   tn2   VSS 1f
Cw_beb   beb   VSS 8f
Cw_be    be    VSS 8f
Cw_bn1   bn1   VSS 2f
Cw_bn2   bn2   VSS 2f
Cw_bp1   bp1   VSS 2f
Cw_PD    PD    VSS 10f
Cw_PDB   PDB   VSS 10f
Cw_ISNK1 ISNK1 VSS 30f
Cw_ISRC1 ISRC1 VSS 30f
Cw_ISNK2 ISNK2 VSS 30f
Cw_ISRC2 ISRC2 VSS 30f

.ends figlin_bias
