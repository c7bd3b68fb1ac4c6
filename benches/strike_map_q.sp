strike_map_q: one hit of charge q_hit on the net that hit_sel picks, then a 30 mV LNA strike
* ============================================================================
* strike_map_q.sp  critical charge of one net of the strike map
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice. make qcrit sets hit_sel and
* q_hit; hit_sel = 0 strikes nothing.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=65n
.param hit_sel=0 q_hit=0.3p

* ---- hits, hit_sel = 1, 2, ... in this order
* net                          polarity  path  kind
* ibias                        dn        all   shared
* ibias                        up        all   shared
* xtop.icmp                    dn        all   shared
* xtop.icmp                    up        all   shared
* xtop.sbot                    dn        all   shared
* xtop.vbn                     dn        all   shared
* xtop.vbn                     up        all   shared
* xtop.xdet.br                 up        all   shared
* xtop.xcmp1.d1                dn        1     comparator.d1
* xtop.xcmp2.d1                up        2     comparator.d1
* xtop.xcmp3.d2                dn        3     comparator.d2
* xtop.xcmp1.d2                up        1     comparator.d2
* xtop.xcmp2.g1                dn        2     comparator.g1
* xtop.xcmp3.g2                dn        3     comparator.g2
* xtop.xcmp1.t                 dn        1     comparator.t
* xtop.xcmp2.x                 dn        2     comparator.x
* xtop.xcmp3.x                 up        3     comparator.x
* xtop.xcmp1.y                 dn        1     comparator.y
* xtop.xcmp2.y                 up        2     comparator.y
* xtop.xcmp3.z                 dn        3     comparator.z
* xtop.xcmp1.z                 up        1     comparator.z
* xtop.xdet.b2                 up        2     det_core.b
* xtop.out3                    dn        3     out
* raw1                         dn        1     raw
* raw2                         up        2     raw
* xtop.xthr.na_3               dn        3     thr_string.na_
* xtop.xthr.na_1               up        1     thr_string.na_
* xtop.xthr.nb_2               dn        2     thr_string.nb_
* xtop.xthr.nb_3               up        3     thr_string.nb_
* xtop.xthr.p10_1              dn        1     thr_string.p10_
* xtop.xthr.p10_2              up        2     thr_string.p10_
* xtop.xthr.p11_3              dn        3     thr_string.p11_
* xtop.xthr.p11_1              up        1     thr_string.p11_
* xtop.xthr.p12_2              dn        2     thr_string.p12_
* xtop.xthr.p12_3              up        3     thr_string.p12_
* xtop.xthr.p13_1              dn        1     thr_string.p13_
* xtop.xthr.p13_2              up        2     thr_string.p13_
* xtop.xthr.s0_3               dn        3     thr_string.s0_
* xtop.xthr.s0_1               up        1     thr_string.s0_
* xtop.xthr.s0b_2              dn        2     thr_string.s0b_
* xtop.xthr.s0b_3              up        3     thr_string.s0b_
* xtop.xthr.s1_1               dn        1     thr_string.s1_
* xtop.xthr.s1_2               up        2     thr_string.s1_
* xtop.xthr.s1b_3              dn        3     thr_string.s1b_
* xtop.xthr.s1b_1              up        1     thr_string.s1b_
* xtop.vtap2                   dn        2     vtap
* xtop.vtap3                   up        3     vtap
IHIT_S_IBIAS_DN ibias 0 EXP(0 {hit_sel==1?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_S_IBIAS_UP 0 ibias EXP(0 {hit_sel==2?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_S_ICMP_DN xtop.icmp 0 EXP(0 {hit_sel==3?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_S_ICMP_UP 0 xtop.icmp EXP(0 {hit_sel==4?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_S_SBOT_DN xtop.sbot 0 EXP(0 {hit_sel==5?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_S_VBN_DN xtop.vbn 0 EXP(0 {hit_sel==6?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_S_VBN_UP 0 xtop.vbn EXP(0 {hit_sel==7?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_S_DET_BR_UP 0 xtop.xdet.br EXP(0 {hit_sel==8?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_CMP1_D1_DN xtop.xcmp1.d1 0 EXP(0 {hit_sel==9?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_CMP2_D1_UP 0 xtop.xcmp2.d1 EXP(0 {hit_sel==10?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_CMP3_D2_DN xtop.xcmp3.d2 0 EXP(0 {hit_sel==11?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_CMP1_D2_UP 0 xtop.xcmp1.d2 EXP(0 {hit_sel==12?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_CMP2_G1_DN xtop.xcmp2.g1 0 EXP(0 {hit_sel==13?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_CMP3_G2_DN xtop.xcmp3.g2 0 EXP(0 {hit_sel==14?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_CMP1_T_DN xtop.xcmp1.t 0 EXP(0 {hit_sel==15?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_CMP2_X_DN xtop.xcmp2.x 0 EXP(0 {hit_sel==16?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_CMP3_X_UP 0 xtop.xcmp3.x EXP(0 {hit_sel==17?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_CMP1_Y_DN xtop.xcmp1.y 0 EXP(0 {hit_sel==18?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_CMP2_Y_UP 0 xtop.xcmp2.y EXP(0 {hit_sel==19?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_CMP3_Z_DN xtop.xcmp3.z 0 EXP(0 {hit_sel==20?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_CMP1_Z_UP 0 xtop.xcmp1.z EXP(0 {hit_sel==21?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_DET_B2_UP 0 xtop.xdet.b2 EXP(0 {hit_sel==22?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_OUT3_DN xtop.out3 0 EXP(0 {hit_sel==23?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_RAW1_DN raw1 0 EXP(0 {hit_sel==24?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_RAW2_UP 0 raw2 EXP(0 {hit_sel==25?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_THR_NA_3_DN xtop.xthr.na_3 0 EXP(0 {hit_sel==26?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_THR_NA_1_UP 0 xtop.xthr.na_1 EXP(0 {hit_sel==27?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_THR_NB_2_DN xtop.xthr.nb_2 0 EXP(0 {hit_sel==28?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_THR_NB_3_UP 0 xtop.xthr.nb_3 EXP(0 {hit_sel==29?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_THR_P10_1_DN xtop.xthr.p10_1 0 EXP(0 {hit_sel==30?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_THR_P10_2_UP 0 xtop.xthr.p10_2 EXP(0 {hit_sel==31?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_THR_P11_3_DN xtop.xthr.p11_3 0 EXP(0 {hit_sel==32?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_THR_P11_1_UP 0 xtop.xthr.p11_1 EXP(0 {hit_sel==33?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_THR_P12_2_DN xtop.xthr.p12_2 0 EXP(0 {hit_sel==34?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_THR_P12_3_UP 0 xtop.xthr.p12_3 EXP(0 {hit_sel==35?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_THR_P13_1_DN xtop.xthr.p13_1 0 EXP(0 {hit_sel==36?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_THR_P13_2_UP 0 xtop.xthr.p13_2 EXP(0 {hit_sel==37?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_THR_S0_3_DN xtop.xthr.s0_3 0 EXP(0 {hit_sel==38?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_THR_S0_1_UP 0 xtop.xthr.s0_1 EXP(0 {hit_sel==39?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_THR_S0B_2_DN xtop.xthr.s0b_2 0 EXP(0 {hit_sel==40?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_THR_S0B_3_UP 0 xtop.xthr.s0b_3 EXP(0 {hit_sel==41?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_THR_S1_1_DN xtop.xthr.s1_1 0 EXP(0 {hit_sel==42?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_THR_S1_2_UP 0 xtop.xthr.s1_2 EXP(0 {hit_sel==43?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_THR_S1B_3_DN xtop.xthr.s1b_3 0 EXP(0 {hit_sel==44?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P1_THR_S1B_1_UP 0 xtop.xthr.s1b_1 EXP(0 {hit_sel==45?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P2_VTAP2_DN xtop.vtap2 0 EXP(0 {hit_sel==46?q_hit/180p:0} 40n 20p 40n 200p)
IHIT_P3_VTAP3_UP 0 xtop.vtap3 EXP(0 {hit_sel==47?q_hit/180p:0} 40n 20p 40n 200p)
.tran 20p 95n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(ibias) v(xtop.icmp) v(xtop.sbot) v(xtop.vbn) v(xtop.xdet.br) v(xtop.xcmp1.d1) v(xtop.xcmp2.d1) v(xtop.xcmp3.d2) v(xtop.xcmp1.d2) v(xtop.xcmp2.g1) v(xtop.xcmp3.g2) v(xtop.xcmp1.t) v(xtop.xcmp2.x) v(xtop.xcmp3.x) v(xtop.xcmp1.y) v(xtop.xcmp2.y) v(xtop.xcmp3.z) v(xtop.xcmp1.z) v(xtop.xdet.b2) v(xtop.xthr.na_3) v(xtop.xthr.na_1) v(xtop.xthr.nb_2) v(xtop.xthr.nb_3) v(xtop.xthr.p10_1) v(xtop.xthr.p10_2) v(xtop.xthr.p11_3) v(xtop.xthr.p11_1) v(xtop.xthr.p12_2) v(xtop.xthr.p12_3) v(xtop.xthr.p13_1) v(xtop.xthr.p13_2) v(xtop.xthr.s0_3) v(xtop.xthr.s0_1) v(xtop.xthr.s0b_2) v(xtop.xthr.s0b_3) v(xtop.xthr.s1_1) v(xtop.xthr.s1_2) v(xtop.xthr.s1b_3) v(xtop.xthr.s1b_1)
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
let v_icmp = v(xtop.icmp)
let v_sbot = v(xtop.sbot)
let v_vbn = v(xtop.vbn)
let v_det_br = v(xtop.xdet.br)
let v_cmp1_d1 = v(xtop.xcmp1.d1)
let v_cmp2_d1 = v(xtop.xcmp2.d1)
let v_cmp3_d2 = v(xtop.xcmp3.d2)
let v_cmp1_d2 = v(xtop.xcmp1.d2)
let v_cmp2_g1 = v(xtop.xcmp2.g1)
let v_cmp3_g2 = v(xtop.xcmp3.g2)
let v_cmp1_t = v(xtop.xcmp1.t)
let v_cmp2_x = v(xtop.xcmp2.x)
let v_cmp3_x = v(xtop.xcmp3.x)
let v_cmp1_y = v(xtop.xcmp1.y)
let v_cmp2_y = v(xtop.xcmp2.y)
let v_cmp3_z = v(xtop.xcmp3.z)
let v_cmp1_z = v(xtop.xcmp1.z)
let v_det_b2 = v(xtop.xdet.b2)
let v_thr_na_3 = v(xtop.xthr.na_3)
let v_thr_na_1 = v(xtop.xthr.na_1)
let v_thr_nb_2 = v(xtop.xthr.nb_2)
let v_thr_nb_3 = v(xtop.xthr.nb_3)
let v_thr_p10_1 = v(xtop.xthr.p10_1)
let v_thr_p10_2 = v(xtop.xthr.p10_2)
let v_thr_p11_3 = v(xtop.xthr.p11_3)
let v_thr_p11_1 = v(xtop.xthr.p11_1)
let v_thr_p12_2 = v(xtop.xthr.p12_2)
let v_thr_p12_3 = v(xtop.xthr.p12_3)
let v_thr_p13_1 = v(xtop.xthr.p13_1)
let v_thr_p13_2 = v(xtop.xthr.p13_2)
let v_thr_s0_3 = v(xtop.xthr.s0_3)
let v_thr_s0_1 = v(xtop.xthr.s0_1)
let v_thr_s0b_2 = v(xtop.xthr.s0b_2)
let v_thr_s0b_3 = v(xtop.xthr.s0b_3)
let v_thr_s1_1 = v(xtop.xthr.s1_1)
let v_thr_s1_2 = v(xtop.xthr.s1_2)
let v_thr_s1b_3 = v(xtop.xthr.s1b_3)
let v_thr_s1b_1 = v(xtop.xthr.s1b_1)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_ibias v_icmp v_sbot v_vbn v_det_br v_cmp1_d1 v_cmp2_d1 v_cmp3_d2 v_cmp1_d2 v_cmp2_g1 v_cmp3_g2 v_cmp1_t v_cmp2_x v_cmp3_x v_cmp1_y v_cmp2_y v_cmp3_z v_cmp1_z v_det_b2 v_thr_na_3 v_thr_na_1 v_thr_nb_2 v_thr_nb_3 v_thr_p10_1 v_thr_p10_2 v_thr_p11_3 v_thr_p11_1 v_thr_p12_2 v_thr_p12_3 v_thr_p13_1 v_thr_p13_2 v_thr_s0_3 v_thr_s0_1 v_thr_s0b_2 v_thr_s0b_3 v_thr_s1_1 v_thr_s1_2 v_thr_s1b_3 v_thr_s1b_1
.endc
