idd: supply current, idle on the -35 dBm tone
* ============================================================================
* idd.sp  idle supply current from a transient
* ============================================================================
* A failed operating point would leave the circuit unsettled, so the current is averaged over
* 20-40 ns of a transient rather than read from .op. IBIAS is drawn from the same supply.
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
