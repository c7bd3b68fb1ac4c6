det_ref: 0.3 pC from the reference path's collectors, then a 30 mV LNA strike
* ============================================================================
* det_ref.sp  strike on the reference path
* ============================================================================
* VREF, the string and VTAP fall together, so no raw flag may rise.
.include lerset_front.inc
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=80n t_hit=40n q_hit=0.3p
IHIT xtop.sbot 0 EXP(0 {q_hit/180p} {t_hit} 20p {t_hit} 200p)
.tran 20p 120n 0 20p
.include lerset_probes.inc
.include lerset_hit.inc
