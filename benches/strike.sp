strike: 30 mV LNA strike opposing the -35 dBm tone; voted flag delay and raw flags (rows main_tt, flag_delay, flag_delay_mc, strike_raw*)
* Whole circuit as transistors. The tone runs from t = 0 (after the operating point), CLR arms
* EVENT at 4-6 ns, the strike starts at 60 ns at a zero crossing of its carrier, with the tone
* at phi = pi (the front end's default), the phase of least response.
.include lerset_front.inc
.param a_strike=30m t_strike=60n
.tran 20p 120n 0 20p
.include lerset_probes.inc
