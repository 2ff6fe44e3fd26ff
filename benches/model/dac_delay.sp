Figlin return-to-zero DAC edges for the real-number model
.include @header@
.include @netlist@

* ---------------------------------------------------------------------------
* dac_delay.sp : DAC pulse edges after a 1 mV decision
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
Vvdd   vdd    0      {vdd}
Vrefp  refp   0      1.2
Rrefp  refp   vrefp  1k
Crefp  vrefp  0      10p
Vrefn  refn   0      0.2
Rrefn  refn   vrefn  1k
Crefn  vrefn  0      10p

* ---------------------------------------------------------------------------
* Clock and power-down
* ---------------------------------------------------------------------------
* CLK rises at 2 us + k * period, and PD is released before edge 1.
.param period = 3.90625u
Vclk   clks   0      pulse(0 {vdd} 2u 2n 2n {period/2-2n} {period})
Rclk   clks   clk    2k
Vpd    pds    0      pwl(0 {vdd} 5u {vdd} 5.002u 0)
Rpd    pds    pd     2k

* ---------------------------------------------------------------------------
* Comparator input
* ---------------------------------------------------------------------------
* Each level is set at the falling CLK edge before the rising edge that reads
* it. Edges 1 to 3 read -300 mV, +300 mV and -300 mV, so the DAC toggles and
* the latch is low before edge 4, which reads +1 mV. The active half after
* edge 4 turns on after the falling edge and off after edge 5.
.param vcm = 1.0
Vsp    sp     0      pwl(0 {vcm-0.15}
+ {2u+1.5*period} {vcm-0.15} {2u+1.5*period+10n} {vcm+0.15} {2u+2.5*period} {vcm+0.15} {2u+2.5*period+10n} {vcm-0.15}
+ {2u+3.5*period} {vcm-0.15} {2u+3.5*period+10n} {vcm+0.0005})
Vsn    sn     0      pwl(0 {vcm+0.15}
+ {2u+1.5*period} {vcm+0.15} {2u+1.5*period+10n} {vcm-0.15} {2u+2.5*period} {vcm-0.15} {2u+2.5*period+10n} {vcm+0.15}
+ {2u+3.5*period} {vcm+0.15} {2u+3.5*period+10n} {vcm-0.0005})

* int2 output impedance, Rz of 520 kOhm split around a floating 15 pF C2
Rsp    sp     c2p    5k
Rsn    sn     c2n    5k
Cc2    c2p    c2n    15p
Rzp    c2p    v2p    260k
Rzn    c2n    v2n    260k

* ---------------------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------------------
Xctl   vdd 0 clk pd clkc clkd pdi pdb                  figlin_ctl
Xcmp   vdd 0 v2p v2n clkc clkd pdi bs                  figlin_cmp
Xdac   vdd 0 vrefp vrefn bs clkd pdi dacp dacn         figlin_dac

* DAC current probes
Vdacp  dacp   fp     0
Vdacn  dacn   fn     0

* ---------------------------------------------------------------------------
* DAC load
* ---------------------------------------------------------------------------
* int1 with its bias, inputs at 0.1 V behind the electrode models, and int2
* as its load. int2 outputs carry the comparator input capacitance only.
Vinp   inps   0      0.1
Vinn   inns   0      0.1
Relp   inps   inp    10k
Reln   inns   inn    10k
Xbias  vdd 0 pdi pdb isnk1 isrc1 isnk2 isrc2           figlin_bias
Xint1  vdd 0 inp inn v1p v1n fp fn cm1 cm1 isnk1 isrc1 pdb figlin_int1
Xint2  vdd 0 v1p v1n o2p o2n cm2 cm2 isnk2 isrc2       figlin_int2
Co2p   o2p    0      110f
Co2n   o2n    0      110f

* BS pad wiring and next stage
Cpad   bs     0      20f

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_clk   clk   0  5f
Cw_pd    pd    0  5f
Cw_v2p   v2p   0  8f
Cw_v2n   v2n   0  8f
Cw_clkc  clkc  0  10f
Cw_clkd  clkd  0  6f
Cw_pdi   pdi   0  15f
Cw_pdb   pdb   0  10f
Cw_fp    fp    0  10f
Cw_fn    fn    0  10f
Cw_bs    bs    0  10f
Cw_v1p   v1p   0  8f
Cw_v1n   v1n   0  8f
Cw_o2p   o2p   0  8f
Cw_o2n   o2n   0  8f
Cw_cm1   cm1   0  3f
Cw_cm2   cm2   0  3f
Cw_isnk1 isnk1 0  12f
Cw_isrc1 isrc1 0  12f
Cw_isnk2 isnk2 0  12f
Cw_isrc2 isrc2 0  12f

.control
set num_threads=1
set numdgt=10
set wr_singlescale
save v(clk) v(clkc) v(xcmp.lq) i(vdacp) i(vdacn)

* The StrongARM resolves 1 mV in under a nanosecond, so trtol and reltol
* are those of the comparator bench.
option trtol=1 reltol=1e-5
tran 1n @tstop@ 0 @tmax@
wrdata dac_delay.dat v(clk) v(clkc) v(xcmp.lq) i(vdacp) i(vdacn)
.endc
.end
