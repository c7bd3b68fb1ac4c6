quiet: 500 ns of the -35 dBm tone with no strike, then a 30 mV LNA strike
* ============================================================================
* quiet.sp  quiet tone, no strike, for 520 ns
* ============================================================================
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=530n
.tran 20p 560n 0 20p
.include lerset_probes.inc
