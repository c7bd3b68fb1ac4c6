#!/usr/bin/env python3
# ============================================================================
# model_bench.py  path model against the transistors, one corner
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lerset_meas import MeasError, period_mean, read_wrdata  # noqa: E402

PATHS = (1, 2, 3)
F0 = 2.2e9
T_STRIKE = 30e-9
WINDOW = 20e-9
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("model_params.sp", "model_tr.sp", "model_va.sp")
OSDI = ROOT / "build" / "model" / "det_path.osdi"

_PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
_SIM_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                        r"interrupted due to error|unable to open", re.I | re.M)


# ---------------------------------------------------------------- reading

def read_printed(path, names):
    """The `name = value` lines that ngspice's print wrote; every name once, nothing else."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror}") from None
    values = {}
    for n, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        m = _PRINTED.fullmatch(line)
        if not m:
            raise MeasError(f"{path}:{n}: not a 'name = value' line: {line.strip()!r}")
        name, text = m.group(1).lower(), m.group(2)
        try:
            value = float(text)
        except ValueError:
            raise MeasError(f"{path}:{n}: {name} holds {text!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasError(f"{path}:{n}: {name} is {text}")
        if name in values:
            raise MeasError(f"{path}:{n}: {name} printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasError(f"{path}: no value for {', '.join(missing)}")
    return values


# ---------------------------------------------------------------- parameters

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def load_resistance(freq, z):
    """R_C: the real part of the output impedance at the sweep's first point, which must lie
    below 10 MHz (two decades under the output corner)."""
    if freq[0] > 10e6:
        raise MeasError(f"output sweep starts at {freq[0]:g} Hz, above 10 MHz")
    r = float(np.real(z[0]))
    if not r > 0:
        raise MeasError(f"output resistance {r:g} ohm at {freq[0]:g} Hz is not positive")
    return r


def corner_frequency(freq, z, r):
    """First frequency where |Z| falls to r/sqrt(2), interpolated in log f."""
    level = r / math.sqrt(2)
    mag = np.abs(z)
    below = np.nonzero(mag < level)[0]
    if not below.size or below[0] == 0:
        raise MeasError(f"|Z| never crosses {level:g} ohm inside the sweep")
    i = below[0]
    return float(np.exp(np.interp(level, [mag[i], mag[i - 1]],
                                  [np.log(freq[i]), np.log(freq[i - 1])])))


def collector_capacitance(freq, z, r):
    """C_C from the output's -3 dB corner: C = 1/(2*pi*R*f_c)."""
    return 1.0 / (2 * math.pi * r * corner_frequency(freq, z, r))


def at_frequency(freq, f0, ends=False):
    """Index of the sweep point at f0 (within 1 % of it); inside the sweep unless ends."""
    i = int(np.argmin(np.abs(freq - f0)))
    if abs(freq[i] - f0) > 0.01 * f0:
        raise MeasError(f"no sweep point within 1 % of {f0:g} Hz (nearest {freq[i]:g} Hz)")
    if not ends and not 0 < i < len(freq) - 1:
        raise MeasError(f"{f0:g} Hz is at the end of the sweep, no group delay there")
    return i


def step_up(freq, h, f0):
    """g = |V_b / V_port| at f0, the port driven as a matched port (1 V into 50 ohm)."""
    return float(np.abs(h[at_frequency(freq, f0)]))


def envelope_bandwidth(freq, h, f0):
    """Bandwidth of the band-pass whose group delay at f0 is the network's:
    tau_g = -dphi/domega, Q = pi*f0*tau_g, bw = f0/Q = 1/(pi*tau_g)."""
    i = at_frequency(freq, f0)
    phase = np.unwrap(np.angle(h[i - 1:i + 2]))
    tau = -(phase[2] - phase[0]) / (2 * math.pi * (freq[i + 1] - freq[i - 1]))
    if not tau > 0:
        raise MeasError(f"group delay {tau:g} s at {f0:g} Hz is not positive")
    return 1.0 / (math.pi * tau)


def ideality(vb_low, vb_high, ic_low, ic_high, vt):
    """n_F from two operating points: dV_BE = n_F*V_T*ln(I_C2/I_C1)."""
    if not (ic_low > 0 and ic_high > ic_low):
        raise MeasError(f"collector currents {ic_low:g} A and {ic_high:g} A do not rise")
    nf = (vb_high - vb_low) / (vt * math.log(ic_high / ic_low))
    if not 0.5 < nf < 3:
        raise MeasError(f"n_F {nf:g} out of 0.5 to 3")
    return nf


def input_current(z_low, z_high, gm_low, gm_high, f0=F0):
    """The bases' input current per collector current, from the base impedance at f0 at two
    biases: 1/Z_high - 1/Z_low = (gm_high - gm_low)*(kin + j*w0*tin)."""
    dgm = gm_high - gm_low
    if not dgm > 0:
        raise MeasError(f"transconductance does not rise with the bias ({gm_low:g} to {gm_high:g} S)")
    if z_low == 0 or z_high == 0:
        raise MeasError("base impedance is zero")
    ratio = (1 / z_high - 1 / z_low) / dgm
    kin, tin = ratio.real, ratio.imag / (2 * math.pi * f0)
    if not (kin > 0 and tin > 0):
        raise MeasError(f"input current per collector current {ratio:g} is not in the first quadrant")
    return kin, tin


def path_parameters(op_low, op_high, out_ac, base_ac, base_z_low, base_z_high, temp_c, f0=F0):
    """I_C, R_C, C_C, g, n_F, the band-pass bandwidth and the bases' loading of each path."""
    vt = thermal_voltage(temp_c)
    params = {}
    for k in PATHS:
        z = out_ac[f"z{k}"]
        r = load_resistance(out_ac.t, z)
        ic_low = (op_low["vl"] - op_low[f"out{k}"]) / r
        ic_high = (op_high["vl"] - op_high[f"out{k}"]) / r
        nf = ideality(op_low[f"b{k}"], op_high[f"b{k}"], ic_low, ic_high, vt)
        h = base_ac[f"b{k}"]
        zb_low = complex(base_z_low[f"z{k}"][at_frequency(base_z_low.t, f0, ends=True)])
        zb_high = complex(base_z_high[f"z{k}"][at_frequency(base_z_high.t, f0, ends=True)])
        kin, tin = input_current(zb_low, zb_high, ic_low / (nf * vt), ic_high / (nf * vt), f0)
        params[k] = {"ic": ic_low, "rc": r, "cc": collector_capacitance(out_ac.t, z, r),
                     "g": step_up(base_ac.t, h, f0), "nf": nf,
                     "bw": envelope_bandwidth(base_ac.t, h, f0),
                     "zb": abs(zb_low), "kin": kin, "tin": tin}
    return params


def model_cards(params):
    """One .model card a path for det_path.va."""
    return "".join(f".model path{k} det_path ic={p['ic']:.6g} rc={p['rc']:.6g} cc={p['cc']:.6g} "
                   f"g={p['g']:.6g} nf={p['nf']:.6g} f0={F0:.6g} bw={p['bw']:.6g} "
                   f"zb={p['zb']:.6g} kin={p['kin']:.6g} tin={p['tin']:.6g}\n"
                   for k, p in sorted(params.items()))


# ---------------------------------------------------------------- peaks

def peak_dv(t, dv, rest, t0=T_STRIKE, width=WINDOW, f0=F0):
    """Peak dV: the largest one-period mean of V_REF - V_OUT over [t0, t0 + width], less its
    value with no RF."""
    if t0 < t[0] or t0 + width > t[-1]:
        raise MeasError(f"window [{t0:g}, {t0 + width:g}] s outside the run [{t[0]:g}, {t[-1]:g}] s")
    return float(np.max(period_mean(t, dv, t0, t0 + width, f0)[1])) - rest


def strike_rise(t, dv, rest, peak, t0=T_STRIKE, before=10e-9, f0=F0):
    """Peak dV less the tone's own level just before the strike. A strike that did not act
    leaves the peak at the tone's level, where model and transistors could still agree, so a
    rise no larger than that level fails."""
    if t0 - before < t[0]:
        raise MeasError(f"no tone before the strike: the run starts at {t[0]:g} s")
    level = float(np.mean(period_mean(t, dv, t0 - before, t0, f0)[1])) - rest
    rise = peak - level
    if not rise > max(level, 0.0):
        raise MeasError(f"the strike raised dV by {rise * 1e3:.3g} mV over the tone's "
                        f"{level * 1e3:.3g} mV: it did not act")
    return rise


def error_pct(model, transistors):
    if not transistors > 0:
        raise MeasError(f"the transistors' peak {transistors:g} V is not positive")
    return 100.0 * abs(model - transistors) / transistors


def worst_error(errors):
    """The largest error over the paths."""
    if not errors:
        raise MeasError("no path errors")
    return max(errors)


# ---------------------------------------------------------------- running

def ngspice(deck, folder):
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    found = _SIM_ERROR.search(text)
    if done.returncode != 0 or found:
        why = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasError(f"ngspice failed on {deck}: {why}; see {log}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as e:
        print(f"model_bench: error: {e.args[0]} is not set (run under signoff)", file=sys.stderr)
        return 1
    try:
        if not OSDI.is_file():
            raise MeasError(f"{OSDI} is missing: run `make model`")
        shutil.copy(OSDI, folder / "det_path.osdi")
        for deck in DECKS:
            shutil.copy(ROOT / "benches" / deck, folder / deck)
        (folder / "model_env.inc").write_text(f'.include "{header}"\n.include "{netlist}"\n')

        # block simulations: parameters
        ngspice("model_params.sp", folder)
        names = ["vl", "vref"] + [f"out{k}" for k in PATHS] + [f"b{k}" for k in PATHS]
        params = path_parameters(read_printed(folder / "op_nominal.txt", names),
                                 read_printed(folder / "op_high.txt", names),
                                 read_wrdata(folder / "out_ac.dat"),
                                 read_wrdata(folder / "base_ac.dat"),
                                 read_wrdata(folder / "base_z_nominal.dat"),
                                 read_wrdata(folder / "base_z_high.dat"), temp_c)
        (folder / "model_par.inc").write_text(model_cards(params))

        # the strike on both
        ngspice("model_tr.sp", folder)
        ngspice("model_va.sp", folder)
        peaks = {}
        for name in ("tr", "va"):
            rest = read_printed(folder / f"{name}_rest.txt", [f"dv{k}" for k in PATHS])
            waves = read_wrdata(folder / f"{name}_strike.dat")
            waves.need_scale("time")
            peaks[name] = {k: peak_dv(waves.t, waves.real(f"dv{k}"), rest[f"dv{k}"]) for k in PATHS}
            # The transistors' strike must act, or the two could agree on the tone alone. A model
            # that barely responds is a disagreement, which the error figure shows.
            if name == "tr":
                for k in PATHS:
                    strike_rise(waves.t, waves.real(f"dv{k}"), rest[f"dv{k}"], peaks[name][k])
        errors = {k: error_pct(peaks["va"][k], peaks["tr"][k]) for k in PATHS}
        worst = worst_error(list(errors.values()))
    except MeasError as e:
        print(f"model_bench: error: {e}", file=sys.stderr)
        return 1

    for k in PATHS:
        p = params[k]
        print(f"ic{k}_ua = {p['ic'] / 1e-6:.6g}")
        print(f"rc{k}_ohm = {p['rc']:.6g}")
        print(f"cc{k}_ff = {p['cc'] / 1e-15:.6g}")
        print(f"g{k} = {p['g']:.6g}")
        print(f"nf{k} = {p['nf']:.6g}")
        print(f"bw{k}_ghz = {p['bw'] / 1e9:.6g}")
        print(f"zb{k}_ohm = {p['zb']:.6g}")
        print(f"kin{k} = {p['kin']:.6g}")
        print(f"tin{k}_ps = {p['tin'] / 1e-12:.6g}")
        print(f"peak_tr{k}_mv = {peaks['tr'][k] / 1e-3:.6g}")
        print(f"peak_model{k}_mv = {peaks['va'][k] / 1e-3:.6g}")
        print(f"error{k}_pct = {errors[k]:.6g}")
    print(f"peak_error_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
