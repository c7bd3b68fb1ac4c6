* thr_string: the threshold string of lerset_sensor, its tap mux and its tracking capacitors.
*
* Ports (architecture, section 3): VCC VSS VREF SBOT TH0 TH1 VTAP
*   VREF  reference path's collector load node (fed by the reference R_C from V_L)
*   SBOT  bottom of the string: the 18 reference HBT units sink the whole reference current
*         (~90 uA at tt) from here, so the string carries all of it (Design review DR-2)
*   TH1:TH0  CMOS tap select; 10 is the default tap
*   VTAP  selected tap, to the three comparator INP gates
*
* V_TH = V_REF - V_TAP = I_ref * R_tap. Nine identical rppd units of ~56 ohm (5 mV at 90 uA):
*   TH1:TH0 = 00 -> 4 units (~0.22 kohm, ~20 mV)
*             01 -> 5 units (~0.28 kohm, ~25 mV)
*             10 -> 6 units (~0.33 kohm, ~30 mV)  default (project row thr_mv = 30 +/- 4 mV)
*             11 -> 8 units (~0.45 kohm, ~40 mV)
* Whole string 9 units (~0.5 kohm): SBOT sits ~45 mV under VREF, leaving the reference
* collectors their headroom (architecture, section 2).
.subckt thr_string VCC VSS VREF SBOT TH0 TH1 VTAP

* ---- String: identical units, so every tap ratio and R_tap/R_C are set by unit counts.
* w = 8 um (>= 2 um for matching): the kit's 1.5 % rsh sigma and 0.01 um on l and w give
* ~1.6 % per unit, ~0.7 % over the 6 units of the default tap, against 3.1 % from the 18
* reference and 27 mirror HBT units (DR-2). l = 1.45 um: 32.3 ohm/um body + 2 x 4.4 ohm
* heads = 56 ohm, half the 4 um unit (w = 4 um, l = 1 um measured 82.3 ohm on the kit model, tt).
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

* ---- C_SB across the string, 36.5 um square cap_cmim ~2.0 pF: a 0.3 pC strike on the
* reference collectors pulls SBOT by ~0.15 V at most (0.3 pC / 2 pF, hand estimate; bench
* det_ref judges it) instead of collapsing it, and SBOT and the taps move
* with VREF on a common-mode step (DR-4, DR-5).
XCSB VREF SBOT cap_cmim w=36.5u l=36.5u

* ---- C_T from VTAP to VREF, 36.5 um square ~2.0 pF (>= 1 pF, DR-4): VTAP follows VREF at
* once, 2.0/(2.0 + ~0.13 pF: three comparator INP gates of ~35 fF and wire) ~ 0.94, before
* the mux catches up.
XCT VTAP VREF cap_cmim w=36.5u l=36.5u

* ---- Select buffers (kit cells, fed from VCC/VSS): each pin drives one inverter only, and
* the mux gets a true/complement pair from local drivers with clean edges.
XIS0B S0B TH0 VCC VSS sg13g2_inv_1
XIS0  S0  S0B VCC VSS sg13g2_inv_1
XIS1B S1B TH1 VCC VSS sg13g2_inv_1
XIS1  S1  S1B VCC VSS sg13g2_inv_1

* ---- Transmission-gate tree mux. Level 1 by TH0: NA = TH0 ? T5 : T4, NB = TH0 ? T8 : T6.
* Level 2 by TH1: VTAP = TH1 ? NB : NA. The mux carries only gate leakage, so it adds no
* offset; its on-resistance only sets VTAP's settling after a tap change.
* VTAP sits at ~0.85-1.05 V: the PMOS (gate at VSS, V_SG = V_TAP) carries the TG; the NMOS
* (V_GS = VCC - V_TAP ~ 0.2-0.3 V) is nearly off and kept for a TG that conducts at any level.
* PMOS W = 4 um, L = 0.13 um: bench thr_dc gives VTAP within 1 mV of a new tap in 18 ns (tt),
* 30 ns (slow_cold), 13 ns (fast_hot); a trial at W = 8 um gave only 14 / 21 ns (the string,
* C_SB and VREF's R_C*C_C settle too), so 4 um keeps junction C and charge injection lower.
* A tap change dips V_REF - V_TAP by < 0.3 mV below the lower tap (same bench).
* NMOS W = 1 um, L = 0.13 um: minimum-ish, it adds little junction C to the taps.
* Level 1, TH0 = 0: T4 -> NA, T6 -> NB
XMNA0 T8 S0B NA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA0 T8 S0  NA VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB0 T10 S0B NB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB0 T10 S0  NB VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Level 1, TH0 = 1: T5 -> NA, T8 -> NB
XMNA1 T9 S0  NA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA1 T9 S0B NA VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB1 T12 S0  NB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1 T12 S0B NB VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Level 2, TH1 = 0: NA -> VTAP; TH1 = 1: NB -> VTAP
XMNV0 NA S1B VTAP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV0 NA S1  VTAP VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNV1 NB S1  VTAP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV1 NB S1B VTAP VCC sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- Dummy comparator-input load on VREF (DR-4), so VREF divides like the outputs on a
* common-mode step of V_L. Sized (W = 1.1 um, L = 2.5 um, drain/source/bulk at VSS: ~35 fF of
* inverted channel) against the first comparator's INN gate (33-36 fF, kit-model .ac, tt);
* the comparator's pair has since grown to 32 um^2 (~0.13 pF a gate) and the reference C_C
* doubled to 2.2 pF with the 18-unit reference path, so VREF's share, C_C/(C_C + C_load) with
* VTAP's three gates through C_T, is ~0.88 against an output's ~0.89. det_out's nbr_dip_mv
* judges the balance at the comparator pins. Scratch runs with the first cut (V_L stepped
* -50 mV in 0.2 ns) gave OUT - VTAP dips of 8.5 mV with no dummy and 9.4 mV with this one.
XMDUM VSS VREF VSS VSS sg13_lv_nmos w=1.1u l=2.5u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* ---- Estimated wire loads (kit cparasitic, follows the corner's cap spread).
* VREF, SBOT: a few um to det_core's reference column; VTAP: ~100 um to three comparators;
* taps and mux nodes: short runs between the string and the mux; selects: across the mux.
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
