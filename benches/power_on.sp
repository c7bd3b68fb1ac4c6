power_on: VCC ramped in 50 ns under the tone, IBIAS from a PMOS mirror, CLR at the stated wake-up, then a 30 mV LNA strike
* ============================================================================
* power_on.sp  power-up under the tone
* ============================================================================
* VCC rises from 0 in 50 ns with the tone present, and IBIAS comes from a PMOS mirror on VCC
* (the front end). VCC is valid from 47.5 ns (0.95 of vdd), and CLR at 2350 ns arms EVENT
* 2302.5 ns later, after the stated 2.3 us wake-up time. No vote may follow it before the live
* strike at 2390 ns. The base feed's star and the taps' R_I*C_T set the wake-up.
.include lerset_front.inc
.param power_ramp=1 t_ramp=50n t_clr=2350n
* in phase with the tone, since the late strike only shows the circuit alive
.param phi=0
.param a_strike=30m t_strike=2390n
.tran 20p 2420n 0 20p

.save v(flag) v(raw1) v(raw2) v(raw3) v(event) v(vcc) v(xtop.vbn) i(vibm) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3)
.control
run
let flag = v(flag)
let raw1 = v(raw1)
let raw2 = v(raw2)
let raw3 = v(raw3)
let event = v(event)
let vcc = v(vcc)
let vbn = v(xtop.vbn)
let iibias = i(vibm)
let vtap1 = v(xtop.vtap1)
let vtap2 = v(xtop.vtap2)
let vtap3 = v(xtop.vtap3)
let out1 = v(xtop.out1)
let out2 = v(xtop.out2)
let out3 = v(xtop.out3)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 event vcc vbn iibias vtap1 vtap2 vtap3 out1 out2 out3
.endc
