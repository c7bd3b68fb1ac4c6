power_on: VCC and IBIAS ramped under the tone, CLR after the wake-up time, then a 30 mV LNA strike
* ============================================================================
* power_on.sp  power-up under the tone
* ============================================================================
* VCC and IBIAS rise from 0 over 1 us with the tone present. CLR at 1.1 us arms EVENT after the
* stated 100 ns wake-up time, so no vote may follow it before the live strike at 1.14 us.
.include lerset_front.inc
.param power_ramp=1 t_ramp=1u t_clr=1.1u
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=1.14u
.tran 20p 1.17u 0 20p
.include lerset_probes.inc
