# ----------------------------------------------------------------------
# noise.py  integrated noise from a density
# ----------------------------------------------------------------------
import numpy as np

from measure.wrdata import MeasurementError, covers, curve


def integrated_rms(frequency, density, low_hz, high_hz):
    """RMS of a noise density (unit per root hertz) from low_hz to high_hz.

    The density squared is integrated by the trapezoid rule on the given
    points, with both ends interpolated in log frequency.
    """
    frequency, density = curve(frequency, density, 2, "noise")
    if np.any(density < 0):
        raise MeasurementError("noise density must not be negative")
    covers(frequency, low_hz, high_hz, "noise")

    power = density ** 2
    inside = (frequency > low_hz) & (frequency < high_hz)
    ends = np.log([low_hz, high_hz])
    end_power = np.interp(ends, np.log(frequency), power)
    grid = np.concatenate([[low_hz], frequency[inside], [high_hz]])
    values = np.concatenate([[end_power[0]], power[inside], [end_power[1]]])
    return float(np.sqrt(np.trapezoid(values, grid)))
