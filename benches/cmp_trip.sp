cmp_trip: one comparator at VCC - 0.2 V, trip point swept from tied inputs
* ============================================================================
* cmp_trip.sp  trip point of one comparator from tied inputs
* ============================================================================

* ---- supply and VBN, a stand-in for cmp_bias's NMOS diode at 20 uA
VDD VCC 0 {vdd}
IB  VCC VBN 20u
XMB VBN VBN 0 0 sg13_lv_nmos w=8u l=1u ng=4 ad=1.92e-12 as=2.32e-12 pd=1.92e-6 ps=6.32e-6

* ---- inputs at VCC - 0.2 V, V(INP) - V(INN) set by VE
VCM INN VCC -0.2
VE  INP INN 0
XC1 VCC 0 INP INN VBN OUT comparator

.control
* ---- trip point, swept from 0 towards the side that moves OUT across vdd/2
* With OUT low at tied inputs the sweep rises to +30 mV, with OUT high it falls to -20 mV,
* so a sample that trips on the wrong side gives its negative trip point.
save v(vcc) v(out)
op
let vd = v(vcc)
let tied_frac = v(out)/vd
if tied_frac < 0.5
  dc ve 0 30m 0.05m
  let vd = v(vcc)[0]
  meas dc vt when v(out)=vd/2 rise=1
else
  dc ve 0 -20m -0.05m
  let vd = v(vcc)[0]
  meas dc vt when v(out)=vd/2 fall=1
end
let trip_mv = vt*1e3
print trip_mv
.endc
.end
