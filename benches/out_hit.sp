out_hit: the tone settled, then 0.3 pC from each output path's collectors in turn, then a 30 mV LNA strike
* ============================================================================
* out_hit.sp  output hits after the tone has settled
* ============================================================================
* A comparator whose input stands past its trip point under the tone turns a hit on another
* path into a vote, so the raw flags are read under the tone first, from 80 ns to the first hit.
* By 80 ns every input is within ~0.3 mV of its level at 500 ns, which lies that much nearer
* the trip point.
.include lerset_front.inc
.option sparse
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=185n q_hit=0.3p
IHIT1 xtop.out1 0 EXP(0 {q_hit/180p} 110n 20p 110n 200p)
IHIT2 xtop.out2 0 EXP(0 {q_hit/180p} 135n 20p 135n 200p)
IHIT3 xtop.out3 0 EXP(0 {q_hit/180p} 160n 20p 160n 200p)
.tran 20p 210n 0 20p
.include lerset_probes.inc

* ---- charge of each hit, 0.3 pC
* The times are literal because a .control block can't read the deck's .param.
.save @ihit1[current] @ihit2[current] @ihit3[current]
.control
meas tran q_hit1 integ @ihit1[current] from=109n to=120n
meas tran q_hit2 integ @ihit2[current] from=134n to=145n
meas tran q_hit3 integ @ihit3[current] from=159n to=170n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
let q_hit_pc = q_hit2*1e12
print q_hit_pc
let q_hit_pc = q_hit3*1e12
print q_hit_pc
.endc
