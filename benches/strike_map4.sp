strike_map4: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike
* ============================================================================
* strike_map4.sp  strike map, deck 4 of 6
* ============================================================================
* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist
* changes. Each hit's window is its measured recovery (the table in the tool).
* A shared net may raise no vote and no raw flag; a net of one path may raise that
* path's raw flag only.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=260n q_hit=0.3p

* ---- hits, each in a window that its recovery needs
* net                          polarity  path  kind                 window
* ibias                        up        all   shared               181 ns
* xtop.sbot>xtop.xdet.br       bc        all   shared               9 ns
IHIT_S_IBIAS_UP 0 ibias EXP(0 {q_hit/180p} 70n 20p 70n 200p)
IHIT_S_SBOT_DET_BR_BC xtop.sbot xtop.xdet.br EXP(0 {q_hit/180p} 251n 20p 251n 200p)
.tran 20p 275n 0 20p

* ---- measured nodes, into wave.dat
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(ibias) v(xtop.sbot) v(xtop.xdet.br) @ihit_s_ibias_up[current] @ihit_s_sbot_det_br_bc[current]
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
let v_sbot = v(xtop.sbot)
let v_det_br = v(xtop.xdet.br)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3 v_ibias v_sbot v_det_br

* ---- charge of each hit, 0.3 pC
meas tran q_hit1 integ @ihit_s_ibias_up[current] from=69n to=90n
let q_hit_pc = q_hit1*1e12
print q_hit_pc
meas tran q_hit2 integ @ihit_s_sbot_det_br_bc[current] from=250n to=260n
let q_hit_pc = q_hit2*1e12
print q_hit_pc
.endc
