cw: CW differential output V_REF - V_OUTk at -35 dBm, settled
* ============================================================================
* cw.sp  CW response of the three paths
* ============================================================================
* Outputs settle in a few tau_C and the base bias in ~3 ns, so the mean over whole carrier
* periods from 40 ns to 60 ns is the settled response.
.include lerset_front.inc
.param a_strike=0 t_strike=1
.save v(xtop.vref) v(xtop.out1) v(xtop.out2) v(xtop.out3) v(xtop.xdet.b1)
.tran 20p 60n 0 20p
.control
run
let vref = v(xtop.vref)
let out1 = v(xtop.out1)
let out2 = v(xtop.out2)
let out3 = v(xtop.out3)
let b1 = v(xtop.xdet.b1)
set wr_singlescale
set wr_vecnames
wrdata wave.dat vref out1 out2 out3 b1
.endc
