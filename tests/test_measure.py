# ============================================================================
# test_measure.py  lerset_meas on known waveforms and bad files
# ============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import lerset_meas as lm  # noqa: E402

VDD = 1.2
NS = 1e-9


def write(path, cols, scale="time"):
    """Write columns as ngspice's wrdata does (header of names, complex as two columns). A lone
    vtap column stands for all three comparators' taps."""
    if "vtap" in cols:
        vtap = cols.pop("vtap")
        for k in (1, 2, 3):
            cols.setdefault(f"vtap{k}", vtap)
    names, data = [scale], [cols.pop(scale)]
    for name, v in cols.items():
        v = np.asarray(v)
        if np.iscomplexobj(v):
            names += [name, name]
            data += [v.real, v.imag]
        else:
            names.append(name)
            data.append(v)
    lines = [" " + " ".join(f"{n:<15}" for n in names)]
    lines += [" " + " ".join(f"{x: .8e}" for x in row) for row in np.array(data).T]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(argv, capsys):
    rc = lm.main(argv)
    out = capsys.readouterr().out
    figs = [tuple(s.strip() for s in line.split("=")) for line in out.splitlines()]
    return rc, figs


def ramp(t, t_cross, slope=VDD / NS):
    """A flag rising linearly through vdd/2 at t_cross, clamped to 0..vdd."""
    return np.clip(VDD / 2 + slope * (t - t_cross), 0, VDD)


def pulse(t, t_rise, t_fall, edge=0.1 * NS):
    """A flag high from t_rise to t_fall at the vdd/2 points, with linear edges."""
    return np.minimum(ramp(t, t_rise, VDD / edge), ramp(-t, -t_fall, VDD / edge))


# ---------------------------------------------------------------- parsing

def test_spice_suffixes():
    assert lm.spice_float("60n") == pytest.approx(60e-9)
    assert lm.spice_float("2.2g") == pytest.approx(2.2e9)
    assert lm.spice_float("1meg") == pytest.approx(1e6)
    assert lm.spice_float("1m") == pytest.approx(1e-3)
    assert lm.spice_float("40ns") == pytest.approx(40e-9)
    assert lm.spice_float("1.5e-8") == pytest.approx(1.5e-8)
    with pytest.raises(lm.MeasError):
        lm.spice_float("abc")


def test_complex_pair_read(tmp_path):
    f = np.array([2.1e9, 2.2e9])
    p = write(tmp_path / "a.dat", {"frequency": f, "vin": np.array([1 + 2j, 3 - 4j]), "x": [5.0, 6.0]},
              "frequency")
    w = lm.read_wrdata(p)
    assert w["vin"][1] == 3 - 4j
    assert not np.iscomplexobj(w["x"])


@pytest.mark.parametrize("body, what", [
    (" time flag\n 0 0\n 1e-9 0.1\n", None),
    (" time flag\n 0 0\n 1e-9 abc\n", "not a number"),
    (" time flag\n 0 0\n 1e-9 nan\n", "not a number"),
    (" time flag\n 0 0\n 1e-9\n", "cells"),
    (" time flag\n 0 0\n", "at least 2"),
    (" time flag\n 0 0\n 2e-9 0\n 1e-9 0\n", "does not increase"),
    (" time flag\n 0 0\n 0 0\n", "does not increase"),
    (" 0 0\n 1e-9 0\n", "not time or frequency"),
    ("", "empty"),
    (" time flag flag\n 0 0 0\n 1e-9 0 0\n", "twice"),
])
def test_garbled_files(tmp_path, body, what):
    p = tmp_path / "g.dat"
    p.write_text(body)
    if what is None:
        assert lm.read_wrdata(str(p))["flag"][1] == pytest.approx(0.1)
    else:
        with pytest.raises(lm.MeasError, match=what):
            lm.read_wrdata(str(p))


def test_bad_input_prints_nothing_and_fails(tmp_path, capsys):
    t = np.linspace(0, 100 * NS, 1001)
    cols = {"time": t, "flag": ramp(t, 70 * NS), "vtap": t * 0 + 0.9}
    cols.update({f"out{k}": t * 0 + 1.0 for k in (1, 2, 3)})   # raw1..3 missing
    p = write(tmp_path / "s.dat", cols)
    assert run(["strike", "--file", p, "--vdd", "1.2", "--t-strike", "60n"], capsys) == (1, [])
    missing = str(tmp_path / "none.dat")
    assert run(["idd", "--file", missing, "--t-from", "0", "--t-to", "1n"], capsys) == (1, [])


def test_window_outside_file_fails(tmp_path, capsys):
    t = np.linspace(0, 100 * NS, 101)
    p = write(tmp_path / "i.dat", {"time": t, "isup": t * 0 - 1e-3})
    assert run(["idd", "--file", p, "--t-from", "10n", "--t-to", "101n"], capsys) == (1, [])
    assert run(["idd", "--file", p, "--t-from", "10n", "--t-to", "100n"], capsys)[0] == 0


def test_file_and_vdd_from_environment(tmp_path, capsys, monkeypatch):
    t = np.linspace(0, 100 * NS, 101)
    write(tmp_path / "quiet.dat", {"time": t, "flag": t * 0 + 0.3, "vtap": t * 0 + 0.9,
                                   "vref": t * 0 + 0.96, "out1": t * 0 + 0.95, "out2": t * 0 + 0.95, "out3": t * 0 + 0.95,
                                   "raw1": t * 0, "raw2": t * 0, "raw3": t * 0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ["quiet", "--t-from", "0", "--t-to", "50n", "--t-late", "60n", "--ripple-from", "30n",
            "--ramp-from", "50n", "--ramp-to", "90n"]
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert run(argv, capsys) == (1, [])                   # no supply anywhere
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    rc, figs = run(argv, capsys)
    assert rc == 0 and figs[0] == ("vote_peak_frac", "0.2")


# ---------------------------------------------------------------- strike

def strike_file(tmp_path, flag_cross=65 * NS, raw=((64e-9, 70e-9), (64.5e-9, 69e-9), (65.2e-9, 73e-9)),
                outs=(0.97, 0.96, 0.98), event=True, raw_scale=(1, 1, 1)):
    t = np.linspace(0, 120 * NS, 2401)
    # vtap dips linearly from 1.0 V to 0.9 V at 70 ns and back by 80 ns
    vtap = 1.0 - 0.1 * np.clip(1 - np.abs(t - 70 * NS) / (10 * NS), 0, None)
    cols = {"time": t, "flag": ramp(t, flag_cross), "vtap": vtap, "vref": t * 0 + 1.03}
    for k, (tr, tf) in enumerate(raw, start=1):
        cols[f"raw{k}"] = raw_scale[k - 1] * pulse(t, tr, tf)
    for k, level in enumerate(outs, start=1):
        cols[f"out{k}"] = t * 0 + level
    if event:
        cols["event"] = np.where(t > 66 * NS, VDD, 0.0)
    return write(tmp_path / "strike.dat", cols)


def overdrive_expected(level, span=40):
    """Integral over [60, 60 + span] ns of max(vtap - level, 0) for strike_file's vtap, in
    mV*ns: (1 - level) for the span, less the 1 V*ns triangular dip, plus the dip's tip that
    goes below level (a triangle of (1 - h)^2 V*ns, h = (1 - level)/0.1)."""
    h = (1.0 - level) / 0.1
    return span * (1.0 - level) * 1e3 - 1000 + 1000 * max(1 - h, 0) ** 2


def test_strike_figures(tmp_path, capsys):
    p = strike_file(tmp_path)
    rc, figs = run(["strike", "--file", p, "--vdd", "1.2", "--t-strike", "60n"], capsys)
    d = dict(figs)
    assert rc == 0
    assert [n for n, _ in figs] == ["flag_delay_ns", "vtap_min_v", "overdrive_mvns", "raw_min_frac",
                                    "raw_skew_ns", "raw_width_ns", "event_frac", "peak_mv", "tap_mv"]
    assert float(d["peak_mv"]) == pytest.approx(50.0, abs=1e-6)      # least: 1.03 - 0.98
    assert float(d["tap_mv"]) == pytest.approx(30.0, abs=1e-6)       # vref - vtap before 60 ns
    assert float(d["raw_min_frac"]) == pytest.approx(1.0)
    assert float(d["flag_delay_ns"]) == pytest.approx(5.0, abs=1e-6)
    assert float(d["vtap_min_v"]) == pytest.approx(0.9, abs=1e-9)
    # worst path is the highest out (0.98): 440 mV*ns (0.97: 690, 0.96: 960)
    assert float(d["overdrive_mvns"]) == pytest.approx(440.0, rel=1e-5)
    assert float(d["raw_skew_ns"]) == pytest.approx(1.2, abs=1e-6)
    assert float(d["raw_width_ns"]) == pytest.approx(4.5, abs=1e-6)   # path 2: 64.5 -> 69
    assert float(d["event_frac"]) == pytest.approx(1.0)


def test_positive_area_known_triangle():
    # a triangle 30 mV high whose zeros (0.5 ns, 3.5 ns) fall between samples: 45 mV*ns
    t = np.array([0, 1, 2, 3, 4]) * NS
    assert lm.positive_area(t, np.array([-0.01, 0.01, 0.03, 0.01, -0.01])) == pytest.approx(0.045 * NS)
    assert lm.positive_area(t, np.array([0.01, -0.01, 0.0, 0.0, -0.02])) == pytest.approx(0.0025 * NS)


def test_overdrive_worst_path_first_and_last(tmp_path):
    for outs in ((0.95, 0.97, 0.99), (0.99, 0.97, 0.95)):
        w = lm.read_wrdata(strike_file(tmp_path, outs=outs))
        got = lm.overdrive_mvns(w, 60 * NS, 40 * NS)
        assert got == pytest.approx(overdrive_expected(0.99), rel=1e-5)   # 210 mV*ns
        assert overdrive_expected(0.99) == pytest.approx(210.0)


def test_flag_never_rises_prints_failed(tmp_path, capsys):
    p = strike_file(tmp_path, flag_cross=110 * NS)    # crosses after the 40 ns window
    rc, figs = run(["strike", "--file", p, "--vdd", "1.2", "--t-strike", "60n"], capsys)
    assert rc == 0 and ("flag_delay_ns", "failed") in figs


def test_flag_already_high_is_no_rise():
    t = np.linspace(0, 100 * NS, 1001)
    w = lm.Waves("time", t, {"flag": ramp(t, 30 * NS)}, "x")
    assert lm.flag_delay_ns(w, VDD, 60 * NS, 40 * NS) is None


def test_raw_picks_worst_in_both_orders(tmp_path):
    a = ((64e-9, 66e-9), (64.5e-9, 70e-9), (63e-9, 71e-9))     # narrowest first
    b = tuple(reversed(a))                                     # narrowest last
    for raw in (a, b):
        w = lm.read_wrdata(strike_file(tmp_path, raw=raw))
        assert lm.raw_width_ns(w, VDD, 60 * NS, 40 * NS) == pytest.approx(2.0, abs=1e-6)
        assert lm.raw_skew_ns(w, VDD, 60 * NS, 40 * NS) == pytest.approx(1.5, abs=1e-6)


def test_raw_stuck_high_is_failed(tmp_path):
    w = lm.read_wrdata(strike_file(tmp_path, raw=((64e-9, 70e-9), (64e-9, 200e-9), (64e-9, 70e-9))))
    assert lm.raw_width_ns(w, VDD, 60 * NS, 40 * NS) is None


def test_raw_min_frac_least_path_both_orders(tmp_path):
    for scale, want in (((0.3, 1, 1), 0.3), ((1, 1, 0.6), 0.6), ((1, 0.9, 1), 0.9)):
        w = lm.read_wrdata(strike_file(tmp_path, raw_scale=scale))
        assert lm.raw_min_frac(w, VDD, 60 * NS, 40 * NS) == pytest.approx(want)


def test_raw_min_frac_ignores_a_pulse_outside_the_window(tmp_path):
    # raw3 rises at 110 ns, after the 40 ns window from 60 ns: it counts as not risen
    w = lm.read_wrdata(strike_file(tmp_path, raw=((64e-9, 70e-9), (64.5e-9, 69e-9), (110e-9, 115e-9))))
    assert lm.raw_min_frac(w, VDD, 60 * NS, 40 * NS) == pytest.approx(0.0, abs=1e-12)
    assert lm.raw_min_frac(w, VDD, 60 * NS, 60 * NS) == pytest.approx(1.0)


@pytest.mark.parametrize("dead", ["low", "half", "high"])
def test_dead_comparator_fails_the_raw_figures(tmp_path, capsys, dead):
    """A comparator that never moves (stuck low or high) or moves only part way must leave
    raw_min_frac below 0.8 or print width and skew as failed."""
    if dead == "high":
        p = strike_file(tmp_path, raw=((64e-9, 70e-9), (64.5e-9, 69e-9), (-10e-9, 200e-9)))
    else:
        p = strike_file(tmp_path, raw_scale=(1, 1, 0.0 if dead == "low" else 0.4))
    rc, figs = run(["strike", "--file", p, "--vdd", "1.2", "--t-strike", "60n"], capsys)
    d = dict(figs)
    assert rc == 0
    assert d["raw_width_ns"] == "failed" and d["raw_skew_ns"] == "failed"
    assert float(d["raw_min_frac"]) == pytest.approx({"low": 0.0, "half": 0.4, "high": 1.0}[dead], abs=1e-9)


def test_strike_phase_figures_and_short_window(tmp_path, capsys):
    p = strike_file(tmp_path)
    rc, figs = run(["strike_phase", "--file", p, "--vdd", "1.2", "--t-strike", "60n"], capsys)
    d = dict(figs)
    assert rc == 0
    assert [n for n, _ in figs] == ["flag_delay_ns", "vtap_min_v", "overdrive_mvns", "raw_min_frac"]
    assert float(d["flag_delay_ns"]) == pytest.approx(5.0, abs=1e-6)
    assert float(d["vtap_min_v"]) == pytest.approx(0.9, abs=1e-9)
    assert float(d["overdrive_mvns"]) == pytest.approx(overdrive_expected(0.98, span=30), rel=1e-5)
    assert overdrive_expected(0.98, span=30) == pytest.approx(240.0)
    # a flag at 95 ns is 35 ns late: inside the strike bench's 40 ns, outside the phase bench's 30 ns
    p = strike_file(tmp_path, flag_cross=95 * NS)
    assert ("flag_delay_ns", "failed") in run(["strike_phase", "--file", p, "--vdd", "1.2",
                                               "--t-strike", "60n"], capsys)[1]
    d = dict(run(["strike", "--file", p, "--vdd", "1.2", "--t-strike", "60n"], capsys)[1])
    assert float(d["flag_delay_ns"]) == pytest.approx(35.0, abs=1e-6)


# ---------------------------------------------------------------- det_out, det_ref, quiet

def det_file(tmp_path, dips=(0.0, 0.004, 0.007), raw_peaks=(1.2, 0.1, 0.05)):
    t = np.linspace(0, 150 * NS, 3001)
    vtap = t * 0 + 0.9
    cols = {"time": t, "vtap": vtap,
            "flag": np.where((t > 110 * NS) & (t < 120 * NS), 1.1, 0.1)}
    bump = np.clip(1 - np.abs(t - 65 * NS) / (3 * NS), 0, None)      # at the hit, 60 ns
    for k in (1, 2, 3):
        cols[f"out{k}"] = 0.93 - dips[k - 1] * bump
        cols[f"raw{k}"] = raw_peaks[k - 1] * bump
    return write(tmp_path / "det.dat", cols)


HITS = (40 * NS, 70 * NS, 100 * NS)


def det_out_file(tmp_path, raw_peaks=(1.2, 1.1, 1.0), votes=(0.1, 0.3, 0.2),
                 dips=((0, 0.002, 0.001), (0.003, 0, 0.0), (0.0, 0.004, 0))):
    """Path k struck at HITS[k-1]: raw_k bumps to raw_peaks[k-1], the flag to votes[k-1],
    out_j of each unstruck path dips by dips[k-1][j-1], and the struck output itself by 50 mV.
    Every raw flag also bumps to 1.2 V in the other paths' windows, which must not count."""
    t = np.linspace(0, 160 * NS, 3201)
    cols = {"time": t, "vtap": t * 0 + 0.9, "flag": np.where(t > 135 * NS, 1.1, 0.0)}
    for k in (1, 2, 3):
        cols[f"out{k}"] = t * 0 + 0.93
        cols[f"raw{k}"] = t * 0
    for i, t_hit in enumerate(HITS):
        bump = np.clip(1 - np.abs(t - t_hit - 5 * NS) / (3 * NS), 0, None)
        cols["flag"] = cols["flag"] + votes[i] * bump
        for k in (1, 2, 3):
            struck = k == i + 1
            cols[f"raw{k}"] = cols[f"raw{k}"] + (raw_peaks[i] if struck else 0.0) * bump
            cols[f"out{k}"] = cols[f"out{k}"] - (0.05 if struck else dips[i][k - 1]) * bump
    # a stray raw pulse of path 1 inside path 2's window
    cols["raw1"] = cols["raw1"] + 1.2 * np.clip(1 - np.abs(t - 78 * NS) / NS, 0, None)
    return write(tmp_path / "det_out.dat", cols)


def det_out_args(p):
    return ["det_out", "--file", p, "--vdd", "1.2", "--t-hits", "40n,70n,100n", "--t-late", "130n"]


def test_det_out(tmp_path, capsys):
    rc, figs = run(det_out_args(det_out_file(tmp_path)), capsys)
    d = dict(figs)
    assert rc == 0
    assert [n for n, _ in figs] == ["raw_peak_frac", "vote_peak_frac", "nbr_dip_mv", "late_flag_frac"]
    assert float(d["raw_peak_frac"]) == pytest.approx(1.0 / 1.2)       # path 3, the least
    assert float(d["vote_peak_frac"]) == pytest.approx(0.3 / 1.2)      # the hit on path 2
    assert float(d["nbr_dip_mv"]) == pytest.approx(4.0)                # path 2 on the hit on path 3
    assert float(d["late_flag_frac"]) == pytest.approx(1.1 / 1.2)


def test_det_out_least_raw_and_largest_vote_both_orders(tmp_path):
    for raw, want in (((0.3, 1.2, 1.2), 0.25), ((1.2, 1.2, 0.6), 0.5)):
        w = lm.read_wrdata(det_out_file(tmp_path, raw_peaks=raw))
        o = type("O", (), {"vdd": lambda self: VDD, "t_hits": list(HITS), "window": 20 * NS,
                           "t_late": 130 * NS})()
        assert dict(lm.bench_det_out(w, o))["raw_peak_frac"] == pytest.approx(want)
    for votes, want in (((0.6, 0.1, 0.0), 0.5), ((0.0, 0.1, 0.6), 0.5)):
        w = lm.read_wrdata(det_out_file(tmp_path, votes=votes))
        assert dict(lm.bench_det_out(w, o))["vote_peak_frac"] == pytest.approx(want)


def test_nbr_dip_unstruck_paths_only_worst_either_order(tmp_path):
    zero = (0, 0, 0)
    for dips, want in ((((0, 0.007, 0.004), zero, zero), 7.0),
                       ((zero, zero, (0.007, 0.004, 0)), 7.0),
                       ((zero, (0.002, 0, 0.006), zero), 6.0),
                       (((0, -0.01, -0.002), zero, zero), 0.0)):
        w = lm.read_wrdata(det_out_file(tmp_path, dips=dips))
        got = max(lm.nbr_dip_mv(w, k, t, 20 * NS) for k, t in zip((1, 2, 3), HITS))
        assert got == pytest.approx(want)
    # the struck output's own 50 mV dip is no neighbour's
    w = lm.read_wrdata(det_out_file(tmp_path, dips=(zero, zero, zero)))
    assert lm.nbr_dip_mv(w, 1, HITS[0], 20 * NS) == pytest.approx(0.0)
    assert lm.nbr_dip_mv(w, 2, HITS[0], 20 * NS) == pytest.approx(50.0)


@pytest.mark.parametrize("hits", ["40n,70n", "40n,70n,100n,130n", "40n,60n,100n"])
def test_det_out_bad_hit_times_fail(tmp_path, capsys, hits):
    argv = det_out_args(det_out_file(tmp_path))
    argv[argv.index("--t-hits") + 1] = hits
    assert run(argv, capsys) == (1, [])


def test_det_out_garbled_hit_list_is_refused(tmp_path):
    argv = det_out_args(det_out_file(tmp_path))
    argv[argv.index("--t-hits") + 1] = "40n,seventy,100n"
    with pytest.raises(SystemExit):
        lm.main(argv)


def out_hit_file(tmp_path, inputs=(0.004, 0.002, 0.003), quiet_raw=(0.0, 0.0, 0.0), f0=2.2e9):
    """det_out's hits 120 ns later, after a quiet window from 100 ns: out_k - vtap_k sits at
    inputs[k-1] with a 5 mV f0 ripple about it, and raw_k at quiet_raw[k-1] under the tone."""
    base = det_out_file(tmp_path)
    w = lm.read_wrdata(base)
    t = np.linspace(0, 280 * NS, 28001)
    shift = 120 * NS
    cols = {"time": t, "vtap": t * 0 + 0.9}
    for name in ["flag"] + [f"raw{k}" for k in (1, 2, 3)] + [f"out{k}" for k in (1, 2, 3)]:
        cols[name] = np.interp(t - shift, w.t, w.real(name))
    for k in (1, 2, 3):
        ripple = 0.005 * np.sin(2 * np.pi * f0 * t)
        cols[f"out{k}"] = cols[f"out{k}"] - 0.93 + 0.9 + inputs[k - 1] + ripple
        cols[f"raw{k}"] = cols[f"raw{k}"] + np.where(t < 160 * NS, quiet_raw[k - 1], 0.0)
    return write(tmp_path / "out_hit.dat", cols)


def out_hit_args(p):
    return ["out_hit", "--file", p, "--vdd", "1.2", "--t-from", "100n",
            "--t-hits", "160n,190n,220n", "--t-late", "250n"]


def test_out_hit(tmp_path, capsys):
    rc, figs = run(out_hit_args(out_hit_file(tmp_path)), capsys)
    d = dict(figs)
    assert rc == 0
    assert [n for n, _ in figs][:2] == ["quiet_raw_frac", "quiet_input_mv"]
    assert float(d["quiet_raw_frac"]) == pytest.approx(0.0, abs=1e-9)
    # the period mean of the nearest input, path 2, not the ripple's trough at -3 mV
    assert float(d["quiet_input_mv"]) == pytest.approx(2.0, abs=0.05)
    assert float(d["vote_peak_frac"]) == pytest.approx(0.3 / 1.2)
    assert float(d["raw_peak_frac"]) == pytest.approx(1.0 / 1.2)


def test_out_hit_nearest_input_and_standing_flag_either_order(tmp_path):
    o = type("O", (), {"vdd": lambda self: VDD, "t_from": 100 * NS, "f0": 2.2e9, "window": 20 * NS,
                       "t_hits": [160 * NS, 190 * NS, 220 * NS], "t_late": 250 * NS})()
    for inputs, want in (((-0.003, 0.002, 0.004), -3.0), ((0.004, 0.002, -0.001), -1.0)):
        w = lm.read_wrdata(out_hit_file(tmp_path, inputs=inputs))
        assert dict(lm.bench_out_hit(w, o))["quiet_input_mv"] == pytest.approx(want, abs=0.05)
    for raw, want in (((1.2, 0.0, 0.0), 1.0), ((0.0, 0.0, 0.6), 0.5)):
        w = lm.read_wrdata(out_hit_file(tmp_path, quiet_raw=raw))
        assert dict(lm.bench_out_hit(w, o))["quiet_raw_frac"] == pytest.approx(want)


def test_out_hit_quiet_window_after_the_first_hit_fails(tmp_path, capsys):
    argv = out_hit_args(out_hit_file(tmp_path))
    argv[argv.index("--t-from") + 1] = "170n"
    assert run(argv, capsys) == (1, [])


def test_out_hit_without_taps_fails(tmp_path, capsys):
    t = np.linspace(0, 280 * NS, 2801)
    p = write(tmp_path / "no_tap.dat", {"time": t, "flag": t * 0, "raw1": t * 0, "raw2": t * 0,
                                         "raw3": t * 0, "out1": t * 0, "out2": t * 0, "out3": t * 0})
    assert run(out_hit_args(p), capsys) == (1, [])


def test_det_ref_three_paths(tmp_path, capsys):
    p = det_file(tmp_path, raw_peaks=(0.6, 1.2, 0.3))
    rc, figs = run(["det_ref", "--file", p, "--vdd", "1.2", "--t-hit", "60n", "--t-late", "100n"],
                   capsys)
    assert rc == 0
    assert [n for n, _ in figs] == ["raw_peak_frac"] * 3 + ["vote_peak_frac", "late_flag_frac"]
    assert [float(v) for _, v in figs[:3]] == pytest.approx([0.5, 1.0, 0.25])


def test_quiet_margin_worst_path_first_and_last():
    t = np.linspace(0, 600 * NS, 6001)
    for order in ((0.92, 0.95, 0.96), (0.96, 0.95, 0.92)):
        cols = {"vtap1": t * 0 + 0.9, "vtap2": t * 0 + 0.9, "vtap3": t * 0 + 0.9}
        for k, o in enumerate(order, start=1):
            cols[f"out{k}"] = o + 0.005 * np.sin(2 * np.pi * t / (50 * NS))
        # a deep excursion outside [0, 500 ns] must not count
        cols["out2"] = np.where(t > 520 * NS, 0.5, cols["out2"])
        w = lm.Waves("time", t, cols, "x")
        assert lm.margin_mv(w, 0, 500 * NS) == pytest.approx(15.0, abs=0.01)


def test_quiet_margin_reads_each_path_against_its_own_tap():
    t = np.linspace(0, 600 * NS, 6001)
    for taps in ((0.90, 0.91, 0.92), (0.92, 0.91, 0.90)):
        cols = {"vref": t * 0 + 0.95}
        for k in (1, 2, 3):
            cols[f"out{k}"] = t * 0 + 0.93
            cols[f"vtap{k}"] = t * 0 + taps[k - 1]
        w = lm.Waves("time", t, cols, "x")
        assert lm.margin_mv(w, 0, 500 * NS) == pytest.approx(10.0, abs=0.01)
        assert lm.tap_mv(w, 0, 500 * NS) == pytest.approx(40.0, abs=0.01)


def quiet_file(tmp_path, amps=(0.001, 0.003, 0.002), levels=(0.92, 0.93, 0.94), vtap_amp=0.0,
               f=1e9, trips=(-0.005, 0.002, -0.008), deep=0.015):
    """OUT_k = level + amp * sin(2 pi f t), VTAP = 0.9 + vtap_amp * sin (same phase), with a
    deep 30 mV swing on out1 from 100 to 200 ns that only the margin may see. From 530 ns each
    OUT_k is pulled 50 mV down by 550 ns and back by 570 ns, and raw_k is high while
    OUT_k - VTAP_k, ripple left out, lies below trips[k-1]."""
    t = np.linspace(0, 620 * NS, 62001)
    s = np.sin(2 * np.pi * f * t)
    ramp = 0.050 * np.clip(1 - np.abs(t - 550 * NS) / (20 * NS), 0, None)
    cols = {"time": t, "vtap": 0.9 + vtap_amp * s, "vref": t * 0 + 0.95,
            "flag": np.where(t > 590 * NS, 1.2, 0.0)}
    for k in (1, 2, 3):
        cols[f"out{k}"] = levels[k - 1] - ramp + amps[k - 1] * s
        cols[f"raw{k}"] = np.where(levels[k - 1] - ramp - 0.9 < trips[k - 1], 1.2, 0.0)
    cols["out1"] = cols["out1"] + np.where((t > 100 * NS) & (t < 200 * NS), deep * s, 0.0)
    return write(tmp_path / "quiet.dat", cols)


def quiet_args(p):
    return ["quiet", "--file", p, "--vdd", "1.2", "--t-from", "10n", "--t-to", "530n",
            "--t-late", "585n", "--ripple-from", "510n", "--ramp-from", "530n", "--ramp-to", "575n",
            "--f0", "1g"]


def test_quiet_ripple_is_peak_to_peak_of_the_worst_path(tmp_path, capsys):
    for amps in ((0.001, 0.003, 0.002), (0.003, 0.001, 0.002), (0.002, 0.001, 0.003)):
        rc, figs = run(quiet_args(quiet_file(tmp_path, amps=amps)), capsys)
        d = dict(figs)
        assert rc == 0
        assert [n for n, _ in figs] == ["vote_peak_frac", "raw_peak_frac", "trip_margin_mv",
                                        "margin_mv", "ripple_mv", "ripple_share", "level_mv",
                                        "tap_mv", "ramp_vote_frac", "late_flag_frac"]
        assert float(d["tap_mv"]) == pytest.approx(50.0, abs=1e-6)
        assert float(d["ripple_mv"]) == pytest.approx(6.0, rel=1e-3)
        # margin at the pins: out1's 16 mV swing before 200 ns (20 - 1 - 15 at most) sets it
        want_margin = 20 - 15 - amps[0] * 1e3
        assert float(d["margin_mv"]) == pytest.approx(want_margin, rel=1e-3)
        # against the trip levels: 20 + 5, 30 - 2, 40 + 8 mV over the period mean, where the
        # swing's last partial period leaves 15/pi mV on path 1
        want_trip = 25.0 - 15.0 / math.pi
        assert float(d["trip_margin_mv"]) == pytest.approx(want_trip, abs=0.1)
        assert float(d["ripple_share"]) == pytest.approx(6.0 / want_trip, rel=1e-2)
        assert float(d["raw_peak_frac"]) == 0 and float(d["late_flag_frac"]) == pytest.approx(1)
        assert float(d["ramp_vote_frac"]) == 0


def test_quiet_cold_drops_only_the_ramp_vote(tmp_path, capsys):
    # every ramp at once raises the vote from 545 to 560 ns; quiet_cold does not print it
    p = quiet_file(tmp_path)
    w = lm.read_wrdata(p)
    cols = {"time": w.t, **{name: w.real(name) for name in w.cols}}
    cols["flag"] = np.where((w.t > 545 * NS) & (w.t < 560 * NS), 1.2, cols["flag"])
    p = write(tmp_path / "cold.dat", cols)
    rc, quiet = run(quiet_args(p), capsys)
    rc_cold, cold = run(["quiet_cold"] + quiet_args(p)[1:], capsys)
    assert rc == rc_cold == 0
    assert float(dict(quiet)["ramp_vote_frac"]) == pytest.approx(1)
    assert cold == [(n, v) for n, v in quiet if n != "ramp_vote_frac"]
    argv = ["quiet_cold"] + quiet_args(p)[1:]
    argv[argv.index("--ramp-to") + 1] = "700n"                 # past the file's end
    assert run(argv, capsys) == (1, [])


def test_quiet_trip_margin_picks_the_worst_path_in_both_orders(tmp_path, capsys):
    for trips, want in (((-0.005, 0.012, -0.008), 18.0), ((0.012, -0.005, -0.008), 8.0),
                        ((-0.005, -0.005, 0.030), 10.0)):
        rc, figs = run(quiet_args(quiet_file(tmp_path, trips=trips, deep=0)), capsys)
        assert rc == 0 and float(dict(figs)["trip_margin_mv"]) == pytest.approx(want, abs=0.1)


def test_quiet_raw_flag_in_the_window_is_seen(tmp_path, capsys):
    p = quiet_file(tmp_path)
    w = lm.read_wrdata(p)
    raw2 = np.where((w.t > 300 * NS) & (w.t < 301 * NS), 0.6, w.real("raw2"))
    cols = {name: w.real(name) for name in w.cols}
    cols["raw2"] = raw2
    cols = {"time": w.t, **cols}
    rc, figs = run(quiet_args(write(tmp_path / "q2.dat", cols)), capsys)
    assert rc == 0 and float(dict(figs)["raw_peak_frac"]) == pytest.approx(0.5)


def test_quiet_ramp_that_trips_nothing_is_failed(tmp_path, capsys):
    rc, figs = run(quiet_args(quiet_file(tmp_path, trips=(-0.005, -0.060, -0.008))), capsys)
    d = dict(figs)
    assert rc == 0 and d["trip_margin_mv"] == "failed" and d["ripple_share"] == "failed"
    argv = quiet_args(quiet_file(tmp_path))
    argv[argv.index("--ripple-from") + 1] = "540n"             # after the window's end
    assert run(argv, capsys) == (1, [])
    argv = quiet_args(quiet_file(tmp_path))
    argv[argv.index("--ramp-to") + 1] = "700n"                 # past the file's end
    assert run(argv, capsys) == (1, [])


def test_quiet_ripple_reads_the_difference_at_the_pins(tmp_path):
    # VTAP carries 2 mV of the same ripple: OUT - VTAP swings 2*|a - 2 mV|
    w = lm.read_wrdata(quiet_file(tmp_path, amps=(0.002, 0.0025, 0.001), vtap_amp=0.002))
    assert lm.ripple_mv(w, 510 * NS, 530 * NS) == pytest.approx(2.0, rel=1e-3)


def vstep_file(tmp_path, raw_peaks=(0.12, 0.24, 0.0), up=0.1, down=0.1, vdd=VDD):
    t = np.linspace(0, 150 * NS, 15001)
    vcc = np.interp(t, np.array([0, 20, 21, 40, 60, 70, 71, 90, 110, 150]) * NS,
                    np.array([0, 0, up, up, 0, 0, -down, -down, 0, 0]) + vdd)
    bump = np.clip(1 - np.abs(t - 22 * NS) / (2 * NS), 0, None)
    cols = {"time": t, "flag": np.where(t > 125 * NS, 1.2, 0.06 * bump), "vcc": vcc,
            "vtap": t * 0 + 0.9, "out1": t * 0 + 0.93, "out2": t * 0 + 0.925, "out3": t * 0 + 0.94}
    for k in (1, 2, 3):
        cols[f"raw{k}"] = raw_peaks[k - 1] * bump + np.where(t > 123 * NS, 1.2, 0.0)
    return write(tmp_path / "vstep.dat", cols)


def vstep_args(p):
    return ["vstep", "--file", p, "--vdd", "1.2", "--t-from", "10n", "--t-to", "120n",
            "--t-late", "120n"]


def test_vstep_figures_both_orders(tmp_path, capsys):
    for raws in ((0.12, 0.24, 0.0), (0.0, 0.12, 0.24), (0.24, 0.0, 0.12)):
        rc, figs = run(vstep_args(vstep_file(tmp_path, raw_peaks=raws, up=0.1, down=0.05)), capsys)
        assert rc == 0
        assert [n for n, _ in figs] == ["raw_peak_frac", "vote_peak_frac", "margin_mv",
                                        "late_flag_frac", "step_mv", "step_mv"]
        assert [float(v) for _, v in figs] == pytest.approx([0.2, 0.05, 25.0, 1.0, 100.0, 50.0])


def test_vstep_without_vcc_fails(tmp_path, capsys):
    p = vstep_file(tmp_path)
    text = Path(p).read_text().splitlines()
    col = text[0].split().index("vcc")
    Path(p).write_text("\n".join(" ".join(c for i, c in enumerate(line.split()) if i != col)
                                 for line in text) + "\n")
    assert run(vstep_args(p), capsys) == (1, [])


def test_bias_strike(tmp_path, capsys):
    t = np.linspace(0, 200 * NS, 2001)
    cols = {"time": t, "flag": np.where(t > 150 * NS, 1.2, 0.06),
            "raw1": t * 0 + 0.12, "raw2": np.where(t > 120 * NS, 1.2, 0.24), "raw3": t * 0}
    p = write(tmp_path / "b.dat", cols)
    rc, figs = run(["bias_strike", "--file", p, "--vdd", "1.2", "--t-from", "10n", "--t-to", "100n",
                    "--t-late", "140n"], capsys)
    assert rc == 0
    assert [float(v) for _, v in figs] == pytest.approx([0.1, 0.2, 0.0, 0.05, 1.0])


TAP_ARGS = ["--t-first", "20n", "--hold", "100n", "--gap", "40n", "--vdd", "1.2"]


def tap_step_file(tmp_path, struck=(1, 1, 1, 1), glitch=None, margins=(8e-3, 6e-3, 7e-3, 9e-3)):
    """Four taps changed at 20, 160, 300 and 440 ns, each struck 100 ns later (the vote high for
    5 ns when `struck`), with OUT_k - VTAP_k at its margin through each hold. glitch = (path,
    time, level) puts a 2 ns raw pulse in."""
    t = np.arange(0, 580.05 * NS, 0.1 * NS)
    flag = np.zeros_like(t)
    margin = np.full_like(t, 20e-3)
    for k, (a, b, _) in enumerate(lm.tap_windows(20 * NS, 100 * NS, 40 * NS)):
        flag[(t >= b + 2 * NS) & (t < b + 7 * NS)] = 1.2 * struck[k]
        margin[(t >= a) & (t < b)] = margins[k]
    cols = {"time": t, "flag": flag, "vtap": t * 0 + 0.9}
    for k in (1, 2, 3):
        cols[f"raw{k}"] = flag.copy()
        cols[f"out{k}"] = 0.9 + margin
    if glitch:
        k, tg, level = glitch
        cols[f"raw{k}"] = cols[f"raw{k}"] + np.where((t >= tg) & (t < tg + 2 * NS), level, 0)
    return write(tmp_path / "tap.dat", cols)


def test_tap_step_known_answer(tmp_path, capsys):
    rc, figs = run(["tap_step", "--file", tap_step_file(tmp_path)] + TAP_ARGS, capsys)
    assert rc == 0
    f = dict(figs)
    assert float(f["raw_peak_frac"]) == pytest.approx(0, abs=1e-12)
    assert float(f["vote_peak_frac"]) == pytest.approx(0, abs=1e-12)
    assert float(f["margin_mv"]) == pytest.approx(6.0)
    assert float(f["late_flag_frac"]) == pytest.approx(1.0)


@pytest.mark.parametrize("window", [0, 3])
def test_tap_step_sees_each_window(tmp_path, capsys, window):
    # a raw glitch in the first or the last hold, a missed strike in either, a low margin in either
    a, b, _ = lm.tap_windows(20 * NS, 100 * NS, 40 * NS)[window]
    struck = [1, 1, 1, 1]
    struck[window] = 0
    margins = [8e-3, 8e-3, 8e-3, 8e-3]
    margins[window] = 3e-3
    p = tap_step_file(tmp_path, struck=struck, glitch=(2, a + 50 * NS, 0.6), margins=margins)
    _, figs = run(["tap_step", "--file", p] + TAP_ARGS, capsys)
    f = dict(figs)
    assert float(f["raw_peak_frac"]) == pytest.approx(0.5)
    assert float(f["late_flag_frac"]) == pytest.approx(0, abs=1e-12)
    assert float(f["margin_mv"]) == pytest.approx(3.0)


def test_tap_step_strike_is_not_a_raw_flag(tmp_path, capsys):
    # the strikes' own flags lie outside the held windows
    _, figs = run(["tap_step", "--file", tap_step_file(tmp_path)] + TAP_ARGS, capsys)
    assert float(dict(figs)["raw_peak_frac"]) < 0.01


@pytest.mark.parametrize("args", [["--t-first", "20n", "--hold", "150n", "--gap", "40n"],
                                  ["--t-first", "20n", "--hold", "0", "--gap", "40n"]])
def test_tap_step_bad_windows_fail(tmp_path, capsys, args):
    assert run(["tap_step", "--file", tap_step_file(tmp_path), "--vdd", "1.2"] + args,
               capsys) == (1, [])


# ---------------------------------------------------------------- cw, idd, s11, offset

def test_cw_sine_and_offset(tmp_path, capsys):
    f0 = 2.2e9
    rng = np.random.default_rng(1)
    # non-uniform steps, ~16 a period, ending mid-period
    dt = rng.uniform(0.5, 1.5, 4000) / (16 * f0)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    b1 = 0.75 + 0.020 * np.sin(2 * np.pi * f0 * t + 0.3) + 0.004 * np.sin(4 * np.pi * f0 * t)
    cols = {"time": t, "b1": b1, "vref": t * 0 + 1.0}
    for k, dc in enumerate((0.003, 0.005, -0.002), start=1):
        cols[f"out{k}"] = 1.0 - dc - 0.01 * np.sin(2 * np.pi * f0 * t + k)   # ripple averages out
    p = write(tmp_path / "cw.dat", cols)
    rc, figs = run(["cw", "--file", p, "--t-from", "20n", "--f0", "2.2g"], capsys)
    assert rc == 0
    assert [n for n, _ in figs] == ["diff_mv"] * 3 + ["vb_mv"]
    assert [float(v) for _, v in figs[:3]] == pytest.approx([3.0, 5.0, -2.0], abs=0.02)
    assert float(figs[3][1]) == pytest.approx(20.0, rel=2e-3)


def test_idd_time_weighted(tmp_path, capsys):
    # 1 mA for 10 ns on fine steps, then 3 mA for 30 ns on coarse steps: mean 2.5 mA
    t = np.concatenate((np.linspace(0, 10 * NS, 1001), np.linspace(10.001 * NS, 40 * NS, 4)))
    isup = np.where(t <= 10 * NS, -1e-3, -3e-3)
    p = write(tmp_path / "i.dat", {"time": t, "isup": isup})
    rc, figs = run(["idd", "--file", p, "--t-from", "0", "--t-to", "40n"], capsys)
    assert rc == 0 and float(figs[0][1]) == pytest.approx(2.5, rel=1e-3)


def test_s11_known_loads(tmp_path, capsys):
    assert lm.s11_db(100, 50) == pytest.approx(20 * math.log10(1 / 3))   # -9.54 dB
    assert lm.s11_db(25, 50) == pytest.approx(-9.542, abs=1e-3)
    assert lm.reflection(100, 50) == pytest.approx(1 / 3)                 # open side
    assert lm.reflection(25, 50) == pytest.approx(-1 / 3)                 # short side
    assert lm.s11_db(50.0001, 50) < -100
    f = np.array([2.1e9, 2.2e9, 2.3e9])
    z = np.array([10, 25 + 5j, 1000])
    iin = np.full(3, 1e-3 + 0j)
    p = write(tmp_path / "a.dat", {"frequency": f, "vin": z * iin, "iin": iin}, "frequency")
    rc, figs = run(["s11", "--file", p, "--freq", "2.2g"], capsys)
    want = 20 * math.log10(abs((25 + 5j - 50) / (25 + 5j + 50)))
    assert rc == 0 and float(figs[0][1]) == pytest.approx(want, abs=1e-5)
    # a current written with ngspice's own sign (into the source) must not pass silently
    p = write(tmp_path / "b.dat", {"frequency": f, "vin": z * iin, "iin": -iin}, "frequency")
    assert run(["s11", "--file", p], capsys) == (1, [])
    # no row near the asked frequency
    assert run(["s11", "--file", p, "--freq", "5g"], capsys) == (1, [])


def test_offset_last_row(tmp_path, capsys):
    t = np.linspace(0, 100 * NS, 11)
    cols = {"time": t, "vref": t * 0 + 1.0, "vtap": np.linspace(1.0, 0.97, 11),
            "out1": t * 0 + 0.998, "out2": t * 0 + 1.004, "out3": np.linspace(0.9, 1.0, 11)}
    p = write(tmp_path / "o.dat", cols)
    rc, figs = run(["offset", "--file", p], capsys)
    assert rc == 0
    assert figs == [("p1_mv", "2"), ("p2_mv", "-4"), ("p3_mv", "0"), ("thr_mv", "30")]


# ---------------------------------------------------------------- end to end with ngspice

def test_ngspice_rc_end_to_end(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the end-to-end test cannot run"
    shutil.copy(ROOT / "tests" / "cases" / "rc_wrdata.sp", tmp_path)
    r = subprocess.run([ngspice, "-b", "rc_wrdata.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    tr = lm.read_wrdata(str(tmp_path / "rc_tran.dat"))
    assert tr.scale_name == "time" and list(tr.cols) == ["flag", "isup"]
    tau = 1e-9                                               # 1 kohm * 1 pF
    v5 = np.interp(5e-9, tr.t, tr["flag"])
    assert v5 == pytest.approx(1.2 * (1 - math.exp(-(5e-9 - 1e-9) / tau)), rel=1e-2)
    ac = lm.read_wrdata(str(tmp_path / "rc_ac.dat"))
    assert ac.scale_name == "frequency" and list(ac.cols) == ["vin", "iin", "vout"]
    assert np.iscomplexobj(ac["vin"]) and np.iscomplexobj(ac["iin"])
    w = 2 * np.pi * ac.t
    assert ac["vout"] == pytest.approx(1 / (1 + 1j * w * 1e3 * 1e-12), rel=1e-4)
    # idd: the step charges 1 pF to 1.2 V, 1.2 pC over the 9 ns after the edge
    rc, figs = run(["idd", "--file", str(tmp_path / "rc_tran.dat"), "--t-from", "1n",
                    "--t-to", "10n"], capsys)
    assert rc == 0 and float(figs[0][1]) == pytest.approx(1.2e-12 * (1 - math.exp(-9)) / 9e-9 / 1e-3,
                                                          rel=1e-2)
    # s11 of 1 kohm in series with 1 pF against 50 ohm at 2.2 GHz
    z = 1e3 + 1 / (1j * 2 * np.pi * 2.2e9 * 1e-12)
    rc, figs = run(["s11", "--file", str(tmp_path / "rc_ac.dat")], capsys)
    assert rc == 0 and float(figs[0][1]) == pytest.approx(lm.s11_db(z, 50), abs=1e-3)


# ---------------------------------------------------------------- period-mean envelope

F0 = 2.2e9


def envelope_waves(heights, ripple=0.005, base=0.010):
    """vref - out_k = base + ripple * sin(2 pi f0 t) + a 4 ns flat pulse of heights[k] at 60 ns
    with 1 ns edges; vref 1.0 V."""
    t = np.arange(0, 100 * NS, 1 / F0 / 50)
    pulse = np.clip(np.minimum(t - 60 * NS, 66 * NS - t) / NS, 0, 1)
    cols = {"vref": t * 0 + 1.0, "vtap1": t * 0 + 0.97, "vtap2": t * 0 + 0.97, "vtap3": t * 0 + 0.97}
    for k, h in enumerate(heights, start=1):
        cols[f"out{k}"] = 1.0 - (base + ripple * np.sin(2 * np.pi * F0 * t) + h * pulse)
    return lm.Waves("time", t, cols, "x")


def test_period_mean_removes_the_carrier():
    w = envelope_waves((0.040, 0.040, 0.040))
    # 10 mV level + 40 mV pulse: 50 mV; the raw peak with ripple would read 55 mV
    assert lm.smoothed_peak_mv(w, 55 * NS, 75 * NS, F0, min) == pytest.approx(50.0, abs=0.2)
    _, y = lm.period_mean(w.t, w["vref"] - w["out1"], 20 * NS, 50 * NS, F0)
    assert np.ptp(y) < 0.2e-3


def test_smoothed_peak_picks_the_worst_path_in_both_orders():
    for heights in ((0.020, 0.040, 0.060), (0.060, 0.040, 0.020)):
        w = envelope_waves(heights)
        assert lm.smoothed_peak_mv(w, 55 * NS, 75 * NS, F0, min) == pytest.approx(30.0, abs=0.2)
        assert lm.smoothed_peak_mv(w, 55 * NS, 75 * NS, F0, max) == pytest.approx(70.0, abs=0.2)


def test_period_mean_refuses_a_window_under_two_periods():
    w = envelope_waves((0.04, 0.04, 0.04))
    with pytest.raises(lm.MeasError, match="two periods"):
        lm.smoothed_peak_mv(w, 60 * NS, 60 * NS + 1.5 / F0, F0, min)


def test_tap_is_vref_less_vtap():
    w = envelope_waves((0.04, 0.04, 0.04))
    assert lm.tap_mv(w, 10 * NS, 50 * NS) == pytest.approx(30.0, abs=1e-9)


# ---------------------------------------------------------------- s11 over a sweep

def test_s11_curve_every_row(tmp_path):
    f = np.array([1.5e9, 2.2e9, 3.0e9])
    z = np.array([100, 50 + 0j, 25])
    iin = np.full(3, 2e-3 + 0j)
    p = write(tmp_path / "a.dat", {"frequency": f, "vin": z * iin, "iin": iin}, "frequency")
    curve = lm.s11_curve(lm.read_wrdata(p), 50)
    assert [fr for fr, _ in curve] == pytest.approx(list(f))
    assert curve[0][1] == pytest.approx(-9.542, abs=1e-3)
    assert curve[1][1] == -math.inf
    assert curve[2][1] == pytest.approx(-9.542, abs=1e-3)


def test_s11_curve_fails_on_one_bad_row(tmp_path):
    f = np.array([1.5e9, 2.2e9, 3.0e9])
    iin = np.array([1e-3, -1e-3, 1e-3]) + 0j                     # the middle row's sign is wrong
    p = write(tmp_path / "a.dat", {"frequency": f, "vin": 75 * np.abs(iin) + 0j, "iin": iin},
              "frequency")
    with pytest.raises(lm.MeasError, match="below 0"):
        lm.s11_curve(lm.read_wrdata(p), 50)
    t = np.linspace(0, 1e-9, 3)
    p = write(tmp_path / "t.dat", {"time": t, "vin": t, "iin": t})
    with pytest.raises(lm.MeasError, match="scale"):
        lm.s11_curve(lm.read_wrdata(p), 50)
