icmp_strike: 0.3 pC drawn from the comparator-bias HBTs' collectors (ICMP), then a 30 mV LNA strike (project row icmp_strike)
* Whole circuit on the -35 dBm tone. At 40 ns a double-exponential current (0.3 pC, 20 ps rise,
* 200 ps fall) is drawn from the comparator-bias HBTs' collectors (ICMP): the bias of all three comparators is hit at once, so no raw flag may rise. At 80 ns a 30 mV LNA strike shows
* that the circuit is alive (late_flag_frac, Design review DR-10).
.include lerset_front.inc
* The liveness strike may meet the tone in phase: it only shows the circuit alive.
.param phi=0
.param a_strike=30m t_strike=80n t_hit=40n q_hit=0.3p
IHIT xtop.icmp 0 EXP(0 {q_hit/180p} {t_hit} 20p {t_hit} 200p)
.tran 20p 120n 0 20p
.include lerset_probes.inc
.include lerset_hit.inc
