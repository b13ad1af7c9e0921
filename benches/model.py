#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py  filter model from block simulations, against the transistors
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench, response  # noqa: E402
from model import blocks  # noqa: E402

# Every run of this bench is at the reset code and at the corner's own
# supply and temperature, for the block simulations and the filter alike.
CODE = bench.RESET_CODE

FILTER_BODY = """
Iin      iinn     iinp     dc 0 ac 0.5
.save i(vsensep) i(vsensen) v(xdut.xcore.n2p) v(xdut.xcore.n2n)
.control
ac dec 240 10k 100meg
let gain = db(i(vsensep) - i(vsensen))
let node2 = v(xdut.xcore.n2p) - v(xdut.xcore.n2n)
wrdata filter.txt gain real(node2) imag(node2)
.endc
"""


def main():
    corner = bench.Corner()
    model = blocks.filter_model(corner, CODE, corner.temp, corner.vdd)

    # one AC run of the whole filter
    tables, _ = corner.solve(f"filter response, code {CODE}", FILTER_BODY, corner.temp, corner.vdd, CODE,
                             "filter", {"filter.txt": 4})
    table = tables["filter.txt"]
    frequency, gain = table[:, 0], table[:, 1]
    node2 = table[:, 2] + 1j * table[:, 3]
    filter_edge = response.passband_edge(frequency, gain)
    model_edge = model.edge_hz(frequency)

    # node 2 in place, through the passband
    passband = (frequency >= 100e3) & (frequency <= filter_edge)
    modelled = model.node_voltages(frequency)[:, 1]
    node2_error = np.max(np.abs(modelled[passband] - node2[passband]) / np.abs(node2[passband]))
    main_conductance = abs(model.blocks[0].conductance[1, 0])

    # distortion at the specification's tone, and dynamic range
    model_thd = model.thd_dbc(8e-6, bench.TONE_HZ)
    filter_thd, _ = bench.distortion(corner, CODE, "distortion")
    dynamic_range, full_scale = model.dynamic_range_db(bench.TONE_HZ)

    bench.print_figure("model_edge_mhz", model_edge / 1e6)
    bench.print_figure("filter_edge_mhz", filter_edge / 1e6)
    bench.print_figure("edge_error_pct", 100 * abs(model_edge / filter_edge - 1))
    bench.print_figure("node2_conductance_pct", 100 * model.conductance[1, 1] / main_conductance)
    bench.print_figure("node2_error_pct", 100 * node2_error)
    bench.print_figure("fit_residual_pct", 100 * model.fit_residual())
    bench.print_figure("thd_dbc", model_thd)
    bench.print_figure("thd_difference_db", model_thd - filter_thd)
    bench.print_figure("noise_na", 1e9 * model.input_noise_rms())
    bench.print_figure("full_scale_ua", 1e6 * full_scale)
    bench.print_figure("dr_db", dynamic_range)
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "model"))
