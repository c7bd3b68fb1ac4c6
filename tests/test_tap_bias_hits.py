# ============================================================================
# test_tap_bias_hits.py  tap and bias-hit figures of lerset_meas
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
T_HIT = 40 * NS
T_LATE = 140 * NS


def write(path, cols):
    names = ["time"] + [n for n in cols if n != "time"]
    data = np.array([cols[n] for n in names]).T
    lines = [" " + " ".join(f"{n:<15}" for n in names)]
    lines += [" " + " ".join(f"{x: .10e}" for x in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(argv, capsys):
    rc = lm.main(argv)
    out = capsys.readouterr().out
    return rc, [tuple(s.strip() for s in line.split("=")) for line in out.splitlines()]


def bump(t, t0, height, rise=5 * NS, fall=40 * NS):
    """0 before t0, up to height over rise, back to 0 with time constant fall."""
    up = np.clip((t - t0) / rise, 0, 1)
    down = np.exp(-np.clip(t - t0 - rise, 0, None) / fall)
    return height * up * down


def hit_file(tmp_path, nbr=(0.6e-3, 0.3e-3), own=0.08, vl_step=5e-3, raw3_end=120 * NS,
             bases=(0.2e-3, 0.45e-3, 0.1e-3), name="hit.dat"):
    """A 2.2 GHz ripple on every node; at T_HIT V_L steps up and every input follows it, VTAP3
    jumps by own and the other taps by nbr, the bases move by bases; raw3 is high to raw3_end
    and the flag rises on the live strike."""
    t = np.arange(0, 170 * NS, 1 / (F0 * 40))
    ripple = 2e-3 * np.sin(2 * np.pi * F0 * t)
    vl = 1.10 + vl_step * (t >= T_HIT)
    cols = {"time": t, "vl": vl, "vref": vl - 0.07 + ripple * 0.1}
    moves = {1: nbr[0], 2: nbr[1], 3: own}
    for k in (1, 2, 3):
        cols[f"vtap{k}"] = cols["vref"] - 0.019 + bump(t, T_HIT, moves[k])
        cols[f"out{k}"] = cols["vref"] - 0.013 + ripple
        cols[f"b{k}"] = 0.8 + 20e-3 * np.sin(2 * np.pi * F0 * t) + bump(t, T_HIT, bases[k - 1])
        cols[f"raw{k}"] = np.where(t > T_LATE + NS, VDD, 0.0)
    cols["raw3"] = np.where((t > T_HIT) & (t < raw3_end), VDD, cols["raw3"])
    cols["flag"] = np.where(t > T_LATE + 2 * NS, VDD, 0.01)
    cols["event"] = cols["flag"]
    return write(tmp_path / name, cols)


def tap_args(p, struck="3"):
    return ["tap_hit", "--file", p, "--vdd", "1.2", "--t-hit", "40n", "--t-late", "140n",
            "--struck", struck]


def test_tap_hit_figures(tmp_path, capsys):
    rc, figs = run(tap_args(hit_file(tmp_path)), capsys)
    d = dict(figs)
    assert rc == 0
    assert [n for n, _ in figs] == ["input_move_mv", "tap_move_mv", "vtap_move_mv",
                                    "struck_move_mv", "nbr_raw_frac", "struck_raw_frac",
                                    "vote_peak_frac", "settled_raw_frac", "late_flag_frac"]
    # path 1's 0.6 mV; V_L's 5 mV step moves every input alike and is no move of a tap
    assert float(d["input_move_mv"]) == pytest.approx(0.6, abs=0.02)
    assert float(d["tap_move_mv"]) == pytest.approx(0.6, abs=0.02)
    assert float(d["vtap_move_mv"]) == pytest.approx(5.6, abs=0.05)
    assert float(d["struck_move_mv"]) == pytest.approx(80, abs=0.5)
    assert float(d["nbr_raw_frac"]) == pytest.approx(0.0)
    assert float(d["struck_raw_frac"]) == pytest.approx(1.0)
    assert float(d["settled_raw_frac"]) == pytest.approx(0.0)
    assert float(d["late_flag_frac"]) == pytest.approx(1.0)


def test_tap_hit_worst_neighbour_in_both_orders(tmp_path, capsys):
    for nbr in ((0.6e-3, 0.3e-3), (0.3e-3, 0.6e-3), (-0.6e-3, 0.3e-3)):
        _, figs = run(tap_args(hit_file(tmp_path, nbr=nbr)), capsys)
        assert float(dict(figs)["input_move_mv"]) == pytest.approx(0.6, abs=0.02)


def test_tap_hit_counts_only_the_other_paths(tmp_path, capsys):
    # named as a hit on path 1, path 3's own 80 mV is a neighbour's move
    _, figs = run(tap_args(hit_file(tmp_path), struck="1"), capsys)
    assert float(dict(figs)["input_move_mv"]) == pytest.approx(80, abs=0.5)
    assert float(dict(figs)["nbr_raw_frac"]) == pytest.approx(1.0)


def test_tap_hit_flag_still_high_at_the_live_strike(tmp_path, capsys):
    _, figs = run(tap_args(hit_file(tmp_path, raw3_end=150 * NS)), capsys)
    assert float(dict(figs)["settled_raw_frac"]) == pytest.approx(1.0)


def test_tap_hit_without_vl_or_a_bad_path_fails(tmp_path, capsys):
    p = hit_file(tmp_path)
    lines = Path(p).read_text().splitlines()
    col = lines[0].split().index("vl")
    Path(p).write_text("\n".join(" ".join(c for i, c in enumerate(line.split()) if i != col)
                                 for line in lines) + "\n")
    assert run(tap_args(p), capsys) == (1, [])
    assert run(tap_args(hit_file(tmp_path), struck="4"), capsys) == (1, [])


def bias_args(p, hits="40n"):
    return ["bias_hits", "--file", p, "--vdd", "1.2", "--t-hits", hits, "--t-late", "140n"]


def test_bias_hits_figures(tmp_path, capsys):
    rc, figs = run(bias_args(hit_file(tmp_path)), capsys)
    d = dict(figs)
    assert rc == 0
    assert [n for n, _ in figs] == ["bases_move_mv", "input_move_mv", "inputs_left_mv"] + \
        ["raw_peak_frac"] * 3 + ["vote_peak_frac", "late_flag_frac"]
    assert float(d["bases_move_mv"]) == pytest.approx(0.45, abs=0.01)
    # path 3's 80 mV tap bump is an input move here; 100 ns later exp(-95/40) of it is left
    assert float(d["input_move_mv"]) == pytest.approx(80, abs=0.5)
    assert float(d["inputs_left_mv"]) == pytest.approx(80 * np.exp(-92.5 / 40), rel=0.1)
    assert [float(v) for n, v in figs if n == "raw_peak_frac"] == pytest.approx([0, 0, 1])


def test_bias_hits_largest_base_in_both_orders(tmp_path, capsys):
    for bases in ((0.45e-3, 0.2e-3, 0.1e-3), (0.1e-3, 0.2e-3, -0.45e-3)):
        _, figs = run(bias_args(hit_file(tmp_path, bases=bases)), capsys)
        assert float(dict(figs)["bases_move_mv"]) == pytest.approx(0.45, abs=0.01)


def test_bias_hits_two_windows_each_read_to_the_next(tmp_path, capsys):
    _, figs = run(bias_args(hit_file(tmp_path), hits="20n,40n"), capsys)
    moves = [float(v) for n, v in figs if n == "bases_move_mv"]
    # the first window ends at the second hit, before any base moves
    assert moves == pytest.approx([0.0, 0.45], abs=0.01)


@pytest.mark.parametrize("hits", ["40n,30n", "150n"])
def test_bias_hits_out_of_order_fail(tmp_path, capsys, hits):
    assert run(bias_args(hit_file(tmp_path), hits=hits), capsys) == (1, [])


def test_hit_move_needs_the_lead_in_the_file(tmp_path):
    w = lm.read_wrdata(hit_file(tmp_path))
    with pytest.raises(lm.MeasError):
        lm.hit_move_mv(w, [w.real("b1")], 2 * NS, 100 * NS, F0)
