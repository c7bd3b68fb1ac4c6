* ============================================================================
* thr_string.spice  threshold string, tap muxes and tracking capacitors
* ============================================================================
* The 31 reference units sink their whole current (~140 uA) through the string. A comparator
* trips ~5-6 mV past its tap, so the default threshold is ~25 mV at 27 C.
*
* No MOS diffusion touches a net that the three comparators share: the string, VREF, SBOT and
* TH0/TH1 carry only rppd, MIM and gates. Each comparator has its own isolation resistors, mux,
* select buffers and C_T, so a hit on them moves its own VTAP. Charge pushed into a tap drains
* into the string and out through VREF's R_C, slowly enough that the other taps barely move.
.subckt thr_string VCC VSS VREF SBOT VL TH0 TH1 VTAP1 VTAP2 VTAP3

* ---- string, 26 rppd half units of ~12 ohm, ~1.6 mV each at 140 uA
* Identical units, so that tap ratios and R_tap/R_C follow unit counts. 24 um wide for matching.
* Half units because the window between the cold quiet level and the hot strike is ~3 of them.
XR1  VREF H1   VSS rppd w=24u l=0.85u
XR2  H1   H2   VSS rppd w=24u l=0.85u
XR3  H2   H3   VSS rppd w=24u l=0.85u
XR4  H3   H4   VSS rppd w=24u l=0.85u
XR5  H4   H5   VSS rppd w=24u l=0.85u
XR6  H5   H6   VSS rppd w=24u l=0.85u
XR7  H6   H7   VSS rppd w=24u l=0.85u
XR8  H7   H8   VSS rppd w=24u l=0.85u
XR9  H8   H9   VSS rppd w=24u l=0.85u
XR10 H9   H10  VSS rppd w=24u l=0.85u
XR11 H10  H11  VSS rppd w=24u l=0.85u
XR12 H11  H12  VSS rppd w=24u l=0.85u
XR13 H12  H13  VSS rppd w=24u l=0.85u
XR14 H13  H14  VSS rppd w=24u l=0.85u
XR15 H14  H15  VSS rppd w=24u l=0.85u
XR16 H15  H16  VSS rppd w=24u l=0.85u
XR17 H16  H17  VSS rppd w=24u l=0.85u
XR18 H17  H18  VSS rppd w=24u l=0.85u
XR19 H18  H19  VSS rppd w=24u l=0.85u
XR20 H19  H20  VSS rppd w=24u l=0.85u
XR21 H20  H21  VSS rppd w=24u l=0.85u
XR22 H21  H22  VSS rppd w=24u l=0.85u
XR23 H22  H23  VSS rppd w=24u l=0.85u
XR24 H23  H24  VSS rppd w=24u l=0.85u
XR25 H24  H25  VSS rppd w=24u l=0.85u
XR26 H25  SBOT VSS rppd w=24u l=0.85u

* ---- tracking
* C_SB ~2 pF across the string: a reference strike pulls SBOT and the taps with VREF
XCSB VREF SBOT cap_cmim w=36.5u l=36.5u

* ---- dummy comparator-input load on VREF
* so that VREF divides like the outputs on a common-mode step of V_L
XMDUM VSS VREF VSS VSS sg13_lv_nmos w=1.1u l=2.5u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* ---- taps
* TH1:TH0   00  H10  ~16.2 mV
*           01  H11  ~17.8 mV
*           10  H12  ~19.4 mV  default
*           11  H13  ~21.0 mV
* The default balances the quiet margin at fast_cold against the strike at slow_hot, and the
* other taps stay within one or two half units of it.
* A mux is two levels of transmission gates. VTAP sits ~0.2 V under VCC, where the PMOS
* carries the gate. The NMOS is nearly off there and is kept so that the gate conducts at any
* level.

* ============================================================================
* comparator 1
* ============================================================================
* C_T 6 pF to this comparator's own replica node VR, which follows V_L through a copy of an
* output's R_C and C_C, so that VTAP moves with V_L as OUT does (a supply step). 0.3 pC pushed
* into the tap lifts it ~280 mV for ~2 ns (C_T in series with the copy's C_C), then ~50 mV,
* and drains into the string over R_I*C_T ~150 ns: the drain lifts VREF by Q*R_C/2 over that
* time, and the other taps, filtered alike, move < 1 mV.
XCT_1 VTAP1 VR_1 cap_cmim w=63.2u l=63.2u
XRR_1 VL VR_1 VSS rppd w=2u l=7.96u
XCR_1 VL VR_1 cap_cmim w=16.3u l=16.3u

* ---- select buffers
XIS0B_1 S0B_1 TH0   VCC VSS sg13g2_inv_1
XIS0_1  S0_1  S0B_1 VCC VSS sg13g2_inv_1
XIS1B_1 S1B_1 TH1   VCC VSS sg13g2_inv_1
XIS1_1  S1_1  S1B_1 VCC VSS sg13g2_inv_1

* ---- isolation from the string
* The mux's diffusions sit on these nodes, never on the string. ~25 kohm with C_T
* settles VTAP within 1 mV of a new tap in ~270 ns at slow_cold.
XRI10_1 H10 P10_1 VSS rppd w=0.5u l=48u
XRI11_1 H11 P11_1 VSS rppd w=0.5u l=48u
XRI12_1 H12 P12_1 VSS rppd w=0.5u l=48u
XRI13_1 H13 P13_1 VSS rppd w=0.5u l=48u

* ---- mux
XMNA0_1 P10_1  S0B_1 NA_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA0_1 P10_1  S0_1  NA_1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB0_1 P12_1 S0B_1 NB_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB0_1 P12_1 S0_1  NB_1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA1_1 P11_1  S0_1  NA_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA1_1 P11_1  S0B_1 NA_1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB1_1 P13_1 S0_1  NB_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1_1 P13_1 S0B_1 NB_1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV0_1 NA_1  S1B_1 VTAP1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV0_1 NA_1  S1_1  VTAP1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV1_1 NB_1  S1_1  VTAP1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV1_1 NB_1  S1B_1 VTAP1 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ============================================================================
* comparator 2
* ============================================================================
XCT_2 VTAP2 VR_2 cap_cmim w=63.2u l=63.2u
XRR_2 VL VR_2 VSS rppd w=2u l=7.96u
XCR_2 VL VR_2 cap_cmim w=16.3u l=16.3u

* ---- select buffers
XIS0B_2 S0B_2 TH0   VCC VSS sg13g2_inv_1
XIS0_2  S0_2  S0B_2 VCC VSS sg13g2_inv_1
XIS1B_2 S1B_2 TH1   VCC VSS sg13g2_inv_1
XIS1_2  S1_2  S1B_2 VCC VSS sg13g2_inv_1

* ---- isolation from the string
XRI10_2 H10 P10_2 VSS rppd w=0.5u l=48u
XRI11_2 H11 P11_2 VSS rppd w=0.5u l=48u
XRI12_2 H12 P12_2 VSS rppd w=0.5u l=48u
XRI13_2 H13 P13_2 VSS rppd w=0.5u l=48u

* ---- mux
XMNA0_2 P10_2  S0B_2 NA_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA0_2 P10_2  S0_2  NA_2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB0_2 P12_2 S0B_2 NB_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB0_2 P12_2 S0_2  NB_2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA1_2 P11_2  S0_2  NA_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA1_2 P11_2  S0B_2 NA_2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB1_2 P13_2 S0_2  NB_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1_2 P13_2 S0B_2 NB_2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV0_2 NA_2  S1B_2 VTAP2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV0_2 NA_2  S1_2  VTAP2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV1_2 NB_2  S1_2  VTAP2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV1_2 NB_2  S1B_2 VTAP2 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ============================================================================
* comparator 3
* ============================================================================
XCT_3 VTAP3 VR_3 cap_cmim w=63.2u l=63.2u
XRR_3 VL VR_3 VSS rppd w=2u l=7.96u
XCR_3 VL VR_3 cap_cmim w=16.3u l=16.3u

* ---- select buffers
XIS0B_3 S0B_3 TH0   VCC VSS sg13g2_inv_1
XIS0_3  S0_3  S0B_3 VCC VSS sg13g2_inv_1
XIS1B_3 S1B_3 TH1   VCC VSS sg13g2_inv_1
XIS1_3  S1_3  S1B_3 VCC VSS sg13g2_inv_1

* ---- isolation from the string
XRI10_3 H10 P10_3 VSS rppd w=0.5u l=48u
XRI11_3 H11 P11_3 VSS rppd w=0.5u l=48u
XRI12_3 H12 P12_3 VSS rppd w=0.5u l=48u
XRI13_3 H13 P13_3 VSS rppd w=0.5u l=48u

* ---- mux
XMNA0_3 P10_3  S0B_3 NA_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA0_3 P10_3  S0_3  NA_3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB0_3 P12_3 S0B_3 NB_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB0_3 P12_3 S0_3  NB_3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA1_3 P11_3  S0_3  NA_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA1_3 P11_3  S0B_3 NA_3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB1_3 P13_3 S0_3  NB_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1_3 P13_3 S0B_3 NB_3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV0_3 NA_3  S1B_3 VTAP3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV0_3 NA_3  S1_3  VTAP3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV1_3 NB_3  S1_3  VTAP3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV1_3 NB_3  S1B_3 VTAP3 VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends thr_string
