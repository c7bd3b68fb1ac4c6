s11: input reflection at 2.2 GHz
* ============================================================================
* s11.sp  input reflection at the operating point
* ============================================================================
.include lerset_front.inc
* no tone, VAC behind the 50 ohm source
.param a_strike=0 t_strike=1 p_dbm=-300 ac_mag=2
.ac lin 1 2.2g 2.2g
.control
run
let vin = v(rf_in)
let iin = -i(vac)
set wr_singlescale
set wr_vecnames
wrdata wave.dat vin iin
.endc
