* ---------------------------------------------------------------------------
* figlin_dac.spice : 1-bit resistor feedback DAC
* ---------------------------------------------------------------------------
.subckt figlin_dac VDD VSS VREFP VREFN D PD OUTP OUTN

* ---------------------------------------------------------------------------
* Select logic
* ---------------------------------------------------------------------------
* Every logic PMOS has l=0.35, because at l=0.15 pfet_01v8 leaks about
* 28 nA per um at ff_hot and the DAC must draw nothing in power-down.

* input inverters
XMdbp  DB   D    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMdbn  DB   D    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMpep  PDL  PD   VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMpen  PDL  PD   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* OUTP switch gate, low for D=1 while powered
XMgp1  GP   D    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMgp2  GP   PDL  VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMgn1  GP   D    SP    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack
XMgn2  SP   PDL  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack

* OUTN switch gate, low for D=0 while powered
XMhp1  GN   DB   VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMhp2  GN   PDL  VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMhn1  GN   DB   SN    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack
XMhn2  SN   PDL  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack

* ---------------------------------------------------------------------------
* Reference switches
* ---------------------------------------------------------------------------
* The PMOS n-well is tied to VREFP, so the switch has no body effect and
* 1.2 V of gate drive at ss_cold. The VDD gate swing reaches past both
* references, which turns each off switch off hard even at l=0.15.
XMsp1  TOPP GP   VREFP VREFP sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Ron 0.6% of Rdac at ss_cold
XMsn1  TOPP GP   VREFN VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Ron 0.2% of Rdac at ss_cold
XMsp2  TOPN GN   VREFP VREFP sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMsp1
XMsn2  TOPN GN   VREFN VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMsn1

* ---------------------------------------------------------------------------
* DAC resistors
* ---------------------------------------------------------------------------
XRp    TOPP OUTP VSS   sky130_fd_pr__res_high_po w=0.69 l=755                                       $ 356 kOhm, 2.8 uA differential
XRn    TOPN OUTN VSS   sky130_fd_pr__res_high_po w=0.69 l=755                                       $ as XRp

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_DB    DB    VSS  1f
Cw_PDL   PDL   VSS  1f
Cw_GP    GP    VSS  2f
Cw_GN    GN    VSS  2f
Cw_SP    SP    VSS  0.5f
Cw_SN    SN    VSS  0.5f
Cw_TOPP  TOPP  VSS  3f
Cw_TOPN  TOPN  VSS  3f

.ends figlin_dac
