model_va: the 30 mV strike opposing the -35 dBm tone on the path model, one instance a path
* ============================================================================
* model_va.sp  strike on det_path.va, parameters from model_params
* ============================================================================
* Run in the run folder by tools/model_bench.py and tools/responsivity.py, which write
* model_env.inc and model_par.inc. model_par.inc comes after the defaults, so that a sweep can
* set p_dbm, a_strike and phi there.
.include model_env.inc
.param f0=2.2e9 tau_s=2n t_on=1n
.param a_strike=30m t_strike=30n p_dbm=-35 phi=3.14159265358979
.include model_par.inc
.param a_cw={sqrt(2*50*1e-3*pwr(10, p_dbm/10))}

* ---- RF source into a matched port
* The source and its timing are those of model_tr. The port is terminated in 50 ohm, so its
* voltage is the matched amplitude that g refers to.
BEMF EMF 0 V={2*a_cw*(1-exp(-time/t_on))*cos(2*pi*f0*(time-t_strike)+phi) + (time >= t_strike ? 2*a_strike*exp(-(time-t_strike)/tau_s)*cos(2*pi*f0*(time-t_strike)) : 0)}
RS EMF PORT 50
RT PORT 0 50

* ---- one model instance a path
N1 PORT DV1 path1
N2 PORT DV2 path2
N3 PORT DV3 path3

.control
pre_osdi det_path.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- no RF
op
let dv1 = v(dv1)
let dv2 = v(dv2)
let dv3 = v(dv3)
print dv1 dv2 dv3 > va_rest.txt

* ---- strike
tran 5p 60n 0 5p
let dv1 = v(dv1)
let dv2 = v(dv2)
let dv3 = v(dv3)
wrdata va_strike.dat dv1 dv2 dv3
.endc
.end
