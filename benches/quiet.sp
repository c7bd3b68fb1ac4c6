quiet: 500 ns of the -35 dBm tone with no strike, then a 30 mV LNA strike (rows quiet, quiet_mc)
* Whole circuit. The voted flag must stay low from 10 ns to 530 ns (520 ns of tone after CLR); the
* strike at 530 ns must then raise it (late_flag_frac, Design review DR-10). margin_mv is the
* least distance of any comparator's inputs from tripping over the quiet window, ripple_mv the
* largest peak-to-peak of OUT_k - VTAP over its last 20 ns.
.include lerset_front.inc
* The liveness strike may meet the tone in phase: it only shows the circuit alive.
.param phi=0
.param a_strike=30m t_strike=530n
.tran 20p 560n 0 20p
.include lerset_probes.inc
