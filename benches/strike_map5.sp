strike_map5: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map5.sp  strike map, deck 5 of 5
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist
* changes. A shared net may raise no vote; a net of one path may raise that path's
* raw flag only.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=265n q_hit=0.3p

* ---- hits, one every 25 ns
* net                          polarity  path  kind
* xtop.xcmp2.d1                up        2     comparator.d1
* xtop.xcmp1.t                 dn        1     comparator.t
* xtop.xcmp3.z                 dn        3     comparator.z
* raw2                         up        2     raw
* xtop.xthr.p10_1              dn        1     thr_string.p10_
* xtop.xthr.p12_3              up        3     thr_string.p12_
* xtop.xthr.s0b_2              dn        2     thr_string.s0b_
* xtop.xthr.s1b_1              up        1     thr_string.s1b_
* xtop.sbot                    dn        all   shared
IHIT_P2_CMP2_D1_UP 0 xtop.xcmp2.d1 EXP(0 {q_hit/180p} 40n 20p 40n 200p)
IHIT_P1_CMP1_T_DN xtop.xcmp1.t 0 EXP(0 {q_hit/180p} 65n 20p 65n 200p)
IHIT_P3_CMP3_Z_DN xtop.xcmp3.z 0 EXP(0 {q_hit/180p} 90n 20p 90n 200p)
IHIT_P2_RAW2_UP 0 raw2 EXP(0 {q_hit/180p} 115n 20p 115n 200p)
IHIT_P1_THR_P10_1_DN xtop.xthr.p10_1 0 EXP(0 {q_hit/180p} 140n 20p 140n 200p)
IHIT_P3_THR_P12_3_UP 0 xtop.xthr.p12_3 EXP(0 {q_hit/180p} 165n 20p 165n 200p)
IHIT_P2_THR_S0B_2_DN xtop.xthr.s0b_2 0 EXP(0 {q_hit/180p} 190n 20p 190n 200p)
IHIT_P1_THR_S1B_1_UP 0 xtop.xthr.s1b_1 EXP(0 {q_hit/180p} 215n 20p 215n 200p)
IHIT_S_SBOT_DN xtop.sbot 0 EXP(0 {q_hit/180p} 240n 20p 240n 200p)
.tran 20p 295n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.xcmp2.d1) v(xtop.xcmp1.t) v(xtop.xcmp3.z) v(xtop.xthr.p10_1) v(xtop.xthr.p12_3) v(xtop.xthr.s0b_2) v(xtop.xthr.s1b_1) v(xtop.sbot) @ihit_p2_cmp2_d1_up[current] @ihit_p1_cmp1_t_dn[current] @ihit_p3_cmp3_z_dn[current] @ihit_p2_raw2_up[current] @ihit_p1_thr_p10_1_dn[current] @ihit_p3_thr_p12_3_up[current] @ihit_p2_thr_s0b_2_dn[current] @ihit_p1_thr_s1b_1_up[current] @ihit_s_sbot_dn[current]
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
let v_cmp1_t = v(xtop.xcmp1.t)
let v_cmp3_z = v(xtop.xcmp3.z)
let v_thr_p10_1 = v(xtop.xthr.p10_1)
let v_thr_p12_3 = v(xtop.xthr.p12_3)
let v_thr_s0b_2 = v(xtop.xthr.s0b_2)
let v_thr_s1b_1 = v(xtop.xthr.s1b_1)
let v_sbot = v(xtop.sbot)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_cmp2_d1 v_cmp1_t v_cmp3_z v_thr_p10_1 v_thr_p12_3 v_thr_s0b_2 v_thr_s1b_1 v_sbot

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_p2_cmp2_d1_up[current] from=39n to=60n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p1_cmp1_t_dn[current] from=64n to=85n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p3_cmp3_z_dn[current] from=89n to=110n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p2_raw2_up[current] from=114n to=135n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p1_thr_p10_1_dn[current] from=139n to=160n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p3_thr_p12_3_up[current] from=164n to=185n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p2_thr_s0b_2_dn[current] from=189n to=210n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p1_thr_s1b_1_up[current] from=214n to=235n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_s_sbot_dn[current] from=239n to=260n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
.endc
