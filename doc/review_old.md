# Design review table

Each finding of the plan's design review (DR-1 to DR-12), with the bench, row or test that shows
how it stands in the first cut. Figures come from the `signoff run signoff/lerset.toml` made for this
landing on 2026-12-23 (whole run 4 min 26 s wall, 31 CPU-min on 8 cores), on schematic netlists (no layout
is extracted yet), unless a line names another run.

| id | finding | what shows it | figure | stands |
|---|---|---|---|---|
| DR-1 | HBT matching | tests/test_netlists.py (nine separate Nx = 1 units a path, no m=); rows offset_p1..3 (offset bench, 40 samples, tt) | offset mean ± 3σ within −6.08 … +5.70 mV (limit ±10); σ 1.78–1.88 mV (stretch ≤ 2 met) | held; the reference path grew to 18 units (see DR-2) |
| DR-2 | threshold on one unit | row thr_mv (offset bench, 40 samples) | 27.41 … 33.15 mV (30 ± 4) | held after a fix: with 9 reference units and 9 mirror units the row missed (34.2–34.4 mV): the plan's 3.3 % left out the mirror's own spread, 0.1·√(1/9 + 1/N_QB). Now QB 27 units, reference 18 (docs/failures.md) |
| DR-3 | V_L dips under a strike | row vtap_min (strike bench) | VTAP ≥ 0.789 V at slow_cold (floor + 50 mV = 0.73 V) | held (C_VL 40 pF, load drop ≈ 0.2 V) |
| DR-4 | VTAP lags VREF | row nbr_dip (det_out bench), at the comparator pins | 2.09 / 2.69 / 3.14 mV (slow_cold / tt / fast_hot; ≤ 5) | held; the dummy load's sizing note is in docs/failures.md |
| DR-5 | reference base and mirror recover slower | rows bias_strike_raw, bias_strike_late; det_ref_raw | raw peak ≤ 1.9e-4 of VDD on a 0.3 pC mirror strike; ≤ 1.8e-4 on the reference strike | held (R_B·C matched on every base, V_BB 30 pF, C_SB 2 pF) |
| DR-6 | no room in the threshold window cold | rows quiet_margin, quiet, quiet_mc; cmp_step (outside CI) | margin 20.2 mV at slow_cold (≥ 5); comparator offset 3σ 3.99 mV over 40 samples (budget 4) | held at the CI corners; fast_cold (quiet_mc there) is a crossing not yet run (pending: crossings) |
| DR-7 | hot strike too short for the comparator | row flag_delay (strike bench); cmp_step (outside CI) | flag 4.17 ns at fast_hot; tail 41 µA, second stage 31 µA at slow_cold; 10 mV step 4.3 ns (slow_cold), 4.6 ns (slow_hot) | partly: the overdrive at fast_hot is 24.9 mV·ns against the 60 mV·ns budget (pending: budget_overdrive_fast_hot) |
| DR-8 | CW row at fast_hot, coil match | rows cw_diff, s11 (cw, s11 benches) | CW diff 4.07 mV at fast_hot (≥ 2); S11 −24.7 / −11.9 / −15.4 dB (tt / slow_cold / fast_hot) | rows held; the step-up at slow_cold is 3.25 against 3.4–3.9 (pending: budget_stepup_slow_cold) |
| DR-9 | latch loses strikes during CLR | logic_cells bench (outside CI) on the first-cut kit-cell latch; row event_set | EVENT kept for FLAG inside CLR and at its edge (±0.3 ns) at three corners; EVENT ≥ 0.9995 of VDD after the strike | the SystemVerilog logic is not built yet (pending: logic) |
| DR-10 | stays-low rows pass on a dead circuit | rows det_out_late, det_ref_late, quiet_late, bias_strike_late, icmp_strike_late, tap_step_late; strike_charge | late flag ≥ 1.016 of VDD on every stays-low bench at every corner; strike charge 0.2995–0.2998 pC | held |
| DR-11 | comparator polarity | tests/test_netlists.py (INP = VTAP, INN = OUTk); rows det_out_raw, det_ref_raw; fault cmp1_inputs_swapped | raw flag 1 ≥ 1.000 of VDD on its own strike, none on the reference strike; the swapped-input fault fails det_ref_raw | held |
| DR-12 | CI time | run times of this landing; ngspice run by hand on the decks CI wrote | strike at slow_cold 18 s CPU (≤ 0.7 min), quiet 83 s CPU (≤ 2.5 min); tmax 20 ps; only measured nodes saved; no fault on the quiet bench | held |
