strike_map3: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map3.sp  strike map, deck 3 of 6
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist
* changes. Each hit's window is its measured recovery (the table in the tool).
* A shared net may raise no vote and no raw flag; a net of one path may raise that
* path's raw flag only.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=185n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* xtop.xcmp3.x                 up        3     comparator.x         5 ns
* xtop.xcmp3.y                 up        3     comparator.y         5 ns
* xtop.xcmp3.z                 up        3     comparator.z         5 ns
* raw3                         up        3     raw                  5 ns
* xtop.xthr.s0_3               up        3     thr_string.s0_       5 ns
* xtop.xthr.s0b_3              up        3     thr_string.s0b_      5 ns
* xtop.xthr.s1_3               up        3     thr_string.s1_       5 ns
* xtop.xthr.s1b_3              up        3     thr_string.s1b_      5 ns
* xtop.xthr.p13_3              dn        3     thr_string.p13_      40 ns
* xtop.xthr.p10_3              up        3     thr_string.p10_      30 ns
* xtop.xthr.p11_3              dn        3     thr_string.p11_      5 ns
IHIT_P3_CMP3_X_UP 0 xtop.xcmp3.x EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_P3_CMP3_Y_UP 0 xtop.xcmp3.y EXP(0 {q_hit/180p} 75n 20p 75n 200p)
IHIT_P3_CMP3_Z_UP 0 xtop.xcmp3.z EXP(0 {q_hit/180p} 80n 20p 80n 200p)
IHIT_P3_RAW3_UP 0 raw3 EXP(0 {q_hit/180p} 85n 20p 85n 200p)
IHIT_P3_THR_S0_3_UP 0 xtop.xthr.s0_3 EXP(0 {q_hit/180p} 90n 20p 90n 200p)
IHIT_P3_THR_S0B_3_UP 0 xtop.xthr.s0b_3 EXP(0 {q_hit/180p} 95n 20p 95n 200p)
IHIT_P3_THR_S1_3_UP 0 xtop.xthr.s1_3 EXP(0 {q_hit/180p} 100n 20p 100n 200p)
IHIT_P3_THR_S1B_3_UP 0 xtop.xthr.s1b_3 EXP(0 {q_hit/180p} 105n 20p 105n 200p)
IHIT_P3_THR_P13_3_DN xtop.xthr.p13_3 0 EXP(0 {q_hit/180p} 110n 20p 110n 200p)
IHIT_P3_THR_P10_3_UP 0 xtop.xthr.p10_3 EXP(0 {q_hit/180p} 150n 20p 150n 200p)
IHIT_P3_THR_P11_3_DN xtop.xthr.p11_3 0 EXP(0 {q_hit/180p} 180n 20p 180n 200p)
.tran 20p 200n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.xcmp3.x) v(xtop.xcmp3.y) v(xtop.xcmp3.z) v(xtop.xthr.s0_3) v(xtop.xthr.s0b_3) v(xtop.xthr.s1_3) v(xtop.xthr.s1b_3) v(xtop.xthr.p13_3) v(xtop.xthr.p10_3) v(xtop.xthr.p11_3) @ihit_p3_cmp3_x_up[current] @ihit_p3_cmp3_y_up[current] @ihit_p3_cmp3_z_up[current] @ihit_p3_raw3_up[current] @ihit_p3_thr_s0_3_up[current] @ihit_p3_thr_s0b_3_up[current] @ihit_p3_thr_s1_3_up[current] @ihit_p3_thr_s1b_3_up[current] @ihit_p3_thr_p13_3_dn[current] @ihit_p3_thr_p10_3_up[current] @ihit_p3_thr_p11_3_dn[current]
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
let v_cmp3_x = v(xtop.xcmp3.x)
let v_cmp3_y = v(xtop.xcmp3.y)
let v_cmp3_z = v(xtop.xcmp3.z)
let v_thr_s0_3 = v(xtop.xthr.s0_3)
let v_thr_s0b_3 = v(xtop.xthr.s0b_3)
let v_thr_s1_3 = v(xtop.xthr.s1_3)
let v_thr_s1b_3 = v(xtop.xthr.s1b_3)
let v_thr_p13_3 = v(xtop.xthr.p13_3)
let v_thr_p10_3 = v(xtop.xthr.p10_3)
let v_thr_p11_3 = v(xtop.xthr.p11_3)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_cmp3_x v_cmp3_y v_cmp3_z v_thr_s0_3 v_thr_s0b_3 v_thr_s1_3 v_thr_s1b_3 v_thr_p13_3 v_thr_p10_3 v_thr_p11_3

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_p3_cmp3_x_up[current] from=69n to=75n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p3_cmp3_y_up[current] from=74n to=80n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p3_cmp3_z_up[current] from=79n to=85n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p3_raw3_up[current] from=84n to=90n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p3_thr_s0_3_up[current] from=89n to=95n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p3_thr_s0b_3_up[current] from=94n to=100n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p3_thr_s1_3_up[current] from=99n to=105n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p3_thr_s1b_3_up[current] from=104n to=110n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_p3_thr_p13_3_dn[current] from=109n to=130n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_p3_thr_p10_3_up[current] from=149n to=170n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
meas tran q_hit11 integ @ihit_p3_thr_p11_3_dn[current] from=179n to=185n
let q_hit_pc = q_hit11*1e12
print q_hit_pc
.endc
