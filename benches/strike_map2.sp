strike_map2: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map2.sp  strike map, deck 2 of 5
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist
* changes. Each hit's window is its measured recovery (the table in the tool).
* A shared net may raise no vote and no raw flag; a net of one path may raise that
* path's raw flag only.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=158n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* xtop.icmp                    dn        all   shared               5 ns
* xtop.vbn                     dn        all   shared               8 ns
* xtop.xcmp2.d1                dn        2     comparator.d1        5 ns
* xtop.xcmp2.g1                dn        2     comparator.g1        5 ns
* xtop.xcmp2.x                 up        2     comparator.x         5 ns
* xtop.xcmp2.z                 dn        2     comparator.z         5 ns
* raw2                         up        2     raw                  5 ns
* xtop.xthr.s1_2               dn        2     thr_string.s1_       5 ns
* xtop.xthr.s0_2               dn        2     thr_string.s0_       10 ns
* xtop.xthr.p10_2              dn        2     thr_string.p10_      5 ns
* xtop.xthr.p10_2              up        2     thr_string.p10_      5 ns
* xtop.xthr.na_2               dn        2     thr_string.na_       5 ns
* xtop.xthr.na_2               up        2     thr_string.na_       10 ns
* xtop.vtap2                   dn        2     vtap                 5 ns
* xtop.xthr.nb_2               up        2     thr_string.nb_       5 ns
IHIT_S_ICMP_DN xtop.icmp 0 EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_S_VBN_DN xtop.vbn 0 EXP(0 {q_hit/180p} 75n 20p 75n 200p)
IHIT_P2_CMP2_D1_DN xtop.xcmp2.d1 0 EXP(0 {q_hit/180p} 83n 20p 83n 200p)
IHIT_P2_CMP2_G1_DN xtop.xcmp2.g1 0 EXP(0 {q_hit/180p} 88n 20p 88n 200p)
IHIT_P2_CMP2_X_UP 0 xtop.xcmp2.x EXP(0 {q_hit/180p} 93n 20p 93n 200p)
IHIT_P2_CMP2_Z_DN xtop.xcmp2.z 0 EXP(0 {q_hit/180p} 98n 20p 98n 200p)
IHIT_P2_RAW2_UP 0 raw2 EXP(0 {q_hit/180p} 103n 20p 103n 200p)
IHIT_P2_THR_S1_2_DN xtop.xthr.s1_2 0 EXP(0 {q_hit/180p} 108n 20p 108n 200p)
IHIT_P2_THR_S0_2_DN xtop.xthr.s0_2 0 EXP(0 {q_hit/180p} 113n 20p 113n 200p)
IHIT_P2_THR_P10_2_DN xtop.xthr.p10_2 0 EXP(0 {q_hit/180p} 123n 20p 123n 200p)
IHIT_P2_THR_P10_2_UP 0 xtop.xthr.p10_2 EXP(0 {q_hit/180p} 128n 20p 128n 200p)
IHIT_P2_THR_NA_2_DN xtop.xthr.na_2 0 EXP(0 {q_hit/180p} 133n 20p 133n 200p)
IHIT_P2_THR_NA_2_UP 0 xtop.xthr.na_2 EXP(0 {q_hit/180p} 138n 20p 138n 200p)
IHIT_P2_VTAP2_DN xtop.vtap2 0 EXP(0 {q_hit/180p} 148n 20p 148n 200p)
IHIT_P2_THR_NB_2_UP 0 xtop.xthr.nb_2 EXP(0 {q_hit/180p} 153n 20p 153n 200p)
.tran 20p 173n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.icmp) v(xtop.vbn) v(xtop.xcmp2.d1) v(xtop.xcmp2.g1) v(xtop.xcmp2.x) v(xtop.xcmp2.z) v(xtop.xthr.s1_2) v(xtop.xthr.s0_2) v(xtop.xthr.p10_2) v(xtop.xthr.na_2) v(xtop.xthr.nb_2) @ihit_s_icmp_dn[current] @ihit_s_vbn_dn[current] @ihit_p2_cmp2_d1_dn[current] @ihit_p2_cmp2_g1_dn[current] @ihit_p2_cmp2_x_up[current] @ihit_p2_cmp2_z_dn[current] @ihit_p2_raw2_up[current] @ihit_p2_thr_s1_2_dn[current] @ihit_p2_thr_s0_2_dn[current] @ihit_p2_thr_p10_2_dn[current] @ihit_p2_thr_p10_2_up[current] @ihit_p2_thr_na_2_dn[current] @ihit_p2_thr_na_2_up[current] @ihit_p2_vtap2_dn[current] @ihit_p2_thr_nb_2_up[current]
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
let v_cmp2_d1 = v(xtop.xcmp2.d1)
let v_cmp2_g1 = v(xtop.xcmp2.g1)
let v_cmp2_x = v(xtop.xcmp2.x)
let v_cmp2_z = v(xtop.xcmp2.z)
let v_thr_s1_2 = v(xtop.xthr.s1_2)
let v_thr_s0_2 = v(xtop.xthr.s0_2)
let v_thr_p10_2 = v(xtop.xthr.p10_2)
let v_thr_na_2 = v(xtop.xthr.na_2)
let v_thr_nb_2 = v(xtop.xthr.nb_2)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_icmp v_vbn v_cmp2_d1 v_cmp2_g1 v_cmp2_x v_cmp2_z v_thr_s1_2 v_thr_s0_2 v_thr_p10_2 v_thr_na_2 v_thr_nb_2

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_s_icmp_dn[current] from=69n to=75n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_s_vbn_dn[current] from=74n to=83n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p2_cmp2_d1_dn[current] from=82n to=88n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p2_cmp2_g1_dn[current] from=87n to=93n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p2_cmp2_x_up[current] from=92n to=98n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p2_cmp2_z_dn[current] from=97n to=103n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p2_raw2_up[current] from=102n to=108n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p2_thr_s1_2_dn[current] from=107n to=113n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_p2_thr_s0_2_dn[current] from=112n to=123n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_p2_thr_p10_2_dn[current] from=122n to=128n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
meas tran q_hit11 integ @ihit_p2_thr_p10_2_up[current] from=127n to=133n
let q_hit_pc = q_hit11*1e12
print q_hit_pc
meas tran q_hit12 integ @ihit_p2_thr_na_2_dn[current] from=132n to=138n
let q_hit_pc = q_hit12*1e12
print q_hit_pc
meas tran q_hit13 integ @ihit_p2_thr_na_2_up[current] from=137n to=148n
let q_hit_pc = q_hit13*1e12
print q_hit_pc
meas tran q_hit14 integ @ihit_p2_vtap2_dn[current] from=147n to=153n
let q_hit_pc = q_hit14*1e12
print q_hit_pc
meas tran q_hit15 integ @ihit_p2_thr_nb_2_up[current] from=152n to=158n
let q_hit_pc = q_hit15*1e12
print q_hit_pc
.endc
