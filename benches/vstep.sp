vstep: VCC stepped by +-0.1 V in 1 ns under the -35 dBm tone, then a 30 mV LNA strike
* ============================================================================
* vstep.sp  supply stepped by +-0.1 V under the tone
* ============================================================================
.include lerset_front.inc
.param supply_steps=1
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=120n
.tran 20p 150n 0 20p

* the front end's probes and VCC
.save v(flag) v(raw1) v(raw2) v(raw3) v(vcc) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3)
.control
run
let flag = v(flag)
let raw1 = v(raw1)
let raw2 = v(raw2)
let raw3 = v(raw3)
let vcc = v(vcc)
let vtap1 = v(xtop.vtap1)
let vtap2 = v(xtop.vtap2)
let vtap3 = v(xtop.vtap3)
let out1 = v(xtop.out1)
let out2 = v(xtop.out2)
let out3 = v(xtop.out3)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vcc vtap1 vtap2 vtap3 out1 out2 out3
.endc
