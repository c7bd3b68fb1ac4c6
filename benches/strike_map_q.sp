strike_map_q: one hit of charge q_hit on the net that hit_sel picks, then a 30 mV LNA strike
* ============================================================================
* strike_map_q.sp  critical charge of one net of the strike map
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice. make qcrit sets hit_sel and
* q_hit; hit_sel = 0 strikes nothing.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=110n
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
* xtop.xbias.m                 up        all   shared
* xtop.xbias.s                 dn        all   shared
* xtop.xbias.s                 up        all   shared
* xtop.xbias.sb                dn        all   shared
* xtop.xbias.sb                up        all   shared
* xtop.icmp>ibias              bc        all   shared
* xtop.sbot>xtop.xdet.br       bc        all   shared
* xtop.xcmp1.d1                dn        1     comparator.d1
* xtop.xcmp2.d1                dn        2     comparator.d1
* xtop.xcmp3.d1                dn        3     comparator.d1
* xtop.xcmp1.d1                up        1     comparator.d1
* xtop.xcmp2.d1                up        2     comparator.d1
* xtop.xcmp3.d1                up        3     comparator.d1
* xtop.xcmp1.d2                dn        1     comparator.d2
* xtop.xcmp2.d2                dn        2     comparator.d2
* xtop.xcmp3.d2                dn        3     comparator.d2
* xtop.xcmp1.d2                up        1     comparator.d2
* xtop.xcmp2.d2                up        2     comparator.d2
* xtop.xcmp3.d2                up        3     comparator.d2
* xtop.xcmp1.g1                dn        1     comparator.g1
* xtop.xcmp2.g1                dn        2     comparator.g1
* xtop.xcmp3.g1                dn        3     comparator.g1
* xtop.xcmp1.g2                dn        1     comparator.g2
* xtop.xcmp2.g2                dn        2     comparator.g2
* xtop.xcmp3.g2                dn        3     comparator.g2
* xtop.xcmp1.t                 dn        1     comparator.t
* xtop.xcmp2.t                 dn        2     comparator.t
* xtop.xcmp3.t                 dn        3     comparator.t
* xtop.xcmp1.u                 dn        1     comparator.u
* xtop.xcmp2.u                 dn        2     comparator.u
* xtop.xcmp3.u                 dn        3     comparator.u
* xtop.xcmp1.u                 up        1     comparator.u
* xtop.xcmp2.u                 up        2     comparator.u
* xtop.xcmp3.u                 up        3     comparator.u
* xtop.xcmp1.ub                dn        1     comparator.ub
* xtop.xcmp2.ub                dn        2     comparator.ub
* xtop.xcmp3.ub                dn        3     comparator.ub
* xtop.xcmp1.ub                up        1     comparator.ub
* xtop.xcmp2.ub                up        2     comparator.ub
* xtop.xcmp3.ub                up        3     comparator.ub
* xtop.xcmp1.x                 dn        1     comparator.x
* xtop.xcmp2.x                 dn        2     comparator.x
* xtop.xcmp3.x                 dn        3     comparator.x
* xtop.xcmp1.x                 up        1     comparator.x
* xtop.xcmp2.x                 up        2     comparator.x
* xtop.xcmp3.x                 up        3     comparator.x
* xtop.xcmp1.y                 dn        1     comparator.y
* xtop.xcmp2.y                 dn        2     comparator.y
* xtop.xcmp3.y                 dn        3     comparator.y
* xtop.xcmp1.y                 up        1     comparator.y
* xtop.xcmp2.y                 up        2     comparator.y
* xtop.xcmp3.y                 up        3     comparator.y
* xtop.xcmp1.z                 dn        1     comparator.z
* xtop.xcmp2.z                 dn        2     comparator.z
* xtop.xcmp3.z                 dn        3     comparator.z
* xtop.xcmp1.z                 up        1     comparator.z
* xtop.xcmp2.z                 up        2     comparator.z
* xtop.xcmp3.z                 up        3     comparator.z
* xtop.out1                    dn        1     out
* xtop.out2                    dn        2     out
* xtop.out3                    dn        3     out
* raw1                         dn        1     raw
* raw2                         dn        2     raw
* raw3                         dn        3     raw
* raw1                         up        1     raw
* raw2                         up        2     raw
* raw3                         up        3     raw
* xtop.xthr.na_1               dn        1     thr_string.na_
* xtop.xthr.na_2               dn        2     thr_string.na_
* xtop.xthr.na_3               dn        3     thr_string.na_
* xtop.xthr.na_1               up        1     thr_string.na_
* xtop.xthr.na_2               up        2     thr_string.na_
* xtop.xthr.na_3               up        3     thr_string.na_
* xtop.xthr.nb_1               dn        1     thr_string.nb_
* xtop.xthr.nb_2               dn        2     thr_string.nb_
* xtop.xthr.nb_3               dn        3     thr_string.nb_
* xtop.xthr.nb_1               up        1     thr_string.nb_
* xtop.xthr.nb_2               up        2     thr_string.nb_
* xtop.xthr.nb_3               up        3     thr_string.nb_
* xtop.xthr.p10_1              dn        1     thr_string.p10_
* xtop.xthr.p10_2              dn        2     thr_string.p10_
* xtop.xthr.p10_3              dn        3     thr_string.p10_
* xtop.xthr.p10_1              up        1     thr_string.p10_
* xtop.xthr.p10_2              up        2     thr_string.p10_
* xtop.xthr.p10_3              up        3     thr_string.p10_
* xtop.xthr.p11_1              dn        1     thr_string.p11_
* xtop.xthr.p11_2              dn        2     thr_string.p11_
* xtop.xthr.p11_3              dn        3     thr_string.p11_
* xtop.xthr.p11_1              up        1     thr_string.p11_
* xtop.xthr.p11_2              up        2     thr_string.p11_
* xtop.xthr.p11_3              up        3     thr_string.p11_
* xtop.xthr.p12_1              dn        1     thr_string.p12_
* xtop.xthr.p12_2              dn        2     thr_string.p12_
* xtop.xthr.p12_3              dn        3     thr_string.p12_
* xtop.xthr.p12_1              up        1     thr_string.p12_
* xtop.xthr.p12_2              up        2     thr_string.p12_
* xtop.xthr.p12_3              up        3     thr_string.p12_
* xtop.xthr.p13_1              dn        1     thr_string.p13_
* xtop.xthr.p13_2              dn        2     thr_string.p13_
* xtop.xthr.p13_3              dn        3     thr_string.p13_
* xtop.xthr.p13_1              up        1     thr_string.p13_
* xtop.xthr.p13_2              up        2     thr_string.p13_
* xtop.xthr.p13_3              up        3     thr_string.p13_
* xtop.xthr.s0_1               dn        1     thr_string.s0_
* xtop.xthr.s0_2               dn        2     thr_string.s0_
* xtop.xthr.s0_3               dn        3     thr_string.s0_
* xtop.xthr.s0_1               up        1     thr_string.s0_
* xtop.xthr.s0_2               up        2     thr_string.s0_
* xtop.xthr.s0_3               up        3     thr_string.s0_
* xtop.xthr.s0b_1              dn        1     thr_string.s0b_
* xtop.xthr.s0b_2              dn        2     thr_string.s0b_
* xtop.xthr.s0b_3              dn        3     thr_string.s0b_
* xtop.xthr.s0b_1              up        1     thr_string.s0b_
* xtop.xthr.s0b_2              up        2     thr_string.s0b_
* xtop.xthr.s0b_3              up        3     thr_string.s0b_
* xtop.xthr.s1_1               dn        1     thr_string.s1_
* xtop.xthr.s1_2               dn        2     thr_string.s1_
* xtop.xthr.s1_3               dn        3     thr_string.s1_
* xtop.xthr.s1_1               up        1     thr_string.s1_
* xtop.xthr.s1_2               up        2     thr_string.s1_
* xtop.xthr.s1_3               up        3     thr_string.s1_
* xtop.xthr.s1b_1              dn        1     thr_string.s1b_
* xtop.xthr.s1b_2              dn        2     thr_string.s1b_
* xtop.xthr.s1b_3              dn        3     thr_string.s1b_
* xtop.xthr.s1b_1              up        1     thr_string.s1b_
* xtop.xthr.s1b_2              up        2     thr_string.s1b_
* xtop.xthr.s1b_3              up        3     thr_string.s1b_
* xtop.vtap1                   dn        1     vtap
* xtop.vtap2                   dn        2     vtap
* xtop.vtap3                   dn        3     vtap
* xtop.vtap1                   up        1     vtap
* xtop.vtap2                   up        2     vtap
* xtop.vtap3                   up        3     vtap
IHIT_S_IBIAS_DN ibias 0 EXP(0 {hit_sel==1?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_IBIAS_UP 0 ibias EXP(0 {hit_sel==2?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_ICMP_DN xtop.icmp 0 EXP(0 {hit_sel==3?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_ICMP_UP 0 xtop.icmp EXP(0 {hit_sel==4?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_SBOT_DN xtop.sbot 0 EXP(0 {hit_sel==5?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_VBN_DN xtop.vbn 0 EXP(0 {hit_sel==6?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_VBN_UP 0 xtop.vbn EXP(0 {hit_sel==7?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_BIAS_M_UP 0 xtop.xbias.m EXP(0 {hit_sel==8?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_BIAS_S_DN xtop.xbias.s 0 EXP(0 {hit_sel==9?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_BIAS_S_UP 0 xtop.xbias.s EXP(0 {hit_sel==10?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_BIAS_SB_DN xtop.xbias.sb 0 EXP(0 {hit_sel==11?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_BIAS_SB_UP 0 xtop.xbias.sb EXP(0 {hit_sel==12?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_ICMP_IBIAS_BC xtop.icmp ibias EXP(0 {hit_sel==13?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_S_SBOT_DET_BR_BC xtop.sbot xtop.xdet.br EXP(0 {hit_sel==14?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_D1_DN xtop.xcmp1.d1 0 EXP(0 {hit_sel==15?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_D1_DN xtop.xcmp2.d1 0 EXP(0 {hit_sel==16?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_D1_DN xtop.xcmp3.d1 0 EXP(0 {hit_sel==17?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_D1_UP 0 xtop.xcmp1.d1 EXP(0 {hit_sel==18?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_D1_UP 0 xtop.xcmp2.d1 EXP(0 {hit_sel==19?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_D1_UP 0 xtop.xcmp3.d1 EXP(0 {hit_sel==20?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_D2_DN xtop.xcmp1.d2 0 EXP(0 {hit_sel==21?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_D2_DN xtop.xcmp2.d2 0 EXP(0 {hit_sel==22?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_D2_DN xtop.xcmp3.d2 0 EXP(0 {hit_sel==23?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_D2_UP 0 xtop.xcmp1.d2 EXP(0 {hit_sel==24?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_D2_UP 0 xtop.xcmp2.d2 EXP(0 {hit_sel==25?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_D2_UP 0 xtop.xcmp3.d2 EXP(0 {hit_sel==26?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_G1_DN xtop.xcmp1.g1 0 EXP(0 {hit_sel==27?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_G1_DN xtop.xcmp2.g1 0 EXP(0 {hit_sel==28?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_G1_DN xtop.xcmp3.g1 0 EXP(0 {hit_sel==29?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_G2_DN xtop.xcmp1.g2 0 EXP(0 {hit_sel==30?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_G2_DN xtop.xcmp2.g2 0 EXP(0 {hit_sel==31?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_G2_DN xtop.xcmp3.g2 0 EXP(0 {hit_sel==32?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_T_DN xtop.xcmp1.t 0 EXP(0 {hit_sel==33?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_T_DN xtop.xcmp2.t 0 EXP(0 {hit_sel==34?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_T_DN xtop.xcmp3.t 0 EXP(0 {hit_sel==35?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_U_DN xtop.xcmp1.u 0 EXP(0 {hit_sel==36?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_U_DN xtop.xcmp2.u 0 EXP(0 {hit_sel==37?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_U_DN xtop.xcmp3.u 0 EXP(0 {hit_sel==38?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_U_UP 0 xtop.xcmp1.u EXP(0 {hit_sel==39?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_U_UP 0 xtop.xcmp2.u EXP(0 {hit_sel==40?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_U_UP 0 xtop.xcmp3.u EXP(0 {hit_sel==41?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_UB_DN xtop.xcmp1.ub 0 EXP(0 {hit_sel==42?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_UB_DN xtop.xcmp2.ub 0 EXP(0 {hit_sel==43?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_UB_DN xtop.xcmp3.ub 0 EXP(0 {hit_sel==44?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_UB_UP 0 xtop.xcmp1.ub EXP(0 {hit_sel==45?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_UB_UP 0 xtop.xcmp2.ub EXP(0 {hit_sel==46?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_UB_UP 0 xtop.xcmp3.ub EXP(0 {hit_sel==47?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_X_DN xtop.xcmp1.x 0 EXP(0 {hit_sel==48?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_X_DN xtop.xcmp2.x 0 EXP(0 {hit_sel==49?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_X_DN xtop.xcmp3.x 0 EXP(0 {hit_sel==50?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_X_UP 0 xtop.xcmp1.x EXP(0 {hit_sel==51?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_X_UP 0 xtop.xcmp2.x EXP(0 {hit_sel==52?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_X_UP 0 xtop.xcmp3.x EXP(0 {hit_sel==53?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_Y_DN xtop.xcmp1.y 0 EXP(0 {hit_sel==54?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_Y_DN xtop.xcmp2.y 0 EXP(0 {hit_sel==55?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_Y_DN xtop.xcmp3.y 0 EXP(0 {hit_sel==56?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_Y_UP 0 xtop.xcmp1.y EXP(0 {hit_sel==57?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_Y_UP 0 xtop.xcmp2.y EXP(0 {hit_sel==58?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_Y_UP 0 xtop.xcmp3.y EXP(0 {hit_sel==59?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_Z_DN xtop.xcmp1.z 0 EXP(0 {hit_sel==60?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_Z_DN xtop.xcmp2.z 0 EXP(0 {hit_sel==61?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_Z_DN xtop.xcmp3.z 0 EXP(0 {hit_sel==62?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_CMP1_Z_UP 0 xtop.xcmp1.z EXP(0 {hit_sel==63?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_CMP2_Z_UP 0 xtop.xcmp2.z EXP(0 {hit_sel==64?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_CMP3_Z_UP 0 xtop.xcmp3.z EXP(0 {hit_sel==65?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_OUT1_DN xtop.out1 0 EXP(0 {hit_sel==66?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_OUT2_DN xtop.out2 0 EXP(0 {hit_sel==67?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_OUT3_DN xtop.out3 0 EXP(0 {hit_sel==68?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_RAW1_DN raw1 0 EXP(0 {hit_sel==69?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_RAW2_DN raw2 0 EXP(0 {hit_sel==70?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_RAW3_DN raw3 0 EXP(0 {hit_sel==71?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_RAW1_UP 0 raw1 EXP(0 {hit_sel==72?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_RAW2_UP 0 raw2 EXP(0 {hit_sel==73?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_RAW3_UP 0 raw3 EXP(0 {hit_sel==74?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_NA_1_DN xtop.xthr.na_1 0 EXP(0 {hit_sel==75?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_NA_2_DN xtop.xthr.na_2 0 EXP(0 {hit_sel==76?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_NA_3_DN xtop.xthr.na_3 0 EXP(0 {hit_sel==77?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_NA_1_UP 0 xtop.xthr.na_1 EXP(0 {hit_sel==78?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_NA_2_UP 0 xtop.xthr.na_2 EXP(0 {hit_sel==79?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_NA_3_UP 0 xtop.xthr.na_3 EXP(0 {hit_sel==80?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_NB_1_DN xtop.xthr.nb_1 0 EXP(0 {hit_sel==81?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_NB_2_DN xtop.xthr.nb_2 0 EXP(0 {hit_sel==82?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_NB_3_DN xtop.xthr.nb_3 0 EXP(0 {hit_sel==83?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_NB_1_UP 0 xtop.xthr.nb_1 EXP(0 {hit_sel==84?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_NB_2_UP 0 xtop.xthr.nb_2 EXP(0 {hit_sel==85?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_NB_3_UP 0 xtop.xthr.nb_3 EXP(0 {hit_sel==86?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_P10_1_DN xtop.xthr.p10_1 0 EXP(0 {hit_sel==87?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_P10_2_DN xtop.xthr.p10_2 0 EXP(0 {hit_sel==88?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_P10_3_DN xtop.xthr.p10_3 0 EXP(0 {hit_sel==89?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_P10_1_UP 0 xtop.xthr.p10_1 EXP(0 {hit_sel==90?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_P10_2_UP 0 xtop.xthr.p10_2 EXP(0 {hit_sel==91?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_P10_3_UP 0 xtop.xthr.p10_3 EXP(0 {hit_sel==92?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_P11_1_DN xtop.xthr.p11_1 0 EXP(0 {hit_sel==93?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_P11_2_DN xtop.xthr.p11_2 0 EXP(0 {hit_sel==94?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_P11_3_DN xtop.xthr.p11_3 0 EXP(0 {hit_sel==95?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_P11_1_UP 0 xtop.xthr.p11_1 EXP(0 {hit_sel==96?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_P11_2_UP 0 xtop.xthr.p11_2 EXP(0 {hit_sel==97?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_P11_3_UP 0 xtop.xthr.p11_3 EXP(0 {hit_sel==98?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_P12_1_DN xtop.xthr.p12_1 0 EXP(0 {hit_sel==99?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_P12_2_DN xtop.xthr.p12_2 0 EXP(0 {hit_sel==100?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_P12_3_DN xtop.xthr.p12_3 0 EXP(0 {hit_sel==101?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_P12_1_UP 0 xtop.xthr.p12_1 EXP(0 {hit_sel==102?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_P12_2_UP 0 xtop.xthr.p12_2 EXP(0 {hit_sel==103?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_P12_3_UP 0 xtop.xthr.p12_3 EXP(0 {hit_sel==104?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_P13_1_DN xtop.xthr.p13_1 0 EXP(0 {hit_sel==105?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_P13_2_DN xtop.xthr.p13_2 0 EXP(0 {hit_sel==106?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_P13_3_DN xtop.xthr.p13_3 0 EXP(0 {hit_sel==107?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_P13_1_UP 0 xtop.xthr.p13_1 EXP(0 {hit_sel==108?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_P13_2_UP 0 xtop.xthr.p13_2 EXP(0 {hit_sel==109?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_P13_3_UP 0 xtop.xthr.p13_3 EXP(0 {hit_sel==110?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_S0_1_DN xtop.xthr.s0_1 0 EXP(0 {hit_sel==111?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_S0_2_DN xtop.xthr.s0_2 0 EXP(0 {hit_sel==112?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_S0_3_DN xtop.xthr.s0_3 0 EXP(0 {hit_sel==113?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_S0_1_UP 0 xtop.xthr.s0_1 EXP(0 {hit_sel==114?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_S0_2_UP 0 xtop.xthr.s0_2 EXP(0 {hit_sel==115?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_S0_3_UP 0 xtop.xthr.s0_3 EXP(0 {hit_sel==116?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_S0B_1_DN xtop.xthr.s0b_1 0 EXP(0 {hit_sel==117?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_S0B_2_DN xtop.xthr.s0b_2 0 EXP(0 {hit_sel==118?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_S0B_3_DN xtop.xthr.s0b_3 0 EXP(0 {hit_sel==119?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_S0B_1_UP 0 xtop.xthr.s0b_1 EXP(0 {hit_sel==120?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_S0B_2_UP 0 xtop.xthr.s0b_2 EXP(0 {hit_sel==121?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_S0B_3_UP 0 xtop.xthr.s0b_3 EXP(0 {hit_sel==122?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_S1_1_DN xtop.xthr.s1_1 0 EXP(0 {hit_sel==123?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_S1_2_DN xtop.xthr.s1_2 0 EXP(0 {hit_sel==124?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_S1_3_DN xtop.xthr.s1_3 0 EXP(0 {hit_sel==125?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_S1_1_UP 0 xtop.xthr.s1_1 EXP(0 {hit_sel==126?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_S1_2_UP 0 xtop.xthr.s1_2 EXP(0 {hit_sel==127?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_S1_3_UP 0 xtop.xthr.s1_3 EXP(0 {hit_sel==128?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_S1B_1_DN xtop.xthr.s1b_1 0 EXP(0 {hit_sel==129?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_S1B_2_DN xtop.xthr.s1b_2 0 EXP(0 {hit_sel==130?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_S1B_3_DN xtop.xthr.s1b_3 0 EXP(0 {hit_sel==131?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_THR_S1B_1_UP 0 xtop.xthr.s1b_1 EXP(0 {hit_sel==132?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_THR_S1B_2_UP 0 xtop.xthr.s1b_2 EXP(0 {hit_sel==133?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_THR_S1B_3_UP 0 xtop.xthr.s1b_3 EXP(0 {hit_sel==134?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_VTAP1_DN xtop.vtap1 0 EXP(0 {hit_sel==135?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_VTAP2_DN xtop.vtap2 0 EXP(0 {hit_sel==136?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_VTAP3_DN xtop.vtap3 0 EXP(0 {hit_sel==137?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P1_VTAP1_UP 0 xtop.vtap1 EXP(0 {hit_sel==138?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P2_VTAP2_UP 0 xtop.vtap2 EXP(0 {hit_sel==139?q_hit/180p:0} 70n 20p 70n 200p)
IHIT_P3_VTAP3_UP 0 xtop.vtap3 EXP(0 {hit_sel==140?q_hit/180p:0} 70n 20p 70n 200p)
.tran 20p 125n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(ibias) v(xtop.icmp) v(xtop.sbot) v(xtop.vbn) v(xtop.xbias.m) v(xtop.xbias.s) v(xtop.xbias.sb) v(xtop.xdet.br) v(xtop.xcmp1.d1) v(xtop.xcmp2.d1) v(xtop.xcmp3.d1) v(xtop.xcmp1.d2) v(xtop.xcmp2.d2) v(xtop.xcmp3.d2) v(xtop.xcmp1.g1) v(xtop.xcmp2.g1) v(xtop.xcmp3.g1) v(xtop.xcmp1.g2) v(xtop.xcmp2.g2) v(xtop.xcmp3.g2) v(xtop.xcmp1.t) v(xtop.xcmp2.t) v(xtop.xcmp3.t) v(xtop.xcmp1.u) v(xtop.xcmp2.u) v(xtop.xcmp3.u) v(xtop.xcmp1.ub) v(xtop.xcmp2.ub) v(xtop.xcmp3.ub) v(xtop.xcmp1.x) v(xtop.xcmp2.x) v(xtop.xcmp3.x) v(xtop.xcmp1.y) v(xtop.xcmp2.y) v(xtop.xcmp3.y) v(xtop.xcmp1.z) v(xtop.xcmp2.z) v(xtop.xcmp3.z) v(xtop.xthr.na_1) v(xtop.xthr.na_2) v(xtop.xthr.na_3) v(xtop.xthr.nb_1) v(xtop.xthr.nb_2) v(xtop.xthr.nb_3) v(xtop.xthr.p10_1) v(xtop.xthr.p10_2) v(xtop.xthr.p10_3) v(xtop.xthr.p11_1) v(xtop.xthr.p11_2) v(xtop.xthr.p11_3) v(xtop.xthr.p12_1) v(xtop.xthr.p12_2) v(xtop.xthr.p12_3) v(xtop.xthr.p13_1) v(xtop.xthr.p13_2) v(xtop.xthr.p13_3) v(xtop.xthr.s0_1) v(xtop.xthr.s0_2) v(xtop.xthr.s0_3) v(xtop.xthr.s0b_1) v(xtop.xthr.s0b_2) v(xtop.xthr.s0b_3) v(xtop.xthr.s1_1) v(xtop.xthr.s1_2) v(xtop.xthr.s1_3) v(xtop.xthr.s1b_1) v(xtop.xthr.s1b_2) v(xtop.xthr.s1b_3)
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
let v_bias_m = v(xtop.xbias.m)
let v_bias_s = v(xtop.xbias.s)
let v_bias_sb = v(xtop.xbias.sb)
let v_det_br = v(xtop.xdet.br)
let v_cmp1_d1 = v(xtop.xcmp1.d1)
let v_cmp2_d1 = v(xtop.xcmp2.d1)
let v_cmp3_d1 = v(xtop.xcmp3.d1)
let v_cmp1_d2 = v(xtop.xcmp1.d2)
let v_cmp2_d2 = v(xtop.xcmp2.d2)
let v_cmp3_d2 = v(xtop.xcmp3.d2)
let v_cmp1_g1 = v(xtop.xcmp1.g1)
let v_cmp2_g1 = v(xtop.xcmp2.g1)
let v_cmp3_g1 = v(xtop.xcmp3.g1)
let v_cmp1_g2 = v(xtop.xcmp1.g2)
let v_cmp2_g2 = v(xtop.xcmp2.g2)
let v_cmp3_g2 = v(xtop.xcmp3.g2)
let v_cmp1_t = v(xtop.xcmp1.t)
let v_cmp2_t = v(xtop.xcmp2.t)
let v_cmp3_t = v(xtop.xcmp3.t)
let v_cmp1_u = v(xtop.xcmp1.u)
let v_cmp2_u = v(xtop.xcmp2.u)
let v_cmp3_u = v(xtop.xcmp3.u)
let v_cmp1_ub = v(xtop.xcmp1.ub)
let v_cmp2_ub = v(xtop.xcmp2.ub)
let v_cmp3_ub = v(xtop.xcmp3.ub)
let v_cmp1_x = v(xtop.xcmp1.x)
let v_cmp2_x = v(xtop.xcmp2.x)
let v_cmp3_x = v(xtop.xcmp3.x)
let v_cmp1_y = v(xtop.xcmp1.y)
let v_cmp2_y = v(xtop.xcmp2.y)
let v_cmp3_y = v(xtop.xcmp3.y)
let v_cmp1_z = v(xtop.xcmp1.z)
let v_cmp2_z = v(xtop.xcmp2.z)
let v_cmp3_z = v(xtop.xcmp3.z)
let v_thr_na_1 = v(xtop.xthr.na_1)
let v_thr_na_2 = v(xtop.xthr.na_2)
let v_thr_na_3 = v(xtop.xthr.na_3)
let v_thr_nb_1 = v(xtop.xthr.nb_1)
let v_thr_nb_2 = v(xtop.xthr.nb_2)
let v_thr_nb_3 = v(xtop.xthr.nb_3)
let v_thr_p10_1 = v(xtop.xthr.p10_1)
let v_thr_p10_2 = v(xtop.xthr.p10_2)
let v_thr_p10_3 = v(xtop.xthr.p10_3)
let v_thr_p11_1 = v(xtop.xthr.p11_1)
let v_thr_p11_2 = v(xtop.xthr.p11_2)
let v_thr_p11_3 = v(xtop.xthr.p11_3)
let v_thr_p12_1 = v(xtop.xthr.p12_1)
let v_thr_p12_2 = v(xtop.xthr.p12_2)
let v_thr_p12_3 = v(xtop.xthr.p12_3)
let v_thr_p13_1 = v(xtop.xthr.p13_1)
let v_thr_p13_2 = v(xtop.xthr.p13_2)
let v_thr_p13_3 = v(xtop.xthr.p13_3)
let v_thr_s0_1 = v(xtop.xthr.s0_1)
let v_thr_s0_2 = v(xtop.xthr.s0_2)
let v_thr_s0_3 = v(xtop.xthr.s0_3)
let v_thr_s0b_1 = v(xtop.xthr.s0b_1)
let v_thr_s0b_2 = v(xtop.xthr.s0b_2)
let v_thr_s0b_3 = v(xtop.xthr.s0b_3)
let v_thr_s1_1 = v(xtop.xthr.s1_1)
let v_thr_s1_2 = v(xtop.xthr.s1_2)
let v_thr_s1_3 = v(xtop.xthr.s1_3)
let v_thr_s1b_1 = v(xtop.xthr.s1b_1)
let v_thr_s1b_2 = v(xtop.xthr.s1b_2)
let v_thr_s1b_3 = v(xtop.xthr.s1b_3)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_ibias v_icmp v_sbot v_vbn v_bias_m v_bias_s v_bias_sb v_det_br v_cmp1_d1 v_cmp2_d1 v_cmp3_d1 v_cmp1_d2 v_cmp2_d2 v_cmp3_d2 v_cmp1_g1 v_cmp2_g1 v_cmp3_g1 v_cmp1_g2 v_cmp2_g2 v_cmp3_g2 v_cmp1_t v_cmp2_t v_cmp3_t v_cmp1_u v_cmp2_u v_cmp3_u v_cmp1_ub v_cmp2_ub v_cmp3_ub v_cmp1_x v_cmp2_x v_cmp3_x v_cmp1_y v_cmp2_y v_cmp3_y v_cmp1_z v_cmp2_z v_cmp3_z v_thr_na_1 v_thr_na_2 v_thr_na_3 v_thr_nb_1 v_thr_nb_2 v_thr_nb_3 v_thr_p10_1 v_thr_p10_2 v_thr_p10_3 v_thr_p11_1 v_thr_p11_2 v_thr_p11_3 v_thr_p12_1 v_thr_p12_2 v_thr_p12_3 v_thr_p13_1 v_thr_p13_2 v_thr_p13_3 v_thr_s0_1 v_thr_s0_2 v_thr_s0_3 v_thr_s0b_1 v_thr_s0b_2 v_thr_s0b_3 v_thr_s1_1 v_thr_s1_2 v_thr_s1_3 v_thr_s1b_1 v_thr_s1b_2 v_thr_s1b_3
.endc
