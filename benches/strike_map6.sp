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
.param a_strike=30m t_strike=185n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* xtop.vbn                     up        all   shared               7 ns
* xtop.xbias.sb                up        all   shared               20 ns
* xtop.xbias.sb                dn        all   shared               20 ns
* xtop.xbias.s                 up        all   shared               20 ns
* xtop.xbias.s                 dn        all   shared               20 ns
* xtop.xbias.m                 up        all   shared               20 ns
* ibias                        dn        all   shared               8 ns
IHIT_S_VBN_UP 0 xtop.vbn EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_S_BIAS_SB_UP 0 xtop.xbias.sb EXP(0 {q_hit/180p} 77n 20p 77n 200p)
IHIT_S_BIAS_SB_DN xtop.xbias.sb 0 EXP(0 {q_hit/180p} 97n 20p 97n 200p)
IHIT_S_BIAS_S_UP 0 xtop.xbias.s EXP(0 {q_hit/180p} 117n 20p 117n 200p)
IHIT_S_BIAS_S_DN xtop.xbias.s 0 EXP(0 {q_hit/180p} 137n 20p 137n 200p)
IHIT_S_BIAS_M_UP 0 xtop.xbias.m EXP(0 {q_hit/180p} 157n 20p 157n 200p)
IHIT_S_IBIAS_DN ibias 0 EXP(0 {q_hit/180p} 177n 20p 177n 200p)
.tran 20p 200n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.vbn) v(xtop.xbias.sb) v(xtop.xbias.s) v(xtop.xbias.m) v(ibias) @ihit_s_vbn_up[current] @ihit_s_bias_sb_up[current] @ihit_s_bias_sb_dn[current] @ihit_s_bias_s_up[current] @ihit_s_bias_s_dn[current] @ihit_s_bias_m_up[current] @ihit_s_ibias_dn[current]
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
let v_bias_sb = v(xtop.xbias.sb)
let v_bias_s = v(xtop.xbias.s)
let v_bias_m = v(xtop.xbias.m)
let v_ibias = v(ibias)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_vbn v_bias_sb v_bias_s v_bias_m v_ibias

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_s_vbn_up[current] from=69n to=77n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_s_bias_sb_up[current] from=76n to=97n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_s_bias_sb_dn[current] from=96n to=117n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
meas tran q_hit4 integ @ihit_s_bias_s_up[current] from=116n to=137n
let q_hit_pc = q_hit4*1e12
print q_hit_pc
meas tran q_hit5 integ @ihit_s_bias_s_dn[current] from=136n to=157n
let q_hit_pc = q_hit5*1e12
print q_hit_pc
meas tran q_hit6 integ @ihit_s_bias_m_up[current] from=156n to=177n
let q_hit_pc = q_hit6*1e12
print q_hit_pc
meas tran q_hit7 integ @ihit_s_ibias_dn[current] from=176n to=185n
let q_hit_pc = q_hit7*1e12
print q_hit_pc
.endc
