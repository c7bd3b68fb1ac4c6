thr_dc: threshold string taps at each TH1:TH0 setting and the settling of VTAP1..3
* ============================================================================
* thr_dc.sp  threshold string block bench
* ============================================================================
VSUP VCC 0 {vdd}

* ---- V_L stand-in at vdd - 0.11 V, with det_core's reference R_C and C_C and the taps' C_T
VVL VLN 0 {vdd-0.11}
XRC1 VLN VREF 0 rppd w=2u l=7.96u
XRC2 VLN VREF 0 rppd w=2u l=7.96u
XCC1 VLN VREF cap_cmim w=16.3u l=16.3u
XCC2 VLN VREF cap_cmim w=16.3u l=16.3u

* ---- reference current, 28 diode units at 140 uA mirrored by 28 sink units
IB VCC BB 140u
XCBB BB 0 cap_cmim w=70u l=70u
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
VAM SBOT SC 0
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

* ---- tap select through kit inverters, each PWL the complement, 100 ps edges
* Each setting is held 800 ns, over four of the taps' R_I*C_T at slow_cold, so that it is read settled.
VD1 D1 0 PWL(0 0 800n 0 800.1n {vdd} 2400n {vdd} 2400.1n 0)
VD0 D0 0 PWL(0 {vdd} 1600n {vdd} 1600.1n 0 3200n 0 3200.1n {vdd})
XID1 TH1 D1 VCC 0 sg13g2_inv_1
XID0 TH0 D0 VCC 0 sg13g2_inv_1

* ---- device under test
XDUT VCC 0 VREF SBOT VLN TH0 TH1 VTAP1 VTAP2 VTAP3 thr_string

* ---- one comparator INP gate on each tap, 0.15 pF
XCL1 VTAP1 0 cap_cmim w=10u l=10u
XCL2 VTAP2 0 cap_cmim w=10u l=10u
XCL3 VTAP3 0 cap_cmim w=10u l=10u

.tran 0.1n 4000n 0 0.2n
.control
save v(vref) v(vtap1) v(vtap2) v(vtap3) v(sbot) v(bb) i(vam) v(xdut.h12)
run
meas tran isb avg i(vam) from=3980n to=4000n
meas tran vref10 avg v(vref) from=3980n to=4000n
meas tran vsb10 avg v(sbot) from=3980n to=4000n
meas tran vbb10 avg v(bb) from=3980n to=4000n
meas tran vt10 avg v(xdut.h12) from=3980n to=4000n

* ---- each tap node
* Settling is counted from the select PWL edge to the last time VTAP is more than 1 mV from
* its value at the end of that setting. Undershoot is VTAP's rise above the higher of its two
* settled levels, the threshold's dip toward the outputs. It is read on VTAP, not VREF - VTAP:
* the select edges kick VREF and the string for ~1 ns through the isolation resistors, and no
* comparator sees VREF.
let smax = 0
let umax = 0
let omax = 0
let s1max = 0
let s2max = 0
let s3max = 0
let s4max = 0
let thr10_lo = 1
let thr10_hi = -1
foreach k 1 2 3
  let thr = v(vref) - v(vtap$k)
  meas tran thr10a avg thr from=780n to=800n
  meas tran thr00 avg thr from=1580n to=1600n
  meas tran thr01 avg thr from=2380n to=2400n
  meas tran thr11 avg thr from=3180n to=3200n
  meas tran thr10 avg thr from=3980n to=4000n
  meas tran vf0 avg v(vtap$k) from=780n to=800n
  meas tran vf1 avg v(vtap$k) from=1580n to=1600n
  meas tran vf2 avg v(vtap$k) from=2380n to=2400n
  meas tran vf3 avg v(vtap$k) from=3180n to=3200n
  meas tran vf4 avg v(vtap$k) from=3980n to=4000n
  let e1 = abs(v(vtap$k) - vf1)
  let e2 = abs(v(vtap$k) - vf2)
  let e3 = abs(v(vtap$k) - vf3)
  let e4 = abs(v(vtap$k) - vf4)
  meas tran ts1 when e1=1m cross=last from=800n to=1600n
  meas tran ts2 when e2=1m cross=last from=1600n to=2400n
  meas tran ts3 when e3=1m cross=last from=2400n to=3200n
  meas tran ts4 when e4=1m cross=last from=3200n to=4000n
  meas tran m1 max v(vtap$k) from=800n to=860n
  meas tran m2 max v(vtap$k) from=1600n to=1660n
  meas tran m3 max v(vtap$k) from=2400n to=2460n
  meas tran m4 max v(vtap$k) from=3200n to=3260n
  let s1 = (ts1 - 800n)*1e9
  let s2 = (ts2 - 1600n)*1e9
  let s3 = (ts3 - 2400n)*1e9
  let s4 = (ts4 - 3200n)*1e9
  let u1 = m1 - vf0
  if vf1 > vf0
    let u1 = m1 - vf1
  end
  let u2 = m2 - vf1
  if vf2 > vf1
    let u2 = m2 - vf2
  end
  let u3 = m3 - vf2
  if vf3 > vf2
    let u3 = m3 - vf3
  end
  let u4 = m4 - vf3
  if vf4 > vf3
    let u4 = m4 - vf4
  end
  if u1 > umax
    let umax = u1
  end
  if u2 > umax
    let umax = u2
  end
  if u3 > umax
    let umax = u3
  end
  if u4 > umax
    let umax = u4
  end
  if s1 > s1max
    let s1max = s1
  end
  if s2 > s2max
    let s2max = s2
  end
  if s3 > s3max
    let s3max = s3
  end
  if s4 > s4max
    let s4max = s4
  end
  let off = abs(vt10 - vf4)
  if off > omax
    let omax = off
  end
  if thr10 < thr10_lo
    let thr10_lo = thr10
  end
  if thr10 > thr10_hi
    let thr10_hi = thr10
  end
  if $k = 1
    let thr00_mv = thr00*1e3
    let thr01_mv = thr01*1e3
    let thr10_mv = thr10*1e3
    let thr10_first_mv = thr10a*1e3
    let thr11_mv = thr11*1e3
    let rtap10_ohm = thr10/isb
  end
end
let smax = s1max
if s2max > smax
  let smax = s2max
end
if s3max > smax
  let smax = s3max
end
if s4max > smax
  let smax = s4max
end

* ---- figures
* The taps of path 1, the spread of the default tap over the three paths, and the worst
* settling and undershoot over the paths.
let iref_ua = isb*1e6
let vref_v = vref10
let sbot_v = vsb10
let vbe_v = vbb10
let thr10_spread_uv = (thr10_hi - thr10_lo)*1e6
let mux_offset_uv = omax*1e6
let settle_10_00_ns = s1max
let settle_00_01_ns = s2max
let settle_01_11_ns = s3max
let settle_11_10_ns = s4max
let vtap_settle_ns = smax
let thr_undershoot_mv = umax*1e3
print thr00_mv thr01_mv thr10_mv thr11_mv thr10_first_mv thr10_spread_uv iref_ua rtap10_ohm mux_offset_uv vref_v sbot_v vbe_v
print settle_10_00_ns settle_00_01_ns settle_01_11_ns settle_11_10_ns vtap_settle_ns thr_undershoot_mv
.endc
.end
