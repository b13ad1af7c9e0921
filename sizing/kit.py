# ----------------------------------------------------------------------
# kit.py  ngspice runs on the SG13G2 models
# ----------------------------------------------------------------------
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# process, supply, temperature, passives
CORNERS = {
    "tt":      ("tt", 1.20,  27, "typ"),
    "slow":    ("ss", 1.08, -40, "wcs"),
    "fast":    ("ff", 1.32,  85, "bcs"),
    "ss_hot":  ("ss", 1.08,  85, "wcs"),
    "ff_hot_low": ("ff", 1.08, 85, "bcs"),
}


def header(corner):
    process, vdd, temp, passive = CORNERS[corner]
    if not (MODELS / "cornerMOSlv.lib").is_file():
        raise FileNotFoundError(f"no SG13G2 models under {MODELS}")
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103", "r3_cmc"):
        lines.append(f"osdi {OSDI}/{name}.osdi")
    return "\n".join(lines) + "\n"


def run(deck, outputs):
    """Run a deck in a scratch folder and return each named wrdata file as an array."""
    with tempfile.TemporaryDirectory(prefix="kit_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "error" in log.lower() and "no error" not in log.lower():
            raise RuntimeError(f"ngspice failed:\n{log[-3000:]}")
        data = {}
        for name in outputs:
            path = folder / name
            if not path.is_file():
                raise RuntimeError(f"ngspice wrote no {name}:\n{log[-3000:]}")
            data[name] = np.loadtxt(path, ndmin=2)
        return data
