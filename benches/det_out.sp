det_out: 0.3 pC from each output path's collectors in turn, then a 30 mV LNA strike
* ============================================================================
* det_out.sp  strikes on each detector output
* ============================================================================
* Each struck path's raw flag must rise and the vote must not.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=130n q_hit=0.3p
IHIT1 xtop.out1 0 EXP(0 {q_hit/180p} 40n 20p 40n 200p)
IHIT2 xtop.out2 0 EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT3 xtop.out3 0 EXP(0 {q_hit/180p} 100n 20p 100n 200p)
.tran 20p 160n 0 20p
.include lerset_probes.inc

* ---- charge of each hit, 0.3 pC
* The times are literal because a .control block can't read the deck's .param.
.save @ihit1[current] @ihit2[current] @ihit3[current]
.control
meas tran q_hit1 integ @ihit1[current] from=39n to=50n
meas tran q_hit2 integ @ihit2[current] from=69n to=80n
meas tran q_hit3 integ @ihit3[current] from=99n to=110n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
let q_hit_pc = q_hit2*1e12
print q_hit_pc
let q_hit_pc = q_hit3*1e12
print q_hit_pc
.endc
