* ---------------------------------------------------------------------------
* figlin_cmp.spice : StrongARM comparator, SR latch and retiming flip-flop
* ---------------------------------------------------------------------------
.subckt figlin_cmp VDD VSS INP INN CLKC CLKD PD Q

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------
* Every PMOS in this cell has l=0.35, because at l=0.15 pfet_01v8 leaks
* about 28 nA per um at ff_hot.

* tail and input pair
XM0    TAIL CLKC VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ decides in 2 ns, no bias line
XM1    DIP  INP  TAIL VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small Cgd for low kickback
XM2    DIN  INN  TAIL VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XM1

* The inputs see 520 kOhm of int2 output impedance. Without these capacitors
* the kickback of the input pair reverses a 1 mV input before regeneration.
XCkp   INP  VSS            sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1                                 $ 100 fF
XCkn   INN  VSS            sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1                                 $ 100 fF

* regenerative pairs
XM3    SN   RN   DIP  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration gm
XM4    RN   SN   DIN  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XM3
XM5    SN   RN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration, low leakage
XM6    RN   SN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XM5

XM7    SN   CLKC VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge, low leakage
XM8    RN   CLKC VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge, low leakage
XM9    DIP  CLKC VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge, low leakage
XM10   DIN  CLKC VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge, low leakage

* ---------------------------------------------------------------------------
* SR latch
* ---------------------------------------------------------------------------
* power-down inverter
XMi0p  PDL  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMi0n  PDL  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* Two inverters on each StrongARM output give both sides the same load
* whatever the latch holds. With the NAND gates on SN and RN directly, the
* state-dependent load showed as hysteresis of more than 1 mV.
XMj1p  SNI  SN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ light load on SN
XMj1n  SNI  SN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ light load on SN
XMj2p  SNB  SNI  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMj2n  SNB  SNI  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMj3p  RNI  RN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMj1p
XMj3n  RNI  RN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XMj1n
XMj4p  RNB  RNI  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMj2p
XMj4n  RNB  RNI  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XMj2n

* LQ = NAND(SNB, LQB)
XMl1p  LQ   SNB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMl2p  LQ   LQB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMl1n  LQ   SNB  LS1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack
XMl2n  LS1  LQB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ doubled for the stack

* LQB = NAND(RNB, LQ, PDL). PDL low pulls LQB high, which forces LQ low
* while the StrongARM is precharged.
XMm1p  LQB  RNB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMm2p  LQB  LQ   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMm3p  LQB  PDL  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMm1n  LQB  RNB  LS2  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1   $ tripled for the stack
XMm2n  LS2  LQ   LS3  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1   $ tripled for the stack
XMm3n  LS3  PDL  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1   $ tripled for the stack

* ---------------------------------------------------------------------------
* Retiming flip-flop
* ---------------------------------------------------------------------------
* clock phases
XMc1p  CKB  CLKD VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMc1n  CKB  CLKD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMc2p  CKI  CKB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMc2n  CKI  CKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* master, transparent while CLKD is low
XMt1n  LQ   CKB  FM1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch
XMt1p  LQ   CKI  FM1  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMf1p  FM2  FM1  FN1  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ doubled for the stack
XMf2p  FN1  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ doubled for the stack
XMf1n  FM2  FM1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMf2n  FM2  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMk1p  FM3  FM2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMk1n  FM3  FM2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMt2n  FM3  CKI  FM1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch
XMt2p  FM3  CKB  FM1  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage

* slave, transparent while CLKD is high
XMt3n  FM2  CKI  FS1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch
XMt3p  FM2  CKB  FS1  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMg1p  FQ   FS1  FN2  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ doubled for the stack
XMg2p  FN2  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ doubled for the stack
XMg1n  FQ   FS1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMg2n  FQ   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMk2p  FS3  FQ   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage
XMk2n  FS3  FQ   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMt4n  FS3  CKB  FS1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch
XMt4p  FS3  CKI  FS1  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low leakage

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
XMo1p  QN   FQ   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ taper 1
XMo1n  QN   FQ   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ taper 1
XMo2p  Q    QN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.35 ad=0.97 as=0.97 pd=7.3  ps=7.3   $ 20 fF pad wiring and the DAC
XMo2n  Q    QN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 20 fF pad wiring and the DAC

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_TAIL  TAIL  VSS  1f
Cw_DIP   DIP   VSS  1f
Cw_DIN   DIN   VSS  1f
Cw_SN    SN    VSS  2f
Cw_RN    RN    VSS  2f
Cw_PDL   PDL   VSS  1f
Cw_SNI   SNI   VSS  1f
Cw_SNB   SNB   VSS  1f
Cw_RNI   RNI   VSS  1f
Cw_RNB   RNB   VSS  1f
Cw_LQ    LQ    VSS  2f
Cw_LQB   LQB   VSS  1f
Cw_LS1   LS1   VSS  0.5f
Cw_LS2   LS2   VSS  0.5f
Cw_LS3   LS3   VSS  0.5f
Cw_CKB   CKB   VSS  2f
Cw_CKI   CKI   VSS  2f
Cw_FM1   FM1   VSS  1f
Cw_FM2   FM2   VSS  1f
Cw_FM3   FM3   VSS  1f
Cw_FN1   FN1   VSS  0.5f
Cw_FS1   FS1   VSS  1f
Cw_FS3   FS3   VSS  1f
Cw_FN2   FN2   VSS  0.5f
Cw_FQ    FQ    VSS  1f
Cw_QN    QN    VSS  1f

.ends figlin_cmp
