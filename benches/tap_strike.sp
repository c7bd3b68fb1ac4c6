tap_strike: one tap held from the start, 30 mV LNA strike opposing the -35 dBm tone
* ============================================================================
* tap_strike.sp  30 mV strike opposing the tone at one tap
* ============================================================================
* The strike bench at a tap of the rows' choosing (at = {tap}).
.include lerset_front.inc
.param tap=2
.param a_strike=30m t_strike=60n
.tran 20p 100n 0 20p
.include lerset_probes.inc
