# lerset_sensor

lerset_sensor is a single-event transient monitor for the receive chain of a spacecraft S-band
radio (2.2 GHz), as transistor-level IP on IHP SG13G2. Its main figure is a voted flag that rises
within 20 ns of a strike transient at the LNA output, while a strike on the detector itself does
not raise it. It uses the triple-output SiGe HBT power-detector technique (pseudo-TMR): one
detector, three output paths and one shared reference path, each path read as V_REF − V_OUT
against one threshold string, three continuous-time comparators and a 2-of-3 vote with a sticky
event latch. It runs from a 1.2 V supply (1.08–1.32 V) over −40 to 85 °C.

## 1. Block diagram

```
 RF_IN ─50Ω─ base_coil ── X ─┬─ C_S1 ─ B1 ─[14 × npn13G2]─ OUT1 ─┐  OUTk and VREF hang from V_L
 (LNA out)   (13.5 nH, Q 10) ├─ C_S2 ─ B2 ─[14 × npn13G2]─ OUT2 ─┤  through R_C ‖ C_C, nothing
                             └─ C_S3 ─ B3 ─[14 × npn13G2]─ OUT3 ─┤  else on VREF: τ_REF ≈ τ_C
 IBIAS ─ QB (28, diode), C_BB ─ R_S ─ BB (C_ST 59 pF) ─ R_B (13 kΩ) to B1..3, R_Bref + R_BX to BR
         reference: BR ─[31 × npn13G2]─ SBOT ─ rppd string ─ VREF ─┤
 thr_string: 26 half units; each comparator its own isolation resistors (25 kΩ), mux (TH1:0)
             and VTAPk, held by its own C_T (6 pF) to VR_k, a copy of an output's R_C ‖ C_C from V_L
 comparator k: INP = VTAPk, INN = OUTk; RAWk high when V_REF − V_OUTk passes tap + 5–6.5 mV
 lerset_logic: FLAG = 2 of 3, EVENT set by FLAG and cleared by CLR's rising edge
```

## 2. Results

The table gives the main rows at the five corners. Every figure comes from `signoff run
signoff/lerset.toml` in the clean-clone CI run of d2073c0 (2026-12-27, empty HOME), whose netlists
and layouts the final commit keeps; the clean-clone CI run of c9008a6 gave the same figure in
every row it runs. In that run det_core is extracted from its layout (capacitance
only), the logic is the flow's routed netlist in kit cells, and the coil, string, comparators and
bias are schematics without wire loads. The strike's carrier starts at a crest, with the tone at
its opposite crest. The datasheet (doc/datasheet.md) has the rest.

| row | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| voted flag after the 30 mV strike at φ = π (flag_delay) | ≤ 20 ns | 1.86 ns | 1.90 ns | 1.97 ns | 2.40 ns | 1.40 ns |
| 0.3 pC on each output: voted flag (det_out_vote) | ≤ 0.2 | 8.0e-5 | 5.3e-5 | 9.6e-5 | 6.0e-5 | 8.3e-5 |
| 0.3 pC on the reference: voted flag (det_ref_vote) | ≤ 0.2 | 3.9e-6 | 5.6e-6 | 6.6e-6 | 5.0e-6 | 3.4e-6 |
| 520 ns of tone: voted flag (quiet) | ≤ 0.2 | 1.8e-6 | 2.8e-6 | 4.8e-6 | 1.9e-6 | 1.9e-6 |
| quiet margin to the comparators' trip point (quiet_margin) | ≥ 5 mV | 14.7 mV | 10.8 mV | 18.5 mV | 9.1 mV | 16.5 mV |
| strike map: hits that vote (strike_map1..6_votes) | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.3 pC into one tap: the other inputs' move (tap_hit_move) | ≤ 1 mV | 0.63 mV | 0.71 mV | 0.60 mV | 0.47 mV | 0.90 mV |
| critical charge on one path's bases (base_hit_qcrit) | ≥ 0.05 pC | 0.066 pC | **0.038 pC** | 0.094 pC | 0.066 pC | **0.047 pC** |
| 0.3 pC on the reference bases: recovery (ref_hit_recovery) | ≤ 400 ns | **450 ns** | 325 ns | **550 ns** | **550 ns** | 325 ns |
| wake-up from VCC valid (power_on_wake) | ≤ 2300 ns | 1789 ns | 2112 ns | 1450 ns | 1966 ns | 1579 ns |
| comparator with its inputs tied (cmp_tied) | ≤ 0.2 | 4.7e-7 | 2.3e-7 | 1.6e-5 | 4.5e-7 | 8.2e-7 |
| ±0.1 V supply step: highest raw flag (vstep_raw) | ≤ 0.2 | 2.3e-4 | 3.1e-4 | 2.2e-4 | 3.4e-4 | 1.8e-4 |
| narrowest raw flag on the strike (strike_raw_width) | ≥ 2 ns | 2.28 ns | 2.69 ns | **1.77 ns** | 2.52 ns | 2.33 ns |
| port-to-base step-up at 2.2 GHz (budget) | ≥ 4 | **3.77** | **3.49** | **3.89** | **3.80** | **3.56** |
| S11 at 2.2 GHz (s11) | ≤ −8 dB | −17.5 dB | −15.8 dB | −12.3 dB | −13.9 dB | −15.6 dB |

The step-up is the model bench's |V_b/V_port| at 2.2 GHz on path 1, from an AC run of base_coil
(schematic) and det_core (extracted) in the same run (the other paths lie within 0.4 %). A hit on
one path's bases is an input event (design review, fifth round, R5-1): 0.3 pC moves RF_IN by about
the size of the specified strike, so base_hit states the charge that raises the vote instead. After
0.3 pC into the reference bases every tap falls, the safe way, and the monitor is blind until the
taps' slow drain has brought them back, for up to 550 ns at fast_hot and slow_hot. Supply current is 2.21 mA at tt in the same run (limit 4 mA).

The reference's 31 units track β (datasheet, section 6): the threshold falls slow and hot, where
the strike's response is least, and rises with fast HBTs and cold, where the tone's level is
highest. Each output's load half starts with 470 Ω of rsil, whose resistance rises with
temperature much faster than the rppd's, so the threshold also rises cold and falls hot by about
3 mV. The strike's margin is least at fast_hot (bcs HBT), and the quiet margin at slow_hot, then
slow_cold (wcs HBT).

The stretch rows gate nothing, and each is missed in the same run. The offset σ on the extracted
core is 2.42, 2.06 and 2.09 mV on paths 1, 2 and 3 against 2 mV (offset_sigma_p1..3, 40 samples at
tt), and the comparator's own σ is 1.67 mV against 1.33 mV (cmp_offset_sigma). The 20 mV strike
opposing the tone raised the vote at no corner (flag_delay_20mv). Its peak at the outputs was 17.2,
24.0, 12.7, 19.3 and 20.9 mV at tt, slow_cold, fast_hot, slow_hot and fast_cold.

The same run carries the mismatch rows at the deciding corners, 10 fixed-seed samples each. The
strike opposing the tone runs at fast_hot, where its peak clears the threshold least; slow_hot,
next, runs 20 samples on the drawn blocks (below). The strike map's sample decks ran at fast_cold
(pending list, mismatch_map_corner); they now run outside CI (`make mismatch-map`).

| row | limit | fast_hot | fast_cold |
|---|---|---|---|
| voted flag after the strike (flag_delay_mc_hot) | ≤ 20 ns | 1.84–2.17 ns |  |
| least raw flag on the strike (strike_raw_mc_hot) | ≥ 0.8 | 0.999–1.000 |  |
| strike map sample decks, highest raw flag (strike_map_mc1..4_raw) | ≤ 0.2 |  | 2.2e-5–5.1e-5 |
| strike map sample decks, hits that vote (strike_map_mc1..4_votes) | 0 |  | 0 |

On these schematics every raw flag and the vote rise on every strike, and no hit in the sample
decks raises the vote, in every sample. The quiet tone's 500 ns with mismatch at both cold corners
(quiet_cold, 10 samples each) runs outside CI in the crossings configuration; in `signoff run
signoff/lerset.toml` of the clean-clone CI run of 02bfb77, on the same netlists, the vote stayed at
3.1e-6 of VCC at most and the highest raw flag at 2.3e-5 in all 20 samples.

The threshold window's configuration (signoff/window.toml) runs the whole IP with det_core, the
comparator, thr_string and cmp_bias all extracted (capacitance only), at slow_hot, slow_cold and
fast_cold and at two crossings of the HBT corner against the passives: ss MOS with wcs HBT and bcs
rppd and MIM at 1.08 V and 85 °C (hot crossing), and tt MOS with bcs HBT and wcs rppd and MIM at
1.32 V and −40 °C (cold crossing). Its figures come from `signoff run signoff/window.toml` on
b57f728 (2026-12-27, a clean clone with an empty HOME), on the netlists of the CI run above, and
the CI run of c9008a6 gave the same. The
out_hit bench draws 0.3 pC from each output collector in turn under the tone, then strikes.

| row | limit | slow_hot | hot crossing | slow_cold | fast_cold | cold crossing |
|---|---|---|---|---|---|---|
| voted flag after the strike (strike_slow_hot) | ≤ 20 ns | 2.54 ns | 2.71 ns |  |  |  |
| the same, 20 samples (strike_slow_hot_mc) | ≤ 20 ns | 2.37–2.88 ns |  |  |  |  |
| least raw flag on the strike, 20 samples (strike_slow_hot_raw_mc) | ≥ 0.8 | 1.001–1.002 |  |  |  |  |
| tone alone: highest raw flag (out_hit_quiet) | ≤ 0.2 |  |  |  | 1.6e-5 | 1.5e-5 |
| the same, 40 samples (out_hit_quiet_slow_cold_mc) | ≤ 0.2 |  |  | 2.2e-5 at most |  |  |
| the same, 10 samples (out_hit_quiet_slow_hot_mc) | ≤ 0.2 | 2.5e-5 at most |  |  |  |  |
| 0.3 pC on each output: voted flag (out_hit_vote) | ≤ 0.2 |  |  |  | 8.2e-5 | 7.7e-5 |
| the same, 40 samples (out_hit_vote_slow_cold_mc) | ≤ 0.2 |  |  | 6.4e-5 at most |  |  |
| the same, 10 samples (out_hit_vote_slow_hot_mc) | ≤ 0.2 | 6.5e-5 at most |  |  |  |  |

With the drawn blocks extracted every raw flag and the vote rise on the strike without mismatch at
slow_hot and at the hot crossing, and in all 20 slow_hot samples. No raw flag stands high under the
tone alone, and no single output hit raises the vote, at fast_cold and the cold crossing and in
every sample at slow_cold (40) and slow_hot (10). Over the 40 samples at slow_cold the comparator
input nearest its trip point sits +1.07 to +8.53 mV from its tie; at slow_hot five of the 10 sit
past their tie, by 0.81 mV at most, still about 5 mV short of their trip points.

Figures in bold, and every other unmet row, stand on the pending list (signoff/pending), which CI
prints.

## 3. Sign-off

`signoff` is a tool this project needs (installed on the machine, with ngspice 45, Magic,
KLayout and the IHP SG13G2 kit under `$PDK_ROOT`). It is the project's sign-off: only its last
line **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on
the pending list (signoff/pending), which CI prints.

## 4. Commands

The main job simulates the whole circuit at the typical corner under a 30 mV strike opposing
the −35 dBm tone, and prints the voted flag's delay as `flag_delay_ns`. Set up, then run it:

    make setup && make main

Run the tests:

    make test

`make flow` runs the stock ORFS flow of the logic into build/flow (about 40 s), prints its
slacks and violations, and writes build/logic/lerset_logic.spice, which every whole-circuit
bench needs. `make logic` runs the logic's RTL bench and reset test in Icarus. `make layout`
builds the GDS of every drawn block (det_core, comparator, thr_string and cmp_bias) from its
Magic script layout/BLOCK.tcl into build/layout/BLOCK.gds, `make rules` measures LU.b and the
wide-line spacing rules on each, and `make layout-png` draws each block's picture
doc/BLOCK_layout.png. `make signoff` runs every check of signoff/lerset.toml. The drawn blocks
have their own configurations (signoff/det_core.toml, signoff/comparator.toml,
signoff/thr_string.toml and signoff/cmp_bias.toml), and `signoff run signoff/BLOCK.toml` runs a
block's DRC, LVS, its rows on the extracted block alone and a planted layout fault that LVS must
refuse. `signoff run signoff/window.toml` runs the threshold window's rows on the whole IP with
every drawn block extracted. `.ci/run` runs the tests, `make model`, `make layout`, `make rules`,
`make flow` and the six configurations, and prints the pending list. `signoff sim signoff/lerset.toml BENCH
--corner tt` runs one bench at one corner while designing. `make crossings` runs each block's
shortest bench at the corner crossings and the quiet tone's 500 ns mismatch samples at both cold
corners (quiet_cold), outside CI, and writes doc/crossings.md. CI runs the project's rows on
the long whole-circuit benches only at the corners that decided them in the five-corner run
above (each row's reason in signoff/lerset.toml); `make corners` runs those benches at all five,
and `make mismatch-map` the strike map's sample decks, both outside CI. `make model`
compiles the path model model/det_path.va with OpenVAF (the model bench needs it), and `make
responsivity` sweeps the model at the five corners into doc/curves/responsivity.csv. `make
curves` records the datasheet's curves from transistor runs (about 10 minutes on two cores) as
CSV files in doc/curves, and `make plots` draws their PNGs in doc/ from those files alone.

## 5. Layout of the project

The project's folders hold the following.

| folder | contents |
|---|---|
| ip/ | the blocks, one SPICE subcircuit a file, with the reasons for the sizes beside the devices |
| rtl/ | the logic in SystemVerilog |
| flow/ | the logic's ORFS configuration, SDC and flow script |
| layout/ | the Magic script of every drawn block (det_core, comparator, thr_string, cmp_bias), their shared drawing helpers (layout/lib), the EXTBlock fix for rppd and the layout pictures' script |
| model/ | the Verilog-A path model (det_path.va) |
| benches/ | the benches, with lerset_front.inc (source, supply, bias, inputs and loads) |
| tools/ | the waveform measurements (lerset_meas.py), the strike map's deck writer and measurement (strike_map.py), the base and reference hit measurements (hit_benches.py), the LU.b and wide-line space measurement (ihp_rules.py), the logic's bench runner (logic_bench.py), flow reader (flow_report.py) and kit-cell netlist writer (gates_to_spice.py), the crossings table (crossings.py), the model bench (model_bench.py), the model's sweeps (responsivity.py) and the datasheet's curves and plots (curves.py, datasheet_plots.py) |
| tests/ | the tests of the tools, the netlist rules and the planted faults (tests/faults/, applied to a copy) |
| signoff/ | the configurations, the locked limits (an unchanged copy) and the pending list |
| crossings/, curves/ | the configurations of the crossings and of the datasheet's curves, outside CI |
| doc/ | the datasheet with its curves (doc/curves) and plots, the design review table, the threshold window, the crossings and the design failures |
