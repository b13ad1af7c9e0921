#!/usr/bin/env python3
# ----------------------------------------------------------------------
# mismatch.py  one die: untrimmed edge, trim, trimmed figures
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench, response  # noqa: E402
from measure.wrdata import MeasurementError  # noqa: E402

# node pairs of the core, in ladder_filter's names
PAIRS = [("iinp", "iinn"), ("xdut.xcore.n2p", "xdut.xcore.n2n"), ("xdut.xcore.n3p", "xdut.xcore.n3n")]

# The operating point is written before the sweep, so both come from
# one solution of the same die.
DIE_BODY = """
Iin      iinn     iinp     dc 0 ac 0.5
.save i(vsensep) i(vsensen) {nets}
.control
op
wrdata op.txt {offsets} 1e6*(i(vsensep)-i(vsensen))
ac dec 240 10k 100meg
let gain = db(i(vsensep) - i(vsensen))
wrdata ac.txt gain
.endc
"""


def trimmed_die(corner, code):
    """Response, largest node common-mode offset (mV) and output offset (uA) at the corner."""
    nets = " ".join(f"v({net})" for pair in PAIRS for net in pair) + f" v({bench.VTUNE})"
    offsets = " ".join(f"1e3*((v({p})+v({n}))/2-v({bench.VTUNE}))" for p, n in PAIRS)
    body = DIE_BODY.format(nets=nets, offsets=offsets)
    (corner.folder / "die" / "op.txt").unlink(missing_ok=True)
    tables, folder = corner.solve(f"trimmed die, code {code}", body, corner.temp, corner.vdd, code,
                                  "die", {"ac.txt": 2})
    table = tables["ac.txt"]
    values = (folder / "op.txt").read_text().split()
    expected = 2 * (len(PAIRS) + 1)
    if len(values) != expected:
        raise MeasurementError(f"op.txt: {len(values)} fields, expected {expected}")
    point = np.array([float(value) for value in values[1::2]])
    return table[:, 0], table[:, 1], float(np.abs(point[:-1]).max()), float(point[-1])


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
    frequency, gain, cm_offset_mv, output_offset_ua = trimmed_die(corner, code)
    bench.print_figure("edge_mhz", response.passband_edge(frequency, gain) / 1e6)
    bench.print_figure("ripple_db", response.passband_ripple(frequency, gain))
    bench.print_figure("atten_db", response.stopband_attenuation(frequency, gain))
    bench.print_figure("cm_offset_mv", cm_offset_mv)
    bench.print_figure("output_offset_ua", output_offset_ua)
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "mismatch"))
