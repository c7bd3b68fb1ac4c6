* det_core: the SiGe HBT power detector with three output paths and one shared reference path
* (pseudo-TMR), its bias mirror and the comparator-bias sink. Drawn core of lerset_sensor.
*
* Ports (architecture, section 3): VCC VSS X IBIAS VREF OUT1 OUT2 OUT3 SBOT ICMP
*   X      RF node after the base coil; feeds the three output bases through C_S1..3
*   IBIAS  bench current into the pin (135 uA); it is the collector of the diode QB and the
*          node V_BB from which every base is biased
*   VREF   reference path's collector load node; SBOT the reference collectors, below the string
*   OUTk   output path k's collector; read as V_REF - V_OUTk
*   ICMP   sinks ~20 uA for the comparator bias (4 units)
*
* Each output path is 9 separate npn13G2 units, the reference path 18 and the mirror QB 27
* (Nx = 1, never m= or a larger Nx): the kit draws the
* whole device's area with 10 % sigma per instance, so matching comes from averaging instances:
* delta = 0.1*sqrt(1/9 + 1/18) = 4.1 % of R_C*I_C against the 18-unit reference (Design review DR-1).
* Every unit runs at ~5 uA (IBIAS/27): each output path carries ~45 uA, the reference ~90 uA.
.subckt det_core VCC VSS X IBIAS VREF OUT1 OUT2 OUT3 SBOT ICMP

* ---- Shared load node V_L = VCC - R_L*sum(I) (level shift for the comparator common mode, DR-3)
* R_L ~ 0.69 kohm carries the four paths (~225 uA): ~0.16 V, so the load drop
* VCC - V_OUT is ~0.2 V with R_C*I_C at slow_cold.
XRL VCC VL VSS rppd w=2u l=5.1u
* C_VL = 4 x 10 pF: holds V_L's dip under a strike's rectified current (mA for ns) to < 0.1 V.
XCVL1 VL VSS cap_cmim w=81.6u l=81.6u
XCVL2 VL VSS cap_cmim w=81.6u l=81.6u
XCVL3 VL VSS cap_cmim w=81.6u l=81.6u
XCVL4 VL VSS cap_cmim w=81.6u l=81.6u

* ---- Input match: C_X is the shunt arm of the L-match with the base coil; 160 fF (10.3 um
* square) sets the match together with the C_S legs (see base_coil).
XCX X VSS cap_cmim w=10.3u l=10.3u

* ---- Bias mirror: QB, 27 units diode-connected through its own R_B, at the paths' 5 uA a unit.
* 27 units, not 9: the threshold V_TH = I_ref*R_tap carries the mirror ratio 9 ref units : QB,
* whose spread is 0.1*sqrt(1/9 + 1/N_QB); with N_QB = 9 that is 4.7 % (thr_mv 3 sigma 4.2 mV
* over 40 samples, offset bench, against 4 mV), with 27 it is 3.8 % (DR-2).
* R_BQ = R_B/3 carries three paths' worth of base current, so every base sees the same drop
* and the mirror ratio is 1:1 per path.
XRBQ IBIAS BQ VSS rppd w=3u l=13.7u
* C_BQ = 3 x (C_S + C_base), so R_BQ*C_BQ = R_B*(C_S + C_base): a mirror strike moves every base
* with one time constant (DR-5).
XCBQ BQ VSS cap_cmim w=40u l=40u
* V_BB bypass 3 x 10 pF (>= 30 pF, DR-5): also the mirror's dominant pole (gm/C ~ 27 MHz).
XCBB1 IBIAS VSS cap_cmim w=81.6u l=81.6u
XCBB2 IBIAS VSS cap_cmim w=81.6u l=81.6u
XCBB3 IBIAS VSS cap_cmim w=81.6u l=81.6u
XQB1 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB2 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB3 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB4 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB5 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB6 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB7 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB8 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB9 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB10 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB11 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB12 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB13 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB14 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB15 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB16 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB17 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB18 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB19 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB20 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB21 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB22 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB23 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB24 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB25 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB26 IBIAS BQ VSS VSS npn13G2 Nx=1
XQB27 IBIAS BQ VSS VSS npn13G2 Nx=1

* ---- Output path 1: C_S1 couples X to B1; R_B1 biases B1 from V_BB.
* R_B ~ 3.6 kohm: three in parallel through C_S set R_p ~ 1.2-1.3 kohm at X (the L-match target).
XRB1 IBIAS B1 VSS rppd w=1u l=13.7u
* C_S ~ 0.75 pF >= 15 x the base's ~50 fF, so ~94 % of the swing at X reaches the base.
XCS1 X B1 cap_cmim w=22.4u l=22.4u
* R_C ~ 1 kohm: R_C*I_C ~ 44 mV (budget 40-45 mV); w = 2 um for matching.
XRC1 VL OUT1 VSS rppd w=2u l=7.4u
* C_C ~ 1.1 pF: tau_C = R_C*C_C ~ 1.1 ns filters the 2.2 GHz ripple to a few mV and holds a
* strike's peak for the comparator (DR-7).
XCC1 VL OUT1 cap_cmim w=27.1u l=27.1u
XQ1_1 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_2 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_3 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_4 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_5 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_6 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_7 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_8 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ1_9 OUT1 B1 VSS VSS npn13G2 Nx=1

* ---- Output path 2: C_S2 couples X to B2; R_B2 biases B2 from V_BB.
* R_B ~ 3.6 kohm: three in parallel through C_S set R_p ~ 1.2-1.3 kohm at X (the L-match target).
XRB2 IBIAS B2 VSS rppd w=1u l=13.7u
* C_S ~ 0.75 pF >= 15 x the base's ~50 fF, so ~94 % of the swing at X reaches the base.
XCS2 X B2 cap_cmim w=22.4u l=22.4u
* R_C ~ 1 kohm: R_C*I_C ~ 44 mV (budget 40-45 mV); w = 2 um for matching.
XRC2 VL OUT2 VSS rppd w=2u l=7.4u
* C_C ~ 1.1 pF: tau_C = R_C*C_C ~ 1.1 ns filters the 2.2 GHz ripple to a few mV and holds a
* strike's peak for the comparator (DR-7).
XCC2 VL OUT2 cap_cmim w=27.1u l=27.1u
XQ2_1 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_2 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_3 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_4 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_5 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_6 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_7 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_8 OUT2 B2 VSS VSS npn13G2 Nx=1
XQ2_9 OUT2 B2 VSS VSS npn13G2 Nx=1

* ---- Output path 3: C_S3 couples X to B3; R_B3 biases B3 from V_BB.
* R_B ~ 3.6 kohm: three in parallel through C_S set R_p ~ 1.2-1.3 kohm at X (the L-match target).
XRB3 IBIAS B3 VSS rppd w=1u l=13.7u
* C_S ~ 0.75 pF >= 15 x the base's ~50 fF, so ~94 % of the swing at X reaches the base.
XCS3 X B3 cap_cmim w=22.4u l=22.4u
* R_C ~ 1 kohm: R_C*I_C ~ 44 mV (budget 40-45 mV); w = 2 um for matching.
XRC3 VL OUT3 VSS rppd w=2u l=7.4u
* C_C ~ 1.1 pF: tau_C = R_C*C_C ~ 1.1 ns filters the 2.2 GHz ripple to a few mV and holds a
* strike's peak for the comparator (DR-7).
XCC3 VL OUT3 cap_cmim w=27.1u l=27.1u
XQ3_1 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_2 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_3 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_4 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_5 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_6 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_7 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_8 OUT3 B3 VSS VSS npn13G2 Nx=1
XQ3_9 OUT3 B3 VSS VSS npn13G2 Nx=1

* ---- Reference path: 18 units at the paths' 5 uA a unit (90 uA). Its base is RF-grounded by
* C_RB; its collectors sink from SBOT through the threshold string, so the string carries the
* whole reference current (DR-2). 18 units, not 9: the threshold's spread is
* 0.1*sqrt(1/N_ref + 1/N_QB) and each path's offset 0.1*sqrt(1/9 + 1/N_ref): with 9 reference
* units thr_mv missed its 30 +/- 4 mV (3 sigma 4.0-4.2 mV over 40 samples, offset bench).
* R_C at VREF is half an output's R_C and carries twice the current, so V_REF = V_OUT at zero
* power; C_C is doubled so VREF keeps an output's tau_C and follows V_L alike (DR-4).
* R_Bref = R_B/2 carries twice a path's base current (same drop as every base).
XRBR IBIAS BR VSS rppd w=2u l=13.7u
* C_RB = 2 x (C_S + C_base), so R_Bref*C_RB = R_B*(C_S + C_base) (DR-5).
XCRB BR VSS cap_cmim w=32.7u l=32.7u
XRCR VL VREF VSS rppd w=4u l=7.4u
XCCR VL VREF cap_cmim w=38.3u l=38.3u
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

* ---- Comparator-bias sink: 4 units (~20 uA) for cmp_bias, base through its own R_B and C
* like the others, so a mirror strike moves it with the same time constant.
XRBC IBIAS BC VSS rppd w=1u l=13.7u
XCBC BC VSS cap_cmim w=23.1u l=23.1u
XQC_1 ICMP BC VSS VSS npn13G2 Nx=1
XQC_2 ICMP BC VSS VSS npn13G2 Nx=1
XQC_3 ICMP BC VSS VSS npn13G2 Nx=1
XQC_4 ICMP BC VSS VSS npn13G2 Nx=1

* ---- Estimated wire loads (kit cparasitic, follows the corner's cap spread): a few um of
* Metal2-3 routing across the common-centroid array per net.
XWX X VSS cparasitic c=20f
XWB1 B1 VSS cparasitic c=8f
XWB2 B2 VSS cparasitic c=8f
XWB3 B3 VSS cparasitic c=8f
XWBR BR VSS cparasitic c=8f
XWO1 OUT1 VSS cparasitic c=10f
XWO2 OUT2 VSS cparasitic c=10f
XWO3 OUT3 VSS cparasitic c=10f
XWVR VREF VSS cparasitic c=10f
XWSB SBOT VSS cparasitic c=10f
XWVL VL VSS cparasitic c=30f
XWBB IBIAS VSS cparasitic c=30f
XWIC ICMP VSS cparasitic c=10f
.ends det_core
