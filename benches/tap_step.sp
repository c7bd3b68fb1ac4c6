tap_step: TH1:0 stepped through every tap under the -35 dBm tone, then a 30 mV LNA strike
* ============================================================================
* tap_step.sp  tap select stepped under the tone
* ============================================================================
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=430n
.param tap_steps=1
.tran 20p 460n 0 20p
.include lerset_probes.inc
