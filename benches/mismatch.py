#!/usr/bin/env python3
# ----------------------------------------------------------------------
# mismatch.py  one die: untrimmed edge, trim, trimmed figures
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench, response  # noqa: E402
from measure.wrdata import read_point  # noqa: E402

# node pairs of the core, in ladder_filter's names
PAIRS = [("iinp", "iinn"), ("xdut.xcore.n2p", "xdut.xcore.n2n"), ("xdut.xcore.n3p", "xdut.xcore.n3n")]

# source common-mode current into each input, on top of the source's own load
SOURCE_CM_UA = (1.0, -1.0)

# The operating point is written before the sweep, so both come from
# one solution of the same die. The two points with source common-mode
# current start from the same seeded nodes.
DIE_BODY = """
Iin      iinn     iinp     dc 0 ac 0.5
Icmp     0        iinp     dc 0
Icmn     0        iinn     dc 0
.save i(vsensep) i(vsensen) {nets}
.control
op
wrdata op.txt {offsets} 1e6*(i(vsensep)-i(vsensen))
ac dec 240 10k 100meg
let gain = db(i(vsensep) - i(vsensen))
wrdata ac.txt gain
{source_points}
.endc
"""

SOURCE_POINT = """
alter @icmp[dc] = {current}e-6
alter @icmn[dc] = {current}e-6
op
wrdata {name} {offsets}
"""


def source_file(current):
    return f"op_{'plus' if current > 0 else 'minus'}{abs(current):g}u.txt"


def trimmed_die(corner, code):
    """Response, largest node offsets (mV) without and with source current, output offset (uA)."""
    nets = " ".join(f"v({net})" for pair in PAIRS for net in pair) + f" v({bench.VTUNE})"
    offsets = " ".join(f"1e3*((v({p})+v({n}))/2-v({bench.VTUNE}))" for p, n in PAIRS)
    points = "".join(SOURCE_POINT.format(current=current, name=source_file(current), offsets=offsets)
                     for current in SOURCE_CM_UA)
    body = DIE_BODY.format(nets=nets, offsets=offsets, source_points=points)
    names = ["op.txt"] + [source_file(current) for current in SOURCE_CM_UA]
    for name in names:
        (corner.folder / "die" / name).unlink(missing_ok=True)
    tables, folder = corner.solve(f"trimmed die, code {code}", body, corner.temp, corner.vdd, code,
                                  "die", {"ac.txt": 2})
    table = tables["ac.txt"]
    point = read_point(folder / "op.txt", len(PAIRS) + 1)
    sourced = [float(np.abs(read_point(folder / source_file(current), len(PAIRS))).max())
               for current in SOURCE_CM_UA]
    return table[:, 0], table[:, 1], float(np.abs(point[:-1]).max()), sourced, float(point[-1])


def main():
    corner = bench.Corner()

    # untrimmed edge, then the code the die is trimmed to once
    def edge_of(code):
        return bench.edge_at(corner, code, bench.TRIM_TEMP, bench.TRIM_VDD, f"trim{code:02d}")

    reset_edge = edge_of(bench.RESET_CODE)
    bench.print_figure("edge_untrimmed_mhz", reset_edge / 1e6)
    code, _ = bench.walk_code(edge_of, bench.RESET_CODE, reset_edge)
    bench.print_figure("trim_code", code)

    # the trimmed die at the corner's supply and temperature
    frequency, gain, cm_offset_mv, sourced_mv, output_offset_ua = trimmed_die(corner, code)
    bench.print_figure("edge_mhz", response.passband_edge(frequency, gain) / 1e6)
    bench.print_figure("ripple_db", response.passband_ripple(frequency, gain))
    bench.print_figure("atten_db", response.stopband_attenuation(frequency, gain))
    bench.print_figure("cm_offset_mv", cm_offset_mv)
    for offset in sourced_mv:
        bench.print_figure("source_cm_offset_mv", offset)
    bench.print_figure("output_offset_ua", output_offset_ua)
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "mismatch"))
