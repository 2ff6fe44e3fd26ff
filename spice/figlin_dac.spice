* ---------------------------------------------------------------------------
* figlin_dac.spice : 1-bit return-to-zero resistor feedback DAC
* ---------------------------------------------------------------------------
* Each side has two resistor halves. While CK is high (CLK low) both halves
* of a side go to the reference that the bit selects, which drives
* +/-5.6 uA differential into the folding nodes. While CK is low (CLK high)
* one half of each side goes to VREFP and the other to VREFN, so each
* folding node keeps the same common-mode current and carries no
* differential current. In power-down every top is parked at VREFN.
*
* Half A of a side: VREFP when its bit is set or CK is low, else VREFN.
* Half B of a side: VREFP when its bit is set and CK is high, else VREFN.
.subckt figlin_dac VDD VSS VREFP VREFN D CK PD OUTP OUTN

* ---------------------------------------------------------------------------
* Select logic
* ---------------------------------------------------------------------------
* Every logic PMOS has l=0.35 or longer, because at l=0.15 pfet_01v8 leaks about
* 28 nA per um at ff_hot and the DAC must draw nothing in power-down.

* input inverters
XMdbp  DB   D    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMdbn  DB   D    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMpep  PDL  PD   VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMpen  PDL  PD   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* Phase: CKE is CK delayed and held low in power-down, CKEB its complement.
* D comes from the flip-flop clocked on the same CK edge, so the halves must
* switch after D arrives, or a half briefly turns to the old bit. CKE and
* CKEB are each made by one long-channel stage that drives its gates
* directly, sized so that both halves switch together. Only the edge that
* starts the active half waits for D. The edge that ends it comes within
* 2.5 ns of the rising CLK edge, while the comparator decides, to avoid a
* DAC edge of its own in the transient. The active half is therefore 3 ns
* shorter than T/2 at ss_cold, a gain error of 0.15%.
XMq1p  CKX  CK   VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMq2p  CKX  PDL  VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMq1n  CKX  CK   CKS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack
XMq2n  CKS  PDL  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack
XMep   CKE  CKX  VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=3.75 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ slow rise, D leads by 1.4 ns at ff_hot
XMen   CKE  CKX  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, fast fall
XMfp   CKEB CK   VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage, fast rise
XMfn   CKEB CK   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=5.5  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow fall, half A turns with half B

* Half A gates, GA = not(PDL and (bit or CKEB)), low selects VREFP
XMap1  GAP  PDL  VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMap2  GAP  D    APM   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ doubled for the stack
XMap3  APM  CKEB VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ doubled for the stack
XMan1  GAP  PDL  APS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack
XMan2  APS  D    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack
XMan3  APS  CKEB VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack
XMbp1  GAN  PDL  VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMap1
XMbp2  GAN  DB   ANM   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ as XMap2
XMbp3  ANM  CKEB VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ as XMap3
XMbn1  GAN  PDL  ANS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMan1
XMbn2  ANS  DB   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMan2
XMbn3  ANS  CKEB VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMan3

* Half B gates, GB = not(bit and CKE), low selects VREFP. CKE is low in
* power-down.
XMcp1  GBP  D    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMcp2  GBP  CKE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMcn1  GBP  D    BPS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack
XMcn2  BPS  CKE  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack
XMdp1  GBN  DB   VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMcp1
XMdp2  GBN  CKE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMcp2
XMdn1  GBN  DB   BNS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMcn1
XMdn2  BNS  CKE  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMcn2

* ---------------------------------------------------------------------------
* Reference switches
* ---------------------------------------------------------------------------
* The PMOS n-well is tied to VREFP, so the switch has no body effect and
* 1.2 V of gate drive at ss_cold. The VDD gate swing reaches past both
* references, which turns each off switch off hard even at l=0.15. Each
* half keeps its own switches, so the switch stays 0.6% of its half.
XMsap  TAP  GAP  VREFP VREFP sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Ron 0.6% of a half at ss_cold
XMsan  TAP  GAP  VREFN VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Ron 0.2% of a half at ss_cold
XMsbp  TBP  GBP  VREFP VREFP sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMsap
XMsbn  TBP  GBP  VREFN VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMsan
XMscp  TAN  GAN  VREFP VREFP sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMsap
XMscn  TAN  GAN  VREFN VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMsan
XMsdp  TBN  GBN  VREFP VREFP sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMsap
XMsdn  TBN  GBN  VREFN VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMsan

* ---------------------------------------------------------------------------
* DAC resistors
* ---------------------------------------------------------------------------
* Four halves of 356 kOhm: two in parallel give a side 178 kOhm, twice the
* NRZ current while active, so the charge of a period and full scale are
* those of the NRZ DAC with one 356 kOhm resistor a side.
XRap   TAP  OUTP VSS   sky130_fd_pr__res_high_po w=0.69 l=755                                       $ 356 kOhm half
XRbp   TBP  OUTP VSS   sky130_fd_pr__res_high_po w=0.69 l=755                                       $ as XRap
XRan   TAN  OUTN VSS   sky130_fd_pr__res_high_po w=0.69 l=755                                       $ as XRap
XRbn   TBN  OUTN VSS   sky130_fd_pr__res_high_po w=0.69 l=755                                       $ as XRap

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_DB    DB    VSS  1f
Cw_PDL   PDL   VSS  2f
Cw_CKX   CKX   VSS  1f
Cw_CKS   CKS   VSS  0.5f
Cw_CKEB  CKEB  VSS  2f
Cw_CKE   CKE   VSS  2f
Cw_APM   APM   VSS  0.5f
Cw_APS   APS   VSS  0.5f
Cw_ANM   ANM   VSS  0.5f
Cw_ANS   ANS   VSS  0.5f
Cw_BPS   BPS   VSS  0.5f
Cw_BNS   BNS   VSS  0.5f
Cw_GAP   GAP   VSS  2f
Cw_GAN   GAN   VSS  2f
Cw_GBP   GBP   VSS  2f
Cw_GBN   GBN   VSS  2f
Cw_TAP   TAP   VSS  3f
Cw_TBP   TBP   VSS  3f
Cw_TAN   TAN   VSS  3f
Cw_TBN   TBN   VSS  3f

.ends figlin_dac
