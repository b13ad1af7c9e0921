#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise.py  input-referred noise of the trimmed filter
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench, noise  # noqa: E402

NOISE_BODY = """
Iin      iinn     iinp     dc 0 ac 0.5
.control
noise v(adcp, adcn) Iin dec 40 1k 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
"""


def main():
    corner = bench.Corner()
    code = bench.trimmed_code(corner)

    # ngspice refers the noise to a unit current in the floating source,
    # which is half of i_d, so the density is doubled to refer it to i_d.
    tables, _ = corner.solve(f"input noise, code {code}", NOISE_BODY, corner.temp, corner.vdd, code,
                             "noise", {"noise.txt": 2})
    table = tables["noise.txt"]
    density = 2.0 * table[:, 1]
    bench.print_figure("in_na", 1e9 * noise.integrated_rms(table[:, 0], density, 10e3, 4.2e6))
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "noise"))
