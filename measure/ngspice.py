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
    return {output: read_table(folder / output, columns) for output, columns in outputs.items()}
