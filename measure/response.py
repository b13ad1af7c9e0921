# ----------------------------------------------------------------------
# response.py  passband edge, ripple and attenuation
# ----------------------------------------------------------------------
import numpy as np

from measure.wrdata import MeasurementError, covers, curve

EDGE_TOLERANCE_DB = 0.35
BAND_LOW_HZ = 10e3
STOPBAND_START_HZ = 9.24e6
STOPBAND_STOP_HZ = 100e6


def _check(frequency, gain_db):
    frequency, gain_db = curve(frequency, gain_db, 10, "response")
    covers(frequency, BAND_LOW_HZ, STOPBAND_STOP_HZ, "response")
    return frequency, gain_db


def passband_maximum(frequency, gain_db):
    frequency, gain_db = _check(frequency, gain_db)
    return gain_db[frequency < STOPBAND_START_HZ].max()


def passband_edge(frequency, gain_db):
    """Highest frequency below the stopband within 0.35 dB of the passband maximum."""
    frequency, gain_db = _check(frequency, gain_db)
    below = frequency < STOPBAND_START_HZ
    limit = gain_db[below].max() - EDGE_TOLERANCE_DB
    inside = np.nonzero(below & (gain_db >= limit))[0]
    last = inside[-1]
    if last + 1 >= len(frequency) or not below[last + 1]:
        raise MeasurementError("the response stays within 0.35 dB up to the stopband")

    # interpolate the crossing in log frequency
    x0, x1 = np.log(frequency[last]), np.log(frequency[last + 1])
    y0, y1 = gain_db[last], gain_db[last + 1]
    return float(np.exp(x0 + (limit - y0) * (x1 - x0) / (y1 - y0)))


def passband_ripple(frequency, gain_db):
    """Passband maximum less the minimum from 10 kHz to the edge."""
    frequency, gain_db = _check(frequency, gain_db)
    edge = passband_edge(frequency, gain_db)
    band = (frequency >= BAND_LOW_HZ) & (frequency <= edge)
    return float(passband_maximum(frequency, gain_db) - gain_db[band].min())


def stopband_attenuation(frequency, gain_db):
    """Passband maximum less the largest gain from 9.24 MHz to 100 MHz."""
    frequency, gain_db = _check(frequency, gain_db)
    band = (frequency >= STOPBAND_START_HZ) & (frequency <= STOPBAND_STOP_HZ)
    return float(passband_maximum(frequency, gain_db) - gain_db[band].max())


def trim_steps(edges):
    """Step in percent from each trim code to the next, in code order."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)) or np.any(edges <= 0):
        raise MeasurementError("trim edges must be two or more positive values")
    return 100.0 * (edges[1:] / edges[:-1] - 1.0)


def nearest_code(edges, target):
    """Code whose edge lies nearest the target, by ratio; the lower code wins a tie."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 1 or not np.all(np.isfinite(edges)) or np.any(edges <= 0):
        raise MeasurementError("trim edges must be positive values")
    error = np.abs(np.log(edges / target))
    return int(np.argmin(error))


def highest_code_inside(edges, low, high):
    """Code with the highest edge that still lies from low to high."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 1 or not np.all(np.isfinite(edges)) or np.any(edges <= 0):
        raise MeasurementError("trim edges must be positive values")
    inside = np.nonzero((edges >= low) & (edges <= high))[0]
    if len(inside) == 0:
        raise MeasurementError(f"no trim edge lies from {low:g} to {high:g}")
    return int(inside[np.argmax(edges[inside])])
