strike20: 20 mV LNA strike opposing the -35 dBm tone, flag delay
* ============================================================================
* strike20.sp  20 mV strike opposing the tone
* ============================================================================
.include lerset_front.inc
.param a_strike=20m t_strike=60n
.tran 20p 120n 0 20p
.include lerset_probes.inc
