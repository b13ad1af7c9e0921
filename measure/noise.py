# ----------------------------------------------------------------------
# noise.py  integrated noise from a density
# ----------------------------------------------------------------------
import numpy as np

from measure.wrdata import MeasurementError


def integrated_rms(frequency, density, low_hz, high_hz):
    """RMS of a noise density (unit per root hertz) from low_hz to high_hz.

    The density squared is integrated by the trapezoid rule on the given
    points, with both ends interpolated in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise MeasurementError("frequency and density must be equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise holds values that are not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasurementError("frequency must rise and density must not be negative")
    if frequency[0] > low_hz * 1.0001 or frequency[-1] < high_hz * 0.9999:
        raise MeasurementError(f"noise covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low_hz:.3g} to {high_hz:.3g}")

    power = density ** 2
    inside = (frequency > low_hz) & (frequency < high_hz)
    ends = np.log([low_hz, high_hz])
    end_power = np.interp(ends, np.log(frequency), power)
    grid = np.concatenate([[low_hz], frequency[inside], [high_hz]])
    values = np.concatenate([[end_power[0]], power[inside], [end_power[1]]])
    return float(np.sqrt(np.trapezoid(values, grid)))
