# lerset_sensor

lerset_sensor is a single-event transient monitor for the receive chain of a spacecraft S-band
radio (2.2 GHz), as transistor-level IP on IHP SG13G2. Its main figure is a voted flag that rises
within 20 ns of a strike transient at the LNA output, while a strike on the detector itself does
not raise it. It uses the triple-output SiGe HBT power-detector technique (pseudo-TMR): one
detector, three output paths and one shared reference path, each path read as V_REF − V_OUT
against one threshold string, three continuous-time comparators and a 2-of-3 vote with a sticky
event latch. Supply 1.2 V (1.08–1.32 V), −40 to 85 °C.

## Block diagram

```
 RF_IN ─50Ω─ base_coil ── X ─┬─ C_S1 ─ B1 ─[9 × npn13G2]─ OUT1 ─┐   each OUTk and VREF hangs from
 (LNA out)   (L_B, Q=10,     ├─ C_S2 ─ B2 ─[9 × npn13G2]─ OUT2 ─┤   V_L through R_C ‖ C_C
              off-core)      └─ C_S3 ─ B3 ─[9 × npn13G2]─ OUT3 ─┤   V_L = VCC − R_L·ΣI (C_VL 40 pF)
 IBIAS ─ QB (27 units, diode) = V_BB ─ R_B to every base          │
         reference: BR (RF-grounded) ─[18 × npn13G2]─ SBOT        │
                                                                  ▼
 thr_string: VREF ─ rppd string ─ SBOT, tap by TH1:0 → VTAP (C_T to VREF, C_SB across)
 comparator ×3: INP = VTAP, INN = OUTk → RAWk high when V_REF − V_OUTk > V_TH
 vote (2 of 3) → FLAG → event_latch (set by FLAG, cleared by CLR's rising edge) → EVENT
 cmp_bias: the detector's ICMP sink (4 HBT units) → VBN for the three comparators
```

| block | file | what it is |
|---|---|---|
| base_coil | ip/base_coil.spice | the off-core base coil, lumped (14.5 nH, Q = 10 at 2.2 GHz) |
| det_core | ip/det_core.spice | bias mirror (27 units), 3 output paths × 9 and a reference path of 18 separate npn13G2 units, loads, shunts, match C, ICMP sink (4 units) |
| thr_string | ip/thr_string.spice | rppd string (9 units), 4 taps, transmission-gate mux, C_T, C_SB |
| cmp_bias | ip/cmp_bias.spice | PMOS mirror of ICMP into the NMOS diode VBN |
| comparator | ip/comparator.spice | sg13_lv NMOS pair, PMOS mirror with level shift, PMOS second stage, inverter |
| vote | ip/vote.spice | 2-of-3 majority of kit cells |
| event_latch | ip/event_latch.spice | sticky latch of kit cells (set by FLAG, cleared on CLR's rising edge, set wins) |
| lerset_top | ip/lerset_top.spice | the whole IP, included by the benches |

The plan of record is the project's architecture page and the specification (kept beside the
project, not in it). The benches are plain ngspice decks in benches/; the figures they print are
measured by tools/lerset_meas.py from the nodes each deck writes.

## Results

All figures below are from the `signoff run signoff/lerset.toml` made for this landing on
2026-12-23 (the command that `.ci/run` runs), simulated on **schematic** netlists: no block has a layout
yet, and the specification asks for the flag delay and the offsets on the extracted core, so
those two stand as schematic figures until det_core is drawn. The verdict of that run is
SIGNOFF OPEN: every row that has a bench is met; the model, logic and flow rows are not built
(signoff/pending).

| row (specification) | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| voted flag after a 30 mV LNA strike (main_tt, flag_delay) | ≤ 20 ns | 3.32 ns | 3.01 ns | 4.17 ns |
| the same, 10 mismatch samples (flag_delay_mc, tt) | ≤ 20 ns | 3.14–3.63 ns | | |
| 0.3 pC on output 1: its raw flag (det_out_raw) | ≥ 0.8 VDD | 1.00 | 1.01 | 1.00 |
| 0.3 pC on output 1: voted flag (det_out_vote) | ≤ 0.2 VDD | 1e-4 | 2e-4 | 1e-4 |
| 0.3 pC on the reference: raw flags, vote (det_ref_raw, det_ref_vote) | ≤ 0.2 VDD | < 2e-4 | < 2e-4 | < 2e-4 |
| 500 ns of tone: voted flag (quiet; quiet_mc, 10 samples at tt) | ≤ 0.2 VDD | < 1e-6 | < 1e-6 | 3e-5 |
| zero-power offset, mean ± 3σ of 40 samples (offset_p1..3, tt) | ±10 mV | −6.08 … +5.70 mV | | |
| CW differential output at −35 dBm (cw_diff) | ≥ 2 mV | 6.22 mV | 9.80 mV | 4.07 mV |
| S11 at 2.2 GHz (s11) | ≤ −8 dB | −24.7 dB | −11.9 dB | −15.4 dB |
| supply current, idle (idd, tt) | ≤ 4 mA | 0.67 mA | | |
| offset σ per path (stretch) | ≤ 2 mV | 1.78–1.88 mV | | |
| voted flag after a 20 mV strike (stretch) | ≤ 20 ns | no flag | 4.59 ns | no flag |

Project rows of the same run: threshold at the default tap 27.4–33.2 mV (3σ of 40, 30 ± 4);
quiet margin at the comparator pins ≥ 20.2 mV (≥ 5); neighbour dip on an output strike
≤ 3.14 mV (≤ 5); VTAP during a strike ≥ 0.789 V (≥ 0.73); no raw flag on 0.3 pC drawn from the
bias mirror or from the comparator-bias HBTs; the vote stays low while the tap steps; a later
30 mV strike raises the vote on every "stays low" bench (≥ 1.016 VDD); noise at the comparator
pins 0.17–0.19 mV rms (an estimate from .noise at the quiescent point; ngspice has no periodic
noise analysis). Design failures met on the way are in docs/failures.md; the design-review
table is docs/review.md.

## Commands

`signoff` is a tool this project needs (installed on the machine, with ngspice 45 and the IHP
SG13G2 kit under `$PDK_ROOT`). It is the project's sign-off: only its last line **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that everything that failed stands on the pending list
(signoff/pending), which CI prints.

Set up, then run the main job (the whole circuit at the typical corner, a 30 mV strike on the
−35 dBm tone; it prints the voted flag's delay as `flag_delay_ns`):

    make setup && make main

Run the tests:

    make test

`make signoff` runs every check (`signoff run signoff/lerset.toml`, every bench at every corner,
with the mismatch samples); `.ci/run` does setup, the tests, that run and prints the pending list.
`signoff sim signoff/lerset.toml BENCH --corner tt` runs one bench at one corner while designing.

`make rules` measures two of the kit's rules on the drawn core (build/layout/det_core.gds, from
`make layout`) with tools/ihp_rules.py: LU.b (every part of an N+ area outside a well within
20 µm of a contacted pSD-PWell tie) and the wide-line space rules of Metal1 to Metal5 and
TopMetal2. It prints the worst tie distance, the violations and the least space each rule meets.
The script is stricter than the kit's deck on LU.b, which flags an N+ area only where no part of
it comes within an octagonal 20 µm of a tie.

`make crossings` runs each block's shortest bench at the corner crossings (crossings/crossings.toml,
outside signoff/ so that CI does not run it) and the two mismatch runs, then writes
doc/crossings.md with tools/crossings.py. It takes about 40 CPU-minutes on two cores;
`make crossings CROSS_BENCHES=cw CROSS_CORNERS=ff_wcs_hot` runs a part.

## Layout of the project

- ip/: the blocks, one SPICE subcircuit a file, sizes with reasons beside the devices
- benches/: the benches (decks), with lerset_front.inc (source, supply, bias, inputs, loads)
- tools/lerset_meas.py: the waveform measurements; tests/test_measure.py its tests
- tools/ihp_rules.py: LU.b and wide-line space on a GDS; tests/test_ihp_rules.py its tests
- tools/crossings.py: the crossings table; tests/test_crossings.py its tests, on tests/cases/crossings/
- crossings/: the crossing corners and their rows (run by `make crossings`, not by CI)
- tests/test_netlists.py: the plan's structural rules on the netlists (ports, units, polarity)
- tests/faults/: planted faults (deliberate test bugs, applied to a copy by signoff)
- signoff/: the configuration, the locked limits (an unchanged copy) and the pending list
- docs/review.md: the design-review table; docs/failures.md: design failures met
