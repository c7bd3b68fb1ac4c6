thr_tap: V_REF - V_TAP of thr_string alone at the default tap
* ============================================================================
* thr_tap.sp  threshold string alone, TH1:0 = 10
* ============================================================================
VSUP VCC 0 {vdd}

* ---- V_L stand-in at vdd - 0.11 V, with det_core's reference R_C and C_C
VVL VLN 0 {vdd-0.11}
XRC1 VLN VREF 0 rppd w=2u l=7.96u
XRC2 VLN VREF 0 rppd w=2u l=7.96u
XCC1 VLN VREF cap_cmim w=16.3u l=16.3u
XCC2 VLN VREF cap_cmim w=16.3u l=16.3u

* ---- reference current, 28 diode units at 140 uA mirrored by 28 sink units
IB VCC BB 140u
XQB1 BB BB 0 0 npn13G2 Nx=1
XQB2 BB BB 0 0 npn13G2 Nx=1
XQB3 BB BB 0 0 npn13G2 Nx=1
XQB4 BB BB 0 0 npn13G2 Nx=1
XQB5 BB BB 0 0 npn13G2 Nx=1
XQB6 BB BB 0 0 npn13G2 Nx=1
XQB7 BB BB 0 0 npn13G2 Nx=1
XQB8 BB BB 0 0 npn13G2 Nx=1
XQB9 BB BB 0 0 npn13G2 Nx=1
XQB10 BB BB 0 0 npn13G2 Nx=1
XQB11 BB BB 0 0 npn13G2 Nx=1
XQB12 BB BB 0 0 npn13G2 Nx=1
XQB13 BB BB 0 0 npn13G2 Nx=1
XQB14 BB BB 0 0 npn13G2 Nx=1
XQB15 BB BB 0 0 npn13G2 Nx=1
XQB16 BB BB 0 0 npn13G2 Nx=1
XQB17 BB BB 0 0 npn13G2 Nx=1
XQB18 BB BB 0 0 npn13G2 Nx=1
XQB19 BB BB 0 0 npn13G2 Nx=1
XQB20 BB BB 0 0 npn13G2 Nx=1
XQB21 BB BB 0 0 npn13G2 Nx=1
XQB22 BB BB 0 0 npn13G2 Nx=1
XQB23 BB BB 0 0 npn13G2 Nx=1
XQB24 BB BB 0 0 npn13G2 Nx=1
XQB25 BB BB 0 0 npn13G2 Nx=1
XQB26 BB BB 0 0 npn13G2 Nx=1
XQB27 BB BB 0 0 npn13G2 Nx=1
XQB28 BB BB 0 0 npn13G2 Nx=1
* string current
XQR1 SC BB 0 0 npn13G2 Nx=1
XQR2 SC BB 0 0 npn13G2 Nx=1
XQR3 SC BB 0 0 npn13G2 Nx=1
XQR4 SC BB 0 0 npn13G2 Nx=1
XQR5 SC BB 0 0 npn13G2 Nx=1
XQR6 SC BB 0 0 npn13G2 Nx=1
XQR7 SC BB 0 0 npn13G2 Nx=1
XQR8 SC BB 0 0 npn13G2 Nx=1
XQR9 SC BB 0 0 npn13G2 Nx=1
XQR10 SC BB 0 0 npn13G2 Nx=1
XQR11 SC BB 0 0 npn13G2 Nx=1
XQR12 SC BB 0 0 npn13G2 Nx=1
XQR13 SC BB 0 0 npn13G2 Nx=1
XQR14 SC BB 0 0 npn13G2 Nx=1
XQR15 SC BB 0 0 npn13G2 Nx=1
XQR16 SC BB 0 0 npn13G2 Nx=1
XQR17 SC BB 0 0 npn13G2 Nx=1
XQR18 SC BB 0 0 npn13G2 Nx=1
XQR19 SC BB 0 0 npn13G2 Nx=1
XQR20 SC BB 0 0 npn13G2 Nx=1
XQR21 SC BB 0 0 npn13G2 Nx=1
XQR22 SC BB 0 0 npn13G2 Nx=1
XQR23 SC BB 0 0 npn13G2 Nx=1
XQR24 SC BB 0 0 npn13G2 Nx=1
XQR25 SC BB 0 0 npn13G2 Nx=1
XQR26 SC BB 0 0 npn13G2 Nx=1
XQR27 SC BB 0 0 npn13G2 Nx=1
XQR28 SC BB 0 0 npn13G2 Nx=1
VAM SBOT SC 0

* ---- default tap
VTH1 TH1 0 {vdd}
VTH0 TH0 0 0

* ---- device under test
XDUT VCC 0 VREF SBOT VLN TH0 TH1 VTAP1 VTAP2 VTAP3 thr_string

.control
op
let thr1_mv = (v(vref) - v(vtap1))*1e3
let thr2_mv = (v(vref) - v(vtap2))*1e3
let thr3_mv = (v(vref) - v(vtap3))*1e3
let istring_ua = i(vam)*1e6
print thr1_mv thr2_mv thr3_mv istring_ua
.endc
.end
