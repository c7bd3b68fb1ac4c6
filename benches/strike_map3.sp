strike_map3: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map3.sp  strike map, deck 3 of 5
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
* xtop.xcmp2.g1                dn        2     comparator.g1
* xtop.xcmp1.y                 dn        1     comparator.y
* xtop.out3                    dn        3     out
* xtop.xthr.nb_2               dn        2     thr_string.nb_
* xtop.xthr.p11_1              up        1     thr_string.p11_
* xtop.xthr.s0_3               dn        3     thr_string.s0_
* xtop.xthr.s1_2               up        2     thr_string.s1_
* xtop.icmp                    dn        all   shared
* xtop.xdet.br                 up        all   shared
IHIT_P2_CMP2_G1_DN xtop.xcmp2.g1 0 EXP(0 {q_hit/180p} 40n 20p 40n 200p)
IHIT_P1_CMP1_Y_DN xtop.xcmp1.y 0 EXP(0 {q_hit/180p} 65n 20p 65n 200p)
IHIT_P3_OUT3_DN xtop.out3 0 EXP(0 {q_hit/180p} 90n 20p 90n 200p)
IHIT_P2_THR_NB_2_DN xtop.xthr.nb_2 0 EXP(0 {q_hit/180p} 115n 20p 115n 200p)
IHIT_P1_THR_P11_1_UP 0 xtop.xthr.p11_1 EXP(0 {q_hit/180p} 140n 20p 140n 200p)
IHIT_P3_THR_S0_3_DN xtop.xthr.s0_3 0 EXP(0 {q_hit/180p} 165n 20p 165n 200p)
IHIT_P2_THR_S1_2_UP 0 xtop.xthr.s1_2 EXP(0 {q_hit/180p} 190n 20p 190n 200p)
IHIT_S_ICMP_DN xtop.icmp 0 EXP(0 {q_hit/180p} 215n 20p 215n 200p)
IHIT_S_DET_BR_UP 0 xtop.xdet.br EXP(0 {q_hit/180p} 240n 20p 240n 200p)
.tran 20p 295n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.xcmp2.g1) v(xtop.xcmp1.y) v(xtop.xthr.nb_2) v(xtop.xthr.p11_1) v(xtop.xthr.s0_3) v(xtop.xthr.s1_2) v(xtop.icmp) v(xtop.xdet.br) @ihit_p2_cmp2_g1_dn[current] @ihit_p1_cmp1_y_dn[current] @ihit_p3_out3_dn[current] @ihit_p2_thr_nb_2_dn[current] @ihit_p1_thr_p11_1_up[current] @ihit_p3_thr_s0_3_dn[current] @ihit_p2_thr_s1_2_up[current] @ihit_s_icmp_dn[current] @ihit_s_det_br_up[current]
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
let v_cmp2_g1 = v(xtop.xcmp2.g1)
let v_cmp1_y = v(xtop.xcmp1.y)
let v_thr_nb_2 = v(xtop.xthr.nb_2)
let v_thr_p11_1 = v(xtop.xthr.p11_1)
let v_thr_s0_3 = v(xtop.xthr.s0_3)
let v_thr_s1_2 = v(xtop.xthr.s1_2)
let v_icmp = v(xtop.icmp)
let v_det_br = v(xtop.xdet.br)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_cmp2_g1 v_cmp1_y v_thr_nb_2 v_thr_p11_1 v_thr_s0_3 v_thr_s1_2 v_icmp v_det_br

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_p2_cmp2_g1_dn[current] from=39n to=60n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_p1_cmp1_y_dn[current] from=64n to=85n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_p3_out3_dn[current] from=89n to=110n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_p2_thr_nb_2_dn[current] from=114n to=135n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_p1_thr_p11_1_up[current] from=139n to=160n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_p3_thr_s0_3_dn[current] from=164n to=185n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_p2_thr_s1_2_up[current] from=189n to=210n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_s_icmp_dn[current] from=214n to=235n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_s_det_br_up[current] from=239n to=260n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
.endc
