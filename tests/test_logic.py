# ----------------------------------------------------------------------
# test_logic.py  output parsing and runs of the logic bench
# ----------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from measure import bench
from measure.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic.py"

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)

PASSED = (CASES / "logic_passed.txt").read_text()
THREE_FAILURES = (CASES / "logic_three_failures.txt").read_text()


def test_known_outputs():
    assert logic.parse(PASSED) == (0, 5223, 32)
    assert logic.parse(THREE_FAILURES) == (3, 5223, 32)


def test_missing_summary_fails():
    without_summary = "\n".join(THREE_FAILURES.splitlines()[:-1])
    with pytest.raises(MeasurementError, match="no summary"):
        logic.parse(without_summary)
    with pytest.raises(MeasurementError, match="no summary"):
        logic.parse("")


@pytest.mark.parametrize("line", [
    "FAIL 0.100 ns case reset_without_clock check expect expected 0000000100000000 got 00000000100",
    "summary failures = 0 checks = many cases = 32",
    "WARNING: tb/trim_control_tb.sv:40: port sel is not connected",
])
def test_garbled_line_fails(line):
    with pytest.raises(MeasurementError, match="unparsed"):
        logic.parse(line + "\n" + PASSED)


def test_nothing_checked_fails():
    with pytest.raises(MeasurementError, match="0 checks"):
        logic.parse("summary failures = 0 checks = 0 cases = 0\n")
    with pytest.raises(MeasurementError, match="0 cases"):
        logic.parse("summary failures = 0 checks = 12 cases = 0\n")


def test_count_must_match_the_failures_printed():
    with pytest.raises(MeasurementError, match="3 failures printed, 6 counted"):
        logic.parse(THREE_FAILURES.replace("failures = 3", "failures = 6"))
    with pytest.raises(MeasurementError, match="after the summary"):
        logic.parse(PASSED + PASSED)


def test_run_folder(tmp_path):
    assert logic.run_folder(["logic.py"], {"SIGNOFF_DIR": str(tmp_path)}) == tmp_path
    assert logic.run_folder(["logic.py", "scratch"], {}) == Path("scratch")
    assert logic.run_folder(["logic.py"], {}) == logic.DEFAULT_FOLDER


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench.main(logic.main, "logic") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog is not installed" in captured.err


def test_clean_design_passes(tmp_path):
    failures, checks, cases = logic.parse(logic.simulate(tmp_path))
    assert failures == 0
    assert checks > 1000 and cases > 20
