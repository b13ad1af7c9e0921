#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic.py  Icarus testbench of trim_control, failures as figure
# ----------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench  # noqa: E402
from measure.wrdata import MeasurementError  # noqa: E402

ROOT = bench.ROOT
DESIGN = ROOT / "rtl" / "trim_control.sv"
BENCH_FOLDER = ROOT / "tb"
CASES = ROOT / "tests" / "cases" / "trim_control_cases.txt"
TOP = "trim_control_tb"
DEFAULT_FOLDER = ROOT / "build" / "logic"

# The case list ends the simulation by itself in well under a second;
# the time-out only stops a run that hangs, and fails it.
TIMEOUT_S = 300

SUMMARY = re.compile(r"summary failures = (\d+) checks = (\d+) cases = (\d+)")
FAILURE = re.compile(r"FAIL \d+\.\d{3} ns case \S+ check \S+ expected \S+ got [01xz]{16}")


def parse(text):
    """Failures, checks and cases from the testbench's output.

    Every line must be a failure or the one summary line, which comes
    last. The failures printed must match the count in the summary, and a
    run that checked nothing fails.
    """
    summary = None
    printed = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if summary is not None:
            raise MeasurementError(f"line {number}: {line!r} after the summary")
        match = SUMMARY.fullmatch(line.strip())
        if match:
            summary = [int(group) for group in match.groups()]
        elif FAILURE.fullmatch(line.strip()):
            printed += 1
        else:
            raise MeasurementError(f"line {number}: unparsed {line!r}")
    if summary is None:
        raise MeasurementError("no summary line")

    failures, checks, cases = summary
    if checks == 0 or cases == 0:
        raise MeasurementError(f"the testbench ran {checks} checks in {cases} cases")
    if printed != failures:
        raise MeasurementError(f"{printed} failures printed, {failures} counted")
    return failures, checks, cases


def run_folder(argv=sys.argv, environ=os.environ):
    if environ.get("SIGNOFF_DIR"):
        return Path(environ["SIGNOFF_DIR"])
    if len(argv) > 2:
        raise MeasurementError("usage: logic.py [FOLDER]")
    return Path(argv[1]) if len(argv) == 2 else DEFAULT_FOLDER


def tool(name, arguments, folder, log):
    """Run an Icarus tool in folder with its output in log; a failure raises."""
    if shutil.which(name) is None:
        raise MeasurementError(f"{name} is not installed")
    try:
        result = subprocess.run([name] + arguments, cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{name} timed out after {TIMEOUT_S} s") from error
    except OSError as error:
        raise MeasurementError(f"{name}: {error}") from error
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise MeasurementError(f"{name} exited with {result.returncode}:\n{tail}")
    return output


def simulate(folder):
    """Compile and run the testbench in folder; return its output."""
    sources = sorted(BENCH_FOLDER.glob("*.sv"))
    for path in [DESIGN, CASES] + sources:
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / f"{TOP}.vvp"
    executable.unlink(missing_ok=True)
    tool("iverilog", ["-g2012", "-s", TOP, "-o", str(executable), str(DESIGN)]
         + [str(path) for path in sources], folder, "compile.log")
    return tool("vvp", ["-N", str(executable), f"+cases={CASES}"], folder, "logic.log")


def main():
    folder = run_folder().resolve()
    failures, checks, cases = parse(simulate(folder))
    print(f"logic bench: {checks} checks in {cases} cases", file=sys.stderr)
    bench.print_figure("failures", failures)
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "logic"))
