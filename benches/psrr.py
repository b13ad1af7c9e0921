#!/usr/bin/env python3
# ----------------------------------------------------------------------
# psrr.py  differential output for 10 mV supply ripple at 1 MHz
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench, ngspice  # noqa: E402

PSRR_BODY = """
Iin      iinn     iinp     dc 0
.save i(vsensep) i(vsensen)
.control
ac lin 1 1meg 1meg
let out_na = 1e9 * mag(i(vsensep) - i(vsensen))
print out_na
.endc
"""


def main():
    corner = bench.Corner()

    # reset code, as the die powers up
    _, folder = corner.solve("supply rejection", PSRR_BODY, corner.temp, corner.vdd, bench.RESET_CODE,
                             "psrr", {}, supply="dc {vdd} ac 0.01")
    bench.print_figure("out_na", ngspice.printed(folder / "psrr.log", "out_na")[-1])
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "psrr"))
