quiet_cold: 500 ns of the -35 dBm tone with no strike, every trip level on one ramp, then a 30 mV LNA strike
* ============================================================================
* quiet_cold.sp  quiet tone under mismatch at the cold corners
* ============================================================================
* The mismatch rows at fast_cold and slow_cold: 20 runs, so the deck stops once its rows are
* read. Sparse, as in quiet.sp, because KLU lost an operating point in one cold sample.
.include lerset_front.inc
.option sparse
.param phi=0
.param a_strike=30m t_strike=560n

* ---- trip-level ramps
* Every output at once, pulled ~50 mV down through R_C and back at ~3 mV/ns. The vote they raise
* after the quiet window is not judged; the live strike follows once the flags are low again.
IRMP1 xtop.out1 0 PWL(0 0 510n 0 526n 48u 542n 0)
IRMP2 xtop.out2 0 PWL(0 0 510n 0 526n 48u 542n 0)
IRMP3 xtop.out3 0 PWL(0 0 510n 0 526n 48u 542n 0)

.tran 20p 590n 0 20p
.include lerset_probes.inc
