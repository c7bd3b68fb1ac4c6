strike_map1: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map1.sp  strike map, deck 1 of 5
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist
* changes. Each hit's window is its measured recovery (the table in the tool).
* A shared net may raise no vote and no raw flag; a net of one path may raise that
* path's raw flag only.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=160n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* xtop.icmp                    up        all   shared               5 ns
* xtop.vbn                     up        all   shared               6 ns
* xtop.xcmp1.d2                up        1     comparator.d2        5 ns
* xtop.xcmp1.x                 dn        1     comparator.x         5 ns
* xtop.xcmp1.y                 up        1     comparator.y         5 ns
* raw1                         dn        1     raw                  5 ns
* xtop.xthr.s1b_1              up        1     thr_string.s1b_      5 ns
* xtop.out1                    dn        1     out                  6 ns
* xtop.xthr.s0b_1              dn        1     thr_string.s0b_      5 ns
* xtop.xthr.s1b_1              dn        1     thr_string.s1b_      10 ns
* xtop.xthr.p11_1              dn        1     thr_string.p11_      13 ns
* xtop.xthr.p11_1              up        1     thr_string.p11_      10 ns
* xtop.xthr.p13_1              dn        1     thr_string.p13_      5 ns
* xtop.xthr.p13_1              up        1     thr_string.p13_      5 ns
IHIT_S_ICMP_UP 0 xtop.icmp EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_S_VBN_UP 0 xtop.vbn EXP(0 {q_hit/180p} 75n 20p 75n 200p)
IHIT_P1_CMP1_D2_UP 0 xtop.xcmp1.d2 EXP(0 {q_hit/180p} 81n 20p 81n 200p)
IHIT_P1_CMP1_X_DN xtop.xcmp1.x 0 EXP(0 {q_hit/180p} 86n 20p 86n 200p)
IHIT_P1_CMP1_Y_UP 0 xtop.xcmp1.y EXP(0 {q_hit/180p} 91n 20p 91n 200p)
IHIT_P1_RAW1_DN raw1 0 EXP(0 {q_hit/180p} 96n 20p 96n 200p)
IHIT_P1_THR_S1B_1_UP 0 xtop.xthr.s1b_1 EXP(0 {q_hit/180p} 101n 20p 101n 200p)
IHIT_P1_OUT1_DN xtop.out1 0 EXP(0 {q_hit/180p} 106n 20p 106n 200p)
IHIT_P1_THR_S0B_1_DN xtop.xthr.s0b_1 0 EXP(0 {q_hit/180p} 112n 20p 112n 200p)
IHIT_P1_THR_S1B_1_DN xtop.xthr.s1b_1 0 EXP(0 {q_hit/180p} 117n 20p 117n 200p)
IHIT_P1_THR_P11_1_DN xtop.xthr.p11_1 0 EXP(0 {q_hit/180p} 127n 20p 127n 200p)
IHIT_P1_THR_P11_1_UP 0 xtop.xthr.p11_1 EXP(0 {q_hit/180p} 140n 20p 140n 200p)
IHIT_P1_THR_P13_1_DN xtop.xthr.p13_1 0 EXP(0 {q_hit/180p} 150n 20p 150n 200p)
IHIT_P1_THR_P13_1_UP 0 xtop.xthr.p13_1 EXP(0 {q_hit/180p} 155n 20p 155n 200p)
.tran 20p 175n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.icmp) v(xtop.vbn) v(xtop.xcmp1.d2) v(xtop.xcmp1.x) v(xtop.xcmp1.y) v(xtop.xthr.s1b_1) v(xtop.xthr.s0b_1) v(xtop.xthr.p11_1) v(xtop.xthr.p13_1) @ihit_s_icmp_up[current] @ihit_s_vbn_up[current] @ihit_p1_cmp1_d2_up[current] @ihit_p1_cmp1_x_dn[current] @ihit_p1_cmp1_y_up[current] @ihit_p1_raw1_dn[current] @ihit_p1_thr_s1b_1_up[current] @ihit_p1_out1_dn[current] @ihit_p1_thr_s0b_1_dn[current] @ihit_p1_thr_s1b_1_dn[current] @ihit_p1_thr_p11_1_dn[current] @ihit_p1_thr_p11_1_up[current] @ihit_p1_thr_p13_1_dn[current] @ihit_p1_thr_p13_1_up[current]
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
let v_icmp = v(xtop.icmp)
let v_vbn = v(xtop.vbn)
let v_cmp1_d2 = v(xtop.xcmp1.d2)
let v_cmp1_x = v(xtop.xcmp1.x)
let v_cmp1_y = v(xtop.xcmp1.y)
let v_thr_s1b_1 = v(xtop.xthr.s1b_1)
let v_thr_s0b_1 = v(xtop.xthr.s0b_1)
let v_thr_p11_1 = v(xtop.xthr.p11_1)
let v_thr_p13_1 = v(xtop.xthr.p13_1)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_icmp v_vbn v_cmp1_d2 v_cmp1_x v_cmp1_y v_thr_s1b_1 v_thr_s0b_1 v_thr_p11_1 v_thr_p13_1

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_s_icmp_up[current] from=69n to=75n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_s_vbn_up[current] from=74n to=81n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p1_cmp1_d2_up[current] from=80n to=86n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p1_cmp1_x_dn[current] from=85n to=91n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p1_cmp1_y_up[current] from=90n to=96n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p1_raw1_dn[current] from=95n to=101n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p1_thr_s1b_1_up[current] from=100n to=106n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p1_out1_dn[current] from=105n to=112n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_p1_thr_s0b_1_dn[current] from=111n to=117n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_p1_thr_s1b_1_dn[current] from=116n to=127n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
meas tran q_hit11 integ @ihit_p1_thr_p11_1_dn[current] from=126n to=140n
let q_hit_pc = q_hit11*1e12
print q_hit_pc
meas tran q_hit12 integ @ihit_p1_thr_p11_1_up[current] from=139n to=150n
let q_hit_pc = q_hit12*1e12
print q_hit_pc
meas tran q_hit13 integ @ihit_p1_thr_p13_1_dn[current] from=149n to=155n
let q_hit_pc = q_hit13*1e12
print q_hit_pc
meas tran q_hit14 integ @ihit_p1_thr_p13_1_up[current] from=154n to=160n
let q_hit_pc = q_hit14*1e12
print q_hit_pc
.endc
