strike_phase: 30 mV LNA strike at one phase of the -35 dBm tone
* ============================================================================
* strike_phase.sp  strike at one phase of the tone, swept by the rows
* ============================================================================
* The strike bench with the tone's phase phi at the strike set by the rows (at = {phi}, eight
* phases k*pi/4). The run stops 30 ns after the strike: past 20 ns a flag fails its row anyway,
* and VTAP's dip is over well before.
.include lerset_front.inc
.param a_strike=30m t_strike=60n
.tran 20p 90n 0 20p
.include lerset_probes.inc
