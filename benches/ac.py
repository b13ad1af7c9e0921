#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ac.py  trim sweep and trimmed response of the filter
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench, response  # noqa: E402
from measure.wrdata import MeasurementError  # noqa: E402

OP_BODY = """
Iin      iinn     iinp     dc 0
.control
op
wrdata op.txt {nets}
.endc
"""


def static_offset_mv(corner, code):
    nets = " ".join(f"v({node})-v({bench.VTUNE})" for node in bench.NODES)
    (corner.folder / "op" / "op.txt").unlink(missing_ok=True)
    _, folder = corner.solve("node offsets", OP_BODY.format(nets=nets), corner.temp, corner.vdd, code, "op", {})
    values = (folder / "op.txt").read_text().split()
    if len(values) != 2 * len(bench.NODES):
        raise MeasurementError(f"op.txt: {len(values)} fields, expected {2 * len(bench.NODES)}")
    offsets = [abs(float(value)) for value in values[1::2]]
    return 1e3 * max(offsets)


def main():
    corner = bench.Corner()

    # trim sweep at 27 C and 1.2 V
    sweep = [bench.ac_response(corner, code, bench.TRIM_TEMP, bench.TRIM_VDD, f"trim{code:02d}")
             for code in range(bench.CODES)]
    edges = [response.passband_edge(frequency, gain) for frequency, gain in sweep]
    code = response.nearest_code(edges, bench.TARGET_EDGE_HZ)
    bench.print_figure("trim_code", code)
    bench.print_figure("edge_untrimmed_mhz", edges[bench.RESET_CODE] / 1e6)
    for step in response.trim_steps(edges):
        bench.print_figure("step_pct", step)

    # The code with the highest edge inside the window has the least stopband to spare.
    top = response.highest_code_inside(edges, *bench.EDGE_WINDOW_HZ)
    bench.print_figure("window_top_edge_mhz", edges[top] / 1e6)
    bench.print_figure("window_top_atten_db", response.stopband_attenuation(*sweep[top]))

    # trimmed response at the corner
    frequency, gain = bench.ac_response(corner, code, corner.temp, corner.vdd, "trimmed")
    bench.print_figure("edge_mhz", response.passband_edge(frequency, gain) / 1e6)
    bench.print_figure("ripple_db", response.passband_ripple(frequency, gain))
    bench.print_figure("atten_db", response.stopband_attenuation(frequency, gain))
    bench.print_figure("cm_error_mv", static_offset_mv(corner, code))
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "ac"))
