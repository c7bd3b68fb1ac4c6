# Threshold window

The monitor must stay quiet on the tone at the coldest, strongest corner and still flag a strike
opposing the tone at the hottest, weakest one. This page sets the quiet level against the
strike's peak at each corner, both measured against the comparators' trip point.

## 1. Source of the figures

Every figure comes from `signoff run signoff/lerset.toml` in the CI run of 3dd677b (`.ci/run` on
a clean clone with an empty HOME, 2026-12-25), with det_core extracted from its layout
(capacitance only), the logic as the flow's routed netlist in kit cells and the coil, string,
comparators and bias as schematics with estimated wire loads. det_core's collector loads are in
common centroid. The strike is the 30 mV strike opposing the tone (φ = π) on the strike bench.
The tap, the quiet level and the ripple come from the quiet bench, and the trip point from the
ramp at the end of the quiet bench. Levels and peaks are V_REF − V_OUT averaged over one carrier
period (tools/lerset_meas.py, figures level_mv and peak_mv), the envelope that the comparators
follow. The ripple is the peak-to-peak of OUT − VTAP at the comparator pins over the last 20 ns
of the quiet window. The spreads of section 5 come from the offset bench's 40 samples at tt in the
same run. The default tap (TH1:0 = 10) is used throughout.

## 2. Trip point

A comparator trips when V_REF − V_OUT passes its tap by its trip point, which is built in (the
NMOS pair's sizes) and positive at every corner, so equal inputs leave it low. The trip point
below is read in the whole circuit under the tone, on the slow ramp that the quiet bench puts on
each output after its quiet window: the quiet level plus the quiet margin row gives the effective
threshold, and the trip point is that threshold less the tap. The comparator alone at DC
(cmp_trip) gives 5.67 / 4.97 / 6.07 / 5.93 / 4.96 mV.

| corner | tap (mV) | trip point (mV) | effective threshold (mV) |
|---|---|---|---|
| tt | 18.8 | 5.5 | 24.3 |
| slow_cold | 19.8 | 5.5 | 25.3 |
| fast_hot | 17.9 | 5.8 | 23.8 |
| slow_hot | 18.4 | 6.1 | 24.5 |
| fast_cold | 18.5 | 5.2 | 23.6 |

## 3. Quiet level and strike peak

The quiet margin is the effective threshold less the quiet level (row quiet_margin); the strike
margin is the strike's peak less the effective threshold. CW is path 1's output on the cw bench.

| corner | CW (mV) | quiet level (mV) | ripple p-p (mV) | strike peak (mV) | quiet margin (mV) | strike margin (mV) |
|---|---|---|---|---|---|---|
| tt | 11.1 | 11.2 | 11.7 | 60.0 | 13.2 | 35.6 |
| slow_cold | 16.4 | 16.5 | 13.1 | 85.7 | 8.8 | 60.4 |
| fast_hot | 8.0 | 8.1 | 10.9 | 45.8 | 15.7 | 22.0 |
| slow_hot | 7.4 | 7.5 | 8.4 | 41.2 | 17.0 | 16.7 |
| fast_cold | 16.7 | 16.8 | 16.4 | 92.4 | 6.8 | 68.8 |

## 4. Reading

Every corner flags the strike opposing the tone and stays quiet on the tone, in the corner runs
and in the 10 mismatch samples at tt. The quiet margin is least at fast_cold (6.8 mV, 1.8 mV
over the 5 mV row) and the strike margin least at slow_hot (16.7 mV). Their sum at that pair
of corners, about 23.5 mV, is the window. With the loads in common centroid the offsets' sigma
at tt is about 2.8 mV (section 5), so 3σ is 8.45 mV; the quiet margin at fast_cold is 2.4σ, under
the plan's guard of 3σ + 5 mV (budget_quiet_guard on the pending list).

The ripple at fast_cold is 16.4 mV peak to peak against the 6.8 mV margin: the comparators
filter it, so no raw flag rises, but the ripple row (1/4 of the margin) is missed at every
corner. At slow_hot the strike's peak clears the threshold by 16.7 mV, yet only for 1.8 ns
(strike_raw_width, 2 ns), because the strike decays with 2 ns: a threshold lower by one half
unit (1.6 mV) would give it ~0.3 ns more and take the same from the fast_cold quiet margin.

Each tap moves both margins by its own step, 1.6-1.7 mV a half unit. Tap 00 leaves 4.9 mV of
quiet margin at fast_cold (`signoff sim` of tap_quiet at fast_cold, outside CI), so the
datasheet states it valid at the other four corners; taps 01 and 11 leave 5.8 and 8.0 mV there,
and every tap flags the strike at slow_hot (tap_strike). The levers that were tried and what
each gave are in the design failures note.

## 5. Budget at every corner

The plan sizes the window against every offset: the quiet margin must hold 3σ + 5 mV, and the
strike margin the same plus the overdrive that the comparator needs for a 1 ns pulse, 15 mV over
its trip point (cmp_step's pulse row, which raises a full swing at every corner). σ is the root
sum of squares at tt, since only tt has 40 samples, of the worst path, the threshold and the
comparator: paths 2.22 / 2.32 / 2.16 mV and threshold 0.46 mV (offset bench, 40 samples on the
extracted core with its loads in common centroid), comparator 1.53 mV (cmp_dc). So σ = 2.82 mV
and 3σ = 8.45 mV. The offsets in mV follow R_C·I_C, which moves little over the corners. The
guard is then 13.45 mV for the quiet margin and 28.45 mV for the strike margin. The step-up
budget is 4 and the S11 budget −10 dB. Margins are those of section 3; the step-up is path 1's on
the model bench, and S11 comes from the s11 bench.

| corner | quiet margin (mV) | over 3σ + 5 mV | strike margin (mV) | over 3σ + 5 + 15 mV | step-up | S11 (dB) |
|---|---|---|---|---|---|---|
| tt | 13.2 | −0.3 | 35.6 | +7.2 | 3.77 | −17.6 |
| slow_cold | 8.8 | −4.7 | 60.4 | +32.0 | 3.49 | −16.0 |
| fast_hot | 15.7 | +2.3 | 22.0 | −6.4 | 3.89 | −12.2 |
| slow_hot | 17.0 | +3.6 | 16.7 | −11.7 | 3.81 | −14.0 |
| fast_cold | 6.8 | −6.6 | 68.8 | +40.3 | 3.56 | −15.4 |

Both guards are missed at the weakest pair, fast_cold for the tone (6.6 mV short) and slow_hot
for the strike (11.7 mV short), the quiet guard also at slow_cold and tt and the strike guard
at fast_hot: the window would need about 42 mV at that pair against the 23.5 mV it has.
These stand on the pending list as budget_quiet_guard and budget_overdrive, with the step-up
(3.49-3.89 against 4) as budget_stepup; S11 is within its budget at every corner. Every row of
the specification holds at every corner even so.

The mismatch rows at the deciding corners, 10 samples each in the same run, show what the short
guard costs in samples. The vote holds in every sample: it rises on the strike in all 10 at
slow_hot (2.71-3.81 ns) and at fast_hot (1.88-2.42 ns), and it stays low under the tone in all
10 at fast_cold and at slow_cold. The raw flags do not hold in every sample. At slow_hot one comparator stays under
0.8 of VDD in 5 of the 10 samples (strike_raw_mc_hot), where the strike margin is 16.7 mV
against the guard's 28.45 mV. At fast_cold raw1 is high under the tone in sample 5
(quiet_raw_mc_cold), whose path 1 offset is +6.8 mV (offset bench, tt sample 5), 2.4σ and the
whole quiet margin. Every raw flag holds in the samples at fast_hot and at slow_cold. The trip
margins of the other 9 samples at fast_cold are 4.55 to 9.30 mV and those of 9 at slow_cold 6.39
to 11.0 mV (datasheet, section 4.8).
