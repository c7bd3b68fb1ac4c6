# ============================================================================
# test_plots.py  the curves' CSV files and the datasheet plots
# ============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "tools"))
import curves  # noqa: E402
import datasheet_plots  # noqa: E402

META = [("run", "abc1234"), ("command", "signoff sim x"), ("date", "2026-01-01 00:00 UTC"),
        ("netlist", "extracted det_core, other blocks schematic")]
PHASES = [0.0, 1.5707963267949, 3.14159265358979]


# ---------------------------------------------------------------- reading and writing

def test_read_known_answer():
    meta, rows = curves.read_curve(CASES / "responsivity.csv", "responsivity")
    assert meta["model"] == "square law, 0.5 mV at -35 dBm" and meta["run"] == "case"
    assert len(rows) == 14
    assert rows[1] == {"sweep": "power", "corner": "tt", "phase_rad": None, "p_dbm": -35.0,
                       "a_mv": None, "diff_mv": 0.5, "peak_mv": None, "status": "ok"}
    failed = [r for r in rows if r["status"] != "ok"]
    assert [(r["sweep"], r["corner"], r["status"]) for r in failed] == [
        ("power", "slow_hot", "did not settle"), ("amplitude", "slow_hot", "no peak in the window")]
    assert failed[1]["a_mv"] == 30.0 and failed[1]["peak_mv"] is None


def test_round_trip_keeps_the_failure(tmp_path):
    path = tmp_path / "f.csv"
    rows = [["tt", 0.0, 2.5, "ok"], ["tt", 3.14159, None, "flag never rose, reason with a comma"]]
    curves.write_curve(path, "flag_delay_phase", META, rows)
    meta, back = curves.read_curve(path, "flag_delay_phase")
    assert meta == dict(META)
    assert [(r["corner"], r["phase_rad"], r["flag_delay_ns"], r["status"]) for r in back] == \
        [tuple(r) for r in rows]


def test_write_refuses_an_ok_row_without_its_value(tmp_path):
    with pytest.raises(curves.CurveError, match="status ok but flag_delay_ns is empty"):
        curves.write_curve(tmp_path / "f.csv", "flag_delay_phase", META, [["tt", 0.0, None, "ok"]])
    with pytest.raises(curves.CurveError, match="a row of 3 fields"):
        curves.write_curve(tmp_path / "f.csv", "flag_delay_phase", META, [["tt", 0.0, "ok"]])


def test_missing_file_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="can't read"):
        curves.read_curve(tmp_path / "none.csv", "s11")


GOOD = (CASES / "flag_delay_phase.csv").read_text()


@pytest.mark.parametrize("old, new, what", [
    ("corner,phase_rad,flag_delay_ns,status", "corner,phase,flag_delay_ns,status", "header"),
    ("# run: case\n", "", "'# run:'"),
    ("# date: 2026-01-01 00:00 UTC\n", "# date: 2026-01-01 00:00 UTC\n# model: x\n", "exactly one"),
    ("# run: case", "# run case", "not '# key: text'"),
    ("# run: case", "# run: case\n# run: again", "twice"),
    ("tt,0,2,ok", "tt,0,2.x,ok", "not a number"),
    ("tt,0,2,ok", "tt,0,nan,ok", "not finite"),
    ("tt,0,2,ok", "tt,0,,ok", "status ok but"),
    ("tt,0,2,ok", "tt,0,2,", "empty status"),
    ("tt,0,2,ok", "tt,,2,ok", "phase_rad is empty"),
    ("tt,0,2,ok", "tt,0,2", "3 fields"),
    ("slow_hot,3.14159,,no value in the run", "slow_hot,3.14159,9,no value in the run",
     "a failed row holds"),
])
def test_garbled_curve_fails(tmp_path, old, new, what):
    assert old in GOOD
    path = tmp_path / "g.csv"
    path.write_text(GOOD.replace(old, new, 1))
    with pytest.raises(curves.CurveError, match=what):
        curves.read_curve(path, "flag_delay_phase")


def test_no_data_rows_fails(tmp_path):
    path = tmp_path / "g.csv"
    path.write_text(GOOD.split("tt,0,2,ok")[0])
    with pytest.raises(curves.CurveError, match="no data rows"):
        curves.read_curve(path, "flag_delay_phase")


@pytest.mark.parametrize("old, new, what", [
    ("power,tt,,-50,,0.0158,,ok", "level,tt,,-50,,0.0158,,ok", "sweep 'level'"),
    ("power,tt,,-50,,0.0158,,ok", "power,tt,,,,0.0158,,ok", "p_dbm is empty"),
    ("amplitude,tt,0,,5,,3.0,ok", "amplitude,tt,0,,5,,,ok", "peak_mv is empty"),
    ("amplitude,tt,0,,5,,3.0,ok", "amplitude,tt,,,5,,3.0,ok", "phase_rad is empty"),
])
def test_garbled_responsivity_fails(tmp_path, old, new, what):
    text = (CASES / "responsivity.csv").read_text()
    assert old in text
    path = tmp_path / "r.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(curves.CurveError, match=what):
        curves.read_curve(path, "responsivity")


# ---------------------------------------------------------------- signoff sim's results

def values(*rows):
    return [(name, where, text, "schematic") for name, where, text in rows]


def test_phase_rows_known_answer_and_failures():
    got = curves.phase_rows(
        values(("phase_delay", "tt phi=3.14159265358979", "2.5"),
               ("phase_delay", "tt phi=0", "1.9"),
               ("vtap_min", "tt phi=0", "0.95"),
               ("phase_delay", "slow_hot phi=0", "failed")),
        {"phase_delay": "flag never rose"}, "phase_delay", ["tt", "slow_hot"], PHASES)
    assert got == [
        ["tt", 0.0, 1.9, "ok"],
        ["tt", PHASES[1], None, "flag never rose"],
        ["tt", PHASES[2], 2.5, "ok"],
        ["slow_hot", 0.0, None, "printed 'failed'"],
        ["slow_hot", PHASES[1], None, "flag never rose"],
        ["slow_hot", PHASES[2], None, "flag never rose"]]
    no_reason = curves.phase_rows(values(), {}, "phase_delay", ["tt"], [0.0])
    assert no_reason == [["tt", 0.0, None, "no value in the run"]]


@pytest.mark.parametrize("where, what", [
    ("tt phi=1", "does not name"),
    ("fast_hot phi=0", "not a corner and phase"),
    ("tt sample 1", "not a corner and phase"),
])
def test_phase_rows_refuse_cases_outside_the_run(where, what):
    with pytest.raises(curves.CurveError, match=what):
        curves.phase_rows(values(("phase_delay", where, "2")), {}, "phase_delay", ["tt"], PHASES)


def test_phase_rows_refuse_a_second_value():
    with pytest.raises(curves.CurveError, match="second value"):
        curves.phase_rows(values(("phase_delay", "tt phi=0", "2"), ("phase_delay", "tt phi=0", "3")),
                          {}, "phase_delay", ["tt"], PHASES)


def test_offset_rows_known_answer_and_a_missing_sample():
    got = curves.offset_rows(
        values(("offset_p1", "tt sample 2", "-1.5"), ("offset_p1", "tt sample 1", "2"),
               ("offset_p2", "tt sample 1", "0.25"),
               ("offset_p3", "tt sample 1", "3"), ("offset_p3", "tt sample 2", "-3")),
        {}, "tt", 2)
    assert got == [["tt", 1.0, 1.0, 2.0, "ok"], ["tt", 2.0, 1.0, -1.5, "ok"],
                   ["tt", 1.0, 2.0, 0.25, "ok"], ["tt", 2.0, 2.0, None, "no value in the run"],
                   ["tt", 1.0, 3.0, 3.0, "ok"], ["tt", 2.0, 3.0, -3.0, "ok"]]


@pytest.mark.parametrize("where", ["tt sample 3", "tt sample 0", "slow_hot sample 1",
                                   "tt, 3sigma of 2 samples"])
def test_offset_rows_refuse_places_outside_the_run(where):
    with pytest.raises(curves.CurveError):
        curves.offset_rows(values(("offset_p1", where, "1")), {}, "tt", 2)


def write_sweep(path, z):
    """An .ac wave.dat as s11_sweep.sp writes it: vin and iin, each as real and imaginary."""
    f = np.array([2.1e9, 2.2e9])
    iin = np.array([1e-3, 2e-3])
    vin = z * iin
    lines = [" frequency vin vin iin iin"]
    lines += [f" {a:.10e} {b.real:.10e} {b.imag:.10e} {c:.10e} 0" for a, b, c in zip(f, vin, iin)]
    path.mkdir(parents=True)
    (path / "wave.dat").write_text("\n".join(lines) + "\n")


def test_s11_rows_known_answer_and_a_missing_run(tmp_path):
    write_sweep(tmp_path / "tt", np.array([100 + 0j, 25 + 0j]))
    write_sweep(tmp_path / "slow_hot", np.array([50 + 10j, -30 + 0j]))
    got = curves.s11_rows(tmp_path, ["tt", "fast_hot", "slow_hot"])
    assert [r[0] for r in got] == ["tt", "tt", "fast_hot", "slow_hot"]
    assert got[0][1:3] == pytest.approx([2.1, -9.5424], abs=1e-4)
    assert got[1][1:3] == pytest.approx([2.2, -9.5424], abs=1e-4)
    assert got[2][1] is None and got[2][3].startswith("no curve: cannot read")
    assert got[3][1] is None and "below 0" in got[3][3]


def cells(folder, text):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_netlist_label(tmp_path):
    extracted = "* The cells of bench x\n* det_core, extracted by Magic\n.subckt det_core\n"
    cells(tmp_path / "a" / "tt", extracted)
    cells(tmp_path / "a" / "slow_hot", extracted)
    assert curves.netlist_label(tmp_path / "a") == "extracted det_core, other blocks schematic"
    cells(tmp_path / "b" / "tt", "* det_core\n.subckt det_core\n")
    assert curves.netlist_label(tmp_path / "b") == "schematic"
    cells(tmp_path / "c" / "tt", extracted)
    cells(tmp_path / "c" / "slow_hot", "* det_core\n")
    with pytest.raises(curves.CurveError, match="some runs only"):
        curves.netlist_label(tmp_path / "c")
    with pytest.raises(curves.CurveError, match="no run folders"):
        curves.netlist_label(tmp_path / "none")


def test_phase_command_writes_failures_and_exits_one(tmp_path, capsys):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "phase_delay,tt phi=0,1.9,ns,schematic\n")
    (tmp_path / "sim.log").write_text("row phase_delay, not measured: flag_delay_ns printed failed\n")
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "phase_delay"\nfigure = "a.b"\n'
                                          'at = {phi = [0, 3.14159265358979]}\n')
    cells(tmp_path / "runs" / "tt_phi_0", "* det_core, extracted by Magic\n")
    out = tmp_path / "doc" / "flag_delay_phase.csv"
    argv = ["phase", "--values", str(tmp_path / "values.csv"), "--log", str(tmp_path / "sim.log"),
            "--config", str(tmp_path / "config.toml"), "--corners", "tt",
            "--runs", str(tmp_path / "runs"), "--commit", "abc1234", "--date", "today",
            "--command", "signoff sim", "--out", str(out)]
    assert curves.main(argv) == 1
    meta, rows = curves.read_curve(out, "flag_delay_phase")
    assert meta["netlist"] == "extracted det_core, other blocks schematic"
    assert [(r["phase_rad"], r["flag_delay_ns"], r["status"]) for r in rows] == [
        (0.0, 1.9, "ok"), (3.14159, None, "flag_delay_ns printed failed")]
    out.unlink()
    (tmp_path / "values.csv").write_text("row,where,value\n")
    assert curves.main(argv) == 2 and not out.exists()


# ---------------------------------------------------------------- the plots

ALL = list(datasheet_plots.PLOTS)


def test_every_plot_from_the_cases(tmp_path, capsys):
    assert datasheet_plots.main(["--curves", str(CASES), "--out", str(tmp_path)] + ALL) == 0
    for name in ALL:
        size = (tmp_path / f"{name}.png").stat().st_size
        assert 5_000 < size < datasheet_plots.MAX_BYTES


def test_missing_csv_fails(tmp_path, capsys):
    curves_dir = tmp_path / "curves"
    curves_dir.mkdir()
    shutil.copy(CASES / "s11.csv", curves_dir)
    argv = ["--curves", str(curves_dir), "--out", str(tmp_path)]
    assert datasheet_plots.main(argv + ["s11"]) == 0
    assert datasheet_plots.main(argv + ["offset_hist"]) == 2
    assert not (tmp_path / "offset_hist.png").exists()
    assert datasheet_plots.main(argv + ["nokit_plot"]) == 2
    assert datasheet_plots.main(["--check-size", str(tmp_path / "none.png")]) == 2


def test_garbled_csv_fails(tmp_path, capsys):
    (tmp_path / "s11.csv").write_text((CASES / "s11.csv").read_text().replace("-20", "-2O"))
    assert datasheet_plots.main(["--curves", str(tmp_path), "--out", str(tmp_path), "s11"]) == 2
    assert not (tmp_path / "s11.png").exists()


def test_only_failures_is_nothing_to_draw(tmp_path, capsys):
    text = (CASES / "flag_delay_phase.csv").read_text().splitlines()
    keep = [line for line in text if not line.endswith(",ok")]
    (tmp_path / "flag_delay_phase.csv").write_text("\n".join(keep) + "\n")
    argv = ["--curves", str(tmp_path), "--out", str(tmp_path), "flag_delay_phase"]
    assert datasheet_plots.main(argv) == 2
    assert "nothing to draw" in capsys.readouterr().err


def test_png_over_the_bound_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(datasheet_plots, "MAX_BYTES", 2_000)
    assert datasheet_plots.main(["--curves", str(CASES), "--out", str(tmp_path), "s11"]) == 1
    assert "over 2 kB" in capsys.readouterr().err


def test_garbled_checked_level_fails(tmp_path, capsys):
    text = (CASES / "responsivity.csv").read_text().replace("# checked_mv: 12.5", "# checked_mv: x12.5")
    (tmp_path / "responsivity.csv").write_text(text)
    argv = ["--curves", str(tmp_path), "--out", str(tmp_path), "responsivity_power"]
    assert datasheet_plots.main(argv) == 2
    assert "checked_mv" in capsys.readouterr().err
