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
 IBIAS ─ QB (9 units, diode) = V_BB ─ R_B to every base           │
         reference: BR (RF-grounded) ─[9 × npn13G2]─ SBOT         │
                                                                  ▼
 thr_string: VREF ─ rppd string ─ SBOT, tap by TH1:0 → VTAP (C_T to VREF, C_SB across)
 comparator ×3: INP = VTAP, INN = OUTk → RAWk high when V_REF − V_OUTk > V_TH
 vote (2 of 3) → FLAG → event_latch (set by FLAG, cleared by CLR's rising edge) → EVENT
 cmp_bias: the detector's ICMP sink (4 HBT units) → VBN for the three comparators
```

| block | file | what it is |
|---|---|---|
| base_coil | ip/base_coil.spice | the off-core base coil, lumped (14.5 nH, Q = 10 at 2.2 GHz) |
| det_core | ip/det_core.spice | bias mirror, 4 paths × 9 separate npn13G2 units, loads, shunts, match C, ICMP sink |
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

RESULTS_TABLE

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

## Layout of the project

- ip/: the blocks, one SPICE subcircuit a file, sizes with reasons beside the devices
- benches/: the benches (decks), with lerset_front.inc (source, supply, bias, inputs, loads)
- tools/lerset_meas.py: the waveform measurements; tests/test_measure.py its tests
- tests/test_netlists.py: the plan's structural rules on the netlists (ports, units, polarity)
- tests/faults/: planted faults (deliberate test bugs, applied to a copy by signoff)
- signoff/: the configuration, the locked limits (an unchanged copy) and the pending list
- docs/review.md: the design-review table; docs/failures.md: design failures met
