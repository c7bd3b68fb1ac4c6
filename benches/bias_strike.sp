bias_strike: 0.3 pC pushed into or drawn from IBIAS, then a 30 mV LNA strike
* ============================================================================
* bias_strike.sp  hit on the bias mirror under the tone
* ============================================================================
* hit_sign = 1 pushes holes into IBIAS (the B-C junctions of QB and QC), -1 draws electrons
* (their collectors). Either moves every base alike, so no raw flag may rise. The hit waits
* 100 ns for V_L and the outputs to settle from the tone's start.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=220n q_hit=0.3p hit_sign=1
IHIT 0 IBIAS EXP(0 {hit_sign*q_hit/180p} 100n 20p 100n 200p)
.tran 20p 245n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(event) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.vref) v(xtop.out1) v(xtop.out2) v(xtop.out3)
.save v(xtop.xdet.b1) v(xtop.xdet.b2) v(xtop.xdet.b3) @ihit[current]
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
let b1 = v(xtop.xdet.b1)
let b2 = v(xtop.xdet.b2)
let b3 = v(xtop.xdet.b3)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 event vtap1 vtap2 vtap3 vref out1 out2 out3 b1 b2 b3

* ---- charge of the hit, 0.3 pC either way
* The times are literal because a .control block can't read the deck's .param.
meas tran q_hit integ @ihit[current] from=99n to=110n
let q_hit_pc = abs(q_hit)*1e12
print q_hit_pc
.endc
