#!/usr/bin/env python3
# ============================================================================
# flow_report.py  route violations and corner slacks of the logic's flow
# ============================================================================
import argparse
import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = "ihp-sg13g2/lerset_logic/base"
LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TIMEOUT_S = 300

# Global density and coverage rules are met at chip level, after fill, so a lone block is not
# judged on them.
_CHIP_LEVEL = re.compile(r"density|coverage ratio", re.I)
_SLACK = re.compile(r"^worst slack (max|min) ([-+0-9.eE]+)$", re.M)
_UNANNOTATED = re.compile(r"^Found (\d+) (?:partially )?unannotated drivers\.$", re.M)


class ReportError(Exception):
    """A report or section that is missing or not understood."""


# ---------------------------------------------------------------- routing

def route_metrics(path):
    """(detailed-route DRC errors, antenna-violating nets) from the route stage's metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise ReportError(f"route metrics {path}: {e}") from None
    values = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics {path}: {key} is {value!r}")
        values.append(value)
    return tuple(values)


def drc_counts(path):
    """(block violations, chip-level density flags) from KLayout's report database."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise ReportError(f"DRC report {path}: {e}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError(f"DRC report {path}: not a KLayout report database")
    described = {c.findtext("name"): c.findtext("description") or ""
                 for c in categories.iter("category") if c.findtext("name")}
    if not described:
        raise ReportError(f"DRC report {path}: no rules listed")
    block = chip = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in described:
            raise ReportError(f"DRC report {path}: violation of an unlisted rule {name!r}")
        count = int(item.findtext("multiplicity") or 1)
        if _CHIP_LEVEL.search(described[name]):
            chip += count
        else:
            block += count
    return block, chip


# ---------------------------------------------------------------- timing

def parse_sta(text):
    """(worst setup slack, worst hold slack) in ns from flow/sta.tcl's output."""
    sections = {}
    for name in ("annotation", "setup", "hold", "paths"):
        marker = f"== {name}\n"
        if text.count(marker) != 1:
            raise ReportError(f"STA output: section {name} missing")
        start = text.index(marker) + len(marker)
        end = text.find("\n== ", start)
        if end < 0:
            raise ReportError(f"STA output: section {name} not closed")
        sections[name] = text[start:end + 1]
    unannotated = _UNANNOTATED.findall(sections["annotation"])
    if len(unannotated) != 2:
        raise ReportError("STA output: parasitic annotation not reported")
    if any(int(n) for n in unannotated):
        raise ReportError("STA output: drivers without parasitics from the SPEF")
    slacks = []
    for name, kind in (("setup", "max"), ("hold", "min")):
        found = _SLACK.findall(sections[name])
        if len(found) != 1 or found[0][0] != kind:
            raise ReportError(f"STA output: no worst {kind} slack in section {name}")
        value = float(found[0][1])
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ReportError(f"STA output: worst {kind} slack {found[0][1]} (no constrained path)")
        slacks.append(value)
    if "slack (" not in sections["paths"]:
        raise ReportError("STA output: no path reported")
    return tuple(slacks)


def run_sta(corner, lib, results, sdc, folder):
    env = dict(os.environ, STA_LIB=str(lib), STA_NETLIST=str(results / "6_final.v"),
               STA_SPEF=str(results / "6_final.spef"), STA_SDC=str(sdc))
    for key in ("STA_LIB", "STA_NETLIST", "STA_SPEF", "STA_SDC"):
        if not Path(env[key]).is_file():
            raise ReportError(f"{corner}: {env[key]} is missing")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
                         env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"sta_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        raise ReportError(f"{corner}: OpenSTA failed (sta_{corner}.log)")
    return parse_sta(run.stdout)


def worst(values):
    """The least of the corners' values."""
    return min(values.values())


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--sdc", default=str(ROOT / "flow" / "constraint.sdc"))
    args = parser.parse_args(argv)
    work = Path(args.work)
    folder = Path(os.environ.get("SIGNOFF_DIR") or work)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise ReportError("FLOW_HOME is not set")
        libs = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"
        drc_errors, antenna_nets = route_metrics(work / "logs" / STAGE / "5_2_route.json")
        drc_block, drc_chip = drc_counts(work / "reports" / STAGE / "6_drc.lyrdb")
        setup, hold = {}, {}
        for corner, lib in LIBS.items():
            setup[corner], hold[corner] = run_sta(corner, libs / lib, work / "results" / STAGE,
                                                  Path(args.sdc), folder)
    except (ReportError, OSError, subprocess.TimeoutExpired) as e:
        print(f"flow_report: {e}", file=sys.stderr)
        return 1

    print(f"route_drc_errors = {drc_errors}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"drc_violations = {drc_block}")
    print(f"drc_chip_density_flags = {drc_chip}")
    print(f"route_violations = {drc_errors + antenna_nets + drc_block}")
    for name, values in (("setup_slack_ns", setup), ("hold_slack_ns", hold)):
        for corner in LIBS:
            print(f"{name}_{corner} = {values[corner]:.4f}")
        print(f"{name} = {worst(values):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
