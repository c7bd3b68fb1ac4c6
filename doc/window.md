# Threshold window

The monitor must stay quiet on the tone at the coldest, strongest corner and still flag a strike
opposing the tone at the hottest, weakest one. This page sets the quiet level against the
strike's peak at each corner, both measured against the comparators' trip point.

## 1. Source of the figures

Every figure comes from `signoff run signoff/lerset.toml` in the CI run of commit df3068d
(`.ci/run` on a clean clone with an empty HOME, 2026-12-25), with det_core extracted from its
layout (capacitance only), the logic as the flow's routed netlist and the other blocks as
schematics. The CI run lost one of its 40 offset samples to an operating point that KLU did not
find, so the spreads of the paths and the threshold in section 4 come from
`signoff sim signoff/lerset.toml offset --corner tt` on commit 2d44e39 (40 samples on sparse),
which gave the same figures as the signoff run of commit a7e98db. The strike is the 30 mV strike
opposing the tone (φ = π) on the strike bench; the quiet level and the ripple come from the
quiet bench, the trip point from the ramp at the end of the quiet bench. Levels and peaks are
V_REF − V_OUT averaged over one carrier period (tools/lerset_meas.py, figures level_mv and
peak_mv), the envelope that the comparators follow. The ripple is the peak-to-peak of OUT − VTAP
at the comparator pins over the last 20 ns of the quiet window. The default tap (TH1:0 = 10) is
used throughout.

## 2. Trip point

A comparator trips when V_REF − V_OUT passes its tap by its trip point, which is built in (the
NMOS pair's sizes) and positive at every corner, so equal inputs leave it low. The trip point
below is read in the whole circuit under the tone, on the slow ramp that the quiet bench puts on
each output after its quiet window: the tap, less the quiet level, less the quiet margin row.
The comparator alone at DC (cmp_step) gives 5.67 / 4.97 / 6.07 / 5.93 / 4.96 mV.

| corner | tap (mV) | trip point (mV) | effective threshold (mV) |
|---|---|---|---|
| tt | 18.8 | 5.6 | 24.4 |
| slow_cold | 20.0 | 5.5 | 25.5 |
| fast_hot | 18.0 | 5.9 | 23.8 |
| slow_hot | 18.4 | 6.1 | 24.5 |
| fast_cold | 18.6 | 5.2 | 23.8 |

## 3. Quiet level and strike peak

The quiet margin is the effective threshold less the quiet level (row quiet_margin); the strike
margin is the strike's peak less the effective threshold.

| corner | CW (mV) | quiet level (mV) | ripple p-p (mV) | strike peak (mV) | quiet margin (mV) | strike margin (mV) |
|---|---|---|---|---|---|---|
| tt | 11.1 | 11.1 | 11.7 | 59.9 | 13.2 | 35.5 |
| slow_cold | 16.3 | 16.5 | 13.1 | 85.6 | 8.8 | 60.1 |
| fast_hot | 8.0 | 8.1 | 11.0 | 45.7 | 15.7 | 21.9 |
| slow_hot | 7.4 | 7.4 | 8.4 | 41.1 | 17.1 | 16.6 |
| fast_cold | 16.7 | 16.8 | 16.5 | 92.4 | 6.8 | 68.6 |

## 4. Reading

Every corner flags the strike opposing the tone and stays quiet on the tone, in the corner runs
and in the 10 mismatch samples at tt. The quiet margin is least at fast_cold (6.8 mV, 1.8 mV
over the 5 mV row) and the strike margin least at slow_hot (16.6 mV). Their sum at that pair
of corners, about 23.4 mV, is the window. With the loads in common centroid the offsets' sigma
at tt is about 2.8 mV (section 5), so 3σ is 8.5 mV; the quiet margin at fast_cold is 2.4σ, under
the plan's guard of 3σ + 5 mV (budget_quiet_guard on the pending list).

The ripple at fast_cold is 16.5 mV peak to peak against the 6.8 mV margin: the comparators
filter it, so no raw flag rises, but the ripple row (1/4 of the margin) is missed at every
corner. At slow_hot the strike's peak clears the threshold by 16.6 mV, yet only for 1.8 ns
(strike_raw_width, 2 ns), because the strike decays with 2 ns: a threshold lower by one half
unit (1.6 mV) would give it ~0.3 ns more and take the same from the fast_cold quiet margin.

Each tap moves both margins by its own step, 1.6-1.7 mV a half unit. Tap 00 leaves 4.9 mV of
quiet margin at fast_cold (`signoff sim` of tap_quiet at fast_cold on the same design), so the
datasheet states it valid at the other four corners; taps 01 and 11 leave 5.8 and 8.0 mV there,
and every tap flags the strike at slow_hot (tap_strike). The levers that were tried and what
each gave are in the design failures note.

## 5. Budget at every corner

The plan sizes the window against every offset: the quiet margin must hold 3σ + 5 mV, and the
strike margin the same plus the overdrive that the comparator needs for a 1 ns pulse, 15 mV over
its trip point (cmp_step's pulse row, which raises a full swing at every corner). σ is the root
sum of squares at tt, since only tt has 40 samples, on the loads in common centroid (`signoff
sim` of the offset bench at tt on commit 815c0ed, 40 samples: paths 2.22 / 2.32 / 2.16 mV,
threshold 0.46 mV) with the comparator's 1.53 mV (cmp_dc, CI run of df3068d): σ = 2.82 mV and
3σ = 8.5 mV. The offsets in mV follow R_C·I_C, which moves little over the corners. The guard
is then 13.5 mV for the quiet margin and 28.5 mV for the strike margin. The step-up budget is
4 and the S11 budget −10 dB. Margins are those of section 3; step-up and S11 come from the model
and s11 benches of the CI run of df3068d.

| corner | quiet margin (mV) | over 3σ + 5 mV | strike margin (mV) | over 3σ + 5 + 15 mV | step-up | S11 (dB) |
|---|---|---|---|---|---|---|
| tt | 13.2 | −0.3 | 35.5 | +7.0 | 3.77 | −17.6 |
| slow_cold | 8.8 | −4.7 | 60.1 | +31.6 | 3.49 | −16.1 |
| fast_hot | 15.7 | +2.2 | 21.9 | −6.6 | 3.88 | −12.3 |
| slow_hot | 17.1 | +3.6 | 16.6 | −11.9 | 3.81 | −14.1 |
| fast_cold | 6.8 | −6.7 | 68.6 | +40.1 | 3.55 | −15.4 |

Both guards are missed at the weakest pair, fast_cold for the tone (6.7 mV short) and slow_hot
for the strike (11.9 mV short), the quiet guard also at slow_cold and tt and the strike guard
at fast_hot: the window would need about 42 mV at that pair against the 23.4 mV it has.
These stand on the pending list as budget_quiet_guard and budget_overdrive, with the step-up
(3.49-3.88 against 4) as budget_stepup; S11 is within its budget at every corner. Every row of
the specification holds at every corner even so; the mismatch rows at the extreme corners
(slow_hot and fast_hot for the strike, fast_cold and slow_cold for the tone, 10 samples each)
show what the short guard costs in samples.
