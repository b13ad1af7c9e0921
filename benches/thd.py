#!/usr/bin/env python3
# ----------------------------------------------------------------------
# thd.py  distortion of an 8 uA peak tone at 500 kHz
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench, spectrum  # noqa: E402

TONE_HZ = 500e3
PERIODS = 4

# 4 uA on the floating source is 8 uA peak of differential current
THD_BODY = """
Iin      iinn     iinp     dc 0 sin(0 4u 500k)
.save i(vsensep) i(vsensen)
.control
tran 2n 14u 0 4n
let out = i(vsensep) - i(vsensen)
wrdata tran.txt out
.endc
"""


def main():
    corner = bench.Corner()
    code = bench.trimmed_code(corner)
    tables, _ = corner.solve(f"distortion, code {code}", THD_BODY, corner.temp, corner.vdd, code,
                             "thd", {"tran.txt": 2})
    table = tables["tran.txt"]
    bench.print_figure("thd_dbc", spectrum.thd_dbc(table[:, 0], table[:, 1], TONE_HZ, PERIODS))
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "thd"))
