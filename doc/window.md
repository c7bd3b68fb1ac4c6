# Threshold window

The monitor must stay quiet on the tone at the coldest, strongest corner and still flag a strike
opposing the tone at the hottest, weakest one. This page sets the quiet level against the
strike's peak at each corner, both measured against the comparators' trip point.

## 1. Source of the figures

Sections 2 to 5 come from `signoff run signoff/lerset.toml` in the clean-clone CI run of d2073c0 (2026-12-27),
with det_core extracted from its layout (capacitance only), the logic as the flow's routed netlist
in kit cells and the coil, string, comparators and bias as schematics without wire loads. The
strike is the 30 mV strike opposing the tone on the strike bench, its carrier starting at a crest
with the tone at its opposite crest. The tap, the quiet level and the ripple come from the quiet
bench, and the trip point from the ramp at the end of the quiet bench. Levels and peaks are
V_REF − V_OUT averaged over one carrier period (tools/lerset_meas.py, figures level_mv and
peak_mv), the envelope that the comparators follow; they carry the zero-power offset, which the
reference's β tracking and the outputs' rsil move with the corner (section 2). The ripple is the peak-to-peak of
OUT − VTAP at the comparator pins over the last 20 ns of the quiet window. The spreads of section 5
come from the offset bench's and cmp_dc's 40 samples at tt in the same run. Section 6 comes from
`signoff run signoff/window.toml` on b57f728 in a clean clone, with every drawn block extracted. The default
tap (TH1:0 = 10) is used throughout.

## 2. Trip point

A comparator trips when V_REF − V_OUT passes its tap by its trip point, which is built in (the
mirror ratio M5 : M6) and positive at every corner, so equal inputs leave it low. The trip point
below is read in the whole circuit under the tone, on the slow ramp that the quiet bench puts on
each output after its quiet window. The quiet level plus the quiet margin row gives the effective
threshold, and the trip point is that threshold less the tap. The comparator alone at DC (cmp_dc)
gives 5.65 / 5.03 / 6.13 / 6.16 / 5.00 mV at tt / slow_cold / fast_hot / slow_hot / fast_cold.

| corner | tap (mV) | trip point (mV) | effective threshold (mV) |
|---|---|---|---|
| tt | 19.1 | 5.8 | 24.9 |
| slow_cold | 19.6 | 5.2 | 24.9 |
| fast_hot | 18.9 | 6.2 | 25.1 |
| slow_hot | 17.4 | 6.6 | 24.0 |
| fast_cold | 19.8 | 5.2 | 25.0 |

The reference's 31 units sit behind R_Bref + R_BX, whose drop of their base current grows as β
falls (datasheet, section 6). Slow and hot the reference current falls: the tap falls and V_REF
rises against V_OUT; with fast HBTs and cold it rises. Each output's load half starts with 470 Ω of
rsil, whose resistance grows with temperature faster than the rppd of the reference's halves, so
V_OUT also rises against V_REF cold and falls hot. Read against the tone's level, which carries
both offsets, the threshold is therefore lowest at slow_hot, where both move it down, and is
raised at slow_cold, where the rsil outweighs the slow HBTs.

## 3. Quiet level and strike peak

The quiet margin is the effective threshold less the quiet level (row quiet_margin), and the
strike margin is the strike's peak less the effective threshold. CW is path 1's output on the cw
bench.

| corner | CW (mV) | quiet level (mV) | ripple p-p (mV) | strike peak (mV) | quiet margin (mV) | strike margin (mV) |
|---|---|---|---|---|---|---|
| tt | 10.1 | 10.2 | 11.3 | 57.2 | 14.7 | 32.3 |
| slow_cold | 14.0 | 14.1 | 12.7 | 76.7 | 10.8 | 51.9 |
| fast_hot | 6.6 | 6.6 | 10.5 | 44.9 | 18.5 | 19.8 |
| slow_hot | 14.8 | 14.9 | 8.1 | 46.1 | 9.1 | 22.1 |
| fast_cold | 8.4 | 8.5 | 15.9 | 76.7 | 16.5 | 51.8 |

## 4. Reading

Every corner flags the strike opposing the tone and stays quiet on the tone, in the corner runs
and in the mismatch samples. The quiet margin is least at slow_hot (9.1 mV, against the 5 mV row),
where slow HBTs and the outputs' rsil both take the threshold down, and next at slow_cold
(10.8 mV), where slow HBTs take it down and the rsil takes it up. The strike margin is least at
fast_hot and slow_hot (19.8 and 22.1 mV), where fast HBTs take the threshold up at fast_hot. The
offsets' σ at tt is about 2.97 mV (section 5), so the quiet margin at slow_hot is 3.1σ, under the
plan's guard of 3σ + 5 mV (budget_quiet_guard on the pending list).

The ripple at slow_cold is 12.7 mV peak to peak against the 10.8 mV margin. The comparators filter
it, so no raw flag rises, but the ripple row (1/4 of the margin) is missed at every corner. At
fast_hot the strike's peak clears the threshold by 19.8 mV, yet only for 1.77 ns
(strike_raw_width, 2 ns), because the strike decays with 2 ns and its carrier starts at a crest.

Each tap moves both margins by its own step, 1.6 to 1.7 mV a half unit. The β tracking moves them
against each other only where the HBT corner and the temperature agree (slow and hot, fast and
cold), and the rsil moves them with temperature alone, about 3 mV toward the quiet side cold and
toward the strike's side hot. The levers that were tried and what each gave are in the design
failures note (threshold window on the drawn blocks; output hits under the tone at slow_cold).

## 5. Budget at every corner

The plan sizes the window against every offset. The quiet margin must hold 3σ + 5 mV, and the
strike margin the same plus the overdrive that the comparator needs for a 1 ns pulse, 15 mV over
its trip point (cmp_step's pulse row, which raises a full swing at every corner). σ is the root
sum of squares at tt, since only tt has 40 samples, of the worst path, the threshold and the
comparator: paths 2.42 / 2.06 / 2.09 mV and threshold 0.39 mV (offset bench, 40 samples on the
extracted core), comparator 1.68 mV (cmp_dc). So σ = 2.97 mV and 3σ = 8.91 mV. The guard is then
13.91 mV for the quiet margin and 28.91 mV for the strike margin. The step-up budget is 4 and the
S11 budget −10 dB. Margins are those of section 3, the step-up is path 1's on the model bench, and
S11 comes from the s11 bench.

| corner | quiet margin (mV) | over 3σ + 5 mV | strike margin (mV) | over 3σ + 5 + 15 mV | step-up | S11 (dB) |
|---|---|---|---|---|---|---|
| tt | 14.7 | +0.8 | 32.3 | +3.4 | 3.77 | −17.5 |
| slow_cold | 10.8 | −3.1 | 51.9 | +23.0 | 3.48 | −15.8 |
| fast_hot | 18.5 | +4.6 | 19.8 | −9.1 | 3.89 | −12.3 |
| slow_hot | 9.1 | −4.8 | 22.1 | −6.8 | 3.80 | −13.9 |
| fast_cold | 16.5 | +2.6 | 51.8 | +22.9 | 3.56 | −15.6 |

The quiet guard is missed at slow_hot (4.8 mV short) and slow_cold, and the strike guard at
fast_hot (9.1 mV short) and slow_hot. The window at the weakest pair (slow_hot's tone, fast_hot's
strike) is 28.9 mV against the ~43 mV that both guards would need. These stand on the pending list
as budget_quiet_guard and budget_overdrive, with the step-up (3.48 to 3.89 against 4) as
budget_stepup. S11 is within its budget at every corner.

## 6. The window on the drawn blocks

The threshold window's configuration (signoff/window.toml) runs the whole IP with det_core, the
comparator, thr_string and cmp_bias all extracted (capacitance only), at slow_hot, slow_cold and
fast_cold and at the two crossings of the HBT corner against the passives that narrow the window
most: ss MOS with wcs HBT and bcs rppd and MIM at 1.08 V and 85 °C (the hot crossing), and tt MOS
with bcs HBT and wcs rppd and MIM at 1.32 V and −40 °C (the cold crossing). The strike bench runs
at the hot end, with 20 samples at slow_hot. The out_hit bench reads the raw flags and the nearest comparator input under the
tone alone (80 to 110 ns), then draws 0.3 pC from each output collector in turn, and ends with a
live strike, with 40 samples at slow_cold and 10 at slow_hot and without mismatch at fast_cold and
the cold crossing. The nearest input is the least period mean of OUT_k − VTAP_k, positive on the safe
side of the tie. A comparator trips 5 to 6.5 mV past its tie, plus its own offset.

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
