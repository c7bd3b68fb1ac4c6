#!/usr/bin/env python3
# ============================================================================
# hit_benches.py  figures of the base_hit and ref_hit benches
# ============================================================================
"""base_hit: critical charge of a hit on one path's bases, from the bisection that the deck
runs, and the disturbance that a 0.3 pC hit leaves at RF_IN and X.
ref_hit: recovery after a push into the reference bases, from live strikes at rising delays.

    python3 tools/hit_benches.py base_hit [--dir RUN] [--deck benches/base_hit.sp]
    python3 tools/hit_benches.py ref_hit [--file wave.dat] [--deck benches/ref_hit.sp] [--vdd V]

Prints `name = value` lines; a missing or garbled input prints no figure and exits non-zero.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lerset_meas import MeasError, NS, PATHS, clip, print_figures, read_wrdata, window  # noqa: E402
from strike_map import (F0, LOW, Inputs, MapError, deck_param, read_deck,  # noqa: E402
                        spice_lines, supply)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HIGH = 0.8                          # a vote that rises reaches 0.8 of vdd
CASES = ("base", "bc")
DISTURB_WINDOW = 5e-9               # the hit's disturbance is read over this long after it
STRIKE_WINDOW = 10e-9               # a live strike's vote is read over this long, or to the next


# ---------------------------------------------------------------- base_hit

def read_trials(path):
    """{case: [(q in C, vote over vdd), ...]} and the live strike's vote, from trials.txt."""
    try:
        with open(path) as f:
            lines = [line.split() for line in f.read().splitlines() if line.strip()]
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror}") from None
    if not lines or lines[0] != ["case", "q_c", "vote_frac"]:
        raise MeasError(f"{path}: no header 'case q_c vote_frac'")
    trials, live = {c: [] for c in CASES}, None
    for n, words in enumerate(lines[1:], start=2):
        if len(words) != 3:
            raise MeasError(f"{path}:{n}: {len(words)} fields, 3 needed")
        try:
            q, vote = float(words[1]), float(words[2])
        except ValueError:
            raise MeasError(f"{path}:{n}: not a number in {' '.join(words)}") from None
        if not (math.isfinite(q) and math.isfinite(vote)):
            raise MeasError(f"{path}:{n}: not a finite number in {' '.join(words)}")
        if words[0] == "live":
            if live is not None:
                raise MeasError(f"{path}:{n}: a second live strike")
            live = vote
        elif words[0] in ("0", "1"):
            if live is not None:
                raise MeasError(f"{path}:{n}: a trial after the live strike")
            trials[CASES[int(words[0])]].append((q, vote))
        else:
            raise MeasError(f"{path}:{n}: case {words[0]!r} is neither 0, 1 nor live")
    if live is None:
        raise MeasError(f"{path}: no live strike, so the run did not finish")
    return trials, live


def critical_charge(trials, q_max, halvings):
    """(low, high): the largest charge that raised no vote and the least that did, replayed
    from the bisection's trials; high is None where q_max raised none. The trials must be
    exactly the bisection's: q_max first, then each midpoint, halvings of them."""
    if not trials:
        raise MeasError("no trial")
    q0, vote0 = trials[0]
    if not math.isclose(q0, q_max, rel_tol=1e-6):
        raise MeasError(f"the first trial is at {q0:g} C, not at q_max {q_max:g} C")
    if vote0 <= LOW:
        if len(trials) != 1:
            raise MeasError("trials after a first one that raised no vote")
        return q_max, None
    if len(trials) != halvings + 1:
        raise MeasError(f"{len(trials)} trials, the bisection makes {halvings + 1}")
    low, high = 0.0, q_max
    for q, vote in trials[1:]:
        if not math.isclose(q, (low + high) / 2, rel_tol=1e-6):
            raise MeasError(f"trial at {q:g} C is not the midpoint {(low + high) / 2:g} C")
        if vote > LOW:
            high = q
        else:
            low = q
    return low, high


def disturbance_mv(t, v, t_hit, f0, span=DISTURB_WINDOW):
    """Peak of |v(t) - v(t - N/f0)| over [t_hit, t_hit + span], in mV: the hit's excursion with
    the tone taken out by comparing with the same phase N whole periods earlier, N the least
    that reaches back before the hit."""
    n = math.ceil(span * f0 + 1e-9)
    back = n / f0
    if t_hit - back < t[0] or t_hit + span > t[-1]:
        raise MeasError(f"disturbance: [{t_hit - back:g}, {t_hit + span:g}] s is outside the "
                        f"file's span [{t[0]:g}, {t[-1]:g}] s")
    tc, vc = clip(t, v, t_hit, t_hit + span)
    earlier = np.interp(tc - back, t, v)
    return float(np.max(np.abs(vc - earlier))) / 1e-3


def base_hit(run_dir, deck_text, f0=F0):
    q_max = deck_param(deck_text, "q_max")
    t_hit = deck_param(deck_text, "t_hit")
    m = re.search(r"let\s+halvings\s*=\s*(\d+)", deck_text)
    if not m:
        raise MapError("the deck sets no halvings")
    halvings = int(m.group(1))
    trials, live = read_trials(os.path.join(run_dir, "trials.txt"))
    figs = []
    for case in CASES:
        low, high = critical_charge(trials[case], q_max, halvings)
        w = read_wrdata(os.path.join(run_dir, f"{case}.dat"))
        w.need_scale("time")
        for name in ("v(rf_in)", "v(xtop.x)"):
            w.real(name)
        figs += [(f"qcrit_{case}_pc", low / 1e-12),
                 (f"qcrit_{case}_high_pc", None if high is None else high / 1e-12),
                 (f"{case}_vote_frac", trials[case][0][1]),
                 (f"{case}_rf_in_mv", disturbance_mv(w.t, w.real("v(rf_in)"), t_hit, f0)),
                 (f"{case}_x_mv", disturbance_mv(w.t, w.real("v(xtop.x)"), t_hit, f0))]
        if high is None:
            note(f"{case}: q_max raised no vote, so the critical charge is above {q_max:g} C")
    return figs + [("live_flag_frac", live)]


# ---------------------------------------------------------------- ref_hit

_STRIKE = re.compile(r"bst\d+\s+0\s+rf_in\s+i=\{live\(time,\s*t_hit\+(\d+)/f0\)\}")


def strike_periods(deck_text):
    """Carrier periods from the hit to each live strike, in the deck's order, rising."""
    periods = [int(m.group(1)) for line in spice_lines(deck_text)
               if (m := _STRIKE.fullmatch(line))]
    if not periods:
        raise MapError("the deck has no live strike (BSTk 0 RF_IN I={live(time, t_hit+N/f0)})")
    if any(b <= a for a, b in zip(periods, periods[1:])):
        raise MapError(f"the strikes' periods {periods} do not rise")
    return periods


def recovery_ns(delays, votes):
    """The first delay after which every strike raised the vote; None if the last did not."""
    if len(delays) != len(votes) or not delays:
        raise MeasError("one vote a strike is needed")
    if votes[-1] < HIGH:
        return None
    i = len(votes) - 1
    while i > 0 and votes[i - 1] >= HIGH:
        i -= 1
    return delays[i] / NS


def ref_hit(w, deck_text, vdd, f0=F0):
    t_hit = deck_param(deck_text, "t_hit")
    times = [t_hit + n / f0 for n in strike_periods(deck_text)]
    window(w, t_hit, times[-1] + STRIKE_WINDOW, "ref_hit")
    ends = [min(t + STRIKE_WINDOW, nxt) for t, nxt in zip(times, times[1:] + [math.inf])]
    votes = [float(np.max(clip(w.t, w.real("flag"), a, b)[1])) / vdd for a, b in zip(times, ends)]

    # raw flags from the hit to the first strike and between the strikes' windows
    quiet = [(t_hit, times[0])] + [(e, t) for e, t in zip(ends, times[1:]) if t > e]
    raws = np.vstack([w.real(f"raw{k}") for k in PATHS]) / vdd
    raw_peak = max(float(np.max(clip(w.t, np.max(raws, axis=0), a, b)[1])) for a, b in quiet)

    # inputs outside the strikes: how far the taps fall, and the nearest they come to trip
    inputs = Inputs(w, t_hit, f0)
    dev = inputs.v - inputs.rest[:, None]
    calm = np.zeros(inputs.t.shape, dtype=bool)
    for a, b in quiet:
        calm |= (inputs.t >= a) & (inputs.t <= b)
    safe_mv = float(np.max(dev[:, calm])) / 1e-3
    trip_mv = float(-np.min(dev[:, calm])) / 1e-3
    delays = [t - t_hit for t in times]
    figs = [("raw_peak_frac", raw_peak),
            ("recovery_ns", recovery_ns(delays, votes)),
            ("strikes", len(votes)),
            ("strikes_flagged", sum(v >= HIGH for v in votes)),
            ("input_safe_mv", safe_mv),
            ("input_trip_mv", trip_mv),
            ("rest_min_mv", float(np.min(inputs.rest)) / 1e-3)]
    figs += [(f"vote_{d / NS:.0f}ns", v) for d, v in zip(delays, votes)]
    return figs


# ---------------------------------------------------------------- commands

def note(text):
    print(f"hit_benches: {text}", file=sys.stderr)


def main(argv=None):
    p = argparse.ArgumentParser(prog="hit_benches.py", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="bench", required=True)
    s = sub.add_parser("base_hit")
    s.add_argument("--dir")
    s.add_argument("--deck", default=os.path.join(ROOT, "benches", "base_hit.sp"))
    s.add_argument("--f0", type=float, default=F0)
    s = sub.add_parser("ref_hit")
    s.add_argument("--file")
    s.add_argument("--deck", default=os.path.join(ROOT, "benches", "ref_hit.sp"))
    s.add_argument("--vdd")
    s.add_argument("--f0", type=float, default=F0)
    o = p.parse_args(argv)
    try:
        text = read_deck(o.deck)
        if o.bench == "base_hit":
            run_dir = o.dir or os.environ.get("SIGNOFF_DIR")
            if not run_dir:
                raise MapError("no run folder: give --dir or set SIGNOFF_DIR")
            figures = base_hit(run_dir, text, o.f0)
        else:
            path = o.file or (os.path.join(os.environ["SIGNOFF_DIR"], "wave.dat")
                              if os.environ.get("SIGNOFF_DIR") else None)
            if not path:
                raise MapError("no file: give --file or set SIGNOFF_DIR")
            w = read_wrdata(path)
            w.need_scale("time")
            figures = ref_hit(w, text, supply(o.vdd), o.f0)
    except (MapError, MeasError) as e:
        print(f"hit_benches: error: {e}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
