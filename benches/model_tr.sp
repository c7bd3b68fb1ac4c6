model_tr: the 30 mV strike opposing the -35 dBm tone on base_coil and det_core
* ============================================================================
* model_tr.sp  strike on the transistors, reference for the path model
* ============================================================================
* Run by tools/model_bench.py in the run folder, after model_env.inc (models and cells). The
* strike comes at 30 ns, once the base bias has settled (R_B*(C_S + C_base) ~4 ns).
.include model_env.inc
.include benches/model_block.inc
.param a_strike=30m t_strike=30n p_dbm=-35 phi=3.14159265358979 ac_mag=0
.save v(vref) v(out1) v(out2) v(out3)

.control
set wr_singlescale
set wr_vecnames

* ---- no RF
op
let dv1 = v(vref) - v(out1)
let dv2 = v(vref) - v(out2)
let dv3 = v(vref) - v(out3)
print dv1 dv2 dv3 > tr_rest.txt

* ---- strike
tran 5p 60n 0 5p
let dv1 = v(vref) - v(out1)
let dv2 = v(vref) - v(out2)
let dv3 = v(vref) - v(out3)
wrdata tr_strike.dat dv1 dv2 dv3
.endc
.end
