#!/usr/bin/env python3
# ============================================================================
# lerset_meas.py  waveform measurements of the benches
# ============================================================================
"""Each bench deck writes the nodes it measures with ngspice's
    set wr_singlescale
    set wr_vecnames
    wrdata BENCH.dat vec1 vec2 ...
into its run folder. This script reads that file and prints the bench's figures as
`name = value` lines, or `name = failed` for a figure that has no value. A bad file (missing, garbled, a window outside its span) prints no figure and
exits non-zero.

    python3 tools/lerset_meas.py BENCH [--file PATH] [--vdd V] [bench options]

The file format, as ngspice 45 writes it: one header line of names, the scale first
(`time` for .tran, `frequency` for .ac), then one row of whitespace-separated numbers a
point. A complex vector (every vector of an .ac run) takes two columns with the same
name: real part, then imaginary part. The scale of an .ac run is one real column.
"""

import argparse
import math
import os
import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline

NS = 1e-9
PATHS = (1, 2, 3)
PRE_DIP = 5e-9          # the neighbours' reference window before a detector hit

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_SPICE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpf])?([a-z]*)")
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MeasError(Exception):
    """A file or an option that no figure may be printed from."""


def spice_float(text):
    """A number as SPICE writes it: 60n, 2.2g, 1meg, 1.2; trailing unit letters ignored."""
    m = _SPICE.fullmatch(str(text).strip().lower())
    if not m:
        raise MeasError(f"not a number: {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2)]


def _option(text):
    try:
        return spice_float(text)
    except MeasError as e:
        raise argparse.ArgumentTypeError(str(e)) from None


# ---------------------------------------------------------------- reading

class Waves:
    """The scale (time or frequency) and the named vectors of one wrdata file."""

    def __init__(self, scale_name, scale, cols, path):
        self.scale_name, self.t, self.cols, self.path = scale_name, scale, cols, path

    def __getitem__(self, name):
        if name not in self.cols:
            raise MeasError(f"{self.path}: no column '{name}' (has: {', '.join(self.cols)})")
        return self.cols[name]

    def __contains__(self, name):
        return name in self.cols

    def real(self, name):
        v = self[name]
        if np.iscomplexobj(v):
            raise MeasError(f"{self.path}: column '{name}' is complex, a real one is needed")
        return v

    def need_scale(self, name):
        if self.scale_name != name:
            raise MeasError(f"{self.path}: scale is '{self.scale_name}', this bench needs '{name}'")


def read_wrdata(path):
    """Parse a wrdata file strictly; any defect raises MeasError."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror}") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not lines[0].strip():
        raise MeasError(f"{path}: empty, or no header line first (set wr_vecnames)")
    names = lines[0].split()
    scale_name = names[0]
    if scale_name not in ("time", "frequency"):
        raise MeasError(f"{path}: first column is '{scale_name}', not time or frequency")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise MeasError(f"{path}:{n}: {len(cells)} cells, header has {len(names)}")
        for name, cell in zip(names, cells):
            if not _NUMBER.fullmatch(cell):
                raise MeasError(f"{path}:{n}: column '{name}' holds {cell!r}, not a number")
        rows.append([float(c) for c in cells])
    need = 2 if scale_name == "time" else 1     # an .ac run at a single frequency is one row
    if len(rows) < need:
        raise MeasError(f"{path}: {len(rows)} data rows, at least {need} needed")
    data = np.array(rows, dtype=float)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        i = int(np.argmax(np.diff(scale) <= 0))
        raise MeasError(f"{path}:{i + 3}: {scale_name} does not increase "
                        f"({scale[i]:g} then {scale[i + 1]:g})")
    cols, i = {}, 1
    while i < len(names):
        name = names[i]
        if name in cols or name == scale_name:
            raise MeasError(f"{path}: column '{name}' appears twice apart")
        pair = i + 1 < len(names) and names[i + 1] == name
        if pair and scale_name == "time":
            raise MeasError(f"{path}: column '{name}' twice in a transient file")
        if pair:
            cols[name] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            cols[name] = data[:, i]
            i += 1
    return Waves(scale_name, scale, cols, path)


# ---------------------------------------------------------------- windows and primitives

def window(w, a, b, what):
    """Check that [a, b] lies inside the file's span (a rounding's slack) and clamp it."""
    t0, t1 = w.t[0], w.t[-1]
    tol = 1e-9 * (t1 - t0)
    if not a < b:
        raise MeasError(f"{what}: empty window [{a:g}, {b:g}] s")
    if a < t0 - tol or b > t1 + tol:
        raise MeasError(f"{what}: window [{a:g}, {b:g}] s reaches outside the file's span "
                        f"[{t0:g}, {t1:g}] s")
    return max(a, t0), min(b, t1)


def clip(t, y, a, b):
    """Samples of y inside [a, b], with the end points interpolated linearly."""
    inside = (t > a) & (t < b)
    return (np.concatenate(([a], t[inside], [b])),
            np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)])))


def tmean(t, y):
    """Time-weighted mean: trapezoid over the real (non-uniform) steps."""
    return np.trapezoid(y, t) / (t[-1] - t[0])


def positive_area(t, y):
    """Exact integral of max(y, 0) for the piecewise-linear y through the samples."""
    y0, y1, dt = y[:-1], y[1:], np.diff(t)
    den = np.where(y0 != y1, y0 - y1, 1.0)
    both = dt * (y0 + y1) / 2
    down = 0.5 * y0 * dt * y0 / den          # y0 > 0 > y1: triangle before the zero
    up = 0.5 * y1 * dt * y1 / -den           # y0 < 0 < y1: triangle after the zero
    area = np.where((y0 >= 0) & (y1 >= 0), both,
                    np.where((y0 > 0) & (y1 < 0), down,
                             np.where((y0 < 0) & (y1 > 0), up, 0.0)))
    return float(np.sum(area))


def first_rise(t, y, level, a, b):
    """First time in [a, b] that y crosses level rising (linear interpolation), or None."""
    tc, yc = clip(t, y, a, b)
    hit = np.nonzero((yc[:-1] < level) & (yc[1:] >= level))[0]
    if not hit.size:
        return None
    i = hit[0]
    return tc[i] + (level - yc[i]) * (tc[i + 1] - tc[i]) / (yc[i + 1] - yc[i])


def first_fall(t, y, level, a):
    """First time after a, to the end of the file, that y crosses level falling, or None."""
    if a >= t[-1]:
        return None
    tc, yc = clip(t, y, a, t[-1])
    hit = np.nonzero((yc[:-1] >= level) & (yc[1:] < level))[0]
    if not hit.size:
        return None
    i = hit[0]
    return tc[i] + (level - yc[i]) * (tc[i + 1] - tc[i]) / (yc[i + 1] - yc[i])


def note(text):
    print(f"lerset_meas: {text}", file=sys.stderr)


# ---------------------------------------------------------------- figures (one a function)

def peak_frac(w, name, vdd, a, b):
    """max(v)/vdd over [a, b]: a flag 'rises' at >= 0.8, 'stays low' at <= 0.2."""
    a, b = window(w, a, b, f"{name} peak")
    return float(np.max(clip(w.t, w.real(name), a, b)[1])) / vdd


def late_flag_frac(w, vdd, t_late):
    """max(flag)/vdd from t_late to the end of the file."""
    return peak_frac(w, "flag", vdd, t_late, w.t[-1])


def flag_delay_ns(w, vdd, t0, width):
    """First rising vdd/2 crossing of flag in [t0, t0+width], less t0, in ns."""
    a, b = window(w, t0, t0 + width, "flag_delay_ns")
    tx = first_rise(w.t, w.real("flag"), vdd / 2, a, b)
    if tx is None:
        note("flag_delay_ns: flag never crosses vdd/2 rising in the window")
        return None
    return (tx - t0) / NS


def vtap_min_v(w, t0, width):
    """Lowest of the three comparators' taps over the window."""
    a, b = window(w, t0, t0 + width, "vtap_min_v")
    return min(float(np.min(clip(w.t, w.real(f"vtap{k}"), a, b)[1])) for k in PATHS)


def overdrive_mvns(w, t0, width):
    """Smallest over the paths of the integral of max(vtap_k - out_k, 0) over the window."""
    a, b = window(w, t0, t0 + width, "overdrive_mvns")
    areas = [positive_area(*clip(w.t, w.real(f"vtap{k}") - w.real(f"out{k}"), a, b)) for k in PATHS]
    return min(areas) / 1e-3 / NS


def raw_min_frac(w, vdd, t0, width):
    """Least over the paths of max(raw_k)/vdd over [t0, t0+width]: every raw flag must rise."""
    return min(peak_frac(w, f"raw{k}", vdd, t0, t0 + width) for k in PATHS)


def raw_rises(w, vdd, t0, width):
    a, b = window(w, t0, t0 + width, "raw flags")
    return [first_rise(w.t, w.real(f"raw{k}"), vdd / 2, a, b) for k in PATHS]


def raw_skew_ns(w, vdd, t0, width):
    """Spread of the three raw flags' first rising vdd/2 crossings, in ns."""
    rises = raw_rises(w, vdd, t0, width)
    if None in rises:
        note(f"raw_skew_ns: raw{rises.index(None) + 1} never crosses vdd/2 rising in the window")
        return None
    return (max(rises) - min(rises)) / NS


def raw_width_ns(w, vdd, t0, width):
    """Smallest over the paths of the first pulse's time above vdd/2; the pulse must end in
    the file."""
    widths = []
    for k, tr in zip(PATHS, raw_rises(w, vdd, t0, width)):
        if tr is None:
            note(f"raw_width_ns: raw{k} never crosses vdd/2 rising in the window")
            return None
        tf = first_fall(w.t, w.real(f"raw{k}"), vdd / 2, tr)
        if tf is None:
            note(f"raw_width_ns: raw{k} is still high at the end of the file")
            return None
        widths.append(tf - tr)
    return min(widths) / NS


def event_frac(w, vdd, t0, width):
    """The sticky event's value at the end of the window, over vdd."""
    _, b = window(w, t0, t0 + width, "event_frac")
    return float(np.interp(b, w.t, w.real("event"))) / vdd


def nbr_dip_mv(w, struck, t_hit, width, pre=PRE_DIP):
    """How far the unstruck paths' inputs out_j - vtap_j fall below their lowest value of the
    `pre` seconds before the hit on path `struck`, in mV; a rise is no dip (0)."""
    a0, b0 = window(w, t_hit - pre, t_hit, "nbr_dip_mv (before the hit)")
    a1, b1 = window(w, t_hit, t_hit + width, "nbr_dip_mv")
    dips = []
    for j in PATHS:
        if j == struck:
            continue
        d = w.real(f"out{j}") - w.real(f"vtap{j}")
        dips.append(np.min(clip(w.t, d, a0, b0)[1]) - np.min(clip(w.t, d, a1, b1)[1]))
    return max(0.0, float(max(dips))) / 1e-3


def margin_mv(w, a, b):
    """Smallest out_k - vtap_k over the paths and [a, b], in mV."""
    a, b = window(w, a, b, "margin_mv")
    return min(float(np.min(clip(w.t, w.real(f"out{k}") - w.real(f"vtap{k}"), a, b)[1]))
               for k in PATHS) / 1e-3


def ripple_mv(w, a, b):
    """Largest over the paths of the peak-to-peak of out_k - vtap_k over [a, b], in mV."""
    a, b = window(w, a, b, "ripple_mv")
    return max(float(np.ptp(clip(w.t, w.real(f"out{k}") - w.real(f"vtap{k}"), a, b)[1]))
               for k in PATHS) / 1e-3


def trip_level_mv(w, k, vdd, a, b, f0):
    """Period mean of out_k - vtap_k where raw_k trips on the pull-down ramp in [a, b], in mV:
    the mean of its values at raw_k's first rising vdd/2 crossing and at the falling one that
    follows, so that the comparator's delay cancels to first order. None where raw_k does not
    both rise and fall in the window."""
    a, b = window(w, a, b, f"trip level {k}")
    raw = w.real(f"raw{k}")
    up = first_rise(w.t, raw, vdd / 2, a, b)
    if up is None:
        note(f"trip_margin_mv: raw{k} never trips on its ramp in [{a:g}, {b:g}] s")
        return None
    down = first_fall(w.t, raw, vdd / 2, up)
    if down is None or down > b:
        note(f"trip_margin_mv: raw{k} does not fall back before {b:g} s")
        return None
    lead = 2.0 / f0
    u, y = period_mean(w.t, w.real(f"out{k}") - w.real(f"vtap{k}"), max(w.t[0], a - lead), b, f0)
    return float(np.interp(up, u, y) + np.interp(down, u, y)) / 2 / 1e-3


def trip_margin_mv(w, vdd, a, b, ramp_from, ramp_to, f0):
    """Least over the paths of the period mean of out_k - vtap_k over the quiet window [a, b]
    less that comparator's own trip level, read on its ramp, in mV."""
    a, b = window(w, a, b, "trip_margin_mv")
    margins = []
    for k in PATHS:
        level = trip_level_mv(w, k, vdd, ramp_from, ramp_to, f0)
        if level is None:
            return None
        _, y = period_mean(w.t, w.real(f"out{k}") - w.real(f"vtap{k}"), a, b, f0)
        margins.append(float(np.min(y)) / 1e-3 - level)
    return min(margins)


def ripple_share(ripple, margin):
    """ripple / margin; no share where the margin is gone."""
    if not margin > 0:
        note(f"ripple_share: the quiet margin is {margin:g} mV, so the ripple has no share of it")
        return None
    return ripple / margin


def period_mean(t, y, a, b, f0, per_period=64):
    """y averaged over one carrier period, on a uniform grid over [a, b]: the envelope that a
    comparator far slower than f0 sees. Needs at least two periods in the window."""
    period = 1.0 / f0
    if b - a < 2 * period:
        raise MeasError(f"period mean: window [{a:g}, {b:g}] s is under two periods of {f0:g} Hz")
    u = np.arange(a, b, period / per_period)
    yu = np.interp(u, t, y)
    kernel = np.ones(per_period) / per_period
    return u[per_period - 1:], np.convolve(yu, kernel, mode="valid")


def smoothed_peak_mv(w, a, b, f0, worst):
    """Period-mean peak of vref - out_k over [a, b] in mV; worst picks over the paths (min for
    the strike's least response, max for the quiet tone's highest level)."""
    a, b = window(w, a, b, "smoothed peak")
    peaks = [float(np.max(period_mean(w.t, w.real("vref") - w.real(f"out{k}"), a, b, f0)[1]))
             for k in PATHS]
    return worst(peaks) / 1e-3


def tap_mv(w, a, b):
    """Time mean of vref - vtap_k over [a, b] and the three taps, in mV: the string's tap."""
    a, b = window(w, a, b, "tap_mv")
    return float(np.mean([tmean(*clip(w.t, w.real("vref") - w.real(f"vtap{k}"), a, b))
                          for k in PATHS])) / 1e-3


def step_mv(w, name, a, b):
    """(rise, fall) of a node over [a, b] from its value at a, in mV."""
    a, b = window(w, a, b, f"{name} steps")
    v = clip(w.t, w.real(name), a, b)[1]
    return float(np.max(v) - v[0]) / 1e-3, float(v[0] - np.min(v)) / 1e-3


def whole_periods(w, t_from, f0):
    """[t_from, t_from + N/f0] for the largest whole N that fits before the file's end."""
    n = int(math.floor((w.t[-1] - t_from) * f0 + 1e-6))
    if n < 1:
        raise MeasError(f"cw: no whole period of {f0:g} Hz between {t_from:g} s and the end")
    a, b = window(w, t_from, t_from + n / f0, "cw")
    return a, b, n


def diff_mv(w, k, a, b):
    """Time-weighted mean of vref - out_k over [a, b], in mV."""
    return float(tmean(*clip(w.t, w.real("vref") - w.real(f"out{k}"), a, b))) / 1e-3


def tone_amplitude(t, y, f0, a, n):
    """Amplitude of the f0 component of y over n whole periods from a: y resampled uniformly
    by a cubic spline through the samples, then one DFT bin."""
    period = 1.0 / f0
    i0 = max(int(np.searchsorted(t, a, "right")) - 1, 0)
    i1 = min(int(np.searchsorted(t, a + n * period, "left")) + 1, len(t) - 1)
    ts, ys = t[i0:i1 + 1], y[i0:i1 + 1]
    per_period = int(min(4096, max(64, 4 * math.ceil(period / np.median(np.diff(ts))))))
    u = a + np.arange(n * per_period) * (period / per_period)
    yu = CubicSpline(ts, ys)(u)
    bin_f0 = np.sum(yu * np.exp(-2j * np.pi * f0 * (u - a)))
    return 2.0 * abs(bin_f0) / u.size


def vb_mv(w, a, n, f0):
    return tone_amplitude(w.t, w.real("b1"), f0, a, n) / 1e-3


def idd_ma(w, a, b):
    """|time-weighted mean of isup| over [a, b], in mA (ngspice gives a drawn current < 0)."""
    a, b = window(w, a, b, "idd_ma")
    return abs(float(tmean(*clip(w.t, w.real("isup"), a, b)))) / 1e-3


def reflection(z_in, z0):
    """Complex reflection coefficient of z_in against a real z0."""
    return (z_in - z0) / (z_in + z0)


def s11_db(z_in, z0):
    g = abs(reflection(z_in, z0))
    return -math.inf if g == 0 else 20.0 * math.log10(g)


def port_impedance(w, freq):
    """vin/iin at the row nearest freq (within 1 %); iin flows from the source into the port."""
    w.need_scale("frequency")
    vin, iin = w["vin"], w["iin"]
    if not (np.iscomplexobj(vin) and np.iscomplexobj(iin)):
        raise MeasError(f"{w.path}: vin and iin must be complex (.ac) columns")
    i = int(np.argmin(np.abs(w.t - freq)))
    if abs(w.t[i] - freq) > 0.01 * freq:
        raise MeasError(f"{w.path}: no row within 1 % of {freq:g} Hz (nearest {w.t[i]:g} Hz)")
    if iin[i] == 0:
        raise MeasError(f"{w.path}: iin is zero at {w.t[i]:g} Hz")
    z = complex(vin[i] / iin[i])
    if z.real < 0:
        raise MeasError(f"{w.path}: Re(vin/iin) is {z.real:g} ohm, below 0: iin must be the current "
                        f"from the source into the port (e.g. let iin = -i(vsrc)), or the port "
                        f"is active")
    return z


def s11_curve(w, z0):
    """(frequency in Hz, s11 in dB) at every row of an .ac file; a row that has no reflection
    fails the whole curve."""
    return [(float(f), s11_db(port_impedance(w, f), z0)) for f in w.t]


def offset_mv(w, name_a, name_b):
    """(name_a - name_b) at the last row, in mV (the deck settles it)."""
    return float(w.real(name_a)[-1] - w.real(name_b)[-1]) / 1e-3


# ---------------------------------------------------------------- benches

def bench_strike(w, o):
    vdd, t0, wd = o.vdd(), o.t_strike, o.window
    figs = [("flag_delay_ns", flag_delay_ns(w, vdd, t0, wd)),
            ("vtap_min_v", vtap_min_v(w, t0, wd)),
            ("overdrive_mvns", overdrive_mvns(w, t0, wd)),
            ("raw_min_frac", raw_min_frac(w, vdd, t0, wd)),
            ("raw_skew_ns", raw_skew_ns(w, vdd, t0, wd)),
            ("raw_width_ns", raw_width_ns(w, vdd, t0, wd))]
    if "event" in w:
        figs.append(("event_frac", event_frac(w, vdd, t0, wd)))
    figs += [("peak_mv", smoothed_peak_mv(w, t0, t0 + wd, o.f0, min)),
             ("tap_mv", tap_mv(w, t0 - 20 / o.f0, t0))]
    return figs


def bench_strike_phase(w, o):
    """One phase of the sweep: the worst over the phases is signoff's (a row at each phase)."""
    vdd, t0, wd = o.vdd(), o.t_strike, o.window
    return [("flag_delay_ns", flag_delay_ns(w, vdd, t0, wd)),
            ("vtap_min_v", vtap_min_v(w, t0, wd)),
            ("overdrive_mvns", overdrive_mvns(w, t0, wd)),
            ("raw_min_frac", raw_min_frac(w, vdd, t0, wd))]


def hit_times(t_hits, width, pre=PRE_DIP):
    """Path k is struck at t_hits[k-1]; each hit's window and the next one's quiet lead-in
    must not overlap."""
    if len(t_hits) != len(PATHS):
        raise MeasError(f"det_out: {len(t_hits)} hit times, one a path ({len(PATHS)}) needed")
    for t1, t2 in zip(t_hits, t_hits[1:]):
        if t2 - t1 < width + pre:
            raise MeasError(f"det_out: hits at {t1:g} s and {t2:g} s are closer than the "
                            f"window and lead-in ({width + pre:g} s)")
    return t_hits


def bench_det_out(w, o):
    vdd, wd = o.vdd(), o.window
    hits = list(zip(PATHS, hit_times(o.t_hits, wd)))
    return [("raw_peak_frac", min(peak_frac(w, f"raw{k}", vdd, t, t + wd) for k, t in hits)),
            ("vote_peak_frac", max(peak_frac(w, "flag", vdd, t, t + wd) for _, t in hits)),
            ("nbr_dip_mv", max(nbr_dip_mv(w, k, t, wd) for k, t in hits)),
            ("late_flag_frac", late_flag_frac(w, vdd, o.t_late))]


def input_mean_mv(w, a, b, f0):
    """Least over the paths of the period mean of out_k - vtap_k over [a, b], in mV: how far
    the nearest comparator input sits from its tie, positive on the safe side."""
    a, b = window(w, a, b, "input_mean_mv")
    return min(float(np.min(period_mean(w.t, w.real(f"out{k}") - w.real(f"vtap{k}"), a, b, f0)[1]))
               for k in PATHS) / 1e-3


def bench_out_hit(w, o):
    """det_out's hits after a quiet window [t_from, first hit]: the raw flags and the nearest
    comparator input under the tone alone, then det_out's figures."""
    vdd, t_first = o.vdd(), min(o.t_hits)
    return [("quiet_raw_frac", max(peak_frac(w, f"raw{k}", vdd, o.t_from, t_first) for k in PATHS)),
            ("quiet_input_mv", input_mean_mv(w, o.t_from, t_first, o.f0))] + bench_det_out(w, o)


def _raw_vote_late(w, vdd, a, b, t_late):
    figs = [("raw_peak_frac", peak_frac(w, f"raw{k}", vdd, a, b)) for k in PATHS]
    return figs + [("vote_peak_frac", peak_frac(w, "flag", vdd, a, b)),
                   ("late_flag_frac", late_flag_frac(w, vdd, t_late))]


def bench_det_ref(w, o):
    return _raw_vote_late(w, o.vdd(), o.t_hit, o.t_hit + o.window, o.t_late)


def bench_window(w, o):
    """bias_strike: no raw flag and no vote over [t_from, t_to]."""
    return _raw_vote_late(w, o.vdd(), o.t_from, o.t_to, o.t_late)


TAP_CHANGES = 4        # tap_step: 10 -> 00 -> 01 -> 11 -> 10


def tap_windows(t_first, hold, gap, n=TAP_CHANGES):
    """(change, strike, end) of each tap of tap_step: a change every hold + gap from t_first,
    the strike hold after its change, and the next change gap after the strike."""
    if not (hold > 0 and gap > 0):
        raise MeasError(f"tap_step: hold and gap must be positive, got {hold:g} and {gap:g} s")
    return [(t_first + k * (hold + gap), t_first + k * (hold + gap) + hold,
             t_first + (k + 1) * (hold + gap)) for k in range(n)]


def bench_tap_step(w, o):
    """No raw flag and no vote from each tap change to its strike, and every strike raises the
    vote in its own gap; the margin at the pins is the least over the held windows."""
    vdd = o.vdd()
    wins = tap_windows(o.t_first, o.hold, o.gap)
    return [("raw_peak_frac", max(peak_frac(w, f"raw{k}", vdd, a, b) for a, b, _ in wins
                                  for k in PATHS)),
            ("vote_peak_frac", max(peak_frac(w, "flag", vdd, a, b) for a, b, _ in wins)),
            ("margin_mv", min(margin_mv(w, a, b) for a, b, _ in wins)),
            ("late_flag_frac", min(peak_frac(w, "flag", vdd, b, c) for _, b, c in wins))]


def bench_vstep(w, o):
    """Both supply steps lie in [t_from, t_to]; the steps' own sizes are printed as a check, and
    the margin at the comparator pins tells a trip on the inputs from one on the supply."""
    vdd = o.vdd()
    rise, fall = step_mv(w, "vcc", o.t_from, o.t_to)
    return [("raw_peak_frac", max(peak_frac(w, f"raw{k}", vdd, o.t_from, o.t_to) for k in PATHS)),
            ("vote_peak_frac", peak_frac(w, "flag", vdd, o.t_from, o.t_to)),
            ("margin_mv", margin_mv(w, o.t_from, o.t_to)),
            ("late_flag_frac", late_flag_frac(w, vdd, o.t_late)),
            ("step_mv", rise), ("step_mv", fall)]


def bench_quiet(w, o):
    """The quiet window [t_from, t_to], then each out_k pulled down and back on a slow ramp in
    [ramp_from, ramp_to], which reads every comparator's own trip level under the tone."""
    vdd = o.vdd()
    trip_margin = trip_margin_mv(w, vdd, o.t_from, o.t_to, o.ramp_from, o.ramp_to, o.f0)
    ripple = ripple_mv(w, o.ripple_from, o.t_to)
    return [("vote_peak_frac", peak_frac(w, "flag", vdd, o.t_from, o.t_to)),
            ("raw_peak_frac", max(peak_frac(w, f"raw{k}", vdd, o.t_from, o.t_to) for k in PATHS)),
            ("trip_margin_mv", trip_margin),
            ("margin_mv", margin_mv(w, o.t_from, o.t_to)),
            ("ripple_mv", ripple),
            ("ripple_share", None if trip_margin is None else ripple_share(ripple, trip_margin)),
            ("level_mv", smoothed_peak_mv(w, o.t_from, o.t_to, o.f0, max)),
            ("tap_mv", tap_mv(w, o.t_from, o.t_to)),
            ("ramp_vote_frac", peak_frac(w, "flag", vdd, o.t_to, o.t_late)),
            ("late_flag_frac", late_flag_frac(w, vdd, o.t_late))]


def bench_quiet_cold(w, o):
    """The quiet bench's figures where every out_k is pulled down on one ramp at once: the vote
    that the ramp raises is not a figure."""
    return [(name, value) for name, value in bench_quiet(w, o) if name != "ramp_vote_frac"]


def bench_cw(w, o):
    a, b, n = whole_periods(w, o.t_from, o.f0)
    return [("diff_mv", diff_mv(w, k, a, b)) for k in PATHS] + [("vb_mv", vb_mv(w, a, n, o.f0))]


def bench_idd(w, o):
    return [("idd_ma", idd_ma(w, o.t_from, o.t_to))]


def bench_s11(w, o):
    return [("s11_db", s11_db(port_impedance(w, o.freq), o.z0))]


def bench_offset(w, o):
    return [(f"p{k}_mv", offset_mv(w, "vref", f"out{k}")) for k in PATHS] + \
           [("thr_mv", offset_mv(w, "vref", "vtap1"))]


VALID = 0.95            # VCC is valid from when it stays at or over 0.95 of vdd
VBN_TOL = 0.02          # the comparator bias is up once VBN stays within 2 % of its final value
PIN_TOL = 1e-3          # and the pins once each period mean of OUT_k - VTAP_k stays within 1 mV


def last_outside(t, y, lo, hi, a, b):
    """Time in [a, b] from which y stays inside [lo, hi] up to b (linear interpolation at the
    last crossing); a if y never leaves the band there, None if y is outside it at b."""
    tc, yc = clip(t, y, a, b)
    out = np.nonzero((yc < lo) | (yc > hi))[0]
    if not out.size:
        return a
    i = out[-1]
    if i == len(yc) - 1:
        return None
    edge = lo if yc[i] < lo else hi
    return tc[i] + (edge - yc[i]) * (tc[i + 1] - tc[i]) / (yc[i + 1] - yc[i])


def vcc_valid(w, vdd, t_to):
    """First time from which vcc stays at or over VALID of vdd up to t_to."""
    a, b = window(w, w.t[0], t_to, "vcc valid")
    tv = last_outside(w.t, w.real("vcc"), VALID * vdd, math.inf, a, b)
    if tv is None or tv == a:
        raise MeasError(f"vcc valid: vcc is not at or over {VALID:g} of vdd ({VALID * vdd:g} V) "
                        f"from a time after the start up to {b:g} s")
    return tv


def wake_parts(w, vdd, t_valid, t_late, f0):
    """Times from t_valid, in ns, after which every raw flag stays at or under 0.2 of vdd, VBN
    stays within VBN_TOL of its value at t_late, and each period mean of out_k - vtap_k stays
    within PIN_TOL of its value at t_late; None for a part that has not settled by t_late."""
    a, b = window(w, t_valid, t_late, "wake")
    parts = {}
    falls = []
    for k in PATHS:
        tf = last_outside(w.t, w.real(f"raw{k}"), -math.inf, 0.2 * vdd, a, b)
        if tf is None:
            note(f"wake: raw{k} is still above 0.2 of vdd at the live strike")
        falls.append(tf)
    parts["raw"] = None if None in falls else max(falls)
    vbn = w.real("vbn")
    final = float(np.interp(b, w.t, vbn))
    parts["vbn"] = last_outside(w.t, vbn, final * (1 - VBN_TOL), final * (1 + VBN_TOL), a, b)
    pins = []
    for k in PATHS:
        u, y = period_mean(w.t, w.real(f"out{k}") - w.real(f"vtap{k}"), a, b, f0)
        tp = last_outside(u, y, y[-1] - PIN_TOL, y[-1] + PIN_TOL, u[0], u[-1])
        pins.append(None if tp is None else max(tp - 0.5 / f0, a))
    parts["pins"] = None if None in pins else max(pins)
    return {name: None if tv is None else (tv - t_valid) / NS for name, tv in parts.items()}


def ibias_ua(w, a, b):
    """Time mean of the current into IBIAS over [a, b], in uA, of either sign convention."""
    a, b = window(w, a, b, "ibias_ua")
    return abs(float(tmean(*clip(w.t, w.real("iibias"), a, b)))) / 1e-6


def end_frac(w, name, vdd):
    """The node's value at the end of the file, over vdd."""
    return float(w.real(name)[-1]) / vdd


def bench_power_on(w, o):
    """VCC ramps from 0; the wake-up counts from VCC valid; CLR ends at t_armed; the live strike
    starts at t_late. The wake-up is the latest of the raw flags, VBN and the pins settling."""
    vdd = o.vdd()
    t_valid = vcc_valid(w, vdd, o.t_armed)
    if not t_valid < o.t_armed < o.t_late:
        raise MeasError(f"power_on: need VCC valid < t_armed < t_late, got {t_valid:g}, "
                        f"{o.t_armed:g}, {o.t_late:g} s")
    parts = wake_parts(w, vdd, t_valid, o.t_late, o.f0)
    wake = None if None in parts.values() else max(parts.values())
    return [("wake_ns", wake),
            ("wake_raw_ns", parts["raw"]), ("wake_vbn_ns", parts["vbn"]),
            ("wake_pins_ns", parts["pins"]),
            ("valid_ns", t_valid / NS),
            ("armed_after_valid_ns", (o.t_armed - t_valid) / NS),
            ("ibias_ua", ibias_ua(w, o.t_late - 20e-9, o.t_late)),
            ("raw_peak_frac", max(peak_frac(w, f"raw{k}", vdd, o.t_armed, o.t_late) for k in PATHS)),
            ("vote_peak_frac", peak_frac(w, "flag", vdd, o.t_armed, o.t_late)),
            ("event_peak_frac", peak_frac(w, "event", vdd, o.t_armed, o.t_late)),
            ("late_flag_frac", late_flag_frac(w, vdd, o.t_late)),
            ("late_event_frac", end_frac(w, "event", vdd))]


# ---------------------------------------------------------------- hits on one tap and on the bias

PRE_MOVE = 5e-9         # the level a hit's move is read against: the period mean over this lead


def hit_move_mv(w, ys, t_hit, t_end, f0, pre=PRE_MOVE):
    """Largest |period mean - its mean over the `pre` seconds before t_hit| over [t_hit, t_end]
    among the signals ys (arrays on w.t), in mV."""
    a, b = window(w, t_hit - pre - 1.0 / f0, t_end, "hit move")
    moves = []
    for y in ys:
        u, m = period_mean(w.t, y, a, b, f0)
        before = (u >= t_hit - pre) & (u <= t_hit)
        after = u >= t_hit
        if not before.any() or not after.any():
            raise MeasError(f"hit move: no period mean before or after {t_hit:g} s")
        moves.append(float(np.max(np.abs(m[after] - np.mean(m[before])))))
    return max(moves) / 1e-3


def level_shift_mv(w, ys, t_hit, t_next, f0, pre=PRE_MOVE):
    """Largest |period mean over the `pre` seconds before t_next - that before t_hit| among ys:
    what a hit leaves behind when the next window starts, in mV."""
    a, b = window(w, t_hit - pre - 1.0 / f0, t_next, "level shift")
    shifts = []
    for y in ys:
        u, m = period_mean(w.t, y, a, b, f0)
        first = (u >= t_hit - pre) & (u <= t_hit)
        last = (u >= t_next - pre) & (u <= t_next)
        shifts.append(abs(float(np.mean(m[last]) - np.mean(m[first]))))
    return max(shifts) / 1e-3


def inputs(w, paths):
    """out_k - vtap_k of the given paths: what each comparator compares."""
    return [w.real(f"out{k}") - w.real(f"vtap{k}") for k in paths]


def spaced_hits(t_hits, t_late, what):
    """The hit times in order, each before the next and the last before the live strike."""
    times = list(t_hits) + [t_late]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasError(f"{what}: hits at {', '.join(f'{t:g}' for t in t_hits)} s and the live "
                        f"strike at {t_late:g} s are not in order")
    return times


def bench_tap_hit(w, o):
    """A push into the struck path's tap at t_hit; the other taps' move to the live strike."""
    vdd, f0, struck = o.vdd(), o.f0, int(o.struck)
    if struck not in PATHS:
        raise MeasError(f"tap_hit: struck path {struck} is not one of {PATHS}")
    others = [k for k in PATHS if k != struck]
    t0, t1 = spaced_hits([o.t_hit], o.t_late, "tap_hit")
    vl = w.real("vl")
    own = hit_move_mv(w, [w.real(f"vtap{struck}") - vl], t0, t1, f0)
    return [("input_move_mv", hit_move_mv(w, inputs(w, others), t0, t1, f0)),
            ("tap_move_mv", hit_move_mv(w, [w.real(f"vtap{k}") - vl for k in others], t0, t1, f0)),
            ("vtap_move_mv", hit_move_mv(w, [w.real(f"vtap{k}") for k in others], t0, t1, f0)),
            ("struck_move_mv", own),
            ("nbr_raw_frac", max(peak_frac(w, f"raw{k}", vdd, t0, t1) for k in others)),
            ("struck_raw_frac", peak_frac(w, f"raw{struck}", vdd, t0, t1)),
            ("vote_peak_frac", peak_frac(w, "flag", vdd, t0, t1)),
            ("settled_raw_frac", max(peak_frac(w, f"raw{k}", vdd, t1 - o.settle, t1) for k in PATHS)),
            ("late_flag_frac", late_flag_frac(w, vdd, t1))]


def bench_bias_hits(w, o):
    """Hits on the bias mirror at t_hits, each read to the next hit or the live strike at t_late:
    the bases' move and the comparator inputs' move for each, then the raw flags and the vote."""
    vdd, f0 = o.vdd(), o.f0
    times = spaced_hits(o.t_hits, o.t_late, "bias_hits")
    bases = [w.real(f"b{k}") for k in PATHS]
    figs = []
    for a, b in zip(times, times[1:]):
        figs += [("bases_move_mv", hit_move_mv(w, bases, a, b, f0)),
                 ("input_move_mv", hit_move_mv(w, inputs(w, PATHS), a, b, f0)),
                 ("inputs_left_mv", level_shift_mv(w, inputs(w, PATHS), a, b, f0))]
    t0, t1 = times[0], times[-1]
    figs += [("raw_peak_frac", peak_frac(w, f"raw{k}", vdd, t0, t1)) for k in PATHS]
    return figs + [("vote_peak_frac", peak_frac(w, "flag", vdd, t0, t1)),
                   ("late_flag_frac", late_flag_frac(w, vdd, t1))]


# name: (function, scale, [(option, default or None if required)]); an option named --t-hits
# takes a comma-separated list
BENCHES = {
    "strike": (bench_strike, "time", [("--t-strike", None), ("--window", "40n"), ("--f0", "2.2g")]),
    "strike_phase": (bench_strike_phase, "time", [("--t-strike", None), ("--window", "30n")]),
    "det_out": (bench_det_out, "time", [("--t-hits", None), ("--t-late", None), ("--window", "20n")]),
    "out_hit": (bench_out_hit, "time", [("--t-from", None), ("--t-hits", None), ("--t-late", None),
                                        ("--window", "20n"), ("--f0", "2.2g")]),
    "det_ref": (bench_det_ref, "time", [("--t-hit", None), ("--t-late", None), ("--window", "20n")]),
    "quiet": (bench_quiet, "time", [("--t-from", None), ("--t-to", None), ("--t-late", None),
                                    ("--ripple-from", None), ("--ramp-from", None),
                                    ("--ramp-to", None), ("--f0", "2.2g")]),
    "quiet_cold": (bench_quiet_cold, "time", [("--t-from", None), ("--t-to", None),
                                              ("--t-late", None), ("--ripple-from", None),
                                              ("--ramp-from", None), ("--ramp-to", None),
                                              ("--f0", "2.2g")]),
    "bias_strike": (bench_window, "time", [("--t-from", None), ("--t-to", None), ("--t-late", None)]),
    "bias_hits": (bench_bias_hits, "time", [("--t-hits", None), ("--t-late", None), ("--f0", "2.2g")]),
    "tap_hit": (bench_tap_hit, "time", [("--t-hit", None), ("--t-late", None), ("--struck", "3"),
                                        ("--settle", "10n"), ("--f0", "2.2g")]),
    "tap_step": (bench_tap_step, "time", [("--t-first", None), ("--hold", None), ("--gap", None)]),
    "vstep": (bench_vstep, "time", [("--t-from", None), ("--t-to", None), ("--t-late", None)]),
    "cw": (bench_cw, "time", [("--t-from", None), ("--f0", None)]),
    "idd": (bench_idd, "time", [("--t-from", None), ("--t-to", None)]),
    "s11": (bench_s11, "frequency", [("--z0", "50"), ("--freq", "2.2e9")]),
    "offset": (bench_offset, "time", []),
    "power_on": (bench_power_on, "time", [("--t-armed", None), ("--t-late", None), ("--f0", "2.2g")]),
}


def _option_list(text):
    return [_option(part) for part in str(text).split(",")]


def parser():
    p = argparse.ArgumentParser(prog="lerset_meas.py", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="bench", required=True, metavar="BENCH",
                         help="one of: " + ", ".join(BENCHES))
    for name, (_, _, opts) in BENCHES.items():
        s = sub.add_parser(name)
        s.add_argument("--file", help="wrdata file (default $SIGNOFF_DIR/BENCH.dat)")
        s.add_argument("--vdd", type=_option, help="supply, V (default $SIGNOFF_VDD)")
        for opt, default in opts:
            s.add_argument(opt, type=_option_list if opt == "--t-hits" else _option,
                           required=default is None,
                           default=None if default is None else spice_float(default))
    return p


def print_figures(figures):
    """Each (name, value) as the "name = number" line that signoff reads; None as failed."""
    for name, value in figures:
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")


def main(argv=None):
    o = parser().parse_args(argv)
    func, scale, _ = BENCHES[o.bench]
    given_vdd = o.vdd

    def vdd():
        v = given_vdd if given_vdd is not None else os.environ.get("SIGNOFF_VDD")
        if v is None:
            raise MeasError("no supply: give --vdd or set SIGNOFF_VDD")
        v = spice_float(v)
        if not v > 0:
            raise MeasError(f"supply {v:g} V is not positive")
        return v

    o.vdd = vdd
    try:
        path = o.file
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise MeasError("no file: give --file or set SIGNOFF_DIR")
            path = os.path.join(os.environ["SIGNOFF_DIR"], f"{o.bench}.dat")
        w = read_wrdata(path)
        w.need_scale(scale)
        figures = func(w, o)        # every figure first: a bad file prints none
    except MeasError as e:
        print(f"lerset_meas: error: {e}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
