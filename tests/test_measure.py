# ----------------------------------------------------------------------
# test_measure.py  measurements against known answers
# ----------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from measure import noise, response, spectrum
from measure.wrdata import MeasurementError, read_table

CASES = Path(__file__).parent / "cases"
EDGE_HZ = 4.2e6


def elliptic(edge_hz=EDGE_HZ, ripple_db=0.35, stop_db=30.3, points=4000):
    numerator, denominator = signal.ellip(3, ripple_db, stop_db, 2 * np.pi * edge_hz, analog=True)
    frequency = np.logspace(np.log10(1e4), np.log10(1e8), points)
    _, h = signal.freqs(numerator, denominator, 2 * np.pi * frequency)
    return frequency, 20 * np.log10(np.abs(h))


# ----------------------------------------------------------------------
# Passband edge, ripple, attenuation
# ----------------------------------------------------------------------

def test_elliptic_edge_ripple_attenuation():
    frequency, gain = elliptic()
    assert response.passband_edge(frequency, gain) == pytest.approx(EDGE_HZ, rel=2e-3)
    assert response.passband_ripple(frequency, gain) == pytest.approx(0.35, abs=0.01)
    assert response.stopband_attenuation(frequency, gain) == pytest.approx(30.3, abs=0.05)


def test_edge_follows_a_factor_of_two():
    frequency, gain = elliptic(edge_hz=2 * EDGE_HZ / 2.2)
    assert response.passband_edge(frequency, gain) == pytest.approx(2 * EDGE_HZ / 2.2, rel=2e-3)
    frequency, gain = elliptic(edge_hz=EDGE_HZ / 2)
    assert response.passband_edge(frequency, gain) == pytest.approx(EDGE_HZ / 2, rel=2e-3)


def test_gain_offset_moves_nothing():
    frequency, gain = elliptic()
    assert response.passband_edge(frequency, gain - 6.0) == pytest.approx(EDGE_HZ, rel=2e-3)
    assert response.stopband_attenuation(frequency, gain + 6.0) == pytest.approx(30.3, abs=0.05)


def test_edge_is_the_highest_crossing():
    # a dip of 1 dB near 1 MHz must neither end the passband nor hide the real edge
    frequency, gain = elliptic()
    dip = -1.0 * np.exp(-0.5 * (np.log(frequency / 1e6) / 0.1) ** 2)
    assert response.passband_edge(frequency, gain + dip) == pytest.approx(EDGE_HZ, rel=2e-3)
    lowest = np.interp(np.log(1e6), np.log(frequency), gain) - 1.0
    assert response.passband_ripple(frequency, gain + dip) == pytest.approx(-lowest, abs=0.02)


def test_attenuation_sign_and_stopband_peak():
    frequency, gain = elliptic()
    peak = 20.0 * np.exp(-0.5 * (np.log(frequency / 20e6) / 0.05) ** 2)
    attenuation = response.stopband_attenuation(frequency, gain + peak)
    assert attenuation > 0
    assert attenuation < 30.3 - 10


def test_response_must_cover_the_bands():
    frequency, gain = elliptic()
    with pytest.raises(MeasurementError):
        response.passband_edge(frequency[frequency < 50e6], gain[frequency < 50e6])
    with pytest.raises(MeasurementError):
        response.passband_edge(frequency[frequency > 2e4], gain[frequency > 2e4])


def test_garbled_response_fails():
    frequency, gain = elliptic()
    gain[100] = np.nan
    with pytest.raises(MeasurementError):
        response.passband_edge(frequency, gain)
    with pytest.raises(MeasurementError):
        response.passband_edge(frequency[::-1], gain[::-1])


def test_flat_response_has_no_edge():
    frequency = np.logspace(4, 8, 200)
    with pytest.raises(MeasurementError):
        response.passband_edge(frequency, np.zeros_like(frequency))


# ----------------------------------------------------------------------
# Trim codes
# ----------------------------------------------------------------------

def test_trim_steps_in_code_order():
    edges = 4.0e6 * 1.034 ** np.arange(16)
    assert response.trim_steps(edges) == pytest.approx(np.full(15, 3.4), abs=1e-9)
    assert response.trim_steps(edges[::-1]) == pytest.approx(np.full(15, 100 * (1 / 1.034 - 1)), abs=1e-9)


def test_uneven_step_is_found_in_both_orders():
    edges = np.array([4.0, 4.1, 4.5, 4.6])
    steps = response.trim_steps(edges)
    assert steps.max() == pytest.approx(100 * (4.5 / 4.1 - 1))
    assert response.trim_steps(edges[::-1]).min() == pytest.approx(100 * (4.1 / 4.5 - 1))


def test_nearest_code_both_orders():
    edges = 3.5e6 * 1.034 ** np.arange(16)
    code = response.nearest_code(edges, EDGE_HZ)
    assert abs(np.log(edges[code] / EDGE_HZ)) <= np.log(1.034) / 2
    assert response.nearest_code(edges[::-1], EDGE_HZ) == 15 - code
    assert response.nearest_code([4.0e6, 4.3e6], EDGE_HZ) == 1
    assert response.nearest_code([4.3e6, 4.0e6], EDGE_HZ) == 0


def test_highest_code_inside_window_both_orders():
    edges = 3.5e6 * 1.034 ** np.arange(16)
    code = response.highest_code_inside(edges, 3.906e6, 4.494e6)
    assert edges[code] <= 4.494e6 < edges[code + 1]
    assert response.highest_code_inside(edges[::-1], 3.906e6, 4.494e6) == 15 - code
    assert response.highest_code_inside([4.6e6, 4.4e6, 4.0e6], 3.906e6, 4.494e6) == 1
    assert response.highest_code_inside([4.0e6, 4.4e6, 4.6e6], 3.906e6, 4.494e6) == 1


def test_no_edge_inside_window_fails():
    with pytest.raises(MeasurementError):
        response.highest_code_inside([3.0e6, 3.5e6, 5.0e6], 3.906e6, 4.494e6)
    with pytest.raises(MeasurementError):
        response.highest_code_inside([4.2e6, np.nan], 3.906e6, 4.494e6)


def test_bad_trim_edges_fail():
    with pytest.raises(MeasurementError):
        response.trim_steps([4.2e6])
    with pytest.raises(MeasurementError):
        response.nearest_code([4.2e6, np.nan], EDGE_HZ)
    with pytest.raises(MeasurementError):
        response.trim_steps([4.2e6, -1.0])


# ----------------------------------------------------------------------
# Harmonic distortion
# ----------------------------------------------------------------------

def tone(second, third, points=4000, phase=0.3):
    fundamental = 500e3
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 10 / fundamental, points))
    time[0], time[-1] = 0.0, 10 / fundamental
    angle = 2 * np.pi * fundamental * time + phase
    value = 0.6 + 8e-6 * (np.sin(angle) + second * np.sin(2 * angle) + third * np.cos(3 * angle))
    return time, value, fundamental


def test_thd_of_known_harmonics():
    time, value, fundamental = tone(0.01, 0.003)
    expected = 10 * np.log10(0.01 ** 2 + 0.003 ** 2)
    assert spectrum.thd_dbc(time, value, fundamental, periods=8) == pytest.approx(expected, abs=0.1)


def test_thd_tracks_a_doubled_harmonic():
    _, base, fundamental = tone(0.01, 0.0)
    time, value, _ = tone(0.02, 0.0)
    single = spectrum.thd_dbc(time, base, fundamental, periods=8)
    double = spectrum.thd_dbc(time, value, fundamental, periods=8)
    assert double - single == pytest.approx(6.02, abs=0.1)
    assert single == pytest.approx(-40.0, abs=0.1)


def test_thd_amplitudes_both_orders():
    time, value, fundamental = tone(0.02, 0.005)
    amplitudes = spectrum.harmonic_amplitudes(time, value, fundamental, periods=8)
    assert amplitudes[1] == pytest.approx(0.02 * 8e-6, rel=0.01)
    assert amplitudes[2] == pytest.approx(0.005 * 8e-6, rel=0.02)
    time, value, fundamental = tone(0.005, 0.02)
    amplitudes = spectrum.harmonic_amplitudes(time, value, fundamental, periods=8)
    assert amplitudes[1] == pytest.approx(0.005 * 8e-6, rel=0.02)
    assert amplitudes[2] == pytest.approx(0.02 * 8e-6, rel=0.01)


def test_short_or_garbled_record_fails():
    time, value, fundamental = tone(0.01, 0.0)
    with pytest.raises(MeasurementError):
        spectrum.thd_dbc(time, value, fundamental, periods=12)
    value[10] = np.inf
    with pytest.raises(MeasurementError):
        spectrum.thd_dbc(time, value, fundamental, periods=8)


# ----------------------------------------------------------------------
# Integrated noise
# ----------------------------------------------------------------------

def test_white_noise_integral():
    frequency = np.logspace(3, 7, 400)
    density = np.full_like(frequency, 5e-12)
    rms = noise.integrated_rms(frequency, density, 10e3, 4.2e6)
    assert rms == pytest.approx(5e-12 * np.sqrt(4.2e6 - 10e3), rel=1e-3)
    assert noise.integrated_rms(frequency, 2 * density, 10e3, 4.2e6) == pytest.approx(2 * rms, rel=1e-6)


def test_sloped_noise_both_orders():
    frequency = np.logspace(3, 7, 2000)
    rising = 1e-12 * np.sqrt(frequency / 1e6)
    falling = 1e-12 * np.sqrt(1e6 / frequency)
    expected_rising = 1e-12 * np.sqrt((4.2e6 ** 2 - 10e3 ** 2) / 2e6)
    expected_falling = 1e-12 * np.sqrt(1e6 * np.log(4.2e6 / 10e3))
    assert noise.integrated_rms(frequency, rising, 10e3, 4.2e6) == pytest.approx(expected_rising, rel=2e-3)
    assert noise.integrated_rms(frequency, falling, 10e3, 4.2e6) == pytest.approx(expected_falling, rel=2e-3)


def test_noise_outside_range_or_garbled_fails():
    frequency = np.logspace(4.5, 7, 100)
    with pytest.raises(MeasurementError):
        noise.integrated_rms(frequency, np.ones_like(frequency), 10e3, 4.2e6)
    frequency = np.logspace(3, 7, 100)
    density = np.ones_like(frequency)
    density[3] = np.nan
    with pytest.raises(MeasurementError):
        noise.integrated_rms(frequency, density, 10e3, 4.2e6)


# ----------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------

def test_wrdata_two_vectors():
    table = read_table(CASES / "two_vector_wrdata.txt", 3)
    assert table.shape == (5, 3)
    assert table[2, 1] == pytest.approx(1 / 3)
    assert table[4, 2] == pytest.approx(-4.0)


def test_wrdata_missing_garbled_or_short_fails():
    with pytest.raises(MeasurementError):
        read_table(CASES / "no_such_file.txt", 3)
    with pytest.raises(MeasurementError):
        read_table(CASES / "garbled_wrdata.txt", 3)
    with pytest.raises(MeasurementError):
        read_table(CASES / "short_wrdata.txt", 3)
    with pytest.raises(MeasurementError):
        read_table(CASES / "two_vector_wrdata.txt", 4)
    with pytest.raises(MeasurementError):
        read_table(CASES / "two_vector_wrdata.txt", 2)
