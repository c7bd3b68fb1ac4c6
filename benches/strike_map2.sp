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
.param a_strike=30m t_strike=185n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* xtop.vbn                     dn        all   shared               6 ns
* xtop.xcmp2.g1                dn        2     comparator.g1        5 ns
* xtop.xcmp2.x                 up        2     comparator.x         5 ns
* xtop.xcmp2.z                 dn        2     comparator.z         5 ns
* raw2                         up        2     raw                  5 ns
* xtop.xthr.s0b_2              dn        2     thr_string.s0b_      5 ns
* xtop.xthr.s1_2               up        2     thr_string.s1_       5 ns
* xtop.xcmp2.d1                dn        2     comparator.d1        5 ns
* xtop.xcmp2.d2                dn        2     comparator.d2        7 ns
* xtop.xcmp2.t                 dn        2     comparator.t         7 ns
* xtop.xthr.p11_2              up        2     thr_string.p11_      5 ns
* xtop.xthr.p11_2              dn        2     thr_string.p11_      20 ns
* xtop.xthr.p13_2              dn        2     thr_string.p13_      13 ns
* xtop.xthr.nb_2               up        2     thr_string.nb_       5 ns
* xtop.xthr.nb_2               dn        2     thr_string.nb_       5 ns
* xtop.xthr.p12_2              up        2     thr_string.p12_      5 ns
* xtop.vtap2                   dn        2     vtap                 7 ns
IHIT_S_VBN_DN xtop.vbn 0 EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_P2_CMP2_G1_DN xtop.xcmp2.g1 0 EXP(0 {q_hit/180p} 76n 20p 76n 200p)
IHIT_P2_CMP2_X_UP 0 xtop.xcmp2.x EXP(0 {q_hit/180p} 81n 20p 81n 200p)
IHIT_P2_CMP2_Z_DN xtop.xcmp2.z 0 EXP(0 {q_hit/180p} 86n 20p 86n 200p)
IHIT_P2_RAW2_UP 0 raw2 EXP(0 {q_hit/180p} 91n 20p 91n 200p)
IHIT_P2_THR_S0B_2_DN xtop.xthr.s0b_2 0 EXP(0 {q_hit/180p} 96n 20p 96n 200p)
IHIT_P2_THR_S1_2_UP 0 xtop.xthr.s1_2 EXP(0 {q_hit/180p} 101n 20p 101n 200p)
IHIT_P2_CMP2_D1_DN xtop.xcmp2.d1 0 EXP(0 {q_hit/180p} 106n 20p 106n 200p)
IHIT_P2_CMP2_D2_DN xtop.xcmp2.d2 0 EXP(0 {q_hit/180p} 111n 20p 111n 200p)
IHIT_P2_CMP2_T_DN xtop.xcmp2.t 0 EXP(0 {q_hit/180p} 118n 20p 118n 200p)
IHIT_P2_THR_P11_2_UP 0 xtop.xthr.p11_2 EXP(0 {q_hit/180p} 125n 20p 125n 200p)
IHIT_P2_THR_P11_2_DN xtop.xthr.p11_2 0 EXP(0 {q_hit/180p} 130n 20p 130n 200p)
IHIT_P2_THR_P13_2_DN xtop.xthr.p13_2 0 EXP(0 {q_hit/180p} 150n 20p 150n 200p)
IHIT_P2_THR_NB_2_UP 0 xtop.xthr.nb_2 EXP(0 {q_hit/180p} 163n 20p 163n 200p)
IHIT_P2_THR_NB_2_DN xtop.xthr.nb_2 0 EXP(0 {q_hit/180p} 168n 20p 168n 200p)
IHIT_P2_THR_P12_2_UP 0 xtop.xthr.p12_2 EXP(0 {q_hit/180p} 173n 20p 173n 200p)
IHIT_P2_VTAP2_DN xtop.vtap2 0 EXP(0 {q_hit/180p} 178n 20p 178n 200p)
.tran 20p 200n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.vbn) v(xtop.xcmp2.g1) v(xtop.xcmp2.x) v(xtop.xcmp2.z) v(xtop.xthr.s0b_2) v(xtop.xthr.s1_2) v(xtop.xcmp2.d1) v(xtop.xcmp2.d2) v(xtop.xcmp2.t) v(xtop.xthr.p11_2) v(xtop.xthr.p13_2) v(xtop.xthr.nb_2) v(xtop.xthr.p12_2) @ihit_s_vbn_dn[current] @ihit_p2_cmp2_g1_dn[current] @ihit_p2_cmp2_x_up[current] @ihit_p2_cmp2_z_dn[current] @ihit_p2_raw2_up[current] @ihit_p2_thr_s0b_2_dn[current] @ihit_p2_thr_s1_2_up[current] @ihit_p2_cmp2_d1_dn[current] @ihit_p2_cmp2_d2_dn[current] @ihit_p2_cmp2_t_dn[current] @ihit_p2_thr_p11_2_up[current] @ihit_p2_thr_p11_2_dn[current] @ihit_p2_thr_p13_2_dn[current] @ihit_p2_thr_nb_2_up[current] @ihit_p2_thr_nb_2_dn[current] @ihit_p2_thr_p12_2_up[current] @ihit_p2_vtap2_dn[current]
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
let v_vbn = v(xtop.vbn)
let v_cmp2_g1 = v(xtop.xcmp2.g1)
let v_cmp2_x = v(xtop.xcmp2.x)
let v_cmp2_z = v(xtop.xcmp2.z)
let v_thr_s0b_2 = v(xtop.xthr.s0b_2)
let v_thr_s1_2 = v(xtop.xthr.s1_2)
let v_cmp2_d1 = v(xtop.xcmp2.d1)
let v_cmp2_d2 = v(xtop.xcmp2.d2)
let v_cmp2_t = v(xtop.xcmp2.t)
let v_thr_p11_2 = v(xtop.xthr.p11_2)
let v_thr_p13_2 = v(xtop.xthr.p13_2)
let v_thr_nb_2 = v(xtop.xthr.nb_2)
let v_thr_p12_2 = v(xtop.xthr.p12_2)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_vbn v_cmp2_g1 v_cmp2_x v_cmp2_z v_thr_s0b_2 v_thr_s1_2 v_cmp2_d1 v_cmp2_d2 v_cmp2_t v_thr_p11_2 v_thr_p13_2 v_thr_nb_2 v_thr_p12_2

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_s_vbn_dn[current] from=69n to=76n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p2_cmp2_g1_dn[current] from=75n to=81n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p2_cmp2_x_up[current] from=80n to=86n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p2_cmp2_z_dn[current] from=85n to=91n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p2_raw2_up[current] from=90n to=96n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p2_thr_s0b_2_dn[current] from=95n to=101n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p2_thr_s1_2_up[current] from=100n to=106n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p2_cmp2_d1_dn[current] from=105n to=111n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_p2_cmp2_d2_dn[current] from=110n to=118n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_p2_cmp2_t_dn[current] from=117n to=125n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
meas tran q_hit11 integ @ihit_p2_thr_p11_2_up[current] from=124n to=130n
let q_hit_pc = q_hit11*1e12
print q_hit_pc
meas tran q_hit12 integ @ihit_p2_thr_p11_2_dn[current] from=129n to=150n
let q_hit_pc = q_hit12*1e12
print q_hit_pc
meas tran q_hit13 integ @ihit_p2_thr_p13_2_dn[current] from=149n to=163n
let q_hit_pc = q_hit13*1e12
print q_hit_pc
meas tran q_hit14 integ @ihit_p2_thr_nb_2_up[current] from=162n to=168n
let q_hit_pc = q_hit14*1e12
print q_hit_pc
meas tran q_hit15 integ @ihit_p2_thr_nb_2_dn[current] from=167n to=173n
let q_hit_pc = q_hit15*1e12
print q_hit_pc
meas tran q_hit16 integ @ihit_p2_thr_p12_2_up[current] from=172n to=178n
let q_hit_pc = q_hit16*1e12
print q_hit_pc
meas tran q_hit17 integ @ihit_p2_vtap2_dn[current] from=177n to=185n
let q_hit_pc = q_hit17*1e12
print q_hit_pc
.endc
