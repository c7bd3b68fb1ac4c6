strike_map4: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map4.sp  strike map, deck 4 of 5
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
* xtop.xcmp1.d1                dn        1     comparator.d1
* xtop.xcmp3.g2                dn        3     comparator.g2
* xtop.xcmp2.y                 up        2     comparator.y
* raw1                         dn        1     raw
* xtop.xthr.nb_3               up        3     thr_string.nb_
* xtop.xthr.p12_2              dn        2     thr_string.p12_
* xtop.xthr.s0_1               up        1     thr_string.s0_
* xtop.xthr.s1b_3              dn        3     thr_string.s1b_
* xtop.icmp                    up        all   shared
IHIT_P1_CMP1_D1_DN xtop.xcmp1.d1 0 EXP(0 {q_hit/180p} 40n 20p 40n 200p)
IHIT_P3_CMP3_G2_DN xtop.xcmp3.g2 0 EXP(0 {q_hit/180p} 65n 20p 65n 200p)
IHIT_P2_CMP2_Y_UP 0 xtop.xcmp2.y EXP(0 {q_hit/180p} 90n 20p 90n 200p)
IHIT_P1_RAW1_DN raw1 0 EXP(0 {q_hit/180p} 115n 20p 115n 200p)
IHIT_P3_THR_NB_3_UP 0 xtop.xthr.nb_3 EXP(0 {q_hit/180p} 140n 20p 140n 200p)
IHIT_P2_THR_P12_2_DN xtop.xthr.p12_2 0 EXP(0 {q_hit/180p} 165n 20p 165n 200p)
IHIT_P1_THR_S0_1_UP 0 xtop.xthr.s0_1 EXP(0 {q_hit/180p} 190n 20p 190n 200p)
IHIT_P3_THR_S1B_3_DN xtop.xthr.s1b_3 0 EXP(0 {q_hit/180p} 215n 20p 215n 200p)
IHIT_S_ICMP_UP 0 xtop.icmp EXP(0 {q_hit/180p} 240n 20p 240n 200p)
.tran 20p 295n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.xcmp1.d1) v(xtop.xcmp3.g2) v(xtop.xcmp2.y) v(xtop.xthr.nb_3) v(xtop.xthr.p12_2) v(xtop.xthr.s0_1) v(xtop.xthr.s1b_3) v(xtop.icmp) @ihit_p1_cmp1_d1_dn[current] @ihit_p3_cmp3_g2_dn[current] @ihit_p2_cmp2_y_up[current] @ihit_p1_raw1_dn[current] @ihit_p3_thr_nb_3_up[current] @ihit_p2_thr_p12_2_dn[current] @ihit_p1_thr_s0_1_up[current] @ihit_p3_thr_s1b_3_dn[current] @ihit_s_icmp_up[current]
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
let v_cmp1_d1 = v(xtop.xcmp1.d1)
let v_cmp3_g2 = v(xtop.xcmp3.g2)
let v_cmp2_y = v(xtop.xcmp2.y)
let v_thr_nb_3 = v(xtop.xthr.nb_3)
let v_thr_p12_2 = v(xtop.xthr.p12_2)
let v_thr_s0_1 = v(xtop.xthr.s0_1)
let v_thr_s1b_3 = v(xtop.xthr.s1b_3)
let v_icmp = v(xtop.icmp)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_cmp1_d1 v_cmp3_g2 v_cmp2_y v_thr_nb_3 v_thr_p12_2 v_thr_s0_1 v_thr_s1b_3 v_icmp

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_p1_cmp1_d1_dn[current] from=39n to=60n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p3_cmp3_g2_dn[current] from=64n to=85n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p2_cmp2_y_up[current] from=89n to=110n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p1_raw1_dn[current] from=114n to=135n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p3_thr_nb_3_up[current] from=139n to=160n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p2_thr_p12_2_dn[current] from=164n to=185n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p1_thr_s0_1_up[current] from=189n to=210n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_p3_thr_s1b_3_dn[current] from=214n to=235n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_s_icmp_up[current] from=239n to=260n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
.endc
