#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_response.py  trimmed AC response at typical, schematic
# ----------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import kit  # noqa: E402
from measure import bench, response  # noqa: E402


def typical_corner(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header("tt") + "\n")
    (folder / "cells.spice").write_text("* cells come from spice/ through ladder_filter.spice\n")
    process, vdd, temp, _ = kit.CORNERS["tt"]
    return bench.Corner({
        "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
    })


def main(output):
    corner = typical_corner(ROOT / "build" / "plots")
    code = bench.trimmed_code(corner)
    frequency, gain = bench.ac_response(corner, code, corner.temp, corner.vdd, "trimmed")
    edge = response.passband_edge(frequency, gain)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(frequency / 1e6, gain, color="tab:blue")
    axis.axvline(edge / 1e6, color="gray", linestyle=":")
    axis.axvline(response.STOPBAND_START_HZ / 1e6, color="tab:red", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Current gain (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"Schematic, tt 1.2 V 27 C, trim code {code}, edge {edge / 1e6:.2f} MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"{output}: code {code}, edge {edge / 1e6:.3f} MHz, "
          f"ripple {response.passband_ripple(frequency, gain):.2f} dB, "
          f"attenuation {response.stopband_attenuation(frequency, gain):.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "doc/ac_response.png"))
