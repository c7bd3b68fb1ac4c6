#!/usr/bin/env python3
# ============================================================================
# responsivity.py  power and strike sweeps on the path model
# ============================================================================
# A point that fails keeps its row, with the reason as its status, and makes the script exit
# non-zero.

import argparse
import csv
import datetime
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lerset_meas import MeasError, clip, read_wrdata, tmean  # noqa: E402
from model_bench import F0, PATHS, T_STRIKE, peak_dv, read_printed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model_va.sp"
MODEL_NOTE = "model/det_path.va, parameters from the model bench at each corner, det_core extracted"

POWERS_DBM = [-50 + 2.5 * i for i in range(17)]
AMPLITUDES_MV = [5 * i for i in range(1, 13)]
PHASES = ["0", "1.5707963267949", "3.14159265358979"]
TONE_DBM = -35
CW_FROM = 20e-9          # settled tone, 22 whole periods before the strike time
FIELDS = ["sweep", "corner", "phase_rad", "p_dbm", "a_mv", "diff_mv", "peak_mv", "status"]

_CARD = re.compile(r"\.model path([123]) det_path( \w+=\S+)+")
_TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.M)


def corner_setup(run):
    """The .model cards that the model bench wrote at a corner, and the corner's temperature."""
    try:
        cards = (run / "model_par.inc").read_text()
        header = (run / "header.spice").read_text()
    except OSError as e:
        raise MeasError(f"no model bench run: {e.filename} ({e.strerror})") from None
    lines = [line for line in cards.splitlines() if line.strip()]
    found = sorted(m.group(1) for m in map(_CARD.fullmatch, lines) if m)
    if found != ["1", "2", "3"] or len(lines) != 3:
        raise MeasError(f"{run / 'model_par.inc'}: not one .model card a path")
    temp = _TEMP.search(header)
    if not temp:
        raise MeasError(f"{run / 'header.spice'}: no .temp line")
    return cards, float(temp.group(1))


def simulate(work, cards, temp, p_dbm, a_strike, phi):
    """One run of model_va.sp; returns the rest values and the waves."""
    (work / "model_env.inc").write_text(f".temp {temp:g}\n")
    (work / "model_par.inc").write_text(cards + f".param p_dbm={p_dbm:g} a_strike={a_strike:g} "
                                        f"phi={phi}\n")
    for name in ("va_rest.txt", "va_strike.dat"):
        (work / name).unlink(missing_ok=True)
    log = work / "model_va.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", "model_va.sp"], cwd=work, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^\s*error|error:|timestep too small", text, re.I | re.M):
        raise MeasError(f"ngspice failed (exit {done.returncode}), see {log}")
    rest = read_printed(work / "va_rest.txt", [f"dv{k}" for k in PATHS])
    waves = read_wrdata(work / "va_strike.dat")
    waves.need_scale("time")
    return rest, waves


def cw_diff(rest, waves):
    """Least over the paths of the mean dV over the whole periods from CW_FROM to the strike
    time, less its value with no RF."""
    a, b = CW_FROM, T_STRIKE
    return min(float(tmean(*clip(waves.t, waves.real(f"dv{k}"), a, b))) - rest[f"dv{k}"]
               for k in PATHS)


def strike_peak(rest, waves):
    """Least over the paths of the bench's peak dV."""
    return min(peak_dv(waves.t, waves.real(f"dv{k}"), rest[f"dv{k}"]) for k in PATHS)


def points(corner):
    for p in POWERS_DBM:
        yield {"sweep": "power", "corner": corner, "phase_rad": "", "p_dbm": f"{p:g}", "a_mv": ""}
    for phi in PHASES:
        for a in AMPLITUDES_MV:
            yield {"sweep": "amplitude", "corner": corner, "phase_rad": phi,
                   "p_dbm": f"{TONE_DBM:g}", "a_mv": f"{a:g}"}


def sweep_corner(corner, runs, osdi, work_root):
    rows = []
    try:
        cards, temp = corner_setup(runs / corner)
        work = work_root / corner
        work.mkdir(parents=True, exist_ok=True)
        shutil.copy(DECK, work / DECK.name)
        shutil.copy(osdi, work / "det_path.osdi")
    except (MeasError, OSError) as e:
        return [dict(row, diff_mv="", peak_mv="", status=f"not run: {e}") for row in points(corner)]
    for row in points(corner):
        row.update(diff_mv="", peak_mv="", status="ok")
        try:
            if row["sweep"] == "power":
                rest, waves = simulate(work, cards, temp, float(row["p_dbm"]), 0.0, PHASES[0])
                row["diff_mv"] = f"{cw_diff(rest, waves) / 1e-3:.6g}"
            else:
                rest, waves = simulate(work, cards, temp, TONE_DBM, float(row["a_mv"]) * 1e-3,
                                       row["phase_rad"])
                row["peak_mv"] = f"{strike_peak(rest, waves) / 1e-3:.6g}"
        except MeasError as e:
            row["status"] = str(e)
        rows.append(row)
    return rows


_PEAK_TR = re.compile(r"^peak_tr[123]_mv\s*=\s*(\S+)\s*$", re.M)


def checked_peak(runs, corners):
    """(highest transistor peak, its corner) that the model bench compared with the model."""
    best = None
    for corner in corners:
        log = runs / corner / "command.log"
        try:
            found = _PEAK_TR.findall(log.read_text())
        except OSError as e:
            raise MeasError(f"no model bench log: {log} ({e.strerror})") from None
        if len(found) != len(PATHS):
            raise MeasError(f"{log}: {len(found)} transistor peaks, expected {len(PATHS)}")
        try:
            peak = max(float(text) for text in found)
        except ValueError:
            raise MeasError(f"{log}: a transistor peak is not a number") from None
        if best is None or peak > best[0]:
            best = (peak, corner)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep the path model at each corner")
    parser.add_argument("--runs", required=True, help="the model bench's run folders, one a corner")
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if not Path(args.osdi).is_file():
        print(f"responsivity: {args.osdi} is missing: run `make model`", file=sys.stderr)
        return 1

    corners = args.corners.split(",")
    try:
        checked, checked_corner = checked_peak(Path(args.runs), corners)
    except MeasError as e:
        print(f"responsivity: {e}", file=sys.stderr)
        return 1
    rows = []
    for corner in corners:
        rows += sweep_corner(corner, Path(args.runs), Path(args.osdi), Path(args.work))

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with open(out, "w", newline="") as f:
        f.write(f"# run: {args.commit}\n# command: {args.command}\n# date: {date}\n"
                f"# model: {MODEL_NOTE}\n"
                f"# diff_mv and peak_mv: the least of the three paths' model instances\n"
                f"# checked_mv: {checked:.1f} (the highest transistor peak that the model bench "
                f"compared with the model, {checked_corner}; the model has no saturation above it)\n")
        writer = csv.DictWriter(f, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"responsivity: {row['corner']} {row['sweep']} p={row['p_dbm']} a={row['a_mv']} "
              f"phi={row['phase_rad']}: {row['status']}", file=sys.stderr)
    print(f"responsivity: {len(rows) - len(failed)} of {len(rows)} points ok, written to {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
