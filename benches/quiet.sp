quiet: 520 ns of the -35 dBm tone with no strike, trip levels on a ramp, then a 30 mV LNA strike
* ============================================================================
* quiet.sp  quiet tone, comparator trip levels, live strike
* ============================================================================
.include lerset_front.inc
* sparse: under KLU one of the 10 mismatch samples at slow_cold found no operating point.
* Sparse gives the same figures for 11 % more CPU.
.option sparse
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=660n

* ---- trip-level ramps
* After the quiet window each output in turn is pulled ~50 mV down through R_C and back at
* ~3 mV/ns, so that its comparator trips once under the tone. The level of OUT_k - VTAP_k where
* it trips is that comparator's own trip point, mismatch and ripple included. One path at a
* time, so the ramps raise no vote ahead of the live strike.
IRMP1 xtop.out1 0 PWL(0 0 530n 0 546n 48u 562n 0)
IRMP2 xtop.out2 0 PWL(0 0 570n 0 586n 48u 602n 0)
IRMP3 xtop.out3 0 PWL(0 0 610n 0 626n 48u 642n 0)

.tran 20p 690n 0 20p
.include lerset_probes.inc
