* ============================================================================
* thr_string.spice  threshold string, tap muxes and tracking capacitors
* ============================================================================
* The 28 reference units sink their whole current (~140 uA) through the string. The
* comparators trip ~12-18 mV before the tap (their built-in offset), so the effective default
* threshold is ~19 mV at 27 C.
*
* No MOS diffusion touches a net that the three comparators share: the string, VREF, SBOT and
* TH0/TH1 carry only rppd, MIM and gates. Each comparator has its own isolation resistors, mux,
* select buffers and C_T, so a hit on them moves its own VTAP. Charge pushed into this network
* still leaves through VREF's R_C, so VREF needs capacitance to V_L to keep the other two
* thresholds still.
.subckt thr_string VCC VSS VREF SBOT TH0 TH1 VTAP1 VTAP2 VTAP3

* ---- string, 13 rppd units of ~24 ohm, 3.4 mV each at 140 uA
* Identical units, so that tap ratios and R_tap/R_C follow unit counts. 12 um wide for matching.
* To retune, change the unit count and move the four isolation resistors of each comparator
* to the new taps.
XR1  VREF T1   VSS rppd w=12u l=0.85u
XR2  T1   T2   VSS rppd w=12u l=0.85u
XR3  T2   T3   VSS rppd w=12u l=0.85u
XR4  T3   T4   VSS rppd w=12u l=0.85u
XR5  T4   T5   VSS rppd w=12u l=0.85u
XR6  T5   T6   VSS rppd w=12u l=0.85u
XR7  T6   T7   VSS rppd w=12u l=0.85u
XR8  T7   T8   VSS rppd w=12u l=0.85u
XR9  T8   T9   VSS rppd w=12u l=0.85u
XR10 T9   T10  VSS rppd w=12u l=0.85u
XR11 T10  T11  VSS rppd w=12u l=0.85u
XR12 T11  T12  VSS rppd w=12u l=0.85u
XR13 T12  SBOT VSS rppd w=12u l=0.85u

* ---- tracking
* C_SB ~2 pF across the string: a reference strike pulls SBOT and the taps with VREF
XCSB VREF SBOT cap_cmim w=36.5u l=36.5u

* ---- dummy comparator-input load on VREF
* so that VREF divides like the outputs on a common-mode step of V_L
XMDUM VSS VREF VSS VSS sg13_lv_nmos w=1.1u l=2.5u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* ---- taps
* TH1:TH0   00  T8   ~27 mV
*           01  T9   ~31 mV
*           10  T10  ~34 mV  default
*           11  T12  ~41 mV
* A mux is two levels of transmission gates. VTAP sits ~0.2 V under VCC, where the PMOS
* carries the gate. The NMOS is nearly off there and is kept so that the gate conducts at any
* level.

* ---- estimated wire loads, shared
XWVR  VREF VSS cparasitic c=10f
XWSB  SBOT VSS cparasitic c=10f
XWT8  T8   VSS cparasitic c=3f
XWT9  T9   VSS cparasitic c=3f
XWT10 T10  VSS cparasitic c=3f
XWT12 T12  VSS cparasitic c=3f
XWTH0 TH0  VSS cparasitic c=5f
XWTH1 TH1  VSS cparasitic c=5f

* ============================================================================
* comparator 1
* ============================================================================
* C_T ~2 pF from VTAP to VREF: VTAP follows VREF at once, before the mux settles
XCT_1 VTAP1 VREF cap_cmim w=36.5u l=36.5u

* ---- select buffers
XIS0B_1 S0B_1 TH0   VCC VSS sg13g2_inv_1
XIS0_1  S0_1  S0B_1 VCC VSS sg13g2_inv_1
XIS1B_1 S1B_1 TH1   VCC VSS sg13g2_inv_1
XIS1_1  S1_1  S1B_1 VCC VSS sg13g2_inv_1

* ---- isolation from the string
* The mux's diffusions sit on these nodes, never on the string. ~4.7 kohm with C_T
* settles VTAP within 1 mV of a new tap in ~50 ns at slow_cold.
XRI8_1 T8 P8_1 VSS rppd w=1u l=18u
XRI9_1 T9 P9_1 VSS rppd w=1u l=18u
XRI10_1 T10 P10_1 VSS rppd w=1u l=18u
XRI12_1 T12 P12_1 VSS rppd w=1u l=18u

* ---- mux
XMNA0_1 P8_1  S0B_1 NA_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA0_1 P8_1  S0_1  NA_1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB0_1 P10_1 S0B_1 NB_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB0_1 P10_1 S0_1  NB_1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA1_1 P9_1  S0_1  NA_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA1_1 P9_1  S0B_1 NA_1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB1_1 P12_1 S0_1  NB_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1_1 P12_1 S0B_1 NB_1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV0_1 NA_1  S1B_1 VTAP1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV0_1 NA_1  S1_1  VTAP1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV1_1 NB_1  S1_1  VTAP1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV1_1 NB_1  S1B_1 VTAP1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- estimated wire loads
XWVTAP1 VTAP1 VSS cparasitic c=20f
XWNA_1 NA_1 VSS cparasitic c=3f
XWNB_1 NB_1 VSS cparasitic c=3f
XWP8_1 P8_1 VSS cparasitic c=3f
XWP9_1 P9_1 VSS cparasitic c=3f
XWP10_1 P10_1 VSS cparasitic c=3f
XWP12_1 P12_1 VSS cparasitic c=3f
XWS0_1 S0_1 VSS cparasitic c=5f
XWS0B_1 S0B_1 VSS cparasitic c=5f
XWS1_1 S1_1 VSS cparasitic c=5f
XWS1B_1 S1B_1 VSS cparasitic c=5f

* ============================================================================
* comparator 2
* ============================================================================
XCT_2 VTAP2 VREF cap_cmim w=36.5u l=36.5u

* ---- select buffers
XIS0B_2 S0B_2 TH0   VCC VSS sg13g2_inv_1
XIS0_2  S0_2  S0B_2 VCC VSS sg13g2_inv_1
XIS1B_2 S1B_2 TH1   VCC VSS sg13g2_inv_1
XIS1_2  S1_2  S1B_2 VCC VSS sg13g2_inv_1

* ---- isolation from the string
XRI8_2 T8 P8_2 VSS rppd w=1u l=18u
XRI9_2 T9 P9_2 VSS rppd w=1u l=18u
XRI10_2 T10 P10_2 VSS rppd w=1u l=18u
XRI12_2 T12 P12_2 VSS rppd w=1u l=18u

* ---- mux
XMNA0_2 P8_2  S0B_2 NA_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA0_2 P8_2  S0_2  NA_2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB0_2 P10_2 S0B_2 NB_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB0_2 P10_2 S0_2  NB_2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA1_2 P9_2  S0_2  NA_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA1_2 P9_2  S0B_2 NA_2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB1_2 P12_2 S0_2  NB_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1_2 P12_2 S0B_2 NB_2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV0_2 NA_2  S1B_2 VTAP2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV0_2 NA_2  S1_2  VTAP2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV1_2 NB_2  S1_2  VTAP2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV1_2 NB_2  S1B_2 VTAP2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- estimated wire loads
XWVTAP2 VTAP2 VSS cparasitic c=20f
XWNA_2 NA_2 VSS cparasitic c=3f
XWNB_2 NB_2 VSS cparasitic c=3f
XWP8_2 P8_2 VSS cparasitic c=3f
XWP9_2 P9_2 VSS cparasitic c=3f
XWP10_2 P10_2 VSS cparasitic c=3f
XWP12_2 P12_2 VSS cparasitic c=3f
XWS0_2 S0_2 VSS cparasitic c=5f
XWS0B_2 S0B_2 VSS cparasitic c=5f
XWS1_2 S1_2 VSS cparasitic c=5f
XWS1B_2 S1B_2 VSS cparasitic c=5f

* ============================================================================
* comparator 3
* ============================================================================
XCT_3 VTAP3 VREF cap_cmim w=36.5u l=36.5u

* ---- select buffers
XIS0B_3 S0B_3 TH0   VCC VSS sg13g2_inv_1
XIS0_3  S0_3  S0B_3 VCC VSS sg13g2_inv_1
XIS1B_3 S1B_3 TH1   VCC VSS sg13g2_inv_1
XIS1_3  S1_3  S1B_3 VCC VSS sg13g2_inv_1

* ---- isolation from the string
XRI8_3 T8 P8_3 VSS rppd w=1u l=18u
XRI9_3 T9 P9_3 VSS rppd w=1u l=18u
XRI10_3 T10 P10_3 VSS rppd w=1u l=18u
XRI12_3 T12 P12_3 VSS rppd w=1u l=18u

* ---- mux
XMNA0_3 P8_3  S0B_3 NA_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA0_3 P8_3  S0_3  NA_3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB0_3 P10_3 S0B_3 NB_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB0_3 P10_3 S0_3  NB_3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA1_3 P9_3  S0_3  NA_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA1_3 P9_3  S0B_3 NA_3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB1_3 P12_3 S0_3  NB_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1_3 P12_3 S0B_3 NB_3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV0_3 NA_3  S1B_3 VTAP3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV0_3 NA_3  S1_3  VTAP3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV1_3 NB_3  S1_3  VTAP3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV1_3 NB_3  S1B_3 VTAP3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- estimated wire loads
XWVTAP3 VTAP3 VSS cparasitic c=20f
XWNA_3 NA_3 VSS cparasitic c=3f
XWNB_3 NB_3 VSS cparasitic c=3f
XWP8_3 P8_3 VSS cparasitic c=3f
XWP9_3 P9_3 VSS cparasitic c=3f
XWP10_3 P10_3 VSS cparasitic c=3f
XWP12_3 P12_3 VSS cparasitic c=3f
XWS0_3 S0_3 VSS cparasitic c=5f
XWS0B_3 S0B_3 VSS cparasitic c=5f
XWS1_3 S1_3 VSS cparasitic c=5f
XWS1B_3 S1B_3 VSS cparasitic c=5f
.ends thr_string
