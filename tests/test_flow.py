# ----------------------------------------------------------------------
# test_flow.py  report parsing of the flow bench
# ----------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

from measure.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def finished(folder, **cases):
    """A flow folder holding the three reports, each from a case file."""
    reports = folder / flow.REPORTS
    reports.mkdir(parents=True)
    names = {"checks": "6_final_checks.rpt", "finish": "6_finish.rpt", "drc": "5_route_drc.rpt"}
    chosen = {"checks": "flow_final_checks.txt", "finish": "flow_finish.txt", "drc": "flow_route_drc.txt"}
    chosen.update(cases)
    for key, case in chosen.items():
        if case is not None:
            shutil.copy(CASES / case, reports / names[key])
    return folder


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_worst_slack_of_either_corner():
    # setup is worst at the fast corner, listed second; hold at the slow one, listed first
    setup, hold = flow.worst_slacks(CASES / "flow_final_checks.txt")
    assert setup == pytest.approx(-0.125)
    assert hold == pytest.approx(-0.031)


def test_violation_counts():
    assert flow.routing_violations(CASES / "flow_route_drc.txt") == 3
    assert flow.electrical_violations(CASES / "flow_finish.txt") == 3
    assert flow.antenna_violations(CASES / "flow_final_checks.txt") == 1


def test_figures_of_a_folder(tmp_path):
    figures = flow.figures(finished(tmp_path))
    assert figures == {"setup_slack_ns": pytest.approx(-0.125),
                       "hold_slack_ns": pytest.approx(-0.031),
                       "violations": 7}


def test_empty_drc_report_is_clean(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert flow.routing_violations(tmp_path / "5_route_drc.rpt") == 0


# ----------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------

def test_missing_corner_fails():
    with pytest.raises(MeasurementError, match="worst slack fast"):
        flow.worst_slacks(CASES / "flow_final_checks_no_fast.txt")


def test_missing_limit_section_fails():
    with pytest.raises(MeasurementError, match="max_cap_violation_count"):
        flow.electrical_violations(CASES / "flow_finish_no_cap.txt")


def test_garbled_slack_fails():
    with pytest.raises(MeasurementError, match="unparsed"):
        flow.worst_slacks(CASES / "flow_final_checks_garbled.txt")


def test_garbled_drc_report_fails():
    with pytest.raises(MeasurementError, match="unparsed"):
        flow.routing_violations(CASES / "flow_route_drc_garbled.txt")


def test_untimed_corner_fails(tmp_path):
    text = (CASES / "flow_final_checks.txt").read_text()
    (tmp_path / "checks.rpt").write_text(text.replace("worst slack min 0.2000", "worst slack min 1e+30"))
    with pytest.raises(MeasurementError, match="no path was timed"):
        flow.worst_slacks(tmp_path / "checks.rpt")


@pytest.mark.parametrize("missing", ["checks", "finish", "drc"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(MeasurementError, match="no such file"):
        flow.figures(finished(tmp_path, **{missing: None}))


def test_failed_flow_fails(tmp_path):
    script = tmp_path / "run.sh"
    script.write_text("exit 2\n")
    with pytest.raises(MeasurementError, match="exit code 2"):
        flow.run_flow(tmp_path, script)


def test_stalled_flow_fails(tmp_path):
    script = tmp_path / "run.sh"
    script.write_text("exec sleep 5\n")
    with pytest.raises(MeasurementError, match="still running"):
        flow.run_flow(tmp_path, script, timeout=0.5)
