noise: integrated noise at comparator 1's inputs, V(OUT1) - V(VTAP), from .noise (an estimate)
* Whole circuit at its operating point, no tone. ngspice has no periodic noise analysis, so the
* noise under the tone is not simulated: this small-signal .noise at the quiescent point is an
* estimate. Integrated from 1 kHz to 10 GHz.
.include lerset_front.inc
.param a_strike=0 t_strike=1 p_dbm=-300 ac_mag=2
.control
noise v(xtop.vtap, xtop.out1) vac dec 10 1k 10g
setplot noise2
let noise_mv = onoise_total*1e3
print noise_mv
.endc
