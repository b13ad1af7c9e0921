#!/usr/bin/env python3
# ----------------------------------------------------------------------
# thd.py  distortion and pair-copy saturation at full scale
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import bench, saturation, spectrum  # noqa: E402

# 4 uA on the floating source is 8 uA peak of differential current
TONES = {
    "tone": {"hz": bench.TONE_HZ, "stop": 14e-6, "step": 2e-9, "largest": 4e-9, "start": 6e-6},
    "edge": {"hz": bench.TARGET_EDGE_HZ, "stop": 4e-6, "step": 0.5e-9, "largest": 1e-9, "start": 2e-6},
}
BODY = """
Iin      iinn     iinp     dc 0 sin(0 4u {hz:g})
.save i(vsensep) i(vsensen) {probes}
.control
tran {step:g} {stop:g} 0 {largest:g}
let out = i(vsensep) - i(vsensen)
wrdata tran.txt out
wrdata saturation.txt {probes}
.endc
"""


def full_scale(corner, code, name, devices):
    """One transient of an 8 uA peak tone; returns its output record and the least drain margin."""
    tone = TONES[name]
    probes = " ".join(probe for device in devices for probe in saturation.probes(device))
    outputs = {"tran.txt": 2, "saturation.txt": 1 + 2 * len(devices)}
    tables, _ = corner.solve(f"full scale at {tone['hz']:g} Hz, code {code}", BODY.format(probes=probes, **tone),
                             corner.temp, corner.vdd, code, name, outputs)
    table = tables["saturation.txt"]
    margin, column = saturation.least_margin(table[:, 0], table[:, 1::2], table[:, 2::2], tone["start"])
    print(f"{name}: least drain margin {1e3 * margin:.1f} mV in {devices[column]}", file=sys.stderr)
    return tables["tran.txt"], margin


def main():
    corner = bench.Corner()
    code = bench.trimmed_code(corner)
    devices = saturation.pair_copies(corner.netlist.read_text())

    record, tone_margin = full_scale(corner, code, "tone", devices)
    thd = spectrum.thd_dbc(record[:, 0], record[:, 1], bench.TONE_HZ, bench.TONE_PERIODS)
    bench.print_figure("thd_dbc", thd)

    _, edge_margin = full_scale(corner, code, "edge", devices)
    bench.print_figure("saturation_mv", 1e3 * min(tone_margin, edge_margin))
    return 0


if __name__ == "__main__":
    sys.exit(bench.main(main, "thd"))
