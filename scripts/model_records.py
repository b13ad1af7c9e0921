#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_records.py  linearity, spectrum, trim and temperature on the model
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench, response, spectrum  # noqa: E402
from measure.wrdata import MeasurementError  # noqa: E402
from model import blocks  # noqa: E402

LEVELS_UA = [1, 2, 4, 8, 12, 16, 20, 24]
SPECTRUM_PERIODS = 40
SPECTRUM_MEASURED = 32
HARMONICS = 15
TEMPERATURES = [-40, 27, 85]


def edges(corner, code, temp, vdd, name):
    """Edge of the model and of the transistors at one condition."""
    model = blocks.filter_model(corner, code, temp, vdd, large_signal=False)
    frequency, gain = bench.ac_response(corner, code, temp, vdd, name)
    return model.edge_hz(frequency), response.passband_edge(frequency, gain)


def main():
    corner = bench.Corner()
    code = bench.RESET_CODE
    model = blocks.filter_model(corner, code, corner.temp, corner.vdd)

    # linearity against input level
    for level in LEVELS_UA:
        try:
            bench.print_figure(f"thd_{level:02d}ua_dbc", model.thd_dbc(level * 1e-6, bench.TONE_HZ))
        except MeasurementError as error:
            print(f"thd at {level} uA not computed: {error}", file=sys.stderr)

    # long spectrum of the 8 uA tone
    time, output = model.tone(8e-6, bench.TONE_HZ, SPECTRUM_PERIODS)
    amplitudes = spectrum.harmonic_amplitudes(time, output, bench.TONE_HZ, SPECTRUM_MEASURED, HARMONICS,
                                              points_per_period=64)
    for harmonic in range(2, HARMONICS + 1):
        ratio = max(amplitudes[harmonic - 1] / amplitudes[0], 1e-15)
        bench.print_figure(f"h{harmonic:02d}_dbc", 20 * np.log10(ratio))

    # noise by block
    for name, rms in model.input_noise_by_block().items():
        bench.print_figure(f"noise_{name}_na", 1e9 * rms)
    bench.print_figure("noise_na", 1e9 * model.input_noise_rms())
    for name, tau in model.time_constants().items():
        bench.print_figure(f"tau_{name}_ns", 1e9 * tau)

    # edge against temperature at the reset code
    for temp in TEMPERATURES:
        model_edge, filter_edge = edges(corner, code, temp, corner.vdd, f"temp{temp:+d}")
        label = f"{abs(temp)}{'m' if temp < 0 else ''}c"
        bench.print_figure(f"edge_{label}_model_mhz", model_edge / 1e6)
        bench.print_figure(f"edge_{label}_filter_mhz", filter_edge / 1e6)

    # edge against trim code, at the typical corner alone
    if corner.name == "tt":
        for trim in range(bench.CODES):
            model_edge, filter_edge = edges(corner, trim, bench.TRIM_TEMP, bench.TRIM_VDD, f"code{trim:02d}")
            bench.print_figure(f"edge_code{trim:02d}_model_mhz", model_edge / 1e6)
            bench.print_figure(f"edge_code{trim:02d}_filter_mhz", filter_edge / 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "model_records"))
