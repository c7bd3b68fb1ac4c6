power_on: VCC and IBIAS ramped under the tone, CLR after the wake-up time, then a 30 mV LNA strike
* ============================================================================
* power_on.sp  power-up under the tone
* ============================================================================
* VCC and IBIAS rise from 0 over 1 us with the tone present. CLR at 1.5 us arms EVENT after the
* stated 500 ns wake-up time, so no vote may follow it before the live strike at 1.54 us. The
* comparators rest high until their bias starts, which at slow_cold waits for VCC to pass ~1 V.
.include lerset_front.inc
.param power_ramp=1 t_ramp=1u t_clr=1.5u
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=1.54u
.tran 20p 1.57u 0 20p
.include lerset_probes.inc
