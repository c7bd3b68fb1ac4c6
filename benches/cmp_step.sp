cmp_step: cmp_bias and three comparators on one VBN, steps, pulse, bias hits and bias faults
* ============================================================================
* cmp_step.sp  comparator block bench: steps, pulse, bias hits, bias faults
* ============================================================================
* The comparators alone are a small circuit, where sparse factors faster than the KLU that
* the sign-off options ask for.
.option sparse
* A DC sweep first finds each comparator's trip point V(INP) - V(INN) for the corner
* (vos_dc_mv for comparator 1), and every transient event is placed relative to it. The
* offset samples run on cmp_dc.

* input common mode below VCC (cmoff=0.4 gives the 0.68 V floor at 1.08 V)
.param cmoff=0.2
.param tr=100p
.param t1=5m t2=5m t3=5m vbn0=0.4
* VBN forced to this multiple of its biased value with tied inputs (the surge stated for cmp_dc)
.param surge=1.1
* The 1 ns pulse is pre-emphasised by tau = 1 kohm * (C_C + C_in) so that the pin itself holds
* 15 mV over the trip point for ~1 ns. ov15_mvns prints the overdrive area that the pin got.
.param tau=0.6n
.param sl={30m/0.28n*tau}
.param qhit=0.3p

* ---- supplies
* Comparator 1 returns through its own source VSS1, so icmp1_ua is its whole current with OUT
* low. cmp_bias draws through VSB.
VDD VCC 0 {vdd}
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
* pulse 15 mV over at 180 ns, 5 mV safe from 220 ns for the bias hits, tied from 980 ns for
* the bias faults.
VINP SP VCC {-cmoff}
VEV SP SN1 dc -20m pwl(0 {t1-15m} 60n {t1-15m} {60n+tr} {t1+10m} 120n {t1+10m}
+ {120n+tr} {t1-15m} 180n {t1-15m} 180.02n {t1-15m+sl} 180.3n {t1+15m+sl} 180.32n {t1+15m}
+ 181.3n {t1+15m} 181.32n {t1+15m-sl} 181.6n {t1-15m-sl} 181.62n {t1-15m} 220n {t1-15m}
+ 221n {t1-5m} 980n {t1-5m} 981n 0)
* 1 kohm and 0.4 pF, the detector's R_C and C_C
RP1 SP P1 1k
CP1 P1 0 0.4p
RN1 SN1 N1 1k
CN1 N1 0 0.4p
XC1 VCC S1 P1 N1 VBN O1 comparator

* comparators 2 and 3, 20 mV either side of the trip as the real VBN load, then 5 mV safe
VE2 SP SN2 dc -20m pwl(0 {t2-20m} 220n {t2-20m} 221n {t2-5m} 980n {t2-5m} 981n 0)
VE3 SP SN3 dc -20m pwl(0 {t3+20m} 220n {t3+20m} 221n {t3-5m} 980n {t3-5m} 981n 0)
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

* ---- bias hits, 0.3 pC each, 120 ns apart
* VBN pushed up and pulled down, ICMP pushed up and pulled down, then the start-up boost's
* sense node S pushed up and its inverter's output SB pulled down
IH1 0 VBN EXP(0 {qhit/180p} 260n 20p 260n 200p)
IH2 VBN 0 EXP(0 {qhit/180p} 380n 20p 380n 200p)
IH3 0 ICMP EXP(0 {qhit/180p} 500n 20p 500n 200p)
IH4 ICMP 0 EXP(0 {qhit/180p} 620n 20p 620n 200p)
IH5 0 xbias.s EXP(0 {qhit/180p} 740n 20p 740n 200p)
IH6 xbias.sb 0 EXP(0 {qhit/180p} 860n 20p 860n 200p)

* ---- bias faults with tied inputs
* VBN forced from its biased value to surge x that value over 10 ns at 1000 ns, then to 0 at
* 1070 ns
VFC FC 0 pwl(0 0 989n 0 990n 1 1110n 1 1111n 0)
VFV FV 0 pwl(0 {vbn0} 1000n {vbn0} 1010n {surge*vbn0} 1060n {surge*vbn0} 1070n 0)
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
+ i(vicmp) @ih1[current] @ih2[current] @ih3[current] @ih4[current] @ih5[current] @ih6[current]
tran 20p 1120n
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
* polarity of all three outputs
meas tran o2q avg v(o2) from=40n to=58n
meas tran o3q avg v(o3) from=40n to=58n
* bias hits, every input 5 mV on the safe side
let omax = (v(o1) + v(o2) + abs(v(o1) - v(o2)))/2
let omax3 = (omax + v(o3) + abs(omax - v(o3)))/2
meas tran hitpk max omax3 from=240n to=980n
meas tran q1 integ @ih1[current] from=259n to=280n
meas tran q2 integ @ih2[current] from=379n to=400n
meas tran q3 integ @ih3[current] from=499n to=520n
meas tran q4 integ @ih4[current] from=619n to=640n
meas tran q5 integ @ih5[current] from=739n to=760n
meas tran q6 integ @ih6[current] from=859n to=880n
* VBN's move for each hit, from its value as the hit starts
meas tran vbs1 find v(vbn) at=260n
meas tran vbs2 find v(vbn) at=380n
meas tran vbs3 find v(vbn) at=500n
meas tran vbs4 find v(vbn) at=620n
meas tran vbs5 find v(vbn) at=740n
meas tran vbs6 find v(vbn) at=860n
meas tran vbn1 max v(vbn) from=260n to=380n
meas tran vbn2 min v(vbn) from=380n to=500n
meas tran vbn3 min v(vbn) from=500n to=620n
meas tran vbn4 max v(vbn) from=620n to=740n
meas tran vbn5 max v(vbn) from=740n to=860n
meas tran vbn6 max v(vbn) from=860n to=980n
* bias faults, every input tied
meas tran flthi max omax3 from=995n to=1065n
meas tran vbnf max v(vbn) from=995n to=1065n
meas tran fltlo max omax3 from=1075n to=1110n

let idd_ua = -iddq*1e6
let icmp1_ua = ilo*1e6
let ibias_ua = ibq*1e6
let ipercmp_ua = (ilo + ibq/3)*1e6
let icmp_ua = icq*1e6
let vbn_v = vbnq
let vicmp_v = vicq
let vtail_v = vtq
print idd_ua icmp1_ua ibias_ua ipercmp_ua icmp_ua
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
let hit_peak_frac = hitpk/vd
let vbn_up_mv = (vbn1 - vbs1)*1e3
let vbn_down_mv = (vbs2 - vbn2)*1e3
let icmp_push_mv = (vbs3 - vbn3)*1e3
let icmp_pull_mv = (vbn4 - vbs4)*1e3
let s_push_mv = (vbn5 - vbs5)*1e3
let sb_pull_mv = (vbn6 - vbs6)*1e3
print hit_peak_frac vbn_up_mv vbn_down_mv icmp_push_mv icmp_pull_mv s_push_mv sb_pull_mv
* each hit's charge, printed under one name
let q_hit_pc = abs(q1)*1e12
print q_hit_pc
let q_hit_pc = abs(q2)*1e12
print q_hit_pc
let q_hit_pc = abs(q3)*1e12
print q_hit_pc
let q_hit_pc = abs(q4)*1e12
print q_hit_pc
let q_hit_pc = abs(q5)*1e12
print q_hit_pc
let q_hit_pc = abs(q6)*1e12
print q_hit_pc
let vbn_zero_frac = fltlo/vd
let vbn_surge_frac = flthi/vd
let vbn_surge_ratio = vbnf/vbnq
print vbn_zero_frac vbn_surge_frac vbn_surge_ratio
.endc
.end
