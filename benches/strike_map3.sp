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
* xtop.icmp                    dn        all   shared               5 ns
* xtop.xcmp3.g2                dn        3     comparator.g2        5 ns
* xtop.xcmp3.ub                up        3     comparator.ub        20 ns
* xtop.xcmp3.y                 dn        3     comparator.y         5 ns
* xtop.xcmp3.z                 up        3     comparator.z         5 ns
* xtop.xthr.s0_3               dn        3     thr_string.s0_       5 ns
* xtop.xthr.s0b_3              up        3     thr_string.s0b_      5 ns
* xtop.xthr.s1b_3              dn        3     thr_string.s1b_      5 ns
* xtop.xcmp3.d1                up        3     comparator.d1        5 ns
* xtop.xthr.p10_3              dn        3     thr_string.p10_      20 ns
* xtop.xthr.na_3               up        3     thr_string.na_       5 ns
* xtop.xthr.na_3               dn        3     thr_string.na_       20 ns
* xtop.xthr.p13_3              up        3     thr_string.p13_      5 ns
* xtop.xthr.p12_3              dn        3     thr_string.p12_      5 ns
IHIT_S_ICMP_DN xtop.icmp 0 EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_P3_CMP3_G2_DN xtop.xcmp3.g2 0 EXP(0 {q_hit/180p} 75n 20p 75n 200p)
IHIT_P3_CMP3_UB_UP 0 xtop.xcmp3.ub EXP(0 {q_hit/180p} 80n 20p 80n 200p)
IHIT_P3_CMP3_Y_DN xtop.xcmp3.y 0 EXP(0 {q_hit/180p} 100n 20p 100n 200p)
IHIT_P3_CMP3_Z_UP 0 xtop.xcmp3.z EXP(0 {q_hit/180p} 105n 20p 105n 200p)
IHIT_P3_THR_S0_3_DN xtop.xthr.s0_3 0 EXP(0 {q_hit/180p} 110n 20p 110n 200p)
IHIT_P3_THR_S0B_3_UP 0 xtop.xthr.s0b_3 EXP(0 {q_hit/180p} 115n 20p 115n 200p)
IHIT_P3_THR_S1B_3_DN xtop.xthr.s1b_3 0 EXP(0 {q_hit/180p} 120n 20p 120n 200p)
IHIT_P3_CMP3_D1_UP 0 xtop.xcmp3.d1 EXP(0 {q_hit/180p} 125n 20p 125n 200p)
IHIT_P3_THR_P10_3_DN xtop.xthr.p10_3 0 EXP(0 {q_hit/180p} 130n 20p 130n 200p)
IHIT_P3_THR_NA_3_UP 0 xtop.xthr.na_3 EXP(0 {q_hit/180p} 150n 20p 150n 200p)
IHIT_P3_THR_NA_3_DN xtop.xthr.na_3 0 EXP(0 {q_hit/180p} 155n 20p 155n 200p)
IHIT_P3_THR_P13_3_UP 0 xtop.xthr.p13_3 EXP(0 {q_hit/180p} 175n 20p 175n 200p)
IHIT_P3_THR_P12_3_DN xtop.xthr.p12_3 0 EXP(0 {q_hit/180p} 180n 20p 180n 200p)
.tran 20p 200n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.icmp) v(xtop.xcmp3.g2) v(xtop.xcmp3.ub) v(xtop.xcmp3.y) v(xtop.xcmp3.z) v(xtop.xthr.s0_3) v(xtop.xthr.s0b_3) v(xtop.xthr.s1b_3) v(xtop.xcmp3.d1) v(xtop.xthr.p10_3) v(xtop.xthr.na_3) v(xtop.xthr.p13_3) v(xtop.xthr.p12_3) @ihit_s_icmp_dn[current] @ihit_p3_cmp3_g2_dn[current] @ihit_p3_cmp3_ub_up[current] @ihit_p3_cmp3_y_dn[current] @ihit_p3_cmp3_z_up[current] @ihit_p3_thr_s0_3_dn[current] @ihit_p3_thr_s0b_3_up[current] @ihit_p3_thr_s1b_3_dn[current] @ihit_p3_cmp3_d1_up[current] @ihit_p3_thr_p10_3_dn[current] @ihit_p3_thr_na_3_up[current] @ihit_p3_thr_na_3_dn[current] @ihit_p3_thr_p13_3_up[current] @ihit_p3_thr_p12_3_dn[current]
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
let v_cmp3_g2 = v(xtop.xcmp3.g2)
let v_cmp3_ub = v(xtop.xcmp3.ub)
let v_cmp3_y = v(xtop.xcmp3.y)
let v_cmp3_z = v(xtop.xcmp3.z)
let v_thr_s0_3 = v(xtop.xthr.s0_3)
let v_thr_s0b_3 = v(xtop.xthr.s0b_3)
let v_thr_s1b_3 = v(xtop.xthr.s1b_3)
let v_cmp3_d1 = v(xtop.xcmp3.d1)
let v_thr_p10_3 = v(xtop.xthr.p10_3)
let v_thr_na_3 = v(xtop.xthr.na_3)
let v_thr_p13_3 = v(xtop.xthr.p13_3)
let v_thr_p12_3 = v(xtop.xthr.p12_3)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_icmp v_cmp3_g2 v_cmp3_ub v_cmp3_y v_cmp3_z v_thr_s0_3 v_thr_s0b_3 v_thr_s1b_3 v_cmp3_d1 v_thr_p10_3 v_thr_na_3 v_thr_p13_3 v_thr_p12_3

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_s_icmp_dn[current] from=69n to=75n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p3_cmp3_g2_dn[current] from=74n to=80n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p3_cmp3_ub_up[current] from=79n to=100n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p3_cmp3_y_dn[current] from=99n to=105n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p3_cmp3_z_up[current] from=104n to=110n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p3_thr_s0_3_dn[current] from=109n to=115n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p3_thr_s0b_3_up[current] from=114n to=120n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p3_thr_s1b_3_dn[current] from=119n to=125n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_p3_cmp3_d1_up[current] from=124n to=130n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_p3_thr_p10_3_dn[current] from=129n to=150n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
meas tran q_hit11 integ @ihit_p3_thr_na_3_up[current] from=149n to=155n
let q_hit_pc = q_hit11*1e12
print q_hit_pc
meas tran q_hit12 integ @ihit_p3_thr_na_3_dn[current] from=154n to=175n
let q_hit_pc = q_hit12*1e12
print q_hit_pc
meas tran q_hit13 integ @ihit_p3_thr_p13_3_up[current] from=174n to=180n
let q_hit_pc = q_hit13*1e12
print q_hit_pc
meas tran q_hit14 integ @ihit_p3_thr_p12_3_dn[current] from=179n to=185n
let q_hit_pc = q_hit14*1e12
print q_hit_pc
.endc
