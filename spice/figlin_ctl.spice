* ---------------------------------------------------------------------------
* figlin_ctl.spice : power-down buffer, clock gate and delayed clock
* ---------------------------------------------------------------------------
.subckt figlin_ctl VDD VSS CLK PD CLKC CLKD PDI PDB

* Every logic PMOS has l=0.35, because at l=0.15 pfet_01v8 leaks about
* 28 nA per um at ff_hot.

* ---------------------------------------------------------------------------
* Power-down buffer
* ---------------------------------------------------------------------------
XMa1p  PDX  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMa1n  PDX  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMa2p  PDI  PDX  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ drives bias, cmp and dac
XMa2n  PDI  PDX  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives bias, cmp and dac
XMa3p  PDB  PDI  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ drives bias gating
XMa3n  PDB  PDI  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives bias gating

* ---------------------------------------------------------------------------
* Clock gate and CLKC buffer
* ---------------------------------------------------------------------------
* CLK enters a NAND with PDB directly, so a clock left running in
* power-down toggles no full-swing node.
XMg1p  CKN  CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMg2p  CKN  PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMg1n  CKN  CLK  CKS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack
XMg2n  CKS  PDB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack

* taper into the StrongARM clock
XMb1p  CK1  CKN  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ taper 1
XMb1n  CK1  CKN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ taper 1
XMb2p  CK2  CK1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ taper 2
XMb2n  CK2  CK1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ taper 2
XMb3p  CLKC CK2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.35 ad=0.97 as=0.97 pd=7.3  ps=7.3   $ tail, precharge gates and wire
XMb3n  CLKC CK2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ tail, precharge gates and wire

* ---------------------------------------------------------------------------
* Retiming clock
* ---------------------------------------------------------------------------
* CLKD rises on the falling edge of CLK, half a period after the decision,
* so the DAC edge is set by the clock alone at every corner.
XMn1p  DLM  CK1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ doubled for the stack
XMn2p  DLN  PDI  DLM  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ doubled for the stack
XMn1n  DLN  CK1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMn2n  DLN  PDI  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* CLKD buffer
XMd1p  DL1  DLN  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMd1n  DL1  DLN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMd2p  CLKD DL1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ flip-flop clock and wire
XMd2n  CLKD DL1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ flip-flop clock and wire

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_PDX   PDX   VSS  1f
Cw_CKN   CKN   VSS  1f
Cw_CKS   CKS   VSS  0.5f
Cw_CK1   CK1   VSS  1f
Cw_CK2   CK2   VSS  2f
Cw_DLM   DLM   VSS  0.5f
Cw_DLN   DLN   VSS  1f
Cw_DL1   DL1   VSS  1f

.ends figlin_ctl
