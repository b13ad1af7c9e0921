# ----------------------------------------------------------------------
# kit.py  corner headers for sizing runs
# ----------------------------------------------------------------------
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ngspice  # noqa: E402

MODELS = ngspice.PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# process, supply, temperature, passives
CORNERS = {
    "tt":         ("tt", 1.20,  27, "typ"),
    "slow":       ("ss", 1.08, -40, "wcs"),
    "fast":       ("ff", 1.32,  85, "bcs"),
    "ss_hot":     ("ss", 1.08,  85, "wcs"),
    "ff_hot_low": ("ff", 1.08,  85, "bcs"),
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


def run(deck, outputs):
    """Run a deck in a scratch folder and return each named wrdata file as an array.

    outputs maps each file name to its column count, scale included.
    """
    with tempfile.TemporaryDirectory(prefix="kit_") as folder:
        return ngspice.run(deck, folder, "deck", outputs)
