s11: input reflection at 2.2 GHz (row s11)
* Whole circuit at its operating point (no tone); VAC drives the port through the 50 ohm source
* resistance. z_in = v(RF_IN) / (current into RF_IN), S11 = (z_in - 50) / (z_in + 50).
.include lerset_front.inc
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
