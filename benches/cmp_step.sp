cmp_step: cmp_bias and three comparators on one VBN, trip point and steps
* ============================================================================
* cmp_step.sp  comparator block bench: trip point, steps, supply step
* ============================================================================
* The 21 : 16 preamp trips the comparator at V(INN) - V(INP) = +voff, not at 0. A DC sweep
* first finds that trip point for the corner and sample (vos_dc_mv), and every transient event
* is placed relative to it.

* input common mode below VCC (cmoff=0.4 gives the 0.68 V floor at 1.08 V)
.param cmoff=0.2
.param vcm={vdd-cmoff}
.param voff=25m
.param vstep=0.1
.param tr=100p
* The 30 mV pulse is pre-emphasised by tau so that the pin itself holds it for 2 ns.
* ov30_mvns prints the overdrive area that the pin got.
.param tau=1.1n
.param sl={50m/0.3n*tau}

* ---- supplies
* VCC steps by vstep after 460 ns. Comparator 1 returns through its own source VSS1, so
* icmp1_ua is its whole current with OUT low. VBS feeds the ICMP reference.
VDD VCC 0 dc {vdd} pwl(0 {vdd} 460n {vdd} 461n {vdd+vstep} 500n {vdd+vstep} 501n {vdd}
+ 540n {vdd} 541n {vdd-vstep} 580n {vdd-vstep} 581n {vdd})
VSS1 S1 0 0
VBS VB 0 {vdd}

* ---- ICMP sink, 4 npn13G2 units from a 4-unit diode at 20 uA, as in det_core
IREF VB NB 20u
XQD1 NB NB 0 0 npn13G2 Nx=1
XQD2 NB NB 0 0 npn13G2 Nx=1
XQD3 NB NB 0 0 npn13G2 Nx=1
XQD4 NB NB 0 0 npn13G2 Nx=1
XCNB NB 0 cap_cmim w=23.1u l=23.1u
XQC1 IC NB 0 0 npn13G2 Nx=1
XQC2 IC NB 0 0 npn13G2 Nx=1
XQC3 IC NB 0 0 npn13G2 Nx=1
XQC4 IC NB 0 0 npn13G2 Nx=1
VICMP ICMP IC 0

XBIAS VCC 0 ICMP VBN cmp_bias

* ---- input sources from VCC, INN = INP + events
VINP SP VCC {-cmoff}
VINN0 SN0 VCC {-cmoff}
VEV SN1 SN0 dc {voff} pwl(0 {voff+20m} 60n {voff+20m} {60n+tr} {voff-10m} 120n {voff-10m}
+ {120n+tr} {voff+20m} 180n {voff+20m} {180n+20p} {voff+20m-sl} {180.3n} {voff-30m-sl}
+ {180.3n+20p} {voff-30m} 182.3n {voff-30m} {182.3n+20p} {voff-30m+sl} 182.6n {voff+20m+sl}
+ {182.6n+20p} {voff+20m} 220n {voff+20m} 320n {voff-10m} 420n {voff+20m})
* 1 kohm and 1.1 pF, the detector's R_C and C_C
RP1 SP P1 1k
CP1 P1 0 1.1p
RN1 SN1 N1 1k
CN1 N1 0 1.1p
XC1 VCC S1 P1 N1 VBN O1 comparator

* comparators 2 and 3, 20 mV either side of the trip, as the real VBN load
VN2 SN2 VCC {-cmoff+voff+20m}
VN3 SN3 VCC {-cmoff+voff-20m}
RP2 SP P2 1k
CP2 P2 0 1.1p
RN2 SN2 N2 1k
CN2 N2 0 1.1p
XC2 VCC 0 P2 N2 VBN O2 comparator
RP3 SP P3 1k
CP3 P3 0 1.1p
RN3 SN3 N3 1k
CN3 N3 0 1.1p
XC3 VCC 0 P3 N3 VBN O3 comparator

* ---- loads, one sg13g2_nand2_1 input (other input high) and 20 fF of wire each
XL1 Y1 O1 VCC VCC 0 sg13g2_nand2_1
XL2 Y2 O2 VCC VCC 0 sg13g2_nand2_1
XL3 Y3 O3 VCC VCC 0 sg13g2_nand2_1
XW1 O1 0 cparasitic c=20f
XW2 O2 0 cparasitic c=20f
XW3 O3 0 cparasitic c=20f

.control
* ---- trip point at DC
* INN is swept down so that OUT starts low, where the operating point converges at the
* 0.68 V floor.
save v(vcc) v(o1)
dc vev 80m -20m -0.25m
let vd = v(vcc)[0]
meas dc vtrip when v(o1)=vd/2 rise=1
let vos_dc_mv = -vtrip*1e3
print vos_dc_mv
set trip = $&vtrip
alterparam voff = $trip
reset

* ---- events
* reset drops the save list, so it is given again
save v(vcc) v(o1) v(o2) v(o3) v(n1) v(p1) v(vbn) v(icmp) v(xc1.t) i(vdd) i(vss1) i(vicmp)
+ @n.xc1.xm7.nsg13_lv_nmos[ids] @n.xc1.xm6.nsg13_lv_nmos[ids] @n.xc1.xma7.nsg13_lv_nmos[ids]
tran 20p 640n
let vd = v(vcc)[0]
let ovd = v(p1) - v(n1)
let vtrip = $trip
* quiescent, O1 and O2 low, O3 high
meas tran iddq avg i(vdd) from=40n to=58n
meas tran ilo avg i(vss1) from=40n to=58n
meas tran icq avg i(vicmp) from=40n to=58n
meas tran vbnq avg v(vbn) from=40n to=58n
meas tran vicq avg v(icmp) from=40n to=58n
meas tran vtq avg v(xc1.t) from=40n to=58n
* tail, second-stage sink and preamp tail of comparator 1 (schematic device currents), OUT low
meas tran itq avg @n.xc1.xm7.nsg13_lv_nmos[ids] from=40n to=58n
meas tran isq avg @n.xc1.xm6.nsg13_lv_nmos[ids] from=40n to=58n
meas tran ipq avg @n.xc1.xma7.nsg13_lv_nmos[ids] from=40n to=58n
* 10 mV step, INN pin's midpoint to OUT at vdd/2
meas tran nlo avg v(n1) from=50n to=58n
meas tran nhi avg v(n1) from=110n to=118n
let nmid = (nlo + nhi)/2
meas tran tin when v(n1)=nmid fall=1 from=59n
meas tran tout when v(o1)=vd/2 rise=1 from=59n
* 30 mV pulse, overdrive from the trip point
meas tran o1pk max v(o1) from=179n to=200n
meas tran o1pre max v(o1) from=150n to=179n
let ovp = (ovd + vtrip)*((ovd + vtrip) gt 0)
meas tran ov30 integ ovp from=179n to=200n
* trip point from the slow ramps
* The mean of the falling and rising crossings cancels the comparator's delay.
meas tran tup when v(o1)=vd/2 rise=1 from=220n to=440n
meas tran tdn when v(o1)=vd/2 fall=1 from=320n to=440n
meas tran vup find ovd at=tup
meas tran vdn find ovd at=tdn
* polarity of all three outputs
meas tran o2q avg v(o2) from=40n to=58n
meas tran o3q avg v(o3) from=40n to=58n
* supply steps, outputs as shares of VCC
let o12r = (v(o1) + v(o2) + abs(v(o1) - v(o2)))/2/v(vcc)
let o3r = v(o3)/v(vcc)
meas tran suplo max o12r from=455n to=640n
meas tran suphi min o3r from=455n to=640n

let idd_ua = -iddq*1e6
let icmp1_ua = ilo*1e6
let itail_ua = itq*1e6
let isecond_ua = isq*1e6
let ipre_ua = ipq*1e6
let icmp_ua = icq*1e6
let vbn_v = vbnq
let vicmp_v = vicq
let vtail_v = vtq
print idd_ua icmp1_ua itail_ua isecond_ua ipre_ua icmp_ua vbn_v vicmp_v vtail_v
let t10_ns = (tout - tin)*1e9
print t10_ns
let full30_frac = o1pk/vd
let ov30_mvns = ov30*1e12
let low_before_frac = o1pre/vd
print full30_frac ov30_mvns low_before_frac
let o2_low_frac = o2q/vd
let o3_high_frac = o3q/vd
print o2_low_frac o3_high_frac
let vos_mv = (vup + vdn)/2*1e3
let vsplit_mv = (vup - vdn)*1e3
print vos_mv vsplit_mv
let sup_low_frac = suplo
let sup_high_frac = suphi
print sup_low_frac sup_high_frac
.endc
.end
