#!/usr/bin/env python3
# ============================================================================
# curves.py  the datasheet curves' CSV files, written and read
# ============================================================================
"""Usage: python3 tools/curves.py phase  --values VALUES.csv --log LOG --config CONFIG
                                        --corners C1,C2 RUN --out doc/curves/flag_delay_phase.csv
       python3 tools/curves.py offset --values VALUES.csv --log LOG --corner tt --samples 40
                                        RUN --out doc/curves/offset.csv
       python3 tools/curves.py s11    --corners C1,C2 RUN --out doc/curves/s11.csv
RUN is --runs DIR --commit C --date D --command "signoff sim ...", where DIR is the bench's folder
of run folders (build/curves/phase/spec/strike_phase), from which the netlist is also named.

Every case of the run is written, a case that gave no value as a row with empty figures and the
reason in its status. Exit 0: every case has a value. Exit 1: the file is written and some case
failed. Exit 2: an input that can't be read; nothing is written."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lerset_meas  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED = "* det_core, extracted by Magic"
NOT_MEASURED = re.compile(r"^row (\w+), not measured: (.*)$")
RUN_KEYS = ("run", "command", "date")
SOURCE_KEYS = ("netlist", "model")
OK = "ok"

# ---- the CSV layouts
# keys: always given; values: given exactly when the status is ok. A (field, sweep) pair names a
# field that only rows of that sweep need.
LAYOUTS = {
    "flag_delay_phase": {
        "header": ["corner", "phase_rad", "flag_delay_ns", "status"],
        "keys": ["corner", "phase_rad"],
        "values": ["flag_delay_ns"],
    },
    "s11": {
        "header": ["corner", "freq_ghz", "s11_db", "status"],
        "keys": ["corner"],
        "values": ["freq_ghz", "s11_db"],
    },
    "offset": {
        "header": ["corner", "sample", "path", "offset_mv", "status"],
        "keys": ["corner", "sample", "path"],
        "values": ["offset_mv"],
    },
    "responsivity": {
        "header": ["sweep", "corner", "phase_rad", "p_dbm", "a_mv", "diff_mv", "peak_mv", "status"],
        "keys": ["sweep", "corner"],
        "values": [],
        "sweeps": {"power": {"keys": ["p_dbm"], "values": ["diff_mv"]},
                   "amplitude": {"keys": ["phase_rad", "a_mv"], "values": ["peak_mv"]}},
    },
}
TEXT_FIELDS = {"corner", "sweep", "status"}


class CurveError(Exception):
    """An input that no curve may be written or drawn from."""


# ---------------------------------------------------------------- the CSV files

def number_text(value):
    return "" if value is None else f"{value:.6g}"


def write_curve(path, layout, meta, rows):
    """meta: [(key, text)]; rows: one list a row in the layout's header order, figures as
    floats or None, the status last."""
    header = LAYOUTS[layout]["header"]
    lines = [f"# {key}: {text}" for key, text in meta]
    body = []
    for row in rows:
        if len(row) != len(header):
            raise CurveError(f"{layout}: a row of {len(row)} fields, the header has {len(header)}")
        body.append([" ".join(cell.split()) if isinstance(cell, str) else number_text(cell)
                     for cell in row])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        f.write("\n".join(lines) + "\n")
        writer = csv.writer(f, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(body)
    read_curve(path, layout)        # what is written must read back


def read_curve(path, layout):
    """(meta, rows) of a curve file; rows are dicts, figures as floats or None. Any defect
    raises CurveError."""
    spec = LAYOUTS[layout]
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise CurveError(f"can't read {path}: {e.strerror}") from None

    meta, n = {}, 0
    while n < len(lines) and lines[n].startswith("#"):
        key, colon, text = lines[n][1:].partition(":")
        key, text = key.strip(), text.strip()
        if not colon or not key or not text:
            raise CurveError(f"{path}, line {n + 1}: a comment line is not '# key: text'")
        if key in meta:
            raise CurveError(f"{path}, line {n + 1}: '{key}' given twice")
        meta[key] = text
        n += 1
    missing = [key for key in RUN_KEYS if key not in meta]
    if missing:
        raise CurveError(f"{path}: no '# {missing[0]}:' line naming the run")
    sources = [key for key in SOURCE_KEYS if key in meta]
    if len(sources) != 1:
        raise CurveError(f"{path}: needs exactly one of '# netlist:' or '# model:'")

    table = list(csv.reader(lines[n:]))
    if not table or table[0] != spec["header"]:
        raise CurveError(f"{path}, line {n + 1}: header is not {','.join(spec['header'])}")
    rows = []
    for number, cells in enumerate(table[1:], start=n + 2):
        where = f"{path}, line {number}"
        if len(cells) != len(spec["header"]):
            raise CurveError(f"{where}: {len(cells)} fields, expected {len(spec['header'])}")
        row = dict(zip(spec["header"], cells))
        keys, values = list(spec["keys"]), list(spec["values"])
        if "sweeps" in spec:
            sweep = spec["sweeps"].get(row["sweep"])
            if sweep is None:
                raise CurveError(f"{where}: sweep {row['sweep']!r} is not one of "
                                 f"{', '.join(spec['sweeps'])}")
            keys += sweep["keys"]
            values += sweep["values"]
        if not row["status"]:
            raise CurveError(f"{where}: empty status (ok or the failure's reason)")
        ok = row["status"] == OK
        for field in keys:
            if not row[field]:
                raise CurveError(f"{where}: {field} is empty")
        for field in values:
            if ok and not row[field]:
                raise CurveError(f"{where}: status ok but {field} is empty")
            if not ok and row[field]:
                raise CurveError(f"{where}: a failed row holds {field} = {row[field]!r}")
        for field in spec["header"]:
            if field in TEXT_FIELDS or not row[field]:
                row[field] = row[field] or None
                continue
            try:
                value = float(row[field])
            except ValueError:
                raise CurveError(f"{where}: {field} {row[field]!r} is not a number") from None
            if not math.isfinite(value):
                raise CurveError(f"{where}: {field} {row[field]!r} is not finite")
            row[field] = value
        rows.append(row)
    if not rows:
        raise CurveError(f"{path}: no data rows")
    return meta, rows


# ---------------------------------------------------------------- signoff sim's results

def read_values(path):
    """[(row, where, value text, netlist)] from signoff sim's values.csv, in file order."""
    try:
        with open(path, newline="") as f:
            table = list(csv.reader(f))
    except OSError as e:
        raise CurveError(f"can't read the values {path}: {e.strerror}") from None
    if not table or table[0] != VALUES_HEADER:
        raise CurveError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    out = []
    for number, line in enumerate(table[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise CurveError(f"{path}, line {number}: {len(line)} fields, expected "
                             f"{len(VALUES_HEADER)}")
        name, where, text, _, netlist = line
        out.append((name, where, text, netlist))
    return out


def read_reasons(path):
    """signoff sim's reason for each row that it could not measure, from its log."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise CurveError(f"can't read the log {path}: {e.strerror}") from None
    return {m.group(1): m.group(2) for m in map(NOT_MEASURED.match, text.splitlines()) if m}


def figure(text):
    """A value of values.csv as a float, or the reason it is none."""
    try:
        value = float(text)
    except ValueError:
        return None, f"printed {text!r}"
    if not math.isfinite(value):
        return None, f"printed {text!r}"
    return value, OK


def row_phases(config, row_name):
    """The phases of a row's at = {phi = [...]}, in the configuration's text."""
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CurveError(f"can't read the configuration {config}: {e}") from None
    for row in rows:
        if row["name"] == row_name:
            phases = row.get("at", {}).get("phi")
            if not phases:
                raise CurveError(f"{config}: row {row_name} has no at = {{phi = [...]}}")
            return [float(p) for p in phases]
    raise CurveError(f"{config}: no row {row_name}")


def phi_key(phi):
    """signoff sim's name for one phase in values.csv's where column (as its run folders)."""
    return f"{phi:.15g}"


def phase_rows(values, reasons, row_name, corners, phases):
    """One row a corner and phase; a case without a value keeps the run's reason."""
    found = {}
    for name, where, text, _ in values:
        if name != row_name:
            continue
        corner, _, at = where.partition(" ")
        m = re.fullmatch(r"phi=(\S+)", at)
        if corner not in corners or not m:
            raise CurveError(f"values: row {row_name} at {where!r} is not a corner and phase of "
                             f"this run")
        key = (corner, phi_key(float(m.group(1))))
        if key in found:
            raise CurveError(f"values: a second value for {row_name} at {where!r}")
        found[key] = text
    rows = []
    for corner in corners:
        for phi in phases:
            text = found.pop((corner, phi_key(phi)), None)
            if text is None:
                value, status = None, reasons.get(row_name, "no value in the run")
            else:
                value, status = figure(text)
            rows.append([corner, phi, value, status])
    if found:
        raise CurveError(f"values: {row_name} at phases the configuration does not name: "
                         f"{sorted(found)}")
    return rows


def offset_rows(values, reasons, corner, samples):
    """One row a sample and path, from rows offset_p1..3; a missing sample is a failure."""
    rows = []
    for path in (1, 2, 3):
        row_name = f"offset_p{path}"
        found = {}
        for name, where, text, _ in values:
            if name != row_name:
                continue
            m = re.fullmatch(rf"{corner} sample (\d+)", where)
            if not m:
                raise CurveError(f"values: row {row_name} at {where!r} is not a sample at {corner}")
            sample = int(m.group(1))
            if not 1 <= sample <= samples or sample in found:
                raise CurveError(f"values: row {row_name} at {where!r} is out of range or twice")
            found[sample] = text
        for sample in range(1, samples + 1):
            text = found.get(sample)
            if text is None:
                value, status = None, reasons.get(row_name, "no value in the run")
            else:
                value, status = figure(text)
            rows.append([corner, float(sample), float(path), value, status])
    return rows


def s11_rows(runs, corners, z0=50.0):
    """The sweep's S11 at every frequency of each corner's run folder; a corner whose file
    can't be measured is one failed row."""
    rows = []
    for corner in corners:
        wave = Path(runs) / corner / "wave.dat"
        try:
            curve = lerset_meas.s11_curve(lerset_meas.read_wrdata(str(wave)), z0)
        except lerset_meas.MeasError as e:
            rows.append([corner, None, None, f"no curve: {e}"])
            continue
        for freq, db in curve:
            if math.isfinite(db):
                rows.append([corner, freq / 1e9, db, OK])
            else:
                rows.append([corner, None, None, f"s11 of {db} dB at {freq:g} Hz"])
    return rows


def netlist_label(runs):
    """What the runs simulated, from each run folder's cells.spice: det_core extracted in every
    run, or in none."""
    folders = sorted(p for p in Path(runs).iterdir() if p.is_dir()) if Path(runs).is_dir() else []
    if not folders:
        raise CurveError(f"{runs}: no run folders")
    extracted = []
    for folder in folders:
        try:
            text = (folder / "cells.spice").read_text()
        except OSError as e:
            raise CurveError(f"can't read {folder / 'cells.spice'}: {e.strerror}") from None
        extracted.append(EXTRACTED in text)
    if all(extracted):
        return "extracted det_core, other blocks schematic"
    if not any(extracted):
        return "schematic"
    raise CurveError(f"{runs}: det_core is extracted in some runs only")


# ---------------------------------------------------------------- command line

def main(argv=None):
    p = argparse.ArgumentParser(prog="curves.py", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="curve", required=True)
    phase = sub.add_parser("phase")
    phase.add_argument("--values", required=True)
    phase.add_argument("--log", required=True)
    phase.add_argument("--config", required=True)
    phase.add_argument("--row", default="phase_delay")
    phase.add_argument("--corners", required=True)
    offset = sub.add_parser("offset")
    offset.add_argument("--values", required=True)
    offset.add_argument("--log", required=True)
    offset.add_argument("--corner", default="tt")
    offset.add_argument("--samples", type=int, required=True)
    s11 = sub.add_parser("s11")
    s11.add_argument("--corners", required=True)
    s11.add_argument("--z0", type=float, default=50.0)
    for s in (phase, offset, s11):
        s.add_argument("--runs", required=True, help="the bench's folder, one run folder a case")
        for key in ("--commit", "--date", "--command", "--out"):
            s.add_argument(key, required=True)
    o = p.parse_args(argv)

    try:
        meta = [("run", o.commit), ("command", o.command), ("date", o.date),
                ("netlist", netlist_label(o.runs))]
        if o.curve == "phase":
            values = read_values(o.values)
            rows = phase_rows(values, read_reasons(o.log), o.row, o.corners.split(","),
                              row_phases(o.config, o.row))
            layout = "flag_delay_phase"
        elif o.curve == "offset":
            values = read_values(o.values)
            rows = offset_rows(values, read_reasons(o.log), o.corner, o.samples)
            layout = "offset"
        else:
            rows = s11_rows(o.runs, o.corners.split(","), o.z0)
            layout = "s11"
        write_curve(o.out, layout, meta, rows)
    except CurveError as e:
        print(f"curves: error: {e}", file=sys.stderr)
        return 2
    failed = [r for r in rows if r[-1] != OK]
    for r in failed:
        print(f"curves: {o.curve}: {', '.join(str(c) for c in r[:-1] if c is not None)}: {r[-1]}",
              file=sys.stderr)
    print(f"curves: {o.out}: {len(rows) - len(failed)} of {len(rows)} cases with a value")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
