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
 RF_IN ─50Ω─ base_coil ── X ─┬─ C_S1 ─ B1 ─[14 × npn13G2]─ OUT1 ─┐  each OUTk and VREF hangs from
 (LNA out)   (L_B 12.5 nH,   ├─ C_S2 ─ B2 ─[14 × npn13G2]─ OUT2 ─┤  V_L through R_C ‖ C_C
              Q=10, off-core)└─ C_S3 ─ B3 ─[14 × npn13G2]─ OUT3 ─┤  V_L = VCC − R_L·ΣI (C_VL 59 pF to VCC)
 IBIAS ─ QB (28 units, diode) = V_BB ─ R_B to every base           │
         reference: BR (RF-grounded) ─[28 × npn13G2]─ SBOT         │
                                                                   ▼
 thr_string: VREF ─ 13-unit rppd string ─ SBOT, tap by TH1:0 → VTAP (C_T to VREF, C_SB across)
 comparator ×3: INP = VTAP, INN = OUTk → RAWk high when V_REF − V_OUTk > tap − V_os(T)
 lerset_logic: vote (2 of 3) → FLAG → sticky latch (set by FLAG, cleared by CLR's rising edge) → EVENT
 cmp_bias: the detector's ICMP sink (4 HBT units) → VBN for the three comparators
```

Each comparator has a small built-in offset V_os that rises with temperature (about 12 mV at
−40 °C, 15 mV at 27 °C, 18 mV at 85 °C), so the effective threshold falls where the detector's
strike response is weakest. The threshold window this gives at each corner is in doc/window.md.

| block | file | what it is |
|---|---|---|
| base_coil | ip/base_coil.spice | the off-core base coil, lumped (12.5 nH, Q = 10 at 2.2 GHz) |
| det_core | ip/det_core.spice, layout/det_core.tcl | bias mirror (28 units), 3 output paths × 14 and a reference path of 28 separate npn13G2 units, loads, shunts, ICMP sink (4 units); drawn in Magic |
| thr_string | ip/thr_string.spice | rppd string (13 units), 4 taps, transmission-gate mux, C_T, C_SB |
| cmp_bias | ip/cmp_bias.spice | PMOS mirror of ICMP into the NMOS diode VBN |
| comparator | ip/comparator.spice | resistively loaded preamp with a 21 : 16 pair, mirror-load stage with level shift, PMOS output stage, inverter, hysteresis |
| lerset_logic | rtl/lerset_logic.sv, flow/ | 2-of-3 vote and sticky latch (set by FLAG, cleared on CLR's rising edge, set wins) in SystemVerilog. The benches simulate the stock OpenROAD flow's routed netlist in kit cells (build/logic/lerset_logic.spice, written by `make flow`). |
| lerset_top | ip/lerset_top.spice | the whole IP, included by the benches |

The pins are listed below.

| pin | direction | function |
|---|---|---|
| VCC, VSS | supply | 1.2 V (1.08–1.32 V) |
| RF_IN | input | 50 Ω, DC-free (the LNA's DC block is outside) |
| IBIAS | input | bias current into the pin, 140 µA |
| TH1, TH0 | input | tap select: 00 ≈ 27 mV, 01 ≈ 31 mV, 10 ≈ 34 mV (default), 11 ≈ 41 mV at 27 °C |
| CLR | input | a rising edge clears EVENT (after VCC and IBIAS settle) |
| RAW1..3 | output | the comparators' raw flags |
| FLAG | output | 2-of-3 vote |
| EVENT | output | sticky event flag |

## 2. Results

The figures below come from `signoff run signoff/lerset.toml`, run on 2026-12-23 for this
landing (the run that `.ci/run` makes). det_core is simulated **extracted** from its layout
(capacitance only); the coil, string, comparators, bias and logic are schematics. The run ends
SIGNOFF OPEN, because every binding row that has a bench is met at the five corners and the
rest stands on the pending list (signoff/pending). Still open in that run were the model, the
logic and its flow (not built yet), the ripple budget row, the raw-flag width in the samples
and four stretch rows. det_core's own configuration, `signoff run signoff/det_core.toml`, ends
SIGNOFF PASS with DRC clean, LVS matched and its offset row met.

The binding rows are listed first, each at the five corners.

| row | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| voted flag after a 30 mV strike opposing the tone (flag_delay, main_tt) | ≤ 20 ns | 2.39 ns | 2.32 ns | 2.54 ns | 3.44 ns | 1.79 ns |
| the same, 10 mismatch samples at tt (flag_delay_mc) | ≤ 20 ns | 2.23–2.59 ns | | | | |
| 0.3 pC on each output: least struck raw flag (det_out_raw) | ≥ 0.8 VDD | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| 0.3 pC on each output: voted flag (det_out_vote) | ≤ 0.2 VDD | 1.1e-4 | 1.5e-4 | 1.0e-4 | 1.7e-4 | 8.4e-5 |
| 0.3 pC on the reference: raw flags (det_ref_raw) | ≤ 0.2 VDD | 1.5e-4 | 2.2e-4 | 2.5e-4 | 2.2e-4 | 1.1e-4 |
| 500 ns of tone: voted flag (quiet) | ≤ 0.2 VDD | 1.1e-5 | 1.5e-5 | 4.0e-5 | 1.1e-5 | 1.2e-5 |
| the same, 10 samples at tt (quiet_mc) | ≤ 0.2 VDD | ≤ 1.2e-5 | | | | |
| zero-power offset, mean ± 3σ of 40 samples (offset_p1..3) | ±10 mV | −7.74 … +7.34 mV | | | | |
| CW differential output at −35 dBm (cw_diff) | ≥ 2 mV | 7.98 mV | 13.0 mV | 5.25 mV | 6.11 mV | 11.1 mV |
| S11 at 2.2 GHz (s11) | ≤ −8 dB | −22.8 dB | −24.3 dB | −14.2 dB | −26.8 dB | −15.2 dB |
| supply current, idle (idd) | ≤ 4 mA | 1.11 mA | | | | |

The project's own rows of the same run follow. The eight phases of the strike (strike_phase)
flag within 1.61–3.44 ns at every corner. VTAP stays at or above 0.806 V during a strike (≥ 0.73).
The raw flags are at least 2.26 ns wide at the five corners, with at most 0.46 ns of skew. In
the 10 mismatch samples at tt one raw flag is only 1.34 ns wide (row strike_raw_width_mc,
listed), though the vote and EVENT rise in every sample. The threshold at the default tap is
31.6–36.6 mV (3σ of 40, limit 29.5–38.5). The neighbour dip on an output strike is at most
2.37 mV (≤ 5). No raw flag rises on a ±0.1 V
supply step in 1 ns, on 0.3 pC drawn from the bias mirror or from the comparator-bias HBTs, or
while the tap steps, and a later strike raises the vote on every "stays low" bench. The noise at
the comparator pins is 0.23–0.26 mV rms, an estimate from .noise at the quiescent point (ngspice
has no periodic noise analysis). The f0 ripple is 0.29–0.86 of the pin margin against a budget
of 0.25, which is listed as unmet.

The crossings (`make crossings`, doc/crossings.md, outside CI) pass at the supply and passive
crossings and in quiet_mc at fast_cold, but flag_delay_mc at slow_hot gives no voted flag in 5 of
10 mismatch samples. The threshold window at φ = π is narrower than the offsets' spread there
(doc/window.md), and the case is listed as open.

The stretch rows gate nothing. The 20 mV strike raises no voted flag at any corner. The offset σ
is 2.24 / 2.45 / 1.76 mV on paths 1 to 3 against 2 mV. The comparator's random offset σ is
1.53 mV against 1.33 mV.

The logic was built after that run, so the figures above come from the hand-drawn kit-cell
vote and latch that it replaced. Its own rows, from `signoff sim signoff/lerset.toml logic`
and `... flow` after `make flow`, are listed below. The flow's netlist adds input and output
buffers, which move the voted flag at tt from 2.39 to 2.57 ns (strike bench, extracted
det_core), and det_out and logic_cells still hold at tt.

| row | limit | value |
|---|---|---|
| self-checking bench of the vote and latch (logic_bench) | 0 failures | 0 of 114 checks |
| Icarus reset test (logic_reset) | 0 outputs | 0 |
| routing and DRC violations (flow_violations) | 0 | 0 |
| worst setup slack, 5 % derate (flow_setup) | ≥ 0 ns | 0.324 ns slow, 0.718 ns fast |
| worst hold slack, 5 % derate (flow_hold) | ≥ 0 ns | 0.388 ns slow, 0.132 ns fast |

The flow bounds each path from RAW1..3 to FLAG and to the latch to 1 ns (a tenth of the 10 ns
strike-flag budget) and at least 0.05 ns. The global density rules of the kit's DRC deck are
printed apart and not counted, since they are met at chip level after fill.

The layout of det_core is shown below (drawn by layout/plot_layout.py from the GDS that
`make layout` builds).

![det_core layout](doc/det_core_layout.png)

## 3. Commands

`signoff` is a tool this project needs (installed on the machine, with ngspice 45, Magic,
KLayout and the IHP SG13G2 kit under `$PDK_ROOT`). It is the project's sign-off: only its last
line **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on
the pending list (signoff/pending), which CI prints.

The main job simulates the whole circuit at the typical corner under a 30 mV strike opposing
the −35 dBm tone, and prints the voted flag's delay as `flag_delay_ns`. Set up, then run it:

    make setup && make main

Run the tests:

    make test

`make flow` runs the stock ORFS flow of the logic into build/flow (about 40 s), prints its
slacks and violations, and writes build/logic/lerset_logic.spice, which every whole-circuit
bench needs. `make logic` runs the logic's RTL bench and reset test in Icarus.
`make layout` builds det_core's GDS into build/layout, and `make rules` measures LU.b and the
wide-line spacing rules on it. `make signoff` runs every check of signoff/lerset.toml, and
`signoff run signoff/det_core.toml` the drawn core's DRC, LVS and row. `.ci/run` does all of
these and prints the pending list. `signoff sim signoff/lerset.toml BENCH --corner tt` runs one
bench at one corner while designing. `make crossings` runs each block's shortest bench at the
corner crossings, outside CI, and writes doc/crossings.md. `make model` compiles the path model
model/det_path.va with OpenVAF (the model bench needs it), and `make responsivity` sweeps the
model at the five corners into doc/curves/responsivity.csv. `make curves` records the
datasheet's curves from transistor runs (about 10 minutes on two cores) as CSV files in
doc/curves, and `make plots` draws their PNGs in doc/ from those files alone.

## 4. Layout of the project

The project's folders hold the following.

| folder | contents |
|---|---|
| ip/ | the blocks, one SPICE subcircuit a file, with the reasons for the sizes beside the devices |
| rtl/ | the logic in SystemVerilog |
| flow/ | the logic's ORFS configuration, SDC and flow script |
| layout/ | det_core's Magic script, the EXTBlock fix for rppd and the layout picture's script |
| model/ | the Verilog-A path model (det_path.va) |
| benches/ | the benches, with lerset_front.inc (source, supply, bias, inputs and loads) |
| tools/ | the waveform measurements (lerset_meas.py), the LU.b and wide-line space measurement (ihp_rules.py), the logic's bench runner (logic_bench.py), flow reader (flow_report.py) and kit-cell netlist writer (gates_to_spice.py), the crossings table (crossings.py), the model bench (model_bench.py), the model's sweeps (responsivity.py) and the datasheet's curves and plots (curves.py, datasheet_plots.py) |
| tests/ | the tests of the tools, the netlist rules and the planted faults (tests/faults/, applied to a copy) |
| signoff/ | the configurations, the locked limits (an unchanged copy) and the pending list |
| crossings/, curves/ | the configurations of the crossings and of the datasheet's curves, outside CI |
| doc/ | the design review table, the threshold window, the crossings and the design failures |
