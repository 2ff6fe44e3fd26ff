Figlin comparator testbench
* ---------------------------------------------------------------------------
* comparator.sp : decision time, retimed DAC edge and power-down level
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
* CLK rises at 2 us + k * period. PD is released before edge 1 and asserted
* again after edge 18, with CLK still running.
.param period = 3.90625u
Vclk   clks   0      pulse(0 {vdd} 2u 2n 2n {period/2-2n} {period})
Rclk   clks   clk    2k
Vpd    pds    0      pwl(0 {vdd} 5u {vdd} 5.002u 0 {2u+18.25*period} 0 {2u+18.25*period+2n} {vdd})
Rpd    pds    pd     2k

* ---------------------------------------------------------------------------
* Comparator input
* ---------------------------------------------------------------------------
* Each level is set at the falling CLK edge before the rising edge that reads
* it. Edges 1 to 13 alternate -300 mV and +300 mV so that the DAC toggles and
* int1 stays near its common mode. Edges 14 to 18 read +1 mV, -300 mV,
* +300 mV, -1 mV and +300 mV, so edges 14 and 16 switch the latch high.
.param vcm = 1.0
Vsp    sp     0      pwl(0 {vcm-0.15}
+ {2u+1.5*period} {vcm-0.15} {2u+1.5*period+10n} {vcm+0.15} {2u+2.5*period} {vcm+0.15} {2u+2.5*period+10n} {vcm-0.15}
+ {2u+3.5*period} {vcm-0.15} {2u+3.5*period+10n} {vcm+0.15} {2u+4.5*period} {vcm+0.15} {2u+4.5*period+10n} {vcm-0.15}
+ {2u+5.5*period} {vcm-0.15} {2u+5.5*period+10n} {vcm+0.15} {2u+6.5*period} {vcm+0.15} {2u+6.5*period+10n} {vcm-0.15}
+ {2u+7.5*period} {vcm-0.15} {2u+7.5*period+10n} {vcm+0.15} {2u+8.5*period} {vcm+0.15} {2u+8.5*period+10n} {vcm-0.15}
+ {2u+9.5*period} {vcm-0.15} {2u+9.5*period+10n} {vcm+0.15} {2u+10.5*period} {vcm+0.15} {2u+10.5*period+10n} {vcm-0.15}
+ {2u+11.5*period} {vcm-0.15} {2u+11.5*period+10n} {vcm+0.15} {2u+12.5*period} {vcm+0.15} {2u+12.5*period+10n} {vcm-0.15}
+ {2u+13.5*period} {vcm-0.15} {2u+13.5*period+10n} {vcm+0.0005} {2u+14.5*period} {vcm+0.0005} {2u+14.5*period+10n} {vcm-0.15}
+ {2u+15.5*period} {vcm-0.15} {2u+15.5*period+10n} {vcm+0.15} {2u+16.5*period} {vcm+0.15} {2u+16.5*period+10n} {vcm-0.0005}
+ {2u+17.5*period} {vcm-0.0005} {2u+17.5*period+10n} {vcm+0.15})
Vsn    sn     0      pwl(0 {vcm+0.15}
+ {2u+1.5*period} {vcm+0.15} {2u+1.5*period+10n} {vcm-0.15} {2u+2.5*period} {vcm-0.15} {2u+2.5*period+10n} {vcm+0.15}
+ {2u+3.5*period} {vcm+0.15} {2u+3.5*period+10n} {vcm-0.15} {2u+4.5*period} {vcm-0.15} {2u+4.5*period+10n} {vcm+0.15}
+ {2u+5.5*period} {vcm+0.15} {2u+5.5*period+10n} {vcm-0.15} {2u+6.5*period} {vcm-0.15} {2u+6.5*period+10n} {vcm+0.15}
+ {2u+7.5*period} {vcm+0.15} {2u+7.5*period+10n} {vcm-0.15} {2u+8.5*period} {vcm-0.15} {2u+8.5*period+10n} {vcm+0.15}
+ {2u+9.5*period} {vcm+0.15} {2u+9.5*period+10n} {vcm-0.15} {2u+10.5*period} {vcm-0.15} {2u+10.5*period+10n} {vcm+0.15}
+ {2u+11.5*period} {vcm+0.15} {2u+11.5*period+10n} {vcm-0.15} {2u+12.5*period} {vcm-0.15} {2u+12.5*period+10n} {vcm+0.15}
+ {2u+13.5*period} {vcm+0.15} {2u+13.5*period+10n} {vcm-0.0005} {2u+14.5*period} {vcm-0.0005} {2u+14.5*period+10n} {vcm+0.15}
+ {2u+15.5*period} {vcm+0.15} {2u+15.5*period+10n} {vcm-0.15} {2u+16.5*period} {vcm-0.15} {2u+16.5*period+10n} {vcm+0.0005}
+ {2u+17.5*period} {vcm+0.0005} {2u+17.5*period+10n} {vcm-0.15})

* int2 output impedance as drawn: C2 of 15 pF floating between two halves
* of Rz, 260 kOhm a side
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

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
* The StrongARM resolves 1 mV in under a nanosecond. At the default
* tolerances ngspice steps over the regeneration and returns the wrong sign
* for 1 mV at some corners, so trtol and reltol are tightened.
option trtol=1 reltol=1e-5
save v(vdd) v(clk) v(clkc) v(clkd) v(xcmp.lq) v(bs) v(xdac.cke) i(vdacp) i(vdacn)
tran 1n 80u 0 2n

let half   = v(vdd)[0]/2
let period = 3.90625e-6
let idac   = i(vdacp) - i(vdacn)

* ---------------------------------------------------------------------------
* Decisions
* ---------------------------------------------------------------------------
let edge14 = 2e-6 + 14*period
let edge16 = 2e-6 + 16*period
let pre14  = edge14 - 20e-9
let pre16  = edge16 - 20e-9
let post14 = edge14 + 50e-9
let post16 = edge16 + 50e-9
let end14  = edge14 + 1.9e-6
let end16  = edge16 + 1.9e-6

* +1 mV read after -300 mV, then +300 mV read after -300 mV
meas tran tclkc14 when v(clkc)=$&half     rise=1 from=$&pre14  to=$&post14
meas tran tlq14   when v(xcmp.lq)=$&half  rise=1 from=$&edge14 to=$&end14
meas tran tclkc16 when v(clkc)=$&half     rise=1 from=$&pre16  to=$&post16
meas tran tlq16   when v(xcmp.lq)=$&half  rise=1 from=$&edge16 to=$&end16

* ---------------------------------------------------------------------------
* DAC edges
* ---------------------------------------------------------------------------
* Each edge is timed where the differential DAC current crosses half its
* active level, the turn-on after the falling CLK edge and the turn-off
* after the next rising one, each searched within its own half period.
let fall14 = edge14 + period/2
let fall16 = edge16 + period/2
let rise15 = edge14 + period
let rise17 = edge16 + period
let pref14 = fall14 - 20e-9
let pref16 = fall16 - 20e-9
let prer15 = rise15 - 20e-9
let prer17 = rise17 - 20e-9
let postf14 = fall14 + 50e-9
let postf16 = fall16 + 50e-9
let postr15 = rise15 + 50e-9
let postr17 = rise17 + 50e-9
let flat14 = fall14 + 0.5e-6
let flat16 = fall16 + 0.5e-6
let last14 = rise15 - 0.1e-6
let last16 = rise17 - 0.1e-6
let idle15 = rise15 + period/2 - 20e-9
let idle17 = rise17 + period/2 - 20e-9

meas tran tfall14 when v(clk)=$&half fall=1 from=$&pref14 to=$&postf14
meas tran tfall16 when v(clk)=$&half fall=1 from=$&pref16 to=$&postf16
meas tran trise15 when v(clk)=$&half rise=1 from=$&prer15 to=$&postr15
meas tran trise17 when v(clk)=$&half rise=1 from=$&prer17 to=$&postr17
meas tran ion14   avg idac from=$&flat14 to=$&last14
meas tran ion16   avg idac from=$&flat16 to=$&last16

* Both records decide a 1, so a negative level means a wrong decision and
* leaves every edge unmeasured.
if (ion14 le 0) or (ion16 le 0)
  let ion14 = 1
  let ion16 = 1
  let bit_ok = 0
else
  let bit_ok = 1
end
let mid14 = ion14/2
let mid16 = ion16/2
meas tran ton14   when idac=$&mid14 rise=1 from=$&tfall14 to=$&rise15
meas tran ton16   when idac=$&mid16 rise=1 from=$&tfall16 to=$&rise17
meas tran toff15  when idac=$&mid14 fall=1 from=$&trise15 to=$&idle15
meas tran toff17  when idac=$&mid16 fall=1 from=$&trise17 to=$&idle17

* The bit must reach the DAC before the delayed phase CKE turns a half over
meas tran tbs14   when v(bs)=$&half        rise=1 from=$&pref14 to=$&postf14
meas tran tbs16   when v(bs)=$&half        rise=1 from=$&pref16 to=$&postf16
meas tran tcke14  when v(xdac.cke)=$&half  rise=1 from=$&pref14 to=$&postf14
meas tran tcke16  when v(xdac.cke)=$&half  rise=1 from=$&pref16 to=$&postf16
meas tran tclkd14 when v(clkd)=$&half      rise=1 from=$&pref14 to=$&postf14

* ---------------------------------------------------------------------------
* Power-down level
* ---------------------------------------------------------------------------
* BS before release and after the second assertion
meas tran bspd1   max v(bs) from=1u  to=5u
meas tran bspd2   max v(bs) from=75u to=80u

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let decision_1mv_ns   = (tlq14 - tclkc14)*1e9
let decision_300mv_ns = (tlq16 - tclkc16)*1e9
let dac_on_1mv_ns     = (ton14 - tfall14)*1e9
let dac_on_300mv_ns   = (ton16 - tfall16)*1e9
let dac_off_1mv_ns    = (toff15 - trise15)*1e9
let dac_off_300mv_ns  = (toff17 - trise17)*1e9
let dac_on_delay_ns   = max(dac_on_1mv_ns, dac_on_300mv_ns)
let dac_off_delay_ns  = max(dac_off_1mv_ns, dac_off_300mv_ns)
let dac_bit_lead_ns   = min(tcke14 - tbs14, tcke16 - tbs16)*1e9
let dac_active_ua     = ion16*1e6
let clkd_delay_ns     = (tclkd14 - tfall14)*1e9

* Spread and power-down level are rounded to 1 ps and 1 uV, so that an exact
* match prints as 0 rather than as numerical residue.
let spread_on  = abs(dac_on_1mv_ns - dac_on_300mv_ns)
let spread_off = abs(dac_off_1mv_ns - dac_off_300mv_ns)
let dac_edge_spread_ns = floor(max(spread_on, spread_off)*1000 + 0.5)/1000
let bs_pd_v            = floor(max(bspd1, bspd2)*1e6 + 0.5)/1e6
if bit_ok = 0
  let dac_edge_spread_ns = 1e3
  let dac_on_delay_ns    = 1e3
  let dac_off_delay_ns   = 1e3
end

echo "decision_1mv_ns = $&decision_1mv_ns"
echo "decision_300mv_ns = $&decision_300mv_ns"
echo "dac_on_1mv_ns = $&dac_on_1mv_ns"
echo "dac_on_300mv_ns = $&dac_on_300mv_ns"
echo "dac_off_1mv_ns = $&dac_off_1mv_ns"
echo "dac_off_300mv_ns = $&dac_off_300mv_ns"
echo "dac_edge_spread_ns = $&dac_edge_spread_ns"
echo "dac_on_delay_ns = $&dac_on_delay_ns"
echo "dac_off_delay_ns = $&dac_off_delay_ns"
echo "dac_bit_lead_ns = $&dac_bit_lead_ns"
echo "dac_active_ua = $&dac_active_ua"
echo "clkd_delay_ns = $&clkd_delay_ns"
echo "bs_pd_v = $&bs_pd_v"
.endc

.end
