strike_map2: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map2.sp  strike map, deck 2 of 6
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist
* changes. Each hit's window is its measured recovery (the table in the tool).
* A shared net may raise no vote and no raw flag; a net of one path may raise that
* path's raw flag only.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=153n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* xtop.xcmp2.y                 dn        2     comparator.y         5 ns
* xtop.xcmp2.z                 up        2     comparator.z         5 ns
* xtop.xthr.s0_2               dn        2     thr_string.s0_       5 ns
* xtop.xthr.s0b_2              up        2     thr_string.s0b_      5 ns
* xtop.xthr.s1b_2              dn        2     thr_string.s1b_      5 ns
* xtop.xthr.p11_2              dn        2     thr_string.p11_      20 ns
* xtop.xthr.p11_2              up        2     thr_string.p11_      5 ns
* xtop.xthr.p13_2              dn        2     thr_string.p13_      13 ns
* xtop.xthr.nb_2               up        2     thr_string.nb_       5 ns
* xtop.xthr.nb_2               dn        2     thr_string.nb_       5 ns
* xtop.xthr.p12_2              up        2     thr_string.p12_      5 ns
* xtop.vtap2                   dn        2     vtap                 5 ns
IHIT_P2_CMP2_Y_DN xtop.xcmp2.y 0 EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_P2_CMP2_Z_UP 0 xtop.xcmp2.z EXP(0 {q_hit/180p} 75n 20p 75n 200p)
IHIT_P2_THR_S0_2_DN xtop.xthr.s0_2 0 EXP(0 {q_hit/180p} 80n 20p 80n 200p)
IHIT_P2_THR_S0B_2_UP 0 xtop.xthr.s0b_2 EXP(0 {q_hit/180p} 85n 20p 85n 200p)
IHIT_P2_THR_S1B_2_DN xtop.xthr.s1b_2 0 EXP(0 {q_hit/180p} 90n 20p 90n 200p)
IHIT_P2_THR_P11_2_DN xtop.xthr.p11_2 0 EXP(0 {q_hit/180p} 95n 20p 95n 200p)
IHIT_P2_THR_P11_2_UP 0 xtop.xthr.p11_2 EXP(0 {q_hit/180p} 115n 20p 115n 200p)
IHIT_P2_THR_P13_2_DN xtop.xthr.p13_2 0 EXP(0 {q_hit/180p} 120n 20p 120n 200p)
IHIT_P2_THR_NB_2_UP 0 xtop.xthr.nb_2 EXP(0 {q_hit/180p} 133n 20p 133n 200p)
IHIT_P2_THR_NB_2_DN xtop.xthr.nb_2 0 EXP(0 {q_hit/180p} 138n 20p 138n 200p)
IHIT_P2_THR_P12_2_UP 0 xtop.xthr.p12_2 EXP(0 {q_hit/180p} 143n 20p 143n 200p)
IHIT_P2_VTAP2_DN xtop.vtap2 0 EXP(0 {q_hit/180p} 148n 20p 148n 200p)
.tran 20p 168n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.xcmp2.y) v(xtop.xcmp2.z) v(xtop.xthr.s0_2) v(xtop.xthr.s0b_2) v(xtop.xthr.s1b_2) v(xtop.xthr.p11_2) v(xtop.xthr.p13_2) v(xtop.xthr.nb_2) v(xtop.xthr.p12_2) @ihit_p2_cmp2_y_dn[current] @ihit_p2_cmp2_z_up[current] @ihit_p2_thr_s0_2_dn[current] @ihit_p2_thr_s0b_2_up[current] @ihit_p2_thr_s1b_2_dn[current] @ihit_p2_thr_p11_2_dn[current] @ihit_p2_thr_p11_2_up[current] @ihit_p2_thr_p13_2_dn[current] @ihit_p2_thr_nb_2_up[current] @ihit_p2_thr_nb_2_dn[current] @ihit_p2_thr_p12_2_up[current] @ihit_p2_vtap2_dn[current]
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
let v_cmp2_y = v(xtop.xcmp2.y)
let v_cmp2_z = v(xtop.xcmp2.z)
let v_thr_s0_2 = v(xtop.xthr.s0_2)
let v_thr_s0b_2 = v(xtop.xthr.s0b_2)
let v_thr_s1b_2 = v(xtop.xthr.s1b_2)
let v_thr_p11_2 = v(xtop.xthr.p11_2)
let v_thr_p13_2 = v(xtop.xthr.p13_2)
let v_thr_nb_2 = v(xtop.xthr.nb_2)
let v_thr_p12_2 = v(xtop.xthr.p12_2)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_cmp2_y v_cmp2_z v_thr_s0_2 v_thr_s0b_2 v_thr_s1b_2 v_thr_p11_2 v_thr_p13_2 v_thr_nb_2 v_thr_p12_2

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_p2_cmp2_y_dn[current] from=69n to=75n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p2_cmp2_z_up[current] from=74n to=80n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p2_thr_s0_2_dn[current] from=79n to=85n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p2_thr_s0b_2_up[current] from=84n to=90n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p2_thr_s1b_2_dn[current] from=89n to=95n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p2_thr_p11_2_dn[current] from=94n to=115n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p2_thr_p11_2_up[current] from=114n to=120n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p2_thr_p13_2_dn[current] from=119n to=133n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_p2_thr_nb_2_up[current] from=132n to=138n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_p2_thr_nb_2_dn[current] from=137n to=143n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
meas tran q_hit11 integ @ihit_p2_thr_p12_2_up[current] from=142n to=148n
let q_hit_pc = q_hit11*1e12
print q_hit_pc
meas tran q_hit12 integ @ihit_p2_vtap2_dn[current] from=147n to=153n
let q_hit_pc = q_hit12*1e12
print q_hit_pc
.endc
