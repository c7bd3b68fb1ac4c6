offset: zero-power V_REF - V_OUTk and the threshold V_REF - V_TAP
* ============================================================================
* offset.sp  path offsets and threshold, no RF
* ============================================================================
.include lerset_front.inc
.param a_strike=0 t_strike=1 p_dbm=-300
* sparse: under KLU one of the 40 mismatch samples found no operating point
.option sparse
.control
op
let p1_mv = (v(xtop.vref) - v(xtop.out1))*1e3
let p2_mv = (v(xtop.vref) - v(xtop.out2))*1e3
let p3_mv = (v(xtop.vref) - v(xtop.out3))*1e3
let thr_mv = (v(xtop.vref) - v(xtop.vtap1))*1e3
let vout1_v = v(xtop.out1)
print p1_mv p2_mv p3_mv thr_mv vout1_v
.endc
