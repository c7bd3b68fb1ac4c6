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
.param a_strike=30m t_strike=155n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* xtop.xcmp1.g1                dn        1     comparator.g1        5 ns
* xtop.xcmp1.g2                dn        1     comparator.g2        5 ns
* xtop.xcmp1.x                 dn        1     comparator.x         5 ns
* xtop.xcmp1.y                 up        1     comparator.y         5 ns
* raw1                         dn        1     raw                  5 ns
* xtop.xthr.s0_1               up        1     thr_string.s0_       5 ns
* xtop.xthr.s1_1               dn        1     thr_string.s1_       5 ns
* xtop.xcmp1.d1                up        1     comparator.d1        5 ns
* xtop.out1                    dn        1     out                  6 ns
* xtop.xthr.s1b_1              up        1     thr_string.s1b_      5 ns
* xtop.xcmp1.d2                up        1     comparator.d2        5 ns
* xtop.xcmp1.d1                dn        1     comparator.d1        5 ns
* xtop.xcmp1.d2                dn        1     comparator.d2        7 ns
* xtop.xcmp1.t                 dn        1     comparator.t         7 ns
* xtop.xthr.p10_1              up        1     thr_string.p10_      5 ns
* xtop.vtap1                   up        1     vtap                 5 ns
IHIT_P1_CMP1_G1_DN xtop.xcmp1.g1 0 EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_P1_CMP1_G2_DN xtop.xcmp1.g2 0 EXP(0 {q_hit/180p} 75n 20p 75n 200p)
IHIT_P1_CMP1_X_DN xtop.xcmp1.x 0 EXP(0 {q_hit/180p} 80n 20p 80n 200p)
IHIT_P1_CMP1_Y_UP 0 xtop.xcmp1.y EXP(0 {q_hit/180p} 85n 20p 85n 200p)
IHIT_P1_RAW1_DN raw1 0 EXP(0 {q_hit/180p} 90n 20p 90n 200p)
IHIT_P1_THR_S0_1_UP 0 xtop.xthr.s0_1 EXP(0 {q_hit/180p} 95n 20p 95n 200p)
IHIT_P1_THR_S1_1_DN xtop.xthr.s1_1 0 EXP(0 {q_hit/180p} 100n 20p 100n 200p)
IHIT_P1_CMP1_D1_UP 0 xtop.xcmp1.d1 EXP(0 {q_hit/180p} 105n 20p 105n 200p)
IHIT_P1_OUT1_DN xtop.out1 0 EXP(0 {q_hit/180p} 110n 20p 110n 200p)
IHIT_P1_THR_S1B_1_UP 0 xtop.xthr.s1b_1 EXP(0 {q_hit/180p} 116n 20p 116n 200p)
IHIT_P1_CMP1_D2_UP 0 xtop.xcmp1.d2 EXP(0 {q_hit/180p} 121n 20p 121n 200p)
IHIT_P1_CMP1_D1_DN xtop.xcmp1.d1 0 EXP(0 {q_hit/180p} 126n 20p 126n 200p)
IHIT_P1_CMP1_D2_DN xtop.xcmp1.d2 0 EXP(0 {q_hit/180p} 131n 20p 131n 200p)
IHIT_P1_CMP1_T_DN xtop.xcmp1.t 0 EXP(0 {q_hit/180p} 138n 20p 138n 200p)
IHIT_P1_THR_P10_1_UP 0 xtop.xthr.p10_1 EXP(0 {q_hit/180p} 145n 20p 145n 200p)
IHIT_P1_VTAP1_UP 0 xtop.vtap1 EXP(0 {q_hit/180p} 150n 20p 150n 200p)
.tran 20p 170n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.xcmp1.g1) v(xtop.xcmp1.g2) v(xtop.xcmp1.x) v(xtop.xcmp1.y) v(xtop.xthr.s0_1) v(xtop.xthr.s1_1) v(xtop.xcmp1.d1) v(xtop.xthr.s1b_1) v(xtop.xcmp1.d2) v(xtop.xcmp1.t) v(xtop.xthr.p10_1) @ihit_p1_cmp1_g1_dn[current] @ihit_p1_cmp1_g2_dn[current] @ihit_p1_cmp1_x_dn[current] @ihit_p1_cmp1_y_up[current] @ihit_p1_raw1_dn[current] @ihit_p1_thr_s0_1_up[current] @ihit_p1_thr_s1_1_dn[current] @ihit_p1_cmp1_d1_up[current] @ihit_p1_out1_dn[current] @ihit_p1_thr_s1b_1_up[current] @ihit_p1_cmp1_d2_up[current] @ihit_p1_cmp1_d1_dn[current] @ihit_p1_cmp1_d2_dn[current] @ihit_p1_cmp1_t_dn[current] @ihit_p1_thr_p10_1_up[current] @ihit_p1_vtap1_up[current]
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
let v_cmp1_g1 = v(xtop.xcmp1.g1)
let v_cmp1_g2 = v(xtop.xcmp1.g2)
let v_cmp1_x = v(xtop.xcmp1.x)
let v_cmp1_y = v(xtop.xcmp1.y)
let v_thr_s0_1 = v(xtop.xthr.s0_1)
let v_thr_s1_1 = v(xtop.xthr.s1_1)
let v_cmp1_d1 = v(xtop.xcmp1.d1)
let v_thr_s1b_1 = v(xtop.xthr.s1b_1)
let v_cmp1_d2 = v(xtop.xcmp1.d2)
let v_cmp1_t = v(xtop.xcmp1.t)
let v_thr_p10_1 = v(xtop.xthr.p10_1)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_cmp1_g1 v_cmp1_g2 v_cmp1_x v_cmp1_y v_thr_s0_1 v_thr_s1_1 v_cmp1_d1 v_thr_s1b_1 v_cmp1_d2 v_cmp1_t v_thr_p10_1

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_p1_cmp1_g1_dn[current] from=69n to=75n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p1_cmp1_g2_dn[current] from=74n to=80n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p1_cmp1_x_dn[current] from=79n to=85n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p1_cmp1_y_up[current] from=84n to=90n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p1_raw1_dn[current] from=89n to=95n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p1_thr_s0_1_up[current] from=94n to=100n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p1_thr_s1_1_dn[current] from=99n to=105n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p1_cmp1_d1_up[current] from=104n to=110n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_p1_out1_dn[current] from=109n to=116n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_p1_thr_s1b_1_up[current] from=115n to=121n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
meas tran q_hit11 integ @ihit_p1_cmp1_d2_up[current] from=120n to=126n
let q_hit_pc = q_hit11*1e12
print q_hit_pc
meas tran q_hit12 integ @ihit_p1_cmp1_d1_dn[current] from=125n to=131n
let q_hit_pc = q_hit12*1e12
print q_hit_pc
meas tran q_hit13 integ @ihit_p1_cmp1_d2_dn[current] from=130n to=138n
let q_hit_pc = q_hit13*1e12
print q_hit_pc
meas tran q_hit14 integ @ihit_p1_cmp1_t_dn[current] from=137n to=145n
let q_hit_pc = q_hit14*1e12
print q_hit_pc
meas tran q_hit15 integ @ihit_p1_thr_p10_1_up[current] from=144n to=150n
let q_hit_pc = q_hit15*1e12
print q_hit_pc
meas tran q_hit16 integ @ihit_p1_vtap1_up[current] from=149n to=155n
let q_hit_pc = q_hit16*1e12
print q_hit_pc
.endc
