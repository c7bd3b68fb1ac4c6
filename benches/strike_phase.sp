strike_phase: 30 mV LNA strike at one phase of the -35 dBm tone
* ============================================================================
* strike_phase.sp  strike at one phase of the tone, swept by the rows
* ============================================================================
* The rows set phi (at = {phi}). The run stops 30 ns after the strike, because a flag later
* than 20 ns fails its row anyway and VTAP's dip is over well before.
.include lerset_front.inc
.param a_strike=30m t_strike=60n
.tran 20p 90n 0 20p
.include lerset_probes.inc
