strike_map_mc3: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map_mc3.sp  hits that move every path, deck 3 of 4
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist
* changes. Each hit's window is its measured recovery (the table in the tool).
* Run with 10 mismatch samples at fast_cold: the hits that move every path.
* None may raise the vote.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=105n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* xtop.icmp                    up        all   shared               5 ns
* xtop.vbn                     up        all   shared               25 ns
* xtop.sbot                    dn        all   shared               5 ns
IHIT_S_ICMP_UP 0 xtop.icmp EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_S_VBN_UP 0 xtop.vbn EXP(0 {q_hit/180p} 75n 20p 75n 200p)
IHIT_S_SBOT_DN xtop.sbot 0 EXP(0 {q_hit/180p} 100n 20p 100n 200p)
.tran 20p 120n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.icmp) v(xtop.vbn) v(xtop.sbot) @ihit_s_icmp_up[current] @ihit_s_vbn_up[current] @ihit_s_sbot_dn[current]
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
let v_sbot = v(xtop.sbot)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_icmp v_vbn v_sbot

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_s_icmp_up[current] from=69n to=75n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_s_vbn_up[current] from=74n to=95n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
meas tran q_hit3 integ @ihit_s_sbot_dn[current] from=99n to=105n
let q_hit_pc = q_hit3*1e12
print q_hit_pc
.endc
