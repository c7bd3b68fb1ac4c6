strike20: 20 mV LNA strike opposing the -35 dBm tone; voted flag delay (stretch row flag_delay_20mv)
* Whole circuit as transistors. The tone runs from t = 0 (after the operating point), CLR arms
* EVENT at 4-6 ns, the strike starts at 60 ns at a zero crossing of its carrier, with the tone
* at phi = pi (the front end's default).
.include lerset_front.inc
.param a_strike=20m t_strike=60n
.tran 20p 120n 0 20p
.include lerset_probes.inc
