core_tau: time constants of VREF and OUT1 from small-signal currents into their collectors
* ============================================================================
* core_tau.sp  tau_REF and tau_C at the operating point
* ============================================================================
* 1 A of .ac current into the reference collectors (SBOT), then into OUT1's. Each node is read
* against V_L, so tau = -Im(Z)/(w*Re(Z)) of a single pole, at 100 MHz where w*tau ~0.3.
.include lerset_front.inc
* no tone
.param a_strike=0 t_strike=1 p_dbm=-300
IREF 0 xtop.sbot dc 0 ac 1
IOUT 0 xtop.out1 dc 0 ac 0
.ac lin 1 100meg 100meg
.control
run
let zr = v(xtop.vref) - v(xtop.vl)
let tau_ref_ns = real(-imag(zr)/(2*pi*frequency*real(zr)))*1e9
let r_ref_ohm = real(zr)
alter @iref[acmag] = 0
alter @iout[acmag] = 1
run
let zc = v(xtop.out1) - v(xtop.vl)
let tau_c_ns = real(-imag(zc)/(2*pi*frequency*real(zc)))*1e9
let r_c_ohm = real(zc)
let tau_ratio = ac1.tau_ref_ns/tau_c_ns
let tau_ref_ns = ac1.tau_ref_ns
let r_ref_ohm = ac1.r_ref_ohm
print tau_ref_ns tau_c_ns tau_ratio r_ref_ohm r_c_ohm
.endc
