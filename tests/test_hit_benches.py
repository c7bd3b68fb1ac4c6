# ============================================================================
# test_hit_benches.py  base_hit and ref_hit figures on known inputs
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import hit_benches as hb  # noqa: E402

F0 = 2.2e9
VDD = 1.2
NS = 1e-9


# ---------------------------------------------------------------- base_hit

def bisection_trials(threshold, q_max=0.3e-12, halvings=5, live=1.0, first=True):
    """The trials.txt that the deck's loop writes for a hit that votes from threshold up."""
    lines = ["case q_c vote_frac"]
    for case in (0, 1):
        limit = threshold[case]
        low, high, q = 0.0, q_max, q_max
        for n in range(halvings + 1):
            vote = 1.0 if q >= limit else 0.01
            lines.append(f"{case} {q:.6g} {vote:g}")
            if n == 0 and vote < 0.2:
                break
            if n:
                low, high = (low, q) if vote > 0.2 else (q, high)
            q = (low + high) / 2
    if live is not None:
        lines.append(f"live 0 {live:g}")
    return "\n".join(lines) + "\n"


def test_critical_charge_known_threshold():
    trials, live = parse(bisection_trials((0.11e-12, 0.07e-12)))
    low, high = hb.critical_charge(trials["base"], 0.3e-12, 5)
    assert low < 0.11e-12 <= high
    assert high - low == pytest.approx(0.3e-12 / 32, rel=1e-4)
    low, high = hb.critical_charge(trials["bc"], 0.3e-12, 5)
    assert low < 0.07e-12 <= high
    assert live == 1.0


def test_critical_charge_above_the_range():
    trials, _ = parse(bisection_trials((1e-12, 0.05e-12)))
    assert hb.critical_charge(trials["base"], 0.3e-12, 5) == (0.3e-12, None)
    assert len(trials["base"]) == 1


def parse(text, tmp=Path("/tmp")):
    path = tmp / "hit_benches_trials.txt"
    path.write_text(text)
    return hb.read_trials(str(path))


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("case q_c vote_frac", "case q vote"), "header"),
    (lambda t: t.replace("live 0 1\n", ""), "no live"),
    (lambda t: t.replace("0 3e-13 1\n", "0 3e-13\n"), "fields"),
    (lambda t: t.replace("0 3e-13 1\n", "0 3e-13 x\n"), "not a number"),
    (lambda t: t.replace("0 3e-13 1\n", "0 3e-13 nan\n"), "finite"),
    (lambda t: t.replace("0 3e-13 1\n", "2 3e-13 1\n"), "neither"),
    (lambda t: t + "0 1e-13 1\n", "after the live"),
])
def test_garbled_trials_fail(tmp_path, edit, why):
    text = edit(bisection_trials((0.11e-12, 0.07e-12)))
    with pytest.raises(hb.MeasError, match=why):
        parse(text, tmp_path)


def test_trials_that_are_no_bisection_fail():
    trials, _ = parse(bisection_trials((0.11e-12, 0.07e-12)))
    with pytest.raises(hb.MeasError, match="trials"):
        hb.critical_charge(trials["base"][:-1], 0.3e-12, 5)
    wrong = list(trials["base"])
    wrong[2] = (wrong[2][0] * 1.1, wrong[2][1])
    with pytest.raises(hb.MeasError, match="midpoint"):
        hb.critical_charge(wrong, 0.3e-12, 5)
    with pytest.raises(hb.MeasError, match="q_max"):
        hb.critical_charge(trials["base"], 0.2e-12, 5)


def tone_and_kick(t, t_hit, tone, kick, width=0.3e-9):
    v = tone * np.sin(2 * np.pi * F0 * t + 0.4)
    return v + kick * np.exp(-np.maximum(t - t_hit, 0) / width) * (t >= t_hit)


def test_disturbance_takes_out_the_tone():
    t = np.arange(0, 40e-9, 5e-12)
    for tone in (0.0056, 0.02):
        for kick in (0.031, -0.012):
            v = tone_and_kick(t, 30e-9, tone, kick)
            assert hb.disturbance_mv(t, v, 30e-9, F0) == pytest.approx(abs(kick) / 1e-3, rel=0.01)


def test_disturbance_window_outside_the_file_fails():
    t = np.arange(0, 33e-9, 5e-12)
    with pytest.raises(hb.MeasError, match="outside"):
        hb.disturbance_mv(t, 0 * t, 30e-9, F0)


BASE_DECK = """base_hit test
.param t_hit=30n q_max=0.3p q_base=0 q_bc=0
.control
let halvings = 5
.endc
"""


def write_run(folder, threshold=(0.11e-12, 0.07e-12), kicks=(0.031, 0.018)):
    folder.mkdir(exist_ok=True)
    (folder / "trials.txt").write_text(bisection_trials(threshold))
    t = np.arange(0, 40e-9, 5e-12)
    for case, kick in zip(hb.CASES, kicks):
        cols = {"v(rf_in)": tone_and_kick(t, 30e-9, 0.0056, kick),
                "v(xtop.x)": tone_and_kick(t, 30e-9, 0.021, 2.5 * kick)}
        lines = [" time " + " ".join(cols)]
        lines += [f" {x:.9e} " + " ".join(f"{cols[n][i]:.9e}" for n in cols) for i, x in enumerate(t)]
        (folder / f"{case}.dat").write_text("\n".join(lines) + "\n")
    return folder


def run_base(tmp_path, capsys, folder):
    deck = tmp_path / "base_hit.sp"
    deck.write_text(BASE_DECK)
    rc = hb.main(["base_hit", "--dir", str(folder), "--deck", str(deck)])
    out = capsys.readouterr().out
    return rc, dict(line.split(" = ") for line in out.splitlines())


def test_base_hit_known_answer(tmp_path, capsys):
    rc, f = run_base(tmp_path, capsys, write_run(tmp_path / "run"))
    assert rc == 0
    assert float(f["qcrit_base_pc"]) < 0.11 <= float(f["qcrit_base_high_pc"])
    assert float(f["qcrit_bc_pc"]) < 0.07 <= float(f["qcrit_bc_high_pc"])
    assert float(f["base_rf_in_mv"]) == pytest.approx(31, rel=0.01)
    assert float(f["base_x_mv"]) == pytest.approx(77.5, rel=0.01)
    assert float(f["bc_rf_in_mv"]) == pytest.approx(18, rel=0.01)
    assert float(f["base_vote_frac"]) == 1.0
    assert float(f["live_flag_frac"]) == 1.0


def test_base_hit_above_the_range_prints_the_bound(tmp_path, capsys):
    rc, f = run_base(tmp_path, capsys, write_run(tmp_path / "run", threshold=(1e-12, 0.07e-12)))
    assert rc == 0
    assert float(f["qcrit_base_pc"]) == pytest.approx(0.3)
    assert f["qcrit_base_high_pc"] == "failed"


@pytest.mark.parametrize("missing", ["trials.txt", "bc.dat"])
def test_base_hit_missing_file_fails(tmp_path, capsys, missing):
    folder = write_run(tmp_path / "run")
    (folder / missing).unlink()
    rc, f = run_base(tmp_path, capsys, folder)
    assert rc == 1 and not f


# ---------------------------------------------------------------- ref_hit

def ref_deck(periods):
    lines = ["ref_hit test", ".param t_hit=30n q_hit=0.3p a_live=30m",
             "IHIT 0 xtop.xdet.br EXP(0 {q_hit/180p} {t_hit} 20p {t_hit} 200p)"]
    lines += [f"BST{i} 0 RF_IN I={{live(time, t_hit+{n}/f0)}}" for i, n in enumerate(periods, 1)]
    return "\n".join(lines) + "\n.tran 20p 200n\n"


PERIODS = [22, 44, 88, 132, 176, 220, 264]          # 10, 20, 40, 60, 80, 100, 120 ns


def ref_waves(flagged, drop_mv=40.0, raw_between=None):
    """A reference hit at 30 ns: every tap falls drop_mv at once and comes back by 30 ns a
    decade; the vote rises on the strikes listed in flagged."""
    t = np.arange(0, 165e-9, 0.05e-9)
    flag = np.zeros_like(t)
    raws = [np.zeros_like(t) for _ in range(3)]
    for i, n in enumerate(PERIODS):
        ts = 30e-9 + n / F0
        if flagged[i]:
            flag += VDD * ((t >= ts + 2e-9) & (t < ts + 5e-9))
            for r in raws:
                r += VDD * ((t >= ts + 1.5e-9) & (t < ts + 5e-9))
    if raw_between is not None:
        raws[1] += raw_between * VDD * ((t >= 37e-9) & (t < 39e-9))
    fall = np.where(t >= 30.5e-9, drop_mv * 1e-3 * 10 ** (-(t - 30.5e-9) / 30e-9), 0.0)
    cols = {"flag": flag, "raw1": raws[0], "raw2": raws[1], "raw3": raws[2]}
    for k in (1, 2, 3):
        cols[f"vtap{k}"] = 0.9 - fall
        cols[f"out{k}"] = 0.92 + 0 * t
    return t, cols


def run_ref(tmp_path, capsys, t, cols, periods=PERIODS):
    lines = [" time " + " ".join(cols)]
    lines += [f" {x:.9e} " + " ".join(f"{cols[n][i]:.9e}" for n in cols) for i, x in enumerate(t)]
    (tmp_path / "wave.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "ref_hit.sp").write_text(ref_deck(periods))
    rc = hb.main(["ref_hit", "--file", str(tmp_path / "wave.dat"), "--deck",
                  str(tmp_path / "ref_hit.sp"), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    return rc, dict(line.split(" = ") for line in out.splitlines())


def test_ref_hit_known_answer(tmp_path, capsys):
    rc, f = run_ref(tmp_path, capsys, *ref_waves([1, 0, 0, 1, 1, 1, 1]))
    assert rc == 0
    # the 10 ns strike came before the taps fell; recovery counts from the 60 ns strike
    assert float(f["recovery_ns"]) == pytest.approx(60, abs=0.01)
    assert f["strikes"] == "7" and f["strikes_flagged"] == "5"
    assert float(f["raw_peak_frac"]) == 0
    assert float(f["input_safe_mv"]) == pytest.approx(40, rel=0.02)
    assert float(f["vote_20ns"]) == 0 and float(f["vote_60ns"]) == pytest.approx(1.0)


def test_recovery_either_order():
    delays = [10e-9, 20e-9, 40e-9, 60e-9]
    assert hb.recovery_ns(delays, [0.0, 1.0, 0.0, 1.0]) == pytest.approx(60)
    assert hb.recovery_ns(delays, [1.0, 0.0, 1.0, 1.0]) == pytest.approx(40)
    assert hb.recovery_ns(delays, [1.0, 1.0, 1.0, 1.0]) == pytest.approx(10)
    assert hb.recovery_ns(delays, [1.0, 1.0, 1.0, 0.5]) is None


def test_ref_hit_unrecovered_prints_failed(tmp_path, capsys):
    rc, f = run_ref(tmp_path, capsys, *ref_waves([0, 0, 0, 0, 0, 1, 0]))
    assert rc == 0 and f["recovery_ns"] == "failed"


def test_ref_hit_raw_flag_between_strikes(tmp_path, capsys):
    rc, f = run_ref(tmp_path, capsys, *ref_waves([1] * 7, raw_between=0.6))
    assert float(f["raw_peak_frac"]) == pytest.approx(0.6)


@pytest.mark.parametrize("periods, why", [([22, 88, 44], "do not rise"), ([], "no live strike")])
def test_ref_hit_bad_strikes_fail(tmp_path, capsys, periods, why):
    with pytest.raises(hb.MapError, match=why):
        hb.strike_periods(ref_deck(periods))
    rc, f = run_ref(tmp_path, capsys, *ref_waves([1] * 7), periods=periods)
    assert rc == 1 and not f


def test_ref_hit_strikes_beyond_the_file_fail(tmp_path, capsys):
    t, cols = ref_waves([1] * 7)
    keep = t < 140e-9
    rc, f = run_ref(tmp_path, capsys, t[keep], {n: v[keep] for n, v in cols.items()})
    assert rc == 1 and not f
