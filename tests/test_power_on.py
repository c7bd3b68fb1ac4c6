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
F0 = 2.2e9
T = np.arange(0, 450e-9, 0.02e-9)
OPTS = ["--t-armed", "402.1n", "--t-late", "420n", "--vdd", "1.2"]


def ramp(t, t0, t1, v0, v1):
    return v0 + (v1 - v0) * np.clip((t - t0) / (t1 - t0), 0, 1)


def pulse(t, t_on, t_off, level=VDD, edge=1 * NS):
    """level from t_on to t_off, with linear edges of `edge` after each."""
    return level * (np.clip((t - t_on) / edge, 0, 1) - np.clip((t - t_off) / edge, 0, 1))


def waves(pin_times=(200e-9, 350e-9, 250e-9), vbn_end=300e-9):
    """VCC from 0 to 1.2 V over 50 ns (valid at 47.5 ns). VBN from 0 at 100 ns to 0.4 V at
    vbn_end. Each OUT_k - VTAP_k is 6 mV less 20 mV that shrinks linearly to 0 at its pin time,
    with a 5 mV ripple at f0. raw1 and raw2 pulse before CLR, EVENT is set from 60 ns until CLR
    at 400 ns, and the live strike at 420 ns raises the raw flags, the vote and EVENT."""
    live = pulse(T, 423e-9, 440e-9)
    cols = {"vcc": ramp(T, 0, 50e-9, 0, VDD), "vbn": ramp(T, 100e-9, vbn_end, 0, 0.4),
            "iibias": -140e-6 * np.clip(T / 50e-9, 0, 1)}
    for k, tk in zip((1, 2, 3), pin_times):
        cols[f"vtap{k}"] = np.full_like(T, 0.9)
        cols[f"out{k}"] = (0.9 + 6e-3 - 20e-3 * np.clip((tk - T) / tk, 0, 1)
                           + 5e-3 * np.sin(2 * np.pi * F0 * T))
    cols["raw1"] = pulse(T, 60e-9, 80e-9) + live
    cols["raw2"] = pulse(T, 100e-9, 150e-9) + live
    cols["raw3"] = live.copy()
    cols["flag"] = pulse(T, 100e-9, 120e-9) + live
    cols["event"] = pulse(T, 60e-9, 400e-9) + pulse(T, 423.5e-9, 450e-9)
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
    rc, f = run(tmp_path, capsys, waves())
    assert rc == 0
    assert float(f["valid_ns"]) == pytest.approx(47.5, abs=0.05)
    # raw2 falls from 150 ns through 0.2 of vdd 0.8 ns later
    assert float(f["wake_raw_ns"]) == pytest.approx(150.8 - 47.5, abs=0.05)
    # VBN within 2 % of 0.4 V at 100 + 0.98 * 200 ns
    assert float(f["wake_vbn_ns"]) == pytest.approx(296 - 47.5, abs=0.05)
    # path 2's pins within 1 mV at 0.95 * 350 ns
    assert float(f["wake_pins_ns"]) == pytest.approx(332.5 - 47.5, abs=0.3)
    assert float(f["wake_ns"]) == pytest.approx(332.5 - 47.5, abs=0.3)
    assert float(f["armed_after_valid_ns"]) == pytest.approx(402.1 - 47.5, abs=0.05)
    assert float(f["ibias_ua"]) == pytest.approx(140, rel=1e-6)


def test_wake_latest_part_and_path_in_both_orders(tmp_path, capsys):
    _, f = run(tmp_path, capsys, waves(pin_times=(350e-9, 200e-9, 250e-9)))
    assert float(f["wake_pins_ns"]) == pytest.approx(285, abs=0.3)
    _, f = run(tmp_path, capsys, waves(pin_times=(150e-9, 160e-9, 170e-9), vbn_end=360e-9))
    assert float(f["wake_pins_ns"]) == pytest.approx(0.95 * 170 - 47.5, abs=0.3)
    assert float(f["wake_ns"]) == pytest.approx(100 + 0.98 * 260 - 47.5, abs=0.05)


def test_wake_counts_a_late_glitch_and_a_vbn_overshoot(tmp_path, capsys):
    cols = waves()
    cols["raw3"] = cols["raw3"] + pulse(T, 360e-9, 365e-9, 0.5 * VDD)
    _, f = run(tmp_path, capsys, cols)
    assert float(f["wake_ns"]) == pytest.approx(365.6 - 47.5, abs=0.05)
    # the glitch ends before CLR, so the armed window does not see it
    assert float(f["raw_peak_frac"]) == pytest.approx(0, abs=1e-9)
    cols = waves()
    cols["vbn"] = cols["vbn"] + pulse(T, 330e-9, 340e-9, 0.05, edge=5e-9)
    _, f = run(tmp_path, capsys, cols)
    # back inside 0.408 V on the falling edge: 345 - 5 * 0.008 / 0.05 ns
    assert float(f["wake_vbn_ns"]) == pytest.approx(345 - 0.8 - 47.5, abs=0.05)


def test_wake_failed_when_a_part_has_not_settled(tmp_path, capsys):
    cols = waves()
    cols["raw2"] = np.where(T > 100e-9, VDD, 0.0)
    rc, f = run(tmp_path, capsys, cols)
    assert rc == 0
    assert f["wake_ns"] == "failed" and f["wake_raw_ns"] == "failed"
    assert float(f["wake_vbn_ns"]) == pytest.approx(248.5, abs=0.05)



def test_a_late_step_at_the_pins_counts(tmp_path, capsys):
    cols = waves()
    cols["out3"] = cols["out3"] + np.where(T > 415e-9, 3e-3, 0)
    _, f = run(tmp_path, capsys, cols)
    # the period mean passes the 1 mV band a third of a period after the step
    assert float(f["wake_pins_ns"]) == pytest.approx(415 - 47.5, abs=0.5)
    assert float(f["wake_ns"]) == pytest.approx(415 - 47.5, abs=0.5)


def test_armed_window_and_late_figures(tmp_path, capsys):
    _, f = run(tmp_path, capsys, waves())
    # EVENT's power-up set ends at CLR, before the armed window; the live strike is after it
    assert float(f["event_peak_frac"]) == pytest.approx(0, abs=1e-9)
    assert float(f["vote_peak_frac"]) == pytest.approx(0, abs=1e-9)
    assert float(f["late_flag_frac"]) == pytest.approx(1.0)
    assert float(f["late_event_frac"]) == pytest.approx(1.0)


def test_vote_after_clr_shows(tmp_path, capsys):
    cols = waves()
    cols["flag"] = cols["flag"] + pulse(T, 410e-9, 411e-9, 0.6 * VDD)
    cols["event"] = cols["event"] + pulse(T, 410.3e-9, 450e-9)
    _, f = run(tmp_path, capsys, cols)
    assert float(f["vote_peak_frac"]) == pytest.approx(0.6)
    assert float(f["event_peak_frac"]) == pytest.approx(1.0)


@pytest.mark.parametrize("defect", ["missing", "garbled", "no_vbn", "order", "never_valid"])
def test_bad_input_fails(tmp_path, capsys, defect):
    cols, opts = waves(), OPTS
    if defect == "missing":
        cols = None
    if defect == "no_vbn":
        del cols["vbn"]
    if defect == "order":
        opts = ["--t-armed", "430n", "--t-late", "420n", "--vdd", "1.2"]
    if defect == "never_valid":
        cols["vcc"] = cols["vcc"] * 0.9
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
