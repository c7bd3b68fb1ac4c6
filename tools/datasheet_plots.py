#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  the datasheet's PNG curves from doc/curves
# ============================================================================
"""Usage: python3 tools/datasheet_plots.py [--curves doc/curves] [--out doc] PLOT ...
       python3 tools/datasheet_plots.py --check-size doc/det_core_layout.png

PLOT is one of flag_delay_phase, s11, offset_hist, responsivity_power, responsivity_amplitude;
each reads its CSV from --curves (responsivity_* read responsivity.csv) and writes PLOT.png
into --out. Exit 0: every PNG written and under the size bound. Exit 1: a PNG over the bound.
Exit 2: a CSV missing, garbled or holding nothing to draw."""

import argparse
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from curves import OK, CurveError, read_curve  # noqa: E402

MAX_BYTES = 150_000
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red",
           "slow_hot": "tab:orange", "fast_cold": "tab:cyan"}
FLAG_DELAY_MAX_NS = 20
S11_MAX_DB = -8
S11_BAND_DB = -10
F0_GHZ = 2.2
OFFSET_MAX_MV = 10
DPI = 100
MAX_LISTED = 6


class PlotError(Exception):
    """A PNG too large for the documents."""


# ---------------------------------------------------------------- helpers

def corner_order(rows):
    """The corners of the rows, the usual five first."""
    seen = list(dict.fromkeys(r["corner"] for r in rows))
    return [c for c in CORNERS if c in seen] + [c for c in seen if c not in CORNERS]


def colour(corner):
    return COLOURS.get(corner, "grey")


def footnote(fig, meta, failed):
    """The run under the axes: commit, date, netlist or model, command, and failed cases."""
    source = meta.get("netlist") or meta.get("model")
    head = f"run {meta['run']}, {meta['date']}, {source}"
    lines = [head] + textwrap.wrap(meta["command"], 120)
    if failed:
        listed = "; ".join(failed[:MAX_LISTED])
        more = f"; and {len(failed) - MAX_LISTED} more" if len(failed) > MAX_LISTED else ""
        lines += textwrap.wrap(f"no value ({len(failed)}): {listed}{more}", 120)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6, family="monospace", va="bottom")
    return len(lines)


def new_figure(failed):
    """One axes, with room under it for the footnote's lines."""
    lines_below = min(len(failed), MAX_LISTED) + 3
    fig, ax = plt.subplots(figsize=(7, 4.6), dpi=DPI)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.14 + 0.022 * lines_below)
    return fig, ax


def failed_cases(rows, fields):
    return [" ".join(_text(r[f]) for f in fields) + f": {r['status']}"
            for r in rows if r["status"] != OK]


def _text(value):
    if isinstance(value, float):
        return f"{value:g}"
    return "" if value is None else str(value)


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    check_size(path)


def check_size(path):
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size / 1000:.0f} kB, over {MAX_BYTES / 1000:.0f} kB")
    return size


PHASE_NAMES = ["0", "π/4", "π/2", "3π/4", "π", "5π/4", "3π/2", "7π/4"]


def pi_ticks(ax):
    ax.set_xticks(np.arange(0, 8) * math.pi / 4, PHASE_NAMES)


def phase_name(phi):
    k = phi / (math.pi / 4)
    if abs(k - round(k)) < 1e-4 and 0 <= round(k) < 8:
        return PHASE_NAMES[round(k)]
    return f"{phi:.3g} rad"


def need(rows, what):
    if not any(r["status"] == OK for r in rows):
        raise CurveError(f"{what}: no case with a value, nothing to draw")


# ---------------------------------------------------------------- the curves

def plot_flag_delay_phase(curves, out):
    meta, rows = read_curve(curves / "flag_delay_phase.csv", "flag_delay_phase")
    need(rows, "flag_delay_phase")
    failed = failed_cases(rows, ["corner", "phase_rad"])
    fig, ax = new_figure(failed)
    top = max(r["flag_delay_ns"] for r in rows if r["status"] == OK)
    for corner in corner_order(rows):
        mine = sorted((r for r in rows if r["corner"] == corner), key=lambda r: r["phase_rad"])
        good = [r for r in mine if r["status"] == OK]
        ax.plot([r["phase_rad"] for r in good], [r["flag_delay_ns"] for r in good], "o-",
                color=colour(corner), label=corner, markersize=4)
        bad = [r["phase_rad"] for r in mine if r["status"] != OK]
        if bad:
            ax.plot(bad, [top * 1.05] * len(bad), "x", color=colour(corner), markersize=8)
    pi_ticks(ax)
    ax.set_xlabel("tone phase at the strike, φ (rad)")
    ax.set_ylabel("voted flag delay (ns)")
    ax.set_ylim(0, None)
    ax.set_title("Flag delay against strike phase, 30 mV strike on -35 dBm CW", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, ncol=5, loc="lower center")
    footnote(fig, meta, failed)
    save(fig, out / "flag_delay_phase.png")


def plot_s11(curves, out):
    meta, rows = read_curve(curves / "s11.csv", "s11")
    need(rows, "s11")
    failed = failed_cases(rows, ["corner", "freq_ghz"])
    fig, ax = new_figure(failed)
    for corner in corner_order(rows):
        good = sorted((r for r in rows if r["corner"] == corner and r["status"] == OK),
                      key=lambda r: r["freq_ghz"])
        if good:
            ax.plot([r["freq_ghz"] for r in good], [r["s11_db"] for r in good], "-",
                    color=colour(corner), label=corner)
    ax.axhline(S11_BAND_DB, color="grey", linestyle=":", linewidth=1)
    ax.plot([F0_GHZ], [S11_MAX_DB], "v", color="grey", label=f"limit at {F0_GHZ:g} GHz")
    ax.axvline(F0_GHZ, color="grey", linestyle="--", linewidth=0.8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S11 (dB)")
    ax.set_title("Input reflection S11, 50 Ω", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    footnote(fig, meta, failed)
    save(fig, out / "s11.png")


def plot_offset_hist(curves, out):
    meta, rows = read_curve(curves / "offset.csv", "offset")
    need(rows, "offset")
    failed = failed_cases(rows, ["corner", "sample", "path"])
    fig, ax = new_figure(failed)
    values = [r["offset_mv"] for r in rows if r["status"] == OK]
    bins = np.linspace(min(values + [-1.0]), max(values + [1.0]), 25)
    for path, style in zip((1, 2, 3), ("-", "--", ":")):
        mine = [r["offset_mv"] for r in rows if r["path"] == path and r["status"] == OK]
        if not mine:
            continue
        mean = float(np.mean(mine))
        sigma = float(np.std(mine, ddof=1)) if len(mine) > 1 else 0.0
        ax.hist(mine, bins=bins, histtype="step", linestyle=style, linewidth=1.5,
                label=f"path {path}: mean {mean:.2f} mV, σ {sigma:.2f} mV (n = {len(mine)})")
    ax.set_xlabel("zero-power V_REF - V_OUT (mV)")
    ax.set_ylabel("samples")
    corners = ", ".join(corner_order(rows))
    ax.set_title(f"Detector offset, fixed-seed mismatch samples at {corners}", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    footnote(fig, meta, failed)
    save(fig, out / "offset_hist.png")


def responsivity(curves):
    meta, rows = read_curve(curves / "responsivity.csv", "responsivity")
    return meta, rows


def checked_line(ax, meta):
    """The highest peak that the model bench checked against transistors, where recorded."""
    text = meta.get("checked_mv")
    if text is None:
        return
    try:
        level = float(text.split()[0])
    except ValueError:
        raise CurveError(f"responsivity.csv: checked_mv {text!r} is not a number") from None
    ax.axhline(level, color="grey", linestyle="--", linewidth=0.8,
               label=f"checked on transistors to {level:g} mV")


def plot_responsivity_power(curves, out):
    meta, rows = responsivity(curves)
    rows = [r for r in rows if r["sweep"] == "power"]
    need(rows, "responsivity_power")
    failed = failed_cases(rows, ["corner", "p_dbm"])
    fig, ax = new_figure(failed)
    good = [r for r in rows if r["status"] == OK]
    for corner in corner_order(rows):
        mine = sorted((r for r in good if r["corner"] == corner), key=lambda r: r["p_dbm"])
        ax.plot([r["p_dbm"] for r in mine], [r["diff_mv"] for r in mine], "o-",
                color=colour(corner), label=corner, markersize=3)
    if all(r["diff_mv"] > 0 for r in good):
        ax.set_yscale("log")
    checked_line(ax, meta)
    ax.set_xlabel("input power (dBm)")
    ax.set_ylabel("CW V_REF - V_OUT (mV)")
    ax.set_title("Responsivity against input power, CW at 2.2 GHz", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    footnote(fig, meta, failed)
    save(fig, out / "responsivity_power.png")


def plot_responsivity_amplitude(curves, out):
    meta, rows = responsivity(curves)
    rows = [r for r in rows if r["sweep"] == "amplitude"]
    need(rows, "responsivity_amplitude")
    failed = failed_cases(rows, ["corner", "phase_rad", "a_mv"])
    phases = sorted({r["phase_rad"] for r in rows})
    fig, axes = plt.subplots(1, len(phases), figsize=(7, 4.6), dpi=DPI, sharey=True,
                             squeeze=False)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.86, wspace=0.08,
                        bottom=0.14 + 0.022 * (min(len(failed), MAX_LISTED) + 3))
    good = [r for r in rows if r["status"] == OK]
    for ax, phase in zip(axes[0], phases):
        for corner in corner_order(rows):
            mine = sorted((r for r in good if r["corner"] == corner and r["phase_rad"] == phase),
                          key=lambda r: r["a_mv"])
            ax.plot([r["a_mv"] for r in mine], [r["peak_mv"] for r in mine], "o-",
                    color=colour(corner), label=corner, markersize=3)
        checked_line(ax, meta)
        ax.set_title(f"φ = {phase_name(phase)}", fontsize=9)
        ax.set_xlabel("strike amplitude A (mV)")
        ax.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("peak V_REF - V_OUT (mV)")
    axes[0][0].legend(fontsize=7)
    fig.suptitle("Responsivity against strike amplitude, on -35 dBm CW", fontsize=10)
    footnote(fig, meta, failed)
    save(fig, out / "responsivity_amplitude.png")


PLOTS = {
    "flag_delay_phase": plot_flag_delay_phase,
    "s11": plot_s11,
    "offset_hist": plot_offset_hist,
    "responsivity_power": plot_responsivity_power,
    "responsivity_amplitude": plot_responsivity_amplitude,
}


# ---------------------------------------------------------------- command line

def main(argv=None):
    p = argparse.ArgumentParser(prog="datasheet_plots.py", description=__doc__.split("\n")[0])
    p.add_argument("plots", nargs="*", metavar="PLOT")
    p.add_argument("--curves", default="doc/curves")
    p.add_argument("--out", default="doc")
    p.add_argument("--check-size", nargs="+", default=[], metavar="PNG")
    o = p.parse_args(argv)
    unknown = [name for name in o.plots if name not in PLOTS]
    if unknown or not (o.plots or o.check_size):
        print(f"datasheet_plots: error: give plots from {', '.join(PLOTS)}"
              + (f" (not {', '.join(unknown)})" if unknown else ""), file=sys.stderr)
        return 2
    status = 0
    for name in o.plots:
        try:
            PLOTS[name](Path(o.curves), Path(o.out))
            print(f"datasheet_plots: {Path(o.out) / name}.png "
                  f"{check_size(Path(o.out) / f'{name}.png') / 1000:.0f} kB")
        except CurveError as e:
            print(f"datasheet_plots: error: {e}", file=sys.stderr)
            return 2
        except PlotError as e:
            print(f"datasheet_plots: error: {e}", file=sys.stderr)
            status = 1
    for png in o.check_size:
        try:
            print(f"datasheet_plots: {png} {check_size(png) / 1000:.0f} kB")
        except OSError as e:
            print(f"datasheet_plots: error: can't read {png}: {e.strerror}", file=sys.stderr)
            return 2
        except PlotError as e:
            print(f"datasheet_plots: error: {e}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
