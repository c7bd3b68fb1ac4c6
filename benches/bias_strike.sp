bias_strike: 0.3 pC from the bias mirror QB, then a 30 mV LNA strike
* ============================================================================
* bias_strike.sp  strike on the bias mirror under the tone
* ============================================================================
* A hit on QB's collectors moves every base alike, so no raw flag may rise.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=80n t_hit=40n q_hit=0.3p
IHIT IBIAS 0 EXP(0 {q_hit/180p} {t_hit} 20p {t_hit} 200p)
.tran 20p 120n 0 20p
.include lerset_probes.inc
.include lerset_hit.inc
