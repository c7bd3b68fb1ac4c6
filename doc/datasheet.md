# lerset_sensor datasheet

lerset_sensor is a single-event transient monitor for the receive chain of an S-band radio at
2.2 GHz, built as transistor-level IP on IHP SG13G2. It watches the LNA output through one SiGe
HBT power detector with three output paths and one shared reference path. Each path is read as
V_REF − V_OUT against a common threshold string, three continuous-time comparators give the raw
flags, and a 2-of-3 vote sets a sticky event latch. A strike transient at the LNA output raises
the voted flag within 20 ns at every corner, while a strike on one of the detector's own outputs
or on its reference path does not.

## 1. Block diagram

The signal chain is drawn below. Only det_core is laid out. The other blocks are schematics.

```
 RF_IN ─50Ω─ base_coil ── X ─┬─ C_S1 ─ B1 ─[14 × npn13G2]─ OUT1 ─┐  each OUTk and VREF hangs from
 (LNA out)   (L_B 12.5 nH,   ├─ C_S2 ─ B2 ─[14 × npn13G2]─ OUT2 ─┤  V_L through R_C ‖ C_C
              Q = 10)        └─ C_S3 ─ B3 ─[14 × npn13G2]─ OUT3 ─┤  V_L = VCC − R_L·ΣI (C_VL to VCC)
 IBIAS ─ QB (28 units, diode) = V_BB ─ R_B to every base           │
         reference: BR (RF-grounded) ─[28 × npn13G2]─ SBOT         │
                                                                   ▼
 thr_string: VREF ─ 13-unit rppd string ─ SBOT, tap by TH1:0 → VTAP
 comparator ×3: INP = VTAP, INN = OUTk → RAWk high when V_REF − V_OUTk > tap − V_os(T)
 lerset_logic: FLAG = 2 of 3 (RAW1..3), EVENT set by FLAG, cleared by CLR's rising edge
 cmp_bias: the detector's ICMP sink (4 HBT units) → VBN for the three comparators
```

The blocks and their files are listed in the next table.

| block | source | contents |
|---|---|---|
| base_coil | ip/base_coil.spice | off-core base coil, lumped (12.5 nH, Q = 10 at 2.2 GHz) |
| det_core | ip/det_core.spice, layout/det_core.tcl | bias mirror QB (28 units), three output paths of 14 and a reference path of 28 npn13G2 units, loads, bypass arrays, ICMP sink (4 units) |
| thr_string | ip/thr_string.spice | 13-unit rppd string, four taps, transmission-gate mux |
| cmp_bias | ip/cmp_bias.spice | PMOS mirror of ICMP into the NMOS diode VBN |
| comparator | ip/comparator.spice | resistively loaded preamp (21 : 16 pair), mirror-load stage, PMOS output stage, inverter, hysteresis |
| lerset_logic | rtl/lerset_logic.sv | vote and sticky latch, simulated in the benches as the flow's routed netlist in kit cells |
| lerset_top | ip/lerset_top.spice | the whole IP |

## 2. Pins

The pins of lerset_top are listed in port order.

| pin | type | function |
|---|---|---|
| VCC | supply | 1.2 V (1.08 to 1.32 V) |
| VSS | supply | ground |
| RF_IN | analog input | 50 Ω, DC-free, from the LNA output after its DC block |
| IBIAS | analog input | bias current into the pin, 140 µA |
| TH0, TH1 | CMOS input | threshold tap select (section 6) |
| CLR | CMOS input | a rising edge clears EVENT |
| RAW1, RAW2, RAW3 | CMOS output | raw flag of each path |
| FLAG | CMOS output | 2-of-3 vote of the raw flags |
| EVENT | CMOS output | sticky event flag |

Every CMOS output is specified with a 20 fF load.

## 3. Operating conditions

The IP is characterised at the five corners below. Each pairs the MOS process corner with the
HBT, resistor and capacitor corners of the same sense.

| corner | MOS | HBT, rppd, MIM | VCC | temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.20 V | 27 °C |
| slow_cold | ss | wcs | 1.08 V | −40 °C |
| fast_hot | ff | bcs | 1.32 V | 85 °C |
| slow_hot | ss | wcs | 1.08 V | 85 °C |
| fast_cold | ff | bcs | 1.32 V | −40 °C |

The strike used throughout is A·exp(−t/τ)·cos(2πf0·t) with A = 30 mV, τ = 2 ns and f0 = 2.2 GHz,
on a −35 dBm CW tone, both as delivered into a matched 50 Ω load. Unless a row says otherwise,
the strike opposes the tone (φ = π), which gives the least response.

## 4. Electrical characteristics

All figures in this section come from one CI run: `.ci/run` on a clean clone of commit
32c4440, 2026-12-24 03:10–03:28 UTC, which ran `signoff run signoff/lerset.toml` and
`signoff run signoff/det_core.toml`. det_core is **extracted** from its layout (capacitance
only). The coil, string, comparators and bias are **schematics**, and the logic is the flow's
routed netlist in kit cells with its extracted net capacitances. Flags are given as the peak of
the pin voltage over VCC. Rows with samples use fixed-seed mismatch at tt.

The binding characteristics are given first, at each corner.

| characteristic (row) | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| voted flag delay, 30 mV strike at φ = π (flag_delay, main_tt) | ≤ 20 ns | 2.57 ns | 2.65 ns | 2.63 ns | 3.70 ns | 1.90 ns |
| the same, 10 samples (flag_delay_mc) | ≤ 20 ns | 2.43–2.69 ns | | | | |
| 0.3 pC on each output, least struck raw flag (det_out_raw) | ≥ 0.8 | 0.9996 | 1.003 | 0.9994 | 0.9998 | 0.9995 |
| 0.3 pC on each output, voted flag (det_out_vote) | ≤ 0.2 | 5.7e-5 | 4.5e-5 | 7.2e-5 | 5.1e-5 | 7.2e-5 |
| 0.3 pC on the reference, highest raw flag (det_ref_raw) | ≤ 0.2 | 1.6e-4 | 2.2e-4 | 2.5e-4 | 2.3e-4 | 1.2e-4 |
| 0.3 pC on the reference, voted flag (det_ref_vote) | ≤ 0.2 | 2.9e-6 | 4.4e-6 | 5.7e-6 | 3.8e-6 | 2.6e-6 |
| 500 ns of −35 dBm tone, voted flag (quiet) | ≤ 0.2 | 1.6e-6 | 2.6e-6 | 4.6e-6 | 1.9e-6 | 1.6e-6 |
| the same, 10 samples (quiet_mc) | ≤ 0.2 | ≤ 1.7e-6 | | | | |
| zero-power offset, mean ± 3σ of 40 samples (offset_p1..3) | ±10 mV | −7.74 to +7.34 mV | | | | |
| CW differential output at −35 dBm, least path (cw_diff) | ≥ 2 mV | 7.98 mV | 13.0 mV | 5.25 mV | 6.11 mV | 11.1 mV |
| S11 at 2.2 GHz (s11) | ≤ −8 dB | −22.8 dB | −24.3 dB | −14.2 dB | −26.8 dB | −15.2 dB |
| supply current, idle, IBIAS counted (idd) | ≤ 4 mA | 1.11 mA | | | | |
| path model against transistors, worst path (model_agreement) | ≤ 20 % | 2.2 % | 1.3 % | 4.8 % | 4.1 % | 0.5 % |

The offsets per path are −6.09 to +7.34 mV (path 1), −7.74 to +6.97 mV (path 2) and −5.57 to
+5.02 mV (path 3). The logic's rows are in section 5.

The project's own characteristics follow, from the same run.

| characteristic (row) | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| flag delay over eight strike phases (phase_delay) | ≤ 20 ns | 2.13–2.57 ns | 2.44–2.65 ns | 1.99–2.63 ns | 2.73–3.70 ns | 1.72–1.90 ns |
| least VTAP during a strike, eight phases (vtap_min) | ≥ 0.73 V | 0.949 V | 0.806 V | 1.093 V | 0.819 V | 1.079 V |
| narrowest raw flag on the strike (strike_raw_width) | ≥ 2 ns | 3.04 ns | 3.15 ns | 3.45 ns | 2.31 ns | 3.23 ns |
| the same, 10 samples (strike_raw_width_mc) | ≥ 2 ns | **1.38**–3.48 ns | | | | |
| raw-flag skew (strike_raw_skew) | ≤ 1 ns | 0.018 ns | 0.011 ns | 0.028 ns | 0.043 ns | 0.013 ns |
| the same, 10 samples (strike_raw_skew_mc) | ≤ 1 ns | 0.09–0.45 ns | | | | |
| EVENT after the strike (event_set) | ≥ 0.8 | 0.9991 | 0.9991 | 0.9992 | 0.9991 | 0.9991 |
| threshold at the default tap, mean ± 3σ of 40 (thr_mv) | 29.5–38.5 mV | 31.6–36.6 mV | | | | |
| quiet margin at the comparator pins (quiet_margin) | ≥ 5 mV | 21.0 mV | 17.7 mV | 21.7 mV | 26.0 mV | 14.2 mV |
| f0 ripple over the quiet margin (ripple_share) | ≤ 0.25 | **0.45** | **0.63** | **0.38** | **0.29** | **0.86** |
| neighbours' dip on an output strike (nbr_dip) | ≤ 5 mV | 1.80 mV | 1.19 mV | 2.38 mV | 1.40 mV | 2.20 mV |
| ±0.1 V supply step in 1 ns, highest raw flag (vstep_raw) | ≤ 0.2 | 6.0e-4 | 8.1e-4 | 6.7e-3 | 1.0e-3 | 4.2e-4 |
| 0.3 pC on the bias mirror, highest raw flag (bias_strike_raw) | ≤ 0.2 | 1.8e-5 | 1.8e-5 | 3.7e-4 | 1.5e-5 | 3.3e-5 |
| 0.3 pC on the comparator bias, highest raw flag (icmp_strike_raw) | ≤ 0.2 | 2.0e-5 | 2.4e-5 | 1.7e-4 | 2.4e-5 | 2.0e-5 |
| tap select stepped under the tone, voted flag (tap_step_vote) | ≤ 0.2 | 3.2e-6 | 3.0e-6 | 6.5e-6 | 2.8e-6 | 3.4e-6 |
| noise at the comparator pins, rms, estimate from .noise (noise) | | 0.24 mV | 0.26 mV | 0.23 mV | 0.24 mV | 0.25 mV |

Figures in bold miss their limit and stand on the project's pending list. After every
"stays low" bench, a 30 mV strike still raises the vote (late_flag_frac 0.999 or more), which
shows that the circuit was alive. The comparator's own random offset is σ = 1.53 mV over 40
samples (cmp_step).

## 5. Logic

The vote and latch obey the function table below. The latch holds EVENT's complement in a flop
clocked by CLR whose asynchronous reset is FLAG, so a FLAG inside a held CLR, or at its rising
edge, is kept.

| FLAG | CLR | EVENT next |
|---|---|---|
| 1 | any | 1 at once, and while FLAG stays high |
| 0 | rising edge | 0 |
| 0 | high, low or falling | unchanged |

EVENT is undefined at power-up until the first CLR edge. FLAG is high while at least two of
RAW1..3 are high.

The logic's figures come from the same CI run. The bench and reset test run the RTL in Icarus.
The flow is the kit's stock OpenROAD flow with sg13g2_stdcell, at its slow (1.08 V, 125 °C) and
fast (1.32 V, −40 °C) Liberty corners with a 5 % derate. RAW1..3 to FLAG and to the latch are
bounded to 0.05–1 ns, and CLR clocks the latch.

| characteristic (row) | limit | value |
|---|---|---|
| self-checking bench, failed checks of 114 (logic_bench) | 0 | 0 |
| reset test, unknown outputs after the first CLR edge, 1251 samples (logic_reset) | 0 | 0 |
| routing, antenna and DRC violations of the routed block (flow_violations) | 0 | 0 |
| worst setup slack, slow / fast (flow_setup) | ≥ 0 ns | 0.324 / 0.718 ns |
| worst hold slack, slow / fast (flow_hold) | ≥ 0 ns | 0.388 / 0.132 ns |

The routed block holds 12 kit cells, a tie cell among them, on a 99.4 × 99.1 µm die. Its netlist
replaces the hand-written vote and latch in every whole-circuit bench. FLAG follows the second
raw flag by 0.36 ns at tt (logic_cells bench, `signoff sim` at tt on the CI run's clone of
commit 32c4440).

## 6. Threshold

The threshold V_REF − V_TAP is set by TH1:0, as listed below (thr_dc bench, `signoff sim` at tt
on the CI run's clone of commit 32c4440, string as schematic). Each comparator applies the tap
less its own built-in offset V_os, about 12 mV at −40 °C, 15 mV at 27 °C and 18 mV at 85 °C, so
the effective threshold falls where the detector responds least.

| TH1 | TH0 | tap at 27 °C |
|---|---|---|
| 0 | 0 | 27.1 mV |
| 0 | 1 | 30.5 mV |
| 1 | 0 | 33.9 mV (default) |
| 1 | 1 | 40.7 mV |

The threshold window that this gives at each corner is in the threshold window note,
section 3.

## 7. Path model

The Verilog-A model model/det_path.va describes one path. The base swing is the port voltage
through a band-pass of peak gain g at f0, less the drop that the bases' own extra input current
makes across the base network. The collector current is I_C·exp(v_be/(n_F·V_T)), and the output
obeys C_C·dv/dt = (i_C − I_C) − v/R_C with v = V_REF − V_OUT. The model bench takes every
parameter from block simulations of base_coil and the extracted det_core at the same corner,
then runs the model and the transistors under the same 30 mV strike at φ = π. The parameters of
path 1 and the agreement in the CI run of commit 32c4440 are listed below. C_C is the effective
capacitance at the output, which includes the HBTs' collector capacitance and the wiring.

| corner | I_C | R_C | C_C | g | n_F | bandwidth | transistor peak | model peak | worst error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 69.8 µA | 1063 Ω | 580 fF | 3.09 | 1.030 | 1.33 GHz | 51.3 mV | 50.1 mV | 2.2 % |
| slow_cold | 69.7 µA | 1158 Ω | 661 fF | 2.95 | 1.023 | 1.31 GHz | 77.5 mV | 76.5 mV | 1.3 % |
| fast_hot | 70.1 µA | 968 Ω | 516 fF | 3.12 | 1.038 | 1.43 GHz | 36.2 mV | 34.5 mV | 4.8 % |
| slow_hot | 69.3 µA | 1177 Ω | 623 fF | 3.17 | 1.041 | 1.23 GHz | 38.2 mV | 36.7 mV | 4.1 % |
| fast_cold | 70.2 µA | 954 Ω | 543 fF | 2.90 | 1.018 | 1.50 GHz | 73.2 mV | 72.8 mV | 0.5 % |

The peaks are those of path 1, measured as the largest one-period mean of V_REF − V_OUT after
the strike less its value with no RF. The model has no saturation, so it holds only while the
output stays in the range that the transistors were compared over.

## 8. Typical characteristics

The curves below are drawn by tools/datasheet_plots.py (`make plots`) from the CSV files in
doc/curves, which `make curves` and `make responsivity` record. Each plot names its run in a
footnote. The transistor curves were recorded at commit 797c7b5 and the model curves at commit
1d9497c, which hold the same design as the CI run.

Figure 1 shows the voted flag's delay against the tone's phase at the strike, on transistors
(det_core extracted). The strike opposing the tone (φ = π) is the slowest at every corner.

![flag delay against strike phase](flag_delay_phase.png)

Figure 2 shows S11 from 1.5 to 3 GHz on transistors. S11 is at most −10 dB from 2.125 to
2.375 GHz at all five corners.

![S11 against frequency](s11.png)

Figure 3 shows the zero-power offset of each path over 40 fixed-seed mismatch samples at tt
(det_core extracted).

![offset histogram](offset_hist.png)

Figures 4 and 5 show the model's responsivity, the least of the three paths. The CW output
against input power grows as the square of the tone's amplitude up to about −30 dBm. The strike's
peak against its amplitude is drawn at the phases 0, π/2 and π of the −35 dBm tone. The dashed
line marks the highest peak that the model bench compared with the transistors (77.7 mV). Above
it the model, which has no saturation, overstates the response.

![responsivity against input power](responsivity_power.png)

![responsivity against strike amplitude](responsivity_amplitude.png)

## 9. Typical application

RF_IN connects to the LNA output after its DC block. The input is matched to 50 Ω at 2.2 GHz
(S11 in section 4 and the curve in section 8). IBIAS takes 140 µA into the pin. Every figure in
this datasheet was obtained with an ideal 140 µA source, so the monitor's behaviour with another
current reference is not characterised.

After power-up, VCC and IBIAS must settle before EVENT is armed. The V_BB bypass in det_core
is sized to settle in about 1 µs, after which one CLR pulse defines EVENT as 0. Power-up itself
is not simulated (section 11). The host reads EVENT, and
clears it with a rising edge of CLR. A strike that arrives while CLR is high, or at its edge, is
kept. TH1:0 = 10 is the default tap. A lower tap raises the flag on smaller strikes, but it takes the
same millivolts from the quiet margin at the fast corners, which is 8.0 to 8.5 mV at the
default tap against the comparators' own trip points (the threshold window note, section 3).

## 10. Layout

det_core is drawn by one Magic script (layout/det_core.tcl) and measures 560 × 265 µm. Its 17 × 9
sites place every output path, the reference and QB on a common centroid, with edge dummies,
each cell's p+ ring contacted to VSS, and C_VL and C_BB as unit arrays of 70 µm MIM squares.

![det_core layout](det_core_layout.png)

The logic's block from the flow measures 99.4 × 99.1 µm (a 64 µm core).

## 11. What is not verified

The following points are not verified, or are verified only in part.

- Only det_core is laid out. The coil, string, comparators, bias and logic are simulated as
  schematics with estimated wire loads, and the logic as the flow's routed netlist with its own
  extracted net capacitances. No layout of the whole IP exists.
- det_core is extracted for capacitance only. Wiring resistance is not extracted, and Magic
  extracts no inductance.
- The base coil is a lumped model (12.5 nH, Q = 10), because the kit has no inductor model for
  ngspice.
- Noise is an estimate from .noise at the quiescent point. ngspice has no periodic noise analysis
  and its devices are silent in a transient, so no transient run includes noise.
- Mismatch is run at tt only (10 samples on the strike and quiet rows, 40 on the offsets). At
  the slow_hot crossing, run outside CI by `make crossings` at commit c85c0b1, the strike
  opposing the tone gave no voted flag in 3 of 10 samples (the crossings table).
- The raw-flag width in the 10 tt samples (1.38 ns in one sample against 2 ns) and the f0 ripple
  share of the quiet margin (0.29 to 0.86 against 0.25) are not met. Three attempts at each are
  recorded in the design failures note, under the rows left open.
- The path model has no saturation. It was compared with the transistors under the 30 mV strike
  only, up to a peak of 77.7 mV, and its curves above that level are not checked.
- The model bench compares the model with base_coil and det_core alone, whose outputs carry
  small gate stand-ins (an estimated 20 fF from their area) where a comparator's input presents
  about 0.13 pF (cmp_step .ac at tt). Its peaks (51.3 mV at tt) therefore sit above the whole
  circuit's strike response, and the model's C_C does not include the comparators.
- Power-up is not simulated. Every bench starts from the operating point and defines EVENT with
  one CLR pulse.
- Strikes are applied at the LNA output, on each detector output, on the reference path, on the
  bias mirror and on the comparator-bias HBTs. Strikes on the string, the comparators' own nodes
  and the logic are not simulated.
- The logic block's KLayout density and coverage rules are not counted, because they are met at
  chip level after fill.
- Stretch rows gate nothing. The 20 mV strike raises no voted flag at any corner, and the offset
  σ is above 2 mV on paths 1 and 2.
