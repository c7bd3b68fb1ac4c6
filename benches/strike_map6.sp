strike_map6: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map6.sp  strike map, deck 6 of 6
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist
* changes. Each hit's window is its measured recovery (the table in the tool).
* A shared net may raise no vote and no raw flag; a net of one path may raise that
* path's raw flag only.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=165n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* xtop.icmp                    up        all   shared               5 ns
* xtop.icmp                    dn        all   shared               5 ns
* xtop.xbias.sb                up        all   shared               5 ns
* xtop.xbias.s                 up        all   shared               5 ns
* xtop.xbias.s                 dn        all   shared               5 ns
* xtop.xbias.m                 up        all   shared               5 ns
* xtop.xbias.sb                dn        all   shared               15 ns
* xtop.vbn                     dn        all   shared               20 ns
* xtop.vbn                     up        all   shared               25 ns
* ibias                        dn        all   shared               5 ns
IHIT_S_ICMP_UP 0 xtop.icmp EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_S_ICMP_DN xtop.icmp 0 EXP(0 {q_hit/180p} 75n 20p 75n 200p)
IHIT_S_BIAS_SB_UP 0 xtop.xbias.sb EXP(0 {q_hit/180p} 80n 20p 80n 200p)
IHIT_S_BIAS_S_UP 0 xtop.xbias.s EXP(0 {q_hit/180p} 85n 20p 85n 200p)
IHIT_S_BIAS_S_DN xtop.xbias.s 0 EXP(0 {q_hit/180p} 90n 20p 90n 200p)
IHIT_S_BIAS_M_UP 0 xtop.xbias.m EXP(0 {q_hit/180p} 95n 20p 95n 200p)
IHIT_S_BIAS_SB_DN xtop.xbias.sb 0 EXP(0 {q_hit/180p} 100n 20p 100n 200p)
IHIT_S_VBN_DN xtop.vbn 0 EXP(0 {q_hit/180p} 115n 20p 115n 200p)
IHIT_S_VBN_UP 0 xtop.vbn EXP(0 {q_hit/180p} 135n 20p 135n 200p)
IHIT_S_IBIAS_DN ibias 0 EXP(0 {q_hit/180p} 160n 20p 160n 200p)
.tran 20p 180n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.icmp) v(xtop.xbias.sb) v(xtop.xbias.s) v(xtop.xbias.m) v(xtop.vbn) v(ibias) @ihit_s_icmp_up[current] @ihit_s_icmp_dn[current] @ihit_s_bias_sb_up[current] @ihit_s_bias_s_up[current] @ihit_s_bias_s_dn[current] @ihit_s_bias_m_up[current] @ihit_s_bias_sb_dn[current] @ihit_s_vbn_dn[current] @ihit_s_vbn_up[current] @ihit_s_ibias_dn[current]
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
let v_bias_sb = v(xtop.xbias.sb)
let v_bias_s = v(xtop.xbias.s)
let v_bias_m = v(xtop.xbias.m)
let v_vbn = v(xtop.vbn)
let v_ibias = v(ibias)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_icmp v_bias_sb v_bias_s v_bias_m v_vbn v_ibias

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_s_icmp_up[current] from=69n to=75n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_s_icmp_dn[current] from=74n to=80n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_s_bias_sb_up[current] from=79n to=85n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_s_bias_s_up[current] from=84n to=90n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_s_bias_s_dn[current] from=89n to=95n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_s_bias_m_up[current] from=94n to=100n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_s_bias_sb_dn[current] from=99n to=115n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
meas tran q_hit8 integ @ihit_s_vbn_dn[current] from=114n to=135n
let q_hit_pc = q_hit8*1e12
print q_hit_pc
meas tran q_hit9 integ @ihit_s_vbn_up[current] from=134n to=155n
let q_hit_pc = q_hit9*1e12
print q_hit_pc
meas tran q_hit10 integ @ihit_s_ibias_dn[current] from=159n to=165n
let q_hit_pc = q_hit10*1e12
print q_hit_pc
.endc
