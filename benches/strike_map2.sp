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
* xtop.xcmp2.d1                up        2     comparator.d1        5 ns
* xtop.xcmp2.d2                dn        2     comparator.d2        7 ns
* xtop.xcmp2.g1                dn        2     comparator.g1        5 ns
* xtop.xcmp2.g2                dn        2     comparator.g2        5 ns
* xtop.xcmp2.u                 dn        2     comparator.u         5 ns
* xtop.xcmp2.u                 up        2     comparator.u         5 ns
* xtop.xcmp2.ub                dn        2     comparator.ub        5 ns
* xtop.xcmp2.ub                up        2     comparator.ub        5 ns
* xtop.xcmp2.x                 dn        2     comparator.x         5 ns
* xtop.xcmp2.y                 dn        2     comparator.y         5 ns
* xtop.xcmp2.z                 dn        2     comparator.z         5 ns
* raw2                         dn        2     raw                  5 ns
* xtop.xthr.s0_2               dn        2     thr_string.s0_       5 ns
* xtop.xthr.s0b_2              dn        2     thr_string.s0b_      5 ns
* xtop.xthr.s1_2               dn        2     thr_string.s1_       5 ns
* xtop.xthr.s1b_2              dn        2     thr_string.s1b_      5 ns
* xtop.xcmp2.d1                dn        2     comparator.d1        5 ns
* xtop.xcmp2.d2                up        2     comparator.d2        5 ns
* xtop.xcmp2.t                 dn        2     comparator.t         7 ns
* xtop.out2                    dn        2     out                  6 ns
* xtop.xthr.p11_2              up        2     thr_string.p11_      10 ns
IHIT_P2_CMP2_D1_UP 0 xtop.xcmp2.d1 EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_P2_CMP2_D2_DN xtop.xcmp2.d2 0 EXP(0 {q_hit/180p} 75n 20p 75n 200p)
IHIT_P2_CMP2_G1_DN xtop.xcmp2.g1 0 EXP(0 {q_hit/180p} 82n 20p 82n 200p)
IHIT_P2_CMP2_G2_DN xtop.xcmp2.g2 0 EXP(0 {q_hit/180p} 87n 20p 87n 200p)
IHIT_P2_CMP2_U_DN xtop.xcmp2.u 0 EXP(0 {q_hit/180p} 92n 20p 92n 200p)
IHIT_P2_CMP2_U_UP 0 xtop.xcmp2.u EXP(0 {q_hit/180p} 97n 20p 97n 200p)
IHIT_P2_CMP2_UB_DN xtop.xcmp2.ub 0 EXP(0 {q_hit/180p} 102n 20p 102n 200p)
IHIT_P2_CMP2_UB_UP 0 xtop.xcmp2.ub EXP(0 {q_hit/180p} 107n 20p 107n 200p)
IHIT_P2_CMP2_X_DN xtop.xcmp2.x 0 EXP(0 {q_hit/180p} 112n 20p 112n 200p)
IHIT_P2_CMP2_Y_DN xtop.xcmp2.y 0 EXP(0 {q_hit/180p} 117n 20p 117n 200p)
IHIT_P2_CMP2_Z_DN xtop.xcmp2.z 0 EXP(0 {q_hit/180p} 122n 20p 122n 200p)
IHIT_P2_RAW2_DN raw2 0 EXP(0 {q_hit/180p} 127n 20p 127n 200p)
IHIT_P2_THR_S0_2_DN xtop.xthr.s0_2 0 EXP(0 {q_hit/180p} 132n 20p 132n 200p)
IHIT_P2_THR_S0B_2_DN xtop.xthr.s0b_2 0 EXP(0 {q_hit/180p} 137n 20p 137n 200p)
IHIT_P2_THR_S1_2_DN xtop.xthr.s1_2 0 EXP(0 {q_hit/180p} 142n 20p 142n 200p)
IHIT_P2_THR_S1B_2_DN xtop.xthr.s1b_2 0 EXP(0 {q_hit/180p} 147n 20p 147n 200p)
IHIT_P2_CMP2_D1_DN xtop.xcmp2.d1 0 EXP(0 {q_hit/180p} 152n 20p 152n 200p)
IHIT_P2_CMP2_D2_UP 0 xtop.xcmp2.d2 EXP(0 {q_hit/180p} 157n 20p 157n 200p)
IHIT_P2_CMP2_T_DN xtop.xcmp2.t 0 EXP(0 {q_hit/180p} 162n 20p 162n 200p)
IHIT_P2_OUT2_DN xtop.out2 0 EXP(0 {q_hit/180p} 169n 20p 169n 200p)
IHIT_P2_THR_P11_2_UP 0 xtop.xthr.p11_2 EXP(0 {q_hit/180p} 175n 20p 175n 200p)
.tran 20p 200n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.xcmp2.d1) v(xtop.xcmp2.d2) v(xtop.xcmp2.g1) v(xtop.xcmp2.g2) v(xtop.xcmp2.u) v(xtop.xcmp2.ub) v(xtop.xcmp2.x) v(xtop.xcmp2.y) v(xtop.xcmp2.z) v(xtop.xthr.s0_2) v(xtop.xthr.s0b_2) v(xtop.xthr.s1_2) v(xtop.xthr.s1b_2) v(xtop.xcmp2.t) v(xtop.xthr.p11_2) @ihit_p2_cmp2_d1_up[current] @ihit_p2_cmp2_d2_dn[current] @ihit_p2_cmp2_g1_dn[current] @ihit_p2_cmp2_g2_dn[current] @ihit_p2_cmp2_u_dn[current] @ihit_p2_cmp2_u_up[current] @ihit_p2_cmp2_ub_dn[current] @ihit_p2_cmp2_ub_up[current] @ihit_p2_cmp2_x_dn[current] @ihit_p2_cmp2_y_dn[current] @ihit_p2_cmp2_z_dn[current] @ihit_p2_raw2_dn[current] @ihit_p2_thr_s0_2_dn[current] @ihit_p2_thr_s0b_2_dn[current] @ihit_p2_thr_s1_2_dn[current] @ihit_p2_thr_s1b_2_dn[current] @ihit_p2_cmp2_d1_dn[current] @ihit_p2_cmp2_d2_up[current] @ihit_p2_cmp2_t_dn[current] @ihit_p2_out2_dn[current] @ihit_p2_thr_p11_2_up[current]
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
let v_cmp2_d1 = v(xtop.xcmp2.d1)
let v_cmp2_d2 = v(xtop.xcmp2.d2)
let v_cmp2_g1 = v(xtop.xcmp2.g1)
let v_cmp2_g2 = v(xtop.xcmp2.g2)
let v_cmp2_u = v(xtop.xcmp2.u)
let v_cmp2_ub = v(xtop.xcmp2.ub)
let v_cmp2_x = v(xtop.xcmp2.x)
let v_cmp2_y = v(xtop.xcmp2.y)
let v_cmp2_z = v(xtop.xcmp2.z)
let v_thr_s0_2 = v(xtop.xthr.s0_2)
let v_thr_s0b_2 = v(xtop.xthr.s0b_2)
let v_thr_s1_2 = v(xtop.xthr.s1_2)
let v_thr_s1b_2 = v(xtop.xthr.s1b_2)
let v_cmp2_t = v(xtop.xcmp2.t)
let v_thr_p11_2 = v(xtop.xthr.p11_2)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_cmp2_d1 v_cmp2_d2 v_cmp2_g1 v_cmp2_g2 v_cmp2_u v_cmp2_ub v_cmp2_x v_cmp2_y v_cmp2_z v_thr_s0_2 v_thr_s0b_2 v_thr_s1_2 v_thr_s1b_2 v_cmp2_t v_thr_p11_2

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_p2_cmp2_d1_up[current] from=69n to=75n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p2_cmp2_d2_dn[current] from=74n to=82n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p2_cmp2_g1_dn[current] from=81n to=87n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p2_cmp2_g2_dn[current] from=86n to=92n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p2_cmp2_u_dn[current] from=91n to=97n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p2_cmp2_u_up[current] from=96n to=102n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p2_cmp2_ub_dn[current] from=101n to=107n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p2_cmp2_ub_up[current] from=106n to=112n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_p2_cmp2_x_dn[current] from=111n to=117n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_p2_cmp2_y_dn[current] from=116n to=122n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
meas tran q_hit11 integ @ihit_p2_cmp2_z_dn[current] from=121n to=127n
let q_hit_pc = q_hit11*1e12
print q_hit_pc
meas tran q_hit12 integ @ihit_p2_raw2_dn[current] from=126n to=132n
let q_hit_pc = q_hit12*1e12
print q_hit_pc
meas tran q_hit13 integ @ihit_p2_thr_s0_2_dn[current] from=131n to=137n
let q_hit_pc = q_hit13*1e12
print q_hit_pc
meas tran q_hit14 integ @ihit_p2_thr_s0b_2_dn[current] from=136n to=142n
let q_hit_pc = q_hit14*1e12
print q_hit_pc
meas tran q_hit15 integ @ihit_p2_thr_s1_2_dn[current] from=141n to=147n
let q_hit_pc = q_hit15*1e12
print q_hit_pc
meas tran q_hit16 integ @ihit_p2_thr_s1b_2_dn[current] from=146n to=152n
let q_hit_pc = q_hit16*1e12
print q_hit_pc
meas tran q_hit17 integ @ihit_p2_cmp2_d1_dn[current] from=151n to=157n
let q_hit_pc = q_hit17*1e12
print q_hit_pc
meas tran q_hit18 integ @ihit_p2_cmp2_d2_up[current] from=156n to=162n
let q_hit_pc = q_hit18*1e12
print q_hit_pc
meas tran q_hit19 integ @ihit_p2_cmp2_t_dn[current] from=161n to=169n
let q_hit_pc = q_hit19*1e12
print q_hit_pc
meas tran q_hit20 integ @ihit_p2_out2_dn[current] from=168n to=175n
let q_hit_pc = q_hit20*1e12
print q_hit_pc
meas tran q_hit21 integ @ihit_p2_thr_p11_2_up[current] from=174n to=185n
let q_hit_pc = q_hit21*1e12
print q_hit_pc
.endc
