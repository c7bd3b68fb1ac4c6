cmp_dc: cmp_bias and three comparators at DC, trip points and the VBN surge that tied inputs bear
* ============================================================================
* cmp_dc.sp  comparator DC bench: trip points and tolerated VBN surge
* ============================================================================
* The comparators alone are a small circuit, where sparse factors faster than the KLU that
* the sign-off options ask for.
.option sparse
* The offset samples run here, not on cmp_step's transient.

* input common mode below VCC
.param cmoff=0.2

* ---- supply and the ICMP sink, 4 npn13G2 units from a 4-unit diode at 20 uA, as in det_core
VDD VCC 0 {vdd}
VBS VB 0 {vdd}
IREF VB NB 20u
XQD1 NB NB 0 0 npn13G2 Nx=1
XQD2 NB NB 0 0 npn13G2 Nx=1
XQD3 NB NB 0 0 npn13G2 Nx=1
XQD4 NB NB 0 0 npn13G2 Nx=1
XQC1 ICMP NB 0 0 npn13G2 Nx=1
XQC2 ICMP NB 0 0 npn13G2 Nx=1
XQC3 ICMP NB 0 0 npn13G2 Nx=1
XQC4 ICMP NB 0 0 npn13G2 Nx=1

XBIAS VCC 0 ICMP VBN cmp_bias

* ---- comparators 1-3 on cmp_bias, V(INP) - V(INN) set by VE1..VE3, 20 mV on the safe side
VINP SP VCC {-cmoff}
VE1 SP SN1 -20m
VE2 SP SN2 -20m
VE3 SP SN3 -20m
XC1 VCC 0 SP SN1 VBN O1 comparator
XC2 VCC 0 SP SN2 VBN O2 comparator
XC3 VCC 0 SP SN3 VBN O3 comparator

* ---- comparators 4-6 with tied inputs at VCC - 0.12, - 0.2 and - 0.4 V, on a forced VBN
VC4 C4 VCC -0.12
VC5 C5 VCC -0.2
VC6 C6 VCC -0.4
VX VBX 0 0.3
XC4 VCC 0 C4 C4 VBX O4 comparator
XC5 VCC 0 C5 C5 VBX O5 comparator
XC6 VCC 0 C6 C6 VBX O6 comparator

* ---- loads, one sg13g2_nand2_1 input (other input high)
XL1 Y1 O1 VCC VCC 0 sg13g2_nand2_1
XL2 Y2 O2 VCC VCC 0 sg13g2_nand2_1
XL3 Y3 O3 VCC VCC 0 sg13g2_nand2_1
XL4 Y4 O4 VCC VCC 0 sg13g2_nand2_1
XL5 Y5 O5 VCC VCC 0 sg13g2_nand2_1
XL6 Y6 O6 VCC VCC 0 sg13g2_nand2_1

.control
* ---- trip points, each swept up from 20 mV on the safe side so that OUT starts low
* Values go through shell variables, because each analysis starts a plot of its own.
save v(vcc) v(vbn) v(o1) v(o2) v(o3)
op
let vbn0 = v(vbn)
set vbnr = $&vbn0
dc ve1 -20m 30m 0.05m
let vd = v(vcc)[0]
meas dc vt1 when v(o1)=vd/2 rise=1
set trip1 = $&vt1
dc ve2 -20m 30m 0.05m
let vd = v(vcc)[0]
meas dc vt2 when v(o2)=vd/2 rise=1
set trip2 = $&vt2
dc ve3 -20m 30m 0.05m
let vd = v(vcc)[0]
meas dc vt3 when v(o3)=vd/2 rise=1
set trip3 = $&vt3
let vos_mv = $trip1*1e3
let vtrip2_mv = $trip2*1e3
let vtrip3_mv = $trip3*1e3
let vbn_v = $vbnr
print vos_mv vtrip2_mv vtrip3_mv vbn_v

* ---- VBN surge on tied inputs
* VBN of comparators 4-6 swept up from its biased value to twice it; the first OUT to reach
* vdd/2 sets the tolerated surge, as a ratio to the biased VBN.
save v(vcc) v(vbx) v(o4) v(o5) v(o6)
let vxlo = $vbnr
let vxhi = 2*$vbnr
let vxst = $vbnr/1000
dc vx $&vxlo $&vxhi $&vxst
let vd = v(vcc)[0]
let o45 = (v(o4) + v(o5) + abs(v(o4) - v(o5)))/2
let o456 = (o45 + v(o6) + abs(o45 - v(o6)))/2
* the points under vdd/2 before the first trip, 1/1000 of the biased VBN apart; 2 where none trips
let below = o456 lt vd/2
let first = 0
let n = length(below)
let k = 0
let open = 1
while k < n
  if below[k] = 0
    let open = 0
  end
  let first = first + open
  let k = k + 1
end
let vbn_surge_ratio = 1 + (first - 1)/1000
print vbn_surge_ratio
.endc
.end
