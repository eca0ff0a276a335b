# Frequency grid helpers

from typing import NamedTuple

import numpy as np

from rfmeasure import MeasurementError

# Band edges are typed as round numbers and wrdata prints 11 digits, so an
# edge counts as inside when it is within one part in 1e9 of a grid point.
EDGE_TOLERANCE = 1e-9


class Worst(NamedTuple):
    value: float
    frequency: float


def check_grid(frequency, source):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0:
        raise MeasurementError(f"{source}: no frequency points")
    if not np.all(np.isfinite(frequency)):
        raise MeasurementError(f"{source}: frequency holds a value that is not finite")
    if frequency.size > 1 and not np.all(np.diff(frequency) > 0):
        raise MeasurementError(f"{source}: frequency does not rise strictly from row to row")
    return frequency


def band_mask(frequency, start, stop):
    """Grid points in the band, which the sweep must cover from edge to edge."""
    if not start <= stop:
        raise MeasurementError(f"band start {start:g} Hz lies above its stop {stop:g} Hz")
    slack = EDGE_TOLERANCE * max(abs(start), abs(stop))
    band = f"{start / 1e9:g} to {stop / 1e9:g} GHz"
    sweep = f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz"
    if frequency[0] > start + slack or frequency[-1] < stop - slack:
        raise MeasurementError(f"the sweep ({sweep}) does not cover the band {band}")
    mask = (frequency >= start - slack) & (frequency <= stop + slack)
    if not mask.any():
        raise MeasurementError(f"no frequency point from {band} (the sweep covers {sweep})")
    return mask


def interpolate_at(frequency, values, at):
    """Linear interpolation in frequency, exact at a grid point."""
    slack = EDGE_TOLERANCE * abs(at)
    if at < frequency[0] - slack or at > frequency[-1] + slack:
        raise MeasurementError(
            f"{at / 1e9:g} GHz lies outside the sweep "
            f"({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)")
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) <= slack:
        return values[index]
    return np.interp(at, frequency, values)


def worst_in_band(frequency, values, start, stop, pick):
    """Value and frequency that pick (np.argmin or np.argmax) selects in the band."""
    inside = np.flatnonzero(band_mask(frequency, start, stop))
    index = inside[pick(values[inside])]
    return Worst(float(values[index]), float(frequency[index]))
