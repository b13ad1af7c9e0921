# ----------------------------------------------------------------------
# test_model.py  filter model on ladders with known answers
# ----------------------------------------------------------------------
import numpy as np
import pytest

from model import blocks
from model.filter_model import Block, FilterModel, conductance_and_capacitance
from measure.wrdata import MeasurementError

G = 50e-6
C = 2e-12
FREQUENCY = np.logspace(4, 8, 481)
NOISE_FREQUENCY = np.logspace(3, 7, 41)
VOLTAGE = np.linspace(-0.6, 0.6, 241)


def admittance(conductance, capacitance, frequency=FREQUENCY):
    conductance, capacitance = np.asarray(conductance), np.asarray(capacitance)
    s = 2j * np.pi * frequency
    return conductance[None] + s[:, None, None] * capacitance[None]


def block(name, ports, conductance, capacitance, currents=None, noise=None):
    """A block whose transfer is linear unless currents are given."""
    conductance = np.asarray(conductance, dtype=float)
    if currents is None:
        currents = np.outer(conductance[:, 0], VOLTAGE)
    if noise is None:
        noise = np.zeros((len(ports), len(NOISE_FREQUENCY)))
    return Block(name, ports, FREQUENCY, admittance(conductance, capacitance), (VOLTAGE, currents),
                 NOISE_FREQUENCY, noise)


def chain(own_currents=None, noise=None):
    """Three buffered RC poles, G and C on each node, into an ADC of conductance G.

    Node 1 carries a transconductance onto node 2, node 2 onto node 3 and
    node 3 onto the output, so the gain is (1 + s C/G)^-3 at DC gain 1. The
    ADC takes G v3 whatever its own capacitance.
    """
    first = block("first", [1, 2], [[G, 0], [-G, 0]], [[C, 0], [0, 0]], own_currents, noise)
    second = block("second", [2, 3], [[G, 0], [-G, 0]], [[C, 0], [0, 0]])
    third = block("third", [3, 4], [[G, 0], [-G, 0]], [[C, 0], [0, 0]])
    return FilterModel([first, second, third], {}, (G, C))


# ----------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------

def test_conductance_and_capacitance_recovered():
    conductance = np.array([[61e-6, 0.0], [-50e-6, 1.9e-6]])
    capacitance = np.array([[2.9e-12, -1e-15], [0.0, 0.18e-12]])
    found_g, found_c = conductance_and_capacitance(FREQUENCY, admittance(conductance, capacitance))
    assert np.allclose(found_g, conductance, rtol=1e-9, atol=1e-15)
    assert np.allclose(found_c, capacitance, rtol=1e-9, atol=1e-20)


def test_chain_of_three_poles_has_its_edge():
    # 0.35 dB below the maximum: (1 + x^2)^3 = 10^(0.35/10)
    x = np.sqrt(10 ** (0.35 / 30) - 1)
    expected = x * G / (2 * np.pi * C)
    model = chain()
    assert model.edge_hz(FREQUENCY) == pytest.approx(expected, rel=2e-3)
    assert model.gain_db(np.array([1e4]))[0] == pytest.approx(0.0, abs=1e-3)


def test_source_conductance_loads_node_one():
    model = chain()
    loaded = FilterModel(model.blocks, {1: (G, 0.0)}, (G, C))
    # the source takes half the input current at DC
    assert loaded.gain_db(np.array([1e4]))[0] == pytest.approx(20 * np.log10(0.5), abs=1e-3)


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

def test_white_noise_on_the_input_node_integrates_to_its_density():
    density = 5e-12
    noise = np.zeros((2, len(NOISE_FREQUENCY)))
    noise[0] = density
    model = chain(noise=noise)
    expected = density * np.sqrt(4.2e6 - 10e3)
    assert model.input_noise_rms() == pytest.approx(expected, rel=1e-3)


def test_noise_on_a_later_node_is_referred_through_the_ladder():
    density = 5e-12
    noise = np.zeros((2, len(NOISE_FREQUENCY)))
    noise[1] = density
    model = chain(noise=noise)

    # a current into node 2 counts as 1 + s C/G of input current
    frequency = np.array([1e5, 1e6, 4e6])
    expected = density * np.abs(1 + 2j * np.pi * frequency * C / G)
    assert np.allclose(model.input_noise_density(frequency), expected, rtol=1e-3)


# ----------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------

def test_cubic_node_conductance_gives_its_third_harmonic():
    # own current G (v + a3 v^3) with a small a3: HD3 = a3 V^2 / 4 at low frequency
    cubic = 0.05
    own = np.vstack([G * (VOLTAGE + cubic * VOLTAGE ** 3), -G * VOLTAGE])
    model = chain(own_currents=own)
    amplitude = 10e-6
    swing = amplitude / G
    expected = 20 * np.log10(cubic * swing ** 2 / 4)
    assert model.thd_dbc(amplitude, 20e3) == pytest.approx(expected, abs=0.3)


def test_linear_chain_has_no_distortion():
    assert chain().thd_dbc(10e-6, 20e3) < -150


def test_swing_beyond_the_fit_fails():
    with pytest.raises(MeasurementError):
        chain().thd_dbc(40e-6, 20e3)


def test_folded_transfer_shows_in_the_fit_residual():
    clean = block("clean", [1, 2], [[G, 0], [-G, 0]], [[C, 0], [0, 0]])
    folded_own = G * np.where(VOLTAGE > 0.1, 0.1 - (VOLTAGE - 0.1), VOLTAGE)
    folded = block("folded", [1, 2], [[G, 0], [-G, 0]], [[C, 0], [0, 0]],
                   np.vstack([folded_own, -G * VOLTAGE]))
    assert clean.fit_residual < 1e-6
    assert folded.fit_residual > 0.05


def test_full_scale_of_a_cubic_node():
    # -40 dBc near a3 V^2 / 4 = 0.01, where the node has compressed by 3 %
    cubic = 0.5
    own = np.vstack([G * (VOLTAGE + cubic * VOLTAGE ** 3), -G * VOLTAGE])
    model = chain(own_currents=own)
    full_scale = model.full_scale(20e3)
    assert full_scale == pytest.approx(1.03 * G * np.sqrt(0.04 / cubic), rel=0.04)
    assert model.thd_dbc(full_scale, 20e3) == pytest.approx(-40.0, abs=0.1)


# ----------------------------------------------------------------------
# Netlist values
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("1meg", 1e6), ("0.25p", 0.25e-12), ("2k", 2e3), ("15f", 15e-15),
                                         ("1e3", 1e3), ("3.3", 3.3), ("10uF", 10e-6)])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k2", "1..2", "{code}", "1.2.3"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(MeasurementError):
        blocks.spice_number(text)


def test_passives_of_the_benches():
    shunts, adc = blocks.passives()
    assert adc == pytest.approx((1 / 2e3, 1e-12))
    assert shunts[1] == pytest.approx((1e-6, 0.25e-12 + 15e-15))
    assert shunts[2] == pytest.approx((0.0, 15e-15))


class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.netlist = folder / "cells.spice"

    def models(self, temp, vdd):
        return f".temp {temp:g}\n.param vdd={vdd:g}"


def sweep_runs(monkeypatch, start_row):
    """Stand-in for ngspice.run: the sweep falls back, the check op writes start_row."""
    names = []

    def run(deck, folder, name, outputs):
        names.append(name)
        folder.mkdir(parents=True, exist_ok=True)
        if name == "settle":
            (folder / "settled.txt").write_text("time n1p n1n\n5e-05 0.5 0.5\n")
            return {}
        if name == "rising":
            (folder / "rising.txt").write_text("0 1e-8 0 2e-12\n1e-7 2e-3 1e-7 -1e-7\n")
            raise blocks.ngspice.OperatingPointError("ngspice run rising: no DC operating point")
        (folder / "rising_start.txt").write_text(start_row)
        return {}
    monkeypatch.setattr(blocks.ngspice, "run", run)
    return names


SWEEP_BODY = "\n".join(["Idrive n1n n1p dc 0", ".control", "dc Idrive 0 2e-05 1.25e-07",
                        "let v_in = v(n1p) - v(n1n)", "wrdata rising.txt v_in c1", ".endc"])


def test_sweep_from_the_fallback_is_kept_when_an_op_gives_its_first_point(tmp_path, monkeypatch):
    names = sweep_runs(monkeypatch, "0.47 1.0000004e-8 0.47 2.0005e-12\n")
    block = blocks.Block(FakeCorner(tmp_path), "integrator_c1", 8, -40.0, 1.08)
    tables = block.run("rising", SWEEP_BODY, {"rising.txt": 3}, ports="Idrive n1n n1p dc 0")
    assert names == ["settle", "rising", "rising_start"]
    assert tables["rising.txt"].shape == (2, 3)


def test_sweep_from_the_fallback_fails_off_the_dc_point_or_with_a_held_node(tmp_path, monkeypatch):
    sweep_runs(monkeypatch, "0.47 3e-6 0.47 2e-12\n")
    block = blocks.Block(FakeCorner(tmp_path), "integrator_c1", 8, -40.0, 1.08)
    with pytest.raises(MeasurementError):
        block.run("rising", SWEEP_BODY, {"rising.txt": 3}, ports="Idrive n1n n1p dc 0")
    sweep_runs(monkeypatch, "0.47 1e-8 0.47 2e-12\n")
    with pytest.raises(blocks.ngspice.OperatingPointError):
        block.run("rising", SWEEP_BODY, {"rising.txt": 3})
