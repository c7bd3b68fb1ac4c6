# ============================================================================
# test_model.py  measurements of the model bench, known answers
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench as mb  # noqa: E402
import responsivity  # noqa: E402
from lerset_meas import MeasError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
F0 = 2.2e9
OP_NAMES = ["vl", "vref", "out1", "out2", "out3", "b1", "b2", "b3"]


def write_wrdata(path, scale_name, scale, cols):
    """Columns as ngspice's wrdata writes them, complex as two columns."""
    names, data = [scale_name], [scale]
    for name, v in cols.items():
        names += [name, name]
        data += [np.real(v), np.imag(v)]
    lines = [" ".join(names)] + [" ".join(f"{x:.10e}" for x in row) for row in np.array(data).T]
    path.write_text("\n".join(lines) + "\n")
    return read_wrdata(str(path))


def rc_impedance(freq, r, c):
    return r / (1 + 2j * math.pi * freq * r * c)


def band_pass(freq, g, q, f0=F0):
    s, w0 = 2j * math.pi * freq, 2 * math.pi * f0
    return g * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


# ---- printed values

def test_printed_values_read():
    op = mb.read_printed(CASES / "op_nominal.txt", OP_NAMES)
    assert op["vl"] == pytest.approx(1.0917524588)
    assert op["out1"] == pytest.approx(1.0174889166)


@pytest.mark.parametrize("case", ["op_garbled.txt", "op_short.txt", "op_twice.txt", "op_nan.txt"])
def test_printed_values_bad_file_fails(case):
    with pytest.raises(MeasError):
        mb.read_printed(CASES / case, OP_NAMES)


def test_printed_values_missing_file_fails(tmp_path):
    with pytest.raises(MeasError):
        mb.read_printed(tmp_path / "none.txt", OP_NAMES)


# ---- output resistance and capacitance

def test_rc_from_output_impedance():
    freq = np.logspace(6, 10, 161)
    z = rc_impedance(freq, 1063.0, 0.58e-12)
    r = mb.load_resistance(freq, z)
    assert r == pytest.approx(1063.0, rel=1e-3)
    assert mb.collector_capacitance(freq, z, r) == pytest.approx(0.58e-12, rel=0.01)


def test_rc_sweep_starting_high_fails():
    freq = np.logspace(8, 10, 81)
    with pytest.raises(MeasError):
        mb.load_resistance(freq, rc_impedance(freq, 1e3, 0.5e-12))


def test_rc_corner_outside_sweep_fails():
    freq = np.logspace(6, 7, 41)
    z = rc_impedance(freq, 1e3, 0.5e-12)
    with pytest.raises(MeasError):
        mb.collector_capacitance(freq, z, mb.load_resistance(freq, z))


def test_negative_resistance_fails():
    freq = np.logspace(6, 10, 161)
    with pytest.raises(MeasError):
        mb.load_resistance(freq, -rc_impedance(freq, 1e3, 0.5e-12))


# ---- base network

def test_step_up_and_bandwidth_of_a_band_pass():
    freq = np.arange(0.3e9, 6.0e9 + 1, 10e6)
    h = band_pass(freq, 3.1, 1.6)
    assert mb.step_up(freq, h, F0) == pytest.approx(3.1, rel=1e-3)
    assert mb.envelope_bandwidth(freq, h, F0) == pytest.approx(F0 / 1.6, rel=0.01)


def test_bandwidth_follows_q():
    freq = np.arange(0.3e9, 6.0e9 + 1, 10e6)
    narrow = mb.envelope_bandwidth(freq, band_pass(freq, 3.0, 4.0), F0)
    broad = mb.envelope_bandwidth(freq, band_pass(freq, 3.0, 1.0), F0)
    assert narrow == pytest.approx(F0 / 4.0, rel=0.01)
    assert broad == pytest.approx(F0 / 1.0, rel=0.01)


def test_f0_outside_sweep_fails():
    freq = np.arange(0.3e9, 2.0e9, 10e6)
    with pytest.raises(MeasError):
        mb.step_up(freq, band_pass(freq, 3.0, 1.5), F0)


def test_negative_group_delay_fails():
    freq = np.arange(0.3e9, 6.0e9 + 1, 10e6)
    with pytest.raises(MeasError):
        mb.envelope_bandwidth(freq, np.conj(band_pass(freq, 3.0, 1.5)), F0)


# ---- the bases' input current

def test_input_current_known():
    y0 = 1 / complex(770.0, -100.0)
    dy = 2.6e-4 * complex(0.07, 2 * math.pi * F0 * 1.3e-12)
    kin, tin = mb.input_current(1 / y0, 1 / (y0 + dy), 2.7e-3, 2.7e-3 + 2.6e-4)
    assert kin == pytest.approx(0.07, rel=1e-6)
    assert tin == pytest.approx(1.3e-12, rel=1e-6)


def test_input_current_swapped_biases_fail():
    y0 = 1 / complex(770.0, -100.0)
    dy = 2.6e-4 * complex(0.07, 2 * math.pi * F0 * 1.3e-12)
    with pytest.raises(MeasError):
        mb.input_current(1 / (y0 + dy), 1 / y0, 2.7e-3, 2.7e-3 + 2.6e-4)
    with pytest.raises(MeasError):
        mb.input_current(1 / y0, 1 / (y0 + dy), 2.7e-3 + 2.6e-4, 2.7e-3)


# ---- ideality

def test_ideality_known():
    vt = mb.thermal_voltage(27.0)
    assert vt == pytest.approx(0.025865, rel=1e-4)
    dv = 1.03 * vt * math.log(1.1)
    assert mb.ideality(0.70, 0.70 + dv, 70e-6, 77e-6, vt) == pytest.approx(1.03, rel=1e-6)


def test_ideality_falling_current_fails():
    vt = mb.thermal_voltage(27.0)
    with pytest.raises(MeasError):
        mb.ideality(0.70, 0.7025, 77e-6, 70e-6, vt)


# ---- every parameter from files

def test_path_parameters_from_files(tmp_path):
    op_low = mb.read_printed(CASES / "op_nominal.txt", OP_NAMES)
    op_high = mb.read_printed(CASES / "op_high.txt", OP_NAMES)
    freq = np.logspace(6, 10, 161)
    out_ac = write_wrdata(tmp_path / "out.dat", "frequency", freq,
                          {"z1": rc_impedance(freq, 1000.0, 0.5e-12),
                           "z2": rc_impedance(freq, 1100.0, 0.6e-12),
                           "z3": rc_impedance(freq, 900.0, 0.4e-12)})
    fb = np.arange(0.3e9, 6.0e9 + 1, 10e6)
    base_ac = write_wrdata(tmp_path / "base.dat", "frequency", fb,
                           {"b1": band_pass(fb, 3.0, 1.5), "b2": band_pass(fb, 3.2, 1.5),
                            "b3": band_pass(fb, 2.8, 2.0)})
    fz = np.array([2.19e9, 2.2e9, 2.21e9])
    y0 = 1 / complex(770.0, -100.0)
    gm_low = (1.0917524588 - 1.0174889166) / 1000.0 / (1.03 * mb.thermal_voltage(27.0))
    gm_high = (1.0809390196 - 0.99925542566) / 1000.0 / (1.03 * mb.thermal_voltage(27.0))
    dy = (gm_high - gm_low) * complex(0.07, 2 * math.pi * F0 * 1.3e-12)
    z_low = write_wrdata(tmp_path / "zl.dat", "frequency", fz,
                         {f"z{k}": np.full(3, 1 / y0) for k in (1, 2, 3)})
    z_high = write_wrdata(tmp_path / "zh.dat", "frequency", fz,
                          {f"z{k}": np.full(3, 1 / (y0 + dy)) for k in (1, 2, 3)})
    p = mb.path_parameters(op_low, op_high, out_ac, base_ac, z_low, z_high, 27.0)
    assert p[1]["zb"] == pytest.approx(abs(complex(770.0, -100.0)), rel=1e-6)
    assert p[1]["kin"] == pytest.approx(0.07, rel=0.01)
    assert p[1]["tin"] == pytest.approx(1.3e-12, rel=0.01)
    assert p[1]["ic"] == pytest.approx((1.0917524588 - 1.0174889166) / 1000.0, rel=1e-3)
    assert p[2]["rc"] == pytest.approx(1100.0, rel=1e-3)
    assert p[2]["cc"] == pytest.approx(0.6e-12, rel=0.01)
    assert p[3]["cc"] == pytest.approx(0.4e-12, rel=0.01)
    assert p[2]["g"] == pytest.approx(3.2, rel=1e-3)
    assert p[3]["bw"] == pytest.approx(F0 / 2.0, rel=0.01)
    assert 1.0 < p[1]["nf"] < 1.06
    cards = mb.model_cards(p).splitlines()
    assert [line.split()[1] for line in cards] == ["path1", "path2", "path3"]
    card = dict(item.split("=") for item in cards[1].split()[3:])
    assert float(card["cc"]) == pytest.approx(0.6e-12, rel=0.01)


# ---- peak dV

def strike_wave(height, rest=5e-3, ripple=10e-3):
    t = np.arange(0, 60e-9, 5e-12)
    bump = height * np.exp(-((t - 33e-9) / 1e-9) ** 2 / 2)
    return t, rest + bump + ripple * np.sin(2 * math.pi * F0 * t)


def test_peak_known_and_ripple_removed():
    t, dv = strike_wave(40e-3)
    assert mb.peak_dv(t, dv, 5e-3) == pytest.approx(40e-3, rel=0.02)


def test_peak_of_a_dip_is_not_its_depth():
    t, dv = strike_wave(-40e-3)
    assert abs(mb.peak_dv(t, dv, 5e-3)) < 1e-3


def test_strike_rise_known_answer():
    t, dv = strike_wave(40e-3, ripple=0.0)
    dv = dv + 8e-3 * (t > 10e-9)
    peak = mb.peak_dv(t, dv, 5e-3)
    assert peak == pytest.approx(48e-3, rel=0.02)
    assert mb.strike_rise(t, dv, 5e-3, peak) == pytest.approx(40e-3, rel=0.03)


def test_strike_that_did_not_act_fails():
    t, dv = strike_wave(0.0)
    dv = dv + 8e-3 * (t > 10e-9)
    with pytest.raises(MeasError, match="did not act"):
        mb.strike_rise(t, dv, 5e-3, mb.peak_dv(t, dv, 5e-3))


def test_peak_window_outside_run_fails():
    t, dv = strike_wave(40e-3)
    with pytest.raises(MeasError):
        mb.peak_dv(t, dv, 5e-3, t0=50e-9, width=20e-9)


# ---- errors and the worst path

def test_error_both_signs():
    assert mb.error_pct(60e-3, 50e-3) == pytest.approx(20.0)
    assert mb.error_pct(40e-3, 50e-3) == pytest.approx(20.0)
    assert mb.error_pct(100e-3, 50e-3) == pytest.approx(100.0)


def test_error_without_a_transistor_peak_fails():
    with pytest.raises(MeasError):
        mb.error_pct(10e-3, 0.0)
    with pytest.raises(MeasError):
        mb.error_pct(10e-3, -5e-3)


@pytest.mark.parametrize("errors", [[3.0, 12.0, 7.0], [12.0, 3.0, 7.0], [7.0, 3.0, 12.0]])
def test_worst_error_in_any_order(errors):
    assert mb.worst_error(errors) == 12.0


def test_worst_error_of_nothing_fails():
    with pytest.raises(MeasError):
        mb.worst_error([])


def write_bench_log(folder, peaks):
    folder.mkdir(parents=True)
    lines = ["g1 = 3.1"] + [f"peak_tr{k}_mv = {v}" for k, v in enumerate(peaks, start=1)]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_checked_peak_is_the_highest_transistor_peak(tmp_path, order):
    write_bench_log(tmp_path / "tt", [51.2, 50.8, 50.7])
    write_bench_log(tmp_path / "slow_cold", [76.9, 77.5, 77.1])
    assert responsivity.checked_peak(tmp_path, list(order)) == (77.5, "slow_cold")


def test_checked_peak_refuses_a_missing_or_short_log(tmp_path):
    write_bench_log(tmp_path / "tt", [51.2, 50.8])
    with pytest.raises(MeasError, match="2 transistor peaks"):
        responsivity.checked_peak(tmp_path, ["tt"])
    with pytest.raises(MeasError, match="no model bench log"):
        responsivity.checked_peak(tmp_path, ["fast_hot"])
