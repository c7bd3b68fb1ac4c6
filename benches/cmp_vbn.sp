cmp_vbn: cmp_bias alone under three comparators' VBN gates, start-up from a supply ramp and settled VBN current
* ============================================================================
* cmp_vbn.sp  cmp_bias bench: VBN start-up and settled current
* ============================================================================
* A small circuit, where sparse factors faster than the KLU that the sign-off options ask for.
.option sparse

* ---- supply, ramped from 0 in 50 ns as in power_on; valid from 47.5 ns (0.95 of vdd)
VDD VCC 0 pwl(0 0 50n {vdd})
.csparam t_valid=47.5n

* ---- ICMP sink, 4 npn13G2 units from a 4-unit diode at 20 uA, as in det_core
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

XDUT VCC 0 ICMP VBN cmp_bias

* ---- VBN gates of comparators 1-3
* tail and follower sinks in saturation, drains on VCC; the rest-state switch against its
* keeper, which holds it in triode near 0 V as in the comparator
XT1  VCC VBN 0 0 sg13_lv_nmos w=36u l=1u ng=18 ad=8.64e-12 as=9.04e-12 pd=8.64e-6 ps=13.04e-6
XSA1 VCC VBN 0 0 sg13_lv_nmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6
XSB1 VCC VBN 0 0 sg13_lv_nmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6
XU1  U1  VBN 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XK1  U1  0 VCC VCC sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.9e-6 ps=0.9e-6
XT2  VCC VBN 0 0 sg13_lv_nmos w=36u l=1u ng=18 ad=8.64e-12 as=9.04e-12 pd=8.64e-6 ps=13.04e-6
XSA2 VCC VBN 0 0 sg13_lv_nmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6
XSB2 VCC VBN 0 0 sg13_lv_nmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6
XU2  U2  VBN 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XK2  U2  0 VCC VCC sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.9e-6 ps=0.9e-6
XT3  VCC VBN 0 0 sg13_lv_nmos w=36u l=1u ng=18 ad=8.64e-12 as=9.04e-12 pd=8.64e-6 ps=13.04e-6
XSA3 VCC VBN 0 0 sg13_lv_nmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6
XSB3 VCC VBN 0 0 sg13_lv_nmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6
XU3  U3  VBN 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XK3  U3  0 VCC VCC sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.9e-6 ps=0.9e-6

* ---- I_VBN
* The extracted netlist renumbers the diode's fingers, so a copy of XMN0 at the same
* V_GS = V_DS = VBN carries its current through VRM.
XMR VR  VBN 0 0 sg13_lv_nmos w=8u l=1u ng=4 ad=1.92e-12 as=2.32e-12 pd=1.92e-6 ps=6.32e-6
ER  VRE 0 VBN 0 1
VRM VRE VR 0

.tran 0.5n 4u
.save v(vcc) v(vbn) i(vrm) v(xdut.s)
.control
run

* ---- settled values over the last 200 ns
meas tran vbn_end avg v(vbn) from=3.8u to=4u
meas tran i_end avg i(vrm) from=3.8u to=4u
let i_vbn_ua = i_end*1e6
let vbn_v = vbn_end

* ---- settling: the last time VBN enters 2 % of its final value, from VCC valid
let vbn_err = abs(v(vbn) - vbn_end)/vbn_end
meas tran t_in when vbn_err=0.02 cross=last
let settle_ns = (t_in - t_valid)*1e9

* ---- boost: how long the sense held the switch open
let vd = v(vcc)[length(v(vcc)) - 1]
let s_high = v(xdut.s) gt vd/2
meas tran s_int integ s_high from=0 to=4u
let boost_ns = s_int*1e9

print i_vbn_ua vbn_v settle_ns boost_ns
.endc
.end
