tap_step: TH1:0 stepped through every tap under the -35 dBm tone, each tap ended by a 30 mV LNA strike
* ============================================================================
* tap_step.sp  tap select stepped under the tone
* ============================================================================
* Each tap is held t_tap after its change and then struck; the strike settles over t_gap before
* the next change. A tap settles with R_I*C_T ~150 ns, so after 100 ns VTAP is still ~0.8 mV
* from a one-step change. This bench judges the changes themselves; tap_quiet and tap_strike
* judge each tap held from the start.
.include lerset_front.inc
* in phase with the tone, since the strikes only show the circuit alive at each tap
.param phi=0
.param tap_steps=1 t_tap=100n t_gap=40n
.param a_strike=30m t_strike=120n
.tran 20p 580n 0 20p
.include lerset_probes.inc
