noise: integrated noise at comparator 1's inputs from .noise
* ============================================================================
* noise.sp  noise estimate at the comparator pins
* ============================================================================
* ngspice has no periodic noise analysis, so the noise under the tone is not simulated. This
* .noise at the quiescent point, 1 kHz to 10 GHz, is an estimate.
.include lerset_front.inc
.param a_strike=0 t_strike=1 p_dbm=-300 ac_mag=2
* the sign-off options ask for KLU, which ngspice's .noise refuses
.option sparse
.control
noise v(xtop.vtap1, xtop.out1) vac dec 10 1k 10g
setplot noise2
let noise_mv = onoise_total*1e3
print noise_mv
.endc
