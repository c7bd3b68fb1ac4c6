tap_quiet: one tap held from the start, 160 ns of the -35 dBm tone, trip levels on a ramp, then a 30 mV LNA strike
* ============================================================================
* tap_quiet.sp  quiet margin at one tap
* ============================================================================
* The quiet bench at a tap of the rows' choosing (at = {tap}), with a shorter quiet window: the
* tone is steady, so the margin is flat once the first ~10 ns have passed.
.include lerset_front.inc
.param tap=2
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=300n

* ---- trip-level ramps, one path at a time, as in the quiet bench
IRMP1 xtop.out1 0 PWL(0 0 170n 0 186n 48u 202n 0)
IRMP2 xtop.out2 0 PWL(0 0 210n 0 226n 48u 242n 0)
IRMP3 xtop.out3 0 PWL(0 0 250n 0 266n 48u 282n 0)

.tran 20p 330n 0 20p
.include lerset_probes.inc
