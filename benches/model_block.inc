* ============================================================================
* model_block.inc  base_coil and det_core with stand-in loads, for the model bench
* ============================================================================
* A deck sets a_strike, t_strike, p_dbm, phi and ac_mag. The source is that of
* lerset_front.inc, so a_cw and a_strike are amplitudes into a matched port.
.param f0=2.2e9 tau_s=2n ibias=140u t_on=1n
.param a_cw={sqrt(2*50*1e-3*pwr(10, p_dbm/10))}

* ---- supply and bias
VSUP VS 0 {vdd}
RSUP VS VCC 1
IB VS IBIAS {ibias}

* ---- RF source and base coil
BEMF EMF0 0 V={2*a_cw*(1-exp(-time/t_on))*cos(2*pi*f0*(time-t_strike)+phi) + (time >= t_strike ? 2*a_strike*exp(-(time-t_strike)/tau_s)*cos(2*pi*f0*(time-t_strike)) : 0)}
VAC EMF EMF0 dc 0 ac {ac_mag}
RS EMF RF_IN 50
XCOIL RF_IN X 0 base_coil

XDUT VCC 0 X IBIAS VREF OUT1 OUT2 OUT3 SBOT ICMP VL det_core

* ---- string stand-in
* thirteen 24 ohm units as in thr_string, with its C_SB, so SBOT and VREF sit as in lerset_top
XS1 VREF S1 0 rppd w=12u l=0.85u
XS2 S1 S2 0 rppd w=12u l=0.85u
XS3 S2 S3 0 rppd w=12u l=0.85u
XS4 S3 S4 0 rppd w=12u l=0.85u
XS5 S4 S5 0 rppd w=12u l=0.85u
XS6 S5 S6 0 rppd w=12u l=0.85u
XS7 S6 S7 0 rppd w=12u l=0.85u
XS8 S7 S8 0 rppd w=12u l=0.85u
XS9 S8 S9 0 rppd w=12u l=0.85u
XS10 S9 S10 0 rppd w=12u l=0.85u
XS11 S10 S11 0 rppd w=12u l=0.85u
XS12 S11 S12 0 rppd w=12u l=0.85u
XS13 S12 SBOT 0 rppd w=12u l=0.85u
XCSB VREF SBOT cap_cmim w=36.5u l=36.5u
VIC ICMP 0 {vdd - 0.57}

* ---- comparator-input stand-ins
* VREF carries thr_string's dummy gate and each output a gate of half its area (VREF has two
* units of C_C). These are far lighter than a comparator's INN (about 0.13 pF at tt, cmp_step),
* so this block's peaks sit above the whole circuit's, and C_C leaves the comparator out.
XMDR 0 VREF 0 0 sg13_lv_nmos w=1.1u l=2.5u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMD1 0 OUT1 0 0 sg13_lv_nmos w=1.1u l=1.25u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMD2 0 OUT2 0 0 sg13_lv_nmos w=1.1u l=1.25u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMD3 0 OUT3 0 0 sg13_lv_nmos w=1.1u l=1.25u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* ---- wire loads of lerset_top
XWRF RF_IN 0 cparasitic c=10f
XWX X 0 cparasitic c=10f
XWVR VREF 0 cparasitic c=8f
XWO1 OUT1 0 cparasitic c=8f
XWO2 OUT2 0 cparasitic c=8f
XWO3 OUT3 0 cparasitic c=8f
XWSB SBOT 0 cparasitic c=5f
XWIC ICMP 0 cparasitic c=5f
