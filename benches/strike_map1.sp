strike_map1: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map1.sp  strike map, deck 1 of 6
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist
* changes. Each hit's window is its measured recovery (the table in the tool).
* A shared net may raise no vote and no raw flag; a net of one path may raise that
* path's raw flag only.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=280n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* xtop.xthr.p10_1              dn        1     thr_string.p10_      40 ns
* xtop.xthr.na_1               up        1     thr_string.na_       9 ns
* xtop.xthr.na_1               dn        1     thr_string.na_       50 ns
* xtop.xthr.p13_1              up        1     thr_string.p13_      9 ns
* xtop.xthr.p12_1              dn        1     thr_string.p12_      40 ns
* xtop.xthr.nb_1               up        1     thr_string.nb_       5 ns
* xtop.xthr.nb_1               dn        1     thr_string.nb_       40 ns
* xtop.xthr.p12_1              up        1     thr_string.p12_      5 ns
* xtop.vtap1                   dn        1     vtap                 5 ns
* xtop.vtap1                   up        1     vtap                 7 ns
IHIT_P1_THR_P10_1_DN xtop.xthr.p10_1 0 EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_P1_THR_NA_1_UP 0 xtop.xthr.na_1 EXP(0 {q_hit/180p} 110n 20p 110n 200p)
IHIT_P1_THR_NA_1_DN xtop.xthr.na_1 0 EXP(0 {q_hit/180p} 119n 20p 119n 200p)
IHIT_P1_THR_P13_1_UP 0 xtop.xthr.p13_1 EXP(0 {q_hit/180p} 169n 20p 169n 200p)
IHIT_P1_THR_P12_1_DN xtop.xthr.p12_1 0 EXP(0 {q_hit/180p} 178n 20p 178n 200p)
IHIT_P1_THR_NB_1_UP 0 xtop.xthr.nb_1 EXP(0 {q_hit/180p} 218n 20p 218n 200p)
IHIT_P1_THR_NB_1_DN xtop.xthr.nb_1 0 EXP(0 {q_hit/180p} 223n 20p 223n 200p)
IHIT_P1_THR_P12_1_UP 0 xtop.xthr.p12_1 EXP(0 {q_hit/180p} 263n 20p 263n 200p)
IHIT_P1_VTAP1_DN xtop.vtap1 0 EXP(0 {q_hit/180p} 268n 20p 268n 200p)
IHIT_P1_VTAP1_UP 0 xtop.vtap1 EXP(0 {q_hit/180p} 273n 20p 273n 200p)
.tran 20p 295n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.xthr.p10_1) v(xtop.xthr.na_1) v(xtop.xthr.p13_1) v(xtop.xthr.p12_1) v(xtop.xthr.nb_1) @ihit_p1_thr_p10_1_dn[current] @ihit_p1_thr_na_1_up[current] @ihit_p1_thr_na_1_dn[current] @ihit_p1_thr_p13_1_up[current] @ihit_p1_thr_p12_1_dn[current] @ihit_p1_thr_nb_1_up[current] @ihit_p1_thr_nb_1_dn[current] @ihit_p1_thr_p12_1_up[current] @ihit_p1_vtap1_dn[current] @ihit_p1_vtap1_up[current]
.control
run
let flag = v(flag)
let raw1 = v(raw1)
let raw2 = v(raw2)
let raw3 = v(raw3)
let vtap1 = v(xtop.vtap1)
let vtap2 = v(xtop.vtap2)
let vtap3 = v(xtop.vtap3)
let out1 = v(xtop.out1)
let out2 = v(xtop.out2)
let out3 = v(xtop.out3)
let v_thr_p10_1 = v(xtop.xthr.p10_1)
let v_thr_na_1 = v(xtop.xthr.na_1)
let v_thr_p13_1 = v(xtop.xthr.p13_1)
let v_thr_p12_1 = v(xtop.xthr.p12_1)
let v_thr_nb_1 = v(xtop.xthr.nb_1)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_thr_p10_1 v_thr_na_1 v_thr_p13_1 v_thr_p12_1 v_thr_nb_1

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_p1_thr_p10_1_dn[current] from=69n to=90n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p1_thr_na_1_up[current] from=109n to=119n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p1_thr_na_1_dn[current] from=118n to=139n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p1_thr_p13_1_up[current] from=168n to=178n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p1_thr_p12_1_dn[current] from=177n to=198n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p1_thr_nb_1_up[current] from=217n to=223n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p1_thr_nb_1_dn[current] from=222n to=243n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p1_thr_p12_1_up[current] from=262n to=268n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_p1_vtap1_dn[current] from=267n to=273n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_p1_vtap1_up[current] from=272n to=280n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
.endc
