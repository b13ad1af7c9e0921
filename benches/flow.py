#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow.py  OpenROAD flow on trim_control, slack and violations
# ----------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import bench  # noqa: E402
from measure.wrdata import MeasurementError  # noqa: E402

SCRIPT    = ROOT / "flow" / "run.sh"
REPORTS   = Path("reports") / "ihp-sg13g2" / "trim_control" / "base"
CORNERS   = ("slow", "fast")
TIMEOUT_S = 1800

# a worst slack this large means that no path was timed
UNTIMED_NS = 1e6

# Limit violations of the final report, after extraction. The KLayout
# deck of `make drc` is not run: on this block its only findings are the
# global density and fill coverage rules, which apply to the whole chip.
ELECTRICAL = {
    "finish max_slew_violation_count":   "max slew violation count",
    "finish max_fanout_violation_count": "max fanout violation count",
    "finish max_cap_violation_count":    "max cap violation count",
}


# ----------------------------------------------------------------------
# Report sections
# ----------------------------------------------------------------------

def sections(path):
    """Sections of an ORFS report as (title, lines), in order.

    A section opens with a rule of '=', its title and a rule of '-'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    found = []
    number = 0
    while number < len(lines):
        line = lines[number]
        if line.startswith("=====") and set(line) == {"="}:
            if number + 2 >= len(lines) or not lines[number + 1].strip() \
                    or set(lines[number + 2]) != {"-"}:
                raise MeasurementError(f"{path}:{number + 1}: garbled section heading")
            found.append((lines[number + 1].strip(), []))
            number += 3
            continue
        if found:
            found[-1][1].append(line)
        number += 1
    return found


def section(found, path, title):
    bodies = [lines for name, lines in found if name == title]
    if len(bodies) != 1:
        raise MeasurementError(f"{path}: {len(bodies)} sections '{title}', expected one")
    return bodies[0]


def reported(lines, path, title, prefix, kind=float):
    """The value of the one line `prefix VALUE` of a section."""
    matches = [line.strip() for line in lines if line.strip().startswith(prefix)]
    if len(matches) != 1:
        raise MeasurementError(f"{path}: {len(matches)} lines '{prefix}' in '{title}', expected one")
    fields = matches[0][len(prefix):].split()
    try:
        if len(fields) != 1:
            raise ValueError
        return kind(fields[0])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line {matches[0]!r}") from error


def count(lines, path, title, prefix):
    value = reported(lines, path, title, prefix, int)
    if value < 0:
        raise MeasurementError(f"{path}: negative count in '{title}'")
    return value


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def worst_slacks(path):
    """Worst setup and hold slack in ns over both corners, from the final checks."""
    found = sections(path)
    setup, hold = [], []
    for corner in CORNERS:
        title = f"finish worst slack {corner}"
        lines = section(found, path, title)
        setup.append(reported(lines, path, title, "worst slack max"))
        hold.append(reported(lines, path, title, "worst slack min"))
    for slack in setup + hold:
        if not abs(slack) < UNTIMED_NS:
            raise MeasurementError(f"{path}: worst slack {slack:g} ns, no path was timed")
    return min(setup), min(hold)


def routing_violations(path):
    """Violations in the detailed router's DRC report; an empty report has none."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    violations = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:") and line.split(":", 1)[1].strip():
            violations += 1
        elif not (violations and line[0].isspace() and line.strip()[0].isalpha()):
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}")
    return violations


def electrical_violations(path):
    """Max slew, fanout and capacitance violations of the final report."""
    found = sections(path)
    return sum(count(section(found, path, title), path, title, prefix)
               for title, prefix in ELECTRICAL.items())


def antenna_violations(path):
    title = "finish check_antennas"
    return count(section(sections(path), path, title), path, title, "antenna violation count")


def figures(folder):
    """setup_slack_ns, hold_slack_ns and violations of a finished flow in folder.

    Violations add up the detailed router's DRC report (5_route_drc.rpt),
    the antenna check on the final design (6_final_checks.rpt) and the
    slew, fanout and capacitance limits of the final report on the
    extracted parasitics (6_finish.rpt).
    """
    reports = Path(folder) / REPORTS
    setup, hold = worst_slacks(reports / "6_final_checks.rpt")
    violations = (routing_violations(reports / "5_route_drc.rpt")
                  + antenna_violations(reports / "6_final_checks.rpt")
                  + electrical_violations(reports / "6_finish.rpt"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


# ----------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------

def run_flow(folder, script=SCRIPT, timeout=TIMEOUT_S):
    try:
        result = subprocess.run(["bash", str(script), str(folder)], cwd=ROOT, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"flow still running after {timeout} s") from error
    if result.returncode != 0:
        raise MeasurementError(f"flow failed with exit code {result.returncode}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    run_flow(folder)
    for name, value in figures(folder).items():
        bench.print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "flow"))
