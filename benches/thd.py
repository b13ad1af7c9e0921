#!/usr/bin/env python3
# ----------------------------------------------------------------------
# thd.py  distortion of an 8 uA peak tone at 500 kHz
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench  # noqa: E402


def main():
    corner = bench.Corner()
    code = bench.trimmed_code(corner)
    thd, _ = bench.distortion(corner, code, "thd")
    bench.print_figure("thd_dbc", thd)
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "thd"))
