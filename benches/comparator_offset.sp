Figlin comparator offset testbench
* ---------------------------------------------------------------------------
* comparator_offset.sp : comparator threshold on a slow staircase
* ---------------------------------------------------------------------------
.param period = 3.90625u
.param vc     = 1.0

Vdd   vdd   0 {vdd}

* ---------------------------------------------------------------------------
* Ideal clocks and staircase
* ---------------------------------------------------------------------------
* CLKD rises 0.08T after CLKC, as the retiming clock does. The differential
* input climbs from -64 mV to +64 mV in 2 mV steps and falls back, each
* step taken 0.75T after a rising edge, so the bit read at any time comes
* from the step in place at that time.
Vclkc ckc_s 0 pulse(0 {vdd} {period} 1n 1n {period/2-1n} {period})
Rclkc ckc_s ckc   100
Vclkd ckd_s 0 pulse(0 {vdd} {1.08*period} 1n 1n {period/2-1n} {period})
Rclkd ckd_s ckd   100
Vcpd  cpd   0 0
Bstep stp   0 v = 2m*(min(floor(time/{period} + 0.25), 128 - floor(time/{period} + 0.25)) - 32)
Rstp  stp   stpf  1k
Cstp  stpf  0     1p
Esp   sp_s  0 vol = {vc} + v(stpf)/2
Esn   sn_s  0 vol = {vc} - v(stpf)/2

* int2 output impedance as drawn: C2 of 15 pF floating between two halves
* of Rz, 260 kOhm a side
Rsp   sp_s  c2p   5k
Rsn   sn_s  c2n   5k
Cc2   c2p   c2n   15p
Rzp   c2p   v2p   260k
Rzn   c2n   v2n   260k
Xcmp  vdd 0 v2p v2n ckc ckd cpd q                        figlin_cmp
Cq    q     0     20f

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_v2p   v2p   0 8f
Cw_v2n   v2n   0 8f
Cw_ckc   ckc   0 10f
Cw_ckd   ckd   0 6f

.control
save v(q) v(stpf) v(vdd)

* ---------------------------------------------------------------------------
* Staircase
* ---------------------------------------------------------------------------
* The decision is regenerated from a fraction of a millivolt, so the
* tolerances are those of the comparator bench.
option trtol=1 reltol=1e-5
tran 1n 507.8125u 0 50n
let half = v(vdd)[0]/2
* The first decisions follow the latch's start-up state, so the search
* starts at the fourth edge, 56 mV below zero.
meas tran tup   when v(q)=$&half rise=1 from=15.625u
meas tran tdown when v(q)=$&half fall=1 from=$&tup
meas tran vup   find v(stpf) at=$&tup
meas tran vdown find v(stpf) at=$&tdown

* The threshold lies between the step that flips the bit and the one
* before it, on either side of the staircase.
let cmp_offset_mv     = 1e3*(vup + vdown)/2
let cmp_hysteresis_mv = 1e3*(vup - vdown) - 2
print cmp_offset_mv cmp_hysteresis_mv
.endc
.end
