strike: 30 mV LNA strike opposing the -35 dBm tone, flag delay and raw flags
* ============================================================================
* strike.sp  30 mV strike opposing the tone
* ============================================================================
.include lerset_front.inc
* sparse: under KLU one of the 10 mismatch samples at fast_hot found no operating point.
* Sparse gives the same figures for 4 % more CPU.
.option sparse
.param a_strike=30m t_strike=60n
.tran 20p 120n 0 20p
.include lerset_probes.inc
