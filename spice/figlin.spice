* ---------------------------------------------------------------------------
* figlin.spice : Figlin modulator top level
* ---------------------------------------------------------------------------
.subckt figlin VDD VSS INP INN VREFP VREFN CLK PD BS

* control and bias
Xctl   VDD VSS CLK PD clkc clkd pdi pdb                    figlin_ctl
Xbias  VDD VSS pdi pdb isnk1 isrc1 isnk2 isrc2             figlin_bias

* loop filter
Xint1  VDD VSS INP INN v1p v1n fp fn cm1 cm1 isnk1 isrc1 pdb   figlin_int1
Xint2  VDD VSS v1p v1n v2p v2n cm2 cm2 isnk2 isrc2         figlin_int2

* quantiser and feedback
Xcmp   VDD VSS v2p v2n clkc clkd pdi BS                    figlin_cmp
Xdac   VDD VSS VREFP VREFN BS clkd pdi fp fn               figlin_dac

* wire loads between blocks
Cw_v1p   v1p   VSS 8f
Cw_v1n   v1n   VSS 8f
Cw_v2p   v2p   VSS 8f
Cw_v2n   v2n   VSS 8f
Cw_fp    fp    VSS 10f
Cw_fn    fn    VSS 10f
Cw_cm1   cm1   VSS 3f
Cw_cm2   cm2   VSS 3f
Cw_clkc  clkc  VSS 10f
Cw_clkd  clkd  VSS 6f
Cw_pdi   pdi   VSS 15f
Cw_pdb   pdb   VSS 10f
Cw_isnk1 isnk1 VSS 12f
Cw_isrc1 isrc1 VSS 12f
Cw_isnk2 isnk2 VSS 12f
Cw_isrc2 isrc2 VSS 12f
Cw_bs    BS    VSS 10f

.ends figlin
