#!/usr/bin/env python3
# ============================================================================
# crossings.py  writes doc/crossings.md from a signoff sim run
# ============================================================================
# The table is written even when a case gave no value, and the exit code is then 1. An input
# that can't be read or parsed writes nothing and exits 2.

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(\w+)(?: sample (\d+))?")
NOT_MEASURED = re.compile(r"^row (\w+), not measured: (.*)$")


class CrossingsError(Exception):
    """An input that no table may be written from."""


# ---------------------------------------------------------------- reading

def read_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CrossingsError(f"can't read the configuration {path}: {e}") from None
    corners = {c["name"]: c for c in config.get("corner", [])}
    rows = config.get("spec", [])
    if not corners or not rows:
        raise CrossingsError(f"{path} has no [[corner]] or no [[spec]]")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise CrossingsError(f"row {row['name']} has no limit")
        for corner in row.get("corners", corners):
            if corner not in corners:
                raise CrossingsError(f"row {row['name']} names corner {corner}, which is not defined")
    return corners, rows


def extracted_cells(path):
    """Cells that the configuration simulates from their layout, whose runs signoff still
    labels as schematic."""
    config = tomllib.loads(Path(path).read_text())
    return sorted(c["name"] for c in config.get("cell", []) if c.get("layout"))


def read_values(path, rows):
    """{(row, corner, sample or 0): (value, netlist)} from signoff's values.csv; a figure printed
    for each path comes as consecutive lines, and the worst of them is kept."""
    by_name = {row["name"]: row for row in rows}
    try:
        with open(path, newline="") as f:
            table = list(csv.reader(f))
    except OSError as e:
        raise CrossingsError(f"can't read the values {path}: {e.strerror}") from None
    if not table or table[0] != HEADER:
        raise CrossingsError(f"{path}: header is not {','.join(HEADER)}")

    values, last = {}, None
    for number, line in enumerate(table[1:], start=2):
        where = f"{path}, line {number}"
        if len(line) != len(HEADER):
            raise CrossingsError(f"{where}: {len(line)} fields, expected {len(HEADER)}")
        name, place, text, unit, netlist = line
        row = by_name.get(name)
        if row is None:
            raise CrossingsError(f"{where}: row {name} is not in the configuration")
        m = WHERE.fullmatch(place)
        if not m:
            raise CrossingsError(f"{where}: can't read the place {place!r}")
        corner, sample = m.group(1), int(m.group(2) or 0)
        if corner not in row.get("corners", [corner]):
            raise CrossingsError(f"{where}: row {name} has no corner {corner}")
        if bool(sample) != bool(row.get("samples")) or sample > row.get("samples", 0):
            raise CrossingsError(f"{where}: row {name} has no {place!r}")
        try:
            value = float(text)
        except ValueError:
            raise CrossingsError(f"{where}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingsError(f"{where}: value {text!r} is not finite")
        if unit != row.get("unit", unit):
            raise CrossingsError(f"{where}: unit {unit!r}, the row says {row['unit']!r}")
        key = (name, corner, sample)
        if key in values and key != last:
            raise CrossingsError(f"{where}: a second value for {name} at {place}")
        if key in values:
            value = worse(row, values[key][0], value)
        values[key] = (value, netlist)
        last = key
    return values


def worse(row, a, b):
    """The value of a figure printed per path (consecutive lines of one row at one place) that
    is worst against the row's limit: the lower for a min, the higher for a max, and for two
    bounds the one nearer or further outside a bound."""
    def slack(v):
        return min(v - row.get("min", -math.inf), row.get("max", math.inf) - v)
    return a if slack(a) <= slack(b) else b


def read_reasons(path):
    """signoff sim's reason for each row that it could not measure."""
    if not path:
        return {}
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise CrossingsError(f"can't read the log {path}: {e.strerror}") from None
    return {m.group(1): m.group(2) for m in map(NOT_MEASURED.match, text.splitlines()) if m}


# ---------------------------------------------------------------- judging a case

def select(rows, corners, benches, only_corners):
    """The rows a partial run measures, each with the corners it ran at."""
    chosen = []
    for row in rows:
        if benches and row["figure"].split(".")[0] not in benches:
            continue
        if only_corners:
            if row.get("samples"):
                continue
            row = dict(row, corners=[c for c in row.get("corners", corners) if c in only_corners])
            if not row["corners"]:
                continue
        chosen.append(row)
    if not chosen:
        raise CrossingsError("the benches and corners chosen hold no row")
    return chosen


def within(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"


def number(value):
    return f"{value:.4g}"


# ---------------------------------------------------------------- the page

def corner_table(corners):
    lines = ["| corner | MOS | res | cap | hbt | VDD (V) | T (°C) |",
             "|---|---|---|---|---|---|---|"]
    for name, c in corners.items():
        lines.append(f"| {name} | {c['process']} | {c.get('res', 'typ')} | {c.get('cap', 'typ')} "
                     f"| {c.get('hbt', 'typ')} | {c['vdd']:.2f} | {c['temp']:g} |")
    return lines


def write_page(corners, rows, values, reasons, run):
    plain = [r for r in rows if not r.get("samples")]
    sampled = [r for r in rows if r.get("samples")]
    columns = [c for c in corners if any(c in r.get("corners", corners) for r in plain)]
    netlists = ", ".join(sorted({netlist for _, netlist in values.values()}) or ["none"])
    if run.get("extracted"):
        netlists = (f"{', '.join(run['extracted'])} extracted from its layout (capacitance only), "
                    f"the other blocks {netlists}")

    cases = passed = 0
    misses, gaps = [], []
    out = ["# lerset_sensor: corner crossings", "",
           "This page is generated by tools/crossings.py from one run of `make crossings`. To change "
           "it, change crossings/crossings.toml or the generator and run it again.", "",
           "The run it comes from is the following.", "",
           "| run | |", "|---|---|",
           f"| date | {run['date']} |",
           f"| commit | {run['commit']} |",
           f"| command | `{run['command']}` |",
           f"| wall time | {run['wall']} |",
           f"| netlists | {netlists} |",
           f"| scope | {run['scope']} |", ""]

    out += ["## 1. Corners", "",
            "The crossings of process, passives, supply and temperature, and the locked corners "
            "of the mismatch runs, are the following.", ""]
    out += corner_table(corners) + [""]
    out += ["The HBT corner moves with the passives in these crossings, so slow HBTs with "
            "low-resistance rppd and fast HBTs with high-resistance rppd are not among them. "
            "Those two crossings run in CI, with every drawn block extracted, in the threshold "
            "window's configuration (signoff/window.toml).", ""]

    out += ["## 2. Block benches at the crossings", ""]
    if not plain:
        out += ["This run holds no nominal row.", ""]
    else:
        out += ["Each figure below is one nominal run at the corner, judged against the limit "
                "of the row named in the second column.", "",
                "| row | source | limit | unit | " + " | ".join(columns) + " |",
                "|---|---|---|---|" + "---|" * len(columns)]
    for row in plain:
        cells = []
        for corner in columns:
            if corner not in row.get("corners", corners):
                cells.append("")
                continue
            cases += 1
            got = values.get((row["name"], corner, 0))
            if got is None:
                gaps.append((row["name"], corner))
                cells.append("no value")
            elif within(row, got[0]):
                passed += 1
                cells.append(f"{number(got[0])} pass")
            else:
                misses.append((row, corner, got[0]))
                cells.append(f"{number(got[0])} **miss**")
        out.append(f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} "
                   f"| {row.get('unit', '')} | " + " | ".join(cells) + " |")
    if plain:
        out.append("")

    out += ["## 3. Mismatch runs", ""]
    if not sampled:
        out += ["This run holds no mismatch row.", ""]
    else:
        out += ["Each row below holds fixed-seed mismatch samples at one locked corner, and "
                "passes when every sample lies within the limit.", "",
                "| row | source | corner | samples | least | greatest | limit | unit | result |",
                "|---|---|---|---|---|---|---|---|---|"]
    for row in sampled:
        for corner in row.get("corners", corners):
            cases += 1
            got = [values.get((row["name"], corner, k)) for k in range(1, row["samples"] + 1)]
            present = [v for v, _ in filter(None, got)]
            lost = len(got) - len(present)
            outside = [v for v in present if not within(row, v)]
            if not present:
                # signoff writes none of a row's values when any of its runs gave none, so how
                # many failed is told only by the log's reason
                gaps.append((row["name"], corner))
                result = "no value"
            elif lost:
                gaps.append((row["name"], f"{corner} ({lost} of {len(got)} samples)"))
                result = f"no value in {lost} of {len(got)} samples"
            elif outside:
                worst = max(outside, key=lambda v: max(row.get("min", v) - v, v - row.get("max", v)))
                misses.append((row, f"{corner}, {len(outside)} of {len(got)} samples", worst))
                result = f"**miss** ({len(outside)} of {len(got)})"
            else:
                passed += 1
                result = "pass"
            least = number(min(present)) if present else ""
            greatest = number(max(present)) if present else ""
            out.append(f"| {row['name']} | {row.get('about', '')} | {corner} | {row['samples']} "
                       f"| {least} | {greatest} | {limit_text(row)} | {row.get('unit', '')} "
                       f"| {result} |")
    if sampled:
        out.append("")

    out += ["## 4. Summary", "", f"{passed} of {cases} cases pass."]
    if misses:
        out += ["", "The cases that miss their row's limit are the following.", ""]
        out += [f"- {row['name']} at {where}: {number(value)} {row.get('unit', '')} against "
                f"{limit_text(row)}" for row, where, value in misses]
    if gaps:
        out += ["", "The runs below gave no value.", ""]
        out += [f"- {name} at {where}" + (f": {reasons[name]}" if name in reasons else "")
                for name, where in gaps]
    return "\n".join(out) + "\n", misses, gaps


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the crossings table")
    parser.add_argument("--config", required=True)
    parser.add_argument("--values", required=True)
    parser.add_argument("--log")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--wall", default="not recorded")
    parser.add_argument("--benches", help="a partial run: these benches only (commas)")
    parser.add_argument("--corners", help="a partial run: these corners only, no samples (commas)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        corners, rows = read_config(args.config)
        extracted = extracted_cells(args.config)
        benches = args.benches.split(",") if args.benches else []
        only_corners = args.corners.split(",") if args.corners else []
        for corner in only_corners:
            if corner not in corners:
                raise CrossingsError(f"corner {corner} is not in {args.config}")
        every_bench = {row["figure"].split(".")[0] for row in rows}
        rows = select(rows, corners, benches, only_corners)
        values = read_values(args.values, rows)
        reasons = read_reasons(args.log)
    except CrossingsError as e:
        print(f"crossings: error: {e}", file=sys.stderr)
        return 2

    scope = "every row at its corners"
    if only_corners or not every_bench <= set(benches or every_bench):
        where = ", ".join(only_corners) if only_corners else "the rows' own corners"
        scope = f"partial run: {', '.join(benches) or 'every bench'} at {where}"
    run = {"date": args.date, "commit": args.commit, "command": args.command, "wall": args.wall,
           "scope": scope, "extracted": extracted}
    page, misses, gaps = write_page(corners, rows, values, reasons, run)
    Path(args.out).write_text(page)
    print(f"crossings: wrote {args.out}: {len(misses)} cases miss, {len(gaps)} gave no value")
    for name, where in gaps:
        reason = f": {reasons[name]}" if name in reasons else ""
        print(f"crossings: error: {name} at {where} gave no value{reason}", file=sys.stderr)
    return 1 if gaps else 0


if __name__ == "__main__":
    sys.exit(main())
