import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer.py")
sequencer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer)


def case(name):
    return (CASES / name).read_text()


# TESTBENCH LOG
def test_clean_log_gives_zero_failures():
    result = sequencer.parse_bench_log(case("sequencer_bench_clean.log"))
    assert result == {"cycles": 20110, "checks": 198260, "failures": 0}


def test_failing_log_gives_its_count():
    result = sequencer.parse_bench_log(case("sequencer_bench_failures.log"))
    assert result["failures"] == 83


def test_truncated_log_fails():
    with pytest.raises(sequencer.BenchError, match="summary"):
        sequencer.parse_bench_log(case("sequencer_bench_truncated.log"))


def test_garbled_summary_fails():
    with pytest.raises(sequencer.BenchError, match="summary"):
        sequencer.parse_bench_log(case("sequencer_bench_garbled.log"))


def test_fail_lines_under_a_zero_summary_fail():
    text = "FAIL 3.100 ns [x] never both on: y\nsummary cycles=10 checks=40 failures=0\n"
    with pytest.raises(sequencer.BenchError, match="disagree"):
        sequencer.parse_bench_log(text)


def test_watchdog_fails():
    text = case("sequencer_bench_clean.log") + "FAIL watchdog: bench did not finish\n"
    with pytest.raises(sequencer.BenchError, match="watchdog"):
        sequencer.parse_bench_log(text)


# RESET TEST LOG
def test_clean_reset_log_gives_zero_unknowns():
    assert sequencer.parse_reset_log(case("sequencer_reset_clean.log"))["unknowns"] == 0


def test_reset_log_with_unknowns_gives_its_count():
    assert sequencer.parse_reset_log(case("sequencer_reset_unknowns.log"))["unknowns"] == 8


def test_truncated_reset_log_fails():
    with pytest.raises(sequencer.BenchError, match="summary"):
        sequencer.parse_reset_log(case("sequencer_reset_truncated.log"))


def test_bench_log_is_not_a_reset_log():
    with pytest.raises(sequencer.BenchError, match="summary"):
        sequencer.parse_reset_log(case("sequencer_bench_clean.log"))


# MISSING TOOL
def test_missing_simulator_exits_nonzero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert sequencer.main() != 0
    captured = capsys.readouterr()
    assert "iverilog not found" in captured.err
    assert "failures =" not in captured.out


def test_missing_kit_models_exit_nonzero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sequencer, "KIT_VERILOG", tmp_path / "sg13g2_stdcell.v")
    assert sequencer.main() != 0
    captured = capsys.readouterr()
    assert "missing" in captured.err and "sg13g2_stdcell.v" in captured.err
    assert "failures =" not in captured.out
