idd: supply current, idle on the -35 dBm tone, from a transient (row idd)
* Whole circuit, IBIAS counted (the bench current is drawn from the same supply). A failed
* operating point would show here as a current that is not settled, so the current is averaged
* from 20 ns to 40 ns of a transient, not read from .op.
.include lerset_front.inc
.param a_strike=0 t_strike=1
.save i(vsup)
.tran 20p 40n 0 20p
.control
run
let isup = i(vsup)
set wr_singlescale
set wr_vecnames
wrdata wave.dat isup
.endc
