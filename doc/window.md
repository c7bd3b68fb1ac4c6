# Threshold window

The monitor must stay quiet on the tone at the coldest, strongest corner and still flag a strike
opposing the tone at the hottest, weakest one. This page sets the quiet floor against the
strike's peak at each corner, both measured against the effective threshold that the
comparators apply.

## 1. Source of the figures

All figures come from one run on this landing's design, det_core extracted from its layout:

    signoff sim signoff/lerset.toml strike quiet cw cmp_step \
        --corner tt,slow_cold,fast_hot,slow_hot,fast_cold --samples 0 -j 8 --out build/window

The offset spreads come from the 40-sample rows of the `signoff run` of the same landing (tt).
The strike is the 30 mV strike opposing the tone (φ = π). Peaks and levels are V_REF − V_OUT
averaged over one carrier period (tools/lerset_meas.py, figures peak_mv and level_mv), so
they are the envelope that the comparators follow. The ripple is the peak-to-peak of
OUT − VTAP at the comparator pins over the last 20 ns of the quiet run.

## 2. Effective threshold

A comparator trips when V_REF − V_OUT passes the tap less its built-in offset V_os (cmp_step,
vos_dc_mv). The offset rises with temperature and does not follow the resistor corner, while
the tap does. The table gives both and their difference.

| corner | tap (mV) | V_os (mV) | effective threshold (mV) |
|---|---|---|---|
| tt | 33.8 | 15.4 | 18.4 |
| slow_cold | 36.5 | 12.6 | 23.9 |
| fast_hot | 31.2 | 17.4 | 13.8 |
| slow_hot | 35.9 | 18.1 | 17.8 |
| fast_cold | 31.7 | 12.4 | 19.3 |

## 3. Quiet floor and strike peak

The quiet floor is the tone's period-mean level, half the ripple, three sigma of the offsets
and a 5 mV guard. The offsets' sigma at tt is 3.0 mV (paths up to 2.45 mV, comparator 1.53 mV,
threshold 0.84 mV, combined as a root sum of squares), so 3σ is 9.0 mV. The margins in the last
two columns are taken against the effective threshold, with the level (quiet) and the peak
(strike) as measured.

| corner | CW (mV) | quiet level (mV) | ripple p-p (mV) | quiet floor (mV) | strike peak (mV) | quiet margin (mV) | strike margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 8.0 | 8.1 | 9.4 | 26.8 | 45.2 | 10.3 | 26.8 |
| slow_cold | 13.0 | 13.2 | 11.1 | 32.8 | 68.9 | 10.7 | 45.0 |
| fast_hot | 5.2 | 5.3 | 8.3 | 23.5 | 32.0 | 8.5 | 18.2 |
| slow_hot | 6.1 | 6.2 | 7.5 | 24.0 | 33.5 | 11.6 | 15.7 |
| fast_cold | 11.1 | 11.3 | 12.2 | 31.4 | 65.8 | 8.0 | 46.5 |

## 4. Reading

Every corner flags the strike opposing the tone and stays quiet on the tone, in the corner runs
and in the 10 mismatch samples at tt. The quiet margin to the comparators' trip point is
8.0–11.6 mV, which is 2.7–3.9 σ of the offsets. The full floor, which adds half the ripple
and the 5 mV guard, lies above the effective threshold at every corner, so the window does not
meet the plan's guard. The comparators' bandwidth filters most of the ripple, which is why the
quiet rows still hold. The strike margin is least at slow_hot (15.7 mV, about 5 σ). In the
crossings 3 of 10 mismatch samples there gave no voted flag (5 of 10 before the flow's
netlist replaced the hand-written vote and latch), so the comparators need more
than that on a pulse this short.

Quiet margin and strike margin trade one for one as the tap moves. Their sum, about 24 mV at
the weakest pair of corners (fast_cold quiet, slow_hot strike), is the window. It would need
about 28 mV to give both sides 3σ, the guard and a few millivolts of comparator overdrive. The
levers that were tried and what each gave are recorded in doc/failures.md.
