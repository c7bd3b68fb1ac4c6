cmp_step: cmp_bias and three comparators on one VBN, trip point, steps, pulse, bias hits
* ============================================================================
* cmp_step.sp  comparator block bench: trip point, steps, pulse, bias hits
* ============================================================================
* A DC sweep first finds each comparator's trip point V(INP) - V(INN) for the corner and
* sample (vos_dc_mv for comparator 1), and every transient event is placed relative to it.

* input common mode below VCC (cmoff=0.4 gives the 0.68 V floor at 1.08 V)
.param cmoff=0.2
.param vstep=0.1
.param tr=100p
.param t1=5m t2=5m t3=5m vbn0=0.4
* The 1 ns pulse is pre-emphasised by tau = 1 kohm * (C_C + C_in) so that the pin itself holds
* 15 mV over the trip point for ~1 ns. ov15_mvns prints the overdrive area that the pin got.
.param tau=0.6n
.param sl={30m/0.28n*tau}
.param qhit=0.3p

* ---- supplies
* VCC steps by vstep after 460 ns. Comparator 1 returns through its own source VSS1, so
* icmp1_ua is its whole current with OUT low. cmp_bias draws through VSB.
VDD VCC 0 dc {vdd} pwl(0 {vdd} 460n {vdd} 461n {vdd+vstep} 500n {vdd+vstep} 501n {vdd}
+ 540n {vdd} 541n {vdd-vstep} 580n {vdd-vstep} 581n {vdd})
VSS1 S1 0 0
VSB VCC VCCB 0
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

XBIAS VCCB 0 ICMP VBN cmp_bias

* ---- input sources from VCC, V(INP) - V(INN) set by VEV, VE2, VE3
* Comparator 1: 15 mV safe rest, 10 mV step over the trip at 60 ns, back at 120 ns, 1 ns
* pulse 15 mV over at 180 ns, slow ramps through the trip from 220 ns, rest for the supply
* steps, 5 mV safe from 640 ns for the bias hits, tied from 1500 ns for the bias faults.
VINP SP VCC {-cmoff}
VEV SP SN1 dc -20m pwl(0 {t1-15m} 60n {t1-15m} {60n+tr} {t1+10m} 120n {t1+10m}
+ {120n+tr} {t1-15m} 180n {t1-15m} 180.02n {t1-15m+sl} 180.3n {t1+15m+sl} 180.32n {t1+15m}
+ 181.3n {t1+15m} 181.32n {t1+15m-sl} 181.6n {t1-15m-sl} 181.62n {t1-15m} 220n {t1-15m}
+ 320n {t1+10m} 420n {t1-15m} 640n {t1-15m} 641n {t1-5m} 1500n {t1-5m} 1501n 0)
* 1 kohm and 0.4 pF, the detector's R_C and C_C
RP1 SP P1 1k
CP1 P1 0 0.4p
RN1 SN1 N1 1k
CN1 N1 0 0.4p
XC1 VCC S1 P1 N1 VBN O1 comparator

* comparators 2 and 3, 20 mV either side of the trip as the real VBN load, then 5 mV safe
VE2 SP SN2 dc -20m pwl(0 {t2-20m} 640n {t2-20m} 641n {t2-5m} 1500n {t2-5m} 1501n 0)
VE3 SP SN3 dc -20m pwl(0 {t3+20m} 640n {t3+20m} 641n {t3-5m} 1500n {t3-5m} 1501n 0)
RP2 SP P2 1k
CP2 P2 0 0.4p
RN2 SN2 N2 1k
CN2 N2 0 0.4p
XC2 VCC 0 P2 N2 VBN O2 comparator
RP3 SP P3 1k
CP3 P3 0 0.4p
RN3 SN3 N3 1k
CN3 N3 0 0.4p
XC3 VCC 0 P3 N3 VBN O3 comparator

* ---- bias hits, 0.3 pC each: VBN pushed up and pulled down, ICMP pushed up and pulled down
IH1 0 VBN EXP(0 {qhit/180p} 700n 20p 700n 200p)
IH2 VBN 0 EXP(0 {qhit/180p} 900n 20p 900n 200p)
IH3 0 ICMP EXP(0 {qhit/180p} 1100n 20p 1100n 200p)
IH4 ICMP 0 EXP(0 {qhit/180p} 1300n 20p 1300n 200p)

* ---- bias faults with tied inputs: VBN forced to 0 at 1520 ns, to 1.3 x its value at 1580 ns
VFC FC 0 pwl(0 0 1519n 0 1520n 1 1620n 1 1621n 0)
VFV FV 0 pwl(0 0 1570n 0 1580n {1.3*vbn0})
SF VBN FV FC 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=10 roff=1e12

* ---- loads, one sg13g2_nand2_1 input (other input high) and 20 fF of wire each
XL1 Y1 O1 VCC VCC 0 sg13g2_nand2_1
XL2 Y2 O2 VCC VCC 0 sg13g2_nand2_1
XL3 Y3 O3 VCC VCC 0 sg13g2_nand2_1
XW1 O1 0 cparasitic c=20f
XW2 O2 0 cparasitic c=20f
XW3 O3 0 cparasitic c=20f

.control
* ---- trip points at DC
* Each comparator is swept up from 20 mV on the safe side, so OUT starts low.
save v(vcc) v(o1) v(o2) v(o3) v(vbn)
dc vev -20m 30m 0.1m
let vd = v(vcc)[0]
let vbnx = v(vbn)[0]
meas dc vt1 when v(o1)=vd/2 rise=1
set trip = $&vt1
set vbnr = $&vbnx
dc ve2 -20m 30m 0.1m
let vd = v(vcc)[0]
meas dc vt2 when v(o2)=vd/2 rise=1
set trip2 = $&vt2
dc ve3 -20m 30m 0.1m
let vd = v(vcc)[0]
meas dc vt3 when v(o3)=vd/2 rise=1
set trip3 = $&vt3
let vos_dc_mv = $trip*1e3
let vtrip2_mv = $trip2*1e3
let vtrip3_mv = $trip3*1e3
print vos_dc_mv vtrip2_mv vtrip3_mv
alterparam t1 = $trip
alterparam t2 = $trip2
alterparam t3 = $trip3
alterparam vbn0 = $vbnr
reset

* ---- events
* reset drops the save list, so it is given again
save v(vcc) v(o1) v(o2) v(o3) v(n1) v(p1) v(vbn) v(icmp) v(xc1.t) i(vdd) i(vss1) i(vsb)
+ i(vicmp) @n.xc1.xmt.nsg13_lv_nmos[ids] @n.xc1.xm8.nsg13_lv_nmos[ids]
+ @n.xc1.xms1.nsg13_lv_nmos[ids] @ih1[current] @ih2[current] @ih3[current] @ih4[current]
tran 20p 1640n
let vd = v(vcc)[0]
let ovd = v(p1) - v(n1)
let vtrip = $trip
* quiescent, O1 and O2 low, O3 high
meas tran iddq avg i(vdd) from=40n to=58n
meas tran ilo avg i(vss1) from=40n to=58n
meas tran ibq avg i(vsb) from=40n to=58n
meas tran icq avg i(vicmp) from=40n to=58n
meas tran vbnq avg v(vbn) from=40n to=58n
meas tran vicq avg v(icmp) from=40n to=58n
meas tran vtq avg v(xc1.t) from=40n to=58n
* tail, X sink and one follower sink of comparator 1 (schematic device currents), OUT low
meas tran itq avg @n.xc1.xmt.nsg13_lv_nmos[ids] from=40n to=58n
meas tran imq avg @n.xc1.xm8.nsg13_lv_nmos[ids] from=40n to=58n
meas tran ifq avg @n.xc1.xms1.nsg13_lv_nmos[ids] from=40n to=58n
* 10 mV step, from the pin crossing the trip point to OUT at vdd/2, and back
meas tran tin when ovd=vtrip rise=1 from=59n
meas tran tout when v(o1)=vd/2 rise=1 from=59n
meas tran tinf when ovd=vtrip fall=1 from=119n
meas tran toutf when v(o1)=vd/2 fall=1 from=119n
* 1 ns pulse, 15 mV over the trip point at the pin
meas tran o1pk max v(o1) from=179n to=200n
meas tran o1pre max v(o1) from=150n to=179n
let o1hi = v(o1) gt vd/2
meas tran o1wide integ o1hi from=179n to=200n
meas tran ovpk max ovd from=179n to=200n
let ovp = (ovd - vtrip)*((ovd - vtrip) gt 0)
meas tran ov15 integ ovp from=179n to=200n
* trip point from the slow ramps
* The mean of the rising and falling crossings cancels the comparator's delay.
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
* bias hits, every input 5 mV on the safe side
let omax = (v(o1) + v(o2) + abs(v(o1) - v(o2)))/2
let omax3 = (omax + v(o3) + abs(omax - v(o3)))/2
meas tran hitpk max omax3 from=660n to=1500n
meas tran q1 integ @ih1[current] from=699n to=720n
meas tran q2 integ @ih2[current] from=899n to=920n
meas tran q3 integ @ih3[current] from=1099n to=1120n
meas tran q4 integ @ih4[current] from=1299n to=1320n
meas tran vbnhi max v(vbn) from=690n to=890n
meas tran vbnlo min v(vbn) from=890n to=1090n
* bias faults, every input tied
meas tran fltlo max omax3 from=1525n to=1575n
meas tran flthi max omax3 from=1585n to=1620n
meas tran vbnf max v(vbn) from=1585n to=1620n

let idd_ua = -iddq*1e6
let icmp1_ua = ilo*1e6
let ibias_ua = ibq*1e6
let ipercmp_ua = (ilo + ibq/3)*1e6
let itail_ua = itq*1e6
let isink_ua = imq*1e6
let ifollow_ua = ifq*1e6
let icmp_ua = icq*1e6
let vbn_v = vbnq
let vicmp_v = vicq
let vtail_v = vtq
print idd_ua icmp1_ua ibias_ua ipercmp_ua itail_ua isink_ua ifollow_ua icmp_ua
print vbn_v vicmp_v vtail_v
let t10_ns = (tout - tin)*1e9
let t10f_ns = (toutf - tinf)*1e9
print t10_ns t10f_ns
let full15_frac = o1pk/vd
let pulse_width_ns = o1wide*1e9
let ov15_mvns = ov15*1e12
let ov15_pk_mv = (ovpk - vtrip)*1e3
let low_before_frac = o1pre/vd
print full15_frac pulse_width_ns ov15_mvns ov15_pk_mv low_before_frac
let o2_low_frac = o2q/vd
let o3_high_frac = o3q/vd
print o2_low_frac o3_high_frac
let vos_mv = (vup + vdn)/2*1e3
let vsplit_mv = (vup - vdn)*1e3
print vos_mv vsplit_mv
let sup_low_frac = suplo
let sup_high_frac = suphi
print sup_low_frac sup_high_frac
let hit_peak_frac = hitpk/vd
let vbn_up_mv = (vbnhi - vbnq)*1e3
let vbn_down_mv = (vbnq - vbnlo)*1e3
print hit_peak_frac vbn_up_mv vbn_down_mv
* each hit's charge, printed under one name
let q_hit_pc = abs(q1)*1e12
print q_hit_pc
let q_hit_pc = abs(q2)*1e12
print q_hit_pc
let q_hit_pc = abs(q3)*1e12
print q_hit_pc
let q_hit_pc = abs(q4)*1e12
print q_hit_pc
let vbn_zero_frac = fltlo/vd
let vbn_surge_frac = flthi/vd
let vbn_surge_ratio = vbnf/vbnq
print vbn_zero_frac vbn_surge_frac vbn_surge_ratio
.endc
.end
