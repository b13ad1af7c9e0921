# ----------------------------------------------------------------------
# ngspice.py  batch runs of ngspice with the kit's OSDI models
# ----------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

from measure.wrdata import MeasurementError, read_table

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
TIMEOUT_S = 1800


class OperatingPointError(MeasurementError):
    """ngspice found no DC solution and fell back to a transient one."""


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103", "r3_cmc"):
        path = OSDI / f"{name}.osdi"
        if not path.is_file():
            raise MeasurementError(f"no OSDI model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name, outputs):
    """Run deck as folder/name.sp and return {file: table} for each wrdata output.

    outputs maps each wrdata file name to its column count, scale included.
    Any ngspice error, a non-zero exit or a missing output raises.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=TIMEOUT_S)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")
              or "fatal" in line.lower() or "simulation(s) aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice run {name} failed:\n" + "\n".join(errors or log.splitlines()[-20:]))

    # A failed operating point silently becomes a transient one, which may
    # stop short of the settled state.
    if "transient op started" in log.lower():
        raise OperatingPointError(f"ngspice run {name}: no DC operating point, transient fallback")
    return {output: read_table(folder / output, columns) for output, columns in outputs.items()}


def printed(path, name):
    """Every value that a log prints as `name = number`, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == name and fields[1] == "=":
            try:
                values.append(float(fields[2]))
            except ValueError as error:
                raise MeasurementError(f"{path}: unparsed value in {line!r}") from error
    if not values:
        raise MeasurementError(f"{path}: no {name} printed")
    return values


def settled_nodes(path):
    """Node voltages of the last row of a `wrdata all` table written with vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2 or rows[0][0] != "time" or any(len(row) != len(rows[0]) for row in rows):
        raise MeasurementError(f"{path}: not a table of named vectors")
    try:
        last = [float(value) for value in rows[-1]]
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed last row") from error

    # device-internal nodes and branch currents are no nodes of the deck
    nodes = {name: value for name, value in zip(rows[0][1:], last[1:])
             if name != "time" and "#" not in name and "(" not in name and ":" not in name}
    if not nodes:
        raise MeasurementError(f"{path}: no node voltages")
    return nodes
