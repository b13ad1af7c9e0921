#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_datasheet.py  datasheet curves from a sign-off run
# ----------------------------------------------------------------------
"""Writes doc/datasheet_response.png, datasheet_trim.png, datasheet_noise.png,
datasheet_distortion.png and datasheet_mismatch.png from the bench files of
one sign-off run (make datasheet-plots)."""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import bench, noise, response, spectrum  # noqa: E402
from measure.wrdata import MeasurementError, read_table  # noqa: E402

RUN     = ROOT / "build" / "signoff" / "ladder_filter"
DOC     = ROOT / "doc"
LIMITS  = [ROOT / "signoff" / "ladder_filter.limits.toml", ROOT / "signoff" / "ladder_filter.toml"]
CORNERS = ["tt", "slow", "fast", "slow_hot", "fast_cold"]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green", "slow_hot": "tab:red",
           "fast_cold": "tab:purple"}

# Trim is chosen at 27 C and 1.2 V, so slow_hot and fast_cold trim as slow
# and fast do, and the mismatch rows run at these three corners only.
TRIM_CORNERS     = ["tt", "slow", "fast"]
MISMATCH_CORNERS = ["tt", "slow", "fast"]
SIZE    = (6.4, 4.0)
DPI     = 100

# tone of the thd bench, analysed over its last whole periods
TONE_HZ      = 500e3
TONE_PERIODS = 4


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------

def settings():
    """Corners and spec rows of the sign-off configuration, by name."""
    corners, rows = {}, {}
    for path in LIMITS:
        data = tomllib.loads(path.read_text())
        corners.update({corner["name"]: corner for corner in data.get("corner", [])})
        rows.update({row["name"]: row for row in data.get("spec", [])})
    return corners, rows


def source(commit):
    if commit:
        return commit
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def extracted(folder):
    """Fail unless the run folder's cells hold the three integrators as extracted."""
    text = (folder / "cells.spice").read_text()
    found = set(re.findall(r"(?m)^\* (integrator_\w+), extracted\b", text))
    if found != {"integrator_c1", "integrator_l2", "integrator_c3"}:
        raise MeasurementError(f"{folder / 'cells.spice'}: the integrators are not all extracted")
    return folder


def response_of(folder):
    table = read_table(folder / "ac.txt", 2)
    return table[:, 0], table[:, 1]


def edge_of(folder):
    return response.passband_edge(*response_of(folder))


def sample(folder):
    return int(folder.name.rsplit("_", 1)[1])


def process(corner):
    name = corner["name"]
    return name if name == corner["process"] else f"{name} ({corner['process']})"


def label(corner):
    return f"{process(corner)}, {corner['temp']:g} C, {corner['vdd']:g} V"


def figure(title, footer):
    drawing, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    drawing.text(0.01, 0.01, footer, fontsize=6.5, color="gray")
    return drawing, axis


def finish(drawing, axis):
    axis.legend(fontsize=7, framealpha=0.9)
    drawing.tight_layout(rect=(0, 0.03, 1, 1))
    return drawing


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

def plot_response(run, corners, rows, footer):
    drawing, axis = figure("AC response after trim", footer)
    edge_row, attenuation = rows["passband_edge"], rows["stopband_attenuation"]["min"]
    maxima = []
    for name in CORNERS:
        frequency, gain = response_of(extracted(run / "ac" / name) / "trimmed")
        edge = response.passband_edge(frequency, gain)
        maxima.append(response.passband_maximum(frequency, gain))
        axis.semilogx(frequency / 1e6, gain, color=COLOURS[name],
                      label=f"{label(corners[name])}, edge {edge / 1e6:.3f} MHz")
        print(f"response {name}: edge {edge / 1e6:.4f} MHz, "
              f"ripple {response.passband_ripple(frequency, gain):.3f} dB, "
              f"attenuation {response.stopband_attenuation(frequency, gain):.2f} dB")

    axis.axvspan(edge_row["min"], edge_row["max"], color="gray", alpha=0.15,
                 label=f"edge limits {edge_row['min']:g} to {edge_row['max']:g} MHz")

    # the attenuation limit sits below each corner's own passband maximum,
    # so the line is drawn from the lowest of them
    start, stop = response.STOPBAND_START_HZ / 1e6, response.STOPBAND_STOP_HZ / 1e6
    axis.hlines(min(maxima) - attenuation, start, stop, color="tab:red", linestyle="--", linewidth=0.8,
                label=f"{attenuation:g} dB attenuation from {start:g} MHz")
    axis.set_xlim(response.BAND_LOW_HZ / 1e6, stop)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Current gain (dB)")
    return finish(drawing, axis)


def plot_trim(run, corners, footer):
    drawing, axis = figure(f"Passband edge against trim code at {bench.TRIM_TEMP:g} C and "
                           f"{bench.TRIM_VDD:g} V", footer)
    for name in TRIM_CORNERS:
        folders = sorted((extracted(run / "ac" / name)).glob("trim[0-9][0-9]"))
        if not folders:
            raise MeasurementError(f"{run / 'ac' / name}: no trim runs")
        codes = [int(folder.name[4:]) for folder in folders]
        edges = np.array([edge_of(folder) for folder in folders])
        corner = corners[name]
        axis.plot(codes, edges / 1e6, marker="o", markersize=3.5, color=COLOURS[name],
                  label=f"{process(corner)}, {corner.get('cap', 'typical')} passives")
        nearest = response.nearest_code(edges, bench.TARGET_EDGE_HZ)
        print(f"trim {name}: codes {codes[0]} to {codes[-1]} ({len(codes)} runs), edge "
              f"{edges[0] / 1e6:.3f} to {edges[-1] / 1e6:.3f} MHz, nearest the target code "
              f"{codes[nearest]} at {edges[nearest] / 1e6:.3f} MHz")

    axis.axhline(bench.TARGET_EDGE_HZ / 1e6, color="gray", linestyle=":",
                 label=f"target {bench.TARGET_EDGE_HZ / 1e6:g} MHz")
    axis.set_xticks(range(bench.CODES))
    axis.set_xlabel("Trim code")
    axis.set_ylabel("Passband edge (MHz)")
    return finish(drawing, axis)


def plot_noise(run, corners, footer):
    low, high = response.BAND_LOW_HZ, bench.TARGET_EDGE_HZ
    drawing, axis = figure("Input-referred noise density after trim", footer)
    for name in CORNERS:
        table = read_table(extracted(run / "noise" / name) / "noise" / "noise.txt", 2)

        # ngspice refers the noise to the floating source, which carries half
        # of the differential input current, so the density is doubled.
        frequency, density = table[:, 0], 2.0 * table[:, 1]
        total = noise.integrated_rms(frequency, density, low, high)
        axis.loglog(frequency / 1e6, density * 1e12, color=COLOURS[name],
                    label=f"{label(corners[name])}, {total * 1e9:.1f} nA rms")
        print(f"noise {name}: {total * 1e9:.2f} nA rms from {low / 1e3:g} kHz to {high / 1e6:g} MHz, "
              f"{np.interp(1e6, frequency, density) * 1e12:.2f} pA/rtHz at 1 MHz")

    axis.axvspan(low / 1e6, high / 1e6, color="gray", alpha=0.12,
                 label=f"band {low / 1e3:g} kHz to {high / 1e6:g} MHz")
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Input noise density (pA/$\\sqrt{\\mathrm{Hz}}$)")
    return finish(drawing, axis)


def plot_distortion(run, corners, footer):
    table = read_table(extracted(run / "thd" / "tt") / "tone" / "tran.txt", 2)
    time, output = table[:, 0], table[:, 1]

    # Every harmonic of a quarter of the tone over one of its periods is
    # every bin of the bench's own grid of four tone periods.
    points = 64 * TONE_PERIODS
    bins = spectrum.harmonic_amplitudes(time, output, TONE_HZ / TONE_PERIODS, 1,
                                        harmonics=points // 2 - 1, points_per_period=points)
    harmonics = spectrum.harmonic_amplitudes(time, output, TONE_HZ, TONE_PERIODS)
    frequency = np.arange(1, len(bins) + 1) * TONE_HZ / TONE_PERIODS
    dbc = 20 * np.log10(np.maximum(bins, 1e-9 * harmonics[0]) / harmonics[0])
    order = np.arange(1, len(harmonics) + 1)
    harmonic_dbc = 20 * np.log10(harmonics / harmonics[0])
    total = spectrum.thd_dbc(time, output, TONE_HZ, TONE_PERIODS)

    drawing, axis = figure(f"Output spectrum, {TONE_HZ / 1e3:g} kHz tone of 8 uA peak, "
                           f"{label(corners['tt'])}, THD {total:.1f} dBc", footer)
    floor = -180
    axis.vlines(frequency / 1e6, floor, dbc, color="lightgray", linewidth=1.5, label="every bin of the record")
    axis.plot(order * TONE_HZ / 1e6, harmonic_dbc, "o", color="tab:blue", markersize=4,
              label="fundamental and harmonics 2 to 9")
    for number, value in zip(order[1:], harmonic_dbc[1:]):
        axis.annotate(str(number), (number * TONE_HZ / 1e6, value), textcoords="offset points",
                      xytext=(0, 4), ha="center", fontsize=6.5)
    print(f"distortion tt: THD {total:.2f} dBc, fundamental {harmonics[0] * 1e6:.3f} uA, "
          + ", ".join(f"H{number} {value:.1f}" for number, value in zip(order[1:4], harmonic_dbc[1:4]))
          + " dBc")

    axis.set_xlim(0, frequency[-1] / 1e6)
    axis.set_ylim(floor, 10)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Output (dBc)")
    return finish(drawing, axis)


def plot_mismatch(run, corners, rows, footer):
    row = rows["mismatch_edge"]
    drawing, axis = figure(f"Passband edge over {row['samples']} mismatch samples per corner", footer)
    generator = np.random.default_rng(1)
    for position, name in enumerate(MISMATCH_CORNERS):
        folders = sorted((run / "mismatch").glob(f"{name}_sample_*"), key=sample)
        numbers = [sample(folder) for folder in folders]
        if numbers != list(range(1, row["samples"] + 1)):
            raise MeasurementError(f"{run / 'mismatch'}: {name} holds samples {numbers}, "
                                   f"not 1 to {row['samples']}")
        untrimmed = np.array([edge_of(extracted(folder) / f"trim{bench.RESET_CODE:02d}") for folder in folders])
        trimmed = np.array([edge_of(folder / "die") for folder in folders])
        spread = generator.uniform(-0.06, 0.06, len(folders))
        axis.plot(position - 0.18 + spread, untrimmed / 1e6, "o", markersize=3.5, markerfacecolor="none",
                  color="gray", label=None if position else f"untrimmed, code {bench.RESET_CODE}, "
                  f"{bench.TRIM_TEMP:g} C, {bench.TRIM_VDD:g} V")
        axis.plot(position + 0.18 + spread, trimmed / 1e6, "o", markersize=3.5, color=COLOURS[name],
                  label=None if position else "after trim, at the corner")
        print(f"mismatch {name}: {len(folders)} samples, untrimmed {untrimmed.min() / 1e6:.3f} to "
              f"{untrimmed.max() / 1e6:.3f} MHz, trimmed {trimmed.min() / 1e6:.3f} to "
              f"{trimmed.max() / 1e6:.3f} MHz (sigma {trimmed.std(ddof=1) / 1e6 * 1e3:.1f} kHz)")

    for limit in (row["min"], row["max"]):
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8,
                     label=None if limit == row["max"] else f"limits {row['min']:g} and {row['max']:g} MHz")
    axis.set_xticks(range(len(MISMATCH_CORNERS)), [label(corners[name]) for name in MISMATCH_CORNERS],
                    fontsize=8)
    axis.set_xlim(-0.6, len(MISMATCH_CORNERS) - 0.4)
    axis.set_ylabel("Passband edge (MHz)")
    return finish(drawing, axis)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run.")
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="run folder of the sign-off")
    parser.add_argument("--commit", help="commit of the run, instead of the tree's own")
    arguments = parser.parse_args()

    # Every figure is drawn before any is written, so a failure leaves no
    # partial set in doc/.
    try:
        corners, rows = settings()
        run = arguments.run / "spec"
        footer = (f"Extracted core, schematic bias and tuning loop. Sign-off run at "
                  f"{source(arguments.commit)}.")
        drawings = {
            "response": plot_response(run, corners, rows, footer),
            "trim": plot_trim(run, corners, footer),
            "noise": plot_noise(run, corners, footer),
            "distortion": plot_distortion(run, corners, footer),
            "mismatch": plot_mismatch(run, corners, rows, footer),
        }
    except KeyError as error:
        print(f"plot_datasheet: no entry {error} in the sign-off configuration", file=sys.stderr)
        return 1
    except (MeasurementError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    for name, drawing in drawings.items():
        path = DOC / f"datasheet_{name}.png"
        drawing.savefig(path)
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1e3:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
