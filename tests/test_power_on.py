# ============================================================================
# test_power_on.py  power-up figures of lerset_meas on known waveforms
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import lerset_meas as lm  # noqa: E402

VDD = 1.2
NS = 1e-9
T = np.arange(0, 1170e-9, 0.1e-9)
OPTS = ["--t-ramp", "1u", "--t-armed", "1.1021u", "--t-late", "1.14u", "--vdd", "1.2"]


def fall(t, t_fall, edge=1 * NS):
    """High until t_fall, then down to 0 over edge."""
    return np.clip(VDD * (t_fall + edge - t) / edge, 0, VDD)


def pulse(t, t_on, t_off, level=VDD):
    return np.where((t >= t_on) & (t < t_off), level, 0.0)


def waves(raw_falls=(1030e-9, 1050e-9, 1010e-9)):
    """Every raw flag high from 200 ns until its fall; EVENT set at power-up and cleared by CLR at
    1.1 us; the live strike at 1.14 us raises the flags, the vote and EVENT."""
    live = pulse(T, 1143e-9, 1170e-9)
    cols = {f"raw{k}": fall(T, tf) * (T > 200e-9) + live for k, tf in zip((1, 2, 3), raw_falls)}
    cols["flag"] = fall(T, 1020e-9) * (T > 200e-9) + live
    cols["event"] = pulse(T, 300e-9, 1100.5e-9) + pulse(T, 1143.5e-9, 1170e-9)
    return cols


def write(path, cols):
    names = ["time"] + list(cols)
    rows = np.column_stack([T] + [cols[n] for n in cols])
    path.write_text("\n".join([" " + " ".join(names)] +
                              [" " + " ".join(f"{x: .8e}" for x in r) for r in rows]) + "\n")
    return str(path)


def run(tmp_path, capsys, cols, opts=OPTS):
    path = write(tmp_path / "wave.dat", cols) if cols is not None else str(tmp_path / "none.dat")
    rc = lm.main(["power_on", "--file", path] + opts)
    out = capsys.readouterr().out
    return rc, dict(tuple(s.strip() for s in line.split("=")) for line in out.splitlines())


def test_wake_known_answer(tmp_path, capsys):
    # raw2 falls last: from 1050 ns, down through 0.2 of vdd 0.8 ns later
    rc, f = run(tmp_path, capsys, waves())
    assert rc == 0
    assert float(f["wake_ns"]) == pytest.approx(50.8, abs=0.01)


def test_wake_latest_raw_either_order(tmp_path, capsys):
    _, f = run(tmp_path, capsys, waves((1050e-9, 1030e-9, 1010e-9)))
    assert float(f["wake_ns"]) == pytest.approx(50.8, abs=0.01)
    _, f = run(tmp_path, capsys, waves((1010e-9, 1030e-9, 1070e-9)))
    assert float(f["wake_ns"]) == pytest.approx(70.8, abs=0.01)


def test_wake_counts_a_late_glitch(tmp_path, capsys):
    cols = waves()
    cols["raw3"] = cols["raw3"] + pulse(T, 1080e-9, 1090e-9, 0.5 * VDD)
    _, f = run(tmp_path, capsys, cols)
    assert float(f["wake_ns"]) == pytest.approx(90, abs=0.15)
    # the glitch ends before CLR, so the armed window does not see it
    assert float(f["raw_peak_frac"]) == 0


def test_wake_before_the_ramp_ends_is_zero(tmp_path, capsys):
    _, f = run(tmp_path, capsys, waves((500e-9, 600e-9, 700e-9)))
    assert float(f["wake_ns"]) == 0


def test_wake_failed_when_a_flag_stays_high(tmp_path, capsys):
    rc, f = run(tmp_path, capsys, waves((1030e-9, 1200e-9, 1010e-9)))
    assert rc == 0
    assert f["wake_ns"] == "failed"


def test_armed_window_and_late_figures(tmp_path, capsys):
    _, f = run(tmp_path, capsys, waves())
    # EVENT's power-up set ends at CLR, before the armed window; the live strike is after it
    assert float(f["event_peak_frac"]) == 0
    assert float(f["vote_peak_frac"]) == 0
    assert float(f["late_flag_frac"]) == pytest.approx(1.0)
    assert float(f["late_event_frac"]) == pytest.approx(1.0)


def test_vote_after_clr_shows(tmp_path, capsys):
    cols = waves()
    cols["flag"] = cols["flag"] + pulse(T, 1120e-9, 1121e-9, 0.6 * VDD)
    cols["event"] = cols["event"] + pulse(T, 1120.3e-9, 1170e-9)
    _, f = run(tmp_path, capsys, cols)
    assert float(f["vote_peak_frac"]) == pytest.approx(0.6)
    assert float(f["event_peak_frac"]) == pytest.approx(1.0)


@pytest.mark.parametrize("defect", ["missing", "garbled", "no_event", "order"])
def test_bad_input_fails(tmp_path, capsys, defect):
    cols, opts = waves(), OPTS
    if defect == "missing":
        cols = None
    if defect == "no_event":
        del cols["event"]
    if defect == "order":
        opts = ["--t-ramp", "1u", "--t-armed", "1.2u", "--t-late", "1.14u", "--vdd", "1.2"]
    if defect == "garbled":
        path = write(tmp_path / "wave.dat", cols)
        lines = Path(path).read_text().splitlines()
        lines[100] = lines[100][:20] + "nan?" + lines[100][24:]
        Path(path).write_text("\n".join(lines) + "\n")
        rc = lm.main(["power_on", "--file", path] + opts)
        f = capsys.readouterr().out
    else:
        rc, f = run(tmp_path, capsys, cols, opts)
    assert rc == 1
    assert not f
