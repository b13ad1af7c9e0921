# ----------------------------------------------------------------------
# spectrum.py  harmonic distortion of a sampled tone
# ----------------------------------------------------------------------
import numpy as np

from measure.wrdata import MeasurementError, curve


def harmonic_amplitudes(time, signal, fundamental_hz, periods, harmonics=9, points_per_period=64):
    """Amplitudes of the fundamental and its harmonics over the last whole periods.

    The record is resampled on a uniform grid of exactly `periods` periods,
    so no window is needed and every harmonic falls on a bin.
    """
    time, signal = curve(time, signal, 16, "record")
    span = periods / fundamental_hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasurementError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")
    if points_per_period < 2 * harmonics + 2:
        raise MeasurementError("too few points per period for the harmonics asked")

    count = periods * points_per_period
    grid = time[-1] - span + np.arange(count) * span / count
    uniform = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(uniform) * 2.0 / count
    bins = periods * np.arange(1, harmonics + 1)
    return np.abs(spectrum[bins])


def thd_dbc(time, signal, fundamental_hz, periods, harmonics=9):
    amplitudes = harmonic_amplitudes(time, signal, fundamental_hz, periods, harmonics)
    if amplitudes[0] <= 0:
        raise MeasurementError("no fundamental in the record")
    power = np.sum(amplitudes[1:] ** 2)
    return float(10.0 * np.log10(max(power, 1e-300) / amplitudes[0] ** 2))
