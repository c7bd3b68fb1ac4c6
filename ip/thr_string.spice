* ============================================================================
* thr_string.spice  threshold string, tap mux and tracking capacitors
* ============================================================================
* The 28 reference units sink their whole current (~140 uA) through the string. The
* comparators trip ~12-18 mV before the tap (their built-in offset), so the effective default
* threshold is ~19 mV at 27 C.
.subckt thr_string VCC VSS VREF SBOT TH0 TH1 VTAP

* ---- string, 13 rppd units of ~24 ohm, 3.4 mV each at 140 uA
* Identical units, so that tap ratios and R_tap/R_C follow unit counts. 12 um wide for matching.
XR1 VREF T1 VSS rppd w=12u l=0.85u
XR2 T1 T2 VSS rppd w=12u l=0.85u
XR3 T2 T3 VSS rppd w=12u l=0.85u
XR4 T3 T4 VSS rppd w=12u l=0.85u
XR5 T4 T5 VSS rppd w=12u l=0.85u
XR6 T5 T6 VSS rppd w=12u l=0.85u
XR7 T6 T7 VSS rppd w=12u l=0.85u
XR8 T7 T8 VSS rppd w=12u l=0.85u
XR9 T8 T9 VSS rppd w=12u l=0.85u
XR10 T9 T10 VSS rppd w=12u l=0.85u
XR11 T10 T11 VSS rppd w=12u l=0.85u
XR12 T11 T12 VSS rppd w=12u l=0.85u
XR13 T12 SBOT VSS rppd w=12u l=0.85u

* ---- tracking capacitors
* C_SB ~2 pF across the string: a reference strike pulls SBOT and the taps with VREF
XCSB VREF SBOT cap_cmim w=36.5u l=36.5u
* C_T ~2 pF from VTAP to VREF: VTAP follows VREF at once, before the mux settles
XCT VTAP VREF cap_cmim w=36.5u l=36.5u

* ---- select buffers
XIS0B S0B TH0 VCC VSS sg13g2_inv_1
XIS0  S0  S0B VCC VSS sg13g2_inv_1
XIS1B S1B TH1 VCC VSS sg13g2_inv_1
XIS1  S1  S1B VCC VSS sg13g2_inv_1

* ---- transmission-gate mux
* TH1:TH0   00  T8   ~27 mV
*           01  T9   ~31 mV
*           10  T10  ~34 mV  default
*           11  T12  ~41 mV
* Every tap stays above the quiet floor at fast_cold. VTAP sits ~0.2 V under VCC, where the
* PMOS carries the gate. The NMOS is nearly off there and is kept so that the gate conducts at
* any level. With 4 um PMOS, VTAP settles within 1 mV of a new tap in 18-30 ns (thr_dc). 8 um
* was barely faster, with more junction C and charge injection.
XMNA0 T8 S0B NA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA0 T8 S0  NA VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB0 T10 S0B NB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB0 T10 S0  NB VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA1 T9 S0  NA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA1 T9 S0B NA VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB1 T12 S0  NB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1 T12 S0B NB VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV0 NA S1B VTAP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV0 NA S1  VTAP VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV1 NB S1  VTAP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV1 NB S1B VTAP VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- dummy comparator-input load on VREF
* so that VREF divides like the outputs on a common-mode step of V_L
XMDUM VSS VREF VSS VSS sg13_lv_nmos w=1.1u l=2.5u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* ---- estimated wire loads
XWVR VREF VSS cparasitic c=10f
XWSB SBOT VSS cparasitic c=10f
XWVT VTAP VSS cparasitic c=20f
XWT10 T10 VSS cparasitic c=3f
XWT12 T12 VSS cparasitic c=3f
XWT9 T9 VSS cparasitic c=3f
XWT8 T8 VSS cparasitic c=3f
XWNA NA VSS cparasitic c=3f
XWNB NB VSS cparasitic c=3f
XWS0 S0 VSS cparasitic c=5f
XWS0B S0B VSS cparasitic c=5f
XWS1 S1 VSS cparasitic c=5f
XWS1B S1B VSS cparasitic c=5f
XWTH0 TH0 VSS cparasitic c=5f
XWTH1 TH1 VSS cparasitic c=5f
.ends thr_string
