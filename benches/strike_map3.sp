strike_map3: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map3.sp  strike map, deck 3 of 5
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist
* changes. Each hit's window is its measured recovery (the table in the tool).
* A shared net may raise no vote and no raw flag; a net of one path may raise that
* path's raw flag only.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=214n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* ibias                        dn        all   shared               72 ns
* xtop.xcmp3.d1                up        3     comparator.d1        5 ns
* xtop.xcmp3.d2                dn        3     comparator.d2        6 ns
* xtop.xcmp3.g2                dn        3     comparator.g2        5 ns
* xtop.xcmp3.t                 dn        3     comparator.t         6 ns
* xtop.xcmp3.y                 dn        3     comparator.y         5 ns
* xtop.xcmp3.z                 up        3     comparator.z         5 ns
* xtop.xthr.s0_3               up        3     thr_string.s0_       5 ns
* xtop.xthr.s1_3               up        3     thr_string.s1_       5 ns
* xtop.xthr.s0b_3              up        3     thr_string.s0b_      10 ns
* xtop.xthr.p12_3              up        3     thr_string.p12_      5 ns
* xtop.xthr.p12_3              dn        3     thr_string.p12_      5 ns
* xtop.xthr.nb_3               dn        3     thr_string.nb_       5 ns
* xtop.vtap3                   up        3     vtap                 5 ns
IHIT_S_IBIAS_DN ibias 0 EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_P3_CMP3_D1_UP 0 xtop.xcmp3.d1 EXP(0 {q_hit/180p} 142n 20p 142n 200p)
IHIT_P3_CMP3_D2_DN xtop.xcmp3.d2 0 EXP(0 {q_hit/180p} 147n 20p 147n 200p)
IHIT_P3_CMP3_G2_DN xtop.xcmp3.g2 0 EXP(0 {q_hit/180p} 153n 20p 153n 200p)
IHIT_P3_CMP3_T_DN xtop.xcmp3.t 0 EXP(0 {q_hit/180p} 158n 20p 158n 200p)
IHIT_P3_CMP3_Y_DN xtop.xcmp3.y 0 EXP(0 {q_hit/180p} 164n 20p 164n 200p)
IHIT_P3_CMP3_Z_UP 0 xtop.xcmp3.z EXP(0 {q_hit/180p} 169n 20p 169n 200p)
IHIT_P3_THR_S0_3_UP 0 xtop.xthr.s0_3 EXP(0 {q_hit/180p} 174n 20p 174n 200p)
IHIT_P3_THR_S1_3_UP 0 xtop.xthr.s1_3 EXP(0 {q_hit/180p} 179n 20p 179n 200p)
IHIT_P3_THR_S0B_3_UP 0 xtop.xthr.s0b_3 EXP(0 {q_hit/180p} 184n 20p 184n 200p)
IHIT_P3_THR_P12_3_UP 0 xtop.xthr.p12_3 EXP(0 {q_hit/180p} 194n 20p 194n 200p)
IHIT_P3_THR_P12_3_DN xtop.xthr.p12_3 0 EXP(0 {q_hit/180p} 199n 20p 199n 200p)
IHIT_P3_THR_NB_3_DN xtop.xthr.nb_3 0 EXP(0 {q_hit/180p} 204n 20p 204n 200p)
IHIT_P3_VTAP3_UP 0 xtop.vtap3 EXP(0 {q_hit/180p} 209n 20p 209n 200p)
.tran 20p 229n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(ibias) v(xtop.xcmp3.d1) v(xtop.xcmp3.d2) v(xtop.xcmp3.g2) v(xtop.xcmp3.t) v(xtop.xcmp3.y) v(xtop.xcmp3.z) v(xtop.xthr.s0_3) v(xtop.xthr.s1_3) v(xtop.xthr.s0b_3) v(xtop.xthr.p12_3) v(xtop.xthr.nb_3) @ihit_s_ibias_dn[current] @ihit_p3_cmp3_d1_up[current] @ihit_p3_cmp3_d2_dn[current] @ihit_p3_cmp3_g2_dn[current] @ihit_p3_cmp3_t_dn[current] @ihit_p3_cmp3_y_dn[current] @ihit_p3_cmp3_z_up[current] @ihit_p3_thr_s0_3_up[current] @ihit_p3_thr_s1_3_up[current] @ihit_p3_thr_s0b_3_up[current] @ihit_p3_thr_p12_3_up[current] @ihit_p3_thr_p12_3_dn[current] @ihit_p3_thr_nb_3_dn[current] @ihit_p3_vtap3_up[current]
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
let v_ibias = v(ibias)
let v_cmp3_d1 = v(xtop.xcmp3.d1)
let v_cmp3_d2 = v(xtop.xcmp3.d2)
let v_cmp3_g2 = v(xtop.xcmp3.g2)
let v_cmp3_t = v(xtop.xcmp3.t)
let v_cmp3_y = v(xtop.xcmp3.y)
let v_cmp3_z = v(xtop.xcmp3.z)
let v_thr_s0_3 = v(xtop.xthr.s0_3)
let v_thr_s1_3 = v(xtop.xthr.s1_3)
let v_thr_s0b_3 = v(xtop.xthr.s0b_3)
let v_thr_p12_3 = v(xtop.xthr.p12_3)
let v_thr_nb_3 = v(xtop.xthr.nb_3)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_ibias v_cmp3_d1 v_cmp3_d2 v_cmp3_g2 v_cmp3_t v_cmp3_y v_cmp3_z v_thr_s0_3 v_thr_s1_3 v_thr_s0b_3 v_thr_p12_3 v_thr_nb_3

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_s_ibias_dn[current] from=69n to=90n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p3_cmp3_d1_up[current] from=141n to=147n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p3_cmp3_d2_dn[current] from=146n to=153n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p3_cmp3_g2_dn[current] from=152n to=158n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p3_cmp3_t_dn[current] from=157n to=164n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p3_cmp3_y_dn[current] from=163n to=169n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p3_cmp3_z_up[current] from=168n to=174n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p3_thr_s0_3_up[current] from=173n to=179n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_p3_thr_s1_3_up[current] from=178n to=184n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_p3_thr_s0b_3_up[current] from=183n to=194n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
meas tran q_hit11 integ @ihit_p3_thr_p12_3_up[current] from=193n to=199n
let q_hit_pc = q_hit11*1e12
print q_hit_pc
meas tran q_hit12 integ @ihit_p3_thr_p12_3_dn[current] from=198n to=204n
let q_hit_pc = q_hit12*1e12
print q_hit_pc
meas tran q_hit13 integ @ihit_p3_thr_nb_3_dn[current] from=203n to=209n
let q_hit_pc = q_hit13*1e12
print q_hit_pc
meas tran q_hit14 integ @ihit_p3_vtap3_up[current] from=208n to=214n
let q_hit_pc = q_hit14*1e12
print q_hit_pc
.endc
