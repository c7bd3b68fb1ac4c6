# lerset_sensor datasheet

lerset_sensor is a single-event transient monitor for the receive chain of an S-band radio at 2.2
GHz, built as transistor-level IP on IHP SG13G2. It watches the LNA output through one SiGe HBT
power detector with three output paths and one shared reference path. Each path is read as V_REF −
V_OUT against its own tap of one threshold string, three continuous-time comparators give the raw
flags, and a 2-of-3 vote sets a sticky event latch. A strike transient at the LNA output raises the
voted flag within 20 ns at every corner, within 3.1 ns in every mismatch sample that was run, also
with every drawn block extracted (section 4.9). A strike on the monitor itself does not, whether it
lands on a detector output, the reference path, the bias, the string, a tap or a comparator, with
the comparator, string and bias as schematics, nor, with every drawn block extracted, a hit on one
output in any of the mismatch samples that were run: 40 at slow_cold and 10 at slow_hot, where
the quiet margin is least, nor without mismatch at fast_cold and the cold crossing (section 4.9).
The exception is a hit
on one path's bases. The bases share the input node with the other paths, so such
a hit moves RF_IN about as much as the specified strike, and the monitor reads it as an input event.
Its critical charge is stated in section 4.5.

## 1. Block diagram

The signal chain is drawn below. det_core, the comparator, thr_string and cmp_bias are drawn
(section 10), the base coil is a lumped model off the core, and the logic comes from the flow.

```
 RF_IN ─50Ω─ base_coil ── X ─┬─ C_S1 ─ B1 ─[14 × npn13G2]─ OUT1 ─┐  OUTk and VREF hang from V_L
 (LNA out)   (13.5 nH, Q 10) ├─ C_S2 ─ B2 ─[14 × npn13G2]─ OUT2 ─┤  through R_C ‖ C_C, nothing
                             └─ C_S3 ─ B3 ─[14 × npn13G2]─ OUT3 ─┤  else on VREF: τ_REF ≈ τ_C
 IBIAS ─ QB (28, diode), C_BB ─ R_S ─ BB (C_ST 59 pF) ─ R_B (13 kΩ) to B1..3, R_Bref + R_BX to BR
         reference: BR ─[31 × npn13G2]─ SBOT ─ rppd string ─ VREF ─┤
         V_L = VCC − R_L·ΣI, C_VL (59 pF) to VCC                    │
         ICMP sink (4 units on IBIAS) → cmp_bias → VBN              ▼
 thr_string: 26 half units; each comparator its own isolation resistors (25 kΩ), mux (TH1:0)
             and VTAPk, held by its own C_T (6 pF) to VR_k, a copy of R_C ‖ C_C from V_L
 comparator k: INP = VTAPk, INN = OUTk; RAWk high when V_REF − V_OUTk passes tap + 5–6.5 mV
 lerset_logic: FLAG = 2 of 3, EVENT set by FLAG and cleared by CLR's rising edge
```

The blocks and their files are listed in the next table.

| block | source | contents |
|---|---|---|
| base_coil | ip/base_coil.spice | off-core base coil, lumped (13.5 nH, Q = 10 at 2.2 GHz), 30 fF of substrate capacitance at each end |
| det_core | ip/det_core.spice, layout/det_core.tcl | bias mirror QB (28 units) on IBIAS with C_BB (29.6 pF), base feed star BB (R_S ≈ 2.2 kΩ, C_ST 58.8 pF to VSS), three output paths of 14 npn13G2 units (R_B ≈ 13 kΩ, C_S 1.1 pF, R_C 1.07 kΩ at 27 °C ‖ C_C 0.40 pF, each half of R_C 470 Ω of rsil in series with rppd, so that the outputs' load falls ~4 % against the reference's at −40 °C and rises ~4 % at 85 °C), reference path of 31 units on R_Bref (8.3 kΩ) and R_BX (10.9 kΩ, which lowers the threshold when β falls, section 6), with R_C/2 ‖ 2·C_C and no other capacitor on VREF, shared load R_L ≈ 0.31 kΩ with C_VL (59 pF) to VCC, ICMP sink (4 units) |
| thr_string | ip/thr_string.spice, layout/thr_string.tcl | 26 rppd half units of ~12 Ω (~1.6 mV each) with C_SB (2 pF) across them, a dummy comparator input on VREF, and for each comparator its own select buffers, four isolation resistors (~25 kΩ), a two-level transmission-gate mux and C_T (6 pF) to its replica node VR_k |
| cmp_bias | ip/cmp_bias.spice, layout/cmp_bias.tcl | 1:1 PMOS mirror of ICMP (~20 µA) into the NMOS diode VBN, VBN hold (2 × 7.3 pF), start-up boost that charges the hold while VBN is low |
| comparator | ip/comparator.spice, layout/comparator.tcl | sg13_lv NMOS pair (58 µm / 0.7 µm a side) on a tail of 24 bias units (~120 µA), PMOS loads (7.5 µm / 0.6 µm) level-shifted through followers with sinks of ~55 µA, 9.18 : 10 PMOS mirrors into an 8 µm / 1 µm NMOS mirror that set a trip point of +5 to +6.5 mV, CMOS output stage, a sense node that holds OUT low while unbiased, no hysteresis |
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

The IP is characterised at the five corners below. Each pairs the MOS process corner with the HBT,
resistor and capacitor corners of the same sense.

| corner | MOS | HBT, rppd, MIM | VCC | temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.20 V | 27 °C |
| slow_cold | ss | wcs | 1.08 V | −40 °C |
| fast_hot | ff | bcs | 1.32 V | 85 °C |
| slow_hot | ss | wcs | 1.08 V | 85 °C |
| fast_cold | ff | bcs | 1.32 V | −40 °C |

The strike used throughout is A·exp(−t/τ)·cos(2πf0·t) with A = 30 mV, τ = 2 ns and f0 = 2.2 GHz, on
a −35 dBm CW tone, both as delivered into a matched 50 Ω load. t counts from the strike's onset, so
its carrier starts at a crest, as charge dumped into the LNA's output tank gives, and every bench
applies it so. The tone grows in over 1 ns from the start of a run. Unless a row says otherwise, the
strike opposes the tone (φ = π): the tone stands at its opposite crest at the strike's onset, which
gives the least response. The live strike that ends every
"stays low" bench only shows that the circuit is still alive, and it is applied in phase with the
tone. A hit on one of the monitor's own nodes is a double-exponential current of 0.3 pC with 20 ps
rise and 200 ps fall.

## 4. Electrical characteristics

All figures in this section come from one run, `signoff run signoff/lerset.toml` in the clean-clone
CI run of d2073c0 (2026-12-27, empty HOME), except the corners at which phase_delay and vtap_min do
not run (section 4.2), the quiet_cold samples of section 4.8, which run outside CI and come from the
same configuration in the clean-clone CI run of 02bfb77 on the same netlists, and section 4.9,
which comes from `signoff run signoff/window.toml` in the CI run of d2073c0. In the run of lerset.toml det_core is
extracted from its layout (capacitance only), the logic is the flow's routed netlist in kit cells,
and the coil, string, comparators and bias are schematics without wire loads. In the run of
window.toml every drawn block is extracted. Every bench runs ngspice's trapezoidal rule at a 20 ps
step with reltol 1e-4 and trtol 20, on ngspice's sparse solver. Flags are given as the peak of the
pin voltage over VCC, so a flag rises at 0.8 or more and stays low at 0.2 or less. Rows with samples
use fixed-seed mismatch at tt, except the mismatch rows at the deciding corners (section 4.8), the
strike map's sample decks, which ran at fast_cold, and section 4.9. Figures in bold miss their
limit and stand on the project's pending list. That run held every row at all five corners; CI
now runs some project rows at fewer (section 11). The clean-clone CI run of c9008a6 (2026-12-27)
gave the same figure in every row it runs, in both configurations.

### 4.1 Binding characteristics

The specification's rows are given first, at each corner.

| characteristic (row) | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| voted flag delay, 30 mV strike at φ = π (flag_delay, main_tt) | ≤ 20 ns | 1.86 ns | 1.90 ns | 1.97 ns | 2.40 ns | 1.40 ns |
| the same, 10 samples (flag_delay_mc) | ≤ 20 ns | 1.76–1.96 ns |  |  |  |  |
| 0.3 pC drawn from each output, least struck raw flag (det_out_raw) | ≥ 0.8 | 1.00 | 1.01 | 1.00 | 1.00 | 1.00 |
| 0.3 pC drawn from each output, voted flag (det_out_vote) | ≤ 0.2 | 8.03e-5 | 5.33e-5 | 9.62e-5 | 6.01e-5 | 8.25e-5 |
| 0.3 pC drawn from the reference, highest raw flag (det_ref_raw) | ≤ 0.2 | 1.57e-5 | 2.35e-5 | 2.34e-5 | 2.57e-5 | 1.82e-5 |
| 0.3 pC drawn from the reference, voted flag (det_ref_vote) | ≤ 0.2 | 3.91e-6 | 5.65e-6 | 6.61e-6 | 4.98e-6 | 3.44e-6 |
| 520 ns of −35 dBm tone, voted flag (quiet) | ≤ 0.2 | 1.84e-6 | 2.85e-6 | 4.83e-6 | 1.95e-6 | 1.95e-6 |
| the same, 10 samples (quiet_mc) | ≤ 0.2 | 1.77e-6 to 1.95e-6 |  |  |  |  |
| zero-power offset, mean ± 3σ of 40 samples (offset_p1..3) | ±10 mV | −8.67 to +5.86 mV |  |  |  |  |
| CW differential output at −35 dBm, least path (cw_diff) | ≥ 2 mV | 10.1 mV | 13.9 mV | 6.58 mV | 14.8 mV | 8.4 mV |
| S11 at 2.2 GHz (s11) | ≤ −8 dB | −17.5 dB | −15.8 dB | −12.3 dB | −13.9 dB | −15.6 dB |
| supply current, idle, IBIAS counted (idd) | ≤ 4 mA | 2.21 mA |  |  |  |  |
| path model against transistors, worst path (model_agreement) | ≤ 20 % | 6.76 % | 8.15 % | 5.17 % | 3.47 % | 10.7 % |

The offsets per path are −8.67 to +5.86 mV (path 1), −7.60 to +4.77 mV (path 2) and −7.93 to
+4.58 mV (path 3), over the offset bench's 40 samples on the extracted core, whose collector loads
are in common centroid (section 10). Their mean sits about 1.5 mV negative, V_REF under V_OUT: the
reference's β tracking takes about three units' share off at 27 °C, and a little more (section 6).
The CW differential output is V_REF − V_OUT under the tone, which carries the zero-power offset at
each corner: about +7 mV at slow_hot and −8 mV at fast_cold (section 10.1). The logic's rows are
in section 5.

The stretch rows gate nothing. The offset σ per path and the comparator's own σ are given below.
The comparator's σ comes from its block bench (cmp_offset_sigma, section 4.7).

| characteristic (row) | limit | path 1 | path 2 | path 3 |
|---|---|---|---|---|
| offset σ over 40 samples at tt, extracted det_core (offset_sigma_p1..3) | ≤ 2 mV | **2.42 mV** | **2.06 mV** | **2.09 mV** |
| comparator's own offset σ over 40 samples at tt (cmp_offset_sigma) | ≤ 1.33 mV | **1.67 mV** |  |  |

The 20 mV strike opposing the tone (strike20 bench) raised the vote at no corner. The peak is the
largest one-period mean of V_REF − V_OUT after the strike, less its value with no RF.

| characteristic (row) | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| voted flag delay, 20 mV strike at φ = π (flag_delay_20mv) | ≤ 20 ns | **none** | **none** | **none** | **none** | **none** |
| peak of the 20 mV strike at the outputs, mV |  | 17.2 | 24.0 | 12.7 | 19.3 | 20.9 |

### 4.2 Strike and quiet tone

The project's own rows on the LNA strike and on the quiet tone follow.

| characteristic (row) | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| flag delay over eight strike phases (phase_delay) | ≤ 20 ns | 1.52–1.98 ns (a7e98db) | 1.68–1.94 ns (a7e98db) | 1.49–2.16 ns (a7e98db) | 1.82–2.40 ns | 1.04–1.25 ns (a7e98db) |
| least VTAP during a strike, eight phases (vtap_min) | ≥ 0.73 V | 0.979 V (a7e98db) | 0.846 V | 1.11 V (a7e98db) | 0.868 V (a7e98db) | 1.10 V (a7e98db) |
| least raw flag on the strike (strike_raw) | ≥ 0.8 | 1.00 | 1.01 | 1.00 | 1.00 | 1.00 |
| the same, 10 samples (strike_raw_mc) | ≥ 0.8 | 1.00 |  |  |  |  |
| narrowest raw flag on the strike (strike_raw_width) | ≥ 2 ns | 2.28 ns | 2.69 ns | **1.77 ns** | 2.52 ns | 2.33 ns |
| the same, 10 samples (strike_raw_width_mc) | ≥ 2 ns | **1.94–2.27 ns** |  |  |  |  |
| raw-flag skew (strike_raw_skew) | ≤ 1 ns | 0.00750 ns | 0.00751 ns | 0.0144 ns | 0.0106 ns | 0.00578 ns |
| the same, 10 samples (strike_raw_skew_mc) | ≤ 1 ns | 0.0552–0.222 ns |  |  |  |  |
| EVENT after the strike (event_set) | ≥ 0.8 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 |
| 520 ns of tone, highest raw flag (quiet_raw) | ≤ 0.2 | 1.35e-5 | 2.09e-5 | 1.89e-5 | 1.45e-5 | 1.74e-5 |
| the same, 10 samples (quiet_raw_mc) | ≤ 0.2 | 1.29e-5 to 1.50e-5 |  |  |  |  |
| quiet margin to the comparators' trip point (quiet_margin) | ≥ 5 mV | 14.7 mV | 10.78 mV | 18.5 mV | 9.1 mV | 16.5 mV |
| f0 ripple over the quiet margin (ripple_share) | ≤ 0.25 | **0.770** | **1.18** | **0.571** | **0.894** | **0.96** |
| threshold at the default tap, mean ± 3σ of 40 (thr_mv) | 16.9 to 21.9 mV | 18.1–20.4 mV |  |  |  |  |
| noise at the comparator pins, rms, estimate from .noise (noise) | ≤ 0.5 mV rms | 0.207 mV | 0.209 mV | 0.210 mV | 0.201 mV | 0.211 mV |

phase_delay runs at slow_hot only and vtap_min at slow_cold only, the corners that decided each
row at every phase in the signoff run of commit a7e98db. Their figures at the other corners, marked
a7e98db, come from that run, on an earlier design whose strike started at a zero crossing. The
strike opposing the tone (φ = π) is the slowest of the eight phases at slow_hot (2.40 ns, against
1.82 ns in phase with the tone).

### 4.3 Hits on the detector, the bias, a tap and the supply

Each hit below runs under the tone and is followed by a live strike. The bias hits are 0.3 pC pushed
into and drawn from IBIAS, one run a sign, each from rest, and each figure is the worse of the two.

| characteristic (row) | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| output strike, dip at the neighbours' comparator pins (nbr_dip) | ≤ 5 mV | 0.183 mV | 0.269 mV | 0.146 mV | 0.0620 mV | 0.368 mV |
| τ_REF over τ_C, from .ac (tau_ratio) | 0.8 to 1.2 × τ_C | 0.910 | 0.934 | 0.883 | 0.894 | 0.918 |
| 0.3 pC into or out of IBIAS, move of the bases (bases_move) | ≤ 0.5 mV | 0.295 mV | 0.191 mV | 0.420 mV | 0.290 mV | 0.285 mV |
| the same, highest raw flag (bias_strike_raw) | ≤ 0.2 | 1.37e-5 | 2.11e-5 | 1.94e-5 | 1.53e-5 | 1.77e-5 |
| the same, left on the comparator inputs at the live strike (bias_strike_settled) | ≤ 0.5 mV | 0.302 mV | 0.367 mV | 0.197 mV | 0.393 mV | 0.165 mV |
| 0.3 pC drawn from the comparator-bias HBTs, highest raw flag (icmp_strike_raw) | ≤ 0.2 | 1.78e-5 | 2.59e-5 | 2.31e-5 | 2.08e-5 | 2.05e-5 |
| 0.3 pC pushed into VTAP3, move of the other paths' inputs (tap_hit_move) | ≤ 1 mV | 0.634 mV | 0.709 mV | 0.596 mV | 0.471 mV | 0.897 mV |
| the same, move of the other taps against V_L (tap_hit_tap_move) | ≤ 1 mV | 0.616 mV | 0.579 mV | 0.662 mV | 0.543 mV | 0.723 mV |
| the same, raw flags 1 and 2 (tap_hit_raw) | ≤ 0.2 | 7.08e-5 | 3.45e-5 | 8.83e-5 | 4.28e-5 | 1.22e-4 |
| the same, voted flag (tap_hit_vote) | ≤ 0.2 | 6.63e-5 | 4.79e-5 | 7.42e-5 | 5.80e-5 | 9.02e-5 |
| ±0.1 V supply step in 1 ns, highest raw flag (vstep_raw) | ≤ 0.2 | 2.34e-4 | 3.15e-4 | 2.16e-4 | 3.40e-4 | 1.79e-4 |
| the same, voted flag (vstep_vote) | ≤ 0.2 | 1.19e-4 | 1.61e-4 | 1.10e-4 | 1.86e-4 | 8.52e-5 |

VREF is held only by the reference's own load, four of the outputs' R_C and C_C halves to V_L
(R_C/2 with 2·C_C), so it answers a change of the reference current as fast as an output does. The
core_tau bench gives τ_REF = 0.64 / 0.71 / 0.56 / 0.78 / 0.52 ns against τ_C = 0.70 / 0.77 / 0.63 /
0.87 / 0.56 ns at tt / slow_cold / fast_hot / slow_hot / fast_cold.

### 4.4 Strike map

The strike map hits the junction nets of det_core, thr_string, cmp_bias and the comparators one at a
time, under the −35 dBm tone, with 0.3 pC of each polarity that a net's junctions give. Every net
shared by the paths that carries a junction is hit, and each kind of per-path net is hit on one of
the three paths. A hit starts once the vote, the raw flags and the comparator inputs that judge it
have settled within 0.5 mV, and every deck ends with a live strike. A hit on a shared net may raise
no raw flag, and a hit on one path's net may raise that path's raw flag only. The six decks hold 56
hits. One path's bases and the reference bases have their own benches (section 4.5). The table sums
the six decks at each corner.

| characteristic (row) | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| hits that raise the vote, six decks (strike_map1..6_votes) | 0 | 0 | 0 | 0 | 0 | 0 |
| highest raw flag of a shared hit or of another path (strike_map1..6_raw) | ≤ 0.2 | 8.09e-5 | 6.92e-5 | 1.20e-4 | 6.75e-5 | 1.15e-4 |
| hits that start before their judges settle (strike_map1..6_unsettled) | 0 | 0 | 0 | 0 | 0 | 0 |
| live strike after the hits, least (strike_map1..6_late) | ≥ 0.8 | 1.01 | 1.01 | 1.00 | 1.01 | 1.00 |

The hits that move every path run again in four decks, each with 10 mismatch samples at fast_cold,
where the quiet margin was least before each output's load half took its rsil; it is now least at
slow_hot, where the samples do not run (pending list, mismatch_map_corner). The decks run outside
CI (`make mismatch-map`). They are the hits of both polarities on IBIAS, ICMP and VBN, SBOT
pulled down, the base-collector hit from ICMP to IBIAS, a push into the reference bases and a push
into one tap. Over the four decks and their 40 sample runs no hit raised the vote and no hit started
unsettled, the highest raw flag of a shared hit or another path was 5.08e-5 of VCC (sample 2, deck
mc1), and every live strike raised the vote (1.003 of VCC or more).

### 4.5 Hits on a path's bases and on the reference bases

A hit on one path's bases reaches X through its C_S and the other bases within half a carrier
period, and it moves RF_IN about as much as the specified strike. All three paths read it as an
input event, so it is stated as a critical charge, not held to zero votes. The base_hit bench pushes
charge into B2 under the tone (base), or drives the units' base-collector current from OUT2 to B2
(bc), first at 0.3 pC and then by five halvings of [0, 0.3 pC]. The critical charge is the largest
charge that raised no vote. The disturbance is the peak excursion at 0.3 pC with the tone taken out.

| characteristic (row) | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| critical charge, push into B2 (base_hit_qcrit) | ≥ 0.05 pC | 0.0656 pC | **0.0375 pC** | 0.0938 pC | 0.0656 pC | **0.0469 pC** |
| least charge that raised the vote, push into B2, pC |  | 0.0750 | 0.0469 | 0.103 | 0.0750 | 0.0563 |
| critical charge, base-collector hit (base_hit_qcrit_bc) | ≥ 0.05 pC | 0.0656 pC | **0.0469 pC** | 0.0938 pC | 0.0656 pC | 0.0563 pC |
| RF_IN moved by 0.3 pC into B2, mV |  | 30.9 | 26.5 | 33.3 | 34.5 | 25.6 |
| X moved by 0.3 pC into B2, mV |  | 93.3 | 80.8 | 105 | 110 | 72.9 |

A push into the reference bases (BR) raises the reference current, so VREF, the string and every tap
fall. That is the safe direction, but the monitor is blind until the taps come back. The ref_hit
bench pushes 0.3 pC into BR under the tone and then applies 23 live strikes opposing the tone at
delays from 10 to 600 ns. The recovery time is the delay after which every strike raised the vote.

| characteristic (row) | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| 0.3 pC into BR, highest raw flag outside the strikes (ref_hit_raw) | ≤ 0.2 | 1.48e-5 | 5.40e-5 | 3.01e-5 | 2.99e-5 | 5.67e-5 |
| recovery time after the push (ref_hit_recovery) | ≤ 400 ns | **450 ns** | 325 ns | **550 ns** | **550 ns** | 325 ns |
| strikes that raised the vote, of 23 |  | 4 | 8 | 2 | 2 | 8 |

### 4.6 Power-up

The power_on bench ramps VCC from 0 in 50 ns under the tone, with IBIAS drawn from a PMOS mirror on
VCC. The wake-up is counted from VCC valid (0.95 of VCC) as the latest of three times: every raw
flag low, VBN within 2 % of its final value, and each comparator input within 1 mV of its final
value. CLR arms EVENT at the stated wake-up time of 2.3 µs, and a live strike follows 38 ns after
CLR.

| characteristic (row) | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| wake-up from VCC valid (power_on_wake) | ≤ 2300 ns | 1789 ns | 2112 ns | 1450 ns | 1966 ns | 1579 ns |
| raw flags low, ns |  | 1211 | 1731 | 880 | 1363 | 1130 |
| VBN within 2 %, ns |  | 761 | 829 | 690 | 853 | 672 |
| comparator inputs within 1 mV, ns |  | 1789 | 2111 | 1450 | 1967 | 1578 |
| voted flag from CLR to the live strike (power_on_vote) | ≤ 0.2 | 2.68e-6 | 2.79e-6 | 7.59e-6 | 1.93e-6 | 4.68e-6 |
| EVENT from CLR to the live strike (power_on_event) | ≤ 0.2 | 2.47e-6 | 2.96e-6 | 8.05e-6 | 2.05e-6 | 4.90e-6 |
| live strike after power-up, voted flag (power_on_late) | ≥ 0.8 | 1.01 | 1.02 | 1.01 | 1.01 | 1.00 |
| the same, EVENT (power_on_event_set) | ≥ 0.8 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 |
| IBIAS from the PMOS mirror once awake (power_on_ibias) | 133 to 147 µA | 140 µA | 136 µA | 141 µA | 139 µA | 140 µA |

### 4.7 Comparator and its bias

The comparator's block benches run three comparators on one cmp_bias, fed from four npn13G2 units at
20 µA as in det_core. The comparator's tail is 24 units of the bias diode (~120 µA) and each
follower sink about 55 µA, sizes chosen so that the drawn comparator, with its wiring, flags the
strike at slow_hot without mismatch (design failures note, threshold window on the drawn blocks).
In this run the
benches simulate the comparator and cmp_bias as schematics without wire loads. The drawn
comparator's own row, cmp_trip_tied on its extracted netlist at the five corners, is given in
section 10.2, and the bias's rows vbn_current and vbn_settle, under three comparators' VBN gates at
these sizes, in section 10.4.

| characteristic (row) | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| trip point V(INP) − V(INN) at DC (cmp_trip) | 4 to 7 mV | 5.65 mV | 5.03 mV | 6.13 mV | 6.16 mV | 5.00 mV |
| random offset σ, 40 samples (cmp_offset_sigma, stretch) | ≤ 1.33 mV | **1.67** mV |  |  |  |  |
| inputs tied at VCC − 0.12, − 0.2 and − 0.4 V, OUT (cmp_tied) | ≤ 0.2 | 4.72e-7 | 2.27e-7 | 1.64e-5 | 4.48e-7 | 8.22e-7 |
| unbiased, on a 50 ns supply ramp, 20 mV to trip, OUT (cmp_unbiased) | ≤ 0.2 | 6.28e-5 | 7.62e-5 | 6.66e-5 | 8.82e-5 | 5.00e-5 |
| 1 ns pulse 15 mV over the trip point, OUT (cmp_pulse) | ≥ 0.8 | 1.01 | 1.02 | 1.00 | 1.01 | 1.01 |
| 0.3 pC on VBN, ICMP and the start-up sense, OUT (cmp_bias_hit) | ≤ 0.2 | 9.36e-5 | 7.82e-5 | 2.61e-4 | 1.38e-4 | 7.37e-5 |
| VBN forced to 0 with tied inputs, OUT (cmp_vbn_zero) | ≤ 0.2 | 3.09e-8 | −2.21e-8 | 6.55e-6 | −1.85e-8 | 1.74e-6 |
| VBN surged to 1.1 × in 10 ns with tied inputs, OUT (cmp_surge) | ≤ 0.2 | 5.40e-5 | 7.52e-5 | 8.19e-5 | 2.75e-4 | 2.38e-5 |
| VBN surge that tied inputs bear at DC (cmp_surge_dc) | ≥ 1.1 × VBN | ≥ 2.0 × VBN | ≥ 2.0 × VBN | 1.43 × VBN | ≥ 2.0 × VBN | ≥ 2.0 × VBN |

cmp_surge_dc searches up to 2 × VBN, so 2.0 means that tied inputs bore the whole search. The
benches' own checks follow. Every live strike after a stays-low window raised the vote (0.999 of
VCC or more), and every hit integrated to 0.295 to 0.302 pC. The supply step measured 99.9 to
100 mV at the pin, the forced VBN surge 1.10 × VBN, and CLR armed EVENT 2305 ns after VCC valid. The
trip-level ramps of the quiet and tap_quiet benches, which pull one output at a time, raised no vote
(9.41e-5 of VCC at most), and the push into VTAP3 lifted that tap by 280 to 289 mV against V_L.

### 4.8 Mismatch at the deciding corners

The strike and the quiet tone also run with fixed-seed mismatch samples at the corners that decide
them. The strike opposing the tone runs 10 samples at fast_hot, where its peak clears the
threshold least (threshold window note); slow_hot, next, runs 20 samples on the drawn blocks
(section 4.9). The tone's samples in CI are those of section 4.9: 40 at slow_cold and 10 at
slow_hot on the drawn blocks, read over 80 to 110 ns of tone. Sample k runs with the same seed on
every bench and at every corner, and the offset bench's sample k at tt gives the offsets of that
draw.

| characteristic (row) | limit | fast_hot |
|---|---|---|
| voted flag delay, 30 mV strike at φ = π (flag_delay_mc_hot) | ≤ 20 ns | 1.84–2.17 ns |
| least raw flag on the strike (strike_raw_mc_hot) | ≥ 0.8 | 0.999–1.00 |

The strike's samples are listed below. The least raw flag is the lowest of the three paths.

| sample | voted flag delay | least raw flag |
|---|---|---|
| 1 | 2.01 ns | 1.00 |
| 2 | 1.84 ns | 0.999 |
| 3 | 1.93 ns | 1.00 |
| 4 | 2.00 ns | 1.00 |
| 5 | 1.87 ns | 1.00 |
| 6 | 2.05 ns | 0.999 |
| 7 | 1.95 ns | 1.00 |
| 8 | 2.07 ns | 0.999 |
| 9 | 2.17 ns | 0.999 |
| 10 | 2.14 ns | 0.999 |

On the comparator, thr_string and cmp_bias as schematics without wire loads, every raw flag and
the vote rise on every strike at fast_hot. The narrowest raw flag stands 1.15 ns in sample 10,
where it still reaches 0.999 of VCC (the samples' raw-flag widths are not a row; strike_raw_width
runs without mismatch).

The quiet_cold bench reads 500 ns of the −35 dBm tone, then one ramp that pulls the three outputs
down together to read each comparator's trip level, then a live strike in phase with the tone, with
10 samples at fast_cold and at slow_cold. It runs outside CI, in the crossings configuration
(`make crossings`). The figures below come from `signoff run signoff/lerset.toml` in the clean-clone
CI run of 02bfb77, whose netlists this design keeps, with the comparator, thr_string and cmp_bias as
schematics.

| characteristic (row) | limit | slow_cold | fast_cold |
|---|---|---|---|
| 500 ns of tone, voted flag (quiet_mc_cold) | ≤ 0.2 | 2.73e-6 to 3.05e-6 | 1.88e-6 to 2.05e-6 |
| 500 ns of tone, highest raw flag (quiet_raw_mc_cold) | ≤ 0.2 | 1.96e-5 to 2.31e-5 | 1.65e-5 to 1.91e-5 |
| live strike after the tone and the ramp (quiet_late_mc_cold) | ≥ 0.8 | 1.02–1.02 | 1.00–1.01 |

The trip margin below is the least, over the three paths, of the period mean of OUT_k − VTAP_k
under the tone less that comparator's own trip level read on the ramp (trip_margin_mv of the
bench's measurement). It is not a row of its own.

| sample | fast_cold, voted flag | fast_cold, highest raw flag | fast_cold, trip margin | fast_cold, live strike | slow_cold, voted flag | slow_cold, highest raw flag | slow_cold, trip margin | slow_cold, live strike |
|---|---|---|---|---|---|---|---|---|
| 1 | 2.05e-6 | 1.89e-5 | 14.4 mV | 1.01 | 3.05e-6 | 2.18e-5 | 7.83 mV | 1.02 |
| 2 | 1.91e-6 | 1.85e-5 | 12.7 mV | 1.01 | 2.73e-6 | 2.14e-5 | 7.33 mV | 1.02 |
| 3 | 1.93e-6 | 1.68e-5 | 13.5 mV | 1.00 | 2.80e-6 | 2.01e-5 | 7.74 mV | 1.02 |
| 4 | 1.99e-6 | 1.78e-5 | 14.6 mV | 1.00 | 2.88e-6 | 2.09e-5 | 8.97 mV | 1.02 |
| 5 | 1.93e-6 | 1.79e-5 | 12.9 mV | 1.01 | 2.83e-6 | 2.10e-5 | 7.24 mV | 1.02 |
| 6 | 1.92e-6 | 1.73e-5 | 17.5 mV | 1.00 | 2.83e-6 | 2.09e-5 | 11.3 mV | 1.02 |
| 7 | 1.95e-6 | 1.81e-5 | 14.4 mV | 1.01 | 2.83e-6 | 2.15e-5 | 8.63 mV | 1.02 |
| 8 | 1.99e-6 | 1.91e-5 | 15.4 mV | 1.00 | 2.95e-6 | 2.31e-5 | 9.33 mV | 1.02 |
| 9 | 1.90e-6 | 1.69e-5 | 19.1 mV | 1.01 | 2.75e-6 | 2.12e-5 | 13.0 mV | 1.02 |
| 10 | 1.88e-6 | 1.65e-5 | 12.0 mV | 1.01 | 2.75e-6 | 1.96e-5 | 6.48 mV | 1.02 |

Under the tone no raw flag rises in any of the 20 samples, and the least trip margin is 6.48 mV
(sample 10 at slow_cold) and 12.0 mV at fast_cold. `make crossings` on 032a280, which runs these
rows now, gave the same flags and every trip margin within 0.03 mV (doc/crossings.md).

### 4.9 The threshold window on the drawn blocks

The threshold window's configuration runs the whole IP with det_core, the comparator, thr_string
and cmp_bias all extracted (capacitance only), at slow_hot, slow_cold and fast_cold and at two
crossings of the HBT corner against the passives that narrow the window most: ss MOS with wcs HBT
and bcs rppd and MIM at 1.08 V and 85 °C (the hot crossing), and tt MOS with bcs HBT and wcs rppd
and MIM at 1.32 V and −40 °C (the cold crossing). The strike bench runs at the hot end, with 20
samples at slow_hot. The out_hit bench reads the raw flags and the nearest comparator input under
the tone alone (80 to 110 ns), then draws 0.3 pC from each output collector in turn, and ends with
a live strike, with 40 samples at slow_cold and 10 at slow_hot, where the quiet margin is least,
and without mismatch at fast_cold and the cold crossing. The nearest input is the least period mean of OUT_k − VTAP_k, positive
on the safe side of the tie.

| characteristic (row) | limit | slow_hot | hot crossing | slow_cold | fast_cold | cold crossing |
|---|---|---|---|---|---|---|
| voted flag delay, no mismatch (strike_slow_hot) | ≤ 20 ns | 2.54 ns | 2.71 ns |  |  |  |
| narrowest raw flag on the strike, no mismatch, ns |  | 2.57 | 1.87 |  |  |  |
| voted flag delay, 20 samples (strike_slow_hot_mc) | ≤ 20 ns | 2.37–2.88 ns |  |  |  |  |
| least raw flag, 20 samples (strike_slow_hot_raw_mc) | ≥ 0.8 | 1.001–1.002 |  |  |  |  |
| narrowest raw flag, 20 samples, ns |  | 1.79–2.55 |  |  |  |  |
| tone alone, highest raw flag, no mismatch (out_hit_quiet) | ≤ 0.2 |  |  |  | 1.60e-5 | 1.53e-5 |
| the same, 40 samples (out_hit_quiet_slow_cold_mc) | ≤ 0.2 |  |  | 1.90e-5 to 2.21e-5 |  |  |
| the same, 10 samples (out_hit_quiet_slow_hot_mc) | ≤ 0.2 | 1.25e-5 to 2.51e-5 |  |  |  |  |
| nearest comparator input under the tone, mV |  | −0.81 to +3.91 |  | +1.07 to +8.53 | +11.22 | +9.05 |
| 0.3 pC on each output, voted flag, no mismatch (out_hit_vote) | ≤ 0.2 |  |  |  | 8.17e-5 | 7.68e-5 |
| the same, 40 samples (out_hit_vote_slow_cold_mc) | ≤ 0.2 |  |  | 4.14e-5 to 6.37e-5 |  |  |
| the same, 10 samples (out_hit_vote_slow_hot_mc) | ≤ 0.2 | 5.02e-5 to 6.51e-5 |  |  |  |  |
| the same, least struck raw flag, samples 1–10 (out_hit_raw_mc) | ≥ 0.8 | 0.999–1.001 |  | 1.003–1.005 |  |  |
| live strike after the hits, samples 1–10 (out_hit_late_mc) | ≥ 0.8 | 1.013–1.017 |  | 1.015–1.020 |  |  |
| charge of each hit (out_hit_charge) | 0.29 to 0.31 pC |  |  |  | 0.296–0.301 pC |  |

With every drawn block extracted, the specified strike raises every raw flag and the vote without
mismatch at slow_hot and at the hot crossing, and in all 20 samples at slow_hot (the vote in 2.37 to
2.88 ns, the narrowest raw flag 1.79 ns in sample 12). Under the tone alone no raw flag rises, and
no single output hit raises the vote, at fast_cold and the cold crossing without mismatch and in
any of the 40 samples at slow_cold and the 10 at slow_hot. The nearest comparator input under the
tone is that of sample 4 at slow_hot, 0.81 mV past its tie, about 5 mV short of that comparator's
trip point (5 to 6.5 mV plus its own offset); five of the 10 slow_hot samples sit past their tie.
At slow_cold the nearest input lies +1.07 to +8.53 mV from its tie over the 40 samples (mean
+4.27 mV). The CI run of 02bfb77 also ran 10 samples at fast_cold and at the cold crossing: the
nearest input stood +7.39 to +12.55 and +4.55 to +10.58 mV from its tie, no raw flag rose under the
tone and no output hit raised the vote (1.00e-4 of VCC at most). Those samples no longer run, since
slow_cold and slow_hot hold the least margin.

Figures from `signoff run signoff/window.toml` on b57f728 (2026-12-27, a clean clone with an
empty HOME), whose netlists are those of the CI run of d2073c0.

## 5. Logic

The vote and latch obey the function table below. The latch holds EVENT's complement in a flop
clocked by CLR whose asynchronous reset is FLAG, so a FLAG inside a held CLR, or at its rising edge,
is kept.

| FLAG | CLR | EVENT next |
|---|---|---|
| 1 | any | 1 at once, and while FLAG stays high |
| 0 | rising edge | 0 |
| 0 | high, low or falling | unchanged |

EVENT is undefined at power-up until the first CLR edge. FLAG is high while at least two of RAW1..3
are high.

The logic's figures come from the run of section 4, `signoff run signoff/lerset.toml` in the
clean-clone CI run of d2073c0, 2026-12-27, in which det_core is extracted (capacitance only), the other analog
blocks are schematics and the logic is the flow's routed netlist. The bench and the reset test run
the RTL in Icarus. The flow is the kit's stock OpenROAD flow with sg13g2_stdcell, at its slow
(1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a 5 % derate. RAW1..3 to FLAG and to
the latch are bounded to 0.05–1 ns, and CLR clocks the latch.

| characteristic (row) | limit | value |
|---|---|---|
| self-checking bench, failed checks of 114 (logic_bench) | 0 | 0 |
| reset test, unknown outputs after the first CLR edge, 1251 samples (logic_reset) | 0 | 0 |
| routing, antenna and DRC violations of the routed block (flow_violations) | 0 | 0 |
| worst setup slack, slow / fast (flow_setup) | ≥ 0 ns | 0.324 / 0.718 ns |
| worst hold slack, slow / fast (flow_hold) | ≥ 0 ns | 0.388 / 0.132 ns |

The routed block holds 12 kit cells, a tie cell among them, on a 99.4 × 99.1 µm die (the flow's
build that the run simulates). Its netlist replaces the hand-written vote and latch in every
whole-circuit bench. FLAG follows the second raw flag by 0.36 ns at tt. That figure comes from an
older run (logic_cells bench, `signoff sim` at tt on the CI run's clone of commit 32c4440), because
no row of this run uses the logic_cells bench.

## 6. Threshold

The threshold V_REF − V_TAP is set by TH1:0, which selects a node of the 26-unit string for each
comparator's own mux. The figures of this section come from the run of section 4. The table gives
the taps from the thr_dc block bench, whose string (a schematic) runs from 28 sink units at 140 µA
with a stand-in for V_L, and each of its rows holds the tap within 12 % of its value at tt. The last
line gives the default tap in the whole circuit (strike bench), where the reference units carry
less than 5 µA each (I_C in section 7).

| TH1:TH0 | node | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| 00 | H10 | 14.9 to 19 mV | 17.0 mV | 18.4 mV | 15.6 mV | 18.2 mV | 15.9 mV |
| 01 | H11 | 16.4 to 20.9 mV | 18.6 mV | 20.1 mV | 17.2 mV | 19.9 mV | 17.4 mV |
| 10 (default) | H12 | 17.9 to 22.8 mV | 20.4 mV | 22.1 mV | 18.7 mV | 21.8 mV | 19.0 mV |
| 11 | H13 | 19.4 to 24.7 mV | 22.0 mV | 23.8 mV | 20.3 mV | 23.4 mV | 20.6 mV |
| 10, whole circuit | H12 |  | 19.3 mV | 20.1 mV | 19.0 mV | 17.5 mV | 20.2 mV |

In the whole circuit the default tap spans 18.1 to 20.4 mV over 40 mismatch samples at tt (thr_mv,
mean ± 3σ). The reference's 31 bases see R_Bref and R_BX in series (~19 kΩ), whose drop of their
base current takes about three units' share off at 27 °C and grows as β falls. Slow and hot, where
the strike's response is least, the reference current falls: the tap falls and V_REF rises against
V_OUT. With fast HBTs and cold, where the tone's level is highest, both move the other way. At DC
on the schematic, before the outputs' rsil, the threshold, tap less zero-power offset, was 13.4 mV
at slow_hot and 24.3 mV at fast_cold against 20.1 mV at tt, 12.9 mV at ss MOS, wcs HBT, bcs rppd
and MIM, 85 °C and 27.5 mV at tt MOS, bcs HBT, wcs rppd and MIM, −40 °C, 18.8 mV at slow_cold and
22.0 mV at fast_hot (design failures note, threshold window on the drawn blocks). Each output's
load half now starts with 470 Ω of rsil (+3100 ppm/K against rppd's +170 ppm/K), so the outputs'
load falls ~4 % against the reference's at −40 °C and rises ~4 % at 85 °C: V_OUT rises against
V_REF cold and falls hot, which adds about 3 mV to the threshold cold and takes about 3 mV off hot
(design failures note, output hits under the tone at slow_cold). The β tracking is why the
whole-circuit tap at slow_hot lies under that at slow_cold, while thr_dc, which has no R_BX, gives
both alike. A comparator trips when V(INP) − V(INN) passes its
own trip point of +5 to +6.5 mV (section 4.7), so RAWk rises when V_REF − V_OUTk passes the tap by
that much. With its inputs tied a comparator's output stays low, so a common collapse of bias and
threshold raises no raw flag. A new tap settles within 1 mV in 170 to 270 ns over the corners
(thr_dc), since each tap is held by its C_T behind ~25 kΩ.

Every tap is a product setting at the corners where its rows run. Taps 01, 10 and 11 are valid at
all five corners. Tap 00 is stated valid at tt, slow_cold, fast_hot and slow_hot only, and no row
runs it at fast_cold, where its quiet margin was 4.9 mV in a `signoff sim` of tap_quiet on an
earlier design (before the reference tracked β), under the 5 mV row. Each tap is held from the start
of its run. The quiet margin is judged where it is least, at slow_hot and slow_cold, and the
strike at slow_hot, where its response was least before the reference's tracking grew; the
strike's margin is now least at fast_hot, where only the default tap runs (section 11).

| characteristic (row) | corner | limit | 00 | 01 | 10 | 11 |
|---|---|---|---|---|---|---|
| quiet margin to the trip point (tap_quiet_margin) | slow_hot | ≥ 5 mV | 6.95 mV | 7.97 mV | 9.09 mV | 10.4 mV |
| the same, mV | slow_cold |  | 7.65 | 9.14 | 10.8 | 12.4 |
| 160 ns of tone, highest raw flag (tap_quiet_raw) | slow_cold, slow_hot | ≤ 0.2 | 2.02e-5 | 2.07e-5 | 2.09e-5 | 2.11e-5 |
| 30 mV strike, least raw flag (tap_strike_raw) | slow_hot | ≥ 0.8 | 1.00 | 1.00 | 1.00 | 1.00 |
| 30 mV strike, voted flag delay (tap_strike_vote) | slow_hot | ≤ 20 ns | 2.27 ns | 2.34 ns | 2.40 ns | 2.46 ns |

The tap_step bench steps TH1:0 through 10, 00, 01, 11 and back to 10 under the tone, holds each tap
100 ns after its change and then strikes.

| characteristic (row) | limit | fast_cold | slow_hot |
|---|---|---|---|
| highest raw flag (tap_step_raw) | ≤ 0.2 | 4.02e-5 | 3.30e-5 |
| voted flag (tap_step_vote) | ≤ 0.2 | 1.31e-5 | 5.63e-6 |
| least strike at the end of a hold, voted flag (tap_step_late) | ≥ 0.8 | 1.00 | 1.01 |

## 7. Path model

The Verilog-A model model/det_path.va describes one path. The base swing is the port voltage through
a band-pass of peak gain g at f0, less the drop that the bases' own extra input current makes across
the base network. The collector current is I_C·exp(v_be/(n_F·V_T)), and the output obeys C_C·dv/dt =
(i_C − I_C) − v/R_C with v = V_REF − V_OUT. The model bench takes every parameter from block
simulations of base_coil and the extracted det_core at the same corner, then runs the model and the
transistors under the same 30 mV strike at φ = π. The parameters of path 1 and the worst error of
the three paths are listed below. They come from the run of section 4, with det_core extracted
(capacitance only) and base_coil as a schematic. R_C moves with temperature against the reference's
load, since each of its halves starts with rsil. C_C is the effective capacitance at the output,
which includes the HBTs' collector capacitance and the wiring.

| corner | I_C | R_C | C_C | g | n_F | bandwidth | transistor peak | model peak | worst error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 64.2 µA | 1069 Ω | 594 fF | 3.77 | 1.029 | 1.08 GHz | 60.1 mV | 64.0 mV | 6.76 % |
| slow_cold | 62.1 µA | 1125 Ω | 670 fF | 3.48 | 1.022 | 1.10 GHz | 80.6 mV | 87.1 mV | 8.15 % |
| fast_hot | 66.9 µA | 997 Ω | 533 fF | 3.89 | 1.037 | 1.13 GHz | 47.5 mV | 49.9 mV | 5.17 % |
| slow_hot | 58.8 µA | 1237 Ω | 632 fF | 3.80 | 1.039 | 1.02 GHz | 41.7 mV | 43.2 mV | 3.47 % |
| fast_cold | 67.6 µA | 910 Ω | 559 fF | 3.56 | 1.017 | 1.21 GHz | 84.5 mV | 93.3 mV | 10.7 % |

The peaks are those of path 1, measured as the largest one-period mean of V_REF − V_OUT after the
strike less its value with no RF. The model overstates the peak at every corner, most at the cold
corners, where the transistors' peak is largest. The model has no saturation, so it holds only
while the output stays in the range that the transistors were compared over, up to 84.8 mV in this
run. The gain g is also the port-to-base step-up at 2.2 GHz.

## 8. Typical characteristics

The curves below are drawn by tools/datasheet_plots.py (`make plots`) from the CSV files in
doc/curves, which `make curves` and `make responsivity` record. Each plot names its run in a
footnote. They were not recorded again for the design of section 4. The transistor curves come from
commit 797c7b5 and the model curves from commit 1d9497c, an earlier design with a 12.5 nH base coil,
a 13-unit string, a resistively loaded preamp in the comparator and no base feed star. The figures
of the current design for the same quantities are those of sections 4 and 7, and the figures quoted
below the plots come from the run of section 4, `signoff run signoff/lerset.toml` in the
clean-clone CI run of d2073c0, 2026-12-27, with det_core extracted (capacitance only), the other blocks as schematics and
the logic as the flow's routed netlist.

Figure 1 shows the voted flag's delay against the tone's phase at the strike, on transistors
(det_core extracted), for the design of commit 797c7b5. The strike opposing the tone (φ = π) was the
slowest at every corner. Over the eight phases the delay is 1.87 to 2.56 ns at slow_hot in the run
of section 4, with the strike's carrier starting at a crest, and 1.04 to 2.16 ns at the other
corners in the signoff run of commit a7e98db (phase_delay), on an earlier design whose strike started
at a zero crossing. The strike opposing the tone is again the slowest.

![flag delay against strike phase](flag_delay_phase.png)

Figure 2 shows S11 from 1.5 to 3 GHz on transistors, for the design of commit 797c7b5, where S11 was
at most −10 dB from 2.125 to 2.375 GHz at all five corners. With the 13.5 nH coil of the current
design, S11 at 2.2 GHz is −17.5 to −12.3 dB (section 4.1). The band edges of the current design were
not run.

![S11 against frequency](s11.png)

Figure 3 shows the zero-power offset of each path over 40 fixed-seed mismatch samples at tt
(det_core extracted), for the design of commit 797c7b5. The current figures are in section 4.1.

![offset histogram](offset_hist.png)

Figures 4 and 5 show the model's responsivity at commit 1d9497c, the least of the three paths. The
CW output against input power grows as the square of the tone's amplitude up to about −30 dBm. The
strike's peak against its amplitude is drawn at the phases 0, π/2 and π of the −35 dBm tone. The
dashed line marks the highest peak that the model bench had then compared with the transistors
(77.7 mV). Above it the model, which has no saturation, overstates the response. The model's
parameters of the current design are in section 7.

![responsivity against input power](responsivity_power.png)

![responsivity against strike amplitude](responsivity_amplitude.png)

## 9. Typical application

RF_IN connects to the LNA output after its DC block. The input is matched to 50 Ω at 2.2 GHz (S11 in
section 4.1). IBIAS takes 140 µA into the pin. The power-up bench draws it from a PMOS mirror on
VCC, which gave 136 to 141 µA once awake, and every other bench uses an ideal 140 µA source, so the
monitor's behaviour with another current reference is not characterised.

After VCC is valid, the host waits 2.3 µs and then gives one CLR pulse, which defines EVENT as 0.
The comparator bias, the bases behind the base feed star and the taps behind their isolation
resistors settle in series, and the slowest corner took 2091 ns (section 4.6). An unbiased
comparator rests low, but until the taps have settled a raw flag can rise, so EVENT is only defined
after that CLR. The host reads EVENT, and clears it with a rising edge of CLR. A strike that arrives
while CLR is high, or at its edge, is kept.

TH1:0 = 10 is the default tap. A lower tap raises the flag on smaller strikes and with wider raw
flags, but it takes the same millivolts from the quiet margin, which is least at slow_hot. Tap 00
must not be used at fast_cold, where no row runs it (section 6). A change of TH1:0 kicks every VTAP toward the outputs
by up to 6.8 mV for about 2 ns (thr_dc's undershoot: 4.5 / 2.5 / 6.7 / 2.6 / 6.8 mV at tt /
slow_cold / fast_hot / slow_hot / fast_cold), since the mux's charge lands on C_T in series with
its replica's C_C. The tap_step bench saw no raw flag from it at fast_cold and slow_hot, but the
host should clear EVENT after a tap change.

Two kinds of hit on the monitor itself need the host's attention. A hit of more than the critical
charge on one path's bases (0.0375 to 0.0938 pC over the corners, section 4.5) raises the vote as an
LNA strike would, because it moves RF_IN by about the strike's amplitude. A push into the reference
bases lowers every tap, which is the safe direction, but the monitor can miss a strike after it, for
up to 450 ns at tt, 325 ns at slow_cold and fast_cold, and 550 ns at fast_hot and slow_hot
(section 4.5).

## 10. Layout

Four analog blocks are drawn: det_core, the comparator, thr_string and cmp_bias. Each is a Magic
script (layout/BLOCK.tcl) that places kit devices and writes build/layout/BLOCK.gds (`make layout`).
Each has its own sign-off configuration (signoff/BLOCK.toml), which runs the kit's DRC, LVS against
the block's schematic, the extraction (capacitance only) and one bench on the extracted block alone.
Each configuration also plants one layout fault (tests/faults/, applied to a copy), which LVS must
refuse. `make rules` measures LU.b and the wide-line spacing on every GDS. `.ci/run` runs the four
configurations before the whole circuit's. The figures of this section come from `signoff run` of
the four configurations in the clean-clone CI run of d2073c0 (2026-12-27) unless a sentence names
another run, and `make rules` passed on every GDS in the same clone.

The drawn blocks and their own sign-off are listed below.

| block | script | configuration | size | rows on the extracted block | planted fault |
|---|---|---|---|---|---|
| det_core | layout/det_core.tcl | signoff/det_core.toml | 847.9 × 286.5 µm | core_offset | one HBT column of path 1 given to path 2 |
| comparator | layout/comparator.tcl | signoff/comparator.toml | 39.8 × 69.4 µm | cmp_trip_tied | the source strip of the follower XS2 on VSS |
| thr_string | layout/thr_string.tcl | signoff/thr_string.toml | 263.1 × 95.0 µm | thr_tap_default1..3 | the NMOS of the H12 mux gate in each lane on S0 in place of S0B |
| cmp_bias | layout/cmp_bias.tcl | signoff/cmp_bias.toml | 142.4 × 97.8 µm | vbn_current, vbn_settle | one mirror drain of XMP1 given to XMP0 |

In that run every block passed DRC and LVS and met its rows, and LVS refused each planted fault.
`make rules` passed on every GDS in the same clone. The whole-circuit configuration simulates only
det_core extracted. The threshold window's configuration (signoff/window.toml) simulates all four
extracted (section 4.9).

### 10.1 det_core

det_core's HBT array of 17 × 9 sites places the three output paths, the reference, QB and the ICMP
sink in mirrored column pairs about the array's centre, with the outer ring of sites as dummies and
each cell's p+ ring contacted to VSS. The reference's 29th to 31st units take the middle column's
three sites about the array's centre, between the ICMP units. C_VL, C_BB and C_ST are unit arrays of
70 µm MIM squares (8, 4 and 8). The base resistors, R_BX and C_S sit first in the row under the
array, so that the base nets' wiring, which loads X through C_S, stays short. The collector loads
are in common centroid (design review R4-5). Each output's R_C and C_C are two halves in parallel
and the reference's four, in one row of capacitors with a row of resistors under it, ordered D 3 2 1
R R | R R 1 2 3 D and mirrored about one centre, with an end dummy on V_L at each end, so every
output's load shares the reference's centroid. An output half's rsil (0.5 × 33.4 µm) lies 2 µm
below its rppd, joined on Metal2, and takes V_L at its bottom end.

The core_offset bench runs the extracted core alone at zero power, and the row core_offset holds
V_REF − V_OUT1 within ±10 mV as the mean ± 3σ of 40 samples at 27 °C, the specification's condition:
−6.28 to +4.30 mV. The same bench at the other four corners gives −7.27 to +3.33 mV (slow_cold),
−6.89 to +3.69 mV (fast_hot), +1.89 to +12.34 mV (slow_hot) and −12.84 to −2.68 mV (fast_cold)
(`signoff sim` of core_offset on 02bfb77, 2026-12-27), because R_BX moves the mean with β and the
outputs' rsil with temperature: those moves are the threshold's tracking of section 6, positive
(toward trip) where the strike is weakest and negative where the tone is strongest.

![det_core layout](det_core_layout.png)

### 10.2 Comparator

The comparator is drawn in nine rows of kit devices, with channels of Metal3 tracks between the
rows and Metal4 spines that join each net's tracks across them. The tail XMT is two rows of twelve
2 µm fingers that face each other across T, in the bias diode's own finger width, because a wider
finger carries more current per µm at the diode's V_GS. The input pair takes the two rows above as
four two-finger units a side (7.25 µm / 0.7 µm fingers), ordered ABAB over BABA so that both halves
share one centroid, with a dummy on VSS at each end of both rows. The other matched devices are each
drawn whole beside their match: the follower sinks (two 8 µm fingers) beside the followers S1 and
S2, the loads M3 and M4, the mirrors M5 and M6, and M7 and M8 (four 2 µm fingers). Each NMOS row has
a p+ tie to VSS in a channel beside it, and each PMOS row an n+ tie to VCC in its well.
Complementary nets (D1 and D2, G1 and G2) never run on neighbouring tracks, and neither do X and Z
or Z and OUT. The mirror row faces the output stage's NMOS row across one channel that holds X, Y
and Z on Metal2, because those nodes set the comparator's speed. Extracted, the comparator holds 99
MOS, and its wiring puts 4.1 fF on X, 2.2 fF on Z, 7.4 fF on Y and 12.6 fF on each of D1 and D2
(design failures note, comparator layout).

The cmp_trip bench holds the extracted comparator alone at VCC − 0.2 V with its inputs tied, on a
stand-in for cmp_bias's NMOS diode at 20 µA, and sweeps V(INP) − V(INN) away from 0 until OUT
crosses VCC/2. A sample that trips on the wrong side gives a negative trip point. The row
cmp_trip_tied holds the mean ± 3σ of 40 samples within 0 to 11 mV at each of the five corners. It
was 1.38 to 10.02 mV at tt, 1.01 to 9.20 mV at slow_cold, 1.58 to 10.74 mV at fast_hot, 1.74 to
10.69 mV at slow_hot and 0.85 to 9.23 mV at fast_cold.

![comparator layout](comparator_layout.png)

### 10.3 thr_string

thr_string holds three lanes, one for each comparator, each a translated copy of the first, and
the string column on their right. A lane holds C_T (63.2 µm MIM) with its four isolation
resistors beside it, and under it C_R, R_R, the mux and the select buffers (kit inverters,
sg13g2_inv_1). C_R hangs under C_T, and their bottom plates are one Metal5 plate, the replica
node VR_k. The string's 26 units (rppd, 24 µm wide) are stacked at a 2 µm pitch with a dummy at
each end, shorted to VREF and to SBOT, and each tap is the plate that two neighbouring units
share. C_SB sits under the string, and the dummy comparator input on VREF beside its top. The tap
bus runs over the lanes on Metal4 and starts over the first C_T, so that every C_T has the bus
alike above it. The channel of supply, V_L and select tracks runs under the lanes, so that no
select line comes near a tap. Each mux's PMOS well is tied to VCC, and its NMOS have a substrate
tie beside them.

The thr_tap bench feeds the extracted string alone from thr_dc's stand-ins, which are the whole
140 µA through a mirror of 28 to 28 npn13G2 units and V_L at VCC − 0.11 V behind a copy of the
reference's R_C and C_C. With TH1:0 = 10, the rows thr_tap_default1..3 hold V_REF − V_TAPk,
mean ± 3σ of 40 samples at tt, within 17.9 to 22.8 mV, the window of thr_tap10 (20.35 mV within
12 %). Each tap gave a mean of 20.46 mV and σ of 0.52 mV, so 18.90 to 22.02 mV. The three taps
read one string through their own muxes and differ by under 1 µV, and most of σ is the stand-in
mirror's (design failures note, thr_string layout).

![thr_string layout](thr_string_layout.png)

### 10.4 cmp_bias

The two VBN holds (70 µm MIM) sit at the bottom of cmp_bias with their bottom plates abutted. The
NMOS row lies above them on its VSS rail, then a Metal3 channel and the PMOS row under its VCC
rail, and the sense's filter (XRF, 192 µm of rppd in four bars, and XCF) is placed on the right.
The PMOS mirror XMP0 : XMP1 is three diffusions of two 8 µm / 1 µm fingers, an end dummy and an XMP0
finger, XMP1's two, then an XMP0 finger and an end dummy, with every drain at a diffusion's end,
ordered A B B A (A for XMP0, B for XMP1), so that both share one centroid. XMPB is split into
halves of two 12 µm fingers, one each side of the mirror. PMOS fingers stay at 12 µm or less,
since the model's current falls behind W in wider ones. The NMOS diode XMN0 and the sense XMNS are
drawn as 4 and 3 single 2 µm fingers, ordered A B A B A B A, so that both centroids fall on the
middle unit. The n-well is tied along the VCC rail, and a p+ tie under the VSS rail runs the block's
whole width, which keeps every N+ area within about 3 µm of it (LU.b asks 20 µm). Extracted, the
bias holds 21 MOS.

The cmp_vbn bench runs the extracted bias alone on an ICMP sink of four npn13G2 units at 20 µA,
as in det_core, under the VBN gates of three comparators (tail, follower sinks and rest-state
switch, sized as in ip/comparator.spice), with the supply ramped from 0 in 50 ns. The row
vbn_current holds the settled NMOS diode current within 18 to 22 µA (10 % of the sink). The row
vbn_settle asks that VBN come within 2 % of its final value by 2300 ns after VCC valid, the
stated wake-up, in which power_on_wake counts it. The current was 20.02 to 20.72 µA over the five
corners, and VBN settled in 25.5 to 89.9 ns.

![cmp_bias layout](cmp_bias_layout.png)

### 10.5 Logic

The logic's block from the flow measures 99.4 × 99.1 µm (a 64 µm core).

## 11. What is not verified

The following points are not verified, or are verified only in part.

- det_core, the comparator, thr_string and cmp_bias are drawn, and each passes DRC, LVS and its
  own rows alone (section 10). No layout of the whole IP exists, so DRC and LVS of the whole and
  the wiring between the blocks are not checked.
- The whole-circuit benches of signoff/lerset.toml simulate det_core extracted from its layout, the
  comparator, thr_string and cmp_bias as schematics without wire loads, the base coil as its lumped
  model, and the logic as the flow's routed netlist with its own extracted net capacitances.
  Extracted, the three blocks make a whole-circuit run 1.6 to 2.8 times longer (99 MOS in a
  comparator against the schematic's 26, and 21 in cmp_bias against 13), which would take CI past
  two hours. Only the threshold window's configuration (section 4.9) runs every drawn block
  extracted, on the strike at slow_hot and at the hot crossing and on the output hits, with
  mismatch at slow_hot and slow_cold and without at fast_cold and the cold crossing. The item stands on the pending list (drawn_blocks_in_benches).
- The drawn blocks are extracted for capacitance only. Wiring resistance is not extracted, and Magic
  extracts no inductance.
- The base coil is a lumped model (13.5 nH, Q = 10), because the kit has no inductor model for
  ngspice.
- Noise is an estimate from .noise at the quiescent point. ngspice has no periodic noise analysis
  and its devices are silent in a transient, so no transient run includes noise.
- Mismatch runs at tt (10 samples on the strike and quiet rows, 40 on the offsets, the default
  tap and the comparator's trip point), at the deciding corner of the strike (10 samples at
  fast_hot, section 4.8), in the strike map's sample decks at fast_cold (outside CI since the
  CI-time cut below, `make mismatch-map`), and in the threshold
  window's configuration (20 samples of the strike at slow_hot; of the output hits 40 at slow_cold
  and 10 at slow_hot, section 4.9). The 500 ns of tone with 10 samples at fast_cold and slow_cold
  (quiet_cold) runs outside CI in the crossings configuration, and the output hits' 10 samples at
  fast_cold and at the cold crossing ran in the CI run of 02bfb77, not since. Every other row runs
  at its corners without mismatch. The strike map's samples run at fast_cold, chosen when the quiet margin was least
  there; it is now least at slow_hot (pending, mismatch_map_corner).
- CI runs the project's rows on the long whole-circuit benches only where they were decided in
  the five-corner run of section 4: power_on and base_hit at slow_cold, ref_hit, tap_quiet and
  the six strike map decks at slow_hot, tap_hit at fast_cold, bias_strike at fast_hot and
  slow_hot, vstep and icmp_strike at slow_hot and fast_cold. The other corners are left out for
  CI time and run by `make corners`, outside CI; on c9008a6 it gave every figure of section 4
  at those corners again. `make mismatch-map` runs the strike map's sample decks, and on
  c9008a6 gave the figures of section 4.8 again.
- The corner crossings of `make crossings` (doc/crossings.md) run outside CI. They are the block
  benches thr_dc, cmp_step and logic_cells and the whole-circuit cw, s11 and strike benches at six
  crossings of process, passives, supply and temperature, each run once without mismatch, and the
  quiet bench with 10 mismatch samples at fast_cold for the trip margin and the live strike after
  the tone (quiet_margin_mc and quiet_late_mc), and since d2073c0 the quiet_cold bench with 10
  samples at fast_cold and slow_cold (section 4.8). The HBT corner moves with the passives, so slow HBTs
  with low-resistance rppd and fast HBTs with high-resistance rppd are not among these crossings.
  Those two run in CI in the threshold window's configuration. In the last run of `make
  crossings`, on 032a280 (2026-12-27, det_core extracted for capacitance only, 123 of 128 cases
  pass), the raw flags on the strike stand 1.76 and 1.61 ns at fast_hot_lv and ss_bcs_hot against
  2 ns, where bcs HBTs raise the threshold, and the overdrive budget is missed at those two and at
  ff_wcs_hot (27.4 to 47.9 mV·ns against 60 mV·ns); quiet_margin_mc leaves 11.97 mV in the worst
  of its 10 samples against 5 mV, and quiet_cold keeps every flag low in its 20 samples.
  Every other case holds.
- Rows not met in the runs of section 4, which stand on the pending list:
  - The f0 ripple share of the quiet margin (ripple_share), missed at every corner, 1.18 at worst
    against ≤ 0.25.
  - The narrowest raw flag on the strike opposing the tone (strike_raw_width), missed at fast_hot
    (1.77 ns against ≥ 2 ns) and in samples 6 and 8 at tt (1.94 ns at worst).
  - The recovery after a push into the reference bases (ref_hit_recovery), missed at tt (450 ns),
    fast_hot and slow_hot (550 ns), against ≤ 400 ns.
  - The critical charge of a hit on one path's bases (base_hit_qcrit and base_hit_qcrit_bc), 0.0375
    to 0.0469 pC at slow_cold and fast_cold against ≥ 0.05 pC.
- Budgets of the plan that are not rows are missed as well. The strike's overdrive above the tap at
  the pins is 28.1 to 81.6 mV·ns over the corners (strike bench) against 60 mV·ns, and the
  port-to-base step-up g on path 1 is 3.48 to 3.89 (model bench) against 4, both in the run of
  section 4. The quiet margin at slow_hot and slow_cold, and the strike margin at fast_hot and
  slow_hot, are short of the guards that the plan sizes against every offset
  (threshold window note, budget at every corner).
- The tap rows (tap_strike, tap_step) judge the strike at slow_hot. Since the reference's β
  tracking grew, the strike's margin is least at fast_hot (19.8 mV against 22.1 mV at slow_hot),
  where only the default tap runs, and taps 11 and 01 are not run on the strike there.
- The path model has no saturation. It was compared with the transistors under the 30 mV strike
  only, up to a peak of 84.8 mV, and its curves above that level are not checked.
- The model bench compares the model with base_coil and det_core alone, whose outputs carry small
  gate stand-ins in place of the comparators' inputs. Its peaks therefore sit above the whole
  circuit's strike response, and the model's C_C does not include the comparators.
- Power-up is simulated with one supply ramp (from 0 in 50 ns) and IBIAS from a PMOS mirror that
  rises with the supply. Slower ramps, a supply that dips and recovers, and an IBIAS that arrives
  after VCC are not simulated.
- The strike map hits each net at 0.3 pC only and states no critical charge for the nets that raise
  no vote. Each kind of per-path net is hit on one of the three paths. The logic's cells, FLAG,
  EVENT and the input pins are not struck.
- A hit on one path's bases is an input event. Its critical charge is stated (section 4.5), and a
  larger hit raises the vote.
- Tap 00 is not stated valid at fast_cold (section 6).
- The curves of section 8 show an earlier design and were not recorded again, and FLAG's delay
  behind the second raw flag (section 5) comes from an older run.
- The logic block's KLayout density and coverage rules are not counted, because they are met at chip
  level after fill.
- Stretch rows gate nothing and are missed in part (section 4.1 and 4.7).
