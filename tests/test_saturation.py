# ----------------------------------------------------------------------
# test_saturation.py  pair-copy search and drain margin
# ----------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from measure import saturation
from measure.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------
# Pair copies in a netlist
# ----------------------------------------------------------------------

def test_schematic_pair_copies():
    paths = saturation.pair_copies((CASES / "pair_copies_schematic.spice").read_text())
    expected = [f"xdut.xcore.{output}.{half}" for output in ("xi1.xrs", "xi1.xt12", "xi2.xt21", "xi3.xoa")
                for half in ("xmpa", "xmpb", "xmna", "xmnb")]
    assert sorted(paths) == sorted(expected)


def test_extracted_pair_copies_either_way_round():
    paths = saturation.pair_copies((CASES / "pair_copies_extracted.spice").read_text())
    assert sorted(paths) == sorted(["xdut.xcore.xi1.x7", "xdut.xcore.xi1.x11", "xdut.xcore.xi1.x12",
                                    "xdut.xcore.xi2.x1", "xdut.xcore.xi3.x9"])


def test_probes_name_the_kit_device():
    assert saturation.probes("xdut.xcore.xi1.x7") == ["@n.xdut.xcore.xi1.x7.nsg13_lv_nmos[vds]",
                                                      "@n.xdut.xcore.xi1.x7.nsg13_lv_nmos[vdss]"]


def test_missing_integrator_or_no_copies_fails():
    text = (CASES / "pair_copies_schematic.spice").read_text()
    with pytest.raises(MeasurementError):
        saturation.pair_copies(text.replace("integrator_l2", "integrator_x2"))
    stripped = "\n".join(line for line in text.splitlines() if not line.startswith("XM"))
    with pytest.raises(MeasurementError):
        saturation.pair_copies(stripped)


# ----------------------------------------------------------------------
# Drain margin over a record
# ----------------------------------------------------------------------

def record(points=400):
    time = np.linspace(0, 4e-6, points)
    phase = 2 * np.pi * 1e6 * time
    return time, phase


def test_margin_of_a_known_swing():
    time, phase = record()
    vds = 0.45 + 0.1 * np.sin(phase)
    vdss = np.full_like(time, 0.2)
    margin, column = saturation.least_margin(time, vds[:, None], vdss[:, None], 0.0)
    assert margin == pytest.approx(0.15, abs=1e-3)
    assert column == 0


def test_least_device_in_both_orders():
    time, phase = record()
    low = 0.40 + 0.1 * np.sin(phase)
    high = 0.45 + 0.1 * np.sin(phase)
    vdss = np.full((len(time), 2), 0.2)
    margin, column = saturation.least_margin(time, np.column_stack([high, low]), vdss, 0.0)
    assert (margin, column) == (pytest.approx(0.1, abs=1e-3), 1)
    margin, column = saturation.least_margin(time, np.column_stack([low, high]), vdss, 0.0)
    assert (margin, column) == (pytest.approx(0.1, abs=1e-3), 0)


def test_triode_gives_a_negative_margin():
    time, phase = record()
    vds = 0.25 + 0.1 * np.sin(phase)
    margin, _ = saturation.least_margin(time, vds[:, None], np.full((len(time), 1), 0.2), 0.0)
    assert margin == pytest.approx(-0.05, abs=1e-3)


def test_settling_before_the_window_is_left_out():
    time, phase = record()
    vds = 0.45 + 0.1 * np.sin(phase)
    vds[time < 1e-6] = 0.0
    margin, _ = saturation.least_margin(time, vds[:, None], np.full((len(time), 1), 0.2), 1e-6)
    assert margin == pytest.approx(0.15, abs=1e-3)


def test_garbled_or_short_record_fails():
    time, phase = record()
    vds = (0.45 + 0.1 * np.sin(phase))[:, None]
    vdss = np.full_like(vds, 0.2)
    with pytest.raises(MeasurementError):
        saturation.least_margin(time, vds, vdss[:-1], 0.0)
    broken = vds.copy()
    broken[5, 0] = np.nan
    with pytest.raises(MeasurementError):
        saturation.least_margin(time, broken, vdss, 0.0)
    with pytest.raises(MeasurementError):
        saturation.least_margin(time, vds, vdss, 3.99e-6)
