cmp_tied: three comparators on one VBN with their inputs tied, from both states
* ============================================================================
* cmp_tied.sp  comparator block bench: OUT low with tied inputs
* ============================================================================
* The comparators alone are a small circuit, where sparse factors faster than the KLU that
* the sign-off options ask for.
.option sparse

* ---- supplies and the ICMP sink, 4 npn13G2 units at 20 uA as in det_core
VDD VCC 0 {vdd}
VBS VB 0 {vdd}
IREF VB NB 20u
XQD1 NB NB 0 0 npn13G2 Nx=1
XQD2 NB NB 0 0 npn13G2 Nx=1
XQD3 NB NB 0 0 npn13G2 Nx=1
XQD4 NB NB 0 0 npn13G2 Nx=1
XCNB NB 0 cap_cmim w=23.1u l=23.1u
XQC1 ICMP NB 0 0 npn13G2 Nx=1
XQC2 ICMP NB 0 0 npn13G2 Nx=1
XQC3 ICMP NB 0 0 npn13G2 Nx=1
XQC4 ICMP NB 0 0 npn13G2 Nx=1

XBIAS VCC 0 ICMP VBN cmp_bias

* ---- input common mode
* VCC - 0.12 V, VCC - 0.2 V and VCC - 0.4 V (the floor at 1.08 V) for 60 ns each
VCM CM VCC dc -0.2 pwl(0 -0.12 60n -0.12 61n -0.2 120n -0.2 121n -0.4 200n -0.4)

* ---- comparator 1, driven 30 mV into the tripped state for 10 ns, then tied
VD1 P1 CM dc 0 pwl(0 30m 10n 30m 11n 0 60n 0 61n 30m 70n 30m 71n 0 120n 0 121n 30m
+ 130n 30m 131n 0 180n 0 181n 20m)
XC1 VCC 0 P1 CM VBN O1 comparator

* ---- comparators 2 and 3 tied from the start, so they start low
VD2 P2 CM dc 0 pwl(0 0 180n 0 181n 20m)
XC2 VCC 0 P2 CM VBN O2 comparator
XC3 VCC 0 P2 CM VBN O3 comparator

* ---- comparators 4 and 5 without bias, on their own supply ramped from 0 in 50 ns
* Comparator 4 has its inputs tied, comparator 5 is driven 20 mV into the tripping direction.
VDDU VCCU 0 pwl(0 0 50n {vdd})
VCMU CMU VCCU -0.2
VD5 P5 CMU 20m
XC4 VCCU 0 CMU CMU 0 O4 comparator
XC5 VCCU 0 P5 CMU 0 O5 comparator
XL4 Y4 O4 VCCU VCCU 0 sg13g2_nand2_1
XL5 Y5 O5 VCCU VCCU 0 sg13g2_nand2_1
XW4 O4 0 cparasitic c=20f
XW5 O5 0 cparasitic c=20f

* ---- loads, one sg13g2_nand2_1 input (other input high) and 20 fF of wire each
XL1 Y1 O1 VCC VCC 0 sg13g2_nand2_1
XL2 Y2 O2 VCC VCC 0 sg13g2_nand2_1
XL3 Y3 O3 VCC VCC 0 sg13g2_nand2_1
XW1 O1 0 cparasitic c=20f
XW2 O2 0 cparasitic c=20f
XW3 O3 0 cparasitic c=20f

.control
* ---- trip point of comparator 1 at VCC - 0.2 V, swept up from the low state
save v(vcc) v(o1)
dc vd1 -20m 30m 0.1m
let vd = v(vcc)[0]
meas dc vt1 when v(o1)=vd/2 rise=1
let vos_mv = vt1*1e3
print vos_mv

* ---- tied windows, each judged from 5 ns after its last input change
save v(vcc) v(o1) v(o2) v(o3) v(o4) v(o5)
tran 20p 200n
let vd = v(vcc)[0]
meas tran a1 max v(o1) from=16n to=60n
meas tran a2 max v(o1) from=76n to=120n
meas tran a3 max v(o1) from=136n to=180n
let o23 = (v(o2) + v(o3) + abs(v(o2) - v(o3)))/2
meas tran b1 max o23 from=5n to=60n
meas tran b2 max o23 from=66n to=120n
meas tran b3 max o23 from=126n to=180n
let a12 = (a1 + a2 + abs(a1 - a2))/2
let a123 = (a12 + a3 + abs(a12 - a3))/2
let b12 = (b1 + b2 + abs(b1 - b2))/2
let b123 = (b12 + b3 + abs(b12 - b3))/2
let out_tied_frac = (a123 + b123 + abs(a123 - b123))/2/vd
let tripped_tied_frac = a123/vd
let low_tied_frac = b123/vd
print out_tied_frac tripped_tied_frac low_tied_frac

* ---- final 20 mV overdrive at the floor, the least of the three outputs
let o12 = (v(o1) + v(o2) - abs(v(o1) - v(o2)))/2
let o123 = (o12 + v(o3) - abs(o12 - v(o3)))/2
meas tran omin min o123 from=195n to=200n
let live_frac = omin/vd
print live_frac

* ---- no bias, from the end of the supply ramp, and over the ramp as a share of its end value
let o45 = (v(o4) + v(o5) + abs(v(o4) - v(o5)))/2
meas tran u45 max o45 from=50n to=200n
meas tran u45r max o45 from=0 to=50n
let unbiased_frac = u45/vd
let unbiased_ramp_frac = u45r/vd
print unbiased_frac unbiased_ramp_frac
.endc
.end
