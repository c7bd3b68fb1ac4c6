* ============================================================================
* det_core.spice  HBT power detector, three outputs and a reference
* ============================================================================
.subckt det_core VCC VSS X IBIAS VREF OUT1 OUT2 OUT3 SBOT ICMP VL

* ---- shared load node V_L, a port for the taps' C_T
* R_L ~0.31 kohm carries the four paths' 350 uA: load drop ~0.2 V with R_C*I_C at slow_cold
XRL VCC VL VSS rppd w=4u l=4.5u
* C_VL 8 x 7.4 pF to VCC, not VSS: V_L follows a supply step with the comparators' own rail,
* and still holds against a strike's rectified current. Each square stays under MIM.g's 75 um.
XCVL1 VL VCC cap_cmim w=70u l=70u
XCVL2 VL VCC cap_cmim w=70u l=70u
XCVL3 VL VCC cap_cmim w=70u l=70u
XCVL4 VL VCC cap_cmim w=70u l=70u
XCVL5 VL VCC cap_cmim w=70u l=70u
XCVL6 VL VCC cap_cmim w=70u l=70u
XCVL7 VL VCC cap_cmim w=70u l=70u
XCVL8 VL VCC cap_cmim w=70u l=70u

* ---- bias mirror QB, 28 units
* QB's bases sit on IBIAS itself, with no base resistor: a hit pushing charge into a base
* behind R draws about gm*R times that charge from IBIAS, while IBIAS holds it with C_BB and
* the diode's 1/gm (~0.2 kohm).
* IBIAS bypass 4 x 7.4 pF
XCBB1 IBIAS VSS cap_cmim w=70u l=70u
XCBB2 IBIAS VSS cap_cmim w=70u l=70u
XCBB3 IBIAS VSS cap_cmim w=70u l=70u
XCBB4 IBIAS VSS cap_cmim w=70u l=70u
* 28 units: the threshold carries the reference-to-QB ratio, 0.1*sqrt(1/31 + 1/28)
XQB1 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB2 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB3 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB4 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB5 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB6 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB7 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB8 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB9 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB10 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB11 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB12 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB13 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB14 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB15 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB16 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB17 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB18 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB19 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB20 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB21 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB22 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB23 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB24 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB25 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB26 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB27 IBIAS IBIAS VSS VSS npn13G2 Nx=1
XQB28 IBIAS IBIAS VSS VSS npn13G2 Nx=1

* ---- base feed star BB
* A push into IBIAS leaves a bump of area Q/gm there whatever C_BB is. R_S*C_ST ~130 ns
* averages it to ~0.4 mV at the bases for 0.3 pC, and no longer: the star also delays the
* bases at power-up. The 70 bases' ~0.5 uA drops ~1 mV across R_S, alike for every path.
XRS   IBIAS BB VSS rppd w=1u l=8.24u
* C_ST 8 x 7.4 pF
XCST1 BB VSS cap_cmim w=70u l=70u
XCST2 BB VSS cap_cmim w=70u l=70u
XCST3 BB VSS cap_cmim w=70u l=70u
XCST4 BB VSS cap_cmim w=70u l=70u
XCST5 BB VSS cap_cmim w=70u l=70u
XCST6 BB VSS cap_cmim w=70u l=70u
XCST7 BB VSS cap_cmim w=70u l=70u
XCST8 BB VSS cap_cmim w=70u l=70u

* ---- output path 1
* R_B ~13 kohm: the three R_B through C_S no longer set R_p at X, so the step-up is ~3.9. The
* ~0.34 pF at X caps it there, and 26 kohm gained 3 % but lost the operating point at slow_cold.
XRB1  BB B1 VSS rppd w=1u l=50u
* C_S 1.1 pF, ~15x the 14 bases with their drawn wiring
XCS1  X B1 cap_cmim w=27.1u l=27.1u
* R_C 1.06 kohm at 70 uA: R_C*I_C ~75 mV, offset sigma ~2.4 mV against 31 reference units
* Two halves in common centroid with the reference's, each 2.13 kohm at 27 C like theirs.
* Each half starts with 470 ohm of rsil (+3100 ppm/K against rppd's +170): the outputs' load
* falls ~4 % against the reference's at -40 C, ~3 mV of quiet margin where slow HBTs take the
* threshold lowest, and rises ~4 % at 85 C, where the strike has margin and the tone is small.
XRT1A VL LD1A VSS rsil w=0.5u l=33.4u
XRC1A LD1A OUT1 VSS rppd w=2u l=12.56u
XRT1B VL LD1B VSS rsil w=0.5u l=33.4u
XRC1B LD1B OUT1 VSS rppd w=2u l=12.56u
* C_C 0.40 pF: tau_C ~0.43 ns, short so that a strike opposing the tone still peaks
* two 0.20 pF halves, 7 um wide to keep the load row and the output tracks short
XCC1A VL OUT1 cap_cmim w=7u l=18.9u
XCC1B VL OUT1 cap_cmim w=7u l=18.9u
* 14 separate units: the kit draws each instance's area with 10 % sigma
XQ1_1 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_2 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_3 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_4 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_5 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_6 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_7 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_8 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_9 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_10 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_11 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_12 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_13 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_14 OUT1 B1 VSS VSS npn13G2 Nx=1

* ---- output path 2
XRB2  BB B2 VSS rppd w=1u l=50u
XCS2  X B2 cap_cmim w=27.1u l=27.1u
XRT2A VL LD2A VSS rsil w=0.5u l=33.4u
XRC2A LD2A OUT2 VSS rppd w=2u l=12.56u
XRT2B VL LD2B VSS rsil w=0.5u l=33.4u
XRC2B LD2B OUT2 VSS rppd w=2u l=12.56u
XCC2A VL OUT2 cap_cmim w=7u l=18.9u
XCC2B VL OUT2 cap_cmim w=7u l=18.9u
XQ2_1 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_2 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_3 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_4 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_5 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_6 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_7 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_8 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_9 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_10 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_11 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_12 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_13 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_14 OUT2 B2 VSS VSS npn13G2 Nx=1

* ---- output path 3
XRB3  BB B3 VSS rppd w=1u l=50u
XCS3  X B3 cap_cmim w=27.1u l=27.1u
XRT3A VL LD3A VSS rsil w=0.5u l=33.4u
XRC3A LD3A OUT3 VSS rppd w=2u l=12.56u
XRT3B VL LD3B VSS rsil w=0.5u l=33.4u
XRC3B LD3B OUT3 VSS rppd w=2u l=12.56u
XCC3A VL OUT3 cap_cmim w=7u l=18.9u
XCC3B VL OUT3 cap_cmim w=7u l=18.9u
XQ3_1 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_2 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_3 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_4 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_5 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_6 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_7 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_8 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_9 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_10 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_11 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_12 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_13 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_14 OUT3 B3 VSS VSS npn13G2 Nx=1

* ---- reference path, 31 units
* R_C and C_C from four output halves each: R_C/2 with 2*C_C. Nothing else holds VREF, so
* tau_REF is tau_C (0.88-0.93 of it with the string's loads, core_tau) and a change of the
* bias reaches both alike.
* R_Bref + R_BX (~19 kohm) drop the 31 units' base current by ~2.5 mV more than R_B drops the
* outputs', which takes about three units' share off at 27 C: V_REF sits ~1 mV under V_OUT at
* zero power there. The drop grows as beta falls, so the reference current, and with it the
* threshold, falls when slow and hot, where the strike's response is least, and rises with fast
* HBTs when cold, where the tone's level is highest: 13.4 mV at slow_hot and 24.3 mV at
* fast_cold against 20.1 mV at tt (tap less zero-power offset, DC, schematic). A longer R_BX
* lowers slow_cold's too, where tap 00 keeps only ~5 mV of quiet margin. Both at 1 um, so each
* stays under R_B's 50 um in the resistor row.
XRBR  BB BRX VSS rppd w=1u l=32u
XRBX  BRX BR VSS rppd w=1u l=42u
* C_RB 2.3 pF. At 0.6 pF (R_Bref + R_BX)*(C_RB + the bases) would equal the paths' base time
* constant and a reference hit would drain sooner, but VREF then answered a bias change at 0.74 to
* 0.82 of tau_C (core_tau), under its 0.8 row.
XCRB  BR VSS cap_cmim w=39u l=39u
XRCR1 VL VREF VSS rppd w=2u l=16.19u
XRCR2 VL VREF VSS rppd w=2u l=16.19u
XRCR3 VL VREF VSS rppd w=2u l=16.19u
XRCR4 VL VREF VSS rppd w=2u l=16.19u
XCCR1 VL VREF cap_cmim w=7u l=18.9u
XCCR2 VL VREF cap_cmim w=7u l=18.9u
XCCR3 VL VREF cap_cmim w=7u l=18.9u
XCCR4 VL VREF cap_cmim w=7u l=18.9u
XQR_1 SBOT BR VSS VSS npn13G2 Nx=1
XQR_2 SBOT BR VSS VSS npn13G2 Nx=1
XQR_3 SBOT BR VSS VSS npn13G2 Nx=1
XQR_4 SBOT BR VSS VSS npn13G2 Nx=1
XQR_5 SBOT BR VSS VSS npn13G2 Nx=1
XQR_6 SBOT BR VSS VSS npn13G2 Nx=1
XQR_7 SBOT BR VSS VSS npn13G2 Nx=1
XQR_8 SBOT BR VSS VSS npn13G2 Nx=1
XQR_9 SBOT BR VSS VSS npn13G2 Nx=1
XQR_10 SBOT BR VSS VSS npn13G2 Nx=1
XQR_11 SBOT BR VSS VSS npn13G2 Nx=1
XQR_12 SBOT BR VSS VSS npn13G2 Nx=1
XQR_13 SBOT BR VSS VSS npn13G2 Nx=1
XQR_14 SBOT BR VSS VSS npn13G2 Nx=1
XQR_15 SBOT BR VSS VSS npn13G2 Nx=1
XQR_16 SBOT BR VSS VSS npn13G2 Nx=1
XQR_17 SBOT BR VSS VSS npn13G2 Nx=1
XQR_18 SBOT BR VSS VSS npn13G2 Nx=1
XQR_19 SBOT BR VSS VSS npn13G2 Nx=1
XQR_20 SBOT BR VSS VSS npn13G2 Nx=1
XQR_21 SBOT BR VSS VSS npn13G2 Nx=1
XQR_22 SBOT BR VSS VSS npn13G2 Nx=1
XQR_23 SBOT BR VSS VSS npn13G2 Nx=1
XQR_24 SBOT BR VSS VSS npn13G2 Nx=1
XQR_25 SBOT BR VSS VSS npn13G2 Nx=1
XQR_26 SBOT BR VSS VSS npn13G2 Nx=1
XQR_27 SBOT BR VSS VSS npn13G2 Nx=1
XQR_28 SBOT BR VSS VSS npn13G2 Nx=1
XQR_29 SBOT BR VSS VSS npn13G2 Nx=1
XQR_30 SBOT BR VSS VSS npn13G2 Nx=1
XQR_31 SBOT BR VSS VSS npn13G2 Nx=1

* ---- comparator-bias sink, 4 units
* bases on IBIAS like QB's, not on BB: a push into them lands on C_BB and QB's 1/gm, which the
* star then averages, where on BB it would lift the detector's bases by Q/C_ST (~5 mV at 0.3 pC).
* ICMP also stays a plain mirror of IBIAS, free of R_S's drop.
XQC_1 ICMP IBIAS VSS VSS npn13G2 Nx=1
XQC_2 ICMP IBIAS VSS VSS npn13G2 Nx=1
XQC_3 ICMP IBIAS VSS VSS npn13G2 Nx=1
XQC_4 ICMP IBIAS VSS VSS npn13G2 Nx=1
.ends det_core
