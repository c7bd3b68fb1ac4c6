# ============================================================================
# test_logic_bench.py  the Icarus bench runner and its summary reader
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import logic_bench as lb  # noqa: E402

BENCH = "FAIL 175.000 ns: EVENT is 0, expected 1\nlogic_bench: checks = 114 failures = 1\n"
RESET = "UNKNOWN 5.250 ns: EVENT is x\nlogic_reset: samples = 1251 unknowns = 1\n"


def test_bench_summary_known_answer():
    assert lb.parse_bench(BENCH) == (114, 1)
    assert lb.parse_bench("logic_bench: checks = 9 failures = 0\n") == (9, 0)


def test_reset_summary_known_answer():
    assert lb.parse_reset(RESET) == (1251, 1)


@pytest.mark.parametrize("text", [
    "",
    "logic_bench: checks = 114\n",
    "logic_bench: checks = 0 failures = 0\n",
    BENCH + BENCH,
    "logic_bench: checks = 114 failures = 0\nFAIL 1.000 ns: FLAG is x, expected 0\n",
])
def test_bench_without_a_sound_summary_fails(text):
    with pytest.raises(lb.BenchError):
        lb.parse_bench(text)


@pytest.mark.parametrize("text", ["", "logic_reset: samples = 0 unknowns = 0\n",
                                  "logic_reset: samples = 10 unknowns = 3\n"])
def test_reset_without_a_sound_summary_fails(text):
    with pytest.raises(lb.BenchError):
        lb.parse_reset(text)


def test_a_bench_that_does_not_compile_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(lb, "RTL", ["rtl/nonexistent.sv"])
    assert lb.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_the_rtl_passes_its_own_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lb.main() == 0
    out = capsys.readouterr().out
    assert "failures = 0" in out and "reset_unknowns = 0" in out
