s11_sweep: input reflection from 1.5 GHz to 3 GHz (datasheet curve)
* ============================================================================
* s11_sweep.sp  input reflection over the band, for the datasheet
* ============================================================================
* The s11 deck over a 25 MHz grid: the same port, drive and wave.dat columns.
.include lerset_front.inc
.param a_strike=0 t_strike=1 p_dbm=-300 ac_mag=2
.ac lin 61 1.5g 3g
.control
run
let vin = v(rf_in)
let iin = -i(vac)
set wr_singlescale
set wr_vecnames
wrdata wave.dat vin iin
.endc
