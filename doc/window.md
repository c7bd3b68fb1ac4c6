# Threshold window

The monitor must stay quiet on the tone at the coldest, strongest corner and still flag a strike
opposing the tone at the hottest, weakest one. This page sets the quiet level against the
strike's peak at each corner, both measured against the comparators' trip point.

## 1. Source of the figures

Sections 2 to 5 come from `signoff run signoff/lerset.toml` on b1958b8 (2026-12-26, in the work tree, eight runs at a time),
with det_core extracted from its layout (capacitance only), the logic as the flow's routed netlist
in kit cells and the coil, string, comparators and bias as schematics without wire loads. The
strike is the 30 mV strike opposing the tone on the strike bench, its carrier starting at a crest
with the tone at its opposite crest. The tap, the quiet level and the ripple come from the quiet
bench, and the trip point from the ramp at the end of the quiet bench. Levels and peaks are
V_REF − V_OUT averaged over one carrier period (tools/lerset_meas.py, figures level_mv and
peak_mv), the envelope that the comparators follow; they carry the zero-power offset, which the
reference's β tracking moves with the corner (section 2). The ripple is the peak-to-peak of
OUT − VTAP at the comparator pins over the last 20 ns of the quiet window. The spreads of section 5
come from the offset bench's and cmp_dc's 40 samples at tt in the same run. Section 6 comes from
`signoff run signoff/window.toml` on the same tree, with every drawn block extracted. The default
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
| slow_cold | 19.6 | 5.5 | 25.1 |
| fast_hot | 18.9 | 6.2 | 25.1 |
| slow_hot | 17.4 | 6.4 | 23.8 |
| fast_cold | 19.8 | 5.2 | 25.0 |

The reference's 31 units sit behind R_Bref + R_BX, whose drop of their base current grows as β
falls (datasheet, section 6). Slow and hot the reference current falls: the tap falls and V_REF
rises against V_OUT, by about +4 mV at zero power at slow_hot; with fast HBTs and cold it rises, and
V_REF sits about 4.5 mV under V_OUT at fast_cold. Read against the tone's level, which carries that
offset, the threshold is therefore lowest at slow_hot and highest at fast_cold and at the cold
crossing (section 6).

## 3. Quiet level and strike peak

The quiet margin is the effective threshold less the quiet level (row quiet_margin), and the
strike margin is the strike's peak less the effective threshold. CW is path 1's output on the cw
bench.

| corner | CW (mV) | quiet level (mV) | ripple p-p (mV) | strike peak (mV) | quiet margin (mV) | strike margin (mV) |
|---|---|---|---|---|---|---|
| tt | 10.1 | 10.3 | 11.3 | 57.3 | 14.6 | 32.4 |
| slow_cold | 17.3 | 17.5 | 12.7 | 81.2 | 7.6 | 56.2 |
| fast_hot | 4.6 | 4.7 | 10.5 | 42.4 | 20.4 | 17.3 |
| slow_hot | 11.4 | 11.5 | 8.1 | 42.0 | 12.3 | 18.2 |
| fast_cold | 12.4 | 12.6 | 15.9 | 82.8 | 12.3 | 57.8 |

## 4. Reading

Every corner flags the strike opposing the tone and stays quiet on the tone, in the corner runs
and in the mismatch samples. The quiet margin is least at slow_cold (7.6 mV, against the 5 mV
row), where slow HBTs take the threshold down while the cold tone stays high, and the strike margin
least at fast_hot and slow_hot (17.3 and 18.2 mV), where fast HBTs take it up at fast_hot. The
offsets' σ at tt is about 3.2 mV (section 5), so the quiet margin at slow_cold is 2.4σ, under the
plan's guard of 3σ + 5 mV (budget_quiet_guard on the pending list).

The ripple at slow_cold is 12.7 mV peak to peak against the 7.6 mV margin. The comparators filter
it, so no raw flag rises, but the ripple row (1/4 of the margin) is missed at every corner. At
fast_hot the strike's peak clears the threshold by 17.3 mV, yet only for 1.53 ns
(strike_raw_width, 2 ns), because the strike decays with 2 ns and its carrier starts at a crest.

Each tap moves both margins by its own step, 1.6 to 1.7 mV a half unit, and the β tracking moves
them against each other only where the HBT corner and the temperature agree (slow and hot, fast
and cold). The levers that were tried and what each gave are in the design failures note
(threshold window on the drawn blocks).

## 5. Budget at every corner

The plan sizes the window against every offset. The quiet margin must hold 3σ + 5 mV, and the
strike margin the same plus the overdrive that the comparator needs for a 1 ns pulse, 15 mV over
its trip point (cmp_step's pulse row, which raises a full swing at every corner). σ is the root
sum of squares at tt, since only tt has 40 samples, of the worst path, the threshold and the
comparator: paths 2.23 / 2.66 / 2.29 mV and threshold 0.45 mV (offset bench, 40 samples on the
extracted core), comparator 1.67 mV (cmp_dc). So σ = 3.18 mV and 3σ = 9.53 mV. The guard is then
14.53 mV for the quiet margin and 29.53 mV for the strike margin. The step-up budget is 4 and the
S11 budget −10 dB. Margins are those of section 3, the step-up is path 1's on the model bench, and
S11 comes from the s11 bench.

| corner | quiet margin (mV) | over 3σ + 5 mV | strike margin (mV) | over 3σ + 5 + 15 mV | step-up | S11 (dB) |
|---|---|---|---|---|---|---|
| tt | 14.6 | +0.1 | 32.4 | +2.9 | 3.77 | −17.5 |
| slow_cold | 7.6 | −7.0 | 56.2 | +26.7 | 3.49 | −15.8 |
| fast_hot | 20.4 | +5.9 | 17.3 | −12.2 | 3.89 | −12.3 |
| slow_hot | 12.3 | −2.2 | 18.2 | −11.3 | 3.80 | −13.9 |
| fast_cold | 12.3 | −2.2 | 57.8 | +28.3 | 3.56 | −15.6 |

The quiet guard is missed at slow_cold (7.0 mV short), slow_hot and fast_cold, and the strike guard
at fast_hot (12.2 mV short) and slow_hot. The window at the weakest pair (slow_cold's tone,
fast_hot's strike) is 24.9 mV against the ~44 mV that both guards would need. These stand on the
pending list as budget_quiet_guard and budget_overdrive, with the step-up (3.49 to 3.89 against 4)
as budget_stepup. S11 is within its budget at every corner.

## 6. The window on the drawn blocks

The threshold window's configuration (signoff/window.toml) runs the whole IP with det_core, the
comparator, thr_string and cmp_bias all extracted (capacitance only), at slow_hot and fast_cold and
at the two crossings of the HBT corner against the passives that narrow the window most: ss MOS
with wcs HBT and bcs rppd and MIM at 1.08 V and 85 °C (the hot crossing), and tt MOS with bcs HBT
and wcs rppd and MIM at 1.32 V and −40 °C (the cold crossing). The strike bench runs at the hot
end. The out_hit bench reads the raw flags and the nearest comparator input under the tone alone
(80 to 110 ns), then draws 0.3 pC from each output collector in turn, and ends with a live strike.
The nearest input is the least period mean of OUT_k − VTAP_k, positive on the safe side of the
tie. A comparator trips 5 to 6.5 mV past its tie, plus its own offset.

| characteristic (row) | limit | slow_hot | hot crossing | fast_cold | cold crossing |
|---|---|---|---|---|---|
| voted flag delay, no mismatch (strike_slow_hot) | ≤ 20 ns | 2.72 ns | 2.83 ns |  |  |
| raw flags on the strike, no mismatch, ns |  | 2.10 | 1.58 |  |  |
| voted flag delay, 20 samples (strike_slow_hot_mc) | ≤ 20 ns | 2.50–3.02 ns |  |  |  |
| least raw flag, 20 samples (strike_slow_hot_raw_mc) | ≥ 0.8 | 1.001–1.002 |  |  |  |
| raw flags on the strike, 20 samples, ns |  | 1.25–2.37 |  |  |  |
| tone alone, highest raw flag, 10 samples (out_hit_quiet_mc) | ≤ 0.2 |  |  | 1.57e-5 to 1.67e-5 | 1.50e-5 to 2.00e-5 |
| nearest comparator input under the tone, 10 samples, mV |  |  |  | +0.40 to +9.20 | −2.82 to +7.73 |
| 0.3 pC on each output, voted flag, no mismatch (out_hit_vote) | ≤ 0.2 |  |  | 7.32e-5 | 7.53e-5 |
| the same, 10 samples (out_hit_vote_mc) | ≤ 0.2 |  |  | 6.00e-5 to 9.99e-5 | 6.06e-5 to 8.04e-5 |
| the same, least struck raw flag (out_hit_raw_mc) | ≥ 0.8 |  |  | 0.999–1.00 | 0.9995–1.00 |
| live strike after the hits (out_hit_late_mc) | ≥ 0.8 |  |  | 1.005–1.014 | 1.006–1.015 |

Every raw flag rises on the strike in all 20 samples at slow_hot; the narrowest stands 1.25 ns
(sample 18). Under the tone alone no raw flag rises in any sample, and no single output hit raises
the vote. The nearest comparator input under the tone is that of sample 5 at the cold crossing,
2.8 mV past its tie, about 4 mV short of that comparator's trip point (5 to 6.5 mV plus its own
offset).
