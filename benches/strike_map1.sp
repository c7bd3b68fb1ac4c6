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
.param a_strike=30m t_strike=190n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* xtop.icmp                    up        all   shared               5 ns
* xtop.xcmp1.u                 dn        1     comparator.u         20 ns
* xtop.xcmp1.u                 up        1     comparator.u         20 ns
* xtop.xcmp1.ub                dn        1     comparator.ub        20 ns
* xtop.xcmp1.x                 dn        1     comparator.x         5 ns
* xtop.xcmp1.y                 up        1     comparator.y         5 ns
* raw1                         dn        1     raw                  5 ns
* xtop.xthr.s0_1               up        1     thr_string.s0_       5 ns
* xtop.xthr.s1_1               dn        1     thr_string.s1_       5 ns
* xtop.xthr.s1b_1              up        1     thr_string.s1b_      5 ns
* xtop.out1                    dn        1     out                  6 ns
* xtop.xcmp1.d2                up        1     comparator.d2        5 ns
* xtop.xthr.p10_1              up        1     thr_string.p10_      5 ns
* xtop.vtap1                   up        1     vtap                 9 ns
IHIT_S_ICMP_UP 0 xtop.icmp EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_P1_CMP1_U_DN xtop.xcmp1.u 0 EXP(0 {q_hit/180p} 75n 20p 75n 200p)
IHIT_P1_CMP1_U_UP 0 xtop.xcmp1.u EXP(0 {q_hit/180p} 95n 20p 95n 200p)
IHIT_P1_CMP1_UB_DN xtop.xcmp1.ub 0 EXP(0 {q_hit/180p} 115n 20p 115n 200p)
IHIT_P1_CMP1_X_DN xtop.xcmp1.x 0 EXP(0 {q_hit/180p} 135n 20p 135n 200p)
IHIT_P1_CMP1_Y_UP 0 xtop.xcmp1.y EXP(0 {q_hit/180p} 140n 20p 140n 200p)
IHIT_P1_RAW1_DN raw1 0 EXP(0 {q_hit/180p} 145n 20p 145n 200p)
IHIT_P1_THR_S0_1_UP 0 xtop.xthr.s0_1 EXP(0 {q_hit/180p} 150n 20p 150n 200p)
IHIT_P1_THR_S1_1_DN xtop.xthr.s1_1 0 EXP(0 {q_hit/180p} 155n 20p 155n 200p)
IHIT_P1_THR_S1B_1_UP 0 xtop.xthr.s1b_1 EXP(0 {q_hit/180p} 160n 20p 160n 200p)
IHIT_P1_OUT1_DN xtop.out1 0 EXP(0 {q_hit/180p} 165n 20p 165n 200p)
IHIT_P1_CMP1_D2_UP 0 xtop.xcmp1.d2 EXP(0 {q_hit/180p} 171n 20p 171n 200p)
IHIT_P1_THR_P10_1_UP 0 xtop.xthr.p10_1 EXP(0 {q_hit/180p} 176n 20p 176n 200p)
IHIT_P1_VTAP1_UP 0 xtop.vtap1 EXP(0 {q_hit/180p} 181n 20p 181n 200p)
.tran 20p 205n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.icmp) v(xtop.xcmp1.u) v(xtop.xcmp1.ub) v(xtop.xcmp1.x) v(xtop.xcmp1.y) v(xtop.xthr.s0_1) v(xtop.xthr.s1_1) v(xtop.xthr.s1b_1) v(xtop.xcmp1.d2) v(xtop.xthr.p10_1) @ihit_s_icmp_up[current] @ihit_p1_cmp1_u_dn[current] @ihit_p1_cmp1_u_up[current] @ihit_p1_cmp1_ub_dn[current] @ihit_p1_cmp1_x_dn[current] @ihit_p1_cmp1_y_up[current] @ihit_p1_raw1_dn[current] @ihit_p1_thr_s0_1_up[current] @ihit_p1_thr_s1_1_dn[current] @ihit_p1_thr_s1b_1_up[current] @ihit_p1_out1_dn[current] @ihit_p1_cmp1_d2_up[current] @ihit_p1_thr_p10_1_up[current] @ihit_p1_vtap1_up[current]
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
let v_cmp1_u = v(xtop.xcmp1.u)
let v_cmp1_ub = v(xtop.xcmp1.ub)
let v_cmp1_x = v(xtop.xcmp1.x)
let v_cmp1_y = v(xtop.xcmp1.y)
let v_thr_s0_1 = v(xtop.xthr.s0_1)
let v_thr_s1_1 = v(xtop.xthr.s1_1)
let v_thr_s1b_1 = v(xtop.xthr.s1b_1)
let v_cmp1_d2 = v(xtop.xcmp1.d2)
let v_thr_p10_1 = v(xtop.xthr.p10_1)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_icmp v_cmp1_u v_cmp1_ub v_cmp1_x v_cmp1_y v_thr_s0_1 v_thr_s1_1 v_thr_s1b_1 v_cmp1_d2 v_thr_p10_1

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_s_icmp_up[current] from=69n to=75n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p1_cmp1_u_dn[current] from=74n to=95n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p1_cmp1_u_up[current] from=94n to=115n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p1_cmp1_ub_dn[current] from=114n to=135n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p1_cmp1_x_dn[current] from=134n to=140n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p1_cmp1_y_up[current] from=139n to=145n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p1_raw1_dn[current] from=144n to=150n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p1_thr_s0_1_up[current] from=149n to=155n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_p1_thr_s1_1_dn[current] from=154n to=160n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_p1_thr_s1b_1_up[current] from=159n to=165n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
meas tran q_hit11 integ @ihit_p1_out1_dn[current] from=164n to=171n
let q_hit_pc = q_hit11*1e12
print q_hit_pc
meas tran q_hit12 integ @ihit_p1_cmp1_d2_up[current] from=170n to=176n
let q_hit_pc = q_hit12*1e12
print q_hit_pc
meas tran q_hit13 integ @ihit_p1_thr_p10_1_up[current] from=175n to=181n
let q_hit_pc = q_hit13*1e12
print q_hit_pc
meas tran q_hit14 integ @ihit_p1_vtap1_up[current] from=180n to=190n
let q_hit_pc = q_hit14*1e12
print q_hit_pc
.endc
