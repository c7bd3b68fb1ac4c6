tap_hit: 0.3 pC pushed into one comparator's tap under the tone, then a 30 mV LNA strike
* ============================================================================
* tap_hit.sp  push into VTAP3, the other taps' move
* ============================================================================
* Only the struck path's raw flag may rise. The hit waits 100 ns for V_L and the outputs to
* settle from the tone's start, and the live strike until raw3 is low again.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=520n t_hit=100n q_hit=0.3p
IHIT 0 xtop.vtap3 EXP(0 {q_hit/180p} {t_hit} 20p {t_hit} 200p)
.tran 20p 545n 0 20p

* ---- measured nodes, into wave.dat
.save @ihit[current] v(flag) v(raw1) v(raw2) v(raw3) v(event) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.vref) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.vl)
.control
run
let flag = v(flag)
let raw1 = v(raw1)
let raw2 = v(raw2)
let raw3 = v(raw3)
let event = v(event)
let vtap1 = v(xtop.vtap1)
let vtap2 = v(xtop.vtap2)
let vtap3 = v(xtop.vtap3)
let vref = v(xtop.vref)
let out1 = v(xtop.out1)
let out2 = v(xtop.out2)
let out3 = v(xtop.out3)
let vl = v(xtop.vl)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 event vtap1 vtap2 vtap3 vref out1 out2 out3 vl

* ---- charge of the push, 0.3 pC
* The times are literal because a .control block can't read the deck's .param.
meas tran q_hit integ @ihit[current] from=99n to=110n
let q_hit_pc = q_hit*1e12
print q_hit_pc
.endc
