#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  runs the logic bench and reset test in Icarus
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/lerset_logic.sv"]
BENCH = ["benches/logic_front_end.sv", "benches/logic_tb.sv"]
RESET = ["benches/logic_reset_tb.sv"]
TIMEOUT_S = 120

_BENCH_LINE = re.compile(r"^logic_bench: checks = (\d+) failures = (\d+)$", re.M)
_RESET_LINE = re.compile(r"^logic_reset: samples = (\d+) unknowns = (\d+)$", re.M)


class BenchError(Exception):
    """A bench that did not run to its summary."""


def _summary(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} summary lines in the simulator's output, expected 1")
    count, bad = (int(x) for x in found[0])
    if count == 0:
        raise BenchError(f"{what}: the summary counts nothing")
    return count, bad


def parse_bench(text):
    """(checks, failures) from the self-checking bench's output."""
    checks, failures = _summary(_BENCH_LINE, text, "logic bench")
    listed = len(re.findall(r"^FAIL ", text, re.M))
    if listed != failures:
        raise BenchError(f"logic bench: {listed} FAIL lines against a count of {failures}")
    return checks, failures


def parse_reset(text):
    """(samples, unknown outputs) from the reset test's output."""
    samples, unknowns = _summary(_RESET_LINE, text, "reset test")
    if unknowns > 2:
        raise BenchError(f"reset test: {unknowns} unknown outputs of 2")
    return samples, unknowns


def simulate(sources, top, folder):
    """Compile and run one Icarus bench; its standard output."""
    image = folder / f"{top}.vvp"
    compile_ = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(ROOT / s) for s in sources],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    if compile_.returncode != 0:
        raise BenchError(f"{top}: iverilog failed\n{compile_.stdout}{compile_.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{top}: vvp exited {run.returncode}\n{run.stdout}{run.stderr}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench_out = simulate(RTL + BENCH, "logic_tb", folder)
        reset_out = simulate(RTL + RESET, "logic_reset_tb", folder)
        checks, failures = parse_bench(bench_out)
        samples, unknowns = parse_reset(reset_out)
    except (BenchError, OSError, subprocess.TimeoutExpired) as e:
        print(f"logic_bench: {e}", file=sys.stderr)
        return 1

    for line in (bench_out + reset_out).splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(line)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_samples = {samples}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
